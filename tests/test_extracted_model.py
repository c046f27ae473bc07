import json
import math

import pytest

from cartis import design, gmid, mixed, model
from cartis.analysis import extracted, matrix
from cartis.analysis.common import AnalysisError
from cartis.analysis.network import GROUND, Shunt
from cartis.views.deck import SUPPLY_INDUCTANCE

from conftest import BUILD, ROOT, mixed_netlist

DESIGN = ROOT / "design" / "matrix_da.json"
TABLE = ROOT / "design" / "parasitics.json"
LINE_TABLE = ROOT / "design" / "line_parasitics.json"
DESIGNS = ROOT / "tests" / "cases" / "designs"
TABLES = BUILD / "gmid"
# S21 with the fitted figures against S21 with each column's own, at every spot and corner
FIT_DB = 0.25
READ_BACK = 1e-3
# an internal net held at AC ground, as the fit holds it
HELD = 1e-6


def tables(corner="tt", temperature=27.0):
    if not (TABLES / gmid.table_name("nmos", corner, temperature)).is_file():
        pytest.fail(f"{TABLES} has no table of {corner} at {temperature:g} C; run make first")
    return gmid.load(TABLES, "nmos", corner, temperature)


@pytest.fixture(scope="module")
def fitted():
    return extracted.load(TABLE)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """build/mixed/matrix_da.spice written afresh from build/netlist and build/extracted."""
    return mixed_netlist(tmp_path_factory.mktemp("mixed"))


@pytest.fixture(scope="module")
def agreements(netlist, fitted, tmp_path_factory):
    for corner, temperature, _ in model.CORNERS:
        tables(corner, temperature)
    found = model.compare_all([DESIGN], tmp_path_factory.mktemp("runs"), TABLES, jobs=len(model.CORNERS),
                              parasitics=fitted, netlist=netlist)
    refusals = [result.text for result in found if isinstance(result, model.Refusal)]
    assert not refusals, refusals
    return {agreement.corner: agreement for agreement in found}


@pytest.fixture(scope="module")
def drawn_agreements(tmp_path_factory):
    """The model with the drawn lines' table against the rf bench on the DA with every cell and line extracted."""
    path = mixed_netlist(tmp_path_factory.mktemp("lines"), lines=True)
    found = model.compare_all([DESIGN], tmp_path_factory.mktemp("drawn"), TABLES, jobs=len(model.CORNERS),
                              parasitics=extracted.load(TABLE, lines=LINE_TABLE), netlist=path)
    refusals = [result.text for result in found if isinstance(result, model.Refusal)]
    assert not refusals, refusals
    return {agreement.corner: agreement for agreement in found}


def operating_point(amplifier, corner="tt", temperature=27.0, vdd=1.2):
    return matrix.operating_point(amplifier, tables(corner, temperature), temperature, vdd)


def per_um(table, base, net):
    """The fitted figure of a net in F per um."""
    return next(figure.fit for figure in dict(table.cells)[base] if figure.net == net) * 1e-15


def added(elements, extra, node):
    return matrix.node_capacitance(elements + extra, node) - matrix.node_capacitance(elements, node)


# agreement with the rf bench on the netlist with the extracted cells

@pytest.mark.parametrize("corner", [case[0] for case in model.CORNERS])
def test_agrees_with_the_extracted_bench(agreements, corner):
    agreement = agreements[corner]
    kinds = [row[0] for row in agreement.rows]
    assert kinds.count("s21") == len(model.SPOTS) and kinds.count("nf") == len(model.NOISE_SPOTS)
    assert kinds.count("level") >= 9
    assert all(row[4] == model.NETLIST_LIMITS[row[0]] for row in agreement.rows)
    assert agreement.misses == [], agreement.misses


@pytest.mark.parametrize("corner", [case[0] for case in model.CORNERS])
def test_agrees_with_the_bench_on_the_drawn_lines(drawn_agreements, corner):
    assert drawn_agreements[corner].misses == [], drawn_agreements[corner].misses


