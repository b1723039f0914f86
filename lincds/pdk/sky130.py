"""Facts of the SkyWater 130 nm kit (sky130A) that lincds relies on."""

import os
from pathlib import Path

NAME = "sky130"
VARIANT = "sky130A"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir():
    return pdk_root() / VARIANT


# combined library loads several times faster than libs.tech/ngspice
def model_library():
    return kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"


PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = {("low", "low"): "ll", ("high", "high"): "hh",
                   ("high", "low"): "hl", ("low", "high"): "lh"}

# device name -> polarity and minimum drawn size (um)
DEVICES = {
    "nfet_01v8": {"polarity": "n", "w_min": 0.42, "l_min": 0.15},
    "pfet_01v8": {"polarity": "p", "w_min": 0.42, "l_min": 0.15},
    "res_high_po": {"polarity": None, "w_min": 0.35, "l_min": 0.5},
    "cap_mim_m3_1": {"polarity": None, "w_min": 2.0, "l_min": 2.0},
}
CAP_UNIT = "cap_mim_m3_1"

GRID_UM = 0.005


def spice_name(device):
    return f"sky130_fd_pr__{device}"


# Magic's res_high_po generators come in the kit's fixed widths, one name each
def generator_name(device, w):
    facts = RESISTORS.get(device)
    if facts is None:
        return spice_name(device)
    for width in facts["widths"]:
        if abs(w - width) < 1e-6:
            return f"{spice_name(device)}_{width:g}".replace(".", "p")
    return None


def is_resistor(device):
    return device in RESISTORS


def is_capacitor(device):
    return device in MIM


def magic_rcfile():
    return kit_dir() / "libs.tech" / "magic" / "sky130A.magicrc"


def xschem_rcfile():
    return kit_dir() / "libs.tech" / "xschem" / "xschemrc"


# GDS layers (layer, datatype)
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "li_label": (67, 5), "li_pin": (67, 16),
    "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5), "met1_pin": (68, 16),
    "via1": (68, 44), "met2": (69, 20), "met2_label": (69, 5), "met2_pin": (69, 16),
    "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5), "met3_pin": (70, 16),
    "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "prbndry": (235, 4),
}


# an operating-point value of a kit transistor, which is a subcircuit around one M
def op_vector(device, instance, parameter):
    return f"@m.{instance}.m{spice_name(device)}[{parameter}]"


# What the kit's xschem symbols write for one finger. The tables and their check use
# the same, so that they see the series resistance of our netlists (0.29/W squares,
# twice the subcircuit's default).
def instance_parameters(w):
    return {"ad": w * 0.29, "as": w * 0.29, "pd": 2 * (w + 0.29), "ps": 2 * (w + 0.29),
            "nrd": 0.29 / w, "nrs": 0.29 / w}


def instance_line(name, drain, gate, source, body, device, w, l):
    extra = " ".join(f"{key}={value:.6g}" for key, value in instance_parameters(w).items())
    return f"{name} {drain} {gate} {source} {body} {spice_name(device)} w={w:g} l={l:g} nf=1 {extra}"


# gm/ID tables: every process corner at both supply ends and both temperature ends,
# and the nominal condition
TABLE_DEVICES = ("nfet_01v8", "pfet_01v8")
SUPPLY_ENDS = (1.62, 1.98)
TEMPERATURE_ENDS = (-40, 125)
NOMINAL = ("tt", 1.80, 27)
# The models are binned in width as well as length, and even within a bin the width
# moves the narrow-width terms. Every device is therefore looked up in a table of its
# own unit width, and these are the unit widths that the sizing draws.
TABLE_WIDTHS_UM = {"nfet_01v8": (0.42, 0.84, 2.0, 4.0), "pfet_01v8": (0.42, 0.84, 4.0, 5.0, 8.0)}
# edges of the models' width bins (um), from the kit's pm3 files
WIDTH_BINS_UM = {
    "nfet_01v8": (0.36, 0.39, 0.42, 0.52, 0.54, 0.55, 0.58, 0.6, 0.61, 0.64, 0.65, 0.74, 0.84, 1.0, 1.26,
                  1.68, 2.0, 3.0, 5.0, 7.0, 100.0),
    "pfet_01v8": (0.42, 0.55, 0.64, 0.84, 1.0, 1.26, 1.65, 1.68, 2.0, 3.0, 5.0, 7.0, 100.0),
}
# The model's length bins. The table holds every edge and points inside, and the
# lookup interpolates within one bin, because the model's slopes jump at the edges.
# Below 0.25 um gm/gds moves too fast with L for that (up to 20 % off between grid
# points), so lengths there are looked up on the grid only.
LENGTH_BINS_UM = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
TABLE_LENGTHS_UM = (0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.55, 0.6, 0.7, 0.85, 1.0, 1.5, 2.0, 3.0,
                    4.0, 6.0, 8.0)
