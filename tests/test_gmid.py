import gzip
import math

import numpy as np
import pandas as pd
import pytest

from lincds import gmid

SLOPE = 1.35
TEMP = 27
UT = gmid.thermal_voltage(TEMP)
LENGTHS = (0.15, 0.18, 0.25, 0.5, 0.7, 1.0, 1.5, 2.0)
BIASES = (0.0, 0.3, 0.6)
DRAINS = (0.3, 0.6, 0.9)
GATES = np.round(np.arange(0, 91) * 0.02, 6)


def threshold(length, vsb):
    # quadratic in VSB, and linear in log L with a kink at the 1 um bin edge
    return 0.45 + 0.2 * vsb + 0.1 * vsb ** 2 + 0.05 * max(0.0, math.log(length))


def synthetic(lengths=LENGTHS, threshold=threshold, biases=BIASES):
    """An EKV transistor on the table grid, with exact gm/ID and ID/W."""
    rows = []
    for length in lengths:
        for vsb in biases:
            for vds in DRAINS:
                x = (GATES - threshold(length, vsb)) / (2 * SLOPE * UT)
                charge = np.log1p(np.exp(x))
                current = 1e-6 / length * charge ** 2
                gm_id = (1 / (SLOPE * UT)) * (1 / (1 + np.exp(-x))) / charge
                rows.append(pd.DataFrame({
                    "l_um": length, "vsb": vsb, "vds": vds, "vgs": GATES,
                    "id_w": current, "gm_id": gm_id, "gm_gds": 10 * length * gm_id * (1 + vds),
                    "ft": gm_id * current / (2 * math.pi * 1e-15 * length),
                    "vth": threshold(length, vsb), "vdsat": 0.1 + 0.0 * GATES, "cgg_w": 1e-15 * length,
                }))
    return pd.concat(rows, ignore_index=True)


def write_table(path, frame, header=None):
    header = header or gmid.header("sky130", "nfet_01v8", "tt", 1.8, TEMP, 4)
    text = header + "\n" + frame.to_csv(index=False)
    if path.suffix == ".gz":
        path.write_bytes(gzip.compress(text.encode()))
    else:
        path.write_text(text)
    return path


@pytest.fixture
def table(tmp_path):
    return gmid.read(write_table(tmp_path / "nfet_01v8_w4_tt_1v80_27c.csv.gz", synthetic()))


def exact_gate_voltage(length, vsb, gm_id):
    # invert gm/ID of the EKV transistor numerically on a fine grid
    vgs = np.linspace(0, 1.8, 180001)
    x = (vgs - threshold(length, vsb)) / (2 * SLOPE * UT)
    curve = (1 / (SLOPE * UT)) * (1 / (1 + np.exp(-x))) / np.log1p(np.exp(x))
    return float(np.interp(-gm_id, -curve, vgs))


def test_names_follow_the_condition():
    assert gmid.table_name("nfet_01v8", "tt", 1.62, -40, 4) == "nfet_01v8_w4_tt_1v62_m40c"
    assert gmid.table_name("pfet_01v8", "ff", 1.98, 125, 0.84) == "pfet_01v8_w0p84_ff_1v98_125c"
    assert gmid.table_path("build/gmid", "pfet_01v8", "tt", 1.8, 27, 5.0).name == "pfet_01v8_w5_tt_1v80_27c.csv.gz"
    assert gmid.table_path("build/gmid", "nfet_01v8", "ss", 1.62, -40, 0.42).name == \
        "nfet_01v8_w0p42_ss_1v62_m40c.csv.gz"


# A width is never read from another width's table, not even within one model bin.
@pytest.mark.parametrize("device, width, message", [
    ("nfet_01v8", 1.0, r"W = 1 um \(model bin 1 to 1.26 um\)"),
    ("nfet_01v8", 2.5, r"W = 2.5 um \(model bin 2 to 3 um\)"),
    ("pfet_01v8", 2.0, r"W = 2 um \(model bin 2 to 3 um\)"),
    ("nfet_01v8", 0.3, r"W = 0.3 um \(outside the model's width bins\)"),
])
def test_a_width_without_its_own_table_is_refused(device, width, message):
    with pytest.raises(gmid.TableError, match=f"no tables of {device} at {message}; tables are drawn only at"):
        gmid.table_path("build/gmid", device, "tt", 1.8, 27, width)


