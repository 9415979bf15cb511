"""Schematic view tests."""

import re
import subprocess

import pytest

from yucsize import record as sizing
from yucsize import views
from yucsize.errors import InputError
from yucsize.spec import ROOT


def test_netlist_holds_the_record(tmp_path):
    record = sizing.load(sizing.RECORD)
    schematic = views.write_atomic(tmp_path / "lna_core.sch", views.render_lna_core(record))
    print("netlisting lna_core with xschem", flush=True)
    text = views.netlist(schematic, tmp_path / "lna_core.spice").read_text()

    # Check ports and sizes
    devices = record["devices"]
    assert re.search(r"^\.subckt lna_core " + " ".join(views.PORTS) + "$", text, re.M)
    instances = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    expected = {"XM1P": "M1", "XM1N": "M1", "XM2P": "M2", "XM2N": "M2"}
    expected |= {f"XMD{index + 1}": "dummy" for index in range(devices["dummy"]["count"])}
    assert set(instances) == set(expected)
    for name, device in expected.items():
        entry = devices[device]
        print(f"{name}: {instances[name]}", flush=True)
        assert f"w={entry['w_um']:g}u" in instances[name]
        assert f"l={entry['l_um']:g}u" in instances[name]
        assert f"ng={entry['fingers']}" in instances[name]

    # Keep machine paths out, so a clone elsewhere builds the same text
    for line in text.splitlines() + schematic.read_text().splitlines():
        assert str(tmp_path) not in line and str(ROOT) not in line, line


def test_missing_schematic_is_refused(tmp_path):
    print("netlisting a schematic that does not exist", flush=True)
    with pytest.raises(InputError, match="absent.sch"):
        views.netlist(tmp_path / "absent.sch", tmp_path / "absent.spice")
    assert not (tmp_path / "absent.spice").exists()


def test_fault_build_never_sizes():
    """The commands of make views layout extract, with every target out of date, hold no sweep and no sizing."""
    print("listing what make -B views layout extract would run", flush=True)
    done = subprocess.run(["make", "-n", "-B", "views", "layout", "extract"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for line in done.stdout.splitlines():
        print(f"  {line}", flush=True)
    assert "yucsize.views --record design/uwb_lna/sizing.yaml" in done.stdout
    assert "yucsize.layout.lna_core --record design/uwb_lna/sizing.yaml" in done.stdout
    assert "yucsize.size" not in done.stdout and "yucsize.gmid" not in done.stdout
