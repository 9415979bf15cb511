"""DC branch current limits."""

import math
from dataclasses import dataclass, field

from ..errors import InputError

# Limits at 105 C, from the SG13G2 process specification, Section 2.15
# (Maximum Current Densities). A line up to the narrow width carries a fixed
# current, a wider one the density times its width. Each entry is the least
# legal width, the narrow width and its current in mA, and the density in mA/um.
WIRES = {
    "Metal1": (0.16, 0.36, 0.36, 1.0),
    "Metal2": (0.20, 0.30, 0.6, 2.0),
    "Metal3": (0.20, 0.30, 0.6, 2.0),
    "Metal4": (0.20, 0.30, 0.6, 2.0),
    "Metal5": (0.20, 0.30, 0.6, 2.0),
    "TopMetal1": (1.64, 0.0, 0.0, 15.0),
    "TopMetal2": (2.00, 0.0, 0.0, 16.0),
}

# Current per cut in mA, same section
CUTS = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# Share of its limit that the generator draws a branch for
DRAWN_SHARE = 0.8
WIDTH_STEP_UM = 0.05


@dataclass(frozen=True)
class Branch:
    """One wire or cut array that carries DC current.

    A wire has width_um, a cut array has cuts. places lists where the
    branch is drawn, for reading it back: a wire gives probe points (x, y)
    in nm with axis 'x' or 'y', the direction its width is measured in,
    and a cut array gives boxes (left, bottom, right, top) in nm, each of
    which holds the array once.
    """

    name: str
    layer: str
    current_ma: object
    width_um: float = None
    cuts: int = None
    axis: str = ""
    places: tuple = field(default=(), compare=False)


@dataclass(frozen=True)
class Result:
    branch: Branch
    limit_ma: float

    @property
    def use(self):
        return self.branch.current_ma / self.limit_ma

    @property
    def drawn(self):
        if self.branch.cuts is not None:
            return f"{self.branch.cuts} cut{'s' if self.branch.cuts != 1 else ''}"
        return f"{self.branch.width_um:g} um"


def wire_limit_ma(layer, width_um):
    """Largest DC current of a wire of one width."""
    if layer not in WIRES:
        raise ValueError(f"no current limit for wires on {layer!r}")
    least, narrow, narrow_ma, density = WIRES[layer]
    if not width_um >= least - 1e-9:
        raise ValueError(f"{layer} width {width_um!r} um is below the kit's {least:g} um")
    if width_um <= narrow + 1e-9:
        return narrow_ma
    return density * width_um


def cut_limit_ma(layer, cuts):
    """Largest DC current of an array of cuts."""
    if layer not in CUTS:
        raise ValueError(f"no current limit for cuts on {layer!r}")
    if isinstance(cuts, bool) or not isinstance(cuts, int) or cuts < 1:
        raise ValueError(f"{layer} cut count {cuts!r} must be a whole number of at least 1")
    return CUTS[layer] * cuts


def width_for(layer, current_ma, least_um):
    """Width to draw a wire at, so that it carries current_ma at no more than DRAWN_SHARE of its limit."""
    _, narrow, narrow_ma, density = WIRES[layer]
    need = current_ma / DRAWN_SHARE
    if need <= narrow_ma:
        return least_um
    width = math.ceil(round(need / density / WIDTH_STEP_UM, 6)) * WIDTH_STEP_UM
    return max(least_um, round(width, 3))


def cuts_for(layer, current_ma):
    """Cut count for an array that carries current_ma at no more than DRAWN_SHARE of its limit."""
    return max(1, math.ceil(round(current_ma / DRAWN_SHARE / CUTS[layer], 6)))


def current(branch):
    """The branch's current in mA, refusing a missing or garbled value."""
    value = branch.current_ma
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise InputError(branch.name, f"current {value!r} mA is not a positive number")
    return float(value)


def check(branches):
    """Hold every branch against its limit.

    Returns the results with the worst first. Raises InputError for a
    missing or garbled current or size, and ValueError naming every branch
    over its limit.
    """
    if not branches:
        raise InputError("branches", "no DC branch is listed")
    results = []
    for branch in branches:
        current(branch)
        try:
            if (branch.width_um is None) == (branch.cuts is None):
                raise ValueError("must give a width or a cut count, not both or neither")
            if branch.cuts is not None:
                limit = cut_limit_ma(branch.layer, branch.cuts)
            else:
                limit = wire_limit_ma(branch.layer, branch.width_um)
        except ValueError as error:
            raise InputError(branch.name, str(error)) from None
        results.append(Result(branch, limit))
    results.sort(key=lambda result: -result.use)
    over = [result for result in results if result.use > 1]
    if over:
        names = ", ".join(f"{result.branch.name} ({result.branch.current_ma:.3g} mA on {result.drawn} of "
                          f"{result.branch.layer}, limit {result.limit_ma:.3g} mA)" for result in over)
        raise ValueError(f"over the kit's current limit: {names}")
    return results


def table(results):
    """Lines of a printed branch table, worst first."""
    lines = [f"{'branch':<34} {'layer':<7} {'drawn':>9} {'mA':>7} {'limit':>7} {'use':>5}"]
    for result in results:
        branch = result.branch
        lines.append(f"{branch.name:<34} {branch.layer:<7} {result.drawn:>9} {branch.current_ma:>7.3f} "
                     f"{result.limit_ma:>7.3f} {result.use:>5.0%}")
    return lines
