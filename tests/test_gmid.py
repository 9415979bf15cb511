"""Device table tests."""

import math
from pathlib import Path

import numpy as np
import pytest
from jinja2 import Environment, FileSystemLoader, StrictUndefined
from scipy.constants import Boltzmann

from yucsize import gmid, ngspice, spec
from yucsize.errors import InputError

CASES = Path(__file__).resolve().parent / "cases" / "gmid"
CURRENT_A = 2.55e-3
DECKS = Environment(loader=FileSystemLoader(CASES), undefined=StrictUndefined, keep_trailing_newline=True)

# Saturation current limits of the kit's process specification, Sections 2.1 and 2.2, in uA/um
SATURATION_UA_UM = {"sg13_lv_nmos": (380, 600), "sg13_lv_pmos": (170, 270)}

# Bias points of the Y-parameter check, off the VGS grid and between finger counts
Y_POINTS = {"sg13_lv_nmos": (0.551, 0.45, 0.13, 88), "sg13_lv_pmos": (0.602, 0.6, 0.13, 88)}
Y_FREQUENCY_HZ = 1e8


def say(text):
    print(text, flush=True)


@pytest.fixture
def tiny_grid(monkeypatch):
    """Shrink the grid to the hand-written sweep files: 3 VGS, 2 VDS and one finger count."""
    monkeypatch.setattr(gmid, "VGS_POINTS", 3)
    monkeypatch.setattr(gmid, "VDS_POINTS", 2)
    monkeypatch.setattr(gmid, "FINGER_COUNTS", (1,))


def read_tiny(name):
    path = CASES / name
    data = ngspice.read_columns(path, gmid.header("sg13_lv_nmos"), gmid.VGS_POINTS * gmid.VDS_POINTS)
    return gmid.parse_sweep("sg13_lv_nmos", data, path)


# Decks

def test_nmos_deck_holds_every_finger_count():
    say("rendering the nmos deck at tt, L 0.13 um")
    deck = gmid.render_deck("sg13_lv_nmos", spec.corner("tt"), 0.13)
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".temp 27" in deck
    assert "set num_threads=1" in deck
    for index, fingers in enumerate(gmid.FINGER_COUNTS, 1):
        assert f"XM{index} d g 0 b sg13_lv_nmos w={fingers * 2.5:g}u l=0.13u ng={fingers}" in deck
    assert "VB b 0 0\n" in deck
    assert "dc VG 0 1.2 0.005 VD 0 1.2 0.05" in deck


def test_decks_hold_the_bulk_below_the_source():
    say("rendering the nmos deck at VSB 0.75 V and the pmos deck at VSB 0.5 V")
    assert "VB b 0 -0.75\n" in gmid.render_deck("sg13_lv_nmos", spec.corner("tt"), 0.13, 0.75)
    assert "VB b 0 0.5\n" in gmid.render_deck("sg13_lv_pmos", spec.corner("tt"), 0.13, 0.5)


def test_pmos_deck_sweeps_negative_voltages():
    say("rendering the pmos deck at ss_hot, L 0.5 um")
    deck = gmid.render_deck("sg13_lv_pmos", spec.corner("ss_hot"), 0.5)
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp 85" in deck
    assert "dc VG 0 -1.2 -0.005 VD 0 -1.2 -0.05" in deck


# Stored tables

def test_every_table_holds_the_grid(device_tables):
    for (device, corner), tables in device_tables.items():
        shape = tuple(len(axis) for axis in tables.axes)
        say(f"{device} {corner}: grid {shape}, {tables.temp_c:g} C")
        assert shape == (gmid.VGS_POINTS, gmid.VDS_POINTS, len(gmid.LENGTHS_UM), len(gmid.FINGER_COUNTS),
                         len(gmid.vsb_values(device)))
        assert tables.temp_c == spec.corner(corner).temp_c
        curve = tables.curve()
        assert np.all(np.diff(curve.id_a[40:]) > 0)
        assert 20 < curve.gm_id.max() < 40


