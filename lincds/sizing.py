"""Sizing of the instrumentation amplifier: OTA, bias, switches and capacitors at every corner."""

import math
from dataclasses import dataclass, field, replace

from lincds import equations, gmid, pdk
from lincds.devices import (DeviceError, Notes, body_factor, current_at, on_resistance, saturated, triode,
                            triode_gate)
from lincds.units import BOLTZMANN, CHARGE, ZERO_CELSIUS, thermal_voltage

KIT = "sky130"
NFET, PFET = "nfet_01v8", "pfet_01v8"

# OTA topology
MIRROR_RATIO = 3
NCASCODE_OFFSET_V = 0.28
PCASCODE_OFFSET_V = 0.22
TAIL_VSD_MIN_V = 0.15
PAIR_VSD_MIN_V = 0.15

# unit devices (W, L in um) that the sizing does not move
TAIL_UNIT = (4.0, 4.0)
SOURCE_UNIT = (4.0, 4.0)
PCASCODE_UNIT = (8.0, 4.0)
NCASCODE_UNIT = (4.0, 4.0)
DIODE_UNIT = (2.0, 2.0)

# choices the sizing searches
PAIR_WIDTH_UM = 5.0
PAIR_LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)
PAIR_UNITS_MAX = 32
TRIODE_WIDTH_UM = 0.42
TRIODE_LENGTHS_UM = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
TRIODE_UNITS = (2, 4)

# VTRI: the PTAT drop at 27 C is searched on this grid (V), for an A1/A3 spread over the
# corners of at most RATIO_SPREAD_MAX and eq. 3 within OFFSET_BOUND_FACTOR times eq. 5
VTRI_DROP_RANGE_V = (0.12, 0.36)
VTRI_DROP_COARSE_V = 0.04
VTRI_DROP_STEP_V = 0.01
RATIO_SPREAD_MAX = 1.5
OFFSET_BOUND_FACTOR = 2.0

# gm/ID of the pair at least this fraction of its subthreshold value 1/(n UT)
WEAK_INVERSION_FRACTION = 0.5
# the offset loop must leave at most this much of the eq. 5 bound from the PHI1 charge
PHI3_RESIDUAL_OF_BOUND = 1.0

# bias reference: beta multiplier of nfets in weak inversion over res_high_po
REFERENCE_RATIO = 8
REFERENCE_UNIT = (4.0, 2.0)
RESISTOR = "res_high_po"
RESISTOR_WIDTH_UM = 0.35
RESISTOR_SEGMENT_MAX_UM = 40.0
STARTUP_LEAK_FRACTION = 0.01
STARTUP_DRIVE_RATIO = 10.0
# the sense device mirrors the reference unit this many times, and the always-on
# pull-up must stay under this fraction of what it sinks
STARTUP_SENSE_UNITS = 4
STARTUP_PULLUP_FRACTION = 0.5
STARTUP_INJECTOR_LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0)
# The pull-up is a stack of a fixed count of 0.42 um units, drawn so in the sheet; the
# sizing chooses their length. The kit's pfet has no model for one 0.42 um device of the
# whole length.
STARTUP_PULLUP_WIDTH_UM = 0.42
STARTUP_PULLUP_SERIES = 10
STARTUP_PULLUP_LENGTHS_UM = (2.0, 4.0, 6.0, 8.0)
# gate left on an injector that is off, from the sense device's pull-down
STARTUP_OFF_VGS_V = 0.05

# plain switches (W, L in um): the VREF transmission gate, the VREFI nfet, and the
# narrowest device, which the start-up injector also uses
SWITCH = (0.84, 0.15)
VREFI_SWITCH = (0.42, 0.15)
DUMMY = (0.42, 0.15)

# Bootstrapped switch: main device candidates (W, L in um), smallest gate first, and the
# clock devices around the boost capacitor, which the sizing does not move. The dummy on
# OUT has the main device's size.
MAIN_SWITCHES = ((0.42, 0.15), (0.84, 0.15), (0.42, 0.3), (0.84, 0.3), (0.84, 0.5))
BOOTSTRAP_DEVICES = {
    "reset": (NFET, 0.42, 0.15),
    "reset_series": (NFET, 0.42, 0.15),
    "track": (NFET, 0.42, 1.0),
    "hold": (NFET, 0.42, 4.0),
    "kick": (NFET, 0.42, 0.15),
    "charge": (PFET, 0.42, 1.0),
    "pass": (PFET, 0.84, 0.3),
    "block": (PFET, 0.84, 0.3),
    "inverter_p": (PFET, 0.84, 0.15),
    "inverter_n": (NFET, 0.42, 0.15),
    "delay_p": (PFET, 0.84, 0.5),
    "delay_n": (NFET, 0.42, 0.5),
    "input_n": (NFET, 0.42, 0.15),
    "input_p": (PFET, 0.42, 0.15),
    "input_reset": (NFET, 0.42, 4.0),
    "pulldown_hold": (PFET, 0.42, 0.15),
}
# The pair that pulls G down as the switch opens: two equal nfets in series, the upper
# with its gate at VDD. It must sink more than the pass device gives while P still sits
# at BOT, or it drags TOP and BOT down with G. While the switch is on, the pfet
# pulldown_hold keeps the node between them at VDD, so that the upper one never sees
# more than VDD from drain to source.
PULLDOWN_WIDTHS_UM = (0.42, 0.84, 2.0, 4.0)
PULLDOWN_LENGTH_UM = 0.15
PULLDOWN_DRIVE = 2.0
# gates on the boosted node besides the main device's: track, hold and charge
BOOSTED_GATES = ("track", "hold", "charge")
# the input sampling switches, the phase-2 shorting switch and the two PHI3 switches
BOOTSTRAPPED = 5
# bootstrapped switches that close onto each OTA output: the PHI3 switch, in phases 1 and 3
PHI3_SWITCHES = 1

# reference (2), VREFI, VTRI and the two cascode bias branches, each at the unit current
BIAS_BRANCHES = 6
# pfet units of the bias block: the reference diode and its copies to the reference's other
# side, VREFI, VTRI and the NMOS cascode bias
BIAS_SOURCES = 5

CURRENT_STEP_A = 1e-9
FIXED_POINT_STEPS = 16
BISECTION_STEPS = 30
# the search ranks its choices at a coarser current step
SEARCH_STEP_A = 4e-9
SEARCH_ROUNDS = 3


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Choice:
    current: float
    pair_length: float
    pair_units: int
    triode_length: float
    triode_units: int
    hold_units: int
    vrefi: float
    # PTAT drop of the VTRI branch at 27 C (V)
    vtri_drop: float = 0.3
    # bootstrapped switch: main device (um) and the side of its square boost capacitor (um)
    switch_width: float = MAIN_SWITCHES[0][0]
    switch_length: float = MAIN_SWITCHES[0][1]
    boost_side: float = 10.0
    pulldown_width: float = PULLDOWN_WIDTHS_UM[-1]


@dataclass
class Figures:
    corner: object
    notes: Notes = field(default_factory=Notes)
    values: dict = field(default_factory=dict)

    def __getitem__(self, key):
        return self.values[key]


