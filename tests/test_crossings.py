import re
import shutil
import tomllib

import pytest
import yaml

from cartis import crossings, spec
from cartis.crossings import CrossingError
from cartis.spec import Crossing

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "crossings"
SPEC = ROOT / "specs" / "matrix_da.yaml"
CONFIG = ROOT / "signoff" / "crossings.toml"

EDGE_NF = Crossing("edge_nf", "ss", "res_wcs", "cap_wcs", 85.0, 1.08, True)
EDGE_S21 = Crossing("edge_s21", "ss", "res_wcs", "cap_wcs", -40.0, 1.08, True)
FAST = Crossing("fast", "ff", "res_bcs", "cap_bcs", 27.0, 1.32, False)
NO_FIGURES = Crossing("no_figures", "ss", "res_bcs", "cap_bcs", 85.0, 1.08, False)
GARBLED = Crossing("garbled", "ss", "res_bcs", "cap_bcs", 27.0, 1.2, False)
TYPICAL_PASSIVES = Crossing("typical_passives", "ff", "res_wcs", "cap_wcs", 27.0, 1.2, False)
TARGETS = {"s21_min_db": spec.Bound("s21_min_db", 8.5, None), "nf_avg_db": spec.Bound("nf_avg_db", None, 7.5)}


@pytest.fixture(scope="module")
def loaded():
    return spec.load(SPEC)


def lay_out(folder, *cases):
    """Each case's deck and log where signoff sim leaves them under FOLDER/NAME."""
    for crossing in cases:
        run = folder / crossing.name / "spec" / "rf" / crossings.run_name(crossing)
        run.mkdir(parents=True)
        shutil.copy(CASES / f"{crossing.name}.sp", run / "run.sp")
        shutil.copy(CASES / f"{crossing.name}.txt", run / "run.log")
    return folder


def rows(text):
    lines = text.splitlines()
    header = lines[0].split()
    table = {}
    for line in lines[1:]:
        if not line:
            break
        cells = line.split()
        table[cells[0]] = dict(zip(header, cells))
    return table


def worst_lines(text):
    return [line for line in text.splitlines() if line.startswith("worst ")]


# the configuration and the specification

def test_signoff_corners_equal_the_crossings(loaded):
    with CONFIG.open("rb") as stream:
        config = tomllib.load(stream)
    assert config["include"] == "signoff/matrix_da.toml"
    corners = [(corner["name"], corner["process"], f"res_{corner['res']}", f"cap_{corner['cap']}",
                float(corner["temp"]), float(corner["vdd"])) for corner in config["corner"]]
    assert corners == [(crossing.name, crossing.process, crossing.resistors, crossing.capacitors,
                        crossing.temperature, crossing.vdd) for crossing in loaded.crossings]


def test_make_runs_every_crossing(loaded):
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    listed = re.search(r"^CROSSINGS := (.*)$", text, re.MULTILINE)
    assert listed, "the Makefile has no CROSSINGS list"
    assert listed.group(1).split() == [crossing.name for crossing in loaded.crossings]


def test_at_arguments(loaded):
    assert crossings.at_arguments(crossings.named(loaded, "slow_cold")) == "--at temp=-40 --at vdd=1.08"
    assert crossings.at_arguments(crossings.named(loaded, "fast_hot_high")) == "--at temp=85 --at vdd=1.32"
    with pytest.raises(CrossingError, match="matrix_da.yaml: no crossing nokit"):
        crossings.named(loaded, "nokit")


# figures of one run

def test_figures_of_a_run(tmp_path):
    found = crossings.read_run(lay_out(tmp_path, FAST) / "fast", FAST)
    assert {name: found[name] for name in crossings.FIGURES} == {
        "s21_min_db": 12.25, "nf_avg_db": 6.02, "s11_max_db": -11.9, "s22_max_db": -8.71, "idd_ma": 27.4}


def test_missing_run_folder_names_the_crossing(tmp_path):
    with pytest.raises(CrossingError, match=r"crossing fast: no run folder .*/fast$"):
        crossings.summary(lay_out(tmp_path, EDGE_NF), [EDGE_NF, FAST], TARGETS)


def test_run_without_figures_names_the_crossing(tmp_path):
    with pytest.raises(CrossingError, match=r"crossing no_figures: .*/run\.log holds no figures"):
        crossings.summary(lay_out(tmp_path, FAST, NO_FIGURES), [FAST, NO_FIGURES], TARGETS)


def test_garbled_figure_names_the_crossing(tmp_path):
    with pytest.raises(CrossingError, match=r"crossing garbled: .*/run\.log:\d+ is garbled: 'nf_avg_db = nan'"):
        crossings.summary(lay_out(tmp_path, GARBLED), [GARBLED], TARGETS)


def test_missing_figure_names_the_crossing(tmp_path):
    run = lay_out(tmp_path, FAST) / "fast" / "spec" / "rf" / crossings.run_name(FAST) / "run.log"
    run.write_text("".join(line + "\n" for line in run.read_text().splitlines() if not line.startswith("idd_ma")))
    with pytest.raises(CrossingError, match=r"crossing fast: .*/run\.log has no figure idd_ma"):
        crossings.summary(tmp_path, [FAST], TARGETS)


def test_missing_log_names_the_crossing(tmp_path):
    (lay_out(tmp_path, FAST) / "fast" / "spec" / "rf" / crossings.run_name(FAST) / "run.log").unlink()
    with pytest.raises(CrossingError, match=r"crossing fast: no log .*/run\.log"):
        crossings.summary(tmp_path, [FAST], TARGETS)


