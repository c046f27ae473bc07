import json
import math

import numpy as np
import pytest
import skrf

from cartis import design, gmid, model, spice
from cartis.analysis import gain_cell, matrix, network, stability
from cartis.analysis.common import AnalysisError

from conftest import BUILD, ROOT

DESIGNS = ROOT / "tests" / "cases" / "designs"
DESIGN = ROOT / "design" / "matrix_da.json"
TABLES = BUILD / "gmid"
# at ff, 125 C, 1.32 V the linear threshold shift left the cascode midpoints 19.4 mV low, the square-root form within 1 mV
CASCODE_MID_V = 0.005
BODY_V = 0.004


def tables(corner="tt", temperature=27.0):
    if not (TABLES / gmid.table_name("nmos", corner, temperature)).is_file():
        pytest.fail(f"{TABLES} has no table of {corner} at {temperature:g} C; run make first")
    return gmid.load(TABLES, "nmos", corner, temperature)


@pytest.fixture(scope="module")
def first_budget():
    return matrix.simulate(design.amplifier(DESIGNS / "first_budget.json"), tables())


# agreement with the ngspice bench of the same design

@pytest.mark.parametrize("corner, temperature, vdd", model.CORNERS, ids=[case[0] for case in model.CORNERS])
@pytest.mark.parametrize("name", ["first_budget", "flat"])
def test_agrees_with_ngspice(name, corner, temperature, vdd, tmp_path):
    tables(corner, temperature)
    agreement = model.compare(DESIGNS / f"{name}.json", corner, temperature, vdd, tmp_path / "run", TABLES)
    assert len([row for row in agreement.rows if row[0] == "s21"]) == 5
    assert len([row for row in agreement.rows if row[0] == "level"]) >= 9
    assert agreement.misses == [], agreement.misses


def test_first_budget_collapses_and_the_variant_holds(first_budget):
    flat = matrix.simulate(design.amplifier(DESIGNS / "flat.json"), tables())
    low = 20 * math.log10(abs(model.spot(first_budget.frequency, first_budget.s[:, 1, 0], 1e9)))
    assert low - first_budget.figures["s21_min_db"] > 6
    assert first_budget.figures["s21_min_hz"] > 5e9
    assert flat.figures["s21_min_db"] > 12


def test_cascode_levels_at_ff_125c_against_ngspice(tmp_path):
    tables("ff", 125.0)
    agreement = model.compare(DESIGN, "ff", 125.0, 1.32, tmp_path / "run", TABLES)
    levels = {row[1]: row for row in agreement.rows if row[0] == "level"}
    middles = [f"mid_{column}" for column in range(3)]
    assert set(middles) <= set(levels), sorted(levels)
    misses = [row for row in levels.values() if abs(row[2] - row[3]) > row[4]]
    misses += [levels[node] for node in middles if abs(levels[node][2] - levels[node][3]) > CASCODE_MID_V]
    assert misses == [], misses