@pytest.mark.parametrize("width", [0.0, -4.0, None, "4", float("nan")])
def test_a_garbled_width_is_refused(width):
    with pytest.raises(gmid.TableError, match="must be a positive number of um"):
        gmid.table_path("build/gmid", "nfet_01v8", "tt", 1.8, 27, width)


def test_load_checks_the_width(tmp_path):
    write_table(tmp_path / "nfet_01v8_w0p42_tt_1v80_27c.csv.gz", synthetic(),
                gmid.header("sky130", "nfet_01v8", "tt", 1.8, 27, 4))
    with pytest.raises(gmid.TableError, match="header is for W = 4 um, expected 0.42 um"):
        gmid.load(tmp_path, "nfet_01v8", "tt", 1.8, 27, 0.42)


@pytest.mark.parametrize("device, corner, vdd, temp, message", [
    ("nfet_01v8", "tt", 1.8, 125, "no table for tt 1.8 V 125 C"),
    ("nfet_01v8", "xx", 1.62, -40, "no table for xx"),
    ("nfet_05v0", "tt", 1.62, -40, "no tables of 'nfet_05v0'"),
])
def test_unknown_tables_are_refused(device, corner, vdd, temp, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.table_path("build/gmid", device, corner, vdd, temp, 0.42)


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(gmid.TableError, match="unknown process kit 'nokit'"):
        gmid.table_path(tmp_path, "nfet_01v8", "tt", 1.8, 27, 4, kit="nokit")
    path = write_table(tmp_path / "t.csv", synthetic(), gmid.header("nokit", "nfet_01v8", "tt", 1.8, 27, 4))
    with pytest.raises(gmid.TableError, match="unknown process kit 'nokit'"):
        gmid.read(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="gm/ID table not found"):
        gmid.load(tmp_path, "nfet_01v8", "tt", 1.8, 27, 4)


def test_load_checks_the_header(tmp_path):
    write_table(tmp_path / "nfet_01v8_w4_tt_1v80_27c.csv.gz", synthetic(),
                gmid.header("sky130", "nfet_01v8", "ss", 1.8, 27, 4))
    with pytest.raises(gmid.TableError, match="header says corner=ss"):
        gmid.load(tmp_path, "nfet_01v8", "tt", 1.8, 27, 4)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("# gm/ID table", "# some table", 1), "not a lincds gm/ID table header"),
    (lambda text: text.replace("temp=27", "temp=warm", 1), "garbled header value"),
    (lambda text: text.replace("w_um=4", "", 1), "header has no w_um"),
    (lambda text: text.replace("\n0.15,", "\n0.15x,", 1), "garbled table"),
    (lambda text: text.replace("vdsat", "vdsatt", 1), "columns .* are not"),
    (lambda text: text[:text.rindex("\n", 0, len(text) - 1)] + "\n", "do not fill the grid"),
    (lambda text: text.rsplit(",", 1)[0] + ",\n", "empty, garbled or infinite value"),
    (lambda text: text.rsplit(",", 1)[0] + ",inf\n", "empty, garbled or infinite value"),
    (lambda text: text.split("\n", 2)[0] + "\n" + text.split("\n", 2)[1] + "\n", "holds no rows"),
])
def test_garbled_tables_fail(tmp_path, damage, message):
    path = write_table(tmp_path / "t.csv", synthetic())
    path.write_text(damage(path.read_text()))
    with pytest.raises(gmid.TableError, match=message):
        gmid.read(path)


