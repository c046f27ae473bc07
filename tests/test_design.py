import json
from pathlib import Path

import pytest

from cartis import design

GOOD = {"cells": {"cs_cell": {"m3": {"w": 120.0, "l": 0.13, "ng": 40}}}}


def write(tmp_path, data):
    path = tmp_path / "design.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_good_design_loads(tmp_path):
    path = write(tmp_path, GOOD)
    loaded = design.load(path)
    assert design.device(path, "cs_cell", "m3", "mos", loaded["cells"]["cs_cell"]["m3"])["ng"] == 40


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no such design file"):
        design.load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="not JSON"):
        design.load(write(tmp_path, "{cells: "))


def test_no_cells_table_fails(tmp_path):
    with pytest.raises(design.DesignError, match="cells"):
        design.load(write(tmp_path, {"devices": {}}))


@pytest.mark.parametrize("entry, message", [
    ({"l": 0.13, "ng": 40}, r"m3\.w is missing"),
    ({"w": "120u", "l": 0.13, "ng": 40}, r"m3\.w = '120u' is not a number"),
    ({"w": 120.0, "l": 0.0, "ng": 40}, r"m3\.l = 0\.0 must be positive"),
    ({"w": -1e-9, "l": 0.13, "ng": 40}, r"m3\.w = -1e-09 must be positive"),
    ({"w": 120.0, "l": 0.13, "ng": 40.5}, r"m3\.ng = 40\.5 must be a whole number"),
    ({"w": 120.0, "l": 0.13, "ng": True}, r"m3\.ng = True is not a number"),
])
def test_bad_entry_names_file_key_and_value(tmp_path, entry, message):
    with pytest.raises(design.DesignError, match=message) as raised:
        design.device(tmp_path / "d.json", "cs_cell", "m3", "mos", entry)
    assert "d.json" in str(raised.value)


def test_smallest_positive_size_passes(tmp_path):
    assert design.device(tmp_path / "d.json", "cs_cell", "cb", "cap", {"w": 1e-9, "l": 1e-9})


def test_missing_device_fails(tmp_path):
    with pytest.raises(design.DesignError, match="cells.cs_cell.cb is missing"):
        design.device(tmp_path / "d.json", "cs_cell", "cb", "cap", None)
    with pytest.raises(design.DesignError, match="cells.cs_cell.cb is not a table"):
        design.device(tmp_path / "d.json", "cs_cell", "cb", "cap", [1.0, 2.0])


# the whole amplifier

DESIGNS = Path(__file__).resolve().parent / "cases" / "designs"


@pytest.mark.parametrize("name", ["first_budget", "flat"])
def test_both_test_designs_load(name):
    amplifier = design.amplifier(DESIGNS / f"{name}.json")
    assert amplifier.columns == 3 and amplifier.s == 3
    assert amplifier.gate.taps == (2, 1, 0)
    assert all(part.current > 0 for cell in amplifier.cells.values() for part in cell.values() if part.kind == "mos")


def test_design_file_holds_the_whole_amplifier_and_the_drawn_cells():
    path = DESIGNS.parents[2] / "design" / "matrix_da.json"
    amplifier = design.amplifier(path)
    cells = json.loads(path.read_text())["cells"]
    assert amplifier.columns == 3
    for name in ("cascaded_cell", "cs_cell", "spiral_test"):
        assert name in cells


def damaged(tmp_path, change):
    data = json.loads((DESIGNS / "flat.json").read_text())
    change(data)
    return write(tmp_path, data)


@pytest.mark.parametrize("change, message", [
    (lambda d: d["matrix"].pop("gate_line"), r"matrix.gate_line is missing"),
    (lambda d: d["matrix"]["shape"].update(columns=4), r"matrix.shape.columns = 4 is not a supported shape"),
    (lambda d: d["matrix"]["shape"].update(s=1.0), r"matrix.shape.s = 1.0 must be above 1"),
    (lambda d: d["matrix"]["supply"].update(vdd="1.2 V"), r"matrix.supply.vdd = '1.2 V' is not a number"),
    (lambda d: d["matrix"]["supply"].update(inductance=-1e-12), r"matrix.supply.inductance = -1e-12 must be at least 0"),
    (lambda d: d["cells"]["cs_cell_2"]["m3"].pop("id"), r"cells.cs_cell_2.m3.id is missing"),
    (lambda d: d["cells"]["cs_cell_2"]["m3"].update(id=0.0), r"cells.cs_cell_2.m3.id = 0.0 must be above 0"),
    (lambda d: d["cells"].pop("cascaded_cell_1"), r"cells.cascaded_cell_1 is missing"),
    (lambda d: d["cells"]["cascaded_cell_1"]["rl"].update(w=-4.0), r"cells.cascaded_cell_1.rl.w = -4.0 must be positive"),
    (lambda d: d["matrix"]["gate_line"].update(taps=[2, 1, 1]), r"matrix.gate_line.taps = \[2, 1, 1\] must name every column"),
    (lambda d: d["matrix"]["output_line"]["pads"].pop(), r"matrix.output_line.pads must be a list of 3 entries"),
    (lambda d: d["matrix"]["output_line"]["spirals"].__setitem__(1, None), r"matrix.output_line.spirals\[1\] joins two taps"),
    (lambda d: d["matrix"]["central_line"]["spirals"].__setitem__(0, d["matrix"]["central_line"]["spirals"][1]),
     r"matrix.central_line.spirals\[0\] must be null where the reverse end is open"),
    (lambda d: d["matrix"]["gate_line"]["termination"].update(r1={"w": 2.0, "l": 1.66}),
     r"matrix.gate_line.termination needs both r1 and l1, or neither"),
    (lambda d: d["matrix"]["output_line"].update(reverse=None), r"matrix.output_line.reverse is missing"),
    (lambda d: d["matrix"]["central_line"]["r6"].update(l=float("nan")), r"matrix.central_line.r6.l = nan is not a number"),
])
def test_amplifier_names_the_damaged_key(tmp_path, change, message):
    with pytest.raises(design.DesignError, match=message) as raised:
        design.amplifier(damaged(tmp_path, change))
    assert "design.json" in str(raised.value)
