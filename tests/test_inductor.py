import json
import subprocess
import sys

import pytest
import yaml

from cartis import inductor, spice

from conftest import ROOT, klayout
from test_views import xschem_netlist

CASES = ROOT / "tests" / "cases" / "inductor"
LIBRARY = ROOT / "models" / "inductor2.lib"

DRAW = """
import json
import os

import pya

size = json.loads(os.environ["CARTIS_SPIRAL"])
gds = os.environ["CARTIS_GDS"]
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("spiral")
cell = layout.create_cell("inductor2", "SG13_dev", {"w": f"{size['w']}u", "s": f"{size['s']}u",
                                                   "d": f"{size['d']}u", "nr_r": size["turns"]})
if cell is None:
    raise RuntimeError("SG13_dev has no PCell inductor2")
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
layout.write(gds)

drawn = pya.Layout()
drawn.read(gds)
found = {}
for name, (layer, datatype) in {"TopMetal2": (134, 0), "TopMetal1": (126, 0)}.items():
    region = pya.Region(drawn.top_cell().begin_shapes_rec(drawn.layer(layer, datatype))).merged()
    found[name] = {"area": region.area() * drawn.dbu ** 2, "perimeter": region.perimeter() * drawn.dbu}
found["cuts"] = pya.Region(drawn.top_cell().begin_shapes_rec(drawn.layer(133, 0))).merged().count()
with open(os.environ["CARTIS_MEASURED"], "w") as handle:
    json.dump(found, handle)
"""

SCHEMATIC = """v {{xschem version=3.4.6 file_version=1.2}}
G {{}}
K {{}}
V {{}}
S {{}}
E {{}}
C {{sg13g2_pr/inductor.sym}} 0 0 0 0 {{name=L1 w={w} s={s} d={d} nr_r={nr_r} m=1 device=inductor2 spiceprefix=X}}
C {{lab_pin.sym}} 0 -30 0 0 {{name=l0 lab=a}}
C {{lab_pin.sym}} 0 30 0 0 {{name=l1 lab=b}}
C {{lab_pin.sym}} 30 30 0 0 {{name=l2 lab=sub}}
C {{iopin.sym}} -300 -200 0 0 {{name=p0 lab=a}}
C {{iopin.sym}} -300 -180 0 0 {{name=p1 lab=b}}
C {{iopin.sym}} -300 -160 0 0 {{name=p2 lab=sub}}
"""

# drive LA, hold LB and the substrate at ground: the series branch; LA and LB tied: the shunt capacitance
DECK = """* inductor2 model at {frequency:g} Hz
.include {library}
Xseries a 0 0 inductor2 {instance} cshunt={cshunt}
Va a 0 dc 0 ac 1
Xshunt b b 0 inductor2 {instance} cshunt={cshunt}
Vb b 0 dc 0 ac 1
.control
ac lin 1 {frequency:g} {frequency:g}
let z = 1/(-i(va))
let r_ohm = real(z)
let l_h = imag(z)/(2*pi*real(frequency))
let c_f = imag(-i(vb))/(2*pi*real(frequency))
print r_ohm l_h c_f
.endc
.end
"""


def case(name):
    return yaml.safe_load((CASES / name).read_text())


def names(prefix):
    return sorted(path.name for path in CASES.glob(f"{prefix}_*.yaml"))


def test_inductance_against_segment_summation():
    data = case("inductance_1nh.yaml")
    model = inductor.spiral(**data["inputs"])
    expected = data["expected"]
    assert model.inductance * 1e12 == pytest.approx(expected["inductance_ph"], rel=expected["tolerance"])
    check = inductor.inductance_check(**data["inputs"])
    assert abs(model.inductance / check - 1) <= expected["check_tolerance"], \
        f"model {model.inductance * 1e12:.1f} pH, summation {check * 1e12:.1f} pH"


@pytest.mark.xfail(strict=True, reason="listed miss: on tracks under about 8 um the current-sheet expression reads "
                   "11 to 13% above the segment summation, because it has no metal thickness")
@pytest.mark.parametrize("name", ["narrow_5um.yaml", "narrow_3um.yaml"])
def test_narrow_track_against_segment_summation(name):
    data = case(name)
    model = inductor.spiral(**data["inputs"])
    check = inductor.inductance_check(**data["inputs"])
    assert abs(model.inductance / check - 1) <= data["expected"]["check_tolerance"]


def test_resistance_against_hand_calculation():
    data = case("resistance_1nh.yaml")
    model = inductor.spiral(**data["inputs"])
    expected = data["expected"]
    assert model.resistance == pytest.approx(expected["resistance_ohm"], rel=expected["tolerance"])


def test_resistance_at_pcell_default():
    data = case("default_geometry.yaml")
    model = inductor.spiral(**data["inputs"])
    expected = data["expected"]
    assert model.resistance * 1e3 == pytest.approx(expected["resistance_mohm"], rel=expected["tolerance"])


@pytest.mark.xfail(strict=True, reason="the model gives 51.0 pH (35.2 pH spiral, 15.8 pH lead pair) against "
                   "lEstim 33.303 pH, 53% high; the segment summation gives 41.6 pH")
def test_inductance_at_pcell_default():
    data = case("default_geometry.yaml")
    model = inductor.spiral(**data["inputs"])
    expected = data["expected"]
    assert model.inductance * 1e12 == pytest.approx(expected["inductance_ph"], rel=expected["tolerance"])


