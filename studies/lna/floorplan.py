"""The LNA's floorplan sum: the core area that its cells need, estimated from the netlist before the layout is drawn.

Every instance of the flattened xschem netlist is sized as gamlay would draw it, and calls of the netlist's
own stage blocks are descended into, so each leaf counts once per call. The sum is divided by the packing
factor and held against the specification's area row. The worst magnetic coupling of any two of the
netlist's coil cells abutted is given with it.

    python3 -m studies.lna.floorplan NETLIST [--top CELL] [--out FILE]

Every kit device is sized as the one-unit gamlay cell that places its PCell of library SG13_dev in a guard
ring, so both the kit's own outline and our ring are counted. Note that the bounding box of a ringed cell
holds the ring's pSD, 0.03 um (pSD.c1) past the outline that abutted cells share.
"""

import argparse
import itertools
import sys
import tomllib
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

import klayout.db as db

from gamlay.cascode import CascodeCore
from gamlay.cells import CELLS
from gamlay.inductor import coupling as magnetic
from gamlay.inductor.coil import Inductor, Stub, outline
from gamlay.kit import DBU, KitError, parse_number
from gamlay.mim import MimArray
from gamlay.npn import NpnArray
from gamlay.record import RecordError, is_number
from gamlay.resistor import ResistorString

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "rx60.limits.toml"
AREA_ROW = "area"
AREA_UNIT = "um2"

# share of the core that the cells fill once they are placed and wired
PACKING = 0.65

GROUPS = ("leads", "caps", "resistors", "devices")
DIRECTIONS = ("right", "above")

# group of each record type among the cells of gamlay.cells
CELL_GROUPS = {MimArray: "caps", ResistorString: "resistors", NpnArray: "devices", CascodeCore: "devices"}


class FloorplanError(ValueError):
    pass


# netlist

@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    parameters: dict
    number: int
    line: str

    def fail(self, message):
        return FloorplanError(f"line {self.number} ({self.line}): {message}")


@dataclass
class Block:
    name: str
    ports: tuple
    instances: list = field(default_factory=list)


def cards(text):
    """(line number, card) of every card, continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise FloorplanError(f"line {number}: a continuation with no card before it")
            first, card = joined[-1]
            joined[-1] = (first, card + " " + stripped[1:].strip())
        else:
            joined.append((number, stripped))
    return joined


def instance(number, card):
    words = card.split()
    plain = [word for word in words[1:] if "=" not in word]
    assigned = [word for word in words[1:] if "=" in word]
    if not plain or words[1:] != plain + assigned:
        raise FloorplanError(f"line {number} ({card}): no model name ahead of the parameters")
    parameters = {}
    for word in assigned:
        key, _, value = word.partition("=")
        if not key or not value or key in parameters:
            raise FloorplanError(f"line {number} ({card}): the parameter {word!r} does not read")
        parameters[key] = value
    return Instance(words[0], tuple(plain[:-1]), plain[-1], parameters, number, card)


def parse(text):
    """Every .subckt block of a netlist, by name, in the order of the file."""
    blocks, block, control = {}, None, False
    for number, card in cards(text):
        words = card.split()
        head = words[0].lower()
        if control:
            control = head != ".endc"
        elif head == ".control":
            control = True
        elif head == ".subckt":
            if block is not None:
                raise FloorplanError(f"line {number}: .subckt inside .subckt {block.name}")
            if len(words) < 2 or words[1] in blocks:
                raise FloorplanError(f"line {number} ({card}): no name, or a name already defined")
            ports = tuple(word for word in words[2:] if "=" not in word and word.lower() != "params:")
            block = Block(words[1], ports)
        elif head == ".ends":
            if block is None:
                raise FloorplanError(f"line {number}: .ends with no .subckt open")
            blocks[block.name] = block
            block = None
        elif head.startswith("."):
            continue
        elif block is None:
            raise FloorplanError(f"line {number} ({card}): an element outside every .subckt")
        elif head.startswith("x"):
            block.instances.append(instance(number, card))
        else:
            raise FloorplanError(f"line {number} ({card}): an element that is no subcircuit call has no drawn size")
    if block is not None:
        raise FloorplanError(f".subckt {block.name} has no .ends")
    if not blocks:
        raise FloorplanError("the netlist holds no .subckt")
    return blocks


def numbers(instance, required, optional=()):
    """The instance's parameters as numbers in SI units; any other parameter is refused."""
    extra = sorted(set(instance.parameters) - set(required) - set(optional))
    if extra:
        raise instance.fail(f"{instance.model} takes no parameter {', '.join(extra)}")
    missing = [key for key in required if key not in instance.parameters]
    if missing:
        raise instance.fail(f"{instance.model} lacks {', '.join(key + '=' for key in missing)}")
    values = {}
    for key, text in instance.parameters.items():
        try:
            values[key] = parse_number(text)
        except KitError:
            raise instance.fail(f"{key}={text} is not a number") from None
    return values


