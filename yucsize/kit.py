"""Process kit access."""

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
