"""Corner settings and oscillator runs shared by the command benches."""

import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

from strake import measure, spice
from strake.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
REF_HZ = 50e6
BAND_BITS = ("band2", "band1", "band0")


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
{control}
{bands}

* the simulator's own temperature, read back to check the header
btemp temperature 0 v=temper
rtemp temperature 0 1meg

xbias vdd 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias
xvtoi vdd 0 {control_node} ibase_n vbp vbn vtoi
xring vdd 0 vbp vbn band2 band1 band0 osc ring

* NEXT STAGES
xprescaler vdd 0 osc div2 prescaler
xoutbuf vdd 0 osc clk_out outbuf
cwire osc 0 12f
cload clk_out 0 150f

.ic v(xring.n1)=0
.tran 5p {stop}n 0 {max_step}p
.control
run
wrdata {data} v(osc) v(vmid) v(temperature)
.endc
"""


def _free_running(corner, band, vctrl, name, stop_ns, max_step_ps=10):
    data = corner.folder / f"{name}.txt"
    control, node = ("* vctrl held at vmid", "vmid") if vctrl is None else (f"vctrl vctrl 0 {vctrl:.4f}", "vctrl")
    body = OSCILLATOR.format(control=control, control_node=node, bands="\n".join(bits(band, BAND_BITS)),
                             stop=f"{stop_ns:.1f}", max_step=f"{max_step_ps:g}", data=data)
    where = "vmid" if vctrl is None else f"{vctrl:.3f} V"
    spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=f"* oscillator band {band} at {where}"),
                   corner.folder, name)
    wave = measure.read_wrdata(data, ["osc", "vmid", "temperature"])
    simulated = float(wave["temperature"][0])
    if abs(simulated - corner.temp) > 0.01:
        raise MeasureError(f"{name} ran at {simulated:g} C, not at the corner's {corner.temp:g} C")
    return wave


def oscillator(corner, band, vctrl, name, cycles=20, settle_ns=15.0, max_step_ps=10):
    """Frequency of the biased ring at one band and control voltage (None: at vmid, as during the band search),
    with the prescaler and output buffer as load. Returns (frequency in Hz, vmid in V)."""
    wave = _free_running(corner, band, vctrl, name, settle_ns + cycles * 2.2, max_step_ps)
    frequency = measure.frequency(wave["time"], wave["osc"], corner.vdd / 2, t_start=settle_ns * 1e-9)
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
    level = corner.vdd / 2
    return tuple(even_frequency(wave["time"], wave["osc"], level, (centre - window_ns / 2) * 1e-9,
                                (centre + window_ns / 2) * 1e-9) for centre in (early_ns, late_ns))


class BandsAtVmid:
    """Frequency of each band at vmid, simulated only for the bands that a search asks for."""

    def __init__(self, corner, prefix="search_band", **run):
        self.corner = corner
        self.prefix = prefix
        self.run = run
        self.frequencies = {}
        self.vmid = None

    def __len__(self):
        return 8

    def __getitem__(self, band):
        if not 0 <= band < 8:
            raise IndexError(band)
        if band not in self.frequencies:
            self.frequencies[band], self.vmid = oscillator(self.corner, band, None, f"{self.prefix}{band}", **self.run)
        return self.frequencies[band]
