import json
import os

import pya

SOURCE = os.environ["CARTIS_GDS_IN"]
TARGET = os.environ["CARTIS_GDS_OUT"]
TABLE = os.environ["CARTIS_INDUCTORS_OUT"]
LEADS = os.environ.get("CARTIS_LEADS_IN")
TM1, TM1_PIN, TM2, TM2_PIN = (126, 0), (126, 2), (134, 0), (134, 2)
METAL1 = (8, 0)
METALS = {"TopMetal1": TM1, "TopMetal2": TM2}
VIAS = [(125, 0), (133, 0)]
# a lead is cut across this far along it, and probed this far beyond each face of the cut
GAP = 0.5
PROBE = 0.5
# the cut reaches this far past each edge of the lead, to find metal of the same net alongside
MARGIN = 0.5
# places along a lead tried for its cut, middle first
PLACES = (0.5, 0.4, 0.6, 0.3, 0.7, 0.2, 0.8)
# a spiral counts as shielded where Metal1 covers this share of the ground under its metal
SHIELDED = 0.25


class ExtractionError(RuntimeError):
    pass


def um(box):
    return [box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000]


def dbu(value):
    return int(round(value * 1000))


def inside_point(region):
    """A point (um) inside the largest polygon of region, or None."""
    for polygon in sorted(region.each(), key=lambda poly: -poly.area()):
        box = polygon.bbox()
        centre = box.center()
        if polygon.inside(centre):
            return [centre.x / 1000, centre.y / 1000]
        # a bent polygon: the middle of its widest trapezoid
        for piece in sorted(pya.Region(polygon).decompose_trapezoids(), key=lambda poly: -poly.area()):
            centre = piece.bbox().center()
            if piece.inside(centre):
                return [centre.x / 1000, centre.y / 1000]
    return None


layout = pya.Layout()
layout.read(SOURCE)
top = layout.top_cell()
found = []

for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for inst in cell.each_inst():
            if inst.cell.basic_name() == "inductor2":
                raise ExtractionError(f"{SOURCE}: inductor2 in {cell.name}, below the top cell, is not supported")


def flat(layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


metal1 = flat(METAL1)
instances = [inst for inst in top.each_inst() if inst.cell.basic_name() == "inductor2"]
for number, inst in enumerate(sorted(instances, key=lambda i: (i.bbox().left, i.bbox().bottom))):
    if not inst.is_pcell():
        raise ExtractionError(f"{SOURCE}: an inductor2 of {top.name} carries no PCell parameters")
    params = inst.pcell_parameters_by_name()
    cell = inst.cell
    trans = inst.cplx_trans

    def own(layer):
        return pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    # one turn ends on TopMetal2, more turns on TopMetal1
    pin_layer, stub_layer = (TM2_PIN, TM2) if params["nr_r"] == 1 else (TM1_PIN, TM1)
    # LA is the left pin in the PCell's own frame, wherever the instance is turned or mirrored
    pins = sorted(own(pin_layer).each(), key=lambda poly: poly.bbox().center().x)
    if len(pins) != 2:
        raise ExtractionError(f"{SOURCE}: inductor2 number {number} has {len(pins)} terminal pins, not 2")
    pins = [pin.transformed(trans) for pin in pins]
    metal = {"TopMetal2": own(TM2).transformed(trans), "TopMetal1": own(TM1).transformed(trans)}

    # shield: Metal1 under the spiral's metal, probed for its node
    ground = pya.Region(metal["TopMetal2"].bbox())
    under = metal1 & ground
    share = under.area() / ground.area()
    shield = inside_point(under) if share >= SHIELDED else None

    found.append({
        "name": f"L{number}",
        "w": params["w"], "s": params["s"], "d": params["d"], "nr_r": params["nr_r"],
        "terminals": [um(pin.bbox()) for pin in pins],
        "area_um2": {key: value.area() / 1e6 for key, value in metal.items()},
        "perimeter_um": {key: value.perimeter() / 1e3 for key, value in metal.items()},
        "shield_share": round(share, 4),
        "shield": shield,
    })
    inst.delete()
    for pin in pins:
        top.shapes(layout.layer(*stub_layer)).insert(pin.bbox())

if not found:
    raise ExtractionError(f"{SOURCE}: no inductor2 in {top.name}")

# leads: each is cut across once, and the two faces of the cut are probed
cuts, unplaced = [], []
rows = json.load(open(LEADS)) if LEADS else []
vias = pya.Region()
for via in VIAS:
    vias += flat(via)
for row in rows:
    layer = METALS.get(row["layer"])
    if layer is None:
        raise ExtractionError(f"lead {row['number']} of {row['net']}: no cut on layer {row['layer']}")
    (x1, y1), (x2, y2), width = row["start"], row["end"], row["width_um"]
    along_x = abs(x2 - x1) > abs(y2 - y1)
    whole = flat(layer)
    own_shapes = pya.Region(top.shapes(layout.layer(*layer))).merged()
    chosen, refused = None, []
    for place in PLACES:
        x, y = x1 + place * (x2 - x1), y1 + place * (y2 - y1)
        if along_x:
            window = pya.Box(dbu(x - GAP / 2), dbu(y - width / 2 - MARGIN), dbu(x + GAP / 2), dbu(y + width / 2 + MARGIN))
            expected = pya.Box(window.left, dbu(y - width / 2), window.right, dbu(y + width / 2))
        else:
            window = pya.Box(dbu(x - width / 2 - MARGIN), dbu(y - GAP / 2), dbu(x + width / 2 + MARGIN), dbu(y + GAP / 2))
            expected = pya.Box(dbu(x - width / 2), window.bottom, dbu(x + width / 2), window.top)
        met = whole & pya.Region(window)
        if not (met ^ pya.Region(expected)).is_empty():
            refused.append(f"at {place:g} of its length other metal lies in the cut")
        elif not ((whole - own_shapes) & pya.Region(window)).is_empty():
            refused.append(f"at {place:g} of its length the cut meets a device's metal")
        elif not (vias & pya.Region(window)).is_empty():
            refused.append(f"at {place:g} of its length a via lies in the cut")
        else:
            chosen = (x, y, window, expected)
            break
    if chosen is None:
        # the lead lies in wider metal of its net wherever it is tried; the netlist decides what to do with it
        unplaced.append({"number": row["number"], "net": row["net"], "reasons": refused})
        continue
    x, y, window, expected = chosen
    step = GAP / 2 + PROBE
    probes = [[x - step, y], [x + step, y]] if along_x else [[x, y - step], [x, y + step]]
    if x2 < x1 or y2 < y1:
        probes.reverse()
    shapes = top.shapes(layout.layer(*layer))
    kept = pya.Region(shapes) - pya.Region(expected)
    shapes.clear()
    shapes.insert(kept)
    cuts.append({"number": row["number"], "net": row["net"], "layer": row["layer"], "cut": um(expected),
                 "probes": probes})

layout.write(TARGET)
with open(TABLE, "w") as handle:
    json.dump({"cell": top.name, "inductors": found, "leads": cuts, "unplaced": unplaced}, handle, indent=1)
