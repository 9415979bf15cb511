"""Two-port stability."""

import numpy as np

from . import measure

# Wide sweep of the sp bench, logarithmic, so that a narrow dip is not stepped over
START_HZ = 0.1e9
STOP_HZ = 20e9
POINTS_PER_DECADE = 50

# Take a denominator of mu below this as zero, since S from the 13-digit files carries about 1e-13 of rounding
ZERO_DENOMINATOR = 1e-12


def matrices(s):
    """S as a complex array of shape (points, 2, 2), refused when empty, of another shape or not finite."""
    try:
        s = np.asarray(s, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError("S matrices must be numbers") from None
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError(f"S matrices must have the shape (points, 2, 2), not {s.shape}")
    if s.shape[0] == 0:
        raise ValueError("no S matrices were given")
    if not np.all(np.isfinite(s)):
        point = int(np.argmax(~np.all(np.isfinite(s), axis=(1, 2))))
        raise ValueError(f"S matrix {point} holds a value that is not finite")
    return s


def mu(s):
    """The Edwards-Sinsky mu of every two-port of an array of 2x2 S matrices.

    A point whose denominator is below ZERO_DENOMINATOR, so that S12 S21 = 0
    and S22 (1 - |S11|^2) = 0 within rounding, raises ValueError. Its mu would
    be infinite, or 0/0 when |S11| = 1, and a two-port that passes nothing in
    either direction is taken as a broken bench rather than as a stable one.
    """
    s = matrices(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator < ZERO_DENOMINATOR):
        point = int(np.argmax(denominator < ZERO_DENOMINATOR))
        raise ValueError(f"S matrix {point} has S12 S21 = 0 and S22 (1 - |S11|^2) = 0 within rounding, so mu has a "
                         f"zero denominator ({denominator[point]:.3g})")
    return (1 - np.abs(s11) ** 2) / denominator


def least_mu(frequency, s):
    """The least mu over a rising sweep and its frequency; of values within measure.TIE_DB of it, the lowest."""
    s = matrices(s)
    try:
        frequency = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("frequencies must be numbers") from None
    if frequency.shape != (s.shape[0],):
        raise ValueError(f"{frequency.size} frequencies against {s.shape[0]} S matrices")
    if not np.all(np.isfinite(frequency)):
        raise ValueError("frequencies must be finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise from point to point")
    return measure.least(frequency, mu(s))
