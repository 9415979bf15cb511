"""Half check of a sizing record."""

import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from . import block, gmid, inductor, kit, measure, ngspice, record, replica, spec
from .equations import half, match
from .errors import InputError

RUNS = spec.ROOT / "build" / "halfcheck"
SPIRAL_MODEL = spec.ROOT / "models" / "inductor2.spice"
DECK = "half.sp"
OUTPUT = "half.txt"
OP_OUTPUT = "op.txt"
HEADER = ["frequency", "rfin_re", "rfin_im", "out_re", "out_im", "inoise"]
OP_HEADER = ["point", "id1", "id2", "idb", "vb", "vg", "vx", "vout"]
GRID_TOLERANCE = 1e-9

# Figures held against the recomputed prediction, with their tolerances in dB
TOLERANCES_DB = {"worst S11": 1.0, "least gain": 0.7, "greatest NF": 0.3}

STORED = {"worst S11": "s11_worst_db", "least gain": "gain_least_db", "greatest gain": "gain_greatest_db"}
STORED_NF = "nf_ss_hot_db"
NF_CORNER = "ss_hot"


def say(text):
    print(text, flush=True)


# Figures and their comparison

class Figures(NamedTuple):
    """The band figures of one half at one corner, each with the frequency where it occurs."""

    s11_db: float
    s11_hz: float
    gain_least_db: float
    gain_least_hz: float
    gain_greatest_db: float
    gain_greatest_hz: float
    nf_db: float
    nf_hz: float

    def checked(self):
        """The figures that the tolerances hold, by name."""
        return {"worst S11": self.s11_db, "least gain": self.gain_least_db, "greatest NF": self.nf_db}


class Difference(NamedTuple):
    figure: str
    simulated_db: float
    predicted_db: float
    difference_db: float
    tolerance_db: float

    @property
    def holds(self):
        return abs(self.difference_db) <= self.tolerance_db


def band_extreme(frequencies, values, greatest):
    """The greatest or least value over the band and its frequency; the lower frequency wins a tie."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.shape != values.shape or frequencies.ndim != 1 or frequencies.size == 0:
        raise ValueError(f"{frequencies.size} frequencies against {values.size} values")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(frequencies))):
        raise ValueError("a value over the band is not a number")
    index = int(np.argmax(values) if greatest else np.argmin(values))
    return float(values[index]), float(frequencies[index])


def band_figures(frequencies, s11_db, gain_db, nf_db):
    """Worst S11, least and greatest gain and greatest NF over the band grid."""
    return Figures(*band_extreme(frequencies, s11_db, True), *band_extreme(frequencies, gain_db, False),
                   *band_extreme(frequencies, gain_db, True), *band_extreme(frequencies, nf_db, True))


def compare(simulated, predicted, tolerances=None):
    """Each checked figure of ngspice against the prediction, as ngspice less the prediction."""
    tolerances = TOLERANCES_DB if tolerances is None else tolerances
    found, expected = simulated.checked(), predicted.checked()
    differences = []
    for name, tolerance in tolerances.items():
        values = (found[name], expected[name], tolerance)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"{name}: ngspice {found[name]!r}, prediction {expected[name]!r} and tolerance "
                             f"{tolerance!r} must be numbers")
        if not tolerance > 0:
            raise ValueError(f"{name}: tolerance {tolerance!r} must be positive")
        differences.append(Difference(name, float(found[name]), float(expected[name]),
                                      float(found[name] - expected[name]), float(tolerance)))
    return differences


def misses(results):
    """The differences past their tolerance, as (corner, difference) in corner order, then figure order."""
    if not results:
        raise ValueError("no corner to check")
    return [(corner, difference) for corner, differences in results.items() for difference in differences
            if not difference.holds]


# Record

@dataclass(frozen=True)
class Circuit:
    """What the ngspice half needs from a record, at tt."""

    m1: dict
    m2: dict
    replica: object
    values: dict
    spirals: dict | None


def entry(data, keys, path):
    """A nested entry of the record, refusing a missing one by its dotted name."""
    value = data
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise InputError(path, f"has no {'.'.join(keys)}")
        value = value[key]
    return value


def device(data, name, path):
    """A device of the record as model, l_um, w_um and fingers."""
    size = block.size(data, name, path)
    if size.w_um is None:
        raise InputError(path, f"has no devices.{name}.w_um")
    return size._asdict()


def circuit(data, path):
    """The half's devices, replica and passives at tt from a loaded record, read as the equation core reads them."""
    try:
        kit.require(data.get("kit"))
    except InputError as error:
        raise InputError(path, error.problem) from None
    m1, m2 = device(data, "M1", path), device(data, "M2", path)
    return Circuit(m1, m2, replica.Circuit.from_record(data, path), block.network(data, path), block.spirals(data, path))


