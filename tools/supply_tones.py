import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from strake import characterise, jitter, measure, ripple, spice, supply
from strake.bench import REF_HZ, ROOT, corner_from_environment
from strake.measure import MeasureError
from strake.model import DIVIDES, ModelError, read_trim_table
from tools.bench_config import ConfigError, with_bench

sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

CORNER = "tt"
DIVIDE = 16
TONES = ("0.7", "worst", "5")  # MHz
WORST = "worst"
WORST_STEP_HZ = 0.1e6  # the model's worst tone is run rounded to this
# The row's curve at N = 16 can peak twice, once near 20 kHz and once near the loop's bandwidth. A tone's run
# holds three of its periods, 150 us at 20 kHz, so the worst tone is sought from here up.
WORST_FROM_HZ = 0.5e6
AGREEMENT = 0.3
TONE_PERIODS = 3
SETTLE_S = 1.5e-6
SPAN = 1e-9  # relative width of the one-tone band handed to the model's sweep
FOLDER = ROOT / "build" / "supply_tones"
CONFIG = ROOT / "signoff" / "strake.toml"
MODEL_BENCH = "supply_model"
MODEL_MINUTES = 30
PLAN = "plan.json"
RESULT = "tone.json"
JOBS = 2

# The whole loop's deck and control lines of bench loop, with clk_out and the regulated supply kept as well. ref
# is a pulse from fb's first edge on, in place of bench loop's list of edges, because compose takes about a
# thousand values at most and a list of 291 reference cycles needs 2328.
REFERENCE_PULSE = """compose pulse values 0 {pulse_vdd:.4f} 0 {pulse_edge:.4e} {pulse_edge:.4e} {pulse_high:.7e} {pulse_period:.7e}
let pulse[2] = ref_start
alter @vrefsource[pulse] = pulse
let run_end = ref_start + {end:.7e}
stop when time > $&run_end
resume
"""
OUTPUTS = "v(clk_out) v(xpll.vdd_osc) v(xpll.vbp) v(xpll.vbn)"
TONE_RUN = (f".save {OUTPUTS}\n" + loop.TRANSIENT_START + REFERENCE_PULSE + loop.TRANSIENT_END.removesuffix(".endc\n")
            + f"wrdata {{output}} {OUTPUTS}\n.endc\n")
NODES = ("vctrl", "vdd_osc", "vbp", "vbn")  # the ring's inputs, averaged over each reference cycle
SENSITIVITIES = {"vctrl": "kvco_hz_per_v", "vdd_osc": "df_dvdd_osc_hz_per_v", "vbp": "df_dvbp_hz_per_v",
                 "vbn": "df_dvbn_hz_per_v"}


# TONES AND RUN LENGTH

def tone_list(words, worst_hz):
    """Tones in Hz from words in MHz, where WORST stands for worst_hz rounded to WORST_STEP_HZ. Returns them
    rising."""
    if not words:
        raise MeasureError("no tones given")
    tones = []
    for word in words:
        if word == WORST:
            worst = measure._number("the model's worst tone", worst_hz)
            tone = max(1, round(worst / WORST_STEP_HZ)) * WORST_STEP_HZ
        else:
            tone = measure._number(f"tone {word!r}", word) * 1e6
        if not supply.BAND[0] <= tone <= supply.BAND[1]:
            raise MeasureError(f"tone {tone / 1e6:g} MHz lies outside the row's band of {supply.BAND[0] / 1e6:g} to "
                               f"{supply.BAND[1] / 1e6:g} MHz")
        tones.append(tone)
    if len(set(tones)) != len(tones):
        raise MeasureError(f"tones repeat: {', '.join(f'{tone / 1e6:g}' for tone in tones)} MHz")
    return sorted(tones)


def worst_tone(frequency_hz, error_s_pp, lowest_hz=WORST_FROM_HZ):
    """Frequency and error of the curve's highest point at or above lowest_hz."""
    frequency = measure._array("frequency_hz", frequency_hz, 1)
    error = measure._array("error_s_pp", error_s_pp, 1)
    if frequency.size != error.size:
        raise MeasureError(f"{frequency.size} frequencies and {error.size} errors")
    reach = np.nonzero(frequency >= lowest_hz)[0]
    if reach.size == 0:
        raise MeasureError(f"the curve ends at {frequency.max():g} Hz, below {lowest_hz:g} Hz")
    index = reach[int(np.argmax(error[reach]))]
    return float(frequency[index]), float(error[index])


