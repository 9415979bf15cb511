"""Predicted figures against the sign-off run."""

import csv
import json
import math
from pathlib import Path
from typing import Callable, NamedTuple

from . import record, spec
from .errors import InputError
from .halfcheck import entry, signed

VALUES = spec.ROOT / "build" / "signoff" / "uwb_lna" / "spec" / "values.csv"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST = "schematic"
REFERENCE = "tt"
FACTOR = 2.0
# Resolution below which a corner-to-corner shift is read as no shift
DEAD_BAND = 0.10


class Netlist(NamedTuple):
    section: str
    item: str


# Prediction and report item of each netlist of the values table. For a run on the extracted netlist,
# sign-off writes layout in the netlist column and names the report item by the row alone.
NETLISTS = {
    "schematic": Netlist("predicted_without_estimates", "{figure}/schematic"),
    "layout": Netlist("predicted", "{figure}"),
}


class Figure(NamedTuple):
    unit: str
    quantity: str
    linear: Callable[[float], float]
    key: str | None


# Figures of the values table, each with the linear quantity that is compared
FIGURES = {
    "s11": Figure("dB", "|S11|", lambda value: 10 ** (value / 20), "s11_worst_db"),
    "gain": Figure("dB", "voltage gain", lambda value: 10 ** (value / 20), "gain_least_db"),
    "nf": Figure("dB", "F - 1", lambda value: 10 ** (value / 10) - 1, "nf_worst_db"),
    "idd": Figure("mA", "current in mA", lambda value: value, None),
    "startup": Figure("ns", "t_ready in ns", lambda value: value, "startup_ns"),
}


class Simulated(NamedTuple):
    value: float
    where: str
    line: int


class Comparison(NamedTuple):
    figure: str
    corner: str
    where: str
    simulated: float
    predicted: float
    simulated_linear: float
    predicted_linear: float
    ratio: float | None
    simulated_shift: float | None
    predicted_shift: float | None
    reasons: tuple

    @property
    def holds(self):
        return not self.reasons


def say(text):
    print(text, flush=True)


def report_path(values):
    """The report.json of the run that wrote a values table."""
    return Path(values).parent.parent / "report.json"


def netlist_of(name):
    """The Netlist of a name in the values table's netlist column, refusing any name but those of NETLISTS."""
    if name not in NETLISTS:
        raise ValueError(f"netlist {name!r} is not one that compare knows ({', '.join(NETLISTS)})")
    return NETLISTS[name]


# Sign-off run

