"""Sized block at a corner."""

import functools
import math
from typing import NamedTuple

from . import gmid, kit, spec
from .equations import match
from .equations.half import Elements
from .errors import InputError
from .record import RECORD

# Network entries of the record, one half, SI units
NETWORK = {
    "elements": ("lp_h", "cp_f", "cc_f", "lg_h", "cex_f", "ls_h", "ll_h", "rl_ohm", "rg_ohm", "cbyp_f"),
    "estimates": ("cpad_f", "cgnet_f"),
    "losses": ("spiral_q", "mim_q", "q_frequency_hz"),
}
MAY_BE_ZERO = {"cex_f", "cpad_f", "cgnet_f"}


class Half(NamedTuple):
    corner: spec.Corner
    elements: Elements
    cbyp_f: float
    m1: gmid.Point
    m2: gmid.Point
    mb: gmid.Point


def number(path, key, value, zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(path, f"{key} must be a number, not {value!r}")
    if value < 0 or (value == 0 and not zero):
        raise InputError(path, f"{key} must be {'zero or ' if zero else ''}positive, not {value!r}")
    return float(value)


def network(data, path=RECORD):
    """The record's network section as one flat mapping of numbers, refusing a missing or bad entry."""
    section = data.get("network") if isinstance(data, dict) else None
    if not isinstance(section, dict):
        raise InputError(path, "has no network section")
    values = {}
    for group, keys in NETWORK.items():
        entries = section.get(group)
        if not isinstance(entries, dict):
            raise InputError(path, f"has no network.{group} mapping")
        for key in keys:
            if key not in entries:
                raise InputError(path, f"has no network.{group}.{key}")
            values[key] = number(path, f"network.{group}.{key}", entries[key], key in MAY_BE_ZERO)
    return values


def source_ohm(data=None):
    """The half of the differential source resistance."""
    data = spec.load_spec() if data is None else data
    return float(data["source"]["rs_diff_ohm"]) / 2


def elements(values, data=None):
    """The Elements of one half at tt from a flat network mapping and the specification."""
    data = spec.load_spec() if data is None else data
    names = [name for name in Elements.__dataclass_fields__ if name not in ("rs_ohm", "cmix_f")]
    return Elements(rs_ohm=source_ohm(data), cmix_f=float(data["load"]["cmix_f"]),
                    **{name: values[name] for name in names})


def bias(data, corner, path=RECORD):
    """M1's current in A and drain voltage in V at a corner."""
    try:
        current = data["bias"]["half"]["id_ma"][corner]
        drain = data["bias"]["half"]["drain_v"][corner]
    except (KeyError, TypeError):
        raise InputError(path, f"has no bias.half.id_ma and bias.half.drain_v for {corner}") from None
    return number(path, f"bias.half.id_ma.{corner}", current) * 1e-3, number(path, f"bias.half.drain_v.{corner}", drain)


def devices(data, corner, current_a, drain_v, folder=gmid.BUILD, path=RECORD):
    """M1, M2 and Mb of one half from the corner's table.

    M2 sits at the corner's VDD less M1's drain and at the VGS that carries the
    current, because the table has no VSB axis. Mb is the diode-connected replica.
    """
    try:
        m1 = data["devices"]["M1"]
        fingers, length = int(m1["fingers"]), float(m1["l_um"])
        replica = int(data["bias"]["half"]["replica_fingers"])
        model = m1["model"]
    except (KeyError, TypeError, ValueError):
        raise InputError(path, "has no M1 size and replica_fingers") from None
    tables = tables_of(model, corner.name, str(folder))
    point = tables.at(tables.vgs_for(current_a, drain_v, length, fingers), drain_v, length, fingers)
    cascode_v = corner.vdd_v - drain_v
    cascode = tables.at(tables.vgs_for(current_a, cascode_v, length, fingers), cascode_v, length, fingers)
    diode = gmid.diode(tables, current_a * replica / fingers, length, replica)
    return point, cascode, diode


@functools.cache
def tables_of(model, corner, folder):
    """The device table of a corner, read once per process."""
    return gmid.load(model, corner, folder)


def half(data, corner_name, path=RECORD, folder=gmid.BUILD, values=None):
    """One half of the recorded block at a corner, its passives at the corner's kit values."""
    corner = spec.corner(corner_name)
    values = network(data, path) if values is None else values
    current, drain = bias(data, corner_name, path)
    m1, m2, mb = devices(data, corner, current, drain, folder, path)
    cbyp = values["cbyp_f"] * kit.mim_factor(corner.cap)
    return Half(corner, match.at_corner(elements(values), corner), cbyp, m1, m2, mb)
