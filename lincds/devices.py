"""Operating points of single transistors from the gm/ID tables: saturated, triode and off."""

import bisect
import functools
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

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
    gates = table.gate_voltages.tolist()
    points = _grid_points(gates, vgs)
    logs = np.log(table.at_gates("id_w", points, l, vds, vsb)).tolist()
    return w * math.exp(_line(gates, points, logs, vgs))


@functools.lru_cache(maxsize=512)
def _linear_region(table, l, vsb):
    """ID/W on the table's VGS grid against VDS from 0 V up.

    The tables start at the first VDS step, and a triode device here sits at a few
    millivolts, so a monotone cubic in VDS runs through the origin and every step.
    One surface gives the current, gds and gm, whichever of VGS and VDS is known.
    """
    drains = np.concatenate([[0.0], table.drain_voltages])
    rows = [np.zeros_like(table.gate_voltages)] + [table.curve(l, vds, vsb)["id_w"] for vds in table.drain_voltages]
    surface = PchipInterpolator(drains, np.stack(rows), axis=0)
    return surface, surface.derivative()


@functools.lru_cache(maxsize=512)
def _origin_slope(table, l, vsb):
    """gds/W at VDS = 0 on the table's VGS grid. The monotone cubic of _linear_region takes
    its slope at the origin from the first two steps alone, so only they are interpolated."""
    drains = np.concatenate([[0.0], table.drain_voltages[:2]])
    rows = [np.zeros_like(table.gate_voltages)] + [table.curve(l, vds, vsb)["id_w"] for vds in drains[1:]]
    return PchipInterpolator(drains, np.stack(rows), axis=0).derivative()(0.0)


def _columns(table, l, vds, vsb):
    """ID/W, gm/W and gds/W over the VGS grid at one VDS."""
    surface, slope = _linear_region(table, float(l), float(vsb))
    id_w = np.maximum(surface(vds), 1e-30)
    gm_w = id_w * np.gradient(np.log(id_w), table.gate_voltages)
    return id_w, gm_w, slope(vds)


def _at_gate(table, values, vgs):
    return float(np.interp(vgs, table.gate_voltages, values))


def _grid_points(gates, vgs):
    """The VGS grid points that np.interp reads at a vgs within the grid: the one it sits on,
    or the two around it."""
    if vgs == gates[-1]:
        return [len(gates) - 1]
    below = bisect.bisect_right(gates, vgs) - 1
    return [below] if gates[below] == vgs else [below, below + 1]


def _line(gates, points, values, vgs):
    """np.interp at vgs from the values at its grid points, in the same steps."""
    if len(points) == 1:
        return values[0]
    below, above = points
    slope = (values[1] - values[0]) / (gates[above] - gates[below])
    return slope * (vgs - gates[below]) + values[0]


def _gate_column(table, surface, vgs):
    """ID/W against VDS at one VGS: the surface's grid columns beside vgs, each a cubic in
    VDS, and linear in log ID/W between them.

    The bisection in triode asks for 40 points, and a call into scipy costs far more than
    the arithmetic, so the cubics are worked here in plain floats. Each takes the steps of
    PPoly in the same order, which keeps the results to the last bit."""
    gates = table.gate_voltages.tolist()
    breaks = surface.x.tolist()
    points = _grid_points(gates, vgs)
    # per grid point and VDS interval, the coefficients from the constant term up
    pieces = [surface.c[::-1, :, point].T.tolist() for point in points]

    def current(column, vds):
        interval = len(breaks) - 2 if vds == breaks[-1] else bisect.bisect_right(breaks, vds) - 1
        step = vds - breaks[interval]
        value, power = 0.0, 1.0
        for coefficient in column[interval]:
            value = value + coefficient * power
            power = power * step
        return max(value, 1e-30)

    def carried(vds):
        logs = np.log([current(column, vds) for column in pieces]).tolist()
        return math.exp(_line(gates, points, logs, vgs))

    return carried


def triode(table, l, w, current, vgs, vsb, notes, what):
    """VDS, gm and gds of a device with its gate at vgs carrying current, in the linear region."""
    vsb = clamp(vsb, table.body_biases[0], table.body_biases[-1], notes, f"{what} VSB")
    vgs = clamp(vgs, table.gate_voltages[0], table.gate_voltages[-1], notes, f"{what} VGS")
    target = current / w

    surface, _ = _linear_region(table, float(l), float(vsb))
    carried = _gate_column(table, surface, vgs)

    low, high = 0.0, float(table.drain_voltages[-1])
    if target >= carried(high):
        raise DeviceError(f"{what}: {current * 1e9:.3g} nA is more than {w:g}/{l:g} um carries at "
                          f"VGS = {vgs:.3f} V")
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if carried(middle) < target else (low, middle)
    drain = (low + high) / 2
    if drain > 0.5 * vgs:
        notes.add(f"{what} sits at VDS = {drain:.3f} V, beyond half its VGS, so it is no longer "
                  f"in the linear region")
    _, gm_w, gds_w = _columns(table, l, drain, vsb)
    return {"vds": drain, "gm": w * _at_gate(table, gm_w, vgs), "gds": w * _at_gate(table, gds_w, vgs),
            "current": current}


def triode_gate(table, l, w, current, vds, vsb, notes, what):
    """VGS, gm and gds of a linear-region device that carries current at a given VDS."""
    vsb = clamp(vsb, table.body_biases[0], table.body_biases[-1], notes, f"{what} VSB")
    id_w, gm_w, gds_w = _columns(table, l, vds, vsb)
    if current / w >= id_w.max():
        raise DeviceError(f"{what}: {current * 1e9:.3g} nA is more than {w:g}/{l:g} um carries at "
                          f"VDS = {vds * 1e3:.1f} mV")
    rising = np.maximum.accumulate(np.log(id_w))
    gate = float(np.interp(math.log(current / w), rising, table.gate_voltages))
    # the tables start at 60 mV of VDS, where the gate capacitance of a linear-region
    # device has hardly moved from its value at a few millivolts
    cgg_w = table.curve(l, float(table.drain_voltages[0]), vsb)["cgg_w"]
    return {"vgs": gate, "vds": vds, "gm": w * _at_gate(table, gm_w, gate), "gds": w * _at_gate(table, gds_w, gate),
            "cgg": w * _at_gate(table, cgg_w, gate), "current": current}


def body_factor(table, l, w, current, vds, vsb, notes, what):
    """dVth/dVSB at a saturated bias, so that gmb = factor times gm."""
    low = min(vsb, table.body_biases[-1] - 0.1)
    first = saturated(table, l, w, current, vds, low, notes, what)["vth"]
    second = saturated(table, l, w, current, vds, low + 0.1, notes, what)["vth"]
    return (second - first) / 0.1


def on_resistance(table, l, w, vgs, vsb, notes, what):
    """Channel resistance (ohm) at VDS = 0."""
    vsb = clamp(vsb, table.body_biases[0], table.body_biases[-1], notes, f"{what} VSB")
    vgs = clamp(vgs, table.gate_voltages[0], table.gate_voltages[-1], notes, f"{what} VGS")
    conductance = _at_gate(table, _origin_slope(table, float(l), float(vsb)), vgs)
    if conductance <= 0:
        raise DeviceError(f"{what}: no conduction at VGS = {vgs:.3f} V")
    return 1.0 / (w * conductance)
