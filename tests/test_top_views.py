import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from cartis import design
from cartis.views import deck, schematic, top

from conftest import BUILD, ROOT, netlist

DESIGN = ROOT / "design" / "matrix_da.json"
FIRST_BUDGET = ROOT / "tests" / "cases" / "designs" / "first_budget.json"
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim", "inductor2"}
LINES = ("gate_line", "central_line", "output_line")
SUFFIX = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# netlist reading

def subcircuits(text):
    """Ports and instance lines of every .subckt; continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = {}
    current = None
    for line in joined:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (tuple(words[2:]), [])
        elif words[0] == ".ends":
            current = None
        elif not words[0].startswith("."):
            assert current is not None, f"element outside a subcircuit: {line}"
            found[current][1].append(words)
    return found


def value(text):
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]?)", text)
    assert match, f"unreadable value {text}"
    number = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    return float(f"{number:.9g}")


def split(words):
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = {name: value(text) for name, text in (word.split("=", 1) for word in words[1:] if "=" in word)}
    return tuple(nodes[:-1]), nodes[-1], parameters


def flatten(text, top_cell="matrix_da"):
    """Leaf devices of top_cell as (path, model, parameters, nets), nets named by their path."""
    found = subcircuits(text)
    leaves = []

    def walk(cell, prefix, outer):
        ports, lines = found[cell]
        assert len(ports) == len(outer), f"{cell} has {len(ports)} ports, placed with {len(outer)}"
        nets = dict(zip(ports, outer))
        for words in lines:
            nodes, model, parameters = split(words)
            mapped = tuple(nets.get(node, f"{prefix}{node}") for node in nodes)
            if model in found:
                assert "m" not in parameters, f"{cell}: {words[0]} of {model} carries m="
                walk(model, f"{prefix}{words[0]}.", mapped)
            else:
                # the kit's inductor symbol writes m=1, the deck leaves it out
                sizes = tuple(sorted({"m": 1.0, **parameters}.items()))
                leaves.append((f"{prefix}{words[0]}", model, sizes, mapped))

    walk(top_cell, "", found[top_cell][0])
    return leaves


def device(leaf):
    _, model, parameters, _ = leaf
    return model, parameters


# expected devices

def bias_entry():
    return json.loads(DESIGN.read_text())["cells"]["bias_cell"]


def bias_devices():
    entry = bias_entry()
    found = []
    for unit in schematic.TOPOLOGIES["bias_cell"]["devices"]:
        size = entry[unit.size]
        if unit.kind == "mos":
            parameters = {"w": size["w"] * 1e-6, "l": size["l"] * 1e-6, "ng": size["ng"], "m": 1}
        elif unit.kind == "res":
            parameters = {"w": size["w"] * 1e-6, "l": size["l"] * 1e-6, "b": 0, "m": 1}
        else:
            parameters = {"w": size["w"] * 1e-6, "l": size["l"] * 1e-6, "m": 1}
        found.append((unit.model, tuple(sorted((name, float(f"{number:.9g}")) for name, number in parameters.items()))))
    return found


def without_bias(leaves):
    return [leaf for leaf in leaves if not leaf[0].startswith("xbias.")]


# connectivity

def deck_name(path):
    """The deck's name of an xschem leaf: the line devices sit in matrix_da itself there."""
    first, _, rest = path.partition(".")
    return rest if first in {f"x{line}" for line in LINES} else path


def terminals(leaves, rename=lambda path: path):
    nets = {}
    for leaf in leaves:
        path, model, parameters, mapped = leaf
        for pin, net in enumerate(mapped):
            nets.setdefault(net, set()).add((rename(path), model, parameters, pin))
    return {net: frozenset(found) for net, found in nets.items()}


def differences(reference, drawn, named):
    """Nets of the deck that the xschem netlist does not reproduce; named nets are compared by name too."""
    wanted = terminals(reference)
    found = terminals(without_bias(drawn), deck_name)
    missed = [net for net in named if wanted.get(net) != found.get(net)]
    drawn_sets = set(found.values())
    missed += [net for net, terminal_set in wanted.items() if terminal_set not in drawn_sets and net not in missed]
    if Counter(wanted.values()) != Counter(found.values()):
        missed.append("every net")
    return missed


