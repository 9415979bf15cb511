"""Two-tone intercept measurement tests."""

import math
import re
import time
from pathlib import Path

import numpy as np
import pytest
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from test_bench import CASES as BENCH_CASES, IREF_OHM, PARAMETERS, VB_BOTTOM_OHM, VB_TOP_OHM
from test_bench import cut_short, garble, say, write_wrdata
from yucsize import bench, ngspice, twotone, views
from yucsize.equations.cascade import intercept_dbm
from yucsize.errors import InputError

CASES = Path(__file__).resolve().parent / "cases" / "twotone"
OUTPUTS = ["op.txt", "levels.txt", "tone_low.txt", "tone_high.txt"]
TONE_HZ = PARAMETERS["f_tone"]
RS_OHM = PARAMETERS["rs_diff"]
TOLERANCE_DB = 0.2

# Cubic stage y = a1 x - a3 x^3 of the known-cubic network
A1 = 10.0
A3 = 10.0
DC_V = 0.6

# Synthetic runs: steps like ngspice's, the fundamentals at the low level and the level of each IM3 product
FIRST_OFFSET_S = 1.4e-12
STEP_RANGE_S = (3.6e-12, 5e-12)
CARRIER_V = 0.1
IM3_DBC = -70.0
OFFSET_V = 1e-3
PHASES = (0.3, 1.1, 2.0, 2.9)
SEEDS = {"low": 1, "high": 2}

# Largest step the spectrum takes at 4 GHz, 1/16 of the period of 2 f2 - f1
BOUND_S = 1 / (TONE_HZ + 3 * twotone.SPACING_HZ) / twotone.STEPS_PER_PERIOD


def emf_amplitude(power_dbm):
    return math.sqrt(8 * RS_OHM * 1e-3 * 10 ** (power_dbm / 10))


A_LOW = emf_amplitude(twotone.LEVELS_DBM[0])


# Known cubic in the real bench

def closed_form_dbm():
    return intercept_dbm(math.sqrt(4 * A1 / (3 * A3)), RS_OHM)


def render_cubic():
    loader = Environment(loader=FileSystemLoader([CASES, BENCH_CASES]), undefined=StrictUndefined,
                         keep_trailing_newline=True)
    return loader.get_template("cubic.sp.j2").render(
        title="cubic network", bench_name="iip3", temp_c="27", bench=views.render_bench("iip3"),
        vb_top_ohm=f"{VB_TOP_OHM:g}", vb_bottom_ohm=f"{VB_BOTTOM_OHM:g}", iref_ohm=f"{IREF_OHM:g}",
        a1=f"{A1:g}", a3=f"{A3:g}", dc_v=f"{DC_V:g}", **{name: f"{value:.12g}" for name, value in PARAMETERS.items()})


def test_closed_form_by_hand():
    say(f"closed form of y = {A1:g} x - {A3:g} x^3 against {RS_OHM:g} ohm")
    # A_ip3 = sqrt(4 * 10 / (3 * 10)) = sqrt(1.333333) = 1.154701 V
    # P = 1.333333 / (8 * 100) = 1.666667 mW, so IIP3 = 10 log10(1.666667) = 2.2185 dBm
    say(f"  IIP3 {closed_form_dbm():.4f} dBm, {closed_form_dbm() - twotone.LEVELS_DBM[0]:.2f} dB above the low level")
    assert math.sqrt(4 * A1 / (3 * A3)) == pytest.approx(1.154701, abs=1e-6)
    assert closed_form_dbm() == pytest.approx(2.2185, abs=1e-4)
    assert 35 <= closed_form_dbm() - twotone.LEVELS_DBM[0] <= 40


