"""Drawing helpers in integer database units (1 nm), kept on the kit's 5 nm grid."""

import klayout.db as db

from gamlay.kit import DBU, GRID, LAYERS

STEP = round(GRID / DBU)


def um(value):
    return int(round(value / DBU))


def snap(value):
    return int(round(value / STEP)) * STEP


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def cut_array(box, size, space, enclosure_x, enclosure_y):
    """Boxes of a centred array of square cuts (contacts or vias) inside box."""
    pitch = size + space
    nx = (box.width() - 2 * (enclosure_x + STEP) + space) // pitch
    ny = (box.height() - 2 * (enclosure_y + STEP) + space) // pitch
    if nx < 1 or ny < 1:
        return []
    x0 = snap(box.left + (box.width() - (nx * pitch - space)) / 2)
    y0 = snap(box.bottom + (box.height() - (ny * pitch - space)) / 2)
    return [
        db.Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
        for i in range(nx)
        for j in range(ny)
    ]


def label(cell, layout, metal, text, point):
    """A port: its text on the metal's pin and text layers."""
    for suffix in (".pin", ".text"):
        cell.shapes(layer(layout, metal + suffix)).insert(db.Text(text, db.Trans(point)))


def pin(cell, layout, metal, text, box):
    cell.shapes(layer(layout, metal + ".pin")).insert(box)
    label(cell, layout, metal, text, box.center())
