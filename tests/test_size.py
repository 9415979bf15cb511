"""Sizing record tests."""

import re
import subprocess
from pathlib import Path

import pytest

from yucsize import block, gmid, invariants, kit, passives, replica, size, spec
from yucsize import record as sizing
from yucsize.errors import InputError

CASES = Path(__file__).parent / "cases" / "size"
NF_MISS = pytest.mark.xfail(strict=True, reason=(
    "miss: the joint sizing predicts 4.30 dB at ss_hot, 0.5 dB past the 3.8 dB NF target; signoff/pending gives the "
    "NF shares that set it"))


def say(text):
    print(text, flush=True)


@pytest.fixture(scope="module")
def fresh(device_tables, tmp_path_factory):
    """The record that make size wrote under build/views, or one written here when it has not run."""
    if size.OUT.is_file():
        say(f"reading the record of make size, {size.OUT}")
        return sizing.load(size.OUT)
    folder = tmp_path_factory.mktemp("size")
    say("writing a fresh record")
    assert size.main(["--out", str(folder / "sizing.yaml"), "--runs", str(folder / "runs")]) == 0
    return sizing.load(folder / "sizing.yaml")


# Fresh record

def test_fresh_record_holds_every_corner_current(fresh):
    currents = sizing.half_currents(fresh)
    say(f"half currents: {currents}")
    assert set(currents) == {"tt", "ss_hot", "ff_cold"}
    deviations = replica.tracking(currents)
    say(f"against tt: {deviations}")
    totals, past = passives.budget(currents, float(spec.load_spec()["current"]["bias_max_ma"]))
    say(f"supply at each corner: {totals}")
    assert past == []


def test_fresh_record_holds_the_invariants(fresh, tmp_path):
    path = sizing.write(tmp_path / "sizing.yaml", fresh, ["fresh record of tests/test_size.py"])
    broken = invariants.report(invariants.check(path))
    assert broken == []


def test_fresh_record_meets_the_gain_target(fresh):
    predicted = fresh["network"]["predicted"]
    say(f"predicted least gain: {predicted['gain_least_db']}")
    assert min(predicted["gain_least_db"].values()) >= passives.TARGETS["gain_db"]


@pytest.mark.xfail(strict=True, reason=(
    "miss: the joint sizing holds S11 at -11.60 dB at ss_hot, 0.9 dB short of the -12.5 dB target, while it holds "
    "the gain and seeks NF; signoff/pending keeps the row"))
def test_fresh_record_meets_the_s11_target(fresh):
    predicted = fresh["network"]["predicted"]
    say(f"predicted worst S11: {predicted['s11_worst_db']}")
    assert max(predicted["s11_worst_db"].values()) <= passives.TARGETS["s11_db"]


@pytest.mark.xfail(strict=True, reason=(
    "miss: the gain spans 6.2 dB over the band at tt, past the 4 dB flatness the search aims for; signoff/pending "
    "keeps the row"))
def test_fresh_record_holds_the_gain_flat(fresh):
    predicted = fresh["network"]["predicted"]
    spans = {name: predicted["gain_greatest_db"][name] - value for name, value in predicted["gain_least_db"].items()}
    say(f"gain span over the band: {spans}")
    assert max(spans.values()) <= passives.RIPPLE_DB


@pytest.mark.xfail(strict=True, reason=(
    "miss: VB and the gates settle in 96.3 ns at ss_hot with the least Cbyp tried, past the 75 ns left after the "
    "25 ns reserve for the DAC gate line and the mirror; signoff/pending keeps the row"))
def test_fresh_record_meets_the_startup_share(fresh):
    predicted = fresh["network"]["predicted"]
    say(f"predicted start-up: {predicted['startup_ns']}")
    assert predicted["startup_ns"]["ss_hot"] <= (passives.STARTUP_TARGET_S - passives.STARTUP_RESERVE_S) * 1e9


@NF_MISS
def test_fresh_record_meets_the_nf_target(fresh):
    predicted = fresh["network"]["predicted"]
    say(f"predicted NF at ss_hot {predicted['nf_ss_hot_db']} dB; shares {predicted['nf_shares_ss_hot']}")
    assert predicted["nf_ss_hot_db"] <= passives.TARGETS["nf_db"]


