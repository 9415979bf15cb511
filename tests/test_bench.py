"""uwb_lna bench measurement tests."""

import contextlib
import io
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from jinja2 import Environment, FileSystemLoader, StrictUndefined
from scipy import constants

from yucsize import bench, ngspice, stability, views
from yucsize.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "bench"
PARAMETERS = {"vdd": 1.2, "f_low": 3.1e9, "f_high": 5.0e9, "rs_diff": 100.0, "cmix": 150e-15, "iref": 10e-6,
              "topmetal_rsh_factor": 1.0, "f_tone": 4e9}
Z0_OHM = PARAMETERS["rs_diff"] / 2
FREQUENCY = np.linspace(PARAMETERS["f_low"], PARAMETERS["f_high"], views.FREQUENCY_POINTS)
OUTPUTS = {"op": ["op.txt", "supply.txt"],
           "sp": ["op.txt"] + [f"{prefix}{port}.txt" for prefix in ("sp", "wide") for port in range(1, 5)],
           "ac": ["op.txt", "ac.txt"], "noise": ["op.txt", "noise.txt"]}
TOLERANCE_DB = 1e-4
NF_TOLERANCE_DB = 0.05

# Test network
VB_TOP_OHM = 10e3
VB_BOTTOM_OHM = 10e3
IREF_OHM = 10e3
ENABLE_SIEMENS = 2.5e-3
LEAK_OHM = 2e6
BLEED_OHM = 10e3
RLC = {"r_ohm": 10.0, "l_h": 2e-9, "c_f": 0.8e-12, "bleed_ohm": BLEED_OHM}
LOAD = {"diff_ohm": 200.0, "ground_ohm": 150.0}
DIVIDER = {"series_ohm": 25.0, "shunt_p_ohm": 1000.0, "shunt_n_ohm": 800.0}
PAD = {"series_ohm": 16.61, "shunt_ohm": 66.93}
NEGATIVE = {"negative_ohm": -200.0, "l_h": 8e-9, "c_f": 0.2e-12}

# Wide sweep as ngspice lays out dec 50 from 0.1 to 20 GHz: floor(50 log10(200)) = floor(115.05) equal steps
WIDE_STEPS = 115
WIDE = np.geomspace(stability.START_HZ, stability.STOP_HZ, WIDE_STEPS + 1)
MU_TOLERANCE = 1e-7


def say(text):
    print(text, flush=True)


def environment(folder, parameters=PARAMETERS):
    """The folder and corner parameters that sign-off gives a post script, written as sign-off writes them."""
    variables = {"SIGNOFF_DIR": str(folder)}
    variables.update({f"SIGNOFF_{name.upper()}": repr(float(value)) for name, value in parameters.items()})
    return variables


def measure(name, folder, variables=None, command_line=False):
    """Run the bench's measurement on a folder, in this process or as sign-off runs it."""
    variables = environment(folder) if variables is None else variables
    if command_line:
        base = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, "-m", "yucsize.bench", name], cwd=ROOT, capture_output=True,
                                text=True, env={**base, **variables}, timeout=120)
        code, out, err = result.returncode, result.stdout, result.stderr
    else:
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = bench.main([name], variables)
        out, err = out.getvalue(), err.getvalue()
    figures = {}
    for line in out.splitlines():
        key, equals, value = line.partition(" = ")
        assert equals, f"{name} printed {line!r}, which is no figure"
        figures[key] = value
    return code, figures, err


def measured(name, folder, command_line=False):
    code, figures, err = measure(name, folder, command_line=command_line)
    assert code == 0, err
    assert err == ""
    say(f"  {name}: " + ", ".join(f"{key} {value}" for key, value in figures.items()))
    return {key: float(value) for key, value in figures.items()}, figures


def refusal(name, folder, variables=None, command_line=False):
    code, figures, err = measure(name, folder, variables, command_line)
    say(f"  {name}: exit {code}, {err.strip()}")
    assert code != 0
    assert figures == {}
    assert err.startswith("error: ") and err.count("\n") == 1
    return err


# Decks of the real benches around a test network

def render(bench_name, network, temp_c=27, **values):
    loader = Environment(loader=FileSystemLoader(CASES), undefined=StrictUndefined, keep_trailing_newline=True)
    return loader.get_template(f"{network}.sp.j2").render(
        title=f"{network} network", bench_name=bench_name, temp_c=f"{temp_c:g}", bench=views.render_bench(bench_name),
        vb_top_ohm=f"{VB_TOP_OHM:g}", vb_bottom_ohm=f"{VB_BOTTOM_OHM:g}", iref_ohm=f"{IREF_OHM:g}",
        **{name: f"{value:.12g}" for name, value in PARAMETERS.items()},
        **{name: f"{value:.12g}" for name, value in values.items()})


def simulate(folder, bench_name, network, temp_c=27, **values):
    say(f"running the {bench_name} bench on the {network} network at {temp_c:g} C in {folder}")
    deck = render(bench_name, network, temp_c, **values)
    assert deck.count("\n.subckt uwb_lna VDD VSS RFINP RFINN OUTP OUTN EN IREF D0 D1 D2 D3 D4\n") == 1
    assert "set num_threads=1" in deck
    warnings = ngspice.run_deck(folder, "run.sp", deck, OUTPUTS[bench_name])
    for warning in warnings:
        say(f"  ngspice: {warning}")
    assert warnings == []
    return folder


