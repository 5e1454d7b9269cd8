"""The drawn trace of a coil as straight pieces of metal, for the partial-element solve.

A piece is a straight run of one metal between two end lines. Its two long sides run along the current,
and its ends are the lines where it meets the pieces before and after it, mitred at a bend and square at a
pin or a window. The current of every turn of a symmetric coil circulates one way, so every piece is
oriented clockwise and the pieces' order does not matter. The TopVia2 arrays of a crossing are lumped
resistances, and the underpass runs from the middle of one via pad to the middle of the other.
"""

from dataclasses import dataclass

from gamlay.inductor.shape import PIN_DEPTH, cuts_across, gap_edges, on_grid, via_pad
from gamlay.inductor.stack import stack
from gamlay.kit import DBU


class TraceError(ValueError):
    pass


@dataclass(frozen=True)
class Piece:
    """A straight piece: side and other are its long sides, each (start, end) in um, in the current's sense."""

    side: tuple
    other: tuple
    bottom: float
    thickness: float
    resistivity: float
    metal: str = ""

    @property
    def corners(self):
        """The piece's outline, once round."""
        (a, b), (c, d) = self.side, self.other
        return (a, b, d, c)


@dataclass(frozen=True)
class Trace:
    """The pieces in series, the lumped resistance of the via arrays in ohm, and the drawn metal that carries
    no current in the model, as (metal, corners) of each such box: the far half of each via pad."""

    pieces: tuple
    resistance: float = 0.0
    idle: tuple = ()

    def moved(self, dx, dy):
        """The trace shifted by (dx, dy) um."""
        shift = lambda line: tuple((x + dx, y + dy) for x, y in line)  # noqa: E731
        pieces = tuple(Piece(shift(found.side), shift(found.other), found.bottom, found.thickness, found.resistivity,
                             found.metal) for found in self.pieces)
        return Trace(pieces, self.resistance, tuple((name, shift(corners)) for name, corners in self.idle))


def metal(name):
    """(bottom, thickness, resistivity) of a conductor of the stack: um, um and ohm m."""
    conductor = stack().conductor(name)
    return conductor.height, conductor.thickness, conductor.sheet * conductor.thickness * 1e-6


def piece(name, side, other):
    return Piece(tuple(map(tuple, side)), tuple(map(tuple, other)), *metal(name), metal=name)


def clockwise(found):
    """found turned, if need be, so that its current runs clockwise about the origin."""
    (a, b), (c, d) = found.side, found.other
    x = (a[0] + b[0] + c[0] + d[0]) / 4
    y = (a[1] + b[1] + c[1] + d[1]) / 4
    if x * (b[1] - a[1]) - y * (b[0] - a[0]) < 0:
        return found
    return Piece((b, a), (d, c), found.bottom, found.thickness, found.resistivity, found.metal)


def bar(length, width, name="TopMetal2"):
    """A straight bar along x from 0 to length, centred on y = 0."""
    half = width / 2
    return Trace((piece(name, ((0.0, -half), (length, -half)), ((0.0, half), (length, half))),))


def vertices(apothem, diagonal):
    """The corners of an octagon as the drawing makes it, counter-clockwise from the top flat's right end."""
    corner = diagonal - apothem
    return [(corner, apothem), (-corner, apothem), (-apothem, corner), (-apothem, -corner),
            (-corner, -apothem), (corner, -apothem), (apothem, -corner), (apothem, corner)]


def coil(shape):
    """The trace of a Coil from gamlay.inductor.shape, from the pin LA round to the pin LB."""
    w, s = shape.width, shape.spacing
    edges = [value * DBU for value in shape.diagonals()]
    inner = [vertices(shape.apothem(turn), edges[2 * turn]) for turn in range(shape.turns)]
    outer = [vertices(shape.apothem(turn) + w, edges[2 * turn + 1]) for turn in range(shape.turns)]
    name = "TopMetal2"
    pieces = []

    # the six sides of each turn away from its flats
    for turn in range(shape.turns):
        for index in (1, 2, 3, 5, 6, 7):
            following = (index + 1) % 8
            pieces.append(piece(name, (inner[turn][index], inner[turn][following]),
                                (outer[turn][index], outer[turn][following])))

    # what splits each flat: the end gap, a crossing, or nothing
    split = {(shape.turns - 1, -1): "gap"}
    for crossing in shape.crossings:
        split[(crossing.inner, crossing.side)] = "inner"
        split[(crossing.inner + 1, crossing.side)] = "outer"
    # where each split flat's left part ends and its right part starts
    edge, pad = shape.crossing_edge() * DBU, via_pad(w)
    ends = {
        "gap": tuple(value * DBU for value in gap_edges(s)),
        "inner": (-edge, edge + pad / 2),
        "outer": (-edge - pad / 2, edge),
    }
    for turn in range(shape.turns):
        for side, (left, right) in ((1, (1, 0)), (-1, (4, 5))):
            kind = split.get((turn, side))
            a, b = inner[turn], outer[turn]
            if kind is None:
                pieces.append(piece(name, (a[left], a[right]), (b[left], b[right])))
            elif kind == "gap":
                pieces += pins(name, w, ends["gap"], a[left], b[left], a[right], b[right])
            else:
                left_end, right_start = ends[kind]
                y_inner, y_outer = a[left][1], b[left][1]
                pieces.append(piece(name, (a[left], (left_end, y_inner)), (b[left], (left_end, y_outer))))
                pieces.append(piece(name, ((right_start, y_inner), a[right]), ((right_start, y_outer), b[right])))

    resistance, idle = 0.0, []
    for crossing in shape.crossings:
        pieces += crossing_pieces(shape, crossing)
        resistance += 2 * stack().via("TopVia2") / cuts_across(w) ** 2
        idle += idle_pads(shape, crossing)
    return Trace(tuple(clockwise(found) for found in pieces), resistance, tuple(idle))


