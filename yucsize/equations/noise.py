"""Input device noise."""

import functools
import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.constants import Boltzmann
from scipy.optimize import minimize_scalar

from .network import finite_complex, finite_number, positive

REFERENCE_K = 290.0
FOUR_KT = 4 * Boltzmann * REFERENCE_K
CORRELATION = 0.4

GATE, SOURCE = 0, 1
GROUND = None


def bounded_correlation(name, value):
    """Refuse a correlation coefficient whose magnitude exceeds 1."""
    value = finite_complex(name, value)
    if abs(value) > 1:
        raise ValueError(f"{name} must have a magnitude of at most 1, got {value!r}")
    return value


def capacitances(cgs_f, ct_f):
    """Refuse a total capacitance Ct below the intrinsic Cgs."""
    cgs_f, ct_f = positive("cgs", cgs_f), positive("ct", ct_f)
    if ct_f < cgs_f:
        raise ValueError(f"ct ({ct_f!r} F) must not be below cgs ({cgs_f!r} F)")
    return cgs_f, ct_f


def drain_noise(gdo_s, gamma, four_kt=FOUR_KT):
    """Equation 5, the drain noise current density in A^2/Hz."""
    return four_kt * gamma * gdo_s


def gate_noise(gdo_s, delta, cgs_f, omega, four_kt=FOUR_KT):
    """Equation 6, the gate noise current density in A^2/Hz."""
    return four_kt * delta * omega**2 * cgs_f**2 / (5 * gdo_s)


def equation7(gm_s, alpha, gamma, delta, cgs_f, ct_f, rs_ohm, frequency_hz, correlation=CORRELATION):
    """Noise factor F (linear) of the inductively degenerated stage at its optimum source reactance."""
    gm_s = positive("gm", gm_s)
    alpha = positive("alpha", alpha)
    gamma = positive("gamma", gamma)
    delta = positive("delta", delta)
    cgs_f, ct_f = capacitances(cgs_f, ct_f)
    rs_ohm = positive("rs", rs_ohm)
    frequency_hz = positive("frequency", frequency_hz)
    correlation = finite_number("correlation", correlation)
    if not 0 <= correlation <= 1:
        raise ValueError(f"correlation is the magnitude |c| and must lie in 0 to 1, got {correlation!r}")

    omega = 2 * math.pi * frequency_hz
    p = cgs_f / ct_f
    chi = math.sqrt(delta / (5 * gamma))
    cross = 2 * correlation * p * alpha * chi
    bracket = 1 + cross + (p * alpha * chi) ** 2
    total = (p * alpha * chi) ** 2 * (1 - correlation**2) / bracket + (omega * ct_f * rs_ohm) ** 2 * bracket

    # The printed form 1 + P / (gm Rs alpha) has no gamma. It is low by exactly that factor on F - 1,
    # which its dimensions do not show because gamma has none.
    return 1 + gamma * total / (alpha * gm_s * rs_ohm)


@dataclass(frozen=True)
class Device:
    gm_s: float
    gdo_s: float
    gamma: float
    delta: float
    cgs_f: float
    ct_f: float
    ls_h: float
    correlation: complex = 1j * CORRELATION

    def __post_init__(self):
        positive("gm", self.gm_s)
        positive("gdo", self.gdo_s)
        positive("gamma", self.gamma)
        positive("delta", self.delta)
        capacitances(self.cgs_f, self.ct_f)
        positive("ls", self.ls_h)
        bounded_correlation("correlation", self.correlation)

    @property
    def alpha(self):
        return self.gm_s / self.gdo_s


def stamp(matrix, first, second, admittance):
    """Add a two-terminal admittance between two nodes (GROUND for the reference)."""
    for node, other in ((first, second), (second, first)):
        if node is not GROUND:
            matrix[node][node] += admittance
            if other is not GROUND:
                matrix[node][other] -= admittance


def stamp_source(vector, start, end, current):
    """Add a current that flows through its source from node start to node end."""
    if start is not GROUND:
        vector[start] -= current
    if end is not GROUND:
        vector[end] += current


def stamp_transconductance(matrix, start, end, plus, minus, gain):
    """Add a current gain (v(plus) - v(minus)) that flows from node start to node end."""
    for node, sign in ((start, 1), (end, -1)):
        if node is GROUND:
            continue
        if plus is not GROUND:
            matrix[node][plus] += sign * gain
        if minus is not GROUND:
            matrix[node][minus] -= sign * gain


def input_stage(gm_s, ct_f, ls_h, source_impedance, omega, unit):
    """Nodal matrix, sources and output row of the input stage.

    The sources are the source EMF, the gate noise current and the drain noise current, each of unit size.
    The output is the short-circuit drain current gm vgs + i_d, with the drain at AC ground.
    """
    matrix = [[0, 0], [0, 0]]
    stamp(matrix, GATE, GROUND, 1 / source_impedance)
    stamp(matrix, GATE, SOURCE, unit * omega * ct_f)
    stamp(matrix, SOURCE, GROUND, 1 / (unit * omega * ls_h))
    stamp_transconductance(matrix, GROUND, SOURCE, GATE, SOURCE, gm_s)

    # Inject the EMF in Norton form, i_g from source to gate across Ct and i_d from drain to source
    sources = [[0, 0], [0, 0], [0, 0]]
    stamp_source(sources[0], GROUND, GATE, 1 / source_impedance)
    stamp_source(sources[1], SOURCE, GATE, 1)
    stamp_source(sources[2], GROUND, SOURCE, 1)

    output = [gm_s, -gm_s]
    direct = [0, 0, 1]
    return matrix, sources, output, direct


