"""Lumped pi model of the kit's inductor2 spiral (SG13_dev PCell), in Python and as an ngspice subcircuit."""

import argparse
import functools
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

MU0 = 4e-7 * math.pi
MINIMUM_WIDTH = 2.0
MINIMUM_SPACE = 2.1
# lead from the pin edge (y = -1 um) to the outer turn (y = 30 um)
LEAD_UM = 31.0

# sheet resistance (ohm/sq), via resistance (ohm/cut) and thickness (um)
# from libs.tech/parasitics/itf/sg13g2_typ.itf, lines 25 (TopMetal2), 27 (TopMetal1) and 45 (TopVia2)
TOPMETAL2_SHEET = 0.011
TOPMETAL1_SHEET = 0.018
TOPVIA2_CUT = 1.1
TOPMETAL2_THICKNESS = 3.0
TOPMETAL1_THICKNESS = 2.0

# field to substrate, area (aF/um2) and edge (aF/um), nominal variant of
# libs.tech/magic/ihp-sg13g2-extract.tech, lines 448-449 (topmetal2->subs) and 397-398 (topmetal1->subs)
FIELD = {
    "TopMetal2": (3.233, 31.175),
    "TopMetal1": (5.649, 37.383),
}

# current-sheet expression, octagon column (Mohan et al. 1999)
SHEET = (1.07, 2.29, 0.0, 0.19)

LIBRARY_NAME = "inductor2"
PINS = ("la", "lb", "sub")
DEFAULTS = {"w": 2e-6, "s": 2.1e-6, "d": 15.48e-6, "nr_r": 1, "cshunt": 1}


class InductorError(ValueError):
    pass


@dataclass(frozen=True)
class Spiral:
    w: float
    s: float
    d: float
    turns: int
    inductance: float
    resistance: float
    capacitance: float
    length_um: float
    underpass_um: float
    area_um2: dict
    perimeter_um: dict
    vias: int


class PiModel(NamedTuple):
    resistance: float
    inductance: float
    c_la: float
    c_lb: float


def gridfix(expression):
    """The PCell's GridFix: floor onto the 5 nm grid with its epsilon of 0.001 grid."""
    return f"floor(({expression})*200 + 0.001)*0.005"


