import math
from pathlib import Path

import pytest

from lincds import clock

DESIGN = Path(__file__).parents[1] / "design" / "ia.toml"
CASES = Path(__file__).parent / "cases"
TABLE = {"period_us": 125.0, "edge_ns": 10.0, "gap_us": 1.0, "phi2_us": 45.0, "phi1_us": 70.0,
         "phi3_us": 78.0, "phi1d_us": 78.5}


def changed(**values):
    return {**TABLE, **values}


def test_design_clock_matches_the_clock_table():
    design = clock.load(DESIGN)
    assert design.t1 == pytest.approx(70e-6)
    assert design.t2 == pytest.approx(45e-6)
    assert design.sample_rate == pytest.approx(8e3)
    assert design.edge == pytest.approx(10e-9)
    assert [round(100 * design.duty(phase)) for phase in clock.PHASES] == [36, 56, 62, 63]
    assert [design.rise(phase) / 1e-6 for phase in clock.PHASES] == pytest.approx([0, 46, 46, 46])
    assert [design.fall(phase) / 1e-6 for phase in clock.PHASES] == pytest.approx([45, 116, 124, 124.5])
    assert design.closing_gap == pytest.approx(0.5e-6)


@pytest.mark.parametrize("key", clock.KEYS)
def test_missing_key_fails(key):
    table = dict(TABLE)
    del table[key]
    with pytest.raises(clock.ClockError, match=f"missing {key}"):
        clock.from_table(table)


def test_unknown_key_fails():
    with pytest.raises(clock.ClockError, match="unknown key phi4_us"):
        clock.from_table(changed(phi4_us=10.0))


@pytest.mark.parametrize("value", [0, -45.0, "45", True, math.nan, math.inf, [45]])
def test_garbled_width_fails(value):
    with pytest.raises(clock.ClockError, match="phi2_us: expected a positive number"):
        clock.from_table(changed(phi2_us=value))


def test_duty_above_one_fails():
    with pytest.raises(clock.ClockError, match="PHI1D is 130 us wide, a duty of 1.04"):
        clock.from_table(changed(phi1d_us=130.0))


@pytest.mark.parametrize("widths", [(70.0, 70.0, 78.5), (78.0, 70.0, 78.5), (70.0, 78.5, 78.5),
                                    (70.0, 78.5, 78.0)])
def test_fall_order_fails(widths):
    phi1, phi3, phi1d = widths
    with pytest.raises(clock.ClockError, match="must fall in that order"):
        clock.from_table(changed(phi1_us=phi1, phi3_us=phi3, phi1d_us=phi1d))


@pytest.mark.parametrize("key, inside, past", [("phi3_us", 70.011, 70.01), ("phi1d_us", 78.011, 78.01)])
def test_falls_one_edge_apart_fail(key, inside, past):
    assert clock.from_table(changed(**{key: inside}))
    with pytest.raises(clock.ClockError, match="more than one 10 ns edge apart"):
        clock.from_table(changed(**{key: past}))


def test_phase_of_two_edges_fails():
    assert clock.from_table(changed(edge_ns=100.0, gap_us=0.2, phi2_us=0.201)).width("PHI2") == \
        pytest.approx(201e-9)
    with pytest.raises(clock.ClockError, match="PHI2 is 200 ns wide, not more than its two 100 ns edges"):
        clock.from_table(changed(edge_ns=100.0, gap_us=0.2, phi2_us=0.2))


def test_gap_after_phi2_of_one_edge_fails():
    assert clock.from_table(changed(gap_us=0.011)).gap == pytest.approx(11e-9)
    for gap in (0.01, 0.009):
        with pytest.raises(clock.ClockError, match=f"gap after PHI2 is {gap:g} us"):
            clock.from_table(changed(gap_us=gap))


def test_gap_before_phi2_of_one_edge_fails():
    assert clock.from_table(changed(period_us=124.511)).closing_gap == pytest.approx(11e-9)
    for period, gap in ((124.51, "0.01"), (124.509, "0.009")):
        with pytest.raises(clock.ClockError, match=f"gap before PHI2 is {gap} us"):
            clock.from_table(changed(period_us=period))


def test_unknown_phase_fails():
    with pytest.raises(clock.ClockError, match="unknown phase 'PHI4'"):
        clock.from_table(TABLE).width("PHI4")


@pytest.mark.parametrize("name, message", [
    ("missing.design.toml", "design file not found"),
    ("garbled.design.toml", "not valid TOML"),
    ("no_clock.design.toml", r"no \[clock\] table"),
    ("scalar_clock.design.toml", "expected a table"),
    ("not_utf8.design.toml", "not valid TOML"),
])
def test_missing_or_garbled_file_fails(name, message):
    with pytest.raises(clock.ClockError, match=message):
        clock.load(CASES / name)