def covariance(gdo_s, gamma, delta, cgs_f, correlation, omega, four_kt, algebra):
    """Covariance matrix of (i_g, i_d), with c = <i_g i_d*> / sqrt(<|i_g|^2> <|i_d|^2>).

    The algebra is numpy or sympy, whichever supplies sqrt and conjugate for the values given.
    """
    gate = gate_noise(gdo_s, delta, cgs_f, omega, four_kt)
    drain = drain_noise(gdo_s, gamma, four_kt)
    cross = correlation * algebra.sqrt(gate * drain)
    return [[gate, cross], [algebra.conjugate(cross), drain]]


def transfers(device, rs_ohm, reactance_ohm, omega):
    """Drain current per volt of source EMF and per ampere of each noise current."""
    matrix, sources, output, direct = input_stage(
        device.gm_s, device.ct_f, device.ls_h, complex(rs_ohm, reactance_ohm), omega, 1j)
    voltages = np.linalg.solve(np.array(matrix, complex), np.array(sources, complex).T)
    return np.array(output, complex) @ voltages + np.array(direct)


def device_factor(device, rs_ohm, reactance_ohm, frequency_hz):
    """Noise factor F (linear) of the small-signal input stage at a series source reactance X."""
    rs_ohm = positive("rs", rs_ohm)
    reactance_ohm = finite_number("reactance", reactance_ohm)
    omega = 2 * math.pi * positive("frequency", frequency_hz)

    # Sum the correlated device noise at the output
    emf, *noise = transfers(device, rs_ohm, reactance_ohm, omega)
    matrix = covariance(device.gdo_s, device.gamma, device.delta, device.cgs_f, device.correlation, omega, FOUR_KT, np)
    device_noise = np.real(np.array(noise) @ np.array(matrix) @ np.conj(noise))
    source_noise = abs(emf) ** 2 * FOUR_KT * rs_ohm
    return float(1 + device_noise / source_noise)


class Optimum(NamedTuple):
    factor: float
    reactance_ohm: float


def minimized(device, rs_ohm, frequency_hz):
    """Noise factor minimized over the series source reactance X, and the X that gives it."""
    rs_ohm = positive("rs", rs_ohm)
    omega = 2 * math.pi * positive("frequency", frequency_hz)
    scale = 1 / (omega * device.ct_f)
    search = minimize_scalar(lambda reactance: device_factor(device, rs_ohm, reactance, frequency_hz),
                             bracket=(-scale, scale), method="brent")
    if not (search.success and math.isfinite(search.fun) and math.isfinite(search.x)):
        raise ArithmeticError(f"the search for the optimum source reactance failed: {search.message}")
    return Optimum(float(search.fun), float(search.x))


class Split(NamedTuple):
    minimum_factor: float
    mismatch_per_ohm2: float
    optimum_ohm: float


@functools.cache
def mismatch_form():
    """Derive F - 1 = (Fmin - 1) + gn (X - Xopt)^2 from the input stage, lambdified.

    The device noise is referred to an input EMF, whose density is a quadratic in X, and divided by 4kT Rs.
    """
    # Import sympy here, because it takes seconds to load and every bench measurement imports this module
    import sympy

    gm, gdo, gamma, delta, cgs, ct, ls, rs, omega = sympy.symbols(
        "g_m g_do gamma delta C_gs C_t L_s R_s omega", positive=True)
    reactance, real, imaginary = sympy.symbols("X c_r c_i", real=True)

    # Refer each noise current to the source EMF
    matrix, sources, output, direct = input_stage(gm, ct, ls, rs + sympy.I * reactance, omega, sympy.I)
    solution = sympy.Matrix(matrix).LUsolve(sympy.Matrix(sources).T)
    response = [sympy.cancel(value) for value in (sympy.Matrix([output]) * solution + sympy.Matrix([direct]))]
    referred = sympy.Matrix([sympy.cancel(value / response[0]) for value in response[1:]])

    # Expand the referred density in X
    noise = sympy.Matrix(covariance(gdo, gamma, delta, cgs, real + sympy.I * imaginary, omega, 1, sympy))
    density = (referred.T * noise * referred.conjugate())[0]
    polynomial = sympy.Poly(sympy.expand(density / rs), reactance)
    if polynomial.degree() != 2:
        raise ArithmeticError(f"the referred noise is of degree {polynomial.degree()} in X, not 2")
    square, linear, constant = (sympy.factor(polynomial.coeff_monomial(reactance**power)) for power in (2, 1, 0))

    optimum = sympy.factor(-linear / (2 * square))
    minimum = sympy.factor(constant - linear**2 / (4 * square))
    symbols = (gm, gdo, gamma, delta, cgs, ct, ls, rs, omega, real, imaginary)
    return {
        "minimum": minimum,
        "mismatch": square,
        "optimum": optimum,
        "function": sympy.lambdify(symbols, (minimum, square, optimum), "math"),
    }


def split(device, rs_ohm, frequency_hz):
    """Fmin, gn (per ohm squared) and Xopt of the mismatch form at one device and source."""
    rs_ohm = positive("rs", rs_ohm)
    omega = 2 * math.pi * positive("frequency", frequency_hz)
    correlation = complex(device.correlation)
    minimum, mismatch, optimum = mismatch_form()["function"](
        device.gm_s, device.gdo_s, device.gamma, device.delta, device.cgs_f, device.ct_f, device.ls_h,
        rs_ohm, omega, correlation.real, correlation.imag)
    return Split(1 + minimum, mismatch, optimum)