GRID_LENGTHS_ONLY_BELOW_UM = 0.25
# The switches carry the input common mode up to VDD - 0.3 V, so the body-bias axis
# ends there at each supply.
BODY_BIAS_STEPS = (0.0, 0.3, 0.6, 0.9, 1.2)
INPUT_HEADROOM_V = 0.3


def body_biases(vdd):
    return BODY_BIAS_STEPS + (round(vdd - INPUT_HEADROOM_V, 6),)


def width_bin(device, width):
    """Edges (um) of the model's width bin that holds width, or None outside every bin."""
    edges = WIDTH_BINS_UM[device]
    for low, high in zip(edges, edges[1:]):
        if low <= width < high:
            return low, high
    return None


TABLE_VGS_STEP = 0.03
TABLE_VDS_STEP = 0.06


def table_conditions():
    conditions = [(corner, vdd, temp) for corner in PROCESS_CORNERS
                  for vdd in SUPPLY_ENDS for temp in TEMPERATURE_ENDS]
    return conditions + [NOMINAL]


# Passive devices, from the kit's continuous models. Corners are "low", "nominal" and
# "high"; the process corner moves the poly width as well.
RESISTORS = {
    "res_high_po": {
        "sheet": {"low": 277.0, "nominal": 325.0, "high": 370.0},
        "head_sheet": 345.8312,
        "head_factor": {"low": 0.875, "nominal": 1.0, "high": 1.125},
        "tc1": 0.514e-3, "tc2": 0.122e-5, "tnom": 30.0,
        "widths": (0.35, 0.69, 1.41, 2.85, 5.73),
    },
}
POLY_CD_UM = {"ss": 0.011, "ff": -0.011}
MIM = {"cap_mim_m3_1": {"area_f_um2": {"low": 1.77e-15, "nominal": 2.0e-15, "high": 2.23e-15},
                        "grow_um": {"low": 0.055, "nominal": 0.15, "high": 0.245},
                        "side_min": 2.0, "side_max": 30.0}}
PASSIVE_LEVELS = ("low", "nominal", "high")


def _level(level):
    if level not in PASSIVE_LEVELS:
        raise ValueError(f"unknown passive corner {level!r} (known: {', '.join(PASSIVE_LEVELS)})")
    return level


def resistance(device, w, l, level="nominal", temp=27.0, process="tt"):
    """Resistance in ohms of one poly resistor body and its head, as the kit's model computes it."""
    facts = RESISTORS[device]
    level = _level(level)
    if process not in PROCESS_CORNERS:
        raise ValueError(f"unknown process corner {process!r}")
    width = w - 0.001 + 2 * POLY_CD_UM.get(process, 0.0) - 0.0672 * max(0.69 - w, 0.0)
    delta = temp - facts["tnom"]
    body = facts["sheet"][level] * (l + 0.247) / width * (1 + facts["tc1"] * delta + facts["tc2"] * delta ** 2)
    head = facts["head_sheet"] * facts["head_factor"][level] / (width + 0.1558)
    return body + head


def capacitance(device, w, l, level="nominal"):
    """Capacitance in farads of one MIM capacitor of w by l um."""
    facts = MIM[device]
    level = _level(level)
    grow = facts["grow_um"][level]
    return facts["area_f_um2"][level] * (w + grow) * (l + grow)
