"""Drawing helpers in integer database units (1 nm), kept on the kit's 5 nm grid."""

import klayout.db as db

from gamlay.kit import DBU, GRID, layers

STEP = round(GRID / DBU)


def um(value):
    return int(round(value / DBU))


def layer(layout, name):
    number, datatype = layers()[name]
    return layout.layer(number, datatype)


def spread(low, high, size, space):
    """Left edges of the most cuts of size at space that fit between low and high, centred on the grid."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    slack = high - low - (count * size + (count - 1) * space)
    start = low + (slack // 2 // STEP) * STEP
    return [start + i * (size + space) for i in range(count)]


def cut_array(box, size, space_x, space_y, margins):
    """Square cuts (contacts or vias) in box, at least margins (left, bottom, right, top) inside it."""
    left, bottom, right, top = margins
    xs = spread(box.left + left, box.right - right, size, space_x)
    ys = spread(box.bottom + bottom, box.top - top, size, space_y)
    return [db.Box(x, y, x + size, y + size) for x in xs for y in ys]


def label(cell, layout, metal, text, point):
    """A port: its text on the metal's pin and text layers."""
    for suffix in (".pin", ".text"):
        cell.shapes(layer(layout, metal + suffix)).insert(db.Text(text, db.Trans(point)))


def pin(cell, layout, metal, text, box):
    cell.shapes(layer(layout, metal + ".pin")).insert(box)
    label(cell, layout, metal, text, box.center())