def label(tone_hz):
    return f"{tone_hz / 1e6:.2f}".replace(".", "p") + "mhz"


def run_cycles(tone_hz, settle_s=SETTLE_S):
    """Reference cycles of a tone's run: settle_s to lock, then TONE_PERIODS periods of the tone and one cycle
    more for the last edges."""
    tone = measure._number("tone_hz", tone_hz)
    settle = measure._number("settle_s", settle_s)
    if tone <= 0 or settle < 0:
        raise MeasureError(f"a run needs a positive tone and a settling time of at least 0, not {tone:g} Hz and {settle:g} s")
    return math.ceil((settle + TONE_PERIODS / tone) * REF_HZ - 1e-9) + 1


def bench_minutes(tone_hz, settle_s=SETTLE_S):
    """Time-out of a tone's bench: 15 minutes a microsecond of loop and 15 more, three times what a run of about
    2 CPU-minutes a microsecond needs on a machine 2.2 times slower."""
    return 15 + math.ceil(15 * run_cycles(tone_hz, settle_s) / REF_HZ * 1e6)


# MODEL AT A TONE

def model_at_tone(linear, divide, frequency, transfers, figures, direct, tone_hz):
    """The model's peak-to-peak output error and its three terms at exactly tone_hz, through the same path as the
    supply-ripple row, and the network's gain from vdd to each of the ring's supply and gate lines there. Returns
    {name: seconds or V/V}."""
    result = ripple.ripple(linear, divide, frequency, transfers, figures, *direct, band=(tone_hz, tone_hz * (1 + SPAN)),
                           points=2)
    gains = {f"{node}_gain": float(abs(supply._log_interpolation(np.log(frequency), np.asarray(transfers[node]),
                                                                  np.log([tone_hz]))[0])) for node in ripple.NODES}
    return {"model_s_pp": float(result.error_s_pp[0]), "oscillator_s_pp": result.oscillator_s_pp,
            "output_s_pp": result.output_s_pp, "detector_s_pp": result.detector_s_pp, **gains}


def fit_model(corner, words):
    """Model at the corner as bench model fits it, at the lock point of N = DIVIDE, and its error at each tone.
    Returns the plan that the tone runs follow."""
    began = spice.cpu_seconds()
    params = characterise.characterise(corner)
    params.dump(corner.folder / "model_params.json", note=f"fitted by tools/supply_tones.py at corner {corner.name}")
    band = loop.searched_band(params, DIVIDE)
    trim, vctrl, linear = characterise.lock_point(params, DIVIDE, band, read_trim_table(loop.TRIM_TABLE))
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"bw_mhz = {linear.bandwidth_hz() / 1e6:.4f}")
    print(f"pm_deg = {linear.phase_margin_deg():.2f}", flush=True)

    # SUPPLY PATHS AS THE ROW TAKES THEM
    stages = jitter.ring_stages(Path(corner.netlist).read_text())
    figures = jitter.sensitivities(corner, band, vctrl, stages)
    direct = ripple.direct_paths(corner, max(DIVIDES), figures["vdd_osc_v"])
    frequency, transfers = ripple.network(corner, vctrl, figures, name=f"supply_network_n{DIVIDE}")
    swept = ripple.ripple(linear, DIVIDE, frequency, transfers, figures, *direct)
    print(f"supply_output_ps_per_v = {direct[0] * 1e12:.3f}")
    print(f"supply_counter_ps_per_v = {direct[1] * 1e12:.3f}")
    print(f"supply_ripple_ps_n{DIVIDE}_band{band} = {swept.worst_s_pp * 1e12:.3f}")
    print(f"supply_ripple_worst_mhz_n{DIVIDE}_band{band} = {swept.worst_hz / 1e6:.4f}", flush=True)
    reach_hz, reach_s = worst_tone(swept.frequency_hz, swept.error_s_pp)
    print(f"worst_from_{label(WORST_FROM_HZ)}_ps = {reach_s * 1e12:.3f}")
    print(f"worst_from_{label(WORST_FROM_HZ)}_mhz = {reach_hz / 1e6:.4f}", flush=True)

    # The curve's terms at every frequency of the row's sweep, for the record.
    curve = [model_at_tone(linear, DIVIDE, frequency, transfers, figures, direct, tone) for tone in swept.frequency_hz]
    np.savetxt(corner.folder / f"ripple_n{DIVIDE}.txt",
               np.column_stack([swept.frequency_hz, *([row[key] for row in curve] for key in curve[0])]),
               header="frequency_hz " + " ".join(curve[0]))

    tones = []
    for tone in tone_list(words, reach_hz):
        row = {"tone_hz": tone, **model_at_tone(linear, DIVIDE, frequency, transfers, figures, direct, tone)}
        tones.append(row)
        print(f"model_ps_{label(tone)} = {row['model_s_pp'] * 1e12:.3f}", flush=True)
    cpu = spice.cpu_seconds() - began
    print(f"model_cpu_s = {cpu:.1f}")
    return {"corner": corner.name, "divide": DIVIDE, "band": band, "trim": trim, "vctrl_v": vctrl,
            "amplitude_v_pp": supply.RIPPLE_V_PP, "bandwidth_hz": linear.bandwidth_hz(),
            "worst_hz": swept.worst_hz, "worst_s_pp": swept.worst_s_pp, "reach_from_hz": WORST_FROM_HZ,
            "reach_worst_hz": reach_hz, "reach_worst_s_pp": reach_s, "tones": tones, "sensitivities": figures,
            "output_s_per_v": direct[0], "counter_s_per_v": direct[1],
            "netlist": spice.netlist_words(corner.netlist), "cpu_s": cpu}


