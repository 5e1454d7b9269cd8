"""Arrays of the kit's npn13G2 and npn13G2v PCells in a row, strapped in parallel inside a p-tap guard ring.

Each device is the kit's PCell, so its emitters, base and collector are the kit's own. gamlay reads the
pin metals back out of each placed PCell, straps the collector and base bars on Metal1 and the emitter
bars on Metal2 across the row, fills pSD between the devices and the ring, and labels the ports.
"""

from dataclasses import dataclass

import klayout.db as db

from gamlay import record as check
from gamlay.geometry import layer, pin, um
from gamlay.guard_ring import WIDTH_MAX, WIDTH_MIN, GuardRing
from gamlay.kit import DBU, KIT, RULES, KitError, pcell_library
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
PITCH_MAX = 200.0
LENGTH_STEP = 0.01

# Activ of our ring clears the PCell's own substrate ring, which sits 0.2 um inside its outline
RING_GAP = 0.1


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
        check.number("NpnArray", "pitch", pitch, width, PITCH_MAX)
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
        ring_width = um(self.ring_width)
        start = um(RULES["pSD.c1"]) + ring_width + um(RING_GAP)
        row = place_row(layout, cell, self, db.Point(start, start))
        ring = surround(layout, cell, [row], self.ring_width)
        pin(cell, layout, row.metals["C"], "C", row.straps["C"])
        pin(cell, layout, row.metals["B"], "B", row.straps["B"])
        pin(cell, layout, row.metals["E"], "E", row.straps["E"])
        return cell, ring


def check_ring_width(record, width):
    check.number(record, "ring_width", width, WIDTH_MIN, WIDTH_MAX)
    check.on_grid(record, "ring_width", width)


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
    implant = db.Region(pcell.begin_shapes_rec(layer(layout, "pSD")))
    hole = db.Region(outline) - implant

    holes = db.Region()
    for i in range(array.count):
        move = db.Trans(origin.x - outline.left + i * pitch, origin.y - outline.bottom)
        cell.insert(db.CellInstArray(pcell.cell_index(), move))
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


def surround(layout, cell, rows, ring_width):
    """Draws the guard ring around rows, and pSD between them and the ring, clear of each device's inside."""
    inside = db.Box()
    holes = db.Region()
    for row in rows:
        inside += row.bbox
        holes += row.holes
    gap = um(RING_GAP)
    inner = inside.enlarged(gap, gap)
    ring = GuardRing(box=tuple(v * DBU for v in (inner.left, inner.bottom, inner.right, inner.top)), width=ring_width)
    ring.draw(layout, cell)
    cell.shapes(layer(layout, "pSD")).insert(db.Region(inner) - holes)
    return ring
