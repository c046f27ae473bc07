"""Transconductance of the tunable cascaded gain cell and the load scaling of its columns.

A Low-Power Tapered Matrix Distributed Amplifier for Ultra-Wideband Applications, section 3-1,
equations (9) to (12). The arrangement of equations (11) and (12) did not survive the text of the
paper, and its cell has a feedback branch that cascaded_cell does not, so gmT is derived here for
cascaded_cell: M1 with its load RL (and shunt-peaking inductance) to vdd, CC from M1's drain to
M2's gate, RB feeding that gate, and M2's drain on the central line held at AC ground."""

import math
from dataclasses import dataclass

import numpy as np

from cartis.analysis.common import AnalysisError, number, vector


@dataclass(frozen=True)
class Transconductance:
    frequency: tuple
    gmt: tuple
    gmt_magnitude: tuple
    gmt_phase_deg: tuple
    gmt_midband: float
    load: float
    coupling: float
    load_pole_hz: float
    coupling_corner_hz: float


@dataclass(frozen=True)
class ColumnLoads:
    a: tuple
    rl: tuple
    l_load: tuple
    gmt_ratio: tuple
    rl_exact: tuple


def transconductance(inputs):
    """gmT(f), the current M2 delivers into the central line per volt on M1's gate."""
    gm1 = number(inputs, "gm1", above=0)
    gds1 = number(inputs, "gds1", minimum=0)
    gm2 = number(inputs, "gm2", above=0)
    rl = number(inputs, "rl", above=0)
    l_load = number(inputs, "l_load", minimum=0)
    c_drain = number(inputs, "c_drain", minimum=0)
    cgd1 = number(inputs, "cgd1", minimum=0)
    c_gate2 = number(inputs, "c_gate2", minimum=0)
    cgd2 = number(inputs, "cgd2", minimum=0)
    cc = number(inputs, "cc", above=0)
    rb = number(inputs, "rb", above=0)
    frequency = vector(inputs, "frequency", above=0)

    # c_drain and c_gate2 are the whole capacitance of each node to AC ground, cgd1 and cgd2
    # included, because the output is shorted and the gate is driven from an ideal source
    if cgd1 > c_drain:
        raise AnalysisError(f"input cgd1 = {cgd1!r} must be at most c_drain = {c_drain!r}")
    if cgd2 > c_gate2:
        raise AnalysisError(f"input cgd2 = {cgd2!r} must be at most c_gate2 = {c_gate2!r}")

    s = 2j * math.pi * frequency
    gate = 1 / rb + s * (cc + c_gate2)
    ratio = s * cc / gate
    drain = gds1 + 1 / (rl + s * l_load) + s * c_drain + ratio * (1 / rb + s * c_gate2)
    gmt = (gm1 - s * cgd1) * (gm2 - s * cgd2) * ratio / drain

    # midband, with RB open and no capacitance at the drain node but CC against M2's gate kept
    load = 1 / (gds1 + 1 / rl)
    coupling = cc / (cc + c_gate2)
    series = cc * c_gate2 / (cc + c_gate2)
    pole = 1 / (2 * math.pi * load * (c_drain + series)) if c_drain + series > 0 else math.inf
    corner = 1 / (2 * math.pi * rb * (cc + c_gate2))

    return Transconductance(
        frequency=tuple(frequency.tolist()),
        gmt=tuple(complex(value) for value in gmt),
        gmt_magnitude=tuple(np.abs(gmt).tolist()),
        gmt_phase_deg=tuple(np.degrees(np.angle(gmt)).tolist()),
        gmt_midband=gm1 * gm2 * load * coupling,
        load=load,
        coupling=coupling,
        load_pole_hz=pole,
        coupling_corner_hz=corner,
    )


def column_loads(inputs):
    """RL and the peaking inductance of each column, from those of the unit column (a = 1)."""
    rl = number(inputs, "rl", above=0)
    l_load = number(inputs, "l_load", minimum=0)
    gds1 = number(inputs, "gds1", minimum=0)
    a = vector(inputs, "a", above=0)

    # equations (9) and (10): RL and its inductance scale with a_k
    scaled = a * rl
    unit = 1 / (gds1 + 1 / rl)
    ratio = 1 / (gds1 + 1 / scaled) / unit

    # M1's gds shunts RL, so the exact ratio needs RL_k = 1 / (1 / (a_k R) - gds1)
    exact = []
    for k, value in enumerate(a.tolist()):
        conductance = 1 / (value * unit) - gds1
        if conductance <= 0:
            raise AnalysisError(f"input a: column {k} (a = {value:g}) needs a load above 1/gds1, "
                                f"which no RL gives with gds1 = {gds1:g} S")
        exact.append(1 / conductance)

    return ColumnLoads(
        a=tuple(a.tolist()),
        rl=tuple(scaled.tolist()),
        l_load=tuple((a * l_load).tolist()),
        gmt_ratio=tuple(ratio.tolist()),
        rl_exact=tuple(exact),
    )