def expressions():
    """Every model value as (name, expression), valid both as Python and as ngspice .param.

    Inputs are the PCell parameters in metres (w, s, d, nr_r) as xschem writes them.
    """
    root2 = math.sqrt(2)
    c1, c2, c3, c4 = SHEET
    inverse = MU0 / (2 * math.pi)
    area2, edge2 = FIELD["TopMetal2"]
    area1, edge1 = FIELD["TopMetal1"]
    one = gridfix(f"(su + 2*wu)*{(1 + root2) / 2!r} + 0.02") + "*2"
    two = gridfix(f"(xcross + {gridfix('su*0.4143')} + 0.02 + wu)*{2 * (1 + root2)!r} + 0.01")
    more = gridfix(f"((xcross + {gridfix('su*0.4143')})*2 + 2*su + 4*wu)*{1 + root2!r}")
    return (
        # drawn geometry in um, snapped as the PCell does
        ("wu", "floor(w*1e8 + 0.001)*0.01"),
        ("su", gridfix("s*1e6")),
        ("n", "nr_r"),
        ("xcross", gridfix(f"wu*{1 / root2!r} + su/2")),
        ("xvia", f"xcross + {gridfix('su*0.4143')} + 0.02"),
        ("dmin", f"ternary_fcn(n == 1, {one}, ternary_fcn(n == 2, {two}, {more}))"),
        ("du", "max(floor(d*1e8 + 0.001)*0.01, dmin)"),

        # inductance of the spiral
        ("dout", "du + 2*(n - 1)*(su + wu + 0.01) + 2*wu"),
        ("rho", "(dout - du)/(dout + du)"),
        ("lsheet", f"{MU0!r}*n*n*(dout + du)*0.5e-6*{c1 / 2!r}*(ln({c2!r}/rho) + {c3!r}*rho + {c4!r}*rho*rho)"),

        # lead pair, two antiparallel bars
        ("lead", f"{LEAD_UM!r} + wu/2 + (n - 1)*(wu + su)"),
        ("pitch", "ternary_fcn(n <= 2, su + wu, 2*(xvia + su + 1.5*wu))"),
        ("tlead", f"ternary_fcn(n == 1, {TOPMETAL2_THICKNESS!r}, {TOPMETAL1_THICKNESS!r})"),
        ("lself", f"{inverse!r}*lead*1e-6*(ln(2*lead/(wu + tlead)) + 0.50049 + (wu + tlead)/(3*lead))"),
        ("lmutual", f"{inverse!r}*lead*1e-6*(asinh(lead/pitch) - sqrt(1 + (pitch/lead)*(pitch/lead)) + pitch/lead)"),
        ("inductance", "lsheet + 2*(lself - lmutual)"),

        # drawn centre-line length and metal
        ("turnsum", f"{8 * (root2 - 1)!r}*(n*(du + wu) + n*(n - 1)*(su + wu + 0.01))"),
        ("jog", f"2*xvia + wu + {root2 - 1!r}*(wu + su)"),
        ("top", f"turnsum - pitch - (n - 1)*(2*xvia + wu - {root2 - 1!r}*(wu + su)) + (n == 1)*2*lead"),
        ("under", "(n > 1)*2*lead + (n - 1)*jog"),
        ("arrays", "(n > 1)*2*n"),
        # cuts a side; the PCell takes round(reach), and Python rounds a tie to the even side
        ("reach", "(wu + 0.06)/1.96 - 0.5"),
        ("cuts", "ternary_fcn(abs(reach - floor(reach) - 0.5) < 1e-6, 2*floor((floor(reach) + 1)/2), floor(reach + 0.5))"),
        ("toparea", "wu*(top + arrays*wu/2)"),
        ("underarea", "wu*(under + arrays*wu/2)"),
        ("topedge", "2*toparea/wu + 2*wu*n"),
        ("underedge", "(n > 1)*(2*underarea/wu + 2*wu*(n + 1))"),

        ("resistance", f"{TOPMETAL2_SHEET!r}*top/wu + {TOPMETAL1_SHEET!r}*under/wu + arrays*{TOPVIA2_CUT!r}/(cuts*cuts)"),
        ("capacitance", f"({area2!r}*toparea + {edge2!r}*topedge + {area1!r}*underarea + {edge1!r}*underedge)*1e-18"),
    )


FUNCTIONS = {
    "abs": abs,
    "floor": math.floor,
    "sqrt": math.sqrt,
    "ln": math.log,
    "asinh": math.asinh,
    "max": max,
    "ternary_fcn": lambda condition, yes, no: yes if condition else no,
}


def evaluate(w, s, d, turns):
    """Every named value of expressions() for a geometry in um."""
    values = {"w": w * 1e-6, "s": s * 1e-6, "d": d * 1e-6, "nr_r": turns}
    for name, expression in expressions():
        values[name] = eval(expression, {"__builtins__": {}, **FUNCTIONS}, values)
    return values


def minimum_diameter(w, s, turns):
    return evaluate(w, s, 0.0, turns)["dmin"]


