"""Extra capacitance and source resistance of the drawn column cells per unit of device width, taken from an
.ac run of each extracted cell against its schematic at the operating point of benches/columns.sp."""

import argparse
import importlib.util
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cartis import design as designs
from cartis import mixed, spice
from cartis.cells import CELLS, COLUMN_BASES, COLUMNS
from cartis.views import deck

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "design/matrix_da.json"
TABLE = "design/parasitics.json"
NETLISTS = "build/netlist"
EXTRACTED = "build/extracted"
FOLDER = "build/parasitics"
CORNER, TEMPERATURE, VDD = "tt", 27.0, 1.2
FREQUENCY = 1e9
# an internal node is driven and held through 1 uF, open at DC and 0.16 mohm at 1 GHz, so that the node keeps
# its operating point; against node impedances of 10 ohm or more the series term is below 2e-5
BLOCK = "1u"
# Rfloat ties that Magic hangs on unconnected nets are 1e15 ohm to 0
TIE = 1e12
RELATIVE = 0.02
# below these a move changes no node of the model by more than 0.2 fF (0.001 fF/um on M1's 201 um) or
# 0.005 ohm (1 ohm um on the same M1)
FLOORS = {"fF/um": 0.001, "ohm um": 1.0}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class ParasiticsError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    kind: str  # port, node or source
    net: str
    device: str  # design key of the device whose width divides the figure


FIGURES = {
    "cascaded_cell": (
        Figure("input", "port", "in", "m1"),
        Figure("output", "port", "out", "m2"),
        Figure("drain", "node", "x", "m1"),
        Figure("gate2", "node", "g2", "m2"),
        Figure("source", "source", "vss", "m1"),
    ),
    "cs_cell": (
        Figure("input", "port", "in", "m3"),
        Figure("output", "port", "out", "mc"),
        Figure("middle", "node", "mid", "m3"),
        Figure("source", "source", "vss", "m3"),
    ),
}


def unit(figure):
    return "ohm um" if figure.kind == "source" else "fF/um"


def value_of(text, where):
    match = VALUE.match(text)
    if not match:
        raise ParasiticsError(f"{where}: '{text}' is not a value")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def cell_names():
    return [f"{base}_{index}" for base in COLUMN_BASES for index in range(COLUMNS)]


def base_of(cell):
    return cell.rsplit("_", 1)[0]


def internal_nets(base):
    ports = CELLS[base]["ports"]
    nets = []
    for device in CELLS[base]["devices"]:
        for net in device.pins:
            if net not in ports and net not in nets:
                nets.append(net)
    return tuple(nets)


def gates(base):
    return {device.size: device.pins[1] for device in CELLS[base]["devices"] if device.kind == "mos"}


# netlists

def subcircuit(cell, path):
    """The lines of CELL's subcircuit, held to the schematic's port order."""
    try:
        return mixed.extracted(cell, path, CELLS[base_of(cell)]["ports"])
    except mixed.MixedError as error:
        raise ParasiticsError(str(error)) from None


def elements(lines):
    """Element lines of a subcircuit with their continuation lines joined, as lists of lowercase words."""
    joined = []
    for line in lines[1:-1]:
        if line.startswith("+") and joined:
            joined[-1] += line[1:].split()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.lower().split())
    return joined


def transistors(lines, path):
    """(drain, gate, source, width in um) of every sg13_lv_nmos of a subcircuit."""
    found = []
    for words in elements(lines):
        if words[0].startswith("x") and len(words) > 5 and words[5] == "sg13_lv_nmos":
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in values:
                raise ParasiticsError(f"{path}: no width on '{' '.join(words)}'")
            width = value_of(values["w"], path) * 1e6
            found.append((words[0], words[1], words[2], words[3], width))
    return found


def drawn_widths(lines, path):
    widths = {}
    for _, _, gate, _, width in transistors(lines, path):
        widths[gate] = widths.get(gate, 0.0) + width
    return widths


def check_nets(cell, lines, path):
    """Every internal net of the schematic must be on the extracted cell under its own name."""
    used = {word for words in elements(lines) for word in words[1:] if "=" not in word}
    for net in internal_nets(base_of(cell)):
        if net not in used:
            raise ParasiticsError(f"{path}: no net {net} in {cell}; the extraction has no label on it")


