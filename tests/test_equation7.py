"""Equation 7 and the device noise model tests."""

import math
from dataclasses import replace

import pytest

from yucsize.equations import noise

RS_OHM = 50.0
WORKED = {"gm_s": 31.4e-3, "alpha": 0.8, "gamma": 1.2, "delta": 2.4, "cgs_f": 260e-15, "frequency_hz": 4e9}

# gm, alpha, gamma, delta, Cgs, Cex, frequency, Ls over its matched value
POINTS = [
    (31.4e-3, 0.8, 1.2, 2.4, 260e-15, 0.0, 4.0e9, 1.0),
    (31.4e-3, 0.8, 1.2, 2.4, 260e-15, 240e-15, 4.0e9, 1.0),
    (10e-3, 0.5, 0.7, 0.7, 100e-15, 0.0, 3.1e9, 1.0),
    (60e-3, 1.0, 2.0, 6.0, 400e-15, 400e-15, 5.0e9, 1.0),
    (20e-3, 0.9, 1.0, 2.0, 150e-15, 100e-15, 3.5e9, 1.0),
    (45e-3, 0.6, 1.6, 3.2, 330e-15, 50e-15, 4.5e9, 1.0),
    (15e-3, 0.75, 2.0, 2.0, 400e-15, 400e-15, 3.1e9, 1.0),
    (25e-3, 0.7, 1.4, 4.2, 200e-15, 300e-15, 4.8e9, 0.5),
]


def say(text):
    print(text, flush=True)


def device_at(gm_s, alpha, gamma, delta, cgs_f, cex_f, frequency_hz, ls_scale=1.0, correlation=0.4j):
    """Input device with Ls set so that omega_T Ls = Rs (times ls_scale), omega_T = gm / Ct."""
    ct_f = cgs_f + cex_f
    return noise.Device(gm_s, gm_s / alpha, gamma, delta, cgs_f, ct_f, ls_scale * RS_OHM * ct_f / gm_s, correlation)


def printed(gm_s, alpha, gamma, delta, cgs_f, ct_f, rs_ohm, frequency_hz, sign=1):
    """Equation 7 exactly as printed (no gamma), with sign on its 2|c| p alpha chi terms."""
    p, chi, c, omega = cgs_f / ct_f, math.sqrt(delta / (5 * gamma)), 0.4, 2 * math.pi * frequency_hz
    bracket = 1 + sign * 2 * c * p * alpha * chi + p**2 * alpha**2 * chi**2
    total = p**2 * alpha**2 * chi**2 * (1 - c**2) / bracket + omega**2 * ct_f**2 * rs_ohm**2 * bracket
    return 1 + total / (gm_s * rs_ohm * alpha)


def resonance_ohm(device, frequency_hz):
    omega = 2 * math.pi * frequency_hz
    return 1 / (omega * device.ct_f) - omega * device.ls_h


def worked_figures(cex_f):
    """Equation 7, minimized model, optimum X and resonance X at the worked point."""
    device = device_at(**{**WORKED, "cex_f": cex_f})
    figures = {
        "equation7": noise.equation7(WORKED["gm_s"], WORKED["alpha"], WORKED["gamma"], WORKED["delta"],
                                     WORKED["cgs_f"], device.ct_f, RS_OHM, WORKED["frequency_hz"]) - 1,
        "flipped_equation7": WORKED["gamma"] * (printed(WORKED["gm_s"], WORKED["alpha"], WORKED["gamma"],
                                                        WORKED["delta"], WORKED["cgs_f"], device.ct_f, RS_OHM,
                                                        WORKED["frequency_hz"], sign=-1) - 1),
    }
    best = noise.minimized(device, RS_OHM, WORKED["frequency_hz"])
    flipped = noise.minimized(replace(device, correlation=-0.4j), RS_OHM, WORKED["frequency_hz"])
    resonance = resonance_ohm(device, WORKED["frequency_hz"])
    figures |= {
        "minimized": best.factor - 1,
        "optimum_ohm": best.reactance_ohm,
        "flipped_minimized": flipped.factor - 1,
        "flipped_optimum_ohm": flipped.reactance_ohm,
        "resonance": noise.device_factor(device, RS_OHM, resonance, WORKED["frequency_hz"]) - 1,
        "resonance_ohm": resonance,
    }
    say(f"worked point, Cex {cex_f * 1e15:.0f} fF, Ls {device.ls_h * 1e9:.3f} nH:")
    say(f"  Equation 7 F - 1 {figures['equation7']:.4f}, minimized model (c = +j0.4) {figures['minimized']:.4f} "
        f"at X {figures['optimum_ohm']:.2f} ohm")
    say(f"  resonance X {resonance:.2f} ohm, model F - 1 {figures['resonance']:.4f}")
    say(f"  flipped: Equation 7 F - 1 {figures['flipped_equation7']:.4f}, minimized model (c = -j0.4) "
        f"{figures['flipped_minimized']:.4f} at X {figures['flipped_optimum_ohm']:.2f} ohm")
    return figures


