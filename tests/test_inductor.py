"""inductor2 model tests."""

import math
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from yucsize import inductor, kit, ngspice, spec
from yucsize import record as sizing
from yucsize.errors import InputError
from yucsize.inductor import Candidate, Geometry

ROOT = Path(__file__).resolve().parent.parent
MU0 = 4e-7 * math.pi

# Sheet and via resistances of the kit's process specification (Sections 2.13 and 2.14)
SHEET_TM2, SHEET_TM1, VIA_TV2 = 0.011, 0.018, 1.1

# Default geometry of the inductor2 PCell, and its lEstim and rEstim there
DEFAULT = Geometry(2.0, 2.1, 15.48, 1)
L_ESTIM, R_ESTIM = 33.303e-12, 0.5777

# Geometries beside the record's, differing in turns and diameter
ONE_TURN = Geometry(6.0, 2.1, 180.0, 1)
OTHERS = [Geometry(8.0, 2.1, 100.0, 2),
          pytest.param(ONE_TURN, marks=pytest.mark.xfail(
              strict=True, reason="listed miss: the current-sheet expression gives 13 % more than the model for one thin "
                                  "turn, where the single-loop expression agrees with the model within 5 %")),
          Geometry(10.0, 2.1, 200.0, 4)]


def record_geometries():
    data = sizing.load(sizing.RECORD)
    return {name: inductor.from_record(data, name, sizing.RECORD) for name in inductor.SPIRALS}


def draw(geometry):
    """The kit's inductor2 PCell of a geometry, flattened, as a layout and its top cell."""
    kit.load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("spiral")
    params = {"w": f"{geometry.w_um:g}u", "s": f"{geometry.s_um:g}u", "d": f"{geometry.d_um:g}u", "nr_r": geometry.turns}
    cell = layout.create_cell("inductor2", "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0)))
    top.flatten(True)
    return layout, top


def region(layout, top, layer):
    return db.Region(top.shapes(layout.layer(layer, 0)))


def current_sheet(geometry, outer_um):
    """The current-sheet expression for an octagonal spiral (Mohan, Hershenson, Boyd and Lee, 1999), in H."""
    d_avg = (outer_um + geometry.d_um) / 2 * 1e-6
    fill = (outer_um - geometry.d_um) / (outer_um + geometry.d_um)
    return MU0 * geometry.turns ** 2 * d_avg * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill ** 2)


def lead_pair(geometry):
    """The two leads as a line of two bars at their geometric mean distance, in H."""
    thickness = 2.0 if geometry.turns > 1 else 3.0
    length = geometry.turns * geometry.w_um + (geometry.turns - 1) * geometry.s_um + 31 - geometry.w_um / 2
    layout, top = draw(geometry)
    pins = sorted(box.center().x for box in (polygon.bbox() for polygon in db.Region(top.shapes(layout.layer(27, 2))).each()))
    spacing = (pins[-1] - pins[0]) / 1000
    return MU0 / math.pi * length * 1e-6 * math.log(spacing / (0.2235 * (geometry.w_um + thickness)))


@pytest.mark.parametrize("geometry", list(record_geometries().values()) + OTHERS, ids=str)
def test_inductance_against_current_sheet(geometry):
    layout, top = draw(geometry)
    outer = region(layout, top, 134).bbox().width() / 1000
    second = current_sheet(geometry, outer) + lead_pair(geometry)
    model = inductor.model(geometry).l_h
    print(f"{geometry}: outer {outer:.2f} um, model {model * 1e9:.4f} nH, current sheet and lead line {second * 1e9:.4f} nH, "
          f"{model / second - 1:+.1%}", flush=True)
    assert abs(model / second - 1) < 0.10


def test_one_turn_against_the_loop_expression():
    """One turn as a circular loop of the octagon's mean perimeter, L = mu0 R (ln(8 R / g) - 2), plus the lead line."""
    geometry = ONE_TURN
    layout, top = draw(geometry)
    outer = region(layout, top, 134).bbox().width() / 1000
    radius = 8 * (math.sqrt(2) - 1) * (outer + geometry.d_um) / 2 / (2 * math.pi) * 1e-6
    mean_distance = 0.2235 * (geometry.w_um + 3.0) * 1e-6
    loop = MU0 * radius * (math.log(8 * radius / mean_distance) - 2) + lead_pair(geometry)
    model = inductor.model(geometry).l_h
    print(f"{geometry}: model {model * 1e9:.4f} nH, loop and lead line {loop * 1e9:.4f} nH, {model / loop - 1:+.1%}", flush=True)
    assert abs(model / loop - 1) < 0.10


