import argparse
import csv
import io
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image
from PIL.PngImagePlugin import PngInfo

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from strake import spice  # noqa: E402
from strake.bench import GRAY, Corner, band_levels, stepped_or_slower  # noqa: E402
from strake.measure import MeasureError  # noqa: E402

CONFIG = "signoff/ring.toml"
CONTROL_RANGE = (0.5, 1.2)
POINTS = 8
BANDS = 8
# The sweep's end points repeat bench ring's own decks on the same netlist, so they must agree to the figures'
# four printed decimals.
END_TOLERANCE_GHZ = 1.5e-4


# CORNERS OF THE PLOT

def extreme_corners(values_path):
    """The corners of the slowest and the fastest ring in a signoff run, judged by band_high, the top of band 0
    at 1.2 V. Ties go to the earlier row."""
    path = Path(values_path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    reader = csv.DictReader(path.read_text().splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise MeasureError(f"{path}: no header with row, where and value")
    tops = {}
    for number, line in enumerate(reader, start=2):
        if line["row"] != "band_high":
            continue
        try:
            tops[line["where"]] = float(line["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}:{number}: unparsed value {line['value']!r}") from None
    if len(tops) < 2:
        raise MeasureError(f"{path} holds band_high at {len(tops)} corners, two or more needed")
    return min(tops, key=tops.get), max(tops, key=tops.get)


# SIGNOFF'S ENVIRONMENT

def corner_setting(header_path):
    """(vdd, temp) of a corner header that signoff wrote."""
    text = Path(header_path).read_text()
    temps = re.findall(r"^\s*\.temp\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    vdds = re.findall(r"^\s*\.param\s+vdd\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if len(temps) != 1 or len(vdds) != 1:
        raise MeasureError(f"{header_path} has {len(temps)} .temp and {len(vdds)} vdd lines, one of each expected")
    try:
        return float(vdds[0]), float(temps[0])
    except ValueError:
        raise MeasureError(f"{header_path}: unreadable vdd {vdds[0]!r} or temperature {temps[0]!r}") from None


def bench_ends(log_path):
    """{(band, 'low' or 'high'): GHz} that bench ring printed."""
    path = Path(log_path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    figures = spice.values(path.read_text())
    ends = {}
    for band in range(BANDS):
        for tag in ("low", "high"):
            name = f"band{band}_{tag}_ghz"
            if name not in figures:
                raise MeasureError(f"{path} has no {name}")
            ends[band, tag] = figures[name]
    return ends


def check_ends(sweep, ends, corner):
    """The sweep's first and last points against bench ring's band ends of the same run."""
    for band in range(BANDS):
        for tag, index in (("low", 0), ("high", -1)):
            ours = sweep[band][index]
            if abs(ours - ends[band, tag]) > END_TOLERANCE_GHZ:
                raise MeasureError(f"{corner}: band {band} reads {ours:.4f} GHz at the {tag} end, bench ring "
                                   f"{ends[band, tag]:.4f} GHz")


def signoff_environment(out):
    """Corner folders of bench ring and the simulator's start-up file, from a signoff sim run in out."""
    init = out / "spice" / ".spiceinit"
    if not init.is_file() or "num_threads=1" not in init.read_text():
        raise MeasureError(f"{init} is missing or does not hold num_threads=1")
    os.environ["SPICE_USERINIT_DIR"] = str(init.parent)


# SWEEP

def sweep_corner(name, run_folder, work, points):
    header = run_folder / "header.spice"
    netlist = run_folder / "netlist_with_schematics.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
    vdd, temp = corner_setting(header)
    corner = Corner(name, vdd, temp, header, netlist, work / name)
    voltages = np.linspace(*CONTROL_RANGE, points)
    curves = {band: [] for band in range(BANDS)}

    # One deck a control voltage, stepping through the bands as bench ring does.
    for vctrl in voltages:
        measured, _ = stepped_or_slower(corner, band_levels(corner, GRAY, float(vctrl)), f"bands_{vctrl * 1000:.0f}mv")
        for band, frequency in zip(GRAY, measured):
            curves[band].append(frequency / 1e9)
    check_ends(curves, bench_ends(run_folder / "command.log"), name)
    return {"vdd": vdd, "temp": temp, "vctrl_v": [float(v) for v in voltages],
            "ghz": {str(band): curves[band] for band in range(BANDS)}}


def run(corners, out, points, commit):
    command = ["signoff", "sim", CONFIG, "ring", "--corner", ",".join(corners), "-j", "2", "--out", str(out / "signoff")]
    before = spice.simulator_seconds()
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with code {result.returncode}")
    bench_seconds = spice.simulator_seconds() - before
    signoff_environment(out / "signoff")

    before = spice.simulator_seconds()
    data = {"command": "make tuning", "commit": commit, "config": CONFIG, "corners": {}}
    for name in corners:
        data["corners"][name] = sweep_corner(name, out / "signoff" / "spec" / "ring" / name, out / "sweep", points)
    data["sweep_cpu_s"] = round(spice.simulator_seconds() - before, 1)
    data["bench_cpu_s"] = round(bench_seconds, 1)
    return data


# PLOT

def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from None
    for key in ("command", "corners", "commit", "sweep_cpu_s", "bench_cpu_s"):
        if key not in data:
            raise MeasureError(f"{path} has no {key}")
    for name, corner in data["corners"].items():
        size = len(corner.get("vctrl_v", []))
        if size < 2 or sorted(corner.get("ghz", {})) != [str(band) for band in range(BANDS)]:
            raise MeasureError(f"{path}: {name} lacks its control voltages or a band")
        if any(len(curve) != size for curve in corner["ghz"].values()):
            raise MeasureError(f"{path}: a band of {name} does not match its {size} control voltages")
    return data


def plot(data, output):
    names = list(data["corners"])
    figure, axes = plt.subplots(1, len(names), figsize=(10, 6.25), sharey=True)
    axes = np.atleast_1d(axes)
    for axis, name in zip(axes, names):
        corner = data["corners"][name]
        colours = plt.cm.viridis(np.linspace(0, 0.9, BANDS))
        for band in range(BANDS):
            axis.plot(corner["vctrl_v"], corner["ghz"][str(band)], "o-", ms=3, lw=1.2, color=colours[band],
                      label=f"band {band}")
        axis.axhspan(0.8, 1.0, color="0.85", zorder=0)
        axis.set_title(f"{name} ({corner['vdd']:g} V, {corner['temp']:g} °C)", fontsize=10)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("ring frequency (GHz)")
    axes[-1].legend(fontsize=7, loc="upper left")
    figure.text(0.01, 0.005, f"extracted ring, schematic bias, V-to-I, prescaler and buffer; make tuning on "
                f"commit {data['commit']}; grey: 0.8 to 1.0 GHz", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    record = {"command": data["command"], "commit": data["commit"], "corners": names,
              "points": len(data["corners"][names[0]]["vctrl_v"]), "bench_cpu_s": data["bench_cpu_s"],
              "sweep_cpu_s": data["sweep_cpu_s"]}
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    plt.close(figure)

    # A 64-colour palette keeps the picture near 30 kB, against 100 kB in full colour.
    text = PngInfo()
    text.add_text("Description", "generated by tools/plot_tuning.py")
    text.add_text("Strake-run", json.dumps(record))
    Image.open(buffer).convert("RGB").quantize(colors=64).save(output, "PNG", optimize=True, pnginfo=text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tuning curves of every band over the control range.")
    parser.add_argument("--values", type=Path, default=ROOT / "build" / "signoff" / "strake" / "spec" / "values.csv",
                        help="a signoff run's values.csv, whose band_high picks the slowest and fastest corner")
    parser.add_argument("--corners", help="corners with commas between them, in place of tt and the two extremes")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tuning")
    parser.add_argument("--replot", type=Path, help="draw from an earlier sweep's tuning.json and run nothing")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "tuning_curves.png")
    arguments = parser.parse_args(argv)

    if arguments.replot:
        data = load(arguments.replot)
    else:
        corners = arguments.corners.split(",") if arguments.corners else ["tt", *extreme_corners(arguments.values)]
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        data = run(corners, arguments.out, arguments.points, commit)
        arguments.out.mkdir(parents=True, exist_ok=True)
        (arguments.out / "tuning.json").write_text(json.dumps(data, indent=1) + "\n")
        print(f"bench_cpu_s = {data['bench_cpu_s']}")
        print(f"sweep_cpu_s = {data['sweep_cpu_s']}")
    plot(data, arguments.output)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"plot_tuning: {error}")
