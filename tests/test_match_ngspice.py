"""Input match and gain against ngspice."""

import math
import re
from dataclasses import dataclass, replace

import numpy as np
import pytest

from yucsize import ngspice
from yucsize.equations import half, match
from yucsize.errors import InputError
from halfcase import CASE, load_case, operating_point, render

TONE_HZ = 4e9
MAGNITUDE_TOLERANCE = 0.10
PHASE_TOLERANCE_DEG = 10.0
BAND_TOLERANCE_DB = 0.5
S11_DISTANCE = 0.1
SHIFT_FACTOR = 1.5
GRID_TOLERANCE = 1e-9
OUTPUT = "half.txt"
AC_HEADER = ["frequency", "rfin_re", "rfin_im", "out_re", "out_im"]
VARIANTS = {"Ls up 30 %": ("ls_h", 1.3), "Lg down 20 %": ("lg_h", 0.8)}


def say(text):
    print(text, flush=True)


@dataclass(frozen=True)
class Response:
    frequency_hz: np.ndarray
    s11: np.ndarray
    gain: np.ndarray

    def at(self, frequency_hz):
        index = int(np.argmin(np.abs(self.frequency_hz - frequency_hz)))
        if not abs(self.frequency_hz[index] / frequency_hz - 1) <= GRID_TOLERANCE:
            raise AssertionError(f"{frequency_hz:g} Hz is not on the simulated grid")
        return complex(self.s11[index]), complex(self.gain[index])




def response(data):
    """S11 and the gain over half the EMF from the ac columns, with v(src) = 1."""
    data = np.asarray(data, dtype=float)
    grid = half.band_grid()
    if data.shape != (grid.size, len(AC_HEADER)):
        raise AssertionError(f"ac data has shape {data.shape}, expected {(grid.size, len(AC_HEADER))}")
    if not np.all(np.isfinite(data)):
        raise AssertionError("ac data holds a value that is not a number")
    if not np.allclose(data[:, 0], grid, rtol=GRID_TOLERANCE, atol=0):
        raise AssertionError("ngspice's ac grid is not the band grid")
    rfin = data[:, 1] + 1j * data[:, 2]
    out = data[:, 3] + 1j * data[:, 4]
    return Response(data[:, 0], 2 * rfin - 1, 2 * out)


def band_extreme(frequencies, values_db, greatest):
    """The greatest or least value over the band and its frequency; the lower frequency wins a tie."""
    frequencies = np.asarray(frequencies, dtype=float)
    values_db = np.asarray(values_db, dtype=float)
    if frequencies.shape != values_db.shape or frequencies.size == 0:
        raise ValueError(f"{frequencies.size} frequencies against {values_db.size} values")
    if not np.all(np.isfinite(values_db)):
        raise ValueError("a value over the band is not a number")
    index = int(np.argmax(values_db) if greatest else np.argmin(values_db))
    return float(values_db[index]), float(frequencies[index])


def db(values):
    return 20 * np.log10(np.abs(values))


def mismatches(name, predicted, simulated, predicted_band_db, simulated_band_db):
    """The problems of a prediction against ngspice at the tone and over the band; empty when it holds."""
    problems = []
    numbers = [abs(predicted), abs(simulated), predicted_band_db, simulated_band_db]
    if not all(math.isfinite(number) for number in numbers):
        return [f"{name}: a figure is not a number ({predicted}, {simulated}, {predicted_band_db}, {simulated_band_db})"]
    if simulated == 0:
        return [f"{name}: ngspice gives zero at the tone, so no ratio can be taken"]

    # Magnitude and phase at the tone
    magnitude = abs(predicted) / abs(simulated) - 1
    if not abs(magnitude) <= MAGNITUDE_TOLERANCE:
        problems.append(f"{name}: |predicted| {abs(predicted):.4f} against {abs(simulated):.4f} ({magnitude:+.1%})")
    phase = math.degrees(np.angle(predicted / simulated))
    if not abs(phase) <= PHASE_TOLERANCE_DEG:
        problems.append(f"{name}: phase {math.degrees(np.angle(predicted)):+.1f} deg against "
                        f"{math.degrees(np.angle(simulated)):+.1f} deg ({phase:+.1f} deg)")

    # Band figure
    error_db = predicted_band_db - simulated_band_db
    if not abs(error_db) <= BAND_TOLERANCE_DB:
        problems.append(f"{name}: band figure {predicted_band_db:.3f} dB against {simulated_band_db:.3f} dB "
                        f"({error_db:+.3f} dB)")
    return problems


