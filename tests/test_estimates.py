"""Wiring capacitance estimates tests."""

import os
from pathlib import Path

import pytest
import yaml

from yucsize import estimates
from yucsize.errors import InputError

CASES = Path(__file__).resolve().parent / "cases" / "estimates"
GOOD = CASES / "good.yaml"


def say(text):
    print(text, flush=True)


def base():
    return yaml.safe_load(GOOD.read_text())


def write(tmp_path, data, name="estimates.yaml"):
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def refused(path, *words, call=estimates.load):
    with pytest.raises(InputError) as caught:
        call(path)
    say(f"refused: {caught.value}")
    assert caught.value.path == str(path)
    for word in words:
        assert word in caught.value.problem
    return caught.value


# Reading the file
def test_good_case_sums_its_parts():
    values, runs = estimates.load(GOOD)
    say(f"values {values}")
    assert values["cpad_f"] == pytest.approx(103.5e-15, rel=1e-12)
    assert values["cgnet_f"] == pytest.approx(37.5e-15, rel=1e-12)
    assert values["cout_f"] == pytest.approx(42e-15, rel=1e-12)
    assert "net RFIN, commit 94e9cb2" in runs["cpad_f"]
    assert "60.00 fF: No run. A stated estimate of the pad on RFIN." in runs["cpad_f"].splitlines()


def test_zero_is_accepted(tmp_path):
    data = base()
    data["estimates"]["cout_f"][0]["value_f"] = 0.0
    values, _ = estimates.load(write(tmp_path, data))
    assert values["cout_f"] == 0.0


def test_just_negative_is_refused(tmp_path):
    data = base()
    data["estimates"]["cout_f"][0]["value_f"] = -1e-21
    refused(write(tmp_path, data), "estimates.cout_f[0].value_f", "negative")


@pytest.mark.parametrize("value", ["40 fF", "6e-14", True, float("nan"), float("inf"), None, [4e-14]])
def test_garbled_value_is_refused(tmp_path, value):
    data = base()
    data["estimates"]["cgnet_f"][0]["value_f"] = value
    refused(write(tmp_path, data), "estimates.cgnet_f[0].value_f", "capacitance")


@pytest.mark.parametrize("run", ["", "   ", 42, None])
def test_entry_without_a_run_is_refused(tmp_path, run):
    data = base()
    data["estimates"]["cpad_f"][1]["run"] = run
    refused(write(tmp_path, data), "estimates.cpad_f[1]", "names no run")


def test_entry_missing_its_run_key_is_refused(tmp_path):
    data = base()
    del data["estimates"]["cpad_f"][0]["run"]
    refused(write(tmp_path, data), "estimates.cpad_f[0]", "value_f and run")


def test_entry_with_an_extra_key_is_refused(tmp_path):
    data = base()
    data["estimates"]["cpad_f"][0]["scale"] = 2
    refused(write(tmp_path, data), "estimates.cpad_f[0]", "scale")


@pytest.mark.parametrize("name", estimates.FIGURES)
def test_missing_figure_is_refused(tmp_path, name):
    data = base()
    del data["estimates"][name]
    refused(write(tmp_path, data), f"estimates.{name}")


@pytest.mark.parametrize("parts", [[], 4e-14, "4e-14", {"value_f": 4e-14, "run": "a run"}, [4e-14]])
def test_figure_that_is_no_list_of_parts_is_refused(tmp_path, parts):
    data = base()
    data["estimates"]["cout_f"] = parts
    refused(write(tmp_path, data), "estimates.cout_f")


def test_unknown_figure_is_refused(tmp_path):
    data = base()
    data["estimates"]["csrc_f"] = [{"value_f": 1e-15, "run": "a run"}]
    refused(write(tmp_path, data), "csrc_f")


def test_file_without_estimates_is_refused(tmp_path):
    refused(write(tmp_path, {"network": base()["estimates"]}), "no estimates")


def test_broken_yaml_is_refused():
    refused(CASES / "not_yaml.yaml", "YAML")


def test_empty_file_is_refused(tmp_path):
    path = tmp_path / "empty.yaml"
    path.write_text("")
    refused(path, "mapping")


