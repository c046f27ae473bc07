import numpy as np
import pytest
import skrf

from cartis import spice
from cartis.analysis import stability
from cartis.analysis.common import AnalysisError

from conftest import ROOT

# cs_stage.s2p was written by cs_stage.sp, run through spice.run with the kit header
FIXTURE = ROOT / "tests" / "cases" / "stability"
DECK = FIXTURE / "cs_stage.sp"
TOUCHSTONE = FIXTURE / "cs_stage.s2p"

ROWS = """! two points
# GHz S RI R 50
1 0.1 0.2 2.0 0.0 0.05 0.0 0.3 -0.1
2 0.2 0.1 1.5 -1.0 0.05 0.01 0.2 -0.2
"""


def written(tmp_path, text, name="part.s2p"):
    path = tmp_path / name
    path.write_text(text)
    return path


def deck_text():
    title, body = DECK.read_text().split("\n", 1)
    return title + "\n" + spice.header().split("\n", 1)[1] + body


# picks over unequal values

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 0, 2], [1, 2, 0]])
def test_least_k_and_greatest_delta_follow_their_points(order):
    s11 = np.array([0, 0.5, 0.8])[order]
    s12 = np.array([0.5, -0.1j, 0.01])[order]
    s21 = np.array([0.6 + 0.8j, 2j, -1])[order]
    s22 = np.array([0, 0, 0.8])[order]
    frequency = [1e9, 2e9, 3e9]
    result = stability.factors({"frequency": frequency, "s11": s11, "s12": s12, "s21": s21, "s22": s22})
    assert result.k_min == pytest.approx(1.25)
    assert result.k_min_frequency == frequency[order.index(0)]
    assert result.delta_max == pytest.approx(0.65)
    assert result.delta_max_frequency == frequency[order.index(2)]


# input limits

def inputs_at(frequency):
    count = len(frequency)
    return {"frequency": frequency, "s11": [0] * count, "s12": [0.5] * count, "s21": [1] * count, "s22": [0] * count}


def test_frequency_may_start_at_zero_and_step_by_little():
    assert stability.factors(inputs_at([0.0, 1e-3])).k_min == pytest.approx(1.25)
    with pytest.raises(AnalysisError, match="input frequency holds -1e-09 Hz"):
        stability.factors(inputs_at([-1e-9, 1.0]))
    with pytest.raises(AnalysisError, match="input frequency must increase"):
        stability.factors(inputs_at([1.0, 1.0]))


def test_tiny_feedback_is_allowed_and_none_is_refused():
    inputs = inputs_at([1e9])
    inputs["s12"] = [1e-12]
    assert stability.factors(inputs).k_min == pytest.approx((1 + 1e-24) / 2e-12)
    inputs["s12"] = [0.0]
    with pytest.raises(AnalysisError, match="s12 \\* s21 is zero"):
        stability.factors(inputs)


@pytest.mark.parametrize("name", ["frequency", "s11", "s12", "s21", "s22"])
def test_every_input_is_named_when_missing_or_garbled(name):
    inputs = inputs_at([1e9])
    del inputs[name]
    with pytest.raises(AnalysisError, match=f"input {name} is missing"):
        stability.factors(inputs)
    inputs[name] = ["x"]
    with pytest.raises(AnalysisError, match=f"input {name} is not a list of numbers"):
        stability.factors(inputs)


# touchstone reader

def test_reader_takes_rows_in_the_column_order_of_the_format(tmp_path):
    found = stability.touchstone({"path": written(tmp_path, ROWS)})
    assert found["frequency"].tolist() == [1e9, 2e9]
    assert found["s11"].tolist() == [0.1 + 0.2j, 0.2 + 0.1j]
    assert found["s21"].tolist() == [2.0, 1.5 - 1.0j]
    assert found["s12"].tolist() == [0.05, 0.05 + 0.01j]
    assert found["s22"].tolist() == [0.3 - 0.1j, 0.2 - 0.2j]
    assert found["z0"] == 50.0
    assert found["header"] == ["two points"]


@pytest.mark.parametrize("options, row, frequency, s11", [
    ("# MHz S MA R 50", "100 0.5 90 1 0 0.1 0 0.5 -90", 1e8, 0.5j),
    ("# kHz S DB R 50", "100 -6.020599913279624 180 0 0 -20 0 -6 0", 1e5, -0.5),
    ("# Hz S RI R 50", "100 0.5 0 1 0 0.1 0 0.5 0", 100.0, 0.5),
    ("# Hz S RI R 75", "5 0.5 0.25 1 0 0.1 0 0.5 0", 5.0, 0.5 + 0.25j),
])
def test_reader_units_and_formats(tmp_path, options, row, frequency, s11):
    found = stability.touchstone({"path": written(tmp_path, f"{options}\n{row}\n")})
    assert found["frequency"][0] == frequency
    assert found["s11"][0] == pytest.approx(s11, abs=1e-12)


