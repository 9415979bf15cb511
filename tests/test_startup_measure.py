"""Start-up measurement tests."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from yucsize import measure, spec
from yucsize.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "startup"
TONE_HZ = 4e9
PERIOD_S = 1 / TONE_HZ
EN_S = 5e-9
POINTS_PER_CYCLE = 32
AMPLITUDE_V = 20e-3
PHASE = 0.3

# 1 - exp(-t / tau) reaches 10^(-1/20) of its final value at tau ln(1 / (1 - 10^(-1/20)))
READY_PER_TAU = math.log(1 / (1 - 10 ** (-1 / 20)))


def say(text):
    print(text, flush=True)


def drifting_dc(time_s):
    """An output DC level that moves by 30 mV with a 40 ns time constant after EN."""
    after = np.maximum(time_s - EN_S, 0)
    return 1.05 + 0.03 * (1 - np.exp(-after / 40e-9))


def write_run(path, after_en_s, envelope, start_s=0.0, points_per_cycle=POINTS_PER_CYCLE):
    """Write a tone whose envelope is a function of the time after EN, in wrdata's layout, and return its path."""
    stop_s = EN_S + after_en_s
    points = round((stop_s - start_s) / PERIOD_S * points_per_cycle)
    time = np.linspace(start_s, stop_s, points + 1)
    after = np.maximum(time - EN_S, 0)
    amplitude = envelope(after)
    voltage = drifting_dc(time) + amplitude * np.sin(2 * math.pi * TONE_HZ * time + PHASE)
    lines = [f" {'time':<20}{'v(out)':<20}"] + [f" {t:.12e}  {v:.12e} " for t, v in zip(time, voltage)]
    path.write_text("\n".join(lines) + "\n")
    return path


def exponential(tau_s, final_v=AMPLITUDE_V):
    return lambda after: final_v * (1 - np.exp(-after / tau_s))


def write_settled(path, amplitude_v=AMPLITUDE_V, stop_s=20e-9, ripple_db=0.0):
    """A settled run from the operating point, the tone at a steady amplitude from t = 0."""
    points = round(stop_s / PERIOD_S * POINTS_PER_CYCLE)
    time = np.linspace(0, stop_s, points + 1)
    amplitude = amplitude_v * 10 ** (ripple_db / 20 * np.sin(2 * math.pi * time / 8e-9))
    voltage = 1.08 - 2e-3 * time / stop_s + amplitude * np.sin(2 * math.pi * TONE_HZ * time + PHASE)
    lines = [f" {'time':<20}{'v(out)':<20}"] + [f" {t:.12e}  {v:.12e} " for t, v in zip(time, voltage)]
    path.write_text("\n".join(lines) + "\n")
    return path


def limit_s():
    return float(spec.load_spec()["limits"]["t_ready_max_ns"]) * 1e-9


# Known settling times
@pytest.mark.parametrize("tau_ns, after_en_ns", [(10, 240), (40, 250), (90, 250), (120, 300)])
def test_exponential_envelope_reads_its_settling_time(tmp_path, tau_ns, after_en_ns):
    tau_s = tau_ns * 1e-9
    path = write_run(tmp_path / "startup.txt", after_en_ns * 1e-9, exponential(tau_s))
    result = measure.ready_time(path, AMPLITUDE_V, TONE_HZ, EN_S)
    expected = READY_PER_TAU * tau_s
    say(f"tau {tau_ns} ns over {after_en_ns} ns after EN: t_ready {result.t_ready_s * 1e9:.3f} ns, "
        f"expected {expected * 1e9:.3f} ns ({(result.t_ready_s - expected) * 1e12:+.1f} ps), "
        f"last cycle {20 * math.log10(result.final_v / AMPLITUDE_V):+.3f} dB")
    assert abs(result.t_ready_s - expected) < PERIOD_S


def test_slow_block_reads_as_a_miss(tmp_path):
    say("tau 120 ns over 300 ns after EN against the specification's limit")
    path = write_run(tmp_path / "startup.txt", 300e-9, exponential(120e-9))
    result = measure.ready_time(path, AMPLITUDE_V, TONE_HZ, EN_S)
    say(f"  t_ready {result.t_ready_s * 1e9:.3f} ns against {limit_s() * 1e9:g} ns")
    assert READY_PER_TAU == pytest.approx(2.2187, abs=1e-4)
    assert abs(result.t_ready_s - 266e-9) < PERIOD_S
    assert result.t_ready_s > limit_s()


