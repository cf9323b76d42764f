import argparse
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from strake import characterise, jitter, measure, settling, spice
from strake.bench import BAND_BITS, REF_HZ, ROOT, BandsAtVmid, bits, corner_from_environment, ring_start_low
from strake.measure import MeasureError
from strake.model import DIVIDES, BandCurve, Controls, Loop, ModelError, Params, read_trim_table

TRIM_TABLE = ROOT / "rtl" / "trim_table.mem"
DIVIDE = 20
MODE = {16: 0, 18: 1, 20: 2}
TRIM_RESET = 8
FROM_TABLE = "table"  # trim read from the trim table at the searched band
PHASE_STEP = 2e-9  # ref edge late on fb, so the first correction is a down pulse
PRE_STEP_CYCLES = 12  # settling run
WAIT_CYCLES = 40  # most reference cycles of the whole loop ahead of the step
RUN_AFTER_STEP = 1.3e-6
LOCK_CYCLES = 10
EDGE = 100e-12
REF_SOURCE_OHMS = 200
HELD_LOW = "vrefsource refsource 0 0"
SOURCE_NODES = ("vdd", "en", "fast", "hold", "trim3", "trim2", "trim1", "trim0", *BAND_BITS, "mode1", "mode0",
                "refsource", "ringstart", "ringgate")
# Every node has this resistance to ground. The dynamic nodes of the TSPC prescaler and counter float when their
# clocks stand still, so the matrix was singular at the operating point ("check node xpll.xcounter.tcn"), and at
# ss_cold and ff_cold gmin and source stepping failed and ngspice fell back on a transient op, which drops the
# .ic lines: vctrl started at 0 V. With 100 GOhm dynamic gmin stepping converged in one pass on the 25 C seeds at
# ss_hot and ss_cold and on the run decks at ss_cold and ff_cold (scratch copies); 1 TOhm still left the ss_cold
# seed singular, and 10 GOhm moved vdd_osc by 0.7 mV on the regulator's high-resistance nodes, where 100 GOhm
# moved it by 0.07 mV. 0.9 V across it draws 9 pA, against the pump's 28 uA.
SHUNT_OHMS = 1e11
RING_START = "xpll.xring.n1"
# A switch holds the ring's first stage at 0 V for the seed's and the run's operating point (ring_start_low), so
# that the ring is static while ngspice solves its point. Forced 0.3 V below a balanced 25 C seed by .ic in its place,
# at ff_cold no gmin or source step found the point with the output buffer's duty loop and both cross-coupled
# shifters on vdd_osc, and the transient op that followed crept for over an hour on the running ring.
RING_HOLD = ring_start_low("xpll.xring.", "xpll.osc")
STEADY_SUPPLY = "{vdd}"
START_TOLERANCE_V = 2e-3  # vctrl and C1 at the run's first point against their presets
TRANSIENT_OP = "Transient op started"  # ngspice's note when every stepping method has failed

# The whole transistor loop runs at these corners only. It took about 32 minutes of CPU a corner, so elsewhere
# a settling run with a behavioural ring and dividers and ten transistor cycles started in lock serve in its place.
WHOLE_LOOP_CORNERS = ("tt",)

# 40 ps is 25 steps of a 1 GHz ring cycle, half of what a frequency figure needs, and the ring runs about 0.3%
# slower than at 20 ps. The loop's figures are lock, power and the step response, and the band's curve and the
# preset are measured at the same step, so the loop locks where the curve says and the model sees its gain.
LOOP_MAX_STEP_PS = 40
CURVE_OFFSETS = (-0.3, -0.15, -0.075, 0.0, 0.075, 0.15, 0.3)  # around vmid, where the search leaves the lock point
FIRST_FB_LATEST = 25e-9  # the counter's first rising fb edge came at 3.3 to 15.3 ns from the kicked ring
START_LEVEL = 0.1  # ref's first edge starts once fb has risen through this fraction of vdd
RUN_END_MARGIN = 1e-9  # $&run_end reaches the stop command rounded to six digits

# TEN TRANSISTOR CYCLES
# Ref edge k comes CHECK_SHIFTS[k] after k reference periods: two in lock, four with fb lagging and five
# with fb leading, so vctrl on C1 must rise and then fall.
CHECK_SHIFTS = (0.0, 0.0) + (-PHASE_STEP,) * 4 + (PHASE_STEP,) * 5
LAG = (2, 6)
LEAD = (6, 10)

# SETTLING RUN
# Between edges the run takes steps of up to 2 ns. The pump's charge in a cycle sets the static error and the
# step's slow tail, and with only the reference's own breakpoints it moved spe by 20 ps and the settling time
# by a third, so a 50 ps grid covers every edge from 0.4 ns before to 0.8 ns after it. At ss_hot a 40 ps grid
# and a 40 ps maximum step gave settling times within 3% and overshoots within 0.1 points of this one.
SETTLING_FIRST_FB = 5e-9
SETTLING_MAX_STEP_PS = 2000
GRID_STEP = 50e-12
FUNNEL = tuple(np.arange(-400e-12, 801e-12, GRID_STEP))  # around every ref edge, through the pump's pulse
DENSE_CYCLES = 16  # after the step, where fb runs up to the whole step ahead of ref
FALL_GRID_EVERY = 4  # fb's falling edges take every fourth point of the grid
EDGE_STEP_LIMIT = 30e-12

# KLU takes 15 to 25% less CPU time than ngspice's default solver on the whole loop. Its fixed matrix pattern
# can lack the entry that a .nodeset needs on a node that only sources touch, and the run then stops out of
# memory, so the seeds leave out every node that a source of this deck holds (SOURCE_NODES).
LOOP = """
.option method=trap klu rshunt={rshunt:g}
vsupply vdd 0 {supply}
ven en 0 {{vdd}}
vfast fast 0 0
vhold hold 0 0
{codes}

* REFERENCE
{reference}
rref refsource ref {ohms}

xpll vdd 0 ref en fast hold trim3 trim2 trim1 trim0 band2 band1 band0 mode1 mode0 clk_out fb near pll
cload clk_out 0 150f
cfb fb 0 5f  ; the controller's clock pin and its wire

{analysis}
"""

