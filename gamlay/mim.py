"""An array of the kit's cap_cmim units in parallel, in a p-tap guard ring.

The units are placed at the least MIM space (Mim.b), so their own Metal5 bottom plates overlap. One
Metal5 plate joins the bottom plates and runs out below the array as the MINUS port, and one TopMetal1
plate over the whole array joins the top plates, which each unit reaches through its own TopVia1 cuts.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from gamlay import record as check
from gamlay.geometry import STEP, layer, pin, um
from gamlay.guard_ring import RING_GAP, check_ring_width, enclose
from gamlay.kit import KIT, KitError, pcell_library, rule
from gamlay.xschem import Device

SIDE_MAX = 30.0
UNITS_MAX = 8
# the bottom plate's port strip, wide enough for a TopVia1 or Via4 landing
PORT = 2.0
EDGE = "the largest that sign-off judges as an edge cell"


@dataclass(frozen=True)
class MimArray:
    width: float = 10.0
    length: float = 10.0
    rows: int = 1
    columns: int = 1
    ring_width: float = 0.5
    kit: str = KIT

    ports = ("PLUS", "MINUS", "SUB")

    def __post_init__(self):
        check.kit("MimArray", self.kit)
        side_min = rule("Mim.a")
        for field in ("width", "length"):
            value = getattr(self, field)
            object.__setattr__(self, field, check.number("MimArray", field, value, side_min, SIDE_MAX, why=EDGE))
            check.on_grid("MimArray", field, value)
        area_min = rule("Mim.f")
        if self.width * self.length < area_min - 1e-9:
            raise check.RecordError(
                "MimArray", "width * length", round(self.width * self.length, 6),
                f"at least {area_min} um2, the least MIM area (Mim.f)",
            )
        check.integer("MimArray", "rows", self.rows, 1, UNITS_MAX)
        check.integer("MimArray", "columns", self.columns, 1, UNITS_MAX)
        check_ring_width("MimArray", self.ring_width)

    @property
    def units(self):
        return self.rows * self.columns

    def schematic(self):
        params = {"model": "cap_cmim", "spiceprefix": "X", "w": f"{self.width:g}e-6", "l": f"{self.length:g}e-6", "m": 1}
        return [
            Device(f"C{i + 1}", "sg13g2_pr/cap_cmim.sym", params, {"c0": "PLUS", "c1": "MINUS"})
            for i in range(self.units)
        ]

    def draw(self, layout, name):
        cell = layout.create_cell(name)
        params = {"w": f"{self.width:.3f}u", "l": f"{self.length:.3f}u"}
        pcell = layout.create_cell("cmim", pcell_library().name(), params)
        if pcell is None:
            raise KitError("PCell cmim could not be made")
        bottom = db.Region(pcell.begin_shapes_rec(layer(layout, "Metal5"))).bbox()
        top = db.Region(pcell.begin_shapes_rec(layer(layout, "TopMetal1"))).bbox()
        mim = db.Region(pcell.begin_shapes_rec(layer(layout, "MIM"))).bbox()
        if bottom.empty() or top.empty() or mim.empty():
            raise KitError("the cmim PCell lacks Metal5, TopMetal1 or MIM")

        space = um(rule("Mim.b"))
        pitch_x, pitch_y = mim.width() + space, mim.height() + space
        port = um(PORT)
        start = um(self.ring_width) + um(RING_GAP)
        origin = (start - bottom.left, start + port - bottom.bottom)
        first = db.Trans(*origin)
        last = db.Trans(origin[0] + (self.columns - 1) * pitch_x, origin[1] + (self.rows - 1) * pitch_y)
        cell.insert(db.CellInstArray(
            pcell.cell_index(), first, db.Vector(pitch_x, 0), db.Vector(0, pitch_y), self.columns, self.rows,
        ))

        plate = first * bottom + last * bottom
        strip = db.Box(plate.left, plate.bottom - port, plate.right, plate.bottom)
        cell.shapes(layer(layout, "Metal5")).insert(plate + strip)
        # the PCell's own TopMetal1 is narrower than TM1.a on the smallest units
        cover = first * top + last * top
        least = um(rule("TM1.a"))
        cover = cover.enlarged(widening(cover.width(), least), widening(cover.height(), least))
        cell.shapes(layer(layout, "TopMetal1")).insert(cover)

        enclose(layout, cell, plate + strip, self.ring_width, um(RING_GAP))
        pin(cell, layout, "TopMetal1", "PLUS", cover)
        pin(cell, layout, "Metal5", "MINUS", strip)
        return cell


def widening(size, least):
    """What each side of a plate of size grows by, on the grid, to be at least least wide."""
    return max(0, math.ceil((least - size) / 2 / STEP) * STEP)
