import copy
import tomllib

import pytest
import yaml

from cartis import spec
from cartis.spec import SpecError

from conftest import ROOT

SPEC = ROOT / "specs" / "matrix_da.yaml"
LOCKED = ROOT / "signoff" / "matrix_da.limits.toml"
# rows of the locked file by figure, and the two current rows by name
NAMES = {"rf.s21_min_db": "s21_min_db", "rf.s11_max_db": "s11_max_db", "rf.s22_max_db": "s22_max_db",
         "rf.nf_avg_db": "nf_avg_db", "rf.k_min": "k_min", "rf.delta_max": "delta_max",
         "idd_typical": "idd_typical_ma", "idd_worst": "idd_worst_ma"}
UNITS = {"dB": 1.0, "mA": 1e-3, None: 1.0}


@pytest.fixture(scope="module")
def loaded():
    return spec.load(SPEC)


@pytest.fixture(scope="module")
def locked():
    with LOCKED.open("rb") as stream:
        return tomllib.load(stream)


def binding(locked):
    return [row for row in locked["spec"] if not row.get("stretch")]


def written(tmp_path, edit):
    data = yaml.safe_load(SPEC.read_text())
    edit(data)
    path = tmp_path / "edited.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def setter(key, value):
    def edit(data):
        *parents, last = key.split(".")
        for part in parents:
            data = data[part]
        data[last] = copy.deepcopy(value)
    return edit


def remover(key):
    def edit(data):
        *parents, last = key.split(".")
        for part in parents:
            data = data[part]
        del data[last]
    return edit


# the committed file

def test_committed_file_loads(loaded):
    assert (loaded.block, loaded.kit) == ("matrix_da", "ihp-sg13g2")
    assert (loaded.columns, loaded.tiers, loaded.s) == (3, 2, 3.0)
    assert loaded.band == (1e9, 8e9)
    assert loaded.z0 == 50.0
    assert (loaded.vdd, loaded.vdd_low, loaded.vdd_high) == (1.2, 1.08, 1.32)
    assert loaded.supply_inductance == pytest.approx(1e-9, rel=1e-12)
    assert loaded.limits["idd_worst_ma"].maximum == pytest.approx(0.035, rel=1e-12)
    assert loaded.targets["area_mm2"].maximum == pytest.approx(1e-6, rel=1e-12)
    assert loaded.targets["s21_min_db"].minimum == 10.5
    assert loaded.limits["idd_typical_ma"].at == spec.Corner("tt", 27.0, 1.2)


def test_corners(loaded):
    found = spec.corners(loaded)
    assert len(found) == len(set(found)) == 45
    assert {corner.process for corner in found} == {"tt", "ss", "ff", "sf", "fs"}
    assert {corner.temperature for corner in found} == {-40.0, 27.0, 85.0}
    assert {corner.vdd for corner in found} == {1.08, 1.2, 1.32}
    hot = spec.hot_corners(loaded)
    assert len(hot) == len(set(hot)) == 15
    assert {corner.temperature for corner in hot} == {125.0}


def test_limits_equal_the_locked_file(loaded, locked):
    seen = set()
    for row in binding(locked):
        name = NAMES.get(row["name"], NAMES.get(row["figure"]))
        seen.add(name)
        bound = loaded.limits[name]
        scale = UNITS[row.get("unit")]
        if "min" in row:
            assert (bound.minimum, bound.maximum) == (pytest.approx(row["min"] * scale, rel=1e-12), None), name
        else:
            assert (bound.minimum, bound.maximum) == (None, pytest.approx(row["max"] * scale, rel=1e-12)), name
        # the locked file writes the strict K > 1 and |delta| < 1 as bounds of 1.0
        assert bound.strict == (name in ("k_min", "delta_max")), name
    assert seen == set(loaded.limits)

    hot = next(row for row in locked["spec"] if row["name"] == "s21_hot")
    assert hot["min"] == loaded.limits["s21_min_db"].minimum


def test_corner_lists_equal_the_locked_file(loaded, locked):
    assert [corner["process"] for corner in locked["corner"]] == list(loaded.processes)
    for row in binding(locked):
        if "at" in row:
            assert row["at"]["temp"] == list(loaded.temperatures), row["name"]
            assert row["at"]["vdd"] == list(loaded.supplies), row["name"]
    typical = next(row for row in locked["spec"] if row["name"] == "idd_typical")
    at = loaded.limits["idd_typical_ma"].at
    assert typical["corners"] == [at.process]
    corner = next(corner for corner in locked["corner"] if corner["name"] == at.process)
    assert (corner["temp"], corner["vdd"]) == (at.temperature, at.vdd)
    hot = next(row for row in locked["spec"] if row["name"] == "s21_hot")
    assert hot["at"]["temp"] == [loaded.hot_temperature]
    assert hot["at"]["vdd"] == list(loaded.supplies)


# units

