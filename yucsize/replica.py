"""Replica bias loop."""

import math
from concurrent.futures import ProcessPoolExecutor
from contextlib import nullcontext
from dataclasses import dataclass, fields
from multiprocessing import get_context
from pathlib import Path
from typing import NamedTuple

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined
from scipy.optimize import brentq

from . import gmid, kit, ngspice, spec
from .equations import startup
from .equations.network import finite_number
from .errors import InputError
from .record import RECORD

CORNERS = ("tt", "ss_hot", "ff_cold")
REFERENCE = "tt"
TRACKING_LIMIT = 0.03

# Headroom that Mbc keeps above its saturation voltage at every corner
MARGIN_V = 0.025

# Choice of the sink, the clamp and Rlvl's refinement
SINK_A = 50e-6
MBK_FINGERS = 1
RLVL_START_OHM = 6e3
RLVL_STEP = 1.5
RLVL_STEPS = 8
RLVL_TOLERANCE_OHM = 0.5

OUTPUT = "half.txt"
HEADER = ["vdd", "id", "drain", "bias", "replica", "level"]
TRAN_OUTPUT = "replica.txt"
TRAN_HEADER = ["time", "v(vb)", "v(g1)", "v(g2)", "v(xb)", "v(y)"]
TRAN_NODES = ("vb", "g1", "g2", "xb", "y")

# Transient of the start-up: EN, the stand-ins' rise, the output step and the settled check
EN_S = 5e-9
RISE_S = 0.1e-9
TRAN_STEP_S = 0.1e-9
SETTLED_WINDOW_S = 20e-9
SETTLED_DRIFT = 1e-3
ROLES = {"Mb": "mb", "Mbc": "mbc", "Mbk": "mbk"}

# Ls's DC resistance where none is given, a wire
MIN_OHM = 1e-3


def significant(value, digits=3, up=False):
    """Round to a number of significant figures, upwards when asked."""
    if not up:
        return float(f"{value:.{digits}g}")
    scale = 10 ** (math.floor(math.log10(abs(value))) - digits + 1)
    return float(f"{math.ceil(round(value / scale, 9)) * scale:.{digits}g}")


@dataclass(frozen=True)
class Device:
    """One MOS device of the loop, as the record gives it."""

    model: str
    l_um: float
    w_um: float
    fingers: int

    def __post_init__(self):
        if self.model not in gmid.DEVICES:
            raise ValueError(f"model {self.model!r} has no device table")
        for name in ("l_um", "w_um"):
            if finite_number(name, getattr(self, name)) <= 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)!r}")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"fingers must be a whole number of at least 1, got {self.fingers!r}")

    @classmethod
    def from_record(cls, entry, name, path=RECORD):
        if not isinstance(entry, dict):
            raise InputError(path, f"has no devices.{name} mapping")
        try:
            return cls(**{field.name: entry[field.name] for field in fields(cls)})
        except KeyError as missing:
            raise InputError(path, f"has no devices.{name}.{missing.args[0]}") from None
        except (TypeError, ValueError) as error:
            raise InputError(path, f"devices.{name}: {error}") from None

    def record(self):
        return {"model": self.model, "l_um": self.l_um, "w_um": self.w_um, "fingers": self.fingers}

    def netlist(self, prefix):
        return {f"{prefix}_w_um": f"{self.w_um:g}", f"{prefix}_l_um": f"{self.l_um:g}", f"{prefix}_fingers": self.fingers}


def slice_of(device, fingers):
    """A device of the same model, length and finger width as a recorded one, with its own finger count."""
    return Device(device["model"], float(device["l_um"]), device["w_um"] / device["fingers"] * fingers, fingers)