def stored_prediction(data, corners, path):
    """The figures that the record predicted at each corner; NF is stored at ss_hot only."""
    stored = {}
    for corner in corners:
        figures = {}
        for name, key in STORED.items():
            figures[name] = signed(path, f"network.predicted.{key}.{corner}",
                                   entry(data, ("network", "predicted", key, corner), path))
        figures["greatest NF"] = None
        if corner == NF_CORNER:
            figures["greatest NF"] = signed(path, f"network.predicted.{STORED_NF}",
                                            entry(data, ("network", "predicted", STORED_NF), path))
        stored[corner] = figures
    return stored


def signed(path, key, value):
    """A finite number of either sign."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(path, f"{key} must be a number, not {value!r}")
    return float(value)


# ngspice half

def spice(value):
    return f"{value:.9g}"


def render(item, corner, rs_ohm, cmix_f):
    """The deck of one half at a corner, every element at the corner's kit values."""
    values = item.values
    mim = kit.mim_factor(corner.cap)
    rppd = kit.rppd_factor(corner.res)
    spiral_factor = kit.spiral_factor(corner.topmetal_rsh_factor, corner.temp_c)
    omega_q = 2 * math.pi * values["q_frequency_hz"]

    def capacitor(farad):
        farad *= mim
        return {"c_f": spice(farad), "r_ohm": spice(1 / (omega_q * farad * values["mim_q"]))}

    def coil(name):
        if item.spirals is not None:
            instance = " ".join(f"{key}={value}" for key, value in item.spirals[name].geometry.instance().items())
            return {"instance": instance}
        henry = values[inductor.SPIRALS[name]]
        return {"instance": None, "l_h": spice(henry), "r_ohm": spice(omega_q * henry / values["spiral_q"] * spiral_factor)}

    def mos(size):
        return {"model": size["model"], "l_um": f"{size['l_um']:g}", "w_um": f"{size['w_um']:g}",
                "fingers": size["fingers"]}

    low, high = half.band()
    environment = Environment(loader=FileSystemLoader(gmid.TEMPLATES), undefined=StrictUndefined,
                              keep_trailing_newline=True)
    return environment.get_template("halfcheck.sp.j2").render(
        corner=corner.name, mos=corner.mos, temp_c=f"{corner.temp_c:g}", vdd_v=f"{corner.vdd_v:g}",
        spiral_model=SPIRAL_MODEL if item.spirals is not None else None,
        topmetal_rsh_factor=f"{corner.topmetal_rsh_factor:g}", rs_ohm=spice(rs_ohm),
        lp=coil("lp"), lg=coil("lg"), ls=coil("ls"), ll=coil("ll"),
        cp=capacitor(values["cp_f"]), cc=capacitor(values["cc_f"]), cbyp=capacitor(values["cbyp_f"]),
        cex=capacitor(values["cex_f"]) if values["cex_f"] > 0 else None,
        cpad_f=spice(values["cpad_f"]) if values["cpad_f"] > 0 else None,
        cgnet_f=spice(values["cgnet_f"]) if values["cgnet_f"] > 0 else None,
        cout_f=spice(values["cout_f"]) if values["cout_f"] > 0 else None, cmix_f=spice(cmix_f),
        rg_ohm=spice(values["rg_ohm"] * rppd), rl_ohm=spice(values["rl_ohm"] * rppd),
        m1=mos(item.m1), m2=mos(item.m2), replica=item.replica.deck_values(corner),
        points=half.BAND_POINTS, f_low_hz=spice(low), f_high_hz=spice(high), output=OUTPUT, op_output=OP_OUTPUT)


