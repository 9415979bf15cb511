"""Spiral models and junctions in the equation core."""

import copy
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest
import yaml

from yucsize import block, inductor, spec
from yucsize.equations import half, match
from yucsize.equations.network import GROUND, Network
from yucsize.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "design" / "uwb_lna" / "sizing.yaml"
OLD = ROOT / "tests" / "cases" / "halfcheck" / "record_d1c72a1.yaml"
CORNERS = ("tt", "ss_hot", "ff_cold")
CHECK_HZ = (3.1e9, 3.7e9, 4.3e9, 5e9)
AGREEMENT = 1e-6
COUT_F = 30e-15


def say(text):
    print(text, flush=True)


def load(path):
    return yaml.safe_load(path.read_text())


@pytest.fixture(scope="module")
def committed():
    return load(COMMITTED)


@pytest.fixture(scope="module")
def halves(committed):
    return {name: block.half(committed, name, COMMITTED) for name in CORNERS}


def nodal_input_impedance(circuit, frequency_hz):
    """Zin of one half from the noise network, driven by a unit current into RFIN."""
    network = Network(frequency_hz)
    circuit.stamp(network)
    network.signal("drive", GROUND, "rfin")
    return complex(network.solve().voltage("rfin")["drive"])


@dataclass(frozen=True)
class PlainSpiral:
    """A stand-in spiral without oxide: R + j omega L, R scaled by the corner factor."""

    l_h: float
    r_ohm: float
    cs_f: float = 0.0
    cox_f: float = 0.0
    csub_f: float = 0.0
    rsub_ohm: float = 1.0

    def series(self, frequency, factor=1.0):
        return factor * self.r_ohm + 2j * np.pi * np.asarray(frequency, dtype=float) * self.l_h

    def admittance(self, frequency, factor=1.0, oxide=True):
        through = 1 / self.series(frequency, factor)
        y = np.zeros(np.shape(through) + (2, 2), dtype=complex)
        y[..., 0, 0] = y[..., 1, 1] = through
        y[..., 0, 1] = y[..., 1, 0] = -through
        return y


# Closed forms against the noise network
@pytest.mark.parametrize("without", [(), ("junctions",), ("spiral loss",), ("spiral capacitance",), ("cc",),
                                     ("output net", "junctions", "spiral loss")])
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_closed_forms_match_the_network_with_spiral_models(halves, corner, without):
    item = halves[corner]
    elements = replace(item.elements, cout_f=COUT_F)
    assert elements.spirals is not None
    core = match.Match(elements, item.m1, item.m2, without)
    nodal = half.HalfCircuit(elements, item.m1, item.m2, without=without)
    say(f"{corner} without {', '.join(without) or 'nothing'}: spiral factor {elements.spiral_factor:.4f}")
    for frequency in CHECK_HZ:
        zin, expected_zin = core.input_impedance(frequency), nodal_input_impedance(nodal, frequency)
        gain, expected_gain = core.gain(frequency), 2 * nodal.noise_factor(frequency).gain
        zin_error, gain_error = abs(zin / expected_zin - 1), abs(gain / expected_gain - 1)
        say(f"  {frequency / 1e9:.1f} GHz: Zin {zin:.3f} against {expected_zin:.3f} ({zin_error:.1e}), "
            f"gain {abs(gain):.4f} against {abs(expected_gain):.4f} ({gain_error:.1e})")
        assert zin_error < AGREEMENT and gain_error < AGREEMENT


def test_spiral_noise_is_named_per_spiral(halves):
    item = halves["ss_hot"]
    shares = half.HalfCircuit(item.elements, item.m1, item.m2).noise_factor(4e9).shares
    for name in half.SPIRALS.values():
        say(f"  {name}: {shares[name]:+.4f}, {name} substrate: {shares[name + ' substrate']:+.4f} of F - 1")
        assert shares[name] > 0 and shares[name + " substrate"] > 0


