import json

import pytest

from cartis import bias, design, gmid, model, spice
from cartis.views import deck

from conftest import BUILD, ROOT

DESIGNS = ROOT / "tests" / "cases" / "designs"
TABLES = BUILD / "gmid"
SLOW_HOT = ("ss", 85.0, 1.08)


def tables():
    if not (TABLES / gmid.table_name("nmos", *SLOW_HOT[:2])).is_file():
        pytest.fail(f"{TABLES} has no table of ss at 85 C; run make first")
    return bias.Tables(TABLES)


# the search up to the end of the tables

def bounded(root, edge, above):
    """x - root where the tables hold x (up to the edge, or from it when above), a table error elsewhere."""
    def function(x):
        if (x < edge) if above else (x > edge):
            raise gmid.GmidError(f"{x} is outside the table")
        return x - root
    return function


@pytest.mark.parametrize("above", [False, True], ids=["upper end", "lower end"])
def test_root_just_inside_the_end_of_the_tables(above):
    # 0.6131 lies between two grid points of 0.25 to 0.83, so the grid alone ends on a table error
    edge = 0.6131
    root = edge + 1e-4 if above else edge - 1e-4
    assert bias.root(bounded(root, edge, above), 0.25, 0.83, "test") == pytest.approx(root, abs=1e-8)


@pytest.mark.parametrize("above", [False, True], ids=["upper end", "lower end"])
def test_root_just_outside_the_end_of_the_tables_is_refused(above):
    edge = 0.6131
    root = edge - 1e-4 if above else edge + 1e-4
    with pytest.raises(bias.BiasError, match=r"test has no solution in the tables between 0\.25 and 0\.83 V"):
        bias.root(bounded(root, edge, above), 0.25, 0.83, "test")


def test_no_point_in_the_tables_is_refused():
    def function(x):
        raise gmid.GmidError("outside")
    with pytest.raises(bias.BiasError, match="the tables hold no point between 0.25 and 0.83 V"):
        bias.root(function, 0.25, 0.83, "test")


def tail_inputs():
    """The amplifier's vn and vp of refused_tail at ss, 85 C, 1.08 V, and the RA that puts its tail exactly where
    the pair's VDS reaches the end of the tables."""
    loaded = tables()
    amplifier = design.amplifier(DESIGNS / "refused_tail.json")
    found = bias.solve(amplifier.bias, loaded, *SLOW_HOT)
    nmos = loaded("nmos", *SLOW_HOT[:2])
    pair = amplifier.bias["ma1"]
    edge = found.vp - gmid.VDS[0]
    current = 2 * pair["w"] * bias.body_shifted(nmos, pair["l"], found.vn, edge, gmid.VDS[0])["id_w"]
    return amplifier.bias, nmos, found.vn, found.vp, edge / current


def test_amplifier_tail_just_inside_the_tables():
    entry, nmos, vn, vp, ra = tail_inputs()
    level = bias.amplifier_tail(entry, nmos, vn, vp, ra * 0.99, "tail")
    assert 0 < vp - gmid.VDS[0] - level < 0.01


def test_amplifier_tail_just_outside_the_tables_is_refused():
    entry, nmos, vn, vp, ra = tail_inputs()
    with pytest.raises(bias.BiasError, match="tail: the amplifier tail has no solution in the tables"):
        bias.amplifier_tail(entry, nmos, vn, vp, ra * 1.01, "tail")


def tail_deck(entry):
    """The bias cell alone with its .op, printing the amplifier's common source and the current of one half."""
    return "\n".join([*deck.bias_cell(entry),
                      "vdd vdd 0 {vdd}",
                      "xbias vdd 0 " + " ".join(bias.PORTS[2:]) + f" {bias.CELL}",
                      ".control",
                      "save all @n.xbias.xma1.nsg13_lv_nmos[ids]",
                      "op",
                      "let tail = v(xbias.ta)",
                      "let half = @n.xbias.xma1.nsg13_lv_nmos[ids]",
                      "print tail half",
                      ".endc",
                      ".end"]) + "\n"


@pytest.mark.parametrize("name, corner, temperature, vdd", [("refused_tail", *SLOW_HOT),
                                                            ("refused_vb2", "tt", 27.0, 1.2)])
def test_amplifier_tail_against_ngspice(name, corner, temperature, vdd, tmp_path):
    # the pair's source sits near 0.3 V above the bulk, and without its body effect the model's tail ran
    # about 10% high and, in refused_tail at ss, past the end of the tables
    loaded = tables()
    amplifier = design.amplifier(DESIGNS / f"{name}.json")
    text = spice.header(corner=corner, vdd=vdd, temperature=temperature) + tail_deck(amplifier.bias)
    found = spice.require(spice.run(text, tmp_path / "op", name="tail"), ["tail", "half"], name)
    solution = bias.solve(amplifier.bias, loaded, corner, temperature, vdd)
    ra = bias.resistance(amplifier.bias["ra"], temperature, "res_typ")
    assert solution.amplifier * ra == pytest.approx(found["tail"], abs=bias.LEVEL_TOLERANCE_V)
    assert solution.amplifier / 2 == pytest.approx(found["half"], rel=bias.CURRENT_TOLERANCE)


# designs without a solution in the tables

def garbled(tmp_path):
    data = json.loads((DESIGNS / "refused_tail.json").read_text())
    # a mirror 100 times wider drives its replica far past the densities the tables hold
    data["cells"]["bias_cell"]["mpb2_2"]["w"] *= 100
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("corner, temperature, vdd", [SLOW_HOT, ("ff", -40.0, 1.32)], ids=["ss", "ff"])
def test_refusal_names_design_corner_temperature_and_supply(tmp_path, corner, temperature, vdd):
    path = garbled(tmp_path)
    with pytest.raises(bias.BiasError) as error:
        model.simulate(path, corner, temperature, vdd, tables=tables().folder)
    message = str(error.value)
    assert message.startswith(f"{path}: bias_cell at {corner}, {temperature:g} C, {vdd:g} V: the output vb2_2 "
                              f"has no solution in the tables"), message


# the two designs once refused, against the ngspice bench

@pytest.mark.parametrize("name", [
    pytest.param("refused_vb2", marks=pytest.mark.xfail(
        raises=bias.BiasError, strict=True,
        reason="the model's loop sets vp 2 mV under ngspice's, so its vb2_2 lies 0.9 mV past the tables' end at "
               "0.83 V (0.25 V across the mirror), where ngspice holds 0.827 V")),
    "refused_tail"])
def test_once_refused_design_agrees_with_ngspice(name, tmp_path):
    tables()
    agreement = model.compare(DESIGNS / f"{name}.json", *SLOW_HOT, tmp_path / "run", TABLES)
    assert len([row for row in agreement.rows if row[0] == "s21"]) == 5
    assert len([row for row in agreement.rows if row[0] == "level"]) >= 9
    assert agreement.misses == [], agreement.misses
