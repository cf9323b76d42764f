import sys
from dataclasses import replace

import numpy as np

import loop
from strake import characterise, measure, settling, spice
from strake.bench import REF_HZ, ROOT, BandsAtVmid, bits, corner_from_environment
from strake.measure import MeasureError
from strake.model import Controls, Loop, ModelError, read_trim_table

DIVIDE = 20

# SEQUENCE
# The controller asserts en and fast at reference edge 0, drops fast after 32 cycles and releases hold once
# the 64-cycle bias wait and the three search steps of 88 cycles are over. Its outputs follow ref's rising
# edge by a flop's delay. The ring runs the searched band throughout, since the pump is off while the search
# tries the others.
FIRST_REF = 10e-9
FAST_CYCLES = 32
WAIT_CYCLES = 64
SEARCH_CYCLES = 3 * 88
HOLD_CYCLES = WAIT_CYCLES + SEARCH_CYCLES
CONTROL_DELAY = 0.3e-9
CONTROL_EDGE = 0.1e-9

# The run goes on for a fixed count of reference cycles after release, about twice the 100 cycles that the
# model takes to settle within 20 ps at ss_hot, the slowest corner.
RUN_CYCLES = 200
SETTLE_TOLERANCE = 20e-12
FINAL_CYCLES = 10

# RING AND DIVIDERS
# An XSPICE oscillator at fb's rate stands for the ring and dividers, and a bridge gives its output 100 ps
# edges. Each of its edges is an event that the run steps onto, so the run needs no time grid. With the
# settling run's sine divider, fb's edges after release fall anywhere in the cycle, and a breakpoint every
# 100 ps took 950 time points a cycle at ss_hot against 140 here. The analog square oscillator set
# breakpoints behind the run's time and stopped it. Without the 50 ps grid around ref's edges the first 20
# offsets after release moved by at most 3 ps.
VCO_EDGE = 100e-12
VCO_DELAY = 1e-12
VCO_OHMS = 200

RELEASE = """
{subckt}
.option method=trap
vsupply vdd 0 {{vdd}}
ven en 0 pwl(0 0 {enable:.7e} 0 {enable_end:.7e} {{vdd}})
vfast fast 0 pwl(0 0 {enable:.7e} 0 {enable_end:.7e} {{vdd}} {fast_off:.7e} {{vdd}} {fast_off_end:.7e} 0)
vhold hold 0 pwl(0 {{vdd}} {release:.7e} {{vdd}} {release_end:.7e} 0)
{codes}

* REFERENCE
vrefsource refsource 0 pwl(
{reference}
+ )
rref refsource ref {ohms}

xpll vdd 0 ref en fast hold trim3 trim2 trim1 trim0 vctrl fb pll_settling

* BEHAVIOURAL RING AND DIVIDERS
avco vctrl divided_d vco
.model vco d_osc(cntl_array=[{volts}] freq_array=[{rates}] duty_cycle=0.5 init_phase=0 rise_delay={delay:g} fall_delay={delay:g})
abridge [divided_d] [divided] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={half:.4f} input_load=1e-15 t_rise={edge:g} t_fall={edge:g})
rdivider divided fb {vco_ohms}

* both capacitors from 0 V, the bias off until en
.ic {forced}
.save v(ref) v(fb) v(vctrl) v(xpll.xlpf.nz) v(xpll.up) v(xpll.dn) v(xpll.vmid)
.tran 10p {stop:.6g} 0 {max_step}p
.control
run
wrdata {data} v(ref) v(fb) v(vctrl) v(xpll.xlpf.nz) v(xpll.up) v(xpll.dn) v(xpll.vmid)
.endc
"""
RELEASE_VECTORS = ["ref", "fb", "vctrl", "c1", "up", "dn", "vmid"]


# TRANSISTOR RUN

def ref_rises(cycles):
    """Mid-swing times of ref's rising edges, edge 0 starting the bias wait."""
    return [FIRST_REF + cycle / REF_HZ for cycle in range(cycles)]


