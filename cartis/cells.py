"""Topology of the gain cells: devices, the design entry that sizes each, and the nets on their pins."""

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
