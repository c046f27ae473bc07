import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import Box, begin, guard_ring  # noqa: E402

NAME, OUTPUT, entry, drawing = begin("spiral_test")
size = entry["l1"]

# the spiral, leads pointing down
spiral = drawing.pcell("inductor2", {"w": f"{size['w']:.3f}u", "s": f"{size['s']:.3f}u", "d": f"{size['d']:.3f}u",
                                     "nr_r": int(size["nr_r"])})
outline = spiral.bbox()
terminals = sorted((box for box in spiral.shapes("TopMetal1") if box.y1 < 0), key=lambda box: box.x1)

# pads below the leads
pads = [drawing.box("TopMetal1", lead.x1, -6.0, lead.x2, lead.y1 + 0.5) for lead in terminals]

# ground ring around the keep-out
inner = Box(outline.x1, -8.0, outline.x2, outline.y2).grown(3.0)
ring = guard_ring(drawing, inner, width=2.0)

# ports: the left lead is the symbol's first pin
drawing.port("Metal1", "vss", Box(ring.x1, ring.y1, ring.x1 + 2.0, ring.y1 + 2.0))
drawing.port("TopMetal1", "p", pads[0])
drawing.port("TopMetal1", "m", pads[1])

drawing.write(OUTPUT)