def number(name, value):
    if value is None:
        raise InductorError(f"inductor2 {name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise InductorError(f"inductor2 {name} = {value!r} is not a number")
    if value <= 0:
        raise InductorError(f"inductor2 {name} = {value!r} must be positive")
    return value


def check(w, s, d, turns):
    """Refuse what the PCell would not draw as asked, naming the parameter, its value and the minimum."""
    turns = number("turns", turns)
    if turns != int(turns):
        raise InductorError(f"inductor2 turns = {turns!r} must be a whole number")
    turns = int(turns)
    w, s, d = number("w", w), number("s", s), number("d", d)
    if w < MINIMUM_WIDTH - 1e-9:
        raise InductorError(f"inductor2 w = {w:g} um is under the minimum {MINIMUM_WIDTH:g} um")
    if s < MINIMUM_SPACE - 1e-9:
        raise InductorError(f"inductor2 s = {s:g} um is under the minimum {MINIMUM_SPACE:g} um")
    # the PCell silently draws dmin for a smaller d, so the model refuses it instead
    smallest = minimum_diameter(w, s, turns)
    if d < smallest - 1e-9:
        raise InductorError(f"inductor2 d = {d:g} um is under the minimum {smallest:g} um "
                            f"for w = {w:g} um, s = {s:g} um and {turns} turns")
    return w, s, d, turns


def spiral(w, s, d, turns):
    """The model of one inductor2; w, s and d in um as the PCell takes them, turns is nr_r."""
    w, s, d, turns = check(w, s, d, turns)
    values = evaluate(w, s, d, turns)
    return Spiral(
        w=values["wu"], s=values["su"], d=values["du"], turns=turns,
        inductance=values["inductance"],
        resistance=values["resistance"],
        capacitance=values["capacitance"],
        length_um=values["top"] + values["under"],
        underpass_um=values["under"],
        area_um2={"TopMetal2": values["toparea"], "TopMetal1": values["underarea"]},
        perimeter_um={"TopMetal2": values["topedge"], "TopMetal1": values["underedge"]},
        vias=int(values["arrays"] * values["cuts"] ** 2),
    )


def pi_elements(model, cshunt=True):
    """Series R and L, and the shunt capacitance split in two equal halves, one at each terminal."""
    half = model.capacitance / 2 if cshunt else 0.0
    return PiModel(model.resistance, model.inductance, half, half)


def drawn_capacitance(area_um2, perimeter_um):
    """Shunt capacitance (F) of drawn metal, area and perimeter given per layer name."""
    total = 0.0
    for layer in set(area_um2) | set(perimeter_um):
        if layer not in FIELD:
            raise InductorError(f"no substrate coefficients for layer {layer}")
        area, edge = FIELD[layer]
        total += area * area_um2.get(layer, 0.0) + edge * perimeter_um.get(layer, 0.0)
    return total * 1e-18


def diameter_for(inductance, w, s, turns):
    """The inner diameter d (um, on the 10 nm grid the model reads d on) that gives the inductance (H)."""
    target = number("inductance", inductance)
    largest = 500.0
    w, s, _, turns = check(w, s, largest, turns)

    def inductance_at(step):
        return spiral(w, s, step / 100, turns).inductance

    # bisect over grid steps; 16 halvings cover every step up to 500 um
    low, high = math.ceil(minimum_diameter(w, s, turns) * 100 - 1e-6), round(largest * 100)
    reach = inductance_at(low), inductance_at(high)
    if not reach[0] <= target <= reach[1]:
        raise InductorError(f"inductor2 inductance = {target * 1e9:g} nH is out of reach: d from {low / 100:g} "
                            f"to {largest:g} um gives {reach[0] * 1e9:.4g} to {reach[1] * 1e9:.4g} nH "
                            f"for w = {w:g} um, s = {s:g} um and {turns} turns")
    for _ in range(16):
        middle = (low + high) // 2
        if inductance_at(middle) < target:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda step: abs(inductance_at(step) - target))
    return round(best / 100, 2)


# segment summation

NODES, WEIGHTS = np.polynomial.legendre.leggauss(64)


def centre_line(values):
    """Centre line of the drawn conductor (um), from the LA pin edge round every turn to the LB pin edge."""
    w, s, d, turns, xvia = values["wu"], values["su"], values["du"], int(values["n"]), values["xvia"]
    bottom = turns * w + (turns - 1) * s + 30 - w
    lanes = []
    for index in range(turns):
        inner = d + 2 * index * (s + w + 0.01)
        low = bottom - index * (w + s) + w / 2
        high = bottom - index * (w + s) + 1.5 * w + inner
        half = (high - low) / 2
        lanes.append((low, high, (low + high) / 2, half, half * (math.sqrt(2) - 1)))

    def partner(index, up):
        # crossovers pair turns (0, 1), (2, 3) ... at the top and (1, 2), (3, 4) ... at the bottom
        if up:
            other = index + 1 if index % 2 == 0 else index - 1
        else:
            other = index + 1 if index % 2 == 1 else index - 1
        return other if 0 <= other < turns else None

    lead = (s + w) / 2 if turns <= 2 else xvia + s + 1.5 * w
    crossing = xvia + w / 2
    points = [(-lead, -1.0), (-lead, lanes[0][0])]
    index, side, up = 0, -1, True
    while True:
        low, high, centre, half, corner = lanes[index]
        arc = [(side * corner, low), (side * half, centre - corner), (side * half, centre + corner), (side * corner, high)]
        points += arc if up else arc[::-1]
        if not up and index == 0:
            points += [(lead, low), (lead, -1.0)]
            break
        other = partner(index, up)
        if other is None:
            side, up = -side, not up
            continue
        here = high if up else low
        there = lanes[other][1] if up else lanes[other][0]
        rise = abs(there - here) / 2
        points += [(side * crossing, here), (side * rise, here), (-side * rise, there), (-side * crossing, there)]
        index, side, up = other, -side, not up
    return simplified(points)


