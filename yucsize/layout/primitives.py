"""Layout primitives: MOS rows, the common-centroid pair and the guard ring."""

from dataclasses import dataclass, field

import klayout.db as db

from . import LAYERS, Box, snap

# Row geometry in nm, from the bottom of the unit's Activ
STRIP = 290          # widened source and drain strip, a Via1 pad wide
UNIT_GAP = 600       # Activ to Activ between units
GATE_BAR = (160, 460)
GATE_CONT = (230, 390)
GATE_METAL = (180, 440)
GATE_BUS_START = 800
GATE_BUS_HEIGHT = 600
GATE_BUS_PITCH = 1000
SOURCE_BUS_START = 600
SOURCE_BUS_HEIGHT = 1600
SOURCE_BUS_SPACE = 400
TRACK_MARGIN = 100
TRACK_SPACE = 300
RING_WIDTH = 600
RING_CLEARANCE = 800
PSD_OVERLAP = 100

# What route_row keeps of each device's strips
DRAWN = ("contacts", "source_strip", "source_via", "drain_strip", "drain_via1", "drain_via2")


@dataclass
class Unit:
    """One PCell instance in a row, with its strips and gates in row coordinates."""

    device: str
    cell: db.Cell
    x: int
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    right: int = 0


@dataclass
class Row:
    """A routed row of MOS units, the boxes of its buses and what was drawn per device.

    drawn maps each device to its strips as drawn: probe points of the
    source and drain strips, and the boxes and cut counts of their contacts
    and vias, for the DC branch list.
    """

    units: list
    y: int
    height: int
    buses: dict = field(default_factory=dict)
    drawn: dict = field(default_factory=dict)

    @property
    def left(self):
        return min(unit.x for unit in self.units)

    @property
    def right(self):
        return max(unit.right for unit in self.units)


def centroid_pattern(units):
    """Order the units of devices A and B so that both share one centroid.

    An even count mirrors an ABBA half. An odd count cannot share a centroid
    on a uniform pitch without help, so a dummy unit takes the middle place
    and the pairs either side are chosen so that the position sums agree.
    """
    if units < 1:
        raise ValueError(f"a common-centroid pair needs at least one unit per device, not {units}")
    if units % 2 == 0:
        half = ["A" if index % 4 in (0, 3) else "B" for index in range(units)]
        return half + half[::-1]
    if units < 3:
        raise ValueError("one unit per device has no common centroid; use an even count or three or more")

    # Place the signed triple, then alternate AA and BB pairs
    order = [None] * (2 * units + 1)
    order[units] = "D"
    for distance, sign in ((1, 1), (2, 1), (3, -1)):
        order[units + sign * distance] = "A"
        order[units - sign * distance] = "B"
    for distance in range(4, units + 1):
        device = "A" if distance % 2 == 0 else "B"
        order[units - distance] = device
        order[units + distance] = device
    return order


def unit_geometry(layout, cell):
    """Source/drain strips and gate fingers of a PCell variant, left to right."""
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"])))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"])))
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox()
    strips = sorted((box.left, box.right) for box in (polygon.bbox() for polygon in metal.each_merged()))
    gates = sorted((box.left, box.right) for box in (polygon.bbox() for polygon in poly.each_merged()))
    return strips, gates, activ


def row_width(drawing, cells, order):
    widths = [unit_geometry(drawing.layout, cells[device])[2].width() for device in order]
    return sum(widths) + UNIT_GAP * (len(widths) - 1)


def place_row(drawing, cells, order, y, x=0):
    """Place units left to right in the given order of devices."""
    units = []
    for device in order:
        cell = cells[device]
        strips, gates, activ = unit_geometry(drawing.layout, cell)
        drawing.place(cell, x, y)
        units.append(Unit(device, cell, x, [(x + a, x + b) for a, b in strips], [(x + a, x + b) for a, b in gates], x + activ.right))
        x += activ.width() + UNIT_GAP
    return units


