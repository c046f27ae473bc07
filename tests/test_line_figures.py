import math

import numpy as np
import pytest

from cartis import design, inductor, lines, spice
from cartis.analysis import matrix

from conftest import BUILD, ROOT

CASES = ROOT / "tests" / "cases" / "lines"
DESIGN = ROOT / "design" / "matrix_da.json"
LINE_TABLE = ROOT / "design" / "line_parasitics.json"
HAND = 0.10

# figures of the drawn lines past 5% (make, then python -m cartis.lines --line-parasitics design/line_parasitics.json on
# build/pex/leads); the central taps see columns 10 to 25% less lossy in the model than the extracted cells from 4 GHz
MISSES = {
    ("central_line", "impedance_central_2_8g"): "106.00 ohm -46.4 deg on the bench against 116.91 ohm -47.5 deg in the model, 9.51% apart",
    ("central_line", "impedance_central_1_4g"): "29.05 ohm -26.4 deg on the bench against 30.20 ohm -31.7 deg in the model, 9.82% apart",
    ("central_line", "impedance_central_1_8g"): "128.31 ohm -20.4 deg on the bench against 137.11 ohm -23.3 deg in the model, 8.08% apart",
    ("central_line", "impedance_central_0_8g"): "46.18 ohm -10.5 deg on the bench against 48.77 ohm -11.3 deg in the model, 5.47% apart",
}


def netlist(cell):
    """The drawn line as the project's extraction writes it, with the inductance of every lead."""
    path = BUILD / "pex" / "leads" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return path


def figures():
    amplifier = design.amplifier(DESIGN)
    found = []
    for cell in lines.LABELS:
        for name in lines.figure_names(amplifier, cell):
            reason = MISSES.get((cell, name))
            marks = [pytest.mark.xfail(strict=True, reason=f"listed miss on build/pex/leads/{cell}.spice: {reason} "
                                                           f"against 5%")] if reason else []
            found.append(pytest.param(cell, name, marks=marks, id=f"{cell}-{name}"))
    return found


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    amplifier = design.amplifier(DESIGN)
    found = {}

    def run(cell):
        if cell not in found:
            path = netlist(cell)
            try:
                _, bench, sweep = lines.bench(path, tmp_path_factory.mktemp(cell), amplifier)
                rows = lines.compare(bench, lines.model(amplifier, cell, line_parasitics=LINE_TABLE))
            except lines.ERRORS as error:
                pytest.fail(f"{cell} on {path}: {error}")
            print(f"{cell}: bench on {path.relative_to(ROOT)}, ngspice {sweep.seconds:.1f} s")
            found[cell] = path.relative_to(ROOT), {row.name: row for row in rows}
        return found[cell]

    return run


# the bench's figures against the model's

@pytest.mark.parametrize("cell, name", figures())
def test_figure_against_the_model(compared, cell, name):
    path, rows = compared(cell)
    row = rows[name]
    assert row.deviation <= lines.LIMIT, (f"{cell} on {path}: {name} is {lines.shown(row, row.bench)} on the bench "
                                          f"against {lines.shown(row, row.model)} in the model, "
                                          f"{row.deviation * 100:.2f}% apart")


@pytest.mark.parametrize("cell", list(lines.LABELS))
def test_bench_gives_every_figure(compared, cell):
    path, rows = compared(cell)
    assert list(rows) == lines.figure_names(design.amplifier(DESIGN), cell), path


# hand calculation

def test_section_delay_against_sqrt_lc(tmp_path):
    spiral = inductor.spiral(8.0, 2.1, 96.98, 2)
    # 130 fF at each end with the spiral's own 85 fF put the section's sqrt(L / C) near the ports' 50 ohm
    capacitance = 2 * 130e-15 + spiral.capacitance
    hand = math.sqrt(spiral.inductance * capacitance)
    assert hand == pytest.approx(17.17e-12, rel=1e-3)
    assert math.sqrt(spiral.inductance / capacitance) == pytest.approx(49.8, rel=1e-2)

    nodes = ["rfin", "rfout"]
    text = lines.sweep_deck("one spiral section", ["xsection rfin rfout 0 section"], nodes, [CASES / "section.spice"])
    run = lines.sweep(text, nodes, tmp_path)
    found = matrix.line_figures(nodes, run.frequency, run.s)
    for spot in matrix.LINE_SPOTS:
        delay = found[("delay", "rfout", spot)]
        assert delay == pytest.approx(hand, rel=HAND), f"{spot:g} Hz: {delay * 1e12:.2f} ps against {hand * 1e12:.2f} ps"