def test_spiral_fold_is_the_models_two_port(halves):
    elements = halves["ss_hot"].elements
    frequencies = np.array(CHECK_HZ)
    omega = 2 * np.pi * frequencies
    for name, model in elements.spirals.items():
        folded = elements.spiral(name, frequencies)
        series = model.series(frequencies, elements.spiral_factor)
        by_hand = half.fold(series, model.cs_f, model.cox_f, 1 / model.rsub_ohm + 1j * omega * model.csub_f, omega)
        error = max(np.max(np.abs(by_hand.series_ohm / folded.series_ohm - 1)),
                    np.max(np.abs(by_hand.shunt_s / folded.shunt_s - 1)))
        say(f"  {name}: shunt at 4.3 GHz {folded.shunt_s[2]:.4e} S, fold by hand against admittance {error:.1e}")
        assert error < 1e-12


def test_spiral_without_oxide_is_series_l_and_r(halves):
    base = halves["tt"].elements
    corner = spec.corner("ss_hot")
    factor = inductor.corner_factor(corner)
    plain = {name: PlainSpiral(getattr(base, f"{name}_h"),
                               2 * math.pi * base.q_frequency_hz * getattr(base, f"{name}_h") / 15.0)
             for name in half.SPIRALS}
    models = match.at_corner(replace(base, spirals=plain, spiral_q=None), corner)
    quality = match.at_corner(replace(base, spirals=None, spiral_q=15.0), corner)
    item = halves["ss_hot"]
    say(f"stand-ins of Q 15 at 4 GHz without oxide, ss_hot factor {factor:.4f}, against spiral_q 15")
    for frequency in CHECK_HZ:
        first = match.Match(models, item.m1, item.m2).input_impedance(frequency)
        second = match.Match(quality, item.m1, item.m2).input_impedance(frequency)
        noise = [half.HalfCircuit(elements, item.m1, item.m2).noise_factor(frequency).factor
                 for elements in (models, quality)]
        say(f"  {frequency / 1e9:.1f} GHz: Zin {first:.4f} against {second:.4f}, F {noise[0]:.6f} against {noise[1]:.6f}")
        assert abs(first / second - 1) < 1e-9 and noise[0] == pytest.approx(noise[1], rel=1e-9)

    # The kit's model with Cox and Cs at zero leaves its series branch alone
    bare = {name: replace(model, cox_f=0.0, cs_f=0.0) for name, model in base.spirals.items()}
    elements = replace(base, spirals=bare)
    for name, model in bare.items():
        spiral = elements.spiral(name, 4e9)
        assert spiral.shunt_s == 0 and spiral.series_ohm == pytest.approx(complex(model.series(4e9)), rel=1e-12)


# Junctions at the record of DR25's failing case, whose least gain lies at the top of the band
def test_junctions_lower_the_least_gain():
    data = load(OLD)
    least = {}
    for corner in CORNERS:
        item = block.half(data, corner, OLD)
        with_junctions = match.Match(item.elements, item.m1, item.m2).figures().least_gain
        without = match.Match(item.elements, item.m1, item.m2, {"junctions"}).figures().least_gain
        least[corner] = (with_junctions, without)
        say(f"{corner}: least gain {with_junctions[0]:.2f} dB at {with_junctions[1] / 1e9:.2f} GHz with the junctions, "
            f"{without[0]:.2f} dB at {without[1] / 1e9:.2f} GHz without")
    with_junctions, without = least["tt"]
    assert without[0] > with_junctions[0]


# Spiral models in Elements
def scaled(models, name, ratio):
    return {**models, name: replace(models[name], l_h=models[name].l_h * ratio)}