def vco_table(curve):
    """(control volts, fb rates in Hz) of the XSPICE oscillator: the band's curve divided by N at the points that
    the settling run's divider samples, held flat beyond them as in the model."""
    volts, ratios = settling.ratio_table(curve, DIVIDE, REF_HZ)
    rates = ratios * REF_HZ
    return np.concatenate([[volts[0] - 1.0], volts, [volts[-1] + 1.0]]), np.concatenate([[rates[0]], rates, [rates[-1]]])


def release_run(corner, curve, trim):
    """Bias, PFD, pump and filter as transistors, the band's curve as ring and dividers, from reset through the
    bias wait and the search with hold asserted and on for RUN_CYCLES after hold falls. Returns (wave, release
    ref edge)."""
    period = 1 / REF_HZ
    rises = ref_rises(HOLD_CYCLES + RUN_CYCLES + 1)
    points = [(0.0, 0.0)] + loop.reference_points([rise - loop.EDGE / 2 for rise in rises], corner.vdd)
    reference = "\n".join("+ " + " ".join(f"{time:.7e} {volts:g}" for time, volts in points[index:index + 8])
                          for index in range(0, len(points), 8))
    released = rises[HOLD_CYCLES]
    stop = rises[-1] - period / 2

    volts, rates = vco_table(curve)
    forced = {"vctrl": 0.0, "xpll.xlpf.nz": 0.0, **loop.pfd_reset(corner.vdd, "xpll.")}
    data = corner.folder / "release.txt"
    body = RELEASE.format(
        subckt=settling.settling_subckt((ROOT / "analog" / "pll.spice").read_text()),
        enable=rises[0] + CONTROL_DELAY, enable_end=rises[0] + CONTROL_DELAY + CONTROL_EDGE,
        fast_off=rises[FAST_CYCLES] + CONTROL_DELAY, fast_off_end=rises[FAST_CYCLES] + CONTROL_DELAY + CONTROL_EDGE,
        release=released + CONTROL_DELAY, release_end=released + CONTROL_DELAY + CONTROL_EDGE,
        codes="\n".join(bits(trim, ("trim3", "trim2", "trim1", "trim0"))), reference=reference,
        ohms=loop.REF_SOURCE_OHMS, volts=" ".join(f"{volt:.6g}" for volt in volts),
        rates=" ".join(f"{rate:.9g}" for rate in rates), edge=VCO_EDGE, delay=VCO_DELAY, vdd=corner.vdd,
        half=corner.vdd / 2, vco_ohms=VCO_OHMS,
        forced=" ".join(f"v({node})={value:.4f}" for node, value in forced.items()),
        stop=stop, max_step=loop.SETTLING_MAX_STEP_PS, data=data)
    spice.run_deck(spice.deck(corner.header, corner.netlist, body,
                              title=f"* release from hold, trim {trim}, N = {DIVIDE}, behavioural ring and dividers"),
                   corner.folder, "release")
    wave = measure.read_wrdata(data, RELEASE_VECTORS)
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the release run stopped at {wave['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return wave, released


def state_at_release(wave, corner, curve, released):
    """C1, vctrl and vmid at the release edge, the ring cycles from there to the next fb edge, and the PFD's
    outputs just before it."""
    t = wave["time"]
    c1, vctrl, vmid = (float(measure.values_at(t, wave[name], [released])[0]) for name in ("c1", "vctrl", "vmid"))
    up, dn = (float(measure.values_at(t, wave[name], [released - loop.EDGE])[0]) > corner.vdd / 2 for name in ("up", "dn"))
    if up and dn:
        raise MeasureError("the PFD was in its reset at the release edge, so it has no state to start the model from")

    # The oscillator's edge comes its delay and half the bridge's ramp ahead of fb's mid-swing crossing.
    fb = measure.crossings(t, wave["fb"], corner.vdd / 2, "rise")
    later = fb[fb > released]
    lead = VCO_DELAY + VCO_EDGE / 2
    if later.size == 0 or later[0] - lead <= released:
        raise MeasureError("fb has no edge that begins after the release edge")
    span = (t > released) & (t < later[0] - lead)
    times = np.concatenate([[released], t[span], [later[0] - lead]])
    cycles = float(np.trapezoid(curve.frequency(np.interp(times, t, wave["vctrl"])), times))
    return {"c1": c1, "vctrl": vctrl, "vmid": vmid, "cycles": cycles, "up": up, "dn": dn}


def transistor_offsets(wave, corner, released):
    """Ref edges from the release on and their fb - ref offsets. Every ref edge must have its fb edge within
    half a period over the last FINAL_CYCLES, so that the final value is that of a locked loop."""
    level = corner.vdd / 2
    ref = measure.crossings(wave["time"], wave["ref"], level, "rise")
    fb = measure.crossings(wave["time"], wave["fb"], level, "rise")
    ref = ref[ref >= released - 1e-12]
    edge_times, offsets = measure.edge_offset_series(ref, fb)
    if not np.array_equal(edge_times[-FINAL_CYCLES:], ref[-FINAL_CYCLES:]):
        raise MeasureError(f"the last {FINAL_CYCLES} ref edges do not all have an fb edge within half a period")
    print(f"transistor_unpaired_edges = {ref.size - edge_times.size}", flush=True)
    return edge_times, offsets, fb


# MODEL FROM THE SAME STATE

def model_release(params, band, trim, state, cycles):
    """The model from the transistor run's state at release: C1 and vctrl, the ring cycles to the next fb edge
    and the PFD's outputs. Returns ref edges and offsets, with the release edge at 0."""
    period = 1 / params.ref_hz
    curve = params.bands[band]
    model = Loop(params, DIVIDE)
    controls = Controls(en=True, fast=False, hold=False, band=band, trim=trim)

    # The release edge is the model's first ref edge, one period after its time origin.
    model.time = period
    model.preset(state["vctrl"], period + state["cycles"] / curve.frequency(state["vctrl"]), controls)
    model.v1 = state["c1"]
    model.pfd.up, model.pfd.dn = state["up"], state["dn"]
    fb = []
    for cycle in range(1, cycles + 1):
        fb += model.advance(cycle * period, controls)
    fb += model.advance(model.time + period / 2, controls)
    ref = period * np.arange(1, cycles + 1)
    edge_times, offsets = measure.edge_offset_series(ref, np.array(fb))
    if not np.array_equal(edge_times[-FINAL_CYCLES:], ref[-FINAL_CYCLES:]):
        raise MeasureError(f"the model's last {FINAL_CYCLES} ref edges do not all have an fb edge within half a period")
    return edge_times - period, offsets


# BENCH

def bench_release(corner):
    target = DIVIDE * REF_HZ
    print("whole_loop = 0")
    print(f"divide = {DIVIDE}", flush=True)

    # BAND SEARCH, CURVE AND TRIM
    began = spice.simulator_seconds()
    bands = BandsAtVmid(corner)
    band = measure.search_band(bands, target)
    for tried, frequency in sorted(bands.frequencies.items()):
        print(f"band{tried}_vmid_ghz = {frequency / 1e9:.4f}")
    print(f"band = {band}")
    trim = read_trim_table(loop.TRIM_TABLE)[(DIVIDE, band)]
    print(f"trim = {trim}")
    print(f"vmid_v = {bands.vmid:.4f}", flush=True)
    curve, vmid = settling.band_curve(corner, band, [bands.vmid + offset for offset in loop.CURVE_OFFSETS],
                                      loop.LOOP_MAX_STEP_PS)
    lock = curve.vctrl_at(target)
    if lock is None:
        raise MeasureError(f"band {band} runs from {curve.frequency_hz[0] / 1e9:.4f} to {curve.frequency_hz[-1] / 1e9:.4f} GHz "
                           f"over {curve.vctrl[0]:.3f} to {curve.vctrl[-1]:.3f} V, so it never reaches {target / 1e9:.2f} GHz")
    print(f"vctrl_target_v = {lock:.4f}")
    print(f"kvco_ghz_per_v = {curve.slope(lock) / 1e9:.4f}", flush=True)
    pump = settling.pump_currents(corner, lock, trim)
    filter_values = characterise.filter_values(corner)
    print(f"icp_up_ua = {pump[0] * 1e6:.3f}")
    print(f"icp_down_ua = {pump[1] * 1e6:.3f}")
    print(f"model_fit_cpu_s = {spice.simulator_seconds() - began:.1f}", flush=True)

    # TRANSISTOR RUN FROM RESET
    print(f"run: settling run from reset, bias, PFD, pump and filter as transistors, ring and dividers an XSPICE "
          f"oscillator fitted at {corner.name}, hold released after the bias wait and the search, {HOLD_CYCLES} cycles from reset", flush=True)
    began = spice.simulator_seconds()
    wave, released = release_run(corner, curve, trim)
    print(f"release_run_cpu_s = {spice.simulator_seconds() - began:.1f}", flush=True)
    state = state_at_release(wave, corner, curve, released)
    print(f"release_ns = {released * 1e9:.3f}")
    print(f"vctrl_at_release_v = {state['vctrl']:.4f}")
    print(f"c1_at_release_v = {state['c1']:.4f}")
    print(f"c1_release_err_mv = {abs(state['c1'] - state['vmid']) * 1e3:.2f}")
    print(f"ring_cycles_to_next_fb = {state['cycles']:.3f}")
    print(f"pfd_up_at_release = {int(state['up'])}")
    print(f"pfd_dn_at_release = {int(state['dn'])}", flush=True)

    edge_times, offsets, fb = transistor_offsets(wave, corner, released)
    period = 1 / REF_HZ
    locked, details = measure.lock_verdict(offsets[-loop.LOCK_CYCLES:] * 1e12, np.diff(fb[-loop.LOCK_CYCLES - 1:]), period)
    print(f"transistor_locked = {int(locked)}")
    print(f"transistor_offset_max_ps = {np.max(np.abs(offsets)) * 1e12:.1f}", flush=True)
    np.savetxt(corner.folder / "offsets.txt", np.column_stack([edge_times, offsets]), header="ref_edge_s fb_minus_ref_s")
    settle, final = measure.phase_settling_time(edge_times, offsets, released, SETTLE_TOLERANCE, FINAL_CYCLES)
    print(f"transistor_final_offset_ps = {final * 1e12:.2f}")
    print(f"transistor_settling_ns = {settle * 1e9:.1f}", flush=True)

    # MODEL FROM THE TRANSISTOR RUN'S STATE
    ends = edge_times[-loop.LOCK_CYCLES - 1:]
    reset = measure.lock_pulse_width(wave["time"], wave["up"], wave["dn"], corner.vdd / 2, ends[0] - period / 4,
                                     ends[-1] - period / 4, period)
    print(f"reset_delay_ps = {reset * 1e12:.1f}")
    params = loop.comparison_params(corner, band, curve, vmid, pump, filter_values, reset, trim)
    params = replace(params, source=f"bench release at {corner.name}, pump measured at trim {trim} only, rails not measured")
    params.dump(corner.folder / "comparison_params.json", note=f"fitted by bench release at corner {corner.name}")
    model_times, model_offsets = model_release(params, band, trim, state, RUN_CYCLES)
    np.savetxt(corner.folder / "model_offsets.txt", np.column_stack([model_times + released, model_offsets]),
               header="ref_edge_s fb_minus_ref_s, model from the transistor run's state at release")
    print(f"model_offset_max_ps = {np.max(np.abs(model_offsets)) * 1e12:.1f}", flush=True)
    model_settle, model_final = measure.phase_settling_time(model_times, model_offsets, 0.0, SETTLE_TOLERANCE,
                                                            FINAL_CYCLES)
    print(f"model_final_offset_ps = {model_final * 1e12:.2f}")
    print(f"model_settling_ns = {model_settle * 1e9:.1f}", flush=True)
    print(f"settling_error_pct = {100 * abs(model_settle - settle) / settle:.2f}", flush=True)


def main():
    corner = corner_from_environment()
    bench_release(corner)
    print(f"release_cpu_s = {spice.cpu_seconds():.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError) as error:
        sys.exit(f"release: {error}")
