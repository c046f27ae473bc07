"""The whole tapered matrix over frequency: lines, spirals, terminations and the small-signal cells.

Equation (14) of A Low-Power Tapered Matrix Distributed Amplifier for Ultra-Wideband Applications
(section 3-1) gives the matrix gain with no frequency in it. This model keeps every line node,
every inductor2 spiral (the project's pi model), every kit resistor and capacitor, and each
transistor as its admittance at the operating point read from the gm/ID tables, and scikit-rf
joins them. The bias is the bench's: every gate is set by a diode-connected replica that carries
the device's design current density, and the cascode gates sit at vdd.
"""

import dataclasses
import functools
import math
import re
from dataclasses import dataclass, field

import numpy as np
import scipy.optimize
import skrf

from cartis import gmid, inductor, passives
from cartis.analysis import network
from cartis.analysis.common import AnalysisError, greatest, least, number, vector
from cartis.analysis.network import GROUND, Branch, CommonSource, Device, Pi, Shunt
from cartis.analysis.stability import factors

SP_START = 0.1e9
SP_STOP = 30e9
SP_POINTS = 300
NOISE_START = 1e9
NOISE_STOP = 8e9
NOISE_POINTS = 15
BAND = (1e9, 8e9)
MIDBAND = (3e9, 5e9)
CMIM_RESISTANCE = 0.055
DC_STEPS = 40
DC_PASSES = 8
BODY_PASSES = 5
# weak inversion, where the body factor is fitted: gm/ID within this share of its peak
WEAK_SHARE = 0.9
WEAK_POINTS = 5
# secant steps that bring a placed capacitance to the table's figure at its port
READ_BACK_STEPS = 2


@dataclass(frozen=True)
class Conditions:
    corner: str = "tt"
    temperature: float = 27.0
    vdd: float | None = None
    supply_inductance: float | None = None
    resistors: str = "res_typ"
    capacitors: str = "cap_typ"


@dataclass(frozen=True)
class Transistor:
    name: str
    w: float
    l: float
    vgs: float
    vds: float
    current: float
    small_signal: dict

    @property
    def margin(self):
        """Saturation margin, VDS over PSP's saturation voltage."""
        return self.vds - self.small_signal["vdsat"]


@dataclass
class OperatingPoint:
    vdd: float
    devices: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    bias_current: float = 0.0
    # values read back from a table of the extracted cells, by cell and table, so that each is solved once
    read_back: dict = field(default_factory=dict)

    @property
    def idd(self):
        """The block's supply current: every column, and the bias cell where the design holds one."""
        return self.bias_current + sum(device.current for name, device in self.devices.items()
                                       if not name.endswith(".mc"))


@dataclass(frozen=True)
class NodeDelay:
    line: str
    node: str
    column: int
    inductance: float
    capacitance: float
    delay: float
    impedance: float


@dataclass(frozen=True)
class Result:
    conditions: Conditions
    frequency: np.ndarray
    s: np.ndarray
    k: np.ndarray
    delta: np.ndarray
    noise_frequency: np.ndarray
    nf_db: np.ndarray
    tier1: np.ndarray
    tier2: np.ndarray
    delays: tuple
    bias: OperatingPoint
    figures: dict


# passive parts of the design

def resistor(name, a, b, part, temperature, corner="res_typ"):
    value = passives.rppd if part.model == "rppd" else passives.rhigh
    found = value(part.size["w"], part.size["l"], temperature=temperature, corner=corner)
    kelvin = temperature + 273.15
    first, second = found.end_capacitance
    if b == GROUND:
        return [Branch(name, (a, GROUND), r=found.resistance, temperature=kelvin), Shunt(f"{name}.c", (a,), first)]
    return [Pi(name, (a, b), r=found.resistance, l=0.0, ca=first, cb=second, temperature=kelvin)]


def resistance(part, temperature, corner="res_typ"):
    value = passives.rppd if part.model == "rppd" else passives.rhigh
    return value(part.size["w"], part.size["l"], temperature=temperature, corner=corner).resistance


def capacitor(name, a, b, part, temperature, corner="cap_typ"):
    """cap_cmim; to ground it is a bare capacitance, because its 55 mohm is far below any node's impedance."""
    # a block past the kit's largest device is netlisted and drawn as its units, which hold 0.08 to 0.14% more
    # capacitance on the sized design; the model keeps one device because that step moves the search off the
    # committed sizing
    found = passives.cap_cmim(part.size["w"], part.size["l"], corner, temperature=temperature)
    if b == GROUND:
        return [Shunt(name, (a,), found.capacitance)]
    return [Branch(name, (a, b), r=found.resistance, c=found.capacitance, temperature=temperature + 273.15)]


def spiral_model(part):
    return spiral_of(part.size["w"], part.size["s"], part.size["d"], int(part.size["nr_r"]))


@functools.lru_cache(maxsize=None)
def spiral_of(w, s, d, turns):
    return inductor.spiral(w, s, d, turns)


def spiral(name, a, b, part, temperature):
    model = spiral_model(part)
    half = model.capacitance / 2
    if b == GROUND:
        return [Branch(name, (a, GROUND), r=model.resistance, l=model.inductance, temperature=temperature + 273.15),
                Shunt(f"{name}.c", (a,), half)]
    return [Pi(name, (a, b), r=model.resistance, l=model.inductance, ca=half, cb=half,
               temperature=temperature + 273.15)]


PARTS = {"res": resistor, "cap": capacitor, "ind": spiral}


def passive(name, a, b, part, temperature, resistors="res_typ", capacitors="cap_typ"):
    """One part of the design, rppd and rhigh at the resistor corner and cap_cmim at the capacitor corner."""
    if a == GROUND:
        a, b = b, a
    build = PARTS[part.kind]
    corners = {"res": resistors, "cap": capacitors}
    if part.kind in corners:
        return build(name, a, b, part, temperature, corners[part.kind])
    return build(name, a, b, part, temperature)


