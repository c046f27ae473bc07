import math

import numpy as np
import pytest

from cartis.analysis import common


def test_number_reads_a_value():
    assert common.number({"r": 50}, "r", above=0) == 50.0


@pytest.mark.parametrize("inputs, message", [
    ({}, "input r is missing"),
    ({"r": "50"}, "input r = '50' is not a number"),
    ({"r": True}, "input r = True is not a number"),
    ({"r": math.nan}, "not a finite number"),
    ({"r": 0.0}, "must be above 0"),
    ({"r": -1e-12}, "must be above 0"),
])
def test_number_refuses(inputs, message):
    with pytest.raises(common.AnalysisError, match=message):
        common.number(inputs, "r", above=0)


def test_number_bounds_are_inclusive_or_exclusive():
    assert common.number({"k": 1.0}, "k", minimum=1.0) == 1.0
    with pytest.raises(common.AnalysisError, match="at least"):
        common.number({"k": 0.999999}, "k", minimum=1.0)
    assert common.number({"k": 2.0}, "k", maximum=2.0) == 2.0
    with pytest.raises(common.AnalysisError, match="at most"):
        common.number({"k": 2.000001}, "k", maximum=2.0)
    with pytest.raises(common.AnalysisError, match="below"):
        common.number({"k": 2.0}, "k", below=2.0)
    with pytest.raises(common.AnalysisError, match="whole number"):
        common.number({"n": 2.5}, "n", integer=True)


def test_not_a_table_fails():
    with pytest.raises(common.AnalysisError, match="table"):
        common.number([1, 2], "r")


def test_vector():
    assert common.vector({"f": [1, 2, 3]}, "f", length=3).tolist() == [1.0, 2.0, 3.0]
    for bad in ([], [[1, 2]], ["a"], [1, math.inf]):
        with pytest.raises(common.AnalysisError, match="input f"):
            common.vector({"f": bad}, "f")
    with pytest.raises(common.AnalysisError, match="not 2"):
        common.vector({"f": [1, 2, 3]}, "f", length=2)


def test_least_and_greatest_in_both_orders():
    where = np.array([1.0, 2.0, 3.0])
    assert common.least(np.array([3.0, 1.0, 2.0]), where) == (1.0, 2.0)
    assert common.least(np.array([1.0, 3.0, 2.0]), where) == (1.0, 1.0)
    assert common.least(np.array([2.0, 3.0, 1.0]), where) == (1.0, 3.0)
    assert common.greatest(np.array([3.0, 1.0, 2.0]), where) == (3.0, 1.0)
    assert common.greatest(np.array([1.0, 2.0, 3.0]), where) == (3.0, 3.0)


def test_vector_lower_bound_is_exclusive():
    assert common.vector({"f": [1e-9, 2.0]}, "f", above=0).tolist() == [1e-9, 2.0]
    with pytest.raises(common.AnalysisError, match="input f must hold only values above 0"):
        common.vector({"f": [2.0, 0.0]}, "f", above=0)
