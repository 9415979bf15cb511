"""inductor2 spiral model."""

import argparse
import functools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit
from .errors import InputError

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
EPS_SILICON = 11.9
OCTAGON = math.sqrt(2) - 1

# PCell grid and the fixed offsets of the inductor2 drawing code
PCELL_GRID_UM = 0.005
PCELL_STEP_UM = 0.01
LEAD_UM = 31.0
VIA_PITCH_UM = 1.96

# PCell limits: Wmin and Smin of the inductor2 PCell, and 30 um, the widest
# metal without slits (layout rules Slt.c), since the leads leave the IND marker
W_MIN_UM, W_MAX_UM = 2.0, 30.0
S_MIN_UM = 2.1
TURNS_MAX = 8

# Substrate resistivity RSBLK, process specification Section 2.13
SUBSTRATE_OHM_M = 0.50

# Skin ladder fit points, the band edges
FIT_HZ = (3.1e9, 5.0e9)
L_REFERENCE_HZ = 4.0e9

# Kit stack file: the CONDUCTOR entries TopMetal2 and TopMetal1 (THICKNESS, RPSQ),
# the VIA entry TopVia2 (RPV) and the DIELECTRIC entries below each (THICKNESS, ER)
ITF = Path("libs.tech") / "parasitics" / "itf" / "sg13g2_typ.itf"


# Kit stack

@functools.cache
def stack():
    """Dielectrics, conductors and vias of the kit's typical ITF stack, top down."""
    path = kit.kit_root() / ITF
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, f"cannot be read ({error.strerror})") from None
    layers, vias = [], {}
    for line in text.splitlines():
        match = re.match(r"\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", line)
        if not match:
            continue
        kind, name, body = match.groups()
        fields = dict(re.findall(r"(\w+)\s*=\s*([\w.+-]+)", body))
        try:
            if kind == "VIA":
                vias[name] = float(fields["RPV"])
            elif kind == "DIELECTRIC":
                layers.append((kind, name, float(fields["THICKNESS"]), float(fields["ER"])))
            else:
                layers.append((kind, name, float(fields["THICKNESS"]), float(fields["RPSQ"])))
        except (KeyError, ValueError):
            raise InputError(path, f"cannot read the {kind} {name}: {body.strip()!r}") from None
    names = {name for _, name, *_ in layers}
    missing = {"TopMetal1", "TopMetal2", "oxTopMetal1"} - names | ({"TopVia2"} - set(vias))
    if missing:
        raise InputError(path, f"has no entry for {', '.join(sorted(missing))}")
    return layers, vias


def conductor(name):
    """Thickness in um and sheet resistance in ohm of a conductor of the ITF stack."""
    for kind, found, thickness, rpsq in stack()[0]:
        if kind == "CONDUCTOR" and found == name:
            return thickness, rpsq
    raise InputError(kit.kit_root() / ITF, f"has no CONDUCTOR {name}")


def below(name):
    """Height of a conductor's bottom above the substrate in um, and the relative permittivity of the oxide beneath.

    A conductor of an ITF stack sits on the dielectric listed after it, so
    its height is the sum of the dielectrics below it, and the permittivity
    is that of the layered oxide in series.
    """
    layers = stack()[0]
    index = next(number for number, (kind, found, *_) in enumerate(layers) if kind == "CONDUCTOR" and found == name)
    dielectrics = [(thickness, er) for kind, _, thickness, er in layers[index + 1:] if kind == "DIELECTRIC"]
    height = sum(thickness for thickness, _ in dielectrics)
    return height, height / sum(thickness / er for thickness, er in dielectrics)


def crossing_cap_per_um2():
    """TopMetal2 to TopMetal1 area capacitance in F/um2, from the oxide between them."""
    layers = stack()[0]
    thickness_tm1 = conductor("TopMetal1")[0]
    oxide = next((thickness, er) for kind, name, thickness, er in layers if kind == "DIELECTRIC" and name == "oxTopMetal1")
    return EPS0 * oxide[1] / ((oxide[0] - thickness_tm1) * 1e-6) * 1e-12


# Expression namespaces
#
# The formulas below take a namespace of functions, so that the same code gives
# numbers for the sizing and ngspice .param text for models/inductor2.spice.

