"""Start-up model tests."""

import math
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from jinja2 import Environment, FileSystemLoader, StrictUndefined
from scipy.linalg import expm
from scipy.optimize import brentq

from yucsize import gmid, measure, ngspice, spec
from yucsize.equations import half, startup
from yucsize.equations.match import Match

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


def test_tone_gain_follows_the_closed_forms(device_tables):
    tables = device_tables[gmid.DEVICE, CORNER]
    elements = load_elements()
    began = time.perf_counter()
    gain_at = startup.tone_gain(elements, tables, 0.47, 0.6, LENGTH_UM, FINGERS, TONE_HZ)
    took = time.perf_counter() - began
    say(f"tone gain grid from {gain_at.voltages[0]:.4f} V to {gain_at.voltages[-1]:.4f} V in {took:.2f} s")
    for vg in (0.55, 0.5612, 0.58):
        m1 = tables.at(vg, 0.47, LENGTH_UM, FINGERS)
        m2 = tables.at(tables.vgs_for(m1.id_a, 0.6, LENGTH_UM, FINGERS), 0.6, LENGTH_UM, FINGERS)
        direct = abs(Match(elements, m1, m2).gain(TONE_HZ))
        say(f"  VG {vg:.4f} V: grid {gain_at(vg):.5f}, direct {direct:.5f}")
        assert gain_at(vg) == pytest.approx(direct, rel=2e-3)
    with pytest.raises(ValueError, match="outside the gain grid"):
        gain_at(gain_at.voltages[0] - 1e-3)


# Second simulation of the start-up
def render_deck(analysis, elements, corner, path, stop_s):
    step = 1 / TONE_HZ / POINTS_PER_CYCLE
    values = {name: f"{value:.9g}" for name, value in vars(elements).items()}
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
