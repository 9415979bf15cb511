"""Noise figure measurement."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import constants

from . import ngspice
from .errors import InputError

HEADER = ["frequency", "inoise_spectrum"]
REFERENCE_K = 290.0
EDGE_TOLERANCE = 1e-9

# Start-up
TRANSIENT_HEADER = ["time", "v(out)"]
BAND_DB = 1.0
MIN_AFTER_EN_S = 240e-9
MIN_POINTS_PER_CYCLE = 8
SETTLED_SKIP_S = 10e-9
SETTLED_MIN_CYCLES = 4
SETTLED_SPREAD_DB = 0.1
CYCLE_TOLERANCE = 1e-6

# Worsts closer than this are a tie, since the files' 13 digits leave the last bits of a figure to rounding
TIE_DB = 1e-9

# Start-up bench: EN's ramp, the runs' ends and step, and the tone's available power
EN_START_S = 5e-9
EN_RISE_S = 100e-12
EN_CROSSING_S = EN_START_S + EN_RISE_S / 2
STARTUP_STOP_S = EN_CROSSING_S + 245e-9
SETTLED_STOP_S = 30e-9
STARTUP_STEP_S = 10e-12
STARTUP_LEVEL_DBM = -45.0


def greatest(frequency, values):
    """The greatest value and its frequency; of values within TIE_DB of it, the lowest frequency."""
    value = float(np.max(values))
    return value, float(frequency[int(np.argmax(values >= value - TIE_DB))])


def least(frequency, values):
    value = float(np.min(values))
    return value, float(frequency[int(np.argmax(values <= value + TIE_DB))])


def read_noise(path, points=None):
    """Parse the input-referred noise density that wrdata writes after a noise analysis.

    The deck must set sqrnoise, because without it ngspice writes the
    spectrum in V/sqrt(Hz) and every figure taken from it is wrong.
    """
    path = Path(path)
    data = ngspice.read_columns(path, HEADER, points)
    frequency, density = data[:, 0], data[:, 1]

    # Check the scale, then the density
    check_sweep(path, frequency)
    if np.any(density <= 0):
        row = int(np.argmax(density <= 0))
        raise InputError(path, f"input-referred noise {density[row]:g} V^2/Hz at {frequency[row]:g} Hz is not positive")
    return frequency, density


def check_sweep(path, frequency):
    """Refuse a sweep of fewer than two points, or one that does not rise from a positive frequency."""
    if len(frequency) < 2:
        raise InputError(path, f"holds {len(frequency)} point, a band needs at least 2")
    if frequency[0] <= 0:
        raise InputError(path, f"first frequency {frequency[0]:g} Hz is not positive")
    if np.any(np.diff(frequency) <= 0):
        row = int(np.argmax(np.diff(frequency) <= 0)) + 1
        raise InputError(path, f"frequency does not rise from row to row ({frequency[row]:.9g} Hz after "
                               f"{frequency[row - 1]:.9g} Hz)")


def check_band(path, frequency, f_low_hz, f_high_hz):
    """Refuse a sweep that does not reach both band edges."""
    if frequency[0] > f_low_hz * (1 + EDGE_TOLERANCE):
        raise InputError(path, f"starts at {frequency[0]:.9g} Hz, above the band's low edge {f_low_hz:.9g} Hz")
    if frequency[-1] < f_high_hz * (1 - EDGE_TOLERANCE):
        raise InputError(path, f"ends at {frequency[-1]:.9g} Hz, below the band's high edge {f_high_hz:.9g} Hz")


def noise_figure_db(frequency_hz, inoise_v2_per_hz, rs_ohm):
    """NF in dB of a block whose input-referred noise is taken against a source resistance at 290 K.

    inoise is referred to the source EMF, so the deck's source resistor must
    be noiseless (noisy=0) and the 290 K source term is added here.
    """
    try:
        rs_ohm = float(rs_ohm)
    except (TypeError, ValueError):
        raise ValueError(f"source resistance {rs_ohm!r} is not a number") from None
    if not (math.isfinite(rs_ohm) and rs_ohm > 0):
        raise ValueError(f"source resistance {rs_ohm:g} ohm must be positive")
    frequency = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(inoise_v2_per_hz, dtype=float)
    if frequency.shape != density.shape:
        raise ValueError(f"{frequency.size} frequencies against {density.size} noise densities")
    if not np.all(np.isfinite(density) & (density >= 0)):
        raise ValueError("input-referred noise must be finite and not negative")

    source = 4 * constants.k * REFERENCE_K * rs_ohm
    return 10 * np.log10(1 + density / source)


def nf_max_db(path, rs_ohm, f_low_hz, f_high_hz):
    """The greatest NF over a band and the frequency where it occurs.

    A band edge that falls between two points is taken by linear
    interpolation of the noise density.
    """
    path = Path(path)
    if not (math.isfinite(f_low_hz) and math.isfinite(f_high_hz) and f_low_hz > 0):
        raise ValueError(f"band {f_low_hz:g} Hz to {f_high_hz:g} Hz must be finite and positive")
    if f_low_hz >= f_high_hz:
        raise ValueError(f"band low edge {f_low_hz:g} Hz must lie below its high edge {f_high_hz:g} Hz")
    frequency, density = read_noise(path)

    # Check that the points cover the band
    check_band(path, frequency, f_low_hz, f_high_hz)

    # Take both edges and the points between them
    inside = (frequency > f_low_hz) & (frequency < f_high_hz)
    band = np.concatenate([[f_low_hz], frequency[inside], [f_high_hz]])
    noise = np.concatenate([[np.interp(f_low_hz, frequency, density)], density[inside], [np.interp(f_high_hz, frequency, density)]])
    figure = noise_figure_db(band, noise, rs_ohm)
    worst = int(np.argmax(figure))
    return float(figure[worst]), float(band[worst])


def read_waveform(path, rows=None):
    """Parse the output voltage that wrdata writes after a transient, time rising from row to row."""
    path = Path(path)
    data = ngspice.read_columns(path, TRANSIENT_HEADER, rows)
    if len(data) < 2:
        raise InputError(path, f"holds {len(data)} point, a waveform needs at least 2")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        row = int(np.argmax(np.diff(time) <= 0)) + 1
        raise InputError(path, f"time does not rise from row to row ({time[row]:g} s after {time[row - 1]:g} s)")
    return time, data[:, 1]


def tone_period(frequency_hz):
    try:
        frequency_hz = float(frequency_hz)
    except (TypeError, ValueError):
        raise ValueError(f"tone frequency {frequency_hz!r} is not a number") from None
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError(f"tone frequency {frequency_hz:g} Hz must be positive")
    return 1 / frequency_hz


def cycle_amplitudes(time_s, voltage_v, frequency_hz, start_s):
    """The tone's amplitude over each whole cycle from start_s to the end, and the centre of each cycle.

    The samples of each cycle are fitted by least squares with an offset and a slope,
    and with the tone and its rate of change about the cycle's centre. A DC level that
    moves across the cycle then does not leak into the amplitude, and an amplitude that
    moves reads as its value at the centre, whatever the tone's phase.
    """
    period = tone_period(frequency_hz)
    omega = 2 * math.pi / period
    time, voltage = np.asarray(time_s, dtype=float), np.asarray(voltage_v, dtype=float)
    if not time[0] <= start_s:
        raise ValueError(f"the waveform starts at {time[0]:g} s, after the first cycle at {start_s:g} s")
    gap = float(np.max(np.diff(time)))
    if gap > period / MIN_POINTS_PER_CYCLE * (1 + CYCLE_TOLERANCE):
        raise ValueError(f"the waveform has a step of {gap:g} s, more than 1/{MIN_POINTS_PER_CYCLE} of the "
                         f"tone's {period:g} s period")
    cycles = int(math.floor((time[-1] - start_s) / period + CYCLE_TOLERANCE))
    if cycles < 1:
        raise ValueError(f"the waveform holds no whole cycle of the tone after {start_s:g} s")

    # Fit the samples of every cycle
    starts = start_s + np.arange(cycles) * period
    first = np.searchsorted(time, starts - CYCLE_TOLERANCE * period, side="left")
    last = np.searchsorted(time, starts + period * (1 + CYCLE_TOLERANCE), side="right")
    amplitudes = np.empty(cycles)
    for index, (begin, end) in enumerate(zip(first, last)):
        local = time[begin:end] - starts[index]
        centred = local - period / 2
        cosine, sine = np.cos(omega * local), np.sin(omega * local)
        design = np.column_stack([np.ones_like(local), centred, cosine, sine, centred * cosine, centred * sine])
        coefficients = np.linalg.lstsq(design, voltage[begin:end], rcond=None)[0]
        amplitudes[index] = math.hypot(coefficients[2], coefficients[3])
    return starts + period / 2, amplitudes


def settled_amplitude(path, frequency_hz, skip_s=SETTLED_SKIP_S, rows=None):
    """The mean tone amplitude of a settled run over its whole cycles after skip_s.

    A run whose cycles spread by more than SETTLED_SPREAD_DB, or that holds fewer than
    SETTLED_MIN_CYCLES, is not taken as settled.
    """
    path = Path(path)
    tone_period(frequency_hz)
    time, voltage = read_waveform(path, rows)
    try:
        _, amplitudes = cycle_amplitudes(time, voltage, frequency_hz, time[0] + skip_s)
    except ValueError as error:
        raise InputError(path, str(error)) from None
    if len(amplitudes) < SETTLED_MIN_CYCLES:
        raise InputError(path, f"holds {len(amplitudes)} whole cycles after {skip_s:g} s, a settled amplitude needs "
                               f"at least {SETTLED_MIN_CYCLES}")
    if not np.min(amplitudes) > 0:
        raise InputError(path, "carries no tone")
    spread = 20 * math.log10(np.max(amplitudes) / np.min(amplitudes))
    if spread > SETTLED_SPREAD_DB:
        raise InputError(path, f"tone amplitude spreads by {spread:.3f} dB over its cycles, more than "
                               f"{SETTLED_SPREAD_DB:g} dB, so the run has not settled")
    return float(np.mean(amplitudes))


class Startup(NamedTuple):
    t_ready_s: float
    settled_v: float
    final_v: float
    centre_s: np.ndarray
    amplitude_v: np.ndarray


def ready_time(path, settled_v, frequency_hz, en_s, rows=None):
    """The time after EN at which the tone amplitude enters the 1 dB band about settled_v and stays in it.

    The crossing is interpolated between the centres of the last cycle outside the
    band and the first inside it. A run that lasts under MIN_AFTER_EN_S after EN, or
    whose last cycle lies outside the band, gives no figure.
    """
    path = Path(path)
    try:
        settled_v = float(settled_v)
        en_s = float(en_s)
    except (TypeError, ValueError):
        raise ValueError(f"settled amplitude {settled_v!r} and EN time {en_s!r} must be numbers") from None
    if not (math.isfinite(settled_v) and settled_v > 0):
        raise ValueError(f"settled amplitude {settled_v:g} V must be positive")
    if not math.isfinite(en_s):
        raise ValueError(f"EN time {en_s:g} s must be finite")
    tone_period(frequency_hz)
    time, voltage = read_waveform(path, rows)

    # Check the span after EN
    if time[-1] - en_s < MIN_AFTER_EN_S * (1 - EDGE_TOLERANCE):
        raise InputError(path, f"lasts {(time[-1] - en_s) * 1e9:.3f} ns after EN, under the "
                               f"{MIN_AFTER_EN_S * 1e9:g} ns that the start-up needs")
    try:
        centre, amplitude = cycle_amplitudes(time, voltage, frequency_hz, en_s)
    except ValueError as error:
        raise InputError(path, str(error)) from None

    # Find the last cycle outside the band
    low, high = settled_v * 10 ** (-BAND_DB / 20), settled_v * 10 ** (BAND_DB / 20)
    outside = np.flatnonzero((amplitude < low) | (amplitude > high))
    if len(outside) and outside[-1] == len(amplitude) - 1:
        level = 20 * math.log10(amplitude[-1] / settled_v) if amplitude[-1] > 0 else -math.inf
        raise InputError(path, f"tone amplitude is {level:+.3f} dB off the settled {settled_v:.6g} V in the last "
                               f"cycle, outside the {BAND_DB:g} dB band, so the run gives no start-up time")
    if not len(outside):
        t_ready = 0.0
    else:
        last = int(outside[-1])
        edge = low if amplitude[last] < low else high
        fraction = (amplitude[last] - edge) / (amplitude[last] - amplitude[last + 1])
        t_ready = float(centre[last] + fraction * (centre[last + 1] - centre[last]) - en_s)
    return Startup(t_ready, settled_v, float(amplitude[-1]), centre, amplitude)


def startup_time(startup_path, settled_path, frequency_hz, en_s, skip_s=SETTLED_SKIP_S):
    """The start-up time from a start-up run and a settled run that starts from the operating point."""
    settled_v = settled_amplitude(settled_path, frequency_hz, skip_s)
    return ready_time(startup_path, settled_v, frequency_hz, en_s)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize.measure", description="Figures from ngspice output.")
    commands = parser.add_subparsers(dest="command", required=True)
    nf = commands.add_parser("nf", help="greatest noise figure over a band from a noise analysis")
    nf.add_argument("file", type=Path, help="wrdata file with the columns frequency inoise_spectrum")
    nf.add_argument("--rs", type=float, required=True, metavar="OHM", help="source resistance")
    nf.add_argument("--band", type=float, nargs=2, required=True, metavar=("F_LOW", "F_HIGH"), help="band edges in Hz")
    startup = commands.add_parser("startup", help="start-up time from a start-up run and a settled run")
    startup.add_argument("file", type=Path, help="wrdata file of the start-up run with the columns time v(out)")
    startup.add_argument("settled", type=Path, help="wrdata file of the settled run with the same columns")
    startup.add_argument("--tone", type=float, required=True, metavar="HZ", help="tone frequency")
    startup.add_argument("--en", type=float, required=True, metavar="S", help="time of EN's rising edge")
    args = parser.parse_args(argv)

    try:
        if args.command == "nf":
            value_db, at_hz = nf_max_db(args.file, args.rs, *args.band)
        else:
            result = startup_time(args.file, args.settled, args.tone, args.en)
    except (InputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    if args.command == "nf":
        print(f"nf_max_db = {value_db:.4f}", flush=True)
        print(f"nf_max_at_hz = {at_hz:.6e}", flush=True)
    else:
        print(f"t_ready_ns = {result.t_ready_s * 1e9:.3f}", flush=True)
        print(f"settled_amplitude_v = {result.settled_v:.6e}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
