"""Guard ring test layouts."""

import random
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
PSD = (14, 0)

GATE_LENGTH = 130
STRIP = 400
WIDTH = 1000
POLY_EXTENSION = 180
CONT_SIZE = 160
CONT_PITCH = 360
METAL1_STRIP = 240
RING_WIDTH = 500
CLEARANCE = 800
PSD_ENCLOSURE = 30
GRID = 5


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def snap(value):
    return value // GRID * GRID


def layer(layout, spec):
    return layout.layer(*spec)


def contacts(box):
    """Return a row or column of contacts centred in a strip box."""
    cuts = db.Region()
    along_x = box.width() >= box.height()
    length = box.width() if along_x else box.height()
    count = max(1, (length - CONT_SIZE) // CONT_PITCH)
    start = (length - CONT_SIZE - (count - 1) * CONT_PITCH) // 2
    centre = box.center()
    for i in range(count):
        offset = start + i * CONT_PITCH
        if along_x:
            x = snap(box.left + offset)
            y = snap(centre.y - CONT_SIZE // 2)
        else:
            x = snap(centre.x - CONT_SIZE // 2)
            y = snap(box.bottom + offset)
        cuts.insert(db.Box(x, y, x + CONT_SIZE, y + CONT_SIZE))
    return cuts


def device_cell(layout, fingers):
    """Draw plain nmos fingers in one Activ strip into their own cell."""
    cell = layout.create_cell(f"nmos_{fingers}f")
    right = fingers * GATE_LENGTH + (fingers + 1) * STRIP
    cell.shapes(layer(layout, ACTIV)).insert(db.Box(0, 0, right, WIDTH))

    for i in range(fingers + 1):
        x = i * (STRIP + GATE_LENGTH)
        strip = db.Box(x, 0, x + STRIP, WIDTH)
        cell.shapes(layer(layout, CONT)).insert(contacts(strip))
        centre = x + STRIP // 2
        metal = db.Box(centre - METAL1_STRIP // 2, 0, centre + METAL1_STRIP // 2, WIDTH)
        cell.shapes(layer(layout, METAL1)).insert(metal)
        if i < fingers:
            gate = x + STRIP
            poly = db.Box(gate, -POLY_EXTENSION, gate + GATE_LENGTH, WIDTH + POLY_EXTENSION)
            cell.shapes(layer(layout, GATPOLY)).insert(poly)
    return cell


def place(top, cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x, y))))
    return cell.bbox().moved(db.Vector(x, y))


def ring_edges(inner):
    """Return the four edge boxes of a ring around an inner box."""
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def draw_ring(layout, top, edges, gap=0, label="VSS"):
    """Draw the tap stack on ring edges, cut by a gap in nm through the top edge."""
    edges = [db.Box(edge) for edge in edges]
    tap = db.Region()
    for edge in edges:
        tap.insert(edge)
    tap.merge()

    cut = db.Region()
    if gap:
        top_edge = max(edges, key=lambda edge: (edge.top, edge.width()))
        left = snap(top_edge.center().x - gap // 2)
        cut.insert(db.Box(left, top_edge.bottom - 100, left + gap, top_edge.top + 100))

    cuts = db.Region()
    for edge in edges:
        trimmed = db.Box(edge)
        if edge.width() >= edge.height():
            trimmed = db.Box(edge.left + RING_WIDTH, edge.bottom, edge.right - RING_WIDTH, edge.top)
        cuts += contacts(trimmed)
    cuts = cuts.not_interacting(cut)

    metal = tap.sized(-10)
    top.shapes(layer(layout, ACTIV)).insert(tap - cut)
    top.shapes(layer(layout, PSD)).insert(tap.sized(PSD_ENCLOSURE) - cut)
    top.shapes(layer(layout, CONT)).insert(cuts)
    top.shapes(layer(layout, METAL1)).insert(metal - cut)

    # Label the bottom edge away from the gap
    if label:
        bottom = min(edges, key=lambda edge: (edge.bottom, -edge.width()))
        spot = db.Trans(db.Vector(bottom.left + RING_WIDTH // 2, bottom.center().y))
        top.shapes(layer(layout, METAL1_LABEL)).insert(db.Text(label, spot))


def write(layout, folder, name):
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def single(folder, name, gap=0, ring=True, label="VSS", fingers=2):
    """Draw one device group, with a ring cut by a gap in nm when gap is not zero."""
    layout = new_layout()
    top = layout.create_cell("LNA_CORE")
    devices = place(top, device_cell(layout, fingers), 0, 0)
    if ring:
        inner = devices.enlarged(CLEARANCE, CLEARANCE)
        draw_ring(layout, top, ring_edges(inner), gap, label)
    return write(layout, folder, name)


def butted(folder, name):
    """Draw an unlabelled ring with the source Activ butted to it and labelled VSS."""
    layout = new_layout()
    top = layout.create_cell("LNA_CORE")
    devices = place(top, device_cell(layout, 2), 0, 0)
    inner = devices.enlarged(CLEARANCE, CLEARANCE)
    draw_ring(layout, top, ring_edges(inner), label=None)

    # Extend the left source strip out to the ring
    top.shapes(layer(layout, ACTIV)).insert(db.Box(inner.left, 0, 0, WIDTH))

    # Label the source strip VSS
    spot = db.Trans(db.Vector(STRIP // 2, WIDTH // 2))
    top.shapes(layer(layout, METAL1_LABEL)).insert(db.Text("VSS", spot))
    return write(layout, folder, name)


def side_by_side(folder, name, left_gap, right_gap, spacing=3000):
    """Draw two diff pairs in a row, each in its own ring with its own gap in nm."""
    layout = new_layout()
    top = layout.create_cell("LNA_CORE")
    cell = device_cell(layout, 2)
    left = place(top, cell, 0, 0)
    pitch = left.width() + 2 * (CLEARANCE + RING_WIDTH) + spacing
    right = place(top, cell, pitch, 0)
    for devices, gap in ((left, left_gap), (right, right_gap)):
        inner = devices.enlarged(CLEARANCE, CLEARANCE)
        draw_ring(layout, top, ring_edges(inner), gap)
    return write(layout, folder, name)


def figure_eight(folder, name, clearance=500):
    """Draw a diff pair row and a cascode row whose rings share one edge."""
    layout = new_layout()
    top = layout.create_cell("LNA_CORE")
    cell = device_cell(layout, 2)
    pair = place(top, cell, 0, 0)
    row = pair.top + 2 * clearance + RING_WIDTH - cell.bbox().bottom
    cascodes = place(top, cell, 0, row)
    lower = pair.enlarged(clearance, clearance)
    upper = cascodes.enlarged(clearance, clearance)
    edges = ring_edges(lower) + ring_edges(upper)
    draw_ring(layout, top, edges)
    return write(layout, folder, name)


def ring_only(folder, name):
    """Draw a closed ring with nothing inside it."""
    layout = new_layout()
    top = layout.create_cell("LNA_CORE")
    draw_ring(layout, top, ring_edges(db.Box(0, 0, 3000, 2000)))
    return write(layout, folder, name)


def garbled(folder, name, size=2048, seed=1):
    """Write bytes from a fixed seed, so the garbled case is the same on every run."""
    path = Path(folder) / f"{name}.gds"
    path.write_bytes(random.Random(seed).randbytes(size))
    return path