class Tables:
    def __init__(self, root):
        self.root = root
        self._loaded = {}
        # rows of every choice evaluated in this run, by (choice, id of the reference)
        self.evaluated = {}

    def get(self, device, corner, width):
        """The table of the device at the corner, drawn at exactly its unit width (um)."""
        key = (device, corner.process, corner.vdd, corner.temp, width)
        if key not in self._loaded:
            try:
                self._loaded[key] = gmid.load(self.root, device, corner.process, corner.vdd, corner.temp, width,
                                              KIT)
            except gmid.TableError as error:
                raise SizingError(f"corner {corner.name}: {error}") from None
        return self._loaded[key]


def nominal(design):
    for corner in design.corners:
        if corner.process == "tt" and corner.res == corner.cap == "nominal" and corner.temp == 27:
            return corner
    raise SizingError(f"{design.path}: no nominal tt corner at 27 C among the corners")


# passives

def unit_side(design):
    """Side (um) of the square MIM unit, on the kit grid."""
    kit = pdk.load(KIT)
    facts = kit.MIM[kit.CAP_UNIT]
    side = math.sqrt(design.unit / facts["area_f_um2"]["nominal"]) - facts["grow_um"]["nominal"]
    side = round(side / kit.GRID_UM) * kit.GRID_UM
    if not facts["side_min"] <= side <= facts["side_max"]:
        raise SizingError(f"a {design.unit * 1e12:g} pF unit needs a side of {side:g} um, outside "
                          f"{facts['side_min']:g} to {facts['side_max']:g} um")
    return side


def unit_capacitance(design, level):
    kit = pdk.load(KIT)
    side = unit_side(design)
    return kit.capacitance(kit.CAP_UNIT, side, side, level)


def resistor_segments(resistance):
    """Segments in series and their length (um) for a res_high_po of the given value at tt, 27 C."""
    kit = pdk.load(KIT)
    per_um = kit.resistance(RESISTOR, RESISTOR_WIDTH_UM, 2.0) - kit.resistance(RESISTOR, RESISTOR_WIDTH_UM, 1.0)
    fixed = kit.resistance(RESISTOR, RESISTOR_WIDTH_UM, 1.0) - per_um
    segments = 1
    while (resistance / segments - fixed) / per_um > RESISTOR_SEGMENT_MAX_UM:
        segments += 1
    length = round((resistance / segments - fixed) / per_um / kit.GRID_UM) * kit.GRID_UM
    if length < kit.DEVICES[RESISTOR]["l_min"]:
        raise SizingError(f"a {resistance:.3g} ohm resistor is shorter than the kit allows")
    return segments, length


def resistance(segments, length, corner):
    kit = pdk.load(KIT)
    return segments * kit.resistance(RESISTOR, RESISTOR_WIDTH_UM, length, corner.res, corner.temp, corner.process)


# bias reference

def _reference_difference(tables, corner, current, resistance_value, notes):
    """VGS of the single unit less VGS of the wide device, at one current. The wide device's
    drain is the gate of the pfet diode above it, VDD less its VSG."""
    width, length = REFERENCE_UNIT
    table = tables.get(NFET, corner, width)
    source_table = tables.get(PFET, corner, SOURCE_UNIT[0])
    vsg = 0.9
    for _ in range(3):
        vsg = saturated(source_table, SOURCE_UNIT[1], SOURCE_UNIT[0], current, vsg, 0.0, notes,
                        "reference pfet diode")["vgs"]
    # the single unit is diode connected, so its VDS is its own VGS
    vgs = 0.6
    for _ in range(3):
        single = saturated(table, length, width, current, vgs, 0.0, notes, "reference unit")
        vgs = single["vgs"]
    wide = saturated(table, length, width * REFERENCE_RATIO, current, corner.vdd - vsg - current * resistance_value,
                     current * resistance_value, notes, "reference wide device")
    return single["vgs"] - wide["vgs"], single, wide


def reference_resistance(tables, corner, current, notes):
    """Resistor that sets the reference to current at this corner."""
    value = 0.0
    for _ in range(FIXED_POINT_STEPS):
        difference, _, _ = _reference_difference(tables, corner, current, value, notes)
        value = difference / current
    if value <= 0:
        raise SizingError(f"corner {corner.name}: the reference devices give no VGS difference")
    return value


def reference_current(tables, corner, resistance_value, notes):
    """Current of the beta multiplier at a corner, where VGS difference equals I R."""
    low, high = 1e-10, 1e-5
    for _ in range(60):
        middle = math.sqrt(low * high)
        difference, _, _ = _reference_difference(tables, corner, middle, resistance_value, notes)
        if difference > middle * resistance_value:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# OTA operating point and small signal

def _ic_from_efficiency(efficiency):
    """Inversion coefficient of the EKV interpolation at gm/ID times n UT."""
    return max((1 / efficiency - 0.5) ** 2 - 0.25, 0.0)


def _thermal_gamma(efficiency):
    ic = _ic_from_efficiency(min(efficiency, 1.0))
    return (0.5 + 2 / 3 * ic) / (1 + ic)


def _source_side(table, l, w, current, vds, vsb, notes, what):
    """A saturated device with gms = gm (1 + dVth/dVSB) for its source terminal."""
    device = saturated(table, l, w, current, vds, vsb, notes, what)
    device["gms"] = device["gm"] * (1 + body_factor(table, l, w, current, vds, vsb, notes, what)) + device["gds"]
    return device


def vtri_diode(tables, corner, choice, current, notes):
    """Gate-source voltage of the diode-connected copy of M11 on one unit of current."""
    table = tables.get(NFET, corner, TRIODE_WIDTH_UM)
    width = TRIODE_WIDTH_UM * choice.triode_units
    vgs = 0.6
    for _ in range(3):
        vgs = saturated(table, choice.triode_length, width, current, vgs, 0.0, notes, "VTRI diode")["vgs"]
    return vgs


