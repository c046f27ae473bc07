"""Topology of the cells: devices, the design entry that sizes each, and the nets on their pins."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # mos, res or cap, as in cartis.design
    symbol: str
    model: str
    size: str  # key of the cell's entry in the design file
    pins: tuple  # nets in the symbol's pin order


NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
RPPD = "sg13g2_pr/rppd.sym"
RHIGH = "sg13g2_pr/rhigh.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
INDUCTOR = "sg13g2_pr/inductor.sym"

CELLS = {
    "cascaded_cell": {
        "ports": ("in", "out", "vb", "vdd", "vss"),
        "devices": (
            Device("M1", "mos", NMOS, "sg13_lv_nmos", "m1", ("x", "in", "vss", "vss")),
            Device("M2", "mos", NMOS, "sg13_lv_nmos", "m2", ("out", "g2", "vss", "vss")),
            Device("RL", "res", RPPD, "rppd", "rl", ("vdd", "x")),
            Device("CC", "cap", CMIM, "cap_cmim", "cc", ("x", "g2")),
            Device("RB", "res", RHIGH, "rhigh", "rb", ("vb", "g2")),
        ),
    },
    "cs_cell": {
        "ports": ("in", "out", "vb", "vcas", "vss"),
        "devices": (
            Device("M3", "mos", NMOS, "sg13_lv_nmos", "m3", ("mid", "g3", "vss", "vss")),
            Device("MC", "mos", NMOS, "sg13_lv_nmos", "mc", ("out", "gc", "mid", "vss")),
            Device("CB", "cap", CMIM, "cap_cmim", "cb", ("in", "g3")),
            Device("RB", "res", RHIGH, "rhigh", "rb", ("vb", "g3")),
            Device("RC", "res", RPPD, "rppd", "rc", ("vcas", "gc")),
            Device("CD", "cap", CMIM, "cap_cmim", "cd", ("gc", "vss")),
        ),
    },
    "spiral_test": {
        "ports": ("p", "m", "vss"),
        "devices": (
            Device("L1", "ind", INDUCTOR, "inductor2", "l1", ("p", "m", "vss")),
        ),
    },
}

# the column cells of the matrix take their base cell's topology and their own sizes
COLUMNS = 3
COLUMN_BASES = ("cascaded_cell", "cs_cell")
CELLS.update({f"{base}_{index}": CELLS[base] for base in COLUMN_BASES for index in range(COLUMNS)})

# constant-gm bias cell
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"


def nmos_device(name, pins):
    return Device(name, "mos", NMOS, "sg13_lv_nmos", name.lower(), pins)


def pmos_device(name, pins):
    return Device(name, "mos", PMOS, "sg13_lv_pmos", name.lower(), pins)


def output_branch(port):
    """Mirror PMOS and diode replica of one output, named after it (vb2_0 has MPB2_0 and MRB2_0)."""
    suffix = port[1:].upper()
    return (pmos_device(f"MP{suffix}", (port, "vp", "vdd", "vdd")),
            nmos_device(f"MR{suffix}", (port, port, "vss", "vss")))


# vg1 for every M1, then vb2_k for M2 and vb3_k for M3 of column k
BIAS_OUTPUTS = ("vg1", *(f"vb2_{k}" for k in range(COLUMNS)), *(f"vb3_{k}" for k in range(COLUMNS)))

CELLS.update({
    "bias_cell": {
        "ports": ("vdd", "vss", *BIAS_OUTPUTS, "vcas"),
        "devices": (
            # core loop and its supply twin
            nmos_device("MN1", ("vn", "vn", "vss", "vss")),
            nmos_device("MN2", ("d2", "vn", "sb", "vss")),
            nmos_device("MN3", ("vdd", "vn", "sb", "vss")),
            Device("RB", "res", RPPD, "rppd", "rb", ("sb", "vss")),
            Device("RS", "res", RPPD, "rppd", "rs", ("vn", "vss")),
            Device("RD", "res", RHIGH, "rhigh", "rd", ("d2", "vn")),
            pmos_device("MP1", ("vn", "vp", "vdd", "vdd")),
            pmos_device("MP2", ("d2", "vp", "vdd", "vdd")),
            # amplifier from d2 and vn to the mirror gate
            nmos_device("MA1", ("vp", "vn", "ta", "vss")),
            nmos_device("MA2", ("am", "d2", "ta", "vss")),
            pmos_device("MA3", ("am", "am", "vdd", "vdd")),
            pmos_device("MA4", ("vp", "am", "vdd", "vdd")),
            Device("RA", "res", RPPD, "rppd", "ra", ("ta", "vss")),
            *(device for port in BIAS_OUTPUTS for device in output_branch(port)),
            pmos_device("MS1", ("st", "vss", "vdd", "vdd")),
            nmos_device("MS2", ("st", "vn", "vss", "vss")),
            nmos_device("MS3", ("vp", "st", "vss", "vss")),
            Device("RCAS", "res", RPPD, "rppd", "rcas", ("vdd", "vcas")),
            nmos_device("MCAS", ("vss", "vcas", "vss", "vss")),
        ),
    },
})
