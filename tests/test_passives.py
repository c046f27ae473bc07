import os
import shutil
from pathlib import Path

import pytest
import yaml

from cartis import inductor, passives, spice

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "passives"

CALLS = {
    "rppd": passives.rppd,
    "rhigh": passives.rhigh,
    "cap_cmim": passives.cap_cmim,
    "rppd_length": passives.rppd_length,
    "cmim_side": passives.cmim_side,
}

FAULT_CALLS = {
    "rppd": lambda: passives.rppd(4.0, 1.0),
    "rppd_bcs": lambda: passives.rppd(4.0, 1.0, corner="res_bcs"),
    "rhigh": lambda: passives.rhigh(0.5, 7.0),
    "rhigh_wcs": lambda: passives.rhigh(0.5, 7.0, corner="res_wcs"),
    "cap_cmim": lambda: passives.cap_cmim(26.0, 26.0),
}


def case(name):
    return yaml.safe_load((CASES / name).read_text())


def named(entry):
    return f"{entry['device']} {entry['w']:g} x {entry['l']:g}"


# ngspice decks

def resistor_run(folder, entries, temperature, corner, volts):
    lines = [spice.header(res=corner).rstrip(), f".temp {temperature:g}"]
    for index, entry in enumerate(entries):
        lines += [f"V{index} n{index} 0 dc {volts:g}",
                  f"X{index} n{index} 0 0 {entry['device']} w={entry['w']:g}u l={entry['l']:g}u"]
    names = [f"r{index}" for index in range(len(entries))]
    lines += [".control", "set numdgt=10", "op"]
    lines += [f"let r{index} = -v(n{index})/i(v{index})" for index in range(len(entries))]
    lines += [f"print {' '.join(names)}", ".endc", ".end"]
    found = spice.run("\n".join(lines) + "\n", folder, "resistors")
    return list(spice.require(found, names, f"resistor deck in {folder}").values())


def capacitor_run(folder, sides, temperature, frequency):
    lines = [spice.header().rstrip(), f".temp {temperature:g}"]
    for index, (w, l) in enumerate(sides):
        lines += [f"V{index} n{index} 0 dc 0 ac 1", f"X{index} n{index} 0 cap_cmim w={w:g}u l={l:g}u"]
    lines += [".control", "set numdgt=10", f"ac lin 1 {frequency:g} {frequency:g}"]
    names = []
    for index in range(len(sides)):
        lines += [f"let z{index} = 1/(-i(v{index}))",
                  f"let c{index} = -1/(2*pi*{frequency:g}*imag(z{index}))",
                  f"let r{index} = real(z{index})"]
        names += [f"c{index}", f"r{index}"]
    lines += [f"print {' '.join(names)}", ".endc", ".end"]
    found = spice.require(spice.run("\n".join(lines) + "\n", folder, "capacitors"), names,
                          f"capacitor deck in {folder}")
    return [(found[f"c{index}"], found[f"r{index}"]) for index in range(len(sides))]


# values against the kit in ngspice

@pytest.mark.parametrize("temperature", case("kit_runs.yaml")["temperatures"])
def test_resistance_against_kit_op(tmp_path, temperature):
    runs = case("kit_runs.yaml")
    entries = runs["resistors"]
    measured = resistor_run(tmp_path, entries, temperature, "res_typ", runs["drive_v"])
    for entry, simulated in zip(entries, measured):
        model = CALLS[entry["device"]](entry["w"], entry["l"], temperature)
        assert model.resistance == pytest.approx(simulated, rel=runs["resistance_tolerance"]), \
            f"{named(entry)} at {temperature:g} C"


@pytest.mark.parametrize("corner", case("kit_runs.yaml")["corners"]["names"])
def test_resistance_at_corner_against_kit_op(tmp_path, corner):
    runs = case("kit_runs.yaml")
    entries, temperature = runs["corners"]["resistors"], runs["corners"]["temperature"]
    measured = resistor_run(tmp_path, entries, temperature, corner, runs["drive_v"])
    for entry, simulated in zip(entries, measured):
        model = CALLS[entry["device"]](entry["w"], entry["l"], temperature, corner)
        typical = CALLS[entry["device"]](entry["w"], entry["l"], temperature)
        assert model.resistance == pytest.approx(simulated, rel=runs["resistance_tolerance"]), f"{named(entry)} {corner}"
        assert model.resistance != pytest.approx(typical.resistance, rel=0.02), f"{named(entry)} {corner} reads typical"