def ota(tables, corner, choice, current, vrefi, vtri, ptat, notes):
    """Operating point of one side of the OTA in phase 1, with the offset loop settled, and
    its small-signal figures with the auxiliary gates held.

    The triode gates of the diode side sit at VTRI, so the loop settles the outputs near
    VTRI, which is where the OTA bench measures them. The cascode offsets are drops of
    the PTAT current on resistors, so they scale with ptat, the PTAT factor of the corner.
    """
    # each device from the table of its own unit width
    source_table = tables.get(PFET, corner, SOURCE_UNIT[0])
    tail_table = tables.get(PFET, corner, TAIL_UNIT[0])
    pair_table = tables.get(PFET, corner, PAIR_WIDTH_UM)
    pcascode_table = tables.get(PFET, corner, PCASCODE_UNIT[0])
    mirror_table = tables.get(NFET, corner, DIODE_UNIT[0])
    ncascode_table = tables.get(NFET, corner, NCASCODE_UNIT[0])
    triode_table = tables.get(NFET, corner, TRIODE_WIDTH_UM)
    vdd = corner.vdd
    ratio = MIRROR_RATIO
    noffset, poffset = NCASCODE_OFFSET_V * ptat, PCASCODE_OFFSET_V * ptat

    # VBP from one diode-connected source unit, then what the tail and a source carry
    vsg_bias = 0.9
    for _ in range(3):
        vsg_bias = saturated(source_table, SOURCE_UNIT[1], SOURCE_UNIT[0], current, vsg_bias, 0.0, notes,
                             "VBP diode")["vgs"]
    source_current = current_at(source_table, SOURCE_UNIT[1], ratio * SOURCE_UNIT[0], vsg_bias, poffset, 0.0,
                                notes, "M6")

    triode_width = TRIODE_WIDTH_UM * choice.triode_units
    pair_width = PAIR_WIDTH_UM * choice.pair_units
    pair_current, vsg1, vgs3 = current, 0.9, 0.55
    for _ in range(3):
        m11 = triode(triode_table, choice.triode_length, triode_width, pair_current, vtri, 0.0, notes, "M11")
        vgs3 = saturated(mirror_table, DIODE_UNIT[1], DIODE_UNIT[0], pair_current, vgs3, m11["vds"], notes, "M3")["vgs"]
        drain1 = m11["vds"] + vgs3
        tail = vrefi + vsg1
        m1 = saturated(pair_table, choice.pair_length, pair_width, pair_current, tail - drain1, vdd - tail, notes, "M1")
        vsg1 = m1["vgs"]
        tail = vrefi + vsg1
        pair_current = current_at(tail_table, TAIL_UNIT[1], 2 * TAIL_UNIT[0], vsg_bias, vdd - tail, 0.0, notes,
                                  "M9") / 2

    m3 = _source_side(mirror_table, DIODE_UNIT[1], DIODE_UNIT[0], pair_current, vgs3, m11["vds"], notes, "M3")

    # With the offset loop settled, M5 carries what the source gives, which sets the
    # source of M5 and from it the gate of M13.
    y = noffset
    low, high = 0.0, min(y, drain1) - 0.06
    # 14 halvings leave 15 uV
    for _ in range(14):
        middle = (low + high) / 2
        carried = current_at(mirror_table, DIODE_UNIT[1], ratio * DIODE_UNIT[0], drain1 - middle, y - middle, middle,
                             notes, "M5")
        low, high = (middle, high) if carried > source_current else (low, middle)
    m13 = triode_gate(triode_table, choice.triode_length, ratio * triode_width, source_current, low, 0.0, notes, "M13")
    m5 = _source_side(mirror_table, DIODE_UNIT[1], ratio * DIODE_UNIT[0], source_current, y - low, low, notes, "M5")
    output = vtri
    m15 = _source_side(ncascode_table, NCASCODE_UNIT[1], NCASCODE_UNIT[0], source_current, output - y, y, notes,
                       "M15")
    m6 = saturated(source_table, SOURCE_UNIT[1], ratio * SOURCE_UNIT[0], source_current, poffset, 0.0, notes, "M6")
    m17 = _source_side(pcascode_table, PCASCODE_UNIT[1], PCASCODE_UNIT[0], source_current, vdd - poffset - output,
                       poffset, notes, "M17")

    # small signal
    g11, g13 = m11["gds"], m13["gds"]
    degenerated = 1 / m5["gds"] + 1 / g13 + m5["gms"] / m5["gds"] / g13
    ro15, ro17, ro6 = 1 / m15["gds"], 1 / m17["gds"], 1 / m6["gds"]
    down = ro15 + degenerated + m15["gms"] * ro15 * degenerated
    up = ro17 + ro6 + m17["gms"] * ro17 * ro6
    rout = down * up / (down + up)
    mirror = m5["gm"] / (1 + m5["gms"] / g13) * (1 / m3["gm"] + m3["gms"] / (m3["gm"] * g11))
    gm_out = mirror * m1["gm"]
    gamma = g13 / m5["gms"]
    # Eq. 6 with the mirror gain in gm_main and n = 1: in this model the source of M5 is
    # driven through gms5, which gamma already holds.
    gain_ratio = equations.gain_ratio(gm_out, m13["gm"], gamma, 1.0)
    a1 = gm_out * rout
    a3 = a1 / gain_ratio

    # the window edges, with the tail at its least VSD
    efficiency = m1["gm_id"] * m1["n"] * thermal_voltage(corner.temp)
    edge = saturated(pair_table, choice.pair_length, pair_width, pair_current,
                     max(vdd - TAIL_VSD_MIN_V - drain1, pair_table.drain_voltages[0]), TAIL_VSD_MIN_V, notes,
                     "M1 at the upper VREFI edge")
    window_high = vdd - TAIL_VSD_MIN_V - edge["vgs"]
    window_low = max(0.0, drain1 + PAIR_VSD_MIN_V - vsg1)
    return {"m1": m1, "m3": m3, "m5": m5, "m6": m6, "m11": m11, "m13": m13, "m15": m15, "m17": m17,
            "gm1": m1["gm"], "gm_out": gm_out, "mirror": mirror, "rout": rout, "a1": a1, "a3": a3,
            "ratio": gain_ratio, "gamma": gamma, "efficiency": efficiency, "tail_vsd": vdd - tail,
            "pair_vsd": tail - drain1, "vrefi_low": window_low, "vrefi_high": window_high, "cin": m1["cgg"],
            "aux_gate": m13["vgs"], "pair_current": pair_current, "source_current": source_current}


def _input_noise_density(corner, point):
    """Thermal noise density (V^2/Hz) of one side, referred to its input."""
    kt = BOLTZMANN * (corner.temp + ZERO_CELSIUS)
    ut = thermal_voltage(corner.temp)
    ratio = MIRROR_RATIO

    def channel(device):
        return 4 * kt * device["n"] * _thermal_gamma(device["gm_id"] * device["n"] * ut) * device["gm"]

    m1, m3, m5, m6 = point["m1"], point["m3"], point["m5"], point["m6"]
    g11, g13 = point["m11"]["gds"], point["m13"]["gds"]
    diode = m3["gms"]
    gms5 = m5["gms"]
    at_input = (channel(m1)
                + channel(m3) * (g11 / (g11 + diode)) ** 2
                + 4 * kt * g11 * (diode / (g11 + diode)) ** 2)
    at_output = (channel(m5) * (g13 / (g13 + gms5)) ** 2
                 + 4 * kt * g13 * (gms5 / (g13 + gms5)) ** 2
                 + channel(m6))
    pair_share = channel(m1) / (at_input + at_output / ratio ** 2)
    return (at_input + at_output / ratio ** 2) / m1["gm"] ** 2, pair_share


