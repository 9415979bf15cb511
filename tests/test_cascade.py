"""Receiver cascade tests."""

import math

import pytest

from yucsize.equations import cascade

LNA_FACTOR = 2.4
LNA_GAIN_DB = 17.5
LNA_INTERCEPT_V = 0.2
DIFFERENTIAL_OHM = 100.0


def say(text):
    print(text, flush=True)


def test_noise_figure_by_hand():
    # Work the point out by hand: |vout/vs| is half the gain from the LNA input at match
    voltage_gain = 10 ** (17.5 / 20) / 2
    gain = voltage_gain**2
    mixer = 10 ** (19.0 / 10)
    by_hand = 10 * math.log10(2.40 + (mixer - 1) / gain)
    wrong_gain = (10 ** (17.5 / 20)) ** 2
    wrong = 10 * math.log10(2.40 + (mixer - 1) / wrong_gain)
    say(f"|vout/vs| {voltage_gain:.4f}, G {gain:.2f}, mixer F {mixer:.2f}: cascade NF {by_hand:.3f} dB by hand")
    say(f"  with G {wrong_gain:.1f} (square of the gain from the input) {wrong:.3f} dB by hand")
    assert gain == pytest.approx(14.06, abs=0.01) and wrong_gain == pytest.approx(56.2, abs=0.05)
    assert by_hand == pytest.approx(9.0, abs=0.05) and wrong == pytest.approx(5.8, abs=0.05)

    found = cascade.noise_figure_db(cascade.cascade_factor([2.40, mixer], [gain]))
    found_wrong = cascade.noise_figure_db(cascade.cascade_factor([2.40, mixer], [wrong_gain]))
    say(f"  cascade_factor: {found:.3f} dB and {found_wrong:.3f} dB")
    assert found == pytest.approx(by_hand, abs=1e-9)
    assert found_wrong == pytest.approx(wrong, abs=1e-9)


def test_intercept_by_hand():
    # Work out 1/A^2 = 1/A1^2 + G1/A2^2 with A1 = 0.2 V EMF, A2 = 0.5 V at the second input, G1 = 14.06
    inverse = 1 / 0.2**2 + 14.06 / 0.5**2
    by_hand = 1 / math.sqrt(inverse)
    power_dbm = 10 * math.log10(by_hand**2 / (8 * 100) / 1e-3)
    say(f"cascade intercept {by_hand:.5f} V EMF by hand, {power_dbm:.3f} dBm at 100 ohm")
    assert inverse == pytest.approx(25 + 56.24) and by_hand == pytest.approx(0.11095, abs=1e-5)

    found = cascade.cascade_intercept([0.2, 0.5], [14.06])
    say(f"  cascade_intercept: {found:.5f} V, {cascade.intercept_dbm(found, 100):.3f} dBm")
    assert found == pytest.approx(by_hand, rel=1e-12)
    assert cascade.intercept_dbm(found, 100) == pytest.approx(power_dbm, abs=1e-9)
    assert cascade.intercept_amplitude(power_dbm, 100) == pytest.approx(by_hand, rel=1e-12)

    # Check the power of a 0.2 V EMF into 50 ohm, 0.04 / 400 W
    assert cascade.intercept_dbm(0.2, 50) == pytest.approx(-10.0, abs=1e-9)


def test_three_stages_by_hand():
    factor = cascade.cascade_factor([2.0, 5.0, 11.0], [10.0, 4.0])
    amplitude = cascade.cascade_intercept([1.0, 0.5, 0.25], [10.0, 4.0])
    say(f"three stages: F {factor:.4f}, intercept {amplitude:.5f} V")
    assert factor == pytest.approx(2.0 + 4.0 / 10 + 10.0 / 40)
    assert amplitude == pytest.approx((1 + 10 / 0.25 + 40 / 0.0625) ** -0.5)


def test_first_stage_dominates():
    first_db = cascade.noise_figure_db(2.4)
    total_db = cascade.noise_figure_db(cascade.cascade_factor([2.4, 10.0], [1000.0]))
    say(f"NF: stage 1 {first_db:.3f} dB, cascade {total_db:.3f} dB behind a gain of 1000")
    assert abs(total_db - first_db) < 0.1

    first_dbm = cascade.intercept_dbm(0.1, DIFFERENTIAL_OHM)
    total_dbm = cascade.intercept_dbm(cascade.cascade_intercept([0.1, 100.0], [10.0]), DIFFERENTIAL_OHM)
    say(f"IIP3: stage 1 {first_dbm:.3f} dBm, cascade {total_dbm:.3f} dBm with a 100 V second stage")
    assert abs(total_dbm - first_dbm) < 0.01


