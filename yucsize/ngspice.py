"""Batch ngspice runner."""

import math
import os
import re
from contextlib import contextmanager
from pathlib import Path

import numpy as np
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import kit
from .errors import InputError, read_text

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
WARNING_LINE = re.compile(r"^\s*warning\b", re.IGNORECASE)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
               "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with its scale suffix, such as 1.5f or 3meg; ValueError for anything else."""
    match = SPICE_NUMBER.match(str(text).strip())
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


class BatchNgspice(NGspiceSimulator):
    """NGspiceSimulator in the kit's own ngspice mode."""

    # Run without spicelib's default ngbehavior=kiltpsa because its PSPICE
    # mode turns the kit's .lib sections into plain includes and the model load fails.
    _compatibility_mode = None


@contextmanager
def kit_environment():
    """Swap the ngspice environment into os.environ for one run."""
    # Set the variables here because spicelib passes no env to its subprocess
    # and the login shell may name another kit in PDK.
    saved = dict(os.environ)
    os.environ.update(kit.ngspice_env())
    try:
        yield
    finally:
        os.environ.clear()
        os.environ.update(saved)


def check_log(path):
    """Refuse a run whose ngspice log reports an error; return its warnings."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise InputError(path, f"cannot be read ({error.strerror})") from None
    for line in lines:
        if ERROR_LINE.match(line):
            raise InputError(path, f"ngspice reports {line.strip()!r}")
    return [line.strip() for line in lines if WARNING_LINE.match(line)]


def read_columns(path, header, rows=None):
    """Parse a wrdata file with a header line, every field numeric."""
    path = Path(path)
    text = read_text(path, "is missing; the run wrote no output")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise InputError(path, "is empty")

    # Check the header
    number, found = lines[0]
    if found != list(header):
        raise InputError(path, f"line {number} should be the header {' '.join(header)}, found {' '.join(found)!r}")

    # Parse the rows
    data = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise InputError(path, f"line {number} has {len(fields)} columns, expected {len(header)}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise InputError(path, f"line {number}: {field!r} is not a number")
            row.append(value)
        data.append(row)

    # Check the row count
    if rows is not None and len(data) != rows:
        raise InputError(path, f"holds {len(data)} points, the run asked for {rows}")
    if not data:
        raise InputError(path, "holds a header and no data")
    return np.array(data)


def run_deck(folder, name, text, outputs=()):
    """Write a deck into its own run folder and run it on one thread, for a deck that writes several files.

    Returns the warnings of the logs. A nonzero exit, an error line in either
    log, or a named output that the run did not write is refused.
    """
    folder = kit.prepare_run_dir(folder)
    deck = folder / name
    deck.write_text(text)
    outputs = [folder / output for output in outputs]
    log = deck.with_suffix(".log")
    console = deck.with_suffix(".exe.log")
    for stale in (*outputs, log, console):
        stale.unlink(missing_ok=True)

    # Run ngspice in batch mode
    with kit_environment():
        code = BatchNgspice.run(deck.resolve(), cwd=folder, exe_log=True)

    # Check the logs, then the outputs
    warnings = []
    for path in (console, log):
        if path.exists():
            warnings += check_log(path)
    if code != 0:
        raise InputError(log, f"ngspice exited with code {code}")
    for path in outputs:
        if not path.is_file():
            raise InputError(path, "is missing; the run wrote no output")
    return warnings


def run(folder, name, text, output, header, rows=None):
    """Write a deck into its own run folder, run it on one thread and read its wrdata output.

    Returns the data and the warnings of the logs. A nonzero exit, an error
    line in either log, or a missing, short or garbled output is refused.
    """
    warnings = run_deck(folder, name, text, [output])
    return read_columns(Path(folder) / output, header, rows), warnings
