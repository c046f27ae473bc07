import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import floorplan  # noqa: E402
from lib import Box, LayoutError, LineCell, begin_line, design_file, snap, snap_up  # noqa: E402

from cartis import design, inductor  # noqa: E402
from cartis.views import deck  # noqa: E402

NAME = "output_line"
RFOUT_LEAD = 10.0

output_path, drawing = begin_line(NAME)

try:
    amplifier = design.amplifier(design_file())
    line = amplifier.output
    pitch = floorplan.pitch(amplifier)
    taps = floorplan.tap_x(amplifier)
    centres = floorplan.spiral_x(amplifier)
    elements, _ = deck.output_line(line)
except (design.DesignError, floorplan.FloorplanError) as error:
    raise LayoutError(str(error)) from None
cell = LineCell(NAME, drawing, elements)
parts = cell.parts
LEAD = cell.LEAD

# the line is drawn with its spirals above the bus, then mirrored at the x axis so that its taps face the tier-2
# cells above it

# spirals and taps on the bus
spirals = {}
for index, part in enumerate(line.spirals):
    if part is not None:
        spirals[index] = cell.spiral(f"out_l{index}", centres[index])
last = spirals[max(spirals)]
for column in line.taps:
    cell.attach(f"out_{column}", taps[column] - LEAD / 2, taps[column] + LEAD / 2)
line_left = min([spiral["outline"].x1 for spiral in spirals.values()] + [x - LEAD / 2 for x in taps.values()])

# reverse termination left of the line
drops = [cell.reverse("out", line_left - cell.KEEP)]

pads = cell.pads("out", line, taps)
drops += [pad["via"] for pad in pads]
pads_right = max([x + LEAD / 2 for x in taps.values()] + [pad["via"].x2 for pad in pads])

# choke beside the last spiral, mirrored so that its LB end meets the forward end of the bus
try:
    outer = floorplan.outer(parts["choke"].part)
except floorplan.FloorplanError as error:
    cell.fail(f"choke: {error}")
choke_x = snap_up(last["x"] + (last["outer"] + outer) / 2 + floorplan.CLEARANCE)
choke = cell.spiral("choke", choke_x, mirrored=True)
end, vdd = choke["nets"]

# output block under the forward end of the bus, its top plate up to the bus and its bottom plate out to rfout
top_net, rfout = parts["output_block"].nets
if top_net != end:
    cell.fail(f"output_block joins {top_net}, but the choke ends on {end}")
part = parts["output_block"].part
bus_start = max(pin.x1 for spiral in spirals.values() for pin, net in zip(spiral["pins"], spiral["nets"]) if net == end)
block_x = snap(max(bus_start, pads_right + cell.BLOCK_GAP) + cell.MIM_MARGIN)
top, bottom = cell.cap("output_block", block_x,
                       snap(cell.BUS_BOTTOM - cell.PAD_DROP - cell.MIM_MARGIN - part.size["l"]), part)
joint = Box(top.x1, top.y2 - 1.0, min(top.x2, choke["pins"][0].x2), cell.BUS_BOTTOM)
if joint.x2 - joint.x1 < LEAD:
    cell.fail(f"output_block's top plate meets the bus over {joint.x2 - joint.x1:.3f} um, under {LEAD} um")
drawing.rect("TopMetal1", joint)
cell.attach(end, joint.x1, joint.x2)
cell.lead(end, (joint.cx, top.y2), (joint.cx, cell.BUS_Y), joint.x2 - joint.x1)
landing = cell.via_stack("Metal5", "TopMetal1", snap(bottom.x2 + cell.TAB + 1.8), snap(top.cy), 1, 4, 1, 8)
drawing.box("Metal5", bottom.x2 - 0.1, landing["Metal5"].y1, landing["Metal5"].x2, landing["Metal5"].y2)
cell.took("output_block", (top_net, rfout))

# rfout just right of the block, vdd along the bus to the right edge
via = landing["TopMetal1"]
height = min(LEAD, via.y2 - via.y1)
rfout_x = snap(via.x2 + RFOUT_LEAD)
drawing.box("TopMetal1", via.x1, via.cy - height / 2, rfout_x, via.cy + height / 2)
drawing.port("TopMetal1", rfout, Box(rfout_x - cell.PIN, via.cy - height / 2, rfout_x, via.cy + height / 2))
cell.lead(rfout, (via.cx, via.cy), (rfout_x - cell.PIN / 2, via.cy), height)
cell_right = snap(max(choke["outline"].x2, rfout_x) + cell.KEEP)
cell.attach(vdd, cell_right - cell.PIN, cell_right)
drawing.port("TopMetal1", vdd, Box(cell_right - cell.PIN, cell.BUS_BOTTOM, cell_right, cell.BUS_TOP))

# ground rail under the pads, tied to the substrate
rail_top = snap(min([cell.BUS_BOTTOM] + [pad["bottom"].y1 for pad in pads]) - cell.RAIL_GAP)
rail_left = min(via.cx for via in drops)
rail = cell.rail(rail_left, snap(pads_right + 1.0), rail_top, drops)
drawing.port("Metal1", "vss", Box(rail.x1, rail.y1, rail.x1 + cell.RAIL, rail.y2))
if rail.x2 > bottom.x1 - 1.0:
    cell.fail(f"the ground rail ends at x = {rail.x2:.3f} um, on output_block's plate from {bottom.x1:.3f} um")

cell.bus()

# every tap brought out below the line as drawn, above it once mirrored
cell_bottom = snap(rail.y1 - 1.0 - cell.PIN)
for column in line.taps:
    cell.stub(f"out_{column}", taps[column], cell.BUS_BOTTOM, cell_bottom)

cell.check_drawn()

# coupling of neighbouring spirals at this pitch, the choke mirrored
placed = [(spiral["name"], spiral["part"], spiral["x"]) for _, spiral in sorted(spirals.items())]
widest = floorplan.widest(amplifier)
print(f"{NAME}: pitch {pitch:.2f} um, from the widest spiral ({widest[0]} spirals[{widest[1]}], {widest[2]:.2f} um) "
      f"and {floorplan.CLEARANCE:g} um of clearance")
found = floorplan.couplings(placed)
geometry = [tuple(part.size[key] for key in ("w", "s", "d", "nr_r")) for part in (last["part"], choke["part"])]
found.append((last["name"], "choke", inductor.coupling(geometry[0], geometry[1], inductor.Placement(last["x"], 0.0),
                                                       inductor.Placement(choke["x"], 0.0, 180, True))))
for first, second, result in found:
    print(f"{NAME}: {first} and {second}: k = {result.coupling:+.4f}, M = {result.mutual * 1e12:+.2f} pH")

drawing.top.transform(pya.Trans.M0)
cell.mirror_leads()
outline = drawing.top.dbbox()
print(f"{NAME}: {outline.width():.2f} x {outline.height():.2f} um")
cell.write(output_path)
