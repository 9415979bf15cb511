"""gm/ID sweep tests."""

from pathlib import Path

import numpy as np
import pytest

from yucsize import gmid, ngspice, spec
from yucsize.errors import InputError

CASES = Path(__file__).resolve().parent / "cases" / "gmid"
CURRENT_A = 2.55e-3


def say(text):
    print(text, flush=True)


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    say(f"sweeping {gmid.DEVICE} at tt in {folder} ...")
    result = gmid.sweep("tt", folder=folder / "run_tt", table_path=folder / "table.json")
    say(f"  {len(result.vgs_v)} points, peak gm/ID {result.gm_id.max():.2f} S/A")
    return result


def test_deck_holds_the_reference_device():
    say("rendering the tt deck")
    deck = gmid.render_deck(spec.corner("tt"), gmid.VDS_V, gmid.FINGER_W_UM, gmid.FINGERS)
    assert ".lib cornerMOSlv.lib mos_tt" in deck
    assert ".temp 27" in deck
    assert "set num_threads=1" in deck
    assert "XM1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=4" in deck
    assert "dc VG 0 1.2 0.005" in deck


def test_sweep_tt(table):
    say("checking the tt sweep")
    assert len(table.vgs_v) == gmid.POINTS == 241
    assert table.vgs_v[0] == 0 and table.vgs_v[-1] == pytest.approx(1.2)
    assert np.all(np.diff(table.id_a) > 0)
    assert 20 < table.gm_id.max() < 40
    assert table.path.is_file()
    assert not table.path.with_name(table.path.name + ".tmp").exists()


def test_pick_sizes_in_finger_units(table):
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


def test_pick_by_density_agrees(table):
    say("picking by current density")
    by_ratio = gmid.pick(table, CURRENT_A, 12, 2.5, 4)
    by_density = gmid.pick(table, CURRENT_A, None, 2.5, 4, id_per_um=by_ratio.id_per_um)
    assert by_density.vgs_v == pytest.approx(by_ratio.vgs_v, abs=1e-6)
    assert by_density.fingers == by_ratio.fingers


def test_pick_refuses_gm_id_above_maximum(table):
    say("asking for gm/ID above the peak")
    with pytest.raises(ValueError, match="above the table's maximum"):
        gmid.pick(table, CURRENT_A, table.gm_id.max() + 1, 2.5, 4)


def test_pick_refuses_gm_id_below_minimum(table):
    say("asking for gm/ID below the strong-inversion end")
    with pytest.raises(ValueError, match="below the table's minimum"):
        gmid.pick(table, CURRENT_A, table.gm_id.min() / 2, 2.5, 4)


def test_pick_refuses_density_above_maximum(table):
    say("asking for a current density above the sweep")
    with pytest.raises(ValueError, match="above the swept maximum"):
        gmid.pick(table, CURRENT_A, None, 2.5, 4, id_per_um=table.id_per_um.max() * 2)


def test_pick_refuses_another_finger_width(table):
    say("asking for 5 um fingers from a 2.5 um table")
    with pytest.raises(ValueError, match="2.5 um fingers"):
        gmid.pick(table, CURRENT_A, 12, 5.0, 4)


def test_missing_output_is_named():
    say("reading a missing sweep file")
    path = CASES / "absent.txt"
    with pytest.raises(InputError, match="absent.txt") as caught:
        gmid.read_table(path)
    assert "missing" in caught.value.problem


def test_short_output_is_named():
    say("reading a sweep file cut short")
    with pytest.raises(InputError, match="short.txt") as caught:
        gmid.read_table(CASES / "short.txt")
    assert "5 points" in caught.value.problem


def test_garbled_number_is_named():
    say("reading a sweep file with a garbled number")
    with pytest.raises(InputError, match="garbled.txt") as caught:
        gmid.read_table(CASES / "garbled.txt")
    assert "line 5" in caught.value.problem and "not a number" in caught.value.problem


def test_wrong_column_count_is_named():
    say("reading a sweep file with a short row")
    with pytest.raises(InputError, match="columns.txt") as caught:
        gmid.read_table(CASES / "columns.txt")
    assert "2 columns" in caught.value.problem


def test_ngspice_error_in_log_is_named():
    say("reading an ngspice log with an error")
    with pytest.raises(InputError, match="ngspice_error.txt") as caught:
        ngspice.check_log(CASES / "ngspice_error.txt")
    assert "no such vector" in caught.value.problem


def test_failed_run_leaves_no_table(tmp_path, monkeypatch):
    say("running a deck whose device the kit lacks")
    monkeypatch.setattr(gmid, "DEVICE", "sg13_lv_nmos_absent")
    table_path = tmp_path / "table.json"
    with pytest.raises(InputError, match=r"gmid_tt\.(exe\.)?log"):
        gmid.sweep("tt", folder=tmp_path / "run_tt", table_path=table_path)
    assert not table_path.exists()
    assert not list(tmp_path.glob("*.tmp"))


def test_unknown_corner_is_refused(tmp_path):
    say("asking for corner xx")
    with pytest.raises(InputError, match="unknown corner 'xx'"):
        gmid.sweep("xx", folder=tmp_path / "run_xx", table_path=tmp_path / "table.json")
    assert not (tmp_path / "run_xx").exists()
