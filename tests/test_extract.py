import math
import os
import re
import shutil
import subprocess

import pytest
import yaml

from cartis import extract

from conftest import BUILD, ROOT, netlist

CASE = yaml.safe_load((ROOT / "tests" / "cases" / "extract" / "spiral_capacitance.yaml").read_text())
LEAD_CASE = yaml.safe_load((ROOT / "tests" / "cases" / "extract" / "lead_inductance.yaml").read_text())
PORTS = ["p", "m", "vss"]
LINES = {
    "gate_line": ["rfin", "gate_0", "gate_1", "gate_2", "vg1", "vss"],
    "central_line": ["central_0", "central_1", "central_2", "vdd", "vss"],
    "output_line": ["out_0", "out_1", "out_2", "rfout", "vdd", "vss"],
}
LEAD_HEADER = "net,layer,length_um,width_um,x1_um,y1_um,x2_um,y2_um\n"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    gds = BUILD / "gds" / "spiral_test.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make first")
    folder = tmp_path_factory.mktemp("extract")
    text, _ = extract.extract("spiral_test", gds, PORTS, folder / "spiral_test.spice", folder / "run")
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


# the three lines, drawn afresh from the design and extracted with their leads

@pytest.fixture(scope="module", params=sorted(LINES))
def line(request, tmp_path_factory):
    cell = request.param
    folder = tmp_path_factory.mktemp(cell)
    gds = folder / f"{cell}.gds"
    env = dict(os.environ, CARTIS_GDS=str(gds))
    env.setdefault("KLAYOUT_PATH", str(extract.kit_path("libs.tech", "klayout")))
    drawn = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / f"{cell}.py")], env=env, cwd=ROOT,
                           capture_output=True, text=True)
    assert drawn.returncode == 0 and gds.is_file(), drawn.stdout + drawn.stderr
    leads = folder / f"{cell}.leads.csv"
    text, summary = extract.extract(cell, gds, LINES[cell], folder / f"{cell}.spice", folder / "run", leads)
    return cell, text, summary, extract.read_leads(leads)


def test_line_finds_every_spiral_terminal(line):
    cell, text, summary, _ = line
    schematic = [row for row in netlist(cell).read_text().splitlines() if re.search(r"\binductor2\b", row)]
    spirals = re.findall(r"^XL\d+ (\S+) (\S+) (\S+) inductor2 ", text, re.M)
    assert summary["spirals"] == len(spirals) == len(schematic)
    for a, b, _ in spirals:
        assert a != b and "vss" not in (a, b)


def test_line_holds_every_lead(line):
    cell, text, summary, leads = line
    written = re.findall(r"^Llead(\d+) \S+ \S+ (\S+)$", text, re.M)
    lumped = {int(number): host for number, host in summary["lumped"].items()}
    parallel = [[int(number) for number in group.split(", ")]
                for group in re.findall(r"^\* leads ([\d, ]+) join", text, re.M)]
    covered = {int(number) for number, _ in written} | set(lumped) | {number for group in parallel for number in group}
    assert covered == {lead["number"] for lead in leads}

    # each cut lead with the leads lumped into it, and the stubs of one port in parallel
    by_number = {lead["number"]: lead for lead in leads}
    own = {number: extract.lead_inductance(by_number[number])
           + sum(extract.lead_inductance(by_number[other]) for other, host in lumped.items() if host == number)
           for number in by_number if number not in lumped}
    expected = {group[0]: 1 / sum(1 / own[number] for number in group) for group in parallel}
    for number, henry in written:
        assert float(henry) == pytest.approx(expected.get(int(number), own[int(number)]), rel=1e-4), number


def test_line_keeps_magic_capacitance(line):
    _, text, summary, _ = line
    assert summary["total_fF"] > summary["magic_fF"] - summary["cut_coupling_fF"] > 0.5 * summary["magic_fF"]
    written = sum(extract.value(row.split()[3]) for row in text.splitlines() if row.startswith("C"))
    assert written * 1e15 == pytest.approx(summary["total_fF"], rel=1e-4)


