import json
import os

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
TEXT_DATATYPE = 25
NM = 1000


class LayoutError(RuntimeError):
    """Raised, not SystemExit, because klayout -zz exits 0 on SystemExit with a message."""


def nm(value):
    return int(round(value * NM))


def design_file():
    return os.environ.get("CARTIS_DESIGN", "design/matrix_da.json")


def load_cell(name):
    with open(design_file()) as handle:
        design = json.load(handle)
    try:
        return design["cells"][name]
    except KeyError:
        raise LayoutError(f"{design_file()}: no entry cells.{name}")


def begin(default_name):
    """The cell's name, its output path, its design entry and an empty drawing."""
    name = os.environ.get("CARTIS_CELL", default_name)
    output = os.environ.get("CARTIS_GDS", f"build/gds/{name}.gds")
    return name, output, load_cell(name), Drawing(name)


class Box:
    """A rectangle in um."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, d):
        return Box(self.x1 - d, self.y1 - d, self.x2 + d, self.y2 + d)

    def __repr__(self):
        return f"Box({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


def snap(value, grid=0.005):
    return round(value / grid) * grid


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name

    def index(self, layer, datatype=None):
        number, kind = LAYERS[layer]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, layer, x1, y1, x2, y2):
        shape = Box(snap(x1), snap(y1), snap(x2), snap(y2))
        self.top.shapes(self.index(layer)).insert(pya.Box(nm(shape.x1), nm(shape.y1), nm(shape.x2), nm(shape.y2)))
        return shape

    def rect(self, layer, box):
        return self.box(layer, box.x1, box.y1, box.x2, box.y2)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, TEXT_DATATYPE)).insert(pya.Text(text, nm(x), nm(y)))

    def port(self, layer, text, box):
        self.rect(layer, box)
        self.label(layer, text, box.cx, box.cy)

    def pcell(self, kind, params, x=0.0, y=0.0, rotation=0):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise LayoutError(f"SG13_dev has no PCell {kind}")
        trans = pya.Trans(rotation, False, nm(x), nm(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        return Placed(self, cell, trans)

    def via(self, bottom, top, x, y, columns=1, rows=1, top_columns=1, top_rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": top_columns, "vt1_rows": top_rows}
        return self.pcell("via_stack", params, x, y)

    def via1_column(self, box):
        """Via1 cuts along a vertical Metal1 and Metal2 strip (0.19 um cuts, 0.22 um space)."""
        size, space, end = 0.19, 0.22, 0.06
        count = max(1, int((box.y2 - box.y1 - 2 * end + space) // (size + space)))
        used = count * size + (count - 1) * space
        # cut edges start on the 5 nm grid, because a centre on a half step rounds the two edges of a cut apart
        y = snap(box.cy - used / 2)
        x = snap(box.cx - size / 2)
        for n in range(count):
            self.box("Via1", x, y + n * (size + space), x + size, y + n * (size + space) + size)

    def via1_row(self, box):
        size, space, end = 0.19, 0.22, 0.06
        count = max(1, int((box.x2 - box.x1 - 2 * end + space) // (size + space)))
        used = count * size + (count - 1) * space
        x = snap(box.cx - used / 2)
        y = snap(box.cy - size / 2)
        for n in range(count):
            self.box("Via1", x + n * (size + space), y, x + n * (size + space) + size, y + size)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        temporary = path + ".part.gds"
        self.layout.write(temporary)
        os.replace(temporary, path)


class Placed:
    """A PCell instance, with its shapes in the parent's um."""

    def __init__(self, drawing, cell, trans):
        self.drawing = drawing
        self.cell = cell
        self.trans = trans

    def shapes(self, layer):
        found = []
        index = self.drawing.index(layer)
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                box = shape.bbox().transformed(shapes.trans()).transformed(self.trans)
                found.append(Box(box.left / NM, box.bottom / NM, box.right / NM, box.top / NM))
            shapes.next()
        return found

    def bbox(self):
        box = self.cell.bbox().transformed(self.trans)
        return Box(box.left / NM, box.bottom / NM, box.right / NM, box.top / NM)


