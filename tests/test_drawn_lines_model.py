import math

import pytest

from cartis.analysis import matrix
from cartis.analysis.common import AnalysisError
from cartis.analysis.network import GROUND, Branch, Pi, Shunt


def line_table(capacitance=(), coupling=(), leads=()):
    return (("output", tuple(capacitance), tuple(coupling), tuple(leads)),)


def spiral(name="output.spiral1", a="out_2", b="out_1"):
    return Pi(name, (a, b), r=1.0, l=1e-9, ca=50e-15, cb=50e-15)


def test_lead_goes_in_series_with_its_element():
    found = matrix.drawn([spiral()], line_table(leads=[("output.spiral1", (("out_2", 115e-12),))]), "vdd")
    moved = next(part for part in found if part.name == "output.spiral1")
    assert moved.nodes == ("out_2~output.spiral1", "out_1")
    lead = next(part for part in found if part.name == "output.spiral1.lead.out_2")
    assert lead.nodes == ("out_2", "out_2~output.spiral1") and lead.l == pytest.approx(115e-12)


def test_series_inductance_by_hand():
    # 1 nH spiral with 250 pH of leads to ground at 1 GHz: X = 2 pi f (1.25 nH) = 7.854 ohm
    parts = [Branch("output.choke", ("out_fwd", GROUND), l=1e-9)]
    found = matrix.drawn(parts, line_table(leads=[("output.choke", (("out_fwd", 250e-12),))]), "vdd")
    capacitance = matrix.node_capacitance(found, "out_fwd")
    reactance = -1 / (2 * math.pi * 1e9 * capacitance)
    assert reactance == pytest.approx(2 * math.pi * 1e9 * 1.25e-9, rel=1e-6)


def test_wiring_adds_its_capacitance_to_the_node():
    parts = [Shunt("output.pad0", ("out_2",), 100e-15)]
    found = matrix.drawn(parts, line_table(capacitance=[("out_2", 44e-15)]), "vdd")
    assert matrix.node_capacitance(found, "out_2") == pytest.approx(144e-15, rel=1e-6)


def test_coupling_joins_two_nodes_and_vdd_follows_the_supply():
    table = line_table(coupling=[("out_fwd", "rfout", 16.7e-15), ("vdd", "out_fwd", 1e-15)])
    found = matrix.drawn([spiral()], table, GROUND)
    across = next(part for part in found if part.name == "output.wiring.out_fwd.rfout")
    assert across.nodes == ("out_fwd", "rfout") and across.c == pytest.approx(16.7e-15)
    grounded = next(part for part in found if part.name.endswith("out_fwd"))
    assert isinstance(grounded, Shunt) and grounded.nodes == ("out_fwd",)


def test_lead_of_an_element_the_design_lacks_is_refused():
    with pytest.raises(AnalysisError, match="output.choke"):
        matrix.drawn([spiral()], line_table(leads=[("output.choke", (("out_fwd", 186e-12),))]), "vdd")


def test_lead_of_a_missing_pad_or_termination_part_is_left_out():
    table = (("output", (), (), (("output.pad0", (("out_2", 4e-12),)),)),
             ("gate", (), (), (("gate.r1", (("term_a", 17e-12),)),)))
    assert matrix.drawn([spiral()], table, "vdd") == [spiral()]


def test_element_names_match_whole_words():
    # output.spiral1 must not take the lead of output.spiral10's table entry, nor the other way round
    table = line_table(leads=[("output.spiral1", (("out_2", 10e-12),))])
    found = matrix.drawn([spiral(), spiral("output.spiral10", "a", "b")], table, "vdd")
    assert next(part for part in found if part.name == "output.spiral10").nodes == ("a", "b")
