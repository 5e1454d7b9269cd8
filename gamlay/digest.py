"""A text digest of each drawn cell, layer by layer, so that a change that moves a shape is seen.

Each layer of the flattened cell is merged, and its polygons and texts are hashed in a fixed order. The
digest of every cell in gamlay/cells.py is kept in tests/cases/drawings.digest, which
`make update-digests` writes again after a drawing is changed on purpose.
"""

import argparse
import hashlib
import sys
from pathlib import Path

import klayout.db as db

from gamlay.cells import CELLS
from gamlay.kit import DBU

HEADER = "# written by `make update-digests` (python3 -m gamlay.digest): cell, layer, polygons, texts, area, hash"


def cell_digest(layout, cell):
    """{'1/0': 'polygons texts area sha'} for every layer with shapes in the flattened cell."""
    lines = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        texts = []
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                texts.append(f"{text.string}@{text.trans.disp.x},{text.trans.disp.y}")
            iterator.next()
        if region.is_empty() and not texts:
            continue
        polygons = sorted(str(polygon) for polygon in region.each())
        hashed = hashlib.sha256("\n".join(polygons + sorted(texts)).encode()).hexdigest()[:16]
        area = region.area() * DBU * DBU
        lines[f"{info.layer}/{info.datatype}"] = f"{len(polygons)} {len(texts)} {area:.4f} {hashed}"
    return lines


def digests(cells=CELLS):
    result = {}
    for name, record in cells.items():
        layout = db.Layout()
        layout.dbu = DBU
        cell = record.draw(layout, name)
        result[name] = cell_digest(layout, cell)
    return result


def write(result):
    lines = [HEADER]
    for name, layers in result.items():
        for key, value in sorted(layers.items(), key=lambda item: tuple(int(v) for v in item[0].split("/"))):
            lines.append(f"{name} {key} {value}")
    return "\n".join(lines) + "\n"


def read(text):
    """{cell: {layer: value}} from a digest file; a line that does not read stops it."""
    result = {}
    lines = text.splitlines()
    if not lines or lines[0] != HEADER:
        raise ValueError("the digest file does not start with its header line")
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 6 or "/" not in fields[1]:
            raise ValueError(f"line {number}: {line!r}")
        name, key, *value = fields
        result.setdefault(name, {})[key] = " ".join(value)
    return result


def main(argv=None):
    # written by us, not to standard output, because the kit's PCell library prints there as it loads
    parser = argparse.ArgumentParser(prog="python3 -m gamlay.digest")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    args.out.write_text(write(digests()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