# The control block holds ref low until fb's first edge has begun, then puts ref's edges at their times after
# that moment and resumes, so one run both finds fb's first edge and starts ref on it. At ff_cold and ss_cold
# the operating point leaves fb near 1.15 V, so fbrise follows fb only once fb has been low: armed charges
# while fb is below the level, towards 1.5 V at most, so that a transient op has a point to settle on. Both
# probes only read fb.
TRANSIENT_START = """
{nodesets}
{ring_hold}
barm 0 armed i = v(fb) < {level:.4f} ? 1e-3 * max(1.5 - v(armed), 0) : 0
carm armed 0 1p
bfbrise fbrise 0 v = min(v(armed), 1) * v(fb)
{forced}
.save v(ref) v(fb) v(xpll.vctrl) i(vsupply) v(xpll.xlpf.nz) v(xpll.osc) v(xpll.up) v(xpll.dn) v(fbrise)
.save {meters}
.tran 10p {stop:.6g} 0 {max_step}p
.control
{optran}
stop when v(fbrise) > {level:.4f}
run
delete all
let ref_start = time[length(time) - 1]
echo "ref_start_s = $&ref_start"
compose relative values {relative}
compose kinds values {kinds}
"""
TRANSIENT_END = """wrdata {data} v(ref) v(fb) v(xpll.vctrl) i(vsupply) v(xpll.xlpf.nz) v(xpll.osc) v(xpll.up) v(xpll.dn)
wrdata {supplies} {meters}
.endc
"""
TRANSIENT = TRANSIENT_START + """let points = relative + kinds * ref_start
alter @vrefsource[pwl] = points
let run_end = ref_start + {end:.7e}
stop when time > $&run_end
resume
""" + TRANSIENT_END

# STEP ON LOCK
# The run stops halfway through every reference period and applies the lock verdict's rule to the last
# LOCK_CYCLES ref edges: each fb - ref offset, their spread, and the mean fb period over the same span. Once the
# rule holds, or after the most cycles allowed, every later ref edge is moved late by the step. meas writes into
# a file of its own, because the log's figures must not repeat with new values. A failed meas keeps its old
# value, so each is preset out of lock.
LOCK_GATE = """compose cycles values {cycles}
alter @vrefsource[pwl] = relative + kinds * ref_start
let offsets = vector({wait}) * 0
let fb_edges = vector({wait}) * 0
let cycle = 0
let step_cycle = {wait}
while cycle lt {wait}
  let check = ref_start + (cycle + 0.5) * {period:.7e}
  stop when time > $&check
  resume
  delete all
  let ref_edge = 0
  let fb_edge = 1
  meas tran ref_edge when v(ref)={level:.4f} rise=last > {meas}
  meas tran fb_edge when v(fb)={level:.4f} rise=last > {meas}
  let offsets[cycle] = fb_edge - ref_edge
  let fb_edges[cycle] = fb_edge
  if cycle ge {window}
    let recent = offsets[cycle - {window} + 1, cycle]
    let worst = vecmax(abs(recent))
    let spread = vecmax(recent) - vecmin(recent)
    let drift = (fb_edges[cycle] - fb_edges[cycle - {window}]) / ({window} * {period:.7e}) - 1
    if worst le {offset:.4e} and spread le {spread:.4e} and abs(drift) le {tolerance:.4e}
      let step_cycle = cycle + 1
      break
    end
  end
  let cycle = cycle + 1
end
echo "pre_step_cycles = $&step_cycle"
let points = relative + kinds * ref_start + kinds * (cycles ge step_cycle) * {step:.4e}
alter @vrefsource[pwl] = points
let run_end = ref_start + step_cycle * {period:.7e} + {end:.7e}
stop when time > $&run_end
resume
"""
STEP_ON_LOCK = TRANSIENT_START + "{gate}" + TRANSIENT_END
TRANSIENT_VECTORS = ["ref", "fb", "vctrl", "isupply", "c1", "osc", "up", "dn"]
SUPPLY_VECTORS = [f"i_{cell}" for cell in settling.SUPPLIED_CELLS]  # each block's supply current, into its vdd pin

# Newton fails on the whole loop's operating point at the cold corners from every gmin and source step, and a
# transient op in its place left the ring dead at ss_cold. The circuit converges at 25 C with ref held low, so the
# seed deck solves it there with the run's own holds (RING_HOLD, and vctrl, C1 and the PFD's latches at their
# presets) and follows that point to the corner's temperature by a DC sweep of temperature, in which each point
# starts from the one before. The run's operating point then starts from its own solution.
SEED = """
{ring_hold}
{held}
.control
set width=400
set filetype=ascii
dc temp 25 {temp:g} {step:g}
write {raw} all
.endc
"""
SEED_STEP_C = 5  # degrees a point of the seed's temperature sweep
# The shunts from every node to ground of the seed and of the run, (seed, run), tried in turn until a run starts
# from a point that Newton found. Seeds solved at 1 GOhm ran through at every corner, and from them the run at
# 100 GOhm converged at ss_hot, ff_cold and ff_hot; at ss_cold its point came from a transient op that left the
# ring dead, and there seeds at 100 GOhm, the run's own shunt, served. At ff_cold one point of a 100 GOhm sweep fell
# back on a transient op that had not finished after 5 CPU-minutes, so that pair comes second. A 1 GOhm shunt
# moves vdd_osc by about 5 mV, which the run's own point, started from these seeds, takes back.
SHUNTS_OHMS = ((1e9, 1e11), (1e11, 1e11))
# ngspice's last resort for an operating point, a transient op, is cut to 10 ns in the run: a run whose point came
# from it is not used, and the next pair is tried. The seed keeps ngspice's own (10 us): cut to 10 ns, the ss_cold
# sweep at 100 GOhm ended on a false point, and cut to 1 us it crept for over 10 CPU-minutes.
OPTRAN = "optran 1 1 1 1n 10n 0"