def test_equation7_matches_minimized_model():
    misses = []
    for gm_s, alpha, gamma, delta, cgs_f, cex_f, frequency_hz, ls_scale in POINTS:
        device = device_at(gm_s, alpha, gamma, delta, cgs_f, cex_f, frequency_hz, ls_scale)
        equation = noise.equation7(gm_s, alpha, gamma, delta, cgs_f, device.ct_f, RS_OHM, frequency_hz) - 1
        best = noise.minimized(device, RS_OHM, frequency_hz)
        error = (best.factor - 1) / equation - 1
        say(f"gm {gm_s * 1e3:.1f} mS, alpha {alpha}, gamma {gamma}, delta {delta}, Cgs {cgs_f * 1e15:.0f} fF, "
            f"Cex {cex_f * 1e15:.0f} fF, {frequency_hz / 1e9:.1f} GHz, Ls {device.ls_h * 1e9:.3f} nH: "
            f"Equation 7 F - 1 {equation:.4f}, minimized model {best.factor - 1:.4f} at X {best.reactance_ohm:.2f} ohm, "
            f"error {error * 100:+.3f} %")
        if abs(error) > 0.01:
            misses.append(f"gm {gm_s * 1e3:.1f} mS, Cex {cex_f * 1e15:.0f} fF, {frequency_hz / 1e9:.1f} GHz: "
                          f"F - 1 {equation:.4f} against {best.factor - 1:.4f}")
    assert not misses, "Equation 7 disagrees with the minimized device model: " + "; ".join(misses)


@pytest.mark.parametrize("cex_f, figures", [
    (0.0, {"equation7": 0.293, "minimized": 0.293, "resonance": 0.414,
           "flipped_equation7": 0.328, "flipped_minimized": 0.328}),
    (240e-15, {"equation7": 0.526, "minimized": 0.526, "resonance": 0.549,
               "flipped_equation7": 0.389, "flipped_minimized": 0.389}),
])
def test_worked_figures(cex_f, figures):
    found = worked_figures(cex_f)
    for name, value in figures.items():
        say(f"  {name}: {found[name]:.4f} against {value}")
        assert found[name] == pytest.approx(value, rel=0.005), name


def test_sign_convention_is_told_apart():
    found = worked_figures(0.0)
    say("checking that c = +j0.4 fits only the plus signs and c = -j0.4 only the negated terms")
    assert abs(found["minimized"] / found["equation7"] - 1) < 0.01
    assert abs(found["minimized"] / found["flipped_equation7"] - 1) > 0.05
    assert abs(found["flipped_minimized"] / found["flipped_equation7"] - 1) < 0.01
    assert abs(found["flipped_minimized"] / found["equation7"] - 1) > 0.05


def test_printed_form_is_low_by_gamma():
    arguments = (WORKED["gm_s"], WORKED["alpha"], WORKED["gamma"], WORKED["delta"], WORKED["cgs_f"],
                 WORKED["cgs_f"] + 240e-15, RS_OHM, WORKED["frequency_hz"])
    coded, as_printed = noise.equation7(*arguments) - 1, printed(*arguments) - 1
    say(f"F - 1 coded {coded:.5f}, as printed {as_printed:.5f}, ratio {coded / as_printed:.6f}, "
        f"gamma {WORKED['gamma']}")
    assert coded / as_printed == pytest.approx(WORKED["gamma"], rel=1e-12)


def test_mismatch_form_holds_away_from_the_optimum():
    device = device_at(**{**WORKED, "cex_f": 240e-15})
    frequency_hz = WORKED["frequency_hz"]
    fmin, gn, xopt = noise.split(device, RS_OHM, frequency_hz)
    best = noise.minimized(device, RS_OHM, frequency_hz)
    equation = noise.equation7(WORKED["gm_s"], WORKED["alpha"], WORKED["gamma"], WORKED["delta"],
                               WORKED["cgs_f"], device.ct_f, RS_OHM, frequency_hz) - 1
    say(f"split: Fmin - 1 {fmin - 1:.5f}, gn {gn:.4e} per ohm^2, Xopt {xopt:.3f} ohm; "
        f"minimizer X {best.reactance_ohm:.3f} ohm")
    assert xopt == pytest.approx(best.reactance_ohm, rel=1e-5)
    assert fmin - 1 == pytest.approx(equation, rel=0.01)

    # Step X both ways from the optimum
    for offset_ohm in (-60.0, 45.0, 120.0):
        reactance = xopt + offset_ohm
        model = noise.device_factor(device, RS_OHM, reactance, frequency_hz) - 1
        mismatch = gn * (reactance - xopt) ** 2
        say(f"  X {reactance:.2f} ohm: model F - 1 {model:.4f}, Equation 7 + gn (X - Xopt)^2 "
            f"{equation + mismatch:.4f}, mismatch share {mismatch / model * 100:.1f} %")
        assert mismatch > 0.1 * model
        assert model == pytest.approx(equation + mismatch, rel=0.01)