def distance_problems(name, frequencies, predicted, simulated, limit=S11_DISTANCE):
    """The problem of a complex figure that lies farther than limit from ngspice at any band point."""
    predicted, simulated = np.asarray(predicted, dtype=complex), np.asarray(simulated, dtype=complex)
    if predicted.shape != simulated.shape or predicted.size == 0:
        return [f"{name}: {predicted.size} predicted points against {simulated.size} simulated"]
    distance = np.abs(predicted - simulated)
    if not np.all(np.isfinite(distance)):
        return [f"{name}: a point over the band is not a number"]
    index = int(np.argmax(distance))
    if not distance[index] <= limit:
        return [f"{name}: {distance[index]:.3f} from ngspice at {frequencies[index] / 1e9:.2f} GHz, "
                f"beyond {limit:g}"]
    return []


def shift_problems(name, predicted_change, simulated_change):
    """The problems of a predicted change against the simulated one; empty when the sense and size hold."""
    if not (math.isfinite(predicted_change) and math.isfinite(simulated_change)):
        return [f"{name}: a change is not a number ({predicted_change}, {simulated_change})"]
    if simulated_change == 0 or predicted_change == 0:
        return [f"{name}: a change of zero decides no sense ({predicted_change:+.4g}, {simulated_change:+.4g})"]
    ratio = predicted_change / simulated_change
    if ratio < 0:
        return [f"{name}: predicted change {predicted_change:+.4f} against {simulated_change:+.4f}, opposite sense"]
    if not 1 / SHIFT_FACTOR <= ratio <= SHIFT_FACTOR:
        return [f"{name}: predicted change {predicted_change:+.4f} against {simulated_change:+.4f} "
                f"(ratio {ratio:.3f})"]
    return []


def show(problems):
    for problem in problems:
        say(f"  problem: {problem}")
    return problems


def simulate_ac(folder, case, elements):
    data, warnings = ngspice.run(folder, "half_ac.sp", render(case, elements, "ac", OUTPUT), OUTPUT, AC_HEADER,
                                 rows=half.BAND_POINTS)
    for warning in warnings:
        say(f"  ngspice: {warning}")
    return response(data)


# Base case from one op and one ac
@pytest.fixture(scope="module")
def base(tmp_path_factory):
    case = load_case()
    say(f"simulating the test half of {CASE.name} at {case.corner}")
    m1, m2, _ = operating_point(tmp_path_factory.mktemp("match_op"), case)

    simulated = simulate_ac(tmp_path_factory.mktemp("match_ac"), case, case.elements)
    return {"case": case, "m1": m1, "m2": m2, "simulated": simulated,
            "model": match.Match(case.elements, m1, m2)}


