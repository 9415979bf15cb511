"""Specification and corner list tests."""

import tomllib
from pathlib import Path

import pytest

from yucsize import kit, spec
from yucsize.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "spec"
LOCKED = ROOT / "signoff" / "uwb_lna.limits.toml"

# Spec key and locked row for each limit
ROWS = {
    "s11_max_db": ("s11", "max"),
    "gain_min_db": ("gain", "min"),
    "nf_max_db": ("nf", "max"),
    "idd_max_ma": ("idd", "max"),
    "iip3_min_dbm": ("iip3", "min"),
    "t_ready_max_ns": ("startup", "max"),
    "s12_max_db": ("s12", "max"),
    "ipd_max_ua": ("ipd", "max"),
    "imbalance_max_db": ("imbalance", "max"),
    "dac_dnl_max_lsb": ("dac_dnl", "max"),
}


@pytest.fixture(scope="module")
def locked():
    return tomllib.loads(LOCKED.read_text())


def test_limits_match_the_locked_table(locked):
    limits = spec.load_spec()["limits"]
    rows = {row["name"]: row for row in locked["spec"]}
    assert set(limits) == set(ROWS)
    for key, (name, bound) in ROWS.items():
        print(f"{key} = {limits[key]} against {name}.{bound} = {rows[name][bound]}", flush=True)
        assert limits[key] == rows[name][bound]


def test_block_parameters_match_every_corner(locked):
    data = spec.load_spec()
    wanted = {
        "f_low": data["band"]["f_low_hz"],
        "f_high": data["band"]["f_high_hz"],
        "f_tone": data["band"]["f_tone_hz"],
        "rs_diff": data["source"]["rs_diff_ohm"],
        "cmix": data["load"]["cmix_f"],
        "iref": data["bias"]["iref_a"],
    }
    assert data["kit"] == locked["kit"]
    for corner in locked["corner"]:
        print(f"corner {corner['name']}", flush=True)
        for name, value in wanted.items():
            assert corner["params"][name] == pytest.approx(value, rel=1e-12), name


def test_corners_match_the_locked_table(locked):
    corners = spec.load_corners()
    assert list(corners) == [corner["name"] for corner in locked["corner"]]
    sections = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}
    for row in locked["corner"]:
        corner = corners[row["name"]]
        print(f"corner {corner.name}: {corner.mos}, {corner.res}, {corner.cap}, {corner.temp_c} C, {corner.vdd_v} V", flush=True)
        assert corner.mos == f"mos_{row['process']}"
        assert corner.res == f"res_{sections[row.get('res', 'typ')]}"
        assert corner.cap == f"cap_{sections[row.get('cap', 'typ')]}"
        assert corner.temp_c == row["temp"]
        assert corner.vdd_v == row["vdd"]
        assert corner.topmetal_rsh_factor == row["params"]["topmetal_rsh_factor"]


def test_wrong_kit_is_refused():
    print("kit nokit", flush=True)
    with pytest.raises(InputError, match="unknown kit 'nokit'") as caught:
        spec.load_spec(CASES / "nokit.yaml")
    assert "nokit.yaml" in str(caught.value)
    with pytest.raises(InputError, match="unknown kit"):
        kit.require("nokit")


@pytest.mark.parametrize("case, words", [
    ("no_kit_key.yaml", "names no kit"),
    ("garbled.yaml", "not valid YAML"),
    ("absent.yaml", "cannot be read"),
])
def test_bad_spec_names_its_file(case, words):
    print(f"spec case {case}", flush=True)
    with pytest.raises(InputError, match=words) as caught:
        spec.load_spec(CASES / case)
    assert case in str(caught.value)


@pytest.mark.parametrize("case, words", [
    ("corners_bad_section.yaml", "mos_xx"),
    ("corners_missing_key.yaml", "vdd_v"),
    ("garbled.yaml", "not valid YAML"),
])
def test_bad_corner_list_names_its_file(case, words):
    print(f"corner case {case}", flush=True)
    with pytest.raises(InputError, match=words) as caught:
        spec.load_corners(CASES / case)
    assert case in str(caught.value)


def test_unknown_corner_is_refused():
    print("corner xx", flush=True)
    with pytest.raises(InputError, match="unknown corner 'xx'"):
        spec.corner("xx")
