import math
import shlex
import shutil

import numpy as np
import pytest

from cartis import cli, gmid, spice, sweep

from conftest import ROOT

FIXTURE = ROOT / "tests" / "cases" / "gmid"
BOLTZMANN = 1.380649e-23
L_UM, VDS, VGS = 0.13, 0.8, 0.6
AC_HZ = 100e6
RG_HZ = 10e9
NOISE_HZ = 1e9
# sign of each Y entry in C_ij = sign * Im(Y_ij) / omega, terminals in the order g, d, s
CAPACITANCES = {"cgg_w": (0, 0, 1), "cgd_w": (0, 1, -1), "cgs_w": (0, 2, -1),
                "cdg_w": (1, 0, -1), "cdd_w": (1, 1, 1), "cds_w": (1, 2, -1),
                "csg_w": (2, 0, -1), "csd_w": (2, 1, -1), "css_w": (2, 2, 1)}
TERMINALS = "gds"


def near(expected, rel):
    # pytest's default absolute tolerance of 1e-12 would pass any figure in F, S or A^2/Hz
    return pytest.approx(expected, rel=rel, abs=0)


def sweep_args(folder, device="nmos", step="0.05"):
    return ["--folder", str(folder), "--runs", str(folder / "runs"), "--devices", device,
            "--corners", "tt", "--temperatures", "27", "--vgs-step", step, "--jobs", "1"]


@pytest.fixture(scope="module")
def pmos_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pmos")
    assert sweep.main(sweep_args(folder, "pmos")) == 0
    return folder


def table(device, pmos_folder):
    return gmid.load(FIXTURE if device == "nmos" else pmos_folder, device, "tt", 27)


