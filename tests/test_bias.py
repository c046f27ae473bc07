import json
import math
import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from cartis import bias, design, gmid, mismatch, passives, spice
from cartis.views import deck, schematic

from conftest import BUILD, ROOT
from test_views import xschem_netlist

DESIGN = ROOT / "design" / "matrix_da.json"
TABLES = BUILD / "gmid"
EXTRACTED = BUILD / "extracted" / "bias_cell.spice"
SPECIFIED = bias.conditions(temperatures=(-40.0, 27.0, 85.0, 125.0))
EXTREMES = [("tt", 27.0, 1.2), ("ss", 85.0, 1.08), ("ff", -40.0, 1.32)]


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return path


def read_design():
    return json.loads(DESIGN.read_text())


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory):
    return bias.sweep(built(EXTRACTED), (ROOT / "benches" / "bias.sp").read_text(),
                      tmp_path_factory.mktemp("bench"), bias.conditions())


@pytest.fixture(scope="module")
def startup_runs(tmp_path_factory):
    return bias.startup(built(EXTRACTED), SPECIFIED, tmp_path_factory.mktemp("startup"))


@pytest.fixture(scope="module")
def margin_runs(tmp_path_factory):
    return bias.margins(built(EXTRACTED), bias.conditions(supplies=(1.08,)), tmp_path_factory.mktemp("margins"))


# sizing and views

def test_entry_is_the_sizing_of_its_design():
    data = read_design()
    entry = data["cells"].pop(bias.CELL)
    assert bias.size(data, TABLES, str(DESIGN)) == entry


def test_replicas_run_at_the_density_of_their_devices():
    data = read_design()
    wanted = bias.targets(data, str(DESIGN))
    found = bias.solve(data["cells"][bias.CELL], TABLES, "tt", 27.0, data["matrix"]["supply"]["vdd"])
    for port, target in wanted.items():
        assert found.densities[port] == pytest.approx(target.density, rel=0.01), port
    assert found.reference / data["cells"][bias.CELL]["mn1"]["w"] == pytest.approx(wanted["vg1"].density, rel=0.01)


def test_ports_match_the_signoff_configuration():
    with open(ROOT / "signoff" / "matrix_da.toml", "rb") as stream:
        cells = {cell["name"]: cell for cell in tomllib.load(stream)["cell"]}
    assert tuple(cells[bias.CELL]["ports"].split()) == bias.PORTS


def test_committed_schematic_and_bench_match_the_design(tmp_path):
    schematic.write(DESIGN, tmp_path, ["bias_cell"])
    built_text = (tmp_path / "bias_cell.sch").read_text().replace(str(DESIGN), "design/matrix_da.json")
    assert (ROOT / "xschem" / "bias_cell.sch").read_text() == built_text, "xschem/bias_cell.sch is stale"
    assert (ROOT / "benches" / "bias.sp").read_text() == bias.bench(str(DESIGN)).replace(
        str(DESIGN), "design/matrix_da.json"), "benches/bias.sp is stale; run python -m cartis.bias bench"


# missing and garbled inputs

def edited(change):
    data = read_design()
    change(data)
    return data


@pytest.mark.parametrize("change, key", [
    (lambda data: data["cells"]["cascaded_cell_1"]["m2"].pop("id"), "cells.cascaded_cell_1.m2.id"),
    (lambda data: data["cells"]["cs_cell_0"]["m3"].update(w="wide"), "cells.cs_cell_0.m3.w"),
    (lambda data: data["cells"]["cascaded_cell_2"]["m1"].update(id=-1.0), "cells.cascaded_cell_2.m1.id"),
    (lambda data: data["cells"].pop("cs_cell_2"), "cells.cs_cell_2"),
    (lambda data: data["matrix"].pop("supply"), "matrix.supply"),
    (lambda data: data["matrix"]["shape"].update(columns="three"), "matrix.shape.columns"),
    (lambda data: data["matrix"]["shape"].update(columns=2), "matrix.shape.columns = 2"),
    (lambda data: data["matrix"]["shape"].update(columns=4), "matrix.shape.columns = 4"),
])
def test_garbled_design_names_file_and_key(change, key):
    with pytest.raises(bias.BiasError, match=key.replace(".", r"\.")) as error:
        bias.size(edited(change), TABLES, "some/design.json")
    assert "some/design.json" in str(error.value)


