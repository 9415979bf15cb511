"""Sized block at a corner."""

import functools
import math
from typing import NamedTuple

from . import gmid, inductor, kit, spec
from .equations import match
from .equations.half import PARTS as HALF_PARTS
from .equations.half import Elements, HalfCircuit
from .errors import InputError
from .record import RECORD

# Network entries of the record, one half, SI units
NETWORK = {
    "elements": ("lp_h", "cp_f", "cc_f", "lg_h", "cex_f", "ls_h", "ll_h", "rl_ohm", "rg_ohm", "cbyp_f"),
    "estimates": ("cpad_f", "cgnet_f"),
    "losses": ("spiral_q", "mim_q", "q_frequency_hz"),
}
MAY_BE_ZERO = {"cex_f", "cpad_f", "cgnet_f", "cout_f"}

# Entries an old record may lack: cout_f (then zero), and spiral_q where network.spirals is given
OPTIONAL = {"estimates": {"cout_f": 0.0}}
SPIRAL_Q = ("losses", "spiral_q")


class Half(NamedTuple):
    corner: spec.Corner
    elements: Elements
    cbyp_f: float
    m1: gmid.Point
    m2: gmid.Point
    mb: gmid.Point


class Size(NamedTuple):
    model: str
    l_um: float
    fingers: int
    w_um: float | None