def test_second_stage_dominates():
    first_db = cascade.noise_figure_db(1.2)
    second_db = cascade.noise_figure_db(1 + (79.4 - 1) / 2.0)
    total_db = cascade.noise_figure_db(cascade.cascade_factor([1.2, 79.4], [2.0]))
    say(f"NF: stage 1 {first_db:.3f} dB, stage 2 referred {second_db:.3f} dB, cascade {total_db:.3f} dB")
    assert total_db - first_db > 10
    assert abs(total_db - second_db) < 0.1

    first_dbm = cascade.intercept_dbm(10.0, DIFFERENTIAL_OHM)
    second_dbm = cascade.intercept_dbm(0.5 / math.sqrt(100.0), DIFFERENTIAL_OHM)
    total_dbm = cascade.intercept_dbm(cascade.cascade_intercept([10.0, 0.5], [100.0]), DIFFERENTIAL_OHM)
    say(f"IIP3: stage 1 {first_dbm:.3f} dBm, stage 2 referred {second_dbm:.3f} dBm, cascade {total_dbm:.3f} dBm")
    assert first_dbm - total_dbm > 20
    assert abs(total_dbm - second_dbm) < 0.01


def lna_with_mixer(gain_scale):
    """Cascade NF and IIP3 of the LNA and the behavioural mixer, with the LNA's G scaled and the mixer fixed."""
    voltage_gain = 10 ** (LNA_GAIN_DB / 20) / 2
    mixer_factor, mixer_intercept_v = cascade.behavioural_mixer(voltage_gain, LNA_INTERCEPT_V)
    gain = cascade.power_gain(voltage_gain) * gain_scale
    figure_db = cascade.noise_figure_db(cascade.cascade_factor([LNA_FACTOR, mixer_factor], [gain]))
    intercept_v = cascade.cascade_intercept([LNA_INTERCEPT_V, mixer_intercept_v], [gain])
    intercept_dbm = cascade.intercept_dbm(intercept_v, DIFFERENTIAL_OHM)
    say(f"G x {gain_scale}: G {gain:.2f}, mixer F {mixer_factor:.2f} and {mixer_intercept_v:.4f} V at its input, "
        f"cascade NF {figure_db:.3f} dB, IIP3 {intercept_dbm:.3f} dBm")
    return figure_db, intercept_dbm


def test_gain_moves_the_cascade():
    say(f"LNA F {LNA_FACTOR}, {LNA_GAIN_DB} dB from its input, EMF intercept {LNA_INTERCEPT_V} V "
        f"({cascade.intercept_dbm(LNA_INTERCEPT_V, DIFFERENTIAL_OHM):.2f} dBm at 100 ohm)")
    figure_db, intercept_dbm = lna_with_mixer(1.0)
    assert figure_db == pytest.approx(9.02, abs=0.01)

    # Check the mixer's term of Equation 2 against the LNA's
    voltage_gain = 10 ** (LNA_GAIN_DB / 20) / 2
    mixer_intercept_v = cascade.behavioural_mixer(voltage_gain, LNA_INTERCEPT_V)[1]
    ratio = cascade.power_gain(voltage_gain) / mixer_intercept_v**2 * LNA_INTERCEPT_V**2
    say(f"  mixer's term of Equation 2 is {ratio:.3f} times the LNA's")
    assert ratio == pytest.approx(30.0)
    assert intercept_dbm == pytest.approx(cascade.intercept_dbm(LNA_INTERCEPT_V, DIFFERENTIAL_OHM)
                                          - 10 * math.log10(31), abs=1e-9)
    moved = {}
    for scale in (2.0, 0.5):
        moved[scale] = lna_with_mixer(scale)
        moved_db, moved_dbm = moved[scale]
        say(f"  G x {scale} moves NF by {moved_db - figure_db:+.3f} dB, IIP3 by {moved_dbm - intercept_dbm:+.3f} dB")
        assert abs(moved_db - figure_db) > 0.5
        assert abs(moved_dbm - intercept_dbm) > 0.5

    # Check the intercept's moves by hand, 10 log10(61/31) and 10 log10(31/16)
    assert moved[2.0][1] - intercept_dbm == pytest.approx(-10 * math.log10(61 / 31), abs=1e-9)
    assert moved[0.5][1] - intercept_dbm == pytest.approx(10 * math.log10(31 / 16), abs=1e-9)

    # Check the direction, more gain lowering both the NF and the IIP3
    assert moved[2.0][0] < figure_db < moved[0.5][0]
    assert moved[2.0][1] < intercept_dbm < moved[0.5][1]