class Numbers:
    ln = staticmethod(math.log)
    sqrt = staticmethod(math.sqrt)
    floor = staticmethod(math.floor)
    exp = staticmethod(math.exp)

    @staticmethod
    def where(condition, then, otherwise):
        return then if condition else otherwise

    def name(self, key, value):
        return value


class Text:
    """An ngspice expression, parenthesized as it is built."""

    def __init__(self, text):
        self.text = text

    @staticmethod
    def of(value):
        if isinstance(value, Text):
            return value.text
        return repr(float(value)) if not isinstance(value, int) else str(value)

    def _binary(self, other, operator, reverse=False):
        left, right = (Text.of(other), self.text) if reverse else (self.text, Text.of(other))
        return Text(f"({left}{operator}{right})")

    def __add__(self, other): return self._binary(other, "+")
    def __radd__(self, other): return self._binary(other, "+", True)
    def __sub__(self, other): return self._binary(other, "-")
    def __rsub__(self, other): return self._binary(other, "-", True)
    def __mul__(self, other): return self._binary(other, "*")
    def __rmul__(self, other): return self._binary(other, "*", True)
    def __truediv__(self, other): return self._binary(other, "/")
    def __rtruediv__(self, other): return self._binary(other, "/", True)
    def __neg__(self): return Text(f"(-{self.text})")
    def __lt__(self, other): return self._binary(other, "<")
    def __le__(self, other): return self._binary(other, "<=")
    def __gt__(self, other): return self._binary(other, ">")
    def __ge__(self, other): return self._binary(other, ">=")

    def __pow__(self, other):
        return Text(f"pow({self.text},{Text.of(other)})")


class Spice:
    """Writes each named quantity as a .param line of the subcircuit."""

    def __init__(self):
        self.lines = []

    @staticmethod
    def ln(value): return Text(f"ln({Text.of(value)})")

    @staticmethod
    def sqrt(value): return Text(f"sqrt({Text.of(value)})")

    @staticmethod
    def floor(value): return Text(f"floor({Text.of(value)})")

    @staticmethod
    def exp(value): return Text(f"exp({Text.of(value)})")

    @staticmethod
    def where(condition, then, otherwise):
        return Text(f"({Text.of(condition)} ? {Text.of(then)} : {Text.of(otherwise)})")

    def name(self, key, value):
        self.lines.append(f".param {key}={{{Text.of(value)}}}")
        return Text(key)


# Geometry

@dataclass(frozen=True)
class Geometry:
    """An inductor2 PCell: width, space and the inner distance d in um, and the turn count nr_r."""

    w_um: float
    s_um: float
    d_um: float
    turns: int

    @property
    def outer_um(self):
        return self.d_um + 2 * (self.turns - 1) * (self.s_um + self.w_um + PCELL_STEP_UM) + 2 * self.w_um

    def instance(self):
        """The instance parameters as the kit's inductor2 symbol passes them, in metres."""
        return {"w": f"{self.w_um:g}e-6", "s": f"{self.s_um:g}e-6", "d": f"{self.d_um:g}e-6", "nr_r": str(self.turns)}


def grid_fix(value):
    """The PCell's GridFix: down to the 5 nm grid after a 1e-3 nudge."""
    return math.floor(value / PCELL_GRID_UM + 1e-3) * PCELL_GRID_UM


def d_min_um(w_um, s_um, turns):
    """The PCell's inductor_minD, below which it silently raises d.

    The drawing code passes it a grid of 10 nm, not the kit's 5 nm.
    """
    root2 = math.sqrt(2)
    if turns == 1:
        return grid_fix((s_um + 2 * w_um) * (1 + root2) / 2 + 2 * PCELL_STEP_UM) * 2
    cross = grid_fix(w_um / root2 + s_um / 2) + grid_fix(s_um * 0.4143)
    if turns == 2:
        return grid_fix((cross + 0.02 + w_um) * 2 * (1 + root2) + 0.01)
    return grid_fix((cross * 2 + 2 * s_um + 4 * w_um) * (1 + root2))


