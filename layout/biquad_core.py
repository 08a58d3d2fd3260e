# Layout of biquad_core on sky130A
import re
import sys

import klayout.db as db

from primitives import (CHANNEL, GROUP_GAP, LABEL_LAYERS, LAYERS, PITCH, TRACK_W, Pen, columns,
                        common_centroid_pair, draw_pin, group, mim, mos, nm, place, read_cell, resistors,
                        riser, ring, stack, tap_band, units_of)

OTA = read_cell("ota_ls")
CORE = read_cell("biquad_core")
DIODE = read_cell("tail_diode")


PORTS = ["vdd", "vss", "inp", "inn", "out", "ntail", "ns"]


def ota(layout):
    """One ota_ls without its tail units: nfet row, routing channel, pfet row in its well, bypass capacitors."""
    cell = layout.create_cell("gbq_ota")
    n_row, p_row = [], []
    placed = {name for name in OTA if re.fullmatch(r"XT\d+", name)}

    # nfet row, channel above it
    pen_n = Pen(cell)
    x = 0
    n_groups = [units_of(["XKA", "XKB", "XKN", "XKP", "XKC"], OTA), common_centroid_pair("XINA", "XINB", OTA),
                units_of(["XSN", "XCASN"], OTA), units_of(["XNI1", "XNO1", "XNO2", "XNI2"], OTA),
                units_of(["XCND"], OTA)]
    starts = []
    for units in n_groups:
        starts.append(x)
        x, pins = group(pen_n, x, units)
        placed |= {unit[0]["name"] for unit in units}
        n_row += pins
        x += GROUP_GAP

    # Resistor bank in two halves, the second in reverse, so that the legs of each mirror stay common centroid.
    # It tucks under the last nfet group, one long narrow device, in an nwell of its own that the vdd rail
    # ties, so that the resistor bodies stay on vdd.
    names = [n for n in OTA if n.startswith("XR")]
    order = ["XRAI1", "XRBI1", "XRAO1", "XRBO1", "XRBO2", "XRAO2", "XRBI2", "XRAI2"]
    order += [n for n in names if n not in order]
    half = len(order) // 2
    drop = max(unit[0]["fw"] for unit in n_groups[-1]) + 1600
    pen_r = Pen(cell, 0, -drop)
    gap_x = starts[-1] - GROUP_GAP
    bank_x = gap_x + 2800
    width = max(nm(OTA[name]["w"]) for name in order)
    bottom = -600 - (len(order) - half - 1) * (width + 1000) - width
    x = bank_x
    for legs in (order[:half], order[half:]):
        tap_band(pen_r, x - 1200, bottom, x - 600, -600, "n")
        pen_r.cuts("mcon", x - 1050, bottom + 150, x - 750, -750, 170, 190)
        pen_r.rect("met1", x - 1200, bottom, x + 1500, -600)
        x, pins = resistors(pen_r, x, legs, OTA)
        for net, low, high, y, kind, data in pins:
            if kind == "rail":
                n_row.append((net, low, high, -drop - 1100, kind, -drop - 700))
            else:
                n_row.append((net, low, high, y - drop, kind, data))
        x += 1500
    n_right = x - 1500
    pen_r.rect("nwell", bank_x - 1500, bottom - 700, n_right - PITCH * (len(order) - half + 1) + 500, 300)
    n_bottom = cell.bbox().bottom

    # pfet row, mirrored so that its pads face the channel
    p_groups = [units_of(["XBA", "XBC", "XBP", "XBN", "XBB"], OTA),
                units_of(["XMAI1", "XMAO1", "XMAO2", "XMAI2"], OTA),
                units_of(["XSA", "XCASA", "XCASB", "XSB"], OTA),
                units_of(["XMBI1", "XMBO1", "XMBO2", "XMBI2"], OTA),
                units_of(["XCPD"], OTA)]
    placed |= set(order) | {unit[0]["name"] for units in p_groups for unit in units}

    # Bypass caps from the pfet well outwards. The order sets the lengths of the mirror nodes' tracks, and the
    # filter's supply rejection near its cutoff moves by up to a dB with it. This order gave the most.
    names = [n for n in OTA if n.startswith("XC") and "cap_mim" in OTA[n]["model"]]
    caps = [n for n in ["XCN", "XCB", "XCA", "XCT2", "XCT1"] if n in names]
    caps += [n for n in names if n not in caps]
    placed |= set(caps)
    missing = set(OTA) - placed
    if missing:
        raise SystemExit(f"ota_ls devices with no place in the layout: {sorted(missing)}")

    # the channel height follows from the tracks, so the pfet row is drawn into a scratch cell first
    scratch = layout.create_cell("gbq_scratch")
    pen_s = Pen(scratch, flip=True)
    x = 0
    for units in p_groups:
        x, pins = group(pen_s, x, units)
        p_row += pins
        x += GROUP_GAP
    p_right = x - GROUP_GAP
    p_depth = scratch.bbox().top

    # riser columns over both rows and the two ring taps
    ring_pins = [("vdd", 0, p_right, None, "ring_n", None), ("vss", 0, n_right, None, "ring_p", None)]
    every = n_row + p_row + ring_pins
    chosen = columns([(pin[0], pin[1], pin[2]) for pin in every])

    # Bypass caps in a row over the resistor bank, beyond the pfet well. The row moves right until no strap
    # of theirs comes within a riser pitch of a riser, because the straps and the risers both cross the channel.
    cap_pitch = max(nm(OTA[name]["w"]) for name in caps) + 3000
    cap_x0 = p_right + 3900

    def straps(start):
        return [start + k * cap_pitch + offset for k, name in enumerate(caps)
                for offset in (1000, nm(OTA[name]["w"]) - 1000)]

    while any(abs(strap - x) < PITCH for strap in straps(cap_x0) for x in chosen.values()):
        cap_x0 += 250
    right = max(n_right, cap_x0 + (len(caps) - 1) * cap_pitch + nm(OTA[caps[-1]]["w"]))

    # channel tracks: the ports first, then the rest by left edge
    cap_nets = []
    for k, name in enumerate(caps):
        top, bottom = OTA[name]["nets"][:2]
        x0 = cap_x0 + k * cap_pitch
        cap_nets.append((name, x0, top, bottom))
    spans = {}
    for index, pin in enumerate(every):
        spans.setdefault(pin[0], []).append(chosen[index])
    for name, x0, top, bottom in cap_nets:
        size = nm(OTA[name]["w"])
        spans.setdefault(bottom, []).append(x0 + 1000)
        spans.setdefault(top, []).append(x0 + size - 1000)
    port_x = -4500
    for net in PORTS:
        spans.setdefault(net, []).append(port_x)
    # The capacitor nets run the length of the channel. They take every other track, in an order that
    # keeps the A and B mirror nodes apart, because their coupling adds phase lag to the OTA.
    tracks = {net: k for k, net in enumerate(PORTS)}
    quiet = ["gpb", "da", "gn", "db", "gpa", "dn"]
    quiet += [net for _, _, top, bottom in cap_nets for net in (top, bottom) if net not in quiet]
    for net in quiet:
        if net in spans and net not in tracks:
            tracks[net] = len(PORTS) + 2 * len([n for n in tracks if n not in PORTS])
    ends = {k: (min(spans[net]), max(spans[net])) for net, k in tracks.items()}
    for net in sorted(set(spans) - set(tracks), key=lambda n: min(spans[n])):
        k = len(PORTS)
        while k in ends and not (ends[k][1] + 1200 < min(spans[net]) or max(spans[net]) + 1200 < ends[k][0]):
            k += 1
        tracks[net] = k
        old = ends.get(k, (min(spans[net]), max(spans[net])))
        ends[k] = (min(old[0], min(spans[net])), max(old[1], max(spans[net])))
    count = max(tracks.values()) + 1
    channel = 1600
    track_y = {net: channel + 250 + CHANNEL * k for net, k in tracks.items()}
    channel_top = channel + CHANNEL * count + 250
    for net, xs in spans.items():
        y = track_y[net]
        cell.shapes(layout.layer(*LAYERS["met2"])).insert(db.Box(min(xs) - 200, y - 150, max(xs) + 200, y + 150))

    # pfet row in place
    ring_n_y = channel_top + 1200
    p_y = ring_n_y + 600 + 600 + 1000
    pen_p = Pen(cell, 0, p_y, flip=True)
    x = 0
    for units in p_groups:
        x, _ = group(pen_p, x, units)
        x += GROUP_GAP
    scratch.delete()

    # pfet well and its ring
    well = (-1500, ring_n_y, p_right + 1500, p_y + p_depth + 1600)
    ring(pen_n, *well, "n")
    pen_n.rect("nwell", well[0] - 400, well[1] - 400, well[2] + 400, well[3] + 400)

    # Bypass caps clear of the channel, so that no track passes under another net's plate.
    # A met3 strap drops from each bottom plate and a met4 strap from each top plate to its track.
    y0 = channel_top + 2500
    for name, x0, top, bottom in cap_nets:
        size = nm(OTA[name]["w"])
        pen_n.rect("met3", x0 - 200, y0 - 200, x0 + size + 200, y0 + size + 200)
        mim(pen_n, x0, y0, size, size)
        pen_n.rect("met3", x0 + 1000 - 250, track_y[bottom] - 250, x0 + 1000 + 250, y0)
        stack(pen_n, x0 + 1000, track_y[bottom], 2, 3)
        tab = x0 + size - 1000
        pen_n.rect("met4", tab - 300, track_y[top] - 300, tab + 300, y0 + 1000)
        stack(pen_n, tab, track_y[top], 2, 4)

    # outer ring
    cap_top = y0 + max(nm(OTA[name]["w"]) for name in caps)
    outer = (-3500, n_bottom - 1500, right + 3500, max(well[3] + 2000, cap_top + 1200))
    ring(pen_n, *outer, "p")

    # The bank's nwell cuts the last nfet group off from the ring below, so a tap from the ring rises beside it.
    tap_band(pen_n, gap_x + 300, outer[1] + 600, gap_x + 900, -600, "p")

    # pins and risers
    for index, pin in enumerate(every):
        x = chosen[index]
        net, kind = pin[0], pin[4]
        if kind == "ring_n":
            y = ring_n_y + 300
            stack(pen_n, x, y, 1, 3)
        elif kind == "ring_p":
            y = outer[1] + 300
            stack(pen_n, x, y, 1, 3)
        elif index < len(n_row):
            y = pin[3]
            draw_pin(pen_n, pin, x)
        else:
            y = pen_p.y(pin[3])
            draw_pin(pen_p, pin, x)
        riser(pen_n, x, y, track_y[net])
    ports = {net: (port_x, track_y[net]) for net in PORTS}
    return cell, ports, outer


