"""Start-up model tests."""

import math
import time
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from jinja2 import Environment, FileSystemLoader, StrictUndefined
from scipy.linalg import expm
from scipy.optimize import brentq

from yucsize import gmid, kit, measure, ngspice, replica, spec
from yucsize.equations import half, startup
from yucsize.equations.match import Match
from yucsize.errors import InputError

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "noise" / "half.yaml"
CORNER = "ss_hot"
TONE_HZ = 4e9
TONE_V = 1e-3
EN_S = 5e-9
RISE_S = 0.1e-9
AFTER_EN_S = 250e-9
SETTLED_S = 20e-9
POINTS_PER_CYCLE = 32
STEPS_PER_POINT = 4
CORE_CURRENT_A = 2.55e-3
LENGTH_UM = 0.13
FINGERS = 88
REPLICA_FINGERS = 4
CBYP_F = 5e-12
LINEAR_TOLERANCE = 0.02
SIMULATION_TOLERANCE = 0.25
OUTPUT = "out.txt"
OP_HEADER = ["src", "vgs1", "vds1", "vgs2", "vds2", "id1", "id2", "idb", "vbias"]
LOOP = CASES / "replica" / "loop.yaml"
OLD_RECORD = CASES / "halfcheck" / "record_d1c72a1.yaml"
LOOP_SPAN_S = 250e-9
RISE_TOLERANCE = 0.10


def say(text):
    print(text, flush=True)


class FixedConductance:
    """A replica of fixed conductance and capacitance, I = G VB."""

    def __init__(self, conductance_s, capacitance_f=0.0):
        self.conductance_s = conductance_s
        self.capacitance_f = capacitance_f

    def current(self, vb_v):
        return self.conductance_s * vb_v

    def conductance(self, vb_v):
        return self.conductance_s

    def capacitance(self, vb_v):
        return self.capacitance_f

    def settled_v(self, current_a):
        return current_a / self.conductance_s


def band_ratio(db):
    return 10 ** (db / 20)


# Time constants
def test_time_constants_by_hand(device_tables):
    # Mb as a diode conducts gm + gds = 1.4 + 0.1 = 1.5 mS, and its capacitance on VB is
    # cgg - cgd + cgsol = 10 - 3 + 1 = 8 fF.
    #   VB        (5 pF + 8 fF) / 1.5 mS  = 3.33867 ns
    #   VB gates  2 x 1.3 pF / 1.5 mS     = 1.73333 ns
    #   gate      5 kohm x 1.3 pF         = 6.5 ns, for each of the two gates
    #   lags      20 ns and 5 ns as given
    point = device_tables[gmid.DEVICE, CORNER].at(0.55, 0.55, LENGTH_UM, REPLICA_FINGERS)
    point = replace(point, gm_s=1.4e-3, gds_s=0.1e-3, cgg_f=10e-15, cgd_f=3e-15, cgsol_f=1e-15)
    path = startup.StartupPath(current_a=116e-6, cbyp_f=5e-12, rg_ohm=5e3, gate_f=1.3e-12, lags_s=(20e-9, 5e-9))
    constants = startup.time_constants(path, point)
    say("time constants: " + ", ".join(f"{name} {value * 1e9:.5f} ns" for name, value in constants.items()))
    expected = {"VB": 3.33867e-9, "VB gates": 1.73333e-9, "gate 1": 6.5e-9, "gate 2": 6.5e-9,
                "lag 1": 20e-9, "lag 2": 5e-9}
    assert constants.keys() == expected.keys()
    for name, value in expected.items():
        assert constants[name] == pytest.approx(value, rel=1e-5), name


def test_gate_capacitance_adds_the_gate_parts(device_tables):
    elements = replace(load_elements(), cgnet_f=40e-15)
    m1 = device_tables[gmid.DEVICE, CORNER].at(0.57, 0.47, LENGTH_UM, FINGERS)
    cgb = m1.cgg_f - m1.cgs_f - m1.cgd_f
    expected = elements.cc_f + m1.cgs_f + m1.cgsol_f + elements.cex_f + m1.cgd_f + m1.cgdol_f + 40e-15 + cgb
    value = startup.gate_capacitance(elements, m1)
    say(f"gate: Cc {elements.cc_f * 1e15:.1f} fF, Ct {(m1.cgs_total_f + elements.cex_f) * 1e15:.1f} fF, "
        f"Cgd {m1.cgd_total_f * 1e15:.1f} fF, Cgb {cgb * 1e15:.1f} fF, gate net 40 fF, in all {value * 1e15:.1f} fF")
    assert value == pytest.approx(expected, rel=1e-12)


# Refusals of the path
@pytest.mark.parametrize("name", ["current_a", "cbyp_f", "rg_ohm", "gate_f"])
@pytest.mark.parametrize("value, words", [(None, "is missing"), (math.nan, "must be a finite number"),
                                          (math.inf, "must be a finite number"), ("5e-12", "must be a finite number"),
                                          (0.0, "must be positive"), (-1e-12, "must be positive")])
