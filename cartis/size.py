"""Sizing of the 3x2 tapered matrix DA: every device, line element, pad and termination of the design file.

The sizing chooses a handful of levers (M1's width and current, the tier-1 load, M2's and M3's
widths and densities, the gate line's termination and the output line's end network) and builds
everything else from them by the rules of the block: the taper sets each column's ratio, the gate
line's heaviest node sets the delay per node, the central line's impedance is chosen from its
tightest node and the others are padded, and the output line is padded to the same delay. The
matrix model judges every candidate at the corners that bind.
"""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, fields, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
import scipy.optimize

from cartis import bias, design, gmid
from cartis.analysis import extracted, matrix, taper
from cartis.analysis.common import AnalysisError
from cartis.inductor import InductorError, diameter_for
from cartis.passives import PassiveError, cmim_side, rppd_length
from cartis.predict import BIAS_CELL_MA

FINGER_UM = 3.0
LENGTH_UM = 0.13
SPACE_UM = 2.1
GATE_Z0 = 50.0
OUTPUT_Z0 = 50.0
GATE_SPIRAL_UM = 8.0
TERMINATION_SPIRAL_UM = 8.0
CENTRAL_SPIRAL_UM = 4.0
OUTPUT_SPIRAL_UM = 8.0
FEED = {"w": 0.5, "l": 7.35}
RB = {"w": 0.5, "l": 7.0}
RC = {"w": 1.0, "l": 3.6}
CD = {"w": 26.0, "l": 26.0}
CC = {"w": 26.0, "l": 26.0}
UNIT_BLOCK = 2e-12
GATE_BLOCK = 20e-12
DECOUPLER = 150e-12
CONSTRUCTION_PASSES = 3
REFERENCE = ("tt", 27.0)


@lru_cache(maxsize=None)
def cached_tables(folder):
    """One cache of gm/ID tables a process, for the model and the bias cell alike."""
    return bias.Tables(folder)


@lru_cache(maxsize=None)
def cached_parasitics(path):
    """The tables of extracted.load_key, read once a process; None judges the drawn cells and lines as schematics."""
    return extracted.load_key(path)


def drawn_lines(parasitics):
    """The drawn lines' table, whose wiring on the output taps the construction leaves room for; None without one."""
    found = cached_parasitics(parasitics)
    return None if found is None or not found.lines else found.lines


@dataclass(frozen=True)
class Levers:
    m1_fingers: float = 67.0
    m1_density: float = 13.5e-6
    rl: float = 82.3
    m2_width: float = 60.0
    m2_density: float = 28.7e-6
    m3_width: float = 120.0
    m3_density: float = 13.3e-6
    m3_reverse_density: float = 36.0e-6
    termination: float = 50.0
    r6_factor: float = 1.0
    line_speed: float = 1.0
    output_reverse: float = 112.5
    output_reverse_block: float = 5e-12
    output_block: float = 4.48e-12
    choke: float = 8e-9
    # R1 parallel L1 in series with the termination; None leaves them out of the design
    r1: float | None = None
    l1: float | None = None


# starting points: the whole-DA study's variant, the noise study's region (RL of 260 ohm, M1 of about
# 220 um, every M2 1.6 times wider), and each of them with the reference's R1, R2 and L1
REFERENCE_TERMINATION = {"r1": 250.0, "l1": 0.37e-9, "termination": 88.0}
NOISE_REGION = {"rl": 260.0, "m1_fingers": 73.0, "m2_width": 96.0}
# the levers of the sizing loop's last pass, where the next pass starts
LAST_PASS = {"m1_fingers": 63.73237144154784, "m1_density": 1.2841597230759638e-05, "rl": 177.5267155415184,
             "m2_width": 54.290245082157575, "m2_density": 2.2917415478394118e-05, "m3_width": 98.24769036935781,
             "m3_density": 1.126994035003164e-05, "m3_reverse_density": 3.419079440720844e-05,
             "termination": 21.323180632373656, "r6_factor": 0.7548396019890073, "line_speed": 0.9048374180359595,
             "output_reverse": 104.3711422119622, "output_reverse_block": 1.2375118849815127e-11,
             "output_block": 1.5e-11, "choke": 6.549846024623855e-09, "r1": 1000.0, "l1": 4.0470218184736666e-10}
