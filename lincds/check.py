"""Checks of the sized OTA against the sign-off run's bench on the extracted netlist."""

import csv
import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

from lincds import equations, tomlfile
from lincds.units import positive_number


class CheckError(ValueError):
    pass


LIMIT = 0.20
FACTOR = 2.0

PREDICTION_COLUMNS = ("corner", "gbw_hz", "a1", "a3", "a1_over_a3", "supply_ua", "current_na")
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
VALUES_ROWS = ("ota_a1", "ota_gbw", "ota_a3", "ota_a1_over_a3", "ota_supply", "ota_bias_current")
SIZES_INPUT = "build/sizes/ia.sizes.toml"

# figure -> (predicted column, sign-off row, unit)
FIGURES = {
    "gbw": ("gbw_hz", "ota_gbw", "Hz"),
    "a1": ("a1", "ota_a1", ""),
    "a3": ("a3", "ota_a3", ""),
    "a1_over_a3": ("a1_over_a3", "ota_a1_over_a3", ""),
    "supply": ("supply_ua", "ota_supply", "uA"),
    "current": ("current_na", "ota_bias_current", "nA"),
}

PREDICTION_ROW = "lincds:miss:prediction_"
OFFSET_ROW = "lincds:miss:offset_bound_"


def _text(path, what):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: {what} not found")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise CheckError(f"{path}: {what} is not UTF-8 text") from None


def _number(text, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise CheckError(f"{where}: {text!r} is not a number") from None


def _positive(text, where):
    value = _number(text, where)
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"{where}: {text!r} is not a positive number")
    return value


def _every_corner(table, corners, path, what):
    missing = [corner for corner in corners if corner not in table]
    if missing:
        raise CheckError(f"{path}: no {what} at {', '.join(missing)}")
    return {corner: table[corner] for corner in corners}


# readers

def read_predictions(path, corners):
    lines = _text(path, "predictions file").splitlines()
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    try:
        rows = list(csv.reader(lines))
    except csv.Error as reason:
        raise CheckError(f"{path}: not valid CSV ({reason})") from None
    if not rows or tuple(rows[0]) != PREDICTION_COLUMNS:
        raise CheckError(f"{path}: expected the header {','.join(PREDICTION_COLUMNS)}")

    table = {}
    for row in rows[1:]:
        if len(row) != len(PREDICTION_COLUMNS):
            raise CheckError(f"{path}: cannot read the row {','.join(row)!r}")
        corner = row[0]
        if corner in table:
            raise CheckError(f"{path}: corner {corner} appears a second time")
        table[corner] = {column: _positive(text, f"{path}: {column} at {corner}")
                         for column, text in zip(PREDICTION_COLUMNS[1:], row[1:])}
    return _every_corner(table, corners, path, "prediction")


def read_values(path, corners):
    reader = csv.DictReader(_text(path, "sign-off values").splitlines())
    try:
        if reader.fieldnames is None or not set(VALUES_COLUMNS) <= set(reader.fieldnames):
            raise CheckError(f"{path}: expected the columns {','.join(VALUES_COLUMNS)}")
        table = {}
        for row in reader:
            if row["row"] not in VALUES_ROWS:
                continue
            where = f"{path}:{reader.line_num}"
            if None in row or None in row.values():
                raise CheckError(f"{where}: cannot read the row of {row['row']}")
            name, corner = row["row"], row["where"]
            if row["netlist"] != "layout":
                raise CheckError(f"{where}: {name} at {corner} comes from the {row['netlist']!r} "
                                 f"netlist, not the extracted layout")
            values = table.setdefault(corner, {})
            if name in values:
                raise CheckError(f"{where}: {name} at {corner} appears a second time")
            values[name] = _positive(row["value"], f"{where}: {name} at {corner}")
    except csv.Error as reason:
        raise CheckError(f"{path}: not valid CSV ({reason})") from None

    table = _every_corner(table, corners, path, "OTA row")
    for corner, values in table.items():
        missing = [name for name in VALUES_ROWS if name not in values]
        if missing:
            raise CheckError(f"{path}: no {', '.join(missing)} at {corner}")
    return table


