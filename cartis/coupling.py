"""Coupling of the drawn spirals of the three lines, the K elements that carry it into the DA's netlist, and the
bound of every pair."""

import argparse
import importlib.util
import itertools
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cartis import design, gds, inductor, spice
from cartis.views import deck

ROOT = Path(__file__).resolve().parents[1]
# line cell, its entry of the design, its element list and the prefix of its chain spirals
LINES = {
    "gate_line": ("gate", deck.gate_line, "gate"),
    "central_line": ("central", deck.central_line, "central"),
    "output_line": ("output", deck.output_line, "out"),
}
# the rf bench places the DA as xdut
DUT = "xdut"
# a drawn spiral lies on its floorplan centre within this (um), and its parameters match the schematic's within this
PLACE_TOLERANCE = 0.01
SIZE_TOLERANCE = 0.006

class CouplingError(ValueError):
    pass


@dataclass(frozen=True)
class Drawn:
    cell: str
    x: float
    y: float
    rotation: int
    mirror: bool
    w: float
    s: float
    d: float
    turns: int

    def geometry(self):
        return (self.w, self.s, self.d, self.turns)

    def placement(self):
        return inductor.Placement(self.x, self.y, self.rotation, self.mirror)


@dataclass(frozen=True)
class Pair:
    line: str
    first: str
    second: str
    mutual: float
    coupling: float

    @property
    def key(self):
        return (self.line, self.first, self.second)


# reading the GDS

def microns(text, name, where):
    """A PCell length as KLayout stores it ('8.000u') in um."""
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*u\s*", str(text))
    if match is None:
        raise CouplingError(f"{where}: inductor2 {name} = {text!r} is not a length in um")
    return float(match.group(1))


def read_gds(path, db=None):
    """Every inductor2 instance under the top cell of a GDS, with its placement in the top cell and its PCell
    parameters, read from the PCell context that KLayout writes into the GDS."""
    if db is None:
        import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CouplingError(f"{path}: {len(tops)} top cells, not one")
    found = []

    def walk(cell, trans):
        for instance in cell.each_inst():
            child = instance.cell
            if instance.is_regular_array():
                raise CouplingError(f"{path}: {child.name} is placed as an array")
            placed = trans * instance.dcplx_trans
            if child.basic_name() != "inductor2":
                walk(child, placed)
                continue
            if abs(placed.mag - 1) > 1e-9 or abs(placed.angle % 90) > 1e-9:
                raise CouplingError(f"{path}: {child.name} is placed at {placed}, not on quarter turns")
            parameters = child.pcell_parameters_by_name()
            where = f"{path}: {child.name} at ({placed.disp.x:.3f}, {placed.disp.y:.3f})"
            if not parameters:
                raise CouplingError(f"{where} carries no PCell parameters")
            missing = [name for name in ("w", "s", "d", "nr_r") if name not in parameters]
            if missing:
                raise CouplingError(f"{where} has no PCell parameter {', '.join(missing)}")
            found.append({"cell": child.name, "x": round(placed.disp.x, 6), "y": round(placed.disp.y, 6),
                          "rotation": int(round(placed.angle)) % 360, "mirror": bool(placed.is_mirror()),
                          "w": microns(parameters["w"], "w", where), "s": microns(parameters["s"], "s", where),
                          "d": microns(parameters["d"], "d", where), "turns": int(parameters["nr_r"])})

    walk(tops[0], db.DCplxTrans())
    return found