def test_deck_without_the_passive_corners_is_refused(tmp_path):
    with pytest.raises(CrossingError, match=r"crossing typical_passives: .*run\.sp takes cornerRES\.lib res_typ, "
                                            r"not res_wcs"):
        crossings.summary(lay_out(tmp_path, TYPICAL_PASSIVES), [TYPICAL_PASSIVES], TARGETS)


def test_run_at_another_supply_is_refused(tmp_path):
    lay_out(tmp_path, FAST)
    other = Crossing("fast", "ff", "res_bcs", "cap_bcs", 27.0, 1.2, False)
    with pytest.raises(CrossingError, match=r"crossing fast: runs fast_temp_27\.0_vdd_1\.32 under .*, "
                                            r"not fast_temp_27\.0_vdd_1\.2 alone"):
        crossings.summary(tmp_path, [other], TARGETS)


def test_second_run_in_a_folder_is_refused(tmp_path):
    lay_out(tmp_path, FAST)
    (tmp_path / "fast" / "spec" / "rf" / "fast_temp_85.0_vdd_1.32").mkdir()
    with pytest.raises(CrossingError, match="crossing fast: runs fast_temp_27.0_vdd_1.32, fast_temp_85.0_vdd_1.32"):
        crossings.summary(tmp_path, [FAST], TARGETS)


# the table

def test_targets_just_met_and_just_missed(tmp_path):
    table = rows(crossings.summary(lay_out(tmp_path, EDGE_NF, EDGE_S21), [EDGE_NF, EDGE_S21], TARGETS))
    assert (table["edge_nf"]["s21_min_db"], table["edge_nf"]["s21_target"]) == ("8.500", "met")
    assert (table["edge_nf"]["nf_avg_db"], table["edge_nf"]["nf_target"]) == ("7.510", "missed")
    assert (table["edge_s21"]["s21_min_db"], table["edge_s21"]["s21_target"]) == ("8.490", "missed")
    assert (table["edge_s21"]["nf_avg_db"], table["edge_s21"]["nf_target"]) == ("7.500", "met")


def test_table_columns(tmp_path):
    table = rows(crossings.summary(lay_out(tmp_path, FAST), [FAST], TARGETS))
    assert table["fast"] == {"crossing": "fast", "process": "ff", "resistors": "res_bcs", "capacitors": "cap_bcs",
                             "temp_c": "27", "vdd_v": "1.32", "judged": "no", "s21_min_db": "12.250",
                             "nf_avg_db": "6.020", "s11_max_db": "-11.900", "s22_max_db": "-8.710",
                             "idd_ma": "27.400", "s21_target": "met", "nf_target": "met"}


@pytest.mark.parametrize("order", [[EDGE_NF, FAST, EDGE_S21], [EDGE_S21, FAST, EDGE_NF]],
                         ids=["least_s21_last", "least_s21_first"])
def test_worst_crossing_in_either_order(tmp_path, order):
    text = crossings.summary(lay_out(tmp_path, *order), order, TARGETS)
    assert worst_lines(text) == ["worst least S21: edge_s21, 8.490 dB against >= 8.5 dB, missed",
                                 "worst average NF: edge_nf, 7.510 dB against <= 7.5 dB, missed"]
    assert list(rows(text)) == [crossing.name for crossing in order]


def written_spec(folder, entries):
    data = yaml.safe_load(SPEC.read_text())
    data["crossings"] = entries
    if not entries:
        del data["crossings"], data["crossing_targets"]
    path = folder / "spec.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def test_command_prints_the_table(tmp_path, capsys):
    lay_out(tmp_path, FAST)
    path = written_spec(tmp_path, [{"name": "fast", "process": "ff", "resistors": "res_bcs", "capacitors": "cap_bcs",
                                    "temperature": "27 C", "supply": "1.32 V"}])
    assert crossings.main(["--spec", str(path), "summary", str(tmp_path)]) == 0
    assert rows(capsys.readouterr().out)["fast"]["s21_target"] == "met"
    assert crossings.main(["--spec", str(path), "summary", str(tmp_path / "absent")]) == 1
    assert "cartis.crossings: crossing fast: no run folder" in capsys.readouterr().err


def test_command_refuses_a_specification_without_crossings(tmp_path, capsys):
    path = written_spec(tmp_path, [])
    assert crossings.main(["--spec", str(path), "summary", str(tmp_path)]) == 1
    assert "the specification names no crossings" in capsys.readouterr().err


def limits(s22):
    return {"s11_max_db": spec.Bound("s11_max_db", None, -10.0), "s22_max_db": spec.Bound("s22_max_db", None, s22)}


@pytest.mark.parametrize("order", [[EDGE_NF, FAST, EDGE_S21], [EDGE_S21, FAST, EDGE_NF]],
                         ids=["highest_s22_middle_last", "highest_s22_middle_first"])
def test_worst_crossing_of_the_limits_in_either_order(tmp_path, order):
    text = crossings.summary(lay_out(tmp_path, *order), order, TARGETS, limits(-8.72))
    assert worst_lines(text)[2:] == ["worst highest S11: fast, -11.900 dB against <= -10 dB, met",
                                     "worst highest S22: fast, -8.710 dB against <= -8.72 dB, missed"]


def test_s22_limit_just_met(tmp_path):
    text = crossings.summary(lay_out(tmp_path, EDGE_NF, FAST), [EDGE_NF, FAST], TARGETS, limits(-8.71))
    assert worst_lines(text)[3] == "worst highest S22: fast, -8.710 dB against <= -8.71 dB, met"


def test_summary_without_limits_holds_the_targets_alone(tmp_path):
    text = crossings.summary(lay_out(tmp_path, FAST), [FAST], TARGETS)
    assert [line.split(":")[0] for line in worst_lines(text)] == ["worst least S21", "worst average NF"]
