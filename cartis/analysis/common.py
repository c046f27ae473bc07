"""Input checks and extreme-value picks shared by the analysis modules."""

import math
from dataclasses import asdict, is_dataclass

import numpy as np


class AnalysisError(ValueError):
    pass


def number(inputs, name, minimum=None, maximum=None, above=None, below=None, integer=False):
    """inputs[name] as a float, or an AnalysisError that names the input.

    minimum and maximum are inclusive bounds, above and below exclusive ones."""
    if not isinstance(inputs, dict):
        raise AnalysisError(f"inputs must be a table, not {type(inputs).__name__}")
    if name not in inputs:
        raise AnalysisError(f"input {name} is missing")
    value = inputs[name]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise AnalysisError(f"input {name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise AnalysisError(f"input {name} = {value!r} is not a finite number")
    if integer and value != int(value):
        raise AnalysisError(f"input {name} = {value!r} must be a whole number")
    if minimum is not None and value < minimum:
        raise AnalysisError(f"input {name} = {value!r} must be at least {minimum!r}")
    if maximum is not None and value > maximum:
        raise AnalysisError(f"input {name} = {value!r} must be at most {maximum!r}")
    if above is not None and value <= above:
        raise AnalysisError(f"input {name} = {value!r} must be above {above!r}")
    if below is not None and value >= below:
        raise AnalysisError(f"input {name} = {value!r} must be below {below!r}")
    return value


def vector(inputs, name, length=None, complex_values=False, above=None):
    """inputs[name] as a 1-D numpy array of finite numbers, or an AnalysisError that names the input."""
    if not isinstance(inputs, dict):
        raise AnalysisError(f"inputs must be a table, not {type(inputs).__name__}")
    if name not in inputs:
        raise AnalysisError(f"input {name} is missing")
    try:
        values = np.asarray(inputs[name], dtype=complex if complex_values else float)
    except (TypeError, ValueError):
        raise AnalysisError(f"input {name} is not a list of numbers")
    if values.ndim != 1 or values.size == 0:
        raise AnalysisError(f"input {name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise AnalysisError(f"input {name} holds a value that is not a finite number")
    if length is not None and values.size != length:
        raise AnalysisError(f"input {name} has {values.size} values, not {length}")
    if above is not None and np.any(values.real <= above):
        raise AnalysisError(f"input {name} must hold only values above {above!r}")
    return values


def least(values, where):
    """(smallest value, where it occurs); the first place wins a tie."""
    index = int(np.argmin(values))
    return float(values[index]), float(where[index])


def greatest(values, where):
    """(largest value, where it occurs); the first place wins a tie."""
    index = int(np.argmax(values))
    return float(values[index]), float(where[index])


def table(result):
    """A result as a plain dict, for the case files."""
    if is_dataclass(result):
        return asdict(result)
    if isinstance(result, dict):
        return result
    raise AnalysisError(f"a result must be a table, not {type(result).__name__}")
