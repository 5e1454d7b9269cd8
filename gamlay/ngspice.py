"""Standalone ngspice runs on the kit's models, for studies and tests outside signoff."""

import os
import shutil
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


def corners(limits, names=tuple(LIBRARIES)):
    """(vdd, temperature) of each named corner of a limits file, as the specification gives them."""
    table = tomllib.loads(Path(limits).read_text())
    found = {c["name"]: (c["vdd"], c["temp"]) for c in table.get("corner", []) if c["name"] in names}
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{limits} has no corner {', '.join(missing)}")
    return found


def run(deck, folder, corner="typical", temp=27, params=None):
    """Runs deck (a title line, then the circuit) in folder with the HBT, resistor and capacitor models of corner.

    Returns ngspice's output. The temperature is temp, not the corner's own, so a caller that wants both
    passes TEMPERATURES[corner].
    """
    if corner not in LIBRARIES:
        raise ValueError(f"corner {corner!r}: allowed {', '.join(LIBRARIES)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    title, _, body = deck.partition("\n")
    header = [title] + [f".lib {file} {section}" for file, section in LIBRARIES[corner].items()] + [f".temp {temp}"]
    header += [f".param {name}={value}" for name, value in (params or {}).items()]
    (folder / "deck.spice").write_text("\n".join(header) + "\n" + body)

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "deck.spice"], cwd=folder, env=environment, capture_output=True, text=True
    )
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    # ngspice exits 0 after a failed measure or a vector that does not exist, so its messages decide
    output = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in output or "Warning from checkvalid" in output:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}; see deck.log")
    return result.stdout
