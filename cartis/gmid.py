"""gm/ID tables written by cartis sweep, read back with interpolation in vgs and vds."""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

COLUMNS = ("l_um", "vds", "vgs", "id_w", "gm_id", "gm_w", "gds_w", "gmb_w", "ft",
           "cgg_w", "cgd_w", "cgs_w", "cdg_w", "cdd_w", "cds_w", "csg_w", "csd_w", "css_w",
           "sid_w", "rg_wum", "vdsat")
DEVICES = ("nmos", "pmos")
VDS = (0.25, 0.8, 1.35)
VGS_MAX = 1.35
HEADER_KEYS = ("command", "device", "corner", "temperature", "reference", "vgs_step")
GRID_TOLERANCE = 1e-9


class GmidError(ValueError):
    pass


def temperature_name(temperature):
    return f"{float(temperature):g}"


def table_name(device, corner, temperature):
    return f"{device}_{corner}_{temperature_name(temperature)}.csv"


def vgs_count(step, where):
    """Number of vgs points from 0 to VGS_MAX, refusing a step that does not divide the range."""
    if not step > 0:
        raise GmidError(f"{where}: vgs step {step} is not positive")
    intervals = round(VGS_MAX / step)
    if intervals < 1 or abs(intervals * step - VGS_MAX) > GRID_TOLERANCE:
        raise GmidError(f"{where}: vgs step {step} V does not divide 0 to {VGS_MAX} V")
    return intervals + 1


def load(folder, device, corner, temperature):
    path = Path(folder) / table_name(device, corner, temperature)
    if not path.is_file():
        raise GmidError(f"{path}: no gm/ID table; run cartis sweep")
    header, names, rows = read(path)

    for key in HEADER_KEYS:
        if key not in header:
            raise GmidError(f"{path}: header has no '# {key}' line")
    expected = {"device": f"sg13_lv_{device}", "corner": f"mos_{corner}",
                "temperature": temperature_name(temperature)}
    for key, value in expected.items():
        if header[key] != value:
            raise GmidError(f"{path}: header gives {key} {header[key]}, expected {value}")
    try:
        step = float(header["vgs_step"])
    except ValueError:
        raise GmidError(f"{path}: vgs_step '{header['vgs_step']}' is not a number") from None
    return Table(path, header, grid(path, names, rows, step))


def read(path):
    header = {}
    names = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("#"):
            key, _, value = line[1:].strip().partition(" ")
            header[key] = value.strip()
            continue
        fields = [field.strip() for field in line.split(",")]
        if names is None:
            names = fields
            missing = [name for name in COLUMNS if name not in names]
            if missing:
                raise GmidError(f"{path}: no column {missing[0]}")
            continue
        if len(fields) != len(names):
            raise GmidError(f"{path}: line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GmidError(f"{path}: line {number} is not numeric: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"{path}: line {number} holds a value that is not finite")
        rows.append((number, values))
    if names is None:
        raise GmidError(f"{path}: no column line")
    if not rows:
        raise GmidError(f"{path}: no data rows")
    return header, names, rows


def grid(path, names, rows, step):
    """Arrange the rows as {l_um: array[vds, vgs, column]}, refusing any gap, repeat or off-grid point."""
    count = vgs_count(step, path)
    index = [names.index(name) for name in COLUMNS]
    position = {name: COLUMNS.index(name) for name in ("l_um", "vds", "vgs")}
    blocks = {}
    for number, values in rows:
        row = [values[column] for column in index]
        length, vds, vgs = (row[position[name]] for name in ("l_um", "vds", "vgs"))
        vds_index = next((i for i, value in enumerate(VDS) if abs(vds - value) < GRID_TOLERANCE), None)
        if vds_index is None:
            raise GmidError(f"{path}: line {number} has vds {vds}, the grid holds {VDS}")
        vgs_index = round(vgs / step)
        if not 0 <= vgs_index < count or abs(vgs_index * step - vgs) > GRID_TOLERANCE:
            raise GmidError(f"{path}: line {number} has vgs {vgs}, off the grid 0 to {VGS_MAX} step {step}")
        key = round(length, 6)
        if abs(key - length) > GRID_TOLERANCE or key <= 0:
            raise GmidError(f"{path}: line {number} has l_um {length}")
        block = blocks.setdefault(key, np.full((len(VDS), count, len(COLUMNS)), np.nan))
        if not np.isnan(block[vds_index, vgs_index, 0]):
            raise GmidError(f"{path}: line {number} repeats l_um {key} vds {vds} vgs {vgs}")
        block[vds_index, vgs_index] = row
    for length, block in blocks.items():
        gaps = np.argwhere(np.isnan(block[:, :, 0]))
        if len(gaps):
            vds_index, vgs_index = gaps[0]
            raise GmidError(f"{path}: no row for l_um {length} vds {VDS[vds_index]} vgs {vgs_index * step:g} "
                            f"({len(gaps)} points missing)")
    return blocks


