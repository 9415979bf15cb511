"""gm/ID device tables."""

import hashlib
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from contextlib import nullcontext
from dataclasses import dataclass
from multiprocessing import get_context
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined
from scipy.constants import Boltzmann, zero_Celsius
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from . import ngspice, spec
from .errors import InputError

TEMPLATES = Path(__file__).resolve().parent / "templates"
BUILD = spec.ROOT / "build" / "gmid"
INDEX = BUILD / "index.json"
AXES = ("vgs_v", "vds_v", "length_um", "fingers", "vsb_v")
AXIS_NAMES = ("VGS", "VDS", "L", "fingers", "VSB")

# Devices with the sign of their gate and drain voltages
DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
DEVICE = "sg13_lv_nmos"

# Grid
FINGER_W_UM = 2.5
VGS_STOP_V = 1.2
VGS_STEP_V = 0.005
VDS_STOP_V = 1.2
VDS_STEP_V = 0.05
LENGTHS_UM = (0.13, 0.18, 0.26, 0.5, 1.0)
FINGER_COUNTS = (1, 4, 16, 64, 128)

# Source-bulk voltages, magnitudes; the cascode's source sits at M1's drain
VSB_V = {"sg13_lv_nmos": (0.0, 0.25, 0.5, 0.75, 1.0), "sg13_lv_pmos": (0.0, 0.5)}
VGS_POINTS = round(VGS_STOP_V / VGS_STEP_V) + 1
VDS_POINTS = round(VDS_STOP_V / VDS_STEP_V) + 1
OUTPUT = "sweep.txt"

# Reference curve of the first sizing
LENGTH_UM = 0.13
FINGERS = 4
VDS_V = 0.45

# PSP operating-point outputs and the names the tables keep them under
QUANTITIES = {
    "ids": "id_a",
    "gm": "gm_s",
    "gds": "gds_s",
    "vdss": "vdsat_v",
    "cgs": "cgs_f",
    "cgd": "cgd_f",
    "cgg": "cgg_f",
    "cgsol": "cgsol_f",
    "cgdol": "cgdol_f",
    "sid": "sid_a2_hz",
    "sig": "sig_a2_hz",
    "cigid": "cigid",
    "cjd": "cjd_f",
    "cjs": "cjs_f",
    "cbd": "cbd_f",
    "cbs": "cbs_f",
}
MAGNITUDES = ("id_a", "vdsat_v")
SIG_HZ = 1e3


@dataclass(frozen=True)
class Table:
    """One VGS curve at a fixed drain voltage, length and finger count."""

    corner: str
    temp_c: float
    vds_v: float
    length_um: float
    finger_w_um: float
    fingers: int
    vgs_v: np.ndarray
    id_a: np.ndarray
    gm_s: np.ndarray
    path: Path
    warnings: tuple = ()

    @property
    def w_um(self):
        return self.finger_w_um * self.fingers

    @property
    def gm_id(self):
        return self.gm_s / self.id_a

    @property
    def id_per_um(self):
        return self.id_a / self.w_um


@dataclass(frozen=True)
class Pick:
    vgs_v: float
    vds_v: float
    gm_id: float
    id_a: float
    gm_s: float
    id_per_um: float
    w_um: float
    fingers: int
    finger_w_um: float