def s11_comparison(model, simulated, s11=None):
    """The S11 problems of a model against ngspice; s11 replaces the model's S11 at a frequency."""
    s11 = model.s11 if s11 is None else s11
    grid = half.band_grid()
    predicted_worst, predicted_at = band_extreme(grid, db([s11(frequency) for frequency in grid]), greatest=True)
    simulated_worst, simulated_at = band_extreme(simulated.frequency_hz, db(simulated.s11), greatest=True)
    predicted, (tone, _) = s11(TONE_HZ), simulated.at(TONE_HZ)
    say(f"  S11 at {TONE_HZ / 1e9:g} GHz: core {abs(predicted):.4f} at {math.degrees(np.angle(predicted)):+.1f} deg "
        f"({db(predicted):.2f} dB), ngspice {abs(tone):.4f} at {math.degrees(np.angle(tone)):+.1f} deg "
        f"({db(tone):.2f} dB)")
    say(f"  worst S11: core {predicted_worst:.3f} dB at {predicted_at / 1e9:.2f} GHz, "
        f"ngspice {simulated_worst:.3f} dB at {simulated_at / 1e9:.2f} GHz")
    # Hold the complex S11 over the band too, since a near-real Zin at the tone hides its reactance's sign
    problems = mismatches("S11", predicted, tone, predicted_worst, simulated_worst)
    problems += distance_problems("S11", grid, [s11(frequency) for frequency in grid], simulated.s11)
    return show(problems)


def gain_comparison(model, simulated, scale=1.0):
    """The gain problems of a model against ngspice, with the model's gain times scale."""
    grid = half.band_grid()
    figures = model.figures()
    if not np.allclose(figures.frequency_hz, grid, rtol=GRID_TOLERANCE, atol=0):
        raise AssertionError("the core's figures are not on the band grid")
    predicted_least, predicted_at = band_extreme(grid, figures.gain_db + db(scale), greatest=False)
    simulated_least, simulated_at = band_extreme(simulated.frequency_hz, db(simulated.gain), greatest=False)
    predicted, (_, tone) = scale * model.gain(TONE_HZ), simulated.at(TONE_HZ)
    say(f"  gain at {TONE_HZ / 1e9:g} GHz: core {abs(predicted):.3f} at {math.degrees(np.angle(predicted)):+.1f} deg "
        f"({db(predicted):.2f} dB), ngspice {abs(tone):.3f} at {math.degrees(np.angle(tone)):+.1f} deg "
        f"({db(tone):.2f} dB)")
    say(f"  least gain: core {predicted_least:.3f} dB at {predicted_at / 1e9:.2f} GHz, "
        f"ngspice {simulated_least:.3f} dB at {simulated_at / 1e9:.2f} GHz")
    return show(mismatches("gain", predicted, tone, predicted_least, simulated_least))


# Second simulation of the predicted S11 and gain
def test_s11_matches_ngspice(base):
    say("S11 of the core against ngspice")
    model = base["model"]
    grid = half.band_grid()
    assert np.allclose(model.figures().s11_db, db([model.s11(frequency) for frequency in grid]), rtol=1e-12)
    assert s11_comparison(model, base["simulated"]) == []


def test_gain_matches_ngspice(base):
    say("gain of the core against ngspice")
    assert gain_comparison(base["model"], base["simulated"]) == []


# Sense of a shift in one element
@pytest.fixture(scope="module", params=list(VARIANTS))
def variant(request, base, tmp_path_factory):
    name = request.param
    field, factor = VARIANTS[name]
    case = base["case"]
    elements = replace(case.elements, **{field: getattr(case.elements, field) * factor})
    say(f"simulating the test half with {name}, {field} = {getattr(elements, field):.4g}")
    simulated = simulate_ac(tmp_path_factory.mktemp("match_variant"), case, elements)
    return name, match.Match(elements, base["m1"], base["m2"]), simulated


@pytest.mark.parametrize("quantity", ["|S11|", "|gain|"])
def test_shift_has_the_simulated_sense(base, variant, quantity):
    name, model, simulated = variant
    column = 0 if quantity == "|S11|" else 1
    predicted = [abs((core.s11 if column == 0 else core.gain)(TONE_HZ)) for core in (base["model"], model)]
    found = [abs(result.at(TONE_HZ)[column]) for result in (base["simulated"], simulated)]
    predicted_change, simulated_change = predicted[1] - predicted[0], found[1] - found[0]
    say(f"{name}: {quantity} at {TONE_HZ / 1e9:g} GHz, core {predicted[0]:.4f} to {predicted[1]:.4f} "
        f"({predicted_change:+.4f}), ngspice {found[0]:.4f} to {found[1]:.4f} ({simulated_change:+.4f})")
    assert show(shift_problems(f"{name}, {quantity}", predicted_change, simulated_change)) == []


