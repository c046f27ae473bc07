"""Writes benches/columns.sp, the bench of the six column cells, from the design file.

Run from the repository's root with the project's Python:
.venv/bin/python benches/columns.py [design/matrix_da.json] [--output benches/columns.sp]
"""

import argparse
import sys
from pathlib import Path

from cartis import design as designs
from cartis.analysis import matrix
from cartis.views import deck

DESIGN = "design/matrix_da.json"
OUTPUT = "benches/columns.sp"
TEMPERATURE = 27.0
# 1 to 8 GHz in 1 GHz steps, so that cph follows the phase through the band
POINTS = 8
SPOTS = {"1g": 0, "8g": POINTS - 1}
DEVICES = ("m1", "m2", "m3", "mc")


def figures(columns):
    names = []
    for index in range(columns):
        for tier in ("gmt1", "gm2"):
            for spot in SPOTS:
                names += [f"{tier}_{index}_{spot}_ms", f"{tier}_{index}_{spot}_deg"]
        names += [f"id_{device}_{index}_ma" for device in DEVICES]
        names.append(f"cin1_{index}_1g_ff")
    return names


def drops(amplifier):
    """Fall from vdd to every tap of the central and output lines at the design currents, as the model
    takes it: R6 or the choke, then the spirals between the forward end and the tap."""
    columns = range(amplifier.columns)
    central = amplifier.central
    currents = {index: amplifier.column("cascaded_cell", index)["m2"].current for index in columns}
    top = -matrix.resistance(central.ends["r6"], TEMPERATURE) * sum(currents.values())
    central_levels = matrix.line_levels(top, central.spirals, central.taps, currents, TEMPERATURE)

    output = amplifier.output
    currents = {index: amplifier.column("cs_cell", index)["m3"].current for index in columns}
    top = -matrix.spiral_model(output.ends["choke"]).resistance * sum(currents.values())
    output_levels = matrix.line_levels(top, output.spirals, output.taps, currents, TEMPERATURE)
    return ({index: -central_levels[index] for index in columns},
            {index: -output_levels[index] for index in columns})


def column(amplifier, index, central_drop, output_drop):
    tier1 = amplifier.column("cascaded_cell", index)
    tier2 = amplifier.column("cs_cell", index)
    lines = [f"* column {index}"]
    lines += deck.replica(f"b2_{index}", f"vb2_{index}", tier1["m2"], "vdd")
    lines += deck.replica(f"b3_{index}", f"vb3_{index}", tier2["m3"], "vdd")
    lines += [
        f"eg_{index} gdc_{index} 0 vg1 0 1",
        f"vg_{index} g_{index} gdc_{index} dc 0 ac 1",
        f"vrl_{index} vdd rl_{index} dc 0",
        f"vc_{index} vdd c_{index} dc {central_drop:.6g}",
        f"xcascaded_{index} g_{index} c_{index} vb2_{index} rl_{index} 0 cascaded_cell_{index}",
        f"vcdc_{index} vdd cdc_{index} dc {central_drop:.6g}",
        f"vin_{index} in_{index} cdc_{index} dc 0 ac 1",
        f"vo_{index} vdd o_{index} dc {output_drop:.6g}",
        f"vs_{index} s_{index} 0 dc 0",
        f"xcs_{index} in_{index} o_{index} vb3_{index} vdd s_{index} cs_cell_{index}",
    ]
    return lines


def control(columns):
    lines = [".control", "set numdgt = 7", "op"]
    for index in columns:
        lines += [f"let id_m1_{index}_ma = i(vrl_{index}) * 1e3",
                  f"let id_m2_{index}_ma = i(vc_{index}) * 1e3",
                  f"let id_mc_{index}_ma = i(vo_{index}) * 1e3",
                  f"let id_m3_{index}_ma = i(vs_{index}) * 1e3"]
    lines.append("print " + " ".join(f"id_{device}_{index}_ma" for index in columns for device in DEVICES))

    lines += ["", f"ac lin {POINTS} 1e9 {POINTS}e9"]
    for index in columns:
        lines += [f"* column {index}",
                  f"let gmt1_{index} = -i(vc_{index})",
                  f"let gm2_{index} = i(vo_{index})",
                  f"let y11_{index} = -i(vg_{index})"]
        for tier in ("gmt1", "gm2"):
            lines.append(f"let {tier}_{index}_deg = 180 / pi * cph({tier}_{index})")
            for spot, point in SPOTS.items():
                lines += [f"let {tier}_{index}_{spot}_ms = abs({tier}_{index}[{point}]) * 1e3",
                          f"let {tier}_{index}_{spot}_deg = {tier}_{index}_deg[{point}]"]
        lines.append(f"let cin1_{index}_1g_ff = imag(y11_{index}[0]) / (2 * pi * 1e9) * 1e15")
    names = [name for name in figures(len(columns)) if not name.startswith("id_")]
    lines += ["print " + " ".join(names), ".endc", ".end"]
    return lines


def bench(amplifier, design_path=DESIGN):
    m1 = deck.shared_m1(amplifier)
    columns = range(amplifier.columns)
    central, output = drops(amplifier)
    lines = [
        f"* column cells at 1 and 8 GHz, written by benches/columns.py from {design_path}; do not edit",
        "* Each column is biased as the matrix model does: diode replicas with ten fingers fed with their share of the",
        "* design current, the cascode gate at vdd, and every port at the DC level that the design currents give",
        "* its line in the DA. gmt1 is the current into the central line per volt at M1's gate, and gm2 the",
        "* current that the tier-2 cell draws from the output line per volt at its input, as the model prints them.",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* gate line level, one replica for every M1",
        *deck.replica("g1", "vg1", m1, "vdd"),
        "",
    ]
    for index in columns:
        lines += column(amplifier, index, central[index], output[index])
        lines.append("")
    lines += control(columns)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/columns.py")
    parser.add_argument("design", nargs="?", default=DESIGN)
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        text = bench(designs.amplifier(args.design), args.design)
    except designs.DesignError as error:
        print(f"benches/columns.py: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    temporary = output.with_suffix(".sp.part")
    temporary.write_text(text)
    temporary.replace(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
