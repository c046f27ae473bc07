"""The rf bench at the crossings of the process corners with the kit's resistor and capacitor corners: the figures
that each run of signoff sim printed, and one table of them against the crossing targets."""

import argparse
import math
import re
import sys
from pathlib import Path

from cartis import spec
from cartis.spice import NUMBER

FIGURES = ("s21_min_db", "nf_avg_db", "s11_max_db", "s22_max_db", "idd_ma")
COLUMNS = ("crossing", "process", "resistors", "capacitors", "temp_c", "vdd_v", "judged", *FIGURES, "s21_target",
           "nf_target")
PRINTED = re.compile(rf"^\s*({'|'.join(FIGURES)})\s*=\s*(.*?)\s*$")
VALUE = re.compile(rf"({NUMBER})(?:\s+at=\s*{NUMBER})?")


class CrossingError(ValueError):
    pass


def run_name(crossing):
    return f"{crossing.name}_temp_{float(crossing.temperature)}_vdd_{float(crossing.vdd)}"


def run_folder(folder, crossing):
    """The one run of the rf bench that signoff sim left under its --out folder for this crossing."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CrossingError(f"crossing {crossing.name}: no run folder {folder}")
    runs = sorted(path.name for path in (folder / "spec" / "rf").glob("*") if path.is_dir())
    if runs != [run_name(crossing)]:
        raise CrossingError(f"crossing {crossing.name}: runs {', '.join(runs) or 'none'} under {folder}/spec/rf, "
                            f"not {run_name(crossing)} alone")
    return folder / "spec" / "rf" / run_name(crossing)


def check_deck(path, crossing):
    """The run's deck must take the crossing's models, temperature and supply."""
    if not path.is_file():
        raise CrossingError(f"crossing {crossing.name}: no deck {path}")
    sections, temperature, vdd = {}, None, None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            sections[Path(words[1]).name] = words[2]
        elif len(words) == 2 and words[0].lower() == ".temp":
            temperature = words[1]
        elif len(words) == 2 and words[0].lower() == ".param" and words[1].startswith("vdd="):
            vdd = words[1].removeprefix("vdd=")
    expected = {"cornerMOSlv.lib": f"mos_{crossing.process}", "cornerRES.lib": crossing.resistors,
                "cornerCAP.lib": crossing.capacitors}
    for library, section in expected.items():
        if sections.get(library) != section:
            raise CrossingError(f"crossing {crossing.name}: {path} takes {library} "
                                f"{sections.get(library, 'nowhere')}, not {section}")
    for name, written, value in (("temperature", temperature, crossing.temperature), ("vdd", vdd, crossing.vdd)):
        try:
            same = written is not None and spec.same(float(written), value)
        except ValueError:
            same = False
        if not same:
            raise CrossingError(f"crossing {crossing.name}: {path} runs at {name} {written}, not {value:g}")


def figures(path, crossing):
    """The figures of a run's log; a name printed twice keeps its last value, as signoff reads it."""
    if not path.is_file():
        raise CrossingError(f"crossing {crossing.name}: no log {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        printed = PRINTED.match(line)
        if not printed:
            continue
        value = VALUE.fullmatch(printed.group(2))
        if not value or not math.isfinite(float(value.group(1))):
            raise CrossingError(f"crossing {crossing.name}: {path}:{number} is garbled: {line.strip()!r}")
        found[printed.group(1)] = float(value.group(1))
    if not found:
        raise CrossingError(f"crossing {crossing.name}: {path} holds no figures")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CrossingError(f"crossing {crossing.name}: {path} has no figure {missing[0]}")
    return found


def read_run(folder, crossing):
    run = run_folder(folder, crossing)
    check_deck(run / "run.sp", crossing)
    return figures(run / "run.log", crossing)


def worst(runs, bound):
    """The crossing whose figure lies furthest on the failing side of a target; the first of equal ones."""
    pick = min if bound.least_is_worst else max
    return pick(runs, key=lambda run: run[1][bound.name])


def verdict(bound, value):
    return "met" if bound.met(value) else "missed"


def summary(folder, crossings, targets, limits=None):
    """One line for each crossing, read from FOLDER/NAME, then the worst crossing of each target and of the
    specification's S11 and S22 limits."""
    if not crossings:
        raise CrossingError("no crossings to summarize")
    runs = [(crossing, read_run(Path(folder) / crossing.name, crossing)) for crossing in crossings]
    s21, nf = targets["s21_min_db"], targets["nf_avg_db"]
    rows = [COLUMNS]
    for crossing, found in runs:
        rows.append((crossing.name, crossing.process, crossing.resistors, crossing.capacitors,
                     f"{crossing.temperature:g}", f"{crossing.vdd:g}", "yes" if crossing.judged else "no",
                     *(f"{found[name]:.3f}" for name in FIGURES), verdict(s21, found["s21_min_db"]),
                     verdict(nf, found["nf_avg_db"])))
    widths = [max(len(row[index]) for row in rows) for index in range(len(COLUMNS))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append("")
    held = [("least S21", s21), ("average NF", nf)]
    if limits is not None:
        held += [("highest S11", limits["s11_max_db"]), ("highest S22", limits["s22_max_db"])]
    for label, bound in held:
        crossing, found = worst(runs, bound)
        value = found[bound.name]
        lines.append(f"worst {label}: {crossing.name}, {value:.3f} dB against {bound.text(unit='dB')}, "
                     f"{verdict(bound, value)}")
    return "\n".join(lines) + "\n"


def at_arguments(crossing):
    return f"--at temp={crossing.temperature:g} --at vdd={crossing.vdd:g}"


def named(specification, name):
    for crossing in specification.crossings:
        if crossing.name == name:
            return crossing
    raise CrossingError(f"{specification.path}: no crossing {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cartis.crossings")
    parser.add_argument("--spec", default="specs/matrix_da.yaml")
    commands = parser.add_subparsers(dest="command", required=True)
    at = commands.add_parser("at", help="the --at arguments of signoff sim for one crossing")
    at.add_argument("name")
    table = commands.add_parser("summary", help="the figures of every crossing's run and the crossing targets")
    table.add_argument("folder", help="the folder that holds each crossing's --out folder under its name")
    args = parser.parse_args(argv)
    try:
        specification = spec.load(args.spec)
        if not specification.crossings:
            raise CrossingError(f"{specification.path}: the specification names no crossings")
        if args.command == "at":
            print(at_arguments(named(specification, args.name)))
        else:
            sys.stdout.write(summary(args.folder, specification.crossings, specification.crossing_targets,
                                     specification.limits))
    except (spec.SpecError, CrossingError) as error:
        print(f"cartis.crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
