"""Resistance of a resistor string and capacitance of a MIM array, read from the drawn GDS rather than the record.

We flatten the cell, take every PolyRes body or MIM shape as a device, and trace the nets of its terminals
through the drawn layers with KLayout's net extraction. A resistor string's value is solved by nodal analysis
between the nets labelled PLUS and MINUS, and a MIM array's is the sum of its units, each of which must sit
between PLUS and MINUS. `python3 -m gamlay.values` sets these beside ngspice runs of the schematic netlists.
"""

import argparse
import json
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import klayout.db as db

from gamlay.cells import EDGES, PRIMITIVES
from gamlay.geometry import layer
from gamlay.kit import DBU, KitError, pdk_root
from gamlay.mim import MimArray
from gamlay.ngspice import LIBRARIES, TEMPERATURES, SimulationError, run
from gamlay.readback import ReadbackError, load, top_cell
from gamlay.resistor import ResistorString

TECH_FILE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

# the kit's techParams names of each resistor kind
RESISTOR_PARAMS = {
    "rppd": {
        "rspec": "rppdG2_rspec", "rzspec": "rppd_rzspec", "lwd": "rppdG2_lwd",
        "tc1": "rppd_tc1", "tc2": "rppd_tc2", "rztc1": "rppd_rztc1",
    },
    "rsil": {
        "rspec": "rsilG2_rspec", "rzspec": "rsil_rzspec", "lwd": "rsilG2_lwd",
        "tc1": "rsil_tc1", "tc2": "rsil_tc2", "rztc1": "rsil_rztc1",
    },
}
MIM_PARAMS = {"caspec": "cmim_caspec", "cpspec": "cmim_cpspec"}

# the temperature at which the kit's sheet and end resistances hold
NOMINAL = 27.0

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)")

PORTS = ("PLUS", "MINUS", "SUB")


# kit figures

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


# read-back records

@dataclass(frozen=True)
class DrawnSegment:
    kind: str
    width: float
    length: float
    nets: tuple
    box: tuple

    @property
    def dummy(self):
        return self.nets == ("SUB", "SUB")

    def resistance(self, temp=NOMINAL):
        """Sheet resistance of the body and the end resistance of both heads, in ohm at temp (C)."""
        figures = kit_figures(RESISTOR_PARAMS[self.kind])
        width, length = self.width * 1e-6, self.length * 1e-6
        body = figures["rspec"] * length / (width + figures["lwd"])
        heads = 2 * figures["rzspec"] / width
        rise = temp - NOMINAL
        body *= 1 + figures["tc1"] * rise + figures["tc2"] * rise**2
        heads *= 1 + figures["rztc1"] * rise
        return body + heads


@dataclass(frozen=True)
class DrawnString:
    cell: str
    segments: tuple
    resistance: float
    temp: float

    @property
    def active(self):
        return tuple(segment for segment in self.segments if not segment.dummy)

    @property
    def dummies(self):
        return tuple(segment for segment in self.segments if segment.dummy)


@dataclass(frozen=True)
class DrawnUnit:
    width: float
    length: float
    area: float
    perimeter: float
    box: tuple

    def capacitance(self):
        """Area and fringe capacitance in F."""
        figures = kit_figures(MIM_PARAMS)
        return figures["caspec"] * self.area * 1e-12 + figures["cpspec"] * self.perimeter * 1e-6


@dataclass(frozen=True)
class DrawnMimArray:
    cell: str
    units: tuple
    capacitance: float


def microns(box):
    return tuple(round(value * DBU, 4) for value in (box.left, box.bottom, box.right, box.top))


def inner_point(region):
    """A point inside the first polygon of a Manhattan region."""
    for polygon in region.each():
        return polygon.decompose_trapezoids()[0].bbox().center()
    raise ReadbackError("an empty region has no point")


