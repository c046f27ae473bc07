import math

import pytest

from cartis import spice
from cartis.analysis import gain_cell
from cartis.analysis.common import AnalysisError

from conftest import netlist

CELL = {"gm1": 25e-3, "gds1": 1.5e-3, "gm2": 9e-3, "rl": 150.0, "l_load": 2e-9, "c_drain": 250e-15,
        "cgd1": 60e-15, "c_gate2": 80e-15, "cgd2": 20e-15, "cc": 1e-12, "rb": 20e3, "frequency": [2e9]}
LOADS = {"rl": 150.0, "l_load": 1e-9, "gds1": 1.5e-3, "a": [1.0, 2 / 3, 4 / 3]}

# the small-signal model of cascaded_cell as plain elements
LINEAR = """* cascaded_cell small-signal model
vin in 0 dc 0 ac 1
g1 x 0 in 0 {gm1}
rds1 x 0 {rds1}
cgd1 in x {cgd1}
cx x 0 {cx}
rl x nl {rl}
ll nl 0 {l_load}
cc x g2 {cc}
rb g2 0 {rb}
cgd2 g2 out {cgd2}
cg2 g2 0 {cg2}
g2 out 0 g2 0 {gm2}
vout out 0 dc 0
.control
{analyses}
.endc
.end
"""


def analyses(frequencies):
    lines = []
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let mag{index} = abs(i(vout))",
                  f"let deg{index} = 180 / pi * cph(i(vout))",
                  f"print mag{index} deg{index}"]
    return "\n".join(lines)


def test_matches_the_linear_model_in_ngspice(tmp_path):
    frequencies = [0.1e9, 1e9, 2e9, 8e9, 20e9]
    deck = LINEAR.format(gm1=CELL["gm1"], rds1=1 / CELL["gds1"], cgd1=CELL["cgd1"],
                         cx=CELL["c_drain"] - CELL["cgd1"], rl=CELL["rl"], l_load=CELL["l_load"],
                         cc=CELL["cc"], rb=CELL["rb"], cgd2=CELL["cgd2"], cg2=CELL["c_gate2"] - CELL["cgd2"],
                         gm2=CELL["gm2"], analyses=analyses(frequencies))
    found = spice.run(deck, tmp_path / "run")
    result = gain_cell.transconductance(dict(CELL, frequency=frequencies))
    for index in range(len(frequencies)):
        assert result.gmt_magnitude[index] == pytest.approx(found[f"mag{index}"], rel=1e-5)
        assert result.gmt_phase_deg[index] == pytest.approx(found[f"deg{index}"], abs=1e-3)


def test_approaches_the_midband_figure():
    quiet = dict(CELL, l_load=0.0, c_drain=0.0, cgd1=0.0, cgd2=0.0, rb=1e12, frequency=[1e4, 1e6])
    result = gain_cell.transconductance(quiet)
    assert result.gmt_magnitude[-1] == pytest.approx(result.gmt_midband, rel=1e-6)
    assert result.gmt_phase_deg[-1] == pytest.approx(0.0, abs=0.01)
    series = CELL["cc"] * CELL["c_gate2"] / (CELL["cc"] + CELL["c_gate2"])
    assert result.load_pole_hz == pytest.approx(1 / (2 * math.pi * result.load * series))


CELL_BIAS = """* cascaded_cell bias and gmT at 2 GHz
vdd vdd 0 {vdd}
ib1 vdd r1 55u
xr1 r1 r1 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
ib2 vdd r2 25u
xr2 r2 r2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
e1 g1dc 0 r1 0 1
vin g1 g1dc dc 0 ac 1
vout vdd o 0
xcc g1 o r2 vdd 0 cascaded_cell
.control
op
let vg1 = v(g1)
let vx = v(xcc.x)
let vg2 = v(xcc.g2)
print vg1 vx vg2
ac lin 1 2e9 2e9
let gmt_mag = abs(i(vout))
let gmt_deg = 180 / pi * cph(-i(vout))
print gmt_mag gmt_deg
.endc
.end
"""

ADMITTANCE = """* {title}
{elements}
.control
ac lin 1 2e9 2e9
let yr = real(-i({sense}))
let yi = imag(-i({sense}))
print yr yi
.endc
.end
"""


