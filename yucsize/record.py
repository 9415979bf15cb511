"""Sizing record."""

import math
import os
from pathlib import Path

import yaml

from . import spec
from .errors import InputError
from .spec import ROOT, read_yaml

RECORD = ROOT / "design" / "uwb_lna" / "sizing.yaml"

DEVICE_KEYS = {
    "M1": {"model": str, "w_um": float, "l_um": float, "fingers": int, "units": int},
    "M2": {"model": str, "w_um": float, "l_um": float, "fingers": int},
    "dummy": {"model": str, "w_um": float, "l_um": float, "fingers": int, "count": int},
}
MODELS = {"sg13_lv_nmos"}
L_MIN_UM = 0.13


def load(path=RECORD):
    """Read a sizing record and refuse any missing or unphysical size."""
    data = read_yaml(path)
    devices = data.get("devices")
    if not isinstance(devices, dict):
        raise InputError(path, "has no devices mapping")
    for name, keys in DEVICE_KEYS.items():
        entry = devices.get(name)
        if not isinstance(entry, dict):
            raise InputError(path, f"has no entry for {name}")
        for key, kind in keys.items():
            value = entry.get(key)
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = entry[key] = float(value)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise InputError(path, f"{name}.{key} must be {'a number' if kind is float else 'a whole number' if kind is int else 'a name'}, not {value!r}")
            if kind in (float, int) and value <= 0:
                raise InputError(path, f"{name}.{key} must be positive, not {value}")
        if entry["model"] not in MODELS:
            raise InputError(path, f"{name}.model {entry['model']!r} is not a device yucsize draws")
        if entry["l_um"] < L_MIN_UM - 1e-9:
            raise InputError(path, f"{name}.l_um {entry['l_um']} is below the kit's {L_MIN_UM} um")
    return data


def half_currents(data, path=RECORD, corners=None):
    """The whole-device current of one half at every corner of the list, in mA."""
    names = list(corners) if corners is not None else list(spec.load_corners())
    try:
        currents = data["bias"]["half"]["id_ma"]
    except (KeyError, TypeError):
        raise InputError(path, "has no bias.half.id_ma, the current of one half at each corner") from None
    if not isinstance(currents, dict):
        raise InputError(path, f"bias.half.id_ma must map corners to currents, not {currents!r}")
    unknown = sorted(set(map(str, currents)) - set(names))
    if unknown:
        raise InputError(path, f"bias.half.id_ma names corners that the corner list lacks: {', '.join(unknown)}")
    result = {}
    for name in names:
        value = currents.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise InputError(path, f"bias.half.id_ma.{name} must be a positive current in mA, not {value!r}")
        result[name] = float(value)
    return result


def highest_current(data, path=RECORD, corners=None):
    """The corner at which one half draws the most current, and that current in mA."""
    currents = half_currents(data, path, corners)
    name = max(currents, key=currents.get)
    return name, currents[name]


def write(path, data, header):
    """Write a record through a temporary name, headed by comment lines."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "".join(f"# {line}\n" for line in header) + yaml.safe_dump(data, sort_keys=False, default_flow_style=False)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
    return path
