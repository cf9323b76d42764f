import sys

import numpy as np

from strake import measure, spice
from strake.bench import bits, corner_from_environment
from strake.measure import MeasureError
from strake.spice import cpu_seconds

CONTROL_POINTS = (0.5, 0.85, 1.2)
AMPLIFIERS = {  # the device whose gate is the amplifier's inverting input, and the node that gate senses
    "dummy": ("XDB1", "dummy"),
    "replica": ("XRA1", "vrep"),
    "hold": ("XHB1", "vctrl"),
}

OPEN = """
.option method=trap
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
vhold hold 0 {hold}
{trim}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}

xbias vdd 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias
xdut vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 hold vmid ilsb_p vcasp vcasn vctrl {ports} cpump_open
{load}

* LOOP OPENED FOR AC
* The inductor closes the loop for the operating point and opens it at the frequencies swept, and the
* capacitor drives the amplifier's input from vinject, so the return ratio is -v(out)/v(sense). The
* sweep starts at 1 kHz because the solver orders its pivots at the first frequency, and from 1 or
* 10 Hz the inductor and capacitor left the megahertz points wrong by up to 180 degrees.
lbreak {out} sense 1e6
cinject sense inject 1m
vinject inject 0 dc 0 ac 1

.control
{sweeps}
.endc
"""

SWEEP = """{alter}ac dec 40 1k 10g
let loop = -v({out})/v(sense)
wrdata {data} loop
destroy"""

HELD = """* vctrl is held, as the filter holds it at these frequencies
vcontrol vctrl 0 {vctrl}"""

FILTER = """xlpf vctrl 0 hold lpf
* The V-to-I is here as vctrl's load. Only its follower's gate reaches vctrl, so its vdd_osc pin is tied to vdd.
xvtoi 0 vdd vctrl ibase_n vbp vbn vtoi
cw_vctrl vctrl 0 30f
cw_vbp vbp 0 15f
cw_vbn vbn 0 15f"""


def opened(netlist_text, device, node):
    """The cpump subcircuit as cpump_open, with the gate of device moved from node to a new port sense, and
    node brought out as a port where it is internal."""
    return spice.opened(netlist_text, "cpump", device, node)


def tag_of(amplifier, vctrl):
    return f"{amplifier}_{vctrl:.2f}".replace(".", "p")


def sweeps(amplifier, points, out, folder):
    """Control lines that sweep the return ratio at each control voltage in turn, one data file each. The
    held vctrl source is altered between sweeps, so the netlist and models are read once. Later sweeps keep
    the solver's pivot order from the first, which moved the margins by at most 0.13 degrees against one
    run a point at the five corners."""
    lines = []
    for index, vctrl in enumerate(points):
        alter = f"alter vcontrol dc = {vctrl:.4f}\n" if index else ""
        lines.append(SWEEP.format(alter=alter, out=out, data=folder / f"{tag_of(amplifier, vctrl)}.txt"))
    return "\n".join(lines)


def return_ratios(corner, netlist_text, amplifier, points):
    device, node = AMPLIFIERS[amplifier]
    subckt, extra = opened(netlist_text, device, node)
    if amplifier == "hold" and len(points) != 1:
        raise MeasureError("the hold buffer drives the filter, so it has one operating point")
    load = FILTER if amplifier == "hold" else HELD.format(vctrl=points[0])
    for vctrl in points:
        (corner.folder / f"{tag_of(amplifier, vctrl)}.txt").unlink(missing_ok=True)
    body = subckt + OPEN.format(hold="{vdd}" if amplifier == "hold" else "0",
                                trim="\n".join(bits(8, ("trim3", "trim2", "trim1", "trim0"))),
                                ports=" ".join(extra), load=load, out=node,
                                sweeps=sweeps(amplifier, points, node, corner.folder))
    spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=f"* {amplifier} loop of cpump, opened at {device}"),
                   corner.folder, amplifier)
    results = []
    for vctrl in points:
        tag = tag_of(amplifier, vctrl)
        data = corner.folder / f"{tag}.txt"
        try:
            table = np.loadtxt(data, ndmin=2)
        except (OSError, ValueError) as error:
            raise MeasureError(f"{data}: {error}") from None
        if table.shape[1] != 3:
            raise MeasureError(f"{data}: {table.shape[1]} columns, a frequency and a complex return ratio expected")
        results.append((tag, measure.phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2])))
    return results


def main():
    corner = corner_from_environment()
    netlist_text = corner.netlist.read_text()
    cases = [("dummy", CONTROL_POINTS), ("replica", CONTROL_POINTS), ("hold", (0.85 * corner.vdd / 1.8,))]

    margins = []
    for amplifier, points in cases:
        for tag, (margin, crossing) in return_ratios(corner, netlist_text, amplifier, points):
            margins.append(margin)
            print(f"pm_deg_{tag} = {margin:.2f}")
            print(f"crossover_mhz_{tag} = {crossing / 1e6:.3f}")
    print(f"pm_min_deg = {min(margins):.2f}")
    print(f"pump_amps_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pump_amps: {error}")
