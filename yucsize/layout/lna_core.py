"""lna_core layout."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import Box, Drawing, snap
from . import current as dc
from .. import record as sizing
from ..errors import InputError
from .primitives import (RING_CLEARANCE, RING_WIDTH, STRIP, Row, diffpair_cc, gate_bus_box, guard_ring, place_row,
                         route_row, row_width, source_bus_box, unit_geometry)

RISER_CLEARANCE = 800
EXIT = 2000
LEAST_BUS_UM = 1.6
LEAST_WIRE_UM = 1.0
CUT_INSET = 50
STRAP_GAP = 300


def nm(value_um):
    return snap(value_um * 1000)


def build(record):
    """Draw lna_core and return the drawing, its rows, the input pair's unit order and its DC branches."""
    devices = record["devices"]
    half_ma = sizing.highest_current(record)[1]
    drawing = Drawing("lna_core")

    # Size the DC wires for the highest current
    bus = nm(dc.width_for("Metal2", half_ma, LEAST_BUS_UM))
    riser = nm(dc.width_for("Metal3", half_ma, LEAST_WIRE_UM))
    exit_width = nm(dc.width_for("Metal3", half_ma, LEAST_WIRE_UM))

    # Draw the input pair
    pair, order = diffpair_cc(drawing, devices["M1"], devices["dummy"], 0)
    hole_bottom = source_bus_box(pair, 1, bus)[0] - RING_CLEARANCE
    route_row(drawing, pair, [("GA", "A", 0), ("GB", "B", 1)], [("SA", "A", 0), ("SB", "B", 1)],
              [("DA", "A", 0), ("DB", "B", 1)], tie_bottom=hole_bottom - RING_WIDTH // 2, source_height=bus)

    # Centre the cascode pair above it
    cascode = drawing.nmos(devices["M2"]["w_um"], devices["M2"]["l_um"], devices["M2"]["fingers"])
    middle_bottom = gate_bus_box(pair, 1)[1] + RING_CLEARANCE
    middle_top = middle_bottom + RING_WIDTH
    cascode_y = middle_top + RING_CLEARANCE - source_bus_box(Row([], 0, 0), 0, bus)[0]
    width = row_width(drawing, {"A": cascode, "B": cascode}, "AB")
    cascode_x = snap((pair.left + pair.right - width) / 2)
    units = place_row(drawing, {"A": cascode, "B": cascode}, "AB", cascode_y, cascode_x)
    upper = Row(units, cascode_y, unit_geometry(drawing.layout, cascode)[2].height())
    route_row(drawing, upper, [("VCAS", "AB", 0)], [("CP", "A", 0), ("CN", "B", 0)],
              [("OUTP", "A", 0), ("OUTN", "B", 0)], source_height=bus)

    # Outline the ring and its holes
    inner_left = min(pair.left, upper.left) - RISER_CLEARANCE - riser - RISER_CLEARANCE
    inner_right = max(pair.right, upper.right) + RISER_CLEARANCE + riser + RISER_CLEARANCE
    hole_top = gate_bus_box(upper, 0)[1] + RING_CLEARANCE
    lower_hole = Box(inner_left, hole_bottom, inner_right, middle_bottom)
    upper_hole = Box(inner_left, middle_top, inner_right, hole_top)
    outer = Box(inner_left - RING_WIDTH, hole_bottom - RING_WIDTH, inner_right + RING_WIDTH, hole_top + RING_WIDTH)

    # Raise the pair's drains to the cascode sources, strapped on Metal4
    parts = {}
    for track, source_bus, riser_left in (("DA", "CP", inner_left + RISER_CLEARANCE),
                                          ("DB", "CN", inner_right - RISER_CLEARANCE - riser)):
        drain = pair.buses[track][1]
        source = upper.buses[source_bus][1]
        riser_right = riser_left + riser
        along = Box(min(riser_left, drain.left), drain.bottom, max(riser_right, drain.right), drain.top)
        column = Box(riser_left, drain.bottom, riser_right, source.top)
        for metal in ("Metal3", "Metal4"):
            drawing.rect(metal, along.left, along.bottom, along.right, along.top)
            drawing.rect(metal, column.left, column.bottom, column.right, column.top)
        drawing.rect("Metal2", min(riser_left, source.left), source.bottom, max(riser_right, source.right), source.top)

        # Fill the strap's and the riser's Via3, apart from each other
        if riser_left < drain.left:
            strap_cuts = (riser_right + STRAP_GAP, drain.bottom + CUT_INSET, drain.right - CUT_INSET, drain.top - CUT_INSET)
        else:
            strap_cuts = (drain.left + CUT_INSET, drain.bottom + CUT_INSET, riser_left - STRAP_GAP, drain.top - CUT_INSET)
        riser_cuts = (riser_left + CUT_INSET, drain.bottom + CUT_INSET, riser_right - CUT_INSET, source.top - CUT_INSET)
        bus_cuts = (riser_left + CUT_INSET, source.bottom + CUT_INSET, riser_right - CUT_INSET, source.top - CUT_INSET)
        parts[track] = {
            "along": along, "column": column, "source": source,
            "strap_via3": (strap_cuts, drawing.cuts("Via3", *strap_cuts)),
            "riser_via3": (riser_cuts, drawing.cuts("Via3", *riser_cuts)),
            "riser_via2": (bus_cuts, drawing.cuts("Via2", *bus_cuts)),
        }

    # Run the ports out and label them
    for bus_name, port, side in (("GA", "GP", -1), ("SA", "SP", -1), ("GB", "GN", 1), ("SB", "SN", 1)):
        box = pair.buses[bus_name][1]
        end = outer.left - EXIT if side < 0 else outer.right + EXIT
        drawing.rect("Metal2", min(end, box.left), box.bottom, max(end, box.right), box.top)
        drawing.label("Metal2", port, end - side * 500, (box.bottom + box.top) // 2)
    vcas = upper.buses["VCAS"][1]
    drawing.rect("Metal2", outer.left - EXIT, vcas.bottom, vcas.right, vcas.top)
    drawing.label("Metal2", "VCAS", outer.left - EXIT + 500, (vcas.bottom + vcas.top) // 2)
    for track in ("OUTP", "OUTN"):
        box = upper.buses[track][1]
        centre = (box.left + box.right) // 2
        drawing.rect("Metal3", centre - exit_width // 2, box.bottom, centre + exit_width // 2, outer.top + EXIT)
        drawing.label("Metal3", track, centre, outer.top + EXIT - 500)
        parts[track] = {"exit": (centre, outer.top + EXIT // 2), "exit_width": exit_width}

    # Draw the guard ring
    guard_ring(drawing, outer, [lower_hole, upper_hole])
    drawing.label("Metal1", "VSS", (outer.left + outer.right) // 2, outer.bottom + RING_WIDTH // 2)

    branches = dc_branches(drawing, devices, pair, upper, parts, outer, half_ma)
    return drawing, pair, upper, order, branches


def count_in(drawing, layer, box):
    """Cuts of one layer inside a box, through the PCell instances."""
    region = db.Region(drawing.top.begin_shapes_rec(drawing.layer(layer))) & db.Region(db.Box(*box))
    return region.merged().count()


def single(arrays, name):
    """The one cut count that every strip's array of a device holds."""
    counts = {count for _, count in arrays}
    if len(counts) != 1:
        raise ValueError(f"{name}: strips hold unequal cut arrays {sorted(counts)}")
    return counts.pop()


def strip_branches(drawing, name, row, device, strip_ma):
    """The branches that every strip of one device repeats, with each strip as a place."""
    drawn = row.drawn[device]
    contacts = single([(box, count_in(drawing, "Cont", box)) for box in drawn["contacts"]], name)
    strip_um = STRIP / 1000
    return [
        dc.Branch(f"{name} strip contacts", "Cont", strip_ma, cuts=contacts, places=tuple(drawn["contacts"])),
        dc.Branch(f"{name} source strip", "Metal1", strip_ma, width_um=strip_um, axis="x", places=tuple(drawn["source_strip"])),
        dc.Branch(f"{name} source Via1", "Via1", strip_ma, cuts=single(drawn["source_via"], name),
                  places=tuple(box for box, _ in drawn["source_via"])),
        dc.Branch(f"{name} drain strip", "Metal1", strip_ma, width_um=strip_um, axis="x", places=tuple(drawn["drain_strip"])),
        dc.Branch(f"{name} drain strip", "Metal2", strip_ma, width_um=strip_um, axis="x", places=tuple(drawn["drain_strip"])),
        dc.Branch(f"{name} drain Via1", "Via1", strip_ma, cuts=single(drawn["drain_via1"], name),
                  places=tuple(box for box, _ in drawn["drain_via1"])),
        dc.Branch(f"{name} drain Via2", "Via2", strip_ma, cuts=single(drawn["drain_via2"], name),
                  places=tuple(box for box, _ in drawn["drain_via2"])),
    ]


def dc_branches(drawing, devices, pair, upper, parts, outer, half_ma):
    """Every wire and cut array of lna_core that carries DC current, at one half's highest current.

    An interior strip carries two fingers' current. The Metal4 strap and the
    Metal3 track beneath it are equal in width and sheet resistance (88 mohm
    per square for both, process specification Section 2.13), and Via3 ties
    them along the track and the riser, so each carries half of the current
    plus at most the one strip's current that lands on Metal3. Near the
    cascode source, where the strap's current returns to Metal3, the riser's
    Metal3 is drawn for the whole current.
    """
    m1_strip = 2 * half_ma / devices["M1"]["fingers"]
    m2_strip = 2 * half_ma / devices["M2"]["fingers"]
    shared = half_ma / 2 + m1_strip
    riser_y = gate_bus_box(pair, 1)[1] + RING_CLEARANCE // 2
    branches = []
    for half, device, track, output in (("P", "A", "DA", "OUTP"), ("N", "B", "DB", "OUTN")):
        part = parts[track]
        along, column, source = part["along"], part["column"], part["source"]
        drain = pair.buses[track][1]
        bus = pair.buses[f"S{device}"][1]
        output_box = upper.buses[output][1]

        # Probe in the clear gap beside the riser, and outside the ring for the port
        beside = column.right + RISER_CLEARANCE // 2 if column.left < drain.left else column.left - RISER_CLEARANCE // 2
        port_x = outer.left - EXIT // 2 if half == "P" else outer.right + EXIT // 2
        output_x = (3 * output_box.left + output_box.right) // 4

        branches += strip_branches(drawing, f"M1{half}", pair, device, m1_strip)
        branches += [
            dc.Branch(f"M1{half} source bus", "Metal2", half_ma, width_um=bus.height() / 1000, axis="y",
                      places=((port_x, (bus.bottom + bus.top) // 2),)),
            dc.Branch(f"M1{half} drain track", "Metal3", shared, width_um=drain.height() / 1000, axis="y",
                      places=((beside, (along.bottom + along.top) // 2),)),
            dc.Branch(f"M1{half} drain strap", "Metal4", shared, width_um=drain.height() / 1000, axis="y",
                      places=((beside, (along.bottom + along.top) // 2),)),
            dc.Branch(f"M1{half} strap Via3", "Via3", shared, cuts=part["strap_via3"][1], places=(part["strap_via3"][0],)),
            dc.Branch(f"M1{half} drain riser", "Metal3", half_ma, width_um=column.width() / 1000, axis="x",
                      places=(((column.left + column.right) // 2, riser_y),)),
            dc.Branch(f"M1{half} drain riser", "Metal4", shared, width_um=column.width() / 1000, axis="x",
                      places=(((column.left + column.right) // 2, riser_y),)),
            dc.Branch(f"M1{half} riser Via3", "Via3", shared, cuts=part["riser_via3"][1], places=(part["riser_via3"][0],)),
            dc.Branch(f"M1{half} riser Via2", "Via2", half_ma, cuts=part["riser_via2"][1], places=(part["riser_via2"][0],)),
            dc.Branch(f"M2{half} source bus", "Metal2", half_ma, width_um=source.height() / 1000, axis="y",
                      places=((beside, (source.bottom + source.top) // 2),)),
        ]
        branches += strip_branches(drawing, f"M2{half}", upper, device, m2_strip)
        branches += [
            dc.Branch(f"M2{half} drain track", "Metal3", half_ma, width_um=output_box.height() / 1000, axis="y",
                      places=((output_x, (output_box.bottom + output_box.top) // 2),)),
            dc.Branch(f"{output} exit", "Metal3", half_ma, width_um=parts[output]["exit_width"] / 1000, axis="x",
                      places=(parts[output]["exit"],)),
        ]
    return branches


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize.layout.lna_core", description="Draw lna_core from the sizing record.")
    parser.add_argument("--record", default=str(sizing.RECORD))
    parser.add_argument("--out", default="build/gds/lna_core.gds")
    args = parser.parse_args(argv)
    try:
        print(f"reading {args.record}", flush=True)
        record = sizing.load(args.record)
        corner, half_ma = sizing.highest_current(record, args.record)
        print(f"drawing lna_core for {half_ma:g} mA per half, the current at {corner}", flush=True)
        drawing, _, _, _, branches = build(record)

        # Hold every DC branch to the kit's limits before writing
        results = dc.check(branches)
        for line in dc.table(results):
            print(line, flush=True)
        path = drawing.write(Path(args.out))
    except (InputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}; the least margin is {results[0].branch.name}, at {results[0].use:.0%} of its limit", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
