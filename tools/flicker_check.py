import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from strake import characterise, jitter, measure, spice  # noqa: E402
from strake.bench import START_KICK, corner_from_environment  # noqa: E402
from strake.measure import MeasureError  # noqa: E402
import loop  # noqa: E402

BLOCKS = ("xvtoi", "xvreg", "xbias")  # the gate-line sources that the frequency sensor reads
RANK_BAND = (1e4, 1e5)
COUNT = 5
LIMIT_DB = 3.0
STEP_SHARE = 0.02  # of the device's own drain current

# TRANSIENT
# Four copies on one time grid: quiet, the current added from the operating point on, the current taken away from
# the operating point on, and the current stepped in at STEP_NS. A current in place from the operating point has
# passed every filter, which a step inside the run cannot do behind the bias's and regulator's filters
# (time constants of 3 to 16 us).
TAGS = ("", "p", "m", "s")
HELD_WINDOW_NS = (30.0, 90.0)
STEP_NS = 90.0
STEP_RISE_NS = 2.0
STEPPED_WINDOW_NS = (130.0, 200.0)
MAX_STEP_PS = 20


# NETLIST

def device_line(text, cell, name):
    """Nodes, model and parameters of one device of a subcircuit, as written."""
    inside = False
    for line in jitter._logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell.lower()
            continue
        if tokens[0].startswith(".ends"):
            inside = False
            continue
        if inside and tokens[0] == name.lower():
            plain = [token for token in tokens[1:] if "=" not in token]
            if len(plain) != 5 or "fet" not in plain[-1]:
                raise MeasureError(f"{cell}.{name} is not a transistor with four nodes: {line!r}")
            return plain[:4], plain[4], " ".join(token for token in tokens[1:] if "=" in token)
    raise MeasureError(f"the netlist holds no device {name} in a subcircuit {cell}")


def instance(body, name):
    """Nets and cell of one subcircuit instance line of a deck body."""
    for line in body.lower().splitlines():
        tokens = line.split(";")[0].split()
        if tokens and tokens[0] == name.lower():
            nets = [token for token in tokens[1:] if "=" not in token]
            if len(nets) < 2:
                raise MeasureError(f"instance {name} has no nets: {line!r}")
            return nets[:-1], nets[-1]
    raise MeasureError(f"the deck has no instance {name}")


def terminals(text, body, key, tag=""):
    """Drain, gate, source and bulk of a device named as in a noise plot (m.xvtoi.xdioden.msky130...), as nets of
    the deck, in the copy of tag; with its model."""
    block, local = jitter.block_of(key), jitter.local_name(key)
    nets, cell = instance(body, block + tag)
    ports, _ = jitter.subcircuit(text, cell)
    if len(ports) != len(nets):
        raise MeasureError(f"{block}{tag} has {len(nets)} nets but {cell} has {len(ports)} ports")
    nodes, model, parameters = device_line(text, cell, local)
    outside = dict(zip(ports, nets))
    return [outside.get(node, f"{block}{tag}.{node}") for node in nodes], model, parameters


def channel(nodes, model):
    """The nets between which a current adds to a device's own drain current: drain to source for an NMOS,
    source to drain for a PMOS."""
    drain, _, source, _ = nodes
    if "pfet" in model:
        return source, drain
    if "nfet" in model:
        return drain, source
    raise MeasureError(f"{model} is neither an nfet nor a pfet")


# FIGURES

def flicker_ranking(noise, frequency, blocks=BLOCKS, band=RANK_BAND, count=COUNT):
    """The count devices of blocks with the most flicker power in band: (key, Hz^2) largest first."""
    shares = [(key, jitter.integrate(frequency, flicker, *band)) for key, (_, flicker) in noise.items()
              if jitter.block_of(key) in blocks]
    if len(shares) < count:
        raise MeasureError(f"{len(shares)} devices of {', '.join(blocks)} in the sensor's noise, {count} needed")
    shares.sort(key=lambda item: -item[1])
    if shares[count - 1][1] <= 0:
        raise MeasureError(f"fewer than {count} devices have flicker noise at the sensor")
    return shares[:count]