@pytest.mark.parametrize("temperature", [-100.0, 500.0])
def test_resistance_at_temperature_clip_against_kit_op(tmp_path, temperature):
    runs = case("kit_runs.yaml")
    entries = runs["corners"]["resistors"]
    measured = resistor_run(tmp_path, entries, temperature, "res_typ", runs["drive_v"])
    for entry, simulated in zip(entries, measured):
        model = CALLS[entry["device"]](entry["w"], entry["l"], temperature)
        assert model.resistance == pytest.approx(simulated, rel=runs["resistance_tolerance"]), \
            f"{named(entry)} at {temperature:g} C"


def test_end_capacitance_against_kit_ac(tmp_path):
    runs = case("kit_runs.yaml")["end_capacitance"]
    device, w, l, frequency = runs["device"], runs["w"], runs["l"], runs["frequency"]
    deck = "\n".join([
        spice.header().rstrip(),
        "Va a 0 dc 0 ac 1",
        f"Xdriven a b 0 {device} w={w:g}u l={l:g}u",
        "Cb b 0 1",
        "Vt t 0 dc 0 ac 1",
        f"Xtied t t 0 {device} w={w:g}u l={l:g}u",
        ".control",
        "set numdgt=10",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let driven_f = imag(-i(va))/(2*pi*{frequency:g})",
        f"let tied_f = imag(-i(vt))/(2*pi*{frequency:g})",
        "print driven_f tied_f",
        ".endc",
        ".end",
    ]) + "\n"
    found = spice.require(spice.run(deck, tmp_path, "ends"), ["driven_f", "tied_f"], "end capacitance deck")
    model = CALLS[device](w, l)
    first, second = model.end_capacitance

    # with both ends driven no current crosses the body, so the source sees exactly the two end capacitances
    assert found["tied_f"] == pytest.approx(first + second, rel=runs["tolerance"])

    # with one end driven each capacitance counts with the square of its node's share of the drive,
    # since the end resistances sit outside the capacitances
    share = model.ends / 2 / model.resistance
    expected = first * (1 - share) ** 2 + second * share ** 2
    assert found["driven_f"] == pytest.approx(expected, rel=runs["tolerance"])


def test_cap_cmim_against_kit_ac(tmp_path):
    runs = case("kit_runs.yaml")["capacitors"]
    sides = [tuple(pair) for pair in runs["sides"]]
    values = {}
    for temperature in runs["temperatures"]:
        measured = capacitor_run(tmp_path / f"t{temperature:g}", sides, temperature, runs["frequency"])
        for (w, l), (capacitance, resistance) in zip(sides, measured):
            model = passives.cap_cmim(w, l, temperature=temperature)
            assert model.capacitance == pytest.approx(capacitance, rel=runs["tolerance"]), f"{w} x {l} at {temperature}"
            assert model.resistance == pytest.approx(resistance, rel=runs["resistance_tolerance"]), f"{w} x {l}"
            values[(w, l, temperature)] = (model.capacitance, capacitance)

    # the temperature coefficient is far under the tolerance above, so its share is compared on its own
    cold, hot = runs["temperatures"]
    for w, l in sides:
        model = values[(w, l, hot)][0] / values[(w, l, cold)][0] - 1
        simulated = values[(w, l, hot)][1] / values[(w, l, cold)][1] - 1
        assert model == pytest.approx(simulated, rel=0.01), f"{w} x {l}"


# values against hand calculation