@pytest.mark.parametrize("ratio, accepted", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_spiral_inductance_must_match_its_element(halves, ratio, accepted):
    elements = halves["tt"].elements
    models = scaled(dict(elements.spirals), "lg", ratio)
    base = replace(elements, spirals=None, spiral_q=15.0)
    say(f"Lg's model at {ratio:g} of its element: accepted {accepted}")
    if accepted:
        assert replace(base, spirals=models).spirals["lg"].l_h == models["lg"].l_h
    else:
        with pytest.raises(ValueError, match="spiral model lg gives"):
            replace(base, spirals=models)


def test_bad_spiral_mappings_are_refused(halves):
    elements = halves["tt"].elements
    models = dict(elements.spirals)
    cases = {
        "a missing spiral": ({name: model for name, model in models.items() if name != "ll"}, "exactly lp, lg, ls, ll"),
        "an unknown spiral": ({**models, "lx": models["lg"]}, "exactly lp, lg, ls, ll"),
        "a model without admittance": ({**models, "ls": object()}, "spiral model ls has no series, admittance"),
        "a negative Cox": ({**models, "lp": replace(models["lp"], cox_f=-1e-15)}, "lp cox_f must be zero or positive"),
        "a list": (list(models), "spirals must map"),
    }
    for label, (value, words) in cases.items():
        say(f"spirals with {label}")
        with pytest.raises(ValueError, match=words):
            replace(elements, spirals=value)


def test_no_spiral_loss_at_all_fails_at_use(halves):
    elements = replace(halves["tt"].elements, spirals=None, spiral_q=None)
    say("elements without spiral models and without spiral_q")
    with pytest.raises(ValueError, match="neither spiral models nor spiral_q"):
        match.Match(elements, halves["tt"].m1, halves["tt"].m2).gain(4e9)
    assert match.Match(elements, halves["tt"].m1, halves["tt"].m2, {"spiral loss"}).gain(4e9) != 0


def test_at_corner_scales_the_spiral_factor(halves):
    tt = halves["tt"].elements
    assert tt.spiral_factor == 1.0 and tt.spiral_q is None
    for corner in ("ss_hot", "ff_cold"):
        scaled_elements = halves[corner].elements
        say(f"{corner}: spiral factor {scaled_elements.spiral_factor:.4f}")
        assert scaled_elements.spiral_factor == pytest.approx(inductor.corner_factor(spec.corner(corner)))
        assert scaled_elements.spirals == tt.spirals


# Records
def test_committed_record_takes_m2_at_its_own_bias(committed, halves):
    for corner in CORNERS:
        item = halves[corner]
        drain = committed["bias"]["half"]["drain_v"][corner]
        say(f"{corner}: M2 VSB {item.m2.vsb_v:.3f} V, VDS {item.m2.vds_v:.3f} V, VGS {item.m2.vgs_v:.4f} V, "
            f"gm {item.m2.gm_s * 1e3:.2f} mS, Cjs {item.m2.cjs_f * 1e15:.1f} fF, Cjd {item.m2.cjd_f * 1e15:.1f} fF")
        assert item.m2.vsb_v == drain and item.m2.vds_v == pytest.approx(item.corner.vdd_v - drain)
        assert item.m2.id_a == pytest.approx(item.m1.id_a, rel=1e-6)


def test_m2_takes_its_own_length_and_fingers():
    data = load(OLD)
    data["devices"]["M2"].update(l_um=0.18, w_um=160.0, fingers=64)
    item = block.half(data, "tt", OLD)
    say(f"M2 of 64 fingers at 0.18 um: VGS {item.m2.vgs_v:.4f} V, gm {item.m2.gm_s * 1e3:.2f} mS")
    assert (item.m2.fingers, item.m2.length_um) == (64, 0.18)
    assert (item.m1.fingers, item.m1.length_um) == (88, 0.13)


def with_replica(data, source_ua=150.0, sink_ua=50.0):
    data = copy.deepcopy(data)
    data["devices"]["Mb"] = {"model": "sg13_lv_nmos", "l_um": 0.13, "w_um": 10.0, "fingers": 4}
    data["bias"]["replica"] = {"source_ua": source_ua, "sink_ua": sink_ua, "rlvl_ohm": 6000.0}
    return data


def test_replica_carries_source_less_sink_at_m1_drain(committed):
    data = with_replica(committed)
    for corner in CORNERS:
        item = block.half(data, corner, COMMITTED)
        drain = data["bias"]["half"]["drain_v"][corner]
        say(f"{corner}: Mb VGS {item.mb.vgs_v:.4f} V at VDS {item.mb.vds_v:.3f} V carries {item.mb.id_a * 1e6:.2f} uA")
        assert item.mb.id_a == pytest.approx(100e-6, rel=1e-6)
        assert item.mb.vds_v == drain and item.mb.fingers == 4


def test_old_record_builds_a_half_at_every_corner():
    data = load(OLD)
    for corner in CORNERS:
        item = block.half(data, corner, OLD)
        say(f"{corner}: spiral Q {item.elements.spiral_q:.3f}, Cout {item.elements.cout_f}, Mb diode VGS "
            f"{item.mb.vgs_v:.4f} V carries {item.mb.id_a * 1e6:.1f} uA, M2 VSB {item.m2.vsb_v:.3f} V")
        assert item.elements.spirals is None and item.elements.cout_f == 0
        assert item.elements.spiral_q == pytest.approx(15.0 / inductor.corner_factor(item.corner))
        assert item.mb.vgs_v == item.mb.vds_v
        assert item.mb.id_a == pytest.approx(item.m1.id_a * 4 / 88, rel=1e-6)
        figures = match.Match(item.elements, item.m1, item.m2).figures()
        say(f"  worst S11 {figures.worst_s11[0]:.2f} dB, least gain {figures.least_gain[0]:.2f} dB")


def test_cout_is_read_from_the_estimates(committed):
    data = copy.deepcopy(committed)
    data["network"]["estimates"]["cout_f"] = 2.5e-14
    assert block.half(data, "tt", COMMITTED).elements.cout_f == 2.5e-14
    data["network"]["estimates"]["cout_f"] = -1e-15
    with pytest.raises(InputError, match="network.estimates.cout_f must be zero or positive"):
        block.half(data, "tt", COMMITTED)


def garbled_width(data):
    data["network"]["spirals"]["lg"]["w_um"] = "wide"


def missing_turns(data):
    del data["network"]["spirals"]["ll"]["turns"]


def not_a_mapping(data):
    data["network"]["spirals"]["ls"] = [10.0, 2.1, 96.63, 2]


def missing_spiral(data):
    del data["network"]["spirals"]["lp"]


def other_geometry(data):
    data["network"]["spirals"]["lg"]["d_um"] = 200.0


@pytest.mark.parametrize("spoil, words", [
    (garbled_width, "network.spirals.lg: w_um must be a number"),
    (missing_turns, "network.spirals.ll: lacks turns"),
    (not_a_mapping, "network.spirals.ls: must map"),
    (missing_spiral, "has no network.spirals.lp"),
    (other_geometry, "spiral model lg gives"),
])
def test_garbled_spiral_entry_is_refused_with_its_name(committed, spoil, words):
    data = copy.deepcopy(committed)
    spoil(data)
    with pytest.raises(InputError) as caught:
        block.half(data, "tt", COMMITTED)
    say(f"{spoil.__name__}: {caught.value}")
    assert str(COMMITTED) in str(caught.value) and words in str(caught.value)


def no_source(data):
    del data["bias"]["replica"]["source_ua"]


def sink_above_source(data):
    data["bias"]["replica"]["sink_ua"] = 150.0


def no_mb(data):
    del data["devices"]["Mb"]


def wide_fingers(data):
    data["devices"]["Mb"]["w_um"] = 12.0


def no_replica_at_all(data):
    del data["bias"]["replica"]
    data["bias"]["half"].pop("replica_fingers", None)


@pytest.mark.parametrize("spoil, words", [
    (no_source, "bias.replica.source_ua must be a number"),
    (sink_above_source, "source_ua 150 must exceed sink_ua 150"),
    (no_mb, "has no devices.Mb"),
    (wide_fingers, "devices.Mb has fingers of 3 um"),
    (no_replica_at_all, "neither bias.replica nor bias.half.replica_fingers"),
])
def test_bad_replica_is_refused(committed, spoil, words):
    data = with_replica(committed)
    spoil(data)
    with pytest.raises(InputError, match=words):
        block.half(data, "tt", COMMITTED)
    say(f"{spoil.__name__}: refused")