def window_frequency(edges, begin, end):
    """Frequency from the rising edges in [begin, end], over an even number of periods, since the prescaler loads
    alternate cycles differently."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < 5:
        raise MeasureError(f"{inside.size} rising edges from {begin * 1e9:.1f} to {end * 1e9:.1f} ns, 5 needed")
    if np.any(np.diff(inside) <= 0):
        raise MeasureError("the edges do not rise in time")
    inside = inside[:inside.size - (inside.size - 1) % 2]
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def difference_db(check, estimate):
    """How far the check's power lies above the estimate's, in dB."""
    if not (math.isfinite(check) and math.isfinite(estimate)) or check <= 0 or estimate <= 0:
        raise MeasureError(f"powers of {check:g} and {estimate:g} cannot be compared")
    return 10 * math.log10(check / estimate)


def table(rows, band=RANK_BAND):
    """The check's rows as a Markdown table."""
    span = f"{band[0] / 1e3:g} to {band[1] / 1e3:g} kHz"
    lines = ["| device | current added | I_D (µA) | df/dI, transient (kHz/µA) | share 40 ns after a step | "
             "df/dI, estimate at 1 kHz (kHz/µA) | S_id at 1 kHz (A²/Hz) | difference at 1 kHz (dB) | "
             f"{span}, check (Hz²) | {span}, estimate (Hz²) | difference over {span} (dB) | verdict |",
             "|---" * 12 + "|"]
    for row in rows:
        lines.append(f"| {row['device']} | {row['across']} | {row['drain_current_a'] * 1e6:.2f} | "
                     f"{row['df_di_hz_per_a'] * 1e-9:.4g} | {row['stepped_share']:.3f} | "
                     f"{row['estimate_df_di_low_hz_per_a'] * 1e-9:.4g} | {row['s_id_low_a2_per_hz']:.3e} | {row['low_db']:+.2f} | "
                     f"{row['band_check_hz2']:.4g} | {row['band_estimate_hz2']:.4g} | {row['band_db']:+.2f} | "
                     f"{'pass' if abs(row['low_db']) <= LIMIT_DB else 'miss'} |")
    return "\n".join(lines)


# DECKS

def _holds(stages, snapshots):
    return "\n".join(f"vhold{number} xring.{stage} 0 {snapshots[number, 0]:.5f}" for number, stage in enumerate(stages))


def operating_point(corner, band, vctrl, stages, snapshots, figures, nets):
    """Voltages of nets at the operating point of the estimate's frequency sensor: the ring held at the first
    snapshot and hold released, seeded and checked as the estimate does."""
    probes = [net for net in nets if net != "0"]
    echoes = "\n".join(f"let probe{number} = v({net})\necho \"probe{number} = $&probe{number}\""
                       for number, net in enumerate(probes))
    circuit = jitter.ring_body(band, "vctrl", [""], transient=False, vctrl=vctrl) + f"""
vctrl vctrl 0 dc {vctrl:.5f}
{_holds(stages, snapshots)}
"""
    seed = jitter.operating_seed(corner, circuit, "flicker_op_seed", "* frequency sensor, hold high for the seeds",
                                 figures)
    body = jitter.hold_low(circuit) + seed + f"""
.control
set num_threads=1
op
{echoes}
{jitter.operating_echo("flicker")}
.endc
"""
    log = spice.run_deck(spice.deck(corner.header, corner.netlist, body, title="* operating point of the frequency sensor"),
                         corner.folder, "flicker_op")
    jitter.check_operating(log, figures, ["flicker"], "the flicker check's operating point")
    found = spice.values(log)
    voltages = {"0": 0.0}
    for number, net in enumerate(probes):
        if f"probe{number}" not in found:
            raise MeasureError(f"the operating point printed no voltage of {net}")
        voltages[net] = found[f"probe{number}"]
    return voltages