def body_deck(vdd, sources, vds):
    lines = [f"vg g 0 {vdd}"]
    for index, source in enumerate(sources):
        lines += [f"vs{index} s{index} 0 {source}", f"vd{index} d{index} s{index} {vds}", f"vm{index} d{index} m{index} 0",
                  f"xm{index} m{index} g s{index} 0 sg13_lv_nmos w=120u l=0.13u ng=40"]
    lines += [".control", "op", *[f"let id_{index} = i(vm{index})" for index in range(len(sources))],
              "print " + " ".join(f"id_{index}" for index in range(len(sources))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner, temperature, vdd", [("tt", 27.0, 1.2), ("ff", 125.0, 1.32)])
def test_cascode_threshold_shift_against_ngspice(corner, temperature, vdd, tmp_path):
    # the table's reference device with its gate at vdd and its source 0.6 and 0.8 V above the bulk
    sources, vds = (0.6, 0.8), 0.45
    found = spice.run(spice.header(corner, temperature=temperature) + body_deck(vdd, sources, vds), tmp_path / "run")
    table = tables(corner, temperature)
    for index, source in enumerate(sources):
        vgs, body = matrix.lifted_vgs(table, 0.13, vdd, source, vds)
        point = table.at(0.13, vds, vgs)
        error = (point["id_w"] - found[f"id_{index}"] / 120) / point["gm_w"]
        assert abs(error) < BODY_V, f"source at {source} V: the table's current is {error * 1e3:+.1f} mV of vgs off"
        assert 0 < body < 1


def test_source_on_the_bulk_keeps_the_table_point():
    assert matrix.lifted_vgs(tables(), 0.13, 1.2, 0.0, 0.45) == (pytest.approx(1.2, abs=1e-12), 1.0)


def edited_table(tmp_path, **edits):
    """A copy of the tt 27 C table with columns rewritten from each row by name."""
    lines = (TABLES / "nmos_tt_27.csv").read_text().splitlines()
    names = next(line for line in lines if not line.startswith("#")).split(",")
    edited = []
    for line in lines:
        fields = line.split(",")
        if not line.startswith("#") and fields != names:
            row = dict(zip(names, map(float, fields)))
            for name, edit in edits.items():
                fields[names.index(name)] = f"{edit(row):.9e}"
        edited.append(",".join(fields))
    (tmp_path / "nmos_tt_27.csv").write_text("\n".join(edited) + "\n")
    return gmid.load(tmp_path, "nmos", "tt", 27.0)


@pytest.mark.parametrize("ratio, message", [(lambda vgs: 0.0, "weak-inversion points with positive gmb/gm"),
                                            (lambda vgs: 0.1 + 0.2 * vgs, "does not rise with the surface potential")])
def test_body_factor_refuses_a_garbled_table(tmp_path, ratio, message):
    table = edited_table(tmp_path, gmb_w=lambda row: row["gm_w"] * ratio(row["vgs"]))
    with pytest.raises(AnalysisError, match=f"nmos_tt_27.csv: l 0.13 um, vds 0.25 V: .*{message}"):
        matrix.body_factor(table, 0.13)


@pytest.mark.parametrize("points", [matrix.WEAK_POINTS, matrix.WEAK_POINTS - 1])
def test_body_factor_needs_its_weak_inversion_points(tmp_path, points):
    # gm/ID stands at its peak on exactly this many points from 0.1 V, and at half of it elsewhere
    step = 0.005
    peak = [0.1 + index * step for index in range(points)]
    table = edited_table(tmp_path, gm_id=lambda row: 30.0 if any(abs(row["vgs"] - vgs) < step / 2 for vgs in peak)
                         else 15.0)
    if points < matrix.WEAK_POINTS:
        with pytest.raises(AnalysisError, match=f"{points} weak-inversion points"):
            matrix.body_factor(table, 0.13)
    else:
        assert all(0.1 < gamma < 0.4 for gamma in matrix.body_factor(table, 0.13))


# picks and figures

def synthetic(order):
    frequency = np.array([1e9, 4e9, 8e9, 20e9])[order]
    s = np.zeros((4, 2, 2), dtype=complex)
    s[:, 1, 0] = np.array([10.0, 3.0, 5.0, 1.0])[order]
    s[:, 0, 0] = np.array([0.1, 0.3, 0.2, 0.9])[order]
    s[:, 1, 1] = np.array([0.4, 0.1, 0.2, 0.9])[order]
    s[:, 0, 1] = 0.01
    return frequency, s


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_band_picks_in_any_order(order):
    frequency, s = synthetic(order)
    ordered = np.argsort(frequency)
    frequency, s = frequency[ordered], s[ordered]
    stable = stability.factors({"frequency": frequency, "s11": s[:, 0, 0], "s12": s[:, 0, 1],
                                "s21": s[:, 1, 0], "s22": s[:, 1, 1]})
    point = matrix.OperatingPoint(vdd=1.2)
    figures = matrix.summary(frequency, s, np.array([1e9, 8e9]), np.array([3.0, 5.0]), stable, point)
    # the band is 1 to 8 GHz, so 20 GHz's values are outside it
    assert (figures["s21_min_db"], figures["s21_min_hz"]) == (pytest.approx(20 * math.log10(3.0)), 4e9)
    assert (figures["s11_max_db"], figures["s11_max_hz"]) == (pytest.approx(20 * math.log10(0.3)), 4e9)
    assert (figures["s22_max_db"], figures["s22_max_hz"]) == (pytest.approx(20 * math.log10(0.4)), 1e9)
    assert figures["nf_avg_db"] == pytest.approx(4.0)


def test_touchstone_is_read_back_by_the_stability_module(first_budget, tmp_path):
    path = matrix.write_touchstone(first_budget, tmp_path / "model.s2p")
    found = stability.touchstone({"path": path})
    again = stability.factors(found)
    np.testing.assert_allclose(found["s21"], first_budget.s[:, 1, 0], rtol=1e-9)
    assert again.k_min == pytest.approx(first_budget.figures["k_min"], rel=1e-9)
    assert again.delta_max == pytest.approx(first_budget.figures["delta_max"], rel=1e-9)


def test_column_transconductance_against_the_gain_cell_module(first_budget):
    # the same devices through the hand-derived gmT of the cascaded cell, at 1 GHz
    amplifier = design.amplifier(DESIGNS / "first_budget.json")
    for k in range(3):
        m1 = first_budget.bias.devices[f"cascaded_cell_{k}.m1"].small_signal
        m2 = first_budget.bias.devices[f"cascaded_cell_{k}.m2"].small_signal
        cell = amplifier.column("cascaded_cell", k)
        load = matrix.resistance(cell["rl"], 27.0)
        coupling = matrix.passives.cap_cmim(cell["cc"].size["w"], cell["cc"].size["l"]).capacitance
        feed = matrix.resistance(cell["rb"], 27.0)
        hand = gain_cell.transconductance({
            "gm1": m1["gm"], "gds1": m1["gds"], "gm2": m2["gm"], "rl": load, "l_load": 0.0,
            "c_drain": m1["cdd"] + m2["cgd"], "cgd1": m1["cgd"], "c_gate2": m2["cgg"], "cgd2": m2["cgd"],
            "cc": coupling, "rb": feed, "frequency": [1e9]})
        found = model.spot(first_budget.noise_frequency, first_budget.tier1[k], 1e9)
        assert abs(found) == pytest.approx(hand.gmt_magnitude[0], rel=0.05), k
        assert math.degrees(np.angle(-found)) == pytest.approx(hand.gmt_phase_deg[0], abs=5), k


def test_node_delay_against_hand(first_budget):
    # gate_1 of the first budget: L of the two inner spirals, C of M1 with its Miller share and the spirals' ends
    amplifier = design.amplifier(DESIGNS / "first_budget.json")
    node = next(delay for delay in first_budget.delays if delay.node == "gate_1")
    spirals = [matrix.spiral_model(amplifier.gate.spirals[index]) for index in (1, 2)]
    inductance = sum(spiral.inductance for spiral in spirals) / 2
    m1 = first_budget.bias.devices["cascaded_cell_1.m1"].small_signal
    load = 1 / (1 / matrix.resistance(amplifier.column("cascaded_cell", 1)["rl"], 27.0) + m1["gds"])
    capacitance = (m1["cgg"] + m1["cgd"] * m1["gm"] * load + sum(spiral.capacitance for spiral in spirals) / 2)
    assert node.inductance == pytest.approx(inductance, rel=1e-9)
    assert node.capacitance == pytest.approx(capacitance, rel=0.1)
    assert node.delay == pytest.approx(math.sqrt(inductance * capacitance), rel=0.05)


# refused inputs

def test_missing_or_garbled_design_entry_is_named(tmp_path):
    data = json.loads((DESIGNS / "flat.json").read_text())
    del data["matrix"]["output_line"]["choke"]
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(data))
    with pytest.raises(design.DesignError, match="broken.json: matrix.output_line.choke is missing"):
        model.simulate(path, "tt", 27.0, tables=TABLES)
    data["matrix"]["output_line"]["choke"] = {"w": 8.0, "s": 2.1, "d": "big", "nr_r": 5}
    path.write_text(json.dumps(data))
    with pytest.raises(design.DesignError, match=r"matrix.output_line.choke.d = 'big' is not a number"):
        model.simulate(path, "tt", 27.0, tables=TABLES)


def test_missing_or_garbled_table_is_named(tmp_path):
    with pytest.raises(gmid.GmidError, match="nmos_tt_27.csv"):
        model.simulate(DESIGNS / "flat.json", "tt", 27.0, tables=tmp_path)
    text = (TABLES / "nmos_tt_27.csv").read_text().splitlines()
    text[12] = text[12].replace(",", ",x", 1)
    (tmp_path / "nmos_tt_27.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(gmid.GmidError, match="nmos_tt_27.csv"):
        model.simulate(DESIGNS / "flat.json", "tt", 27.0, tables=tmp_path)


@pytest.mark.parametrize("vdd, message", [(0.6, "cascode of column 0: no operating point"),
                                          (0.3, "M1 of column 0: no operating point")])
def test_supply_too_low_for_the_tables_names_the_device(vdd, message):
    with pytest.raises(AnalysisError, match=message):
        model.simulate(DESIGNS / "flat.json", "tt", 27.0, vdd=vdd, tables=TABLES)


def test_supply_inductance_reaches_the_model():
    amplifier = design.amplifier(DESIGNS / "flat.json")
    plain = matrix.simulate(amplifier, tables())
    fed = matrix.simulate(amplifier, tables(), matrix.Conditions(supply_inductance=1e-9))
    assert fed.conditions.supply_inductance == 1e-9
    assert fed.figures["s11_max_db"] != pytest.approx(plain.figures["s11_max_db"], abs=0.1)
