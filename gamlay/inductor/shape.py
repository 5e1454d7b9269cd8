"""The drawn shape of a symmetric octagonal coil on TopMetal2, and its centre line.

Turns are concentric octagons with their flat sides on the axes, each split into a left and a right half.
The halves of neighbouring turns change places at a crossing on a top or bottom flat, where one path stays
on TopMetal2 and the other dips to a TopMetal1 underpass through TopVia2 arrays. Crossings alternate
between the top and the bottom flat, starting with the outer pair at the top, and the two ends leave the
outer turn's bottom flat through a gap of one spacing. Each underpass splits the TopMetal2 once, so a coil
of n turns has n pieces of TopMetal2, and the kit's LVS deck counts its turns from them.
"""

import math
from dataclasses import dataclass
from functools import cached_property

import klayout.db as db

from gamlay.geometry import STEP, um
from gamlay.kit import DBU, GRID, rule

TAN = math.tan(math.pi / 8)
ROOT2 = math.sqrt(2.0)

# the TopMetal2 stub below the IND edge that carries each end's pin
PIN_DEPTH = 1.0


def on_grid(value):
    step = GRID / DBU
    return int(round(value / DBU / step) * step)


def up_to_grid(value):
    step = GRID / DBU
    return int(math.ceil(value / DBU / step - 1e-9) * step)


