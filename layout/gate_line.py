import csv
import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import floorplan  # noqa: E402
from lib import LAYERS, NM, Box, LayoutError, begin_line, design_file, nm, snap  # noqa: E402

from cartis import design, inductor, passives  # noqa: E402
from cartis.views import deck  # noqa: E402

NAME = "gate_line"
TOPVIA2 = (133, 0)
PIN_DATATYPE = 2

# rf leads on TopMetal1; the bus runs under the spiral pins, which reach from y = -1 to 1
LEAD = 8.0
BUS_TOP = 1.0
BUS_BOTTOM = BUS_TOP - LEAD
BUS_Y = BUS_TOP - LEAD / 2
TM1_SPACE = 1.64
# parts other than leads and shield stay this far outside a spiral's keep-out octagon
KEEP = 5.0
# resistor ends: a Metal1 landing off the pad, 1 um from the bus edge, its via stack this far from the pad
LAND = 3.0
LAND_LENGTH = 3.5
LAND_VIA = 2.0
PAD_GAP = 4.0
PAD_DROP = 3.0
# Metal5 from a plate's edge to its via stack
TAB = 3.0
PIN = 2.0
RFIN_LEAD = 10.0
BLOCK_GAP = 6.0
MIM_GAP = 1.0

# ground shield: Metal1 strips across the line, slots of the kit's least slit width (Slt.a) and 52% of metal,
# between the global Metal1 bounds of 35 and 60% (M1.j, M1.k); strips hang from a spine above the spirals,
# so no strip closes a loop
STRIP = 3.0
SLOT = 2.8
STRIP_PITCH = STRIP + SLOT
SPINE = 4.0
SHIELD_MARGIN = 2.0
# Metal1 of the shield stays this far from other Metal1 (M1.f asks 0.6 um beside metal wider than 10 um)
SHIELD_SPACE = 1.0

output_path, drawing = begin_line(NAME)
leads = []
drawn = {}


def fail(message):
    raise LayoutError(f"{NAME}: {message}")


try:
    amplifier = design.amplifier(design_file())
    line = amplifier.gate
    pitch = floorplan.pitch(amplifier)
    taps = floorplan.tap_x(amplifier)
    centres = floorplan.spiral_x(amplifier)
    elements, _ = deck.gate_line(line)
except (design.DesignError, floorplan.FloorplanError) as error:
    raise LayoutError(str(error)) from None
parts = {element.name: element for element in elements}


def lead(net, start, end, width, layer="TopMetal1"):
    """A straight lead along x or y, from start to end (um) on its centre line."""
    (x1, y1), (x2, y2) = start, end
    if abs(x2 - x1) > 1e-6 and abs(y2 - y1) > 1e-6:
        fail(f"a lead of {net} runs from {start} to {end}, along neither axis")
    length = abs(x2 - x1) + abs(y2 - y1)
    if length > 1e-6:
        leads.append({"net": net, "layer": layer, "length_um": round(length, 3), "width_um": round(width, 3),
                      "x1_um": round(x1, 3), "y1_um": round(y1, 3), "x2_um": round(x2, 3), "y2_um": round(y2, 3)})


def took(name, nets):
    """Record a drawn element; its nets must be the schematic's."""
    element = parts.get(name)
    if element is None:
        fail(f"drew {name}, which xschem/{NAME}.sch does not hold")
    if tuple(nets) != tuple(element.nets):
        fail(f"{name} drawn on {nets}, but the schematic has {element.nets}")
    drawn[name] = element


def pin_shapes(placed, layer):
    number = LAYERS[layer][0]
    found = []
    shapes = placed.cell.begin_shapes_rec(drawing.layout.layer(number, PIN_DATATYPE))
    while not shapes.at_end():
        box = shapes.shape().bbox().transformed(shapes.trans()).transformed(placed.trans)
        found.append(Box(box.left / NM, box.bottom / NM, box.right / NM, box.top / NM))
        shapes.next()
    return sorted(found, key=lambda box: box.x1)


def via_stack(bottom, top, x, y, cuts=4, top_cuts=2, rows=None, top_rows=None):
    rows = cuts if rows is None else rows
    top_rows = top_cuts if top_rows is None else top_rows
    placed = drawing.via(bottom, top, x, y, cuts, rows, top_cuts, top_rows)
    return {layer: max(placed.shapes(layer), key=lambda box: box.x2 - box.x1) for layer in (bottom, top)}


