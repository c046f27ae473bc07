import json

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
    with pytest.raises(design.DesignError, match="not a table"):
        design.device(tmp_path / "d.json", "cs_cell", "cb", "cap", None)