class Run(NamedTuple):
    figures: Figures
    op: dict


def read_output(path, rs_ohm, grid=None):
    """The band figures from a run's output; a garbled, short or off-grid file is refused."""
    path = Path(path)
    grid = half.band_grid() if grid is None else np.asarray(grid, dtype=float)
    data = ngspice.read_columns(path, HEADER, grid.size)
    frequency = data[:, 0]
    if not np.allclose(frequency, grid, rtol=GRID_TOLERANCE, atol=0):
        raise InputError(path, f"runs from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, not on the band grid of "
                               f"{grid.size} points from {grid[0]:.6g} to {grid[-1]:.6g} Hz")
    if np.any(data[:, 5] <= 0):
        row = int(np.argmax(data[:, 5] <= 0))
        raise InputError(path, f"input-referred noise {data[row, 5]:g} V^2/Hz at {frequency[row]:g} Hz is not positive")

    # Refer the gain to half the EMF of the unit source
    rfin = data[:, 1] + 1j * data[:, 2]
    out = data[:, 3] + 1j * data[:, 4]
    s11 = 2 * rfin - 1
    gain = 2 * out
    if np.any(np.abs(s11) == 0) or np.any(np.abs(gain) == 0):
        raise InputError(path, "holds an S11 or a gain of exactly zero, which has no figure in dB")
    nf = measure.noise_figure_db(frequency, data[:, 5], rs_ohm)
    return band_figures(frequency, 20 * np.log10(np.abs(s11)), 20 * np.log10(np.abs(gain)), nf)


def read_op(path):
    """The half's and the replica's operating point from a run."""
    path = Path(path)
    data = ngspice.read_columns(path, OP_HEADER, 1)
    op = dict(zip(OP_HEADER, data[0]))
    if not (op["id1"] > 0 and op["idb"] > 0):
        raise InputError(path, f"M1 carries {op['id1']:g} A and Mb {op['idb']:g} A, not positive currents")
    return op


def simulate(item, corner, folder, rs_ohm, cmix_f):
    """Run the half at a corner in its own folder and read its figures and operating point."""
    folder = Path(folder)
    (folder / OP_OUTPUT).unlink(missing_ok=True)
    _, warnings = ngspice.run(folder, DECK, render(item, corner, rs_ohm, cmix_f), OUTPUT, HEADER, half.BAND_POINTS)
    for warning in warnings:
        say(f"  ngspice: {warning}")
    return Run(read_output(folder / OUTPUT, rs_ohm), read_op(folder / OP_OUTPUT))


# Prediction

def split_parts(without):
    """The parts to take out of the match and gain, and out of the noise model; a part neither knows is refused."""
    without = frozenset(without)
    unknown = without - match.PARTS - half.PARTS
    if unknown:
        known = sorted(match.PARTS | half.PARTS)
        raise ValueError(f"unknown parts {', '.join(sorted(unknown))}; known are {', '.join(known)}")
    return without & match.PARTS, without & half.PARTS


def predict(data, corner, path, tables, parts):
    """The figures of the equation core at a corner from the record's sizes."""
    figures, noise = block.prediction(data, corner, path, tables, parts[0] | parts[1])
    return Figures(*figures.worst_s11, *figures.least_gain, *figures.greatest_gain, noise.nf_db, noise.frequency_hz)