def vb_hand():
    return PARAMETERS["vdd"] * VB_BOTTOM_OHM / (VB_TOP_OHM + VB_BOTTOM_OHM)


# Hand values of the networks, one leg between Z0 ports

def leg(series_ohm, shunt_siemens):
    """S11, S12 and S21 of a series impedance followed by a shunt admittance, from its ABCD matrix."""
    a, b, c, d = 1 + series_ohm * shunt_siemens, series_ohm, shunt_siemens, 1
    delta = a + b / Z0_OHM + c * Z0_OHM + d
    return (a + b / Z0_OHM - c * Z0_OHM - d) / delta, 2 * (a * d - b * c) / delta, 2 / delta


def db(value):
    return 20 * np.log10(np.abs(value))


def mixer_siemens():
    return 2j * np.pi * FREQUENCY * PARAMETERS["cmix"]


def worst(values, pick):
    index = int(pick(values))
    return float(values[index]), float(FREQUENCY[index])


def test_leg_arithmetic():
    say("working the through's Sdd11 and Sdd21 at 5 GHz by hand")
    # omega Cmix Z0 = 2 pi 5e9 150e-15 50 = 0.235619
    # Sdd11 = -j 0.235619 / (2 + j 0.235619), |Sdd11| = 0.235619 / 2.013832 = 0.117001, -18.636 dB
    # Sdd21 = 2 / (2 + j 0.235619), |Sdd21| = 2 / 2.013832 = 0.993131, -0.05987 dB
    s11, s12, s21 = leg(0, mixer_siemens()[-1])
    assert abs(s11) == pytest.approx(0.117001, abs=1e-6)
    assert db(s11) == pytest.approx(-18.636, abs=1e-3)
    assert db(s21) == pytest.approx(-0.05987, abs=1e-5)
    assert s12 == pytest.approx(s21)


def test_op_on_known_network(tmp_path):
    simulate(tmp_path, "op", "supply", enable_siemens=ENABLE_SIEMENS, leak_ohm=LEAK_OHM, bleed_ohm=BLEED_OHM)
    values, _ = measured("op", tmp_path, command_line=True)

    # Add the divider, EN's current and the leak through the 50 ohm source
    vdd = PARAMETERS["vdd"]
    leak = vdd / (LEAK_OHM + Z0_OHM)
    ipd = vdd / (VB_TOP_OHM + VB_BOTTOM_OHM) + leak
    idd = ipd + ENABLE_SIEMENS * vdd
    say(f"  hand: vb {vb_hand():.6g} V, port current {leak * 1e6:.6g} uA, idd {idd * 1e3:.6g} mA, "
        f"ipd {ipd * 1e6:.6g} uA")
    assert values["vb_v"] == pytest.approx(vb_hand(), rel=1e-9)
    assert values["port_dc_max_ua"] == pytest.approx(leak * 1e6, rel=1e-6)
    assert values["idd_ma"] == pytest.approx(idd * 1e3, rel=1e-6)
    assert values["ipd_ua"] == pytest.approx(ipd * 1e6, rel=1e-6)


def test_sp_of_series_rlc(tmp_path):
    simulate(tmp_path, "sp", "series", **RLC)
    values, _ = measured("sp", tmp_path, command_line=True)

    omega = 2 * np.pi * FREQUENCY
    series = RLC["r_ohm"] + 1j * omega * RLC["l_h"] + 1 / (1j * omega * RLC["c_f"])
    s11, s12, s21 = leg(series, mixer_siemens() + 1 / RLC["bleed_ohm"])
    s11_db, s11_hz = worst(db(s11), np.argmax)
    s12_db, _ = worst(db(s12), np.argmax)
    s21_db, _ = worst(db(s21), np.argmin)
    say(f"  hand: Sdd11 {s11_db:.6f} dB at {s11_hz:.4g} Hz, Sdd12 {s12_db:.6f} dB, Sdd21 {s21_db:.6f} dB")
    assert values["s11_max_db"] == pytest.approx(s11_db, abs=TOLERANCE_DB)
    assert values["s11_max_hz"] == pytest.approx(s11_hz, rel=1e-9)
    assert values["s12_max_db"] == pytest.approx(s12_db, abs=TOLERANCE_DB)
    assert values["s21_min_db"] == pytest.approx(s21_db, abs=TOLERANCE_DB)
    assert values["vb_v"] == pytest.approx(vb_hand(), rel=1e-9)