# TRANSISTOR LOOP AT A TONE

def rising_edges(time, value, level, start):
    """Rising crossings of value through level from start on, which must be at least two."""
    edges = measure.crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising edges at {level:.3f} V after {start * 1e9:.1f} ns, the output does not run")
    return edges


def output_edges(wave, output, vdd, start):
    """Rising edges from start on of clk_out, read at half the corner's vdd, and of the ring tap, read at half the
    mean regulated supply, where it swings."""
    time = wave["time"]
    return (rising_edges(time, output["clk_out"], vdd / 2, start),
            rising_edges(time, wave["osc"], 0.5 * float(np.mean(output["vdd_osc"])), start))


def cycle_means(time, value, edges):
    """Mean of value over each interval between consecutive edges, with the intervals' middles."""
    time, value = measure._waveform(time, value)
    edges = measure._array("edges", edges, 2)
    measure._increasing("edges", edges)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError(f"edges from {edges[0]:g} to {edges[-1]:g} s run past the waveform's {time[0]:g} to {time[-1]:g} s")
    points = np.unique(np.concatenate([time, edges]))
    integral = np.concatenate([[0.0], np.cumsum(np.diff(points) * 0.5 * (np.interp(points[1:], time, value)
                                                                          + np.interp(points[:-1], time, value)))])
    at = np.interp(edges, points, integral)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(at) / np.diff(edges)


def locked_window(ref_edges, fb_edges, start):
    """Lock verdicts over the first and the last loop.LOCK_CYCLES reference cycles from start on, with the fb - ref
    offsets there. Returns (locked, {name: figure})."""
    times, offsets = measure.edge_offset_series(ref_edges, fb_edges)
    offsets = offsets[times >= start]
    fb = fb_edges[fb_edges >= start - 0.5 / REF_HZ]
    cycles = loop.LOCK_CYCLES
    if offsets.size < 2 * cycles or fb.size < 2 * cycles:
        raise MeasureError(f"{offsets.size} ref edges with an fb edge after {start * 1e9:.1f} ns, at least {2 * cycles} needed")
    first, _ = measure.lock_verdict(offsets[:cycles] * 1e12, np.diff(fb[:cycles + 1]), 1 / REF_HZ)
    last, _ = measure.lock_verdict(offsets[-cycles:] * 1e12, np.diff(fb[-cycles - 1:]), 1 / REF_HZ)
    figures = {"offset_first_ps": float(np.mean(offsets[:cycles])) * 1e12,
               "offset_last_ps": float(np.mean(offsets[-cycles:])) * 1e12,
               "offset_spread_ps": float(np.ptp(offsets)) * 1e12, "cycles": int(offsets.size),
               "locked_first": int(first), "locked_last": int(last)}
    return first and last, figures


