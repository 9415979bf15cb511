"""uwb_lna bench measurements."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
import skrf

from . import measure, ngspice, stability, twotone
from .errors import InputError

BENCHES = ("op", "sp", "ac", "noise", "iip3", "startup")
SENSED = ["rfinp", "rfinn", "outp", "outn", "en", "d0", "d1", "d2", "d3", "d4"]
OP_HEADER = ["point", "vb_ref", "vb"] + [f"i_{port}" for port in SENSED]
SUPPLY_HEADER = ["point", "idd", "ipd"]
AC_HEADER = ["frequency", "outp_re", "outp_im", "outn_re", "outn_im"]
EDGE_TOLERANCE = measure.EDGE_TOLERANCE

# Ports of the sp bench in the order of its files and columns: RFINP, RFINN, OUTP, OUTN
SP_PORTS = 4
SP_HEADER = ["frequency"] + [f"{quantity}{port}_{part}" for port in range(1, SP_PORTS + 1)
                             for quantity in ("v", "i") for part in ("re", "im")]

# Operating point limits of DR1
VB_TOLERANCE = 0.05
PORT_DC_LIMIT_A = 1e-6

# Half the ac bench's 1 V differential source EMF
HALF_EMF_V = 0.5


def parameter(environ, name):
    """A positive corner parameter that sign-off passes as SIGNOFF_<NAME>."""
    key = f"SIGNOFF_{name.upper()}"
    text = environ.get(key)
    if text is None or not text.strip():
        raise InputError(key, "is not set")
    try:
        value = float(text)
    except ValueError:
        raise InputError(key, f"{text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise InputError(key, f"{text!r} must be a positive number")
    return value


def band(environ):
    f_low, f_high = parameter(environ, "f_low"), parameter(environ, "f_high")
    if f_low >= f_high:
        raise InputError("SIGNOFF_F_HIGH", f"{f_high:.9g} Hz must lie above SIGNOFF_F_LOW, {f_low:.9g} Hz")
    return f_low, f_high


def run_folder(environ):
    text = environ.get("SIGNOFF_DIR")
    if text is None or not text.strip():
        raise InputError("SIGNOFF_DIR", "is not set")
    folder = Path(text)
    if not folder.is_dir():
        raise InputError(folder, "is not a run folder")
    return folder


def operating_point(folder):
    """VB and the port currents of op.txt, refused past the limits of DR1."""
    path = folder / "op.txt"
    row = dict(zip(OP_HEADER, ngspice.read_columns(path, OP_HEADER, rows=1)[0]))
    vb, vb_ref = row["vb"], row["vb_ref"]

    # Check VB against the reference copy
    if not vb_ref > 0:
        raise InputError(path, f"vb_ref is {vb_ref:.6g} V, so vb has no reference to be held against")
    offset = vb / vb_ref - 1
    if abs(offset) > VB_TOLERANCE:
        raise InputError(path, f"vb of {vb:.6g} V lies {offset:+.3%} off vb_ref of {vb_ref:.6g} V, "
                               f"past the {VB_TOLERANCE:.0%} that DR1 allows")

    # Check the DC current of every port
    currents = {name: row[name] for name in OP_HEADER[3:]}
    worst = max(currents, key=lambda name: abs(currents[name]))
    if abs(currents[worst]) > PORT_DC_LIMIT_A:
        raise InputError(path, f"{worst} of {currents[worst] * 1e6:+.6g} uA is past the "
                               f"{PORT_DC_LIMIT_A * 1e6:g} uA that DR1 allows into a port")
    return {"vb_v": vb, "port_dc_max_ua": abs(currents[worst]) * 1e6}


def supply(folder):
    path = folder / "supply.txt"
    row = dict(zip(SUPPLY_HEADER, ngspice.read_columns(path, SUPPLY_HEADER, rows=1)[0]))
    return {"idd_ma": row["idd"] * 1e3, "ipd_ua": row["ipd"] * 1e6}


def in_band(path, frequency, f_low, f_high):
    """The points of a sweep from f_low to f_high, refused where the sweep does not rise or cover the band."""
    measure.check_sweep(path, frequency)
    measure.check_band(path, frequency, f_low, f_high)
    return (frequency >= f_low * (1 - EDGE_TOLERANCE)) & (frequency <= f_high * (1 + EDGE_TOLERANCE))


def decibels(path, name, frequency, magnitude):
    """20 log10 of a magnitude, refused where it is exactly zero and so has no figure in dB."""
    if np.any(magnitude <= 0):
        row = int(np.argmax(magnitude <= 0))
        raise InputError(path, f"{name} is zero at {frequency[row]:.9g} Hz, so it has no figure in dB")
    return 20 * np.log10(magnitude)


def scattering(folder, z0_ohm, prefix="sp"):
    """The single-ended 4-port S matrix of the sp bench's files from power waves, ports in the files' order.

    File k (sp<k>.txt, or wide<k>.txt for the wide sweep) holds every port's
    voltage and the current into the block with port k driven, so each file
    gives one column of the incident and reflected waves.
    """
    frequency, voltage, current = None, [], []
    for driven in range(1, SP_PORTS + 1):
        path = folder / f"{prefix}{driven}.txt"
        data = ngspice.read_columns(path, SP_HEADER)
        if frequency is None:
            frequency = data[:, 0]
            measure.check_sweep(path, frequency)
        elif data.shape[0] != frequency.size or not np.array_equal(data[:, 0], frequency):
            raise InputError(path, f"holds other frequencies than {prefix}1.txt")
        columns = data[:, 1:].reshape(-1, SP_PORTS, 4)
        voltage.append(columns[:, :, 0] + 1j * columns[:, :, 1])
        current.append(columns[:, :, 2] + 1j * columns[:, :, 3])

    # Stack the driven port as the last axis, so [f, j, k] is port j with port k driven
    voltage, current = np.stack(voltage, axis=2), np.stack(current, axis=2)
    scale = 2 * math.sqrt(z0_ohm)
    incident = (voltage + z0_ohm * current) / scale
    reflected = (voltage - z0_ohm * current) / scale

    # Solve S A = B as A^T S^T = B^T
    try:
        transposed = np.linalg.solve(np.swapaxes(incident, 1, 2), np.swapaxes(reflected, 1, 2))
    except np.linalg.LinAlgError:
        raise InputError(folder / f"{prefix}1.txt", "the incident waves of the four files are singular, so they "
                                                    "give no S matrix") from None
    return frequency, np.swapaxes(transposed, 1, 2)


def mixed_mode(folder, rs_diff_ohm, prefix="sp"):
    """The mixed-mode S matrix, ports in scikit-rf's order: D1, D2, C1, C2.

    scikit-rf's se2gmm pairs single-ended ports 2l and 2l+1 into mixed-mode port l,
    the differential wave being port 2l less port 2l+1. The files' order RFINP,
    RFINN, OUTP, OUTN gives D1 = RFINP - RFINN and D2 = OUTP - OUTN as it stands.
    """
    z0_ohm = rs_diff_ohm / 2
    frequency, single = scattering(folder, z0_ohm, prefix)
    network = skrf.Network(f=frequency, s=single, z0=z0_ohm, f_unit="Hz", s_def="power")
    network.se2gmm(p=2)
    return frequency, network.s


def sp_figures(folder, environ):
    f_low, f_high = band(environ)
    rs_diff = parameter(environ, "rs_diff")
    path = folder / "sp1.txt"
    frequency, mixed = mixed_mode(folder, rs_diff)
    inside = in_band(path, frequency, f_low, f_high)
    frequency = frequency[inside]
    sdd11 = decibels(path, "Sdd11", frequency, np.abs(mixed[inside, 0, 0]))
    sdd12 = decibels(path, "Sdd12", frequency, np.abs(mixed[inside, 0, 1]))
    sdd21 = decibels(path, "Sdd21", frequency, np.abs(mixed[inside, 1, 0]))
    s11_db, s11_hz = measure.greatest(frequency, sdd11)
    result = {"s11_max_db": s11_db, "s11_max_hz": s11_hz, "s12_max_db": measure.greatest(frequency, sdd12)[0],
              "s21_min_db": measure.least(frequency, sdd21)[0]}
    result.update(stability_figures(folder, rs_diff))
    return result


def check_wide(path, frequency):
    """Refuse a wide sweep that does not run from START_HZ to STOP_HZ at POINTS_PER_DECADE."""
    start, stop = stability.START_HZ, stability.STOP_HZ
    if abs(frequency[0] / start - 1) > EDGE_TOLERANCE:
        raise InputError(path, f"starts at {frequency[0]:.9g} Hz, not at the wide sweep's {start:.9g} Hz")
    if abs(frequency[-1] / stop - 1) > EDGE_TOLERANCE:
        raise InputError(path, f"ends at {frequency[-1]:.9g} Hz, not at the wide sweep's {stop:.9g} Hz")

    # Allow the step that ngspice takes, because it lays dec N over floor(N decades) equal steps
    steps = math.floor(stability.POINTS_PER_DECADE * math.log10(stop / start))
    widest = (stop / start) ** (1 / steps) * (1 + EDGE_TOLERANCE)
    ratio = frequency[1:] / frequency[:-1]
    if np.any(ratio > widest):
        row = int(np.argmax(ratio > widest)) + 1
        raise InputError(path, f"steps from {frequency[row - 1]:.9g} Hz to {frequency[row]:.9g} Hz, fewer than "
                               f"{stability.POINTS_PER_DECADE} points per decade")


def stability_figures(folder, rs_diff):
    """The least mu of the differential and of the common-mode two-port over the wide sweep."""
    path = folder / "wide1.txt"
    frequency, mixed = mixed_mode(folder, rs_diff, "wide")
    check_wide(path, frequency)
    result = {}
    for mode, ports in (("dd", slice(0, 2)), ("cc", slice(2, 4))):
        try:
            value, hz = stability.least_mu(frequency, mixed[:, ports, ports])
        except ValueError as error:
            raise InputError(path, f"S{mode}: {error}") from None
        result[f"mu_{mode}_min"], result[f"mu_{mode}_min_hz"] = value, hz
    return result


def ac_figures(folder, environ):
    f_low, f_high = band(environ)
    path = folder / "ac.txt"
    data = ngspice.read_columns(path, AC_HEADER)
    inside = in_band(path, data[:, 0], f_low, f_high)
    data = data[inside]
    frequency = data[:, 0]
    outp = data[:, 1] + 1j * data[:, 2]
    outn = data[:, 3] + 1j * data[:, 4]

    # Take the gain against half the EMF and the balance of the two outputs
    gain = decibels(path, "v(outp) - v(outn)", frequency, np.abs(outp - outn) / HALF_EMF_V)
    imbalance = np.abs(decibels(path, "v(outp)", frequency, np.abs(outp))
                       - decibels(path, "v(outn)", frequency, np.abs(outn)))
    gain_min_db, gain_min_hz = measure.least(frequency, gain)
    return {"gain_min_db": gain_min_db, "gain_min_hz": gain_min_hz, "gain_max_db": measure.greatest(frequency, gain)[0],
            "imbalance_db": measure.greatest(frequency, imbalance)[0]}


def noise_figures(folder, environ):
    f_low, f_high = band(environ)
    rs_diff = parameter(environ, "rs_diff")
    path = folder / "noise.txt"
    try:
        nf_db, nf_hz = measure.nf_max_db(path, rs_diff, f_low, f_high)
    except ValueError as error:
        raise InputError(path, str(error)) from None
    return {"nf_max_db": nf_db, "nf_max_hz": nf_hz}


def iip3_figures(folder, environ):
    return twotone.figures(folder, parameter(environ, "f_tone"), parameter(environ, "rs_diff"))


def startup_figures(folder, environ):
    """The start-up time from EN crossing VDD/2, against the amplitude of the run that starts with EN high."""
    tone_hz = parameter(environ, "f_tone")
    try:
        settled_v = measure.settled_amplitude(folder / "settled.txt", tone_hz)
        result = measure.ready_time(folder / "startup.txt", settled_v, tone_hz, measure.EN_CROSSING_S)
    except ValueError as error:
        raise InputError(folder / "startup.txt", str(error)) from None
    return {"t_ready_ns": result.t_ready_s * 1e9, "settled_amplitude_mv": settled_v * 1e3,
            "final_level_db": 20 * math.log10(result.final_v / settled_v)}


def figures(name, environ):
    """Every figure of one bench's run folder, in the order printed."""
    folder = run_folder(environ)
    result = operating_point(folder)
    if name == "op":
        result.update(supply(folder))
    elif name == "sp":
        result.update(sp_figures(folder, environ))
    elif name == "ac":
        result.update(ac_figures(folder, environ))
    elif name == "noise":
        result.update(noise_figures(folder, environ))
    elif name == "iip3":
        result.update(iip3_figures(folder, environ))
    else:
        result.update(startup_figures(folder, environ))
    return result


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize.bench",
                                     description="Figures of one uwb_lna bench run, read from $SIGNOFF_DIR.")
    parser.add_argument("name", choices=BENCHES, help="bench whose run folder is read")
    args = parser.parse_args(argv)
    try:
        result = figures(args.name, os.environ if environ is None else environ)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.9g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
