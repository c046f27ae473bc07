"""Noise figure of the tapered matrix DA.

A Low-Power Tapered Matrix Distributed Amplifier for Ultra-Wideband Applications, section 3-2,
equations (15) to (27), with the share of the gate line's RL termination of section 3-4.

Every share is the output noise of one group of sources over the output noise of the source. The
source is held at 290 K, as the noise figure is defined, while the circuit's resistors and devices
are at the corner's temperature, so every share scales with temperature / 290 K.
"""

import math
from dataclasses import dataclass

import numpy as np

from cartis.analysis import termination as rl_network
from cartis.analysis.common import AnalysisError, greatest, number, vector

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0

# a grid whose steps differ by more than this, relative to its first step, is not linear
SPACING = 1e-6


@dataclass(frozen=True)
class DeviceNoise:
    gate_current: float
    drain_current: float


@dataclass(frozen=True)
class PowerGain:
    ratio_sum: float
    g1: float
    g2: float
    gt: float
    gt_db: float


@dataclass(frozen=True)
class TerminationShare:
    resistance: float
    reactance: float
    reflection: float
    share: float


@dataclass(frozen=True)
class NoiseFigure:
    frequency: float
    termination: float
    tier1_gate: float
    tier1_channel: float
    central_termination: float
    tier2_gate: float
    tier2_channel: float
    factor: float
    nf_db: float


@dataclass(frozen=True)
class AverageNoiseFigure:
    nf_avg_db: float
    nf_db: list
    points: int


@dataclass(frozen=True)
class GreatestNoiseFigure:
    nf_max_db: float
    frequency: float


def device_noise(inputs):
    """Gate and drain noise current densities of one device, equations (15) and (16), in A^2/Hz."""
    temperature = number(inputs, "temperature", above=0)
    frequency = number(inputs, "frequency", minimum=0)
    gamma = number(inputs, "gamma", minimum=0)
    delta = number(inputs, "delta", minimum=0)
    gm = number(inputs, "gm", above=0)
    cgs = number(inputs, "cgs", minimum=0)

    omega = 2 * math.pi * frequency
    thermal = 4 * BOLTZMANN * temperature
    return DeviceNoise(gate_current=thermal * delta * (omega * cgs) ** 2 / gm,
                       drain_current=thermal * gamma * gm)


def power_gain(inputs):
    """Available power gains of the two tiers and of the amplifier, equations (24) to (26)."""
    ratios = _ratios(inputs)
    gm_tier1 = number(inputs, "gm_tier1", above=0)
    gm_tier2 = number(inputs, "gm_tier2", above=0)
    z_gate = number(inputs, "z_gate", above=0)
    z_central = number(inputs, "z_central", above=0)
    z_output = number(inputs, "z_output", above=0)

    ratio_sum = float(np.sum(ratios))
    g1 = ratio_sum ** 2 * gm_tier1 ** 2 * z_gate * z_central
    g2 = ratio_sum ** 2 * gm_tier2 ** 2 * z_central * z_output
    return PowerGain(ratio_sum=ratio_sum, g1=g1, g2=g2, gt=g1 * g2, gt_db=10 * math.log10(g1 * g2))


def termination_share(inputs):
    """Share of the gate line's RL termination in the noise factor at one frequency."""
    line = _gate_line(inputs)
    frequency = _frequency(inputs, line)
    return _termination(line, frequency)


def noise_figure(inputs):
    """Noise factor, its shares and the noise figure in dB at one frequency."""
    values = _read(inputs)
    frequency = _frequency(inputs, values)
    return _noise_figure(values, frequency)


def average_noise_figure(inputs):
    """Mean of the noise figure in dB over a linear frequency grid, as the rf bench takes it."""
    values = _read(inputs)
    frequencies = _grid(inputs, values)
    nf_db = [_noise_figure(values, frequency).nf_db for frequency in frequencies]
    return AverageNoiseFigure(nf_avg_db=float(np.mean(nf_db)), nf_db=nf_db, points=len(nf_db))


def greatest_noise_figure(inputs):
    """Greatest noise figure in dB over a frequency grid and the frequency where it occurs."""
    values = _read(inputs)
    frequencies = _grid(inputs, values, linear=False)
    nf_db = np.array([_noise_figure(values, frequency).nf_db for frequency in frequencies])
    nf_max_db, where = greatest(nf_db, frequencies)
    return GreatestNoiseFigure(nf_max_db=nf_max_db, frequency=where)


# input reading

def _ratios(inputs, length=None):
    ratios = vector(inputs, "current_ratios", length=length)
    if np.any(ratios <= 0):
        raise AnalysisError("input current_ratios must hold only positive values")
    return ratios


def _gate_line(inputs):
    sections = int(number(inputs, "sections", minimum=1, integer=True))
    ratios = _ratios(inputs, length=sections)
    r1, r2, l1, c_block = rl_network.parts(inputs)
    return {
        "sections": sections,
        "ratios": ratios,
        "z_source": number(inputs, "z_source", above=0),
        "z_gate": number(inputs, "z_gate", above=0),
        "gate_cutoff": number(inputs, "gate_cutoff", above=0),
        "r1": r1,
        "l1": l1,
        "r2": r2,
        "c_block": c_block,
    }


