"""Passive sizing of one half."""

import math
from types import SimpleNamespace
from typing import NamedTuple

import numpy as np
from scipy.optimize import differential_evolution

from . import block, gmid, kit, spec
from .equations import half, match, startup

# Targets before extraction at every corner, and the specification's limits
TARGETS = {"s11_db": -12.5, "gain_db": 17.5, "nf_db": 3.8}
LIMITS = {"s11_db": ("s11_max_db", 1), "gain_db": ("gain_min_db", -1), "nf_db": ("nf_max_db", 1)}
RIPPLE_DB = 4.0

# Losses and estimates the sizing assumes
SPIRAL_Q = 15.0
MIM_Q = 50.0
Q_FREQUENCY_HZ = 4e9
CPAD_F = 60e-15
CGNET_F = 40e-15

# Start-up: the gate's time constant through Rg, the Cbyp values tried, and the share of the
# 100 ns target left to VB and the gates while the DAC gate line and the mirror are not sized
GATE_TAU_S = 7.5e-9
CBYP_VALUES_F = (2.2e-12, 3.3e-12, 4.7e-12, 6.8e-12, 10e-12)
STARTUP_TARGET_S = 100e-9
STARTUP_RESERVE_S = 25e-9

# Search ranges of the free elements, in SI units
RANGES = {
    "cex_f": (0.0, 400e-15),
    "lg_h": (1e-9, 8e-9),
    "cc_f": (0.3e-12, 3e-12),
    "lp_h": (0.5e-9, 6e-9),
    "cp_f": (0.1e-12, 3e-12),
    "ll_h": (0.5e-9, 6e-9),
    "rl_ohm": (100.0, 1000.0),
}
SEED = 7
GENERATIONS = 60
POPULATION = 10
NF_POINTS = 5
SEARCH_POINTS = 13
BAND_STEP = 0.01
BAND_CAP = 0.2
CORNERS = ("tt", "ss_hot", "ff_cold")


class Corner(NamedTuple):
    name: str
    corner: spec.Corner
    m1: object
    m2: object


def significant(value, digits=3):
    return float(f"{value:.{digits}g}")


def limits(path=spec.SPEC):
    data = spec.load_spec(path)["limits"]
    return {name: float(data[key]) for name, (key, _) in LIMITS.items()}