SETTLING = """
{subckt}
.option method=trap
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
vhold hold 0 0
{codes}

* REFERENCE
vrefsource refsource 0 pwl(
{reference}
+ )
rref refsource ref {ohms}

xpll vdd 0 ref en fast hold trim3 trim2 trim1 trim0 vctrl fb pll_settling

{divider}

* TIME GRID
{grid}

.ic {forced}
.save v(ref) v(fb) v(vctrl) v(xpll.xlpf.nz) v(xpll.up) v(xpll.dn)
.tran 10p {stop:.6g} 0 {max_step}p
.control
run
wrdata {data} v(ref) v(fb) v(vctrl) v(xpll.xlpf.nz) v(xpll.up) v(xpll.dn)
.endc
"""
SETTLING_VECTORS = ["ref", "fb", "vctrl", "c1", "up", "dn"]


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

    loops, points, misses = lock_points(params)

    # SUPPLY RIPPLE
    sensed = ripple_rows(corner, params, points, loops) if not misses else {}

    # LOCK FROM RESET, RTL AGAINST THE MODEL
    from strake import cosim

    # Lock is the flag's first rise, and settle20 the start of the model's last run of phase errors within 20 ps
    # (held for cosim.SETTLE_HOLD_CYCLES cycles), both from reset release in the same run.
    times = {}
    for divide in DIVIDES:
        began = spice.simulator_seconds()
        result = cosim.lock_run_figures(params, divide, corner.folder / "cosim")
        times[divide] = result["lock_s"]
        print(f"lock_cpu_s_n{divide} = {spice.simulator_seconds() - began:.1f}", flush=True)
        if times[divide] is not None:
            print(f"lock_us_n{divide} = {times[divide] * 1e6:.3f}", flush=True)
        else:
            misses.append(f"N = {divide}: the RTL declares no lock within 40 us")
        if result["settle_s"] is not None:
            print(f"settle20_us_n{divide} = {result['settle_s'] * 1e6:.3f}", flush=True)
        else:
            print(f"N = {divide}: the model's phase error did not stay within 20 ps within 40 us", flush=True)
    if all(value is not None for value in times.values()):
        print(f"lock_us = {max(times.values()) * 1e6:.3f}", flush=True)

    # RANDOM JITTER AT TYPICAL
    if corner.name == "tt" and not misses:
        jitter_rows(corner, points, loops, params.reset_delay_s, sensed)
    if misses:
        raise MeasureError("; ".join(misses))


def lock_points(params):
    """Trim, lock vctrl and linear loop of every band that the search can end on at each N, printed as rows.
    Returns (loops, points, misses), the first two by (divide, band)."""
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
    return loops, points, misses


def ripple_rows(corner, params, points, loops):
    """The model's output error from a 10 mV peak-to-peak sine on vdd at each divide, at the lock point of the band
    that the search picks, from the ring's sensitivities there, the supply network's transfer and the direct
    paths of the output buffer and the counter. Returns the sensitivity figures by lock point."""
    from strake import jitter, ripple

    stages = jitter.ring_stages(Path(corner.netlist).read_text())
    sensed, worst, direct = {}, [], None
    for divide in DIVIDES:
        band = searched_band(params, divide)
        if (divide, band) not in points:
            raise MeasureError(f"N = {divide}: the searched band {band} has no lock point")
        vctrl = points[(divide, band)]
        figures = jitter.sensitivities(corner, band, vctrl, stages)
        sensed[(divide, band)] = figures
        if direct is None:
            direct = ripple.direct_paths(corner, max(DIVIDES), figures["vdd_osc_v"])
            print(f"supply_output_ps_per_v = {direct[0] * 1e12:.3f}")
            print(f"supply_counter_ps_per_v = {direct[1] * 1e12:.3f}")
        frequency, transfers = ripple.network(corner, vctrl, figures, name=f"supply_network_n{divide}")
        result = ripple.ripple(loops[(divide, band)], divide, frequency, transfers, figures, *direct)
        suffix = f"n{divide}_band{band}"
        print(f"supply_sensitivity_pct_per_v_{suffix} = {100 * figures['supply_hz_per_v'] / figures['f0_hz']:.3f}")
        print(f"supply_ripple_ps_{suffix} = {result.worst_s_pp * 1e12:.3f}")
        print(f"supply_ripple_worst_mhz_{suffix} = {result.worst_hz / 1e6:.4f}", flush=True)
        worst.append(result.worst_s_pp)
    print(f"supply_ripple_ps = {max(worst) * 1e12:.3f}", flush=True)
    return sensed


def searched_band(params, divide):
    """Band that the controller's search ends on at divide, from the model's band frequencies at vmid."""
    at_vmid = [params.bands[band].frequency(params.vmid) for band in range(len(params.bands))]
    return measure.search_band(at_vmid, divide * REF_HZ)


def jitter_rows(corner, points, loops, lock_pulse_s, sensed=None):
    """Random jitter, estimated by strake.jitter at the lock point of the divide and band with the least bandwidth,
    where the loop suppresses least of the ring's noise. The pump's noise flows for lock_pulse_s a cycle. It
    writes phase_noise.json in the run folder. sensed holds sensitivity figures already measured by lock point."""
    from strake import jitter

    divide, band, narrowest = jitter_lock(loops)
    print(f"rj_lock_divide = {divide}")
    print(f"rj_lock_band = {band}")
    figures = (sensed or {}).get((divide, band))
    for line in jitter.estimate(corner, band, points[(divide, band)], narrowest, lock_pulse_s, figures).lines():
        print(line)


def jitter_lock(loops):
    """The divide and band of the estimate's lock point, the one of least bandwidth, and each divide's loop in its
    own band of least bandwidth."""
    if not loops:
        raise MeasureError("no lock point to estimate the jitter at")
    divide, band = min(loops, key=lambda key: loops[key].bandwidth_hz())
    narrowest = {key[0]: loop for key, loop in sorted(loops.items(), key=lambda item: -item[1].bandwidth_hz())}
    return divide, band, narrowest


def bench_jitter(corner):
    """Random jitter as bench model estimates it at tt, at any corner. CI does not run it."""
    params = characterise.characterise(corner)
    loops, points, misses = lock_points(params)
    if misses:
        raise MeasureError("; ".join(misses))
    jitter_rows(corner, points, loops, params.reset_delay_s)


# BENCH LOOP

def bench_loop(corner, divide=DIVIDE, trim=TRIM_RESET, whole=None, lead=WAIT_CYCLES):
    """Band search, curve and model blocks at N = divide, then the whole transistor loop or the split. trim is a
    code or FROM_TABLE, whole None leaves the choice to WHOLE_LOOP_CORNERS, and lead is the most reference cycles
    that the whole loop waits for lock ahead of the step."""
    if divide not in MODE:
        raise MeasureError(f"N = {divide} is not one of {sorted(MODE)}")
    target = divide * REF_HZ
    if whole is None:
        whole = corner.name in WHOLE_LOOP_CORNERS
    print(f"whole_loop = {int(whole)}")
    print(f"divide = {divide}", flush=True)

    # BAND SEARCH, CURVE AND PRESET
    began = spice.simulator_seconds()
    bands = BandsAtVmid(corner)
    band = measure.search_band(bands, target)
    for tried, frequency in sorted(bands.frequencies.items()):
        print(f"band{tried}_vmid_ghz = {frequency / 1e9:.4f}")
    print(f"band = {band}")
    if trim == FROM_TABLE:
        trim = read_trim_table(TRIM_TABLE)[(divide, band)]
    if not 0 <= trim < 16:
        raise MeasureError(f"trim {trim} is not a 4-bit code")
    print(f"trim = {trim}")
    print(f"vmid_v = {bands.vmid:.4f}", flush=True)
    curve, vmid = settling.band_curve(corner, band, [bands.vmid + offset for offset in CURVE_OFFSETS], LOOP_MAX_STEP_PS)
    vctrl = curve.vctrl_at(target)
    if vctrl is None:
        raise MeasureError(f"band {band} runs from {curve.frequency_hz[0] / 1e9:.4f} to {curve.frequency_hz[-1] / 1e9:.4f} GHz "
                           f"over {curve.vctrl[0]:.3f} to {curve.vctrl[-1]:.3f} V, so it never reaches {target / 1e9:.2f} GHz")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {curve.slope(vctrl) / 1e9:.4f}", flush=True)

    # BLOCKS OF THE MODEL
    up, down = settling.pump_currents(corner, vctrl, trim)
    filter_values = characterise.filter_values(corner)
    print(f"icp_up_ua = {up * 1e6:.3f}")
    print(f"icp_down_ua = {down * 1e6:.3f}")
    print(f"model_fit_cpu_s = {spice.simulator_seconds() - began:.1f}", flush=True)

    if whole:
        whole_loop(corner, band, curve, vmid, vctrl, (up, down), filter_values, divide, trim, lead)
    else:
        split(corner, band, curve, vmid, vctrl, (up, down), filter_values, divide, trim)


