import cmath
import math

import pytest
import skrf

from cartis import design, gmid, passives, spice
from cartis.analysis import gain_cell, matrix
from cartis.views import deck

from conftest import BUILD, ROOT
from test_columns import extracted as extracted_columns, generator

DESIGN = ROOT / "design" / "matrix_da.json"
TABLES = BUILD / "gmid"
EXTRACTED = BUILD / "extracted"
INDEX = 0
FREQUENCY = 2e9
CORNER, TEMPERATURE, VDD = "tt", 27.0, 1.2
LIMIT = 0.10


def deviation(tool, bench):
    """|tool - bench| / |bench| of two complex gmT, so that magnitude and phase count together."""
    for name, value in (("tool", tool), ("bench", bench)):
        if not isinstance(value, (int, float, complex)) or not cmath.isfinite(value):
            raise ValueError(f"gmT of the {name} is {value!r}, not a finite number")
    if bench == 0:
        raise ValueError("gmT of the bench is 0, so no deviation can be taken")
    return abs(tool - bench) / abs(bench)


def within(tool, bench, limit=LIMIT):
    return deviation(tool, bench) <= limit


def extracted(amplifier, folder=EXTRACTED, index=INDEX):
    """The extracted cell, after the six column cells are held to the design's widths."""
    paths = extracted_columns(amplifier, folder)
    return next(path for path in paths if path.stem == f"cascaded_cell_{index}")


def tool_gmt(amplifier, index=INDEX, frequency=FREQUENCY, tables=TABLES):
    """gmT from the gain_cell module with the column's devices at the matrix model's operating point.

    The parts' capacitances to ground are those the matrix model puts on the same nodes: cdd of M1 and
    the first end of RL on M1's drain, cgg of M2 and the first end of RB on M2's gate."""
    table = gmid.load(tables, "nmos", CORNER, TEMPERATURE)
    point = matrix.operating_point(amplifier, table, TEMPERATURE, VDD)
    cell = amplifier.column("cascaded_cell", index)
    m1 = point.devices[f"cascaded_cell_{index}.m1"].small_signal
    m2 = point.devices[f"cascaded_cell_{index}.m2"].small_signal
    load = passives.rppd(cell["rl"].size["w"], cell["rl"].size["l"], temperature=TEMPERATURE)
    feed = passives.rhigh(cell["rb"].size["w"], cell["rb"].size["l"], temperature=TEMPERATURE)
    coupling = passives.cap_cmim(cell["cc"].size["w"], cell["cc"].size["l"], temperature=TEMPERATURE)
    result = gain_cell.transconductance({
        "gm1": m1["gm"], "gds1": m1["gds"], "gm2": m2["gm"], "rl": load.resistance, "l_load": 0.0,
        "c_drain": m1["cdd"] + load.end_capacitance[0], "cgd1": m1["cdg"],
        "c_gate2": m2["cgg"] + feed.end_capacitance[0], "cgd2": m2["cdg"],
        "cc": coupling.capacitance, "rb": feed.resistance, "frequency": [frequency]})
    return result.gmt[0]


def bench_deck(amplifier, netlist, index=INDEX, frequency=FREQUENCY):
    """The column's tier-1 cell biased as benches/columns.sp biases it, with gmT read at one frequency."""
    central, _ = generator().drops(amplifier)
    cell = amplifier.column("cascaded_cell", index)
    lines = [
        "vdd vdd 0 {vdd}",
        *deck.replica("g1", "vg1", deck.shared_m1(amplifier), "vdd"),
        *deck.replica("b2", "vb2", cell["m2"], "vdd"),
        "eg gdc 0 vg1 0 1",
        "vg g gdc dc 0 ac 1",
        "vrl vdd rl dc 0",
        f"vc vdd c dc {central[index]:.6g}",
        f"xcell g c vb2 rl 0 cascaded_cell_{index}",
        ".control",
        "set numdgt = 7",
        "op",
        "let id_m1_ma = i(vrl) * 1e3",
        "let id_m2_ma = i(vc) * 1e3",
        "print id_m1_ma id_m2_ma",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let gmt = -i(vc)",
        "let gmt_real = real(gmt)",
        "let gmt_imag = imag(gmt)",
        "print gmt_real gmt_imag",
        ".endc",
        ".end",
    ]
    return spice.header(CORNER, vdd=VDD, includes=[netlist], temperature=TEMPERATURE) + "\n".join(lines) + "\n"