STARTS = {
    "study": Levers(),
    "noise": Levers(**NOISE_REGION),
    "study_termination": Levers(**REFERENCE_TERMINATION),
    "noise_termination": Levers(**NOISE_REGION, **REFERENCE_TERMINATION),
    "last_pass": Levers(**LAST_PASS),
}


# parts of the design file

def mos(width, current):
    """sg13_lv_nmos of 3 um fingers nearest the width, at the current density asked for."""
    fingers = max(2, round(width / FINGER_UM))
    drawn = fingers * FINGER_UM
    return {"w": drawn, "l": LENGTH_UM, "ng": fingers, "id": current * drawn / width}


def resistor(ohm, w=4.0):
    """rppd of at least the given width, widened in 2 um steps until the body is 1 um long or more."""
    while True:
        try:
            length = rppd_length(ohm, w)
        except PassiveError:
            length = 0.0
        if length >= 1.0:
            return {"w": w, "l": length}
        w += 2.0


def capacitor(farad):
    side = cmim_side(farad)
    return {"w": side, "l": side}


@lru_cache(maxsize=None)
def spiral(henry, w):
    """The most compact inductor2 (least outer size) of one to five turns that reaches the inductance."""
    found = []
    for turns in range(1, 6):
        try:
            d = diameter_for(henry, w, SPACE_UM, turns)
        except InductorError:
            continue
        found.append((d + 2 * turns * (w + SPACE_UM), {"w": w, "s": SPACE_UM, "d": d, "nr_r": turns}))
    if not found:
        raise InductorError(f"no spiral of w = {w} um reaches {henry:g} H")
    return dict(min(found, key=lambda item: item[0])[1])


def spiral_rounded(henry, w):
    # 1 pH steps keep the cache small across candidates
    return spiral(round(henry, 12), w)


def pads(needed):
    return [None if value < 1e-15 else capacitor(value) for value in needed]


# construction

def cells(levers, table, ratios):
    """The six column cells; tier 2 keeps each column's transconductance on the taper although the
    reverse-end column runs at a density of its own."""
    entries = {}
    m1 = mos(levers.m1_fingers * FINGER_UM, levers.m1_fingers * FINGER_UM * levers.m1_density)
    unit_gm = table.at(LENGTH_UM, 0.6, table.vgs_for(LENGTH_UM, 0.6, levers.m3_density))["gm_w"]
    reverse_gm = table.at(LENGTH_UM, 0.6, table.vgs_for(LENGTH_UM, 0.6, levers.m3_reverse_density))["gm_w"]
    for k, a in enumerate(ratios):
        # one M2 width in every column, so that every internal pole sees the same gate; current sets a_k
        width = levers.m2_width
        entries[f"cascaded_cell_{k}"] = {"m1": dict(m1), "m2": mos(width, a * width * levers.m2_density),
                                         "rl": resistor(levers.rl), "rb": dict(RB), "cc": dict(CC)}
        density = levers.m3_reverse_density if k == len(ratios) - 1 else levers.m3_density
        width = a * levers.m3_width * (unit_gm / reverse_gm if k == len(ratios) - 1 else 1.0)
        m3 = mos(width, width * density)
        entries[f"cs_cell_{k}"] = {"m3": m3, "mc": dict(m3), "rb": dict(RB), "cb": capacitor(a * UNIT_BLOCK),
                                   "rc": dict(RC), "cd": dict(CD)}
    return entries


TRIM_HZ = 1e9
DENSITY_LIMIT = 40e-6
TRIMS = 4
# gm of M2 grows about as its current to this power where it runs
TRIM_EXPONENT = 0.8


def trim_tier1(entry, amplifier, point, table, temperature, ratios):
    """Rescale the current of M2 in tier-1 columns 1 and 2 so that their transconductance at 1 GHz
    follows a_k; their widths stay equal to column 0's."""
    frequency = matrix.skrf.Frequency(TRIM_HZ, TRIM_HZ, 1, "Hz")
    found = [abs(matrix.column_transconductance(
        matrix.cascaded_cell(amplifier, k, "in", "out", matrix.GROUND, point, temperature), "in", "out", frequency)[0])
        for k in range(len(ratios))]
    changed = False
    for k in range(1, len(ratios)):
        factor = (ratios[k] / ratios[0] * found[0] / found[k]) ** (1 / TRIM_EXPONENT)
        if abs(factor - 1) < 2e-3:
            continue
        entry["cells"][f"cascaded_cell_{k}"]["m2"]["id"] *= factor
        changed = True
    return changed


