"""The constant-gm bias cell: its sizing from the design's densities, its loop from the gm/ID tables, and its runs."""

import argparse
import copy
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from cartis import design as designs
from cartis import gmid, passives, spice
from cartis.cells import BIAS_OUTPUTS, CELLS, COLUMNS
from cartis.sweep import CORNERS, TEMPERATURES

CELL = "bias_cell"
OUTPUTS = BIAS_OUTPUTS
PORTS = CELLS[CELL]["ports"]
# mirror PMOS and diode replica of each output
BRANCHES = {port: (f"mp{port[1:]}", f"mr{port[1:]}") for port in OUTPUTS}
MOS = ("mn1", "mn2", "mn3", "mp1", "mp2", "ma1", "ma2", "ma3", "ma4",
       *(name for pair in BRANCHES.values() for name in pair), "ms1", "ms2", "ms3", "mcas")
RESISTORS = ("rb", "rs", "rd", "ra", "rcas")
REFERENCE = ("tt", 27.0)

# sizing rules
K = 4
# The pair and the replicas keep the fingers of the devices that they copy. Every 0.13 um finger draws its own L,
# so a replica needs nine fingers or more to hold the L term of its current to 1%.
CORE_FINGERS = 9
REPLICA_FINGERS = 9
PMOS_LENGTH_UM = 0.26
PMOS_FINGER_UM = 6.0
PMOS_DENSITY = 4e-6
RB_WIDTH_UM = 2.0
RB_LENGTH_UM = 4.0
SHUNT_WIDTH_UM = 0.5
CASCODE_FEED_OHM = 2000.0
CASCODE_FEED_WIDTH_UM = 1.0
# The amplifier holds d2 at vn, so that MP2 sees the drain level of MP1 and of every output mirror and MN2 keeps a
# drain level that does not follow vdd. RD (rhigh, about 16 kohm) ties d2 to vn: it carries no current at balance,
# so its value does not matter, and it keeps the amplifier off in the zero-current state.
AMPLIFIER_CURRENT = 10e-6
AMPLIFIER_FINGERS = 2
AMPLIFIER_FINGER_UM = 3.0
AMPLIFIER_LENGTH_UM = 0.26
AMPLIFIER_TAIL_WIDTH_UM = 0.5
TIE = {"w": 0.5, "l": 5.0}
# MN3 shares MN2's gate and source but has its drain on vdd, so its current through R_B grows with vdd through its
# short channel. Half of MN2's fingers cancel the rise of M1's own current with its drain level from 1.08 to 1.32 V.
TWIN_FINGERS = 2 * CORE_FINGERS
# The shunt across MN1 holds the loop gain under one at leakage currents, so that the cell has a zero-current
# state for the start-up path to leave. Its share of the reference falls as vn falls with temperature, which
# offsets the temperature coefficient of R_B; 14% levels gm from -40 to 125 C. At 20% the .op found the
# zero-current state at ss, 85 C.
SHUNT_SHARE = 0.14
STARTUP = {
    "ms1": {"w": 0.3, "l": 10.0, "ng": 1},
    "ms2": {"w": 1.0, "l": 0.13, "ng": 1},
    "ms3": {"w": 1.0, "l": 0.13, "ng": 1},
}
CASCODE_DECOUPLER = {"w": 20.0, "l": 5.0, "ng": 4}

# The gm of M1 at vg1 may spread by this much about its tt, 27 C value over the five corners and -40 to 125 C at
# each supply, and move by GM_SUPPLY from 1.08 to 1.32 V.
GM_SPREAD = 0.025
GM_SUPPLY = 0.01
SUPPLY_LIMIT_A = 2.5e-3
# sigma of each output current from mismatch, the error common to every column
SIGMA_BUDGET = 0.03
MARGIN_V = 0.1
STARTUP_TOLERANCE = 0.02
DEAD_SHARE = 0.01
# R_B carries 50 mV or more when the cell runs and under 1 mV in its zero-current state
LIVE_LEVEL_V = 0.02
# the loop solution against ngspice's .op on the extracted cell
LEVEL_TOLERANCE_V = 0.005
CURRENT_TOLERANCE = 0.03
# the start-up device that pulls vp down; it must stay off by MARGIN_V of VT while the reference runs
STARTUP_DEVICE = "MS3"
# devices that are not meant to be in saturation: the start-up switch and the decoupler
UNSATURATED = {"MS2": "the start-up switch holds st at vss in triode while the reference runs",
               "MCAS": "the cascode gate decoupler is a capacitor, with drain and source on vss"}


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class Target:
    """A biased device group: finger width and length (um) and current density (A/um)."""
    source: str
    finger: float
    l: float
    density: float


@dataclass
class Solution:
    corner: str
    temperature: float
    vdd: float
    reference: float
    core: float
    shunt: float
    vn: float
    vp: float
    sb: float
    gm_reference: float
    twin: float
    amplifier: float
    levels: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    densities: dict = field(default_factory=dict)

    @property
    def supply(self):
        return (self.reference + self.shunt + self.core + self.twin + self.amplifier
                + sum(self.currents.values()))


# design file

