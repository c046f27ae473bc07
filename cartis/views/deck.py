"""ngspice netlist of the whole matrix DA and its rf bench, written from the design file."""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from cartis import passives, spice
from cartis.cells import CELLS
from cartis.design import DesignError, Part

ROOT = Path(__file__).resolve().parents[2]
INDUCTOR_LIBRARY = ROOT / "models" / "inductor2.lib"
PORTS = ("rfin", "rfout", "vdd", "vss", "vg1", "vb2_0", "vb2_1", "vb2_2", "vb3_0", "vb3_1", "vb3_2", "vcas")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
Z0 = 50.0

# sp grid: 0.1 GHz steps from 0.1 to 30 GHz
SP_START, SP_STOP, SP_POINTS = 0.1e9, 30e9, 300
# noise grid: 0.5 GHz steps from 1 to 8 GHz
NOISE_START, NOISE_STOP, NOISE_POINTS = 1e9, 8e9, 15
SPOTS = (1e9, 2e9, 4e9, 6e9, 8e9)
BAND = (1e9, 8e9)
REPLICA_FINGERS = 10


class DeckError(ValueError):
    pass


def number(value):
    """A size as the design holds it, in the shortest text that reads back to the same float."""
    return np.format_float_positional(value, trim="-")


def ghz(frequency):
    return f"{number(frequency / 1e9).replace('.', 'p')}g"


def sizes(part):
    size = part.size
    if part.kind == "mos":
        return f"w={number(size['w'])}u l={number(size['l'])}u ng={int(size['ng'])} m=1"
    if part.kind == "res":
        return f"w={number(size['w'])}e-6 l={number(size['l'])}e-6 b=0 m=1"
    if part.kind == "cap":
        return f"w={number(size['w'])}e-6 l={number(size['l'])}e-6 m=1"
    return (f"w={number(size['w'])}e-6 s={number(size['s'])}e-6 d={number(size['d'])}e-6 "
            f"nr_r={int(size['nr_r'])}")


def instance(name, nodes, part):
    # resistors and spirals take the substrate as a third pin, and the MOS bulk is in its pin list
    if part.kind in ("res", "ind"):
        nodes = (*nodes, "vss")
    return f"x{name} {' '.join(nodes)} {part.model} {sizes(part)}"


# cells

def subcircuit(name, topology, parts):
    """A cell of cartis.cells as a subcircuit, each device sized by its part."""
    lines = [f".subckt {name} {' '.join(topology['ports'])}"]
    for unit in topology["devices"]:
        lines.append(instance(unit.name.lower(), unit.pins, parts[unit.size]))
    lines.append(f".ends {name}")
    return lines


def column_cell(base, index, parts):
    return subcircuit(f"{base}_{index}", CELLS[base], parts)


# lines, as elements that the deck and the xschem views both write

@dataclass(frozen=True)
class Element:
    name: str
    part: Part
    nets: tuple  # without the substrate pin, which every resistor and spiral takes on vss


def chain(prefix, line, start, end):
    """Spirals and pads of one line from its start node to its end node.

    An end spiral left out of the design joins its end node to the nearest tap, so the end takes the
    tap's name. The names the ends were given are returned."""
    taps = [f"{prefix}_{column}" for column in line.taps]
    nodes = [start, *taps, end]
    if line.spirals[0] is None:
        nodes[0] = taps[0]
    if line.spirals[-1] is None:
        nodes[-1] = taps[-1]
    elements = [Element(f"{prefix}_l{index}", spiral, (nodes[index], nodes[index + 1]))
                for index, spiral in enumerate(line.spirals) if spiral is not None]
    elements += [Element(f"{prefix}_pad{index}", pad, (taps[index], "vss"))
                 for index, pad in enumerate(line.pads) if pad is not None]
    return elements, nodes[0], nodes[-1]