def evaluate(design, tables, corner, choice, reference):
    """Every figure of the sizing at one corner."""
    figures = Figures(corner)
    notes = figures.notes
    v = figures.values
    clock = design.clock
    a = design.gain
    kt = BOLTZMANN * (corner.temp + ZERO_CELSIUS)

    # the reference sets every current, and VREFI is its current on a resistor of the same kind
    current = choice.current * reference.scales[corner.name]
    v["current"] = current
    ptat = reference.scales[corner.name] * reference.resistor_factors[corner.name]
    v["vrefi"] = choice.vrefi * ptat
    v["vtri_diode"] = vtri_diode(tables, corner, choice, current, notes)
    v["vtri"] = v["vtri_diode"] + choice.vtri_drop * ptat
    v["ncascode_offset"], v["pcascode_offset"] = NCASCODE_OFFSET_V * ptat, PCASCODE_OFFSET_V * ptat
    point = ota(tables, corner, choice, current, v["vrefi"], v["vtri"], ptat, notes)
    v["point"] = point
    for key in ("a1", "a3", "ratio", "gamma", "efficiency", "tail_vsd", "pair_vsd", "vrefi_low", "vrefi_high",
                "gm1", "cin"):
        v[key] = point[key]
    v["vrefi_margin"] = min(v["vrefi"] - v["vrefi_low"], v["vrefi_high"] - v["vrefi"])

    # capacitors of one side
    unit = unit_capacitance(design, corner.cap)
    sampling = design["capacitors.input_units"] * unit
    feedback = design["capacitors.feedback_units"] * unit
    hold = choice.hold_units * unit
    cmfb = design["capacitors.cmfb_units"] * unit
    sample_hold = design["load.sample_hold_pf"] * unit / unit_capacitance(design, "nominal")
    summing = sampling + feedback + point["cin"] + design["load.input_wiring_pf"]
    branch = feedback * (summing - feedback) / summing
    own = design["load.ota_output_pf"]
    v["load_phase2"] = sample_hold + design["load.adc_pf"] + design["load.wiring_pf"] + cmfb + branch + own
    # In phases 1 and 3 each output also drives its own auxiliary gate, and the PHI3 switch
    # that closes onto it draws the charge that restarts its BOT and boosted nodes from VSS.
    aux_gate = point["m13"]["cgg"] + design["load.ota_aux_pf"]
    v["switch_load"] = design["switches.closing_charge_fc"] / design["switches.closing_level_v"]
    v["aux_gate_load"] = aux_gate
    v["load_phase1"] = hold + cmfb + design["load.wiring_pf"] + own + aux_gate + PHI3_SWITCHES * v["switch_load"]
    v["noise_gain"] = summing / feedback
    v["sample_hold"] = sample_hold
    v["hold"] = hold
    v["sampling"] = sampling

    # bootstrapped switches: the input sampling and shorting switches carry the input
    # common mode, 0.3 V to VDD - 0.3 V, and the PHI3 switches sit at VTRI
    boost = boost_figures(design, tables, corner, choice)
    v.update(boost)
    gate = boost["boost_ratio"] * corner.vdd
    main_table = tables.get(NFET, corner, choice.switch_width)
    levels = input_levels(corner.vdd)
    v["ron_levels"] = [on_resistance(main_table, choice.switch_length, choice.switch_width, gate, level, notes,
                                     "bootstrapped switch") for level in levels]
    v["ron_sampling"] = max(v["ron_levels"])
    v["ron_shorting"] = v["ron_sampling"]
    v["ron_hold"] = on_resistance(main_table, choice.switch_length, choice.switch_width, gate,
                                  min(v["vtri"], corner.vdd), notes, "PHI3 switch")

    # plain switches: the VREFI nfet in series with the sampling switch, the VREF gate
    vrefi_table = tables.get(NFET, corner, VREFI_SWITCH[0])
    v["ron_vrefi"] = on_resistance(vrefi_table, VREFI_SWITCH[1], VREFI_SWITCH[0], corner.vdd - v["vrefi"],
                                   v["vrefi"], notes, "VREFI switch")
    v["ron_series"] = v["ron_sampling"] + v["ron_vrefi"]
    v["pulldown_drive"] = pulldown_drive(tables, corner, choice, boost["boost_ratio"], notes)
    n_table, p_table = tables.get(NFET, corner, SWITCH[0]), tables.get(PFET, corner, SWITCH[0])
    vref = corner.vdd / 2
    n_gate = on_resistance(n_table, SWITCH[1], SWITCH[0], corner.vdd - vref, vref, notes, "VREF gate nfet")
    p_gate = on_resistance(p_table, SWITCH[1], SWITCH[0], vref, corner.vdd - vref, notes, "VREF gate pfet")
    v["ron_vref"] = n_gate * p_gate / (n_gate + p_gate)

    # settling
    v["gbw_phase2"] = equations.gbw_from_load(point["gm_out"], v["load_phase2"])
    # The closed loop crosses over near GBW/12, far below the mirror pole, so the floors
    # take the GBW of eq. 8. The open-loop unity-gain frequency, which the OTA bench
    # measures, is lowered by the pole.
    m3, m5 = point["m3"], point["m5"]
    diode = (1 + m3["gms"] / point["m11"]["gds"]) / m3["gm"]
    v["mirror_pole"] = 1 / (2 * math.pi * diode * (m3["cgg"] + m5["cgg"] + design["load.ota_mirror_pf"]))
    v["unity_phase2"] = unity_gain_frequency(v["gbw_phase2"], v["mirror_pole"])
    v["gbw_phase1"] = equations.gbw_from_load(point["gm_out"], v["load_phase1"])
    epsilon2, epsilon1 = design["settling.epsilon_phase2"], design["settling.epsilon_phase1"]
    shorting = v["ron_shorting"] * sampling / 2 * math.log(1 / epsilon2)
    v["floor_phase2"] = equations.gbw_min_phase2(v["noise_gain"], clock.t2 - shorting, epsilon2)
    v["floor_phase1"] = equations.gbw_min_phase1(v["ratio"], clock.t1, epsilon1)
    window = clock.fall("PHI3") - clock.fall("PHI1")
    # GBW at which the PHI1 charge left when PHI3 falls equals the PHI3 budget
    allowed = PHI3_RESIDUAL_OF_BOUND * equations.offset_bound(v["a1"], design["offsets.main_mv"],
                                                               design["offsets.aux_feedthrough_mv"])
    charge = (1 + 1 / a) * design["offsets.phase1_charge_mv"]
    v["floor_window"] = ((1 + v["ratio"]) / (2 * math.pi * window) * math.log(charge / allowed)
                         if charge > allowed else 0.0)
    v["phi3_left"] = equations.settling_error(v["gbw_phase1"], 1 + v["ratio"], window)
    v["phi3_residual"] = (1 + 1 / a) * v["phi3_left"] * design["offsets.phase1_charge_mv"]
    v["hold_switch_pole"] = 1 / (2 * math.pi * v["ron_hold"] * hold)
    v["offset_loop_bandwidth"] = v["gbw_phase1"] / (1 + v["ratio"])

    # offset
    main, aux = design["offsets.main_mv"], design["offsets.aux_feedthrough_mv"]
    v["offset_eq3"] = equations.equivalent_offset(v["a1"], v["a3"], a, main, aux)
    v["offset_eq5"] = equations.offset_bound(v["a1"], main, aux)
    v["optimum_ratio"] = v["a1"] / equations.optimum_a3(v["a1"], equations.alpha(main, aux))
    v["phase1_output"] = v["ratio"] * main
    v["output_room"] = min(vref - design["ota.output_low_v"], corner.vdd - design["ota.output_headroom_v"] - vref)
    # in phase 1 the outputs sit at VTRI and move by the phase-1 output
    v["phase1_room"] = min(v["vtri"] - design["ota.output_low_v"],
                           corner.vdd - design["ota.output_headroom_v"] - v["vtri"])

    # supply: OTA, reference, VREFI branch, two cascode bias branches, start-up pull-up and
    # the charge of the clocked gates and boost capacitors
    bias = BIAS_BRANCHES * current
    clocked = (BOOTSTRAPPED * (boost["boost_cap"] + boost["boost_parasitic"]) + 12 * 2e-15) * corner.vdd \
        * clock.sample_rate
    v["supply_ota"] = (2 + 2 * MIRROR_RATIO) * current
    v["supply_bias"] = bias
    v["supply_startup"] = reference.pullup.get(corner.name, 0.0)
    v["supply"] = v["supply_ota"] + bias + v["supply_startup"] + clocked

    # noise of the differential input, per sample
    density, share = _input_noise_density(corner, point)
    v["pair_noise_share"] = share
    differential = 2 * density
    v["noise_sampling"] = 2 * kt * summing / sampling ** 2
    v["noise_phase2"] = differential * v["noise_gain"] * math.pi / 2 * v["gbw_phase2"] / a ** 2
    v["noise_held"] = (differential * math.pi / 2 * v["gbw_phase1"] / (1 + v["ratio"])
                       * (v["noise_gain"] / a) ** 2)
    v["noise_hold_ktc"] = 2 * kt / hold / v["ratio"] ** 2 * (v["noise_gain"] / a) ** 2
    v["noise_total"] = (v["noise_sampling"] + v["noise_phase2"] + v["noise_held"] + v["noise_hold_ktc"])

    # slew
    v["slew_eq10"] = equations.slew_weak_inversion(v["gbw_phase2"], point["m1"]["n"], corner.temp + ZERO_CELSIUS)
    v["slew_tail"] = 2 * current / v["load_phase2"]
    return figures


