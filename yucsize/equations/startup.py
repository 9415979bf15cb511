"""Start-up of the bias path."""

import math
from dataclasses import dataclass, fields
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

from .half import Elements
from .match import Match
from .network import finite_number

BAND_DB = 1.0
MIN_SPAN_S = 240e-9
SPAN_S = 250e-9
STEPS = 20000

# Fixed-step RK4 stays stable to about 2.8 on the real axis; hold a margin below that
STABLE_PRODUCT = 2.0

# VB grid of the replica's curve
REPLICA_STEP_V = 1e-3

# Gain grid of tone_gain
GAIN_STEP_V = 2.5e-3


def positive_value(name, value):
    """Refuse a missing, non-finite or non-positive value."""
    if value is None:
        raise ValueError(f"{name} is missing")
    value = finite_number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


@dataclass(frozen=True)
class StartupPath:
    """The bias path from the mirror into VB and through Rg onto each gate, in SI units.

    current_a is the settled current into VB, gate_f the capacitance one gate charges
    through Rg, and lags_s the time constants of first-order lags that the VB current
    passes through (the DAC gate line and the PMOS mirror).
    """

    current_a: float
    cbyp_f: float
    rg_ohm: float
    gate_f: float
    halves: int = 2
    lags_s: tuple = ()

    def __post_init__(self):
        for field in fields(self):
            if field.name not in ("halves", "lags_s"):
                positive_value(field.name, getattr(self, field.name))
        if isinstance(self.halves, bool) or not isinstance(self.halves, (int, np.integer)) or self.halves < 1:
            raise ValueError(f"halves must be a whole number of at least 1, got {self.halves!r}")
        if self.lags_s is None or isinstance(self.lags_s, (str, bytes)) or not hasattr(self.lags_s, "__iter__"):
            raise ValueError(f"lags_s must be a sequence of time constants, got {self.lags_s!r}")
        object.__setattr__(self, "lags_s", tuple(positive_value(f"lags_s[{index}]", lag)
                                                 for index, lag in enumerate(self.lags_s)))


def gate_capacitance(elements, m1):
    """The capacitance one gate charges through Rg: Cc, Ct = Cgs + Cex, Cgd, the gate net and Cgb.

    m1 is M1's table point. Cc, Ct and Cgd are taken to nodes that Lp, Ls and the
    cascode hold still, so each counts once.
    """
    cgb = m1.cgg_f - m1.cgs_f - m1.cgd_f
    return elements.cc_f + m1.cgs_total_f + elements.cex_f + m1.cgd_total_f + elements.cgnet_f + cgb


def replica_capacitance(point):
    """Mb's capacitance on VB, its gate to the source and bulk (Cgs with overlap and Cgb).

    Cgd lies between the gate and the drain, both on VB, so it carries no charge.
    """
    return point.cgg_f - point.cgd_f + point.cgsol_f


def time_constants(path, mb_point):
    """The small-signal time constants of the path at its settled point, by name.

    Mb conducts as a diode, gm + gds. VB is Cbyp with Mb's capacitance, and the
    gates that follow VB through Rg are given apart as "VB gates".
    """
    conductance = mb_point.gm_s + mb_point.gds_s
    if not conductance > 0:
        raise ValueError(f"Mb conducts {conductance!r} S at VB {mb_point.vgs_v:g} V; it must be positive")
    constants = {
        "VB": (path.cbyp_f + replica_capacitance(mb_point)) / conductance,
        "VB gates": path.halves * path.gate_f / conductance,
    }
    for half in range(1, path.halves + 1):
        constants[f"gate {half}"] = path.rg_ohm * path.gate_f
    for index, lag in enumerate(path.lags_s, 1):
        constants[f"lag {index}"] = lag
    return constants