def whole(instance, key, value):
    if value != round(value) or value < 1:
        raise instance.fail(f"{key}={value:g} is not a whole number of at least 1")
    return int(round(value))


def microns(value):
    return round(value * 1e6, 6)


# sizes

@cache
def drawn(record, name):
    """Width and height in um of the bounding box of record's cell."""
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    box = record.draw(layout, name).bbox()
    return round(box.width() * DBU, 3), round(box.height() * DBU, 3)


def cell_outline(record):
    box = outline(record.coil, record.ring_width)
    return round(box.width() * DBU, 3), round(box.height() * DBU, 3)


@dataclass(frozen=True)
class CoilRow:
    path: str
    record: object
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height


@dataclass
class Group:
    count: int = 0
    area: float = 0.0

    def add(self, area, count=1):
        self.count += count
        self.area += area * count


@dataclass
class Floorplan:
    top: str
    coils: list
    groups: dict
    limit: float
    packing: float = PACKING

    @property
    def coil_area(self):
        return sum(coil.area for coil in self.coils)

    @property
    def rest(self):
        return sum(group.area for group in self.groups.values())

    @property
    def total(self):
        return self.coil_area + self.rest

    @property
    def core(self):
        return self.total / self.packing

    @property
    def margin(self):
        """What the packed core leaves of the area row's limit; negative where it is over."""
        return self.limit - self.core


@dataclass(frozen=True)
class Row:
    name: str
    area: float
    count: int = None
    coil: CoilRow = None


# leaves by model, each with its nets

def built(instance, record, **fields):
    try:
        return record(**fields)
    except RecordError as error:
        raise instance.fail(str(error)) from None


def add_coil(plan, instance, path):
    """A coil or shorted stub, sized by the outline of gamlay's inductor cell, the guard ring's outer edge."""
    values = numbers(instance, ("w", "s", "d", "nr_r"))
    record = built(instance, Inductor, width=microns(values["w"]), spacing=microns(values["s"]),
                   turns=whole(instance, "nr_r", values["nr_r"]), inner=microns(values["d"]))
    add_coil_record(plan, path, record)


def add_coil_record(plan, path, record):
    width, height = cell_outline(record)
    plan.coils.append(CoilRow(path, record, width, height))


def add_lead(plan, instance, path):
    """A straight TopMetal2 lead, l by w."""
    values = numbers(instance, ("l", "w"))
    plan.groups["leads"].add(microns(values["l"]) * microns(values["w"]))


def add_device(plan, instance, group, record, values):
    width, height = drawn(record, instance.model)
    plan.groups[group].add(width * height, whole(instance, "m", values.get("m", 1)))


def add_cap(plan, instance, path):
    """The kit's cmim PCell, sized by the bounding box of a one-unit MimArray."""
    values = numbers(instance, ("w", "l"), ("m",))
    record = built(instance, MimArray, width=microns(values["w"]), length=microns(values["l"]))
    add_device(plan, instance, "caps", record, values)


