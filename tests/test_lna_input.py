"""lna_input layout and schematic tests."""

import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from yucsize import mim
from yucsize import record as sizing
from yucsize import views
from yucsize.errors import InputError
from yucsize.layout import Drawing, lna_input
from yucsize.spec import ROOT

CASES = Path(__file__).parent / "cases" / "lna_input"
DRAWN = ["record.yaml", "two_turns.yaml", "one_turn.yaml"]

IND, IND_PIN, IND_TEXT, TEXT, MIM = (27, 0), (27, 2), (27, 25), (63, 0), (36, 0)
TOPMETAL1_TEXT = (126, 25)
PIN_METALS = {(126, 2): (126, 0), (134, 2): (134, 0)}

# Tap, cuts and metals from the substrate to TopMetal2, without Vmim, which joins TopMetal1 to the MIM
STACK = [(1, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0),
         (126, 0), (133, 0), (134, 0)]

GEOMETRY = re.compile(r"width=([0-9.]+)\s+space=([0-9.]+)\s+diameter=([0-9.]+)\s+turns=([0-9]+)")


def draw(case, folder):
    """Build lna_input from a record into a GDS and return its path and the record."""
    record = sizing.load(case)
    print(f"drawing lna_input from {case.name}", flush=True)
    drawing = lna_input.build(record, case)[0]
    return drawing.write(Path(folder) / "lna_input.gds"), record


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def spirals_of(layout, top):
    """Each spiral instance with its marker, pins and geometry label, in the top cell's coordinates."""
    found = []
    for instance in top.each_inst():
        cell = instance.cell
        if not cell.name.startswith("inductor2"):
            continue
        trans = instance.cplx_trans
        marker = db.Region(cell.begin_shapes_rec(layout.layer(*IND))).transformed(trans)
        pins = {}
        for pin_layer, metal in PIN_METALS.items():
            for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*pin_layer))).each():
                name = next(shape.text.string for shape in cell.shapes(layout.layer(*IND_TEXT)).each()
                            if shape.is_text() and polygon.bbox().contains(shape.text.trans.disp))
                pins[name] = (polygon.bbox().transformed(trans), metal)
        labels = [shape.text.string for shape in cell.shapes(layout.layer(*TEXT)).each() if shape.is_text()]
        geometry = [GEOMETRY.search(text) for text in labels if GEOMETRY.search(text)]
        assert len(geometry) == 1, f"{cell.name} holds {len(geometry)} geometry labels"
        width, space, diameter, turns = geometry[0].groups()
        found.append({"instance": instance, "marker": marker, "pins": pins, "w": float(width), "s": float(space),
                      "d": float(diameter), "turns": int(turns)})
    return found


def label_nets(layout, top, markers):
    """Connectivity of the stack outside every IND marker, with the TopMetal1 labels as net names."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell("flat")
    for spec in STACK:
        region = db.Region(top.begin_shapes_rec(layout.layer(*spec))) - markers
        if spec == (1, 0):
            region &= db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
        cell.shapes(flat.layer(*spec)).insert(region)
    for shape in top.shapes(layout.layer(*TOPMETAL1_TEXT)).each():
        if shape.is_text():
            cell.shapes(flat.layer(*TOPMETAL1_TEXT)).insert(shape.text)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    layers = {spec: l2n.make_layer(flat.layer(*spec), f"l{spec[0]}_{spec[1]}") for spec in STACK}
    for layer in layers.values():
        l2n.connect(layer)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    text = l2n.make_text_layer(flat.layer(*TOPMETAL1_TEXT), "labels")
    l2n.connect(layers[(126, 0)], text)
    l2n.extract_netlist()

    def probe(spec, point):
        net = l2n.probe_net(layers[spec], point)
        if net is None:
            return None
        names = {shape.string for shape in l2n.shapes_of_net(net, text, True).each()}
        return ",".join(sorted(names)) or f"net{net.cluster_id}"

    return probe


def keep_out_breaches(layout, top):
    """Shapes on any layer inside a spiral's IND marker that are not that spiral's own, as (marker, layer) pairs."""
    instances = list(top.each_inst())
    breaches = []
    for own, instance in enumerate(instances):
        if not instance.cell.name.startswith("inductor2"):
            continue
        marker = db.Region(instance.cell.begin_shapes_rec(layout.layer(*IND))).transformed(instance.cplx_trans)
        for index in layout.layer_indexes():
            foreign = db.Region(top.shapes(index))
            for other, placed in enumerate(instances):
                if other != own:
                    foreign += db.Region(placed.cell.begin_shapes_rec(index)).transformed(placed.cplx_trans)
            if not (foreign & marker).is_empty():
                breaches.append((instance.cell.name, str(layout.get_info(index))))
    return breaches


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Every drawn case, built once."""
    folder = tmp_path_factory.mktemp("lna_input")
    result = {}
    for case in DRAWN:
        result[case] = draw(CASES / case, folder / case.removesuffix(".yaml"))
    return result