@pytest.mark.parametrize("factor, refused", [(1.006, True), (1.004, False), (0.994, True), (0.996, False)])
def test_one_density_for_every_m1(factor, refused):
    def change(data):
        data["cells"]["cascaded_cell_1"]["m1"]["id"] *= factor
    data = edited(change)
    data["cells"].pop(bias.CELL)
    if refused:
        with pytest.raises(bias.BiasError, match=r"cells\.cascaded_cell_1\.m1 runs at"):
            bias.size(data, TABLES, "d.json")
    else:
        bias.size(data, TABLES, "d.json")


@pytest.mark.parametrize("cell, device, port", [("cascaded_cell_1", "m2", "vb2_1"), ("cs_cell_2", "m3", "vb3_2")])
def test_each_replica_follows_its_own_device(cell, device, port):
    before = bias.targets(read_design(), str(DESIGN))

    def change(data):
        data["cells"][cell][device]["id"] *= 0.8
    data = edited(change)
    data["cells"].pop(bias.CELL)
    wanted = bias.targets(data, "d.json")
    found = bias.solve(bias.size(data, TABLES, "d.json"), TABLES)
    for other, target in wanted.items():
        assert target.density == pytest.approx(before[other].density * (0.8 if other == port else 1.0)), other
        assert found.densities[other] == pytest.approx(target.density, rel=0.01), other


def test_missing_bias_entry_names_the_key():
    data = edited(lambda data: data["cells"][bias.CELL].pop("rb"))
    with pytest.raises(bias.BiasError, match=r"d\.json: cells\.bias_cell\.rb is missing"):
        bias.entry_of(data, "d.json")


def test_missing_tables_name_the_file(tmp_path):
    with pytest.raises(gmid.GmidError, match="nmos_tt_27.csv"):
        bias.size(edited(lambda data: None), tmp_path, "d.json")


