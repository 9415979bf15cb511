"""First sizing record."""

import argparse
import sys
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from . import gmid, inductor, ngspice, passives, spec
from . import record as sizing
from .errors import InputError

GM_ID = 12.0
UNITS = 4
DUMMY_FINGERS = 2
DUMMY_COUNT = 2
SPIRAL_OUTER_MAX_UM = 300.0
Q_FREQUENCIES_HZ = (3.1e9, 4.0e9, 5.0e9)
REPLICA_FINGERS = 4
BUILD = spec.ROOT / "build" / "size"
OUT = spec.ROOT / "build" / "views" / "sizing.yaml"
HALF_OUTPUT = "half.txt"
HALF_HEADER = ["vdd", "id", "vb", "vcas"]

REASONS = {
    "M1": (
        "Moderate inversion at a gm/ID of 12 S/A gives about 31 mS from the core current. At 15 S/A the sweep "
        "asks for twice the width (about 440 um), whose gate capacitance would take up most of the Ct that the "
        "band match needs and leave Cex little to tune. At 10 S/A gm falls by a sixth. Fingers of 2.5 um keep "
        "each finger's gate resistance low in the band, and the finger count is a multiple of 8, so each of the "
        "four common-centroid units has an even finger count with sources on both outer strips."
    ),
    "M2": (
        "The cascode matches M1, so its gate-source voltage stays close to M1's and M1 keeps its drain "
        "headroom at ss_hot and 1.08 V. Its drain capacitance lies on the output and is tuned out by the load."
    ),
    "dummy": (
        "One dummy of two fingers at each end of the M1 row, at the units' finger width, so that every unit "
        "of the pair sees the same poly on both sides."
    ),
    "half": (
        "The current of one half at each corner, from an operating-point run of M1 and M2 as recorded. M1's "
        "gate is fed by a diode-connected slice of M1 (replica_fingers of its fingers) carrying the core current "
        "divided by ratio, with VCAS and the drain at the corner's VDD. The layout sizes every DC wire and via "
        "array for the highest of these currents."
    ),
    "network": (
        "Ls follows from omega_T Ls = Rs at tt for each Ct. Cex, Lg, Cc, Lp, Cp, LL and RL come from a "
        "differential evolution search, with a fixed seed and generation count, over the closed forms at tt, "
        "ss_hot and ff_cold. It holds S11 below -12.5 dB and the gain above 17.5 dB at every corner, keeps the "
        "gain within 4 dB over the band, and then seeks the least NF at ss_hot. The spirals are taken at Q 15 and "
        "the MIM capacitors at Q 50 at 4 GHz, with 60 fF of pad on RFIN and 40 fF on the gate net. Rg gives each "
        "gate a 7.5 ns time constant, and Cbyp is the largest value tried whose start-up at ss_hot leaves 25 ns "
        "of the 100 ns target to the DAC gate line and the PMOS mirror."
    ),
    "spirals": (
        "Each spiral is the inductor2 geometry of greatest Q at 4 GHz at ss_hot whose model inductance is the "
        "element's value, from the project's pi model (yucsize/inductor.py), over 1 to 8 turns, widths of 4 to "
        "30 um and spaces of 2.1, 3 and 4 um. The outer size is held to outer_um_max, 300 um, so that the eight "
        "spirals of the block fit about 1.2 mm2 with their keep-out. q gives the model's Q at 3.1, 4 and 5 GHz "
        "with one end grounded, at tt and ss_hot."
    ),
}


def significant(value, digits=3):
    """Round to a number of significant figures, so a rebuild elsewhere writes the same text."""
    return float(f"{value:.{digits}g}")