def ota_output_model(design, rows):
    """The OTA output as the switch bench drives the switch from it, at tt: the closed-loop
    output resistance and the output node's own capacitance. In phase 2 the loop gain is
    gm_out over beta, and the node carries the load without the S/H and the ADC. In phases
    1 and 3 the offset loop has a noise gain of 1 + A1/A3, and the node carries the phase-1
    load without C_H, the auxiliary gate beside it and the PHI3 switch itself."""
    tt = nominal(design)
    found = [row for row in rows if row.corner.name == tt.name]
    if not found:
        raise SizingError(f"no figures at {tt.name} for the model of the OTA output")
    v = found[0].values
    gm = v["point"]["gm_out"]
    return {"ota_output_phase2_kohm": v["noise_gain"] / gm / 1e3,
            "ota_output_phase2_pf": (v["load_phase2"] - v["sample_hold"] - design["load.adc_pf"]) * 1e12,
            "ota_output_phase1_kohm": (1 + v["ratio"]) / gm / 1e3,
            "ota_output_phase1_pf": (v["load_phase1"] - v["hold"] - v["aux_gate_load"]
                                     - PHI3_SWITCHES * v["switch_load"]) * 1e12}


def input_levels(vdd):
    """Input levels at which a switch that carries the input common mode is held: both ends
    of the range and mid-supply."""
    headroom = pdk.load(KIT).INPUT_HEADROOM_V
    return (headroom, vdd / 2, vdd - headroom)


def gate_capacitance(table, l, w):
    """Gate capacitance (F) of a device fully on: the table's cgg at its highest VGS and
    lowest VDS, where the channel is formed."""
    curve = table.curve(l, float(table.drain_voltages[0]), float(table.body_biases[0]))
    return float(curve["cgg_w"][-1]) * w


def boost_parasitic(tables, corner, choice, parasitic):
    """Capacitance (F) on the boosted node besides the boost capacitor: the gates of the main
    device and of the devices driven from it, and the design's allowance for the rest."""
    total = gate_capacitance(tables.get(NFET, corner, choice.switch_width), choice.switch_length,
                             choice.switch_width)
    for name in BOOSTED_GATES:
        device, w, l = BOOTSTRAP_DEVICES[name]
        total += gate_capacitance(tables.get(device, corner, w), l, w)
    return total + parasitic


def boost_side(parasitic, ratio):
    """Side (um) of the square MIM capacitor whose share of the boosted node is ratio at the
    nominal corner, rounded up to the kit grid."""
    if not 0 < ratio < 1:
        raise SizingError(f"a boost ratio of {ratio!r} is not between 0 and 1")
    if not parasitic > 0:
        raise SizingError(f"a boosted-node capacitance of {parasitic!r} F is not positive")
    kit = pdk.load(KIT)
    facts = kit.MIM[kit.CAP_UNIT]
    wanted = parasitic * ratio / (1 - ratio)
    side = math.sqrt(wanted / facts["area_f_um2"]["nominal"]) - facts["grow_um"]["nominal"]
    side = math.ceil(side / kit.GRID_UM - 1e-9) * kit.GRID_UM
    side = max(round(side, 6), facts["side_min"])
    if side > facts["side_max"]:
        raise SizingError(f"a boost capacitor of {wanted * 1e15:.0f} fF needs a side of {side:g} um, above "
                          f"the kit's {facts['side_max']:g} um")
    return side


def boost_figures(design, tables, corner, choice):
    """Boost capacitor, what else loads the boosted node, and the share of VDD that reaches
    the gate of the main device by charge sharing."""
    kit = pdk.load(KIT)
    capacitance = kit.capacitance(kit.CAP_UNIT, choice.boost_side, choice.boost_side, corner.cap)
    parasitic = boost_parasitic(tables, corner, choice, design["switches.boost_parasitic_ff"])
    return {"boost_cap": capacitance, "boost_parasitic": parasitic,
            "boost_ratio": capacitance / (capacitance + parasitic)}


def pulldown_drive(tables, corner, choice, ratio, notes):
    """What the pair that pulls G down sinks, over what the pass device gives into G at the
    gate drive of the boost. The two equal devices in series are taken as one of twice the
    length, and the pass device at half its gate drive across it."""
    device, width, length = BOOTSTRAP_DEVICES["pass"]
    gate = ratio * corner.vdd
    given = current_at(tables.get(device, corner, width), length, width, gate, gate / 2, 0.0, notes, "pass device")
    sunk = current_at(tables.get(NFET, corner, choice.pulldown_width), 2 * PULLDOWN_LENGTH_UM, choice.pulldown_width,
                      corner.vdd, corner.vdd, 0.0, notes, "pull-down pair")
    return sunk / given


def pick_pulldown(drives, least):
    """The narrowest pull-down width whose drives, a list over the corners, all reach least."""
    for width in sorted(drives):
        if min(drives[width]) >= least:
            return width
    best = max(drives, key=lambda width: min(drives[width]))
    raise SizingError(f"no pull-down pair sinks {least:g} times what the pass device gives at every corner "
                      f"(at best {min(drives[best]):.2f} times, {best:g} um wide)")


def check_series_ron(ron, limit, where):
    if ron > limit:
        raise SizingError(f"{where}: the sampling and VREFI switches give {ron / 1e3:.0f} kOhm in series, "
                          f"above the {limit / 1e3:.0f} kOhm left beside the source")


def pick_switch(candidates, meets):
    """The candidate (W, L) of least gate area that meets, ties to the narrower."""
    for width, length in sorted(candidates, key=lambda size: (size[0] * size[1], size[0])):
        if meets(width, length):
            return width, length
    raise SizingError("no bootstrapped switch in the candidates keeps the series Ron under its limit at "
                      "every corner")