def test_bad_path_value_is_refused(name, value, words):
    values = {"current_a": 116e-6, "cbyp_f": 5e-12, "rg_ohm": 5e3, "gate_f": 1.3e-12, name: value}
    say(f"building the path with {name} = {value!r}")
    with pytest.raises(ValueError, match=name) as caught:
        startup.StartupPath(**values)
    assert words in str(caught.value)


@pytest.mark.parametrize("halves", [0, -2, 1.5, True, None])
def test_bad_half_count_is_refused(halves):
    say(f"building the path with halves = {halves!r}")
    with pytest.raises(ValueError, match="halves must be a whole number"):
        startup.StartupPath(116e-6, 5e-12, 5e3, 1.3e-12, halves=halves)


@pytest.mark.parametrize("lags, words", [((20e-9, 0.0), r"lags_s\[1\] must be positive"),
                                         ((math.nan,), r"lags_s\[0\] must be a finite number"),
                                         ((None,), r"lags_s\[0\] is missing"),
                                         (None, "lags_s must be a sequence"), ("20e-9", "lags_s must be a sequence")])
def test_bad_lag_is_refused(lags, words):
    say(f"building the path with lags_s = {lags!r}")
    with pytest.raises(ValueError, match=words):
        startup.StartupPath(116e-6, 5e-12, 5e3, 1.3e-12, lags_s=lags)


# Replica
def test_replica_carries_its_current_at_the_settled_vb(device_tables):
    tables = device_tables[gmid.DEVICE, CORNER]
    replica = startup.Replica(tables, LENGTH_UM, REPLICA_FINGERS)
    current = CORE_CURRENT_A * REPLICA_FINGERS / FINGERS
    vb = replica.settled_v(current)
    point = tables.at(vb, vb, LENGTH_UM, REPLICA_FINGERS)
    say(f"replica at {CORNER}: VB {vb:.5f} V for {current * 1e6:.2f} uA, table {point.id_a * 1e6:.3f} uA, "
        f"gm {point.gm_s * 1e3:.3f} mS, gds {point.gds_s * 1e6:.1f} uS, C {replica.capacitance(vb) * 1e15:.2f} fF")
    assert replica.current(vb) == pytest.approx(current, rel=1e-9)
    assert point.id_a == pytest.approx(current, rel=1e-3)
    assert replica.capacitance(vb) == pytest.approx(startup.replica_capacitance(point), rel=1e-2)


@pytest.mark.parametrize("current_a, words", [(1.0, "outside Mb's curve"), (0.0, "must be positive"),
                                              (math.nan, "must be a finite number")])
def test_replica_current_outside_its_curve_is_refused(device_tables, current_a, words):
    replica = startup.Replica(device_tables[gmid.DEVICE, CORNER], LENGTH_UM, REPLICA_FINGERS)
    say(f"replica asked for {current_a!r} A")
    with pytest.raises(ValueError, match=words):
        replica.settled_v(current_a)


# Integration against closed forms
def linear_gate(path, replica, extra_lag_s=None):
    """The gate voltage of the linear path from its matrix exponential, as a function of time."""
    conductance, capacitance = replica.conductance_s, path.cbyp_f + replica.capacitance_f
    coupling = path.halves / path.rg_ohm

    # States VB, Vg and the lag, with the input current as a fourth, constant state
    matrix = np.zeros((4, 4))
    matrix[0, 0] = -(conductance + coupling) / capacitance
    matrix[0, 1] = coupling / capacitance
    matrix[1, 0] = 1 / (path.rg_ohm * path.gate_f)
    matrix[1, 1] = -1 / (path.rg_ohm * path.gate_f)
    if extra_lag_s is None:
        matrix[0, 3] = 1 / capacitance
    else:
        matrix[0, 2] = 1 / capacitance
        matrix[2, 2] = -1 / extra_lag_s
        matrix[2, 3] = 1 / extra_lag_s
    start = np.array([0.0, 0.0, 0.0, path.current_a])
    return lambda t: float((expm(matrix * t) @ start)[1])


def second_order_gate(path, replica):
    """The gate voltage of the linear path without lags, from its two poles."""
    # With Vg(0) = Vg'(0) = 0 the step response is Vf (1 - (s2 e^(s1 t) - s1 e^(s2 t)) / (s2 - s1)), where
    # s1 and s2 are the roots of s^2 - T s + D with T and D the trace and determinant of the state matrix.
    conductance, capacitance = replica.conductance_s, path.cbyp_f + replica.capacitance_f
    coupling = path.halves / path.rg_ohm
    gate = path.rg_ohm * path.gate_f
    trace = -(conductance + coupling) / capacitance - 1 / gate
    determinant = conductance / (capacitance * gate)
    root = math.sqrt(trace**2 - 4 * determinant)
    first, second = (trace + root) / 2, (trace - root) / 2
    final = path.current_a / conductance
    return lambda t: final * (1 - (second * math.exp(first * t) - first * math.exp(second * t)) / (second - first))


