"""Sizing record."""

import argparse
import sys
from pathlib import Path

from . import block, estimates, gmid, inductor, kit, passives, replica, spec
from . import record as sizing
from .equations import startup
from .errors import InputError

DUMMY_FINGERS = 2
DUMMY_COUNT = 2
REPLICA_FINGERS = (4, 2)
Q_FREQUENCIES_HZ = (3.1e9, 4.0e9, 5.0e9)
BUILD = spec.ROOT / "build" / "size"
OUT = spec.ROOT / "build" / "views" / "sizing.yaml"
SHARES_KEPT = 8

REASONS = {
    "M1": (
        "M1's fingers (a multiple of 8, so each of the four common-centroid units has an even count with sources on "
        "both outer strips), its length and M2's are variables of the joint search, which seeks the least NF at "
        "ss_hot with S11 and gain held at every corner. Fingers of 2.5 um keep each finger's gate resistance low in "
        "the band. The current is the most that the supply target leaves: both halves and the bias allotment add "
        "to at most 5.4 mA at every corner, with 1 % kept for the replica's tracking."
    ),
    "M2": (
        "The cascode's fingers and length come from the same search. Its drain junction lies on the output and "
        "its source junction on M1's drain, where a larger cascode costs gain at the top of the band and NF."
    ),
    "dummy": (
        "One dummy of two fingers at each end of the M1 row, at the units' finger width, so that every unit "
        "of the pair sees the same poly on both sides."
    ),
    "half": (
        "The current of one half at each corner, M1's drain voltage and VB, from operating-point runs of M1 and M2 "
        "as recorded under the replica loop of bias.replica, with VCAS and the load at the corner's VDD. The layout "
        "sizes every DC wire and via array for the highest of these currents."
    ),
    "network": (
        "Ls follows from omega_T Ls = Rs at tt for each Ct. Cex, Lg, Cc, Lp, Cp, LL and RL come from a "
        "differential evolution search together with the devices, with a fixed seed and generation count, over "
        "the closed forms at tt, ss_hot and ff_cold. It holds S11 below -12.5 dB and the gain above 17.5 dB at "
        "every corner, keeps the gain within 4 dB over the band, and then seeks the least NF at ss_hot. Every "
        "spiral is its inductor2 pi model (yucsize/inductor.py) at the geometry of greatest Q for its value and at "
        "each corner, scaled from a library of solved geometries during the search and solved exactly at the end. "
        "Each device carries its junction capacitances at its own bias. The MIM capacitors are taken at Q 50 at "
        "4 GHz. The wiring estimates come from design/uwb_lna/estimates.yaml, which names the run of each figure. "
        "Rg gives each gate a 7.5 ns time constant, and Cbyp is the largest value tried whose start-up at ss_hot "
        "leaves 25 ns of the 100 ns target to the DAC gate line and the PMOS mirror. network.predicted gives the "
        "closed forms' figures and the start-up of the half as built, with the wiring estimates. "
        "network.predicted_without_estimates gives the same figures, by the same code and with the same Cbyp, for "
        "the circuit without cpad_f, cgnet_f and cout_f, which is what the schematic holds until the block is "
        "drawn. The estimates reach the start-up through the gate net's capacitance, charged through Rg, and "
        "through the tone gain against M1's gate voltage."
    ),
    "spirals": (
        "Each spiral is the inductor2 geometry of greatest Q at 4 GHz at ss_hot whose model inductance is the "
        "element's value, from the project's pi model (yucsize/inductor.py), over 1 to 8 turns, widths of 4 to "
        "30 um and spaces of 2.1, 3 and 4 um. The outer size is held to outer_um_max, 300 um, so that the eight "
        "spirals of the block fit about 1.2 mm2 with their keep-out. q gives the model's Q at 3.1, 4 and 5 GHz "
        "with one end grounded, at tt and ss_hot."
    ),
    "stand_in": (
        "Ideal current sources stand in for bias_dac5's output into y and its sink out of VB in every run of the "
        "sizing, until bias_dac5 is sized. The signed-off block holds no ideal element."
    ),
}

