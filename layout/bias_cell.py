import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import Box, LayoutError, Placed, begin, guard_ring, nm, snap  # noqa: E402

NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
COLUMNS = 3
# vg1 for every M1, then vb2_k for M2 and vb3_k for M3 of column k, each with its mirror and replica
OUTPUTS = ("vg1", *(f"vb2_{k}" for k in range(COLUMNS)), *(f"vb3_{k}" for k in range(COLUMNS)))
MIRRORS = {"mp1": "vn", "mp2": "d2", **{f"mp{port[1:]}": port for port in OUTPUTS}}
REPLICAS = {port: f"mr{port[1:]}" for port in OUTPUTS}
RESISTORS = (("rb", "rppd", "sb", "vss"), ("rs", "rppd", "vn", "vss"), ("rd", "rhigh", "d2", "vn"),
             ("ra", "rppd", "ta", "vss"), ("rcas", "rppd", "vdd", "vcas"))

DUMMIES = 1
GAP = 0.4
GROUP_GAP = 2.0
STUB = 0.26
CUT = 0.19
# 0.29 um between cuts, for arrays of more than three rows and columns
CUT_PITCH = 0.48
TRACK = 0.4
TRACK_SPACE = 0.3
TRACK_START = 1.0
TRUNK = 0.6
TRUNK_SPACE = 0.6
SOURCE_MARGIN = 0.8
RAIL = 2.0
# metal width for each mA of DC current, on every layer from Metal1 to Metal4
UM_PER_MA = 1.0

NAME, OUTPUT, size, drawing = begin("bias_cell")


def check(name):
    entry = size.get(name)
    if not isinstance(entry, dict) or any(key not in entry for key in ("w", "l")):
        raise LayoutError(f"cells.{NAME}.{name} is missing or has no w and l")
    return entry


def finger_of(name):
    entry = check(name)
    fingers = int(entry.get("ng", 1))
    width = entry["w"] / fingers
    if abs(width * 100 - round(width * 100)) > 1e-6 or width < 0.3:
        raise LayoutError(f"{name}: finger width {width:.4f} um must be a multiple of 10 nm and at least 0.3 um")
    return round(width, 2), entry["l"], fingers


def metal(current):
    return current * 1e3 * UM_PER_MA


class Unit:
    """One PCell of a row: its contact strips carry nets, left to right, sources on even strips."""

    def __init__(self, kind, name, width, length, fingers, gate, nets, current=0.0, dummy=False):
        self.kind, self.name, self.width, self.length, self.fingers = kind, name, width, length, fingers
        self.gate, self.nets, self.current, self.dummy = gate, nets, current, dummy

    @property
    def span(self):
        return 0.3 * (self.fingers + 1) + self.fingers * (self.length + 0.08)


def singles(kind, name, gate, source, drain):
    """A device as single-finger units, each with its share of the current."""
    width, length, fingers = finger_of(name)
    current = size[name].get("id", 0.0) / fingers
    return [Unit(kind, name, width, length, 1, gate, [source, drain], current) for _ in range(fingers)]


def whole(kind, name, gate, source, drain):
    width, length, fingers = finger_of(name)
    nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return Unit(kind, name, width, length, fingers, gate, nets)


def dummy(like, rail):
    return Unit(like.kind, "dummy", like.width, like.length, 1, rail, [rail, rail], dummy=True)


