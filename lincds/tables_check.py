"""Checks of the gm/ID tables against a second simulation and the weak-inversion slope."""

import math
import re
from pathlib import Path

from lincds import gmid, pdk, spice, tables, units


class CheckError(ValueError):
    pass


TOLERANCE = 0.02
SLOPE_RANGE = (1.2, 1.6)

# At the nominal condition, one bias between the grid points of L, VSB, VDS and VGS at
# each table width, one in strong inversion at the least length, where the series
# resistance matters most, and one near the top of the body-bias axis.
POINTS = {
    "nfet_01v8": [{"l_um": 3.5, "vds": 0.5, "vsb": 0.2, "gm_id": 20.0, "w_um": 4.0},
                  {"l_um": 2.5, "vds": 0.5, "vsb": 0.2, "gm_id": 20.0, "w_um": 2.0},
                  {"l_um": 0.15, "vds": 0.5, "vsb": 0.1, "gm_id": 5.0, "w_um": 0.84},
                  {"l_um": 0.15, "vds": 0.5, "vsb": 1.4, "gm_id": 10.0, "w_um": 0.84},
                  {"l_um": 3.5, "vds": 0.5, "vsb": 0.2, "gm_id": 20.0, "w_um": 0.42}],
    "pfet_01v8": [{"l_um": 2.5, "vds": 0.5, "vsb": 0.2, "gm_id": 15.0, "w_um": 5.0},
                  {"l_um": 3.5, "vds": 0.5, "vsb": 0.2, "gm_id": 20.0, "w_um": 4.0},
                  {"l_um": 3.5, "vds": 0.5, "vsb": 0.2, "gm_id": 15.0, "w_um": 8.0},
                  {"l_um": 0.15, "vds": 0.5, "vsb": 0.1, "gm_id": 5.0, "w_um": 0.84},
                  {"l_um": 2.5, "vds": 0.5, "vsb": 0.2, "gm_id": 15.0, "w_um": 0.42}],
}
FIGURES = ("id_w", "gm_id", "gm_gds", "cgg_w", "ft")

# lengths between the grid points and three inversion levels, for the interpolation survey
SURVEY_LENGTHS_UM = (0.27, 0.35, 0.45, 0.52, 0.58, 0.65, 0.78, 0.92, 1.2, 1.7, 2.5, 3.5, 5.0, 7.0)
SURVEY_GM_ID = (8.0, 15.0, 22.0)
SURVEY_BIAS = {"vds": 0.5, "vsb": 0.1}

# the slope factor n is taken at these lengths, where short-channel effects are small
SLOPE_LENGTHS_UM = (1.0, 2.0, 4.0, 8.0)
SLOPE_TEMPERATURES = (27, 125)

GATE_STEP = 1e-3
DRAIN_STEP = 0.03
AC_FREQUENCY = 1e6
READINGS = ("id_0", "id_gate_up", "id_gate_down", "id_drain_up", "id_drain_down", "cgg_ac")


def relative_error(table_value, simulated):
    for name, value in (("table", table_value), ("simulated", simulated)):
        if not units.positive_number(value):
            raise CheckError(f"{name} value {value!r} is not a positive number")
    return table_value / simulated - 1


def agrees(table_value, simulated, tolerance=TOLERANCE):
    return abs(relative_error(table_value, simulated)) <= tolerance


def slope_factor(peak_gm_id, temp):
    if not units.positive_number(peak_gm_id):
        raise CheckError(f"peak gm/ID {peak_gm_id!r} is not a positive number")
    return 1.0 / (units.thermal_voltage(temp) * peak_gm_id)


def slope_in_range(n, limits=SLOPE_RANGE):
    return limits[0] <= n <= limits[1]


def op_deck(kit, device, corner, temp, l_um, vgs, vds, vsb, width):
    """Terminal current at the bias and one step either side in VGS and in VDS, and the
    gate capacitance from the gate current of an AC run."""
    polarity = kit.DEVICES[device]["polarity"]
    lines = [f"* second simulation of {device} at one bias",
             f".lib {kit.model_library()} {corner}",
             f".temp {temp:g}", ""]
    lines += tables.bias_sources(polarity, vgs, vds, vsb, gate_ac=True)
    # The table leaves out ngspice's GMIN of 1e-12 S across each junction, which is
    # about 9 % of gds for a 5/4 pfet at 0.7 nA, so it is taken out here too.
    lines += [kit.instance_line("x0", "d", "g", "0", "b", device, width, l_um), "",
              ".options gmin=1e-18", ".control", "set numdgt=12"]
    settings = [("id_0", None),
                ("id_gate_up", ("vg", vgs + GATE_STEP)), ("id_gate_down", ("vg", vgs - GATE_STEP)),
                ("id_drain_up", ("vd", vds + DRAIN_STEP)), ("id_drain_down", ("vd", vds - DRAIN_STEP))]
    for name, setting in settings:
        if setting:
            source, value = setting
            lines.append(f"alter {source} dc = {value:.9g}")
        lines += ["op", f"let {name} = abs(i(vd))", f"print {name}"]
        if setting:
            source = setting[0]
            lines.append(f"alter {source} dc = {vgs if source == 'vg' else vds:.9g}")
    lines += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              f"let cgg_ac = abs(imag(i(vg))) / (2 * pi * {AC_FREQUENCY:g})", "print cgg_ac",
              ".endc", ".end", ""]
    return "\n".join(lines)


