import json
import math
import shutil

import pytest

from cartis import bias, mismatch, spice

from conftest import BUILD, ROOT

DESIGN = ROOT / "design" / "matrix_da.json"
TABLES = BUILD / "gmid"


def read_design():
    return json.loads(DESIGN.read_text())


@pytest.fixture(scope="module")
def tables():
    if not (TABLES / ".swept").is_file():
        pytest.fail(f"{TABLES} holds no tables; run make first")
    return bias.Tables(TABLES)


# the kit's mismatch card

def test_card_gives_the_kit_values():
    found = mismatch.card()
    assert found["nmos"] == {"delvto_mm": 0.0039, "factuo_mm": 0.005, "dl_mm": 2e-9}
    assert found["pmos"]["delvto_mm"] == 0.0022 and found["pmos"]["factuo_mm"] == 0.0033


def copied_card(tmp_path, change=None):
    source = spice.pdk_root() / spice.KIT / "libs.tech" / "ngspice" / "models" / mismatch.CARD
    target = tmp_path / spice.KIT / "libs.tech" / "ngspice" / "models" / mismatch.CARD
    target.parent.mkdir(parents=True)
    text = source.read_text()
    target.write_text(change(text) if change else text)
    return tmp_path


def test_card_of_a_missing_kit_is_refused(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no mismatch card"):
        mismatch.card(tmp_path / "nokit")


def test_card_without_a_parameter_is_refused(tmp_path):
    root = copied_card(tmp_path, lambda text: text.replace("sg13g2_lv_pmos_factuo_mm", "sg13g2_lv_pmos_other"))
    with pytest.raises(mismatch.MismatchError, match="sg13g2_lv_pmos_factuo_mm"):
        mismatch.card(root)


def test_garbled_card_value_is_refused(tmp_path):
    root = copied_card(tmp_path, lambda text: text.replace("= 0.0039", "= 0.00x9"))
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.card(root)


# one device by hand

def test_device_terms_by_hand():
    unit = mismatch.Device("MR", "nmos", 27.0, 0.13, 9, 10.0)
    threshold, factor, length = unit.shares(mismatch.card())
    # 3.9 mV um over sqrt(27 x 0.13 um2); 0.5% um likewise over gm/ID; 3% over sqrt(9) fingers over gm/ID
    assert threshold == pytest.approx(3.9e-3 / 1.87350, rel=1e-4)
    assert factor == pytest.approx(0.005 / 1.87350 / 10.0, rel=1e-4)
    assert length == pytest.approx(0.01 / 10.0, rel=1e-9)
    assert unit.sigma(mismatch.card()) == pytest.approx(math.sqrt(threshold ** 2 + factor ** 2 + length ** 2))


def test_longer_device_takes_a_smaller_length_term():
    short = mismatch.Device("A", "pmos", 12.0, 0.13, 4, 8.0).shares(mismatch.card())[2]
    long = mismatch.Device("B", "pmos", 12.0, 0.26, 4, 8.0).shares(mismatch.card())[2]
    assert long == pytest.approx(short / 2)


@pytest.mark.parametrize("gm_id", [0.0, -3.0, float("nan")])
def test_device_without_a_positive_gm_id_is_refused(gm_id):
    with pytest.raises(mismatch.MismatchError, match="not positive"):
        mismatch.device("MN1", "nmos", {"w": 3.0, "l": 0.13, "ng": 1}, gm_id)


# the loop's sensitivities against the loop solved again with one device widened

@pytest.mark.parametrize("name,sign", [("mn1", -1), ("mn2", -1), ("mn3", -1), ("mp2", -1)])
def test_loop_sensitivity_against_the_solved_loop(tables, name, sign):
    design = read_design()
    entry = design["cells"]["bias_cell"]
    point, devices, _ = mismatch.operating(entry, design, tables)
    hand = mismatch.loop_sensitivities(point)[name]
    before = bias.solve(entry, tables)
    widened = json.loads(json.dumps(entry))
    widened[name]["w"] *= 1.01
    after = bias.solve(widened, tables)
    solved = math.log((after.reference + after.shunt) / (before.reference + before.shunt))
    # 1% more width is 1% more current factor, the shift of VT by -0.01 / (gm/ID)
    predicted = hand * sign * 0.01 / devices[name].gm_id
    assert solved == pytest.approx(predicted, rel=0.15), (solved, predicted)


def test_reference_error_moves_every_output_alike(tables):
    design = read_design()
    found = mismatch.budget(design["cells"]["bias_cell"], design, tables)
    shares = {port: item["terms"]["MN1"] for port, item in found.items()}
    assert max(shares.values()) / min(shares.values()) < 1.1
    for item in found.values():
        assert item["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in item["terms"].values())))


# the samples and their comparison

def samples_of(values):
    return {seed: {"ib_vg1_ua": value} for seed, value in enumerate(values, start=1)}


def test_sampled_sigma_by_hand():
    found = bias.sampled_sigma(samples_of([90.0, 100.0, 110.0]), ("ib_vg1_ua",))
    assert found["ib_vg1_ua"] == pytest.approx(0.1)


@pytest.mark.parametrize("values", [[100.0], [100.0, float("nan")], [-1.0, -2.0]])
def test_sampled_sigma_refuses_too_few_or_garbled_samples(values):
    with pytest.raises(bias.BiasError):
        bias.sampled_sigma(samples_of(values), ("ib_vg1_ua",))


@pytest.mark.parametrize("hand,misses", [(0.0299, 0), (0.0301, 1), (0.0134, 0), (0.0133, 1)])
def test_sigma_tolerance_either_way(hand, misses):
    assert len(bias.sigma_misses({"vg1": hand}, {"ib_vg1_ua": 0.02})) == misses


def test_sigma_comparison_needs_every_output():
    with pytest.raises(bias.BiasError, match="ib_vb2_0_ua"):
        bias.sigma_misses({"vg1": 0.02, "vb2_0": 0.02}, {"ib_vg1_ua": 0.02})


def test_mismatch_card_is_in_the_deck_only_for_a_seed(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt one a b\nr1 a b 1k\n.ends one\n")
    body = "vdd vdd 0 {vdd}\nx1 vdd 0 one\n.control\nop\nlet ib_vg1_ua = -i(vdd)*1e6\nprint ib_vg1_ua\n.endc\n.end\n"
    bias.run(netlist, body, "tt", 27.0, 1.2, tmp_path / "nominal", ["ib_vg1_ua"])
    bias.run(netlist, body, "tt", 27.0, 1.2, tmp_path / "sample", ["ib_vg1_ua"], seed=7)
    assert "mos_tt_mismatch" not in (tmp_path / "nominal" / "deck.sp").read_text()
    sampled = (tmp_path / "sample" / "deck.sp").read_text()
    assert "mos_tt_mismatch" in sampled and ".option seed=7" in sampled
