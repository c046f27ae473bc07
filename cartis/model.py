"""Commands around the matrix model: its figures at one corner, its agreement with the ngspice
bench, and its run time against ngspice's."""

import argparse
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cartis import bias, design, gmid, mixed, passives, rf, spice
from cartis.analysis import extracted, matrix
from cartis.analysis.common import AnalysisError
from cartis.parasitics import cell_names, check_widths
from cartis.views import deck

TABLES = Path("build") / "gmid"
SPOTS = (1e9, 2e9, 4e9, 6e9, 8e9)
NOISE_SPOTS = (1e9, 8e9)
# the three corners of the agreement: typical, slow hot at low supply, fast cold at high supply
CORNERS = (("tt", 27.0, 1.2), ("ss", 85.0, 1.08), ("ff", -40.0, 1.32))
LIMITS = {"s21": 1.5, "s11": 2.0, "s22": 2.0, "nf": 1.0, "level": 0.02}
# against the rf bench on a drawn netlist, where the model carries the extracted cells' table; S11 is printed
# there but not held, because it falls to -32 to -44 dB near 4 GHz, where a few dB mean nothing
NETLIST_LIMITS = {"s21": 0.5, "s11": None, "s22": 2.0, "nf": 0.5, "level": 0.02}
ERRORS = (design.DesignError, gmid.GmidError, AnalysisError, spice.SpiceError, deck.DeckError, bias.BiasError,
          ValueError)


@dataclass(frozen=True)
class Agreement:
    design: str
    corner: str
    temperature: float
    vdd: float
    rows: tuple  # (figure, frequency or node, model, ngspice, limit)
    reference: str = ""  # the netlist under benches/rf.sp, or empty for the bench written from the design

    @property
    def misses(self):
        return [row for row in self.rows if row[4] is not None and abs(row[2] - row[3]) > row[4]]

    @property
    def worst(self):
        return max((row for row in self.rows if row[4] is not None), key=lambda row: abs(row[2] - row[3]) / row[4])


def simulate(design_path, corner, temperature, vdd=None, supply_inductance=None, tables=TABLES, parasitics=None,
             resistors="res_typ", capacitors="cap_typ"):
    """The model of a design at one corner; parasitics, where given, is a table read by cartis.analysis.extracted.
    resistors and capacitors are the kit's passive corners, which the bias cell's resistors share."""
    amplifier = design.amplifier(design_path)
    loaded = bias.Tables(tables)
    matrix.check_corners(resistors, capacitors)
    conditions = matrix.Conditions(corner, temperature, vdd, supply_inductance, resistors, capacitors)
    supply = amplifier.vdd if vdd is None else vdd
    solution = bias.at_corner(amplifier, loaded, corner, temperature, supply, resistor_corner=resistors)
    return matrix.simulate(amplifier, loaded("nmos", corner, temperature), conditions, bias=solution,
                           parasitics=parasitics)


def check_netlist(netlist, amplifier):
    """Every column cell of a matrix_da netlist, drawn or extracted, must have the design's device widths."""
    lines = mixed.read(netlist)
    found = mixed.definitions(lines, netlist)
    for cell in cell_names():
        if cell not in found:
            raise mixed.MixedError(f"{netlist}: no subcircuit {cell}")
        definition = found[cell]
        check_widths(cell, lines[definition.start:definition.end + 1], netlist, amplifier)


def spot(frequency, values, point):
    index = int(np.argmin(np.abs(frequency - point)))
    if abs(frequency[index] - point) > 1e-6 * point:
        raise AnalysisError(f"no grid point at {point:g} Hz")
    return values[index]


def compare(design_path, corner, temperature, vdd, folder, tables=TABLES, parasitics=None, netlist=None):
    """The model against the ngspice bench of the same design at one corner.

    netlist, where given, is a matrix_da netlist (build/mixed/matrix_da.spice holds the extracted cells), run
    under benches/rf.sp with its 1 nH supply instead of the bench written from the design file."""
    if netlist is None:
        model = simulate(design_path, corner, temperature, vdd, tables=tables, parasitics=parasitics)
        bench = rf.run(design_path, folder, corner, temperature, vdd)
        limits = LIMITS
    else:
        check_netlist(netlist, design.amplifier(design_path))
        model = simulate(design_path, corner, temperature, vdd, deck.SUPPLY_INDUCTANCE, tables, parasitics)
        bench = rf.run_bench(folder, corner, temperature, vdd, netlist=netlist)
        limits = NETLIST_LIMITS
    rows = []
    for name, (row, column) in (("s21", (1, 0)), ("s11", (0, 0)), ("s22", (1, 1))):
        for point in SPOTS:
            value = 20 * math.log10(abs(spot(model.frequency, model.s[:, row, column], point)))
            rows.append((name, point, value, bench.figures[f"{name}_{deck.ghz(point)}_db"], limits[name]))
    for point in NOISE_SPOTS:
        rows.append(("nf", point, float(spot(model.noise_frequency, model.nf_db, point)),
                     bench.figures[f"nf_{deck.ghz(point)}_db"], limits["nf"]))
    for node, level in model.bias.levels.items():
        # benches/rf.sp prints the gate line at every tap, where the model holds one level
        names = [f"v_{node}"] if netlist is None or node != "gate" else [
            name for name in bench.figures if name.startswith("v_gate_")]
        for name in names:
            if name in bench.figures:
                rows.append(("level", name[2:], level, bench.figures[name], limits["level"]))
    return Agreement(str(design_path), corner, temperature, vdd, tuple(rows), "" if netlist is None else str(netlist))


