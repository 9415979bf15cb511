"""Sizing record tests."""

import re
import subprocess
from pathlib import Path

import pytest
import yaml

from yucsize import gmid, kit, size
from yucsize import record as sizing
from yucsize.errors import InputError

CASES = Path(__file__).parent / "cases" / "size"


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    print("sweeping sg13_lv_nmos at tt", flush=True)
    gmid.sweep("tt", folder=folder / "run", table_path=folder / "table.json")
    return gmid.load_table(folder / "table.json")


def test_committed_record_is_the_generators(table, tmp_path):
    out = tmp_path / "sizing.yaml"
    print("writing a fresh record", flush=True)
    assert size.main(["--table", str(table.path), "--out", str(out)]) == 0
    fresh, committed = yaml.safe_load(out.read_text()), yaml.safe_load(sizing.RECORD.read_text())
    assert fresh == committed


def test_every_device_stands_on_its_own(table):
    data = size.size(table, 2.55e-3)
    devices = data["devices"]
    print(f"devices: {devices}", flush=True)
    for name in ("M1", "M2", "dummy"):
        assert {"w_um", "l_um", "fingers"} <= set(devices[name])
    assert devices["M1"]["fingers"] % (2 * devices["M1"]["units"]) == 0
    assert devices["M1"]["w_um"] == pytest.approx(devices["M1"]["fingers"] * gmid.FINGER_W_UM)


def test_bias_point_meets_the_current(table):
    data = size.size(table, 2.55e-3)
    bias, m1 = data["bias"]["M1"], data["devices"]["M1"]
    print(f"M1 bias: {bias}", flush=True)

    # Check the current at the recorded VGS against the table
    density = gmid.np.interp(bias["vgs_v"], table.vgs_v, table.id_per_um)
    assert density * m1["w_um"] == pytest.approx(2.55e-3, rel=0.01)
    assert 12.0 <= bias["gm_id"] < 12.0 * 1.1


@pytest.mark.parametrize("case, words", [
    ("absent.json", "is missing"),
    ("cut_short.json", "not a readable table"),
    ("wrong_columns.json", "not a gm/ID table"),
])
def test_bad_table_names_its_file(case, words, tmp_path):
    print(f"table case {case}", flush=True)
    with pytest.raises(InputError, match=words) as caught:
        gmid.load_table(CASES / case)
    assert case in str(caught.value)
    out = tmp_path / "sizing.yaml"
    assert size.main(["--table", str(CASES / case), "--out", str(out)]) == 2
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
