import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "twotone.py"
OHM = 50.0
SPACING = 4e6
WINDOW = 500e-9
STEP = 20e-12
TONE_DBM = -30.0
# centre, linear voltage gain and the IIP3 of the cubic in each band
BANDS = {"2g": (2e9, 6.0, -6.0), "4g": (4e9, 7.0, -8.0), "6g": (6e9, 5.5, -10.0)}
CLOSED_FORM_DB = 0.2


def amplitude(dbm, ohm=OHM):
    return math.sqrt(2 * ohm * 10 ** (dbm / 10) * 1e-3)


def cubic(a1, iip3_dbm):
    """a3 of y = a1 x + a3 x^3, compressive, from A_IIP3 = sqrt(4/3 |a1/a3|)."""
    return -4 / 3 * a1 / amplitude(iip3_dbm) ** 2


def waveform(centre, a1, iip3_dbm, rows=None, extra=(), source_extra=(), noise=0.0):
    """time, v(rfout) and v(source) over two beat periods, the last row opening a third.

    extra and source_extra add (frequency, amplitude) cosines to the output and the source.
    """
    count = round(WINDOW / STEP)
    time = np.arange(count + 1) * STEP
    lower, upper = centre - SPACING / 2, centre + SPACING / 2
    port = amplitude(TONE_DBM)
    source = 2 * port * (np.cos(2 * np.pi * lower * time) + np.cos(2 * np.pi * upper * time))
    for frequency, volts in source_extra:
        source += volts * np.cos(2 * np.pi * frequency * time)
    x = source / 2
    output = a1 * x + cubic(a1, iip3_dbm) * x**3
    for frequency, volts in extra:
        output += volts * np.cos(2 * np.pi * frequency * time + 0.3)
    if noise:
        output += np.random.default_rng(7).normal(0.0, noise, len(time))
    data = np.column_stack([time, output, source])
    return data if rows is None else data[:rows]


def write(folder, name, data, header="time v(rfout) v(source)"):
    lines = [header] + [" ".join(f"{value:.10e}" for value in row) for row in data]
    (folder / f"twotone_{name}.txt").write_text("\n".join(lines) + "\n")


def write_all(folder, **changes):
    for name, (centre, a1, iip3_dbm) in BANDS.items():
        write(folder, name, waveform(centre, a1, iip3_dbm, **changes.get(name, {})))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], cwd=ROOT, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def fails(done, *words):
    assert done.returncode != 0
    message = done.stderr.strip().splitlines()[-1]
    assert message.startswith("twotone.py: ")
    for word in words:
        assert word in message, message
    assert "iip3_avg_dbm" not in done.stdout


def product_level(folder, name, side):
    """The synthetic product's level in volts, from a clean run of the same band."""
    return amplitude(figures(run(folder))[f"im3_{side}_{name}_dbm"])


def floor_tones(centre, side, volts):
    """Cosines on the four empty bins each side of a product; with 2 MHz bins they lie 2, 6, 10 and 14 MHz off."""
    product = centre - 3 * SPACING / 2 if side == "lower" else centre + 3 * SPACING / 2
    return [(product + sign * (2 * index + 1) * SPACING / 2, volts) for sign in (-1, 1) for index in range(4)]


# closed form and hand calculation

def test_cubic_gives_its_closed_form_iip3(tmp_path):
    write_all(tmp_path)
    found = figures(run(tmp_path))
    for name, (_, a1, iip3_dbm) in BANDS.items():
        assert found[f"iip3_{name}_dbm"] == pytest.approx(iip3_dbm, abs=CLOSED_FORM_DB), name
        # two tones compress each fundamental by 9/4 a3 A^3
        port = amplitude(TONE_DBM)
        gain = 20 * math.log10(abs(a1 + 9 / 4 * cubic(a1, iip3_dbm) * port**2))
        assert found[f"gain_{name}_db"] == pytest.approx(gain, abs=1e-3), name
        assert found[f"pin_lower_{name}_dbm"] == pytest.approx(TONE_DBM, abs=1e-3), name
    expected = sum(iip3 for _, _, iip3 in BANDS.values()) / len(BANDS)
    assert found["iip3_avg_dbm"] == pytest.approx(expected, abs=CLOSED_FORM_DB)


