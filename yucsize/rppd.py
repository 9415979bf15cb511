"""rppd resistor geometry."""

import functools
import math
import re

from . import kit
from .errors import InputError

GRID_UM = 0.005
LEAST_UM = 0.5

# Body widths of the block's resistors, um
WIDTHS_UM = {"rg": 1.0, "rl": 2.0, "rlvl": 1.0}


def model_path():
    return kit.models_dir() / "resistors_mod.lib"


@functools.cache
def coefficients():
    """The sheet resistance, the head resistance times width in ohm um and the width offset in um.

    The sheet resistance is cornerRES.lib's rsh_rppd at res_typ. The kit widens the body
    twice, once in the rppd subcircuit (weff = w + offset) and again by the model card's
    xw, so the offset is their sum.
    """
    path = model_path()
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, f"cannot be read ({error.strerror})") from None
    body = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise InputError(path, "has no .subckt rppd")
    fields = {}
    for name, pattern in (("rzspec", r"\brzspec\s*=\s*(\S+)"), ("weff", r"\bweff\s*=\s*w\s*\+\s*(\S+)"),
                          ("xw", r"^\+\s*xw\s*=\s*(\S+)")):
        found = re.search(pattern, body.group(1), re.IGNORECASE | re.MULTILINE)
        if found is None:
            raise InputError(path, f"rppd gives no {name}")
        try:
            fields[name] = float(found.group(1))
        except ValueError:
            raise InputError(path, f"rppd gives {name} = {found.group(1)!r}, not a number") from None
    sheet = kit.section_param("cornerRES.lib", "res_typ", "rsh_rppd")

    # Take xw in um, as the model card gives it, and the subcircuit's offset in m
    return float(sheet), fields["rzspec"] * 1e6, fields["weff"] * 1e6 + fields["xw"]


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def resistance_ohm(w_um, l_um):
    """The kit model's resistance of an unbent rppd at res_typ and 27 C, both heads included."""
    sheet, head, offset = coefficients()
    return 2 * head / w_um + sheet * l_um / (w_um + offset)


def length_um(r_ohm, w_um, name="resistance"):
    """The body length on the kit's grid that gives r_ohm at width w_um, refused under the least length."""
    r_ohm = positive(r_ohm, f"{name}'s resistance in ohm")
    w_um = positive(w_um, f"{name}'s width in um")
    if w_um < LEAST_UM:
        raise ValueError(f"{name}'s width {w_um!r} um is under the rppd's least {LEAST_UM:g} um")
    sheet, head, offset = coefficients()
    exact = (r_ohm - 2 * head / w_um) * (w_um + offset) / sheet
    length = round(round(exact / GRID_UM) * GRID_UM, 3)
    if length < LEAST_UM - 1e-9:
        raise ValueError(f"{name} of {r_ohm:g} ohm needs a {exact:.4g} um rppd at {w_um:g} um, under the least "
                         f"length of {LEAST_UM:g} um")
    return length
