"""Records of a TopMetal2 inductor and a shorted stub, and the cell that holds either one.

The coil lies in its IND marker with both ends on the marker's bottom edge, where the kit's LVS deck finds
the pins LA and LB. A p-tap guard ring keeps the keep-out around the coil, opened in the middle of its top
side so that it is no shorted turn. The ring runs close under the pins, where the leads leave the cell. A
stub is a one-turn coil sized by the length of its centre line, and with the ring ground return its LB end
goes down a via stack onto the ring.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from gamlay import record as check
from gamlay import xschem
from gamlay.geometry import STEP, cut_array, layer, pin, um
from gamlay.guard_ring import OPENING_MIN, GuardRing, check_ring_width
from gamlay.inductor.shape import PIN_DEPTH, TAN, Coil, least_inner, outer_diameter
from gamlay.kit import DBU, GRID, KIT, rule
from gamlay.xschem import Device

MODEL = "inductor"
SYMBOL = "gamlay_inductor.sym"
LEAD_SYMBOL = "gamlay_lead.sym"
# the text that the kit's LVS deck takes as an inductor2 in the IND marker
MARKER_TEXT = "inductor2"

WIDTH_MAX = 12.0
SPACING_MAX = 6.0
TURNS_MAX = 3
INNER_MAX = 200.0
LENGTH_MAX = 700.0
# the stub's end gap, TopMetal2's least space
STUB_SPACING = 2.0
DIAMETER_STEP = 0.01
EDGE = "the largest that sign-off judges as an edge cell"

# keep-out from the coil to the ring's inner edge, as a share of the outer diameter, and its least value
KEEP_OUT = 0.3
KEEP_OUT_MIN = 10.0
# from the pins to the ring's inner edge below them
UNDER_PINS = 1.0
# layers kept free of fill around the coil
NO_FILL = (
    "Activ.nofill", "GatPoly.nofill", "Metal1.nofill", "Metal2.nofill", "Metal3.nofill", "Metal4.nofill",
    "Metal5.nofill", "TopMetal1.nofill", "TopMetal2.nofill",
)
NO_FILL_SIDE = 390.0
GROUNDS = ("ring", "pin")
# height of the via stack's pad on the ring, enough for one TopVia2 with its enclosures
STACK = 2.0


def inductor_symbol():
    """gamlay's own xschem symbol of the inductor device: the kit's line, but with no m=."""
    line = "@spiceprefix@name @pinlist @model w=@w s=@s d=@d nr_r=@nr_r"
    template = "name=L1 model=inductor spiceprefix=X w=6e-6 s=2e-6 d=40e-6 nr_r=1"
    return xschem.symbol(MODEL, ("LA", "LB", "SUB"), kind="inductor", line=line, template=template)


def lead_symbol():
    """gamlay's xschem symbol of a straight TopMetal2 lead, simulated by the lead subcircuit of the coil model."""
    line = "@spiceprefix@name @pinlist lead l=@l w=@w"
    template = "name=W1 spiceprefix=X l=20e-6 w=6e-6"
    return xschem.symbol("lead", ("A", "B", "SUB"), kind="inductor", line=line, template=template)


def up_to(value, step):
    """value rounded up to a whole number of steps."""
    return round(math.ceil(value / step - 1e-9) * step, 6)


def keep_out(outer):
    """Space from the coil's outer edge to the ring on the left, top and right sides, in um on the grid."""
    return math.ceil(max(KEEP_OUT_MIN, KEEP_OUT * outer) / GRID - 1e-9) * GRID


def diameter_grid(value):
    return round(round(value / DIAMETER_STEP) * DIAMETER_STEP, 3)


def least_diameter(width, spacing, turns):
    """The least inner diameter that a record accepts, on its 0.01 um steps."""
    return up_to(least_inner(width, spacing, turns), DIAMETER_STEP)