def drawn_spirals(path):
    """The inductor2 instances of a GDS, read with the klayout module where this Python has it, else with
    $PYTHON_EXE."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no such GDS; the layout of the lines is built by make")
    return [Drawn(**entry) for entry in gds.read("cartis.coupling", path, CouplingError)]


# naming the drawn spirals

def floorplan():
    found = importlib.util.spec_from_file_location("floorplan", ROOT / "layout" / "floorplan.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def spirals_of(amplifier, name):
    """The inductor2 elements of a line as its schematic names them, each with its floorplan centre (um) where
    the floorplan places it, else None."""
    entry, elements_of, prefix = LINES[name]
    line = getattr(amplifier, entry)
    try:
        centres = floorplan().spiral_x(amplifier)
    except ValueError as error:
        raise CouplingError(str(error)) from None
    placed = {f"{prefix}_l{index}": centres[index] for index, part in enumerate(line.spirals) if part is not None}
    elements, _ = elements_of(line)
    return [(element, placed.get(element.name)) for element in elements if element.part.kind == "ind"]


def same_size(element, spiral):
    size = element.part.size
    return (int(size["nr_r"]) == spiral.turns
            and all(abs(size[key] - getattr(spiral, key)) < SIZE_TOLERANCE for key in ("w", "s", "d")))


def describe(spiral):
    return (f"{spiral.cell} at x = {spiral.x:.3f} um (w {spiral.w:g}, s {spiral.s:g}, d {spiral.d:g} um, "
            f"{spiral.turns} turns)")


def named(amplifier, name, drawn, where):
    """Each schematic spiral of a line with its drawn instance. A chain spiral is the one drawn on its floorplan
    centre, and an end spiral (the termination's L1, the choke) the only other one of its size."""
    spirals = spirals_of(amplifier, name)
    left = list(drawn)
    found = {}
    for element, centre in spirals:
        if centre is None:
            continue
        here = [spiral for spiral in left if abs(spiral.x - centre) < PLACE_TOLERANCE]
        if len(here) != 1:
            raise CouplingError(f"{where}: {len(here)} spirals drawn at x = {centre:.3f} um, where the floorplan "
                                f"places {element.name}")
        if not same_size(element, here[0]):
            raise CouplingError(f"{where}: {element.name} is drawn as {describe(here[0])}, but the schematic has "
                                f"w {element.part.size['w']:g}, s {element.part.size['s']:g}, "
                                f"d {element.part.size['d']:g} um and {element.part.size['nr_r']} turns")
        found[element.name] = here[0]
        left.remove(here[0])
    for element, centre in spirals:
        if centre is not None:
            continue
        fits = [spiral for spiral in left if same_size(element, spiral)]
        if len(fits) != 1:
            raise CouplingError(f"{where}: {len(fits)} drawn spirals of {element.name}'s size besides the chain, "
                                f"not one")
        found[element.name] = fits[0]
        left.remove(fits[0])
    if left:
        raise CouplingError(f"{where}: {describe(left[0])} is no spiral of the schematic")
    return found


def line_pairs(amplifier, name, gds):
    """k and M of every pair of spirals of one line, from its drawn GDS."""
    found = named(amplifier, name, drawn_spirals(gds), gds)
    order = [element.name for element, _ in spirals_of(amplifier, name) if element.name in found]
    pairs = []
    for first, second in itertools.combinations(order, 2):
        try:
            result = inductor.coupling(found[first].geometry(), found[second].geometry(), found[first].placement(),
                                       found[second].placement())
        except inductor.InductorError as error:
            raise CouplingError(f"{gds}: {first} and {second}: {error}") from None
        pairs.append(Pair(name, first, second, result.mutual, result.coupling))
    return pairs


def all_pairs(design_path, gds_folder):
    try:
        amplifier = design.amplifier(design_path)
    except design.DesignError as error:
        raise CouplingError(str(error)) from None
    pairs = []
    for name in LINES:
        pairs += line_pairs(amplifier, name, Path(gds_folder) / f"{name}.gds")
    return pairs


# K elements in the DA's netlist

def logical_lines(text):
    """Netlist lines with their continuations joined, comments dropped."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append(line)
    return found


def subcircuits(text, where):
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CouplingError(f"{where}: .subckt {words[1]} inside .subckt {current}")
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current].append(words)
    return found


def instance_of(body, model):
    """Names of the instances of a subcircuit model in a subcircuit body."""
    return [words[0].lower() for words in body
            if words[0].lower().startswith("x") and [word for word in words if "=" not in word][-1].lower() == model]


def inductor_names(netlist_text, library_text, where):
    """The flattened name of the inductor of every spiral of the three lines, as ngspice names it under the
    bench's xdut, by line and schematic name."""
    cells = subcircuits(netlist_text, where)
    if "matrix_da" not in cells:
        raise CouplingError(f"{where}: no .subckt matrix_da")
    model = subcircuits(library_text, "the inductor2 library").get(inductor.LIBRARY_NAME)
    if model is None:
        raise CouplingError(f"the inductor2 library has no .subckt {inductor.LIBRARY_NAME}")
    coils = [words[0].lower() for words in model if words[0].lower().startswith("l")]
    # K takes k of a whole spiral, which splits over several series L only with their values
    if len(coils) != 1:
        raise CouplingError(f".subckt {inductor.LIBRARY_NAME} holds {len(coils)} inductors ({', '.join(coils)}), "
                            f"and a K element couples one inductor of each spiral")
    names = {}
    for line in LINES:
        placed = instance_of(cells["matrix_da"], line)
        if len(placed) != 1:
            raise CouplingError(f"{where}: matrix_da places {line} {len(placed)} times, not once")
        if line not in cells:
            raise CouplingError(f"{where}: no .subckt {line}")
        for spiral in instance_of(cells[line], inductor.LIBRARY_NAME):
            names[(line, spiral[1:])] = f"l.{DUT}.{placed[0]}.{spiral}.{coils[0]}"
    return names


def k_lines(pairs, names, values=None):
    """One K a pair; values overrides k by pair key, keeping the computed sign."""
    lines = []
    for pair in pairs:
        k = pair.coupling if values is None else math.copysign(values[pair.key], pair.coupling)
        if abs(k) >= 1:
            raise CouplingError(f"{pair.line}: {pair.first} and {pair.second}: k = {k:g} is not under 1")
        ends = []
        for spiral in (pair.first, pair.second):
            if (pair.line, spiral) not in names:
                raise CouplingError(f"the netlist holds no {spiral} in {pair.line}")
            ends.append(names[(pair.line, spiral)])
        lines.append(f"k_{pair.first}_{pair.second} {ends[0]} {ends[1]} {k:.6g}")
    return lines


def coupled_netlist(netlist, library, pairs, output, values=None, note=""):
    netlist, library = Path(netlist), Path(library)
    text = netlist.read_text()
    names = inductor_names(text, library.read_text(), netlist)
    lines = [f"* couplings of the drawn spirals{note}, written by cartis.coupling",
             f"* top-level K on the flattened names under the rf bench's {DUT}", *k_lines(pairs, names, values)]
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text.rstrip("\n") + "\n\n" + "\n".join(lines) + "\n")
    return output


