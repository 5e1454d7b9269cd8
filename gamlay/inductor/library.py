"""Writes models/inductor.lib, the SPICE subcircuits of the coil and lead models, from gamlay.inductor.model.

The coil's subcircuit takes the parameters that the kit's LVS deck extracts (w, s, d in metres and nr_r),
and shunt, which an extraction that writes the shunt network as elements of its own sets to 0. The
lead's takes its length l and width w in metres.
"""

import argparse
import sys
from pathlib import Path

from gamlay.inductor.model import formulas, lead_formulas, section_names

FIRST_LINE = "* models/inductor.lib, written by `python3 -m gamlay.inductor.library` from gamlay's coil model; do not edit"
DEFAULTS = "w=6e-6 s=2e-6 d=40e-6 nr_r=1 shunt=1"
LEAD_DEFAULTS = "l=20e-6 w=6e-6"


def ladder_lines(sections, start, end):
    """Each section's resistor and inductor in parallel, from node n{start} on, the last one to end."""
    lines = []
    for index, (resistor, inductor) in enumerate(sections, start):
        last = end if index == start + len(sections) - 1 else f"n{index + 1}"
        lines.append(f"R{resistor} n{index} {last} {{{resistor}}}")
        lines.append(f"L{inductor} n{index} {last} {{{inductor}}}")
    return lines


def shunt_lines(end, node):
    """The shunt network at one end: half the oxide C to the silicon under it, then the substrate to SUB."""
    return [
        f"Cox{end} {end} {node} {{shunt*cox/2}}",
        f"Rsub{end} {node} SUB {{2*rsub}}",
        f"Csi{end} {node} SUB {{csi/2}}",
    ]


def text():
    lines = [
        FIRST_LINE,
        "* LA and LB are the coil's ends and SUB the substrate under it",
        f".subckt inductor LA LB SUB {DEFAULTS}",
    ]
    lines += [f".param {name} = {{{formula}}}" for name, formula in formulas()]

    # DC resistance and main inductance, then the skin-effect ladder, then the shunt network at each end
    lines += ["R0 LA n0 {rdc}", "L0 n0 n1 {lmain}"]
    lines += ladder_lines(section_names("coil"), 1, "LB")
    lines += shunt_lines("LA", "sa") + shunt_lines("LB", "sb") + [".ends inductor"]

    # a lead from a coil to the circuit, drawn as a straight TopMetal2 strip
    lines += [
        "",
        "* A and B are the lead's ends and SUB the substrate under it",
        f".subckt lead A B SUB {LEAD_DEFAULTS}",
    ]
    lines += [f".param {name} = {{{formula}}}" for name, formula in lead_formulas()]
    lines += ["R0 A n0 {rmetal}", "L0 n0 n1 {lmain}"]
    lines += ladder_lines(section_names("lead"), 1, "B")
    lines += ["C1 A SUB {cshunt/2}", "C2 B SUB {cshunt/2}", ".ends lead"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gamlay.inductor.library")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