significant = passives.significant


def rounded(value, digits):
    """A plain float rounded to a number of decimals, which the record's YAML can hold."""
    return round(float(value), digits)


class Counter:
    """Counts the ngspice runs of the sizing."""

    def __init__(self):
        self.runs = 0

    def operating_points(self, devices, circuit, folder, ls_ohm):
        points = replica.operating_points(devices, circuit, folder, ls_ohm=ls_ohm)
        self.runs += len(points)
        return points


def device_entries(choice):
    device = {"model": gmid.DEVICE}
    finger = gmid.FINGER_W_UM
    return {
        "M1": {**device, "l_um": choice.m1_l_um, "w_um": choice.m1_fingers * finger, "fingers": choice.m1_fingers,
               "units": passives.UNITS},
        "M2": {**device, "l_um": choice.m2_l_um, "w_um": choice.m2_fingers * finger, "fingers": choice.m2_fingers},
        "dummy": {**device, "l_um": choice.m1_l_um, "w_um": DUMMY_FINGERS * finger, "fingers": DUMMY_FINGERS,
                  "count": DUMMY_COUNT},
    }


def choose_replica(sizer, devices, current_a, allotment_a):
    """The loop with the most Mb fingers whose source and the mirror branch that feeds it fit the bias allotment."""
    tables = {name: sizer.tables[name] for name in passives.CORNERS}
    for fingers in REPLICA_FINGERS:
        source_a = current_a * fingers / devices["M1"]["fingers"] + replica.SINK_A
        if 2 * source_a <= allotment_a:
            print(f"  Mb of {fingers} fingers: {2 * source_a * 1e6:.0f} uA with the mirror branch", flush=True)
            return replica.choose(tables, devices["M1"], devices["M2"], current_a, fingers)
        print(f"  Mb of {fingers} fingers draws {2 * source_a * 1e6:.0f} uA with the mirror branch, over the "
              f"{allotment_a * 1e6:.0f} uA allotment", flush=True)
    raise ValueError("no replica tried fits the bias allotment")


def scale_replica(circuit, ratio):
    """The loop with Mb's current scaled, the sink and Rlvl held."""
    current = significant(circuit.mb_current_a * ratio * 1e6, 4) * 1e-6
    return replica.Circuit(mb=circuit.mb, mbc=circuit.mbc, mbk=circuit.mbk, rlvl_ohm=circuit.rlvl_ohm,
                           source_a=current + circuit.sink_a, sink_a=circuit.sink_a)


def spiral_section(spirals, corners):
    section = {"outer_um_max": passives.SPIRAL_OUTER_MAX_UM}
    by_name = {item.name: item for item in corners}
    for name, spiral in spirals.items():
        geometry = spiral.geometry
        q = {corner: [significant(float(spiral.q(frequency, inductor.corner_factor(by_name[corner]))))
                      for frequency in Q_FREQUENCIES_HZ] for corner in ("tt", "ss_hot")}
        section[name] = {"w_um": geometry.w_um, "s_um": geometry.s_um, "d_um": geometry.d_um, "turns": geometry.turns,
                         "outer_um": significant(geometry.outer_um, 4), "l_h": significant(spiral.l_h), "q": q}
        print(f"  {name}: {spiral.l_h * 1e9:.3g} nH as w {geometry.w_um:g} s {geometry.s_um:g} d {geometry.d_um:g} um, "
              f"{geometry.turns} turns, outer {geometry.outer_um:.1f} um; Q at 4 GHz {q['tt'][1]:g} at tt and "
              f"{q['ss_hot'][1]:g} at ss_hot", flush=True)
    return section


def predictions(data, folder, values=None):
    """The record's figures at every corner from the equation core, as the half check recomputes them.

    values replaces the record's flat network mapping, as in block.half.
    """
    s11, least, greatest, nf = {}, {}, {}, {}
    for name in passives.CORNERS:
        figures, noise = block.prediction(data, name, folder=folder, values=values)
        s11[name], least[name], greatest[name] = figures.worst_s11[0], figures.least_gain[0], figures.greatest_gain[0]
        nf[name] = noise
    return s11, least, greatest, nf