class Replica:
    """Mb's current, conductance and capacitance along VB, from the device table at VDS = VGS.

    The table is taken on a fine VB grid once and interpolated, so the integration
    and the settled point see the same curve.
    """

    def __init__(self, tables, length_um, fingers, step_v=REPLICA_STEP_V):
        self.tables = tables
        self.length_um = length_um
        self.fingers = fingers
        low, high = tables.axes[0][0], min(tables.axes[0][-1], tables.axes[1][-1])
        self.vb_v = np.linspace(low, high, round((high - low) / step_v) + 1)
        points = [tables.at(vb, vb, length_um, fingers) for vb in self.vb_v]
        self.current_a = np.array([point.id_a for point in points])
        self.conductance_s = np.array([point.gm_s + point.gds_s for point in points])
        self.capacitance_f = np.array([replica_capacitance(point) for point in points])
        if np.any(np.diff(self.current_a) <= 0):
            raise ValueError(f"Mb's current in {tables.path} does not rise with VB")

    def inside(self, vb_v):
        if not self.vb_v[0] <= vb_v <= self.vb_v[-1]:
            raise ValueError(f"VB {vb_v:g} V is outside Mb's curve ({self.vb_v[0]:g} to {self.vb_v[-1]:g} V)")

    def current(self, vb_v):
        self.inside(vb_v)
        return float(np.interp(vb_v, self.vb_v, self.current_a))

    def conductance(self, vb_v):
        self.inside(vb_v)
        return float(np.interp(vb_v, self.vb_v, self.conductance_s))

    def capacitance(self, vb_v):
        self.inside(vb_v)
        return float(np.interp(vb_v, self.vb_v, self.capacitance_f))

    def settled_v(self, current_a):
        """The VB at which Mb carries a current."""
        current_a = positive_value("replica current", current_a)
        if not self.current_a[0] < current_a < self.current_a[-1]:
            raise ValueError(f"replica current {current_a:g} A lies outside Mb's curve "
                             f"({self.current_a[0]:.4g} to {self.current_a[-1]:.4g} A)")
        return brentq(lambda vb: self.current(vb) - current_a, self.vb_v[0], self.vb_v[-1], xtol=1e-9)

    def point(self, vb_v):
        """Mb's table point at a VB."""
        return self.tables.at(vb_v, vb_v, self.length_um, self.fingers)


class Settling(NamedTuple):
    time_s: np.ndarray
    current_a: np.ndarray
    vb_v: np.ndarray
    vg_v: np.ndarray
    gain_time_s: np.ndarray
    gain: np.ndarray
    settled_vb_v: float
    settled_gain: float
    t_ready_s: float


def derivative(path, replica, state):
    """The rates of VB, the gate and each lag for a state of the same order."""
    vb, vg = state[0], state[1]
    lags = state[2:]
    current = lags[-1] if len(lags) else path.current_a
    gate_current = (vb - vg) / path.rg_ohm
    rates = [(current - replica.current(vb) - path.halves * gate_current)
             / (path.cbyp_f + replica.capacitance(vb)),
             gate_current / path.gate_f]
    source = path.current_a
    for lag, value in zip(path.lags_s, lags):
        rates.append((source - value) / lag)
        source = value
    return np.array(rates)


def fastest_rate(path, replica, vb_v):
    """A bound on the fastest rate of the linearized path at a VB, by Gershgorin's row sums."""
    vb_capacitance = path.cbyp_f + replica.capacitance(vb_v)
    coupling = path.halves / path.rg_ohm
    rows = [(replica.conductance(vb_v) + 2 * coupling) / vb_capacitance, 2 / (path.rg_ohm * path.gate_f)]
    rows += [2 / lag for lag in path.lags_s]
    return max(rows)


