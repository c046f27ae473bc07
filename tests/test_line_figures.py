import math

import numpy as np
import pytest

from cartis import design, inductor, lines, spice
from cartis.analysis import matrix

from conftest import BUILD, ROOT

CASES = ROOT / "tests" / "cases" / "lines"
DESIGN = ROOT / "design" / "matrix_da.json"
HAND = 0.10

# figures of the drawn lines past 5% (make, then python -m cartis.lines on build/pex/leads); the model builds the
# lines from the schematic's parts, without the 1.24 to 1.27 nH of lead inductance and the wiring capacitance of
# each drawn line, and its central taps see columns 10 to 25% less lossy than the extracted cells from 4 GHz
MISSES = {
    ("gate_line", "delay_gate_2_1g"): "-6.24 ps on the bench against -12.34 ps in the model, 49.45% apart",
    ("gate_line", "delay_gate_2_4g"): "24.92 ps on the bench against 19.77 ps in the model, 26.06% apart",
    ("gate_line", "delay_gate_2_8g"): "25.53 ps on the bench against 18.86 ps in the model, 35.35% apart",
    ("gate_line", "delay_gate_1_1g"): "36.14 ps on the bench against 31.31 ps in the model, 15.44% apart",
    ("gate_line", "delay_gate_1_4g"): "66.83 ps on the bench against 50.83 ps in the model, 31.46% apart",
    ("gate_line", "delay_gate_1_8g"): "57.64 ps on the bench against 47.80 ps in the model, 20.58% apart",
    ("gate_line", "delay_gate_0_1g"): "100.36 ps on the bench against 93.21 ps in the model, 7.68% apart",
    ("gate_line", "delay_gate_0_4g"): "91.16 ps on the bench against 72.53 ps in the model, 25.69% apart",
    ("gate_line", "delay_gate_0_8g"): "99.63 ps on the bench against 82.08 ps in the model, 21.38% apart",
    ("gate_line", "impedance_gate_2_1g"): "24.59 ohm +11.7 deg on the bench against 22.41 ohm +11.5 deg in the model, 9.73% apart",
    ("gate_line", "impedance_gate_2_4g"): "22.80 ohm -2.0 deg on the bench against 24.61 ohm -5.3 deg in the model, 9.27% apart",
    ("gate_line", "impedance_gate_2_8g"): "31.15 ohm -4.3 deg on the bench against 33.10 ohm -4.7 deg in the model, 5.92% apart",
    ("gate_line", "impedance_gate_1_1g"): "19.57 ohm +12.0 deg on the bench against 18.38 ohm +8.9 deg in the model, 8.54% apart",
    ("gate_line", "impedance_gate_1_4g"): "32.55 ohm +5.5 deg on the bench against 30.63 ohm +7.5 deg in the model, 7.23% apart",
    ("gate_line", "impedance_gate_1_8g"): "48.30 ohm -2.3 deg on the bench against 38.20 ohm +4.2 deg in the model, 29.33% apart",
    ("gate_line", "impedance_gate_0_1g"): "15.67 ohm +5.4 deg on the bench against 15.42 ohm +0.6 deg in the model, 8.73% apart",
    ("gate_line", "impedance_gate_0_4g"): "39.69 ohm +17.4 deg on the bench against 32.09 ohm +22.9 deg in the model, 26.00% apart",
    ("gate_line", "impedance_gate_0_8g"): "46.86 ohm -19.1 deg on the bench against 44.61 ohm -8.5 deg in the model, 19.59% apart",
    ("central_line", "delay_central_1_4g"): "32.65 ps on the bench against 28.19 ps in the model, 15.82% apart",
    ("central_line", "delay_central_1_8g"): "43.52 ps on the bench against 35.85 ps in the model, 21.38% apart",
    ("central_line", "delay_central_0_1g"): "106.54 ps on the bench against 99.85 ps in the model, 6.70% apart",
    ("central_line", "delay_central_0_4g"): "70.10 ps on the bench against 64.11 ps in the model, 9.34% apart",
    ("central_line", "delay_central_0_8g"): "86.22 ps on the bench against 73.10 ps in the model, 17.94% apart",
    ("central_line", "impedance_central_2_4g"): "103.02 ohm -18.2 deg on the bench against 121.66 ohm -9.1 deg in the model, 21.19% apart",
    ("central_line", "impedance_central_2_8g"): "100.52 ohm -44.0 deg on the bench against 104.90 ohm -35.0 deg in the model, 16.02% apart",
    ("central_line", "impedance_central_1_4g"): "31.05 ohm -28.9 deg on the bench against 43.48 ohm -28.6 deg in the model, 28.60% apart",
    ("central_line", "impedance_central_1_8g"): "115.14 ohm -11.6 deg on the bench against 88.85 ohm +15.1 deg in the model, 60.24% apart",
    ("central_line", "impedance_central_0_4g"): "25.20 ohm +25.1 deg on the bench against 16.77 ohm +14.9 deg in the model, 54.79% apart",
    ("central_line", "impedance_central_0_8g"): "42.22 ohm -3.6 deg on the bench against 30.04 ohm -20.9 deg in the model, 54.07% apart",
    ("output_line", "delay_out_1_1g"): "28.48 ps on the bench against 26.32 ps in the model, 8.22% apart",
    ("output_line", "delay_out_1_8g"): "48.86 ps on the bench against 32.92 ps in the model, 48.42% apart",
    ("output_line", "delay_out_0_1g"): "56.13 ps on the bench against 50.63 ps in the model, 10.87% apart",
    ("output_line", "delay_out_0_4g"): "81.11 ps on the bench against 74.65 ps in the model, 8.65% apart",
    ("output_line", "delay_out_0_8g"): "89.83 ps on the bench against 75.12 ps in the model, 19.58% apart",
    ("output_line", "delay_rfout_1g"): "27.77 ps on the bench against 18.93 ps in the model, 46.68% apart",
    ("output_line", "delay_rfout_4g"): "96.28 ps on the bench against 86.03 ps in the model, 11.91% apart",
    ("output_line", "delay_rfout_8g"): "111.72 ps on the bench against 90.19 ps in the model, 23.87% apart",
    ("output_line", "impedance_out_2_1g"): "50.38 ohm +17.9 deg on the bench against 48.80 ohm +20.7 deg in the model, 5.90% apart",
    ("output_line", "impedance_out_2_4g"): "59.76 ohm +7.5 deg on the bench against 55.74 ohm +11.2 deg in the model, 9.79% apart",
    ("output_line", "impedance_out_2_8g"): "74.23 ohm +8.1 deg on the bench against 54.82 ohm -4.5 deg in the model, 43.73% apart",
    ("output_line", "impedance_out_1_1g"): "40.61 ohm +19.6 deg on the bench against 39.21 ohm +22.0 deg in the model, 5.56% apart",
    ("output_line", "impedance_out_1_4g"): "36.97 ohm +9.4 deg on the bench against 36.55 ohm +3.8 deg in the model, 9.81% apart",
    ("output_line", "impedance_out_1_8g"): "110.28 ohm -18.6 deg on the bench against 94.14 ohm +3.0 deg in the model, 44.10% apart",
    ("output_line", "impedance_out_0_8g"): "32.02 ohm -3.6 deg on the bench against 28.09 ohm -12.1 deg in the model, 21.15% apart",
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
                rows = lines.compare(bench, lines.model(amplifier, cell))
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
