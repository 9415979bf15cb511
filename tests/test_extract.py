"""Spiral extraction tests."""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from yucsize import extract, inductor, kit, ngspice
from yucsize import record as sizing
from yucsize.errors import InputError
from yucsize.spec import ROOT

MODEL = ROOT / "models" / "inductor2.spice"
LONE = inductor.Geometry(8.0, 2.1, 100.0, 2)
LEAD_NM = 10000
TAP_GAP_NM = 20000

TERMINAL_TOLERANCE = 0.15
Q_TOLERANCE = 0.10
COX_FACTOR = 1.5
IMPEDANCE_FACTOR = 2.0
Q_HZ = (3.1e9, 4.0e9, 5.0e9)
CAPACITANCE_HZ = 10e6
GATE_F = 500e-15
ORIENTATION_TOLERANCE = 0.01

BENCH = """\
* {title}, written by tests/test_extract.py
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {model}
{include}
.param topmetal_rsh_factor=1
.temp 27
{instance}
V1 a 0 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
ac lin {points} {start} {stop}
let z = -1/i(v1)
let zr = real(z)
let zi = imag(z)
wrdata {output} zr zi
.endc
.end
"""


def say(text):
    print(text, flush=True)


# Comparisons

def relative_miss(found, expected):
    """How far found lies from expected, as a fraction of expected."""
    if not (math.isfinite(found) and math.isfinite(expected)) or expected == 0:
        raise ValueError(f"cannot compare {found!r} with {expected!r}")
    return abs(found / expected - 1)


def factor_apart(first, second):
    """The greater of the two ratios of two positive numbers."""
    if not (math.isfinite(first) and math.isfinite(second)) or first <= 0 or second <= 0:
        raise ValueError(f"cannot compare {first!r} with {second!r}")
    return max(first / second, second / first)


def impedance_problems(schematic, extracted, factor=IMPEDANCE_FACTOR):
    """What separates two impedances: |Z| a factor apart or more, or a phase of the other sign."""
    problems = []
    if factor_apart(abs(schematic), abs(extracted)) >= factor:
        problems.append(f"|Z| {abs(schematic):.4g} against {abs(extracted):.4g} ohm, a factor of {factor:g} or more")
    if np.sign(schematic.imag) != np.sign(extracted.imag):
        problems.append(f"phase {math.degrees(np.angle(schematic)):+.1f} against {math.degrees(np.angle(extracted)):+.1f} deg")
    return problems


def test_relative_miss_just_past_its_limit():
    for found, passes in ((1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)):
        say(f"{found} against 1: miss {relative_miss(found, 1.0):.4f}")
        assert (relative_miss(found, 1.0) <= TERMINAL_TOLERANCE) is passes
    with pytest.raises(ValueError):
        relative_miss(1.0, 0.0)
    with pytest.raises(ValueError):
        relative_miss(math.nan, 1.0)


def test_factor_apart_in_both_orders():
    for first, second in ((1.0, 1.4999), (1.4999, 1.0)):
        assert factor_apart(first, second) < COX_FACTOR
    for first, second in ((1.0, 1.5001), (1.5001, 1.0)):
        say(f"{first} and {second}: a factor {factor_apart(first, second):.4f} apart")
        assert factor_apart(first, second) > COX_FACTOR
    with pytest.raises(ValueError):
        factor_apart(-1.0, 1.0)


def test_impedance_problems_just_past_each_limit():
    base = complex(30, 40)
    assert impedance_problems(base, base * 1.999) == []
    assert impedance_problems(base * 1.999, base) == []
    assert len(impedance_problems(base, base * 2.001)) == 1
    assert len(impedance_problems(base * 2.001, base)) == 1
    flipped = impedance_problems(base, complex(30, -40))
    say(f"flipped phase: {flipped}")
    assert len(flipped) == 1 and "phase" in flipped[0]
    with pytest.raises(ValueError):
        impedance_problems(base, complex(0, 0))


# Test cells