@dataclass(frozen=True)
class Refusal:
    design: str
    corner: str
    temperature: float
    vdd: float
    message: str

    @property
    def text(self):
        return (f"refused: {Path(self.design).stem} at {self.corner}, {self.temperature:g} C, {self.vdd:g} V: "
                f"{self.message}")


def attempt(design_path, corner, temperature, vdd, folder, tables=TABLES, parasitics=None, netlist=None):
    """compare(), or the refusal of the model or the bench at that corner."""
    try:
        return compare(design_path, corner, temperature, vdd, folder, tables, parasitics, netlist)
    except ERRORS as error:
        return Refusal(str(design_path), corner, temperature, vdd, str(error))


def compare_all(designs, folder, tables=TABLES, jobs=4, corners=CORNERS, parasitics=None, netlist=None):
    """Every design at every corner, in that order; a refusal takes its place without stopping the others."""
    cases = [(str(path), corner, temperature, vdd, Path(folder) / f"{Path(path).stem}_{corner}", tables,
              parasitics, netlist) for path in designs for corner, temperature, vdd in corners]
    if jobs == 1:
        return [attempt(*case) for case in cases]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(attempt, *zip(*cases)))


def report(results):
    """The table of every comparison that ran, its misses and every refusal, and the exit status."""
    agreements = [result for result in results if isinstance(result, Agreement)]
    refusals = [result for result in results if isinstance(result, Refusal)]
    lines = table_rows(agreements) if agreements else ["no comparison ran"]
    misses = [(agreement, row) for agreement in agreements for row in agreement.misses]
    for agreement, row in misses:
        lines.append(f"miss: {Path(agreement.design).stem} {agreement.corner} {row[0]} at {row[1]}: "
                     f"model {row[2]:.3f}, ngspice {row[3]:.3f}, limit {row[4]}")
    lines += [refusal.text for refusal in refusals]
    return lines, 1 if misses or refusals else 0


def table_rows(agreements):
    lines = ["| design | corner | S21 1/2/4/6/8 GHz, model - ngspice (dB) | S11 (dB) | S22 (dB) | NF 1/8 GHz (dB) "
             "| largest level difference (mV) |",
             "|---|---|---|---|---|---|---|"]
    for agreement in agreements:
        cells = []
        for name in ("s21", "s11", "s22", "nf"):
            cells.append(" / ".join(f"{row[2] - row[3]:+.2f}" for row in agreement.rows if row[0] == name))
        levels = [abs(row[2] - row[3]) * 1e3 for row in agreement.rows if row[0] == "level"]
        name = Path(agreement.design).stem + (f" on {agreement.reference}" if agreement.reference else "")
        lines.append(f"| {name} | {agreement.corner}, {agreement.temperature:g} C, "
                     f"{agreement.vdd:g} V | " + " | ".join(cells) + f" | {max(levels):.1f} |")
    return lines


def benchmark(design_path, folder, corner="tt", temperature=27.0, tables=TABLES):
    """Seconds of the model's S-parameters from 0.1 to 30 GHz and of ngspice's .sp of the same DA."""
    amplifier = design.amplifier(design_path)
    table = gmid.load(tables, "nmos", corner, temperature)

    start = time.perf_counter()
    point = matrix.operating_point(amplifier, table, temperature, amplifier.vdd)
    parts = matrix.elements(amplifier, point, temperature, amplifier.supply_inductance)
    built = matrix.network.circuit(parts, ["rfin", "rfout"],
                                   matrix.grid(matrix.SP_START, matrix.SP_STOP, matrix.SP_POINTS))
    built.s_external
    model = time.perf_counter() - start

    text = deck.bench(amplifier, corner, temperature, amplifier.vdd, amplifier.supply_inductance, noise=False)
    start = time.perf_counter()
    spice.run(text, folder, name="sp")
    ngspice = time.perf_counter() - start
    return model, ngspice