@dataclass(frozen=True)
class Inductor:
    width: float = 6.0
    spacing: float = 2.0
    turns: int = 1
    inner: float = None
    outer: float = None
    ring_width: float = 0.5
    kit: str = KIT

    ports = ("LA", "LB", "SUB")

    def __post_init__(self):
        check.kit("Inductor", self.kit)
        for field, low, high in (("width", rule("TM2.a"), WIDTH_MAX), ("spacing", rule("TM2.b"), SPACING_MAX)):
            value = getattr(self, field)
            object.__setattr__(self, field, check.number("Inductor", field, value, low, high, why=EDGE))
            check.on_grid("Inductor", field, value)
        check.integer("Inductor", "turns", self.turns, 1, TURNS_MAX)
        check_ring_width("Inductor", self.ring_width)

        if (self.inner is None) == (self.outer is None):
            raise check.RecordError("Inductor", "inner", self.inner, "exactly one of inner and outer diameter")
        low = least_diameter(self.width, self.spacing, self.turns)
        ring = outer_diameter(self.width, self.spacing, 0.0, self.turns)
        room = "the crossings" if self.turns > 1 else "the pins"
        why = f"since {room} and the end gap need that room"
        if self.inner is not None:
            inner = check.number("Inductor", "inner", self.inner, low, INNER_MAX, why=why)
            check.on_grid("Inductor", "inner", inner, DIAMETER_STEP)
        else:
            outer = check.number("Inductor", "outer", self.outer, low + ring, INNER_MAX + ring, why=why)
            check.on_grid("Inductor", "outer", outer, DIAMETER_STEP)
            inner = diameter_grid(outer - ring)
        object.__setattr__(self, "inner", float(inner))
        object.__setattr__(self, "outer", float(diameter_grid(inner + ring)))

    @property
    def coil(self):
        return Coil(self.width, self.spacing, self.inner, self.turns)

    def device(self, nets):
        params = {
            "model": MODEL, "spiceprefix": "X", "w": f"{self.width:g}e-6", "s": f"{self.spacing:g}e-6",
            "d": f"{self.inner:g}e-6", "nr_r": self.turns,
        }
        return Device("L1", SYMBOL, params, nets, ports=("LA", "LB", "SUB"))

    def schematic(self):
        return [self.device({"LA": "LA", "LB": "LB", "SUB": "SUB"})]

    def draw(self, layout, name):
        return draw_cell(layout, name, self.coil, self.ring_width, grounded=False)


@dataclass(frozen=True)
class Stub:
    """A shorted stub: a one-turn coil whose centre line, from end to end, is length um long."""

    length: float = 200.0
    width: float = 6.0
    ground: str = "ring"
    ring_width: float = 0.5
    kit: str = KIT

    def __post_init__(self):
        check.kit("Stub", self.kit)
        width = check.number("Stub", "width", self.width, rule("TM2.a"), WIDTH_MAX, why=EDGE)
        check.on_grid("Stub", "width", width)
        object.__setattr__(self, "width", width)
        check.choice("Stub", "ground", self.ground, GROUNDS)
        check_ring_width("Stub", self.ring_width)
        low = up_to(self.length_of(least_diameter(width, STUB_SPACING, 1)), DIAMETER_STEP)
        why = f"{EDGE}, and the least whose loop leaves room for the pins"
        object.__setattr__(self, "length", check.number("Stub", "length", self.length, low, LENGTH_MAX, why=why))
        check.on_grid("Stub", "length", self.length, DIAMETER_STEP)

    @property
    def ports(self):
        return ("LA", "SUB") if self.ground == "ring" else ("LA", "LB", "SUB")

    @property
    def inner(self):
        """The inner diameter whose centre line comes nearest to length."""
        return diameter_grid(2 * ((self.length + STUB_SPACING) / (16 * TAN) - self.width / 2))

    def length_of(self, inner):
        return 16 * TAN * (inner + self.width) / 2 - STUB_SPACING

    @property
    def coil(self):
        return Coil(self.width, STUB_SPACING, self.inner, 1)

    def schematic(self):
        inductor = Inductor(width=self.width, spacing=STUB_SPACING, inner=self.inner, ring_width=self.ring_width)
        return [inductor.device({"LA": "LA", "LB": "SUB" if self.ground == "ring" else "LB", "SUB": "SUB"})]

    def draw(self, layout, name):
        return draw_cell(layout, name, self.coil, self.ring_width, grounded=self.ground == "ring")