def trim_tier2(entry, amplifier, point, table, temperature, ratios):
    """Rescale the current of tier-2 columns 1 and 2 so that their transconductance at 1 GHz follows
    a_k, adding fingers where the density would pass 40 uA/um; column 2's density and the cascode's
    source level move its gm off the table's estimate."""
    frequency = matrix.skrf.Frequency(TRIM_HZ, TRIM_HZ, 1, "Hz")
    found = [abs(matrix.column_transconductance(matrix.cs_cell(amplifier, k, "in", "out", point, temperature),
                                                "in", "out", frequency)[0]) for k in range(len(ratios))]
    changed = False
    for k in range(1, len(ratios)):
        factor = (ratios[k] / ratios[0] * found[0] / found[k]) ** (1 / TRIM_EXPONENT)
        if abs(factor - 1) < 2e-3:
            continue
        old = entry["cells"][f"cs_cell_{k}"]["m3"]
        current = old["id"] * factor
        fingers = max(int(old["ng"]), math.ceil(current / (DENSITY_LIMIT * FINGER_UM) - 1e-9))
        m3 = {"w": fingers * FINGER_UM, "l": LENGTH_UM, "ng": fingers, "id": current}
        entry["cells"][f"cs_cell_{k}"].update(m3=m3, mc=dict(m3))
        changed = True
    return changed


def spiral_capacitance(part):
    return matrix.spiral_of(part["w"], part["s"], part["d"], int(part["nr_r"])).capacitance if part else 0.0


def drawn_wiring(lines, label, prefix, taps):
    """The drawn line's wiring capacitance on each tap, from the drawn lines' table; zeros without one."""
    capacitance = next((dict(entry[1]) for entry in lines or () if entry[0] == label), {})
    return {tap: capacitance.get(f"{prefix}_{tap}", 0.0) for tap in taps}


def line(taps, impedances, tau, cell_capacitance, width, reverse_half, forward_half, fixed_impedance=True,
         wiring=None):
    """Spirals and pads of one line of node impedances Z_k at the delay tau.

    Node k holds Z_k tau of series inductance and tau / Z_k of capacitance. A spiral between two
    taps carries half of each node's inductance, an end spiral the half of its own node. The drawn
    line's wiring capacitance on a tap (wiring, by tap) is held by the node as the cells are. Where
    fixed_impedance is false the impedances are scaled down together until no node needs negative
    padding, and the scale is returned."""
    wiring = {tap: 0.0 for tap in taps} if wiring is None else wiring
    spirals = [None] * (len(taps) + 1)
    scale = 1.0
    for _ in range(CONSTRUCTION_PASSES):
        z = [value * scale for value in impedances]
        if reverse_half:
            spirals[0] = spiral_rounded(z[0] * tau / 2, width)
        for index in range(1, len(taps)):
            spirals[index] = spiral_rounded((z[index - 1] + z[index]) * tau / 2, width)
        if forward_half:
            spirals[-1] = spiral_rounded(z[-1] * tau / 2, width)
        held = [cell_capacitance[tap] + wiring[tap]
                + (spiral_capacitance(spirals[index]) + spiral_capacitance(spirals[index + 1])) / 2
                for index, tap in enumerate(taps)]
        if not fixed_impedance:
            scale = min(tau / (impedance * capacitance) for impedance, capacitance in zip(impedances, held))
    z = [value * scale for value in impedances]
    needed = [tau / impedance - capacitance for impedance, capacitance in zip(z, held)]
    return spirals, needed, scale, held


