"""Two-tone intercept measurement."""

import math
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .equations.cascade import intercept_dbm
from .equations.network import positive
from .errors import InputError

# Tones either side of f_tone, and the window after the settling time
SPACING_HZ = 50e6
SETTLE_S = 40e-9
WINDOW_S = 20e-9

# Available power of one tone's source at the two levels, 5 dB apart
LEVELS_DBM = (-35.0, -30.0)

# Largest time step of the transient, fine enough for the spline across the window
STEP_S = 2.5e-12

# Spectrum
POINTS = 2048
CYCLE_TOLERANCE = 1e-6
EDGE_TOLERANCE = 1e-9

# Every step in the window must be at most 1/16 of the period of the highest frequency read
STEPS_PER_PERIOD = 16

# ngspice saves its first point up to one step after the start of the window, so the spline may reach
# across a gap of at most STEP_S at either end. Keep it that short, because the extrapolation leaks into
# the IM3 bins (a 15 ps gap moved a -70 dBc product by 0.03 dB).
EDGE_GAP_S = STEP_S

# Levels and slopes
LEVELS_HEADER = ["point", "a_low", "a_high"]
LEVEL_STEP_DB = LEVELS_DBM[1] - LEVELS_DBM[0]
LEVEL_TOLERANCE_DB = 0.01
FUNDAMENTAL_SLOPE = (1.0, 0.1)
IM3_SLOPE = (3.0, 0.3)

# Tones and products in the order of the spectrum: f1, f2, 2 f1 - f2 and 2 f2 - f1
NAMES = ("fundamental_lower", "fundamental_upper", "im3_lower", "im3_upper")
LABELS = ("the lower tone", "the upper tone", "the IM3 product 2 f1 - f2", "the IM3 product 2 f2 - f1")


def tones(f_tone_hz, spacing_hz=SPACING_HZ):
    """The two tones either side of f_tone and their IM3 products, as f1, f2, 2 f1 - f2 and 2 f2 - f1."""
    f_tone, spacing = positive("tone frequency", f_tone_hz), positive("tone spacing", spacing_hz)
    if 3 * spacing >= f_tone:
        raise ValueError(f"tone spacing {spacing:g} Hz puts the lower IM3 product of {f_tone:g} Hz at or below 0 Hz")
    low, high = f_tone - spacing, f_tone + spacing
    return np.array([low, high, 2 * low - high, 2 * high - low])


def window_bins(frequencies_hz, window_s=WINDOW_S, points=POINTS):
    """The bin of each frequency in the transform of the window, which must hold whole cycles of all of them."""
    bins = []
    for frequency in frequencies_hz:
        cycles = frequency * window_s
        whole = round(cycles)
        if abs(cycles - whole) > CYCLE_TOLERANCE:
            raise ValueError(f"the {window_s * 1e9:g} ns window holds {cycles:.9g} cycles of {frequency:.9g} Hz, "
                             f"not a whole number")
        if not 0 < whole < points / 2:
            raise ValueError(f"{frequency:.9g} Hz falls in bin {whole} of the window's {points}-point transform, "
                             f"outside 1 to {points // 2 - 1}")
        bins.append(whole)
    return np.array(bins)


def spectrum(path, frequencies_hz, start_s=SETTLE_S, window_s=WINDOW_S, points=POINTS):
    """The amplitude of each frequency in the window of a waveform that wrdata writes.

    The waveform is resampled at uniform times by a cubic spline through ngspice's
    own points and transformed without a taper. Linear interpolation of the uneven
    steps would put spurs beside the IM3 products.
    """
    path = Path(path)
    frequencies = np.asarray(frequencies_hz, dtype=float)
    bins = window_bins(frequencies, window_s, points)
    time, voltage = measure.read_waveform(path)
    end_s = start_s + window_s

    # Check the span, then the steps against the highest frequency
    gap = EDGE_GAP_S * (1 + EDGE_TOLERANCE)
    if time[0] > start_s + gap:
        raise InputError(path, f"starts at {time[0] * 1e9:.6f} ns, {(time[0] - start_s) * 1e12:.3f} ps after the "
                               f"window's start at {start_s * 1e9:g} ns, more than {EDGE_GAP_S * 1e12:g} ps")
    if time[-1] < end_s - gap:
        raise InputError(path, f"ends at {time[-1] * 1e9:.6f} ns, {(end_s - time[-1]) * 1e12:.3f} ps before the "
                               f"window's end at {end_s * 1e9:g} ns, more than {EDGE_GAP_S * 1e12:g} ps")
    period = 1 / float(np.max(frequencies))
    bound = period / STEPS_PER_PERIOD * (1 + EDGE_TOLERANCE)
    inside = (time[1:] > start_s) & (time[:-1] < end_s)
    step = np.diff(time)[inside]
    widest = int(np.argmax(step))
    if step[widest] > bound:
        at = time[:-1][inside][widest]
        raise InputError(path, f"steps by {step[widest] * 1e12:.3f} ps at {at * 1e9:.6f} ns, more than "
                               f"1/{STEPS_PER_PERIOD} of the {period * 1e12:.3f} ps period of {1 / period:.9g} Hz")

    # Resample and transform, loading scipy's splines only here since every bench measurement imports this module
    from scipy.interpolate import CubicSpline

    uniform = start_s + np.arange(points) * (window_s / points)
    samples = CubicSpline(time, voltage)(uniform)
    return 2 * np.abs(np.fft.rfft(samples)[bins]) / points


