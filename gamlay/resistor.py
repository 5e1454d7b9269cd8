"""A string of the kit's rppd or rsil resistors, side by side in a p-tap guard ring, joined in series or parallel.

Each segment is one kit PCell of its own length, with no bends. The segments abut outline to outline, and
their pSD and EXTBlock are filled across the row so that no narrow notch is left between neighbours. Our
own Metal1 straps join the segments' contact heads, and a dummy segment at each end has both heads tied
to the ring.
"""

from dataclasses import dataclass

import klayout.db as db

from gamlay import record as check
from gamlay.geometry import layer, pin, um
from gamlay.guard_ring import check_ring_width, enclose
from gamlay.kit import DBU, KIT, KitError, pcell_library, rule
from gamlay.xschem import Device


@dataclass(frozen=True)
class Kind:
    pcell: str
    model: str
    symbol: str
    fills: tuple


KINDS = {
    "rppd": Kind(pcell="rppd", model="rppd", symbol="sg13g2_pr/rppd.sym", fills=("pSD", "EXTBlock")),
    "rsil": Kind(pcell="rsil", model="rsil", symbol="sg13g2_pr/rsil.sym", fills=("EXTBlock",)),
}

WIDTH_MIN = 0.5
WIDTH_MAX = 10.0
LENGTH_MIN = 0.5
LENGTH_MAX = 50.0
COUNT_MAX = 16
CONNECTIONS = ("series", "parallel")
EDGE = "the largest that sign-off judges as an edge cell"


def ring_gap():
    """Space from the segments' outline to the ring: the ring's pSD must keep EXTB.c from any EXTBlock."""
    return rule("EXTB.c") + rule("pSD.c1")


@dataclass(frozen=True)
class ResistorString:
    kind: str = "rppd"
    width: float = 0.5
    length: float = 5.0
    count: int = 1
    connection: str = "series"
    dummies: bool = False
    ring_width: float = 0.5
    kit: str = KIT

    ports = ("PLUS", "MINUS", "SUB")

    def __post_init__(self):
        check.kit("ResistorString", self.kit)
        check.choice("ResistorString", "kind", self.kind, tuple(KINDS))
        for field, low, high in (("width", WIDTH_MIN, WIDTH_MAX), ("length", LENGTH_MIN, LENGTH_MAX)):
            value = getattr(self, field)
            object.__setattr__(self, field, check.number("ResistorString", field, value, low, high, why=EDGE))
            check.on_grid("ResistorString", field, value)
        check.integer("ResistorString", "count", self.count, 1, COUNT_MAX)
        check.choice("ResistorString", "connection", self.connection, CONNECTIONS)
        check.flag("ResistorString", "dummies", self.dummies)
        check_ring_width("ResistorString", self.ring_width)

    @property
    def spec(self):
        return KINDS[self.kind]

    @property
    def segments(self):
        """Every segment from left to right, True where it is a dummy."""
        ends = [True] if self.dummies else []
        return ends + [False] * self.count + ends

    def nets(self):
        """The two nets of each active segment, from left to right: PLUS first, MINUS last."""
        if self.connection == "parallel" or self.count == 1:
            return [("PLUS", "MINUS")] * self.count
        inner = [f"N{i}" for i in range(1, self.count)]
        chain = ["PLUS"] + inner + ["MINUS"]
        return list(zip(chain, chain[1:]))

    def schematic(self):
        params = {
            "model": self.spec.model, "spiceprefix": "X", "w": f"{self.width:g}e-6", "l": f"{self.length:g}e-6",
            "body": "SUB", "b": 0, "m": 1,
        }
        devices = []
        for i, (plus, minus) in enumerate(self.nets()):
            devices.append(Device(f"R{i + 1}", self.spec.symbol, params, {"P": plus, "M": minus}))
        if self.dummies:
            for i in range(2):
                devices.append(Device(f"RD{i + 1}", self.spec.symbol, params, {"P": "SUB", "M": "SUB"}))
        return devices

    def draw(self, layout, name):
        cell = layout.create_cell(name)
        params = {"w": f"{self.width:.3f}u", "l": f"{self.length:.3f}u"}
        pcell = layout.create_cell(self.spec.pcell, pcell_library().name(), params)
        if pcell is None:
            raise KitError(f"PCell {self.spec.pcell} could not be made")
        outline = pcell.bbox()
        bottom, top = heads(layout, pcell)

        gap = um(ring_gap())
        start = um(self.ring_width) + gap
        moves = []
        for i in range(len(self.segments)):
            move = db.Trans(start - outline.left + i * outline.width(), start - outline.bottom)
            cell.insert(db.CellInstArray(pcell.cell_index(), move))
            moves.append(move)
        row = db.Box(start, start, start + len(moves) * outline.width(), start + outline.height())

        # pSD and EXTBlock across the row
        for fill in self.spec.fills:
            shapes = db.Region(pcell.begin_shapes_rec(layer(layout, fill)))
            first, last = moves[0] * shapes.bbox(), moves[-1] * shapes.bbox()
            cell.shapes(layer(layout, fill)).insert(first + last)

        inner = enclose(layout, cell, row, self.ring_width, gap)
        metal = cell.shapes(layer(layout, "Metal1"))

        active = [move for move, dummy in zip(moves, self.segments) if not dummy]
        if self.connection == "parallel":
            plus = active[0] * bottom + active[-1] * bottom
            minus = active[0] * top + active[-1] * top
            metal.insert(plus)
            metal.insert(minus)
        else:
            for i, (left, right) in enumerate(zip(active, active[1:])):
                head = top if i % 2 == 0 else bottom
                metal.insert(left * head + right * head)
            plus = active[0] * bottom
            minus = active[-1] * (top if self.count % 2 else bottom)
        pin(cell, layout, "Metal1", "PLUS", plus)
        pin(cell, layout, "Metal1", "MINUS", minus)

        # dummies' heads to the ring
        if self.dummies:
            for head in (bottom, top):
                left = moves[0] * head
                right = moves[-1] * head
                metal.insert(db.Box(inner.left, left.bottom, left.right, left.top))
                metal.insert(db.Box(right.left, right.bottom, inner.right, right.top))
        return cell


def heads(layout, pcell):
    """The Metal1 pin boxes of a resistor PCell's two contact heads, lower first."""
    boxes = sorted(
        (shape.box for shape in pcell.shapes(layer(layout, "Metal1.pin")).each() if shape.is_box()),
        key=lambda box: box.bottom,
    )
    if len(boxes) != 2 or boxes[0].top >= boxes[1].bottom:
        found = [f"{box.left * DBU},{box.bottom * DBU}" for box in boxes]
        raise KitError(f"{pcell.name}: Metal1 pins at {found}, expected one head below the body and one above")
    return boxes