def second_simulation(device, folder):
    """One .op, .ac and .noise deck of single w=120u ng=40 devices at the table point.

    Three copies give the three columns of Y (gate, drain and source driven, bulk grounded).
    A fourth copy feeds its drain current through a current-controlled source into the noise output.
    """
    sign = 1 if device == "nmos" else -1
    model = f"sg13_lv_{device} w=120u l={L_UM}u ng=40"
    lines = ["* table point against .op, .ac and .noise", ".lib cornerMOSlv.lib mos_tt", ".temp 27"]
    for drive in TERMINALS:
        level = {terminal: int(terminal == drive) for terminal in TERMINALS}
        lines += [f"vg{drive} g{drive} 0 dc {sign * VGS} ac {level['g']}",
                  f"vd{drive} d{drive} 0 dc {sign * VDS} ac {level['d']}",
                  f"vs{drive} s{drive} 0 dc 0 ac {level['s']}",
                  f"x{drive} d{drive} g{drive} s{drive} 0 {model}"]
    lines += [f"vgn gn 0 dc {sign * VGS} ac 1", f"vdn dn 0 dc {sign * VDS}", "vmn dn dmn 0",
              f"xn dmn gn 0 0 {model}", "hn out 0 vmn 1"]
    lines += [".control", "set numdgt=12", "op", "let id = -i(vdg)",
              f"let sfl = @n.xn.nsg13_lv_{device}[sfl]", "print id sfl",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for drive in TERMINALS:
        for terminal in TERMINALS:
            name = f"{terminal}{drive}"
            lines += [f"let yr{name} = real(-i(v{name}))", f"let yi{name} = imag(-i(v{name}))",
                      f"print yr{name} yi{name}"]
    lines += [f"ac lin 1 {RG_HZ:g} {RG_HZ:g}", "let rg_fast = real(1 / (-i(vgg)))", "print rg_fast",
              f"noise v(out) vgn lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
              "let si = onoise_spectrum^2", "print si", ".endc", ".end"]
    names = ["id", "sfl", "rg_fast", "si"] + [f"y{part}{terminal}{drive}" for drive in TERMINALS
                                              for terminal in TERMINALS for part in "ri"]
    found = spice.require(spice.run("\n".join(lines) + "\n", folder, "point"), names, folder)
    y = np.array([[found[f"yr{terminal}{drive}"] + 1j * found[f"yi{terminal}{drive}"] for drive in TERMINALS]
                  for terminal in TERMINALS])
    return sign * found["id"], y, found


def intrinsic(y, rg):
    """Y of the device without its series gate resistance."""
    z = np.linalg.inv(y)
    z[0, 0] -= rg
    return np.linalg.inv(z)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_point_matches_op_and_ac(device, pmos_folder, tmp_path):
    point = table(device, pmos_folder).at(L_UM, VDS, VGS)
    current, y, _ = second_simulation(device, tmp_path / "point")
    width = 120
    y = intrinsic(y, point["rg_wum"] / width) / width
    omega = 2 * math.pi * AC_HZ

    gm, gds = y[1, 0].real, y[1, 1].real
    assert point["id_w"] == near(current / width, 0.005)
    assert point["gm_w"] == near(gm, 0.005)
    assert point["gds_w"] == near(gds, 0.005)
    assert point["gmb_w"] == near(-y[1, 2].real - gm - gds, 0.005)
    assert point["gm_id"] == near(gm * width / current, 0.005)
    for name, (row, column, sign) in CAPACITANCES.items():
        assert point[name] == near(sign * y[row, column].imag / omega, 0.02), name
    assert point["ft"] == near(gm / (2 * math.pi * y[0, 0].imag / omega), 0.02)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gate_input_without_deembedding(device, pmos_folder, tmp_path):
    # the series gate resistance leaves Im(Y11) alone, so Cgg needs no correction
    point = table(device, pmos_folder).at(L_UM, VDS, VGS)
    _, y, _ = second_simulation(device, tmp_path / "point")
    assert point["cgg_w"] == near(y[0, 0].imag / (2 * math.pi * AC_HZ) / 120, 0.02)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_noise_and_gate_resistance(device, pmos_folder, tmp_path):
    point = table(device, pmos_folder).at(L_UM, VDS, VGS)
    _, _, found = second_simulation(device, tmp_path / "point")
    rg = point["rg_wum"] / 120
    gm = point["gm_w"] * 120

    # at 10 GHz the gate leakage adds nothing to Re(1/Y11)
    assert found["rg_fast"] == near(rg, 0.01)
    # drain noise of the .noise run is sid plus the gate resistance seen through gm plus flicker
    expected = point["sid_w"] * 120 + 4 * BOLTZMANN * 300.15 * rg * gm ** 2 + found["sfl"] / NOISE_HZ
    assert found["si"] == near(expected, 0.01)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_wide_device_scales_with_width(device, pmos_folder, tmp_path):
    sign = 1 if device == "nmos" else -1
    deck = (f"* scaling\n.lib cornerMOSlv.lib mos_tt\n.temp 27\nvd d 0 {sign * VDS}\nvg g 0 {sign * VGS}\n"
            f"xm d g 0 0 sg13_lv_{device} w=240u l={L_UM}u ng=80\n"
            ".control\nset numdgt=12\nop\nlet id = -i(vd)\nprint id\n.endc\n.end\n")
    current = sign * spice.require(spice.run(deck, tmp_path / "wide"), ["id"], "scaling deck")["id"]
    assert current == near(240 * table(device, pmos_folder).at(L_UM, VDS, VGS)["id_w"], 0.005)


def test_fixture_is_what_the_command_writes(empty_home, tmp_path, capsys):
    committed = FIXTURE / "nmos_tt_27.csv"
    made_by = committed.read_text().splitlines()[0].removeprefix("# command ")
    words = shlex.split(made_by)
    assert words[:2] == ["cartis", "sweep"]
    words[words.index("--folder") + 1] = str(tmp_path)
    words[words.index("--runs") + 1] = str(tmp_path / "runs")
    assert cli.main(words[1:]) == 0
    assert "[1/1] nmos tt 27 C: 168 points" in capsys.readouterr().out

    written = tmp_path / "nmos_tt_27.csv"
    assert written.read_text().splitlines()[1:8] == committed.read_text().splitlines()[1:8]
    old = np.loadtxt(committed, delimiter=",", comments="#", skiprows=8)
    new = np.loadtxt(written, delimiter=",", comments="#", skiprows=8)
    assert old.shape == new.shape == (168, len(gmid.COLUMNS))
    np.testing.assert_allclose(new, old, rtol=1e-6, atol=0)
    assert committed.stat().st_size < 100_000


def test_pmos_run_with_empty_home(empty_home, tmp_path):
    assert sweep.main(sweep_args(tmp_path, "pmos", "0.15")) == 0
    assert (tmp_path / "runs" / "pmos_tt_27" / ".spiceinit").is_file()
    text = (tmp_path / "pmos_tt_27.csv").read_text()
    assert "# device sg13_lv_pmos" in text
    pmos = gmid.load(tmp_path, "pmos", "tt", 27)
    point = pmos.at(L_UM, VDS, VGS)
    for name in ("id_w", "gm_w", "gds_w", "gmb_w", "cgg_w", "css_w", "cdd_w", "sid_w", "rg_wum"):
        assert point[name] > 0, name
    assert list(tmp_path.glob(".*.partial")) == []


def test_failed_run_names_its_folder_and_writes_no_table(tmp_path, monkeypatch, capsys):
    # a kit folder with the .spiceinit but no models makes ngspice fail
    kit = tmp_path / "pdk" / spice.KIT / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    shutil.copyfile(spice.spiceinit_source(), kit / ".spiceinit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    folder = tmp_path / "tables"
    assert sweep.main(sweep_args(folder)) == 1
    message = capsys.readouterr().err
    assert str(folder / "runs" / "nmos_tt_27") in message
    assert list(folder.glob("*.csv")) == [] and list(folder.glob(".*.partial")) == []


@pytest.mark.parametrize("option, value", [("--vgs-step", "0.007"), ("--vgs-step", "0"), ("--vgs-step", "-0.005"),
                                           ("--jobs", "0")])
def test_bad_option_is_refused(option, value, tmp_path, capsys):
    args = sweep_args(tmp_path)
    args[args.index(option) + 1] = value
    assert sweep.main(args) == 2
    assert "cartis sweep" in capsys.readouterr().err
    assert list(tmp_path.glob("*.csv")) == []


def test_columns_add_overlaps_and_junctions():
    # PSP's outputs of one w=12u ng=4 nmos at tt, vgs = vds = 0.6 V
    values = {"id": 2.76e-4, "gm": 2.73144e-3, "gds": 1.50422e-4, "gmb": 3.25236e-4,
              "cgg": 4.4798e-15, "cgd": 3.44313e-17, "cgs": 4.01651e-15, "cdg": 1.53019e-15,
              "cdd": 3.2864e-17, "cds": -1.67841e-15, "csg": 2.43671e-15, "csd": -7.99867e-18,
              "css": 2.71761e-15, "cgsol": 5.78995e-15, "cgdol": 5.46909e-15, "cjs": 3.75411e-15,
              "cjd": 2.2014e-15, "sid": 3.6776e-23, "rg": 8.34936, "lp_cgbov": 5.16383e-29,
              "vdss": 0.189401}
    row = sweep.columns(values, 12, 4)
    assert row["cgg_w"] * 12 == near(15.739e-15, 1e-4)
    assert row["cdd_w"] * 12 == near(7.703e-15, 1e-3)
    assert row["css_w"] * 12 == near(12.262e-15, 1e-3)
    assert row["cds_w"] < 0 and row["csd_w"] < 0
    assert row["ft"] == near(2.73144e-3 / (2 * math.pi * 15.739e-15), 1e-4)
    assert row["gm_id"] == near(2.73144e-3 / 2.76e-4, 1e-9)
    assert row["rg_wum"] == near(100.19, 1e-4)
    assert row["sid_w"] == near(3.6776e-23 / 12, 1e-9)
    assert row["vdsat"] == near(0.189401, 1e-12)


# saved vectors after v(g) and v(d): the ammeter current and PSP's outputs of both lengths
DEVICE_VECTORS = len(sweep.LENGTHS_UM) * (1 + len(sweep.OUTPUTS))


def wrdata(folder, device="nmos", step=0.45, rows=None):
    """A sweep.txt as ngspice writes it, with a few of its rows changed."""
    _, vectors = sweep.deck(device, "tt", 27, step)
    sign = 1 if device == "nmos" else -1
    lines = [" ".join(["v-sweep"] + vectors)]
    count = gmid.vgs_count(step, "test")
    for vds in gmid.VDS:
        for index in range(count):
            values = [1.0e-15] * len(vectors)
            values[0], values[1] = sign * index * step, sign * vds
            values[2] = values[2 + len(sweep.OUTPUTS) + 1] = sign * 1e-4
            lines.append(" ".join(f"{value:.12e}" for value in [values[0]] + values))
    for number, text in (rows or {}).items():
        if text is None:
            del lines[number]
        else:
            lines[number] = text
    path = folder / "sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    return path, vectors


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_parse_reads_a_whole_file(device, tmp_path):
    path, vectors = wrdata(tmp_path, device)
    rows = sweep.parse(path, vectors, device, 0.45)
    assert len(rows) == 2 * 3 * 4
    assert all(row["id_w"] == near(1e-4 / sweep.WIDTH_UM, 1e-9) for row in rows)


@pytest.mark.parametrize("rows, message", [({5: None}, "11 points, expected 12"),
                                           ({3: "0.9 0.9 0.25 x"}, "line 4 is not numeric"),
                                           ({3: "0.9 0.9 0.25 1e-4"}, "line 4 is short"),
                                           ({0: "v-sweep v(g) v(d) i(vx)"}, "columns"),
                                           ({2: "0.9 0.9 0.25" + " 1e-4" * DEVICE_VECTORS}, "line 3 is at vgs 0.9"),
                                           ({2: "0.45 0.45 0.25" + " -1e-4" * DEVICE_VECTORS}, "not positive")])
def test_parse_refuses_a_bad_file(rows, message, tmp_path):
    path, vectors = wrdata(tmp_path, rows=rows)
    with pytest.raises(sweep.SweepError, match=message) as refusal:
        sweep.parse(path, vectors, "nmos", 0.45)
    assert str(tmp_path) in str(refusal.value)


def test_parse_refuses_a_missing_file(tmp_path):
    with pytest.raises(sweep.SweepError, match="wrote no sweep.txt"):
        sweep.parse(tmp_path / "sweep.txt", [], "nmos", 0.45)