def construct(levers, table, temperature=27.0, vdd=1.2, supply_inductance=1e-9, columns=3, s=3.0, tables=None,
              lines=None):
    """A whole design from the levers; the lines are built on the nominal operating point, and the
    bias cell, where the tables' folder is given, is sized for the columns' densities. lines, where
    given, is the drawn lines' table (cartis.line_parasitics.frozen), whose wiring on the output line's
    taps its pads leave room for."""
    shape = taper.coefficients({"columns": columns, "s": s})
    ratios = shape.a
    taps = list(range(columns - 1, -1, -1))
    entry = {"cells": cells(levers, table, ratios)}
    matrix_entry = {
        "shape": {"columns": columns, "s": s},
        "supply": {"vdd": vdd, "inductance": supply_inductance},
        "gate_line": {"input_block": capacitor(GATE_BLOCK), "spirals": [None] * (columns + 1), "taps": taps,
                      "pads": [None] * columns,
                      "termination": {"r1": None if levers.r1 is None else resistor(levers.r1),
                                      "l1": None if levers.l1 is None else spiral_rounded(levers.l1,
                                                                                          TERMINATION_SPIRAL_UM),
                                      "r2": resistor(levers.termination), "block": capacitor(GATE_BLOCK)},
                      "feed": dict(FEED)},
        "central_line": {"reverse": None, "spirals": [None] * (columns + 1), "taps": taps, "pads": [None] * columns,
                         "r6": resistor(50.0), "decoupler": None},
        "output_line": {"reverse": {"r": resistor(levers.output_reverse, 2.0),
                                    "block": capacitor(levers.output_reverse_block)},
                        "spirals": [None] * (columns + 1), "taps": taps, "pads": [None] * columns,
                        "choke": spiral_rounded(levers.choke, OUTPUT_SPIRAL_UM),
                        "output_block": capacitor(levers.output_block)},
    }
    entry["matrix"] = matrix_entry
    placeholder = spiral_rounded(1e-9, GATE_SPIRAL_UM)
    for name in ("gate_line", "central_line", "output_line"):
        matrix_entry[name]["spirals"] = [placeholder] * (columns + 1)
    matrix_entry["central_line"]["spirals"][0] = None

    # decoupler at R6's return: Q of 1 against the supply inductance
    if supply_inductance > 0:
        matrix_entry["central_line"]["decoupler"] = {
            "c": capacitor(DECOUPLER), "r": resistor(math.sqrt(supply_inductance / DECOUPLER), 20.0)}

    tau = 25e-12
    b = [1 / a for a in ratios[:-1]] + [s / ratios[-1]]
    impedance_ratio = [b[tap] for tap in taps]
    for _ in range(CONSTRUCTION_PASSES):
        amplifier = design.amplifier_from(entry, "sizing")
        point = matrix.operating_point(amplifier, table, temperature, vdd)
        for _ in range(TRIMS):
            if not (trim_tier1(entry, amplifier, point, table, temperature, ratios)
                    | trim_tier2(entry, amplifier, point, table, temperature, ratios)):
                break
            amplifier = design.amplifier_from(entry, "sizing")
            point = matrix.operating_point(amplifier, table, temperature, vdd)
        held = {label: {tap: matrix.tap_capacitance(amplifier, point, temperature, label, tap) for tap in taps}
                for label in ("gate", "central", "output")}

        # gate line: the heaviest node sets the delay, the others are padded up to it
        for _ in range(CONSTRUCTION_PASSES):
            gate_spirals, gate_needed, _, gate_held = line(taps, [GATE_Z0] * columns, tau, held["gate"],
                                                           GATE_SPIRAL_UM, True, True)
            tau = GATE_Z0 * max(gate_held)
        gate_spirals, gate_needed, _, _ = line(taps, [GATE_Z0] * columns, tau, held["gate"], GATE_SPIRAL_UM,
                                               True, True)

        # central line: the tightest node sets Z0c, the open reverse end has no half section
        later = tau * levers.line_speed
        central_spirals, central_needed, scale, _ = line(taps, [50.0 * ratio for ratio in impedance_ratio], later,
                                                         held["central"], CENTRAL_SPIRAL_UM, False, True,
                                                         fixed_impedance=False)
        z0c = 50.0 * scale

        # output line: 50 ohm at rfout and padded to the central line's delay, its pads less the drawn wiring
        output_spirals, output_needed, _, _ = line(taps, [OUTPUT_Z0 * ratio for ratio in impedance_ratio], later,
                                                   held["output"], OUTPUT_SPIRAL_UM, True, True,
                                                   wiring=drawn_wiring(lines, "output", "out", taps))

        matrix_entry["gate_line"].update(spirals=gate_spirals, pads=pads(gate_needed))
        matrix_entry["central_line"].update(spirals=central_spirals, pads=pads(central_needed),
                                            r6=resistor(z0c * levers.r6_factor))
        matrix_entry["output_line"].update(spirals=output_spirals, pads=pads(output_needed))
    if tables is not None:
        entry["cells"]["bias_cell"] = bias.size(entry, tables, "sizing")
    return entry, {"tau": tau, "z0c": z0c}


# judging a candidate