def simplified(points):
    """Drop repeated points and merge collinear runs, since touching collinear filaments have no finite mutual."""
    kept = [points[0]]
    for point in points[1:]:
        if math.dist(point, kept[-1]) < 1e-9:
            continue
        if len(kept) >= 2:
            (x0, y0), (x1, y1) = kept[-2], kept[-1]
            cross = (x1 - x0) * (point[1] - y1) - (y1 - y0) * (point[0] - x1)
            ahead = (x1 - x0) * (point[0] - x1) + (y1 - y0) * (point[1] - y1)
            if abs(cross) < 1e-9 and ahead > 0:
                kept[-1] = point
                continue
        kept.append(point)
    return kept


def bar_inductance(length, width, thickness):
    """Partial self inductance of a straight rectangular bar (Grover), all in metres."""
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / (width + thickness)) + 0.50049
                                           + (width + thickness) / (3 * length))


def filament_mutual(start, end, other_start, other_end):
    """Neumann's formula for two straight filaments in the plane (H, coordinates in um)."""
    start, end, other_start, other_end = (np.asarray(point, float) for point in (start, end, other_start, other_end))
    length, other_length = np.linalg.norm(end - start), np.linalg.norm(other_end - other_start)
    along, other_along = (end - start) / length, (other_end - other_start) / other_length
    cosine = float(along @ other_along)
    # the two diagonals of a crossover cross at right angles; skipping them also skips their singular point
    if abs(cosine) < 1e-12:
        return 0.0
    points = start + np.outer((NODES + 1) / 2 * length, along)
    relative = points - other_start
    position = relative @ other_along
    # pieces of one flat on either side of a crossover are collinear, at zero distance
    distance = np.maximum(np.abs(relative[:, 0] * other_along[1] - relative[:, 1] * other_along[0]), 1e-9)
    inner = np.arcsinh((other_length - position) / distance) + np.arcsinh(position / distance)
    return MU0 / (4 * math.pi) * cosine * float(WEIGHTS @ inner) * length / 2 * 1e-6


def inductance_check(w, s, d, turns):
    """Greenhouse-style summation over the drawn segments: Grover self terms, Neumann mutual terms.

    Filaments run on the centre line and every bar is taken as TopMetal2, 3 um thick.
    """
    w, s, d, turns = check(w, s, d, turns)
    values = evaluate(w, s, d, turns)
    points = centre_line(values)
    segments = list(zip(points[:-1], points[1:]))
    total = 0.0
    for index, (start, end) in enumerate(segments):
        total += bar_inductance(math.dist(start, end) * 1e-6, values["wu"] * 1e-6, TOPMETAL2_THICKNESS * 1e-6)
        for other, (other_start, other_end) in enumerate(segments):
            if other != index:
                total += filament_mutual(start, end, other_start, other_end)
    return total


# coupling of two placed spirals

class Placement(NamedTuple):
    """A PCell instance as KLayout places it: mirror at the x axis, then rotate counter-clockwise, then shift (um)."""
    x: float = 0.0
    y: float = 0.0
    rotation: int = 0
    mirror: bool = False


class Coupling(NamedTuple):
    mutual: float
    coupling: float
    first_inductance: float
    second_inductance: float