class Nets:
    """Flat net extraction of a cell over the named layers, joined in the order given by links."""

    def __init__(self, layout, top, names, links):
        self.layout = layout
        self.top = top
        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        self.regions = {}
        for name in names:
            region = self.region(name)
            self.extractor.register(region, name)
            self.extractor.connect(region)
            self.regions[name] = region
        for lower, upper in links:
            self.extractor.connect(self.regions[lower], self.regions[upper])
        self.extractor.extract_netlist()

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(layer(self.layout, name)))

    def at(self, name, point):
        """The net id of layer name's shape at point, or None where there is none."""
        net = self.extractor.probe_net(self.regions[name], point)
        return None if net is None else net.cluster_id

    def labels(self, metals, required):
        """Net ids of the port labels on each metal's text layer; every required name must be found on metal."""
        found = {}
        for metal in metals:
            texts = db.Texts(self.top.begin_shapes_rec(layer(self.layout, metal + ".text")))
            for text in texts.each():
                net = self.at(metal, db.Point(text.x, text.y))
                place = f"{text.x * DBU:g},{text.y * DBU:g}"
                if net is None:
                    raise ReadbackError(f"label {text.string} at {place} is not on {metal}")
                if found.setdefault(text.string, net) != net:
                    raise ReadbackError(f"label {text.string} names two nets, one at {place}")
        missing = [name for name in required if name not in found]
        if missing:
            raise ReadbackError(f"{self.top.name} has no label {', '.join(missing)}")
        return found


def covered(body, region):
    return (db.Region(body) - region).is_empty()


# resistor strings

def resistor_string(layout, cell=None, temp=NOMINAL):
    """The segments of a drawn string and its resistance between PLUS and MINUS in ohm at temp (C)."""
    top = top_cell(layout, cell)
    nets = Nets(layout, top, ("GatPoly", "Cont", "Metal1"), (("GatPoly", "Cont"), ("Cont", "Metal1")))
    ports = nets.labels(("Metal1",), PORTS)
    check_ports_apart(ports, PORTS)

    markers = {name: nets.region(name) for name in ("RES", "SalBlock", "pSD")}
    heads = nets.regions["GatPoly"].merged()
    bodies = sorted(nets.region("PolyRes").merged().each(), key=lambda body: (body.bbox().left, body.bbox().bottom))
    if not bodies:
        raise ReadbackError(f"{top.name} has no PolyRes body")

    names = {net: name for name, net in ports.items() if name in PORTS}
    segments = []
    for body in bodies:
        place = f"at {body.bbox().left * DBU:g},{body.bbox().bottom * DBU:g}"
        if not body.is_box():
            raise ReadbackError(f"the PolyRes body {place} is not a rectangle")
        kind = body_kind(body, markers, place)
        ends = [db.Region(head) for head in heads.interacting(db.Region(body)).each()]
        if len(ends) != 2:
            raise ReadbackError(f"the PolyRes body {place} touches {len(ends)} GatPoly heads, not 2")
        width, length, ends = span(body.bbox(), ends, place)

        pair = []
        for end in ends:
            net = nets.at("GatPoly", inner_point(end))
            if net not in names:
                names[net] = f"N{sum(1 for name in names.values() if name not in PORTS) + 1}"
            pair.append(names[net])
        if pair[0] == pair[1] and pair[0] != "SUB":
            raise ReadbackError(f"both heads of the {kind} body {place} are on {pair[0]}")
        segments.append(
            DrawnSegment(kind, round(width * DBU, 4), round(length * DBU, 4), tuple(pair), microns(body.bbox()))
        )

    branches = [(*segment.nets, segment.resistance(temp)) for segment in segments if not segment.dummy]
    return DrawnString(top.name, tuple(segments), resistance_between(branches, "PLUS", "MINUS"), temp)


def check_ports_apart(ports, names):
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            if ports[first] == ports[second]:
                raise ReadbackError(f"{first} and {second} are shorted")


def body_kind(body, markers, place):
    rsil = covered(body, markers["RES"])
    rppd = covered(body, markers["SalBlock"]) and covered(body, markers["pSD"])
    if rsil and rppd:
        raise ReadbackError(f"the PolyRes body {place} is under RES and under SalBlock and pSD, so its kind is unclear")
    if not rsil and not rppd:
        raise ReadbackError(f"the PolyRes body {place} is neither under RES (rsil) nor under SalBlock and pSD (rppd)")
    return "rsil" if rsil else "rppd"


def span(body, ends, place):
    """Width across the current, length between the heads (both in dbu) and the heads in order along the body."""
    first, second = sorted(ends, key=lambda end: (end.bbox().bottom, end.bbox().left))
    low, high = first.bbox(), second.bbox()
    if low.top <= body.bottom and high.bottom >= body.top:
        return body.width(), high.bottom - low.top, (first, second)
    first, second = sorted(ends, key=lambda end: (end.bbox().left, end.bbox().bottom))
    low, high = first.bbox(), second.bbox()
    if low.right <= body.left and high.left >= body.right:
        return body.height(), high.left - low.right, (first, second)
    raise ReadbackError(f"the heads of the PolyRes body {place} are not at its two opposite ends")