def test_gate_line_spirals_return_to_the_shield(line):
    cell, text, summary, _ = line
    if cell != "gate_line":
        assert summary["shielded"] == []
        return
    assert summary["shielded"] == ["L0", "L1", "L2", "L3", "L4"]
    assert re.search(r"^XL0 \S+ \S+ vss inductor2 ", text, re.M)


def test_bus_lead_inductance_against_hand_calculation(line):
    cell, text, summary, leads = line
    case = LEAD_CASE["lead"]
    alone = {"length_um": case["length_um"], "width_um": case["width_um"], "layer": case["layer"]}
    assert extract.THICKNESS[case["layer"]] == case["thickness_um"]
    assert extract.lead_inductance(alone) * 1e12 == pytest.approx(LEAD_CASE["expected_pH"],
                                                                  rel=LEAD_CASE["tolerance"])
    if cell != "gate_line":
        return
    bus = max((lead for lead in leads if lead["net"] == case["net"]), key=lambda lead: lead["length_um"])
    written = re.search(rf"^Llead{bus['number']} \S+ \S+ (\S+)$", text, re.M)
    assert written, f"lead {bus['number']} of {case['net']} is not in the netlist"
    assert float(written.group(1)) == pytest.approx(extract.lead_inductance(bus), rel=1e-4)


# failures

def test_spiral_with_no_node_at_a_terminal_fails(tmp_path):
    table = extract.strip(BUILD / "gds" / "spiral_test.gds", tmp_path, [])
    # the second terminal moved well off the layout, where no metal lies
    table["inductors"][0]["terminals"][1] = [5000.0, 5000.0, 5002.0, 5002.0]
    with pytest.raises(extract.ExtractionError, match=r"found no node on metal6 at L0\.b"):
        extract.magic("spiral_test", table, tmp_path)


@pytest.mark.parametrize("row, message", [
    ("gate_1,TopMetal1,164.385,8.0,0.0,-3.0,164.385\n", "fields"),
    ("gate_1,TopMetal1,164.385,8.0,0.0,-3.0,164.385,-3.0,9\n", "fields"),
    ("gate_1,TopMetal1,164.385,eight,0.0,-3.0,164.385,-3.0\n", "width_um = 'eight' is not a number"),
    ("gate_1,TopMetal1,164.385,8.0,0.0,-3.0,164.385,nan\n", "y2_um = 'nan' is not a number"),
    ("gate_1,TopMetal1,164.385,-8.0,0.0,-3.0,164.385,-3.0\n", "width_um = -8 must be positive"),
    ("gate_1,Metal9,164.385,8.0,0.0,-3.0,164.385,-3.0\n", "no thickness for layer 'Metal9'"),
    ("gate_1,TopMetal1,164.385,8.0,0.0,-3.0,164.391,-3.0\n", "164.391 um apart, but length_um is 164.385"),
    ("gate_1,TopMetal1,164.385,8.0,0.0,-3.0,164.385,-2.0\n", "along neither axis"),
    (",TopMetal1,164.385,8.0,0.0,-3.0,164.385,-3.0\n", "names no net"),
])
def test_garbled_leads_row_fails(tmp_path, row, message):
    path = tmp_path / "line.leads.csv"
    path.write_text(LEAD_HEADER + "gate_2,TopMetal1,37.0,8.0,0.0,-3.0,0.0,-40.0\n" + row)
    with pytest.raises(extract.ExtractionError, match=re.escape(f"row 2") + ".*" + re.escape(message)):
        extract.read_leads(path)


def test_lead_length_within_rounding_is_read(tmp_path):
    path = tmp_path / "line.leads.csv"
    path.write_text(LEAD_HEADER + "gate_1,TopMetal1,164.385,8.0,0.0,-3.0,164.389,-3.0\n")
    assert extract.read_leads(path)[0]["end"] == [164.389, -3.0]


