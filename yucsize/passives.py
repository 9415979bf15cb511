"""Joint sizing of one half."""

import functools
import math
from dataclasses import replace
from types import SimpleNamespace
from typing import NamedTuple

import numpy as np
from scipy.optimize import differential_evolution

from . import block, gmid, inductor, spec
from .equations import half, match, startup

# Targets before extraction at every corner, and the specification's limits
TARGETS = {"s11_db": -12.5, "gain_db": 17.5, "nf_db": 3.8}
LIMITS = {"s11_db": ("s11_max_db", 1), "gain_db": ("gain_min_db", -1), "nf_db": ("nf_max_db", 1)}
RIPPLE_DB = 4.0
SUPPLY_TARGET_MA = 5.4

# Margin the search holds S11 and gain to beyond their targets, for the coarser search grid, the rounding
# to three figures and the bias that the operating-point runs set afterwards
SEARCH_MARGIN_DB = 0.3

# MIM loss the sizing assumes
MIM_Q = 50.0
Q_FREQUENCY_HZ = 4e9

# Device choices: M1 in whole common-centroid units of two fingers each, lengths on the table's grid
UNITS = 4
M1_FINGERS = tuple(range(48, 129, 2 * UNITS))
M2_FINGERS = tuple(range(32, 129, 8))
LENGTHS_UM = (0.13, 0.18)
CURRENT_MARGIN = 0.01

# Spirals: the library of solved geometries the search scales from
SPIRAL_OUTER_MAX_UM = 300.0
SPIRAL_GRID_H = tuple(float(value) for value in np.geomspace(0.3e-9, 9e-9, 25))

# Start-up: the gate's time constant through Rg, the Cbyp values tried, and the share of the
# 100 ns target left to VB and the gates while the DAC gate line and the mirror are not sized
GATE_TAU_S = 7.5e-9
CBYP_VALUES_F = (1e-12, 1.5e-12, 2.2e-12, 3.3e-12, 4.7e-12, 6.8e-12)
STARTUP_TARGET_S = 100e-9
STARTUP_RESERVE_S = 25e-9

# Search ranges of the free passives, in SI units
RANGES = {
    "cex_f": (0.0, 400e-15),
    "lg_h": (0.5e-9, 8e-9),
    "cc_f": (0.3e-12, 3e-12),
    "lp_h": (0.5e-9, 6e-9),
    "cp_f": (0.1e-12, 3e-12),
    "ll_h": (0.5e-9, 8e-9),
    "rl_ohm": (100.0, 1500.0),
}
DEVICE_CHOICES = {"m1_fingers": M1_FINGERS, "m1_l_um": LENGTHS_UM, "m2_fingers": M2_FINGERS, "m2_l_um": LENGTHS_UM}
SEED = 7
GENERATIONS = 60
POPULATION = 10
NF_POINTS = 5
SEARCH_POINTS = 13
BAND_STEP = 0.01
BAND_CAP = 0.2
CORNERS = ("tt", "ss_hot", "ff_cold")
SPIRAL_KEYS = {"lp": "lp_h", "lg": "lg_h", "ls": "ls_h", "ll": "ll_h"}


class Corner(NamedTuple):
    name: str
    corner: spec.Corner
    m1: object
    m2: object
    drain_v: float


class Choice(NamedTuple):
    m1_fingers: int
    m1_l_um: float
    m2_fingers: int
    m2_l_um: float


def significant(value, digits=3):
    return float(f"{value:.{digits}g}")


def limits(path=spec.SPEC):
    data = spec.load_spec(path)["limits"]
    return {name: float(data[key]) for name, (key, _) in LIMITS.items()}


def half_current_a(data=None):
    """The per-half current the sizing aims for: what the supply target leaves after the bias allotment."""
    data = spec.load_spec() if data is None else data
    allotment = float(data["current"]["bias_max_ma"])
    return (SUPPLY_TARGET_MA - allotment) / 2 * (1 - CURRENT_MARGIN) * 1e-3


def within(value, band):
    """Whether a value lies in a band, its two edges given in either order."""
    if len(band) != 2:
        raise ValueError(f"a band has two edges, got {band!r}")
    for edge in band:
        if isinstance(edge, bool) or not isinstance(edge, (int, float)) or not math.isfinite(edge):
            raise ValueError(f"band edge {edge!r} is not a number")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"value {value!r} is not a number")
    return min(band) <= value <= max(band)


