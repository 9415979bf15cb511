"""Wiring capacitance estimates."""

import argparse
import math
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import yaml

from . import extract
from .errors import InputError, read_text
from .ngspice import spice_number
from .record import RECORD
from .spec import ROOT, read_yaml

PATH = ROOT / "design" / "uwb_lna" / "estimates.yaml"
FIGURES = ("cpad_f", "cgnet_f", "cout_f")
PART_KEYS = {"value_f", "run"}
GENERATOR = "python -m yucsize.estimates --refresh"

CORE_GDS = ROOT / "build" / "gds" / "lna_core.gds"
INPUT_GDS = ROOT / "build" / "gds" / "lna_input.gds"
INPUT_NETLIST = ROOT / "build" / "extract" / "lna_input" / "kpex_netlist.spice"
RUN_DIR = ROOT / "build" / "estimates"

# Plan's starting figure for the pad, until a pad is drawn
PAD_F = 60e-15

SPIRAL_NODE = re.compile(r"^spiral(\d+)_(body|sub)$")
SPIRAL_LEAD = re.compile(r"^spiral(\d+)_(LA|LB)_lead$")
KPEX_VERSION = re.compile(r"klayout-pex\s+(\d[\w.]*)", re.IGNORECASE)
SHOWN_F = 0.1e-15


class Estimates(NamedTuple):
    """Each figure's total in F, and the text of the runs that it came from."""

    values: dict
    runs: dict


@dataclass
class Capacitors:
    """The capacitors of one extracted subcircuit."""

    path: Path
    name: str
    ports: list
    rows: list
    version: str
    devices: list = field(default_factory=list)


@dataclass
class NetTotal:
    """One net's capacitance to every other net, and what was left out on spiral nodes."""

    netlist: Capacitors
    net: str
    total_f: float
    others: dict
    left_out: dict


def say(text):
    print(text, flush=True)


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def femto(value):
    return f"{value * 1e15:.2f} fF"


# Reading the committed file

def load(path=PATH):
    """The estimates of RFIN, the gate net and the output, each with the runs that it came from."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, f"is missing; run {GENERATOR}")
    data = read_yaml(path)
    figures = data.get("estimates")
    if not isinstance(figures, dict):
        raise InputError(path, "has no estimates mapping")
    unknown = sorted(str(name) for name in figures if name not in FIGURES)
    if unknown:
        raise InputError(path, f"estimates names unknown figures: {', '.join(unknown)}")

    values, runs = {}, {}
    for name in FIGURES:
        key = f"estimates.{name}"
        parts = figures.get(name)
        if parts is None:
            raise InputError(path, f"has no {key}")
        if not isinstance(parts, list) or not parts:
            raise InputError(path, f"{key} must be a list of parts, each with value_f and run, not {parts!r}")
        total = 0.0
        texts = []
        for index, part in enumerate(parts):
            where = f"{key}[{index}]"
            if not isinstance(part, dict) or set(part) != PART_KEYS:
                found = sorted(map(str, part)) if isinstance(part, dict) else repr(part)
                raise InputError(path, f"{where} must hold exactly value_f and run, not {found}")
            value = part["value_f"]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(path, f"{where}.value_f must be a capacitance in F, not {value!r}")
            if value < 0:
                raise InputError(path, f"{where}.value_f is negative ({value!r} F)")
            run = part["run"]
            if not isinstance(run, str) or not run.strip():
                raise InputError(path, f"{where} names no run")
            total += float(value)
            texts.append(f"{femto(value)}: {' '.join(run.split())}")
        values[name] = total
        runs[name] = "\n".join(texts)
        say(f"{name}: {femto(total)} from {len(parts)} part{'s' if len(parts) > 1 else ''} ({shown(path)})")
    return Estimates(values, runs)


# Reading an extracted netlist

def read_capacitors(path):
    """The capacitors of a klayout-pex netlist or of the project's extraction, in F."""
    path = Path(path)
    text = read_text(path)

    # Find the version in the header
    version = next(filter(None, (KPEX_VERSION.search(line) for line in text.splitlines() if line.startswith("*"))), None)
    if version is None:
        raise InputError(path, "names no klayout-pex version in its header")

    name, ports, body = extract.subcircuit(path, text)
    netlist = Capacitors(path, name, ports, [], version.group(1))
    for number, line, words in body:
        keyword = words[0].lower()
        if keyword[0] in "cr":
            if len(words) != 4:
                raise InputError(path, f"line {number} is not an element of two nets and a value: {line!r}")
            try:
                value = spice_number(words[3])
            except ValueError:
                raise InputError(path, f"line {number}: {words[3]!r} is not a value") from None
            if value < 0:
                raise InputError(path, f"line {number} holds a negative value: {line!r}")
            if keyword[0] == "c":
                netlist.rows.append((words[1], words[2], value))
        elif keyword[0] == "x":
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2 or words[1:len(nets) + 1] != nets:
                raise InputError(path, f"line {number} is not a device of nets, a model and parameters: {line!r}")
            netlist.devices.append((nets[:-1], nets[-1]))
        else:
            raise InputError(path, f"line {number} is no capacitor, resistor or device: {line!r}")
    if not netlist.rows:
        raise InputError(path, f"subcircuit {netlist.name} holds no capacitor")
    return netlist


