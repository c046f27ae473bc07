import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from cartis import inductor  # noqa: E402

# between the keep-outs of the widest spirals of neighbouring columns; the coupling study bounds it later.
# Keep-outs must not touch, because their merged GatPoly:nofill grows past the kit's 400 x 400 um (GFil.i)
# and the LVS deck takes two spirals in one keep-out for one device with four terminals.
CLEARANCE = 50.0
# the pitch is rounded up onto this grid (um)
GRID = 0.01
# the keep-out octagon of inductor2 (IND, the fill blocks and PWell:block) is this much wider than its metal
KEEP_OUT = 60.02


class FloorplanError(ValueError):
    pass


def metal(part):
    """Metal width (um) of an inductor2 across its flats, as the PCell draws it: d and w floored onto the
    10 nm grid, then 2 (s + w + 0.01) a turn and w on each side. A d under the PCell's least is refused,
    because the PCell would silently draw its least instead."""
    size = part.size
    try:
        w, s, d, turns = inductor.check(size["w"], size["s"], size["d"], size["nr_r"])
    except inductor.InductorError as error:
        raise FloorplanError(str(error)) from None
    return inductor.evaluate(w, s, d, turns)["dout"]


def outer(part):
    """Outer size (um) of an inductor2: its keep-out octagon across the flats, the extent of the PCell."""
    return metal(part) + KEEP_OUT


def lines(amplifier):
    return {"gate_line": amplifier.gate, "central_line": amplifier.central, "output_line": amplifier.output}


def order(amplifier):
    """The columns from the start of every line to its end; the three lines must agree."""
    found = {name: tuple(line.taps) for name, line in lines(amplifier).items()}
    first = found["gate_line"]
    for name, taps in found.items():
        if taps != first:
            raise FloorplanError(f"{amplifier.path}: matrix.{name}.taps = {list(taps)} and matrix.gate_line.taps = "
                                 f"{list(first)} differ, but the three lines share one column strip for each column")
    return first


def widest(amplifier):
    """The line and spiral index of the widest spiral of the three lines, with its outer size (um)."""
    found = []
    for name, line in lines(amplifier).items():
        for index, spiral in enumerate(line.spirals):
            if spiral is not None:
                try:
                    found.append((outer(spiral), name, index))
                except FloorplanError as error:
                    raise FloorplanError(f"{amplifier.path}: matrix.{name}.spirals[{index}]: {error}") from None
    if not found:
        raise FloorplanError(f"{amplifier.path}: no line holds a spiral")
    size, name, index = max(found)
    return name, index, size


def pitch(amplifier):
    size = widest(amplifier)[2]
    return round(math.ceil(round((size + CLEARANCE) / GRID, 6)) * GRID, 6)


def tap_x(amplifier):
    """x of each column's tap (um), the first column of the lines at 0."""
    step = pitch(amplifier)
    return {column: round(position * step, 6) for position, column in enumerate(order(amplifier))}


def spiral_x(amplifier):
    """Centres (um) of the spirals of a line, start to end: each halfway between its two taps, and the half
    sections a half pitch outside the end taps."""
    step = pitch(amplifier)
    return [round((index - 0.5) * step, 6) for index in range(len(order(amplifier)) + 1)]


def couplings(placed):
    """Mutual inductance and k of every pair of neighbouring spirals of one line, each given as (name, part, x)
    with its leads down at y = 0, current from LA to LB in both."""
    found = []
    for (first, first_part, first_x), (second, second_part, second_x) in zip(placed, placed[1:]):
        geometry = [tuple(part.size[key] for key in ("w", "s", "d", "nr_r")) for part in (first_part, second_part)]
        result = inductor.coupling(geometry[0], geometry[1], inductor.Placement(first_x, 0.0),
                                   inductor.Placement(second_x, 0.0))
        found.append((first, second, result))
    return found