def test_behavioural_mixer():
    factor, intercept_v = cascade.behavioural_mixer(3.75, 0.2)
    say(f"mixer at |vout/vs| 3.75 behind a 0.2 V LNA: F {factor:.3f}, {intercept_v:.4f} V at its input")
    assert factor == pytest.approx(10**1.9)
    assert intercept_v == pytest.approx(0.75 / math.sqrt(30))
    assert cascade.behavioural_mixer(3.75, 0.2, term_ratio=1.0)[1] == pytest.approx(0.75)
    assert cascade.behavioural_mixer(3.75, 0.2, nf_db=0.0)[0] == 1.0
    for arguments, name in (((0.0, 0.2), "voltage gain"), ((3.75, -0.2), "LNA intercept"),
                            ((3.75, 0.2, -0.001), "noise figure"), ((math.nan, 0.2), "voltage gain"),
                            ((3.75, 0.2, 19.0, 0.0), "term ratio")):
        with pytest.raises(ValueError, match=f"^{name}"):
            cascade.behavioural_mixer(*arguments)


def test_noise_factor_limits():
    say("noise factor 1.0 passes, 0.9999 fails, in a list and alone")
    assert cascade.cascade_factor([1.0, 1.0], [10.0]) == 1.0
    assert cascade.noise_figure_db(1.0) == 0.0
    for factors in ([0.9999, 2.0], [2.0, 0.9999], [math.nan, 2.0], [2.0, math.inf]):
        with pytest.raises(ValueError, match=r"^factors\["):
            cascade.cascade_factor(factors, [10.0])
    with pytest.raises(ValueError, match="^noise factor"):
        cascade.noise_figure_db(0.9999)


def test_gain_limits():
    say("gain 1e-12 passes, 0, negative, nan and inf fail")
    assert cascade.cascade_factor([2.0, 2.0], [1e-12]) > 1e11
    assert cascade.cascade_intercept([1.0, 1.0], [1e-12]) == pytest.approx(1.0)
    for gain in (0.0, -1.0, math.nan, math.inf):
        with pytest.raises(ValueError, match=r"^gains\[0\]"):
            cascade.cascade_factor([2.0, 2.0], [gain])
        with pytest.raises(ValueError, match=r"^gains\[0\]"):
            cascade.cascade_intercept([1.0, 1.0], [gain])
    with pytest.raises(ValueError, match="^gain"):
        cascade.gain_db(0.0)
    with pytest.raises(ValueError, match="^voltage gain"):
        cascade.power_gain(0.0)


def test_amplitude_limits():
    say("amplitude 1e-12 passes, 0, negative, nan and inf fail")
    assert cascade.cascade_intercept([1e-12, 1.0], [1.0]) == pytest.approx(1e-12)
    for amplitude in (0.0, -0.1, math.nan, math.inf):
        with pytest.raises(ValueError, match=r"^amplitudes\[1\]"):
            cascade.cascade_intercept([1.0, amplitude], [1.0])
        with pytest.raises(ValueError, match="^amplitude"):
            cascade.intercept_dbm(amplitude, 50.0)
    with pytest.raises(ValueError, match="^rs"):
        cascade.intercept_dbm(0.2, 0.0)
    with pytest.raises(ValueError, match="^power"):
        cascade.intercept_amplitude(math.nan, 50.0)


def test_list_lengths():
    say("gains one short, one long and empty stage lists")
    assert cascade.cascade_factor([2.0], []) == 2.0
    assert cascade.cascade_intercept([0.3], []) == pytest.approx(0.3)
    for gains in ([], [10.0, 10.0]):
        with pytest.raises(ValueError, match="gains must hold 1 entries for 2 stages"):
            cascade.cascade_factor([2.0, 3.0], gains)
        with pytest.raises(ValueError, match="gains must hold 1 entries for 2 stages"):
            cascade.cascade_intercept([1.0, 1.0], gains)
    with pytest.raises(ValueError, match="at least one stage"):
        cascade.cascade_factor([], [])
    with pytest.raises(ValueError, match="at least one stage"):
        cascade.cascade_intercept([], [])