@pytest.mark.xfail(strict=True, reason="listed miss: the model counts the lead pair that the PCell draws between its pins "
                                       "(15.5 pH at the default geometry), and lEstim agrees with the winding alone")
def test_inductance_against_lestim_at_the_default_geometry():
    model = inductor.model(DEFAULT)
    print(f"model {model.l_h * 1e12:.1f} pH (winding {model.parts['l_winding'] * 1e12:.1f}, leads "
          f"{model.parts['l_leads'] * 1e12:.1f}) against lEstim {L_ESTIM * 1e12:.3f} pH", flush=True)
    assert abs(model.l_h / L_ESTIM - 1) < 0.10


def test_resistance_against_restim_at_the_default_geometry():
    model = inductor.model(DEFAULT)
    print(f"model {model.r_dc_ohm * 1e3:.1f} mohm against rEstim {R_ESTIM * 1e3:.1f} mohm", flush=True)
    assert abs(model.r_dc_ohm / R_ESTIM - 1) < 0.25


def drawn_resistance(geometry, layers=("TopMetal2", "TopMetal1", "TopVia2")):
    """The DC resistance from the drawn GDS: each metal's area over width squared times its sheet, and the via arrays."""
    layout, top = draw(geometry)
    total, parts = 0.0, {}
    if "TopMetal2" in layers:
        parts["TopMetal2"] = SHEET_TM2 * region(layout, top, 134).area() / 1e6 / geometry.w_um ** 2
    if "TopMetal1" in layers:
        parts["TopMetal1"] = SHEET_TM1 * region(layout, top, 126).area() / 1e6 / geometry.w_um ** 2
    if "TopVia2" in layers:
        vias = region(layout, top, 133)
        arrays = vias.sized(600).merged().count() if not vias.is_empty() else 0
        parts["TopVia2"] = arrays * VIA_TV2 / (vias.count() / arrays) if arrays else 0.0
        print(f"  {vias.count()} TopVia2 cuts in {arrays} arrays", flush=True)
    total = sum(parts.values())
    return total, parts


@pytest.mark.parametrize("geometry", [Geometry(8.0, 2.1, 100.0, 1), Geometry(8.0, 2.1, 100.0, 2), Geometry(12.0, 2.1, 247.67, 2)],
                         ids=str)
def test_dc_resistance_against_the_drawn_path(geometry):
    hand, parts = drawn_resistance(geometry)
    model = inductor.model(geometry).r_dc_ohm
    print(f"{geometry}: drawn {hand:.4f} ohm ({', '.join(f'{key} {value:.4f}' for key, value in parts.items())}), "
          f"model {model:.4f} ohm", flush=True)
    assert abs(model / hand - 1) < 0.05


def test_topmetal2_alone_misses_the_two_turn_resistance():
    geometry = Geometry(8.0, 2.1, 100.0, 2)
    alone, _ = drawn_resistance(geometry, layers=("TopMetal2",))
    model = inductor.model(geometry).r_dc_ohm
    print(f"TopMetal2 alone {alone:.4f} ohm against the model's {model:.4f} ohm", flush=True)
    assert abs(model / alone - 1) > 0.05


# Corner scaling in ngspice (DR12)

BENCH = """\
* spiral series resistance at {corner}
.include {model}
.param topmetal_rsh_factor={factor}
.temp {temp}
Xdc a 0 0 inductor2 {instance} oxide=0
Vdc a 0 dc 1m
Xac b 0 0 inductor2 {instance} oxide=0
Vac b 0 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let rdc = -1m/i(vdc)
wrdata rdc.txt rdc
ac lin 1 4e9 4e9
let z = -1/i(vac)
let rac = real(z)
let lac = imag(z)/(2*pi*4e9)
wrdata {output} rac lac
.endc
.end
"""


