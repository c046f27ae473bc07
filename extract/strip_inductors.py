import json
import os

import pya

SOURCE = os.environ["CARTIS_GDS_IN"]
TARGET = os.environ["CARTIS_GDS_OUT"]
TABLE = os.environ["CARTIS_INDUCTORS_OUT"]
TM1, TM1_PIN, TM2, TM2_PIN = (126, 0), (126, 2), (134, 0), (134, 2)


class ExtractionError(RuntimeError):
    pass


def um(box):
    return [box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000]


layout = pya.Layout()
layout.read(SOURCE)
top = layout.top_cell()
found = []

for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for inst in cell.each_inst():
            if inst.cell.basic_name() == "inductor2":
                raise ExtractionError(f"{SOURCE}: inductor2 in {cell.name}, below the top cell, is not supported")

instances = [inst for inst in top.each_inst() if inst.cell.basic_name() == "inductor2"]
for number, inst in enumerate(sorted(instances, key=lambda i: (i.bbox().left, i.bbox().bottom))):
    if not inst.is_pcell():
        raise ExtractionError(f"{SOURCE}: an inductor2 of {top.name} carries no PCell parameters")
    params = inst.pcell_parameters_by_name()
    cell = inst.cell
    trans = inst.cplx_trans

    def region(layer):
        shapes = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        return shapes.transformed(trans).merged()

    # one turn ends on TopMetal2, more turns on TopMetal1
    pin_layer, stub_layer = (TM2_PIN, TM2) if params["nr_r"] == 1 else (TM1_PIN, TM1)
    pins = sorted(region(pin_layer).each(), key=lambda poly: poly.bbox().center().x)
    if len(pins) != 2:
        raise ExtractionError(f"{SOURCE}: inductor2 number {number} has {len(pins)} terminal pins, not 2")
    metal = {"TopMetal2": region(TM2), "TopMetal1": region(TM1)}
    found.append({
        "name": f"L{number}",
        "w": params["w"], "s": params["s"], "d": params["d"], "nr_r": params["nr_r"],
        "terminals": [um(pin.bbox()) for pin in pins],
        "area_um2": {key: value.area() / 1e6 for key, value in metal.items()},
        "perimeter_um": {key: value.perimeter() / 1e3 for key, value in metal.items()},
    })
    inst.delete()
    for pin in pins:
        top.shapes(layout.layer(*stub_layer)).insert(pin.bbox())

if not found:
    raise ExtractionError(f"{SOURCE}: no inductor2 in {top.name}")
layout.write(TARGET)
with open(TABLE, "w") as handle:
    json.dump({"cell": top.name, "inductors": found}, handle, indent=1)
