import json
import math
from dataclasses import dataclass
from pathlib import Path

DEVICE_KEYS = {"mos": ("w", "l", "ng"), "res": ("w", "l"), "cap": ("w", "l"), "ind": ("w", "s", "d", "nr_r")}


class DesignError(ValueError):
    pass


def load(path):
    path = Path(path)
    try:
        design = json.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file")
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not JSON ({error})")
    if not isinstance(design, dict) or not isinstance(design.get("cells"), dict):
        raise DesignError(f"{path}: no 'cells' table")
    return design


def device(path, cell, name, kind, entry):
    """Check one device entry: every size present, a positive number."""
    return sizes(path, f"cells.{cell}.{name}", kind, entry)


def sizes(path, where, kind, entry):
    if entry is None:
        raise DesignError(f"{path}: {where} is missing")
    if not isinstance(entry, dict):
        raise DesignError(f"{path}: {where} is not a table")
    for key in DEVICE_KEYS[kind]:
        if key not in entry:
            raise DesignError(f"{path}: {where}.{key} is missing")
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"{path}: {where}.{key} = {value!r} is not a number")
        if value <= 0:
            raise DesignError(f"{path}: {where}.{key} = {value!r} must be positive")
        if key in ("ng", "nr_r") and value != int(value):
            raise DesignError(f"{path}: {where}.{key} = {value!r} must be a whole number")
    return entry


# the whole amplifier

MODELS = {"mos": "sg13_lv_nmos", "cap": "cap_cmim", "ind": "inductor2"}
COLUMN_CELLS = ("cascaded_cell", "cs_cell")
LINES = ("gate_line", "central_line", "output_line")


@dataclass(frozen=True)
class Part:
    kind: str
    model: str
    size: dict
    current: float | None = None


@dataclass(frozen=True)
class Line:
    taps: tuple
    pads: tuple
    spirals: tuple
    ends: dict


@dataclass(frozen=True)
class Amplifier:
    path: str
    columns: int
    s: float
    vdd: float
    supply_inductance: float
    cells: dict
    gate: Line
    central: Line
    output: Line
    bias: dict | None = None

    def column(self, cell, index):
        return self.cells[f"{cell}_{index}"]


