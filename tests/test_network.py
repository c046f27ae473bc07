import numpy as np
import pytest
import skrf

from cartis.analysis import network
from cartis.analysis.common import AnalysisError
from cartis.analysis.network import Branch, CommonSource, Device, Pi, Shunt

BAND = skrf.Frequency(1, 8, 8, "GHz")
KELVIN = 300.0


def s_and_nf(elements, ports=("a", "b")):
    built = network.circuit(elements, list(ports), BAND)
    return built.s_external, network.noise_figure(built)


def test_series_resistor_between_ports_against_hand():
    # S21 = 2 Z0 / (R + 2 Z0) = 100 / 150; F of a passive part at 290 K is its available loss, 2
    s, nf = s_and_nf([Branch("r", ("a", "b"), r=50.0, temperature=290.0)])
    assert abs(s[0, 1, 0]) == pytest.approx(2 / 3, rel=1e-12)
    assert nf == pytest.approx(10 * np.log10(2.0), rel=1e-9)


@pytest.mark.parametrize("kelvin", [233.15, 358.15])
def test_hot_or_cold_attenuator_against_a_290_k_source(kelvin):
    # F = 1 + (L - 1) T / 290 with L = 2 for the series 50 ohm
    _, nf = s_and_nf([Branch("r", ("a", "b"), r=50.0, temperature=kelvin)])
    assert nf == pytest.approx(10 * np.log10(1 + kelvin / 290), rel=1e-9)


def test_pi_equals_its_parts():
    pi = [Pi("p", ("a", "b"), r=3.0, l=1e-9, ca=50e-15, cb=80e-15, temperature=KELVIN),
          Branch("load", ("b", "0"), r=30.0, temperature=KELVIN)]
    parts = [Branch("s", ("a", "b"), r=3.0, l=1e-9, temperature=KELVIN), Shunt("ca", ("a",), 50e-15),
             Branch("cb", ("b", "0"), c=80e-15), Branch("load", ("b", "0"), r=30.0, temperature=KELVIN)]
    first, second = s_and_nf(pi), s_and_nf(parts)
    np.testing.assert_allclose(first[0], second[0], rtol=1e-10, atol=1e-12)
    np.testing.assert_allclose(first[1], second[1], rtol=1e-10)


def test_common_source_equals_the_three_terminal_device():
    gm, gds, sid = 0.05, 0.004, 4 * 1.380649e-23 * KELVIN * 0.05
    cgg, cgd, cdg, cdd = 300e-15, 80e-15, 120e-15, 150e-15
    common = [CommonSource("m", ("g", "d"), gm=gm, gds=gds, cgg=cgg, cgd=cgd, cdg=cdg, cdd=cdd, rg=5.0, sid=sid,
                           temperature=KELVIN), Branch("rs", ("g", "0"), r=200.0, temperature=KELVIN)]
    charges = (cgg, cgd, cgg - cgd, cdg, cdd, cdd - cdg, cgg - cdg, cdd - cgd, cgg + cdd - cgd - cdg)
    device = [Device("m", ("gi", "d", "0"), gm=gm, gmb=0.0, capacitances=charges),
              Branch("rg", ("g", "gi"), r=5.0, temperature=KELVIN),
              Branch("gds", ("d", "0"), g=gds, current_noise=sid), Branch("rs", ("g", "0"), r=200.0, temperature=KELVIN)]
    first, second = s_and_nf(common, ("g", "d")), s_and_nf(device, ("g", "d"))
    np.testing.assert_allclose(first[0], second[0], rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(first[1], second[1], rtol=1e-9)


def test_ideal_transconductor_against_hand():
    # gm into a 50 ohm port, gate on a 50 ohm shunt: S21 = -gm Z0 = -1, and the shunt doubles the source noise
    s, nf = s_and_nf([Device("m", ("g", "d", "0"), gm=0.02, gmb=0.0, capacitances=(0.0,) * 9),
                      Branch("rin", ("g", "0"), r=50.0, temperature=290.0)], ("g", "d"))
    assert s[0, 1, 0] == pytest.approx(-1.0, abs=1e-12)
    assert nf == pytest.approx(10 * np.log10(2.0), rel=1e-9)


@pytest.mark.parametrize("ports", [("a", "b"), ("b", "a")])
def test_ports_keep_their_order(ports):
    # a divider whose far side is loaded: the ports' reflections differ, so a swap would show
    s, _ = s_and_nf([Branch("r", ("a", "b"), r=50.0), Branch("load", ("b", "0"), r=25.0)], ports)
    # into a: 50 + 25 || 50 = 66.7 ohm, gamma 1/7; into b: 25 || 100 = 20 ohm, gamma -3/7
    at_a, at_b = (0, 1) if ports == ("a", "b") else (1, 0)
    assert s[0, at_a, at_a] == pytest.approx(1 / 7, rel=1e-9)
    assert s[0, at_b, at_b] == pytest.approx(-3 / 7, rel=1e-9)


@pytest.mark.parametrize("elements, ports, message", [
    ([Branch("r", ("a", "b"), r=1.0), Branch("r", ("b", "0"), r=1.0)], ["a"], "two elements are named r"),
    ([Branch("r", ("a", "b"), r=1.0)], ["a", "c"], "port 2 sits on node c"),
    ([Branch("r", ("a", "b"), r=1.0), Branch("s", ("b", "c"), r=1.0)], ["a", "b"], "node c reaches only one element"),
    (["wire"], ["a"], "of no kind the circuit knows"),
])
def test_refused_circuits(elements, ports, message):
    with pytest.raises(AnalysisError, match=message):
        network.circuit(elements, ports, BAND)