def test_values_against_hand_calculation():
    data = case("hand_values.yaml")
    tolerance = data["tolerance"]
    for device in ("rppd", "rhigh"):
        model = CALLS[device](**data[device]["inputs"])
        expected = data[device]["expected"]
        assert model.resistance == pytest.approx(expected["resistance_ohm"], rel=tolerance), device
        assert model.body == pytest.approx(expected["body_ohm"], rel=tolerance), device
        assert model.ends == pytest.approx(expected["ends_ohm"], rel=tolerance), device
        if "end_capacitance_af" in expected:
            for value in model.end_capacitance:
                assert value * 1e18 == pytest.approx(expected["end_capacitance_af"], rel=tolerance), device
    model = passives.cap_cmim(**data["cap_cmim"]["inputs"])
    expected = data["cap_cmim"]["expected"]
    assert model.capacitance * 1e12 == pytest.approx(expected["capacitance_pf"], rel=tolerance)
    assert model.resistance == pytest.approx(expected["resistance_ohm"], rel=tolerance)


def test_corners_order_the_values():
    for device, w, l in (("rppd", 2.0, 1.66), ("rhigh", 0.5, 7.0)):
        best, typical, worst = (CALLS[device](w, l, 27.0, name).resistance for name in ("res_bcs", "res_typ", "res_wcs"))
        assert best < typical < worst, device
    best, typical, worst = (passives.cap_cmim(26.0, 26.0, name).capacitance for name in ("cap_bcs", "cap_typ", "cap_wcs"))
    assert best == pytest.approx(0.9 * typical, rel=0.01) and worst == pytest.approx(1.1 * typical, rel=0.01)


# helpers give back their targets

@pytest.mark.parametrize("entry", case("targets.yaml")["rppd_length"], ids=lambda entry: f"{entry['resistance']:g}ohm")
def test_rppd_length_gives_back_its_target(entry):
    length = passives.rppd_length(**entry)
    assert round(length / passives.GRID) * passives.GRID == pytest.approx(length, abs=1e-9)
    model = passives.rppd(entry["w"], length, entry["temperature"])
    assert model.resistance == pytest.approx(entry["resistance"], rel=case("targets.yaml")["tolerance"])


@pytest.mark.parametrize("entry", case("targets.yaml")["cmim_side"], ids=lambda entry: f"{entry['capacitance']:g}F")
def test_cmim_side_gives_back_its_target(entry):
    side = passives.cmim_side(**entry)
    assert round(side / passives.GRID) * passives.GRID == pytest.approx(side, abs=1e-9)
    model = passives.cap_cmim(side, side, entry["corner"])
    assert model.capacitance == pytest.approx(entry["capacitance"], rel=case("targets.yaml")["tolerance"])


def diameter_cases():
    data = case("targets.yaml")["diameter_for"]
    misses = {(entry["inductance_nh"], entry["w"], entry["turns"]): entry["reason"] for entry in data["misses"]}
    cases = []
    for w in data["widths"]:
        for turns in data["turns"]:
            for nanohenry in data["inductances_nh"]:
                marks = ()
                if (nanohenry, w, turns) in misses:
                    marks = pytest.mark.xfail(strict=True, raises=inductor.InductorError,
                                              reason=f"listed miss: {nanohenry:g} nH at w = {w:g} um and {turns} "
                                                     f"turns is out of reach, {misses[(nanohenry, w, turns)]}")
                cases.append(pytest.param(nanohenry, w, data["s"], turns, marks=marks,
                                          id=f"{nanohenry:g}nH-w{w:g}-n{turns}"))
    return cases


@pytest.mark.parametrize("nanohenry, w, s, turns", diameter_cases())
def test_diameter_for_gives_back_its_target(nanohenry, w, s, turns):
    d = inductor.diameter_for(nanohenry * 1e-9, w, s, turns)
    assert d == round(d, 2)
    model = inductor.spiral(w, s, d, turns)
    assert model.inductance == pytest.approx(nanohenry * 1e-9, rel=case("targets.yaml")["diameter_for"]["tolerance"])