def budget(currents_ma, allotment_ma, target_ma=SUPPLY_TARGET_MA):
    """The supply current of the block at each corner and the corners past the target.

    currents_ma maps corners to one half's current. Both halves draw it, and the
    bias path takes its whole allotment.
    """
    if not currents_ma:
        raise ValueError("no corner currents to add up")
    totals = {}
    for name, value in currents_ma.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"half current at {name} must be a positive number, got {value!r}")
        totals[name] = 2 * value + allotment_ma
    return totals, [name for name, total in totals.items() if total > target_ma]


# Devices

def cascode_bias(first, second, corner, current_a):
    """M1 and M2 (table slices) at a current, M2's source at M1's drain and its gate at VDD, M2 at its own VSB."""
    drain = corner.vdd_v / 2
    for _ in range(40):
        moved = corner.vdd_v - second.vgs_for(current_a, corner.vdd_v - drain, drain)
        settled = abs(moved - drain) < 1e-7
        drain = moved
        if settled:
            break
    else:
        raise ArithmeticError(f"M1's drain voltage does not settle at {corner.name}")
    vds2 = corner.vdd_v - drain
    m2 = second.at(second.vgs_for(current_a, vds2, drain), vds2, drain)
    m1 = first.at(first.vgs_for(current_a, drain), drain)
    return m1, m2, drain


# Spirals

def scaled(spiral, henry):
    """A spiral model scaled in its series branch to another inductance, at the same Q and capacitance."""
    ratio = henry / spiral.l_h
    return replace(spiral, l_h=henry, l_main_h=spiral.l_main_h * ratio, r_dc_ohm=spiral.r_dc_ohm * ratio,
                   ladders=tuple((rx * ratio, lx * ratio) for rx, lx in spiral.ladders))


class Library:
    """Solved inductor2 geometries on a grid of inductance, scaled between grid points during the search."""

    def __init__(self, corner, grid=SPIRAL_GRID_H, outer_max_um=SPIRAL_OUTER_MAX_UM):
        self.corner = corner
        self.outer_max_um = outer_max_um
        self.grid = np.array(grid)
        self.models = []
        self.evaluated = 0
        for henry in grid:
            best, evaluated = inductor.solve(henry, outer_max_um, corner)
            self.evaluated += evaluated
            self.models.append(inductor.model(best.geometry))

    def model(self, henry):
        if not self.grid[0] <= henry <= self.grid[-1]:
            raise ValueError(f"{henry * 1e9:.3g} nH lies outside the spiral library ({self.grid[0] * 1e9:.3g} to "
                             f"{self.grid[-1] * 1e9:.3g} nH)")
        index = int(np.argmin(np.abs(np.log(self.grid / henry))))
        return scaled(self.models[index], henry)


def exact_spirals(values, corner, outer_max_um=SPIRAL_OUTER_MAX_UM):
    """Each spiral's solved geometry and model for its element value."""
    spirals, evaluated = {}, 0
    for name, key in SPIRAL_KEYS.items():
        best, count = inductor.solve(values[key], outer_max_um, corner)
        evaluated += count
        spirals[name] = inductor.model(best.geometry)
    return spirals, evaluated


