"""Schematic view tests."""

import re

import pytest

from yucsize import record as sizing
from yucsize import views
from yucsize.errors import InputError


def test_committed_schematic_is_the_generators():
    print("rendering lna_core.sch from the record", flush=True)
    rendered = views.render_lna_core(sizing.load(sizing.RECORD))
    assert rendered == (views.DESIGN / "lna_core.sch").read_text()


def test_netlist_holds_the_record(tmp_path):
    out = tmp_path / "lna_core.spice"
    print("netlisting lna_core with xschem", flush=True)
    views.netlist(views.DESIGN / "lna_core.sch", out)
    text = out.read_text()
    assert text == (views.CELLS / "lna_core.spice").read_text()

    # Check ports and sizes
    devices = sizing.load(sizing.RECORD)["devices"]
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


def test_missing_schematic_is_refused(tmp_path):
    print("netlisting a schematic that does not exist", flush=True)
    with pytest.raises(InputError, match="absent.sch"):
        views.netlist(tmp_path / "absent.sch", tmp_path / "absent.spice")
    assert not (tmp_path / "absent.spice").exists()
