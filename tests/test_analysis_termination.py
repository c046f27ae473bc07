import numpy as np
import pytest

from cartis import spice
from cartis.analysis import termination
from cartis.analysis.common import AnalysisError
from cartis.inductor import spiral

from conftest import ROOT

DECK = ROOT / "tests" / "cases" / "termination" / "rl_termination.sp"
PAPER = {"r1": 250.0, "r2": 88.0, "l1": 0.37e-9, "c_block": 20e-12}


def test_real_part_moves_from_r2_to_r1_plus_r2():
    low = termination.network(250.0, 88.0, 0.37e-9, 1.0, 1e3)
    high = termination.network(250.0, 88.0, 0.37e-9, 1.0, 1e15)
    assert low[0] == pytest.approx(88.0, abs=1e-6)
    assert high[0] == pytest.approx(338.0, rel=1e-6)


@pytest.mark.parametrize("frequencies, where", [([1e9, 4e9, 8e9], 8e9), ([8e9, 4e9, 1e9], 8e9),
                                                ([4e9, 1e8, 8e9], 1e8), ([1e8, 4e9, 8e9], 1e8)])
def test_worst_reflection_in_any_order(frequencies, where):
    result = termination.worst_reflection(dict(PAPER, frequencies=frequencies))
    single = termination.reflection(dict(PAPER, frequency=where))
    assert result.frequency == where
    assert result.gamma_magnitude == pytest.approx(single.gamma_magnitude, rel=1e-12)


@pytest.mark.parametrize("name, good, bad, message", [
    ("r1", 1e-9, 0.0, "must be above 0"),
    ("l1", 1e-18, 0.0, "must be above 0"),
    ("r2", 0.0, -1e-9, "must be at least 0"),
    ("c_block", 20e-12, 19.999e-12, "must be at least 2e-11"),
    ("frequency", 1e-3, 0.0, "must be above 0"),
])
def test_limits(name, good, bad, message):
    inputs = dict(PAPER, frequency=1e9)
    assert termination.impedance(dict(inputs, **{name: good})).resistance >= 0
    with pytest.raises(AnalysisError, match=f"input {name} = {bad!r} {message}"):
        termination.impedance(dict(inputs, **{name: bad}))


@pytest.mark.parametrize("name", ["r1", "r2", "l1", "c_block", "frequency"])
def test_missing_and_garbled(name):
    inputs = dict(PAPER, frequency=1e9)
    with pytest.raises(AnalysisError, match=f"input {name} is missing"):
        termination.impedance({key: value for key, value in inputs.items() if key != name})
    with pytest.raises(AnalysisError, match=f"input {name} = '1 n' is not a number"):
        termination.impedance(dict(inputs, **{name: "1 n"}))


def test_grid_must_be_positive_and_numeric():
    with pytest.raises(AnalysisError, match="input frequencies holds a value that is not above 0"):
        termination.worst_reflection(dict(PAPER, frequencies=[1e9, 0.0]))
    with pytest.raises(AnalysisError, match="input frequencies is not a list of numbers"):
        termination.worst_reflection(dict(PAPER, frequencies=["1 GHz"]))


def test_agrees_with_ac_of_kit_parts(tmp_path):
    title, body = DECK.read_text().split("\n", 1)
    header = spice.header(includes=[ROOT / "models" / "inductor2.lib"]).split("\n", 1)[1]
    found = spice.run(title + "\n" + header + body, tmp_path / "run")
    parts = spice.require(found, ["r1", "r2", "c_block"], "rl_termination")
    inductor = spiral(8.0, 2.1, 134.0, 1)

    # the spiral's own series resistance and the rppd bodies' capacitance are not in equation (37),
    # and together they move the impedance by under 1%
    for label, frequency in (("1g", 1e9), ("4g", 4e9), ("8g", 8e9)):
        z = termination.impedance(dict(parts, l1=inductor.inductance, frequency=frequency))
        simulated = complex(found[f"r_{label}"], found[f"x_{label}"])
        assert abs(complex(z.resistance, z.reactance) - simulated) < 0.02 * abs(simulated), label
        assert z.reactance == pytest.approx(simulated.imag, abs=1.0), label