class Sizer:
    """Sizes Cex, Ls, Lg, Cc, Lp, Cp, LL and RL of one half from the closed forms at every corner.

    Ls follows from omega_T Ls = Rs at tt for each Ct, so the invariant holds by construction.
    """

    def __init__(self, data, folder=None, corners=CORNERS):
        self.data = data
        self.cbyp_f = CBYP_VALUES_F[0]
        self.folder = folder
        self.corners = []
        for name in corners:
            corner = spec.corner(name)
            current, drain = block.bias(data, name)
            options = {} if folder is None else {"folder": folder}
            m1, m2, _ = block.devices(data, corner, current, drain, **options)
            self.corners.append(Corner(name, corner, m1, m2))
        self.tt = next(item for item in self.corners if item.name == "tt")
        self.nf_corner = next(item for item in self.corners if item.name == "ss_hot")
        self.spec = spec.load_spec()
        self.edges = half.band()
        self.nf_grid = np.linspace(*self.edges, NF_POINTS)
        self.search_grid = np.linspace(*self.edges, SEARCH_POINTS)
        self.band_grid = half.band_grid(self.edges)

    def values(self, free):
        """The flat network mapping from the free elements, with Ls from the tt omega_T."""
        values = dict(free)
        ct = self.tt.m1.cgs_total_f + values["cex_f"]
        values["ls_h"] = block.source_ohm(self.spec) * ct / self.tt.m1.gm_s
        gate = startup.gate_capacitance(SimpleNamespace(cc_f=values["cc_f"], cex_f=values["cex_f"], cgnet_f=CGNET_F),
                                        self.tt.m1)
        values.update(rg_ohm=GATE_TAU_S / gate, cbyp_f=self.cbyp_f, cpad_f=CPAD_F, cgnet_f=CGNET_F,
                      spiral_q=SPIRAL_Q, mim_q=MIM_Q, q_frequency_hz=Q_FREQUENCY_HZ)
        return values

    def figures(self, values, nf_points=None, grid=None):
        """Worst S11, least and greatest gain over the corners, and the worst NF at ss_hot."""
        elements = block.elements(values, self.spec)
        grid = self.band_grid if grid is None else grid
        s11, least, greatest = {}, {}, {}
        for item in self.corners:
            figures = match.Match(match.at_corner(elements, item.corner), item.m1, item.m2).figures(grid)
            s11[item.name] = figures.worst_s11[0]
            least[item.name] = figures.least_gain[0]
            greatest[item.name] = figures.greatest_gain[0]
        nf = self.nf(elements, nf_points)
        return {"s11": s11, "least_gain": least, "greatest_gain": greatest, "nf_ss_hot": nf}

    def nf(self, elements, points=None):
        item = self.nf_corner
        circuit = half.HalfCircuit(match.at_corner(elements, item.corner), item.m1, item.m2, edges=self.edges)
        grid = self.nf_grid if points is None else points
        return max(10 * math.log10(circuit.noise_factor(frequency).factor) for frequency in grid)

    def cost(self, vector):
        free = dict(zip(RANGES, vector))
        figures = self.figures(self.values(free), grid=self.search_grid)
        s11 = max(figures["s11"].values())
        least = min(figures["least_gain"].values())
        ripple = max(figures["greatest_gain"].values()) - least
        # Hold S11 and gain first, then flatness, then the least NF
        missed = max(0.0, s11 - TARGETS["s11_db"]) + max(0.0, TARGETS["gain_db"] - least)
        return 100 * missed + 10 * max(0.0, ripple - RIPPLE_DB) + figures["nf_ss_hot"]

    def size(self):
        """Search the ranges with a fixed seed and count, then round to three significant figures."""
        bounds = list(RANGES.values())
        result = differential_evolution(self.cost, bounds, seed=SEED, maxiter=GENERATIONS, popsize=POPULATION,
                                        tol=0, polish=False, workers=1, updating="immediate", init="sobol")
        free = {name: significant(value) for name, value in zip(RANGES, result.x)}
        values = self.values(free)
        values["ls_h"] = significant(values["ls_h"])
        values["rg_ohm"] = significant(values["rg_ohm"])
        return values

    def metrics(self, values):
        """The figures that the targets hold, each as a margin in dB (positive when met)."""
        figures = self.figures(values)
        return {
            "s11_db": -max(figures["s11"].values()),
            "gain_db": min(figures["least_gain"].values()),
            "nf_db": -figures["nf_ss_hot"],
        }

    def bands(self, values):
        """A tolerance band for each sized element from the sensitivities of the figures.

        Each figure's margin to its target (to the specification's limit where the
        target is missed) over its slope per unit of ln(value) gives how far the value
        may move in each direction, capped at BAND_CAP. Ls and Cex are also held to the
        omega_T Ls = Rs tolerance.
        """
        spec_limits = limits()
        base = self.metrics(values)
        margins = {}
        for name, value in base.items():
            target = -TARGETS[name] if name != "gain_db" else TARGETS[name]
            limit = -spec_limits[name] if name != "gain_db" else spec_limits[name]
            margins[name] = value - target if value >= target else value - limit
        bands = {}
        for key in list(RANGES) + ["ls_h", "rg_ohm"]:
            value = values[key]
            if value == 0:
                bands[key] = [0.0, significant(RANGES[key][1] * BAND_CAP)]
                continue
            up, down = BAND_CAP, BAND_CAP
            for direction in (1, -1):
                moved = dict(values, **{key: value * math.exp(direction * BAND_STEP)})
                metrics = self.metrics(moved)
                for name, margin in margins.items():
                    slope = (metrics[name] - base[name]) / BAND_STEP
                    if slope < 0:
                        room = max(margin, 0.0) / -slope
                        if direction > 0:
                            up = min(up, room)
                        else:
                            down = min(down, room)
            if key in ("ls_h", "cex_f"):
                error = omega_t_error(self.tt, values)
                room = match.OMEGA_T_TOLERANCE
                ct = self.tt.m1.cgs_total_f + values["cex_f"]
                share = 1.0 if key == "ls_h" else values["cex_f"] / ct
                up = min(up, (room - error) / share if key == "ls_h" else (room + error) / share)
                down = min(down, (room + error) / share if key == "ls_h" else (room - error) / share)
            bands[key] = [significant(value * math.exp(-max(down, 0.0))), significant(value * math.exp(max(up, 0.0)))]
        return bands