def test_run_that_ends_outside_the_band_fails(tmp_path):
    say("tau 120 ns over 250 ns after EN, which ends 1.16 dB short")
    path = write_run(tmp_path / "startup.txt", 250e-9, exponential(120e-9))
    with pytest.raises(InputError, match="startup.txt") as caught:
        measure.ready_time(path, AMPLITUDE_V, TONE_HZ, EN_S)
    say(f"  refused: {caught.value.problem}")
    assert "outside the 1 dB band" in caught.value.problem and "-1.1" in caught.value.problem


def test_end_of_run_is_not_the_settled_value(tmp_path):
    say("the same run taken against its own last cycle, as the plan first did")
    path = write_run(tmp_path / "startup.txt", 200e-9, exponential(120e-9))
    time, voltage = measure.read_waveform(path)
    _, amplitude = measure.cycle_amplitudes(time, voltage, TONE_HZ, EN_S)
    with pytest.raises(InputError, match="under the 240 ns"):
        measure.ready_time(path, amplitude[-1], TONE_HZ, EN_S)
    say(f"  its last cycle is {amplitude[-1] / AMPLITUDE_V:.1%} of the settled amplitude; the run is refused")
    assert amplitude[-1] / AMPLITUDE_V == pytest.approx(1 - math.exp(-200 / 120), abs=2e-3)


def test_overshoot_reads_the_last_entry(tmp_path):
    # Rise with 3 ns, overshoot by 50 % and decay with 40 ns, so the envelope enters the
    # band from below, leaves it at the top a few ns later and enters again from above.
    def envelope(after):
        return AMPLITUDE_V * (1 - np.exp(-after / 3e-9)) * (1 + 0.5 * np.exp(-after / 40e-9))

    path = write_run(tmp_path / "startup.txt", 250e-9, envelope)
    result = measure.ready_time(path, AMPLITUDE_V, TONE_HZ, EN_S)
    high = 10 ** (1 / 20)
    first = brentq(lambda t: envelope(t) / AMPLITUDE_V - 10 ** (-1 / 20), 1e-12, 20e-9)
    left = brentq(lambda t: envelope(t) / AMPLITUDE_V - high, first, 30e-9)
    last = brentq(lambda t: envelope(t) / AMPLITUDE_V - high, 30e-9, 200e-9)
    say(f"overshoot: enters at {first * 1e9:.3f} ns, leaves at {left * 1e9:.3f} ns, enters again at {last * 1e9:.3f} ns; "
        f"reads {result.t_ready_s * 1e9:.3f} ns")
    assert abs(result.t_ready_s - last) < PERIOD_S


# Band and span limits
@pytest.mark.parametrize("off_db, inside", [(-1.001, False), (-0.999, True), (0.999, True), (1.001, False)])
def test_band_edge(tmp_path, off_db, inside):
    # The envelope ends off_db from the settled amplitude, below it for a negative value
    settled = AMPLITUDE_V / 10 ** (off_db / 20)
    path = write_run(tmp_path / "startup.txt", 240e-9, exponential(10e-9))
    say(f"run ending {off_db:+.3f} dB off the settled amplitude, inside the band: {inside}")
    if inside:
        result = measure.ready_time(path, settled, TONE_HZ, EN_S)
        say(f"  t_ready {result.t_ready_s * 1e9:.3f} ns, last cycle {20 * math.log10(result.final_v / settled):+.4f} dB")
        assert 0 < result.t_ready_s < 240e-9
    else:
        with pytest.raises(InputError, match="outside the 1 dB band") as caught:
            measure.ready_time(path, settled, TONE_HZ, EN_S)
        say(f"  refused: {caught.value.problem}")


