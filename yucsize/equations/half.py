"""Half-circuit noise model."""

import math
from collections.abc import Mapping
from dataclasses import MISSING, dataclass, fields
from types import MappingProxyType
from typing import NamedTuple

import numpy as np
from scipy.constants import Boltzmann

from .. import spec
from ..errors import InputError
from .device import Device
from .network import GROUND, Network, finite_number
from .noise import REFERENCE_K

BAND_POINTS = 39
EDGE_TOLERANCE = 1e-9

# Parts that can be taken out of the model
LOSSES = frozenset({"spiral loss", "mim loss", "rl noise", "gds"})
PARTS = LOSSES | {"rg", "cgd", "cgb", "junctions", "pad", "gate net", "output net", "shunt", "cc", "cascode noise",
                  "spiral capacitance"}

# Elements that may be zero, the rest must be positive
MAY_BE_ZERO = frozenset({"cpad_f", "cgnet_f", "cout_f", "cex_f", "cmix_f"})

# Spirals by element, with the names of their noise shares
SPIRALS = {"lp": "Lp", "lg": "Lg", "ls": "Ls", "ll": "LL"}
SPIRAL_ATTRIBUTES = ("series", "admittance", "cs_f", "cox_f", "csub_f", "rsub_ohm", "l_h")

# A spiral model must carry its element's inductance within this
SPIRAL_L_TOLERANCE = 0.01


class Spiral(NamedTuple):
    """A spiral folded to a pi: the series impedance between its ends and the admittance from each end to VSS."""

    series_ohm: complex
    shunt_s: complex


