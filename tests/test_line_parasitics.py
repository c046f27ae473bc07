import copy
import json
import shutil

import pytest

from cartis import line_parasitics
from cartis.line_parasitics import LineParasiticsError

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "line_parasitics"
TOY = CASES / "toy"
EMPTY = {"capacitance_ff": {}, "coupling_ff": [], "lead_ph": {}, "port_ph": {}}


def edited(source, target, edits):
    text = source.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    target.write_text(text)
    return target


def toy(folder, pex=(), netlist=(), leads=()):
    """The toy line's extraction, schematic and leads file in folder, each with its (old, new) edits."""
    return (edited(TOY / "pex.spice", folder / "pex.spice", pex),
            edited(TOY / "netlist.spice", folder / "netlist.spice", netlist),
            edited(TOY / "leads.csv", folder / "leads.csv", leads))


def reduced(paths):
    return line_parasitics.reduce("output_line", *paths)


def table(capacitance=None, coupling=None, lead=None, port=None):
    """A table whose lines are empty but for the output line's figures given."""
    lines = {cell: copy.deepcopy(EMPTY) for cell in line_parasitics.LINES}
    output = lines["output_line"]
    output["capacitance_ff"].update(capacitance or {})
    output["coupling_ff"].extend(coupling or [])
    output["lead_ph"].update(lead or {})
    output["port_ph"].update(port or {})
    return lines


def written(folder, lines):
    path = folder / "line_parasitics.json"
    path.write_text(json.dumps(lines))
    return path


# hand calculation on the drawn output line

@pytest.fixture(scope="module")
def output_line():
    return line_parasitics.reduce("output_line", CASES / "pex" / "leads" / "output_line.spice",
                                  CASES / "netlist" / "output_line.spice", CASES / "gds" / "output_line.leads.csv")


def test_spiral_leads_are_the_lead_inductors_at_their_pins(output_line):
    # Llead10 and Llead11 join spiral 1 to the hubs of out_2 and out_1, Llead14 joins spiral 3 to the hub of out_0,
    # and spiral 3's pin is itself the hub of out_fwd
    leads = output_line["lead_ph"]
    assert leads["output.spiral1"] == pytest.approx({"out_2": 115.505, "out_1": 115.505}, rel=1e-3)
    assert leads["output.spiral3"] == pytest.approx({"out_0": 131.953}, rel=1e-3)


def test_port_lead_is_the_lead_from_hub_to_port(output_line):
    # Llead18 from m6_n16388_n200# to the port
    assert output_line["port_ph"]["out_2"] == pytest.approx(19.1812, rel=1e-3)


def test_capacitance_is_magics_to_vss_on_the_nets_nodes(output_line):
    # out_2's nodes: m6_n16388_n200# 19.82658 (C44), m6_n33677_n200# 10.3649 (C38), m6_14824_n200# 9.62095 (C37),
    # out_2 2.8437 (C48) and m6_1190_2171# 1.37208 (C54); the spirals' CL0b and CL1a are left out
    assert output_line["capacitance_ff"]["out_2"] == pytest.approx(44.02821, rel=1e-3)


def test_coupling_sums_magics_capacitors_between_two_nets(output_line):
    # C26 across the output block and C21 from its bottom plate to spiral 3's pin
    pairs = {(first, second): figure for first, second, figure in output_line["coupling_ff"]}
    assert pairs[("out_fwd", "rfout")] == pytest.approx(15.82943 + 0.83851, rel=1e-3)


# hub of a lead tree

def test_star_puts_the_hub_at_its_centre(tmp_path):
    result = reduced(toy(tmp_path))
    assert result["lead_ph"]["output.spiral0"]["out_0"] == 100.0
    assert result["lead_ph"]["output.spiral1"]["out_0"] == 50.0
    assert result["lead_ph"]["output.pad0"] == {"out_0": 4.0}
    assert result["port_ph"] == {"out_0": 20.0}
    assert result["capacitance_ff"]["out_0"] == pytest.approx(16.0)