def test_load_checks_supply_and_temperature(tmp_path):
    write_table(tmp_path / "nfet_01v8_w4_tt_1v80_27c.csv.gz", synthetic(),
                gmid.header("sky130", "nfet_01v8", "tt", 1.62, 27, 4))
    with pytest.raises(gmid.TableError, match="header is for 1.62 V 27 C"):
        gmid.load(tmp_path, "nfet_01v8", "tt", 1.8, 27, 4)


def test_a_moved_grid_point_fails(tmp_path):
    frame = synthetic()
    frame.loc[3, "vgs"] = frame.loc[4, "vgs"]
    with pytest.raises(gmid.TableError, match="column vgs does not form a full grid"):
        gmid.read(write_table(tmp_path / "t.csv", frame))


def test_a_single_body_bias_is_refused(tmp_path):
    with pytest.raises(gmid.TableError, match="vsb has 1 points, at least 2 needed"):
        gmid.read(write_table(tmp_path / "t.csv", synthetic(biases=(0.0,))))


@pytest.mark.parametrize("column", ["id_w", "gm_id", "vdsat"])
def test_nonpositive_values_fail(tmp_path, column):
    frame = synthetic()
    frame.loc[7, column] = -frame.loc[7, column]
    with pytest.raises(gmid.TableError, match=f"{column} must be positive"):
        gmid.read(write_table(tmp_path / "t.csv", frame))


def test_numpy_targets_are_numbers(table):
    assert table.lookup(1.0, 0.6, 0.0, gm_id=np.int64(20))["gm_id"] == pytest.approx(20.0)
    assert table.lookup(1.0, 0.6, 0.0, gm_id=np.float32(20))["gm_id"] == pytest.approx(20.0)


def test_nonpositive_current_fails(tmp_path):
    frame = synthetic()
    frame.loc[7, "id_w"] = 0.0
    with pytest.raises(gmid.TableError, match="id_w must be positive"):
        gmid.read(write_table(tmp_path / "t.csv", frame))


def test_slope_factor_and_gate_voltage_come_back(table):
    point = table.lookup(0.5, 0.6, 0.3, gm_id=20.0)
    assert point["n"] == pytest.approx(SLOPE, rel=1e-3)
    assert point["gm_id"] == pytest.approx(20.0, rel=1e-9)
    assert point["vgs"] == pytest.approx(exact_gate_voltage(0.5, 0.3, 20.0), abs=2e-4)


def test_body_bias_is_interpolated_quadratically(table):
    # a straight line between 0 and 0.3 V would be 2 mV off at 0.1 V
    point = table.lookup(0.5, 0.6, 0.1, gm_id=20.0)
    assert point["vgs"] == pytest.approx(exact_gate_voltage(0.5, 0.1, 20.0), abs=2e-4)


def test_length_stays_within_one_bin(table):
    # 0.95 um is nearer to 1.5 um than to 0.5 um, but the kink at 1 um must not enter
    point = table.lookup(0.95, 0.6, 0.0, gm_id=20.0)
    assert point["vgs"] == pytest.approx(exact_gate_voltage(0.95, 0.0, 20.0), abs=2e-4)
    assert point["id_w"] == pytest.approx(table.lookup(1.0, 0.6, 0.0, gm_id=20.0)["id_w"] / 0.95, rel=2e-3)


def test_current_and_inversion_lookups_agree(table):
    by_gm = table.lookup(1.0, 0.6, 0.0, gm_id=15.0)
    by_current = table.lookup(1.0, 0.6, 0.0, id_w=by_gm["id_w"])
    assert by_current["vgs"] == pytest.approx(by_gm["vgs"], abs=1e-4)
    by_ic = table.lookup(1.0, 0.6, 0.0, ic=by_gm["ic"])
    assert by_ic["vgs"] == pytest.approx(by_gm["vgs"], abs=1e-4)
    one = table.lookup(1.0, 0.6, 0.0, ic=1.0)
    assert one["gm_id"] == pytest.approx(gmid.IC_ONE_RATIO / (SLOPE * UT), rel=2e-3)
    assert table.lookup(1.0, 0.6, 0.0, ic=2.0)["id_w"] == pytest.approx(2 * one["id_w"], rel=1e-9)


