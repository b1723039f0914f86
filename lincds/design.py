"""Design inputs of the instrumentation amplifier (design/ia.toml), in SI units."""

import math
from dataclasses import dataclass
from pathlib import Path

from lincds import clock as clocks
from lincds import tomlfile
from lincds.units import positive_number

PICO = 1e-12
MILLI = 1e-3
MICRO = 1e-6
FEMTO = 1e-15


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nominal"
    cap: str = "nominal"


# table -> key -> (kind, scale to SI)
SCHEMA = {
    "gain": {"closed_loop": ("whole", 1)},
    "capacitors": {"unit_pf": ("positive", PICO), "input_units": ("whole", 1),
                   "feedback_units": ("whole", 1), "hold_units_min": ("whole", 1),
                   "hold_units_max": ("whole", 1), "cmfb_units": ("whole", 1)},
    "load": {"sample_hold_pf": ("positive", PICO), "adc_pf": ("positive", PICO),
             "wiring_pf": ("positive", PICO), "input_wiring_pf": ("positive", PICO),
             "ota_output_pf": ("positive", PICO), "ota_mirror_pf": ("positive", PICO),
             "ota_aux_pf": ("positive", PICO)},
    "settling": {"epsilon_phase2": ("fraction", 1), "epsilon_phase1": ("fraction", 1),
                 "margin": ("margin", 1)},
    "offsets": {"main_mv": ("positive", MILLI), "aux_feedthrough_mv": ("positive", MILLI),
                "phase1_charge_mv": ("positive", MILLI), "pair_area_um2": ("positive", 1)},
    "ota": {"a1_min": ("positive", 1), "output_low_v": ("positive", 1),
            "output_headroom_v": ("positive", 1), "vrefi_margin_mv": ("positive", MILLI)},
    "supply": {"limit_ua": ("positive", MICRO)},
    "switches": {"series_max_mohm": ("positive", 1e6), "source_kohm": ("positive", 1e3),
                 "boost_ratio": ("fraction", 1), "boost_parasitic_ff": ("positive", FEMTO),
                 "closing_charge_fc": ("positive", FEMTO), "closing_level_v": ("positive", 1)},
}
TOP_KEYS = {"corners", "clock", *SCHEMA}
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}


def _value(kind, value, where):
    if kind == "whole":
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DesignError(f"{where}: expected a whole number of at least 1, got {value!r}")
        return value
    if not positive_number(value):
        raise DesignError(f"{where}: expected a positive number, got {value!r}")
    if kind == "fraction" and not value < 1:
        raise DesignError(f"{where}: expected a fraction below 1, got {value!r}")
    if kind == "margin" and value < 1:
        raise DesignError(f"{where}: expected a margin of at least 1, got {value!r}")
    return float(value)


def _tables(data, path):
    values = {}
    for table, keys in SCHEMA.items():
        where = f"{path}: [{table}]"
        section = data.get(table)
        if not isinstance(section, dict):
            raise DesignError(f"{where} is missing")
        missing = [key for key in keys if key not in section]
        if missing:
            raise DesignError(f"{where}: missing {', '.join(missing)}")
        unknown = sorted(section.keys() - keys.keys())
        if unknown:
            raise DesignError(f"{where}: unknown key {', '.join(unknown)}")
        for key, (kind, scale) in keys.items():
            number = _value(kind, section[key], f"{where} {key}")
            values[f"{table}.{key}"] = number * scale if kind != "whole" else number
    return values


def _corner(entry, source):
    if not isinstance(entry, dict):
        raise DesignError(f"{source}: a [[corner]] is not a table")
    name = entry.get("name", "?")
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
    if missing:
        raise DesignError(f"{source}: corner {name} has no {', '.join(missing)}")
    levels = {}
    for key in ("res", "cap"):
        level = entry.get(key, "nominal")
        if level not in ("low", "nominal", "high"):
            raise DesignError(f"{source}: corner {name} {key} = {level!r}, expected low or high")
        levels[key] = level
    for key in ("vdd", "temp"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"{source}: corner {name} {key} = {value!r} is not a number")
    if entry["vdd"] <= 0:
        raise DesignError(f"{source}: corner {name} vdd = {entry['vdd']!r} is not positive")
    return Corner(str(name), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                  levels["res"], levels["cap"])


def read_corners(paths, root):
    corners = {}
    for name in paths:
        source = Path(root) / name
        data = tomlfile.read(source, DesignError, "limits file")
        entries = data.get("corner")
        if not isinstance(entries, list) or not entries:
            raise DesignError(f"{source}: no [[corner]] entries")
        for entry in entries:
            corner = _corner(entry, source)
            if corners.get(corner.name, corner) != corner:
                raise DesignError(f"{source}: corner {corner.name} differs from the one read before")
            corners[corner.name] = corner
    return tuple(corners.values())


@dataclass(frozen=True)
class Design:
    path: Path
    corners: tuple
    ci_corners: tuple
    clock: clocks.Clock
    values: dict

    def __getitem__(self, key):
        return self.values[key]

    @property
    def gain(self):
        return self.values["gain.closed_loop"]

    @property
    def unit(self):
        return self.values["capacitors.unit_pf"]


def load(path, root=None):
    path = Path(path)
    root = Path(root) if root is not None else Path.cwd()
    data = tomlfile.read(path, DesignError, "design file")
    unknown = sorted(data.keys() - TOP_KEYS)
    if unknown:
        raise DesignError(f"{path}: unknown table or key {', '.join(unknown)}")
    if "clock" not in data:
        raise DesignError(f"{path}: no [clock] table")
    try:
        clock = clocks.from_table(data["clock"], f"{path}: clock")
    except clocks.ClockError as error:
        raise DesignError(str(error)) from None
    values = _tables(data, path)
    paths = data.get("corners")
    if not isinstance(paths, list) or not paths or not all(isinstance(item, str) for item in paths):
        raise DesignError(f"{path}: corners must list the specification's limits files")
    corners = read_corners(paths, root)
    ci_corners = read_corners(paths[:1], root)

    if values["capacitors.input_units"] != values["gain.closed_loop"] * values["capacitors.feedback_units"]:
        raise DesignError(f"{path}: {values['capacitors.input_units']} input units over "
                          f"{values['capacitors.feedback_units']} feedback units is not the gain of "
                          f"{values['gain.closed_loop']}")
    if values["capacitors.hold_units_min"] > values["capacitors.hold_units_max"]:
        raise DesignError(f"{path}: hold_units_min is above hold_units_max")
    return Design(path, corners, ci_corners, clock, values)