def gate_line(line):
    ends = line.ends
    chained, start, end = chain("gate", line, "gate_in", "gate_end")
    elements = [Element("input_block", ends["input_block"], ("rfin", start)), *chained]

    # termination and bias feed
    middle = end
    if ends["r1"] is not None:
        middle = "term_a"
        elements.append(Element("term_r1", ends["r1"], (end, middle)))
        elements.append(Element("term_l1", ends["l1"], (end, middle)))
    elements.append(Element("term_r2", ends["r2"], (middle, "term_b")))
    elements.append(Element("term_block", ends["block"], ("term_b", "vss")))
    elements.append(Element("feed", ends["feed"], ("vg1", end)))
    return elements, end


def reverse(prefix, start, termination):
    middle = f"{prefix}_rev_mid"
    return [Element(f"{prefix}_rev_r", termination["r"], (start, middle)),
            Element(f"{prefix}_rev_block", termination["block"], (middle, "vss"))]


def central_line(line):
    ends = line.ends
    elements, start, end = chain("central", line, "central_rev", "central_fwd")
    if ends["reverse"] is not None:
        elements += reverse("central", start, ends["reverse"])
    elements.append(Element("r6", ends["r6"], (end, "vdd")))
    if ends["decoupler"] is not None:
        elements.append(Element("decoupler_c", ends["decoupler"]["c"], ("vdd", "decoupler")))
        elements.append(Element("decoupler_r", ends["decoupler"]["r"], ("decoupler", "vss")))
    return elements, end


def output_line(line):
    ends = line.ends
    elements, start, end = chain("out", line, "out_rev", "out_fwd")
    elements += reverse("out", start, ends["reverse"])
    elements.append(Element("choke", ends["choke"], ("vdd", end)))
    elements.append(Element("output_block", ends["output_block"], (end, "rfout")))
    return elements, end


def written(elements):
    """The elements as netlisted, where a cap_cmim past the kit's largest device becomes its equal units, named
    NAME_1 up, as the layout draws them."""
    found = []
    for element in elements:
        part = element.part
        if part.kind == "cap":
            columns, rows, w, l = passives.cmim_units(part.size["w"], part.size["l"])
            if columns * rows > 1:
                unit = replace(part, size={**part.size, "w": w, "l": l})
                found += [Element(f"{element.name}_{index}", unit, element.nets) for index in range(1, columns * rows + 1)]
                continue
        found.append(element)
    return found


def instances(elements):
    return [instance(element.name, element.nets, element.part) for element in written(elements)]


def ends(amplifier):
    """Node names of the forward ends of the three lines inside matrix_da."""
    return {"gate_end": gate_line(amplifier.gate)[1], "central_fwd": central_line(amplifier.central)[1],
            "out_fwd": output_line(amplifier.output)[1]}


def netlist(amplifier):
    """The column cells and matrix_da, every part from the design's sizes."""
    lines = [f"* matrix_da written by cartis.views.deck from {amplifier.path}"]
    for base in ("cascaded_cell", "cs_cell"):
        for index in range(amplifier.columns):
            lines += column_cell(base, index, amplifier.column(base, index))
            lines.append("")

    lines.append(f".subckt matrix_da {' '.join(PORTS)}")
    lines.append("* gate line")
    lines += instances(gate_line(amplifier.gate)[0])
    lines.append("* central line")
    lines += instances(central_line(amplifier.central)[0])
    lines.append("* output line")
    lines += instances(output_line(amplifier.output)[0])
    lines.append("* columns")
    for index in range(amplifier.columns):
        lines.append(f"xcascaded_{index} gate_{index} central_{index} vb2_{index} vdd vss cascaded_cell_{index}")
        lines.append(f"xcs_{index} central_{index} out_{index} vb3_{index} vcas vss cs_cell_{index}")
    lines.append(".ends matrix_da")
    return "\n".join(lines) + "\n"


# bench

def replica(name, node, part, supply):
    """Diode-connected copy of a device with ten of its fingers (or all, if fewer), fed with the matching share
    of its current.

    Ten fingers keep the copy's current density within about 1% of the device's, where two fingers
    left it 4% off through the kit's per-device edge terms."""
    fingers = int(part.size["ng"])
    copied = min(REPLICA_FINGERS, fingers)
    width = part.size["w"] * copied / fingers
    current = part.current * copied / fingers
    return [f"i{name} {supply} {node} dc {current:.10g}",
            f"x{name} {node} {node} 0 0 {part.model} w={number(width)}u l={number(part.size['l'])}u "
            f"ng={copied} m=1"]