def test_pi_elements_split_the_capacitance():
    model = inductor.spiral(8.0, 2.1, 112.0, 2)
    elements = inductor.pi_elements(model)
    assert elements.c_la == elements.c_lb == pytest.approx(model.capacitance / 2)
    assert (elements.resistance, elements.inductance) == (model.resistance, model.inductance)
    assert inductor.pi_elements(model, cshunt=False).c_la == 0
    assert inductor.drawn_capacitance(model.area_um2, model.perimeter_um) == pytest.approx(model.capacitance)


@pytest.mark.parametrize("name", names("limit"))
def test_minimum_passes_and_one_step_past_fails(name):
    data = case(name)
    inductor.spiral(**data["at"])
    with pytest.raises(inductor.InductorError, match=data["message"]):
        inductor.spiral(**data["past"])


@pytest.mark.parametrize("entry", case("refused_inputs.yaml")["refused"], ids=lambda entry: f"{entry['name']}={entry['value']!r}")
def test_refused_input_names_the_parameter(entry):
    inputs = dict(case("refused_inputs.yaml")["base"], **{entry["name"]: entry["value"]})
    with pytest.raises(inductor.InductorError) as error:
        inductor.spiral(**inputs)
    assert entry["message"] in str(error.value)


@pytest.mark.parametrize("name", names("drawn"))
def test_drawn_length_against_pcell_layout(tmp_path, name):
    data = case(name)
    script = tmp_path / "draw.py"
    script.write_text(DRAW)
    measured = tmp_path / "measured.json"
    result = klayout(script, {"CARTIS_SPIRAL": json.dumps(data["inputs"]), "CARTIS_GDS": str(tmp_path / "spiral.gds"),
                              "CARTIS_MEASURED": str(measured)})
    assert result.returncode == 0 and measured.is_file(), result.stdout + result.stderr
    drawn = json.loads(measured.read_text())
    model = inductor.spiral(**data["inputs"])
    tolerance = data["tolerance"]

    area = drawn["TopMetal2"]["area"] + drawn["TopMetal1"]["area"]
    assert model.length_um == pytest.approx(area / model.w, rel=tolerance["length"])
    assert model.vias == drawn["cuts"]
    for layer in ("TopMetal2", "TopMetal1"):
        assert model.area_um2[layer] == pytest.approx(drawn[layer]["area"], rel=tolerance["area"], abs=1e-6), layer
        assert model.perimeter_um[layer] == pytest.approx(drawn[layer]["perimeter"], rel=tolerance["perimeter"],
                                                          abs=1e-6), layer


def run_library(folder, data, cshunt):
    text = DECK.format(frequency=float(data["frequency"]), library=LIBRARY, instance=data["instance"], cshunt=cshunt)
    found = spice.run(text, folder, "inductor2")
    return spice.require(found, ["r_ohm", "l_h", "c_f"], f"inductor2 deck in {folder}")


@pytest.mark.parametrize("name", names("lib"))
def test_library_agrees_with_python(tmp_path, name):
    data = case(name)
    model = inductor.spiral(**data["inputs"])
    tolerance = data["tolerance"]
    for cshunt in (0, 1):
        found = run_library(tmp_path / f"cshunt{cshunt}", data, cshunt)
        assert found["r_ohm"] == pytest.approx(model.resistance, rel=tolerance["resistance"]), f"cshunt={cshunt}"
        assert found["l_h"] == pytest.approx(model.inductance, rel=tolerance["inductance"]), f"cshunt={cshunt}"
        if cshunt:
            assert found["c_f"] == pytest.approx(model.capacitance, rel=tolerance["capacitance"])
        else:
            assert abs(found["c_f"]) < 1e-3 * model.capacitance


def test_committed_library_is_current(tmp_path):
    written = tmp_path / "inductor2.lib"
    subprocess.run([sys.executable, "-m", "cartis.inductor", "write", str(written)], cwd=ROOT, check=True,
                   capture_output=True)
    assert LIBRARY.read_text() == written.read_text(), "models/inductor2.lib is stale; run python -m cartis.inductor write"
    assert LIBRARY.read_text().startswith("* generated by cartis.inductor; do not edit")


def test_xschem_instance_runs_against_the_library(tmp_path):
    data = case("lib_1nh.yaml")
    sch = tmp_path / "spiral.sch"
    sch.write_text(SCHEMATIC.format(w="8e-6", s="2.1e-6", d="112e-6", nr_r=2))
    text = xschem_netlist(sch, tmp_path / "net", tmp_path / "home")
    assert "XL1 a b sub inductor2 w=8e-6 s=2.1e-6 d=112e-6 nr_r=2 m=1" in text
    deck = "\n".join([
        "* xschem instance of inductor2",
        f".include {LIBRARY}",
        f".include {tmp_path / 'net' / 'cell.spice'}",
        "Xcell a 0 sub spiral",
        "Va a 0 dc 0 ac 1",
        "Vsub sub 0 dc 0",
        ".control",
        "ac lin 1 10meg 10meg",
        "let z = 1/(-i(va))",
        "let r_ohm = real(z)",
        "let l_h = imag(z)/(2*pi*real(frequency))",
        "let c_la_f = imag(i(vsub))/(2*pi*real(frequency))",
        "print r_ohm l_h c_la_f",
        ".endc",
        ".end",
    ]) + "\n"
    found = spice.require(spice.run(deck, tmp_path / "run", "xschem"), ["r_ohm", "l_h", "c_la_f"], "xschem instance deck")
    model = inductor.spiral(**data["inputs"])
    assert found["r_ohm"] == pytest.approx(model.resistance, rel=0.01)
    assert found["l_h"] == pytest.approx(model.inductance, rel=0.01)
    # only LA's half of the shunt capacitance returns through the substrate pin, since LB is at ground
    assert found["c_la_f"] == pytest.approx(model.capacitance / 2, rel=0.02)
