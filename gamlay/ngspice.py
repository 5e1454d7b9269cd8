"""Standalone ngspice runs on the kit's models, for studies and tests outside signoff."""

import os
import shutil
import subprocess
from pathlib import Path

from gamlay.kit import KIT, pdk_root

HBT_LIBRARIES = {"typical": "hbt_typ", "slow_hot": "hbt_wcs", "fast_cold": "hbt_bcs"}


class SimulationError(RuntimeError):
    pass


def run(deck, folder, corner="typical", temp=27, params=None):
    """Runs deck (a title line, then the circuit) in folder with the HBT models of corner; returns ngspice's output."""
    if corner not in HBT_LIBRARIES:
        raise ValueError(f"corner {corner!r}: allowed {', '.join(HBT_LIBRARIES)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    title, _, body = deck.partition("\n")
    header = [title, f".lib cornerHBT.lib {HBT_LIBRARIES[corner]}", f".temp {temp}"]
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