@dataclass(frozen=True)
class Elements:
    """Element values of one half in SI units.

    Every MIM (Cp, Cc, Cex) has the series resistance of mim_q at q_frequency_hz,
    fixed over frequency. A spiral is its whole model from spirals (lp, lg, ls and
    ll, each with series, admittance, cs_f, cox_f, csub_f, rsub_ohm and l_h like
    inductor.Model) with its resistance scaled by spiral_factor. Without spirals
    each is a plain L with the series resistance of spiral_q at q_frequency_hz.
    spiral_q is unused when spirals are given.
    """

    rs_ohm: float
    lp_h: float
    cp_f: float
    cpad_f: float
    cc_f: float
    lg_h: float
    cgnet_f: float
    rg_ohm: float
    cex_f: float
    ls_h: float
    ll_h: float
    rl_ohm: float
    cmix_f: float
    mim_q: float
    q_frequency_hz: float
    spiral_q: float | None = None
    cout_f: float = 0.0
    spirals: Mapping | None = None
    spiral_factor: float = 1.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "spirals" or (field.name == "spiral_q" and value is None):
                continue
            if value is None:
                raise ValueError(f"element value {field.name} is missing")
            finite_number(f"element value {field.name}", value)
            if field.name in MAY_BE_ZERO and value < 0:
                raise ValueError(f"element value {field.name} must be zero or positive, got {value!r}")
            if field.name not in MAY_BE_ZERO and value <= 0:
                raise ValueError(f"element value {field.name} must be positive, got {value!r}")
        if self.spirals is not None:
            object.__setattr__(self, "spirals", MappingProxyType(self.checked_spirals()))

    def checked_spirals(self):
        """The spiral models as a dict, refusing a missing, unknown or incomplete one."""
        if not isinstance(self.spirals, Mapping):
            raise ValueError(f"spirals must map {', '.join(SPIRALS)} to spiral models, got {type(self.spirals).__name__}")
        if set(self.spirals) != set(SPIRALS):
            raise ValueError(f"spirals must give exactly {', '.join(SPIRALS)}, got {', '.join(map(str, self.spirals))}")
        for name, model in self.spirals.items():
            missing = [attribute for attribute in SPIRAL_ATTRIBUTES if not hasattr(model, attribute)]
            if missing:
                raise ValueError(f"spiral model {name} has no {', '.join(missing)}")
            for attribute in ("cs_f", "cox_f", "csub_f", "rsub_ohm", "l_h"):
                value = finite_number(f"spiral model {name} {attribute}", getattr(model, attribute))
                if value < 0 or (value == 0 and attribute in ("rsub_ohm", "l_h")):
                    raise ValueError(f"spiral model {name} {attribute} must be "
                                     f"{'positive' if attribute in ('rsub_ohm', 'l_h') else 'zero or positive'}, "
                                     f"got {value!r}")
            element = getattr(self, f"{name}_h")
            if not abs(model.l_h / element - 1) <= SPIRAL_L_TOLERANCE:
                raise ValueError(f"spiral model {name} gives {model.l_h * 1e9:.4g} nH against the element's "
                                 f"{element * 1e9:.4g} nH, more than {SPIRAL_L_TOLERANCE:.0%} apart")
        return dict(self.spirals)

    @classmethod
    def from_mapping(cls, mapping):
        """Elements from a mapping of field names to numbers, refusing a missing or unknown name."""
        names = {field.name for field in fields(cls)}
        optional = {field.name for field in fields(cls) if field.default is not MISSING}
        missing = sorted(names - optional - set(mapping))
        unknown = sorted(set(mapping) - names)
        if missing:
            raise ValueError(f"element value {', '.join(missing)} is missing")
        if unknown:
            raise ValueError(f"unknown element {', '.join(unknown)}")
        return cls(**{name: mapping[name] for name in names if name in mapping})

    def spiral_ohm(self, henry):
        if self.spiral_q is None:
            raise ValueError("the spirals have no loss: the elements give neither spiral models nor spiral_q")
        return 2 * math.pi * self.q_frequency_hz * henry / self.spiral_q

    def mim_ohm(self, farad):
        return 1 / (2 * math.pi * self.q_frequency_hz * farad * self.mim_q)

    def mim_resistances(self, without=()):
        """The MIMs' series resistances, zero with the MIM loss taken out."""
        if "mim loss" in without:
            return {"cp": 0.0, "cc": 0.0, "cex": 0.0}
        return {"cp": self.mim_ohm(self.cp_f), "cc": self.mim_ohm(self.cc_f),
                "cex": self.mim_ohm(self.cex_f) if self.cex_f > 0 else 0.0}

    def series_resistances(self):
        """The series resistance of every spiral and MIM at q_frequency_hz, by element."""
        spirals = {name: float(np.real(self.spiral(name, self.q_frequency_hz).series_ohm)) for name in SPIRALS}
        return {**spirals, **self.mim_resistances()}

    def spiral_series(self, name, frequency_hz, without=()):
        """A spiral's series impedance alone, with its resistance taken out for the spiral loss."""
        omega = 2 * np.pi * np.asarray(frequency_hz, dtype=float)
        if self.spirals is None:
            henry = getattr(self, f"{name}_h")
            ohm = 0.0 if "spiral loss" in without else self.spiral_ohm(henry)
            return ohm + 1j * omega * henry
        series = np.asarray(self.spirals[name].series(frequency_hz, self.spiral_factor), dtype=complex)
        return 1j * series.imag if "spiral loss" in without else series

    def spiral(self, name, frequency_hz, without=()):
        """A spiral folded to its pi at one frequency or an array of them.

        With nothing taken out this is the model's own folded two-port. The spiral
        loss takes out the series resistance and Rsub, the spiral capacitance takes
        out Cs, Cox and the substrate.
        """
        if name not in SPIRALS:
            raise ValueError(f"unknown spiral {name!r}; known are {', '.join(SPIRALS)}")
        without = frozenset(without)
        omega = 2 * np.pi * np.asarray(frequency_hz, dtype=float)
        if self.spirals is None or "spiral capacitance" in without:
            return Spiral(self.spiral_series(name, frequency_hz, without), 0 * omega)
        model = self.spirals[name]
        if "spiral loss" not in without:
            y = np.asarray(model.admittance(frequency_hz, self.spiral_factor, oxide=True))
            return Spiral(-1 / y[..., 0, 1], y[..., 0, 0] + y[..., 0, 1])
        return fold(self.spiral_series(name, frequency_hz, without), model.cs_f, model.cox_f, 1j * omega * model.csub_f,
                    omega)


def fold(series_ohm, cs_f, cox_f, substrate_s, omega):
    """The pi of a spiral whose two halves of Cox meet on a substrate node with substrate_s to VSS."""
    through = 1 / series_ohm + 1j * omega * cs_f
    if cox_f == 0:
        return Spiral(1 / through, 0 * omega)
    half = 1j * omega * cox_f / 2
    total = 2 * half + substrate_s
    return Spiral(1 / (through + half * half / total), half * substrate_s / total)


def parts_taken_out(elements, without, known):
    """Refuse elements that are not an Elements and a part that is not known; return the parts as a set."""
    if not isinstance(elements, Elements):
        raise ValueError(f"elements must be an Elements, got {type(elements).__name__}")
    without = frozenset(without)
    if not without <= known:
        raise ValueError(f"unknown parts {', '.join(sorted(without - known))}; known are {', '.join(sorted(known))}")
    return without