def check_corners(resistors, capacitors):
    for kind, name, known in (("resistor", resistors, passives.RESISTOR_CORNERS),
                              ("capacitor", capacitors, passives.CAPACITOR_CORNERS)):
        if name not in known:
            raise AnalysisError(f"{kind} corner {name!r} is not one of {', '.join(known)}")


# transistors

def transistor_elements(name, gate, drain, source, device, temperature):
    values = device.small_signal
    kelvin = temperature + 273.15
    if source == GROUND:
        return [CommonSource(name, (gate, drain), gm=values["gm"], gds=values["gds"], cgg=values["cgg"],
                             cgd=values["cgd"], cdg=values["cdg"], cdd=values["cdd"], rg=values["rg"],
                             sid=values["sid"], temperature=kelvin)]
    inner = f"{name}.gi"
    order = ("g", "d", "s")
    capacitances = tuple(values[f"c{row}{column}"] for row in order for column in order)
    return [Device(name, (inner, drain, source), gm=values["gm"], gmb=values["gmb"], capacitances=capacitances),
            Branch(f"{name}.rg", (gate, inner), r=values["rg"], temperature=kelvin),
            Branch(f"{name}.gds", (drain, source), g=values["gds"], current_noise=values["sid"])]


def small_signal(table, l, vds, vgs, w):
    point = table.at(l, vds, vgs)
    values = {
        "id": point["id_w"] * w, "gm": point["gm_w"] * w, "gds": point["gds_w"] * w, "gmb": point["gmb_w"] * w,
        "sid": point["sid_w"] * w, "rg": point["rg_wum"] / w, "vdsat": point["vdsat"],
    }
    for row in "gds":
        for column in "gds":
            values[f"c{row}{column}"] = point[f"c{row}{column}_w"] * w
    return values


# operating point

def bisect(function, low, high, what):
    """The root of a function that falls from low to high, by Brent's method with a fixed count of steps."""
    at_low, at_high = function(low), function(high)
    if at_low < 0 or at_high > 0:
        raise AnalysisError(f"{what}: no operating point between {low:.3f} and {high:.3f} V")
    if at_low == 0:
        return low
    if at_high == 0:
        return high
    return scipy.optimize.brentq(function, low, high, xtol=1e-9, maxiter=DC_STEPS)


def line_levels(top, spirals, taps, currents, temperature):
    """DC level of each tap of a line fed at its forward end, from the spirals' resistance.

    The current through the spiral after tap i (towards the forward end) is the sum of the taps'
    currents up to i, because the reverse end carries no DC."""
    levels = {}
    level = top
    carried = sum(currents[tap] for tap in taps)
    for index in range(len(taps) - 1, -1, -1):
        level -= spiral_model(spirals[index + 1]).resistance * carried
        levels[taps[index]] = level
        carried -= currents[taps[index]]
    return levels


def operating_point(amplifier, table, temperature, vdd, bias_levels=None, bias_current=0.0, resistors="res_typ"):
    """DC levels and every device's point; bias_levels, where given, are the bias cell's outputs (V) by port,
    and otherwise every gate sits where a diode replica at the device's design density puts it. resistors is
    the corner of RL and R6."""
    point = OperatingPoint(vdd=vdd, bias_current=bias_current)
    columns = range(amplifier.columns)
    tier1 = [amplifier.column("cascaded_cell", k) for k in columns]
    tier2 = [amplifier.column("cs_cell", k) for k in columns]
    limit = gmid.VDS[-1]
    floor = gmid.VDS[0]

    # gate line: one replica for every M1
    m1 = tier1[0]["m1"]
    if any(cell["m1"] != m1 for cell in tier1):
        raise AnalysisError(f"{amplifier.path}: the M1 devices differ between columns, so one gate-line level "
                            f"can't bias them")
    vg1 = bias_levels["vg1"] if bias_levels else table.diode_vgs(m1.size["l"], m1.current / m1.size["w"])
    point.levels["gate"] = vg1

    for k, cell in enumerate(tier1):
        part = cell["m1"]
        load = resistance(cell["rl"], temperature, resistors)
        w, l = part.size["w"], part.size["l"]

        def drain(vds):
            return vdd - table.at(l, vds, vg1)["id_w"] * w * load - vds

        vds = bisect(drain, floor, min(vdd, limit), f"M1 of column {k}")
        point.levels[f"x_{k}"] = vds
        point.devices[f"cascaded_cell_{k}.m1"] = transistor(table, f"cascaded_cell_{k}.m1", part, vg1, vds)

    # central line: R6 and the spirals feed the M2 drains
    central = amplifier.central
    vg2 = [bias_levels[f"vb2_{k}"] if bias_levels else
           table.diode_vgs(cell["m2"].size["l"], cell["m2"].current / cell["m2"].size["w"]) for k, cell in enumerate(tier1)]
    r6 = resistance(central.ends["r6"], temperature, resistors)
    currents = {k: tier1[k]["m2"].current for k in columns}
    for _ in range(DC_PASSES):
        forward = vdd - r6 * sum(currents.values())
        levels = line_levels(forward, central.spirals, central.taps, currents, temperature)
        for k in columns:
            part = tier1[k]["m2"]
            if not floor <= levels[k] <= limit:
                raise AnalysisError(f"M2 of column {k}: drain at {levels[k]:.3f} V lies outside the table")
            currents[k] = table.at(part.size["l"], levels[k], vg2[k])["id_w"] * part.size["w"]
    point.levels["central_fwd"] = forward
    for k in columns:
        point.levels[f"central_{k}"] = levels[k]
        point.devices[f"cascaded_cell_{k}.m2"] = transistor(table, f"cascaded_cell_{k}.m2", tier1[k]["m2"],
                                                           vg2[k], levels[k])

    # output line and the cascodes, with the cascode gates at vdd
    output = amplifier.output
    vg3 = [bias_levels[f"vb3_{k}"] if bias_levels else
           table.diode_vgs(cell["m3"].size["l"], cell["m3"].current / cell["m3"].size["w"]) for k, cell in enumerate(tier2)]
    choke = spiral_model(output.ends["choke"]).resistance
    currents = {k: tier2[k]["m3"].current for k in columns}
    middles = {}
    for _ in range(DC_PASSES):
        forward = vdd - choke * sum(currents.values())
        levels = line_levels(forward, output.spirals, output.taps, currents, temperature)
        for k in columns:
            m3, mc = tier2[k]["m3"], tier2[k]["mc"]

            def balance(middle):
                lower = table.at(m3.size["l"], middle, vg3[k])["id_w"] * m3.size["w"]
                vgs, _ = lifted_vgs(table, mc.size["l"], vdd, middle, levels[k] - middle)
                upper = table.at(mc.size["l"], levels[k] - middle, vgs)["id_w"] * mc.size["w"]
                return upper - lower

            middles[k] = bisect(balance, floor, levels[k] - floor, f"cascode of column {k}")
            currents[k] = table.at(m3.size["l"], middles[k], vg3[k])["id_w"] * m3.size["w"]
    point.levels["out_fwd"] = forward
    for k in columns:
        point.levels[f"out_{k}"] = levels[k]
        point.levels[f"mid_{k}"] = middles[k]
        point.devices[f"cs_cell_{k}.m3"] = transistor(table, f"cs_cell_{k}.m3", tier2[k]["m3"], vg3[k], middles[k])
        vgs, body = lifted_vgs(table, tier2[k]["mc"].size["l"], vdd, middles[k], levels[k] - middles[k])
        point.devices[f"cs_cell_{k}.mc"] = transistor(table, f"cs_cell_{k}.mc", tier2[k]["mc"], vgs,
                                                      levels[k] - middles[k], body)
    return point


