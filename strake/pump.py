import math
from dataclasses import dataclass

import numpy as np

from strake import measure, spice
from strake.bench import REF_HZ, bits
from strake.measure import MeasureError

PERIOD = 1 / REF_HZ
TRIM_RESET = 8
SOURCE_OHMS = 200
EDGE = 100e-12
FIRST_EDGE = 10e-9
CYCLES = 7  # from the operating point the charge of a cycle settles within 0.01 fC by the sixth
LEAD = PERIOD / 4  # a window opens 5 ns before its ref edge, away from both falling edges
NOMINAL_ICP = 24e-6  # trim 8, used only to place the second run
LEAST_STEP = 20e-12
TICK = 10e-12
TICKS_BEFORE = 0.15e-9
TICKS_AFTER = 0.8e-9

PUMP = """
.option method=trap
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
vhold hold 0 0
{trim}

* REFERENCE AND FEEDBACK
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
xlpf filter 0 lpf
xvtoi vdd 0 vctrl ibase_n vbp vbn vtoi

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
* Breakpoints every 10 ps from just before each ref edge to the end of the PFD pulse hold the step small
* while the pump switches, and the rest of the cycle runs at up to 50 ps. A plain 10 ps limit gives the
* same charge within 0.01 fC and takes twice as long, and a plain 20 ps limit is 0.04 fC off.
vticks ticks 0 pwl(
{ticks}
+ )
rticks ticks 0 1meg

.ic v(vctrl)={vctrl:.4f} v(xlpf.nz)={vctrl:.4f} v(xpfd.ref_q)=0 v(xpfd.fb_q)=0
.tran 10p {stop:.5e} 0 50p
.control
run
wrdata {data} v(ref) v(fb) v(vctrl) i(vsense)
.endc
"""


@dataclass
class ChargeRun:
    offset: float  # fb minus ref at the PFD's pins, last cycle
    charge: float  # net charge into the filter, last cycle
    wave: dict
    edges: np.ndarray


def _pwl(points):
    pairs = [f"{time:.6e} {level}" for time, level in points]
    return "\n".join("+ " + " ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6))


def _clock(delay, cycles):
    points = [(0.0, "0")]
    for cycle in range(cycles):
        edge = FIRST_EDGE + cycle * PERIOD + delay
        points += [(edge - EDGE / 2, "0"), (edge + EDGE / 2, "{vdd}"),
                   (edge + PERIOD / 2 - EDGE / 2, "{vdd}"), (edge + PERIOD / 2 + EDGE / 2, "0")]
    return points


def _ticks(delay, cycles):
    points = [(0.0, "0")]
    for cycle in range(cycles):
        edge = FIRST_EDGE + cycle * PERIOD
        start, stop = edge + min(0.0, delay) - TICKS_BEFORE, edge + max(0.0, delay) + TICKS_AFTER
        points += [(time, str(index % 2)) for index, time in enumerate(np.arange(start, stop, TICK))]
    return points


def charge_run(corner, vctrl, delay, name, cycles=CYCLES):
    """PFD, pump and filter with fb delay seconds after ref at the sources, from the operating point at vctrl.
    Returns the offset at the PFD's pins and the net charge into the filter in the last cycle."""
    data = corner.folder / f"{name}.txt"
    stop = FIRST_EDGE + (cycles - 1) * PERIOD + PERIOD - LEAD + 0.5e-9
    body = PUMP.format(trim="\n".join(bits(TRIM_RESET, ("trim3", "trim2", "trim1", "trim0"))),
                       ref=_pwl(_clock(0.0, cycles)), fb=_pwl(_clock(delay, cycles)), ohms=SOURCE_OHMS,
                       ticks=_pwl(_ticks(delay, cycles)), vctrl=vctrl, stop=stop, data=data)
    title = f"* PFD, pump and filter, fb {delay * 1e12:.2f} ps after ref, vctrl {vctrl:.3f} V"
    spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=title), corner.folder, name)

    wave = measure.read_wrdata(data, ["ref", "fb", "vctrl", "isense"])
    level = corner.vdd / 2
    ref_edges = measure.crossings(wave["time"], wave["ref"], level, "rise")
    fb_edges = measure.crossings(wave["time"], wave["fb"], level, "rise")
    edges, offsets = measure.edge_offset_series(ref_edges, fb_edges)
    if edges.size != cycles:
        raise MeasureError(f"{name}: {edges.size} ref edges have an fb edge beside them, {cycles} expected")
    charges = measure.cycle_charges(wave["time"], wave["isense"], edges, PERIOD, LEAD)
    return ChargeRun(float(offsets[-1]), float(charges[-1]), wave, edges)


def lock_offset(corner, vctrl, name):
    """Offset of fb after ref at which the pump delivers no net charge in a cycle, from a run at no offset and a
    second run where the pump's nominal current says the zero is. Returns the offset and both runs."""
    first = charge_run(corner, vctrl, 0.0, f"{name}_first")
    step = -first.charge / NOMINAL_ICP
    if abs(step) < LEAST_STEP:
        step = math.copysign(LEAST_STEP, step)
    second = charge_run(corner, vctrl, step, f"{name}_second")
    zero = measure.zero_offset([first.offset, second.offset], [first.charge, second.charge])
    return zero, first, second
