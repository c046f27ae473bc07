"""The project's extraction of cells that hold inductor2: Magic's wiring with each spiral put back as a model
instance, its shunt capacitance written as plain capacitors at its terminals."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cartis import inductor

ROOT = Path(__file__).resolve().parents[1]
STRIP = ROOT / "extract" / "strip_inductors.py"
KIT = "ihp-sg13g2"


class ExtractionError(RuntimeError):
    pass


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractionError("PDK_ROOT is not set")
    path = Path(root, KIT, *parts)
    if not path.exists():
        raise ExtractionError(f"the kit has no {path}")
    return path


def tool(name):
    if shutil.which(name) is None:
        raise ExtractionError(f"{name} is not on PATH")
    return name


def strip(gds, folder):
    """Copy of the layout with every inductor2 replaced by its two TopMetal1 pins, and a table of the spirals."""
    env = dict(os.environ, KLAYOUT_PATH=str(kit_path("libs.tech", "klayout")), CARTIS_GDS_IN=str(gds),
               CARTIS_GDS_OUT=str(folder / "stripped.gds"), CARTIS_INDUCTORS_OUT=str(folder / "inductors.json"))
    result = subprocess.run([tool("klayout"), "-zz", "-r", str(STRIP)], env=env, capture_output=True, text=True)
    (folder / "strip.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "inductors.json").is_file():
        raise ExtractionError(f"stripping the spirals of {gds} failed; see {folder / 'strip.log'}")
    return json.loads((folder / "inductors.json").read_text())


def magic(cell, table, folder):
    """Extract the stripped copy with Magic and ask it for the node at each spiral terminal."""
    probes = []
    for spiral in table["inductors"]:
        for side, (x1, y1, x2, y2) in zip("ab", spiral["terminals"]):
            x, y = (x1 + x2) / 2, (y1 + y2) / 2
            probes.append(f"box {x - 0.1}um {y - 0.1}um {x + 0.1}um {y + 0.1}um\nselect area\n"
                          f"puts \"terminal {spiral['name']} {side} [getnode]\"")
    script = "\n".join([
        "gds read stripped.gds",
        f"load {cell}",
        "port makeall",
        "extract do resistance",
        "extract all",
        "ext2sim labels on",
        "ext2sim",
        "extresist tolerance 10",
        "extresist all",
        "ext2spice extresist on",
        "ext2spice format ngspice",
        "ext2spice cthresh 0",
        "ext2spice subcircuit top on",
        "ext2spice -o magic.spice",
        *probes,
        "quit -noprompt",
    ]) + "\n"
    (folder / "extract.tcl").write_text(script)
    rc = kit_path("libs.tech", "magic", f"{KIT}.magicrc")
    result = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "magic.log").write_text(log)
    if result.returncode != 0 or not (folder / "magic.spice").is_file():
        raise ExtractionError(f"Magic failed on {cell}; see {folder / 'magic.log'}")
    nodes = {}
    for match in re.finditer(r"^terminal (\S+) ([ab]) (\S*)\s*$", log, re.M):
        if not match.group(3):
            raise ExtractionError(f"Magic found no node at terminal {match.group(2)} of {match.group(1)} in {cell}")
        nodes[(match.group(1), match.group(2))] = match.group(3)
    if len(nodes) != len(probes):
        raise ExtractionError(f"Magic answered {len(nodes)} of {len(probes)} terminal probes in {cell}")
    return (folder / "magic.spice").read_text(), nodes


def body(text, cell):
    """The element lines of Magic's subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            if line.split()[1] != cell:
                raise ExtractionError(f"Magic wrote the subcircuit {line.split()[1]}, not {cell}")
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif inside and line.strip() and not line.startswith("*"):
            lines.append(line.split("$")[0].rstrip())
    return lines


def length(value):
    """A PCell length such as '3.000u', in um."""
    match = re.fullmatch(r"\s*([0-9.]+)\s*u\s*", str(value))
    if not match:
        raise ExtractionError(f"unreadable PCell length {value!r}")
    return float(match.group(1))


def netlist(cell, ports, text, nodes, table, ground="vss"):
    if ground not in ports:
        raise ExtractionError(f"{cell} has no port {ground}, to which the spirals' capacitance returns")
    lines = [f"* {cell}: Magic's wiring capacitance, each inductor2 put back with cshunt=0 and its shunt "
             "capacitance as plain capacitors; written by cartis.extract",
             f".subckt {cell} {' '.join(ports)}"]
    lines += body(text, cell)
    for spiral in table["inductors"]:
        w, s, d = (length(spiral[key]) for key in ("w", "s", "d"))
        turns = int(spiral["nr_r"])
        half = inductor.drawn_capacitance(spiral["area_um2"], spiral["perimeter_um"]) / 2
        a, b = nodes[(spiral["name"], "a")], nodes[(spiral["name"], "b")]
        lines.append(f"X{spiral['name']} {a} {b} {ground} inductor2 w={w:g}e-6 s={s:g}e-6 d={d:g}e-6 nr_r={turns} cshunt=0")
        lines.append(f"C{spiral['name']}a {a} {ground} {half:.6g}")
        lines.append(f"C{spiral['name']}b {b} {ground} {half:.6g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def extract(cell, gds, ports, output, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    table = strip(Path(gds).resolve(), folder)
    if table.get("cell") != cell:
        raise ExtractionError(f"{gds} holds the top cell {table.get('cell')}, not {cell}")
    text, nodes = magic(cell, table, folder)
    result = netlist(cell, ports, text, nodes, table)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_suffix(".part")
    temporary.write_text(result)
    os.replace(temporary, output)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cartis extract")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--ports", required=True, help="the schematic's port order, space separated")
    parser.add_argument("--output", required=True)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    try:
        extract(args.cell, args.gds, args.ports.split(), args.output, args.folder or f"build/extract/{args.cell}")
    except (ExtractionError, inductor.InductorError) as error:
        print(f"cartis extract: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