def mos(drawing, x, y, model, width, length, fingers):
    """An nmos PCell with its gate strap above, its source bar below and its drain bar on Metal2 above the gate."""
    if fingers < 2:
        raise LayoutError(f"{model} with {fingers} finger: the gate strap and its contacts need at least 2 fingers")
    finger = width / fingers
    if abs(finger * 100 - round(finger * 100)) > 1e-6 or finger < 0.3:
        raise LayoutError(f"finger width {finger:.4f} um of {model} must be a multiple of 10 nm and at least 0.3 um")
    device = drawing.pcell("nmos", {"model": model, "w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": fingers}, x, y)
    strips = sorted(device.shapes("Metal1"), key=lambda box: box.x1)
    strips = [box for box in strips if box.y2 - box.y1 > 0.2]
    polys = sorted(device.shapes("GatPoly"), key=lambda box: box.x1)
    active = max(device.shapes("Activ"), key=lambda box: box.x2 - box.x1)
    top = active.y2
    bottom = active.y1

    # gate strap and its contacts
    strap = drawing.box("GatPoly", polys[0].x1, top + 0.18, polys[-1].x2, top + 0.54)
    pitch = 0.36
    count = max(1, int((strap.x2 - strap.x1 - 0.14 + 0.2) // pitch))
    start = snap(strap.cx - (count * pitch - 0.2) / 2)
    for n in range(count):
        cx = start + n * pitch
        drawing.box("Cont", cx, top + 0.28, cx + 0.16, top + 0.44)
    gate = drawing.box("Metal1", strap.x1, top + 0.23, strap.x2, top + 0.49)

    # sources down to a bar
    sources = strips[0::2]
    for strip in sources:
        drawing.box("Metal1", strip.x1, bottom - 0.45, strip.x2, bottom)
    source = drawing.box("Metal1", sources[0].x1, bottom - 0.81, sources[-1].x2, bottom - 0.45)

    # drains up to Metal2
    drains = strips[1::2]
    for strip in drains:
        column = drawing.box("Metal1", strip.cx - 0.125, bottom, strip.cx + 0.125, top)
        drawing.box("Metal2", column.x1, column.y1, column.x2, top + 0.8)
        drawing.via1_column(column)
    drain = drawing.box("Metal2", drains[0].cx - 0.125, top + 0.7, drains[-1].cx + 0.125, top + 1.1)
    return {"gate": gate, "source": source, "drain": drain, "bbox": Box(active.x1, source.y1, active.x2, drain.y2)}


def resistor(drawing, kind, x, y, width, length):
    """An rppd or rhigh PCell along y; returns its two Metal1 pads, lower one first."""
    device = drawing.pcell(kind, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": 0}, x, y)
    pads = sorted(device.shapes("Metal1"), key=lambda box: box.y1)
    return {"minus": pads[0], "plus": pads[-1], "bbox": device.bbox()}


def mim(drawing, x, y, width, length, top_side="right"):
    """A cap_cmim. The top plate comes out on TopMetal1 on top_side and the bottom plate on Metal5 on the other,
    each dropped to a Metal1 pad."""
    device = drawing.pcell("cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}, x, y)
    plate = device.shapes("Metal5")[0]
    cy = y + length / 2
    if top_side == "right":
        drawing.box("Metal5", plate.x1 - 2.4, cy - 1.0, plate.x1, cy + 1.0)
        bottom_via = drawing.via("Metal1", "Metal5", plate.x1 - 1.4, cy, 2, 2)
        drawing.box("TopMetal1", x + width - 1.0, cy - 1.5, plate.x2 + 3.6, cy + 1.5)
        top_via = drawing.via("Metal1", "TopMetal1", plate.x2 + 2.4, cy, 2, 2, 1, 1)
        outline = Box(plate.x1 - 2.4, plate.y1, plate.x2 + 3.6, plate.y2)
    else:
        drawing.box("Metal5", plate.x2, cy - 1.0, plate.x2 + 2.4, cy + 1.0)
        bottom_via = drawing.via("Metal1", "Metal5", plate.x2 + 1.4, cy, 2, 2)
        drawing.box("TopMetal1", plate.x1 - 3.6, cy - 1.5, x + 1.0, cy + 1.5)
        top_via = drawing.via("Metal1", "TopMetal1", plate.x1 - 2.4, cy, 2, 2, 1, 1)
        outline = Box(plate.x1 - 3.6, plate.y1, plate.x2 + 2.4, plate.y2)
    return {"top": top_via.bbox(), "bottom": bottom_via.bbox(), "bbox": outline}


def guard_ring(drawing, inner, width=0.8):
    """A closed p+ tap ring around inner (um), on Activ, pSD, Cont and Metal1. Returns the outer box."""
    outer = inner.grown(width)
    for layer, grow in (("Activ", 0.0), ("Metal1", 0.0), ("pSD", 0.03)):
        o, i = outer.grown(grow), inner.grown(-grow)
        drawing.box(layer, o.x1, o.y1, o.x2, i.y1)
        drawing.box(layer, o.x1, i.y2, o.x2, o.y2)
        drawing.box(layer, o.x1, i.y1, i.x1, i.y2)
        drawing.box(layer, i.x2, i.y1, o.x2, i.y2)
    pitch, size = 0.36, 0.16
    middle = width / 2 - size / 2
    count = int((outer.x2 - outer.x1 - 0.3) // pitch)
    for n in range(count):
        cx = outer.x1 + 0.15 + n * pitch
        for cy in (outer.y1 + middle, inner.y2 + middle):
            drawing.box("Cont", cx, cy, cx + size, cy + size)
    count = int((inner.y2 - inner.y1 - 0.4) // pitch)
    for n in range(count):
        cy = inner.y1 + 0.2 + n * pitch
        for cx in (outer.x1 + middle, inner.x2 + middle):
            drawing.box("Cont", cx, cy, cx + size, cy + size)
    return outer


def begin_line(name):
    """The output path and an empty drawing of a cell sized under matrix in the design file, not under cells."""
    return os.environ.get("CARTIS_GDS", f"build/gds/{name}.gds"), Drawing(name)
