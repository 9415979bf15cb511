"""gm/ID device sweep."""

import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from . import ngspice, spec
from .errors import InputError

TEMPLATES = Path(__file__).resolve().parent / "templates"
BUILD = spec.ROOT / "build" / "gmid"

DEVICE = "sg13_lv_nmos"
LENGTH_UM = 0.13
FINGER_W_UM = 2.5
FINGERS = 4
VDS_V = 0.45
VGS_STOP_V = 1.2
VGS_STEP_V = 0.005
POINTS = round(VGS_STOP_V / VGS_STEP_V) + 1
HEADER = ["v-sweep", "id", "gm"]
OUTPUT = "sweep.txt"


@dataclass(frozen=True)
class Table:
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


def render_deck(corner, vds_v, finger_w_um, fingers):
    environment = Environment(loader=FileSystemLoader(TEMPLATES), undefined=StrictUndefined, keep_trailing_newline=True)
    template = environment.get_template("gmid_sweep.sp.j2")
    return template.render(
        device=DEVICE,
        corner=corner.name,
        mos=corner.mos,
        temp_c=f"{corner.temp_c:g}",
        vds_v=f"{vds_v:g}",
        w_um=f"{finger_w_um * fingers:g}",
        length_um=f"{LENGTH_UM:g}",
        fingers=fingers,
        vgs_stop_v=f"{VGS_STOP_V:g}",
        vgs_step_v=f"{VGS_STOP_V / (POINTS - 1):g}",
        output=OUTPUT,
    )


def rising(data, path):
    """Refuse sweep data whose VGS does not rise from row to row."""
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError(path, "VGS does not rise from row to row")
    return data


def read_table(path, points=POINTS):
    """Parse the wrdata columns VGS, ID and gm, all rows present."""
    return rising(ngspice.read_columns(path, HEADER, points), path)


def write_table(table, path):
    """Write the table as JSON through a temporary name."""
    path = Path(path)
    document = {
        "device": DEVICE,
        "corner": table.corner,
        "temp_c": table.temp_c,
        "vds_v": table.vds_v,
        "length_um": table.length_um,
        "finger_w_um": table.finger_w_um,
        "fingers": table.fingers,
        "gm_source": f"@n.xm1.n{DEVICE}[gm]",
        "columns": ["vgs_v", "id_a", "gm_s", "gm_id", "id_per_um"],
    }
    rows = np.column_stack([table.vgs_v, table.id_a, table.gm_s, table.gm_id, table.id_per_um])

    # Put one row on a line
    head = json.dumps(document, indent=1)[:-2]
    body = ",\n  ".join(json.dumps([float(f"{value:.9g}") for value in row]) for row in rows)
    text = f'{head},\n "rows": [\n  {body}\n ]\n}}\n'

    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return path


def sweep(corner_name="tt", vds_v=VDS_V, finger_w_um=FINGER_W_UM, fingers=FINGERS, folder=None, table_path=None):
    """Sweep VGS on one reference device and store its gm/ID table."""
    corner = spec.corner(corner_name)
    folder = Path(folder or BUILD / f"run_{corner.name}")
    table_path = Path(table_path or BUILD / f"{DEVICE}_{corner.name}.json")

    # Write the deck and run it
    deck = render_deck(corner, vds_v, finger_w_um, fingers)
    data, warnings = ngspice.run(folder, f"gmid_{corner.name}.sp", deck, OUTPUT, HEADER, POINTS)
    output = folder / OUTPUT
    rising(data, output)
    if np.any(data[:, 1] <= 0):
        raise InputError(output, "drain current is not positive over the whole sweep")

    # Store the table
    table = Table(
        corner=corner.name,
        temp_c=corner.temp_c,
        vds_v=vds_v,
        length_um=LENGTH_UM,
        finger_w_um=finger_w_um,
        fingers=fingers,
        vgs_v=data[:, 0],
        id_a=data[:, 1],
        gm_s=data[:, 2],
        path=table_path,
        warnings=tuple(warnings),
    )
    write_table(table, table_path)
    return table


def load_table(path):
    """Read a stored table back, refusing a missing or garbled file."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(path, "is missing; run the sweep first (make sweep)") from None
    except (OSError, ValueError) as error:
        raise InputError(path, f"is not a readable table ({error})") from None
    try:
        rows = np.array(document["rows"], dtype=float)
        if rows.ndim != 2 or rows.shape[1] != len(document["columns"]) or len(rows) < 2:
            raise ValueError("rows do not match the columns")
        return Table(
            corner=document["corner"],
            temp_c=float(document["temp_c"]),
            vds_v=float(document["vds_v"]),
            length_um=float(document["length_um"]),
            finger_w_um=float(document["finger_w_um"]),
            fingers=int(document["fingers"]),
            vgs_v=rows[:, 0],
            id_a=rows[:, 1],
            gm_s=rows[:, 2],
            path=path,
        )
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(path, f"is not a gm/ID table ({error})") from None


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
        print(f"sweeping {DEVICE} at tt ...", flush=True)
        table = sweep("tt")
        print(f"{len(table.vgs_v)} points, peak gm/ID {table.gm_id.max():.2f} S/A", flush=True)
        print(f"table written to {table.path}", flush=True)
        for warning in table.warnings:
            print(f"ngspice: {warning}", flush=True)

        # Size for the core current at a few gm/ID targets
        current = core_current_a()
        print(f"sizing for {current * 1e3:g} mA with {FINGER_W_UM:g} um fingers in units of 4", flush=True)
        for target in (10, 12, 15, 18):
            choice = pick(table, current, target, FINGER_W_UM, 4)
            print(
                f"gm/ID {target:>2} S/A  VGS {choice.vgs_v:.3f} V  ID/W {choice.id_per_um * 1e6:6.2f} uA/um"
                f"  W {choice.w_um:g} um  ({choice.fingers} x {choice.finger_w_um:g} um)",
                flush=True,
            )
    except (InputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