def drain_noise(corner, model, parameters, voltages, name):
    """Drain current and flicker density (A^2/Hz) of one device alone, its terminals held at voltages."""
    raw = corner.folder / f"{name}.raw"
    drain, gate, source, bulk = voltages
    body = f"""
vdrain d 0 dc {drain:.6f}
vgate g 0 dc {gate:.6f} ac 1
vsource s 0 dc {source:.6f}
vbulk b 0 dc {bulk:.6f}
xdut d g s b {model} {parameters}
hsense isense 0 vdrain 1
.control
set num_threads=1
set filetype=ascii
option sparse
op
let drain_current = abs(i(vdrain))
echo "drain_current = $&drain_current"
destroy all
noise v(isense) vgate {jitter.SPECTRUM_FREQUENCIES} 1
write {raw} noise1.all
.endc
"""
    log = spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=f"* drain current noise of {name}"),
                         corner.folder, name)
    current = spice.values(log).get("drain_current")
    if current is None or current <= 0:
        raise MeasureError(f"{name}: no drain current printed")
    noise = jitter.device_noise(jitter.read_raw(raw)[0])
    if len(noise) != 1:
        raise MeasureError(f"{name}: {len(noise)} noisy devices, only the one under test expected")
    (_, flicker), = noise.values()
    return current, jitter.read_raw(raw)[0]["frequency"], flicker


def injected_run(corner, band, vctrl, stages, text, key, step, name):
    """Frequency of each of the four copies in the held window and in the stepped window, by tag."""
    body = jitter.ring_body(band, "vctrl", list(TAGS), vctrl=vctrl)
    sources = []
    for tag in TAGS:
        nodes, model, _ = terminals(text, body, key, tag)
        start, end = channel(nodes, model)
        if tag == "s":
            at, rise = STEP_NS * 1e-9, STEP_RISE_NS * 1e-9
            value = f"pwl(0 0 {at:.4e} 0 {at + rise:.4e} {step:.5e})"
        else:
            value = f"dc {({'': 0.0, 'p': step, 'm': -step}[tag]):.5e}"
        sources.append(f"iinject{tag} {start} {end} {value}")
    probes = [f"v(xring{tag}.{stages[0]})" for tag in TAGS]
    data = corner.folder / f"{name}.txt"
    body += f"""
vctrl vctrl 0 {vctrl:.5f}
{chr(10).join(sources)}
{chr(10).join(f"istart{tag} 0 xring{tag}.{stages[0]} {START_KICK}" for tag in TAGS)}
.tran 5p {STEPPED_WINDOW_NS[1] * 1e-9 + 1e-9:.4e} 0 {MAX_STEP_PS}p
.control
set num_threads=1
run
wrdata {data} {' '.join(probes)} v(vdd_osc)
.endc
"""
    spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=f"* current stepped across {key}"),
                   corner.folder, name)
    copies = [f"copy_{tag or 'quiet'}" for tag in TAGS]
    wave = measure.read_wrdata(data, [*copies, "vdd_osc"])
    level = 0.5 * float(np.mean(wave["vdd_osc"][wave["time"] > HELD_WINDOW_NS[0] * 1e-9]))
    result = {}
    for tag, copy in zip(TAGS, copies):
        edges = measure.crossings(wave["time"], wave[copy], level, "rise")
        result[tag] = [window_frequency(edges, begin * 1e-9, end * 1e-9) for begin, end in (HELD_WINDOW_NS, STEPPED_WINDOW_NS)]
    return result


# CHECK

