"""A row of one kit PCell, placed side by side at a pitch and strapped in parallel on the PCell's own pin shapes."""

from dataclasses import dataclass

import klayout.db as db

from gamlay.geometry import layer, um
from gamlay.kit import DBU, KitError, pcell_library, rule


@dataclass
class Row:
    bbox: db.Box
    holes: db.Region
    straps: dict
    metals: dict


def pcell_pins(layout, pcell):
    """The pin box of C, B and E in a placed PCell: the one pin shape under each of the PCell's pin texts."""
    pins = {}
    for shape in pcell.shapes(layer(layout, "TEXT")).each():
        if not (shape.is_text() and shape.text.string in ("C", "B", "E")):
            continue
        terminal = shape.text.string
        point = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
        found = [
            (metal, pin_shape.box)
            for metal in ("Metal1", "Metal2")
            for pin_shape in pcell.shapes(layer(layout, metal + ".pin")).each()
            if pin_shape.is_box() and pin_shape.box.contains(point)
        ]
        if len(found) != 1:
            raise KitError(f"{pcell.name}: {len(found)} pin shapes under the text {terminal}, expected 1")
        pins[terminal] = found[0]
    if sorted(pins) != ["B", "C", "E"]:
        raise KitError(f"{pcell.name}: pin texts found for {sorted(pins)}, expected B, C and E")
    return pins


def via_endcaps(layout, pcell):
    """Metal1 that gives each Via1 of a PCell the enclosure V1.c1 on two opposite sides.

    The kit's npn13G2V draws the last via of each emitter strip 0.04 um from the strip's end at some
    emitter lengths (3.0 um among them), which V1.c1 forbids. Such a strip is lengthened past the via.
    """
    metal = db.Region(pcell.begin_shapes_rec(layer(layout, "Metal1"))).merged()
    need = um(rule("V1.c1"))
    patches = db.Region()
    for via in db.Region(pcell.begin_shapes_rec(layer(layout, "Via1"))).each():
        box = via.bbox()
        pieces = list(metal.covering(db.Region(box)).each())
        if len(pieces) != 1:
            raise KitError(f"{pcell.name}: {len(pieces)} Metal1 pieces around the via at {box}")
        strip = pieces[0].bbox()
        across = min(box.left - strip.left, strip.right - box.right)
        along = min(box.bottom - strip.bottom, strip.top - box.top)
        if across >= need or along >= need:
            continue
        if not pieces[0].is_box():
            raise KitError(f"{pcell.name}: the via at {box} lacks V1.c1 in Metal1 that is no strip")
        if strip.height() >= strip.width():
            bottom, top = min(strip.bottom, box.bottom - need), max(strip.top, box.top + need)
            patches.insert(db.Box(strip.left, bottom, strip.right, top))
        else:
            left, right = min(strip.left, box.left - need), max(strip.right, box.right + need)
            patches.insert(db.Box(left, strip.bottom, right, strip.top))
    return patches


def place_row(layout, cell, array, origin):
    """Places array.count PCells with their outline's lower left at origin and straps them in parallel."""
    pcell = layout.create_cell(array.spec.pcell, pcell_library().name(), array.pcell_params())
    if pcell is None:
        raise KitError(f"PCell {array.spec.pcell} could not be made")
    outline = pcell.bbox()
    expected = tuple(um(v) for v in array.footprint)
    if (outline.width(), outline.height()) != expected:
        raise KitError(f"{array.spec.pcell} outline {outline.width() * DBU} by {outline.height() * DBU} um, expected {array.footprint}")

    pitch = um(array.pitch)
    pins = pcell_pins(layout, pcell)
    endcaps = via_endcaps(layout, pcell)
    implant = db.Region(pcell.begin_shapes_rec(layer(layout, "pSD")))
    hole = db.Region(outline) - implant

    holes = db.Region()
    for i in range(array.count):
        move = db.Trans(origin.x - outline.left + i * pitch, origin.y - outline.bottom)
        cell.insert(db.CellInstArray(pcell.cell_index(), move))
        cell.shapes(layer(layout, "Metal1")).insert(endcaps.transformed(move))
        holes += hole.transformed(move)

    straps, metals = {}, {}
    first = db.Trans(origin.x - outline.left, origin.y - outline.bottom)
    last = db.Trans(origin.x - outline.left + (array.count - 1) * pitch, origin.y - outline.bottom)
    for terminal, (metal, box) in pins.items():
        strap = first * box + last * box
        cell.shapes(layer(layout, metal)).insert(strap)
        straps[terminal] = strap
        metals[terminal] = metal
    width = outline.width() + (array.count - 1) * pitch
    bbox = db.Box(origin.x, origin.y, origin.x + width, origin.y + outline.height())
    return Row(bbox, holes, straps, metals)
