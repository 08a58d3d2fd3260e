# Layout of miller_buffer and ref_buffer on sky130A, one cell file at a time
import re
import sys

import klayout.db as db

from primitives import (CHANNEL, GROUP_GAP, LABEL_LAYERS, PAD_Y, PITCH, ROOT, Pen, columns, common_centroid_pair,
                        draw_pin, group, interleaved_pair, mim, mos, nm, read_cell, ring, riser, serpentine, stack,
                        units_of)

CAP_GAP = 1600
SPREADS = 10
SHIFTS = 10

# Matched groups of each cell along its nfet and pfet rows, left to right. A pair is interleaved
# about a shared source, else common-centroid. A mirror is drawn in the order given, and a device
# named twice in it is split into halves there. Every other transistor follows in file order.
# The pfet row sits in its well above the channel, or with rows "side" beside the nfet row.
# Above the channel stand the columns of "upper", left to right, each from the bottom up: resistors,
# then at most one capacitor on top. A resistor is folded to the height given in um, and one left out
# sits at the end of the nfet row.
PLANS = {
    "ref_buffer": {
        "nfet": [("mirror", "XM5 XM7 XMB XM7 XMCS"), ("pair", "XM1 XM2")],
        "pfet": [("pair", "XM3A XM4A"), ("pair", "XM3B XM4B"), ("row", "XM6")],
        "rows": "side",
        "upper": ["XRF XCF", "XCC", "XCL"],
        "heights": {"XRF": 12},
    },
    "miller_buffer": {
        "nfet": [("mirror", "XM5A XM5B XMPS XMB XMCS XMB XMPS XM5B XM5A"), ("pair", "XM1 XM2"),
                 ("pair", "XMN1 XMN2"), ("row", "XM6")],
        "pfet": [("pair", "XMF1 XMF2"), ("pair", "XMC1 XMC2"), ("row", "XM7 XMPD")],
        "upper": ["XRB", "XRP", "XCB", "XCP", "XCF", "XCC", "XRF"],
        "heights": {"XRB": 20, "XRP": 20, "XRF": 31},
    },
}

TRANSISTORS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__nfet_01v8_lvt": "nfet",
               "sky130_fd_pr__pfet_01v8": "pfet", "sky130_fd_pr__pfet_01v8_lvt": "pfet"}
BODIES = {"nfet": "vss", "pfet": "vdd"}
RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"


def ports_of(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    return re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I).group(1).split()


def check_cell(name, source):
    """Refuses a cell file with an element or a device that the layout has no way to draw."""
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    body = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I).group(0)
    for line in body.splitlines()[1:-1]:
        line = line.split("$")[0].split(";")[0].strip()
        if line.startswith("+"):
            raise SystemExit(f"{name}: cells/{name}.spice continues a line with '+', which the layout does not read")
        if line and line[0] not in "*." and line[0].upper() != "X":
            raise SystemExit(f"{name}: the layout draws kit devices only, and cells/{name}.spice holds '{line}'")
    for device, data in source.items():
        model = data["model"]
        if model in TRANSISTORS:
            kind = TRANSISTORS[model]
            if len(data["nets"]) != 4 or data["nets"][3] != BODIES[kind]:
                raise SystemExit(f"{name}: {device} is drawn in the {kind} row, so its body must be {BODIES[kind]}")
        elif model == RESISTOR:
            if len(data["nets"]) != 3 or data["nets"][2] != "vss":
                raise SystemExit(f"{name}: {device} sits on the substrate, so its body terminal must be vss")
        elif model != CAPACITOR or len(data["nets"]) != 2:
            raise SystemExit(f"{name}: the layout has no place for {device} ({model})")