def admittance(folder, title, elements, sense):
    deck = ADMITTANCE.format(title=title, elements=elements, sense=sense)
    text = spice.header() + deck.split("\n", 1)[1]
    found = spice.run(text, folder / title.replace(" ", "_"))
    return complex(found["yr"], found["yi"])


def test_matches_ac_of_the_schematic_cell(tmp_path):
    # the inputs are taken from two-port runs of each device at the cell's own bias, as a
    # designer would read them from the gm/ID tables
    bias = spice.run(spice.header(includes=[netlist("cascaded_cell")]) + CELL_BIAS.split("\n", 1)[1],
                     tmp_path / "cell")
    bias = spice.require(bias, ["vg1", "vx", "vg2", "gmt_mag", "gmt_deg"], "cascaded_cell")
    omega = 2 * math.pi * 2e9
    m1 = "xm d g 0 0 sg13_lv_nmos w=200u l=0.13u ng=50\n"
    m2 = "xm d g 0 0 sg13_lv_nmos w=60u l=0.13u ng=20\n"
    m1_forward = admittance(tmp_path, "m1 forward", m1 + f"vg g 0 dc {bias['vg1']} ac 1\nvd d 0 dc {bias['vx']}", "vd")
    m1_output = admittance(tmp_path, "m1 output", m1 + f"vg g 0 dc {bias['vg1']}\nvd d 0 dc {bias['vx']} ac 1", "vd")
    m2_input = admittance(tmp_path, "m2 input", m2 + f"vg g 0 dc {bias['vg2']} ac 1\nvd d 0 dc 1.2", "vg")
    m2_forward = admittance(tmp_path, "m2 forward", m2 + f"vg g 0 dc {bias['vg2']} ac 1\nvd d 0 dc 1.2", "vd")
    load = admittance(tmp_path, "rl", f"xr 0 a 0 rppd w=4e-6 l=1e-6 m=1 b=0\nva a 0 dc {bias['vx']} ac 1", "va")
    coupling = admittance(tmp_path, "cc", "xc a 0 cap_cmim w=26e-6 l=26e-6 m=1\nva a 0 dc 0 ac 1", "va")
    feed = admittance(tmp_path, "rb", "xr 0 a 0 rhigh w=0.5e-6 l=7e-6 m=1 b=0\nva a 0 dc 0 ac 1", "va")

    result = gain_cell.transconductance({
        "gm1": m1_forward.real, "gds1": m1_output.real, "gm2": m2_forward.real, "rl": 1 / load.real,
        "l_load": 0.0, "c_drain": (m1_output.imag + load.imag) / omega, "cgd1": -m1_forward.imag / omega,
        "c_gate2": (m2_input.imag + feed.imag) / omega, "cgd2": -m2_forward.imag / omega,
        "cc": coupling.imag / omega, "rb": 1 / feed.real, "frequency": [2e9]})
    assert result.gmt_magnitude[0] == pytest.approx(bias["gmt_mag"], rel=0.02)
    assert result.gmt_phase_deg[0] == pytest.approx(bias["gmt_deg"], abs=1.0)


NAMES = [name for name in CELL if name != "frequency"]


@pytest.mark.parametrize("name", NAMES + ["frequency"])
def test_missing_and_garbled(name):
    with pytest.raises(AnalysisError, match=f"input {name} is missing"):
        gain_cell.transconductance({key: value for key, value in CELL.items() if key != name})
    with pytest.raises(AnalysisError, match=f"input {name} "):
        gain_cell.transconductance(dict(CELL, **{name: "2 GHz" if name == "frequency" else "1e-3 S"}))


@pytest.mark.parametrize("name", ["gm1", "gm2", "rl", "cc", "rb"])
def test_values_that_must_be_above_zero(name):
    assert gain_cell.transconductance(dict(CELL, **{name: 1e-18})).gmt_midband >= 0
    with pytest.raises(AnalysisError, match=f"input {name} = 0.0 must be above 0"):
        gain_cell.transconductance(dict(CELL, **{name: 0.0}))


