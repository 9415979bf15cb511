"""Specification and corner list."""

from dataclasses import dataclass
from pathlib import Path

import yaml

from . import kit
from .errors import InputError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "uwb_lna.yaml"
CORNERS = ROOT / "specs" / "corners.yaml"

MOS_SECTIONS = {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"}
RES_SECTIONS = {"res_typ", "res_wcs", "res_bcs"}
CAP_SECTIONS = {"cap_typ", "cap_wcs", "cap_bcs"}


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    temp_c: float
    vdd_v: float
    topmetal_rsh_factor: float

    def lib_lines(self):
        """The .lib lines that load this corner's models."""
        return [
            f".lib cornerMOSlv.lib {self.mos}",
            f".lib cornerRES.lib {self.res}",
            f".lib cornerCAP.lib {self.cap}",
        ]


def read_yaml(path):
    """Read one YAML mapping, naming the file on any fault."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, f"cannot be read ({error.strerror})") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise InputError(path, f"is not valid YAML ({str(error).splitlines()[0]})") from None
    if not isinstance(data, dict):
        raise InputError(path, "must hold a mapping at its top level")
    return data


def load_spec(path=SPEC):
    data = read_yaml(path)
    if "kit" not in data:
        raise InputError(path, "names no kit")
    try:
        kit.require(data["kit"])
    except InputError as error:
        raise InputError(path, error.problem) from None
    return data


def load_corners(path=CORNERS):
    data = read_yaml(path)
    corners = {}
    for name, entry in data.items():
        if not isinstance(entry, dict):
            raise InputError(path, f"corner {name} must be a mapping")
        try:
            corner = Corner(name=str(name), **entry)
        except TypeError as error:
            raise InputError(path, f"corner {name}: {error}") from None
        for value, known, what in ((corner.mos, MOS_SECTIONS, "mos"), (corner.res, RES_SECTIONS, "res"), (corner.cap, CAP_SECTIONS, "cap")):
            if value not in known:
                raise InputError(path, f"corner {name}: {what} section {value!r} is not in the kit's corner libraries")
        corners[corner.name] = corner
    return corners


def corner(name, path=CORNERS):
    """One corner by name; an unknown name is refused."""
    corners = load_corners(path)
    if name not in corners:
        raise InputError(path, f"unknown corner {name!r}; known are {', '.join(corners)}")
    return corners[name]
