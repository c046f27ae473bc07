"""The netlist of the whole DA with the column cells and the bias cell taken from their extraction, the lines
from their schematics or from the project's own extraction, and the figures of the rf bench's mismatch samples
run on it."""

import argparse
import os
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from cartis import spice
from cartis.cells import COLUMN_BASES, COLUMNS

CELLS = (*(f"{base}_{index}" for base in COLUMN_BASES for index in range(COLUMNS)), "bias_cell")
LINES = ("gate_line", "central_line", "output_line")
SAMPLE = re.compile(r"_sample_(\d+)$")
FIGURES = ("s21_4g_db", "s21_min_db", "idd_ma")


class MixedError(ValueError):
    pass


@dataclass(frozen=True)
class Definition:
    name: str
    ports: tuple
    first: int
    start: int
    end: int


def definitions(lines, path):
    """Every .subckt of a netlist by its lowercase name; first is the line of the comments right above it."""
    found, open_at, header = {}, None, None
    for number, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if open_at is not None:
                raise MixedError(f"{path}:{number + 1}: .subckt inside .subckt {header[0]} of line {open_at + 1}")
            following = number + 1
            while following < len(lines) and lines[following].startswith("+"):
                words += lines[following][1:].split()
                following += 1
            if len(words) < 2:
                raise MixedError(f"{path}:{number + 1}: .subckt without a name")
            ports = tuple(word.lower() for word in words[2:] if "=" not in word)
            open_at, header = number, (words[1].lower(), ports)
        elif keyword == ".ends":
            if open_at is None:
                raise MixedError(f"{path}:{number + 1}: .ends without .subckt")
            name, ports = header
            if len(words) > 1 and words[1].lower() != name:
                raise MixedError(f"{path}:{number + 1}: .ends {words[1]} closes .subckt {name}")
            if name in found:
                raise MixedError(f"{path}: subcircuit {name} is defined twice, on lines "
                                 f"{found[name].start + 1} and {open_at + 1}")
            first = open_at
            while first > 0 and lines[first - 1].startswith("*") and not lines[first - 1].startswith("*."):
                first -= 1
            found[name] = Definition(name, ports, first, open_at, number)
            open_at = None
    if open_at is not None:
        raise MixedError(f"{path}:{open_at + 1}: .subckt {header[0]} has no .ends")
    return found


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MixedError(f"{path}: no such netlist")
    return path.read_text().splitlines()


def extracted(cell, path, schematic_ports):
    """The subcircuit lines of an extracted cell, .subckt to .ends, after its ports are held to the schematic's."""
    lines = read(path)
    found = definitions(lines, path)
    if cell not in found:
        raise MixedError(f"{path}: no subcircuit {cell}")
    others = sorted(set(found) - {cell})
    if others:
        raise MixedError(f"{path}: holds {', '.join(others)} besides {cell}; a flat netlist of {cell} was expected")
    definition = found[cell]
    for number, line in enumerate(lines):
        inside = definition.start <= number <= definition.end
        if not inside and line.strip() and not line.startswith("*"):
            raise MixedError(f"{path}:{number + 1}: a line outside subcircuit {cell}: {line.strip()}")
    if definition.ports != schematic_ports:
        raise MixedError(f"{path}: ports of {cell} are '{' '.join(definition.ports)}', "
                         f"the schematic's are '{' '.join(schematic_ports)}'")
    return lines[definition.start:definition.end + 1]


