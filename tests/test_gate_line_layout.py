import csv
import importlib.util
import json
import os
import subprocess

import pytest

from cartis import design

from conftest import ROOT, klayout, schematic_caps

DESIGN = ROOT / "design" / "matrix_da.json"
SCRIPT = ROOT / "layout" / "gate_line.py"
PORTS = {"rfin": "TopMetal1", "gate_0": "TopMetal1", "gate_1": "TopMetal1", "gate_2": "TopMetal1",
         "vg1": "Metal1", "vss": "Metal1"}
# r1 and l1 as cartis size writes them for the reference termination of 250 ohm and 0.37 nH
R1 = {"w": 4.0, "l": 3.59}
L1 = {"w": 8.0, "s": 2.1, "d": 133.59, "nr_r": 1}

READ = """
import json
import sys

import klayout.db as db

LAYERS = {"Metal1": 8, "TopMetal1": 126, "TopMetal2": 134}
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
labels = []
for name, number in LAYERS.items():
    metal = db.Region(top.shapes(layout.layer(number, 0)))
    for shape in top.shapes(layout.layer(number, 25)).each():
        if shape.is_text():
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            labels.append({"text": shape.text.string, "layer": name, "x": point.x * layout.dbu,
                           "y": point.y * layout.dbu, "on_metal": not probe.inside(metal).is_empty()})
devices, texts, bodies = {}, [], []
for inst in top.each_inst():
    kind = inst.cell.basic_name()
    devices[kind] = devices.get(kind, 0) + 1
    if kind == "inductor2":
        for shape in inst.cell.shapes(layout.layer(63, 0)).each():
            if shape.is_text():
                texts.append(shape.text.string)
    if kind == "rppd":
        for shape in inst.cell.shapes(layout.layer(128, 0)).each():
            box = shape.bbox()
            bodies.append([box.width() * layout.dbu, box.height() * layout.dbu])
box = top.dbbox()
print(json.dumps({"labels": labels, "devices": devices, "texts": texts, "rppd": bodies,
                  "size": [box.width(), box.height()]}))
"""