def whole_loop(corner, band, curve, vmid, vctrl, pump, filter_values, divide=DIVIDE, trim=TRIM_RESET,
               lead=WAIT_CYCLES):
    print("run: transistor loop, every block as transistors")
    print(f"pre_step_limit_cycles = {lead}", flush=True)
    seeds = Seeds(corner, band, vctrl, divide, trim)
    began = spice.simulator_seconds()
    wave, start, cycles = step_on_lock(corner, band, vctrl, lead, seeds, "loop", divide, trim)
    print(f"transistor_run_cpu_s = {spice.simulator_seconds() - began:.1f}")
    print(f"first_fb_ns = {start * 1e9:.3f}", flush=True)
    stepped = stepped_edge(wave, corner.vdd, start + cycles / REF_HZ + PHASE_STEP + EDGE / 2)
    locked, transistor = judge(wave, corner, stepped)
    print(f"locked = {int(locked)}", flush=True)
    if locked:
        reset = run_reset_delay(wave, corner, stepped)
        compare(corner, comparison_params(corner, band, curve, vmid, pump, filter_values, reset, trim), band,
                transistor, wave, stepped, divide, trim)


def split(corner, band, curve, vmid, vctrl, pump, filter_values, divide=DIVIDE, trim=TRIM_RESET):
    """The settling run and the ten transistor cycles, with lock only where both pass."""
    print(f"run: settling run, bias, PFD, pump and filter as transistors, behavioural ring and dividers fitted at {corner.name}")
    began = spice.simulator_seconds()
    wave, stepped = settling_run(corner, band, curve, vctrl, divide, trim)
    print(f"settling_run_cpu_s = {spice.simulator_seconds() - began:.1f}", flush=True)
    settled, result = judge(wave, corner, stepped, power=False)
    print(f"settling_locked = {int(settled)}", flush=True)
    if settled:
        reset = run_reset_delay(wave, corner, stepped)
        compare(corner, comparison_params(corner, band, curve, vmid, pump, filter_values, reset, trim), band, result,
                wave, stepped, divide, trim)

    print("run: ten transistor cycles, every block as transistors, started in lock")
    began = spice.simulator_seconds()
    count_ok, sign_ok = ten_cycles(corner, band, vctrl, pump, filter_values, divide, trim)
    print(f"transistor_run_cpu_s = {spice.simulator_seconds() - began:.1f}")
    print(f"locked = {int(settled and count_ok and sign_ok)}", flush=True)


# WHOLE TRANSISTOR LOOP

def loop_deck(corner, band, reference, analysis, divide=DIVIDE, trim=TRIM_RESET, supply=STEADY_SUPPLY,
              shunt=SHUNT_OHMS):
    """The whole loop's deck. supply is the value of the vdd source, steady at the corner's vdd unless given, and
    shunt the resistance from every node to ground."""
    codes = [*bits(trim, ("trim3", "trim2", "trim1", "trim0")), *bits(band, BAND_BITS),
             *bits(MODE[divide], ("mode1", "mode0"))]
    body = LOOP.format(rshunt=shunt, supply=supply, codes="\n".join(codes), reference=reference, ohms=REF_SOURCE_OHMS,
                       analysis=analysis)

    # The run's own copy of the top netlist has a 0 V meter in each block's supply, the only change.
    corner.folder.mkdir(parents=True, exist_ok=True)
    metered = corner.folder / "pll_metered.spice"
    metered.write_text(settling.metered_subckt((ROOT / "analog" / "pll.spice").read_text()))
    return spice.deck(corner.header, corner.netlist, body, includes=[metered],
                      title=f"* closed loop, band {band}, trim {trim}, N = {divide}")


def seed(corner, band, vctrl, divide=DIVIDE, trim=TRIM_RESET, shunt=SHUNTS_OHMS[0][0], name="seed"):
    """Node voltages of the loop's operating point at the corner's temperature with ref held low, the ring held
    and vctrl, C1 and the PFD's latches at their presets, followed from 25 C by a DC sweep of temperature."""
    raw = corner.folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    span = corner.temp - 25
    steps = max(1, math.ceil(abs(span) / SEED_STEP_C))
    body = SEED.format(ring_hold=RING_HOLD, held=held_lines(presets(corner, vctrl)), temp=corner.temp,
                       step=span / steps if span else 1, raw=raw)
    spice.run_deck(loop_deck(corner, band, HELD_LOW, body, divide, trim, shunt=shunt), corner.folder, name)
    plots = jitter.read_raw(raw)
    if len(plots) != 1:
        raise MeasureError(f"{raw} holds {len(plots)} plots, one expected")
    sweep = plots[0]
    temperature = sweep.get("temp-sweep", sweep.get("temp"))
    if temperature is None or abs(temperature[-1] - corner.temp) > 1e-6:
        raise MeasureError(f"{raw}: the seed's sweep did not end at {corner.temp:g} C")
    voltages = {}
    for name, values in sweep.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in node or "(" in node or node in ("ref", "temp-sweep", "temp") or re.fullmatch(r"held\d+", node):
            continue
        voltages[node] = float(values[-1])
    if RING_START not in voltages:
        raise MeasureError(f"{raw} holds no voltage of {RING_START}")
    return voltages


