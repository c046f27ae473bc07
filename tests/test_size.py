import csv
import json
import math

import numpy as np
import pytest

from cartis import bias, design, gmid, model, passives, rf, size, spec
from cartis.analysis import matrix, taper
from cartis.spec import Bound

from conftest import BUILD, ROOT, mixed_netlist

DESIGN = ROOT / "design" / "matrix_da.json"
PREDICTED = ROOT / "design" / "predicted.csv"
SPEC = ROOT / "specs" / "matrix_da.yaml"
TABLES = BUILD / "gmid"


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return path


def tables(corner="tt", temperature=27.0):
    built(TABLES / gmid.table_name("nmos", corner, temperature))
    return gmid.load(TABLES, "nmos", corner, temperature)


@pytest.fixture(scope="module")
def sized():
    return design.amplifier(DESIGN), json.loads(DESIGN.read_text())["sizing"]


@pytest.fixture(scope="module")
def typical(sized):
    return matrix.simulate(sized[0], tables())


def predicted_rows(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


# the committed files are the sizing's and the prediction's own

def test_committed_design_is_what_the_sizing_writes():
    fresh = json.loads(built(BUILD / "size" / "matrix_da.json").read_text())
    assert fresh == json.loads(DESIGN.read_text())


def test_committed_predictions_are_current():
    fresh = predicted_rows(built(BUILD / "predict" / "predicted.csv"))
    committed = predicted_rows(PREDICTED)
    assert len(fresh) == len(committed) == 60
    for new, old in zip(fresh, committed):
        assert new.keys() == old.keys()
        for key in new:
            if key == "process":
                assert new[key] == old[key]
            else:
                assert float(new[key]) == pytest.approx(float(old[key]), rel=1e-6, abs=1e-9), key


def test_committed_crossing_predictions_are_current():
    fresh = predicted_rows(built(BUILD / "predict" / "predicted_crossings.csv"))
    committed = predicted_rows(ROOT / "design" / "predicted_crossings.csv")
    assert len(fresh) == len(committed) == len([crossing for crossing in spec.load(SPEC).crossings if crossing.judged])
    for new, old in zip(fresh, committed):
        assert new.keys() == old.keys()
        for key in new:
            if key in ("crossing", "process", "resistors", "capacitors"):
                assert new[key] == old[key]
            else:
                assert float(new[key]) == pytest.approx(float(old[key]), rel=1e-6, abs=1e-9), key


def test_sizing_is_repeatable(tmp_path):
    outputs = []
    for run in ("first", "second"):
        output = tmp_path / f"{run}.json"
        assert size.main([str(SPEC), "--design", str(DESIGN), "--output", str(output), "--tables", str(TABLES),
                          "--rounds", "1", "--jobs", "4", "--start", "noise_termination"]) == 0
        outputs.append(output.read_bytes())
    assert outputs[0] == outputs[1]


# the rules of the block in the sized design

def test_columns_follow_the_taper(sized, typical):
    amplifier, _ = sized
    ratios = taper.coefficients({"columns": 3, "s": 3}).a
    tier1 = [abs(model.spot(typical.noise_frequency, -typical.tier1[k], 1e9)) for k in range(3)]
    tier2 = [abs(model.spot(typical.noise_frequency, typical.tier2[k], 1e9)) for k in range(3)]
    for k in range(3):
        assert tier1[k] / tier1[0] == pytest.approx(ratios[k], rel=0.03), f"tier 1, column {k}"
        assert tier2[k] / tier2[0] == pytest.approx(ratios[k], rel=0.03), f"tier 2, column {k}"
    # every tier-1 column has the same load, so their phases meet at 8 GHz (design review A3)
    phases = [math.degrees(np.angle(-model.spot(typical.noise_frequency, typical.tier1[k], 8e9))) for k in range(3)]
    assert max(phases) - min(phases) < 5
    assert len({cell["rl"].size["l"] for name, cell in amplifier.cells.items() if name.startswith("cascaded")}) == 1


def test_node_budgets(sized, typical):
    # design review A6: every node holds tau / Z_k, Z0c taken from the tightest central node
    amplifier, record = sized
    tau, z0c = record["tau_s"], record["z0c_ohm"]
    speed = record["levers"]["line_speed"]
    ratios = {2: 9 / 4, 1: 3 / 2, 0: 1.0}
    for delay in typical.delays:
        if delay.line == "gate":
            expected = tau / size.GATE_Z0
        elif delay.line == "central":
            expected = tau * speed / (ratios[delay.column] * z0c)
        else:
            expected = tau * speed / (ratios[delay.column] * size.OUTPUT_Z0)
        assert delay.capacitance == pytest.approx(expected, rel=0.03), delay.node
    assert amplifier.central.ends["reverse"] is None
    reverse = amplifier.column("cs_cell", 2)["m3"]
    assert reverse.current / reverse.size["w"] <= 40e-6 * (1 + 1e-9)


def test_decoupler_damps_the_supply_inductance(sized):
    # design review A5: Q = sqrt(L / C) / R under 2 against the specification's supply inductance
    amplifier, _ = sized
    inductance = spec.load(SPEC).supply_inductance
    decoupler = amplifier.central.ends["decoupler"]
    capacitance = passives.cap_cmim(decoupler["c"].size["w"], decoupler["c"].size["l"]).capacitance
    resistance = passives.rppd(decoupler["r"].size["w"], decoupler["r"].size["l"]).resistance
    assert 100e-12 <= capacitance <= 200e-12
    assert math.sqrt(inductance / capacitance) / resistance < 2
    assert amplifier.supply_inductance == inductance


@pytest.mark.parametrize("temperature", [-40.0, 85.0])
def test_reverse_column_margins_in_ngspice(sized, temperature, tmp_path):
    # design review A6: the reverse-end tier-2 column at ss, 1.08 V, from an .op of the bench
    amplifier, _ = sized
    found = rf.run(DESIGN, tmp_path / "run", "ss", temperature, 1.08).figures
    # the bench biases with the bias cell, so the model takes the cell's levels and current at the same corner
    solution = bias.at_corner(amplifier, bias.Tables(TABLES), "ss", temperature, 1.08)
    result = matrix.operating_point(amplifier, tables("ss", temperature), temperature, 1.08, solution.levels,
                                    solution.supply)
    for device in ("m3", "mc"):
        assert found[f"margin_{device}_2"] >= size.MARGIN_V, device
        assert result.devices[f"cs_cell_2.{device}"].margin == pytest.approx(found[f"margin_{device}_2"], abs=0.02)


# the prediction against the bench at tt and at the worst corner of each row

ROWS = {"s21_min_db": (1.5, min), "s11_max_db": (2.0, max), "s22_max_db": (2.0, max), "nf_avg_db": (1.0, max)}


def worst_corners():
    rows = [row for row in predicted_rows(PREDICTED) if row["hot"] == "0"]
    corners = {("tt", 27.0, 1.2)}
    for name, (_, pick) in ROWS.items():
        row = pick(rows, key=lambda entry: float(entry[name]))
        corners.add((row["process"], float(row["temperature"]), float(row["vdd"])))
    return sorted(corners)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The DA's netlist with the extracted columns and bias cell, which the committed prediction models."""
    return mixed_netlist(tmp_path_factory.mktemp("mixed"))


@pytest.mark.parametrize("corner, temperature, vdd", worst_corners())
def test_prediction_holds_against_the_bench(corner, temperature, vdd, drawn, tmp_path):
    row = next(row for row in predicted_rows(PREDICTED)
               if (row["process"], float(row["temperature"]), float(row["vdd"]), row["hot"]) ==
               (corner, temperature, vdd, "0"))
    found = rf.run_bench(tmp_path / "run", corner, temperature, vdd, netlist=drawn).figures
    for name, (limit, _) in ROWS.items():
        assert float(row[name]) == pytest.approx(found[name], abs=limit), name


# the judge

@pytest.mark.parametrize("bound, value, expected", [
    (Bound("s21_min_db", 10.5, None), 10.5, 0.0),
    (Bound("s21_min_db", 10.5, None), 10.49, 0.01),
    (Bound("s21_min_db", 10.5, None), 11.0, 0.0),
    (Bound("nf_avg_db", None, 7.0), 7.0, 0.0),
    (Bound("nf_avg_db", None, 7.0), 7.01, 0.01),
    (Bound("nf_avg_db", None, 7.0), 6.0, 0.0),
])
def test_shortfall_just_past_each_bound(bound, value, expected):
    assert size.shortfall(bound, value, 1.0) == pytest.approx(expected, abs=1e-12)


def test_current_bounds_are_judged_in_ma():
    limits, targets = size.bounds_of(spec.load(SPEC))
    assert limits["idd_typical_ma"].maximum == pytest.approx(25.0)
    assert targets["idd_worst_ma"].maximum == pytest.approx(30.0)
    assert targets["margin_v"].minimum == pytest.approx(0.1)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_search_keeps_the_first_of_equal_candidates(order, monkeypatch):
    # three levers whose up steps cost 3, 1 and 1 in some order: the first lever of cost 1 wins
    costs = [3.0, 1.0, 1.0]
    costs = [costs[index] for index in order]
    names = ["m1_fingers", "m1_density", "rl"]
    start = size.Levers()

    def fake(levers, *arguments):
        for name, cost in zip(names, costs):
            if getattr(levers, name) > getattr(start, name) * 1.0001:
                return cost, {"figure": cost}, {}
        return 5.0, {}, {}

    monkeypatch.setattr(size, "judge", fake)
    monkeypatch.setattr(size, "ProcessPoolExecutor", SerialPool)
    ranges = {name: size.RANGES[name] for name in names}
    best, cost, *_ = size.search(start, None, None, None, 0.0, rounds=1, jobs=1, log=lambda text: None,
                                 ranges=ranges)
    first = names[costs.index(1.0)]
    assert cost == 1.0
    assert getattr(best, first) > getattr(start, first)
    assert all(getattr(best, name) == getattr(start, name) for name in names if name != first)


class SerialPool:
    def __init__(self, max_workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def map(self, function, arguments):
        return [function(argument) for argument in arguments]


def test_refuses_a_shape_it_does_not_know(tmp_path):
    text = SPEC.read_text().replace("columns: 3", "columns: 4")
    path = tmp_path / "four.yaml"
    path.write_text(text)
    assert size.main([str(path), "--output", str(tmp_path / "out.json"), "--tables", str(TABLES)]) == 1
    assert not (tmp_path / "out.json").exists()


def test_missing_tables_are_named(tmp_path, capsys):
    assert size.main([str(SPEC), "--output", str(tmp_path / "out.json"), "--tables", str(tmp_path),
                      "--rounds", "0", "--jobs", "1"]) == 1
    assert "nmos_tt_27.csv" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


# starts, the termination's levers and the crossings

@pytest.mark.parametrize("costs, chosen", [
    ({"study": 2.0, "noise": 1.0}, "noise"),
    ({"study": 1.0, "noise": 2.0}, "study"),
    ({"study": 1.0, "noise": 1.0}, "study"),
])
def test_sizing_keeps_the_best_start(costs, chosen, monkeypatch):
    def fake(start, *arguments, **options):
        name = next(name for name, levers in size.STARTS.items() if levers == start)
        return start, costs[name], {"tt 27 C 1.2 V": {}}, {"tau": 1.0, "z0c": 1.0}, []

    monkeypatch.setattr(size, "search", fake)
    text, _ = size.sized(spec.load(SPEC), str(TABLES), 0, 1, {}, log=lambda text: None, starts=list(costs))
    sizing = json.loads(text)["sizing"]
    assert sizing["start"] == chosen
    assert sizing["levers"] == size.asdict(size.STARTS[chosen])
    assert set(sizing["starts"]) == set(costs)


def test_sizing_refuses_a_start_it_does_not_know():
    with pytest.raises(ValueError, match="nokit"):
        size.sized(spec.load(SPEC), str(TABLES), 0, 1, {}, log=lambda text: None, starts=["nokit"])


def test_termination_levers_build_r1_and_l1():
    nominal = tables()
    plain, _ = size.construct(size.STARTS["study"], nominal)
    assert plain["matrix"]["gate_line"]["termination"]["r1"] is None
    entry, _ = size.construct(size.STARTS["study_termination"], nominal)
    termination = entry["matrix"]["gate_line"]["termination"]
    assert passives.rppd(termination["r1"]["w"], termination["r1"]["l"]).resistance == pytest.approx(250.0, rel=0.01)
    assert passives.rppd(termination["r2"]["w"], termination["r2"]["l"]).resistance == pytest.approx(88.0, rel=0.01)
    spiral = termination["l1"]
    model = matrix.spiral_of(spiral["w"], spiral["s"], spiral["d"], int(spiral["nr_r"]))
    assert model.inductance == pytest.approx(0.37e-9, rel=0.01)


def test_search_leaves_absent_levers_out():
    start = size.STARTS["study"]
    assert size.moved(start, "r1", 2.0) == start
    assert size.moved(size.STARTS["study_termination"], "r1", 100.0).r1 == size.RANGES["r1"][1]


def test_judged_crossings_come_from_the_specification():
    specification = spec.load(SPEC)
    crossings = size.crossings_of(specification)
    assert [(crossing.process, crossing.temperature, crossing.vdd, crossing.resistors, crossing.capacitors)
            for crossing in crossings] == [("ss", -40.0, 1.08, "res_wcs", "cap_wcs"),
                                           ("ss", 85.0, 1.08, "res_wcs", "cap_wcs")]
    targets = dict(crossings[0].targets)
    assert targets["s21_min_db"].minimum == pytest.approx(8.5)
    assert targets["nf_avg_db"].maximum == pytest.approx(7.5)


@pytest.mark.parametrize("s21, nf, costly", [(8.5, 7.5, False), (8.49, 7.5, True), (8.5, 7.51, True)])
def test_crossing_targets_just_past(s21, nf, costly, monkeypatch):
    specification = spec.load(SPEC)
    limits, targets = size.bounds_of(specification)
    crossing = size.crossings_of(specification)[1]
    good = {"s21_min_db": 12.0, "nf_avg_db": 6.0, "s11_max_db": -15.0, "s22_max_db": -12.0, "delta_max": 0.5,
            "k_min": 5.0, "idd_ma": 21.0, "idd_typical_ma": 21.0, "idd_worst_ma": 21.0, "margin_v": 0.2}

    def fake(amplifier, tables, corner, temperature, vdd, inductance, parasitics=None, resistors="res_typ",
             capacitors="cap_typ"):
        if resistors == "res_typ":
            return dict(good)
        return dict(good, s21_min_db=s21, nf_avg_db=nf)

    monkeypatch.setattr(size, "figures_at", fake)
    plain, *_ = size.judge(size.STARTS["study"], str(TABLES), limits, targets, 1e-9)
    crossed, report, _ = size.judge(size.STARTS["study"], str(TABLES), limits, targets, 1e-9, crossings=(crossing,))
    assert crossing.label in report
    assert (crossed > plain) == costly


def test_output_pads_leave_room_for_the_drawn_wiring():
    nominal = tables()
    plain, _ = size.construct(size.STARTS["study_termination"], nominal)
    wiring = (("output", (("out_0", 40e-15), ("out_1", 30e-15), ("out_fwd", 500e-15)), (), ()),
              ("central", (("central_0", 300e-15),), (), ()))
    entry, _ = size.construct(size.STARTS["study_termination"], nominal, lines=wiring)

    def pad_farads(design_entry, line, index):
        pad = design_entry["matrix"][line]["pads"][index]
        return 0.0 if pad is None else passives.cap_cmim(pad["w"], pad["l"]).capacitance

    # taps run 2, 1, 0, so pad 2 sits on out_0 and pad 1 on out_1; the 5 nm grid of a side moves C by under 0.5 fF
    assert pad_farads(plain, "output_line", 2) - pad_farads(entry, "output_line", 2) == pytest.approx(40e-15, abs=0.5e-15)
    assert pad_farads(plain, "output_line", 1) - pad_farads(entry, "output_line", 1) == pytest.approx(30e-15, abs=0.5e-15)
    assert pad_farads(plain, "output_line", 0) == pad_farads(entry, "output_line", 0)
    assert entry["matrix"]["output_line"]["spirals"] == plain["matrix"]["output_line"]["spirals"]
    assert entry["matrix"]["central_line"] == plain["matrix"]["central_line"]
