"""Drawn devices read back out of a GDS, one module for each kind, measured as the kit's LVS deck sees them."""

from pathlib import Path

import klayout.db as db

from gamlay.kit import DBU


class ReadbackError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadbackError(f"{path} is not a readable layout: {error}") from None
    return layout


def top_cell(layout, cell=None):
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ReadbackError(f"the layout has {len(tops)} top cells, name the one to read")
        return tops[0]
    found = layout.cell(cell)
    if found is None:
        raise ReadbackError(f"the layout has no cell {cell}")
    return found


def microns(box):
    return tuple(round(value * DBU, 4) for value in (box.left, box.bottom, box.right, box.top))
