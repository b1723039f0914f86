"""Operating points of single transistors from the gm/ID tables: saturated, triode and off."""

import functools
import math

import numpy as np

from lincds import gmid


class DeviceError(ValueError):
    pass


class Notes(list):
    """What an evaluation took from outside the tables' reach, said once each."""

    def add(self, text):
        if text not in self:
            self.append(text)


def clamp(value, low, high, notes, what):
    if value < low or value > high:
        edge = low if value < low else high
        notes.add(f"{what} of {value:.3f} V is taken at the table's edge of {edge:g} V")
        return edge
    return value


def saturated(table, l, w, current, vds, vsb, notes, what):
    """gm, gds, n, VGS and the rest of a saturated device of total width w (um) carrying current (A)."""
    vds = clamp(vds, table.drain_voltages[0], table.drain_voltages[-1], notes, f"{what} VDS")
    vsb = clamp(vsb, table.body_biases[0], table.body_biases[-1], notes, f"{what} VSB")
    try:
        point = table.lookup(l, vds, vsb, id_w=current / w)
    except gmid.TableError as error:
        raise DeviceError(f"{what}: {error}") from None
    gm = point["gm_id"] * current
    return dict(point, gm=gm, gds=gm / point["gm_gds"], current=current, cgg=point["cgg_w"] * w)


def current_at(table, l, w, vgs, vds, vsb, notes, what):
    """Drain current (A) at a given VGS, VDS and VSB."""
    vds = clamp(vds, table.drain_voltages[0], table.drain_voltages[-1], notes, f"{what} VDS")
    vsb = clamp(vsb, table.body_biases[0], table.body_biases[-1], notes, f"{what} VSB")
    vgs = clamp(vgs, table.gate_voltages[0], table.gate_voltages[-1], notes, f"{what} VGS")
    curve = table.curve(l, vds, vsb)
    return w * math.exp(np.interp(vgs, curve["vgs"], np.log(curve["id_w"])))


@functools.lru_cache(maxsize=4096)
def _triode_curves(table, l, vgs, vsb):
    """ID/W, gm/W and gds/W against VDS at one VGS, from 0 V up.

    The tables start at the first VDS step, and a triode device here sits at a few
    millivolts, so below that step the curves follow the triode law
    ID = a VDS - b VDS^2 through the origin and the first two steps.
    """
    drains = table.drain_voltages
    ids, gms = [], []
    for vds in drains:
        curve = table.curve(l, vds, vsb)
        log_current = np.interp(vgs, curve["vgs"], np.log(curve["id_w"]))
        ids.append(math.exp(log_current))
        gms.append(ids[-1] * np.interp(vgs, curve["vgs"], curve["gm_id"]))
    v0, v1 = drains[0], drains[1]

    def fit(y0, y1):
        b = (y0 * v1 - y1 * v0) / (v0 * v1 * (v1 - v0))
        return y0 / v0 + b * v0, b

    a, b = fit(ids[0], ids[1])
    c, d = fit(gms[0], gms[1])
    low = np.linspace(0.0, v0, 241)[:-1]
    vds = np.concatenate([low, drains])
    id_w = np.concatenate([a * low - b * low ** 2, ids])
    gm_w = np.concatenate([c * low - d * low ** 2, gms])
    gds_w = np.concatenate([a - 2 * b * low, np.gradient(np.asarray(ids), drains)])
    return vds, id_w, gm_w, gds_w


def triode(table, l, w, current, vgs, vsb, notes, what):
    """VDS, gm and gds of a device with its gate at vgs carrying current, in the linear region."""
    vsb = clamp(vsb, table.body_biases[0], table.body_biases[-1], notes, f"{what} VSB")
    vgs = clamp(vgs, table.gate_voltages[0], table.gate_voltages[-1], notes, f"{what} VGS")
    vds, id_w, gm_w, gds_w = _triode_curves(table, float(l), float(round(vgs, 6)), float(vsb))
    target = current / w
    if not np.all(np.diff(id_w) > 0):
        raise DeviceError(f"{what}: drain current does not rise with VDS at VGS = {vgs:.3f} V")
    if target >= id_w[-1]:
        raise DeviceError(f"{what}: {current * 1e9:.3g} nA is more than {w:g}/{l:g} um carries at "
                          f"VGS = {vgs:.3f} V")
    drain = float(np.interp(target, id_w, vds))
    if drain > 0.5 * vgs:
        notes.add(f"{what} sits at VDS = {drain:.3f} V, beyond half its VGS, so it is no longer "
                  f"in the linear region")
    return {"vds": drain, "gm": w * float(np.interp(drain, vds, gm_w)),
            "gds": w * float(np.interp(drain, vds, gds_w)), "current": current}


def triode_gate(table, l, w, current, vds, vsb, notes, what):
    """VGS, gm and gds of a linear-region device that carries current at a given VDS."""
    vsb = clamp(vsb, table.body_biases[0], table.body_biases[-1], notes, f"{what} VSB")
    drains = table.drain_voltages
    if vds >= drains[0]:
        curve = table.curve(l, vds, vsb)
        id_w = curve["id_w"]
        below, above = max(vds - 1e-3, drains[0]), min(vds + 1e-3, drains[-1])
        gds_w = (table.curve(l, above, vsb)["id_w"] - table.curve(l, below, vsb)["id_w"]) / (above - below)
    else:
        first, second = table.curve(l, drains[0], vsb)["id_w"], table.curve(l, drains[1], vsb)["id_w"]
        v0, v1 = drains[0], drains[1]
        b = (first * v1 - second * v0) / (v0 * v1 * (v1 - v0))
        a = first / v0 + b * v0
        id_w = a * vds - b * vds ** 2
        gds_w = a - 2 * b * vds
    gates = table.gate_voltages
    valid = id_w > 0
    if not valid.any() or current / w >= id_w[valid].max():
        raise DeviceError(f"{what}: {current * 1e9:.3g} nA is more than {w:g}/{l:g} um carries at "
                          f"VDS = {vds * 1e3:.1f} mV")
    log_current = np.log(np.where(valid, id_w, np.nan))
    start = int(np.flatnonzero(valid)[0])
    rising = np.maximum.accumulate(log_current[start:])
    gate = float(np.interp(math.log(current / w), rising, gates[start:]))
    gm_w = np.gradient(id_w, gates)
    return {"vgs": gate, "vds": vds, "gm": w * float(np.interp(gate, gates, gm_w)),
            "gds": w * float(np.interp(gate, gates, gds_w)), "current": current}


def body_factor(table, l, w, current, vds, vsb, notes, what):
    """dVth/dVSB at a saturated bias, so that gmb = factor times gm."""
    low = min(vsb, table.body_biases[-1] - 0.1)
    first = saturated(table, l, w, current, vds, low, notes, what)["vth"]
    second = saturated(table, l, w, current, vds, low + 0.1, notes, what)["vth"]
    return (second - first) / 0.1


def on_resistance(table, l, w, vgs, vsb, notes, what):
    """Channel resistance (ohm) near VDS = 0, from the slope at the origin."""
    vsb = clamp(vsb, table.body_biases[0], table.body_biases[-1], notes, f"{what} VSB")
    vgs = clamp(vgs, table.gate_voltages[0], table.gate_voltages[-1], notes, f"{what} VGS")
    _, _, _, gds_w = _triode_curves(table, float(l), float(round(vgs, 6)), float(vsb))
    if gds_w[0] <= 0:
        raise DeviceError(f"{what}: no conduction at VGS = {vgs:.3f} V")
    return 1.0 / (w * float(gds_w[0]))