def pin_boxes(layout, cell):
    """The PCell's pins, keyed LA and LB."""
    boxes = [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*extract.IND_PIN))).each()]
    names = extract.texts(layout, cell, extract.IND_TEXT)
    return {next(text for text, point in names if box.contains(point)): box for box in boxes}


def draw_lone(path, geometry=LONE, trans=db.Trans(), label=True, spiral=True):
    """A cell with one inductor2, its leads routed out and labelled A and B, and a substrate tie labelled VSS."""
    kit.load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lone")
    marker = db.Box(0, 0, 0, 0)
    if spiral:
        parameters = {"w": f"{geometry.w_um:g}u", "s": f"{geometry.s_um:g}u", "d": f"{geometry.d_um:g}u",
                      "nr_r": geometry.turns}
        cell = layout.create_cell("inductor2", "SG13_dev", parameters)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        top.flatten(True)
        marker = db.Region(top.begin_shapes_rec(layout.layer(*extract.IND_DRAWING))).bbox()

        # Route each lead out of the marker
        metal = extract.TOPMETAL2 if geometry.turns == 1 else extract.TOPMETAL1
        pins = pin_boxes(layout, top)
        outward = extract.unit((pins["LA"].center() + (pins["LB"].center() - pins["LA"].center()) / 2) - marker.center())
        for name, box in pins.items():
            top.shapes(layout.layer(metal, 0)).insert(box + box.moved(outward * LEAD_NM))
            end = box.center() + outward * LEAD_NM
            top.shapes(layout.layer(metal, 25)).insert(db.Text({"LA": "A", "LB": "B"}[name], db.Trans(end)))

        # Take the geometry label away
        if not label:
            shapes = top.shapes(layout.layer(*extract.TEXT))
            for shape in list(shapes.each()):
                if shape.is_text() and "width=" in shape.text_string:
                    shapes.erase(shape)

    # Tie the substrate
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": "2u", "l": "2u"})
    x, y = marker.left - TAP_GAP_NM, marker.bottom - TAP_GAP_NM
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(x, y)))
    top.shapes(layout.layer(8, 25)).insert(db.Text("VSS", db.Trans(x + 1000, y + 1000)))
    top.flatten(True)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def run_extract(gds, folder, ports="A B VSS", cell="lone", kpex=None):
    out = Path(folder) / f"{cell}.spice"
    say(f"extracting {gds.name} into {out}")
    return extract.extract(gds, cell, ports.split(), out, run_dir=Path(folder) / "run", kpex=kpex)


def simulate(folder, title, include, instance, start, stop, points):
    """Impedance into node a, from ngspice AC."""
    deck = BENCH.format(title=title, model=MODEL, include=include, instance=instance, points=points, start=start,
                        stop=stop, output="z.txt")
    data, _ = ngspice.run(folder, "bench.sp", deck, "z.txt", ["frequency", "zr", "zi"], rows=points)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def at(frequencies, values, frequency):
    index = int(np.argmin(np.abs(frequencies - frequency)))
    assert abs(frequencies[index] / frequency - 1) < 1e-9, f"{frequency:g} Hz is not on the simulated grid"
    return values[index]


def instance_text(geometry):
    return " ".join(f"{key}={value}" for key, value in geometry.instance().items())


# The lone spiral (DR16)

@pytest.fixture(scope="module")
def lone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lone")
    return run_extract(draw_lone(folder / "lone.gds"), folder), folder


def test_lone_spiral_terminal_capacitance(lone):
    result, folder = lone
    include = f".include {result.path}"
    netlists = {"extracted": (include, "X1 a a 0 lone"),
                "model": ("", f"X1 a a 0 inductor2 {instance_text(LONE)}")}
    found = {}
    for name, (text, instance) in netlists.items():
        frequencies, impedance = simulate(folder / f"c_{name}", f"terminal capacitance, {name}", text, instance,
                                          CAPACITANCE_HZ, CAPACITANCE_HZ, 1)
        found[name] = (1 / impedance[0]).imag / (2 * math.pi * frequencies[0])
    miss = relative_miss(found["extracted"], found["model"])
    say(f"terminal capacitance at {CAPACITANCE_HZ / 1e6:g} MHz: extracted {found['extracted'] * 1e15:.2f} fF, "
        f"model {found['model'] * 1e15:.2f} fF (Cox {inductor.model(LONE).cox_f * 1e15:.2f} fF), {miss:.1%} apart")
    assert miss <= TERMINAL_TOLERANCE


