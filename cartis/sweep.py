"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice DC sweeps at each corner and temperature."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from cartis import spice
from cartis.gmid import COLUMNS, DEVICES, VDS, VGS_MAX, table_name, temperature_name, vgs_count

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85, 125)
LENGTHS_UM = (0.13, 0.26)
# 40 fingers of 3 um: the kit adds a fixed share of gate capacitance to every device, so a 4-finger
# reference reads about 7% more per width than the cells' devices; the count is even because the kit
# computes drain and source areas differently for odd and even ng
WIDTH_UM = 120
FINGERS = 40
# PSP operating-point outputs saved at every sweep point
OUTPUTS = ("gm", "gds", "gmb", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css",
           "cgsol", "cgdol", "cjs", "cjd", "sid", "rg", "lp_cgbov", "vdss")


class SweepError(RuntimeError):
    pass


def arguments(parser):
    parser.add_argument("--folder", default="build/gmid")
    parser.add_argument("--runs", help="folder of the ngspice run folders (default FOLDER/runs)")
    parser.add_argument("--devices", nargs="+", choices=DEVICES, default=list(DEVICES))
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--temperatures", nargs="+", type=float, default=list(TEMPERATURES))
    parser.add_argument("--vgs-step", type=float, default=0.005)
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    return parser


def command(args):
    """The command line that writes the same tables; --jobs is left out since it changes no number."""
    runs = f" --runs {args.runs}" if args.runs else ""
    temperatures = " ".join(temperature_name(t) for t in args.temperatures)
    return (f"cartis sweep --folder {args.folder}{runs} --devices {' '.join(args.devices)} "
            f"--corners {' '.join(args.corners)} --temperatures {temperatures} --vgs-step {args.vgs_step:g}")


def instance(device, index):
    return f"n.xl{index}.nsg13_lv_{device}"


