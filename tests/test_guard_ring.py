"""Guard ring check tests."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases import guard_ring_cases as cases
from yucsize.errors import InputError
from yucsize.guard_ring import check

ROOT = Path(__file__).resolve().parents[1]
GRID_UM = 0.005


def run(path, **options):
    print(f"checking {path.name}")
    result = check(path, **options)
    print(f"{path.name}: {result.messages[-1]}")
    return result


def last_line(result):
    return result.messages[-1]


def test_closed_ring_passes(tmp_path):
    result = run(cases.single(tmp_path, "closed"))
    assert result.passed
    assert last_line(result) == "guard ring: PASS (1 groups enclosed, largest gap 0.000 um)"
    assert result.largest_gap_um == 0
    assert [group.enclosed for group in result.groups] == [True]
    assert result.groups[0].nets == ["VSS"]


def test_four_gates_closed_ring_passes(tmp_path):
    result = run(cases.single(tmp_path, "four", fingers=4))
    assert result.passed
    assert result.groups[0].devices == 4


@pytest.mark.parametrize("gap", [5, 210])
def test_smallest_gap_fails_and_is_measured(tmp_path, gap):
    result = run(cases.single(tmp_path, f"gap_{gap}", gap=gap))
    assert not result.passed
    assert "open" in last_line(result)
    assert not result.groups[0].enclosed

    # Hold the error under half a grid step, so a gap read at twice or half its width fails
    drawn = gap / 1000
    assert abs(result.largest_gap_um - drawn) < GRID_UM / 2
    assert f"largest gap {drawn:.3f} um" in last_line(result)


def test_wide_gap_is_measured(tmp_path):
    result = run(cases.single(tmp_path, "gap_2500", gap=2500))
    assert not result.passed
    assert abs(result.largest_gap_um - 2.5) < GRID_UM / 2


def test_no_ring_fails(tmp_path):
    result = run(cases.single(tmp_path, "no_ring", ring=False))
    assert not result.passed
    assert "no guard ring" in last_line(result)
    assert last_line(result).startswith("guard ring: FAIL (")


@pytest.mark.parametrize("left, right", [(1000, 300), (300, 1000)])
def test_two_pairs_report_the_larger_gap(tmp_path, left, right):
    result = run(cases.side_by_side(tmp_path, f"pairs_{left}_{right}", left, right))
    assert not result.passed
    assert len(result.groups) == 2
    assert abs(result.largest_gap_um - 1.0) <= 2 * GRID_UM
    assert "largest gap 1.000 um" in last_line(result)

    # Check each ring against its own drawn gap
    for group, drawn in zip(result.groups, (left, right)):
        assert abs(group.gap_um - drawn / 1000) < GRID_UM / 2


@pytest.mark.parametrize("label", [None, "GND"])
def test_untied_ring_fails(tmp_path, label):
    result = run(cases.single(tmp_path, f"label_{label}", label=label))
    assert not result.passed
    assert "not tied to VSS" in last_line(result)
    assert result.groups[0].enclosed


def test_other_net_name_passes_when_asked_for(tmp_path):
    result = run(cases.single(tmp_path, "gnd", label="GND"), net="GND")
    assert result.passed


def test_butted_source_does_not_tie_the_ring(tmp_path):
    result = run(cases.butted(tmp_path, "butted"))
    assert not result.passed
    assert "not tied to VSS" in last_line(result)


def test_figure_eight_encloses_both_rows(tmp_path):
    path = cases.figure_eight(tmp_path, "figure_eight")

    # Confirm the tap is one polygon with two holes
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
    tap = (activ & psd).merged()
    assert tap.count() == 1
    assert next(iter(tap.each())).holes() == 2

    result = run(path)
    assert result.passed
    assert len(result.groups) == 2
    assert all(group.enclosed for group in result.groups)
    assert last_line(result) == "guard ring: PASS (2 groups enclosed, largest gap 0.000 um)"


def test_cases_sit_on_the_kit_grid(tmp_path):
    paths = [
        cases.single(tmp_path, "closed"),
        cases.single(tmp_path, "gap", gap=5, fingers=4),
        cases.side_by_side(tmp_path, "pairs", 1000, 300),
        cases.figure_eight(tmp_path, "figure_eight"),
        cases.butted(tmp_path, "butted"),
    ]
    for path in paths:
        print(f"grid check {path.name}")
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        for index in layout.layer_indexes():
            shapes = db.Region(top.begin_shapes_rec(index))
            assert shapes.grid_check(5, 5).is_empty(), (path.name, layout.get_info(index))


def test_no_devices_fails(tmp_path):
    result = run(cases.ring_only(tmp_path, "ring_only"))
    assert not result.passed
    assert last_line(result) == "guard ring: FAIL (no nmos devices found)"


def test_missing_gds_names_the_file(tmp_path):
    path = tmp_path / "missing.gds"
    print(f"checking {path.name}")
    with pytest.raises(InputError) as error:
        check(path)
    assert str(path) in str(error.value)


def test_garbled_gds_names_the_file(tmp_path):
    path = cases.garbled(tmp_path, "garbled")
    print(f"checking {path.name}")
    with pytest.raises(InputError) as error:
        check(path)
    assert str(path) in str(error.value)


def test_truncated_gds_names_the_file(tmp_path):
    whole = cases.single(tmp_path, "whole")
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:200])
    print(f"checking {path.name}")
    with pytest.raises(InputError) as error:
        check(path)
    assert str(path) in str(error.value)


def cli(*arguments):
    command = [sys.executable, "-m", "yucsize.guard_ring", *map(str, arguments)]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"{' '.join(command[3:])} returned {completed.returncode}")
    return completed


def test_cli_exit_codes(tmp_path):
    # Check pass, fail and input error in turn
    passed = cli(cases.single(tmp_path, "closed"))
    assert passed.returncode == 0, passed.stderr
    assert passed.stdout.splitlines()[-1].startswith("guard ring: PASS")

    failed = cli(cases.single(tmp_path, "open", gap=210))
    assert failed.returncode == 1, failed.stderr
    assert "open" in failed.stdout.splitlines()[-1]

    missing = tmp_path / "missing.gds"
    errored = cli(missing)
    assert errored.returncode == 2
    assert str(missing) in errored.stderr

    garbled = cases.garbled(tmp_path, "garbled")
    errored = cli(garbled)
    assert errored.returncode == 2
    assert str(garbled) in errored.stderr

    wrong_cell = cli(cases.single(tmp_path, "named"), "--cell", "NO_SUCH_CELL")
    assert wrong_cell.returncode == 2
    assert "NO_SUCH_CELL" in wrong_cell.stderr