@pytest.mark.parametrize("nanohenry", case("targets.yaml")["diameter_for"]["refused_nh"])
@pytest.mark.parametrize("w", case("targets.yaml")["diameter_for"]["widths"])
def test_diameter_for_refuses_what_no_diameter_reaches(nanohenry, w):
    with pytest.raises(inductor.InductorError, match=f"inductance = {nanohenry:g} nH is out of reach"):
        inductor.diameter_for(nanohenry * 1e-9, w, 2.1, 2)


# nearer grid point, both ways

def test_rppd_length_picks_the_nearer_grid_point():
    low, high = passives.rppd(4.0, 2.0).resistance, passives.rppd(4.0, 2.005).resistance
    assert passives.rppd_length(low + 0.4 * (high - low), 4.0) == 2.0
    assert passives.rppd_length(low + 0.6 * (high - low), 4.0) == 2.005


def test_cmim_side_picks_the_nearer_grid_point():
    low, high = passives.cap_cmim(20.0, 20.0).capacitance, passives.cap_cmim(20.005, 20.005).capacitance
    assert passives.cmim_side(low + 0.4 * (high - low)) == 20.0
    assert passives.cmim_side(low + 0.6 * (high - low)) == 20.005


def test_diameter_for_picks_the_nearer_grid_point():
    low, high = (inductor.spiral(8.0, 2.1, d, 2).inductance for d in (150.0, 150.01))
    assert inductor.diameter_for(low + 0.4 * (high - low), 8.0, 2.1, 2) == 150.0
    assert inductor.diameter_for(low + 0.6 * (high - low), 8.0, 2.1, 2) == 150.01


# limits and refused inputs

@pytest.mark.parametrize("entry", case("limits.yaml"), ids=lambda entry: entry["message"])
def test_limit_passes_and_one_step_past_fails(entry):
    CALLS[entry["call"]](**entry["at"])
    with pytest.raises(passives.PassiveError, match=entry["message"]):
        CALLS[entry["call"]](**entry["past"])


def test_rppd_length_limit_at_the_shortest_rppd():
    at = passives.rppd(4.0, 0.5).resistance
    assert passives.rppd_length(at, 4.0) == 0.5
    with pytest.raises(passives.PassiveError, match=r"rppd resistance = [\d.]+ ohm needs l = 0.4999 um at w = 4 um, under the minimum 0.5 um"):
        passives.rppd_length(at * (1 - 1e-4), 4.0)


def test_cmim_side_limit_at_the_smallest_cmim():
    at = passives.cap_cmim(1.14, 1.14).capacitance
    assert passives.cmim_side(at) == 1.14
    with pytest.raises(passives.PassiveError, match=r"cap_cmim capacitance = [\d.e-]+ F needs a side of .*under the minimum 1.14 um"):
        passives.cmim_side(at * (1 - 1e-4))


def test_diameter_for_limits_at_both_ends():
    smallest, largest = (inductor.spiral(8.0, 2.1, d, 1).inductance for d in (43.73, 500.0))
    assert inductor.diameter_for(smallest, 8.0, 2.1, 1) == 43.73
    assert inductor.diameter_for(largest, 8.0, 2.1, 1) == 500.0
    for past in (smallest * (1 - 1e-9), largest * (1 + 1e-9)):
        with pytest.raises(inductor.InductorError, match="inductance = .* nH is out of reach"):
            inductor.diameter_for(past, 8.0, 2.1, 1)


@pytest.mark.parametrize("entry", case("refused_inputs.yaml")["refused"],
                         ids=lambda entry: f"{entry['call']}-{entry['name']}={entry['value']!r}")
def test_refused_input_names_the_input(entry):
    inputs = dict(case("refused_inputs.yaml")["bases"][entry["call"]], **{entry["name"]: entry["value"]})
    with pytest.raises(passives.PassiveError) as error:
        CALLS[entry["call"]](**inputs)
    assert entry["message"] in str(error.value)


@pytest.mark.parametrize("entry", case("refused_inputs.yaml")["diameter_for"]["refused"],
                         ids=lambda entry: f"{entry['name']}={entry['value']!r}")
