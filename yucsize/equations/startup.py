"""Start-up of the bias path."""

import math
from dataclasses import dataclass, fields
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

from .. import gmid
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

# Coarse VB grid that finds the settled point before the fine grid solves it
COARSE_STEP_V = 10e-3

# How far below VB y is sought, for a VB that overshoots its settled value
Y_BELOW_VB_V = 0.5

# Bisection steps of the loop's quasi-static nodes, which leave a bracket of 1.2 V at about 1 nV
BISECTIONS = 30

# Quantities of the loop's devices
LOOP_QUANTITIES = ("id_a", "vdsat_v", "cgs_f", "cgd_f", "cgg_f", "cgsol_f", "cgdol_f", "cjd_f", "cjs_f")

# Gain grid of tone_gain
GAIN_STEP_V = 2.5e-3

# Levels at which VB and the gates are timed
RISE_FRACTIONS = (0.5, 0.9)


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


def time_constants(path, bias):
    """The small-signal time constants of the path at its settled point, by name.

    bias is Mb's table point, which conducts as a diode (gm + gds), or a Replica or
    Loop, whose slope and capacitance are taken at the VB that carries the path's
    current. VB is Cbyp with the bias circuit's capacitance, and the gates that
    follow VB through Rg are given apart as "VB gates".
    """
    if hasattr(bias, "settled_v"):
        vb = bias.settled_v(path.current_a)
        conductance, capacitance = bias.conductance(vb), bias.capacitance(vb)
    else:
        vb, conductance, capacitance = bias.vgs_v, bias.gm_s + bias.gds_s, replica_capacitance(bias)
    if not conductance > 0:
        raise ValueError(f"the bias conducts {conductance!r} S at VB {vb:g} V; it must be positive")
    constants = {
        "VB": (path.cbyp_f + capacitance) / conductance,
        "VB gates": path.halves * path.gate_f / conductance,
    }
    for half in range(1, path.halves + 1):
        constants[f"gate {half}"] = path.rg_ohm * path.gate_f
    for index, lag in enumerate(path.lags_s, 1):
        constants[f"lag {index}"] = lag
    return constants


class Curve:
    """What VB's charging path carries, conducts and holds along VB, interpolated on a fixed grid.

    A subclass sets vb_v, current_a, conductance_s, capacitance_f and the name of its curve.
    """

    name = "the curve"

    def inside(self, vb_v):
        if not self.vb_v[0] <= vb_v <= self.vb_v[-1]:
            raise ValueError(f"VB {vb_v:g} V is outside {self.name} ({self.vb_v[0]:g} to {self.vb_v[-1]:g} V)")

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
        """The VB at which the path carries a current."""
        current_a = positive_value("replica current", current_a)
        if not self.current_a[0] < current_a < self.current_a[-1]:
            raise ValueError(f"replica current {current_a:g} A lies outside {self.name} "
                             f"({self.current_a[0]:.4g} to {self.current_a[-1]:.4g} A)")
        return brentq(lambda vb: self.current(vb) - current_a, self.vb_v[0], self.vb_v[-1], xtol=1e-9)


class Replica(Curve):
    """Mb's current, conductance and capacitance along VB, from the device table at VDS = VGS.

    The table is taken on a fine VB grid once and interpolated, so the integration
    and the settled point see the same curve.
    """

    name = "Mb's curve"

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

    def point(self, vb_v):
        """Mb's table point at a VB."""
        return self.tables.at(vb_v, vb_v, self.length_um, self.fingers)


class LoopState(NamedTuple):
    vb_v: float
    y_v: float
    xb_v: float
    current_a: float
    mb: object
    mbc: object
    mbk: object