# the corners that judge every candidate: typical, slow hot at low supply (it binds S21 and NF),
# slow cold at low supply (M1's headroom) and fast cold at high supply (stability and current)
JUDGES = (("tt", 27.0, 1.2), ("ss", 85.0, 1.08), ("ss", -40.0, 1.08), ("ff", -40.0, 1.32))
MARGIN_V = 0.1
# how far past a bound counts as one unit of cost. NF is the row most at risk, so 0.05 dB of it weighs
# as much as 1 dB of S21; abs(delta) sits near 0.95 above the lines' cutoff whatever the levers do, so
# its unit is wide enough that it does not steer the search alone
SCALES = {"s21_min_db": 1.0, "nf_avg_db": 0.05, "s11_max_db": 2.0, "s22_max_db": 0.5, "delta_max": 0.05,
          "k_min": 0.05, "idd_typical_ma": 1.0, "idd_worst_ma": 1.0, "margin_v": 0.02}
# a limit of the specification weighs this much more than a target of the budget
LIMIT_WEIGHT = 10.0
# the judging grid holds both band edges and 0.25 GHz steps inside the band, where S11 and S22 peak
JUDGE_GRID = np.concatenate(([0.1e9, 0.5e9], np.arange(1e9, 8e9 + 1, 0.25e9), np.arange(9e9, 30e9 + 1, 1e9)))
NOISE_POINTS = matrix.NOISE_POINTS


def figures_at(amplifier, tables, corner, temperature, vdd, supply_inductance, parasitics=None,
               resistors="res_typ", capacitors="cap_typ"):
    loaded = cached_tables(tables)
    table = loaded("nmos", corner, temperature)
    solution = bias.at_corner(amplifier, loaded, corner, temperature, vdd, resistor_corner=resistors)
    conditions = matrix.Conditions(corner, temperature, vdd, supply_inductance, resistors=resistors,
                                   capacitors=capacitors)
    result = matrix.simulate(amplifier, table, conditions, noise_points=NOISE_POINTS, detail=False,
                             frequencies=JUDGE_GRID, bias=solution, parasitics=cached_parasitics(parasitics))
    found = dict(result.figures)
    if solution is None:
        found["idd_ma"] += BIAS_CELL_MA
    found["idd_typical_ma"] = found["idd_worst_ma"] = found["idd_ma"]
    found["margin_v"] = min(device.margin for device in result.bias.devices.values())
    return found


@dataclass(frozen=True)
class Crossing:
    """A transistor corner crossed with the kit's passive corners, judged against targets of its own."""
    label: str
    process: str
    temperature: float
    vdd: float
    resistors: str
    capacitors: str
    targets: tuple


def crossings_of(specification):
    """The crossings that the specification marks as judged, with their own targets."""
    targets = tuple(sorted(specification.crossing_targets.items()))
    return tuple(Crossing(f"{crossing.process} {crossing.resistors}/{crossing.capacitors} {crossing.temperature:g} C "
                          f"{crossing.vdd:g} V", crossing.process, crossing.temperature, crossing.vdd,
                          crossing.resistors, crossing.capacitors, targets)
                 for crossing in specification.crossings if crossing.judged)


def shortfall(bound, value, scale):
    """How far a value lies past a bound, in units of its scale; 0 where the bound holds."""
    if bound.minimum is not None:
        past = bound.minimum - value
    else:
        past = value - bound.maximum
    return max(0.0, past) / scale


def bounds_of(spec):
    """The rows that sizing judges, with currents in mA as the model prints them."""
    def in_ma(bound):
        if not bound.name.startswith("idd"):
            return bound
        return replace(bound, minimum=None if bound.minimum is None else bound.minimum * 1e3,
                       maximum=None if bound.maximum is None else bound.maximum * 1e3)

    names = [name for name in SCALES if name != "margin_v"]
    limits = {name: in_ma(spec.limits[name]) for name in names}
    targets = {name: in_ma(spec.targets[name]) for name in names}
    margin = spec_bound("margin_v", MARGIN_V)
    targets["margin_v"] = margin
    return limits, targets


def spec_bound(name, minimum):
    from cartis.spec import Bound
    return Bound(name, minimum, None)


def applies(bound, corner, temperature, vdd):
    if bound.at is None:
        return True
    return (bound.at.process, bound.at.temperature, bound.at.vdd) == (corner, temperature, vdd)


