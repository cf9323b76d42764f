import resource
import sys
from dataclasses import replace

import numpy as np

from strake import characterise, measure, spice
from strake.bench import BAND_BITS, REF_HZ, ROOT, BandsAtVmid, bits, corner_from_environment, oscillator
from strake.measure import MeasureError
from strake.model import DIVIDES, BandCurve, Controls, Loop, ModelError, Params, read_trim_table

TRIM_TABLE = ROOT / "rtl" / "trim_table.mem"
DIVIDE = 20
MODE = {16: 0, 18: 1, 20: 2}
TRIM_RESET = 8
PHASE_STEP = 2e-9  # ref edge late on fb, so the first correction is a down pulse
PRE_STEP_CYCLES = 20
RUN_AFTER_STEP = 1.3e-6
LOCK_CYCLES = 10
LOOP_MAX_STEP_PS = 20
EDGE = 100e-12
REF_SOURCE_OHMS = 200
HELD_LOW = "vrefsource refsource 0 0"
RING_START = "xpll.xring.n1"
RING_KICK = 0.3

LOOP = """
.option method=trap
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
vhold hold 0 0
{codes}

* REFERENCE
{reference}
rref refsource ref {ohms}

xpll vdd 0 ref en fast hold trim3 trim2 trim1 trim0 band2 band1 band0 mode1 mode0 clk_out pll
cload clk_out 0 150f

{analysis}
"""

TRANSIENT = """
{nodesets}
.ic {forced}
.save v(ref) v(xpll.fb) v(xpll.vctrl) i(vsupply)
.tran 10p {stop:.4g} 0 {max_step}p
.control
run
wrdata {data} v(ref) v(xpll.fb) v(xpll.vctrl) i(vsupply)
.endc
"""

# Newton fails on the whole loop's operating point at ff_cold when the ring's first stage is forced to 0 V,
# from every gmin and source step, and the transient op that follows hangs on the oscillating ring. The
# circuit converges at 25 C with ref held low, so that operating point seeds the one at the corner's
# temperature, and the ring is started by forcing its first stage only 0.3 V below its seed. Both PFD
# flip-flops are forced to their reset state, which the operating point otherwise picks at random, so the
# pump is off until the first fb edge.
SEED = """
.temp 25
.control
set width=400
op
print all > {data}
.endc
"""


# BENCH MODEL

def bench_model(corner):
    """Fit the model at the corner and print the loop's rows at N = 16, 18 and 20 after trim."""
    params = characterise.characterise(corner)
    params.dump(corner.folder / "model_params.json", note=f"fitted by bench model at corner {corner.name}")
    print(f"vmid_v = {params.vmid:.4f}")
    print(f"r_kohm = {params.r_ohm / 1e3:.3f}")
    print(f"c1_pf = {params.c1_f * 1e12:.3f}")
    print(f"c2_pf = {params.c2_f * 1e12:.4f}")
    print(f"reset_delay_ps = {params.reset_delay_s * 1e12:.1f}")
    print(f"icp_trim8_ua = {params.icp(8) * 1e6:.3f}")
    print(f"rail_low_v = {params.rail_low_v:.3f}")
    print(f"rail_high_v = {params.rail_high_v:.3f}")
    for band, curve in sorted(params.bands.items()):
        print(f"band{band}_vmid_ghz = {curve.frequency(params.vmid) / 1e9:.4f}")

    # LOCK POINTS AFTER TRIM
    # Every band that the search can end on is judged, since a count within one of the threshold goes either way.
    table = read_trim_table(TRIM_TABLE)
    loops, points, misses = {}, {}, []
    for divide in DIVIDES:
        for band in characterise.search_outcomes(params, divide):
            try:
                trim, vctrl, linear = characterise.lock_point(params, divide, band, table)
            except MeasureError as error:
                misses.append(str(error))
                continue
            loops[(divide, band)], points[(divide, band)] = linear, vctrl
            suffix = f"n{divide}_band{band}"
            print(f"trim_{suffix} = {trim}")
            print(f"kvco_ghz_per_v_{suffix} = {linear.kvco_hz_per_v / 1e9:.4f}")
            print(f"icp_ua_{suffix} = {linear.icp_a * 1e6:.3f}")
            print(f"vctrl_lock_v_{suffix} = {vctrl:.4f}")
            print(f"bw_mhz_{suffix} = {linear.bandwidth_hz() / 1e6:.4f}")
            print(f"pm_deg_{suffix} = {linear.phase_margin_deg():.2f}")
    if not misses:
        bandwidths = [loop.bandwidth_hz() for loop in loops.values()]
        print(f"bw_min_mhz = {min(bandwidths) / 1e6:.4f}")
        print(f"bw_max_mhz = {max(bandwidths) / 1e6:.4f}")
        print(f"pm_min_deg = {min(loop.phase_margin_deg() for loop in loops.values()):.2f}")

    # LOCK FROM RESET, RTL AGAINST THE MODEL
    from strake import cosim

    times = {}
    for divide in DIVIDES:
        began = spice.simulator_seconds()
        times[divide] = cosim.lock_time(params, divide, corner.folder / "cosim")
        print(f"lock_cpu_s_n{divide} = {spice.simulator_seconds() - began:.1f}")
        if times[divide] is not None:
            print(f"lock_us_n{divide} = {times[divide] * 1e6:.3f}")
        else:
            misses.append(f"N = {divide}: the RTL declares no lock within 40 us")
    if all(value is not None for value in times.values()):
        print(f"lock_us = {max(times.values()) * 1e6:.3f}")

    # RANDOM JITTER AT TYPICAL
    if corner.name == "tt" and not misses:
        jitter_rows(corner, points, loops, params.reset_delay_s)
    if misses:
        raise MeasureError("; ".join(misses))


