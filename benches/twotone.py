"""IIP3 of matrix_da from the waveforms of benches/twotone.sp, read from the folder given or $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

import numpy as np

BANDS = ("2g", "4g", "6g")
COLUMNS = ("time", "v(rfout)", "v(source)")
OHM = 50.0
MARGIN_DB = 10.0
NEIGHBOURS = 4
# source power outside the two tone bins, against the tones; more means the window is not whole beat periods
LEAKAGE_DB = -60.0
STEP_TOLERANCE = 1e-3


class Failure(Exception):
    pass


def read(path):
    if not path.is_file():
        raise Failure(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != list(COLUMNS):
        raise Failure(f"{path}: the first line must name the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
            raise Failure(f"{path}, line {number}: can't read {line.strip()[:60]!r} as {len(COLUMNS)} numbers")
        rows.append(values)
    if len(rows) < 3:
        raise Failure(f"{path}: {len(rows)} rows, too short for a spectrum")
    return np.array(rows)


def amplitudes(path, data):
    """Cosine amplitudes of every bin over the rows but the last, which starts the next period."""
    time = data[:, 0]
    steps = np.diff(time)
    step = (time[-1] - time[0]) / len(steps)
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise Failure(f"{path}: the time steps are not uniform")
    count = len(steps)
    output = np.fft.rfft(data[:-1, 1]) * 2 / count
    source = np.fft.rfft(data[:-1, 2]) * 2 / count
    return output, source, count * step


def dbm(volts, ohm):
    power = volts**2 / (2 * ohm)
    return 10 * math.log10(power * 1e3) if power > 0 else -math.inf


def floor_bins(path, product, first, spacing, size):
    """The bins nearest the product on each side that hold no mixing product of the tones."""
    found = []
    for side in (-1, 1):
        neighbour = product
        taken = 0
        while taken < NEIGHBOURS:
            neighbour += side
            if not 0 < neighbour < size:
                raise Failure(f"{path}: bin {product} has fewer than {NEIGHBOURS} empty bins on a side")
            if (neighbour - first) % spacing:
                found.append(neighbour)
                taken += 1
    return found


def band(folder, name):
    path = Path(folder) / f"twotone_{name}.txt"
    data = read(path)
    output, source, window = amplitudes(path, data)
    size = len(source)

    magnitude = np.abs(source)
    magnitude[0] = 0.0
    first, second = sorted(np.argsort(magnitude)[-2:])
    tones = magnitude[first] ** 2 + magnitude[second] ** 2
    if tones == 0:
        raise Failure(f"{path}: the source holds no tones")
    rest = np.sum(magnitude**2) - tones
    leakage = 10 * math.log10(rest / tones) if rest > 0 else -math.inf
    if leakage > LEAKAGE_DB:
        raise Failure(f"{path}: the source has {leakage:.1f} dBc outside its two tones, "
                      f"so the file is short or does not span whole beat periods")
    spacing = second - first
    if spacing < 2:
        raise Failure(f"{path}: the window holds one beat period, and leaves no empty bin for the floor")
    lower, upper = 2 * first - second, 2 * second - first
    if lower < 1 or upper >= size - 1:
        raise Failure(f"{path}: a third-order product falls outside the spectrum")

    figures = {}
    for side, tone, product in (("lower", first, lower), ("upper", second, upper)):
        # an available power, since the source's 50 ohm is matched to its load
        pin = dbm(magnitude[tone], 4 * OHM)
        fundamental = dbm(abs(output[tone]), OHM)
        level = dbm(abs(output[product]), OHM)
        neighbours = floor_bins(path, product, first, spacing, size)
        floor = dbm(math.sqrt(np.mean(np.abs(output[neighbours]) ** 2)), OHM)
        if not level - floor >= MARGIN_DB:
            raise Failure(f"{path}: the {side} product at {product / window / 1e9:.4f} GHz is {level:.1f} dBm, "
                          f"{level - floor:.1f} dB over the floor of {floor:.1f} dBm next to it (at least {MARGIN_DB:g} dB)")
        figures |= {
            f"pin_{side}_{name}_dbm": pin,
            f"tone_{side}_{name}_dbm": fundamental,
            f"im3_{side}_{name}_dbm": level,
            f"floor_{side}_{name}_dbm": floor,
            f"iip3_{side}_{name}_dbm": pin + (fundamental - level) / 2,
        }

    # the side with the stronger product sets the band's figure
    worst = min(("lower", "upper"), key=lambda side: figures[f"iip3_{side}_{name}_dbm"])
    gain = figures[f"tone_{worst}_{name}_dbm"] - figures[f"pin_{worst}_{name}_dbm"]
    figures[f"gain_{name}_db"] = gain
    figures[f"iip3_{name}_dbm"] = figures[f"iip3_{worst}_{name}_dbm"]
    figures[f"oip3_{name}_dbm"] = figures[f"iip3_{name}_dbm"] + gain
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("twotone.py: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = {}
        for name in BANDS:
            figures |= band(folder, name)
    except Failure as failure:
        print(f"twotone.py: {failure}", file=sys.stderr)
        return 1
    figures["iip3_avg_dbm"] = sum(figures[f"iip3_{name}_dbm"] for name in BANDS) / len(BANDS)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