def run_series(geometry, corner, folder):
    instance = " ".join(f"{key}={value}" for key, value in geometry.instance().items())
    text = BENCH.format(corner=corner.name, model=ROOT / "models" / "inductor2.spice", factor=corner.topmetal_rsh_factor,
                        temp=corner.temp_c, instance=instance, output="series.txt")
    run = folder / corner.name
    data, _ = ngspice.run(run, "series.sp", text, "series.txt", ["frequency", "rac", "lac"], rows=1)
    rdc = ngspice.read_columns(run / "rdc.txt", ["a", "rdc"], rows=1)[0][1]
    return rdc, data[0][1], data[0][2]


@pytest.mark.parametrize("geometry", [Geometry(8.0, 2.1, 100.0, 2), Geometry(12.0, 2.1, 247.67, 2)], ids=str)
def test_corner_scaling_in_ngspice(geometry, tmp_path):
    corners = spec.load_corners()
    tt = run_series(geometry, corners["tt"], tmp_path)
    print(f"tt: DC {tt[0]:.4f} ohm, 4 GHz {tt[1]:.4f} ohm, {tt[2] * 1e9:.4f} nH", flush=True)
    for name, expected in (("ss_hot", 1.342), ("ff_cold", 0.671)):
        found = run_series(geometry, corners[name], tmp_path)
        dc, ac = found[0] / tt[0], found[1] / tt[1]
        low, high = sorted((expected, math.sqrt(expected)))
        print(f"{name}: DC {found[0]:.4f} ohm ({dc:.4f} x tt), 4 GHz {found[1]:.4f} ohm ({ac:.4f} x tt, between {low:.4f} "
              f"and {high:.4f})", flush=True)
        assert abs(dc / expected - 1) < 0.01
        assert low < ac < high

        # Hold the equation core's series impedance to the same factors
        factor = inductor.corner_factor(corners[name])
        model = inductor.model(geometry)
        core = model.series(4e9, factor).real / model.series(4e9).real
        assert abs(factor / expected - 1) < 0.01 and low < core < high
        assert abs(core / ac - 1) < 1e-3


# The model file and its generator

def test_model_file_is_the_generators():
    committed = (ROOT / "models" / "inductor2.spice").read_text()
    assert committed == inductor.model_text(), "models/inductor2.spice is stale; run make commit-views"


PI_BENCH = """\
* pi model against the equation core at {corner}
.include {model}
.param topmetal_rsh_factor={factor}
.temp {temp}
X1 a 0 0 inductor2 {instance}
V1 a 0 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
ac lin 3 3.1e9 4.05e9
let z = -1/i(v1)
let zr = real(z)
let zi = imag(z)
wrdata {output} zr zi
.endc
.end
"""


@pytest.mark.parametrize("geometry", [Geometry(8.0, 2.1, 100.0, 1), Geometry(10.0, 2.1, 151.0, 3)], ids=str)
def test_pi_model_in_ngspice_matches_the_core(geometry, tmp_path):
    corner = spec.load_corners()["ss_hot"]
    instance = " ".join(f"{key}={value}" for key, value in geometry.instance().items())
    text = PI_BENCH.format(corner=corner.name, model=ROOT / "models" / "inductor2.spice", factor=corner.topmetal_rsh_factor,
                           temp=corner.temp_c, instance=instance, output="z.txt")
    data, _ = ngspice.run(tmp_path / "pi", "pi.sp", text, "z.txt", ["frequency", "zr", "zi"], rows=3)
    model = inductor.model(geometry)
    for frequency, real, imaginary in data:
        core = model.impedance_grounded(frequency, inductor.corner_factor(corner))
        print(f"{frequency / 1e9:.3f} GHz: ngspice {real:.4f}{imaginary:+.4f}j ohm, core {core.real:.4f}{core.imag:+.4f}j ohm",
              flush=True)
        assert abs(complex(real, imaginary) / core - 1) < 1e-3


NOISE_BENCH = """\
* spiral noise against 4kT Re(Z) at {corner}
.include {model}
.param topmetal_rsh_factor={factor}
.temp {temp}
X1 a 0 0 inductor2 {instance}
I1 0 a dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
ac lin 3 3.1e9 5e9
let zr = real(v(a))
wrdata {impedance} zr
noise v(a) I1 lin 3 3.1e9 5e9
setplot noise1
let vn = onoise_spectrum * onoise_spectrum
wrdata {output} vn
.endc
.end
"""