def bias_cell(entry):
    """The bias cell's subcircuit, written from its topology and the design's sizes."""
    topology = CELLS["bias_cell"]
    return subcircuit("bias_cell", topology, {unit.size: Part(unit.kind, unit.model, entry[unit.size])
                                              for unit in topology["devices"]})


def shared_m1(amplifier):
    first = amplifier.column("cascaded_cell", 0)["m1"]
    for index in range(1, amplifier.columns):
        if amplifier.column("cascaded_cell", index)["m1"] != first:
            raise DesignError(f"{amplifier.path}: cells.cascaded_cell_{index}.m1 differs from "
                              f"cells.cascaded_cell_0.m1, and one gate-line bias feeds every M1")
    return first


def index_of(frequency, start, stop, points):
    step = (stop - start) / (points - 1)
    index = round((frequency - start) / step)
    if not 0 <= index < points or not math.isclose(start + index * step, frequency, rel_tol=1e-9):
        raise DeckError(f"{frequency!r} Hz is not a point of the grid {start!r} to {stop!r} Hz")
    return index


def noise_frequencies():
    return np.linspace(NOISE_START, NOISE_STOP, NOISE_POINTS)


def nf_names():
    return [f"nf_{ghz(frequency)}_db" for frequency in noise_frequencies()]


def rf_figures():
    names = []
    for kind in ("s21", "s11", "s22"):
        names += [f"{kind}_{ghz(frequency)}_db" for frequency in SPOTS]
    names += ["s21_min_db", "s11_max_db", "s22_max_db", "k_min", "delta_max", "nf_avg_db"]
    names += nf_names()
    for frequency in (1e9, 4e9, 8e9):
        names += [f"onoise_{ghz(frequency)}", f"noise_gain_{ghz(frequency)}"]
    return names


def analyses(noise=True):
    """Control lines of the sp and noise runs and their figures, for ports v1 at rfin and v2 at rfout."""
    spot = {frequency: index_of(frequency, SP_START, SP_STOP, SP_POINTS) for frequency in SPOTS}
    low, high = (index_of(frequency, SP_START, SP_STOP, SP_POINTS) for frequency in BAND)
    lines = [
        f"sp lin {SP_POINTS} {SP_START:g} {SP_STOP:g}",
        "* wrs2p writes R from a vector Rbase, which sp does not make, so it is set to the ports' z0 here",
        f"let Rbase = {number(Z0)}",
        "wrs2p da.s2p",
        "let s21_db = db(s_2_1)",
        "let s11_db = db(s_1_1)",
        "let s22_db = db(s_2_2)",
    ]
    for kind in ("s21", "s11", "s22"):
        for frequency, index in spot.items():
            lines.append(f"let {kind}_{ghz(frequency)}_db = {kind}_db[{index}]")
    lines += [
        f"let s21_min_db = vecmin(s21_db[{low},{high}])",
        f"let s11_max_db = vecmax(s11_db[{low},{high}])",
        f"let s22_max_db = vecmax(s22_db[{low},{high}])",
        "",
        "* stability",
        "let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)",
        "let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2) / (2*mag(s_1_2*s_2_1))",
        "let k_min = vecmin(k)",
        "let delta_max = vecmax(delta)",
        "print " + " ".join(name for name in rf_figures() if name.startswith(("s", "k_", "delta"))),
    ]
    if not noise:
        return lines
    lines += [
        "",
        "* noise figure",
        f"noise v(rfout) v1 lin {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise1",
        "* the ports' z0 is noiseless in .noise, so the source's 4kTR at 290 K is added here, whatever .temp is",
        f"let source = 4*{BOLTZMANN!r}*{REFERENCE_TEMPERATURE!r}*{number(Z0)}",
        "let nf = 10*log10(1 + inoise_spectrum^2/source)",
        "let nf_avg_db = mean(nf)",
    ]
    for index, name in enumerate(nf_names()):
        lines.append(f"let {name} = nf[{index}]")
    for frequency in (1e9, 4e9, 8e9):
        index = index_of(frequency, NOISE_START, NOISE_STOP, NOISE_POINTS)
        lines.append(f"let onoise_{ghz(frequency)} = onoise_spectrum[{index}]")
        lines.append(f"let noise_gain_{ghz(frequency)} = onoise_spectrum[{index}]/inoise_spectrum[{index}]")
    lines.append("print " + " ".join(name for name in rf_figures()
                                     if name.startswith(("nf", "onoise", "noise_gain"))))
    return lines


