import os
import subprocess
from pathlib import Path

# one BLAS thread a test process, set before numpy loads
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


@pytest.fixture
def empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    return home


def netlist(cell):
    path = BUILD / "netlist" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return path


def mixed_netlist(folder, lines=False):
    """The DA's netlist with the extracted columns and bias cell, and with lines the three drawn lines with their
    leads (build/pex/leads), written afresh from build/netlist and build/extracted into folder."""
    from cartis import mixed

    path = Path(folder) / "matrix_da.spice"
    try:
        mixed.write(BUILD / "netlist" / "matrix_da.spice", BUILD / "extracted", path,
                    lines_folder=BUILD / "pex" / "leads" if lines else None)
    except mixed.MixedError as error:
        pytest.fail(f"{error}; run make first")
    return path


def klayout(script, env_extra, cwd=ROOT):
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    env.update(env_extra)
    return subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=cwd, env=env, capture_output=True, text=True)


def schematic_caps(cell):
    """cap_cmim instances of a committed line schematic, each unit of a split block counted."""
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    return sum(1 for line in text.splitlines() if line.startswith("C {sg13g2_pr/cap_cmim.sym}"))