# Check

class Result(NamedTuple):
    name: str
    simulated: Figures
    predicted: Figures
    stored: dict
    op: dict
    differences: list


def check(path, tables=gmid.BUILD, runs=RUNS, without=()):
    """Build the record's half in ngspice at every corner and hold it against the recomputed prediction.

    An unreadable record, table or run raises InputError.
    """
    path = Path(path)
    data = record.load(path)
    item = circuit(data, path)
    corners = spec.load_corners()
    stored = stored_prediction(data, corners, path)
    parts = split_parts(without)
    specification = spec.load_spec()
    rs_ohm = block.source_ohm(specification)
    cmix_f = float(specification["load"]["cmix_f"])
    kind = "diode" if isinstance(item.replica, replica.Diode) else "loop"
    spirals = "as inductor2" if item.spirals is not None else f"as L and R at Q {item.values['spiral_q']:g}"
    say(f"half of {path}: {kind} replica, spirals {spirals}")
    for model, taken in zip(("match and gain", "noise"), parts):
        if taken:
            say(f"  taking {', '.join(sorted(taken))} out of the {model} prediction")

    # Predict first, so a bad table stops the check before any run
    predicted = {}
    for name in corners:
        predicted[name] = predict(data, name, path, tables, parts)
        say(f"  predicted at {name}")

    results = []
    for name, corner in corners.items():
        say(f"simulating the half at {name}")
        run = simulate(item, corner, Path(runs) / name, rs_ohm, cmix_f)
        results.append(Result(name, run.figures, predicted[name], stored[name], run.op,
                              compare(run.figures, predicted[name])))
    return results


def figure_line(name, simulated, predicted, stored, difference=None):
    stored_text = "-" if stored is None else f"{stored:.2f}"
    line = f"  {name:<14}{simulated:>9.2f}{predicted:>12.2f}{stored_text:>9}"
    if difference is not None:
        verdict = "holds" if difference.holds else "misses"
        line += f"{difference.difference_db:>+12.2f}{difference.tolerance_db:>11.2f}  {verdict}"
    return line


def report(results):
    """Print every corner's figures and return the misses as (corner, difference)."""
    for result in results:
        op = result.op
        say(f"{result.name}: M1 {op['id1'] * 1e3:.3f} mA, M2 {op['id2'] * 1e3:.3f} mA, Mb {op['idb'] * 1e6:.1f} uA, "
            f"VB {op['vb']:.3f} V, M1 drain {op['vx']:.3f} V, output {op['vout']:.3f} V")
        say(f"  {'figure (dB)':<14}{'ngspice':>9}{'recomputed':>12}{'stored':>9}{'difference':>12}{'tolerance':>11}")
        differences = {difference.figure: difference for difference in result.differences}
        simulated, predicted, stored = result.simulated, result.predicted, result.stored
        say(figure_line("worst S11", simulated.s11_db, predicted.s11_db, stored["worst S11"],
                        differences["worst S11"]))
        say(figure_line("least gain", simulated.gain_least_db, predicted.gain_least_db, stored["least gain"],
                        differences["least gain"]))
        say(figure_line("greatest gain", simulated.gain_greatest_db, predicted.gain_greatest_db,
                        stored["greatest gain"]))
        say(figure_line("greatest NF", simulated.nf_db, predicted.nf_db, stored["greatest NF"],
                        differences["greatest NF"]))
        say(f"  at (GHz): S11 {simulated.s11_hz / 1e9:.2f} / {predicted.s11_hz / 1e9:.2f}, least gain "
            f"{simulated.gain_least_hz / 1e9:.2f} / {predicted.gain_least_hz / 1e9:.2f}, NF "
            f"{simulated.nf_hz / 1e9:.2f} / {predicted.nf_hz / 1e9:.2f}")
    return misses({result.name: result.differences for result in results})