def loop_run(corner, plan, tone_hz, quiet=False):
    """The whole transistor loop from the plan's lock point for the run length of tone_hz, with the plan's sine on
    vdd at tone_hz, or with vdd steady when quiet. Returns the run's record with its rising edges from ref's
    start on."""
    if plan["corner"] != corner.name:
        raise MeasureError(f"the plan was fitted at {plan['corner']}, not at {corner.name}")
    row = next((row for row in plan["tones"] if abs(row["tone_hz"] / tone_hz - 1) < 1e-9), None)
    if row is None:
        raise MeasureError(f"the plan holds no tone at {tone_hz / 1e6:g} MHz")
    tone_hz = row["tone_hz"]
    band, trim, divide, vctrl = plan["band"], plan["trim"], plan["divide"], plan["vctrl_v"]
    period = 1 / REF_HZ
    cycles = run_cycles(tone_hz)
    length = (cycles - 0.5) * period
    amplitude = 0.0 if quiet else plan["amplitude_v_pp"]
    source = loop.STEADY_SUPPLY if quiet else f"sin({{vdd}} {amplitude / 2:.6g} {tone_hz:.7g})"
    print(f"{'quiet_length' if quiet else 'tone'}_mhz = {tone_hz / 1e6:.4f}")
    print(f"run_us = {length * 1e6:.3f}", flush=True)

    began = spice.simulator_seconds()
    seeds = loop.Seeds(corner, band, vctrl, divide, trim)
    output = corner.folder / "tone_outputs.txt"
    wave, start = loop.transient(corner, band, vctrl, [0.0], length, seeds, "tone", divide, trim, template=TONE_RUN,
                                 supply=source, output=output, pulse_vdd=corner.vdd, pulse_edge=loop.EDGE,
                                 pulse_high=period / 2 - loop.EDGE, pulse_period=period)
    run_cpu = spice.simulator_seconds() - began
    print(f"transistor_run_cpu_s = {run_cpu:.1f}", flush=True)
    outputs = measure.read_wrdata(output, ["clk_out", "vdd_osc", "vbp", "vbn"])
    if not np.array_equal(outputs["time"], wave["time"]):
        raise MeasureError(f"{output} and the run's waveform hold different time points")

    fit_from = start + SETTLE_S
    ref = measure.crossings(wave["time"], wave["ref"], corner.vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["fb"], corner.vdd / 2, "rise")
    locked, lock = locked_window(ref, fb, fit_from)
    for key, value in lock.items():
        print(f"lock_{key} = {value:.4g}")
    if not locked:
        raise MeasureError(f"the loop was not locked over the fitted span from {fit_from * 1e9:.1f} ns, see {corner.folder}")
    clock, tap = output_edges(wave, outputs, corner.vdd, start)
    lines = {"vctrl": wave["vctrl"], **{node: outputs[node] for node in NODES[1:]}}
    cycles = {node: cycle_means(wave["time"], values, ref[ref >= start]) for node, values in lines.items()}
    if not quiet:
        single = supply.tone_error_pp(clock, 1 / (divide * REF_HZ), tone_hz, fit_from)
        print(f"transistor_single_run_ps = {single * 1e12:.3f}", flush=True)
    return {"tone_hz": tone_hz, "quiet": int(quiet), "amplitude_v_pp": amplitude, "band": band, "trim": trim,
            "divide": divide, "vctrl_v": vctrl, "ref_start_s": start, "fit_from_s": fit_from, "run_s": length,
            "lock": lock, "vctrl_end_v": float(wave["vctrl"][-1]), "c1_end_v": float(wave["c1"][-1]),
            "run_cpu_s": run_cpu, "netlist": spice.netlist_words(corner.netlist),
            "clk_out_edges_s": clock.tolist(), "osc_edges_s": tap.tolist(), "cycle_s": cycles["vctrl"][0].tolist(),
            **{f"{node}_cycles_v": cycles[node][1].tolist() for node in NODES}}


# FIT AGAINST THE QUIET RUN

