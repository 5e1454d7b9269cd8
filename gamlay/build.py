"""Writes the GDS and the xschem symbol and schematic of each primitive cell."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from gamlay import xschem
from gamlay.cells import CELLS
from gamlay.inductor.coil import LEAD_SYMBOL, SYMBOL, inductor_symbol, lead_symbol
from gamlay.kit import DBU


def write_gds(record, name, path):
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    cell = record.draw(layout, name)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)


def write_views(record, name, out):
    """The GDS and the xschem symbol and schematic of record as cell name, under out/gds and out/xschem."""
    for folder in ("gds", "xschem"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    write_gds(record, name, out / "gds" / f"{name}.gds")
    (out / "xschem" / f"{name}.sym").write_text(xschem.symbol(name, record.ports))
    (out / "xschem" / f"{name}.sch").write_text(xschem.schematic(record.ports, record.schematic()))


def build(cells, out):
    (out / "xschem").mkdir(parents=True, exist_ok=True)
    (out / "xschem" / SYMBOL).write_text(inductor_symbol())
    (out / "xschem" / LEAD_SYMBOL).write_text(lead_symbol())
    for name in cells:
        write_views(CELLS[name], name, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gamlay.build")
    parser.add_argument("out", type=Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    cells = args.cells or list(CELLS)
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        parser.error("unknown cells: " + " ".join(unknown))
    build(cells, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
