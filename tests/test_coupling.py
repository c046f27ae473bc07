import dataclasses
import itertools
import sys

import pytest

from cartis import coupling, design

from conftest import BUILD, ROOT, netlist

DESIGN = ROOT / "design" / "matrix_da.json"
BOUNDS = ROOT / "design" / "coupling_bounds.toml"
LIBRARY = ROOT / "models" / "inductor2.lib"
GDS = BUILD / "gds"
CASES = ROOT / "tests" / "cases" / "coupling"


@pytest.fixture(scope="module")
def drawn():
    try:
        return coupling.all_pairs(DESIGN, GDS)
    except coupling.CouplingError as error:
        pytest.fail(f"{error}; run make first")


@pytest.fixture(scope="module")
def gate_spirals():
    try:
        return coupling.drawn_spirals(GDS / "gate_line.gds")
    except coupling.CouplingError as error:
        pytest.fail(f"{error}; run make first")


def bounds_file(tmp_path, pairs, bound_of):
    lines = []
    for pair in pairs:
        lines += ["[[pair]]", f'line = "{pair.line}"', f'first = "{pair.first}"', f'second = "{pair.second}"',
                  f"bound = {bound_of(pair)!r}", ""]
    path = tmp_path / "bounds.toml"
    path.write_text("\n".join(lines))
    return path


def pair(line, first, second, k):
    return coupling.Pair(line, first, second, k * 1e-9, k)


# the drawn lines against their bounds

def test_every_pair_is_under_its_bound(drawn):
    rows = coupling.held(drawn, coupling.read_bounds(BOUNDS), BOUNDS)
    missed = [f"{pair.line} {pair.first}-{pair.second}: |k| = {abs(pair.coupling):.5f} over {bound}"
              for pair, bound, ok in rows if not ok]
    assert not missed, "; ".join(missed)


def test_every_pair_of_every_line_is_computed(drawn):
    amplifier = design.amplifier(DESIGN)
    for line in coupling.LINES:
        names = [element.name for element, _ in coupling.spirals_of(amplifier, line)]
        found = {(pair.first, pair.second) for pair in drawn if pair.line == line}
        assert found == set(itertools.combinations(names, 2)), line


def test_gds_gives_the_floorplan_couplings_of_the_chain(drawn):
    # the chain spirals sit on the floorplan's centres, so both routes must give the same k
    amplifier = design.amplifier(DESIGN)
    floorplan = coupling.floorplan()
    centres = floorplan.spiral_x(amplifier)
    found = {pair.key: pair.coupling for pair in drawn}
    for line, (entry, _, prefix) in coupling.LINES.items():
        spirals = getattr(amplifier, entry).spirals
        placed = [(f"{prefix}_l{index}", part, centres[index]) for index, part in enumerate(spirals) if part]
        for first, second, result in floorplan.couplings(placed):
            assert found[(line, first, second)] == pytest.approx(result.coupling, rel=1e-9), (line, first, second)


def test_check_command_fails_on_a_drawn_k_just_past_its_bound(drawn, tmp_path, capsys):
    target = max(drawn, key=lambda pair: abs(pair.coupling))
    arguments = ["check", "--design", str(DESIGN), "--gds", str(GDS), "--bounds"]

    def bound(scale):
        return lambda pair: abs(pair.coupling) * (scale if pair == target else 2)

    assert coupling.main([*arguments, str(bounds_file(tmp_path, drawn, bound(0.999)))]) == 1
    missed = [line for line in capsys.readouterr().out.splitlines() if line.endswith("MISSED")]
    assert len(missed) == 1 and f"{target.first} and {target.second}:" in missed[0]
    assert coupling.main([*arguments, str(bounds_file(tmp_path, drawn, bound(1.001)))]) == 0


# bounds

def test_k_just_past_its_bound_fails_in_either_sign():
    bounds = {("gate_line", "a", "b"): 0.01, ("gate_line", "a", "c"): 0.01}
    for sign in (1, -1):
        pairs = [pair("gate_line", "a", "b", sign * 0.01001), pair("gate_line", "a", "c", sign * 0.00999)]
        assert [ok for _, _, ok in coupling.held(pairs, bounds)] == [False, True]
        assert [ok for _, _, ok in coupling.held(pairs[::-1], bounds)] == [True, False]


