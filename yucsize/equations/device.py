"""Device noise model."""

from dataclasses import dataclass

from .network import GROUND, Network, finite_complex, finite_number

PARTS = frozenset({"gds", "cgd", "cgb", "junctions", "drain noise", "gate noise"})
SIG_HZ = 1e3


def kit_correlation(cigid):
    """The kit's gate-drain noise correlation c in this model's convention, from its magnitude."""
    # PSP reports only the magnitude cigid, so the phase is set here. With i_d from
    # drain to source and i_g from the source into the gate the kit's c lies at -90
    # degrees, because in ngspice a lone device's drain is quieter with a capacitive
    # gate termination than with an inductive one of the same susceptance.
    return -1j * cigid


@dataclass(frozen=True)
class Device:
    """Small-signal noise model of one MOSFET in SI units.

    cgs_f, cgd_f and cgb_f are the capacitances the circuit sees (Cgs and Cgd with
    their overlaps, Cgb intrinsic), cgs_intrinsic_f is the one that delta refers to.
    cjd_f and cjs_f are the drain-bulk and source-bulk junctions.
    """

    gm_s: float
    gds_s: float
    cgs_f: float
    cgs_intrinsic_f: float
    cgd_f: float
    cgb_f: float
    drain_noise_a2_hz: float
    gate_noise_1khz_a2_hz: float
    correlation: complex
    noise_temp_k: float
    cjd_f: float = 0.0
    cjs_f: float = 0.0

    def __post_init__(self):
        for name in ("gm_s", "gds_s", "cgs_f", "cgs_intrinsic_f", "cgd_f", "cgb_f", "drain_noise_a2_hz",
                     "gate_noise_1khz_a2_hz", "noise_temp_k", "cjd_f", "cjs_f"):
            finite_number(name, getattr(self, name))
        for name in ("gm_s", "cgs_f", "cgs_intrinsic_f", "noise_temp_k"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)!r}")
        for name in ("gds_s", "cgd_f", "drain_noise_a2_hz", "gate_noise_1khz_a2_hz", "cjd_f", "cjs_f"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative, got {getattr(self, name)!r}")
        if abs(finite_complex("correlation", self.correlation)) > 1:
            raise ValueError(f"correlation has magnitude {abs(self.correlation):g}, above 1")

    @classmethod
    def from_point(cls, point, correlation=None, noise_temp_k=None, without=()):
        """The model of a table point, with the kit's correlation and the point's temperature unless overridden."""
        without = frozenset(without)
        if not without <= PARTS:
            raise ValueError(f"unknown device parts {', '.join(sorted(without - PARTS))}; known are {', '.join(sorted(PARTS))}")
        noise_temp_k = point.temp_k if noise_temp_k is None else finite_number("noise temperature", noise_temp_k)
        if noise_temp_k <= 0:
            raise ValueError(f"noise temperature must be positive, got {noise_temp_k!r}")

        # Scale the densities from the table's temperature at the same gamma and delta
        scale = noise_temp_k / point.temp_k
        return cls(
            gm_s=point.gm_s,
            gds_s=0.0 if "gds" in without else point.gds_s,
            cgs_f=point.cgs_total_f,
            cgs_intrinsic_f=point.cgs_f,
            cgd_f=0.0 if "cgd" in without else point.cgd_total_f,
            cgb_f=0.0 if "cgb" in without else point.cgg_f - point.cgs_f - point.cgd_f,
            drain_noise_a2_hz=0.0 if "drain noise" in without else point.sid_a2_hz * scale,
            gate_noise_1khz_a2_hz=0.0 if "gate noise" in without else point.sig_a2_hz * scale,
            correlation=kit_correlation(point.cigid) if correlation is None else correlation,
            noise_temp_k=noise_temp_k,
            cjd_f=0.0 if "junctions" in without else point.cjd_f,
            cjs_f=0.0 if "junctions" in without else point.cjs_f,
        )

    def gate_noise_a2_hz(self, frequency_hz):
        """The gate noise current density at a frequency, rising with its square."""
        return self.gate_noise_1khz_a2_hz * (frequency_hz / SIG_HZ) ** 2

    def stamp(self, network, name, drain, gate, source, bulk):
        """Add the device to a network; its noise sources are named '<name> drain' and '<name> gate'."""
        network.capacitor(gate, source, self.cgs_f)
        network.capacitor(gate, drain, self.cgd_f)
        network.capacitor(gate, bulk, self.cgb_f)
        network.capacitor(drain, bulk, self.cjd_f)
        network.capacitor(source, bulk, self.cjs_f)
        network.transconductance(drain, source, gate, source, self.gm_s)
        network.admittance(drain, source, self.gds_s)

        # i_d from drain to source, i_g from the source into the gate
        network.noise(f"{name} drain", drain, source, self.drain_noise_a2_hz)
        network.noise(f"{name} gate", source, gate, self.gate_noise_a2_hz(network.frequency_hz))
        network.correlate(f"{name} gate", f"{name} drain", self.correlation, f"{name} correlation")


def drain_noise_with_gate(device, frequency_hz, termination_s=None):
    """Drain noise current density of a lone device, drain at AC ground, source and bulk grounded.

    termination_s is the admittance from the gate to ground; None holds the gate at AC ground.
    """
    network = Network(frequency_hz)
    network.short("d")
    if termination_s is None:
        network.short("g")
    else:
        network.admittance("g", GROUND, termination_s)
    device.stamp(network, "M", "d", "g", GROUND, GROUND)
    solution = network.solve()
    total, _ = solution.noise(solution.current("d"))
    return total
