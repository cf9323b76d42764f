"""Corner settings and oscillator runs shared by the command benches."""

import os
import sys
import re
from dataclasses import dataclass, replace
from pathlib import Path
from typing import NamedTuple

import numpy as np

from strake import measure, spice
from strake.measure import MeasureError, SlowRing

ROOT = Path(__file__).resolve().parent.parent
REF_HZ = 50e6
BAND_BITS = ("band2", "band1", "band0")
# 200 uA into the ring's first stage holds the ring off its balanced point for the operating point, and a
# 0.4 pC pulse follows once it is released. The held-ring noise and kick decks of strake.jitter start so.
START_KICK = "pwl(0 200u 10p 0 20p 0 30p 2m 230p 2m 240p 0)"


def ring_start(prefix, supply, tap):
    """Lines that hold the ring's three stage nodes (prefix n1, n2, n3) at half its supply node and its tap at 0 V
    through 10 Ohm switches for the operating point, open them over 10 ps, and then push 0.4 pC into the first
    stage, which starts the ring. With the ring free and balanced, every stage, the output buffer's duty loop
    and both cross-coupled shifters sat at their switching points together: at ff and -40 C with vctrl at 0.5 V
    no stepping method found the point, and at tt and 125 C (bench retention, band 3 at 0.85 V) with 200 uA
    into the first stage every stepping failed and the run after the transient op was unfinished after 17
    CPU-minutes. With the stages at mid-swing the band capacitors' plates, which follow their stage through
    370 kOhm keepers, start near their running level: with the first stage held at 0 V in their place band 0 at
    ff_hot ran 1.47 times fast for tens of ns while they settled. The tap held low gives the prescaler's and
    output buffer's receivers a definite input: with the stages at mid-swing alone, bench spur's band search
    at tt never finished and bench vreg's load deck at tt failed after a transient op."""
    return "\n".join([f"bringmid ringmid 0 v = 0.5 * v({supply})", "vringgate ringgate 0 pwl(0 1 10p 0)",
                      ".model ringstart sw vt=0.5 vh=0.1 ron=10 roff=1e12", "vtaplow taplow 0 0",
                      *(f"sring{stage} {prefix}n{stage} ringmid ringgate 0 ringstart" for stage in (1, 2, 3)),
                      f"staplow {tap} taplow ringgate 0 ringstart",
                      f"iringkick 0 {prefix}n1 pwl(0 0 20p 0 30p 2m 230p 2m 240p 0)"])


START_HOLD = ring_start("xring.", "vdd_osc", "osc")


def ring_start_low(prefix, tap):
    """Lines that hold the ring's first stage (prefix n1) and its tap at 0 V through 10 Ohm switches for the
    operating point and open them over 10 ps, for the whole-loop decks. There the stages held at mid-swing left
    the point at ss_cold to a transient op, which drops the decks' .ic lines, and so did the first stage alone
    held low once the band's curve had moved by the oscillator decks' start; with the tap held low as well that
    point converged by dynamic gmin stepping. The band capacitors' plates start away from their running level and
    settle over the first tens of ns, inside the loop's own start."""
    return "\n".join(["vringstart ringstart 0 0", "vringgate ringgate 0 pwl(0 1 10p 0)",
                      ".model ringstart sw vt=0.5 vh=0.1 ron=10 roff=1e12",
                      f"sringstart {prefix}n1 ringstart ringgate 0 ringstart",
                      f"staplow {tap} ringstart ringgate 0 ringstart"])
# hold is high for the operating point, as it is from reset, so the regulator's filters are bypassed and its
# divider is pinned, and it falls at 1 ns. With hold low from the start, Newton found a false point at ff and
# 125 C: vdd_osc near 0 V and a precharge node at 40 V, where the poly resistor's fitted voltage coefficient
# turns its resistance negative.
HOLD_AT_START = "pwl(0 {vdd} 1n {vdd} 1.1n 0)"
# The ring runs from a stiff copy of the regulator's output, which a resistor loads with about the ring's
# current. After a level's step in vctrl or band the regulator takes microseconds, its slow loop's time, to
# return to its level, far longer than a level lasts, and vdd_osc drifted by 40 mV across the levels at tt.
# The regulator's own load response is bench vreg's.
STIFF_SUPPLY = """xvreg vdd 0 en fast hold ibase_n ibase_f vdd_reg vreg
rreg vdd_reg 0 700
esupply vdd_osc 0 vdd_reg 0 1"""