@pytest.mark.parametrize("corner_name", ["ss_hot", "ff_cold"])
def test_model_resistances_are_noisy_in_ngspice(corner_name, tmp_path):
    """A passive network at one temperature gives 4kT Re(Z) at its port, so a noiseless element shows as a gap."""
    corner = spec.load_corners()[corner_name]
    geometry = Geometry(12.0, 2.1, 247.67, 2)
    instance = " ".join(f"{key}={value}" for key, value in geometry.instance().items())
    text = NOISE_BENCH.format(corner=corner.name, model=ROOT / "models" / "inductor2.spice",
                              factor=corner.topmetal_rsh_factor, temp=corner.temp_c, instance=instance,
                              impedance="zr.txt", output="vn.txt")
    data, _ = ngspice.run(tmp_path / "noise", "noise.sp", text, "vn.txt", ["frequency", "vn"], rows=3)
    real = ngspice.read_columns(tmp_path / "noise" / "zr.txt", ["frequency", "zr"], rows=3)
    kelvin = corner.temp_c + 273.15
    for (frequency, density), (_, resistance) in zip(data, real):
        expected = 4 * 1.380649e-23 * kelvin * resistance
        print(f"{corner_name} {frequency / 1e9:.2f} GHz: ngspice {density:.4e} V2/Hz, 4kT Re(Z) {expected:.4e} V2/Hz",
              flush=True)
        assert abs(density / expected - 1) < 0.01


# Solver

def test_solved_geometry_gives_its_target():
    corner = spec.load_corners()["ss_hot"]
    for target in (0.834e-9, 2.34e-9):
        best, evaluated = inductor.solve(target, 300.0, corner)
        found = inductor.model(best.geometry).l_h
        print(f"{target * 1e9:g} nH: {best.geometry}, outer {best.geometry.outer_um:.1f} um, L {found * 1e9:.4f} nH, "
              f"Q {best.q:.2f} at ss_hot, {evaluated} geometries", flush=True)
        assert abs(found / target - 1) < 0.02
        assert best.geometry.outer_um <= 300.0


def test_record_geometries_are_the_solvers():
    corner = spec.load_corners()["ss_hot"]
    data = sizing.load(sizing.RECORD)
    for name, key in inductor.SPIRALS.items():
        target = data["network"]["elements"][key]
        best, _ = inductor.solve(target, data["network"]["spirals"]["outer_um_max"], corner)
        print(f"{name}: record {inductor.from_record(data, name)}, solver {best.geometry}", flush=True)
        assert inductor.from_record(data, name) == best.geometry


def test_unreachable_target_is_refused():
    corner = spec.load_corners()["ss_hot"]
    with pytest.raises(ValueError, match="no inductor2 geometry"):
        inductor.solve(50e-9, 100.0, corner)


@pytest.mark.parametrize("order", ["better first", "better last"])
def test_better_candidate_wins_in_either_order(order):
    low = Candidate(Geometry(8.0, 2.1, 100.0, 2), 9.5, 1e-9)
    high = Candidate(Geometry(10.0, 2.1, 120.0, 2), 11.25, 1e-9)
    pair = [high, low] if order == "better first" else [low, high]
    print(f"{order}: picked Q {inductor.best(pair).q}", flush=True)
    assert inductor.best(pair) is high
    assert inductor.better(*pair) is high


def test_no_candidate_is_refused():
    with pytest.raises(ValueError):
        inductor.best([])


LIMIT_CASES = {
    "w below 2 um": Geometry(1.99, 2.1, 100.0, 2),
    "w above 30 um": Geometry(30.01, 2.1, 300.0, 2),
    "s below 2.1 um": Geometry(8.0, 2.095, 100.0, 2),
    "no turn": Geometry(8.0, 2.1, 100.0, 0),
    "nine turns": Geometry(8.0, 2.1, 400.0, 9),
    "w off the grid": Geometry(8.005, 2.1, 100.0, 2),
    "d off the grid": Geometry(8.0, 2.1, 100.005, 2),
}


@pytest.mark.parametrize("case", LIMIT_CASES, ids=list(LIMIT_CASES))
def test_geometry_past_a_limit_is_refused(case):
    print(f"{case}: {LIMIT_CASES[case]}", flush=True)
    with pytest.raises(InputError):
        inductor.model(LIMIT_CASES[case])


def test_geometry_at_the_limits_is_accepted():
    for geometry in (Geometry(2.0, 2.1, 100.0, 2), Geometry(30.0, 2.1, 300.0, 2), Geometry(8.0, 8.0, 200.0, 8)):
        print(f"accepted {geometry}", flush=True)
        inductor.model(geometry)


