"""Two-port stability factors, from S-parameters that scikit-rf reads."""

import re
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from .common import AnalysisError, greatest, least, vector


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

    scikit-rf reads the file. The result can be passed to factors() as it is."""
    path = file_name(inputs)
    if not path.is_file():
        raise AnalysisError(f"{path}: no such file")
    match = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if not match:
        raise AnalysisError(f"{path}: not a Touchstone file name (.s2p expected)")
    if match.group(1) != "2":
        raise AnalysisError(f"{path}: a {match.group(1)}-port file, and only two-port files are read")

    # scikit-rf reads some faults with only a warning (frequencies out of order), so a warning fails here
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            network = skrf.Network(str(path))
    except Exception as error:
        raise AnalysisError(f"{path}: scikit-rf could not read it ({type(error).__name__}: {error})") from None

    # it also takes a short row into the next one, so the numbers are counted: nine a frequency
    numbers = sum(len(line.partition("!")[0].split()) for line in path.read_text(errors="replace").splitlines()
                  if line.partition("!")[0].strip() and not line.lstrip().startswith("#"))
    if network.nports != 2 or numbers != 9 * network.f.size:
        raise AnalysisError(f"{path}: {numbers} numbers for {network.f.size} frequencies, "
                            f"where a two-port table holds 9 a frequency")
    if network.f.size == 0 or network.f[0] < 0 or np.any(np.diff(network.f) <= 0):
        raise AnalysisError(f"{path}: frequencies must start at 0 or above and rise from row to row")
    z0 = np.unique(network.z0)
    if z0.size != 1 or z0[0].imag != 0 or z0[0].real <= 0:
        raise AnalysisError(f"{path}: reference impedance {z0.tolist()} is not one real value above 0")
    if not np.all(np.isfinite(network.s)):
        raise AnalysisError(f"{path}: a parameter is not a finite number")

    header = [line.strip() for line in (network.comments or "").splitlines() if line.strip()]
    return {"frequency": network.f.copy(), "s11": network.s[:, 0, 0], "s21": network.s[:, 1, 0],
            "s12": network.s[:, 0, 1], "s22": network.s[:, 1, 1], "z0": float(z0[0].real), "header": header}


def file_name(inputs):
    if not isinstance(inputs, dict):
        raise AnalysisError(f"inputs must be a table, not {type(inputs).__name__}")
    if "path" not in inputs:
        raise AnalysisError("input path is missing")
    value = inputs["path"]
    if not isinstance(value, (str, Path)) or not str(value).strip():
        raise AnalysisError(f"input path = {value!r} is not a file name")
    return Path(value)
