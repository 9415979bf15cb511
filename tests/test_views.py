"""Schematic view tests."""

import math
import re
import subprocess
from pathlib import Path

import pytest

from yucsize import kit, mim, ngspice, rppd, spec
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


# uwb_lna and its benches

IDEAL_LETTERS = "BVIEFGHRCL"
STAND_INS = {"VIREF", "BSOURCE", "BSINK", "EVCAS"}
CORNER_NAMES = ("f_low", "f_high", "rs_diff", "cmix", "iref", "f_tone", "topmetal_rsh_factor", "vdd")


@pytest.fixture(scope="module")
def block_views(tmp_path_factory):
    """The record's lna_core, lna_input and uwb_lna, netlisted by xschem into one folder."""
    folder = tmp_path_factory.mktemp("views")
    record = sizing.load(sizing.RECORD)
    for name, text in (("lna_core", views.render_lna_core(record)), ("lna_input", views.render_lna_input(record))):
        print(f"netlisting {name} with xschem", flush=True)
        views.netlist(views.write_atomic(folder / f"{name}.sch", text), folder / f"{name}.spice")
    for name, ports in (("lna_input", views.INPUT_PORTS), ("lna_core", views.PORTS)):
        views.write_atomic(folder / views.SYMBOLS_FOLDER / f"{name}.sym", views.render_symbol(name, ports))
    schematic = views.write_atomic(folder / "uwb_lna.sch", views.render_uwb_lna(record))
    print("netlisting uwb_lna with xschem", flush=True)
    netlist = views.netlist(schematic, folder / "uwb_lna.spice")
    return {"record": record, "folder": folder, "schematic": schematic, "netlist": netlist}