@pytest.mark.parametrize("case", DRAWN)
def test_ports_are_labelled_on_topmetal1(case, drawn):
    gds, _ = drawn[case]
    layout, top = read(gds)
    metal = db.Region(top.shapes(layout.layer(126, 0)))
    labels = [shape.text for shape in top.shapes(layout.layer(*TOPMETAL1_TEXT)).each() if shape.is_text()]
    print(f"{case}: labels {[(text.string, text.trans.disp.x, text.trans.disp.y) for text in labels]}", flush=True)
    assert sorted(text.string for text in labels) == sorted(lna_input.PORTS)
    for text in labels:
        point = db.Box(text.trans.disp, text.trans.disp).enlarged(1, 1)
        assert not metal.interacting(db.Region(point)).is_empty(), f"{text.string} is not on TopMetal1"


@pytest.mark.parametrize("case", DRAWN)
def test_every_element_lands_on_its_nets(case, drawn):
    gds, record = drawn[case]
    layout, top = read(gds)
    spirals = spirals_of(layout, top)
    markers = db.Region()
    for spiral in spirals:
        markers += spiral["marker"]
    probe = label_nets(layout, top, markers)

    # Probe each spiral's pins outside its marker
    ends = {}
    for index, spiral in enumerate(spirals):
        nets = {}
        for name, (box, metal) in spiral["pins"].items():
            outside = (db.Region(box) - spiral["marker"]).bbox()
            nets[name] = probe(metal, outside.center())
        ends[index] = nets
        print(f"{case}: spiral {index} pins {nets}", flush=True)
    by_nets = {frozenset(nets.values()): index for index, nets in ends.items()}
    lp = by_nets.get(frozenset({"RFIN", "VSS"}))
    assert lp is not None, f"no spiral between RFIN and VSS: {ends}"
    lg = 1 - lp
    x_net = next(net for net in ends[lg].values() if net != "G")
    assert set(ends[lg].values()) == {"G", x_net} and x_net not in lna_input.PORTS

    # Probe each capacitor's plates at its centre
    sides = lna_input.mim_sides(lna_input.read_network(record)[0])
    plates = {}
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(*MIM))).each():
        box = polygon.bbox()
        name = next(name for name, side in sides.items() if abs(box.width() - side * 1000) < 1)
        plates[name] = (probe((126, 0), box.center()), probe((67, 0), box.center()))
    print(f"{case}: capacitor plates (top, bottom) {plates}", flush=True)
    assert plates == {"cp": ("RFIN", "VSS"), "cc": (x_net, "RFIN")}

    # Tie the substrate to VSS
    taps = db.Region(top.begin_shapes_rec(layout.layer(1, 0))) & db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
    assert not taps.is_empty()
    tap_nets = {probe((1, 0), polygon.bbox().center()) for polygon in taps.each()}
    print(f"{case}: substrate taps on {tap_nets}", flush=True)
    assert tap_nets == {"VSS"}


@pytest.mark.parametrize("case", DRAWN)
def test_spiral_geometry_reads_back_from_the_gds(case, drawn):
    gds, record = drawn[case]
    layout, top = read(gds)
    spirals = spirals_of(layout, top)
    geometry = lna_input.read_network(record)[1]
    markers = db.Region()
    for spiral in spirals:
        markers += spiral["marker"]
    probe = label_nets(layout, top, markers)

    for spiral in spirals:
        name = "lp" if {probe(metal, (db.Region(box) - spiral["marker"]).bbox().center())
                        for box, metal in spiral["pins"].values()} == {"RFIN", "VSS"} else "lg"
        entry = geometry[name]

        # The inner distance that the PCell drew, from its marker: each turn adds 2 (w + s + 10 nm), the marker 60 um less 2 s
        marker = spiral["marker"].bbox().height() / 1000
        drawn_d = marker - 60 + 2 * entry["s_um"] - 2 * entry["turns"] * (entry["w_um"] + entry["s_um"] + 0.01)
        print(f"{case}: {name} label w {spiral['w']} s {spiral['s']} d {spiral['d']} turns {spiral['turns']}, "
              f"drawn d {drawn_d:.3f} um; record {entry}", flush=True)
        assert spiral["w"] == pytest.approx(entry["w_um"], abs=0.05)
        assert spiral["s"] == pytest.approx(entry["s_um"], abs=0.05)
        assert spiral["d"] == pytest.approx(entry["d_um"], abs=0.005)
        assert spiral["turns"] == entry["turns"]
        assert drawn_d == pytest.approx(entry["d_um"], abs=0.005)


