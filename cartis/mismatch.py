"""Hand budget of the bias cell's output currents under mismatch, from the kit's mismatch card."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cartis import bias, design as designs, gmid, spice
from cartis.cells import BIAS_OUTPUTS

CARD = "sg13g2_moslv_mismatch.lib"
CARD_PARAMETERS = ("delvto_mm", "factuo_mm", "dl_mm")
# 2 nm more L raises the current of a 0.13 um device by about 3% at the densities of the DA; the share is taken
# as 3% / sqrt(N) for N fingers, each its own instance once extracted, and scaled by 0.13 um / L for longer ones
L_SHARE = 0.03
L_REFERENCE_UM = 0.13


class MismatchError(ValueError):
    pass


def card(root=None):
    """sigma(VT) and sigma of the current factor (times sqrt(W L), um) and sigma(L) (m) of each lv device."""
    path = Path(root or spice.pdk_root()) / spice.KIT / "libs.tech" / "ngspice" / "models" / CARD
    if not path.is_file():
        raise MismatchError(f"{path}: no mismatch card")
    text = path.read_text()
    found = {}
    for device in ("nmos", "pmos"):
        values = {}
        for name in CARD_PARAMETERS:
            match = re.search(rf"^\s*\.param\s+sg13g2_lv_{device}_{name}\s*=\s*(\S+)", text, re.MULTILINE)
            if match is None:
                raise MismatchError(f"{path}: no parameter sg13g2_lv_{device}_{name}")
            try:
                values[name] = float(match.group(1))
            except ValueError:
                raise MismatchError(f"{path}: sg13g2_lv_{device}_{name} = {match.group(1)!r} is not a number") \
                    from None
        found[device] = values
    return found


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    fingers: int
    gm_id: float

    def shares(self, mismatch):
        """sigma of VT, and the current factor and L terms as VT (V) through gm/ID."""
        values = mismatch[self.kind]
        area = self.w * self.l
        threshold = values["delvto_mm"] / math.sqrt(area)
        factor = values["factuo_mm"] / math.sqrt(area) / self.gm_id
        length = L_SHARE * (L_REFERENCE_UM / self.l) / math.sqrt(self.fingers) / self.gm_id
        return threshold, factor, length

    def sigma(self, mismatch):
        return math.sqrt(sum(term ** 2 for term in self.shares(mismatch)))


def device(name, kind, size, gm_id):
    if not gm_id > 0:
        raise MismatchError(f"{name}: gm/ID {gm_id!r} is not positive")
    return Device(name, kind, float(size["w"]), float(size["l"]), int(size["ng"]), float(gm_id))


def loop_sensitivities(point):
    """d ln(I of MP1) per volt of VT shift of each loop device, and per volt of the amplifier's offset.

    The unknowns are i (ln I of MN1), dvn, u (ln I of MN2), v (VGS of MN2), w (ln I of MN3) and z (the source
    level of MN2 and MN3); the body effect of MN2 and MN3 is eta times z."""
    g1, g2, g3, gp1, gp2 = (point[name] for name in ("g1", "g2", "g3", "gp1", "gp2"))
    share, vn, rb, i2, i3, eta = (point[name] for name in ("share", "vn", "rb", "i2", "i3", "eta"))
    # rows: dvn - i/g1 = d1 | u - (gp2/gp1)((1-s) i + s dvn/vn) = gp2 (dp1 - dp2) - lambda os |
    # u/g2 - v + eta z = -d2 | w/g3 - v + eta z = -d3 | z - rb (i2 u + i3 w) = 0 | dvn - v - z = 0
    matrix = np.array([
        [-1 / g1, 1, 0, 0, 0, 0],
        [-(gp2 / gp1) * (1 - share), -(gp2 / gp1) * share / vn, 1, 0, 0, 0],
        [0, 0, 1 / g2, -1, 0, eta],
        [0, 0, 0, -1, 1 / g3, eta],
        [0, 0, -rb * i2, 0, -rb * i3, 1],
        [0, 1, 0, -1, 0, -1],
    ])
    sources = {"mn1": [1, 0, 0, 0, 0, 0], "mn2": [0, 0, -1, 0, 0, 0], "mn3": [0, 0, 0, -1, 0, 0],
               "mp1": [0, gp2, 0, 0, 0, 0], "mp2": [0, -gp2, 0, 0, 0, 0],
               "offset": [0, -point["lambda"], 0, 0, 0, 0]}
    found = {}
    for name, column in sources.items():
        i, dvn, *_ = np.linalg.solve(matrix, np.asarray(column, dtype=float))
        found[name] = (1 - share) * i + share * dvn / vn
    return found


def operating(entry, design, tables, corner="tt", temperature=27.0, vdd=1.2, path="design"):
    """The loop's point and each output's devices with their gm/ID, from the solved bias cell."""
    tables = bias.tables_of(tables)
    nmos, pmos = tables("nmos", corner, temperature), tables("pmos", corner, temperature)
    found = bias.solve(entry, tables, corner, temperature, vdd, path=path)
    vsg = vdd - found.vp
    mn2 = bias.body_shifted(nmos, entry["mn2"]["l"], found.vn, found.sb, found.vn - found.sb)
    mn3 = bias.body_shifted(nmos, entry["mn3"]["l"], found.vn, found.sb, vdd - found.sb)
    mp1 = pmos.at(entry["mp1"]["l"], vdd - found.vn, vsg)
    point = {"g1": nmos.at(entry["mn1"]["l"], found.vn, found.vn)["gm_id"], "g2": mn2["gm_id"],
             "g3": mn3["gm_id"], "eta": mn2["gmb_w"] / mn2["gm_w"], "gp1": mp1["gm_id"], "gp2": mp1["gm_id"],
             "share": found.shunt / (found.reference + found.shunt), "vn": found.vn,
             "rb": found.sb / (found.core + found.twin), "i2": found.core, "i3": found.twin,
             "lambda": mp1["gds_w"] / mp1["id_w"]}
    devices = {"mn1": device("MN1", "nmos", entry["mn1"], point["g1"]),
               "mn2": device("MN2", "nmos", entry["mn2"], point["g2"]),
               "mn3": device("MN3", "nmos", entry["mn3"], point["g3"]),
               "mp1": device("MP1", "pmos", entry["mp1"], point["gp1"]),
               "mp2": device("MP2", "pmos", entry["mp2"], point["gp2"])}
    outputs = {}
    for port in BIAS_OUTPUTS:
        mirror, replica = bias.BRANCHES[port]
        level = found.levels[port]
        cell, name = bias.BIASED[port]
        biased, _ = bias.device_of(design, path, cell, name)
        gm_id = nmos.at(entry[replica]["l"], level, level)["gm_id"]
        outputs[port] = {
            "mirror": device(mirror.upper(), "pmos", entry[mirror], pmos.at(entry[mirror]["l"], vdd - level,
                                                                             vsg)["gm_id"]),
            "replica": device(replica.upper(), "nmos", entry[replica], gm_id),
            # the biased device sits at the replica's density, so it shares the replica's gm/ID
            "biased": device(f"{name.upper()} of {cell}", "nmos", biased, gm_id),
            "current": found.currents[port]}
    return point, devices, outputs


def budget(entry, design, tables, mismatch=None, corner="tt", temperature=27.0, vdd=1.2, path="design"):
    """Each device's share of the sigma of each output's current (as a fraction), with the total."""
    mismatch = mismatch or card()
    point, devices, outputs = operating(entry, design, tables, corner, temperature, vdd, path)
    reference = loop_sensitivities(point)
    offset = math.hypot(*(device("MA", "nmos", entry[name], 1.0).shares(mismatch)[0] for name in ("ma1", "ma2")))
    found = {}
    for port, branch in outputs.items():
        mirror, replica, biased = branch["mirror"], branch["replica"], branch["biased"]
        ratio = biased.gm_id / replica.gm_id
        terms = {}
        for name in ("mn1", "mn2", "mn3", "mp2"):
            terms[devices[name].name] = abs(ratio * reference[name]) * devices[name].sigma(mismatch)
        # MP1 sets the gate of every mirror as well as its share of the loop
        direct = mirror.gm_id
        terms[devices["mp1"].name] = abs(ratio * (reference["mp1"] + direct)) * devices["mp1"].sigma(mismatch)
        terms["MA1, MA2 offset"] = abs(ratio * reference["offset"]) * offset
        terms[mirror.name] = ratio * mirror.gm_id * mirror.sigma(mismatch)
        terms[replica.name] = biased.gm_id * replica.sigma(mismatch)
        terms[biased.name] = biased.gm_id * biased.sigma(mismatch)
        total = math.sqrt(sum(value ** 2 for value in terms.values()))
        found[port] = {"terms": terms, "total": total, "current": branch["current"]}
    return found


def device_table(entry, design, tables, mismatch=None, path="design"):
    """sigma(VT), and the current factor and L terms as VT, of every device in the budget (mV)."""
    mismatch = mismatch or card()
    _, devices, outputs = operating(entry, design, tables, path=path)
    rows = list(devices.values())
    for branch in outputs.values():
        rows += [branch["mirror"], branch["replica"], branch["biased"]]
    return [(unit.name, unit.w, unit.l, unit.fingers, unit.gm_id, *(1e3 * term for term in unit.shares(mismatch)))
            for unit in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cartis.mismatch")
    parser.add_argument("design", nargs="?", default="design/matrix_da.json")
    parser.add_argument("--tables", default="build/gmid")
    args = parser.parse_args(argv)
    try:
        design, path = bias.loaded(args.design)
        entry = bias.entry_of(design, path)
        found = budget(entry, design, args.tables, path=path)
        print("device w_um l_um fingers gm_id sigma_vt_mv factor_mv length_mv")
        for row in device_table(entry, design, args.tables, path=path):
            print(f"{row[0].replace(' ', '_')} {row[1]:g} {row[2]:g} {row[3]} {row[4]:.2f} "
                  + " ".join(f"{value:.3f}" for value in row[5:]))
        for port, item in found.items():
            print(f"{port}: {item['current'] * 1e6:.1f} uA, sigma {item['total'] * 100:.2f}%")
            for name, value in item["terms"].items():
                print(f"  {name}: {value * 100:.2f}%")
    except (MismatchError, bias.BiasError, designs.DesignError, gmid.GmidError, spice.SpiceError) as error:
        print(f"cartis.mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
