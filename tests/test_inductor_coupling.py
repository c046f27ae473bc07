import json
import math
import time

import numpy as np
import pytest
import yaml

from cartis import inductor

from conftest import ROOT, klayout

CASES = ROOT / "tests" / "cases" / "inductor_coupling"

DRAW = """
import json
import os

import pya

task = json.loads(os.environ["CARTIS_PLACED"])
size = task["spiral"]
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
cell = layout.create_cell("inductor2", "SG13_dev", {"w": f"{size['w']}u", "s": f"{size['s']}u",
                                                   "d": f"{size['d']}u", "nr_r": size["turns"]})
if cell is None:
    raise RuntimeError("SG13_dev has no PCell inductor2")
found = []
for index, (x, y, rotation, mirror) in enumerate(task["placements"]):
    top = layout.create_cell(f"placed{index}")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.DTrans(rotation // 90, mirror, x, y).to_itype(layout.dbu)))
    metal = pya.Region()
    for layer, datatype in ((134, 0), (126, 0)):
        metal += pya.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
    metal.merge()
    samples = pya.Region()
    for px, py in task["samples"][index]:
        samples.insert(pya.DBox(px - 0.01, py - 0.01, px + 0.01, py + 0.01).to_itype(layout.dbu))
    labels = {}
    shapes = top.begin_shapes_rec(layout.layer(27, 25))
    while not shapes.at_end():
        text = shapes.shape().text
        if text.string in ("LA", "LB"):
            where = (shapes.trans() * text).trans.disp
            labels[text.string] = [where.x * layout.dbu, where.y * layout.dbu]
        shapes.next()
    found.append({"outside": samples.not_inside(metal).count(), "labels": labels})
with open(os.environ["CARTIS_MEASURED"], "w") as handle:
    json.dump(found, handle)
"""


def case(name):
    return yaml.safe_load((CASES / name).read_text())


def spiral(data):
    size = data["spiral"]
    return size["w"], size["s"], size["d"], size["turns"]


def test_summation_is_filament_mutual_of_every_pair():
    first = inductor.placed_centre_line(8.0, 2.1, 143.56, 3)
    second = inductor.placed_centre_line(5.0, 2.1, 90.0, 4, inductor.Placement(230, 40, 90, True))
    pairs = [[inductor.filament_mutual(start, end, other_start, other_end)
              for other_start, other_end in zip(second[:-1], second[1:])]
             for start, end in zip(first[:-1], first[1:])]
    assert inductor.segment_mutuals(first, second) == pytest.approx(np.array(pairs), rel=1e-9, abs=1e-24)


@pytest.mark.parametrize("entry", case("hand_cases.yaml")["cases"], ids=lambda entry: entry["name"])
def test_summation_against_hand_calculation(entry):
    found = inductor.polyline_mutual(entry["first"], entry["second"])
    assert found * 1e12 == pytest.approx(entry["mutual_ph"], rel=case("hand_cases.yaml")["tolerance"]), \
        f"summation {found * 1e12:.4f} pH"


def test_side_by_side_figures():
    data = case("side_by_side.yaml")
    size = spiral(data)
    assert inductor.evaluate(*size)["dout"] == pytest.approx(data["outer_um"], abs=1e-9)

    found = []
    for entry in data["gaps"]:
        offset = (data["outer_um"] + entry["gap_um"], 0.0)
        left = inductor.coupling(size, size, None, offset)
        right = inductor.coupling(size, size, offset, None)
        assert right.mutual == pytest.approx(left.mutual, rel=1e-9)

        # neighbours of the same winding side by side carry opposite flux through each other
        assert left.mutual < 0
        assert -left.coupling == pytest.approx(entry["coupling"], rel=data["tolerance"]), \
            f"gap {entry['gap_um']} um: k = {left.coupling:.4f}"
        found.append(-left.coupling)
    assert found == sorted(found, reverse=True) and len(set(found)) == len(found), found


