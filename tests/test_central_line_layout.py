import csv
import importlib.util
import json
import os
import subprocess

import pytest

from cartis import design

from conftest import ROOT, klayout, schematic_caps

DESIGN = ROOT / "design" / "matrix_da.json"
SCRIPT = ROOT / "layout" / "central_line.py"
PORTS = {"central_0": "TopMetal1", "central_1": "TopMetal1", "central_2": "TopMetal1", "vdd": "TopMetal1",
         "vss": "Metal1"}
TAPS = ("central_2", "central_1", "central_0")
# parts other than leads stay this far outside a keep-out (LineCell.KEEP)
KEEP = 5.0
# a reverse end as cartis size writes it for the output line, and a tall last spiral
REVERSE = {"r": {"w": 4.0, "l": 1.26}, "block": {"w": 40.0, "l": 40.0}}
HALF = {"w": 4.0, "s": 2.1, "d": 60.0, "nr_r": 2}
TALL = {"w": 4.0, "s": 2.1, "d": 120.0, "nr_r": 4}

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
    change(data["matrix"]["central_line"])
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    return path


def draw(folder, design_path=DESIGN):
    gds = folder / "central_line.gds"
    result = klayout(SCRIPT, {"CARTIS_DESIGN": str(design_path), "CARTIS_GDS": str(gds)})
    return result, gds, folder / "central_line.leads.csv"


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


def rows(gds):
    """The tap labels, bottom row and top row, each in the order of the line."""
    taps = [label for label in gds["labels"] if label["text"] in TAPS]
    bottom = min(label["y"] for label in taps)
    found = {"bottom": [], "top": []}
    for label in sorted(taps, key=lambda label: label["x"]):
        found["bottom" if abs(label["y"] - bottom) < 1e-3 else "top"].append(label)
    return found


def gap(first, second):
    """Distance between two boxes (negative where they overlap)."""
    return max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return drawn(tmp_path_factory.mktemp("committed"))


@pytest.fixture(scope="module")
def terminated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("terminated")

    def change(line):
        line["reverse"] = REVERSE
        line["spirals"][0] = dict(HALF)
        line["spirals"][3] = dict(TALL)
        line["decoupler"] = None

    return drawn(folder, edited(folder, change))


# ports and taps

def test_every_port_is_labelled_on_metal(committed):
    labels = committed["gds"]["labels"]
    for port, layer in PORTS.items():
        found = [label for label in labels if label["text"] == port]
        assert found, f"no label {port}"
        for label in found:
            assert label["layer"] == layer, f"{port} is on {label['layer']}"
            assert label["on_metal"], f"{port} is on no {layer} shape of the top cell"


@pytest.mark.parametrize("row", ["bottom", "top"])
def test_taps_sit_on_the_floorplan_pitch(committed, row):
    plan = floorplan()
    amplifier = design.amplifier(DESIGN)
    pitch = plan.pitch(amplifier)
    found = rows(committed["gds"])[row]
    assert [label["text"] for label in found] == list(TAPS)
    assert found[1]["x"] - found[0]["x"] == pytest.approx(pitch, abs=0.005)
    assert found[2]["x"] - found[1]["x"] == pytest.approx(pitch, abs=0.005)
    for column, expected in plan.tap_x(amplifier).items():
        assert next(label["x"] for label in found if label["text"] == f"central_{column}") == pytest.approx(
            expected, abs=0.005)
    assert len({round(label["y"], 3) for label in found}) == 1


@pytest.mark.parametrize("case", ["committed", "terminated"])
def test_taps_come_out_past_the_spirals_and_pads(case, request):
    gds = request.getfixturevalue(case)["gds"]
    found = rows(gds)
    spirals = [item["box"] for item in gds["boxes"] if item["kind"] == "inductor2"]
    # every pad starts just right of its tap's stub
    xs = [label["x"] for label in found["bottom"]]
    pads = [item["box"] for item in gds["boxes"]
            if item["kind"] == "cmim" and any(0 < item["box"][0] - x < 20.0 for x in xs)]
    assert len(pads) == sum(pad is not None for pad in json.loads(DESIGN.read_text())["matrix"]["central_line"]["pads"])
    assert found["top"][0]["y"] > max(box[3] for box in spirals)
    assert found["bottom"][0]["y"] < min(box[1] for box in pads)


def test_log_gives_the_pitch_and_every_neighbour_coupling(committed):
    pitch = floorplan().pitch(design.amplifier(DESIGN))
    assert f"pitch {pitch:.2f} um" in committed["log"]
    for first, second in (("central_l1", "central_l2"), ("central_l2", "central_l3")):
        assert f"{first} and {second}: k = " in committed["log"]
    assert "central_l0" not in committed["log"]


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
    # the bus leads and two stubs at every tap, one more to a pad; the forward end's bus and riser, R6 to the
    # decoupler
    assert counts == {"central_2": 3, "central_1": 5, "central_0": 5, "central_fwd": 2, "vdd": 1}


# devices and keep-outs

def test_every_cap_unit_of_the_schematic_is_drawn(committed):
    assert committed["gds"]["devices"]["cmim"] == schematic_caps("central_line")


def test_committed_design_is_drawn_whole(committed):
    line = json.loads(DESIGN.read_text())["matrix"]["central_line"]
    devices = committed["gds"]["devices"]
    assert devices["inductor2"] == sum(spiral is not None for spiral in line["spirals"])
    assert devices["rppd"] == 1 + int(line["decoupler"] is not None) + int(line["reverse"] is not None)


def test_reverse_end_is_drawn_where_the_design_holds_one(terminated):
    devices = terminated["gds"]["devices"]
    assert devices["inductor2"] == 4
    # R6 and the reverse resistor; no decoupler
    assert devices["rppd"] == 2
    counts = {}
    for row in terminated["leads"]:
        counts[row["net"]] = counts.get(row["net"], 0) + 1
    assert counts["central_rev"] == 2 and counts["central_rev_mid"] == 1
    assert "vdd" not in counts
    assert "central_l0 and central_l1: k = " in terminated["log"]
    labels = {label["text"]: label for label in terminated["gds"]["labels"]}
    assert labels["vdd"]["on_metal"]


@pytest.mark.parametrize("case", ["committed", "terminated"])
def test_parts_keep_out_of_the_spirals(case, request):
    plan = floorplan()
    boxes = request.getfixturevalue(case)["gds"]["boxes"]
    spirals = sorted((item["box"] for item in boxes if item["kind"] == "inductor2"), key=lambda box: box[0])
    for first, second in zip(spirals, spirals[1:]):
        assert gap(first, second) >= plan.CLEARANCE - 0.01
    for item in boxes:
        if item["kind"] != "inductor2":
            assert min(gap(item["box"], spiral) for spiral in spirals) >= KEEP - 0.001, item


# refused designs

@pytest.mark.parametrize("change, named", [
    (lambda line: line.pop("r6"), "matrix.central_line.r6 is missing"),
    (lambda line: line["decoupler"]["c"].update(w="wide"),
     "matrix.central_line.decoupler.c.w = 'wide' is not a number"),
    (lambda line: line["spirals"][2].update(d=10.0),
     "matrix.central_line.spirals[2]: inductor2 d = 10 um is under"),
    (lambda line: line["spirals"].__setitem__(0, dict(HALF)),
     "matrix.central_line.spirals[0] must be null where the reverse end is open"),
])
def test_missing_or_garbled_field_is_refused(tmp_path, change, named):
    result, gds, table = draw(tmp_path, edited(tmp_path, change))
    assert result.returncode != 0
    assert named in result.stdout + result.stderr
    assert not gds.exists() and not table.exists()
