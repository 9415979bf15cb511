"""Half check tests."""

import copy
import math
from pathlib import Path

import numpy as np
import pytest
import yaml
from scipy import constants

from yucsize import gmid, halfcheck, kit, record, spec
from yucsize.__main__ import main
from yucsize.equations import half
from yucsize.errors import InputError

CASES = Path(__file__).resolve().parent / "cases" / "halfcheck"
OLD = CASES / "record_d1c72a1.yaml"
NEW_PARTS = CASES / "new_parts.yaml"
STEP_DB = 0.01
RS_OHM = 50.0

# The half of d1c72a1 as the issue measured it outside the project's code
MEASURED = {
    "tt": {"worst S11": -13.72, "least gain": 16.22, "greatest NF": 3.57},
    "ss_hot": {"worst S11": -13.62, "least gain": 15.12, "greatest NF": 4.68},
    "ff_cold": {"worst S11": -12.14, "least gain": 17.21, "greatest NF": 2.51},
}
MEASURED_TOLERANCE_DB = 0.05
REPLICA_TOLERANCE = 0.01


def say(text):
    print(text, flush=True)


def figures(s11_db=-13.0, gain_db=17.0, nf_db=4.0):
    return halfcheck.Figures(s11_db, 3.1e9, gain_db, 5e9, gain_db + 3, 4e9, nf_db, 5e9)


def shifted(base, name, offset):
    """base with one checked figure moved by offset dB."""
    field = {"worst S11": "s11_db", "least gain": "gain_least_db", "greatest NF": "nf_db"}[name]
    return base._replace(**{field: getattr(base, field) + offset})


def new_record():
    """The record of d1c72a1 with the loop replica, inductor2 spirals and cout of the new kind."""
    data = record.load(OLD)
    parts = spec.read_yaml(NEW_PARTS)
    data["devices"].update(parts["devices"])
    del data["bias"]["half"]["replica_fingers"]
    del data["bias"]["half"]["ratio"]
    data["bias"]["replica"] = parts["bias"]["replica"]
    del data["network"]["losses"]["spiral_q"]
    data["network"]["estimates"].update(parts["network"]["estimates"])
    data["network"]["spirals"] = parts["network"]["spirals"]
    return data


def write(folder, data, name="record.yaml"):
    path = Path(folder) / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def old_with(change):
    """The record of d1c72a1 with change applied to a deep copy."""
    data = copy.deepcopy(record.load(OLD))
    change(data)
    return data


# Comparison

@pytest.mark.parametrize("name", list(halfcheck.TOLERANCES_DB))
@pytest.mark.parametrize("sign", [1, -1], ids=["ngspice above", "ngspice below"])
def test_each_tolerance_just_inside_and_just_past(name, sign):
    tolerance = halfcheck.TOLERANCES_DB[name]
    predicted = figures()
    for offset, holds in ((tolerance - STEP_DB, True), (tolerance + STEP_DB, False)):
        simulated = shifted(predicted, name, sign * offset)
        found = {item.figure: item for item in halfcheck.compare(simulated, predicted)}
        say(f"{name}: ngspice {sign * offset:+.2f} dB from the prediction, tolerance {tolerance:g} dB: "
            f"{'holds' if found[name].holds else 'misses'}")
        assert found[name].holds is holds
        assert found[name].difference_db == pytest.approx(sign * offset)
        assert all(item.holds for key, item in found.items() if key != name)


def test_a_figure_that_is_not_a_number_is_refused():
    for value in (math.nan, math.inf):
        with pytest.raises(ValueError, match="must be numbers"):
            halfcheck.compare(figures(nf_db=value), figures())
        with pytest.raises(ValueError, match="must be numbers"):
            halfcheck.compare(figures(), figures(s11_db=value))