def test_known_cubic_in_the_bench(tmp_path):
    say(f"running the iip3 bench on the cubic network in {tmp_path}")
    deck = render_cubic()
    assert deck.count("\n.subckt uwb_lna VDD VSS RFINP RFINN OUTP OUTN EN IREF D0 D1 D2 D3 D4\n") == 1
    assert "set num_threads=1" in deck
    start = time.monotonic()
    warnings = ngspice.run_deck(tmp_path, "run.sp", deck, OUTPUTS)
    say(f"  ngspice took {time.monotonic() - start:.2f} s")
    for warning in warnings:
        say(f"  ngspice: {warning}")
    assert warnings == []

    # Check the levels, then the figure against the closed form
    a_low, a_high = twotone.read_levels(tmp_path / "levels.txt")
    assert a_low == pytest.approx(A_LOW, rel=1e-5)
    result = twotone.figures(tmp_path, TONE_HZ, RS_OHM)
    say("  " + ", ".join(f"{key} {value:.6g}" for key, value in result.items()))
    say(f"  measured {result['iip3_dbm']:.4f} dBm, closed form {closed_form_dbm():.4f} dBm, "
        f"off by {result['iip3_dbm'] - closed_form_dbm():+.4f} dB")
    assert abs(result["iip3_dbm"] - closed_form_dbm()) < TOLERANCE_DB
    assert all(math.isfinite(value) for value in result.values())
    assert bench.operating_point(tmp_path)["vb_v"] == pytest.approx(PARAMETERS["vdd"] / 2, rel=1e-9)


# Synthetic runs

def ngspice_times(seed, first_s, last_s, gap=None):
    """Uneven steps from first_s to last_s, with one step of gap = (at_s, width_s) where given."""
    rng = np.random.default_rng(seed)
    count = int(math.ceil((last_s - first_s) / STEP_RANGE_S[0])) + 1
    times = first_s + np.concatenate([[0.0], np.cumsum(rng.uniform(*STEP_RANGE_S, count))])
    times = np.append(times[times < last_s - STEP_RANGE_S[0] / 2], last_s)
    if gap is not None:
        at, width = gap
        times = np.sort(np.concatenate([times[(times < at) | (times > at + width)], [at, at + width]]))
    return times


def write_tone(path, amplitudes, seed, f_tone_hz=TONE_HZ, first_s=None, last_s=None, gap=None, offset_v=OFFSET_V):
    """A waveform with the tones and IM3 products at the given amplitudes, and a DC offset and other products."""
    first_s = twotone.SETTLE_S + FIRST_OFFSET_S if first_s is None else first_s
    last_s = twotone.SETTLE_S + twotone.WINDOW_S if last_s is None else last_s
    times = ngspice_times(seed, first_s, last_s, gap)
    low, high = f_tone_hz - twotone.SPACING_HZ, f_tone_hz + twotone.SPACING_HZ
    frequencies = [low, high, 2 * low - high, 2 * high - low, 2 * low + high, 3 * high]
    levels = list(amplitudes) + [amplitudes[2], amplitudes[3] / 3]
    voltage = np.full_like(times, offset_v)
    for frequency, level, phase in zip(frequencies, levels, PHASES + PHASES):
        voltage += level * np.cos(2 * math.pi * frequency * times + phase)
    write_wrdata(path, ["time", "v(out)"], np.column_stack([times, voltage]))
    return path


def write_levels(folder, a_low=A_LOW, apart_db=5.0, a_high=None):
    a_high = a_low * 10 ** (apart_db / 20) if a_high is None else a_high
    write_wrdata(folder / "levels.txt", twotone.LEVELS_HEADER, [[1.0, a_low, a_high]])


def write_run(folder, slopes=(1.0, 1.0, 3.0, 3.0), im3_dbc=(IM3_DBC, IM3_DBC), f_tone_hz=TONE_HZ, **tone):
    """A run folder whose outputs rise with the given slopes over the 5 dB between the levels."""
    folder.mkdir(exist_ok=True)
    write_levels(folder)
    low = CARRIER_V * 10 ** (np.array([0.0, 0.0, *im3_dbc]) / 20)
    high = low * 10 ** (np.array(slopes) * twotone.LEVEL_STEP_DB / 20)
    for level, amplitudes in (("low", low), ("high", high)):
        write_tone(folder / f"tone_{level}.txt", amplitudes, SEEDS[level], f_tone_hz, **tone.get(level, {}))
    return folder


def hand_dbm(dbc):
    """IIP3 of a product dbc below its tone at the low level, P_low - dbc / 2."""
    return twotone.LEVELS_DBM[0] - dbc / 2


def refused(folder, f_tone_hz=TONE_HZ):
    with pytest.raises(InputError) as caught:
        twotone.figures(folder, f_tone_hz, RS_OHM)
    say(f"  refused: {caught.value}")
    return caught.value


