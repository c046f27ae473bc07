"""The rf bench of the whole DA: one ngspice run of a design at one corner."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cartis import design, passives, spice
from cartis.views import deck

NETLIST = deck.ROOT / "build" / "netlist" / "matrix_da.spice"
SUPPLY = re.compile(r"^(lsupply\s+\S+\s+\S+\s+)\S+", re.MULTILINE)


@dataclass(frozen=True)
class Result:
    figures: dict
    touchstone: Path
    frequency: np.ndarray
    nf_db: np.ndarray


def run(design_path, folder, corner="tt", temperature=27.0, vdd=None, supply_inductance=None):
    """Write the bench of a design into the folder, run it and return its figures, Touchstone file and NF."""
    amplifier = design.amplifier(design_path)
    vdd = amplifier.vdd if vdd is None else vdd
    supply_inductance = amplifier.supply_inductance if supply_inductance is None else supply_inductance
    text = deck.bench(amplifier, corner, temperature, vdd, supply_inductance)

    return result(text, folder, "da", deck.figures(amplifier))


def result(text, folder, name, names):
    """Run a deck that writes da.s2p, and take its figures, the Touchstone file and the NF points."""
    folder = Path(folder)
    where = folder / f"{name}.sp"
    touchstone = folder / "da.s2p"
    touchstone.unlink(missing_ok=True)
    figures = spice.require(spice.run(text, folder, name=name), names, where)
    if not touchstone.is_file():
        raise spice.SpiceError(f"{where}: ngspice wrote no {touchstone.name}")
    nf_db = np.array(list(spice.require(figures, deck.nf_names(), where).values()))
    return Result(figures=figures, touchstone=touchstone, frequency=deck.noise_frequencies(), nf_db=nf_db)


def printed(text):
    return [name for line in text.splitlines() if line.startswith("print ") for name in line.split()[1:]]


def run_bench(folder, corner="tt", temperature=27.0, vdd=1.2, resistor_corner="res_typ", supply_inductance=None,
              netlist=NETLIST, bench=deck.RF_BENCH, capacitor_corner="cap_typ"):
    """The committed rf bench on a matrix_da netlist at one corner, as signoff runs it: kit header, .temp,
    inductor2, the netlist and {vdd}. supply_inductance, where given, replaces the bench's own."""
    deck.check(corner, temperature, vdd, 0.0 if supply_inductance is None else supply_inductance)
    for kind, name, known in (("resistor", resistor_corner, passives.RESISTOR_CORNERS),
                              ("capacitor", capacitor_corner, passives.CAPACITOR_CORNERS)):
        if name not in known:
            raise deck.DeckError(f"{kind} corner {name!r} is not one of {', '.join(known)}")
    bench, netlist = Path(bench), Path(netlist)
    for path in (bench, netlist):
        if not path.is_file():
            raise spice.SpiceError(f"{path}: no such file")
    text = bench.read_text()
    if supply_inductance is not None:
        text, count = SUPPLY.subn(rf"\g<1>{supply_inductance:.10g}", text)
        if count != 1:
            raise spice.SpiceError(f"{bench}: {count} lsupply lines, where exactly one is replaced")

    header = spice.header(corner=corner, res=resistor_corner, cap=capacitor_corner, vdd=vdd,
                          includes=[deck.INDUCTOR_LIBRARY, netlist], temperature=temperature)
    return result(header + ".option seed=1\n" + text, folder, "rf", printed(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cartis.rf", description="rf bench of the whole DA")
    parser.add_argument("design")
    parser.add_argument("--corner", default="tt", choices=deck.CORNERS)
    parser.add_argument("--temperature", type=float, default=27.0, help="circuit temperature in C")
    parser.add_argument("--vdd", type=float, help="supply in V, the design's by default")
    parser.add_argument("--supply-inductance", type=float, help="bench supply inductance in H, the design's by default")
    parser.add_argument("--folder", help="run folder, build/rf/CORNER_TEMPERATURE_VDD by default")
    args = parser.parse_args(argv)

    try:
        folder = args.folder
        if folder is None:
            vdd = design.amplifier(args.design).vdd if args.vdd is None else args.vdd
            folder = Path("build") / "rf" / f"{args.corner}_{args.temperature:g}_{vdd:g}"
        result = run(args.design, folder, args.corner, args.temperature, args.vdd, args.supply_inductance)
    except (design.DesignError, deck.DeckError, spice.SpiceError) as error:
        print(f"cartis.rf: {error}", file=sys.stderr)
        return 1
    for name, value in result.figures.items():
        print(f"{name} = {value:.10g}")
    print(f"wrote {result.touchstone}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