class Seeds:
    """The seeds of one run, made on demand with each pair of SHUNTS_OHMS in turn."""

    def __init__(self, corner, band, vctrl, divide=DIVIDE, trim=TRIM_RESET):
        self.corner, self.band, self.vctrl, self.divide, self.trim = corner, band, vctrl, divide, trim

    def attempts(self, name):
        """(label, the run's shunt, seeds or the MeasureError that the seed deck raised) for each pair of shunts."""
        for index, (seed_shunt, run_shunt) in enumerate(SHUNTS_OHMS):
            label = f"seeds at {seed_shunt:g} Ohm and the run at {run_shunt:g} Ohm"
            try:
                yield label, run_shunt, seed(self.corner, self.band, self.vctrl, self.divide, self.trim, seed_shunt,
                                             f"{name}_seed{index}")
            except MeasureError as error:
                yield label, run_shunt, error


def presets(corner, vctrl):
    """Nodes that a run holds for its operating point: vctrl and C1 at vctrl, and the PFD's latches reset."""
    return {"xpll.vctrl": vctrl, "xpll.xlpf.nz": vctrl, **pfd_reset(corner.vdd, "xpll.")}


def pfd_reset(vdd, prefix):
    """Every latch of the PFD as a reset leaves it: both masters cleared, both outputs low, the reset released
    and the pump's switches off. This state holds with an input high, and with it low the master only arms
    itself, so it serves whatever level the operating point gives fb."""
    state = {"reset_b": vdd, "reset": 0.0}
    for side in ("ref", "fb"):
        state.update({f"{side}_master": 0.0, f"{side}_master_b": vdd, f"{side}_slave_b": vdd, f"{side}_q": 0.0,
                      f"{side}_q_out": 0.0, f"{side}_drive": vdd, f"{side}_pass": 0.0})
    nodes = {f"{prefix}xpfd.{name}": value for name, value in state.items()}
    nodes.update({f"{prefix}up": 0.0, f"{prefix}upb": vdd, f"{prefix}dn": 0.0, f"{prefix}dnb": vdd})
    return nodes


def reference_points(schedule, vdd):
    """(time, volts) corners of ref with a rising edge starting at each time of schedule, 100 ps edges and half
    a period high."""
    period = 1 / REF_HZ
    points = []
    for rise in schedule:
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    times = [time for time, _ in points]
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the reference's edges overlap")
    return points


def transient(corner, band, vctrl, schedule, length, seeds, name, divide=DIVIDE, trim=TRIM_RESET, template=TRANSIENT,
              supply=STEADY_SUPPLY, **fields):
    """A closed-loop run from the preset vctrl, every other node seeded and the ring kicked, with ref held low
    until fb's first edge and then rising at schedule's times after it. Another template, with fields of its
    own, may take TRANSIENT's place. Returns (wave, the time of ref's first corner)."""
    wave, start, _ = closed_loop(corner, band, vctrl, reference_points(schedule, corner.vdd), length, seeds, name,
                                 divide, trim, template, supply=supply, end=length + RUN_END_MARGIN, **fields)
    if wave["time"][-1] < start + length:
        raise MeasureError(f"{name} stopped at {wave['time'][-1] * 1e9:.3f} ns, before {(start + length) * 1e9:.3f} ns")
    return wave, start


def step_on_lock(corner, band, vctrl, wait, seeds, name, divide=DIVIDE, trim=TRIM_RESET):
    """The same run with ref's edges a period apart until the loop meets the lock rule over its last LOCK_CYCLES
    cycles, or for wait cycles if it never does, and PHASE_STEP late from the next edge on, for RUN_AFTER_STEP
    after it. Returns (wave, the time of ref's first corner, the number of ref edges ahead of the step)."""
    if wait <= LOCK_CYCLES:
        raise MeasureError(f"the lock rule needs more than {LOCK_CYCLES} cycles ahead of the step, not {wait}")
    period = 1 / REF_HZ
    schedule = [cycle * period for cycle in range(wait + int(RUN_AFTER_STEP / period) + 2)]
    points = reference_points(schedule, corner.vdd)
    wave, start, log = closed_loop(corner, band, vctrl, points, wait * period + PHASE_STEP + RUN_AFTER_STEP, seeds,
                                   name, divide, trim, STEP_ON_LOCK, gate=lock_gate(len(schedule), wait, corner.vdd, name))
    cycles = spice.values(log).get("pre_step_cycles")
    if cycles is None or cycles != int(cycles) or not LOCK_CYCLES < cycles <= wait:
        raise MeasureError(f"{name} printed no step cycle from {LOCK_CYCLES + 1} to {wait}, see {corner.folder / (name + '.log')}")
    cycles = int(cycles)
    print(f"pre_step_cycles = {cycles}", flush=True)
    length = cycles * period + PHASE_STEP + RUN_AFTER_STEP
    if wave["time"][-1] < start + length:
        raise MeasureError(f"{name} stopped at {wave['time'][-1] * 1e9:.3f} ns, before {(start + length) * 1e9:.3f} ns")
    return wave, start, cycles


def lock_gate(edges, wait, vdd, name):
    """The control lines of LOCK_GATE for a reference of edges rising edges, four corners each."""
    return LOCK_GATE.format(cycles=" ".join(f"{cycle} {cycle}" for cycle in range(edges) for _ in range(4)),
                            wait=wait, period=1 / REF_HZ, level=vdd / 2, meas=f"{name}_gate.txt", window=LOCK_CYCLES,
                            offset=measure.LOCK_MAX_OFFSET_PS * 1e-12, spread=measure.LOCK_MAX_SPREAD_PS * 1e-12,
                            tolerance=measure.LOCK_PERIOD_TOLERANCE, step=PHASE_STEP,
                            end=PHASE_STEP + RUN_AFTER_STEP + RUN_END_MARGIN)


def nodeset_lines(seeds, forced):
    """.nodeset lines for the seeded nodes that the run neither forces nor holds by a source. The PFD's nodes are
    left out as well, since its latches start from the reset state."""
    free = [node for node in seeds if node not in forced and node not in SOURCE_NODES and not node.startswith("xpll.xpfd.")]
    pairs = [f"v({node})={seeds[node]:.5g}" for node in free]
    return "\n".join(".nodeset " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))


def held_lines(forced):
    """Sources and switches that hold each node of forced at its voltage for the operating point and let go with
    the ring's start switch (RING_HOLD's ringgate and model), in place of .ic lines, which a transient op drops:
    when every stepping method failed at ss_cold, vctrl started at 0 V. Held by switches, the point is the same
    whichever way ngspice finds it."""
    lines = []
    for index, (node, volts) in enumerate(forced.items()):
        lines += [f"vheld{index} held{index} 0 {volts:.4f}", f"sheld{index} {node} held{index} ringgate 0 ringstart"]
    return "\n".join(lines)


