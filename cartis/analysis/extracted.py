"""The table of the extracted column cells (design/parasitics.json) read for the matrix model: the extra
capacitance on each net of a column cell, per um of the width of the device it is counted on."""

import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

from cartis import line_parasitics, parasitics
from cartis.analysis.common import AnalysisError

RESISTANCE = "ohm um"
# fit: one figure per tier, so that a search scales it with the width it tries; columns: each cell's own
CHOICES = ("fit", "columns")


@dataclass(frozen=True)
class Figure:
    name: str
    net: str
    device: str
    fit: float
    columns: tuple


@dataclass(frozen=True)
class Parasitics:
    path: str
    cells: tuple  # (base cell, its capacitance figures), so that the table can key a cache
    frequency: float  # Hz, where the figures were taken
    choice: str = "fit"
    # every figure as a capacitance to vss on the net the table names, without the model's placement
    shunts_only: bool = False
    # the drawn lines' parasitics (cartis.line_parasitics.frozen), empty where the lines are judged as schematics
    lines: tuple = ()

    def capacitances(self, base, k, widths):
        """(net, farads) of every capacitance figure of column k; widths are the cell's device widths in um."""
        found = []
        for figure in dict(self.cells)[base]:
            if self.choice == "fit":
                per_um = figure.fit
            elif k < len(figure.columns):
                per_um = figure.columns[k]
            else:
                raise AnalysisError(f"{self.path}: {base}.{figure.name} holds {len(figure.columns)} columns, "
                                    f"so column {k} has no figure of its own")
            found.append((figure.net, per_um * widths[figure.device] * 1e-15))
        return found


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AnalysisError(f"{where} = {value!r} is not a number")
    return float(value)


def figure(path, base, expected, entry):
    where = f"{path}: {base}.{expected.name}"
    if not isinstance(entry, dict):
        raise AnalysisError(f"{where} is not a table")
    for key in ("net", "per", "unit", "fit", "columns"):
        if key not in entry:
            raise AnalysisError(f"{where}.{key} is missing")
    wanted = {"net": expected.net, "per": expected.device, "unit": parasitics.unit(expected)}
    for key, value in wanted.items():
        if entry[key] != value:
            raise AnalysisError(f"{where}.{key} is {entry[key]!r}, where the model reads {value!r}")
    fit = number(entry["fit"], f"{where}.fit")
    columns = entry["columns"]
    if not isinstance(columns, list) or not columns:
        raise AnalysisError(f"{where}.columns = {columns!r} is not a list of figures")
    columns = tuple(number(value, f"{where}.columns[{index}]") for index, value in enumerate(columns))
    if expected.kind == "source":
        # the model holds no resistance between a grounded source and vss to put it in
        if fit != 0 or any(columns):
            raise AnalysisError(f"{where}: a source resistance of {fit:g} {RESISTANCE} (columns "
                                f"{', '.join(f'{value:g}' for value in columns)}) can't be modelled, only 0")
        return None
    return Figure(expected.name, expected.net, expected.device, fit, columns)


def read(table, path="the table", choice="fit", shunts_only=False):
    """The capacitance figures of a loaded table; a missing, unknown or garbled entry raises AnalysisError."""
    if choice not in CHOICES:
        raise AnalysisError(f"figure choice {choice!r} is not one of {', '.join(CHOICES)}")
    if not isinstance(table, dict):
        raise AnalysisError(f"{path}: not a table of cells")
    conditions = table.get("conditions")
    if not isinstance(conditions, dict) or "frequency_hz" not in conditions:
        raise AnalysisError(f"{path}: conditions.frequency_hz is missing")
    frequency = number(conditions["frequency_hz"], f"{path}: conditions.frequency_hz")
    if frequency <= 0:
        raise AnalysisError(f"{path}: conditions.frequency_hz = {frequency:g} must be above 0")
    unknown = sorted(set(table) - {"about", "conditions", *parasitics.FIGURES})
    if unknown:
        raise AnalysisError(f"{path}: {', '.join(unknown)} is no column cell of the model "
                            f"({', '.join(parasitics.FIGURES)})")
    cells = {}
    for base, expected in parasitics.FIGURES.items():
        if base not in table:
            raise AnalysisError(f"{path}: {base} is missing")
        entries = table[base]
        if not isinstance(entries, dict):
            raise AnalysisError(f"{path}: {base} is not a table")
        names = [item.name for item in expected]
        unknown = sorted(set(entries) - set(names))
        if unknown:
            raise AnalysisError(f"{path}: {base}.{unknown[0]} is no figure of {base} ({', '.join(names)})")
        found = []
        for item in expected:
            if item.name not in entries:
                raise AnalysisError(f"{path}: {base}.{item.name} is missing")
            read_figure = figure(path, base, item, entries[item.name])
            if read_figure is not None:
                found.append(read_figure)
        cells[base] = tuple(found)
    return Parasitics(str(path), tuple(cells.items()), frequency, choice, shunts_only)


def load(path, choice="fit", shunts_only=False, lines=None):
    """The extracted cells' table, and with lines the drawn lines' table (design/line_parasitics.json) too."""
    found = load_cells(path, choice, shunts_only)
    if lines is None:
        return found
    try:
        table = line_parasitics.frozen(line_parasitics.load(lines))
    except line_parasitics.LineParasiticsError as error:
        raise AnalysisError(str(error)) from None
    return dataclasses.replace(found, lines=table)


def load_key(key):
    """None, the extracted cells' table by its path, or both tables for a pair (cells' path, lines' path), as
    cartis size and cartis predict pass them to their workers."""
    if key is None:
        return None
    if isinstance(key, tuple):
        return load(key[0], lines=key[1])
    return load(key)


def load_cells(path, choice="fit", shunts_only=False):
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"{path}: no such table of parasitics")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise AnalysisError(f"{path}: not JSON ({error})") from None
    return read(table, path, choice, shunts_only)