def without_estimates(data):
    """The record's flat network mapping with the wiring estimates at zero."""
    return {**block.network(data), **{key: 0.0 for key in estimates.FIGURES}}


class Startup:
    """The start-up of the recorded block at each corner, VB charged through the replica loop.

    values replaces the record's flat network mapping, as in block.half.
    """

    def __init__(self, data, folder, values=None):
        self.data = data
        self.folder = folder
        self.values = values
        self.tone_hz = float(spec.load_spec()["band"]["f_tone_hz"])
        self.circuit = replica.Circuit.from_record(data)
        self.parts = {}

    def corner(self, name):
        if name not in self.parts:
            item = block.half(self.data, name, folder=self.folder, values=self.values)
            m1, m2 = self.data["devices"]["M1"], self.data["devices"]["M2"]
            _, drain = block.bias(self.data, name)
            tables = block.tables_of(m1["model"], name, str(self.folder))
            gain_at = startup.tone_gain(item.elements, tables, drain, item.corner.vdd_v - drain, m1["l_um"],
                                        m1["fingers"], self.tone_hz, m2["l_um"], m2["fingers"])
            loop, current = self.circuit.model(tables, item.corner)
            self.parts[name] = (item, loop, current, gain_at)
        return self.parts[name]

    def path(self, name, cbyp_f):
        item, _, current, _ = self.corner(name)
        return startup.StartupPath(current_a=current, cbyp_f=cbyp_f * kit.mim_factor(item.corner.cap),
                                   rg_ohm=item.elements.rg_ohm, gate_f=startup.gate_capacitance(item.elements, item.m1))

    def ready_s(self, name, cbyp_f):
        _, loop, _, gain_at = self.corner(name)
        return startup.settle(self.path(name, cbyp_f), loop, gain_at).t_ready_s

    def time_constants(self, name, cbyp_f):
        _, loop, _, _ = self.corner(name)
        return startup.time_constants(self.path(name, cbyp_f), loop)