def closed_loop(corner, band, vctrl, points, longest, seeds, name, divide, trim, template, supply=STEADY_SUPPLY,
                **fields):
    """Run the loop deck with ref's corners at points after fb's first edge, the control lines of template and
    supply on vdd. Returns (wave, the time of ref's first corner, the log)."""
    data, supplies = corner.folder / f"{name}.txt", corner.folder / f"{name}_supplies.txt"
    forced = presets(corner, vctrl)
    relative = " ".join(f"{time:.7e} {volts:g}" for time, volts in points)
    kinds = " ".join("1 0" for _ in points)
    attempts = seeds.attempts(name) if isinstance(seeds, Seeds) else [("the seeds given", SHUNT_OHMS, seeds)]
    misses = []
    for label, shunt, found in attempts:
        if isinstance(found, MeasureError):
            misses.append(f"{label}: {found}")
            continue
        analysis = template.format(nodesets=nodeset_lines(found, forced), forced=held_lines({**forced, "armed": 0.0}),
                                   stop=FIRST_FB_LATEST + longest + RUN_END_MARGIN, max_step=LOOP_MAX_STEP_PS,
                                   level=START_LEVEL * corner.vdd, relative=relative, kinds=kinds, data=data,
                                   supplies=supplies, meters=" ".join(map(settling.meter_name, settling.SUPPLIED_CELLS)),
                                   ring_hold=RING_HOLD, optran=OPTRAN, **fields)
        try:
            log = spice.run_deck(loop_deck(corner, band, "vrefsource refsource 0 pwl(0 0 1 0)", analysis, divide,
                                           trim, supply, shunt), corner.folder, name)
        except MeasureError as error:  # such as a time step too small just after the start
            misses.append(f"{label}: {error}")
            continue
        if TRANSIENT_OP not in log:
            break
        misses.append(f"{label}: the run's point came from a transient op")
    else:
        raise MeasureError(f"{name}: no operating point ({'; '.join(misses)}), see {corner.folder / (name + '.log')}")
    for miss in misses:
        print(f"{name}: {miss}, next tried", flush=True)
    start = spice.values(log).get("ref_start_s")
    if start is None:
        raise MeasureError(f"{name} printed no start of ref, see {corner.folder / (name + '.log')}")
    if not 0 < start < FIRST_FB_LATEST:
        raise MeasureError(f"{name}: fb's first edge began at {start * 1e9:.3f} ns, not within {FIRST_FB_LATEST * 1e9:.1f} ns")
    wave = measure.read_wrdata(data, TRANSIENT_VECTORS)
    for vector, node in (("vctrl", "xpll.vctrl"), ("c1", "xpll.xlpf.nz")):
        if abs(wave[vector][0] - forced[node]) > START_TOLERANCE_V:
            raise MeasureError(f"{name}: {vector} started at {wave[vector][0]:.4f} V, not at its preset "
                               f"{forced[node]:.4f} V, see {corner.folder / (name + '.log')}")
    blocks = measure.read_wrdata(supplies, SUPPLY_VECTORS)
    if not np.array_equal(blocks["time"], wave["time"]):
        raise MeasureError(f"{supplies} and {data} hold different time points")
    wave.update(blocks)
    return wave, start, log


def stepped_edge(wave, vdd, expected):
    """The late ref edge of a run, found in its waveform, which must lie within a quarter period of where the run
    put it."""
    period = 1 / REF_HZ
    edges = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    stepped = measure.late_edge(edges, period, PHASE_STEP)
    if abs(stepped - expected) > period / 4:
        raise MeasureError(f"ref's late edge is at {stepped * 1e9:.3f} ns, but the run stepped at {expected * 1e9:.3f} ns")
    return stepped


def run_reset_delay(wave, corner, stepped):
    """The PFD's reset delay from the up and dn pulses of the locked cycles ahead of the step."""
    period = 1 / REF_HZ
    reset = measure.lock_pulse_width(wave["time"], wave["up"], wave["dn"], corner.vdd / 2,
                                     stepped - (LOCK_CYCLES + 0.5) * period, stepped - PHASE_STEP - period / 4, period)
    print(f"reset_delay_ps = {reset * 1e12:.1f}")
    return reset


# SETTLING RUN