def test_d_just_below_the_pcell_minimum_is_refused():
    least = inductor.d_min_um(10.0, 2.1, 3)
    above = math.ceil(least / 0.01) * 0.01
    print(f"d_min {least:g} um; {above:.2f} accepted, {above - 0.01:.2f} refused", flush=True)
    inductor.model(Geometry(10.0, 2.1, round(above, 2), 3))
    with pytest.raises(InputError, match="redraw"):
        inductor.model(Geometry(10.0, 2.1, round(above - 0.01, 2), 3))


def test_d_minimum_is_the_pcells():
    """The PCell redraws d at its minimum, so its outer size shows the minimum it used."""
    for turns in (1, 2, 3):
        least = inductor.d_min_um(10.0, 2.1, turns)
        layout, top = draw(Geometry(10.0, 2.1, 20.0, turns))
        outer = region(layout, top, 134).bbox().width() / 1000
        expected = Geometry(10.0, 2.1, least, turns).outer_um
        print(f"{turns} turns: d_min {least:g} um, drawn outer {outer:.3f} um, expected {expected:.3f} um", flush=True)
        assert abs(outer - expected) < 0.011


GARBLED = {
    "no spirals": {"network": {}},
    "no lp": {"network": {"spirals": {"outer_um_max": 300.0}}},
    "lp not a mapping": {"network": {"spirals": {"lp": "12 um"}}},
    "lp lacks d": {"network": {"spirals": {"lp": {"w_um": 12.0, "s_um": 2.1, "turns": 2}}}},
    "w garbled": {"network": {"spirals": {"lp": {"w_um": "twelve", "s_um": 2.1, "d_um": 247.67, "turns": 2}}}},
    "turns fractional": {"network": {"spirals": {"lp": {"w_um": 12.0, "s_um": 2.1, "d_um": 247.67, "turns": 2.5}}}},
    "turns boolean": {"network": {"spirals": {"lp": {"w_um": 12.0, "s_um": 2.1, "d_um": 247.67, "turns": True}}}},
}


@pytest.mark.parametrize("case", GARBLED, ids=list(GARBLED))
def test_missing_or_garbled_geometry_is_refused(case):
    print(f"{case}", flush=True)
    with pytest.raises(InputError, match="record.yaml"):
        inductor.from_record(GARBLED[case], "lp", "record.yaml")


def test_record_geometry_reads_whole_numbers():
    data = {"network": {"spirals": {"lp": {"w_um": 12, "s_um": 2.1, "d_um": 248, "turns": 2}}}}
    assert inductor.from_record(data, "lp") == Geometry(12.0, 2.1, 248.0, 2)


def test_missing_stack_file_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "kit_root", lambda: tmp_path)
    inductor.stack.cache_clear()
    try:
        with pytest.raises(InputError, match="sg13g2_typ.itf"):
            inductor.stack()
    finally:
        monkeypatch.undo()
        inductor.stack.cache_clear()


def test_garbled_stack_file_is_refused(monkeypatch, tmp_path):
    folder = tmp_path / "libs.tech" / "parasitics" / "itf"
    folder.mkdir(parents=True)
    (folder / "sg13g2_typ.itf").write_text("CONDUCTOR TopMetal2 {THICKNESS=three RPSQ=0.011}\n")
    monkeypatch.setattr(kit, "kit_root", lambda: tmp_path)
    inductor.stack.cache_clear()
    try:
        with pytest.raises(InputError, match="TopMetal2"):
            inductor.stack()
    finally:
        monkeypatch.undo()
        inductor.stack.cache_clear()


def test_q_rises_with_width_at_equal_inductance():
    """A wider winding of the same L loses less in its metal, a sense check of the series loss."""
    corner = spec.load_corners()["tt"]
    narrow, _ = inductor.solve(2.34e-9, 300.0, corner, widths=(6.0,), spaces=(2.1,))
    wide, _ = inductor.solve(2.34e-9, 300.0, corner, widths=(12.0,), spaces=(2.1,))
    print(f"Q at 4 GHz: w 6 um {narrow.q:.2f}, w 12 um {wide.q:.2f}", flush=True)
    assert wide.q > narrow.q
    assert np.isfinite([narrow.q, wide.q]).all()
