"""Arrays of the kit's npn13G2 and npn13G2v PCells in a row, strapped in parallel inside a p-tap guard ring.

Each device is the kit's PCell, so its emitters, base and collector are the kit's own. The row is strapped
on the PCell's own pin shapes (collector and base on Metal1, emitter on Metal2), pSD is filled between the
devices and the ring, and the ports are labelled on the straps.
"""

from dataclasses import dataclass

import klayout.db as db

from gamlay import record as check
from gamlay.geometry import pin, um
from gamlay.guard_ring import RING_GAP, check_ring_width, surround
from gamlay.kit import KIT
from gamlay.row import place_row
from gamlay.xschem import Device


@dataclass(frozen=True)
class Variant:
    pcell: str
    model: str
    symbol: str
    nx_max: int
    emitter_width: float
    length_min: float
    length_max: float
    emitter_layer: str
    base_width: float
    width_per_emitter: float
    base_height: float
    height_per_length: float

    @property
    def fixed_length(self):
        return self.length_min == self.length_max

    def footprint(self, nx, length):
        """Width and height of the PCell's outline (its pSD ring), in um."""
        width = self.base_width + self.width_per_emitter * (nx - 1)
        height = self.base_height + self.height_per_length * length
        return round(width, 3), round(height, 3)


VARIANTS = {
    "npn13G2": Variant(
        pcell="npn13G2", model="npn13G2", symbol="sg13g2_pr/npn13G2.sym", nx_max=10,
        emitter_width=0.07, length_min=0.9, length_max=0.9, emitter_layer="EmWind",
        base_width=6.70, width_per_emitter=1.85, base_height=7.11, height_per_length=0.0,
    ),
    "npn13G2v": Variant(
        pcell="npn13G2V", model="npn13G2v", symbol="sg13g2_pr/npn13G2v.sym", nx_max=8,
        emitter_width=0.12, length_min=1.0, length_max=5.0, emitter_layer="EmWiHV",
        base_width=7.74, width_per_emitter=2.34, base_height=6.20, height_per_length=1.0,
    ),
}

COUNT_MAX = 16
PITCH_MAX = 30.0
LENGTH_STEP = 0.01


@dataclass(frozen=True)
class NpnArray:
    variant: str = "npn13G2"
    nx: int = 1
    emitter_length: float = None
    count: int = 1
    pitch: float = None
    ring_width: float = 0.5
    kit: str = KIT

    ports = ("C", "B", "E", "SUB")

    def __post_init__(self):
        check.kit("NpnArray", self.kit)
        check.choice("NpnArray", "variant", self.variant, tuple(VARIANTS))
        spec = VARIANTS[self.variant]
        check.integer("NpnArray", "nx", self.nx, 1, spec.nx_max)
        length = spec.length_min if self.emitter_length is None else self.emitter_length
        if spec.fixed_length:
            if length != spec.length_min:
                raise check.RecordError(
                    "NpnArray", "emitter_length", self.emitter_length,
                    f"only {spec.length_min} um, which the {self.variant} model fixes",
                )
        else:
            check.number("NpnArray", "emitter_length", length, spec.length_min, spec.length_max)
            check.on_grid("NpnArray", "emitter_length", length, LENGTH_STEP)
        object.__setattr__(self, "emitter_length", float(length))
        check.integer("NpnArray", "count", self.count, 1, COUNT_MAX)
        width = self.footprint[0]
        pitch = width if self.pitch is None else self.pitch
        widest = "the widest pitch that sign-off judges as an edge cell"
        check.number("NpnArray", "pitch", pitch, width, PITCH_MAX, why=widest)
        check.on_grid("NpnArray", "pitch", pitch)
        object.__setattr__(self, "pitch", float(pitch))
        check_ring_width("NpnArray", self.ring_width)

    @property
    def spec(self):
        return VARIANTS[self.variant]

    @property
    def footprint(self):
        return self.spec.footprint(self.nx, self.emitter_length)

    def pcell_params(self):
        params = {"Nx": self.nx}
        if not self.spec.fixed_length:
            params["le"] = f"{self.emitter_length:.3f}u"
        return params

    def devices(self, nets, prefix="Q"):
        """Schematic devices of the row; nets maps C, B, E and SUB to the cell's nets."""
        params = {"model": self.spec.model, "spiceprefix": "X", "Nx": self.nx}
        if not self.spec.fixed_length:
            params["El"] = f"{self.emitter_length:g}"
        pins = {"C": nets["C"], "B": nets["B"], "E": nets["E"], "S": nets["SUB"]}
        return [Device(f"{prefix}{i + 1}", self.spec.symbol, params, pins) for i in range(self.count)]

    def schematic(self):
        return self.devices({port: port for port in self.ports})

    def draw(self, layout, name):
        cell = layout.create_cell(name)
        start = um(self.ring_width) + um(RING_GAP)
        row = place_row(layout, cell, self, db.Point(start, start))
        surround(layout, cell, [row], self.ring_width)
        for port in ("C", "B", "E"):
            pin(cell, layout, row.metals[port], port, row.straps[port])
        return cell
