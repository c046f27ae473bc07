import importlib.util
import json
import subprocess
import sys

import pytest

from cartis import design, inductor, spice

from conftest import BUILD, ROOT

DESIGN = ROOT / "design" / "matrix_da.json"
BENCH = ROOT / "benches" / "columns.sp"
COLUMNS = (0, 1, 2)
RATIOS = {0: 1.0, 1: 2 / 3, 2: 4 / 3}
GATE_Z0 = 50.0
# gate net of every device in the extracted cells
GATES = {"cascaded_cell": {"m1": "in", "m2": "g2"}, "cs_cell": {"m3": "g3", "mc": "gc"}}


def generator():
    found = importlib.util.spec_from_file_location("columns_bench", ROOT / "benches" / "columns.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def gate_widths(path):
    """Total drawn width (um) on each gate net of an extracted cell."""
    widths = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] != "sg13_lv_nmos":
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in values or not values["w"].endswith("u"):
            raise AssertionError(f"{path}: no width in um on '{line}'")
        widths[words[2]] = widths.get(words[2], 0.0) + float(values["w"][:-1])
    return widths


def extracted(amplifier, folder=BUILD / "extracted"):
    """The six extracted column cells, each held to the design's widths, so that a stale build fails here."""
    paths = []
    for base, gates in GATES.items():
        for index in COLUMNS:
            cell = f"{base}_{index}"
            path = folder / f"{cell}.spice"
            if not path.is_file():
                pytest.fail(f"{path} is missing; run make first")
            widths = gate_widths(path)
            for device, net in gates.items():
                drawn = widths.get(net, 0.0)
                wanted = amplifier.column(base, index)[device].size["w"]
                if abs(drawn - wanted) > 0.01 * wanted:
                    pytest.fail(f"{path}: {device} is {drawn:g} um wide against {wanted:g} um in {DESIGN.name}; "
                                f"run make")
            paths.append(path)
    return paths


@pytest.fixture(scope="module")
def amplifier():
    return design.amplifier(DESIGN)


@pytest.fixture(scope="module")
def figures(amplifier, tmp_path_factory):
    columns = generator()
    text = columns.bench(amplifier)
    deck = spice.header(includes=extracted(amplifier), temperature=27) + text.split("\n", 1)[1]
    found = spice.run(deck, tmp_path_factory.mktemp("columns"), name="columns")
    return spice.require(found, columns.figures(amplifier.columns), "benches/columns.sp")


