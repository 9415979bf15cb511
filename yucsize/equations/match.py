"""Input match and gain."""

from dataclasses import replace
from typing import NamedTuple

import numpy as np

from .. import inductor, kit
from .device import Device
from .half import SPIRALS, HalfCircuit, band_grid, parts_taken_out
from .network import GROUND, Network, finite_number

OMEGA_T_TOLERANCE = 0.05

# Parts that can be taken out of the closed forms
PARTS = frozenset({"cgd", "cgb", "gds", "junctions", "cc", "shunt", "pad", "gate net", "output net", "rg",
                   "spiral loss", "spiral capacitance", "mim loss", "cascode caps"})


# Closed forms
#
# These take admittances and impedances at one complex frequency and use nothing but
# arithmetic, so sympy symbols go through them as well as numbers. u is M1's
# gate-source voltage, and M1's drain x is loaded by the cascode's admittance yx.

def source_and_drain(yt, ygd, yx, gm, gds, ys):
    """The source voltage and the drain voltage of M1 per volt of u.

    yt is Ct's admittance from gate to source, ygd Cgd's from gate to drain, ys the
    admittance from the source to VSS (1 / Z_Ls), gm and gds M1's.
    """
    # Solve the source and drain nodes with the gate at u + vs
    a = yt + gm
    determinant = (ys + gds) * (gds + ygd + yx) - gds * (gds + ygd)
    source = (a * (gds + ygd + yx) + gds * (ygd - gm)) / determinant
    drain = ((ys + gds) * (ygd - gm) + (gds + ygd) * a) / determinant
    return source, drain


def gate_impedance(yt, yg, ygd, yx, gm, gds, ys):
    """The impedance into M1's gate node, with yg from the gate to VSS (Rg, the gate net, Cgb).

    With Cgd, gds and yg gone and the drain held, this is Equation 3's 1 / (s Ct) + s Ls + gm Ls / Ct.
    """
    source, drain = source_and_drain(yt, ygd, yx, gm, gds, ys)
    gate = 1 + source
    return gate / (yt + yg * gate + ygd * (gate - drain))


def cascode_admittance(yx_caps, gm2, gds2, yl):
    """The admittance into the cascode's source with its gate at AC ground and yl on its drain."""
    return yx_caps + (gm2 + gds2) / (1 + gds2 / yl)


def voltage_gain(z_series, yt, yg, ygd, yx, gm, gds, ys, gm2, gds2, yl, z_first=0, y_inner=0):
    """vout / vin from the LNA's input to the output, with z_series from the input to the gate.

    With z_first the series branch starts with z_first to an inner node that y_inner
    loads to VSS, and z_series runs from there to the gate. With Cgd, gds, yg, the
    inner node and the cascode's capacitance and gds gone this is Equation 4,
    -gm H / (s Ct Rs) Z_L with H = Rs / Zin and Zin = z_series + the gate's impedance.
    """
    source, drain = source_and_drain(yt, ygd, yx, gm, gds, ys)
    impedance = gate_impedance(yt, yg, ygd, yx, gm, gds, ys)
    inner = 1 / (y_inner + 1 / (z_series + impedance))
    gate = inner / (z_first + inner) * impedance / (z_series + impedance)
    return gate / (1 + source) * drain * (gm2 + gds2) / (yl + gds2)


def parallel_load(s, ll, rll, rl, cout):
    """The core's load: LL with its series resistance, in parallel with RL and Cout."""
    return 1 / (1 / (rll + s * ll) + 1 / rl + s * cout)


def series_load(s, ll, rl, cout):
    """The reference paper's shunt-peaking load: RL in series with LL, across Cout."""
    return (rl + s * ll) / (1 + s * rl * cout + s**2 * ll * cout)


# Corners
def at_corner(elements, corner):
    """The elements at a corner: MIM capacitance, rppd and spiral resistance follow the kit's corner.

    A spiral model takes the corner's factor on its own resistance, and a plain
    spiral's spiral_q is divided by it.
    """
    mim = kit.mim_factor(corner.cap)
    rppd = kit.rppd_factor(corner.res)
    spiral = inductor.corner_factor(corner)
    changes = {"cp_f": elements.cp_f * mim, "cc_f": elements.cc_f * mim, "cex_f": elements.cex_f * mim,
               "rl_ohm": elements.rl_ohm * rppd, "rg_ohm": elements.rg_ohm * rppd}
    if elements.spirals is not None:
        changes["spiral_factor"] = spiral
    if elements.spiral_q is not None:
        changes["spiral_q"] = elements.spiral_q / spiral
    return replace(elements, **changes)