def pins(name, w, gap, inner_left, outer_left, inner_right, outer_right):
    """The outer turn's bottom flat on either side of the end gap, and the pin stubs LA and LB below it.

    gap is the (left, right) edges of the end gap in um. Each flat part meets its stub at a mitre from the
    stub's far edge on the flat's outer edge to its edge at the gap on the flat's inner edge.
    """
    y_inner, y_outer = inner_left[1], outer_left[1]
    low = y_outer - PIN_DEPTH
    left, right = gap
    return [
        piece(name, (inner_left, (left, y_inner)), (outer_left, (left - w, y_outer))),
        piece(name, ((left, y_inner), (left, low)), ((left - w, y_outer), (left - w, low))),
        piece(name, (inner_right, (right, y_inner)), (outer_right, (right + w, y_outer))),
        piece(name, ((right, y_inner), (right, low)), ((right + w, y_outer), (right + w, low))),
    ]


def crossing_pieces(shape, crossing):
    """The TopMetal2 path and the TopMetal1 underpass of one crossing, on the top flat or mirrored to the bottom.

    The TopMetal2 path runs from the inner band's left part along a 45 degree diagonal to the outer band's
    right part, and the underpass is its mirror image, from the middle of the via pad on the outer band's
    left to the middle of the pad on the inner band's right.
    """
    w, pitch = shape.width, shape.pitch
    edge = shape.crossing_edge() * DBU
    half = on_grid(pitch / 2) * DBU
    corner = shape.crossing_corner() * DBU
    a = shape.apothem(crossing.inner)
    pad = via_pad(w)
    top = a + pitch

    stay = [
        (((-edge, a), (-half, a)), ((-edge, a + w), (-half - corner, a + w))),
        (((-half, a), (pitch - half, top)), ((-half - corner, a + w), (pitch - half - corner, top + w))),
        (((pitch - half, top), (edge, top)), ((pitch - half - corner, top + w), (edge, top + w))),
    ]
    dip = [
        (((-edge - pad / 2, top), (half - pitch, top)), ((-edge - pad / 2, top + w), (half + corner - pitch, top + w))),
        (((half - pitch, top), (half, a)), ((half + corner - pitch, top + w), (half + corner, a + w))),
        (((half, a), (edge + pad / 2, a)), ((half + corner, a + w), (edge + pad / 2, a + w))),
    ]
    found = [piece("TopMetal2", *sides) for sides in stay] + [piece("TopMetal1", *sides) for sides in dip]
    if crossing.side < 0:
        found = [mirrored(item) for item in found]
    return found


def idle_pads(shape, crossing):
    """The far half of each via pad of a crossing, in TopMetal2 and in TopMetal1, where no current runs."""
    w, edge, pad = shape.width, shape.crossing_edge() * DBU, via_pad(shape.width)
    a = shape.apothem(crossing.inner)
    top = a + shape.pitch
    boxes = [
        ("TopMetal2", -edge - pad / 2, -edge, top), ("TopMetal2", edge, edge + pad / 2, a),
        ("TopMetal1", -edge - pad, -edge - pad / 2, top), ("TopMetal1", edge + pad / 2, edge + pad, a),
    ]
    found = []
    for name, left, right, low in boxes:
        corners = ((left, low), (right, low), (right, low + w), (left, low + w))
        if crossing.side < 0:
            corners = tuple((x, -y) for x, y in corners)
        found.append((name, corners))
    return found


def mirrored(found):
    """found mirrored in the x axis."""
    side, other = (tuple((x, -y) for x, y in line) for line in (found.side, found.other))
    return Piece(side, other, found.bottom, found.thickness, found.resistivity, found.metal)