def judge(levers, tables, limits, targets, supply_inductance, scales=None, parasitics=None, crossings=()):
    """Cost of a candidate: the squared shortfalls of targets and limits over the judging corners, and at
    each crossing those of its own targets, of the saturation margin and of every limit that holds at
    all corners."""
    scales = SCALES if scales is None else scales
    nominal = cached_tables(tables)("nmos", *REFERENCE)
    try:
        entry, built = construct(levers, nominal, supply_inductance=supply_inductance, tables=cached_tables(tables),
                                 lines=drawn_lines(parasitics))
        amplifier = design.amplifier_from(entry, "candidate")
        report = {}
        cost = 0.0
        for corner, temperature, vdd in JUDGES:
            found = figures_at(amplifier, tables, corner, temperature, vdd, supply_inductance, parasitics)
            for name, scale in scales.items():
                if name in targets and applies(targets[name], corner, temperature, vdd):
                    cost += shortfall(targets[name], found[name], scale) ** 2
                if name in limits and applies(limits[name], corner, temperature, vdd):
                    cost += LIMIT_WEIGHT * shortfall(limits[name], found[name], scale) ** 2
            report[f"{corner} {temperature:g} C {vdd:g} V"] = found
        for crossing in crossings:
            found = figures_at(amplifier, tables, crossing.process, crossing.temperature, crossing.vdd,
                               supply_inductance, parasitics, crossing.resistors, crossing.capacitors)
            own = dict(crossing.targets)
            if "margin_v" in targets:
                own["margin_v"] = targets["margin_v"]
            for name, scale in scales.items():
                if name in own:
                    cost += shortfall(own[name], found[name], scale) ** 2
                if name in limits and limits[name].at is None:
                    cost += LIMIT_WEIGHT * shortfall(limits[name], found[name], scale) ** 2
            report[crossing.label] = found
        # among candidates that meet every target the lower current wins
        cost += 1e-3 * report["tt 27 C 1.2 V"]["idd_ma"]
        # six significant digits, so that rounding noise between machines can't change a decision
        return float(f"{cost:.6g}"), report, built
    except (AnalysisError, InductorError, PassiveError, gmid.GmidError, design.DesignError, bias.BiasError) as error:
        return math.inf, {"error": str(error)}, {}


# the search

RANGES = {
    "m1_fingers": (30.0, 120.0),
    "m1_density": (6e-6, 40e-6),
    "rl": (40.0, 320.0),
    "m2_width": (20.0, 160.0),
    "m2_density": (10e-6, 60e-6),
    "m3_width": (50.0, 250.0),
    "m3_density": (6e-6, 30e-6),
    "m3_reverse_density": (10e-6, 40e-6),
    "termination": (20.0, 120.0),
    "r6_factor": (0.4, 2.0),
    "line_speed": (0.7, 1.4),
    "output_reverse": (60.0, 200.0),
    "output_reverse_block": (1e-12, 20e-12),
    "output_block": (2e-12, 15e-12),
    "choke": (3e-9, 15e-9),
    "r1": (20.0, 1000.0),
    "l1": (0.1e-9, 5e-9),
}
FIRST_STEP = 0.2
GROWTH = 1.5
ROUNDS = 24


def moved(levers, name, factor, ranges=None):
    """The levers with one of them scaled and held in its range; a lever left out of the design stays out."""
    value = getattr(levers, name)
    if value is None:
        return levers
    low, high = (RANGES if ranges is None else ranges)[name]
    return replace(levers, **{name: min(high, max(low, value * factor))})


def judged(arguments):
    return judge(*arguments)


