"""Comparison tests."""

import copy
import functools
import json
import math

import pytest
import yaml

from yucsize import compare, gmid, ngspice, record
from yucsize.__main__ import main

CORNERS = ("tt", "ss_hot", "ff_cold")
SOURCE_UA = 100.0

# Linear quantities of the synthetic record, S11 and gain shifting inside the dead band and F - 1 past it
PREDICTED = {
    "s11": {"tt": 0.25, "ss_hot": 0.26, "ff_cold": 0.24},
    "gain": {"tt": 8.0, "ss_hot": 7.6, "ff_cold": 8.4},
    "nf": {"tt": 1.0, "ss_hot": 1.5, "ff_cold": 0.7},
    "idd": {"tt": 5.1, "ss_hot": 5.0, "ff_cold": 5.2},
    "startup": {"tt": 80.0, "ss_hot": 95.0, "ff_cold": 68.0},
}
KEYS = {"s11": "s11_worst_db", "gain": "gain_least_db", "nf": "nf_worst_db", "startup": "startup_ns"}


def say(text):
    print(text, flush=True)


def decibels(figure, linear):
    """A figure of the values table from its linear quantity."""
    if figure in ("s11", "gain"):
        return 20 * math.log10(linear)
    if figure == "nf":
        return 10 * math.log10(1 + linear)
    return linear


def section(linear):
    return {key: {corner: decibels(figure, linear[figure][corner]) for corner in CORNERS}
            for figure, key in KEYS.items()}


@functools.cache
def committed():
    return record.load(record.RECORD)


def write_record(folder, linear=PREDICTED, change=None, estimated=None):
    """The committed record with its predictions and currents replaced.

    predicted_without_estimates holds linear, and predicted holds estimated, or linear where it is not given.
    """
    data = copy.deepcopy(committed())
    data["network"]["predicted"].update(section(linear if estimated is None else estimated))
    data["network"]["predicted_without_estimates"] = section(linear)
    data["bias"]["replica"]["source_ua"] = SOURCE_UA
    data["bias"]["half"]["id_ma"] = {corner: (linear["idd"][corner] - SOURCE_UA / 1000) / 2 for corner in CORNERS}
    if change is not None:
        change(data)
    path = folder / "sizing.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def rows(linear=PREDICTED, netlist="schematic"):
    """Lines of a values table holding linear at every corner, with the stretch rows that compare ignores."""
    lines = []
    for figure, values in linear.items():
        unit = {"idd": "mA", "startup": "ns"}.get(figure, "dB")
        for corner in CORNERS:
            where = f"{corner} vdd=1.2" if figure == "idd" else corner
            lines.append(f"{figure},{where},{decibels(figure, values[corner])!r},{unit},{netlist}")
    lines += [f"s12,{corner},-40.0,dB,{netlist}" for corner in CORNERS]
    lines += [f"ipd,{corner},129.4,uA,{netlist}" for corner in CORNERS]
    return lines


def report_data(*netlists):
    """A report of a run whose spec items of every netlist pass, an item on the layout named by its row alone."""
    names = [figure if netlist == "layout" else f"{figure}/{netlist}"
             for netlist in netlists or ("schematic",) for figure in compare.FIGURES]
    items = [{"name": name, "status": "pass", "text": "met"} for name in names]
    return {"verdict": "PARTIAL", "not_run": ["lock", "drc"], "checks": {"spec": {"status": "open", "items": items}}}


def write_run(folder, lines, report=None):
    """A run folder as the sign-off run leaves it, returning the values table."""
    values = folder / "run" / "spec" / "values.csv"
    values.parent.mkdir(parents=True, exist_ok=True)
    values.write_text("\n".join([",".join(compare.HEADER)] + lines) + "\n")
    report = report_data() if report is None else report
    text = report if isinstance(report, str) else json.dumps(report)
    (folder / "run" / "report.json").write_text(text)
    return values


def with_value(linear, figure, corner, value):
    changed = copy.deepcopy(linear)
    changed[figure][corner] = value
    return changed


