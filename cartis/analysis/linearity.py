"""Input third-order intercept of the two-tier matrix, from the Taylor terms of the drain currents.

"A Low-Power Tapered Matrix Distributed Amplifier for Ultra-Wideband Applications", section 3-3,
equations (28) to (36). Each device follows i = g1 v + g2 v^2 + g3 v^3 (equation 28, where the paper
writes gm, g'm and g''m), so g2 and g3 are Taylor coefficients (g2 = i''/2, g3 = i'''/6) and not
derivatives. The tier-1 cell passes the fraction RL / (RL + Rf) of the M1 current to the central
line, R6 turns the sum of S such currents into the M3 gate voltage, and S tier-2 cells add their
currents at the output. M2 and the cascode are taken as linear, as in the paper. The expression has
no frequency in it, so the IIP3 is the same at every frequency of the band.
"""

import math
from dataclasses import dataclass

import numpy as np

from cartis.analysis.common import AnalysisError, number, vector

SOURCE = 50.0


@dataclass(frozen=True)
class Cascade:
    alpha1: float
    alpha2: float
    alpha3: float


@dataclass(frozen=True)
class Intercept:
    alpha1: float
    alpha2: float
    alpha3: float
    amplitude: float
    iip3_dbm: float


@dataclass(frozen=True)
class Taylor:
    g1: float
    g2: float
    g3: float


def coefficients(inputs):
    """alpha1, alpha2 and alpha3 of the output current against the input voltage, equations (32) to (35)."""
    s = number(inputs, "s", above=0)
    g1_m1 = number(inputs, "g1_m1", above=0)
    g2_m1 = number(inputs, "g2_m1")
    g3_m1 = number(inputs, "g3_m1")
    g1_m3 = number(inputs, "g1_m3", above=0)
    g2_m3 = number(inputs, "g2_m3")
    g3_m3 = number(inputs, "g3_m3")
    rl = number(inputs, "rl", above=0)
    rf = number(inputs, "rf", minimum=0)
    r6 = number(inputs, "r6", above=0)

    # ohm from the M1 current polynomial to the M3 gate voltage, equation (31) times R6
    k = s * r6 * rl / (rl + rf)

    alpha1 = s * g1_m3 * k * g1_m1
    alpha2 = s * (g1_m3 * k * g2_m1 + g2_m3 * k ** 2 * g1_m1 ** 2)
    alpha3 = s * (g1_m3 * k * g3_m1 + 2 * g2_m3 * k ** 2 * g1_m1 * g2_m1 + g3_m3 * k ** 3 * g1_m1 ** 3)
    return Cascade(alpha1, alpha2, alpha3)


def iip3(inputs):
    """IIP3 as a peak input voltage (equation 36) and in dBm from a matched 50 ohm source."""
    cascade = coefficients(inputs)
    if cascade.alpha3 == 0:
        raise AnalysisError("alpha3 is zero, so the third-order intercept is unbounded")
    amplitude = math.sqrt(4 / 3 * abs(cascade.alpha1 / cascade.alpha3))
    # the matched gate line takes v^2 / (2 * 50) at its input
    power = amplitude ** 2 / (2 * SOURCE)
    return Intercept(cascade.alpha1, cascade.alpha2, cascade.alpha3, amplitude, 10 * math.log10(power / 1e-3))


def taylor(inputs):
    """g1, g2 and g3 of a drain current sampled against the gate voltage, at the bias vgs.

    A cubic is fitted by least squares in (vgs - bias), so the samples should span only a few
    tens of millivolts; over a wider span the fourth- and fifth-order terms leak into g2 and g3."""
    vgs = vector(inputs, "vgs")
    current = vector(inputs, "id", length=vgs.size)
    if vgs.size < 4:
        raise AnalysisError(f"input vgs has {vgs.size} values, and a cubic needs at least 4")
    if np.any(np.diff(vgs) <= 0):
        raise AnalysisError("input vgs must rise strictly from one value to the next")
    bias = number(inputs, "bias", minimum=float(vgs[0]), maximum=float(vgs[-1]))

    g0, g1, g2, g3 = np.polynomial.polynomial.polyfit(vgs - bias, current, 3)
    return Taylor(float(g1), float(g2), float(g3))
