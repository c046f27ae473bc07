import pytest

from cartis import design, predict, size, spec

from conftest import BUILD, ROOT

DESIGN = ROOT / "design" / "matrix_da.json"
PARASITICS = ROOT / "design" / "parasitics.json"
SPEC = ROOT / "specs" / "matrix_da.yaml"
TABLES = BUILD / "gmid"


def tables():
    if not (TABLES / ".swept").is_file():
        pytest.fail(f"{TABLES} holds no swept tables; run make first")
    return str(TABLES)


def test_judge_with_the_extracted_cells_loses_gain_at_8ghz():
    amplifier = design.amplifier(DESIGN)
    bare = size.figures_at(amplifier, tables(), "ss", 85.0, 1.08, 1e-9)
    drawn = size.figures_at(amplifier, tables(), "ss", 85.0, 1.08, 1e-9, str(PARASITICS))
    # the extraction adds capacitance on every line node, so the upper band falls and the current stays
    assert drawn["s21_min_db"] < bare["s21_min_db"] - 1.0
    assert drawn["idd_ma"] == pytest.approx(bare["idd_ma"], rel=1e-6)


def test_sizing_refuses_a_missing_table(tmp_path, capsys):
    status = size.main(["--design", str(DESIGN), "--tables", tables(), "--rounds", "0", "--jobs", "1",
                        "--parasitics", str(tmp_path / "none.json"), "--output", str(tmp_path / "sized.json")])
    assert status == 1
    assert "none.json: no such table of parasitics" in capsys.readouterr().err
    assert not (tmp_path / "sized.json").exists()


def test_prediction_refuses_a_garbled_table(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    with pytest.raises(Exception, match="garbled.json: not JSON"):
        predict.predict(DESIGN, spec.load(SPEC), tables(), 1, str(garbled))


def test_prediction_names_the_table_it_used(tmp_path):
    output = tmp_path / "predicted.csv"
    status = predict.main(["--design", str(DESIGN), "--spec", str(SPEC), "--tables", tables(), "--output",
                           str(output), "--jobs", "4", "--parasitics", str(PARASITICS)])
    assert status == 0
    assert f"with the extracted cells of {PARASITICS}" in output.read_text().splitlines()[1]
