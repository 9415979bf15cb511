"""Sizing record tests."""

import re
import subprocess
from pathlib import Path

import pytest

from yucsize import gmid, invariants, kit, ngspice, passives, size
from yucsize import record as sizing
from yucsize.errors import InputError

CASES = Path(__file__).parent / "cases" / "size"


@pytest.fixture(scope="module")
def table(device_tables):
    return device_tables["sg13_lv_nmos", "tt"].curve()


@pytest.fixture(scope="module")
def fresh(table, tmp_path_factory):
    folder = tmp_path_factory.mktemp("size")
    print("writing a fresh record", flush=True)
    assert size.main(["--tables", str(table.path.parent), "--out", str(folder / "sizing.yaml"), "--runs", str(folder / "runs")]) == 0
    return sizing.load(folder / "sizing.yaml")


def test_fresh_record_holds_every_corner_current(fresh):
    currents = sizing.half_currents(fresh)
    print(f"half currents: {currents}", flush=True)
    assert set(currents) == {"tt", "ss_hot", "ff_cold"}
    assert sizing.highest_current(fresh)[0] == "ff_cold"
    assert currents["ss_hot"] < currents["tt"] < currents["ff_cold"]


def test_fresh_record_holds_the_invariants(fresh, tmp_path):
    path = sizing.write(tmp_path / "sizing.yaml", fresh, ["fresh record of tests/test_size.py"])
    broken = invariants.report(invariants.check(path))
    assert broken == []


def test_fresh_record_meets_the_targets(fresh):
    predicted = fresh["network"]["predicted"]
    print(f"predicted: {predicted}", flush=True)
    assert max(predicted["s11_worst_db"].values()) <= passives.TARGETS["s11_db"]
    assert min(predicted["gain_least_db"].values()) >= passives.TARGETS["gain_db"]
    assert predicted["startup_ns"]["ss_hot"] <= passives.STARTUP_TARGET_S * 1e9
    elements = fresh["network"]["elements"]
    for name, (low, high) in fresh["network"]["bands"].items():
        assert low <= elements[name] <= high, f"{name} {elements[name]:g} lies outside its band {low:g} to {high:g}"


def test_every_device_stands_on_its_own(fresh):
    data = fresh
    devices = data["devices"]
    print(f"devices: {devices}", flush=True)
    for name in ("M1", "M2", "dummy"):
        assert {"w_um", "l_um", "fingers"} <= set(devices[name])
    assert devices["M1"]["fingers"] % (2 * devices["M1"]["units"]) == 0
    assert devices["M1"]["w_um"] == pytest.approx(devices["M1"]["fingers"] * gmid.FINGER_W_UM)


def test_bias_point_meets_the_current(table, fresh):
    data = fresh
    bias, m1 = data["bias"]["M1"], data["devices"]["M1"]
    print(f"M1 bias: {bias}", flush=True)

    # Check the current at the recorded VGS against the table
    density = gmid.np.interp(bias["vgs_v"], table.vgs_v, table.id_per_um)
    assert density * m1["w_um"] == pytest.approx(2.55e-3, rel=0.01)
    assert 12.0 <= bias["gm_id"] < 12.0 * 1.1


@pytest.mark.parametrize("order", ["highest first", "highest last"])
def test_highest_current_in_either_order(order):
    currents = {"ff_cold": 3.1, "tt": 2.6, "ss_hot": 2.4} if order == "highest first" else {"tt": 2.6, "ss_hot": 2.4, "ff_cold": 3.1}
    for corners in (["tt", "ss_hot", "ff_cold"], ["ff_cold", "ss_hot", "tt"]):
        picked = sizing.highest_current({"bias": {"half": {"id_ma": currents}}}, "case", corners)
        print(f"{order}, corners {corners}: {picked}", flush=True)
        assert picked == ("ff_cold", 3.1)
    low = {"tt": 2.6, "ss_hot": 2.7, "ff_cold": 2.5}
    assert sizing.highest_current({"bias": {"half": {"id_ma": low}}}, "case")[0] == "ss_hot"


@pytest.mark.parametrize("currents, words", [
    ({"tt": 2.6, "ss_hot": 2.4}, "ff_cold must be a positive current"),
    ({"tt": 2.6, "ss_hot": 2.4, "ff_cold": -2.9}, "ff_cold must be a positive current"),
    ({"tt": 2.6, "ss_hot": "2.4 mA", "ff_cold": 2.9}, "ss_hot must be a positive current"),
    ({"tt": True, "ss_hot": 2.4, "ff_cold": 2.9}, "tt must be a positive current"),
    ({"tt": 2.6, "ss_hot": 2.4, "ff_cold": 2.9, "sf": 3.0}, "corner list lacks: sf"),
    ([2.6, 2.4, 2.9], "must map corners"),
])
def test_garbled_currents_are_refused(currents, words):
    print(f"currents {currents!r}", flush=True)
    with pytest.raises(InputError, match=words) as caught:
        sizing.highest_current({"bias": {"half": {"id_ma": currents}}}, "case.yaml")
    assert "case.yaml" in str(caught.value)