def test_lookup_matches_grid_points(device_tables):
    tables = device_tables["sg13_lv_nmos", "tt"]
    say("reading a grid point back through the interpolation")
    point = tables.at(0.55, 0.45, 0.13, 4)
    curve = tables.curve(0.45, 0.13, 4)
    index = int(np.argmin(np.abs(curve.vgs_v - 0.55)))
    assert point.id_a == pytest.approx(curve.id_a[index], rel=1e-12)
    assert point.gm_s == pytest.approx(curve.gm_s[index], rel=1e-12)
    assert point.gdo_s == pytest.approx(tables.at(0.55, 0.0, 0.13, 4).gds_s, rel=1e-12)


@pytest.mark.parametrize("corner", gmid.corner_names())
@pytest.mark.parametrize("device", list(gmid.DEVICES))
def test_capacitances_match_y_parameters(device_tables, device, corner, tmp_path):
    vgs_v, vds_v, length_um, fingers = Y_POINTS[device]
    point = device_tables[device, corner].at(vgs_v, vds_v, length_um, fingers)
    polarity = gmid.DEVICES[device]
    setting = spec.corner(corner)

    # Measure Cgg, Cgd and gm with an AC run of one device
    deck = DECKS.get_template("yparam.sp.j2").render(
        device=device, corner=corner, mos=setting.mos, temp_c=f"{setting.temp_c:g}", vgs_v=polarity * vgs_v,
        vds_v=polarity * vds_v, w_um=f"{fingers * gmid.FINGER_W_UM:g}", length_um=length_um, fingers=fingers,
        frequency_hz=f"{Y_FREQUENCY_HZ:g}", output="y.txt")
    data, _ = ngspice.run(tmp_path, "yparam.sp", deck, "y.txt", ["frequency", "ac1.cgg", "ac1.gm", "cgd"], rows=1)
    _, cgg_f, gm_s, cgd_f = data[0]

    say(f"{device} {corner} at |VGS| {vgs_v} V, |VDS| {vds_v} V, {fingers} fingers: Cgg table {point.cgg_total_f * 1e15:.2f} fF, "
        f"AC {cgg_f * 1e15:.2f} fF; Cgd table {point.cgd_total_f * 1e15:.2f} fF, AC {cgd_f * 1e15:.2f} fF; "
        f"gm table {point.gm_s * 1e3:.3f} mS, AC {gm_s * 1e3:.3f} mS")
    assert point.cgg_total_f == pytest.approx(cgg_f, rel=0.05)
    assert point.cgd_total_f == pytest.approx(cgd_f, rel=0.05)
    assert point.gm_s == pytest.approx(gm_s, rel=0.05)

    # Show that the intrinsic values alone miss, as the overlaps are most of the total
    assert point.cgg_f < 0.6 * cgg_f and point.cgd_f < 0.2 * cgd_f


# Junction check: M1's bias at tt, M2's at ss_hot with its source raised, M1's at ff_cold
JUNCTION_POINTS = {"tt": (2.55e-3, 0.6, 0.13, 88, 0.0), "ss_hot": (2.4e-3, 0.6, 0.13, 88, 0.47),
                   "ff_cold": (2.9e-3, 0.72, 0.13, 88, 0.0)}
JUNCTION_FREQUENCY_HZ = 1e8