def gate_bus_box(row, index):
    bottom = row.y + row.height + GATE_BUS_START + index * GATE_BUS_PITCH
    return bottom, bottom + GATE_BUS_HEIGHT


def source_bus_box(row, index, height=SOURCE_BUS_HEIGHT):
    top = row.y - SOURCE_BUS_START - index * (height + SOURCE_BUS_SPACE)
    return top - height, top


def track_box(row, index, count):
    span = row.height - 2 * TRACK_MARGIN
    height = snap((span - (count - 1) * TRACK_SPACE) / count)
    bottom = row.y + TRACK_MARGIN + index * (height + TRACK_SPACE)
    return bottom, bottom + height


def route_row(drawing, row, gate_buses, source_buses, drain_tracks, tie_bottom=None, source_height=SOURCE_BUS_HEIGHT):
    """Wire every unit of a row to its buses.

    Each bus list holds (name, devices, slot) entries. Gate buses lie on
    Metal2 above the row, source buses on Metal2 below it, and drain tracks
    on Metal3 over the Activ, each in its slot counted from the row outward
    (tracks from the bottom, sharing the row's height). Buses of devices that
    do not overlap may share a slot. Dummy units (device D) have every strip
    and the gate tied down to tie_bottom, where the guard ring's Metal1 lies.
    """
    y, height = row.y, row.height

    # Draw the gate bars
    for unit in row.units:
        first, last = unit.gates[0], unit.gates[-1]
        left, right = (first[0] + first[1]) // 2 - 150, (last[0] + last[1]) // 2 + 150
        drawing.rect("GatPoly", left, y + height + GATE_BAR[0], right, y + height + GATE_BAR[1])
        drawing.rect("Metal1", left, y + height + GATE_METAL[0], right, y + height + GATE_METAL[1])
        for gate in unit.gates:
            centre = (gate[0] + gate[1]) // 2
            drawing.rect("Cont", centre - 80, y + height + GATE_CONT[0], centre + 80, y + height + GATE_CONT[1])

    # Tie the dummies down
    for unit in row.units:
        if unit.device != "D":
            continue
        for left, right in unit.strips:
            centre = (left + right) // 2
            drawing.rect("Metal1", centre - STRIP // 2, tie_bottom, centre + STRIP // 2, y + height + GATE_METAL[1])

    # Span each bus over its own units
    def span(devices):
        chosen = [unit for unit in row.units if unit.device in devices]
        return min(unit.x for unit in chosen), max(unit.right for unit in chosen)

    for name, devices, slot in gate_buses:
        bottom, top = gate_bus_box(row, slot)
        left, right = span(devices)
        row.buses[name] = ("Metal2", Box(left, bottom, right, top))
    for name, devices, slot in source_buses:
        bottom, top = source_bus_box(row, slot, source_height)
        left, right = span(devices)
        row.buses[name] = ("Metal2", Box(left, bottom, right, top))
    tracks = 1 + max(slot for _, _, slot in drain_tracks)
    for name, devices, slot in drain_tracks:
        bottom, top = track_box(row, slot, tracks)
        left, right = span(devices)
        row.buses[name] = ("Metal3", Box(left, bottom, right, top))

    # Wire gates, sources and drains
    for unit in row.units:
        if unit.device == "D":
            continue
        gate_name = next(name for name, devices, _ in gate_buses if unit.device in devices)
        source_name = next(name for name, devices, _ in source_buses if unit.device in devices)
        drain_name = next(name for name, devices, _ in drain_tracks if unit.device in devices)
        centre = (unit.x + unit.right) // 2
        gate_bus = row.buses[gate_name][1]
        gate_y = (gate_bus.bottom + gate_bus.top) // 2
        drawing.rect("Metal1", centre - STRIP // 2, y + height + GATE_METAL[0], centre + STRIP // 2, gate_y)
        drawing.via("Via1", centre, gate_y, 190, 190, "Metal1", "Metal2")

        source_bus = row.buses[source_name][1]
        source_y = (source_bus.bottom + source_bus.top) // 2
        track = row.buses[drain_name][1]
        drawn = row.drawn.setdefault(unit.device, {key: [] for key in DRAWN})
        for number, (left, right) in enumerate(unit.strips):
            strip_centre = (left + right) // 2
            drawn["contacts"].append((left, y, right, y + height))
            if number % 2 == 0:
                drawing.rect("Metal1", strip_centre - STRIP // 2, source_y, strip_centre + STRIP // 2, y + height)
                count = drawing.via("Via1", strip_centre, source_y, 190, 190, "Metal1", "Metal2")
                drawn["source_strip"].append((strip_centre, (source_bus.top + y) // 2))
                drawn["source_via"].append(((strip_centre - 200, source_y - 200, strip_centre + 200, source_y + 200), count))
            else:
                drawing.rect("Metal1", strip_centre - STRIP // 2, y, strip_centre + STRIP // 2, y + height)
                drawing.rect("Metal2", strip_centre - STRIP // 2, y, strip_centre + STRIP // 2, y + height)
                via1 = (strip_centre - 95, y + 50, strip_centre + 95, y + height - 50)
                via2 = (strip_centre - 95, track.bottom + 50, strip_centre + 95, track.top - 50)
                drawn["drain_strip"].append((strip_centre, y + height // 2))
                drawn["drain_via1"].append((via1, drawing.cuts("Via1", *via1)))
                drawn["drain_via2"].append((via2, drawing.cuts("Via2", *via2)))

    # Draw the bus metal
    for layer, box in row.buses.values():
        drawing.rect(layer, box.left, box.bottom, box.right, box.top)
    return row


def diffpair_cc(drawing, pair, dummy, y):
    """The input pair in common centroid, with dummies at both ends.

    pair and dummy are the record's entries. Each device is split into
    pair['units'] units of fingers/units fingers each. Returns the row and the
    placement order.
    """
    units = pair["units"]
    fingers = pair["fingers"]
    if fingers % units:
        raise ValueError(f"{fingers} fingers do not split into {units} equal units")
    if dummy["count"] % 2 or dummy["count"] < 2:
        raise ValueError(f"the dummy count {dummy['count']} must be even, one half at each end")
    unit = drawing.nmos(pair["w_um"] / units, pair["l_um"], fingers // units)
    end = drawing.nmos(dummy["w_um"], dummy["l_um"], dummy["fingers"])
    order = centroid_pattern(units)
    ends = ["E"] * (dummy["count"] // 2)
    cells = {"A": unit, "B": unit, "D": unit, "E": end}
    units_placed = place_row(drawing, cells, ends + order + ends, y)
    for placed in units_placed:
        if placed.device == "E":
            placed.device = "D"
    return Row(units_placed, y, unit_geometry(drawing.layout, unit)[2].height()), ends + order + ends


def guard_ring(drawing, outer, holes):
    """A P+ substrate tap ring: the outer box less the holes, with contacts along each side."""
    ring = db.Region(outer.db())
    for hole in holes:
        ring -= db.Region(hole.db())
    drawing.top.shapes(drawing.layer("Activ")).insert(ring)
    drawing.top.shapes(drawing.layer("Metal1")).insert(ring)
    drawing.top.shapes(drawing.layer("pSD")).insert(ring.sized(PSD_OVERLAP))

    # Fill each straight piece with contacts, clear of corners and junctions
    clear = RING_WIDTH + 200
    for piece in ring.decompose_convex():
        box = piece.bbox()
        if box.width() >= box.height():
            drawing.cuts("Cont", box.left + clear, box.bottom + 150, box.right - clear, box.top - 150)
        else:
            drawing.cuts("Cont", box.left + 150, box.bottom + clear, box.right - 150, box.top - clear)
    return ring