@pytest.mark.xfail(strict=True, reason="listed miss: at the sizes of the loop's third pass the fitted figures give "
                   "12.37 dB of S21 at 8 GHz at tt against 12.00 dB with each column's own, 0.37 dB apart against "
                   "0.25 dB; the tier-2 input figure spreads from 0.39 to 0.57 fF/um over the columns")
def test_fitted_figures_against_each_columns_own(agreements):
    per_column = extracted.load(TABLE, "columns")
    for corner, temperature, vdd in model.CORNERS:
        result = model.simulate(DESIGN, corner, temperature, vdd, SUPPLY_INDUCTANCE, TABLES, per_column)
        for figure, point, fit, bench, limit in agreements[corner].rows:
            if figure != "s21":
                continue
            own = 20 * math.log10(abs(model.spot(result.frequency, result.s[:, 1, 0], point)))
            assert abs(own - bench) <= limit, f"{corner} at {point:g} Hz: {own:.3f} dB against {bench:.3f} dB"
            assert abs(fit - own) <= FIT_DB, f"{corner} at {point:g} Hz: fit {fit:.3f} dB, columns {own:.3f} dB"


# the figures in the model's cells

@pytest.mark.parametrize("column", range(3))
def test_cells_show_the_table_at_their_ports(fitted, column):
    amplifier = design.amplifier(DESIGN)
    point = operating_point(amplifier)
    tier1, tier2 = (amplifier.column(base, column) for base in ("cascaded_cell", "cs_cell"))

    bare = matrix.cascaded_cell(amplifier, column, "in", GROUND, GROUND, point, 27.0)
    x, g2 = f"cascaded_cell_{column}.x", f"cascaded_cell_{column}.g2"
    nodes = {"in": "in", "x": x, "g2": g2, "out": GROUND}
    extra = matrix.tier1_extracted(amplifier, column, point, 27.0, fitted, nodes)
    wanted = per_um(fitted, "cascaded_cell", "in") * tier1["m1"].size["w"]
    assert added(bare, extra, "in") == pytest.approx(wanted, rel=READ_BACK)
    assert any(element.name.endswith("extracted_coupling") for element in extra)

    # x with in and g2 held, as the fit holds them
    bare = matrix.cascaded_cell(amplifier, column, GROUND, GROUND, GROUND, point, 27.0) + [Shunt("held", (g2,), HELD)]
    extra = matrix.tier1_extracted(amplifier, column, point, 27.0, fitted, {"in": GROUND, "x": x, "g2": g2,
                                                                            "out": GROUND})
    wanted = per_um(fitted, "cascaded_cell", "x") * tier1["m1"].size["w"]
    assert added(bare, extra, x) == pytest.approx(wanted, rel=READ_BACK)

    bare = matrix.cs_cell(amplifier, column, "in", GROUND, point, 27.0)
    mid = f"cs_cell_{column}.mid"
    extra = matrix.tier2_extracted(amplifier, column, point, 27.0, fitted, {"in": "in", "mid": mid, "out": GROUND})
    wanted = per_um(fitted, "cs_cell", "in") * tier2["m3"].size["w"]
    assert added(bare, extra, "in") == pytest.approx(wanted, rel=READ_BACK)
    assert [element.nodes for element in extra if element.name.endswith("extracted_in")] == [(f"cs_cell_{column}.g3",)]


def test_shunts_alone_keep_the_nets_of_the_table(fitted):
    amplifier = design.amplifier(DESIGN)
    table = extracted.load(TABLE, shunts_only=True)
    parts = matrix.elements(amplifier, operating_point(amplifier), 27.0, SUPPLY_INDUCTANCE, table)
    found = {element.name: element for element in parts if ".extracted_" in element.name}
    assert found["cascaded_cell_0.extracted_in"].nodes == ("gate_0",)
    assert found["cs_cell_2.extracted_in"].nodes == ("central_2",)
    width = amplifier.column("cs_cell", 2)["m3"].size["w"]
    assert found["cs_cell_2.extracted_in"].c == pytest.approx(per_um(fitted, "cs_cell", "in") * width)
    assert not any(name.endswith("coupling") for name in found)


