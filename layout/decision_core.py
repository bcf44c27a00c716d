# Decision core layout

import os
import re
import sys
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT))
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]

# load KLayout and the kit's PCells
try:
    import klayout.db as db
except ImportError:
    sys.exit(f"{sys.executable} has no klayout module; set PYTHON_EXE to a Python that has one")
try:
    import sg13g2_pycell_lib  # noqa: F401
except ImportError as error:
    sys.exit(f"the SG13G2 PCell library does not load from {KLAYOUT / 'python'} ({error}); check PDK_ROOT")

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["decision_core", "comparator", "timecomp", "ringosc", "biasref"]
PORTS = "inp inn en trim0 trim1 trim2 trim3 trim4 sel0 sel1 tcp tcn ck_int vdd vss".split()

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
NWELL, METAL3_PIN = (31, 0), (30, 2)

TRACK = 0.6          # trunk pitch in a channel
MARGIN = 0.7         # channel edge to row
GAP = 0.3            # between devices in a row
TIE_EVERY = 24.0     # LU.a and LU.b ask for a tie within 20 um
AXIS = 18.0          # mirror axis of the comparator and the time comparators
SUPPLIES = ("vdd", "vss")
CENTRED = SUPPLIES + ("ckc", "strobe", "ibias", "cmp.tail", "cmp.src")
PARTNERS = dict(outp="outn", inp="inn", tcp="tcn",
                **{"cmp.xp": "cmp.xn", "cmp.dip": "cmp.din", "cmp.op1": "cmp.on1", "cmp.op2": "cmp.on2"})
PARTNERS.update({b: a for a, b in PARTNERS.items()})


def partner(net):
    """The net's mirror image about the axis, or the net itself."""
    if net.startswith(("tc.p.", "tc.n.")):
        return "tc." + "np"[net[3] == "n"] + net[4:]
    return PARTNERS.get(net, net)


# read the schematic and flatten it

def read_subcircuits():
    circuits = {}
    for name in CELLS:
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        for match in re.finditer(r"^\.subckt (\S+) (.*?)$(.*?)^\.ends", text, re.M | re.S):
            body = []
            for line in match.group(3).splitlines():
                line = re.split(r"[;$]", line)[0].split()
                if line and line[0][0] in "Xx":
                    body.append(line)
            circuits[match.group(1)] = (match.group(2).split(), body)
    return circuits


def flatten(circuits, cell, prefix, nets, devices):
    ports, body = circuits[cell]
    for line in body:
        name = prefix + line[0][1:]
        params = dict(item.split("=") for item in line[1:] if "=" in item)
        terminals = [item for item in line[1:] if "=" not in item]
        model = terminals.pop()
        mapped = [nets.get(net, prefix + net) for net in terminals]
        if model in circuits:
            flatten(circuits, model, name + ".", dict(zip(circuits[model][0], mapped)), devices)
        elif model != "cparasitic":
            devices[name] = dict(model=model, nets=mapped, **params)


def microns(value):
    return float(value.rstrip("u"))


# device drawing in a row

