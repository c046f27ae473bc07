"""Delay and impedance at the nodes of one line of the matrix DA: an ngspice bench of the line's netlist with the
extracted columns on its taps, against the matrix model of the same line at tt, 27 C, 1.2 V.

A drawn line is known only at its ports, so every figure is one that the ports give and the model can give
too. The bench puts a port on every node of the line in the order its wave runs (rfin and the gate taps, the
central taps from the open reverse end, the output taps and rfout), sweeps .sp from 0.25 to 8 GHz, and turns
S into the impedance matrix with rfin and rfout held in 50 ohm, as in the amplifier, and each tap left to its
columns alone. The figures, at 1, 4 and 8 GHz, are:

* the delay of each node after the first, -arg(v_node / v_first) / omega with a current into the first node,
  which is the phase delay that lines up the columns' currents (unwrapped from 0.25 GHz, so a delay longer
  than one period still reads right);
* the impedance at each tap, the driving-point impedance that a column's current or input sees, compared as a
  complex number, so that 5% holds its magnitude within 5% and its phase within about 3 degrees.

The sqrt(L C) and sqrt(L / C) that the model prints for each tap are not used, because a drawn line has no
share of series inductance to read.

The columns sit as in the amplifier: the cells of build/extracted, biased by the extracted bias cell on an
ideal 1.2 V supply. A column pin on another line is held at AC ground by 1 F and takes its DC level through
1 kH from a copy of that line from build/netlist, which carries the columns' currents as in the amplifier.
The model (cartis.analysis.matrix.line_model) runs the same line with the same ends, the columns with the
fitted figures of design/parasitics.json, and the bias cell solved on the tables."""

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cartis import bias, design, gmid, mixed, parasitics, spice
from cartis.analysis import extracted, matrix
from cartis.analysis.common import AnalysisError
from cartis.cells import BIAS_OUTPUTS, CELLS
from cartis.views.deck import INDUCTOR_LIBRARY, ghz, number

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DESIGN = ROOT / "design" / "matrix_da.json"
PARASITICS = ROOT / "design" / "parasitics.json"
TABLES = BUILD / "gmid"
EXTRACTED = BUILD / "extracted"
SCHEMATICS = BUILD / "netlist"
CORNER, TEMPERATURE, VDD = "tt", 27.0, 1.2
LIMIT = 0.05
Z0 = 50
FEED_INDUCTANCE = 1e3
FEED_CAPACITANCE = 1.0
RUNNING_VN = 0.6
DATA = "sparameters.txt"
LABELS = {"gate_line": "gate", "central_line": "central", "output_line": "output"}
PREFIXES = {"gate": "gate", "central": "central", "output": "out"}


class LineError(ValueError):
    pass


ERRORS = (LineError, spice.SpiceError, mixed.MixedError, parasitics.ParasiticsError, design.DesignError,
          gmid.GmidError, bias.BiasError, AnalysisError)


@dataclass(frozen=True)
class Sweep:
    frequency: np.ndarray
    s: np.ndarray
    levels: dict
    seconds: float


@dataclass(frozen=True)
class Row:
    kind: str
    node: str
    spot: float
    bench: complex
    model: complex

    @property
    def name(self):
        return f"{self.kind}_{self.node}_{ghz(self.spot)}"

    @property
    def deviation(self):
        return abs(self.bench - self.model) / abs(self.model)


# netlists

def line_ports(cell, columns):
    taps = [f"{PREFIXES[LABELS[cell]]}_{k}" for k in range(columns)]
    return {"gate_line": ("rfin", *taps, "vg1", "vss"), "central_line": (*taps, "vdd", "vss"),
            "output_line": (*taps, "rfout", "vdd", "vss")}[cell]


def only_subcircuit(path, names):
    """The one subcircuit of a netlist file, whose name must be one of names, and its lines."""
    lines = mixed.read(path)
    found = mixed.definitions(lines, path)
    if len(found) != 1 or next(iter(found)) not in names:
        raise LineError(f"{path}: holds {', '.join(found) or 'no subcircuit'}, where one of "
                        f"{', '.join(names)} alone was expected")
    definition = next(iter(found.values()))
    return definition, lines[definition.start:definition.end + 1]


