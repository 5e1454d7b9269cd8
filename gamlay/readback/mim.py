"""MIM arrays read back out of a GDS: each MIM shape is one unit, which must sit between PLUS and MINUS."""

from dataclasses import dataclass

import klayout.db as db

from gamlay.kit import DBU, kit_figures
from gamlay.readback import ReadbackError, microns, top_cell
from gamlay.readback.nets import Nets, check_ports_apart, inner_point

MIM_PARAMS = {"caspec": "cmim_caspec", "cpspec": "cmim_cpspec"}


@dataclass(frozen=True)
class DrawnUnit:
    width: float
    length: float
    area: float
    perimeter: float
    box: tuple

    def capacitance(self):
        """Area and fringe capacitance in F."""
        figures = kit_figures(MIM_PARAMS)
        return figures["caspec"] * self.area * 1e-12 + figures["cpspec"] * self.perimeter * 1e-6


@dataclass(frozen=True)
class DrawnMimArray:
    cell: str
    units: tuple
    capacitance: float



def mim_array(layout, cell=None):
    """The MIM units of a drawn array and its capacitance between PLUS and MINUS in F."""
    top = top_cell(layout, cell)
    nets = Nets(
        layout, top, ("MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5"),
        (("MIM", "Vmim"), ("Vmim", "TopMetal1"), ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1")),
    )
    ports = nets.labels(("TopMetal1", "Metal5"), ("PLUS", "MINUS"))
    check_ports_apart(ports, ("PLUS", "MINUS"))

    bottoms = nets.regions["Metal5"]
    shapes = sorted(nets.region("MIM").merged().each(), key=lambda unit: (unit.bbox().bottom, unit.bbox().left))
    if not shapes:
        raise ReadbackError(f"{top.name} has no MIM")

    names = {net: name for name, net in ports.items()}
    units = []
    for shape in shapes:
        place = f"at {shape.bbox().left * DBU:g},{shape.bbox().bottom * DBU:g}"
        under = bottoms & db.Region(shape)
        if under.is_empty():
            raise ReadbackError(f"the MIM unit {place} has no Metal5 under it")
        top_net = names.get(nets.at("MIM", inner_point(db.Region(shape))), "another net")
        bottom_net = names.get(nets.at("Metal5", inner_point(under)), "another net")
        if (top_net, bottom_net) != ("PLUS", "MINUS"):
            raise ReadbackError(f"the MIM unit {place} has its top on {top_net} and its bottom on {bottom_net}")
        box = shape.bbox()
        units.append(DrawnUnit(
            round(box.width() * DBU, 4), round(box.height() * DBU, 4),
            shape.area() * DBU**2, shape.perimeter() * DBU, microns(box),
        ))
    return DrawnMimArray(top.name, tuple(units), sum(unit.capacitance() for unit in units))
