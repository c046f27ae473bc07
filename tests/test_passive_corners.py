import inspect
from concurrent.futures import ProcessPoolExecutor
from functools import partial

import pytest

from cartis import bias, design, gmid, model, passives, rf
from cartis.analysis import extracted, matrix
from cartis.analysis.common import AnalysisError
from cartis.views import deck

from conftest import BUILD, ROOT, mixed_netlist, netlist

DESIGN = ROOT / "design" / "matrix_da.json"
PARASITICS = ROOT / "design" / "parasitics.json"
TABLES = BUILD / "gmid"
SLOW = ("ss", 85.0, 1.08)
TYPICAL = ("res_typ", "cap_typ")
WORST = ("res_wcs", "cap_wcs")
S21_DB = 0.5
NF_DB = 0.5
CHANGE_DB = 0.3
# cornerRES.lib raises the rppd sheet from 260 to 286 ohm and rhigh from 1360 to 1700 ohm at res_wcs, and
# cornerCAP.lib raises cap_carea by 10% at cap_wcs, so the worst corners are high in R and in C
SHEET_RATIO = 286.0 / 260.0
AREA_RATIO = 1.1


def tables(corner="tt", temperature=27.0):
    if not (TABLES / gmid.table_name("nmos", corner, temperature)).is_file():
        pytest.fail(f"{TABLES} has no table of {corner} at {temperature:g} C; run make first")
    return gmid.load(TABLES, "nmos", corner, temperature)


def slow_point(amplifier, resistors="res_typ"):
    process, temperature, vdd = SLOW
    return matrix.operating_point(amplifier, tables(process, temperature), temperature, vdd, resistors=resistors)


def built(amplifier, point, resistors, capacitors):
    parts = matrix.elements(amplifier, point, SLOW[1], deck.SUPPLY_INDUCTANCE, resistors=resistors,
                            capacitors=capacitors)
    return {element.name: element for element in parts}


@pytest.fixture
def corners_used(monkeypatch):
    """Every corner that rppd, rhigh and cap_cmim are asked for, by device."""
    found = {"rppd": [], "rhigh": [], "cap_cmim": []}
    for name in found:
        function = getattr(passives, name)

        def recorded(*arguments, function=function, name=name, **keywords):
            call = inspect.signature(function).bind(*arguments, **keywords)
            call.apply_defaults()
            found[name].append(call.arguments["corner"])
            return function(*arguments, **keywords)

        monkeypatch.setattr(passives, name, recorded)
    return found


# values of the built parts

def test_load_and_pad_take_the_kit_corners():
    amplifier = design.amplifier(DESIGN)
    point = slow_point(amplifier)
    temperature = SLOW[1]
    load, pad = amplifier.column("cascaded_cell", 0)["rl"], amplifier.gate.pads[0]
    assert (load.model, pad.model) == ("rppd", "cap_cmim")

    typical, worst = built(amplifier, point, *TYPICAL), built(amplifier, point, *WORST)
    kit_load = passives.rppd(load.size["w"], load.size["l"], temperature, corner="res_wcs").resistance
    kit_pad = passives.cap_cmim(pad.size["w"], pad.size["l"], corner="cap_wcs", temperature=temperature).capacitance
    assert worst["cascaded_cell_0.rl"].r == kit_load
    assert matrix.resistance(load, temperature, "res_wcs") == kit_load
    assert worst["gate.pad0"].c == kit_pad

    # the end resistance and the edge capacitance have no corner, so both rise by a little less
    assert 1.0 < worst["cascaded_cell_0.rl"].r / typical["cascaded_cell_0.rl"].r < SHEET_RATIO
    assert 1.0 < worst["gate.pad0"].c / typical["gate.pad0"].c < AREA_RATIO


def test_bias_feed_resistor_is_read_at_the_corner():
    amplifier = design.amplifier(DESIGN)
    point = slow_point(amplifier)
    feed = amplifier.gate.ends["feed"]
    assert feed.model == "rhigh"
    typical, worst = built(amplifier, point, *TYPICAL), built(amplifier, point, *WORST)
    assert worst["gate.feed"].r == passives.rhigh(feed.size["w"], feed.size["l"], SLOW[1], "res_wcs").resistance
    assert worst["gate.feed"].r > typical["gate.feed"].r


def test_operating_point_reads_the_load_at_the_corner():
    amplifier = design.amplifier(DESIGN)
    typical, worst = slow_point(amplifier), slow_point(amplifier, "res_wcs")
    for column in range(amplifier.columns):
        # more drop across a larger load at the same M1 current leaves less drain level
        assert worst.levels[f"x_{column}"] < typical.levels[f"x_{column}"], column


def test_spirals_keep_their_values():
    amplifier = design.amplifier(DESIGN)
    point = slow_point(amplifier)
    typical, worst = built(amplifier, point, *TYPICAL), built(amplifier, point, *WORST)
    spirals = [name for name in typical if ".spiral" in name or name == "output.choke"]
    assert spirals
    assert all(worst[name] == typical[name] for name in spirals)


