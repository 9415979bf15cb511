"""Schematic views."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from . import kit
from . import record as sizing
from .errors import InputError
from .layout.lna_input import PORTS as INPUT_PORTS, mim_sides, read_network
from .spec import ROOT

TEMPLATES = Path(__file__).resolve().parent / "templates"
BUILT = ROOT / "build" / "views"

PORTS = ["GP", "GN", "SP", "SN", "OUTP", "OUTN", "VCAS", "VSS"]


def size(entry):
    """Instance parameters of one device, total width over its fingers."""
    return {"w": f"{entry['w_um']:g}u", "l": f"{entry['l_um']:g}u", "ng": str(entry["fingers"]), "model": entry["model"]}


def render_lna_core(record):
    devices = record["devices"]
    environment = Environment(loader=FileSystemLoader(TEMPLATES), undefined=StrictUndefined, keep_trailing_newline=True)
    dummies = [{"name": f"MD{index + 1}", "x": 640 + 160 * index, **size(devices["dummy"])} for index in range(devices["dummy"]["count"])]
    return environment.get_template("lna_core.sch.j2").render(
        m1=size(devices["M1"]), m2=size(devices["M2"]), dummies=dummies,
        ports=[{"name": name, "y": -400 + 40 * index} for index, name in enumerate(PORTS)])


def spiral(entry):
    """Instance parameters of one inductor2, in the PCell's terms."""
    return {"w": f"{entry['w_um']:.10g}u", "s": f"{entry['s_um']:.10g}u", "d": f"{entry['d_um']:.10g}u", "nr_r": str(entry["turns"])}


def render_lna_input(record, path=sizing.RECORD):
    values, geometry = read_network(record, path)
    sides = mim_sides(values, path)
    environment = Environment(loader=FileSystemLoader(TEMPLATES), undefined=StrictUndefined, keep_trailing_newline=True)
    capacitors = {name: {"w": f"{side:.10g}u", "l": f"{side:.10g}u"} for name, side in sides.items()}
    return environment.get_template("lna_input.sch.j2").render(
        lp=spiral(geometry["lp"]), lg=spiral(geometry["lg"]), cp=capacitors["cp"], cc=capacitors["cc"],
        ports=[{"name": name, "y": -400 + 40 * index} for index, name in enumerate(INPUT_PORTS)])


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
    return path


def netlist(schematic, out):
    """Netlist one schematic with xschem as a subcircuit, into out."""
    schematic, out = Path(schematic).resolve(), Path(out).resolve()
    rcfile = kit.kit_root() / "libs.tech" / "xschem" / "xschemrc"

    # Make HOME/.xschem, since xschem exits with no netlist without it
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set top_is_subckt 1; set undo_type memory",
                   "-o", folder, "-N", out.name, str(schematic)]
        result = subprocess.run(command, capture_output=True, text=True, env=kit.ngspice_env())
        produced = Path(folder) / out.name
        if result.returncode != 0 or not produced.is_file():
            raise InputError(schematic, f"xschem gave no netlist (exit {result.returncode}); {result.stderr.strip()[-300:]}")
        text = produced.read_text()
    if f".subckt {schematic.stem} " not in text or ".ends" not in text:
        raise InputError(out, "xschem's netlist holds no complete subcircuit")

    # Drop the absolute path, so the netlist is the same in every clone
    lines = [line for line in text.splitlines() if not line.startswith("** sch_path:")]
    header = f"* {schematic.stem}, netlisted by xschem from {schematic.name} by python -m yucsize.views"
    return write_atomic(out, "\n".join([header, *lines]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize.views", description="Write the schematics and their netlists.")
    parser.add_argument("--record", default=str(sizing.RECORD))
    parser.add_argument("--out", default=str(BUILT), help="folder for the schematics and their netlists")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        print(f"reading {args.record}", flush=True)
        record = sizing.load(args.record)
        schematic = write_atomic(out / "lna_core.sch", render_lna_core(record))
        print(f"wrote {schematic}", flush=True)
        spice = netlist(schematic, out / "lna_core.spice")
        print(f"netlisted {spice}", flush=True)
        schematic = write_atomic(out / "lna_input.sch", render_lna_input(record, args.record))
        print(f"wrote {schematic}", flush=True)
        spice = netlist(schematic, out / "lna_input.spice")
        print(f"netlisted {spice}", flush=True)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