@functools.lru_cache(maxsize=None)
def body_factor(table, l):
    """The body factor gamma (V^0.5) at each swept VDS, fitted to the table's gmb/gm in weak inversion.

    There gmb/gm = gamma / (2 sqrt(psi)), and the surface potential psi rises by dVGS / (1 + gmb/gm),
    so (gm/gmb)^2 is a line in psi of slope 4 / gamma^2."""
    length = table.length(l)
    columns = [gmid.COLUMNS.index(name) for name in ("gm_id", "gm_w", "gmb_w")]
    factors = []
    for vds, spline in zip(gmid.VDS, table.splines[length]):
        gm_id, gm, gmb = spline(table.vgs)[:, columns].T
        peak = int(np.argmax(gm_id))
        low = high = peak
        while low > 0 and gm_id[low - 1] >= WEAK_SHARE * gm_id[peak]:
            low -= 1
        while high < len(gm_id) - 1 and gm_id[high + 1] >= WEAK_SHARE * gm_id[peak]:
            high += 1
        vgs, ratio = table.vgs[low:high + 1], gmb[low:high + 1] / gm[low:high + 1]
        where = f"{table.path}: l {length} um, vds {vds} V"
        if len(vgs) < WEAK_POINTS or not np.all(ratio > 0):
            raise AnalysisError(f"{where}: {len(vgs)} weak-inversion points with positive gmb/gm, "
                                f"{WEAK_POINTS} are needed to fit the body factor")
        potential = np.concatenate(([0.0], np.cumsum(np.diff(vgs) / (1 + (ratio[1:] + ratio[:-1]) / 2))))
        slope = np.polyfit(potential, ratio ** -2, 1)[0]
        if not slope > 0:
            raise AnalysisError(f"{where}: (gm/gmb)^2 does not rise with the surface potential in weak inversion")
        factors.append(2 / math.sqrt(slope))
    return tuple(factors)


def lifted_vgs(table, l, gate, source, vds):
    """The vgs at which a table swept with the source on the bulk carries the current of an NMOS whose source
    sits above the bulk, and the share of the table's gmb that the device keeps.

    The threshold rises by gamma (sqrt(phi + VSB) - sqrt(phi)). gamma is the table's body factor, and phi
    is set so that the slope at zero VSB, gamma / (2 sqrt(phi)), is the table's gmb/gm at the point found.
    gmb is scaled by sqrt(phi / (phi + VSB))."""
    gamma = float(np.dot(table.weights(vds), body_factor(table, l)))
    shift = 0.0
    for _ in range(BODY_PASSES):
        point = table.at(l, vds, gate - source - shift)
        if not point["gmb_w"] > 0:
            raise AnalysisError(f"{table.path}: gmb_w {point['gmb_w']:.3g} at l {l} um, vds {vds:.3f} V, "
                                f"vgs {gate - source - shift:.3f} V is not positive")
        phi_root = gamma * point["gm_w"] / (2 * point["gmb_w"])
        shift = gamma * (math.sqrt(phi_root ** 2 + source) - phi_root)
    return gate - source - shift, phi_root / math.sqrt(phi_root ** 2 + source)


def transistor(table, name, part, vgs, vds, body=1.0):
    w, l = part.size["w"], part.size["l"]
    values = small_signal(table, l, vds, vgs, w)
    values["gmb"] *= body
    return Transistor(name, w, l, vgs, vds, values["id"], values)


# cells and lines

def extracted_capacitances(parasitics, base, k, cell):
    widths = {key: part.size["w"] for key, part in cell.items() if part.kind == "mos"}
    return dict(parasitics.capacitances(base, k, widths))


