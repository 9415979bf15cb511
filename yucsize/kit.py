"""Process kit access."""

import functools
import math
import os
import shutil
import sys
from pathlib import Path

from .errors import InputError

KIT = "ihp-sg13g2"


def require(kit):
    """Refuse any kit but the one on this machine that yucsize is written for."""
    if kit != KIT:
        raise InputError("kit", f"unknown kit {kit!r}; yucsize supports only {KIT}")
    root = pdk_root() / KIT
    if not root.is_dir():
        raise InputError(root, "kit folder is missing; set PDK_ROOT")
    return root


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_root():
    return pdk_root() / KIT


def spiceinit():
    return kit_root() / "libs.tech" / "ngspice" / ".spiceinit"


def prepare_run_dir(folder):
    """Make a run folder with the kit's .spiceinit beside the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit(), folder / ".spiceinit")
    return folder


def ngspice_env():
    """Environment for one ngspice run on one thread."""
    env = dict(os.environ)
    env.update(PDK_ROOT=str(pdk_root()), PDK=KIT, OMP_NUM_THREADS="1")
    return env


def load_pcells():
    """Register the kit's SG13_dev PCell library with klayout.db and return it."""
    python = kit_root() / "libs.tech" / "klayout" / "python"
    for entry in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(entry) not in sys.path:
            sys.path.append(str(entry))
    import pya  # noqa: F401
    import sg13g2_pycell_lib  # noqa: F401
    import klayout.db as db

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise InputError(python, "SG13_dev PCell library did not register")
    return library


def models_dir():
    return kit_root() / "libs.tech" / "ngspice" / "models"


@functools.cache
def section_param(library, section, name):
    """A numeric .param of one .LIB section of a kit corner library, a product of numbers at most."""
    path = models_dir() / library
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(path, f"cannot be read ({error.strerror})") from None
    inside = False
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1].lower() == section.lower():
            inside = True
        elif inside and words and words[0].lower() == ".endl":
            break
        elif inside and len(words) >= 4 and words[0].lower() == ".param" and words[1] == name and words[2] == "=":
            text = "".join(words[3:])
            try:
                value = math.prod(float(factor) for factor in text.split("*"))
            except ValueError:
                raise InputError(path, f"{section} gives {name} = {text!r}, which is not a product of numbers") from None
            if not (math.isfinite(value) and value > 0):
                raise InputError(path, f"{section} gives {name} = {text!r}, not a positive number")
            return value
    raise InputError(path, f"has no .param {name} in section {section}")


def mim_factor(cap_section):
    """The MIM capacitance of a cap corner against cap_typ."""
    return section_param("cornerCAP.lib", cap_section, "cap_carea") / section_param("cornerCAP.lib", "cap_typ", "cap_carea")


def rppd_factor(res_section):
    """The rppd sheet resistance of a res corner against res_typ."""
    return section_param("cornerRES.lib", res_section, "rsh_rppd") / section_param("cornerRES.lib", "res_typ", "rsh_rppd")


# TopMetal2 temperature coefficient, from the process specification (Section 2.13)
TOPMETAL2_TC1 = 3800e-6


def spiral_factor(topmetal_rsh_factor, temp_c):
    """A spiral's DC resistance at a corner against tt at 27 C."""
    return topmetal_rsh_factor * (1 + TOPMETAL2_TC1 * (temp_c - 27))