def read_levels(path):
    """The EMF amplitudes of one tone at the low and high level, which must lie LEVEL_STEP_DB apart."""
    path = Path(path)
    _, low, high = ngspice.read_columns(path, LEVELS_HEADER, rows=1)[0]
    if not (low > 0 and high > 0):
        raise InputError(path, f"tone amplitudes {low:g} V and {high:g} V must both be positive")
    apart = 20 * math.log10(high / low)
    if abs(apart - LEVEL_STEP_DB) > LEVEL_TOLERANCE_DB:
        raise InputError(path, f"levels lie {apart:.4f} dB apart, not {LEVEL_STEP_DB:g} dB within "
                               f"{LEVEL_TOLERANCE_DB:g} dB")
    return low, high


def figures(folder, f_tone_hz, rs_diff_ohm):
    """IIP3 in dBm from a run folder of the iip3 bench, with the slopes and IM3 levels beside it.

    The intercept is taken at the low level for each IM3 product against the tone
    beside it, and the lower of the two is the figure.
    """
    folder = Path(folder)
    frequencies = tones(f_tone_hz)
    rs_diff_ohm = positive("source resistance", rs_diff_ohm)
    paths = {level: folder / f"tone_{level}.txt" for level in ("low", "high")}
    try:
        window_bins(frequencies)
    except ValueError as error:
        raise InputError(paths["low"], str(error)) from None

    # Read both levels
    a_low, a_high = read_levels(folder / "levels.txt")
    amplitudes = {}
    for level, path in paths.items():
        amplitudes[level] = spectrum(path, frequencies)
        if np.any(amplitudes[level] <= 0):
            index = int(np.argmax(amplitudes[level] <= 0))
            raise InputError(path, f"holds nothing of {LABELS[index]} at {frequencies[index]:.9g} Hz, so it has "
                                   f"no level in dB")

    # Check the slopes
    slopes = 20 * np.log10(amplitudes["high"] / amplitudes["low"]) / (20 * math.log10(a_high / a_low))
    for index, (nominal, tolerance) in enumerate((FUNDAMENTAL_SLOPE, FUNDAMENTAL_SLOPE, IM3_SLOPE, IM3_SLOPE)):
        if abs(slopes[index] - nominal) > tolerance:
            raise InputError(folder, f"{LABELS[index]} at {frequencies[index]:.9g} Hz rises by {slopes[index]:.4f} "
                                     f"dB per dB of input, outside {nominal:g} +/- {tolerance:g}, so the run gives "
                                     f"no intercept")

    # Take each product against the tone beside it at the low level
    low = amplitudes["low"]
    carriers = low[:2]
    products = low[2:]
    intercepts = np.array([intercept_dbm(a_low * math.sqrt(carrier / product), rs_diff_ohm)
                           for carrier, product in zip(carriers, products)])
    worst_dbm, worst_hz = measure.least(frequencies[2:], intercepts)
    result = {"iip3_dbm": worst_dbm, "iip3_product_hz": worst_hz,
              "iip3_lower_dbm": float(intercepts[0]), "iip3_upper_dbm": float(intercepts[1])}
    result.update({f"{name}_slope": float(slope) for name, slope in zip(NAMES, slopes)})
    result.update({f"{name}_dbc": float(20 * math.log10(product / carrier))
                   for name, product, carrier in zip(NAMES[2:], products, carriers)})
    return result