def crossing(function, level, low, high):
    return brentq(lambda t: function(t) - level, low, high, xtol=1e-15)


def test_settle_matches_the_second_order_closed_form():
    path = startup.StartupPath(current_a=116e-6, cbyp_f=5e-12, rg_ohm=5e3, gate_f=1.3e-12)
    replica = FixedConductance(1.5e-3, 8e-15)
    result = startup.settle(path, replica, lambda vg: 7.0 * vg)
    gate = second_order_gate(path, replica)
    expected = crossing(gate, band_ratio(-1) * replica.settled_v(path.current_a), 1e-12, 200e-9)
    error = result.t_ready_s / expected - 1
    say(f"linear path: t_ready {result.t_ready_s * 1e9:.4f} ns, closed form {expected * 1e9:.4f} ns ({error:+.2e}); "
        f"VB ends at {result.vb_v[-1] * 1e3:.4f} mV against {result.settled_vb_v * 1e3:.4f} mV")
    assert abs(error) <= LINEAR_TOLERANCE
    assert gate(200e-9) == pytest.approx(linear_gate(path, replica)(200e-9), rel=1e-9)
    assert result.settled_gain == pytest.approx(7.0 * result.settled_vb_v)
    assert np.interp(100e-9, result.time_s, result.vg_v) == pytest.approx(gate(100e-9), rel=1e-4)


def test_settle_matches_the_closed_form_with_a_lag():
    path = startup.StartupPath(current_a=116e-6, cbyp_f=5e-12, rg_ohm=5e3, gate_f=1.3e-12, lags_s=(20e-9,))
    replica = FixedConductance(1.5e-3, 8e-15)
    result = startup.settle(path, replica, lambda vg: 7.0 * vg)
    gate = linear_gate(path, replica, extra_lag_s=20e-9)
    expected = crossing(gate, band_ratio(-1) * replica.settled_v(path.current_a), 1e-12, 200e-9)
    error = result.t_ready_s / expected - 1
    say(f"linear path with a 20 ns lag: t_ready {result.t_ready_s * 1e9:.4f} ns, closed form "
        f"{expected * 1e9:.4f} ns ({error:+.2e}); current at 20 ns {np.interp(20e-9, result.time_s, result.current_a) * 1e6:.2f} uA")
    assert abs(error) <= LINEAR_TOLERANCE
    assert np.interp(20e-9, result.time_s, result.current_a) == pytest.approx(116e-6 * (1 - math.exp(-1)), rel=1e-6)


def test_settle_reads_the_last_entry_from_above():
    # The gain peaks well above the band at 85 % of the settled gate voltage and falls back into it
    path = startup.StartupPath(current_a=116e-6, cbyp_f=5e-12, rg_ohm=5e3, gate_f=1.3e-12)
    replica = FixedConductance(1.5e-3, 8e-15)
    final = replica.settled_v(path.current_a)

    def gain_at(vg):
        return vg / final * (1 + 2 * math.exp(-(((vg / final) - 0.85) / 0.05) ** 2))

    result = startup.settle(path, replica, gain_at)
    edge = brentq(lambda v: gain_at(v) - band_ratio(1) * gain_at(final), 0.86 * final, final)
    expected = crossing(second_order_gate(path, replica), edge, 1e-12, 200e-9)
    below = crossing(second_order_gate(path, replica), band_ratio(-1) * final, 1e-12, 200e-9)
    say(f"gain with a peak: enters from below at {below * 1e9:.3f} ns, last enters from above at "
        f"{expected * 1e9:.3f} ns; settle reads {result.t_ready_s * 1e9:.3f} ns")
    assert abs(result.t_ready_s / expected - 1) <= LINEAR_TOLERANCE
    assert result.gain[0] > band_ratio(1) * result.settled_gain


@pytest.mark.parametrize("span_ns, long_enough", [(239.9, False), (240, True)])
def test_settle_span(span_ns, long_enough):
    path = startup.StartupPath(current_a=116e-6, cbyp_f=5e-12, rg_ohm=5e3, gate_f=1.3e-12)
    replica = FixedConductance(1.5e-3)
    say(f"settle over {span_ns} ns, long enough: {long_enough}")
    if long_enough:
        assert startup.settle(path, replica, lambda vg: vg, span_s=span_ns * 1e-9).t_ready_s > 0
    else:
        with pytest.raises(ValueError, match="under 240 ns"):
            startup.settle(path, replica, lambda vg: vg, span_s=span_ns * 1e-9)


