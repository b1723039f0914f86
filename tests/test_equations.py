import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, minimize_scalar

from lincds import clock, equations as eq

ROOT = Path(__file__).parents[1]
DESIGN_CLOCK = clock.load(ROOT / "design" / "ia.toml")

# Table I of the reference (section II), in SI units. The transcription names
# the 0.40 pF capacitor a·C and the 4.00 pF one C, which contradicts a gain of
# 10, so the two names are taken the other way round.
TABLE_I = {
    "offset_main": 15e-3, "feedthrough_aux": 5e-3, "alpha": 3, "gain": 10, "gamma": 2,
    "a1": 36000, "a3": 330, "ratio": 110, "input_cap": 4.00e-12, "feedback_cap": 0.40e-12,
    "hold_cap": 8.30e-12, "total_cap": 25.4e-12, "epsilon": 0.13e-2, "gbw": 420e3,
    "slew": 65e-3 / 1e-6, "bandwidth": 650.0,
}
# Table II and section III
SAMPLE_RATE = 8e3
PHASE2 = 0.36 / SAMPLE_RATE
OUTPUT_SWING = 4.0


def rounds_to(value, printed, digits=2):
    """True when value, rounded to the table's significant digits, reads as printed."""
    scale = 10 ** (math.floor(math.log10(abs(printed))) - digits + 1)
    return round(value / scale) * scale == pytest.approx(printed)


# Table I recomputed

def test_table1_alpha():
    assert eq.alpha(TABLE_I["offset_main"], TABLE_I["feedthrough_aux"]) == pytest.approx(TABLE_I["alpha"])


def test_table1_optimum_gains():
    a3 = eq.optimum_a3(TABLE_I["a1"], TABLE_I["alpha"])
    assert a3 == pytest.approx(328.6, abs=0.05)
    assert rounds_to(a3, TABLE_I["a3"])
    assert rounds_to(TABLE_I["a1"] / a3, TABLE_I["ratio"])


def test_table1_offset_under_100_uv():
    bound = eq.offset_bound(TABLE_I["a1"], TABLE_I["offset_main"], TABLE_I["feedthrough_aux"])
    assert bound == pytest.approx(91.29e-6, abs=0.01e-6)
    assert bound < 100e-6


def test_table1_offset_of_eq3_at_the_printed_gains():
    # eq. 3 carries the factor 1 + 1/a that eq. 5 leaves out, 1.1 x 91.3 uV
    offset = eq.equivalent_offset(TABLE_I["a1"], TABLE_I["a3"], TABLE_I["gain"],
                                  TABLE_I["offset_main"], TABLE_I["feedthrough_aux"])
    assert offset == pytest.approx(100.42e-6, abs=0.01e-6)


def test_table1_capacitors():
    assert TABLE_I["input_cap"] / TABLE_I["feedback_cap"] == pytest.approx(TABLE_I["gain"])
    total = 2 * (TABLE_I["input_cap"] + TABLE_I["feedback_cap"] + TABLE_I["hold_cap"])
    assert total == pytest.approx(TABLE_I["total_cap"])


def slew_then_settle(step, slew, noise_gain, gbw, time):
    """Error left after a step that slews until the linear region, then settles with one pole."""
    tau = noise_gain / (2 * math.pi * gbw)
    linear = slew * tau
    slewing = max(0.0, (step - linear) / slew)
    return min(step, linear) * math.exp(-(time - slewing) / tau) / step


def epsilon_readings():
    gbw, gain = TABLE_I["gbw"], TABLE_I["gain"]
    return {
        "eq. 7b inverted": eq.settling_error(gbw, 1 + gain, PHASE2),
        "eq. 7b inverted, noise gain a": eq.settling_error(gbw, gain, PHASE2),
        "static (1 + a)/A1": (1 + gain) / TABLE_I["a1"],
        "slew at 65 mV/us, then eq. 7b, 2 V step": slew_then_settle(OUTPUT_SWING / 2, TABLE_I["slew"],
                                                                   1 + gain, gbw, PHASE2),
    }


def test_table1_epsilon_readings():
    readings = epsilon_readings()
    assert readings["eq. 7b inverted"] == pytest.approx(2.05e-5, rel=0.01)
    assert readings["eq. 7b inverted, noise gain a"] == pytest.approx(6.96e-6, rel=0.01)
    assert readings["static (1 + a)/A1"] == pytest.approx(3.06e-4, rel=0.01)
    assert readings["slew at 65 mV/us, then eq. 7b, 2 V step"] == pytest.approx(1.64e-3, rel=0.01)