class Startup:
    """The start-up of the sized block at each corner, from the settle model and the tables."""

    def __init__(self, sizer, values):
        self.sizer = sizer
        self.values = values
        self.elements = block.elements(values, sizer.spec)
        self.tone_hz = float(sizer.spec["band"]["f_tone_hz"])
        self.parts = {}

    def corner(self, item):
        """The replica, the gain at the tone against the gate voltage and the corner's elements, once each."""
        if item.name not in self.parts:
            data = self.sizer.data
            m1 = data["devices"]["M1"]
            _, drain = block.bias(data, item.name)
            tables = block.tables_of(m1["model"], item.name, str(self.sizer.folder or gmid.BUILD))
            elements = match.at_corner(self.elements, item.corner)
            gain_at = startup.tone_gain(elements, tables, drain, item.corner.vdd_v - drain, m1["l_um"], m1["fingers"],
                                        self.tone_hz)
            replica = startup.Replica(tables, m1["l_um"], data["bias"]["half"]["replica_fingers"])
            self.parts[item.name] = (replica, gain_at, elements)
        return self.parts[item.name]

    def path(self, item, cbyp_f):
        data = self.sizer.data
        replica, _, elements = self.corner(item)
        current, _ = block.bias(data, item.name)
        fingers = data["devices"]["M1"]["fingers"]
        replica_current = current * data["bias"]["half"]["replica_fingers"] / fingers
        return startup.StartupPath(current_a=replica_current, cbyp_f=cbyp_f * kit.mim_factor(item.corner.cap),
                                   rg_ohm=elements.rg_ohm, gate_f=startup.gate_capacitance(elements, item.m1))

    def ready_s(self, item, cbyp_f):
        replica, gain_at, _ = self.corner(item)
        return startup.settle(self.path(item, cbyp_f), replica, gain_at).t_ready_s

    def time_constants(self, item, cbyp_f):
        replica, _, _ = self.corner(item)
        path = self.path(item, cbyp_f)
        return startup.time_constants(path, replica.point(replica.settled_v(path.current_a)))


def size_cbyp(sizer, values):
    """The largest Cbyp tried whose start-up at ss_hot fits the share of the target left to VB and the gates."""
    model = Startup(sizer, values)
    budget = STARTUP_TARGET_S - STARTUP_RESERVE_S
    chosen = CBYP_VALUES_F[0]
    for cbyp in CBYP_VALUES_F:
        ready = model.ready_s(sizer.nf_corner, cbyp)
        print(f"  Cbyp {cbyp * 1e12:.3g} pF: start-up {ready * 1e9:.1f} ns at ss_hot", flush=True)
        if ready <= budget:
            chosen = cbyp
    if model.ready_s(sizer.nf_corner, chosen) > budget:
        print(f"  no Cbyp tried starts within {budget * 1e9:.0f} ns at ss_hot, so the least is kept", flush=True)
    return chosen, model


def cbyp_band(model, item, cbyp_f, budget_s=STARTUP_TARGET_S - STARTUP_RESERVE_S):
    """Cbyp's band: down to BAND_CAP, since Sdd11 does not see it, and up as far as the start-up budget allows."""
    ready = model.ready_s(item, cbyp_f)
    slope = (model.ready_s(item, cbyp_f * math.exp(BAND_STEP)) - ready) / BAND_STEP
    up = BAND_CAP if slope <= 0 else min(BAND_CAP, max(budget_s - ready, 0.0) / slope)
    return [significant(cbyp_f * math.exp(-BAND_CAP)), significant(cbyp_f * math.exp(up))]


def omega_t_error(item, values):
    return match.omega_t_ls_error(block.elements(values), item.m1)


def section(values, bands, figures, ready, constants):
    """The record's network section: elements, estimates, losses, bands and the predicted figures."""
    groups = {group: {key: values[key] for key in keys} for group, keys in block.NETWORK.items()}
    groups["bands"] = bands
    groups["predicted"] = {
        "s11_worst_db": {name: round(value, 2) for name, value in figures["s11"].items()},
        "gain_least_db": {name: round(value, 2) for name, value in figures["least_gain"].items()},
        "gain_greatest_db": {name: round(value, 2) for name, value in figures["greatest_gain"].items()},
        "nf_ss_hot_db": round(figures["nf_ss_hot"], 2),
        "startup_ns": {name: round(value * 1e9, 1) for name, value in ready.items()},
        "time_constants_ss_hot_ns": {name: round(value * 1e9, 2) for name, value in constants.items()},
    }
    return groups
