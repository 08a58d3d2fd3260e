# Layout of tune_dac on sky130A
import sys

import klayout.db as db

from primitives import (GROUP_GAP, LABEL_LAYERS, RISER_W, Pen, array_row, channel, columns, draw_pin, fingers_of,
                        group, mos, place, read_cell, ring, riser, stack, tap_band, turned)

DAC = read_cell("tune_dac")

# The strip along the digital edge, left to right: each slot is an nfet group and the pfet groups over it.
# Every bit's steering pair sits beside its own inverters, so that the code lines stay short.
SLOTS = [(["XMTOFF", "XMPGN"], ["XMPGP", "XMPUP", "XMSBASE", "XMSBR", "XMSBO"]),
         (["XMENN", "XMEDN"], ["XMENP", "XMEDP"])]
SLOTS += [([f"XMC{k}N", f"XMD{k}N"], [f"XMC{k}P", f"XMD{k}P", f"XMS{k}O", f"XMS{k}D"]) for k in range(4)]

# The unit array's two rows, B a base finger and a digit a unit of that bit. The second row is the first
# reversed, so every bit but the lone LSB is point symmetric about the array's centre.
UNIT_ROWS = ["B3B23B10B32B3B", "B3B23BB1B32B3B"]
MIRROR_ROW = 14
ROW_GAP = 1200
TAP_EVERY = 4
PORTS_DOWN = ["en", "tune0", "tune1", "tune2", "tune3"]
PORTS_UP = ["iref", "itune", "ibref", "ibout"]


class Row:
    """A row of devices in a cell of its own, placed at its height once the channel is known."""

    def __init__(self, layout, name, flip=False):
        self.cell = layout.create_cell(name)
        self.pen = Pen(self.cell, flip=flip)
        self.pins = []
        self.y = 0

    def add(self, right, pins):
        self.pins += pins
        return right

    def extent(self):
        box = self.cell.bbox()
        ys = [self.pen.y(pin[3]) for pin in self.pins]
        return min([box.bottom] + [y - 300 for y in ys]), max([box.top] + [y + 300 for y in ys])

    def at(self, pin):
        return self.pen.y(pin[3]) + self.y