def read_report(path, netlist=NETLIST):
    """The verdict and the spec items of a report, refusing one whose spec check did not run."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise InputError(path, f"cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise InputError(path, "is not text") from None
    except json.JSONDecodeError as error:
        raise InputError(path, f"is not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise InputError(path, "must hold an object at its top level")

    # Refuse a run without the spec check
    not_run = data.get("not_run", [])
    if not isinstance(not_run, list):
        raise InputError(path, f"not_run must be a list, not {not_run!r}")
    if "spec" in not_run:
        raise InputError(path, "lists the spec check as not run")
    items = data.get("checks")
    for key in ("spec", "items"):
        items = items.get(key) if isinstance(items, dict) else None
    if not isinstance(items, list) or not items:
        raise InputError(path, "has no checks.spec.items, so the spec check did not run")
    statuses = {item.get("name"): item.get("status") for item in items if isinstance(item, dict)}

    # Require an item of every figure on the netlist
    found = {}
    for figure in FIGURES:
        name = netlist_of(netlist).item.format(figure=figure)
        if not isinstance(statuses.get(name), str):
            raise InputError(path, f"has no spec item {name}, so the {figure} bench did not run on the {netlist} netlist")
        found[name] = statuses[name]
    verdict = data.get("verdict")
    if not isinstance(verdict, str):
        raise InputError(path, f"verdict must be a name, not {verdict!r}")
    return verdict, found


def read_values(path, corners, netlist=NETLIST):
    """The simulated figures of one netlist as {figure: {corner: Simulated}}, every row of the table checked."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(path, f"cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise InputError(path, "is not text") from None
    if not lines or next(csv.reader(lines[:1])) != HEADER:
        raise InputError(path, f"must begin with the header {','.join(HEADER)}")

    found = {figure: {} for figure in FIGURES}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != len(HEADER):
            raise InputError(path, f"line {number} has {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, row_netlist = (field.strip() for field in fields)

        # Read the corner and the value of every row
        words = where.split()
        if not words:
            raise InputError(path, f"line {number} names no corner")
        corner = words[0]
        if corner not in corners:
            raise InputError(path, f"line {number}: corner {corner!r} is not in the corner list ({', '.join(corners)})")
        try:
            value = float(text)
        except ValueError:
            raise InputError(path, f"line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(path, f"line {number}: value {text!r} is not a finite number")

        # Keep the compared figures of the netlist
        if row not in FIGURES or row_netlist != netlist:
            continue
        if unit != FIGURES[row].unit:
            raise InputError(path, f"line {number}: {row} is in {unit!r}, not {FIGURES[row].unit}")
        if corner in found[row]:
            raise InputError(path, f"line {number} repeats {row} at {corner} on the {netlist} netlist "
                                   f"(first on line {found[row][corner].line})")
        found[row][corner] = Simulated(value, where, number)

    missing = [f"{figure} at {corner}" for figure in FIGURES for corner in corners if corner not in found[figure]]
    if missing:
        raise InputError(path, f"has no {', '.join(missing)} on the {netlist} netlist")
    return {figure: {corner: found[figure][corner] for corner in corners} for figure in FIGURES}


# Record

def stored(data, section, key, corners, path):
    """One predicted figure of a section of the record at every corner of the list."""
    name = f"network.{section}.{key}"
    values = entry(data, ("network", section, key), path)
    if not isinstance(values, dict):
        raise InputError(path, f"{name} must map corners to figures, not {values!r}")
    unknown = sorted(set(map(str, values)) - set(corners))
    if unknown:
        raise InputError(path, f"{name} names corners that the corner list lacks: {', '.join(unknown)}")
    return {corner: signed(path, f"{name}.{corner}", entry(data, ("network", section, key, corner), path))
            for corner in corners}


def predictions(data, corners, path, section):
    """The predicted figures of a section of the record as {figure: {corner: value}}, the supply current in mA."""
    network = data.get("network")
    if not isinstance(network, dict) or section not in network:
        raise InputError(path, f"has no network.{section}; write the record again with make size")
    if not isinstance(network[section], dict):
        raise InputError(path, f"network.{section} must map figures to corners, not {network[section]!r}")
    predicted = {figure: stored(data, section, kind.key, corners, path)
                 for figure, kind in FIGURES.items() if kind.key}

    # Add both halves and the replica loop's source
    halves = record.half_currents(data, path, corners)
    source_ua = signed(path, "bias.replica.source_ua", entry(data, ("bias", "replica", "source_ua"), path))
    if not source_ua > 0:
        raise InputError(path, f"bias.replica.source_ua must be a positive current in uA, not {source_ua!r}")
    predicted["idd"] = {corner: 2 * halves[corner] + source_ua / 1000 for corner in corners}
    return predicted


# Comparison

def shift(values, corner):
    """The shift of a linear quantity from tt to a corner, relative to tt; None at tt or without a positive pair."""
    if corner == REFERENCE or not (values[REFERENCE] > 0 and values[corner] > 0):
        return None
    return (values[corner] - values[REFERENCE]) / values[REFERENCE]


def direction(value):
    """+1 or -1 for a shift past the dead band, 0 for one inside it or none."""
    if value is None or not abs(value) > DEAD_BAND:
        return 0
    return 1 if value > 0 else -1


def compare(simulated, predicted, corners):
    """Every figure at every corner, simulated against predicted, as Comparisons in figure order, then corner order.

    simulated maps figures to corners to Simulated, predicted maps figures to corners to values.
    """
    corners = list(corners)
    if REFERENCE not in corners:
        raise ValueError(f"the corner list ({', '.join(corners)}) has no {REFERENCE} to take shifts from")
    results = []
    for figure, kind in FIGURES.items():
        found = {corner: kind.linear(simulated[figure][corner].value) for corner in corners}
        expected = {corner: kind.linear(predicted[figure][corner]) for corner in corners}
        for corner in corners:
            reasons = []
            ratio = None

            # Refuse a quantity that is not positive before taking its ratio
            for side, value in (("simulated", found[corner]), ("predicted", expected[corner])):
                if not value > 0:
                    reasons.append(f"sign error: {side} {kind.quantity} {value:.4g} is not positive")
            if not reasons:
                ratio = found[corner] / expected[corner]
                if ratio > FACTOR or ratio < 1 / FACTOR:
                    reasons.append(f"factor of 2: {kind.quantity} simulated/predicted {ratio:.3f}")

            # Hold the simulated direction of the shift from tt against the predicted one
            simulated_shift, predicted_shift = shift(found, corner), shift(expected, corner)
            if direction(simulated_shift) * direction(predicted_shift) < 0:
                reasons.append(f"sign error: {kind.quantity} shifts {simulated_shift:+.1%} from {REFERENCE} "
                               f"simulated against {predicted_shift:+.1%} predicted")
            results.append(Comparison(figure, corner, simulated[figure][corner].where, simulated[figure][corner].value,
                                      float(predicted[figure][corner]), found[corner], expected[corner], ratio,
                                      simulated_shift, predicted_shift, tuple(reasons)))
    return results


def check(path=record.RECORD, values=VALUES, netlist=NETLIST, report=None):
    """Read a run's report and values table and a record, and compare every figure at every corner.

    The netlist picks the record's prediction by NETLISTS, and one not listed there
    raises ValueError. An unreadable or incomplete input raises InputError.
    """
    path, values = Path(path), Path(values)
    report = report_path(values) if report is None else Path(report)
    section = netlist_of(netlist).section
    corners = list(spec.load_corners())
    say(f"corners: {', '.join(corners)}")

    verdict, statuses = read_report(report, netlist)
    say(f"read {report}: verdict {verdict}, " + ", ".join(f"{name} {status}" for name, status in statuses.items()))
    simulated = read_values(values, corners, netlist)
    say(f"read {values}: {len(FIGURES)} figures at {len(corners)} corners on the {netlist} netlist")
    data = record.load(path)
    predicted = predictions(data, corners, path, section)
    say(f"read {path}: network.{section} for the {netlist} netlist, {', '.join(FIGURES)} at {len(corners)} corners")
    return compare(simulated, predicted, corners)


def percent(value):
    return "-" if value is None else f"{value:+.1%}"


def report(results):
    """Print every figure at every corner and return the Comparisons that fail."""
    say(f"  {'figure':<9}{'where':<16}{'simulated':>10}{'predicted':>11}{'unit':>6}  {'quantity':<14}"
        f"{'sim/pred':>9}{'shift sim':>11}{'shift pred':>12}  verdict")
    for result in results:
        kind = FIGURES[result.figure]
        ratio = "-" if result.ratio is None else f"{result.ratio:.3f}"
        verdict = "holds" if result.holds else "fails: " + "; ".join(result.reasons)
        say(f"  {result.figure:<9}{result.where:<16}{result.simulated:>10.2f}{result.predicted:>11.2f}"
            f"{kind.unit:>6}  {kind.quantity:<14}{ratio:>9}{percent(result.simulated_shift):>11}"
            f"{percent(result.predicted_shift):>12}  {verdict}")
    return [result for result in results if not result.holds]
