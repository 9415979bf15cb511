"""MIM geometry tests."""

import json
import math

import pytest

from yucsize import mim
from yucsize.errors import InputError


@pytest.fixture
def fresh_kit_values():
    """Clear the cached kit values before and after a test that points them elsewhere."""
    mim.limits.cache_clear()
    mim.coefficients.cache_clear()
    yield
    mim.limits.cache_clear()
    mim.coefficients.cache_clear()


@pytest.mark.parametrize("capacitance", [5.38e-13, 2.18e-12, 3.3e-12, 2.2e-15, 7.9e-12])
def test_side_round_trips_within_a_grid_step(capacitance):
    side = mim.side_um(capacitance)
    back = mim.capacitance_f(side, side)
    step = mim.capacitance_f(side + mim.GRID_UM, side + mim.GRID_UM) - back
    print(f"{capacitance * 1e15:.4g} fF: side {side} um holds {back * 1e15:.4g} fF, one grid step is {step * 1e15:.3g} fF",
          flush=True)
    assert abs(round(side / mim.GRID_UM) * mim.GRID_UM - side) < 1e-9
    assert abs(back - capacitance) <= step


def test_area_and_edge_terms_of_the_kit_model():
    area, edge = mim.coefficients()
    print(f"cap_carea {area:g} F/um2, CJSW {edge:g} F/um", flush=True)
    assert area == pytest.approx(1.5e-15) and edge == pytest.approx(40e-18)
    assert mim.capacitance_f(10.0, 20.0) == pytest.approx(1.5e-15 * 200 + 2 * 40e-18 * 30)


def test_least_side_is_refused_just_past_it():
    least = mim.limits()["least_side_um"]
    at_least = mim.capacitance_f(least, least)
    just_under = mim.capacitance_f(least - mim.GRID_UM, least - mim.GRID_UM)
    print(f"least side {least} um holds {at_least * 1e15:.4g} fF; one step under holds {just_under * 1e15:.4g} fF", flush=True)
    assert least == pytest.approx(1.145)
    assert mim.side_um(at_least) == pytest.approx(least)
    with pytest.raises(ValueError, match="under the kit's least side"):
        mim.side_um(just_under)


def test_greatest_value_is_refused_just_past_it():
    greatest = mim.limits()["greatest_f"]
    print(f"greatest cmim value {greatest * 1e12:g} pF", flush=True)
    assert mim.side_um(greatest) <= math.sqrt(mim.limits()["greatest_area_um2"])
    with pytest.raises(ValueError, match="over the kit's greatest"):
        mim.side_um(greatest * 1.0001)


@pytest.mark.parametrize("value", ["2p", None, float("nan"), float("inf"), -1e-12, 0.0, True])
def test_garbled_capacitance_is_refused(value):
    print(f"capacitance {value!r}", flush=True)
    with pytest.raises(ValueError, match="cc_f must be a positive capacitance"):
        mim.side_um(value, "cc_f")


@pytest.mark.parametrize("least_side, expected", [("1.14u", 1.145), ("1.2u", 1.2)])
def test_least_side_is_the_greater_of_width_and_area(least_side, expected, tmp_path, monkeypatch, fresh_kit_values):
    params = json.loads(mim.tech_params_path().read_text())
    params["techParams"]["cmim_minLW"] = least_side
    path = tmp_path / "tech.json"
    path.write_text(json.dumps(params))
    monkeypatch.setattr(mim, "tech_params_path", lambda: path)
    print(f"cmim_minLW {least_side} and Mim_f {params['techParams']['Mim_f']} um2", flush=True)
    assert mim.limits()["least_side_um"] == pytest.approx(expected)


def test_missing_kit_parameter_names_the_file(tmp_path, monkeypatch, fresh_kit_values):
    params = json.loads(mim.tech_params_path().read_text())
    del params["techParams"]["cmim_maxC"]
    path = tmp_path / "tech.json"
    path.write_text(json.dumps(params))
    monkeypatch.setattr(mim, "tech_params_path", lambda: path)
    print("technology parameters without cmim_maxC", flush=True)
    with pytest.raises(InputError, match="tech.json: has no cmim_maxC"):
        mim.side_um(1e-12)


@pytest.mark.parametrize("card, words", [
    (None, "has no .model cmim_core"),
    (".model cmim_core C (TC1=3.6E-6 CJ=cap_carea)", "not CJ=cap_carea with a CJSW"),
    (".model cmim_core C (TC1=3.6E-6 CJ=cap_carea CJSW=forty)", "gives CJSW = 'forty'"),
])
def test_missing_or_garbled_model_card_names_the_file(card, words, tmp_path, monkeypatch, fresh_kit_values):
    path = tmp_path / "capacitors_mod.lib"
    path.write_text("* capacitors\n" + (card + "\n" if card else ""))
    monkeypatch.setattr(mim, "model_path", lambda: path)
    print(f"model card {card!r}", flush=True)
    with pytest.raises(InputError, match=words) as caught:
        mim.side_um(1e-12)
    assert str(path) in str(caught.value)


def test_absent_model_file_names_it(tmp_path, monkeypatch, fresh_kit_values):
    path = tmp_path / "absent.lib"
    monkeypatch.setattr(mim, "model_path", lambda: path)
    print("no model file", flush=True)
    with pytest.raises(InputError, match="absent.lib: cannot be read"):
        mim.capacitance_f(10.0, 10.0)