def test_a_tolerance_that_is_not_positive_is_refused():
    with pytest.raises(ValueError, match="must be positive"):
        halfcheck.compare(figures(), figures(), {"worst S11": 0.0})


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")], ids=["miss first", "miss last"])
def test_misses_name_the_corner_in_either_order(order):
    predicted = figures()
    differences = {"tt": halfcheck.compare(shifted(predicted, "least gain", -2.0), predicted),
                   "ss_hot": halfcheck.compare(shifted(predicted, "least gain", -0.5), predicted)}
    found = halfcheck.misses({name: differences[name] for name in order})
    say(f"corners in order {', '.join(order)}: misses {[(corner, item.figure) for corner, item in found]}")
    assert [(corner, item.figure) for corner, item in found] == [("tt", "least gain")]


def test_no_corner_is_refused():
    with pytest.raises(ValueError, match="no corner"):
        halfcheck.misses({})


@pytest.mark.parametrize("greatest", [True, False], ids=["greatest", "least"])
def test_band_extreme_in_both_orders(greatest):
    frequencies = np.array([3.1e9, 4.0e9, 5.0e9])
    for values in ([1.0, 2.0, 3.0], [3.0, 2.0, 1.0]):
        value, frequency = halfcheck.band_extreme(frequencies, values, greatest)
        index = int(np.argmax(values) if greatest else np.argmin(values))
        say(f"{values}: {'greatest' if greatest else 'least'} {value:g} at {frequency / 1e9:g} GHz")
        assert (value, frequency) == (values[index], frequencies[index])


def test_band_extreme_takes_the_lower_frequency_on_a_tie():
    assert halfcheck.band_extreme([3e9, 4e9, 5e9], [2.0, 1.0, 2.0], True) == (2.0, 3e9)


def test_band_extreme_refuses_bad_values():
    for frequencies, values in (([3e9, 4e9], [1.0]), ([], []), ([3e9, 4e9], [1.0, math.nan])):
        with pytest.raises(ValueError):
            halfcheck.band_extreme(frequencies, values, True)


def test_band_figures_pick_each_figure_its_own_way():
    frequencies = np.array([3.1e9, 4.0e9, 5.0e9])
    s11 = np.array([-20.0, -12.0, -15.0])
    gain = np.array([18.0, 21.0, 16.0])
    nf = np.array([3.0, 2.5, 3.5])
    for flip in (False, True):
        order = slice(None, None, -1) if flip else slice(None)
        found = halfcheck.band_figures(frequencies[order], s11[order], gain[order], nf[order])
        assert (found.s11_db, found.s11_hz) == (-12.0, 4.0e9)
        assert (found.gain_least_db, found.gain_least_hz) == (16.0, 5.0e9)
        assert (found.gain_greatest_db, found.gain_greatest_hz) == (21.0, 4.0e9)
        assert (found.nf_db, found.nf_hz) == (3.5, 5.0e9)


# ngspice output

def output_rows(rfin=0.55, out=5.0, factor=2.0):
    """Rows of a run's output on the band grid: S11 0.1, gain 10 and F = factor, with a dip at one point."""
    grid = half.band_grid()
    noise = (factor - 1) * 4 * constants.k * 290 * RS_OHM
    rows = [[frequency, rfin, 0.0, out, 0.0, noise] for frequency in grid]
    rows[7][3] = out / 2
    return rows


