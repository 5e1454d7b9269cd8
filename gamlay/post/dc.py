"""Post script of the LNA's dc bench: DC power, the stage currents and the greatest VCE of every npn13G2.

The deck writes listing.txt (ngspice's flattened netlist), nodes0.txt, nodes1.txt and nodes15.txt (every node
voltage and branch current at the bias codes 0, 1 and 15) and collectors.txt (each stage's CE collector
current at code 15). The npn13G2 devices are found in the listing by the kit's model, and each one's VCE
is the voltage between the nodes of its collector and emitter. A device, node or code that can't be read
stops the figures.
"""

import math
import re
import sys
from pathlib import Path

from gamlay.post import report

CODES = (0, 1, 15)
FULL = 15
SUPPLY = "supply"
SUPPLY_BRANCH = "vsupply#branch"
# the model inside the kit's npn13G2 and npn13G2_5t subcircuits; npn13G2l and npn13G2v have their own
NPN_MODEL = "npn13g2_nx_vbic"
STAGES = 3


class DcError(ValueError):
    pass


def number(text, place):
    try:
        value = float(text)
    except ValueError:
        raise DcError(f"{place}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DcError(f"{place}: {text!r} is not finite")
    return value


def npn_devices(listing):
    """(device, collector node, emitter node) of every npn13G2 in ngspice's expanded listing."""
    devices = []
    for line in listing.splitlines():
        fields = re.sub(r"^\s*\d+\s*:\s*", "", line).split()
        if not fields or not fields[0].lower().startswith("q"):
            continue
        models = [k for k, word in enumerate(fields) if word.lower().split(":")[-1] == NPN_MODEL]
        if not models:
            continue
        nodes = fields[1:models[0]]
        if len(nodes) < 3:
            raise DcError(f"the device {fields[0]} has {len(nodes)} nodes before its model: {line.strip()!r}")
        devices.append((fields[0].lower(), nodes[0].lower(), nodes[2].lower()))
    if not devices:
        raise DcError("the listing holds no npn13G2")
    return devices


def node_values(text, place):
    """{name: value} of ngspice's `print all`, one 'name = value' a line."""
    values = {}
    for number_, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise DcError(f"{place} line {number_}: no 'name = value': {line.strip()!r}")
        values[name.strip().lower()] = number(value.strip(), f"{place} line {number_}")
    if not values:
        raise DcError(f"{place}: no values")
    return values


def voltage(values, node, place):
    if node in ("0", "gnd"):
        return 0.0
    if node not in values:
        raise DcError(f"{place}: no voltage of node {node}")
    return values[node]


def greatest_vce(devices, values, place):
    """(VCE, device) of the device of greatest collector-emitter voltage; of equal ones, the first."""
    best = None
    for device, collector, emitter in devices:
        vce = voltage(values, collector, place) - voltage(values, emitter, place)
        if best is None or vce > best[0]:
            best = (vce, device)
    return best


def supply_power_mw(values, place):
    for name in (SUPPLY, SUPPLY_BRANCH):
        if name not in values:
            raise DcError(f"{place}: no {name}")
    return values[SUPPLY] * -values[SUPPLY_BRANCH] * 1e3


def collector_currents(text):
    """The stages' CE collector currents, in A, from `print` of their device vectors: 'name = value' lines."""
    values = list(node_values(text, "collectors").values())
    if len(values) != STAGES:
        raise DcError(f"collectors: {len(values)} currents, expected {STAGES}")
    return values


def figures(folder):
    folder = Path(folder)
    devices = npn_devices(read(folder / "listing.txt"))
    result = {}
    worst = None
    for code in CODES:
        place = f"nodes{code}.txt"
        values = node_values(read(folder / place), place)
        vce, device = greatest_vce(devices, values, place)
        result[f"npn_vce_code{code}_v"] = vce
        if worst is None or vce > worst:
            worst = vce
        if code == FULL:
            result["pdc_mw"] = supply_power_mw(values, place)
    result["npn_vce_max_v"] = worst
    result["npn_count"] = len(devices)
    for stage, current in enumerate(collector_currents(read(folder / "collectors.txt")), 1):
        result[f"ic{stage}_ma"] = current * 1e3
    return result


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise DcError(f"{path} cannot be read: {error}") from None


def main():
    return report("dc", figures, (DcError,))


if __name__ == "__main__":
    sys.exit(main())