@pytest.mark.parametrize("corner", gmid.corner_names())
def test_junctions_match_an_ac_run(device_tables, corner, tmp_path):
    current_a, vds_v, length_um, fingers, vsb_v = JUNCTION_POINTS[corner]
    tables = device_tables["sg13_lv_nmos", corner]
    vgs_v = tables.vgs_for(current_a, vds_v, length_um, fingers, vsb_v)
    point = tables.at(vgs_v, vds_v, length_um, fingers, vsb_v)
    setting = spec.corner(corner)

    # Drive drain and source in turn and read the bulk current
    deck = DECKS.get_template("junction.sp.j2").render(
        corner=corner, mos=setting.mos, temp_c=f"{setting.temp_c:g}", vs_v=f"{vsb_v:g}",
        vg_v=f"{vsb_v + vgs_v:.6f}", vd_v=f"{vsb_v + vds_v:g}", w_um=f"{fingers * gmid.FINGER_W_UM:g}",
        length_um=length_um, fingers=fingers, frequency_hz=f"{JUNCTION_FREQUENCY_HZ:g}", output="cj.txt")
    data, _ = ngspice.run(tmp_path, "junction.sp", deck, "cj.txt", ["frequency", "ac1.cdb", "csb", "op1.id"], rows=1)
    _, cdb_f, csb_f, id_a = data[0]

    say(f"sg13_lv_nmos {corner}, {fingers} fingers at {current_a * 1e3:g} mA, VDS {vds_v} V, VSB {vsb_v} V: "
        f"drain to bulk table {point.cdb_total_f * 1e15:.2f} fF (cjd {point.cjd_f * 1e15:.2f}), AC {cdb_f * 1e15:.2f} fF; "
        f"source to bulk table {point.csb_total_f * 1e15:.2f} fF (cjs {point.cjs_f * 1e15:.2f}), AC {csb_f * 1e15:.2f} fF; "
        f"current in the AC deck {id_a * 1e3:.4f} mA")
    assert id_a == pytest.approx(current_a, rel=0.01)
    assert point.cdb_total_f == pytest.approx(cdb_f, rel=0.05)
    assert point.csb_total_f == pytest.approx(csb_f, rel=0.05)

    # Show that leaving the junctions out misses by far more than the tolerance
    assert point.cbd_f < 0.2 * cdb_f and point.cbs_f < 0.3 * csb_f


def test_noise_parameters_by_hand(device_tables):
    point = device_tables["sg13_lv_nmos", "tt"].at(0.551, 0.45, 0.13, 88)
    kelvin = 27 + 273.15
    gamma = point.sid_a2_hz / (4 * Boltzmann * kelvin * point.gdo_s)
    delta = 5 * point.gdo_s * point.sig_a2_hz / (4 * Boltzmann * kelvin * (2 * math.pi * 1e3) ** 2 * point.cgs_f ** 2)
    say(f"M1 at tt: gamma {point.gamma:.3f} (by hand {gamma:.3f}), delta {point.delta:.3f} (by hand {delta:.3f}), "
        f"alpha {point.alpha:.3f}, cigid {point.cigid:.3f}")
    assert point.gamma == pytest.approx(gamma, rel=1e-12) and point.delta == pytest.approx(delta, rel=1e-12)
    assert point.gate_noise_a2_hz(4e9) == pytest.approx(point.sig_a2_hz * 4e6**2, rel=1e-12)
    assert 0.3 < point.gamma < 3 and 0.3 < point.delta < 6 and 0.2 < point.cigid < 0.8


# Edges

EDGES = [("VGS", 0, -0.001), ("VGS", 0, 1.201), ("VDS", 1, -0.001), ("VDS", 1, 1.201),
         ("L", 2, 0.1299), ("L", 2, 1.0001), ("finger count", 3, 0.999), ("finger count", 3, 128.001),
         ("VSB", 4, -0.001), ("VSB", 4, 1.001)]


@pytest.mark.parametrize("name, position, value", EDGES)
def test_point_just_outside_each_edge_fails(device_tables, name, position, value):
    tables = device_tables["sg13_lv_nmos", "ss_hot"]
    point = [0.6, 0.6, 0.2, 32, 0.3]
    point[position] = value
    say(f"asking for {name} {value} at ss_hot")
    with pytest.raises(ValueError, match=f"{name} .* is outside .* never extrapolated"):
        tables.at(*point)


