"""The CE-CB cascode core: a common-emitter npn13G2 row under a common-base row of the same size, in one guard ring.

The CE collectors meet the CB emitters on a Metal2 plate that runs from the CE collector bar, through
Via1, over the CB base bar to the CB emitter plate. The CB base bar gets a Metal1 tab past the plate's
left end, where a via from above can land.
"""

from dataclasses import dataclass

import klayout.db as db

from gamlay import record as check
from gamlay.geometry import cut_array, layer, pin, um
from gamlay.guard_ring import RING_GAP, check_ring_width, surround
from gamlay.kit import KIT, rule
from gamlay.npn import COUNT_MAX, VARIANTS, NpnArray
from gamlay.row import place_row

TAB = 1.2


@dataclass(frozen=True)
class CascodeCore:
    nx: int = 8
    count: int = 1
    ring_width: float = 0.5
    kit: str = KIT

    ports = ("C", "BCB", "BCE", "E", "SUB")

    def __post_init__(self):
        check.kit("CascodeCore", self.kit)
        check.integer("CascodeCore", "nx", self.nx, 1, VARIANTS["npn13G2"].nx_max)
        check.integer("CascodeCore", "count", self.count, 1, COUNT_MAX)
        check_ring_width("CascodeCore", self.ring_width)

    @property
    def row(self):
        return NpnArray(variant="npn13G2", nx=self.nx, count=self.count, ring_width=self.ring_width)

    def schematic(self):
        row = self.row
        common_emitter = row.devices({"C": "MID", "B": "BCE", "E": "E", "SUB": "SUB"}, prefix="QCE")
        common_base = row.devices({"C": "C", "B": "BCB", "E": "MID", "SUB": "SUB"}, prefix="QCB")
        return common_emitter + common_base

    def draw(self, layout, name):
        cell = layout.create_cell(name)
        row = self.row
        start = um(self.ring_width) + um(RING_GAP)
        lower = place_row(layout, cell, row, db.Point(start, start))
        upper = place_row(layout, cell, row, db.Point(start, lower.bbox.top))
        surround(layout, cell, [lower, upper], self.ring_width)

        # CE collector to CB emitter
        collector = lower.straps["C"]
        plate = db.Box(collector.left, collector.bottom, collector.right, upper.straps["E"].top)
        cell.shapes(layer(layout, "Metal2")).insert(plate)
        # the bar of a one-emitter device is 0.24 um tall, so the vias take the least enclosure across it
        size, space = um(rule("V1.a")), um(rule("V1.b"))
        along, across = um(rule("V1.c1")), um(rule("V1.c"))
        for cut in cut_array(collector, size, space, space, (along, across, along, across)):
            cell.shapes(layer(layout, "Via1")).insert(cut)

        base = upper.straps["B"]
        tab = db.Box(base.left - um(TAB), base.bottom, base.left, base.top)
        cell.shapes(layer(layout, "Metal1")).insert(tab)

        pin(cell, layout, "Metal1", "C", upper.straps["C"])
        pin(cell, layout, "Metal1", "BCB", tab)
        pin(cell, layout, "Metal1", "BCE", lower.straps["B"])
        pin(cell, layout, "Metal2", "E", lower.straps["E"])
        return cell
