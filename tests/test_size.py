"""Sizing record tests."""

from pathlib import Path

import pytest
import yaml

from yucsize import gmid, size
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