class Row:
    def __init__(self, kind, items):
        self.kind = kind
        self.items = items
        self.pins = []       # (net, x, y, side, stack)
        self.shapes = []     # (layer, box) in row coordinates
        self.instances = []  # (cell, x, y)
        self.strips = []     # (net, x, y, top) of every source and drain strip
        self.top = 0.0
        self.bottom = -0.7
        self.share_below = False
        self.tie_side = "bottom"
        self.tie_every = TIE_EVERY
        self.matched = []    # nets in the channel above drawn to one trunk length
        self.pitch = TRACK   # of the channel above
        self.tracks = {}     # fixed tracks of the channel above
        self.x = 0.0
        self.mirrored = False  # centred on AXIS with the tracks of its channels mirrored
        self.plates = None     # x range of MIM plates, kept clear of spines


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("decision_core")
        self.variants = {}
        self.devices = {}
        self.placed = {}
        flatten(read_subcircuits(), "decision_core", "", {net: net for net in PORTS}, self.devices)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"the kit's PCell library SG13_dev has no {name}; check PDK_ROOT and KLAYOUT_PATH")
            self.variants[key] = cell
        return self.variants[key]

    def shapes_of(self, cell, layer):
        index = self.layout.layer(*layer)
        return [item.shape().dbox.transformed(item.dtrans()) for item in cell.begin_shapes_rec(index)
                if item.shape().is_box() or item.shape().is_polygon()]

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def mos_piece(row, model, w_finger, length, fingers, terminals, x, layout, sides=None, mirror=False):
    """Place one MOS PCell at x with its gate contact above or below and vias on the strips.

    terminals is (drain, gate, source); strips alternate source and drain from the left.
    sides gives the channel each terminal goes to: "top", "bottom", None for a strip that is
    joined on Metal1 by the caller, or "tie" for a source bridged to the tie on its left.
    """
    sides = dict(dict(gate="top", drain="bottom", source="bottom"), **(sides or {}))
    kind = "pmos" if "pmos" in model else "nmos"
    cell = layout.pcell(kind, w=f"{w_finger * fingers:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
    activ = layout.shapes_of(cell, ACTIV)
    left = min(b.left for b in activ)
    right = max(b.right for b in activ)
    top = max(b.top for b in activ)
    gates = sorted(set(layout.shapes_of(cell, GATPOLY)))
    strips = sorted({(round(b.center().x, 3), round(b.center().y, 3)) for b in layout.shapes_of(cell, METAL1)
                     if b.top <= top + 0.1})
    # a mirrored piece is the PCell flipped about its own vertical axis, placed at the same x
    flip = -1.0 if mirror else 1.0
    origin = x + right if mirror else x - left

    def at(cx):
        return origin + flip * cx

    row.instances.append((cell, origin, 0.0, mirror))
    drain, gate, source = terminals
    below = sides["gate"] == "bottom"

    # strips and their vias, pads reach away from the gate for the Metal1 area
    for index, (sx, sy) in enumerate(strips):
        role = "source" if index % 2 == 0 else "drain"
        net = source if role == "source" else drain
        row.strips.append((net, at(sx), sy, top))
        side = sides[role]
        if side == "tie":
            row.shapes.append((METAL1, db.DBox(row.last_tie, 0.0, at(sx) + 0.08, 0.3)))
        if side not in ("top", "bottom"):
            continue
        low, high = (sy - 0.145, sy + 0.3) if below else (sy - 0.3, sy + 0.145)
        row.shapes.append((METAL1, db.DBox(at(sx) - 0.105, low, at(sx) + 0.105, high)))
        row.pins.append((net, at(sx), sy, side, False))

    # gate bar and contact
    extension = max(0.0, (0.30 - length) / 2)
    bar_left = min(at(gates[0].left), at(gates[-1].right)) - extension
    bar_right = max(at(gates[0].left), at(gates[-1].right)) + extension
    middle = at(gates[len(gates) // 2].center().x)

    def span(a, b):
        return (-b, -a) if below else (top + a, top + b)

    for g in gates:
        low, high = span(0.0, 0.59)
        row.shapes.append((GATPOLY, db.DBox(min(at(g.left), at(g.right)), low, max(at(g.left), at(g.right)), high)))
        centre = at(g.center().x)
        low, high = span(0.36, 0.52)
        row.shapes.append((CONT, db.DBox(centre - 0.08, low, centre + 0.08, high)))
    low, high = span(0.29, 0.59)
    row.shapes.append((GATPOLY, db.DBox(bar_left, low, bar_right, high)))
    low, high = span(0.28, 0.60)
    row.shapes.append((METAL1, db.DBox(min(bar_left, middle - 0.16), low, max(bar_right, middle + 0.16), high)))
    row.pins.append((gate, middle, sum(span(0.44, 0.44)) / 2, sides["gate"], False))
    if below:
        row.bottom = min(row.bottom, -0.9)
    row.top = max(row.top, top if below else top + 0.6)
    return x + right - left


def tie_piece(row, x, layout):
    if row.kind == "p":
        cell = layout.pcell("ntap1", w="1u", l="0.78u")
        width, net = 1.0, "vdd"
    else:
        cell = layout.pcell("ptap1", w="0.78u", l="0.78u")
        width, net = 0.78, "vss"
    row.instances.append((cell, x, 0.0, False))
    row.pins.append((net, x + width / 2, 0.39, row.tie_side, False))
    row.last_tie = x + width / 2
    row.top = max(row.top, 1.1)
    # step by the wider tap, so n and p rows of the same items stay aligned
    return x + 1.0


def build_row(layout, row):
    x = 0.0
    last_tie = None
    first = None
    for item in row.items:
        if last_tie is None or (row.tie_every and x - last_tie > row.tie_every):
            last_tie = x + 0.4
            x = tie_piece(row, x + (0.6 if x else 0.0), layout) + 0.6
        if first is None:
            first = x
        if item[0] == "gap":
            x += item[1]
            continue
        if item[0] == "dummy":
            _, w_finger, length = item[:3]
            rail = "vdd" if row.kind == "p" else "vss"
            model = "sg13_lv_pmos" if row.kind == "p" else "sg13_lv_nmos"
            sides = dict(item[3]) if len(item) > 3 else {}
            mirror = sides.pop("mirror", False)
            x = mos_piece(row, model, w_finger, length, 1, (rail, rail, rail), x, layout, sides, mirror) + GAP
            continue
        name, fingers = item[:2]
        sides = item[2] if len(item) > 2 else {}
        device = layout.devices[name]
        total = int(device.get("ng", 1))
        fingers = fingers or total
        layout.placed[name] = layout.placed.get(name, 0) + fingers
        w_finger = microns(device["w"]) / total
        drain, gate, source, _ = device["nets"]
        sides = dict(sides)
        mirror = sides.pop("mirror", False)
        if sides.pop("swap", False):
            drain, source = source, drain
            sides["drain"], sides["source"] = sides.get("source", "bottom"), sides.get("drain", "bottom")
        x = mos_piece(row, device["model"], w_finger, microns(device["l"]), fingers,
                      (drain, gate, source), x, layout, sides, mirror) + GAP
    row.centre = (first + x - GAP) / 2
    # a mirrored n row keeps the same gap to both taps, which differ in width
    x = tie_piece(row, x + 0.3 + (0.22 if row.mirrored and row.kind == "n" else 0.0), layout)
    row.width = x
    if row.kind == "p":
        row.shapes.append((NWELL, db.DBox(-0.6, min(row.bottom, -0.7), x + 0.6, max(row.top + 0.3, 1.4))))
        row.bottom = min(row.bottom, -0.8)
    row.top += 0.3


def resistor_row(layout, names, segments_each):
    """The reference resistors as straight rppd segments in series, folded with Metal1 jumpers."""
    row = Row("r", [])
    first = layout.devices[names[0]]
    total = sum(microns(layout.devices[name]["l"]) for name in names)
    count = segments_each * len(names)
    length = total / count
    cell = layout.pcell("rppd", w=f"{microns(first['w']):.3f}u", l=f"{length:.3f}u", b="0")
    pitch = 1.5
    for index in range(count):
        x = index * pitch
        row.instances.append((cell, x, 0.0, False))
        layout.placed[names[index // segments_each]] = 1
        if index + 1 < count:
            y0, y1 = (length + 0.13, length + 0.43) if index % 2 == 0 else (-0.43, -0.13)
            row.shapes.append((METAL1, db.DBox(x + 0.02, y0, x + pitch + 0.48, y1)))
    row.pins.append((first["nets"][0], 0.25, -0.28, "bottom", False))
    row.pins.append((layout.devices[names[-1]]["nets"][1], (count - 1) * pitch + 0.25, -0.28, "bottom", False))
    row.top = length + 0.9
    row.bottom = -0.9
    row.width = count * pitch
    return row


def capacitor_row(layout, names, mirrored=()):
    """MIM caps with their plates brought down to landings at y = 0 for the channel below.

    The caps named in mirrored take the bottom-plate landing on the left of the top-plate one.
    """
    row = Row("c", [])
    x = 0.0
    for name in names:
        device = layout.devices[name]
        width, length = microns(device["w"]), microns(device["l"])
        top_net, bottom_net = device["nets"][:2]
        cell = layout.pcell("cmim", w=f"{width:.3f}u", l=f"{length:.3f}u")
        layout.placed[name] = 1
        cap_x, cap_y = x + 1.0, 2.6
        row.instances.append((cell, cap_x, cap_y, False))
        side = -1.0 if name in mirrored else 1.0
        top_x = cap_x + width / 2 - side
        bottom_x = top_x + 2.0 * side

        # top plate down through TopVia1
        row.shapes.append((TOPMETAL1, db.DBox(top_x - 0.82, -0.82, top_x + 0.82, cap_y + 1.2)))
        row.shapes.append((METAL5, db.DBox(top_x - 0.31, -0.31, top_x + 0.31, 0.31)))
        row.shapes.append((TOPVIA1, db.DBox(top_x - 0.21, -0.21, top_x + 0.21, 0.21)))
        row.pins.append((top_net, top_x, 0.0, "bottom", True))

        # bottom plate down on Metal5
        row.shapes.append((METAL5, db.DBox(bottom_x - 0.3, -0.3, bottom_x + 0.3, cap_y)))
        row.pins.append((bottom_net, bottom_x, 0.0, "bottom", True))
        x = cap_x + width + 3.0
    row.centre = (1.0 + x - 3.0) / 2
    row.plates = (1.0, x - 3.0)
    row.top = 2.6 + max(microns(layout.devices[name]["l"]) for name in names) + 0.6
    row.bottom = -1.0
    row.width = x
    return row


# wiring

def via(layout, layer, x, y, size=0.19):
    layout.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(layout, x, y):
    via(layout, VIA2, x, y)
    for layer in (METAL3, METAL4):
        layout.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    via(layout, VIA3, x, y)
    via(layout, VIA4, x, y)


def assign_tracks(spans):
    """Left-edge packing of net spans onto channel tracks."""
    tracks = []
    result = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(tracks):
            if end + 0.8 <= x0:
                tracks[index] = x1
                result[net] = index
                break
        else:
            result[net] = len(tracks)
            tracks.append(x1)
    return result, len(tracks)


def assign_mirrored(spans, far_low, crossed):
    """Packing about AXIS: a net and its partner share a track, one on each side.

    A pair that crosses the axis takes two tracks, farthest from the row, and swaps them at the
    axis. crossed receives each such net's (left, right) tracks.
    """
    def mirror(span):
        return (2 * AXIS - span[1], 2 * AXIS - span[0])

    items = []
    seen = set()
    for net in sorted(spans, key=lambda net: (net not in SUPPLIES, spans[net][0], net)):
        if net in seen:
            continue
        mate = partner(net)
        seen |= {net, mate}
        if mate != net and mate in spans:
            image = mirror(spans[mate])
            x0, x1 = min(spans[net][0], image[0]), max(spans[net][1], image[1])
            if x1 < AXIS - 0.4 or x0 > AXIS + 0.4:
                spans[net], spans[mate] = (x0, x1), mirror((x0, x1))
                items.append([(net, 0), (mate, 0)])
            else:
                # Both cross the axis, so they take neighbouring tracks. An empty track on each
                # side keeps their other neighbours alike.
                spans[net] = spans[mate] = (min(x0, 2 * AXIS - x1), max(x1, 2 * AXIS - x0))
                items.append([(None, 0), (net, 1), (mate, 2), (None, 3)])
            continue
        items.append([(net, 0)])
    crossing = [item for item in items if item[0][0] is None]
    items = [item for item in items if item[0][0] is not None]
    supplies = sum(1 for item in items if item[0][0] in SUPPLIES)
    items = items[:supplies] + crossing + items[supplies:] if far_low else items + crossing

    tracks = []
    result = {}
    for item in items:
        span = spans[item[1][0] if item[0][0] is None else item[0][0]]
        for base in range(len(tracks) + 1):
            if all(base + offset >= len(tracks)
                   or all(b + 0.8 <= span[0] or span[1] + 0.8 <= a for a, b in tracks[base + offset])
                   for net, offset in item if net is None) and \
               all(base + offset >= len(tracks)
                   or all(b + 0.8 <= spans[net][0] or spans[net][1] + 0.8 <= a for a, b in tracks[base + offset])
                   for net, offset in item if net is not None):
                break
        for net, offset in item:
            while len(tracks) <= base + offset:
                tracks.append([])
            tracks[base + offset].append(span if net is None else spans[net])
            if net is not None:
                result[net] = base + offset
        if item[0][0] is None:
            crossed[item[1][0]] = (base + 1, base + 2)
            crossed[item[2][0]] = (base + 2, base + 1)
    while tracks and not any(True for net, track in result.items() if track == len(tracks) - 1):
        tracks.pop()
    return result, len(tracks)


def choose_spines(channel_pins, fixed, block, block_range, plates):
    """Metal4 spines: fixed ones first, partners at mirrored x, others clear of the mirrored block."""
    reach = {}
    for channel, pins in enumerate(channel_pins):
        for net, x in pins:
            low, high, xs = reach.get(net, (channel, channel, []))
            reach[net] = (min(low, channel), max(high, channel), xs + [x])
    spines = {}
    taken = []

    def free(x, low, high):
        return (all(abs(x - other) >= TRACK or high < lo or low > hi for other, lo, hi in taken)
                and all(not (x0 - 0.5 < x < x1 + 0.5 and low < channel < high) for x0, x1, channel in plates))

    for net, xs in fixed.items():
        low, high, _ = reach[net]
        spines[net] = (xs, low, high)
        taken += [(x, low, high) for x in xs]
    for net, (low, high, xs) in sorted(reach.items(), key=lambda item: item[1][0] - item[1][1]):
        if low == high or net in spines:
            continue
        mate = partner(net)
        inside = any(low <= channel <= high for channel in block)
        centre = round(sorted(xs)[len(xs) // 2] / 0.05) * 0.05
        for step in range(2000):
            x = centre + (step + 1) // 2 * TRACK * (1 if step % 2 else -1)
            if mate != net:
                # leave room at the axis for the swap of crossing pairs
                if (x - AXIS) * (centre - AXIS) <= 0 or abs(x - AXIS) < 3 * TRACK:
                    continue
                if free(x, low, high) and free(2 * AXIS - x, *reach[mate][:2]):
                    break
            elif inside and block_range[0] - 0.5 < x < block_range[1] + 0.5:
                continue
            elif free(x, low, high):
                break
        taken.append((x, low, high))
        spines[net] = ([x], low, high)
        if mate != net:
            taken.append((2 * AXIS - x, *reach[mate][:2]))
            spines[mate] = ([2 * AXIS - x], *reach[mate][:2])
    return spines


def draw(layout, rows):
    # channels, one below and one above each row unless a row shares the one below
    count = 0
    for index, row in enumerate(rows):
        if index and row.share_below:
            row.channels = (rows[index - 1].channels[1], count)
            count += 1
        else:
            row.channels = (count, count + 1)
            count += 2
    channel_pins = [[] for _ in range(count)]
    for row in rows:
        for net, x, _, side, _ in row.pins:
            channel_pins[row.channels[side == "top"]].append((net, row.x + x))
    block = {channel for row in rows if row.mirrored for channel in row.channels}
    block_range = (min(row.x for row in rows if row.mirrored), max(row.x + row.width for row in rows if row.mirrored))
    fixed = {"ckc": [AXIS], "strobe": [AXIS - 3 * TRACK, AXIS + 3 * TRACK],
             "osc.mux1_o": [AXIS - 5 * TRACK], "osc.mux2_o": [AXIS + 7 * TRACK], "osc.mux3_o": [AXIS + 5 * TRACK]}
    plates = [(row.x + row.plates[0], row.x + row.plates[1], row.channels[0]) for row in rows if row.plates]
    spines = choose_spines(channel_pins, fixed, block, block_range, plates)

    channels = []
    for channel, pins in enumerate(channel_pins):
        spans = {}
        for net, x in pins:
            x0, x1 = spans.get(net, (x, x))
            spans[net] = (min(x0, x), max(x1, x))
        for net in CENTRED:
            if channel in block and net in spans:
                x0, x1 = spans[net]
                spans[net] = (min(x0, 2 * AXIS - x1), max(x1, 2 * AXIS - x0))
        for net, (xs, low, high) in spines.items():
            if low <= channel <= high and net in spans:
                x0, x1 = spans[net]
                spans[net] = (min([x0] + xs), max([x1] + xs))
        # run the supplies across the whole block, so they shield both halves alike
        for net in SUPPLIES:
            if channel in block and net in spans:
                x0, x1 = spans[net]
                spans[net] = (min(x0, block_range[0]), max(x1, block_range[1]))
        channels.append(spans)

    # Pad the matched nets to their median trunk length, into the free room on their own track.
    # The first stage's node also reaches the enable switch and is left longer.
    for row in rows:
        if not row.matched:
            continue
        spans = channels[row.channels[1]]
        lengths = sorted(spans[net][1] - spans[net][0] for net in row.matched)
        target = lengths[len(lengths) // 2]
        for net in row.matched:
            x0, x1 = spans[net]
            others = [spans[other] for other in row.matched if other != net and row.tracks[other] == row.tracks[net]]
            room_right = min([a for a, b in others if a > x1] + [1e9]) - 1.3
            room_left = max([b for a, b in others if b < x0] + [-1e9]) + 1.3
            x1 = min(max(x1, x0 + target), max(x1, room_right))
            x0 = max(min(x0, x1 - target), min(x0, room_left))
            spans[net] = (x0, x1)
    far_low = {row.channels[0] for row in rows if row.mirrored}
    crossed = [{} for _ in channels]
    channels = [(spans,) + (assign_mirrored(spans, channel in far_low, crossed[channel]) if channel in block
                            else assign_tracks(spans))
                for channel, spans in enumerate(channels)]
    for row in rows:
        if row.tracks:
            spans = channels[row.channels[1]][0]
            channels[row.channels[1]] = (spans, row.tracks, max(row.tracks.values()) + 1)

    # stack rows and channels from the bottom
    y = 0.0
    track_y = [None] * count

    def place_channel(channel, y, pitch=TRACK):
        tracks = channels[channel][2]
        track_y[channel] = [y + MARGIN + k * pitch for k in range(tracks)]
        return y + 2 * MARGIN + max(tracks - 1, 0) * pitch if tracks else y

    for row in rows:
        below, above = row.channels
        if track_y[below] is None:
            y = place_channel(below, y)
        row.y = y - row.bottom
        y = place_channel(above, row.y + row.top, row.pitch)

    # rows
    for row in rows:
        for cell, x, yy, mirror in row.instances:
            flip = db.DTrans.M90 if mirror else db.DTrans.R0
            layout.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(flip, row.x + x, row.y + yy)))
        for layer, box in row.shapes:
            layout.top.shapes(layout.layout.layer(*layer)).insert(box.moved(row.x, row.y))

    def track_at(channel, net, x):
        left, right = crossed[channel].get(net, (channels[channel][1][net],) * 2)
        return track_y[channel][left if x < AXIS else right]

    # stubs from pins to their trunks
    landings = {}
    stubs = []
    for row in rows:
        for net, x, yy, side, stacked in row.pins:
            channel = row.channels[side == "top"]
            trunk = track_at(channel, net, x + row.x)
            x += row.x
            yy += row.y
            if stacked:
                stack(layout, x, yy)
            else:
                via(layout, VIA1, x, yy)
            layout.box(METAL2, x - 0.1, min(trunk, yy) - 0.145, x + 0.1, max(trunk, yy) + 0.145)
            landings.setdefault((channel, net, trunk), []).append((x, trunk))
            stubs.append((x, min(trunk, yy) - 0.145, max(trunk, yy) + 0.145, net))

    # stop on stubs of two nets that would touch
    stubs.sort()
    for index, (x, low, high, net) in enumerate(stubs):
        for other_x, other_low, other_high, other in stubs[index + 1:]:
            if other_x - x >= 0.41:
                break
            if other != net and other_low < high and low < other_high:
                sys.exit(f"stubs of {net} and {other} collide at x = {x:.2f} um")

    # one Via2 for stubs that land closer than the via spacing, bridged on Metal2
    for points in landings.values():
        last = None
        for x, trunk in sorted(points):
            if last is not None and x - last < 0.45:
                layout.box(METAL2, last - 0.1, trunk - 0.145, x + 0.1, trunk + 0.145)
                continue
            via(layout, VIA2, x, trunk)
            last = x

    # trunks
    trunks = {}
    for channel, (spans, tracks, _) in enumerate(channels):
        for net, (x0, x1) in spans.items():
            if net in crossed[channel]:
                continue
            trunk = track_y[channel][tracks[net]]
            layout.box(METAL3, x0 - 0.25, trunk - 0.15, x1 + 0.25, trunk + 0.15)
            trunks.setdefault(net, (x0 - 0.25, trunk))

    # Swap each crossing pair's tracks at the axis, one net over on Metal5 and its partner under
    # on Metal2. The swap keeps clear of the pair's own pins and midway between the spines.
    for channel, pairs in enumerate(crossed):
        for net, (left, right) in pairs.items():
            if left > right:
                continue
            mate = partner(net)
            lower, upper = track_y[channel][left], track_y[channel][right]
            pins = [x for other, x in channel_pins[channel] if other in (net, mate) + SUPPLIES]
            rails = [x for xs, low, high in spines.values() if low <= channel <= high for x in xs if x != AXIS]
            inner = min(abs(x - AXIS) for other, x in channel_pins[channel] if other in (net, mate))
            gaps = [g / 20 for g in range(16, int((inner - 0.55) * 20) + 1)
                    if all(abs(abs(x - AXIS) - g / 20) >= 0.52 for x in pins)
                    and all(abs(abs(x - AXIS) - g / 20) >= 0.58 for x in rails)]
            if not gaps:
                sys.exit(f"no room to swap {net} and {mate} at the axis")
            gap = max(gaps, key=lambda g: min(abs(g - abs(x - AXIS)) for x in rails + [AXIS]))
            x0, x1 = channels[channel][0][net]
            over = min(net, mate)
            for name, (y_left, y_right) in ((net, (lower, upper)), (mate, (upper, lower))):
                layout.box(METAL3, x0 - 0.25, y_left - 0.15, AXIS - gap + 0.25, y_left + 0.15)
                layout.box(METAL3, AXIS + gap - 0.25, y_right - 0.15, x1 + 0.25, y_right + 0.15)
                trunks.setdefault(name, (x0 - 0.25, y_left))
                vias, pad, wire = (VIA3, METAL4, VIA4), 0.2, METAL5
                if name != over:
                    vias, pad, wire = (VIA2,), 0.0, METAL2
                for x, y in ((AXIS - gap, y_left), (AXIS + gap, y_right)):
                    via(layout, vias[0], x, y)
                    if pad:
                        layout.box(vias[1], x - pad, y - pad, x + pad, y + pad)
                        via(layout, vias[2], x, y)
                rise = AXIS + gap if y_right == upper else AXIS - gap
                layout.box(wire, AXIS - gap - 0.15, lower - 0.15, AXIS + gap + 0.15, lower + 0.15)
                layout.box(wire, rise - 0.15, lower - 0.15, rise + 0.15, upper + 0.15)

    # spines
    for net, (xs, low, high) in spines.items():
        for x in xs:
            ys = [track_at(c, net, x) for c in range(low, high + 1) if net in channels[c][1]]
            layout.box(METAL4, x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
            for trunk in ys:
                via(layout, VIA3, x, trunk)

    # port labels
    pin_layer = layout.layout.layer(*METAL3_PIN)
    for port in PORTS:
        x, trunk = trunks[port]
        layout.box(METAL3_PIN, x, trunk - 0.15, x + 0.5, trunk + 0.15)
        layout.top.shapes(pin_layer).insert(db.DText(port, db.DTrans(x + 0.25, trunk)))
    return y


# floorplan

def units(layout, names, per_row, dummies=1):
    """Interleave single-finger units of the named devices so each one's centroid sits mid-array."""
    slots = []
    for name in names:
        count = int(layout.devices[name].get("ng", 1))
        slots += [((k + 0.5) / count, name) for k in range(count)]
    slots.sort()
    length = microns(layout.devices[names[0]]["l"])
    w_finger = microns(layout.devices[names[0]]["w"]) / int(layout.devices[names[0]].get("ng", 1))
    rows = []
    for start in range(0, len(slots), per_row):
        chunk = [(name, 1) for _, name in slots[start:start + per_row]]
        chunk += [("dummy", w_finger, length)] * (per_row - len(chunk))
        edge = [("dummy", w_finger, length)] * dummies
        rows.append(edge + chunk + edge)
    return rows


def mirrored(items, names):
    """The items in reverse order, renamed to their partners and drawn as mirror images."""
    result = []
    for item in reversed(items):
        if item[0] == "gap":
            result.append(item)
            continue
        if item[0] == "dummy":
            result.append(item[:3] + (dict(item[3] if len(item) > 3 else {}, mirror=True),))
            continue
        sides = dict(item[2]) if len(item) > 2 else {}
        result.append((names.get(item[0], item[0]), item[1], dict(sides, mirror=True)))
    return result


def main():
    layout = Layout()
    devices = layout.devices
    print(f"decision core: {len(devices)} devices in the schematic")

    def whole(*names):
        return [(name, None) for name in names]

    # Comparator: every row is a mirror image about AXIS, the right half drawn from the left
    # one with each device renamed to its partner. The pair takes ABBA on the left and BAAB on
    # the right, which keeps both devices' centroids on the axis, with the clocked tail between.
    pair_w, pair_l = 2.0, 0.5
    names = {"cmp.M1": "cmp.M2", "cmp.M2": "cmp.M1", "cmp.M3": "cmp.M4", "cmp.R3": "cmp.R4", "cmp.R1": "cmp.R2",
             "cmp.M5": "cmp.M6", **{f"cmp.B{kind}{k}": f"cmp.B{kind}{k + 1}" for kind in "NP" for k in (1, 3, 5)}}
    half = ([("cmp.MS", 1), ("dummy", pair_w, pair_l)]
            + [("cmp.M1", 1) if c == "A" else ("cmp.M2", 1) for c in "ABBA"] + [("cmp.MT", 1)])
    comparator_pair = half + mirrored(half, names)
    # output buffers run outwards from the latch, three inverters a side
    buffer = dict(gate="bottom", drain="top", source="top")
    half = [("cmp.BN5", None, buffer)] + whole("cmp.BN3") + [("cmp.BN1", None, buffer)] + whole("cmp.M3")
    comparator_n = half + [("gap", 1.8)] + mirrored(half, names)
    half = ([("cmp.BP5", None, buffer)] + whole("cmp.BP3") + [("cmp.BP1", None, buffer)]
            + whole("cmp.R3", "cmp.R1", "cmp.M5"))
    comparator_p = half + [("gap", 1.8)] + mirrored(half, names)

    # time comparators mirror about the strobe driver, with the strobed devices next to it
    names = {f"tc.p.{d}": f"tc.n.{d}"
             for d in "A1 A2 A3 A4 B1 B2 B3 B4 B5 B6 IN IP M1 M2 M3 M4 M5 M6 M7 MT R1 R2".split()}
    driver = dict(gate="bottom", drain="top", source="top")
    half = whole(*[f"tc.p.{d}" for d in ["A3", "A4", "B3", "B4", "IN", "M3", "M4", "M1", "M7", "M2", "B6", "MT"]])
    timecomp_n = half + [(f"osc.MNmuxo{k}", None, driver) for k in "abc"] + mirrored(half, names)
    half = whole(*[f"tc.p.{d}" for d in ["A1", "A2", "B1", "B2", "IP", "M5", "M6", "B5", "R1", "R2"]])
    timecomp_p = (half + [("osc.MPmuxoa", None, driver), ("osc.MPmuxob", None, driver),
                          ("osc.MPmuxoc", None, dict(driver, mirror=True))]
                  + mirrored(half, names))

    # Fold the ring as 0, 6, 1, 5, 2, 4, 3 so every stage drives a neighbour but one and the
    # return to stage 0 is no longer than the rest. Stages 4 to 6 run leftwards and are mirrored.
    sense = {0: "ckcs", 1: "ckfs", 2: "d2", 3: "tap1s", 4: "tap3s", 5: "d5", 6: "ckis"}
    ring_n = [("osc.MN0e", None, dict(gate="bottom", drain="top", source="tie"))]
    ring_p = [("osc.MP0e", None, dict(gate="top", drain=None, source="tie"))]
    for stage in (0, 6, 1, 5, 2, 4, 3):
        tile_n = [(f"osc.MN{stage}a", None, dict(gate="top", drain=None)),
                  (f"osc.MN{stage}s", None, dict(gate="bottom", drain="top", source=None)),
                  ("gap", 0.2),
                  (f"osc.MN{sense[stage]}", None, dict(gate="top"))]
        tile_p = [(f"osc.MP{stage}a", None, dict(gate="bottom", source=None if stage == 0 else "top", drain=None)),
                  (f"osc.MP{stage}s", None, dict(gate="top", source=None)),
                  ("gap", 0.4),
                  (f"osc.MP{sense[stage]}", None, dict(gate="bottom", source="top", drain="top"))]
        if stage in (4, 5, 6):
            tile_n = [item if item[0] == "gap" else (item[0], None, dict(item[2], swap=True)) for item in reversed(tile_n)]
            tile_p = [item if item[0] == "gap" else (item[0], None, dict(item[2], swap=True)) for item in reversed(tile_p)]
        ring_n += tile_n
        ring_p += tile_p

    # Logic: trim, enable and select inverters, ck_int gate, ckc driver under the axis, then the
    # tap2 delay stage and the strobe mux beside the taps. The ck_int gate, the NAND of the
    # edges sensed on ring6 and ring1, sits beside the ckc driver. The delay stage's n devices
    # turn their strips up and the p devices theirs down, so its slow node tap2_b stays in the
    # two middle channels.
    logic = ([f"t{bit}" for bit in range(5)] + ["en", "s0", "s1", "latea", "lateb", "early", "ckio", "cki", "ckga", "ckgb",
             "ckd", "mux2b", "mux2a", "t2o", "dlya", "mux1a", "mux1b", "tap3o", "mux3a", "mux3b"])
    turned = dict(driver, mirror=True)
    sides = dict(N=dict(ckga=driver, ckgb=driver, dlya=turned),
                 P=dict(ckga=driver, ckgb=driver, t2o=driver, dlya=dict(mirror=True)))
    sources = [(name, None, turned) for name in sorted(devices) if re.fullmatch(r"osc\.MNdly\d+", name)]

    def logic_row(kind, names):
        return [(f"osc.M{kind}{name}", None, sides[kind].get(name, {})) for name in names]

    split = logic.index("dlya")
    logic_n = logic_row("N", logic[:split]) + sources + logic_row("N", logic[split:])
    logic_p = logic_row("P", logic) + whole(*[f"osc.MPw{bit}" for bit in range(5)])

    # bias devices, the series stacks in the order of their steps
    def stack(prefix):
        steps = [name for name in devices if re.fullmatch(re.escape(prefix) + r"\d+", name)]
        return sorted(steps, key=lambda name: int(name[len(prefix):]))

    bias_n = whole(*stack("osc.MNbias"), *stack("osc.MNfeed"), "osc.ref.MNvgs", "osc.ref.MNfollow",
                   "osc.ref.MNsense", "osc.ref.MNkick", *stack("cmp.MB"))
    bias_p = whole("osc.MPbias", "osc.ref.MPstart")

    # unit arrays: the reference and its copies at l = 1 um, base and trim DAC at l = 3 um
    mirror_rows = units(layout, ["osc.ref.MPref", "osc.MPcmp", "osc.ref.MPvgs"], 48)
    dac_rows = units(layout, ["osc.MPbase", "osc.MPu4", "osc.MPu3", "osc.MPu2", "osc.MPu1", "osc.MPu0"], 25)

    # Keep the ring, its buffers, the time comparators, the comparator and the latch caps adjacent
    # at the top, so ckc, strobe and the latch nodes stay short. The bias arrays feed only static
    # nets. The mirrored rows take taps at their ends only, so each stays under 40 um.
    # The ring rows face each other across a channel of ring nodes only, with the bias gates and
    # the supplies turned to the outer channels. Their taps sit at the row ends only, to keep the
    # stage pitch uniform, and both rows stay under 40 um for LU.a and LU.b.
    ring = dict(tie_every=None)
    plan = ([("p", items, {}) for items in mirror_rows] + [("p", items, {}) for items in dac_rows]
            + [("p", bias_p, {}), ("n", bias_n, {}),
               ("n", ring_n, dict(ring, matched=[f"osc.ring{k}" for k in range(7)], pitch=2 * TRACK,
                                  tracks={f"osc.ring{k}": 0 if k < 3 else 2 for k in range(7)})),
               ("p", ring_p, dict(ring, share_below=True, tie_side="top")),
               ("n", logic_n, {}), ("p", logic_p, {})]
            + [(kind, items, dict(mirrored=True, tie_every=None)) for kind, items in
               [("n", timecomp_n), ("p", timecomp_p), ("n", comparator_pair), ("n", comparator_n), ("p", comparator_p)]])
    rows = []
    for kind, items, options in plan:
        row = Row(kind, items)
        row.__dict__.update(options)
        build_row(layout, row)
        rows.append(row)
    rows.insert(0, resistor_row(layout, [f"osc.ref.Rref{k}" for k in range(4)], 8))
    # the starving mirror's decoupling cap at the bottom, below the bias arrays
    rows.insert(1, capacitor_row(layout, ["osc.Cnba", "osc.Cnbb"]))
    # Stack the coupling caps on the axis, the second one reversed, so every xp landing sits
    # left of the axis and every xn landing right of it.
    rows.append(capacitor_row(layout, ["cmp.CC1"]))
    rows.append(capacitor_row(layout, ["cmp.CC2"], mirrored=["cmp.CC2"]))
    rows[-1].mirrored = rows[-2].mirrored = True
    # tail-bias cap on top, where no spine passes its landings
    rows.append(capacitor_row(layout, ["cmp.CB"]))
    for row in rows:
        if row.mirrored:
            row.x = AXIS - row.centre
            if row.width > 40.0:
                sys.exit(f"a mirrored row of {row.width:.1f} um has taps only at its ends, over the 40 um LU.b allows")

    # join sources and drains that meet on Metal1 alone
    for row in rows:
        joined = {}
        for net, x, y, top in row.strips:
            joined.setdefault(net, []).append(x)
        for net, xs in joined.items():
            if net.endswith(("_p", "_n", "_e")) and net.startswith("osc.ring") and len(xs) == 2:
                row.shapes.append((METAL1, db.DBox(min(xs) - 0.08, 0.0, max(xs) + 0.08, 0.3)))

    missing = [name for name, device in devices.items()
               if layout.placed.get(name, 0) != (int(device.get("ng", 1)) if "mos" in device["model"] else 1)]
    if missing:
        sys.exit(f"not placed in full: {', '.join(missing)}")

    height = draw(layout, rows)
    width = max(row.width for row in rows)
    print(f"placed {len(devices)} devices in {len(rows)} rows, {width:.1f} x {height:.1f} um")

    output = ROOT / "build/gds/decision_core.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.layout.write(str(output))
    print(f"wrote {output.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