def shunts(name, found, nodes):
    return [Shunt(f"{name}.extracted_{net}", (nodes[net],), capacitance)
            for net, capacitance in found.items() if nodes[net] != GROUND and capacitance]


def drain_gain(parts, x, frequency):
    """v(x) / v(in) of a tier-1 cell with its output at AC ground, at one frequency."""
    single = skrf.Frequency(frequency, frequency, 1, "Hz")
    y = skrf.network.s2y(network.circuit(parts, ["in", x], single).s_external, network.Z0)[0]
    return complex(-y[1, 0] / y[1, 1])


def read_back(bare, placed, node, target, start, frequency, what):
    """The value at which the elements placed(value) raise a cell's capacitance at node by target, by secant
    steps through the origin from start."""
    if target == 0:
        return 0.0
    base = node_capacitance(bare, node, frequency)
    value = start
    for _ in range(READ_BACK_STEPS):
        added = node_capacitance(bare + placed(value), node, frequency) - base
        if not added * value * target > 0:
            raise AnalysisError(f"{what}: {value:.4g} F placed in the cell adds {added:.4g} F at {node}, so its "
                                f"{target:.4g} F can't be read back")
        value *= target / added
    return value


def tier1_extracted(amplifier, k, point, temperature, parasitics, nodes, resistors="res_typ", capacitors="cap_typ"):
    """The extracted cell's extra capacitance on a tier-1 cell, at the widths of the design being judged.

    The input figure is taken at the port with x free, so it holds the capacitance from in to x times
    1 - G, where G is the gain from in to x. It is put back between in and x, at the value that gives the
    model's cell the same figure at the table's frequency, and taken off the x figure: as a shunt at the
    gate it would keep the Miller capacitance of 1 GHz where the drain's gain has fallen and leave out
    the loss that the gain's phase brings."""
    if parasitics is None:
        return []
    name = f"cascaded_cell_{k}"
    found = extracted_capacitances(parasitics, "cascaded_cell", k, amplifier.column("cascaded_cell", k))
    if parasitics.shunts_only:
        return shunts(name, found, nodes)

    def placed(coupling, where=nodes):
        return ([Branch(f"{name}.extracted_coupling", (where["in"], where["x"]), c=coupling)]
                + shunts(name, dict(found, **{"in": 0.0, "x": found["x"] - coupling}), where))

    key = (name, parasitics, resistors, capacitors)
    if key not in point.read_back:
        x = f"{name}.x"
        local = {"in": "in", "x": x, "g2": f"{name}.g2", "out": GROUND}
        bare = cascaded_cell(amplifier, k, "in", GROUND, GROUND, point, temperature, resistors=resistors,
                             capacitors=capacitors)
        gain = drain_gain(bare + shunts(name, {net: found[net] for net in ("x", "g2")}, local), x,
                          parasitics.frequency)
        what = f"{parasitics.path}: input figure of cascaded_cell_{k}"
        if not gain.real < 0:
            raise AnalysisError(f"{what}: the gain from in to x at {parasitics.frequency:g} Hz is {gain:.3g}, which "
                                f"does not invert, so the figure can't be read as M1's coupling")
        point.read_back[key] = read_back(bare, lambda value: placed(value, local), "in", found["in"],
                                         found["in"] / (1 - gain.real), parasitics.frequency, what)
    return placed(point.read_back[key])


def tier2_extracted(amplifier, k, point, temperature, parasitics, nodes, resistors="res_typ", capacitors="cap_typ"):
    """The extracted cell's extra capacitance on a tier-2 cell, at the widths of the design being judged.

    The input figure goes on g3 behind CB, where the extraction puts most of it (M3's gate wiring), so
    that it divides the signal with CB as it does in the drawn cell. It is raised until the model's cell
    shows the table's figure at its input at the table's frequency."""
    if parasitics is None:
        return []
    name = f"cs_cell_{k}"
    found = extracted_capacitances(parasitics, "cs_cell", k, amplifier.column("cs_cell", k))
    if parasitics.shunts_only:
        return shunts(name, found, nodes)

    def placed(value, where=nodes):
        return shunts(name, dict(found, **{"in": value}), dict(where, **{"in": f"{name}.g3"}))

    key = (name, parasitics, resistors, capacitors)
    if key not in point.read_back:
        local = {"in": "in", "mid": f"{name}.mid", "out": GROUND}
        bare = cs_cell(amplifier, k, "in", GROUND, point, temperature, resistors=resistors, capacitors=capacitors)
        point.read_back[key] = read_back(bare, lambda value: placed(value, local), "in", found["in"], found["in"],
                                         parasitics.frequency, f"{parasitics.path}: input figure of cs_cell_{k}")
    return placed(point.read_back[key])


def cascaded_cell(amplifier, k, gate, out, vdd, point, temperature, parasitics=None, resistors="res_typ",
                  capacitors="cap_typ"):
    """Tier-1 cell; parasitics, where given, is the extracted cells' table (cartis.analysis.extracted)."""
    cell = amplifier.column("cascaded_cell", k)
    name = f"cascaded_cell_{k}"
    x, g2 = f"{name}.x", f"{name}.g2"

    def part(label, a, b):
        return passive(f"{name}.{label}", a, b, cell[label], temperature, resistors, capacitors)

    return (transistor_elements(f"{name}.m1", gate, x, GROUND, point.devices[f"{name}.m1"], temperature)
            + part("rl", vdd, x) + part("cc", x, g2) + part("rb", g2, GROUND)
            + transistor_elements(f"{name}.m2", g2, out, GROUND, point.devices[f"{name}.m2"], temperature)
            + tier1_extracted(amplifier, k, point, temperature, parasitics, {"in": gate, "x": x, "g2": g2, "out": out},
                              resistors, capacitors))


