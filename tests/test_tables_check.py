import math
from pathlib import Path

import pytest

from lincds import gmid, pdk
from lincds import tables_check as check
from lincds.__main__ import main

KIT = pdk.load("sky130")


@pytest.mark.parametrize("table, simulated, passes", [
    (1.0199, 1.0, True),
    (1.0201, 1.0, False),
    (0.9801, 1.0, True),
    (0.9799, 1.0, False),
    (1.0, 1.0201, True),
    (1.0, 1.0205, False),
])
def test_two_percent_on_both_sides(table, simulated, passes):
    assert check.agrees(table, simulated) is passes


@pytest.mark.parametrize("table, simulated", [
    (0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, None), ("1.0", 1.0),
])
def test_nonpositive_or_garbled_values_fail(table, simulated):
    with pytest.raises(check.CheckError, match="is not a positive number"):
        check.relative_error(table, simulated)


@pytest.mark.parametrize("n, passes", [(1.1999, False), (1.2, True), (1.6, True), (1.6001, False)])
def test_slope_factor_limits(n, passes):
    assert check.slope_in_range(n) is passes


def test_slope_factor_from_the_peak():
    ut = gmid.thermal_voltage(125)
    assert check.slope_factor(1 / (1.4 * ut), 125) == pytest.approx(1.4)
    assert check.slope_factor(1 / (1.4 * gmid.thermal_voltage(27)), 125) < 1.2
    with pytest.raises(check.CheckError, match="peak gm/ID"):
        check.slope_factor(-30.0, 27)
    with pytest.raises(check.CheckError, match="peak gm/ID"):
        check.slope_factor(math.inf, 27)


def readings(**changes):
    values = {"id_0": 1.0e-6, "id_gate_up": 1.02e-6, "id_gate_down": 0.98e-6,
              "id_drain_up": 1.0003e-6, "id_drain_down": 0.9997e-6, "cgg_ac": 10e-15}
    values.update(changes)
    return values


def log_of(values):
    return "\n".join(["Circuit: second simulation", *(f"{name} = {value:.12e}" for name, value in values.items())])


def test_central_differences():
    point = check.simulated_point(readings(), 5.0)
    assert point["id_w"] == pytest.approx(2e-7)
    assert point["gm_id"] == pytest.approx(0.04e-6 / (2 * check.GATE_STEP) / 1e-6)
    assert point["gm_gds"] == pytest.approx(0.04 / (2 * check.GATE_STEP) / (0.0006 / (2 * check.DRAIN_STEP)))
    assert point["cgg_w"] == pytest.approx(2e-15)
    assert point["ft"] == pytest.approx(20e-6 / (2 * math.pi * 10e-15))


def test_swapped_steps_fail():
    with pytest.raises(check.CheckError, match="not both positive"):
        check.simulated_point(readings(id_gate_up=0.98e-6, id_gate_down=1.02e-6), 5.0)


def test_zero_current_fails():
    with pytest.raises(check.CheckError, match="id_0 = 0.0 is not a positive reading"):
        check.simulated_point(readings(id_0=0.0), 5.0)


def test_readings_are_parsed():
    assert check.parse_readings(log_of(readings())) == pytest.approx(readings())


def test_missing_reading_fails():
    values = readings()
    del values["id_drain_down"]
    with pytest.raises(check.CheckError, match="ngspice printed no id_drain_down"):
        check.parse_readings(log_of(values))


def test_garbled_reading_fails():
    text = log_of(readings()).replace("id_gate_up = 1.02", "id_gate_up = 1.0x2")
    with pytest.raises(check.CheckError, match="garbled reading"):
        check.parse_readings(text)


def test_deck_steps_each_terminal_and_restores_it():
    deck = check.op_deck(KIT, "pfet_01v8", "tt", 27, 2.5, 1.1, 0.5, 0.2, 5.0)
    assert "vg 0 g dc 1.1 ac 1" in deck and "vd 0 d 0.5" in deck and "vb b 0 0.2" in deck
    assert deck.count("\nop\n") == len(check.READINGS) - 1
    assert "alter vg dc = 1.101" in deck and "alter vg dc = 1.099" in deck
    assert "alter vd dc = 0.53" in deck and "alter vd dc = 0.47" in deck
    assert deck.count("alter vg dc = 1.1\n") == 2 and deck.count("alter vd dc = 0.5\n") == 2
    assert "vg 0 g dc 1.1 ac 1" in deck and "ac lin 1 1e+06 1e+06" in deck
    assert "nrd=0.058 nrs=0.058" in deck


