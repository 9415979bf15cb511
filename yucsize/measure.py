"""Noise figure measurement."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy import constants

from . import ngspice
from .errors import InputError

HEADER = ["frequency", "inoise_spectrum"]
REFERENCE_K = 290.0
EDGE_TOLERANCE = 1e-9


def read_noise(path, points=None):
    """Parse the input-referred noise density that wrdata writes after a noise analysis.

    The deck must set sqrnoise, because without it ngspice writes the
    spectrum in V/sqrt(Hz) and every figure taken from it is wrong.
    """
    path = Path(path)
    data = ngspice.read_columns(path, HEADER, points)
    if len(data) < 2:
        raise InputError(path, f"holds {len(data)} point, a band needs at least 2")
    frequency, density = data[:, 0], data[:, 1]

    # Check the scale, then the density
    if frequency[0] <= 0:
        raise InputError(path, f"first frequency {frequency[0]:g} Hz is not positive")
    if np.any(np.diff(frequency) <= 0):
        row = int(np.argmax(np.diff(frequency) <= 0)) + 1
        raise InputError(path, f"frequency does not rise from row to row ({frequency[row]:g} Hz after {frequency[row - 1]:g} Hz)")
    if np.any(density <= 0):
        row = int(np.argmax(density <= 0))
        raise InputError(path, f"input-referred noise {density[row]:g} V^2/Hz at {frequency[row]:g} Hz is not positive")
    return frequency, density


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
    if frequency[0] > f_low_hz * (1 + EDGE_TOLERANCE):
        raise InputError(path, f"starts at {frequency[0]:.9g} Hz, above the band's low edge {f_low_hz:.9g} Hz")
    if frequency[-1] < f_high_hz * (1 - EDGE_TOLERANCE):
        raise InputError(path, f"ends at {frequency[-1]:.9g} Hz, below the band's high edge {f_high_hz:.9g} Hz")

    # Take both edges and the points between them
    inside = (frequency > f_low_hz) & (frequency < f_high_hz)
    band = np.concatenate([[f_low_hz], frequency[inside], [f_high_hz]])
    noise = np.concatenate([[np.interp(f_low_hz, frequency, density)], density[inside], [np.interp(f_high_hz, frequency, density)]])
    figure = noise_figure_db(band, noise, rs_ohm)
    worst = int(np.argmax(figure))
    return float(figure[worst]), float(band[worst])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize.measure", description="Figures from ngspice output.")
    commands = parser.add_subparsers(dest="command", required=True)
    nf = commands.add_parser("nf", help="greatest noise figure over a band from a noise analysis")
    nf.add_argument("file", type=Path, help="wrdata file with the columns frequency inoise_spectrum")
    nf.add_argument("--rs", type=float, required=True, metavar="OHM", help="source resistance")
    nf.add_argument("--band", type=float, nargs=2, required=True, metavar=("F_LOW", "F_HIGH"), help="band edges in Hz")
    args = parser.parse_args(argv)

    try:
        value_db, at_hz = nf_max_db(args.file, args.rs, *args.band)
    except (InputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"nf_max_db = {value_db:.4f}", flush=True)
    print(f"nf_max_at_hz = {at_hz:.6e}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
