"""Half-circuit noise model tests."""

import math
from dataclasses import replace

import numpy as np
import pytest
from scipy.constants import Boltzmann

from yucsize import gmid, ngspice
from yucsize.equations import half
from yucsize.equations.noise import equation7
from halfcase import CASE, load_case, operating_point, render

CURRENT_A = 2.55e-3
VDS_V = 0.45
LENGTH_UM = 0.13
FINGERS = 88
FREQUENCY_HZ = 4e9
CEX_F = 60e-15
REFERENCE_K = 290.0
REDUCTION_TOLERANCE = 0.01
SIMULATION_TOLERANCE = 0.30
CHECK_HZ = (3.1e9, 4e9, 5e9)
REDUCED = half.LOSSES | {"rg", "cgd", "cgb", "pad", "gate net", "shunt", "cc", "cascode noise"}
OUTPUT = "half.txt"
NOISE_HEADER = ["frequency", "inoise_spectrum"]


def say(text):
    print(text, flush=True)




def show_shares(shares, factor):
    for name, share in sorted(shares.items(), key=lambda item: -abs(item[1])):
        say(f"    {name:>16}: {share:+.4f} of F - 1 ({share / (factor - 1):+6.1%})")


# Reduction to Equation 7
@pytest.mark.parametrize("corner", gmid.corner_names())
def test_reduction_gives_equation7(corner):
    tables = gmid.load(gmid.DEVICE, corner)
    vgs = tables.vgs_for(CURRENT_A, VDS_V, LENGTH_UM, FINGERS)
    point = tables.at(vgs, VDS_V, LENGTH_UM, FINGERS)
    ct = point.cgs_total_f + CEX_F
    elements = load_case().elements
    elements = replace(elements, cex_f=CEX_F, ls_h=elements.rs_ohm * ct / point.gm_s)

    # Equation 7 takes the device at 290 K, so the model's device noise is at the reference too.
    # The cascode is noiseless and without gds, so its point only sets how M1's current reaches the output.
    model = half.HalfCircuit(elements, point, point, without=REDUCED, correlation=0.4j, device_temp_k=REFERENCE_K)
    factor, reactance = model.minimized_factor(FREQUENCY_HZ)
    expected = equation7(point.gm_s, point.alpha, point.gamma, point.delta, point.cgs_f, ct, elements.rs_ohm,
                         FREQUENCY_HZ)
    error = (factor - 1) / (expected - 1) - 1
    say(f"{corner}: VGS {vgs:.4f} V, gm {point.gm_s * 1e3:.2f} mS, Ct {ct * 1e15:.1f} fF, Ls {elements.ls_h * 1e12:.1f} pH; "
        f"F - 1 {factor - 1:.5f} from the model at X {reactance:.1f} ohm, {expected - 1:.5f} from Equation 7 ({error:+.2e})")
    assert abs(error) <= REDUCTION_TOLERANCE, (f"reduced half model gives F - 1 = {factor - 1:.5f} at {corner}, "
                                               f"Equation 7 {expected - 1:.5f}")


def test_reduction_optimum_is_a_minimum():
    tables = gmid.load(gmid.DEVICE, "tt")
    point = tables.at(tables.vgs_for(CURRENT_A, VDS_V, LENGTH_UM, FINGERS), VDS_V, LENGTH_UM, FINGERS)
    ct = point.cgs_total_f + CEX_F
    elements = load_case().elements
    elements = replace(elements, cex_f=CEX_F, ls_h=elements.rs_ohm * ct / point.gm_s)
    model = half.HalfCircuit(elements, point, point, without=REDUCED, correlation=0.4j, device_temp_k=REFERENCE_K)
    factor, reactance = model.minimized_factor(FREQUENCY_HZ)
    around = [model.noise_factor(FREQUENCY_HZ, reactance + step).factor for step in (-5.0, 5.0)]
    say(f"F {factor:.6f} at X {reactance:.2f} ohm, {around[0]:.6f} and {around[1]:.6f} 5 ohm either side")
    assert all(value > factor for value in around)


# Second simulation of the predicted NF
@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    case = load_case()
    say(f"simulating the test half of {CASE.name} at {case.corner}")
    m1, m2, m2_as_read = operating_point(tmp_path_factory.mktemp("half_op"), case)

    folder = tmp_path_factory.mktemp("half_noise")
    noise, warnings = ngspice.run(folder, "half_noise.sp", render(case, case.elements, "noise", OUTPUT), OUTPUT, NOISE_HEADER,
                                  rows=half.BAND_POINTS)
    for warning in warnings:
        say(f"  ngspice: {warning}")
    assert np.allclose(noise[:, 0], half.band_grid(), rtol=1e-9), "ngspice's noise grid is not the model's band grid"

    reference = 4 * Boltzmann * REFERENCE_K * case.elements.rs_ohm
    return {
        "frequency": noise[:, 0],
        "excess": noise[:, 1] / reference,
        "model": half.HalfCircuit(case.elements, m1, m2),
        "model as read": half.HalfCircuit(case.elements, m1, m2_as_read),
    }


def compare(label, simulated_excess, model_excess):
    error = model_excess / simulated_excess - 1
    say(f"  {label}: F - 1 ngspice {simulated_excess:.4f}, model {model_excess:.4f} ({error:+.1%})")
    return error