def level_figures(amplifier):
    names = [f"v_{line}_{index}" for line in ("gate", "central", "out") for index in range(amplifier.columns)]
    names += ["v_gate_end", "v_central_fwd", "v_out_fwd"]
    for device in ("m1", "m2", "m3"):
        names += [f"id_{device}_{index}" for index in range(amplifier.columns)]
    names += [f"v_x_{index}" for index in range(amplifier.columns)]
    names += [f"v_mid_{index}" for index in range(amplifier.columns)]
    names += [f"margin_{device}_{index}" for device in MARGINS for index in range(amplifier.columns)]
    return names


def figures(amplifier):
    """Every figure the bench prints."""
    return ["idd_ma", *level_figures(amplifier), *rf_figures()]


def drain(cell, device):
    return f"@n.xda.{cell}.{device}.nsg13_lv_nmos[ide]"


def saturation(cell, device):
    return f"@n.xda.{cell}.{device}.nsg13_lv_nmos[vdss]"


# every device's VDS over PSP's saturation voltage: (cell, device, drain node, source node)
MARGINS = {"m1": ("xcascaded", "xm1", "x", None), "m2": ("xcascaded", "xm2", None, None),
           "m3": ("xcs", "xm3", "mid", None), "mc": ("xcs", "xmc", None, "mid")}


def operating_point(amplifier):
    columns = range(amplifier.columns)
    devices = {"m1": "xcascaded", "m2": "xcascaded", "m3": "xcs"}
    saved = [drain(f"{cell}_{index}", f"x{device}") for device, cell in devices.items() for index in columns]
    saved += [saturation(f"{cell}_{index}", name) for cell, name, _, _ in MARGINS.values() for index in columns]
    lines = ["save all " + " ".join(saved), "op", "let idd_ma = i(vidd)*1e3"]
    for line in ("gate", "central", "out"):
        lines += [f"let v_{line}_{index} = v(xda.{line}_{index})" for index in columns]
    for name, node in ends(amplifier).items():
        lines.append(f"let v_{name} = v(xda.{node})")
    for device, cell in devices.items():
        lines += [f"let id_{device}_{index} = {drain(f'{cell}_{index}', f'x{device}')}*1e3" for index in columns]
    lines += [f"let v_x_{index} = v(xda.xcascaded_{index}.x)" for index in columns]
    lines += [f"let v_mid_{index} = v(xda.xcs_{index}.mid)" for index in columns]
    for device, (cell, name, node, source) in MARGINS.items():
        for index in columns:
            top = f"v(xda.{cell}_{index}.{node})" if node else f"v(xda.{'central' if device == 'm2' else 'out'}_{index})"
            bottom = f" - v(xda.{cell}_{index}.{source})" if source else ""
            lines.append(f"let margin_{device}_{index} = {top}{bottom} - {saturation(f'{cell}_{index}', name)}")
    lines.append("print idd_ma " + " ".join(level_figures(amplifier)))
    return lines