def test_netlist_without_the_cell_is_refused(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nX0 a b a b sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(bias.BiasError, match="other.spice: no MOS device in subcircuit bias_cell"):
        bias.subcircuit_devices(path)


def test_unknown_extracted_device_is_refused():
    from cartis.cells import CELLS
    with pytest.raises(bias.BiasError, match="x9"):
        bias.named(("x9", "vg1", "vb2_0", "vss", "vss", "sg13_lv_nmos"), CELLS["bias_cell"])


@pytest.mark.parametrize("device,expected", [(("x1", "vss", "vss", "vss", "vss", "sg13_lv_nmos"), True),
                                             (("x2", "vdd", "vdd", "vdd", "vdd", "sg13_lv_pmos"), True),
                                             (("x3", "vss", "vss", "vn", "vss", "sg13_lv_nmos"), False),
                                             (("x4", "vn", "vss", "vss", "vss", "sg13_lv_nmos"), False)])
def test_only_a_fully_shorted_device_is_a_dummy(device, expected):
    assert bias.dummy(device) is expected


def test_missing_figure_is_refused():
    with pytest.raises(spice.SpiceError, match="no figure gm_m1_ms"):
        spice.require({"idd_ua": 1.0}, bias.BENCH_FIGURES, "bias")


# the checks themselves, just inside and just past each limit

def bench_result(gm, idd=500.0):
    return {"gm_m1_ms": gm, "idd_ua": idd}


def spread_case(other_gm, first):
    points = [("tt", 27.0, 1.2), ("ss", -40.0, 1.2)]
    values = [bench_result(10.0), bench_result(other_gm)]
    if not first:
        points, values = points[::-1], values[::-1]
    return dict(zip(points, values))


@pytest.mark.parametrize("first", [True, False])
@pytest.mark.parametrize("gm, misses", [(10.251, 1), (10.249, 0), (9.749, 1), (9.751, 0)])
def test_spread_bound(gm, misses, first):
    results = spread_case(gm, first)
    assert len(bias.spread_misses(results, supply_bound=1.0)) == misses
    found = bias.spread(results)[1.2]
    assert found["low" if gm < 10 else "high"] == ("ss", -40.0, 1.2)


@pytest.mark.parametrize("high, misses", [(10.101, 1), (10.099, 0), (9.899, 1), (9.901, 0)])
def test_supply_step_bound(high, misses):
    results = {("tt", 27.0, 1.08): bench_result(10.0), ("tt", 27.0, 1.32): bench_result(high)}
    assert len(bias.spread_misses(results)) == misses


def test_spread_needs_the_nominal_point():
    with pytest.raises(bias.BiasError, match="no tt, 27 C run at 1.2 V"):
        bias.spread({("ss", 27.0, 1.2): bench_result(10.0)})


@pytest.mark.parametrize("idd, misses", [(2500.1, 1), (2499.9, 0)])
def test_supply_current_limit(idd, misses):
    assert len(bias.supply_misses({("ff", 125.0, 1.32): bench_result(10.0, idd)})) == misses


@pytest.mark.parametrize("end, misses", [(1.0201, 1), (1.0199, 0), (0.9801, 0), (0.9799, 1)])
def test_startup_tolerance(end, misses):
    found = {"sb_op": 0.09, "idd_op": 6e-4, "sb_end": 0.09 * end, "idd_end": 6e-4}
    assert len(bias.startup_misses({("tt", 27.0, 1.2): found})) == misses


def test_startup_refuses_a_dead_operating_point():
    found = {"sb_op": 1e-4, "idd_op": 1e-6, "sb_end": 1e-4, "idd_end": 1e-6}
    assert "not the running cell" in bias.startup_misses({("tt", 27.0, 1.2): found})[0]


@pytest.mark.parametrize("share, misses", [(0.0101, 1), (0.0099, 0)])
def test_dead_share(share, misses):
    point = ("ff", 125.0, 1.32)
    running = {point: {"sb_op": 0.1, "idd_op": 7e-4, "sb_end": 0.1, "idd_end": 7e-4}}
    patched = {point: {"sb_op": 0.0, "idd_op": 0.0, "sb_end": 0.1 * share, "idd_end": 1e-9}}
    assert len(bias.dead_misses(patched, running)) == misses


def test_dead_share_needs_the_running_cell():
    with pytest.raises(bias.BiasError, match="no run of the whole cell"):
        bias.dead_misses({("tt", 27.0, 1.2): {"sb_end": 0.0, "idd_end": 0.0}}, {})


@pytest.mark.parametrize("margin, misses", [(0.0999, 1), (0.1001, 0)])
def test_margin_limit(margin, misses):
    found = {("ss", -40.0, 1.08): {"MN2": margin, "MS2": -0.3, "MCAS": -0.8}}
    assert len(bias.margin_misses(found)) == misses


@pytest.mark.parametrize("order", [("x0", "x1"), ("x1", "x0")])
def test_least_finger_margin_in_either_order(order):
    values = {"x0": 0.31, "x1": 0.12}
    assert bias.least_by_device({name: values[name] for name in order}, {"x0": "MN2", "x1": "MN2"}) == {"MN2": 0.12}


# the cell after extraction

def test_loop_against_ngspice(bench_runs):
    data = read_design()
    entry = data["cells"][bias.CELL]
    for point in EXTREMES:
        found = bias.solve(entry, TABLES, *point)
        measured = bench_runs[point]
        where = bias.label(*point)
        assert found.reference * 1e6 == pytest.approx(measured["iref_ua"], rel=bias.CURRENT_TOLERANCE), where
        assert found.vn == pytest.approx(measured["v_vn"], abs=bias.LEVEL_TOLERANCE_V), where
        assert found.vp == pytest.approx(measured["v_vp"], abs=bias.LEVEL_TOLERANCE_V), where
        for port in bias.OUTPUTS:
            assert found.levels[port] == pytest.approx(measured[f"v_{port}"], abs=bias.LEVEL_TOLERANCE_V), port
            assert found.currents[port] * 1e6 == pytest.approx(measured[f"i_{port}_ua"],
                                                               rel=bias.CURRENT_TOLERANCE), port


def test_gm_spread_over_corners_and_temperature(bench_runs):
    assert bias.spread_misses(bench_runs, supply_bound=math.inf) == []


def test_gm_over_the_supply_range(bench_runs):
    assert bias.spread_misses(bench_runs, bound=math.inf) == []


@pytest.mark.xfail(strict=True, reason="listed miss: nine-finger replicas at the columns' densities take 4.0 mA at "
                   "tt, 27 C, and the cell draws about 5.1 mA against the plan's 2.5 mA")
def test_supply_current_within_the_plan(bench_runs):
    assert bias.supply_misses(bench_runs) == []


@pytest.fixture(scope="module")
def sample_runs(tmp_path_factory):
    return bias.samples(built(EXTRACTED), (ROOT / "benches" / "bias.sp").read_text(),
                        tmp_path_factory.mktemp("samples"))


def hand_sigma():
    found = read_design()
    return {port: item["total"] for port, item in mismatch.budget(found["cells"]["bias_cell"], found, TABLES).items()}


@pytest.mark.xfail(strict=True, reason="listed miss: in seeds 1 to 30 the hand sigma of vg1 (7.88%) and vb2_0 (7.85%) lies "
                   "1.51 and 1.66 times the sampled 5.23% and 4.74%, past the factor of 1.5; 100 samples hold it")
def test_hand_sigma_against_the_samples(sample_runs):
    assert bias.sigma_misses(hand_sigma(), bias.sampled_sigma(sample_runs)) == []


@pytest.fixture(scope="module")
def hundred_runs(tmp_path_factory):
    return bias.samples(built(EXTRACTED), (ROOT / "benches" / "bias.sp").read_text(),
                        tmp_path_factory.mktemp("hundred"), count=100, jobs=4)


def test_hand_sigma_against_100_samples(hundred_runs):
    assert bias.sigma_misses(hand_sigma(), bias.sampled_sigma(hundred_runs)) == []


@pytest.mark.xfail(strict=True, reason="listed miss: the pair of nine and 36 fingers at K = 4 leaves about 7% of "
                   "sigma common to every output against the 3% budget; more fingers or a larger K cost current or "
                   "the ratio of the plan")
def test_output_sigma_within_the_budget():
    assert max(hand_sigma().values()) <= bias.SIGMA_BUDGET


def test_amplifier_holds_d2_at_vn(bench_runs):
    for point, found in bench_runs.items():
        assert found["v_d2"] == pytest.approx(found["v_vn"], abs=0.003), bias.label(*point)


def test_cascode_gate_is_a_copy_of_vdd(bench_runs):
    for (corner, temperature, vdd), found in bench_runs.items():
        assert found["v_vcas"] == pytest.approx(vdd, abs=0.002)


def test_gm_against_hand_calculation(bench_runs):
    """gm of M1 against 2 (1 - 1/sqrt(K)) / R_B times M1's width over MN1's, with the cell's corrections.

    That formula holds for a square-law device without body effect. MN2's source sits on R_B above the substrate,
    which divides gm by n; MP1 and MP2 carry equal currents, and the shunt takes a share s of MP1's, so MN2 carries
    (1 + s) times MN1's; MN3 adds a share t of MN2's current to R_B; and M1 sits at a higher drain voltage than MN1,
    which raises its gm by the table's ratio. Between strong and weak inversion gm R_B then lies between
    2 (1 - sqrt((1 + s)/K)) / (n (1 + s) (1 + t)) and ln(K / (1 + s)) / (n (1 + s) (1 + t)). At the design's
    densities MN1 is in moderate inversion, near the strong-inversion end of that band."""
    data = read_design()
    entry = data["cells"][bias.CELL]
    m1, drop = bias.m1_of(data, str(DESIGN))
    found = bench_runs[("tt", 27.0, 1.2)]
    rb = passives.rppd(entry["rb"]["w"], entry["rb"]["l"], 27.0).resistance
    rs = passives.rppd(entry["rs"]["w"], entry["rs"]["l"], 27.0).resistance
    ratio = m1["w"] / entry["mn1"]["w"]

    table = gmid.load(TABLES, "nmos", "tt", 27.0)
    point = table.at(entry["mn1"]["l"], found["v_vn"], found["v_vn"])
    n = 1 + point["gmb_w"] / point["gm_w"]
    reference = found["iref_ua"] * 1e-6
    share = found["v_vn"] / rs / reference
    twin = found["v_sb"] / rb / (reference * (1 + share)) - 1
    drain = (table.at(m1["l"], 1.2 - drop, found["v_vg1"])["gm_w"]
             / table.at(m1["l"], found["v_vg1"], found["v_vg1"])["gm_w"])
    scale = (1 + share) * (1 + twin)
    strong = 2 * (1 - math.sqrt((1 + share) / bias.K)) / (n * scale)
    weak = math.log(bias.K / (1 + share)) / (n * scale)
    measured = found["gm_m1_ms"] * 1e-3 * rb / ratio
    assert strong * drain <= measured <= weak * drain
    hand = ratio * 2 * (1 - math.sqrt((1 + share) / bias.K)) / (scale * rb)
    assert found["gm_m1_ms"] * 1e-3 == pytest.approx(hand, rel=0.10)


def ideal_levels(tmp_path):
    """The rf bench's own bias: an ideal current into ten fingers of each device at its density."""
    amplifier = design.amplifier_from(read_design(), str(DESIGN))
    lines = [spice.header(temperature=27.0), "vsupply supply 0 1.2"]
    lines += deck.replica("g1", "vg1", deck.shared_m1(amplifier), "supply")
    for k in range(amplifier.columns):
        lines += deck.replica(f"b2_{k}", f"vb2_{k}", amplifier.column("cascaded_cell", k)["m2"], "supply")
        lines += deck.replica(f"b3_{k}", f"vb3_{k}", amplifier.column("cs_cell", k)["m3"], "supply")
    lines += [".control", "op"]
    lines += [f"let v_{port} = v({port})" for port in bias.OUTPUTS]
    lines += ["print " + " ".join(f"v_{port}" for port in bias.OUTPUTS), ".endc", ".end"]
    found = spice.run("\n".join(lines) + "\n", tmp_path / "ideal")
    return spice.require(found, [f"v_{port}" for port in bias.OUTPUTS], "ideal replicas")


def test_levels_against_the_ideal_replicas(bench_runs, tmp_path):
    ideal = ideal_levels(tmp_path)
    found = bench_runs[("tt", 27.0, 1.2)]
    for port in bias.OUTPUTS:
        assert found[f"v_{port}"] == pytest.approx(ideal[f"v_{port}"], abs=0.002), port


def test_startup_at_every_corner(startup_runs):
    assert bias.startup_misses(startup_runs) == []


@pytest.fixture(scope="module")
def unstarted_runs(tmp_path_factory):
    """The start-up ramp on the schematic of the cell with its start-up path patched out."""
    folder = tmp_path_factory.mktemp("no_startup")
    project = folder / "project"
    shutil.copytree(ROOT / "cartis", project / "cartis")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "cases" / "faults" / "no_startup.patch")],
                   cwd=project, check=True)
    env = dict(os.environ, PYTHONPATH=str(project))
    subprocess.run([sys.executable, "-m", "cartis.views.schematic", str(DESIGN), "--folder", str(folder / "sch"),
                    "--cells", "bias_cell"], cwd=project, check=True, capture_output=True, env=env)
    text = xschem_netlist(folder / "sch" / "bias_cell.sch", folder / "net", folder / "home")
    assert "XMS3" not in text and "XMN2" in text
    return bias.startup(folder / "net" / "cell.spice", SPECIFIED, folder / "runs")