def test_settle_that_ends_outside_the_band_is_refused():
    path = startup.StartupPath(current_a=116e-6, cbyp_f=500e-12, rg_ohm=5e3, gate_f=1.3e-12)
    say("settle with 500 pF on VB over 250 ns")
    with pytest.raises(ValueError, match="outside the 1 dB band") as caught:
        startup.settle(path, FixedConductance(1.5e-3), lambda vg: vg)
    say(f"  refused: {caught.value}")


@pytest.mark.parametrize("steps, enough", [(1000, False), (20000, True)])
def test_settle_step_count(steps, enough):
    # A 0.1 ns lag needs a step of at most 0.1 ns, 2500 steps over 250 ns
    path = startup.StartupPath(current_a=116e-6, cbyp_f=5e-12, rg_ohm=5e3, gate_f=1.3e-12, lags_s=(0.1e-9,))
    say(f"settle with a 0.1 ns lag in {steps} steps, enough: {enough}")
    if enough:
        assert startup.settle(path, FixedConductance(1.5e-3), lambda vg: vg, steps=steps).t_ready_s > 0
    else:
        with pytest.raises(ValueError, match="use at least 2500") as caught:
            startup.settle(path, FixedConductance(1.5e-3), lambda vg: vg, steps=steps)
        say(f"  refused: {caught.value}")


@pytest.mark.parametrize("gain, words", [(lambda vg: math.nan, "must be a finite number"),
                                         (lambda vg: 0.0, "must be positive")])
def test_settle_refuses_a_bad_gain(gain, words):
    path = startup.StartupPath(current_a=116e-6, cbyp_f=5e-12, rg_ohm=5e3, gate_f=1.3e-12)
    with pytest.raises(ValueError, match=words):
        startup.settle(path, FixedConductance(1.5e-3), gain)


# Gain at the tone
def load_elements():
    """The half's elements with no pad and no gate net, which the start-up deck leaves out."""
    data = spec.read_yaml(CASE)
    return replace(half.Elements.from_mapping(data["elements"]), cpad_f=0.0, cgnet_f=0.0)


@pytest.mark.parametrize("m2_length_um, m2_fingers", [(None, None), (0.18, 64)])
def test_tone_gain_follows_the_closed_forms(device_tables, m2_length_um, m2_fingers):
    tables = device_tables[gmid.DEVICE, CORNER]
    elements = load_elements()
    began = time.perf_counter()
    gain_at = startup.tone_gain(elements, tables, 0.47, 0.6, LENGTH_UM, FINGERS, TONE_HZ, m2_length_um, m2_fingers)
    took = time.perf_counter() - began
    length, fingers = m2_length_um or LENGTH_UM, m2_fingers or FINGERS
    say(f"tone gain with M2 of {fingers} fingers at L {length:g} um, grid from {gain_at.voltages[0]:.4f} V to "
        f"{gain_at.voltages[-1]:.4f} V in {took:.2f} s")
    for vg in (0.55, 0.5612, 0.58):
        m1 = tables.at(vg, 0.47, LENGTH_UM, FINGERS)
        m2 = tables.at(tables.vgs_for(m1.id_a, 0.6, length, fingers, 0.47), 0.6, length, fingers, 0.47)
        direct = abs(Match(elements, m1, m2).gain(TONE_HZ))
        say(f"  VG {vg:.4f} V: grid {gain_at(vg):.5f}, direct {direct:.5f}")
        assert gain_at(vg) == pytest.approx(direct, rel=2e-3)
    with pytest.raises(ValueError, match="outside the gain grid"):
        gain_at(gain_at.voltages[0] - 1e-3)


# Second simulation of the start-up
def render_deck(analysis, elements, corner, path, stop_s):
    step = 1 / TONE_HZ / POINTS_PER_CYCLE
    values = {name: f"{value:.9g}" for name, value in vars(elements).items() if isinstance(value, (int, float))}
    series = {f"{name}_r": f"{value:.9g}" for name, value in elements.series_resistances().items()}
    environment = Environment(loader=FileSystemLoader(CASES / "startup"), undefined=StrictUndefined,
                              keep_trailing_newline=True)
    return environment.get_template("half.sp.j2").render(
        analysis=analysis, corner=corner.name, mos=corner.mos, temp_c=f"{corner.temp_c:g}", vdd_v=f"{corner.vdd_v:g}",
        model=gmid.DEVICE, w_um=f"{FINGERS * gmid.FINGER_W_UM:g}", l_um=f"{LENGTH_UM:g}", fingers=FINGERS,
        replica_w_um=f"{REPLICA_FINGERS * gmid.FINGER_W_UM:g}", replica_fingers=REPLICA_FINGERS,
        tone_v=f"{TONE_V:g}", tone_hz=f"{TONE_HZ:g}", current_a=f"{path.current_a:.9g}", en_s=f"{EN_S:g}",
        on_s=f"{EN_S + RISE_S:g}", cbyp_f=f"{path.cbyp_f:.9g}", gate_f=f"{path.gate_f:.9g}",
        tstep_s=f"{step:.9g}", tmax_s=f"{step / STEPS_PER_POINT:.9g}", tstop_s=f"{stop_s:.9g}",
        rows=transient_rows(stop_s), output=OUTPUT, **values, **series)