@pytest.mark.xfail(strict=True, reason="lincds:miss:table1_epsilon: no reading gives 0.13 %. Eq. 7b "
                   "inverted at 420 kHz and 45 us gives 0.0020 %, and slewing a 2 V step at 65 mV/us "
                   "before it 0.164 %, the closest")
def test_table1_epsilon():
    readings = epsilon_readings()
    assert any(rounds_to(value, TABLE_I["epsilon"]) for value in readings.values()), readings


def test_table1_epsilon_miss_is_listed():
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    assert any(row.split()[0] == "lincds:miss:table1_epsilon" for row in rows if row.strip())


def test_table1_slew():
    # eq. 9 at the 4 V peak-to-peak output of section III, against the table's
    # slew rate, and eq. 10 at the table's GBW
    needed = eq.slew_min(TABLE_I["bandwidth"], SAMPLE_RATE, OUTPUT_SWING,
                         TABLE_I["gbw"] / (1 + TABLE_I["gain"]))
    assert needed == pytest.approx(61.18e3, rel=1e-3)
    assert needed < TABLE_I["slew"]
    available = eq.slew_weak_inversion(TABLE_I["gbw"], 1.4, temperature_kelvin=300.0)
    assert available == pytest.approx(191.0e3, rel=1e-3)


def test_plan_offset_optimum():
    # architecture Budgets: A1 = 2e4, 5 mV and 0.1 mV give alpha 50, A1/A3 20, 10 uV
    assert eq.alpha(5e-3, 0.1e-3) == pytest.approx(50)
    assert 2e4 / eq.optimum_a3(2e4, 50) == pytest.approx(20)
    assert eq.offset_bound(2e4, 5e-3, 0.1e-3) == pytest.approx(10e-6)


# hand calculations

def test_equivalent_offset_adds_every_term():
    offset = eq.equivalent_offset(2e4, 1e3, 10, 5e-3, 1e-4, offset_buffer=1e-3, offset_aux=2e-3)
    assert offset == pytest.approx(1.1 * (5e-6 + 1.5e-7 + 5e-6))


def test_gain_ratio():
    assert eq.gain_ratio(3e-6, 0.1e-6, 2, 1.4) == pytest.approx(3 / 0.14 * 3)
    # Table I: A1/A3 = 110 at gamma 2 and n 1.4 needs gm1/gm13 = 51.3
    assert eq.aux_transconductance(1.0, 110, 2, 1.4) == pytest.approx(1 / 51.33, rel=1e-3)
    gm_aux = eq.aux_transconductance(2.8e-6, 20, 1, 1.3)
    assert eq.gain_ratio(2.8e-6, gm_aux, 1, 1.3) == pytest.approx(20)


def test_gbw_from_load():
    assert eq.gbw_from_load(2.8e-6, 1e-12) == pytest.approx(445.63e3, rel=1e-4)


def test_settling_error_inverts_eq7b():
    gbw = eq.gbw_min_phase2(11, 45e-6, 0.0013)
    assert eq.settling_error(gbw, 11, 45e-6) == pytest.approx(0.0013)


@pytest.mark.parametrize("ratio, factor", [(0.25, 1.0), (1 / 6, 0.5)])
def test_slew_min(ratio, factor):
    assert eq.slew_min(ratio * 8e3, 8e3, 1.2, 40e3) == pytest.approx(factor * 0.6 * 2 * math.pi * 40e3)


def test_slew_weak_inversion_from_the_pair():
    # a weak-inversion pair with tail I has gm = I / (2 n kT/q) per side and slews at I / C
    tail, load, slope, kelvin = 0.3e-6, 2.8e-12, 1.4, 300.0
    ut = 1.380649e-23 * kelvin / 1.602176634e-19
    gbw = eq.gbw_from_load(tail / (2 * slope * ut), load)
    assert eq.slew_weak_inversion(gbw, slope, kelvin) == pytest.approx(tail / load, rel=1e-9)


# the clock: eq. 7a takes T1 = 70 us and eq. 7b T2 = 45 us

def test_gbw_floors_read_their_own_phase():
    phase1, phase2 = eq.gbw_floors(DESIGN_CLOCK, ratio=20, noise_gain=11, epsilon_phase1=0.01,
                                   epsilon_phase2=0.0013)
    assert phase1 == pytest.approx(21 / (2 * math.pi * 70e-6) * math.log(100), rel=1e-9)
    assert phase1 == pytest.approx(219.88e3, rel=1e-4)
    assert phase2 == pytest.approx(11 / (2 * math.pi * 45e-6) * math.log(1 / 0.0013), rel=1e-9)
    assert phase2 == pytest.approx(258.54e3, rel=1e-4)