def on_spiral(node):
    """Whether a node is a spiral's body or its substrate node."""
    return any(SPIRAL_NODE.match(label) for label in node.split("|"))


def net_total(netlist, net):
    """The capacitance of one net to every other net, leaving out every spiral's body and substrate node."""
    nodes = set(netlist.ports)
    for first, second, _ in netlist.rows:
        nodes.update((first, second))
    matching = sorted(node for node in nodes if net in node.split("|"))
    if len(matching) != 1:
        raise InputError(netlist.path, f"holds {len(matching)} nets named {net} ({', '.join(matching) or 'none'}), "
                                       "expected one")
    node = matching[0]
    if on_spiral(node):
        raise InputError(netlist.path, f"joins {net} to a spiral's body or substrate node ({node})")

    others = defaultdict(float)
    left_out = defaultdict(float)
    for first, second, value in netlist.rows:
        if node not in (first, second) or first == second:
            continue
        other = second if first == node else first
        if on_spiral(other):
            left_out[other] += value
        else:
            others[other] += value
    if not others:
        raise InputError(netlist.path, f"holds no capacitor from {net} to another net")
    return NetTotal(netlist, net, sum(others.values()), dict(others), dict(left_out))


def spiral_ends(netlist):
    """The nets on the two leads of each spiral, by spiral number."""
    nodes = set(netlist.ports)
    for first, second, _ in netlist.rows:
        nodes.update((first, second))
    ends = defaultdict(list)
    for node in sorted(nodes):
        for name in node.split("|"):
            match = SPIRAL_LEAD.match(name)
            if match:
                ends[match.group(1)].append((match.group(2), label(netlist, node)))
    return {number: [net for _, net in sorted(pins)] for number, pins in ends.items()}


def role(ends):
    """lna_input's name for a spiral, from the nets on its leads."""
    if set(ends) == {"RFIN", "VSS"}:
        return "Lp"
    if "G" in ends:
        return "Lg"
    return "a spiral"


def bodies(total):
    """What was left out on spiral nodes, in a sentence."""
    if not total.left_out:
        return "Nothing lay on a spiral's body."
    ends = spiral_ends(total.netlist)
    texts = []
    for node, value in sorted(total.left_out.items()):
        match = SPIRAL_NODE.match(node)
        on = ends.get(match.group(1), []) if match else []
        kind = "metal inside the IND marker" if match and match.group(2) == "body" else "substrate node"
        texts.append(f"{femto(value)} to {node}, the {kind} of {role(on)} (from {' to '.join(on) or 'unknown nets'})")
    return f"Left out: {', '.join(texts)}, which the spiral's pi model carries."


def label(netlist, node):
    """A net's name without the extraction's lead labels, and an unnamed net by the MOS gates it touches."""
    labels = [name for name in node.split("|") if not SPIRAL_LEAD.match(name)]
    if not labels:
        return node.split("|")[0].removesuffix("_lead")
    name = "|".join(labels).replace("\\", "")
    if not name.startswith("$"):
        return name
    gates = sorted({nets[1] for nets, model in netlist.devices
                    if "mos" in model and len(nets) == 4 and node in (nets[0], nets[2])})
    return f"the node {name} of the devices gated by {' and '.join(gates)}" if gates else f"the unnamed net {name}"