def test_lone_spiral_q(lone):
    result, folder = lone
    netlists = {"extracted": (f".include {result.path}", "X1 a 0 0 lone"),
                "model": ("", f"X1 a 0 0 inductor2 {instance_text(LONE)}")}
    impedances = {}
    for name, (text, instance) in netlists.items():
        impedances[name] = simulate(folder / f"q_{name}", f"Q with B grounded, {name}", text, instance, Q_HZ[0], Q_HZ[-1], 20)
    misses = []
    for frequency in Q_HZ:
        q = {name: at(*values, frequency) for name, values in impedances.items()}
        q = {name: value.imag / value.real for name, value in q.items()}
        miss = relative_miss(q["extracted"], q["model"])
        say(f"{frequency / 1e9:g} GHz: Q extracted {q['extracted']:.3f}, model {q['model']:.3f}, {miss:.1%} apart")
        misses.append(miss)
    assert max(misses) <= Q_TOLERANCE


def test_lone_spiral_netlist(lone):
    result, _ = lone
    text = result.path.read_text()
    say(text)
    lines = text.splitlines()
    assert lines[0].startswith("* lone extracted by yucsize.extract with klayout-pex 0.11.1 2.5D")
    assert ".subckt lone A B VSS" in lines
    assert f"Xspiral1 A B VSS inductor2 {instance_text(LONE)} oxide=0" in lines
    model = inductor.model(LONE)
    elements = {line.split()[0]: line.split() for line in lines if line and line[0] in "RC"}
    assert elements["Rspiral1_sub"][1:3] == ["spiral1_sub", "VSS"]
    assert abs(float(elements["Rspiral1_sub"][3]) / model.rsub_ohm - 1) < 1e-5
    assert elements["Cspiral1_sub"][1:3] == ["spiral1_sub", "VSS"]
    assert elements["Cspiral1_la"][1:3] == ["A", "spiral1_sub"] and elements["Cspiral1_lb"][1:3] == ["B", "spiral1_sub"]
    assert not any("_body" in line or "_lead" in line for line in lines)


# Cuts in every orientation

ORIENTATIONS = {"r0": db.Trans(0, False, 0, 0), "r90": db.Trans(1, False, 0, 0), "r180": db.Trans(2, False, 0, 0),
                "r270": db.Trans(3, False, 0, 0), "m0": db.Trans(0, True, 0, 0), "m90": db.Trans(1, True, 0, 0)}


@pytest.mark.parametrize("turns", [1, 2, 3, 4])
@pytest.mark.parametrize("orientation", list(ORIENTATIONS))
def test_cuts_lie_at_the_pins(turns, orientation, tmp_path):
    geometry = inductor.Geometry(8.0, 2.1, 130.0, turns)
    trans = ORIENTATIONS[orientation]
    layout, cell = extract.read_layout(draw_lone(tmp_path / "lone.gds", geometry, trans), "lone")
    spirals = extract.find_spirals(layout, cell, "lone.gds")
    assert len(spirals) == 1 and spirals[0].geometry == geometry
    spiral = spirals[0]
    extract.plan_cuts(spiral, "lone.gds")
    expected = sum((db.Region(spiral.marker) & db.Region(pin) for pin in spiral.pins.values()), db.Region())
    say(f"{turns} turns, {orientation}: cuts {spiral.cuts[extract.TOPMETAL2].count()} pieces of "
        f"{spiral.cuts[extract.TOPMETAL2].area() / 1e6:g} um2")
    for layer in extract.CUT_LAYERS:
        assert (spiral.cuts[layer] ^ expected).is_empty()
    assert expected.count() == 2