@pytest.mark.parametrize("case", DRAWN)
def test_nothing_foreign_inside_a_marker(case, drawn):
    gds, _ = drawn[case]
    layout, top = read(gds)
    breaches = keep_out_breaches(layout, top)
    boxes = sorted(spiral["marker"].bbox().bottom for spiral in spirals_of(layout, top))
    tops = sorted(spiral["marker"].bbox().top for spiral in spirals_of(layout, top))
    gap = boxes[1] - tops[0]
    print(f"{case}: {len(breaches)} shapes inside a marker, {gap / 1000:g} um between markers", flush=True)
    assert breaches == []
    assert gap >= 2 * lna_input.CLEARANCE


@pytest.mark.parametrize("depth, found", [(0, False), (5, True)])
def test_keep_out_check_finds_a_shape_just_inside(depth, found, tmp_path):
    drawing, spirals, _, _ = lna_input.build(sizing.load(CASES / "record.yaml"))
    marker = spirals["lp"].marker
    centre = (marker.left + marker.right) // 2
    drawing.rect("TopMetal1", centre - 5000, marker.bottom - 5000, centre + 5000, marker.bottom + depth)
    layout, top = read(drawing.write(tmp_path / "lna_input.gds"))
    breaches = keep_out_breaches(layout, top)
    print(f"TopMetal1 {depth} nm into Lp's marker: {breaches}", flush=True)
    assert bool(breaches) == found


@pytest.mark.parametrize("case, capacitors_f", [("record.yaml", None), ("lg_larger.yaml", None), ("record.yaml", (2e-12, 6e-12))])
def test_bars_reach_the_outer_edges_whichever_part_is_widest(case, capacitors_f):
    record = sizing.load(CASES / case)
    if capacitors_f:
        record["network"]["elements"]["cp_f"], record["network"]["elements"]["cc_f"] = capacitors_f
    drawing, spirals, capacitors, ports = lna_input.build(record)
    left = min(spiral.marker.left for spiral in spirals.values())
    right = max(spiral.marker.right for spiral in spirals.values())
    size = drawing.top.bbox()
    print(f"{case} with capacitors {capacitors_f}: markers {left} to {right} nm, Cc to {capacitors['cc'].right} nm, cell {size.left} to {size.right} nm, "
          f"G from {ports['G'].left}, VSS from {ports['VSS'].left}, RFIN to {ports['RFIN'].right}", flush=True)
    assert ports["G"].left == ports["VSS"].left == left == size.left
    assert ports["RFIN"].right == max(right, capacitors["cc"].right + lna_input.BOTTOM_PLATE + lna_input.BAR_GAP) == size.right


def test_schematic_netlist_holds_the_record(tmp_path, drawn):
    case = CASES / "record.yaml"
    record = sizing.load(case)
    schematic = views.write_atomic(tmp_path / "lna_input.sch", views.render_lna_input(record, case))
    print("netlisting lna_input with xschem", flush=True)
    text = views.netlist(schematic, tmp_path / "lna_input.spice").read_text()
    print(text, flush=True)
    assert re.search(r"^\.subckt lna_input RFIN G VSS$", text, re.M)

    # Check nodes and sizes
    _, geometry = lna_input.read_network(record)
    sides = lna_input.mim_sides(lna_input.read_network(record)[0])
    instances = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert set(instances) == {"XLp", "XLg", "XCp", "XCc"}
    for name, nodes, entry in (("XLp", ["VSS", "RFIN", "VSS"], geometry["lp"]), ("XLg", ["X", "G", "VSS"], geometry["lg"])):
        words = instances[name]
        assert words[1:5] == nodes + ["inductor2"]
        assert words[5:] == [f"w={entry['w_um']:g}u", f"s={entry['s_um']:g}u", f"d={entry['d_um']:g}u", f"nr_r={entry['turns']}"]
        assert not any(word.startswith("m=") for word in words), f"{name} carries m="
    for name, nodes, side in (("XCp", ["RFIN", "VSS"], sides["cp"]), ("XCc", ["X", "RFIN"], sides["cc"])):
        assert instances[name][1:] == nodes + ["cap_cmim", f"w={side:g}u", f"l={side:g}u", "m=1"]

    # Hold the layout's MIM sides to the schematic's
    layout, top = read(drawn["record.yaml"][0])
    drawn_sides = sorted(polygon.bbox().width() / 1000 for polygon in db.Region(top.begin_shapes_rec(layout.layer(*MIM))).each())
    print(f"MIM sides drawn {drawn_sides} um, in the schematic {sorted(sides.values())} um", flush=True)
    assert drawn_sides == sorted(sides.values())
    assert sides["cc"] == mim.side_um(record["network"]["elements"]["cc_f"])