class Sizer:
    """Sizes M1, M2 and every passive of one half together over the corners.

    Ls follows from omega_T Ls = Rs at tt for each Ct, so the invariant holds by construction.
    """

    def __init__(self, folder=gmid.BUILD, corners=CORNERS, estimates=None):
        self.folder = str(folder)
        self.spec = spec.load_spec()
        self.corner_settings = [spec.corner(name) for name in corners]
        self.names = list(corners)
        self.tables = {name: block.tables_of(gmid.DEVICE, name, self.folder) for name in corners}
        self.current_a = half_current_a(self.spec)
        self.estimates = dict(estimates or {})
        self.rs_ohm = block.source_ohm(self.spec)
        self.edges = half.band()
        self.nf_grid = np.linspace(*self.edges, NF_POINTS)
        self.search_grid = np.linspace(*self.edges, SEARCH_POINTS)
        self.band_grid = half.band_grid(self.edges)
        self.nf_setting = spec.corner("ss_hot")
        self.library = None
        self.evaluations = 0

    # Devices at every corner
    @functools.cache
    def corners(self, choice, current_a=None):
        current_a = self.current_a if current_a is None else current_a
        found = []
        for setting in self.corner_settings:
            first = self.slice(setting.name, choice.m1_l_um, choice.m1_fingers)
            second = self.slice(setting.name, choice.m2_l_um, choice.m2_fingers)
            m1, m2, drain = cascode_bias(first, second, setting, current_a)
            found.append(Corner(setting.name, setting, m1, m2, drain))
        return tuple(found)

    @functools.cache
    def slice(self, corner_name, length_um, fingers):
        return gmid.Slice(self.tables[corner_name], length_um, fingers)

    def tt(self, corners):
        return next(item for item in corners if item.name == "tt")

    def ss_hot(self, corners):
        return next(item for item in corners if item.name == "ss_hot")

    # Values
    def values(self, free, corners):
        """The flat network mapping from the free elements, with Ls from the tt omega_T and Rg from the gate's tau."""
        values = dict(free)
        tt = self.tt(corners)
        ct = tt.m1.cgs_total_f + values["cex_f"]
        values["ls_h"] = self.rs_ohm * ct / tt.m1.gm_s
        gate = startup.gate_capacitance(SimpleNamespace(cc_f=values["cc_f"], cex_f=values["cex_f"],
                                                        cgnet_f=self.estimates["cgnet_f"]), tt.m1)
        values["rg_ohm"] = GATE_TAU_S / gate
        values.update(self.estimates, mim_q=MIM_Q, q_frequency_hz=Q_FREQUENCY_HZ)
        return values

    def spirals(self, values):
        return {name: self.library.model(values[key]) for name, key in SPIRAL_KEYS.items()}

    def elements(self, values, spirals):
        return block.elements(values, self.spec, spirals)

    # Figures
    def figures(self, values, corners, spirals=None, grid=None, nf_points=None):
        """Worst S11, least and greatest gain at every corner, and the worst NF at ss_hot with its shares."""
        self.evaluations += 1
        spirals = self.spirals(values) if spirals is None else spirals
        elements = self.elements(values, spirals)
        grid = self.band_grid if grid is None else grid
        s11, least, greatest = {}, {}, {}
        for item in corners:
            figures = match.Match(match.at_corner(elements, item.corner), item.m1, item.m2).figures(grid)
            s11[item.name] = figures.worst_s11[0]
            least[item.name] = figures.least_gain[0]
            greatest[item.name] = figures.greatest_gain[0]
        item = self.ss_hot(corners)
        circuit = half.HalfCircuit(match.at_corner(elements, item.corner), item.m1, item.m2, edges=self.edges)
        points = self.nf_grid if nf_points is None else nf_points
        results = [circuit.noise_factor(frequency) for frequency in points]
        index = half.worst(points, [result.factor for result in results])
        return {"s11": s11, "least_gain": least, "greatest_gain": greatest,
                "nf_ss_hot": 10 * math.log10(results[index].factor), "nf_shares": results[index].shares,
                "nf_frequency_hz": float(points[index])}

    def choice(self, vector):
        picks = [options[int(round(position))] for options, position in zip(DEVICE_CHOICES.values(), vector)]
        return Choice(*picks)

    def cost(self, vector):
        count = len(DEVICE_CHOICES)
        choice = self.choice(vector[:count])
        try:
            corners = self.corners(choice)
        except (ValueError, ArithmeticError):
            return 1e6
        free = dict(zip(RANGES, vector[count:]))
        try:
            figures = self.figures(self.values(free, corners), corners, grid=self.search_grid)
        except (ValueError, ArithmeticError):
            return 1e6
        s11 = max(figures["s11"].values())
        least = min(figures["least_gain"].values())
        ripple = max(figures["greatest_gain"].values()) - least

        # Hold S11 and gain first, then flatness, then the least NF
        missed = (max(0.0, s11 - TARGETS["s11_db"] + SEARCH_MARGIN_DB)
                  + max(0.0, TARGETS["gain_db"] + SEARCH_MARGIN_DB - least))
        return 100 * missed + 10 * max(0.0, ripple - RIPPLE_DB) + figures["nf_ss_hot"]

    def search(self):
        """Search devices and passives together with a fixed seed and count; round to three figures."""
        print(f"solving the spiral library at {len(SPIRAL_GRID_H)} inductances", flush=True)
        self.library = Library(self.nf_setting)
        bounds = [(0, len(options) - 1) for options in DEVICE_CHOICES.values()] + list(RANGES.values())
        integrality = [True] * len(DEVICE_CHOICES) + [False] * len(RANGES)
        print(f"searching {len(bounds)} variables: {GENERATIONS} generations of {POPULATION * len(bounds)}", flush=True)
        result = differential_evolution(self.cost, bounds, seed=SEED, maxiter=GENERATIONS, popsize=POPULATION,
                                        tol=0, polish=False, workers=1, updating="immediate", init="sobol",
                                        integrality=integrality)
        choice = self.choice(result.x[:len(DEVICE_CHOICES)])
        free = {name: significant(value) for name, value in zip(RANGES, result.x[len(DEVICE_CHOICES):])}
        print(f"  best cost {result.fun:.4f} after {result.nfev} evaluations: {choice}", flush=True)
        return choice, free

    def rounded(self, free, corners):
        values = self.values(free, corners)
        values["ls_h"] = significant(values["ls_h"])
        values["rg_ohm"] = significant(values["rg_ohm"])
        return values

    # Bands
    def metrics(self, values, corners, spirals):
        figures = self.figures(values, corners, spirals)
        return {
            "s11_db": -max(figures["s11"].values()),
            "gain_db": min(figures["least_gain"].values()),
            "nf_db": -figures["nf_ss_hot"],
        }

    def bands(self, values, corners, spirals):
        """A tolerance band for each sized element from the sensitivities of the figures.

        Each figure's margin to its target (to the specification's limit where the
        target is missed) over its slope per unit of ln(value) gives how far the value
        may move in each direction, capped at BAND_CAP. A spiral moves with its model
        scaled. Ls and Cex are also held to the omega_T Ls = Rs tolerance.
        """
        spec_limits = limits()
        base = self.metrics(values, corners, spirals)
        margins = {}
        for name, value in base.items():
            target = -TARGETS[name] if name != "gain_db" else TARGETS[name]
            limit = -spec_limits[name] if name != "gain_db" else spec_limits[name]
            margins[name] = value - target if value >= target else value - limit
        tt = self.tt(corners)
        bands = {}
        for key in list(RANGES) + ["ls_h", "rg_ohm"]:
            value = values[key]
            if value == 0:
                bands[key] = [0.0, significant(RANGES[key][1] * BAND_CAP)]
                continue
            up, down = BAND_CAP, BAND_CAP
            for direction in (1, -1):
                moved_value = value * math.exp(direction * BAND_STEP)
                moved = dict(values, **{key: moved_value})
                moved_spirals = dict(spirals)
                for name, spiral_key in SPIRAL_KEYS.items():
                    if spiral_key == key:
                        moved_spirals[name] = scaled(spirals[name], spirals[name].l_h * moved_value / value)
                metrics = self.metrics(moved, corners, moved_spirals)
                for name, margin in margins.items():
                    slope = (metrics[name] - base[name]) / BAND_STEP
                    if slope < 0:
                        room = max(margin, 0.0) / -slope
                        if direction > 0:
                            up = min(up, room)
                        else:
                            down = min(down, room)
            if key in ("ls_h", "cex_f"):
                error = match.omega_t_ls_error(self.elements(values, spirals), tt.m1)
                room = match.OMEGA_T_TOLERANCE
                ct = tt.m1.cgs_total_f + values["cex_f"]
                share = 1.0 if key == "ls_h" else values["cex_f"] / ct
                up = min(up, (room - error) / share if key == "ls_h" else (room + error) / share)
                down = min(down, (room + error) / share if key == "ls_h" else (room - error) / share)
            bands[key] = [significant(value * math.exp(-max(down, 0.0))), significant(value * math.exp(max(up, 0.0)))]
        return bands