def deck(device, corner, temperature, step):
    # the pmos is swept with gate and drain below its grounded source and bulk
    sign = 1 if device == "nmos" else -1
    lines = [spice.header(corner=corner).rstrip("\n"),
             f".temp {temperature_name(temperature)}",
             "vd d 0 0",
             "vg g 0 0"]
    for index, length in enumerate(LENGTHS_UM):
        lines += [f"vl{index} d d{index} 0",
                  f"xl{index} d{index} g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng={FINGERS}"]
    vectors = ["v(g)", "v(d)"]
    for index in range(len(LENGTHS_UM)):
        vectors.append(f"i(vl{index})")
        vectors += [f"@{instance(device, index)}[{name}]" for name in OUTPUTS]
    vds_step = VDS[1] - VDS[0]
    lines += [".control",
              # at the default reltol of 1e-3 a DC sweep point keeps a drain current up to 0.1 % off the .op value
              "option reltol=1e-6",
              "save " + " ".join(vectors),
              f"dc vg 0 {sign * VGS_MAX:g} {sign * step:g} vd {sign * VDS[0]:g} {sign * VDS[-1]:g} {sign * vds_step:g}",
              "set wr_vecnames",
              "set wr_singlescale",
              "option numdgt=12",
              "wrdata sweep.txt " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


def columns(values, width_um, fingers):
    """One table row from the drain current (id) and PSP's outputs of one device.

    PSP gives intrinsic capacitances as C_ij = -dQ_i/dV_j (i != j) and C_ii = dQ_i/dV_i, so a negative
    cds is expected in saturation. Overlaps (cgsol, cgdol) and junctions (cjs, cjd) are reported apart
    and are added here. The gate-bulk overlap is given only per finger (lp_cgbov). For the pmos, PSP
    already reports gm, gds and gmb as magnitudes.
    """
    cgg = values["cgg"] + values["cgsol"] + values["cgdol"] + fingers * values["lp_cgbov"]
    totals = {
        "cgg_w": cgg,
        "cgd_w": values["cgd"] + values["cgdol"],
        "cgs_w": values["cgs"] + values["cgsol"],
        "cdg_w": values["cdg"] + values["cgdol"],
        "cdd_w": values["cdd"] + values["cgdol"] + values["cjd"],
        "cds_w": values["cds"],
        "csg_w": values["csg"] + values["cgsol"],
        "csd_w": values["csd"],
        "css_w": values["css"] + values["cgsol"] + values["cjs"],
    }
    row = {"id_w": values["id"] / width_um,
           "gm_id": values["gm"] / values["id"],
           "gm_w": values["gm"] / width_um,
           "gds_w": values["gds"] / width_um,
           "gmb_w": values["gmb"] / width_um,
           "ft": values["gm"] / (2 * math.pi * cgg),
           "sid_w": values["sid"] / width_um,
           "rg_wum": values["rg"] * width_um,
           "vdsat": values["vdss"]}
    row.update({name: value / width_um for name, value in totals.items()})
    return row


def parse(path, vectors, device, step):
    """Rows of the table from ngspice's wrdata file, refusing a short, garbled or off-grid file."""
    if not path.is_file():
        raise SweepError(f"{path.parent}: ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    count = vgs_count(step, path.parent)
    expected = count * len(VDS)
    if len(lines) != expected + 1:
        raise SweepError(f"{path.parent}: {path.name} has {len(lines) - 1} points, expected {expected}")
    names = lines[0].split()
    if names[1:] != vectors:
        raise SweepError(f"{path.parent}: {path.name} has columns {names[1:3]}..., expected {vectors[:2]}...")
    sign = 1 if device == "nmos" else -1
    rows = []
    for number, line in enumerate(lines[1:]):
        try:
            data = dict(zip(vectors, (float(field) for field in line.split()[1:])))
        except ValueError:
            raise SweepError(f"{path.parent}: {path.name} line {number + 2} is not numeric") from None
        if len(data) != len(vectors) or not all(math.isfinite(value) for value in data.values()):
            raise SweepError(f"{path.parent}: {path.name} line {number + 2} is short or not finite")
        vds = VDS[number // count]
        vgs = (number % count) * step
        if abs(sign * data["v(d)"] - vds) > 1e-9 or abs(sign * data["v(g)"] - vgs) > 1e-9:
            raise SweepError(f"{path.parent}: {path.name} line {number + 2} is at vgs {data['v(g)']} "
                             f"vds {data['v(d)']}, expected {sign * vgs:g} and {sign * vds:g}")
        for index, length in enumerate(LENGTHS_UM):
            prefix = f"@{instance(device, index)}"
            values = {name: data[f"{prefix}[{name}]"] for name in OUTPUTS}
            # the ammeter carries the current into the drain terminal
            values["id"] = sign * data[f"i(vl{index})"]
            if values["id"] <= 0:
                raise SweepError(f"{path.parent}: drain current {values['id']:.3g} A at l {length} um, "
                                 f"vgs {vgs:g} V, vds {vds:g} V is not positive")
            row = columns(values, WIDTH_UM, FINGERS)
            row.update(l_um=length, vds=vds, vgs=round(vgs, 6))
            rows.append(row)
    rows.sort(key=lambda row: (row["l_um"], row["vds"], row["vgs"]))
    return rows


def write(path, rows, header):
    temporary = path.with_name(f".{path.name}.partial")
    lines = [f"# {key} {value}" for key, value in header.items()]
    lines.append(",".join(COLUMNS))
    for row in rows:
        lines.append(",".join([f"{row['l_um']:g}", f"{row['vds']:g}", f"{row['vgs']:g}"]
                              + [f"{row[name]:.9e}" for name in COLUMNS[3:]]))
    temporary.write_text("\n".join(lines) + "\n")
    os.replace(temporary, path)


def run_folder(runs, device, corner, temperature):
    return Path(runs) / table_name(device, corner, temperature).removesuffix(".csv")


def simulator():
    if shutil.which("ngspice") is None:
        raise spice.SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or not found:
        raise spice.SpiceError("ngspice -v gave no version")
    return found.group(0)


def run_one(folder, runs, device, corner, temperature, step, made_by, version):
    name = table_name(device, corner, temperature)
    place = run_folder(runs, device, corner, temperature)
    text, vectors = deck(device, corner, temperature, step)
    spice.run(text, place, "sweep")
    rows = parse(place / "sweep.txt", vectors, device, step)
    header = {"command": made_by,
              "device": f"sg13_lv_{device}",
              "corner": f"mos_{corner}",
              "temperature": temperature_name(temperature),
              "reference": f"w={WIDTH_UM}u ng={FINGERS} (finger width {WIDTH_UM / FINGERS:g} um), "
                           f"l_um {' '.join(f'{length:g}' for length in LENGTHS_UM)}",
              "vgs_step": f"{step:g}",
              "simulator": version}
    write(Path(folder) / name, rows, header)
    return len(rows)


def run(args):
    if args.jobs < 1:
        print(f"cartis sweep: --jobs {args.jobs} is not a positive count", file=sys.stderr)
        return 2
    try:
        vgs_count(args.vgs_step, "--vgs-step")
        spice.pdk_root()
        version = simulator()
    except (ValueError, OSError, spice.SpiceError) as error:
        print(f"cartis sweep: {error}", file=sys.stderr)
        return 2
    folder = Path(args.folder)
    runs = Path(args.runs) if args.runs else folder / "runs"
    folder.mkdir(parents=True, exist_ok=True)
    made_by = command(args)
    # a repeated name would let two workers write the same table
    temperatures = {temperature_name(t): t for t in args.temperatures}.values()
    tasks = [(device, corner, temperature) for device in dict.fromkeys(args.devices)
             for corner in dict.fromkeys(args.corners) for temperature in temperatures]

    done = 0
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        pending = {pool.submit(run_one, folder, runs, *task, args.vgs_step, made_by, version): task
                   for task in tasks}
        while pending:
            finished, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in finished:
                device, corner, temperature = pending.pop(future)
                label = f"{device} {corner} {temperature_name(temperature)} C"
                try:
                    points = future.result()
                except Exception as error:
                    for other in pending:
                        other.cancel()
                    print(f"cartis sweep: {label} failed in {run_folder(runs, device, corner, temperature)}: "
                          f"{error}", file=sys.stderr)
                    return 1
                done += 1
                print(f"[{done}/{len(tasks)}] {label}: {points} points", flush=True)
    return 0


def main(argv=None):
    parser = arguments(argparse.ArgumentParser(prog="cartis sweep"))
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
