import csv
import json
import math
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from cartis import passives  # noqa: E402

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


def snap_up(value, grid=0.005):
    return math.ceil(round(value / grid, 6)) * grid


def snap_down(value, grid=0.005):
    return math.floor(round(value / grid, 6)) * grid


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


def substrate_tie(drawing, tie):
    """A p+ substrate tie on Activ and pSD over the box tie (um), with one row of contacts along its middle. The
    Metal1 over the contacts is the caller's."""
    drawing.rect("Activ", tie)
    drawing.rect("pSD", tie.grown(0.03))
    for index in range(int((tie.x2 - tie.x1 - 0.3) // 0.36)):
        x = tie.x1 + 0.15 + index * 0.36
        drawing.box("Cont", x, tie.cy - 0.08, x + 0.16, tie.cy + 0.08)


def begin_line(name):
    """The output path and an empty drawing of a cell sized under matrix in the design file, not under cells."""
    return os.environ.get("CARTIS_GDS", f"build/gds/{name}.gds"), Drawing(name)


class LineCell:
    """A line of the matrix drawn around a TopMetal1 bus from y = -7 to 1 um, its spirals above the bus with their
    leads down and its other parts below, every lead recorded as it is drawn."""

    LEAD = 8.0
    BUS_TOP = 1.0
    BUS_BOTTOM = BUS_TOP - LEAD
    BUS_Y = BUS_TOP - LEAD / 2
    TM1_SPACE = 1.64
    # parts other than leads stay this far outside a spiral's keep-out octagon
    KEEP = 5.0
    LAND = 3.0
    LAND_LENGTH = 3.5
    LAND_VIA = 2.0
    PAD_GAP = 4.0
    PAD_DROP = 3.0
    TAB = 3.0
    PIN = 2.0
    BLOCK_GAP = 6.0
    MIM_GAP = 1.0
    # the cmim PCell's bottom plate reaches this far past its top plate's nominal edge
    MIM_MARGIN = 0.6
    RAIL = 8.0
    RAIL_GAP = 2.0
    DROP = 3.0
    TOPVIA2 = (133, 0)
    PIN_DATATYPE = 2

    def __init__(self, name, drawing, elements):
        self.name = name
        self.drawing = drawing
        self.parts = {element.name: element for element in elements}
        self.leads = []
        self.drawn = {}
        self.attachments = {}

    def fail(self, message):
        raise LayoutError(f"{self.name}: {message}")

    def lead(self, net, start, end, width, layer="TopMetal1"):
        """A straight lead along x or y, from start to end (um) on its centre line."""
        (x1, y1), (x2, y2) = start, end
        if abs(x2 - x1) > 1e-6 and abs(y2 - y1) > 1e-6:
            self.fail(f"a lead of {net} runs from {start} to {end}, along neither axis")
        length = abs(x2 - x1) + abs(y2 - y1)
        if length > 1e-6:
            self.leads.append({"net": net, "layer": layer, "length_um": round(length, 3), "width_um": round(width, 3),
                               "x1_um": round(x1, 3), "y1_um": round(y1, 3), "x2_um": round(x2, 3),
                               "y2_um": round(y2, 3)})

    def mirror_leads(self):
        """The recorded leads as the cell is mirrored at the x axis."""
        for row in self.leads:
            row["y1_um"], row["y2_um"] = 0.0 - row["y1_um"], 0.0 - row["y2_um"]

    def took(self, name, nets):
        """Record a drawn element; its nets must be the schematic's."""
        element = self.parts.get(name)
        if element is None:
            self.fail(f"drew {name}, which xschem/{self.name}.sch does not hold")
        if tuple(nets) != tuple(element.nets):
            self.fail(f"{name} drawn on {nets}, but the schematic has {element.nets}")
        self.drawn[name] = element

    def attach(self, net, x1, x2):
        self.attachments.setdefault(net, []).append(((x1 + x2) / 2, x1, x2))

    def via_stack(self, bottom, top, x, y, cuts=4, top_cuts=2, rows=None, top_rows=None):
        rows = cuts if rows is None else rows
        top_rows = top_cuts if top_rows is None else top_rows
        placed = self.drawing.via(bottom, top, x, y, cuts, rows, top_cuts, top_rows)
        return {layer: max(placed.shapes(layer), key=lambda box: box.x2 - box.x1) for layer in (bottom, top)}

    def topvia2(self, box):
        """TopVia2 cuts filling box (0.9 um cuts, 1.06 um apart), 0.5 um inside both metals."""
        size, space, inside = 0.9, 1.06, 0.5
        columns = int((box.x2 - box.x1 - 2 * inside + space) // (size + space))
        rows = int((box.y2 - box.y1 - 2 * inside + space) // (size + space))
        if columns < 1 or rows < 1:
            self.fail(f"no room for TopVia2 in {box}")
        x0 = snap(box.cx - (columns * (size + space) - space) / 2)
        y0 = snap(box.cy - (rows * (size + space) - space) / 2)
        index = self.drawing.layout.layer(*self.TOPVIA2)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * (size + space), y0 + row * (size + space)
                self.drawing.top.shapes(index).insert(pya.Box(nm(x), nm(y), nm(x + size), nm(y + size)))

    def pin_shapes(self, placed, layer):
        number = LAYERS[layer][0]
        found = []
        shapes = placed.cell.begin_shapes_rec(self.drawing.layout.layer(number, self.PIN_DATATYPE))
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans()).transformed(placed.trans)
            found.append(Box(box.left / NM, box.bottom / NM, box.right / NM, box.top / NM))
            shapes.next()
        return sorted(found, key=lambda box: box.x1)

    # spirals

    def spiral(self, name, x, mirrored=False):
        """An inductor2 centred on x with its leads down on the bus. A mirrored one has LA on the right."""
        import floorplan
        from cartis import inductor

        element = self.parts[name]
        size = element.part.size
        try:
            inductor.check(size["w"], size["s"], size["d"], size["nr_r"])
            expected = {"metal": floorplan.metal(element.part), "keep-out": floorplan.outer(element.part)}
        except (inductor.InductorError, floorplan.FloorplanError) as error:
            self.fail(f"{name}: {error}")
        params = {"w": f"{size['w']:.3f}u", "s": f"{size['s']:.3f}u", "d": f"{size['d']:.3f}u",
                  "nr_r": int(size["nr_r"])}
        cell = self.drawing.layout.create_cell("inductor2", "SG13_dev", params)
        if cell is None:
            self.fail("SG13_dev has no PCell inductor2")
        trans = pya.Trans(2 if mirrored else 0, mirrored, nm(x), 0)
        self.drawing.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        placed = Placed(self.drawing, cell, trans)

        metal = placed.shapes("TopMetal2")
        outline = placed.bbox()
        found = {"metal": max(box.x2 for box in metal) - min(box.x1 for box in metal),
                 "keep-out": outline.x2 - outline.x1}
        for what in ("metal", "keep-out"):
            if abs(found[what] - expected[what]) > 0.011:
                self.fail(f"{name}: the PCell drew {found[what]:.3f} um of {what} across, the floorplan takes "
                          f"{expected[what]:.3f} um")
        layer = "TopMetal1" if int(size["nr_r"]) > 1 else "TopMetal2"
        pins = self.pin_shapes(placed, layer)
        if len(pins) != 2:
            self.fail(f"{name}: the PCell drew {len(pins)} pins on {layer}, not 2")
        nets = tuple(reversed(element.nets)) if mirrored else tuple(element.nets)
        for pin, net in zip(pins, nets):
            if layer == "TopMetal2":
                # one turn ends on TopMetal2, taken down to the bus through TopVia2
                self.drawing.box("TopMetal2", pin.x1, self.BUS_BOTTOM, pin.x2, pin.y2)
                self.topvia2(Box(pin.x1, self.BUS_BOTTOM, pin.x2, pin.y1))
            self.attach(net, pin.x1, pin.x2)
        self.took(name, element.nets)
        return {"outline": outline, "pins": pins, "nets": nets, "outer": found["keep-out"], "x": x,
                "part": element.part, "name": name, "mirrored": mirrored}

    # capacitors

    def grid(self, part):
        """Columns, rows and unit sides (um) of a cap_cmim, as the schematic writes its units."""
        return passives.cmim_units(part.size["w"], part.size["l"])

    def extent(self, part):
        """Width and height (um) of a cap_cmim's bottom plate as cap() draws it."""
        columns, rows, unit_width, unit_length = self.grid(part)
        return (columns * unit_width + (columns - 1) * self.MIM_GAP + 2 * self.MIM_MARGIN,
                rows * unit_length + (rows - 1) * self.MIM_GAP + 2 * self.MIM_MARGIN)

    def cap(self, name, x, y, part):
        """A cap_cmim with the lower left corner of its units at x, y; returns the top plate's TopMetal1 and the
        bottom plate's Metal5."""
        columns, rows, unit_width, unit_length = self.grid(part)
        tops, bottoms = [], []
        for column in range(columns):
            for row in range(rows):
                placed = self.drawing.pcell("cmim", {"w": f"{unit_width:.3f}u", "l": f"{unit_length:.3f}u"},
                                            snap(x + column * (unit_width + self.MIM_GAP)),
                                            snap(y + row * (unit_length + self.MIM_GAP)))
                tops.append(placed.shapes("TopMetal1")[0])
                bottoms.append(placed.shapes("Metal5")[0])
        top = Box(min(box.x1 for box in tops), min(box.y1 for box in tops), max(box.x2 for box in tops),
                  max(box.y2 for box in tops))
        bottom = Box(min(box.x1 for box in bottoms), min(box.y1 for box in bottoms), max(box.x2 for box in bottoms),
                     max(box.y2 for box in bottoms))
        if len(tops) > 1:
            self.drawing.rect("TopMetal1", top)
            self.drawing.rect("Metal5", bottom)
            print(f"{self.name}: {name} drawn as {columns} x {rows} parallel cap_cmim of {unit_width:g} x "
                  f"{unit_length:g} um")
        return top, bottom

    def pads(self, prefix, line, taps):
        """Each pad right of its tap's stub, below the bus; returns the Metal1 of each bottom plate's via."""
        vias = []
        for index, part in enumerate(line.pads):
            if part is None:
                continue
            name = f"{prefix}_pad{index}"
            net, ground = self.parts[name].nets
            x = taps[line.taps[index]]
            top, bottom = self.cap(name, snap(x + self.LEAD / 2 + self.PAD_GAP),
                                   snap(self.BUS_BOTTOM - self.PAD_DROP - self.MIM_MARGIN - part.size["l"]), part)
            height = min(self.LEAD, top.y2 - top.y1)
            self.drawing.box("TopMetal1", x, top.cy - height / 2, top.x2, top.cy + height / 2)
            self.lead(net, (x, top.cy), (top.cx, top.cy), height)
            via = self.via_stack("Metal1", "Metal5", snap(bottom.x2 + self.TAB + 0.8), snap(top.cy), 3)
            self.drawing.box("Metal5", bottom.x2 - 0.1, top.cy - 1.0, via["Metal5"].x2, top.cy + 1.0)
            self.took(name, (net, ground))
            vias.append({"via": via["Metal1"], "bottom": bottom})
        return vias

    # resistors

    def resistor(self, name, x, edge, direction, near_via=True, far_via=True):
        """A resistor along y centred on x, its near end facing an edge at y = edge and its body away from it in
        direction (1 up, -1 down). Each end has a Metal1 landing off its pad, with a stack up to TopMetal1 on the
        near end where near_via and on the far end where far_via."""
        element = self.parts[name]
        size = element.part.size
        width, length = size["w"], size["l"]
        span = max(self.LAND, width - 0.04)
        near_pad = edge + direction * (1.0 + self.LAND_LENGTH)
        body_near = near_pad + direction * 0.13
        body_far = body_near + direction * length
        far_pad = body_far + direction * 0.13
        placed = self.drawing.pcell(element.part.model, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": 0},
                                    snap(x - width / 2), snap(min(body_near, body_far)))
        pads = sorted(placed.shapes("Metal1"), key=lambda box: box.y1 * direction)
        if len(pads) != 2:
            self.fail(f"{name}: the PCell drew {len(pads)} Metal1 pads, not 2")
        near_box = self.drawing.box("Metal1", x - span / 2, near_pad, x + span / 2,
                                    near_pad - direction * self.LAND_LENGTH)
        far_box = self.drawing.box("Metal1", x - span / 2, far_pad, x + span / 2,
                                   far_pad + direction * self.LAND_LENGTH)
        near = far = None
        if near_via:
            near = self.via_stack("Metal1", "TopMetal1", x, snap(near_pad - direction * self.LAND_VIA))
        if far_via:
            far = self.via_stack("Metal1", "TopMetal1", x, snap(far_pad + direction * self.LAND_VIA))
        body = placed.bbox()
        outline = Box(min(body.x1, near_box.x1), min(body.y1, near_box.y1, far_box.y1),
                      max(body.x2, near_box.x2), max(body.y2, near_box.y2, far_box.y2))
        return {"near": near, "far": far, "near_landing": near_box, "far_landing": far_box, "outline": outline,
                "nets": element.nets}

    def half_width(self, name):
        """Half the width (um) a resistor takes across y, PCell and landings."""
        return max(self.LAND, self.parts[name].part.size["w"] + 0.4) / 2

    def riser(self, net, x, edge, via):
        """TopMetal1 from the bus edge at y = edge to the far side of a landing's via stack."""
        box = via["TopMetal1"]
        y = box.y1 if box.cy < edge else box.y2
        self.drawing.box("TopMetal1", x - self.LEAD / 2, edge, x + self.LEAD / 2, y)
        self.attach(net, x - self.LEAD / 2, x + self.LEAD / 2)
        self.lead(net, (x, self.BUS_Y), (x, box.cy), self.LEAD)

    # reverse termination

    def reverse(self, prefix, left):
        """The reverse resistor up from the bus with its right edge at x = left, and its block left of it with
        the top plate level with the resistor's far end; returns the Metal1 of the block's ground via."""
        name, block = f"{prefix}_rev_r", f"{prefix}_rev_block"
        x = snap_down(left - self.half_width(name))
        resistor = self.resistor(name, x, self.BUS_TOP, 1)
        self.riser(resistor["nets"][0], x, self.BUS_TOP, resistor["near"])
        self.took(name, resistor["nets"])

        net, ground = self.parts[block].nets
        part = self.parts[block].part
        far = resistor["far"]["TopMetal1"]
        right = min(resistor["outline"].x1, far.x1) - self.BLOCK_GAP
        width = self.extent(part)[0]
        top, bottom = self.cap(block, snap(right - width + self.MIM_MARGIN), snap(far.y1 - 1.0), part)
        height = min(self.LEAD, top.y2 - far.y1)
        self.drawing.box("TopMetal1", top.x2 - self.LEAD, far.y1, far.x2, far.y1 + height)
        self.lead(net, (top.x2, far.y1 + height / 2), (x, far.y1 + height / 2), height)
        via = self.via_stack("Metal1", "Metal5", snap(bottom.x1 - self.TAB - 0.8), snap(top.cy))
        self.drawing.box("Metal5", via["Metal5"].x1, top.cy - 1.0, bottom.x1 + 0.1, top.cy + 1.0)
        self.took(block, (net, ground))
        return via["Metal1"]

    # bus, ground rail and taps

    def bus(self):
        """The bus, one piece a net, and the leads along it."""
        pieces = []
        for net, points in self.attachments.items():
            points.sort()
            x1, x2 = min(point[1] for point in points), max(point[2] for point in points)
            self.drawing.box("TopMetal1", x1, self.BUS_BOTTOM, x2, self.BUS_TOP)
            pieces.append((x1, x2, net))
            for (here, *_), (there, *_) in zip(points, points[1:]):
                self.lead(net, (here, self.BUS_Y), (there, self.BUS_Y), self.LEAD)
        pieces.sort()
        for (_, end_x, net), (start_x, _, other) in zip(pieces, pieces[1:]):
            if start_x - end_x < self.TM1_SPACE - 1e-6:
                self.fail(f"the bus of {net} and of {other} come {start_x - end_x:.3f} um apart, "
                          f"under {self.TM1_SPACE} um")

    def rail(self, x1, x2, top, drops):
        """A Metal1 ground rail from x1 to x2 under y = top, tied to the substrate along its length, with a Metal1
        drop from each via box in drops."""
        x1 = min([x1] + [via.cx - self.DROP / 2 for via in drops])
        x2 = max([x2] + [via.cx + self.DROP / 2 for via in drops])
        rail = self.drawing.box("Metal1", x1, top - self.RAIL, x2, top)
        substrate_tie(self.drawing, Box(rail.x1 + 0.5, rail.cy - 0.4, rail.x2 - 0.5, rail.cy + 0.4))
        for via in drops:
            self.drawing.box("Metal1", via.cx - self.DROP / 2, rail.cy, via.cx + self.DROP / 2, via.y2)
        return rail

    def stub(self, net, x, edge, end):
        """A tap brought out on TopMetal1 from the bus edge at y = edge to a pin ending at y = end."""
        direction = 1 if end > edge else -1
        self.drawing.box("TopMetal1", x - self.LEAD / 2, edge, x + self.LEAD / 2, end)
        pin = Box(x - self.LEAD / 2, end - direction * self.PIN, x + self.LEAD / 2, end)
        self.drawing.port("TopMetal1", net, pin)
        self.lead(net, (x, self.BUS_Y), (x, pin.cy), self.LEAD)

    # output

    def check_drawn(self):
        undrawn = sorted(set(self.parts) - set(self.drawn))
        if undrawn:
            self.fail(f"no drawing for {', '.join(undrawn)} of the schematic")

    def write(self, output_path):
        """The leads file beside the GDS, then the GDS."""
        leads_path = os.path.splitext(output_path)[0] + ".leads.csv"
        os.makedirs(os.path.dirname(leads_path) or ".", exist_ok=True)
        with open(leads_path + ".part", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=("net", "layer", "length_um", "width_um", "x1_um", "y1_um",
                                                        "x2_um", "y2_um"))
            writer.writeheader()
            writer.writerows(self.leads)
        os.replace(leads_path + ".part", leads_path)
        self.drawing.write(output_path)