def test_split_follows_the_correlation():
    say("splitting at c = 0.4 + j0.2 and at c = 0")
    for correlation in (0.4 + 0.2j, 0.0):
        device = device_at(**{**WORKED, "cex_f": 100e-15}, correlation=correlation)
        fmin, gn, xopt = noise.split(device, RS_OHM, WORKED["frequency_hz"])
        best = noise.minimized(device, RS_OHM, WORKED["frequency_hz"])
        say(f"  c = {correlation}: split Fmin - 1 {fmin - 1:.5f} at {xopt:.3f} ohm, "
            f"minimizer {best.factor - 1:.5f} at {best.reactance_ohm:.3f} ohm")
        assert fmin == pytest.approx(best.factor, rel=1e-9)
        assert xopt == pytest.approx(best.reactance_ohm, rel=1e-5)


def good_arguments():
    return {"gm_s": 31.4e-3, "alpha": 0.8, "gamma": 1.2, "delta": 2.4, "cgs_f": 260e-15, "ct_f": 500e-15,
            "rs_ohm": 50.0, "frequency_hz": 4e9, "correlation": 0.4}


@pytest.mark.parametrize("argument, name", [
    ("gm_s", "gm"), ("alpha", "alpha"), ("gamma", "gamma"), ("delta", "delta"), ("cgs_f", "cgs"),
    ("ct_f", "ct"), ("rs_ohm", "rs"), ("frequency_hz", "frequency"),
])
@pytest.mark.parametrize("value", [0.0, -1e-15, math.nan, math.inf])
def test_equation7_refuses(argument, name, value):
    arguments = good_arguments() | {argument: value}
    say(f"Equation 7 with {argument} = {value}")
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        noise.equation7(**arguments)


def test_equation7_limits():
    arguments = good_arguments()
    say("Equation 7 at |c| = 1.0 and 1.0001, ct = cgs and just below")
    assert noise.equation7(**arguments | {"correlation": 1.0}) > 1
    with pytest.raises(ValueError, match="correlation"):
        noise.equation7(**arguments | {"correlation": 1.0001})
    with pytest.raises(ValueError, match="correlation"):
        noise.equation7(**arguments | {"correlation": math.nan})
    assert noise.equation7(**arguments | {"ct_f": arguments["cgs_f"]}) > 1
    with pytest.raises(ValueError, match=r"^ct .* below cgs"):
        noise.equation7(**arguments | {"ct_f": arguments["cgs_f"] * (1 - 1e-9)})


def test_device_limits():
    device = device_at(**{**WORKED, "cex_f": 0.0})
    say("device record at |c| = 1.0 and 1.0001, ct = cgs and just below, and each field at zero")
    assert device.ct_f == device.cgs_f
    assert replace(device, correlation=1j).correlation == 1j
    assert replace(device, correlation=(0.6 + 0.8j)).correlation == 0.6 + 0.8j
    with pytest.raises(ValueError, match="correlation"):
        replace(device, correlation=1.0001j)
    with pytest.raises(ValueError, match="correlation"):
        replace(device, correlation=complex(math.nan, 0.4))
    with pytest.raises(ValueError, match="^ct"):
        replace(device, ct_f=device.cgs_f * (1 - 1e-9))
    for field, name in (("gm_s", "gm"), ("gdo_s", "gdo"), ("gamma", "gamma"), ("delta", "delta"),
                        ("cgs_f", "cgs"), ("ct_f", "ct"), ("ls_h", "ls")):
        with pytest.raises(ValueError, match=rf"^{name}\b"):
            replace(device, **{field: 0.0})
        with pytest.raises(ValueError, match=rf"^{name}\b"):
            replace(device, **{field: math.inf})


def test_model_refuses_bad_source():
    device = device_at(**{**WORKED, "cex_f": 0.0})
    say("device model with Rs, X or frequency out of range")
    for call, name in (
        (lambda: noise.device_factor(device, 0.0, 10.0, 4e9), "rs"),
        (lambda: noise.device_factor(device, 50.0, math.nan, 4e9), "reactance"),
        (lambda: noise.device_factor(device, 50.0, 10.0, -4e9), "frequency"),
        (lambda: noise.minimized(device, math.inf, 4e9), "rs"),
        (lambda: noise.split(device, 50.0, 0.0), "frequency"),
    ):
        with pytest.raises(ValueError, match=rf"^{name}\b"):
            call()


def test_failed_search_is_an_error(monkeypatch):
    device = device_at(**{**WORKED, "cex_f": 0.0})
    say("minimizing with a search that reports failure")

    class Failed:
        success, fun, x, message = False, 1.3, 100.0, "Maximum number of iterations exceeded"

    monkeypatch.setattr(noise, "minimize_scalar", lambda *arguments, **options: Failed())
    with pytest.raises(ArithmeticError, match="Maximum number of iterations"):
        noise.minimized(device, RS_OHM, 4e9)