def test_iip3_by_hand_from_the_printed_powers(tmp_path):
    # unequal products, the upper one stronger in 2g and the lower one in 6g
    write_all(tmp_path, **{"2g": {"extra": [(2e9 + 3 * SPACING / 2, 3e-3)]}, "6g": {"extra": [(6e9 - 3 * SPACING / 2, 3e-3)]}})
    found = figures(run(tmp_path))
    bands = []
    for name in BANDS:
        sides = {}
        for side in ("lower", "upper"):
            pin = found[f"pin_{side}_{name}_dbm"]
            tone = found[f"tone_{side}_{name}_dbm"]
            product = found[f"im3_{side}_{name}_dbm"]
            sides[side] = pin + (tone - product) / 2
        assert found[f"iip3_{name}_dbm"] == pytest.approx(min(sides.values()), abs=2e-4), name
        bands.append(min(sides.values()))
    assert found["iip3_upper_2g_dbm"] < found["iip3_lower_2g_dbm"]
    assert found["iip3_2g_dbm"] == found["iip3_upper_2g_dbm"]
    assert found["iip3_lower_6g_dbm"] < found["iip3_upper_6g_dbm"]
    assert found["iip3_6g_dbm"] == found["iip3_lower_6g_dbm"]
    assert found["iip3_avg_dbm"] == pytest.approx(sum(bands) / 3, abs=2e-4)


# floor

@pytest.mark.parametrize("side", ["lower", "upper"])
def test_product_just_under_the_margin_fails(tmp_path, side):
    clean = tmp_path / "clean"
    clean.mkdir()
    write_all(clean)
    level = product_level(clean, "4g", side)
    write_all(tmp_path, **{"4g": {"extra": floor_tones(4e9, side, level * 10 ** (-9.8 / 20))}})
    fails(run(tmp_path), "twotone_4g.txt", f"the {side} product", "over the floor")


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_product_just_over_the_margin_passes(tmp_path, side):
    clean = tmp_path / "clean"
    clean.mkdir()
    write_all(clean)
    level = product_level(clean, "4g", side)
    write_all(tmp_path, **{"4g": {"extra": floor_tones(4e9, side, level * 10 ** (-10.2 / 20))}})
    found = figures(run(tmp_path))
    assert found[f"im3_{side}_4g_dbm"] - found[f"floor_{side}_4g_dbm"] == pytest.approx(10.2, abs=0.01)


def test_product_under_noise_fails(tmp_path):
    write_all(tmp_path, **{"2g": {"noise": 0.03}})
    fails(run(tmp_path), "twotone_2g.txt", "product", "over the floor")


# window

def test_source_leakage_just_over_the_limit_fails(tmp_path):
    stray = [(4e9 + 5 * SPACING / 2, 2 * amplitude(TONE_DBM) * math.sqrt(2) * 10 ** (-59.8 / 20))]
    write_all(tmp_path, **{"4g": {"source_extra": stray}})
    fails(run(tmp_path), "twotone_4g.txt", "outside its two tones")


def test_source_leakage_just_under_the_limit_passes(tmp_path):
    stray = [(4e9 + 5 * SPACING / 2, 2 * amplitude(TONE_DBM) * math.sqrt(2) * 10 ** (-60.2 / 20))]
    write_all(tmp_path, **{"4g": {"source_extra": stray}})
    figures(run(tmp_path))


def test_short_file_fails(tmp_path):
    write_all(tmp_path, **{"6g": {"rows": 20000}})
    fails(run(tmp_path), "twotone_6g.txt", "short")


def test_one_beat_period_fails(tmp_path):
    write_all(tmp_path)
    # tones at 2000 and 2004 MHz fall on the 4 MHz bins of a 250 ns window
    write(tmp_path, "2g", waveform(2.002e9, 6.0, -6.0, rows=round(WINDOW / STEP) // 2 + 1))
    fails(run(tmp_path), "twotone_2g.txt", "one beat period")


def test_uneven_time_steps_fail(tmp_path):
    write_all(tmp_path)
    data = waveform(*BANDS["4g"])
    data[100, 0] += STEP / 2
    write(tmp_path, "4g", data)
    fails(run(tmp_path), "twotone_4g.txt", "not uniform")


# missing and garbled input

def test_missing_file_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "twotone_6g.txt").unlink()
    fails(run(tmp_path), "twotone_6g.txt", "no such file")


def test_garbled_line_fails(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "twotone_4g.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(run(tmp_path), "twotone_4g.txt", "line 501")


def test_missing_column_fails(tmp_path):
    write_all(tmp_path)
    write(tmp_path, "2g", waveform(*BANDS["2g"])[:, :2], header="time v(rfout)")
    fails(run(tmp_path), "twotone_2g.txt", "name the columns")


def test_empty_file_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "twotone_2g.txt").write_text("")
    fails(run(tmp_path), "twotone_2g.txt")


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