# every kit passive of a run follows the conditions

def test_every_passive_of_a_run_takes_the_conditions_corners(corners_used):
    result = model.simulate(DESIGN, *SLOW, deck.SUPPLY_INDUCTANCE, TABLES, extracted.load(PARASITICS), *WORST)
    assert (result.conditions.resistors, result.conditions.capacitors) == WORST
    assert result.delays and result.tier1 is not None
    for name, wanted in (("rppd", "res_wcs"), ("rhigh", "res_wcs"), ("cap_cmim", "cap_wcs")):
        assert corners_used[name], f"no {name} was built"
        assert set(corners_used[name]) == {wanted}, name


@pytest.mark.parametrize("helper", ["tap_capacitance", "node_delays", "cells"])
def test_cell_helpers_take_the_corners(corners_used, helper):
    amplifier = design.amplifier(DESIGN)
    point = slow_point(amplifier, "res_wcs")
    table = extracted.load(PARASITICS)
    corners = {"resistors": "res_wcs", "capacitors": "cap_wcs"}
    for name in corners_used:
        corners_used[name].clear()
    if helper == "tap_capacitance":
        matrix.tap_capacitance(amplifier, point, SLOW[1], "central", 1, parasitics=table, **corners)
    elif helper == "node_delays":
        matrix.node_delays(amplifier, point, SLOW[1], parasitics=table, **corners)
    else:
        matrix.cascaded_cell(amplifier, 0, "in", "out", matrix.GROUND, point, SLOW[1], table, **corners)
        matrix.cs_cell(amplifier, 0, "in", "out", point, SLOW[1], table, **corners)
    assert corners_used["rppd"] and corners_used["cap_cmim"]
    assert set(corners_used["rppd"] + corners_used["rhigh"]) == {"res_wcs"}
    assert set(corners_used["cap_cmim"]) == {"cap_wcs"}


def test_bias_cell_takes_the_resistor_corner():
    amplifier = design.amplifier(DESIGN)
    assert amplifier.bias is not None
    found = {corners: model.simulate(DESIGN, *SLOW, tables=TABLES, resistors=corners[0], capacitors=corners[1])
             for corners in (TYPICAL, WORST)}
    solution = bias.at_corner(amplifier, bias.Tables(TABLES), *SLOW, resistor_corner="res_wcs")
    assert found[WORST].bias.bias_current == solution.supply
    assert found[WORST].bias.levels["gate"] == solution.levels["vg1"]
    assert found[WORST].bias.bias_current != found[TYPICAL].bias.bias_current


# refused corners

@pytest.mark.parametrize("corners, message", [
    (("res_nokit", "cap_typ"), "resistor corner 'res_nokit' is not one of res_typ, res_bcs, res_wcs"),
    (("res_typ", "res_wcs"), "capacitor corner 'res_wcs' is not one of cap_typ, cap_bcs, cap_wcs"),
    (("cap_wcs", "res_wcs"), "resistor corner 'cap_wcs' is not one of"),
])
def test_unknown_corner_is_named(corners, message):
    amplifier = design.amplifier(DESIGN)
    conditions = matrix.Conditions(*SLOW, None, *corners)
    with pytest.raises(AnalysisError, match=message):
        matrix.simulate(amplifier, tables(*SLOW[:2]), conditions)
    with pytest.raises(AnalysisError, match=message):
        model.simulate(DESIGN, *SLOW, tables=TABLES, resistors=corners[0], capacitors=corners[1])


def test_helpers_name_an_unknown_corner():
    amplifier = design.amplifier(DESIGN)
    load = amplifier.column("cascaded_cell", 0)["rl"]
    with pytest.raises(passives.PassiveError, match="rppd corner 'res_nokit' is not one of res_typ"):
        matrix.resistance(load, 27.0, "res_nokit")
    with pytest.raises(passives.PassiveError, match="cap_cmim corner 'res_nokit' is not one of cap_typ"):
        matrix.passive("pad", "gate_0", matrix.GROUND, amplifier.gate.pads[0], 27.0, capacitors="res_nokit")


def test_command_names_an_unknown_corner(capsys):
    with pytest.raises(SystemExit) as stopped:
        model.main(["run", str(DESIGN), "--resistors", "res_nokit"])
    assert stopped.value.code == 2
    assert "'res_nokit' is not one of res_typ, res_bcs, res_wcs or typ, bcs, wcs" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        model.main(["run", str(DESIGN), "--capacitors", "res_wcs"])
    assert "'res_wcs' is not one of cap_typ, cap_bcs, cap_wcs" in capsys.readouterr().err


def test_command_takes_the_short_names(capsys):
    process, temperature, vdd = SLOW
    arguments = ["run", str(DESIGN), "--corner", process, "--temperature", str(temperature), "--vdd", str(vdd),
                 "--tables", str(TABLES), "--resistors", "wcs", "--capacitors", "wcs"]
    assert model.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    wanted = model.simulate(DESIGN, *SLOW, tables=TABLES, resistors="res_wcs", capacitors="cap_wcs").figures
    for name in ("s21_min_db", "nf_avg_db", "idd_ma"):
        assert printed[name] == f"{wanted[name]:.6g}", name


