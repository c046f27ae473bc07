import json
import math
import os
import shutil
import subprocess
import sys

import pytest

from cartis import latchup
from conftest import BUILD, ROOT, klayout

CASES = ROOT / "tests" / "cases" / "latchup"
LIMIT = 20.0
BOUND = latchup.BOUND
# every drawn cell of the Makefile; the lines and the spiral trial hold no transistor
TRANSISTOR_CELLS = ["cs_cell", "cascaded_cell", "cs_cell_0", "cs_cell_1", "cs_cell_2", "cascaded_cell_0",
                    "cascaded_cell_1", "cascaded_cell_2", "bias_cell"]
PASSIVE_CELLS = ["spiral_test", "gate_line", "central_line", "output_line"]


def python_exe():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set: no Python with the klayout module draws the cases")
    return python


def drawn_case(tmp_path, name):
    gds = tmp_path / f"{name}.gds"
    result = subprocess.run([python_exe(), str(CASES / "draw.py"), str(CASES / f"{name}.json"), str(gds)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return gds


def figure(tmp_path, name):
    return latchup.measure(latchup.drawn(drawn_case(tmp_path, name)), LIMIT)


def shapes(nact, ties, cell="case"):
    """Hand shapes: N+ Activ boxes and ties given as boxes, each turned into its four edges."""
    edges = []
    for x1, y1, x2, y2 in ties:
        edges += [[x1, y1, x2, y1], [x2, y1, x2, y2], [x2, y2, x1, y2], [x1, y2, x1, y1]]
    return {"cell": cell, "nact": nact, "tie_edges": edges}


# the kit's value

def test_limit_is_the_kits_lu_b():
    assert latchup.limit() == LIMIT


def test_unknown_kit_root_fails(tmp_path):
    with pytest.raises(latchup.LatchupError, match="no such file"):
        latchup.limit(str(tmp_path / "nokit"))


def test_garbled_rule_file_fails(tmp_path):
    path = tmp_path / "ihp-sg13g2" / latchup.RULES
    path.parent.mkdir(parents=True)
    path.write_text('{"drc_rules": {"LU_b": "twenty"}}')
    with pytest.raises(latchup.LatchupError, match="no number"):
        latchup.limit(str(tmp_path))
    path.write_text('{"drc_rules": {}}')
    with pytest.raises(latchup.LatchupError, match="no number"):
        latchup.limit(str(tmp_path))


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(latchup.LatchupError, match="PDK_ROOT"):
        latchup.limit()


# the measure on hand shapes: a point 21 um straight out, the worst of two shapes and the nearest of two ties

def test_straight_distance_by_hand():
    result = latchup.measure(shapes([[0, 0, 2, 1]], [[21, -5, 22, 6]]), LIMIT)
    assert result.distance == pytest.approx(21.0 + BOUND, abs=1e-9)
    assert result.point[0] == pytest.approx(0.0)
    assert not result.passed


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_of_two_shapes_in_both_orders(order):
    result = latchup.measure(shapes([[15, 0, 16, 1], [0, 0, 1, 1]][::order], [[21, -5, 22, 6]]), LIMIT)
    assert result.distance == pytest.approx(21.0 + BOUND, abs=1e-9)
    assert result.point[0] == pytest.approx(0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_of_two_ties_in_both_orders(order):
    result = latchup.measure(shapes([[0, 0, 2, 1]], [[21, -5, 22, 6], [5, -5, 6, 6]][::order]), LIMIT)
    assert result.distance == pytest.approx(5.0 + BOUND, abs=1e-9)
    assert result.passed


def test_no_tie_fails():
    result = latchup.measure(shapes([[0, 0, 2, 1]], []), LIMIT)
    assert result.distance is None and not result.passed
    assert "no substrate tie" in result.line()


def test_no_nact_has_nothing_to_measure():
    assert latchup.measure(shapes([], [[21, -5, 22, 6]]), LIMIT) is None


def test_missing_key_fails():
    with pytest.raises(latchup.LatchupError, match="tie_edges"):
        latchup.measure({"cell": "case", "nact": [[0, 0, 1, 1]]}, LIMIT)


def test_box_without_area_fails():
    with pytest.raises(latchup.LatchupError, match="no area"):
        latchup.measure(shapes([[0, 0, 0, 1]], [[21, -5, 22, 6]]), LIMIT)


# drawn cases: the layers as the kit's deck derives them

def test_at_the_limit_passes(tmp_path):
    result = figure(tmp_path, "at_limit")
    assert result.distance == pytest.approx(19.95 + BOUND, abs=1e-6)
    assert result.passed


def test_just_past_the_limit_fails(tmp_path):
    result = figure(tmp_path, "past_limit")
    assert result.distance == pytest.approx(20.05 + BOUND, abs=1e-6)
    assert not result.passed


def test_diagonal_against_the_hand_figure(tmp_path):
    # from the corner (0, 0) to the tie's corner (13, 17): a Manhattan measure would give 30 um, the octagon of
    # the kit's sizing about 17 to 18 um
    result = figure(tmp_path, "diagonal")
    assert result.distance == pytest.approx(math.hypot(13, 17), abs=BOUND + 1e-6)
    assert result.distance >= math.hypot(13, 17)
    assert not result.passed


@pytest.mark.parametrize("name", ["nwell", "psd_far", "nsd_block", "pwell_block"])
def test_shapes_that_are_no_n_plus_fet_are_left_out(tmp_path, name):
    result = figure(tmp_path, name)
    assert result.distance == pytest.approx(7.0 + BOUND, abs=1e-6)
    assert result.passed


def test_tie_inside_nwell_is_no_tie(tmp_path):
    result = figure(tmp_path, "tie_in_nwell")
    assert result.distance is None and not result.passed


def test_cell_without_n_plus_activ(tmp_path):
    assert figure(tmp_path, "no_nact") is None


def test_slanted_n_plus_activ_is_refused(tmp_path):
    with pytest.raises(latchup.LatchupError, match="not a rectangle"):
        figure(tmp_path, "slanted")


def test_two_top_cells_are_refused(tmp_path):
    with pytest.raises(latchup.LatchupError, match="2 top cells"):
        figure(tmp_path, "two_tops")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(latchup.LatchupError, match="no such GDS"):
        latchup.drawn(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(latchup.LatchupError):
        latchup.drawn(path)


# the command

def run(*args):
    return subprocess.run([sys.executable, "-m", "cartis.latchup", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_exit_codes(tmp_path):
    good, bad = drawn_case(tmp_path, "at_limit"), drawn_case(tmp_path, "past_limit")
    assert run(good).returncode == 0
    result = run(good, bad)
    assert result.returncode == 1
    assert "PAST" in result.stdout and "NOT held" in result.stdout
    result = run(good, tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no such GDS" in result.stderr


# the drawn cells of the DA

@pytest.mark.parametrize("cell", TRANSISTOR_CELLS)
def test_every_n_plus_activ_lies_within_lu_b_of_a_tie(cell):
    path = BUILD / "gds" / f"{cell}.gds"
    result = latchup.measure(latchup.drawn(path), latchup.limit())
    assert result is not None, f"{cell} has no N+ Activ"
    assert result.passed, result.line()


@pytest.mark.parametrize("cell", PASSIVE_CELLS)
def test_passive_cells_hold_no_n_plus_activ(cell):
    assert latchup.measure(latchup.drawn(BUILD / "gds" / f"{cell}.gds"), LIMIT) is None


def test_cs_cell_without_its_tie_is_caught(tmp_path):
    """The planted fault: cs_cell_0 drawn from a copy of layout/ without the tie under M3's source bar."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "layout", copy / "layout")
    (copy / "cartis").symlink_to(ROOT / "cartis")
    patch = CASES / "cs_cell_without_tie.patch"
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    gds = tmp_path / "cs_cell_0.gds"
    drawn = klayout(copy / "layout" / "cs_cell.py",
                    {"CARTIS_CELL": "cs_cell_0", "CARTIS_GDS": str(gds), "TMPDIR": str(tmp_path)})
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    result = latchup.measure(latchup.drawn(gds), latchup.limit())
    assert not result.passed, result.line()
    assert result.distance > LIMIT + 1.0
    committed = latchup.measure(latchup.drawn(BUILD / "gds" / "cs_cell_0.gds"), latchup.limit())
    assert committed.distance < result.distance - 10.0
