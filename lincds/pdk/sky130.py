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
}
CAP_UNIT = "cap_mim_m3_1"

GRID_UM = 0.005


def spice_name(device):
    return f"sky130_fd_pr__{device}"


def magic_rcfile():
    return kit_dir() / "libs.tech" / "magic" / "sky130A.magicrc"


def xschem_rcfile():
    return kit_dir() / "libs.tech" / "xschem" / "xschemrc"


# GDS layers (layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "li_label": (67, 5), "li_pin": (67, 16),
    "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5), "met1_pin": (68, 16),
    "via1": (68, 44), "met2": (69, 20), "met2_label": (69, 5), "met2_pin": (69, 16),
    "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5), "met3_pin": (70, 16),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "prbndry": (235, 4),
}
