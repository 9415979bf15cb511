"""rppd geometry tests."""

import math
import re

import pytest

from yucsize import ngspice, rppd
from yucsize import record as sizing
from yucsize.errors import InputError

# Tight enough to see the model card's second width offset, which moves Rg by 0.58 %
TOLERANCE = 0.001
PROBE_V = 1e-3

DECK = """\
* rppd of the block at res_typ, written by tests/test_rppd.py
.lib cornerRES.lib res_typ
.temp 27
{elements}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
{measures}
let point = 1
setscale point
wrdata rppd.txt {names}
.endc
.end
"""


def say(text):
    print(text, flush=True)


def block_resistors():
    """The record's Rg, RL and Rlvl in ohm."""
    record = sizing.load(sizing.RECORD)
    elements = record["network"]["elements"]
    return {"rg": elements["rg_ohm"], "rl": elements["rl_ohm"], "rlvl": record["bias"]["replica"]["rlvl_ohm"]}


@pytest.fixture
def fresh_coefficients():
    """Clear the cached model values before and after a test that points them elsewhere."""
    rppd.coefficients.cache_clear()
    yield
    rppd.coefficients.cache_clear()


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The DC resistance that ngspice gives each block resistor at its recorded size."""
    sizes = {name: (rppd.WIDTHS_UM[name], rppd.length_um(ohm, rppd.WIDTHS_UM[name], name))
             for name, ohm in block_resistors().items()}
    elements = []
    for name, (width, length) in sizes.items():
        elements += [f"V{name} {name} 0 dc {PROBE_V:g}", f"XR{name} {name} 0 0 rppd w={width:g}e-6 l={length:.10g}e-6 b=0 m=1"]
    measures = "\n".join(f"let {name} = -{PROBE_V:g}/i(v{name})" for name in sizes)
    deck = DECK.format(elements="\n".join(elements), measures=measures, names=" ".join(sizes))

    # Run once for the three sizes
    folder = tmp_path_factory.mktemp("rppd")
    say(f"running ngspice on the kit's rppd in {folder}")
    data, warnings = ngspice.run(folder, "rppd.sp", deck, "rppd.txt", ["point", *sizes], rows=1)
    for warning in warnings:
        say(f"  ngspice: {warning}")
    return {name: (width, length, float(value)) for (name, (width, length)), value in zip(sizes.items(), data[0][1:])}


@pytest.mark.parametrize("name", ["rg", "rl", "rlvl"])
def test_length_round_trips_within_a_grid_step(name):
    ohm = block_resistors()[name]
    width = rppd.WIDTHS_UM[name]
    length = rppd.length_um(ohm, width, name)
    back = rppd.resistance_ohm(width, length)
    step = rppd.resistance_ohm(width, length + rppd.GRID_UM) - back
    say(f"{name} {ohm:g} ohm at {width:g} um: {length} um holds {back:.2f} ohm, one grid step is {step:.3f} ohm")
    assert abs(round(length / rppd.GRID_UM) * rppd.GRID_UM - length) < 1e-9
    assert abs(back - ohm) <= step


@pytest.mark.parametrize("width", sorted(set(rppd.WIDTHS_UM.values())))
def test_least_length_is_refused_just_past_it(width):
    under = rppd.resistance_ohm(width, rppd.LEAST_UM - rppd.GRID_UM)
    over = rppd.resistance_ohm(width, rppd.LEAST_UM + rppd.GRID_UM)
    say(f"{width:g} um: one grid step under the least length holds {under:.2f} ohm, one step over {over:.2f} ohm")
    with pytest.raises(ValueError, match="under the least length"):
        rppd.length_um(under, width, "rg")
    assert rppd.length_um(over, width, "rg") == pytest.approx(rppd.LEAST_UM + rppd.GRID_UM)


def test_least_width_is_refused_just_past_it():
    ohm = rppd.resistance_ohm(rppd.LEAST_UM, 10.0)
    say(f"{ohm:.1f} ohm at widths {rppd.LEAST_UM - rppd.GRID_UM:g} and {rppd.LEAST_UM:g} um")
    with pytest.raises(ValueError, match="under the rppd's least"):
        rppd.length_um(ohm, rppd.LEAST_UM - rppd.GRID_UM, "rg")
    assert rppd.length_um(ohm, rppd.LEAST_UM, "rg") == pytest.approx(10.0)


@pytest.mark.parametrize("value", ["2130", "abc", None, float("nan"), float("inf"), -2130.0, 0.0, True])
def test_garbled_resistance_is_refused(value):
    say(f"resistance {value!r}")
    with pytest.raises(ValueError, match="rg's resistance in ohm must be a positive number"):
        rppd.length_um(value, 1.0, "rg")


@pytest.mark.parametrize("value", [None, "abc", float("nan"), float("inf"), -1.0, True])
def test_garbled_width_is_refused(value):
    say(f"width {value!r}")
    with pytest.raises(ValueError, match="rg's width"):
        rppd.length_um(2130.0, value, "rg")


def kit_subckt():
    """The kit's rppd subcircuit, from .subckt to .ends."""
    text = rppd.model_path().read_text()
    match = re.search(r"^\.subckt\s+rppd\b.*?^\.ends\b.*?$", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    assert match, f"{rppd.model_path()} holds no .subckt rppd"
    return match.group(0)


@pytest.mark.parametrize("edit, words", [
    ("absent", "cannot be read"),
    ("no subckt", "has no .subckt rppd"),
    ("no rzspec", "gives no rzspec"),
    ("no weff", "gives no weff"),
    ("no xw", "gives no xw"),
    ("garbled rzspec", "rzspec = '3.5.5e-6', not a number"),
    ("garbled xw", "xw = '0.0.06', not a number"),
])
def test_missing_or_garbled_model_names_the_file(edit, words, tmp_path, monkeypatch, fresh_coefficients):
    subckt = kit_subckt()
    assert "rzspec=35e-6" in subckt and "weff=w+0.006e-6" in subckt and "+xw=0.006" in subckt
    texts = {
        "no subckt": "* resistors\n",
        "no rzspec": re.sub(r"^\+rzspec=.*$", "", subckt, flags=re.M),
        "no weff": re.sub(r"^\+weff=.*$", "", subckt, flags=re.M),
        "no xw": re.sub(r"^\+xw=.*$", "", subckt, flags=re.M),
        "garbled rzspec": subckt.replace("rzspec=35e-6", "rzspec=3.5.5e-6"),
        "garbled xw": subckt.replace("+xw=0.006", "+xw=0.0.06"),
    }
    path = tmp_path / "resistors_mod.lib"
    if edit in texts:
        path.write_text(texts[edit] + "\n")
    monkeypatch.setattr(rppd, "model_path", lambda: path)
    say(f"kit model with {edit}")
    with pytest.raises(InputError, match=words) as caught:
        rppd.length_um(2130.0, 1.0, "rg")
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("name", ["rg", "rl", "rlvl"])
def test_resistance_matches_ngspice(name, simulated):
    width, length, found = simulated[name]
    expected = rppd.resistance_ohm(width, length)
    miss = expected / found - 1
    say(f"{name} w {width:g} um l {length} um: resistance_ohm {expected:.2f} ohm, ngspice {found:.2f} ohm, "
        f"{miss * 100:+.3f} %")
    assert math.isfinite(found) and found > 0
    assert abs(miss) <= TOLERANCE
