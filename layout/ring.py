"""Draws the ring oscillator of analog/ring.spice from the kit's Magic device generators, wired by hand."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"

LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NWELL, PSDM = (64, 20), (94, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# DEVICES
# Each row's devices share a finger width, so that their guard rings line up. Wide fingers keep the extracted
# ring to 65 transistors, which every simulation that holds it pays for.
MOS = "guard 1 viagt 100 viagb 100"
DEVICES = {
    "ps": f"sky130_fd_pr__pfet_01v8_lvt w 32 l 0.5 nf 5 {MOS}",
    "pi": f"sky130_fd_pr__pfet_01v8_lvt w 32 l 0.35 nf 1 {MOS}",
    "ni": f"sky130_fd_pr__nfet_01v8_lvt w 10 l 0.15 nf 2 {MOS}",
    "ns": f"sky130_fd_pr__nfet_01v8_lvt w 10 l 0.3 nf 6 {MOS}",
    "s0": f"sky130_fd_pr__nfet_01v8 w 4.8 l 0.15 nf 1 {MOS}",
    "s1": f"sky130_fd_pr__nfet_01v8 w 4.8 l 0.15 nf 2 {MOS}",
    "s2": f"sky130_fd_pr__nfet_01v8 w 4.8 l 0.15 nf 4 {MOS}",
    "tp": f"sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 {MOS}",
    "tn": f"sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 {MOS}",
    "c0": "sky130_fd_pr__cap_mim_m3_1 w 3.45 l 3.45 ny 1",
    "c1": "sky130_fd_pr__cap_mim_m3_1 w 3.45 l 3.45 ny 2",
    "c2": "sky130_fd_pr__cap_mim_m3_1 w 3.45 l 3.45 ny 4",
    "k": "sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 9.56 nx 5 snake 1 guard 0",
}


def generate(folder):
    """Every device drawn once by Magic's generators, as cells of one GDS file. Returns the file and
    {name: cell name}."""
    lines = ["cellname create devices", "load devices"]
    for name, spec in DEVICES.items():
        kind, *parameters = spec.split()
        lines += ["box 0 0 0 0", f"magic::gencell sky130::{kind} {name} {' '.join(parameters)}",
                  f"puts \"DEVICE {name} [instance list celldef {name}]\""]
    folder = folder.resolve()
    gds = folder / "devices.gds"
    lines += [f"gds write {gds}", "quit -noprompt"]
    script = folder / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                         capture_output=True, text=True, cwd=folder)
    cells = dict(re.findall(r"^DEVICE (\S+) (\S+)$", run.stdout, re.MULTILINE))
    if run.returncode != 0 or set(cells) != set(DEVICES) or not gds.is_file():
        sys.exit(f"ring layout: Magic did not draw every device\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return gds, cells


class Drawing:
    """Rectangles, vias and labels in one cell, in microns."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight horizontal or vertical wire between two centre points."""
        half = width / 2
        if y1 == y2:
            self.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        elif x1 == x2:
            self.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            raise ValueError("wires run horizontally or vertically")

    def via(self, lower, x, y):
        """One via from metal `lower` (1 to 3) up to the next, with pads that meet enclosure and area rules."""
        cut, size, pads = {1: (VIA1, 0.15, (0.32, 0.32)), 2: (VIA2, 0.2, (0.4, 0.5)), 3: (VIA3, 0.2, (0.5, 0.5))}[lower]
        metals = (M1, M2, M3, M4)
        for metal, pad in zip(metals[lower - 1:lower + 1], pads):
            self.box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, lower, upper, x, y):
        for level in range(lower, upper):
            self.via(level, x, y)

    def mcon(self, x, y):
        """Local interconnect up to metal 1."""
        self.box(LI, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(M1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, x, y))

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def shapes(layout, cell, layer):
    return [shape.dbox for shape in cell.shapes(layout.layer(*layer)).each() if shape.is_box()]