def test_missing_file_is_refused(tmp_path):
    refused(tmp_path / "estimates.yaml", "missing", "--refresh")


def test_committed_file_names_each_run():
    values, runs = estimates.load()
    for name in estimates.FIGURES:
        say(f"{name} = {values[name] * 1e15:.2f} fF")
        assert values[name] > 0
        for line in runs[name].splitlines():
            assert "No run." in line or ("klayout-pex" in line and "commit " in line), line


# Reading an extracted netlist
def test_kpex_netlist_totals_leave_out_the_spiral_bodies():
    netlist = estimates.read_capacitors(CASES / "kpex_input.spice")
    rfin = estimates.net_total(netlist, "RFIN")
    gate = estimates.net_total(netlist, "G")
    say(f"RFIN {rfin.total_f * 1e15:.3f} fF, left out {rfin.left_out}; G {gate.total_f * 1e15:.3f} fF, "
        f"left out {gate.left_out}")
    assert netlist.version == "0.11.1"
    assert rfin.total_f == pytest.approx(43.5e-15, rel=1e-12)
    assert rfin.left_out == pytest.approx({"spiral1_body": 2e-15})
    assert gate.total_f == pytest.approx(31.25e-15, rel=1e-12)
    assert gate.left_out == pytest.approx({"spiral2_body": 1.5e-15})

    # Name Lp and Lg by their leads
    assert estimates.spiral_ends(netlist) == {"1": ["VSS", "RFIN"], "2": ["spiral2_LA", "G"]}
    text = estimates.bodies(rfin)
    say(text)
    assert "2.00 fF to spiral1_body" in text and "Lp (from VSS to RFIN)" in text
    assert "Lg (from spiral2_LA to G)" in estimates.bodies(gate)


def test_extracted_netlist_totals_leave_out_the_spiral_nodes():
    netlist = estimates.read_capacitors(CASES / "extracted_input.spice")
    rfin = estimates.net_total(netlist, "RFIN")
    gate = estimates.net_total(netlist, "G")
    say(f"RFIN {rfin.total_f * 1e15:.3f} fF, G {gate.total_f * 1e15:.3f} fF")
    assert rfin.total_f == pytest.approx(45e-15, rel=1e-12)
    assert rfin.left_out == pytest.approx({"spiral1_sub": 83e-15})
    assert gate.total_f == pytest.approx(32.5e-15, rel=1e-12)
    assert gate.left_out == pytest.approx({"spiral2_sub": 82e-15})


def test_core_totals_count_both_orders_of_a_pair():
    netlist = estimates.read_capacitors(CASES / "kpex_core.spice")
    gate = estimates.net_total(netlist, "GP")
    output = estimates.net_total(netlist, "OUTP")
    say(f"GP {gate.total_f * 1e15:.3f} fF ({estimates.breakdown(gate)})")
    say(f"OUTP {output.total_f * 1e15:.3f} fF ({estimates.breakdown(output)})")
    assert gate.total_f == pytest.approx(34e-15, rel=1e-12)
    assert gate.others["VSS"] == pytest.approx(11e-15, rel=1e-12)
    assert output.total_f == pytest.approx(41.25e-15, rel=1e-12)
    assert not gate.left_out and not output.left_out
    assert estimates.breakdown(gate).startswith("11.00 fF to VSS, 9.00 fF to GN, 7.50 fF to the node $5 of the devices "
                                                "gated by GP and VCAS, 6.50 fF to SP")


def netlist_case(tmp_path, old, new, case="kpex_core.spice"):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, words", [
    ("Cext_3 GP VSS 1f", "Cext_3 GP VSS abc", ["'abc'", "not a value"]),
    ("Cext_3 GP VSS 1f", "Cext_3 GP VSS -1f", ["negative"]),
    ("Cext_3 GP VSS 1f", "Cext_3 GP VSS 1f 2f", ["two nets and a value"]),
    ("Cext_3 GP VSS 1f", "L1 GP VSS 1n", ["no capacitor"]),
    (".ENDS lna_core", "", ["cut short"]),
    (".SUBCKT lna_core", "Cext_0 GP VSS 1f\n.SUBCKT lna_core", ["before .SUBCKT"]),
    ("KLayout-PEX 0.11.1", "a netlist tool", ["version"]),
])
def test_garbled_netlist_is_refused(tmp_path, old, new, words):
    refused(netlist_case(tmp_path, old, new), *words, call=estimates.read_capacitors)