def add_resistor(plan, instance, path):
    """The kit's rppd PCell, sized by the bounding box of a one-segment ResistorString."""
    values = numbers(instance, ("w", "l"), ("m", "b"))
    # ResistorString draws straight segments only, so a bent rppd has no drawn size here
    if values.get("b", 0) != 0:
        raise instance.fail(f"b={values['b']:g} bends the resistor, which gamlay does not draw")
    record = built(instance, ResistorString, kind="rppd", width=microns(values["w"]), length=microns(values["l"]))
    add_device(plan, instance, "resistors", record, values)


def add_hbt(plan, instance, path):
    """The kit's npn13G2 PCell, sized by the bounding box of a one-device NpnArray."""
    values = numbers(instance, ("Nx",), ("m",))
    record = built(instance, NpnArray, variant="npn13G2", nx=whole(instance, "Nx", values["Nx"]))
    add_device(plan, instance, "devices", record, values)


LEAVES = {
    "inductor": (add_coil, 3),
    "lead": (add_lead, 3),
    "cap_cmim": (add_cap, 2),
    "rppd": (add_resistor, 3),
    "npn13G2": (add_hbt, 4),
}


def add_cell(plan, instance, path):
    """A cell of gamlay.cells, sized by the bounding box of its record as drawn; its devices are not counted again."""
    record = CELLS[instance.model]
    if instance.parameters:
        raise instance.fail(f"the gamlay cell {instance.model} takes no parameters")
    if len(instance.nets) != len(record.ports):
        raise instance.fail(f"{len(instance.nets)} nets on {instance.model}, whose ports are {' '.join(record.ports)}")
    if isinstance(record, (Inductor, Stub)):
        add_coil_record(plan, path, record)
        return
    group = CELL_GROUPS.get(type(record))
    if group is None:
        raise instance.fail(f"the gamlay cell {instance.model} ({type(record).__name__}) belongs to no floorplan group")
    width, height = drawn(record, instance.model)
    plan.groups[group].add(width * height)


def walk(plan, blocks, name, prefix, calls):
    for item in blocks[name].instances:
        path = prefix + item.name
        if item.model in LEAVES:
            add, nets = LEAVES[item.model]
            if len(item.nets) != nets:
                raise item.fail(f"{len(item.nets)} nets on {item.model}, which has {nets}")
            add(plan, item, path)
        elif item.model in CELLS:
            add_cell(plan, item, path)
        elif item.model in blocks:
            if item.model in calls:
                raise item.fail(f"{item.model} calls itself")
            if item.parameters:
                raise item.fail(f"the stage block {item.model} is called with parameters, which are not read")
            ports = blocks[item.model].ports
            if len(item.nets) != len(ports):
                raise item.fail(f"{len(item.nets)} nets on {item.model}, which has {len(ports)} ports")
            walk(plan, blocks, item.model, path + ".", calls + (item.model,))
        else:
            raise item.fail(f"the model {item.model} is neither a known device, a gamlay cell nor a .subckt here")


# the sum

def area_limit(path=LIMITS):
    """The max of the specification's area row, in um2."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FloorplanError(f"{path}: {error}") from None
    found = [row for row in table.get("spec", []) if row.get("name") == AREA_ROW]
    if len(found) != 1:
        raise FloorplanError(f"{path} has {len(found)} rows named {AREA_ROW}, expected 1")
    row = found[0]
    if row.get("unit") != AREA_UNIT or not is_number(row.get("max")) or row["max"] <= 0:
        raise FloorplanError(f"{path}: the {AREA_ROW} row needs a positive max in {AREA_UNIT}")
    return float(row["max"])


def floorplan(text, top=None, limit=None):
    """The floorplan of the netlist text's top block: the first .subckt unless top names one."""
    blocks = parse(text)
    top = next(iter(blocks)) if top is None else top
    if top not in blocks:
        raise FloorplanError(f"the netlist has no .subckt {top}")
    plan = Floorplan(top, [], {group: Group() for group in GROUPS}, area_limit() if limit is None else limit)
    walk(plan, blocks, top, "", (top,))
    return plan