def tails(layout):
    """The OTA tail units and the diode in one strip, common centroid about the diode, dummy fingers at the ends."""
    cell = layout.create_cell("gbq_tails")
    diode = mos("XTD", DIODE)
    per_ota = sum(1 for name in OTA if re.fullmatch(r"XT\d+", name))
    size = 4 * per_ota + 1
    centre = size // 2
    owner = [None] * size
    pairs = list(range(1, centre + 1))
    # pair distances go out to the ends and back, so each OTA holds a near and a far pair
    sequence = [1, 2, 3, 4, 4, 3, 2, 1] * per_ota
    for distance, ota_index in zip(pairs, sequence):
        owner[centre - distance] = owner[centre + distance] = ota_index

    def unit(net, fingers):
        return {**diode, "d": net, "fingers": fingers, "fw": diode["fw"] * diode["fingers"] // fingers}

    dummy = {**unit("vss", 4), "g": "vss", "fingers": 1}
    units = [(dummy, 1, "bot", False)]
    for k in range(size):
        units.append((unit("itune" if k == centre else f"ns{owner[k]}", 4), 4, "top", False))
    units.append((dummy, 1, "bot", False))
    pen = Pen(cell)
    right, pins = group(pen, 0, units)
    buses = {pin[0]: (pin[1], pin[2], pin[3]) for pin in pins if pin[4] == "bus"}
    for net, (low, high, y) in buses.items():
        pen.rect("met2", low, y - TRACK_W // 2, high, y + TRACK_W // 2)
    for pin in pins:
        if pin[4] == "bar":
            x = pin[1] + 200 if pin[0] == "itune" else (pin[1] + pin[2]) // 2
            draw_pin(pen, pin, x)
            riser(pen, x, pin[3], buses[pin[0]][2])
    fw = units[1][0]["fw"]
    box = (-2000, -fw - 2500, right + 2000, 2500)
    ring(pen, *box, "p")
    return cell, buses, box


def capacitors(layout):
    """C1 and C2 units interleaved in one array inside a ring of dummies, all bottom plates on one vss sheet."""
    cell = layout.create_cell("gbq_caps")
    pen = Pen(cell)
    c1 = [name for name in CORE if name.startswith("XC1U")]
    c2 = [name for name in CORE if name.startswith("XC2U")]
    size = nm(CORE[c1[0]]["w"])
    gap = 3000
    pitch = size + gap
    units = len(c1) + len(c2)

    # the fewest spare units, and an even number of them so that the array stays point symmetric
    rows, cols = min(((r, -(-units // r)) for r in (3, 4, 5, 6)),
                     key=lambda rc: ((rc[0] * rc[1] - units) % 2, rc[0] * rc[1] - units, rc[1] < rc[0]))
    spare_count = rows * cols - units
    if len(c1) % 2 or spare_count % 2:
        raise SystemExit(f"no point-symmetric array for {len(c1)} C1 and {len(c2)} C2 units")

    # C1 in mirrored pairs spread along the left half, spares at the ends of the middle row
    pairs = len(c1) // 2
    half = cols / 2
    c1_places = []
    for k in range(pairs):
        r, c = k % rows, int((k + 0.5) * half / pairs)
        c1_places += [(r, c), (rows - 1 - r, cols - 1 - c)]
    spare = []
    for k in range(spare_count // 2):
        r, c = rows // 2, k
        spare += [(r, c), (rows - 1 - r, cols - 1 - c)]
    if len(set(c1_places + spare)) != len(c1_places) + len(spare):
        raise SystemExit("C1 units and spare units overlap in the capacitor array")
    nets = {}
    for r in range(rows):
        for c in range(cols):
            if (r, c) in spare:
                continue
            nets[(r + 1, c + 1)] = CORE[c1[0]]["nets"][0] if (r, c) in c1_places else CORE[c2[0]]["nets"][0]
    upper, lower = CORE[c1[0]]["nets"][0], CORE[c2[0]]["nets"][0]
    width, height = (cols + 2) * pitch + gap, (rows + 2) * pitch + gap
    pen.rect("met3", 0, 0, width, height)
    headers = {upper: height + 3000, lower: height + 6500}
    reach = {}
    for r in range(rows + 2):
        for c in range(cols + 2):
            x, y = gap + c * pitch, gap + r * pitch
            mim(pen, x, y, size, size)
            net = nets.get((r, c))
            if net is None:
                pen.rect("met4", x + size // 2 - 1000, y - 2000, x + size // 2 + 1000, y + 1000)
                pen.cuts("via3", x + size // 2 - 600, y - 1900, x + size // 2 + 600, y - 1100, 200, 200)
                continue
            j = c if (c % 2 == 0) == (net == upper) else c + 1
            bus = j * pitch + gap // 2
            middle = y + size // 2
            pen.rect("met4", min(bus, x + size - 500), middle - 1000, max(bus, x + 500), middle + 1000)
            low = reach.get(j, (net, middle))[1]
            reach[j] = (net, min(low, middle))
    for j, (net, low) in reach.items():
        bus = j * pitch + gap // 2
        pen.rect("met4", bus - 600, low - 1000, bus + 600, headers[net] + 800)
        pen.cuts("via4", bus - 400, headers[net] - 400, bus + 400, headers[net] + 400, 800, 800)
    for net, y in headers.items():
        xs = [j * pitch + gap // 2 for j, (n, _) in reach.items() if n == net]
        pen.rect("met5", min(xs) - 800, y - 800, max(xs) + 800, y + 800)
    gaps = {net: [j * pitch + gap // 2 for j, (n, _) in reach.items() if n == net] for net in headers}
    return cell, width, headers, gaps


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("biquad_core")
    pen = Pen(top)
    ota_cell, ports, outer = ota(layout)
    tail_cell, tail_buses, tail_box = tails(layout)
    cap_cell, cap_width, headers, cap_gaps = capacitors(layout)

    # central channel lines, left to right
    instances = {k: CORE[f"XOTA{k}"]["nets"] for k in range(1, 5)}
    order = ["vss", "ns1", "ns3", "vin", "vx", "vo", "vref", "itune", "ns2", "ns4", "vdd"]
    widths = {"vss": 2000, "vdd": 2000}
    line_x, x = {}, 0
    for net in order:
        w = widths.get(net, 600)
        line_x[net] = x + w // 2
        x += w + 800
    shift = (x - 800) // 2
    line_x = {net: value - shift for net, value in line_x.items()}
    edge = x // 2 + 1000

    # rows from the bottom: capacitor array, headers, lower OTAs, tails, upper OTAs
    # The array sits flush with the east edge of the OTAs, which leaves the corner west of it free for
    # the top cell's Cmid. The line down to the lower header passes the buses that rise to the upper
    # one, so none may run under its via.
    left_x, right_x = -edge - 1000 + ports["vdd"][0], edge + 1000 - ports["vdd"][0]
    cap_x = right_x + ota_cell.bbox().right - cap_width
    low_net, high_net = sorted(headers, key=headers.get)
    while any(abs(gx + cap_x - line_x[low_net]) < 1600 for gx in cap_gaps[high_net]):
        cap_x -= 1000
    place(top, cap_cell, cap_x, 0)

    # The right OTAs sit higher by the height of the port tracks, so that their stubs and the left ones never meet.
    offset = CHANNEL * len(PORTS) + 400
    lower_y = max(headers.values()) + 3000 - outer[1]
    tail_y = lower_y + offset + outer[3] + 3000 - tail_box[1]
    tail_x = -(tail_box[0] + tail_box[2]) // 2
    upper_y = tail_y + tail_box[3] + 3000 - outer[1]
    rows = {1: (left_x, upper_y, True), 2: (right_x, upper_y + offset, False),
            3: (left_x, lower_y, True), 4: (right_x, lower_y + offset, False)}
    for k, (ox, oy, mirror) in rows.items():
        place(top, ota_cell, ox, oy, mirror)
    place(top, tail_cell, tail_x, tail_y)

    # OTA ports onto the lines
    reach = {net: [] for net in order}
    for k, (ox, oy, mirror) in rows.items():
        nets = instances[k]
        global_net = {"vdd": "vdd", "vss": "vss", "inp": nets[2], "inn": nets[3], "out": nets[4],
                      "ntail": nets[5], "ns": f"ns{k}"}
        for role, (px, py) in ports.items():
            net = global_net[role]
            x_end = (-px + ox) if mirror else (px + ox)
            y = py + oy
            tx = line_x[net]
            pen.rect("met2", min(x_end, tx) - 200, y - 150, max(x_end, tx) + 200, y + 150)
            stack(pen, tx, y, 2, 3)
            reach[net].append(y)

    # tail buses onto the lines, tail ring onto vss
    for net, (low, high, y) in tail_buses.items():
        tx = line_x[net]
        if not low + tail_x <= tx <= high + tail_x:
            raise SystemExit(f"the tail bus {net} does not reach its line")
        stack(pen, tx, y + tail_y, 2, 3)
        reach[net].append(y + tail_y)
    for y in (tail_box[1] + 300, tail_box[3] - 300):
        stack(pen, line_x["vss"], y + tail_y, 1, 3)
        reach["vss"].append(y + tail_y)

    # capacitor headers and the vss sheet
    for net, y in headers.items():
        stack(pen, line_x[net], y, 3, 4)
        pen.square("via4", line_x[net], y, 800)
        pen.square("met4", line_x[net], y, 1200)
        reach[net].append(y)
    reach["vss"].append(1000)

    # lines, straps and labels
    top_y = upper_y + outer[3] + offset
    for net in order:
        w = widths.get(net, 600)
        low, high = min(reach[net]), max(reach[net])
        if net in ("vdd", "vss"):
            high = max(high, top_y)
        pen.rect("met3", line_x[net] - w // 2, low - 300, line_x[net] + w // 2, high + 300)
        if net in ("vdd", "vss", "vin", "vref", "vo", "itune"):
            y = high if net not in ("vdd", "vss") else top_y
            top.shapes(layout.layer(*LABEL_LAYERS["met3"])).insert(db.Text(net, line_x[net], y))

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