def render_half(corner, devices, current_a):
    """The operating-point deck of one half under replica bias at one corner."""
    m1, m2 = devices["M1"], devices["M2"]
    finger_w_um = m1["w_um"] / m1["fingers"]
    environment = Environment(loader=FileSystemLoader(gmid.TEMPLATES), undefined=StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("half_op.sp.j2").render(
        corner=corner.name, mos=corner.mos, temp_c=f"{corner.temp_c:g}", vdd_v=f"{corner.vdd_v:g}",
        model=m1["model"], l_um=f"{m1['l_um']:g}",
        iref_a=f"{current_a * REPLICA_FINGERS / m1['fingers']:.6g}",
        replica_w_um=f"{finger_w_um * REPLICA_FINGERS:g}", replica_fingers=REPLICA_FINGERS,
        m1_w_um=f"{m1['w_um']:g}", m1_fingers=m1["fingers"], m2_w_um=f"{m2['w_um']:g}", m2_fingers=m2["fingers"],
        output=HALF_OUTPUT)


def half_currents(devices, current_a, folder=BUILD):
    """Simulate one half at every corner and return its current in mA and M1's drain voltage by corner."""
    currents, drains = {}, {}
    for corner in spec.load_corners().values():
        run = Path(folder) / f"half_{corner.name}"
        data, _ = ngspice.run(run, f"half_{corner.name}.sp", render_half(corner, devices, current_a), HALF_OUTPUT,
                              HALF_HEADER, rows=1)
        supply, drain_a, vb, vcas = data[0]
        if not drain_a > 0:
            raise InputError(run / HALF_OUTPUT, f"the half draws {drain_a!r} A, not a positive current")
        print(f"  {corner.name}: {drain_a * 1e3:.4f} mA at VDD {supply:g} V, VB {vb:.4f} V, M1 drain {vcas:.4f} V", flush=True)
        currents[corner.name] = significant(drain_a * 1e3)
        drains[corner.name] = significant(vcas)
    return currents, drains


def size(table, current_a, folder=BUILD, tables_folder=gmid.BUILD):
    """Size M1, M2 and the dummies from the tt table, then simulate one half at every corner."""
    first = gmid.pick(table, current_a, GM_ID, gmid.FINGER_W_UM, 2 * UNITS)

    # Re-read the bias at the rounded width
    bias = gmid.pick(table, current_a, finger_w_um=gmid.FINGER_W_UM, units=2 * UNITS,
                     id_per_um=current_a / first.w_um)
    device = {"model": gmid.DEVICE, "l_um": gmid.LENGTH_UM}
    devices = {
        "M1": {**device, "w_um": first.w_um, "fingers": first.fingers, "units": UNITS},
        "M2": {**device, "w_um": first.w_um, "fingers": first.fingers},
        "dummy": {**device, "w_um": DUMMY_FINGERS * gmid.FINGER_W_UM, "fingers": DUMMY_FINGERS, "count": DUMMY_COUNT},
    }
    print("simulating one half under replica bias at each corner", flush=True)
    currents, drains = half_currents(devices, current_a, folder)
    data = {
        "block": "uwb_lna",
        "kit": "ihp-sg13g2",
        "devices": devices,
        "bias": {
            "M1": {
                "corner": table.corner,
                "id_ma": significant(current_a * 1e3),
                "target_gm_id": GM_ID,
                "gm_id": significant(bias.gm_id),
                "gm_ms": significant(bias.gm_id * current_a * 1e3),
                "vgs_v": significant(bias.vgs_v),
                "vds_v": table.vds_v,
            },
            "half": {
                "replica_fingers": REPLICA_FINGERS,
                "ratio": significant(first.fingers / REPLICA_FINGERS),
                "id_ma": currents,
                "drain_v": drains,
            },
        },
        "reasons": REASONS,
    }
    data["network"] = size_network(data, tables_folder)
    return data


def size_network(data, folder):
    """Size the passives of one half from the equation core at every corner, with their bands."""
    print("sizing the input match and the load from the closed forms at every corner", flush=True)
    sizer = passives.Sizer(data, folder)
    values = sizer.size()
    figures = sizer.figures(values, nf_points=sizer.band_grid)
    for corner in sizer.corners:
        name = corner.name
        print(f"  {name}: worst S11 {figures['s11'][name]:.2f} dB, gain {figures['least_gain'][name]:.2f} to "
              f"{figures['greatest_gain'][name]:.2f} dB", flush=True)
    print(f"  ss_hot: predicted NF {figures['nf_ss_hot']:.2f} dB", flush=True)

    # Size Cbyp from the start-up at ss_hot, then predict the start-up at every corner
    print(f"sizing Cbyp, with Rg {values['rg_ohm']:g} ohm from the gate's time constant", flush=True)
    values["cbyp_f"], model = passives.size_cbyp(sizer, values)
    ready = {}
    for corner in sizer.corners:
        ready[corner.name] = model.ready_s(corner, values["cbyp_f"])
        print(f"  {corner.name}: start-up {ready[corner.name] * 1e9:.1f} ns with Cbyp {values['cbyp_f'] * 1e12:.3g} pF",
              flush=True)
    constants = model.time_constants(sizer.nf_corner, values["cbyp_f"])
    bands = sizer.bands(values)
    bands["cbyp_f"] = passives.cbyp_band(model, sizer.nf_corner, values["cbyp_f"])
    network = passives.section(values, bands, figures, ready, constants)
    network["spirals"] = size_spirals(values, sizer.corners)
    return network


def size_spirals(values, corners):
    """Solve each spiral's inductor2 geometry for its element value, and record its Q at tt and ss_hot."""
    spirals = {"outer_um_max": SPIRAL_OUTER_MAX_UM}
    by_name = {item.name: item.corner for item in corners}
    print(f"solving the spirals' geometry within {SPIRAL_OUTER_MAX_UM:g} um", flush=True)
    for name, key in inductor.SPIRALS.items():
        best, evaluated = inductor.solve(values[key], SPIRAL_OUTER_MAX_UM, by_name["ss_hot"])
        spiral = inductor.model(best.geometry)
        geometry = best.geometry
        q = {corner: [significant(float(spiral.q(frequency, inductor.corner_factor(by_name[corner]))))
                      for frequency in Q_FREQUENCIES_HZ] for corner in ("tt", "ss_hot")}
        spirals[name] = {"w_um": geometry.w_um, "s_um": geometry.s_um, "d_um": geometry.d_um, "turns": geometry.turns,
                         "outer_um": significant(geometry.outer_um, 4), "l_h": significant(spiral.l_h), "q": q}
        print(f"  {name}: {values[key] * 1e9:.3g} nH as w {geometry.w_um:g} s {geometry.s_um:g} d {geometry.d_um:g} um, "
              f"{geometry.turns} turns, outer {geometry.outer_um:.1f} um; Q at 4 GHz {q['tt'][1]:g} at tt and "
              f"{q['ss_hot'][1]:g} at ss_hot; {evaluated} geometries evaluated", flush=True)
    return spirals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize.size", description="Write the sizing record from the gm/ID table.")
    parser.add_argument("--tables", default=str(gmid.BUILD), help="folder of the device tables")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--runs", default=str(BUILD), help="folder for the whole-device run folders")
    args = parser.parse_args(argv)
    try:
        tables = gmid.load(gmid.DEVICE, "tt", args.tables)
        print(f"reading {tables.path}", flush=True)
        table = tables.curve(gmid.VDS_V, gmid.LENGTH_UM, gmid.FINGERS)
        current = gmid.core_current_a()
        print(f"sizing M1 for {current * 1e3:g} mA at gm/ID {GM_ID:g} S/A", flush=True)
        data = size(table, current, args.runs, args.tables)
        header = [
            "uwb_lna sizing record, generated by python -m yucsize.size (yucsize/size.py) from the gm/ID tables,",
            "a whole-device run of one half at each corner and the equation core's match, gain, noise and",
            "start-up at every corner. make size writes it to build/views/, and make commit-views copies it to",
            "design/uwb_lna/. Edit the generator, not this file. M1 is still the first pick from the tt table.",
        ]
        path = sizing.write(Path(args.out), data, header)
        sizing.load(path)
    except (InputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    m1 = data["devices"]["M1"]
    print(f"M1: W {m1['w_um']:g} um, {m1['fingers']} fingers, gm/ID {data['bias']['M1']['gm_id']:g} S/A", flush=True)
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