def check_report(path, sizes_path):
    try:
        report = json.loads(_text(path, "sign-off report"))
    except json.JSONDecodeError as reason:
        raise CheckError(f"{path}: not valid JSON ({reason})") from None
    if not isinstance(report, dict):
        raise CheckError(f"{path}: not a sign-off report")
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or SIZES_INPUT not in inputs:
        raise CheckError(f"{path}: no hash of {SIZES_INPUT} among the inputs")
    checks = report.get("checks")
    if not isinstance(checks, dict) or "spec" not in checks:
        raise CheckError(f"{path}: the run has no spec check")

    sizes_path = Path(sizes_path)
    if not sizes_path.is_file():
        raise CheckError(f"{sizes_path}: sizes file not found")
    digest = hashlib.sha256(sizes_path.read_bytes()).hexdigest()
    if inputs[SIZES_INPUT] != digest:
        raise CheckError(f"{path}: the sign-off run was made from other sizes than {sizes_path}; "
                         f"run it again")


def read_pending(path, prefix):
    rows = {}
    for number, line in enumerate(_text(path, "pending list").splitlines(), 1):
        parts = line.split(None, 1)
        if not parts or not parts[0].startswith(prefix):
            continue
        key = parts[0]
        if len(parts) < 2:
            raise CheckError(f"{path}:{number}: {key} gives no reason")
        if key in rows:
            raise CheckError(f"{path}:{number}: {key} is listed a second time")
        rows[key] = parts[1].strip()
    return rows


def sort_misses(misses, pending):
    """Misses that are not listed, and listed rows that are no miss."""
    return [key for key in misses if key not in pending], [key for key in pending if key not in misses]


# predictions

def deviation(predicted, simulated):
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if not positive_number(value):
            raise CheckError(f"{name} value {value!r} is not a positive number")
    return predicted / simulated - 1


@dataclass(frozen=True)
class Comparison:
    corner: str
    figure: str
    predicted: float
    simulated: float

    @property
    def deviation(self):
        return deviation(self.predicted, self.simulated)

    @property
    def miss(self):
        return abs(self.deviation) > LIMIT

    @property
    def row(self):
        return f"{PREDICTION_ROW}{self.figure}_{self.corner}"


def largest(comparisons):
    if not comparisons:
        raise CheckError("no figure was compared")
    return max(comparisons, key=lambda comparison: abs(comparison.deviation))


def predictions(predictions_path, sizes_path, values_path, report_path, corners):
    check_report(report_path, sizes_path)
    predicted = read_predictions(predictions_path, corners)
    values = read_values(values_path, corners)
    return [Comparison(corner, figure, predicted[corner][column], values[corner][row])
            for corner in corners for figure, (column, row, _) in FIGURES.items()]


# offset bound

@dataclass(frozen=True)
class OffsetBound:
    corner: str
    a1: float
    a3: float
    eq3: float
    eq5: float

    @property
    def ratio(self):
        return self.eq3 / self.eq5

    @property
    def fails(self):
        return self.eq3 > FACTOR * self.eq5

    @property
    def row(self):
        return f"{OFFSET_ROW}{self.corner}"

    def message(self):
        return (f"offset bound: at {self.corner} eq. 3 gives {self.eq3 * 1e6:.1f} uV, which is more than "
                f"twice the eq. 5 bound of {self.eq5 * 1e6:.1f} uV ({self.ratio:.2f} times)")


def offset_bound(corner, a1, a3, gain, offset_main, feedthrough_aux):
    return OffsetBound(corner, a1, a3,
                       equations.equivalent_offset(a1, a3, gain, offset_main, feedthrough_aux),
                       equations.offset_bound(a1, offset_main, feedthrough_aux))


def offset_bounds(values_path, report_path, design, sizes_path):
    corners = [corner.name for corner in design.ci_corners]
    check_report(report_path, sizes_path)
    values = read_values(values_path, corners)
    return [offset_bound(corner, values[corner]["ota_a1"], values[corner]["ota_a3"], design.gain,
                         design["offsets.main_mv"], design["offsets.aux_feedthrough_mv"])
            for corner in corners]


def largest_ratio(bounds):
    if not bounds:
        raise CheckError("no corner was checked")
    return max(bounds, key=lambda bound: bound.ratio)
