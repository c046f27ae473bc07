import json
import math

import pytest

from cartis import parasitics

from conftest import BUILD, ROOT

DESIGN = ROOT / "design" / "matrix_da.json"
TABLE = ROOT / "design" / "parasitics.json"
CASES = ROOT / "tests" / "cases" / "parasitics"
JOBS = 3


def refit_from(folder, extracted=BUILD / "extracted", netlists=BUILD / "netlist"):
    try:
        table, _ = parasitics.fit(DESIGN, netlists, extracted, folder, jobs=JOBS)
    except parasitics.ParasiticsError as error:
        pytest.fail(str(error))
    return table


@pytest.fixture(scope="module")
def refit(tmp_path_factory):
    return refit_from(tmp_path_factory.mktemp("parasitics"))


def copied_extraction(tmp_path, cell, change):
    """The six extracted column cells in a folder of their own, CELL's text passed through CHANGE."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    for name in parasitics.cell_names():
        path = BUILD / "extracted" / f"{name}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
        text = path.read_text()
        (tmp_path / path.name).write_text(change(text) if name == cell else text)
    return tmp_path


# the committed table against the drawing (design review E4)

def test_committed_table_holds(refit):
    committed = parasitics.load(TABLE)
    messages = parasitics.compare(committed, refit)
    assert not messages, "design/parasitics.json is stale; run make parasitics\n" + "\n".join(messages)


def test_extraction_holds_no_source_resistance(refit):
    for base in ("cascaded_cell", "cs_cell"):
        assert refit[base]["source"]["fit"] == 0.0
        assert refit[base]["source"]["columns"] == [0.0, 0.0, 0.0]


def test_missing_extraction_fails(tmp_path):
    folder = copied_extraction(tmp_path / "extracted", "cs_cell_1", lambda text: text)
    (folder / "cs_cell_1.spice").unlink()
    with pytest.raises(parasitics.ParasiticsError, match="cs_cell_1.spice is missing; run make first"):
        parasitics.fit(DESIGN, BUILD / "netlist", folder, tmp_path / "runs")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="cascaded_cell_0.spice is missing; run make first"):
        parasitics.fit(DESIGN, tmp_path, BUILD / "extracted", tmp_path / "runs")


def test_missing_table_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no such table"):
        parasitics.load(tmp_path / "parasitics.json")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "parasitics.json"
    path.write_text('{"cascaded_cell": ')
    with pytest.raises(parasitics.ParasiticsError, match="not JSON"):
        parasitics.load(path)


def test_unlabelled_internal_net_fails(tmp_path):
    folder = copied_extraction(tmp_path / "extracted", "cascaded_cell_1",
                               lambda text: text.replace(" x ", " net_1 ").replace(" x\n", " net_1\n"))
    with pytest.raises(parasitics.ParasiticsError, match="no net x in cascaded_cell_1"):
        parasitics.fit(DESIGN, BUILD / "netlist", folder, tmp_path / "runs")


def test_stale_extraction_fails(tmp_path):
    def narrower(text):
        line = next(line for line in text.splitlines() if " g3 " in line and " w=3u " in line)
        return text.replace(line, line.replace(" w=3u ", " w=2u "), 1)

    folder = copied_extraction(tmp_path / "extracted", "cs_cell_2", narrower)
    # one 3 um finger drawn 2 um wide
    drawn = json.loads(DESIGN.read_text())["cells"]["cs_cell_2"]["m3"]["w"] - 1.0
    with pytest.raises(parasitics.ParasiticsError, match=f"cs_cell_2.spice: m3 is {drawn:g} um wide"):
        parasitics.fit(DESIGN, BUILD / "netlist", folder, tmp_path / "runs")


# source resistance

SOURCE = parasitics.FIGURES["cascaded_cell"][-1]


def lines_of(tmp_path, change):
    path = BUILD / "extracted" / "cascaded_cell_0.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    copied = tmp_path / "cascaded_cell_0.spice"
    copied.write_text(change(path.read_text()))
    return parasitics.subcircuit("cascaded_cell_0", copied), copied


def test_floating_net_ties_are_no_source_resistance(tmp_path):
    lines, path = lines_of(tmp_path, lambda text: text)
    assert any(line.lower().startswith("rfloat") for line in lines)
    assert parasitics.source_resistance("cascaded_cell_0", lines, path, SOURCE) == 0.0


def test_finger_off_vss_is_refused(tmp_path):
    def moved(text):
        text = text.replace("X0 vss in x vss", "X0 s0 in x vss", 1)
        return text.replace("Rfloat0", "Rw0 s0 vss 0.4\nRfloat0", 1)

    lines, path = lines_of(tmp_path, moved)
    with pytest.raises(parasitics.ParasiticsError, match="finger x0 of m1 sits between s0 and x"):
        parasitics.source_resistance("cascaded_cell_0", lines, path, SOURCE)


def test_wiring_resistor_is_refused(tmp_path):
    lines, path = lines_of(tmp_path, lambda text: text.replace("Rfloat0", "Rw0 x vss 10\nRfloat0", 1))
    with pytest.raises(parasitics.ParasiticsError, match="resistor rw0 between x and vss is wiring resistance"):
        parasitics.source_resistance("cascaded_cell_0", lines, path, SOURCE)


def test_weak_tie_is_wiring(tmp_path):
    def weakened(text):
        tie = next(line for line in text.splitlines() if line.startswith("Rfloat0 "))
        return text.replace(tie, tie.replace(" 1e15", " 1e9"), 1)

    lines, path = lines_of(tmp_path, weakened)
    net = next(line for line in path.read_text().splitlines() if line.startswith("Rfloat0 ")).split()[1]
    with pytest.raises(parasitics.ParasiticsError, match=f"resistor rfloat0 between {net} and 0"):
        parasitics.source_resistance("cascaded_cell_0", lines, path, SOURCE)


# the measurement on a netlist of known answer

def known_admittance(middle):
    omega = 2 * math.pi * parasitics.FREQUENCY
    node = 1 / (1 / 1e3 + 1j * omega * middle)
    return 1 / (1e3 + node)


def test_capacitance_of_a_known_rc_cell(tmp_path):
    lines = {label: parasitics.mixed.extracted("rc_cell", CASES / f"rc_cell_{label}.spice", ("in", "out", "vss"))
             for label in ("schematic", "extracted")}
    levels = {"in": ("0", 0.0), "out": ("0", 0.0), "vss": ("0", 0.0)}
    measured = [("in", "port"), ("out", "port"), ("mid", "node")]
    extra, _ = parasitics.extra_capacitance("rc_cell", lines, [], levels, ("mid",), measured, tmp_path)
    omega = 2 * math.pi * parasitics.FREQUENCY
    through = (known_admittance(230e-15) - known_admittance(200e-15)).imag / omega * 1e15
    assert extra["in"] == pytest.approx(120.0 + through, rel=0.01)
    assert extra["out"] == pytest.approx(70.0 + through, rel=0.01)
    assert extra["mid"] == pytest.approx(30.0, rel=0.01)


def test_fit_through_the_origin():
    # 10 fF on 10 um and 24 fF on 20 um: k = (100 + 480) / (100 + 400) = 1.16 fF/um
    per_width, fitted = parasitics.scaled("port", [10.0, 20.0], [10.0, 24.0])
    assert per_width == pytest.approx([1.0, 1.2])
    assert fitted == pytest.approx(1.16)
    per_width, fitted = parasitics.scaled("source", [10.0, 20.0], [0.5, 0.3])
    assert per_width == pytest.approx([5.0, 6.0])
    assert fitted == pytest.approx(5.5)


# the comparison

def table(value=1.0):
    found = {"conditions": {"corner": "tt", "temperature_c": 27.0, "vdd_v": 1.2, "frequency_hz": 1e9}}
    for base, figures in parasitics.FIGURES.items():
        found[base] = {}
        for figure in figures:
            number = 0.0 if figure.kind == "source" else value
            found[base][figure.name] = {"net": figure.net, "per": figure.device, "unit": parasitics.unit(figure),
                                        "fit": number, "columns": [number] * 3, "widths_um": [1.0] * 3}
    return found


def changed(change):
    found = table()
    change(found)
    return found


def test_equal_tables_hold():
    assert parasitics.compare(table(), table()) == []


@pytest.mark.parametrize("factor", [1.0199, 0.9801])
def test_move_inside_two_percent_holds(factor):
    refit = changed(lambda found: found["cs_cell"]["middle"].update(fit=factor))
    assert parasitics.compare(table(), refit) == []


@pytest.mark.parametrize("factor", [1.0201, 0.9799])
def test_fit_just_past_two_percent_moves(factor):
    refit = changed(lambda found: found["cs_cell"]["middle"].update(fit=factor))
    messages = parasitics.compare(table(), refit)
    assert len(messages) == 1 and messages[0].startswith("cs_cell.middle.fit: 1 committed"), messages


@pytest.mark.parametrize("factor", [1.0201, 0.9799])
def test_column_just_past_two_percent_moves(factor):
    refit = changed(lambda found: found["cascaded_cell"]["gate2"]["columns"].__setitem__(2, factor))
    messages = parasitics.compare(table(), refit)
    assert len(messages) == 1 and messages[0].startswith("cascaded_cell.gate2.columns[2]"), messages


def test_move_is_taken_against_the_committed_figure():
    # 1.0201 is 2.01% above 1, but 1 is 1.97% below 1.0201
    committed = changed(lambda found: found["cs_cell"]["input"].update(fit=1.0201))
    assert parasitics.compare(table(), committed) != []
    assert parasitics.compare(committed, table()) == []


@pytest.mark.parametrize("resistance, moves", [(0.99, False), (-0.99, False), (1.01, True), (-1.01, True)])
def test_zero_resistance_moves_past_its_floor(resistance, moves):
    refit = changed(lambda found: found["cascaded_cell"]["source"].update(fit=resistance))
    assert bool(parasitics.compare(table(), refit)) == moves


@pytest.mark.parametrize("value, moves", [(0.0009, False), (-0.0009, False), (0.0011, True), (-0.0011, True)])
def test_capacitance_near_zero_moves_past_its_floor(value, moves):
    committed = table(0.0)
    refit = table(0.0)
    refit["cs_cell"]["output"]["fit"] = value
    assert bool(parasitics.compare(committed, refit)) == moves


@pytest.mark.parametrize("side", ["committed", "refit"])
def test_missing_figure_fails(side):
    tables = {"committed": table(), "refit": table()}
    del tables[side]["cs_cell"]["middle"]
    name = "the committed table" if side == "committed" else "the refit"
    with pytest.raises(parasitics.ParasiticsError, match=f"{name} has no cs_cell.middle"):
        parasitics.compare(tables["committed"], tables["refit"])


def test_missing_fit_fails():
    committed = table()
    del committed["cascaded_cell"]["input"]["fit"]
    with pytest.raises(parasitics.ParasiticsError, match="the committed table has no cascaded_cell.input.fit"):
        parasitics.compare(committed, table())


@pytest.mark.parametrize("value", ["0.46 fF/um", None, math.nan, math.inf, True])
def test_garbled_figure_fails(value):
    committed = table()
    committed["cascaded_cell"]["drain"]["fit"] = value
    with pytest.raises(parasitics.ParasiticsError, match="cascaded_cell.drain.fit of the committed table = .* is not a number"):
        parasitics.compare(committed, table())


@pytest.mark.parametrize("columns", [[1.0, 1.0], "1 1 1", None])
def test_garbled_columns_fail(columns):
    refit = changed(lambda found: found["cs_cell"]["output"].update(columns=columns))
    with pytest.raises(parasitics.ParasiticsError, match="cs_cell.output.columns of the refit is"):
        parasitics.compare(table(), refit)


def test_changed_unit_moves():
    refit = changed(lambda found: found["cs_cell"]["input"].update(unit="fF"))
    assert parasitics.compare(table(), refit) == ["cs_cell.input.unit: 'fF/um' committed, 'fF' refit"]


def test_changed_conditions_move():
    refit = changed(lambda found: found["conditions"].update(frequency_hz=2e9))
    assert len(parasitics.compare(table(), refit)) == 1


def test_command_fails_on_a_missing_table(tmp_path, capsys):
    code = parasitics.main(["check", "--table", str(tmp_path / "none.json"), "--folder", str(tmp_path / "runs")])
    assert code == 1
    assert "no such table" in capsys.readouterr().err