def settle(path, replica, gain_at, steps=STEPS, span_s=SPAN_S):
    """Integrate the start-up from VB = Vg = 0 at EN and find when the gain settles.

    replica is a Replica, or any object with its methods. gain_at(vg)
    gives |gain| at the tone for M1's gate at vg. The step count is fixed, and the
    gain is taken from the end of the run backwards until it first lies outside the
    1 dB band about its settled value, so it is never asked at a gate voltage that
    the answer does not depend on.
    """
    if not isinstance(path, StartupPath):
        raise ValueError(f"path must be a StartupPath, got {type(path).__name__}")
    span_s = positive_value("span", span_s)
    if span_s < MIN_SPAN_S:
        raise ValueError(f"span {span_s * 1e9:g} ns is under {MIN_SPAN_S * 1e9:g} ns, too short to judge the start-up")
    if isinstance(steps, bool) or not isinstance(steps, (int, np.integer)) or steps < 1:
        raise ValueError(f"steps must be a whole number of at least 1, got {steps!r}")

    # Check that the step resolves the fastest time constant
    settled_vb = replica.settled_v(path.current_a)
    step_s = span_s / steps
    rate = fastest_rate(path, replica, settled_vb)
    if step_s * rate > STABLE_PRODUCT:
        raise ValueError(f"{steps} steps over {span_s * 1e9:g} ns give {step_s * 1e12:.3g} ps, too long for a path "
                         f"whose fastest rate is {rate:.3g} /s; use at least {math.ceil(span_s * rate / STABLE_PRODUCT)}")

    # Integrate with fixed RK4 steps
    states = np.zeros((steps + 1, 2 + len(path.lags_s)))
    state = states[0].copy()
    half_step = step_s / 2
    for index in range(steps):
        first = derivative(path, replica, state)
        second = derivative(path, replica, state + half_step * first)
        third = derivative(path, replica, state + half_step * second)
        fourth = derivative(path, replica, state + step_s * third)
        state = state + step_s / 6 * (first + 2 * second + 2 * third + fourth)
        states[index + 1] = state
    time = np.linspace(0.0, span_s, steps + 1)
    current = states[:, -1] if path.lags_s else np.full(steps + 1, path.current_a)
    vb, vg = states[:, 0], states[:, 1]

    # Walk the gain back from the end to the last point outside the band
    settled_gain = finite_number("settled gain", gain_at(settled_vb))
    if settled_gain <= 0:
        raise ValueError(f"settled gain {settled_gain!r} must be positive")
    low, high = settled_gain * 10 ** (-BAND_DB / 20), settled_gain * 10 ** (BAND_DB / 20)
    gains = []
    index = steps
    while index >= 0:
        gain = finite_number(f"gain at {vg[index]:g} V", gain_at(float(vg[index])))
        gains.append(gain)
        if not low <= gain <= high:
            break
        index -= 1
    gains = np.array(gains[::-1])
    if index == steps:
        raise ValueError(f"the gain is {20 * math.log10(gains[-1] / settled_gain):+.2f} dB off its settled value "
                         f"at the end of the {span_s * 1e9:g} ns span, outside the {BAND_DB:g} dB band")

    # Interpolate the band crossing
    if index < 0:
        t_ready = 0.0
        gain_time = time
    else:
        gain_time = time[index:]
        edge = low if gains[0] < low else high
        fraction = (gains[0] - edge) / (gains[0] - gains[1])
        t_ready = float(time[index] + fraction * step_s)
    return Settling(time, current, vb, vg, gain_time, gains, settled_vb, settled_gain, t_ready)


def tone_gain(elements, tables, vds1_v, vds2_v, length_um, fingers, frequency_hz, step_v=GAIN_STEP_V):
    """|gain| at a tone against M1's gate voltage, from the closed forms on a VGS grid.

    M1 is taken from the table at (vg, vds1_v) and M2 at the same current and vds2_v.
    The grid runs over the VGS range in which the table holds both devices, and the
    returned callable interpolates it and refuses a gate voltage outside it.
    """
    if not isinstance(elements, Elements):
        raise ValueError(f"elements must be an Elements, got {type(elements).__name__}")
    frequency_hz = positive_value("frequency", frequency_hz)
    low, high = tables.axes[0][0], tables.axes[0][-1]
    grid = np.linspace(low, high, round((high - low) / step_v) + 1)

    # Take the longest run of grid points where both devices lie inside the table
    values = []
    for vg in grid:
        try:
            m1 = tables.at(vg, vds1_v, length_um, fingers)
            m2 = tables.at(tables.vgs_for(m1.id_a, vds2_v, length_um, fingers), vds2_v, length_um, fingers)
            values.append(abs(Match(elements, m1, m2).gain(frequency_hz)))
        except ValueError:
            values.append(None)
    runs, start = [], None
    for index, value in enumerate(values + [None]):
        if value is not None and start is None:
            start = index
        elif value is None and start is not None:
            runs.append((start, index))
            start = None
    if not runs:
        raise ValueError(f"the table {tables.path} holds M1 and M2 at no common current at VDS {vds1_v:g} V "
                         f"and {vds2_v:g} V")
    first, last = max(runs, key=lambda run: run[1] - run[0])
    if last - first < 2:
        raise ValueError(f"the table {tables.path} holds M1 and M2 together at only {last - first} VGS point")
    voltages, gains = grid[first:last], np.array(values[first:last])

    def gain_at(vg_v):
        vg_v = finite_number("gate voltage", vg_v)
        if not voltages[0] <= vg_v <= voltages[-1]:
            raise ValueError(f"gate voltage {vg_v:g} V is outside the gain grid ({voltages[0]:g} to {voltages[-1]:g} V)")
        return float(np.interp(vg_v, voltages, gains))

    gain_at.voltages = voltages
    gain_at.gains = gains
    return gain_at
