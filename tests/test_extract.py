import re
import subprocess
import shutil

import pytest
import yaml

from cartis import extract

from conftest import BUILD, ROOT

CASE = yaml.safe_load((ROOT / "tests" / "cases" / "extract" / "spiral_capacitance.yaml").read_text())
PORTS = ["p", "m", "vss"]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    gds = BUILD / "gds" / "spiral_test.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make first")
    folder = tmp_path_factory.mktemp("extract")
    text = extract.extract("spiral_test", gds, PORTS, folder / "spiral_test.spice", folder / "run")
    return text, folder


def capacitors(text, prefix):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith(prefix):
            values[fields[0]] = float(fields[3])
    return values


def test_spiral_capacitance_against_hand_calculation(extracted):
    text, _ = extracted
    written = sum(capacitors(text, "CL0").values())
    assert len(capacitors(text, "CL0")) == 2
    assert written * 1e15 == pytest.approx(CASE["expected_fF"], rel=CASE["tolerance"])


def test_netlist_keeps_ports_model_and_wiring(extracted):
    text, _ = extracted
    assert ".subckt spiral_test p m vss" in text
    assert re.search(r"^XL0 p m vss inductor2 w=8e-6 s=2.1e-6 d=112e-6 nr_r=2 cshunt=0$", text, re.M)
    # Magic's own capacitance of the pads stays in
    assert re.search(r"^C\d+ \S+ \S+ [0-9.]+f$", text, re.M)


def test_stripped_copy_holds_no_spiral(extracted):
    _, folder = extracted
    script = folder / "count.py"
    script.write_text("import pya\nlayout = pya.Layout()\nlayout.read(SOURCE)\n"
                      "print('cells', sorted(c.name for c in layout.each_cell()))\n"
                      "print('ind', layout.top_cell().begin_shapes_rec(layout.layer(27, 0)).at_end())\n")
    result = subprocess.run(["klayout", "-zz", "-rd", f"SOURCE={folder / 'run' / 'stripped.gds'}", "-r", str(script)],
                                          capture_output=True, text=True)
    assert "inductor2" not in result.stdout
    assert "ind True" in result.stdout


def test_missing_layout_fails(tmp_path):
    with pytest.raises(extract.ExtractionError, match="stripping"):
        extract.extract("spiral_test", tmp_path / "absent.gds", PORTS, tmp_path / "out.spice", tmp_path / "run")
    assert not (tmp_path / "out.spice").exists()


def test_layout_without_spiral_fails(tmp_path):
    with pytest.raises(extract.ExtractionError, match="stripping"):
        extract.extract("cs_cell", BUILD / "gds" / "cs_cell.gds", ["in", "out", "vb", "vcas", "vss"],
                        tmp_path / "out.spice", tmp_path / "run")
    assert "no inductor2" in (tmp_path / "run" / "strip.log").read_text()


def test_wrong_cell_name_fails(tmp_path):
    shutil.copy(BUILD / "gds" / "spiral_test.gds", tmp_path / "other.gds")
    with pytest.raises(extract.ExtractionError, match="not spiral_two"):
        extract.extract("spiral_two", tmp_path / "other.gds", PORTS, tmp_path / "out.spice", tmp_path / "run")


def test_no_ground_port_fails(tmp_path):
    with pytest.raises(extract.ExtractionError, match="no port vss"):
        extract.extract("spiral_test", BUILD / "gds" / "spiral_test.gds", ["p", "m", "gnd"], tmp_path / "out.spice",
                        tmp_path / "run")


@pytest.mark.parametrize("value", ["3.000", "3.0um", "", "u"])
def test_unreadable_pcell_length_fails(value):
    with pytest.raises(extract.ExtractionError, match="unreadable"):
        extract.length(value)


def test_pcell_length_reads_microns():
    assert extract.length("112.000u") == 112.0