def mixed(netlist, folder, cells=CELLS, lines_folder=None, line_cells=LINES):
    """The top netlist's text with the definition of each cell swapped for FOLDER/CELL.spice, and of each line
    for LINES_FOLDER/LINE.spice where that folder is given."""
    sources = {cell: Path(folder) for cell in cells}
    if lines_folder is not None:
        sources.update({line: Path(lines_folder) for line in line_cells})
    lines = read(netlist)
    found = definitions(lines, netlist)
    missing = [cell for cell in sources if cell not in found]
    if missing:
        raise MixedError(f"{netlist}: no subcircuit {', '.join(missing)}")
    replaced = {}
    for cell, source in sources.items():
        path = source / f"{cell}.spice"
        replaced[found[cell].first] = (found[cell], [f"* {cell} from {path}", *extracted(cell, path, found[cell].ports)])
    kept = [name for name in found if name not in sources]
    taken = f"{' '.join(cells)} from {folder}"
    if lines_folder is not None:
        taken += f", {' '.join(line_cells)} from {lines_folder}"
    output = [f"* {taken}, {' '.join(kept)} from {netlist}; written by python -m cartis.mixed netlist"]
    number = 0
    while number < len(lines):
        if number in replaced:
            definition, block = replaced[number]
            output += block
            number = definition.end + 1
        else:
            output.append(lines[number])
            number += 1
    return "\n".join(output) + "\n"


def write(netlist, folder, output, cells=CELLS, lines_folder=None):
    text = mixed(netlist, folder, cells, lines_folder)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_suffix(".part")
    temporary.write_text(text)
    os.replace(temporary, output)
    return text


def samples(folder, count):
    """The figures of each mismatch sample that signoff sim ran for the rf bench under --out FOLDER."""
    runs = {}
    for run in sorted((Path(folder) / "spec" / "rf").glob("*_sample_*")):
        match = SAMPLE.search(run.name)
        if match and run.is_dir():
            runs[int(match.group(1))] = run
    if sorted(runs) != list(range(1, count + 1)):
        raise MixedError(f"{folder}: sample runs {sorted(runs) or 'none'}, not 1 to {count}")
    found = []
    for number in sorted(runs):
        log = runs[number] / "run.log"
        if not log.is_file():
            raise MixedError(f"{log}: no such log")
        try:
            found.append(spice.require(spice.figures(log.read_text()), FIGURES, log))
        except spice.SpiceError as error:
            raise MixedError(str(error)) from None
    return found


def summary(found):
    if len(found) < 2:
        raise MixedError(f"{len(found)} sample(s): a spread needs two at least")
    s21 = [sample["s21_4g_db"] for sample in found]
    idd = [sample["idd_ma"] for sample in found]
    return {"samples": len(found), "s21_4g_least_db": min(s21), "s21_4g_greatest_db": max(s21),
            "s21_4g_sigma_db": statistics.stdev(s21),
            "s21_least_db": min(sample["s21_min_db"] for sample in found),
            "idd_least_ma": min(idd), "idd_greatest_ma": max(idd)}


def table(runs, count):
    """A row of figures for each NAME=FOLDER pair."""
    rows = []
    for item in runs:
        name, _, folder = item.partition("=")
        if not name or not folder:
            raise MixedError(f"'{item}' is not NAME=FOLDER")
        rows.append((name, summary(samples(folder, count))))
    columns = list(rows[0][1])
    lines = [" ".join(["run", *columns])]
    for name, figures in rows:
        lines.append(" ".join([name, str(figures["samples"]), *(f"{figures[key]:.3f}" for key in columns[1:])]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cartis.mixed")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="the top netlist with the extracted cells in place")
    netlist.add_argument("--netlist", default="build/netlist/matrix_da.spice")
    netlist.add_argument("--extracted", default="build/extracted")
    netlist.add_argument("--output", default="build/mixed/matrix_da.spice")
    netlist.add_argument("--lines", default=None, help="folder of the lines' own extraction; schematic lines if left out")
    spread = commands.add_parser("summary", help="S21 and supply current over the mismatch samples of rf runs")
    spread.add_argument("runs", nargs="+", metavar="NAME=FOLDER", help="a name and the --out folder of signoff sim")
    spread.add_argument("--samples", type=int, default=30)
    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            write(args.netlist, args.extracted, args.output, lines_folder=args.lines)
            print(f"wrote {args.output}")
        else:
            sys.stdout.write(table(args.runs, args.samples))
    except MixedError as error:
        print(f"cartis.mixed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