def test_bound_written_either_way_round_is_found():
    rows = coupling.held([pair("gate_line", "a", "b", -0.005)], {("gate_line", "b", "a"): 0.01})
    assert rows[0][1:] == (0.01, True)


def test_missing_pair_fails(drawn, tmp_path):
    path = bounds_file(tmp_path, drawn[:-1], lambda pair: 0.5)
    left = drawn[-1]
    with pytest.raises(coupling.CouplingError, match=f"bounds no pair {left.first} and {left.second} of {left.line}"):
        coupling.held(drawn, coupling.read_bounds(path), path)


def test_bound_of_a_pair_that_is_not_drawn_fails(drawn, tmp_path):
    extra = pair("gate_line", "gate_l0", "gate_l9", 0.001)
    path = bounds_file(tmp_path, [*drawn, extra], lambda pair: 0.5)
    with pytest.raises(coupling.CouplingError, match="gate_l0 and gate_l9 of gate_line, which the drawn lines"):
        coupling.held(drawn, coupling.read_bounds(path), path)


@pytest.mark.parametrize("name, message", [
    ("garbled.toml", "not TOML"),
    ("no_pairs.toml", r"no \[\[pair\]\] entries"),
    ("word_bound.toml", "bound = 'small' is not a number between 0 and 1"),
    ("bound_one.toml", "bound = 1.0 is not a number between 0 and 1"),
    ("no_bound.toml", "pair 1 has no bound"),
    ("twice.toml", "gate_l1 and gate_l0 of gate_line are bounded twice"),
    ("unknown_line.toml", "line 'drain_line' is none of"),
    ("absent.toml", "no such bounds file"),
])
def test_bad_bounds_file_fails(name, message):
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.read_bounds(CASES / name)


def test_written_bounds_are_rounded_down(tmp_path):
    pairs = [pair("gate_line", "a", "b", -0.0039325), pair("gate_line", "a", "c", 3.23375e-05)]
    path = coupling.write_bounds(pairs, 4.742, tmp_path / "bounds.toml", "the command")
    bounds = coupling.read_bounds(path)
    assert bounds == {("gate_line", "a", "b"): 0.018, ("gate_line", "a", "c"): 0.00015}
    assert "# the command" in path.read_text()


# the study's scale

def test_study_scale_takes_the_worst_corner_in_either_order():
    drops = {0.0: {"tt": 0.0, "ss": 0.0}, 1.0: {"tt": 0.1, "ss": 0.05}, 3.0: {"tt": 0.3, "ss": 0.1}}
    assert coupling.study_scale(drops, 0.2) == pytest.approx(2.0)
    swapped = {scale: {"tt": drop["ss"], "ss": drop["tt"]} for scale, drop in drops.items()}
    assert coupling.study_scale(swapped, 0.2) == pytest.approx(2.0)


def test_study_scale_is_not_extrapolated():
    with pytest.raises(coupling.CouplingError, match="no scale run drops S21 by 0.2 dB"):
        coupling.study_scale({0.0: {"tt": 0.0}, 10.0: {"tt": 0.199}}, 0.2)


def test_drops_count_a_change_either_way_and_need_every_corner():
    found = coupling.drops({"0x": {"tt": 13.0, "ss": 12.0}, "1x": {"tt": 12.9, "ss": 12.1}, "bounds": {"tt": 1.0}})
    assert found[1.0] == pytest.approx({"tt": 0.1, "ss": 0.1})
    assert set(found) == {0.0, 1.0}
    with pytest.raises(coupling.CouplingError, match="case 1x has no run at ss"):
        coupling.drops({"0x": {"tt": 13.0, "ss": 12.0}, "1x": {"tt": 12.9}})


def test_study_without_the_run_without_k_fails(tmp_path):
    path = tmp_path / "results.json"
    path.write_text('{"1x": {"tt": 13.0}}')
    with pytest.raises(coupling.CouplingError, match="no run without K"):
        coupling.read_study(path)
    path.write_text('{"0x": ')
    with pytest.raises(coupling.CouplingError, match="no study results"):
        coupling.read_study(path)