# bounds

def read_bounds(path):
    """Bounds on |k| by (line, first, second)."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no such bounds file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CouplingError(f"{path}: not TOML: {error}") from None
    entries = data.get("pair")
    if not isinstance(entries, list) or not entries:
        raise CouplingError(f"{path}: no [[pair]] entries")
    bounds = {}
    for number, entry in enumerate(entries, 1):
        where = f"{path}: pair {number}"
        if not isinstance(entry, dict):
            raise CouplingError(f"{where} is not a table")
        missing = [key for key in ("line", "first", "second", "bound") if key not in entry]
        if missing:
            raise CouplingError(f"{where} has no {', '.join(missing)}")
        if entry["line"] not in LINES:
            raise CouplingError(f"{where}: line {entry['line']!r} is none of {', '.join(LINES)}")
        bound = entry["bound"]
        if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not 0 < bound < 1:
            raise CouplingError(f"{where}: bound = {bound!r} is not a number between 0 and 1")
        key = (entry["line"], str(entry["first"]), str(entry["second"]))
        if key in bounds or (key[0], key[2], key[1]) in bounds:
            raise CouplingError(f"{where}: {key[1]} and {key[2]} of {key[0]} are bounded twice")
        bounds[key] = float(bound)
    return bounds


def bound_of(bounds, pair):
    return bounds.get(pair.key, bounds.get((pair.line, pair.second, pair.first)))


def held(pairs, bounds, where="the bounds file"):
    """Each pair against its bound; every drawn pair must have exactly one bound, and every bound a drawn pair."""
    rows, missing = [], []
    for pair in pairs:
        bound = bound_of(bounds, pair)
        if bound is None:
            missing.append(f"{pair.first} and {pair.second} of {pair.line}")
            continue
        rows.append((pair, bound, abs(pair.coupling) <= bound))
    if missing:
        raise CouplingError(f"{where} bounds no pair {', '.join(missing)}")
    drawn = {pair.key for pair in pairs} | {(pair.line, pair.second, pair.first) for pair in pairs}
    stale = [key for key in bounds if key not in drawn]
    if stale:
        raise CouplingError(f"{where} bounds {stale[0][1]} and {stale[0][2]} of {stale[0][0]}, "
                            f"which the drawn lines do not hold")
    return rows


def read_study(path):
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CouplingError(f"{path}: no study results: {error}") from None
    if not isinstance(found, dict) or "0x" not in found:
        raise CouplingError(f"{path}: no run without K (0x)")
    return found


def drops(found):
    """Change of least S21 against the netlist without K (dB) by scale and corner. A rise counts as much as a
    fall, so the magnitude is taken."""
    base = found["0x"]
    result = {}
    for label, values in found.items():
        match = re.fullmatch(r"([0-9.]+)x", label)
        if match is None:
            continue
        missing = [corner for corner in base if corner not in values]
        if missing:
            raise CouplingError(f"case {label} has no run at {', '.join(missing)}")
        result[float(match.group(1))] = {corner: abs(base[corner] - values[corner]) for corner in base}
    return result


def study_scale(results, limit):
    """The least scale of k at which S21 at some corner drops by limit (dB), found by linear interpolation between
    the scales run; results maps scale to {corner: drop in dB}, scale 0 the netlist without K."""
    scales = sorted(results)
    if not scales or scales[0] != 0:
        raise CouplingError("the study holds no run without K (scale 0)")
    worst = [(scale, max(results[scale].values())) for scale in scales]
    for (low, low_drop), (high, high_drop) in zip(worst, worst[1:]):
        if high_drop >= limit:
            return low + (high - low) * (limit - low_drop) / (high_drop - low_drop)
    raise CouplingError(f"no scale run drops S21 by {limit} dB (at most {worst[-1][1]:.3f} dB at {worst[-1][0]:g}x), "
                        f"so the bound would be an extrapolation")


def write_bounds(pairs, scale, path, command, digits=2):
    """Each pair's bound, |k| times scale, rounded down to digits significant figures."""
    lines = ["# generated from the coupling study; do not edit, write it again with",
             f"# {command}", f"# bound = |k| of the drawn pair times {scale:.3f}, rounded down", ""]
    for pair in pairs:
        value = abs(pair.coupling) * scale
        step = 10 ** (math.floor(math.log10(value)) - digits + 1)
        bound = math.floor(value / step) * step
        lines += ["[[pair]]", f'line = "{pair.line}"', f'first = "{pair.first}"', f'second = "{pair.second}"',
                  f"bound = {float(f'{bound:.{digits}g}')!r}", ""]
    path = Path(path)
    path.write_text("\n".join(lines))
    return path


