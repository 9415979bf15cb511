"""lna_core layout."""

import argparse
import sys
from pathlib import Path

from . import Box, Drawing, snap
from .. import record as sizing
from ..errors import InputError
from .primitives import (RING_CLEARANCE, RING_WIDTH, Row, diffpair_cc, gate_bus_box, guard_ring, place_row,
                         route_row, row_width, source_bus_box, unit_geometry)

RISER_WIDTH = 1000
RISER_CLEARANCE = 800
EXIT = 2000


def build(record):
    """Draw lna_core and return the drawing with its rows and the input pair's unit order."""
    devices = record["devices"]
    drawing = Drawing("lna_core")

    # Draw the input pair
    pair, order = diffpair_cc(drawing, devices["M1"], devices["dummy"], 0)
    hole_bottom = source_bus_box(pair, 1)[0] - RING_CLEARANCE
    route_row(drawing, pair, [("GA", "A"), ("GB", "B")], [("SA", "A"), ("SB", "B")], [("DA", "A"), ("DB", "B")],
              tie_bottom=hole_bottom - RING_WIDTH // 2)

    # Centre the cascode pair above it
    cascode = drawing.nmos(devices["M2"]["w_um"], devices["M2"]["l_um"], devices["M2"]["fingers"])
    middle_bottom = gate_bus_box(pair, 1)[1] + RING_CLEARANCE
    middle_top = middle_bottom + RING_WIDTH
    cascode_y = middle_top + RING_CLEARANCE - source_bus_box(Row([], 0, 0), 1)[0]
    width = row_width(drawing, {"A": cascode, "B": cascode}, "AB")
    cascode_x = snap((pair.left + pair.right - width) / 2)
    units = place_row(drawing, {"A": cascode, "B": cascode}, "AB", cascode_y, cascode_x)
    upper = Row(units, cascode_y, unit_geometry(drawing.layout, cascode)[2].height())
    route_row(drawing, upper, [("VCAS", "AB")], [("CP", "A"), ("CN", "B")], [("OUTP", "A"), ("OUTN", "B")])

    # Outline the ring and its holes
    inner_left = min(pair.left, upper.left) - RISER_CLEARANCE - RISER_WIDTH - RISER_CLEARANCE
    inner_right = max(pair.right, upper.right) + RISER_CLEARANCE + RISER_WIDTH + RISER_CLEARANCE
    hole_top = gate_bus_box(upper, 0)[1] + RING_CLEARANCE
    lower_hole = Box(inner_left, hole_bottom, inner_right, middle_bottom)
    upper_hole = Box(inner_left, middle_top, inner_right, hole_top)
    outer = Box(inner_left - RING_WIDTH, hole_bottom - RING_WIDTH, inner_right + RING_WIDTH, hole_top + RING_WIDTH)

    # Raise the pair's drains to the cascode sources
    for track, bus, riser_left in (("DA", "CP", inner_left + RISER_CLEARANCE),
                                   ("DB", "CN", inner_right - RISER_CLEARANCE - RISER_WIDTH)):
        drain = pair.buses[track][1]
        source = upper.buses[bus][1]
        riser_right = riser_left + RISER_WIDTH
        drawing.rect("Metal3", riser_left, drain.bottom, riser_right, source.top)
        drawing.rect("Metal3", min(riser_left, drain.left), drain.bottom, max(riser_right, drain.right), drain.top)
        drawing.rect("Metal2", min(riser_left, source.left), source.bottom, max(riser_right, source.right), source.top)
        drawing.cuts("Via2", riser_left + 50, source.bottom + 50, riser_right - 50, source.top - 50)

    # Run the ports out and label them
    for bus, port, side in (("GA", "GP", -1), ("SA", "SP", -1), ("GB", "GN", 1), ("SB", "SN", 1)):
        box = pair.buses[bus][1]
        end = outer.left - EXIT if side < 0 else outer.right + EXIT
        drawing.rect("Metal2", min(end, box.left), box.bottom, max(end, box.right), box.top)
        drawing.label("Metal2", port, end - side * 500, (box.bottom + box.top) // 2)
    vcas = upper.buses["VCAS"][1]
    drawing.rect("Metal2", outer.left - EXIT, vcas.bottom, vcas.right, vcas.top)
    drawing.label("Metal2", "VCAS", outer.left - EXIT + 500, (vcas.bottom + vcas.top) // 2)
    for track, port in (("OUTP", "OUTP"), ("OUTN", "OUTN")):
        box = upper.buses[track][1]
        centre = (box.left + box.right) // 2
        drawing.rect("Metal3", centre - RISER_WIDTH // 2, box.bottom, centre + RISER_WIDTH // 2, outer.top + EXIT)
        drawing.label("Metal3", port, centre, outer.top + EXIT - 500)

    # Draw the guard ring
    guard_ring(drawing, outer, [lower_hole, upper_hole])
    drawing.label("Metal1", "VSS", (outer.left + outer.right) // 2, outer.bottom + RING_WIDTH // 2)
    return drawing, pair, upper, order


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize.layout.lna_core", description="Draw lna_core from the sizing record.")
    parser.add_argument("--record", default=str(sizing.RECORD))
    parser.add_argument("--out", default="build/gds/lna_core.gds")
    args = parser.parse_args(argv)
    try:
        print(f"reading {args.record}", flush=True)
        record = sizing.load(args.record)
        print("drawing lna_core", flush=True)
        drawing = build(record)[0]
        path = drawing.write(Path(args.out))
    except (InputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