@pytest.mark.parametrize("key, value, attribute, expected", [
    ("band.high", "8000 MHz", "band", (1e9, 8e9)),
    ("z0", "0.05 kohm", "z0", 50.0),
    ("supply.inductance", "1000 pH", "supply_inductance", 1e-9),
    ("corners.hot", "125C", "hot_temperature", 125.0),
])
def test_units_are_read(tmp_path, key, value, attribute, expected):
    found = getattr(spec.load(written(tmp_path, setter(key, value))), attribute)
    assert found == pytest.approx(expected, rel=1e-12)


def test_decibels_may_be_bare_numbers(tmp_path):
    found = spec.load(written(tmp_path, setter("limits.s21_min_db", {"min": 7})))
    assert found.limits["s21_min_db"].minimum == 7.0


# refusals

@pytest.mark.parametrize("edit, key, value", [
    (remover("supply.inductance"), "supply.inductance", "missing"),
    (remover("limits.k_min"), "limits.k_min", "missing"),
    (remover("targets.area_mm2"), "targets.area_mm2", "missing"),
    (setter("band.low", "1 GHzz"), "band.low", "1 GHzz"),
    (setter("supply.inductance", "-1 nH"), "supply.inductance", "-1 nH"),
    (setter("z0", "0 ohm"), "z0", "0 ohm"),
    (setter("shape.columns", 4), "shape.columns", "4"),
    (setter("corners.processes", ["tt", "nokit"]), "corners.processes", "nokit"),
    (setter("kit", "nokit"), "kit", "nokit"),
    (setter("supply.nominal", 1.2), "supply.nominal", "1.2"),
    (setter("corners.temperatures", ["-40 mC", "27 C"]), "corners.temperatures", "-40 mC"),
    (setter("limits.k_min", {"min": "1.0"}), "limits.k_min.min", "1.0"),
    (setter("limits.idd_worst_ma", {"max": "35 mV"}), "limits.idd_worst_ma.max", "35 mV"),
    (setter("limits.s21_min_db", {"max": "7 dB"}), "limits.s21_min_db.max", "not a key"),
    (setter("limits.s21_min_db", {"strict": False}), "limits.s21_min_db.min", "missing"),
    (setter("limits.k_min", {"min": 1.0, "strict": "yes please"}), "limits.k_min.strict", "yes please"),
    (setter("supply.extra", "1 V"), "supply.extra", "not a key"),
])
def test_refused_entry_names_file_key_and_value(tmp_path, edit, key, value):
    with pytest.raises(SpecError) as refused:
        spec.load(written(tmp_path, edit))
    message = str(refused.value)
    assert "edited.yaml" in message and key in message and value in message, message


def test_missing_or_garbled_file_is_named(tmp_path):
    with pytest.raises(SpecError, match="absent.yaml: no such specification file"):
        spec.load(tmp_path / "absent.yaml")
    path = tmp_path / "garbled.yaml"
    path.write_text("block: [matrix_da\n")
    with pytest.raises(SpecError, match="garbled.yaml: not YAML"):
        spec.load(path)


# range edges: the first value loads, the second is just past the edge

@pytest.mark.parametrize("key, inside, outside", [
    ("band.high", "1.001 GHz", "1 GHz"),
    ("z0", "1 mohm", "0 ohm"),
    ("supply.inductance", "1 pH", "0 nH"),
    ("supply.low", "1.08 V", "1.2 V"),
    ("supply.high", "1.32 V", "1.2 V"),
    ("corners.temperatures", ["-40 C", "27 C", "85 C"], ["-41 C", "27 C", "85 C"]),
    ("corners.temperatures", ["-40 C", "27 C", "85 C"], ["-40 C", "27 C", "126 C"]),
    ("corners.supplies", ["1.08 V", "1.2 V", "1.32 V"], ["1.07 V", "1.2 V", "1.32 V"]),
    ("corners.supplies", ["1.08 V", "1.2 V", "1.32 V"], ["1.08 V", "1.2 V", "1.33 V"]),
    ("corners.supplies", ["1.08 V", "1.2 V"], ["1.08 V", "1.2 V", "1.2 V"]),
    ("corners.hot", "86 C", "85 C"),
    ("corners.hot", "125 C", "126 C"),
    ("shape.columns", 3, 2),
    ("shape.tiers", 2, 3),
    ("shape.s", 3, 4),
    ("shape.s", 3.0, 2.9),
    ("limits.idd_worst_ma", {"max": "1 uA"}, {"max": "0 mA"}),
    ("targets.area_mm2", {"max": "1 um2"}, {"max": "0 mm2"}),
    ("limits.idd_typical_ma", {"max": "25 mA", "at": {"process": "tt", "temperature": "85 C", "supply": "1.2 V"}},
     {"max": "25 mA", "at": {"process": "tt", "temperature": "86 C", "supply": "1.2 V"}}),
])
def test_value_just_past_a_range_edge_is_refused(tmp_path, key, inside, outside):
    spec.load(written(tmp_path, setter(key, inside)))
    with pytest.raises(SpecError) as refused:
        spec.load(written(tmp_path, setter(key, outside)))
    message = str(refused.value)
    assert "edited.yaml" in message and key in message, message
    if not isinstance(outside, (list, dict)):
        assert str(outside) in message, message


