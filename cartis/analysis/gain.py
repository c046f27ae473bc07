"""Small-signal gain of a tapered distributed amplifier and of the two-tier tapered matrix.

A Low-Power Tapered Matrix Distributed Amplifier for Ultra-Wideband Applications, section 3-1,
equations (13) and (14). Every column current reaches the forward termination, so a tier gives
S times the unit cell's transconductance times that termination. With matched ports the gain
is also S21."""

import math
from dataclasses import dataclass

from cartis.analysis.common import number


@dataclass(frozen=True)
class LineGain:
    a_v: float
    a_v_db: float


@dataclass(frozen=True)
class MatrixGain:
    a_v1: float
    a_v2: float
    a_v: float
    a_v_db: float


def line_gain(inputs):
    """Equation (13): A_v = S Gm R_L."""
    s = number(inputs, "s", minimum=1)
    gm = number(inputs, "gm", above=0)
    r_load = number(inputs, "r_load", above=0)
    gain = s * gm * r_load
    return LineGain(gain, 20 * math.log10(gain))


def matrix_gain(inputs):
    """Equation (14): A_v = S^2 Gm1 Gm2 R_L1 R_L2, with R_L1 = R6 and R_L2 = Z0."""
    s = number(inputs, "s", minimum=1)
    gm1 = number(inputs, "gm1", above=0)
    gm2 = number(inputs, "gm2", above=0)
    r_load1 = number(inputs, "r_load1", above=0)
    r_load2 = number(inputs, "r_load2", above=0)
    first = s * gm1 * r_load1
    second = s * gm2 * r_load2
    gain = first * second
    return MatrixGain(first, second, gain, 20 * math.log10(gain))