def topvia2(box):
    """TopVia2 cuts filling box (0.9 um cuts, 1.06 um apart), 0.5 um inside both metals."""
    size, space, inside = 0.9, 1.06, 0.5
    columns = int((box.x2 - box.x1 - 2 * inside + space) // (size + space))
    rows = int((box.y2 - box.y1 - 2 * inside + space) // (size + space))
    if columns < 1 or rows < 1:
        fail(f"no room for TopVia2 in {box}")
    x0 = snap(box.cx - (columns * (size + space) - space) / 2)
    y0 = snap(box.cy - (rows * (size + space) - space) / 2)
    index = drawing.layout.layer(*TOPVIA2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (size + space), y0 + row * (size + space)
            drawing.top.shapes(index).insert(pya.Box(nm(x), nm(y), nm(x + size), nm(y + size)))


# spirals, leads down, pins on the bus

attachments = {}


def attach(net, x1, x2):
    attachments.setdefault(net, []).append(((x1 + x2) / 2, x1, x2))


def spiral(name, x):
    element = parts[name]
    size = element.part.size
    try:
        inductor.check(size["w"], size["s"], size["d"], size["nr_r"])
    except inductor.InductorError as error:
        fail(f"{name}: {error}")
    placed = drawing.pcell("inductor2", {"w": f"{size['w']:.3f}u", "s": f"{size['s']:.3f}u",
                                         "d": f"{size['d']:.3f}u", "nr_r": int(size["nr_r"])}, x, 0.0)
    metal = placed.shapes("TopMetal2")
    outline = placed.bbox()
    for what, drawn_width, expected in (
            ("metal", max(box.x2 for box in metal) - min(box.x1 for box in metal), floorplan.metal(element.part)),
            ("keep-out", outline.x2 - outline.x1, floorplan.outer(element.part))):
        if abs(drawn_width - expected) > 0.011:
            fail(f"{name}: the PCell drew {drawn_width:.3f} um of {what} across, the floorplan takes {expected:.3f} um")
    layer = "TopMetal1" if int(size["nr_r"]) > 1 else "TopMetal2"
    pins = pin_shapes(placed, layer)
    if len(pins) != 2:
        fail(f"{name}: the PCell drew {len(pins)} pins on {layer}, not 2")
    for pin, net in zip(pins, element.nets):
        if layer == "TopMetal2":
            # one turn ends on TopMetal2, taken down to the bus through TopVia2
            drawing.box("TopMetal2", pin.x1, BUS_BOTTOM, pin.x2, pin.y2)
            topvia2(Box(pin.x1, BUS_BOTTOM, pin.x2, pin.y1))
        attach(net, pin.x1, pin.x2)
    took(name, element.nets)
    return {"outline": outline, "pins": pins, "outer": outline.x2 - outline.x1, "x": x}


def cap(name, x, y, part):
    """A cap_cmim with its lower left corner at x, y, as parallel units where it is larger than the kit's
    largest device; returns the top plate's TopMetal1 and the bottom plate's Metal5."""
    columns, rows, unit_width, unit_length = passives.cmim_units(part.size["w"], part.size["l"])
    tops, bottoms = [], []
    for column in range(columns):
        for row in range(rows):
            placed = drawing.pcell("cmim", {"w": f"{unit_width:.3f}u", "l": f"{unit_length:.3f}u"},
                                   snap(x + column * (unit_width + MIM_GAP)), snap(y + row * (unit_length + MIM_GAP)))
            tops.append(placed.shapes("TopMetal1")[0])
            bottoms.append(placed.shapes("Metal5")[0])
    top = Box(min(box.x1 for box in tops), min(box.y1 for box in tops), max(box.x2 for box in tops),
              max(box.y2 for box in tops))
    bottom = Box(min(box.x1 for box in bottoms), min(box.y1 for box in bottoms), max(box.x2 for box in bottoms),
                 max(box.y2 for box in bottoms))
    if len(tops) > 1:
        drawing.rect("TopMetal1", top)
        drawing.rect("Metal5", bottom)
        print(f"{NAME}: {name} drawn as {columns} x {rows} parallel cap_cmim of {unit_width:g} x {unit_length:g} um")
    return top, bottom


def resistor(name, x, edge, direction, far_via=True):
    """A resistor along y centred on x, its near end facing the bus edge at y = edge and its body away from
    the bus in direction (1 up, -1 down). Each end has a Metal1 landing off its pad, with a stack up to
    TopMetal1 on the near end and, where far_via, on the far end."""
    element = parts[name]
    size = element.part.size
    width, length = size["w"], size["l"]
    span = max(LAND, width - 0.04)
    near_pad = edge + direction * (1.0 + LAND_LENGTH)
    body_near = near_pad + direction * 0.13
    body_far = body_near + direction * length
    far_pad = body_far + direction * 0.13
    placed = drawing.pcell(element.part.model, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": 0},
                           snap(x - width / 2), snap(min(body_near, body_far)))
    pads = sorted(placed.shapes("Metal1"), key=lambda box: box.y1 * direction)
    if len(pads) != 2:
        fail(f"{name}: the PCell drew {len(pads)} Metal1 pads, not 2")
    near_box = drawing.box("Metal1", x - span / 2, near_pad, x + span / 2, near_pad - direction * LAND_LENGTH)
    far_box = drawing.box("Metal1", x - span / 2, far_pad, x + span / 2, far_pad + direction * LAND_LENGTH)
    near = via_stack("Metal1", "TopMetal1", x, snap(near_pad - direction * LAND_VIA))
    far = via_stack("Metal1", "TopMetal1", x, snap(far_pad + direction * LAND_VIA)) if far_via else None
    body = placed.bbox()
    outline = Box(min(body.x1, near_box.x1), min(body.y1, near_box.y1, far_box.y1),
                  max(body.x2, near_box.x2), max(body.y2, near_box.y2, far_box.y2))
    return {"near": near, "far": far, "far_landing": far_box, "outline": outline, "nets": element.nets}


def riser(net, x, edge, via):
    """TopMetal1 from the bus edge at y = edge to the far side of a landing's via stack."""
    box = via["TopMetal1"]
    y = box.y1 if box.cy < edge else box.y2
    drawing.box("TopMetal1", x - LEAD / 2, edge, x + LEAD / 2, y)
    attach(net, x - LEAD / 2, x + LEAD / 2)
    lead(net, (x, BUS_Y), (x, box.cy), LEAD)


spirals = {}
for index, part in enumerate(line.spirals):
    if part is not None:
        spirals[index] = spiral(f"gate_l{index}", centres[index])
last = spirals[max(spirals)]

for column in line.taps:
    attach(f"gate_{column}", taps[column] - LEAD / 2, taps[column] + LEAD / 2)
line_left = min([spiral["outline"].x1 for spiral in spirals.values()] + [x - LEAD / 2 for x in taps.values()])

# input block: the bottom plate to the bus through a Metal5 tab, the top plate out to rfin
rfin, start = parts["input_block"].nets
part = parts["input_block"].part
landing = via_stack("Metal5", "TopMetal1", snap(line_left - KEEP - 2.0), BUS_Y, 1, 4, 1, 8)
attach(start, landing["TopMetal1"].x1, landing["TopMetal1"].x2)
block_x = snap(landing["Metal5"].x1 - TAB - 0.6 - part.size["w"])
top, bottom = cap("input_block", block_x, snap(max(BUS_BOTTOM - 2.0, BUS_Y - part.size["l"] / 2)), part)
drawing.box("Metal5", bottom.x2 - 0.1, BUS_BOTTOM, landing["Metal5"].x2, BUS_TOP)
rfin_x = snap(bottom.x1 - RFIN_LEAD)
rfin_low, rfin_high = max(BUS_BOTTOM, top.y1), min(BUS_TOP, top.y2)
drawing.box("TopMetal1", rfin_x, rfin_low, top.x1 + LEAD, rfin_high)
drawing.port("TopMetal1", rfin, Box(rfin_x, rfin_low, rfin_x + PIN, rfin_high))
rfin_y = (rfin_low + rfin_high) / 2
lead(rfin, (rfin_x + PIN / 2, rfin_y), (top.x1, rfin_y), rfin_high - rfin_low)
took("input_block", (rfin, start))
shield_left = snap(bottom.x2 + SHIELD_MARGIN)


def strip_x(target):
    """Centre of the first shield strip at or right of target."""
    step = math.ceil(round((target - shield_left - STRIP / 2) / STRIP_PITCH, 6))
    return shield_left + STRIP / 2 + max(step, 0) * STRIP_PITCH


# pads right of their tap's stub, the bottom plate down to the shield
line_right = max([spiral["outline"].x2 for spiral in spirals.values()] + [x + LEAD / 2 for x in taps.values()])
shield_bottom = BUS_BOTTOM
for index, part in enumerate(line.pads):
    if part is None:
        continue
    name = f"gate_pad{index}"
    net, ground = parts[name].nets
    x = taps[line.taps[index]]
    top, bottom = cap(name, snap(x + LEAD / 2 + PAD_GAP), snap(BUS_BOTTOM - PAD_DROP - 0.6 - part.size["l"]), part)
    height = min(LEAD, top.y2 - top.y1)
    drawing.box("TopMetal1", x, top.cy - height / 2, top.x2, top.cy + height / 2)
    lead(net, (x, top.cy), (top.cx, top.cy), height)
    via = via_stack("Metal1", "Metal5", strip_x(bottom.x2 + 1.5), snap(top.cy), 3)
    drawing.box("Metal5", bottom.x2 - 0.1, top.cy - 1.0, via["Metal5"].x2, top.cy + 1.0)
    took(name, (net, ground))
    shield_bottom = min(shield_bottom, bottom.y1)
    line_right = max(line_right, via["Metal5"].x2)

# termination: R1 under the end node and L1 beside the line where the design holds them, then R2 over the bus
# and its block, with the bias feed hanging from the end node
keep_outs = []
bottoms = []
if "term_l1" in parts:
    try:
        outer = floorplan.outer(parts["term_l1"].part)
    except floorplan.FloorplanError as error:
        fail(f"term_l1: {error}")
    x = max(last["x"] + (last["outer"] + outer) / 2 + floorplan.CLEARANCE,
            line_right + KEEP + (outer + floorplan.KEEP_OUT) / 2)
    l1 = spiral("term_l1", snap(x))
    la, lb = l1["pins"]
    r1_x = snap(la.x2 - LEAD / 2)
    r1 = resistor("term_r1", r1_x, BUS_BOTTOM, -1)
    riser(r1["nets"][0], r1_x, BUS_BOTTOM, r1["near"])
    far = r1["far"]["TopMetal1"]
    band_x = snap(lb.x1 + LEAD / 2)
    band = drawing.box("TopMetal1", far.x1, far.y2 - LEAD, band_x + LEAD / 2, far.y2)
    lead(r1["nets"][1], (r1_x, band.cy), (band_x, band.cy), LEAD)
    drawing.box("TopMetal1", band_x - LEAD / 2, band.y1, band_x + LEAD / 2, BUS_BOTTOM)
    attach(r1["nets"][1], band_x - LEAD / 2, band_x + LEAD / 2)
    lead(r1["nets"][1], (band_x, band.cy), (band_x, BUS_Y), LEAD)
    took("term_r1", r1["nets"])
    keep_outs.append(r1["outline"])
    bottoms += [r1["outline"].y1, band.y1]
    shield_bottom = min(shield_bottom, band.y1)
    half = max(LAND, parts["term_r1"].part.size["w"]) / 2 + max(LAND, parts["feed"].part.size["w"]) / 2
    # the feed's riser stays clear of R1's far lead, which starts under R1
    feed_x = snap(r1_x - max(half + 2.0, LEAD / 2 + 1.05 + TM1_SPACE + 0.5))
    termination_x = l1["outline"].x2 + KEEP
else:
    termination_x = line_right + KEEP
    feed_x = None

r2_x = snap(termination_x + max(LAND, parts["term_r2"].part.size["w"]) / 2)
r2 = resistor("term_r2", r2_x, BUS_TOP, 1)
riser(r2["nets"][0], r2_x, BUS_TOP, r2["near"])
took("term_r2", r2["nets"])

feed_x = r2_x if feed_x is None else feed_x
feed = resistor("feed", feed_x, BUS_BOTTOM, -1, far_via=False)
vg1, node = feed["nets"]
riser(node, feed_x, BUS_BOTTOM, feed["near"])
drawing.port("Metal1", vg1, feed["far_landing"])
took("feed", feed["nets"])
keep_outs.append(feed["outline"])
bottoms.append(feed["outline"].y1)

# R2's block right of it, top plate level with R2's far via
net, ground = parts["term_block"].nets
part = parts["term_block"].part
far = r2["far"]["TopMetal1"]
top, bottom = cap("term_block", snap(max(r2["outline"].x2, far.x2) + BLOCK_GAP), snap(far.y1 - 1.0), part)
height = min(LEAD, top.y2 - far.y1)
drawing.box("TopMetal1", far.x1, far.y1, top.x1 + LEAD, far.y1 + height)
lead(net, (r2_x, far.y1 + height / 2), (top.x1, far.y1 + height / 2), height)
block_via = via_stack("Metal1", "Metal5", snap(bottom.x2 + TAB + 0.8), snap(top.cy))
drawing.box("Metal5", bottom.x2 - 0.1, top.cy - 1.0, block_via["Metal5"].x2, top.cy + 1.0)
took("term_block", (net, ground))

# bus, one piece a net, and the leads along it
pieces = []
for net, points in attachments.items():
    points.sort()
    x1, x2 = min(point[1] for point in points), max(point[2] for point in points)
    drawing.box("TopMetal1", x1, BUS_BOTTOM, x2, BUS_TOP)
    pieces.append((x1, x2, net))
    for (here, *_), (there, *_) in zip(points, points[1:]):
        lead(net, (here, BUS_Y), (there, BUS_Y), LEAD)
pieces.sort()
for (_, end_x, net), (start_x, _, other) in zip(pieces, pieces[1:]):
    if start_x - end_x < TM1_SPACE - 1e-6:
        fail(f"the bus of {net} and of {other} come {start_x - end_x:.3f} um apart, under {TM1_SPACE} um")

# ground shield: strips hang from the spine above the spirals, and a strip over a keep-out ends above it
shield_bottom -= SHIELD_MARGIN
shield_right = termination_x - SHIELD_MARGIN
top_of_spirals = max(spiral["outline"].y2 for spiral in [*spirals.values(), *([l1] if "term_l1" in parts else [])])
spine = Box(shield_left, top_of_spirals + SHIELD_MARGIN, block_via["Metal1"].x2 + 1.0,
            top_of_spirals + SHIELD_MARGIN + SPINE)
spine = drawing.rect("Metal1", spine)
count = int((shield_right - shield_left - STRIP) // STRIP_PITCH) + 1
for index in range(count):
    x = shield_left + index * STRIP_PITCH
    bottom = shield_bottom
    for box in keep_outs:
        if box.x1 - SHIELD_SPACE < x + STRIP and x < box.x2 + SHIELD_SPACE:
            bottom = max(bottom, box.y2 + SHIELD_SPACE)
    drawing.box("Metal1", x, bottom, x + STRIP, spine.y1 + 0.5)

# substrate tie under the spine, and R2's block down to it
tie = Box(spine.x1 + 0.5, spine.cy - 0.4, spine.x2 - 0.5, spine.cy + 0.4)
drawing.rect("Activ", tie)
drawing.rect("pSD", tie.grown(0.03))
for index in range(int((tie.x2 - tie.x1 - 0.3) // 0.36)):
    x = tie.x1 + 0.15 + index * 0.36
    drawing.box("Cont", x, tie.cy - 0.08, x + 0.16, tie.cy + 0.08)
drop = block_via["Metal1"]
drawing.box("Metal1", drop.cx - 1.5, drop.y1, drop.cx + 1.5, spine.y2)
drawing.port("Metal1", "vss", Box(spine.x1, spine.y1, spine.x1 + SPINE, spine.y2))

# taps brought out below the line, where each tier-1 column connects
cell_bottom = snap(min([shield_bottom, *bottoms]) - 1.0)
for column in line.taps:
    x = taps[column]
    net = f"gate_{column}"
    drawing.box("TopMetal1", x - LEAD / 2, cell_bottom, x + LEAD / 2, BUS_BOTTOM)
    drawing.port("TopMetal1", net, Box(x - LEAD / 2, cell_bottom, x + LEAD / 2, cell_bottom + PIN))
    lead(net, (x, BUS_Y), (x, cell_bottom + PIN / 2), LEAD)

undrawn = sorted(set(parts) - set(drawn))
if undrawn:
    fail(f"no drawing for {', '.join(undrawn)} of the schematic")

# coupling of neighbouring spirals at this pitch
placed = [(f"gate_l{index}", line.spirals[index], spirals[index]["x"]) for index in sorted(spirals)]
if "term_l1" in parts:
    placed.append(("term_l1", parts["term_l1"].part, l1["x"]))
widest = floorplan.widest(amplifier)
print(f"{NAME}: pitch {pitch:.2f} um, from the widest spiral ({widest[0]} spirals[{widest[1]}], {widest[2]:.2f} um) "
      f"and {floorplan.CLEARANCE:g} um of clearance")
for first, second, result in floorplan.couplings(placed):
    print(f"{NAME}: {first} and {second}: k = {result.coupling:+.4f}, M = {result.mutual * 1e12:+.2f} pH")

outline = drawing.top.dbbox()
print(f"{NAME}: {outline.width():.2f} x {outline.height():.2f} um")

leads_path = os.path.splitext(output_path)[0] + ".leads.csv"
os.makedirs(os.path.dirname(leads_path) or ".", exist_ok=True)
with open(leads_path + ".part", "w", newline="") as handle:
    writer = csv.DictWriter(handle, fieldnames=("net", "layer", "length_um", "width_um", "x1_um", "y1_um", "x2_um",
                                                "y2_um"))
    writer.writeheader()
    writer.writerows(leads)
os.replace(leads_path + ".part", leads_path)
drawing.write(output_path)