def write_output(path, rows, header=None):
    header = halfcheck.HEADER if header is None else header
    lines = [" ".join(header)] + [" ".join(str(value) for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def test_output_gives_the_band_figures(tmp_path):
    found = halfcheck.read_output(write_output(tmp_path / "half.txt", output_rows()), RS_OHM)
    grid = half.band_grid()
    say(f"S11 {found.s11_db:.3f} dB, gain {found.gain_least_db:.3f} to {found.gain_greatest_db:.3f} dB, "
        f"NF {found.nf_db:.4f} dB")
    assert found.s11_db == pytest.approx(-20.0)
    assert found.gain_greatest_db == pytest.approx(20.0)
    assert (found.gain_least_db, found.gain_least_hz) == (pytest.approx(20 * math.log10(5)), grid[7])
    assert found.nf_db == pytest.approx(10 * math.log10(2))


def garbled(rows):
    rows[3][2] = "0.1.2"
    return rows


def negative_noise(rows):
    rows[5][5] = -1e-19
    return rows


def off_grid(rows):
    rows[10][0] *= 1.001
    return rows


@pytest.mark.parametrize("spoil, message", [
    (garbled, "not a number"),
    (lambda rows: rows[:-1], "holds 38 points"),
    (negative_noise, "not positive"),
    (off_grid, "not on the band grid"),
    (lambda rows: rows[:1] + [row[:5] for row in rows[1:]], "columns"),
], ids=["garbled", "short", "negative noise", "off grid", "a column short"])
def test_spoilt_output_is_refused(tmp_path, spoil, message):
    path = write_output(tmp_path / "half.txt", spoil(output_rows()))
    with pytest.raises(InputError, match=message) as error:
        halfcheck.read_output(path, RS_OHM)
    say(f"refused: {error.value}")


def test_output_with_another_header_or_none_is_refused(tmp_path):
    path = write_output(tmp_path / "half.txt", output_rows(), ["frequency", "rfin_re", "rfin_im", "out_re", "out_im",
                                                               "onoise"])
    with pytest.raises(InputError, match="header"):
        halfcheck.read_output(path, RS_OHM)
    with pytest.raises(InputError, match="missing"):
        halfcheck.read_output(tmp_path / "absent.txt", RS_OHM)


def test_spoilt_operating_point_is_refused(tmp_path):
    good = [1, 2.5e-3, 2.5e-3, 1.1e-4, 0.55, 0.55, 0.6, 1.18]
    path = write_output(tmp_path / "op.txt", [good], halfcheck.OP_HEADER)
    assert halfcheck.read_op(path)["id1"] == 2.5e-3
    for row, message in ((good[:1] + [0.0] + good[2:], "not positive currents"),
                         (good[:3] + ["x"] + good[4:], "not a number")):
        with pytest.raises(InputError, match=message):
            halfcheck.read_op(write_output(tmp_path / "op.txt", [row], halfcheck.OP_HEADER))
    with pytest.raises(InputError, match="holds 2 points"):
        halfcheck.read_op(write_output(tmp_path / "op.txt", [good, good], halfcheck.OP_HEADER))


# Records

def drop(*keys):
    def change(data):
        entry = data
        for key in keys[:-1]:
            entry = entry[key]
        del entry[keys[-1]]
    return change


def put(value, *keys):
    def change(data):
        entry = data
        for key in keys[:-1]:
            entry = entry[key]
        entry[keys[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (put("nokit", "kit"), "unknown kit 'nokit'"),
    (drop("network", "elements", "lg_h"), "network.elements.lg_h"),
    (put(-2630.0, "network", "elements", "rg_ohm"), "rg_ohm must be positive"),
    (put("fifty", "network", "losses", "mim_q"), "mim_q must be a number"),
    (drop("network", "losses", "spiral_q"), "network.losses.spiral_q"),
    (drop("bias", "half", "replica_fingers"), "bias.half.replica_fingers"),
    (put(0, "bias", "half", "replica_fingers"), "replica_fingers must be a whole number"),
    (drop("network", "predicted", "nf_ss_hot_db"), "network.predicted.nf_ss_hot_db"),
    (put(None, "network", "predicted", "s11_worst_db", "ss_hot"), "s11_worst_db.ss_hot must be a number"),
], ids=["wrong kit", "no lg", "negative rg", "garbled mim q", "no spiral loss", "no replica", "empty replica", "no stored nf",
        "no stored s11"])
def test_broken_old_record_is_refused(tmp_path, change, message):
    path = write(tmp_path, old_with(change))
    with pytest.raises(InputError, match=message) as error:
        halfcheck.check(path, runs=tmp_path / "runs")
    say(f"refused: {error.value}")
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("change, message", [
    (drop("devices", "Mbk"), "devices.Mbk"),
    (put(2.5, "devices", "Mbc", "fingers"), "devices.Mbc: fingers must be a whole number"),
    (put(50.0, "bias", "replica", "source_ua"), "must be less than the source"),
    (drop("bias", "replica", "rlvl_ohm"), "bias.replica.rlvl_ohm"),
    (put("two", "network", "spirals", "ll", "turns"), "turns must be a whole number"),
    (drop("network", "spirals", "ls"), "network.spirals.ls"),
    (put(-1e-15, "network", "estimates", "cout_f"), "cout_f must be zero or positive"),
], ids=["no Mbk", "fractional Mbc", "source at the sink", "no Rlvl", "garbled turns", "no Ls", "negative cout"])
def test_broken_new_record_is_refused(tmp_path, change, message):
    data = new_record()
    change(data)
    with pytest.raises(InputError, match=message) as error:
        halfcheck.circuit(data, "record")
    say(f"refused: {error.value}")


@pytest.mark.parametrize("path", [CASES / "absent.yaml", CASES / "garbled.yaml"], ids=["missing", "garbled"])
def test_unreadable_record_exits_with_2(tmp_path, path, capsys):
    assert main(["halfcheck", str(path), "--runs", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    say(error.strip())
    assert path.name in error


def test_unknown_part_exits_with_2(tmp_path, capsys):
    assert main(["halfcheck", str(OLD), "--runs", str(tmp_path), "--without", "nokit parts"]) == 2
    assert "unknown parts nokit parts" in capsys.readouterr().err


def test_missing_tables_exit_with_2(tmp_path, capsys):
    assert main(["halfcheck", str(OLD), "--tables", str(tmp_path / "none"), "--runs", str(tmp_path)]) == 2
    say(capsys.readouterr().err.strip())


# Decks

def test_old_record_deck_at_ss_hot():
    corner = spec.corner("ss_hot")
    item = halfcheck.circuit(record.load(OLD), OLD)
    deck = halfcheck.render(item, corner, RS_OHM, 1.5e-13)
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line and not line.startswith(("*", "."))}
    spiral = kit.spiral_factor(corner.topmetal_rsh_factor, corner.temp_c)
    mim = kit.mim_factor(corner.cap)
    assert ".include" not in deck
    assert lines["RLP"][1:3] == ["lp1", "0"] and float(lines["RLP"][3]) == pytest.approx(
        2 * math.pi * 4e9 * 2.34e-9 / 15 * spiral, rel=1e-8)
    assert float(lines["CC"][3]) == pytest.approx(2.18e-12 * mim, rel=1e-8)
    assert float(lines["RCC"][3]) == pytest.approx(1 / (2 * math.pi * 4e9 * 2.18e-12 * mim * 50), rel=1e-8)
    assert float(lines["RG"][3]) == pytest.approx(2630 * kit.rppd_factor(corner.res), rel=1e-8)
    assert float(lines["IREF"][3]) == pytest.approx(2.55e-3 * 4 / 88, rel=1e-8)
    assert lines["XMB"][1:5] == ["vb", "vb", "0", "0"] and "ng=4" in lines["XMB"]
    assert lines["RS"][-1] == "noisy=0" and "COUT" not in lines


def test_new_record_deck_at_ss_hot():
    corner = spec.corner("ss_hot")
    item = halfcheck.circuit(new_record(), "record")
    deck = halfcheck.render(item, corner, RS_OHM, 1.5e-13)
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line and not line.startswith("*")
             and not line.startswith(".")}
    assert f".include {halfcheck.SPIRAL_MODEL}" in deck
    assert ".param topmetal_rsh_factor=1.1" in deck
    assert lines["XLP"] == ["XLP", "rfin", "0", "0", "inductor2", "w=12e-6", "s=2.1e-6", "d=247.67e-6", "nr_r=2"]
    assert lines["XLL"][1:5] == ["out", "vdd", "0", "inductor2"] and "nr_r=4" in lines["XLL"]
    assert float(lines["RLVL"][3]) == pytest.approx(6000 * kit.rppd_factor(corner.res), rel=1e-8)
    assert lines["XMBC"][1:5] == ["y", "vdd", "xb", "0"] and lines["XMBK"][1:5] == ["y", "y", "vb", "0"]
    assert float(lines["COUT"][3]) == pytest.approx(2e-14)
    assert "IREF" not in lines and "RLP" not in lines


# ngspice

def test_loop_replica_carries_its_share_at_every_corner(tmp_path):
    item = halfcheck.circuit(new_record(), "record")
    expected = item.replica.mb_current_a
    for name, corner in spec.load_corners().items():
        run = halfcheck.simulate(item, corner, tmp_path / name, RS_OHM, 1.5e-13)
        share = run.op["idb"] / expected - 1
        say(f"{name}: Mb {run.op['idb'] * 1e6:.2f} uA ({share:+.2%}), M1 {run.op['id1'] * 1e3:.3f} mA, "
            f"VB {run.op['vb']:.3f} V, M1 drain {run.op['vx']:.3f} V; S11 {run.figures.s11_db:.2f} dB, gain "
            f"{run.figures.gain_least_db:.2f} to {run.figures.gain_greatest_db:.2f} dB, NF {run.figures.nf_db:.2f} dB")
        assert abs(share) <= REPLICA_TOLERANCE


@pytest.fixture(scope="module")
def old_runs(tmp_path_factory):
    """The half of d1c72a1 in ngspice at every corner."""
    folder = tmp_path_factory.mktemp("halfcheck_old")
    item = halfcheck.circuit(record.load(OLD), OLD)
    runs = {}
    for name, corner in spec.load_corners().items():
        say(f"simulating the half of d1c72a1 at {name}")
        runs[name] = halfcheck.simulate(item, corner, folder / name, RS_OHM, 1.5e-13)
    return runs


def test_old_record_builds_the_half_the_issue_measured(old_runs):
    for name, run in old_runs.items():
        found = run.figures.checked()
        say(f"{name}: " + ", ".join(f"{key} {found[key]:.2f} against {value:.2f} dB"
                                    for key, value in MEASURED[name].items()))
        for key, value in MEASURED[name].items():
            assert abs(found[key] - value) <= MEASURED_TOLERANCE_DB


def old_gain(old_runs, without):
    """Each corner's least gain of d1c72a1 against its prediction with some parts taken out."""
    data = record.load(OLD)
    parts = halfcheck.split_parts(without)
    found = {}
    for name, run in old_runs.items():
        predicted = halfcheck.predict(data, name, OLD, gmid.BUILD, parts)
        difference = {item.figure: item for item in halfcheck.compare(run.figures, predicted)}["least gain"]
        say(f"{name}{' without ' + ', '.join(without) if without else ''}: least gain {difference.simulated_db:.2f} "
            f"in ngspice against {difference.predicted_db:.2f} dB ({difference.difference_db:+.2f} dB, tolerance "
            f"{difference.tolerance_db:g} dB)")
        found[name] = difference
    return found


def test_old_record_gain_holds_with_the_junctions(old_runs):
    found = old_gain(old_runs, ())
    assert all(item.holds for item in found.values())


def test_old_record_gain_misses_without_the_junctions(old_runs):
    found = old_gain(old_runs, ("junctions",))
    assert not all(item.holds for item in found.values())


def test_a_miss_exits_with_1_and_names_its_corner(tmp_path, capsys):
    code = main(["halfcheck", str(OLD), "--runs", str(tmp_path), "--without", "junctions"])
    error = capsys.readouterr().err
    say(error.strip())
    assert code == 1
    assert all(f"{name} least gain" in error for name in ("tt", "ss_hot", "ff_cold"))


def test_committed_record_holds_every_figure(tmp_path):
    code = main(["halfcheck", str(record.RECORD), "--runs", str(tmp_path)])
    assert code == 0