def size(folder=BUILD, tables_folder=gmid.BUILD, estimate_path=estimates.PATH):
    """Size the devices, the replica and the network of one half together, then check them in ngspice."""
    figures_in = estimates.load(estimate_path)
    sizer = passives.Sizer(tables_folder, estimates=figures_in.values)
    specification = sizer.spec
    allotment_a = float(specification["current"]["bias_max_ma"]) * 1e-3
    counter = Counter()

    # Search devices and passives
    choice, free = sizer.search()
    corners = sizer.corners(choice)
    values = sizer.rounded(free, corners)
    devices = device_entries(choice)
    print(f"M1 {choice.m1_fingers} fingers at L {choice.m1_l_um:g} um, M2 {choice.m2_fingers} at "
          f"{choice.m2_l_um:g} um", flush=True)

    # Solve every spiral at its value
    print(f"solving the spirals' geometry within {passives.SPIRAL_OUTER_MAX_UM:g} um", flush=True)
    spirals, solved = passives.exact_spirals(values, sizer.nf_setting)

    # Choose the replica loop and run the half at every corner
    print("choosing the replica loop", flush=True)
    circuit, replica_reasons = choose_replica(sizer, devices, sizer.current_a, allotment_a)
    print("simulating one half under the replica loop at each corner", flush=True)
    ls_ohm = {item.name: spirals["ls"].r_dc_ohm * inductor.corner_factor(item) for item in sizer.corner_settings}
    points = counter.operating_points(devices, circuit, Path(folder) / "op", ls_ohm)
    highest = max(point.id_a for point in points.values())
    ceiling = (passives.SUPPLY_TARGET_MA * 1e-3 - allotment_a) / 2
    aim = ceiling * (1 - passives.CURRENT_MARGIN / 2)
    if not aim * (1 - passives.CURRENT_MARGIN / 2) <= highest <= ceiling:
        circuit = scale_replica(circuit, aim / highest)
        print(f"  the highest corner draws {highest * 1e3:.4f} mA against a ceiling of {ceiling * 1e3:.4f} mA; "
              f"scaling Mb's current to {circuit.mb_current_a * 1e6:.4g} uA", flush=True)
        points = counter.operating_points(devices, circuit, Path(folder) / "op_scaled", ls_ohm)
    replica.tracking({name: point.id_a for name, point in points.items()})
    devices.update(circuit.devices())

    # Assemble the record
    tt = points["tt"]
    tt_slice = sizer.slice("tt", choice.m1_l_um, choice.m1_fingers)
    m1_tt = tt_slice.at(tt_slice.vgs_for(tt.id_a, tt.drain_v), tt.drain_v)
    data = {
        "block": "uwb_lna",
        "kit": "ihp-sg13g2",
        "devices": devices,
        "bias": {
            "M1": {
                "corner": "tt",
                "id_ma": significant(tt.id_a * 1e3),
                "gm_id": significant(m1_tt.gm_s / m1_tt.id_a),
                "gm_ms": significant(m1_tt.gm_s * 1e3),
                "vgs_v": significant(m1_tt.vgs_v),
                "vds_v": significant(tt.drain_v),
            },
            "replica": circuit.bias(),
            "half": {
                "id_ma": {name: significant(point.id_a * 1e3) for name, point in points.items()},
                "drain_v": {name: significant(point.drain_v) for name, point in points.items()},
                "vb_v": {name: significant(point.vb_v) for name, point in points.items()},
            },
        },
        "reasons": {**REASONS, "replica": replica_reasons},
    }
    values["cbyp_f"] = passives.CBYP_VALUES_F[0]
    data["network"] = network_section(values, figures_in, spirals, sizer)
    bias_corners = []
    for name in passives.CORNERS:
        item = block.half(data, name, folder=tables_folder)
        bias_corners.append(passives.Corner(name, item.corner, item.m1, item.m2, block.bias(data, name)[1]))

    # Size Cbyp from the start-up at ss_hot
    print("sizing Cbyp from the start-up through the replica loop", flush=True)
    model = Startup(data, tables_folder)
    values["cbyp_f"] = passives.size_cbyp(model)
    data["network"]["elements"]["cbyp_f"] = values["cbyp_f"]
    ready = {name: model.ready_s(name, values["cbyp_f"]) for name in passives.CORNERS}
    for name, value in ready.items():
        print(f"  {name}: start-up {value * 1e9:.1f} ns with Cbyp {values['cbyp_f'] * 1e12:.3g} pF", flush=True)
    constants = model.time_constants("ss_hot", values["cbyp_f"])

    # Predict every figure from the record as built
    print("predicting the record's figures at every corner", flush=True)
    s11, least, greatest, noise = predictions(data, tables_folder)
    for name in passives.CORNERS:
        print(f"  {name}: worst S11 {s11[name]:.2f} dB, gain {least[name]:.2f} to {greatest[name]:.2f} dB, NF "
              f"{noise[name].nf_db:.2f} dB at {noise[name].frequency_hz / 1e9:.3g} GHz", flush=True)
    nf = noise["ss_hot"]

    # Predict the circuit without the wiring estimates
    print("predicting the same figures without the wiring estimates", flush=True)
    bare = without_estimates(data)
    bare_model = Startup(data, tables_folder, bare)
    bare_ready = {name: bare_model.ready_s(name, values["cbyp_f"]) for name in passives.CORNERS}
    bare_s11, bare_least, _, bare_noise = predictions(data, tables_folder, bare)
    for name in passives.CORNERS:
        print(f"  {name}: worst S11 {bare_s11[name]:.2f} dB, least gain {bare_least[name]:.2f} dB, NF "
              f"{bare_noise[name].nf_db:.2f} dB, start-up {bare_ready[name] * 1e9:.1f} ns", flush=True)

    # Bands from the sensitivities at the recorded bias
    print("setting each element's band", flush=True)
    exact = {name: spirals[name] for name in passives.SPIRAL_KEYS}
    bands = sizer.bands(values, bias_corners, exact)
    bands["cbyp_f"] = passives.cbyp_band(model, "ss_hot", values["cbyp_f"])
    network = data["network"]
    network["bands"] = bands
    shares = sorted(nf.shares.items(), key=lambda item: -abs(item[1]))
    network["predicted"] = {
        "s11_worst_db": {name: rounded(value, 2) for name, value in s11.items()},
        "gain_least_db": {name: rounded(value, 2) for name, value in least.items()},
        "gain_greatest_db": {name: rounded(value, 2) for name, value in greatest.items()},
        "nf_worst_db": {name: rounded(value.nf_db, 2) for name, value in noise.items()},
        "nf_ss_hot_db": rounded(nf.nf_db, 2),
        "nf_ss_hot_hz": significant(nf.frequency_hz),
        "nf_shares_ss_hot": {name: rounded(value, 3) for name, value in shares[:SHARES_KEPT]},
        "nf_shares_rest_ss_hot": rounded(sum(value for _, value in shares[SHARES_KEPT:]), 3),
        "startup_ns": {name: rounded(value * 1e9, 1) for name, value in ready.items()},
        "time_constants_ss_hot_ns": {name: rounded(value * 1e9, 2) for name, value in constants.items()},
    }
    network["predicted_without_estimates"] = {
        "s11_worst_db": {name: rounded(value, 2) for name, value in bare_s11.items()},
        "gain_least_db": {name: rounded(value, 2) for name, value in bare_least.items()},
        "nf_worst_db": {name: rounded(value.nf_db, 2) for name, value in bare_noise.items()},
        "startup_ns": {name: rounded(value * 1e9, 1) for name, value in bare_ready.items()},
    }

    # Check the supply budget at every corner
    totals, past = passives.budget(data["bias"]["half"]["id_ma"], allotment_a * 1e3)
    if past:
        raise ValueError(f"the block draws {max(totals.values()):.4g} mA, past {passives.SUPPLY_TARGET_MA:g} mA")
    print(f"used {sizer.evaluations} closed-form evaluations, {solved + sizer.library.evaluated} spiral geometries "
          f"and {counter.runs} ngspice runs", flush=True)
    return data


