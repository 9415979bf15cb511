"""Schematic views."""

import argparse
import dataclasses
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from . import block, inductor, kit, measure, rppd, spec, stability, twotone
from . import mim as cmim
from . import record as sizing
from . import replica as bias
from .errors import InputError
from .layout.lna_input import PORTS as INPUT_PORTS, mim_sides, read_network
from .spec import ROOT

TEMPLATES = Path(__file__).resolve().parent / "templates"
BUILT = ROOT / "build" / "views"

PORTS = ["GP", "GN", "SP", "SN", "OUTP", "OUTN", "VCAS", "VSS"]
BLOCK_PORTS = ["VDD", "VSS", "RFINP", "RFINN", "OUTP", "OUTN", "EN", "IREF", "D0", "D1", "D2", "D3", "D4"]

# Pin places of each symbol, in the order of its netlist line
PINS = {
    "inductor": [(0, -30), (0, 30), (30, 30)],
    "cap_cmim": [(0, -30), (0, 30)],
    "rppd": [(0, -30), (0, 30)],
    "nmos": [(20, -30), (-20, 0), (20, 30), (20, 0)],
    "vsource": [(0, -30), (0, 30)],
    "bsource": [(0, -30), (0, 30)],
    "vcvs": [(0, -30), (0, 30), (-40, -20), (-40, 20)],
}
SYMBOLS = {"inductor": "sg13g2_pr/inductor.sym", "cap_cmim": "sg13g2_pr/cap_cmim.sym", "rppd": "sg13g2_pr/rppd.sym",
           "nmos": "sg13g2_pr/sg13_lv_nmos.sym", "vsource": "devices/vsource.sym", "bsource": "devices/bsource.sym",
           "vcvs": "devices/vcvs.sym"}
CELL_PIN_PITCH = 20
SYMBOLS_FOLDER = "symbols"
PULLDOWN_OHM = 1000.0

# Benches
BENCHES = ("op", "sp", "ac", "noise", "iip3", "startup")
FREQUENCY_POINTS = 39
COUPLING = "1n"
SP_PORTS = [("RFINP", False), ("RFINN", False), ("OUTP", True), ("OUTN", True)]
SENSED = ["rfinp", "rfinn", "outp", "outn", "en", "d0", "d1", "d2", "d3", "d4"]

# Mid-scale code, a stand-in until bias_dac5 is sized
NOMINAL_CODE = 16
CODE_BITS = 5


def size(entry):
    """Instance parameters of one device, total width over its fingers."""
    return {"w": f"{entry['w_um']:g}u", "l": f"{entry['l_um']:g}u", "ng": str(entry["fingers"]), "model": entry["model"]}


def render_lna_core(record):
    devices = record["devices"]
    dummies = [{"name": f"MD{index + 1}", "x": 640 + 160 * index, **size(devices["dummy"])} for index in range(devices["dummy"]["count"])]
    return environment().get_template("lna_core.sch.j2").render(
        m1=size(devices["M1"]), m2=size(devices["M2"]), dummies=dummies,
        ports=[{"name": name, "y": -400 + 40 * index} for index, name in enumerate(PORTS)])


def spiral(entry):
    """Instance parameters of one inductor2, in the PCell's terms."""
    return {"w": f"{entry['w_um']:.10g}u", "s": f"{entry['s_um']:.10g}u", "d": f"{entry['d_um']:.10g}u", "nr_r": str(entry["turns"])}


def render_lna_input(record, path=sizing.RECORD):
    values, geometry = read_network(record, path)
    sides = mim_sides(values, path)
    capacitors = {name: {"w": f"{side:.10g}u", "l": f"{side:.10g}u"} for name, side in sides.items()}
    return environment().get_template("lna_input.sch.j2").render(
        lp=spiral(geometry["lp"]), lg=spiral(geometry["lg"]), cp=capacitors["cp"], cc=capacitors["cc"],
        ports=[{"name": name, "y": -400 + 40 * index} for index, name in enumerate(INPUT_PORTS)])


def environment():
    return Environment(loader=FileSystemLoader(TEMPLATES), undefined=StrictUndefined, keep_trailing_newline=True)