def spiral_geometry(name, value):
    """(w, s, d, turns) of one spiral, from a sequence or a mapping, checked as spiral() checks it."""
    if isinstance(value, dict):
        missing = [key for key in ("w", "s", "d", "turns") if key not in value]
        if missing:
            raise InductorError(f"{name} spiral has no {', '.join(missing)}")
        value = (value["w"], value["s"], value["d"], value["turns"])
    if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != 4:
        raise InductorError(f"{name} spiral = {value!r} must be (w, s, d, turns)")
    try:
        return check(*value)
    except InductorError as error:
        raise InductorError(f"{name} spiral: {error}") from None


def placement(name, value):
    label = f"{name} placement".strip()
    if value is None:
        return Placement()
    if isinstance(value, dict):
        unknown = sorted(set(value) - set(Placement._fields))
        if unknown:
            raise InductorError(f"{label} has no field {', '.join(map(str, unknown))}")
        value = Placement(**value)
    if not isinstance(value, Placement):
        if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or not 2 <= len(value) <= 4:
            raise InductorError(f"{label} = {value!r} must be (x, y, rotation, mirror)")
        value = Placement(*value)
    for field in ("x", "y"):
        offset = getattr(value, field)
        if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not math.isfinite(offset):
            raise InductorError(f"{label} {field} = {offset!r} is not a number")
    rotation = value.rotation
    if isinstance(rotation, bool) or not isinstance(rotation, (int, float)) or rotation % 90 != 0:
        raise InductorError(f"{label} rotation = {rotation!r} must be a multiple of 90 degrees")
    if not isinstance(value.mirror, (bool, np.bool_)):
        raise InductorError(f"{label} mirror = {value.mirror!r} must be True or False")
    return value


