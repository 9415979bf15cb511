"""Cascade check with a behavioural mixer."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import measure, ngspice, spec, twotone, views
from .equations import cascade
from .errors import InputError
from .spec import ROOT

RUNS = ROOT / "build" / "cascade"
CELLS = ROOT / "build" / "views"
SPIRAL_MODEL = ROOT / "models" / "inductor2.spice"
CORNER = "tt"
STAGES = ("lna", "mixer", "cascade")
OUTPUTS = ["noise.txt", "ac.txt", "levels.txt", "tone_low.txt", "tone_high.txt"]
AC_HEADER = ["frequency", "out_re", "out_im"]
TOLERANCE_DB = 0.5
WRONG_GAINS = (2.0, 0.5)

# Conversion gain of the behavioural mixer, which sets no figure of the check
MIXER_GAIN = 1.0


class Mixer(NamedTuple):
    """The behavioural mixer: its gate's noise resistance and the cubic v = gain u - cubic u^3."""

    noise_ohm: float
    gain: float
    cubic: float

    def closed_form_v(self):
        return math.sqrt(4 * self.gain / (3 * self.cubic))


class Stage(NamedTuple):
    """One stage's figures at f_tone: noise factor, |vout / vs| and EMF intercept amplitude."""

    factor: float
    voltage_gain: float
    intercept_v: float

    @property
    def figure_db(self):
        return cascade.noise_figure_db(self.factor)


class Judgement(NamedTuple):
    gain_scale: float
    nf_db: float
    iip3_dbm: float
    nf_error_db: float
    iip3_error_db: float


def say(text):
    print(text, flush=True)


def settings():
    """The corner and the specification's source, load, band and tone."""
    data = spec.load_spec()
    corner = spec.corner(CORNER)
    return corner, {
        "rs_diff": float(data["source"]["rs_diff_ohm"]), "cmix": float(data["load"]["cmix_f"]),
        "iref": float(data["bias"]["iref_a"]), "f_tone": float(data["band"]["f_tone_hz"]),
        "f_low": float(data["band"]["f_low_hz"]), "f_high": float(data["band"]["f_high_hz"]),
    }


def render(stage, mixer=None, cells=CELLS):
    """The deck of one stage: the schematic alone, the mixer alone or the two in cascade."""
    if stage not in STAGES:
        raise ValueError(f"stage {stage!r} is none of {', '.join(STAGES)}")
    if (mixer is None) != (stage == "lna"):
        raise ValueError(f"stage {stage} {'takes no' if stage == 'lna' else 'needs a'} mixer")
    corner, values = settings()
    bits = [{"index": index, "high": bool(views.NOMINAL_CODE >> index & 1)} for index in range(views.CODE_BITS)]
    nets = {"rfinp": "rfinp", "rfinn": "rfinn", "outp": "outp", "outn": "outn", "en": "en", "iref": "iref",
            "d": [f"d{index}" for index in range(views.CODE_BITS)]}
    cells = [Path(cells) / f"{name}.spice" for name in ("lna_input", "lna_core", "uwb_lna")]
    for path in (*cells, SPIRAL_MODEL):
        if not path.is_file():
            raise InputError(path, "is missing; run make views")
    return views.environment().get_template("cascade.sp.j2").render(
        stage=stage, mixer=mixer, nets=nets, bits=bits, code=views.NOMINAL_CODE,
        libraries=corner.lib_lines(), temp_c=f"{corner.temp_c:g}", vdd=f"{corner.vdd_v:g}",
        topmetal_rsh_factor=f"{corner.topmetal_rsh_factor:g}", spiral_model=SPIRAL_MODEL, cells=cells,
        points=views.FREQUENCY_POINTS, spacing=f"{twotone.SPACING_HZ:g}",
        powers=[views.watts(level) for level in twotone.LEVELS_DBM], step=f"{twotone.STEP_S:g}",
        start=f"{twotone.SETTLE_S - twotone.STEP_S:g}", stop=f"{twotone.SETTLE_S + twotone.WINDOW_S:g}",
        **{name: f"{value:.12g}" for name, value in values.items()})


def at_tone(path, frequency, values, tone_hz):
    """A quantity of a sweep at the tone, which must lie inside the sweep."""
    measure.check_sweep(path, frequency)
    if not frequency[0] <= tone_hz <= frequency[-1]:
        raise InputError(path, f"sweeps {frequency[0]:.9g} to {frequency[-1]:.9g} Hz, which does not hold the "
                               f"tone at {tone_hz:.9g} Hz")
    return float(np.interp(tone_hz, frequency, values))


def read_stage(folder, tone_hz, rs_ohm):
    """A stage's noise factor, |vout / vs| and EMF intercept amplitude at the tone, from its run folder."""
    folder = Path(folder)
    frequency, density = measure.read_noise(folder / "noise.txt")
    inoise = at_tone(folder / "noise.txt", frequency, density, tone_hz)
    factor = 10 ** (float(measure.noise_figure_db(tone_hz, inoise, rs_ohm)) / 10)
    data = ngspice.read_columns(folder / "ac.txt", AC_HEADER)
    magnitude = np.hypot(data[:, 1], data[:, 2])
    voltage_gain = at_tone(folder / "ac.txt", data[:, 0], magnitude, tone_hz)
    if not voltage_gain > 0:
        raise InputError(folder / "ac.txt", f"|vout / vs| is {voltage_gain:g} at the tone")
    intercept_dbm = twotone.figures(folder, tone_hz, rs_ohm)["iip3_dbm"]
    return Stage(factor, voltage_gain, cascade.intercept_amplitude(intercept_dbm, rs_ohm))