def settling_run(corner, band, curve, vctrl, divide=DIVIDE, trim=TRIM_RESET):
    """Bias, PFD, pump and filter as transistors with the band's curve as ring and dividers, from vctrl on both
    capacitors, fb's first edge at SETTLING_FIRST_FB and ref aligned to it. Returns (wave, stepped edge)."""
    period = 1 / REF_HZ
    cycles = PRE_STEP_CYCLES + int(RUN_AFTER_STEP / period) + 2
    rises = [SETTLING_FIRST_FB + cycle * period + (PHASE_STEP if cycle >= PRE_STEP_CYCLES else 0.0) for cycle in range(cycles)]
    points = [(0.0, 0.0)] + reference_points([rise - EDGE / 2 for rise in rises], corner.vdd)
    reference = "\n".join("+ " + " ".join(f"{time:.7e} {volts:g}" for time, volts in points[index:index + 8])
                          for index in range(0, len(points), 8))
    stepped = rises[PRE_STEP_CYCLES]
    stop = stepped + RUN_AFTER_STEP
    grid = [rise + offset for rise in rises for offset in FUNNEL]
    for rise in rises[PRE_STEP_CYCLES:PRE_STEP_CYCLES + DENSE_CYCLES]:
        grid += list(rise + np.arange(-PHASE_STEP - 300e-12, 400e-12, GRID_STEP))
    # fb falls half a period after it rises. A 1.4 ns step across that edge at ss_hot once set the PFD's fb
    # flip-flop with no rising edge, and the dn pulse that followed tripled the step's correction, so a
    # coarser grid covers the falling edges as well.
    falls = [rise + period / 2 + offset for rise in rises for offset in FUNNEL[::FALL_GRID_EVERY]]
    for rise in rises[PRE_STEP_CYCLES:PRE_STEP_CYCLES + DENSE_CYCLES]:
        falls += list(rise + period / 2 + np.arange(-PHASE_STEP - 300e-12, 400e-12, FALL_GRID_EVERY * GRID_STEP))
    grid += falls
    grid = [time for time in grid if time < stop]

    codes = bits(trim, ("trim3", "trim2", "trim1", "trim0"))
    forced = {"vctrl": vctrl, "xpll.xlpf.nz": vctrl, "advance": 0.0, **pfd_reset(corner.vdd, "xpll.")}
    data = corner.folder / "settling.txt"
    body = SETTLING.format(subckt=settling.settling_subckt((ROOT / "analog" / "pll.spice").read_text()),
                           codes="\n".join(codes), reference=reference, ohms=REF_SOURCE_OHMS,
                           divider=settling.behavioural_divider(curve, divide, REF_HZ, corner.vdd, SETTLING_FIRST_FB),
                           grid=settling.time_grid(grid),
                           forced=" ".join(f"v({node})={value:.4f}" for node, value in forced.items()),
                           stop=stop, max_step=SETTLING_MAX_STEP_PS, data=data)
    spice.run_deck(spice.deck(corner.header, corner.netlist, body,
                              title=f"* settling run, band {band}, trim {trim}, N = {divide}, behavioural ring and dividers"),
                   corner.folder, "settling")
    wave = measure.read_wrdata(data, SETTLING_VECTORS)
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the settling run stopped at {wave['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")

    # fb's edges must have fallen where the grid kept the steps short
    edges = measure.crossings(wave["time"], wave["fb"], corner.vdd / 2, "rise")
    steps = measure.straddling_steps(wave["time"], edges)
    worst = int(np.argmax(steps))
    print(f"settling_fb_step_max_ps = {steps[worst] * 1e12:.1f}")
    if steps[worst] > EDGE_STEP_LIMIT:
        raise MeasureError(f"the settling run stepped {steps[worst] * 1e12:.0f} ps across the fb edge at "
                           f"{edges[worst] * 1e9:.3f} ns, more than {EDGE_STEP_LIMIT * 1e12:.0f} ps")
    return wave, stepped


# TEN TRANSISTOR CYCLES

def ten_cycles(corner, band, vctrl, pump, filter_values, divide=DIVIDE, trim=TRIM_RESET):
    """The whole loop for ten reference cycles from lock, with fb made to lag and then lead. Returns (every fb
    period holds divide ring cycles, the loop started in lock and C1 and the phase error moved the right way)."""
    period = 1 / REF_HZ
    seeds = Seeds(corner, band, vctrl, divide, trim)
    schedule = [cycle * period + shift for cycle, shift in enumerate(CHECK_SHIFTS)]
    wave, start = transient(corner, band, vctrl, schedule, (len(CHECK_SHIFTS) - 0.5) * period, seeds, "cycles",
                            divide, trim)
    print(f"first_fb_ns = {start * 1e9:.3f}")
    return check_cycles(wave, corner, start, pump, filter_values, divide)


def check_cycles(wave, corner, start, pump, filter_values, divide=DIVIDE):
    period, level = 1 / REF_HZ, corner.vdd / 2
    t = wave["time"]
    ref = measure.crossings(t, wave["ref"], level, "rise")
    fb = measure.crossings(t, wave["fb"], level, "rise")
    if ref.size != len(CHECK_SHIFTS):
        raise MeasureError(f"{ref.size} ref edges in the ten cycles, {len(CHECK_SHIFTS)} expected")
    edge_times, offsets = measure.edge_offset_series(ref, fb)
    if edge_times.size != ref.size:
        raise MeasureError(f"only {edge_times.size} of {ref.size} ref edges have an fb edge within half a period")
    for cycle, offset in enumerate(offsets):
        print(f"transistor_offset_ps_{cycle} = {offset * 1e12:.1f}")

    # COUNT
    paired = fb[(fb >= edge_times[0] - period / 2) & (fb <= edge_times[-1] + period / 2)]
    # the tap swings on vdd_osc, about 1.47 V, so it is read at the middle of its own swing over the checked
    # cycles: at vdd / 2, 0.945 V at ff_cold, it missed or added edges and counted 19 and 21 where fb had 20
    window = (t >= paired[0]) & (t <= paired[-1])
    swing = wave["osc"][window]
    osc = measure.crossings(t, wave["osc"], 0.5 * (float(np.max(swing)) + float(np.min(swing))), "rise")
    counts = measure.edges_between(osc, paired)
    print(f"transistor_fb_periods = {len(counts)}")
    print(f"transistor_ring_cycles_min = {min(counts)}")
    print(f"transistor_ring_cycles_max = {max(counts)}")
    count_ok = len(counts) == len(CHECK_SHIFTS) - 1 and all(count == divide for count in counts)
    print(f"transistor_count_ok = {int(count_ok)}", flush=True)

    # SIGN
    # A correction is judged only from a start in lock. C1 is read in the middle of a cycle, away from the
    # pulses, before the lag, between lag and lead, and at the end.
    start_error = float(np.max(np.abs(offsets[:LAG[0]])))
    started = start_error <= 200e-12
    print(f"transistor_start_offset_ps = {start_error * 1e12:.1f}")
    print(f"transistor_started_in_lock = {int(started)}")
    up, down = pump
    _, c1, c2 = filter_values
    pulse_mv = 1e3 * 0.5 * (up + down) * PHASE_STEP / (c1 + c2)
    samples = measure.values_at(t, wave["c1"], [start + (LAG[0] - 0.5) * period, start + (LEAD[0] - 0.5) * period,
                                                 start + (len(CHECK_SHIFTS) - 0.5) * period])
    lag_mv, lead_mv = 1e3 * (samples[1] - samples[0]), 1e3 * (samples[2] - samples[1])
    lag_gain = offsets[LAG[0]] - offsets[LAG[1] - 1]
    lead_gain = offsets[LEAD[1]] - offsets[LEAD[0]]
    print(f"transistor_c1_lag_mv = {lag_mv:.3f}")
    print(f"transistor_c1_lead_mv = {lead_mv:.3f}")
    print(f"transistor_c1_threshold_mv = {0.5 * pulse_mv:.3f}")
    print(f"transistor_lag_corrected_ps = {lag_gain * 1e12:.1f}")
    print(f"transistor_lead_corrected_ps = {lead_gain * 1e12:.1f}")
    sign_ok = (started and lag_mv > 0.5 * pulse_mv and lead_mv < -0.5 * pulse_mv
               and lag_gain > 0.1 * PHASE_STEP and lead_gain > 0.1 * PHASE_STEP)
    print(f"transistor_sign_ok = {int(sign_ok)}")
    print_power(wave, corner.vdd, (ref[0], ref[-1]))
    return count_ok, sign_ok


# JUDGEMENT

def print_power(wave, vdd, window):
    """Supply power over the window, in all and by block. The blocks' meters carry every current from vdd, so
    their sum must equal the total."""
    t = wave["time"]
    total = measure.average_power(t, wave["isupply"], vdd, *window) * 1e3
    print(f"power_mw = {total:.3f}", flush=True)
    missing = [name for name in SUPPLY_VECTORS if name not in wave]
    if missing:
        raise MeasureError(f"the run holds no supply current of {', '.join(name[2:] for name in missing)}")
    blocks = {}
    for cell in settling.SUPPLIED_CELLS:
        # a meter's current flows into the block, the opposite sign of the supply source's
        blocks[cell] = -measure.average_power(t, wave[f"i_{cell}"], vdd, *window) * 1e3
        print(f"power_{cell}_mw = {blocks[cell]:.3f}", flush=True)
    summed = sum(blocks.values())
    print(f"power_blocks_mw = {summed:.3f}", flush=True)
    if abs(summed - total) > 0.5e-3:
        raise MeasureError(f"the blocks draw {summed:.4f} mW in all but the supply gives {total:.4f} mW")


def judge(wave, corner, stepped, power=True):
    """Lock, static phase error, step response and, with power, the supply power of a closed-loop run whose
    stepped ref edge is at stepped. Returns (locked, (settling in s, overshoot, lock vctrl, ref edges, fb - ref
    offsets)), the step figures None unless locked."""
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
    window = (edge_times[-LOCK_CYCLES - 1], edge_times[-1])
    inside = (t >= window[0]) & (t <= window[1])
    vctrl_lock = float(np.mean(wave["vctrl"][inside]))
    if power:
        print_power(wave, corner.vdd, window)
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"end_offset_ps = {float(np.mean(offsets[last])) * 1e12:.2f}")
    np.savetxt(corner.folder / "offsets.txt", np.column_stack([edge_times, offsets]), header="ref_edge_s fb_minus_ref_s")

    # STATIC PHASE ERROR BEFORE THE STEP
    # The step's slow tail, through the zero of R and C1, still holds tens of picoseconds at the run's end, so
    # the static error is read in the locked cycles ahead of the step.
    steady = float(np.mean(offsets[before]))
    print(f"spe_ps = {abs(steady) * 1e12:.2f}")
    print(f"spe_signed_ps = {steady * 1e12:.2f}")
    print(f"pre_step_spread_ps = {float(np.ptp(offsets[before])) * 1e12:.2f}", flush=True)

    # STEP RESPONSE
    # A loop that has not locked has no final value to settle to, so it prints no step figures.
    if not locked:
        return False, None
    settle, over = step_figures(edge_times, offsets, stepped)
    print(f"settling_ns = {settle * 1e9:.1f}")
    print(f"overshoot_pct = {100 * over:.2f}", flush=True)
    return True, (settle, over, vctrl_lock, edge_times, offsets)


def step_figures(edge_times, offsets, start):
    """Settling time into 5% of the step around the final offset, and overshoot beyond the final offset as a
    fraction of the step."""
    final = float(np.mean(offsets[-LOCK_CYCLES:]))
    settle = measure.settling_time(edge_times, offsets, final, 0.05 * PHASE_STEP, start)
    return settle, measure.overshoot(edge_times, offsets, final - PHASE_STEP, final, start)


# MODEL ON THE SAME STEP

def comparison_params(corner, band, curve, vmid, pump, filter_values, reset, trim=TRIM_RESET):
    """Model parameters for the comparison: the band's curve that the runs used, the pump at the run's trim, the
    reset delay of the run's locked cycles and the filter. The pump's other codes follow I_LSB (8 + trim) from the
    run's code, and the rails are the model's defaults, since the step uses neither."""
    up, down = pump
    r, c1, c2 = filter_values
    # The step never uses the detector, so a crossing without committed parameters takes typical's window.
    source = corner.name if (characterise.CASES / f"model_params_{corner.name}.json").is_file() else "tt"
    lead, lag = characterise.detector_window(source)
    scale = [(8 + code) / (8 + trim) for code in range(16)]
    return Params(corner=corner.name, vdd=corner.vdd, ref_hz=REF_HZ, vmid=vmid, bands={band: curve},
                  up_a=[up * factor for factor in scale], down_a=[down * factor for factor in scale],
                  reset_delay_s=reset, r_ohm=r, c1_f=c1, c2_f=c2, window_lead_s=lead, window_lag_s=lag,
                  source=f"bench loop at {corner.name}, pump measured at trim {trim} only, rails not measured, "
                         f"detector window of {source}, unused")


def model_step(params, band, state, anchor, stepped, stop, divide=DIVIDE, trim=TRIM_RESET):
    """The model from the transistor run's state at the step: vctrl on both capacitors and the fb edge's offset
    from the stepped ref edge, with the band's curve shifted along vctrl so that it runs on target at anchor, the
    vctrl at which the transistor run was locked. Returns the ref edges in the transistor run's time, the fb - ref
    offsets, vctrl at each ref edge and the shift."""
    vctrl, first_offset = state
    curve = params.bands[band]
    shift = curve.vctrl_at(divide * params.ref_hz) - anchor
    loop = Loop(replace(params, bands={band: BandCurve(curve.vctrl - shift, curve.frequency_hz)}), divide)
    controls = Controls(en=True, fast=False, hold=False, band=band, trim=trim)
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


def compare(corner, params, band, transistor, wave, stepped, divide=DIVIDE, trim=TRIM_RESET):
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
                                                          stepped + RUN_AFTER_STEP, divide, trim)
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