def test_settled_value_on_either_side_of_the_end(tmp_path):
    # Read the same run against a settled amplitude 0.5 dB above its end and one 0.5 dB below
    path = write_run(tmp_path / "startup.txt", 240e-9, exponential(30e-9))
    below = measure.ready_time(path, AMPLITUDE_V * 10 ** (0.5 / 20), TONE_HZ, EN_S)
    above = measure.ready_time(path, AMPLITUDE_V * 10 ** (-0.5 / 20), TONE_HZ, EN_S)
    expected_below = 30e-9 * math.log(1 / (1 - 10 ** (-0.5 / 20)))
    expected_above = 30e-9 * math.log(1 / (1 - 10 ** (-1.5 / 20)))
    say(f"settled 0.5 dB above the end: {below.t_ready_s * 1e9:.3f} ns (expected {expected_below * 1e9:.3f} ns); "
        f"0.5 dB below: {above.t_ready_s * 1e9:.3f} ns (expected {expected_above * 1e9:.3f} ns)")
    assert abs(below.t_ready_s - expected_below) < PERIOD_S
    assert abs(above.t_ready_s - expected_above) < PERIOD_S


@pytest.mark.parametrize("after_en_ns, long_enough", [(239.9, False), (240, True)])
def test_run_length_after_en(tmp_path, after_en_ns, long_enough):
    path = write_run(tmp_path / "startup.txt", after_en_ns * 1e-9, exponential(10e-9))
    say(f"run lasting {after_en_ns} ns after EN, long enough: {long_enough}")
    if long_enough:
        result = measure.ready_time(path, AMPLITUDE_V, TONE_HZ, EN_S)
        say(f"  t_ready {result.t_ready_s * 1e9:.3f} ns")
        assert abs(result.t_ready_s - READY_PER_TAU * 10e-9) < PERIOD_S
    else:
        with pytest.raises(InputError, match="under the 240 ns") as caught:
            measure.ready_time(path, AMPLITUDE_V, TONE_HZ, EN_S)
        say(f"  refused: {caught.value.problem}")


def test_amplitude_already_in_band_reads_zero(tmp_path):
    say("a tone at full amplitude before and after EN")
    path = write_run(tmp_path / "startup.txt", 240e-9, lambda after: np.full_like(after, AMPLITUDE_V))
    result = measure.ready_time(path, AMPLITUDE_V, TONE_HZ, EN_S)
    say(f"  t_ready {result.t_ready_s * 1e9:.3f} ns")
    assert result.t_ready_s == 0.0


def test_run_that_starts_after_en_is_refused(tmp_path):
    path = write_run(tmp_path / "startup.txt", 240e-9, exponential(10e-9), start_s=6e-9)
    say("a run that starts 1 ns after EN")
    with pytest.raises(InputError, match="after the first cycle"):
        measure.ready_time(path, AMPLITUDE_V, TONE_HZ, EN_S)


def test_coarse_waveform_is_refused(tmp_path):
    path = write_run(tmp_path / "startup.txt", 240e-9, exponential(10e-9), points_per_cycle=7)
    say("a run sampled 7 times a cycle")
    with pytest.raises(InputError, match="more than 1/8"):
        measure.ready_time(path, AMPLITUDE_V, TONE_HZ, EN_S)


@pytest.mark.parametrize("settled_v, tone_hz", [(0.0, TONE_HZ), (-1e-3, TONE_HZ), (math.nan, TONE_HZ),
                                                (AMPLITUDE_V, 0.0), (AMPLITUDE_V, math.inf)])
def test_bad_arguments_are_refused(tmp_path, settled_v, tone_hz):
    path = write_run(tmp_path / "startup.txt", 240e-9, exponential(10e-9))
    say(f"settled amplitude {settled_v!r} V, tone {tone_hz!r} Hz")
    with pytest.raises(ValueError, match="must be positive"):
        measure.ready_time(path, settled_v, tone_hz, EN_S)


# Amplitude of one cycle
def test_cycle_amplitude_ignores_a_moving_dc_level():
    say("a 10 mV tone on a DC ramp of 10 mV per cycle")
    time = np.linspace(0, 20 * PERIOD_S, 20 * POINTS_PER_CYCLE + 1)
    voltage = 1.0 + 10e-3 * time / PERIOD_S + 10e-3 * np.cos(2 * math.pi * TONE_HZ * time + 1.0)
    centre, amplitude = measure.cycle_amplitudes(time, voltage, TONE_HZ, 0.0)
    say(f"  {len(amplitude)} cycles, amplitude {amplitude.min() * 1e3:.6f} to {amplitude.max() * 1e3:.6f} mV")
    assert len(amplitude) == 20
    assert centre[0] == pytest.approx(PERIOD_S / 2)
    np.testing.assert_allclose(amplitude, 10e-3, rtol=1e-3)