def parse_readings(log):
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*((?:id|cgg)_\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in READINGS:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CheckError(f"garbled reading {line.strip()!r}") from None
    missing = [name for name in READINGS if name not in values]
    if missing:
        raise CheckError(f"ngspice printed no {', '.join(missing)}")
    return values


def simulated_point(readings, width_um):
    """ID/W, gm/ID and gm/gds from the terminal current by central differences, Cgg/W and fT."""
    for name in READINGS:
        if not math.isfinite(readings[name]) or readings[name] <= 0:
            raise CheckError(f"{name} = {readings[name]!r} is not a positive reading")
    current = readings["id_0"]
    gm = (readings["id_gate_up"] - readings["id_gate_down"]) / (2 * GATE_STEP)
    gds = (readings["id_drain_up"] - readings["id_drain_down"]) / (2 * DRAIN_STEP)
    if gm <= 0 or gds <= 0:
        raise CheckError(f"gm = {gm:g} S and gds = {gds:g} S from the terminal current are not both positive")
    gate = readings["cgg_ac"]
    return {"id_w": current / width_um, "gm_id": gm / current, "gm_gds": gm / gds,
            "cgg_w": gate / width_um, "ft": gm / (2 * math.pi * gate)}


def compare(root, rundir, device, point, kit_name="sky130"):
    """Rows of (device, L, gm/ID, VGS, figure, table, simulated, relative error, pass) at one bias."""
    kit = pdk.load(kit_name)
    corner, vdd, temp = kit.NOMINAL
    width = point["w_um"]
    table = gmid.load(root, device, corner, vdd, temp, width, kit_name)
    looked = table.lookup(point["l_um"], point["vds"], point["vsb"], gm_id=point["gm_id"])
    folder = Path(rundir) / f"{device}_w{width:g}_l{point['l_um']:g}_vsb{point['vsb']:g}_gmid{point['gm_id']:g}"
    log = spice.run(op_deck(kit, device, corner, temp, point["l_um"], looked["vgs"], point["vds"],
                            point["vsb"], width), folder)
    simulated = simulated_point(parse_readings(log), width)
    label = f"{device}/W{width:g}"
    return [(label, point["l_um"], point["gm_id"], looked["vgs"], figure, looked[figure], simulated[figure],
             relative_error(looked[figure], simulated[figure]), agrees(looked[figure], simulated[figure]))
            for figure in FIGURES]


def second_simulation(root, rundir, kit_name="sky130", points=None):
    points = POINTS if points is None else points
    devices = pdk.load(kit_name).TABLE_DEVICES
    for device in devices:
        if not points.get(device):
            raise CheckError(f"no check point for {device}")
    rows = []
    for device in devices:
        for point in points[device]:
            rows += compare(root, rundir, device, point, kit_name)
    return rows


def survey(root, rundir, kit_name="sky130"):
    """The same comparison between the grid lengths, as a figure of the lookup's accuracy."""
    kit = pdk.load(kit_name)
    rows = []
    for device in kit.TABLE_DEVICES:
        for length in SURVEY_LENGTHS_UM:
            for target in SURVEY_GM_ID:
                point = dict(SURVEY_BIAS, l_um=length, gm_id=target, w_um=max(kit.TABLE_WIDTHS_UM[device]))
                rows += compare(root, rundir, device, point, kit_name)
    return rows


def slopes(root, kit_name="sky130"):
    """Rows of (device, corner, vdd, temp, L, n, pass) from the peak gm/ID at VDS = VDD/2, VSB = 0."""
    kit = pdk.load(kit_name)
    rows = []
    conditions = [kit.NOMINAL] + [("tt", min(kit.SUPPLY_ENDS), temp) for temp in SLOPE_TEMPERATURES
                                  if temp != kit.NOMINAL[2]]
    for device in kit.TABLE_DEVICES:
        for corner, vdd, temp in conditions:
            table = gmid.load(root, device, corner, vdd, temp, max(kit.TABLE_WIDTHS_UM[device]), kit_name)
            for length in SLOPE_LENGTHS_UM:
                n = slope_factor(float(table.curve(length, vdd / 2)["gm_id"].max()), temp)
                rows.append((device, corner, vdd, temp, length, n, slope_in_range(n)))
    return rows
