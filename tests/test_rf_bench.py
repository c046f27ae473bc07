import csv
import math
import subprocess
import tomllib
from concurrent.futures import ProcessPoolExecutor
from functools import partial

import numpy as np
import pytest
import skrf

from cartis import design, model, passives, rf, spice
from cartis.analysis import matrix, stability
from cartis.views import deck

from conftest import BUILD, ROOT, netlist

LIMITS = ROOT / "signoff" / "matrix_da.limits.toml"
PREDICTED = ROOT / "design" / "predicted.csv"
DESIGN = ROOT / "design" / "matrix_da.json"
TABLES = BUILD / "gmid"
M3_FAULT = ROOT / "tests" / "cases" / "faults" / "m3_widths_halved.patch"
JOBS = 4
TYPICAL = ("tt", 27.0, 1.2)
HOT = ("tt", 85.0, 1.2)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SOURCE_OHM = 50.0

S21_MID_DB = 1.5
NF_DB = 1.0
LEVEL_V = 0.02
NF_HAND_DB = 0.05
# the decoupler's Q (sqrt(L / C) over its resistor) that design review A5 allows
DECOUPLER_Q = 2.0
SUPPLY_INDUCTANCES = (0.5e-9, 1e-9)

VDD_IMPEDANCE = """vsupply supply 0 {{vdd}}
lsupply supply vdd {inductance:.10g}
xdut rfin rfout vdd 0 matrix_da
rsource rfin 0 50
rload rfout 0 50
iprobe 0 vdd dc 0 ac 1
.control
set numdgt = 10
op
ac dec 200 1e8 3e10
let z = mag(v(vdd))
let z_peak_ohm = vecmax(z)
let z_peak_hz = vecmax(real(frequency) * (z ge z_peak_ohm))
print z_peak_ohm z_peak_hz
.endc
.end
"""


# specification and prediction

def specification():
    with LIMITS.open("rb") as stream:
        return tomllib.load(stream)


def corners(limits):
    """The specification's corners: each process at every temperature and supply of the s21 row."""
    at = next(row for row in limits["spec"] if row["name"] == "s21")["at"]
    return [(corner["process"], float(temperature), float(vdd))
            for corner in limits["corner"] for temperature in at["temp"] for vdd in at["vdd"]]


def label(corner):
    return f"{corner[0]}, {corner[1]:g} C, {corner[2]:g} V"


def predicted(path, wanted):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    found = {}
    for row in csv.DictReader(lines):
        if row["hot"] == "0":
            found[(row["process"], float(row["temperature"]), float(row["vdd"]))] = row
    missing = [label(corner) for corner in wanted if corner not in found]
    if missing:
        raise KeyError(f"{path}: no row at {', '.join(missing)}")
    return {corner: found[corner] for corner in wanted}


def worst_corner(rows, column):
    """The corner whose column is greatest; the first one wins a tie."""
    return max(rows, key=lambda corner: float(rows[corner][column]))


def rows_of_rf(limits):
    """Binding rows judged on an rf figure, each with its corners."""
    named = {corner["name"]: (corner["process"], float(corner["temp"]), float(corner["vdd"]))
             for corner in limits["corner"]}
    rows = []
    for row in limits["spec"]:
        if row.get("stretch") or "samples" in row or not row["figure"].startswith("rf."):
            continue
        if "at" in row:
            chosen = [(corner[0], float(temperature), float(vdd)) for corner in named.values()
                      for temperature in row["at"]["temp"] for vdd in row["at"]["vdd"]]
        else:
            chosen = [named[name] for name in row["corners"]]
        rows.append((row, chosen))
    return rows


# checks

def apart(pairs, limit):
    """(name, a, b) triples whose a and b part by more than limit."""
    return [f"{name}: {a:.4g} against {b:.4g}" for name, a, b in pairs if abs(a - b) > limit]


def outside(row, values):
    """Corners where a figure misses the row's min or max."""
    misses = []
    for corner, value in values.items():
        if "min" in row and value < row["min"]:
            misses.append(f"{row['name']} at {label(corner)}: {value:.4g} under {row['min']}")
        if "max" in row and value > row["max"]:
            misses.append(f"{row['name']} at {label(corner)}: {value:.4g} over {row['max']}")
    return misses


def midband_s21_db(touchstone):
    network = skrf.Network(str(touchstone))
    _, band = matrix.band_values(network.f, matrix.db(network.s[:, 1, 0]), matrix.MIDBAND)
    return float(np.mean(band))