def floorplan_of(path, top=None, limit=None):
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"{path} does not exist: for a stage, run `make stages` first")
    return floorplan(path.read_text(), top, limit)


def rows(plan):
    """Every row of the sum: one per coil, one per group, then the totals."""
    found = [Row(coil.path, coil.area, 1, coil) for coil in plan.coils]
    found += [Row(name, group.area, group.count) for name, group in plan.groups.items()]
    rest = sum(group.count for group in plan.groups.values())
    found += [
        Row("coils", plan.coil_area, len(plan.coils)),
        Row("rest", plan.rest, rest),
        Row("sum", plan.total, len(plan.coils) + rest),
        Row("core", plan.core),
        Row("margin", plan.margin),
    ]
    return found


# coupling

@dataclass(frozen=True)
class Coupling:
    factor: float
    first: str
    second: str
    direction: str


@cache
def pair_coupling(first, second, direction):
    return magnetic.coupling(first, second, direction)


def worst_coupling(plan):
    """The greatest |k| of two of the plan's coil cells abutted, or None with fewer than two coils.

    Every ordered pair of distinct records is taken both side by side and stacked. A record is paired
    with itself only where the netlist holds it twice, since only then can two such cells abut.
    """
    paths = {}
    for coil in plan.coils:
        paths.setdefault(coil.record, []).append(coil.path)
    worst = None
    for first, second in itertools.product(paths, repeat=2):
        if first == second and len(paths[first]) < 2:
            continue
        names = paths[first][:2] if first == second else [paths[first][0], paths[second][0]]
        for direction in DIRECTIONS:
            factor = pair_coupling(first, second, direction)
            if worst is None or factor > worst.factor:
                worst = Coupling(factor, *names, direction)
    return worst


# report

def table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in body]
    return "\n".join(lines)


def markdown(plan, worst=None):
    """The plan's rows as a markdown table, then its worst coupling in a sentence."""
    labels = {
        "core": f"core at a packing of {plan.packing:g}",
        "margin": f"margin to {plan.limit:g} {AREA_UNIT}",
    }
    body = []
    for row in rows(plan):
        if row.coil is not None:
            coil, record = row.coil, row.coil.record.coil
            body.append((row.name, f"{record.width:g}", f"{record.spacing:g}", f"{record.inner:g}", record.turns,
                         f"{record.outer:g}", f"{coil.width:g} x {coil.height:g}", 1, f"{row.area:.0f}"))
            continue
        area = f"{row.area:+.0f}" if row.name == "margin" else f"{row.area:.0f}"
        count = "" if row.count is None else row.count
        body.append((labels.get(row.name, row.name), "", "", "", "", "", "", count, area))

    header = ("Row", "w (um)", "s (um)", "d (um)", "Turns", "Outer (um)", "Cell (um)", "Count", f"Area ({AREA_UNIT})")
    text = f"Floorplan of {plan.top}.\n\n" + table(header, body) + "\n"
    if worst is None:
        return text + "\nThe plan holds fewer than two coils, so no coupling is given.\n"
    place = "to the right of" if worst.direction == "right" else "above"
    return text + (f"\nThe worst coupling of two abutted coil cells is k = {worst.factor:.4f}, "
                   f"with {worst.second} {place} {worst.first}.\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m studies.lna.floorplan")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--top", help="the top .subckt, by default the first one")
    parser.add_argument("--out", type=Path, help="the markdown file, by default standard output")
    args = parser.parse_args(argv)
    try:
        plan = floorplan_of(args.netlist, args.top)
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 2
    text = markdown(plan, worst_coupling(plan))
    if args.out:
        args.out.write_text(text)
    else:
        sys.stdout.write(text)
    # a core over the limit stops the flow before the layout is drawn
    return 0 if plan.margin >= 0 else 1


if __name__ == "__main__":
    sys.exit(main())