@pytest.mark.parametrize("position", range(5))
def test_points_on_each_edge_pass(device_tables, position):
    tables = device_tables["sg13_lv_pmos", "ff_cold"]
    for value in (tables.axes[position][0], tables.axes[position][-1]):
        point = [0.6, 0.6, 0.2, 32, 0.3]
        point[position] = value
        say(f"asking for {point} at ff_cold")
        assert math.isfinite(tables.at(*point).id_a)


def test_vgs_for_a_current(device_tables):
    tables = device_tables["sg13_lv_nmos", "tt"]
    vgs = tables.vgs_for(CURRENT_A, 0.45, 0.13, 88)
    say(f"VGS for {CURRENT_A * 1e3:g} mA at 88 fingers: {vgs:.5f} V")
    assert tables.at(vgs, 0.45, 0.13, 88).id_a == pytest.approx(CURRENT_A, rel=1e-6)
    highest = tables.at(1.2, 0.45, 0.13, 88).id_a
    assert tables.vgs_for(highest * 0.999, 0.45, 0.13, 88) < 1.2
    for current in (highest * 1.001, -1e-6, math.nan):
        say(f"asking for VGS at {current!r} A")
        with pytest.raises(ValueError, match="outside the sg13_lv_nmos table"):
            tables.vgs_for(current, 0.45, 0.13, 88)


def test_curve_off_the_grid_is_refused(device_tables):
    say("asking for a VGS curve at VDS 0.47 V")
    with pytest.raises(ValueError, match="VDS 0.47 is not a point"):
        device_tables["sg13_lv_nmos", "tt"].curve(0.47, 0.13, 4)


# Saturation current against the process specification

PMOS_SS_MISS = pytest.mark.xfail(strict=True, reason=(
    "miss: the kit's mos_ss gives sg13_lv_pmos 161 uA/um at |VGS| = |VDS| = 1.2 V and 27 C, below the "
    "process specification's 170 uA/um (Section 2.2); the corner library is the kit's and is not edited"))


@pytest.mark.parametrize("mos", ["mos_tt", "mos_ss", "mos_ff"])
@pytest.mark.parametrize("device", list(gmid.DEVICES))
def test_saturation_current_inside_process_range(device, mos, tmp_path, request):
    if (device, mos) == ("sg13_lv_pmos", "mos_ss"):
        request.applymarker(PMOS_SS_MISS)
    volts = gmid.DEVICES[device] * 1.2
    deck = DECKS.get_template("isat.sp.j2").render(device=device, mos=mos, volts=volts, output="isat.txt")
    data, _ = ngspice.run(tmp_path, "isat.sp", deck, "isat.txt", ["d", "id"], rows=1)
    density = abs(data[0][1]) / 10 * 1e6
    low, high = SATURATION_UA_UM[device]
    say(f"{device} 10 x 0.13 um at {mos}, |VGS| = |VDS| = 1.2 V, 27 C: {density:.0f} uA/um (range {low} to {high})")
    assert low <= density <= high


# Sizing pick on a stored curve

def test_pick_sizes_in_finger_units(device_tables):
    table = device_tables["sg13_lv_nmos", "tt"].curve()
    for target in (10, 12, 15, 18):
        choice = gmid.pick(table, CURRENT_A, target, 2.5, 4)
        say(f"gm/ID {target}: VGS {choice.vgs_v:.3f} V, {choice.id_per_um * 1e6:.2f} uA/um, {choice.fingers} x 2.5 um")
        assert choice.fingers % 4 == 0
        assert choice.w_um == pytest.approx(choice.fingers * 2.5)
        assert choice.w_um * choice.id_per_um >= CURRENT_A
        assert (choice.w_um - 4 * 2.5) * choice.id_per_um < CURRENT_A
        assert choice.gm_s == pytest.approx(target * CURRENT_A)
    low = gmid.pick(table, CURRENT_A, 10, 2.5, 4)
    high = gmid.pick(table, CURRENT_A, 18, 2.5, 4)
    assert low.vgs_v > high.vgs_v