def number(path, where, value, minimum=None, above=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{path}: {where} = {value!r} is not a number")
    if minimum is not None and value < minimum:
        raise DesignError(f"{path}: {where} = {value!r} must be at least {minimum!r}")
    if above is not None and value <= above:
        raise DesignError(f"{path}: {where} = {value!r} must be above {above!r}")
    return float(value)


def table(path, where, value):
    if not isinstance(value, dict):
        raise DesignError(f"{path}: {where} is {'missing' if value is None else 'not a table'}")
    return value


def part(path, where, kind, entry, model=None, current=False):
    sizes(path, where, kind, entry)
    size = {key: float(entry[key]) for key in DEVICE_KEYS[kind]}
    drain = None
    if current:
        if "id" not in entry:
            raise DesignError(f"{path}: {where}.id is missing")
        drain = number(path, f"{where}.id", entry["id"], above=0)
    return Part(kind, model or MODELS[kind], size, drain)


def optional(path, where, kind, entry, model=None):
    return None if entry is None else part(path, where, kind, entry, model)


def line(path, name, entry, columns, ends):
    entry = table(path, f"matrix.{name}", entry)
    where = f"matrix.{name}"
    taps = entry.get("taps")
    if not isinstance(taps, list) or sorted(taps) != list(range(columns)):
        raise DesignError(f"{path}: {where}.taps = {taps!r} must name every column 0 to {columns - 1} once")
    pads = entry.get("pads")
    if not isinstance(pads, list) or len(pads) != columns:
        raise DesignError(f"{path}: {where}.pads must be a list of {columns} entries (null for no pad)")
    spirals = entry.get("spirals")
    if not isinstance(spirals, list) or len(spirals) != columns + 1:
        raise DesignError(f"{path}: {where}.spirals must be a list of {columns + 1} entries, "
                          f"from the start of the line to its end")
    pad_parts = tuple(optional(path, f"{where}.pads[{k}]", "cap", value) for k, value in enumerate(pads))
    spiral_parts = []
    for k, value in enumerate(spirals):
        if value is None and 0 < k < columns:
            raise DesignError(f"{path}: {where}.spirals[{k}] joins two taps and can't be null")
        spiral_parts.append(optional(path, f"{where}.spirals[{k}]", "ind", value))
    return Line(tuple(int(tap) for tap in taps), pad_parts, tuple(spiral_parts),
                ends(path, where, entry))


def gate_ends(path, where, entry):
    termination = table(path, f"{where}.termination", entry.get("termination"))
    r1 = optional(path, f"{where}.termination.r1", "res", termination.get("r1"), "rppd")
    l1 = optional(path, f"{where}.termination.l1", "ind", termination.get("l1"))
    if (r1 is None) != (l1 is None):
        raise DesignError(f"{path}: {where}.termination needs both r1 and l1, or neither")
    return {
        "input_block": part(path, f"{where}.input_block", "cap", entry.get("input_block")),
        "r1": r1,
        "l1": l1,
        "r2": part(path, f"{where}.termination.r2", "res", termination.get("r2"), "rppd"),
        "block": part(path, f"{where}.termination.block", "cap", termination.get("block")),
        "feed": part(path, f"{where}.feed", "res", entry.get("feed"), "rhigh"),
    }


def reverse_end(path, where, entry, required):
    reverse = entry.get("reverse")
    if reverse is None and not required:
        return None
    reverse = table(path, f"{where}.reverse", reverse)
    return {"r": part(path, f"{where}.reverse.r", "res", reverse.get("r"), "rppd"),
            "block": part(path, f"{where}.reverse.block", "cap", reverse.get("block"))}


def central_ends(path, where, entry):
    reverse = reverse_end(path, where, entry, required=False)
    if reverse is None and entry["spirals"][0] is not None:
        raise DesignError(f"{path}: {where}.spirals[0] must be null where the reverse end is open")
    decoupler = entry.get("decoupler")
    if decoupler is not None:
        decoupler = table(path, f"{where}.decoupler", decoupler)
        decoupler = {"c": part(path, f"{where}.decoupler.c", "cap", decoupler.get("c")),
                     "r": part(path, f"{where}.decoupler.r", "res", decoupler.get("r"), "rppd")}
    return {"reverse": reverse, "r6": part(path, f"{where}.r6", "res", entry.get("r6"), "rppd"),
            "decoupler": decoupler}


def output_ends(path, where, entry):
    return {"reverse": reverse_end(path, where, entry, required=True),
            "choke": part(path, f"{where}.choke", "ind", entry.get("choke")),
            "output_block": part(path, f"{where}.output_block", "cap", entry.get("output_block"))}


def amplifier(path):
    """The whole amplifier of a design file, every entry checked."""
    return amplifier_from(load(path), path)


def amplifier_from(design, path):
    """The whole amplifier of a design already read; path names it in messages."""
    from cartis.cells import CELLS

    if not isinstance(design, dict) or not isinstance(design.get("cells"), dict):
        raise DesignError(f"{path}: no 'cells' table")
    matrix = table(path, "matrix", design.get("matrix"))
    shape = table(path, "matrix.shape", matrix.get("shape"))
    columns = shape.get("columns")
    if isinstance(columns, bool) or columns != 3:
        raise DesignError(f"{path}: matrix.shape.columns = {columns!r} is not a supported shape (3)")
    s = number(path, "matrix.shape.s", shape.get("s"), above=1)
    supply = table(path, "matrix.supply", matrix.get("supply"))
    vdd = number(path, "matrix.supply.vdd", supply.get("vdd"), above=0)
    inductance = number(path, "matrix.supply.inductance", supply.get("inductance"), minimum=0)

    cells = {}
    for base in COLUMN_CELLS:
        for index in range(columns):
            name = f"{base}_{index}"
            entry = table(path, f"cells.{name}", design["cells"].get(name))
            parts = {}
            for unit in CELLS[base]["devices"]:
                kind = unit.kind
                parts[unit.size] = part(path, f"cells.{name}.{unit.size}", kind, entry.get(unit.size),
                                        unit.model, current=kind == "mos")
            cells[name] = parts

    return Amplifier(
        path=str(path), columns=columns, s=s, vdd=vdd, supply_inductance=inductance, cells=cells,
        gate=line(path, "gate_line", matrix.get("gate_line"), columns, gate_ends),
        central=line(path, "central_line", matrix.get("central_line"), columns, central_ends),
        output=line(path, "output_line", matrix.get("output_line"), columns, output_ends),
        bias=design["cells"].get("bias_cell"),
    )