def test_mutual_is_symmetric():
    first, second = (8.0, 2.1, 143.56, 3), (5.0, 2.1, 90.0, 5)
    here, there = inductor.Placement(0, 0, 0, False), inductor.Placement(230, 40, 90, True)
    forward = inductor.mutual_inductance(first, second, here, there)
    backward = inductor.mutual_inductance(second, first, there, here)
    assert abs(forward) > 1e-12
    assert backward == pytest.approx(forward, rel=1e-9)


def test_half_turn_of_both_spirals_keeps_the_mutual():
    first, second = (8.0, 2.1, 143.56, 3), (5.0, 2.1, 90.0, 5)
    here, there = inductor.Placement(10, -20, 90, False), inductor.Placement(240, 60, 0, True)
    turned = [inductor.Placement(-place.x, -place.y, place.rotation + 180, place.mirror) for place in (here, there)]
    assert inductor.mutual_inductance(first, second, *turned) == \
        pytest.approx(inductor.mutual_inductance(first, second, here, there), rel=1e-9)


def test_mirrored_neighbour_reverses_the_sign():
    size = (8.0, 2.1, 143.56, 3)
    plain = inductor.mutual_inductance(size, size, None, (250, 0, 0, False))
    # r180 with the x-axis mirror flips the spiral about its own vertical axis, so its LA to LB winding reverses
    flipped = inductor.mutual_inductance(size, size, None, (250, 0, 180, True))
    assert plain < 0
    assert flipped == pytest.approx(-plain, rel=1e-9)


@pytest.mark.parametrize("order", ["first", "second"])
def test_touching_spirals_are_refused(order):
    size = (8.0, 2.1, 143.56, 3)

    def pair(offset):
        return (None, (offset, 0)) if order == "first" else ((offset, 0), None)

    inductor.mutual_inductance(size, size, *pair(200.01))
    with pytest.raises(inductor.InductorError, match="the spirals touch or overlap"):
        inductor.mutual_inductance(size, size, *pair(200.0))


def test_five_turn_pair_takes_under_a_second():
    started = time.perf_counter()
    inductor.mutual_inductance((5.0, 2.1, 90.0, 5), (8.0, 2.1, 130.0, 5), None, (300, 0))
    assert time.perf_counter() - started < 1.0


@pytest.mark.parametrize("entry", case("refused_inputs.yaml")["refused"],
                         ids=lambda entry: f"{entry['argument']}={entry['value']!r}")
def test_refused_input_names_the_argument(entry):
    arguments = dict(case("refused_inputs.yaml")["base"], **{entry["argument"]: entry["value"]})
    with pytest.raises(inductor.InductorError) as error:
        inductor.coupling(**arguments)
    assert entry["message"] in str(error.value)


def test_placement_matches_klayout(tmp_path):
    data = case("placements.yaml")
    size = spiral(data)
    lines = [inductor.placed_centre_line(*size, inductor.Placement(*place)) for place in data["placements"]]
    samples = [[list(start + (end - start) * fraction) for start, end in zip(line[:-1], line[1:])
                for fraction in (0.1, 0.5, 0.9)] for line in lines]

    script = tmp_path / "place.py"
    script.write_text(DRAW)
    measured = tmp_path / "measured.json"
    task = {"spiral": data["spiral"], "placements": data["placements"], "samples": samples}
    result = klayout(script, {"CARTIS_PLACED": json.dumps(task), "CARTIS_MEASURED": str(measured)})
    assert result.returncode == 0 and measured.is_file(), result.stdout + result.stderr

    for place, line, drawn in zip(data["placements"], lines, json.loads(measured.read_text())):
        assert drawn["outside"] == 0, f"{place}: {drawn['outside']} centre-line samples off the drawn metal"
        for name, end, inward in (("LA", line[0], line[1]), ("LB", line[-1], line[-2])):
            expected = end + (inward - end) / np.linalg.norm(inward - end) * data["label_um"]
            assert math.dist(drawn["labels"][name], expected) <= data["tolerance_um"], \
                f"{place}: {name} label at {drawn['labels'][name]}, centre line gives {list(expected)}"