def test_pick_by_density_agrees(device_tables):
    table = device_tables["sg13_lv_nmos", "tt"].curve()
    say("picking by current density")
    by_ratio = gmid.pick(table, CURRENT_A, 12, 2.5, 4)
    by_density = gmid.pick(table, CURRENT_A, None, 2.5, 4, id_per_um=by_ratio.id_per_um)
    assert by_density.vgs_v == pytest.approx(by_ratio.vgs_v, abs=1e-6)
    assert by_density.fingers == by_ratio.fingers


def test_pick_refuses_targets_outside_the_curve(device_tables):
    table = device_tables["sg13_lv_nmos", "tt"].curve()
    say("asking for gm/ID above the peak, below the strong-inversion end, and a density above the sweep")
    with pytest.raises(ValueError, match="above the table's maximum"):
        gmid.pick(table, CURRENT_A, table.gm_id.max() + 1, 2.5, 4)
    with pytest.raises(ValueError, match="below the table's minimum"):
        gmid.pick(table, CURRENT_A, table.gm_id.min() / 2, 2.5, 4)
    with pytest.raises(ValueError, match="above the swept maximum"):
        gmid.pick(table, CURRENT_A, None, 2.5, 4, id_per_um=table.id_per_um.max() * 2)
    with pytest.raises(ValueError, match="2.5 um fingers"):
        gmid.pick(table, CURRENT_A, 12, 5.0, 4)


# ngspice output and stored files that must fail

def test_hand_written_sweep_parses(tiny_grid):
    say("parsing the hand-written sweep of 3 x 2 points")
    arrays = read_tiny("tiny_good.txt")
    assert arrays["gm_s"].shape == (3, 2, 1)
    assert arrays["cjs_f"][1, 1, 0] == pytest.approx(5e-14)
    assert arrays["gm_s"][2, 1, 0] == pytest.approx(1e-2 + 1e-9)


@pytest.mark.parametrize("name, words", [
    ("absent.txt", "missing"),
    ("tiny_short.txt", "holds 5 points, the run asked for 6"),
    ("tiny_garbled.txt", "line 5: '1.0e-1x' is not a number"),
    ("tiny_columns.txt", "line 4 has 17 columns"),
    ("tiny_grid.txt", "do not follow the sweep grid"),
])
def test_bad_sweep_output_is_named(tiny_grid, name, words):
    say(f"reading {name}")
    with pytest.raises(InputError, match=name.replace(".", r"\.")) as caught:
        read_tiny(name)
    assert words in caught.value.problem


def test_ngspice_error_in_log_is_named():
    say("reading an ngspice log with an error")
    with pytest.raises(InputError, match="ngspice_error.txt") as caught:
        ngspice.check_log(CASES / "ngspice_error.txt")
    assert "no such vector" in caught.value.problem


def test_missing_table_is_named(tmp_path):
    say("loading a table that was never swept")
    with pytest.raises(InputError, match="sg13_lv_nmos_tt.npz") as caught:
        gmid.load("sg13_lv_nmos", "tt", tmp_path)
    assert "missing" in caught.value.problem


def test_garbled_table_is_named(tmp_path):
    say("loading a table file that is not an archive")
    path = gmid.table_path("sg13_lv_nmos", "tt", tmp_path)
    path.write_text("not a table\n")
    with pytest.raises(InputError, match="sg13_lv_nmos_tt.npz") as caught:
        gmid.load("sg13_lv_nmos", "tt", tmp_path)
    assert "not a readable device table" in caught.value.problem


@pytest.mark.parametrize("damage, words", [("drop", "not a readable device table"), ("nan", "not a number"),
                                           ("shape", "has shape"), ("swap", "holds sg13_lv_pmos")])
