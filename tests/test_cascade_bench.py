"""Cascade check tests."""

import math

import numpy as np
import pytest

from yucsize import cascade_bench
from yucsize.cascade_bench import Stage
from yucsize.equations import cascade
from yucsize.errors import InputError

RS_OHM = 100.0
TONE_HZ = 4e9
LNA = Stage(factor=1.8, voltage_gain=3.8, intercept_v=1.1)


def say(text):
    print(text, flush=True)


def mixer_stage(lna=LNA):
    mixer = cascade_bench.mixer_for(lna, RS_OHM)
    factor = 1 + mixer.noise_ohm / RS_OHM
    return mixer, Stage(factor=factor, voltage_gain=mixer.gain, intercept_v=mixer.closed_form_v())


def chain_at(nf_db, iip3_dbm):
    return Stage(factor=10 ** (nf_db / 10), voltage_gain=1.0, intercept_v=cascade.intercept_amplitude(iip3_dbm, RS_OHM))


def exact_chain(lna, mixer):
    nf_db, intercept_v = cascade_bench.predicted(lna, mixer)
    return nf_db, cascade.intercept_dbm(intercept_v, RS_OHM)


def test_mixer_is_set_from_the_lna():
    mixer, stage = mixer_stage()
    term_ratio = cascade.power_gain(LNA.voltage_gain) / stage.intercept_v**2 * LNA.intercept_v**2
    say(f"mixer {mixer.noise_ohm:.1f} ohm at its gate, NF {stage.figure_db:.3f} dB at {RS_OHM:g} ohm, intercept "
        f"{stage.intercept_v:.4f} V, its term of Equation 2 {term_ratio:.3f} times the LNA's")
    assert stage.figure_db == pytest.approx(19.0, abs=1e-9)
    assert term_ratio == pytest.approx(30.0)
    assert mixer.cubic == pytest.approx(4 * mixer.gain / (3 * stage.intercept_v**2))


def test_a_cascade_that_follows_the_equations_holds():
    _, mixer = mixer_stage()
    nf_db, iip3_dbm = exact_chain(LNA, mixer)
    judgements, reasons = cascade_bench.judge(LNA, mixer, chain_at(nf_db, iip3_dbm), RS_OHM)
    for item in judgements:
        say(f"G x {item.gain_scale:g}: NF {item.nf_db:.3f} dB ({item.nf_error_db:+.3f}), IIP3 {item.iip3_dbm:.3f} dBm "
            f"({item.iip3_error_db:+.3f})")
    assert reasons == []
    assert [item.gain_scale for item in judgements] == [1.0, 2.0, 0.5]

    # Check the wrong gains' moves by hand, 10 log10(61/31) and 10 log10(31/16) on the intercept
    assert judgements[1].iip3_error_db == pytest.approx(10 * math.log10(61 / 31), abs=1e-9)
    assert judgements[2].iip3_error_db == pytest.approx(-10 * math.log10(31 / 16), abs=1e-9)


@pytest.mark.parametrize("figure", ["nf", "iip3"])
@pytest.mark.parametrize("offset_db, holds", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_a_cascade_just_past_the_tolerance_fails(figure, offset_db, holds):
    _, mixer = mixer_stage()
    nf_db, iip3_dbm = exact_chain(LNA, mixer)
    chain = chain_at(nf_db + offset_db, iip3_dbm) if figure == "nf" else chain_at(nf_db, iip3_dbm + offset_db)
    _, reasons = cascade_bench.judge(LNA, mixer, chain, RS_OHM)
    say(f"{figure} off by {offset_db:+.2f} dB: {reasons or 'holds'}")
    own = [reason for reason in reasons if "from Equations 1 and 2" in reason]
    assert (own == []) == holds
    if not holds:
        assert own[0].startswith(f"cascade {figure.upper()} lies {offset_db:+.3f} dB")


def test_a_quiet_linear_mixer_cannot_tell_a_wrong_gain():
    # Make both second terms vanish, so that any G gives the LNA's own figures
    mixer = Stage(factor=1.0, voltage_gain=1.0, intercept_v=1e6)
    nf_db, iip3_dbm = exact_chain(LNA, mixer)
    _, reasons = cascade_bench.judge(LNA, mixer, chain_at(nf_db, iip3_dbm), RS_OHM)
    for reason in reasons:
        say(f"  {reason}")
    assert len(reasons) == 4
    assert all("so a wrong G would pass" in reason for reason in reasons)


def test_a_mixer_that_moves_only_the_noise_fails_on_the_intercept():
    _, quiet = mixer_stage()
    mixer = quiet._replace(intercept_v=1e6)
    nf_db, iip3_dbm = exact_chain(LNA, mixer)
    _, reasons = cascade_bench.judge(LNA, mixer, chain_at(nf_db, iip3_dbm), RS_OHM)
    say(f"linear mixer: {reasons}")
    assert reasons and all("IIP3 still lies within" in reason for reason in reasons)


@pytest.mark.parametrize("stage, mixer, message", [
    ("lna", cascade_bench.Mixer(7843.0, 1.0, 2.0), "stage lna takes no mixer"),
    ("cascade", None, "stage cascade needs a mixer"),
    ("mixer", None, "stage mixer needs a mixer"),
    ("nokit", None, "stage 'nokit' is none of"),
])
def test_a_bad_stage_is_refused(stage, mixer, message):
    with pytest.raises(ValueError, match=message):
        cascade_bench.render(stage, mixer)


def test_missing_cells_are_refused(tmp_path):
    with pytest.raises(InputError, match="is missing; run make views"):
        cascade_bench.render("lna", cells=tmp_path)


def write_sweeps(folder, noise=None, ac=None):
    frequency = np.linspace(3.1e9, 5.0e9, 39)
    noise_lines = ["frequency inoise_spectrum"] + [f"{f:.12e} {4e-18:.12e}" for f in frequency]
    ac_lines = ["frequency out_re out_im"] + [f"{f:.12e} {3.8:.12e} {0.0:.12e}" for f in frequency]
    (folder / "noise.txt").write_text("\n".join(noise if noise is not None else noise_lines) + "\n")
    (folder / "ac.txt").write_text("\n".join(ac if ac is not None else ac_lines) + "\n")
    return noise_lines, ac_lines


@pytest.mark.parametrize("case", ["no noise", "no ac", "garbled ac", "short band", "zero gain"])
def test_broken_sweeps_are_refused(tmp_path, case):
    noise, ac = write_sweeps(tmp_path)
    if case == "no noise":
        (tmp_path / "noise.txt").unlink()
    elif case == "no ac":
        (tmp_path / "ac.txt").unlink()
    elif case == "garbled ac":
        write_sweeps(tmp_path, ac=ac[:5] + [ac[5].replace("3.8", "x3.8")] + ac[6:])
    elif case == "short band":
        write_sweeps(tmp_path, noise=noise[:10], ac=ac[:10])
    else:
        write_sweeps(tmp_path, ac=[ac[0]] + [line.replace("3.800000000000e+00", "0.000000000000e+00") for line in ac[1:]])
    with pytest.raises(InputError) as error:
        cascade_bench.read_stage(tmp_path, TONE_HZ, RS_OHM)
    say(f"{case}: {error.value}")
