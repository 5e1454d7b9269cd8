"""The abutment tile: every ordered pair of primitive cells placed outline to outline, side by side and stacked.

Each pair puts the second cell's outline against the first's, right of it with their bottoms aligned and
above it with their left sides aligned, so the two guard rings merge. Pairs are spread on a grid with a gap
between them, a row for each first cell and direction. All rings tap the substrate, so the tile has one
port, SUB, labelled on the first ring.
"""

from dataclasses import dataclass

import klayout.db as db

from gamlay.geometry import layer, pin, um
from gamlay.guard_ring import outline, width_min
from gamlay.xschem import Device

GAP = 4.0


@dataclass(frozen=True)
class AbutmentTile:
    cells: tuple

    ports = ("SUB",)

    def __post_init__(self):
        if not self.cells:
            raise ValueError("AbutmentTile needs at least one cell")
        for name, record in self.cells:
            if "SUB" not in record.ports:
                raise ValueError(f"AbutmentTile: {name} has no SUB port")

    def pairs(self):
        """(direction, first, second) for each ordered pair, in the order they are drawn."""
        return [
            (direction, first, second)
            for direction in ("right", "above")
            for first in self.cells
            for second in self.cells
        ]

    def schematic(self):
        devices = []
        for index, (_, first, second) in enumerate(self.pairs(), 1):
            for side, (name, record) in (("a", first), ("b", second)):
                instance = f"x{index}{side}"
                nets = {port: "SUB" if port == "SUB" else f"{instance}_{port}" for port in record.ports}
                devices.append(Device(instance, f"{name}.sym", {}, nets, ports=tuple(record.ports)))
        return devices

    def draw(self, layout, name):
        drawn = {}
        for cell_name, record in self.cells:
            cell = record.draw(layout, cell_name)
            drawn[cell_name] = (cell, outline(cell, layout))

        top = layout.create_cell(name)
        gap = um(GAP)
        x = y = band = 0
        row = None
        for direction, (first_name, _), (second_name, _) in self.pairs():
            if row is not None and row != (direction, first_name):
                x, y, band = 0, y + band + gap, 0
            row = (direction, first_name)
            first, first_box = drawn[first_name]
            second, second_box = drawn[second_name]
            if direction == "right":
                corner = (x + first_box.width(), y)
                width = first_box.width() + second_box.width()
                height = max(first_box.height(), second_box.height())
            else:
                corner = (x, y + first_box.height())
                width = max(first_box.width(), second_box.width())
                height = first_box.height() + second_box.height()
            place(top, first, first_box, (x, y))
            place(top, second, second_box, corner)
            x += width + gap
            band = max(band, height)

        # the port on a strip of the first ring's left side, which every ring has at least this wide
        _, first_box = drawn[self.cells[0][0]]
        strip = db.Box(0, 0, um(width_min()), first_box.height())
        top.shapes(layer(layout, "Metal1")).insert(strip)
        pin(top, layout, "Metal1", "SUB", strip)
        return top


def place(top, cell, box, corner):
    """An instance of cell with its outline's lower left at corner."""
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(corner[0] - box.left, corner[1] - box.bottom)))
