"""Guard ring check."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .errors import InputError

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
LABEL_PURPOSE = 25

GRID_UM = 0.005
GROUP_DISTANCE_UM = 2.0
GROWTH_CAP_UM = 20.0

GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass
class Group:
    index: int
    devices: int
    bbox_um: tuple
    enclosed: bool
    gap_um: float
    nets: list
    tied: bool
    failures: list = field(default_factory=list)


@dataclass
class Result:
    path: str
    cell: str
    passed: bool
    largest_gap_um: float
    groups: list
    messages: list


class Report:
    def __init__(self, echo):
        self.echo = echo
        self.lines = []

    def __call__(self, line):
        line = f"guard ring: {line}"
        self.lines.append(line)
        if self.echo:
            print(line, flush=True)


def read_layout(path, cell):
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "GDS file not found")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != GDS_HEADER:
        raise InputError(path, "not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(path, f"unreadable GDS ({error})") from None

    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise InputError(path, f"found {len(tops)} top cells ({names}), name one with --cell")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise InputError(path, f"no cell named {cell}")
    return layout, top


def flat_layers(layout, top):
    """Flatten the cell in place and return its layer indexes by (layer, datatype)."""
    top.flatten(-1, True)
    wanted = [ACTIV, GATPOLY, CONT, PSD, NWELL, *METALS, *VIAS]
    wanted += [(layer, LABEL_PURPOSE) for layer, _ in METALS]
    return {spec: layout.layer(*spec) for spec in wanted}


def region(top, index):
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def group_gates(gates, tap, dbu):
    """Split the gates into groups of near neighbours that no tap separates."""
    reach = round(GROUP_DISTANCE_UM / 2 / dbu)

    # Subtract the tap after growing so that two rows on either side of a
    # shared ring edge stay apart even when they sit closer than the group distance.
    pieces = (gates.sized(reach) - tap).merged()
    pieces = pieces.interacting(gates)

    groups = []
    for polygon in pieces.each():
        members = gates.interacting(db.Region(polygon))
        if not members.is_empty():
            groups.append(members)
    groups.sort(key=lambda members: (members.bbox().left, members.bbox().bottom))
    return groups


def closing(tap, growth):
    # Shrink back after growing. A ring that is only grown eats into its own hole
    # and loses a group that sits close to it before a wide gap closes.
    if growth == 0:
        return tap.dup()
    return tap.sized(growth).sized(-growth)


def encloses(tap, shape, growth):
    """Tell whether the tap closed by growth holds the shape inside its holes."""
    return (shape - closing(tap, growth).hulls()).is_empty()


def smallest_closing(tap, shape, step, cap):
    """Return the smallest growth on the step grid that encloses the shape, or None."""
    if encloses(tap, shape, 0):
        return 0
    if tap.is_empty() or not encloses(tap, shape, cap * step):
        return None

    # Bisect on grid steps
    low, high = 0, cap
    while high - low > 1:
        middle = (low + high) // 2
        if encloses(tap, shape, middle * step):
            high = middle
        else:
            low = middle
    return high * step


def ring_shapes(tap, shape, growth):
    """Return the tap polygons of the innermost closed ring around the shape."""
    closed = closing(tap, growth)
    rings = []
    for polygon in closed.each():
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if (shape - hull).is_empty():
            rings.append((hull.area(), polygon))
    if not rings:
        return db.Region()
    _, innermost = min(rings, key=lambda ring: ring[0])
    return tap.interacting(db.Region(innermost))


def inner_point(polygon):
    trapezoid = polygon.decompose_trapezoids()[0]
    points = list(trapezoid.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


class Connectivity:
    """Nets of the flattened cell from tap up through Metal5, with their labels."""

    def __init__(self, layout, top, layers):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n = self.l2n

        activ = l2n.make_layer(layers[ACTIV], "activ")
        psd = l2n.make_layer(layers[PSD], "psd")
        nwell = l2n.make_layer(layers[NWELL], "nwell")
        self.tap = (activ & psd) - nwell
        l2n.register(self.tap, "tap")

        # Build the stack on the tap alone. Activ also carries the nmos source and
        # drain, and a butted tap would otherwise join the ring to the devices.
        stack = [self.tap, l2n.make_layer(layers[CONT], "cont")]
        self.labels = []
        for k, spec in enumerate(METALS):
            metal = l2n.make_layer(layers[spec], f"metal{k + 1}")
            label = l2n.make_text_layer(layers[(spec[0], LABEL_PURPOSE)], f"label{k + 1}")
            stack.append(metal)
            self.labels.append((metal, label))
            if k < len(VIAS):
                stack.append(l2n.make_layer(layers[VIAS[k]], f"via{k + 1}"))

        for shape in stack:
            l2n.connect(shape)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        for metal, label in self.labels:
            l2n.connect(metal, label)

        l2n.extract_netlist()

    def net_labels(self, polygon):
        """Return the label texts on the net of one tap polygon."""
        net = self.l2n.probe_net(self.tap, inner_point(polygon))
        if net is None:
            return set()
        texts = set()
        for _, label in self.labels:
            for text in self.l2n.shapes_of_net(net, label, True).each():
                texts.add(text.string)
        return texts


def um_box(box, dbu):
    dbox = box.to_dtype(dbu)
    return tuple(round(value, 3) for value in (dbox.left, dbox.bottom, dbox.right, dbox.top))


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def check(gds_path, cell=None, net="VSS", echo=True):
    """Check that a closed tap ring tied to the net encloses every nmos group."""
    report = Report(echo)
    report(f"file {gds_path}")
    layout, top = read_layout(gds_path, cell)
    name = top.name
    report(f"cell {name}")
    dbu = layout.dbu

    # Flatten and read the layers
    layers = flat_layers(layout, top)
    activ = region(top, layers[ACTIV])
    gatpoly = region(top, layers[GATPOLY])
    psd = region(top, layers[PSD])
    nwell = region(top, layers[NWELL])

    # Find the nmos gates and the substrate tap
    gates = ((gatpoly & activ) - nwell - psd).merged()
    nmos_activ = (activ - psd - nwell).merged()
    tap = ((activ & psd) - nwell).merged()

    if gates.is_empty():
        report("0 nmos devices")
        report("FAIL (no nmos devices found)")
        return Result(str(gds_path), name, False, math.inf, [], report.lines)

    grouped = group_gates(gates, tap, dbu)
    report(f"{plural(gates.count(), 'nmos gate finger')} in {plural(len(grouped), 'group')}")

    # The gap is twice the growth, so search the growth on half the kit grid in a
    # copy magnified by two. That keeps a drawn 5 nm gap from reading as 10 nm.
    magnify = db.ICplxTrans(2.0, 0.0, False, 0, 0)
    tap_twice = tap.transformed(magnify)
    step = max(1, round(GRID_UM / dbu))
    cap = round(2 * GROWTH_CAP_UM / dbu) // step

    connectivity = Connectivity(layout, top, layers)

    groups = []
    for index, members in enumerate(grouped, start=1):
        shape = nmos_activ.interacting(members) + members
        shape.merge()
        bbox = um_box(shape.bbox(), dbu)

        # Measure the gap of the ring around the group
        growth = smallest_closing(tap_twice, shape.transformed(magnify), step, cap)
        failures = []
        if growth is None:
            gap_um = math.inf
            ring = db.Region()
            failures.append(f"group {index} has no guard ring")
        else:
            gap_um = round(growth * dbu, 6)
            ring = ring_shapes(tap_twice, shape.transformed(magnify), growth)
            ring = ring.transformed(magnify.inverted())
            if growth > 0:
                failures.append(f"group {index} ring is open with a gap of {gap_um:.3f} um")

        # Find the nets the ring is tied to
        nets = []
        tied = not ring.is_empty()
        for polygon in ring.each():
            texts = connectivity.net_labels(polygon)
            nets.extend(sorted(texts - set(nets)))
            if net not in texts:
                tied = False
        if not ring.is_empty() and not tied:
            failures.append(f"group {index} ring is not tied to {net}")

        closed = growth == 0
        state = "closed ring" if closed else "no guard ring" if growth is None else "open ring"
        gap_text = "none found" if growth is None else f"{gap_um:.3f} um"
        net_text = ", ".join(nets) if nets else "no label"
        corners = "({:.3f}, {:.3f}) to ({:.3f}, {:.3f}) um".format(*bbox)
        report(
            f"group {index} at {corners}, {plural(members.count(), 'gate finger')}, {state}, "
            f"gap {gap_text}, net {net_text}"
        )
        groups.append(
            Group(index, members.count(), bbox, closed, gap_um, nets, tied, failures)
        )

    # Summarize
    largest = max(group.gap_um for group in groups)
    largest_text = f"over {2 * GROWTH_CAP_UM:.3f} um" if math.isinf(largest) else f"{largest:.3f} um"
    failures = [failure for group in groups for failure in group.failures]
    passed = not failures
    if passed:
        report(f"PASS ({len(groups)} groups enclosed, largest gap {largest_text})")
    else:
        report(f"FAIL ({', '.join(failures)}, largest gap {largest_text})")
    return Result(str(gds_path), name, passed, largest, groups, report.lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m yucsize.guard_ring",
        description="Check that a closed P+ tap ring tied to a net encloses each nmos group.",
    )
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", help="cell to check, by default the single top cell")
    parser.add_argument("--net", default="VSS", help="net the ring must carry as a label")
    arguments = parser.parse_args(argv)

    try:
        result = check(arguments.gds, arguments.cell, arguments.net)
    except InputError as error:
        print(f"guard ring: ERROR {error}", file=sys.stderr)
        return 2
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