@pytest.mark.parametrize("frequency_hz", CHECK_HZ)
def test_model_matches_simulation(simulated, frequency_hz):
    index = int(np.argmin(np.abs(simulated["frequency"] - frequency_hz)))
    assert simulated["frequency"][index] == pytest.approx(frequency_hz, rel=1e-9)
    result = simulated["model"].noise_factor(frequency_hz)
    as_read = simulated["model as read"].noise_factor(frequency_hz)
    excess = simulated["excess"][index]
    error = compare(f"{frequency_hz / 1e9:g} GHz", excess, result.factor - 1)
    compare(f"{frequency_hz / 1e9:g} GHz, M2 at its VGS as read", excess, as_read.factor - 1)
    show_shares(result.shares, result.factor)
    assert abs(error) <= SIMULATION_TOLERANCE, (f"half noise model disagrees with ngspice at {frequency_hz:g} Hz: "
                                                f"F - 1 {result.factor - 1:.4f} against {excess:.4f}")


def test_band_maximum_matches_simulation(simulated):
    index = half.worst(simulated["frequency"], simulated["excess"])
    excess = simulated["excess"][index]
    worst = simulated["model"].predicted_nf_db()
    say(f"  band maximum: ngspice NF {10 * math.log10(1 + excess):.3f} dB at {simulated['frequency'][index] / 1e9:.2f} GHz, "
        f"model {worst.nf_db:.3f} dB at {worst.frequency_hz / 1e9:.2f} GHz")
    error = compare("band maximum", excess, worst.factor - 1)
    show_shares(worst.shares, worst.factor)
    assert sum(worst.shares.values()) == pytest.approx(worst.factor - 1, rel=1e-9)
    assert abs(error) <= SIMULATION_TOLERANCE, (f"half noise model disagrees with ngspice on the band maximum: "
                                                f"F - 1 {worst.factor - 1:.4f} against {excess:.4f}")


# Band maximum
@pytest.mark.parametrize("factors, expected", [([3.0, 2.0, 1.0], 0), ([1.0, 2.0, 3.0], 2), ([1.0, 3.0, 3.0], 1)])
def test_worst_takes_the_highest_point(factors, expected):
    say(f"band maximum of {factors}")
    assert half.worst([3.1e9, 4e9, 5e9], factors) == expected


def test_worst_refuses_a_bad_grid():
    say("band maximum of a NaN and of unequal lengths")
    with pytest.raises(ValueError, match="not a number"):
        half.worst([3.1e9, 5e9], [1.0, math.nan])
    with pytest.raises(ValueError, match="2 frequencies against 3"):
        half.worst([3.1e9, 5e9], [1.0, 2.0, 3.0])


# Refusals
def test_missing_element_is_refused():
    values = vars(load_case().elements).copy()
    del values["lg_h"]
    say("building the half without lg_h")
    with pytest.raises(ValueError, match="lg_h is missing"):
        half.Elements.from_mapping(values)
    values["lg_h"] = None
    with pytest.raises(ValueError, match="lg_h is missing"):
        half.Elements.from_mapping(values)


@pytest.mark.parametrize("value", [math.nan, math.inf, "5.2e-9"])
def test_non_finite_element_is_refused(value):
    say(f"building the half with lg_h = {value!r}")
    with pytest.raises(ValueError, match="lg_h must be a finite number"):
        replace(load_case().elements, lg_h=value)


@pytest.mark.parametrize("name", ["lg_h", "cex_f", "rg_ohm"])
def test_negative_element_is_refused(name):
    say(f"building the half with {name} = -1e-12")
    with pytest.raises(ValueError, match=f"{name} must be"):
        replace(load_case().elements, **{name: -1e-12})


def test_unknown_element_and_part_are_refused():
    elements = load_case().elements
    say("building the half with an unknown element and an unknown part")
    with pytest.raises(ValueError, match="unknown element lx_h"):
        half.Elements.from_mapping({**vars(elements), "lx_h": 1e-9})
    point = gmid.load(gmid.DEVICE, "tt").at(0.55, VDS_V, LENGTH_UM, FINGERS)
    with pytest.raises(ValueError, match="unknown parts lx"):
        half.HalfCircuit(elements, point, point, without={"lx"})


@pytest.mark.parametrize("frequency_hz, inside", [(3.1e9 * (1 - 1e-6), False), (3.1e9, True), (5e9, True),
                                                  (5e9 * (1 + 1e-6), False)])
def test_frequency_outside_band_is_refused(frequency_hz, inside):
    elements = load_case().elements
    point = gmid.load(gmid.DEVICE, "tt").at(0.55, VDS_V, LENGTH_UM, FINGERS)
    model = half.HalfCircuit(elements, point, point)
    say(f"noise factor at {frequency_hz:.7g} Hz, inside the band: {inside}")
    if inside:
        assert model.noise_factor(frequency_hz).factor > 1
    else:
        with pytest.raises(ValueError, match="outside the band grid"):
            model.noise_factor(frequency_hz)
        with pytest.raises(ValueError, match="outside the band grid"):
            model.minimized_factor(frequency_hz)
