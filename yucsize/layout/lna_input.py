"""lna_input layout."""

import argparse
import dataclasses
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import GRID, Box, Drawing, snap
from .. import block, inductor, mim
from .. import record as sizing
from ..errors import InputError
from .primitives import PSD_OVERLAP

PORTS = ["RFIN", "G", "VSS"]
ELEMENT_KEYS = ("lp_h", "cp_f", "cc_f", "lg_h")

IND = (27, 0)
IND_PIN = (27, 2)
PIN_LAYERS = {(126, 2): "TopMetal1", (134, 2): "TopMetal2"}

# Band geometry in nm
CLEARANCE = 5000        # marker edge to the first bar
MIM_GAP = 4000          # bar to MIM, and MIM to MIM
BAR_GAP = 5000          # between bars and plates of other nets
PLATE_MARGIN = 1000     # a feed's or tab's inset from the plate's corner
BOTTOM_PLATE = 600      # Metal5 beyond MIM in the cmim PCell (MIM.c)
TAP_HEIGHT = 1000
TAP_INSET = 2000


@dataclass
class Spiral:
    """One placed spiral: its marker, and each lead's box and metal at the marker's edge, keyed by PCell pin."""

    name: str
    marker: Box
    leads: dict
    outer_um: float


def read_network(record, path=sizing.RECORD):
    """The input network's element values and the spirals' geometry, refused when any is missing or garbled."""
    flat = block.network(record, path)
    values = {key: flat[key] for key in ELEMENT_KEYS}
    network = record["network"]

    spirals = network.get("spirals")
    if not isinstance(spirals, dict):
        raise InputError(path, "has no network.spirals, the geometry of the spirals")
    outer = spirals.get("outer_um_max")
    if isinstance(outer, bool) or not isinstance(outer, (int, float)) or not math.isfinite(outer) or outer <= 0:
        raise InputError(path, f"network.spirals.outer_um_max must be a positive number, not {outer!r}")
    geometry = {"outer_um_max": float(outer)}
    for name in ("lp", "lg"):
        geometry[name] = dataclasses.asdict(inductor.from_record(record, name, path))
    return values, geometry


def mim_sides(values, path=sizing.RECORD):
    """The sides in um of the square cmim of Cp and Cc, which the schematic and the layout both take."""
    sides = {}
    for name, key in (("cp", "cp_f"), ("cc", "cc_f")):
        try:
            sides[name] = mim.side_um(values[key], key)
        except ValueError as error:
            raise InputError(path, f"network.elements.{key}: {error}") from None
    return sides


def nm(value_um):
    return snap(value_um * 1000)


def even(value):
    """A width that centres on the grid."""
    return value // (2 * GRID) * 2 * GRID


def region(cell, layout, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec)))


def place_spiral(drawing, name, cell, trans):
    """Place a spiral and read back its marker and leads in the top cell's coordinates."""
    drawing.top.insert(db.CellInstArray(cell.cell_index(), trans))
    layout = drawing.layout
    marker = region(cell, layout, IND).transformed(trans).bbox()
    pins = region(cell, layout, IND_PIN)
    metal = {}
    for spec, layer in PIN_LAYERS.items():
        for polygon in region(cell, layout, spec).each():
            metal[polygon.bbox().center().x] = layer
    labels = {}
    for shape in cell.shapes(layout.layer(27, 25)).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp.x
    leads = {}
    for polygon in pins.each():
        box = polygon.bbox()
        pin = next((text for text, x in labels.items() if box.left <= x <= box.right), None)
        if pin is None or box.center().x not in metal:
            raise InputError("SG13_dev", f"inductor2 PCell for {name} has a pin without its LA or LB label or metal")
        placed = box.transformed(trans)
        leads[pin] = (Box(placed.left, placed.bottom, placed.right, placed.top), metal[box.center().x])
    if set(leads) != {"LA", "LB"}:
        raise InputError("SG13_dev", f"inductor2 PCell for {name} has pins {sorted(leads)}, not LA and LB")
    outer = (region(cell, layout, (134, 0)) + region(cell, layout, (126, 0))).bbox().width() / 1000
    return Spiral(name, Box(marker.left, marker.bottom, marker.right, marker.top), leads, outer)