def test_short_lengths_only_on_the_grid(table):
    assert table.lookup(0.18, 0.6, 0.0, gm_id=15.0)["l_um"] == 0.18
    assert table.lookup(0.2501, 0.6, 0.0, gm_id=15.0)["l_um"] == 0.2501
    with pytest.raises(gmid.TableError, match="L = 0.2499 um lies between grid lengths below 0.25 um"):
        table.lookup(0.2499, 0.6, 0.0, gm_id=15.0)


@pytest.mark.parametrize("arguments, message", [
    ((0.1499, 0.6, 0.0), r"L = 0.1499 um is outside the table \(0.15 to 2 um\)"),
    ((2.001, 0.6, 0.0), "L = 2.001 um is outside the table"),
    ((1.0, 0.2999, 0.0), "VDS = 0.2999 V is outside the table"),
    ((1.0, 0.9001, 0.0), "VDS = 0.9001 V is outside the table"),
    ((1.0, 0.6, -0.001), "VSB = -0.001 V is outside the table"),
    ((1.0, 0.6, 0.601), "VSB = 0.601 V is outside the table"),
    ((1.0, float("nan"), 0.0), "VDS = nan V is outside the table"),
])
def test_queries_outside_the_grid_fail(table, arguments, message):
    with pytest.raises(gmid.TableError, match=message):
        table.lookup(*arguments, gm_id=15.0)


@pytest.mark.parametrize("arguments", [(0.15, 0.3, 0.0), (2.0, 0.9, 0.6)])
def test_the_grid_edges_are_inside(table, arguments):
    assert table.lookup(*arguments, gm_id=15.0)["gm_id"] == pytest.approx(15.0)


def test_targets_beyond_the_curve_fail(table):
    peak = 1 / (SLOPE * UT)
    with pytest.raises(gmid.TableError, match="gm/ID = 40 /V is beyond the table, which starts at"):
        table.lookup(1.0, 0.6, 0.0, gm_id=40.0)
    assert table.lookup(1.0, 0.6, 0.0, gm_id=0.99 * peak)["gm_id"] == pytest.approx(0.99 * peak)
    with pytest.raises(gmid.TableError, match="gm/ID = 0.5 /V is beyond the table, which ends at"):
        table.lookup(1.0, 0.6, 0.0, gm_id=0.5)
    with pytest.raises(gmid.TableError, match="ID/W = 1 A/um is beyond the table"):
        table.lookup(1.0, 0.6, 0.0, id_w=1.0)


@pytest.mark.parametrize("targets, message", [
    ({}, "exactly one"),
    ({"gm_id": 15.0, "ic": 1.0}, "exactly one"),
    ({"gm_id": -15.0}, "gm_id must be a positive number"),
    ({"ic": "one"}, "ic must be a positive number"),
    ({"id_w": float("inf")}, "id_w must be a positive number"),
])
def test_lookup_takes_one_positive_target(table, targets, message):
    with pytest.raises(gmid.TableError, match=message):
        table.lookup(1.0, 0.6, 0.0, **targets)


def test_curve_returns_every_quantity(table):
    curve = table.curve(1.0, 0.6)
    assert set(curve) == {"vgs", *gmid.QUANTITIES}
    assert curve["gm_id"].max() == pytest.approx(1 / (SLOPE * UT), rel=1e-3)


def test_a_cut_gzipped_table_fails(tmp_path):
    path = write_table(tmp_path / "nfet_01v8_w4_tt_1v80_27c.csv.gz", synthetic())
    assert gmid.load(tmp_path, "nfet_01v8", "tt", 1.8, 27, 4).meta["w_um"] == 4
    path.write_bytes(path.read_bytes()[:-200])
    with pytest.raises(gmid.TableError, match="garbled table"):
        gmid.load(tmp_path, "nfet_01v8", "tt", 1.8, 27, 4)