def test_leads_file_without_end_points_fails(tmp_path):
    path = tmp_path / "line.leads.csv"
    path.write_text("net,layer,length_um,width_um\ngate_2,TopMetal1,37.0,8.0\n")
    with pytest.raises(extract.ExtractionError, match="no column x1_um, y1_um, x2_um, y2_um"):
        extract.read_leads(path)


@pytest.mark.parametrize("text, message", [(None, "is missing"), (LEAD_HEADER, "lists no lead")])
def test_missing_or_empty_leads_file_fails(tmp_path, text, message):
    path = tmp_path / "line.leads.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(extract.ExtractionError, match=message):
        extract.read_leads(path)


def lead(number, net, start, end):
    return {"number": number, "net": net, "layer": "TopMetal1", "length_um": math.dist(start, end),
            "width_um": 8.0, "start": list(start), "end": list(end)}


def test_uncut_lead_goes_in_series_with_a_cut_neighbour_in_either_order():
    # lead 3 meets only lead 2, which lies in wider metal too, and lead 2 meets the cut leads 1 and 4
    leads = [lead(1, "a", (0, 0), (10, 0)), lead(2, "a", (10, 0), (16, 0)), lead(3, "a", (16, 0), (16, -6)),
             lead(4, "a", (10, 0), (10, 20))]
    for order in (["1", "4"], ["4", "1"]):
        table = {"leads": [{"number": int(number)} for number in order],
                 "unplaced": [{"number": 3, "reasons": ["x"]}, {"number": 2, "reasons": ["x"]}]}
        assert extract.lumped(leads, table) == {2: 1, 3: 1}


def test_uncut_lead_with_no_cut_neighbour_fails():
    leads = [lead(1, "a", (0, 0), (10, 0)), lead(2, "b", (10, 0), (16, 0))]
    table = {"leads": [{"number": 1}], "unplaced": [{"number": 2, "reasons": ["other metal lies in the cut"]}]}
    with pytest.raises(extract.ExtractionError, match="lead 2 of b .* meets no cut lead of its net"):
        extract.lumped(leads, table)


def test_cut_bridged_by_metal_fails():
    table = {"inductors": [], "leads": [{"number": 1, "net": "a", "layer": "TopMetal1"}]}
    text = ".subckt cell a vss\nC0 a vss 1f\n.ends\n"
    with pytest.raises(extract.ExtractionError, match="both faces of its cut are node a"):
        extract.netlist("cell", ["a", "vss"], text, {"lead1.a": "a", "lead1.b": "a"}, table,
                        [lead(1, "a", (0, 0), (10, 0))])


def test_port_missing_from_magic_fails():
    text = ".subckt cell a vss\nC0 a vss 1f\n.ends\n"
    with pytest.raises(extract.ExtractionError, match="no node b for the port"):
        extract.netlist("cell", ["a", "b", "vss"], text, {}, {"inductors": []})


def test_dollar_inside_a_node_name_is_kept():
    text = ".subckt cell a vss\nC0 a rppd$1_0/a_0_0# 0.5f $ **FLOATING\n.ends\n"
    assert extract.body(text, "cell") == ["C0 a rppd$1_0/a_0_0# 0.5f"]


# the netlist that signoff takes

WITH_LEADS = """* cell: written by cartis.extract, and each lead's series inductance
.subckt cell a b vss
C1 n1 vss 1e-15
C2 n2 vss 2e-15
Xl1 n2 n3 vss inductor2 w=8e-6 s=2.1e-6 d=90e-6 nr_r=2 cshunt=0
Llead1 a n1 1e-11
Llead2 n1 n2 2e-11
Llead3 n3 b 3e-11
.ends
"""


def test_signed_off_netlist_joins_every_cut_again():
    text = extract.without_leads(WITH_LEADS, ["a", "b", "vss"])
    assert "Llead" not in text
    assert "C1 a vss 1e-15" in text and "C2 a vss 2e-15" in text
    assert "Xl1 a b vss inductor2 w=8e-6 s=2.1e-6 d=90e-6 nr_r=2 cshunt=0" in text
    assert "cut joined again" in text.splitlines()[0]


