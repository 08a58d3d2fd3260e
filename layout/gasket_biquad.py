# Layout of gasket_biquad, the whole IP, on sky130A: the drawn blocks, Cmid, rings, routes and pins
import re
import sys

import klayout.db as db

from primitives import LAYERS, ROOT, Pen, mim, nm, read_cell, ring, stack

TOP = read_cell("gasket_biquad")
BUILD = ROOT / "build" / "layout"

# Ring band from the outer edge inwards: vdd on met4 over an n-well tap ring, then vss on met4 over
# a p+ tap ring. Nothing else is drawn within BAND of the edge.
N_WELL = (400, 2600)
N_TAP = (1000, 2000)
P_TAP = (3800, 4800)
VDD_RING = (400, 2600)
VSS_RING = (3200, 5800)
BAND = 6500
RING_VIAS = 8000

# wiring: horizontal met2, vertical met3, power rings on met4
WIRE = 400
PITCH = 1000
PIN_W = 800
MARGIN = 1500
# the blocks stand higher over the analog edge, so that vout can run east beneath the column
SOUTH_MARGIN = 3000
LABELS = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
BOUNDARY = (235, 4)

# The analog edge runs west to east in this order; the code pins sit on the opposite edge, which faces
# the digital core.
ANALOG = ["vin", "vmid", "iref", "vout"]
DIGITAL = ["en", "tune0", "tune1", "tune2", "tune3"]

# Shielded routes under the core's capacitor array, from the bottom: vmid, vin, vo, vref with a vss
# line between each pair. The array's bottom plates are one vss sheet on met3 above them.
UNDER = ["vmid", "vin", "vo", "vref"]
UNDER_PITCH = 1400

# vertical lines in the gap between the core and the column, west to east
# vss sits between the signals and the bias lines, and en, which comes from the digital core, lies
# beside vdd only
GAP_LINES = ["itune", "vo", "vmid", "vref", "vout", "vss", "iref", "ibref", "ibout", "vdd", "en"]


def ports_of(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    return re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I).group(1).split()


class Block:
    """A drawn leaf read from its GDS, with its port labels and the met3 shapes under them."""

    def __init__(self, layout, instance):
        self.layout = layout
        self.name = TOP[instance]["model"]
        source = db.Layout()
        source.read(str(BUILD / f"{self.name}.gds"))
        self.cell = layout.create_cell(self.name)
        self.cell.copy_tree(source.cell(self.name))
        self.nets = dict(zip(ports_of(self.name), TOP[instance]["nets"]))
        metal3 = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["met3"]))).merged()
        self.pads = {}
        for shape in self.cell.shapes(layout.layer(*LABELS["met3"])).each():
            point = db.Point(shape.text_pos.x, shape.text_pos.y)
            boxes = [polygon.bbox() for polygon in metal3.each() if polygon.inside(point)]
            if not boxes:
                raise SystemExit(f"{self.name}: the label {shape.text_string} lies on no met3")
            self.pads[shape.text_string] = (point, boxes[0])
        missing = set(self.nets) - set(self.pads)
        if missing:
            raise SystemExit(f"{self.name}: no label for the ports {sorted(missing)}")
        self.trans = db.Trans()

    def place(self, top, trans):
        self.trans = trans
        top.insert(db.CellInstArray(self.cell.cell_index(), trans))

    def box(self):
        return self.cell.bbox().transformed(self.trans)

    def pad(self, port):
        point, box = self.pads[port]
        return self.trans * point, box.transformed(self.trans)

    def children(self, name):
        return [inst.bbox().transformed(self.trans) for inst in self.cell.each_inst() if inst.cell.name == name]

    def shapes(self, layer):
        region = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return region.transformed(self.trans).merged()


