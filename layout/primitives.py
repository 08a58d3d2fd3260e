# Device primitives for the gasket-biquad layouts on sky130A, drawn from rectangles with klayout.db
import pathlib
import re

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


def mos(name, source):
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

def resistors(pen, x0, names, source):
    """Poly resistors laid along x and stacked downwards from y = 0. The left heads join on met1."""
    devices = [source[name] for name in names]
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


def units_of(names, source, side="top"):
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


def common_centroid_pair(first, second, source):
    """Two-finger units of two devices in ABBA order, A gates contacted on top and B gates below."""
    a, b = mos(first, source), mos(second, source)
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


def place(parent, child, x, y, mirror=False):
    transform = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x, y)
    parent.insert(db.CellInstArray(child.cell_index(), transform))


def interleaved_pair(first, second, source, sides=("top", "bot")):
    """Single fingers of two devices with one source net, in the order A BB AA BB .. A, so that each drain
    strip lies between two fingers of its own device and the shared source strip between A and B."""
    a, b = mos(first, source), mos(second, source)
    left = {"A": a["fingers"] - 1, "B": b["fingers"]}
    letters, turn = ["A"], "B"
    while left["A"] + left["B"]:
        take = min(2, left[turn])
        letters += [turn] * take
        left[turn] -= take
        turn = "A" if turn == "B" else "B"
    units, strip = [], a["d"]
    for letter in letters:
        device, side = (a, sides[0]) if letter == "A" else (b, sides[1])
        flip = strip == device["d"]
        units.append((device, 1, side, flip))
        strip = device["s"] if flip else device["d"]
    return units


def serpentine(pen, x0, name, source, legs):
    """A res_high_po folded into an odd number of legs along x, stacked downwards from y = 0.

    Magic reads each bend as half a square short of the centre line, so the centre line is drawn
    w/2 longer a bend. The heads sit at the top left and the bottom right, each with a rail pin."""
    device = source[name]
    width, length = nm(device["w"]), nm(device["l"])
    head, gap = 2080, 500
    pitch = width + gap
    drawn = length + (legs - 1) * width
    span = (drawn - (legs - 1) * gap) // legs // 5 * 5
    if span < 2 * width + gap:
        raise SystemExit(f"{name}: {legs} legs are too many for l = {device['l']}")
    rest = drawn - (legs - 1) * gap - legs * span
    xl, xr = x0 + head, x0 + head + span
    tops = [-600 - k * pitch for k in range(legs)]
    for k, top in enumerate(tops):
        start = x0 if k == 0 else xl
        end = xr + rest if k == legs - 1 else xr
        pen.rect("poly", start, top - width, end + (head if k == legs - 1 else 0), top)
        pen.rect("polyres", max(start, xl), top - width, end, top)
        if k < legs - 1:
            x = xr - width if k % 2 == 0 else xl
            pen.rect("poly", x, tops[k + 1] - width, x + width, top)
            pen.rect("polyres", x, tops[k + 1] - width, x + width, top)
    right = xr + rest + head
    nets = device["nets"]
    pins = []
    for k, (left, end, net) in enumerate(((x0, xl, nets[0]), (xr + rest, right, nets[1]))):
        top = tops[0] if k == 0 else tops[-1]
        bottom, middle = top - width, top - width // 2
        licon = (left + 80, end) if k == 0 else (left, end - 80)
        pen.rect("licon", licon[0], middle - 95, licon[1], middle + 95)
        pen.rect("li", left, bottom, end, top)
        pen.cuts("mcon", left + 100, bottom + 60, end - 100, top - 60, 170, 190)
        pen.rect("met1", left + 70, bottom + 30, end - 70, top - 30)
        pins.append((net, left + 400, end - 400, PAD_Y, "rail", middle))
    lowest = tops[-1] - width
    pen.rect("rpm", x0 - 200, lowest - 200, right + 200, -400)
    pen.rect("npc", x0 - 95, lowest - 95, right + 95, -505)
    pen.rect("psdm", x0 - 110, lowest - 110, right + 110, -490)
    return right + 200, pins


# rows of units and routing channels

def fingers_of(name, source):
    """The fingers of a device as devices of one finger each."""
    device = mos(name, source)
    return [{**device, "name": f"{name}.{k}", "fingers": 1} for k in range(device["fingers"])]