@pytest.mark.parametrize("case, words", [
    ("no_spirals.yaml", "has no network.spirals"),
    ("no_lg.yaml", "has no network.spirals.lg"),
    ("garbled_turns.yaml", "network.spirals.lg: turns must be a whole number, not 'three'"),
    ("clamped_d.yaml", r"network.spirals.lg: d 150 um is below the PCell's 150.115 um"),
])
def test_bad_spirals_are_refused_by_layout_and_schematic(case, words, tmp_path):
    record = sizing.load(CASES / case)
    print(f"{case}: layout and schematic", flush=True)
    for make in (lna_input.build, views.render_lna_input):
        with pytest.raises(InputError, match=words) as caught:
            make(record, CASES / case)
        assert case in str(caught.value)
    out = tmp_path / "lna_input.gds"
    assert lna_input.main(["--record", str(CASES / case), "--out", str(out)]) == 2
    assert not out.exists()
    assert views.main(["--record", str(CASES / case), "--out", str(tmp_path / "views")]) == 2
    assert not (tmp_path / "views" / "lna_input.spice").exists()


def test_outer_size_is_refused_just_past_the_record_limit():
    record = sizing.load(CASES / "record.yaml")
    drawing, spirals, _, _ = lna_input.build(record)
    widest = max(spiral.outer_um for spiral in spirals.values())
    record["network"]["spirals"]["outer_um_max"] = widest
    lna_input.build(record)
    record["network"]["spirals"]["outer_um_max"] = widest - 0.005
    print(f"widest spiral {widest} um, limit {widest - 0.005} um", flush=True)
    with pytest.raises(InputError, match="over outer_um_max"):
        lna_input.build(record)


@pytest.mark.parametrize("w, s, d, turns, words", [
    (10.0, 2.1, 150.11, 3, "below the PCell's 150.115 um"),
    (10.005, 2.1, 160.0, 3, "must lie on the PCell's grid"),
    (10.0, 2.1, 160.005, 3, "must lie on the PCell's grid"),
    (1.99, 2.1, 160.0, 3, "lies outside 2 to 30 um"),
    (10.0, 2.095, 160.0, 3, "below the PCell's 2.1 um"),
    (10.0, 2.1, 160.0, 0, "outside 1 to 8"),
    (10.0, 2.1, 160.0, 3.0, "whole number"),
    (10.0, 2.1, 160.0, True, "whole number"),
    (10.0, None, 160.0, 3, "s_um must be a number"),
])
def test_spiral_the_pcell_would_change_is_refused(w, s, d, turns, words):
    print(f"inductor2 w {w} s {s} d {d} turns {turns!r}", flush=True)
    with pytest.raises(InputError, match=words):
        Drawing("probe").inductor2(w, s, d, turns)


def test_least_d_draws_as_given():
    drawing = Drawing("probe")
    cell = drawing.inductor2(10.0, 2.1, 150.12, 3)
    marker = db.Region(cell.begin_shapes_rec(drawing.layout.layer(*IND))).bbox().height() / 1000
    drawn_d = marker - 60 + 2 * 2.1 - 2 * 3 * (10.0 + 2.1 + 0.01)
    print(f"d of 150.12 um draws {drawn_d:.3f} um", flush=True)
    assert drawn_d == pytest.approx(150.12, abs=0.005)


@pytest.mark.parametrize("w, l, words", [
    (1.14, 10.0, "under the least side"),
    (18.887, 18.887, "off the kit's 5 nm grid"),
    (75.005, 75.0, "over the greatest area"),
    (0.0, 10.0, "must be a positive number"),
])
def test_cmim_outside_its_range_is_refused(w, l, words):
    print(f"cmim {w} by {l} um", flush=True)
    with pytest.raises(ValueError, match=words):
        Drawing("probe").cmim(w, l)
    Drawing("probe").cmim(1.145, 75.0)


def test_make_draws_and_netlists_lna_input_from_the_committed_record():
    print("listing what make -B views layout would run", flush=True)
    done = subprocess.run(["make", "-n", "-B", "views", "layout"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for line in done.stdout.splitlines():
        print(f"  {line}", flush=True)
    assert "yucsize.layout.lna_input --record design/uwb_lna/sizing.yaml --out build/gds/lna_input.gds" in done.stdout
    assert done.stdout.count("yucsize.views --record design/uwb_lna/sizing.yaml") == 1
