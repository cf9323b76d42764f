import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from strake import jitter, spice  # noqa: E402
from strake.measure import MeasureError  # noqa: E402

BENCH = "jitter_corner"
NAMES = {"ring": "ring", "vtoi": "V-to-I", "regulator": "regulator", "bias": "bias", "pump": "pump",
         "filter": "filter resistor", "reference": "reference path", "divider": "divider path"}


def _number(data, key, where):
    value = data.get(key) if isinstance(data, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise MeasureError(f"{where} holds no number {key}")
    return float(value)


def read_run(folder, corner):
    """The estimate of one corner's run: its phase_noise.json and the lock point and CPU time from its log."""
    folder = Path(folder)
    try:
        data = json.loads((folder / "phase_noise.json").read_text())
        log = (folder / "command.log").read_text(errors="replace")
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"{corner}: {error}") from None
    if not isinstance(data, dict) or data.get("corner") != corner:
        raise MeasureError(f"{folder / 'phase_noise.json'} is not an estimate at {corner}")
    shares = data.get("shares_ps")
    if not isinstance(shares, dict) or set(shares) != set(jitter.SOURCES):
        raise MeasureError(f"{folder / 'phase_noise.json'} does not hold a share of each of {', '.join(jitter.SOURCES)}")
    row = {"corner": corner, "rj_ps": _number(data, "rj_ps", corner), "divide": int(_number(data, "divide", corner)),
           "shares_ps": {source: _number(shares, source, corner) for source in jitter.SOURCES},
           "f0_hz": _number(data.get("details"), "f0_hz", corner),
           "estimate_cpu_s": _number(data.get("details"), "cpu_s", corner)}
    total = math.sqrt(sum(value ** 2 for value in row["shares_ps"].values()))
    if abs(total - row["rj_ps"]) > 1e-3 * row["rj_ps"]:
        raise MeasureError(f"{corner}: the shares add to {total:.3f} ps but rj is {row['rj_ps']:.3f} ps")
    figures = spice.values(log)
    for name in ("rj_lock_divide", "rj_lock_band", "jitter_cpu_s"):
        if name not in figures:
            raise MeasureError(f"{folder / 'command.log'} holds no {name}")
    divide, band = int(figures["rj_lock_divide"]), int(figures["rj_lock_band"])
    vctrl = figures.get(f"vctrl_lock_v_n{divide}_band{band}")
    if vctrl is None:
        raise MeasureError(f"{folder / 'command.log'} holds no lock vctrl of N = {divide}, band {band}")
    row.update(lock_divide=divide, lock_band=band, lock_vctrl_v=vctrl, bench_cpu_s=figures["jitter_cpu_s"])
    return row


def table(rows):
    """The corners' estimates as a Markdown table, a column a corner."""
    lines = ["| figure | " + " | ".join(row["corner"] for row in rows) + " |", "|---" * (len(rows) + 1) + "|"]

    def line(label, cells):
        lines.append(f"| {label} | " + " | ".join(cells) + " |")

    line("lock point (N, band, vctrl)", [f"{row['lock_divide']}, {row['lock_band']}, {row['lock_vctrl_v']:.3f} V" for row in rows])
    line("ring frequency (GHz)", [f"{row['f0_hz'] / 1e9:.4f}" for row in rows])
    for source in jitter.SOURCES:
        line(f"{NAMES[source]} (ps rms)", [f"{row['shares_ps'][source]:.3f}" for row in rows])
    line("**total (ps rms)**", [f"**{row['rj_ps']:.2f}**" for row in rows])
    line("worst divide", [str(row["divide"]) for row in rows])
    line("CPU time of the estimate (s)", [f"{row['estimate_cpu_s']:.0f}" for row in rows])
    line("CPU time of the bench (s)", [f"{row['bench_cpu_s']:.0f}" for row in rows])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the jitter estimates of bench jitter_corner's runs.")
    parser.add_argument("--runs", type=Path, required=True, help="folder with a run folder per corner")
    parser.add_argument("--corners", required=True, help="corner names, separated by spaces")
    options = parser.parse_args(argv)
    corners = options.corners.split()
    if not corners:
        parser.error("no corner given")
    try:
        rows = [read_run(options.runs / corner / "spec" / BENCH / corner, corner) for corner in corners]
    except MeasureError as error:
        sys.exit(f"jitter_corners: {error}")
    text = table(rows)
    (options.runs / "jitter_corners.md").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