def test_signed_off_netlist_keeps_the_port_in_either_order():
    turned = WITH_LEADS.replace("Llead1 a n1", "Llead1 n1 a")
    assert extract.without_leads(turned, ["a", "b", "vss"]) == extract.without_leads(WITH_LEADS, ["a", "b", "vss"])


def test_lead_between_two_ports_is_refused():
    with pytest.raises(extract.ExtractionError, match="joins the ports"):
        extract.without_leads(WITH_LEADS.replace("Llead2 n1 n2", "Llead2 n1 b"), ["a", "b", "vss"])


@pytest.mark.parametrize("cell", ["gate_line", "central_line", "output_line"])
def test_built_line_netlists_differ_only_by_the_leads(cell):
    signed = BUILD / "pex" / f"{cell}.spice"
    full = BUILD / "pex" / "leads" / f"{cell}.spice"
    for path in (signed, full):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    ports = next(line for line in full.read_text().splitlines() if line.startswith(".subckt")).split()[2:]
    assert signed.read_text() == extract.without_leads(full.read_text(), ports)
    assert sum(line.startswith("L") for line in full.read_text().splitlines()) > 0


# operating point of the written netlist

def test_node_that_only_capacitors_reach_is_tied_to_ground():
    elements = ["X1 a b vss rppd l=1u w=4u", "C1 a rppd_0/a_0_0# 0.2f", "C2 rppd_0/a_0_0# vss 0.6f", "C3 a b 1f"]
    kept, floating, shorted = extract.tied(elements, ["a", "b", "vss"], "vss")
    assert floating == ["rppd_0/a_0_0#"] and shorted == pytest.approx(0.6e-15)
    assert kept == ["X1 a b vss rppd l=1u w=4u", "C1 a vss 0.2f", "C3 a b 1f"]


def test_port_reached_by_capacitors_alone_is_kept():
    kept, floating, shorted = extract.tied(["C1 a vss 1f"], ["a", "vss"], "vss")
    assert floating == [] and kept == ["C1 a vss 1f"] and shorted == 0.0


def two_stubs(order):
    leads = [lead(1, "a", (0, 0), (0, 10)), lead(2, "a", (0, 0), (0, -10))]
    table = {"inductors": [], "leads": [{"number": number, "net": "a", "layer": "TopMetal1"} for number in order]}
    text = ".subckt cell a vss\nC0 a vss 1f\nC1 bus vss 1f\n.ends\n"
    nodes = {"lead1.a": "bus", "lead1.b": "a", "lead2.a": "a", "lead2.b": "bus"}
    return extract.netlist("cell", ["a", "vss"], text, nodes, table, leads)[0]


@pytest.mark.parametrize("order", [[1, 2], [2, 1]])
def test_stubs_to_one_port_are_written_as_one_inductor(order):
    # equal 10 um stubs in parallel give half of one
    single = extract.lead_inductance(lead(1, "a", (0, 0), (0, 10)))
    found = [line for line in two_stubs(order).splitlines() if line.startswith("L")]
    assert len(found) == 1
    assert float(found[0].split()[3]) == pytest.approx(single / 2, rel=1e-5)


def test_loop_of_lead_inductors_fails():
    leads = [lead(1, "a", (0, 0), (0, 10)), lead(2, "a", (0, 10), (0, 20)), lead(3, "a", (0, 20), (0, 30))]
    table = {"inductors": [], "leads": [{"number": number, "net": "a", "layer": "TopMetal1"} for number in (1, 2, 3)]}
    text = ".subckt cell a vss\nC0 a vss 1f\nC1 m vss 1f\nC2 n vss 1f\n.ends\n"
    nodes = {"lead1.a": "a", "lead1.b": "m", "lead2.a": "m", "lead2.b": "n", "lead3.a": "n", "lead3.b": "a"}
    with pytest.raises(extract.ExtractionError, match="closes a loop of lead inductors"):
        extract.netlist("cell", ["a", "vss"], text, nodes, table, leads)
