"""Two-port stability tests."""

import numpy as np
import pytest

from yucsize import stability


def say(text):
    print(text, flush=True)


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def series_impedance(z_ohm, z0_ohm=50.0):
    """S of a series impedance between two ports of z0_ohm."""
    z = z_ohm / z0_ohm
    return two_port(z / (2 + z), 2 / (2 + z), 2 / (2 + z), z / (2 + z))


def matched_input_reflection(s11, mu_target, s21=2 * np.exp(0.7j)):
    """A two-port with S22 = 0 and a real S11, its S12 chosen so that mu is mu_target.

    With S22 = 0 the denominator is |S12 S21| (|S11| + 1), so mu = (1 - |S11|) / |S12 S21|.
    """
    return two_port(s11, (1 - abs(s11)) / mu_target / s21, s21, 0)


@pytest.mark.parametrize("k", [0.5, 10 ** (-6 / 20), 0.1 * np.exp(-1.2j)])
def test_matched_attenuator(k):
    # S11 = S22 = 0 gives Delta = -S12 S21 and S22 - Delta S11* = 0, so mu = 1 / |k|^2
    hand = 1 / abs(k) ** 2
    value = stability.mu(two_port(0, k, k, 0))[0]
    say(f"matched attenuator of |S21| {abs(k):.6g}: mu {value:.12g}, hand {hand:.12g}")
    assert value == pytest.approx(hand, rel=1e-12)


def test_six_db_pad_gives_four():
    value = stability.mu(two_port(0, 0.5, 0.5, 0))[0]
    say(f"6 dB pad with S21 = 0.5: mu {value:.12g}, hand 4")
    assert value == 4


def test_negative_series_resistance_is_a_miss():
    # z = -0.5: S11 = S22 = -1/3, S21 = S12 = 4/3, Delta = 1/9 - 16/9 = -5/3
    # |S22 - Delta S11*| = |-1/3 - 5/9| = 8/9, |S12 S21| = 16/9, 1 - |S11|^2 = 8/9, so mu = 1/3
    s = series_impedance(-25.0)
    value = stability.mu(s)[0]
    say(f"series -25 ohm between 50 ohm ports: S11 {s[0, 0, 0].real:.6f}, mu {value:.12g}, hand 1/3")
    assert value == pytest.approx(1 / 3, rel=1e-12)
    assert value < 1


def test_input_reflection_past_one_is_a_miss():
    # S22 = 0: mu = (1 - |S11|) / |S12 S21| = (1 - 1.25) / (0.02 * 5) = -2.5
    value = stability.mu(two_port(1.25, 0.02, 5.0, 0))[0]
    say(f"input reflection 1.25 from a negative input resistance: mu {value:.12g}, hand -2.5")
    assert value == pytest.approx(-2.5, rel=1e-12)
    assert value < 1


def test_series_resistance_sits_at_one():
    # A lossy series 25 ohm: S11 = 1/5, S21 = 4/5, Delta = 1/25 - 16/25 = -3/5
    # |S22 - Delta S11*| = |1/5 + 3/25| = 8/25, |S12 S21| = 16/25, 1 - |S11|^2 = 24/25, so mu = 1
    value = stability.mu(series_impedance(25.0))[0]
    say(f"series 25 ohm between 50 ohm ports: mu {value:.12g}, hand 1")
    assert value == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("target", [1 + 1e-3, 1 - 1e-3])
@pytest.mark.parametrize("s11", [0.0, 0.5, -0.3])
def test_just_past_one(target, s11):
    value = stability.mu(matched_input_reflection(s11, target))[0]
    say(f"S11 {s11:g}, S22 0, S12 S21 chosen for mu {target:g}: mu {value:.12g}")
    assert value == pytest.approx(target, rel=1e-12)
    assert (value >= 1) == (target > 1)


@pytest.mark.parametrize("order", [(1.5, 1.2), (1.2, 1.5)], ids=["least_second", "least_first"])
def test_least_of_unequal_values(order):
    s = np.concatenate([matched_input_reflection(0.5, target) for target in order])
    frequency = np.array([1e9, 2e9])
    value, hz = stability.least_mu(frequency, s)
    say(f"mu {order[0]:g} at 1 GHz and {order[1]:g} at 2 GHz: least {value:.12g} at {hz:.4g} Hz")
    assert value == pytest.approx(1.2, rel=1e-12)
    assert hz == frequency[order.index(1.2)]