@pytest.mark.parametrize("name", ["gds1", "l_load", "c_drain", "cgd1", "c_gate2", "cgd2"])
def test_values_that_may_be_zero(name):
    inputs = dict(CELL, **{name: 0.0})
    if name == "c_drain":
        inputs["cgd1"] = 0.0
    if name == "c_gate2":
        inputs["cgd2"] = 0.0
    assert gain_cell.transconductance(inputs).gmt_midband > 0
    with pytest.raises(AnalysisError, match=f"input {name} = -1e-18 must be at least 0"):
        gain_cell.transconductance(dict(inputs, **{name: -1e-18}))


@pytest.mark.parametrize("part, whole", [("cgd1", "c_drain"), ("cgd2", "c_gate2")])
def test_overlap_within_its_node(part, whole):
    assert gain_cell.transconductance(dict(CELL, **{part: CELL[whole]})).gmt_midband > 0
    with pytest.raises(AnalysisError, match=f"input {part} = .* must be at most {whole}"):
        gain_cell.transconductance(dict(CELL, **{part: CELL[whole] * 1.000001}))


def test_frequency_above_zero():
    assert gain_cell.transconductance(dict(CELL, frequency=[1e-3, 1e9])).gmt_magnitude[0] >= 0
    with pytest.raises(AnalysisError, match="input frequency must hold only values above 0"):
        gain_cell.transconductance(dict(CELL, frequency=[1e9, 0.0]))


def test_paper_rule_and_exact_loads_agree_without_gds():
    result = gain_cell.column_loads(dict(LOADS, gds1=0.0))
    assert result.rl_exact == pytest.approx(result.rl)
    assert result.gmt_ratio == pytest.approx(result.a)


def test_exact_loads_give_the_ratios():
    result = gain_cell.column_loads(LOADS)
    unit = 1 / (LOADS["gds1"] + 1 / LOADS["rl"])
    for a, rl in zip(result.a, result.rl_exact):
        assert 1 / (LOADS["gds1"] + 1 / rl) == pytest.approx(a * unit)


def test_ratio_out_of_reach_of_any_load():
    # a R0 must stay under 1/gds1 = 666.7 ohm with R0 = 122.449 ohm, so a under 5.444
    reach = 1 / (LOADS["gds1"] * (1 / (LOADS["gds1"] + 1 / LOADS["rl"])))
    assert gain_cell.column_loads(dict(LOADS, a=[1.0, reach * 0.999999])).rl_exact[-1] > 0
    with pytest.raises(AnalysisError, match="input a: column 1 .* needs a load above 1/gds1"):
        gain_cell.column_loads(dict(LOADS, a=[1.0, reach]))
    with pytest.raises(AnalysisError, match="input a: column 0 .* needs a load above 1/gds1"):
        gain_cell.column_loads(dict(LOADS, a=[reach * 1.000001, 1.0]))


def test_loads_limits():
    with pytest.raises(AnalysisError, match="input a must hold only values above 0"):
        gain_cell.column_loads(dict(LOADS, a=[1.0, 0.0]))
    assert gain_cell.column_loads(dict(LOADS, a=[1e-9])).rl[0] > 0
    assert gain_cell.column_loads(dict(LOADS, l_load=0.0)).l_load == (0.0, 0.0, 0.0)
    with pytest.raises(AnalysisError, match="input l_load = -1e-12 must be at least 0"):
        gain_cell.column_loads(dict(LOADS, l_load=-1e-12))
    with pytest.raises(AnalysisError, match="input gds1 = -1e-06 must be at least 0"):
        gain_cell.column_loads(dict(LOADS, gds1=-1e-6))
    with pytest.raises(AnalysisError, match="input rl = 0.0 must be above 0"):
        gain_cell.column_loads(dict(LOADS, rl=0.0))


@pytest.mark.parametrize("name", list(LOADS))
def test_loads_missing_and_garbled(name):
    with pytest.raises(AnalysisError, match=f"input {name} is missing"):
        gain_cell.column_loads({key: value for key, value in LOADS.items() if key != name})
    with pytest.raises(AnalysisError, match=f"input {name} "):
        gain_cell.column_loads(dict(LOADS, **{name: "ten" if name != "a" else ["one", "two"]}))
