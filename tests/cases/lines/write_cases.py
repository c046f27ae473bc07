"""Writes capacitor.txt, garbled.txt and truncated.txt: .venv/bin/python tests/cases/lines/write_cases.py"""

from pathlib import Path

import numpy as np

from cartis.analysis import matrix

HERE = Path(__file__).resolve().parent
CAPACITANCE = 1e-12
Z0 = 50.0

frequency = matrix.grid(matrix.LINE_START, matrix.LINE_STOP, matrix.LINE_POINTS).f
admittance = 2j * np.pi * frequency * CAPACITANCE
s = (1 - Z0 * admittance) / (1 + Z0 * admittance)

# the layout of ngspice's wrdata with wr_singlescale and wr_vecnames: real and imaginary part under one name each
rows = [" frequency       s_1_1           s_1_1          "]
rows += [f" {f:.8e} {value.real: .8e} {value.imag: .8e} " for f, value in zip(frequency, s)]
(HERE / "capacitor.txt").write_text("\n".join(rows) + "\n")

garbled = list(rows)
garbled[12] = garbled[12].replace("e-0", "e-0x", 1)
(HERE / "garbled.txt").write_text("\n".join(garbled) + "\n")

# a run stopped part way through the sweep
(HERE / "truncated.txt").write_text("\n".join(rows[:-5]) + "\n")