def differential_error(edges_s, quiet_edges_s, period_s, tone_hz, start_s):
    """Peak-to-peak error at tone_hz of the edges from start_s on, each less the quiet run's nearest edge's
    deviation from the quiet run's own even grid.

    Both runs start from the same state and differ only in vdd, so the pull-in towards lock that they share
    cancels edge by edge, while the fit's offset and drift alone would leave its curvature in the tone."""
    edges = measure._array("edges_s", edges_s, 2)
    quiet = measure._array("quiet_edges_s", quiet_edges_s, 2)
    measure._increasing("edges_s", edges)
    measure._increasing("quiet_edges_s", quiet)
    period = measure._number("period_s", period_s)
    if period <= 0:
        raise MeasureError(f"period_s must be positive, got {period!r}")
    edges = edges[edges >= measure._number("start_s", start_s)]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges from {start_s:g} s on, at least 2 needed")
    if edges[0] < quiet[0] - period / 4 or edges[-1] > quiet[-1] + period / 4:
        raise MeasureError(f"the quiet run's edges from {quiet[0]:g} to {quiet[-1]:g} s do not cover the edges from "
                           f"{edges[0]:g} to {edges[-1]:g} s")
    after = np.clip(np.searchsorted(quiet, edges), 1, quiet.size - 1)
    nearest = np.where(np.abs(quiet[after - 1] - edges) <= np.abs(quiet[after] - edges), after - 1, after)
    apart = np.abs(quiet[nearest] - edges)
    if np.any(apart > period / 4) or np.any(np.diff(nearest) != 1):
        index = int(np.argmax((apart > period / 4)[1:] | (np.diff(nearest) != 1)) + 1)
        raise MeasureError(f"the edge at {edges[index]:g} s has no quiet edge of its own, so an edge is missing")
    paired = quiet[nearest]
    grid = paired[0] + period * np.arange(edges.size)
    return supply.tone_error_pp(grid + (edges - paired), period, tone_hz)


def line_tone(times_s, values, quiet_times_s, quiet_values, tone_hz, start_s):
    """Peak-to-peak swing at tone_hz of a line's cycle means from start_s on, less the quiet run's at the nearest
    cycle, fitted with an offset and a drift."""
    times, values = measure._waveform(times_s, values)
    quiet_times, quiet_values = measure._waveform(quiet_times_s, quiet_values)
    inside = times >= start_s
    times, values = times[inside], values[inside]
    if times.size < 8:
        raise MeasureError(f"{times.size} cycles from {start_s:g} s on, at least 8 needed")
    if times[-1] - times[0] < 1 / tone_hz:
        raise MeasureError(f"cycles from {times[0]:g} to {times[-1]:g} s span less than a period of {tone_hz:g} Hz")
    nearest = np.clip(np.searchsorted(quiet_times, times), 1, quiet_times.size - 1)
    nearest -= np.abs(quiet_times[nearest - 1] - times) <= np.abs(quiet_times[nearest] - times)
    step = float(np.median(np.diff(times)))
    if np.any(np.abs(quiet_times[nearest] - times) > step / 4):
        raise MeasureError("the quiet run has no cycle near every cycle of the run")
    angle = 2 * np.pi * tone_hz * times
    basis = np.column_stack((np.ones(times.size), (times - times.mean()) / np.ptp(times), np.sin(angle), np.cos(angle)))
    coefficients = np.linalg.lstsq(basis, values - quiet_values[nearest], rcond=None)[0]
    return float(2 * math.hypot(coefficients[2], coefficients[3]))


def edge_list(record, key):
    return measure._array(key, record.get(key), 2)


def tone_result(record, quiet, period_s):
    """Figures of a tone's run against the quiet run: the error at the tone on clk_out and on the ring tap with
    the quiet run's edges taken off, the single run's own fit, what the quiet run alone holds at the tone, and the
    peak-to-peak swing at the tone of each of the ring's inputs."""
    tone, start = record["tone_hz"], record["fit_from_s"]
    times, quiet_times = edge_list(record, "cycle_s"), edge_list(quiet, "cycle_s")
    lines = {f"{node}_v_pp": line_tone(times, edge_list(record, f"{node}_cycles_v"), quiet_times,
                                       edge_list(quiet, f"{node}_cycles_v"), tone, start) for node in NODES}
    clock, quiet_clock = edge_list(record, "clk_out_edges_s"), edge_list(quiet, "clk_out_edges_s")
    window = quiet_clock[(quiet_clock >= start) & (quiet_clock <= clock[-1])]
    return {"transistor_s_pp": differential_error(clock, quiet_clock, period_s, tone, start),
            "osc_s_pp": differential_error(edge_list(record, "osc_edges_s"), edge_list(quiet, "osc_edges_s"), period_s,
                                           tone, start),
            "single_run_s_pp": supply.tone_error_pp(clock, period_s, tone, start),
            "quiet_s_pp": supply.tone_error_pp(window, period_s, tone), **lines}


