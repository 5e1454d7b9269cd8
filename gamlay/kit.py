"""The one process kit gamlay draws for, its layers and the design rules the drawings use."""

import os
import sys
from pathlib import Path

KIT = "ihp-sg13g2"

GRID = 0.005
DBU = 0.001

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "TRANS": (26, 0),
    "EmWind": (33, 0),
    "TEXT": (63, 0),
    "EmWiHV": (156, 0),
}

# rules from the kit's layout rules, in um
RULES = {
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c1": 0.05,
    "pSD.c1": 0.03,
}


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


_library = None


def pcell_library():
    """The kit's KLayout PCell library SG13_dev, loaded once."""
    global _library
    if _library is None:
        import klayout.db as db

        python = pdk_root() / "libs.tech" / "klayout" / "python"
        for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
            if str(folder) not in sys.path:
                sys.path.append(str(folder))
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        _library = db.Library.library_by_name("SG13_dev")
        if _library is None:
            raise KitError("the kit's PCell library SG13_dev did not load")
    return _library
