"""Input match and gain tests."""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import yaml

from yucsize import block, kit, spec
from yucsize.equations import half, match
from yucsize.errors import InputError

CASE = Path(__file__).resolve().parent / "cases" / "invariants" / "record.yaml"
CORNERS = ("tt", "ss_hot", "ff_cold")
CBYP_STEP_DB = 0.1


def say(text):
    print(text, flush=True)


@pytest.fixture(scope="module")
def record():
    return yaml.safe_load(CASE.read_text())


@pytest.fixture(scope="module")
def halves(record):
    return {name: block.half(record, name, CASE) for name in CORNERS}


# Closed forms against the nodal network
def test_closed_forms_match_the_nodal_network(halves):
    item = halves["tt"]
    core = match.Match(item.elements, item.m1, item.m2)
    nodal = half.HalfCircuit(item.elements, item.m1, item.m2)
    for frequency in half.band_grid():
        gain, expected = core.gain(frequency), 2 * nodal.noise_factor(frequency).gain
        assert abs(gain / expected - 1) < 1e-9, f"gain {gain} against the nodal {expected} at {frequency:g} Hz"
    pair = match.pair(item.elements, item.m1, item.m2, item.mb, item.cbyp_f, 4e9)
    say(f"tt, 4 GHz: S11 {core.s11(4e9):.5f} from one half, Sdd11 {pair.sdd11:.5f} from both halves on VB")
    assert abs(pair.sdd11 - core.s11(4e9)) < 1e-9


# S11 at the three corners (DR8)
def test_s11_at_three_corners(halves):
    worst = {}
    for name, item in halves.items():
        figures = match.Match(item.elements, item.m1, item.m2).figures()
        worst[name], frequency = figures.worst_s11
        say(f"{name}: worst S11 {worst[name]:.2f} dB at {frequency / 1e9:.3f} GHz, gm {item.m1.gm_s * 1e3:.2f} mS, "
            f"Cex {item.elements.cex_f * 1e15:.1f} fF, spiral Q {item.elements.spiral_q:.2f}")
    limit = spec.load_spec()["limits"]["s11_max_db"]
    assert all(value <= limit for value in worst.values())

    # The corners must differ, or the corner models are not reaching the match
    assert max(worst.values()) - min(worst.values()) > 0.3
    corner = match.worst_corner(worst)
    say(f"worst corner {corner} at {worst[corner]:.2f} dB")

    # List the worst corner first, then last
    others = [name for name in worst if name != corner]
    for order in ([corner, *others], [*others, corner]):
        assert match.worst_corner({name: worst[name] for name in order}) == corner


@pytest.mark.parametrize("values, pick, expected", [
    ({"a": -12.0, "b": -11.0}, max, "b"),
    ({"b": -11.0, "a": -12.0}, max, "b"),
    ({"a": 18.0, "b": 17.0}, min, "b"),
    ({"b": 17.0, "a": 18.0}, min, "b"),
    ({"a": -11.0, "b": -11.0}, max, "a"),
])
def test_worst_corner_picks_by_value(values, pick, expected):
    assert match.worst_corner(values, pick) == expected


@pytest.mark.parametrize("values", [{}, {"a": math.nan}, {"a": "low"}])
def test_worst_corner_refuses_bad_values(values):
    with pytest.raises(ValueError):
        match.worst_corner(values)


@pytest.mark.parametrize("s11, gain, worst, least, greatest", [
    ([-12.0, -10.0], [15.0, 14.0], (-10.0, 5e9), (14.0, 5e9), (15.0, 3.1e9)),
    ([-10.0, -12.0], [14.0, 15.0], (-10.0, 3.1e9), (14.0, 3.1e9), (15.0, 5e9)),
])
def test_figures_pick_their_points(s11, gain, worst, least, greatest):
    figures = match.Figures(np.array([3.1e9, 5e9]), np.array(s11), np.array(gain))
    assert (figures.worst_s11, figures.least_gain, figures.greatest_gain) == (worst, least, greatest)


