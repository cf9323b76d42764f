from dataclasses import dataclass

import numpy as np

from strake import measure, spice
from strake.bench import REF_HZ, bits
from strake.measure import MeasureError

PERIOD = 1 / REF_HZ
TRIM_RESET = 8
SOURCE_OHMS = 200
EDGE = 100e-12
FIRST_EDGE = 5e-9
CYCLES = 1  # at each offset
LEAD = PERIOD / 4  # a window opens 5 ns before its ref edge, so neither end meets a falling edge
GAP = 300e-9  # both clocks low between offsets
DELAYS = (-40e-12, 0.0, 40e-12)  # fb after ref at the sources, in the order run
NAMES = ("early", "even", "late")

PUMP = """
.option method=trap
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
vhold hold 0 0
{trim}

* REFERENCE AND FEEDBACK
* The net charge of one cycle changes that of the next ones by up to a tenth of it, and 1.6% of it is still
* there 150 ns later. Both clocks therefore stay low for 300 ns between offsets, so that every offset starts
* from rest and its single cycle has the same history as the others.
vrefsource refsource 0 pwl(
{ref}
+ )
rref refsource ref {ohms}
vfbsource fbsource 0 pwl(
{fb}
+ )
rfb fbsource fb {ohms}

* BLOCKS
* vsense carries everything that reaches the filter, so its charge over a cycle is the net charge of the
* pump less the leakage of the other devices on vctrl.
xbias vdd 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias
xpfd vdd 0 ref fb up upb dn dnb pfd
xcpump vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 hold vmid ilsb_p vcasp vcasn vctrl cpump
vsense vctrl filter 0
xlpf filter 0 hold lpf
* The V-to-I is here as vctrl's load. Only its follower's gate reaches vctrl, so its vdd_osc pin is tied to vdd.
xvtoi 0 vdd vctrl ibase_n vbp vbn vtoi

* WIRE LOADS
cw_fb fb 0 10f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_vctrl vctrl 0 30f
cw_vbp vbp 0 15f
cw_vbn vbn 0 15f
cw_ilsb ilsb_p 0 30f
cw_ibase ibase_n 0 30f
cw_vcasp vcasp 0 30f
cw_vcasn vcasn 0 30f
cw_vmid vmid 0 20f

* TIME STEP
* The step follows the truncation error, with chgtol at 0.01 fC in place of the default 10 fC and trtol at
* 3, so it stays below about 15 ps while the PFD and pump switch and grows to 2 ns between pulses and in
* the gap. A cycle's net charge then agrees with a plain 10 ps limit within 0.003 fC, with about an eighth
* of the time points.
.option chgtol=1e-17 trtol=3
.ic v(vctrl)={vctrl:.4f} v(xlpf.nz)={vctrl:.4f} v(xpfd.ref_q)=0 v(xpfd.fb_q)=0
.tran 10p {stop:.5e} 0 2n
.control
run
wrdata {data} v(ref) v(fb) v(vctrl) i(vsense)
.endc
"""


@dataclass
class Offset:
    offset: float  # fb minus ref at the PFD's pins
    charge: float  # net charge into the filter in the measured cycle
    ripple: complex  # vctrl's component at fref over the same cycle, phase from the window's start


def _pwl(points):
    pairs = [f"{time:.6e} {level}" for time, level in points]
    return "\n".join("+ " + " ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6))


def _ref_edges(groups):
    """Rising edges of ref at the source for groups of CYCLES cycles separated by GAP."""
    return np.array([FIRST_EDGE + group * (CYCLES * PERIOD + GAP) + cycle * PERIOD
                     for group in range(groups) for cycle in range(CYCLES)])


def _clock(edges):
    points = [(0.0, "0")]
    for edge in edges:
        points += [(edge - EDGE / 2, "0"), (edge + EDGE / 2, "{vdd}"),
                   (edge + PERIOD / 2 - EDGE / 2, "{vdd}"), (edge + PERIOD / 2 + EDGE / 2, "0")]
    return points


def offsets(corner, vctrl, name, delays=DELAYS):
    """PFD, pump and filter from the operating point at vctrl, with fb each of delays after ref at the sources for
    CYCLES cycles, GAP apart. Returns an Offset for the last cycle at each delay, in the order of delays."""
    if len(delays) < 2 or len(set(delays)) != len(delays):
        raise MeasureError(f"{name}: two or more different fb delays are needed, got {delays!r}")
    data = corner.folder / f"{name}.txt"
    ref_edges = _ref_edges(len(delays))
    fb_edges = ref_edges + np.repeat(delays, CYCLES)
    stop = ref_edges[-1] + PERIOD - LEAD + 0.5e-9
    body = PUMP.format(trim="\n".join(bits(TRIM_RESET, ("trim3", "trim2", "trim1", "trim0"))),
                       ref=_pwl(_clock(ref_edges)), fb=_pwl(_clock(fb_edges)), ohms=SOURCE_OHMS,
                       vctrl=vctrl, stop=stop, data=data)
    listed = ", ".join(f"{delay * 1e12:.2f}" for delay in delays)
    title = f"* PFD, pump and filter, fb {listed} ps after ref, vctrl {vctrl:.3f} V"
    spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=title), corner.folder, name)

    wave = measure.read_wrdata(data, ["ref", "fb", "vctrl", "isense"])
    level = corner.vdd / 2
    ref_found = measure.crossings(wave["time"], wave["ref"], level, "rise")
    fb_found = measure.crossings(wave["time"], wave["fb"], level, "rise")
    edges, pins = measure.edge_offset_series(ref_found, fb_found)
    if edges.size != ref_edges.size:
        raise MeasureError(f"{name}: {edges.size} ref edges have an fb edge beside them, {ref_edges.size} expected")
    charges = measure.cycle_charges(wave["time"], wave["isense"], edges, PERIOD, LEAD)
    measured = CYCLES * np.arange(1, len(delays) + 1) - 1
    return [Offset(float(pins[index]), float(charges[index]),
                   measure.fourier_phasor(wave["time"], wave["vctrl"], REF_HZ, edges[index] - LEAD, 1))
            for index in measured]


def lock_offset(corner, vctrl, name):
    """Offset of fb after ref at which the pump delivers no net charge in a cycle. The pump's charge bends where
    fb's edge passes ref's, because the up pulse sets the slope on one side and the down pulse on the other, so
    the zero is taken on the line through the two offsets beside it. Returns the offset, those two Offsets
    (earlier first) and every Offset of the run."""
    points = offsets(corner, vctrl, name)
    zero, (lower, upper) = measure.bracketing_zero([point.offset for point in points],
                                                   [point.charge for point in points])
    return zero, (points[lower], points[upper]), points


def ripple_at(offset, first, second):
    """vctrl's component at fref at offset, on the line through the phasors of two Offsets. At the offset of no
    net charge it is the ripple of the loop in lock."""
    if first.offset == second.offset:
        raise MeasureError(f"both offsets are {first.offset:g} s, so the ripple cannot be interpolated")
    share = (offset - first.offset) / (second.offset - first.offset)
    return first.ripple + share * (second.ripple - first.ripple)