@pytest.mark.parametrize("text, message", [
    ("! only a comment\n", "part.s2p: frequencies must start at 0"),
    ("# Hz S RI R 50\n! nothing else\n", "part.s2p: frequencies must start at 0"),
    ("# Hz S RI R 50\n1 0.1 0 1 0 0.1 0 0.1\n", "part.s2p: scikit-rf could not read it"),
    ("# Hz S RI R 50\n1 0.1 0\n", "part.s2p: 3 numbers for 1 frequencies"),
    ("# Hz S RI R 50\n1 0.1 0 1 0 0.1 0 0.1 0 0.2\n", "part.s2p: scikit-rf could not read it"),
    ("# Hz S RI R 50\n1 0.1 0 1 0 0.1.2 0 0.1 0\n", "part.s2p: scikit-rf could not read it"),
    ("# Hz S RI R 50\n1 0.1 0 1 0 nan 0 0.1 0\n", "part.s2p: a parameter is not a finite number"),
    ("# Hz S RI R fifty\n1 0.1 0 1 0 0.1 0 0.1 0\n", "part.s2p: scikit-rf could not read it"),
    ("# Hz S XY R 50\n1 0.1 0 1 0 0.1 0 0.1 0\n", "part.s2p: scikit-rf could not read it"),
    ("# Hz S RI R 0\n1 0.1 0 1 0 0.1 0 0.1 0\n", "part.s2p: reference impedance"),
    ("# Hz S RI R 50\n-1 0.1 0 1 0 0.1 0 0.1 0\n", "part.s2p: frequencies must start at 0 or above"),
    ("# Hz S RI R 50\n2 0.1 0 1 0 0.1 0 0.1 0\n2 0.1 0 1 0 0.1 0 0.1 0\n", "part.s2p: scikit-rf could not read it"),
    ("# Hz S RI R 50\n1 0.1 0 1 0 0.1 0 0.1 0\n2 0.1 0 1 0 0.1 0 0.1 0\n1.5 0.1 0 1 0 0.1 0 0.1 0\n",
     "part.s2p: 27 numbers for 2 frequencies"),
])
def test_reader_refuses_a_garbled_file_and_names_it(tmp_path, text, message):
    with pytest.raises(AnalysisError, match=message):
        stability.touchstone({"path": written(tmp_path, text)})


@pytest.mark.parametrize("name, message", [
    ("part.s1p", "part.s1p: a 1-port file, and only two-port files are read"),
    ("part.s4p", "part.s4p: a 4-port file"),
    ("part.txt", "part.txt: not a Touchstone file name"),
])
def test_reader_refuses_other_port_counts(tmp_path, name, message):
    with pytest.raises(AnalysisError, match=message):
        stability.touchstone({"path": written(tmp_path, ROWS, name)})


def test_reader_names_a_missing_file(tmp_path):
    with pytest.raises(AnalysisError, match="absent.s2p: no such file"):
        stability.touchstone({"path": tmp_path / "absent.s2p"})


@pytest.mark.parametrize("inputs, message", [
    ({}, "input path is missing"),
    ({"path": 3}, "input path = 3 is not a file name"),
    ({"path": " "}, "input path = ' ' is not a file name"),
    ("part.s2p", "inputs must be a table"),
])
def test_reader_names_a_missing_or_garbled_path(inputs, message):
    with pytest.raises(AnalysisError, match=message):
        stability.touchstone(inputs)


# against scikit-rf and the deck

def test_committed_fixture_agrees_with_scikit_rf():
    found = stability.touchstone({"path": TOUCHSTONE})
    result = stability.factors(found)
    network = skrf.Network(str(TOUCHSTONE))

    assert found["z0"] == 50.0
    assert np.allclose(network.z0, 50.0)
    assert found["frequency"].size == 300
    np.testing.assert_allclose(found["frequency"], network.f, rtol=1e-12)
    for name, (row, column) in {"s11": (0, 0), "s21": (1, 0), "s12": (0, 1), "s22": (1, 1)}.items():
        np.testing.assert_allclose(found[name], network.s[:, row, column], rtol=1e-12, atol=1e-15)

    k = network.stability
    delta = np.abs(np.linalg.det(network.s))
    np.testing.assert_allclose(result.k, k, rtol=1e-6, atol=0)
    np.testing.assert_allclose(result.delta, delta, rtol=1e-6, atol=0)
    assert result.k_min_frequency == network.f[np.argmin(k)]
    assert result.delta_max_frequency == network.f[np.argmax(delta)]


def test_deck_still_writes_the_committed_fixture(tmp_path):
    folder = tmp_path / "run"
    found = spice.run(deck_text(), folder)
    # the stage must be biased, or the fixture would hold a passive network
    assert 0.3 < spice.require(found, ["id_ma"], "cs_stage")["id_ma"] < 1.0

    fresh = stability.factors(stability.touchstone({"path": folder / "cs_stage.s2p"}))
    committed = stability.factors(stability.touchstone({"path": TOUCHSTONE}))
    np.testing.assert_array_equal(fresh.frequency, committed.frequency)
    np.testing.assert_allclose(fresh.k, committed.k, rtol=1e-6, atol=0)