def run(stage, folder, mixer=None):
    """Run one stage in its own folder and read its figures."""
    _, values = settings()
    say(f"running stage {stage} at {CORNER} in {folder}")
    warnings = ngspice.run_deck(folder, "cascade.sp", render(stage, mixer), OUTPUTS)
    for warning in sorted(set(warnings)):
        say(f"  ngspice: {warning}")
    result = read_stage(folder, values["f_tone"], values["rs_diff"])
    say(f"  {stage}: NF {result.figure_db:.3f} dB, |vout/vs| {result.voltage_gain:.4f}, IIP3 "
        f"{cascade.intercept_dbm(result.intercept_v, values['rs_diff']):.3f} dBm ({result.intercept_v:.4f} V EMF)")
    return result


def mixer_for(lna, rs_ohm):
    """The mixer whose noise figure is about 19 dB at rs_ohm and whose term of Equation 2 is 30 times the LNA's."""
    factor, intercept_v = cascade.behavioural_mixer(lna.voltage_gain, lna.intercept_v)
    return Mixer(noise_ohm=(factor - 1) * rs_ohm, gain=MIXER_GAIN, cubic=4 * MIXER_GAIN / (3 * intercept_v**2))


def predicted(lna, mixer, gain_scale=1.0):
    """Equations 1 and 2 for the two stages, with G = |vout / vs|^2 of the LNA scaled by gain_scale."""
    gain = cascade.power_gain(lna.voltage_gain) * gain_scale
    factor = cascade.cascade_factor([lna.factor, mixer.factor], [gain])
    intercept_v = cascade.cascade_intercept([lna.intercept_v, mixer.intercept_v], [gain])
    return cascade.noise_figure_db(factor), intercept_v


def judge(lna, mixer, chain, rs_ohm, tolerance_db=TOLERANCE_DB, wrong_gains=WRONG_GAINS):
    """Equations 1 and 2 against the simulated cascade, with G as it is and scaled by each wrong gain.

    Returns the judgements, G as it is first, and the reasons the check fails: a miss past
    tolerance_db with G as it is, or a wrong G whose NF or IIP3 lies within it.
    """
    chain_dbm = cascade.intercept_dbm(chain.intercept_v, rs_ohm)
    judgements, reasons = [], []
    for scale in (1.0, *wrong_gains):
        nf_db, intercept_v = predicted(lna, mixer, scale)
        iip3_dbm = cascade.intercept_dbm(intercept_v, rs_ohm)
        item = Judgement(scale, nf_db, iip3_dbm, chain.figure_db - nf_db, chain_dbm - iip3_dbm)
        judgements.append(item)
        if scale == 1.0:
            for name, error in (("NF", item.nf_error_db), ("IIP3", item.iip3_error_db)):
                if abs(error) > tolerance_db:
                    reasons.append(f"cascade {name} lies {error:+.3f} dB from Equations 1 and 2, past "
                                   f"{tolerance_db:g} dB")
        else:
            for name, error in (("NF", item.nf_error_db), ("IIP3", item.iip3_error_db)):
                if not abs(error) > tolerance_db:
                    reasons.append(f"with G x {scale:g} the cascade {name} still lies within {tolerance_db:g} dB "
                                   f"({error:+.3f} dB), so a wrong G would pass")
    return judgements, reasons


def check(runs=RUNS):
    _, values = settings()
    rs_ohm = values["rs_diff"]
    lna = run("lna", Path(runs) / "lna")
    mixer = mixer_for(lna, rs_ohm)
    say(f"mixer: {mixer.noise_ohm:.1f} ohm at its gate, gain {mixer.gain:g}, cubic {mixer.cubic:.6g} V^-2, "
        f"intercept {mixer.closed_form_v():.4f} V at its gate in closed form")
    alone = run("mixer", Path(runs) / "mixer", mixer)
    say(f"  mixer alone: intercept {alone.intercept_v:.4f} V against {mixer.closed_form_v():.4f} V in closed form, "
        f"gain {alone.voltage_gain:.4f} against {mixer.gain:g}")
    chain = run("cascade", Path(runs) / "cascade", mixer)
    judgements, reasons = judge(lna, alone, chain, rs_ohm)
    say(f"cascade simulated: NF {chain.figure_db:.3f} dB, IIP3 {cascade.intercept_dbm(chain.intercept_v, rs_ohm):.3f} dBm")
    for item in judgements:
        say(f"  Equations 1 and 2 with G x {item.gain_scale:g}: NF {item.nf_db:.3f} dB ({item.nf_error_db:+.3f} dB "
            f"off), IIP3 {item.iip3_dbm:.3f} dBm ({item.iip3_error_db:+.3f} dB off)")
    return reasons


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize.cascade_bench",
                                     description="Hold the simulated cascade of uwb_lna and a behavioural mixer "
                                                 "against Equations 1 and 2.")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the three stages' run folders")
    args = parser.parse_args(argv)
    try:
        reasons = check(args.runs)
    except (InputError, ValueError, ArithmeticError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 2
    if reasons:
        print("refused: " + "; ".join(reasons), file=sys.stderr, flush=True)
        return 1
    print(f"accepted: the cascade follows Equations 1 and 2 within {TOLERANCE_DB:g} dB, and G doubled or halved "
          f"misses on both figures", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
