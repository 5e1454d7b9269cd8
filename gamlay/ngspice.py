"""Standalone ngspice runs on the kit's models, for studies and tests outside signoff.

A run fails on any message of ngspice that can mean a changed or unsolved circuit: an error, a warning, a
value that ngspice changed, a parameter it ignored, a missing model, a singular matrix, a timestep too small
or a value that is not a number. The messages that are known to be harmless are listed in HARMLESS, each
with the reason it can't change a figure.
"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

from gamlay.kit import KIT, pdk_root

# the kit's corner library files and the section of each for our corners
LIBRARIES = {
    "typical": {"cornerHBT.lib": "hbt_typ", "cornerRES.lib": "res_typ", "cornerCAP.lib": "cap_typ"},
    "slow_hot": {"cornerHBT.lib": "hbt_wcs", "cornerRES.lib": "res_wcs", "cornerCAP.lib": "cap_wcs"},
    "fast_cold": {"cornerHBT.lib": "hbt_bcs", "cornerRES.lib": "res_bcs", "cornerCAP.lib": "cap_bcs"},
}
TEMPERATURES = {"typical": 27, "slow_hot": 85, "fast_cold": -40}


class SimulationError(RuntimeError):
    pass


# a line of ngspice's output that may report a fault
SUSPECT = re.compile(r"warning|error|ignored|too small|singular|\bnan\b|abort|fail|can't find|could not|unknown", re.I)

# the kinds that a fault is named by, first match wins
KINDS = (
    ("a value that ngspice changed", re.compile(r"too small, set to|reset to|set to default", re.I)),
    ("a model parameter that ngspice ignored", re.compile(r"unrecognized parameter|ignored", re.I)),
    ("a missing model", re.compile(r"can't find model|could not find a valid modelname|unknown model", re.I)),
    ("a singular matrix", re.compile(r"singular matrix", re.I)),
    ("a timestep too small", re.compile(r"timestep too small", re.I)),
    ("a value that is not a number", re.compile(r"\bnan\b", re.I)),
)

HARMLESS = (
    # In the first Newton steps of an operating point the VBIC self-heating node of npn13G2 can run away:
    # from ngspice's own start at 85 C, and at every corner in the stage-1 and LNA study benches, which start
    # by gmin stepping. The model's limiter catches the NaN, and the solve reaches the same point as a start that
    # holds the thermal node (tests/test_ngspice.py, one npn13G2 at 85 C).
    (re.compile(r"The temperature limiting function received NaN\."),
     "the npn13G2 thermal node in an operating point's first Newton steps, caught by the model's limiter"),
    # The kit's rppd card leaves r3_cmc's vmax at its default of 9.9e9 V, so the warning can only come from a
    # Newton iterate with more than 9.9 GV on a body, never from a solved bias.
    (re.compile(r"(OSDI\(debug\) \S+: )*WARNING: V\(i[12],c\) voltage is greater than specified by vmax"),
     "an rppd body above r3_cmc's default vmax of 9.9e9 V, reached only by Newton iterates"),
)


def fault(output):
    """(kind, line) of the first fault in output that no HARMLESS pattern covers, or None.

    The kinds are tried in the order of KINDS, so a fault is named by its cause where ngspice reports both
    the cause and what followed from it (a timestep too small before the NaN it left in the vectors).
    """
    lines = [line.strip() for line in output.splitlines()]
    faults = [line for line in lines
              if SUSPECT.search(line) and not any(pattern.fullmatch(line) for pattern, _ in HARMLESS)]
    for kind, pattern in KINDS:
        for line in faults:
            if pattern.search(line):
                return kind, line
    return ("a warning or error", faults[0]) if faults else None


def corners(limits, names=tuple(LIBRARIES)):
    """(vdd, temperature) of each named corner of a limits file, as the specification gives them."""
    table = tomllib.loads(Path(limits).read_text())
    found = {c["name"]: (c["vdd"], c["temp"]) for c in table.get("corner", []) if c["name"] in names}
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{limits} has no corner {', '.join(missing)}")
    return found


def run_deck(deck, folder):
    """Runs a whole deck in folder, one thread, with the kit's .spiceinit, and returns ngspice's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice runs its device models on two OpenMP threads unless told otherwise, whatever OMP_NUM_THREADS says
    kit = (pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(kit.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "deck.spice").write_text(deck)

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "deck.spice"], cwd=folder, env=environment, capture_output=True, text=True
    )
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)

    # ngspice exits 0 after a failed measure, a vector that does not exist or a singular matrix, so its
    # messages decide
    found = fault(output)
    if found:
        kind, line = found
        raise SimulationError(f"ngspice reported {kind} in {folder}: {line!r}; see deck.log")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}; see deck.log")
    return result.stdout


def run(deck, folder, corner="typical", temp=27, params=None):
    """Runs deck (a title line, then the circuit) in folder with the HBT, resistor and capacitor models of corner.

    Returns ngspice's output. The temperature is temp, not the corner's own, so a caller that wants both
    passes TEMPERATURES[corner].
    """
    if corner not in LIBRARIES:
        raise ValueError(f"corner {corner!r}: allowed {', '.join(LIBRARIES)}")
    title, _, body = deck.partition("\n")
    header = [title] + [f".lib {file} {section}" for file, section in LIBRARIES[corner].items()] + [f".temp {temp}"]
    header += [f".param {name}={value}" for name, value in (params or {}).items()]
    return run_deck("\n".join(header) + "\n" + body, folder)
