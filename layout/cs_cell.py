import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import Box, begin, guard_ring, mim, mos, resistor, substrate_tie  # noqa: E402

MODEL = "sg13_lv_nmos"

NAME, OUTPUT, size, drawing = begin("cs_cell")

# common-source device and its cascode, stacked
m3 = mos(drawing, 0.0, 0.0, MODEL, size["m3"]["w"], size["m3"]["l"], size["m3"]["ng"])
top3 = m3["gate"].y1 - 0.23
mc = mos(drawing, 0.0, top3 + 1.55, MODEL, size["mc"]["w"], size["mc"]["l"], size["mc"]["ng"])
joint = Box(max(m3["drain"].x1, mc["source"].x1), mc["source"].y1, min(m3["drain"].x2, mc["source"].x2), m3["drain"].y2)
drawing.via1_row(Box(joint.x1, mc["source"].y1, joint.x2, mc["source"].y2))
stack = Box(min(m3["bbox"].x1, mc["bbox"].x1), m3["bbox"].y1, max(m3["bbox"].x2, mc["bbox"].x2), mc["bbox"].y2)

# cascode gate decoupling above the stack, top plate on the right
decap = mim(drawing, stack.cx - size["cd"]["w"] / 2, stack.y2 + 3.0, size["cd"]["w"], size["cd"]["l"])
riser_x = max(decap["top"].cx, stack.x2 + 1.0)
drawing.box("Metal1", mc["gate"].x2 - 0.1, mc["gate"].y1, riser_x + 0.15, mc["gate"].y2)
drawing.box("Metal1", riser_x - 0.15, mc["gate"].y1, riser_x + 0.15, decap["top"].cy + 0.15)

# a stack wider than the decap puts the riser right of the top plate's via, so it jogs back
drawing.box("Metal1", decap["top"].cx, decap["top"].cy - 0.15, riser_x + 0.15, decap["top"].cy + 0.15)

# cascode gate feed right of the riser, lower pad on the gate
feed_c = resistor(drawing, "rppd", riser_x + 2.5, mc["gate"].cy + 0.28, size["rc"]["w"], size["rc"]["l"])
drawing.box("Metal1", riser_x - 0.15, mc["gate"].y1, feed_c["minus"].x2, mc["gate"].y2)

# DC block to the right, bottom plate towards M3's gate
gate_y = m3["gate"].cy
block_x = max(stack.x2 + 6.0, feed_c["bbox"].x2 + 5.0, decap["bbox"].x2 + 5.0)
block = mim(drawing, block_x, gate_y - size["cb"]["l"] / 2, size["cb"]["w"], size["cb"]["l"])
drawing.box("Metal1", m3["gate"].x2 - 0.1, m3["gate"].y1, block["bottom"].x1 + 0.2, m3["gate"].y2)

# M3 bias feed to the left
feed = resistor(drawing, "rhigh", stack.x1 - 4.0, gate_y - size["rb"]["l"] - 0.3, size["rb"]["w"], size["rb"]["l"])
drawing.box("Metal1", feed["plus"].x1, m3["gate"].y1, m3["gate"].x1 + 0.1, m3["gate"].y2)
drawing.box("Metal1", feed["plus"].x1, feed["plus"].y1, feed["plus"].x2, m3["gate"].y2)

# guard ring; the source bar and the decap's bottom plate tie to it
content = [stack, decap["bbox"], feed_c["bbox"], block["bbox"], feed["bbox"]]
inner = Box(min(b.x1 for b in content), min(b.y1 for b in content), max(b.x2 for b in content), max(b.y2 for b in content)).grown(1.5)
ring = guard_ring(drawing, inner)
drawing.box("Metal1", m3["source"].x1, inner.y1 - 0.1, m3["source"].x2, m3["source"].y2)
drawing.box("Metal1", inner.x1 - 0.1, decap["bottom"].cy - 0.3, decap["bottom"].x2 - 0.1, decap["bottom"].cy + 0.3)

# a substrate tie under M3's source bar, on the Metal1 that takes the bar to the ring: the ring lies as far out as
# the largest part, and the kit's latch-up rule LU.b wants every part of the stack's N+ Activ within 20 um of a tie;
# where the ring passes within 2 um of the bar it is the tie, and a strip there would crowd its pSD
if m3["source"].y1 - inner.y1 > 2.0:
    substrate_tie(drawing, Box(m3["source"].x1, m3["source"].y1 - 1.25, m3["source"].x2, m3["source"].y1 - 0.45))

# ports
drawing.port("Metal1", "vss", Box(ring.x1, ring.y1, ring.x1 + 0.8, ring.y1 + 0.8))
drawing.port("Metal1", "vb", feed["minus"])
drawing.port("Metal1", "vcas", feed_c["plus"])
drawing.port("Metal2", "out", mc["drain"])
drawing.port("TopMetal1", "in", block["top"])

drawing.write(OUTPUT)