def print_figures(result):
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    for delay in result.delays:
        print(f"delay_{delay.node}_ps = {delay.delay * 1e12:.2f}")
        print(f"c_{delay.node}_ff = {delay.capacitance * 1e15:.1f}")
        print(f"z_{delay.node}_ohm = {delay.impedance:.1f}")
    # a tier-1 column inverts twice, so its current into the central line is -Y21
    for tier, values in (("gmt1", -result.tier1), ("gm2", result.tier2)):
        for column, row in enumerate(values):
            for point in NOISE_SPOTS:
                value = spot(result.noise_frequency, row, point)
                print(f"{tier}_{column}_{deck.ghz(point)}_ms = {abs(value) * 1e3:.3f}")
                print(f"{tier}_{column}_{deck.ghz(point)}_deg = {math.degrees(np.angle(value)):.2f}")
    for node, level in result.bias.levels.items():
        print(f"v_{node} = {level:.4f}")
    for name, device in result.bias.devices.items():
        print(f"id_{name.replace('.', '_')}_ma = {device.current * 1e3:.4f}")
        print(f"margin_{name.replace('.', '_')} = {device.margin:.4f}")


def passive_corner(prefix, known):
    """An argparse type that takes a corner as the kit names it or without its prefix (typ, bcs, wcs)."""
    def corner(text):
        name = text if text.startswith(prefix) else prefix + text
        if name not in known:
            short = ", ".join(entry.removeprefix(prefix) for entry in known)
            raise argparse.ArgumentTypeError(f"{text!r} is not one of {', '.join(known)} or {short}")
        return name
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cartis model")
    commands = parser.add_subparsers(dest="action", required=True)
    run = commands.add_parser("run", help="the matrix model of a design at one corner")
    run.add_argument("design")
    run.add_argument("--corner", default="tt", choices=deck.CORNERS)
    run.add_argument("--temperature", type=float, default=27.0)
    run.add_argument("--vdd", type=float)
    run.add_argument("--supply-inductance", type=float)
    run.add_argument("--resistors", default="res_typ", type=passive_corner("res_", passives.RESISTOR_CORNERS),
                     help="corner of rppd and rhigh, here and in the bias cell")
    run.add_argument("--capacitors", default="cap_typ", type=passive_corner("cap_", passives.CAPACITOR_CORNERS),
                     help="corner of cap_cmim")
    run.add_argument("--tables", default=str(TABLES))
    run.add_argument("--touchstone", help="write the S-parameters here")
    agree = commands.add_parser("compare", help="the model against the ngspice bench at the three corners")
    agree.add_argument("designs", nargs="+")
    agree.add_argument("--tables", default=str(TABLES))
    agree.add_argument("--folder", default="build/compare")
    agree.add_argument("--jobs", type=int, default=4)
    agree.add_argument("--netlist", help="run benches/rf.sp on this matrix_da netlist (build/mixed/matrix_da.spice "
                                         "for the extracted cells) instead of the bench written from the design")
    for command in (run, agree):
        command.add_argument("--parasitics", help="the extracted cells' table, design/parasitics.json")
        command.add_argument("--per-column", action="store_true", help="each column's own figures, not the fit")
        command.add_argument("--shunts", action="store_true",
                             help="every figure as a capacitance to vss on the net the table names")
        command.add_argument("--line-parasitics", help="the drawn lines' table, design/line_parasitics.json; needs "
                                                       "--parasitics")
    timing = commands.add_parser("benchmark", help="the model's time over ngspice's .sp time")
    timing.add_argument("design")
    timing.add_argument("--corner", default="tt", choices=deck.CORNERS)
    timing.add_argument("--temperature", type=float, default=27.0)
    timing.add_argument("--tables", default=str(TABLES))
    timing.add_argument("--folder", default="build/benchmark")
    args = parser.parse_args(argv)

    try:
        table = None
        if args.action in ("run", "compare") and args.parasitics:
            table = extracted.load(args.parasitics, "columns" if args.per_column else "fit", args.shunts,
                                   args.line_parasitics)
        elif args.action in ("run", "compare") and (args.per_column or args.shunts or args.line_parasitics):
            raise AnalysisError("--per-column, --shunts and --line-parasitics go with the --parasitics table")
        if args.action == "run":
            result = simulate(args.design, args.corner, args.temperature, args.vdd, args.supply_inductance,
                              args.tables, table, args.resistors, args.capacitors)
            print_figures(result)
            if args.touchstone:
                matrix.write_touchstone(result, Path(args.touchstone))
        elif args.action == "compare":
            lines, status = report(compare_all(args.designs, args.folder, args.tables, args.jobs, parasitics=table,
                                               netlist=args.netlist))
            print("\n".join(lines))
            return status
        else:
            model, ngspice = benchmark(args.design, args.folder, args.corner, args.temperature, args.tables)
            print(f"model_s = {model:.3f}")
            print(f"ngspice_sp_s = {ngspice:.3f}")
            print(f"ratio_percent = {100 * model / ngspice:.1f}")
    except ERRORS as error:
        print(f"cartis model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
