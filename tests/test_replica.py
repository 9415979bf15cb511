"""Replica loop tests."""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from yucsize import gmid, kit, ngspice, replica, spec
from yucsize.equations import startup
from yucsize.errors import InputError

CASES = Path(__file__).resolve().parent / "cases"
LOOP = CASES / "replica" / "loop.yaml"
OLD_RECORD = CASES / "halfcheck" / "record_d1c72a1.yaml"
TARGET_A = 2.55e-3
MB_FINGERS = 4
MODEL_TOLERANCE_V = 5e-3


def say(text):
    print(text, flush=True)


def loop_circuit():
    return replica.Circuit.from_record(spec.read_yaml(LOOP), LOOP)


def old_devices():
    return spec.read_yaml(OLD_RECORD)["devices"]


# Tracking check
@pytest.mark.parametrize("ss_hot, ff_cold, passes", [
    (1 - 0.0299, 1 + 0.0299, True),
    (1 + 0.0299, 1 - 0.0299, True),
    (1 - 0.0301, 1.0, False),
    (1 + 0.0301, 1.0, False),
    (1.0, 1 - 0.0301, False),
    (1.0, 1 + 0.0301, False),
])
def test_tracking_limit(ss_hot, ff_cold, passes):
    currents = {"tt": 2.5e-3, "ss_hot": 2.5e-3 * ss_hot, "ff_cold": 2.5e-3 * ff_cold}
    say(f"tracking ss_hot at {ss_hot - 1:+.2%} and ff_cold at {ff_cold - 1:+.2%} of tt, passes: {passes}")
    if passes:
        deviations = replica.tracking(currents)
        assert deviations["ss_hot"] == pytest.approx(ss_hot - 1)
        assert deviations["ff_cold"] == pytest.approx(ff_cold - 1)
    else:
        with pytest.raises(ValueError, match="moves past 3 % of tt") as caught:
            replica.tracking(currents)
        say(f"  refused: {caught.value}")


@pytest.mark.parametrize("ss_hot, ff_cold, farthest", [(0.95, 1.04, "ss_hot"), (0.96, 1.05, "ff_cold")])
@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_tracking_names_the_farthest_first(ss_hot, ff_cold, farthest, order):
    values = {"tt": 2.5e-3, "ss_hot": 2.5e-3 * ss_hot, "ff_cold": 2.5e-3 * ff_cold}
    currents = {name: values[name] for name in order}
    with pytest.raises(ValueError) as caught:
        replica.tracking(currents)
    message = str(caught.value)
    say(f"  {' '.join(order)}: {message}")
    other = "ff_cold" if farthest == "ss_hot" else "ss_hot"
    assert message.index(farthest) < message.index(other)


def test_tracking_refuses_a_missing_corner():
    with pytest.raises(ValueError, match="no current for corner ff_cold"):
        replica.tracking({"tt": 2.5e-3, "ss_hot": 2.5e-3})


@pytest.mark.parametrize("value", [None, "2.5e-3", math.nan, math.inf, 0.0, -2.5e-3, True])
def test_tracking_refuses_a_garbled_current(value):
    say(f"tracking with ss_hot = {value!r}")
    with pytest.raises(ValueError, match="ss_hot must be a positive number"):
        replica.tracking({"tt": 2.5e-3, "ss_hot": value, "ff_cold": 2.5e-3})


@pytest.mark.parametrize("currents", [None, [2.5e-3, 2.5e-3, 2.5e-3], "tt"])
def test_tracking_refuses_a_non_mapping(currents):
    with pytest.raises(ValueError, match="must map corners"):
        replica.tracking(currents)


# Record entries
def test_loop_survives_the_record():
    circuit = loop_circuit()
    data = {"devices": circuit.devices(), "bias": {"replica": circuit.bias()}}
    say(f"loop: {circuit}")
    assert replica.Circuit.from_record(data) == circuit
    assert circuit.mb_current_a == pytest.approx(116e-6)
    assert set(data["devices"]) == {"Mb", "Mbc", "Mbk"}


def test_old_record_gives_the_diode():
    diode = replica.Circuit.from_record(spec.read_yaml(OLD_RECORD), OLD_RECORD)
    say(f"old record: {diode}")
    assert isinstance(diode, replica.Diode)
    assert diode.mb == replica.Device("sg13_lv_nmos", 0.13, 10.0, 4)
    assert diode.current_a == pytest.approx(2.55e-3 * 4 / 88)