def bench_gmt(amplifier, netlist, folder, index=INDEX):
    found = spice.run(bench_deck(amplifier, netlist, index), folder, name="gmt")
    found = spice.require(found, ["id_m1_ma", "id_m2_ma", "gmt_real", "gmt_imag"], f"{netlist.name} at 2 GHz")
    return complex(found["gmt_real"], found["gmt_imag"]), found


def describe(value):
    return f"{abs(value) * 1e3:.3f} mS at {math.degrees(cmath.phase(value)):.2f} deg"


# the tool against the extracted cell

# The schematic-level gmT leaves out the extracted wiring at M1's drain and M2's gate, which lags the extracted
# cell by about 7 degrees at 2 GHz. The matrix model carries it through design/parasitics.json; the gain_cell
# module does not.
@pytest.mark.xfail(strict=True, reason="listed miss: the tool gives 54.5 mS at -21.5 deg against 51.7 mS at "
                   "-28.9 deg of the extracted cascaded_cell_0, a complex deviation of about 14%")
def test_tool_gmt_within_10_percent_of_the_extracted_cell(tmp_path):
    amplifier = design.amplifier(DESIGN)
    netlist = extracted(amplifier)
    tool = tool_gmt(amplifier)
    bench, found = bench_gmt(amplifier, netlist, tmp_path / "gmt")
    print(f"tool {describe(tool)}, extracted {describe(bench)}, magnitude ratio {abs(tool) / abs(bench):.4f}, "
          f"deviation {deviation(tool, bench):.4f}; M1 {found['id_m1_ma']:.4f} mA, M2 {found['id_m2_ma']:.4f} mA")
    assert within(tool, bench), f"tool {describe(tool)} against {describe(bench)} of the extracted cell"


def test_tool_gmt_agrees_with_the_matrix_model():
    # the model's two-port of the cell adds the gate resistances and CC's series resistance
    amplifier = design.amplifier(DESIGN)
    table = gmid.load(TABLES, "nmos", CORNER, TEMPERATURE)
    point = matrix.operating_point(amplifier, table, TEMPERATURE, VDD)
    cell = matrix.cascaded_cell(amplifier, INDEX, "in", "out", matrix.GROUND, point, TEMPERATURE)
    single = skrf.Frequency(FREQUENCY, FREQUENCY, 1, "Hz")
    model = -matrix.column_transconductance(cell, "in", "out", single)[0]
    tool = tool_gmt(amplifier)
    assert abs(tool) == pytest.approx(abs(model), rel=0.01)
    assert math.degrees(cmath.phase(tool / model)) == pytest.approx(0.0, abs=1.0)


# the comparison

REFERENCE = complex(12e-3, -5e-3)


@pytest.mark.parametrize("factor", [1.0999, 0.9001, cmath.exp(0.0999j), cmath.exp(-0.0999j)])
def test_inside_the_limit_is_taken(factor):
    assert within(REFERENCE * factor, REFERENCE)


@pytest.mark.parametrize("factor", [1.1001, 0.8999, cmath.exp(0.1001j), cmath.exp(-0.1001j)])
def test_just_past_the_limit_is_refused(factor):
    assert not within(REFERENCE * factor, REFERENCE)


def test_deviation_is_taken_against_the_bench():
    # 1.1 of the bench is 10% off it, but the bench is 9.1% off 1.1 of itself
    assert deviation(1.1 * REFERENCE, REFERENCE) == pytest.approx(0.1)
    assert deviation(REFERENCE, 1.1 * REFERENCE) == pytest.approx(0.1 / 1.1)


@pytest.mark.parametrize("tool, bench, message", [
    (REFERENCE, 0j, "gmT of the bench is 0"),
    (complex(math.nan, 0), REFERENCE, "gmT of the tool is"),
    (REFERENCE, complex(math.inf, 0), "gmT of the bench is"),
    ("12 mS", REFERENCE, "gmT of the tool is '12 mS'"),
    (REFERENCE, None, "gmT of the bench is None"),
])
def test_garbled_values_are_refused(tool, bench, message):
    with pytest.raises(ValueError, match=message):
        within(tool, bench)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="cascaded_cell_0.spice is missing; run make first"):
        extracted(design.amplifier(DESIGN), tmp_path)


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cascaded_cell_0.spice"
    netlist.write_text("* no subcircuit here\n")
    with pytest.raises(spice.SpiceError, match="ngspice failed on"):
        bench_gmt(design.amplifier(DESIGN), netlist, tmp_path / "gmt")