def cs_cell(amplifier, k, central, out, point, temperature, parasitics=None, resistors="res_typ", capacitors="cap_typ"):
    cell = amplifier.column("cs_cell", k)
    name = f"cs_cell_{k}"
    g3, mid, gc = f"{name}.g3", f"{name}.mid", f"{name}.gc"

    def part(label, a, b):
        return passive(f"{name}.{label}", a, b, cell[label], temperature, resistors, capacitors)

    return (part("cb", central, g3) + part("rb", g3, GROUND)
            + transistor_elements(f"{name}.m3", g3, mid, GROUND, point.devices[f"{name}.m3"], temperature)
            + transistor_elements(f"{name}.mc", gc, out, mid, point.devices[f"{name}.mc"], temperature)
            + part("rc", gc, GROUND) + part("cd", gc, GROUND)
            + tier2_extracted(amplifier, k, point, temperature, parasitics, {"in": central, "mid": mid, "out": out},
                              resistors, capacitors))


def line(name, prefix, line_design, start, end, temperature, resistors="res_typ", capacitors="cap_typ"):
    """Spirals and pads of a line from its start node to its end node; taps are PREFIX_k."""
    elements = []
    nodes = [start] + [f"{prefix}_{tap}" for tap in line_design.taps] + [end]
    for index, part in enumerate(line_design.spirals):
        if part is not None:
            elements += passive(f"{name}.spiral{index}", nodes[index], nodes[index + 1], part, temperature)
    for index, part in enumerate(line_design.pads):
        if part is not None:
            elements += passive(f"{name}.pad{index}", nodes[index + 1], GROUND, part, temperature, resistors,
                                capacitors)
    return elements


def elements(amplifier, point, temperature, supply_inductance, parasitics=None, resistors="res_typ",
             capacitors="cap_typ"):
    vdd = "vdd" if supply_inductance > 0 else GROUND
    parts = []
    if supply_inductance > 0:
        parts.append(Branch("supply", ("vdd", GROUND), l=supply_inductance))

    def part(name, a, b, design_part):
        return passive(name, a, b, design_part, temperature, resistors, capacitors)

    # gate line and its termination
    gate = amplifier.gate
    ends = gate.ends
    parts += part("gate.block", "rfin", "gate_in", ends["input_block"])
    parts += line("gate", "gate", gate, "gate_in", "gate_end", temperature, resistors, capacitors)
    after = "gate_end"
    if ends["r1"] is not None:
        parts += part("gate.r1", "gate_end", "term_a", ends["r1"])
        parts += part("gate.l1", "gate_end", "term_a", ends["l1"])
        after = "term_a"
    parts += part("gate.r2", after, "term_b", ends["r2"])
    parts += part("gate.term_block", "term_b", GROUND, ends["block"])
    parts += part("gate.feed", "gate_end", GROUND, ends["feed"])

    # central line
    central = amplifier.central
    start = f"central_{central.taps[0]}"
    if central.ends["reverse"] is not None:
        start = "central_rev"
        parts += part("central.reverse", "central_rev", "central_rev_b", central.ends["reverse"]["r"])
        parts += part("central.reverse_block", "central_rev_b", GROUND, central.ends["reverse"]["block"])
    parts += line("central", "central", central, start, "central_fwd", temperature, resistors, capacitors)
    parts += part("central.r6", "central_fwd", vdd, central.ends["r6"])
    decoupler = central.ends["decoupler"]
    if decoupler is not None:
        parts += part("central.decoupler_c", vdd, "decoupler_m", decoupler["c"])
        parts += part("central.decoupler_r", "decoupler_m", GROUND, decoupler["r"])

    # output line
    output = amplifier.output
    parts += part("output.reverse", "out_rev", "out_rev_b", output.ends["reverse"]["r"])
    parts += part("output.reverse_block", "out_rev_b", GROUND, output.ends["reverse"]["block"])
    parts += line("output", "out", output, "out_rev", "out_fwd", temperature, resistors, capacitors)
    parts += part("output.choke", vdd, "out_fwd", output.ends["choke"])
    parts += part("output.block", "out_fwd", "rfout", output.ends["output_block"])

    if parasitics is not None and parasitics.lines:
        parts = drawn(parts, parasitics.lines, vdd)

    # columns
    for k in range(amplifier.columns):
        parts += cascaded_cell(amplifier, k, f"gate_{k}", f"central_{k}", vdd, point, temperature, parasitics,
                               resistors, capacitors)
        parts += cs_cell(amplifier, k, f"central_{k}", f"out_{k}", point, temperature, parasitics, resistors,
                         capacitors)
    return parts


# the drawn lines' parasitics (cartis.line_parasitics): a candidate may lack a pad or the gate line's R1 and L1,
# whose leads are then left out
OPTIONAL = ("gate.r1", "gate.l1")


def owner_of(name, owners):
    return next((owner for owner in owners if name == owner or name.startswith(owner + ".")), None)