def test_diameter_for_refused_input_names_the_input(entry):
    inputs = dict(case("refused_inputs.yaml")["diameter_for"]["base"], **{entry["name"]: entry["value"]})
    with pytest.raises(inductor.InductorError) as error:
        inductor.diameter_for(**inputs)
    assert entry["message"] in str(error.value)


# faults in the kit's files

@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    source = Path(os.environ["PDK_ROOT"]) / spice.KIT / "libs.tech"
    target = tmp_path / "kit" / spice.KIT / "libs.tech"
    for name in ("ngspice/models/cornerRES.lib", "ngspice/models/resistors_mod.lib", "ngspice/models/cornerCAP.lib",
                 "ngspice/models/capacitors_mod.lib", "klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"):
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / name, target / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return target


def test_kit_copy_gives_the_kit_values(kit_copy):
    assert passives.rppd(4.0, 1.0).resistance == pytest.approx(82.3056, rel=1e-5)
    assert passives.cap_cmim(26.0, 26.0).capacitance == pytest.approx(1.01816e-12, rel=1e-5)


@pytest.mark.parametrize("entry", case("kit_faults.yaml"), ids=lambda entry: entry["message"])
def test_kit_fault_names_file_and_key(kit_copy, entry):
    path = kit_copy / entry["file"]
    if entry["find"] is None:
        path.unlink()
    else:
        text = path.read_text()
        assert entry["find"] in text, f"{entry['file']} no longer holds {entry['find']!r}"
        path.write_text(text.replace(entry["find"], entry["replace"], 1))
    with pytest.raises(passives.PassiveError) as error:
        FAULT_CALLS[entry["call"]]()
    assert entry["message"] in str(error.value)


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(passives.PassiveError, match="PDK_ROOT is not set"):
        passives.rppd(4.0, 1.0)


# cap_cmim past the kit's largest device

@pytest.mark.parametrize("side, units", [(75.0, 1), (75.005, 2), (150.0, 2), (150.005, 3)])
def test_cmim_is_split_just_past_the_largest_device(side, units):
    columns, rows, unit_w, unit_l = passives.cmim_units(side, side)
    assert (columns, rows) == (units, units)
    assert unit_w <= passives.CMIM_LARGEST_SIDE and unit_w * columns <= side + 1e-9


def test_cmim_units_differ_along_w_and_l():
    assert passives.cmim_units(80.0, 20.0)[:2] == (2, 1)
    assert passives.cmim_units(20.0, 80.0)[:2] == (1, 2)


@pytest.mark.parametrize("w", [None, -1.0, float("nan"), "75"])
def test_cmim_units_refuse_a_garbled_side(w):
    with pytest.raises(passives.PassiveError):
        passives.cmim_units(w, 10.0)


def test_cmim_array_is_its_units_in_parallel():
    # 2 x 2 units of 57.705 um against one unit by hand: four times the capacitance, a quarter of the resistance
    unit = passives.cap_cmim(57.705, 57.705)
    whole = passives.cmim_array(115.415, 115.415)
    assert whole.capacitance == pytest.approx(4 * unit.capacitance, rel=1e-12)
    assert whole.resistance == pytest.approx(unit.resistance / 4, rel=1e-12)
    # area term of about 1.5 fF/um2 over the four units, within the perimeter term
    assert whole.capacitance == pytest.approx(1.5e-15 * 4 * 57.705 ** 2, rel=0.1)


def test_units_of_every_block_hold_the_capacitance_of_one_device():
    # the matrix model takes each block as one cap_cmim of its whole size
    from cartis import design
    from cartis.views import top
    amplifier = design.amplifier(str(ROOT / "design" / "matrix_da.json"))
    blocks = [element.part for _, elements in top.lines(amplifier).values() for element in elements
              if element.part.kind == "cap"]
    assert any(passives.cmim_units(part.size["w"], part.size["l"])[:2] != (1, 1) for part in blocks)
    for part in blocks:
        whole = passives.cap_cmim(part.size["w"], part.size["l"]).capacitance
        assert passives.cmim_array(part.size["w"], part.size["l"]).capacitance == pytest.approx(whole, rel=0.002)