def vtoi_seed(vctrl, instances=("xvtoi",)):
    """A .nodeset of the V-to-I's degeneration node near where vctrl puts it. The node's short xhigh_po resistors
    have a false root far from the circuit's range, where their fitted voltage coefficient turns their
    resistance negative, and Newton settled there (17 kV at ff and 125 C) with no other start."""
    return ".nodeset " + " ".join(f"v({instance}.deg)={max(vctrl - 0.45, 0.05):.3f}" for instance in instances)


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    """The corner that the sign-off tool hands a command bench through SIGNOFF_* variables."""
    missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(key)]
    if missing:
        raise MeasureError(f"not run by the sign-off tool: {', '.join(missing)} unset")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise MeasureError(f"unreadable corner setting: {error}") from None
    corner = Corner(os.environ["SIGNOFF_CORNER"], vdd, temp, Path(os.environ["SIGNOFF_HEADER"]),
                    Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
    return corner


def with_schematics(corner, names):
    """The corner with the named blocks' schematics from analog/ added to its netlist, for a configuration that
    lists fewer cells than a bench needs. A block that the netlist already defines is refused."""
    text = corner.netlist.read_text()
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))
    lines = [f".include {corner.netlist.resolve()}"]
    for name in names:
        if name in defined:
            raise MeasureError(f"{name} is in the sign-off netlist already, so its schematic is not added")
        path = ROOT / "analog" / f"{name}.spice"
        if not path.is_file():
            raise MeasureError(f"no schematic {path}")
        lines.append(f".include {path}")
    corner.folder.mkdir(parents=True, exist_ok=True)
    netlist = corner.folder / "netlist_with_schematics.spice"
    netlist.write_text("\n".join(lines) + "\n")
    return replace(corner, netlist=netlist)


def at_temperature(corner, temp):
    """The same corner at another temperature, through a copy of its header whose one .temp line is replaced."""
    temp = float(temp)
    lines = corner.header.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.IGNORECASE)]
    if len(found) != 1:
        raise MeasureError(f"{corner.header} has {len(found)} .temp lines, exactly 1 expected")
    lines[found[0]] = f".temp {temp:g}"
    corner.folder.mkdir(parents=True, exist_ok=True)
    header = corner.folder / f"header_{temp:g}C.spice".replace("-", "m")
    header.write_text("\n".join(lines) + "\n")
    return replace(corner, temp=temp, header=header)


def bits(value, names):
    """Sources that hold a bus at a code, MSB first."""
    width = len(names)
    if not 0 <= value < 2 ** width:
        raise MeasureError(f"code {value} does not fit {width} bits")
    return [f"v{name} {name} 0 {{vdd*{(value >> (width - 1 - index)) & 1}}}" for index, name in enumerate(names)]


OSCILLATOR = """
.option method=trap
* At ff and -40 C Newton did not converge on the operating point of bands 6 and 7 with the first stage
* forced low, where some nodes are held only by junctions and off devices. A 1 TOhm shunt on every node
* removes the singular case and moves no current that matters.
.option rshunt=1e12
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
vhold hold 0 {hold}
{control}
{bands}
{seed}

* the simulator's own temperature, read back to check the header
btemp temperature 0 v=temper
rtemp temperature 0 1meg

xbias vdd 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias
{supply}
xvtoi 0 vdd_osc {control_node} ibase_f vbp vbn vtoi
xring vdd_osc 0 vbp vbn band2 band1 band0 osc ring

* NEXT STAGES
xprescaler vdd vdd_osc 0 osc div2 prescaler
xoutbuf vdd vdd_osc 0 osc clk_out outbuf
cwire osc 0 12f
cload clk_out 0 150f

* The stages held at mid-swing for the operating point, released, and kicked (ring_start). A kick of 20 fC
* from the balanced operating point left band 0 in a mode near 1.85 GHz of half swing at tt.
{start}
.tran 5p {stop}n 0 {max_step}p
.control
run
wrdata {data} v(osc) v(vmid) v(temperature) v(vdd_osc)
.endc
"""