def transient_rows(stop_s):
    return round(stop_s * TONE_HZ * POINTS_PER_CYCLE) + 1


def run_deck(folder, name, text, header, rows):
    began = time.perf_counter()
    data, warnings = ngspice.run(folder, name, text, OUTPUT, header, rows)
    took = time.perf_counter() - began
    for warning in warnings:
        say(f"  ngspice: {warning}")
    say(f"  {name}: {took:.1f} s")
    return data


def agrees(measured_s, predicted_s):
    return abs(predicted_s / measured_s - 1) <= SIMULATION_TOLERANCE


@pytest.fixture(scope="module")
def simulated(device_tables, tmp_path_factory):
    corner = spec.corner(CORNER)
    tables = device_tables[gmid.DEVICE, CORNER]
    elements = load_elements()
    replica = startup.Replica(tables, LENGTH_UM, REPLICA_FINGERS)
    current = CORE_CURRENT_A * REPLICA_FINGERS / FINGERS
    vb = replica.settled_v(current)

    # Run the operating point, which no capacitance moves, with a stand-in for the second gate
    folder = tmp_path_factory.mktemp("startup_op")
    say(f"simulating the start-up half at {CORNER} with {current * 1e6:.2f} uA into VB")
    provisional = startup.StartupPath(current, CBYP_F, elements.rg_ohm, 1e-12)
    data = run_deck(folder, "startup_op.sp", render_deck("op", elements, corner, provisional, 0), OP_HEADER, 1)
    _, vgs1, vds1, vgs2, vds2, id1, id2, idb, vbias = data[0]
    say(f"  op: VB {vbias:.5f} V (replica {vb:.5f} V), M1 VGS {vgs1:.5f} V, VDS {vds1:.4f} V, ID {id1 * 1e3:.4f} mA; "
        f"M2 VGS {vgs2:.4f} V, VDS {vds2:.4f} V; Mb {idb * 1e6:.2f} uA")

    # Take M1's gate capacitance at the settled point for the core and for the deck's second half
    m1 = tables.at(vb, vds1, LENGTH_UM, FINGERS)
    path = startup.StartupPath(current, CBYP_F, elements.rg_ohm, startup.gate_capacitance(elements, m1))

    # Start-up and settled runs
    folder = tmp_path_factory.mktemp("startup_tran")
    stop = EN_S + AFTER_EN_S
    deck = render_deck("startup", elements, corner, path, stop)
    run_deck(folder, "startup.sp", deck, measure.TRANSIENT_HEADER, transient_rows(stop))
    settled_folder = tmp_path_factory.mktemp("startup_settled")
    run_deck(settled_folder, "settled.sp", render_deck("settled", elements, corner, path, SETTLED_S),
             measure.TRANSIENT_HEADER, transient_rows(SETTLED_S))
    measured = measure.startup_time(folder / OUTPUT, settled_folder / OUTPUT, TONE_HZ, EN_S)

    # Prediction
    began = time.perf_counter()
    gain_at = startup.tone_gain(elements, tables, vds1, vds2, LENGTH_UM, FINGERS, TONE_HZ)
    predicted = startup.settle(path, replica, gain_at)
    say(f"  prediction: {time.perf_counter() - began:.1f} s")
    return {"path": path, "deck": deck, "measured": measured, "predicted": predicted,
            "constants": startup.time_constants(path, replica.point(vb))}


def test_deck_second_half_takes_the_core_gate(simulated):
    path = simulated["path"]
    say(f"gate_f {path.gate_f * 1e15:.2f} fF in the core and on the deck's second half")
    assert f"CG2 g2 0 {path.gate_f:.9g}\n" in simulated["deck"]
    assert f"RG2 vb g2 {path.rg_ohm:.9g}\n" in simulated["deck"]
    assert "set num_threads=1" in simulated["deck"]


def test_predicted_startup_matches_simulation(simulated):
    measured, predicted = simulated["measured"], simulated["predicted"]
    say("  time constants: " + ", ".join(f"{name} {value * 1e9:.3f} ns" for name, value in simulated["constants"].items()))
    say(f"  settled amplitude: ngspice {measured.settled_v * 1e3:.4f} mV, model {predicted.settled_gain * TONE_V / 2 * 1e3:.4f} mV "
        f"(gain {predicted.settled_gain:.3f} over half the EMF)")
    error = predicted.t_ready_s / measured.t_ready_s - 1
    say(f"  t_ready: ngspice {measured.t_ready_s * 1e9:.2f} ns, model {predicted.t_ready_s * 1e9:.2f} ns ({error:+.1%})")
    assert agrees(measured.t_ready_s, predicted.t_ready_s), (
        f"start-up model gives {predicted.t_ready_s * 1e9:.2f} ns against {measured.t_ready_s * 1e9:.2f} ns from ngspice")


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_comparison_catches_a_wrong_prediction(simulated, factor):
    measured, predicted = simulated["measured"].t_ready_s, simulated["predicted"].t_ready_s
    say(f"  prediction times {factor:g}: {predicted * factor * 1e9:.2f} ns against {measured * 1e9:.2f} ns")
    assert not agrees(measured, predicted * factor)