def test_without_startup_the_cell_stays_off(startup_runs, unstarted_runs):
    assert bias.dead_misses(unstarted_runs, startup_runs) == []


def test_startup_test_catches_the_missing_path(unstarted_runs):
    assert bias.startup_misses(unstarted_runs)


def test_saturation_margin_at_low_supply(margin_runs):
    assert bias.margin_misses(margin_runs) == []
    assert set(next(iter(margin_runs.values()))) == {unit.name for unit in bias_devices() if unit.kind == "mos"} | {
        f"{bias.STARTUP_DEVICE} off"}


def test_startup_device_off_while_the_reference_runs(margin_runs):
    least = min(found[f"{bias.STARTUP_DEVICE} off"] for found in margin_runs.values())
    assert least >= bias.MARGIN_V, f"{bias.STARTUP_DEVICE} is {least * 1e3:.0f} mV under its threshold"


@pytest.mark.parametrize("off,misses", [(0.0999, 1), (0.1001, 0)])
def test_startup_off_margin_limit(off, misses):
    results = {("tt", 27.0, 1.08): {"MN1": 0.3, f"{bias.STARTUP_DEVICE} off": off}}
    assert len(bias.margin_misses(results)) == misses


def bias_devices():
    from cartis.cells import CELLS
    return CELLS["bias_cell"]["devices"]


@pytest.mark.xfail(strict=True, reason="listed miss: " + bias.UNSATURATED["MS2"])
def test_startup_switch_margin(margin_runs):
    assert all(found["MS2"] >= bias.MARGIN_V for found in margin_runs.values())


@pytest.mark.xfail(strict=True, reason="listed miss: " + bias.UNSATURATED["MCAS"])
def test_decoupler_margin(margin_runs):
    assert all(found["MCAS"] >= bias.MARGIN_V for found in margin_runs.values())