def check(corner, temperature, vdd, supply_inductance):
    if corner not in CORNERS:
        raise DeckError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    for name, value, least in (("temperature", temperature, -273.15), ("vdd", vdd, 0.0)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DeckError(f"{name} = {value!r} is not a number")
        if value <= least:
            raise DeckError(f"{name} = {value!r} must be above {least!r}")
    value = supply_inductance
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise DeckError(f"supply_inductance = {value!r} must be a number of henries, 0 or more")


def bench(amplifier, corner, temperature, vdd, supply_inductance, noise=True):
    """The rf bench of matrix_da at one corner: operating point, S-parameters and noise figure."""
    check(corner, temperature, vdd, supply_inductance)
    m1 = shared_m1(amplifier)
    columns = range(amplifier.columns)
    title = (f"* matrix_da rf bench, {amplifier.path}, mos_{corner}, {number(temperature)} C, "
             f"vdd {number(vdd)} V, supply inductance {number(supply_inductance)} H")
    lines = [title,
             spice.header(corner=corner, vdd=vdd, includes=[INDUCTOR_LIBRARY], temperature=temperature),
             netlist(amplifier),
             "* supply; vidd carries the block's current alone",
             "vsupply supply 0 {vdd}"]
    if supply_inductance > 0:
        lines += [f"lsupply supply supply_l {supply_inductance:.10g}", "vidd supply_l vdd 0"]
    else:
        lines.append("vidd supply vdd 0")

    outputs = ["vg1", *(f"vb2_{index}" for index in columns), *(f"vb3_{index}" for index in columns)]
    if amplifier.bias is not None:
        # the design's own bias cell, on the block's supply, so that vidd carries its current too
        lines += ["", "* block and its bias cell", *bias_cell(amplifier.bias),
                  f"xda rfin rfout vdd 0 {' '.join(outputs)} vcas matrix_da",
                  f"xbias vdd 0 {' '.join(outputs)} vcas bias_cell"]
    else:
        lines += ["", "* block",
                  f"xda rfin rfout vdd 0 {' '.join(outputs)} supply matrix_da",
                  "", "* bias replicas"]
        lines += replica("g1", "vg1", m1, "supply")
        for index in columns:
            lines += replica(f"b2_{index}", f"vb2_{index}", amplifier.column("cascaded_cell", index)["m2"], "supply")
        for index in columns:
            lines += replica(f"b3_{index}", f"vb3_{index}", amplifier.column("cs_cell", index)["m3"], "supply")

    lines += ["", "* ports",
              f"v1 rfin 0 dc 0 ac 1 portnum 1 z0 {number(Z0)}",
              f"v2 rfout 0 dc 0 ac 1 portnum 2 z0 {number(Z0)}",
              "", ".control", "set numdgt = 10"]
    lines += operating_point(amplifier)
    lines.append("")
    lines += analyses(noise)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# the sign-off bench

RF_BENCH = ROOT / "benches" / "rf.sp"
SUPPLY_INDUCTANCE = 1e-9
LINE_NODES = ("gate", "central", "out")


# the bias cell's diode level near its running value at every corner
RUNNING_VN = 0.6


def rf_bench(columns=3):
    """benches/rf.sp: matrix_da as signoff supplies it, fed through 1 nH, with its ports at 50 ohm."""
    lines = ["* matrix_da rf bench: S-parameters, noise figure against a 290 K source, supply current",
             "* written by cartis.views.deck.rf_bench; do not edit, write it again with",
             "* .venv/bin/python -m cartis.views.deck rf",
             "vsupply supply 0 {vdd}",
             f"lsupply supply vdd {SUPPLY_INDUCTANCE:g}",
             "xdut rfin rfout vdd 0 matrix_da",
             f"v1 rfin 0 dc 0 ac 1 portnum 1 z0 {number(Z0)}",
             f"v2 rfout 0 dc 0 ac 1 portnum 2 z0 {number(Z0)}",
             "* some mismatch samples give the bias loop an unstable DC solution at low current, which .op can",
             "* land on; a transient from it, and a supply ramp, both reach the running cell, so .op is started there",
             f".nodeset v(xdut.xbias.vn)={RUNNING_VN:g}",
             ".control",
             "set num_threads = 1",
             "set numdgt = 10",
             "op",
             "let idd_ma = -i(vsupply)*1e3"]
    levels = [f"v_{line}_{index}" for line in LINE_NODES for index in range(columns)]
    lines += [f"let v_{line}_{index} = v(xdut.{line}_{index})" for line in LINE_NODES for index in range(columns)]
    lines.append("print idd_ma " + " ".join(levels))
    lines += analyses()
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    import sys

    argv = sys.argv[1:] if argv is None else argv
    if argv != ["rf"]:
        print("usage: python -m cartis.views.deck rf", file=sys.stderr)
        return 2
    RF_BENCH.write_text(rf_bench())
    print(f"wrote {RF_BENCH.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
