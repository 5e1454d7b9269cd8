"""Net tracing through the drawn layers with KLayout's net extraction, shared by the resistor and MIM readback."""

import klayout.db as db

from gamlay.geometry import layer
from gamlay.kit import DBU
from gamlay.readback import ReadbackError


def inner_point(region):
    """A point inside the first polygon of a Manhattan region."""
    for polygon in region.each():
        return polygon.decompose_trapezoids()[0].bbox().center()
    raise ReadbackError("an empty region has no point")


class Nets:
    """Flat net extraction of a cell over the named layers, joined in the order given by links."""

    def __init__(self, layout, top, names, links):
        self.layout = layout
        self.top = top
        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        self.regions = {}
        for name in names:
            region = self.region(name)
            self.extractor.register(region, name)
            self.extractor.connect(region)
            self.regions[name] = region
        for lower, upper in links:
            self.extractor.connect(self.regions[lower], self.regions[upper])
        self.extractor.extract_netlist()

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(layer(self.layout, name)))

    def at(self, name, point):
        """The net id of layer name's shape at point, or None where there is none."""
        net = self.extractor.probe_net(self.regions[name], point)
        return None if net is None else net.cluster_id

    def labels(self, metals, required):
        """Net ids of the port labels on each metal's text layer; every required name must be found on metal."""
        found = {}
        for metal in metals:
            texts = db.Texts(self.top.begin_shapes_rec(layer(self.layout, metal + ".text")))
            for text in texts.each():
                net = self.at(metal, db.Point(text.x, text.y))
                place = f"{text.x * DBU:g},{text.y * DBU:g}"
                if net is None:
                    raise ReadbackError(f"label {text.string} at {place} is not on {metal}")
                if found.setdefault(text.string, net) != net:
                    raise ReadbackError(f"label {text.string} names two nets, one at {place}")
        missing = [name for name in required if name not in found]
        if missing:
            raise ReadbackError(f"{self.top.name} has no label {', '.join(missing)}")
        return found


def covered(body, region):
    return (db.Region(body) - region).is_empty()


def check_ports_apart(ports, names):
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            if ports[first] == ports[second]:
                raise ReadbackError(f"{first} and {second} are shorted")
