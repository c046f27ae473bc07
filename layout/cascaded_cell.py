import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import Box, begin, guard_ring, mim, mos, resistor  # noqa: E402

MODEL = "sg13_lv_nmos"

NAME, OUTPUT, size, drawing = begin("cascaded_cell")

# input device and output device side by side
m1 = mos(drawing, 0.0, 0.0, MODEL, size["m1"]["w"], size["m1"]["l"], size["m1"]["ng"])
m2 = mos(drawing, m1["bbox"].x2 + 4.0, 0.0, MODEL, size["m2"]["w"], size["m2"]["l"], size["m2"]["ng"])
row_top = max(m1["bbox"].y2, m2["bbox"].y2)

# coupling capacitor above the row, top plate towards the load on the left
cap_y = row_top + 4.0
coupling = mim(drawing, m1["bbox"].x2 - size["cc"]["w"] / 2, cap_y, size["cc"]["w"], size["cc"]["l"], top_side="left")

# load resistor left of the capacitor, its lower pad on M1's drain
load = resistor(drawing, "rppd", coupling["bbox"].x1 - 3.0 - size["rl"]["w"], row_top + 2.0, size["rl"]["w"], size["rl"]["l"])
drawing.box("Metal2", min(m1["drain"].x1, load["minus"].x1), m1["drain"].y1, max(m1["drain"].x2, load["minus"].x2), m1["drain"].y2)
drawing.box("Metal2", load["minus"].x1, m1["drain"].y1, load["minus"].x2, coupling["top"].cy + 0.3)
drawing.via1_row(load["minus"])
drawing.box("Metal2", load["minus"].x2 - 0.1, coupling["top"].cy - 0.3, coupling["top"].cx + 0.3, coupling["top"].cy + 0.3)

# M2's gate: out to the right, then up to the bottom plate
gate_end = m2["bbox"].x2 + 2.0
drawing.box("Metal1", m2["gate"].x2 - 0.1, m2["gate"].y1, gate_end + 0.3, m2["gate"].y2)
drawing.box("Metal1", gate_end, m2["gate"].y1, gate_end + 0.3, coupling["bottom"].cy + 0.15)
drawing.box("Metal1", coupling["bottom"].x1 + 0.1, coupling["bottom"].y1, gate_end + 0.3, coupling["bottom"].y2)

# bias feed right of the gate riser
feed = resistor(drawing, "rhigh", gate_end + 3.0, m2["gate"].cy - 0.3 - size["rb"]["l"], size["rb"]["w"], size["rb"]["l"])
drawing.box("Metal1", gate_end, m2["gate"].y1, feed["plus"].x2, m2["gate"].y2)
drawing.box("Metal1", feed["plus"].x1, feed["plus"].y1, feed["plus"].x2, m2["gate"].y2)

# guard ring; both source bars tie down to it
content = [m1["bbox"], m2["bbox"], coupling["bbox"], load["bbox"], feed["bbox"]]
inner = Box(min(b.x1 for b in content), min(b.y1 for b in content), max(b.x2 for b in content), max(b.y2 for b in content)).grown(1.5)
ring = guard_ring(drawing, inner)
for device in (m1, m2):
    drawing.box("Metal1", device["source"].x1, inner.y1 - 0.1, device["source"].x2, device["source"].y2)

# ports
drawing.port("Metal1", "vss", Box(ring.x1, ring.y1, ring.x1 + 0.8, ring.y1 + 0.8))
drawing.port("Metal1", "in", m1["gate"])
drawing.port("Metal2", "out", m2["drain"])
drawing.port("Metal1", "vb", feed["minus"])
drawing.port("Metal1", "vdd", load["plus"])

drawing.write(OUTPUT)