def test_sp_of_through(tmp_path):
    simulate(tmp_path, "sp", "through")
    values, _ = measured("sp", tmp_path, command_line=True)

    s11, s12, s21 = leg(0, mixer_siemens())
    s11_db, s11_hz = worst(db(s11), np.argmax)
    s12_db, _ = worst(db(s12), np.argmax)
    s21_db, _ = worst(db(s21), np.argmin)
    say(f"  hand: Sdd11 {s11_db:.6f} dB at {s11_hz:.4g} Hz, Sdd12 {s12_db:.6f} dB, Sdd21 {s21_db:.6f} dB")
    assert values["s11_max_db"] == pytest.approx(s11_db, abs=TOLERANCE_DB)
    assert values["s11_max_hz"] == pytest.approx(PARAMETERS["f_high"], rel=1e-9)
    assert values["s12_max_db"] == pytest.approx(s12_db, abs=TOLERANCE_DB)
    assert values["s21_min_db"] == pytest.approx(s21_db, abs=TOLERANCE_DB)

    # Every lossless two-port has mu of exactly 1, so only the files' rounding is left
    say(f"  hand: mu 1 in both modes, off by {values['mu_dd_min'] - 1:+.3g} and {values['mu_cc_min'] - 1:+.3g}")
    assert values["mu_dd_min"] == pytest.approx(1, abs=1e-9)
    assert values["mu_cc_min"] == pytest.approx(1, abs=1e-9)


def load_hand():
    """Sdd11 and Scc11 of the loaded through, from its differential and common-mode half circuits."""
    # The differential half circuit sees half of RDIFF to ground, the common-mode one none of it
    differential = 1 / LOAD["ground_ohm"] + 2 / LOAD["diff_ohm"] + mixer_siemens()
    common = 1 / LOAD["ground_ohm"] + mixer_siemens()
    return leg(0, differential)[0], leg(0, common)[0]


def swap_rfinn_and_outp(source, target):
    """Copy an sp run folder with RFINN's and OUTP's columns exchanged in every sp file, and their files too.

    The wide files are copied as they are, because exchanged they pair each input with the output it is wired to,
    and that differential two-port is two shorts with no mu.
    """
    target.mkdir()
    for name in ["op.txt"] + [f"wide{port}.txt" for port in range(1, 5)]:
        (target / name).write_text((source / name).read_text())
    order = [0, 2, 1, 3]
    for driven in range(4):
        header, *lines = (source / f"sp{order[driven] + 1}.txt").read_text().splitlines()
        rows = [header]
        for line in lines:
            fields = line.split()
            ports = [fields[1 + 4 * port:5 + 4 * port] for port in range(4)]
            rows.append(" ".join([fields[0]] + [field for port in order for field in ports[port]]))
        (target / f"sp{driven + 1}.txt").write_text("\n".join(rows) + "\n")
    return target


def test_mixed_mode_of_known_load(tmp_path):
    simulate(tmp_path / "run", "sp", "load", **LOAD)
    values, _ = measured("sp", tmp_path / "run", command_line=True)

    sdd11, scc11 = load_hand()
    s11_db, s11_hz = worst(db(sdd11), np.argmax)
    say(f"  hand: Sdd11 {s11_db:.6f} dB at {s11_hz:.4g} Hz, Scc11 {db(scc11).max():.6f} dB")
    assert values["s11_max_db"] == pytest.approx(s11_db, abs=TOLERANCE_DB)
    assert values["s11_max_hz"] == pytest.approx(s11_hz, rel=1e-9)

    # Check every mode against its half circuit
    frequency, mixed = bench.mixed_mode(tmp_path / "run", PARAMETERS["rs_diff"])
    np.testing.assert_allclose(frequency, FREQUENCY, rtol=1e-12)
    np.testing.assert_allclose(mixed[:, 0, 0], sdd11, atol=1e-9)
    np.testing.assert_allclose(mixed[:, 2, 2], scc11, atol=1e-9)
    np.testing.assert_allclose(mixed[:, 1, 0], 1 + sdd11, atol=1e-9)
    np.testing.assert_allclose(mixed[:, 0:2, 2:4], 0, atol=1e-9)
    say(f"  Sdd11 {db(mixed[0, 0, 0]):.4f} dB and Scc11 {db(mixed[0, 2, 2]):.4f} dB at 3.1 GHz, "
        f"hand {db(sdd11[0]):.4f} and {db(scc11[0]):.4f} dB")

    # A short on the output shorts the input of a shunt across a through, so mu is 1 in both modes, loss or not
    say(f"  hand: mu 1 in both modes, off by {values['mu_dd_min'] - 1:+.3g} and {values['mu_cc_min'] - 1:+.3g}")
    assert values["mu_dd_min"] == pytest.approx(1, abs=1e-9)
    assert values["mu_cc_min"] == pytest.approx(1, abs=1e-9)

    # Exchange RFINN with OUTP in the data, whose Sdd11 must read as another figure
    # Read the mixed-mode matrix, since the exchanged Sdd12 is zero but for rounding and the measurement refuses an exact zero
    swapped = swap_rfinn_and_outp(tmp_path / "run", tmp_path / "swapped")
    _, exchanged = bench.mixed_mode(swapped, PARAMETERS["rs_diff"])
    swapped_db = float(db(exchanged[:, 0, 0]).max())
    say(f"  swapped: Sdd11 {swapped_db:.4f} dB against the hand {s11_db:.4f} dB")
    assert abs(swapped_db - s11_db) > 1