def check_widths(cell, lines, path, amplifier):
    """The drawn width on every gate net against the design's, so that a stale build fails."""
    widths = drawn_widths(lines, path)
    base, index = base_of(cell), int(cell.rsplit("_", 1)[1])
    for device, gate in gates(base).items():
        wanted = amplifier.column(base, index)[device].size["w"]
        drawn = widths.get(gate, 0.0)
        if abs(drawn - wanted) > 0.01 * wanted:
            raise ParasiticsError(f"{path}: {device} is {drawn:g} um wide on net {gate} against {wanted:g} um in "
                                  f"{amplifier.path}; run make")


def source_resistance(cell, lines, path, figure):
    """Series resistance between the device's fingers and vss, in ohm.

    It is 0 when every finger has its source on the vss port and the netlist holds no resistor but the ties of
    floating nets. Any other wiring resistance is refused, because the fit reads only capacitance."""
    base = base_of(cell)
    gate = gates(base)[figure.device]
    device = next(device for device in CELLS[base]["devices"] if device.size == figure.device)
    terminals = {device.pins[0], device.pins[2]}
    for name, drain, finger_gate, source, _ in transistors(lines, path):
        if finger_gate == gate and {drain, source} != terminals:
            raise ParasiticsError(f"{path}: finger {name} of {figure.device} sits between {drain} and {source}, "
                                  f"not {' and '.join(sorted(terminals))}; wiring resistance is not fitted")
    for words in elements(lines):
        if words[0].startswith("r"):
            if len(words) < 4:
                raise ParasiticsError(f"{path}: resistor line '{' '.join(words)}' can't be read")
            if "0" not in words[1:3] or value_of(words[3], path) < TIE:
                raise ParasiticsError(f"{path}: resistor {words[0]} between {words[1]} and {words[2]} is wiring "
                                      f"resistance, which is not fitted")
    return 0.0


def probed(lines, internal):
    """The subcircuit with its internal nets added to its ports."""
    header = lines[0].split()
    return [" ".join(header + list(internal)), *lines[1:]]


# the deck