def turned(devices, share=True):
    """Units for a group from (device, side) pairs. Each is turned to share a strip with the one before it,
    or with share False to start a new island, which keeps short gates of different nets a riser pitch apart."""
    units, last = [], None
    for device, side in devices:
        ends = [device["s"], device["d"]]
        if share:
            flip = last != ends[0] if last in ends else True
        else:
            flip = ends[0] == last
        order = ends[::-1] if flip else ends
        last = order[device["fingers"] % 2]
        units.append((device, device["fingers"], side, flip))
    return units


def array_row(pen, x0, devices, rail):
    """A row of single-finger units in the order given, with a dummy finger at each end.

    Each device is (device, side). A dummy's gate is contacted on the side away from its neighbour's and
    tied to its outer strip on li. The bars of one gate net on one side are joined into one, so that a
    riser can land anywhere along it. Returns the right edge and the pins."""
    def dummy(neighbour):
        device, side = neighbour
        return {**device, "name": "dummy", "d": rail, "s": rail, "g": "dummy"}, "bot" if side == "top" else "top"

    row = [dummy(devices[0])] + list(devices) + [dummy(devices[-1])]
    right, pins = group(pen, x0, turned(row))
    fw = devices[0][0]["fw"]

    # dummy gates onto their outer strips
    ties = sorted((pin for pin in pins if pin[0] == "dummy"), key=lambda pin: pin[1])
    for pin, outward in zip(ties, (-1, 1)):
        left, right_edge = pin[1] - 100, pin[2] + 100
        y1, y2 = pin[5]
        centre = left - SD // 2 if outward < 0 else right_edge + SD // 2
        pen.rect("li", min(centre - 85, left), y1, max(centre + 85, right_edge), y2)
        pen.rect("li", centre - 85, min(-fw // 2, y1), centre + 85, max(-fw // 2, y2))
    pins = [pin for pin in pins if pin[0] != "dummy"]

    # one bar a gate net and side
    bars = {}
    for pin in pins:
        if pin[4] == "bar":
            bars.setdefault((pin[0], pin[3]), []).append(pin)
    joined = [pin for pin in pins if pin[4] != "bar"]
    for (net, y), group_bars in bars.items():
        low, high = min(pin[1] for pin in group_bars), max(pin[2] for pin in group_bars)
        y1, y2 = group_bars[0][5]
        if any(pin[3] == y and pin[0] != net and low < pin[1] < high for pin in pins if pin[4] == "bar"):
            raise SystemExit(f"the {net} gates of a row are split by another net's on the same side")
        pen.rect("li", low - 100, y1, high + 100, y2)
        pen.rect("npc", low - 200, y1 - 100, high + 200, y2 + 100)
        joined.append((net, low, high, y, "bar", (y1, y2)))
    return right, joined


def channel(pen, spans, bottom):
    """met2 tracks above y = bottom for (net, x) riser positions, one a net, packed along x.
    Returns the track heights and the channel's top."""
    xs = {}
    for net, x in spans:
        xs.setdefault(net, []).append(x)
    tracks, taken = {}, {}
    for net in sorted(xs, key=lambda n: min(xs[n])):
        low, high = min(xs[net]), max(xs[net])
        k = 0
        while any(not (end + 1200 < low or high + 1200 < start) for start, end in taken.get(k, [])):
            k += 1
        tracks[net] = k
        taken.setdefault(k, []).append((low, high))
    track_y = {net: bottom + 250 + CHANNEL * k for net, k in tracks.items()}
    for net, y in track_y.items():
        pen.rect("met2", min(xs[net]) - 200, y - TRACK_W // 2, max(xs[net]) + 200, y + TRACK_W // 2)
    return track_y, bottom + CHANNEL * (max(tracks.values(), default=-1) + 1) + 250


def riser(pen, x, y, track):
    """A met3 riser from a pin at height y to a met2 track."""
    pen.rect("met3", x - RISER_W // 2, min(y, track) - 200, x + RISER_W // 2, max(y, track) + 200)
    pen.square("via2", x, track, 200)


def tap_band(pen, x1, y1, x2, y2, kind):
    """A straight tap with li on it, contacted along its length, such as a well tie across an array."""
    pen.rect("tap", x1, y1, x2, y2)
    pen.rect("li", x1, y1, x2, y2)
    pen.cuts("licon", x1 + 150, y1 + 150, x2 - 150, y2 - 150, 170, 170)
    pen.rect("nsdm" if kind == "n" else "psdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
