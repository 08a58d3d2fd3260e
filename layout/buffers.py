# Layout of miller_buffer and ref_buffer on sky130A, one cell file at a time
import re
import sys

import klayout.db as db

from primitives import (CHANNEL, GROUP_GAP, LABEL_LAYERS, PITCH, ROOT, Pen, columns, common_centroid_pair, draw_pin,
                        group, interleaved_pair, mim, mos, nm, read_cell, ring, riser, serpentine, stack, units_of)

CAP_GAP = 3000
SPREADS = 10
SHIFTS = 10

# Matched groups of each cell along its nfet and pfet rows, left to right. A pair is interleaved
# about a shared source, else common-centroid. A mirror is drawn in the order given, and a device
# named twice in it is split into halves there. Every other transistor follows in file order.
# The capacitors sit beside the pfet well, or with caps "above" in a tier over both rows.
PLANS = {
    "ref_buffer": {
        "nfet": [("mirror", "XM5 XM7 XMB XM7 XMCS"), ("pair", "XM1 XM2")],
        "pfet": [("pair", "XM3A XM4A"), ("pair", "XM3B XM4B"), ("row", "XM6")],
    },
    "miller_buffer": {
        "nfet": [("mirror", "XM5A XM5B XMPS XMB XMCS XMB XMPS XM5B XM5A"), ("pair", "XM1 XM2"),
                 ("pair", "XMN1 XMN2"), ("row", "XM6")],
        "pfet": [("pair", "XMF1 XMF2"), ("pair", "XMC1 XMC2"), ("row", "XM7 XMPD")],
        "caps": "above",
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


def buffer(layout, name):
    source = read_cell(name)
    ports = ports_of(name)
    n_groups, p_groups, resistors, caps = rows(name, source)
    cell = layout.create_cell(name)
    pen = Pen(cell)
    heights = [max(unit[0]["fw"] for units in groups for unit in units) for groups in (n_groups, p_groups)]
    above = PLANS[name].get("caps") == "above"

    # Both rows share one set of riser columns. Where a stretch of the rows holds more pins than
    # columns, the pfet row is shifted, and failing that both rows are spread, until every pin finds one.
    attempts = [(spread, shift) for spread in range(SPREADS) for shift in range(SHIFTS)]
    for spread, shift in attempts:
        gap, start = GROUP_GAP + spread * PITCH, shift * PITCH
        scratch = layout.create_cell(f"{name}_scratch")
        pens = [Pen(scratch), Pen(scratch, flip=True)]
        n_right, n_row = draw_row(pens[0], n_groups, gap)
        p_right, p_row = draw_row(pens[1], p_groups, gap, start)

        p_depth = scratch.bbox().top

        # capacitors beside the pfet well or in a tier above both rows, each with a strap column to either plate
        well_x = (-1500, p_right + 1500)
        cap_pins, cap_places = [], []
        x0 = 0 if above else well_x[1] + 400 + CAP_GAP
        for device in caps:
            width, length = nm(source[device]["w"]), nm(source[device]["l"])
            top, bottom = source[device]["nets"][:2]
            cap_places.append((x0, width, length, top, bottom))
            cap_pins += [(bottom, x0 + 700, x0 + width - 700), (top, x0 + 700, x0 + width - 700)]
            x0 += width + CAP_GAP

        cap_right = x0 - CAP_GAP

        # each resistor at the end of the shorter row, on the substrate beyond the well and any caps in the upper one
        ends, starts = [n_right, cap_right], [n_right + gap, well_x[1] + 400 + CAP_GAP if above else x0]
        serpentines = []
        for device in resistors:
            row = 0 if starts[0] <= starts[1] else 1
            legs = legs_for(device, source, max(heights))
            ends[row], more = serpentine(pens[row], starts[row], device, source, legs)
            serpentines.append((row, starts[row], device, legs))
            (n_row, p_row)[row].extend(more)
            starts[row] = ends[row] + gap
        n_bottom, upper_depth = scratch.bbox().bottom, scratch.bbox().top
        scratch.delete()
        right = max(*ends, cap_right)

        every = n_row + p_row
        try:
            chosen = columns([(pin[0], pin[1], pin[2]) for pin in every] + cap_pins)
        except SystemExit:
            if (spread, shift) == attempts[-1]:
                raise
            continue
        break
    straps = [chosen[len(every) + k] for k in range(len(cap_pins))]

    # ports at the left edge: vss and vdd on straps, the signals on pads
    port_x = {net: -2800 for net in ports}
    port_x["vdd"], port_x["vss"] = well_x[0] + 300, -4400
    spans = {}
    for index, pin in enumerate(every):
        spans.setdefault(pin[0], []).append(chosen[index])
    for (net, _, _), x in zip(cap_pins, straps):
        spans.setdefault(net, []).append(x)
    for net in ports:
        spans.setdefault(net, []).append(port_x[net])

    # channel tracks: the ports first, then the rest packed by left edge
    tracks = {net: k for k, net in enumerate(ports)}
    ends = {k: (min(spans[net]), max(spans[net])) for net, k in tracks.items()}
    for net in sorted(set(spans) - set(tracks), key=lambda n: min(spans[n])):
        k = len(ports)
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

    # both rows in place, the pfet row in its well and ring
    ring_n_y = channel_top + 1200
    p_y = ring_n_y + 600 + 600 + 1000
    pen_p = Pen(cell, 0, p_y, flip=True)
    draw_row(pen, n_groups, gap)
    draw_row(pen_p, p_groups, gap, start)
    for row, x, device, legs in serpentines:
        serpentine([pen, pen_p][row], x, device, source, legs)
    well = (well_x[0], ring_n_y, well_x[1], p_y + p_depth + 1600)
    ring(pen, *well, "n")
    pen.rect("nwell", well[0] - 400, well[1] - 400, well[2] + 400, well[3] + 400)

    # Capacitors above the channel, so that no track passes under another net's plate.
    # A met3 strap drops from each bottom plate and a met4 strap from each top plate to its track.
    cap_y = max(well[3] + 400, p_y + upper_depth) + CAP_GAP if above else channel_top + 2500
    cap_top = cap_y
    for k, (x0, width, length, top, bottom) in enumerate(cap_places):
        pen.rect("met3", x0 - 200, cap_y - 200, x0 + width + 200, cap_y + length + 200)
        mim(pen, x0, cap_y, width, length)
        low, high = straps[2 * k], straps[2 * k + 1]
        pen.rect("met3", low - 250, track_y[bottom] - 250, low + 250, cap_y)
        stack(pen, low, track_y[bottom], 2, 3)
        pen.rect("met4", high - 300, track_y[top] - 300, high + 300, cap_y + 1000)
        stack(pen, high, track_y[top], 2, 4)
        cap_top = max(cap_top, cap_y + length + 200)

    # outer ring
    outer = (port_x["vss"] - 2100, n_bottom - 1500, right + 3500, max(well[3], cap_top, p_y + upper_depth) + 2000)
    ring(pen, *outer, "p")

    # pins and risers
    for index, pin in enumerate(every):
        x = chosen[index]
        net = pin[0]
        if index < len(n_row):
            y = pin[3]
            draw_pin(pen, pin, x)
        else:
            y = pen_p.y(pin[3])
            draw_pin(pen_p, pin, x)
        riser(pen, x, y, track_y[net])

    # supply straps: vss across the outer ring, vdd up the left side of the well ring
    labels = cell.shapes(layout.layer(*LABEL_LAYERS["met3"]))
    x = port_x["vss"]
    pen.rect("met3", x - 500, outer[1], x + 500, outer[3])
    for y in (outer[1] + 300, outer[3] - 300):
        stack(pen, x, y, 1, 3)
    pen.square("via2", x, track_y["vss"], 200)
    labels.insert(db.Text("vss", x, outer[3] - 300))
    x = port_x["vdd"]
    pen.rect("met3", x - 300, track_y["vdd"] - 300, x + 300, well[3])
    for y in (well[1] + 300, well[3] - 300):
        stack(pen, x, y, 1, 3)
    pen.square("via2", x, track_y["vdd"], 200)
    labels.insert(db.Text("vdd", x, well[3] - 300))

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