def test_ac_of_known_divider(tmp_path):
    simulate(tmp_path, "ac", "divider", **DIVIDER)
    values, _ = measured("ac", tmp_path, command_line=True)

    # Follow the one loop from the floating source through both shunts
    shunt_p = 1 / (1 / DIVIDER["shunt_p_ohm"] + mixer_siemens())
    shunt_n = 1 / (1 / DIVIDER["shunt_n_ohm"] + mixer_siemens())
    loop = 1 / (PARAMETERS["rs_diff"] + 2 * DIVIDER["series_ohm"] + shunt_p + shunt_n)
    outp, outn = loop * shunt_p, -loop * shunt_n
    gain = db((outp - outn) / 0.5)
    gain_min_db, gain_min_hz = worst(gain, np.argmin)
    imbalance = np.abs(db(outp) - db(outn))
    say(f"  hand: gain {gain_min_db:.6f} dB at {gain_min_hz:.4g} Hz to {gain.max():.6f} dB, "
        f"imbalance {imbalance.max():.6f} dB")
    assert values["gain_min_db"] == pytest.approx(gain_min_db, abs=TOLERANCE_DB)
    assert values["gain_min_hz"] == pytest.approx(gain_min_hz, rel=1e-9)
    assert values["gain_max_db"] == pytest.approx(gain.max(), abs=TOLERANCE_DB)
    assert values["imbalance_db"] == pytest.approx(imbalance.max(), abs=TOLERANCE_DB)


def pad_nf_db(temp_c):
    """NF of the pad on each side at its own temperature, from a source of rs_diff/2 at 290 K."""
    # Available gain from the Thevenin source at the pad's output
    left = Z0_OHM + PAD["series_ohm"]
    output_ohm = PAD["series_ohm"] + PAD["shunt_ohm"] * left / (PAD["shunt_ohm"] + left)
    gain = (PAD["shunt_ohm"] / (left + PAD["shunt_ohm"])) ** 2 * Z0_OHM / output_ohm
    return 10 * math.log10(1 + (temp_c + 273.15) / 290 * (1 / gain - 1))


@pytest.mark.parametrize("temp_c, expected_db", [(85, 6.7033), (-40, 5.3099)])
def test_noise_of_resistive_pad(tmp_path, temp_c, expected_db):
    simulate(tmp_path, "noise", "pad", temp_c, **PAD)
    values, _ = measured("noise", tmp_path, command_line=True)
    hand = pad_nf_db(temp_c)
    say(f"  hand: NF {hand:.4f} dB, off by {values['nf_max_db'] - hand:+.5f} dB")
    assert hand == pytest.approx(expected_db, abs=1e-4)
    assert abs(values["nf_max_db"] - hand) < NF_TOLERANCE_DB
    assert PARAMETERS["f_low"] <= values["nf_max_hz"] <= PARAMETERS["f_high"]


# Hand values of the wide sweep, each mode a two-port between its own port impedance

def series(z_ohm):
    return 1, z_ohm, 0, 1


def shunt(y_siemens):
    return 1, 0, y_siemens, 1


def chain(*stages):
    """The ABCD matrix of stages in cascade, each (A, B, C, D)."""
    a, b, c, d = 1, 0, 0, 1
    for next_a, next_b, next_c, next_d in stages:
        a, b, c, d = a * next_a + b * next_c, a * next_b + b * next_d, c * next_a + d * next_c, c * next_b + d * next_d
    return a, b, c, d


def mu_hand(abcd, z_ohm):
    """mu from the definition, of the S that an ABCD matrix gives between ports of z_ohm."""
    a, b, c, d = abcd
    total = a + b / z_ohm + c * z_ohm + d
    s11, s22 = (a + b / z_ohm - c * z_ohm - d) / total, (-a + b / z_ohm - c * z_ohm + d) / total
    s12, s21 = 2 * (a * d - b * c) / total, 2 / total
    delta = s11 * s22 - s12 * s21
    return np.broadcast_to((1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21)), WIDE.shape)


def held_mu(values, mode, hand):
    least = int(np.argmin(hand))
    say(f"  hand: mu_{mode} {hand[0]:.9g} at {WIDE[0]:.4g} Hz, least {hand[least]:.9g} at {WIDE[least]:.4g} Hz; "
        f"measured {values[f'mu_{mode}_min']:.9g} at {values[f'mu_{mode}_min_hz']:.4g} Hz")
    assert values[f"mu_{mode}_min"] == pytest.approx(hand[least], rel=MU_TOLERANCE)
    assert values[f"mu_{mode}_min_hz"] == pytest.approx(WIDE[least], rel=1e-8)


def pad_mu(scale, z_ohm, cmix_f=PARAMETERS["cmix"]):
    """mu of both pads as one mode sees them, the pads' resistors times scale and the mixer loads over it."""
    return mu_hand(chain(series(scale * PAD["series_ohm"]), shunt(1 / (scale * PAD["shunt_ohm"])),
                         series(scale * PAD["series_ohm"]), shunt(2j * np.pi * WIDE * cmix_f / scale)), z_ohm)


