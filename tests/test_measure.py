"""Noise figure measurement tests."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from jinja2 import Environment, FileSystemLoader, StrictUndefined
from scipy import constants

from yucsize import measure, ngspice
from yucsize.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "measure"
RS_OHM = 50.0
SERIES_OHM = 16.61
SHUNT_OHM = 66.93
F_LOW_HZ = 3.1e9
F_HIGH_HZ = 5e9
POINTS = 20
OUTPUT = "noise.txt"
DEMONSTRATION_HEADER = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_rs"]
TOLERANCE_DB = 0.05


def say(text):
    print(text, flush=True)


def kelvin(temp_c):
    return temp_c + 273.15


def render_pad(temp_c, source_noisy=False):
    environment = Environment(loader=FileSystemLoader(CASES), undefined=StrictUndefined, keep_trailing_newline=True)
    vectors = DEMONSTRATION_HEADER[1:] if source_noisy else measure.HEADER[1:]
    return environment.get_template("pad.sp.j2").render(
        temp_c=f"{temp_c:g}",
        source_noisy=int(source_noisy),
        series_ohm=f"{SERIES_OHM:g}",
        shunt_ohm=f"{SHUNT_OHM:g}",
        output=OUTPUT,
        vectors=" ".join(vectors),
    )


def run_pad(folder, temp_c, source_noisy=False):
    header = DEMONSTRATION_HEADER if source_noisy else measure.HEADER
    name = f"pad_{'noisy' if source_noisy else 'quiet'}_{temp_c:g}.sp"
    data, warnings = ngspice.run(folder, name, render_pad(temp_c, source_noisy), OUTPUT, header, POINTS)
    for warning in warnings:
        say(f"  ngspice: {warning}")
    return data


def pad_available_gain():
    """Available gain of the T pad from the 50 ohm source, worked from its resistors."""
    # Thevenin source at the pad's output
    #   source side of the shunt  Rs + R1 = 50 + 16.61 = 66.61 ohm
    #   shunt in parallel         66.93 * 66.61 / (66.93 + 66.61) = 33.3848 ohm
    #   output resistance         16.61 + 33.3848 = 49.9948 ohm
    #   open-circuit voltage      66.93 / (66.61 + 66.93) = 0.501198 of the EMF
    # Available gain, output over source available power
    #   Ga = 0.501198^2 * 50 / 49.9948 = 0.251200 * 1.000104 = 0.251226
    left = RS_OHM + SERIES_OHM
    parallel = SHUNT_OHM * left / (SHUNT_OHM + left)
    output_ohm = SERIES_OHM + parallel
    divider = SHUNT_OHM / (left + SHUNT_OHM)
    gain = divider**2 * RS_OHM / output_ohm
    assert left == pytest.approx(66.61)
    assert parallel == pytest.approx(33.3848, abs=1e-4)
    assert output_ohm == pytest.approx(49.9948, abs=1e-4)
    assert divider == pytest.approx(0.501198, abs=1e-6)
    assert gain == pytest.approx(0.251226, abs=1e-6)
    return gain


def pad_nf_db(temp_c):
    """NF of the pad at its own temperature from a source at 290 K."""
    # F = 1 + (T / 290 K) (1 / Ga - 1)
    #   85 C   1 + 1.234999 * 2.980485 = 4.680899, 6.7033 dB
    #   -40 C  1 + 0.803966 * 2.980485 = 3.396207, 5.3099 dB
    factor = 1 + kelvin(temp_c) / measure.REFERENCE_K * (1 / pad_available_gain() - 1)
    return 10 * math.log10(factor)


def test_pad_arithmetic():
    say("working the pad's NF by hand")
    assert pad_nf_db(85) == pytest.approx(6.7033, abs=1e-4)
    assert pad_nf_db(-40) == pytest.approx(5.3099, abs=1e-4)


def test_pad_deck_has_noiseless_source_and_load():
    say("rendering the pad deck at 85 C")
    deck = render_pad(85)
    assert deck.startswith("* Resistive 6 dB T pad")
    assert ".temp 85\n" in deck
    assert "RS in a 50 noisy=0" in deck and "RL out 0 50 noisy=0" in deck
    assert "set num_threads=1" in deck and "set sqrnoise" in deck
    assert f"wrdata {OUTPUT} inoise_spectrum\n" in deck
    assert " temp=" not in deck


@pytest.mark.parametrize("temp_c", [85, -40])
def test_pad_nf_matches_analytic(tmp_path, temp_c):
    say(f"running the 6 dB pad at {temp_c} C with a noiseless source in {tmp_path}")
    run_pad(tmp_path, temp_c)
    measured, at_hz = measure.nf_max_db(tmp_path / OUTPUT, RS_OHM, F_LOW_HZ, F_HIGH_HZ)
    expected = pad_nf_db(temp_c)
    say(f"  {temp_c} C: measured NF {measured:.4f} dB at {at_hz:.4g} Hz, analytic {expected:.4f} dB, off by {measured - expected:+.4f} dB")
    assert abs(measured - expected) < TOLERANCE_DB
    assert F_LOW_HZ <= at_hz <= F_HIGH_HZ


def test_noiseless_source_carries_no_noise(tmp_path):
    say("running the pad at 85 C with the source resistor noisy and noiseless")
    quiet = run_pad(tmp_path / "quiet", 85)
    noisy = run_pad(tmp_path / "noisy", 85, source_noisy=True)

    # Compare the input-referred noise of the two runs
    source = 4 * constants.k * kelvin(85) * RS_OHM
    added = noisy[:, 1] - quiet[:, 1]
    say(f"  noisy=1 adds {added.mean():.6e} V^2/Hz, 4 k T Rs at 358.15 K is {source:.6e} V^2/Hz")
    assert np.all(quiet[:, 1] > 0)
    np.testing.assert_allclose(noisy[:, 0], quiet[:, 0], rtol=1e-12)
    np.testing.assert_allclose(added, source, rtol=1e-6)


def test_noisy_source_ratio_misses_the_pad(tmp_path):
    say("running the pad at 85 C with the source resistor noisy")
    data = run_pad(tmp_path, 85, source_noisy=True)

    # Take NF as output noise over the source's own output noise
    frequency, total, source = data[:, 0], data[:, 2], data[:, 3]
    inside = (frequency >= F_LOW_HZ) & (frequency <= F_HIGH_HZ)
    ratio_db = float(np.max(10 * np.log10(total[inside] / source[inside])))
    expected = pad_nf_db(85)
    say(f"  output noise over source noise reads {ratio_db:.4f} dB, analytic {expected:.4f} dB, off by {ratio_db - expected:+.4f} dB")
    assert abs(ratio_db - expected) > TOLERANCE_DB


def test_known_noise_gives_known_figure():
    say("NF of densities at 0.5, 1 and 2 times 4 k 290 Rs")
    unit = 4 * constants.k * 290 * RS_OHM
    figure = measure.noise_figure_db([3e9, 4e9, 5e9], [0.5 * unit, unit, 2 * unit], RS_OHM)
    say(f"  {figure}")
    assert isinstance(figure, np.ndarray) and figure.shape == (3,)
    np.testing.assert_allclose(figure, [1.760913, 3.010300, 4.771213], atol=1e-6)


@pytest.mark.parametrize("rs_ohm", [0.0, -50.0, math.nan])
def test_non_positive_source_resistance_is_refused(rs_ohm):
    say(f"asking for NF against {rs_ohm} ohm")
    with pytest.raises(ValueError, match="must be positive"):
        measure.noise_figure_db([4e9], [1e-18], rs_ohm)
    with pytest.raises(ValueError, match="must be positive"):
        measure.nf_max_db(CASES / "edges_exact.txt", rs_ohm, F_LOW_HZ, F_HIGH_HZ)


@pytest.mark.parametrize("name, words", [
    ("absent.txt", "missing"),
    ("empty.txt", "empty"),
    ("short.txt", "line 4 has 1 columns"),
    ("one_point.txt", "holds 1 point"),
    ("garbled.txt", "line 3: '2.94747355#281e-18' is not a number"),
    ("wrong_header.txt", "should be the header frequency inoise_spectrum"),
    ("falling.txt", "does not rise"),
    ("negative.txt", "is not positive"),
])
def test_bad_noise_file_is_named(name, words):
    say(f"reading {name}")
    with pytest.raises(InputError, match=name) as caught:
        measure.read_noise(CASES / name)
    say(f"  refused: {caught.value.problem}")
    assert words in caught.value.problem
    with pytest.raises(InputError, match=name):
        measure.nf_max_db(CASES / name, RS_OHM, F_LOW_HZ, F_HIGH_HZ)


@pytest.mark.parametrize("name, at_hz", [("highest_first.txt", 3.1e9), ("highest_last.txt", 5e9)])
def test_greatest_nf_in_either_order(name, at_hz):
    value, found_hz = measure.nf_max_db(CASES / name, RS_OHM, F_LOW_HZ, F_HIGH_HZ)
    say(f"{name}: greatest NF {value:.4f} dB at {found_hz:.4g} Hz")
    assert value == pytest.approx(4.771213, abs=1e-6)
    assert found_hz == at_hz


def test_band_edge_between_points_is_interpolated():
    say("taking highest_first.txt over 3.5 GHz to 4.5 GHz")
    value, found_hz = measure.nf_max_db(CASES / "highest_first.txt", RS_OHM, 3.5e9, 4.5e9)

    # 3.5 GHz lies 0.4 / 0.9 of the way from 3.1 GHz to 4 GHz, where F - 1 falls from 2 to 1
    expected = 10 * math.log10(1 + 2 - 0.4 / 0.9)
    say(f"  greatest NF {value:.4f} dB at {found_hz:.4g} Hz, expected {expected:.4f} dB")
    assert value == pytest.approx(expected, abs=1e-6)
    assert found_hz == 3.5e9


@pytest.mark.parametrize("name, words", [
    ("low_edge_past.txt", "above the band's low edge"),
    ("high_edge_past.txt", "below the band's high edge"),
])
def test_points_short_of_a_band_edge_are_refused(name, words):
    say(f"reading {name}, which stops 1e-6 short of a band edge")
    with pytest.raises(InputError, match=name) as caught:
        measure.nf_max_db(CASES / name, RS_OHM, F_LOW_HZ, F_HIGH_HZ)
    say(f"  refused: {caught.value.problem}")
    assert words in caught.value.problem


def test_points_on_the_band_edges_are_accepted():
    value, found_hz = measure.nf_max_db(CASES / "edges_exact.txt", RS_OHM, F_LOW_HZ, F_HIGH_HZ)
    say(f"edges_exact.txt: {value:.4f} dB at {found_hz:.4g} Hz")
    assert value == pytest.approx(3.010300, abs=1e-6)


def test_band_not_covered_is_refused():
    say("asking for 1 GHz to 5 GHz from a file that starts at 3.1 GHz")
    with pytest.raises(InputError, match="edges_exact.txt") as caught:
        measure.nf_max_db(CASES / "edges_exact.txt", RS_OHM, 1e9, F_HIGH_HZ)
    assert "above the band's low edge" in caught.value.problem


@pytest.mark.parametrize("band", [(5e9, 5e9), (5e9, 3.1e9)])
def test_empty_band_is_refused(band):
    say(f"asking for the band {band[0]:g} Hz to {band[1]:g} Hz")
    with pytest.raises(ValueError, match="must lie below"):
        measure.nf_max_db(CASES / "edges_exact.txt", RS_OHM, *band)


def run_command(*arguments):
    command = [sys.executable, "-m", "yucsize.measure", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_prints_figures():
    say("running the nf command on highest_last.txt")
    result = run_command("nf", CASES / "highest_last.txt", "--rs", 50, "--band", 3.1e9, 5e9)
    say(result.stdout.rstrip())
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"nf_max_db", "nf_max_at_hz"}
    assert float(figures["nf_max_db"]) == pytest.approx(4.7712, abs=1e-4)
    assert float(figures["nf_max_at_hz"]) == pytest.approx(5e9, rel=1e-9)


def test_command_refusal_names_the_file():
    say("running the nf command on high_edge_past.txt")
    result = run_command("nf", CASES / "high_edge_past.txt", "--rs", 50, "--band", 3.1e9, 5e9)
    say(result.stderr.rstrip())
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error: ") and "high_edge_past.txt" in result.stderr
