import subprocess

import pytest

from cartis import crossings, spec

from conftest import ROOT, mixed_netlist

SPEC = ROOT / "specs" / "matrix_da.yaml"
CONFIG = ROOT / "signoff" / "crossings.toml"

# the crossings where S22 on the drawn output line came past -8 dB before the lines' parasitics joined the sizing
HELD = ("slow_hot", "slow_cold", "transistors_against_passives")


@pytest.fixture(scope="module")
def specification():
    return spec.load(SPEC)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The DA with every cell and line extracted, the lines with their lead inductance."""
    return mixed_netlist(tmp_path_factory.mktemp("lines"), lines=True)


def run_crossing(crossing, netlist, folder):
    """The rf bench at one crossing under signoff sim, read back as the make target reads it."""
    command = ["signoff", "sim", str(CONFIG), "rf", "--samples", "0", "--corner", crossing.name,
               "--at", f"temp={crossing.temperature:g}", "--at", f"vdd={crossing.vdd:g}",
               "-D", f"matrix_da_netlist={netlist}", "--out", str(folder)]
    # signoff sim exits 1 when a row misses on the schematic view, so the figures decide
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    return crossings.read_run(folder, crossing)


@pytest.mark.parametrize("name", HELD)
def test_s22_on_the_drawn_lines_at_the_crossing(name, specification, netlist, tmp_path):
    crossing = crossings.named(specification, name)
    found = run_crossing(crossing, netlist, tmp_path / name)
    bound = specification.limits["s22_max_db"]
    assert bound.met(found["s22_max_db"]), (f"{name}: S22 {found['s22_max_db']:.3f} dB against "
                                            f"{bound.text(unit='dB')}")
