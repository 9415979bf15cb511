"""Invariant checker tests."""

import copy
import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from yucsize import __main__ as command
from yucsize import block, invariants, record

CASE = Path(__file__).resolve().parent / "cases" / "invariants" / "record.yaml"
OMEGA_T = "omega_T Ls = Rs at tt"
RE_ZIN = "Re(Zin) = Rs across the band"
SUPPLY = "supply current within its target"


def say(text):
    print(text, flush=True)


def base():
    return yaml.safe_load(CASE.read_text())


def write(tmp_path, data, name="record.yaml"):
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def run(path, capsys):
    code = command.main(["check", str(path)])
    captured = capsys.readouterr()
    say(captured.out + captured.err)
    return code, captured.out, captured.err


def with_omega_t(ratio):
    """The test record with Ls set so that omega_T Ls is ratio times Rs at tt."""
    data = base()
    tt = block.half(data, "tt", CASE)
    ct = tt.m1.cgs_total_f + tt.elements.cex_f
    data["network"]["elements"]["ls_h"] = ratio * tt.elements.rs_ohm * ct / tt.m1.gm_s
    return data


def by_name(results):
    return {result.name: result for result in results}


# The sized record
def test_record_is_accepted(capsys):
    code, out, _ = run(record.RECORD, capsys)
    assert code == 0
    assert "accepted: 4 of 4" in out


def test_diode_replica_record_breaks_the_supply_target(capsys):
    result = by_name(invariants.check(CASE))[SUPPLY]
    say(f"  {result.figure}")
    assert result.broken and "6.06 mA at ff_cold" in result.figure


# omega_T Ls = Rs at tt
@pytest.mark.parametrize("ratio, broken", [(1.051, True), (0.949, True), (1.049, False), (0.951, False)])
def test_omega_t_ls_tolerance(tmp_path, capsys, ratio, broken):
    path = write(tmp_path, with_omega_t(ratio))
    say(f"omega_T Ls set to {ratio:g} Rs")
    result = by_name(invariants.check(path))[OMEGA_T]
    say(f"  {result.figure}")
    assert result.broken is broken
    code, _, err = run(path, capsys)
    if broken:
        assert code == 1 and OMEGA_T in err and f"{ratio:.4f} Rs" in err
    else:
        assert OMEGA_T not in err


def test_broken_invariants_are_all_reported(tmp_path, capsys):
    data = base()
    elements = data["network"]["elements"]
    elements["ls_h"] *= 1.08
    elements["cp_f"] *= 3
    code, _, err = run(write(tmp_path, data), capsys)
    assert code == 1
    assert "3 of 4 invariants broken" in err and SUPPLY in err
    assert OMEGA_T in err and "1.0799 Rs (+7.99%" in err
    assert RE_ZIN in err and "0.352 Rs at 5.000 GHz at ss_hot" in err


# Worst point over the corners
def test_worst_corner_does_not_follow_the_order():
    forward = by_name(invariants.check(CASE, corners=["tt", "ss_hot", "ff_cold"]))
    backward = by_name(invariants.check(CASE, corners=["ff_cold", "ss_hot", "tt"]))
    say(f"{RE_ZIN}: {forward[RE_ZIN].figure} | {backward[RE_ZIN].figure}")
    assert forward[RE_ZIN].figure == backward[RE_ZIN].figure
    assert "at ss_hot" in forward[RE_ZIN].figure


def test_resistance_band_by_hand():
    # |S11| = 10^(-10/20) = 0.3162, so Re(Zin) / Rs = (1 - 0.3162) / (1 + 0.3162) = 0.5195 and its inverse
    low, high = invariants.resistance_band(-10)
    say(f"Re(Zin) band for -10 dB: {low:.4f} to {high:.4f} Rs")
    assert low == pytest.approx(0.5195, abs=1e-4)
    assert high == pytest.approx(1.9249, abs=1e-4)


GRID = np.array([3.1e9, 4e9, 5e9])
LOW, HIGH = 0.5, 2.0


@pytest.mark.parametrize("ratios, outside, corner, frequency", [
    ({"a": [1.0, 0.501, 1.0]}, False, "a", 4e9),
    ({"a": [1.0, 0.499, 1.0]}, True, "a", 4e9),
    ({"a": [1.0, 1.99, 1.0]}, False, "a", 4e9),
    ({"a": [1.0, 1.0, 2.01]}, True, "a", 5e9),
    ({"a": [1.0, 0.6, 1.0], "b": [1.0, 0.4, 1.0]}, True, "b", 4e9),
    ({"b": [1.0, 0.4, 1.0], "a": [1.0, 0.6, 1.0]}, True, "b", 4e9),
    ({"a": [0.45, 1.0, 1.0], "b": [1.0, 1.0, 2.2]}, True, "a", 3.1e9),
    ({"b": [1.0, 1.0, 2.2], "a": [0.45, 1.0, 1.0]}, True, "a", 3.1e9),
    ({"a": [0.4, 1.0, 0.4]}, True, "a", 3.1e9),
])
def test_excursion_picks_the_farthest_point(ratios, outside, corner, frequency):
    distance, _, found_frequency, found = invariants.excursion(ratios, GRID, LOW, HIGH)
    say(f"{ratios}: {found} at {found_frequency:g} Hz, distance {distance:+.4f}")
    assert (distance > 0) is outside
    assert (found, found_frequency) == (corner, frequency)


@pytest.mark.parametrize("ratios, error", [
    ({}, ValueError),
    ({"a": [1.0, 1.0]}, ValueError),
    ({"a": [1.0, math.nan, 1.0]}, ArithmeticError),
])
def test_excursion_refuses_bad_values(ratios, error):
    with pytest.raises(error):
        invariants.excursion(ratios, GRID, LOW, HIGH)


# Unreadable records
def garbled_network(data):
    data["network"]["elements"]["lg_h"] = "two nanohenry"
    return data


def missing_network(data):
    del data["network"]
    return data


def missing_drain(data):
    del data["bias"]["half"]["drain_v"]
    return data


@pytest.mark.parametrize("text, words", [
    (None, "cannot be read"),
    ("", "mapping"),
    ("devices: [unclosed\n", "not valid YAML"),
    (garbled_network, "network.elements.lg_h must be a number"),
    (missing_network, "no network section"),
    (missing_drain, "drain_v"),
])
def test_unreadable_record_fails_with_its_name(tmp_path, capsys, text, words):
    path = tmp_path / "record.yaml"
    if callable(text):
        path = write(tmp_path, text(copy.deepcopy(base())))
    elif text is not None:
        path.write_text(text)
    code, _, err = run(path, capsys)
    assert code == 2
    assert str(path) in err and words in err