# Table slice of the loop's devices
@pytest.mark.parametrize("length_um, fingers", [(0.13, 4), (0.2, 7), (1.0, 128)])
def test_slice_gives_the_table_lookup(device_tables, length_um, fingers):
    tables = device_tables[gmid.DEVICE, CORNER]
    lookup = gmid.Slice(tables, length_um, fingers)
    points = np.random.default_rng(16).uniform([0.0, 0.0, 0.0], [1.2, 1.2, 1.0], (40, 3))
    worst = 0.0
    for name in ("id_a", "vdsat_v", "cjd_f", "cjs_f", "cgg_f"):
        found = lookup(name, points[:, 0], points[:, 1], points[:, 2])
        expected = np.array([tables.interpolate(vgs, vds, length_um, fingers, vsb)[name] for vgs, vds, vsb in points])
        worst = max(worst, float(np.max(np.abs(found / expected - 1))))
    say(f"slice at L {length_um:g} um, {fingers} fingers: worst relative difference {worst:.2e}")
    assert worst <= 1e-12


@pytest.mark.parametrize("length_um, fingers, words", [(0.12, 4, "L 0.12 um is outside"),
                                                       (0.13, 129, "finger count 129 is outside")])
def test_slice_outside_the_table_is_refused(device_tables, length_um, fingers, words):
    with pytest.raises(ValueError, match=words):
        gmid.Slice(device_tables[gmid.DEVICE, CORNER], length_um, fingers)


# Replica loop
def loop_circuit():
    return replica.Circuit.from_record(spec.read_yaml(LOOP), LOOP)


def corner_loop(device_tables, name=CORNER, circuit=None):
    circuit = circuit or loop_circuit()
    return circuit.model(device_tables[gmid.DEVICE, name], spec.corner(name))


@pytest.fixture(scope="module")
def settled_loop(device_tables):
    loop, current = corner_loop(device_tables)
    return loop, current, loop.settled()


def test_loop_balances_its_nodes(settled_loop):
    loop, current, state = settled_loop
    circuit = loop.circuit
    through_rlvl = (state.y_v - state.vb_v) / loop.rlvl_ohm
    say(f"loop at {CORNER}: VB {state.vb_v:.5f} V, y {state.y_v:.5f} V, xb {state.xb_v:.5f} V; Mb {state.mb.id_a * 1e6:.3f} uA, "
        f"Mbc {state.mbc.id_a * 1e6:.3f} uA, Rlvl {through_rlvl * 1e6:.3f} uA, Mbk {state.mbk.id_a * 1e9:.1f} nA")
    assert current == pytest.approx(circuit.source_a - circuit.sink_a, rel=1e-12)
    assert state.current_a == pytest.approx(current, rel=1e-6)
    assert state.mb.id_a == pytest.approx(current, rel=1e-3)
    assert state.mbc.id_a == pytest.approx(current, rel=1e-3)
    assert state.mb.id_a + through_rlvl + state.mbk.id_a == pytest.approx(circuit.source_a, rel=1e-3)
    assert state.mbc.vsb_v == pytest.approx(state.xb_v) and state.mbk.vsb_v == pytest.approx(state.vb_v)


def test_loop_settled_on_a_window_is_the_whole_curve(settled_loop, device_tables):
    loop, _, state = settled_loop
    corner = spec.corner(CORNER)
    windowed = startup.loop_settled(device_tables[gmid.DEVICE, CORNER], loop.circuit, corner.vdd_v, loop.rlvl_ohm)
    say(f"settled VB {state.vb_v:.9f} V on the whole curve, {windowed.vb_v:.9f} V on the window")
    assert windowed.vb_v == pytest.approx(state.vb_v, abs=1e-9)
    assert windowed.y_v == pytest.approx(state.y_v, abs=1e-9)


def test_loop_time_constants_by_hand(settled_loop):
    loop, current, state = settled_loop
    path = startup.StartupPath(current_a=current, cbyp_f=3.3e-12, rg_ohm=2.63e3, gate_f=3e-12)
    constants = startup.time_constants(path, loop)
    conductance, capacitance = loop.conductance(state.vb_v), loop.capacitance(state.vb_v)
    say(f"loop: slope {conductance * 1e3:.4f} mS, capacitance beside Cbyp {capacitance * 1e15:.2f} fF; "
        + ", ".join(f"{name} {value * 1e9:.4f} ns" for name, value in constants.items()))
    assert constants["VB"] == pytest.approx((3.3e-12 + capacitance) / conductance, rel=1e-9)
    assert constants["VB gates"] == pytest.approx(2 * 3e-12 / conductance, rel=1e-9)
    assert constants["gate 1"] == pytest.approx(2.63e3 * 3e-12, rel=1e-12)


