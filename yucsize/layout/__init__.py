"""Layout generator."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import inductor, kit, mim
from ..errors import InputError

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal5": (67, 25), "TopMetal1": (126, 25),
          "TopMetal2": (134, 25)}

# Cut sizes, spacings and metal enclosures in nm
CUTS = {
    "Cont": (160, 180, 70),
    "Via1": (190, 220, 50),
    "Via2": (190, 220, 50),
    "Via3": (190, 220, 50),
    "Via4": (190, 220, 50),
    "TopVia1": (420, 420, 420),
    "TopVia2": (900, 1060, 500),
}

# Wider via spacing for arrays of more than 3 rows and more than 3 columns (V1.b1, Vn.b1)
ARRAY_SPACE = {"Via1": 290, "Via2": 290, "Via3": 290, "Via4": 290}
GRID = 5


def snap(value):
    return int(round(value / GRID)) * GRID


def micron(value_um):
    """A PCell length parameter, such as '10u'."""
    return f"{value_um:.10g}u"


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return float(value)


@dataclass
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def width(self):
        return self.right - self.left

    def height(self):
        return self.top - self.bottom

    def db(self):
        return db.Box(self.left, self.bottom, self.right, self.top)


class Drawing:
    """A layout with the kit's PCell library loaded and one top cell."""

    def __init__(self, name):
        kit.load_pcells()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, left, bottom, right, top, cell=None):
        (cell or self.top).shapes(self.layer(name)).insert(db.Box(left, bottom, right, top))

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(db.Text(text, db.Trans(x, y)))

    def cuts(self, name, left, bottom, right, top):
        """Fill a box with an array of cuts at minimum pitch, centred, and return the cut count."""
        size, space, _ = CUTS[name]
        columns = max(1, (right - left + space) // (size + space))
        rows = max(1, (top - bottom + space) // (size + space))

        # Spread a large array to its own spacing
        if columns > 3 and rows > 3 and name in ARRAY_SPACE:
            space = ARRAY_SPACE[name]
            columns = max(1, (right - left + space) // (size + space))
            rows = max(1, (top - bottom + space) // (size + space))
        pitch = size + space
        x0 = snap(left + (right - left - (columns * pitch - space)) / 2)
        y0 = snap(bottom + (top - bottom - (rows * pitch - space)) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.rect(name, x, y, x + size, y + size)
        return columns * rows

    def via(self, name, x, y, width, height, lower, upper):
        """A via array over a box centred at x, y, with both metals enclosing it."""
        _, _, enclosure = CUTS[name]
        left, bottom = snap(x - width / 2), snap(y - height / 2)
        right, top = left + snap(width), bottom + snap(height)
        self.rect(lower, left - enclosure, bottom - enclosure, right + enclosure, top + enclosure)
        self.rect(upper, left - enclosure, bottom - enclosure, right + enclosure, top + enclosure)
        return self.cuts(name, left, bottom, right, top)

    def nmos(self, w_um, l_um, fingers):
        """The kit's nmos PCell variant for a total width and finger count."""
        key = (round(w_um, 4), round(l_um, 4), fingers)
        if key not in self.pcells:
            cell = self.layout.create_cell("nmos", "SG13_dev", {"w": f"{w_um:g}u", "l": f"{l_um:g}u", "ng": str(fingers)})
            if cell is None:
                raise InputError("SG13_dev", "nmos PCell could not be made")
            self.pcells[key] = cell
        return self.pcells[key]

    def inductor2(self, w_um, s_um, d_um, turns):
        """The kit's inductor2 PCell variant, refused where the PCell would change the geometry it is given."""
        inductor.check(inductor.Geometry(w_um, s_um, d_um, turns), "inductor2")
        key = ("inductor2", round(w_um, 3), round(s_um, 3), round(d_um, 3), turns)
        if key not in self.pcells:
            # Give nr_r as a whole number, since the PCell compares it with numbers and draws nothing for '3'
            parameters = {"w": micron(w_um), "s": micron(s_um), "d": micron(d_um), "nr_r": turns}
            cell = self.layout.create_cell("inductor2", "SG13_dev", parameters)
            if cell is None or cell.bbox().empty():
                raise InputError("SG13_dev", f"inductor2 PCell drew nothing for {parameters}")
            self.pcells[key] = cell
        return self.pcells[key]

    def cmim(self, w_um, l_um):
        """The kit's cmim PCell variant, refused off the grid or outside the cmim's range."""
        bounds = mim.limits()
        for name, value in (("w", w_um), ("l", l_um)):
            number(value, f"cmim {name}")
            if not inductor.on_grid(value, GRID / 1000):
                raise ValueError(f"cmim {name} of {value} um is off the kit's {GRID} nm grid")
            if value < bounds["least_side_um"] - 1e-9:
                raise ValueError(f"cmim {name} of {value} um is under the least side of {bounds['least_side_um']} um")
        if w_um * l_um > bounds["greatest_area_um2"] + 1e-9:
            raise ValueError(f"cmim of {w_um} by {l_um} um is over the greatest area of {bounds['greatest_area_um2']} um2")
        key = ("cmim", round(w_um, 3), round(l_um, 3))
        if key not in self.pcells:
            cell = self.layout.create_cell("cmim", "SG13_dev", {"w": micron(w_um), "l": micron(l_um)})
            if cell is None or cell.bbox().empty():
                raise InputError("SG13_dev", f"cmim PCell drew nothing for {w_um} by {l_um} um")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def write(self, path):
        """Write the GDS through a temporary name, so a failure leaves no file."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.stem + ".partial.gds")
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(partial), options)
        os.replace(partial, path)
        return path