# bounds

@pytest.mark.parametrize("name, just_met, just_missed", [
    ("s21_min_db", 7.0, 6.999),
    ("s11_max_db", -10.0, -9.999),
    ("nf_avg_db", 8.0, 8.001),
    ("k_min", 1.0001, 1.0),
    ("delta_max", 0.9999, 1.0),
    ("idd_worst_ma", 0.035, 0.03501),
])
def test_bound_just_past_the_limit(loaded, name, just_met, just_missed):
    bound = loaded.limits[name]
    assert bound.met(just_met)
    assert not bound.met(just_missed)


# crossings with the passives' corners

def crossing_setter(index, key, value):
    def edit(data):
        data["crossings"][index][key] = copy.deepcopy(value)
    return edit


def crossing_remover(index, key):
    def edit(data):
        del data["crossings"][index][key]
    return edit


def test_committed_crossings(loaded):
    assert len(loaded.crossings) == 7
    assert [crossing.name for crossing in loaded.crossings if crossing.judged] == ["slow_cold", "slow_hot"]
    assert loaded.crossings[0] == spec.Crossing("slow_cold", "ss", "res_wcs", "cap_wcs", -40.0, 1.08, True)
    assert loaded.crossings[0].corner == spec.Corner("ss", -40.0, 1.08)
    assert loaded.crossing_targets["s21_min_db"] == spec.Bound("s21_min_db", 8.5, None)
    assert loaded.crossing_targets["nf_avg_db"] == spec.Bound("nf_avg_db", None, 7.5)


def test_crossings_are_optional(tmp_path):
    def edit(data):
        del data["crossings"]
        del data["crossing_targets"]
    found = spec.load(written(tmp_path, edit))
    assert (found.crossings, found.crossing_targets) == ((), {})


@pytest.mark.parametrize("edit, key, value", [
    (crossing_setter(1, "process", "nokit"), "crossings.slow_hot.process", "nokit"),
    (crossing_setter(1, "resistors", "nokit"), "crossings.slow_hot.resistors", "nokit"),
    (crossing_setter(1, "capacitors", "nokit"), "crossings.slow_hot.capacitors", "nokit"),
    (crossing_setter(1, "resistors", "cap_wcs"), "crossings.slow_hot.resistors", "cap_wcs"),
    (crossing_remover(1, "capacitors"), "crossings[1].capacitors", "missing"),
    (crossing_remover(1, "name"), "crossings[1].name", "missing"),
    (crossing_setter(1, "supply", "1.07 V"), "crossings.slow_hot.supply", "1.07 V"),
    (crossing_setter(1, "supply", "1.33 V"), "crossings.slow_hot.supply", "1.33 V"),
    (crossing_setter(1, "temperature", "85 degrees"), "crossings.slow_hot.temperature", "85 degrees"),
    (crossing_setter(1, "temperature", "126 C"), "crossings.slow_hot.temperature", "126 C"),
    (crossing_setter(1, "name", "slow_cold"), "crossings[1].name", "slow_cold"),
    (crossing_setter(1, "name", "Slow Hot"), "crossings[1].name", "Slow Hot"),
    (crossing_setter(1, "judged", "yes"), "crossings.slow_hot.judged", "yes"),
    (crossing_setter(1, "corner", "ss"), "crossings[1].corner", "not a key"),
    (setter("crossings", []), "crossings", "[]"),
    (setter("crossing_targets.s11_max_db", {"max": "-12 dB"}), "crossing_targets.s11_max_db", "not a key"),
    (remover("crossing_targets.nf_avg_db"), "crossing_targets.nf_avg_db", "missing"),
    (remover("crossing_targets"), "crossing_targets", "missing"),
    (remover("crossings"), "crossings", "missing"),
])
def test_refused_crossing_names_file_key_and_value(tmp_path, edit, key, value):
    with pytest.raises(SpecError) as refused:
        spec.load(written(tmp_path, edit))
    message = str(refused.value)
    assert "edited.yaml" in message and key in message and value in message, message


@pytest.mark.parametrize("key, inside, outside", [
    ("supply", "1.08 V", "1.079 V"),
    ("supply", "1.32 V", "1.321 V"),
    ("temperature", "-40 C", "-41 C"),
    ("temperature", "125 C", "126 C"),
])
def test_crossing_just_past_a_range_edge_is_refused(tmp_path, key, inside, outside):
    spec.load(written(tmp_path, crossing_setter(1, key, inside)))
    with pytest.raises(SpecError) as refused:
        spec.load(written(tmp_path, crossing_setter(1, key, outside)))
    message = str(refused.value)
    assert "edited.yaml" in message and f"crossings.slow_hot.{key}" in message and outside in message, message


@pytest.mark.parametrize("name, just_met, just_missed", [
    ("s21_min_db", 8.5, 8.49),
    ("nf_avg_db", 7.5, 7.51),
])
def test_crossing_target_just_past_the_bound(loaded, name, just_met, just_missed):
    bound = loaded.crossing_targets[name]
    assert bound.met(just_met)
    assert not bound.met(just_missed)