def bench_generator():
    path = ROOT / "benches" / "columns.py"
    if not path.is_file():
        raise ParasiticsError(f"{path} is missing")
    found = importlib.util.spec_from_file_location("columns_bench", path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def operating_point(amplifier):
    """Bias lines and the DC level of every port of every column cell, as (reference node, offset in V).

    The replicas and the line levels are those of benches/columns.sp. Each port is driven from its level
    through a buffer, so every port sits at AC ground unless it is the one driven."""
    central, output = bench_generator().drops(amplifier)
    bias = {"shared": deck.replica("g1", "vg1", deck.shared_m1(amplifier), "vdd")}
    levels = {}
    for index in range(amplifier.columns):
        tier1 = amplifier.column("cascaded_cell", index)
        tier2 = amplifier.column("cs_cell", index)
        bias[f"cascaded_cell_{index}"] = deck.replica(f"b2_{index}", f"vb2_{index}", tier1["m2"], "vdd")
        bias[f"cs_cell_{index}"] = deck.replica(f"b3_{index}", f"vb3_{index}", tier2["m3"], "vdd")
        levels[f"cascaded_cell_{index}"] = {"in": ("vg1", 0.0), "out": ("vdd", -central[index]),
                                            "vb": (f"vb2_{index}", 0.0), "vdd": ("vdd", 0.0), "vss": ("0", 0.0)}
        levels[f"cs_cell_{index}"] = {"in": ("vdd", -central[index]), "out": ("vdd", -output[index]),
                                      "vb": (f"vb3_{index}", 0.0), "vcas": ("vdd", 0.0), "vss": ("0", 0.0)}
    return bias, levels


def instance(cell, ports, internal, levels, driven, kind):
    """One copy of the cell with DRIVEN at 1 V AC: a port through its level's source, or an internal net
    through BLOCK with every other internal net held to ground through BLOCK."""
    tag = f"at_{driven}"
    lines, nets = [f"* {driven} driven"], []
    for port in ports:
        reference, offset = levels[port]
        net, level = f"{tag}_{port}", f"{tag}_{port}_dc"
        drive = 1 if kind == "port" and port == driven else 0
        if reference == "0":
            lines.append(f"v{tag}_{port} {net} 0 dc {offset:.9g} ac {drive}")
        else:
            lines += [f"e{tag}_{port} {level} 0 {reference} 0 1",
                      f"v{tag}_{port} {net} {level} dc {offset:.9g} ac {drive}"]
        nets.append(net)
    for node in internal:
        net = f"{tag}_{node}"
        if kind == "node" and node == driven:
            lines += [f"v{tag}_{node} {net}_ac 0 dc 0 ac 1", f"c{tag}_{node} {net} {net}_ac {BLOCK}"]
        elif kind == "node":
            lines.append(f"c{tag}_{node} {net} 0 {BLOCK}")
        nets.append(net)
    lines.append(f"x{tag} {' '.join(nets)} {cell}")
    return tag, lines


def measurements(base):
    return [(figure.net, figure.kind) for figure in FIGURES[base] if figure.kind in ("port", "node")]


def cell_deck(cell, netlist, bias, levels, internal, measured, corner=CORNER, temperature=TEMPERATURE, vdd=VDD,
              frequency=FREQUENCY):
    """One copy of the cell for each measurement, every copy biased alike; the admittance looking into the
    driven net is printed as y_<net>_real and y_<net>_imag."""
    ports = tuple(levels)
    lines = ["vdd vdd 0 {vdd}", *bias]
    tags = []
    for driven, kind in measured:
        tag, block = instance(cell, ports, internal, levels, driven, kind)
        lines += ["", *block]
        tags.append((driven, tag))
    lines += ["", ".control", "set numdgt = 10", "op"]
    first = tags[0][1]
    lines += [f"let vss_ma = i(v{first}_vss) * 1e3", "print vss_ma"]
    lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
    names = []
    for driven, tag in tags:
        lines += [f"let y_{driven} = -i(v{tag}_{driven})",
                  f"let y_{driven}_real = real(y_{driven})",
                  f"let y_{driven}_imag = imag(y_{driven})"]
        names += [f"y_{driven}_real", f"y_{driven}_imag"]
    lines += ["print " + " ".join(names), ".endc", ".end"]
    header = spice.header(corner, vdd=vdd, includes=[netlist], temperature=temperature)
    return header + "\n".join(lines) + "\n", names


def admittances(cell, netlist, bias, levels, internal, measured, folder, frequency=FREQUENCY):
    """Admittance (S) looking into every measured net, and the DC current out of vss in mA."""
    text, names = cell_deck(cell, netlist, bias, levels, internal, measured, frequency=frequency)
    found = spice.run(text, folder, name=cell)
    found = spice.require(found, ["vss_ma", *names], f"{Path(folder) / cell}.sp")
    result = {driven: complex(found[f"y_{driven}_real"], found[f"y_{driven}_imag"]) for driven, _ in measured}
    return result, found["vss_ma"]


def extra_capacitance(cell, lines, bias, levels, internal, measured, folder, frequency=FREQUENCY):
    """Capacitance (fF) that the extracted netlist adds at every measured net, with the DC current out of vss
    (mA) of each netlist. LINES holds the subcircuit lines of the schematic and of the extracted cell."""
    found, currents = {}, {}
    for label in ("schematic", "extracted"):
        run = Path(folder) / label
        run.mkdir(parents=True, exist_ok=True)
        netlist = run / f"{cell}_probed.spice"
        netlist.write_text(f"* {cell}, {label}, internal nets on its ports\n"
                           + "\n".join(probed(lines[label], internal)) + "\n")
        found[label], currents[label] = admittances(cell, netlist, bias, levels, internal, measured, run, frequency)
    extra = {driven: (capacitance(found["extracted"][driven], frequency)
                      - capacitance(found["schematic"][driven], frequency)) * 1e15 for driven, _ in measured}
    return extra, currents


def capacitance(admittance, frequency=FREQUENCY):
    return admittance.imag / (2 * math.pi * frequency)


# the fit

def measure(cell, paths, amplifier, bias, levels, folder):
    """Extra capacitance (fF) at every measured net and extra source resistance (ohm) of one column cell."""
    base = base_of(cell)
    lines = {}
    for label, path in paths.items():
        lines[label] = subcircuit(cell, path)
        check_nets(cell, lines[label], path)
        check_widths(cell, lines[label], path, amplifier)
    capacitances, currents = extra_capacitance(cell, lines, bias["shared"] + bias[cell], levels[cell],
                                               internal_nets(base), measurements(base), Path(folder) / cell)
    extra = {}
    for figure in FIGURES[base]:
        if figure.kind == "source":
            extra[figure.name] = (source_resistance(cell, lines["extracted"], paths["extracted"], figure)
                                  - source_resistance(cell, lines["schematic"], paths["schematic"], figure))
        else:
            extra[figure.name] = capacitances[figure.net]
    return extra, currents


def scaled(kind, widths, extras):
    """Per-width figures of the columns and the fitted one: capacitance C = k w fitted through the origin by
    least squares, and source resistance R = k / w as the mean of R w."""
    if kind == "source":
        per_width = [extra * width for extra, width in zip(extras, widths)]
        return per_width, sum(per_width) / len(per_width)
    per_width = [extra / width for extra, width in zip(extras, widths)]
    return per_width, sum(w * c for w, c in zip(widths, extras)) / sum(w * w for w in widths)


def significant(value, digits=5):
    return float(f"{value:.{digits}g}")


def fit(design_path=DESIGN, netlists=NETLISTS, extracted=EXTRACTED, folder=FOLDER, jobs=1):
    """The table: per-column figures per unit width and one least-squares figure per tier."""
    amplifier = designs.amplifier(design_path)
    bias, levels = operating_point(amplifier)
    paths = {}
    for cell in cell_names():
        pair = {"schematic": Path(netlists) / f"{cell}.spice", "extracted": Path(extracted) / f"{cell}.spice"}
        for path in pair.values():
            if not path.is_file():
                raise ParasiticsError(f"{path} is missing; run make first")
        paths[cell] = pair
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {cell: pool.submit(measure, cell, paths[cell], amplifier, bias, levels, folder)
                   for cell in cell_names()}
        measured = {cell: future.result() for cell, future in futures.items()}

    table = {
        "about": (f"generated by make parasitics (python -m cartis.parasitics fit) from {netlists}/<cell>.spice "
                  f"and {extracted}/<cell>.spice of the six column cells, biased as benches/columns.sp from "
                  f"{design_path}; extracted less schematic at 1 GHz, capacitance in fF per um and source "
                  "resistance in ohm um of the named device's width, per column and fitted through the origin "
                  "over the three columns"),
        "conditions": {"corner": CORNER, "temperature_c": TEMPERATURE, "vdd_v": VDD, "frequency_hz": FREQUENCY},
    }
    currents = {}
    for base in COLUMN_BASES:
        cells = [f"{base}_{index}" for index in range(COLUMNS)]
        figures = {}
        for figure in FIGURES[base]:
            widths = [amplifier.column(base, index)[figure.device].size["w"] for index in range(COLUMNS)]
            extras = [measured[cell][0][figure.name] for cell in cells]
            per_width, fitted = scaled(figure.kind, widths, extras)
            figures[figure.name] = {"net": figure.net, "per": figure.device, "unit": unit(figure),
                                  "fit": significant(fitted),
                                  "columns": [significant(value) for value in per_width],
                                  "widths_um": widths}
            if figure.kind == "source":
                figures[figure.name]["note"] = ("0 because the extraction holds capacitance only: every finger has "
                                              "its source on the vss port and no wiring resistor is extracted")
        table[base] = figures
        for cell in cells:
            currents[cell] = measured[cell][1]
    return table, currents


def text(table):
    """JSON with one line a figure."""
    lines = ["{", f' "about": {json.dumps(table["about"])},', f' "conditions": {json.dumps(table["conditions"])},']
    for number, base in enumerate(COLUMN_BASES):
        lines.append(f' {json.dumps(base)}: {{')
        names = list(table[base])
        for position, name in enumerate(names):
            comma = "," if position < len(names) - 1 else ""
            lines.append(f'  {json.dumps(name)}: {json.dumps(table[base][name])}{comma}')
        lines.append(" }," if number < len(COLUMN_BASES) - 1 else " }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(table, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_suffix(".part")
    temporary.write_text(text(table))
    os.replace(temporary, output)


# the comparison

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParasiticsError(f"{where} = {value!r} is not a number")
    return float(value)


def moved(committed, refit, where, floor):
    """A message when the refit figure lies more than 2% (or the floor) off the committed one, else None."""
    old, new = number(committed, f"{where} of the committed table"), number(refit, f"{where} of the refit")
    allowed = max(RELATIVE * abs(old), floor)
    if abs(new - old) > allowed:
        return f"{where}: {old:.5g} committed, {new:.5g} refit, a move of {new - old:+.4g} against {allowed:.4g}"
    return None


def entry(table, keys, name):
    value = table
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ParasiticsError(f"{name} has no {'.'.join(keys)}")
        value = value[key]
    return value


def compare(committed, refit):
    """Every move of a figure past its limit; a missing or garbled figure on either side raises."""
    messages = []
    old, new = entry(committed, ("conditions",), "the committed table"), entry(refit, ("conditions",), "the refit")
    if old != new:
        messages.append(f"conditions: {old} committed, {new} refit")
    for base in COLUMN_BASES:
        for figure in FIGURES[base]:
            keys = (base, figure.name)
            for field in ("net", "per", "unit"):
                old = entry(committed, (*keys, field), "the committed table")
                new = entry(refit, (*keys, field), "the refit")
                if old != new:
                    messages.append(f"{'.'.join(keys)}.{field}: '{old}' committed, '{new}' refit")
            floor = FLOORS[unit(figure)]
            where = ".".join((*keys, "fit"))
            found = moved(entry(committed, (*keys, "fit"), "the committed table"),
                          entry(refit, (*keys, "fit"), "the refit"), where, floor)
            if found:
                messages.append(found)
            old = entry(committed, (*keys, "columns"), "the committed table")
            new = entry(refit, (*keys, "columns"), "the refit")
            for name, values in (("the committed table", old), ("the refit", new)):
                if not isinstance(values, list) or len(values) != COLUMNS:
                    raise ParasiticsError(f"{'.'.join(keys)}.columns of {name} is {values!r}, "
                                          f"not a list of {COLUMNS} figures")
            for index in range(COLUMNS):
                found = moved(old[index], new[index], f"{'.'.join(keys)}.columns[{index}]", floor)
                if found:
                    messages.append(found)
    return messages


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: no such table; run make parasitics")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParasiticsError(f"{path}: not JSON ({error})") from None


# command line

def report(table, currents):
    for base in COLUMN_BASES:
        for name, figure in table[base].items():
            columns = " ".join(f"{value:.5g}" for value in figure["columns"])
            print(f"{base} {name} ({figure['net']}, per um of {figure['per']}): fit {figure['fit']:.5g} "
                  f"{figure['unit']}, columns {columns}")
    for cell, pair in currents.items():
        print(f"{cell}: vss current {pair['schematic']:.4f} mA schematic, {pair['extracted']:.4f} mA extracted")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cartis.parasitics")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("fit", "write the table of the extracted columns' parasitics"),
                       ("check", "refit the table and compare it with the committed one")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--design", default=DESIGN)
        command.add_argument("--netlists", default=NETLISTS)
        command.add_argument("--extracted", default=EXTRACTED)
        command.add_argument("--folder", default=FOLDER)
        command.add_argument("--table", default=TABLE)
        command.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        committed = load(args.table) if args.command == "check" else None
        table, currents = fit(args.design, args.netlists, args.extracted, args.folder, args.jobs)
        report(table, currents)
        print(f"fit took {time.monotonic() - start:.1f} s")
        if args.command == "fit":
            write(table, args.table)
            print(f"wrote {args.table}")
            return 0
        messages = compare(committed, table)
    except (ParasiticsError, designs.DesignError, spice.SpiceError) as error:
        print(f"cartis.parasitics: {error}", file=sys.stderr)
        return 1
    for message in messages:
        print(f"moved {message}")
    print(f"{args.table}: {len(messages)} figures moved" if messages else f"{args.table}: every figure holds")
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main())