def _oscillator_wave(corner, data, name):
    """osc, vmid, temperature and vdd_osc of an oscillator run, which must have run at the corner's temperature."""
    wave = measure.read_wrdata(data, ["osc", "vmid", "temperature", "vdd_osc"])
    simulated = float(wave["temperature"][0])
    if abs(simulated - corner.temp) > 0.01:
        raise MeasureError(f"{name} ran at {simulated:g} C, not at the corner's {corner.temp:g} C")
    return wave


def tap_level(wave):
    """Half the regulated supply over the run, where the ring's tap crosses. The tap swings to vdd_osc, and near
    2 GHz its swing can stay below half of vdd, so a crossing at vdd/2 would miss every other edge."""
    return 0.5 * float(np.mean(wave["vdd_osc"]))


def _free_running(corner, band, vctrl, name, stop_ns, max_step_ps=10):
    data = corner.folder / f"{name}.txt"
    control, node = ("* vctrl held at vmid", "vmid") if vctrl is None else (f"vctrl vctrl 0 {vctrl:.4f}", "vctrl")
    body = OSCILLATOR.format(start=START_HOLD, hold=HOLD_AT_START, supply=STIFF_SUPPLY,
                             seed=vtoi_seed(VMID_GUESS_V if vctrl is None else vctrl), control=control, control_node=node, bands="\n".join(bits(band, BAND_BITS)),
                             stop=f"{stop_ns:.1f}", max_step=f"{max_step_ps:g}", data=data)
    where = "vmid" if vctrl is None else f"{vctrl:.3f} V"
    spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=f"* oscillator band {band} at {where}"),
                   corner.folder, name)
    wave = _oscillator_wave(corner, data, name)
    return wave


def oscillator(corner, band, vctrl, name, cycles=20, settle_ns=15.0, max_step_ps=10):
    """Frequency of the biased ring at one band and control voltage (None: at vmid, as during the band search),
    with the prescaler and output buffer as load. Returns (frequency in Hz, vmid in V)."""
    wave = _free_running(corner, band, vctrl, name, settle_ns + cycles * 2.2, max_step_ps)
    frequency = measure.frequency(wave["time"], wave["osc"], tap_level(wave), t_start=settle_ns * 1e-9)
    return frequency, float(wave["vmid"][-1])


