"""Two-port stability factors and the Touchstone reader that feeds them."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .common import AnalysisError, greatest, least, vector

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
PARAMETERS = ("s", "y", "z", "h", "g")


@dataclass(frozen=True)
class Stability:
    frequency: np.ndarray
    k: np.ndarray
    delta: np.ndarray
    k_min: float
    k_min_frequency: float
    delta_max: float
    delta_max_frequency: float
    unconditional: bool


def factors(inputs):
    """Stern's K and the magnitude of delta at every frequency.

    A Low-Power Tapered Matrix Distributed Amplifier for Ultra-Wideband Applications, section 4,
    equations (38) and (39). The two-port is unconditionally stable where K > 1 and |delta| < 1
    hold together, and `unconditional` is true only if they hold at every frequency."""
    frequency = vector(inputs, "frequency")
    if frequency.min() < 0:
        raise AnalysisError(f"input frequency holds {float(frequency.min())!r} Hz, "
                            f"and a frequency must be at least 0")
    steps = np.diff(frequency)
    if steps.size and steps.min() <= 0:
        index = int(np.argmin(steps)) + 1
        raise AnalysisError(f"input frequency must increase, but {float(frequency[index])!r} Hz "
                            f"follows {float(frequency[index - 1])!r} Hz")
    s11, s12, s21, s22 = (vector(inputs, name, length=frequency.size, complex_values=True)
                          for name in ("s11", "s12", "s21", "s22"))

    # a unilateral point has no finite K, so it is refused rather than reported as infinite
    loop = np.abs(s12 * s21)
    if loop.min() == 0:
        index = int(np.argmin(loop))
        raise AnalysisError(f"inputs s12 * s21 is zero at {float(frequency[index])!r} Hz, where K is undefined")

    determinant = s11 * s22 - s12 * s21
    delta = np.abs(determinant)
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * loop)

    k_min, k_min_frequency = least(k, frequency)
    delta_max, delta_max_frequency = greatest(delta, frequency)
    return Stability(frequency=frequency, k=k, delta=delta,
                     k_min=k_min, k_min_frequency=k_min_frequency,
                     delta_max=delta_max, delta_max_frequency=delta_max_frequency,
                     unconditional=bool(np.all(k > 1) and np.all(delta < 1)))


def touchstone(inputs):
    """Frequency (Hz), s11, s21, s12, s22, the reference impedance z0 and the header comments of an .s2p file.

    The file is Touchstone version 1 as ngspice's wrs2p writes it: comment lines, one options line
    (# unit parameter format R z0, with the defaults GHz S MA R 50) and one row of nine numbers a
    frequency. The result can be passed to factors() as it is."""
    path = file_name(inputs)
    if not path.is_file():
        raise AnalysisError(f"{path}: no such file")
    match = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if not match:
        raise AnalysisError(f"{path}: not a Touchstone file name (.s2p expected)")
    if match.group(1) != "2":
        raise AnalysisError(f"{path}: a {match.group(1)}-port file, and only two-port files are read")

    header, options, rows = [], None, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        where = f"{path}: line {number}"
        text, _, comment = line.partition("!")
        text = text.strip()
        if not text:
            if options is None and comment.strip():
                header.append(comment.strip())
            continue
        if text.startswith("["):
            raise AnalysisError(f"{where}: Touchstone 2.0 keyword {text.split()[0]} is not read")
        if text.startswith("#"):
            # the format allows repeated options lines and uses the first
            if options is None:
                options = read_options(text, where)
            continue
        if options is None:
            raise AnalysisError(f"{where}: data before the options line (# unit S format R z0)")
        rows.append(read_row(text, where, rows[-1][0] if rows else None))

    if options is None:
        raise AnalysisError(f"{path}: no options line (# unit S format R z0)")
    if not rows:
        raise AnalysisError(f"{path}: no data rows after the options line")

    scale, form, z0 = options
    data = np.array(rows)
    pairs = {}
    for column, name in enumerate(("s11", "s21", "s12", "s22")):
        first, second = data[:, 1 + 2 * column], data[:, 2 + 2 * column]
        if form == "ri":
            pairs[name] = first + 1j * second
        elif form == "ma":
            pairs[name] = first * np.exp(1j * np.radians(second))
        else:
            pairs[name] = 10 ** (first / 20) * np.exp(1j * np.radians(second))
    return {"frequency": data[:, 0] * scale, **pairs, "z0": z0, "header": header}


def file_name(inputs):
    if not isinstance(inputs, dict):
        raise AnalysisError(f"inputs must be a table, not {type(inputs).__name__}")
    if "path" not in inputs:
        raise AnalysisError("input path is missing")
    value = inputs["path"]
    if not isinstance(value, (str, Path)) or not str(value).strip():
        raise AnalysisError(f"input path = {value!r} is not a file name")
    return Path(value)


def read_options(text, where):
    unit, parameter, form, z0 = "ghz", "s", "ma", 50.0
    tokens = text[1:].split()
    position = 0
    while position < len(tokens):
        token = tokens[position].lower()
        if token in UNITS:
            unit = token
        elif token in PARAMETERS:
            parameter = token
        elif token in FORMATS:
            form = token
        elif token == "r":
            if position + 1 == len(tokens):
                raise AnalysisError(f"{where}: the options line gives R without a value")
            z0 = read_number(tokens[position + 1], where)
            if z0 <= 0:
                raise AnalysisError(f"{where}: reference impedance R {tokens[position + 1]} must be above 0")
            position += 1
        else:
            raise AnalysisError(f"{where}: unknown option {tokens[position]!r} in the options line")
        position += 1
    if parameter != "s":
        raise AnalysisError(f"{where}: the file holds {parameter.upper()} parameters, and only S parameters are read")
    return UNITS[unit], form, z0


def read_row(text, where, previous):
    tokens = text.split()
    if len(tokens) < 9:
        raise AnalysisError(f"{where}: short row of {len(tokens)} numbers, a two-port row holds 9")
    if len(tokens) > 9:
        raise AnalysisError(f"{where}: row of {len(tokens)} numbers, a two-port row holds 9")
    values = [read_number(token, where) for token in tokens]
    if values[0] < 0:
        raise AnalysisError(f"{where}: negative frequency {tokens[0]}")
    if previous is not None and values[0] <= previous:
        raise AnalysisError(f"{where}: frequency {tokens[0]} does not exceed the row before it "
                            f"(noise parameter blocks are not read)")
    return values


def read_number(token, where):
    value = float(token) if NUMBER.match(token) else None
    if value is None or not np.isfinite(value):
        raise AnalysisError(f"{where}: {token!r} is not a finite number")
    return value