def test_capacitors_within_one_net_are_left_out(tmp_path):
    # C6 joins two nodes of out_0 and C7 two nodes of rfout
    assert reduced(toy(tmp_path))["coupling_ff"] == [["out_0", "out_1", 0.3]]


@pytest.mark.parametrize("end, near, far", [("m6_east#", "output.spiral0", "output.spiral1"),
                                            ("m6_tap#", "output.spiral1", "output.spiral0")])
def test_hub_moves_to_the_end_holding_pad_and_port(tmp_path, end, near, far):
    # with the pad and the port moved onto one spiral's pin, that pin holds three of out_0's four terminals
    paths = toy(tmp_path, pex=[("Llead4 m6_hub#", f"Llead4 {end}"), ("Llead5 m6_hub#", f"Llead5 {end}")])
    result = reduced(paths)
    assert result["lead_ph"][far]["out_0"] == pytest.approx(150.0)
    assert "out_0" not in result["lead_ph"][near]
    assert result["lead_ph"]["output.pad0"] == {"out_0": 4.0}
    assert result["port_ph"] == {"out_0": 20.0}


def test_swapped_lead_values_follow_their_spirals(tmp_path):
    # the hub of a tree is set by where its terminals sit, not by the lead values, so it stays at the centre
    paths = toy(tmp_path, pex=[("m6_east# m6_hub# 100p", "m6_east# m6_hub# 50p"),
                               ("m6_hub# m6_tap# 50p", "m6_hub# m6_tap# 100p")])
    leads = reduced(paths)["lead_ph"]
    assert leads["output.spiral0"]["out_0"] == 50.0
    assert leads["output.spiral1"]["out_0"] == 100.0


def test_port_node_wins_a_tie(tmp_path):
    # one lead joins spiral 0's pin to the port out_1, so both ends score 10 pH and m6_west# sorts first by name
    result = reduced(toy(tmp_path))
    assert result["lead_ph"]["output.spiral0"]["out_1"] == 10.0
    assert "out_1" not in result["port_ph"]


# committed table against the refit

@pytest.mark.parametrize("kind, committed, refit, moved", [
    ("capacitance", 100.0, 102.1, True),
    ("capacitance", 102.1, 100.0, True),
    ("capacitance", 100.0, 101.9, False),
    ("capacitance", 101.9, 100.0, False),
    ("capacitance", 10.0, 10.45, False),
    ("capacitance", 10.45, 10.0, False),
    ("capacitance", 10.0, 10.55, True),
    ("capacitance", 10.55, 10.0, True),
    ("lead", 200.0, 204.1, True),
    ("lead", 204.1, 200.0, True),
    ("lead", 200.0, 203.9, False),
    ("lead", 203.9, 200.0, False),
    ("lead", 20.0, 21.9, False),
    ("lead", 21.9, 20.0, False),
    ("lead", 20.0, 22.1, True),
    ("lead", 22.1, 20.0, True),
])
def test_compare_allows_two_percent_or_the_floor(kind, committed, refit, moved):
    def of(figure):
        if kind == "capacitance":
            return table(capacitance={"out_0": figure})
        return table(lead={"output.spiral0": {"out_0": figure}})

    found = line_parasitics.compare(of(committed), of(refit))
    assert bool(found) == moved, found
    if moved:
        assert len(found) == 1 and " moved from " in found[0]


@pytest.mark.parametrize("committed, refit, alone", [
    (table(capacitance={"out_0": 10.0}), table(), "committed table"),
    (table(), table(capacitance={"out_0": 10.0}), "refit"),
])
def test_compare_fails_a_figure_in_one_table_alone(committed, refit, alone):
    assert line_parasitics.compare(committed, refit) == [f"output_line.capacitance_ff.out_0 is in the {alone} alone"]


# missing and garbled inputs

def test_missing_netlist_is_refused(tmp_path):
    pex, _, leads = toy(tmp_path)
    with pytest.raises(LineParasiticsError, match="no such netlist"):
        line_parasitics.reduce("output_line", pex, tmp_path / "missing.spice", leads)