def test_missing_netlist_is_refused(tmp_path):
    refused(tmp_path / "kpex_netlist.spice", "missing", call=estimates.read_capacitors)


def test_netlist_without_capacitors_is_refused(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("* KLayout-PEX 0.11.1\n.SUBCKT lna_core GP VSS\n.ENDS lna_core\n")
    refused(path, "no capacitor", call=estimates.read_capacitors)


@pytest.mark.parametrize("net, words", [("OUTX", ["0 nets named OUTX"]), ("SN", ["no capacitor from SN"])])
def test_net_without_a_figure_is_refused(net, words):
    path = CASES / "kpex_core.spice"
    refused(path, *words, call=lambda where: estimates.net_total(estimates.read_capacitors(where), net))


def test_net_named_twice_is_refused(tmp_path):
    path = netlist_case(tmp_path, "Cext_9 GN VSS 12f", "Cext_9 GN GP|other 12f")
    refused(path, "2 nets named GP", call=lambda where: estimates.net_total(estimates.read_capacitors(where), "GP"))


def test_net_on_a_spiral_body_is_refused(tmp_path):
    path = netlist_case(tmp_path, "RFIN|spiral1_LB_lead", "RFIN|spiral1_body", case="kpex_input.spice")
    refused(path, "spiral's body", call=lambda where: estimates.net_total(estimates.read_capacitors(where), "RFIN"))


# Refreshing the file
@pytest.fixture
def inputs(tmp_path):
    paths = {"record": tmp_path / "sizing.yaml", "core_gds": tmp_path / "lna_core.gds",
             "input_gds": tmp_path / "lna_input.gds", "input_netlist": tmp_path / "kpex_netlist.spice"}
    for path in paths.values():
        path.write_text("stand-in\n")
    for index, path in enumerate(paths.values()):
        os.utime(path, (1_000_000 + 100 * index, 1_000_000 + 100 * index))
    return paths


@pytest.mark.parametrize("missing", ["record", "core_gds", "input_gds", "input_netlist"])
def test_refresh_refuses_a_missing_input(tmp_path, inputs, missing):
    inputs[missing].unlink()
    out = tmp_path / "estimates.yaml"
    refused(inputs[missing], "missing", call=lambda _: estimates.refresh(out=out, run_dir=tmp_path / "run", **inputs))
    assert not out.exists()


@pytest.mark.parametrize("layout", ["core_gds", "input_gds"])
def test_refresh_refuses_a_layout_older_than_the_record(tmp_path, inputs, layout):
    os.utime(inputs[layout], (999_999, 999_999))
    out = tmp_path / "estimates.yaml"
    refused(inputs[layout], "older", "make layout",
            call=lambda _: estimates.refresh(out=out, run_dir=tmp_path / "run", **inputs))
    assert not out.exists()


def test_refresh_refuses_an_extraction_older_than_its_layout(tmp_path, inputs):
    os.utime(inputs["input_netlist"], (1_000_199, 1_000_199))
    out = tmp_path / "estimates.yaml"
    refused(inputs["input_netlist"], "older", "make extract",
            call=lambda _: estimates.refresh(out=out, run_dir=tmp_path / "run", **inputs))
    assert not out.exists()


def test_refresh_command_names_the_missing_file(tmp_path, inputs, capsys):
    inputs["core_gds"].unlink()
    code = estimates.main(["--refresh", "--file", str(tmp_path / "estimates.yaml"), "--run-dir", str(tmp_path / "run"),
                           *(f"--{key.replace('_', '-')}={value}" for key, value in inputs.items())])
    captured = capsys.readouterr()
    say(captured.out + captured.err)
    assert code == 2
    assert str(inputs["core_gds"]) in captured.err
