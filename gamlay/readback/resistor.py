"""Resistor strings read back out of a GDS, and their resistance between PLUS and MINUS.

Every PolyRes body of the flattened cell is one segment. Its kind comes from the markers over it, its width
and length from the body between its two GatPoly heads, and its nets from tracing the heads through Cont and
Metal1 to the port labels. The string's value is solved by nodal analysis of the segments that are not
dummies, from the kit's sheet and end resistances.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from gamlay.kit import DBU, kit_figures
from gamlay.readback import ReadbackError, microns, top_cell
from gamlay.readback.nets import Nets, check_ports_apart, covered, inner_point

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

# the temperature at which the kit's sheet and end resistances hold
NOMINAL = 27.0

PORTS = ("PLUS", "MINUS", "SUB")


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