def test_pad_mu_arithmetic():
    say("working mu of the 6 dB pad without the mixer loads by hand")
    # Into the pad: 16.61 + 66.93 || (16.61 + 50) = 16.61 + 33.385 = 49.995 ohm, so S11 = S22 = -5.192e-5
    # Through it: 33.385 / 99.995 of the EMF at the middle, 50 / 66.61 of that out, so S21 = 2 x 0.250612 = 0.501224
    # Delta = S11^2 - S21^2 = -0.251226, |S22 - Delta S11*| = 5.192e-5 x 1.251226 = 6.496e-5
    # mu = (1 - 2.7e-9) / (0.251226 + 0.000065) = 3.97946, against 1 / |S21|^2 = 3.98049 of a matched pad
    for mode, scale, z_ohm in (("dd", 2, 2 * Z0_OHM), ("cc", 0.5, Z0_OHM / 2)):
        value = pad_mu(scale, z_ohm, cmix_f=0)[0]
        say(f"  mu_{mode} {value:.6f}")
        assert value == pytest.approx(3.97946, abs=1e-5)


def test_mu_of_resistive_pad(tmp_path):
    simulate(tmp_path, "sp", "pad", **PAD)
    values, _ = measured("sp", tmp_path, command_line=True)
    frequency, _ = bench.mixed_mode(tmp_path, PARAMETERS["rs_diff"], "wide")
    np.testing.assert_allclose(frequency, WIDE, rtol=1e-12)

    # Put both pads in series between 2 Z0 for the differential two-port, and in parallel between Z0/2 for the other
    held_mu(values, "dd", pad_mu(2, 2 * Z0_OHM))
    held_mu(values, "cc", pad_mu(0.5, Z0_OHM / 2))
    assert values["mu_dd_min"] > 1 and values["mu_cc_min"] > 1


def test_mu_of_negative_input(tmp_path):
    simulate(tmp_path, "sp", "negative", **NEGATIVE)
    values, _ = measured("sp", tmp_path, command_line=True)

    # Put the branch and half the mixer load across the differential two-port, and only the mixer loads on the other
    # At the branch's resonance near 4 GHz it is -200 ohm across 100 ohm ports, y = -0.5, so mu is near 1/3
    omega = 2 * np.pi * WIDE
    branch = NEGATIVE["negative_ohm"] + 1j * omega * NEGATIVE["l_h"] + 1 / (1j * omega * NEGATIVE["c_f"])
    held_mu(values, "dd", mu_hand(shunt(1 / branch + 1j * omega * PARAMETERS["cmix"] / 2), 2 * Z0_OHM))
    assert values["mu_dd_min"] < 1

    # Check the lossless common mode at 1 alone, since its least point is the files' rounding
    say(f"  hand: mu_cc 1, off by {values['mu_cc_min'] - 1:+.3g}")
    assert values["mu_cc_min"] == pytest.approx(1, abs=1e-9)


def test_open_block_is_refused(tmp_path):
    simulate(tmp_path, "sp", "open")
    err = refusal("sp", tmp_path, command_line=True)
    assert err.startswith(f"error: {tmp_path / 'sp1.txt'}: Sdd12 is zero at ")

    # Take mu alone, which the in-band figures come before
    with pytest.raises(InputError) as refused:
        bench.stability_figures(tmp_path, PARAMETERS["rs_diff"])
    say(f"  mu alone: {refused.value}")
    assert str(refused.value).startswith(f"{tmp_path / 'wide1.txt'}: Sdd: S matrix 0 has S12 S21 = 0 ")


# Synthesized run folders

def write_wrdata(path, header, rows):
    lines = [" ".join(f"{name:<19}" for name in header)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_op(folder, vb_ratio=1.0, currents=None):
    currents = {**{name: 0.0 for name in bench.OP_HEADER[3:]}, **(currents or {})}
    vb_ref = 0.6
    write_wrdata(folder / "op.txt", bench.OP_HEADER, [[1.0, vb_ref, vb_ref * vb_ratio] + list(currents.values())])


def write_ports(folder, prefix, single, frequency):
    """Files prefix1..4 of a single-ended S, each port driven by a unit wave.

    V = sqrt(Z0) (a + b) and I = (a - b) / sqrt(Z0) at every pin.
    """
    root = math.sqrt(Z0_OHM)
    for driven in range(4):
        incident = np.zeros(4)
        incident[driven] = 1
        reflected = single[:, :, driven]
        voltage, current = root * (incident + reflected), (incident - reflected) / root
        columns = [frequency]
        for port in range(4):
            columns += [voltage[:, port].real, voltage[:, port].imag, current[:, port].real, current[:, port].imag]
        write_wrdata(folder / f"{prefix}{driven + 1}.txt", bench.SP_HEADER, np.column_stack(columns))


def write_sp(folder, s11, s12, s21, s22=0.1, frequency=FREQUENCY):
    """sp files of two equal, uncoupled legs RFINP to OUTP and RFINN to OUTN, so each leg's S is Sdd and Scc."""
    shape = np.shape(frequency)
    single = np.zeros(shape + (4, 4), dtype=complex)
    for first, second in ((0, 2), (1, 3)):
        single[:, first, first] = np.broadcast_to(s11, shape)
        single[:, first, second] = np.broadcast_to(s12, shape)
        single[:, second, first] = np.broadcast_to(s21, shape)
        single[:, second, second] = np.broadcast_to(s22, shape)
    write_ports(folder, "sp", single, frequency)


# Waves D1, D2, C1, C2 from the waves of RFINP, RFINN, OUTP, OUTN
MODES = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)