def floorplan():
    found = importlib.util.spec_from_file_location("floorplan", ROOT / "layout" / "floorplan.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def edited(tmp_path, change, name="design.json"):
    data = json.loads(DESIGN.read_text())
    change(data["matrix"]["gate_line"])
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def with_termination(line):
    line["termination"]["r1"] = dict(R1)
    line["termination"]["l1"] = dict(L1)


def draw(folder, design_path=DESIGN):
    gds = folder / "gate_line.gds"
    result = klayout(SCRIPT, {"CARTIS_DESIGN": str(design_path), "CARTIS_GDS": str(gds)})
    return result, gds, folder / "gate_line.leads.csv"


def read(gds):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so no Python with the klayout module reads the GDS")
    result = subprocess.run([python, "-c", READ, str(gds)], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"reading {gds} failed: {result.stderr.strip()}")
    return json.loads(result.stdout)


def leads(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    result, gds, table = draw(tmp_path_factory.mktemp("committed"))
    assert result.returncode == 0, result.stdout + result.stderr
    return {"log": result.stdout, "gds": read(gds), "leads": leads(table)}


@pytest.fixture(scope="module")
def terminated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("terminated")
    result, gds, table = draw(folder, edited(folder, with_termination))
    assert result.returncode == 0, result.stdout + result.stderr
    return {"log": result.stdout, "gds": read(gds), "leads": leads(table)}


# ports and taps

def test_every_port_is_labelled_on_metal(committed):
    labels = {label["text"]: label for label in committed["gds"]["labels"]}
    for port, layer in PORTS.items():
        assert port in labels, f"no label {port}"
        assert labels[port]["layer"] == layer, f"{port} is on {labels[port]['layer']}"
        assert labels[port]["on_metal"], f"{port} is on no {layer} shape of the top cell"


def test_taps_sit_on_the_floorplan_pitch(committed):
    plan = floorplan()
    amplifier = design.amplifier(DESIGN)
    pitch = plan.pitch(amplifier)
    labels = {label["text"]: label for label in committed["gds"]["labels"]}
    x = [labels[f"gate_{column}"]["x"] for column in (2, 1, 0)]
    assert x[1] - x[0] == pytest.approx(pitch, abs=0.005)
    assert x[2] - x[1] == pytest.approx(pitch, abs=0.005)
    for column, expected in plan.tap_x(amplifier).items():
        assert labels[f"gate_{column}"]["x"] == pytest.approx(expected, abs=0.005)
    # every tap is brought out at the bottom of the line
    assert len({round(labels[f"gate_{column}"]["y"], 3) for column in (0, 1, 2)}) == 1


def test_log_gives_the_pitch_and_every_neighbour_coupling(committed):
    pitch = floorplan().pitch(design.amplifier(DESIGN))
    assert f"pitch {pitch:.2f} um" in committed["log"]
    for first, second in (("gate_l0", "gate_l1"), ("gate_l1", "gate_l2"), ("gate_l2", "gate_l3")):
        assert f"{first} and {second}: k = " in committed["log"]


# leads

def test_every_lead_is_listed_with_its_size(committed):
    rows = committed["leads"]
    assert rows, "the leads file is empty"
    for row in rows:
        assert float(row["length_um"]) > 0 and float(row["width_um"]) > 0, row
        assert row["layer"] == "TopMetal1", row
    counts = {}
    for row in rows:
        counts[row["net"]] = counts.get(row["net"], 0) + 1
    # two bus leads and the stub at every tap, one more to a pad; the end node's bus and two risers
    expected = {"rfin": 1, "gate_in": 1, "gate_2": 4, "gate_1": 3, "gate_0": 4, "gate_end": 3, "term_b": 1}
    # R1 and L1 add a riser at the end node and the four leads of the knee's far node
    if json.loads(DESIGN.read_text())["matrix"]["gate_line"]["termination"]["r1"] is not None:
        expected.update(gate_end=4, term_a=4)
    assert counts == expected


def test_bus_leads_meet_at_the_taps(committed):
    pitch = floorplan().pitch(design.amplifier(DESIGN))
    bus = [float(row["length_um"]) for row in committed["leads"] if row["net"] == "gate_1"]
    # spiral centres are a pitch apart with the tap halfway; each lead ends at a pin (w + s) / 2 off centre
    assert sum(sorted(bus)[-2:]) == pytest.approx(pitch - (8.0 + 2.1), abs=0.01)


def test_every_cap_unit_of_the_schematic_is_drawn(committed):
    assert committed["gds"]["devices"]["cmim"] == schematic_caps("gate_line")


# the termination

def test_committed_design_is_drawn_whole(committed):
    termination = json.loads(DESIGN.read_text())["matrix"]["gate_line"]["termination"]
    knee = int(termination["r1"] is not None)
    devices = committed["gds"]["devices"]
    assert devices["inductor2"] == 4 + knee
    assert devices["rppd"] == 1 + knee
    assert devices["rhigh"] == 1


def test_termination_without_r1_and_l1(tmp_path):
    def plain(line):
        line["termination"]["r1"] = None
        line["termination"]["l1"] = None

    result, gds, _ = draw(tmp_path, edited(tmp_path, plain))
    assert result.returncode == 0, result.stdout + result.stderr
    devices = read(gds)["devices"]
    assert devices["inductor2"] == 4
    assert devices["rppd"] == 1


def test_r1_and_l1_are_drawn_where_the_design_holds_them(terminated):
    devices = terminated["gds"]["devices"]
    assert devices["inductor2"] == 5
    assert devices["rppd"] == 2
    assert any("diameter=133.59" in text and "turns=1" in text for text in terminated["gds"]["texts"])
    bodies = {tuple(round(side, 3) for side in body) for body in terminated["gds"]["rppd"]}
    assert (R1["w"], R1["l"]) in bodies
    nets = {row["net"] for row in terminated["leads"]}
    assert "term_a" in nets
    assert "gate_l3 and term_l1: k = " in terminated["log"]


@pytest.mark.parametrize("change, named", [
    (lambda line: line["termination"].update(r1=dict(R1), l1=None), "matrix.gate_line.termination needs both r1 and l1"),
    (lambda line: line["termination"].update(r1=dict(R1), l1={**L1, "d": "wide"}),
     "matrix.gate_line.termination.l1.d"),
    (lambda line: line["termination"].update(r1=dict(R1), l1={**L1, "d": 10.0}), "term_l1: inductor2 d = 10"),
    (lambda line: line.pop("feed"), "matrix.gate_line.feed is missing"),
    (lambda line: line["spirals"][1].pop("nr_r"), "matrix.gate_line.spirals[1].nr_r is missing"),
])
def test_missing_or_garbled_field_is_refused(tmp_path, change, named):
    result, gds, table = draw(tmp_path, edited(tmp_path, change))
    assert result.returncode != 0
    assert named in result.stdout + result.stderr
    assert not gds.exists() and not table.exists()


# floorplan

def amplifier_with(tmp_path, change, name):
    data = json.loads(DESIGN.read_text())
    change(data["matrix"])
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return design.amplifier(path)


@pytest.mark.parametrize("wider", ["gate_line", "central_line", "output_line"])
def test_pitch_follows_the_widest_spiral_of_any_line(tmp_path, wider):
    plan = floorplan()

    def widen(matrix):
        matrix[wider]["spirals"][1] = {"w": 8.0, "s": 2.1, "d": 260.0, "nr_r": 2}

    amplifier = amplifier_with(tmp_path, widen, f"{wider}.json")
    assert plan.widest(amplifier)[:2] == (wider, 1)
    # 260 um inside, two turns of 8 um at 2.1 um, and the keep-out: 356.24 um, already on the grid
    assert plan.outer(plan.lines(amplifier)[wider].spirals[1]) == pytest.approx(356.24, abs=1e-6)
    assert plan.pitch(amplifier) == pytest.approx(356.24 + plan.CLEARANCE, abs=1e-6)


def test_pitch_rounds_up_onto_its_grid(tmp_path):
    plan = floorplan()
    amplifier = design.amplifier(DESIGN)
    exact = plan.widest(amplifier)[2] + plan.CLEARANCE
    pitch = plan.pitch(amplifier)
    assert exact <= pitch < exact + plan.GRID
    assert round(pitch / plan.GRID, 6) == int(round(pitch / plan.GRID, 6))


def test_widest_neighbours_keep_the_clearance():
    plan = floorplan()
    amplifier = design.amplifier(DESIGN)
    centres = plan.spiral_x(amplifier)
    line = amplifier.gate
    for index in range(len(centres) - 1):
        gap = centres[index + 1] - centres[index] - (plan.outer(line.spirals[index])
                                                     + plan.outer(line.spirals[index + 1])) / 2
        assert gap >= plan.CLEARANCE - 1e-6


def test_lines_that_run_in_other_orders_are_refused(tmp_path):
    plan = floorplan()
    amplifier = amplifier_with(tmp_path, lambda matrix: matrix["central_line"].update(taps=[0, 1, 2]), "order.json")
    with pytest.raises(plan.FloorplanError, match="matrix.central_line.taps"):
        plan.tap_x(amplifier)


def test_spiral_under_the_pcell_least_is_refused(tmp_path):
    plan = floorplan()
    amplifier = amplifier_with(tmp_path, lambda matrix: matrix["output_line"]["spirals"][0].update(d=5.0),
                               "small.json")
    with pytest.raises(plan.FloorplanError, match=r"matrix.output_line.spirals\[0\]: inductor2 d = 5 um is under"):
        plan.pitch(amplifier)