class Table:
    """One device, corner and temperature.

    Every per-width value is per um of gate width: id_w (A/um), gm_w, gds_w, gmb_w (S/um),
    c*_w (F/um), sid_w (A^2/Hz/um), rg_wum (ohm um); gm_id is in 1/V and ft in Hz.
    """

    def __init__(self, path, header, blocks):
        self.path = path
        self.header = header
        self.blocks = blocks
        self.lengths = tuple(sorted(blocks))
        self.step = float(header["vgs_step"])
        self.vgs = np.arange(vgs_count(self.step, path)) * self.step
        self.splines = {length: [CubicSpline(self.vgs, block[i]) for i in range(len(VDS))]
                        for length, block in blocks.items()}
        # the spline pieces of the three vds rows side by side, for single points
        self.pieces = {length: np.stack([spline.c for spline in splines], axis=2)
                       for length, splines in self.splines.items()}
        self.id_column = COLUMNS.index("id_w")

    def length(self, l):
        for length in self.lengths:
            if abs(l - length) < GRID_TOLERANCE:
                return length
        raise GmidError(f"{self.path}: l {l} um is not in the table, which holds {list(self.lengths)}")

    def check(self, vds, vgs):
        if not VDS[0] - GRID_TOLERANCE <= vds <= VDS[-1] + GRID_TOLERANCE:
            raise GmidError(f"{self.path}: vds {vds} V is outside the swept {VDS[0]} to {VDS[-1]} V")
        if not -GRID_TOLERANCE <= vgs <= VGS_MAX + GRID_TOLERANCE:
            raise GmidError(f"{self.path}: vgs {vgs} V is outside the swept 0 to {VGS_MAX} V")

    @staticmethod
    def weights(vds):
        """Lagrange weights of the quadratic through the three vds points."""
        return [math.prod((vds - VDS[j]) / (VDS[i] - VDS[j]) for j in range(len(VDS)) if j != i)
                for i in range(len(VDS))]

    def at(self, l, vds, vgs):
        """Every column at this point, by cubic spline in vgs and the quadratic through the three vds."""
        length = self.length(l)
        self.check(vds, vgs)
        vgs = min(max(vgs, 0.0), VGS_MAX)
        piece = min(max(int(vgs / self.step), 0), len(self.vgs) - 2)
        offset = vgs - self.vgs[piece]
        c = self.pieces[length][:, piece]
        rows = ((c[0] * offset + c[1]) * offset + c[2]) * offset + c[3]
        values = np.asarray(self.weights(vds)) @ rows
        point = dict(zip(COLUMNS, values.tolist()))
        point.update(l_um=length, vds=float(vds), vgs=float(vgs))
        return point

    def solve(self, function, low, high, id_w, what):
        """The one root of function(v) - id_w in [low, high], bracketed on the vgs grid."""
        if not id_w > 0:
            raise GmidError(f"{self.path}: id_w {id_w} A/um is not a positive current")
        points = np.concatenate(([low], self.vgs[(self.vgs > low) & (self.vgs < high)], [high]))
        excess = np.asarray(function(points), dtype=float) - id_w
        if excess.max() < 0 or excess.min() > 0:
            raise GmidError(f"{self.path}: id_w {id_w:.4g} A/um is not reached {what}, "
                            f"the table spans {excess.min() + id_w:.4g} to {excess.max() + id_w:.4g} A/um")
        exact = np.flatnonzero(excess == 0)
        crossings = np.flatnonzero(np.sign(excess[:-1]) * np.sign(excess[1:]) < 0)
        if len(exact) + len(crossings) != 1:
            raise GmidError(f"{self.path}: id_w {id_w:.4g} A/um is reached at more than one vgs {what}")
        if len(exact):
            return float(points[exact[0]])
        i = crossings[0]
        return brentq(lambda v: function(v) - id_w, points[i], points[i + 1], xtol=1e-12, rtol=1e-12)

    def current(self, length, vds, vgs):
        """id_w at arrays of vds and vgs, for the searches below."""
        vds, vgs = np.broadcast_arrays(np.asarray(vds, dtype=float), np.asarray(vgs, dtype=float))
        rows = [spline(np.clip(vgs, 0.0, VGS_MAX))[..., self.id_column] for spline in self.splines[length]]
        return sum(weight * row for weight, row in zip(self.weights(vds), rows))

    def vgs_for(self, l, vds, id_w):
        """Gate voltage (V) at which the device carries id_w (A/um) at this vds."""
        length = self.length(l)
        self.check(vds, 0.0)
        return self.solve(lambda v: self.current(length, vds, v), 0.0, VGS_MAX, id_w, f"at vds {vds} V")

    def diode_vgs(self, l, id_w):
        """Gate voltage (V) of a diode-connected device (vds = vgs) carrying id_w (A/um)."""
        length = self.length(l)
        return self.solve(lambda v: self.current(length, v, v), VDS[0], VDS[-1], id_w,
                          f"with vds = vgs in {VDS[0]} to {VDS[-1]} V")