def size_switch(design, tables, choice, reference):
    """The bootstrapped switch: the main device of least gate area whose series Ron with the
    VREFI switch stays under the limit at every corner, and its boost capacitor for the
    design's boost ratio at tt."""
    tt = nominal(design)
    parasitic = design["switches.boost_parasitic_ff"]
    limit = design["switches.series_max_mohm"] - design["switches.source_kohm"]
    chosen = {}

    def meets(width, length):
        trial = replace(choice, switch_width=width, switch_length=length)
        node = boost_parasitic(tables, tt, trial, parasitic)
        trial = replace(trial, boost_side=boost_side(node, design["switches.boost_ratio"]))
        rows = _evaluate_all(design, tables, trial, reference)
        if any(row["ron_series"] > limit for row in rows):
            return False
        chosen["choice"] = trial
        return True

    pick_switch(MAIN_SWITCHES, meets)
    choice = chosen["choice"]
    notes = Notes()
    ratios = [boost_figures(design, tables, corner, choice)["boost_ratio"] for corner in design.corners]
    drives = {width: [pulldown_drive(tables, corner, replace(choice, pulldown_width=width), ratio, notes)
                      for corner, ratio in zip(design.corners, ratios)] for width in PULLDOWN_WIDTHS_UM}
    return replace(choice, pulldown_width=pick_pulldown(drives, PULLDOWN_DRIVE))


def unity_gain_frequency(gbw, pole):
    """Where gbw/f over sqrt(1 + (f/pole)^2) falls to 1: a pole well above the dominant one."""
    return gbw * math.sqrt(2 / (1 + math.sqrt(1 + 4 * (gbw / pole) ** 2)))


# the checks that the sizing enforces

def check_weak_inversion(efficiency, where):
    if efficiency < WEAK_INVERSION_FRACTION:
        raise SizingError(f"{where}: the input pair's gm/ID is {efficiency:.3f} of 1/(n UT), below the "
                          f"weak-inversion limit of {WEAK_INVERSION_FRACTION:g}")


def check_vrefi(vrefi, low, high, margin, where):
    # a nanovolt of slack, so that a margin of exactly the limit passes
    if min(vrefi - low, high - vrefi) < margin - 1e-9:
        raise SizingError(f"{where}: VREFI of {vrefi:.3f} V is not {margin * 1e3:.0f} mV inside its "
                          f"window of {low:.3f} V to {high:.3f} V")


def check_phase1_swing(output, room, where):
    if output > room:
        raise SizingError(f"{where}: the phase-1 output of {output * 1e3:.0f} mV at 3 sigma about VTRI is "
                          f"beyond the {room * 1e3:.0f} mV of output range left there")


def check_supply(supply, limit, where):
    if supply > limit:
        raise SizingError(f"{where}: the supply current of {supply * 1e6:.2f} uA is above the "
                          f"{limit * 1e6:.3g} uA limit")


def check_phi3_window(residual, bound, where):
    if residual > PHI3_RESIDUAL_OF_BOUND * bound:
        raise SizingError(f"{where}: {residual * 1e6:.2f} uV of the PHI1 charge is left when PHI3 falls, "
                          f"more than the eq. 5 bound of {bound * 1e6:.2f} uV")


def check_a1(a1, least, where):
    if a1 < least:
        raise SizingError(f"{where}: A1 of {a1:.0f} is below the target of {least:.0f}")


# the search

def _worst(rows, key):
    return max(rows, key=lambda row: row[key])


# the floors that set the current: the GBW each one is held against
FLOORS = {"phase 2": ("gbw_phase2", "floor_phase2"), "phase 1": ("gbw_phase1", "floor_phase1"),
          "PHI3 window": ("gbw_phase1", "floor_window")}
ALL_FLOORS = tuple(FLOORS)


def _required_current(design, rows, floors):
    """Factor on the current that gives margin times the binding floor at the worst corner, with
    that floor and corner."""
    margin = design["settling.margin"]
    need = []
    for row in rows:
        for name in floors:
            gbw, floor = FLOORS[name]
            need.append((margin * row[floor] / row[gbw], name, row.corner.name))
    return max(need)


def _evaluate_all(design, tables, choice, reference):
    # The search meets the same choice many times over, so the rows are kept for the run.
    # The reference is sized anew only at the end, and its identity is part of the key.
    key = (choice, id(reference))
    if key not in tables.evaluated or tables.evaluated[key][0] is not reference:
        try:
            rows = [evaluate(design, tables, corner, choice, reference) for corner in design.corners]
        except (DeviceError, equations.EquationError) as error:
            rows = SizingError(str(error))
        # the reference is kept with its rows, so that its id cannot pass to another
        tables.evaluated[key] = (reference, rows)
    rows = tables.evaluated[key][1]
    if isinstance(rows, SizingError):
        raise SizingError(str(rows))
    return rows


def _settle_current(design, tables, choice, reference, floors, step=None):
    """The least bias current, to the current step, at which every floor holds its margin.

    gm/ID and A1/A3 both move with the current, so the current is bracketed and then
    bisected rather than scaled by the shortfall, which can swing between two floors.
    """
    def shortfall(current):
        trial = replace(choice, current=current)
        rows = _evaluate_all(design, tables, trial, reference)
        return _required_current(design, rows, floors)[0], trial, rows

    step = step or CURRENT_STEP_A

    def on_step(current):
        return math.ceil(current / step - 1e-9) * step

    factor, trial, rows = shortfall(on_step(choice.current))
    low = high = trial.current
    for _ in range(FIXED_POINT_STEPS):
        if factor > 1:
            # grow by at most half at a time, since too high a current fails outright
            low, high = high, on_step(high * min(max(factor, 1.05), 1.5))
            factor, trial, rows = shortfall(high)
        else:
            break
    else:
        raise SizingError(f"no bias current up to {high * 1e9:.0f} nA holds the settling margin")
    if low == high:
        for _ in range(FIXED_POINT_STEPS):
            low = on_step(low / 1.25)
            if shortfall(low)[0] > 1:
                break
            high = low
        else:
            return trial, rows
    best = shortfall(high)
    for _ in range(BISECTION_STEPS):
        if high - low <= step * (1 + 1e-9):
            break
        middle = on_step((low + high) / 2)
        if middle >= high:
            break
        result = shortfall(middle)
        if result[0] <= 1:
            high, best = middle, result
        else:
            low = middle
    return best[1], best[2]


def _centre_vrefi(rows, choice):
    """VREFI at 27 C in the middle of the window, with every corner's window scaled to 27 C."""
    low = max(row["vrefi_low"] * choice.vrefi / row["vrefi"] for row in rows)
    high = min(row["vrefi_high"] * choice.vrefi / row["vrefi"] for row in rows)
    return round((low + high) / 2, 3)


def _offset_score(rows):
    return max(row["offset_eq3"] / row["offset_eq5"] for row in rows)


