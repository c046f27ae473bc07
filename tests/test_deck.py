import json
import math
from collections import Counter

import numpy as np
import pytest

from cartis import design, passives, rf, spice
from cartis.analysis import stability
from cartis.views import deck

from conftest import ROOT

DESIGNS = ROOT / "tests" / "cases" / "designs"
FIRST_BUDGET = DESIGNS / "first_budget.json"
FLAT = DESIGNS / "flat.json"
KINDS = {"sg13_lv_nmos": "mos", "rppd": "res", "rhigh": "res", "cap_cmim": "cap", "inductor2": "ind"}
SUFFIX = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
KELVIN = 273.15


def design_file(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run tests/cases/designs/write_designs.py")
    return path


def amplifier(path=FIRST_BUDGET):
    return design.amplifier(design_file(path))


# netlist reading

def subcircuits(text):
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = []
        elif words[0] == ".ends":
            current = None
        else:
            assert current is not None, f"element outside a subcircuit: {line}"
            found[current].append(words)
    return found


def value(text):
    if text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def split(words):
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return nodes[:-1], nodes[-1], parameters


def design_parts(amp):
    def walk(ends):
        for entry in ends.values():
            if isinstance(entry, dict):
                yield from walk(entry)
            elif entry is not None:
                yield entry

    def units(part):
        # a cap_cmim past the kit's largest device is netlisted as its equal units
        if part.kind != "cap":
            return [part]
        columns, rows, w, l = passives.cmim_units(part.size["w"], part.size["l"])
        return [design.Part(part.kind, part.model, {**part.size, "w": w, "l": l})] * (columns * rows)

    parts = [part for cell in amp.cells.values() for part in cell.values()]
    for line in (amp.gate, amp.central, amp.output):
        parts += [part for part in (*line.spirals, *line.pads) if part is not None]
        parts += list(walk(line.ends))
    return [unit for part in parts for unit in units(part)]


def key_of_part(part):
    # every size in um, whole numbers for fingers and turns
    return (part.model, tuple(sorted((name, round(size, 9)) for name, size in part.size.items())))


def key_of_line(model, parameters):
    sizes = {}
    for name in design.DEVICE_KEYS[KINDS[model]]:
        number = value(parameters[name])
        sizes[name] = number if name in ("ng", "nr_r") else number * 1e6
    return (model, tuple(sorted((name, round(size, 9)) for name, size in sizes.items())))


# netlist

@pytest.mark.parametrize("path", [FIRST_BUDGET, FLAT], ids=["first_budget", "flat"])
def test_netlist_holds_every_part_of_the_design(path):
    amp = amplifier(path)
    found = subcircuits(deck.netlist(amp))
    columns = {f"{base}_{index}" for base in design.COLUMN_CELLS for index in range(3)}
    assert set(found) == columns | {"matrix_da"}

    placed = Counter()
    devices = Counter()
    for name, lines in found.items():
        for words in lines:
            assert words[0].startswith("x"), f"{name} holds a non-instance element: {' '.join(words)}"
            nodes, model, parameters = split(words)
            if model in columns:
                assert name == "matrix_da"
                placed[model] += 1
                continue
            assert model in KINDS, f"{name} holds an element of {model}"
            devices[key_of_line(model, parameters)] += 1
    assert placed == Counter(columns)
    assert devices == Counter(key_of_part(part) for part in design_parts(amp))
    assert Counter(model for model, _ in devices.elements()) == Counter(part.model for part in design_parts(amp))


def test_matrix_da_ports_and_line_order():
    text = deck.netlist(amplifier())
    assert (".subckt matrix_da rfin rfout vdd vss vg1 vb2_0 vb2_1 vb2_2 vb3_0 vb3_1 vb3_2 vcas"
            in text.splitlines())
    lines = {words[0]: words for words in subcircuits(text)["matrix_da"]}
    assert lines["xgate_l0"][1:3] == ["gate_in", "gate_2"]
    assert lines["xgate_l3"][1:3] == ["gate_0", "gate_end"]
    assert lines["xterm_r1"][1:3] == ["gate_end", "term_a"]
    assert lines["xterm_r2"][1:3] == ["term_a", "term_b"]
    assert lines["xfeed"][1:3] == ["vg1", "gate_end"]
    assert lines["xcentral_l0"][1:3] == ["central_rev", "central_2"]
    assert lines["xr6"][1:3] == ["central_fwd", "vdd"]
    assert lines["xchoke"][1:3] == ["vdd", "out_fwd"]
    assert lines["xoutput_block"][1:3] == ["out_fwd", "rfout"]
    assert lines["xcascaded_1"][1:6] == ["gate_1", "central_1", "vb2_1", "vdd", "vss"]
    assert lines["xcs_2"][1:6] == ["central_2", "out_2", "vb3_2", "vcas", "vss"]


def test_open_central_end_has_no_reverse_node():
    amp = amplifier(FLAT)
    lines = {words[0]: words for words in subcircuits(deck.netlist(amp))["matrix_da"]}
    assert "xcentral_l0" not in lines and "xcentral_rev_r" not in lines
    assert lines["xcentral_l1"][1:3] == ["central_2", "central_1"]
    # pads[0] sits on the first tap from the reverse end, column 2
    assert amp.output.pads[0] is not None and lines["xout_pad0"][1:3] == ["out_2", "vss"]


def test_missing_line_fails_with_the_design_message(tmp_path):
    data = json.loads(design_file(FIRST_BUDGET).read_text())
    del data["matrix"]["central_line"]
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    with pytest.raises(design.DesignError, match="matrix.central_line is missing"):
        deck.netlist(design.amplifier(path))
    with pytest.raises(design.DesignError, match="matrix.central_line is missing"):
        rf.run(path, tmp_path / "run")
    assert not (tmp_path / "run").exists()


# bench inputs

def with_m1(tmp_path, column, change):
    data = json.loads(design_file(FIRST_BUDGET).read_text())
    data["cells"][f"cascaded_cell_{column}"]["m1"] = {**data["cells"][f"cascaded_cell_{column}"]["m1"], **change}
    path = tmp_path / f"m1_{column}.json"
    path.write_text(json.dumps(data))
    return design.amplifier(path)


@pytest.mark.parametrize("column", [0, 2])
def test_unequal_m1_refused(tmp_path, column):
    current = amplifier().column("cascaded_cell", column)["m1"].current
    amp = with_m1(tmp_path, column, {"id": current * (1 + 1e-9)})
    # column 0 is the reference, so a change there is reported at column 1
    with pytest.raises(design.DesignError, match=f"cells.cascaded_cell_{column or 1}.m1 differs"):
        deck.bench(amp, "tt", 27.0, 1.2, 0.0)
    amp = with_m1(tmp_path, column, {"w": 196.0, "ng": 49})
    with pytest.raises(design.DesignError, match="one gate-line bias"):
        deck.bench(amp, "tt", 27.0, 1.2, 0.0)


def test_bench_inputs_refused():
    amp = amplifier()
    deck.bench(amp, "ss", -273.0, 1e-3, 0.0)
    for arguments, name in ((("xx", 27.0, 1.2, 0.0), "corner"), (("tt", -273.15, 1.2, 0.0), "temperature"),
                            (("tt", math.nan, 1.2, 0.0), "temperature"), (("tt", 27.0, 0.0, 0.0), "vdd"),
                            (("tt", 27.0, "1.2", 0.0), "vdd"), (("tt", 27.0, 1.2, -1e-15), "supply_inductance")):
        with pytest.raises(deck.DeckError, match=name):
            deck.bench(amp, *arguments)


def test_supply_inductor_only_when_given():
    amp = amplifier()
    assert "lsupply" not in deck.bench(amp, "tt", 27.0, 1.2, 0.0)
    text = deck.bench(amp, "tt", 27.0, 1.2, 1e-15)
    assert "lsupply supply supply_l 1e-15" in text and "vidd supply_l vdd 0" in text


def test_replicas_copy_finger_width_and_current():
    amp = amplifier()
    lines = deck.bench(amp, "tt", 27.0, 1.2, 0.0).splitlines()
    m3 = amp.column("cs_cell", 1)["m3"]
    assert f"ib3_1 supply vb3_1 dc {m3.current * 10 / m3.size['ng']:.10g}" in lines
    width = m3.size["w"] / m3.size["ng"] * 10
    assert f"xb3_1 vb3_1 vb3_1 0 0 sg13_lv_nmos w={deck.number(width)}u l=0.13u ng=10 m=1" in lines


def test_grid_points():
    assert deck.index_of(30e9, deck.SP_START, deck.SP_STOP, deck.SP_POINTS) == 299
    assert deck.index_of(0.1e9, deck.SP_START, deck.SP_STOP, deck.SP_POINTS) == 0
    assert deck.index_of(4e9, deck.SP_START, deck.SP_STOP, deck.SP_POINTS) == 39
    for frequency in (30.1e9, 0.0, 4.05e9):
        with pytest.raises(deck.DeckError, match="not a point"):
            deck.index_of(frequency, deck.SP_START, deck.SP_STOP, deck.SP_POINTS)
    assert deck.nf_names()[1] == "nf_1p5g_db" and len(deck.nf_names()) == 15


def test_header_temperature():
    assert ".temp" not in spice.header()
    assert ".temp 85.0" in spice.header(temperature=85.0).splitlines()


# analyses on a series resistor, worked by hand

def resistor_deck(temperature):
    return "\n".join(["* 50 ohm in series between the ports", spice.header(temperature=temperature),
                      "v1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "v2 rfout 0 dc 0 ac 1 portnum 2 z0 50",
                      "r1 rfin rfout 50", ".control", "set numdgt = 10", *deck.analyses(), ".endc", ".end", ""])


@pytest.mark.parametrize("celsius", [85.0, -40.0])
def test_series_resistor_by_hand(tmp_path, celsius):
    found = spice.run(resistor_deck(celsius), tmp_path / "run", name="resistor")
    assert found["s21_4g_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-6)
    assert found["s11_1g_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert found["s22_8g_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert found["delta_max"] == pytest.approx(1 / 3, rel=1e-6)
    assert found["noise_gain_4g"] == pytest.approx(1 / 3, rel=1e-6)

    # the resistor at the circuit temperature over a source at 290 K
    kelvin = celsius + KELVIN
    cold = 10 * math.log10(1 + kelvin / 290)
    hot = 10 * math.log10(2)
    assert found["nf_8g_db"] == pytest.approx(cold, abs=1e-4)
    assert found["nf_avg_db"] == pytest.approx(cold, abs=1e-4)
    assert abs(found["nf_1g_db"] - hot) > 0.3


# runs of the first-budget design

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return rf.run(design_file(FIRST_BUDGET), tmp_path_factory.mktemp("tt") / "run", "tt", 27.0, 1.2)


@pytest.fixture(scope="module")
def hot(tmp_path_factory):
    return rf.run(design_file(FIRST_BUDGET), tmp_path_factory.mktemp("ss") / "run", "ss", 85.0, 1.08)


def test_every_figure_printed(typical):
    amp = amplifier()
    assert set(typical.figures) == set(deck.figures(amp))
    assert 10 < typical.figures["idd_ma"] < 25
    for name in deck.level_figures(amp):
        if name.startswith("v_"):
            assert 0 < typical.figures[name] <= 1.2, name


def test_supply_current_is_the_drains(typical):
    figures = typical.figures
    drains = sum(figures[f"id_{device}_{index}"] for device in ("m1", "m2", "m3") for index in range(3))
    assert figures["idd_ma"] == pytest.approx(drains, rel=1e-4)


def test_levels_by_hand(typical):
    amp = amplifier()
    figures = typical.figures
    for index in range(3):
        assert figures[f"v_gate_{index}"] == pytest.approx(figures["v_gate_end"], abs=1e-6)
        rl = amp.column("cascaded_cell", index)["rl"].size
        drop = passives.rppd(rl["w"], rl["l"]).resistance * figures[f"id_m1_{index}"] * 1e-3
        assert figures[f"v_x_{index}"] == pytest.approx(1.2 - drop, abs=0.01)
    r6 = amp.central.ends["r6"].size
    drop = passives.rppd(r6["w"], r6["l"]).resistance * sum(figures[f"id_m2_{index}"] for index in range(3)) * 1e-3
    assert figures["v_central_fwd"] == pytest.approx(1.2 - drop, abs=0.01)
    assert figures["v_out_0"] < figures["v_out_fwd"] < 1.2


def test_touchstone_matches_the_figures(typical):
    data = stability.touchstone({"path": typical.touchstone})
    frequency = data["frequency"]
    assert frequency.size == 300 and data["z0"] == 50.0
    at_4g = int(np.argmin(np.abs(frequency - 4e9)))
    assert frequency[at_4g] == pytest.approx(4e9)
    assert 20 * np.log10(abs(data["s21"][at_4g])) == pytest.approx(typical.figures["s21_4g_db"], abs=0.01)
    at_8g = int(np.argmin(np.abs(frequency - 8e9)))
    assert 20 * np.log10(abs(data["s22"][at_8g])) == pytest.approx(typical.figures["s22_8g_db"], abs=0.01)
    band = (frequency >= 1e9 - 1) & (frequency <= 8e9 + 1)
    assert 20 * np.log10(np.abs(data["s21"][band])).min() == pytest.approx(typical.figures["s21_min_db"], abs=0.01)
    assert 20 * np.log10(np.abs(data["s11"][band])).max() == pytest.approx(typical.figures["s11_max_db"], abs=0.01)

    factors = stability.factors(data)
    assert factors.k_min == pytest.approx(typical.figures["k_min"], rel=1e-3)
    assert factors.delta_max == pytest.approx(typical.figures["delta_max"], rel=1e-4)


def test_noise_gain_matches_s21(typical):
    # a matched source drives half its EMF into the block
    assert 20 * math.log10(2 * typical.figures["noise_gain_4g"]) == pytest.approx(
        typical.figures["s21_4g_db"], abs=0.01)


def test_average_noise_figure(typical):
    assert typical.frequency == pytest.approx(np.arange(1e9, 8.01e9, 0.5e9))
    assert typical.figures["nf_avg_db"] == pytest.approx(typical.nf_db.mean(), abs=1e-6)


@pytest.mark.parametrize("frequency", ["1g", "8g"])
def test_noise_figure_at_85c_against_290k(hot, frequency):
    figures = hot.figures
    output = figures[f"onoise_{frequency}"] ** 2
    source = figures[f"noise_gain_{frequency}"] ** 2 * 4 * deck.BOLTZMANN * 50
    cold = 1 + output / (source * 290)
    warm = 1 + output / (source * (85 + KELVIN))
    assert (cold - 1) / (warm - 1) == pytest.approx((85 + KELVIN) / 290)
    assert figures[f"nf_{frequency}_db"] == pytest.approx(10 * math.log10(cold), abs=0.05)
    assert abs(figures[f"nf_{frequency}_db"] - 10 * math.log10(warm)) > 0.05


# bias

def device_deck(gate, drain, part):
    return "\n".join(["* one M1 at given terminal voltages", spice.header(),
                      f"vg g 0 {gate}", f"vd d 0 {drain}", f"xm d g 0 0 sg13_lv_nmos {deck.sizes(part)}",
                      ".control", "set numdgt = 10", "op", "let id_ma = -i(vd)*1e3", "print id_ma", ".endc",
                      ".end", ""])


def test_replica_copies_the_current_at_its_own_drain_voltage(typical, tmp_path):
    m1 = amplifier().column("cascaded_cell", 0)["m1"]
    gate = typical.figures["v_gate_0"]
    found = spice.run(device_deck(gate, gate, m1), tmp_path / "copy")
    assert found["id_ma"] == pytest.approx(m1.current * 1e3, rel=0.01)
    found = spice.run(device_deck(gate, typical.figures["v_x_0"], m1), tmp_path / "placed")
    assert found["id_ma"] == pytest.approx(typical.figures["id_m1_0"], rel=1e-3)


@pytest.mark.xfail(strict=True, reason="listed miss: M1 sits at VDS near 1 V against the replica's VGS near "
                                       "0.52 V, and that alone puts its current about a third above the design's")
def test_m1_current_near_design(typical):
    m1 = amplifier().column("cascaded_cell", 0)["m1"]
    assert typical.figures["id_m1_0"] == pytest.approx(m1.current * 1e3, rel=0.10)


# runner

def test_missing_figure_named(tmp_path, monkeypatch):
    figures = deck.figures
    monkeypatch.setattr(deck, "figures", lambda amp: [*figures(amp), "s21_9g_db"])
    with pytest.raises(spice.SpiceError, match="s21_9g_db"):
        rf.run(design_file(FIRST_BUDGET), tmp_path / "run")


def test_ngspice_failure_raised(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "INDUCTOR_LIBRARY", tmp_path / "nokit.lib")
    with pytest.raises(spice.SpiceError, match="ngspice"):
        rf.run(design_file(FIRST_BUDGET), tmp_path / "run")


def test_command_prints_figures(tmp_path, capsys):
    assert rf.main([str(design_file(FIRST_BUDGET)), "--folder", str(tmp_path / "run")]) == 0
    printed = spice.figures(capsys.readouterr().out)
    assert set(printed) == set(deck.figures(amplifier()))


def test_command_names_a_garbled_design(tmp_path, capsys):
    path = tmp_path / "garbled.json"
    path.write_text("{")
    assert rf.main([str(path), "--folder", str(tmp_path / "run")]) == 1
    assert "not JSON" in capsys.readouterr().err