def split(source, name):
    """A device as two halves of its fingers, so that they can flank the rest of a mirror."""
    device = source[name]
    fingers = int(device.get("nf", 1))
    parts = {}
    for suffix, count in (("L", fingers // 2), ("R", fingers - fingers // 2)):
        if count:
            parts[name + suffix] = {**device, "nf": str(count), "w": str(float(device["w"]) * count / fingers)}
    return parts


def mirror(names, source):
    """A mirror's units in the order given, with a device named twice split into halves at its two places.

    The gates of the most common net are contacted on top and any others below, because bars of two
    nets side by side would break the npc spacing."""
    halves, order = {}, []
    for device in names:
        count = names.count(device)
        if count > 2:
            raise SystemExit(f"a mirror names {device} {count} times, and a device is split in two at most")
        if count == 1:
            order.append(device)
            continue
        halves.update(split(source, device))
        order += [piece for piece in split(source, device) if piece not in order][:1]
    units = units_of(order, {**source, **halves})
    gates = [device["g"] for device, fingers, _, _ in units for _ in range(fingers)]
    common = max(gates, key=gates.count)
    return [(device, fingers, "top" if device["g"] == common else "bot", flip) for device, fingers, _, flip in units]


def matched(first, second, source):
    """Two matched devices: interleaved finger by finger about a shared source, else in ABBA units of two."""
    a, b = mos(first, source), mos(second, source)
    if a["s"] == b["s"]:
        return interleaved_pair(first, second, source, ("top", "top") if a["g"] == b["g"] else ("top", "bot"))
    if a["fingers"] == b["fingers"] and a["fingers"] % 2 == 0:
        return common_centroid_pair(first, second, source)
    return units_of([first, second], source)


def rows(name, source):
    """The transistor groups of both rows, the resistors and the capacitors, checked against the cell file."""
    if name not in PLANS:
        raise SystemExit(f"{name}: buffers.py has no plan for this cell")
    check_cell(name, source)
    named = [device for kind in ("nfet", "pfet") for _, names in PLANS[name][kind] for device in names.split()]
    absent = sorted(set(named) - set(source))
    if absent:
        raise SystemExit(f"{name}: the layout places {absent}, which cells/{name}.spice does not hold")

    drawn = []
    for kind in ("nfet", "pfet"):
        groups = []
        for style, names in PLANS[name][kind]:
            names = names.split()
            wrong = [device for device in names if TRANSISTORS[source[device]["model"]] != kind]
            if wrong:
                raise SystemExit(f"{name}: {wrong} are not of the {kind} row that the layout puts them in")
            if style == "pair" and len(names) != 2:
                raise SystemExit(f"{name}: a matched pair is two devices, not {names}")
            if style == "mirror":
                groups.append(mirror(names, source))
            elif style == "pair":
                groups.append(matched(*names, source))
            else:
                groups.append(units_of(names, source))
        rest = [device for device, data in source.items()
                if TRANSISTORS.get(data["model"]) == kind and device not in named]
        if rest:
            groups.append(units_of(rest, source))
        drawn.append(groups)

    resistors = [device for device, data in source.items() if data["model"] == RESISTOR]
    caps = [device for device, data in source.items() if data["model"] == CAPACITOR]
    return drawn[0], drawn[1], resistors, caps


def draw_row(pen, groups, gap, start=0):
    """Transistor groups along x; returns the right end and the pins."""
    pins = []
    x = start
    for units in groups:
        x, more = group(pen, x, units)
        pins += more
        x += gap
    return x - gap, pins


def legs_for(device, source, height):
    """The most legs, odd in number and at least 4 um long, that fit in the height of a row."""
    pitch = nm(source[device]["w"]) + 500
    legs = max(1, (height // pitch - 1) // 2 * 2 + 1)
    while legs > 1 and nm(source[device]["l"]) < legs * 4000:
        legs -= 2
    return legs


def upper_columns(name, source, resistors, caps):
    """The plan's columns above the channel, each a list of devices from the bottom up, and the resistors
    left for the nfet row. A capacitor not in the plan gets a column of its own at the right."""
    plan = [column.split() for column in PLANS[name].get("upper", [])]
    placed = [device for column in plan for device in column]
    absent = sorted(set(placed) - set(resistors) - set(caps))
    if absent:
        raise SystemExit(f"{name}: the layout places {absent} above the channel, and cells/{name}.spice "
                         "holds no such resistor or capacitor")
    for column in plan:
        if any(device in caps for device in column[:-1]):
            raise SystemExit(f"{name}: a capacitor must top its column {column}, as nothing routes through it")
    plan += [[device] for device in caps if device not in placed]
    return plan, [device for device in resistors if device not in placed]


def buffer(layout, name):
    source = read_cell(name)
    ports = ports_of(name)
    n_groups, p_groups, resistors, caps = rows(name, source)
    upper, row_resistors = upper_columns(name, source, resistors, caps)
    side = PLANS[name].get("rows") == "side"
    heights = PLANS[name].get("heights", {})
    cell = layout.create_cell(name)
    pen = Pen(cell)
    row_height = max(unit[0]["fw"] for groups in (n_groups, p_groups) for units in groups for unit in units)

    # size of every device above the channel; a resistor's pads sit below it, towards the channel
    legs, extent = {}, {}
    for device in (device for column in upper for device in column):
        if device in caps:
            width, length = nm(source[device]["w"]), nm(source[device]["l"])
            extent[device] = (width, 0, length + 200)
            continue
        legs[device] = legs_for(device, source, nm(heights[device]) if device in heights else row_height)
        probe = layout.create_cell(f"{name}_probe")
        right, _ = serpentine(Pen(probe, flip=True), 0, device, source, legs[device])
        extent[device] = (right, PAD_Y + 400, probe.bbox().top)
        probe.delete()

    # Both rows share one set of riser columns. Where a stretch of the rows holds more pins than
    # columns, the pfet row is shifted, and failing that both rows are spread, until every pin finds one.
    attempts = [(spread, shift) for spread in range(SPREADS) for shift in range(SHIFTS)]
    for spread, shift in attempts:
        gap, start = GROUP_GAP + spread * PITCH, shift * PITCH
        scratch = layout.create_cell(f"{name}_scratch")
        n_right, n_row = draw_row(Pen(scratch), n_groups, gap)
        p_start = n_right + gap + 1900 + start if side else start
        p_scratch = layout.create_cell(f"{name}_pfet")
        p_right, p_row = draw_row(Pen(p_scratch, flip=not side), p_groups, gap, p_start)
        p_box = p_scratch.bbox()
        p_scratch.delete()
        well_x = (p_start - 1500 if side else -1500, p_right + 1500)

        # A pfet row beside the nfet row has its well ring tied to vdd from its lower side.
        if side:
            band = p_box.bottom - 1300
            p_row.append(("vdd", well_x[0] + 700, well_x[1] - 700, band, "rail", band - 300))

        # resistors left out of the plan at the end of the lower row
        line = well_x[1] + 400 + gap if side else n_right + gap
        serpentines = []
        for device in row_resistors:
            count = legs_for(device, source, row_height)
            end, more = serpentine(Pen(scratch), line, device, source, count)
            serpentines.append((line, device, count))
            n_row.extend(more)
            line = end + gap
        n_bottom = scratch.bbox().bottom
        scratch.delete()
        line_right = max(line - gap, well_x[1] + 400 if side else 0)

        # Columns above the channel, left to right. One that starts over the pfet well stands on it,
        # any other beside it on the channel.
        x, places, upper_pins, cap_pins, cap_places = 0, [], [], [], []
        for column in upper:
            over = not side and x < well_x[1] + 400
            if not side and not over:
                x = max(x, well_x[1] + 400 + CAP_GAP)
            places.append((x, over))
            for device in column:
                if device in caps:
                    width, length = nm(source[device]["w"]), nm(source[device]["l"])
                    top, bottom = source[device]["nets"][:2]
                    cap_places.append((device, x, width, length, top, bottom))
                    cap_pins += [(bottom, x + 700, x + width - 700), (top, x + 700, x + width - 700)]
                else:
                    probe = layout.create_cell(f"{name}_probe")
                    _, more = serpentine(Pen(probe, flip=True), x, device, source, legs[device])
                    probe.delete()
                    upper_pins += [(pin, device) for pin in more]
            x += max(extent[device][0] for device in column) + CAP_GAP
        upper_right = x - CAP_GAP

        every = [(pin, "n") for pin in n_row] + [(pin, "p") for pin in p_row] + upper_pins
        try:
            chosen = columns([(pin[0], pin[1], pin[2]) for pin, _ in every] + cap_pins)
        except SystemExit:
            if (spread, shift) == attempts[-1]:
                raise
            continue
        break
    straps = [chosen[len(every) + k] for k in range(len(cap_pins))]

    # ports at the left edge: vss and vdd on straps, the signals on pads
    port_x = {net: -2800 for net in ports}
    port_x["vdd"], port_x["vss"] = -1200, -4400
    spans = {}
    for index, (pin, _) in enumerate(every):
        spans.setdefault(pin[0], []).append(chosen[index])
    for (net, _, _), x in zip(cap_pins, straps):
        spans.setdefault(net, []).append(x)
    for net in ports:
        spans.setdefault(net, []).append(port_x[net])

    # channel tracks: the ports first, then the rest packed by left edge, also beyond the port tracks' ends
    tracks = {net: k for k, net in enumerate(ports)}
    ends = {k: (min(spans[net]), max(spans[net])) for net, k in tracks.items()}
    for net in sorted(set(spans) - set(tracks), key=lambda n: min(spans[n])):
        k = 0
        while k in ends and not (ends[k][1] + 1200 < min(spans[net]) or max(spans[net]) + 1200 < ends[k][0]):
            k += 1
        tracks[net] = k
        old = ends.get(k, (min(spans[net]), max(spans[net])))
        ends[k] = (min(old[0], min(spans[net])), max(old[1], max(spans[net])))
    channel = 1600
    track_y = {net: channel + 250 + CHANNEL * k for net, k in tracks.items()}
    channel_top = channel + CHANNEL * (max(tracks.values()) + 1) + 250
    for net, xs in spans.items():
        y = track_y[net]
        pen.rect("met2", min(xs) - 200, y - 150, max(xs) + 200, y + 150)

    # both rows in place, the pfet row in its well and ring, above the channel or beside the nfet row
    if side:
        pen_p = pen
        well = (well_x[0], p_box.bottom - 1600, well_x[1], 1800)
    else:
        ring_n_y = channel_top + 1200
        p_y = ring_n_y + 600 + 600 + 1000
        pen_p = Pen(cell, 0, p_y, flip=True)
        well = (well_x[0], ring_n_y, well_x[1], p_y + p_box.top + 1600)
    draw_row(pen, n_groups, gap)
    draw_row(pen_p, p_groups, gap, p_start)
    for x, device, count in serpentines:
        serpentine(pen, x, device, source, count)
    ring(pen, *well, "n")
    pen.rect("nwell", well[0] - 400, well[1] - 400, well[2] + 400, well[3] + 400)

    # Columns above the channel, so that no track passes under another net's plate. A met3 strap
    # drops from each bottom plate and a met4 strap from each top plate to its track.
    pens = {"n": pen, "p": pen_p}
    upper_top = well[3] + 400
    straps_of = dict(zip([place[0] for place in cap_places], zip(straps[0::2], straps[1::2])))
    for (x0, over), column in zip(places, upper):
        y = well[3] + 400 + CAP_GAP if over else channel_top + 1000
        for device in column:
            if device not in caps:
                pens[device] = Pen(cell, 0, y + extent[device][1], flip=True)
                serpentine(pens[device], x0, device, source, legs[device])
                y += extent[device][1] + extent[device][2] + GROUP_GAP
                upper_top = max(upper_top, y - GROUP_GAP)
                continue
            width, length = nm(source[device]["w"]), nm(source[device]["l"])
            top, bottom = source[device]["nets"][:2]
            pen.rect("met3", x0 - 200, y - 200, x0 + width + 200, y + length + 200)
            mim(pen, x0, y, width, length)
            low, high = straps_of[device]
            pen.rect("met3", low - 250, track_y[bottom] - 250, low + 250, y)
            stack(pen, low, track_y[bottom], 2, 3)
            pen.rect("met4", high - 300, track_y[top] - 300, high + 300, y + 1000)
            stack(pen, high, track_y[top], 2, 4)
            upper_top = max(upper_top, y + length + 200)

    # outer ring
    right = max(line_right, well_x[1] + 400, upper_right)
    bottom = n_bottom - 1500 if not side else min(n_bottom - 1500, well[1] - 400 - 1100)
    outer = (port_x["vss"] - 2100, bottom, right + 2000, upper_top + 2000)
    ring(pen, *outer, "p")

    # pins and risers
    for index, (pin, where) in enumerate(every):
        x = chosen[index]
        draw_pin(pens[where], pin, x)
        riser(pen, x, pens[where].y(pin[3]), track_y[pin[0]])

    # Both supplies come down on met3 straps to the block's lower edge at its left side, where a strap
    # from outside reaches them. vss crosses the whole block; vdd stops short of the columns above,
    # because a MIM wants 1.34 um to unrelated met3, and taps the well ring where it passes.
    labels = cell.shapes(layout.layer(*LABEL_LAYERS["met3"]))
    x = port_x["vss"]
    pen.rect("met3", x - 500, outer[1], x + 500, outer[3])
    for y in (outer[1] + 300, outer[3] - 300):
        stack(pen, x, y, 1, 3)
    pen.square("via2", x, track_y["vss"], 200)
    labels.insert(db.Text("vss", x, outer[1] + 300))
    x = port_x["vdd"]
    pen.rect("met3", x - 300, outer[1], x + 300, track_y["vdd"] + 300 if side else well[3])
    if not side:
        for y in (well[1] + 300, well[3] - 300):
            stack(pen, x, y, 1, 3)
    pen.square("via2", x, track_y["vdd"], 200)
    labels.insert(db.Text("vdd", x, outer[1] + 300))

    # signal ports
    for net in ports:
        if net in ("vdd", "vss"):
            continue
        x, y = port_x[net], track_y[net]
        stack(pen, x, y, 2, 3)
        labels.insert(db.Text(net, x, y))
    return cell


def main(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    buffer(layout, name)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: buffers.py CELL OUT.gds")
    main(*sys.argv[1:])