def wire(pen, layer, points, width=WIRE):
    """A Manhattan path through the points, each end half a width beyond its point."""
    half = width // 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise SystemExit(f"{layer} wire from {(x1, y1)} to {(x2, y2)} is not Manhattan")
        pen.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def clear(region, box, touching=None):
    """True where box meets nothing of the region but the shapes that overlap touching."""
    hits = region.interacting(db.Region(box))
    if touching is not None:
        hits -= hits.interacting(db.Region(touching))
    return hits.is_empty()


def entry(block, layer, target, west, low, high, drawn, space=500):
    """A height between low and high where a wire on layer from x = west to the target box's centre
    passes none of the block's shapes on that layer, except those with a cut onto the target, nor any
    wire drawn, and lands clear of the block's own cuts."""
    own = block.shapes(layer)
    cuts = block.shapes("via2")
    shapes = own - own.interacting(cuts & db.Region(target)) + drawn
    x = target.center().x
    for y in range(max(low, target.bottom + 400), min(high, target.top - 400), 100):
        corridor = db.Box(west, y - WIRE // 2 - space, x + 300, y + WIRE // 2 + space)
        if clear(shapes, corridor) and clear(cuts, db.Box(x - 700, y - 700, x + 700, y + 700)):
            return y
    raise SystemExit(f"{block.name}: no free {layer} entry to {target} between {low} and {high}")


def cmid(pen, x0, y0):
    """Four MIM units in a 2 x 2 on one vss sheet, their top plates joined on met4. Returns the sheet."""
    units = sorted(name for name in TOP if TOP[name]["model"].startswith("sky130_fd_pr__cap_mim"))
    size, gap = nm(TOP[units[0]]["w"]), 3000
    if len(units) != 4 or any(nm(TOP[name]["w"]) != size or nm(TOP[name]["l"]) != size for name in units):
        raise SystemExit(f"Cmid must be four equal square MIM units, not {units}")
    side = 2 * size + 3 * gap
    pen.rect("met3", x0, y0, x0 + side, y0 + side)
    for column in range(2):
        for row in range(2):
            mim(pen, x0 + gap + column * (size + gap), y0 + gap + row * (size + gap), size, size)
    middle = size // 2 + gap
    pen.rect("met4", x0 + middle - 1000, y0 + middle, x0 + side - middle + 1000, y0 + side - middle)
    return db.Box(x0, y0, x0 + side, y0 + side), size, gap


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gasket_biquad")
    pen = Pen(top)
    labels = {layer: top.shapes(layout.layer(*info)) for layer, info in LABELS.items()}
    core, dac, ref, out = (Block(layout, key) for key in ("XCORE", "XDAC", "XREF", "XOUT"))

    # core at the south-west, the capacitor array on the analog edge
    box = core.cell.bbox()
    core.place(top, db.Trans(BAND + MARGIN - box.left, BAND + SOUTH_MARGIN - box.bottom))
    core_box = core.box()
    base = core_box.bottom
    caps = core.children("gbq_caps")[0]
    array = next(inst for inst in core.cell.each_inst() if inst.cell.name == "gbq_caps")
    plate = max((shape.bbox() for shape in array.cell.shapes(layout.layer(*LAYERS["met3"])).each()),
                key=lambda box: box.area())
    sheet = plate.transformed(core.trans * array.trans)

    # the column east of the gap: the DAC on top with its code inverters facing north, then the two buffers
    gap_x = [core_box.right + MARGIN + k * PITCH for k in range(len(GAP_LINES))]
    line = dict(zip(GAP_LINES, gap_x))
    column = gap_x[-1] + MARGIN
    box = out.cell.bbox()
    out.place(top, db.Trans(column - box.left, base - box.bottom))
    box = ref.cell.bbox()
    ref.place(top, db.Trans(column - box.left, out.box().top + 3000 - box.bottom))
    box = dac.cell.bbox().transformed(db.Trans.M0)
    dac.place(top, db.Trans(db.Trans.M0, column - box.left, ref.box().top + 6000 - box.bottom))

    width = max(block.box().right for block in (dac, ref, out)) + MARGIN + BAND
    north = max(core_box.top + 3000, dac.box().top + 3000)
    height = north + MARGIN + BAND

    # Cmid in the corner west of the capacitor array and south of the lower OTAs
    lower = min(box.bottom for box in core.children("gbq_ota"))
    cmid_x = core_box.left + 4000
    cmid_box, unit, unit_gap = cmid(pen, cmid_x, base)
    if cmid_box.right + 2000 > caps.left or cmid_box.top + 1000 > lower:
        raise SystemExit(f"Cmid {cmid_box} does not fit beside the capacitor array {caps}")

    # rings
    for box in bands(width, height, *N_WELL):
        pen.rect("nwell", *box)
    ring(pen, N_TAP[0], N_TAP[0], width - N_TAP[0], height - N_TAP[0], "n", N_TAP[1] - N_TAP[0])
    ring(pen, P_TAP[0], P_TAP[0], width - P_TAP[0], height - P_TAP[0], "p", P_TAP[1] - P_TAP[0])
    for low, high in (VDD_RING, VSS_RING):
        for box in bands(width, height, low, high):
            pen.rect("met4", *box)

    # pins on the analog edge; iref rises on met3, so that vout can pass it on met2
    pin_x = {"vin": BAND + MARGIN + 1000, "vmid": cmid_x + cmid_box.width() // 2,
             "iref": line["iref"], "vout": width - BAND - 3000}
    y_vout = BAND + 1000
    under_y = {net: base + 2000 + (2 * k + 1) * UNDER_PITCH for k, net in enumerate(UNDER)}
    shields = [base + 2000 + 2 * k * UNDER_PITCH for k in range(len(UNDER) + 1)]

    # vin: in at the west end, east under Cmid and the array, up the core's channel onto its line
    line_x = {}
    for net in ("vin", "vo", "vref", "itune", "vdd", "vss"):
        point, box = core.pad(net)
        line_x[net] = (point.x, box)
    risers = {}
    riser_top = sheet.top + 1500
    for net in ("vin", "vo", "vref"):
        x, box = line_x[net]
        stretch = db.Box(x - 250, riser_top - 250, x + 250, box.bottom)
        if not clear(core.shapes("met3"), stretch, box):
            raise SystemExit(f"the core's {net} line cannot be stretched down to the array: {stretch}")
        pen.rect("met3", x - 250, riser_top - 250, x + 250, box.bottom + 500)
        stack(pen, x, riser_top, 2, 3)
        wire(pen, "met2", [(x, riser_top), (x, under_y[net])])
        risers[net] = x
    wire(pen, "met2", [(pin_x["vin"], BAND), (pin_x["vin"], under_y["vin"]), (risers["vin"], under_y["vin"])])

    # vmid: Cmid's plates, then east under the array to the reference buffer
    tab = cmid_box.right + 1200
    pen.rect("met4", cmid_box.right - unit_gap - unit // 2, base + unit_gap + unit // 2 - 1000,
             tab + 300, base + unit_gap + unit // 2 + 1000)
    pen.rect("met4", tab - 300, under_y["vmid"], tab + 300, base + unit_gap + unit // 2)
    stack(pen, tab, under_y["vmid"], 2, 4)
    wire(pen, "met2", [(pin_x["vmid"], BAND), (pin_x["vmid"], under_y["vmid"]), (line["vmid"], under_y["vmid"])])
    stack(pen, line["vmid"], under_y["vmid"], 2, 3)

    # vo and vref east under the array to the gap
    for net in ("vo", "vref"):
        wire(pen, "met2", [(risers[net], under_y[net]), (line[net], under_y[net])])
        stack(pen, line[net], under_y[net], 2, 3)

    # vss shields between the routes under the array, each on a met1 line that joins the p+ ring
    uprights = [(pin_x["vmid"], 0, under_y["vmid"])]
    uprights += [(x, under_y[net], riser_top) for net, x in risers.items()]
    west, east = pin_x["vin"] + 2000, core_box.right - 500
    for y in shields:
        pen.rect("met1", west - 500, y - 200, east, y + 200)
        start = west
        for x in sorted(x for x, low, high in uprights if low <= y <= high) + [east + 1200]:
            if x - 1200 > start:
                wire(pen, "met2", [(start, y), (x - 1200, y)])
                for via in range(start, x - 1200, 4000):
                    stack(pen, via, y, 1, 2)
            start = x + 1200
    for x in (west, east):
        pen.rect("met1", x - 500, P_TAP[0], x + 500, shields[-1] + 200)

    # the DAC's outputs leave its south edge on met3 and turn west on met2 to the gap
    dac_bottom = dac.box().bottom
    turns = {}
    for k, port in enumerate(("itune", "ibref", "ibout", "iref")):
        point, box = dac.pad(port)
        y = dac_bottom - 1200 - k * PITCH
        pen.rect("met3", box.left, y, box.right, box.bottom + 300)
        stack(pen, point.x, y, 2, 3)
        net = dac.nets[port]
        wire(pen, "met2", [(point.x, y), (line[net], y)])
        stack(pen, line[net], y, 2, 3)
        turns[net] = y
    if turns["iref"] - PITCH < ref.box().top + 500:
        raise SystemExit("no room for the DAC's outputs between the DAC and the reference buffer")

    # buffer ports from the gap on met2: the signals along their own tracks, the supplies where free
    taps = {}
    for block in (ref, out):
        for port, net in block.nets.items():
            point, box = block.pad(port)
            if net in ("vdd", "vss"):
                drawn = db.Region(top.shapes(layout.layer(*LAYERS["met2"])))
                y = entry(block, "met2", box, line[net], block.box().bottom + 5000, block.box().top - 2000, drawn)
            else:
                y = point.y
                corridor = db.Box(block.box().left, y - WIRE, point.x, y + WIRE)
                if not clear(block.shapes("met2"), corridor, box):
                    raise SystemExit(f"{block.name}: the {port} track is not open to the west")
            wire(pen, "met2", [(line[net], y), (point.x, y)])
            stack(pen, line[net], y, 2, 3)
            if net in ("vdd", "vss"):
                stack(pen, point.x, y, 2, 3)
            taps.setdefault(net, []).append(y)

    # DAC supplies from the gap, across its own vss strap
    for port in ("vdd", "vss"):
        point, box = dac.pad(port)
        drawn = db.Region(top.shapes(layout.layer(*LAYERS["met2"])))
        y = entry(dac, "met2", box, line[port], dac.box().bottom + 5000, dac.box().top - 5000, drawn)
        wire(pen, "met2", [(line[port], y), (point.x, y)])
        stack(pen, line[port], y, 2, 3)
        stack(pen, point.x, y, 2, 3)
        taps[port].append(y)

    # itune over the core's north edge, then down the channel onto the core's line
    core_top = core_box.top
    y_itune = core_top + 1200
    x, box = line_x["itune"]
    stretch = db.Box(x - 250, box.top, x + 250, core_top)
    if not clear(core.shapes("met3"), stretch, box):
        raise SystemExit(f"the core's itune line cannot be stretched to the north edge: {stretch}")
    pen.rect("met3", x - 250, box.top - 500, x + 250, y_itune + 250)
    stack(pen, x, y_itune, 2, 3)
    wire(pen, "met2", [(x, y_itune), (line["itune"], y_itune)])
    stack(pen, line["itune"], y_itune, 2, 3)

    # code pins down to the DAC's code lines; en also runs west above the DAC and down the gap
    y_en = max(core_top, dac.box().top) + 2400
    pin_x.update({port: dac.pad(port)[0].x for port in DIGITAL})
    for port in DIGITAL:
        point, box = dac.pad(port)
        y = box.top - 300
        wire(pen, "met2", [(point.x, height - PIN_W // 2), (point.x, y)], PIN_W)
        stack(pen, point.x, y, 2, 3)
    wire(pen, "met2", [(pin_x["en"], y_en), (line["en"], y_en)])
    stack(pen, line["en"], y_en, 2, 3)

    # the gap's vertical lines
    ends = {"itune": [turns["itune"], y_itune], "iref": [base, turns["iref"]], "vout": [y_vout] + taps["vout"],
            "ibref": [turns["ibref"]] + taps["ibref"], "ibout": [turns["ibout"]] + taps["ibout"],
            "en": [y_en] + taps["en"], "vss": [VSS_RING[0] + 1300] + taps["vss"],
            "vdd": [height - VDD_RING[0] - 1100] + taps["vdd"]}
    for net in ("vo", "vmid", "vref"):
        ends[net] = [under_y[net]] + taps[net]
    for net, ys in ends.items():
        wire(pen, "met3", [(line[net], min(ys)), (line[net], max(ys))])
    wire(pen, "met3", [(line["iref"], PIN_W // 2), (line["iref"], base)], PIN_W)
    wire(pen, "met2", [(line["vout"], y_vout), (pin_x["vout"], y_vout), (pin_x["vout"], BAND)])
    stack(pen, line["vout"], y_vout, 2, 3)
    stack(pen, line["vss"], VSS_RING[0] + 1300, 3, 4)
    stack(pen, line["vdd"], height - VDD_RING[0] - 1100, 3, 4)

    # core supplies up to the north rings, the capacitor sheets down to the south vss ring
    for net, y in (("vss", height - VSS_RING[0] - 1300), ("vdd", height - VDD_RING[0] - 1100)):
        x, box = line_x[net]
        pen.rect("met3", x - 300, box.top - 500, x + 300, y + 250)
        stack(pen, x, y, 3, 4)
    straps = [line_x["vss"][0], line_x["vdd"][0], line["vss"], line["vdd"]]
    for sheet_box in (sheet, cmid_box):
        for x in (sheet_box.left + 3000, sheet_box.right - 3000):
            pen.rect("met3", x - 500, VSS_RING[0] + 800, x + 500, sheet_box.bottom + 500)
            stack(pen, x, VSS_RING[0] + 1300, 3, 4)
            straps.append(x)

    # ring ties from the taps' met1 to the met4 rings, clear of every wire that crosses them
    crossing = [pin_x[port] for port in ANALOG + DIGITAL] + straps + [line["vss"], line["vdd"]]
    for (low, high), (tap_low, tap_high) in ((VDD_RING, N_TAP), (VSS_RING, P_TAP)):
        middle = (tap_low + tap_high) // 2
        for x in range(BAND, width - BAND, RING_VIAS):
            if all(abs(x - other) > 2500 for other in crossing):
                stack(pen, x, middle, 1, 4)
                stack(pen, x, height - middle, 1, 4)
        for y in range(BAND, height - BAND, RING_VIAS):
            stack(pen, middle, y, 1, 4)
            stack(pen, width - middle, y, 1, 4)

    # pins and labels
    for port in ANALOG:
        layer = "met3" if port == "iref" else "met2"
        pen.rect(layer, pin_x[port] - PIN_W // 2, 0, pin_x[port] + PIN_W // 2, BAND)
        labels[layer].insert(db.Text(port, pin_x[port], PIN_W))
    for port in DIGITAL:
        labels["met2"].insert(db.Text(port, pin_x[port], height - PIN_W))
    labels["met4"].insert(db.Text("vdd", width // 2, height - (VDD_RING[0] + VDD_RING[1]) // 2))
    labels["met4"].insert(db.Text("vss", width // 2, (VSS_RING[0] + VSS_RING[1]) // 2))
    top.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, width, height))

    layout.write(path)
    return top


def bands(width, height, low, high):
    """The four sides of a ring from low to high inside the outline."""
    return [(low, low, width - low, high), (low, height - high, width - low, height - low),
            (low, high, high, height - high), (width - high, high, width - low, height - high)]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: gasket_biquad.py OUT.gds")
    main(sys.argv[1])
