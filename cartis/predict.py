"""Figures of a design at every corner of its specification, from the matrix model."""

import argparse
import csv
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cartis import bias, design, gmid, spec
from cartis.analysis import extracted, matrix, network
from cartis.analysis.common import AnalysisError
from cartis.spec import Bound, SpecError

DESIGN = Path("design") / "matrix_da.json"
SPEC = Path("specs") / "matrix_da.yaml"
TABLES = Path("build") / "gmid"
OUTPUT = Path("design") / "predicted.csv"
CROSSINGS_OUTPUT = Path("design") / "predicted_crossings.csv"
# least VDS - VDSAT of any device at the low supply
MARGIN = 0.1
# a design without a bias cell counts it at 1 mA, as the budget does
BIAS_CELL_MA = 1.0
# rows of the specification judged on a figure of another name, and figures not in SI
FIGURES = {"idd_typical_ma": "idd_with_bias_ma", "idd_worst_ma": "idd_with_bias_ma"}
UNITS = {"idd_ma": (1e-3, "mA"), "idd_with_bias_ma": (1e-3, "mA")}
ERRORS = (design.DesignError, gmid.GmidError, AnalysisError, SpecError, bias.BiasError, OSError)


class PredictError(ValueError):
    pass


# model runs

def row(corner, hot, result, allowance=True):
    values = {"process": corner.process, "temperature": corner.temperature, "vdd": corner.vdd, "hot": int(hot)}
    columns = list(result.figures.items())
    columns.append(("idd_with_bias_ma", result.figures["idd_ma"] + (BIAS_CELL_MA if allowance else 0.0)))
    columns += [(f"v_{node}", level) for node, level in result.bias.levels.items()]
    devices = [(name.replace(".", "_"), device) for name, device in result.bias.devices.items()]
    columns += [(f"margin_{name}", device.margin) for name, device in devices]
    columns += [(f"id_{name}_ma", device.current * 1e3) for name, device in devices]
    columns += [(f"delay_{delay.node}_ps", delay.delay * 1e12) for delay in result.delays]
    for name, value in columns:
        if name in values:
            raise PredictError(f"column {name} appears twice")
        values[name] = float(value)
    return values


def run_corner(design_path, tables, corner, hot, inductance, parasitics=None, resistors="res_typ",
               capacitors="cap_typ"):
    amplifier = design.amplifier(design_path)
    loaded = bias.Tables(tables)
    table = loaded("nmos", corner.process, corner.temperature)
    conditions = matrix.Conditions(corner.process, corner.temperature, corner.vdd, inductance, resistors=resistors,
                                   capacitors=capacitors)
    found = bias.at_corner(amplifier, loaded, corner.process, corner.temperature, corner.vdd,
                           resistor_corner=resistors)
    table_of_cells = extracted.load_key(parasitics)
    return row(corner, hot, matrix.simulate(amplifier, table, conditions, bias=found, parasitics=table_of_cells),
               amplifier.bias is None)


def run_crossing(design_path, tables, crossing, inductance, parasitics=None):
    corner = spec.Corner(crossing.process, crossing.temperature, crossing.vdd)
    values = {"crossing": crossing.name, "resistors": crossing.resistors, "capacitors": crossing.capacitors,
              "judged": int(crossing.judged)}
    values.update(run_corner(design_path, tables, corner, False, inductance, parasitics, crossing.resistors,
                             crossing.capacitors))
    del values["hot"]
    return values


def corner_name(corner, hot):
    return f"corner {corner.label}{' (hot)' if hot else ''}"


def check(amplifier, design_path, specification):
    if amplifier.columns != specification.columns or amplifier.s != specification.s:
        raise PredictError(f"{design_path}: {amplifier.columns} columns with S = {amplifier.s:g}, but "
                           f"{specification.path} gives {specification.columns} columns with S = "
                           f"{specification.s:g}")
    if tuple(specification.band) != matrix.BAND:
        raise PredictError(f"{specification.path}: band {specification.band[0]:g} to {specification.band[1]:g} Hz, "
                           f"but the matrix model takes its figures from {matrix.BAND[0]:g} to "
                           f"{matrix.BAND[1]:g} Hz")
    if specification.z0 != network.Z0:
        raise PredictError(f"{specification.path}: z0 = {specification.z0:g} ohm, but the matrix model's ports "
                           f"are {network.Z0:g} ohm")