def check(corner, rank_band=RANK_BAND):
    params = characterise.characterise(corner)
    loops, points, misses = loop.lock_points(params)
    if misses:
        raise MeasureError("; ".join(misses))
    divide, band, _ = loop.jitter_lock(loops)
    vctrl = points[(divide, band)]
    print(f"lock_divide = {divide}")
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}", flush=True)

    # THE ESTIMATE'S OWN SENSOR
    text = Path(corner.netlist).read_text()
    stages = jitter.ring_stages(text)
    figures = jitter.sensitivities(corner, band, vctrl, stages)
    kicks = jitter.impulse_sensitivity(corner, band, vctrl, stages, figures["f0_hz"])
    _, sensor = jitter.frozen_noise(corner, band, vctrl, stages, kicks["snapshots"], figures)
    frequency = sensor["frequency"]
    noise = jitter.device_noise(sensor)
    ranked = flicker_ranking(noise, frequency, band=rank_band)
    print(f"f0_ghz = {figures['f0_hz'] / 1e9:.4f}", flush=True)

    body = jitter.ring_body(band, "vctrl", [""], transient=False, vctrl=vctrl)
    devices = [(key, *terminals(text, body, key)) for key, _ in ranked]
    voltages = operating_point(corner, band, vctrl, stages, kicks["snapshots"], figures,
                               sorted({net for _, nodes, _, _ in devices for net in nodes}))

    rows = []
    for number, (key, nodes, model, parameters) in enumerate(devices):
        name = f"{jitter.block_of(key)}.{jitter.local_name(key)}"
        current, own_frequency, s_id = drain_noise(corner, model, parameters, [voltages[net] for net in nodes],
                                                   f"flicker_device{number}")
        if not np.allclose(own_frequency, frequency):
            raise MeasureError(f"{name}: the device's noise and the sensor's are on different frequencies")
        step = STEP_SHARE * current
        figures_run = injected_run(corner, band, vctrl, stages, text, key, step, f"flicker_step{number}")
        held = [(figures_run["p"][window] - figures_run["m"][window]) / (2 * step) for window in (0, 1)]
        df_di = float(np.mean(held))
        rise = figures_run["p"][0] - figures_run[""][0]
        fall = figures_run[""][0] - figures_run["m"][0]
        stepped = (figures_run["s"][1] - figures_run[""][1]) / (figures_run["p"][1] - figures_run[""][1])
        floor = (figures_run["s"][0] - figures_run[""][0]) / step

        _, estimate = noise[key]
        check_density = df_di ** 2 * s_id
        low = 0  # the sensor's lowest frequency, below the bias's and regulator's filters
        row = {"device": name, "model": model, "across": "drain to source" if "nfet" in model else "source to drain",
               "drain_current_a": current, "step_a": step, "df_di_hz_per_a": abs(df_di), "df_di_signed_hz_per_a": df_di,
               "df_di_windows_hz_per_a": held, "step_up_over_down": rise / fall if fall else math.nan,
               "stepped_share": stepped, "floor_hz_per_a": floor,
               "s_id_low_a2_per_hz": float(s_id[low]), "frequency_low_hz": float(frequency[low]),
               "estimate_df_di_low_hz_per_a": float(math.sqrt(estimate[low] / s_id[low])),
               "low_db": difference_db(float(check_density[low]), float(estimate[low])),
               "band_check_hz2": jitter.integrate(frequency, check_density, *rank_band),
               "band_estimate_hz2": jitter.integrate(frequency, estimate, *rank_band)}
        row["band_db"] = difference_db(row["band_check_hz2"], row["band_estimate_hz2"])
        rows.append(row)
        for field in ("drain_current_a", "step_a", "df_di_hz_per_a", "step_up_over_down", "stepped_share", "floor_hz_per_a",
                      "estimate_df_di_low_hz_per_a", "low_db", "band_db"):
            print(f"{name}.{field} = {row[field]:.5g}", flush=True)

    missed = [row["device"] for row in rows if abs(row["low_db"]) > LIMIT_DB]
    result = {"corner": corner.name, "netlist": spice.netlist_words(corner.netlist), "lock_divide": divide, "lock_band": band,
              "lock_vctrl_v": vctrl, "f0_hz": figures["f0_hz"], "limit_db": LIMIT_DB, "rank_band_hz": list(rank_band),
              "devices": rows, "misses": missed, "cpu_s": spice.cpu_seconds()}
    (corner.folder / "flicker_check.json").write_text(json.dumps(result, indent=1) + "\n")
    (corner.folder / "flicker_check.md").write_text(table(rows, rank_band) + "\n")
    print(table(rows, rank_band))
    print(f"flicker_misses = {len(missed)}")
    for device in missed:
        print(f"miss: {device} lies more than {LIMIT_DB:g} dB from the estimate at {frequency[0]:g} Hz")
    print(f"flicker_check_cpu_s = {spice.cpu_seconds():.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The estimate's largest flicker sources against a current across "
                                                 "each one's channel in the running ring, at tt.")
    parser.add_argument("--rank-band", type=float, nargs=2, default=RANK_BAND, metavar=("LOW", "HIGH"),
                        help="band in Hz over which the devices are ranked by their flicker at the sensor")
    options = parser.parse_args(argv)
    low, high = options.rank_band
    if not 1e3 <= low < high <= 1e8:
        parser.error("the band must lie within the sensor's 1 kHz to 100 MHz")
    try:
        check(corner_from_environment(), (low, high))
    except MeasureError as error:
        sys.exit(f"flicker_check: {error}")


if __name__ == "__main__":
    main()
