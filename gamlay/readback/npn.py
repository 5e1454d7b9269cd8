"""Bipolar devices read back out of a GDS: one device for each TRANS marker that holds emitters."""

from dataclasses import dataclass

import klayout.db as db

from gamlay.geometry import layer
from gamlay.kit import DBU
from gamlay.npn import VARIANTS
from gamlay.readback import ReadbackError, load, top_cell


@dataclass(frozen=True)
class DrawnNpn:
    variant: str
    emitters: int
    emitter_length: float
    emitter_width: float
    box: tuple


def npn_devices(path, cell=None):
    """Every npn13G2 and npn13G2v in the flattened cell, one for each TRANS marker that holds emitters."""
    layout = load(path)
    top = top_cell(layout, cell)

    markers = db.Region(top.begin_shapes_rec(layer(layout, "TRANS"))).merged()
    emitters = {
        name: db.Region(top.begin_shapes_rec(layer(layout, spec.emitter_layer)))
        for name, spec in VARIANTS.items()
    }
    devices = []
    for marker in markers.each():
        inside = db.Region(marker)
        found = [(name, region & inside) for name, region in emitters.items() if not (region & inside).is_empty()]
        if not found:
            continue
        if len(found) > 1:
            raise ReadbackError(f"{path}: one device marker holds emitters of {[name for name, _ in found]}")
        name, region = found[0]
        boxes = [polygon.bbox() for polygon in region.each()]
        lengths = {max(b.width(), b.height()) for b in boxes}
        widths = {min(b.width(), b.height()) for b in boxes}
        if len(lengths) != 1 or len(widths) != 1:
            raise ReadbackError(f"{path}: emitters of unequal size in one {name} at {marker.bbox()}")
        bbox = marker.bbox()
        devices.append(
            DrawnNpn(
                variant=name,
                emitters=len(boxes),
                emitter_length=round(lengths.pop() * DBU, 4),
                emitter_width=round(widths.pop() * DBU, 4),
                box=tuple(round(v * DBU, 4) for v in (bbox.left, bbox.bottom, bbox.right, bbox.top)),
            )
        )
    return sorted(devices, key=lambda d: (d.box[1], d.box[0]))