def test_fresh_record_holds_its_nf_shares(fresh):
    predicted = fresh["network"]["predicted"]
    factor = 10 ** (predicted["nf_ss_hot_db"] / 10)
    shares = sum(predicted["nf_shares_ss_hot"].values()) + predicted["nf_shares_rest_ss_hot"]
    say(f"F - 1 {factor - 1:.3f} from NF; shares add to {shares:.3f}")
    assert shares == pytest.approx(factor - 1, abs=0.01)


def test_every_device_stands_on_its_own(fresh):
    devices = fresh["devices"]
    say(f"devices: {devices}")
    for name in ("M1", "M2", "Mb", "Mbc", "Mbk", "dummy"):
        assert {"model", "w_um", "l_um", "fingers"} <= set(devices[name])
        assert devices[name]["w_um"] == pytest.approx(devices[name]["fingers"] * gmid.FINGER_W_UM)
    assert devices["M1"]["fingers"] % (2 * devices["M1"]["units"]) == 0
    for name in ("M1", "M2", "replica", "network", "spirals", "stand_in"):
        assert fresh["reasons"][name]


def test_every_element_lies_in_its_band(fresh):
    elements = fresh["network"]["elements"]
    for name, band in fresh["network"]["bands"].items():
        say(f"{name}: {elements[name]:.4g} in {band[0]:.4g} to {band[1]:.4g}")
        assert passives.within(elements[name], band)


def test_bias_point_meets_the_current(device_tables, fresh):
    bias, m1 = fresh["bias"]["M1"], fresh["devices"]["M1"]
    say(f"M1 bias: {bias}")
    point = device_tables["sg13_lv_nmos", "tt"].at(bias["vgs_v"], bias["vds_v"], m1["l_um"], m1["fingers"])
    assert point.id_a * 1e3 == pytest.approx(bias["id_ma"], rel=0.01)
    assert point.gm_s / point.id_a == pytest.approx(bias["gm_id"], rel=0.01)


# Supply budget

@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
@pytest.mark.parametrize("highest, refused", [(2.55, False), (2.5501, True), (2.549, False)])
def test_supply_budget_just_inside_and_past(order, highest, refused):
    currents = dict(zip(order, (2.40, 2.45, highest)))
    totals, past = passives.budget(currents, 0.3)
    result = invariants.supply(currents, 0.3)
    say(f"{currents}: {totals}, refused {past}; {result.figure}")
    assert bool(past) == refused == result.broken
    assert max(totals.values()) == pytest.approx(2 * highest + 0.3)
    assert f"at {order[-1]}" in result.figure


@pytest.mark.parametrize("currents, words", [
    ({}, "no corner"),
    ({"tt": -2.5}, "tt must be a positive number"),
    ({"tt": "2.5"}, "tt must be a positive number"),
    ({"tt": float("nan")}, "tt must be a positive number"),
])
def test_garbled_budget_is_refused(currents, words):
    with pytest.raises(ValueError, match=words):
        passives.budget(currents, 0.3)


def test_record_past_the_supply_target_is_refused(tmp_path):
    record = sizing.load(sizing.RECORD)
    for highest, broken in ((2.5499, False), (2.5501, True)):
        record["bias"]["half"]["id_ma"] = {"tt": 2.5, "ss_hot": 2.49, "ff_cold": highest}
        path = sizing.write(tmp_path / "sizing.yaml", record, ["case of tests/test_size.py"])
        results = {result.name: result for result in invariants.check(path)}
        say(f"ff_cold at {highest} mA: {results['supply current within its target'].figure}")
        assert results["supply current within its target"].broken == broken


# Bands

@pytest.mark.parametrize("name", list(passives.RANGES) + ["ls_h", "rg_ohm", "cbyp_f"])
def test_each_band_edge_just_inside_and_past(name):
    record = sizing.load(sizing.RECORD)
    low, high = record["network"]["bands"][name]
    for band in ([low, high], [high, low]):
        say(f"{name}: band {band}")
        assert passives.within(low * 1.001, band) and passives.within(high * 0.999, band)
        assert not passives.within(low * 0.999, band) and not passives.within(high * 1.001, band)


@pytest.mark.parametrize("band, value, words", [
    ([1.0], 1.0, "two edges"),
    ([1.0, "2"], 1.5, "not a number"),
    ([1.0, float("nan")], 1.5, "not a number"),
    ([1.0, 2.0], None, "not a number"),
])
def test_garbled_band_is_refused(band, value, words):
    with pytest.raises(ValueError, match=words):
        passives.within(value, band)


# Second decks

