"""Transient bench measurement tests."""

import math

import pytest

import test_startup_measure as startup_cases
import test_twotone as twotone_cases
from test_bench import FAULTS, environment, measure, measured, refusal, say, write_op
from yucsize import measure as measurement
from yucsize import twotone

OUTPUTS = {"iip3": ["op.txt", "levels.txt", "tone_low.txt", "tone_high.txt"],
           "startup": ["op.txt", "settled.txt", "startup.txt"]}

# The synthetic envelopes rise from startup_cases.EN_S, and the bench times from EN's crossing
EN_OFFSET_S = measurement.EN_CROSSING_S - startup_cases.EN_S


def startup_folder(folder, tau_s=30e-9, after_en_s=measurement.STARTUP_STOP_S - startup_cases.EN_S):
    folder.mkdir(exist_ok=True)
    write_op(folder)
    startup_cases.write_settled(folder / "settled.txt", stop_s=measurement.SETTLED_STOP_S)
    startup_cases.write_run(folder / "startup.txt", after_en_s, startup_cases.exponential(tau_s))
    return folder


def iip3_folder(folder, im3_dbc=(-74.0, -77.0)):
    twotone_cases.write_run(folder, im3_dbc=im3_dbc)
    write_op(folder)
    return folder


def test_startup_bench_times_from_en(tmp_path):
    tau_s = 30e-9
    values, _ = measured("startup", startup_folder(tmp_path, tau_s))
    hand_ns = (startup_cases.READY_PER_TAU * tau_s - EN_OFFSET_S) * 1e9
    say(f"  t_ready {values['t_ready_ns']:.3f} ns against {hand_ns:.3f} ns by hand")
    assert values["t_ready_ns"] == pytest.approx(hand_ns, abs=startup_cases.PERIOD_S * 1e9)
    assert values["settled_amplitude_mv"] == pytest.approx(startup_cases.AMPLITUDE_V * 1e3, rel=1e-3)
    assert abs(values["final_level_db"]) < 0.01


def test_startup_bench_refuses_a_slow_block(tmp_path):
    # Give a 120 ns time constant, which ends the run 245 ns after EN still short of the band
    err = refusal("startup", startup_folder(tmp_path, 120e-9))
    assert "outside the 1 dB band" in err


def test_startup_bench_refuses_a_short_run(tmp_path):
    err = refusal("startup", startup_folder(tmp_path, after_en_s=230e-9))
    assert "under the 240 ns" in err


def test_iip3_bench_prints_the_worse_product(tmp_path):
    values, _ = measured("iip3", iip3_folder(tmp_path))
    hand_dbm = twotone.LEVELS_DBM[0] + 74.0 / 2
    say(f"  iip3 {values['iip3_dbm']:.4f} dBm against {hand_dbm:.4f} dBm by hand")
    assert values["iip3_dbm"] == pytest.approx(hand_dbm, abs=0.01)
    assert values["iip3_product_hz"] == pytest.approx(twotone_cases.TONE_HZ - 3 * twotone.SPACING_HZ)
    assert math.isfinite(values["vb_v"])


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("name, output", [(name, output) for name, outputs in OUTPUTS.items() for output in outputs])
def test_broken_output_is_refused(tmp_path, name, output, fault):
    say(f"{name} bench with {output} {fault.replace('_', ' ')}")
    folder = startup_folder(tmp_path) if name == "startup" else iip3_folder(tmp_path)
    FAULTS[fault](folder / output)
    assert refusal(name, folder).startswith(f"error: {folder / output}: ")


@pytest.mark.parametrize("name", OUTPUTS)
def test_missing_tone_frequency_is_refused(tmp_path, name):
    folder = startup_folder(tmp_path) if name == "startup" else iip3_folder(tmp_path)
    variables = {key: value for key, value in environment(folder).items() if key != "SIGNOFF_F_TONE"}
    code, figures, err = measure(name, folder, variables)
    say(f"  {name}: exit {code}, {err.strip()}")
    assert code != 0 and figures == {} and "SIGNOFF_F_TONE" in err