def run(folder, lines, record_path=None, report=None, extra=()):
    """Exit code of python -m yucsize compare on a run folder."""
    values = write_run(folder, lines, report)
    record_path = write_record(folder) if record_path is None else record_path
    code = main(["compare", str(record_path), "--values", str(values), *extra])
    say(f"exit {code}")
    return code


def results(folder, linear, record_linear=PREDICTED):
    values = write_run(folder, rows(linear))
    return compare.check(write_record(folder, record_linear), values)


def failed(found):
    return {(result.figure, result.corner): result.reasons for result in found if not result.holds}


# Agreement

def test_a_run_that_matches_the_record_holds(tmp_path, capsys):
    assert run(tmp_path, rows()) == 0
    output = capsys.readouterr().out
    say(output)
    assert "accepted: 15 of 15 figures hold" in output
    assert output.count(" holds") == 15
    assert "network.predicted_without_estimates for the schematic netlist" in output


def test_rows_in_reverse_order_give_the_same_result(tmp_path):
    found = compare.check(write_record(tmp_path), write_run(tmp_path, rows()[::-1]))
    assert [(result.figure, result.corner) for result in found] == [
        (figure, corner) for figure in compare.FIGURES for corner in CORNERS]
    assert all(result.holds for result in found)


def test_compare_needs_no_device_table_or_ngspice(tmp_path, monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("compare reached for a device table or ngspice")

    monkeypatch.setattr(gmid, "load", refuse)
    monkeypatch.setattr(ngspice, "run", refuse)
    assert run(tmp_path, rows()) == 0


def test_predicted_current_is_two_halves_and_the_source(tmp_path):
    found = {(result.figure, result.corner): result for result in results(tmp_path, PREDICTED)}
    for corner in CORNERS:
        say(f"idd at {corner}: predicted {found['idd', corner].predicted:.4f} mA")
        assert found["idd", corner].predicted == pytest.approx(PREDICTED["idd"][corner])
        assert found["idd", corner].where == f"{corner} vdd=1.2"


def test_only_the_chosen_netlist_is_compared(tmp_path):
    spoiled = with_value(PREDICTED, "gain", "tt", PREDICTED["gain"]["tt"] * 3)
    lines = rows() + rows(spoiled, "layout")
    assert run(tmp_path, lines) == 0
    assert run(tmp_path, lines, report=report_data("layout"), extra=("--netlist", "layout")) == 1


# Prediction of each netlist

# S11 of the circuit without the estimates 2.5 times that with them at ff_cold, the other figures alike
BARE = with_value(PREDICTED, "s11", "ff_cold", PREDICTED["s11"]["ff_cold"] * 2.5)


@pytest.mark.parametrize("table, netlist, code", [
    ("bare", "schematic", 0), ("bare", "layout", 1), ("estimated", "schematic", 1), ("estimated", "layout", 0),
], ids=["bare table, schematic", "bare table, layout", "estimated table, schematic", "estimated table, layout"])
def test_each_netlist_is_held_to_its_own_prediction(tmp_path, capsys, table, netlist, code):
    linear = BARE if table == "bare" else PREDICTED
    record_path = write_record(tmp_path, BARE, estimated=PREDICTED)
    lines = rows(linear, "schematic") + rows(linear, "layout")
    found = run(tmp_path, lines, record_path, report_data("schematic", "layout"), ("--netlist", netlist))
    output = capsys.readouterr()
    say(output.out + output.err)
    section = "predicted_without_estimates" if netlist == "schematic" else "predicted"
    assert f"network.{section} for the {netlist} netlist" in output.out
    assert found == code
    if code:
        assert "refused: 1 of 15 figures fail: s11 at ff_cold (factor of 2" in output.err


@pytest.mark.parametrize("netlist", ["extracted", "configured", "rc", ""])
def test_an_unknown_netlist_is_refused(tmp_path, capsys, netlist):
    lines = rows() + rows(PREDICTED, netlist)
    assert run(tmp_path, lines, report=report_data("schematic", netlist), extra=("--netlist", netlist)) == 2
    error = capsys.readouterr().err
    say(error.strip())
    assert f"netlist {netlist!r} is not one that compare knows (schematic, layout)" in error
    with pytest.raises(ValueError, match="is not one that compare knows"):
        compare.check(write_record(tmp_path), write_run(tmp_path, lines), netlist)


def test_a_layout_run_needs_items_named_by_the_row(tmp_path, capsys):
    lines = rows(PREDICTED, "layout")
    items = [{"name": f"{figure}/layout", "status": "pass", "text": "met"} for figure in compare.FIGURES]
    report = {**report_data(), "checks": {"spec": {"status": "open", "items": items}}}
    assert run(tmp_path, lines, report=report, extra=("--netlist", "layout")) == 2
    error = capsys.readouterr().err
    say(error.strip())
    assert "has no spec item s11, so the s11 bench did not run on the layout netlist" in error
    assert run(tmp_path, lines, report=report_data("layout"), extra=("--netlist", "layout")) == 0


# Factor of 2

FACTOR_CASES = [("s11", "tt"), ("s11", "ff_cold"), ("gain", "tt"), ("gain", "ss_hot"),
                ("nf", "ss_hot"), ("nf", "ff_cold"), ("idd", "tt"), ("idd", "ff_cold"),
                ("startup", "ss_hot"), ("startup", "ff_cold")]
PAST = {("s11", "tt"): 2.01, ("s11", "ff_cold"): 0.497, ("gain", "tt"): 2.01, ("gain", "ss_hot"): 0.497,
        ("nf", "ss_hot"): 2.01, ("nf", "ff_cold"): 0.497, ("idd", "tt"): 2.01, ("idd", "ff_cold"): 0.497,
        ("startup", "ss_hot"): 2.01, ("startup", "ff_cold"): 0.497}
INSIDE = {2.01: 1.99, 0.497: 0.503}


@pytest.mark.parametrize("figure, corner", FACTOR_CASES)
@pytest.mark.parametrize("past", [True, False], ids=["just past", "just inside"])
def test_a_factor_of_2_is_reported_by_figure_and_corner(tmp_path, capsys, figure, corner, past):
    factor = PAST[figure, corner] if past else INSIDE[PAST[figure, corner]]
    linear = with_value(PREDICTED, figure, corner, PREDICTED[figure][corner] * factor)
    found = failed(results(tmp_path, linear))
    say(f"{figure} at {corner}, {compare.FIGURES[figure].quantity} x {factor}: {found or 'holds'}")
    if past:
        assert list(found) == [(figure, corner)]
        assert [reason[:11] for reason in found[figure, corner]] == ["factor of 2"]
        assert run(tmp_path, rows(linear)) == 1
        assert f"{figure} at {corner} (factor of 2" in capsys.readouterr().err
    else:
        assert found == {}
        assert run(tmp_path, rows(linear)) == 0


# Sign errors

def test_noise_figures_of_two_corners_exchanged_are_a_sign_error(tmp_path):
    linear = copy.deepcopy(PREDICTED)
    linear["nf"]["ss_hot"], linear["nf"]["ff_cold"] = PREDICTED["nf"]["ff_cold"], PREDICTED["nf"]["ss_hot"]
    found = failed(results(tmp_path, linear))
    say(f"ss_hot and ff_cold NF exchanged: {found}")
    assert set(found) == {("nf", "ss_hot"), ("nf", "ff_cold")}
    for reasons in found.values():
        assert any(reason.startswith("sign error: F - 1 shifts") for reason in reasons)
    assert run(tmp_path, rows(linear)) == 1


@pytest.mark.parametrize("side", ["simulated", "predicted"])
def test_a_noise_figure_of_flipped_sign_is_a_sign_error(tmp_path, side):
    flipped = with_value(PREDICTED, "nf", "ss_hot", 10 ** (-decibels("nf", PREDICTED["nf"]["ss_hot"]) / 10) - 1)
    simulated, predicted = (flipped, PREDICTED) if side == "simulated" else (PREDICTED, flipped)
    found = failed(results(tmp_path, simulated, predicted))
    say(f"{side} NF at ss_hot of flipped sign: {found}")
    assert list(found) == [("nf", "ss_hot")]
    assert found["nf", "ss_hot"] == (f"sign error: {side} F - 1 {flipped['nf']['ss_hot']:.4g} is not positive",)


def test_a_noise_figure_of_flipped_sign_at_tt_is_a_sign_error(tmp_path):
    flipped = with_value(PREDICTED, "nf", "tt", 10 ** (-decibels("nf", PREDICTED["nf"]["tt"]) / 10) - 1)
    found = failed(results(tmp_path, flipped))
    say(f"simulated NF at tt of flipped sign: {found}")
    assert list(found) == [("nf", "tt")]


def test_startup_of_two_corners_exchanged_is_a_sign_error(tmp_path):
    linear = copy.deepcopy(PREDICTED)
    startup = PREDICTED["startup"]
    linear["startup"]["ss_hot"], linear["startup"]["ff_cold"] = startup["ff_cold"], startup["ss_hot"]
    found = failed(results(tmp_path, linear))
    say(f"ss_hot and ff_cold start-up exchanged: {found}")
    assert set(found) == {("startup", "ss_hot"), ("startup", "ff_cold")}
    for reasons in found.values():
        assert len(reasons) == 1 and reasons[0].startswith("sign error: t_ready in ns shifts")
    assert run(tmp_path, rows(linear)) == 1


def test_a_current_of_flipped_sign_is_a_sign_error(tmp_path):
    linear = with_value(PREDICTED, "idd", "ff_cold", -PREDICTED["idd"]["ff_cold"])
    found = failed(results(tmp_path, linear))
    say(f"simulated current at ff_cold of flipped sign: {found}")
    assert list(found) == [("idd", "ff_cold")]
    assert found["idd", "ff_cold"][0].startswith("sign error: simulated current in mA")


# Shifts against the dead band, the counted side first past and then inside it
DEAD_BAND_CASES = [
    (+0.099, -0.3, False), (+0.101, -0.3, True), (-0.3, +0.099, False), (-0.3, +0.101, True),
    (-0.099, +0.3, False), (-0.101, +0.3, True), (+0.3, -0.099, False), (+0.3, -0.101, True),
]


@pytest.mark.parametrize("figure", list(compare.FIGURES))
@pytest.mark.parametrize("predicted_shift, simulated_shift, sign_error", DEAD_BAND_CASES)
def test_a_shift_against_the_dead_band(tmp_path, figure, predicted_shift, simulated_shift, sign_error):
    tt = PREDICTED[figure]["tt"]
    flat = {name: dict(values) for name, values in PREDICTED.items()}
    flat[figure] = {corner: tt for corner in CORNERS}
    predicted = with_value(flat, figure, "ss_hot", tt * (1 + predicted_shift))
    simulated = with_value(flat, figure, "ss_hot", tt * (1 + simulated_shift))
    found = failed(results(tmp_path, simulated, predicted))
    say(f"{figure} at ss_hot, predicted shift {predicted_shift:+.1%}, simulated {simulated_shift:+.1%}: "
        f"{found or 'holds'}")
    if sign_error:
        assert list(found) == [(figure, "ss_hot")]
        assert found[figure, "ss_hot"][0].startswith("sign error")
    else:
        assert found == {}


def test_dead_band_is_ten_percent():
    assert compare.DEAD_BAND == 0.10
    assert compare.direction(0.1) == 0
    assert compare.direction(None) == 0
    assert (compare.direction(0.1001), compare.direction(-0.1001)) == (1, -1)


# Inputs that cannot be read

def without_rows(lines, *prefixes):
    return [line for line in lines if not line.startswith(prefixes)]


@pytest.mark.parametrize("lines, message", [
    (without_rows(rows(), "nf,"), "has no nf at tt, nf at ss_hot, nf at ff_cold on the schematic netlist"),
    (without_rows(rows(), "gain,ff_cold,"), "has no gain at ff_cold on the schematic netlist"),
    (without_rows(rows(), "idd,tt "), "has no idd at tt on the schematic netlist"),
    (rows()[:3] + ["s11,sf,-12.0,dB,schematic"] + rows()[3:], "corner 'sf' is not in the corner list"),
    (rows() + ["s11,tt,-12.0,dB"], "line 23 has 4 fields, not 5"),
    (rows()[:4] + ["gain,ss_hot,17.8.1,dB,schematic"] + rows()[5:], "line 6: value '17.8.1' is not a number"),
    (rows()[:7] + ["nf,ss_hot,nan,dB,schematic"] + rows()[8:], "value 'nan' is not a finite number"),
    (rows()[:-1] + ["ipd,ff_cold,,uA,schematic"], "value '' is not a number"),
    (rows() + [""], "line 23 has 0 fields"),
    (rows() + ["s11,tt,-12.0,dB,schematic"], "line 23 repeats s11 at tt on the schematic netlist"),
    (rows()[:9] + ["idd,tt vdd=1.2,5.1,uA,schematic"] + rows()[10:], "idd is in 'uA', not mA"),
    ([",,-12.0,dB,schematic"], "line 2 names no corner"),
    (without_rows(rows(), "startup,ss_hot,"), "has no startup at ss_hot on the schematic netlist"),
    (rows()[:12] + ["startup,tt,8O.0,ns,schematic"] + rows()[13:], "line 14: value '8O.0' is not a number"),
    (rows()[:12] + ["startup,tt,0.08,us,schematic"] + rows()[13:], "line 14: startup is in 'us', not ns"),
    (rows()[:14] + ["startup,ff_cold,68.0,,schematic"] + rows()[15:], "line 16: startup is in '', not ns"),
], ids=["figure", "corner", "current", "unknown corner", "short line", "not a number", "nan", "empty value",
        "blank line", "repeated row", "unit", "no corner", "startup corner", "startup not a number", "startup in us",
        "startup without unit"])
def test_a_table_with_a_missing_or_garbled_row_is_refused(tmp_path, capsys, lines, message):
    assert run(tmp_path, lines) == 2
    error = capsys.readouterr().err
    say(error.strip())
    assert message in error


def test_a_table_with_another_header_is_refused(tmp_path, capsys):
    values = write_run(tmp_path, rows())
    values.write_text(values.read_text().replace("row,where", "row,corner", 1))
    assert main(["compare", str(write_record(tmp_path)), "--values", str(values)]) == 2
    assert "must begin with the header row,where,value,unit,netlist" in capsys.readouterr().err


def test_an_empty_table_is_refused(tmp_path, capsys):
    assert run(tmp_path, []) == 2
    assert "has no s11 at tt" in capsys.readouterr().err


def test_a_missing_table_is_refused(tmp_path, capsys):
    values = write_run(tmp_path, rows())
    values.unlink()
    assert main(["compare", str(write_record(tmp_path)), "--values", str(values)]) == 2
    assert "values.csv: cannot be read" in capsys.readouterr().err


def drop(*keys):
    def change(data):
        section = data
        for key in keys[:-1]:
            section = section[key]
        del section[keys[-1]]
    return change


def put(value, *keys):
    def change(data):
        section = data
        for key in keys[:-1]:
            section = section[key]
        section[keys[-1]] = value
    return change


def refusals(section):
    return [
        (put([80.0, 95.0, 68.0], "network", section), f"network.{section} must map figures to corners"),
        (drop("network", section, "nf_worst_db"), f"has no network.{section}.nf_worst_db"),
        (drop("network", section, "startup_ns"), f"has no network.{section}.startup_ns"),
        (drop("network", section, "s11_worst_db", "ff_cold"), f"has no network.{section}.s11_worst_db.ff_cold"),
        (drop("network", section, "startup_ns", "tt"), f"has no network.{section}.startup_ns.tt"),
        (put("high", "network", section, "gain_least_db", "tt"),
         f"network.{section}.gain_least_db.tt must be a number"),
        (put("80 ns", "network", section, "startup_ns", "ss_hot"),
         f"network.{section}.startup_ns.ss_hot must be a number"),
        (put({"tt": 3.0, "ss_hot": 4.0, "ff_cold": 2.0, "sf": 3.5}, "network", section, "nf_worst_db"),
         f"network.{section}.nf_worst_db names corners that the corner list lacks: sf"),
        (drop("bias", "half", "id_ma"), "has no bias.half.id_ma"),
        (drop("bias", "replica", "source_ua"), "has no bias.replica.source_ua"),
        (put(-100.0, "bias", "replica", "source_ua"), "bias.replica.source_ua must be a positive current"),
    ]


REFUSAL_IDS = ["section", "figure", "startup", "corner", "startup corner", "not a number", "startup not a number",
               "unknown corner", "half current", "source", "negative source"]


@pytest.mark.parametrize("netlist, section", [("schematic", "predicted_without_estimates"), ("layout", "predicted")])
@pytest.mark.parametrize("case", range(len(REFUSAL_IDS)), ids=REFUSAL_IDS)
def test_a_record_without_a_prediction_is_refused(tmp_path, capsys, netlist, section, case):
    change, message = refusals(section)[case]
    record_path = write_record(tmp_path, change=change)
    assert run(tmp_path, rows(PREDICTED, netlist), record_path, report_data(netlist), ("--netlist", netlist)) == 2
    error = capsys.readouterr().err
    say(error.strip())
    assert message in error


def test_a_record_without_the_bare_prediction_is_refused(tmp_path, capsys):
    record_path = write_record(tmp_path, change=drop("network", "predicted_without_estimates"))
    assert run(tmp_path, rows(), record_path) == 2
    error = capsys.readouterr().err
    say(error.strip())
    assert "has no network.predicted_without_estimates; write the record again with make size" in error
    assert run(tmp_path, rows(PREDICTED, "layout"), record_path, report_data("layout"), ("--netlist", "layout")) == 0


def test_a_missing_or_garbled_record_is_refused(tmp_path, capsys):
    assert run(tmp_path, rows(), tmp_path / "none.yaml") == 2
    assert "none.yaml: cannot be read" in capsys.readouterr().err
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("network: [predicted\n")
    assert run(tmp_path, rows(), garbled) == 2
    assert "is not valid YAML" in capsys.readouterr().err


def spec_not_run():
    data = report_data()
    data["not_run"].append("spec")
    return data


def without_item(name):
    data = report_data()
    data["checks"]["spec"]["items"] = [item for item in data["checks"]["spec"]["items"] if item["name"] != name]
    return data


@pytest.mark.parametrize("report, message", [
    ('{"verdict": "PARTIAL", "checks": {', "report.json: is not valid JSON"),
    (spec_not_run(), "lists the spec check as not run"),
    ({"verdict": "FAIL", "not_run": [], "checks": {}}, "has no checks.spec.items"),
    (without_item("nf/schematic"), "has no spec item nf/schematic"),
    ({**report_data(), "verdict": None}, "verdict must be a name"),
], ids=["garbled", "spec not run", "no spec check", "no nf item", "no verdict"])
def test_a_report_of_a_run_without_the_spec_check_is_refused(tmp_path, capsys, report, message):
    assert run(tmp_path, rows(), report=report) == 2
    error = capsys.readouterr().err
    say(error.strip())
    assert message in error


def test_a_missing_report_is_refused(tmp_path, capsys):
    values = write_run(tmp_path, rows())
    (tmp_path / "run" / "report.json").unlink()
    assert main(["compare", str(write_record(tmp_path)), "--values", str(values)]) == 2
    assert "report.json: cannot be read" in capsys.readouterr().err


def test_a_report_given_by_name_is_read(tmp_path):
    values = write_run(tmp_path, rows())
    report = tmp_path / "run" / "report.json"
    moved = report.rename(tmp_path / "elsewhere.json")
    assert main(["compare", str(write_record(tmp_path)), "--values", str(values), "--report", str(moved)]) == 0
