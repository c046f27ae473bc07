import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import floorplan  # noqa: E402
from lib import Box, LayoutError, LineCell, begin_line, design_file, snap, snap_up  # noqa: E402

from cartis import design  # noqa: E402
from cartis.views import deck  # noqa: E402

NAME = "central_line"
FINGER = 10.0
FINGER_GAP = 4.0

output_path, drawing = begin_line(NAME)

try:
    amplifier = design.amplifier(design_file())
    line = amplifier.central
    pitch = floorplan.pitch(amplifier)
    taps = floorplan.tap_x(amplifier)
    centres = floorplan.spiral_x(amplifier)
    elements, _ = deck.central_line(line)
except (design.DesignError, floorplan.FloorplanError) as error:
    raise LayoutError(str(error)) from None
cell = LineCell(NAME, drawing, elements)
parts = cell.parts
LEAD = cell.LEAD

# spirals and taps on the bus

spirals = {}
for index, part in enumerate(line.spirals):
    if part is not None:
        spirals[index] = cell.spiral(f"central_l{index}", centres[index])
for column in line.taps:
    cell.attach(f"central_{column}", taps[column] - LEAD / 2, taps[column] + LEAD / 2)
line_left = min([spiral["outline"].x1 for spiral in spirals.values()] + [x - LEAD / 2 for x in taps.values()])
line_right = max([spiral["outline"].x2 for spiral in spirals.values()] + [x + LEAD / 2 for x in taps.values()])
left = line_left
drops = []
if line.ends["reverse"] is not None:
    drops.append(cell.reverse("central", line_left - cell.KEEP))
    left = drops[-1].cx

pads = cell.pads("central", line, taps)
drops += [pad["via"] for pad in pads]

# R6 up from the forward end, right of the last spiral
end, vdd = parts["r6"].nets
r6_x = snap_up(line_right + cell.KEEP + cell.half_width("r6"))
r6 = cell.resistor("r6", r6_x, cell.BUS_TOP, 1)
cell.riser(end, r6_x, cell.BUS_TOP, r6["near"])
cell.took("r6", (end, vdd))
far = r6["far"]["TopMetal1"]
right = max(r6["outline"].x2, far.x2)
rail_right = right

# decoupler right of R6, its top plate level with R6's far end and its resistor under it down to the rail
if line.ends["decoupler"] is not None:
    supply, middle = parts["decoupler_c"].nets
    part = parts["decoupler_c"].part
    top, bottom = cell.cap("decoupler_c", snap(right + cell.BLOCK_GAP), snap(far.y1 - 1.0), part)
    height = min(LEAD, top.y2 - far.y1)
    drawing.box("TopMetal1", far.x1, far.y1, top.x1 + LEAD, far.y1 + height)
    cell.lead(supply, (r6_x, far.y1 + height / 2), (top.x1, far.y1 + height / 2), height)
    cell.took("decoupler_c", (supply, middle))
    vdd_pin = Box(top.x2 - cell.PIN, top.cy - cell.PIN / 2, top.x2, top.cy + cell.PIN / 2)

    damping = cell.resistor("decoupler_r", snap(bottom.cx), bottom.y1, -1, near_via=False, far_via=False)
    landing = damping["near_landing"]
    # a row of stacks along the whole landing, because the resistor is wide and short
    columns = int((landing.x2 - landing.x1 - 1.0) // 0.48)
    stack = cell.via_stack("Metal1", "Metal5", snap(landing.cx), snap(landing.cy), columns, 1, 4, 1)
    drawing.box("Metal5", stack["Metal5"].x1, stack["Metal5"].y1, stack["Metal5"].x2, bottom.y1 + 0.1)
    cell.took("decoupler_r", damping["nets"])
    rail_right = damping["far_landing"].x2
else:
    vdd_pin = Box(far.x1, far.y1, far.x2, far.y2)
drawing.port("TopMetal1", vdd, vdd_pin)

# ground rail under the pads, tied to the substrate
rail_top = snap(min([cell.BUS_BOTTOM] + [pad["bottom"].y1 for pad in pads]) - cell.RAIL_GAP)
rail = cell.rail(left, rail_right, rail_top, drops)
drawing.port("Metal1", "vss", Box(rail.x1, rail.y1, rail.x1 + cell.RAIL, rail.y2))
if line.ends["decoupler"] is not None:
    # fingers down to the rail, because Metal1 wider than 30 um both ways needs slits (Slt.c.M1)
    landing = damping["far_landing"]
    count = max(1, int((landing.x2 - landing.x1 + FINGER_GAP) // (FINGER + FINGER_GAP)))
    start = snap(landing.cx - (count * (FINGER + FINGER_GAP) - FINGER_GAP) / 2)
    for index in range(count):
        x = start + index * (FINGER + FINGER_GAP)
        drawing.box("Metal1", x, rail.cy, x + FINGER, landing.y2)

cell.bus()

# every tap brought out below the line for the tier-2 cell and above it, between the spirals, for the tier-1 cell
cell_bottom = snap(rail.y1 - 1.0 - cell.PIN)
cell_top = snap(max(spiral["outline"].y2 for spiral in spirals.values()) + 1.0 + cell.PIN)
for column in line.taps:
    cell.stub(f"central_{column}", taps[column], cell.BUS_BOTTOM, cell_bottom)
    cell.stub(f"central_{column}", taps[column], cell.BUS_TOP, cell_top)

cell.check_drawn()

# coupling of neighbouring spirals at this pitch
placed = [(spiral["name"], spiral["part"], spiral["x"]) for _, spiral in sorted(spirals.items())]
widest = floorplan.widest(amplifier)
print(f"{NAME}: pitch {pitch:.2f} um, from the widest spiral ({widest[0]} spirals[{widest[1]}], {widest[2]:.2f} um) "
      f"and {floorplan.CLEARANCE:g} um of clearance")
for first, second, result in floorplan.couplings(placed):
    print(f"{NAME}: {first} and {second}: k = {result.coupling:+.4f}, M = {result.mutual * 1e12:+.2f} pH")

outline = drawing.top.dbbox()
print(f"{NAME}: {outline.width():.2f} x {outline.height():.2f} um")
cell.write(output_path)
