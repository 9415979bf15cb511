"""Receiver cascade."""

import math

from .network import finite_number, positive


def stage_lists(values, gains, name):
    """Refuse stage lists whose lengths do not fit, one gain fewer than stages."""
    values, gains = list(values), list(gains)
    if not values:
        raise ValueError(f"{name} must hold at least one stage")
    if len(gains) != len(values) - 1:
        raise ValueError(f"gains must hold {len(values) - 1} entries for {len(values)} stages, got {len(gains)}")
    return values, [positive(f"gains[{index}]", gain) for index, gain in enumerate(gains)]


def noise_factor_value(name, factor):
    """Refuse a noise factor that is not finite or lies below 1."""
    factor = finite_number(name, factor)
    if factor < 1:
        raise ValueError(f"{name} must be at least 1, got {factor!r}")
    return factor


def cascade_factor(factors, gains):
    """Equation 1, the noise factor of stages in cascade from linear factors and linear power gains."""
    factors, gains = stage_lists(factors, gains, "factors")
    factors = [noise_factor_value(f"factors[{index}]", factor) for index, factor in enumerate(factors)]
    total, gain = factors[0], 1.0
    for factor, previous in zip(factors[1:], gains):
        gain *= previous
        total += (factor - 1) / gain
    return total


def cascade_intercept(amplitudes, gains):
    """Equation 2, the input intercept amplitude of stages in cascade (each amplitude at its own input).

    The first amplitude is an EMF amplitude. Each gain is |vout / vs|^2 of its stage.
    """
    amplitudes, gains = stage_lists(amplitudes, gains, "amplitudes")
    amplitudes = [positive(f"amplitudes[{index}]", amplitude) for index, amplitude in enumerate(amplitudes)]

    # The printed last term G1 ... Gn / IIP3_n is read as G1 ... Gn-1 / IIP3_n, the gain ahead of stage n
    inverse, gain = amplitudes[0] ** -2, 1.0
    for amplitude, previous in zip(amplitudes[1:], gains):
        gain *= previous
        inverse += gain / amplitude**2
    return inverse**-0.5


def power_gain(voltage_gain):
    """G = |vout / vs|^2 from the voltage gain from the source EMF."""
    return positive("voltage gain", voltage_gain) ** 2


def noise_figure_db(factor):
    return 10 * math.log10(noise_factor_value("noise factor", factor))


def noise_factor(figure_db):
    figure_db = finite_number("noise figure", figure_db)
    if figure_db < 0:
        raise ValueError(f"noise figure must be at least 0 dB, got {figure_db!r}")
    return 10 ** (figure_db / 10)


def gain_db(gain):
    return 10 * math.log10(positive("gain", gain))


def intercept_dbm(amplitude_v, rs_ohm):
    """Available power A^2 / (8 Rs) of an EMF amplitude A, in dBm."""
    power_w = positive("amplitude", amplitude_v) ** 2 / (8 * positive("rs", rs_ohm))
    return 10 * math.log10(power_w / 1e-3)


def intercept_amplitude(power_dbm, rs_ohm):
    """EMF amplitude A in volts whose available power is power_dbm."""
    power_w = 1e-3 * 10 ** (finite_number("power", power_dbm) / 10)
    return math.sqrt(8 * positive("rs", rs_ohm) * power_w)


# The mixer's term of Equation 2 against the LNA's, large enough that the phase between the two IM3
# products moves the cascade intercept by at most 0.29 dB
MIXER_TERM_RATIO = 30.0


def behavioural_mixer(voltage_gain, lna_intercept_v, nf_db=19.0, term_ratio=MIXER_TERM_RATIO):
    """Noise factor and input intercept amplitude of the behavioural second stage.

    The noise figure is referred to 100 ohm, the differential source, so the LNA's voltage_gain must be the
    differential |vout / vs| from the differential EMF. The intercept amplitude at the mixer input is
    voltage_gain times the LNA's EMF intercept amplitude over the root of term_ratio, so that the mixer's
    term of Equation 2 is term_ratio times the LNA's.
    """
    voltage_gain = positive("voltage gain", voltage_gain)
    lna_intercept_v = positive("LNA intercept", lna_intercept_v)
    term_ratio = positive("term ratio", term_ratio)
    return noise_factor(nf_db), voltage_gain * lna_intercept_v / math.sqrt(term_ratio)