def loaded(design_entry, path=None):
    """A design given as a path or as a table already read, with the name its messages use."""
    if isinstance(design_entry, (str, os.PathLike)):
        return designs.load(design_entry), str(design_entry)
    if not isinstance(design_entry, dict) or not isinstance(design_entry.get("cells"), dict):
        raise BiasError(f"{path or 'design'}: no 'cells' table")
    return design_entry, str(path or "design")


def positive(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BiasError(f"{path}: {where} = {value!r} is not a number")
    if value <= 0:
        raise BiasError(f"{path}: {where} = {value!r} must be positive")
    return float(value)


def device_of(design, path, cell, name):
    entry = design["cells"].get(cell)
    if not isinstance(entry, dict):
        raise BiasError(f"{path}: cells.{cell} is {'missing' if entry is None else 'not a table'}")
    where = f"cells.{cell}.{name}"
    try:
        designs.sizes(path, where, "mos", entry.get(name))
    except designs.DesignError as error:
        raise BiasError(str(error)) from None
    if "id" not in entry[name]:
        raise BiasError(f"{path}: {where}.id is missing")
    positive(path, f"{where}.id", entry[name]["id"])
    return entry[name], where


def target(design, path, cell, name):
    size, where = device_of(design, path, cell, name)
    return Target(where, size["w"] / size["ng"], size["l"], size["id"] / size["w"])


def group(design, path, cells, name, label):
    """One target for devices that must share finger width, length and density (within 0.5%)."""
    first, *others = [target(design, path, cell, name) for cell in cells]
    for other in others:
        if abs(other.finger - first.finger) > 1e-6 or abs(other.l - first.l) > 1e-6:
            raise BiasError(f"{path}: {other.source} has fingers of {other.finger:g} x {other.l:g} um against "
                            f"{first.finger:g} x {first.l:g} um in {first.source}, and one replica biases {label}")
        if abs(other.density / first.density - 1) > 0.005:
            raise BiasError(f"{path}: {other.source} runs at {other.density * 1e6:.4g} uA/um against "
                            f"{first.density * 1e6:.4g} uA/um in {first.source}, and one replica biases {label}")
    return first


def columns_of(design, path):
    matrix = design.get("matrix")
    shape = matrix.get("shape") if isinstance(matrix, dict) else None
    columns = shape.get("columns") if isinstance(shape, dict) else None
    if isinstance(columns, bool) or not isinstance(columns, int):
        raise BiasError(f"{path}: matrix.shape.columns = {columns!r} is not a column count")
    if columns != COLUMNS:
        raise BiasError(f"{path}: matrix.shape.columns = {columns}, and {CELL} has outputs for {COLUMNS} columns")
    return columns


def supply_of(design, path):
    matrix = design.get("matrix")
    supply = matrix.get("supply") if isinstance(matrix, dict) else None
    if not isinstance(supply, dict):
        raise BiasError(f"{path}: matrix.supply is missing")
    return positive(path, "matrix.supply.vdd", supply.get("vdd"))


def targets(design, path):
    """The density of each output, read from the column cells of the design."""
    columns = columns_of(design, path)
    found = {"vg1": group(design, path, [f"cascaded_cell_{k}" for k in range(columns)], "m1", "every M1")}
    for k in range(columns):
        found[f"vb2_{k}"] = target(design, path, f"cascaded_cell_{k}", "m2")
    for k in range(columns):
        found[f"vb3_{k}"] = target(design, path, f"cs_cell_{k}", "m3")
    return found


def entry_of(design, path):
    """The bias cell's entry of a design, every size checked."""
    entry = design["cells"].get(CELL)
    if not isinstance(entry, dict):
        raise BiasError(f"{path}: cells.{CELL} is {'missing' if entry is None else 'not a table'}")
    try:
        for name in MOS:
            designs.sizes(path, f"cells.{CELL}.{name}", "mos", entry.get(name))
        for name in RESISTORS:
            designs.sizes(path, f"cells.{CELL}.{name}", "res", entry.get(name))
    except designs.DesignError as error:
        raise BiasError(str(error)) from None
    return entry


# tables

class Tables:
    def __init__(self, folder):
        self.folder = folder
        self.found = {}

    def __call__(self, device, corner, temperature):
        key = (device, corner, float(temperature))
        if key not in self.found:
            self.found[key] = gmid.load(self.folder, device, corner, temperature)
        return self.found[key]


def tables_of(tables):
    return tables if isinstance(tables, Tables) else Tables(tables)


EDGE_V = 1e-7


def balance(function, point):
    """function at a point, or nan where the tables do not hold it."""
    try:
        return function(point)
    except (gmid.GmidError, ValueError):
        return math.nan


def held_edge(function, inside, outside):
    """The last point towards outside that the tables still hold, found by halving, and its value."""
    value = balance(function, inside)
    while abs(outside - inside) > EDGE_V:
        middle = (inside + outside) / 2
        found = balance(function, middle)
        if math.isfinite(found):
            inside, value = middle, found
        else:
            outside = middle
    return inside, value


def scan(function, low, high, count):
    """function on a grid of [low, high], with the edges of the region the tables hold added, so that a
    sign change between the last grid point and the end of the tables is not lost."""
    points = list(np.linspace(low, high, count))
    values = [balance(function, point) for point in points]
    found = list(zip(points, values))
    for index in range(len(points) - 1):
        a, b = math.isfinite(values[index]), math.isfinite(values[index + 1])
        if a and not b:
            found.append(held_edge(function, points[index], points[index + 1]))
        elif b and not a:
            found.append(held_edge(function, points[index + 1], points[index]))
    found.sort(key=lambda item: item[0])
    return found


def bracketed(function, found, change):
    """Roots of function between neighbouring grid points that pass the test change(a, b), lowest first."""
    roots = []
    for (x, a), (y, b) in zip(found, found[1:]):
        if math.isfinite(a) and math.isfinite(b) and x < y and change(a, b):
            try:
                roots.append(brentq(function, x, y, xtol=1e-9))
            except (gmid.GmidError, ValueError):
                continue
    return roots


def refusal(what, low, high, found):
    held = [(point, value) for point, value in found if math.isfinite(value)]
    if not held:
        return BiasError(f"{what} has no solution: the tables hold no point between {low:.4g} and {high:.4g} V")
    (first, start), (last, end) = held[0], held[-1]
    return BiasError(f"{what} has no solution in the tables between {low:.4g} and {high:.4g} V: the current "
                     f"balance runs from {start * 1e6:.4g} uA at {first:.4g} V to {end * 1e6:.4g} uA at {last:.4g} V "
                     f"without a change of sign")


def root(function, low, high, what):
    """The one sign change of function on [low, high], found on a grid that reaches the end of the tables."""
    found = scan(function, low, high, 60)
    roots = bracketed(function, found, lambda a, b: a * b <= 0)
    if not roots:
        raise refusal(what, low, high, found)
    return roots[0]


def conditions_of(path, corner, temperature, vdd):
    return f"{path} at {corner}, {temperature:g} C, {vdd:g} V"


def body_shifted(table, l, vg, source, vds):
    """Table point of an NMOS whose source sits above the bulk: the threshold is raised by gmb/gm times the
    source level, as the matrix model does for the cascode."""
    shift = 0.0
    for _ in range(6):
        point = table.at(l, vds, vg - source - shift)
        shift = point["gmb_w"] / point["gm_w"] * source
    return table.at(l, vds, vg - source - shift)


def resistance(size, temperature, corner):
    return passives.rppd(size["w"], size["l"], temperature, corner).resistance


# the loop

def solve(entry, tables, corner="tt", temperature=27.0, vdd=1.2, resistor_corner="res_typ", path=CELL):
    """Operating point of the reference and of every output at one corner, temperature and supply."""
    tables = tables_of(tables)
    nmos, pmos = tables("nmos", corner, temperature), tables("pmos", corner, temperature)
    try:
        rb, rs, ra = (resistance(entry[name], temperature, resistor_corner) for name in ("rb", "rs", "ra"))
    except passives.PassiveError as error:
        raise BiasError(f"{path}: {error}") from None
    mn1, mn2, mn3, mp1, mp2 = (entry[name] for name in ("mn1", "mn2", "mn3", "mp1", "mp2"))

    def twin(vn, sb):
        return mn3["w"] * body_shifted(nmos, mn3["l"], vn, sb, vdd - sb)["id_w"]

    # the amplifier holds d2 at vn, so MP2 and MP1 share their drain level and their current ratio
    def branches(vn):
        reference = mn1["w"] * nmos.at(mn1["l"], vn, vn)["id_w"]
        core = (reference + vn / rs) * mp2["w"] / mp1["w"]
        low = core * rb
        high = low + rb * twin(vn, low)
        sb = brentq(lambda level: level - rb * (core + twin(vn, level)), low, high, xtol=1e-7)
        return reference, core, sb

    def excess(vn):
        _, core, sb = branches(vn)
        return mn2["w"] * body_shifted(nmos, mn2["l"], vn, sb, vn - sb)["id_w"] - core

    # the loop gain exceeds one below the operating point and falls under it above, so the highest crossing is taken
    where = conditions_of(path, corner, temperature, vdd)
    # levels at which both an NMOS diode and the PMOS above it lie in the tables
    low, high = max(gmid.VDS[0], vdd - gmid.VDS[-1]), min(gmid.VDS[-1], vdd - gmid.VDS[0])
    crossings = bracketed(excess, scan(excess, low, high, 48), lambda a, b: a > 0 >= b)
    if not crossings:
        raise BiasError(f"{where}: the loop has no operating point in the tables")
    vn = crossings[-1]
    reference, core, sb = branches(vn)
    shunt = vn / rs
    try:
        vsg = pmos.vgs_for(mp1["l"], vdd - vn, (reference + shunt) / mp1["w"])
    except gmid.GmidError as error:
        raise BiasError(f"{where}: MP1 at vn = {vn:.4g} V: {error}") from None
    found = Solution(corner=corner, temperature=float(temperature), vdd=float(vdd), reference=reference, core=core,
                     shunt=shunt, vn=vn, vp=vdd - vsg, sb=sb,
                     gm_reference=mn1["w"] * nmos.at(mn1["l"], vn, vn)["gm_w"], twin=twin(vn, sb),
                     amplifier=amplifier_tail(entry, nmos, vn, vdd - vsg, ra, where) / ra)

    for port, (mirror, replica) in BRANCHES.items():
        source, sink = entry[mirror], entry[replica]

        def branch(level):
            return (sink["w"] * nmos.at(sink["l"], level, level)["id_w"]
                    - source["w"] * pmos.at(source["l"], vdd - level, vsg)["id_w"])

        level = root(branch, low, high, f"{where}: the output {port}")
        found.levels[port] = level
        found.currents[port] = sink["w"] * nmos.at(sink["l"], level, level)["id_w"]
        found.densities[port] = found.currents[port] / sink["w"]
    return found


def at_corner(amplifier, tables, corner, temperature, vdd, resistor_corner="res_typ"):
    """The solution of the design's own bias cell at one corner, or None for a design without one."""
    if amplifier.bias is None:
        return None
    return solve(amplifier.bias, tables, corner, temperature, vdd, resistor_corner, path=f"{amplifier.path}: {CELL}")


def amplifier_tail(entry, nmos, vn, vp, ra, path=CELL):
    """Level of the amplifier's common source, its two halves at vn and at the drain level vp."""
    pair = entry["ma1"]

    # the pair's source sits near 0.3 V above the bulk, so its threshold carries the body effect
    def excess(level):
        return 2 * pair["w"] * body_shifted(nmos, pair["l"], vn, level, vp - level)["id_w"] - level / ra

    return root(excess, max(0.0, vp - gmid.VDS[-1]), min(vn, vp - gmid.VDS[0]), f"{path}: the amplifier tail")


# sizing

def mos(w, l, ng):
    return {"w": round(w, 3), "l": l, "ng": int(ng)}


def pmos_width(width):
    """A PMOS of fingers near 3 um, each a whole number of 10 nm."""
    fingers = max(1, round(width / PMOS_FINGER_UM))
    finger = round(width / fingers, 2)
    return mos(finger * fingers, PMOS_LENGTH_UM, fingers)


def rppd(ohm, width, length=None):
    """rppd of the given width, or, with a length, widened in 1 um steps until its body is at least that long."""
    while length is not None:
        try:
            if passives.rppd_length(ohm, width) >= length:
                break
        except passives.PassiveError:
            pass
        width += 1.0
    return {"w": width, "l": passives.rppd_length(ohm, width)}


def size(design_entry, tables, path=None):
    """The bias_cell entry of a design file, at tt and 27 C, from the densities of the devices it biases."""
    design, path = loaded(design_entry, path)
    wanted = targets(design, path)
    vdd = supply_of(design, path)
    tables = tables_of(tables)
    nmos, pmos = tables("nmos", *REFERENCE), tables("pmos", *REFERENCE)
    try:
        return sized(wanted, vdd, nmos, pmos, tables, path)
    except passives.PassiveError as error:
        raise BiasError(f"{path}: {error}") from None


def sized(wanted, vdd, nmos, pmos, tables, path):
    # core in M1's fingers at M1's density, so that MN1 and M1 share their gm/ID
    first = wanted["vg1"]
    entry = {"mn1": mos(CORE_FINGERS * first.finger, first.l, CORE_FINGERS),
             "mn2": mos(K * CORE_FINGERS * first.finger, first.l, K * CORE_FINGERS),
             "mn3": mos(TWIN_FINGERS * first.finger, first.l, TWIN_FINGERS)}
    reference = first.density * entry["mn1"]["w"]
    vn = nmos.diode_vgs(first.l, first.density)
    entry["rs"] = rppd(vn / (SHUNT_SHARE * reference), SHUNT_WIDTH_UM)
    core = reference + vn / resistance(entry["rs"], REFERENCE[1], "res_typ")
    fingers = max(2, round(core / (PMOS_DENSITY * PMOS_FINGER_UM)))
    entry["mp1"] = mos(fingers * PMOS_FINGER_UM, PMOS_LENGTH_UM, fingers)
    entry["mp2"] = dict(entry["mp1"])
    vsg = pmos.vgs_for(PMOS_LENGTH_UM, vdd - vn, core / entry["mp1"]["w"])

    # R_B passes the currents of MN2 and MN3 at the level MN1 sets, with d2 at vn
    mn2, mn3 = entry["mn2"], entry["mn3"]

    def excess(sb):
        return mn2["w"] * body_shifted(nmos, mn2["l"], vn, sb, vn - sb)["id_w"] - core

    sb = root(excess, 0.0, vn - 0.1, f"{path}: the source of MN2")
    twin = mn3["w"] * body_shifted(nmos, mn3["l"], vn, sb, vdd - sb)["id_w"]
    entry["rb"] = rppd(sb / (core + twin), RB_WIDTH_UM, RB_LENGTH_UM)
    entry["rd"] = dict(TIE)

    # amplifier: load at the mirrors' density, so that its two drains sit at one level
    pair = mos(AMPLIFIER_FINGERS * AMPLIFIER_FINGER_UM, AMPLIFIER_LENGTH_UM, AMPLIFIER_FINGERS)
    load = pmos_width(AMPLIFIER_CURRENT / 2 / PMOS_DENSITY)
    entry.update(ma1=pair, ma2=dict(pair), ma3=load, ma4=dict(load))

    def halves(level):
        return (2 * pair["w"] * body_shifted(nmos, pair["l"], vn, level, vdd - vsg - level)["id_w"]
                - AMPLIFIER_CURRENT)

    level = root(halves, 0.0, vn - 0.05, f"{path}: the amplifier tail")
    entry["ra"] = rppd(level / AMPLIFIER_CURRENT, AMPLIFIER_TAIL_WIDTH_UM)

    # replicas with the biased devices' fingers, fed at their density
    for port, (mirror_name, replica_name) in BRANCHES.items():
        target = wanted[port]
        fingers = REPLICA_FINGERS
        replica = mos(fingers * target.finger, target.l, fingers)
        level = nmos.diode_vgs(target.l, target.density)
        current = target.density * replica["w"]
        entry[mirror_name] = pmos_width(current / pmos.at(PMOS_LENGTH_UM, vdd - level, vsg)["id_w"])
        entry[replica_name] = replica

    entry.update(copy.deepcopy(STARTUP))
    entry["rcas"] = rppd(CASCODE_FEED_OHM, CASCODE_FEED_WIDTH_UM)
    entry["mcas"] = dict(CASCODE_DECOUPLER)

    # design currents from the loop with the drawn sizes
    found = solve(entry, tables, *REFERENCE, vdd, path=path)
    entry["mn1"]["id"] = found.reference
    entry["mp1"]["id"] = found.reference + found.shunt
    entry["mn2"]["id"] = entry["mp2"]["id"] = found.core
    entry["mn3"]["id"] = found.twin
    for name in ("ma1", "ma2", "ma3", "ma4"):
        entry[name]["id"] = found.amplifier / 2
    for port, (mirror_name, replica_name) in BRANCHES.items():
        entry[mirror_name]["id"] = entry[replica_name]["id"] = found.currents[port]
    return {name: entry[name] for name in (*MOS, *RESISTORS)}


# testbench

def m1_of(design, path):
    """M1's size and the drop across its load at its design current, 27 C."""
    m1, _ = device_of(design, path, "cascaded_cell_0", "m1")
    load = design["cells"]["cascaded_cell_0"].get("rl")
    try:
        designs.sizes(path, "cells.cascaded_cell_0.rl", "res", load)
        drop = m1["id"] * resistance(load, 27.0, "res_typ")
    except (designs.DesignError, passives.PassiveError) as error:
        raise BiasError(str(error)) from None
    return m1, drop


def instance(name, nodes, size, model="sg13_lv_nmos"):
    return f"x{name} {' '.join(nodes)} {model} w={size['w']:g}u l={size['l']:g}u ng={int(size['ng'])}"


BENCH_FIGURES = ("idd_ua", "gm_m1_ms", "id_m1_ma", *(f"v_{port}" for port in (*OUTPUTS, "vcas")),
                 "v_vn", "v_vp", "v_sb", "v_d2", "iref_ua", *(f"i_{port}_ua" for port in OUTPUTS))
# the device that each output biases, and its drain level in the bench (M1's comes from its load)
BIASED = {"vg1": ("cascaded_cell_0", "m1"),
          **{f"vb2_{k}": (f"cascaded_cell_{k}", "m2") for k in range(COLUMNS)},
          **{f"vb3_{k}": (f"cs_cell_{k}", "m3") for k in range(COLUMNS)}}
BIASED_DRAIN = {"m2": "{vdd-0.2}", "m3": "0.5"}
BIASED_FIGURES = tuple(f"ib_{port}_ua" for port in OUTPUTS)


def fingers_of(name, nodes, size, model="sg13_lv_nmos"):
    """One instance a finger, as the extraction writes a drawn device, so that each finger draws its own L."""
    finger = {"w": size["w"] / int(size["ng"]), "l": size["l"], "ng": 1}
    return [instance(f"{name}_{index}", nodes, finger, model) for index in range(int(size["ng"]))]


def bench(design_entry, path=None):
    """The bias_cell testbench: supply current, output levels and currents, and the gm of M1 on vg1."""
    design, path = loaded(design_entry, path)
    entry = entry_of(design, path)
    m1, drop = m1_of(design, path)
    lines = [f"* bias_cell testbench, written by cartis.bias from {path}; do not edit",
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 " + " ".join(PORTS[2:]) + f" {CELL}",
             "",
             "* M1 on vg1, its drain where its load leaves it at the design current",
             f"vm1 dm1 0 {{vdd-{drop:.4f}}}",
             instance("m1", ("dm1", "vg1", "0", "0"), m1),
             "",
             "* meters: copies of MN1 and of each replica, set to the cell's levels after the first op",
             "vmref mref 0 0",
             instance("mref", ("mref", "mref", "0", "0"), entry["mn1"])]
    for port, (_, replica) in BRANCHES.items():
        lines += [f"vm{port} m{port} 0 0", instance(f"m{port}", (f"m{port}",) * 2 + ("0", "0"), entry[replica])]
    lines += ["", "* the biased devices of the columns, finger by finger, drains near their levels in the DA"]
    for port, (cell, name) in BIASED.items():
        size, _ = device_of(design, path, cell, name)
        drain = f"{{vdd-{drop:.4f}}}" if name == "m1" else BIASED_DRAIN[name]
        lines += [f"vb{port} b{port} 0 {drain}", *fingers_of(f"b{port}", (f"b{port}", port, "0", "0"), size)]
    levels = " ".join(f"v_{port}" for port in (*OUTPUTS, "vcas"))
    lines += ["",
              ".control",
              "save all @n.xm1.nsg13_lv_nmos[gm]",
              "op",
              "let idd_ua = -i(vdd)*1e6",
              "let gm_m1_ms = @n.xm1.nsg13_lv_nmos[gm]*1e3",
              "let id_m1_ma = -i(vm1)*1e3"]
    lines += [f"let v_{port} = v({port})" for port in (*OUTPUTS, "vcas")]
    lines += ["let v_vn = v(xbias.vn)", "let v_vp = v(xbias.vp)", "let v_sb = v(xbias.sb)", "let v_d2 = v(xbias.d2)",
              f"print idd_ua gm_m1_ms id_m1_ma {levels} v_vn v_vp v_sb v_d2"]
    lines += [f"let ib_{port}_ua = -i(vb{port})*1e6" for port in OUTPUTS]
    lines += ["print " + " ".join(BIASED_FIGURES),
              "alter vmref dc = v_vn"]
    lines += [f"alter vm{port} dc = v_{port}" for port in OUTPUTS]
    lines += ["op", "let iref_ua = -i(vmref)*1e6"]
    lines += [f"let i_{port}_ua = -i(vm{port})*1e6" for port in OUTPUTS]
    lines += ["print iref_ua " + " ".join(f"i_{port}_ua" for port in OUTPUTS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def body_of(deck):
    """A deck without its title line, for a run with the project's own header."""
    return deck.split("\n", 1)[1]


def run(netlist, body, corner, temperature, vdd, folder, names, name="deck", seed=None):
    deck = spice.header(corner=corner, vdd=vdd, includes=[netlist], temperature=temperature) + body
    if seed is not None:
        deck = deck.replace(f".lib cornerMOSlv.lib mos_{corner}\n",
                            f".lib cornerMOSlv.lib mos_{corner}_mismatch\n.option seed={int(seed)}\n", 1)
    where = f"{Path(folder).name} ({corner}, {temperature:g} C, {vdd:g} V)"
    return spice.require(spice.run(deck, folder, name), names, where)


SUPPLIES = (1.08, 1.2, 1.32)


def conditions(corners=CORNERS, temperatures=TEMPERATURES, supplies=SUPPLIES):
    return [(corner, float(temperature), float(vdd)) for corner in corners for temperature in temperatures
            for vdd in supplies]


def label(corner, temperature, vdd):
    return f"{corner}_{temperature:g}C_{vdd:g}V"


def many(task, points, jobs=3):
    """task(point) over the points, at most jobs ngspice runs at once."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(points, pool.map(task, points)))


def sweep(netlist, deck, folder, points=None, jobs=3):
    points = points or conditions()
    body = body_of(deck)
    return many(lambda point: run(netlist, body, *point, Path(folder) / label(*point), BENCH_FIGURES), points, jobs)


def spread(results, figure="gm_m1_ms"):
    """Least and greatest of a figure over corners and temperatures at each supply, about tt and 27 C there."""
    found = {}
    for vdd in sorted({point[2] for point in results}):
        nominal = results.get(("tt", 27.0, vdd))
        if nominal is None:
            raise BiasError(f"no tt, 27 C run at {vdd:g} V to take the spread about")
        values = {point: figures[figure] for point, figures in results.items() if point[2] == vdd}
        low = min(values, key=values.get)
        high = max(values, key=values.get)
        found[vdd] = {"nominal": nominal[figure], "low": low, "high": high,
                      "below": values[low] / nominal[figure] - 1, "above": values[high] / nominal[figure] - 1}
    return found


def spread_misses(results, bound=GM_SPREAD, supply_bound=GM_SUPPLY, figure="gm_m1_ms"):
    """Supplies where gm leaves its bound about tt, 27 C, and a supply step past its own bound."""
    misses = []
    found = spread(results, figure)
    for vdd, item in found.items():
        if item["below"] < -bound:
            misses.append(f"{figure} {item['below']:+.1%} at {label(*item['low'])}, bound {bound:.0%}")
        if item["above"] > bound:
            misses.append(f"{figure} {item['above']:+.1%} at {label(*item['high'])}, bound {bound:.0%}")
    supplies = sorted(found)
    step = found[supplies[-1]]["nominal"] / found[supplies[0]]["nominal"] - 1
    if abs(step) > supply_bound:
        misses.append(f"{figure} moves {step:+.1%} from {supplies[0]:g} to {supplies[-1]:g} V, bound {supply_bound:.0%}")
    return misses


def supply_misses(results, limit=SUPPLY_LIMIT_A):
    return [f"{label(*point)}: {figures['idd_ua']:.1f} uA over {limit * 1e6:g} uA"
            for point, figures in results.items() if figures["idd_ua"] * 1e-6 > limit]


# mismatch samples

SAMPLES = 30
SAMPLE_TOLERANCE = 1.5


def samples(netlist, deck, folder, count=SAMPLES, corner="tt", temperature=27.0, vdd=1.2, jobs=3):
    """The testbench in count mismatch samples, seeds 1 to count, one run folder a sample."""
    body = body_of(deck)
    seeds = list(range(1, count + 1))
    return many(lambda seed: run(netlist, body, corner, temperature, vdd, Path(folder) / f"seed{seed}",
                                 BIASED_FIGURES, seed=seed), seeds, jobs)


def sampled_sigma(results, figures=BIASED_FIGURES):
    """sigma over mean of each figure across the samples."""
    if len(results) < 2:
        raise BiasError(f"{len(results)} sample(s) give no sigma")
    found = {}
    for figure in figures:
        values = np.array([sample[figure] for sample in results.values()], dtype=float)
        if not np.all(np.isfinite(values)) or not values.mean() > 0:
            raise BiasError(f"{figure}: the samples hold a value that is not a positive current")
        found[figure] = float(values.std(ddof=1) / values.mean())
    return found


def sigma_misses(hand, sampled, tolerance=SAMPLE_TOLERANCE):
    """Outputs whose hand sigma lies more than a factor of tolerance from the sampled one, either way."""
    misses = []
    for port, value in hand.items():
        figure = f"ib_{port}_ua"
        if figure not in sampled:
            raise BiasError(f"no sampled sigma of {figure}")
        ratio = value / sampled[figure]
        if not 1 / tolerance <= ratio <= tolerance:
            misses.append(f"{port}: hand {value:.2%} against {sampled[figure]:.2%} in the samples")
    return misses


# start-up

RAMP_S = 1e-6
STOP_S = 20e-6
STEP_S = 10e-9
STARTUP_FIGURES = ("sb_op", "idd_op", "sb_end", "idd_end")


def startup_body():
    """vdd ramped from 0 V in 1 us; the end of a fixed-step transient against the .op at the full supply."""
    return "\n".join([
        f"vdd vdd 0 dc {{vdd}} pwl(0 0 {RAMP_S:g} {{vdd}})",
        "xbias vdd 0 " + " ".join(PORTS[2:]) + f" {CELL}",
        ".control",
        "op",
        "let sb_op = v(xbias.sb)",
        "let idd_op = -i(vdd)",
        "print sb_op idd_op",
        f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}",
        "let last = length(time) - 1",
        "let sb_end = v(xbias.sb)[last]",
        "let idd_end = -i(vdd)[last]",
        "print sb_end idd_end",
        ".endc",
        ".end",
    ]) + "\n"


def startup(netlist, points, folder, jobs=3):
    """R_B's level (the reference) and the supply current at the .op and at the end of the ramp."""
    body = startup_body()
    return many(lambda point: run(netlist, body, *point, Path(folder) / label(*point), STARTUP_FIGURES), points, jobs)


def startup_misses(results, tolerance=STARTUP_TOLERANCE):
    """Points where the .op is not the running cell or the ramp ends more than tolerance away from it."""
    misses = []
    for point, found in results.items():
        if found["sb_op"] < LIVE_LEVEL_V:
            misses.append(f"{label(*point)}: the .op leaves {found['sb_op'] * 1e3:.3g} mV on R_B, so it is not the "
                          f"running cell")
        elif abs(found["sb_end"] / found["sb_op"] - 1) > tolerance:
            misses.append(f"{label(*point)}: the reference ends at {found['sb_end'] / found['sb_op']:.2%} of its .op")
    return misses


def dead_misses(patched, running, share=DEAD_SHARE):
    """Points where a cell without its start-up path ends the ramp at share or more of the running cell."""
    misses = []
    for point, found in patched.items():
        if point not in running:
            raise BiasError(f"{label(*point)}: no run of the whole cell to compare with")
        for figure, reference in (("sb_end", "sb_op"), ("idd_end", "idd_op")):
            ratio = found[figure] / running[point][reference]
            if not ratio < share:
                misses.append(f"{label(*point)}: {figure} at {ratio:.2%} of the running cell")
    return misses


# saturation margins

DEVICE_LINE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", re.IGNORECASE)


def subcircuit_devices(netlist):
    """MOS devices of the bias cell's subcircuit in a netlist: name, drain, gate, source, bulk and model."""
    found, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", CELL]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside:
            match = DEVICE_LINE.match(line)
            if match:
                found.append(tuple(word.lower() for word in match.groups()))
    if not found:
        raise BiasError(f"{netlist}: no MOS device in subcircuit {CELL}")
    return found


def dummy(device):
    """A drawn dummy: drain, gate and source on one net, which LVS drops."""
    _, drain, gate, source, _, _ = device
    return drain == gate == source


def named(device, topology):
    """The schematic device that an extracted device is a finger of, by its model and nets."""
    name, drain, gate, source, bulk, model = device
    for unit in topology["devices"]:
        if unit.kind != "mos" or unit.model != model:
            continue
        d, g, s, b = unit.pins
        if g == gate and {d, s} == {drain, source} and b == bulk:
            return unit.name
    raise BiasError(f"extracted device {name} ({drain} {gate} {source} {bulk} {model}) matches no device of "
                    f"{CELL}")


def margin_body(devices, off=()):
    """VDS over vdss of every device, and VT over VGS of the devices named in off."""
    probes = []
    for name, *_, model in devices:
        point = f"@n.xbias.{name}.n{model}"
        probes += [f"{point}[vds]", f"{point}[vdss]"]
        if name in off:
            probes += [f"{point}[vth]", f"{point}[vgs]"]
    lines = ["vdd vdd 0 {vdd}", "xbias vdd 0 " + " ".join(PORTS[2:]) + f" {CELL}", ".control",
             "save all " + " ".join(probes), "op"]
    for name, *_, model in devices:
        point = f"@n.xbias.{name}.n{model}"
        lines.append(f"let margin_{name} = abs({point}[vds]) - abs({point}[vdss])")
        if name in off:
            lines.append(f"let off_{name} = {point}[vth] - {point}[vgs]")
    printed = [f"margin_{name}" for name, *_ in devices] + [f"off_{name}" for name, *_ in devices if name in off]
    lines += ["print " + " ".join(printed), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def margins(netlist, points, folder, jobs=3):
    """Least VDS over PSP's vdss of every device of the cell, finger by finger, at each point."""
    devices = [device for device in subcircuit_devices(netlist) if not dummy(device)]
    topology = CELLS[CELL]
    names = {device[0]: named(device, topology) for device in devices}
    off = [name for name, unit in names.items() if unit == STARTUP_DEVICE]
    if not off:
        raise BiasError(f"{netlist}: no finger of {STARTUP_DEVICE} in subcircuit {CELL}")
    body = margin_body(devices, off)

    def task(point):
        wanted = [f"margin_{name}" for name in names] + [f"off_{name}" for name in off]
        found = run(netlist, body, *point, Path(folder) / label(*point), wanted)
        least = least_by_device({name: found[f"margin_{name}"] for name in names}, names)
        least[f"{STARTUP_DEVICE} off"] = min(found[f"off_{name}"] for name in off)
        return least

    return many(task, points, jobs)


def least_by_device(margins_of, names):
    """The least margin of the fingers of each schematic device."""
    least = {}
    for name, margin in margins_of.items():
        unit = names[name]
        least[unit] = min(least.get(unit, math.inf), margin)
    return least


def margin_misses(results, least=MARGIN_V, excused=UNSATURATED):
    """Devices under the margin at any point, the excused ones apart."""
    misses = []
    for point, found in results.items():
        for unit, margin in found.items():
            if unit not in excused and margin < least:
                misses.append(f"{unit} at {label(*point)}: {margin * 1e3:.0f} mV")
    return misses


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cartis.bias")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("bench", help="write the testbench of the bias cell")
    deck.add_argument("design", nargs="?", default="design/matrix_da.json")
    deck.add_argument("--output", default="benches/bias.sp")
    loop = commands.add_parser("solve", help="the loop of the reference from the tables at one corner")
    loop.add_argument("design", nargs="?", default="design/matrix_da.json")
    loop.add_argument("--tables", default="build/gmid")
    loop.add_argument("--corner", default="tt", choices=CORNERS)
    loop.add_argument("--temperature", type=float, default=27.0)
    loop.add_argument("--vdd", type=float, default=1.2)
    runs = commands.add_parser("sweep", help="the testbench over 5 corners, 4 temperatures and 3 supplies")
    runs.add_argument("--netlist", default="build/extracted/bias_cell.spice")
    runs.add_argument("--deck", default="benches/bias.sp")
    runs.add_argument("--folder", default="build/bias/sweep")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            text = bench(args.design)
            Path(args.output).write_text(text)
            print(f"wrote {args.output}")
        elif args.command == "solve":
            design, path = loaded(args.design)
            found = solve(entry_of(design, path), args.tables, args.corner, args.temperature, args.vdd, path=path)
            print(f"iref_ua = {found.reference * 1e6:.3f}")
            print(f"core_ua = {found.core * 1e6:.3f}")
            print(f"gm_mn1_ms = {found.gm_reference * 1e3:.4f}")
            for port in OUTPUTS:
                print(f"v_{port} = {found.levels[port]:.4f}")
                print(f"i_{port}_ua = {found.currents[port] * 1e6:.3f}")
            print(f"idd_ua = {found.supply * 1e6:.3f}")
        else:
            report(sweep(args.netlist, Path(args.deck).read_text(), args.folder))
    except (BiasError, designs.DesignError, gmid.GmidError, spice.SpiceError) as error:
        print(f"cartis.bias: {error}", file=sys.stderr)
        return 1
    return 0


def report(results):
    print("corner temp vdd " + " ".join(BENCH_FIGURES))
    for point, figures in results.items():
        print(f"{point[0]} {point[1]:g} {point[2]:g} " + " ".join(f"{figures[name]:.5g}" for name in BENCH_FIGURES))
    for vdd, found in spread(results).items():
        print(f"gm at {vdd:g} V: {found['nominal']:.4g} mS at tt 27 C, {found['below']:+.1%} at "
              f"{label(*found['low'])}, {found['above']:+.1%} at {label(*found['high'])}")
    supply = max(figures["idd_ua"] for figures in results.values())
    print(f"greatest supply current {supply:.1f} uA")


if __name__ == "__main__":
    sys.exit(main())