def _choose_aux(design, tables, choice, reference):
    """Triode size that needs the least bias current while the phase-1 output stays in range,
    the supply under its limit and A1 at its target at every corner; ties go to the lower
    eq. 3 over eq. 5 at its worst corner.

    The size sets A1/A3 through eq. 6. With the triode gates at VDD/2 A1/A3 spreads so far
    over the corners that no size within the supply limit keeps eq. 3 within twice the
    eq. 5 optimum at all of them, so the report gives that ratio instead of a limit.
    """
    best, least_supply = None, None
    for length_um in TRIODE_LENGTHS_UM:
        for units in TRIODE_UNITS:
            trial = replace(choice, triode_length=length_um, triode_units=units)
            try:
                # A1/A3 and the phase-1 output grow with the current, so a size already far
                # out of range at the starting current is not settled
                rows = _evaluate_all(design, tables, trial, reference)
                if any(row["phase1_output"] > 2 * row["phase1_room"] for row in rows):
                    continue
                trial, rows = _settle_current(design, tables, trial, reference, ALL_FLOORS, SEARCH_STEP_A)
            except SizingError:
                continue
            if any(row["phase1_output"] > row["phase1_room"] or row["a1"] < design["ota.a1_min"]
                   for row in rows):
                continue
            worst = max(rows, key=lambda row: row["supply"])
            if least_supply is None or worst["supply"] < least_supply["supply"]:
                least_supply = worst
            if worst["supply"] > design["supply.limit_ua"]:
                continue
            key = (trial.current, round(_offset_score(rows), 3), -length_um, units)
            if best is None or key < best[0]:
                best = (key, trial)
    if best is None and least_supply is not None:
        raise SizingError(f"no bias current that meets the settling floors stays under the supply limit: "
                          f"the least any auxiliary pair needs is {least_supply['supply'] * 1e6:.2f} uA at "
                          f"{least_supply.corner.name}, above the {design['supply.limit_ua'] * 1e6:.3g} uA "
                          f"limit")
    if best is None:
        raise SizingError("no auxiliary pair keeps the phase-1 output inside the output range and A1 at "
                          "its target at every corner")
    return best[1]


def _choose_hold(design, tables, choice, reference):
    """The largest C_H that leaves phase 2 binding. When another floor binds at every C_H, the
    one that needs the least current."""
    fallback = None
    for units in range(design["capacitors.hold_units_max"], design["capacitors.hold_units_min"] - 1, -1):
        try:
            trial, rows = _settle_current(design, tables, replace(choice, hold_units=units), reference,
                                          ALL_FLOORS, SEARCH_STEP_A)
        except SizingError:
            continue
        if max(row["supply"] for row in rows) > design["supply.limit_ua"]:
            continue
        _, floor, _ = _required_current(design, rows, ALL_FLOORS)
        if floor == "phase 2":
            return trial
        if fallback is None or trial.current < fallback.current:
            fallback = trial
    if fallback is None:
        raise SizingError("no C_H in its range settles within the supply limit")
    return fallback


@dataclass
class Reference:
    current: float
    segments: int
    length: float
    resistance: float
    scales: dict
    resistor_factors: dict
    pullup: dict = field(default_factory=dict)
    startup: dict = field(default_factory=dict)
    vrefi_segments: int = 0
    vrefi_length: float = 0.0
    vrefi_resistance: float = 0.0
    # the other resistors of the bias block, name: (segments, length, resistance at tt)
    resistors: dict = field(default_factory=dict)


def size_reference(design, tables, current, notes):
    """Beta multiplier set to current at tt, 27 C, and its current at every corner."""
    tt = nominal(design)
    segments, length = resistor_segments(reference_resistance(tables, tt, current, notes))
    nominal_value = resistance(segments, length, tt)
    currents = {corner.name: reference_current(tables, corner, resistance(segments, length, corner), notes)
                for corner in design.corners}
    base = currents[tt.name]
    return Reference(base, segments, length, nominal_value,
                     {name: value / base for name, value in currents.items()},
                     {corner.name: resistance(segments, length, corner) / nominal_value
                      for corner in design.corners})


def ratio_spread(rows):
    ratios = [row["ratio"] for row in rows]
    return max(ratios) / min(ratios)


def _drop_key(design, rows):
    """Rank of a VTRI drop: the targets it misses, then the lesser of its two margins, on the
    offset bound and on A1, at their worst corners (the wider the better).

    A larger drop raises A1/A3 towards the eq. 5 optimum but lifts the outputs in phase 1,
    which squeezes the PMOS cascode and lowers A1, so the two margins trade.
    """
    _, floor, _ = _required_current(design, rows, ALL_FLOORS)
    misses = (ratio_spread(rows) > RATIO_SPREAD_MAX,
              _offset_score(rows) > OFFSET_BOUND_FACTOR,
              floor != "phase 2")
    margin = min(OFFSET_BOUND_FACTOR / _offset_score(rows), min(row["a1"] for row in rows) / design["ota.a1_min"])
    return sum(misses), max(ratio_spread(rows) - RATIO_SPREAD_MAX, 0.0), -round(margin, 3)


def _drop_grid(centre):
    """The coarse grid, or the fine steps about an earlier choice."""
    if centre is None:
        low, high = VTRI_DROP_RANGE_V
        steps = round((high - low) / VTRI_DROP_COARSE_V)
        return [round(low + step * VTRI_DROP_COARSE_V, 6) for step in range(steps + 1)]
    return [round(centre + step * VTRI_DROP_STEP_V, 6) for step in (-2, -1, 0, 1, 2)
            if VTRI_DROP_RANGE_V[0] - 1e-9 <= centre + step * VTRI_DROP_STEP_V <= VTRI_DROP_RANGE_V[1] + 1e-9]


def _choose_drop(design, tables, choice, reference, centre=None):
    """The PTAT drop of VTRI that meets the spread, the offset bound and a binding phase 2,
    with the phase-1 output inside the output range and A1 at its target; the best of the
    rest when none does. A coarse grid is refined about its best point."""
    best = None
    tried = set()

    def rank(grid):
        nonlocal best
        for drop in grid:
            if drop in tried:
                continue
            tried.add(drop)
            trial = replace(choice, vtri_drop=drop)
            try:
                rows = _evaluate_all(design, tables, trial, reference)
            except SizingError:
                continue
            if any(row["phase1_output"] > row["phase1_room"] or row["a1"] < design["ota.a1_min"] for row in rows):
                continue
            key = _drop_key(design, rows)
            if best is None or key < best[0]:
                best = (key, trial)

    rank(_drop_grid(centre))
    if centre is None and best is not None:
        rank(_drop_grid(best[1].vtri_drop))
    if best is None:
        raise SizingError("no VTRI drop keeps the phase-1 output inside the output range and A1 at its target "
                          "at every corner")
    return best[1]


def _search(design, tables, choice, reference):
    start = choice
    for _ in range(SEARCH_ROUNDS):
        before = choice
        choice = _choose_drop(design, tables, choice, reference, None if before is start else before.vtri_drop)
        choice = _choose_aux(design, tables, choice, reference)
        choice = _choose_hold(design, tables, choice, reference)
        if (choice.triode_length, choice.triode_units, choice.hold_units, choice.vtri_drop) == \
                (before.triode_length, before.triode_units, before.hold_units, before.vtri_drop):
            break
    return choice


