import re
import sys

import numpy as np

from strake import measure, spice
from strake.bench import bits, corner_from_environment
from strake.measure import MeasureError
from strake.spice import simulator_seconds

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

.ac dec 40 1k 10g
.control
run
let loop = -v({out})/v(sense)
wrdata {data} loop
.endc
"""

HELD = """* vctrl is held, as the filter holds it at these frequencies
vcontrol vctrl 0 {vctrl}"""

FILTER = """xlpf vctrl 0 lpf
xvtoi vdd 0 vctrl ibase_n vbp vbn vtoi
cw_vctrl vctrl 0 30f
cw_vbp vbp 0 15f
cw_vbn vbn 0 15f"""


def opened(netlist_text, device, node):
    """The cpump subcircuit as cpump_open, with the gate of device moved from node to a new port sense, and
    node brought out as a port where it is internal."""
    match = re.search(r"^\.subckt\s+cpump\s+(.*?)$(.*?)^\.ends\b", netlist_text, re.M | re.S | re.I)
    if not match:
        raise MeasureError("the netlist has no cpump subcircuit")
    ports, body = match.group(1).split(), match.group(2)
    line = re.search(rf"^{device}\s+(\S+)\s+(\S+)\s", body, re.M)
    if not line or line.group(2) != node:
        raise MeasureError(f"{device} in cpump does not have its gate on {node}")
    body = body[:line.start(2)] + "sense" + body[line.end(2):]
    extra = ["sense"] + ([node] if node not in ports else [])
    return f".subckt cpump_open {' '.join(ports + extra)}{body}.ends cpump_open\n", extra


def return_ratio(corner, netlist_text, amplifier, vctrl):
    device, node = AMPLIFIERS[amplifier]
    subckt, extra = opened(netlist_text, device, node)
    tag = f"{amplifier}_{vctrl:.2f}".replace(".", "p")
    data = corner.folder / f"{tag}.txt"
    load = FILTER if amplifier == "hold" else HELD.format(vctrl=vctrl)
    body = subckt + OPEN.format(hold="{vdd}" if amplifier == "hold" else "0",
                                trim="\n".join(bits(8, ("trim3", "trim2", "trim1", "trim0"))),
                                ports=" ".join(extra), load=load, out=node, data=data)
    spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=f"* {amplifier} loop of cpump, opened at {device}"),
                   corner.folder, tag)
    try:
        table = np.loadtxt(data, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{data}: {error}") from None
    if table.shape[1] != 3:
        raise MeasureError(f"{data}: {table.shape[1]} columns, a frequency and a complex return ratio expected")
    return tag, measure.phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2])


def main():
    corner = corner_from_environment()
    netlist_text = corner.netlist.read_text()
    cases = [(amplifier, vctrl) for amplifier in ("dummy", "replica") for vctrl in CONTROL_POINTS]
    cases.append(("hold", 0.85 * corner.vdd / 1.8))

    margins = []
    for amplifier, vctrl in cases:
        tag, (margin, crossing) = return_ratio(corner, netlist_text, amplifier, vctrl)
        margins.append(margin)
        print(f"pm_deg_{tag} = {margin:.2f}")
        print(f"crossover_mhz_{tag} = {crossing / 1e6:.3f}")
    print(f"pm_min_deg = {min(margins):.2f}")
    print(f"pump_amps_cpu_s = {simulator_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pump_amps: {error}")