@pytest.mark.parametrize("orientation", ["r90", "m0"])
def test_turned_spiral_extracts_like_the_upright_one(orientation, tmp_path):
    geometry = inductor.Geometry(8.0, 2.1, 130.0, 3)
    results = {}
    for name in ("r0", orientation):
        gds = draw_lone(tmp_path / name / "lone.gds", geometry, ORIENTATIONS[name])
        results[name] = run_extract(gds, tmp_path / name)
    for pin in ("body",):
        upright, turned = (results[name].bodies["spiral1"]["substrate"] for name in ("r0", orientation))
        miss = relative_miss(turned, upright)
        say(f"{pin} half to the substrate: r0 {upright * 1e15:.2f} fF, {orientation} {turned * 1e15:.2f} fF, {miss:.2%} apart")
        assert miss <= ORIENTATION_TOLERANCE


# lna_input

@pytest.fixture(scope="module")
def lna_input(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lna_input")
    gds = folder / "lna_input.gds"
    say(f"drawing lna_input from {sizing.RECORD} into {gds}")
    done = subprocess.run([sys.executable, "-m", "yucsize.layout.lna_input", "--record", str(sizing.RECORD),
                           "--out", str(gds)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return run_extract(gds, folder, ports="RFIN G VSS", cell="lna_input"), folder


def test_lna_input_capacitance_against_the_model(lna_input):
    result, _ = lna_input
    record = sizing.load(sizing.RECORD)
    spirals = {spiral.name: spiral for spiral in result.spirals}
    assert len(spirals) == 2
    extracted_sum = model_sum = 0.0
    for name, spiral in spirals.items():
        extracted = result.bodies[name]["substrate"]
        model = inductor.model(spiral.geometry).cox_f
        extracted_sum += extracted
        model_sum += model
        matches = [key for key in ("lp", "lg") if inductor.from_record(record, key) == spiral.geometry]
        say(f"{name} ({', '.join(matches) or 'no record entry'}, LA on {result.terminals[name, 'LA']}, LB on "
            f"{result.terminals[name, 'LB']}): {extracted * 1e15:.2f} fF to the substrate against Cox "
            f"{model * 1e15:.2f} fF, a factor {factor_apart(extracted, model):.3f} apart")
        assert factor_apart(extracted, model) < COX_FACTOR
    say(f"both spirals: {extracted_sum * 1e15:.2f} fF against {model_sum * 1e15:.2f} fF; "
        f"{result.total_f * 1e15:.2f} fF in the whole netlist")


def test_lna_input_impedance_against_the_schematic(lna_input, tmp_path):
    result, folder = lna_input
    say(f"netlisting lna_input from {sizing.RECORD}")
    done = subprocess.run([sys.executable, "-m", "yucsize.views", "--record", str(sizing.RECORD), "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    schematic = tmp_path / "lna_input.spice"
    instance = f"X1 a g 0 lna_input\nCg g 0 {GATE_F}"
    impedances = {}
    for name, path in (("schematic", schematic), ("extracted", result.path)):
        impedances[name] = simulate(folder / f"z_{name}", f"impedance into RFIN, {name}", f".include {path}", instance,
                                    Q_HZ[0], Q_HZ[-1], 20)
    problems = []
    for frequency in Q_HZ:
        values = {name: at(*data, frequency) for name, data in impedances.items()}
        say(f"{frequency / 1e9:g} GHz: " + ", ".join(f"{name} {abs(z):.2f} ohm at {math.degrees(np.angle(z)):+.1f} deg"
                                                     for name, z in values.items()))
        problems += [f"{frequency / 1e9:g} GHz: {problem}"
                     for problem in impedance_problems(values["schematic"], values["extracted"])]
    assert not problems, problems


# Refusals

def expect_refusal(argv, named, capsys):
    code = extract.main([str(item) for item in argv])
    err = capsys.readouterr().err
    say(f"exit {code}: {err.strip()}")
    assert code != 0
    assert str(named) in err
    return err


def test_missing_gds_is_refused(tmp_path, capsys):
    gds = tmp_path / "absent.gds"
    expect_refusal(["--gds", gds, "--cell", "lone", "--ports", "A B VSS", "--out", tmp_path / "out.spice"], gds, capsys)
    assert not (tmp_path / "out.spice").exists()


def test_garbled_gds_is_refused(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    expect_refusal(["--gds", gds, "--cell", "lone", "--ports", "A B VSS", "--out", tmp_path / "out.spice"], gds, capsys)


def test_missing_cell_is_refused(tmp_path, capsys):
    gds = draw_lone(tmp_path / "lone.gds")
    err = expect_refusal(["--gds", gds, "--cell", "nocell", "--ports", "A B VSS", "--out", tmp_path / "out.spice"], gds,
                         capsys)
    assert "no cell nocell" in err


def test_cell_without_spirals_is_refused(tmp_path, capsys):
    gds = draw_lone(tmp_path / "tap.gds", spiral=False)
    err = expect_refusal(["--gds", gds, "--cell", "lone", "--ports", "VSS", "--out", tmp_path / "out.spice"], gds, capsys)
    assert "holds no inductor2" in err


def test_spiral_without_label_is_refused(tmp_path, capsys):
    gds = draw_lone(tmp_path / "bare.gds", label=False)
    err = expect_refusal(["--gds", gds, "--cell", "lone", "--ports", "A B VSS", "--out", tmp_path / "out.spice"], gds, capsys)
    assert "no geometry label" in err


@pytest.mark.parametrize("text", ["  width=8.0\n  space=2.1\n  diameter=abc\n  turns=2", "  width=8.0\n  turns=2",
                                  "  width=8.0\n  space=2.1\n  diameter=100.00\n  turns=2.5"])
def test_garbled_label_is_refused(text):
    with pytest.raises(InputError, match="garbled inductor2 label"):
        extract.parse_geometry(text, "lone.gds")


def test_unknown_port_is_refused(lone, tmp_path, capsys):
    result, folder = lone
    gds = folder / "lone.gds"
    err = expect_refusal(["--gds", gds, "--cell", "lone", "--ports", "A B RFIN VSS", "--out", tmp_path / "out.spice",
                          "--run-dir", tmp_path / "run"], tmp_path / "run" / "kpex_netlist.spice", capsys)
    assert "holds no net RFIN" in err
    assert not (tmp_path / "out.spice").exists()


FAKE_NETLIST = """\
.SUBCKT lone A|spiral1_LA_lead B|spiral1_LB_lead sub! VSS
X$1 VSS sub! ptap1
Cext_1 A|spiral1_LA_lead spiral1_body 1.0f
Cext_2 spiral1_body VSS 4.0f
Cext_3 sub! spiral1_body 62.0f
Cext_5 B|spiral1_LB_lead sub! 2.0f
.ENDS lone
"""

FAKE_TABLE = """\
Device;Net1;Net2;Capacitance [fF];Resistance [\u03a9]
C1;A,spiral1_LA_lead;spiral1_body;1.000;
C2;spiral1_body;VSS;4.000;
C3;VSUBS;spiral1_body;62.000;
C5;B,spiral1_LB_lead;VSUBS;2.000;
"""

# Each case edits the fake's output; the file that the refusal must name comes first
JOINED = "A|spiral1_LA_lead|spiral1_body"
SHORTED = "A|spiral1_LA_lead|spiral1_LB_lead"
FAKE_CASES = {
    "fails": ("kpex.log", "exit 3"),
    "no result": ("kpex_result.json", "no result"),
    "no table listed": ("kpex_result.json", "no table listed"),
    "no netlist": ("kpex_netlist.spice", "no netlist"),
    "garbled netlist": ("kpex_netlist.spice", {"kpex_netlist.spice": [("Cext_5 B|", "this is no element B|")]}),
    "cut short": ("kpex_netlist.spice", {"kpex_netlist.spice": [(".ENDS lone", "")]}),
    "garbled table": ("table.csv", {"table.csv": [(";62.000;", ";sixty-two;")]}),
    "table disagrees": ("table.csv", {"table.csv": [(";62.000;", ";63.000;")]}),
    "extra capacitor": ("kpex_netlist.spice", {"kpex_netlist.spice": [(".ENDS", "Cext_6 A|spiral1_LA_lead VSS 1f\n.ENDS")]}),
    "body joined": ("kpex_netlist.spice", {"kpex_netlist.spice": [("Cext_1 A|spiral1_LA_lead spiral1_body 1.0f\n", ""),
                                                                  ("spiral1_body", JOINED)],
                                           "table.csv": [("C1;A,spiral1_LA_lead;spiral1_body;1.000;\n", ""),
                                                         ("spiral1_body", JOINED.replace("|", ","))]}),
    "lead missing": ("kpex_netlist.spice", {"kpex_netlist.spice": [("B|spiral1_LB_lead", "B")],
                                            "table.csv": [("B,spiral1_LB_lead", "B")]}),
    "two nets one name": ("kpex_netlist.spice", {"kpex_netlist.spice": [("B|spiral1_LB_lead", "VSS|spiral1_LB_lead")],
                                                 "table.csv": [("B,spiral1_LB_lead", "VSS,spiral1_LB_lead")]}),
    "spiral shorted": ("kpex_netlist.spice", {"kpex_netlist.spice": [("A|spiral1_LA_lead", SHORTED),
                                                                     ("B|spiral1_LB_lead", SHORTED)],
                                              "table.csv": [("A,spiral1_LA_lead", SHORTED.replace("|", ",")),
                                                            ("B,spiral1_LB_lead", SHORTED.replace("|", ","))]}),
}

FAKE_KPEX = """\
#!{python}
import json, sys
from pathlib import Path
arguments = sys.argv[1:]
netlist = Path(arguments[arguments.index("--out-netlist") + 1])
result = Path(arguments[arguments.index("--out-result") + 1])
table = netlist.parent / "table.csv"
mode, edit = {mode!r}, {edit!r}
if edit == "exit 3":
    print("kpex: simulated failure", file=sys.stderr)
    sys.exit(3)
files = [] if edit == "no table listed" else [{{"kind": "netlist_csv", "engine": "KPEX/2.5D", "path": str(table)}}]
if edit != "no result":
    result.write_text(json.dumps({{"exit_code": 0, "stage": "done", "errors": [], "warnings": [], "files": files,
                                  "kpex_version": "0.11.1"}}))
texts = {{"kpex_netlist.spice": {netlist!r}, "table.csv": {table!r}}}
if isinstance(edit, dict):
    for name, changes in edit.items():
        for old, new in changes:
            texts[name] = texts[name].replace(old, new)
if edit != "no netlist":
    netlist.write_text(texts["kpex_netlist.spice"])
table.write_text(texts["table.csv"])
"""


def fake_kpex(folder, mode):
    named, edit = FAKE_CASES.get(mode, ("", None))
    fake = folder / "kpex"
    fake.write_text(FAKE_KPEX.format(python=sys.executable, mode=mode, edit=edit, netlist=FAKE_NETLIST, table=FAKE_TABLE))
    fake.chmod(0o755)
    return fake


def test_fake_extraction_is_assembled(tmp_path):
    gds = draw_lone(tmp_path / "lone.gds")
    result = run_extract(gds, tmp_path, kpex=fake_kpex(tmp_path, "valid"))
    lines = result.path.read_text().splitlines()
    say("\n".join(lines))

    # Split the body's capacitance between the ends, and drop a share whose ends are one net
    assert "Cspiral1_la A spiral1_sub 31f" in lines and "Cspiral1_lb B spiral1_sub 31f" in lines
    wiring = {tuple(line.split()[1:3]): line.split()[3] for line in lines[lines.index("* wiring") + 1:-1]}
    assert wiring == {("A", "B"): "0.5f", ("A", "VSS"): "2f", ("B", "VSS"): "2f", ("B", "sub!"): "2f"}
    assert "X$1 VSS sub! ptap1" in lines
    body = result.bodies["spiral1"]
    assert (body["substrate"], body["nets"], body["own"]) == pytest.approx((62e-15, 4e-15, 1e-15))
    assert not any("spiral1_LA_lead" in line or "_body" in line for line in lines)


@pytest.mark.parametrize("mode", list(FAKE_CASES))
def test_kpex_failure_is_refused(mode, tmp_path, capsys):
    gds = draw_lone(tmp_path / "lone.gds")
    run = tmp_path / "run"
    err = expect_refusal(["--gds", gds, "--cell", "lone", "--ports", "A B VSS", "--out", tmp_path / "out.spice",
                          "--run-dir", run, "--kpex", fake_kpex(tmp_path, mode)], run / FAKE_CASES[mode][0], capsys)
    expected = {"body joined": "the body of spiral1 is joined", "lead missing": "no net for the LB lead of spiral1",
                "two nets one name": "would both be VSS", "spiral shorted": "spiral1 has both ends on A"}
    assert expected.get(mode, "") in err
    assert not (tmp_path / "out.spice").exists()


def test_missing_kpex_is_refused(tmp_path, capsys):
    gds = draw_lone(tmp_path / "lone.gds")
    kpex = tmp_path / "no_kpex"
    expect_refusal(["--gds", gds, "--cell", "lone", "--ports", "A B VSS", "--out", tmp_path / "out.spice",
                    "--run-dir", tmp_path / "run", "--kpex", kpex], kpex, capsys)


def relabel(gds, old, new):
    """Rewrite the geometry label of a drawn test cell."""
    layout = db.Layout()
    layout.read(str(gds))
    shapes = layout.top_cell().shapes(layout.layer(*extract.TEXT))
    for shape in list(shapes.each()):
        if shape.is_text() and old in shape.text_string:
            shapes.replace(shape, db.Text(shape.text_string.replace(old, new), shape.text_trans))
    layout.write(str(gds))
    return gds


@pytest.mark.parametrize("width, passes", [("8.04", True), ("7.96", True), ("8.06", False), ("7.94", False)])
def test_label_width_against_the_pins(width, passes, tmp_path):
    gds = relabel(draw_lone(tmp_path / "lone.gds"), "width=8.0", f"width={width}")
    layout, cell = extract.read_layout(gds, "lone")
    say(f"label width {width} um on pins 8 um wide")
    if passes:
        assert extract.find_spirals(layout, cell, gds)[0].geometry.w_um == float(width)
    else:
        with pytest.raises(InputError, match="pin LA is 8 um wide"):
            extract.find_spirals(layout, cell, gds)


@pytest.mark.parametrize("value, passes", [("1.0005f", True), ("0.9995f", True), ("1.0007f", False), ("0.9993f", False)])
def test_table_rounding_limit(value, passes):
    netlist = extract.Netlist("lone", ["A", "VSS"], [], {1: ("A", "VSS", ngspice.spice_number(value))})
    table = {1: ("A", "VSS", 1.0e-15)}
    if passes:
        rows, names = extract.pair(table, netlist, "table.csv", "netlist.spice")
        assert rows == [("A", "VSS", ngspice.spice_number(value))] and names == {"A": "A", "VSS": "VSS"}
    else:
        with pytest.raises(InputError, match="table.csv: row C1 gives 1 fF"):
            extract.pair(table, netlist, "table.csv", "netlist.spice")


def test_substrate_row_left_out_of_the_netlist():
    netlist = extract.Netlist("lone", ["A", "VSS"], [], {1: ("A", "VSS", 2e-15)})
    table = {1: ("A", "VSUBS", 2e-15), 2: ("VSS", "VSUBS", 5e-15)}
    rows, names = extract.pair(table, netlist, "table.csv", "netlist.spice")
    assert rows == [("A", "VSUBS", 2e-15)] and names["VSUBS"] == "VSS"
    with pytest.raises(InputError, match="row C2 .A, VSS. has no line Cext_2"):
        extract.pair({1: table[1], 2: ("A", "VSS", 1e-15)}, netlist, "table.csv", "netlist.spice")


def test_spice_numbers():
    for text, value in (("1.46899f", 1.46899e-15), ("2.5e-15", 2.5e-15), ("3meg", 3e6), ("0.1p", 1e-13)):
        assert ngspice.spice_number(text) == pytest.approx(value)
    for text in ("abc", "1.2.3f", "nanf", ""):
        with pytest.raises(ValueError):
            ngspice.spice_number(text)