# RESULTS

def read_record(path, keys):
    """A JSON record of a run, which must hold every key of keys as a finite number."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"{path} cannot be read: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict):
        raise MeasureError(f"{path} holds no record")
    for key in keys:
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{path} holds no finite {key}")
    return record


def read_plan(path):
    plan = read_record(path, ("band", "trim", "divide", "vctrl_v", "amplitude_v_pp", "worst_hz", "worst_s_pp",
                              "reach_from_hz", "reach_worst_hz", "reach_worst_s_pp", "cpu_s"))
    tones = plan.get("tones")
    if not isinstance(tones, list) or not tones:
        raise MeasureError(f"{path} holds no tones")
    for row in tones:
        if not isinstance(row, dict) or not all(isinstance(row.get(key), (int, float)) and math.isfinite(row[key])
                                                and row[key] > 0 for key in ("tone_hz", "model_s_pp")):
            raise MeasureError(f"{path} holds a tone without a positive tone_hz and model_s_pp: {row!r}")
    figures = plan.get("sensitivities")
    if not isinstance(figures, dict) or not all(isinstance(figures.get(key), (int, float)) and math.isfinite(figures[key])
                                                for key in SENSITIVITIES.values()):
        raise MeasureError(f"{path} holds no sensitivities of the ring to {', '.join(SENSITIVITIES)}")
    return plan


RUN_KEYS = ("tone_hz", "quiet", "amplitude_v_pp", "band", "trim", "divide", "vctrl_v", "fit_from_s", "run_s", "cpu_s")


def read_run(path):
    return read_record(path, RUN_KEYS)


def belongs(plan, record, tone_hz, quiet):
    """Refuse a run made from another plan, at another tone or with another supply."""
    expected = {"band": plan["band"], "trim": plan["trim"], "divide": plan["divide"], "vctrl_v": plan["vctrl_v"],
                "tone_hz": tone_hz, "quiet": int(quiet), "amplitude_v_pp": 0.0 if quiet else plan["amplitude_v_pp"]}
    for key, value in expected.items():
        if record.get(key) != value:
            raise MeasureError(f"the {'quiet ' if quiet else ''}run's {key} is {record.get(key)!r}, the plan's {value!r}")


def compare(model_s, transistor_s, agreement=AGREEMENT):
    """Ratio of the model's figure to the transistor loop's, and whether the model lies within agreement of it."""
    model = measure._number("model figure", model_s)
    transistor = measure._number("transistor figure", transistor_s)
    if model <= 0 or transistor <= 0:
        raise MeasureError(f"figures must be positive, got {model:g} and {transistor:g} s")
    ratio = model / transistor
    return ratio, abs(ratio - 1) <= agreement


def result_rows(plan, records, quiet):
    """One row a tone of the plan from records {tone_hz: record or MeasureError} and the quiet run's record (or
    MeasureError). A run that does not belong to the plan is unreadable."""
    period = 1 / (plan["divide"] * REF_HZ)
    rows = []
    for tone in plan["tones"]:
        row = {"tone_hz": tone["tone_hz"], "model_s_pp": tone["model_s_pp"]}
        record = records.get(tone["tone_hz"], MeasureError("no run"))
        try:
            for run in (quiet, record):
                if isinstance(run, MeasureError):
                    raise run
            belongs(plan, quiet, min(row["tone_hz"] for row in plan["tones"]), True)
            belongs(plan, record, tone["tone_hz"], False)
            figures = tone_result(record, quiet, period)
            ratio, within = compare(tone["model_s_pp"], figures["transistor_s_pp"])
            row.update(figures, ratio=ratio, within=within, cpu_s=record["cpu_s"],
                       **{f"model_{node}_v_pp": tone[f"{node}_gain"] * plan["amplitude_v_pp"] for node in ripple.NODES
                          if f"{node}_gain" in tone})
        except MeasureError as error:
            row["error"] = str(error)
        rows.append(row)
    return rows


def table(rows):
    lines = ["| tone | model | transistor, clk_out | transistor, ring tap | single run, clk_out | quiet run alone | "
             "model / transistor | within 30% | CPU time |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        head = f"| {row['tone_hz'] / 1e6:.2f} MHz | {row['model_s_pp'] * 1e12:.2f} ps"
        if "error" in row:
            lines.append(f"{head} | unread: {row['error']} | | | | | | |")
            continue
        figures = " | ".join(f"{row[key] * 1e12:.2f} ps" for key in ("transistor_s_pp", "osc_s_pp", "single_run_s_pp",
                                                                      "quiet_s_pp"))
        lines.append(f"{head} | {figures} | {row['ratio']:.3f} | {'yes' if row['within'] else 'miss'} | "
                     f"{row['cpu_s'] / 60:.1f} min |")
    return "\n".join(lines)


def line_table(rows, sensitivities):
    """Each line's swing at the tone, transistor loop against the model's network, and the frequency swing that
    it gives the ring through the held ring's coefficients."""
    gains = {node: sensitivities[key] for node, key in SENSITIVITIES.items()}
    lines = ["| tone | line | transistor | model's network | ring frequency, transistor |", "|---|---|---|---|---|"]
    for row in rows:
        if "error" in row:
            continue
        for node in NODES:
            model = row.get(f"model_{node}_v_pp")
            model = "" if model is None else f"{model * 1e6:.2f} uV"
            lines.append(f"| {row['tone_hz'] / 1e6:.2f} MHz | {node} | {row[f'{node}_v_pp'] * 1e6:.2f} uV | {model} | "
                         f"{abs(gains[node]) * row[f'{node}_v_pp'] / 1e3:.1f} kHz |")
    return "\n".join(lines)