def resistance_between(branches, plus, minus):
    """Resistance between nodes plus and minus of branches (node, node, ohm), by nodal analysis.

    Branches that do not reach plus are left out. We ground minus, drive 1 A into plus and solve the
    node voltages by Gaussian elimination, so the voltage at plus is the resistance.
    """
    for first, second, ohms in branches:
        if not (isinstance(ohms, (int, float)) and math.isfinite(ohms) and ohms > 0):
            raise ReadbackError(f"the branch {first}-{second} has the resistance {ohms!r}")
    if plus == minus:
        raise ReadbackError(f"{plus} and {minus} are the same node")

    # nodes reached from plus
    reached = {plus}
    growing = True
    while growing:
        growing = False
        for first, second, _ in branches:
            if (first in reached) != (second in reached):
                reached |= {first, second}
                growing = True
    if minus not in reached:
        raise ReadbackError(f"no resistor path between {plus} and {minus}")

    # conductance matrix without minus
    nodes = sorted(reached - {minus}, key=lambda node: (node != plus, node))
    index = {node: i for i, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * (size + 1) for _ in range(size)]
    for first, second, ohms in branches:
        if first not in reached or first == second:
            continue
        conductance = 1.0 / ohms
        for node, other in ((first, second), (second, first)):
            if node in index:
                matrix[index[node]][index[node]] += conductance
                if other in index:
                    matrix[index[node]][index[other]] -= conductance
    matrix[index[plus]][size] = 1.0

    # elimination with partial pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if matrix[pivot][column] == 0:
            raise ReadbackError(f"the network between {plus} and {minus} is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            for k in range(column, size + 1):
                matrix[row][k] -= factor * matrix[column][k]
    voltages = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][k] * voltages[k] for k in range(row + 1, size))
        voltages[row] = (matrix[row][size] - known) / matrix[row][row]
    return voltages[index[plus]]


# MIM arrays

def mim_array(layout, cell=None):
    """The MIM units of a drawn array and its capacitance between PLUS and MINUS in F."""
    top = top_cell(layout, cell)
    nets = Nets(
        layout, top, ("MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5"),
        (("MIM", "Vmim"), ("Vmim", "TopMetal1"), ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1")),
    )
    ports = nets.labels(("TopMetal1", "Metal5"), ("PLUS", "MINUS"))
    check_ports_apart(ports, ("PLUS", "MINUS"))

    bottoms = nets.regions["Metal5"]
    shapes = sorted(nets.region("MIM").merged().each(), key=lambda unit: (unit.bbox().bottom, unit.bbox().left))
    if not shapes:
        raise ReadbackError(f"{top.name} has no MIM")

    names = {net: name for name, net in ports.items()}
    units = []
    for shape in shapes:
        place = f"at {shape.bbox().left * DBU:g},{shape.bbox().bottom * DBU:g}"
        under = bottoms & db.Region(shape)
        if under.is_empty():
            raise ReadbackError(f"the MIM unit {place} has no Metal5 under it")
        top_net = names.get(nets.at("MIM", inner_point(db.Region(shape))), "another net")
        bottom_net = names.get(nets.at("Metal5", inner_point(under)), "another net")
        if (top_net, bottom_net) != ("PLUS", "MINUS"):
            raise ReadbackError(f"the MIM unit {place} has its top on {top_net} and its bottom on {bottom_net}")
        box = shape.bbox()
        units.append(DrawnUnit(
            round(box.width() * DBU, 4), round(box.height() * DBU, 4),
            shape.area() * DBU**2, shape.perimeter() * DBU, microns(box),
        ))
    return DrawnMimArray(top.name, tuple(units), sum(unit.capacitance() for unit in units))


# ngspice runs of the schematic netlists

def printed(output, name):
    """The one value that ngspice printed as `name = value`."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.M)
    if len(values) != 1:
        raise ReadbackError(f"ngspice printed {name} {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise ReadbackError(f"ngspice printed {name} = {values[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise ReadbackError(f"ngspice printed {name} = {values[0]}")
    return value


def subcircuit(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReadbackError(f"{path}: {error}") from None
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s+PLUS\s+MINUS\s+SUB\s*$", text, re.M | re.I):
        raise ReadbackError(f"{path} has no .subckt {cell} PLUS MINUS SUB")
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


# report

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