# study figures

def study_figure(log, name="s21_min_db"):
    path = Path(log)
    if not path.is_file():
        raise CouplingError(f"{path}: no run log")
    text = path.read_text()
    if "non-existent inductor" in text:
        raise CouplingError(f"{path}: a K names an inductor that the netlist does not hold")
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if match is None:
        raise CouplingError(f"{path}: no {name} in the run log")
    return float(match.group(1))


CORNERS = {"tt": (27.0, 1.2), "ss": (85.0, 1.08), "ff": (-40.0, 1.32)}


def study_deck(corner, temperature, vdd, netlist, library, bench):
    """The rf bench as signoff sim runs it at one corner with typical passives, on a netlist included whole, so
    that its top-level K lines reach ngspice. signoff sim keeps no element outside a .subckt of the netlist it is
    given, which is why the study runs its own deck."""
    models = spice.pdk_root() / spice.KIT / "libs.tech" / "ngspice" / "models"
    body = [line for line in Path(bench).read_text().splitlines() if not line.startswith("*")]
    lines = [f"* matrix_da rf bench with the couplings of the drawn spirals, {corner}, {temperature:g} C, {vdd:g} V",
             f".lib {models}/cornerMOSlv.lib mos_{corner}", f".lib {models}/cornerMOShv.lib mos_{corner}",
             f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
             f".lib {models}/cornerHBT.lib hbt_typ", f".lib {models}/cornerDIO.lib dio_{corner}",
             f".include {models}/sg13g2_bondpad.lib", ".option seed=1", f".temp {temperature:g}",
             f".param vdd={vdd:g}", f'.include "{Path(library).resolve()}"', f'.include "{Path(netlist).resolve()}"',
             *body]
    return "\n".join(lines) + "\n"


def run_deck(text, folder):
    folder = spice.prepare(folder)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=spice.environment(), stdout=log,
                       stderr=subprocess.STDOUT)
    return study_figure(folder / "run.log")


def study(pairs, netlist, library, bench, folder, scales, bounds=None):
    """Least S21 at every corner for each scale of the drawn k (0 is the netlist without K), and at the bounds."""
    folder = Path(folder)
    cases = [(f"{scale:g}x", {pair.key: abs(pair.coupling) * scale for pair in pairs} if scale else None)
             for scale in scales]
    if bounds is not None:
        read = read_bounds(bounds)
        held(pairs, read, bounds)
        cases.append(("bounds", {pair.key: bound_of(read, pair) for pair in pairs}))
    found = {}
    for label, values in cases:
        coupled = folder / f"matrix_da_{label}.spice"
        if values is None:
            coupled.parent.mkdir(parents=True, exist_ok=True)
            coupled.write_text(Path(netlist).read_text())
        else:
            coupled_netlist(netlist, library, pairs, coupled, values, f", {label}")
        found[label] = {}
        for corner, (temperature, vdd) in CORNERS.items():
            deck = study_deck(corner, temperature, vdd, coupled, library, bench)
            found[label][corner] = run_deck(deck, folder / label / corner)
            print(f"{label} {corner}: s21_min_db = {found[label][corner]:.4f}", flush=True)
    return found


