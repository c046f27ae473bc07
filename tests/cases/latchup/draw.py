"""Writes one latch-up test case (a JSON file of boxes and polygons per layer) as a GDS, with the klayout module:
python draw.py CASE.json OUT.gds. Used by tests/test_latchup.py."""

import json
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "nSDblock": (7, 21), "NWell": (31, 0), "PWellblock": (46, 21)}

case = json.load(open(sys.argv[1]))
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for name, boxes in case.get("boxes", {}).items():
    index = layout.layer(*LAYERS[name])
    for x1, y1, x2, y2 in boxes:
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
for name, polygons in case.get("polygons", {}).items():
    index = layout.layer(*LAYERS[name])
    for points in polygons:
        top.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
for extra in range(case.get("extra_top_cells", 0)):
    layout.create_cell(f"other_{extra}")
layout.write(sys.argv[2])