def jitter_rows(corner, points, loops, lock_pulse_s):
    """Random jitter, estimated by strake.jitter at the lock point of the divide and band with the least bandwidth,
    where the loop suppresses least of the ring's noise. The pump's noise flows for lock_pulse_s a cycle. It
    writes phase_noise.json in the run folder."""
    from strake import jitter

    divide, band = min(loops, key=lambda key: loops[key].bandwidth_hz())
    print(f"rj_lock_divide = {divide}")
    print(f"rj_lock_band = {band}")
    narrowest = {key[0]: loop for key, loop in sorted(loops.items(), key=lambda item: -item[1].bandwidth_hz())}
    for line in jitter.estimate(corner, band, points[(divide, band)], narrowest, lock_pulse_s).lines():
        print(line)


# BENCH LOOP

def lock_voltage(corner, band, f_vmid, vmid, target):
    """Control voltage at which the chosen band runs at target in the loop deck, from a secant through vmid and
    one more point, then one Newton step from a run at that voltage with the loop deck's own time step."""
    other = vmid + (0.15 if target > f_vmid else -0.15)
    f_other, _ = oscillator(corner, band, other, f"band{band}_at_{other:.2f}")
    gain = (f_other - f_vmid) / (other - vmid)
    if gain <= 0:
        raise MeasureError(f"band {band} has a gain of {gain / 1e9:.3f} GHz/V between {vmid:.3f} and {other:.3f} V")
    first = vmid + (target - f_vmid) / gain

    # The loop deck's 20 ps steps run the ring about 0.15% slower than the 10 ps of the band runs, which left
    # the preset 1 to 2 mV low and the loop still pulling in when the step came.
    f_first, _ = oscillator(corner, band, first, f"band{band}_preset", cycles=40, max_step_ps=LOOP_MAX_STEP_PS)
    print(f"preset_first_v = {first:.4f}")
    print(f"preset_first_error_ppm = {1e6 * (f_first / target - 1):.0f}")
    return first + (target - f_first) / gain, gain


def loop_deck(corner, band, reference, analysis):
    codes = [*bits(TRIM_RESET, ("trim3", "trim2", "trim1", "trim0")), *bits(band, BAND_BITS),
             *bits(MODE[DIVIDE], ("mode1", "mode0"))]
    body = LOOP.format(codes="\n".join(codes), reference=reference, ohms=REF_SOURCE_OHMS, analysis=analysis)
    return spice.deck(corner.header, corner.netlist, body, includes=[ROOT / "analog" / "pll.spice"],
                      title=f"* closed loop, band {band}, N = {DIVIDE}")


def seed(corner, band):
    """Node voltages of the loop's operating point at 25 C with ref held low."""
    data = corner.folder / "seed.txt"
    spice.run_deck(loop_deck(corner, band, HELD_LOW, SEED.format(data=data)), corner.folder, "seed")
    voltages = {name: value for name, value in spice.values(data.read_text()).items() if "#" not in name and name != "ref"}
    if RING_START not in voltages:
        raise MeasureError(f"{data} holds no voltage of {RING_START}")
    return voltages