def test_loop_refuses_a_sink_of_the_source(device_tables):
    circuit = loop_circuit()
    fake = SimpleNamespace(mb=circuit.mb, mbc=circuit.mbc, mbk=circuit.mbk, source_a=50e-6, sink_a=50e-6)
    with pytest.raises(ValueError, match="must be less than the source"):
        startup.Loop(device_tables[gmid.DEVICE, CORNER], fake, 1.08, 8840.0)


def test_loop_refuses_another_finger_width(device_tables):
    circuit = loop_circuit()
    wide = replace(circuit, mbk=replica.Device("sg13_lv_nmos", 0.13, 3.0, 1))
    with pytest.raises(ValueError, match="fingers of 3 um"):
        corner_loop(device_tables, circuit=wide)


# Rise times
def test_rise_times_of_a_ramp():
    time_s = np.linspace(0.0, 10e-9, 11)
    times = startup.rise_times(time_s, time_s / 10e-9, 1.0)
    say(f"ramp: {times}")
    assert times[0.5] == pytest.approx(5e-9, rel=1e-12)
    assert times[0.9] == pytest.approx(9e-9, rel=1e-12)


@pytest.mark.parametrize("top, reaches", [(0.8999, False), (0.9001, True)])
def test_rise_times_level_edge(top, reaches):
    time_s = np.linspace(0.0, 10e-9, 101)
    values = np.minimum(time_s / 10e-9, top)
    say(f"waveform topping at {top} of its settled value, reaches 90 %: {reaches}")
    if reaches:
        assert startup.rise_times(time_s, values, 1.0)[0.9] == pytest.approx(9e-9, rel=1e-9)
    else:
        with pytest.raises(ValueError, match="never reaches 90%"):
            startup.rise_times(time_s, values, 1.0)


@pytest.mark.parametrize("time_s, values, settled, words", [
    ([0.0, 1.0, 2.0], [0.6, 0.8, 1.0], 1.0, "already at 50%"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 1.0, "not a number"),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0], 1.0, "does not rise"),
    ([0.0, 1.0], [0.0, 0.5, 1.0], 1.0, "matching time and value arrays"),
    ([0.0], [0.0], 1.0, "at least 2 points"),
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.0, "must be positive"),
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], None, "is missing"),
])
def test_rise_times_refuse_a_bad_waveform(time_s, values, settled, words):
    with pytest.raises(ValueError, match=words):
        startup.rise_times(time_s, values, settled)


# Transient outputs
def test_transient_times_of_an_exponential():
    rows = replica.tran_rows(100e-9, 0.5e-9)
    time_s, waveforms = replica.read_tran(CASES / "replica" / "tran_good.txt", rows)
    times = replica.startup_times(time_s, waveforms)
    say(f"5 ns exponential: {times['vb']}")
    assert times["vb"][0.5] == pytest.approx(5e-9 * math.log(2), rel=1e-2)
    assert times["vb"][0.9] == pytest.approx(5e-9 * math.log(10), rel=1e-2)


@pytest.mark.parametrize("case, words", [("tran_short.txt", "not across EN"), ("tran_garbled.txt", "is not a number"),
                                         ("tran_time_back.txt", "does not rise")])
def test_transient_output_is_refused(case, words):
    with pytest.raises(InputError, match=words) as caught:
        replica.read_tran(CASES / "replica" / case)
    say(f"  {case}: {caught.value}")


@pytest.mark.parametrize("drift, settled", [(0.00099, True), (0.00101, False)])
def test_settled_value_drift(drift, settled):
    time_s = np.linspace(0.0, 100e-9, 1001)
    values = np.where(time_s < 80e-9, 0.5, 0.5 * (1 + drift * (time_s - 80e-9) / 20e-9))
    say(f"waveform moving by {drift:.3%} over the last 20 ns, settled: {settled}")
    if settled:
        assert replica.settled_value(time_s, values) == pytest.approx(0.5 * (1 + drift))
    else:
        with pytest.raises(ValueError, match="still moves"):
            replica.settled_value(time_s, values)


# Loop, VB and both gates at ss_hot against ngspice
def agrees_within(measured_s, predicted_s):
    return abs(predicted_s / measured_s - 1) <= RISE_TOLERANCE