@dataclass(frozen=True)
class Point:
    """A device at one bias, interpolated from its table, in SI units and magnitudes.

    The capacitances are the model's intrinsic ones with the overlaps kept apart,
    cjd and cjs are the drain and source junctions to the bulk, cbd and cbs the
    intrinsic bulk charge's share on the drain and source, and sig is the gate noise
    density at 1 kHz, as PSP reports it.
    """

    device: str
    corner: str
    temp_c: float
    vgs_v: float
    vds_v: float
    length_um: float
    fingers: int
    finger_w_um: float
    id_a: float
    gm_s: float
    gds_s: float
    vdsat_v: float
    cgs_f: float
    cgd_f: float
    cgg_f: float
    cgsol_f: float
    cgdol_f: float
    sid_a2_hz: float
    sig_a2_hz: float
    cigid: float
    cjd_f: float
    cjs_f: float
    cbd_f: float
    cbs_f: float
    gdo_s: float
    vsb_v: float = 0.0

    @property
    def w_um(self):
        return self.finger_w_um * self.fingers

    @property
    def temp_k(self):
        return self.temp_c + zero_Celsius

    @property
    def cgs_total_f(self):
        return self.cgs_f + self.cgsol_f

    @property
    def cgd_total_f(self):
        return self.cgd_f + self.cgdol_f

    @property
    def cdb_total_f(self):
        """Drain to bulk, junction and intrinsic."""
        return self.cjd_f + self.cbd_f

    @property
    def csb_total_f(self):
        """Source to bulk, junction and intrinsic."""
        return self.cjs_f + self.cbs_f

    @property
    def cgg_total_f(self):
        return self.cgg_f + self.cgsol_f + self.cgdol_f

    @property
    def alpha(self):
        return self.gm_s / self.gdo_s

    @property
    def gamma(self):
        """Drain noise against 4kT gdo (Equation 5)."""
        return self.sid_a2_hz / (4 * Boltzmann * self.temp_k * self.gdo_s)

    @property
    def delta(self):
        """Gate noise against 4kT omega^2 Cgs^2 / (5 gdo) (Equation 6), with the intrinsic Cgs."""
        omega = 2 * math.pi * SIG_HZ
        return 5 * self.gdo_s * self.sig_a2_hz / (4 * Boltzmann * self.temp_k * omega**2 * self.cgs_f**2)

    def gate_noise_a2_hz(self, frequency_hz):
        """The gate noise density at a frequency, from sig at 1 kHz."""
        return self.sig_a2_hz * (frequency_hz / SIG_HZ) ** 2


