"""MIM capacitor geometry."""

import functools
import json
import math
import re

from . import kit
from .ngspice import spice_number
from .errors import InputError

GRID_UM = 0.005


def tech_params_path():
    return kit.kit_root() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


def model_path():
    return kit.models_dir() / "capacitors_mod.lib"


def si_value(text, path, key):
    """A number with an optional SI suffix, as the kit's PCell parameters write them."""
    try:
        return spice_number(text)
    except ValueError:
        raise InputError(path, f"{key} = {text!r} is not a number") from None


@functools.cache
def limits():
    """The cmim PCell's range and the MIM area rules, from the kit's technology parameters."""
    path = tech_params_path()
    try:
        params = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise InputError(path, f"gives no technology parameters ({error})") from None
    try:
        least_side = si_value(params["cmim_minLW"], path, "cmim_minLW") * 1e6
        least_area = float(params["Mim_f"])
        greatest_area = float(params["Mim_g"])
        least_f = si_value(params["cmim_minC"], path, "cmim_minC")
        greatest_f = si_value(params["cmim_maxC"], path, "cmim_maxC")
    except KeyError as error:
        raise InputError(path, f"has no {error.args[0]}") from None

    # Raise the least side to the least area (MIM.f), since 1.14 um squared is under 1.3 um2
    least_side = max(least_side, math.ceil(math.sqrt(least_area) / GRID_UM - 1e-9) * GRID_UM)
    return {"least_side_um": least_side, "greatest_area_um2": greatest_area, "least_f": least_f, "greatest_f": greatest_f}


@functools.cache
def coefficients():
    """Area and edge capacitance per um2 and per um at cap_typ.

    The kit's ngspice model card cmim_core in capacitors_mod.lib gives
    CJ = cap_carea (cornerCAP.lib, section cap_typ) and CJSW, and the
    subcircuit cap_cmim passes w and l to it in um, so a w by l capacitor
    holds CJ w l + 2 CJSW (w + l).
    """
    path = model_path()
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(path, f"cannot be read ({error.strerror})") from None
    card = next((line for line in lines if line.lower().split()[:2] == [".model", "cmim_core"]), None)
    if card is None:
        raise InputError(path, "has no .model cmim_core")
    fields = dict(re.findall(r"(\w+)\s*=\s*([^\s()]+)", card))
    if fields.get("CJ") != "cap_carea" or "CJSW" not in fields:
        raise InputError(path, f"cmim_core is not CJ=cap_carea with a CJSW: {card.strip()!r}")
    try:
        edge = float(fields["CJSW"])
    except ValueError:
        raise InputError(path, f"cmim_core gives CJSW = {fields['CJSW']!r}") from None
    area = kit.section_param("cornerCAP.lib", "cap_typ", "cap_carea")
    return area, edge


def capacitance_f(w_um, l_um):
    """The kit model's capacitance of a w by l cmim at cap_typ."""
    area, edge = coefficients()
    return area * w_um * l_um + 2 * edge * (w_um + l_um)


def check_number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive capacitance in F, not {value!r}")
    return float(value)


def side_um(capacitance, name="capacitance"):
    """The side of a square cmim on the kit's grid that holds the capacitance at cap_typ.

    A value that needs a side under the cmim's least width and area, or a
    capacitance or area over the cmim's greatest, is refused.
    """
    capacitance = check_number(capacitance, name)
    area, edge = coefficients()
    bounds = limits()
    exact = (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * capacitance)) / (2 * area)
    side = round(round(exact / GRID_UM) * GRID_UM, 3)
    if side < bounds["least_side_um"] - 1e-9 or capacitance < bounds["least_f"]:
        raise ValueError(f"{name} of {capacitance * 1e15:.4g} fF needs a {exact:.4g} um cmim, under the kit's least "
                         f"side of {bounds['least_side_um']:g} um or least value of {bounds['least_f'] * 1e15:g} fF")
    if side * side > bounds["greatest_area_um2"] + 1e-9 or capacitance > bounds["greatest_f"]:
        raise ValueError(f"{name} of {capacitance * 1e12:.4g} pF needs a {exact:.4g} um cmim, over the kit's greatest "
                         f"area of {bounds['greatest_area_um2']:g} um2 or value of {bounds['greatest_f'] * 1e12:g} pF")
    return side
