"""The one process kit gamlay draws for, and the layers and design rules of its own technology files.

Layer numbers come from the kit's KLayout layer table, rule values from the rule file that the kit's
DRC deck reads, and device figures (sheet resistances, MIM capacitance) from its PCell library's techParams
table, each loaded once on first use. A name that a file lacks stops the drawing, so a kit
update can't leave a stale number here.
"""

import json
import math
import os
import re
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from functools import cache
from pathlib import Path

KIT = "ihp-sg13g2"

GRID = 0.005
DBU = 0.001

LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
TECH_FILE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

# our layer names, where a bare name is the kit's drawing purpose
LAYER_NAMES = (
    "Activ", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "Metal2", "Metal2.pin", "Metal2.text",
    "pSD", "Via1", "TRANS", "EmWind", "TEXT", "EmWiHV", "prBoundary", "GatPoly", "PolyRes", "RES",
    "SalBlock", "EXTBlock", "MIM", "Vmim", "Metal5", "Metal5.pin", "Metal5.text", "TopMetal1",
    "TopMetal1.pin", "TopMetal1.text", "TopVia1", "TopVia2", "TopMetal2", "TopMetal2.pin", "TopMetal2.text",
    "Metal3", "Metal4", "Via2", "Via3", "Via4", "IND", "IND.pin", "IND.text", "NoRCX", "PWell.block",
    "Activ.nofill", "GatPoly.nofill", "Metal1.nofill", "Metal2.nofill", "Metal3.nofill", "Metal4.nofill",
    "Metal5.nofill", "TopMetal1.nofill", "TopMetal2.nofill",
)

RULE_NAMES = (
    "Cnt.a", "Cnt.b", "Cnt.b1", "Cnt.c", "V1.a", "V1.b", "V1.c", "V1.c1", "pSD.c1", "EXTB.c", "Mim.a",
    "Mim.b", "Mim.f", "TM1.a", "TM2.a", "TM2.b", "TV1.a", "TV1.b", "TV1.c", "TV1.d", "TV2.a", "TV2.b", "TV2.c",
    "TV2.d", "Vn.a", "Vn.b1", "Vn.c1",
)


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


def read_layer_table(path):
    """Every layer of a KLayout layer table, as {'Activ.drawing': (1, 0), ...}."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"{path}: {error}") from None
    table = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        number, _, datatype = source.partition("/")
        try:
            table[name] = (int(number), int(datatype.split("@")[0]))
        except ValueError:
            raise KitError(f"{path}: layer {name} has the source {source!r}") from None
    return table


def read_rules(path):
    """The kit's rule values as {'Cnt.a': 0.16, ...}, from the DRC deck's rule file."""
    try:
        values = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"{path}: no drc_rules table ({error})") from None
    return {key.replace("_", ".", 1): value for key, value in values.items()}


def drawing(name):
    return name if "." in name else name + ".drawing"


@cache
def layers():
    path = pdk_root() / LAYER_TABLE
    table = read_layer_table(path)
    missing = [drawing(name) for name in LAYER_NAMES if drawing(name) not in table]
    if missing:
        raise KitError(f"{path} has no layer {', '.join(missing)}")
    return {name: table[drawing(name)] for name in LAYER_NAMES}


@cache
def rules():
    path = pdk_root() / RULE_FILE
    table = read_rules(path)
    for name in RULE_NAMES:
        value = table.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise KitError(f"{path}: rule {name} is {value!r}, not a positive number")
    return {name: float(table[name]) for name in RULE_NAMES}


def rule(name):
    return rules()[name]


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
        # The library writes each PCell module to NAME_pre.py in the temp folder and removes it again,
        # so two builds that load it at once (signoff's faults) collide. It gets a folder of its own.
        private = tempfile.mkdtemp(prefix="gamlay-pcells-")
        shared, tempfile.tempdir = tempfile.tempdir, private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared
            shutil.rmtree(private, ignore_errors=True)

        _library = db.Library.library_by_name("SG13_dev")
        if _library is None:
            raise KitError("the kit's PCell library SG13_dev did not load")
    return _library


# figures of the PCell library's techParams table

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)")

def parse_number(text):
    """A kit figure such as '1.5m', '0.006u' or 260 in SI units."""
    if isinstance(text, bool):
        raise KitError(f"{text!r} is not a number")
    if isinstance(text, (int, float)):
        value = float(text)
    else:
        match = NUMBER.fullmatch(str(text).strip())
        if not match:
            raise KitError(f"{text!r} is not a number with an optional f, p, n, u, m or k")
        value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise KitError(f"{text!r} is not finite")
    return value


@cache
def tech_params():
    path = pdk_root() / TECH_FILE
    try:
        table = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"{path}: no techParams table ({error})") from None
    if not isinstance(table, dict):
        raise KitError(f"{path}: techParams is not a table")
    return table


def kit_figures(names):
    table = tech_params()
    figures = {}
    for key, name in names.items():
        if name not in table:
            raise KitError(f"{pdk_root() / TECH_FILE} has no {name}")
        figures[key] = parse_number(table[name])
    return figures