def test_each_device_has_a_point_between_grid_points():
    for device in KIT.TABLE_DEVICES:
        between = [point for point in check.POINTS[device] if point["l_um"] not in KIT.TABLE_LENGTHS_UM
                   and point["vsb"] not in KIT.body_biases(KIT.NOMINAL[1])
                   and abs(point["vds"] / KIT.TABLE_VDS_STEP - round(point["vds"] / KIT.TABLE_VDS_STEP)) > 0.1]
        assert between


def test_every_table_width_has_a_point():
    for device in KIT.TABLE_DEVICES:
        assert {point["w_um"] for point in check.POINTS[device]} == set(KIT.TABLE_WIDTHS_UM[device])


def test_a_device_without_a_point_fails(tmp_path):
    with pytest.raises(check.CheckError, match="no check point for pfet_01v8"):
        check.second_simulation(tmp_path, tmp_path, points={"nfet_01v8": check.POINTS["nfet_01v8"]})


def row(error):
    return ("nfet_01v8", 3.5, 20.0, 0.63, "id_w", 1.0 + error, 1.0, error, check.agrees(1.0 + error, 1.0))


@pytest.mark.parametrize("error, code", [(0.019, 0), (0.021, 1), (-0.021, 1)])
def test_the_command_fails_on_a_miss(monkeypatch, capsys, tmp_path, error, code):
    monkeypatch.setattr(check, "second_simulation", lambda *args: [row(0.001), row(error)])
    monkeypatch.setattr(check, "slopes", lambda *args: [("nfet_01v8", "tt", 1.8, 27, 1.0, 1.4, True)])
    assert main(["tables-check", str(tmp_path), str(tmp_path)]) == code
    output = capsys.readouterr()
    assert ("MISS" in output.out) is bool(code)


def test_the_command_fails_on_a_slope_miss(monkeypatch, tmp_path):
    monkeypatch.setattr(check, "second_simulation", lambda *args: [row(0.001)])
    monkeypatch.setattr(check, "slopes", lambda *args: [("pfet_01v8", "tt", 1.8, 27, 2.0, 1.19, False)])
    assert main(["tables-check", str(tmp_path), str(tmp_path)]) == 1


def test_the_command_fails_with_nothing_compared(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(check, "second_simulation", lambda *args: [])
    assert main(["tables-check", str(tmp_path), str(tmp_path)]) == 1
    assert "no figure was compared" in capsys.readouterr().err


def test_missing_tables_fail_the_command(tmp_path, capsys):
    assert main(["tables-check", str(tmp_path / "gmid"), str(tmp_path / "check")]) == 1
    assert "gm/ID table not found" in capsys.readouterr().err


# The survey between grid lengths found the 8 um pfet's gm/gds 18 % high at L = 5 um
# and gm/ID = 22, because the model's gm/gds falls from about 1370 at 4 um to 410 at
# 5 um and 275 at 6 um there, which three grid points cannot follow. The sizing draws
# this width only at L = 4 um, a grid length.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="lincds:miss:table_pfet_w8_between_lengths: gm/gds of the 8 um pfet between 4 and 6 um")
def test_pfet_8um_between_grid_lengths(tmp_path):
    root = Path(__file__).parents[1] / "build" / "gmid"
    if not (root / "tables.stamp").is_file():
        pytest.fail(f"the gm/ID tables are not built in {root} (make tables)")
    point = {"l_um": 5.0, "vds": 0.5, "vsb": 0.1, "gm_id": 22.0, "w_um": 8.0}
    rows = check.compare(root, tmp_path, "pfet_01v8", point)
    assert all(row[-1] for row in rows), [(row[4], f"{100 * row[7]:+.1f} %") for row in rows]
