import math

import numpy as np
import pytest

from cartis import gmid, spice, sweep

from conftest import ROOT

FIXTURE = ROOT / "tests" / "cases" / "gmid"
NAME = "nmos_tt_27.csv"
HEADER_LINES = 7


def near(expected, rel):
    # pytest's default absolute tolerance of 1e-12 would pass any current in A/um
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def table():
    return gmid.load(FIXTURE, "nmos", "tt", 27)


@pytest.fixture(scope="module")
def fine_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fine")
    assert sweep.main(["--folder", str(folder), "--devices", "nmos", "--corners", "tt",
                       "--temperatures", "27", "--jobs", "1"]) == 0
    return folder


def rows():
    lines = (FIXTURE / NAME).read_text().splitlines()
    return lines[:HEADER_LINES + 1], lines[HEADER_LINES + 1:]


def edited(tmp_path, edit, name=NAME):
    """A copy of the committed table with edit() applied to its list of lines."""
    header, data = rows()
    lines = header + data
    edit(lines)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def refused(path, device="nmos", match=""):
    with pytest.raises(gmid.GmidError, match=match) as refusal:
        gmid.load(path.parent, device, "tt", 27)
    assert str(path) in str(refusal.value)


def op(tmp_path, vgs, vds):
    deck = (f"* op\n.lib cornerMOSlv.lib mos_tt\n.temp 27\nvd d 0 {vds}\nvg g 0 {vgs}\n"
            "xm d g 0 0 sg13_lv_nmos w=120u l=0.13u ng=40\n"
            ".control\nset numdgt=12\nop\nlet id = -i(vd)\nlet gm = @n.xm.nsg13_lv_nmos[gm]\nprint id gm\n"
            ".endc\n.end\n")
    return spice.require(spice.run(deck, tmp_path / "op"), ["id", "gm"], "op deck")


def test_names():
    assert gmid.table_name("pmos", "ss", -40) == "pmos_ss_-40.csv"
    assert gmid.table_name("nmos", "tt", 27.0) == "nmos_tt_27.csv"


def test_grid_point_is_the_row(table):
    point = table.at(0.13, 0.8, 0.6)
    row = next(line for line in rows()[1] if line.startswith("0.13,0.8,0.6,"))
    values = dict(zip(gmid.COLUMNS, (float(field) for field in row.split(","))))
    assert set(point) == set(gmid.COLUMNS)
    for name in gmid.COLUMNS:
        assert point[name] == near(values[name], 1e-12), name


@pytest.mark.parametrize("vds, vgs", [(0.25, 0.6), (1.35, 0.6), (0.8, 0.0), (0.8, 1.35), (0.25, 0.0), (1.35, 1.35)])
def test_point_on_the_edge_passes(table, vds, vgs):
    assert table.at(0.26, vds, vgs)["id_w"] > 0


@pytest.mark.parametrize("vds, vgs, what", [(0.2499, 0.6, "vds 0.2499"), (1.3501, 0.6, "vds 1.3501"),
                                            (0.8, -0.0001, "vgs -0.0001"), (0.8, 1.3501, "vgs 1.3501")])
def test_point_past_the_edge_fails(table, vds, vgs, what):
    with pytest.raises(gmid.GmidError, match=f"{what} V is outside") as refusal:
        table.at(0.13, vds, vgs)
    assert NAME in str(refusal.value)


@pytest.mark.parametrize("length", [0.1299, 0.1301, 0.2, 0.5])
def test_length_not_in_the_table_fails(table, length):
    with pytest.raises(gmid.GmidError, match=f"l {length} um is not in the table") as refusal:
        table.at(length, 0.8, 0.6)
    assert NAME in str(refusal.value)


def test_vgs_interpolation_against_op(fine_folder, tmp_path):
    fine = gmid.load(fine_folder, "nmos", "tt", 27)
    for vgs in (0.3025, 0.6025):
        found = op(tmp_path, vgs, 0.8)
        point = fine.at(0.13, 0.8, vgs)
        assert point["id_w"] * 120 == near(found["id"], 1e-4)
        assert point["gm_w"] * 120 == near(found["gm"], 1e-4)


def test_vds_interpolation_against_op(fine_folder, tmp_path):
    # between the three vds points the quadratic is off by 0.7 % (id) and 1.2 % (gm) here
    found = op(tmp_path, 0.6, 0.5)
    point = gmid.load(fine_folder, "nmos", "tt", 27).at(0.13, 0.5, 0.6)
    assert point["id_w"] * 120 == near(found["id"], 0.02)
    assert point["gm_w"] * 120 == near(found["gm"], 0.02)


@pytest.mark.parametrize("vds", [0.25, 0.5, 0.8, 1.35])
@pytest.mark.parametrize("id_w", [1e-9, 1e-7, 2.5e-5, 1e-4])
def test_vgs_for_gives_back_the_current(table, vds, id_w):
    vgs = table.vgs_for(0.13, vds, id_w)
    assert 0 < vgs < 1.35
    assert table.at(0.13, vds, vgs)["id_w"] == near(id_w, 1e-9)


def test_vgs_for_a_row_gives_its_vgs(table):
    current = table.at(0.26, 0.8, 0.45)["id_w"]
    assert table.vgs_for(0.26, 0.8, current) == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("id_w, match", [(1e-13, "not reached at vds 0.8"), (1e-2, "not reached at vds 0.8")])
def test_vgs_for_outside_the_table_fails(table, id_w, match):
    with pytest.raises(gmid.GmidError, match=match) as refusal:
        table.vgs_for(0.13, 0.8, id_w)
    assert NAME in str(refusal.value)


