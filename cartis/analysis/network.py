"""Lumped elements as scikit-rf networks, joined by node name into one circuit with its noise."""

from collections import defaultdict
from dataclasses import dataclass

import numpy as np
import skrf
from skrf.circuit import Circuit
from skrf.network import a2s, y2s

from cartis.analysis.common import AnalysisError

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
GROUND = "0"
Z0 = 50.0


@dataclass(frozen=True)
class Branch:
    """A two-terminal element: r, l and c in series, g and cp across them, and its noise.

    c = 0 leaves the series capacitor out (a short), and g = cp = 0 leaves the shunt part out. The
    noise is a current across the element (A^2/Hz) or the thermal noise of r and g at temperature."""
    name: str
    nodes: tuple
    r: float = 0.0
    l: float = 0.0
    c: float = 0.0
    g: float = 0.0
    cp: float = 0.0
    temperature: float | None = None
    current_noise: float = 0.0


@dataclass(frozen=True)
class Device:
    """A transistor as a noiseless three-terminal admittance (gate, drain, source) with bulk at ground.

    capacitances holds C_ij = -dQi/dVj off the diagonal and C_ii = dQi/dVi on it, in the order
    gate, drain, source. gds is not here: it goes in a Branch of its own, which carries the
    channel noise."""
    name: str
    nodes: tuple
    gm: float
    gmb: float
    capacitances: tuple


@dataclass(frozen=True)
class Shunt:
    """A noiseless capacitance from a node to ground, a one-port of its own."""
    name: str
    nodes: tuple
    c: float


@dataclass(frozen=True)
class Pi:
    """A series r and l between two nodes, with a noiseless capacitance to ground at each end."""
    name: str
    nodes: tuple
    r: float
    l: float
    ca: float
    cb: float
    temperature: float | None = None


@dataclass(frozen=True)
class CommonSource:
    """A transistor whose source and bulk sit at ground, as a two-port from its gate to its drain.

    rg is in series with the gate, and sid is the drain's noise current (A^2/Hz)."""
    name: str
    nodes: tuple
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdg: float
    cdd: float
    rg: float
    sid: float
    temperature: float


def impedance(branch, omega):
    z = np.full(omega.shape, complex(branch.r)) + 1j * omega * branch.l
    if branch.c:
        z = z + 1 / (1j * omega * branch.c)
    if not (branch.g or branch.cp):
        return z
    y = branch.g + 1j * omega * branch.cp
    if not (branch.r or branch.l or branch.c):
        return 1 / y
    return 1 / (1 / z + y)