def apart(names):
    # The strip's gates are 0.35 to 1 um long, so no two devices share a strip, which keeps the gates of
    # different nets a riser pitch apart.
    return turned([(mos(name, DAC), "top") for name in names], share=False)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tune_dac")
    pen = Pen(top)

    # logic strip
    nrow, prow = Row(layout, "dac_nfets"), Row(layout, "dac_pfets", flip=True)
    x = 0
    for n_names, p_names in SLOTS:
        n_right = nrow.add(*group(nrow.pen, x, apart(n_names)))
        p_right = prow.add(*group(prow.pen, x, apart(p_names)))
        x = max(n_right, p_right) + GROUP_GAP

    # unit array
    pools = {"B": fingers_of("XMBASE", DAC)}
    for name in DAC:
        if name.startswith("XMU"):
            pools.setdefault(DAC[name]["nets"][0][-1], []).append(mos(name, DAC))
    rows = []
    for k, plan in enumerate(UNIT_ROWS):
        row = Row(layout, f"dac_units{k}")
        row.add(*array_row(row.pen, 0, [(pools[symbol].pop(0), "top") for symbol in plan], "vdd"))
        rows.append(row)
    if any(pools.values()):
        raise SystemExit("unit sources with no place in the array")
    placed = {name for slot in SLOTS for names in slot for name in names} | {"XMBASE", "XMREF", "XMIBR", "XMIBO"}
    missing = {name for name in DAC if not name.startswith("XMU")} - placed
    if missing:
        raise SystemExit(f"tune_dac devices with no place in the layout: {sorted(missing)}")

    # reference diode and buffer bias copies, interdigitated finger by finger; the diode's gates on top
    trios = zip(fingers_of("XMREF", DAC), fingers_of("XMIBR", DAC), fingers_of("XMIBO", DAC), strict=True)
    sequence = [(device, "top" if k == 0 else "bot") for trio in trios for k, device in enumerate(trio)]
    for k in range(0, len(sequence), MIRROR_ROW):
        row = Row(layout, f"dac_mirror{k // MIRROR_ROW}")
        row.add(*array_row(row.pen, 0, sequence[k:k + MIRROR_ROW], "vdd"))
        rows.append(row)
    right = max(row.cell.bbox().right for row in rows + [nrow, prow])

    # Riser columns. Pins of one net whose ranges meet share a column, such as an inverter's two gates across
    # the channel and its digital pin. An array net whose only other pin is in the pfet row lands on that
    # pin; the other array nets take a column near their strip pins and reach the channel.
    strip = [(row, pin) for row in (nrow, prow) for pin in row.pins]
    array_nets = list(dict.fromkeys(pin[0] for row in rows for pin in row.pins))
    hull = {}
    for _, pin in strip:
        low, high = hull.get(pin[0], pin[1:3])
        hull[pin[0]] = (min(low, pin[1]), max(high, pin[2]))
    edges = [(kind, (net, *hull.get(net, (0, right)))) for kind, nets in (("down", PORTS_DOWN), ("up", PORTS_UP))
             for net in nets if net not in array_nets]
    edges += [("ring_n", ("vdd", 0, right)), ("ring_p", ("vss", 0, right))]
    wanted, landed = [], {}
    for net in array_nets:
        own = [(row, pin) for row, pin in strip if pin[0] == net]
        ranges = [pin[1:3] for row in rows for pin in row.pins if pin[0] == net]
        if len(own) == 1 and own[0][0] is prow:
            landed[net] = own[0]
            ranges.append(own[0][1][1:3])
        elif net in hull and net != "vdd":
            ranges.append(hull[net])
        wanted.append((net, max(r[0] for r in ranges), min(r[1] for r in ranges), "array"))
    for member in sorted(strip + edges, key=lambda item: item[1][1]):
        net, low, high = member[1][:3]
        if net in landed:
            continue
        shared = [k for k, item in enumerate(wanted) if item[3] == "strip" and item[0] == net
                  and item[1] <= high and low <= item[2]]
        if shared:
            item = wanted[shared[0]]
            wanted[shared[0]] = (net, max(item[1], low), min(item[2], high), "strip", item[4] + [member])
        else:
            wanted.append((net, low, high, "strip", [member]))
    chosen = columns(wanted)

    # channel over the nfet row
    spans = [(item[0], chosen[k]) for k, item in enumerate(wanted) if item[0] not in landed]
    track_y, channel_top = channel(pen, spans, 1600)

    # heights: the pfet row over the well's lower ring side, the array rows over it
    ring_y = channel_top + 1200
    prow.y = ring_y + 2200
    # The array is too tall for the ring alone to hold every pfet within 15 um of a well tap (LU.3),
    # so a tap crosses it every few rows.
    y = prow.y + prow.extent()[1]
    taps = []
    for k, row in enumerate(rows):
        if k and k % TAP_EVERY == 0:
            taps.append(y + 400)
            y += 1400
        low, high = row.extent()
        row.y = y + ROW_GAP - low
        y = row.y + high
    well = (-1500, ring_y, right + 1500, y + 1500)
    outer = (-3500, nrow.extent()[0] - 1500, right + 3500, well[3] + 2000)
    for row in [nrow, prow] + rows:
        place(top, row.cell, 0, row.y)

    # pins, risers and labels
    label = layout.layer(*LABEL_LAYERS["met3"])

    def end(member, x):
        kind, pin = member
        if isinstance(kind, Row):
            draw_pin(kind.pen, pin, x)
            return kind.at(pin)
        if kind in ("down", "up"):
            y = outer[1] + 200 if kind == "down" else outer[3] - 200
            top.shapes(label).insert(db.Text(pin[0], x, y + (200 if kind == "down" else -200)))
            return y
        y = ring_y + 300 if kind == "ring_n" else outer[1] + 300
        stack(pen, x, y, 1, 3)
        return y

    for k, item in enumerate(wanted):
        net, x = item[0], chosen[k]
        if item[3] == "strip":
            for member in item[4]:
                riser(pen, x, end(member, x), track_y[net])
            continue
        ys = [end((row, pin), x) for row in rows for pin in row.pins if pin[0] == net]
        if net in landed:
            low = end(landed[net], x)
            pen.rect("met3", x - RISER_W // 2, low - 200, x + RISER_W // 2, max(ys) + 200)
        elif net in PORTS_UP:
            riser(pen, x, end(("up", (net,)), x), track_y[net])
        else:
            riser(pen, x, max(ys), track_y[net])

    # well, guard rings and supply straps on both sides
    ring(pen, *well, "n")
    for y in taps:
        tap_band(pen, well[0] + 600, y, well[2] - 600, y + 600, "n")
    pen.rect("nwell", well[0] - 400, well[1] - 400, well[2] + 400, well[3] + 400)
    ring(pen, *outer, "p")
    for net, box in (("vdd", well), ("vss", outer)):
        for x in (box[0] + 300, box[2] - 300):
            pen.rect("met3", x - 300, box[1], x + 300, box[3])
            for y in range(box[1] + 2000, box[3] - 1000, 5000):
                stack(pen, x, y, 1, 3)
        top.shapes(label).insert(db.Text(net, box[0] + 300, (box[1] + box[3]) // 2))

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