def test_bench_refuses_an_unknown_capacitor_corner(tmp_path):
    with pytest.raises(deck.DeckError, match="capacitor corner 'cap_nokit' is not one of cap_typ, cap_bcs"):
        rf.run_bench(tmp_path / "run", capacitor_corner="cap_nokit")


# against the rf bench at ss, 85 C, 1.08 V

def apart(tool, bench):
    """Figures of the model and the bench that part by more than their limits."""
    misses = []
    for name, limit in (("s21_min_db", S21_DB), ("nf_avg_db", NF_DB)):
        if abs(tool[name] - bench[name]) > limit:
            misses.append(f"{name}: model {tool[name]:.3f} dB, bench {bench[name]:.3f} dB, limit {limit} dB")
    return misses


def change_misses(tool, bench):
    """The model's change of least S21 from typical to worst passives against the bench's."""
    if tool * bench <= 0:
        return [f"s21_min_db change: model {tool:+.3f} dB, bench {bench:+.3f} dB, of opposite sign"]
    if abs(tool - bench) > CHANGE_DB:
        return [f"s21_min_db change: model {tool:+.3f} dB, bench {bench:+.3f} dB, limit {CHANGE_DB} dB"]
    return []


def bench_runs(folder, drawn, table=None):
    process, temperature, vdd = SLOW
    model.check_netlist(drawn, design.amplifier(DESIGN))
    models = {corners: model.simulate(DESIGN, *SLOW, deck.SUPPLY_INDUCTANCE, TABLES, table, *corners).figures
              for corners in (TYPICAL, WORST)}
    run = partial(rf.run_bench, corner=process, temperature=temperature, vdd=vdd, netlist=drawn)
    with ProcessPoolExecutor(max_workers=2) as pool:
        benches = {corners: pool.submit(run, folder / "_".join(corners), resistor_corner=corners[0],
                                        capacitor_corner=corners[1]) for corners in (TYPICAL, WORST)}
        found = {corners: (models[corners], benches[corners].result().figures) for corners in (TYPICAL, WORST)}
    for corners, (tool, bench) in found.items():
        print(f"{drawn.name} {' '.join(corners)}: s21_min_db model {tool['s21_min_db']:.3f} bench "
              f"{bench['s21_min_db']:.3f}, nf_avg_db model {tool['nf_avg_db']:.3f} bench {bench['nf_avg_db']:.3f}, "
              f"idd_ma model {tool['idd_ma']:.3f} bench {bench['idd_ma']:.3f}")
    return found


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return bench_runs(tmp_path_factory.mktemp("schematic"), netlist("matrix_da"))


@pytest.fixture(scope="module")
def drawn_cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mixed")
    return bench_runs(folder, mixed_netlist(folder), extracted.load(PARASITICS))


@pytest.fixture(params=["schematic", "drawn_cells"])
def runs(request):
    return request.getfixturevalue(request.param)


@pytest.mark.parametrize("corners", [TYPICAL, WORST], ids=["typical", "worst"])
def test_least_s21_and_noise_against_the_bench(runs, corners):
    misses = apart(*runs[corners])
    assert not misses, "\n".join(misses)


def test_s21_change_with_the_passives_against_the_bench(runs):
    tool, bench = (runs[WORST][side]["s21_min_db"] - runs[TYPICAL][side]["s21_min_db"] for side in (0, 1))
    print(f"s21_min_db change from typical to worst passives: model {tool:+.3f} dB, bench {bench:+.3f} dB")
    misses = change_misses(tool, bench)
    assert not misses, misses


@pytest.mark.parametrize("name, limit", [("s21_min_db", S21_DB), ("nf_avg_db", NF_DB)])
def test_apart_just_past_each_limit(name, limit):
    base = {"s21_min_db": 10.0, "nf_avg_db": 7.0}
    for sign in (1, -1):
        over = dict(base, **{name: base[name] + sign * (limit + 0.001)})
        under = dict(base, **{name: base[name] + sign * (limit - 0.001)})
        assert [miss.split(":")[0] for miss in apart(over, base)] == [name]
        assert [miss.split(":")[0] for miss in apart(base, over)] == [name]
        assert apart(under, base) == [] and apart(base, under) == []


@pytest.mark.parametrize("tool, bench, missed", [
    (-0.30, -0.001, False), (-0.001, -0.30, False), (-0.40, -0.099, True), (-0.099, -0.40, True),
    (-0.05, 0.05, True), (0.05, -0.05, True), (0.0, -0.2, True), (0.2, 0.2, False),
])
def test_change_misses_past_the_limit_or_of_opposite_sign(tool, bench, missed):
    assert bool(change_misses(tool, bench)) == missed