def render_deck(device, corner, length_um, vsb_v=0.0):
    """The sweep deck of one device type at one corner, length and source-bulk voltage."""
    polarity = DEVICES[device]
    instances = [{"index": index, "fingers": fingers, "w_um": f"{fingers * FINGER_W_UM:g}"}
                 for index, fingers in enumerate(FINGER_COUNTS, 1)]
    environment = Environment(loader=FileSystemLoader(TEMPLATES), undefined=StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("gmid_sweep.sp.j2").render(
        device=device,
        corner=corner.name,
        mos=corner.mos,
        temp_c=f"{corner.temp_c:g}",
        length_um=f"{length_um:g}",
        vbs_v=f"{-polarity * vsb_v + 0.0:g}",
        instances=instances,
        saves=saves(device),
        vgs_stop_v=f"{polarity * VGS_STOP_V:g}",
        vgs_step_v=f"{polarity * VGS_STOP_V / (VGS_POINTS - 1):g}",
        vds_stop_v=f"{polarity * VDS_STOP_V:g}",
        vds_step_v=f"{polarity * VDS_STOP_V / (VDS_POINTS - 1):g}",
        output=OUTPUT,
    )


def saves(device):
    return [f"@n.xm{index}.n{device}[{name}]" for index in range(1, len(FINGER_COUNTS) + 1) for name in QUANTITIES]


def vsb_values(device):
    """The source-bulk voltages swept for a device; one at zero for a device of no table."""
    return VSB_V.get(device, (0.0,))


def header(device):
    return ["v-sweep", "vds"] + saves(device)


def grid_values(stop, points):
    return np.linspace(0.0, stop, points)


def parse_sweep(device, data, path):
    """Reshape one length's sweep into arrays over (VGS, VDS, fingers), refusing a wrong grid."""
    polarity = DEVICES[device]
    vgs = grid_values(VGS_STOP_V, VGS_POINTS)
    vds = grid_values(VDS_STOP_V, VDS_POINTS)

    # Check the grid, VGS inner and VDS outer
    found_vgs = polarity * data[:, 0].reshape(VDS_POINTS, VGS_POINTS)
    found_vds = polarity * data[:, 1].reshape(VDS_POINTS, VGS_POINTS)
    if np.max(np.abs(found_vgs - vgs[None, :])) > 1e-6 or np.max(np.abs(found_vds - vds[:, None])) > 1e-6:
        raise InputError(path, "the VGS and VDS columns do not follow the sweep grid")

    # Sort the device outputs into quantities
    arrays = {}
    columns = data[:, 2:].reshape(VDS_POINTS, VGS_POINTS, len(FINGER_COUNTS), len(QUANTITIES))
    for position, name in enumerate(QUANTITIES.values()):
        values = np.transpose(columns[..., position], (1, 0, 2))
        arrays[name] = np.abs(values) if name in MAGNITUDES else values
    return arrays


def sweep_length(device, corner_name, length_um, folder, vsb_v=0.0):
    """Run one length at one source-bulk voltage of one device at one corner and return its arrays."""
    corner = spec.corner(corner_name)
    folder = Path(folder)
    deck = render_deck(device, corner, length_um, vsb_v)
    data, warnings = ngspice.run(folder, f"gmid_{device}_{corner.name}_l{length_um:g}_vsb{vsb_v:g}.sp", deck, OUTPUT,
                                 header(device), VGS_POINTS * VDS_POINTS)
    arrays = parse_sweep(device, data, folder / OUTPUT)

    # Drop the raw columns once parsed, since every fault copy carries build/
    (folder / OUTPUT).unlink()
    return arrays, warnings


def table_path(device, corner_name, folder=BUILD):
    return Path(folder) / f"{device}_{corner_name}.npz"


def write_tables(device, corner, per_length, path):
    """Stack the lengths and source-bulk voltages and store one device at one corner through a temporary name.

    per_length holds, for each length, the arrays of each source-bulk voltage.
    """
    meta = {
        "device": device,
        "corner": corner.name,
        "mos": corner.mos,
        "temp_c": corner.temp_c,
        "finger_w_um": FINGER_W_UM,
        "generator": "python -m yucsize.gmid (yucsize/gmid.py)",
        "quantities": list(QUANTITIES.values()),
    }
    stacked = {name: np.stack([np.stack([arrays[name] for arrays in per_vsb], axis=-1) for per_vsb in per_length],
                              axis=2) for name in QUANTITIES.values()}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    try:
        with open(temporary, "wb") as handle:
            np.savez_compressed(
                handle,
                meta=np.array(json.dumps(meta)),
                vgs_v=grid_values(VGS_STOP_V, VGS_POINTS),
                vds_v=grid_values(VDS_STOP_V, VDS_POINTS),
                length_um=np.array(LENGTHS_UM),
                fingers=np.array(FINGER_COUNTS, dtype=float),
                vsb_v=np.array(vsb_values(device)),
                **{name: values.astype(np.float64) for name, values in stacked.items()},
            )
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return path


def _run_job(job):
    device, corner_name, length_um, vsb_v, folder = job
    return sweep_length(device, corner_name, length_um, folder, vsb_v)


def workers():
    """The cores this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def corner_names():
    """The corners of the specification table, in its order."""
    return tuple(spec.load_corners())


def sweep(devices=tuple(DEVICES), corners=None, folder=BUILD, jobs=None):
    """Sweep every device at every corner, one ngspice run per length side by side, and store the tables."""
    folder = Path(folder)
    corners = corner_names() if corners is None else corners
    for corner_name in corners:
        spec.corner(corner_name)
    plan = [(device, corner_name, length_um, vsb_v, folder / f"run_{device}_{corner_name}_l{length_um:g}_vsb{vsb_v:g}")
            for device in devices for corner_name in corners for length_um in LENGTHS_UM for vsb_v in vsb_values(device)]
    jobs = jobs or min(workers(), len(plan))
    print(f"sweeping {len(plan)} decks on {jobs} worker(s)", flush=True)

    # Run the decks, side by side in processes of their own, since each run swaps the environment
    results = {}
    with ProcessPoolExecutor(max_workers=jobs, mp_context=get_context("spawn")) if jobs > 1 else nullcontext() as pool:
        for job, (arrays, warnings) in zip(plan, pool.map(_run_job, plan) if pool else map(_run_job, plan)):
            device, corner_name, length_um, vsb_v, _ = job
            results[device, corner_name, length_um, vsb_v] = arrays
            for warning in warnings:
                print(f"ngspice: {warning}", flush=True)
            print(f"  {device} {corner_name} L {length_um:g} um VSB {vsb_v:g} V done", flush=True)

    # Store one file for each device and corner, then the index
    paths = []
    for device in devices:
        for corner_name in corners:
            per_length = [[results[device, corner_name, length_um, vsb_v] for vsb_v in vsb_values(device)]
                          for length_um in LENGTHS_UM]
            paths.append(write_tables(device, spec.corner(corner_name), per_length, table_path(device, corner_name, folder)))
    write_index(paths, folder / INDEX.name)
    return paths


def write_index(paths, path):
    """List the stored tables with their hashes, written last so that make sees a whole set."""
    entries = {Path(table).name: hashlib.sha256(Path(table).read_bytes()).hexdigest() for table in paths}
    path = Path(path)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(json.dumps({"generator": "python -m yucsize.gmid (yucsize/gmid.py)", "tables": entries},
                                    indent=1) + "\n")
    os.replace(temporary, path)
    return path


class Tables:
    """The stored tables of one device at one corner, with interpolating lookup."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            with np.load(self.path, allow_pickle=False) as stored:
                self.meta = json.loads(str(stored["meta"]))
                self.axes = tuple(np.array(stored[axis], dtype=float) for axis in AXES)
                self.values = {name: np.array(stored[name], dtype=float) for name in QUANTITIES.values()}
        except FileNotFoundError:
            raise InputError(self.path, "is missing; run the sweep first (make sweep)") from None
        except (OSError, ValueError, KeyError, EOFError) as error:
            raise InputError(self.path, f"is not a readable device table ({error})") from None

        # Check shapes and values
        shape = tuple(len(axis) for axis in self.axes)
        for axis, name in zip(self.axes, AXIS_NAMES):
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise InputError(self.path, f"its {name} axis does not rise")
        for name, values in self.values.items():
            if values.shape != shape:
                raise InputError(self.path, f"{name} has shape {values.shape}, not {shape}")
            if not np.all(np.isfinite(values)):
                raise InputError(self.path, f"{name} holds a value that is not a number")
        try:
            self.device = self.meta["device"]
            self.corner = self.meta["corner"]
            self.temp_c = float(self.meta["temp_c"])
            self.finger_w_um = float(self.meta["finger_w_um"])
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(self.path, f"has no usable description ({error})") from None

        stacked = np.stack([self.values[name] for name in QUANTITIES.values()], axis=-1)
        self._lookup = RegularGridInterpolator(self.axes, stacked, method="linear", bounds_error=True)

    def inside(self, vgs_v, vds_v, length_um, fingers, vsb_v=0.0):
        """Refuse a point outside the table, naming the axis."""
        for value, axis, name, unit in zip((vgs_v, vds_v, length_um, fingers, vsb_v), self.axes,
                                           ("VGS", "VDS", "L", "finger count", "VSB"), (" V", " V", " um", "", " V")):
            if not math.isfinite(value) or not axis[0] <= value <= axis[-1]:
                raise ValueError(f"{name} {value:g}{unit} is outside the {self.device} table at {self.corner} "
                                 f"({axis[0]:g} to {axis[-1]:g}{unit}); the table is never extrapolated")

    def interpolate(self, vgs_v, vds_v, length_um, fingers, vsb_v=0.0):
        self.inside(vgs_v, vds_v, length_um, fingers, vsb_v)
        return dict(zip(QUANTITIES.values(), self._lookup([vgs_v, vds_v, length_um, fingers, vsb_v])[0]))

    def at(self, vgs_v, vds_v, length_um, fingers, vsb_v=0.0):
        """The device at one bias, with gdo taken at VDS = 0 and the same VGS and VSB."""
        values = self.interpolate(vgs_v, vds_v, length_um, fingers, vsb_v)
        gdo = self.interpolate(vgs_v, 0.0, length_um, fingers, vsb_v)["gds_s"]
        return Point(device=self.device, corner=self.corner, temp_c=self.temp_c, vgs_v=float(vgs_v),
                     vds_v=float(vds_v), length_um=float(length_um), fingers=int(fingers),
                     finger_w_um=self.finger_w_um, gdo_s=float(gdo), vsb_v=float(vsb_v),
                     **{name: float(value) for name, value in values.items()})

    def vgs_for(self, id_a, vds_v, length_um, fingers, vsb_v=0.0):
        """The VGS at which the table carries a drain current, refusing one outside the swept range."""
        vgs = self.axes[0]
        low, high = (self.interpolate(value, vds_v, length_um, fingers, vsb_v)["id_a"] for value in (vgs[0], vgs[-1]))
        if not (math.isfinite(id_a) and low < id_a < high):
            raise ValueError(f"drain current {id_a:g} A lies outside the {self.device} table at {self.corner} "
                             f"({low:.4g} to {high:.4g} A at VDS {vds_v:g} V, VSB {vsb_v:g} V)")
        return brentq(lambda value: self.interpolate(value, vds_v, length_um, fingers, vsb_v)["id_a"] - id_a,
                      vgs[0], vgs[-1], xtol=1e-9)

    def curve(self, vds_v=VDS_V, length_um=LENGTH_UM, fingers=FINGERS, vsb_v=0.0):
        """The VGS curve at a drain voltage, length, finger count and VSB that lie on the grid."""
        positions = []
        for value, axis, name in zip((vds_v, length_um, fingers, vsb_v), self.axes[1:],
                                     ("VDS", "L", "finger count", "VSB")):
            matches = np.flatnonzero(np.isclose(axis, value, rtol=0, atol=1e-9))
            if len(matches) != 1:
                raise ValueError(f"{name} {value:g} is not a point of the {self.device} table's grid")
            positions.append(int(matches[0]))
        vds_index, length_index, finger_index, vsb_index = positions
        select = (slice(None), vds_index, length_index, finger_index, vsb_index)
        return Table(corner=self.corner, temp_c=self.temp_c, vds_v=float(vds_v), length_um=float(length_um),
                     finger_w_um=self.finger_w_um, fingers=int(fingers), vgs_v=self.axes[0],
                     id_a=self.values["id_a"][select], gm_s=self.values["gm_s"][select], path=self.path)


def locate(axis, values):
    """The lower grid index and the weight of the upper one for each value on a rising axis."""
    index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
    return index, (values - axis[index]) / (axis[index + 1] - axis[index])


class Slice:
    """One device's table at a fixed length and finger count, over VGS, VDS and VSB, for arrays of points.

    Linear interpolation is separable, so folding the length and finger axes first
    gives what Tables.interpolate gives, at a fraction of its cost per point.
    """

    def __init__(self, tables, length_um, fingers, names=tuple(QUANTITIES.values())):
        axes = tables.axes
        tables.inside(axes[0][0], axes[1][0], length_um, fingers, axes[4][0])
        self.tables = tables
        self.length_um = float(length_um)
        self.fingers = int(fingers)
        self.axes = (axes[0], axes[1], axes[4])
        self.values = {}
        for name in names:
            if name not in tables.values:
                raise ValueError(f"the table {tables.path} holds no {name}; sweep it again (make sweep)")
            values = tables.values[name]
            for axis, value in ((axes[2], self.length_um), (axes[3], float(fingers))):
                index, weight = locate(axis, np.array([value]))
                values = ((1 - weight[0]) * np.take(values, index[0], axis=2)
                          + weight[0] * np.take(values, index[0] + 1, axis=2))
            self.values[name] = np.ascontiguousarray(values)

        # Flat offsets of the eight corners of a grid cell
        sizes = [len(axis) for axis in self.axes]
        self.strides = (sizes[1] * sizes[2], sizes[2], 1)
        self.offsets = [first * self.strides[0] + second * self.strides[1] + third
                        for first in (0, 1) for second in (0, 1) for third in (0, 1)]

    def inside(self, vgs_v, vds_v, vsb_v):
        """Whether each point lies on the table."""
        mask = True
        for axis, value in zip(self.axes, (vgs_v, vds_v, vsb_v)):
            mask = mask & (np.asarray(value) >= axis[0]) & (np.asarray(value) <= axis[-1])
        return mask

    def __call__(self, name, vgs_v, vds_v, vsb_v):
        """A quantity at arrays of points, each clipped onto the table; inside() tells which were on it."""
        shape = np.broadcast(vgs_v, vds_v, vsb_v).shape
        flat, weights = 0, []
        for axis, stride, value in zip(self.axes, self.strides, (vgs_v, vds_v, vsb_v)):
            value = np.minimum(np.maximum(np.broadcast_to(np.asarray(value, dtype=float), shape), axis[0]), axis[-1])
            index, weight = locate(axis, value)
            flat = flat + index * stride
            weights.append(weight)
        first, second, third = weights
        values = self.values[name].ravel()
        result = np.zeros(shape)
        for offset, share in zip(self.offsets, (
                (1 - first) * (1 - second) * (1 - third), (1 - first) * (1 - second) * third,
                (1 - first) * second * (1 - third), (1 - first) * second * third,
                first * (1 - second) * (1 - third), first * (1 - second) * third,
                first * second * (1 - third), first * second * third)):
            result += share * values[flat + offset]
        return result

    def refuse_outside(self, vgs_v, vds_v, vsb_v):
        if not np.all(self.inside(vgs_v, vds_v, vsb_v)):
            raise ValueError(f"VGS {vgs_v!r} V, VDS {vds_v!r} V or VSB {vsb_v!r} V is outside the {self.tables.device} "
                             f"table at {self.tables.corner}; the table is never extrapolated")

    def vgs_for(self, id_a, vds_v, vsb_v=0.0):
        """The VGS at which the slice carries a drain current, as Tables.vgs_for finds it."""
        self.refuse_outside(self.axes[0][0], vds_v, vsb_v)
        currents = self("id_a", self.axes[0], vds_v, vsb_v)
        if not (math.isfinite(id_a) and currents[0] < id_a < currents[-1]):
            raise ValueError(f"drain current {id_a:g} A lies outside the {self.tables.device} table at "
                             f"{self.tables.corner} ({currents[0]:.4g} to {currents[-1]:.4g} A at VDS {vds_v:g} V, "
                             f"VSB {vsb_v:g} V)")
        above = int(np.argmax(currents > id_a))
        low, high = currents[above - 1], currents[above]
        return float(self.axes[0][above - 1] + (id_a - low) / (high - low) * (self.axes[0][above] - self.axes[0][above - 1]))

    def at(self, vgs_v, vds_v, vsb_v=0.0):
        """The device at one bias as Tables.at gives it."""
        self.refuse_outside(vgs_v, vds_v, vsb_v)
        values = {name: float(self(name, vgs_v, vds_v, vsb_v)) for name in self.values}
        gdo = float(self("gds_s", vgs_v, 0.0, vsb_v))
        return Point(device=self.tables.device, corner=self.tables.corner, temp_c=self.tables.temp_c,
                     vgs_v=float(vgs_v), vds_v=float(vds_v), length_um=self.length_um, fingers=self.fingers,
                     finger_w_um=self.tables.finger_w_um, gdo_s=gdo, vsb_v=float(vsb_v), **values)


def diode(tables, id_a, length_um, fingers):
    """A diode-connected device, VDS = VGS, at the VGS where it carries a current."""
    vgs = tables.axes[0]
    low, high = vgs[0], min(vgs[-1], tables.axes[1][-1])

    def current(value):
        return tables.interpolate(value, value, length_um, fingers)["id_a"] - id_a

    if not (math.isfinite(id_a) and current(low) < 0 < current(high)):
        raise ValueError(f"diode current {id_a:g} A lies outside the {tables.device} table at {tables.corner}")
    value = brentq(current, low, high, xtol=1e-9)
    return tables.at(value, value, length_um, fingers)


def load(device=DEVICE, corner="tt", folder=BUILD):
    """Read the stored tables of one device at one corner."""
    if device not in DEVICES:
        raise ValueError(f"no table is swept for device {device!r}")
    tables = Tables(table_path(device, corner, folder))
    if tables.device != device or tables.corner != corner:
        raise InputError(tables.path, f"holds {tables.device} at {tables.corner}, not {device} at {corner}")
    return tables


def falling_part(table):
    """The rows from the gm/ID peak onward while gm/ID keeps falling."""
    ratio = table.gm_id
    start = int(np.argmax(ratio))
    stop = start + 1
    while stop < len(ratio) and ratio[stop] < ratio[stop - 1]:
        stop += 1
    return slice(start, stop)


def pick(table, id_a, gm_id=None, finger_w_um=FINGER_W_UM, units=4, *, id_per_um=None):
    """Bias and size a device for id_a at a target gm/ID or a target current density."""
    if (gm_id is None) == (id_per_um is None):
        raise ValueError("give a target gm/ID or a target current density, not both")
    if not math.isclose(finger_w_um, table.finger_w_um):
        raise ValueError(f"{table.path} was swept with {table.finger_w_um:g} um fingers, not {finger_w_um:g} um")
    if not id_a > 0:
        raise ValueError(f"target current {id_a!r} A must be positive")
    if int(units) != units or units < 1:
        raise ValueError(f"finger units {units!r} must be a whole number of at least 1")

    # Take the falling side of the gm/ID curve
    part = falling_part(table)
    vgs = table.vgs_v[part]
    ratio = table.gm_id[part]
    density = table.id_per_um[part]
    if len(vgs) < 2 or np.any(np.diff(density) <= 0):
        raise ValueError(f"{table.path} has no rising current past the gm/ID peak")

    # Find VGS for the target
    if gm_id is not None:
        if gm_id > ratio[0]:
            raise ValueError(f"gm/ID {gm_id:g} S/A is above the table's maximum {ratio[0]:.3f} S/A")
        if gm_id < ratio[-1]:
            raise ValueError(f"gm/ID {gm_id:g} S/A is below the table's minimum {ratio[-1]:.3f} S/A")
        vgs_v = float(np.interp(gm_id, ratio[::-1], vgs[::-1]))
    else:
        if id_per_um > density[-1]:
            raise ValueError(f"current density {id_per_um:g} A/um is above the swept maximum {density[-1]:.4g} A/um")
        if id_per_um < density[0]:
            raise ValueError(f"current density {id_per_um:g} A/um is below the gm/ID peak's {density[0]:.4g} A/um")
        vgs_v = float(np.interp(math.log(id_per_um), np.log(density), vgs))
        gm_id = float(np.interp(vgs_v, vgs, ratio))

    # Interpolate the density in log form, as it is exponential in weak inversion
    id_per_um = math.exp(float(np.interp(vgs_v, vgs, np.log(density))))

    # Round the width up to whole finger units
    count = math.ceil(round(id_a / id_per_um / finger_w_um, 9))
    fingers = int(units) * math.ceil(count / units)
    return Pick(
        vgs_v=vgs_v,
        vds_v=table.vds_v,
        gm_id=float(gm_id),
        id_a=id_a,
        gm_s=gm_id * id_a,
        id_per_um=id_per_um,
        w_um=fingers * finger_w_um,
        fingers=fingers,
        finger_w_um=finger_w_um,
    )


def core_current_a():
    """The core current of one LNA half from the specification."""
    try:
        return float(spec.load_spec()["current"]["core_per_half_ma"]) * 1e-3
    except (KeyError, TypeError, ValueError):
        raise InputError(spec.SPEC, "gives no number for current.core_per_half_ma") from None


def main():
    try:
        sweep()
        for device in DEVICES:
            for corner_name in corner_names():
                tables = load(device, corner_name)
                curve = tables.curve()
                point = tables.at(0.55, VDS_V, LENGTH_UM, FINGERS)
                print(f"{device} {corner_name}: peak gm/ID {curve.gm_id.max():.2f} S/A; at VGS 0.55 V, VDS {VDS_V:g} V, "
                      f"{FINGERS} x {FINGER_W_UM:g} um: ID {point.id_a * 1e6:.1f} uA, gamma {point.gamma:.2f}, "
                      f"delta {point.delta:.2f}, cigid {point.cigid:.2f}", flush=True)
        print(f"tables written to {BUILD}", flush=True)
    except (InputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