@dataclass(frozen=True)
class Circuit:
    """The replica loop: Mb under Mbc, Rlvl and the clamp Mbk from y to VB, fed a source into y and a sink out of VB."""

    mb: Device
    mbc: Device
    mbk: Device
    rlvl_ohm: float
    source_a: float
    sink_a: float

    def __post_init__(self):
        for name in ("mb", "mbc", "mbk"):
            if not isinstance(getattr(self, name), Device):
                raise ValueError(f"{name} must be a Device, got {type(getattr(self, name)).__name__}")
        for name in ("rlvl_ohm", "source_a", "sink_a"):
            startup.positive_value(name, getattr(self, name))
        if not self.sink_a < self.source_a:
            raise ValueError(f"the sink's {self.sink_a:g} A must be less than the source's {self.source_a:g} A")

    @property
    def mb_current_a(self):
        """What Mb carries once VB has settled."""
        return self.source_a - self.sink_a

    @classmethod
    def from_record(cls, data, path=RECORD):
        """The loop of a record, or a Diode for a record of the diode replica."""
        bias = data.get("bias") if isinstance(data, dict) else None
        if not isinstance(bias, dict):
            raise InputError(path, "has no bias section")
        if "replica" not in bias:
            return Diode.from_record(data, path)
        entry = bias["replica"]
        devices = data.get("devices")
        if not isinstance(entry, dict) or not isinstance(devices, dict):
            raise InputError(path, "has no bias.replica and devices mappings")
        values = {}
        for key in ("source_ua", "sink_ua", "rlvl_ohm"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise InputError(path, f"bias.replica.{key} must be a positive number, not {value!r}")
            values[key] = float(value)
        parts = {role: Device.from_record(devices.get(name), name, path) for name, role in ROLES.items()}
        try:
            return cls(rlvl_ohm=values["rlvl_ohm"], source_a=values["source_ua"] * 1e-6,
                       sink_a=values["sink_ua"] * 1e-6, **parts)
        except ValueError as error:
            raise InputError(path, f"bias.replica: {error}") from None

    def devices(self):
        """The record's entries of Mb, Mbc and Mbk."""
        return {name: getattr(self, role).record() for name, role in ROLES.items()}

    def bias(self):
        """The record's bias.replica entry."""
        return {"source_ua": significant(self.source_a * 1e6, 4), "sink_ua": significant(self.sink_a * 1e6, 4),
                "rlvl_ohm": self.rlvl_ohm}

    def deck_values(self, corner):
        values = {"diode": False, "source_a": f"{self.source_a:.9g}", "sink_a": f"{self.sink_a:.9g}",
                  "rlvl_ohm": f"{self.rlvl_ohm * kit.rppd_factor(corner.res):.9g}"}
        for prefix in ROLES.values():
            values.update(getattr(self, prefix).netlist(prefix))
        return values

    def model(self, tables, corner):
        """The start-up model's bias at a corner and the current its path carries."""
        return startup.Loop(tables, self, corner.vdd_v, self.rlvl_ohm * kit.rppd_factor(corner.res)), self.mb_current_a


@dataclass(frozen=True)
class Diode:
    """The diode-connected replica of an older record: Mb fed a fixed current, drain on its gate."""

    mb: Device
    current_a: float

    @classmethod
    def from_record(cls, data, path=RECORD):
        try:
            m1 = data["devices"]["M1"]
            fingers = data["bias"]["half"]["replica_fingers"]
            core_a = float(data["bias"]["M1"]["id_ma"]) * 1e-3
        except (KeyError, TypeError, ValueError):
            raise InputError(path, "has neither bias.replica nor the diode replica's bias.half.replica_fingers "
                                   "and bias.M1.id_ma") from None
        if isinstance(fingers, bool) or not isinstance(fingers, int) or not 1 <= fingers <= m1["fingers"]:
            raise InputError(path, f"bias.half.replica_fingers must be a whole number from 1 to M1's "
                                   f"{m1['fingers']}, not {fingers!r}")
        try:
            return cls(slice_of(m1, fingers), startup.positive_value("diode current", core_a * fingers / m1["fingers"]))
        except ValueError as error:
            raise InputError(path, f"the diode replica: {error}") from None

    def deck_values(self, corner):
        return {"diode": True, "source_a": f"{self.current_a:.9g}", **self.mb.netlist("mb")}

    def model(self, tables, corner):
        return startup.Replica(tables, self.mb.l_um, self.mb.fingers), self.current_a


class OperatingPoint(NamedTuple):
    id_a: float
    drain_v: float
    vb_v: float
    xb_v: float
    y_v: float


def environment():
    return Environment(loader=FileSystemLoader(gmid.TEMPLATES), undefined=StrictUndefined, keep_trailing_newline=True)


def render_op(corner, devices, bias, ls_ohm=MIN_OHM):
    """The operating-point deck of one half under its bias circuit at a corner, with Ls's DC resistance."""
    m1, m2 = devices["M1"], devices["M2"]
    return environment().get_template("half_op.sp.j2").render(
        corner=corner.name, mos=corner.mos, temp_c=f"{corner.temp_c:g}", vdd_v=f"{corner.vdd_v:g}", model=m1["model"],
        m1_w_um=f"{m1['w_um']:g}", m1_l_um=f"{m1['l_um']:g}", m1_fingers=m1["fingers"],
        m2_w_um=f"{m2['w_um']:g}", m2_l_um=f"{m2['l_um']:g}", m2_fingers=m2["fingers"],
        ls_ohm=f"{startup.positive_value('Ls resistance', ls_ohm):.9g}", output=OUTPUT, **bias.deck_values(corner))


def operating_points(devices, bias, folder, corners=CORNERS, ls_ohm=None):
    """Simulate one half at each corner, each in its own run folder, and return its operating point by corner.

    ls_ohm maps corners to Ls's DC resistance, which M1's source current flows through.
    """
    points = {}
    for name in corners:
        corner = spec.corner(name)
        run = Path(folder) / f"half_{name}"
        deck = render_op(corner, devices, bias, MIN_OHM if ls_ohm is None else ls_ohm[name])
        data, _ = ngspice.run(run, f"half_{name}.sp", deck, OUTPUT, HEADER, rows=1)
        _, current, drain, vb, xb, y = data[0]
        if not current > 0:
            raise InputError(run / OUTPUT, f"the half draws {current!r} A, not a positive current")
        points[name] = OperatingPoint(float(current), float(drain), float(vb), float(xb), float(y))
        print(f"  {name}: {current * 1e3:.4f} mA at VDD {corner.vdd_v:g} V, M1 drain {drain:.4f} V, VB {vb:.4f} V, "
              f"xb {xb:.4f} V, y {y:.4f} V", flush=True)
    return points


def tracking(currents_by_corner, limit=TRACKING_LIMIT, corners=CORNERS, reference=REFERENCE):
    """Each corner's current against the reference corner's, refusing any that lies more than limit from it.

    Returns the relative deviation of every corner. A missing corner, a current that
    is not a positive number, and every corner past the limit are refused, the
    farthest named first.
    """
    limit = startup.positive_value("tracking limit", limit)
    if not isinstance(currents_by_corner, dict):
        raise ValueError(f"currents must map corners to currents, not {currents_by_corner!r}")
    currents = {}
    for name in corners:
        if name not in currents_by_corner:
            raise ValueError(f"no current for corner {name}")
        value = currents_by_corner[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"the current at {name} must be a positive number, not {value!r}")
        currents[name] = float(value)
    if reference not in currents:
        raise ValueError(f"the reference corner {reference} is not among {', '.join(corners)}")
    deviations = {name: value / currents[reference] - 1 for name, value in currents.items()}
    past = sorted((name for name, value in deviations.items() if abs(value) > limit), key=lambda name: -abs(deviations[name]))
    if past:
        raise ValueError("the current moves past {:.3g} % of {}: ".format(limit * 100, reference) + ", ".join(
            f"{name} {deviations[name]:+.2%} ({currents[name]:.4g} against {currents[reference]:.4g})" for name in past))
    return deviations


class Gate(NamedTuple):
    """What one gate charges through Rg at a corner: Rg, Cc, Cex and the gate net, in SI units."""

    rg_ohm: float
    cc_f: float
    cex_f: float
    cgnet_f: float


def tran_rows(stop_s, step_s=TRAN_STEP_S):
    return round(stop_s / step_s) + 1


def render_tran(corner, circuit, m1, drain_v, gate, cbyp_f, stop_s, step_s=TRAN_STEP_S):
    """The transient deck of the loop, VB and both gates from EN, with the values given at the corner."""
    values = circuit.deck_values(corner)
    return environment().get_template("replica_tran.sp.j2").render(
        corner=corner.name, mos=corner.mos, temp_c=f"{corner.temp_c:g}", vdd_v=f"{corner.vdd_v:g}", model=m1["model"],
        drain_v=f"{drain_v:.9g}", en_s=f"{EN_S:g}", on_s=f"{EN_S + RISE_S:g}", cbyp_f=f"{cbyp_f:.9g}",
        rg_ohm=f"{gate.rg_ohm:.9g}", cc_f=f"{gate.cc_f:.9g}", cex_f=f"{gate.cex_f:.9g}", cgnet_f=f"{gate.cgnet_f:.9g}",
        m1_w_um=f"{m1['w_um']:g}", m1_l_um=f"{m1['l_um']:g}", m1_fingers=m1["fingers"],
        step_s=f"{step_s:.9g}", max_step_s=f"{step_s / 4:.9g}", stop_s=f"{stop_s:.9g}", rows=tran_rows(stop_s, step_s),
        output=TRAN_OUTPUT, **{key: value for key, value in values.items() if key != "diode"})


def read_tran(path, rows=None):
    """The time from EN and each node's waveform of a transient output, refusing a garbled or cut-short file."""
    path = Path(path)
    data = ngspice.read_columns(path, TRAN_HEADER, rows)
    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise InputError(path, "its time does not rise from row to row")
    if time[0] > EN_S or time[-1] <= EN_S + SETTLED_WINDOW_S:
        raise InputError(path, f"runs from {time[0]:g} to {time[-1]:g} s, not across EN at {EN_S:g} s and "
                               f"{SETTLED_WINDOW_S * 1e9:g} ns past it")
    after = time >= EN_S
    return time[after] - EN_S, {node: data[after, index] for index, node in enumerate(TRAN_NODES, 1)}


def settled_value(time_s, values, window_s=SETTLED_WINDOW_S, drift=SETTLED_DRIFT):
    """A waveform's last value, refused when it still moves by more than drift of it over the last window."""
    time_s, values = np.asarray(time_s, dtype=float), np.asarray(values, dtype=float)
    final = float(values[-1])
    if not (math.isfinite(final) and final > 0):
        raise ValueError(f"the waveform ends at {final!r}, not a positive voltage")
    start = np.searchsorted(time_s, time_s[-1] - window_s)
    if start == 0:
        raise ValueError(f"the waveform spans {time_s[-1] - time_s[0]:g} s, not more than the {window_s:g} s window")
    moved = float(np.max(np.abs(values[start:] - final)))
    if moved > drift * final:
        raise ValueError(f"the waveform still moves by {moved:.3g} V over its last {window_s * 1e9:g} ns "
                         f"(more than {drift:.1%} of {final:.4g} V)")
    return final


def startup_times(time_s, waveforms, nodes=("vb", "g1", "g2")):
    """The times from EN to each fraction of each node's settled value, by node."""
    return {node: startup.rise_times(time_s, waveforms[node], settled_value(time_s, waveforms[node]))
            for node in nodes}


def headroom(state):
    """How far y sits above xb plus Mbc's saturation voltage, less the margin."""
    return state.y_v - state.xb_v - state.mbc.vdsat_v - MARGIN_V


def supply_room(state, vdd_v):
    """How far y sits below VDD, where bias_dac5's PMOS output must stay in saturation."""
    return vdd_v - state.y_v


def roomiest(rooms):
    """The Mbc finger count whose y has the most room under VDD; the larger count wins a tie."""
    if not rooms:
        raise ValueError("no Mbc tried holds its margin at every corner")
    for fingers, room in rooms.items():
        finite_number(f"room under VDD with Mbc of {fingers} fingers", room)
    return max(rooms, key=lambda fingers: (rooms[fingers], fingers))


def level(tables_by_corner, parts, mb_current, sink_a, corners):
    """The least Rlvl, rounded up, that holds Mbc its margin at every corner, with the settled states there."""

    def states(rlvl_ohm):
        circuit = Circuit(rlvl_ohm=rlvl_ohm, source_a=mb_current + sink_a, sink_a=sink_a, **parts)
        settled = {}
        for name in corners:
            corner = spec.corner(name)
            settled[name] = startup.loop_settled(tables_by_corner[name], circuit, corner.vdd_v,
                                                 rlvl_ohm * kit.rppd_factor(corner.res))
        return circuit, settled

    def least(rlvl_ohm):
        return min(headroom(state) for state in states(rlvl_ohm)[1].values())

    # Bracket the Rlvl that puts the binding corner on the margin, then solve for it
    low = high = RLVL_START_OHM
    for _ in range(RLVL_STEPS):
        if least(high) >= 0:
            break
        low, high = high, high * RLVL_STEP
    else:
        raise ValueError(f"no Rlvl up to {high:g} ohm holds Mbc {MARGIN_V * 1e3:.0f} mV out of triode at every corner")
    while least(low) >= 0:
        if low <= RLVL_START_OHM / RLVL_STEP ** RLVL_STEPS:
            raise ValueError(f"Mbc keeps its margin with Rlvl down to {low:g} ohm; the sink is too large")
        low /= RLVL_STEP
    rlvl = brentq(least, low, high, xtol=RLVL_TOLERANCE_OHM)

    # Round up and check every corner
    circuit, settled = states(significant(rlvl, up=True))
    short = {name: headroom(state) for name, state in settled.items() if headroom(state) < 0}
    if short:
        raise ValueError("the rounded Rlvl leaves Mbc short of its margin at " + ", ".join(
            f"{name} by {-value * 1e3:.1f} mV" for name, value in short.items()))
    return circuit, settled


def _level_job(job):
    """level() for one Mbc in a process of its own: the circuit and states, or the reason none holds."""
    try:
        return level(*job), None
    except ValueError as error:
        return None, str(error)


def choose(tables_by_corner, m1, m2, target_a, mb_fingers, sink_a=SINK_A, corners=CORNERS):
    """The loop for the sizing, with its reasons.

    Mb is a slice of mb_fingers of M1 and Mbk one finger at M1's length. Mb carries
    M1's target current scaled by the finger ratio, so the source gives that plus the
    sink. Mbc is a slice of M2 at the same current density or a denser one: a denser
    Mbc holds xb a nearly constant step below M1's drain, so the current still tracks
    across the corners while y, which must clear xb at ff_cold, sits lower under VDD
    at ss_hot. Of the finger counts tried, the one that leaves y the most room under
    VDD at its worst corner is kept. Rlvl is the least that keeps y MARGIN_V above xb
    plus Mbc's saturation voltage at every corner, with Mbk's leakage and each
    corner's rppd factor, rounded up to three figures.
    """
    target_a = startup.positive_value("target current", target_a)
    sink_a = startup.positive_value("sink current", sink_a)
    if isinstance(mb_fingers, bool) or not isinstance(mb_fingers, int) or mb_fingers < 1:
        raise ValueError(f"Mb's finger count must be a whole number of at least 1, got {mb_fingers!r}")
    if mb_fingers >= m1["fingers"]:
        raise ValueError(f"Mb's {mb_fingers} fingers must be fewer than M1's {m1['fingers']}")
    missing = [name for name in corners if name not in tables_by_corner]
    if missing:
        raise ValueError(f"no device table for corner {', '.join(missing)}")
    matched = max(1, round(m2["fingers"] * mb_fingers / m1["fingers"]))
    mb_current = significant(target_a * mb_fingers / m1["fingers"] * 1e6) * 1e-6

    # Try Mbc from the matched density to four times it, each in a process of its own
    candidates = sorted({matched, max(1, round(matched / 2)), max(1, round(matched / 4))}, reverse=True)
    jobs = [(tables_by_corner, {"mb": slice_of(m1, mb_fingers), "mbc": slice_of(m2, fingers),
                                "mbk": slice_of(m1, MBK_FINGERS)}, mb_current, sink_a, corners) for fingers in candidates]
    workers = min(len(jobs), gmid.workers())
    with ProcessPoolExecutor(max_workers=workers, mp_context=get_context("spawn")) if workers > 1 else nullcontext() as pool:
        outcomes = list(pool.map(_level_job, jobs) if pool else map(_level_job, jobs))
    tried = {}
    for mbc_fingers, (outcome, error) in zip(candidates, outcomes):
        if outcome is None:
            print(f"  Mbc of {mbc_fingers} fingers: {error}", flush=True)
            continue
        circuit, settled = outcome
        room = min(supply_room(state, spec.corner(name).vdd_v) for name, state in settled.items())
        print(f"  Mbc of {mbc_fingers} fingers: Rlvl {circuit.rlvl_ohm:g} ohm, y at least {room * 1e3:.0f} mV under "
              f"VDD", flush=True)
        tried[mbc_fingers] = (room, circuit, settled)
    mbc_fingers = roomiest({fingers: entry[0] for fingers, entry in tried.items()})
    _, circuit, settled = tried[mbc_fingers]

    binding = min(settled, key=lambda name: headroom(settled[name]))
    leakage = max(settled, key=lambda name: settled[name].mbk.id_a)
    crowded = min(settled, key=lambda name: supply_room(settled[name], spec.corner(name).vdd_v))
    shifts = ", ".join(f"{name} {(state.y_v - state.vb_v) * 1e3:.0f} mV" for name, state in settled.items())
    reasons = (
        f"Mb is {mb_fingers} of M1's {m1['fingers']} fingers and carries {mb_current * 1e6:.4g} uA, the "
        f"{target_a * 1e3:.4g} mA target scaled by the finger ratio. Mbc is {mbc_fingers} fingers of M2's width and "
        f"length ({matched} would match M2's current density), so xb follows M1's drain at every corner and supply. "
        f"The sink of {sink_a * 1e6:.4g} uA through Rlvl lifts y above VB by {shifts}. Rlvl of {circuit.rlvl_ohm:g} ohm "
        f"is the least, rounded up, that keeps y {MARGIN_V * 1e3:.0f} mV above xb plus Mbc's saturation voltage at "
        f"every corner, and {binding} binds with {(headroom(settled[binding]) + MARGIN_V) * 1e3:.1f} mV. y sits "
        f"{supply_room(settled[crowded], spec.corner(crowded).vdd_v) * 1e3:.0f} mV under VDD at {crowded}, the room "
        f"that bias_dac5's PMOS output has. Mbk, {MBK_FINGERS} finger at M1's length, is off once VB has settled and "
        f"leaks at most {settled[leakage].mbk.id_a * 1e9:.3g} nA ({leakage}). The sources are ideal stand-ins for "
        f"bias_dac5 in the sizing's runs."
    )
    return circuit, reasons
