import pytest

from cartis import spice

OP_DECK = """* one operating point
.lib cornerMOSlv.lib mos_tt
vd d 0 0.6
vg g 0 0.55
xm1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
.control
op
let id_ua = -i(vd) * 1e6
print id_ua
.endc
.end
"""


def test_operating_point_with_empty_home(empty_home, tmp_path):
    found = spice.run(OP_DECK, tmp_path / "run")
    assert (tmp_path / "run" / ".spiceinit").is_file()
    # 10 um at 0.55 V sits near 13 uA/um in moderate inversion
    assert 60 < found["id_ua"] < 300


def test_copied_spiceinit_ends_on_one_thread(tmp_path):
    folder = spice.prepare(tmp_path / "run")
    text = (folder / ".spiceinit").read_text()
    assert text.startswith(spice.spiceinit_source().read_text())
    assert text.splitlines()[-1] == "set num_threads=1"


def test_missing_model_fails(empty_home, tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.run(OP_DECK.replace("sg13_lv_nmos", "nokit_nmos"), tmp_path / "run")


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "KIT", "nokit")
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.run(OP_DECK, tmp_path / "run")


def test_unset_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.run(OP_DECK, tmp_path / "run")


def test_figures_reads_name_value_lines():
    text = "id_ua = 1.234560e+02\nnoise line\ngm_ms = -3.5\nbad = 1.2.3\ng_min  =  -2.4e-02 at=  2.2e+10\nf = 3 from= 1\n"
    assert spice.figures(text) == {"id_ua": 123.456, "gm_ms": -3.5, "g_min": -0.024}


def test_require_names_the_missing_figure():
    with pytest.raises(spice.SpiceError, match="gm_ms"):
        spice.require({"id_ua": 1.0}, ["id_ua", "gm_ms"], "deck")
    assert spice.require({"a": 1.0, "b": 2.0}, ["b"], "deck") == {"b": 2.0}


def test_garbled_output_gives_no_figure():
    with pytest.raises(spice.SpiceError, match="id_ua"):
        spice.require(spice.figures("id_ua = nan\nid_ua equals 3\n"), ["id_ua"], "deck")