class Figures(NamedTuple):
    frequency_hz: np.ndarray
    s11_db: np.ndarray
    gain_db: np.ndarray

    @property
    def worst_s11(self):
        index = int(np.argmax(self.s11_db))
        return float(self.s11_db[index]), float(self.frequency_hz[index])

    @property
    def least_gain(self):
        index = int(np.argmin(self.gain_db))
        return float(self.gain_db[index]), float(self.frequency_hz[index])

    @property
    def greatest_gain(self):
        index = int(np.argmax(self.gain_db))
        return float(self.gain_db[index]), float(self.frequency_hz[index])


class Match:
    """The input match and gain of one half from the closed forms.

    m1 and m2 are table points. The source is the half of the differential source,
    and the gain is referred to half its EMF.
    """

    def __init__(self, elements, m1, m2, without=()):
        self.elements = elements
        self.without = parts_taken_out(elements, without, PARTS)
        shared = self.without & {"gds", "cgd", "cgb", "junctions"}
        self.m1 = Device.from_point(m1, without=shared)
        self.m2 = Device.from_point(m2, without=shared & {"gds", "junctions"})

    def branches(self, frequency_hz):
        """Every admittance and impedance of the closed forms at one frequency or an array of them."""
        frequency_hz = frequencies(frequency_hz)
        elements, out, m1, m2 = self.elements, self.without, self.m1, self.m2
        s = 2j * np.pi * frequency_hz
        mim = elements.mim_resistances(out)
        lp, lg, ls, ll = (elements.spiral(name, frequency_hz, out) for name in SPIRALS)

        def capacitor(farad, ohm):
            return 1 / (ohm + 1 / (s * farad))

        # Shunt resonator and pad on the input
        y_shunt = 0
        if "shunt" not in out:
            y_shunt = 1 / lp.series_ohm + lp.shunt_s + capacitor(elements.cp_f, mim["cp"])
        if "pad" not in out:
            y_shunt = y_shunt + s * elements.cpad_f

        # Series branch up to the gate, Lg's oxide on both of its ends
        z_first, y_inner = 0, lg.shunt_s
        if "cc" in out:
            y_shunt, y_inner = y_shunt + y_inner, 0
        else:
            z_first = mim["cc"] + 1 / (s * elements.cc_f)
        yg = s * m1.cgb_f + lg.shunt_s
        if "gate net" not in out:
            yg = yg + s * elements.cgnet_f
        if "rg" not in out:
            yg = yg + 1 / elements.rg_ohm
        yt = s * m1.cgs_f + (capacitor(elements.cex_f, mim["cex"]) if elements.cex_f > 0 else 0)

        # Cascode and load, with M1's drain and M2's source junctions on node x
        caps = "cascode caps" not in out
        cout = elements.cmix_f + m2.cjd_f + (m2.cgd_f if caps else 0)
        if "output net" not in out:
            cout = cout + elements.cout_f
        yl = 1 / ll.series_ohm + ll.shunt_s + 1 / elements.rl_ohm + s * cout
        yx_caps = s * ((m2.cgs_f if caps else 0) + m2.cjs_f + m1.cjd_f)
        yx = cascode_admittance(yx_caps, m2.gm_s, m2.gds_s, yl)
        return {
            "y_shunt": y_shunt, "z_first": z_first, "y_inner": y_inner, "z_series": lg.series_ohm,
            "yt": yt, "yg": yg, "ygd": s * m1.cgd_f, "yx": yx, "gm": m1.gm_s, "gds": m1.gds_s,
            "ys": 1 / ls.series_ohm + ls.shunt_s + s * m1.cjs_f,
            "gm2": m2.gm_s, "gds2": m2.gds_s, "yl": yl,
        }

    def impedances(self, frequency_hz):
        """The series branch's impedance (Cc, Lg and the gate, which Equation 3 extends), Zin and the gain."""
        parts = self.branches(frequency_hz)
        device = [parts[name] for name in ("yt", "yg", "ygd", "yx", "gm", "gds", "ys")]
        inner = 1 / (parts["y_inner"] + 1 / (parts["z_series"] + gate_impedance(*device)))
        series = parts["z_first"] + inner
        impedance = 1 / (parts["y_shunt"] + 1 / series)
        transfer = voltage_gain(parts["z_series"], *device, parts["gm2"], parts["gds2"], parts["yl"],
                                z_first=parts["z_first"], y_inner=parts["y_inner"])
        return series, impedance, transfer * 2 * impedance / (impedance + self.elements.rs_ohm)

    def series_impedance(self, frequency_hz):
        return self.impedances(frequency_hz)[0]

    def input_impedance(self, frequency_hz):
        """Zin of one half, the series branch in parallel with the shunt resonator and the pad."""
        return self.impedances(frequency_hz)[1]

    def s11(self, frequency_hz):
        impedance = self.input_impedance(frequency_hz)
        return (impedance - self.elements.rs_ohm) / (impedance + self.elements.rs_ohm)

    def gain(self, frequency_hz):
        """vout over half the source EMF, which is vout / vin at match."""
        return self.impedances(frequency_hz)[2]

    def figures(self, frequency_hz=None):
        """S11 and gain in dB over a frequency grid, the band grid unless given."""
        frequency_hz = frequencies(band_grid() if frequency_hz is None else frequency_hz)
        _, impedance, gain = self.impedances(frequency_hz)
        s11 = (impedance - self.elements.rs_ohm) / (impedance + self.elements.rs_ohm)
        return Figures(frequency_hz, 20 * np.log10(np.abs(s11)), 20 * np.log10(np.abs(gain)))


