import json
import shutil
import subprocess
import sys

import pytest

from cartis import spice

from conftest import ROOT, netlist
from test_views import xschem_netlist

CASES = ROOT / "tests" / "cases"
DESIGN = json.loads((ROOT / "design" / "matrix_da.json").read_text())


def deck(case, includes, **values):
    text = (CASES / case).read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    return spice.header(includes=includes) + text.split("\n", 1)[1]


def rppd_ohms(w_um, l_um):
    """Kit formula for a straight rppd at res_typ: head resistance plus 260 ohm per square."""
    w, l = w_um * 1e-6, l_um * 1e-6
    return 70.0e-6 / w + 260.0 * l / (w + 6.0e-9)


@pytest.mark.parametrize("inductance", ["0.2n", "0.5n", "1n"])
def test_cascode_output_stays_passive_with_supply_inductance(tmp_path, inductance):
    found = spice.run(deck("cs_cell_output.sp", [netlist("cs_cell")], lcas=inductance), tmp_path / "run")
    assert spice.require(found, ["gout_min_s"], "cs_cell_output")["gout_min_s"] > 0


def test_planted_direct_cascode_gate_goes_negative(tmp_path):
    copy = tmp_path / "cartis"
    shutil.copytree(ROOT / "cartis", copy / "cartis")
    patch = CASES / "faults" / "cascode_gate_direct.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "cartis.views.schematic", str(ROOT / "design" / "matrix_da.json"),
                    "--folder", str(tmp_path / "sch")], cwd=copy, check=True, capture_output=True,
                   env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(copy)})
    text = xschem_netlist(tmp_path / "sch" / "cs_cell.sch", tmp_path / "net", tmp_path / "home")
    assert "XMC out vcas mid vss" in text
    found = spice.run(deck("cs_cell_output.sp", [tmp_path / "net" / "cell.spice"], lcas="0.5n"), tmp_path / "run")
    assert found["gout_min_s"] < 0


def test_cascaded_transconductance_against_hand_product(tmp_path):
    found = spice.run(deck("cascaded_cell_gain.sp", [netlist("cascaded_cell")]), tmp_path / "run")
    values = spice.require(found, ["gm1", "gds1", "gm2", "gmt", "couple"], "cascaded_cell_gain")
    rl = DESIGN["cells"]["cascaded_cell"]["rl"]
    load = 1 / (1 / rppd_ohms(rl["w"], rl["l"]) + values["gds1"])
    expected = values["gm1"] * load * values["couple"] * values["gm2"]
    assert values["gmt"] == pytest.approx(expected, rel=0.15)
    # first budget: tier-1 gain above the noise of R6 and tier 2
    assert values["gm1"] * load > 1


@pytest.mark.xfail(strict=True, reason="listed miss: design review C1 at the first-budget unit cell, where M1's Miller "
                   "capacitance through RL gives about 360 fF against the 330 fF budget; the sized columns are held "
                   "to their own budget in tests/test_columns.py")
def test_tier1_input_capacitance_within_budget(tmp_path):
    found = spice.run(deck("cascaded_cell_input.sp", [netlist("cascaded_cell")]), tmp_path / "run")
    assert spice.require(found, ["cin_ff"], "cascaded_cell_input")["cin_ff"] <= 330


def margins(tmp_path, corner, temp, vdd, cascaded):
    text = deck("cells_margin.sp", [cascaded, netlist("cs_cell")], temp=temp)
    text = text.replace("mos_tt", f"mos_{corner}").replace(".param vdd=1.2", f".param vdd={vdd}")
    found = spice.run(text, tmp_path / f"{corner}_{temp}_{vdd}")
    return spice.require(found, ["margin_m1", "margin_m2", "margin_m3", "margin_mc", "v_gate2"], "cells_margin")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs"])
@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_saturation_margin_at_low_supply(tmp_path, corner, temp):
    found = margins(tmp_path, corner, temp, 1.08, netlist("cascaded_cell"))
    for device in ("m1", "m2", "m3", "mc"):
        assert found[f"margin_{device}"] >= 0.1, f"{device} at {corner}, {temp} C, 1.08 V"


@pytest.mark.parametrize("scale", [2 / 3, 4 / 3])
def test_m2_bias_does_not_follow_the_load_taper(tmp_path, scale):
    text = netlist("cascaded_cell").read_text()
    rl = DESIGN["cells"]["cascaded_cell"]["rl"]
    scaled = text.replace(f"l={rl['l']:g}e-6", f"l={rl['l'] * scale:.4g}e-6", 1)
    assert scaled != text
    copy = tmp_path / "scaled.spice"
    copy.write_text(scaled)
    base = margins(tmp_path / "base", "tt", 27, 1.2, netlist("cascaded_cell"))
    tapered = margins(tmp_path / "taper", "tt", 27, 1.2, copy)
    assert tapered["v_gate2"] == pytest.approx(base["v_gate2"], abs=0.002)