def predict(design_path, specification, tables=TABLES, jobs=4, parasitics=None):
    """One row of figures, levels, margins, currents and delays for every corner and hot corner."""
    amplifier = design.amplifier(design_path)
    check(amplifier, design_path, specification)
    extracted.load_key(parasitics)
    cases = [(corner, False) for corner in spec.corners(specification)]
    cases += [(corner, True) for corner in spec.hot_corners(specification)]
    for corner, hot in cases:
        path = Path(tables) / gmid.table_name("nmos", corner.process, corner.temperature)
        if not path.is_file():
            raise PredictError(f"{path}: no gm/ID table for {corner_name(corner, hot)}; run cartis sweep")
    jobs_of = [(corner_name(corner, hot), run_corner,
                (str(design_path), str(tables), corner, hot, specification.supply_inductance, parasitics))
               for corner, hot in cases]
    return collected(jobs_of, jobs)


def predict_crossings(design_path, specification, tables=TABLES, jobs=4, parasitics=None):
    """The same rows at the crossings that the sizing judges. The others run on the rf bench alone, because the
    bias cell's amplifier tail at the fast-resistor crossings sits under the tables' lowest VDS."""
    amplifier = design.amplifier(design_path)
    check(amplifier, design_path, specification)
    judged = [crossing for crossing in specification.crossings if crossing.judged]
    if not judged:
        raise PredictError(f"{specification.path}: no judged crossings to predict")
    jobs_of = [(f"crossing {crossing.name}", run_crossing,
                (str(design_path), str(tables), crossing, specification.supply_inductance, parasitics))
               for crossing in judged]
    return collected(jobs_of, jobs)


def collected(cases, jobs):
    """Every case's row from a pool of processes; a case that fails or gives other columns stops the whole."""
    rows = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *arguments) for _, function, arguments in cases]
        for (name, _, _), future in zip(cases, futures):
            try:
                rows.append(future.result())
            except Exception as error:
                pool.shutdown(wait=False, cancel_futures=True)
                raise PredictError(f"{name}: {error}") from error

    columns = list(rows[0])
    for (name, _, _), values in zip(cases, rows):
        if list(values) != columns:
            raise PredictError(f"{name}: the model gave columns {list(values)}, the first corner {columns}")
        for column, value in values.items():
            if isinstance(value, float) and not math.isfinite(value):
                raise PredictError(f"{name}: {column} = {value}")
    return rows


def described(parasitics):
    if isinstance(parasitics, tuple):
        return f", with the extracted cells of {parasitics[0]} and the drawn lines of {parasitics[1]}"
    return f", with the extracted cells of {parasitics}" if parasitics else ""