# Settled run
def test_settled_amplitude(tmp_path):
    path = write_settled(tmp_path / "settled.txt")
    value = measure.settled_amplitude(path, TONE_HZ)
    say(f"settled run: {value * 1e3:.5f} mV against {AMPLITUDE_V * 1e3:g} mV")
    assert value == pytest.approx(AMPLITUDE_V, rel=1e-3)


@pytest.mark.parametrize("ripple_db, steady", [(0.045, True), (0.055, False)])
def test_settled_run_that_still_moves_is_refused(tmp_path, ripple_db, steady):
    # A ripple of r dB either way spreads the cycles by about 2 r dB
    path = write_settled(tmp_path / "settled.txt", ripple_db=ripple_db)
    say(f"settled run with {ripple_db} dB of ripple either way, steady: {steady}")
    if steady:
        assert measure.settled_amplitude(path, TONE_HZ) == pytest.approx(AMPLITUDE_V, rel=1e-2)
    else:
        with pytest.raises(InputError, match="has not settled") as caught:
            measure.settled_amplitude(path, TONE_HZ)
        say(f"  refused: {caught.value.problem}")


def test_settled_run_too_short_is_refused(tmp_path):
    path = write_settled(tmp_path / "settled.txt", stop_s=10e-9 + 3.5 * PERIOD_S)
    say("settled run with 3 whole cycles after 10 ns")
    with pytest.raises(InputError, match="holds 3 whole cycles"):
        measure.settled_amplitude(path, TONE_HZ)


def test_startup_time_takes_both_runs(tmp_path):
    startup = write_run(tmp_path / "startup.txt", 300e-9, exponential(120e-9))
    settled = write_settled(tmp_path / "settled.txt")
    result = measure.startup_time(startup, settled, TONE_HZ, EN_S)
    say(f"both runs: settled {result.settled_v * 1e3:.5f} mV, t_ready {result.t_ready_s * 1e9:.3f} ns")
    assert abs(result.t_ready_s - 266e-9) < PERIOD_S


# Bad files
@pytest.mark.parametrize("name, words", [
    ("absent.txt", "missing"),
    ("empty.txt", "empty"),
    ("header_only.txt", "holds a header and no data"),
    ("garbled.txt", "line 5: '1.075555702330#+00' is not a number"),
    ("short.txt", "line 6 has 1 columns"),
    ("wrong_header.txt", "should be the header time v(out)"),
    ("falling.txt", "time does not rise"),
])
def test_bad_waveform_file_is_named(tmp_path, name, words):
    settled = write_settled(tmp_path / "settled.txt")
    say(f"reading {name}")
    with pytest.raises(InputError, match=name) as caught:
        measure.ready_time(CASES / name, AMPLITUDE_V, TONE_HZ, EN_S)
    say(f"  refused: {caught.value.problem}")
    assert words in caught.value.problem
    with pytest.raises(InputError, match=name):
        measure.settled_amplitude(CASES / name, TONE_HZ)
    with pytest.raises(InputError, match=name):
        measure.startup_time(CASES / name, settled, TONE_HZ, EN_S)
    with pytest.raises(InputError, match=name):
        measure.startup_time(write_run(tmp_path / "startup.txt", 240e-9, exponential(10e-9)), CASES / name,
                             TONE_HZ, EN_S)


# Command
def run_command(*arguments):
    command = [sys.executable, "-m", "yucsize.measure", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_prints_figures(tmp_path):
    startup = write_run(tmp_path / "startup.txt", 300e-9, exponential(120e-9))
    settled = write_settled(tmp_path / "settled.txt")
    say("running the startup command on the 120 ns case")
    result = run_command("startup", startup, settled, "--tone", TONE_HZ, "--en", EN_S)
    say(result.stdout.rstrip())
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"t_ready_ns", "settled_amplitude_v"}
    assert float(figures["t_ready_ns"]) == pytest.approx(266, abs=PERIOD_S * 1e9)


def test_command_refusal_names_the_file(tmp_path):
    startup = write_run(tmp_path / "startup.txt", 250e-9, exponential(120e-9))
    settled = write_settled(tmp_path / "settled.txt")
    say("running the startup command on a run that ends outside the band")
    result = run_command("startup", startup, settled, "--tone", TONE_HZ, "--en", EN_S)
    say(result.stderr.rstrip())
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error: ") and "startup.txt" in result.stderr