@pytest.mark.parametrize("change, words", [
    (lambda data: data["devices"].pop("Mbk"), "no devices.Mbk mapping"),
    (lambda data: data["devices"]["Mbc"].pop("fingers"), "no devices.Mbc.fingers"),
    (lambda data: data["devices"]["Mb"].update(fingers=2.5), "fingers must be a whole number"),
    (lambda data: data["devices"]["Mb"].update(model="nokit_nmos"), "has no device table"),
    (lambda data: data["bias"]["replica"].update(rlvl_ohm="8.84k"), "rlvl_ohm must be a positive number"),
    (lambda data: data["bias"]["replica"].update(sink_ua=-50.0), "sink_ua must be a positive number"),
    (lambda data: data["bias"]["replica"].pop("source_ua"), "source_ua must be a positive number"),
    (lambda data: data["bias"]["replica"].update(sink_ua=166.0), "must be less than the source"),
    (lambda data: data.pop("bias"), "has no bias section"),
])
def test_bad_loop_entry_is_refused(change, words):
    data = spec.read_yaml(LOOP)
    change(data)
    with pytest.raises(InputError, match=words) as caught:
        replica.Circuit.from_record(data, LOOP)
    say(f"  refused: {caught.value}")


def test_record_without_either_replica_is_refused():
    data = spec.read_yaml(OLD_RECORD)
    del data["bias"]["half"]["replica_fingers"]
    with pytest.raises(InputError, match="neither bias.replica nor"):
        replica.Circuit.from_record(data, OLD_RECORD)


# Decks
def test_operating_point_deck():
    corner = spec.corner("ss_hot")
    deck = replica.render_op(corner, old_devices(), loop_circuit())
    say(deck)
    assert "set num_threads=1\n" in deck
    assert "ISRC vdd y 0.000166\n" in deck
    assert "ISINK vb 0 5e-05\n" in deck
    assert f"RLVL y vb {7130 * kit.rppd_factor(corner.res):.9g}\n" in deck
    assert "XMBC y vdd xb 0 sg13_lv_nmos w=2.5u l=0.13u ng=1\n" in deck
    assert "XMBK y y vb 0 sg13_lv_nmos w=2.5u l=0.13u ng=1\n" in deck
    assert not any(" m=" in line for line in deck.splitlines())


def test_operating_point_deck_of_the_diode():
    deck = replica.render_op(spec.corner("tt"), old_devices(), replica.Circuit.from_record(spec.read_yaml(OLD_RECORD)))
    assert "XMB vb vb 0 0 sg13_lv_nmos w=10u l=0.13u ng=4\n" in deck
    assert "RLVL" not in deck and "XMBC" not in deck


@pytest.mark.parametrize("case, words", [("op_garbled.txt", "is not a number"), ("op_header_only.txt", "holds 0 points"),
                                         ("op_wrong_header.txt", "should be the header"),
                                         ("op_short_row.txt", "has 5 columns"), ("op_two_rows.txt", "holds 2 points")])
def test_operating_point_output_is_refused(case, words):
    with pytest.raises(InputError, match=words) as caught:
        ngspice.read_columns(CASES / "replica" / case, replica.HEADER, rows=1)
    say(f"  {case}: {caught.value}")


def test_operating_points_refuse_a_current_that_is_not_positive(monkeypatch, tmp_path):
    monkeypatch.setattr(replica.ngspice, "run",
                        lambda *args, **kwargs: (np.array([[1.2, -2.5e-3, 0.6, 0.54, 0.58, 0.97]]), []))
    with pytest.raises(InputError, match="not a positive current"):
        replica.operating_points(old_devices(), loop_circuit(), tmp_path, corners=("tt",))


# Choice of the loop
@pytest.fixture(scope="module")
def chosen(device_tables):
    devices = old_devices()
    tables = {name: device_tables[gmid.DEVICE, name] for name in replica.CORNERS}
    say("choosing the loop for M1 and M2 of the record of d1c72a1")
    circuit, reasons = replica.choose(tables, devices["M1"], devices["M2"], TARGET_A, MB_FINGERS)
    say(f"  {circuit}")
    say(f"  {reasons}")
    return tables, circuit, reasons


def settled_states(tables, circuit):
    states = {}
    for name in replica.CORNERS:
        corner = spec.corner(name)
        states[name] = startup.loop_settled(tables[name], circuit, corner.vdd_v,
                                            circuit.rlvl_ohm * kit.rppd_factor(corner.res))
    return states


def test_choice_is_the_case_loop(chosen):
    _, circuit, reasons = chosen
    case = loop_circuit()
    assert (circuit.mb, circuit.mbc, circuit.mbk) == (case.mb, case.mbc, case.mbk)
    for name in ("rlvl_ohm", "source_a", "sink_a"):
        assert getattr(circuit, name) == pytest.approx(getattr(case, name), rel=1e-12)
    assert "ff_cold binds" in reasons


