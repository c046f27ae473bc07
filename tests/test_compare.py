import pytest

from cartis import gmid, model

from conftest import BUILD, ROOT
from test_bias_solution import garbled

DESIGNS = ROOT / "tests" / "cases" / "designs"
TABLES = BUILD / "gmid"


def refused(tmp_path):
    """refused_tail with one mirror 100 times wider, so that the model refuses it at every corner."""
    return garbled(tmp_path)


def agreement(name, corner, difference):
    return model.Agreement(f"{name}.json", corner, 27.0, 1.2, (
        ("s21", 1e9, 10.0 + difference, 10.0, model.LIMITS["s21"]),
        ("level", "x_0", 0.4, 0.401, model.LIMITS["level"])))


def refusal(name, corner):
    return model.Refusal(f"{name}.json", corner, 85.0, 1.08, f"{name}.json: bias_cell at {corner}: no solution")


# the report

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)], ids=["refusal last", "refusal first"])
def test_report_keeps_every_row_and_names_the_refusal(order):
    results = [agreement("good", "tt", 0.5), agreement("other", "ss", -0.5), refusal("bad", "ss")]
    lines, status = model.report([results[index] for index in order])
    text = "\n".join(lines)
    assert "| good | tt, 27 C, 1.2 V | +0.50 |" in text
    assert "| other | ss, 27 C, 1.2 V | -0.50 |" in text
    assert "refused: bad at ss, 85 C, 1.08 V: bad.json: bias_cell at ss: no solution" in lines
    assert status == 1


@pytest.mark.parametrize("difference, status", [(1.49, 0), (1.51, 1), (-1.51, 1)])
def test_report_status_of_agreements_alone(difference, status):
    lines, found = model.report([agreement("good", "tt", difference)])
    assert found == status
    assert any(line.startswith("miss: good tt s21") for line in lines) == bool(status)


def test_report_with_nothing_compared():
    lines, status = model.report([refusal("bad", "tt")])
    assert lines[0] == "no comparison ran"
    assert status == 1


def test_attempt_turns_an_error_into_a_refusal(tmp_path):
    found = model.attempt(DESIGNS / "missing.json", "tt", 27.0, 1.2, tmp_path / "run", TABLES)
    assert isinstance(found, model.Refusal)
    assert "missing.json: no such design file" in found.message


# the command

@pytest.mark.parametrize("first", [True, False], ids=["refused first", "refused last"])
def test_one_refused_design_keeps_the_others(tmp_path, capsys, first):
    if not (TABLES / gmid.table_name("nmos", "ss", 85.0)).is_file():
        pytest.fail(f"{TABLES} has no table of ss at 85 C; run make first")
    bad, good = refused(tmp_path), DESIGNS / "flat.json"
    designs = [bad, good] if first else [good, bad]
    status = model.main(["compare", *map(str, designs), "--tables", str(TABLES), "--folder", str(tmp_path / "runs"),
                         "--jobs", "3"])
    output = capsys.readouterr().out
    rows = [line for line in output.splitlines() if line.startswith("| flat |")]
    assert len(rows) == len(model.CORNERS), output
    for corner, temperature, vdd in model.CORNERS:
        assert f"refused: garbled at {corner}, {temperature:g} C, {vdd:g} V: {bad}: bias_cell at {corner}" in output
    assert status == 1