def test_half_current_against_a_second_deck(tmp_path):
    """Simulate one half at ff_cold from a deck written apart from the template."""
    record = sizing.load(sizing.RECORD)
    m1, half = record["devices"]["M1"], record["bias"]["half"]
    deck = (CASES / "half_ff_cold.sp").read_text()
    reference_a = record["bias"]["M1"]["id_ma"] * 1e-3 / half["ratio"]
    for name, value in (("w_um", m1["w_um"]), ("fingers", m1["fingers"]), ("iref", reference_a),
                        ("slice_fingers", half["replica_fingers"])):
        deck = re.sub(rf"\b{name}=[0-9.e-]+", f"{name}={value:g}", deck, count=1)
    folder = kit.prepare_run_dir(tmp_path / "run")
    (folder / "half_ff_cold.sp").write_text(deck)
    print("simulating one half at ff_cold from the second deck", flush=True)
    done = subprocess.run(["ngspice", "-b", "half_ff_cold.sp"], cwd=folder, env=kit.ngspice_env(), capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = dict(re.findall(r"^(\S+)\s*=\s*(\S+)$", done.stdout, re.M))
    current_ma = float(values["i(vsense)"]) * 1e3
    print(f"second deck: {current_ma:.4f} mA; record: {half['id_ma']['ff_cold']} mA", flush=True)
    assert current_ma == pytest.approx(half["id_ma"]["ff_cold"], rel=0.01)


@pytest.mark.parametrize("case, words", [
    ("absent_tables", "is missing"),
    ("garbled_tables", "not a readable device table"),
])
def test_bad_table_names_its_file(case, words, tmp_path):
    print(f"table case {case}", flush=True)
    folder = tmp_path / case
    if case == "garbled_tables":
        folder.mkdir()
        gmid.table_path("sg13_lv_nmos", "tt", folder).write_text("not a device table\n")
    with pytest.raises(InputError, match=words) as caught:
        gmid.load("sg13_lv_nmos", "tt", folder)
    assert f"{case}/sg13_lv_nmos_tt.npz" in str(caught.value)
    out = tmp_path / "sizing.yaml"
    assert size.main(["--tables", str(folder), "--out", str(out), "--runs", str(tmp_path / "runs")]) == 2
    assert not out.exists()


def test_record_bias_against_a_whole_device_run(tmp_path):
    """Simulate M1 as recorded, all fingers, and compare with the table's scaled figures."""
    record = sizing.load(sizing.RECORD)
    m1, bias = record["devices"]["M1"], record["bias"]["M1"]
    deck = (CASES / "m1_op.sp").read_text()
    for name, value in (("w_um", m1["w_um"]), ("fingers", m1["fingers"]), ("vgs", bias["vgs_v"]), ("vds", bias["vds_v"])):
        deck = re.sub(rf"\b{name}=[0-9.]+", f"{name}={value:g}", deck, count=1)
    folder = kit.prepare_run_dir(tmp_path / "run")
    (folder / "m1_op.sp").write_text(deck)
    print(f"simulating M1 at VGS {bias['vgs_v']} V", flush=True)
    done = subprocess.run(["ngspice", "-b", "m1_op.sp"], cwd=folder, env=kit.ngspice_env(), capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    # Read the drain current and gm
    values = dict(re.findall(r"^(\S+)\s*=\s*(\S+)$", done.stdout, re.M))
    current = float(values["-i(vd)"])
    gm = float(values["@n.xm1.nsg13_lv_nmos[gm]"])
    print(f"ngspice: {current * 1e3:.4f} mA and {gm * 1e3:.3f} mS; record: {bias['id_ma']} mA and {bias['gm_ms']} mS", flush=True)
    assert current * 1e3 == pytest.approx(bias["id_ma"], rel=0.03)
    assert gm * 1e3 == pytest.approx(bias["gm_ms"], rel=0.03)


@pytest.mark.parametrize("case, words", [
    ("half_header.txt", "should be the header vdd id vb vcas"),
    ("half_nan.txt", "'-nan' is not a number"),
    ("half_empty.txt", "holds 0 points, the run asked for 1"),
    ("half_absent.txt", "is missing"),
])
def test_bad_half_output_names_its_file(case, words):
    print(f"half output case {case}", flush=True)
    with pytest.raises(InputError, match=words) as caught:
        ngspice.read_columns(CASES / case, size.HALF_HEADER, rows=1)
    assert case in str(caught.value)
