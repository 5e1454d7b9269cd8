"""Coils read back out of a GDS, measured the way the kit's LVS deck measures them.

Each IND marker that holds the text inductor2 is one coil, whose core is its TopMetal2 and TopMetal1. The
width is the least width of the core's TopMetal2, the spacing the least space between its pieces, the turns
the number of those pieces, and the inner diameter the core's width less the turns and spaces across it.
A one-turn coil's centre line is read from its one TopMetal2 piece, midway between the outer and the inner
edge, for the Neumann integral.
"""

from dataclasses import dataclass

import klayout.db as db

from gamlay.geometry import layer
from gamlay.inductor import trace
from gamlay.inductor.coil import MARKER_TEXT
from gamlay.inductor.shape import PIN_DEPTH, Coil
from gamlay.kit import DBU
from gamlay.readback import ReadbackError, load, top_cell

# the deck's measuring limits: edges facing each other over at least this projection, in database units
PROJECTION = 10
# area in um2 by which a coil's trace may differ from its drawn metal, from rounding to the database unit
SLIVER = 0.01


@dataclass(frozen=True)
class DrawnCoil:
    width: float
    spacing: float
    inner: float
    turns: int
    box: tuple
    pieces: tuple
    metal: dict = None

    @property
    def centre(self):
        return ((self.box[0] + self.box[2]) / 2, (self.box[1] + self.box[3]) / 2)

    def centre_line(self):
        """Points of a one-turn coil's centre line in um, from one end to the other."""
        if self.turns != 1:
            raise ReadbackError(f"the coil at {self.box} has {self.turns} turns; only a one-turn centre line is read")
        return midline(self.pieces[0])


def coils(path, cell=None):
    """Every coil in the flattened cell, lowest first."""
    layout = load(path)
    top = top_cell(layout, cell)
    markers = db.Region(top.begin_shapes_rec(layer(layout, "IND"))).merged()
    texts = db.Texts(top.begin_shapes_rec(layer(layout, "TEXT")))
    metal2 = db.Region(top.begin_shapes_rec(layer(layout, "TopMetal2")))
    metal1 = db.Region(top.begin_shapes_rec(layer(layout, "TopMetal1")))

    found = []
    for marker in markers.each():
        inside = db.Region(marker)
        if not any(text.string.lower().startswith(MARKER_TEXT) for text in texts.interacting(inside).each()):
            continue
        place = f"at {marker.bbox().left * DBU:g},{marker.bbox().bottom * DBU:g}"
        pieces = (metal2 & inside).merged()
        if pieces.is_empty():
            raise ReadbackError(f"the inductor marker {place} holds no TopMetal2")
        core = (pieces + (metal1 & inside)).merged()
        if core.count() != 1:
            raise ReadbackError(f"the inductor {place} is {core.count()} pieces of TopMetal2 and TopMetal1, not one")
        turns = pieces.count()
        width = least(pieces.width_check(marker.bbox().width(), False, db.Metrics.Projection, None, PROJECTION),
                      f"the inductor {place} has no width")
        if turns > 1:
            spacing = least(pieces.space_check(marker.bbox().width(), False, db.Metrics.Projection, None, PROJECTION),
                            f"the inductor {place} has no space between its turns")
        else:
            spacing = gap(pieces, place)
        box = core.bbox()
        inner = box.width() - 2 * (turns - 1) * spacing - 2 * turns * width
        if inner <= 0:
            raise ReadbackError(f"the inductor {place} leaves no inner diameter")
        found.append(DrawnCoil(
            round(width * DBU, 4), round(spacing * DBU, 4), round(inner * DBU, 4), turns,
            tuple(round(v * DBU, 4) for v in (box.left, box.bottom, box.right, box.top)),
            tuple(pieces.each()),
            {"TopMetal2": (metal2 & inside.sized(1)).merged() + pin_metal(metal2, marker), "TopMetal1": metal1 & inside},
        ))
    return sorted(found, key=lambda coil: (coil.box[1], coil.box[0]))


def least(pairs, message):
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        raise ReadbackError(message)
    return min(distances)


def gap(pieces, place):
    """The space between the two ends of a one-turn coil: its polygon's space to itself."""
    pairs = pieces.notch_check(pieces.bbox().width(), False, db.Metrics.Projection, None, PROJECTION)
    return least(pairs, f"the one-turn inductor {place} has no gap between its ends")


def midline(polygon):
    """The centre line of a trace of even width: midpoints of its outer and inner edges' corners, in um.

    The trace's two ends are the edges where the outline turns back on itself, each between two edges of
    opposite direction. The corners between them pair off, one on each side of the trace.
    """
    if polygon.holes():
        raise ReadbackError("a trace with a hole has no one centre line")
    points = list(polygon.each_point_hull())
    count = len(points)
    directions = [unit(points[i], points[(i + 1) % count]) for i in range(count)]
    ends = [i for i in range(count)
            if dot(directions[(i - 1) % count], directions[(i + 1) % count]) < -0.999]
    if len(ends) != 2:
        raise ReadbackError(f"the trace has {len(ends)} ends, not 2")
    first, second = ends
    side = [points[(first + 1 + k) % count] for k in range((second - first) % count)]
    other = [points[(second + 1 + k) % count] for k in range((first - second) % count)]
    if len(side) != len(other):
        raise ReadbackError("the trace's two sides have unequal numbers of corners")
    return [((a.x + b.x) / 2 * DBU, (a.y + b.y) / 2 * DBU) for a, b in zip(side, reversed(other))]


def unit(start, end):
    dx, dy = end.x - start.x, end.y - start.y
    length = (dx * dx + dy * dy) ** 0.5
    return dx / length, dy / length


def dot(u, v):
    return u[0] * v[0] + u[1] * v[1]


def pin_metal(metal2, marker):
    """The TopMetal2 of the pin stubs just below the marker's bottom edge."""
    box = marker.bbox()
    below = db.Box(box.left, box.bottom - round(PIN_DEPTH / DBU), box.right, box.bottom)
    return (metal2 & db.Region(below)).merged()


def region(boxes):
    found = db.Region()
    for corners in boxes:
        found.insert(db.Polygon([db.Point(round(x / DBU), round(y / DBU)) for x, y in corners]))
    return found.merged()


def traces(path, cell=None):
    """(coil, trace) of every coil in the cell, each trace placed where its coil is drawn.

    The trace is built from the read-back w, s, d and turns with the drawing's own geometry, and it is
    refused unless its pieces and idle pads cover exactly the coil's drawn TopMetal2 (with the pin stubs)
    and TopMetal1, so that the solve sees the shape as drawn.
    """
    found = []
    for drawn in coils(path, cell):
        place = f"at {drawn.box[0]:g},{drawn.box[1]:g}"
        rebuilt = trace.coil(Coil(drawn.width, drawn.spacing, drawn.inner, drawn.turns)).moved(*drawn.centre)
        for name in ("TopMetal2", "TopMetal1"):
            mine = region([found_piece.corners for found_piece in rebuilt.pieces if found_piece.metal == name]
                          + [corners for metal, corners in rebuilt.idle if metal == name])
            drawn_metal = drawn.metal[name].merged()
            difference = (mine ^ drawn_metal).area() * DBU * DBU
            if difference > SLIVER:
                raise trace.TraceError(f"the {name} of the inductor {place} differs from the trace of its read-back "
                                       f"w, s, d and turns by {difference:.3g} um2")
        found.append((drawn, rebuilt))
    return found