def test_synthetic_run_reads_its_figure(tmp_path):
    say(f"synthetic run with both IM3 products {IM3_DBC:g} dBc at the low level")
    result = twotone.figures(write_run(tmp_path), TONE_HZ, RS_OHM)
    say("  " + ", ".join(f"{key} {value:.6g}" for key, value in result.items()))
    say(f"  hand: {hand_dbm(IM3_DBC):.4f} dBm")
    assert result["iip3_dbm"] == pytest.approx(hand_dbm(IM3_DBC), abs=1e-3)
    assert result["im3_lower_dbc"] == pytest.approx(IM3_DBC, abs=1e-3)
    assert result["im3_upper_dbc"] == pytest.approx(IM3_DBC, abs=1e-3)
    for name, slope in zip(twotone.NAMES, (1, 1, 3, 3)):
        assert result[f"{name}_slope"] == pytest.approx(slope, abs=1e-4)


def test_other_tone_frequency(tmp_path):
    say("synthetic run at f_tone 3.5 GHz, whose window holds 69, 71, 67 and 73 cycles")
    result = twotone.figures(write_run(tmp_path, f_tone_hz=3.5e9), 3.5e9, RS_OHM)
    say(f"  iip3 {result['iip3_dbm']:.4f} dBm, hand {hand_dbm(IM3_DBC):.4f} dBm")
    assert result["iip3_dbm"] == pytest.approx(hand_dbm(IM3_DBC), abs=1e-3)


SLOPE_CASES = [(name, slope, abs(slope - nominal) < tolerance)
               for name, nominal, tolerance in (("fundamental_lower", 1.0, 0.1), ("fundamental_upper", 1.0, 0.1),
                                                ("im3_lower", 3.0, 0.3), ("im3_upper", 3.0, 0.3))
               for slope in (nominal - tolerance - 0.01, nominal - tolerance + 0.01,
                             nominal + tolerance - 0.01, nominal + tolerance + 0.01)]


@pytest.mark.parametrize("name, slope, inside", SLOPE_CASES)
def test_slope_limits(tmp_path, name, slope, inside):
    say(f"synthetic run with {name} rising {slope:.2f} dB per dB, inside the tolerance: {inside}")
    slopes = [slope if other == name else nominal for other, nominal in zip(twotone.NAMES, (1.0, 1.0, 3.0, 3.0))]
    folder = write_run(tmp_path, slopes)
    if inside:
        result = twotone.figures(folder, TONE_HZ, RS_OHM)
        say(f"  {name}_slope {result[f'{name}_slope']:.5f}, iip3 {result['iip3_dbm']:.4f} dBm")
        assert result[f"{name}_slope"] == pytest.approx(slope, abs=1e-4)
        assert result["iip3_dbm"] == pytest.approx(hand_dbm(IM3_DBC), abs=1e-3)
    else:
        error = refused(folder)
        assert error.path == str(folder)
        assert float(re.search(r"rises by (\S+) dB per dB", error.problem).group(1)) == pytest.approx(slope, abs=1e-3)


@pytest.mark.parametrize("lower_dbc, upper_dbc, worst", [(-70, -73, "lower"), (-73, -70, "upper")])
def test_worse_product_sets_the_figure(tmp_path, lower_dbc, upper_dbc, worst):
    say(f"synthetic run with 2 f1 - f2 at {lower_dbc} dBc and 2 f2 - f1 at {upper_dbc} dBc")
    result = twotone.figures(write_run(tmp_path, im3_dbc=(lower_dbc, upper_dbc)), TONE_HZ, RS_OHM)
    product_hz = TONE_HZ - 3 * twotone.SPACING_HZ if worst == "lower" else TONE_HZ + 3 * twotone.SPACING_HZ
    say(f"  iip3 {result['iip3_dbm']:.4f} dBm from {result['iip3_product_hz'] / 1e9:.4g} GHz, lower "
        f"{result['iip3_lower_dbm']:.4f} dBm, upper {result['iip3_upper_dbm']:.4f} dBm")
    assert result["iip3_dbm"] == pytest.approx(hand_dbm(max(lower_dbc, upper_dbc)), abs=1e-3)
    assert result["iip3_product_hz"] == product_hz
    assert result["iip3_lower_dbm"] == pytest.approx(hand_dbm(lower_dbc), abs=1e-3)
    assert result["iip3_upper_dbm"] == pytest.approx(hand_dbm(upper_dbc), abs=1e-3)


