"""Design equations of the reference paper's section II, in SI units, with offsets as 3-sigma magnitudes."""

import math

from lincds.units import BOLTZMANN, CHARGE, real_number


class EquationError(ValueError):
    pass


def _checked(name, value, accepted, wanted):
    if not real_number(value) or not accepted(value):
        raise EquationError(f"{name} must {wanted}, got {value!r}")
    return float(value)


def _positive(name, value):
    return _checked(name, value, lambda number: number > 0, "be a positive number")


def _non_negative(name, value):
    return _checked(name, value, lambda number: number >= 0, "be a number of at least 0")


def _fraction(name, value):
    return _checked(name, value, lambda number: 0 < number < 1, "lie between 0 and 1 (exclusive)")


def _noise_gain(name, value):
    return _checked(name, value, lambda number: number >= 1, "be a number of at least 1")


def _slope(value):
    return _checked("slope factor n", value, lambda number: number >= 1, "be a number of at least 1")


# offset cancellation

def alpha(offset_main, feedthrough_aux):
    """Eq. 4: (Voff1 + dV1) / dV3."""
    return _positive("offset_main", offset_main) / _positive("feedthrough_aux", feedthrough_aux)


def equivalent_offset(a1, a3, gain, offset_main, feedthrough_aux, offset_buffer=0.0, offset_aux=0.0):
    """Eq. 3: input-referred offset after the CDS, for any A3."""
    a1 = _positive("a1", a1)
    a3 = _positive("a3", a3)
    gain = _positive("gain", gain)
    offset_main = _non_negative("offset_main", offset_main)
    feedthrough_aux = _non_negative("feedthrough_aux", feedthrough_aux)
    offset_buffer = _non_negative("offset_buffer", offset_buffer)
    offset_aux = _non_negative("offset_aux", offset_aux)
    return (1 + 1 / gain) * (offset_main / a3 + (offset_buffer + offset_aux) / a1
                             + a3 / a1 * feedthrough_aux)


def optimum_a3(a1, alpha):
    """A3 at the minimum of eq. 3, sqrt(alpha A1)."""
    return math.sqrt(_positive("alpha", alpha) * _positive("a1", a1))


def offset_bound(a1, offset_main, feedthrough_aux):
    """Eq. 5: the offset at the optimum A3.

    As printed it leaves out the factor 1 + 1/a of eq. 3, so with no buffer or
    auxiliary offset the minimum of eq. 3 is (1 + 1/a) times this.
    """
    a1 = _positive("a1", a1)
    product = _non_negative("offset_main", offset_main) * _non_negative("feedthrough_aux", feedthrough_aux)
    return 2 * math.sqrt(product / a1)


def gain_ratio(gm_main, gm_aux, gamma, slope):
    """Eq. 6: A1/A3 from gm of the input pair (M1) and of the auxiliary pair (M13)."""
    gm_main = _positive("gm_main", gm_main)
    gm_aux = _positive("gm_aux", gm_aux)
    gamma = _positive("gamma", gamma)
    return gm_main / (_slope(slope) * gm_aux) * (gamma + 1)


def aux_transconductance(gm_main, ratio, gamma, slope):
    """Eq. 6 solved for gm of the auxiliary pair at a given A1/A3."""
    gm_main = _positive("gm_main", gm_main)
    ratio = _positive("ratio", ratio)
    gamma = _positive("gamma", gamma)
    return gm_main * (gamma + 1) / (_slope(slope) * ratio)


# settling

def gbw_min_phase1(ratio, t1, epsilon):
    """Eq. 7a: least GBW that settles the offset loop (noise gain 1 + A1/A3) in T1."""
    ratio = _positive("ratio", ratio)
    t1 = _positive("t1", t1)
    epsilon = _fraction("epsilon", epsilon)
    return (1 + ratio) / (2 * math.pi * t1) * math.log(1 / epsilon)


def gbw_min_phase2(noise_gain, t2, epsilon):
    """Eq. 7b: least GBW that transfers the charge in T2.

    noise_gain is 1/beta of phase 2. The paper writes 1 + a, and the OTA's input
    capacitance raises it.
    """
    noise_gain = _noise_gain("noise_gain", noise_gain)
    t2 = _positive("t2", t2)
    epsilon = _fraction("epsilon", epsilon)
    return noise_gain / (2 * math.pi * t2) * math.log(1 / epsilon)


def gbw_floors(clock, ratio, noise_gain, epsilon_phase1, epsilon_phase2):
    """Eq. 7a with T1 and eq. 7b with T2, both taken from one clock."""
    return (gbw_min_phase1(ratio, clock.t1, epsilon_phase1),
            gbw_min_phase2(noise_gain, clock.t2, epsilon_phase2))


def settling_error(gbw, noise_gain, time):
    """Error left after time in a one-pole loop, the inverse of eq. 7a and 7b."""
    gbw = _positive("gbw", gbw)
    noise_gain = _noise_gain("noise_gain", noise_gain)
    time = _positive("time", time)
    return math.exp(-2 * math.pi * gbw * time / noise_gain)


def gbw_from_load(gm, load):
    """Eq. 8: gm / (2 pi C_load)."""
    return _positive("gm", gm) / (2 * math.pi * _positive("load", load))


# slew

def slew_min(signal_bandwidth, sample_rate, amplitude, bandwidth):
    """Eq. 9: least slew rate in V/s.

    amplitude is the largest output swing peak to peak, of which the equation
    takes half, and bandwidth is the closed-loop bandwidth of the phase.
    """
    signal_bandwidth = _positive("signal_bandwidth", signal_bandwidth)
    sample_rate = _positive("sample_rate", sample_rate)
    amplitude = _positive("amplitude", amplitude)
    bandwidth = _positive("bandwidth", bandwidth)
    if signal_bandwidth > sample_rate / 2:
        raise EquationError(f"signal_bandwidth {signal_bandwidth:g} Hz is above the Nyquist "
                            f"frequency of {sample_rate:g} Hz sampling")
    return (1 - math.cos(2 * math.pi * signal_bandwidth / sample_rate)) * amplitude / 2 \
        * 2 * math.pi * bandwidth


def slew_weak_inversion(gbw, slope, temperature_kelvin):
    """Eq. 10: slew rate in V/s of a weak-inversion input pair at a given GBW."""
    gbw = _positive("gbw", gbw)
    temperature_kelvin = _positive("temperature_kelvin", temperature_kelvin)
    return 4 * math.pi * _slope(slope) * BOLTZMANN * temperature_kelvin * gbw / CHARGE