class Loop(Curve):
    """VB as the output of the replica loop, along VB, from the device tables.

    Mb (drain xb, gate VB) sits under Mbc (drain y, gate VCAS, source xb). The source
    feeds y, Rlvl and the clamp Mbk lead from y to VB, and the sink drains VB. y and xb
    hold tens of fF against the pF on VB, so both are taken as settled at every VB:
    xb where Mb and Mbc carry the same current, and y where the source's current
    equals the stack's plus that of Rlvl and Mbk. VB then receives the source less
    the sink and the stack, so the stack's current takes the part of the diode's
    current in the path, whose current_a is the source less the sink. The curve is
    solved on a fine VB grid once and interpolated.
    """

    name = "the loop's curve"

    def __init__(self, tables, circuit, vcas_v, rlvl_ohm, step_v=REPLICA_STEP_V, window_v=None):
        self.tables = tables
        self.circuit = circuit
        self.vcas_v = positive_value("VCAS", vcas_v)
        self.rlvl_ohm = positive_value("Rlvl", rlvl_ohm)
        self.source_a = positive_value("source current", circuit.source_a)
        self.sink_a = positive_value("sink current", circuit.sink_a)
        if not self.sink_a < self.source_a:
            raise ValueError(f"the sink's {self.sink_a:g} A must be less than the source's {self.source_a:g} A")
        slices = []
        for name in ("mb", "mbc", "mbk"):
            device = getattr(circuit, name)
            if not math.isclose(device.w_um / device.fingers, tables.finger_w_um, rel_tol=1e-6):
                raise ValueError(f"{name} has fingers of {device.w_um / device.fingers:g} um; the table {tables.path} "
                                 f"holds {tables.finger_w_um:g} um")
            slices.append(gmid.Slice(tables, device.l_um, device.fingers, LOOP_QUANTITIES))
        self.mb, self.mbc, self.mbk = slices

        # Solve the curve from VB = 0 while the loop holds y and xb on the tables
        low, high = tables.axes[0][0], min(tables.axes[0][-1], tables.axes[4][-1])
        grid = np.linspace(low, high, round((high - low) / step_v) + 1)
        if window_v is not None:
            grid = grid[(grid >= window_v[0] - step_v / 2) & (grid <= window_v[1] + step_v / 2)]
        y, xb, current, valid = self.solve(grid)
        stop = len(grid) if valid.all() else int(np.argmin(valid))
        if stop < 3:
            raise ValueError(f"the loop holds y and xb inside the table {tables.path} at no VB")
        self.vb_v, self.y_v, self.xb_v, self.current_a = grid[:stop], y[:stop], xb[:stop], current[:stop]
        if np.any(np.diff(self.current_a) <= 0):
            raise ValueError(f"the stack's current in {tables.path} does not rise with VB")
        self.conductance_s = np.gradient(self.current_a, self.vb_v)
        self.capacitance_f = self.node_capacitance(self.vb_v, self.y_v, self.xb_v)

    def stack(self, y_v, vb_v):
        """xb, the current of Mb under Mbc and whether xb was bracketed, for arrays of y and VB, by bisection on xb."""
        def excess(xb):
            return self.mb("id_a", vb_v, xb, 0.0) - self.mbc("id_a", self.vcas_v - xb, y_v - xb, xb)

        low = np.full(np.shape(y_v), max(0.0, self.vcas_v - self.mbc.axes[0][-1]))
        high = np.minimum(y_v, self.mbc.axes[2][-1])
        bracketed = (low <= high) & (excess(low) <= 0) & (excess(high) >= 0)
        for _ in range(BISECTIONS):
            xb = (low + high) / 2
            above = excess(xb) > 0
            low, high = np.where(above, low, xb), np.where(above, xb, high)
        xb = (low + high) / 2
        return xb, self.mb("id_a", vb_v, xb, 0.0), bracketed

    def clamp(self, y_v, vb_v):
        """Mbk's current from y to VB; with y below VB its source is y and its gate-source voltage 0."""
        forward = self.mbk("id_a", y_v - vb_v, y_v - vb_v, vb_v)
        reverse = self.mbk("id_a", 0.0, vb_v - y_v, y_v)
        return np.where(y_v >= vb_v, forward, -reverse)

    def clamp_inside(self, y_v, vb_v):
        return np.where(y_v >= vb_v, self.mbk.inside(y_v - vb_v, y_v - vb_v, vb_v), self.mbk.inside(0.0, vb_v - y_v, y_v))

    def excess(self, y_v, vb_v):
        """What leaves y beyond the source's current: the stack, Rlvl and Mbk."""
        _, current, _ = self.stack(y_v, vb_v)
        return current + (y_v - vb_v) / self.rlvl_ohm + self.clamp(y_v, vb_v) - self.source_a

    def solve(self, vb_v):
        """y, xb, the stack's current and whether the solution lies on the tables, for an array of VB."""
        vb_v = np.asarray(vb_v, dtype=float)
        low, high = np.maximum(vb_v - Y_BELOW_VB_V, 0.0), vb_v + self.mbk.axes[1][-1]
        bracketed = (self.excess(low, vb_v) <= 0) & (self.excess(high, vb_v) >= 0)
        for _ in range(BISECTIONS):
            y = (low + high) / 2
            above = self.excess(y, vb_v) > 0
            low, high = np.where(above, low, y), np.where(above, y, high)
        y = (low + high) / 2
        xb, current, stacked = self.stack(y, vb_v)

        # Check that both roots were bracketed and every device lies on its table
        valid = (bracketed & stacked & self.mb.inside(vb_v, xb, 0.0) & self.mbc.inside(self.vcas_v - xb, y - xb, xb)
                 & self.clamp_inside(y, vb_v))
        return y, xb, current, valid

    def node_capacitance(self, vb_v, y_v, xb_v):
        """What VB charges beside Cbyp: Mb's gate, Mbk's source junction, and y's capacitance as y follows VB."""
        gate = sum(self.mb(name, vb_v, xb_v, 0.0) for name in ("cgg_f", "cgsol_f", "cgdol_f"))
        shift = y_v - vb_v
        source = self.mbk("cjs_f", shift, shift, vb_v)
        cascode = (self.vcas_v - xb_v, y_v - xb_v, xb_v)
        node = (self.mbc("cjd_f", *cascode) + self.mbc("cgd_f", *cascode) + self.mbc("cgdol_f", *cascode)
                + self.mbk("cjd_f", shift, shift, vb_v) + self.mbk("cgg_f", shift, shift, vb_v)
                - self.mbk("cgs_f", shift, shift, vb_v) - self.mbk("cgd_f", shift, shift, vb_v))
        return gate + source + node * np.gradient(y_v, vb_v)

    def state(self, vb_v):
        """The loop at a VB, with each device's table point."""
        self.inside(vb_v)
        y = float(np.interp(vb_v, self.vb_v, self.y_v))
        xb = float(np.interp(vb_v, self.vb_v, self.xb_v))
        circuit = self.circuit
        mb = self.tables.at(vb_v, xb, circuit.mb.l_um, circuit.mb.fingers)
        mbc = self.tables.at(self.vcas_v - xb, y - xb, circuit.mbc.l_um, circuit.mbc.fingers, xb)
        mbk = self.tables.at(y - vb_v, y - vb_v, circuit.mbk.l_um, circuit.mbk.fingers, vb_v)
        return LoopState(float(vb_v), y, xb, self.current(vb_v), mb, mbc, mbk)

    def settled(self):
        """The loop's state where the stack carries the source less the sink."""
        return self.state(self.settled_v(self.source_a - self.sink_a))