def _read(inputs):
    values = _gate_line(inputs)
    values.update({
        "temperature": number(inputs, "temperature", above=0),
        "gamma": number(inputs, "gamma", minimum=0),
        "delta": number(inputs, "delta", minimum=0),
        "gm_m1": number(inputs, "gm_m1", above=0),
        "cgs_m1": number(inputs, "cgs_m1", minimum=0),
        "gm_tier1": number(inputs, "gm_tier1", above=0),
        "gm_tier2": number(inputs, "gm_tier2", above=0),
        "cgs_tier2": number(inputs, "cgs_tier2", minimum=0),
        "z_central": number(inputs, "z_central", above=0),
    })
    return values


def _frequency(inputs, values):
    return number(inputs, "frequency", above=0, below=values["gate_cutoff"])


def _grid(inputs, values, linear=True):
    frequencies = vector(inputs, "frequencies")
    if frequencies.size < 2:
        raise AnalysisError("input frequencies must hold at least 2 points")
    if np.any(frequencies <= 0) or np.any(frequencies >= values["gate_cutoff"]):
        raise AnalysisError("input frequencies must lie above 0 and below gate_cutoff")
    if linear:
        steps = np.diff(frequencies)
        if steps[0] == 0 or np.any(np.abs(steps - steps[0]) > SPACING * abs(steps[0])):
            raise AnalysisError("input frequencies is not a linear grid (evenly spaced points)")
    return frequencies


# gate line

def _transfer(line, frequency):
    """Tier-1 output current for a unit current into each gate-line node.

    Node 0 is the input, nodes 1 to N the taps and node N + 1 the termination. The line is
    solved as the LC ladder it is, with half sections at both ends, because the image impedance
    falls off towards the cutoff and the ideal line of the paper overstates the noise at 8 GHz.
    """
    omega = 2 * math.pi * frequency
    sections = line["sections"]
    inductance = line["z_gate"] / (math.pi * line["gate_cutoff"])
    capacitance = 1 / (math.pi * line["gate_cutoff"] * line["z_gate"])

    nodes = sections + 2
    admittance = np.zeros((nodes, nodes), dtype=complex)

    def branch(first, second, value):
        admittance[first, first] += value
        if second is not None:
            admittance[second, second] += value
            admittance[first, second] -= value
            admittance[second, first] -= value

    branch(0, None, 1 / line["z_source"])
    branch(0, 1, 1 / (0.5j * omega * inductance))
    for tap in range(1, sections):
        branch(tap, tap + 1, 1 / (1j * omega * inductance))
    branch(sections, sections + 1, 1 / (0.5j * omega * inductance))
    for tap in range(1, sections + 1):
        branch(tap, None, 1j * omega * capacitance)
    resistance, rl_reactance, block_reactance = rl_network.network(
        line["r1"], line["r2"], line["l1"], line["c_block"], frequency)
    impedance = complex(resistance, rl_reactance + block_reactance)
    branch(sections + 1, None, 1 / impedance)

    # the central line is taken as phase-matched, so tap k reaches its forward end k sections early
    phase = 2 * math.asin(frequency / line["gate_cutoff"])
    weights = np.zeros(nodes, dtype=complex)
    weights[1:sections + 1] = line["ratios"] * np.exp(1j * phase * np.arange(sections))
    return np.linalg.solve(admittance, weights), impedance


def _termination(line, frequency):
    transfer, impedance = _transfer(line, frequency)
    source = abs(transfer[0]) ** 2 / line["z_source"]
    share = abs(transfer[-1]) ** 2 * (1 / impedance).real / source
    reflection = abs((impedance - line["z_gate"]) / (impedance + line["z_gate"]))
    return TerminationShare(resistance=impedance.real, reactance=impedance.imag, reflection=reflection,
                            share=share)


# shares

def _noise_figure(values, frequency):
    transfer, impedance = _transfer(values, frequency)
    omega = 2 * math.pi * frequency
    sections = values["sections"]
    ratios = values["ratios"]
    ratio_sum = float(np.sum(ratios))
    gm_m1 = values["gm_m1"]
    gm_tier2 = values["gm_tier2"]
    z_central = values["z_central"]
    gamma = values["gamma"]
    delta = values["delta"]

    # source noise as tier-1 output current, over 4kT and the band
    source = abs(transfer[0]) ** 2 / values["z_source"]
    central = values["gm_tier1"] ** 2 * source

    termination = abs(transfer[-1]) ** 2 * (1 / impedance).real / source
    taps = float(np.sum(np.abs(transfer[1:sections + 1]) ** 2))
    tier1_gate = taps * delta * (omega * values["cgs_m1"]) ** 2 / gm_m1 / source
    tier1_channel = gamma * float(np.sum(ratios ** 2)) / gm_m1 / source
    central_termination = 1 / z_central / central
    tier2_gate = delta * ratio_sum * (omega * values["cgs_tier2"]) ** 2 / gm_tier2 / central
    tier2_channel = gamma / (ratio_sum * gm_tier2 * z_central ** 2) / central

    # the circuit at the corner's temperature against a source at 290 K
    scale = values["temperature"] / REFERENCE_TEMPERATURE
    termination *= scale
    tier1_gate *= scale
    tier1_channel *= scale
    central_termination *= scale
    tier2_gate *= scale
    tier2_channel *= scale

    factor = 1 + termination + tier1_gate + tier1_channel + central_termination + tier2_gate + tier2_channel
    return NoiseFigure(frequency=frequency, termination=termination, tier1_gate=tier1_gate,
                       tier1_channel=tier1_channel, central_termination=central_termination,
                       tier2_gate=tier2_gate, tier2_channel=tier2_channel, factor=factor,
                       nf_db=10 * math.log10(factor))