# RUNS THROUGH SIGNOFF

QUIET = "quiet"


def run_name(tone_hz):
    return QUIET if tone_hz is None else label(tone_hz)


def bench_name(tone_hz):
    return f"supply_{QUIET}" if tone_hz is None else f"supply_tone_{label(tone_hz)}"


def plan_path(folder):
    return Path(folder) / "model" / "spec" / MODEL_BENCH / CORNER / PLAN


def run_path(folder, tone_hz):
    """Record of a tone's run, or of the quiet run with tone_hz None."""
    return Path(folder) / run_name(tone_hz) / "spec" / bench_name(tone_hz) / CORNER / RESULT


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def model_config(text, folder, words):
    command = f"PYTHONPATH=. python3 -u tools/supply_tones.py model --tones {' '.join(words)}"
    return with_bench(text, MODEL_BENCH, "model", command, MODEL_MINUTES)


def tones_config(text, folder, tones):
    """The configuration with the quiet run, as long as the lowest tone's, and a bench for each tone."""
    for tone in [None, *tones]:
        command = (f"PYTHONPATH=. python3 -u tools/supply_tones.py tone --plan {relative(plan_path(folder))} "
                   + (f"--tone-mhz {min(tones) / 1e6:.6g} --quiet" if tone is None else f"--tone-mhz {tone / 1e6:.6g}"))
        text = with_bench(text, bench_name(tone), "loop", command, bench_minutes(min(tones) if tone is None else tone))
    return text