# Cbyp and the differential match (DR11)
def test_cbyp_does_not_move_sdd11(halves):
    item = halves["tt"]
    moved_dd, moved_cc = [], []
    for frequency in half.band_grid():
        low, high = (match.pair(item.elements, item.m1, item.m2, item.mb, cbyp, frequency)
                     for cbyp in (item.cbyp_f, 10 * item.cbyp_f))
        moved_dd.append(20 * math.log10(abs(high.sdd11) / abs(low.sdd11)))
        moved_cc.append(abs(high.scc11 - low.scc11))
    say(f"Cbyp {item.cbyp_f * 1e12:.2f} pF to {10 * item.cbyp_f * 1e12:.1f} pF: Sdd11 moves at most "
        f"{max(map(abs, moved_dd)):.2e} dB, Scc11 at most {max(moved_cc):.2e}")
    assert max(map(abs, moved_dd)) < CBYP_STEP_DB

    # Cbyp sits in the common mode, so the network does hold it
    assert max(moved_cc) > 1e-6


def test_pair_refuses_a_bad_cbyp(halves):
    item = halves["tt"]
    for value in (0.0, -1e-12, math.nan):
        with pytest.raises(ValueError):
            match.pair(item.elements, item.m1, item.m2, item.mb, value, 4e9)


# Corner values of the passives
def test_corner_factors_from_the_kit():
    # TopMetal2 TC1 3800 ppm/K: 1.1 (1 + 3800e-6 * 58) = 1.3424 at 85 C, 0.9 (1 - 3800e-6 * 67) = 0.6709 at -40 C
    assert kit.spiral_factor(1.1, 85) == pytest.approx(1.3424, abs=1e-4)
    assert kit.spiral_factor(0.9, -40) == pytest.approx(0.6709, abs=1e-4)
    assert kit.mim_factor("cap_wcs") == pytest.approx(1.1)
    assert kit.mim_factor("cap_bcs") == pytest.approx(0.9)
    assert kit.rppd_factor("res_wcs") == pytest.approx(286 / 260)
    assert kit.rppd_factor("res_bcs") == pytest.approx(234 / 260)

    elements = half.Elements(rs_ohm=50, lp_h=2e-9, cp_f=1e-12, cpad_f=0, cc_f=1e-12, lg_h=5e-9, cgnet_f=0,
                             rg_ohm=5e3, cex_f=1e-13, ls_h=5e-10, ll_h=2e-9, rl_ohm=300, cmix_f=1e-13, spiral_q=15,
                             mim_q=50, q_frequency_hz=4e9)
    hot = match.at_corner(elements, spec.corner("ss_hot"))
    say(f"ss_hot: Cp {hot.cp_f * 1e12:.3f} pF, RL {hot.rl_ohm:.1f} ohm, spiral Q {hot.spiral_q:.3f}")
    assert hot.cp_f == pytest.approx(1.1e-12) and hot.rl_ohm == pytest.approx(330)
    assert hot.spiral_q == pytest.approx(15 / 1.34244)
    assert match.at_corner(elements, spec.corner("tt")) == elements


@pytest.mark.parametrize("text, words", [
    (None, "cannot be read"),
    (".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n", "no .param cap_carea in section cap_wcs"),
    (".LIB cap_wcs\n.param cap_carea = 1.1*x\n.ENDL cap_wcs\n", "not a product of numbers"),
    (".LIB cap_wcs\n.param cap_carea = -1.0\n.ENDL cap_wcs\n", "not a positive number"),
])
def test_corner_library_faults_fail(tmp_path, monkeypatch, text, words):
    models = tmp_path / "nokit" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    if text is not None:
        (models / "cornerCAP.lib").write_text(text)
    monkeypatch.setattr(kit, "models_dir", lambda: models)
    kit.section_param.cache_clear()
    try:
        with pytest.raises(InputError, match=words):
            kit.section_param("cornerCAP.lib", "cap_wcs", "cap_carea")
    finally:
        kit.section_param.cache_clear()


# Equation 4's load and the omega_T error
def test_omega_t_error_by_hand(halves):
    item = halves["tt"]
    ct = item.m1.cgs_total_f + item.elements.cex_f
    elements = replace(item.elements, ls_h=1.05 * 50 * ct / item.m1.gm_s)
    assert match.omega_t_ls_error(elements, item.m1) == pytest.approx(0.05, abs=1e-12)


# Bands of the sized elements
def test_ls_band_holds_omega_t(record):
    values = block.network(record, CASE)
    tt = block.half(record, "tt", CASE, values=values)
    for edge in record["network"]["bands"]["ls_h"]:
        elements = replace(tt.elements, ls_h=edge)
        error = match.omega_t_ls_error(elements, tt.m1)
        say(f"Ls at its band edge {edge * 1e12:.1f} pH: omega_T Ls = {1 + error:.4f} Rs")
        assert abs(error) <= match.OMEGA_T_TOLERANCE + 0.005
