"""Writes the two hand-picked designs of the whole DA that the matrix model is held to.

first_budget.json: the first-budget gain cells (columns tapered by RL, tier 2 by width), lines built
for the taper at the gate line's 25 ps a node, the reference's RL termination and a matched central
reverse end. Its upper band collapses.
flat.json: the variant of the whole-DA study that closed the band at tt (gate line matched, central
reverse end open, cells re-sized, lines padded).

Run from the repository's root: .venv/bin/python tests/cases/designs/write_designs.py
"""

import json
import sys
from pathlib import Path

from cartis.size import capacitor, resistor, spiral

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
A = (1.0, 2 / 3, 4 / 3)
TAPS = [2, 1, 0]


def mos(w, ng, current):
    return {"w": w, "l": 0.13, "ng": ng, "id": current}


def pads(values):
    return [None if value == 0 else capacitor(value) for value in values]


def tapered(z, tau):
    """Spirals of a line whose node k holds Z_k tau of series inductance, half on each side."""
    inner = [(z[k] + z[k + 1]) / 2 * tau for k in range(len(z) - 1)]
    return z[0] * tau / 2, inner, z[-1] * tau / 2


def cells(tier1, tier2, rl_ohms, cb):
    entries = {}
    for k, (m2, rl) in enumerate(zip(tier1, rl_ohms)):
        entries[f"cascaded_cell_{k}"] = {
            "m1": m2[0], "m2": m2[1], "rl": resistor(rl, 4.0), "rb": {"w": 0.5, "l": 7.0}, "cc": {"w": 26.0, "l": 26.0}}
    for k, (m3, block) in enumerate(zip(tier2, cb)):
        entries[f"cs_cell_{k}"] = {
            "m3": m3, "mc": dict(m3), "rb": {"w": 0.5, "l": 7.0}, "cb": {"w": block, "l": block},
            "rc": {"w": 1.0, "l": 3.6}, "cd": {"w": 26.0, "l": 26.0}}
    return entries


def first_budget():
    m1 = mos(200.0, 50, 2.0e-3)
    m2 = mos(60.0, 20, 0.75e-3)
    tier2 = [mos(120.0, 40, 1.5e-3), mos(81.0, 27, 1.0125e-3), mos(159.0, 53, 1.9875e-3)]
    tau = 25e-12
    z = [112.5, 75.0, 50.0]
    start, inner, end = tapered(z, tau)
    return {
        "cells": cells([(m1, m2)] * 3, tier2, [82.3 * a for a in A], [36.5] * 3),
        "matrix": {
            "shape": {"columns": 3, "s": 3},
            "supply": {"vdd": 1.2, "inductance": 0.0},
            "gate_line": {
                "input_block": capacitor(20e-12),
                "spirals": [spiral(0.61e-9, 8.0), spiral(1.25e-9, 8.0), spiral(1.25e-9, 8.0), spiral(0.61e-9, 8.0)],
                "taps": TAPS, "pads": [None] * 3,
                "termination": {"r1": resistor(250.0, 2.0), "l1": spiral(0.37e-9, 8.0), "r2": resistor(88.0, 4.0),
                                "block": capacitor(20e-12)},
                "feed": {"w": 0.5, "l": 7.35}},
            "central_line": {
                "reverse": {"r": resistor(112.5, 2.0), "block": capacitor(5e-12)},
                "spirals": [spiral(start, 4.0)] + [spiral(value, 4.0) for value in inner] + [spiral(end, 4.0)],
                "taps": TAPS, "pads": [None] * 3,
                "r6": resistor(50.0, 4.0), "decoupler": None},
            "output_line": {
                "reverse": {"r": resistor(112.5, 2.0), "block": capacitor(5e-12)},
                "spirals": [spiral(start, 8.0)] + [spiral(value, 8.0) for value in inner] + [spiral(end, 8.0)],
                "taps": TAPS, "pads": [None] * 3,
                "choke": spiral(8e-9, 8.0), "output_block": capacitor(4.48e-12)},
        },
    }


def flat():
    m1 = mos(200.0, 50, 2.7e-3)
    tier1 = [(m1, mos(60.0, 20, 1.72e-3)), (m1, mos(39.0, 13, 1.12e-3)), (m1, mos(81.0, 27, 2.32e-3))]
    tier2 = [mos(120.0, 40, 1.59e-3), mos(60.0, 20, 1.05e-3), mos(75.0, 25, 2.70e-3)]
    return {
        "cells": cells(tier1, tier2, [82.3] * 3, [36.5] * 3),
        "matrix": {
            "shape": {"columns": 3, "s": 3},
            "supply": {"vdd": 1.2, "inductance": 0.0},
            "gate_line": {
                "input_block": capacitor(20e-12),
                "spirals": [spiral(0.61e-9, 8.0), spiral(1.25e-9, 8.0), spiral(1.25e-9, 8.0), spiral(0.61e-9, 8.0)],
                "taps": TAPS, "pads": [None] * 3,
                "termination": {"r1": None, "l1": None, "r2": resistor(50.0, 4.0), "block": capacitor(20e-12)},
                "feed": {"w": 0.5, "l": 7.35}},
            "central_line": {
                "reverse": None,
                "spirals": [None, spiral(2.36e-9, 4.0), spiral(1.29e-9, 4.0), spiral(0.52e-9, 4.0)],
                "taps": TAPS, "pads": pads([0.0, 117e-15, 222e-15]),
                "r6": resistor(45.0, 4.0), "decoupler": None},
            "output_line": {
                "reverse": {"r": resistor(112.5, 2.0), "block": capacitor(5e-12)},
                "spirals": [spiral(1.29e-9, 8.0), spiral(2.16e-9, 8.0), spiral(1.44e-9, 8.0), spiral(0.58e-9, 8.0)],
                "taps": TAPS, "pads": pads([57e-15, 167e-15, 312e-15]),
                "choke": spiral(8e-9, 8.0), "output_block": capacitor(4.48e-12)},
        },
    }


def write(path, design, about):
    text = json.dumps({"about": about, **design}, indent=2) + "\n"
    path.write_text(text)
    print(f"wrote {path.relative_to(ROOT)}")


def main():
    note = "written by tests/cases/designs/write_designs.py; lengths and widths in um, currents in A"
    write(HERE / "first_budget.json", first_budget(), f"first-budget DA whose upper band collapses, {note}")
    write(HERE / "flat.json", flat(), f"whole-DA study variant flat to 8 GHz at tt, {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