def table(pairs):
    rows = ["| Line | First | Second | M (pH) | k |", "|---|---|---|---|---|"]
    rows += [f"| {pair.line} | {pair.first} | {pair.second} | {pair.mutual * 1e12:+.2f} | {pair.coupling:+.3g} |"
             for pair in pairs]
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cartis.coupling")
    commands = parser.add_subparsers(dest="command", required=True)

    def sources(command):
        command.add_argument("--design", default="design/matrix_da.json")
        command.add_argument("--gds", default="build/gds", help="folder of gate_line.gds, central_line.gds, ...")

    listing = commands.add_parser("pairs", help="k and M of every pair of spirals within each line")
    sources(listing)
    listing.add_argument("--json", help="also write the pairs here")

    writer = commands.add_parser("netlist", help="a copy of the DA's netlist with a K for every pair")
    sources(writer)
    writer.add_argument("netlist")
    writer.add_argument("output")
    writer.add_argument("--library", default="models/inductor2.lib")
    group = writer.add_mutually_exclusive_group()
    group.add_argument("--scale", type=float, default=1.0, help="k of every pair times this")
    group.add_argument("--bounds", help="k of every pair at its bound, with the drawn sign")

    runner = commands.add_parser("study", help="least S21 at tt, ss and ff with the drawn k scaled, and at the bounds")
    sources(runner)
    runner.add_argument("netlist")
    runner.add_argument("folder", help="run folder")
    runner.add_argument("output", help="JSON of least S21 (dB) by case and corner")
    runner.add_argument("--library", default="models/inductor2.lib")
    runner.add_argument("--bench", default="benches/rf.sp")
    runner.add_argument("--scales", default="0,1,3,10", help="scales of k, 0 for the netlist without K")
    runner.add_argument("--bounds", help="also run with every k at its bound")

    setter = commands.add_parser("bounds", help="bounds from the study's drops in S21")
    sources(setter)
    setter.add_argument("study", help="JSON that the study command writes")
    setter.add_argument("output")
    setter.add_argument("--limit", type=float, default=0.2)

    checker = commands.add_parser("check", help="every pair's k against its bound")
    sources(checker)
    checker.add_argument("--bounds", default="design/coupling_bounds.toml")

    args = parser.parse_args(argv)
    try:
        pairs = all_pairs(args.design, args.gds)
        if args.command == "pairs":
            print(table(pairs))
            print("pairs across lines: not computed, because the top layout that places the lines does not exist")
            if args.json:
                Path(args.json).write_text(json.dumps([vars(pair) for pair in pairs], indent=1) + "\n")
        elif args.command == "netlist":
            if args.bounds:
                bounds = read_bounds(args.bounds)
                held(pairs, bounds, args.bounds)
                values = {pair.key: bound_of(bounds, pair) for pair in pairs}
                note = f" at the bounds of {args.bounds}"
            else:
                values = {pair.key: abs(pair.coupling) * args.scale for pair in pairs}
                note = f", k times {args.scale:g}"
            print(f"wrote {coupled_netlist(args.netlist, args.library, pairs, args.output, values, note)}")
        elif args.command == "study":
            scales = [float(scale) for scale in args.scales.split(",")]
            found = study(pairs, args.netlist, args.library, args.bench, args.folder, scales, args.bounds)
            Path(args.output).write_text(json.dumps(found, indent=1) + "\n")
            print(f"wrote {args.output}")
        elif args.command == "bounds":
            scale = study_scale(drops(read_study(args.study)), args.limit)
            command = " ".join(["python -m cartis.coupling", *(argv if argv is not None else sys.argv[1:])])
            print(f"S21 drops by {args.limit} dB at {scale:.3f} times the drawn k")
            print(f"wrote {write_bounds(pairs, scale, args.output, command)}")
        else:
            failed = 0
            for pair, bound, ok in held(pairs, read_bounds(args.bounds), args.bounds):
                failed += not ok
                print(f"{pair.line}: {pair.first} and {pair.second}: |k| = {abs(pair.coupling):.3g}, "
                      f"bound {bound:g}: {'held' if ok else 'MISSED'}")
            print("pairs across lines: not computed, because the top layout that places the lines does not exist")
            if failed:
                print(f"{failed} pairs past their bound")
                return 1
    except CouplingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