def test_width_of_the_judged_design_scales_the_figures(fitted, tmp_path):
    data = json.loads(DESIGN.read_text())
    cell = data["cells"]["cs_cell_1"]
    for device in ("m3", "mc"):
        cell[device]["w"] *= 2
        cell[device]["ng"] *= 2
    wider = tmp_path / "wider.json"
    wider.write_text(json.dumps(data))
    found = {}
    for path in (DESIGN, wider):
        amplifier = design.amplifier(path)
        parts = matrix.elements(amplifier, operating_point(amplifier), 27.0, SUPPLY_INDUCTANCE, fitted)
        found[path] = {element.name: element.c for element in parts if element.name.startswith("cs_cell_1.extracted")}
    for net in ("mid", "out"):
        name = f"cs_cell_1.extracted_{net}"
        assert found[wider][name] == pytest.approx(2 * found[DESIGN][name])
    width = design.amplifier(DESIGN).column("cs_cell", 1)["m3"].size["w"]
    assert found[DESIGN]["cs_cell_1.extracted_mid"] == pytest.approx(per_um(fitted, "cs_cell", "mid") * width)


def test_default_model_holds_no_parasitics():
    amplifier = design.amplifier(DESIGN)
    parts = matrix.elements(amplifier, operating_point(amplifier), 27.0, SUPPLY_INDUCTANCE)
    assert not [element.name for element in parts if "extracted" in element.name]


# the limits of the agreement

def agreement(figure, difference):
    return model.Agreement("matrix_da.json", "tt", 27.0, 1.2, (
        (figure, 8e9, 10.0 + difference, 10.0, model.NETLIST_LIMITS[figure]),
        ("level", "gate_0", 0.55, 0.551, model.NETLIST_LIMITS["level"])), "mixed.spice")


@pytest.mark.parametrize("figure", ["s21", "nf"])
@pytest.mark.parametrize("difference, missed", [(0.49, False), (0.51, True), (-0.51, True)])
def test_limit_of_the_agreement(figure, difference, missed):
    lines, status = model.report([agreement(figure, difference)])
    assert bool(agreement(figure, difference).misses) == missed
    assert status == int(missed)
    assert "| matrix_da on mixed.spice | tt, 27 C, 1.2 V |" in lines[2]


def test_input_reflection_is_printed_but_not_held():
    assert agreement("s11", 10.0).misses == []


@pytest.mark.parametrize("difference, missed", [(1.99, False), (2.01, True), (-2.01, True)])
def test_output_reflection_is_held(difference, missed):
    assert bool(agreement("s22", difference).misses) == missed


def test_netlist_of_another_design_is_refused(netlist):
    with pytest.raises(ValueError, match=r"um wide on net .* against .* um in .*flat.json"):
        model.check_netlist(netlist, design.amplifier(DESIGNS / "flat.json"))


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(mixed.MixedError, match="matrix_da.spice: no such netlist"):
        model.check_netlist(tmp_path / "matrix_da.spice", design.amplifier(DESIGN))


# the reader of the table

def garbled(tmp_path, change):
    table = json.loads(TABLE.read_text())
    change(table)
    path = tmp_path / "parasitics.json"
    path.write_text(json.dumps(table))
    return path


def set_value(keys, value):
    def change(table):
        entry = table
        for key in keys[:-1]:
            entry = entry[key]
        entry[keys[-1]] = value
    return change


def remove(keys):
    def change(table):
        entry = table
        for key in keys[:-1]:
            entry = entry[key]
        del entry[keys[-1]]
    return change


def rename(old, new):
    def change(table):
        table[new] = table.pop(old)
    return change


