"""Every hand-worked case in tests/cases/analysis: inputs, worked arithmetic and the expected result."""

import importlib
import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from cartis.analysis import common

CASES = Path(__file__).resolve().parent / "cases" / "analysis"
FILES = sorted(CASES.glob("*/*.yaml"))


def load(path):
    case = yaml.safe_load(path.read_text())
    for key in ("module", "function", "inputs", "work", "expected"):
        if key not in case:
            pytest.fail(f"{path.name}: no {key}")
    return case


def close(found, expected, tolerance):
    if isinstance(expected, (list, tuple)):
        return len(found) == len(expected) and all(close(a, b, tolerance) for a, b in zip(found, expected))
    if isinstance(expected, str):
        return found == expected
    return math.isclose(float(np.real(found)), float(expected), rel_tol=tolerance, abs_tol=tolerance * 1e-12)


def test_every_module_has_a_case():
    modules = {load(path)["module"] for path in FILES}
    assert {"taper", "gain_cell", "gain", "noise", "linearity", "termination", "stability"} <= modules


@pytest.mark.parametrize("path", FILES, ids=[f"{p.parent.name}/{p.stem}" for p in FILES])
def test_case(path):
    case = load(path)
    module = importlib.import_module(f"cartis.analysis.{case['module']}")
    function = getattr(module, case["function"])
    tolerance = case.get("tolerance", 1e-6)
    if "error" in case["expected"]:
        with pytest.raises(common.AnalysisError, match=case["expected"]["error"]):
            function(case["inputs"])
        return
    result = common.table(function(case["inputs"]))
    for key, expected in case["expected"].items():
        assert key in result, f"{path.name}: result has no {key}"
        assert close(result[key], expected, tolerance), f"{path.name}: {key} = {result[key]!r}, expected {expected!r}"