def size(design, tables_root, current_guess=150e-9):
    """Size the IA: the choice, its reference and the figures of every corner."""
    tables = Tables(tables_root)
    notes = Notes()
    reference = size_reference(design, tables, current_guess, notes)
    hold_min, hold_max = design["capacitors.hold_units_min"], design["capacitors.hold_units_max"]
    start = Choice(reference.current, PAIR_LENGTHS_UM[0], 2, TRIODE_LENGTHS_UM[-1], TRIODE_UNITS[0],
                   hold_min, 0.25)

    # input pair: least current for phase 2, with its gate area and weak inversion at every corner
    candidates = []
    for length_um in PAIR_LENGTHS_UM:
        units = max(2, 2 * math.ceil(design["offsets.pair_area_um2"] / (PAIR_WIDTH_UM * length_um) / 2))
        while units <= PAIR_UNITS_MAX:
            choice, rows = _settle_current(design, tables, replace(start, pair_length=length_um, pair_units=units),
                                           reference, ("phase 2",))
            if all(row["efficiency"] >= WEAK_INVERSION_FRACTION for row in rows):
                candidates.append((choice.current, -length_um, choice))
                break
            units += 2
    if not candidates:
        raise SizingError("no input pair reaches the weak-inversion limit at every corner")

    # auxiliary pair through eq. 6, then C_H, each at the current it needs, for the input pairs
    # in order of the current that phase 2 alone asks
    failure = None
    for _, _, choice in sorted(candidates):
        try:
            choice = _search(design, tables, choice, reference)
            break
        except SizingError as error:
            failure = error
    else:
        raise failure
    choice, rows = _settle_current(design, tables, choice, reference, ALL_FLOORS)
    # The search ranks C_H at its coarser current step, where phase 1 can still bind by a
    # hair at the final step, so C_H gives way until phase 2 binds.
    while binding(design, rows)[0] != "phase 2" and choice.hold_units > hold_min:
        choice, rows = _settle_current(design, tables, replace(choice, hold_units=choice.hold_units - 1), reference,
                                       ALL_FLOORS)
    choice, rows = _settle_current(design, tables, replace(choice, vrefi=_centre_vrefi(rows, choice)), reference,
                                   ALL_FLOORS)

    # reference, VREFI resistor and start-up at the chosen current
    reference = size_reference(design, tables, choice.current, notes)
    choice, rows = _settle_current(design, tables, replace(choice, current=reference.current), reference, ALL_FLOORS)
    if not math.isclose(choice.current, reference.current, rel_tol=1e-9):
        reference = size_reference(design, tables, choice.current, notes)
        choice = replace(choice, current=reference.current)
    tt = nominal(design)
    reference.vrefi_segments, reference.vrefi_length = resistor_segments(choice.vrefi / reference.current)
    reference.vrefi_resistance = resistance(reference.vrefi_segments, reference.vrefi_length, tt)
    choice = replace(choice, vrefi=reference.vrefi_resistance * reference.current)
    # the drawn resistors give the drops at tt
    for name, drop in (("vtri", choice.vtri_drop), ("ncascode", NCASCODE_OFFSET_V), ("pcascode", PCASCODE_OFFSET_V)):
        segments, length = resistor_segments(drop / reference.current)
        reference.resistors[name] = (segments, length, resistance(segments, length, tt))
    choice = replace(choice, vtri_drop=reference.resistors["vtri"][2] * reference.current)
    reference.startup, reference.pullup = size_startup(tables, design, reference)
    choice = size_switch(design, tables, choice, reference)
    try:
        rows = [evaluate(design, tables, corner, choice, reference) for corner in design.corners]
    except (DeviceError, equations.EquationError) as error:
        raise SizingError(str(error)) from None
    for row in rows:
        for note in notes:
            row.notes.add(note)
    check(design, rows)
    return choice, reference, rows


def size_startup(tables, design, reference):
    """Injector and pull-up of the start-up circuit, and the pull-up current at every corner."""
    notes = Notes()
    currents = {name: reference.current * scale for name, scale in reference.scales.items()}
    chosen = None
    for length_um in STARTUP_INJECTOR_LENGTHS_UM:
        worst_leak, worst_drive = 0.0, math.inf
        for corner in design.corners:
            table = tables.get(NFET, corner, DUMMY[0])
            leak = current_at(table, length_um, DUMMY[0], STARTUP_OFF_VGS_V, corner.vdd - 0.9, 0.0,
                              notes, "start-up injector")
            drive = current_at(table, length_um, DUMMY[0], corner.vdd, corner.vdd, 0.0, notes,
                               "start-up injector")
            worst_leak = max(worst_leak, leak / currents[corner.name])
            worst_drive = min(worst_drive, drive / currents[corner.name])
        if worst_leak <= STARTUP_LEAK_FRACTION and worst_drive >= STARTUP_DRIVE_RATIO:
            chosen = (length_um, worst_leak, worst_drive)
            break
    if chosen is None:
        raise SizingError("no start-up injector both leaks less than "
                          f"{STARTUP_LEAK_FRACTION:.0%} of the reference and drives "
                          f"{STARTUP_DRIVE_RATIO:g} times it")
    unit_length = None
    pullup = {}
    for length in STARTUP_PULLUP_LENGTHS_UM:
        pullup = {}
        for corner in design.corners:
            width = STARTUP_PULLUP_WIDTH_UM
            table = tables.get(PFET, corner, width)
            # a stack of units carries about what one unit as long as the stack would
            pullup[corner.name] = current_at(table, length, width, corner.vdd, corner.vdd - 0.1, 0.0,
                                             notes, "start-up pull-up") / STARTUP_PULLUP_SERIES
        if all(pullup[name] <= STARTUP_PULLUP_FRACTION * STARTUP_SENSE_UNITS * currents[name] for name in pullup):
            unit_length = length
            break
    if unit_length is None:
        raise SizingError(f"no stack of {STARTUP_PULLUP_SERIES} pull-up units up to "
                          f"{STARTUP_PULLUP_LENGTHS_UM[-1]:g} um long stays under "
                          f"{STARTUP_PULLUP_FRACTION:.0%} of what the sense device sinks")
    startup = {"injector_length": chosen[0], "injector_leak": chosen[1], "injector_drive": chosen[2],
               "pullup_length": unit_length, "notes": list(notes)}
    return startup, pullup


def check(design, rows):
    """Every limit the sizing enforces, at every corner."""
    margin = design["ota.vrefi_margin_mv"]
    binding_floor, binding_corner, _ = binding(design, rows)
    for row in rows:
        where = f"corner {row.corner.name}"
        check_weak_inversion(row["efficiency"], where)
        check_vrefi(row["vrefi"], row["vrefi_low"], row["vrefi_high"], margin, where)
        check_phase1_swing(row["phase1_output"], row["phase1_room"], where)
        check_supply(row["supply"], design["supply.limit_ua"],
                     f"{where}, with the current that the {binding_floor} floor at {binding_corner} asks for")
        check_phi3_window(row["phi3_residual"], row["offset_eq5"], where)
        check_a1(row["a1"], design["ota.a1_min"], where)
        check_series_ron(row["ron_series"], design["switches.series_max_mohm"] - design["switches.source_kohm"],
                         where)
        if row["pulldown_drive"] < PULLDOWN_DRIVE:
            raise SizingError(f"{where}: the pull-down pair sinks {row['pulldown_drive']:.2f} times what the pass "
                              f"device gives, under {PULLDOWN_DRIVE:g}")
        for name, (gbw_key, floor_key) in FLOORS.items():
            if row[gbw_key] < row[floor_key]:
                raise SizingError(f"{where}: GBW of {row[gbw_key] / 1e3:.0f} kHz is below the {name} floor "
                                  f"of {row[floor_key] / 1e3:.0f} kHz")


def binding(design, rows):
    """The floor and corner that set the current, and the margin there."""
    factor, floor, corner = _required_current(design, rows, ALL_FLOORS)
    return floor, corner, design["settling.margin"] / factor