def test_missing_leads_file_is_refused(tmp_path):
    pex, netlist, _ = toy(tmp_path)
    with pytest.raises(LineParasiticsError, match="no such leads file"):
        line_parasitics.reduce("output_line", pex, netlist, tmp_path / "missing.leads.csv")


@pytest.mark.parametrize("pex, leads, message", [
    ([("Llead6 m6_end#", "Llead7 m6_end#")], [], "lead 7 has no row"),
    ([("C7 m6_end# rfout 0.7f", "C7 m6_end# rfout 0.7f\nR1 m6_hub# vss 10")], [], "R1 is no element"),
    ([("C1 m6_hub# vss 10f", "C1 m6_hub# vss 1,0f")], [], "unreadable value"),
    ([("Llead1 m6_west# out_1", "Llead1 m6_west# m6_hub#")], [], "joins the net"),
    ([], [("rfout,TopMetal1", "out_0,TopMetal1")], "the port rfout lies on the leads of out_0"),
    ([("Llead6 m6_end# rfout 3p", "Llead6 m6_end# rfout 3p\nLlead7 m6_east# m6_tap# 30p")],
     [("rfout,TopMetal1,3.0,8.0,420.0,0.0,423.0,0.0", "rfout,TopMetal1,3.0,8.0,420.0,0.0,423.0,0.0\n"
                                                    "out_0,TopMetal1,30.0,8.0,150.0,0.0,180.0,0.0")], "loop"),
    ([("X0 m6_pad# vss cap_cmim l=10u w=10u", "X0 m6_pad# vss cap_cmim l=12u w=12u")], [], "no schematic partner"),
    ([("XL1 m6_tap# m6_end# vss inductor2 w=8e-6 s=2.1e-6 d=120e-6 nr_r=3 cshunt=0\n", "")], [],
     "out_l1 is not in the extraction"),
], ids=["lead_without_row", "unknown_element", "unreadable_value", "lead_joins_two_nets", "port_on_other_net",
        "loop_of_leads", "device_without_partner", "device_missing"])
def test_garbled_line_is_refused(tmp_path, pex, leads, message):
    paths = toy(tmp_path, pex=pex, leads=leads)
    with pytest.raises(LineParasiticsError, match=message):
        reduced(paths)


def test_net_split_in_two_lead_trees_is_refused(tmp_path):
    paths = toy(tmp_path, pex=[("Llead5 m6_hub# out_0 20p\n", "")])
    with pytest.raises(LineParasiticsError):
        reduced(paths)


@pytest.mark.parametrize("old, new", [("Llead4 m6_hub# m6_pad# 4p", "Llead4 m6_hub# m6_pad# -4p"),
                                      ("C1 m6_hub# vss 10f", "C1 m6_hub# vss -10f")], ids=["lead", "capacitor"])
def test_negative_value_in_the_extraction_is_refused(tmp_path, old, new):
    paths = toy(tmp_path, pex=[(old, new)])
    with pytest.raises(LineParasiticsError):
        reduced(paths)


@pytest.mark.xfail(strict=True, raises=LineParasiticsError, reason="listed miss: a device with no lead on either pin "
                   "and no other device on its nodes is refused as lying on no net, where the case expects its pins "
                   "to take the schematic's order")
def test_device_without_leads_takes_its_partners_nets(tmp_path):
    paths = toy(tmp_path, pex=[("X0 m6_pad#", "X1 m6_rev# m6_mid# vss rppd l=1.26u w=4u\nC8 m6_mid# vss 2f\nX0 m6_pad#")],
                netlist=[("Xout_pad0", "Xout_rev_r out_rev out_rev_mid vss rppd w=4e-6 l=1.26e-6 m=1 b=0\nXout_pad0")])
    assert reduced(paths)["capacitance_ff"]["out_rev_b"] == 2.0


def test_table_without_a_line_is_refused(tmp_path):
    lines = table(capacitance={"out_0": 10.0})
    del lines["central_line"]
    with pytest.raises(LineParasiticsError, match="central_line is missing"):
        line_parasitics.load(written(tmp_path, lines))