def guard_ring(coil, ring_width):
    """The ring at the keep-out on three sides and close under the pins, open in its top side."""
    box = coil.box
    side = um(keep_out(coil.outer))
    below = um(PIN_DEPTH) + um(UNDER_PINS)
    inside = db.Box(box.left - side, box.bottom - below, box.right + side, box.top + side)
    return GuardRing(
        box=tuple(v * DBU for v in (inside.left, inside.bottom, inside.right, inside.top)), width=ring_width,
        opening=OPENING_MIN,
    )


def outline(coil, ring_width):
    """The cell's outline, the ring's outer edge, in database units with the coil's centre at the origin."""
    return guard_ring(coil, ring_width).outer


def draw_cell(layout, name, coil, ring_width, grounded):
    """The coil with its markers, pins, keep-out and guard ring; grounded ties LB to the ring."""
    cell = layout.create_cell(name)
    for metal, region in coil.shapes.items():
        cell.shapes(layer(layout, metal)).insert(region)

    # recognition by the kit's LVS deck
    box = coil.box
    cell.shapes(layer(layout, "IND")).insert(box)
    cell.shapes(layer(layout, "NoRCX")).insert(box)
    cell.shapes(layer(layout, "TEXT")).insert(db.Text(MARKER_TEXT, db.Trans(box.center())))
    stubs = coil.pin_boxes()
    reach = um(PIN_DEPTH)
    for text, stub in zip(("LA", "LB"), stubs):
        cell.shapes(layer(layout, "TopMetal2")).insert(stub)
        cell.shapes(layer(layout, "IND.pin")).insert(db.Box(stub.left, stub.bottom, stub.right, stub.top + reach))
        cell.shapes(layer(layout, "IND.text")).insert(db.Text(text, db.Trans(db.Point(stub.center().x, stub.top))))

    # keep-out and ring
    ring = guard_ring(coil, ring_width)
    inside = ring.inner
    ring.paint(layout, cell)
    # as in the kit's own inductor, so that the deck's substrate terminal meets the p-well at the marker's edge
    cell.shapes(layer(layout, "PWell.block")).insert(box)
    # GFil.i allows a no-fill marker of at most 400 um on a side, so the markers stop short of that
    keep = min(inside.right - box.right, inside.top - box.top, max(0, (um(NO_FILL_SIDE) - box.width()) // 2))
    keep = keep // STEP * STEP
    no_fill = box.enlarged(keep, keep) & inside
    for marker in NO_FILL:
        cell.shapes(layer(layout, marker)).insert(no_fill)

    left, right = stubs
    pin(cell, layout, "TopMetal2", "LA", left)
    if grounded:
        ground_return(layout, cell, right, ring.outer)
    else:
        pin(cell, layout, "TopMetal2", "LB", right)
    return cell


def ground_return(layout, cell, stub, outline):
    """LB's stub carried down over the ring's bottom side, and a via stack from it onto the ring's Metal1."""
    lead = db.Box(stub.left, outline.bottom, stub.right, stub.top)
    cell.shapes(layer(layout, "TopMetal2")).insert(lead)
    pad = db.Box(stub.left, outline.bottom, stub.right, outline.bottom + um(STACK))
    for metal in ("TopMetal1", "Metal5", "Metal4", "Metal3", "Metal2", "Metal1"):
        cell.shapes(layer(layout, metal)).insert(pad)
    for via, size, space, enclosure in stack_cuts():
        for cut in cut_array(pad, um(size), um(space), um(space), (um(enclosure),) * 4):
            cell.shapes(layer(layout, via)).insert(cut)



def stack_cuts():
    """(via layer, size, space, enclosure) of each via between TopMetal2 and Metal1, from the kit's rules."""
    lower = [(f"Via{n}", rule("Vn.a"), rule("Vn.b1"), rule("Vn.c1")) for n in (1, 2, 3, 4)]
    return [
        ("TopVia2", rule("TV2.a"), rule("TV2.b"), max(rule("TV2.c"), rule("TV2.d"))),
        ("TopVia1", rule("TV1.a"), rule("TV1.b"), max(rule("TV1.c"), rule("TV1.d"))),
    ] + lower