def noise_figure_db(onoise, noise_gain, kelvin):
    inoise = onoise / noise_gain
    return 10 * math.log10(1 + inoise ** 2 / (4 * BOLTZMANN * kelvin * SOURCE_OHM))


def tank_peak(q):
    """Greatest |Z| / sqrt(L / C) of L in parallel with R and C in series, where q = sqrt(L / C) / R."""
    x = np.geomspace(1e-2, 1e2, 400001)
    return float(np.sqrt((1 + x ** 2 / q ** 2) / (1 / q ** 2 + (x - 1 / x) ** 2)).max())


# runs

def benches(folder, chosen, inductance, resistor_corner="res_typ"):
    run = partial(rf.run_bench, resistor_corner=resistor_corner, supply_inductance=inductance,
                  netlist=netlist("matrix_da"))
    folders = [folder / f"{process}_{temperature:g}_{vdd:g}" for process, temperature, vdd in chosen]
    with ProcessPoolExecutor(max_workers=JOBS) as pool:
        return dict(zip(chosen, pool.map(run, folders, *zip(*chosen))))


@pytest.fixture(scope="module")
def limits():
    return specification()


@pytest.fixture(scope="module")
def every_corner(limits):
    chosen = corners(limits)
    assert len(chosen) == 45
    return chosen


@pytest.fixture(scope="module")
def runs(tmp_path_factory, every_corner):
    """The rf bench at every corner with the specification's 1 nH, as committed."""
    return benches(tmp_path_factory.mktemp("rf_1nh"), every_corner, 1e-9)


@pytest.fixture(scope="module")
def runs_half(tmp_path_factory, every_corner):
    return benches(tmp_path_factory.mktemp("rf_0p5nh"), every_corner, 0.5e-9)


@pytest.fixture(scope="module")
def levels(every_corner):
    simulate = partial(model.simulate, str(DESIGN), tables=TABLES)
    with ProcessPoolExecutor(max_workers=JOBS) as pool:
        results = pool.map(simulate, *zip(*every_corner))
        return {corner: result.bias.levels for corner, result in zip(every_corner, results)}


@pytest.fixture(scope="module")
def prediction(every_corner):
    return predicted(PREDICTED, every_corner)


# runner

def test_runner_matches_the_committed_bench(runs):
    result = runs[TYPICAL]
    text = deck.RF_BENCH.read_text()
    assert set(result.figures) == set(rf.printed(text))
    assert "lsupply supply vdd 1e-09" in text
    assert result.touchstone.is_file()