def even_frequency(time, value, level, t_start, t_stop):
    """Mean frequency over the largest even number of periods between rising crossings inside [t_start, t_stop].
    The prescaler loads alternate ring cycles differently, so an odd count is off by up to half that difference."""
    edges = measure.crossings(time, value, level, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings from {t_start:g} to {t_stop:g} s, at least 3 needed")
    edges = edges[:edges.size - (edges.size - 1) % 2]
    return (edges.size - 1) / (edges[-1] - edges[0])


def drift(corner, band, vctrl, name, early_ns=500.0, late_ns=2000.0, window_ns=20.0):
    """Frequency of the free-running ring in two windows centred on early_ns and late_ns after its start, from
    one run. Returns (early, late) in Hz."""
    if not 0 < window_ns < early_ns < late_ns:
        raise MeasureError(f"windows of {window_ns:g} ns at {early_ns:g} and {late_ns:g} ns do not fit one run")
    wave = _free_running(corner, band, vctrl, name, late_ns + window_ns)
    level = tap_level(wave)
    return tuple(even_frequency(wave["time"], wave["osc"], level, (centre - window_ns / 2) * 1e-9,
                                (centre + window_ns / 2) * 1e-9) for centre in (early_ns, late_ns))


# STEPPED OSCILLATOR

STEPPED = """
.option method=trap
* As in the oscillator deck, a 1 TOhm shunt on every node lets Newton find the operating point of bands 6
* and 7 at ff and -40 C.
.option rshunt=1e12
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
vhold hold 0 {hold}
{sources}
{seed}

* the simulator's own temperature, read back to check the header
btemp temperature 0 v=temper
rtemp temperature 0 1meg

xbias vdd 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias
{supply}
xvtoi 0 vdd_osc vctrl ibase_f vbp vbn vtoi
xring vdd_osc 0 vbp vbn band2 band1 band0 osc ring

* NEXT STAGES AND WIRE LOADS
* The drawn ring's extracted view carries its own vbp and vbn wiring.
xoutbuf vdd vdd_osc 0 osc clk_out outbuf
xprescaler vdd vdd_osc 0 osc div2 prescaler
cw_osc osc 0 12f
cw_div2 div2 0 6f
cload clk_out 0 150f

* The stages held at mid-swing for the operating point, released, and kicked (ring_start). A kick of 20 fC
* from the balanced operating point left band 0 in a mode near 1.85 GHz of half swing at tt.
{start}
.tran 5p {stop:.6g} 0 {max_step}p
.control
run
wrdata {data} v(osc) v(vmid) v(temperature) v(vdd_osc)
.endc
"""

VMID = """
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
xbias vdd 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias
.control
op
let vmid_v = v(vmid)
echo "vmid_v = $&vmid_v"
.endc
"""

# Band order of a stepped deck at one control voltage. Each step switches one bit, and only the two smaller
# bits are ever switched off. A bank plate that is let go settles through its keeper over several nanoseconds,
# while a grounded plate settles within a cycle.
GRAY = (0, 1, 3, 2, 6, 7, 5, 4)

RAMP_S = 0.2e-9
START_S = 3e-9                      # for the ring to start from its operating point
VMID_GUESS_V = 0.87                 # vmid near its middle, for a seed only
# Settling after a band step that only grounds plates, or one that frees a plate. The quick pair reads up to 0.2%
# low and serves where a row's margin is several percent.
BAND_SETTLE_S = {True: 2.5e-9, False: 3.5e-9}
QUICK_SETTLE_S = {True: 1.5e-9, False: 2.5e-9}
# After a step of 0.15 to 0.2 V. The V-to-I's collector diode and its copy hold about 9 pF of gate, which settles
# with about 1.5 ns at ss_hot's lowest current, and 4.5 ns left band 0 at 0.5 V 1% off.
VCTRL_SETTLE_S = 6e-9
# Near its clamp the V-to-I's cascode node charges slowly, so an upward step to 1.15 or 1.3 V read 0.6 to 1.1%
# low after 3.5 ns (tt, against a deck of its own at that level).
TOP_VOLTS = 1.1
TOP_SETTLE_S = 7e-9
CLAMP_SETTLE_S = 15e-9              # after the step to vdd
WINDOW_PERIODS = 3                  # two periods from wherever the window starts

# Band 0 at 1.2 V of each process, from the extracted ring's bands at its corners, less 5%. Windows are sized from
# it and hold three periods at least.
BAND0_HZ = {"ss": 1.02e9, "tt": 1.30e9, "ff": 1.57e9}   # another process is taken as ss
BAND_PERIOD_STEP = 0.125            # share of band 0's period that each band adds
LOW_SHARE = 0.5                     # frequency at 0.5 V as a share of that at 1.2 V


class Level(NamedTuple):
    band: int
    vctrl: float
    settle_s: float
    window_s: float


def period_guess(corner, band, vctrl):
    """A ring period that the corner's ring should not exceed at band and vctrl, for sizing windows."""
    share = LOW_SHARE + (1 - LOW_SHARE) * float(np.clip((vctrl - 0.5) / 0.7, 0.0, 1.0))
    return (1 + BAND_PERIOD_STEP * band) / (BAND0_HZ.get(corner.name[:2], BAND0_HZ["ss"]) * share)


def plan_levels(corner, plan, settles=BAND_SETTLE_S):
    """Levels of the (band, vctrl) pairs of plan in order, each settled for the step that leads to it: a step of
    vctrl by its size and where it lands, a step of band alone by settles."""
    levels, previous = [], None
    for band, vctrl in plan:
        if previous is None:
            settle = START_S
        elif vctrl == corner.vdd and previous[1] != vctrl:
            settle = CLAMP_SETTLE_S
        elif vctrl >= TOP_VOLTS and vctrl > previous[1]:
            settle = TOP_SETTLE_S
        elif previous[1] != vctrl:
            settle = VCTRL_SETTLE_S
        else:
            settle = settles[previous[0] & ~band == 0]
        levels.append(Level(band, vctrl, settle, WINDOW_PERIODS * period_guess(corner, band, vctrl)))
        previous = band, vctrl
    return levels


def band_levels(corner, bands, vctrl, settles=BAND_SETTLE_S):
    """Levels that step through bands at one control voltage, each settled for the kind of step that leads to it."""
    return plan_levels(corner, [(band, vctrl) for band in bands], settles)


def _pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


# A 20 ps step reads a 1.03 GHz ring 0.11% slow against 10 ps, and the error grows with the square of the
# frequency (tt, band 0 at 0.5 V). It halves the time points.
def stepped(corner, levels, name, max_step_ps=20, pace=1.0):
    """Frequency of the biased ring at each level of one transient, loaded by the prescaler and output buffer.

    Band and vctrl move to a level's values over RAMP_S at its start, and the frequency is read from the last period
    pair of its window, which follows its settling time. pace stretches every level. Returns the frequencies in Hz,
    level by level, and vmid in V at the end of the run."""
    if not levels:
        raise MeasureError(f"{name}: no levels to run")
    control, codes, windows = [], {bit: [] for bit in BAND_BITS}, []
    time = 0.0
    for level in levels:
        if not 0 <= level.band < 8:
            raise MeasureError(f"{name}: band {level.band} does not exist")
        begin = time + pace * level.settle_s
        end = begin + pace * level.window_s
        ramp = 0.0 if time == 0 else RAMP_S
        control += [(time + ramp, level.vctrl), (end, level.vctrl)]
        for index, bit in enumerate(BAND_BITS):
            value = corner.vdd * ((level.band >> (2 - index)) & 1)
            codes[bit] += [(time + ramp, value), (end, value)]
        windows.append((begin, end))
        time = end
    sources = [f"vctrl vctrl 0 pwl({_pwl(control)})"] + [f"v{bit} {bit} 0 pwl({_pwl(points)})" for bit, points in codes.items()]
    data = corner.folder / f"{name}.txt"
    body = STEPPED.format(start=START_HOLD, hold=HOLD_AT_START, supply=STIFF_SUPPLY, seed=vtoi_seed(levels[0].vctrl),
                          sources="\n".join(sources), stop=time, max_step=f"{max_step_ps:g}", data=data)
    spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=f"* ring stepped through {len(levels)} levels"),
                   corner.folder, name)
    wave = _oscillator_wave(corner, data, name)
    edges = measure.crossings(wave["time"], wave["osc"], tap_level(wave), "rise")
    frequencies = [measure.level_frequency(edges, begin, end, f"{name}: band {level.band} at {level.vctrl:.3f} V")
                   for level, (begin, end) in zip(levels, windows)]
    return frequencies, float(wave["vmid"][-1])