def test_choice_keeps_mbc_out_of_triode_at_every_corner(chosen):
    tables, circuit, _ = chosen
    states = settled_states(tables, circuit)
    for name, state in states.items():
        say(f"  {name}: VB {state.vb_v:.4f} V, xb {state.xb_v:.4f} V, y {state.y_v:.4f} V, Mbc VDSsat "
            f"{state.mbc.vdsat_v:.4f} V, headroom {replica.headroom(state) * 1e3:+.2f} mV past the margin, "
            f"Mbk {state.mbk.id_a * 1e9:.1f} nA")
        assert replica.headroom(state) >= 0
    assert min(states, key=lambda name: replica.headroom(states[name])) == "ff_cold"


def test_one_step_less_rlvl_misses_the_margin(chosen):
    tables, circuit, _ = chosen
    lower = replace(circuit, rlvl_ohm=circuit.rlvl_ohm - 10.0)
    state = settled_states(tables, lower)["ff_cold"]
    say(f"  Rlvl {lower.rlvl_ohm:g} ohm: ff_cold headroom {replica.headroom(state) * 1e3:+.3f} mV past the margin")
    assert replica.headroom(state) < 0


@pytest.mark.parametrize("fingers, words", [(0, "whole number of at least 1"), (88, "fewer than M1's 88"),
                                            (2.0, "whole number of at least 1")])
def test_choice_refuses_a_bad_mb(device_tables, fingers, words):
    devices = old_devices()
    tables = {name: device_tables[gmid.DEVICE, name] for name in replica.CORNERS}
    with pytest.raises(ValueError, match=words):
        replica.choose(tables, devices["M1"], devices["M2"], TARGET_A, fingers)


def test_choice_refuses_a_missing_corner(device_tables):
    devices = old_devices()
    tables = {name: device_tables[gmid.DEVICE, name] for name in ("tt", "ss_hot")}
    with pytest.raises(ValueError, match="no device table for corner ff_cold"):
        replica.choose(tables, devices["M1"], devices["M2"], TARGET_A, MB_FINGERS)


# The loop in ngspice
@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    say("simulating one half under the case loop at each corner")
    return replica.operating_points(old_devices(), loop_circuit(), tmp_path_factory.mktemp("replica_op"))


def test_loop_holds_the_current_at_every_corner(simulated):
    currents = {name: point.id_a for name, point in simulated.items()}
    deviations = replica.tracking(currents)
    say("  " + ", ".join(f"{name} {currents[name] * 1e3:.4f} mA ({deviations[name]:+.2%})" for name in currents))


def test_loop_model_agrees_with_ngspice(simulated, device_tables):
    circuit = loop_circuit()
    tables = {name: device_tables[gmid.DEVICE, name] for name in replica.CORNERS}
    for name, state in settled_states(tables, circuit).items():
        point = simulated[name]
        say(f"  {name}: VB {state.vb_v:.4f} / {point.vb_v:.4f} V, xb {state.xb_v:.4f} / {point.xb_v:.4f} V, "
            f"y {state.y_v:.4f} / {point.y_v:.4f} V (model / ngspice); M1's drain {point.drain_v:.4f} V")
        assert abs(state.vb_v - point.vb_v) <= MODEL_TOLERANCE_V
        assert abs(state.xb_v - point.xb_v) <= MODEL_TOLERANCE_V
        assert abs(state.y_v - point.y_v) <= MODEL_TOLERANCE_V


def test_diode_replica_is_refused_by_the_tracking_check(tmp_path):
    diode = replica.Circuit.from_record(spec.read_yaml(OLD_RECORD), OLD_RECORD)
    say("simulating one half under the diode replica of the record of d1c72a1")
    points = replica.operating_points(old_devices(), diode, tmp_path)
    with pytest.raises(ValueError, match="moves past 3 % of tt") as caught:
        replica.tracking({name: point.id_a for name, point in points.items()})
    say(f"  refused: {caught.value}")


# Choice of Mbc's density
@pytest.mark.parametrize("rooms, expected", [
    ({4: 0.036, 2: 0.053, 1: 0.074}, 1),
    ({1: 0.074, 2: 0.053, 4: 0.036}, 1),
    ({4: 0.080, 2: 0.053, 1: 0.074}, 4),
    ({1: 0.074, 2: 0.053, 4: 0.080}, 4),
    ({2: 0.05, 1: 0.05}, 2),
])
def test_roomiest_mbc_in_either_order(rooms, expected):
    say(f"room under VDD {rooms}: Mbc of {replica.roomiest(rooms)} fingers")
    assert replica.roomiest(rooms) == expected


@pytest.mark.parametrize("rooms, words", [({}, "no Mbc tried"), ({4: float("nan")}, "must be a finite number"),
                                          ({4: "36 mV"}, "must be a finite number")])
def test_roomiest_refuses_no_or_garbled_room(rooms, words):
    with pytest.raises(ValueError, match=words):
        replica.roomiest(rooms)