def test_runner_names_a_missing_netlist(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit_da.spice"):
        rf.run_bench(tmp_path / "run", netlist=tmp_path / "nokit_da.spice")


def test_runner_names_a_missing_figure(tmp_path, monkeypatch):
    printed = rf.printed
    monkeypatch.setattr(rf, "printed", lambda text: [*printed(text), "s21_9g_db"])
    with pytest.raises(spice.SpiceError, match="s21_9g_db"):
        rf.run_bench(tmp_path / "run", netlist=netlist("matrix_da"))


def test_runner_names_a_bench_without_supply_inductor(tmp_path):
    bench = tmp_path / "rf.sp"
    bench.write_text(deck.RF_BENCH.read_text().replace("lsupply", "rsupply"))
    with pytest.raises(spice.SpiceError, match="0 lsupply lines"):
        rf.run_bench(tmp_path / "run", supply_inductance=0.5e-9, netlist=netlist("matrix_da"), bench=bench)


def test_runner_raises_on_a_failed_run(tmp_path):
    broken = tmp_path / "matrix_da.spice"
    broken.write_text(netlist("matrix_da").read_text().replace("sg13_lv_nmos", "nokit_nmos"))
    with pytest.raises(spice.SpiceError, match="ngspice"):
        rf.run_bench(tmp_path / "run", netlist=broken)


def test_runner_refuses_an_unknown_resistor_corner(tmp_path):
    with pytest.raises(deck.DeckError, match="nokit_typ"):
        rf.run_bench(tmp_path / "run", resistor_corner="nokit_typ")


# checks

def test_apart_just_past_the_limit():
    assert apart([("a", 1.0, 2.5001), ("b", 2.5001, 1.0)], 1.5) == ["a: 1 against 2.5", "b: 2.5 against 1"]
    assert apart([("a", 1.0, 2.4999), ("b", 2.4999, 1.0)], 1.5) == []


def test_outside_just_past_each_bound():
    corner = TYPICAL
    assert outside({"name": "s21", "min": 7}, {corner: 6.999}) == ["s21 at tt, 27 C, 1.2 V: 6.999 under 7"]
    assert outside({"name": "s21", "min": 7}, {corner: 7.001}) == []
    assert outside({"name": "s22", "max": -8}, {corner: -7.999}) == ["s22 at tt, 27 C, 1.2 V: -7.999 over -8"]
    assert outside({"name": "s22", "max": -8}, {corner: -8.001}) == []


@pytest.mark.parametrize("values, worst", [((-10.0, -9.5), "b"), ((-9.5, -10.0), "a")])
def test_worst_corner_in_both_orders(values, worst):
    rows = {"a": {"s22_max_db": str(values[0])}, "b": {"s22_max_db": str(values[1])}}
    assert worst_corner(rows, "s22_max_db") == worst


def test_prediction_names_a_missing_corner(tmp_path):
    lines = PREDICTED.read_text().splitlines()
    path = tmp_path / "predicted.csv"
    path.write_text("\n".join(line for line in lines if not line.startswith("sf,85.0,1.08,0")) + "\n")
    with pytest.raises(KeyError, match="sf, 85 C, 1.08 V"):
        predicted(path, corners(specification()))


def test_tank_peak_against_hand_values():
    # at resonance |Z| = sqrt(1 + Q^2) sqrt(L / C), and the peak lies a little above it
    assert tank_peak(2.0) == pytest.approx(math.sqrt(5), rel=0.005)
    assert tank_peak(2.0) >= math.sqrt(5)
    assert tank_peak(1.0) == pytest.approx(1.468, rel=0.002)


def test_hand_noise_figure_of_a_matched_attenuator():
    # a 3 dB attenuator at 290 K: its input noise is the source's own, so F = 2
    source = math.sqrt(4 * BOLTZMANN * 290.0 * SOURCE_OHM)
    assert noise_figure_db(source * 0.5, 0.5, 290.0) == pytest.approx(10 * math.log10(2), abs=1e-9)


# invariants

@pytest.fixture(scope="module")
def schematic_midband(every_corner):
    """The model's midband S21 of the drawn cells as schematics, which the bench runs here; the committed
    prediction holds the extracted cells and is held to the bench on their netlist in tests/test_size.py."""
    simulate = partial(model.simulate, str(DESIGN), tables=TABLES)
    with ProcessPoolExecutor(max_workers=JOBS) as pool:
        results = pool.map(simulate, *zip(*every_corner))
        return {corner: result.figures["s21_mid_db"] for corner, result in zip(every_corner, results)}


def test_predicted_midband_s21_against_the_bench(runs, schematic_midband):
    pairs = [(label(corner), schematic_midband[corner], midband_s21_db(result.touchstone))
             for corner, result in runs.items()]
    misses = apart(pairs, S21_MID_DB)
    assert not misses, "predicted s21_mid_db against the bench's:\n" + "\n".join(misses)


def test_stability_of_the_touchstone_against_scikit_rf(runs):
    path = runs[TYPICAL].touchstone
    result = stability.factors(stability.touchstone({"path": path}))
    network = skrf.Network(str(path))
    assert result.frequency.size == 300
    np.testing.assert_allclose(result.k, network.stability, rtol=0, atol=1e-6)
    np.testing.assert_allclose(result.delta, np.abs(np.linalg.det(network.s)), rtol=0, atol=1e-6)


@pytest.mark.parametrize("frequency", [1e9, 8e9])
def test_model_noise_figure_against_the_bench(runs, frequency):
    found = model.simulate(DESIGN, *TYPICAL, tables=TABLES)
    tool = float(model.spot(found.noise_frequency, found.nf_db, frequency))
    bench = runs[TYPICAL].figures[f"nf_{deck.ghz(frequency)}_db"]
    assert abs(tool - bench) <= NF_DB, f"NF at {frequency / 1e9:g} GHz: tool {tool:.3f} dB, bench {bench:.3f} dB"


def test_line_levels_against_the_bench(runs, levels):
    pairs = []
    for corner, result in runs.items():
        for column in range(3):
            pairs.append((f"{label(corner)} gate_{column}", levels[corner]["gate"],
                          result.figures[f"v_gate_{column}"]))
            for line in ("central", "out"):
                pairs.append((f"{label(corner)} {line}_{column}", levels[corner][f"{line}_{column}"],
                              result.figures[f"v_{line}_{column}"]))
    misses = apart(pairs, LEVEL_V)
    assert not misses, "tool level against .op (V):\n" + "\n".join(misses)


@pytest.fixture(scope="module")
def resistor_runs(tmp_path_factory, prediction):
    chosen = [TYPICAL, worst_corner(prediction, "s22_max_db")]
    return {resistor: benches(tmp_path_factory.mktemp(resistor), chosen, 1e-9, resistor)
            for resistor in ("res_bcs", "res_wcs")}


@pytest.mark.parametrize("resistor", ["res_bcs", "res_wcs"])
def test_s22_at_resistor_corners(resistor_runs, limits, resistor):
    row = next(row for row in limits["spec"] if row["name"] == "s22")
    values = {corner: result.figures["s22_max_db"] for corner, result in resistor_runs[resistor].items()}
    print(f"{resistor}: " + ", ".join(f"{label(corner)} {value:.3f} dB" for corner, value in values.items()))
    assert not outside(row, values)


@pytest.mark.parametrize("inductance", SUPPLY_INDUCTANCES)
def test_every_row_holds_with_the_supply_inductance(runs, runs_half, limits, inductance):
    chosen = runs if inductance == 1e-9 else runs_half
    misses = []
    for row, where in rows_of_rf(limits):
        figure = row["figure"].removeprefix("rf.")
        misses += outside(row, {corner: chosen[corner].figures[figure] for corner in where})
    assert not misses, f"with {inductance * 1e9:g} nH:\n" + "\n".join(misses)


@pytest.mark.parametrize("inductance", SUPPLY_INDUCTANCES)
def test_vdd_node_impedance_peak(tmp_path, inductance):
    # With Q = sqrt(L / C) / R under 2 the supply inductance against the decoupler peaks under
    # tank_peak(2) sqrt(L / C), about 2.24 sqrt(L / C), and far above resonance the node tends to R.
    # R6, the loads, the choke and the bias cell hang on vdd in parallel and are lossy, so nothing is added for them.
    decoupler = design.amplifier(DESIGN).central.ends["decoupler"]
    capacitance = passives.cap_cmim(decoupler["c"].size["w"], decoupler["c"].size["l"]).capacitance
    resistance = passives.rppd(decoupler["r"].size["w"], decoupler["r"].size["l"]).resistance
    bound = max(tank_peak(DECOUPLER_Q) * math.sqrt(inductance / capacitance), resistance)

    process, temperature, vdd = TYPICAL
    header = spice.header(process, vdd=vdd, includes=[deck.INDUCTOR_LIBRARY, netlist("matrix_da")],
                          temperature=temperature)
    found = spice.run(header + VDD_IMPEDANCE.format(inductance=inductance), tmp_path / "run", name="vdd")
    peak = spice.require(found, ["z_peak_ohm", "z_peak_hz"], "vdd impedance")
    print(f"{inductance * 1e9:g} nH: peak {peak['z_peak_ohm']:.3f} ohm at {peak['z_peak_hz'] / 1e6:.0f} MHz, "
          f"bound {bound:.3f} ohm")
    assert 1e8 <= peak["z_peak_hz"] <= 3e10
    assert peak["z_peak_ohm"] < bound


def test_m3_fault_halves_every_tier2_m3(tmp_path):
    (tmp_path / "design").mkdir()
    copy = tmp_path / "design" / "matrix_da.json"
    copy.write_text(DESIGN.read_text())
    patched = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(M3_FAULT)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert patched.returncode == 0, f"{M3_FAULT} no longer applies to {DESIGN}:\n{patched.stdout}{patched.stderr}"

    clean, faulty = design.load(DESIGN), design.load(copy)
    for column in range(3):
        cell = f"cs_cell_{column}"
        before, after = clean["cells"][cell]["m3"], faulty["cells"][cell].pop("m3")
        assert after["w"] == before["w"] / 2, f"{cell}.m3"
        assert after["ng"] == math.ceil(before["ng"] / 2), f"{cell}.m3"
        assert {**after, "w": before["w"], "ng": before["ng"]} == before
        del clean["cells"][cell]["m3"]
    assert faulty == clean


def test_noise_figure_at_85c_against_290k(runs):
    figures = runs[HOT].figures
    for frequency in (1e9, 4e9, 8e9):
        name = deck.ghz(frequency)
        printed = figures[f"nf_{name}_db"]
        onoise, gain = figures[f"onoise_{name}"], figures[f"noise_gain_{name}"]
        assert abs(noise_figure_db(onoise, gain, 290.0) - printed) <= NF_HAND_DB, name
        assert abs(noise_figure_db(onoise, gain, HOT[1] + KELVIN) - printed) > NF_HAND_DB, name