# Tolerances against planted errors
def test_doubled_gain_is_caught(base):
    say("gain of the core doubled against ngspice")
    problems = gain_comparison(base["model"], base["simulated"], scale=2.0)
    assert problems, "a doubled gain passes the gain comparison"


def test_flipped_reactance_is_caught(base):
    say("S11 of the core from conj(Zin) against ngspice")
    model = base["model"]
    rs_ohm = base["case"].elements.rs_ohm

    def flipped(frequency_hz):
        impedance = model.input_impedance(frequency_hz).conjugate()
        return (impedance - rs_ohm) / (impedance + rs_ohm)

    zin = model.input_impedance(TONE_HZ)
    say(f"  Zin at {TONE_HZ / 1e9:g} GHz: {zin.real:.2f} {zin.imag:+.2f}j ohm")
    problems = s11_comparison(model, base["simulated"], s11=flipped)
    assert problems, "S11 with the reactance flipped passes the S11 comparison"


# Refusals and comparison limits
def test_garbled_case_is_refused(tmp_path):
    text = CASE.read_text().replace("  lg_h: 5.2e-9\n", "")
    assert "lg_h" not in text
    garbled = tmp_path / "half.yaml"
    garbled.write_text(text)
    say(f"loading {garbled.name} without lg_h and a missing case")
    with pytest.raises(AssertionError, match="lg_h is missing"):
        load_case(garbled)
    with pytest.raises(InputError, match="cannot be read"):
        load_case(tmp_path / "missing.yaml")


def good_figures():
    return {"predicted": 0.3 * np.exp(1j * math.radians(-40)), "simulated": 0.3 * np.exp(1j * math.radians(-40)),
            "predicted_band_db": -11.0, "simulated_band_db": -11.0}


@pytest.mark.parametrize("change, words", [
    ({}, None),
    ({"predicted": 0.3 * 1.099 * np.exp(1j * math.radians(-40))}, None),
    ({"predicted": 0.3 * 1.101 * np.exp(1j * math.radians(-40))}, r"\|predicted\|"),
    ({"predicted": 0.3 * 0.899 * np.exp(1j * math.radians(-40))}, r"\|predicted\|"),
    ({"predicted": 0.3 * np.exp(1j * math.radians(-30.1))}, None),
    ({"predicted": 0.3 * np.exp(1j * math.radians(-29.9))}, "phase"),
    ({"predicted": 0.3 * np.exp(1j * math.radians(-50.1))}, "phase"),
    ({"predicted": 0.3 * np.exp(1j * math.radians(140))}, "phase"),
    ({"predicted_band_db": -10.51}, None),
    ({"predicted_band_db": -10.49}, "band figure"),
    ({"simulated_band_db": -10.49}, "band figure"),
    ({"predicted": complex(math.nan, 0)}, "not a number"),
    ({"simulated_band_db": math.nan}, "not a number"),
    ({"simulated": 0j}, "zero"),
])
def test_mismatches_hold_their_limits(change, words):
    figures = {**good_figures(), **change}
    problems = mismatches("S11", **figures)
    say(f"comparison with {change or 'equal figures'}: {problems or 'no problem'}")
    if words is None:
        assert problems == []
    else:
        assert len(problems) == 1 and re.search(words, problems[0])


