"""Device noise model tests."""

import math
from dataclasses import dataclass
from pathlib import Path

import pytest
from jinja2 import Environment, FileSystemLoader, StrictUndefined
from scipy.constants import Boltzmann

from yucsize import gmid, ngspice, spec
from yucsize.equations.device import Device, drain_noise_with_gate, kit_correlation
from yucsize.equations.network import GROUND, Network

CASES = Path(__file__).resolve().parent / "cases" / "noise"
CORNER = "tt"
CURRENT_A = 2.55e-3
VDS_V = 0.45
LENGTH_UM = 0.13
FINGERS = 88
FREQUENCY_HZ = 4e9
GATE_SUSCEPTANCE_S = 8e-3
BIAS_H = 1.0
TOLERANCE = 0.10
TERMINATIONS = ("shorted", "inductive", "capacitive")
OUTPUT = "probe.txt"
OP_HEADER = ["d", "id", "gm"]
NOISE_HEADER = ["frequency", "onoise_spectrum"]


def say(text):
    print(text, flush=True)


@dataclass(frozen=True)
class Bias:
    point: gmid.Point
    inductor_h: float
    capacitor_f: float
    ngspice_id_a: float
    ngspice_vgs_v: float


def render_probe(termination, analysis, bias_vgs_v, inductor_h=0.0, capacitor_f=0.0):
    corner = spec.corner(CORNER)
    environment = Environment(loader=FileSystemLoader(CASES), undefined=StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("probe.sp.j2").render(
        termination=termination, analysis=analysis, corner=corner.name, mos=corner.mos, temp_c=f"{corner.temp_c:g}",
        model=gmid.DEVICE, w_um=f"{FINGERS * gmid.FINGER_W_UM:g}", l_um=f"{LENGTH_UM:g}", fingers=FINGERS,
        vds_v=f"{VDS_V:g}", vgs_v=f"{bias_vgs_v:.9g}", inductor_h=f"{inductor_h:.9g}", bias_h=f"{BIAS_H:g}",
        capacitor_f=f"{capacitor_f:.9g}", frequency_hz=f"{FREQUENCY_HZ:g}", output=OUTPUT)


def terminations(bias):
    """The gate termination admittance of each case, None for the gate held at AC ground."""
    omega = 2 * math.pi * FREQUENCY_HZ
    return {
        "shorted": None,
        "inductive": 1 / (1j * omega * bias.inductor_h),
        "capacitive": 1j * omega * bias.capacitor_f + 1 / (1j * omega * BIAS_H),
    }


@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    tables = gmid.load(gmid.DEVICE, CORNER)
    vgs = tables.vgs_for(CURRENT_A, VDS_V, LENGTH_UM, FINGERS)
    point = tables.at(vgs, VDS_V, LENGTH_UM, FINGERS)
    say(f"table bias of M1 for {CURRENT_A * 1e3:g} mA at VDS {VDS_V:g} V: VGS {vgs:.5f} V, gm {point.gm_s * 1e3:.2f} mS, "
        f"gdo {point.gdo_s * 1e3:.2f} mS, gamma {point.gamma:.3f}, delta {point.delta:.3f}, cigid {point.cigid:.3f}")

    # Size the terminations from the table's Cgg with its overlaps, the gate's whole capacitance here
    omega = 2 * math.pi * FREQUENCY_HZ
    gate_f = point.cgg_total_f
    inductor_h = 1 / (omega * (GATE_SUSCEPTANCE_S + omega * gate_f))
    capacitor_f = GATE_SUSCEPTANCE_S / omega - gate_f
    say(f"gate capacitance {gate_f * 1e15:.1f} fF from the table's Cgg and overlaps: for {GATE_SUSCEPTANCE_S * 1e3:g} mS "
        f"at {FREQUENCY_HZ / 1e9:g} GHz the inductor is {inductor_h * 1e9:.3f} nH and the added capacitor "
        f"{capacitor_f * 1e15:.1f} fF")

    # Check the bias with an op run
    folder = tmp_path_factory.mktemp("probe_op")
    data, warnings = ngspice.run(folder, "probe_op.sp", render_probe("shorted", "op", vgs), OUTPUT, OP_HEADER, rows=1)
    for warning in warnings:
        say(f"  ngspice: {warning}")
    _, drain_a, gm_s = data[0]
    assert drain_a > 0, f"the op run gives a drain current of {drain_a!r} A"
    ngspice_vgs = vgs + (CURRENT_A - drain_a) / gm_s
    say(f"ngspice op at VGS {vgs:.5f} V: ID {drain_a * 1e3:.4f} mA, gm {gm_s * 1e3:.2f} mS, so ngspice gives "
        f"{CURRENT_A * 1e3:g} mA at VGS {ngspice_vgs:.5f} V")
    return Bias(point, inductor_h, capacitor_f, drain_a, ngspice_vgs)


@pytest.fixture(scope="module")
def probe(bias, tmp_path_factory):
    densities = {}
    for termination in TERMINATIONS:
        folder = tmp_path_factory.mktemp(f"probe_{termination}")
        deck = render_probe(termination, "noise", bias.point.vgs_v, bias.inductor_h, bias.capacitor_f)
        data, warnings = ngspice.run(folder, f"probe_{termination}.sp", deck, OUTPUT, NOISE_HEADER, rows=1)
        for warning in warnings:
            say(f"  ngspice: {warning}")
        assert data[0, 0] == pytest.approx(FREQUENCY_HZ), f"the noise run was at {data[0, 0]:g} Hz"
        densities[termination] = float(data[0, 1])
        say(f"ngspice drain noise, {termination} gate: {densities[termination]:.4e} A^2/Hz")
    return densities


def model_noise(point, bias, correlation=None):
    model = Device.from_point(point, correlation)
    return {name: drain_noise_with_gate(model, FREQUENCY_HZ, termination)
            for name, termination in terminations(bias).items()}


# Lone-device probe
def test_capacitive_gate_is_quieter(bias, probe):
    point = bias.point
    phase = kit_correlation(point.cigid)
    kit = model_noise(point, bias, phase)
    flipped = model_noise(point, bias, -phase)
    for name in TERMINATIONS:
        say(f"{name:>10} gate: ngspice {probe[name]:.3e}, model {kit[name]:.3e} with the kit's c = {phase.imag:+.3f}j, "
            f"{flipped[name]:.3e} with c = {-phase.imag:+.3f}j A^2/Hz")
    split = (probe["inductive"] - probe["capacitive"]) / probe["shorted"]
    model_split = (kit["inductive"] - kit["capacitive"]) / kit["shorted"]
    say(f"split (inductive - capacitive) / shorted: ngspice {split:+.3f}, model {model_split:+.3f}, "
        f"against cigid {point.cigid:.3f}")
    assert split > 0, (f"the capacitive gate ({probe['capacitive']:.3e} A^2/Hz) is not quieter than the inductive one "
                       f"({probe['inductive']:.3e} A^2/Hz)")


@pytest.mark.parametrize("termination", TERMINATIONS)
def test_model_matches_ngspice(bias, probe, termination):
    model = model_noise(bias.point, bias)[termination]
    error = model / probe[termination] - 1
    say(f"{termination} gate: model {model:.4e} against ngspice {probe[termination]:.4e} A^2/Hz ({error:+.1%})")
    assert abs(error) <= TOLERANCE, (f"device noise model disagrees with ngspice: {termination} gate, model "
                                     f"{model:.4e} against {probe[termination]:.4e} A^2/Hz ({error:+.1%}, "
                                     f"limit {TOLERANCE:.0%})")


# Device model
def test_densities_follow_gamma_and_delta_at_reference():
    point = gmid.load(gmid.DEVICE, CORNER).at(0.55, VDS_V, LENGTH_UM, FINGERS)
    model = Device.from_point(point, noise_temp_k=290.0)
    omega = 2 * math.pi * FREQUENCY_HZ
    drain = 4 * Boltzmann * 290.0 * point.gamma * point.gdo_s
    gate = 4 * Boltzmann * 290.0 * point.delta * omega**2 * point.cgs_f**2 / (5 * point.gdo_s)
    say(f"at 290 K: drain noise {model.drain_noise_a2_hz:.4e} against {drain:.4e}, gate noise "
        f"{model.gate_noise_a2_hz(FREQUENCY_HZ):.4e} against {gate:.4e} A^2/Hz")
    assert model.drain_noise_a2_hz == pytest.approx(drain, rel=1e-12)
    assert model.gate_noise_a2_hz(FREQUENCY_HZ) == pytest.approx(gate, rel=1e-12)
    assert model.correlation == kit_correlation(point.cigid)
    assert model.cgs_f == pytest.approx(point.cgs_f + point.cgsol_f)
    assert model.cgb_f == pytest.approx(point.cgg_f - point.cgs_f - point.cgd_f)


def test_parts_can_be_switched_off():
    point = gmid.load(gmid.DEVICE, CORNER).at(0.55, VDS_V, LENGTH_UM, FINGERS)
    model = Device.from_point(point, without={"gds", "cgd", "cgb", "gate noise"})
    say(f"without gds, Cgd, Cgb and gate noise: gds {model.gds_s}, Cgd {model.cgd_f}, Cgb {model.cgb_f}")
    assert (model.gds_s, model.cgd_f, model.cgb_f, model.gate_noise_a2_hz(FREQUENCY_HZ)) == (0, 0, 0, 0)
    assert model.drain_noise_a2_hz == point.sid_a2_hz


def test_junctions_are_stamped_and_can_be_switched_off():
    point = gmid.load(gmid.DEVICE, CORNER).at(0.55, VDS_V, LENGTH_UM, FINGERS)
    model = Device.from_point(point)
    bare = Device.from_point(point, without={"junctions"})
    say(f"junctions: Cjd {model.cjd_f * 1e15:.2f} fF, Cjs {model.cjs_f * 1e15:.2f} fF; without them "
        f"{bare.cjd_f} and {bare.cjs_f}")
    assert (model.cjd_f, model.cjs_f) == (point.cjd_f, point.cjs_f)
    assert model.cjd_f > 0 and model.cjs_f > 0
    assert (bare.cjd_f, bare.cjs_f) == (0, 0)

    # Drive the drain alone, gate and source grounded, then the source alone
    omega = 2 * math.pi * FREQUENCY_HZ
    for node, expected in (("d", model.cjd_f + model.cgd_f), ("s", None)):
        network = Network(FREQUENCY_HZ)
        network.signal("drive", GROUND, node)
        network.short("g")
        other = "s" if node == "d" else "d"
        network.short(other)
        model.stamp(network, "M", "d", "g", "s", GROUND)
        solution = network.solve()
        admittance = 1 / solution.voltage(node)["drive"]
        if node == "d":
            say(f"  drain admittance {admittance.imag / omega * 1e15:.3f} fF against Cjd + Cgd {expected * 1e15:.3f} fF")
            assert admittance.imag / omega == pytest.approx(expected, rel=1e-9)
        else:
            # gm holds the source at a low impedance, and Cjs adds to Cgs there
            without = Network(FREQUENCY_HZ)
            without.signal("drive", GROUND, "s")
            without.short("g")
            without.short("d")
            bare.stamp(without, "M", "d", "g", "s", GROUND)
            bare_admittance = 1 / without.solve().voltage("s")["drive"]
            extra = (admittance - bare_admittance).imag / omega
            say(f"  source admittance gains {extra * 1e15:.3f} fF against Cjs {model.cjs_f * 1e15:.3f} fF")
            assert extra == pytest.approx(model.cjs_f, rel=1e-9)


def test_negative_junction_is_refused():
    point = gmid.load(gmid.DEVICE, CORNER).at(0.55, VDS_V, LENGTH_UM, FINGERS)
    model = Device.from_point(point)
    say("a device with Cjd of -1 fF")
    with pytest.raises(ValueError, match="cjd_f must not be negative"):
        Device(**{**vars(model), "cjd_f": -1e-15})


def test_unknown_part_is_refused():
    point = gmid.load(gmid.DEVICE, CORNER).at(0.55, VDS_V, LENGTH_UM, FINGERS)
    say("switching off a part the model lacks")
    with pytest.raises(ValueError, match="unknown device parts cgx"):
        Device.from_point(point, without={"cgx"})


@pytest.mark.parametrize("temperature", [0.0, -10.0, math.nan])
def test_bad_noise_temperature_is_refused(temperature):
    point = gmid.load(gmid.DEVICE, CORNER).at(0.55, VDS_V, LENGTH_UM, FINGERS)
    say(f"asking for a noise temperature of {temperature} K")
    with pytest.raises(ValueError, match="noise temperature"):
        Device.from_point(point, noise_temp_k=temperature)


def test_correlation_above_one_is_refused():
    point = gmid.load(gmid.DEVICE, CORNER).at(0.55, VDS_V, LENGTH_UM, FINGERS)
    say("asking for |c| = 1.01")
    with pytest.raises(ValueError, match="above 1"):
        Device.from_point(point, correlation=1.01j)


# Network
def test_parallel_resistors_give_their_thermal_noise():
    network = Network(FREQUENCY_HZ)
    network.resistor("n", GROUND, 100.0, "R1", 300.0)
    network.resistor("n", GROUND, 300.0, "R2", 300.0)
    solution = network.solve()
    total, shares = solution.noise(solution.voltage("n"))
    expected = 4 * Boltzmann * 300.0 * 75.0
    say(f"100 ohm || 300 ohm at 300 K: {total:.4e} against {expected:.4e} V^2/Hz")
    assert total == pytest.approx(expected, rel=1e-12)
    assert shares["R1"] == pytest.approx(3 * shares["R2"], rel=1e-12)


@pytest.mark.parametrize("coefficient, expected", [(1.0, 9.0), (-1.0, 1.0), (0.0, 5.0), (1j, 5.0)])
def test_correlated_sources_add_with_their_phase(coefficient, expected):
    network = Network(FREQUENCY_HZ)
    network.resistor("n", GROUND, 1.0)
    network.noise("one", GROUND, "n", 1.0)
    network.noise("two", GROUND, "n", 4.0)
    network.correlate("one", "two", coefficient)
    solution = network.solve()
    total, shares = solution.noise(solution.voltage("n"))
    say(f"c = {coefficient}: {total:.6g} against {expected:g}, shares {shares}")
    assert total == pytest.approx(expected, abs=1e-12)
    assert sum(shares.values()) == pytest.approx(total, abs=1e-12)


def test_short_carries_the_source_current():
    network = Network(FREQUENCY_HZ)
    network.resistor("n", GROUND, 50.0)
    network.short("n")
    network.signal("in", GROUND, "n")
    current = network.solve().current("n")["in"]
    say(f"1 A into a shorted node: {current} A into the short")
    assert current == pytest.approx(1.0)


def test_floating_node_is_refused():
    network = Network(FREQUENCY_HZ)
    network.capacitor("a", "b", 1e-12)
    network.signal("in", GROUND, "a")
    say("solving a network whose nodes float")
    with pytest.raises(ValueError, match="singular"):
        network.solve()


def test_bad_network_inputs_are_refused():
    network = Network(FREQUENCY_HZ)
    network.noise("one", GROUND, "n", 1.0)
    network.noise("two", GROUND, "n", 1.0)
    say("adding a duplicate source, a negative density, |c| above 1 and a resistor that is not a number")
    with pytest.raises(ValueError, match="given twice"):
        network.noise("one", GROUND, "n", 1.0)
    with pytest.raises(ValueError, match="must not be negative"):
        network.noise("three", GROUND, "n", -1.0)
    with pytest.raises(ValueError, match="above 1"):
        network.correlate("one", "two", 1.5)
    with pytest.raises(ValueError, match="finite number"):
        network.resistor("n", GROUND, math.inf)
    with pytest.raises(ValueError, match="positive"):
        Network(0.0)
