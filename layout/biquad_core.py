# Layout of biquad_core on sky130A, drawn from rectangles with klayout.db
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "capm": (89, 44),
}
LABEL_LAYERS = {"met3": (70, 5), "met4": (71, 5)}

# geometry in nm
SD = 290            # source or drain strip between gates
GAP = 400           # diffusion gap between islands
GROUP_GAP = 1600
PITCH = 1100        # riser columns
TRACK = 500         # channel and bus tracks
TRACK_W = 300
CHANNEL = 1000      # channel track pitch
RISER_W = 400
PAD_Y = 800         # gate pad centre beyond the diffusion edge
HEAD = 240          # gate contact beyond the diffusion edge, 0.235 from p+ diffusion


def nm(value):
    return int(round(float(value) * 200)) * 5


# netlists

def read_cell(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    body = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I).group(0)
    devices = {}
    for line in body.splitlines():
        line = line.split("$")[0].split(";")[0].strip()
        if not line or line[0] in "*." or line[0].upper() != "X":
            continue
        words = line.split()
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0].upper()] = {"nets": plain[:-1], "model": plain[-1], **params}
    return devices


OTA = read_cell("ota_ls")
CORE = read_cell("biquad_core")
DIODE = read_cell("tail_diode")


def mos(name, source=OTA):
    device = source[name]
    drain, gate, src, _ = device["nets"]
    fingers = int(device.get("nf", 1))
    return {"name": name, "d": drain, "g": gate, "s": src, "fingers": fingers,
            "fw": nm(float(device["w"]) / fingers), "l": nm(device["l"]),
            "p": "pfet" in device["model"], "lvt": "lvt" in device["model"]}


# drawing

