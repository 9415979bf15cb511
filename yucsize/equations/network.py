"""Small-signal noise network."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.constants import Boltzmann

GROUND = "0"
CONDITION_LIMIT = 1e12


def finite_number(name, value):
    """Refuse a value that is not a finite real number."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def positive(name, value):
    """Refuse a value that is not a finite positive number."""
    if isinstance(value, bool) or not (isinstance(value, (int, float, np.floating, np.integer))
                                       and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return float(value)


def finite_complex(name, value):
    """Refuse a value that is not a finite complex number."""
    if isinstance(value, bool) or not isinstance(value, (int, float, complex, np.number)) or not np.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return complex(value)


@dataclass(frozen=True)
class Source:
    name: str
    start: str
    end: str
    density_a2_hz: float | None


class Network:
    """A linear nodal network at one frequency with signal and correlated noise current sources.

    Every source current flows through its source from node start to node end,
    so it leaves start and enters end. A shorted node is held at AC ground and
    its current is the current that flows from the node into the short.
    """

    def __init__(self, frequency_hz):
        self.frequency_hz = finite_number("frequency", frequency_hz)
        if self.frequency_hz <= 0:
            raise ValueError(f"frequency must be positive, got {frequency_hz!r}")
        self.omega = 2 * math.pi * self.frequency_hz
        self.nodes = {}
        self.shorts = []
        self.admittances = []
        self.gains = []
        self.sources = {}
        self.correlations = {}

    def node(self, name):
        """The row of a node, or None for ground."""
        if not isinstance(name, str) or not name:
            raise ValueError(f"a node is named by a non-empty string, got {name!r}")
        if name == GROUND:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    # Elements
    def admittance(self, first, second, value):
        value = finite_complex(f"admittance between {first} and {second}", value)
        self.admittances.append((self.node(first), self.node(second), value))

    def impedance(self, first, second, value, noise=None, temperature_k=None):
        """A two-terminal branch; with a noise name it adds the branch's thermal noise, 4kT Re(Y)."""
        value = finite_complex(f"impedance between {first} and {second}", value)
        if value == 0:
            raise ValueError(f"impedance between {first} and {second} is zero; join the nodes instead")
        admittance = 1 / value
        self.admittance(first, second, admittance)
        if noise is not None:
            temperature_k = finite_number(f"temperature of {noise}", temperature_k)
            if temperature_k <= 0:
                raise ValueError(f"temperature of {noise} must be positive, got {temperature_k!r}")
            self.noise(noise, first, second, 4 * Boltzmann * temperature_k * admittance.real)

    def resistor(self, first, second, ohm, noise=None, temperature_k=None):
        self.impedance(first, second, ohm, noise, temperature_k)

    def inductor(self, first, second, henry, series_ohm=0.0, noise=None, temperature_k=None):
        self.impedance(first, second, series_ohm + 1j * self.omega * henry, noise, temperature_k)

    def capacitor(self, first, second, farad, series_ohm=0.0, noise=None, temperature_k=None):
        """A capacitor, lossless unless given a series resistance."""
        farad = finite_number(f"capacitance between {first} and {second}", farad)
        if series_ohm == 0:
            self.admittance(first, second, 1j * self.omega * farad)
        else:
            self.impedance(first, second, series_ohm + 1 / (1j * self.omega * farad), noise, temperature_k)

    def transconductance(self, start, end, plus, minus, gain_s):
        """A current gain_s (v(plus) - v(minus)) that flows from node start to node end."""
        gain_s = finite_complex(f"transconductance from {start} to {end}", gain_s)
        self.gains.append((self.node(start), self.node(end), self.node(plus), self.node(minus), gain_s))

    def short(self, name):
        """Hold a node at AC ground and keep the current that flows into the short."""
        row = self.node(name)
        if row is None or name in self.shorts:
            raise ValueError(f"node {name} is ground or shorted already")
        self.shorts.append(name)

    # Sources
    def signal(self, name, start, end):
        self.add_source(Source(name, start, end, None))

    def noise(self, name, start, end, density_a2_hz):
        density_a2_hz = finite_number(f"noise density of {name}", density_a2_hz)
        if density_a2_hz < 0:
            raise ValueError(f"noise density of {name} must not be negative, got {density_a2_hz!r}")
        self.add_source(Source(name, start, end, density_a2_hz))

    def add_source(self, source):
        if source.name in self.sources:
            raise ValueError(f"source {source.name} is given twice")
        self.node(source.start)
        self.node(source.end)
        self.sources[source.name] = source

    def correlate(self, first, second, coefficient, name=None):
        """Set c = <i_first i_second*> / sqrt(<|i_first|^2> <|i_second|^2>) for two noise sources."""
        for source in (first, second):
            if source not in self.sources or self.sources[source].density_a2_hz is None:
                raise ValueError(f"{source} is not a noise source of this network")
        if first == second:
            raise ValueError(f"{first} cannot be correlated with itself")
        coefficient = finite_complex(f"correlation of {first} and {second}", coefficient)
        if abs(coefficient) > 1 + 1e-12:
            raise ValueError(f"correlation of {first} and {second} has magnitude {abs(coefficient):g}, above 1")
        self.correlations[first, second] = (coefficient, name or f"{first} x {second}")

    # Solution
    def solve(self):
        """Solve the nodal matrix for a unit current of every source."""
        size = len(self.nodes) + len(self.shorts)
        if not self.sources:
            raise ValueError("the network holds no source")
        matrix = np.zeros((size, size), complex)

        # Stamp the admittances and gains
        for first, second, value in self.admittances:
            for node, other in ((first, second), (second, first)):
                if node is not None:
                    matrix[node, node] += value
                    if other is not None:
                        matrix[node, other] -= value
        for start, end, plus, minus, gain in self.gains:
            for node, sign in ((start, 1), (end, -1)):
                if node is None:
                    continue
                if plus is not None:
                    matrix[node, plus] += sign * gain
                if minus is not None:
                    matrix[node, minus] -= sign * gain

        # Add a branch current for every short
        for position, name in enumerate(self.shorts, len(self.nodes)):
            row = self.nodes[name]
            matrix[row, position] += 1
            matrix[position, row] = 1

        # Unit currents, one column each
        names = list(self.sources)
        excitation = np.zeros((size, len(names)), complex)
        for column, name in enumerate(names):
            start, end = self.node(self.sources[name].start), self.node(self.sources[name].end)
            if start is not None:
                excitation[start, column] -= 1
            if end is not None:
                excitation[end, column] += 1
        # Refuse a floating node, which rounding can leave just short of exactly singular
        condition = np.linalg.cond(matrix)
        if not condition < CONDITION_LIMIT:
            raise ValueError(f"the nodal matrix is singular (condition {condition:.3g}), so a node floats")
        response = np.linalg.solve(matrix, excitation)
        return Solution(self, names, response)

    def covariance(self, names):
        """The covariance matrix <i_j i_k*> of the named noise sources."""
        density = np.array([self.sources[name].density_a2_hz for name in names])
        matrix = np.diag(density).astype(complex)
        position = {name: index for index, name in enumerate(names)}
        for (first, second), (coefficient, _) in self.correlations.items():
            j, k = position[first], position[second]
            cross = coefficient * math.sqrt(density[j] * density[k])
            matrix[j, k] = cross
            matrix[k, j] = np.conj(cross)
        return matrix


class Solution:
    """The response of a network to a unit current of each of its sources."""

    def __init__(self, network, names, response):
        self.network = network
        self.names = names
        self.response = response

    def voltage(self, name):
        """The voltage of a node per ampere of each source."""
        row = self.network.node(name)
        if row is None or name in self.network.shorts:
            raise ValueError(f"node {name} is held at AC ground")
        return dict(zip(self.names, self.response[row]))

    def current(self, name):
        """The current from a shorted node into its short per ampere of each source."""
        if name not in self.network.shorts:
            raise ValueError(f"node {name} is not shorted")
        row = len(self.network.nodes) + self.network.shorts.index(name)
        return dict(zip(self.names, self.response[row]))

    def noise(self, transfer, exclude=()):
        """The output noise density of the noise sources and the share of each source and correlation.

        A correlation's share is its cross term, which can be negative, so the shares add up to the total.
        """
        names = [name for name in self.names if self.network.sources[name].density_a2_hz is not None
                 and name not in exclude]
        gains = np.array([transfer[name] for name in names])
        covariance = self.network.covariance(names)
        shares = {name: float(abs(gains[index]) ** 2 * covariance[index, index].real)
                  for index, name in enumerate(names)}
        position = {name: index for index, name in enumerate(names)}
        for (first, second), (_, label) in self.network.correlations.items():
            if first in position and second in position:
                j, k = position[first], position[second]
                shares[label] = float(2 * (gains[j] * covariance[j, k] * np.conj(gains[k])).real)
        total = float(np.real(gains @ covariance @ np.conj(gains)))
        return total, shares
