import math
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from lincds import devices, gmid

TABLES = Path(__file__).parents[1] / "build" / "gmid"


@pytest.fixture(scope="module")
def table():
    if not (TABLES / "tables.stamp").is_file():
        pytest.fail(f"the gm/ID tables are not built in {TABLES} (make tables)")
    return gmid.load(TABLES, "nfet_01v8", "tt", 1.8, 27, 0.42)


def gates_to_try(table):
    """The ends and a few points of the grid, and a spread of points between them."""
    gates = table.gate_voltages
    between = np.random.default_rng(7).uniform(gates[0], gates[-1], 60)
    return [float(gates[0]), float(gates[7]), float(gates[-1]), *between.tolist()]


# The quick paths below stand in for numpy and scipy calls over whole curves, and must
# give exactly what those calls give.

def test_a_few_gate_points_are_the_curve_there(table):
    curve = table.curve(3.0, 0.4321, 0.25)
    for name in ("id_w", "gm_id", "cgg_w"):
        assert np.array_equal(table.at_gates(name, [0, 17, len(table.gate_voltages) - 1], 3.0, 0.4321, 0.25),
                              curve[name][[0, 17, -1]])


def test_current_is_the_curve_read_at_its_gate(table):
    for vds in (0.37, 1.2):
        curve = table.curve(2.0, vds, 0.1)
        for vgs in gates_to_try(table):
            plain = 0.84 * math.exp(np.interp(vgs, curve["vgs"], np.log(curve["id_w"])))
            assert devices.current_at(table, 2.0, 0.84, vgs, vds, 0.1, devices.Notes(), "probe") == plain


def test_triode_current_is_the_surface_read_at_its_gate(table):
    surface, _ = devices._linear_region(table, 4.0, 0.0)
    drains = [0.0, float(table.drain_voltages[0]), float(table.drain_voltages[-1]),
              *np.random.default_rng(11).uniform(0.0, 0.2, 20).tolist()]
    for vgs in gates_to_try(table):
        carried = devices._gate_column(table, surface, vgs)
        for vds in drains:
            plain = math.exp(np.interp(vgs, table.gate_voltages, np.log(np.maximum(surface(vds), 1e-30))))
            assert carried(vds) == plain


def test_conductance_at_the_origin_is_the_whole_surface_slope(table):
    for vsb in (0.0, 0.3217):
        _, _, plain = devices._columns(table, 1.0, 0.0, vsb)
        assert np.array_equal(devices._origin_slope(table, 1.0, vsb), plain)


def test_a_repeated_lookup_gives_the_same_point(table):
    first = table.lookup(1.5, 0.9, 0.2, gm_id=18.0)
    assert table.lookup(1.5, 0.9, 0.2, gm_id=18.0) == first
    with pytest.raises(gmid.TableError, match="gm/ID = 60 /V is beyond the table"):
        table.lookup(1.5, 0.9, 0.2, gm_id=60.0)
    with pytest.raises(gmid.TableError, match="gm/ID = 60 /V is beyond the table"):
        table.lookup(1.5, 0.9, 0.2, gm_id=60.0)


def test_a_curve_matches_regular_grid_interpolation(table):
    interpolate = RegularGridInterpolator((np.log(table.lengths), table.body_biases, table.drain_voltages),
                                          table._values)
    rng = np.random.default_rng(3)
    for _ in range(100):
        l = float(np.exp(rng.uniform(np.log(0.25), np.log(table.lengths[-1]))))
        vds = float(rng.uniform(table.drain_voltages[0], table.drain_voltages[-1]))
        vsb = float(rng.uniform(table.body_biases[0], table.body_biases[-1]))
        expected = interpolate([(math.log(l), vsb, vds)])[0]
        curve = table.curve(l, vds, vsb)
        for index, name in enumerate(gmid.QUANTITIES):
            column = expected[:, index]
            assert np.array_equal(curve[name], np.exp(column) if name in gmid.LOG_QUANTITIES else column)