def transient(corner, band, vctrl, reference, stop, seeds, name):
    """A closed-loop run from the preset vctrl, every other node seeded, and the ring kicked."""
    data = corner.folder / f"{name}.txt"
    forced = {"xpll.vctrl": f"{vctrl:.4f}", "xpll.xlpf.nz": f"{vctrl:.4f}", RING_START: f"{seeds[RING_START] - RING_KICK:.4f}",
              "xpll.xpfd.ref_q": "0", "xpll.xpfd.fb_q": "0"}
    free = [node for node in seeds if node not in forced and not node.startswith("xpll.xpfd.")
            and node not in ("xpll.up", "xpll.upb", "xpll.dn", "xpll.dnb")]
    pairs = [f"v({node})={seeds[node]:.5g}" for node in free]
    lines = "\n".join(".nodeset " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))
    analysis = TRANSIENT.format(nodesets=lines, forced=" ".join(f"v({node})={value}" for node, value in forced.items()),
                                stop=stop, max_step=LOOP_MAX_STEP_PS, data=data)
    spice.run_deck(loop_deck(corner, band, reference, analysis), corner.folder, name)
    return measure.read_wrdata(data, ["ref", "fb", "vctrl", "isupply"])


def bench_loop(corner):
    target = DIVIDE * REF_HZ
    level = corner.vdd / 2
    period = 1 / REF_HZ

    # BAND SEARCH AND PRESET
    bands = BandsAtVmid(corner)
    band = measure.search_band(bands, target)
    vctrl, gain = lock_voltage(corner, band, bands[band], bands.vmid, target)
    print(f"band = {band}")
    print(f"vmid_v = {bands.vmid:.4f}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")

    # MODEL OF THE SAME LOOP
    began = spice.simulator_seconds()
    params = comparison_params(corner, band, vctrl)
    print(f"model_fit_cpu_s = {spice.simulator_seconds() - began:.1f}")

    # FIRST FB EDGE WITH REF HELD LOW
    seeds = seed(corner, band)
    wave = transient(corner, band, vctrl, HELD_LOW, 60e-9, seeds, "loop_probe")
    first = measure.crossings(wave["time"], wave["fb"], level, "rise")
    if first.size == 0:
        raise MeasureError("the divider gave no rising fb edge in the first 60 ns")
    print(f"first_fb_ns = {first[0] * 1e9:.3f}")

    # LOCK, THEN A 2 NS PHASE STEP
    # The step waits PRE_STEP_CYCLES in lock, so that the preset's own frequency error has settled and the
    # model can start from a locked state.
    stepped = float(first[0]) + PRE_STEP_CYCLES * period + PHASE_STEP
    began = spice.simulator_seconds()
    wave = transient(corner, band, vctrl, reference(float(first[0]), corner.vdd), stepped + RUN_AFTER_STEP, seeds, "loop")
    print(f"transistor_run_cpu_s = {spice.simulator_seconds() - began:.1f}")
    transistor = judge(wave, corner, stepped)

    # AGREEMENT ON THE SAME STEP
    if transistor is not None:
        compare(corner, params, band, transistor, wave, stepped)


def reference(first_edge, vdd):
    """The reference source: rising edges from first_edge on, every edge from PRE_STEP_CYCLES on PHASE_STEP late."""
    period = 1 / REF_HZ
    cycles = PRE_STEP_CYCLES + int(RUN_AFTER_STEP / period) + 2
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = first_edge + cycle * period + (PHASE_STEP if cycle >= PRE_STEP_CYCLES else 0.0)
        fall = rise + period / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"vrefsource refsource 0 pwl({text})"


def comparison_params(corner, band, vctrl):
    """Model parameters for the comparison: the chosen band's curve around the preset, the pump, PFD and filter."""
    up, down, (low, high), vmid = characterise.pump_currents(corner)
    volts = [round(vctrl + offset, 4) for offset in (-0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2)]
    curves, _ = characterise.tuning_curves(corner, vmid, bands=[band], volts=volts)
    r, c1, c2 = characterise.filter_values(corner)
    return Params(corner=corner.name, vdd=corner.vdd, ref_hz=REF_HZ, vmid=vmid, bands=curves, up_a=up, down_a=down,
                  reset_delay_s=characterise.reset_delay(corner), r_ohm=r, c1_f=c1, c2_f=c2, rail_low_v=low,
                  rail_high_v=high, source=f"bench loop at {corner.name}")