def number(path, key, value, zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(path, f"{key} must be a number, not {value!r}")
    if value < 0 or (value == 0 and not zero):
        raise InputError(path, f"{key} must be {'zero or ' if zero else ''}positive, not {value!r}")
    return float(value)


def network(data, path=RECORD):
    """The record's network section as one flat mapping of numbers, refusing a missing or bad entry.

    cout_f is zero where the record gives none, and spiral_q is left out where the
    record gives network.spirals and no spiral_q.
    """
    section = data.get("network") if isinstance(data, dict) else None
    if not isinstance(section, dict):
        raise InputError(path, "has no network section")
    has_spirals = "spirals" in section
    values = {}
    for group, keys in NETWORK.items():
        entries = section.get(group)
        if not isinstance(entries, dict):
            raise InputError(path, f"has no network.{group} mapping")
        for key in keys:
            if key not in entries:
                if (group, key) == SPIRAL_Q and has_spirals:
                    continue
                raise InputError(path, f"has no network.{group}.{key}")
            values[key] = number(path, f"network.{group}.{key}", entries[key], key in MAY_BE_ZERO)
        for key, default in OPTIONAL.get(group, {}).items():
            values[key] = number(path, f"network.{group}.{key}", entries.get(key, default), key in MAY_BE_ZERO)
    return values


def spirals(data, path=RECORD):
    """The spiral models of network.spirals at tt, or None for an old record without that section."""
    if "spirals" not in data["network"]:
        return None
    return {name: inductor.model(inductor.from_record(data, name, str(path)), f"{path}: network.spirals.{name}")
            for name in inductor.SPIRALS}


def source_ohm(data=None):
    """The half of the differential source resistance."""
    data = spec.load_spec() if data is None else data
    return float(data["source"]["rs_diff_ohm"]) / 2


def elements(values, data=None, models=None):
    """The Elements of one half at tt from a flat network mapping and the specification.

    With spiral models spiral_q is not passed on, because the models give each spiral's loss.
    """
    data = spec.load_spec() if data is None else data
    names = ("lp_h", "cp_f", "cpad_f", "cc_f", "lg_h", "cgnet_f", "rg_ohm", "cex_f", "ls_h", "ll_h", "rl_ohm", "mim_q",
             "q_frequency_hz")
    return Elements(rs_ohm=source_ohm(data), cmix_f=float(data["load"]["cmix_f"]), cout_f=values.get("cout_f", 0.0),
                    spiral_q=None if models is not None else values.get("spiral_q"), spirals=models,
                    **{name: values[name] for name in names})


def bias(data, corner, path=RECORD):
    """M1's current in A and drain voltage in V at a corner."""
    try:
        current = data["bias"]["half"]["id_ma"][corner]
        drain = data["bias"]["half"]["drain_v"][corner]
    except (KeyError, TypeError):
        raise InputError(path, f"has no bias.half.id_ma and bias.half.drain_v for {corner}") from None
    return number(path, f"bias.half.id_ma.{corner}", current) * 1e-3, number(path, f"bias.half.drain_v.{corner}", drain)


def size(data, name, path=RECORD):
    """A device's model, length, finger count and width from devices of the record."""
    try:
        entry = data["devices"][name]
        model, length, fingers = entry["model"], entry["l_um"], entry["fingers"]
    except (KeyError, TypeError):
        raise InputError(path, f"has no devices.{name} with model, l_um and fingers") from None
    if not isinstance(model, str) or model not in gmid.DEVICES:
        raise InputError(path, f"devices.{name}.model {model!r} is no swept device")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise InputError(path, f"devices.{name}.fingers must be a whole number from 1, not {fingers!r}")
    width = entry.get("w_um")
    return Size(model, number(path, f"devices.{name}.l_um", length), fingers,
                None if width is None else number(path, f"devices.{name}.w_um", width))


def tables_for(device, corner, folder, name, path):
    """The corner's table of a device, refusing a finger width that the table does not hold."""
    tables = tables_of(device.model, corner, str(folder))
    if device.w_um is not None and not math.isclose(device.w_um / device.fingers, tables.finger_w_um, rel_tol=1e-6):
        raise InputError(path, f"devices.{name} has fingers of {device.w_um / device.fingers:g} um, and the table "
                               f"holds {tables.finger_w_um:g} um")
    return tables


def devices(data, corner, current_a, drain_v, folder=gmid.BUILD, path=RECORD):
    """M1, M2 and Mb of one half from the corner's table.

    M2's source is M1's drain, so M2 sits at VSB = drain_v and VDS = VDD - drain_v,
    at its own length and finger count and at the VGS that carries the current. Mb
    is the replica slice carrying source - sink at M1's drain voltage, or for an old
    record without bias.replica the diode-connected slice of replica_fingers of M1's
    fingers fed the current scaled down by the same ratio.
    """
    first, second = size(data, "M1", path), size(data, "M2", path)
    tables = tables_for(first, corner.name, folder, "M1", path)
    point = tables.at(tables.vgs_for(current_a, drain_v, first.l_um, first.fingers), drain_v, first.l_um, first.fingers)

    # Cascode on M1's drain
    cascode_tables = tables_for(second, corner.name, folder, "M2", path)
    cascode_v = corner.vdd_v - drain_v
    cascode_vgs = cascode_tables.vgs_for(current_a, cascode_v, second.l_um, second.fingers, drain_v)
    cascode = cascode_tables.at(cascode_vgs, cascode_v, second.l_um, second.fingers, drain_v)
    return point, cascode, replica(data, corner, current_a, drain_v, first, folder, path)


def replica(data, corner, current_a, drain_v, first, folder=gmid.BUILD, path=RECORD):
    """The replica device Mb of VB at a corner, by the record's kind, for M1 of size first carrying current_a."""
    section = data["bias"].get("replica") if isinstance(data.get("bias"), dict) else None
    if section is None:
        try:
            fingers = data["bias"]["half"]["replica_fingers"]
        except (KeyError, TypeError):
            raise InputError(path, "has neither bias.replica nor bias.half.replica_fingers") from None
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise InputError(path, f"bias.half.replica_fingers must be a whole number from 1, not {fingers!r}")
        tables = tables_for(first, corner.name, folder, "M1", path)
        return gmid.diode(tables, current_a * fingers / first.fingers, first.l_um, fingers)

    # Mb carries the DAC's source less its sink with its drain held at M1's
    if not isinstance(section, dict):
        raise InputError(path, f"bias.replica must map source_ua and sink_ua to numbers, not {section!r}")
    source = number(path, "bias.replica.source_ua", section.get("source_ua"))
    sink = number(path, "bias.replica.sink_ua", section.get("sink_ua"), zero=True)
    if not source > sink:
        raise InputError(path, f"bias.replica.source_ua {source:g} must exceed sink_ua {sink:g}")
    device = size(data, "Mb", path)
    tables = tables_for(device, corner.name, folder, "Mb", path)
    current = (source - sink) * 1e-6
    return tables.at(tables.vgs_for(current, drain_v, device.l_um, device.fingers), drain_v, device.l_um, device.fingers)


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
    try:
        tt = elements(values, models=spirals(data, path))
    except ValueError as error:
        raise InputError(path, str(error)) from None
    return Half(corner, match.at_corner(tt, corner), cbyp, m1, m2, mb)


def prediction(data, corner_name, path=RECORD, folder=gmid.BUILD, without=(), values=None):
    """The equation core's S11 and gain figures and its greatest NF of the recorded half at a corner.

    without names parts to take out, each passed to the model that knows it. values
    replaces the record's flat network mapping, as in half.
    """
    without = frozenset(without)
    item = half(data, corner_name, path, folder, values)
    figures = match.Match(item.elements, item.m1, item.m2, without=without & match.PARTS).figures()
    noise = HalfCircuit(item.elements, item.m1, item.m2, without=without & HALF_PARTS).predicted_nf_db()
    return figures, noise