def named_nets(amplifier):
    columns = range(amplifier.columns)
    nets = [f"{line}_{k}" for line in ("gate", "central", "out") for k in columns]
    return nets + ["rfin", "rfout", "vdd", "vss", "vg1", "vcas"]


# runs

def xschem_top(folder, out, home):
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), XSCHEM_USER_LIBRARY_PATH=str(folder))
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    result = subprocess.run(["xschem", "--rcfile", str(rc), "-n", "-s", "-q", "-x", "--tcl",
                             "set top_is_subckt 1; set undo_type memory", "-o", str(out), "-N", "matrix_da.spice",
                             str(folder / "matrix_da.sch")], env=env, capture_output=True, text=True)
    path = out / "matrix_da.spice"
    assert result.returncode == 0, f"xschem returned {result.returncode}: {result.stdout}{result.stderr}"
    if not path.is_file():
        pytest.fail(f"xschem wrote no netlist of {folder / 'matrix_da.sch'}")
    return path.read_text()


def written(design_path, folder):
    # the test designs carry the column cells alone
    schematic.write(design_path, folder, [f"{base}_{k}" for base in ("cascaded_cell", "cs_cell") for k in range(3)])
    for name, text in top.views(design_path).items():
        (folder / name).write_text(text)
    shutil.copy(ROOT / "xschem" / "bias_cell.sch", folder / "bias_cell.sch")
    return folder


@pytest.fixture(scope="module")
def built_netlist():
    return netlist("matrix_da").read_text()


# views against the deck

def test_top_holds_the_devices_of_the_deck_and_the_bias_cell(built_netlist):
    amplifier = design.amplifier(DESIGN)
    reference = flatten(deck.netlist(amplifier))
    drawn = flatten(built_netlist)
    assert len(drawn) == len(reference) + len(bias_devices())
    assert Counter(map(device, drawn)) == Counter(map(device, reference)) + Counter(bias_devices())
    assert {model for _, model, _, _ in drawn} <= KIT_MODELS
    assert all(path.split(".")[-1].startswith("x") for path, _, _, _ in drawn)


def test_top_nets_match_the_deck(built_netlist):
    amplifier = design.amplifier(DESIGN)
    assert differences(flatten(deck.netlist(amplifier)), flatten(built_netlist), named_nets(amplifier)) == []


def test_top_ports_and_bias_feeds(built_netlist):
    found = subcircuits(built_netlist)
    assert found["matrix_da"][0] == top.TOP_PORTS
    assert found["bias_cell"][0] == top.BIAS_PORTS == schematic.TOPOLOGIES["bias_cell"]["ports"]
    assert found["gate_line"][0] == ("rfin", "gate_0", "gate_1", "gate_2", "vg1", "vss")
    assert found["central_line"][0] == ("central_0", "central_1", "central_2", "vdd", "vss")
    assert found["output_line"][0] == ("out_0", "out_1", "out_2", "rfout", "vdd", "vss")
    placed = {words[0]: words[1:-1] for words in found["matrix_da"][1]}
    assert placed["xcascaded_1"] == ["gate_1", "central_1", "vb2_1", "vdd", "vss"]
    assert placed["xcs_2"] == ["central_2", "out_2", "vb3_2", "vcas", "vss"]
    assert placed["xbias"] == list(top.BIAS_PORTS)
    assert "is missing" not in built_netlist.lower()


def test_swapped_columns_are_caught(built_netlist):
    amplifier = design.amplifier(DESIGN)
    reference = flatten(deck.netlist(amplifier))
    swapped = built_netlist.replace("xcs_0 central_0 out_0", "xcs_0 central_0 out_1").replace(
        "xcs_1 central_1 out_1", "xcs_1 central_1 out_0")
    assert swapped != built_netlist
    assert {"out_0", "out_1"} <= set(differences(reference, flatten(swapped), named_nets(amplifier)))
    # the same wiring with two column cells exchanged
    exchanged = built_netlist.replace("vcas vss cs_cell_0", "vcas vss cs_cell_x").replace(
        "vcas vss cs_cell_1", "vcas vss cs_cell_0").replace("vcas vss cs_cell_x", "vcas vss cs_cell_1")
    assert Counter(map(device, flatten(exchanged))) == Counter(map(device, flatten(built_netlist)))
    assert "central_0" in differences(reference, flatten(exchanged), named_nets(amplifier))


