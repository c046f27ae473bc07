import pytest

from cartis.analysis import taper
from cartis.analysis.common import AnalysisError


@pytest.mark.parametrize("columns", [2, 3, 4, 6, 9])
@pytest.mark.parametrize("s", [1.2, 2.0, 3.0, 4.5])
def test_rules_hold_for_any_shape(columns, s):
    result = taper.coefficients({"columns": columns, "s": s})
    assert len(result.a) == len(result.b) == columns
    assert result.a[0] == result.b[0] == 1
    assert sum(result.a) == pytest.approx(s)
    for k in range(columns - 1):
        assert result.a[k] * result.b[k] == pytest.approx(1)
    assert result.a[-1] * result.b[-1] == pytest.approx(s)

    # every section holds the same voltage, so no wave goes back
    for k in range(columns):
        assert sum(result.a[k:]) * result.b[k] == pytest.approx(s)


def test_printed_a2_only_for_table1():
    assert taper.coefficients({"columns": 3, "s": 3}).printed_a2 == 1.49
    for inputs in ({"columns": 3, "s": 2}, {"columns": 4, "s": 3}, {"columns": 2, "s": 3}):
        result = taper.coefficients(inputs)
        assert result.printed_a2 is None and result.printed_a2_difference is None


def test_limits():
    assert taper.coefficients({"columns": 2, "s": 3}).a == (1.0, 2.0)
    with pytest.raises(AnalysisError, match="input columns = 1.0 must be at least 2"):
        taper.coefficients({"columns": 1, "s": 3})
    with pytest.raises(AnalysisError, match="input columns = 2.5 must be a whole number"):
        taper.coefficients({"columns": 2.5, "s": 3})
    assert taper.coefficients({"columns": 3, "s": 1.000001}).a[-1] > 0
    with pytest.raises(AnalysisError, match="input s = 1.0 must be above 1"):
        taper.coefficients({"columns": 3, "s": 1})


@pytest.mark.parametrize("name", ["columns", "s"])
def test_missing_and_garbled(name):
    inputs = {"columns": 3, "s": 3}
    with pytest.raises(AnalysisError, match=f"input {name} is missing"):
        taper.coefficients({key: value for key, value in inputs.items() if key != name})
    with pytest.raises(AnalysisError, match=f"input {name} = 'three' is not a number"):
        taper.coefficients(dict(inputs, **{name: "three"}))