def on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def check(geometry, where="geometry"):
    """Refuse a geometry outside the PCell's legal range, or one it would redraw."""
    for key in ("w_um", "s_um", "d_um"):
        value = getattr(geometry, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(where, f"{key} must be a number, not {value!r}")
    turns = geometry.turns
    if isinstance(turns, bool) or not isinstance(turns, int):
        raise InputError(where, f"turns must be a whole number, not {turns!r}")
    if not 1 <= turns <= TURNS_MAX:
        raise InputError(where, f"turns {turns} lies outside 1 to {TURNS_MAX}")
    if not W_MIN_UM <= geometry.w_um <= W_MAX_UM:
        raise InputError(where, f"w {geometry.w_um:g} um lies outside {W_MIN_UM:g} to {W_MAX_UM:g} um")
    if geometry.s_um < S_MIN_UM:
        raise InputError(where, f"s {geometry.s_um:g} um is below the PCell's {S_MIN_UM:g} um")
    if not (on_grid(geometry.w_um, 2 * PCELL_GRID_UM) and on_grid(geometry.d_um, 2 * PCELL_GRID_UM) and on_grid(geometry.s_um, PCELL_GRID_UM)):
        raise InputError(where, f"w {geometry.w_um:g}, s {geometry.s_um:g} and d {geometry.d_um:g} um must lie on the PCell's grid "
                                "(10 nm for w and d, 5 nm for s)")
    least = d_min_um(geometry.w_um, geometry.s_um, turns)
    if geometry.d_um < least - 1e-9:
        raise InputError(where, f"d {geometry.d_um:g} um is below the PCell's {least:g} um for w {geometry.w_um:g}, s {geometry.s_um:g} "
                                f"and {turns} turns, which it would redraw larger")
    return geometry


# Formulas

def formulas(w, s, d, n, m):
    """Every quantity of the model from the PCell geometry in um, in the namespace m.

    The drawn lengths follow the inductor2 drawing code of the kit's PCell
    library (inductors_code.py). Each turn is a regular octagon, turn k
    having the inner distance d + 2k(s + w + 0.01). For two turns or more
    the leads run on TopMetal1 up to the innermost turn, each of the n - 1
    crossings swaps two turns over a TopMetal1 bridge, and TopVia2 arrays
    join the bridges and leads to the turns. One turn has TopMetal2 leads.
    """
    thickness2, sheet2 = conductor("TopMetal2")
    thickness1, sheet1 = conductor("TopMetal1")
    via_ohm = stack()[1]["TopVia2"]
    height2, er2 = below("TopMetal2")
    height1, er1 = below("TopMetal1")
    two_turns = n >= 2
    three_turns = n >= 3

    # Crossing offsets of the PCell
    x_cross = m.name("x_cross", m.floor((w / math.sqrt(2) + s / 2) / PCELL_GRID_UM + 1e-3) * PCELL_GRID_UM)
    x_via = m.name("x_via", x_cross + m.floor(s * 0.4143 / PCELL_GRID_UM + 1e-3) * PCELL_GRID_UM + 2 * PCELL_STEP_UM)
    outer = m.name("outer", d + 2 * (n - 1) * (s + w + PCELL_STEP_UM) + 2 * w)

    # Drawn lengths along the path
    turn_sum = m.name("turn_sum", 8 * OCTAGON * (n * (d + w) + n * (n - 1) * (s + w + PCELL_STEP_UM)))
    inner_gap = m.name("inner_gap", m.where(three_turns, 2 * (x_via + s + w), s))
    lead = m.name("lead", n * w + (n - 1) * s + LEAD_UM)
    bridge = m.name("bridge", 2 * (x_via + w) + OCTAGON * (w + s))
    length2 = m.name("length2", turn_sum - inner_gap - (n - 1) * (2 * x_via - OCTAGON * (w + s))
                     + m.where(two_turns, 0, 2 * (lead - w)))
    length1 = m.name("length1", m.where(two_turns, 2 * lead + (n - 1) * bridge, 0))
    vias = m.name("vias", m.floor((w + 0.06) / VIA_PITCH_UM) ** 2)
    arrays = m.name("arrays", m.where(two_turns, 2 * n, 0))

    # DC resistance by layer
    rdc2 = m.name("rdc2", sheet2 * length2 / w)
    rdc1 = m.name("rdc1", sheet1 * length1 / w)
    rdc_via = m.name("rdc_via", m.where(two_turns, arrays * via_ohm / vias, 0))

    # Skin ladders, one per metal
    ladder2 = skin_ladder(thickness2, sheet2)
    ladder1 = skin_ladder(thickness1, sheet1)
    rskin2 = m.name("rskin2", ladder2[0] * rdc2)
    lskin2 = m.name("lskin2", ladder2[1] * rdc2)
    rskin1 = m.name("rskin1", ladder1[0] * rdc1)
    lskin1 = m.name("lskin1", ladder1[1] * rdc1)

    # Inductance of the winding (modified Wheeler, octagon) and of the lead pair
    d_avg = m.name("d_avg", (outer + d) / 2)
    fill = m.name("fill", (outer - d) / (outer + d))
    l_winding = m.name("l_winding", 2.25 * MU0 * n * n * d_avg * 1e-6 / (1 + 3.55 * fill))
    lead_length = m.name("lead_length", lead - w / 2)
    lead_thick = m.where(two_turns, thickness1, thickness2)
    spacing = m.name("spacing", m.where(three_turns, 2 * (x_via + 1.5 * w + s), w + s))
    self_lead = m.name("self_lead", MU0 / (2 * math.pi) * lead_length * 1e-6
                       * (m.ln(2 * lead_length / (w + lead_thick)) + 0.5 + 0.2235 * (w + lead_thick) / lead_length))
    ratio = lead_length / spacing
    mutual_lead = m.name("mutual_lead", MU0 / (2 * math.pi) * lead_length * 1e-6
                         * (m.ln(ratio + m.sqrt(1 + ratio * ratio)) - m.sqrt(1 + 1 / (ratio * ratio)) + 1 / ratio))
    l_total = m.name("l_total", l_winding + 2 * (self_lead - mutual_lead))

    # Hold the series inductance at 4 GHz to the formula
    omega = 2 * math.pi * L_REFERENCE_HZ
    l_main = m.name("l_main", l_total - lskin2 / (1 + (omega * ladder2[1] / ladder2[0]) ** 2)
                    - lskin1 / (1 + (omega * ladder1[1] / ladder1[0]) ** 2))

    # Crossing capacitance, three overlaps of w by w per crossing
    cs = m.name("cs", 3 * (n - 1) * w * w * crossing_cap_per_um2())

    # Oxide capacitance: the winding as one strip, and the leads (Sakurai and Tamaru)
    width = m.name("width", n * w + (n - 1) * s)
    perimeter = m.name("perimeter", 8 * OCTAGON * (d + width))
    per_um2 = EPS0 * er2 * 1e-6 * (1.15 * width / height2 + 2.80 * (thickness2 / height2) ** 0.222)
    per_um1 = EPS0 * er1 * 1e-6 * (1.15 * w / height1 + 2.80 * (thickness1 / height1) ** 0.222)
    per_um_lead2 = EPS0 * er2 * 1e-6 * (1.15 * w / height2 + 2.80 * (thickness2 / height2) ** 0.222)
    cox = m.name("cox", per_um2 * perimeter + m.where(two_turns, per_um1 * 2 * lead, per_um_lead2 * 2 * (lead - w)))

    # Substrate under the winding, as a disc of its outer area on a resistive half-space
    radius = m.name("radius", outer * math.sqrt(2 * OCTAGON / math.pi) * 1e-6)
    rsub = m.name("rsub", SUBSTRATE_OHM_M / (4 * radius))
    csub = m.name("csub", 4 * radius * EPS0 * EPS_SILICON)
    return {"outer_um": outer, "length2_um": length2, "length1_um": length1, "vias": vias, "arrays": arrays,
            "rdc2": rdc2, "rdc1": rdc1, "rdc_via": rdc_via, "rskin2": rskin2, "lskin2": lskin2, "rskin1": rskin1,
            "lskin1": lskin1, "l_winding": l_winding, "l_leads": 2 * (self_lead - mutual_lead), "l_total": l_total,
            "l_main": l_main, "cs": cs, "cox": cox, "rsub": rsub, "csub": csub}


@functools.cache
def skin_ladder(thickness_um, sheet_ohm):
    """Rx / Rdc and Lx / Rdc of a parallel R-L section that adds a metal's skin resistance over the band.

    The resistance at f is that of a strip whose current flows within one
    skin depth of both broad faces, Rdc t / (2 delta (1 - exp(-t / (2
    delta)))), because no return plane lies near enough to draw it to one
    face (the substrate is about 12 um below TopMetal2, farther than the next
    turn). The skin part is Rdc times that factor less one, and the section
    Rx || j omega Lx matches it at both fit frequencies.
    """
    resistivity = sheet_ohm * thickness_um * 1e-6

    def skin(frequency):
        depth = math.sqrt(resistivity / (math.pi * frequency * MU0)) * 1e6
        return thickness_um / (2 * depth) / (1 - math.exp(-thickness_um / (2 * depth))) - 1

    low, high = FIT_HZ
    ratio, span = skin(high) / skin(low), (high / low) ** 2
    x2 = (span - ratio) / (span * (ratio - 1))
    rx = skin(low) * (1 + x2) / x2
    lx = math.sqrt(x2) * rx / (2 * math.pi * low)
    return rx, lx


# Model

@dataclass(frozen=True)
class Model:
    """The pi model at tt and 27 C: series R and L with a skin ladder per metal, Cs, Cox and the substrate branch."""

    geometry: Geometry
    l_h: float
    l_main_h: float
    r_dc_ohm: float
    ladders: tuple
    cs_f: float
    cox_f: float
    csub_f: float
    rsub_ohm: float
    parts: dict

    def series(self, frequency, factor=1.0):
        """Series impedance at the frequencies, with the DC part scaled by factor and the skin part by its root."""
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        impedance = factor * self.r_dc_ohm + 1j * omega * self.l_main_h
        root = math.sqrt(factor)
        for rx, lx in self.ladders:
            if rx > 0:
                impedance = impedance + root / (1 / rx + 1 / (1j * omega * lx))
        return impedance

    def admittance(self, frequency, factor=1.0, oxide=True):
        """The two-port Y matrix between LA and LB, SUB at ground, shape (..., 2, 2)."""
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        ys = 1 / self.series(frequency, factor) + 1j * omega * self.cs_f
        y = np.zeros(omega.shape + (2, 2), dtype=complex)
        y[..., 0, 0] = y[..., 1, 1] = ys
        y[..., 0, 1] = y[..., 1, 0] = -ys
        if oxide:
            # Fold the substrate node, which ties both halves of Cox to Rsub || Csub
            half = 1j * omega * self.cox_f / 2
            ground = 1 / self.rsub_ohm + 1j * omega * self.csub_f
            total = 2 * half + ground
            y[..., 0, 0] += half - half * half / total
            y[..., 1, 1] += half - half * half / total
            y[..., 0, 1] += -half * half / total
            y[..., 1, 0] += -half * half / total
        return y

    def impedance_grounded(self, frequency, factor=1.0):
        """The impedance into LA with LB on SUB."""
        return 1 / self.admittance(frequency, factor)[..., 0, 0]

    def q(self, frequency, factor=1.0):
        """Q into LA with LB on SUB, Im(Z) / Re(Z)."""
        impedance = self.impedance_grounded(frequency, factor)
        return impedance.imag / impedance.real


def model(geometry, where="geometry"):
    """The pi model of one inductor2 geometry."""
    check(geometry, where)
    values = formulas(geometry.w_um, geometry.s_um, geometry.d_um, geometry.turns, Numbers())
    return Model(geometry, l_h=values["l_total"], l_main_h=values["l_main"],
                 r_dc_ohm=values["rdc2"] + values["rdc1"] + values["rdc_via"],
                 ladders=((values["rskin2"], values["lskin2"]), (values["rskin1"], values["lskin1"])),
                 cs_f=values["cs"], cox_f=values["cox"], csub_f=values["csub"], rsub_ohm=values["rsub"], parts=values)


def corner_factor(corner):
    """A spiral's DC resistance at a corner against tt at 27 C."""
    return kit.spiral_factor(corner.topmetal_rsh_factor, corner.temp_c)


# Solver

@dataclass(frozen=True)
class Candidate:
    geometry: Geometry
    q: float
    l_h: float


def better(first, second):
    """The candidate of greater Q, the first on a tie."""
    return second if second.q > first.q else first


def best(candidates):
    """The candidate of greatest Q."""
    if not candidates:
        raise ValueError("no candidate geometry")
    return functools.reduce(better, candidates)


WIDTHS_UM = tuple(np.round(np.arange(4.0, W_MAX_UM + 1e-9, 1.0), 2))
SPACES_UM = (2.1, 3.0, 4.0)


def solve(target_h, outer_max_um, corner, frequency=L_REFERENCE_HZ, widths=WIDTHS_UM, spaces=SPACES_UM):
    """The geometry of greatest Q at the frequency and corner whose L is the target, inside the outer size.

    For each turn count, width and space, d is found by bisection so that the
    formula's L meets the target, then put on the PCell's 10 nm grid. Returns
    the best candidate and the count of geometries evaluated.
    """
    if not (isinstance(target_h, (int, float)) and math.isfinite(target_h) and target_h > 0):
        raise ValueError(f"target inductance must be a positive number, not {target_h!r}")
    factor = corner_factor(corner)
    candidates, evaluated = [], 0
    for turns in range(1, TURNS_MAX + 1):
        for width in widths:
            for space in spaces:
                least = d_min_um(width, space, turns)

                def inductance(d_um):
                    return formulas(width, space, d_um, turns, Numbers())["l_total"]

                if inductance(least) > target_h:
                    continue
                high = least
                while inductance(high) < target_h:
                    high *= 2
                    if Geometry(width, space, high, turns).outer_um > 4 * outer_max_um:
                        break
                else:
                    low = least
                    for _ in range(60):
                        middle = (low + high) / 2
                        low, high = (middle, high) if inductance(middle) < target_h else (low, middle)
                    d_um = round(round((low + high) / 2 / 0.01) * 0.01, 2)
                    geometry = Geometry(float(width), float(space), max(d_um, math.ceil(least / 0.01 - 1e-9) * 0.01), turns)
                    if geometry.outer_um > outer_max_um:
                        continue
                    spiral = model(geometry)
                    evaluated += 1
                    candidates.append(Candidate(geometry, float(spiral.q(frequency, factor)), spiral.l_h))
    if not candidates:
        raise ValueError(f"no inductor2 geometry of {target_h * 1e9:.3g} nH fits within {outer_max_um:g} um")
    return best(candidates), evaluated


# Record

SPIRALS = {"lp": "lp_h", "lg": "lg_h", "ls": "ls_h", "ll": "ll_h"}
GEOMETRY_KEYS = ("w_um", "s_um", "d_um", "turns")


def from_record(data, name, path="record"):
    """One spiral's geometry from network.spirals of a sizing record, checked."""
    where = f"{path}: network.spirals.{name}"
    try:
        entry = data["network"]["spirals"][name]
    except (KeyError, TypeError):
        raise InputError(path, f"has no network.spirals.{name}, the geometry of that spiral") from None
    if not isinstance(entry, dict):
        raise InputError(where, f"must map {', '.join(GEOMETRY_KEYS)} to numbers, not {entry!r}")
    missing = [key for key in GEOMETRY_KEYS if key not in entry]
    if missing:
        raise InputError(where, f"lacks {', '.join(missing)}")
    values = {key: entry[key] for key in GEOMETRY_KEYS}
    for key in GEOMETRY_KEYS[:3]:
        if isinstance(values[key], int) and not isinstance(values[key], bool):
            values[key] = float(values[key])
    return check(Geometry(**values), where)


# Model file

HEADER = """\
* inductor2 spiral model of yucsize, written by python -m yucsize.inductor (yucsize/inductor.py).
* Edit the generator, not this file.
*
* This is the project's own model, not the kit's. The kit's inductor2 PCell
* gives no model for ngspice. Every element follows from the PCell geometry
* (w, s, d in metres and nr_r, as the kit's inductor2 symbol passes them):
*
* - The series resistance counts the drawn path of the PCell: the TopMetal2
*   turns, and for nr_r of 2 or more the TopMetal1 leads and crossing bridges
*   and the TopVia2 arrays, with the sheet and via resistances of the kit's
*   typical ITF stack (libs.tech/parasitics/itf, CONDUCTOR TopMetal2 and
*   TopMetal1 RPSQ, VIA TopVia2 RPV). Its DC part scales with
*   topmetal_rsh_factor x (1 + 3800 ppm/K (T - 27 C)), the TopMetal2
*   temperature coefficient of the kit's process specification (Section
*   2.13), and its skin part with the square root of that factor, written
*   as a tc1 and tc2 pair (its series to second order), because ngspice makes
*   an element whose value reads the temperature a B source without noise. The skin
*   part is a parallel R-L section per metal, fitted at 3.1 and 5 GHz to a
*   strip whose current flows within one skin depth of both broad faces.
* - The inductance is the modified Wheeler expression for an octagonal spiral
*   plus the partial inductances of the lead pair. The skin sections hold it
*   at that value at 4 GHz.
* - Cs, between LA and LB, is the TopMetal1 to TopMetal2 overlap of the
*   crossings and the leads, three w x w overlaps per crossing.
* - Cox is the capacitance of the winding and the leads to the substrate,
*   area and fringe (Sakurai and Tamaru), over the ITF oxide stack. It is
*   split equally between LA and LB onto one substrate node, which reaches SUB
*   through Rsub || Csub, the spreading resistance and capacitance of a disc
*   of the winding's outer area on the substrate (RSBLK, process
*   specification Section 2.13).
*
* Cox carries a fringe term because an area-only oxide model gives about a
* third of what klayout-pex extracts from a spiral's metal.
*
* The instance of a schematic passes w, s, d and nr_r alone and gets the
* whole model. oxide=0 leaves the series branch and Cs alone, with no oxide
* capacitance and no substrate branch, for netlists extracted by python -m
* yucsize.extract. That step extracts each spiral's metal with klayout-pex
* on a copy of the layout without the IND marker, because the kit's LVS deck
* takes the metal under the marker as part of the device, and sign-off wants
* at least half of the capacitance that Magic finds, which counts the spiral
* as wiring. The body's capacitance to the substrate is split equally between
* LA and LB onto the spiral's own substrate node, with Rsub || Csub of this
* model written beside it as plain elements, so each spiral's capacitance is
* counted once. The model reads the global parameter topmetal_rsh_factor and
* the temperature of the run.
"""


def model_text():
    """The text of models/inductor2.spice."""
    space = Spice()
    w, s, d, n = Text("wu"), Text("su"), Text("du"), Text("nr_r")
    formulas(w, s, d, n, space)
    # Scale with tc1 and tc2 rather than temper, since ngspice turns an element whose value reads temper
    # into a B source, which makes no noise. The skin part's tc pair is the square root's series to second order.
    tc = kit.TOPMETAL2_TC1
    dc = f"tc1={tc:g}"
    skin = f"tc1={tc / 2:g} tc2={-tc * tc / 8:g}"
    params = "w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 oxide=1"
    body = [".param wu={w*1e6} su={s*1e6} du={d*1e6}", *space.lines,
            f"Rdc LA n1 r={{(rdc2+rdc1+rdc_via)*topmetal_rsh_factor}} {dc}",
            "Lmain n1 n2 {l_main}",
            f"Rskin2 n2 n3 r={{rskin2*sqrt(topmetal_rsh_factor)}} {skin}",
            f"Lskin2 n2 n3 {{lskin2*sqrt(topmetal_rsh_factor)}} {skin}",
            f"Rskin1 n3 LB r={{max(rskin1,1e-9)*sqrt(topmetal_rsh_factor)}} {skin}",
            f"Lskin1 n3 LB {{max(lskin1,1e-21)*sqrt(topmetal_rsh_factor)}} {skin}",
            "Cs LA LB {max(cs,1e-21)}"]
    lines = [f".subckt inductor2 LA LB SUB {params}", *body,
             "Coxa LA nsub {max(oxide*cox/2,1e-21)}",
             "Coxb LB nsub {max(oxide*cox/2,1e-21)}",
             "Rsub nsub SUB r={rsub}",
             "Csub nsub SUB {csub}",
             ".ends inductor2"]
    return HEADER + "\n" + "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize.inductor", description="Write the inductor2 model file.")
    parser.add_argument("--out", default="build/views/inductor2.spice")
    args = parser.parse_args(argv)
    try:
        text = model_text()
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    path = Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)
    print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
