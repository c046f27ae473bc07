"""RL termination at the far end of the gate line: R1 parallel L1, in series with R2 and a DC block to vss.

Equation (37) of "A Low-Power Tapered Matrix Distributed Amplifier for Ultra-Wideband Applications",
section 3-4, gives the impedance of R1 parallel L1 in series with R2. The paper returns the network
straight to ground. Here it returns to vss through a series block, because a DC path would pull the
gate line down and turn every M1 off, so the block's reactance is added to that of equation (37).
"""

import math
from dataclasses import dataclass

import numpy as np

from cartis.analysis.common import AnalysisError, greatest, number, vector

REFERENCE = 50.0
SMALLEST_BLOCK = 20e-12


@dataclass(frozen=True)
class Impedance:
    resistance: float
    reactance: float
    rl_reactance: float
    block_reactance: float


@dataclass(frozen=True)
class Reflection:
    gamma_real: float
    gamma_imag: float
    gamma_magnitude: float
    reflection_db: float


@dataclass(frozen=True)
class WorstReflection:
    gamma_magnitude: float
    frequency: float


def parts(inputs):
    r1 = number(inputs, "r1", above=0)
    r2 = number(inputs, "r2", minimum=0)
    l1 = number(inputs, "l1", above=0)
    block = number(inputs, "c_block", minimum=SMALLEST_BLOCK)
    return r1, r2, l1, block


def network(r1, r2, l1, block, frequency):
    """Equation (37) plus the block, as (resistance, equation 37 reactance, block reactance)."""
    omega = 2 * np.pi * frequency
    inductive = (omega * l1) ** 2
    resistance = r2 + inductive * r1 / (r1 ** 2 + inductive)
    rl_reactance = omega * l1 * r1 ** 2 / (r1 ** 2 + inductive)
    return resistance, rl_reactance, -1 / (omega * block)


def gamma(resistance, reactance):
    z = resistance + 1j * reactance
    return (z - REFERENCE) / (z + REFERENCE)


def impedance(inputs):
    """Impedance of the termination at one frequency (ohm)."""
    r1, r2, l1, block = parts(inputs)
    frequency = number(inputs, "frequency", above=0)
    resistance, rl_reactance, block_reactance = network(r1, r2, l1, block, frequency)
    return Impedance(float(resistance), float(rl_reactance + block_reactance), float(rl_reactance),
                     float(block_reactance))


def reflection(inputs):
    """Reflection of the termination against 50 ohm at one frequency."""
    z = impedance(inputs)
    found = gamma(z.resistance, z.reactance)
    magnitude = abs(found)
    if magnitude == 0:
        raise AnalysisError("the termination is exactly 50 ohm, so its reflection in dB is minus infinity")
    return Reflection(found.real, found.imag, magnitude, 20 * math.log10(magnitude))


def worst_reflection(inputs):
    """Greatest |gamma| against 50 ohm over a frequency grid, and the frequency where it occurs."""
    r1, r2, l1, block = parts(inputs)
    frequencies = vector(inputs, "frequencies")
    if np.any(frequencies <= 0):
        raise AnalysisError("input frequencies holds a value that is not above 0")
    resistance, rl_reactance, block_reactance = network(r1, r2, l1, block, frequencies)
    magnitude = np.abs(gamma(resistance, rl_reactance + block_reactance))
    return WorstReflection(*greatest(magnitude, frequencies))