@pytest.mark.parametrize("change, message", [
    (remove(["cs_cell"]), "parasitics.json: cs_cell is missing"),
    (rename("cs_cell", "cs_cel"), "cs_cel is no column cell of the model"),
    (remove(["cascaded_cell", "gate2"]), "cascaded_cell.gate2 is missing"),
    (lambda table: table["cs_cell"].update(gate3=table["cs_cell"]["middle"]), "cs_cell.gate3 is no figure of cs_cell"),
    (remove(["cascaded_cell", "drain", "fit"]), "cascaded_cell.drain.fit is missing"),
    (set_value(["cascaded_cell", "drain", "fit"], "0.3x"), "cascaded_cell.drain.fit = '0.3x' is not a number"),
    (set_value(["cs_cell", "middle", "fit"], True), "cs_cell.middle.fit = True is not a number"),
    (set_value(["cs_cell", "output", "columns"], [0.1, None, 0.1]), r"cs_cell.output.columns\[1\] = None is not a"),
    (set_value(["cs_cell", "output", "columns"], []), "cs_cell.output.columns = \\[\\] is not a list of figures"),
    (set_value(["cascaded_cell", "input", "unit"], "pF/um"), "input.unit is 'pF/um', where the model reads 'fF/um'"),
    (set_value(["cascaded_cell", "input", "net"], "x"), "cascaded_cell.input.net is 'x', where the model reads 'in'"),
    (set_value(["cs_cell", "output", "per"], "m3"), "cs_cell.output.per is 'm3', where the model reads 'mc'"),
    (set_value(["cs_cell", "source", "unit"], "fF/um"), "source.unit is 'fF/um', where the model reads 'ohm um'"),
    (set_value(["cascaded_cell", "source", "fit"], 2.0), "source resistance of 2 ohm um .* can't be modelled"),
    (set_value(["cs_cell", "source", "columns"], [0.0, 0.0, 1.0]), "resistance of 0 ohm um .* can't be modelled"),
    (remove(["conditions"]), "conditions.frequency_hz is missing"),
    (set_value(["conditions", "frequency_hz"], 0.0), "conditions.frequency_hz = 0 must be above 0"),
    (set_value(["cascaded_cell", "output"], 0.37), "cascaded_cell.output is not a table"),
])
def test_garbled_table_is_named(tmp_path, change, message):
    with pytest.raises(AnalysisError, match=message):
        extracted.load(garbled(tmp_path, change))


def test_missing_or_unreadable_table(tmp_path):
    with pytest.raises(AnalysisError, match="parasitics.json: no such table of parasitics"):
        extracted.load(tmp_path / "parasitics.json")
    (tmp_path / "parasitics.json").write_text('{"cascaded_cell": ')
    with pytest.raises(AnalysisError, match="parasitics.json: not JSON"):
        extracted.load(tmp_path / "parasitics.json")
    with pytest.raises(AnalysisError, match="figure choice 'mean' is not one of fit, columns"):
        extracted.load(TABLE, "mean")


def test_column_past_the_table_is_named(fitted):
    table = extracted.load(TABLE, "columns")
    widths = {"m1": 201.0, "m2": 69.0}
    assert len(table.capacitances("cascaded_cell", 2, widths)) == 4
    with pytest.raises(AnalysisError, match="cascaded_cell.input holds 3 columns, so column 3 has no figure"):
        table.capacitances("cascaded_cell", 3, widths)
    assert len(fitted.capacitances("cascaded_cell", 3, widths)) == 4


def test_command_refuses_a_choice_without_a_table(capsys):
    assert model.main(["run", str(DESIGN), "--per-column"]) == 1
    assert "go with the --parasitics table" in capsys.readouterr().err
    assert model.main(["run", str(DESIGN), "--line-parasitics", str(LINE_TABLE)]) == 1
    assert "go with the --parasitics table" in capsys.readouterr().err


def test_command_names_a_garbled_table(tmp_path, capsys):
    path = garbled(tmp_path, set_value(["cs_cell", "middle", "unit"], "fF"))
    assert model.main(["run", str(DESIGN), "--parasitics", str(path), "--tables", str(TABLES)]) == 1
    assert "cs_cell.middle.unit is 'fF', where the model reads 'fF/um'" in capsys.readouterr().err