@pytest.mark.parametrize("name, message", [
    ("missing_inductor.txt", "a K names an inductor that the netlist does not hold"),
    ("no_figure.txt", "no s21_min_db in the run log"),
    ("absent.log", "no run log"),
])
def test_bad_run_log_fails(name, message):
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.study_figure(CASES / name)


# K elements

def test_every_spiral_gets_its_flattened_inductor_name(drawn):
    names = coupling.inductor_names(netlist("matrix_da").read_text(), LIBRARY.read_text(), "matrix_da")
    assert names[("gate_line", "term_l1")] == "l.xdut.xgate_line.xterm_l1.l1"
    assert names[("output_line", "choke")] == "l.xdut.xoutput_line.xchoke.l1"
    lines = coupling.k_lines(drawn, names)
    assert len(lines) == len(drawn)
    assert lines[0].split()[:3] == ["k_gate_l0_gate_l1", "l.xdut.xgate_line.xgate_l0.l1",
                                    "l.xdut.xgate_line.xgate_l1.l1"]


def test_scaled_k_keeps_the_drawn_sign():
    names = {("output_line", "out_l3"): "l.a", ("output_line", "choke"): "l.b"}
    line = coupling.k_lines([pair("output_line", "out_l3", "choke", -0.0066)], names,
                            {("output_line", "out_l3", "choke"): 0.02})[0]
    assert line == "k_out_l3_choke l.a l.b -0.02"


def test_k_of_one_or_more_fails():
    names = {("gate_line", "a"): "l.a", ("gate_line", "b"): "l.b"}
    with pytest.raises(coupling.CouplingError, match="k = -1 is not under 1"):
        coupling.k_lines([pair("gate_line", "a", "b", -0.5)], names, {("gate_line", "a", "b"): 1.0})


def test_inductor2_with_two_inductors_fails():
    with pytest.raises(coupling.CouplingError, match="holds 2 inductors"):
        coupling.inductor_names(netlist("matrix_da").read_text(), (CASES / "two_coils.lib").read_text(), "matrix_da")


def test_spiral_missing_from_the_netlist_fails():
    with pytest.raises(coupling.CouplingError, match="the netlist holds no gate_l9 in gate_line"):
        coupling.k_lines([pair("gate_line", "gate_l0", "gate_l9", 0.001)], {("gate_line", "gate_l0"): "l.a"})


# naming the drawn spirals

def moved(spirals, index, **change):
    return [dataclasses.replace(spiral, **change) if number == index else spiral
            for number, spiral in enumerate(spirals)]


def by_x(spirals):
    return sorted(range(len(spirals)), key=lambda index: spirals[index].x)


def test_gate_line_spirals_are_named_in_order(gate_spirals):
    found = coupling.named(design.amplifier(DESIGN), "gate_line", gate_spirals, "gate_line.gds")
    assert sorted(found, key=lambda name: found[name].x) == ["gate_l0", "gate_l1", "gate_l2", "gate_l3", "term_l1"]


@pytest.mark.parametrize("change, message", [
    (lambda spirals: moved(spirals, by_x(spirals)[1], x=spirals[by_x(spirals)[1]].x + 1.0),
     "0 spirals drawn at x = .* where the floorplan places gate_l1"),
    (lambda spirals: moved(spirals, by_x(spirals)[2], d=150.0), "gate_l2 is drawn as .*d 150 um"),
    (lambda spirals: [spirals[index] for index in by_x(spirals)[:-1]], "0 drawn spirals of term_l1's size"),
    (lambda spirals: [*spirals, dataclasses.replace(spirals[0], x=2000.0)], "at x = 2000.000 um .* is no spiral"),
])
def test_drawn_spiral_that_does_not_fit_the_schematic_fails(gate_spirals, change, message):
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.named(design.amplifier(DESIGN), "gate_line", change(list(gate_spirals)), "gate_line.gds")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(coupling.CouplingError, match="no such GDS"):
        coupling.drawn_spirals(tmp_path / "gate_line.gds")


def test_no_python_with_klayout_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "klayout", None)
    monkeypatch.setitem(sys.modules, "klayout.db", None)
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(coupling.CouplingError, match="PYTHON_EXE is not set"):
        coupling.drawn_spirals(GDS / "gate_line.gds")
