"""The p-tap guard ring: a contacted Activ ring in pSD with Metal1 over it, tied to the substrate port."""

from dataclasses import dataclass

import klayout.db as db

from gamlay import record as check
from gamlay.geometry import cut_array, layer, pin, um
from gamlay.kit import KIT, RULES

WIDTH_MIN = round(RULES["Cnt.a"] + 2 * RULES["Cnt.c"], 3)
WIDTH_MAX = 10.0
SIDE_MIN = 1.0
SIDE_MAX = 2000.0


@dataclass(frozen=True)
class GuardRing:
    box: tuple = (0.0, 0.0, 10.0, 10.0)
    width: float = 0.5
    kind: str = "ptap"
    port: str = "SUB"
    kit: str = KIT

    def __post_init__(self):
        check.kit("GuardRing", self.kit)
        check.choice("GuardRing", "kind", self.kind, ("ptap",))
        if not isinstance(self.box, (tuple, list)) or len(self.box) != 4:
            raise check.RecordError("GuardRing", "box", self.box, "four numbers (x0, y0, x1, y1) in um")
        for value in self.box:
            check.number("GuardRing", "box", value, -SIDE_MAX, SIDE_MAX)
            check.on_grid("GuardRing", "box", value)
        x0, y0, x1, y1 = self.box
        check.number("GuardRing", "box width", x1 - x0, SIDE_MIN, SIDE_MAX)
        check.number("GuardRing", "box height", y1 - y0, SIDE_MIN, SIDE_MAX)
        check.number("GuardRing", "width", self.width, WIDTH_MIN, WIDTH_MAX)
        check.on_grid("GuardRing", "width", self.width)
        check.name("GuardRing", "port", self.port)

    @property
    def inner(self):
        return db.Box(*(um(v) for v in self.box))

    @property
    def outer(self):
        return self.inner.enlarged(um(self.width), um(self.width))

    def draw(self, layout, cell):
        inner, outer = self.inner, self.outer
        ring = db.Region(outer) - db.Region(inner)
        implant = um(RULES["pSD.c1"])
        cell.shapes(layer(layout, "Activ")).insert(ring)
        cell.shapes(layer(layout, "Metal1")).insert(ring)
        cell.shapes(layer(layout, "pSD")).insert(
            db.Region(outer.enlarged(implant, implant)) - db.Region(inner.enlarged(-implant, -implant))
        )

        # contacts, the side columns kept a contact space clear of the rows
        size, space, enclosure = um(RULES["Cnt.a"]), um(RULES["Cnt.b"]), um(RULES["Cnt.c"])
        joint = space - enclosure
        rows = [
            db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
        ]
        columns = [
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top),
        ]
        contacts = cell.shapes(layer(layout, "Cont"))
        for side in rows:
            for cut in cut_array(side, size, space, enclosure, enclosure):
                contacts.insert(cut)
        for side in columns:
            for cut in cut_array(side, size, space, enclosure, joint):
                contacts.insert(cut)

        pin(cell, layout, "Metal1", self.port, columns[0])
        return outer