def test_equal_least_goes_to_the_lower_frequency():
    s = np.concatenate([matched_input_reflection(0.5, target) for target in (1.8, 0.9, 1.4, 0.9, 2.0)])
    frequency = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    value, hz = stability.least_mu(frequency, s)
    say(f"mu 0.9 at 2 and 4 GHz: least {value:.12g} at {hz:.4g} Hz")
    assert value == pytest.approx(0.9, rel=1e-12)
    assert hz == 2e9


@pytest.mark.parametrize("s11", [0.4, 1.0, -1.0j])
def test_zero_denominator_is_refused(s11):
    say(f"S11 {s11}, S22 0 and S12 = S21 = 0: zero denominator")
    with pytest.raises(ValueError, match="zero denominator"):
        stability.mu(two_port(s11, 0, 0, 0))


@pytest.mark.parametrize("s11", [1.0, -1.0j])
def test_zero_denominator_of_a_full_reflection_is_refused(s11):
    say(f"S11 {s11}, S22 0.3, S21 3 and S12 0: zero denominator")
    with pytest.raises(ValueError, match="zero denominator"):
        stability.mu(two_port(s11, 0, 3.0, 0.3))


@pytest.mark.parametrize("denominator, passes", [(2e-12, True), (0.5e-12, False)])
def test_denominator_near_zero(denominator, passes):
    # S11 0.5 and S22 0 give a denominator of 1.5 |S12 S21| and mu = 0.5 / |S12 S21|
    product = denominator / 1.5
    s = two_port(0.5, product / 3e-3, 3e-3, 0)
    say(f"S12 S21 = {product:.3g} and S22 0: denominator {denominator:g}")
    if passes:
        value = stability.mu(s)[0]
        say(f"  mu {value:.6g}, hand {0.5 / product:.6g}")
        assert value == pytest.approx(0.5 / product, rel=1e-9)
    else:
        with pytest.raises(ValueError, match="zero denominator"):
            stability.mu(s)


def test_full_reflection_within_rounding_is_refused():
    # S22 (1 - |S11|^2) = 0.3 x 2e-13 = 6e-14, below the limit
    say("|S11| = 1 - 1e-13, S22 0.3 and S12 = 0")
    with pytest.raises(ValueError, match="zero denominator"):
        stability.mu(two_port(1 - 1e-13, 0, 3.0, 0.3))


@pytest.mark.parametrize("value", [np.nan, np.inf, complex(0, np.nan)])
def test_non_finite_is_refused(value):
    say(f"S21 {value} at the second point")
    s = np.concatenate([two_port(0.1, 0.01, 3, 0.2), two_port(0.1, 0.01, value, 0.2)])
    with pytest.raises(ValueError, match="S matrix 1 holds a value that is not finite"):
        stability.mu(s)
    with pytest.raises(ValueError, match="not finite"):
        stability.least_mu([1e9, 2e9], s)


@pytest.mark.parametrize("shape", [(2, 2), (3, 2), (3, 3, 3), (3, 2, 3), (4,), (3, 2, 2, 1)])
def test_wrong_shape_is_refused(shape):
    say(f"S of shape {shape}")
    with pytest.raises(ValueError, match="shape"):
        stability.mu(np.full(shape, 0.1))


def test_empty_is_refused():
    say("no S matrices")
    with pytest.raises(ValueError, match="no S matrices"):
        stability.mu(np.zeros((0, 2, 2)))
    with pytest.raises(ValueError, match="no S matrices"):
        stability.least_mu([], np.zeros((0, 2, 2)))


def test_text_is_refused():
    say("S given as text")
    with pytest.raises(ValueError, match="must be numbers"):
        stability.mu([[["0.1", "x"], ["3", "0.2"]]])


@pytest.mark.parametrize("frequency, problem", [
    ([1e9], "1 frequencies against 2"), ([1e9, 2e9, 3e9], "3 frequencies against 2"),
    ([1e9, np.nan], "finite"), ([2e9, 1e9], "rise"), ([1e9, 1e9], "rise"), (["1e9", "x"], "numbers")])
def test_bad_frequencies_are_refused(frequency, problem):
    say(f"frequencies {frequency} for two S matrices")
    s = np.concatenate([two_port(0.1, 0.01, 3, 0.2)] * 2)
    with pytest.raises(ValueError, match=problem):
        stability.least_mu(frequency, s)