@pytest.fixture(scope="module")
def model_figures():
    result = subprocess.run([sys.executable, "-m", "cartis.cli", "model", "run", str(DESIGN)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"cartis model run failed: {result.stderr.strip()}")
    return spice.figures(result.stdout)


def budget(amplifier, index):
    """The gate-line node's capacitance tau / 50 ohm, less the ends of the spirals on both sides of the tap."""
    tau = json.loads(DESIGN.read_text())["sizing"]["tau_s"]
    line = amplifier.gate
    position = line.taps.index(index)
    ends = 0.0
    for spiral in line.spirals[position:position + 2]:
        if spiral is not None:
            size = spiral.size
            ends += inductor.spiral(size["w"], size["s"], size["d"], int(size["nr_r"])).capacitance / 2
    return (tau / GATE_Z0 - ends) * 1e15


# the bench file

def test_committed_bench_is_current(amplifier):
    assert BENCH.read_text() == generator().bench(amplifier), "benches/columns.sp is stale; run benches/columns.py"


def edited(tmp_path, change):
    data = json.loads(DESIGN.read_text())
    change(data["cells"])
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    return path


def test_unequal_m1_is_refused(tmp_path):
    path = edited(tmp_path, lambda cells: cells["cascaded_cell_1"]["m1"].update(w=cells["cascaded_cell_1"]["m1"]["w"] + 3))
    with pytest.raises(design.DesignError, match="cells.cascaded_cell_1.m1"):
        generator().bench(design.amplifier(path))


def test_missing_current_writes_nothing(tmp_path, capsys):
    path = edited(tmp_path, lambda cells: cells["cs_cell_2"]["m3"].pop("id"))
    output = tmp_path / "columns.sp"
    assert generator().main([str(path), "--output", str(output)]) == 1
    assert "cells.cs_cell_2.m3.id is missing" in capsys.readouterr().err
    assert not output.exists()


def test_missing_column_is_refused(tmp_path):
    path = edited(tmp_path, lambda cells: cells.pop("cs_cell_1"))
    with pytest.raises(design.DesignError, match="cells.cs_cell_1"):
        generator().bench(design.amplifier(path))


def test_replica_takes_every_finger_of_a_small_device(tmp_path):
    path = edited(tmp_path, lambda cells: cells["cs_cell_2"]["m3"].update(w=18.0, ng=6))
    text = generator().bench(design.amplifier(path))
    assert "xb3_2 vb3_2 vb3_2 0 0 sg13_lv_nmos w=18u l=0.13u ng=6 m=1" in text
    current = design.amplifier(path).column("cs_cell", 2)["m3"].current
    assert f"ib3_2 vdd vb3_2 dc {current:.10g}" in text


def copied_extraction(tmp_path, finger):
    """The extracted cells in a folder of their own, with one finger of cs_cell_1's M3 drawn finger um wide."""
    for path in extracted_paths():
        text = path.read_text()
        if path.stem == "cs_cell_1":
            line = next(line for line in text.splitlines() if " g3 " in line and " w=3u " in line)
            text = text.replace(line, line.replace(" w=3u ", f" w={finger}u "), 1)
        (tmp_path / path.name).write_text(text)
    return tmp_path


def extracted_paths():
    paths = [BUILD / "extracted" / f"{base}_{index}.spice" for base in GATES for index in COLUMNS]
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    return paths


def test_extraction_within_a_percent_of_the_design_is_taken(amplifier, tmp_path):
    width = amplifier.column("cs_cell", 1)["m3"].size["w"]
    folder = copied_extraction(tmp_path, round(3.0 - width * 0.0095, 3))
    assert len(extracted(amplifier, folder)) == 6


def test_extraction_off_the_design_is_refused(amplifier, tmp_path):
    width = amplifier.column("cs_cell", 1)["m3"].size["w"]
    folder = copied_extraction(tmp_path, round(3.0 - width * 0.0105, 3))
    with pytest.raises(pytest.fail.Exception, match="cs_cell_1.spice: m3 is"):
        extracted(amplifier, folder)


def test_missing_extraction_is_refused(amplifier, tmp_path):
    folder = copied_extraction(tmp_path, 3)
    (folder / "cascaded_cell_2.spice").unlink()
    with pytest.raises(pytest.fail.Exception, match="cascaded_cell_2.spice is missing"):
        extracted(amplifier, folder)


# the columns against the taper (design review C3 and A3)

@pytest.mark.parametrize("tier", ["gmt1", "gm2"])
@pytest.mark.parametrize("index", [1, 2])
def test_column_transconductance_follows_the_taper(figures, tier, index):
    ratio = figures[f"{tier}_{index}_1g_ms"] / figures[f"{tier}_0_1g_ms"]
    assert ratio == pytest.approx(RATIOS[index], rel=0.03), f"{tier} of column {index}: {ratio:.4f} of column 0"


def test_tier1_phases_agree_at_8ghz(figures):
    phases = [figures[f"gmt1_{index}_8g_deg"] for index in COLUMNS]
    assert max(phases) - min(phases) <= 5.0, phases


# tier-1 input capacitance against the gate line's node budget (design review C1)

@pytest.mark.parametrize("index", [
    pytest.param(index, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: design review C1, every extracted column takes 725 fF at 1 GHz against gate-line node "
        "budgets of 622.7 to 648.3 fF at the sizes of design/matrix_da.json")))
    for index in COLUMNS])
def test_tier1_input_capacitance_within_budget(amplifier, figures, index):
    capacitance, allowed = figures[f"cin1_{index}_1g_ff"], budget(amplifier, index)
    print(f"column {index}: Cin {capacitance:.1f} fF, budget {allowed:.1f} fF")
    assert capacitance <= allowed, f"column {index}: Cin {capacitance:.1f} fF against a budget of {allowed:.1f} fF"


# a second source

@pytest.mark.parametrize("tier", ["gmt1", "gm2"])
def test_column_0_transconductance_against_the_model(figures, model_figures, tier):
    name = f"{tier}_0_1g_ms"
    if name not in model_figures:
        pytest.fail(f"cartis model run printed no {name}")
    assert figures[name] == pytest.approx(model_figures[name], rel=0.10)
