"""DC branch current limit tests."""

import math

import pytest

from yucsize.errors import InputError
from yucsize.layout import current as dc


def say(text):
    print(text, flush=True)


def wire(name, layer, width_um, current_ma):
    return dc.Branch(name, layer, current_ma, width_um=width_um)


def cuts(name, layer, count, current_ma):
    return dc.Branch(name, layer, current_ma, cuts=count)


@pytest.mark.parametrize("layer, width_um, limit_ma", [
    ("Metal1", 0.16, 0.36), ("Metal1", 0.29, 0.36), ("Metal1", 0.36, 0.36), ("Metal1", 1.0, 1.0),
    ("Metal2", 0.2, 0.6), ("Metal2", 0.3, 0.6), ("Metal2", 1.8, 3.6), ("Metal3", 1.0, 2.0),
    ("Metal4", 1.0, 2.0), ("Metal5", 0.5, 1.0), ("TopMetal1", 2.0, 30.0), ("TopMetal2", 2.0, 32.0),
])
def test_wire_limits_follow_the_kit_table(layer, width_um, limit_ma):
    say(f"{layer} {width_um} um: {dc.wire_limit_ma(layer, width_um):g} mA")
    assert dc.wire_limit_ma(layer, width_um) == pytest.approx(limit_ma)


@pytest.mark.parametrize("layer, count, limit_ma", [
    ("Cont", 7, 2.1), ("Via1", 1, 0.4), ("Via2", 16, 6.4), ("Via3", 2, 0.8), ("TopVia1", 3, 4.2), ("TopVia2", 1, 10.0),
])
def test_cut_limits_follow_the_kit_table(layer, count, limit_ma):
    say(f"{count} x {layer}: {dc.cut_limit_ma(layer, count):g} mA")
    assert dc.cut_limit_ma(layer, count) == pytest.approx(limit_ma)


def every_limit():
    """One branch exactly at each limit of the table: each wire narrow and wide, and each cut."""
    for layer, (least, narrow, narrow_ma, density) in dc.WIRES.items():
        if narrow:
            yield wire(f"narrow {layer}", layer, narrow, narrow_ma)
        yield wire(f"wide {layer}", layer, max(least, narrow) + 1.5, density * (max(least, narrow) + 1.5))
    for layer, per_cut in dc.CUTS.items():
        yield cuts(f"{layer} array", layer, 7, 7 * per_cut)


@pytest.mark.parametrize("branch", list(every_limit()), ids=lambda branch: branch.name)
def test_just_past_each_limit_fails(branch):
    under = dc.Branch(branch.name, branch.layer, branch.current_ma * 0.999, branch.width_um, branch.cuts)
    over = dc.Branch(branch.name, branch.layer, branch.current_ma * 1.001, branch.width_um, branch.cuts)
    say(f"{branch.name}: {under.current_ma:.4f} mA passes, {over.current_ma:.4f} mA fails")
    assert dc.check([under])[0].use < 1
    with pytest.raises(ValueError, match=f"over the kit's current limit: {branch.name}"):
        dc.check([over])


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_worst_branch_is_reported_in_either_order(order):
    worse = wire("riser", "Metal3", 1.0, 1.8)
    better = wire("exit", "Metal3", 1.0, 1.2)
    branches = [worse, better] if order == "worse first" else [better, worse]
    results = dc.check(branches)
    say(f"{order}: worst is {results[0].branch.name} at {results[0].use:.0%}")
    assert results[0].branch.name == "riser"
    assert results[0].use == pytest.approx(0.9)


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_every_branch_over_its_limit_is_named_worst_first(order):
    worse = cuts("via", "Via2", 2, 1.2)
    better = wire("bus", "Metal2", 1.0, 2.2)
    message = ""
    with pytest.raises(ValueError) as caught:
        dc.check([worse, better] if order == "worse first" else [better, worse])
    message = str(caught.value)
    say(f"{order}: {message}")
    assert message.index("via") < message.index("bus")


@pytest.mark.parametrize("value", [None, "2.88 mA", math.nan, math.inf, -1.0, 0.0, True])
def test_missing_or_garbled_current_fails(value):
    say(f"current {value!r}")
    with pytest.raises(InputError, match="M1P drain riser") as caught:
        dc.check([wire("ok", "Metal3", 1.0, 1.0), wire("M1P drain riser", "Metal3", 1.8, value)])
    assert "not a positive number" in caught.value.problem


@pytest.mark.parametrize("branch, words", [
    (dc.Branch("neither", "Metal3", 1.0), "a width or a cut count"),
    (dc.Branch("both", "Metal3", 1.0, width_um=1.0, cuts=2), "a width or a cut count"),
    (cuts("none", "Via2", 0, 0.1), "at least 1"),
    (cuts("half", "Via2", 2.5, 0.1), "whole number"),
    (wire("thin", "Metal2", 0.15, 0.1), "below the kit's 0.2 um"),
    (wire("unknown", "Metal9", 1.0, 0.1), "no current limit"),
    (cuts("unknown cut", "Via9", 4, 0.1), "no current limit"),
], ids=lambda item: item if isinstance(item, str) else item.name)
def test_garbled_size_fails(branch, words):
    say(f"{branch.name}: expecting '{words}'")
    with pytest.raises(InputError, match=words):
        dc.check([branch])


def test_empty_list_fails():
    say("checking no branches")
    with pytest.raises(InputError, match="no DC branch"):
        dc.check([])


@pytest.mark.parametrize("layer, current_ma, least_um, width_um", [
    ("Metal3", 2.88, 1.0, 1.8), ("Metal2", 2.88, 1.6, 1.8), ("Metal2", 1.0, 1.6, 1.6),
    ("Metal3", 2.881, 1.0, 1.85), ("Metal1", 0.2, 0.29, 0.29),
])
def test_drawn_width_keeps_the_share(layer, current_ma, least_um, width_um):
    drawn = dc.width_for(layer, current_ma, least_um)
    use = current_ma / dc.wire_limit_ma(layer, drawn)
    say(f"{current_ma} mA on {layer}: {drawn} um at {use:.1%}")
    assert drawn == pytest.approx(width_um)
    assert use <= dc.DRAWN_SHARE + 1e-9


def test_cut_count_keeps_the_share():
    for current_ma, count in ((2.88, 9), (0.32, 1), (0.321, 2)):
        say(f"{current_ma} mA through Via2: {dc.cuts_for('Via2', current_ma)} cuts")
        assert dc.cuts_for("Via2", current_ma) == count