def elements(text):
    """Each element line of a netlist by name, as its positional words and its parameters."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip()[0] in "*.+":
            continue
        words = line.split()
        positional = [word for word in words if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        assert words[0] not in found, f"{words[0]} appears twice"
        found[words[0]] = (positional[1:], parameters)
    return found


def expected_block(record):
    """Each element of uwb_lna from the record: its subcircuit, nets and sizes in metres."""
    values = record["network"]["elements"]
    spirals = record["network"]["spirals"]
    devices = record["devices"]

    def resistor(key, ohm):
        width = rppd.WIDTHS_UM[key]
        return {"w": width * 1e-6, "l": rppd.length_um(ohm, width, key) * 1e-6}

    def capacitor(farad):
        side = mim.side_um(farad) * 1e-6
        return {"w": side, "l": side}

    def spiral(name):
        entry = spirals[name]
        return {"w": entry["w_um"] * 1e-6, "s": entry["s_um"] * 1e-6, "d": entry["d_um"] * 1e-6, "nr_r": entry["turns"]}

    def transistor(name):
        entry = devices[name]
        return {"w": entry["w_um"] * 1e-6, "l": entry["l_um"] * 1e-6, "ng": entry["fingers"]}

    expected = {}
    for side, rfin in (("P", "RFINP"), ("N", "RFINN")):
        gate, source, out = f"G{side}", f"S{side}", f"OUT{side}"
        expected |= {
            f"XIN{side}": ("lna_input", [rfin, gate, "VSS"], {}),
            f"XRG{side}": ("rppd", [gate, "VB", "VSS"], resistor("rg", values["rg_ohm"])),
            f"XCEX{side}": ("cap_cmim", [gate, source], capacitor(values["cex_f"])),
            f"XLS{side}": ("inductor2", [source, "VSS", "VSS"], spiral("ls")),
            f"XLL{side}": ("inductor2", [out, "VDD", "VSS"], spiral("ll")),
            f"XRL{side}": ("rppd", [out, "VDD", "VSS"], resistor("rl", values["rl_ohm"])),
        }
    expected |= {
        "XCORE": ("lna_core", ["GP", "GN", "SP", "SN", "OUTP", "OUTN", "VCAS", "VSS"], {}),
        "XMB": ("sg13_lv_nmos", ["XB", "VB", "VSS", "VSS"], transistor("Mb")),
        "XMBC": ("sg13_lv_nmos", ["Y", "VCAS", "XB", "VSS"], transistor("Mbc")),
        "XRLVL": ("rppd", ["Y", "VB", "VSS"], resistor("rlvl", record["bias"]["replica"]["rlvl_ohm"])),
        "XMBK": ("sg13_lv_nmos", ["Y", "Y", "VB", "VSS"], transistor("Mbk")),
        "XCBYP": ("cap_cmim", ["VB", "VSS"], capacitor(values["cbyp_f"])),
    }
    return expected


def test_block_netlist_has_the_block_ports(block_views):
    text = block_views["netlist"].read_text()
    line = next((line for line in text.splitlines() if line.startswith(".subckt uwb_lna")), None)
    print(line, flush=True)
    assert line == ".subckt uwb_lna VDD VSS RFINP RFINN OUTP OUTN EN IREF D0 D1 D2 D3 D4"


def test_block_netlist_holds_the_record(block_views):
    found = elements(block_views["netlist"].read_text())
    expected = expected_block(block_views["record"])
    assert set(expected) <= set(found), f"missing {sorted(set(expected) - set(found))}"
    for name, (subckt, nets, sizes) in expected.items():
        positional, parameters = found[name]
        print(f"{name}: {' '.join(positional)} {parameters}", flush=True)
        assert positional == [*nets, subckt], name
        for key, value in sizes.items():
            assert ngspice.spice_number(parameters[key]) == pytest.approx(value, rel=1e-9), f"{name} {key}"


def test_block_halves_are_equal(block_views):
    found = elements(block_views["netlist"].read_text())
    for part in ("IN", "RG", "CEX", "LS", "LL", "RL"):
        positive, negative = found[f"X{part}P"], found[f"X{part}N"]
        print(f"{part}: P {positive[1]}, N {negative[1]}", flush=True)
        assert positive[0][-1] == negative[0][-1] and positive[1] == negative[1], part


def test_block_holds_only_the_four_stand_ins(block_views):
    found = elements(block_views["netlist"].read_text())
    ideal = {name for name in found if name[0].upper() in IDEAL_LETTERS}
    print(f"ideal elements: {sorted(ideal)}", flush=True)
    assert ideal == STAND_INS
    assert all(name[0].upper() == "X" for name in set(found) - STAND_INS)

    # Check the stand-ins' nets and gains against the record and the specification
    replica = block_views["record"]["bias"]["replica"]
    reference_a = spec.load_spec()["bias"]["iref_a"]
    assert found["VIREF"][0] == ["IREF", "VSS", "0"]
    assert found["EVCAS"][0] == ["VCAS", "VSS", "EN", "VSS", "1"]
    enabled = "V(EN,VSS) > V(VDD,VSS)/2"
    for name, nets, microamps, off in (("BSOURCE", ["VDD", "Y"], replica["source_ua"], "0"),
                                       ("BSINK", ["VB", "VSS"], replica["sink_ua"], f"V(VB,VSS)/{views.PULLDOWN_OHM:g}")):
        line = block_views["netlist"].read_text().split(f"\n{name} ", 1)[1].split("\n", 1)[0]
        gain = microamps * 1e-6 / reference_a
        print(f"{name} {line}, expected gain {gain:.6g}", flush=True)
        assert line == f"{' '.join(nets)} I = {enabled} ? {gain:.6g}*i(VIREF) : {off} m=1"


def test_block_views_hold_no_machine_path(block_views):
    paths = {str(block_views["folder"]), str(ROOT), str(kit.kit_root()), str(Path.home())}
    for view in (block_views["schematic"], block_views["netlist"]):
        print(f"reading {view.name} for {sorted(paths)}", flush=True)
        for line in view.read_text().splitlines():
            assert not any(path in line for path in paths), line


def test_diode_replica_record_is_refused(tmp_path):
    record = sizing.load(sizing.RECORD)
    del record["bias"]["replica"]
    record["bias"]["half"]["replica_fingers"] = 2
    path = tmp_path / "diode.yaml"
    print("drawing uwb_lna from a record of the diode replica", flush=True)
    with pytest.raises(InputError, match="diode replica") as caught:
        views.render_uwb_lna(record, path)
    assert str(path) in str(caught.value)


def corner_literals():
    """The corner values that a bench must read as parameters, and the source resistances it must not write out."""
    data = spec.load_spec()
    values = {"f_low": data["band"]["f_low_hz"], "f_high": data["band"]["f_high_hz"], "f_tone": data["band"]["f_tone_hz"],
              "cmix": data["load"]["cmix_f"], "iref": data["bias"]["iref_a"], "supply": data["supply_v"]}
    for name, corner in spec.load_corners().items():
        values[f"vdd at {name}"] = corner.vdd_v
        # Leave out a factor of 1, which every deck writes as an AC magnitude
        if corner.topmetal_rsh_factor != 1:
            values[f"topmetal_rsh_factor at {name}"] = corner.topmetal_rsh_factor
    resistances = {"rs_diff": data["source"]["rs_diff_ohm"], "rs_diff/2": data["source"]["rs_diff_ohm"] / 2}
    return values, resistances


@pytest.mark.parametrize("name", views.BENCHES)
def test_bench_instantiates_the_block(name):
    deck = views.render_bench(name)
    blocks = [line.split() for line in deck.splitlines() if line.startswith("X") and line.split()[-1] == "uwb_lna"]
    for words in blocks:
        print(f"{name}: {words[0]} on {len(words) - 2} nets", flush=True)
    assert "XDUT" in [words[0] for words in blocks]
    assert all(len(words) - 2 == len(views.BLOCK_PORTS) for words in blocks)


@pytest.mark.parametrize("name", views.BENCHES)
def test_bench_reads_the_corner_parameters(name):
    deck = views.render_bench(name)
    values, resistances = corner_literals()
    print(f"{name}: looking for .param of {', '.join(CORNER_NAMES)} and the literals {values | resistances}", flush=True)
    for line in deck.splitlines():
        assert not re.match(r"\s*\.param\b.*\b(" + "|".join(CORNER_NAMES) + r")\s*=", line, re.I), line
        # Skip comments, and solver options, whose reltol of 1e-5 equals iref as a number
        if line.lstrip().startswith("*") or line.lstrip().lower().startswith(".options"):
            continue
        for word in re.split(r"[\s=(){}\[\],/*]+", line):
            try:
                value = ngspice.spice_number(word)
            except ValueError:
                continue
            for what, literal in values.items():
                assert not math.isclose(value, literal, rel_tol=1e-9), f"{what} written as {word!r}: {line}"
        words = line.split()
        if words and words[0][0].upper() == "R" and len(words) > 3:
            try:
                value = ngspice.spice_number(words[3])
            except ValueError:
                continue
            for what, literal in resistances.items():
                assert not math.isclose(value, literal, rel_tol=1e-9), f"{what} written as {words[3]!r}: {line}"


def test_noise_bench_takes_squared_noise_and_noiseless_sources():
    lines = views.render_bench("noise").splitlines()
    resistors = [line for line in lines if line[:1].upper() == "R"]
    for line in resistors:
        print(line, flush=True)
    setting = lines.index("set sqrnoise")
    analysis = next(index for index, line in enumerate(lines) if line.startswith("noise "))
    assert setting < analysis
    assert {"RS_P", "RS_N"} <= {line.split()[0] for line in resistors}
    assert all("noisy=0" in line.split() for line in resistors)


def test_sp_bench_drives_each_port_once_in_each_sweep():
    lines = views.render_bench("sp").splitlines()
    ports = [line.split()[0].lower() for line in lines if re.match(r"VP\d+ port\d+ 0 dc 0 ac 0$", line)]
    magnitude = dict.fromkeys(ports, 0.0)
    driven = []
    for line in lines:
        change = re.match(r"alter @(vp\d+)\[acmag\] = (\S+)$", line)
        if change:
            magnitude[change[1]] = float(change[2])
        elif line.startswith("ac "):
            driven.append((line.split()[1], [port for port, value in magnitude.items() if value]))
    print(f"ports {ports}, driven in each analysis {driven}", flush=True)
    assert len(ports) == 4
    assert driven == [("lin", [port]) for port in ports] + [("dec", [port]) for port in ports]


EN_LOW_DECK = """\
* uwb_lna with EN low, written by tests/test_views.py
{libraries}
.include {model}
.include {folder}/lna_core.spice
.include {folder}/lna_input.spice
.include {folder}/uwb_lna.spice
.param topmetal_rsh_factor={factor:g}
.temp {temp:g}
XDUT vdd 0 rfinp rfinn outp outn 0 iref 0 0 0 0 0 uwb_lna
VDD vdd 0 {vdd:g}
IIREF 0 iref {iref:g}
RS_P rfinp 0 {rs:g}
RS_N rfinn 0 {rs:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let vb = v(xdut.vb)
let y = v(xdut.y)
let ipd = -i(vdd)
let point = 1
setscale point
wrdata off.txt vb y ipd
.endc
.end
"""


def test_block_with_en_low_keeps_vb_within_the_supply(block_views, tmp_path):
    corner = spec.corner("tt")
    data = spec.load_spec()
    deck = EN_LOW_DECK.format(libraries="\n".join(corner.lib_lines()), model=ROOT / "models" / "inductor2.spice",
                              folder=block_views["folder"], factor=corner.topmetal_rsh_factor, temp=corner.temp_c,
                              vdd=corner.vdd_v, iref=data["bias"]["iref_a"], rs=data["source"]["rs_diff_ohm"] / 2)
    print(f"running uwb_lna with EN low at tt in {tmp_path}", flush=True)
    values, _ = ngspice.run(tmp_path, "en_low.sp", deck, "off.txt", ["point", "vb", "y", "ipd"], rows=1)
    _, vb, y, ipd = values[0]
    print(f"VB {vb:.4g} V, y {y:.4g} V, {ipd * 1e6:.4g} uA from VDD", flush=True)
    assert 0 <= vb <= 0.01 and 0 <= y <= 0.01
    assert ipd < 1e-6


def test_netlist_is_the_same_with_the_cell_symbols_built(block_views, tmp_path):
    record = block_views["record"]
    schematic = views.write_atomic(tmp_path / "lna_input.sch", views.render_lna_input(record))
    print("netlisting lna_input before and after its symbol is built", flush=True)
    alone = views.netlist(schematic, tmp_path / "alone.spice").read_text()
    views.write_atomic(tmp_path / views.SYMBOLS_FOLDER / "lna_input.sym", views.render_symbol("lna_input", views.INPUT_PORTS))
    beside = views.netlist(schematic, tmp_path / "beside.spice").read_text()
    assert alone.splitlines()[1:] == beside.splitlines()[1:]
    assert alone.splitlines()[1:] == (block_views["folder"] / "lna_input.spice").read_text().splitlines()[1:]


def test_bench_measurement_reads_the_ports_the_decks_sense():
    from yucsize import bench
    print(f"decks sense {views.SENSED}, the measurement reads {bench.SENSED}", flush=True)
    assert bench.SENSED == views.SENSED
