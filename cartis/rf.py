"""The rf bench of the whole DA: one ngspice run of a design at one corner."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cartis import design, spice
from cartis.views import deck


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

    folder = Path(folder)
    touchstone = folder / "da.s2p"
    touchstone.unlink(missing_ok=True)
    found = spice.run(text, folder, name="da")
    figures = spice.require(found, deck.figures(amplifier), f"{folder / 'da.sp'}")
    if not touchstone.is_file():
        raise spice.SpiceError(f"{folder / 'da.sp'}: ngspice wrote no {touchstone.name}")
    nf_db = np.array([figures[name] for name in deck.nf_names()])
    return Result(figures=figures, touchstone=touchstone, frequency=deck.noise_frequencies(), nf_db=nf_db)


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