def drawn(parts, lines, vdd):
    """The lines' elements with each drawn line's wiring capacitance at its nodes, the capacitance between its
    nodes and the lead inductance in series with each element terminal that the table names."""
    def node(name):
        return vdd if name == "vdd" else name

    leads = {element: {node(name): henry for name, henry in by_node}
             for _, _, _, lead_table in lines for element, by_node in lead_table}
    present = {owner_of(part.name, leads) for part in parts} - {None}
    missing = sorted(owner for owner in set(leads) - present
                     if owner not in OPTIONAL and not re.fullmatch(r"\w+\.pad\d+", owner))
    if missing:
        raise AnalysisError(f"the drawn lines' table names {', '.join(missing)}, which the design does not hold")
    found = []
    for part in parts:
        owner = owner_of(part.name, leads)
        if owner is not None:
            part = dataclasses.replace(part, nodes=tuple(f"{name}~{owner}" if name in leads[owner] and name != GROUND
                                                         else name for name in part.nodes))
        found.append(part)
    for owner in sorted(present):
        for name, henry in sorted(leads[owner].items()):
            if name != GROUND:
                found.append(Branch(f"{owner}.lead.{name}", (name, f"{name}~{owner}"), l=henry))
    for label, capacitance, coupling, _ in lines:
        for name, farad in capacitance:
            if node(name) != GROUND:
                found.append(Shunt(f"{label}.wiring.{name}", (node(name),), farad))
        for a, b, farad in coupling:
            a, b = node(a), node(b)
            if a == b:
                continue
            if GROUND in (a, b):
                found.append(Shunt(f"{label}.wiring.{a}.{b}", (b if a == GROUND else a,), farad))
            else:
                found.append(Branch(f"{label}.wiring.{a}.{b}", (a, b), c=farad))
    return found


# column transconductance and node delays

def column_transconductance(cell_elements, gate, out, frequency):
    """Current into an AC-grounded output per volt at the gate, from the cell's own two-port."""
    built = network.circuit(cell_elements, [gate, out], frequency)
    y = skrf.network.s2y(built.s_external, network.Z0)
    return y[:, 1, 0]


LINES = (("gate", "gate"), ("central", "central"), ("output", "out"))


def line_of(amplifier, label):
    return {"gate": amplifier.gate, "central": amplifier.central, "output": amplifier.output}[label]


def tap_elements(amplifier, point, temperature, label, tap, node, parasitics=None, resistors="res_typ",
                 capacitors="cap_typ"):
    """The cells on one tap of a line, with their far sides at AC ground."""
    corners = {"resistors": resistors, "capacitors": capacitors}
    if label == "gate":
        return cascaded_cell(amplifier, tap, node, GROUND, GROUND, point, temperature, parasitics, **corners)
    if label == "central":
        return (cascaded_cell(amplifier, tap, GROUND, node, GROUND, point, temperature, parasitics, **corners)
                + cs_cell(amplifier, tap, node, GROUND, point, temperature, parasitics, **corners))
    return cs_cell(amplifier, tap, GROUND, node, point, temperature, parasitics, **corners)


def node_capacitance(elements, node, frequency=1e9):
    single = skrf.Frequency(frequency, frequency, 1, "Hz")
    built = network.circuit(elements, [node], single)
    admittance = skrf.network.s2y(built.s_external, network.Z0)[0, 0, 0]
    return float(admittance.imag / (2 * math.pi * frequency))


def tap_capacitance(amplifier, point, temperature, label, tap, frequency=1e9, parasitics=None, resistors="res_typ",
                    capacitors="cap_typ"):
    """Capacitance that the cells put on a tap at 1 GHz, without pads or spirals."""
    node = f"{dict(LINES)[label]}_{tap}"
    attached = tap_elements(amplifier, point, temperature, label, tap, node, parasitics, resistors, capacitors)
    return node_capacitance(attached, node, frequency)


def node_delays(amplifier, point, temperature, frequency=1e9, parasitics=None, resistors="res_typ",
                capacitors="cap_typ"):
    """Delay sqrt(L C) and impedance sqrt(L / C) of every tap of the three lines.

    C is every capacitance on the node but the spirals' series branches (device, pad and the
    spirals' own ends), taken from the node's admittance at 1 GHz with the far sides grounded. L is
    the node's share of the series inductance: half of each spiral between two taps, and the whole
    of a spiral that runs from the tap to the line's end, as a half section does."""
    delays = []
    for label, prefix in LINES:
        line_design = line_of(amplifier, label)
        last = len(line_design.spirals) - 1
        for index, tap in enumerate(line_design.taps):
            node = f"{prefix}_{tap}"
            attached = tap_elements(amplifier, point, temperature, label, tap, node, parasitics, resistors, capacitors)
            if line_design.pads[index] is not None:
                attached += passive("pad", node, GROUND, line_design.pads[index], temperature, resistors, capacitors)
            inductance = 0.0
            for side in (index, index + 1):
                part = line_design.spirals[side]
                if part is not None:
                    model = spiral_model(part)
                    inductance += model.inductance if side in (0, last) else model.inductance / 2
                    attached.append(Shunt(f"spiral{side}.c", (node,), model.capacitance / 2))
            capacitance = node_capacitance(attached, node, frequency)
            if capacitance <= 0 or inductance <= 0:
                raise AnalysisError(f"{label} line node of column {tap}: L = {inductance:g} H, C = {capacitance:g} F")
            delays.append(NodeDelay(label, node, tap, inductance, capacitance, math.sqrt(inductance * capacitance),
                                    math.sqrt(inductance / capacitance)))
    return tuple(delays)


# one line with its columns, as the line bench runs it

LINE_START, LINE_STOP, LINE_POINTS = 0.25e9, 8e9, 32
LINE_SPOTS = (1e9, 4e9, 8e9)
RF_PORTS = ("rfin", "rfout")


def line_nodes(amplifier, label):
    """The ports of a line in the order its wave runs: its rf port where it has one, and every tap."""
    taps = [f"{dict(LINES)[label]}_{tap}" for tap in line_of(amplifier, label).taps]
    return {"gate": ["rfin", *taps], "central": taps, "output": [*taps, "rfout"]}[label]


