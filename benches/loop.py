import resource
import sys

import numpy as np

from strake import measure, spice
from strake.bench import BAND_BITS, REF_HZ, ROOT, BandsAtVmid, bits, corner_from_environment, oscillator
from strake.measure import MeasureError

DIVIDE = 20
MODE = {16: 0, 18: 1, 20: 2}
TRIM_RESET = 8
PHASE_STEP = 2e-9  # ref edge late on fb, so the first correction is a down pulse
RUN_AFTER_STEP = 3.2e-6
LOCK_CYCLES = 10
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
.tran 10p {stop:.4g} 0 20p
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


def lock_voltage(corner, band, f_vmid, vmid, target):
    """Control voltage at which the chosen band runs at target, from a secant through vmid and one more point."""
    other = vmid + (0.15 if target > f_vmid else -0.15)
    f_other, _ = oscillator(corner, band, other, f"band{band}_at_{other:.2f}")
    gain = (f_other - f_vmid) / (other - vmid)
    if gain <= 0:
        raise MeasureError(f"band {band} has a gain of {gain / 1e9:.3f} GHz/V between {vmid:.3f} and {other:.3f} V")
    return vmid + (target - f_vmid) / gain, gain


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
                                stop=stop, data=data)
    spice.run_deck(loop_deck(corner, band, reference, analysis), corner.folder, name)
    return measure.read_wrdata(data, ["ref", "fb", "vctrl", "isupply"])


def main():
    corner = corner_from_environment()
    target = DIVIDE * REF_HZ
    level = corner.vdd / 2

    # BAND SEARCH AND PRESET
    bands = BandsAtVmid(corner)
    band = measure.search_band(bands, target)
    vctrl, gain = lock_voltage(corner, band, bands[band], bands.vmid, target)
    print(f"band = {band}")
    print(f"vmid_v = {bands.vmid:.4f}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")

    # FIRST FB EDGE WITH REF HELD LOW
    seeds = seed(corner, band)
    wave = transient(corner, band, vctrl, HELD_LOW, 60e-9, seeds, "loop_probe")
    first = measure.crossings(wave["time"], wave["fb"], level, "rise")
    if first.size == 0:
        raise MeasureError("the divider gave no rising fb edge in the first 60 ns")
    start = float(first[0]) + PHASE_STEP
    print(f"first_fb_ns = {first[0] * 1e9:.3f}")

    # CLOSED LOOP FROM A 2 NS PHASE ERROR
    period = 1 / REF_HZ
    reference = f"vrefsource refsource 0 pulse(0 {{vdd}} {start - EDGE / 2:.6e} {EDGE:g} {EDGE:g} {period / 2 - EDGE:g} {period:g})"
    began = _simulator_seconds()
    wave = transient(corner, band, vctrl, reference, start + RUN_AFTER_STEP, seeds, "loop")
    print(f"loop_cpu_s = {_simulator_seconds() - began:.1f}")
    judge(wave, corner, start)


def judge(wave, corner, start):
    """Lock, static phase error, step response and power of a closed-loop run whose phase step is at start."""
    t, level, period = wave["time"], corner.vdd / 2, 1 / REF_HZ
    ref_edges = measure.crossings(t, wave["ref"], level, "rise")
    fb_edges = measure.crossings(t, wave["fb"], level, "rise")
    edge_times, offsets = measure.edge_offset_series(ref_edges, fb_edges)
    if offsets.size <= LOCK_CYCLES:
        raise MeasureError(f"only {offsets.size} ref edges have an fb edge near them")

    # LOCK OVER THE LAST CYCLES
    last = slice(-LOCK_CYCLES, None)
    locked, details = measure.lock_verdict(offsets[last] * 1e12, np.diff(fb_edges[-LOCK_CYCLES - 1:]), period)
    for key, value in details.items():
        print(f"lock_{key} = {float(value):.4g}")
    print(f"locked = {int(locked)}")

    final = float(np.mean(offsets[last]))
    print(f"spe_ps = {abs(final) * 1e12:.2f}")
    print(f"spe_signed_ps = {final * 1e12:.2f}")
    window = (edge_times[-LOCK_CYCLES - 1], edge_times[-1])
    inside = (t >= window[0]) & (t <= window[1])
    print(f"power_mw = {measure.average_power(t, wave['isupply'], corner.vdd, *window) * 1e3:.3f}")
    print(f"vctrl_lock_v = {float(np.mean(wave['vctrl'][inside])):.4f}")
    np.savetxt(corner.folder / "offsets.txt", np.column_stack([edge_times, offsets]), header="ref_edge_s fb_minus_ref_s")

    # STEP RESPONSE
    # A loop that has not locked has no final value to settle to, so it prints no step figures.
    if locked:
        settle = measure.settling_time(edge_times, offsets, final, 0.05 * PHASE_STEP, start)
        print(f"settling_ns = {settle * 1e9:.1f}")
        print(f"overshoot_pct = {100 * measure.overshoot(edge_times, offsets, -PHASE_STEP, final, start):.2f}")


def _simulator_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop: {error}")