def loop_settled(tables, circuit, vcas_v, rlvl_ohm, coarse_v=COARSE_STEP_V, step_v=REPLICA_STEP_V):
    """The loop's settled state, found on a coarse curve and solved again on the fine grid about it.

    The fine window lies on the grid of a whole curve, so it gives the settled state
    that a Loop over the whole VB range gives.
    """
    guess = Loop(tables, circuit, vcas_v, rlvl_ohm, coarse_v).settled_v(circuit.source_a - circuit.sink_a)
    window = (guess - 2 * coarse_v, guess + 2 * coarse_v)
    return Loop(tables, circuit, vcas_v, rlvl_ohm, step_v, window).settled()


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


class Waveforms(NamedTuple):
    time_s: np.ndarray
    current_a: np.ndarray
    vb_v: np.ndarray
    vg_v: np.ndarray
    settled_vb_v: float
    step_s: float


def integrate(path, replica, steps=STEPS, span_s=SPAN_S):
    """Integrate VB, the gate and each lag from zero at EN over a span, in a fixed number of RK4 steps.

    replica is a Replica, a Loop, or any object with their methods.
    """
    if not isinstance(path, StartupPath):
        raise ValueError(f"path must be a StartupPath, got {type(path).__name__}")
    span_s = positive_value("span", span_s)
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
    return Waveforms(time, current, states[:, 0], states[:, 1], settled_vb, step_s)