def line_sparameters(amplifier, point, temperature, label, frequency, parasitics=None, resistors="res_typ",
                     capacitors="cap_typ"):
    """S at the line_nodes of one line, with its ends as in the amplifier and the columns on its taps. The
    columns' far sides, vdd and the bias ports sit at AC ground."""
    corners = {"resistors": resistors, "capacitors": capacitors}
    parts = [part for part in elements(amplifier, point, temperature, 0.0, **corners)
             if part.name.startswith(f"{label}.")]
    if parasitics is not None and parasitics.lines:
        parts = drawn(parts, [entry for entry in parasitics.lines if entry[0] == label], GROUND)
    prefix = dict(LINES)[label]
    for tap in line_of(amplifier, label).taps:
        parts += tap_elements(amplifier, point, temperature, label, tap, f"{prefix}_{tap}", parasitics, **corners)
    return network.circuit(parts, line_nodes(amplifier, label), frequency).s_external


def line_figures(nodes, frequency, s, spots=LINE_SPOTS):
    """Phase delay (s) from the first node to each later one and impedance (ohm) at each tap, by name and spot.

    rfin and rfout sit in 50 ohm, as in the amplifier, and each tap holds its columns alone. The delay is
    -arg(v_node / v_first) / omega with the first node driven, unwrapped from the lowest frequency, so the
    grid must start where the phase is still small."""
    frequency = np.asarray(frequency, dtype=float)
    y = skrf.network.s2y(np.asarray(s), network.Z0)
    held = np.diag([1 / network.Z0 if node in RF_PORTS else 0.0 for node in nodes])
    z = np.linalg.inv(y + held)
    figures = {}
    for index, node in enumerate(nodes[1:], 1):
        phase = np.unwrap(np.angle(z[:, index, 0] / z[:, 0, 0]))
        if abs(phase[0]) > math.pi / 2 or np.any(np.abs(np.diff(phase)) > math.pi / 2):
            raise AnalysisError(f"phase to {node} moves by more than 90 degrees on the grid, so it can't be unwrapped")
        delay = -phase / (2 * math.pi * frequency)
        for spot in spots:
            figures[("delay", node, spot)] = float(at(frequency, delay, spot))
    for index, node in enumerate(nodes):
        if node not in RF_PORTS:
            for spot in spots:
                figures[("impedance", node, spot)] = complex(at(frequency, z[:, index, index], spot))
    return figures


def line_model(amplifier, point, temperature, label, parasitics=None, resistors="res_typ", capacitors="cap_typ"):
    """line_figures of one line in the model, on the grid that the line bench sweeps."""
    frequency = grid(LINE_START, LINE_STOP, LINE_POINTS)
    s = line_sparameters(amplifier, point, temperature, label, frequency, parasitics, resistors, capacitors)
    return line_figures(line_nodes(amplifier, label), frequency.f, s)


# the whole amplifier

def grid(start, stop, points):
    return skrf.Frequency(start, stop, points, "Hz")


def band_values(frequency, values, band):
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not np.any(inside):
        raise AnalysisError(f"no frequency of the grid lies in {band[0]:g} to {band[1]:g} Hz")
    return frequency[inside], values[inside]


def db(values):
    return 20 * np.log10(np.abs(values))


def at(frequency, values, point):
    index = int(np.argmin(np.abs(frequency - point)))
    if abs(frequency[index] - point) > 1e-6 * point:
        raise AnalysisError(f"the grid has no point at {point:g} Hz")
    return values[index]


def summary(result_frequency, s, noise_frequency, nf_db, stability, point):
    figures = {}
    s11, s21, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 1, 1]
    inside, s21_band = band_values(result_frequency, db(s21), BAND)
    figures["s21_min_db"], figures["s21_min_hz"] = least(s21_band, inside)
    for label, values in (("s11", db(s11)), ("s22", db(s22))):
        inside, band = band_values(result_frequency, values, BAND)
        figures[f"{label}_max_db"], figures[f"{label}_max_hz"] = greatest(band, inside)
    figures["s21_mid_db"] = float(np.mean(band_values(result_frequency, db(s21), MIDBAND)[1]))
    figures["nf_avg_db"] = float(np.mean(nf_db))
    figures["k_min"], figures["k_min_hz"] = stability.k_min, stability.k_min_frequency
    figures["delta_max"], figures["delta_max_hz"] = stability.delta_max, stability.delta_max_frequency
    figures["idd_ma"] = point.idd * 1e3
    return figures


def sparameters(parts, frequencies, chunk=50):
    """S of the two ports, solved in blocks of frequencies: one block of all 300 points is twice as slow."""
    blocks = []
    for start in range(0, len(frequencies), chunk):
        block = skrf.Frequency.from_f(frequencies[start:start + chunk], unit="Hz")
        blocks.append(network.circuit(parts, ["rfin", "rfout"], block).s_external)
    return np.concatenate(blocks)