def test_damaged_table_is_named(device_tables, tmp_path, damage, words):
    source = device_tables["sg13_lv_nmos", "tt"].path
    with np.load(source) as stored:
        content = {name: stored[name] for name in stored.files}
    if damage == "drop":
        del content["sid_a2_hz"]
    elif damage == "nan":
        content["gm_s"] = content["gm_s"].copy()
        content["gm_s"][10, 3, 1, 2, 1] = np.nan
    elif damage == "shape":
        content["cgs_f"] = content["cgs_f"][:, :-1]
    else:
        content["meta"] = np.array(str(content["meta"]).replace("sg13_lv_nmos", "sg13_lv_pmos"))
    path = gmid.table_path("sg13_lv_nmos", "tt", tmp_path)
    np.savez(path, **content)
    say(f"loading a table with damage '{damage}'")
    with pytest.raises(InputError, match="sg13_lv_nmos_tt.npz") as caught:
        gmid.load("sg13_lv_nmos", "tt", tmp_path)
    assert words in caught.value.problem


def test_failed_run_leaves_no_table(tmp_path, monkeypatch):
    say("sweeping a device that the kit lacks")
    monkeypatch.setattr(gmid, "DEVICES", {"sg13_lv_nmos_absent": 1})
    with pytest.raises(InputError, match=r"\.(exe\.)?log"):
        gmid.sweep(devices=("sg13_lv_nmos_absent",), corners=("tt",), folder=tmp_path, jobs=1)
    assert not list(tmp_path.glob("*.npz")) and not list(tmp_path.glob("*.tmp"))
    assert not (tmp_path / "index.json").exists()


def test_unknown_corner_is_refused(tmp_path):
    say("asking for corner xx")
    with pytest.raises(InputError, match="unknown corner 'xx'"):
        gmid.sweep(corners=("xx",), folder=tmp_path)
    assert not list(tmp_path.iterdir())


# Slices of one size

@pytest.mark.parametrize("corner, current_a, vds_v, length_um, fingers, vsb_v", [
    ("tt", 2.55e-3, 0.6, 0.13, 88, 0.0), ("ss_hot", 2.4e-3, 0.6, 0.18, 32, 0.47), ("ff_cold", 80e-6, 0.5, 0.13, 2, 0.0)])
def test_slice_gives_what_the_table_gives(device_tables, corner, current_a, vds_v, length_um, fingers, vsb_v):
    tables = device_tables["sg13_lv_nmos", corner]
    piece = gmid.Slice(tables, length_um, fingers)
    vgs = piece.vgs_for(current_a, vds_v, vsb_v)
    expected = tables.vgs_for(current_a, vds_v, length_um, fingers, vsb_v)
    say(f"{corner}, {fingers} fingers at L {length_um} um: VGS {vgs:.6f} V from the slice, {expected:.6f} V from the table")
    assert vgs == pytest.approx(expected, abs=1e-8)
    found, reference = piece.at(vgs, vds_v, vsb_v), tables.at(vgs, vds_v, length_um, fingers, vsb_v)
    for name in ("id_a", "gm_s", "gdo_s", "cjd_f", "cjs_f", "cgs_f", "sid_a2_hz"):
        assert getattr(found, name) == pytest.approx(getattr(reference, name), rel=1e-12)


def test_slice_refuses_a_point_off_its_table(device_tables):
    piece = gmid.Slice(device_tables["sg13_lv_nmos", "tt"], 0.13, 88)
    for point in ((0.6, 0.6, 1.001), (0.6, -0.001, 0.0), (1.201, 0.6, 0.0)):
        say(f"asking the slice for VGS, VDS, VSB {point}")
        with pytest.raises(ValueError, match="never extrapolated"):
            piece.at(*point)
    with pytest.raises(ValueError, match="outside the sg13_lv_nmos table"):
        piece.vgs_for(1.0, 0.6, 0.0)
