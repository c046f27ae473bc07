import json
import os
import subprocess
from pathlib import Path

import pytest

from cartis import design
from cartis.cells import CELLS
from cartis.views import schematic

from conftest import ROOT


def xschem_netlist(sch, folder, home):
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    subprocess.run(["xschem", "--rcfile", str(rc), "-n", "-s", "-q", "-x", "--tcl", "set top_is_subckt 1; set undo_type memory",
                    "-o", str(folder), "-N", "cell.spice", str(sch)], env=env, capture_output=True, text=True)
    path = folder / "cell.spice"
    if not path.is_file():
        pytest.fail(f"xschem wrote no netlist for {sch}")
    return path.read_text()


def test_committed_schematics_match_the_design(tmp_path):
    written = schematic.write(ROOT / "design" / "matrix_da.json", tmp_path)
    assert {f"{cell}.sch" for cell in CELLS} <= set(written)
    for name in written:
        committed = (ROOT / "xschem" / name).read_text()
        built = (tmp_path / name).read_text().replace(str(ROOT / "design" / "matrix_da.json"), "design/matrix_da.json")
        assert committed == built, f"xschem/{name} is stale; run cartis views"


def test_netlist_carries_design_sizes(tmp_path):
    data = json.loads((ROOT / "design" / "matrix_da.json").read_text())
    data["cells"]["cs_cell"]["m3"] = {"w": 96.0, "l": 0.15, "ng": 32}
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    schematic.write(path, tmp_path / "sch")
    text = xschem_netlist(tmp_path / "sch" / "cs_cell.sch", tmp_path / "net", tmp_path / "home")
    assert ".subckt cs_cell in out vb vcas vss" in text
    assert "XM3 mid g3 vss vss sg13_lv_nmos w=96u l=0.15u ng=32 m=1" in text
    assert "XCB in g3 cap_cmim" in text


def test_missing_cell_entry_writes_nothing(tmp_path):
    data = json.loads((ROOT / "design" / "matrix_da.json").read_text())
    del data["cells"]["cs_cell"]
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    with pytest.raises(design.DesignError, match="cells.cs_cell"):
        schematic.write(path, tmp_path / "sch")
    assert not (tmp_path / "sch").exists()


def test_bad_size_writes_nothing(tmp_path):
    data = json.loads((ROOT / "design" / "matrix_da.json").read_text())
    data["cells"]["cascaded_cell"]["rl"]["w"] = 0
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    assert schematic.main([str(path), "--folder", str(tmp_path / "sch")]) == 1
    assert not (tmp_path / "sch").exists()