def test_optional_ends_follow_the_deck(tmp_path):
    # first_budget has r1 parallel l1 in the gate termination and a central reverse termination
    amplifier = design.amplifier(FIRST_BUDGET)
    assert amplifier.gate.ends["r1"] is not None and amplifier.central.ends["reverse"] is not None
    text = xschem_top(written(FIRST_BUDGET, tmp_path / "sch"), tmp_path / "net", tmp_path / "home")
    reference = flatten(deck.netlist(amplifier))
    drawn = flatten(text)
    assert Counter(map(device, drawn)) == Counter(map(device, reference)) + Counter(bias_devices())
    assert differences(reference, drawn, named_nets(amplifier)) == []
    gate = {words[0]: words for words in subcircuits(text)["gate_line"][1]}
    assert gate["xterm_r1"][1:3] == gate["xterm_l1"][1:3] == ["gate_end", "term_a"]
    central = {words[0]: words for words in subcircuits(text)["central_line"][1]}
    assert central["xcentral_rev_r"][1:3] == ["central_rev", "central_rev_mid"]


def test_fresh_views_netlist_like_the_build(tmp_path, built_netlist):
    text = xschem_top(written(DESIGN, tmp_path / "sch"), tmp_path / "net", tmp_path / "home")
    assert flatten(text) == flatten(built_netlist)


# views against the committed files

def test_committed_top_views_match_the_design(tmp_path):
    files = top.views(DESIGN)
    assert sorted(files) == sorted([*(f"{line}.{kind}" for line in (*LINES, "matrix_da") for kind in ("sch", "sym")),
                                    *(f"{base}_{k}.sym" for base in ("cascaded_cell", "cs_cell") for k in range(3)),
                                    "bias_cell.sym"])
    for name, text in files.items():
        assert text.startswith("v {xschem version=")
        assert f"generated by cartis views from {DESIGN}; do not edit" in text
        committed = (ROOT / "xschem" / name).read_text()
        assert committed == text.replace(str(DESIGN), "design/matrix_da.json"), \
            f"xschem/{name} is stale; run cartis views"


def test_no_ideal_element_in_the_lines():
    for line in LINES:
        for record in (ROOT / "xschem" / f"{line}.sch").read_text().splitlines():
            if record.startswith("C {") and not record.startswith(("C {iopin.sym}", "C {lab_pin.sym}")):
                assert record.split("}")[0][3:] in set(top.SYMBOLS.values()), record


# missing and garbled lines

@pytest.mark.parametrize("line", LINES)
def test_missing_line_writes_nothing(tmp_path, line):
    data = json.loads(DESIGN.read_text())
    del data["matrix"][line]
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    with pytest.raises(design.DesignError) as expected:
        design.amplifier(path)
    assert f"matrix.{line} is missing" in str(expected.value)
    with pytest.raises(design.DesignError) as error:
        schematic.write(path, tmp_path / "sch")
    assert str(error.value) == str(expected.value)
    assert not (tmp_path / "sch").exists()


def test_garbled_line_fails_on_the_command_line(tmp_path, capsys):
    data = json.loads(DESIGN.read_text())
    data["matrix"]["output_line"]["spirals"].pop()
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    assert schematic.main([str(path), "--folder", str(tmp_path / "sch")]) == 1
    assert "matrix.output_line.spirals must be a list of 4 entries" in capsys.readouterr().err
    assert not (tmp_path / "sch").exists()


def test_cells_only_leaves_the_top_out(tmp_path):
    assert schematic.write(DESIGN, tmp_path, ["cs_cell_1"]) == ["cs_cell_1.sch"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cs_cell_1.sch"]


# cap_cmim blocks past the kit's largest device

def test_large_cap_is_written_as_its_units():
    part = design.Part("cap", "cap_cmim", {"w": 316.17, "l": 316.17})
    found = deck.written([deck.Element("decoupler_c", part, ("vdd", "decoupler"))])
    assert [element.name for element in found] == [f"decoupler_c_{index}" for index in range(1, 26)]
    assert {element.nets for element in found} == {("vdd", "decoupler")}
    assert {(element.part.size["w"], element.part.size["l"]) for element in found} == {(63.23, 63.23)}


def test_cap_at_the_largest_device_is_written_whole():
    part = design.Part("cap", "cap_cmim", {"w": 75.0, "l": 75.0})
    assert deck.written([deck.Element("block", part, ("a", "vss"))]) == [deck.Element("block", part, ("a", "vss"))]
