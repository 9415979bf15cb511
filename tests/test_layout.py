"""lna_core layout tests."""

from pathlib import Path

import klayout.db as db
import pytest

from yucsize import record as sizing
from yucsize.errors import InputError
from yucsize.layout import lna_core
from yucsize.layout.primitives import centroid_pattern

CASES = Path(__file__).parent / "cases" / "layout"
GRID_NM = 5

# Layer pairs for the gate readback
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
STACK = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0)]
LABELS = {(8, 0): (8, 25), (10, 0): (10, 25), (30, 0): (30, 25)}


def draw(record_path, folder):
    """Build lna_core from a record into a GDS and return its path."""
    path = Path(folder) / "lna_core.gds"
    print(f"drawing lna_core from {record_path.name}", flush=True)
    drawing = lna_core.build(sizing.load(record_path))[0]
    return drawing.write(path)


def gate_fingers(gds):
    """Each gate finger's label net, centre and width in nm, read back from the GDS."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    poly = l2n.make_layer(layout.layer(*GATPOLY), "poly")
    layers = [poly, l2n.make_layer(layout.layer(*CONT), "cont")]
    texts = []
    for spec in STACK:
        layer = l2n.make_layer(layout.layer(*spec), f"l{spec[0]}")
        layers.append(layer)
        if spec in LABELS:
            text = l2n.make_text_layer(layout.layer(*LABELS[spec]), f"t{spec[0]}")
            l2n.connect(layer, text)
            texts.append(text)
    for layer in layers:
        l2n.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    # Probe each finger's poly
    activ = db.Region(top.begin_shapes_rec(layout.layer(*ACTIV)))
    gates = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY))) & activ
    fingers = []
    for polygon in gates.each():
        box = polygon.bbox()
        net = l2n.probe_net(poly, box.center())
        names = set()
        for text in texts:
            names |= {shape.string for shape in l2n.shapes_of_net(net, text, True).each()}
        fingers.append((",".join(sorted(names)) or "?", box.center(), box.height(), box.width()))
    return fingers


def islands(gds, fingers, net):
    """Finger counts of one gate net, by the Activ island each finger lies on."""
    layout = db.Layout()
    layout.read(str(gds))
    activ = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*ACTIV))).merged()
    counts = []
    for polygon in activ.each():
        count = sum(1 for name, centre, _, _ in fingers if name == net and polygon.inside(centre))
        if count:
            counts.append(count)
    return sorted(counts)


def centroid(fingers, net):
    chosen = [finger for finger in fingers if finger[0] == net]
    area = sum(height * width for _, _, height, width in chosen)
    x = sum(centre.x * height * width for _, centre, height, width in chosen) / area
    y = sum(centre.y * height * width for _, centre, height, width in chosen) / area
    return x, y


@pytest.mark.parametrize("case", ["even.yaml", "odd.yaml", "three.yaml"])
def test_centroids_coincide(case, tmp_path):
    gds = draw(CASES / case, tmp_path)
    fingers = gate_fingers(gds)
    record = sizing.load(CASES / case)
    for net in ("GP", "GN"):
        count = sum(1 for finger in fingers if finger[0] == net)
        print(f"{case}: {net} has {count} fingers", flush=True)
        assert count == record["devices"]["M1"]["fingers"]
    (xp, yp), (xn, yn) = centroid(fingers, "GP"), centroid(fingers, "GN")
    print(f"{case}: GP centroid ({xp:.1f}, {yp:.1f}) nm, GN centroid ({xn:.1f}, {yn:.1f}) nm", flush=True)
    assert abs(xp - xn) <= GRID_NM and abs(yp - yn) <= GRID_NM


def test_record_finger_counts_and_widths(tmp_path):
    record = sizing.load(sizing.RECORD)
    devices = record["devices"]
    gds = draw(sizing.RECORD, tmp_path)
    fingers = gate_fingers(gds)

    # Sum fingers and widths by gate net
    totals = {}
    for net, _, height, _ in fingers:
        count, width = totals.get(net, (0, 0))
        totals[net] = (count + 1, width + height)
    print(f"fingers and widths by gate net: {totals}", flush=True)
    expected = {
        "GP": (devices["M1"]["fingers"], devices["M1"]["w_um"]),
        "GN": (devices["M1"]["fingers"], devices["M1"]["w_um"]),
        "VCAS": (2 * devices["M2"]["fingers"], 2 * devices["M2"]["w_um"]),
        "VSS": (devices["dummy"]["count"] * devices["dummy"]["fingers"], devices["dummy"]["count"] * devices["dummy"]["w_um"]),
    }
    assert set(totals) == set(expected)
    cascodes = islands(gds, fingers, "VCAS")
    print(f"cascode fingers by Activ island: {cascodes}", flush=True)
    assert cascodes == [devices["M2"]["fingers"]] * 2
    for net, (count, width_um) in expected.items():
        assert totals[net][0] == count, f"{net}: {totals[net][0]} fingers in the layout, {count} in the record"
        assert abs(totals[net][1] / 1000 - width_um) < 0.01, f"{net}: {totals[net][1] / 1000} um drawn, {width_um} um in the record"


@pytest.mark.parametrize("units", [2, 4, 6, 8, 3, 5, 7, 9])
def test_pattern_balances_position_sums(units):
    order = centroid_pattern(units)
    sums = {device: sum(index for index, name in enumerate(order) if name == device) for device in "AB"}
    print(f"{units} units: {''.join(order)}", flush=True)
    assert order.count("A") == order.count("B") == units
    assert sums["A"] == sums["B"]


def test_one_unit_is_refused(tmp_path):
    print("one unit per device", flush=True)
    with pytest.raises(ValueError, match="no common centroid"):
        draw(CASES / "one_unit.yaml", tmp_path)
    assert not (tmp_path / "lna_core.gds").exists()


@pytest.mark.parametrize("case, words", [("garbled.yaml", "not valid YAML"), ("missing_m2.yaml", "no entry for M2"),
                                         ("absent.yaml", "cannot be read")])
def test_bad_record_names_its_file(case, words):
    print(f"bad record {case}", flush=True)
    with pytest.raises(InputError, match=words) as caught:
        sizing.load(CASES / case)
    assert case in str(caught.value)


def test_cli_leaves_no_gds_on_a_bad_record(tmp_path):
    out = tmp_path / "lna_core.gds"
    print("command line with a garbled record", flush=True)
    assert lna_core.main(["--record", str(CASES / "garbled.yaml"), "--out", str(out)]) == 2
    assert not out.exists()