# Start-up and Cbyp

def size_cbyp(model, corner_name="ss_hot", values_f=CBYP_VALUES_F, target_s=STARTUP_TARGET_S - STARTUP_RESERVE_S):
    """The largest Cbyp tried whose start-up at ss_hot fits the share of the target left to VB and the gates.

    model.ready_s(corner_name, cbyp_f) gives the start-up time.
    """
    chosen = None
    for cbyp in values_f:
        ready = model.ready_s(corner_name, cbyp)
        print(f"  Cbyp {cbyp * 1e12:.3g} pF: start-up {ready * 1e9:.1f} ns at {corner_name}", flush=True)
        if ready <= target_s:
            chosen = cbyp
    if chosen is None:
        chosen = values_f[0]
        print(f"  no Cbyp tried starts within {target_s * 1e9:.0f} ns at {corner_name}, so the least is kept", flush=True)
    return chosen


def cbyp_band(model, corner_name, cbyp_f, budget_s=STARTUP_TARGET_S - STARTUP_RESERVE_S):
    """Cbyp's band: down to BAND_CAP, since Sdd11 does not see it, and up as far as the start-up budget allows."""
    ready = model.ready_s(corner_name, cbyp_f)
    slope = (model.ready_s(corner_name, cbyp_f * math.exp(BAND_STEP)) - ready) / BAND_STEP
    up = BAND_CAP if slope <= 0 else min(BAND_CAP, max(budget_s - ready, 0.0) / slope)
    return [significant(cbyp_f * math.exp(-BAND_CAP)), significant(cbyp_f * math.exp(up))]