# Window and steps

@pytest.mark.parametrize("f_tone_hz", [4.01e9, 3.99e9])
def test_window_without_whole_cycles_is_refused(tmp_path, f_tone_hz):
    say(f"synthetic run at f_tone {f_tone_hz / 1e9:g} GHz, whose tones do not fit the window in whole cycles")
    error = refused(write_run(tmp_path, f_tone_hz=f_tone_hz), f_tone_hz)
    assert error.path == str(tmp_path / "tone_low.txt")
    assert "not a whole number" in error.problem


@pytest.mark.parametrize("spacing_hz, whole", [(40e6, False), (25e6, False), (100e6, True)])
def test_spacing_without_whole_cycles_is_refused(spacing_hz, whole):
    frequencies = twotone.tones(TONE_HZ, spacing_hz)
    say(f"spacing {spacing_hz / 1e6:g} MHz: {', '.join(f'{value * twotone.WINDOW_S:g}' for value in frequencies)} "
        f"cycles in the window")
    if whole:
        assert list(twotone.window_bins(frequencies)) == [78, 82, 74, 86]
    else:
        with pytest.raises(ValueError, match="not a whole number"):
            twotone.window_bins(frequencies)


@pytest.mark.parametrize("off_cycles, whole", [(1.1e-6, False), (-1.1e-6, False), (0.9e-6, True), (-0.9e-6, True)])
def test_cycle_tolerance(off_cycles, whole):
    frequency = (80 + off_cycles) / twotone.WINDOW_S
    say(f"{frequency:.9f} Hz, {off_cycles:+g} cycles off 80 in the window")
    if whole:
        assert list(twotone.window_bins([frequency])) == [80]
    else:
        with pytest.raises(ValueError, match="not a whole number"):
            twotone.window_bins([frequency])


