import math

import numpy as np
import pytest

from cartis.analysis import linearity
from cartis.analysis.common import AnalysisError

CASCADE = {"s": 3, "g1_m1": 0.04, "g2_m1": 0.05, "g3_m1": -0.2, "g1_m3": 0.02, "g2_m3": 0.03, "g3_m3": -0.1,
           "rl": 88.0, "rf": 225.0, "r6": 32.0}


def test_cascade_matches_a_polynomial_composed_numerically():
    # the output current of the chain, composed and expanded by numpy, against the closed form
    k = CASCADE["s"] * CASCADE["r6"] * CASCADE["rl"] / (CASCADE["rl"] + CASCADE["rf"])
    first = np.polynomial.Polynomial([0, CASCADE["g1_m1"], CASCADE["g2_m1"], CASCADE["g3_m1"]]) * k
    second = np.polynomial.Polynomial([0, CASCADE["g1_m3"], CASCADE["g2_m3"], CASCADE["g3_m3"]])
    composed = CASCADE["s"] * second(first)
    result = linearity.coefficients(CASCADE)
    assert composed.coef[1:4] == pytest.approx([result.alpha1, result.alpha2, result.alpha3], rel=1e-12)


def test_intercept_meets_the_extrapolated_tones():
    # at the intercept amplitude the fundamental and the third-order product are equal in size
    result = linearity.iip3(CASCADE)
    amplitude = result.amplitude
    assert abs(result.alpha1) * amplitude == pytest.approx(0.75 * abs(result.alpha3) * amplitude ** 3, rel=1e-12)
    assert result.iip3_dbm == pytest.approx(10 * math.log10(amplitude ** 2 / 100 / 1e-3), rel=1e-12)


def test_taylor_recovers_a_cubic_exactly():
    vgs = np.linspace(0.45, 0.55, 11)
    current = 1e-3 + 2e-2 * (vgs - 0.5) + 3e-2 * (vgs - 0.5) ** 2 - 4e-2 * (vgs - 0.5) ** 3
    result = linearity.taylor({"vgs": vgs.tolist(), "id": current.tolist(), "bias": 0.5})
    assert (result.g1, result.g2, result.g3) == pytest.approx((2e-2, 3e-2, -4e-2), rel=1e-9)


@pytest.mark.parametrize("name, good, bad, message", [
    ("s", 1e-9, 0.0, "must be above 0"),
    ("g1_m1", 1e-9, 0.0, "must be above 0"),
    ("g1_m3", 1e-9, 0.0, "must be above 0"),
    ("rl", 1e-9, 0.0, "must be above 0"),
    ("rf", 0.0, -1e-9, "must be at least 0"),
    ("r6", 1e-9, 0.0, "must be above 0"),
])
def test_limits(name, good, bad, message):
    assert linearity.coefficients(dict(CASCADE, **{name: good})).alpha1 > 0
    with pytest.raises(AnalysisError, match=f"input {name} = {bad!r} {message}"):
        linearity.coefficients(dict(CASCADE, **{name: bad}))


def test_third_order_term_just_off_zero():
    quiet = dict(CASCADE, g2_m1=0.0, g2_m3=0.0, g3_m3=0.0)
    assert linearity.iip3(dict(quiet, g3_m1=-1e-12)).amplitude > 0
    with pytest.raises(AnalysisError, match="alpha3 is zero"):
        linearity.iip3(dict(quiet, g3_m1=0.0))


@pytest.mark.parametrize("name", sorted(CASCADE))
def test_missing_and_garbled(name):
    with pytest.raises(AnalysisError, match=f"input {name} is missing"):
        linearity.iip3({key: value for key, value in CASCADE.items() if key != name})
    with pytest.raises(AnalysisError, match=f"input {name} = '1 mS' is not a number"):
        linearity.iip3(dict(CASCADE, **{name: "1 mS"}))


def test_taylor_inputs():
    vgs = [0.1, 0.2, 0.3, 0.4]
    current = [1.0, 2.0, 3.0, 4.0]
    assert linearity.taylor({"vgs": vgs, "id": current, "bias": 0.4}).g1 == pytest.approx(10.0)
    with pytest.raises(AnalysisError, match="input bias = 0.40001 must be at most 0.4"):
        linearity.taylor({"vgs": vgs, "id": current, "bias": 0.40001})
    with pytest.raises(AnalysisError, match="input bias = 0.09999 must be at least 0.1"):
        linearity.taylor({"vgs": vgs, "id": current, "bias": 0.09999})
    with pytest.raises(AnalysisError, match="a cubic needs at least 4"):
        linearity.taylor({"vgs": vgs[:3], "id": current[:3], "bias": 0.2})
    with pytest.raises(AnalysisError, match="input vgs must rise strictly"):
        linearity.taylor({"vgs": [0.1, 0.3, 0.2, 0.4], "id": current, "bias": 0.2})
    with pytest.raises(AnalysisError, match="input id has 3 values, not 4"):
        linearity.taylor({"vgs": vgs, "id": current[:3], "bias": 0.2})
    with pytest.raises(AnalysisError, match="input id is not a list of numbers"):
        linearity.taylor({"vgs": vgs, "id": ["1 mA"] * 4, "bias": 0.2})
    with pytest.raises(AnalysisError, match="input bias is missing"):
        linearity.taylor({"vgs": vgs, "id": current})