def frequencies(frequency_hz):
    """Refuse a frequency that is not finite and positive; keep a scalar a scalar."""
    values = np.asarray(frequency_hz, dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise ValueError(f"frequency must be finite and positive, got {frequency_hz!r}")
    return float(values) if values.ndim == 0 else values


# Both halves on a shared VB
class Pair(NamedTuple):
    differential_ohm: complex
    common_ohm: complex
    sdd11: complex
    scc11: complex


def pair(elements, m1, m2, mb, cbyp_f, frequency_hz):
    """The input impedances of both halves with their Rg ends on VB, which carries Cbyp and Mb.

    The halves are alike, so the differential and common modes do not mix and each
    reflection follows from its mode's impedance against 2 Rs and Rs / 2.
    """
    cbyp_f = finite_number("Cbyp", cbyp_f)
    if cbyp_f <= 0:
        raise ValueError(f"Cbyp must be positive, got {cbyp_f!r}")
    network = Network(frequency_hz)
    half = HalfCircuit(elements, m1, m2)
    for side in ("p.", "n."):
        half.stamp(network, side, "vb")

    # Bypass and replica on VB
    network.capacitor("vb", GROUND, cbyp_f)
    Device.from_point(mb).stamp(network, "Mb", "vb", "vb", GROUND, GROUND)

    # Drive each mode with a unit current
    network.signal("differential", "n.rfin", "p.rfin")
    network.signal("common p", GROUND, "p.rfin")
    network.signal("common n", GROUND, "n.rfin")
    solution = network.solve()
    plus, minus = solution.voltage("p.rfin"), solution.voltage("n.rfin")
    differential = plus["differential"] - minus["differential"]
    common = (plus["common p"] + plus["common n"] + minus["common p"] + minus["common n"]) / 4
    rs = elements.rs_ohm
    return Pair(complex(differential), complex(common), complex((differential - 2 * rs) / (differential + 2 * rs)),
                complex((common - rs / 2) / (common + rs / 2)))


def omega_t_ls_error(elements, m1):
    """omega_T Ls / Rs - 1, with omega_T = gm / Ct and Ct = Cgs + Cex, Ls as the element gives it."""
    ct = m1.cgs_total_f + elements.cex_f
    return m1.gm_s / ct * elements.ls_h / elements.rs_ohm - 1


def worst_corner(values, pick=max):
    """The corner whose value pick chooses, from a mapping of corners to numbers; the earlier wins a tie."""
    if not values:
        raise ValueError("no corner to choose from")
    for name, value in values.items():
        finite_number(f"value at {name}", value)
    best = pick(values.values())
    return next(name for name, value in values.items() if value == best)