def simulate(amplifier, table, conditions=Conditions(), sp_points=SP_POINTS, noise_points=NOISE_POINTS, detail=True,
             frequencies=None, bias=None, parasitics=None):
    """The model at one corner; without detail the column transconductances and node delays are left out.

    frequencies, where given, replaces the linear grid of the S-parameters. bias, where given, is the
    bias cell's solution at this corner (cartis.bias.solve): its output levels set the gates and its
    current joins the supply current. parasitics, where given, is the table of the extracted column
    cells (cartis.analysis.extracted), whose capacitance per um is put on each column's nets at the
    design's widths. The kit's passives are read at the conditions' resistor and capacitor corners."""
    resistors, capacitors = conditions.resistors, conditions.capacitors
    check_corners(resistors, capacitors)
    vdd = amplifier.vdd if conditions.vdd is None else conditions.vdd
    supply = amplifier.supply_inductance if conditions.supply_inductance is None else conditions.supply_inductance
    temperature = conditions.temperature
    judged = dataclasses.replace(conditions, vdd=vdd, supply_inductance=supply)
    corners = {"resistors": resistors, "capacitors": capacitors}
    point = operating_point(amplifier, table, temperature, vdd, bias.levels if bias else None,
                            bias.supply if bias else 0.0, resistors)
    parts = elements(amplifier, point, temperature, supply, parasitics, **corners)

    # s-parameters over the whole range, noise over the band
    frequency = grid(SP_START, SP_STOP, sp_points) if frequencies is None else skrf.Frequency.from_f(
        np.asarray(frequencies, dtype=float), unit="Hz")
    s = sparameters(parts, frequency.f)
    noise_grid = grid(NOISE_START, NOISE_STOP, noise_points)
    nf_db = network.noise_figure(network.circuit(parts, ["rfin", "rfout"], noise_grid))
    stability = factors({"frequency": frequency.f, "s11": s[:, 0, 0], "s12": s[:, 0, 1], "s21": s[:, 1, 0],
                         "s22": s[:, 1, 1]})

    figures = summary(frequency.f, s, noise_grid.f, nf_db, stability, point)
    if not detail:
        return Result(conditions=judged, frequency=frequency.f, s=s, k=stability.k, delta=stability.delta,
                      noise_frequency=noise_grid.f, nf_db=nf_db, tier1=None, tier2=None, delays=(), bias=point,
                      figures=figures)

    # each column's transconductance, on the noise grid
    tier1 = np.array([column_transconductance(
        cascaded_cell(amplifier, k, "in", "out", GROUND, point, temperature, parasitics, **corners), "in", "out",
        noise_grid) for k in range(amplifier.columns)])
    tier2 = np.array([column_transconductance(
        cs_cell(amplifier, k, "in", "out", point, temperature, parasitics, **corners), "in", "out", noise_grid)
        for k in range(amplifier.columns)])
    delays = node_delays(amplifier, point, temperature, parasitics=parasitics, **corners)
    return Result(conditions=judged, frequency=frequency.f, s=s, k=stability.k, delta=stability.delta,
                  noise_frequency=noise_grid.f, nf_db=nf_db, tier1=tier1, tier2=tier2, delays=delays, bias=point,
                  figures=figures)


def write_touchstone(result, path):
    frequency = skrf.Frequency.from_f(result.frequency, unit="Hz")
    touchstone = skrf.Network(frequency=frequency, s=result.s, z0=network.Z0, name="matrix_da")
    text = touchstone.write_touchstone(return_string=True, skrf_comment=False, form="ri")
    path.write_text(f"! matrix model of {result.conditions}\n" + text)
    return path


# ideal structures of the paper, joined by the same code

def ideal_amplifier(inputs):
    """S21 of a DA of ideal transconductors on lines of ideal L and C sections.

    The gate line holds z_gate at every node and a matched far end. The drain line's node k (from
    the reverse end) holds z_drain[k], C = tau / z_drain[k] and half of z_drain[k] tau of series
    inductance on each side; its reverse end is matched or open (no half section there), and its
    forward end meets the 50 ohm output. gm is listed from the reverse end; an empty gm leaves only
    the drain line between the two ports."""
    z_gate = number(inputs, "z_gate", above=0)
    tau = number(inputs, "tau", above=0)
    z_drain = vector(inputs, "z_drain", above=0)
    frequency = vector(inputs, "frequency", above=0)
    reverse = inputs.get("reverse")
    if reverse not in ("matched", "open"):
        raise AnalysisError(f"input reverse = {reverse!r} must be matched or open")
    gm = inputs.get("gm", [])
    columns = z_drain.size
    if len(gm):
        gm = vector(inputs, "gm", length=columns, above=0)

    parts = []
    drain = [f"d{k}" for k in range(columns)]

    # drain line, with the reverse end as port 1 where there are no transconductors
    if reverse == "matched" or not len(gm):
        parts.append(Branch("ld_rev", ("d_rev", drain[0]), l=z_drain[0] * tau / 2))
    if reverse == "matched" and len(gm):
        parts.append(Branch("reverse", ("d_rev", GROUND), r=z_drain[0]))
    for k in range(columns - 1):
        parts.append(Branch(f"ld{k}", (drain[k], drain[k + 1]), l=(z_drain[k] + z_drain[k + 1]) * tau / 2))
    parts.append(Branch("ld_fwd", (drain[-1], "out"), l=z_drain[-1] * tau / 2))
    parts += [Branch(f"cd{k}", (drain[k], GROUND), c=tau / z_drain[k]) for k in range(columns)]
    source = "d_rev"

    # gate line and transconductors
    if len(gm):
        source = "in"
        gate = [f"g{k}" for k in range(columns)]
        parts.append(Branch("lg_in", ("in", gate[0]), l=z_gate * tau / 2))
        for k in range(columns - 1):
            parts.append(Branch(f"lg{k}", (gate[k], gate[k + 1]), l=z_gate * tau))
        parts.append(Branch("lg_end", (gate[-1], "g_end"), l=z_gate * tau / 2))
        parts.append(Branch("gate_termination", ("g_end", GROUND), r=z_gate))
        parts += [Branch(f"cg{k}", (gate[k], GROUND), c=tau / z_gate) for k in range(columns)]
        parts += [Device(f"gm{k}", (gate[k], drain[k], GROUND), gm=gm[k], gmb=0.0, capacitances=(0.0,) * 9)
                  for k in range(columns)]

    built = network.circuit(parts, [source, "out"], skrf.Frequency.from_f(frequency, unit="Hz"))
    s21 = built.s_external[:, 1, 0]
    return {"s21_magnitude": np.abs(s21).tolist(), "s21_db": db(s21).tolist(),
            "s21_phase_deg": np.degrees(np.unwrap(np.angle(s21))).tolist()}