@pytest.mark.parametrize("cycles", [0, twotone.POINTS // 2])
def test_bin_outside_the_transform_is_refused(cycles):
    say(f"a frequency of {cycles} cycles in the window of a {twotone.POINTS}-point transform")
    with pytest.raises(ValueError, match="outside 1 to"):
        twotone.window_bins([cycles / twotone.WINDOW_S])


STEP_CASES = [(where, ratio) for where in ("early", "late") for ratio in (0.99, 1.01)]


@pytest.mark.parametrize("where, ratio", STEP_CASES)
def test_coarse_step_is_refused(tmp_path, where, ratio):
    at = twotone.SETTLE_S + (1e-9 if where == "early" else 18e-9)
    say(f"synthetic run with one step of {ratio:g} times {BOUND_S * 1e12:.3f} ps at {at * 1e9:g} ns")
    folder = write_run(tmp_path, high={"gap": (at, ratio * BOUND_S)})
    if ratio < 1:
        result = twotone.figures(folder, TONE_HZ, RS_OHM)
        say(f"  iip3 {result['iip3_dbm']:.4f} dBm")
        assert result["iip3_dbm"] == pytest.approx(hand_dbm(IM3_DBC), abs=1e-3)
    else:
        error = refused(folder)
        assert error.path == str(folder / "tone_high.txt")
        assert f"more than 1/{twotone.STEPS_PER_PERIOD} of the" in error.problem


SPAN_CASES = [(end, ratio) for end in ("start", "end") for ratio in (0.99, 1.01, 100.0)]


@pytest.mark.parametrize("end, ratio", SPAN_CASES)
def test_waveform_short_of_the_window(tmp_path, end, ratio):
    gap = ratio * twotone.EDGE_GAP_S
    say(f"synthetic run whose {end} lies {gap * 1e12:.3f} ps inside the window")
    if end == "start":
        span = {"first_s": twotone.SETTLE_S + gap}
    else:
        span = {"last_s": twotone.SETTLE_S + twotone.WINDOW_S - gap}
    folder = write_run(tmp_path, low=span)
    if ratio < 1:
        result = twotone.figures(folder, TONE_HZ, RS_OHM)
        say(f"  iip3 {result['iip3_dbm']:.4f} dBm, hand {hand_dbm(IM3_DBC):.4f} dBm")
        assert result["iip3_dbm"] == pytest.approx(hand_dbm(IM3_DBC), abs=0.01)
    else:
        error = refused(folder)
        assert error.path == str(folder / "tone_low.txt")
        assert ("after the window's start" if end == "start" else "before the window's end") in error.problem


def test_flat_output_is_refused(tmp_path):
    say("a run whose high level is flat")
    folder = write_run(tmp_path)
    write_tone(folder / "tone_high.txt", [0.0] * 4, SEEDS["high"], offset_v=0.0)
    error = refused(folder)
    assert error.path == str(folder / "tone_high.txt") and "holds nothing of the lower tone" in error.problem


def test_linear_stage_is_refused(tmp_path):
    say("a run without IM3 products at either level")
    folder = tmp_path
    write_levels(folder)
    for level, gain in (("low", 1.0), ("high", 10 ** (5 / 20))):
        write_tone(folder / f"tone_{level}.txt", [CARRIER_V * gain, CARRIER_V * gain, 0.0, 0.0], SEEDS[level])
    refused(folder)


# Levels

@pytest.mark.parametrize("apart_db, passes", [(5.011, False), (4.989, False), (5.009, True), (4.991, True)])
def test_levels_apart(tmp_path, apart_db, passes):
    say(f"levels {apart_db} dB apart")
    folder = write_run(tmp_path)
    write_levels(folder, apart_db=apart_db)
    if passes:
        result = twotone.figures(folder, TONE_HZ, RS_OHM)
        say(f"  iip3 {result['iip3_dbm']:.4f} dBm, im3_lower_slope {result['im3_lower_slope']:.4f}")
        assert result["iip3_dbm"] == pytest.approx(hand_dbm(IM3_DBC), abs=1e-3)
    else:
        error = refused(folder)
        assert error.path == str(folder / "levels.txt") and f"lie {apart_db:.4f} dB apart" in error.problem


@pytest.mark.parametrize("a_low, a_high", [(0.0, A_LOW), (A_LOW, -A_LOW), (-A_LOW, -A_LOW * 10 ** 0.25)])
def test_levels_not_positive(tmp_path, a_low, a_high):
    say(f"levels {a_low:g} V and {a_high:g} V")
    folder = write_run(tmp_path)
    write_levels(folder, a_low, a_high=a_high)
    error = refused(folder)
    assert error.path == str(folder / "levels.txt") and "must both be positive" in error.problem


# Broken files

def empty(path):
    path.write_text("")


def header_only(path):
    path.write_text(path.read_text().splitlines()[0] + "\n")


def wrong_header(path):
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(out)", "v(in)").replace("a_high", "a_top")
    path.write_text("\n".join(lines) + "\n")


def falling(path):
    lines = path.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")


FAULTS = {"missing": (Path.unlink, "is missing"), "empty": (empty, "is empty"),
          "header_only": (header_only, "holds"), "cut_short": (cut_short, ""),
          "garbled": (garble, "is not a number"), "wrong_header": (wrong_header, "should be the header")}


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("name", ["levels.txt", "tone_low.txt", "tone_high.txt"])
def test_broken_file_is_refused(tmp_path, name, fault):
    say(f"{name} {fault.replace('_', ' ')}")
    folder = write_run(tmp_path)
    change, words = FAULTS[fault]
    change(folder / name)
    error = refused(folder)
    assert error.path == str(folder / name)
    assert words in error.problem


def test_falling_time_is_refused(tmp_path):
    say("tone_low.txt with two rows swapped")
    folder = write_run(tmp_path)
    falling(folder / "tone_low.txt")
    error = refused(folder)
    assert error.path == str(folder / "tone_low.txt") and "time does not rise" in error.problem


@pytest.mark.parametrize("f_tone_hz, rs_ohm", [(TONE_HZ, 0.0), (TONE_HZ, math.nan), (-TONE_HZ, RS_OHM),
                                               (math.inf, RS_OHM)])
def test_bad_arguments_are_refused(tmp_path, f_tone_hz, rs_ohm):
    say(f"f_tone {f_tone_hz!r} Hz, rs_diff {rs_ohm!r} ohm")
    folder = write_run(tmp_path)
    with pytest.raises(ValueError, match="must be finite and positive"):
        twotone.figures(folder, f_tone_hz, rs_ohm)