def test_half_current_against_a_second_deck(tmp_path):
    """Simulate one half at ff_cold under the replica loop from a deck written apart from the template."""
    record = sizing.load(sizing.RECORD)
    devices, loop = record["devices"], record["bias"]["replica"]
    spiral = block.spirals(record)["ls"]
    values = {
        "m1_w": devices["M1"]["w_um"], "m1_l": devices["M1"]["l_um"], "m1_f": devices["M1"]["fingers"],
        "m2_w": devices["M2"]["w_um"], "m2_l": devices["M2"]["l_um"], "m2_f": devices["M2"]["fingers"],
        "mb_w": devices["Mb"]["w_um"], "mb_f": devices["Mb"]["fingers"],
        "mbc_w": devices["Mbc"]["w_um"], "mbc_l": devices["Mbc"]["l_um"], "mbc_f": devices["Mbc"]["fingers"],
        "mbk_w": devices["Mbk"]["w_um"], "mbk_f": devices["Mbk"]["fingers"],
        "source": loop["source_ua"] * 1e-6, "sink": loop["sink_ua"] * 1e-6, "rlvl": loop["rlvl_ohm"] * 0.9,
        "rls": spiral.r_dc_ohm * kit.spiral_factor(0.9, -40),
    }
    deck = (CASES / "half_ff_cold.sp").read_text()
    for name, value in values.items():
        deck = re.sub(rf"\b{name}=[0-9.e-]+", f"{name}={value:.9g}", deck, count=1)
    folder = kit.prepare_run_dir(tmp_path / "run")
    (folder / "half_ff_cold.sp").write_text(deck)
    say("simulating one half at ff_cold from the second deck")
    done = subprocess.run(["ngspice", "-b", "half_ff_cold.sp"], cwd=folder, env=kit.ngspice_env(), capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    found = dict(re.findall(r"^(\S+)\s*=\s*(\S+)$", done.stdout, re.M))
    current_ma = float(found["i(vsense)"]) * 1e3
    say(f"second deck: {current_ma:.4f} mA, VB {found['v(vb)']} V; record: {record['bias']['half']['id_ma']['ff_cold']} mA")
    assert current_ma == pytest.approx(record["bias"]["half"]["id_ma"]["ff_cold"], rel=0.01)


def test_record_bias_against_a_whole_device_run(tmp_path):
    """Simulate M1 as recorded, all fingers, and compare with the table's scaled figures."""
    record = sizing.load(sizing.RECORD)
    m1, bias = record["devices"]["M1"], record["bias"]["M1"]
    deck = (CASES / "m1_op.sp").read_text()
    for name, value in (("w_um", m1["w_um"]), ("l_um", m1["l_um"]), ("fingers", m1["fingers"]), ("vgs", bias["vgs_v"]),
                        ("vds", bias["vds_v"])):
        deck = re.sub(rf"\b{name}=[0-9.]+", f"{name}={value:g}", deck, count=1)
    folder = kit.prepare_run_dir(tmp_path / "run")
    (folder / "m1_op.sp").write_text(deck)
    say(f"simulating M1 at VGS {bias['vgs_v']} V")
    done = subprocess.run(["ngspice", "-b", "m1_op.sp"], cwd=folder, env=kit.ngspice_env(), capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    # Read the drain current and gm
    values = dict(re.findall(r"^(\S+)\s*=\s*(\S+)$", done.stdout, re.M))
    current = float(values["-i(vd)"])
    gm = float(values["@n.xm1.nsg13_lv_nmos[gm]"])
    say(f"ngspice: {current * 1e3:.4f} mA and {gm * 1e3:.3f} mS; record: {bias['id_ma']} mA and {bias['gm_ms']} mS")
    assert current * 1e3 == pytest.approx(bias["id_ma"], rel=0.03)
    assert gm * 1e3 == pytest.approx(bias["gm_ms"], rel=0.03)


@pytest.mark.parametrize("case, words", [
    ("absent_tables", "is missing"),
    ("garbled_tables", "not a readable device table"),
])
def test_bad_table_names_its_file(case, words, tmp_path):
    say(f"table case {case}")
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


def test_missing_estimates_are_refused(tmp_path):
    say("sizing with no estimates file")
    out = tmp_path / "sizing.yaml"
    assert size.main(["--estimates", str(tmp_path / "absent.yaml"), "--out", str(out),
                      "--runs", str(tmp_path / "runs")]) == 2
    assert not out.exists()
