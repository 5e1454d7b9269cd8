"""Drawn values of the resistor strings and MIM arrays, read back from their GDS, beside ngspice runs of their
schematic netlists. `python3 -m gamlay.values` prints the table.
"""

import argparse
import math
import sys
import tempfile
from pathlib import Path

from gamlay.cells import EDGES, PRIMITIVES
from gamlay.kit import KitError
from gamlay.mim import MimArray
from gamlay.ngspice import LIBRARIES, TEMPERATURES, SimulationError
from gamlay.readback import ReadbackError, load
from gamlay.readback.mim import mim_array
from gamlay.readback.resistor import NOMINAL, resistor_string
from gamlay.resistor import ResistorString
from gamlay.simulated import impedance, rfcmim, simulated_capacitance, simulated_resistance, subcircuit


def cells():
    """Every cell of gamlay/cells.py that is a resistor string or a MIM array, primitives first."""
    chosen = {}
    for table in (PRIMITIVES, EDGES):
        for name, record in table.items():
            if isinstance(record, (ResistorString, MimArray)):
                chosen[name] = record
    return chosen


def figure(value, digits=4):
    """value to digits significant figures, without an exponent."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def report(build, runs, out=None):
    out = out or sys.stdout
    corners = tuple(LIBRARIES)
    columns = ["geometry"] + list(corners)
    temperatures = [NOMINAL] + [TEMPERATURES[corner] for corner in corners]
    print(f"{'cell':16} {'active':>6} {'dummy':>5} {'unit':>4}" + "".join(f" {c:>10}" for c in columns)
          + f" {'geometry/typical':>17}", file=out)
    print(f"{'':33}" + "".join(f" {f'{t:g} C':>10}" for t in temperatures), file=out)
    for name, record in cells().items():
        layout = load(build / "gds" / f"{name}.gds")
        netlist = subcircuit(build / "netlist" / f"{name}.spice", name)
        if isinstance(record, ResistorString):
            drawn = resistor_string(layout, name)
            counts, unit, geometry = (len(drawn.active), len(drawn.dummies)), "ohm", drawn.resistance
            simulated = [simulated_resistance(netlist, name, runs / name / c, c) for c in corners]
        else:
            drawn = mim_array(layout, name)
            counts, unit, geometry = (len(drawn.units), 0), "fF", drawn.capacitance * 1e15
            simulated = [simulated_capacitance(netlist, name, runs / name / c, c) * 1e15 for c in corners]
        row = f"{name:16} {counts[0]:>6} {counts[1]:>5} {unit:>4}"
        row += "".join(f" {figure(value):>10}" for value in [geometry] + simulated)
        deviation = geometry / simulated[0] - 1
        print(row + f" {0.0 if abs(deviation) < 5e-5 else deviation:>+16.2%}", file=out)

    # cmim_array at 60 GHz
    frequency = 60e9
    name = "cmim_array"
    record = PRIMITIVES[name]
    netlist = subcircuit(build / "netlist" / f"{name}.spice", name)
    real, imaginary = impedance(netlist, name, runs / name / "cap_cmim_60ghz", frequency)
    print(file=out)
    print(f"{name} ({record.rows} x {record.columns} units of {record.width:g} x {record.length:g} um) at "
          f"{frequency / 1e9:g} GHz, typical", file=out)
    print(f"  cap_cmim:   series R {real * 1e3:.2f} mohm, Z = {real:.4f} {imaginary:+.4f}j ohm, "
          f"|Z| = {abs(complex(real, imaginary)):.3f} ohm", file=out)
    print("              cap_cmim is a fixed series R and a capacitor with no inductance, "
          "so it has no self-resonance of its own", file=out)
    resonance, real, imaginary = rfcmim(record, runs / name / "cap_rfcmim", frequency)
    print(f"  cap_rfcmim: self-resonance {resonance / 1e9:.1f} GHz, Z = {real:.4f} {imaginary:+.4f}j ohm, "
          f"|Z| = {abs(complex(real, imaginary)):.3f} ohm (wfeed at its default)", file=out)
    side = "below its self-resonance, so capacitive" if imaginary < 0 else "above its self-resonance, so inductive"
    print(f"              at {frequency / 1e9:g} GHz the array is {side}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gamlay.values")
    parser.add_argument("runs", type=Path, nargs="?", help="folder for the ngspice runs (default a temp folder)")
    parser.add_argument("--build", type=Path, default=Path("build"), help="folder of gds/ and netlist/")
    args = parser.parse_args(argv)
    runs = args.runs or Path(tempfile.mkdtemp(prefix="gamlay-values-"))
    try:
        report(args.build, runs)
    except (ReadbackError, KitError, SimulationError) as error:
        print(f"values: {error}", file=sys.stderr)
        return 1
    print(f"\nngspice runs in {runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