class Pen:
    """Draws into a cell through an offset and an optional mirror about y = 0."""

    def __init__(self, cell, dx=0, dy=0, flip=False):
        self.cell, self.dx, self.dy, self.flip = cell, dx, dy, flip

    def y(self, y):
        return (-y if self.flip else y) + self.dy

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((self.y(y1), self.y(y2)))
        layout = self.cell.layout()
        self.cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x1 + self.dx, y1, x2 + self.dx, y2))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """An array of square cuts centred in the box."""
        columns = max(1, (x2 - x1 - size) // (size + space) + 1)
        rows = max(1, (y2 - y1 - size) // (size + space) + 1)
        left = (x1 + x2 - columns * size - (columns - 1) * space) // 2
        bottom = (y1 + y2 - rows * size - (rows - 1) * space) // 2
        left, bottom = left // 5 * 5, bottom // 5 * 5
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def square(self, layer, x, y, size):
        half = size // 2
        self.rect(layer, x - half, y - half, x + half, y + half)


def stack(pen, x, y, low, high):
    """Vias from li (0) or a metal (1..4) up to another, with landing pads."""
    cuts = {0: ("mcon", 170, 0, 290), 1: ("via1", 150, 320, 320), 2: ("via2", 200, 380, 500), 3: ("via3", 200, 500, 400)}
    metals = ["li", "met1", "met2", "met3", "met4"]
    for level in range(low, high):
        cut, size, below, above = cuts[level]
        pen.square(cut, x, y, size)
        if below:
            pen.square(metals[level], x, y, below)
        pen.square(metals[level + 1], x, y, above)


# transistor groups

def group(pen, x0, units):
    """Units of fingers in a row, diffusion tops at y = 0, gates contacted on the top or the bottom side.

    Each unit is (device, fingers, side, flip). Neighbours share a strip where the nets allow.
    Returns the right edge and the pins (net, low x, high x, y, kind, data)."""
    strips, gates, spans = [], [], []
    x = x0
    previous = None
    for device, fingers, side, flip in units:
        order = [device["s"], device["d"]]
        if flip:
            order.reverse()
        nets = [order[i % 2] for i in range(fingers + 1)]
        fw, length = device["fw"], device["l"]
        shared = previous and previous[0]["fw"] == fw and previous[0]["lvt"] == device["lvt"] \
            and strips[-1][1] == nets[0]
        if shared:
            start = strips[-1][0]
        else:
            x += GAP if previous else 0
            start = x
            strips.append((x, nets[0], fw))
            x += SD
        for i in range(fingers):
            gates.append((x, x + length, device, side))
            x += length
            strips.append((x, nets[i + 1], fw))
            x += SD
        pen.rect("diff", start, -fw, x, 0)
        spans.append((start, x, device))
        previous = (device, fingers)
    x1 = x
    tallest = max(device["fw"] for _, _, device in spans)

    # bus tracks; the group is widened where its pins need more room than its fingers give
    nets = list(dict.fromkeys(net for _, net, _ in strips))
    gate_nets = list(dict.fromkeys(gate[2]["g"] for gate in gates))
    x = max(x, x0 + 2 * PITCH * (len(nets) + len(gate_nets) + 1))
    track = {net: -400 - TRACK * k for k, net in enumerate(nets)}
    lowest = min(track.values()) - 160

    # strips
    ends = {}
    for left, net, fw in strips:
        centre = left + SD // 2
        count = max(1, (fw - 120 - 170) // 340 + 1)
        first = -fw + (fw - count * 170 - (count - 1) * 170) // 2 // 5 * 5
        for k in range(count):
            pen.rect("licon", centre - 85, first + 340 * k, centre + 85, first + 340 * k + 170)
        top, bottom = first + 340 * (count - 1) + 170, first
        pen.rect("li", centre - 85, bottom - 80, centre + 85, top + 80)
        pen.cuts("mcon", centre - 85, bottom, centre + 85, top, 170, 190)
        pen.rect("met1", centre - 130, min(bottom - 60, track[net] - 160), centre + 130, max(top + 60, track[net] + 160))
        pen.square("via1", centre, track[net], 150)
        low, high = ends.get(net, (centre, centre))
        ends[net] = (min(low, centre), max(high, centre))
    pins = []
    for net, (low, high) in ends.items():
        pen.rect("met2", low - 200, track[net] - TRACK_W // 2, high + 200, track[net] + TRACK_W // 2)
        pins.append((net, x0 + 100, x - 100, track[net], "bus", (low, high)))

    # gates and their bars
    bars = []
    for left, right, device, side in gates:
        fw = device["fw"]
        top = HEAD + 250 if side == "top" else 130
        bottom = HEAD + 250 if side == "bot" else 130
        pen.rect("poly", left, -fw - bottom, right, top)
        edge = 0 if side == "top" else -fw
        sign = 1 if side == "top" else -1
        y1, y2 = sorted((edge + sign * HEAD, edge + sign * (HEAD + 170)))
        pen.cuts("licon", left + 80, y1, right - 80, y2, 170, 170)
        key = (device["g"], side, edge)
        if bars and bars[-1][0] == key:
            bars[-1][2] = right
        else:
            bars.append([key, left, right])
    for (net, side, edge), left, right in bars:
        sign = 1 if side == "top" else -1
        y1, y2 = sorted((edge + sign * HEAD, edge + sign * (HEAD + 170)))
        pen.rect("li", left, y1, right, y2)
        pen.rect("npc", left - 100, min(y1, y2) - 100, right + 100, max(y1, y2) + 100)
        beyond = 0 if side == "top" else min(-tallest, lowest)
        y = beyond + sign * PAD_Y
        pins.append((net, left + 100, right - 100, y, "bar", (y1, y2)))

    # implants
    runs = []
    for start, end, device in spans:
        if device["lvt"] and runs and runs[-1][3] and runs[-1][1] + GAP >= start:
            runs[-1][1], runs[-1][2] = end, max(runs[-1][2], device["fw"])
        else:
            runs.append([start, end, device["fw"], device["lvt"]])
    for start, end, fw, lvt in runs:
        if lvt:
            pen.rect("lvtn", start - 180, -fw - 180, end + 180, 180)
    pen.rect("psdm" if units[0][0]["p"] else "nsdm", x0 - 125, -tallest - 125, x1 + 125, 125)
    return x, pins


def draw_pin(pen, pin, x):
    """Gate pads and stubs up to met3, at the column chosen for them."""
    net, _, _, y, kind, data = pin
    if kind == "bus":
        low, high = data
        pen.rect("met2", min(x, low) - 200, y - TRACK_W // 2, max(x, high) + 200, y + TRACK_W // 2)
        stack(pen, x, y, 2, 3)
    elif kind == "bar":
        y1, y2 = data
        pen.rect("li", x - 85, min(y - 85, y1), x + 85, max(y + 85, y2))
        stack(pen, x, y, 0, 3)
    elif kind == "stub":
        start = data
        pen.rect("met1", start, y - 160, x + 160, y + 160)
        stack(pen, x, y, 1, 3)
    elif kind == "rail":
        low = data
        pen.rect("met1", x - 160, min(low, y), x + 160, max(low, y))
        stack(pen, x, y, 1, 3)


# resistors

def resistors(pen, x0, names):
    """Poly resistors laid along x and stacked downwards from y = 0. The left heads join on met1."""
    devices = [OTA[name] for name in names]
    head = 2080
    pitch = max(nm(device["w"]) for device in devices) + 1000
    length = 2 * head + max(nm(device["l"]) for device in devices)
    pins = []
    for k, device in enumerate(devices):
        width, body = nm(device["w"]), nm(device["l"])
        top = -600 - k * pitch
        bottom = top - width
        pen.rect("poly", x0, bottom, x0 + length, top)
        pen.rect("polyres", x0 + head, bottom, x0 + head + body, top)
        for left in (x0, x0 + head + body):
            licon = (left + 80, left + 80 + 2000) if left == x0 else (left, left + 2000)
            middle = (top + bottom) // 2
            pen.rect("licon", licon[0], middle - 95, licon[1], middle + 95)
            li = (x0, x0 + head + 80) if left == x0 else (left - 80, left + head)
            pen.rect("li", li[0], bottom, li[1], top)
            pen.cuts("mcon", li[0] + 100, bottom + 60, li[1] - 100, top - 60, 170, 190)
            pen.rect("met1", li[0] + 70, bottom + 30, li[1] - 70, top - 30)
        if body < length - 2 * head:
            pen.rect("met1", x0 + head + body, (top + bottom) // 2 - 160, x0 + length - 300, (top + bottom) // 2 + 160)
        net = device["nets"][1]
        pins.append((net, x0 + length + 600, x0 + length + 600 + PITCH * (len(devices) + 1), (top + bottom) // 2,
                     "stub", x0 + length - 300))
    lowest = bottom
    pen.rect("met1", x0 + 500, lowest, x0 + 1500, -600)
    pins.append((devices[0]["nets"][0], x0 + 700, x0 + 1300, PAD_Y, "rail", -700))
    pen.rect("rpm", x0 - 200, lowest - 200, x0 + length + 200, -400)
    pen.rect("npc", x0 - 95, lowest - 95, x0 + length + 95, -505)
    pen.rect("psdm", x0 - 110, lowest - 110, x0 + length + 110, -490)
    right = x0 + length + 600 + PITCH * (len(devices) + 1)
    return right, pins


def units_of(names, source=OTA, side="top"):
    """Units for a group, each oriented to share a strip with the one before it where it can."""
    units, last = [], None
    for name in names:
        device = mos(name, source)
        flip = False
        if device["fingers"] % 2:
            flip = last != device["s"] if last in (device["s"], device["d"]) else True
        units.append((device, device["fingers"], side, flip))
        ends = [device["s"], device["d"]][::-1 if flip else 1]
        last = ends[device["fingers"] % 2]
    return units


def common_centroid_pair(first, second):
    """Two-finger units of two devices in ABBA order, A gates contacted on top and B gates below."""
    a, b = mos(first), mos(second)
    count = a["fingers"] // 2
    order = ("ABBA" * count)[:2 * count]
    return [(a, 2, "top", False) if letter == "A" else (b, 2, "bot", False) for letter in order]


def ring(pen, x1, y1, x2, y2, kind, width=600):
    """A tap ring with li and met1 on it, contacted all round."""
    implant = "psdm" if kind == "p" else "nsdm"
    bands = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    for k, (a, b, c, d) in enumerate(bands):
        pen.rect("tap", a, b, c, d)
        pen.rect("li", a, b, c, d)
        pen.rect("met1", a, b, c, d)
        inner = (a + 150, b + 150, c - 150, d - 150) if k < 2 else (a + 150, b + 300, c - 150, d - 300)
        pen.cuts("licon", *inner, 170, 170)
        pen.cuts("mcon", *inner, 170, 190)
    pen.rect(implant, x1 - 125, y1 - 125, x2 + 125, y1 + width + 125)
    pen.rect(implant, x1 - 125, y2 - width - 125, x2 + 125, y2 + 125)
    pen.rect(implant, x1 - 125, y1 - 125, x1 + width + 125, y2 + 125)
    pen.rect(implant, x2 - width - 125, y1 - 125, x2 + 125, y2 + 125)


def mim(pen, x, y, width, length):
    """One MIM capacitor with its lower left capm corner at (x, y); the top plate on met4."""
    pen.rect("capm", x, y, x + width, y + length)
    pen.rect("met4", x + 100, y + 100, x + width - 100, y + length - 100)
    pen.cuts("via3", x + 500, y + 500, x + width - 500, y + length - 500, 200, 1000)


def columns(pins):
    """A riser position for every pin within its range, at least a pitch apart, earliest deadline first."""
    taken, chosen = [], {}
    for index in sorted(range(len(pins)), key=lambda k: (pins[k][2], pins[k][1])):
        name, low, high = pins[index][:3]
        x = low
        while True:
            clash = [t for t in taken if abs(t - x) < PITCH]
            if not clash:
                break
            x = max(clash) + PITCH
        if x > high:
            raise SystemExit(f"no riser column for {name} between {low} and {high}")
        taken.append(x)
        chosen[index] = x
    return chosen


PORTS = ["vdd", "vss", "inp", "inn", "out", "ntail", "ns"]


def ota(layout):
    """One ota_ls without its tail units: nfet row, routing channel, pfet row in its well, bypass capacitors."""
    cell = layout.create_cell("gbq_ota")
    n_row, p_row = [], []
    placed = {name for name in OTA if re.fullmatch(r"XT\d+", name)}

    # nfet row, channel above it
    pen_n = Pen(cell)
    x = 0
    for units in (units_of(["XKA", "XKB", "XKN", "XKP", "XKC"]), common_centroid_pair("XINA", "XINB"),
                  units_of(["XSN", "XCASN"]), units_of(["XNI1", "XNO1", "XNO2", "XNI2"]), units_of(["XCND"])):
        x, pins = group(pen_n, x, units)
        placed |= {unit[0]["name"] for unit in units}
        n_row += pins
        x += GROUP_GAP
    n_right = x - GROUP_GAP
    n_bottom = cell.bbox().bottom

    # pfet row, mirrored so that its pads face the channel
    names = [n for n in OTA if n.startswith("XR")]
    order = ["XRAI1", "XRBI1", "XRAO1", "XRBO1", "XRBO2", "XRAO2", "XRBI2", "XRAI2"]
    order += [n for n in names if n not in order]
    p_groups = [units_of(["XBA", "XBC", "XBP", "XBN", "XBB"]), units_of(["XMAI1", "XMAO1", "XMAO2", "XMAI2"]),
                units_of(["XSA", "XCASA", "XCASB", "XSB"]), units_of(["XMBI1", "XMBO1", "XMBO2", "XMBI2"]),
                units_of(["XCPD"])]
    placed |= set(order) | {unit[0]["name"] for units in p_groups for unit in units}
    caps = [n for n in OTA if n.startswith("XC") and "cap_mim" in OTA[n]["model"]]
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
    x, pins = resistors(pen_s, x, order)
    p_row += pins
    p_right = x
    p_depth = scratch.bbox().top

    # riser columns over both rows and the two ring taps
    right = max(n_right, p_right)
    ring_pins = [("vdd", 0, right, None, "ring_n", None), ("vss", 0, right, None, "ring_p", None)]
    every = n_row + p_row + ring_pins
    chosen = columns([(pin[0], pin[1], pin[2]) for pin in every])

    # channel tracks: the ports first, then the rest by left edge
    cap_x0 = -3500 - len(caps) * (16000 + 3000)
    cap_pitch = 16000 + 3000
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
    port_x = cap_x0 - 4500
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
    resistors(pen_p, x, order)
    scratch.delete()

    # pfet well and its ring
    well = (-1500, ring_n_y, right + 1500, p_y + p_depth + 1600)
    ring(pen_n, *well, "n")
    pen_n.rect("nwell", well[0] - 400, well[1] - 400, well[2] + 400, well[3] + 400)

    # Bypass caps beside the pfet row, clear of the channel, so that no track passes under another net's plate.
    # A met3 strap drops from each bottom plate and a met4 strap from each top plate to its track.
    for name, x0, top, bottom in cap_nets:
        size = nm(OTA[name]["w"])
        y0 = channel_top + 2500
        pen_n.rect("met3", x0 - 200, y0 - 200, x0 + size + 200, y0 + size + 200)
        mim(pen_n, x0, y0, size, size)
        pen_n.rect("met3", x0 + 1000 - 250, track_y[bottom] - 250, x0 + 1000 + 250, y0)
        stack(pen_n, x0 + 1000, track_y[bottom], 2, 3)
        tab = x0 + size - 1000
        pen_n.rect("met4", tab - 300, track_y[top] - 300, tab + 300, y0 + 1000)
        stack(pen_n, tab, track_y[top], 2, 4)

    # outer ring
    outer = (cap_x0 - 3500, n_bottom - 1500, right + 3500, well[3] + 2000)
    ring(pen_n, *outer, "p")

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
        ty = track_y[net]
        pen_n.rect("met3", x - RISER_W // 2, min(y, ty) - 200, x + RISER_W // 2, max(y, ty) + 200)
        pen_n.square("via2", x, ty, 200)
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
            ty = buses[pin[0]][2]
            pen.rect("met3", x - RISER_W // 2, min(pin[3], ty) - 200, x + RISER_W // 2, max(pin[3], ty) + 200)
            pen.square("via2", x, ty, 200)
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


def place(parent, child, x, y, mirror=False):
    transform = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x, y)
    parent.insert(db.CellInstArray(child.cell_index(), transform))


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
    # The line down to the lower header passes the buses that rise to the upper one, so none may run under its via.
    cap_x = -cap_width // 2
    low_net, high_net = sorted(headers, key=headers.get)
    while any(abs(gx + cap_x - line_x[low_net]) < 1600 for gx in cap_gaps[high_net]):
        cap_x += 1000
    place(top, cap_cell, cap_x, 0)

    # The right OTAs sit higher by the height of the port tracks, so that their stubs and the left ones never meet.
    offset = CHANNEL * len(PORTS) + 400
    lower_y = max(headers.values()) + 3000 - outer[1]
    tail_y = lower_y + offset + outer[3] + 3000 - tail_box[1]
    tail_x = -(tail_box[0] + tail_box[2]) // 2
    upper_y = tail_y + tail_box[3] + 3000 - outer[1]
    left_x, right_x = -edge - 1000 + ports["vdd"][0], edge + 1000 - ports["vdd"][0]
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