@pytest.mark.parametrize("figure", [-1.0, "12", None, True])
def test_table_with_a_negative_or_non_number_figure_is_refused(tmp_path, figure):
    with pytest.raises(LineParasiticsError, match="is not a figure"):
        line_parasitics.load(written(tmp_path, table(capacitance={"out_0": figure})))


def test_non_json_table_is_refused(tmp_path):
    path = tmp_path / "line_parasitics.json"
    path.write_text('{"gate_line": {"capacitance_ff": {"gate_0": 51.08,')
    with pytest.raises(LineParasiticsError, match="not JSON"):
        line_parasitics.load(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(LineParasiticsError, match="no such table"):
        line_parasitics.load(tmp_path / "line_parasitics.json")


def test_table_with_a_list_for_a_mapping_is_refused(tmp_path):
    lines = table()
    lines["output_line"]["capacitance_ff"] = [["out_0", 10.0]]
    with pytest.raises(LineParasiticsError):
        line_parasitics.load(written(tmp_path, lines))


# model's form

def test_frozen_gives_farads_and_henries():
    lines = table(capacitance={"out_2": 44.03}, coupling=[["out_fwd", "rfout", 16.67]],
                  lead={"output.spiral1": {"out_2": 115.5}}, port={"out_2": 19.18})
    label, capacitance, coupling, leads = line_parasitics.frozen(lines)[2]
    assert label == "output"
    [(node, farad)] = capacitance
    assert node == "out_2" and farad == pytest.approx(44.03e-15, rel=1e-12)
    [(first, second, farad)] = coupling
    assert (first, second) == ("out_fwd", "rfout") and farad == pytest.approx(16.67e-15, rel=1e-12)
    [(element, [(node, henry)])] = leads
    assert (element, node) == ("output.spiral1", "out_2") and henry == pytest.approx(115.5e-12, rel=1e-12)


# command line

@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    for part in ("pex", "netlist", "gds"):
        shutil.copytree(CASES / part, folder / part)
    return folder


def test_check_fails_on_a_figure_moved_by_3_percent(build, tmp_path, capsys):
    lines = line_parasitics.fit(build)
    refit = lines["output_line"]["capacitance_ff"]["out_2"]
    lines["output_line"]["capacitance_ff"]["out_2"] = round(refit * 1.03, 4)
    path = tmp_path / "line_parasitics.json"
    path.write_text(line_parasitics.text(lines))
    assert line_parasitics.main(["check", "--build", str(build), "--table", str(path)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        f"output_line.capacitance_ff.out_2 moved from {round(refit * 1.03, 4):g} to {refit:g}"]


def test_check_passes_on_the_table_fit_wrote(build, tmp_path, capsys):
    path = tmp_path / "line_parasitics.json"
    assert line_parasitics.main(["fit", "--build", str(build), "--table", str(path)]) == 0
    capsys.readouterr()
    assert line_parasitics.main(["check", "--build", str(build), "--table", str(path)]) == 0
    assert capsys.readouterr().out == ""


@pytest.mark.xfail(strict=True, reason="listed miss: after three passes of the loop with the drawn lines the refit of "
                   "the committed drawing moves five figures of the lines' ends past 2% (gate_end 39.33 to 36.45 fF, "
                   "term_a 29.41 to 26.53 fF, R2's lead 88.98 to 69.72 pH and spiral 3's 214.8 to 192.1 pH at "
                   "gate_end, out_rev_b 43.55 to 39.91 fF), because every pass sized L1 and the reverse block anew")
def test_committed_table_holds_the_drawn_lines():
    build = ROOT / "build"
    missing = [cell for cell in line_parasitics.LINES if not (build / "pex" / "leads" / f"{cell}.spice").is_file()]
    assert not missing, f"make has not extracted {', '.join(missing)}"
    moved = line_parasitics.compare(line_parasitics.load(ROOT / line_parasitics.TABLE), line_parasitics.fit(build))
    assert not moved, "; ".join(moved)