def simulate(config, bench, out):
    """signoff sim of one bench at CORNER into out, logged beside it. Returns the exit code."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out.with_suffix(".log"), "w") as log:
        result = subprocess.run(["signoff", "sim", str(relative(config)), bench, "--corner", CORNER, "--out", str(relative(out))],
                                cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    print(f"supply_tones: {bench} exited with {result.returncode}, log {relative(out.with_suffix('.log'))}", flush=True)
    return result.returncode


def machine():
    try:
        names = [line.split(":", 1)[1].strip() for line in Path("/proc/cpuinfo").read_text().splitlines()
                 if line.startswith("model name")]
    except OSError:
        names = []
    return f"{names[0] if names else 'unknown processor'}, {os.cpu_count()} logical cores"


def collect(folder):
    """Print and record the comparison of every tone of the plan. Returns the number of tones not read."""
    folder = Path(folder)
    plan = read_plan(plan_path(folder))
    runs = {}
    for tone in [None, *(row["tone_hz"] for row in plan["tones"])]:
        try:
            runs[tone] = read_run(run_path(folder, tone))
        except MeasureError as error:
            runs[tone] = error
    quiet = runs.pop(None)
    rows = result_rows(plan, runs, quiet)
    print(f"corner {plan['corner']}, N = {plan['divide']}, band {plan['band']}, trim {plan['trim']}, "
          f"vctrl {plan['vctrl_v']:.4f} V, {plan['netlist']}")
    print(f"model's worst: {plan['worst_s_pp'] * 1e12:.3f} ps at {plan['worst_hz'] / 1e6:.4f} MHz, "
          f"{plan['reach_worst_s_pp'] * 1e12:.3f} ps at {plan['reach_worst_hz'] / 1e6:.4f} MHz from "
          f"{plan['reach_from_hz'] / 1e6:g} MHz up, model fit {plan['cpu_s'] / 60:.1f} CPU-minutes")
    if not isinstance(quiet, MeasureError):
        print(f"quiet run: {quiet['run_s'] * 1e6:.3f} us, {quiet['cpu_s'] / 60:.1f} CPU-minutes")
    print(table(rows))
    print(line_table(rows, plan["sensitivities"]))
    unread = [row for row in rows if "error" in row]
    misses = [row for row in rows if not row.get("within", True)]
    for row in misses:
        print(f"miss: {row['tone_hz'] / 1e6:.2f} MHz, model {row['model_s_pp'] * 1e12:.2f} ps against "
              f"{row['transistor_s_pp'] * 1e12:.2f} ps, outside {100 * AGREEMENT:.0f}%")
    summary = {"plan": plan, "rows": rows, "machine": machine(),
               "quiet_cpu_s": None if isinstance(quiet, MeasureError) else quiet["cpu_s"]}
    (folder / "results.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"supply_tones: {len(rows) - len(unread)} of {len(rows)} tones read, {len(misses)} outside "
          f"{100 * AGREEMENT:.0f}%, results in {relative(folder / 'results.json')}")
    return len(unread)


def run_all(folder, words, jobs):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = CONFIG.read_text()
    config = folder / "model.toml"
    config.write_text(model_config(text, folder, words))
    if simulate(config, MODEL_BENCH, folder / "model") != 0:
        raise MeasureError(f"the model's run failed, see {relative(folder / 'model.log')}")

    # The longest runs go first, so the two workers finish close together.
    tones = [row["tone_hz"] for row in read_plan(plan_path(folder))["tones"]]
    config = folder / "tones.toml"
    config.write_text(tones_config(text, folder, tones))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda tone: simulate(config, bench_name(tone), folder / run_name(tone)), [None, *sorted(tones)]))
    return collect(folder)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Model against the transistor loop for a sine on vdd at a few "
                                                 f"tones, at {CORNER} and N = {DIVIDE}.")
    commands = parser.add_subparsers(dest="command", required=True)
    every = commands.add_parser("run", help="model, then every tone two at a time through signoff sim, then collect")
    every.add_argument("--tones", nargs="+", default=list(TONES), help=f"MHz, or {WORST} for the model's worst")
    every.add_argument("--folder", type=Path, default=FOLDER)
    every.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2))
    model = commands.add_parser("model", help="bench: fit the model and write the plan")
    model.add_argument("--tones", nargs="+", required=True)
    tone = commands.add_parser("tone", help="bench: the transistor loop at one tone of the plan")
    tone.add_argument("--plan", type=Path, required=True)
    tone.add_argument("--tone-mhz", type=float, required=True)
    tone.add_argument("--quiet", action="store_true", help="vdd steady, for the run length of the tone")
    gather = commands.add_parser("collect", help="compare the runs that the folder holds")
    gather.add_argument("--folder", type=Path, default=FOLDER)
    options = parser.parse_args(argv)

    if options.command == "run":
        return 1 if run_all(options.folder, options.tones, options.jobs) else 0
    if options.command == "collect":
        return 1 if collect(options.folder) else 0
    corner = corner_from_environment()
    if options.command == "model":
        record = fit_model(corner, options.tones)
        (corner.folder / PLAN).write_text(json.dumps(record, indent=1) + "\n")
    else:
        record = loop_run(corner, read_plan(options.plan), options.tone_mhz * 1e6, options.quiet)
        record["cpu_s"] = spice.cpu_seconds()
        (corner.folder / RESULT).write_text(json.dumps(record, indent=1) + "\n")
        print(f"tone_cpu_s = {record['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ModelError, ConfigError) as error:
        sys.exit(f"supply_tones: {error}")