def placed_centre_line(w, s, d, turns, where=Placement()):
    """Centre line (um, LA to LB) of an inductor2 instance placed in the plane of its parent cell."""
    w, s, d, turns = check(w, s, d, turns)
    where = placement("", where)
    points = np.array(centre_line(evaluate(w, s, d, turns)))
    if where.mirror:
        points[:, 1] = -points[:, 1]
    # exact quarter turns, so a rotated spiral keeps its flats on the axes
    cosine, sine = [(1, 0), (0, 1), (-1, 0), (0, -1)][int(where.rotation // 90) % 4]
    turned = points @ np.array([[cosine, sine], [-sine, cosine]])
    return turned + (where.x, where.y)


def segment_mutuals(points, other_points):
    """filament_mutual of every segment of one polyline (um) with every segment of another, as an array (H)."""
    points, other_points = np.asarray(points, float), np.asarray(other_points, float)
    start, end = points[:-1], points[1:]
    other_start, other_end = other_points[:-1], other_points[1:]
    length = np.linalg.norm(end - start, axis=1)
    other_length = np.linalg.norm(other_end - other_start, axis=1)
    along = (end - start) / length[:, None]
    other_along = (other_end - other_start) / other_length[:, None]
    cosine = along @ other_along.T

    # gauss points on each segment against the closed-form integral along each other segment
    nodes = start[:, None, :] + ((NODES + 1) / 2)[None, :, None] * (length[:, None, None] * along[:, None, :])
    relative = nodes[:, None, :, :] - other_start[None, :, None, :]
    position = np.einsum("ijkc,jc->ijk", relative, other_along)
    distance = np.maximum(np.abs(relative[..., 0] * other_along[None, :, None, 1]
                                 - relative[..., 1] * other_along[None, :, None, 0]), 1e-9)
    inner = (np.arcsinh((other_length[None, :, None] - position) / distance)
             + np.arcsinh(position / distance))
    result = MU0 / (4 * math.pi) * cosine * (inner @ WEIGHTS) * length[:, None] / 2 * 1e-6
    result[np.abs(cosine) < 1e-12] = 0.0
    return result


def polyline_mutual(points, other_points):
    """Mutual inductance (H) of two filament polylines (um), each carrying its current from first to last point."""
    return float(segment_mutuals(points, other_points).sum())


def centre_line_distance(points, other_points):
    """Least distance (um) between two polylines, zero where they cross."""
    points, other_points = np.asarray(points, float), np.asarray(other_points, float)
    start, end = points[:-1, None, :], points[1:, None, :]
    other_start, other_end = other_points[None, :-1, :], other_points[None, 1:, :]

    def cross(first, second):
        return first[..., 0] * second[..., 1] - first[..., 1] * second[..., 0]

    def to_segment(point, low, high):
        span = high - low
        along = np.clip(np.sum((point - low) * span, axis=-1) / np.sum(span * span, axis=-1), 0.0, 1.0)
        return np.linalg.norm(point - (low + along[..., None] * span), axis=-1)

    least = np.minimum.reduce([to_segment(start, other_start, other_end), to_segment(end, other_start, other_end),
                               to_segment(other_start, start, end), to_segment(other_end, start, end)])
    crossing = ((cross(end - start, other_start - start) * cross(end - start, other_end - start) < 0)
                & (cross(other_end - other_start, start - other_start)
                   * cross(other_end - other_start, end - other_start) < 0))
    return float(np.where(crossing, 0.0, least).min())


def mutual_inductance(first, second, first_placement=None, second_placement=None):
    """Signed mutual inductance (H) of two placed inductor2 spirals, current from LA to LB in both.

    Each spiral is (w, s, d, turns) in um, each placement a Placement or (x, y, rotation, mirror).
    """
    first, second = spiral_geometry("first", first), spiral_geometry("second", second)
    first_placement, second_placement = placement("first", first_placement), placement("second", second_placement)
    points = placed_centre_line(*first, first_placement)
    other_points = placed_centre_line(*second, second_placement)

    # refuse touching metal, since it shorts the spirals and coincident filaments have no finite mutual
    apart = centre_line_distance(points, other_points)
    touching = (evaluate(*first)["wu"] + evaluate(*second)["wu"]) / 2
    if apart <= touching + 1e-6:
        raise InductorError(f"the spirals touch or overlap: their centre lines come within {apart:.3f} um, "
                            f"and their half widths add up to {touching:.3f} um")
    return polyline_mutual(points, other_points)


@functools.lru_cache(maxsize=64)
def summed_inductance(w, s, d, turns):
    """inductance_check, cached because a clearance search meets the same two spirals at every step."""
    return float(inductance_check(w, s, d, turns))


def coupling(first, second, first_placement=None, second_placement=None):
    """Mutual inductance and k = M / sqrt(L1 L2) of two placed spirals, every term from the segment summation."""
    mutual = mutual_inductance(first, second, first_placement, second_placement)
    first_inductance = summed_inductance(*spiral_geometry("first", first))
    second_inductance = summed_inductance(*spiral_geometry("second", second))
    return Coupling(mutual, mutual / math.sqrt(first_inductance * second_inductance),
                    first_inductance, second_inductance)


# the ngspice subcircuit

def library():
    parameters = " ".join(f"{name}={value!r}" if isinstance(value, float) else f"{name}={value}"
                          for name, value in DEFAULTS.items())
    lines = [
        "* generated by cartis.inductor; do not edit, write it again with",
        "* python -m cartis.inductor write models/inductor2.lib",
        "* lumped pi model of the SG13_dev inductor2 PCell: w, s, d in metres as xschem writes them, nr_r turns,",
        "* cshunt=0 leaves the shunt capacitance out; pins follow sg13g2_pr/inductor.sym (LA, LB, substrate)",
        f".subckt {LIBRARY_NAME} {' '.join(PINS)} {parameters}",
    ]
    lines += [f".param {name} = {{{expression}}}" for name, expression in expressions()]
    lines += [
        "R1 la mid {resistance}",
        "L1 mid lb {inductance}",
        "C1 la sub {cshunt*capacitance/2}",
        "C2 lb sub {cshunt*capacitance/2}",
        f".ends {LIBRARY_NAME}",
    ]
    return "\n".join(lines) + "\n"


def write(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(library())
    os.replace(temporary, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cartis.inductor")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write", help="write the ngspice subcircuit of inductor2")
    writer.add_argument("path", nargs="?", default="models/inductor2.lib")
    args = parser.parse_args(argv)
    print(f"wrote {write(args.path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