def search(start, tables, limits, targets, supply_inductance, rounds=ROUNDS, jobs=4, log=print, scales=None,
           ranges=None, parasitics=None, crossings=()):
    """Compass search in the logarithm of every lever. Each round tries one step up and one down on
    every lever, then every lever that helped moved together, and keeps the best of them that lowers
    the cost, widening the steps that were taken; a round in which nothing helps halves every step.
    The count of rounds is fixed and ties go to the first candidate, so a run is repeatable."""
    ranges = RANGES if ranges is None else ranges
    names = [name for name in ranges if getattr(start, name) is not None]
    steps = {name: FIRST_STEP for name in names}
    best = start
    for name in names:
        best = moved(best, name, 1.0, ranges)
    best_cost, best_report, best_built = judge(best, tables, limits, targets, supply_inductance, scales, parasitics,
                                               crossings)
    if not math.isfinite(best_cost):
        raise AnalysisError(f"the starting point can't be built: {best_report['error']}")
    history = [(0, best_cost, "start", best)]
    log(f"round 0: cost {best_cost:.6g}")
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for number in range(1, rounds + 1):
            candidates = []
            for name in names:
                for sign in (1, -1):
                    candidate = moved(best, name, math.exp(sign * steps[name]), ranges)
                    if candidate != best:
                        candidates.append((name, sign, candidate))
            arguments = [(candidate, tables, limits, targets, supply_inductance, scales, parasitics, crossings)
                         for _, _, candidate in candidates]
            results = list(pool.map(judged, arguments))
            index = min(range(len(results)), key=lambda i: (results[i][0], i)) if results else None

            # every lever that helped on its own, moved together
            helped = {}
            for (name, sign, _), result in zip(candidates, results):
                if result[0] < best_cost and (name not in helped or result[0] < helped[name][1]):
                    helped[name] = (sign, result[0])
            combined = None
            if len(helped) > 1:
                together = best
                for name, (sign, _) in helped.items():
                    together = moved(together, name, math.exp(sign * steps[name]), ranges)
                combined = (together, judge(together, tables, limits, targets, supply_inductance, scales,
                                            parasitics, crossings))

            if combined is not None and combined[1][0] < min(best_cost, results[index][0]):
                best = combined[0]
                best_cost, best_report, best_built = combined[1]
                for name in helped:
                    steps[name] *= GROWTH
                step = "together: " + ", ".join(f"{name} to {getattr(best, name):.4g}" for name in helped)
            elif index is not None and results[index][0] < best_cost:
                name, sign, best = candidates[index]
                best_cost, best_report, best_built = results[index]
                steps[name] *= GROWTH
                step = f"{name} {'up' if sign > 0 else 'down'} to {getattr(best, name):.4g}"
            else:
                steps = {name: value / 2 for name, value in steps.items()}
                step = "no step helps, steps halved"
            log(f"round {number}: cost {best_cost:.6g}, {step}")
            history.append((number, best_cost, step, best))
    return best, best_cost, best_report, best_built, history


# attempts on the rows at risk: each changes what the search may do or how it weighs a row, and
# writes its result apart from the design
# writes its result apart from the design. Every attempt weighs NF as S21 (its unit 0.25 dB).
ATTEMPTS = {
    "balanced": "NF weighed as S21: what the levers give when no row is put first",
    "current": "NF weighed as S21 and the idd targets at the specification's limits (25 mA typical, 35 mA worst)",
    "delta": "NF weighed as S21, abs(delta) weighed 5 times more and M1 free down to 10 fingers",
}
BALANCED_NF = 0.25


def attempt_setup(name, limits, targets):
    scales, ranges = dict(SCALES), dict(RANGES)
    if name is None:
        return targets, scales, ranges
    if name not in ATTEMPTS:
        raise ValueError(f"attempt {name!r} is not one of {', '.join(ATTEMPTS)}")
    scales["nf_avg_db"] = BALANCED_NF
    if name == "current":
        targets = dict(targets, idd_typical_ma=limits["idd_typical_ma"], idd_worst_ma=limits["idd_worst_ma"])
    elif name == "delta":
        scales["delta_max"] = SCALES["delta_max"] / math.sqrt(5)
        ranges["m1_fingers"] = (10.0, RANGES["m1_fingers"][1])
    return targets, scales, ranges


# the command

UNIT_CELLS = ("cascaded_cell", "cs_cell", "spiral_test")
ERRORS = (AnalysisError, InductorError, PassiveError, gmid.GmidError, design.DesignError, bias.BiasError, OSError,
          ValueError)


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text(text)
    os.replace(temporary, path)


