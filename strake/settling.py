import re

import numpy as np

from strake import bench, characterise, spice
from strake.measure import MeasureError
from strake.model import BandCurve

OSCILLATOR_CELLS = ("vreg", "vtoi", "ring", "outbuf", "prescaler", "counter")
DETECTOR_CELL = "lockdet"
DETECTOR_INPUTS = ("up", "dn")
# Nothing in a settling run reads near, so the lock detector is left out. Its input on each of up and dn is one
# minimum NMOS gate, which drew 0.60 to 0.65 fF of charge per volt on a 100 ps ramp to vdd at the five corners
# (0.63 fF at tt, schematic, Miller charge included), so that much stays on each net as an estimated wire load.
DETECTOR_GATE_LOAD = "0.63f"
SETTLING_PORTS = ("vdd", "vss", "ref", "en", "fast", "hold", "trim3", "trim2", "trim1", "trim0", "vctrl", "fb")
CURVE_POINTS = 41
EDGE_GAIN = 70       # tanh(70 sin) gives 10-90% edges of about 100 ps at 50 MHz
SOURCE_OHMS = 200


# TOP NETLIST

def pll_body(pll_text):
    """The lines of the top netlist's .subckt pll (None where a line is a comment or blank) and the span of its
    body in pll_text."""
    match = re.search(r"^\.subckt\s+pll\s+(.*?)$(.*?)^\.ends\b", pll_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError("no .subckt pll ... .ends in the top netlist")
    lines = match.group(2).split("\n")
    fields = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("*"):
            fields.append(None)
            continue
        if line.lstrip().startswith("+"):
            raise MeasureError("the top netlist continues a line with +, which this reader does not join")
        words = line.split(";")[0].split()
        kind = words[0][0].lower()
        if not (kind == "x" or (kind == "c" and len(words) == 4)):
            raise MeasureError(f"unexpected line in the top netlist: {line.strip()!r}")
        fields.append(words)
    return lines, fields, match.span(2)


# PLL WITHOUT ITS OSCILLATOR

def settling_subckt(pll_text, name="pll_settling"):
    """The top netlist's bias, PFD, pump and filter with the wire loads of their nets, as a subcircuit whose
    ports expose vctrl and fb. The V-to-I, ring, output buffer, prescaler and counter are left out, and so are
    the lock detector and the wire loads of nets that only those blocks touch. The detector's input gate stays
    on up and dn as DETECTOR_GATE_LOAD."""
    _, fields, _ = pll_body(pll_text)
    instances = [words for words in fields if words and words[0][0].lower() == "x"]
    loads = [words for words in fields if words and words[0][0].lower() == "c"]

    left_out = (*OSCILLATOR_CELLS, DETECTOR_CELL)
    found = {fields[-1] for fields in instances}
    missing = [cell for cell in left_out if cell not in found]
    if missing:
        raise MeasureError(f"the top netlist holds no {', '.join(missing)}, so the blocks left out are not where expected")
    kept = [fields for fields in instances if fields[-1] not in left_out]
    nets = {net for fields in kept for net in fields[1:-1]}
    for net in ("vctrl", "fb"):
        if net not in nets:
            raise MeasureError(f"no block left in the top netlist drives or reads {net}")

    # DETECTOR
    # The gate load stands in only for a detector on vdd, vss, up and dn whose output no kept block reads.
    detectors = [fields for fields in instances if fields[-1] == DETECTOR_CELL]
    if len(detectors) != 1 or len(detectors[0]) != 7 or tuple(detectors[0][3:5]) != DETECTOR_INPUTS:
        raise MeasureError(f"the top netlist's {DETECTOR_CELL} is not one instance on vdd, vss, "
                           f"{', '.join(DETECTOR_INPUTS)} and its output")
    output = detectors[0][5]
    if output in nets:
        raise MeasureError(f"a block left in the settling run reads the detector's output {output}")

    lines = [f".subckt {name} {' '.join(SETTLING_PORTS)}"]
    lines += [" ".join(fields) for fields in kept]
    lines += [" ".join(fields) for fields in loads if fields[1] in nets]
    lines += [f"cg_{DETECTOR_CELL}_{net} {net} vss {DETECTOR_GATE_LOAD}" for net in DETECTOR_INPUTS]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# PLL WITH A METER ON EVERY SUPPLY

# The ring, its V-to-I and the prescaler's core run from vdd_osc, so their power is the regulator's. The prescaler
# and the output buffer draw their level shifters' and output stages' current from vdd.
SUPPLIED_CELLS = ("bias", "pfd", "cpump", "lockdet", "vreg", "outbuf", "prescaler", "counter")
OSCILLATOR_SUPPLY_PIN = {"outbuf": 2, "prescaler": 2}  # the pin that takes the ring's supply, metered with vdd if tied to it


def meter_name(cell):
    """The 0 V source that carries the cell's supply current in metered_subckt, as a vector of a run of xpll."""
    return f"i(v.xpll.vmeter_{cell})"


def metered_subckt(pll_text):
    """The top netlist with each block's vdd pin fed from vdd through a 0 V source vmeter_CELL, whose current is
    the block's supply current. A block's pin for the ring's supply (OSCILLATOR_SUPPLY_PIN) that the top netlist
    ties to vdd shares the block's meter. Every other line stays as it is, so the circuit is the same. A block on
    vdd that is not in SUPPLIED_CELLS, vdd on another pin and any other element on vdd are refused, since their
    current would pass no meter."""
    lines, fields, (begin, end) = pll_body(pll_text)
    metered, out = [], []
    for line, words in zip(lines, fields):
        out.append(line)
        if not words or "vdd" not in words[1:]:
            continue
        cell = words[-1]
        if words[0][0].lower() != "x" or cell not in SUPPLIED_CELLS or cell in metered:
            raise MeasureError(f"{line.strip()!r} is on vdd but is not one of the metered blocks {', '.join(SUPPLIED_CELLS)}")
        supplies = {1, OSCILLATOR_SUPPLY_PIN.get(cell, 1)}
        if words[1] != "vdd" or any(word == "vdd" and pin not in supplies for pin, word in enumerate(words[:-1])):
            raise MeasureError(f"{line.strip()!r} has vdd on a pin other than its first")
        indent = line[:len(line) - len(line.lstrip())]
        fed = [f"vdd_{cell}" if pin in supplies and word == "vdd" else word for pin, word in enumerate(words)]
        out[-1] = indent + " ".join(fed)
        out.append(f"{indent}vmeter_{cell} vdd vdd_{cell} 0")
        metered.append(cell)
    missing = [cell for cell in SUPPLIED_CELLS if cell not in metered]
    if missing:
        raise MeasureError(f"the top netlist has no {', '.join(missing)} on vdd")
    return pll_text[:begin] + "\n".join(out) + pll_text[end:]


# BEHAVIOURAL RING AND DIVIDERS

def ratio_table(curve, divide, ref_hz, points=CURVE_POINTS):
    """(vctrl, f / (divide ref_hz)) pairs that sample the band's curve evenly over its measured points."""
    volts = np.linspace(curve.vctrl[0], curve.vctrl[-1], points)
    return volts, np.asarray(curve.frequency(volts)) / (divide * ref_hz)


def behavioural_divider(curve, divide, ref_hz, vdd, first_edge, control="vctrl", output="fb"):
    """Deck lines of a ring and divider in one, which integrate the band's curve from control and drive output
    through SOURCE_OHMS. Node advance is how far output runs ahead of a clock at ref_hz, in ns, and the first
    rising edge of output is at first_edge when control holds the band on divide * ref_hz."""
    if not 0 < first_edge < 0.5 / ref_hz:
        raise MeasureError(f"the first fb edge at {first_edge:g} s must come within half a reference period, so that fb starts low")
    volts, ratios = ratio_table(curve, divide, ref_hz)
    pairs = ", ".join(f"{volt:.6g}, {ratio:.9g}" for volt, ratio in zip(volts, ratios))
    clamped = f"max(min(v({control}), {volts[-1]:.6g}), {volts[0]:.6g})"
    phase = f"{ref_hz:.9g} * (time + 1e-9 * v(advance)) - {ref_hz * first_edge:.9g}"
    return "\n".join([
        "* BEHAVIOURAL RING AND DIVIDERS",
        "* The curve is held at its end values outside the measured points, as in the model.",
        f"bring 0 advance i = 1e9 * (pwl({clamped}, {pairs}) - 1)",
        "cring advance 0 1",
        f"bdivider divided 0 v = {vdd / 2:.6g} * (1 + tanh({EDGE_GAIN} * sin(6.283185307 * ({phase}))))",
        f"rdivider divided {output} {SOURCE_OHMS}",
    ])


def time_grid(times):
    """Deck lines of a source whose only use is a breakpoint at each of the given times.

    The time step control sees a B-source's edge only once it has stepped across it, and it took steps of up
    to 1 ns across the divider's 100 ps edges, which put them up to 0.9 ns late. After a breakpoint the next
    step is cut to a tenth of the gap to the following one, so breakpoints placed where fb edges can fall
    keep the steps there short."""
    times = np.unique(np.round(np.asarray(times, dtype=float) / 1e-15) * 1e-15)
    times = times[times > 0]
    if times.size == 0:
        raise MeasureError("a time grid needs at least one time after 0")
    values = (np.arange(times.size) % 2) * 1e-3
    pairs = [f"{time:.7e} {value:g}" for time, value in zip(times, values)]
    lines = ["vgrid grid 0 pwl(0 0"] + ["+ " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "\n".join(lines + ["+ )", "rgrid grid 0 1meg"])


# ONE BAND'S TUNING CURVE

def band_curve(corner, band, volts, max_step_ps, name="band_curve"):
    """BandCurve of one band from one stepped deck that takes vctrl up through volts, at the given maximum time
    step. Returns (curve, vmid in V)."""
    volts = sorted(float(volt) for volt in volts)
    if len(volts) < 3 or np.any(np.diff(volts) <= 0):
        raise MeasureError(f"a band curve needs three or more distinct control voltages, got {volts}")
    levels = bench.plan_levels(corner, [(band, volt) for volt in volts])
    frequencies, vmid = bench.stepped_or_slower(corner, levels, name, max_step_ps)
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError(f"band {band} does not speed up with vctrl: {[f'{value / 1e9:.4f}' for value in frequencies]} GHz")
    return BandCurve(volts, frequencies), vmid


# PUMP AT ONE TRIM CODE

PUMP_CONTROL = """op
let current = i(vctrl)
echo "up_a = $&current"
alter vup dc = 0
alter vupb dc = {vdd:.4f}
alter vdn dc = {vdd:.4f}
alter vdnb dc = 0
op
let current = -i(vctrl)
echo "down_a = $&current"
"""


def pump_currents(corner, vctrl, trim):
    """Up and down currents in A of the pump at one trim code, into vctrl held at the given voltage."""
    body = characterise.PUMP.format(vctrl=vctrl, trim=characterise.trim_sources(trim, corner.vdd),
                                    control=PUMP_CONTROL.format(vdd=corner.vdd))
    log = spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=f"* pump currents at trim {trim}"),
                         corner.folder, "pump_trim")
    values = spice.values(log)
    try:
        up, down = values["up_a"], values["down_a"]
    except KeyError as error:
        raise MeasureError(f"the pump deck printed no {error.args[0]}, see {corner.folder / 'pump_trim.log'}") from None
    if up <= 0 or down <= 0:
        raise MeasureError(f"the pump gives {up * 1e6:.2f} uA up and {down * 1e6:.2f} uA down, both must be positive")
    return up, down
