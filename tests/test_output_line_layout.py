import csv
import importlib.util
import json
import math
import os
import subprocess

import pytest

from cartis import design

from conftest import ROOT, klayout, schematic_caps

DESIGN = ROOT / "design" / "matrix_da.json"
SCRIPT = ROOT / "layout" / "output_line.py"
PORTS = {"out_0": "TopMetal1", "out_1": "TopMetal1", "out_2": "TopMetal1", "rfout": "TopMetal1",
         "vdd": "TopMetal1", "vss": "Metal1"}
TAPS = ("out_2", "out_1", "out_0")
# parts other than leads stay this far outside a keep-out (LineCell.KEEP)
KEEP = 5.0
# the side of the kit's largest MIM device, 5625 um2 (MIM.g)
MIM_SIDE = 75.0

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
devices, boxes = {}, []
for inst in top.each_inst():
    kind = inst.cell.basic_name()
    devices[kind] = devices.get(kind, 0) + 1
    if kind in ("inductor2", "cmim", "rppd"):
        box = inst.dbbox()
        boxes.append({"kind": kind, "box": [box.left, box.bottom, box.right, box.top]})
box = top.dbbox()
print(json.dumps({"labels": labels, "devices": devices, "boxes": boxes, "size": [box.width(), box.height()]}))
"""


def floorplan():
    found = importlib.util.spec_from_file_location("floorplan", ROOT / "layout" / "floorplan.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def edited(tmp_path, change):
    data = json.loads(DESIGN.read_text())
    change(data["matrix"]["output_line"])
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    return path


def draw(folder, design_path=DESIGN):
    gds = folder / "output_line.gds"
    result = klayout(SCRIPT, {"CARTIS_DESIGN": str(design_path), "CARTIS_GDS": str(gds)})
    return result, gds, folder / "output_line.leads.csv"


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


def drawn(folder, design_path=DESIGN):
    result, gds, table = draw(folder, design_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return {"log": result.stdout, "gds": read(gds), "leads": leads(table)}


def gap(first, second):
    """Distance between two boxes (negative where they overlap)."""
    return max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])


def units(side):
    """The cap_cmim units a square block of this side is drawn as."""
    return math.ceil(round(side / MIM_SIDE, 6)) ** 2


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return drawn(tmp_path_factory.mktemp("committed"))


# ports and taps

def test_every_port_is_labelled_on_metal(committed):
    labels = committed["gds"]["labels"]
    for port, layer in PORTS.items():
        found = [label for label in labels if label["text"] == port]
        assert len(found) == 1, f"{len(found)} labels {port}"
        assert found[0]["layer"] == layer, f"{port} is on {found[0]['layer']}"
        assert found[0]["on_metal"], f"{port} is on no {layer} shape of the top cell"


def test_taps_sit_on_the_floorplan_pitch(committed):
    plan = floorplan()
    amplifier = design.amplifier(DESIGN)
    pitch = plan.pitch(amplifier)
    labels = {label["text"]: label for label in committed["gds"]["labels"]}
    x = [labels[tap]["x"] for tap in TAPS]
    assert x[1] - x[0] == pytest.approx(pitch, abs=0.005)
    assert x[2] - x[1] == pytest.approx(pitch, abs=0.005)
    for column, expected in plan.tap_x(amplifier).items():
        assert labels[f"out_{column}"]["x"] == pytest.approx(expected, abs=0.005)
    assert len({round(labels[tap]["y"], 3) for tap in TAPS}) == 1


def test_taps_come_out_above_the_line_and_its_pads(committed):
    gds = committed["gds"]
    labels = {label["text"]: label for label in gds["labels"]}
    y = labels["out_0"]["y"]
    xs = sorted(labels[tap]["x"] for tap in TAPS)
    spirals = [item["box"] for item in gds["boxes"] if item["kind"] == "inductor2"]
    pads = [item["box"] for item in gds["boxes"]
            if item["kind"] == "cmim" and any(0 < item["box"][0] - x < 20.0 for x in xs)]
    assert len(pads) == 3
    # the spirals hang below the bus, the pads and taps are above it
    assert max(box[3] for box in spirals) < 2.0
    assert y > max(box[3] for box in pads)
    assert min(box[1] for box in pads) > 0


def test_log_gives_the_pitch_and_every_neighbour_coupling(committed):
    pitch = floorplan().pitch(design.amplifier(DESIGN))
    assert f"pitch {pitch:.2f} um" in committed["log"]
    for first, second in (("out_l0", "out_l1"), ("out_l1", "out_l2"), ("out_l2", "out_l3"), ("out_l3", "choke")):
        assert f"{first} and {second}: k = " in committed["log"]


# leads

def test_every_lead_is_listed_with_its_size(committed):
    found = committed["leads"]
    assert found, "the leads file is empty"
    for row in found:
        assert float(row["length_um"]) > 0 and float(row["width_um"]) > 0, row
        assert row["layer"] == "TopMetal1", row
    counts = {}
    for row in found:
        counts[row["net"]] = counts.get(row["net"], 0) + 1
    # the reverse end's bus and riser and R to its block; two bus leads, the stub and the pad at every tap; the
    # forward end's bus on both sides of the block's joint and the joint; rfout; the choke's vdd end
    assert counts == {"out_rev": 2, "out_rev_mid": 1, "out_2": 4, "out_1": 4, "out_0": 4, "out_fwd": 3,
                      "rfout": 1, "vdd": 1}


def test_rfout_leaves_the_block_within_a_short_lead(committed):
    rfout = [float(row["length_um"]) for row in committed["leads"] if row["net"] == "rfout"]
    assert rfout == [pytest.approx(rfout[0])] and rfout[0] < 20.0


# devices and keep-outs

def test_every_cap_unit_of_the_schematic_is_drawn(committed):
    assert committed["gds"]["devices"]["cmim"] == schematic_caps("output_line")


def test_committed_design_is_drawn_whole(committed):
    line = json.loads(DESIGN.read_text())["matrix"]["output_line"]
    devices = committed["gds"]["devices"]
    assert devices["inductor2"] == sum(spiral is not None for spiral in line["spirals"]) + 1
    assert devices["rppd"] == 1


def test_parts_keep_out_of_the_spirals(committed):
    plan = floorplan()
    boxes = committed["gds"]["boxes"]
    spirals = sorted((item["box"] for item in boxes if item["kind"] == "inductor2"), key=lambda box: box[0])
    # the choke comes last, exactly the clearance past the last spiral
    assert gap(spirals[-2], spirals[-1]) == pytest.approx(plan.CLEARANCE, abs=0.01)
    for first, second in zip(spirals, spirals[1:]):
        assert gap(first, second) >= plan.CLEARANCE - 0.01
    for item in boxes:
        if item["kind"] != "inductor2":
            assert min(gap(item["box"], spiral) for spiral in spirals) >= KEEP - 0.001, item


@pytest.mark.parametrize("side", [MIM_SIDE, MIM_SIDE + 0.005])
def test_block_is_split_just_past_the_largest_mim(tmp_path, side):
    def change(line):
        line["output_block"] = {"w": side, "l": side}

    found = drawn(tmp_path, edited(tmp_path, change))
    line = json.loads(DESIGN.read_text())["matrix"]["output_line"]
    pads = sum(pad is not None for pad in line["pads"])
    split = side > MIM_SIDE
    assert found["gds"]["devices"]["cmim"] == pads + units(line["reverse"]["block"]["w"]) + (4 if split else 1)
    assert ("output_block drawn as 2 x 2" in found["log"]) == split


# refused designs

@pytest.mark.parametrize("change, named", [
    (lambda line: line.pop("choke"), "matrix.output_line.choke is missing"),
    (lambda line: line.update(reverse=None), "matrix.output_line.reverse is missing"),
    (lambda line: line["choke"].update(d=10.0), "choke: inductor2 d = 10 um is under"),
])
def test_missing_or_garbled_field_is_refused(tmp_path, change, named):
    result, gds, table = draw(tmp_path, edited(tmp_path, change))
    assert result.returncode != 0
    assert named in result.stdout + result.stderr
    assert not gds.exists() and not table.exists()