def judge(wave, corner, stepped):
    """Lock, static phase error, step response and power of a closed-loop run whose stepped ref edge is at stepped.
    Returns (settling in s, overshoot, lock vctrl, ref edges, fb - ref offsets) of a locked run, else None."""
    t, level, period = wave["time"], corner.vdd / 2, 1 / REF_HZ
    ref_edges = measure.crossings(t, wave["ref"], level, "rise")
    fb_edges = measure.crossings(t, wave["fb"], level, "rise")
    edge_times, offsets = measure.edge_offset_series(ref_edges, fb_edges)
    if offsets.size <= LOCK_CYCLES:
        raise MeasureError(f"only {offsets.size} ref edges have an fb edge near them")

    # LOCK OVER THE LAST CYCLES, AND AHEAD OF THE STEP
    last = slice(-LOCK_CYCLES, None)
    locked, details = measure.lock_verdict(offsets[last] * 1e12, np.diff(fb_edges[-LOCK_CYCLES - 1:]), period)
    for key, value in details.items():
        print(f"lock_{key} = {float(value):.4g}")
    before = (edge_times < stepped - period / 2) & (edge_times > stepped - (LOCK_CYCLES + 0.5) * period)
    if np.count_nonzero(before) != LOCK_CYCLES:
        raise MeasureError(f"{np.count_nonzero(before)} ref edges with an fb edge in the {LOCK_CYCLES} cycles before the step")
    fb_ahead = fb_edges[(fb_edges > stepped - (LOCK_CYCLES + 1.5) * period) & (fb_edges < stepped - period / 2)]
    ahead, _ = measure.lock_verdict(offsets[before] * 1e12, np.diff(fb_ahead), period)
    print(f"pre_step_locked = {int(ahead)}")
    locked = locked and ahead
    print(f"locked = {int(locked)}")
    window = (edge_times[-LOCK_CYCLES - 1], edge_times[-1])
    inside = (t >= window[0]) & (t <= window[1])
    vctrl_lock = float(np.mean(wave["vctrl"][inside]))
    print(f"power_mw = {measure.average_power(t, wave['isupply'], corner.vdd, *window) * 1e3:.3f}")
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"end_offset_ps = {float(np.mean(offsets[last])) * 1e12:.2f}")
    np.savetxt(corner.folder / "offsets.txt", np.column_stack([edge_times, offsets]), header="ref_edge_s fb_minus_ref_s")

    # STATIC PHASE ERROR BEFORE THE STEP
    # The step's slow tail, through the zero of R and C1, still holds tens of picoseconds at the run's end, so
    # the static error is read in the locked cycles ahead of the step.
    steady = float(np.mean(offsets[before]))
    print(f"spe_ps = {abs(steady) * 1e12:.2f}")
    print(f"spe_signed_ps = {steady * 1e12:.2f}")
    print(f"pre_step_spread_ps = {float(np.ptp(offsets[before])) * 1e12:.2f}")

    # STEP RESPONSE
    # A loop that has not locked has no final value to settle to, so it prints no step figures.
    if not locked:
        return None
    settle, over = step_figures(edge_times, offsets, stepped)
    print(f"settling_ns = {settle * 1e9:.1f}")
    print(f"overshoot_pct = {100 * over:.2f}")
    return settle, over, vctrl_lock, edge_times, offsets


def step_figures(edge_times, offsets, start):
    """Settling time into 5% of the step around the final offset, and overshoot beyond the final offset as a
    fraction of the step."""
    final = float(np.mean(offsets[-LOCK_CYCLES:]))
    settle = measure.settling_time(edge_times, offsets, final, 0.05 * PHASE_STEP, start)
    return settle, measure.overshoot(edge_times, offsets, final - PHASE_STEP, final, start)