def checked(path, cell, ports):
    definition, lines = only_subcircuit(path, [cell])
    if definition.ports != tuple(ports):
        raise LineError(f"{path}: ports of {cell} are '{' '.join(definition.ports)}', the schematic's are "
                        f"'{' '.join(ports)}'")
    return lines


def line_cell(path, columns):
    """The line a netlist holds, with its ports held to the schematic's."""
    definition, _ = only_subcircuit(path, list(LABELS))
    checked(path, definition.name, line_ports(definition.name, columns))
    return definition.name


# deck

def sweep_deck(title, body, nodes, includes=(), levels=()):
    """A deck that prints the .op level of each of levels and writes S at a port on each node, in order.

    A tap carries a DC level, so its port joins it through a 1 F block."""
    lines = [f"* {title}",
             spice.header(corner=CORNER, vdd=VDD, includes=[INDUCTOR_LIBRARY, *includes], temperature=TEMPERATURE),
             *body, "", "* ports"]
    for index, node in enumerate(nodes, 1):
        if node in matrix.RF_PORTS:
            lines.append(f"vport{index} {node} 0 dc 0 ac 1 portnum {index} z0 {Z0}")
        else:
            lines += [f"cport{index} {node} port{index} {number(FEED_CAPACITANCE)}",
                      f"vport{index} port{index} 0 dc 0 ac 1 portnum {index} z0 {Z0}"]
    count = len(nodes)
    vectors = [f"s_{row}_{column}" for row in range(1, count + 1) for column in range(1, count + 1)]
    lines += ["", ".control", spice.ONE_THREAD, "set numdgt = 10", "op"]
    if levels:
        lines += [f"let v_{node} = v({node})" for node in levels]
        lines.append("print " + " ".join(f"v_{node}" for node in levels))
    lines += [f"sp lin {matrix.LINE_POINTS} {matrix.LINE_START:g} {matrix.LINE_STOP:g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {DATA} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def line_deck(netlist, amplifier, extracted_folder=EXTRACTED, schematics=SCHEMATICS):
    """The line bench on one line netlist: its deck, its cell, the port nodes and the levels it prints."""
    netlist = Path(netlist)
    columns = amplifier.columns
    cell = line_cell(netlist, columns)
    label = LABELS[cell]
    nodes = matrix.line_nodes(amplifier, label)
    includes = [netlist]
    body = ["* supply and bias", "vsupply vdd 0 {vdd}", f"xbias vdd 0 {' '.join(BIAS_OUTPUTS)} vcas bias_cell",
            "* the bias loop can rest at zero current, so .op is started at its running point",
            f".nodeset v(xbias.vn)={RUNNING_VN:g}"]
    path = Path(extracted_folder) / "bias_cell.spice"
    checked(path, "bias_cell", CELLS["bias_cell"]["ports"])
    includes.append(path)

    # the line and copies of the other two for the columns' DC levels
    body += ["", "* line", f"x{cell} {' '.join(node if node != 'vss' else '0' for node in line_ports(cell, columns))} "
             f"{cell}"]
    levels = [f"{PREFIXES[label]}_{k}" for k in range(columns)]
    for other in LABELS:
        if other == cell:
            continue
        path = Path(schematics) / f"{other}.spice"
        ports = line_ports(other, columns)
        checked(path, other, ports)
        includes.append(path)
        copied = ["0" if port == "vss" else port if port in ("vdd", "vg1") else f"dc_{port}" for port in ports]
        body += ["", f"* {other} for DC alone", f"x{other}_dc {' '.join(copied)} {other}"]
        body += [f"rdc_{port} dc_{port} 0 {Z0}" for port in ports if port in matrix.RF_PORTS]
        for k in range(columns):
            tap = f"{PREFIXES[LABELS[other]]}_{k}"
            body += [f"lfeed_{tap} far_{tap} dc_{tap} {number(FEED_INDUCTANCE)}",
                     f"cfeed_{tap} far_{tap} 0 {number(FEED_CAPACITANCE)}"]

    # columns
    def on(prefix, k):
        return f"{prefix}_{k}" if prefix == PREFIXES[label] else f"far_{prefix}_{k}"

    body += ["", "* columns"]
    for k in range(columns):
        for base, pins in (("cascaded_cell", (on("gate", k), on("central", k), f"vb2_{k}", "vdd", "0")),
                           ("cs_cell", (on("central", k), on("out", k), f"vb3_{k}", "vcas", "0"))):
            name = f"{base}_{k}"
            path = Path(extracted_folder) / f"{name}.spice"
            parasitics.check_widths(name, checked(path, name, CELLS[base]["ports"]), path, amplifier)
            includes.append(path)
            body.append(f"x{name} {' '.join(pins)} {name}")

    title = f"{cell} bench on {netlist}, extracted columns, mos_{CORNER}, {number(TEMPERATURE)} C, vdd {number(VDD)} V"
    return sweep_deck(title, body, nodes, includes, levels), cell, nodes, levels


# runs

def read_sparameters(path, count):
    """Frequency and S (points, count, count) from the wrdata table of a sweep_deck run."""
    path = Path(path)
    if not path.is_file():
        raise LineError(f"{path}: no such file, so ngspice wrote no S-parameters")
    rows = path.read_text().splitlines()
    names = [f"s_{row}_{column}" for row in range(1, count + 1) for column in range(1, count + 1)]
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if not rows or rows[0].split() != expected:
        raise LineError(f"{path}: the header is not frequency and the real and imaginary parts of {count}x{count} S")
    try:
        table = np.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise LineError(f"{path}: {error}") from None
    grid = matrix.grid(matrix.LINE_START, matrix.LINE_STOP, matrix.LINE_POINTS).f
    if table.shape != (grid.size, len(expected)) or not np.all(np.isfinite(table)):
        raise LineError(f"{path}: holds a table of {'x'.join(map(str, table.shape))} numbers, where "
                        f"{grid.size}x{len(expected)} finite ones were expected")
    if not np.allclose(table[:, 0], grid, rtol=1e-6, atol=0):
        raise LineError(f"{path}: the frequencies are not those of the sweep, {matrix.LINE_START:g} to "
                        f"{matrix.LINE_STOP:g} Hz in {matrix.LINE_POINTS} points")
    s = (table[:, 1::2] + 1j * table[:, 2::2]).reshape(grid.size, count, count)
    return table[:, 0], s


def sweep(text, nodes, folder, levels=()):
    """Run a sweep_deck and read its S-parameters and levels."""
    folder = Path(folder)
    (folder / DATA).unlink(missing_ok=True)
    start = time.perf_counter()
    printed = spice.run(text, folder, name="lines")
    seconds = time.perf_counter() - start
    found = spice.require(printed, [f"v_{node}" for node in levels], folder / "lines.log")
    frequency, s = read_sparameters(folder / DATA, len(nodes))
    return Sweep(frequency, s, found, seconds)


def bench(netlist, folder, amplifier, extracted_folder=EXTRACTED, schematics=SCHEMATICS):
    """The bench's figures of one line netlist, its cell and its run."""
    text, cell, nodes, levels = line_deck(netlist, amplifier, extracted_folder, schematics)
    run = sweep(text, nodes, folder, levels)
    return cell, matrix.line_figures(nodes, run.frequency, run.s), run


def model(amplifier, cell, tables=TABLES, table_of_parasitics=PARASITICS, line_parasitics=None):
    """The model's figures of the same line, with the design's bias cell solved on the tables, and with the drawn
    line's parasitics where their table (design/line_parasitics.json) is given."""
    loaded = bias.Tables(tables)
    solution = bias.at_corner(amplifier, loaded, CORNER, TEMPERATURE, VDD)
    point = matrix.operating_point(amplifier, loaded("nmos", CORNER, TEMPERATURE), TEMPERATURE, VDD,
                                   solution.levels if solution else None, solution.supply if solution else 0.0)
    return matrix.line_model(amplifier, point, TEMPERATURE, LABELS[cell],
                             extracted.load(table_of_parasitics, lines=line_parasitics))


# comparison

def figure_names(amplifier, cell):
    """The names of a line's rows, as compare() gives them."""
    nodes = matrix.line_nodes(amplifier, LABELS[cell])
    names = [f"delay_{node}_{ghz(spot)}" for node in nodes[1:] for spot in matrix.LINE_SPOTS]
    return names + [f"impedance_{node}_{ghz(spot)}" for node in nodes if node not in matrix.RF_PORTS
                    for spot in matrix.LINE_SPOTS]


def compare(bench_figures, model_figures):
    """A row for each figure, in the model's order; both must hold the same figures."""
    missing = [key for key in model_figures if key not in bench_figures]
    extra = [key for key in bench_figures if key not in model_figures]
    if missing or extra:
        key = (missing or extra)[0]
        raise LineError(f"figure {key[0]} of {key[1]} at {key[2]:g} Hz is in the "
                        f"{'model' if missing else 'bench'} alone")
    rows = []
    for (kind, node, spot), value in model_figures.items():
        if value == 0 or not np.isfinite(value):
            raise LineError(f"the model's {kind} of {node} at {spot:g} Hz is {value}, which no deviation is read against")
        rows.append(Row(kind, node, spot, bench_figures[(kind, node, spot)], value))
    return rows


def worst(rows):
    if not rows:
        raise LineError("no figures to compare")
    return max(rows, key=lambda row: row.deviation)


def misses(rows, limit=LIMIT):
    return [row for row in rows if row.deviation > limit]


def shown(row, value):
    if row.kind == "delay":
        return f"{value.real * 1e12:8.2f} ps"
    return f"{abs(value):7.2f} ohm {math.degrees(np.angle(value)):+7.1f} deg"


def report(cell, netlist, rows, run):
    lines = [f"{cell} on {netlist}: ngspice {run.seconds:.2f} s",
             "  levels: " + ", ".join(f"{name} {value:.4f} V" for name, value in run.levels.items()),
             f"  {'figure':<22}{'bench':>26}{'model':>26}{'deviation':>11}"]
    for row in rows:
        mark = "  miss" if row.deviation > LIMIT else ""
        lines.append(f"  {row.name:<22}{shown(row, row.bench):>26}{shown(row, row.model):>26}"
                     f"{row.deviation * 100:10.2f}%{mark}")
    found = worst(rows)
    lines.append(f"  worst: {found.name} at {found.deviation * 100:.2f}% against {LIMIT * 100:g}%")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cartis.lines",
                                     description="line bench of one line netlist against the matrix model at tt")
    parser.add_argument("netlist", help="build/netlist/CELL.spice or build/pex/CELL.spice")
    parser.add_argument("--folder", help="run folder, build/lines/CELL by default")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the extracted columns and bias cell")
    parser.add_argument("--schematics", default=str(SCHEMATICS), help="folder of the other lines' netlists")
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--parasitics", default=str(PARASITICS))
    parser.add_argument("--line-parasitics", help="the drawn lines' table, for a drawn line (design/line_parasitics.json)")
    args = parser.parse_args(argv)
    try:
        amplifier = design.amplifier(args.design)
        folder = Path(args.folder) if args.folder else BUILD / "lines" / Path(args.netlist).stem
        cell, found, run = bench(args.netlist, folder, amplifier, args.extracted, args.schematics)
        rows = compare(found, model(amplifier, cell, args.tables, args.parasitics, args.line_parasitics))
    except ERRORS as error:
        print(f"cartis.lines: {error}", file=sys.stderr)
        return 1
    print(report(cell, args.netlist, rows, run))
    return 1 if misses(rows) else 0


if __name__ == "__main__":
    sys.exit(main())