def spread(counts):
    """Device names in row order: each device's fingers spread evenly over one half and mirrored into the other,
    and the odd fingers left in the middle."""
    half = sorted(((index + 0.5) / (count // 2), order, name) for order, (name, count) in enumerate(counts.items())
                  for index in range(count // 2))
    left = [name for _, _, name in half]
    middle = [name for name, count in counts.items() if count % 2]
    return left + middle + left[::-1]


def matched(pool, rail):
    """Units of several devices in one common-centroid run, with dummies at both ends."""
    taken = {name: list(units) for name, units in pool.items() if units}
    run = [taken[name].pop() for name in spread({name: len(units) for name, units in taken.items()})]
    return ([dummy(run[0], rail) for _ in range(DUMMIES)] + run
            + [dummy(run[-1], rail) for _ in range(DUMMIES)])


class Row:
    """Units in groups along x, the gate side up when sign is 1, the sources towards the rail."""

    def __init__(self, kind, rail, sign, groups):
        self.kind, self.rail, self.sign, self.groups = kind, rail, sign, groups
        self.x = []
        cursor = 0.0
        for group in groups:
            places = []
            for unit in group:
                places.append(cursor)
                cursor += unit.span + GAP
            self.x.append(places)
            cursor += GROUP_GAP - GAP
        # every row centres its first, matched group on x = 0
        self.move(-(self.x[0][0] + self.x[0][-1] + groups[0][-1].span) / 2)
        self.depth = max(unit.width for group in groups for unit in group)
        self.edge = 0.0
        self.currents = {"gate": {}, "source": {}}
        for group in groups:
            for unit in group:
                if unit.dummy:
                    continue
                self.currents["gate"].setdefault(unit.gate, 0.0)
                for index, net in enumerate(unit.nets):
                    if net != rail:
                        side = "source" if index % 2 == 0 else "gate"
                        self.currents[side][net] = self.currents[side].get(net, 0.0) + unit.current
        self.tracks = {}

    def move(self, dx):
        self.x = [[snap(x + dx) for x in places] for places in self.x]

    def extent(self, side):
        return sum(max(TRACK, metal(current)) + TRACK_SPACE for current in self.currents[side].values())

    def left(self):
        return min(places[0] for places in self.x)

    def right(self):
        return max(places[-1] + group[-1].span for places, group in zip(self.x, self.groups))

    def actives(self):
        found = []
        for group, places in zip(self.groups, self.x):
            for unit, x in zip(group, places):
                y0 = self.edge - unit.width if self.sign > 0 else self.edge
                found.append(Box(x, y0, x + unit.span, y0 + unit.width))
        return found


def band(currents, start, sign):
    """Tracks of a band from start outwards in the direction sign: net to centre, width and current."""
    found = {}
    cursor = start
    for net, current in currents.items():
        width = max(TRACK, metal(current))
        found[net] = [snap(cursor + sign * width / 2), width, current, None, None]
        cursor += sign * (width + TRACK_SPACE)
    return found


def extent_of(found):
    return (min(centre - width / 2 for centre, width, *_ in found.values()),
            max(centre + width / 2 for centre, width, *_ in found.values()))


for name in ("mn1", "mn2", "mn3", "ma1", "ma2", "ma3", "ma4", *MIRRORS, *REPLICAS.values(),
             "ms1", "ms2", "ms3", "mcas", *(resistor for resistor, *_ in RESISTORS)):
    check(name)

# mirror fingers split between the two pmos rows, an odd one to each row in turn
lower_pool, upper_pool = {}, {}
turn = 0
for name, drain in MIRRORS.items():
    units = singles("pmos", name, "vp", "vdd", drain)
    count = len(units) // 2 + (len(units) % 2) * turn
    turn ^= len(units) % 2
    lower_pool[name], upper_pool[name] = units[:count], units[count:]

load = {"ma3": singles("pmos", "ma3", "am", "vdd", "am"), "ma4": singles("pmos", "ma4", "am", "vdd", "vp")}
pair = {"ma1": singles("nmos", "ma1", "vn", "ta", "vp"), "ma2": singles("nmos", "ma2", "d2", "ta", "am")}
core = {"mn1": singles("nmos", "mn1", "vn", "vss", "vn"), "mn2": singles("nmos", "mn2", "vn", "sb", "d2"),
        "mn3": singles("nmos", "mn3", "vn", "sb", "vdd")}
replicas = []
for port, name in REPLICAS.items():
    segment = singles("nmos", name, port, "vss", port)
    if not replicas:
        replicas += [dummy(segment[0], "vss") for _ in range(DUMMIES)]
    replicas += segment + [dummy(segment[-1], "vss") for _ in range(DUMMIES)]

p_upper = Row("pmos", "vdd", 1, [matched(upper_pool, "vdd"), matched(load, "vdd"),
                                 [whole("pmos", "ms1", "vss", "vdd", "st")]])
p_lower = Row("pmos", "vdd", -1, [matched(lower_pool, "vdd")])
n_upper = Row("nmos", "vss", 1, [matched(core, "vss"), matched(pair, "vss"), [whole("nmos", "ms2", "vn", "vss", "st")],
                                 [whole("nmos", "ms3", "st", "vss", "vp")]])
n_lower = Row("nmos", "vss", -1, [replicas, [whole("nmos", "mcas", "vcas", "vss", "vss")]])
rows = (p_upper, p_lower, n_upper, n_lower)

# resistors lie along their longer side
resistor_current = {"rb": sum(size[name].get("id", 0.0) for name in ("mn2", "mn3")),
                    "ra": 2 * size["ma1"].get("id", 0.0)}
resistors = []
for name, kind, first_net, second_net in RESISTORS:
    entry = check(name)
    along = entry["l"] + 1.22 >= entry["w"]
    length, height = (entry["l"] + 1.22, entry["w"] + 0.4) if along else (entry["w"] + 0.4, entry["l"] + 1.22)
    resistors.append({"name": name, "kind": kind, "nets": (first_net, second_net), "along": along,
                      "length": length, "height": height, "current": resistor_current.get(name, 0.0)})

# trunks on Metal4, one for each net found in more than one place, in a channel left of the nmos rows
places, currents = {}, {}
for row in rows:
    for side in ("gate", "source"):
        for net, current in row.currents[side].items():
            places[net] = places.get(net, 0) + 1
            currents[net] = max(currents.get(net, 0.0), current)
for resistor in resistors:
    for net in resistor["nets"]:
        places[net] = places.get(net, 0) + 1
        currents[net] = max(currents.get(net, 0.0), resistor["current"])
for net in ("vdd", "vss"):
    places[net] = places.get(net, 0) + 1
trunk_width = {net: snap(max(TRUNK, metal(currents.get(net, 0.0)))) for net, count in places.items() if count > 1}
channel = sum(trunk_width.values()) + TRUNK_SPACE * (len(trunk_width) - 1)

p_right = max(row.right() for row in (p_upper, p_lower))
shift = p_right - max(row.right() for row in (n_upper, n_lower))
if shift > 0:
    for row in (n_upper, n_lower):
        row.move(shift)
n_left = min(row.left() for row in (n_upper, n_lower))
channel_right = n_left - 1.0
channel_left = channel_right - channel
cell_left = min(min(row.left() for row in rows), channel_left) - 1.0
cell_right = max(row.right() for row in rows) + 1.0
trunk_x = {}
cursor = channel_left
for net, width in trunk_width.items():
    trunk_x[net] = snap(cursor + width / 2)
    cursor += width + TRUNK_SPACE

# rows from the top down: pmos tracks, upper pmos, supply rail, lower pmos, its tracks, then the same for nmos
branch_current = sum(size[name].get("id", 0.0) for name in (*MIRRORS, "ma3", "ma4"))
rail_height = snap(max(RAIL, metal(branch_current) / 3))

p_upper.edge = snap(-TRACK_START - p_upper.extent("gate"))
p_upper.tracks["gate"] = band(p_upper.currents["gate"], p_upper.edge + TRACK_START, 1)
vdd_top = snap(p_upper.edge - p_upper.depth - SOURCE_MARGIN - 0.4)
vdd_box = Box(cell_left, vdd_top - rail_height, cell_right, vdd_top)
p_lower.edge = snap(vdd_box.y1 - SOURCE_MARGIN - 0.4 - p_lower.depth)
p_lower.tracks["gate"] = band(p_lower.currents["gate"], p_lower.edge - TRACK_START, -1)
well_bottom = p_lower.edge - TRACK_START - p_lower.extent("gate")

n_upper.edge = snap(well_bottom - 2.0 - TRACK_START - n_upper.extent("gate"))
n_upper.tracks["gate"] = band(n_upper.currents["gate"], n_upper.edge + TRACK_START, 1)
n_upper.tracks["source"] = band(n_upper.currents["source"], n_upper.edge - n_upper.depth - SOURCE_MARGIN, -1)
vss_top = snap(n_upper.edge - n_upper.depth - SOURCE_MARGIN - n_upper.extent("source") - SOURCE_MARGIN)
vss_box = Box(channel_left - 0.5, vss_top - rail_height, cell_right, vss_top)
n_lower.edge = snap(vss_box.y1 - SOURCE_MARGIN - n_lower.depth)
n_lower.tracks["gate"] = band(n_lower.currents["gate"], n_lower.edge - TRACK_START, -1)
rows_bottom = n_lower.edge - TRACK_START - n_lower.extent("gate")

# resistor shelves left of the channel, their tracks clear of every band that enters the channel;
# a resistor too long for that room goes on a shelf under everything
shelf_right = channel_left - 1.5
busy = [(vss_box.y1, vss_box.y2)] + [extent_of(found) for row in (n_upper, n_lower)
                                     for found in row.tracks.values() if found]
shelves = []
for resistor in resistors:
    roomy = resistor["length"] <= shelf_right - cell_left
    fits = [shelf for shelf in shelves if shelf["beside"] == roomy
            and shelf["used"] + resistor["length"] <= (shelf_right if roomy else cell_right) - cell_left]
    if not fits:
        shelves.append({"beside": roomy, "items": [], "used": 0.0, "height": 0.0})
        fits = shelves[-1:]
    fits[0]["items"].append(resistor)
    fits[0]["used"] += resistor["length"] + GROUP_GAP
    fits[0]["height"] = max(fits[0]["height"], resistor["height"])
shelves.sort(key=lambda shelf: not shelf["beside"])

top = well_bottom - 1.0
below = False
for shelf in shelves:
    nets = {}
    for resistor in shelf["items"]:
        for net in resistor["nets"]:
            nets[net] = max(nets.get(net, 0.0), resistor["current"])
    height = sum(max(TRACK, metal(current)) + TRACK_SPACE for current in nets.values())
    if not shelf["beside"] and not below:
        top = min(top, rows_bottom - 1.0)
        below = True
    moved = True
    while moved:
        moved = False
        for y1, y2 in busy:
            if top - height < y2 + 0.5 and top > y1 - 0.5:
                top, moved = y1 - 0.5, True
    shelf["tracks"] = band(nets, top, -1)
    shelf["bottom"] = snap(top - height - TRACK_START - shelf["height"])
    top = shelf["bottom"] - 1.0


# drawing helpers
def layer_box(layer, box):
    drawing.top.shapes(drawing.layout.layer(*layer)).insert(
        pya.Box(nm(snap(box.x1)), nm(snap(box.y1)), nm(snap(box.x2)), nm(snap(box.y2))))


def cuts(layer, box):
    """Cuts filling box, 0.05 um inside it."""
    inner = box.grown(-0.05)
    columns = max(1, int((inner.x2 - inner.x1 - CUT) // CUT_PITCH) + 1)
    lines = max(1, int((inner.y2 - inner.y1 - CUT) // CUT_PITCH) + 1)
    x0 = snap(box.cx - ((columns - 1) * CUT_PITCH + CUT) / 2)
    y0 = snap(box.cy - ((lines - 1) * CUT_PITCH + CUT) / 2)
    for column in range(columns):
        for line in range(lines):
            x, y = x0 + column * CUT_PITCH, y0 + line * CUT_PITCH
            if layer == "Via3":
                layer_box(VIA3, Box(x, y, x + CUT, y + CUT))
            else:
                drawing.box(layer, x, y, x + CUT, y + CUT)


def vertical(layer, x, y1, y2, width=STUB):
    return drawing.box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def reach(track, x1, x2):
    """Widen the x range that a track must cover."""
    track[3] = x1 if track[3] is None else min(track[3], x1)
    track[4] = x2 if track[4] is None else max(track[4], x2)


def stub(track, x, y_from, sign):
    """Metal2 from y_from to a track, with a Via2 on it; sign is the direction of travel."""
    centre = track[0]
    vertical("Metal2", x, y_from, centre + sign * 0.145)
    drawing.box("Via2", x - CUT / 2, centre - CUT / 2, x + CUT / 2, centre + CUT / 2)
    reach(track, x - STUB / 2, x + STUB / 2)


def draw_row(row):
    sign, edge = row.sign, row.edge
    rail = vdd_box if row.rail == "vdd" else vss_box
    rail_edge = rail.y2 if sign > 0 else rail.y1
    gate_tracks, source_tracks = row.tracks.get("gate", {}), row.tracks.get("source", {})

    def band_of(a, b):
        return Box(0, edge + sign * a, 0, edge + sign * b)

    for group, places in zip(row.groups, row.x):
        devices = []
        for unit, x in zip(group, places):
            y0 = edge - unit.width if sign > 0 else edge
            cell = drawing.pcell(unit.kind, {"model": f"sg13_lv_{unit.kind}", "w": f"{unit.width * unit.fingers:.3f}u",
                                             "l": f"{unit.length:.3f}u", "ng": unit.fingers}, x, y0)
            active = max(cell.shapes("Activ"), key=lambda box: (box.x2 - box.x1) * (box.y2 - box.y1))
            strips = []
            for box in sorted(cell.shapes("Metal1"), key=lambda box: box.x1):
                if box.y2 - box.y1 >= unit.width - 1e-6 and (not strips or abs(box.x1 - strips[-1].x1) > 1e-6):
                    strips.append(box)
            polys = sorted(cell.shapes("GatPoly"), key=lambda box: box.x1)
            if len(strips) != unit.fingers + 1:
                raise LayoutError(f"{unit.name}: the PCell drew {len(strips)} contact strips for {unit.fingers} "
                                  f"fingers")
            devices.append((unit, active, strips, polys))

        # neighbours on one gate net share a strap
        runs = []
        for device in devices:
            unit = device[0]
            if runs and runs[-1][0][0].gate == unit.gate and runs[-1][0][0].dummy == unit.dummy:
                runs[-1].append(device)
            else:
                runs.append([device])
        for run in runs:
            first, last = run[0], run[-1]
            left, right = first[3][0].x1, last[3][-1].x2
            if right - left < 0.36:
                middle = (left + right) / 2
                left, right = middle - 0.18, middle + 0.18
            poly = band_of(0.18, 0.54)
            drawing.box("GatPoly", left, poly.y1, right, poly.y2)
            count = max(1, int((right - left - 0.14 + 0.2) // 0.36))
            start = snap((left + right) / 2 - (count * 0.36 - 0.2) / 2)
            contact = band_of(0.28, 0.44)
            for index in range(count):
                drawing.box("Cont", start + index * 0.36, contact.y1, start + index * 0.36 + 0.16, contact.y2)
            strap = band_of(0.23, 0.49)
            tap_x = first[2][0].cx
            drawing.box("Metal1", min(left, tap_x - 0.15), strap.y1, right, strap.y2)
            if first[0].dummy:
                # gate, drain and source of a dummy all on the rail
                drawing.box("Metal1", first[1].x1, strap.y2 if sign > 0 else strap.y1, last[1].x2,
                            rail_edge - sign * 0.1)
                continue
            via_y = edge + sign * 0.36
            drawing.box("Via1", tap_x - CUT / 2, via_y - CUT / 2, tap_x + CUT / 2, via_y + CUT / 2)
            stub(gate_tracks[first[0].gate], tap_x, via_y - sign * 0.15, sign)

        # rail nets run to the rail on Metal1, the others to their tracks on Metal2
        for unit, active, strips, _ in devices:
            if unit.dummy:
                continue
            gate_edge = active.y2 if sign > 0 else active.y1
            far_edge = active.y1 if sign > 0 else active.y2
            short = active.y2 - active.y1 < 0.4
            half = 0.16 if short else 0.125
            for index, (strip, net) in enumerate(zip(strips, unit.nets)):
                if net == row.rail:
                    drawing.box("Metal1", strip.x1, far_edge, strip.x2, rail_edge - sign * 0.1)
                elif index % 2 == 0:
                    # a source column ends short of the gate stub over the same strip
                    end = gate_edge if short else gate_edge - sign * 0.35
                    column = drawing.box("Metal1", strip.cx - half, far_edge, strip.cx + half, end)
                    drawing.via1_column(column)
                    vertical("Metal2", strip.cx, column.y1, column.y2)
                    stub(source_tracks[net], strip.cx, end, -sign)
                else:
                    column = drawing.box("Metal1", strip.cx - half, far_edge, strip.cx + half, gate_edge)
                    drawing.via1_column(column)
                    stub(gate_tracks[net], strip.cx, far_edge, sign)

    if row.kind == "pmos":
        actives = row.actives()
        drawing.box("pSD", min(box.x1 for box in actives) - 0.18, min(box.y1 for box in actives) - 0.3,
                    max(box.x2 for box in actives) + 0.18, max(box.y2 for box in actives) + 0.3)


for row in rows:
    draw_row(row)

# resistors with their ends on Metal2 up to the shelf's tracks
pads = {}
for shelf in shelves:
    x = cell_left
    bottom = shelf["bottom"]
    for resistor in shelf["items"]:
        name, along = resistor["name"], resistor["along"]
        entry = check(name)
        params = {"w": f"{entry['w']:.3f}u", "l": f"{entry['l']:.3f}u", "b": 0}
        cell = drawing.layout.create_cell(resistor["kind"], "SG13_dev", params)
        rotation = 1 if along else 0
        outline = cell.bbox().transformed(pya.Trans(rotation, False, 0, 0))
        trans = pya.Trans(rotation, False, nm(snap(x)) - outline.left, nm(snap(bottom)) - outline.bottom)
        drawing.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        device = Placed(drawing, cell, trans)
        ends = sorted(device.shapes("Metal1"), key=lambda box: (box.x1, box.y1))
        ends = [ends[0], ends[-1]]
        pads[name] = ends
        width = max(STUB, metal(resistor["current"]))
        for index, (pad, net) in enumerate(zip(ends, resistor["nets"])):
            track = shelf["tracks"][net]
            top_y = track[0] + track[1] / 2
            if along:
                drawing.via1_column(pad)
                riser = vertical("Metal2", pad.cx, pad.y1, top_y, width)
            else:
                # the lower end rises past the body at its left, the upper end at its right
                wide = max(width, 1.5)
                if 2 * wide + 0.5 > pad.x2 - pad.x1:
                    raise LayoutError(f"{name} is {entry['w']:g} um wide, too narrow for its two rising ends")
                x_at = pad.x1 + wide / 2 if index == 0 else pad.x2 - wide / 2
                riser = vertical("Metal2", x_at, pad.y1, top_y, wide)
                drawing.via1_row(Box(riser.x1, pad.y1, riser.x2, pad.y2))
            cuts("Via2", Box(riser.x1, track[0] - track[1] / 2, riser.x2, top_y))
            reach(track, riser.x1, riser.x2)
        x = device.bbox().x2 + GROUP_GAP

# tracks on Metal3, run on to their trunk
landings = {}
all_tracks = [(net, track) for row in rows for found in row.tracks.values() for net, track in found.items()]
all_tracks += [(net, track) for shelf in shelves for net, track in shelf["tracks"].items()]
for net, track in all_tracks:
    centre, width, _, low, high = track
    if net in trunk_x:
        reach(track, trunk_x[net] - trunk_width[net] / 2, trunk_x[net] + trunk_width[net] / 2)
        low, high = track[3], track[4]
    box = drawing.box("Metal3", low - 0.1, centre - width / 2, high + 0.1, centre + width / 2)
    if net in trunk_x:
        landings.setdefault(net, []).append(box)

# supply and ground rails on Metal1 to Metal3, over the well tie and the substrate tie
for net, rail in (("vdd", vdd_box), ("vss", vss_box)):
    for layer in ("Metal1", "Metal2", "Metal3"):
        drawing.rect(layer, rail)
    for index, layer in enumerate(("Via1", "Via2")):
        count = int((rail.x2 - rail.x1 - 1.0) // (2 * CUT_PITCH))
        for n in range(count):
            x = rail.x1 + 0.5 + (2 * n + index) * CUT_PITCH
            for y in (rail.y1 + 0.2, rail.y2 - 0.2 - CUT):
                drawing.box(layer, x, y, x + CUT, y + CUT)
    tie = Box(rail.x1 + 0.5, rail.cy - 0.25, rail.x2 - 0.5, rail.cy + 0.25)
    drawing.rect("Activ", tie)
    if net == "vss":
        drawing.rect("pSD", tie.grown(0.1))
    for n in range(int((tie.x2 - tie.x1 - 0.2) // 0.36)):
        x = tie.x1 + 0.12 + n * 0.36
        drawing.box("Cont", x, tie.cy - 0.08, x + 0.16, tie.cy + 0.08)
    landings.setdefault(net, []).append(rail)

for net, found in landings.items():
    x, width = trunk_x[net], trunk_width[net]
    layer_box(METAL4, Box(x - width / 2, min(box.y1 for box in found), x + width / 2, max(box.y2 for box in found)))
    for box in found:
        cuts("Via3", Box(x - width / 2, box.y1, x + width / 2, box.y2))

# one well over both pmos rows and the supply rail
actives = p_upper.actives() + p_lower.actives()
layer_box(NWELL, Box(min(min(box.x1 for box in actives) - 1.0, vdd_box.x1 - 0.5), min(box.y1 for box in actives) - 1.0,
                     max(max(box.x2 for box in actives) + 1.0, vdd_box.x2 + 0.5), max(box.y2 for box in actives) + 1.0))

# guard ring around all, with the ground rail run out to it
outline = drawing.top.bbox()
inner = Box(outline.left / 1000, outline.bottom / 1000, outline.right / 1000, outline.top / 1000).grown(2.0)
ring = guard_ring(drawing, inner)
drawing.box("Metal1", vss_box.x2, vss_box.y1, inner.x2 + 0.1, vss_box.y2)

# ports
drawing.port("Metal1", "vss", Box(ring.x1, ring.y1, ring.x1 + 0.8, ring.y1 + 0.8))
drawing.port("Metal1", "vdd", Box(vdd_box.x1, vdd_box.y1, vdd_box.x1 + 1.0, vdd_box.y2))
for port in OUTPUTS:
    centre, width, _, low, high = n_lower.tracks["gate"][port]
    drawing.label("Metal3", port, high - 0.2, centre)
drawing.port("Metal1", "vcas", pads["rcas"][1])

drawing.write(OUTPUT)