def write(rows, output, design_path, spec_path, tables, inductance, parasitics=None):
    """The rows as CSV, through a temporary file that replaces the output only when it is complete."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(f".{output.name}.tmp")
    columns = list(rows[0])
    try:
        with temporary.open("w", newline="") as stream:
            stream.write(f"# generated by cartis predict from {design_path} and {spec_path}; do not edit\n"
                         f"# matrix model on the tables of {tables}, vdd fed through {inductance * 1e9:g} nH"
                         + described(parasitics) + "\n"
                         "# temperature in C; vdd, v_ and margin_ (VDS - VDSAT) in V; id_ in mA; delay_ in ps; "
                         "_hz in Hz\n")
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(columns)
            for values in rows:
                writer.writerow([repr(value) if isinstance(value, float) else value for value in values.values()])
        temporary.replace(output)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return output


# worst values against the specification

def worst(rows, column, least):
    """(value, row) of the worst row: the least value or the greatest; the first row wins a tie."""
    if not rows:
        raise PredictError(f"no rows to pick the worst {column} from")
    choose = min if least else max
    found = choose(rows, key=lambda values: values[column])
    return found[column], found


@dataclass(frozen=True)
class Verdict:
    name: str
    value: float
    unit: str
    where: str
    target: Bound | None
    limit: Bound | None
    scale: float = 1.0

    def met(self, bound):
        return bound.met(self.value * self.scale)

    def judged(self, bound):
        if bound is None:
            return "-"
        return f"{bound.text(self.scale, self.unit)} {'met' if self.met(bound) else 'missed'}"


def unit_of(figure):
    return UNITS.get(figure, (1.0, "dB" if figure.endswith("_db") else ""))


def at(values, corner):
    return (values["process"] == corner.process and spec.same(values["temperature"], corner.temperature)
            and spec.same(values["vdd"], corner.vdd))


def place(values, figure=None):
    where = spec.Corner(values["process"], values["temperature"], values["vdd"]).label
    frequency = values.get(f"{figure.removesuffix('_db')}_hz") if figure else None
    if frequency is not None:
        where += f", {frequency / 1e9:g} GHz"
    return where


def verdicts(rows, specification, hot=False):
    """Worst value of every row of the specification over the corners (or the hot corners)."""
    chosen = [values for values in rows if bool(values["hot"]) == hot]
    found = []
    for name, limit in specification.limits.items():
        if hot and limit.at is not None:
            continue
        figure = FIGURES.get(name, name)
        scale, unit = unit_of(figure)
        candidates = chosen if limit.at is None else [values for values in chosen if at(values, limit.at)]
        if not candidates:
            raise PredictError(f"no row at {limit.at.label} for {name}")
        value, values = worst(candidates, figure, limit.least_is_worst)
        judged = not hot or name == "s21_min_db"
        found.append(Verdict(name, value, unit, place(values, figure),
                             specification.targets.get(name) if judged else None, limit if judged else None, scale))
    if hot:
        return found

    low = [values for values in chosen if spec.same(values["vdd"], specification.vdd_low)]
    margins = [{**values, "margin": value, "device": column.removeprefix("margin_")}
               for values in low for column, value in values.items() if column.startswith("margin_")]
    if not margins:
        raise PredictError(f"no saturation margin at {specification.vdd_low:g} V")
    value, values = worst(margins, "margin", least=True)
    found.append(Verdict("margin_min_v", value, "V", f"{place(values)}, {values['device']}",
                         Bound("margin_min_v", MARGIN, None), None))
    return found


def report(rows, specification):
    lines = [f"{'row':<16} {'worst':>10}     {'corner':<36} {'target':<22} limit"]

    def add(verdict):
        lines.append(f"{verdict.name:<16} {verdict.value:>10.4g} {verdict.unit:<3} {verdict.where:<36} "
                     f"{verdict.judged(verdict.target):<22} {verdict.judged(verdict.limit)}")

    for verdict in verdicts(rows, specification):
        add(verdict)
    lines.append(f"at {specification.hot_temperature:g} C (only S21 has a row there, the stretch row s21_hot):")
    for verdict in verdicts(rows, specification, hot=True):
        add(verdict)
    lines.append("iip3 not predicted: the linearity module codes the reference's gain cell, whose feedback "
                 "resistor and linear M2 don't match cascaded_cell")
    lines.append("area_mm2 not predicted: the model holds no layout")
    return lines


def crossing_report(rows, specification):
    """Each crossing's least S21 and average NF against the crossings' own targets."""
    targets = specification.crossing_targets
    lines = [f"{'crossing':<30} {'passives':<16} {'corner':<20} {'s21 min':>8} {'nf avg':>7}  targets"]
    for values in rows:
        judged = [f"{name} {'met' if targets[name].met(values[name]) else 'missed'}" for name in sorted(targets)]
        lines.append(f"{values['crossing']:<30} {values['resistors'] + '/' + values['capacitors']:<16} "
                     f"{place(values):<20} {values['s21_min_db']:>8.3f} {values['nf_avg_db']:>7.3f}  "
                     + ", ".join(judged))
    return lines


# command

def arguments(parser):
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--parasitics", help="the extracted cells' table (design/parasitics.json) that the model adds")
    parser.add_argument("--line-parasitics", help="the drawn lines' table (design/line_parasitics.json) that the "
                        "model adds; needs --parasitics")
    parser.add_argument("--crossings-output", help="where the rows at the crossings that the sizing judges go")
    return parser


def run(args):
    if args.jobs < 1:
        print(f"cartis predict: --jobs {args.jobs} is not a positive count", file=sys.stderr)
        return 2
    try:
        specification = spec.load(args.spec)
        if args.line_parasitics is not None and args.parasitics is None:
            raise PredictError("--line-parasitics needs --parasitics")
        parasitics = args.parasitics if args.line_parasitics is None else (args.parasitics, args.line_parasitics)
        rows = predict(args.design, specification, args.tables, args.jobs, parasitics)
        lines = report(rows, specification)
        crossings = []
        if args.crossings_output:
            crossings = predict_crossings(args.design, specification, args.tables, args.jobs, parasitics)
            lines += crossing_report(crossings, specification)
        write(rows, args.output, args.design, args.spec, args.tables, specification.supply_inductance,
              parasitics)
        if args.crossings_output:
            write(crossings, args.crossings_output, args.design, args.spec, args.tables,
                  specification.supply_inductance, parasitics)
    except (PredictError,) + ERRORS as error:
        print(f"cartis predict: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}: {len(rows)} corners")
    if args.crossings_output:
        print(f"wrote {args.crossings_output}: {len(crossings)} crossings")
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = arguments(argparse.ArgumentParser(prog="cartis predict"))
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
