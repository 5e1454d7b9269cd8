"""ngspice runs of a schematic cell that give the value it presents: resistance, capacitance and impedance."""

import math
import re
from pathlib import Path

from gamlay.ngspice import TEMPERATURES, SimulationError, run


def printed(output, name):
    """The one value that ngspice printed as `name = value`."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.M)
    if len(values) != 1:
        raise SimulationError(f"ngspice printed {name} {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise SimulationError(f"ngspice printed {name} = {values[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"ngspice printed {name} = {values[0]}")
    return value


def subcircuit(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error}") from None
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s+PLUS\s+MINUS\s+SUB\s*$", text, re.M | re.I):
        raise SimulationError(f"{path} has no .subckt {cell} PLUS MINUS SUB")
    return text


def simulated_resistance(netlist, cell, folder, corner):
    deck = f"""* resistance of {cell} at a small DC current
{netlist}
Xdut plus 0 0 {cell}
Itest 0 plus dc 1e-6
.control
op
let resistance = v(plus) / 1e-6
print resistance
.endc
.end
"""
    return printed(run(deck, folder, corner, TEMPERATURES[corner]), "resistance")


# a DC path for the operating point, far above the plates' reactance at the test frequency
LEAK = "Rleak plus 0 1e12"


def simulated_capacitance(netlist, cell, folder, corner, frequency=100e6):
    deck = f"""* capacitance of {cell} from its reactance at {frequency:g} Hz
{netlist}
Xdut plus 0 0 {cell}
Itest 0 plus dc 0 ac 1
{LEAK}
.control
ac lin 1 {frequency:g} {frequency:g}
let capacitance = -1 / (2 * pi * {frequency:g} * imag(v(plus)))
print capacitance
.endc
.end
"""
    return printed(run(deck, folder, corner, TEMPERATURES[corner]), "capacitance")


def impedance_at(frequency):
    """Control lines that print the impedance at plus, driven by a 1 A AC source, at frequency."""
    return (f"ac lin 1 {frequency:g} {frequency:g}\nlet zreal = real(v(plus))\nlet zimag = imag(v(plus))\n"
            "print zreal\nprint zimag\n")


def impedance(netlist, cell, folder, frequency):
    """Z between PLUS and MINUS (grounded with SUB) as (real, imaginary) at typical."""
    deck = f"""* impedance of {cell} at {frequency:g} Hz
{netlist}
Xdut plus 0 0 {cell}
Itest 0 plus dc 0 ac 1
{LEAK}
.control
{impedance_at(frequency)}.endc
.end
"""
    output = run(deck, folder, "typical", TEMPERATURES["typical"])
    return printed(output, "zreal"), printed(output, "zimag")


def rfcmim(record, folder, frequency, highest=1e12):
    """The series self-resonance of record's units as cap_rfcmim in parallel, and Z at frequency."""
    units = "\n".join(
        f"X{i + 1} plus 0 0 cap_rfcmim w={record.width:g}e-6 l={record.length:g}e-6" for i in range(record.units)
    )
    deck = f"""* {record.rows} x {record.columns} cap_rfcmim units of {record.width:g} x {record.length:g} um
{units}
Itest 0 plus dc 0 ac 1
{LEAK}
.control
ac dec 200 1e9 {highest:g}
let reactance = imag(v(plus))
meas ac resonance when reactance=0 rise=1
{impedance_at(frequency)}.endc
.end
"""
    output = run(deck, folder, "typical", TEMPERATURES["typical"])
    return printed(output, "resonance"), printed(output, "zreal"), printed(output, "zimag")
