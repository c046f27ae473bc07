"""The kit's latch-up rule LU.b measured on a drawn cell: every part of N+ Activ outside NWell lies within the
rule's distance of a p+ substrate tie.

The kit's deck flags an N+ Activ shape only where no part of it reaches the tie's sized outline, so a long device
whose far end lies past the distance passes there. This check measures the farthest point of every N+ Activ shape
instead. The layers are derived as the kit's deck derives them: N+ Activ is Activ outside pSD and nSD:block, a tie
is Activ inside pSD, and both count only outside NWell and PWell:block. The deck also takes the 1 nm edge of
DigiSub out of PWell; the project draws no DigiSub, and this check leaves that edge in.

Distances are Euclidean. Each N+ Activ rectangle is sampled on a grid of STEP um and at its corners, and the
farthest sample's distance to the nearest tie edge, plus half the grid's diagonal, is the figure: it lies at or
above the true farthest distance, so a cell past the limit is never passed.

    python -m cartis.latchup GDS [GDS ...]
"""

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cartis import gds

RULES = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
STEP = 0.05
BOUND = STEP * math.sqrt(2) / 2
# points per block of the distance computation, so that a large cell's samples and edges fit in memory
CHUNK = 20000

# (layer, datatype) of the kit's layer table
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


class LatchupError(ValueError):
    pass


def limit(pdk_root=None):
    """LU.b's distance in um from the kit's DRC rule values."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise LatchupError("PDK_ROOT is not set, so the kit's LU.b value can't be read")
    path = Path(root) / "ihp-sg13g2" / RULES
    try:
        rules = json.loads(path.read_text())["drc_rules"]
        value = float(rules["LU_b"])
    except FileNotFoundError:
        raise LatchupError(f"{path}: no such file; the kit's DRC rule values are needed") from None
    except (ValueError, KeyError, TypeError) as error:
        raise LatchupError(f"{path}: no number under drc_rules.LU_b ({error})") from None
    if not value > 0:
        raise LatchupError(f"{path}: LU_b = {value} is not a distance")
    return value


def read_gds(path, db=None):
    """The N+ Activ rectangles and the tie edges of the single top cell of a GDS, in um."""
    if db is None:
        import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"{path}: not a layout KLayout reads ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LatchupError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    activ = region(ACTIV)
    outside = region(NWELL) + region(PWELL_BLOCK)
    nact = ((activ - region(PSD) - region(NSD_BLOCK)) - outside).merged()
    ties = ((activ & region(PSD)) - outside).merged()
    dbu = layout.dbu
    boxes = []
    for part in nact.decompose_trapezoids_to_region().each():
        if not part.is_box():
            raise LatchupError(f"{path}: N+ Activ in {top.name} has a shape that is not a rectangle "
                               f"({part.to_dtype(dbu)}); only Manhattan shapes are measured")
        box = part.bbox()
        boxes.append([box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu])
    edges = [[edge.p1.x * dbu, edge.p1.y * dbu, edge.p2.x * dbu, edge.p2.y * dbu]
             for polygon in ties.each() for edge in polygon.each_edge()]
    return {"cell": top.name, "nact": boxes, "tie_edges": edges}


def drawn(path):
    """read_gds with the klayout module where this Python has it, else with $PYTHON_EXE."""
    path = Path(path)
    if not path.is_file():
        raise LatchupError(f"{path}: no such GDS")
    return gds.read("cartis.latchup", path, LatchupError)


def samples(box):
    x1, y1, x2, y2 = box
    if not (x2 > x1 and y2 > y1):
        raise LatchupError(f"N+ Activ rectangle {box} has no area")
    xs = np.unique(np.append(np.arange(x1, x2, STEP), x2))
    ys = np.unique(np.append(np.arange(y1, y2, STEP), y2))
    x, y = np.meshgrid(xs, ys)
    return np.column_stack([x.ravel(), y.ravel()])


def nearest(points, edges):
    """Each point's distance to the nearest of the segments."""
    ax, ay, bx, by = (edges[:, k] for k in range(4))
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    found = np.empty(len(points))
    for start in range(0, len(points), CHUNK):
        px = points[start:start + CHUNK, 0:1]
        py = points[start:start + CHUNK, 1:2]
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / length, 0.0, 1.0)
        found[start:start + CHUNK] = np.hypot(px - (ax + t * dx), py - (ay + t * dy)).min(axis=1)
    return found


@dataclass(frozen=True)
class Result:
    cell: str
    distance: float | None
    point: tuple | None
    limit: float

    @property
    def passed(self):
        return self.distance is not None and self.distance <= self.limit

    def line(self):
        if self.distance is None:
            return f"{self.cell}: N+ Activ drawn, but no substrate tie outside NWell"
        verdict = "within" if self.passed else "PAST"
        return (f"{self.cell}: farthest N+ Activ at ({self.point[0]:.3f}, {self.point[1]:.3f}) um lies "
                f"{self.distance:.3f} um from a substrate tie, {verdict} LU.b's {self.limit:g} um")


def measure(shapes, rule):
    """The farthest N+ Activ point of one cell's shapes from its ties, against rule (um); None for a cell with
    no N+ Activ."""
    for key in ("cell", "nact", "tie_edges"):
        if key not in shapes:
            raise LatchupError(f"the shapes of a cell hold no {key!r}")
    if not shapes["nact"]:
        return None
    edges = np.array(shapes["tie_edges"], dtype=float).reshape(-1, 4)
    edges = edges[(edges[:, 0] != edges[:, 2]) | (edges[:, 1] != edges[:, 3])]
    if len(edges) == 0:
        return Result(shapes["cell"], None, None, rule)
    worst, where = -1.0, None
    for box in shapes["nact"]:
        points = samples(box)
        distance = nearest(points, edges)
        k = int(distance.argmax())
        if distance[k] > worst:
            worst, where = float(distance[k]), (float(points[k, 0]), float(points[k, 1]))
    return Result(shapes["cell"], worst + BOUND, where, rule)


def check(paths, rule):
    """One line per GDS and whether every cell holds LU.b; a cell with no N+ Activ says so and passes."""
    lines, passed = [], True
    for path in paths:
        shapes = drawn(path)
        result = measure(shapes, rule)
        if result is None:
            lines.append(f"{shapes['cell']}: no N+ Activ outside NWell")
            continue
        lines.append(result.line())
        passed = passed and result.passed
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cartis.latchup", description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="drawn cells, one top cell each")
    args = parser.parse_args(argv)
    try:
        lines, passed = check(args.gds, limit())
    except LatchupError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print("LU.b held in every cell" if passed else "LU.b NOT held")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