def network_section(values, figures_in, spirals, sizer):
    """The record's network section: elements, estimates with their runs, the MIM loss and the spirals."""
    return {
        "elements": {key: values[key] for key in block.NETWORK["elements"]},
        "estimates": {key: values[key] for key in estimates.FIGURES},
        "losses": {key: values[key] for key in ("mim_q", "q_frequency_hz")},
        "estimate_runs": dict(figures_in.runs),
        "spirals": spiral_section(spirals, sizer.corner_settings),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize.size", description="Write the sizing record.")
    parser.add_argument("--tables", default=str(gmid.BUILD), help="folder of the device tables")
    parser.add_argument("--estimates", default=str(estimates.PATH), help="the committed wiring estimates")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--runs", default=str(BUILD), help="folder for the whole-device run folders")
    args = parser.parse_args(argv)
    try:
        gmid.load(gmid.DEVICE, "tt", args.tables)
        data = size(args.runs, args.tables, args.estimates)
        header = [
            "uwb_lna sizing record, generated by python -m yucsize.size (yucsize/size.py) from the gm/ID tables,",
            "the committed wiring estimates, the equation core at tt, ss_hot and ff_cold and operating-point runs of",
            "one half under its replica loop. make size writes it to build/views/, and make commit-views copies it",
            "to design/uwb_lna/. Edit the generator, not this file.",
        ]
        path = sizing.write(Path(args.out), data, header)
        sizing.load(path)
    except (InputError, ValueError, ArithmeticError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    m1 = data["devices"]["M1"]
    print(f"M1: W {m1['w_um']:g} um, {m1['fingers']} fingers, gm/ID {data['bias']['M1']['gm_id']:g} S/A", flush=True)
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
