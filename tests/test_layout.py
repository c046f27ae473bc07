import json

import pytest

from conftest import ROOT, klayout


def design_with(tmp_path, cell, device, entry):
    data = json.loads((ROOT / "design" / "matrix_da.json").read_text())
    if entry is None:
        del data["cells"][cell]
    else:
        data["cells"][cell][device] = entry
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("script", ["cs_cell", "cascaded_cell", "bias_cell"])
def test_layout_script_writes_gds(tmp_path, script):
    gds = tmp_path / f"{script}.gds"
    result = klayout(ROOT / "layout" / f"{script}.py", {"CARTIS_GDS": str(gds)})
    assert result.returncode == 0, result.stdout + result.stderr
    assert gds.stat().st_size > 1000


def test_finger_off_grid_is_refused(tmp_path):
    path = design_with(tmp_path, "cs_cell", "m3", {"w": 120.2, "l": 0.13, "ng": 40})
    gds = tmp_path / "cs_cell.gds"
    result = klayout(ROOT / "layout" / "cs_cell.py", {"CARTIS_DESIGN": str(path), "CARTIS_GDS": str(gds)})
    assert result.returncode != 0
    assert "multiple of 10 nm" in result.stdout + result.stderr
    assert not gds.exists()


def test_finger_on_grid_passes(tmp_path):
    path = design_with(tmp_path, "cs_cell", "m3", {"w": 120.4, "l": 0.13, "ng": 40})
    gds = tmp_path / "cs_cell.gds"
    result = klayout(ROOT / "layout" / "cs_cell.py", {"CARTIS_DESIGN": str(path), "CARTIS_GDS": str(gds)})
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("cell", ["cascaded_cell", "bias_cell"])
def test_missing_cell_entry_is_refused(tmp_path, cell):
    path = design_with(tmp_path, cell, None, None)
    gds = tmp_path / f"{cell}.gds"
    result = klayout(ROOT / "layout" / f"{cell}.py", {"CARTIS_DESIGN": str(path), "CARTIS_GDS": str(gds)})
    assert result.returncode != 0
    assert f"cells.{cell}" in result.stdout + result.stderr
    assert not gds.exists()


@pytest.mark.parametrize("cell, script", [("cascaded_cell_1", "cascaded_cell"), ("cs_cell_2", "cs_cell")])
def test_column_cell_is_drawn_by_its_base_script(tmp_path, cell, script):
    gds = tmp_path / f"{cell}.gds"
    result = klayout(ROOT / "layout" / f"{script}.py", {"CARTIS_CELL": cell, "CARTIS_GDS": str(gds)})
    assert result.returncode == 0, result.stdout + result.stderr
    assert cell.encode() in gds.read_bytes()


def test_single_finger_is_refused(tmp_path):
    path = design_with(tmp_path, "cs_cell", "m3", {"w": 3.0, "l": 0.13, "ng": 1})
    gds = tmp_path / "cs_cell.gds"
    result = klayout(ROOT / "layout" / "cs_cell.py", {"CARTIS_DESIGN": str(path), "CARTIS_GDS": str(gds)})
    assert result.returncode != 0
    assert "at least 2 fingers" in result.stdout + result.stderr
    assert not gds.exists()


def test_two_fingers_are_drawn(tmp_path):
    path = design_with(tmp_path, "cs_cell", "m3", {"w": 6.0, "l": 0.13, "ng": 2})
    gds = tmp_path / "cs_cell.gds"
    result = klayout(ROOT / "layout" / "cs_cell.py", {"CARTIS_DESIGN": str(path), "CARTIS_GDS": str(gds)})
    assert result.returncode == 0, result.stdout + result.stderr
