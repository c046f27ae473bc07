import statistics

import pytest

from cartis import mixed

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "mixed"
TOP = CASES / "top.spice"
CELLS = ("cell_a", "cell_b")


def block(text, cell):
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    end = next(number for number in range(start, len(lines)) if lines[number].lower().startswith(".ends"))
    return lines[start:end + 1]


# netlist

def test_extracted_cells_replace_their_schematics():
    text = mixed.mixed(TOP, CASES / "extracted", CELLS)
    for cell in CELLS:
        extracted = (CASES / "extracted" / f"{cell}.spice").read_text()
        assert block(text, cell) == block(extracted, cell)
        assert text.count(f".subckt {cell} ") == 1
        assert f"sch_path: xschem/{cell}.sch" not in text
    assert "XM1 out in vss vss sg13_lv_nmos w=6u" not in text
    assert "XRB vdd vb vss rhigh w=0.5e-6 l=20e-6" not in text


def test_line_and_top_stay_as_drawn():
    text = mixed.mixed(TOP, CASES / "extracted", CELLS)
    schematic = TOP.read_text()
    for cell in ("top", "line"):
        assert block(text, cell) == block(schematic, cell)
    assert "** sch_path: xschem/line.sch" in text
    assert text.splitlines()[0].startswith("* cell_a cell_b from ")


def test_written_file_equals_text(tmp_path):
    output = tmp_path / "mixed" / "top.spice"
    text = mixed.write(TOP, CASES / "extracted", output, CELLS)
    assert output.read_text() == text
    assert not output.with_suffix(".part").exists()


def test_missing_extracted_file():
    with pytest.raises(mixed.MixedError, match=r"absent/cell_b\.spice: no such netlist"):
        mixed.mixed(TOP, CASES / "absent", ("cell_b",))


def test_missing_top_netlist():
    with pytest.raises(mixed.MixedError, match="nothing.spice: no such netlist"):
        mixed.mixed(CASES / "nothing.spice", CASES / "extracted", CELLS)


def test_missing_subcircuit_in_top():
    with pytest.raises(mixed.MixedError, match="top.spice: no subcircuit cell_c"):
        mixed.mixed(TOP, CASES / "extracted", ("cell_a", "cell_c"))


def test_missing_subcircuit_in_extracted_file():
    with pytest.raises(mixed.MixedError, match="cell_a.spice: no subcircuit cell_a"):
        mixed.mixed(TOP, CASES / "other_name", ("cell_a",))


def test_ports_differ_from_schematic():
    with pytest.raises(mixed.MixedError, match="ports of cell_a are 'out in vb vdd vss', "
                                               "the schematic's are 'in out vb vdd vss'"):
        mixed.mixed(TOP, CASES / "ports", ("cell_a",))


def test_subcircuit_twice_in_extracted_file():
    with pytest.raises(mixed.MixedError, match="subcircuit cell_a is defined twice, on lines 2 and 5"):
        mixed.mixed(TOP, CASES / "twice", ("cell_a",))


def test_subcircuit_twice_in_top():
    with pytest.raises(mixed.MixedError, match="subcircuit cell_b is defined twice"):
        mixed.mixed(CASES / "top_twice.spice", CASES / "extracted", CELLS)


def test_unclosed_subcircuit():
    with pytest.raises(mixed.MixedError, match=r"\.subckt cell_b has no \.ends"):
        mixed.mixed(CASES / "top_unclosed.spice", CASES / "extracted", CELLS)


def test_command_reports_a_missing_file(tmp_path, capsys):
    output = tmp_path / "top.spice"
    assert mixed.main(["netlist", "--netlist", str(TOP), "--extracted", str(CASES / "absent"),
                       "--output", str(output)]) == 1
    assert "cartis.mixed: " in capsys.readouterr().err
    assert not output.exists()


# summary of the sample runs

def sample_runs(folder, samples, prefix="tt_temp_27.0_vdd_1.2"):
    for number, figures in enumerate(samples, start=1):
        run = folder / "spec" / "rf" / f"{prefix}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return folder


def sample(s21_4g, s21_min, idd):
    return {"s21_4g_db": s21_4g, "s21_min_db": s21_min, "idd_ma": idd}


FIRST_LOW = [sample(6.5, 5.9, 11.0), sample(14.0, 12.2, 24.0), sample(12.0, 10.0, 20.0)]


@pytest.mark.parametrize("order", [FIRST_LOW, FIRST_LOW[::-1]], ids=["low_first", "low_last"])
def test_summary_picks_extremes_in_either_order(tmp_path, order):
    found = mixed.summary(mixed.samples(sample_runs(tmp_path, order), 3))
    assert found["samples"] == 3
    assert found["s21_4g_least_db"] == 6.5
    assert found["s21_4g_greatest_db"] == 14.0
    assert found["s21_4g_sigma_db"] == pytest.approx(statistics.stdev([6.5, 14.0, 12.0]))
    assert found["s21_least_db"] == 5.9
    assert (found["idd_least_ma"], found["idd_greatest_ma"]) == (11.0, 24.0)


def test_summary_table(tmp_path):
    sample_runs(tmp_path / "ss", FIRST_LOW, prefix="ss_temp_85.0_vdd_1.08")
    text = mixed.table([f"ss={tmp_path / 'ss'}"], 3)
    header, row = text.splitlines()
    assert header.split()[:3] == ["run", "samples", "s21_4g_least_db"]
    assert row.split()[:4] == ["ss", "3", "6.500", "14.000"]


def test_summary_missing_sample(tmp_path):
    sample_runs(tmp_path, FIRST_LOW[:2])
    with pytest.raises(mixed.MixedError, match=r"sample runs \[1, 2\], not 1 to 3"):
        mixed.samples(tmp_path, 3)


def test_summary_no_runs(tmp_path):
    with pytest.raises(mixed.MixedError, match="sample runs none, not 1 to 30"):
        mixed.samples(tmp_path, 30)


def test_summary_missing_log(tmp_path):
    sample_runs(tmp_path, FIRST_LOW)
    (tmp_path / "spec" / "rf" / "tt_temp_27.0_vdd_1.2_sample_2" / "run.log").unlink()
    with pytest.raises(mixed.MixedError, match="sample_2/run.log: no such log"):
        mixed.samples(tmp_path, 3)


def test_summary_garbled_figure(tmp_path):
    sample_runs(tmp_path, [FIRST_LOW[0], sample("nan", 12.2, 24.0), FIRST_LOW[2]])
    with pytest.raises(mixed.MixedError, match="sample_2/run.log: no figure s21_4g_db"):
        mixed.samples(tmp_path, 3)


def test_summary_needs_two_samples():
    with pytest.raises(mixed.MixedError, match="a spread needs two at least"):
        mixed.summary([FIRST_LOW[0]])


def test_summary_refuses_run_without_folder():
    with pytest.raises(mixed.MixedError, match="'tt' is not NAME=FOLDER"):
        mixed.table(["tt"], 30)


def test_extracted_line_replaces_its_schematic():
    text = mixed.mixed(TOP, CASES / "extracted", CELLS, CASES / "lines", ("line",))
    assert block(text, "line") == block((CASES / "lines" / "line.spice").read_text(), "line")
    assert "** sch_path: xschem/line.sch" not in text
    assert " line from " in text.splitlines()[0]
    assert block(text, "top") == block(TOP.read_text(), "top")


def test_missing_extracted_line():
    with pytest.raises(mixed.MixedError, match=r"extracted/line\.spice: no such netlist"):
        mixed.mixed(TOP, CASES / "extracted", CELLS, CASES / "extracted", ("line",))