def gap_edges(spacing):
    """(left, right) edges of the end gap in database units, on the grid and spacing apart.

    A spacing of an odd number of grid steps can't be split evenly about the axis, so the gap's right
    edge then lies one half step further from the axis than its left edge.
    """
    left = -(um(spacing) // 2 // STEP) * STEP
    return left, left + um(spacing)


def cut_rules():
    """TopVia2's size, space and the greater of the two metals' enclosures, in um."""
    return rule("TV2.a"), rule("TV2.b"), max(rule("TV2.c"), rule("TV2.d"))


def cuts_across(width):
    """TopVia2 cuts that fit across a band of width um, at least one."""
    size, space, enclosure = cut_rules()
    return max(1, int((width - 2 * enclosure + space) / (size + space) + 1e-9))


def via_pad(width):
    """Length along the band of a square TopVia2 array as wide as the band allows, in um."""
    size, space, enclosure = cut_rules()
    count = cuts_across(width)
    return count * size + (count - 1) * space + 2 * enclosure


def crossing_offset(width, spacing):
    """Half width of a crossing's window, where the TopMetal2 ends of the underpass path stop, in um.

    At this offset the corner of the outer band's end keeps one spacing from the diagonal that passes it.
    The drawing rounds it up to the grid (Coil.crossing_edge).
    """
    return (width + spacing) * (ROOT2 - 0.5)


def least_inner(width, spacing, turns):
    """The least inner diameter in um that the crossings and the end gap leave room for."""
    if turns == 1:
        # both pin stubs and the gap under the outer edge of the bottom flat
        return (spacing + 2 * width) / TAN - 2 * width
    # a crossing's window and via pads on the inner flat of the innermost pair, with two grid steps that
    # the drawing's rounding can add to the window
    return 2 * (crossing_offset(width, spacing) + via_pad(width) + 2 * GRID) / TAN


def outer_diameter(width, spacing, inner, turns):
    return inner + 2 * turns * width + 2 * (turns - 1) * spacing


@dataclass(frozen=True)
class Crossing:
    """Where turns inner and inner + 1 change places: side is +1 for the top flat and -1 for the bottom."""

    inner: int
    side: int


@dataclass(frozen=True)
class Coil:
    """A coil of width, spacing and inner diameter (flat to flat) in um, centred on the origin."""

    width: float
    spacing: float
    inner: float
    turns: int

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def outer(self):
        return outer_diameter(self.width, self.spacing, self.inner, self.turns)

    def apothem(self, turn):
        """Distance from the centre to the inner edge of turn's flat sides, turn 0 innermost, in um."""
        return self.inner / 2 + turn * self.pitch

    @property
    def crossings(self):
        found = []
        side = 1
        for inner in reversed(range(self.turns - 1)):
            found.append(Crossing(inner, side))
            side = -side
        return found

    # drawing, in database units

    @cached_property
    def shapes(self):
        """{'TopMetal2': Region, 'TopMetal1': Region, 'TopVia2': Region} of the coil, in database units."""
        top2, top1, vias = db.Region(), db.Region(), db.Region()
        edges = self.diagonals()
        for turn in range(self.turns):
            inner = um(self.apothem(turn))
            outer = inner + um(self.width)
            top2 += db.Region(octagon(outer, edges[2 * turn + 1])) - db.Region(octagon(inner, edges[2 * turn]))

        # the end gap on the outer turn's bottom flat
        low = -um(self.apothem(self.turns - 1)) - um(self.width)
        left, right = gap_edges(self.spacing)
        top2 -= db.Region(db.Box(left, low - 1, right, low + um(self.width) + 1))

        for crossing in self.crossings:
            stay, dip, pads = self.crossing_shapes(crossing)
            top2 -= self.window(crossing)
            top2 += stay
            top1 += dip
            vias += pads
        return {"TopMetal2": top2.merged(), "TopMetal1": top1.merged(), "TopVia2": vias}

    def diagonals(self):
        """Where each octagon edge's 45 degree sides lie, as apothem plus corner, inner edge of turn 0 first.

        The corners can't lie exactly on the grid, so each is rounded outwards from the edge before it
        just enough that no band is narrower than the width and no gap narrower than the spacing.
        """
        found = []
        width, spacing = self.width * ROOT2, self.spacing * ROOT2
        for turn in range(self.turns):
            inner = um(self.apothem(turn))
            if found:
                found.append(inner + up_to_grid((found[-1] - inner) * DBU + spacing))
            else:
                found.append(inner + on_grid(inner * TAN * DBU))
            outer = inner + um(self.width)
            found.append(outer + up_to_grid((found[-1] - outer) * DBU + width))
        return found

    def crossing_edge(self):
        """Half width of each crossing's window in database units, from the drawn diagonal's corner."""
        pitch, corner = um(self.pitch), self.crossing_corner()
        half = on_grid(pitch / 2 * DBU)
        spacing = self.spacing * ROOT2
        return max(
            up_to_grid((half + corner - um(self.spacing)) * DBU + spacing),
            up_to_grid((um(self.width) - half) * DBU + spacing),
        )

    def crossing_corner(self):
        """How far the diagonal's upper edge starts left of its lower one, so that it is at least w wide."""
        return up_to_grid(self.width * (ROOT2 - 1))

    def window(self, crossing):
        """The part of both bands that a crossing replaces."""
        edge = self.crossing_edge()
        inner = um(self.apothem(crossing.inner))
        box = db.Box(-edge, inner - 1, edge, inner + um(self.pitch + self.width) + 1)
        return db.Region(box if crossing.side > 0 else flip(box))

    def crossing_shapes(self, crossing):
        """The TopMetal2 path, the TopMetal1 underpass and the via cuts of one crossing.

        On the top flat, with the inner band's inner edge at a: the TopMetal2 path joins the inner band's
        left part to the outer band's right part along a 45 degree diagonal of width w, and the underpass
        is its mirror image, joining the outer band's left part to the inner band's right part.
        """
        width, pitch = um(self.width), um(self.pitch)
        edge = self.crossing_edge()
        half = on_grid(pitch / 2 * DBU)
        corner = self.crossing_corner()
        a = um(self.apothem(crossing.inner))
        stay = db.Polygon([
            db.Point(-edge, a), db.Point(-half, a), db.Point(pitch - half, a + pitch), db.Point(edge, a + pitch),
            db.Point(edge, a + pitch + width), db.Point(pitch - half - corner, a + pitch + width),
            db.Point(-half - corner, a + width), db.Point(-edge, a + width),
        ])
        mirror = db.Trans(db.Trans.M90)
        pad = um(via_pad(self.width))
        left_pad = db.Box(-edge - pad, a + pitch, -edge, a + pitch + width)
        right_pad = db.Box(edge, a, edge + pad, a + width)
        dip = db.Region(stay.transformed(mirror)) + db.Region(left_pad) + db.Region(right_pad)
        vias = via_array(left_pad) + via_array(right_pad)
        top2 = db.Region(stay)
        if crossing.side < 0:
            top2, dip, vias = (region.transformed(db.Trans(db.Trans.M0)) for region in (top2, dip, vias))
        return top2, dip.merged(), vias

    @property
    def box(self):
        """The coil's own bounding box, which is the IND marker, in database units."""
        half = um(self.outer / 2)
        return db.Box(-half, -half, half, half)

    def pin_boxes(self):
        """(LA, LB) TopMetal2 stubs below the outer turn's bottom flat, in database units."""
        bottom = -um(self.outer / 2)
        (gap_left, gap_right), width, depth = gap_edges(self.spacing), um(self.width), um(PIN_DEPTH)
        left = db.Box(gap_left - width, bottom - depth, gap_left, bottom)
        right = db.Box(gap_right, bottom - depth, gap_right + width, bottom)
        return left, right

    # centre line, in um

    def half_turns(self):
        """(turn, half, flat) for each half turn from LA to LB, where the half turn ends on flat.

        half is -1 for the left half and +1 for the right, flat +1 for the top and -1 for the bottom. The
        path runs inwards through one crossing after another, across the innermost turn's closed flat, and
        out again through the other path of each crossing.
        """
        order = [(self.turns - 1, -1, 1)]
        inwards = True
        while True:
            turn, half, flat = order[-1]
            if inwards and turn == 0:
                inwards = False
                order.append((0, -half, -flat))
                continue
            if not inwards and turn == self.turns - 1:
                return order
            order.append((turn - 1 if inwards else turn + 1, -half, -flat))

    def centre_line(self):
        """The coil's centre line from LA to LB, as points in um, underpasses included.

        Each crossing is taken as the diagonal between the centre lines of its two bands, and every piece
        is taken as lying in one plane.
        """
        radius = self.apothem(self.turns - 1) + self.width / 2
        left, right = (edge * DBU for edge in gap_edges(self.spacing))
        points = [(left, -radius)]
        order = self.half_turns()
        for index, (turn, half, flat) in enumerate(order):
            here = self.apothem(turn) + self.width / 2
            points += half_turn(here, half, flat)
            if index + 1 < len(order):
                following = order[index + 1][0]
                if following != turn:
                    there = self.apothem(following) + self.width / 2
                    points += crossing_line(here, there, half, flat, self.pitch, self.width)
        points.append((right, -radius))
        return points


def octagon(apothem, diagonal):
    """An octagon with its flat sides on the axes at apothem and its 45 degree sides where x + y = diagonal.

    Both are in database units; a regular octagon has diagonal = apothem (1 + tan(pi/8)).
    """
    corner = diagonal - apothem
    points = [
        (corner, apothem), (-corner, apothem), (-apothem, corner), (-apothem, -corner),
        (-corner, -apothem), (corner, -apothem), (apothem, -corner), (apothem, corner),
    ]
    return db.Polygon([db.Point(x, y) for x, y in points])


def flip(box):
    return db.Box(box.left, -box.top, box.right, -box.bottom)


def via_array(pad):
    """A square array of TopVia2 cuts centred in pad."""
    count = cuts_across(pad.height() * DBU)
    size, space, _ = (um(value) for value in cut_rules())
    span = count * size + (count - 1) * space
    x0 = pad.left + on_grid((pad.width() - span) / 2 * DBU)
    y0 = pad.bottom + on_grid((pad.height() - span) / 2 * DBU)
    region = db.Region()
    for i in range(count):
        for j in range(count):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            region.insert(db.Box(x, y, x + size, y + size))
    return region


def half_turn(radius, half, flat):
    """The four corners of one half of a turn, in the order of a path that ends on flat."""
    corner = radius * TAN
    points = [(half * corner, -radius), (half * radius, -corner), (half * radius, corner), (half * corner, radius)]
    return points if flat > 0 else points[::-1]


def crossing_line(here, there, half, flat, pitch, width):
    """Centre line of a crossing's diagonal, from the band at radius here on side half to the band at there.

    The TopMetal2 diagonal joins the inner band's left part to the outer band's right part, and the
    underpass joins the outer band's left part to the inner band's right part.
    """
    step = width * (ROOT2 - 1) / 2
    inner, outer = min(here, there), max(here, there)
    if (here < there) == (half < 0):
        left, right = (-pitch / 2 - step, flat * inner), (pitch / 2 - step, flat * outer)
    else:
        left, right = (-pitch / 2 + step, flat * outer), (pitch / 2 + step, flat * inner)
    return [left, right] if half < 0 else [right, left]