# second computations

@pytest.mark.parametrize("a1, offset_main, feedthrough_aux, gain", [
    (36000, 15e-3, 5e-3, 10), (2e4, 5e-3, 0.1e-3, 10), (5e3, 0.2e-3, 2e-3, 4)])
def test_eq5_is_the_minimum_of_eq3(a1, offset_main, feedthrough_aux, gain):
    def offset(log_a3):
        return eq.equivalent_offset(a1, math.exp(log_a3), gain, offset_main, feedthrough_aux)

    best = minimize_scalar(offset, bounds=(0.0, math.log(a1)), method="bounded",
                           options={"xatol": 1e-9})
    assert best.success
    bound = eq.offset_bound(a1, offset_main, feedthrough_aux)
    assert best.fun == pytest.approx((1 + 1 / gain) * bound, rel=1e-6)
    alpha = eq.alpha(offset_main, feedthrough_aux)
    assert math.exp(best.x) == pytest.approx(eq.optimum_a3(a1, alpha), rel=1e-3)


def time_to_error(rates, start, final, epsilon, horizon):
    """Integrate dx/dt = rates x and return when |x[1] - final| / |final| falls to epsilon."""
    solution = solve_ivp(lambda t, x: rates @ x, (0.0, horizon), start, method="LSODA",
                         dense_output=True, rtol=1e-10, atol=1e-15)
    assert solution.success

    def error(t):
        return abs(solution.sol(t)[1] - final) / abs(final) - epsilon

    assert error(0.0) > 0 > error(horizon)
    return brentq(error, 0.0, horizon, xtol=1e-12)


def test_eq7b_and_eq8_against_the_phase2_circuit():
    # phase 2 of one side: a C from the OTA input to the shorted input plate, C from
    # input to output, C_L at the output and an OTA of transconductance gm
    gain, epsilon = 10, 0.0013
    feedback, load = 0.5e-12, 2.8e-12
    source = gain * feedback
    _, gbw = eq.gbw_floors(DESIGN_CLOCK, 20, 1 + gain, 0.01, epsilon)
    gm = gbw * 2 * math.pi * (load + source * feedback / (source + feedback))
    assert eq.gbw_from_load(gm, load + source * feedback / (source + feedback)) == pytest.approx(gbw)

    charges = np.array([[source + feedback, -feedback], [-feedback, load + feedback]])
    currents = np.array([[0.0, 0.0], [-gm, 0.0]])
    step = 0.1
    start = np.linalg.solve(charges, [-source * step, 0.0])
    settled = time_to_error(np.linalg.solve(charges, currents), start, gain * step, epsilon, 125e-6)
    assert settled == pytest.approx(45e-6, rel=0.01)


def test_eq7a_against_the_offset_loop():
    # phase 1: one output node of gm1 and r_out, fed back through gm3 = A3 / r_out
    a1, a3, epsilon = 2e4, 1e3, 0.01
    gbw, _ = eq.gbw_floors(DESIGN_CLOCK, a1 / a3, 11, epsilon, 0.0013)
    load = 1e-12
    gm1 = gbw * 2 * math.pi * load
    r_out = a1 / gm1
    offset = 1e-3
    # the offset is a constant input, carried as a third state of zero rate
    rates = np.array([[0.0, 0.0, 0.0],
                      [gm1 / load, -(a3 + 1) / (r_out * load), 0.0],
                      [0.0, 0.0, 0.0]])
    settled = time_to_error(rates, [offset, 0.0, 0.0], a1 / (1 + a3) * offset, epsilon, 250e-6)
    # eq. 7a takes the loop's noise gain as 1 + A1/A3, where this loop has A1 / (1 + A3)
    assert settled / 70e-6 == pytest.approx((a1 / (1 + a3)) / (1 + a1 / a3), rel=1e-3)


# refused arguments

