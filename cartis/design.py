import json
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
    if not isinstance(entry, dict):
        raise DesignError(f"{path}: cells.{cell}.{name} is not a table")
    for key in DEVICE_KEYS[kind]:
        where = f"{path}: cells.{cell}.{name}.{key}"
        if key not in entry:
            raise DesignError(f"{where} is missing")
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{where} = {value!r} is not a number")
        if value <= 0:
            raise DesignError(f"{where} = {value!r} must be positive")
        if key in ("ng", "nr_r") and value != int(value):
            raise DesignError(f"{where} = {value!r} must be a whole number")
    return entry