def write_wide(folder, sdd, scc, frequency=WIDE):
    """wide files of a block whose differential and common-mode two-ports are sdd and scc, neither converting."""
    mixed = np.zeros((frequency.size, 4, 4), dtype=complex)
    mixed[:, :2, :2] = sdd
    mixed[:, 2:, 2:] = scc
    write_ports(folder, "wide", MODES.T @ mixed @ MODES, frequency)


def two_port_of_mu(mu, frequency=WIDE):
    """Two-ports of S11 0.3, S22 0 and S21 4 turning with frequency, S12 set for mu = (1 - 0.3) / |S12 S21|."""
    s21 = 4 * np.exp(-1j * frequency / 4e9)
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.3
    s[:, 1, 0] = s21
    s[:, 0, 1] = 0.7 / np.broadcast_to(mu, frequency.shape) / s21
    return s


def write_ac(folder, gain_db, imbalance_db=0.0, frequency=FREQUENCY):
    """ac.txt with a differential gain against half the EMF, outp larger than outn by the imbalance."""
    differential = 0.5 * 10 ** (np.asarray(gain_db) / 20) * np.exp(-1j * frequency / 4e9)
    ratio = 10 ** (np.asarray(imbalance_db) / 20)
    outp, outn = differential * ratio / (1 + ratio), -differential / (1 + ratio)
    write_wrdata(folder / "ac.txt", bench.AC_HEADER,
                 np.column_stack([frequency, outp.real, outp.imag, outn.real, outn.imag]))


def write_noise(folder, nf_db, frequency=FREQUENCY):
    density = (10 ** (np.asarray(nf_db) / 10) - 1) * 4 * constants.k * 290 * PARAMETERS["rs_diff"]
    write_wrdata(folder / "noise.txt", ["frequency", "inoise_spectrum"],
                 np.column_stack([frequency, np.broadcast_to(density, frequency.shape)]))


def write_supply(folder, idd_a=3e-3, ipd_a=0.5e-6):
    write_wrdata(folder / "supply.txt", bench.SUPPLY_HEADER, [[1.0, idd_a, ipd_a]])


def profile(worst_db, other_db, rising, points=FREQUENCY.size):
    """Values over the band from other_db to worst_db, the worst at the high end when rising."""
    values = np.linspace(other_db, worst_db, points)
    return values if rising else values[::-1]


def synthesized(folder, name):
    """A run folder of one bench whose figures all lie inside the limits."""
    folder.mkdir(exist_ok=True)
    write_op(folder)
    if name == "op":
        write_supply(folder)
    elif name == "sp":
        write_sp(folder, 0.2, 0.005, 4.0)
        write_wide(folder, two_port_of_mu(1.5), two_port_of_mu(2.0))
    elif name == "ac":
        write_ac(folder, 18.0)
    else:
        write_noise(folder, 3.0)
    return folder


def phase(values_db):
    return 10 ** (values_db / 20) * np.exp(1j * FREQUENCY / 1e9)


@pytest.mark.parametrize("rising", [True, False], ids=["worst_high", "worst_low"])
def test_sp_just_past_limits(tmp_path, rising):
    say(f"sp data with the worst Sdd11 -9.99 dB and Sdd12 -34.99 dB at the {'high' if rising else 'low'} end")
    sdd11, sdd12, sdd21 = profile(-9.99, -15, rising), profile(-34.99, -40, not rising), profile(9.0, 12.0, rising)
    write_sp(synthesized(tmp_path, "sp"), phase(sdd11), phase(sdd12), phase(sdd21))
    values, printed = measured("sp", tmp_path)
    assert printed["s11_max_db"] == "-9.99" and printed["s12_max_db"] == "-34.99" and printed["s21_min_db"] == "9"
    assert values["s11_max_hz"] == FREQUENCY[-1 if rising else 0]


@pytest.mark.parametrize("rising", [True, False], ids=["worst_high", "worst_low"])
def test_ac_just_past_limits(tmp_path, rising):
    say(f"ac data with the least gain 13.99 dB and most imbalance 1.5 dB at the {'high' if rising else 'low'} end")
    write_ac(synthesized(tmp_path, "op"), profile(13.99, 20, rising), profile(1.5, 0.2, not rising))
    values, printed = measured("ac", tmp_path)
    assert printed["gain_min_db"] == "13.99" and printed["gain_max_db"] == "20" and printed["imbalance_db"] == "1.5"
    assert values["gain_min_hz"] == FREQUENCY[-1 if rising else 0]


@pytest.mark.parametrize("rising", [True, False], ids=["worst_high", "worst_low"])
def test_noise_just_past_limit(tmp_path, rising):
    say(f"noise data with the greatest NF 5.01 dB at the {'high' if rising else 'low'} end")
    write_noise(synthesized(tmp_path, "op"), profile(5.01, 3, rising))
    values, printed = measured("noise", tmp_path)
    assert printed["nf_max_db"] == "5.01"
    assert values["nf_max_hz"] == FREQUENCY[-1 if rising else 0]


def test_op_just_past_limits(tmp_path):
    say("op data with idd 6.001 mA and ipd 1.001 uA")
    write_supply(synthesized(tmp_path, "op"), 6.001e-3, 1.001e-6)
    _, printed = measured("op", tmp_path)
    assert printed["idd_ma"] == "6.001" and printed["ipd_ua"] == "1.001"