def column(drawing, lead, metal_edge, end):
    """Run a lead from the marker's edge to a bar, on TopMetal1, landing a TopMetal2 lead through TopVia2."""
    box, metal = lead
    bottom, top = sorted((metal_edge, end))
    drawing.rect("TopMetal1", box.left, bottom, box.right, top)
    if metal == "TopMetal2":
        land = min(box.width(), abs(end - metal_edge))
        near = (metal_edge - land, metal_edge) if end < metal_edge else (metal_edge, metal_edge + land)
        drawing.rect("TopMetal2", box.left, near[0], box.right, near[1])
        drawing.cuts("TopVia2", box.left + 500, near[0] + 500, box.right - 500, near[1] - 500)


def place_cmim(drawing, side_nm, left, top):
    """Place a square cmim by its MIM's top-left corner and return the MIM's box."""
    cell = drawing.cmim(side_nm / 1000, side_nm / 1000)
    drawing.place(cell, left, top - side_nm)
    return Box(left, top - side_nm, left + side_nm, top)


def build(record, path=sizing.RECORD):
    """Draw lna_input and return the drawing, its spirals, its capacitors' MIM boxes and its port boxes."""
    values, geometry = read_network(record, path)
    drawing = Drawing("lna_input")

    # Make the spirals
    cells = {name: drawing.inductor2(**geometry[name]) for name in ("lp", "lg")}

    # Size the capacitors
    sides = {name: nm(side) for name, side in mim_sides(values, path).items()}

    # Place Lp with its leads down, at the band's top
    lp = place_spiral(drawing, "lp", cells["lp"], db.Trans(0, 0))
    lp_w = lp.leads["LA"][0].width()
    lg_w = nm(geometry["lg"]["w_um"])
    vss_lead, rfin_lead = lp.leads["LA"], lp.leads["LB"]

    # Stack the band's levels from the top
    rfin_top = -CLEARANCE
    rfin_bottom = rfin_top - lp_w
    mim_top = rfin_bottom - MIM_GAP
    cp_plate_bottom = mim_top - sides["cp"] - BOTTOM_PLATE
    vss_top = cp_plate_bottom - BAR_GAP
    vss_bottom = vss_top - lp_w
    x_top = min(vss_bottom, mim_top - sides["cc"] - BOTTOM_PLATE) - BAR_GAP
    x_bottom = x_top - lg_w
    band_bottom = x_bottom - CLEARANCE

    # Place Lg turned over, its leads up at the band's bottom
    lg = place_spiral(drawing, "lg", cells["lg"], db.Trans(db.Trans.R180, 0, band_bottom))
    x_lead, g_lead = lg.leads["LA"], lg.leads["LB"]
    for spiral in (lp, lg):
        if spiral.outer_um > geometry["outer_um_max"] + 1e-9:
            raise InputError(path, f"network.spirals.{spiral.name} draws {spiral.outer_um:g} um across, over "
                                   f"outer_um_max of {geometry['outer_um_max']:g} um")

    # Place Cp and Cc below the RFIN bar, right of every lead
    leads_right = max(box.right for box, _ in (*lp.leads.values(), *lg.leads.values()))
    cp = place_cmim(drawing, sides["cp"], snap(leads_right + BAR_GAP), mim_top)
    cc = place_cmim(drawing, sides["cc"], cp.right + BOTTOM_PLATE + MIM_GAP + BOTTOM_PLATE + BAR_GAP, mim_top)
    left = min(lp.marker.left, lg.marker.left)
    right = max(lp.marker.right, lg.marker.right, cc.right + BOTTOM_PLATE + BAR_GAP)

    # Run the leads to their bars
    column(drawing, rfin_lead, 0, rfin_bottom)
    column(drawing, vss_lead, 0, vss_bottom)
    column(drawing, x_lead, band_bottom, x_top)
    column(drawing, g_lead, band_bottom, x_top)

    # Draw the RFIN bar out to the right edge, over Cc's tab
    drawing.rect("TopMetal1", rfin_lead[0].left, rfin_bottom, right, rfin_top)

    # Feed Cp's top plate from the RFIN bar, and tab its bottom plate down to VSS
    cp_feed = even(min(lp_w, cp.width() - 2 * PLATE_MARGIN))
    cp_centre = snap((cp.left + cp.right) / 2)
    drawing.rect("TopMetal1", cp_centre - cp_feed // 2, snap(cp.top - cp.height() / 2), cp_centre + cp_feed // 2, rfin_bottom)
    cp_tab = even(min(lp_w, cp.width()))
    drawing.rect("Metal5", cp_centre - cp_tab // 2, vss_bottom, cp_centre + cp_tab // 2, cp.bottom)

    # Tab Cc's bottom plate up to the RFIN bar through TopVia1
    cc_tab = even(min(lp_w, cc.width()))
    tab_left = cc.left - BOTTOM_PLATE
    drawing.rect("Metal5", tab_left, cc.top, tab_left + cc_tab, rfin_top)
    drawing.cuts("TopVia1", tab_left + 420, rfin_bottom + 420, tab_left + cc_tab - 420, rfin_top - 420)

    # Feed Cc's top plate down to the X bar
    cc_feed = even(min(lg_w, cc.width() - 2 * PLATE_MARGIN))
    feed_right = cc.right - PLATE_MARGIN
    drawing.rect("TopMetal1", feed_right - cc_feed, x_bottom, feed_right, snap(cc.top - cc.width() / 2))
    drawing.rect("TopMetal1", x_lead[0].left, x_bottom, feed_right, x_top)

    # Draw the G bar out to the left edge
    drawing.rect("TopMetal1", left, x_bottom, g_lead[0].right, x_top)

    # Draw the VSS bar from the left edge to Cp's tab, over the substrate tap
    vss_right = cp_centre + cp_tab // 2
    drawing.rect("TopMetal1", left, vss_bottom, vss_right, vss_top)
    tap = Box(left + TAP_INSET, snap((vss_bottom + vss_top - TAP_HEIGHT) / 2), cp_centre,
              snap((vss_bottom + vss_top + TAP_HEIGHT) / 2))
    substrate_tap(drawing, tap)

    # Label the ports on TopMetal1
    ports = {
        "RFIN": Box(right - lp_w, rfin_bottom, right, rfin_top),
        "G": Box(left, x_bottom, left + lg_w, x_top),
        "VSS": Box(left, vss_bottom, left + lp_w, vss_top),
    }
    for port, box in ports.items():
        drawing.label("TopMetal1", port, snap((box.left + box.right) / 2), snap((box.bottom + box.top) / 2))
    return drawing, {"lp": lp, "lg": lg}, {"cp": cp, "cc": cc}, ports


def substrate_tap(drawing, box):
    """A P+ tap strip, stacked through every metal to TopMetal1."""
    drawing.rect("Activ", box.left, box.bottom, box.right, box.top)
    drawing.rect("pSD", box.left - PSD_OVERLAP, box.bottom - PSD_OVERLAP, box.right + PSD_OVERLAP, box.top + PSD_OVERLAP)
    drawing.cuts("Cont", box.left + 150, box.bottom + 150, box.right - 150, box.top - 150)
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        drawing.rect(metal, box.left, box.bottom, box.right, box.top)
    for via in ("Via1", "Via2", "Via3", "Via4"):
        drawing.cuts(via, box.left + 50, box.bottom + 50, box.right - 50, box.top - 50)
    drawing.cuts("TopVia1", box.left + 420, box.bottom + 100, box.right - 420, box.top - 100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize.layout.lna_input", description="Draw lna_input from the sizing record.")
    parser.add_argument("--record", default=str(sizing.RECORD))
    parser.add_argument("--out", default="build/gds/lna_input.gds")
    args = parser.parse_args(argv)
    try:
        print(f"reading {args.record}", flush=True)
        record = sizing.load(args.record)
        drawing, spirals, capacitors, _ = build(record, args.record)
        for name, spiral in spirals.items():
            print(f"{name}: {spiral.outer_um:g} um across, marker {spiral.marker.width() / 1000:g} um", flush=True)
        for name, box in capacitors.items():
            print(f"{name}: cmim {box.width() / 1000:g} um square", flush=True)
        path = drawing.write(Path(args.out))
    except (InputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    size = drawing.top.bbox()
    print(f"wrote {path}, {size.width() / 1000:g} by {size.height() / 1000:g} um", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