def breakdown(total):
    """The capacitance to each other net, largest first, with the small ones summed."""
    ordered = sorted(total.others.items(), key=lambda item: (-item[1], item[0]))
    named = [f"{femto(value)} to {label(total.netlist, node)}" for node, value in ordered if value >= SHOWN_F]
    small = [value for _, value in ordered if value < SHOWN_F]
    if small:
        named.append(f"{femto(sum(small))} to {len(small)} other net{'s' if len(small) > 1 else ''}")
    return ", ".join(named)


# Refreshing the file

def git(*arguments):
    try:
        done = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    except OSError as error:
        raise InputError(ROOT, f"git cannot be run ({error.strerror})") from None
    if done.returncode != 0:
        raise InputError(ROOT, f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout


def tree_state():
    """The tree's commit, and whether it holds uncommitted changes."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    dirty = bool(git("status", "--porcelain").strip())
    return f"commit {commit}{' plus uncommitted changes' if dirty else ''}"


def check_inputs(record, core_gds, input_gds, input_netlist):
    """Refuse a missing input, a layout older than the record or an extraction older than its layout."""
    for path, step in ((record, "make commit-views"), (core_gds, "make layout"), (input_gds, "make layout"),
                       (input_netlist, "make extract")):
        if not path.is_file():
            raise InputError(path, f"is missing; run {step}")
    for path in (core_gds, input_gds):
        if path.stat().st_mtime < record.stat().st_mtime:
            raise InputError(path, f"is older than {shown(record)}; run make layout extract")
    if input_netlist.stat().st_mtime < input_gds.stat().st_mtime:
        raise InputError(input_netlist, f"is older than {shown(input_gds)}; run make extract")


def extract_core(core_gds, run_dir, kpex):
    """klayout-pex 2.5D of a flat copy of lna_core, on one thread in a run folder of its own."""
    layout, cell = extract.read_layout(core_gds, "lna_core")
    if extract.find_spirals(layout, cell, core_gds):
        raise InputError(core_gds, "lna_core holds a spiral, whose metal these figures would count")
    run_dir.mkdir(parents=True, exist_ok=True)
    copy = extract.write_cut_copy(layout, cell, [], run_dir / "lna_core_flat.gds")
    say(f"wrote the flat copy {shown(copy)}")
    netlist_path, _, version = extract.run_kpex(Path(kpex) if kpex else extract.default_kpex(), copy, "lna_core",
                                                run_dir)
    netlist = read_capacitors(netlist_path)
    if netlist.name != "lna_core":
        raise InputError(netlist_path, f"holds subcircuit {netlist.name}, not lna_core")
    if netlist.version != version:
        raise InputError(netlist_path, f"names klayout-pex {netlist.version}, its result record {version}")
    return netlist


def figures(rfin, gate_input, gate_core, output, input_run, core_run):
    """The parts of each figure with the text of its run."""
    return {
        "cpad_f": [
            {"value_f": PAD_F,
             "run": "No run. A stated estimate of the pad on RFIN, which no cell draws yet, taken as the 60 fF on "
                    "RFIN of the plan's half-circuit estimates (yucsize architecture, section Budgets)."},
            {"value_f": rfin.total_f,
             "run": f"{input_run}. Net RFIN, its capacitance to every other net ({breakdown(rfin)}). {bodies(rfin)}"},
        ],
        "cgnet_f": [
            {"value_f": gate_core.total_f,
             "run": f"{core_run}. Net GP, one half's M1 gates, its capacitance to every other net "
                    f"({breakdown(gate_core)}). lna_core holds no spiral, so nothing was taken out."},
            {"value_f": gate_input.total_f,
             "run": f"{input_run}. Net G, from Lg to M1's gate, its capacitance to every other net "
                    f"({breakdown(gate_input)}). {bodies(gate_input)}"},
            {"value_f": 0.0,
             "run": "No run. The route from lna_input's G to lna_core's GP is drawn only in uwb_lna, which is not "
                    "drawn yet, so its capacitance is left out."},
        ],
        "cout_f": [
            {"value_f": output.total_f,
             "run": f"{core_run}. Net OUTP, one half's M2 drain, its capacitance to every other net "
                    f"({breakdown(output)}). lna_core holds no spiral, so nothing was taken out."},
            {"value_f": 0.0,
             "run": "No run. The route from lna_core's OUTP to LL, RL and the mixer is drawn only in uwb_lna, which "
                    "is not drawn yet, so its capacitance is left out."},
        ],
    }


def write(parts, out):
    """Write the file with its header, each value to three significant figures."""
    rounded = {name: [{"value_f": float(f"{part['value_f']:.3g}"), "run": part["run"]} for part in parts[name]]
               for name in FIGURES}
    header = ["# Wiring capacitance estimates of one half of uwb_lna, in F, without the spirals' own capacitance",
              f"# Generated by {GENERATOR}, the only way to change it"]
    for name in FIGURES:
        total = sum(part["value_f"] for part in rounded[name])
        header.append(f"# {name} in all: {femto(total)}")
    text = "\n".join(header) + "\n" + yaml.safe_dump({"estimates": rounded}, sort_keys=False, width=100)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)
    say(f"wrote {shown(out)}")


def refresh(out=PATH, core_gds=CORE_GDS, input_gds=INPUT_GDS, input_netlist=INPUT_NETLIST, run_dir=RUN_DIR,
            kpex=None, record=RECORD):
    """Measure the estimates on the current tree's layout and extraction and write the file."""
    out, core_gds, input_gds, input_netlist, run_dir, record = map(Path, (out, core_gds, input_gds, input_netlist,
                                                                          run_dir, record))
    check_inputs(record, core_gds, input_gds, input_netlist)
    state = tree_state()
    say(f"refreshing {shown(out)} from the tree at {state}")

    # Read lna_input's extraction
    input_read = read_capacitors(input_netlist)
    if input_read.name != "lna_input":
        raise InputError(input_netlist, f"holds subcircuit {input_read.name}, not lna_input")
    rfin = net_total(input_read, "RFIN")
    gate_input = net_total(input_read, "G")
    for total in (rfin, gate_input):
        say(f"lna_input {total.net}: {femto(total.total_f)} ({breakdown(total)}), "
            f"{femto(sum(total.left_out.values()))} on spiral nodes left out")

    # Extract lna_core
    core_dir = run_dir / "lna_core"
    core = extract_core(core_gds, core_dir, kpex)
    gate_core = net_total(core, "GP")
    output = net_total(core, "OUTP")
    for total in (gate_core, output):
        say(f"lna_core {total.net}: {femto(total.total_f)} ({breakdown(total)})")

    # Name the runs
    input_run = (f"klayout-pex {input_read.version} 2.5D (mode CC) of the cut copy of lna_input, the netlist "
                 f"{shown(input_netlist)} of make extract from {shown(input_gds)}, {state}")
    core_run = (f"klayout-pex {core.version} 2.5D (mode CC, one thread) of a flat copy of lna_core from "
                f"{shown(core_gds)}, run in {shown(core_dir)}, {state}")
    parts = figures(rfin, gate_input, gate_core, output, input_run, core_run)
    write(parts, out)
    return load(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize.estimates",
                                     description="Print or refresh the committed wiring capacitance estimates.")
    parser.add_argument("--refresh", action="store_true",
                        help="measure the estimates on the current tree's layout and extraction and write the file")
    parser.add_argument("--file", default=str(PATH), help="the estimates file, default design/uwb_lna/estimates.yaml")
    parser.add_argument("--core-gds", default=str(CORE_GDS))
    parser.add_argument("--input-gds", default=str(INPUT_GDS))
    parser.add_argument("--input-netlist", default=str(INPUT_NETLIST),
                        help="klayout-pex's netlist of make extract's run on lna_input")
    parser.add_argument("--record", default=str(RECORD), help="the committed sizing record that the layouts were drawn from")
    parser.add_argument("--run-dir", default=str(RUN_DIR))
    parser.add_argument("--kpex", help="the kpex executable, default the one beside this Python")
    args = parser.parse_args(argv)
    try:
        if args.refresh:
            estimates = refresh(args.file, args.core_gds, args.input_gds, args.input_netlist, args.run_dir, args.kpex,
                                args.record)
        else:
            estimates = load(args.file)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 2
    for name in FIGURES:
        say(f"{name} = {estimates.values[name]:.3g} F")
        for line in estimates.runs[name].splitlines():
            say(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
