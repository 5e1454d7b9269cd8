"""CACE's templates of the LNA's testbenches and the corner files that they load.

Each template is a copy of an xschem testbench of xschem/ with one code block appended. The block loads the
corner file named by CACE's condition `corner` (the kit's corner libraries, temperature and supply of that
corner of the specification), sets the mismatch seed from `iterations`, includes the coil model and the DUT
netlist that CACE writes, and has the figure of the row named by the condition `row` written where CACE reads
it. CACE sweeps its conditions as a full product, so the specification's paired corners are one list of names.
"""

import tomllib
from pathlib import Path

from gamlay.characterise import BENCHES, LIMITS, MISMATCH, ROOT, CharacteriseError
from gamlay.kit import pdk_root

MODELS = ROOT / "models" / "inductor.lib"
TESTBENCHES = ROOT / "xschem"

# the kit's corner library of each kind of device and the section of a corner's own setting
LIBRARIES = (
    ("cornerMOSlv.lib", "mos", {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}, "process"),
    ("cornerMOShv.lib", "mos", {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}, "process"),
    ("cornerRES.lib", "res", {None: "typ", "wcs": "wcs", "bcs": "bcs"}, "res"),
    ("cornerCAP.lib", "cap", {None: "typ", "wcs": "wcs", "bcs": "bcs"}, "cap"),
    ("cornerHBT.lib", "hbt", {None: "typ", "wcs": "wcs", "bcs": "bcs"}, "hbt"),
    ("cornerDIO.lib", "dio", {"tt": "tt", "ss": "ss", "ff": "ff"}, "process"),
)


def corners(limits=LIMITS):
    """The [[corner]] tables of the limits file by name."""
    table = tomllib.loads(Path(limits).read_text())
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    if "typical" not in found:
        raise CharacteriseError(f"{limits} has no typical corner")
    return found


def corner_header(corner, mismatch=False):
    """The lines that load one corner of the specification: libraries, temperature, supply and parameters.

    With mismatch, the sections are the kit's mismatch variants, as a sample of signoff's mismatch rows
    uses them. The diode library has no mismatch section.
    """
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    lines = [f"* corner {corner['name']}{' with mismatch' if mismatch else ''}"]
    for library, kind, sections, key in LIBRARIES:
        setting = corner.get(key)
        if setting not in sections:
            raise CharacteriseError(f"corner {corner['name']}: {key} = {setting!r} has no section in {library}")
        section = f"{kind}_{sections[setting]}"
        if mismatch and kind != "dio":
            section += "_mismatch"
        lines.append(f".lib {models / library} {section}")
    lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def write_corners(folder, limits=LIMITS):
    """Writes NAME.spice for each corner of the specification and MISMATCH.spice, the typical corner with
    the kit's mismatch libraries; returns the names."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = corners(limits)
    for name, corner in found.items():
        (folder / f"{name}.spice").write_text(corner_header(corner))
    (folder / f"{MISMATCH}.spice").write_text(corner_header(found["typical"], mismatch=True))
    return [*found, MISMATCH]


def block(bench, corner_folder, python):
    """The code block appended to the bench's testbench, in xschem's escaped form.

    The block comes after the bench's own code, so its supply is the one that holds. ngspice takes '>' and
    '$' on a shell line for itself, and xschem ends the block at a quote, so the shell line holds none of them.
    """
    figures = f"PYTHONPATH={ROOT} {python} -m gamlay.characterise.figures {bench} CACE\\{{row\\}} " \
              f"CACE\\{{filename\\}}_CACE\\{{N\\}}.data"
    lines = [
        f".include {corner_folder}/CACE\\{{corner\\}}.spice",
        ".option seed=CACE\\{iterations\\}",
        f".include {MODELS}",
        ".include CACE\\{DUT_path\\}",
        ".control",
        f"shell {figures}",
        ".endc",
    ]
    value = "\n".join(lines)
    return f'C {{devices/code_shown.sym}} 20 400 0 0 {{name=cace only_toplevel=true value="\n{value}\n"}}\n'


def write_templates(folder, corner_folder, python):
    """Writes BENCH_tb.sch for each bench into folder: the testbench unchanged, then the block."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        source = TESTBENCHES / f"{bench}_tb.sch"
        if not source.is_file():
            raise CharacteriseError(f"no testbench {source}")
        text = source.read_text()
        if "CACE" in text:
            raise CharacteriseError(f"{source} holds CACE's own placeholders already")
        (folder / source.name).write_text(text.rstrip("\n") + "\n" + block(bench, corner_folder, python))
    return [f"{bench}_tb.sch" for bench in BENCHES]