def render_symbol(name, ports):
    """A box symbol of one of the project's cells, netlisted as an instance of its subcircuit."""
    pins = [{"name": port, "y": CELL_PIN_PITCH * index} for index, port in enumerate(ports)]
    return environment().get_template("cell.sym.j2").render(name=name, pins=pins,
                                                            bottom=CELL_PIN_PITCH * len(ports))


def resistor(name, r_ohm, width_um, path):
    try:
        length = rppd.length_um(r_ohm, width_um, name)
    except ValueError as error:
        raise InputError(path, str(error)) from None
    return f"name={name} w={width_um:g}e-6 l={length:.10g}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1"


def capacitor(name, c_f, path):
    try:
        side = cmim.side_um(c_f, name)
    except ValueError as error:
        raise InputError(path, str(error)) from None
    return f"name={name} model=cap_cmim w={side:.10g}u l={side:.10g}u m=1 spiceprefix=X"


def inductor2(name, entry):
    item = spiral(entry)
    return (f"name={name} w={item['w']} s={item['s']} d={item['d']} nr_r={item['nr_r']} m=1 device=inductor2 "
            'spiceprefix=X\nformat="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r"')


def transistor(name, entry):
    item = size(entry)
    return f"name={name} l={item['l']} w={item['w']} ng={item['ng']} m=1 model={item['model']} spiceprefix=X"


def render_uwb_lna(record, path=sizing.RECORD):
    """The whole block: both halves, the replica loop, Cbyp and the stand-ins for bias_dac5."""
    values = block.network(record, path)
    spirals = {name: dataclasses.asdict(inductor.from_record(record, name, str(path))) for name in ("ls", "ll")}
    loop = bias.Circuit.from_record(record, path)
    if not isinstance(loop, bias.Circuit):
        raise InputError(path, "holds a diode replica, and the block is drawn only with the replica loop")
    reference_a = float(spec.load_spec()["bias"]["iref_a"])
    devices = record["devices"]
    instances = []

    def place(kind, x, y, attributes, nets):
        if kind in SYMBOLS:
            symbol, pins = SYMBOLS[kind], PINS[kind]
        else:
            symbol, pins = f"{kind}.sym", [(-80, CELL_PIN_PITCH * index) for index in range(len(nets))]
        if len(pins) != len(nets):
            raise ValueError(f"{kind} takes {len(pins)} nets, not {len(nets)}")
        instances.append({"symbol": symbol, "x": x, "y": y, "attributes": attributes,
                          "labels": [{"x": x + dx, "y": y + dy, "net": net, "flip": int(dx > 0)}
                                     for (dx, dy), net in zip(pins, nets)]})

    # Halves, P on the top row and N below
    for row, (side, rfin) in enumerate((("P", "RFINP"), ("N", "RFINN"))):
        y = -300 + 300 * row
        gate, source, out = f"G{side}", f"S{side}", f"OUT{side}"
        place("lna_input", 0, y, f"name=XIN{side}", [rfin, gate, "VSS"])
        place("rppd", 200, y, resistor(f"RG{side}", values["rg_ohm"], rppd.WIDTHS_UM["rg"], path), [gate, "VB"])
        place("cap_cmim", 400, y, capacitor(f"CEX{side}", values["cex_f"], path), [gate, source])
        place("inductor", 600, y, inductor2(f"LS{side}", spirals["ls"]), [source, "VSS", "VSS"])
        place("inductor", 800, y, inductor2(f"LL{side}", spirals["ll"]), [out, "VDD", "VSS"])
        place("rppd", 1000, y, resistor(f"RL{side}", values["rl_ohm"], rppd.WIDTHS_UM["rl"], path), [out, "VDD"])

    # Core pair
    place("lna_core", 0, 300, "name=XCORE", PORTS[:6] + ["VCAS", "VSS"])

    # Replica loop and Cbyp on VB
    place("nmos", 400, 300, transistor("MB", devices["Mb"]), ["XB", "VB", "VSS", "VSS"])
    place("nmos", 400, 150, transistor("MBC", devices["Mbc"]), ["Y", "VCAS", "XB", "VSS"])
    place("rppd", 600, 300, resistor("RLVL", loop.rlvl_ohm, rppd.WIDTHS_UM["rlvl"], path), ["Y", "VB"])
    place("nmos", 800, 300, transistor("MBK", devices["Mbk"]), ["Y", "Y", "VB", "VSS"])
    place("cap_cmim", 1000, 300, capacitor("CBYP", values["cbyp_f"], path), ["VB", "VSS"])

    # Stand-ins for bias_dac5: its output into y and its sink out of VB follow IREF while EN is high, VB is
    # pulled to VSS through PULLDOWN_OHM while EN is low, and VCAS follows EN
    enabled = "V(EN,VSS) > V(VDD,VSS)/2"
    source_gain, sink_gain = loop.source_a / reference_a, loop.sink_a / reference_a
    place("vsource", 200, 500, "name=VIREF value=0", ["IREF", "VSS"])
    place("bsource", 400, 500, f'name=BSOURCE VAR=I FUNC="{enabled} ? {source_gain:.6g}*i(VIREF) : 0" m=1',
          ["VDD", "Y"])
    place("bsource", 600, 500, f'name=BSINK VAR=I FUNC="{enabled} ? {sink_gain:.6g}*i(VIREF) : '
                               f'V(VB,VSS)/{PULLDOWN_OHM:g}" m=1', ["VB", "VSS"])
    place("vcvs", 800, 500, "name=EVCAS value=1", ["VCAS", "VSS", "EN", "VSS"])

    index = 0
    for item in instances:
        for label in item["labels"]:
            index += 1
            label["index"] = index
    return environment().get_template("uwb_lna.sch.j2").render(
        instances=instances, ports=[{"name": name, "y": -600 + 40 * index} for index, name in enumerate(BLOCK_PORTS)])