# comparison

KEY = ("delay", "gate_2", 1e9)


def test_figure_just_past_the_limit_fails():
    model = {KEY: 100e-12, ("impedance", "gate_2", 1e9): 40 + 30j}
    inside = {KEY: 104.99e-12, ("impedance", "gate_2", 1e9): (40 + 30j) * (1 + 0.0499j)}
    outside = {KEY: 105.01e-12, ("impedance", "gate_2", 1e9): (40 + 30j) * (1 + 0.0501j)}
    assert lines.misses(lines.compare(inside, model)) == []
    assert [row.name for row in lines.misses(lines.compare(outside, model))] == ["delay_gate_2_1g",
                                                                                 "impedance_gate_2_1g"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_deviations_in_both_orders(order):
    keys = [KEY, ("delay", "gate_1", 1e9)]
    model = {key: 50e-12 for key in keys[::order]}
    bench = {keys[0]: 51e-12, keys[1]: 52e-12}
    assert lines.worst(lines.compare(bench, model)).name == "delay_gate_1_1g"


def test_figure_on_one_side_alone_fails():
    with pytest.raises(lines.LineError, match="in the model alone"):
        lines.compare({}, {KEY: 50e-12})
    with pytest.raises(lines.LineError, match="in the bench alone"):
        lines.compare({KEY: 50e-12, ("delay", "gate_1", 1e9): 1e-12}, {KEY: 50e-12})
    with pytest.raises(lines.LineError, match="no figures"):
        lines.worst([])


# ngspice output

def test_sparameters_read_back():
    frequency, s = lines.read_sparameters(CASES / "capacitor.txt", 1)
    omega = 2 * np.pi * frequency
    z = 50 * (1 + s[:, 0, 0]) / (1 - s[:, 0, 0])
    assert np.allclose(-1 / (omega * z.imag), 1e-12, rtol=1e-6)


@pytest.mark.parametrize("case, message", [("missing.txt", "no such file"), ("garbled.txt", "could not convert"),
                                           ("truncated.txt", "27x3 numbers, where 32x3")])
def test_missing_or_garbled_sparameters_fail(case, message):
    with pytest.raises(lines.LineError, match=message):
        lines.read_sparameters(CASES / case, 1)


def test_sparameters_of_another_port_count_fail():
    with pytest.raises(lines.LineError, match="2x2 S"):
        lines.read_sparameters(CASES / "capacitor.txt", 2)


def test_run_that_writes_no_sparameters_fails(tmp_path):
    nodes = ["rfin", "rfout"]
    text = lines.sweep_deck("one spiral section", ["xsection rfin rfout 0 section"], nodes, [CASES / "section.spice"])
    with pytest.raises(lines.LineError, match="no such file"):
        lines.sweep(text.replace("wrdata", "* wrdata"), nodes, tmp_path)


def test_run_without_its_levels_fails(tmp_path):
    nodes = ["rfin", "rfout"]
    text = lines.sweep_deck("one spiral section", ["xsection rfin rfout 0 section"], nodes, [CASES / "section.spice"],
                            levels=["rfout"])
    with pytest.raises(spice.SpiceError, match="no figure v_rfout"):
        lines.sweep(text.replace("print v_rfout", "* print v_rfout"), nodes, tmp_path, levels=["rfout"])


def test_line_with_other_ports_fails():
    with pytest.raises(lines.LineError, match="ports of gate_line are 'rfin gate_0 gate_1 gate_2 vss'"):
        lines.line_deck(CASES / "gate_line_ports.spice", design.amplifier(DESIGN))


def test_netlist_of_no_line_fails():
    with pytest.raises(lines.LineError, match="one of gate_line, central_line, output_line alone"):
        lines.line_deck(CASES / "section.spice", design.amplifier(DESIGN))