def band(path=spec.SPEC):
    """The band edges of the specification in Hz."""
    data = spec.load_spec(path)
    try:
        low, high = float(data["band"]["f_low_hz"]), float(data["band"]["f_high_hz"])
    except (KeyError, TypeError, ValueError):
        raise InputError(path, "gives no numbers for band.f_low_hz and band.f_high_hz") from None
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise InputError(path, f"band {low:g} Hz to {high:g} Hz is not a rising pair of positive frequencies")
    return low, high


def band_grid(edges=None):
    """The fixed frequency grid of the band maximum, both edges included."""
    low, high = band() if edges is None else edges
    return np.linspace(low, high, BAND_POINTS)


class Factor(NamedTuple):
    factor: float
    gain: complex
    shares: dict


class Worst(NamedTuple):
    nf_db: float
    frequency_hz: float
    factor: float
    shares: dict


class HalfCircuit:
    """One half of the LNA with its source, for the noise factor against a 290 K source.

    m1 and m2 are table points (gmid.Point). The resistors, each spiral's series
    resistance and its Rsub are at temperature_k, the corner's temperature unless given. correlation and device_temp_k override the
    devices' kit correlation and noise temperature, and without names parts of PARTS
    that are taken out.
    """

    def __init__(self, elements, m1, m2, temperature_k=None, without=(), correlation=None, device_temp_k=None,
                 edges=None):
        self.elements = elements
        self.without = parts_taken_out(elements, without, PARTS)
        self.temperature_k = m1.temp_k if temperature_k is None else finite_number("temperature", temperature_k)
        if self.temperature_k <= 0:
            raise ValueError(f"temperature must be positive, got {temperature_k!r}")
        self.edges = band() if edges is None else tuple(edges)

        # Build the devices with their own parts taken out
        shared = self.without & {"gds", "cgd", "cgb", "junctions"}
        self.m1 = Device.from_point(m1, correlation, device_temp_k, shared)
        cascode = shared | ({"drain noise", "gate noise"} if "cascode noise" in self.without else set())
        self.m2 = Device.from_point(m2, correlation, device_temp_k, cascode)

    def check_frequency(self, frequency_hz):
        frequency_hz = finite_number("frequency", frequency_hz)
        low, high = self.edges
        if not low * (1 - EDGE_TOLERANCE) <= frequency_hz <= high * (1 + EDGE_TOLERANCE):
            raise ValueError(f"frequency {frequency_hz:.6g} Hz is outside the band grid, {low:g} Hz to {high:g} Hz")
        return frequency_hz

    def network(self, frequency_hz, reactance_ohm):
        """The half's network at one frequency, with the source in Norton form."""
        network = Network(frequency_hz)

        # Source EMF behind Rs + jX, without its own noise
        source = complex(self.elements.rs_ohm, reactance_ohm)
        network.impedance("rfin", GROUND, source)
        network.signal("source", GROUND, "rfin")
        self.stamp(network)
        return network, source

    def stamp(self, network, prefix="", vb=GROUND):
        """Add the half from its RFIN node to its output, with Rg's far end on vb.

        Every node and noise source of the half is named with prefix first.
        """
        elements, out, temperature = self.elements, self.without, self.temperature_k
        mim = elements.mim_resistances(out)
        rfin, inner, gate, source, drain, output = (prefix + name for name in ("rfin", "a", "g", "s", "x", "out"))

        def noisy(name, ohm):
            return {"noise": prefix + name, "temperature_k": temperature} if ohm > 0 else {}

        # Shunt resonator and pad on RFIN
        if "shunt" not in out:
            self.stamp_spiral(network, "lp", rfin, GROUND, prefix)
            network.capacitor(rfin, GROUND, elements.cp_f, mim["cp"], **noisy("Cp", mim["cp"]))
        if "pad" not in out:
            network.capacitor(rfin, GROUND, elements.cpad_f)

        # Coupling capacitor, gate inductor and gate bias
        if "cc" in out:
            inner = rfin
        else:
            network.capacitor(rfin, inner, elements.cc_f, mim["cc"], **noisy("Cc", mim["cc"]))
        self.stamp_spiral(network, "lg", inner, gate, prefix)
        if "gate net" not in out:
            network.capacitor(gate, GROUND, elements.cgnet_f)
        if "rg" not in out:
            network.resistor(gate, vb, elements.rg_ohm, prefix + "Rg", temperature)

        # Input device with Cex and Ls
        network.capacitor(gate, source, elements.cex_f, mim["cex"], **noisy("Cex", mim["cex"]))
        self.m1.stamp(network, prefix + "M1", drain, gate, source, GROUND)
        self.stamp_spiral(network, "ls", source, GROUND, prefix)

        # Cascode with its gate at AC ground, then the load
        self.m2.stamp(network, prefix + "M2", output, GROUND, drain, GROUND)
        self.stamp_spiral(network, "ll", output, GROUND, prefix)
        if "rl noise" in out:
            network.resistor(output, GROUND, elements.rl_ohm)
        else:
            network.resistor(output, GROUND, elements.rl_ohm, prefix + "RL", temperature)
        network.capacitor(output, GROUND, elements.cmix_f)
        if "output net" not in out:
            network.capacitor(output, GROUND, elements.cout_f)

    def stamp_spiral(self, network, name, first, second, prefix=""):
        """Add one spiral between two nodes, its series resistance and Rsub noisy at the half's temperature.

        A whole model keeps its own substrate node, named after the spiral, so that
        Rsub is a noise source of its own ('<Lg> substrate').
        """
        elements, out = self.elements, self.without
        label = prefix + SPIRALS[name]
        series = complex(elements.spiral_series(name, network.frequency_hz, out))
        noise = {"noise": label, "temperature_k": self.temperature_k} if series.real > 0 else {}
        network.impedance(first, second, series, **noise)
        model = None if elements.spirals is None else elements.spirals[name]
        if model is None or "spiral capacitance" in out:
            return

        # Cs across the ends, Cox halves onto the substrate node, Rsub and Csub to VSS
        network.capacitor(first, second, model.cs_f)
        if model.cox_f == 0:
            return
        substrate = f"{prefix}{name}.substrate"
        network.capacitor(first, substrate, model.cox_f / 2)
        network.capacitor(second, substrate, model.cox_f / 2)
        if "spiral loss" not in out:
            network.resistor(substrate, GROUND, model.rsub_ohm, label + " substrate", self.temperature_k)
        network.capacitor(substrate, GROUND, model.csub_f)

    def noise_factor(self, frequency_hz, reactance_ohm=0.0):
        """F (linear) with a series reactance X added to the source, and each source's share of F - 1."""
        frequency_hz = self.check_frequency(frequency_hz)
        reactance_ohm = finite_number("source reactance", reactance_ohm)
        network, source = self.network(frequency_hz, reactance_ohm)
        solution = network.solve()
        transfer = solution.voltage("out")

        # Refer every noise source to the 290 K noise of Rs
        gain = transfer["source"] / source
        reference = abs(gain) ** 2 * 4 * Boltzmann * REFERENCE_K * self.elements.rs_ohm
        total, shares = solution.noise(transfer)
        if not reference > 0:
            raise ArithmeticError(f"the half has no gain from its source at {frequency_hz:g} Hz")
        return Factor(1 + total / reference, complex(gain), {name: value / reference for name, value in shares.items()})

    def minimized_factor(self, frequency_hz, scale_ohm=None):
        """F minimized over the series source reactance X, and that X.

        F - 1 of a linear network is a ratio whose input-referred numerator is a
        quadratic in X, so a parabola through three points gives the optimum exactly.
        """
        frequency_hz = self.check_frequency(frequency_hz)
        scale_ohm = self.elements.rs_ohm if scale_ohm is None else scale_ohm
        points = np.array([-scale_ohm, 0.0, scale_ohm])
        values = [self.noise_factor(frequency_hz, reactance).factor for reactance in points]
        square, linear, _ = np.polyfit(points, values, 2)
        if not square > 0:
            raise ArithmeticError(f"F has no minimum over the source reactance at {frequency_hz:g} Hz")
        optimum = float(-linear / (2 * square))
        return self.noise_factor(frequency_hz, optimum).factor, optimum

    def predicted_nf_db(self):
        """The greatest NF over the band grid, where it occurs and each source's share of F - 1 there."""
        frequencies = band_grid(self.edges)
        results = [self.noise_factor(frequency) for frequency in frequencies]
        index = worst(frequencies, [result.factor for result in results])
        return Worst(10 * math.log10(results[index].factor), float(frequencies[index]), results[index].factor,
                     results[index].shares)


def predicted_nf_db(elements, m1, m2, **options):
    """The greatest NF of one half over the band grid; options are those of HalfCircuit."""
    return HalfCircuit(elements, m1, m2, **options).predicted_nf_db()


def worst(frequencies, factors):
    """The index of the greatest noise factor; the lower frequency wins a tie."""
    frequencies = np.asarray(frequencies, dtype=float)
    factors = np.asarray(factors, dtype=float)
    if frequencies.shape != factors.shape or frequencies.size == 0:
        raise ValueError(f"{frequencies.size} frequencies against {factors.size} noise factors")
    if not np.all(np.isfinite(factors)):
        raise ValueError("a noise factor is not a number")
    return int(np.argmax(factors))