@pytest.fixture(scope="module")
def loop_startup(device_tables, tmp_path_factory):
    corner = spec.corner(CORNER)
    data = spec.read_yaml(OLD_RECORD)
    devices, network = data["devices"], data["network"]
    m1 = devices["M1"]
    circuit = loop_circuit()
    tables = device_tables[gmid.DEVICE, CORNER]

    # Take M1's drain from the half's operating point under the loop
    say(f"simulating one half under the case loop at {CORNER}")
    drain = replica.operating_points(devices, circuit, tmp_path_factory.mktemp("loop_op"), corners=(CORNER,))[CORNER].drain_v

    # Elements at the corner
    mim, rppd = kit.mim_factor(corner.cap), kit.rppd_factor(corner.res)
    elements = network["elements"]
    gate = replica.Gate(rg_ohm=elements["rg_ohm"] * rppd, cc_f=elements["cc_f"] * mim, cex_f=elements["cex_f"] * mim,
                        cgnet_f=network["estimates"]["cgnet_f"])
    cbyp = elements["cbyp_f"] * mim

    # Transient
    stop = replica.EN_S + LOOP_SPAN_S
    rows = replica.tran_rows(stop)
    deck = replica.render_tran(corner, circuit, m1, drain, gate, cbyp, stop)
    folder = tmp_path_factory.mktemp("loop_tran")
    began = time.perf_counter()
    _, warnings = ngspice.run(folder, "loop_tran.sp", deck, replica.TRAN_OUTPUT, replica.TRAN_HEADER, rows)
    for warning in warnings:
        say(f"  ngspice: {warning}")
    say(f"  transient: {time.perf_counter() - began:.1f} s")
    time_s, waveforms = replica.read_tran(folder / replica.TRAN_OUTPUT, rows)
    measured = replica.startup_times(time_s, waveforms)

    # Model
    began = time.perf_counter()
    loop, current = circuit.model(tables, corner)
    vb = loop.settled_v(current)
    m1_point = tables.at(vb, drain, m1["l_um"], m1["fingers"])
    path = startup.StartupPath(current, cbyp, gate.rg_ohm, startup.gate_capacitance(gate, m1_point))
    waves = startup.integrate(path, loop, span_s=LOOP_SPAN_S)
    predicted = {"vb": startup.rise_times(waves.time_s, waves.vb_v, waves.settled_vb_v),
                 "gate": startup.rise_times(waves.time_s, waves.vg_v, waves.settled_vb_v)}
    say(f"  model: {time.perf_counter() - began:.1f} s")
    return {"deck": deck, "drain": drain, "path": path, "loop": loop, "waveforms": waveforms, "measured": measured,
            "predicted": predicted, "settled_vb": waves.settled_vb_v, "y_peak": float(np.max(waveforms["y"]))}


def test_loop_deck_takes_the_model_values(loop_startup):
    deck, path = loop_startup["deck"], loop_startup["path"]
    assert f"RG2 vb g2 {path.rg_ohm:.9g}\n" in deck
    assert "set num_threads=1\n" in deck
    assert not any(" m=" in line for line in deck.splitlines())


def test_loop_startup_matches_ngspice(loop_startup):
    measured, predicted = loop_startup["measured"], loop_startup["predicted"]
    waveforms, loop = loop_startup["waveforms"], loop_startup["loop"]
    say(f"  M1's drain {loop_startup['drain']:.4f} V; settled VB: ngspice {waveforms['vb'][-1]:.5f} V, "
        f"model {loop_startup['settled_vb']:.5f} V; y peaks at {loop_startup['y_peak']:.4f} V in ngspice")
    say("  time constants: " + ", ".join(f"{name} {value * 1e9:.3f} ns"
                                         for name, value in startup.time_constants(loop_startup["path"], loop).items()))
    failures = []
    for node, model in (("vb", "vb"), ("g1", "gate"), ("g2", "gate")):
        for fraction in startup.RISE_FRACTIONS:
            found, expected = measured[node][fraction], predicted[model][fraction]
            say(f"  {node} to {fraction:.0%}: ngspice {found * 1e9:.2f} ns, model {expected * 1e9:.2f} ns "
                f"({expected / found - 1:+.1%})")
            if not agrees_within(found, expected):
                failures.append(f"{node} at {fraction:.0%}")
    assert not failures, f"the start-up model misses ngspice by more than {RISE_TOLERANCE:.0%} at {', '.join(failures)}"


@pytest.mark.parametrize("factor", [0.8, 1.25])
def test_loop_comparison_catches_a_wrong_prediction(loop_startup, factor):
    measured, predicted = loop_startup["measured"], loop_startup["predicted"]
    for node, model in (("vb", "vb"), ("g1", "gate")):
        for fraction in startup.RISE_FRACTIONS:
            scaled = predicted[model][fraction] * factor
            say(f"  {node} to {fraction:.0%} times {factor:g}: {scaled * 1e9:.2f} ns against "
                f"{measured[node][fraction] * 1e9:.2f} ns")
            assert not agrees_within(measured[node][fraction], scaled)