@pytest.mark.parametrize("predicted, simulated, words", [
    ([0.3, 0.2j], [0.3, 0.2j], None),
    ([0.3 + 0.099, 0.2j], [0.3, 0.2j], None),
    ([0.3, 0.2j + 0.101j], [0.3, 0.2j], "beyond"),
    ([0.3, 0.2j], [0.3 + 0.101, 0.2j], "beyond"),
    ([0.3], [0.3, 0.2j], "points"),
    ([complex(math.nan), 0.2j], [0.3, 0.2j], "not a number"),
])
def test_distance_problems_hold_their_limit(predicted, simulated, words):
    problems = distance_problems("S11", [3.1e9, 5e9], predicted, simulated)
    say(f"distance of {predicted} from {simulated}: {problems or 'no problem'}")
    if words is None:
        assert problems == []
    else:
        assert len(problems) == 1 and words in problems[0]


@pytest.mark.parametrize("predicted, simulated, words", [
    (0.10, 0.10, None),
    (0.149, 0.10, None),
    (0.151, 0.10, "ratio"),
    (0.10, 0.151, "ratio"),
    (-0.10, -0.149, None),
    (-0.10, 0.10, "opposite"),
    (0.10, -0.10, "opposite"),
    (0.0, 0.10, "zero"),
    (0.10, 0.0, "zero"),
    (math.nan, 0.10, "not a number"),
])
def test_shift_problems_hold_their_limits(predicted, simulated, words):
    problems = shift_problems("shift", predicted, simulated)
    say(f"predicted change {predicted:+.3f} against {simulated:+.3f}: {problems or 'no problem'}")
    if words is None:
        assert problems == []
    else:
        assert len(problems) == 1 and words in problems[0]


@pytest.mark.parametrize("values, greatest, expected", [
    ([-12.0, -10.0], True, (-10.0, 5e9)),
    ([-10.0, -12.0], True, (-10.0, 3.1e9)),
    ([15.0, 14.0], False, (14.0, 5e9)),
    ([14.0, 15.0], False, (14.0, 3.1e9)),
    ([14.0, 14.0], False, (14.0, 3.1e9)),
])
def test_band_extreme_picks_the_right_point(values, greatest, expected):
    found = band_extreme([3.1e9, 5e9], values, greatest)
    say(f"{'greatest' if greatest else 'least'} of {values}: {found}")
    assert found == expected


def test_band_extreme_refuses_a_bad_band():
    say("band figure of a NaN and of unequal lengths")
    with pytest.raises(ValueError, match="not a number"):
        band_extreme([3.1e9, 5e9], [-12.0, math.nan], True)
    with pytest.raises(ValueError, match="2 frequencies against 3"):
        band_extreme([3.1e9, 5e9], [-12.0, -11.0, -10.0], True)
    with pytest.raises(ValueError, match="0 frequencies"):
        band_extreme([], [], False)


def good_columns():
    grid = half.band_grid()
    return np.column_stack([grid, np.full(grid.size, 0.5), np.zeros(grid.size), np.full(grid.size, -3.0),
                            np.zeros(grid.size)])


def test_response_reads_the_columns():
    found = response(good_columns())
    say(f"response of a matched source: S11 {found.s11[0]}, gain {found.gain[0]}")
    assert np.allclose(found.s11, 0) and np.allclose(found.gain, -6.0)
    assert found.at(TONE_HZ) == (0j, -6 + 0j)
    with pytest.raises(AssertionError, match="not on the simulated grid"):
        found.at(TONE_HZ + 1e6)


@pytest.mark.parametrize("garble, words", [
    (lambda data: data[:-1], "shape"),
    (lambda data: data[:, :4], "shape"),
    (lambda data: np.column_stack([data[:, 0] * (1 + 1e-6), data[:, 1:]]), "not the band grid"),
    (lambda data: np.column_stack([data[::-1, 0], data[:, 1:]]), "not the band grid"),
    (lambda data: np.where(np.arange(data.size).reshape(data.shape) == 7, math.nan, data), "not a number"),
])
def test_response_refuses_garbled_columns(garble, words):
    say(f"response of garbled columns, expecting {words!r}")
    with pytest.raises(AssertionError, match=words):
        response(garble(good_columns()))