def stepped_or_slower(corner, levels, name, max_step_ps=20):
    """stepped, run again with every level twice as long when the ring is too slow for its windows."""
    try:
        return stepped(corner, levels, name, max_step_ps)
    except SlowRing as error:
        # a ring far below the bands' design range needs longer levels, which only such a corner pays for
        print(f"{error}, so the deck runs again with levels twice as long", file=sys.stderr, flush=True)
        return stepped(corner, levels, f"{name}_slow", max_step_ps, pace=2.0)


def vmid_op(corner, name="vmid"):
    """vmid of the bias at the corner's operating point."""
    log = spice.run_deck(spice.deck(corner.header, corner.netlist, VMID.format(vdd=corner.vdd), title="* bias vmid"),
                         corner.folder, name)
    vmid = spice.values(log).get("vmid_v")
    if vmid is None:
        raise MeasureError(f"the vmid deck printed no vmid_v, see {corner.folder / f'{name}.log'}")
    return vmid


class BandsAtVmid:
    """Frequency of each band at vmid, as the band search sees it, from one stepped deck run on first use. The search
    itself never reads band 0, so a caller that only searches can leave it out of bands."""

    def __init__(self, corner, prefix="search_bands", max_step_ps=20, bands=range(8), settles=BAND_SETTLE_S):
        self.corner = corner
        self.prefix = prefix
        self.max_step_ps = max_step_ps
        self.order = [band for band in GRAY if band in bands]
        self.settles = settles
        self.frequencies = None
        self._vmid = None

    def _run(self):
        self._vmid = vmid_op(self.corner, f"{self.prefix}_vmid")
        levels = band_levels(self.corner, self.order, self._vmid, self.settles)
        measured, _ = stepped_or_slower(self.corner, levels, self.prefix, self.max_step_ps)
        self.frequencies = dict(zip(self.order, measured))

    @property
    def vmid(self):
        if self.frequencies is None:
            self._run()
        return self._vmid

    def __len__(self):
        return 8

    def __getitem__(self, band):
        if not 0 <= band < 8:
            raise IndexError(band)
        if band not in self.order:
            raise MeasureError(f"{self.prefix}: band {band} was left out of the deck")
        if self.frequencies is None:
            self._run()
        return self.frequencies[band]
