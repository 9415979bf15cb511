"""lna_core DC branch tests."""

import copy
from pathlib import Path

import klayout.db as db
import pytest

from yucsize import record as sizing
from yucsize.errors import InputError
from yucsize.layout import current as dc
from yucsize.layout import lna_core

CASES = Path(__file__).parent / "cases" / "layout"

# Layers of the readback, kept apart from the generator's table
LAYERS = {"Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0)}
SPAN = 20000


def say(text):
    print(text, flush=True)


def width_at(region, x, y, axis):
    """Width in nm of the merged wire that holds a probe point, measured along one axis."""
    line = db.Box(x - SPAN, y, x + SPAN, y + 1) if axis == "x" else db.Box(x, y - SPAN, x + 1, y + SPAN)
    for piece in (region & db.Region(line)).merged().each():
        box = piece.bbox()
        if box.left <= x <= box.right and box.bottom <= y <= box.top:
            return box.width() if axis == "x" else box.height()
    return 0


def mismatches(gds, branches):
    """Every place where the GDS differs from the branch list, as text."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    regions = {}
    found = []
    for branch in branches:
        if branch.layer not in regions:
            regions[branch.layer] = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[branch.layer]))).merged()
        region = regions[branch.layer]
        if not branch.places:
            found.append(f"{branch.name}: no place to read back")
        for place in branch.places:
            if branch.cuts is not None:
                count = region.inside(db.Region(db.Box(*place))).count()
                if count != branch.cuts:
                    found.append(f"{branch.name} at {place}: {count} cuts drawn, {branch.cuts} listed")
            else:
                drawn = width_at(region, place[0], place[1], branch.axis)
                if abs(drawn - round(branch.width_um * 1000)) > 1:
                    found.append(f"{branch.name} at {place}: {drawn / 1000:g} um drawn, {branch.width_um:g} um listed")
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    record = sizing.load(sizing.RECORD)
    say("drawing lna_core from the committed record")
    drawing, _, _, _, branches = lna_core.build(record)
    gds = drawing.write(tmp_path_factory.mktemp("dc") / "lna_core.gds")
    return record, branches, gds


def test_branches_carry_the_highest_corner_current(built):
    record, branches, _ = built
    corner, half_ma = sizing.highest_current(record)
    results = dc.check(branches)
    say(f"highest current {half_ma} mA at {corner}; least margin {results[0].branch.name} at {results[0].use:.0%}")
    assert corner == "ff_cold"
    named = {(branch.name, branch.layer): branch for branch in branches}
    for half in "PN":
        assert named[(f"M1{half} drain riser", "Metal3")].current_ma == half_ma
        assert named[(f"M1{half} source bus", "Metal2")].current_ma == half_ma
        assert named[(f"OUT{half} exit", "Metal3")].current_ma == half_ma
        strip = named[(f"M1{half} drain strip", "Metal2")].current_ma
        assert strip == pytest.approx(2 * half_ma / record["devices"]["M1"]["fingers"])
        assert named[(f"M1{half} drain track", "Metal3")].current_ma == pytest.approx(half_ma / 2 + strip)
    assert all(result.use <= 1 for result in results)


def test_drawn_widths_and_cuts_are_the_lists(built):
    _, branches, gds = built
    places = sum(len(branch.places) for branch in branches)
    say(f"reading back {len(branches)} branches at {places} places")
    found = mismatches(gds, branches)
    for line in found:
        say(line)
    assert not found


def test_readback_sees_a_wrong_width_and_a_wrong_count(built):
    _, branches, gds = built
    riser = next(branch for branch in branches if branch.name == "M1P drain riser" and branch.layer == "Metal3")
    via = next(branch for branch in branches if branch.name == "M1N riser Via2")
    planted = [dc.Branch(riser.name, riser.layer, riser.current_ma, width_um=riser.width_um + 0.05, axis=riser.axis,
                         places=riser.places),
               dc.Branch(via.name, via.layer, via.current_ma, cuts=via.cuts - 1, places=via.places)]
    found = mismatches(gds, planted)
    say("\n".join(found))
    assert len(found) == 2


@pytest.mark.parametrize("scale, passes", [(0.999, True), (1.001, False)])
def test_pair_track_limit(scale, passes):
    record = copy.deepcopy(sizing.load(sizing.RECORD))
    fingers = record["devices"]["M1"]["fingers"]

    # Put the highest current just either side of the strapped track's limit
    limit_ma = 2.0 / (0.5 + 2 / fingers)
    record["bias"]["half"]["id_ma"]["ff_cold"] = round(limit_ma * scale, 4)
    say(f"ff_cold at {record['bias']['half']['id_ma']['ff_cold']} mA against the track's {limit_ma:.4f} mA")
    branches = lna_core.build(record)[4]
    if passes:
        assert dc.check(branches)[0].branch.name in ("M1P drain track", "M1N drain track", "M1P drain strap", "M1N drain strap")
    else:
        with pytest.raises(ValueError, match="M1P drain track"):
            dc.check(branches)


@pytest.mark.parametrize("case, words", [("no_current.yaml", "has no bias.half.id_ma"),
                                         ("garbled_current.yaml", "ff_cold must be a positive current")])
def test_layout_refuses_a_record_without_its_currents(case, words, tmp_path, capsys):
    out = tmp_path / "lna_core.gds"
    say(f"drawing from {case}")
    assert lna_core.main(["--record", str(CASES / case), "--out", str(out)]) == 2
    assert not out.exists()
    error = capsys.readouterr().err
    assert case in error and words in error
    with pytest.raises(InputError, match=words):
        sizing.highest_current(sizing.load(CASES / case), CASES / case)