class Mos:
    """A generated transistor: its source and drain strips, gate pads and guard ring, found from its metal 1."""

    def __init__(self, layout, cell):
        self.cell = cell
        self.bbox = cell.dbbox()
        boxes = shapes(layout, cell, M1)
        tall = max(b.height() for b in boxes)
        self.strips = sorted((b for b in boxes if b.height() == tall), key=lambda b: b.left)
        span = self.strips[-1].right - self.strips[0].left
        self.ring = sorted((b for b in boxes if b.width() > span), key=lambda b: b.bottom)
        self.pads = [b for b in boxes if b not in self.strips and b not in self.ring]
        self.top_pads = [b for b in self.pads if b.bottom > 0]
        self.bottom_pads = [b for b in self.pads if b.top < 0]


class Placed:
    """A transistor at (x, y) of the lower left corner of its box, with its wiring drawn in the stage."""

    def __init__(self, drawing, mos, x, y):
        self.drawing, self.mos = drawing, mos
        self.dx, self.dy = x - mos.bbox.left, y - mos.bbox.bottom
        drawing.place(mos.cell, self.dx, self.dy)
        self.left, self.bottom = x, y
        self.right, self.top = x + mos.bbox.width(), y + mos.bbox.height()
        strips = [b.moved(db.DVector(self.dx, self.dy)) for b in mos.strips]
        self.strips = strips
        self.strip_left, self.strip_right = strips[0].left, strips[-1].right
        self.strip_bottom, self.strip_top = strips[0].bottom, strips[0].top
        self.ring_bottom = mos.ring[0].moved(db.DVector(self.dx, self.dy))
        self.ring_top = mos.ring[-1].moved(db.DVector(self.dx, self.dy))

        # a lone gate pad is under metal 1's least area, so every side's pads are joined
        for pads in (mos.top_pads, mos.bottom_pads):
            pads = [b.moved(db.DVector(self.dx, self.dy)) for b in pads]
            left, right = min(b.left for b in pads), max(b.right for b in pads)
            middle, half = (left + right) / 2, max((right - left) / 2, 0.21)
            drawing.box(M1, middle - half, pads[0].bottom, middle + half, pads[0].top)

    def bar(self, parity, fraction, x1=None, x2=None):
        """A metal 2 bar across the device at a fraction of the strips' height, with a via on every strip of
        one parity (0: the even strips, 1: the odd ones). Returns the bar's centre line y."""
        y = self.strip_bottom + fraction * (self.strip_top - self.strip_bottom)
        chosen = self.strips[parity::2]
        left = min(x1 if x1 is not None else chosen[0].center().x, chosen[0].center().x)
        right = max(x2 if x2 is not None else chosen[-1].center().x, chosen[-1].center().x)
        self.drawing.box(M2, left - 0.13, y - 0.16, right + 0.13, y + 0.16)
        for strip in chosen:
            x = strip.center().x
            self.drawing.box(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            self.drawing.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        return y

    def strap(self, parity, fraction, rail_y, x=None):
        """The strips of one parity to a rail: a bar out to x, left of the strips, then third metal to the
        rail. Returns the bar's y."""
        x = self.strip_left - 0.38 if x is None else x
        y = self.bar(parity, fraction, x1=x)
        self.drawing.via(2, x, y)
        self.drawing.wire(M3, x, y, x, rail_y, 0.3)
        self.drawing.via(2, x, rail_y)
        return y

    def gate(self, side, x):
        """Joins the gate pads of one side with a metal 1 bar that runs out to x beyond the strips, and climbs
        to metal 2 there. Returns the via's centre."""
        pads = self.mos.top_pads if side == "top" else self.mos.bottom_pads
        pads = [b.moved(db.DVector(self.dx, self.dy)) for b in pads]
        y1, y2 = pads[0].bottom, pads[0].top
        left, right = min([b.left for b in pads] + [x - 0.16]), max([b.right for b in pads] + [x + 0.16])
        self.drawing.box(M1, left, y1, right, y2)
        y = (y1 + y2) / 2
        self.drawing.via(1, x, y)
        return x, y


# STAGE FLOORPLAN
# Three cap columns (bits 2, 1 and 0) stand over the keepers, with the switches above them, then the starved
# inverter's NMOS and PMOS rows. Buses run the stage's full width, so that stages abut. Heights are in um.
WIDTH = 21.0
COLUMNS = (3.0, 9.5, 16.0)
CAPS_TOP = 19.8
OUT_BAR = CAPS_TOP + 0.65
BAND_Y = (21.6, 22.4, 23.2)
SWITCH_RING = 24.8
VSS_Y = 24.415
OUT_LANE, IN_LANE = 19.3, 20.7
KEEPER_Y = CAPS_TOP - 8.3
TRACK_GAP = 2.0


def bus(drawing, y, width, layers, x1=0.0, x2=WIDTH):
    for layer in layers:
        drawing.box(layer, x1, y - width / 2, x2, y + width / 2)
    if M1 in layers and M2 in layers:
        x = x1 + 0.5
        while x < x2 - 0.3:
            drawing.via(1, x, y)
            x += 2.0


def stage(layout, cells):
    """One current-starved inverter with its bank. Returns the cell, the y of the three node tracks, the y of
    the PMOS guard rings' top strip, and the y of each bus."""
    cell = layout.create_cell("ring_stage")
    d = Drawing(layout, cell)
    mos = {name: Mos(layout, layout.cell(cells[name])) for name in ("ps", "pi", "ni", "ns", "s0", "s1", "s2")}
    cap = {name: layout.cell(cells[name]) for name in ("c0", "c1", "c2")}

    # CAPACITORS
    a, b, c = COLUMNS
    for name, x in (("c2", a), ("c1", b), ("c0", c)):
        d.place(cap[name], x, CAPS_TOP - cap[name].dbbox().height() / 2)
    strap = (-0.99, -0.47)
    for x in COLUMNS:
        d.box(M4, x + strap[0], CAPS_TOP - 1.0, x + strap[1], OUT_BAR)
    d.wire(M4, a + strap[0], OUT_BAR, OUT_LANE, OUT_BAR, 0.5)
    d.via(3, OUT_LANE, OUT_BAR)

    # KEEPERS
    keeper = layout.cell(cells["k"])
    out_ends = []
    for x in COLUMNS:
        d.place(keeper, x, KEEPER_Y)
        top = (x + 1.66, KEEPER_Y + 6.6)
        bottom = (x - 1.66, KEEPER_Y - 6.6)
        for end in (top, bottom):
            d.mcon(*end)
            d.via(1, *end)
        d.via(2, *top)
        out_ends.append(bottom)
    d.wire(M2, out_ends[0][0], out_ends[0][1], OUT_LANE, out_ends[0][1], 0.4)
    d.via(2, OUT_LANE, out_ends[0][1])

    # SWITCHES
    for y in BAND_Y:
        bus(d, y, 0.4, (M2,))
    bus(d, VSS_Y, 1.0, (M1, M2))
    switch_y = SWITCH_RING - mos["s0"].ring[0].center().y
    switches = []
    for bit, x in zip((2, 1, 0), COLUMNS):
        m = mos[f"s{bit}"]
        s = Placed(d, m, x - m.bbox.width() / 2, switch_y - m.bbox.height() / 2)
        switches.append((bit, x, s))
    for bit, x, s in switches:
        source_y = s.bar(0, 0.25)
        drain_y = s.bar(1, 0.75, x1=x)
        d.via(2, x, drain_y)
        d.wire(M3, x, drain_y, x, CAPS_TOP - 1.0, 0.4)
        gx = s.strip_left - 0.45
        top = s.gate("top", gx)
        bottom = s.gate("bottom", gx)
        d.via(2, *top)
        d.via(2, *bottom)
        band = BAND_Y[bit]
        d.wire(M3, gx, top[1], gx, band, 0.3)
        d.via(2, gx, band)

    # one source bar under all three switches, down to vss past the last
    first, last = switches[0][2], switches[-1][2]
    sink = last.strip_right + 0.45
    d.wire(M2, first.strips[0].center().x, source_y, sink, source_y, 0.32)
    d.via(2, sink, source_y)
    d.wire(M3, sink, source_y, sink, VSS_Y, 0.3)
    d.via(2, sink, VSS_Y)

    # NMOS
    # a second vss bus joins the switches' upper guard rings to the NMOS row's lower ones
    switch_top = switch_y + mos["s0"].ring[-1].center().y
    vss_nmos = switch_top + 0.315
    bus(d, vss_nmos, 0.93, (M1, M2))
    d.box(PSDM, 0, vss_nmos - 0.2, WIDTH, vss_nmos + 0.2)
    ns_m, ni_m = mos["ns"], mos["ni"]
    row_y = vss_nmos + 0.35 - ns_m.ring[0].center().y + ns_m.bbox.bottom
    nmos_top = vss_nmos + 0.35 + ns_m.ring[-1].center().y - ns_m.ring[0].center().y
    vbn_y, vbp_y, pmos_y = nmos_top + 0.9, nmos_top + 1.7, nmos_top + 2.6
    ns = Placed(d, ns_m, 2.0, row_y)
    ni = Placed(d, ni_m, 11.2, row_y)
    ns.strap(0, 0.25, vss_nmos)
    ns.bar(1, 0.75, x2=ni.strips[1].center().x)
    ni.bar(1, 0.75)
    out_y = ni.bar(0, 0.25, x2=OUT_LANE)
    d.via(2, OUT_LANE, out_y)
    gate = ns.gate("top", ns.strip_left - 0.38)
    d.via(2, *gate)
    d.wire(M3, gate[0], gate[1], gate[0], vbn_y, 0.3)
    gx = ni.strip_right + 0.38
    top = ni.gate("top", gx)
    bottom = ni.gate("bottom", gx)
    d.via(2, *top)
    d.via(2, *bottom)
    d.wire(M3, gx, bottom[1], gx, top[1], 0.3)
    d.wire(M2, gx, top[1], IN_LANE, top[1], 0.32)
    d.stack(2, 4, IN_LANE, top[1])
    in_low = top[1]

    # BIAS BUSES
    bus(d, vbn_y, 0.4, (M2,))
    bus(d, vbp_y, 0.4, (M2,))
    d.via(2, gate[0], vbn_y)

    # PMOS
    ps_m, pi_m = mos["ps"], mos["pi"]
    ps = Placed(d, ps_m, 1.2, pmos_y)
    pi = Placed(d, pi_m, ps.right + 0.3, pmos_y)
    d.box(NWELL, ps.right - 0.1, pmos_y, pi.left + 0.1, pi.top)
    vdd_ring = ps.ring_top.center().y
    vdd_y = ps.ring_top.bottom + 0.5
    bus(d, vdd_y, 1.0, (M1, M2))
    ps.bar(1, 0.25, x2=pi.strips[1].center().x)
    pi.bar(1, 0.25)
    ps.strap(0, 0.75, vdd_y)
    out_y = pi.bar(0, 0.75, x2=OUT_LANE)
    d.via(2, OUT_LANE, out_y)
    gate = ps.gate("bottom", ps.strip_left - 0.38)
    d.via(2, *gate)
    d.wire(M3, gate[0], gate[1], gate[0], vbp_y, 0.3)
    d.via(2, gate[0], vbp_y)
    top = pi.gate("top", pi.strip_right + 0.38)
    d.wire(M2, top[0], top[1], IN_LANE, top[1], 0.32)
    d.stack(2, 4, IN_LANE, top[1])

    # LANES
    tracks = [vdd_y + 1.5 + index * TRACK_GAP for index in range(3)]
    out_top = vdd_y + 0.7
    d.wire(M3, OUT_LANE, out_ends[0][1], OUT_LANE, out_top, 0.3)
    d.via(3, OUT_LANE, out_top)
    d.wire(M4, OUT_LANE, out_top, OUT_LANE, tracks[-1], 0.3)
    d.wire(M4, IN_LANE, in_low, IN_LANE, tracks[-1], 0.3)
    return cell, tracks, vdd_ring, vss_nmos, {"vss": VSS_Y, "vdd": vdd_y, "vbn": vbn_y, "vbp": vbp_y,
                          "band0": BAND_Y[0], "band1": BAND_Y[1], "band2": BAND_Y[2]}


# TOP
TAP_WIDTH = 4.6
PORTS = ("vdd", "vss", "vbp", "vbn", "band2", "band1", "band0")


def tap(layout, cells, d, x0, tracks, vdd_ring, vss_nmos, rails):
    """The unstarved output inverter, on the buses past the third stage, driven from the n3 track."""
    tn_m, tp_m = Mos(layout, layout.cell(cells["tn"])), Mos(layout, layout.cell(cells["tp"]))
    centre, out_x, in_x = x0 + 1.5, x0 + 3.0, x0 + 4.0
    n_y = vss_nmos + 0.35 - tn_m.ring[0].center().y + tn_m.bbox.bottom
    tn = Placed(d, tn_m, centre - tn_m.bbox.width() / 2, n_y)
    p_y = vdd_ring - tp_m.ring[-1].center().y + tp_m.bbox.bottom
    tp = Placed(d, tp_m, centre - tp_m.bbox.width() / 2, p_y)
    jx = tn.strip_left - 0.38
    gates = []
    for device, rail in ((tn, vss_nmos), (tp, rails["vdd"])):
        device.strap(0, 0.5 if device is tn else 0.75, rail, jx)
        y = device.bar(1, 0.5 if device is tn else 0.25, x2=out_x)
        d.via(2, out_x, y)
        gate = device.gate("top", device.strip_right + 0.38)
        d.wire(M2, gate[0], gate[1], in_x, gate[1], 0.32)
        d.stack(2, 4, in_x, gate[1])
        gates.append(gate)
    low = gates[0][1]
    d.wire(M3, out_x, low - 0.6, out_x, tp.strip_top, 0.3)
    d.wire(M4, in_x, low, in_x, tracks[-1], 0.3)
    d.via(3, in_x, tracks[2])
    d.label(M3, "out", out_x, low - 0.6)


def build(folder):
    gds, cells = generate(folder)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.create_cell("ring")
    d = Drawing(layout, top)
    cell, tracks, vdd_ring, vss_nmos, rails = stage(layout, cells)
    for index in range(3):
        d.place(cell, index * WIDTH, 0)
        x = index * WIDTH
        d.via(3, x + OUT_LANE, tracks[index])
        d.via(3, x + IN_LANE, tracks[index - 1])
    x0 = 3 * WIDTH
    right = x0 + TAP_WIDTH
    for y in tracks:
        d.wire(M3, 0.3, y, right - 0.6, y, 0.4)

    # buses carried over the tap column
    for name, y in rails.items():
        width = 1.0 if name in ("vdd", "vss") else 0.4
        bus(d, y, width, (M1, M2) if name in ("vdd", "vss") else (M2,), x0, right)
    bus(d, vss_nmos, 0.93, (M1, M2), x0, right)
    d.box(PSDM, x0, vss_nmos - 0.2, right, vss_nmos + 0.2)
    tap(layout, cells, d, x0, tracks, vdd_ring, vss_nmos, rails)
    for name in PORTS:
        d.label(M2, name, 0.3, rails[name])

    # only the drawn cells go out, not the generator's holder
    holder = layout.cell("devices")
    if holder is not None:
        holder.delete()
    out = folder / "ring.gds"
    layout.write(str(out))
    return out


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    print(build(folder))