def test_equal_worsts_go_to_the_lower_frequency(tmp_path):
    say("two equal worst points at 3.5 and 4.5 GHz in the sp, ac and noise data")
    values_db = np.full(FREQUENCY.size, -20.0)
    values_db[[8, 28]] = -9.5
    write_sp(synthesized(tmp_path, "sp"), phase(values_db), 0.005, 4.0)
    write_ac(tmp_path, -values_db)
    write_noise(tmp_path, values_db / 2 + 15)
    assert measured("sp", tmp_path)[0]["s11_max_hz"] == FREQUENCY[8]
    assert measured("ac", tmp_path)[0]["gain_min_hz"] == FREQUENCY[8]
    assert measured("noise", tmp_path)[0]["nf_max_hz"] == FREQUENCY[8]


# Refused inputs

def cut_short(path):
    text = path.read_text()
    path.write_text(text[:len(text) * 2 // 3 + 7])


def garble(path):
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    fields[1] = fields[1].replace("e", "x")
    path.write_text("\n".join(lines[:-1] + [" ".join(fields)]) + "\n")


FAULTS = {"missing": Path.unlink, "cut_short": cut_short, "garbled": garble}


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("name, output", [(name, output) for name, outputs in OUTPUTS.items() for output in outputs])
def test_broken_output_is_refused(tmp_path, name, output, fault):
    say(f"{name} bench with {output} {fault.replace('_', ' ')}")
    folder = synthesized(tmp_path, name)
    FAULTS[fault](folder / output)
    assert refusal(name, folder).startswith(f"error: {folder / output}: ")


@pytest.mark.parametrize("ratio, passes", [(1.0501, False), (0.9499, False), (1.0499, True), (0.9501, True)])
def test_vb_off_its_reference(tmp_path, ratio, passes):
    say(f"VB at {ratio:g} times its reference")
    folder = synthesized(tmp_path, "op")
    write_op(folder, vb_ratio=ratio)
    if passes:
        assert measured("op", folder)[0]["vb_v"] == pytest.approx(0.6 * ratio, rel=1e-9)
    else:
        err = refusal("op", folder)
        assert err.startswith(f"error: {folder / 'op.txt'}: vb of ") and "DR1" in err


@pytest.mark.parametrize("port, current_a, passes", [
    ("i_outn", 1.001e-6, False), ("i_rfinp", -1.001e-6, False), ("i_d4", 0.999e-6, True), ("i_en", -0.999e-6, True)])
def test_port_current(tmp_path, port, current_a, passes):
    say(f"{port} of {current_a * 1e6:+g} uA")
    folder = synthesized(tmp_path, "sp")
    write_op(folder, currents={port: current_a, "i_rfinn": 0.5e-6})
    if passes:
        assert measured("sp", folder)[1]["port_dc_max_ua"] == "0.999"
    else:
        err = refusal("sp", folder)
        assert err.startswith(f"error: {folder / 'op.txt'}: {port} of ") and "DR1" in err


@pytest.mark.parametrize("name, variable, text", [
    ("sp", "SIGNOFF_F_LOW", None), ("ac", "SIGNOFF_F_HIGH", "5 GHz"), ("noise", "SIGNOFF_RS_DIFF", None),
    ("sp", "SIGNOFF_RS_DIFF", "-100.0"), ("noise", "SIGNOFF_F_LOW", "nan"), ("ac", "SIGNOFF_F_HIGH", "3000000000.0"),
    ("op", "SIGNOFF_DIR", None)])
def test_bad_variable_is_refused(tmp_path, name, variable, text):
    say(f"{name} bench with {variable} {'unset' if text is None else repr(text)}")
    variables = environment(synthesized(tmp_path, name))
    if text is None:
        del variables[variable]
    else:
        variables[variable] = text
    assert refusal(name, tmp_path, variables).startswith(f"error: {variable}: ")


@pytest.mark.parametrize("name", ["sp", "ac"])
@pytest.mark.parametrize("sweep", ["late_start", "early_end", "not_rising"])
def test_sweep_off_the_band_is_refused(tmp_path, name, sweep):
    say(f"{name} data whose sweep is {sweep.replace('_', ' ')}")
    frequency = FREQUENCY.copy()
    if sweep == "late_start":
        frequency = frequency[1:]
    elif sweep == "early_end":
        frequency = frequency[:-1]
    else:
        frequency[[5, 6]] = frequency[[6, 5]]
    folder = synthesized(tmp_path, name)
    if name == "sp":
        write_sp(folder, 0.2, 0.005, 4.0, frequency=frequency)
    else:
        write_ac(folder, 18.0, frequency=frequency)
    assert refusal(name, folder).startswith(f"error: {folder / ('sp1.txt' if name == 'sp' else 'ac.txt')}: ")


def test_sp_files_of_other_sweeps_are_refused(tmp_path):
    say("sp4.txt swept over other frequencies than sp1.txt")
    folder = synthesized(tmp_path, "sp")
    other = tmp_path / "other"
    other.mkdir()
    write_sp(other, 0.2, 0.005, 4.0, frequency=FREQUENCY * (1 + 1e-6))
    (folder / "sp4.txt").write_text((other / "sp4.txt").read_text())
    assert refusal("sp", folder) == f"error: {folder / 'sp4.txt'}: holds other frequencies than sp1.txt\n"


@pytest.mark.parametrize("rising", [True, False], ids=["worst_high", "worst_low"])
@pytest.mark.parametrize("below", ["dd", "cc"])
def test_mu_just_past_limit(tmp_path, below, rising):
    above = "cc" if below == "dd" else "dd"
    say(f"wide data with the least mu_{below} 0.999 at the {'high' if rising else 'low'} end and the least "
        f"mu_{above} 1.001 at the other")
    least = {below: profile(0.999, 1.5, rising, WIDE.size), above: profile(1.001, 1.2, not rising, WIDE.size)}
    write_wide(synthesized(tmp_path, "sp"), two_port_of_mu(least["dd"]), two_port_of_mu(least["cc"]))
    values, printed = measured("sp", tmp_path)
    assert printed[f"mu_{below}_min"] == "0.999" and printed[f"mu_{above}_min"] == "1.001"
    assert values[f"mu_{below}_min_hz"] == WIDE[-1 if rising else 0]
    assert values[f"mu_{above}_min_hz"] == WIDE[0 if rising else -1]


def test_equal_least_mu_goes_to_the_lower_frequency(tmp_path):
    say("two equal least mu of 0.95, at wide points 30 and 80 in Sdd and at 35 and 85 in Scc")
    mu = np.full(WIDE.size, 1.6)
    mu[[30, 80]] = 0.95
    write_wide(synthesized(tmp_path, "sp"), two_port_of_mu(mu), two_port_of_mu(mu[::-1]))
    values, _ = measured("sp", tmp_path)
    assert values["mu_dd_min_hz"] == pytest.approx(WIDE[30], rel=1e-8)
    assert values["mu_cc_min_hz"] == pytest.approx(WIDE[35], rel=1e-8)


def moved(index, factor):
    frequency = WIDE.copy()
    frequency[index] *= factor
    return frequency


# Each sweep with the start of its refusal, or None where it is measured
SPARSE = "fewer than 50 points per decade"
WIDE_SWEEPS = {
    "late_start": (WIDE[1:], "starts at"), "early_start": (np.concatenate([[0.09e9], WIDE]), "starts at"),
    "start_just_past": (moved(0, 1 + 2e-9), "starts at"), "start_just_inside": (moved(0, 1 + 0.5e-9), None),
    "early_end": (WIDE[:-1], "ends at"), "late_end": (np.concatenate([WIDE, [21e9]]), "ends at"),
    "end_just_past": (moved(-1, 1 - 2e-9), "ends at"), "end_just_inside": (moved(-1, 1 - 0.5e-9), None),
    "one_step_fewer": (np.geomspace(stability.START_HZ, stability.STOP_HZ, WIDE_STEPS), "steps from"),
    "step_just_past": (moved(60, 1 + 2e-9), "steps from"), "step_just_inside": (moved(60, 1 + 0.5e-9), None),
    "hole": (np.delete(WIDE, 60), "steps from"),
    "not_rising": (WIDE[[*range(5), 6, 5, *range(7, WIDE.size)]], "frequency does not rise"),
    "finer": (np.geomspace(stability.START_HZ, stability.STOP_HZ, 200), None)}


@pytest.mark.parametrize("sweep", WIDE_SWEEPS)
def test_wide_sweep(tmp_path, sweep):
    frequency, problem = WIDE_SWEEPS[sweep]
    say(f"wide data whose sweep is {sweep.replace('_', ' ')}, {frequency.size} points from {frequency[0]:.10g} Hz "
        f"to {frequency[-1]:.10g} Hz")
    folder = synthesized(tmp_path, "sp")
    write_wide(folder, two_port_of_mu(1.5, frequency), two_port_of_mu(2.0, frequency), frequency)
    if problem is None:
        values, _ = measured("sp", folder)
        assert values["mu_dd_min"] == pytest.approx(1.5, rel=1e-9)
        assert values["mu_cc_min"] == pytest.approx(2.0, rel=1e-9)
    else:
        err = refusal("sp", folder)
        assert err.startswith(f"error: {folder / 'wide1.txt'}: {problem}")
        assert problem != "steps from" or err.endswith(f"{SPARSE}\n")


def test_wide_files_of_other_sweeps_are_refused(tmp_path):
    say("wide3.txt swept over other frequencies than wide1.txt")
    folder = synthesized(tmp_path, "sp")
    other = tmp_path / "other"
    other.mkdir()
    write_wide(other, two_port_of_mu(1.5), two_port_of_mu(2.0), frequency=WIDE * (1 + 1e-6))
    (folder / "wide3.txt").write_text((other / "wide3.txt").read_text())
    assert refusal("sp", folder) == f"error: {folder / 'wide3.txt'}: holds other frequencies than wide1.txt\n"


def test_refusal_from_the_command_line(tmp_path):
    say("the measurement run as sign-off runs it, on an op.txt with VB 6 % high")
    folder = synthesized(tmp_path, "ac")
    write_op(folder, vb_ratio=1.06)
    assert refusal("ac", folder, command_line=True).startswith(f"error: {folder / 'op.txt'}: vb of ")
