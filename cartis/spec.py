"""The YAML specification of a block: shape, band, supply, corners, the locked limits, the sizing targets and the
crossings with the corners of the kit's resistors and capacitors."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from cartis.sweep import CORNERS as PROCESSES
from cartis.sweep import TEMPERATURES

BLOCK = "matrix_da"
KIT = "ihp-sg13g2"
SHAPE = {"columns": 3, "tiers": 2, "s": 3}
KEYS = ("block", "kit", "shape", "band", "z0", "supply", "corners", "limits", "targets", "crossings",
        "crossing_targets")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9, "T": 1e12}
# degrees and decibels take no prefix, so "mC" or "kdB" are refused
UNPREFIXED = ("C", "dB")
QUANTITY = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([A-Za-z]+2?)")

# each row: the side that bounds it and its unit ("" for a bare number such as K)
LIMIT_ROWS = {
    "s21_min_db": ("min", "dB"),
    "s11_max_db": ("max", "dB"),
    "s22_max_db": ("max", "dB"),
    "nf_avg_db": ("max", "dB"),
    "k_min": ("min", ""),
    "delta_max": ("max", ""),
    "idd_typical_ma": ("max", "A"),
    "idd_worst_ma": ("max", "A"),
}
TARGET_ROWS = {**LIMIT_ROWS, "area_mm2": ("max", "m2")}
CROSSING_ROWS = {name: LIMIT_ROWS[name] for name in ("s21_min_db", "nf_avg_db")}
# rows that hold at one corner, named under "at"
SINGLE_CORNER = ("idd_typical_ma",)
# the kit's corners of its resistor and capacitor models
RESISTORS = ("res_bcs", "res_wcs")
CAPACITORS = ("cap_bcs", "cap_wcs")
CROSSING_KEYS = ("name", "process", "resistors", "capacitors", "temperature", "supply", "judged")
SNAKE_CASE = re.compile(r"[a-z][a-z0-9]*(?:_[a-z0-9]+)*")
MISSING = object()


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    temperature: float
    vdd: float

    @property
    def label(self):
        return f"{self.process} {self.temperature:g} C {self.vdd:g} V"


@dataclass(frozen=True)
class Crossing:
    """A process corner crossed with corners of the resistors and capacitors; judged ones bind the sizing."""

    name: str
    process: str
    resistors: str
    capacitors: str
    temperature: float
    vdd: float
    judged: bool

    @property
    def corner(self):
        return Corner(self.process, self.temperature, self.vdd)

    @property
    def label(self):
        return f"{self.corner.label} {self.resistors} {self.capacitors}"


@dataclass(frozen=True)
class Bound:
    """One row, in SI units (dB and K as plain numbers); strict excludes the bound itself."""

    name: str
    minimum: float | None
    maximum: float | None
    strict: bool = False
    at: Corner | None = None

    @property
    def value(self):
        return self.minimum if self.minimum is not None else self.maximum

    @property
    def least_is_worst(self):
        return self.minimum is not None

    def met(self, value):
        if self.minimum is not None:
            return value > self.minimum if self.strict else value >= self.minimum
        return value < self.maximum if self.strict else value <= self.maximum

    def text(self, scale=1.0, unit=""):
        if self.minimum is not None:
            sign = ">" if self.strict else ">="
        else:
            sign = "<" if self.strict else "<="
        return f"{sign} {self.value / scale:g}{' ' + unit if unit else ''}"


@dataclass(frozen=True)
class Spec:
    path: str
    block: str
    kit: str
    columns: int
    tiers: int
    s: float
    band: tuple
    z0: float
    vdd: float
    vdd_low: float
    vdd_high: float
    supply_inductance: float
    processes: tuple
    temperatures: tuple
    supplies: tuple
    hot_temperature: float
    limits: dict
    targets: dict
    crossings: tuple
    crossing_targets: dict


class Reader:
    def __init__(self, path, data):
        self.path = path
        self.data = data

    def refused(self, key, value, reason):
        return SpecError(f"{self.path}: {key} = {value!r} {reason}")

    def get(self, key):
        value = self.data
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise SpecError(f"{self.path}: {key} is missing")
            value = value[part]
        return value

    def table(self, key, allowed):
        value = self.get(key)
        if not isinstance(value, dict):
            raise self.refused(key, value, "is not a table")
        unknown = [name for name in value if name not in allowed]
        if unknown:
            raise SpecError(f"{self.path}: {key}.{unknown[0]} is not a key of {key} ({', '.join(allowed)})")
        return value

    def word(self, key, choices, value=MISSING):
        value = self.get(key) if value is MISSING else value
        if not isinstance(value, str) or value not in choices:
            raise self.refused(key, value, f"is not one of {', '.join(choices)}")
        return value

    def quantity(self, key, unit, value=MISSING, positive=False):
        """A value written with its unit ("1.08 V", "1 GHz") in SI; dB and bare figures may be plain numbers."""
        value = self.get(key) if value is MISSING else value
        if isinstance(value, bool):
            raise self.refused(key, value, "is not a number")
        if isinstance(value, (int, float)) and unit in ("", "dB"):
            number = float(value)
        elif unit == "":
            raise self.refused(key, value, "is not a plain number")
        elif not isinstance(value, str):
            raise self.refused(key, value, f"has no unit ({unit})")
        else:
            found = QUANTITY.fullmatch(value.strip())
            if not found:
                raise self.refused(key, value, f"is not a number with a unit ({unit})")
            scale = unit_scale(found.group(2), unit)
            if scale is None:
                raise self.refused(key, value, f"has a unit that can't be read as {unit}")
            number = float(found.group(1)) * scale
        if not math.isfinite(number):
            raise self.refused(key, value, "is not a finite number")
        if positive and number <= 0:
            raise self.refused(key, value, "must be positive")
        return number

    def quantities(self, key, unit):
        values = self.get(key)
        if not isinstance(values, list) or not values:
            raise self.refused(key, values, "is not a list")
        numbers = tuple(self.quantity(key, unit, value) for value in values)
        for index, number in enumerate(numbers):
            if any(same(number, other) for other in numbers[:index]):
                raise self.refused(key, values[index], "is listed twice")
        return numbers


def unit_scale(written, unit):
    if written == unit:
        return 1.0
    if unit in UNPREFIXED or written[1:] != unit or written[0] not in PREFIXES:
        return None
    return PREFIXES[written[0]] ** (2 if unit == "m2" else 1)


def same(a, b):
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpecError(f"{path}: no such specification file") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise SpecError(f"{path}: not YAML ({error})") from None
    if not isinstance(data, dict):
        raise SpecError(f"{path}: not a table of keys")
    reader = Reader(path, data)
    unknown = [key for key in data if key not in KEYS]
    if unknown:
        raise SpecError(f"{path}: {unknown[0]} is not a key of a specification ({', '.join(KEYS)})")

    block = reader.word("block", (BLOCK,))
    kit = reader.word("kit", (KIT,))

    # shape
    reader.table("shape", tuple(SHAPE))
    for key, supported in SHAPE.items():
        value = reader.get(f"shape.{key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != supported:
            raise reader.refused(f"shape.{key}", value, "is not a supported shape (3 columns, 2 tiers, S = 3)")

    # band and impedance
    reader.table("band", ("low", "high"))
    low = reader.quantity("band.low", "Hz", positive=True)
    high = reader.quantity("band.high", "Hz", positive=True)
    if high <= low:
        raise reader.refused("band.high", reader.get("band.high"), "must lie above band.low")
    z0 = reader.quantity("z0", "ohm", positive=True)

    # supply
    reader.table("supply", ("nominal", "low", "high", "inductance"))
    vdd = reader.quantity("supply.nominal", "V", positive=True)
    vdd_low = reader.quantity("supply.low", "V", positive=True)
    vdd_high = reader.quantity("supply.high", "V", positive=True)
    if vdd_low >= vdd:
        raise reader.refused("supply.low", reader.get("supply.low"), "must lie below supply.nominal")
    if vdd_high <= vdd:
        raise reader.refused("supply.high", reader.get("supply.high"), "must lie above supply.nominal")
    inductance = reader.quantity("supply.inductance", "H", positive=True)

    # corners
    reader.table("corners", ("processes", "temperatures", "supplies", "hot"))
    processes = reader.get("corners.processes")
    if not isinstance(processes, list) or not processes:
        raise reader.refused("corners.processes", processes, "is not a list")
    for index, process in enumerate(processes):
        reader.word("corners.processes", PROCESSES, process)
        if process in processes[:index]:
            raise reader.refused("corners.processes", process, "is listed twice")
    coldest, hottest = min(TEMPERATURES), max(TEMPERATURES)
    temperatures = reader.quantities("corners.temperatures", "C")
    for value, number in zip(reader.get("corners.temperatures"), temperatures):
        if not coldest <= number <= hottest:
            raise reader.refused("corners.temperatures", value, f"lies outside the swept {coldest} to {hottest} C")
    supplies = reader.quantities("corners.supplies", "V")
    for value, number in zip(reader.get("corners.supplies"), supplies):
        if not vdd_low - 1e-12 <= number <= vdd_high + 1e-12:
            raise reader.refused("corners.supplies", value, f"lies outside supply.low to supply.high "
                                                            f"({vdd_low:g} to {vdd_high:g} V)")
    hot = reader.quantity("corners.hot", "C")
    if not max(temperatures) < hot <= hottest:
        raise reader.refused("corners.hot", reader.get("corners.hot"),
                             f"must lie above every corner temperature and at most {hottest} C")

    corners = (tuple(processes), temperatures, supplies)
    limits = bounds(reader, "limits", LIMIT_ROWS, corners)
    targets = bounds(reader, "targets", TARGET_ROWS, corners)

    # crossings with the passives' corners, optional but only as a pair
    if "crossings" in data or "crossing_targets" in data:
        found = crossings(reader, tuple(processes), (vdd_low, vdd_high))
        crossing_targets = bounds(reader, "crossing_targets", CROSSING_ROWS, corners)
    else:
        found, crossing_targets = (), {}
    return Spec(path=str(path), block=block, kit=kit, columns=SHAPE["columns"], tiers=SHAPE["tiers"],
                s=float(SHAPE["s"]), band=(low, high), z0=z0, vdd=vdd, vdd_low=vdd_low, vdd_high=vdd_high,
                supply_inductance=inductance, processes=tuple(processes), temperatures=temperatures,
                supplies=supplies, hot_temperature=hot, limits=limits, targets=targets, crossings=found,
                crossing_targets=crossing_targets)


def crossings(reader, processes, supply):
    entries = reader.get("crossings")
    if not isinstance(entries, list) or not entries:
        raise reader.refused("crossings", entries, "is not a list")
    coldest, hottest = min(TEMPERATURES), max(TEMPERATURES)
    low, high = supply
    found = []
    for index, entry in enumerate(entries):
        key = f"crossings[{index}]"
        if not isinstance(entry, dict):
            raise reader.refused(key, entry, "is not a table")
        unknown = [name for name in entry if name not in CROSSING_KEYS]
        if unknown:
            raise SpecError(f"{reader.path}: {key}.{unknown[0]} is not a key of a crossing "
                            f"({', '.join(CROSSING_KEYS)})")
        missing = [name for name in CROSSING_KEYS if name not in entry and name != "judged"]
        if missing:
            raise SpecError(f"{reader.path}: {key}.{missing[0]} is missing")

        name = entry["name"]
        if not isinstance(name, str) or not SNAKE_CASE.fullmatch(name):
            raise reader.refused(f"{key}.name", name, "is not a snake_case name")
        if any(crossing.name == name for crossing in found):
            raise reader.refused(f"{key}.name", name, "is listed twice")
        key = f"crossings.{name}"
        process = reader.word(f"{key}.process", processes, entry["process"])
        resistors = reader.word(f"{key}.resistors", RESISTORS, entry["resistors"])
        capacitors = reader.word(f"{key}.capacitors", CAPACITORS, entry["capacitors"])
        temperature = reader.quantity(f"{key}.temperature", "C", entry["temperature"])
        if not coldest <= temperature <= hottest:
            raise reader.refused(f"{key}.temperature", entry["temperature"],
                                 f"lies outside the swept {coldest} to {hottest} C")
        vdd = reader.quantity(f"{key}.supply", "V", entry["supply"])
        if not low - 1e-12 <= vdd <= high + 1e-12:
            raise reader.refused(f"{key}.supply", entry["supply"],
                                 f"lies outside supply.low to supply.high ({low:g} to {high:g} V)")
        judged = entry.get("judged", False)
        if not isinstance(judged, bool):
            raise reader.refused(f"{key}.judged", judged, "is not true or false")
        found.append(Crossing(name, process, resistors, capacitors, temperature, vdd, judged))
    return tuple(found)


def bounds(reader, group, rows, corners):
    reader.table(group, tuple(rows))
    found = {}
    for name, (side, unit) in rows.items():
        key = f"{group}.{name}"
        allowed = (side, "strict", "at") if name in SINGLE_CORNER else (side, "strict")
        entry = reader.table(key, allowed)
        if side not in entry:
            raise SpecError(f"{reader.path}: {key}.{side} is missing")
        value = reader.quantity(f"{key}.{side}", unit, positive=unit in ("A", "m2"))
        strict = entry.get("strict", False)
        if not isinstance(strict, bool):
            raise reader.refused(f"{key}.strict", strict, "is not true or false")
        at = corner_at(reader, f"{key}.at", corners) if name in SINGLE_CORNER else None
        found[name] = Bound(name, value if side == "min" else None, value if side == "max" else None, strict, at)
    return found


def corner_at(reader, key, corners):
    processes, temperatures, supplies = corners
    reader.table(key, ("process", "temperature", "supply"))
    process = reader.word(f"{key}.process", processes)
    temperature = reader.quantity(f"{key}.temperature", "C")
    if not any(same(temperature, value) for value in temperatures):
        raise reader.refused(f"{key}.temperature", reader.get(f"{key}.temperature"),
                             "is not one of corners.temperatures")
    vdd = reader.quantity(f"{key}.supply", "V")
    if not any(same(vdd, value) for value in supplies):
        raise reader.refused(f"{key}.supply", reader.get(f"{key}.supply"), "is not one of corners.supplies")
    return Corner(process, temperature, vdd)


def corners(spec):
    """Every combination of process, temperature and supply."""
    return [Corner(process, temperature, vdd) for process in spec.processes for temperature in spec.temperatures
            for vdd in spec.supplies]


def hot_corners(spec):
    return [Corner(process, spec.hot_temperature, vdd) for process in spec.processes for vdd in spec.supplies]