@pytest.mark.parametrize("id_w", [0.0, -1e-5, float("nan")])
def test_current_that_is_not_positive_fails(table, id_w):
    with pytest.raises(gmid.GmidError, match="not a positive current"):
        table.vgs_for(0.13, 0.8, id_w)
    with pytest.raises(gmid.GmidError, match="not a positive current"):
        table.diode_vgs(0.13, id_w)


def test_vgs_for_outside_vds_fails(table):
    with pytest.raises(gmid.GmidError, match="vds 1.4 V is outside"):
        table.vgs_for(0.13, 1.4, 1e-5)


@pytest.mark.parametrize("length", [0.13, 0.26])
@pytest.mark.parametrize("id_w", [1e-6, 2.5e-5, 1e-4])
def test_diode_vgs_gives_back_the_current(table, length, id_w):
    vgs = table.diode_vgs(length, id_w)
    assert 0.25 <= vgs <= 1.35
    assert table.at(length, vgs, vgs)["id_w"] == near(id_w, 1e-9)


@pytest.mark.parametrize("id_w", [1e-9, 1e-2])
def test_diode_vgs_outside_the_table_fails(table, id_w):
    with pytest.raises(gmid.GmidError, match="not reached with vds = vgs") as refusal:
        table.diode_vgs(0.13, id_w)
    assert NAME in str(refusal.value)


def test_current_reached_twice_fails(tmp_path):
    def bump(lines):
        # a spike at vgs 0.3 makes id_w(vgs) fall again after it
        index = next(i for i, line in enumerate(lines) if line.startswith("0.13,0.8,0.3,"))
        fields = lines[index].split(",")
        fields[3] = "1e-5"
        lines[index] = ",".join(fields)

    bumped = gmid.load(edited(tmp_path, bump).parent, "nmos", "tt", 27)
    with pytest.raises(gmid.GmidError, match="more than one vgs") as refusal:
        bumped.vgs_for(0.13, 0.8, 5e-6)
    assert str(tmp_path) in str(refusal.value)


def test_missing_file_fails(tmp_path):
    refused(tmp_path / NAME, match="no gm/ID table")


def test_missing_column_fails(tmp_path):
    def rename(lines):
        lines[HEADER_LINES] = lines[HEADER_LINES].replace("gds_w", "gds")

    refused(edited(tmp_path, rename), match="no column gds_w")


@pytest.mark.parametrize("text, match", [("abc", "line 20 is not numeric"), ("", "line 20 is not numeric"),
                                         ("nan", "line 20 holds a value that is not finite")])
def test_garbled_value_fails(tmp_path, text, match):
    def garble(lines):
        fields = lines[19].split(",")
        fields[5] = text
        lines[19] = ",".join(fields)

    refused(edited(tmp_path, garble), match=match)


def test_short_row_fails(tmp_path):
    def cut(lines):
        lines[19] = lines[19].rsplit(",", 1)[0]

    refused(edited(tmp_path, cut), match=f"line 20 has {len(gmid.COLUMNS) - 1} fields, expected {len(gmid.COLUMNS)}")


@pytest.mark.parametrize("old, new, match", [("0.13,0.8,0.6,", "0.13,0.7,0.6,", "vds 0.7, the grid holds"),
                                             ("0.13,0.8,0.6,", "0.13,0.8,0.625,", "vgs 0.625, off the grid"),
                                             ("0.13,0.8,0.6,", "0.13,0.8,1.4,", "vgs 1.4, off the grid"),
                                             ("0.13,0.8,0.6,", "0.13,0.8,0.55,", "repeats l_um 0.13 vds 0.8 vgs 0.55"),
                                             ("0.13,0.8,0.6,", "-0.13,0.8,0.6,", "l_um -0.13")])
def test_wrong_grid_fails(tmp_path, old, new, match):
    def move(lines):
        index = next(i for i, line in enumerate(lines) if line.startswith(old))
        lines[index] = new + lines[index].removeprefix(old)

    refused(edited(tmp_path, move), match=match)


def test_missing_row_fails(tmp_path):
    def drop(lines):
        index = next(i for i, line in enumerate(lines) if line.startswith("0.26,1.35,1.2,"))
        del lines[index]

    refused(edited(tmp_path, drop), match="no row for l_um 0.26 vds 1.35 vgs 1.2")


def test_no_rows_fails(tmp_path):
    def empty(lines):
        del lines[HEADER_LINES + 1:]

    refused(edited(tmp_path, empty), match="no data rows")


@pytest.mark.parametrize("old, new, match", [("# vgs_step 0.05", "# vgs_step 0.07", "does not divide"),
                                             ("# vgs_step 0.05", "# vgs_step 0.15", "off the grid"),
                                             ("# vgs_step 0.05", "# vgs_step fine", "is not a number"),
                                             ("# vgs_step 0.05", "# step 0.05", "no '# vgs_step' line"),
                                             ("# corner mos_tt", "# corner mos_ss", "corner mos_ss, expected mos_tt"),
                                             ("# temperature 27", "# temperature 85", "temperature 85, expected 27")])
def test_wrong_header_fails(tmp_path, old, new, match):
    def change(lines):
        lines[lines.index(old)] = new

    refused(edited(tmp_path, change), match=match)


def test_table_of_the_other_device_fails(tmp_path):
    path = edited(tmp_path, lambda lines: None, name="pmos_tt_27.csv")
    refused(path, device="pmos", match="device sg13_lv_nmos, expected sg13_lv_pmos")


def test_every_column_is_finite_and_currents_rise(table):
    for length in table.lengths:
        block = table.blocks[length]
        assert np.isfinite(block).all()
        assert (np.diff(block[:, :, gmid.COLUMNS.index("id_w")], axis=1) > 0).all()
        assert math.isclose(block[0, -1, gmid.COLUMNS.index("vgs")], 1.35)