def series_network(branch, frequency):
    """The element between two ports of a common ground, with its chain noise matrix."""
    omega = 2 * np.pi * frequency.f
    z = impedance(branch, omega)
    if np.any(~np.isfinite(z)):
        raise AnalysisError(f"element {branch.name} has no finite impedance")
    s = np.empty((omega.size, 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = z / (z + 2 * Z0)
    s[:, 0, 1] = s[:, 1, 0] = 2 * Z0 / (z + 2 * Z0)
    network = skrf.Network(frequency=frequency, s=s, z0=Z0, name=branch.name)

    # a series element's chain noise is one voltage source: v^2 = 4kT Re(z) + i^2 |z|^2
    voltage = np.abs(z) ** 2 * branch.current_noise
    if branch.temperature is not None:
        voltage = voltage + 4 * BOLTZMANN * branch.temperature * z.real
    noise = np.zeros((omega.size, 2, 2), dtype=complex)
    noise[:, 0, 0] = voltage
    network.noise = noise
    network.noise_freq = frequency
    return network


def shunt_network(shunt, frequency):
    y = 2j * np.pi * frequency.f * shunt.c
    s = ((1 - Z0 * y) / (1 + Z0 * y)).reshape(-1, 1, 1)
    return skrf.Network(frequency=frequency, s=s, z0=Z0, name=shunt.name)


def chain_network(name, frequency, chain, noise):
    network = skrf.Network(frequency=frequency, s=a2s(chain, Z0), z0=Z0, name=name)
    network.noise = noise
    network.noise_freq = frequency
    return network


def pi_network(pi, frequency):
    omega = 2 * np.pi * frequency.f
    z = pi.r + 1j * omega * pi.l
    ya, yb = 1j * omega * pi.ca, 1j * omega * pi.cb
    chain = np.empty((omega.size, 2, 2), dtype=complex)
    chain[:, 0, 0] = 1 + z * yb
    chain[:, 0, 1] = z
    chain[:, 1, 0] = ya + yb + ya * z * yb
    chain[:, 1, 1] = 1 + ya * z

    # the series voltage noise seen through the input capacitance: T = [[1, 0], [ya, 1]]
    voltage = 4 * BOLTZMANN * pi.temperature * pi.r if pi.temperature is not None else 0.0
    noise = np.zeros((omega.size, 2, 2), dtype=complex)
    noise[:, 0, 0] = voltage
    noise[:, 0, 1] = voltage * np.conj(ya)
    noise[:, 1, 0] = voltage * ya
    noise[:, 1, 1] = voltage * np.abs(ya) ** 2
    return chain_network(pi.name, frequency, chain, noise)


def common_source_network(device, frequency):
    omega = 2 * np.pi * frequency.f
    y11 = 1j * omega * device.cgg
    y12 = -1j * omega * device.cgd
    y21 = device.gm - 1j * omega * device.cdg
    y22 = device.gds + 1j * omega * device.cdd
    inner = np.empty((omega.size, 2, 2), dtype=complex)
    inner[:, 0, 0] = -y22 / y21
    inner[:, 0, 1] = -1 / y21
    inner[:, 1, 0] = -(y11 * y22 - y12 * y21) / y21
    inner[:, 1, 1] = -y11 / y21

    # the drain noise current referred to the input: C = sid [A12, A22] [A12, A22]^H
    column = inner[:, :, 1]
    noise = device.sid * column[:, :, None] * np.conj(column[:, None, :])

    # the gate resistance in front, with its thermal noise
    gate = np.zeros((omega.size, 2, 2), dtype=complex)
    gate[:, 0, 0] = gate[:, 1, 1] = 1
    gate[:, 0, 1] = device.rg
    chain = gate @ inner
    noise = gate @ noise @ np.conj(gate).swapaxes(1, 2)
    noise[:, 0, 0] += 4 * BOLTZMANN * device.temperature * device.rg
    return chain_network(device.name, frequency, chain, noise)


def device_network(device, frequency):
    omega = 2 * np.pi * frequency.f
    gm, gmb = device.gm, device.gmb
    conductance = np.array([[0.0, 0.0, 0.0],
                            [gm, 0.0, -(gm + gmb)],
                            [-gm, 0.0, gm + gmb]])
    c = np.array(device.capacitances, dtype=float).reshape(3, 3)
    charge = np.where(np.eye(3, dtype=bool), c, -c)
    y = conductance[None, :, :] + 1j * omega[:, None, None] * charge[None, :, :]
    return skrf.Network(frequency=frequency, s=y2s(y, Z0), z0=Z0, name=device.name)


BUILDERS = {Branch: series_network, Shunt: shunt_network, Pi: pi_network, CommonSource: common_source_network,
            Device: device_network}


def circuit(elements, ports, frequency):
    """Join the elements at their node names; ports name the nodes of the circuit's ports, in order."""
    nodes = defaultdict(list)
    names = set()
    for element in elements:
        builder = BUILDERS.get(type(element))
        if builder is None:
            raise AnalysisError(f"element {element!r} is of no kind the circuit knows")
        if element.name in names:
            raise AnalysisError(f"two elements are named {element.name}")
        names.add(element.name)
        network = builder(element, frequency)
        for index, node in enumerate(element.nodes):
            nodes[node].append((network, index))

    for index, node in enumerate(ports):
        if node not in nodes:
            raise AnalysisError(f"port {index + 1} sits on node {node}, which no element reaches")
        nodes[node].insert(0, (Circuit.Port(frequency, f"port_{node}", z0=Z0), 0))

    if GROUND in nodes:
        nodes[GROUND].insert(0, (Circuit.Ground(frequency, "ground", z0=Z0), 0))
    lonely = [node for node, members in nodes.items() if len(members) < 2]
    if lonely:
        raise AnalysisError(f"node {lonely[0]} reaches only one element")

    # scikit-rf numbers the ports in the order it meets them, so the port nodes come first
    order = list(ports) + [node for node in nodes if node not in ports]
    return Circuit([nodes[node] for node in order])


def noise_figure(built, source_port=0, output_port=1):
    """Noise figure (dB) against a source at 290 K, from the circuit's output noise wave."""
    s21 = built.s_external[:, output_port, source_port]
    output = built.cs_external[:, output_port, output_port].real
    factor = 1 + output / (BOLTZMANN * REFERENCE_TEMPERATURE * np.abs(s21) ** 2)
    return 10 * np.log10(factor)