def watts(power_dbm):
    return f"{1e-3 * 10 ** (power_dbm / 10):.12g}"


def render_bench(name):
    """One bench deck of uwb_lna, which reads its band, source, load and tone from the corner's parameters."""
    bits = [{"index": index, "high": bool(NOMINAL_CODE >> index & 1)} for index in range(CODE_BITS)]
    nets = {"rfinp": "rfinp", "rfinn": "rfinn", "outp": "outp", "outn": "outn", "en": "en", "iref": "iref",
            "d": [f"d{index}" for index in range(CODE_BITS)]}
    wide = {"start": f"{stability.START_HZ:g}", "stop": f"{stability.STOP_HZ:g}",
            "points": stability.POINTS_PER_DECADE}
    transient = {"spacing": f"{twotone.SPACING_HZ:g}", "powers": [watts(level) for level in twotone.LEVELS_DBM],
                 "step": f"{twotone.STEP_S:g}", "start": f"{twotone.SETTLE_S - twotone.STEP_S:g}",
                 "stop": f"{twotone.SETTLE_S + twotone.WINDOW_S:g}"}
    startup = {"power": watts(measure.STARTUP_LEVEL_DBM), "en_start": f"{measure.EN_START_S:g}",
               "en_end": f"{measure.EN_START_S + measure.EN_RISE_S:g}", "settled_stop": f"{measure.SETTLED_STOP_S:g}",
               "startup_stop": f"{measure.STARTUP_STOP_S:g}", "step": f"{measure.STARTUP_STEP_S:g}"}
    return environment().get_template(f"{name}.sp.j2").render(
        nets=nets, bits=bits, code=NOMINAL_CODE, sensed=SENSED, points=FREQUENCY_POINTS, coupling=COUPLING,
        ports=[{"name": port, "coupled": coupled} for port, coupled in SP_PORTS], wide=wide,
        **(transient if name == "iip3" else startup if name == "startup" else {}))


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
        # Find the project's cell symbols in their own folder, because xschem reads a symbol beside a
        # schematic of the same name when it netlists that schematic, and adds a line for it
        setup = f"set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :{schematic.parent / SYMBOLS_FOLDER}"
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", setup,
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
        for name, ports in (("lna_input", INPUT_PORTS), ("lna_core", PORTS)):
            symbol = write_atomic(out / SYMBOLS_FOLDER / f"{name}.sym", render_symbol(name, ports))
            print(f"wrote {symbol}", flush=True)
        schematic = write_atomic(out / "uwb_lna.sch", render_uwb_lna(record, args.record))
        print(f"wrote {schematic}", flush=True)
        spice = netlist(schematic, out / "uwb_lna.spice")
        print(f"netlisted {spice}", flush=True)
        for name in BENCHES:
            deck = write_atomic(out / f"{name}.sp", render_bench(name))
            print(f"wrote {deck}", flush=True)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