ARGUMENTS = {
    eq.alpha: {"offset_main": 5e-3, "feedthrough_aux": 1e-4},
    eq.equivalent_offset: {"a1": 2e4, "a3": 1e3, "gain": 10, "offset_main": 5e-3,
                           "feedthrough_aux": 1e-4},
    eq.optimum_a3: {"a1": 2e4, "alpha": 50},
    eq.offset_bound: {"a1": 2e4, "offset_main": 5e-3, "feedthrough_aux": 1e-4},
    eq.gain_ratio: {"gm_main": 3e-6, "gm_aux": 1e-7, "gamma": 2, "slope": 1.4},
    eq.aux_transconductance: {"gm_main": 3e-6, "ratio": 20, "gamma": 2, "slope": 1.4},
    eq.gbw_min_phase1: {"ratio": 20, "t1": 70e-6, "epsilon": 0.01},
    eq.gbw_min_phase2: {"noise_gain": 11, "t2": 45e-6, "epsilon": 0.0013},
    eq.settling_error: {"gbw": 4e5, "noise_gain": 11, "time": 45e-6},
    eq.gbw_from_load: {"gm": 3e-6, "load": 3e-12},
    eq.slew_min: {"signal_bandwidth": 650, "sample_rate": 8e3, "amplitude": 1.2, "bandwidth": 4e4},
    eq.slew_weak_inversion: {"gbw": 4e5, "slope": 1.4, "temperature_kelvin": 300},
}
# arguments that may be 0, or must be at least 1, or lie in (0, 1)
NON_NEGATIVE = {(eq.equivalent_offset, "offset_main"), (eq.equivalent_offset, "feedthrough_aux"),
                (eq.offset_bound, "offset_main"), (eq.offset_bound, "feedthrough_aux")}
AT_LEAST_ONE = {(eq.gain_ratio, "slope"), (eq.aux_transconductance, "slope"),
                (eq.slew_weak_inversion, "slope"), (eq.gbw_min_phase2, "noise_gain"),
                (eq.settling_error, "noise_gain")}
FRACTIONS = {(eq.gbw_min_phase1, "epsilon"), (eq.gbw_min_phase2, "epsilon")}
POSITIVE = [(function, name) for function, arguments in ARGUMENTS.items() for name in arguments
            if (function, name) not in NON_NEGATIVE | AT_LEAST_ONE | FRACTIONS]
# the least value that each must take, where it is not just above 0
LEAST = {(eq.slew_min, "sample_rate"): 2 * 650.0}


def call(function, **changes):
    return function(**{**ARGUMENTS[function], **changes})


def label(item):
    return getattr(item, "__name__", str(item))


@pytest.mark.parametrize("function, name", POSITIVE, ids=label)
@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf, "1", True, None])
def test_nonpositive_or_garbled_argument_fails(function, name, value):
    assert call(function) > 0
    assert math.isfinite(call(function, **{name: LEAST.get((function, name), 1e-30)}))
    with pytest.raises(eq.EquationError, match=f"{name} must be a positive number, got"):
        call(function, **{name: value})


@pytest.mark.parametrize("function, name", sorted(NON_NEGATIVE, key=str), ids=label)
@pytest.mark.parametrize("value", [-1e-12, math.nan, "0", None])
def test_negative_offset_fails(function, name, value):
    assert call(function, **{name: 0.0}) >= 0
    with pytest.raises(eq.EquationError, match=f"{name} must be a number of at least 0"):
        call(function, **{name: value})


@pytest.mark.parametrize("function, name", sorted(AT_LEAST_ONE, key=str), ids=label)
@pytest.mark.parametrize("value", [0.999, 0.0, -2.0, math.inf, "1.4"])
def test_slope_or_noise_gain_below_one_fails(function, name, value):
    assert call(function, **{name: 1.0}) > 0
    message = "slope factor n" if name == "slope" else name
    with pytest.raises(eq.EquationError, match=f"{message} must be a number of at least 1"):
        call(function, **{name: value})


@pytest.mark.parametrize("function, name", sorted(FRACTIONS, key=str), ids=label)
@pytest.mark.parametrize("value", [0.0, 1.0, -0.01, 1.01, math.nan, "0.01"])
def test_epsilon_outside_zero_to_one_fails(function, name, value):
    assert call(function, **{name: 1e-12}) > 0
    assert call(function, **{name: 0.999}) > 0
    with pytest.raises(eq.EquationError, match=f"{name} must lie between 0 and 1"):
        call(function, **{name: value})


@pytest.mark.parametrize("name", ["offset_buffer", "offset_aux"])
def test_negative_buffer_or_aux_offset_fails(name):
    assert call(eq.equivalent_offset, **{name: 0.0}) > 0
    with pytest.raises(eq.EquationError, match=f"{name} must be a number of at least 0"):
        call(eq.equivalent_offset, **{name: -1e-9})


def test_signal_above_nyquist_fails():
    assert call(eq.slew_min, signal_bandwidth=4e3) > 0
    with pytest.raises(eq.EquationError, match="above the Nyquist frequency"):
        call(eq.slew_min, signal_bandwidth=4e3 * (1 + 1e-9))
