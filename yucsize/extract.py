"""Extraction of cells with spirals."""

import argparse
import json
import math
import re
import shlex
import shutil
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import inductor, kit
from .ngspice import spice_number
from .errors import InputError, read_text

# Kit layers
IND = 27
IND_DRAWING = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
TEXT = (63, 0)
TOPMETAL1 = 126
TOPVIA2 = 133
TOPMETAL2 = 134
LABEL_DATATYPE = 25
CUT_LAYERS = (TOPMETAL1, TOPVIA2, TOPMETAL2)

GEOMETRY_LABEL = re.compile(r"^\s*width=(\S+)\s+space=(\S+)\s+diameter=(\S+)\s+turns=(\S+)\s*$")
WIDTH_TOLERANCE_UM = 0.05

CARD = "inductor2"
SERIES_ONLY = "oxide=0"
KPEX_ENGINE = "KPEX/2.5D"
VSUBS = "VSUBS"
TABLE_HEADER = ["Device", "Net1", "Net2", "Capacitance [fF]"]
TABLE_NAME = re.compile(r"^C(\d+)$")
CAPACITOR_NAME = re.compile(r"^Cext_(\d+)$")
TABLE_ROUNDING_F = 0.0006e-15


@dataclass(eq=False)
class Spiral:
    """One inductor2 of the flattened cell, with the cuts and labels that part its body from its leads."""

    number: int
    geometry: inductor.Geometry
    marker: db.Polygon
    pins: dict
    lead_layer: int
    cuts: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)

    @property
    def name(self):
        return f"spiral{self.number}"

    @property
    def body_label(self):
        return f"{self.name}_body"

    def lead_label(self, pin):
        return f"{self.name}_{pin}_lead"

    @property
    def node(self):
        return f"{self.name}_sub"


@dataclass
class Netlist:
    """The parts of a klayout-pex 2.5D netlist."""

    name: str
    ports: list
    devices: list
    capacitors: dict


@dataclass
class Result:
    """What one extraction wrote, with the capacitance of each spiral's body in F."""

    path: Path
    spirals: list
    terminals: dict
    bodies: dict
    total_f: float
    substrate_f: float


def say(text):
    print(text, flush=True)


# Layout