def settle(path, replica, gain_at, steps=STEPS, span_s=SPAN_S):
    """Integrate the start-up from VB = Vg = 0 at EN and find when the gain settles.

    replica is a Replica, a Loop, or any object with their methods. gain_at(vg)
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
    time, current, vb, vg, settled_vb, step_s = integrate(path, replica, steps, span_s)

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


def tone_gain(elements, tables, vds1_v, vds2_v, length_um, fingers, frequency_hz, m2_length_um=None, m2_fingers=None,
              step_v=GAIN_STEP_V):
    """|gain| at a tone against M1's gate voltage, from the closed forms on a VGS grid.

    M1 is taken from the table at (vg, vds1_v) and M2, at its own length and finger
    count (M1's when not given), at the same current, vds2_v and VSB = vds1_v, since
    its source is M1's drain. The grid runs over the VGS range in which the table
    holds both devices, and the returned callable interpolates it and refuses a gate
    voltage outside it.
    """
    if not isinstance(elements, Elements):
        raise ValueError(f"elements must be an Elements, got {type(elements).__name__}")
    frequency_hz = positive_value("frequency", frequency_hz)
    m2_length_um = length_um if m2_length_um is None else m2_length_um
    m2_fingers = fingers if m2_fingers is None else m2_fingers
    low, high = tables.axes[0][0], tables.axes[0][-1]
    grid = np.linspace(low, high, round((high - low) / step_v) + 1)

    # Take the longest run of grid points where both devices lie inside the table
    values = []
    for vg in grid:
        try:
            m1 = tables.at(vg, vds1_v, length_um, fingers)
            vgs2 = tables.vgs_for(m1.id_a, vds2_v, m2_length_um, m2_fingers, vds1_v)
            m2 = tables.at(vgs2, vds2_v, m2_length_um, m2_fingers, vds1_v)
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


def rise_times(time_s, values, settled, fractions=RISE_FRACTIONS):
    """The first time a rising waveform reaches each fraction of its settled value, by linear interpolation.

    A waveform that starts at or above a level, or never reaches it, is refused, so
    a time is never made up from the run's ends.
    """
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s.ndim != 1 or time_s.shape != values.shape or len(time_s) < 2:
        raise ValueError(f"a waveform needs matching time and value arrays of at least 2 points, got "
                         f"{time_s.shape} and {values.shape}")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(values))):
        raise ValueError("the waveform holds a value that is not a number")
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("the waveform's time does not rise from point to point")
    settled = positive_value("settled value", settled)
    times = {}
    for fraction in fractions:
        fraction = positive_value("fraction", fraction)
        level = fraction * settled
        if values[0] >= level:
            raise ValueError(f"the waveform starts at {values[0]:g}, already at {fraction:.0%} of {settled:g}")
        reached = np.flatnonzero(values >= level)
        if not len(reached):
            raise ValueError(f"the waveform never reaches {fraction:.0%} of {settled:g} (it ends at {values[-1]:g})")
        after = int(reached[0])
        share = (level - values[after - 1]) / (values[after] - values[after - 1])
        times[fraction] = float(time_s[after - 1] + share * (time_s[after] - time_s[after - 1]))
    return times