def trim_code(text):
    if text == FROM_TABLE:
        return text
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is neither a trim code nor {FROM_TABLE!r}") from None


def main(argv):
    parser = argparse.ArgumentParser(prog="loop.py")
    parser.add_argument("bench", choices=("model", "loop", "jitter"))
    parser.add_argument("--divide", type=int, choices=sorted(MODE), default=DIVIDE, help="N of bench loop")
    parser.add_argument("--trim", type=trim_code, default=TRIM_RESET, help=f"trim code of bench loop, or {FROM_TABLE}")
    parser.add_argument("--whole", action="store_true", help="the whole transistor loop at any corner")
    parser.add_argument("--wait-cycles", type=int, default=WAIT_CYCLES,
                        help="most reference cycles that the whole transistor loop waits for lock ahead of the step")
    options = parser.parse_args(argv[1:])
    if options.wait_cycles <= LOCK_CYCLES:
        parser.error(f"the lock rule ahead of the step needs more than {LOCK_CYCLES} cycles")
    if options.bench != "loop" and (options.divide != DIVIDE or options.trim != TRIM_RESET or options.whole
                                    or options.wait_cycles != WAIT_CYCLES):
        parser.error(f"bench {options.bench} takes no options")
    corner = corner_from_environment()
    if options.bench == "model":
        bench_model(corner)
    elif options.bench == "jitter":
        bench_jitter(corner)
    else:
        bench_loop(corner, options.divide, options.trim, True if options.whole else None, options.wait_cycles)
    print(f"{options.bench}_cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, ModelError) as error:
        sys.exit(f"loop: {error}")