def read_layout(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "is missing; run make layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(path, f"cannot be read as a layout ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(path, f"has no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def texts(layout, cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*layer))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, db.Point(text.x, text.y)))
        iterator.next()
    return found


def parse_geometry(text, where):
    match = GEOMETRY_LABEL.match(text)
    if not match:
        raise InputError(where, f"has a garbled inductor2 label {text!r}")
    try:
        w_um, s_um, d_um = (float(match.group(index)) for index in (1, 2, 3))
        turns = int(match.group(4))
    except ValueError:
        raise InputError(where, f"has a garbled inductor2 label {text!r}") from None
    return inductor.check(inductor.Geometry(w_um, s_um, d_um, turns), where)


def find_spirals(layout, cell, where):
    """Every inductor2 of the cell, ordered by position, with its geometry and pins."""
    dbu = layout.dbu
    markers = sorted(region(layout, cell, IND_DRAWING).merged().each(), key=lambda polygon: (polygon.bbox().left,
                                                                                            polygon.bbox().bottom))
    pin_boxes = [polygon.bbox() for polygon in region(layout, cell, IND_PIN).merged().each()]
    pin_names = texts(layout, cell, IND_TEXT)
    labels = texts(layout, cell, TEXT)
    metal1 = region(layout, cell, (TOPMETAL1, 0))
    metal2 = region(layout, cell, (TOPMETAL2, 0))

    spirals = []
    for number, marker in enumerate(markers, 1):
        box = marker.bbox()
        place = f"{where}: spiral {number} at ({box.left * dbu:g}, {box.bottom * dbu:g}) um"

        # Read the geometry label
        inside = [text for text, point in labels if box.contains(point)]
        kinds = [text.strip() for text in inside if text.strip().startswith("inductor")]
        if any(kind != "inductor2" for kind in kinds):
            raise InputError(place, f"is a {', '.join(kinds)}; only inductor2 spirals are extracted")
        found = [text for text in inside if "width=" in text]
        if not found:
            raise InputError(place, "has no geometry label (width=.. space=.. diameter=.. turns=..) inside its IND marker")
        if len(found) > 1:
            raise InputError(place, f"has {len(found)} geometry labels inside its IND marker")
        geometry = parse_geometry(found[0], place)

        # Name the pins
        pins = {}
        for pin in pin_boxes:
            if not db.Region(marker).interacting(db.Region(pin)).is_empty():
                names = [text.strip() for text, point in pin_names if pin.contains(point)]
                if len(names) != 1 or names[0] not in ("LA", "LB"):
                    raise InputError(place, f"has a pin at ({pin.center().x * dbu:g}, {pin.center().y * dbu:g}) um "
                                            f"named {names or 'nothing'}, not LA or LB")
                if names[0] in pins:
                    raise InputError(place, f"has two pins named {names[0]}")
                pins[names[0]] = pin
        if set(pins) != {"LA", "LB"}:
            raise InputError(place, f"has the pins {sorted(pins) or 'none'}, not LA and LB")

        # Check the pins against the label's width
        lead_layer = TOPMETAL2 if geometry.turns == 1 else TOPMETAL1
        lead_metal = metal2 if lead_layer == TOPMETAL2 else metal1
        across = unit(pins["LB"].center() - pins["LA"].center())
        if across is None:
            raise InputError(place, "is not placed at a multiple of 90 degrees (LA and LB do not line up along x or y)")
        for name, pin in pins.items():
            width = (pin.width() if across.x else pin.height()) * dbu
            if abs(width - geometry.w_um) > WIDTH_TOLERANCE_UM:
                raise InputError(place, f"pin {name} is {width:g} um wide, the label says w {geometry.w_um:g} um")
            if (lead_metal & db.Region(pin)).is_empty():
                raise InputError(place, f"pin {name} lies on no {'TopMetal2' if lead_layer == TOPMETAL2 else 'TopMetal1'}")
        spirals.append(Spiral(number, geometry, marker, pins, lead_layer))
    return spirals


def unit(vector):
    """The Manhattan unit vector of a vector along x or y."""
    if vector.x != 0 and vector.y != 0:
        return None
    length = abs(vector.x) + abs(vector.y)
    if length == 0:
        return None
    return db.Vector(vector.x // length, vector.y // length)


def plan_cuts(spiral, where):
    """The slots that part a spiral's body from its leads at its pins, and the labels of the body and the leads.

    The body is not cut at its midpoint. Adjacent turns of a symmetric spiral
    belong to opposite halves, so a midpoint cut would turn the whole
    turn-to-turn coupling into a capacitor across the terminals, while the
    voltage between adjacent turns is only part of the terminal voltage.
    """
    place = f"{where}: {spiral.name}"
    marker = db.Region(spiral.marker)
    cuts = db.Region()
    for pin_name, pin in spiral.pins.items():
        slot = marker & db.Region(pin)
        if slot.is_empty():
            raise InputError(place, f"pin {pin_name} does not reach into its IND marker")
        slot_box = slot.bbox()
        inward = unit(slot_box.center() - pin.center())
        if inward is None:
            raise InputError(place, f"pin {pin_name} does not straddle the edge of its IND marker")
        depth = abs((slot_box.p2 - slot_box.p1).x * inward.x) + abs((slot_box.p2 - slot_box.p1).y * inward.y)
        cuts += slot
        layer = (spiral.lead_layer, LABEL_DATATYPE)
        if pin_name == "LA":
            spiral.labels.append((layer, spiral.body_label, slot_box.center() + inward * depth))
        spiral.labels.append((layer, spiral.lead_label(pin_name), pin.center() - inward * (depth // 2)))
    spiral.cuts = {TOPMETAL1: cuts, TOPVIA2: cuts, TOPMETAL2: cuts}


def write_cut_copy(layout, cell, spirals, path):
    """A flat copy of the cell without the IND layer, each spiral's body cut from its leads and labelled."""
    copy = db.Layout()
    copy.dbu = layout.dbu
    top = copy.create_cell(cell.name)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer == IND:
            continue
        target = copy.layer(info)
        shapes = db.Region(cell.begin_shapes_rec(index))
        if info.layer in CUT_LAYERS:
            for spiral in spirals:
                shapes = shapes - spiral.cuts[info.layer]
        top.shapes(target).insert(shapes)
        for text, point in texts(layout, cell, (info.layer, info.datatype)):
            top.shapes(target).insert(db.Text(text, db.Trans(point)))

    # Label every body and every lead, each on metal
    existing = {text for index in layout.layer_indexes() for text, _ in texts(layout, cell,
                                                                              (layout.get_info(index).layer,
                                                                               layout.get_info(index).datatype))}
    for spiral in spirals:
        metal = db.Region(top.begin_shapes_rec(copy.layer(spiral.lead_layer, 0)))
        for layer, text, point in spiral.labels:
            if text in existing:
                raise InputError(path, f"the cell already holds a label {text}")
            if metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty():
                raise InputError(path, f"the label {text} at ({point.x * layout.dbu:g}, {point.y * layout.dbu:g}) um "
                                       "falls on no metal after the cuts")
            top.shapes(copy.layer(*layer)).insert(db.Text(text, db.Trans(point)))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    copy.write(str(path))
    return path


# klayout-pex

def default_kpex():
    return Path(sys.executable).parent / "kpex"


def run_kpex(kpex, gds, cell_name, run_dir):
    """Run klayout-pex 2.5D on the cut copy and return the paths of its netlist and its capacitance table, and its version."""
    out_dir = run_dir / "kpex"
    netlist = run_dir / "kpex_netlist.spice"
    result = run_dir / "kpex_result.json"
    log = run_dir / "kpex.log"
    shutil.rmtree(out_dir, ignore_errors=True)
    for stale in (netlist, result, log):
        stale.unlink(missing_ok=True)
    out_dir.mkdir(parents=True, exist_ok=True)

    command = [str(kpex), "extract", "--pdk", "ihp_sg13g2", "--gds", str(gds), "--cell", cell_name, "--2.5D",
               "--mode", "CC", "--blackbox", "y", "--threads", "1", "--out-dir", str(out_dir),
               "--out-netlist", str(netlist), "--out-result", str(result)]
    say(f"running {shlex.join(command)}")
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=kit.ngspice_env())
    except OSError as error:
        raise InputError(kpex, f"cannot be run ({error.strerror})") from None
    if done.returncode != 0:
        raise InputError(log, f"klayout-pex exited with code {done.returncode}")

    # Check the result record
    try:
        record = json.loads(result.read_text())
    except FileNotFoundError:
        raise InputError(result, "is missing; klayout-pex wrote no result record") from None
    except (OSError, ValueError) as error:
        raise InputError(result, f"cannot be read ({error})") from None
    if not isinstance(record, dict):
        raise InputError(result, "is not a klayout-pex result record")
    if record.get("exit_code") != 0 or record.get("stage") != "done" or record.get("errors"):
        raise InputError(result, f"klayout-pex reports exit code {record.get('exit_code')!r} at stage "
                                 f"{record.get('stage')!r} with errors {record.get('errors')!r}")
    for warning in record.get("warnings") or []:
        say(f"klayout-pex warns: {warning}")

    # Find the capacitance table
    files = record.get("files")
    tables = [entry.get("path") for entry in files if isinstance(entry, dict) and entry.get("kind") == "netlist_csv"
              and entry.get("engine") == KPEX_ENGINE] if isinstance(files, list) else []
    if len(tables) != 1 or not isinstance(tables[0], str):
        raise InputError(result, f"lists {len(tables)} capacitance tables of {KPEX_ENGINE}, expected one")
    return netlist, Path(tables[0]), record.get("kpex_version") or "of unknown version"


def joined_lines(text):
    """The statement lines of a SPICE netlist, each with its first line number, continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        elif stripped and not stripped.startswith("*"):
            lines.append((number, stripped))
    return lines


def subcircuit(path, text):
    """The name, ports and statements of the one .SUBCKT of a netlist, each statement as its line number, text and words.

    Nothing may come before the .SUBCKT or after its .ENDS, and a file without the .ENDS is cut short.
    """
    name, ports, body = None, None, []
    ended = False
    for number, line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if ended:
            raise InputError(path, f"line {number} follows .ENDS: {line!r}")
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise InputError(path, f"line {number} is a second or empty .SUBCKT: {line!r}")
            name, ports = words[1], words[2:]
        elif name is None:
            raise InputError(path, f"line {number} comes before .SUBCKT: {line!r}")
        elif keyword == ".ends":
            ended = True
        else:
            body.append((number, line, words))
    if name is None:
        raise InputError(path, "holds no .SUBCKT")
    if not ended:
        raise InputError(path, f"subcircuit {name} has no .ENDS; the file is cut short")
    return name, ports, body


def read_netlist(path):
    """The subcircuit of a klayout-pex 2.5D netlist: ports, device lines and capacitors by number."""
    path = Path(path)
    text = read_text(path, "is missing; klayout-pex wrote no netlist")

    name, ports, body = subcircuit(path, text)
    netlist = Netlist(name, ports, [], {})
    for number, line, words in body:
        keyword = words[0].lower()
        if keyword.startswith("c"):
            match = CAPACITOR_NAME.match(words[0])
            if len(words) != 4 or not match:
                raise InputError(path, f"line {number} is not a capacitor Cext_N of two nets and a value: {line!r}")
            try:
                value = spice_number(words[3])
            except ValueError:
                raise InputError(path, f"line {number}: {words[3]!r} is not a capacitance") from None
            if value < 0 or int(match.group(1)) in netlist.capacitors:
                raise InputError(path, f"line {number} holds a negative or repeated capacitor: {line!r}")
            netlist.capacitors[int(match.group(1))] = (words[1], words[2], value)
        elif keyword.startswith("x"):
            parameters = [word for word in words[1:] if "=" in word]
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2 or words[1:] != nets + parameters:
                raise InputError(path, f"line {number} is not a device of nets, a model and parameters: {line!r}")
            netlist.devices.append((words[0], nets[:-1], nets[-1], parameters))
        else:
            raise InputError(path, f"line {number} is no capacitor or device of a 2.5D netlist: {line!r}")
    return netlist


def read_table(path):
    """The capacitors of klayout-pex's 2.5D table by number, in F, with the substrate as VSUBS."""
    path = Path(path)
    lines = read_text(path, "is missing; klayout-pex wrote no capacitance table").splitlines()
    if not lines or lines[0].split(";")[:4] != TABLE_HEADER:
        raise InputError(path, f"should begin with the header {';'.join(TABLE_HEADER)}")
    table = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(";")
        match = TABLE_NAME.match(fields[0])
        if len(fields) != 5 or not match or fields[4].strip() or int(match.group(1)) in table:
            raise InputError(path, f"line {number} is not a capacitor row CN;net;net;fF;: {line!r}")
        try:
            value = float(fields[3])
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value >= 0):
            raise InputError(path, f"line {number}: {fields[3]!r} is not a capacitance in fF")
        table[int(match.group(1))] = (fields[1], fields[2], value * 1e-15)
    if not table:
        raise InputError(path, "holds no capacitor")
    return table


def pair(table, netlist, table_path, netlist_path):
    """Each capacitor of the table with its value from the netlist, and the netlist's name of each table net."""
    names = {}
    rows = []
    for number, (first, second, value) in sorted(table.items()):
        line = netlist.capacitors.get(number)
        if line is None:
            # A net's capacitance to the substrate is left out of the netlist when that net holds the substrate
            if VSUBS in (first, second):
                continue
            raise InputError(table_path, f"row C{number} ({first}, {second}) has no line Cext_{number} in {netlist_path}")
        if abs(line[2] - value) > TABLE_ROUNDING_F:
            raise InputError(table_path, f"row C{number} gives {value * 1e15:g} fF, {netlist_path} "
                                         f"{line[2] * 1e15:g} fF")
        for table_name, netlist_name in ((first, line[0]), (second, line[1])):
            if names.setdefault(table_name, netlist_name) != netlist_name:
                raise InputError(table_path, f"net {table_name} is both {names[table_name]} and {netlist_name} in "
                                             f"{netlist_path}")
        rows.append((first, second, line[2]))
    extra = sorted(set(netlist.capacitors) - set(table))
    if extra:
        raise InputError(netlist_path, f"holds Cext_{extra[0]}, which {table_path} lacks")
    return rows, names


# Assembly

class Places:
    """Where each net of the extraction goes in the written netlist."""

    def __init__(self, spirals, path):
        self.path = path
        self.bodies = {spiral.body_label: spiral for spiral in spirals}
        self.leads = {}
        for spiral in spirals:
            for pin in ("LA", "LB"):
                self.leads[spiral.lead_label(pin)] = (spiral, pin)
        self.terminals = {}

    def scan(self, nets):
        """Find each spiral's terminal nets among the netlist's nets, and name every net that holds a lead."""
        seen = set()
        self.names = {}
        for net in nets:
            labels = net.split("|")
            bodies = [label for label in labels if label in self.bodies]
            if bodies and len(labels) != 1:
                raise InputError(self.path, f"the body of {self.bodies[bodies[0]].name} is joined to {net}; the cuts did "
                                            "not part it from its leads")
            seen.update(bodies)
            leads = sorted(label for label in labels if label in self.leads)
            if not leads:
                continue
            others = [label for label in labels if label not in self.leads]
            self.names[net] = "|".join(others) if others else leads[0].removesuffix("_lead")
            for label in leads:
                self.terminals[self.leads[label][0].name, self.leads[label][1]] = self.names[net]
            seen.update(leads)

        # Check that every label came through and that no two nets share a name
        for label in self.bodies:
            if label not in seen:
                raise InputError(self.path, f"holds no net for the body of {self.bodies[label].name}")
        for label, (spiral, pin) in self.leads.items():
            if label not in seen:
                raise InputError(self.path, f"holds no net for the {pin} lead of {spiral.name}")
        named = {}
        for net in nets:
            if self.body(net) is None and named.setdefault(self.net(net), net) != net:
                raise InputError(self.path, f"holds two nets {named[self.net(net)]} and {net} that would both be "
                                            f"{self.net(net)}")
        for spiral in self.bodies.values():
            if self.terminals[spiral.name, "LA"] == self.terminals[spiral.name, "LB"]:
                raise InputError(self.path, f"{spiral.name} has both ends on {self.terminals[spiral.name, 'LA']}")

    def net(self, name):
        """A netlist net that is not a spiral body, renamed where it holds a lead label."""
        return self.names.get(name, name)

    def body(self, name):
        return self.bodies.get(name)

    def ends(self, spiral):
        return [self.terminals[spiral.name, pin] for pin in ("LA", "LB")]


def femto(value):
    return f"{value * 1e15:.6g}f"


def spiral_lines(spiral, la, lb, ground, substrate_f):
    """A spiral's instance, its body's capacitance to its substrate node split between its ends, and its substrate branch."""
    geometry = spiral.geometry
    model = inductor.model(geometry, spiral.name)
    lines = [f"* {spiral.name}: inductor2 w {geometry.w_um:g} s {geometry.s_um:g} d {geometry.d_um:g} um, "
             f"{geometry.turns} turns, LA on {la}, LB on {lb}",
             " ".join([f"X{spiral.name}", la, lb, ground, CARD,
                       *(f"{key}={value}" for key, value in geometry.instance().items()), SERIES_ONLY]),
             f"C{spiral.name}_la {la} {spiral.node} {femto(substrate_f / 2)}",
             f"C{spiral.name}_lb {lb} {spiral.node} {femto(substrate_f / 2)}",
             f"R{spiral.name}_sub {spiral.node} {ground} {model.rsub_ohm:.6g}",
             f"C{spiral.name}_sub {spiral.node} {ground} {femto(model.csub_f)}"]
    return lines, {"cox_f": model.cox_f, "csub_f": model.csub_f}


def assemble(netlist, rows, names, spirals, ports, ground, path, source, version):
    """The written netlist, the spirals' terminals, the capacitance of each body and each spiral's figures."""
    places = Places(spirals, path)
    nets = set(netlist.ports)
    for _, device_nets, _, _ in netlist.devices:
        nets.update(device_nets)
    for first, second, _ in netlist.capacitors.values():
        nets.update((first, second))
    places.scan(sorted(nets))

    # Place the ports
    placed = {places.net(net) for net in nets if places.body(net) is None}
    for port in ports:
        if port not in placed:
            raise InputError(path, f"holds no net {port} for the port of that name; the nets are {', '.join(sorted(placed))}")
    for name, device_nets, model, _ in netlist.devices:
        if any(places.body(net) for net in device_nets):
            raise InputError(path, f"has the device {name} on a spiral body")
        if model.lower().startswith("inductor"):
            raise InputError(path, f"still holds the spiral device {name} ({model}); the IND layer was not removed")

    def output(table_name):
        if table_name not in names:
            raise InputError(path, f"gives no net for {table_name} of the capacitance table")
        return places.net(names[table_name])

    def spread(value, firsts, seconds):
        """Split a capacitance equally over the pairs of nets, dropping a pair of one net."""
        share = value / (len(firsts) * len(seconds))
        for one in firsts:
            for two in seconds:
                if one != two:
                    wiring[tuple(sorted((one, two)))] += share

    # Sort each capacitor onto its nets
    bodies = {spiral.name: defaultdict(float) for spiral in spirals}
    wiring = defaultdict(float)
    for first, second, value in rows:
        ends = [places.body(names[first]), places.body(names[second])]
        if ends[0] is None and ends[1] is None:
            spread(value, [output(first)], [output(second)])
        elif ends[0] is not None and ends[1] is not None:
            bodies[ends[0].name]["bodies"] += value
            bodies[ends[1].name]["bodies"] += value
            spread(value, places.ends(ends[0]), places.ends(ends[1]))
        else:
            side = 0 if ends[0] is not None else 1
            spiral, other = ends[side], (first, second)[1 - side]
            if other == VSUBS:
                bodies[spiral.name]["substrate"] += value
            else:
                key = "own" if output(other) in places.ends(spiral) else "nets"
                bodies[spiral.name][key] += value
                spread(value, places.ends(spiral), [output(other)])

    # Write the header
    lines = [f"* {netlist.name} extracted by yucsize.extract with klayout-pex {version} 2.5D (mode CC) from {source}",
             "* Each spiral's metal is extracted like wiring, its body cut from its leads at its pins. The body's",
             "* capacitance to the substrate is split equally between the spiral's two ends, onto the spiral's own",
             f"* substrate node, which reaches {ground} through Rsub || Csub of the project's pi model at tt and 27 C.",
             "* Its capacitance to any other net is split equally between its two ends, and a share whose two ends",
             "* are one net drops out. Each spiral is the inductor2 model with oxide=0, its series branch and the",
             "* crossing capacitance Cs, with no oxide capacitance and no substrate branch of its own.",
             f".subckt {netlist.name} {' '.join(ports)}"]

    # Keep the devices
    for name, device_nets, model, parameters in netlist.devices:
        lines.append(" ".join([name, *(places.net(net) for net in device_nets), model, *parameters]))

    # Write each spiral
    figures = {}
    for spiral in spirals:
        la, lb = places.ends(spiral)
        block, figures[spiral.name] = spiral_lines(spiral, la, lb, ground, bodies[spiral.name]["substrate"])
        lines += block

    # Write the wiring
    lines.append("* wiring")
    for number, ((first, second), value) in enumerate(sorted(wiring.items()), 1):
        lines.append(f"C{number} {first} {second} {femto(value)}")
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n", places.terminals, bodies, figures, sum(wiring.values())


def extract(gds, cell_name, ports, out, run_dir=None, kpex=None, ground="VSS"):
    """Extract a cell that holds inductor2 spirals and write its netlist."""
    gds, out = Path(gds), Path(out)
    run_dir = Path(run_dir) if run_dir else Path("build") / "extract" / cell_name
    kpex = Path(kpex) if kpex else default_kpex()
    ports = list(ports)
    if not ports or len(set(ports)) != len(ports):
        raise InputError("--ports", f"must name each port once, not {' '.join(ports)!r}")
    if ground not in ports:
        raise InputError("--ground", f"{ground} is not one of the ports {' '.join(ports)}")
    out.unlink(missing_ok=True)

    # Find the spirals
    layout, cell = read_layout(gds, cell_name)
    spirals = find_spirals(layout, cell, gds)
    if not spirals:
        raise InputError(gds, f"cell {cell_name} holds no inductor2 (no IND marker); extract it with signoff's own extraction")
    for spiral in spirals:
        plan_cuts(spiral, gds)
        geometry = spiral.geometry
        box = spiral.marker.bbox()
        say(f"{spiral.name}: inductor2 w {geometry.w_um:g} s {geometry.s_um:g} d {geometry.d_um:g} um, {geometry.turns} turns, "
            f"IND marker from ({box.left * layout.dbu:g}, {box.bottom * layout.dbu:g}) to "
            f"({box.right * layout.dbu:g}, {box.top * layout.dbu:g}) um")

    # Extract the cut copy
    run_dir.mkdir(parents=True, exist_ok=True)
    copy = write_cut_copy(layout, cell, spirals, run_dir / f"{cell_name}_cut.gds")
    say(f"wrote {copy} without the IND layer, each spiral's body cut from its leads at its pins")
    netlist_path, table_path, version = run_kpex(kpex, copy, cell_name, run_dir)
    netlist = read_netlist(netlist_path)
    if netlist.name != cell_name:
        raise InputError(netlist_path, f"holds subcircuit {netlist.name}, not {cell_name}")
    rows, names = pair(read_table(table_path), netlist, table_path, netlist_path)

    # Assemble and report
    text, terminals, bodies, figures, wiring_f = assemble(netlist, rows, names, spirals, ports, ground, netlist_path, gds,
                                                          version)
    spiral_f = 0.0
    for spiral in spirals:
        body, entry = bodies[spiral.name], figures[spiral.name]
        spiral_f += body["substrate"]
        say(f"{spiral.name} between {terminals[spiral.name, 'LA']} and {terminals[spiral.name, 'LB']}: "
            f"{body['substrate'] * 1e15:.2f} fF to the substrate (the model's Cox is {entry['cox_f'] * 1e15:.2f} fF), "
            f"{body['nets'] * 1e15:.2f} fF to other nets, {body['bodies'] * 1e15:.2f} fF to other spirals, "
            f"{body['own'] * 1e15:.2f} fF to its own ends")
    substrate_f = sum(entry["csub_f"] for entry in figures.values())
    say(f"{cell_name}: {(spiral_f + wiring_f) * 1e15:.2f} fF in all, {spiral_f * 1e15:.2f} fF of it from the spirals to "
        f"the substrate, and {substrate_f * 1e15:.2f} fF of Csub in the substrate branches")

    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)
    say(f"wrote {out}")
    return Result(out, spirals, terminals, bodies, spiral_f + wiring_f, substrate_f)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize.extract",
                                     description="Extract a cell with inductor2 spirals by klayout-pex 2.5D.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ports", required=True, help="the subcircuit's ports in order, for example \"RFIN G VSS\"")
    parser.add_argument("--out", required=True)
    parser.add_argument("--ground", default="VSS", help="the port that takes each spiral's substrate branch")
    parser.add_argument("--run-dir", help="default build/extract/CELL")
    parser.add_argument("--kpex", help="the kpex executable, default the one beside this Python")
    args = parser.parse_args(argv)
    try:
        extract(args.gds, args.cell, args.ports.split(), args.out, args.run_dir, args.kpex, args.ground)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