def model_step(params, band, state, anchor, stepped, stop):
    """The model from the transistor run's state at the step: vctrl on both capacitors and the fb edge's offset
    from the stepped ref edge, with the band's curve shifted along vctrl so that it runs on target at anchor, the
    vctrl at which the transistor run was locked. Returns the ref edges in the transistor run's time, the fb - ref
    offsets, vctrl at each ref edge and the shift."""
    vctrl, first_offset = state
    curve = params.bands[band]
    shift = curve.vctrl_at(DIVIDE * params.ref_hz) - anchor
    loop = Loop(replace(params, bands={band: BandCurve(curve.vctrl - shift, curve.frequency_hz)}), DIVIDE)
    controls = Controls(en=True, fast=False, hold=False, band=band, trim=TRIM_RESET)
    period = 1 / params.ref_hz

    # model time = transistor time - stepped + one period, so the stepped ref edge is the model's first
    loop.preset(vctrl, period + first_offset, controls)
    fb, trace = [], []
    for cycle in range(1, int((stop - stepped) / period) + 1):
        fb += loop.advance(cycle * period, controls)
        trace.append(loop.vctrl)
    fb += loop.advance(loop.time + period / 2, controls)
    ref = period * np.arange(1, len(trace) + 1)
    edge_times, offsets = measure.edge_offset_series(ref, np.array(fb))
    if edge_times.size != ref.size:
        raise MeasureError(f"the model lost fb near {ref.size - edge_times.size} of its {ref.size} ref edges")
    return edge_times - period + stepped, offsets, np.array(trace), shift


def state_at_step(wave, edge_times, offsets, stepped):
    """vctrl averaged over the reference period before the step, and the offset at the stepped ref edge."""
    period = 1 / REF_HZ
    before = (wave["time"] >= stepped - PHASE_STEP - period) & (wave["time"] < stepped - PHASE_STEP)
    at = np.nonzero(np.abs(edge_times - stepped) < period / 4)[0]
    if not np.any(before) or at.size != 1:
        raise MeasureError(f"the run holds no state at the step at {stepped * 1e9:.3f} ns")
    return float(np.mean(wave["vctrl"][before])), float(offsets[at[0]])


def compare(corner, params, band, transistor, wave, stepped):
    """Settling and overshoot of the model against the transistor run's, on the same step from the same state.

    The transistor loop holds a small steady phase offset in lock, which the model has no cause for. The model
    therefore starts from the stepped edge's offset less that steady offset, with its band curve anchored at the
    vctrl of the locked cycles before the step."""
    settle, over, _, edge_times, offsets = transistor
    before = (edge_times > stepped - (LOCK_CYCLES + 0.5) / REF_HZ) & (edge_times < stepped - 0.5 / REF_HZ)
    if np.count_nonzero(before) != LOCK_CYCLES or np.ptp(offsets[before]) > 50e-12 or np.max(np.abs(offsets[before])) > 100e-12:
        raise MeasureError("the transistor loop was not locked in the cycles before the step, so no state to start the model from")
    steady = float(np.mean(offsets[before]))
    vctrl, first = state_at_step(wave, edge_times, offsets, stepped)
    model_times, model_offsets, trace, shift = model_step(params, band, (vctrl, first - steady), vctrl, stepped,
                                                          stepped + RUN_AFTER_STEP)
    np.savetxt(corner.folder / "model_offsets.txt", np.column_stack([model_times, model_offsets + steady, trace]),
               header="ref_edge_s fb_minus_ref_s vctrl_v, model from the transistor run's state at the step, "
                      "offsets plus the transistor run's steady offset before the step")
    params.dump(corner.folder / "comparison_params.json", note=f"fitted by bench loop at corner {corner.name}")
    model_settle, model_over = step_figures(model_times, model_offsets, stepped)
    print(f"vctrl_at_step_v = {vctrl:.4f}")
    print(f"model_curve_shift_mv = {shift * 1e3:.2f}")
    print(f"model_settling_ns = {model_settle * 1e9:.1f}")
    print(f"model_overshoot_pct = {100 * model_over:.2f}")
    print(f"settling_error_pct = {100 * abs(model_settle - settle) / settle:.2f}")
    print(f"overshoot_error_pct = {100 * abs(model_over - over) / over:.2f}")


def own_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop"):
        raise MeasureError("usage: loop.py model|loop")
    corner = corner_from_environment()
    (bench_model if argv[1] == "model" else bench_loop)(corner)
    print(f"{argv[1]}_cpu_s = {spice.simulator_seconds() + own_seconds():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, ModelError) as error:
        sys.exit(f"loop: {error}")