def sized(specification, tables, rounds, jobs, keep, log=print, attempt=None, parasitics=None, starts=None):
    """The design file's text: the search from each start in turn, then the full design of the best. Ties go
    to the start named first."""
    from cartis.spec import SpecError

    if (specification.columns, specification.s) != (3, 3.0):
        raise SpecError(f"{specification.path}: the sizing knows the 3x2 matrix with S = 3 only")
    starts = list(STARTS) if starts is None else list(starts)
    unknown = [name for name in starts if name not in STARTS]
    if not starts or unknown:
        raise ValueError(f"start {', '.join(unknown) or '(none)'} is not one of {', '.join(STARTS)}")
    limits, targets = bounds_of(specification)
    targets, scales, ranges = attempt_setup(attempt, limits, targets)
    crossings = crossings_of(specification)
    results = {}
    for name in starts:
        log(f"start {name}")
        results[name] = search(STARTS[name], tables, limits, targets, specification.supply_inductance,
                               rounds=rounds, jobs=jobs, log=log, scales=scales, ranges=ranges,
                               parasitics=parasitics, crossings=crossings)
    chosen = min(starts, key=lambda name: (results[name][1], starts.index(name)))
    best, cost, report, built, history = results[chosen]
    nominal = gmid.load(tables, "nmos", *REFERENCE)
    entry, built = construct(best, nominal, vdd=specification.vdd, supply_inductance=specification.supply_inductance,
                             tables=cached_tables(tables), columns=specification.columns, s=specification.s,
                             lines=drawn_lines(parasitics))
    cells = dict(keep)
    cells.update(entry["cells"])
    text = json.dumps({
        "about": f"generated by cartis size from {specification.path}; lengths and widths in um, currents in A. "
                 f"cascaded_cell, cs_cell and spiral_test are the drawn unit cells and are kept as they were",
        "sizing": {"attempt": attempt, "parasitics": parasitics[0] if isinstance(parasitics, tuple) else parasitics,
                   "line_parasitics": parasitics[1] if isinstance(parasitics, tuple) else None, "start": chosen,
                   "levers": asdict(best), "cost": cost,
                   "rounds": rounds, "tau_s": built["tau"], "z0c_ohm": built["z0c"], "judged": report,
                   "starts": {name: {"cost": results[name][1], "levers": asdict(results[name][0]),
                                     "judged": results[name][2]} for name in starts}},
        "cells": cells,
        "matrix": entry["matrix"],
    }, indent=2) + "\n"
    return text, report


def main(argv=None):
    from cartis import spec as specs

    parser = argparse.ArgumentParser(prog="cartis size")
    parser.add_argument("spec", nargs="?", default="specs/matrix_da.yaml")
    parser.add_argument("--design", default="design/matrix_da.json", help="the file whose unit cells are kept")
    parser.add_argument("--output", default="build/size/matrix_da.json")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--rounds", type=int, default=ROUNDS)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--attempt", choices=sorted(ATTEMPTS), help="an attempt on the rows at risk, written apart")
    parser.add_argument("--parasitics", help="the extracted cells' table (design/parasitics.json) that the judge adds")
    parser.add_argument("--line-parasitics", help="the drawn lines' table (design/line_parasitics.json) that the "
                        "judge adds and the output pads leave room for; needs --parasitics")
    parser.add_argument("--start", action="append", choices=list(STARTS),
                        help="a starting point of the search, repeated for more; every start by default")
    args = parser.parse_args(argv)
    if args.rounds < 0 or args.jobs < 1:
        print("cartis size: --rounds must be 0 or more and --jobs 1 or more", file=sys.stderr)
        return 2
    try:
        specification = specs.load(args.spec)
        current = design.load(args.design)
        keep = {name: current["cells"][name] for name in UNIT_CELLS if name in current["cells"]}
        if args.line_parasitics is not None and args.parasitics is None:
            raise ValueError("--line-parasitics needs --parasitics")
        parasitics = args.parasitics if args.line_parasitics is None else (args.parasitics, args.line_parasitics)
        if parasitics is not None:
            cached_parasitics(parasitics)
        text, report = sized(specification, args.tables, args.rounds, args.jobs, keep, attempt=args.attempt,
                             parasitics=parasitics, starts=args.start)
        design.amplifier_from(json.loads(text), args.output)
        write(args.output, text)
    except (specs.SpecError, *ERRORS) as error:
        print(f"cartis size: {error}", file=sys.stderr)
        return 1
    sizing = json.loads(text)["sizing"]
    for name, result in sizing["starts"].items():
        print(f"start {name}: cost {result['cost']:.6g}{', chosen' if name == sizing['start'] else ''}")
    for corner, found in report.items():
        print(f"{corner}: " + ", ".join(f"{name} {found[name]:.4g}" for name in
                                         ("s21_min_db", "s11_max_db", "s22_max_db", "nf_avg_db", "k_min", "delta_max",
                                          "idd_ma", "margin_v")))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
