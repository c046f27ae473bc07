import pytest

from cartis.analysis import gain
from cartis.analysis.common import AnalysisError

LINE = {"s": 3, "gm": 15e-3, "r_load": 50.0}
MATRIX = {"s": 3, "gm1": 15.4e-3, "gm2": 15.1e-3, "r_load1": 32.0, "r_load2": 50.0}


def test_matrix_is_the_product_of_two_lines():
    first = gain.line_gain({"s": 3, "gm": MATRIX["gm1"], "r_load": MATRIX["r_load1"]})
    second = gain.line_gain({"s": 3, "gm": MATRIX["gm2"], "r_load": MATRIX["r_load2"]})
    result = gain.matrix_gain(MATRIX)
    assert result.a_v == pytest.approx(first.a_v * second.a_v)
    assert result.a_v_db == pytest.approx(first.a_v_db + second.a_v_db)


@pytest.mark.parametrize("function, inputs", [(gain.line_gain, LINE), (gain.matrix_gain, MATRIX)])
def test_sum_of_ratios_limit(function, inputs):
    assert function(dict(inputs, s=1)).a_v > 0
    with pytest.raises(AnalysisError, match="input s = 0.999999 must be at least 1"):
        function(dict(inputs, s=0.999999))


@pytest.mark.parametrize("function, inputs, name", [(gain.line_gain, LINE, name) for name in LINE if name != "s"]
                         + [(gain.matrix_gain, MATRIX, name) for name in MATRIX if name != "s"])
def test_positive_limits(function, inputs, name):
    assert function(dict(inputs, **{name: 1e-15})).a_v > 0
    with pytest.raises(AnalysisError, match=f"input {name} = 0.0 must be above 0"):
        function(dict(inputs, **{name: 0.0}))


@pytest.mark.parametrize("function, inputs, name", [(gain.line_gain, LINE, name) for name in LINE]
                         + [(gain.matrix_gain, MATRIX, name) for name in MATRIX])
def test_missing_and_garbled(function, inputs, name):
    with pytest.raises(AnalysisError, match=f"input {name} is missing"):
        function({key: value for key, value in inputs.items() if key != name})
    with pytest.raises(AnalysisError, match=f"input {name} = '50 ohm' is not a number"):
        function(dict(inputs, **{name: "50 ohm"}))
