import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from gamlay.abutment import AbutmentTile
from gamlay.build import write_gds
from gamlay.cascode import CascodeCore
from gamlay.cells import CELLS, EDGES, PRIMITIVES, TILE
from gamlay.geometry import STEP, cut_array, layer, spread, um
from gamlay.guard_ring import GuardRing, outer_margin, outline
from gamlay.kit import DBU, rule
from gamlay.mim import MimArray
from gamlay.npn import NpnArray
from gamlay.readback import ReadbackError
from gamlay.readback.npn import npn_devices
from gamlay.resistor import ResistorString

ROOT = Path(__file__).resolve().parent.parent
RINGED = {**PRIMITIVES, **EDGES}

ARRAYS = [
    NpnArray(nx=1),
    NpnArray(nx=10, count=3),
    NpnArray(nx=4, count=2, pitch=20.0),
    NpnArray(variant="npn13G2v", nx=1, emitter_length=1.0),
    NpnArray(variant="npn13G2v", nx=8, emitter_length=5.0, count=2),
] + [record for record in RINGED.values() if isinstance(record, NpnArray)]


def drawn(record, tmp_path, name="dut"):
    path = tmp_path / f"{name}.gds"
    write_gds(record, name, path)
    return path


def top_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    labels = {}
    for metal in ("Metal1", "Metal2", "Metal5", "TopMetal1"):
        metal_region = db.Region(top.begin_shapes_rec(layer(layout, metal)))
        for shape in top.shapes(layer(layout, metal + ".pin")).each():
            if shape.is_text():
                point = shape.text.trans.disp
                box = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
                on_metal = not (metal_region & db.Region(box)).is_empty()
                labels[shape.text.string] = (metal, on_metal)
    return labels


@pytest.mark.parametrize("nx", range(1, 11))
def test_npn13g2_outline_matches_the_kit_pcell(nx, tmp_path):
    # place_row compares the PCell's outline with the record's footprint
    drawn(NpnArray(nx=nx), tmp_path)


@pytest.mark.parametrize("nx, length", [(1, 1.0), (3, 2.5), (8, 5.0), (5, 1.37)])
def test_npn13g2v_outline_matches_the_kit_pcell(nx, length, tmp_path):
    drawn(NpnArray(variant="npn13G2v", nx=nx, emitter_length=length), tmp_path)


@pytest.mark.parametrize("record", ARRAYS, ids=lambda r: f"{r.variant}-nx{r.nx}-le{r.emitter_length}-n{r.count}")
def test_npn_array_reads_back_as_its_record(record, tmp_path):
    devices = npn_devices(drawn(record, tmp_path))
    assert len(devices) == record.count
    for device in devices:
        assert device.variant == record.variant
        assert device.emitters == record.nx
        assert device.emitter_length == pytest.approx(record.emitter_length, abs=DBU)
        assert device.emitter_width == pytest.approx(record.spec.emitter_width, abs=DBU)
    lefts = [device.box[0] for device in devices]
    steps = {round(b - a, 3) for a, b in zip(lefts, lefts[1:])}
    assert steps <= {record.pitch}


def test_readback_tells_records_apart(tmp_path):
    devices = npn_devices(drawn(NpnArray(variant="npn13G2v", nx=2, emitter_length=2.04), tmp_path))
    assert {d.emitter_length for d in devices} == {2.04}
    assert devices[0].emitter_length != NpnArray(variant="npn13G2v", nx=2, emitter_length=2.0).emitter_length


def test_cascode_core_reads_back_as_two_rows(tmp_path):
    core = CascodeCore(nx=8, count=2)
    devices = npn_devices(drawn(core, tmp_path))
    assert len(devices) == 4
    assert {d.emitters for d in devices} == {8}
    assert len({d.box[1] for d in devices}) == 2


def test_readback_refuses_a_missing_cell(tmp_path):
    with pytest.raises(ValueError, match="no cell"):
        npn_devices(drawn(NpnArray(), tmp_path), cell="nothing")


def test_readback_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(ReadbackError, match="not a readable layout"):
        npn_devices(path)


def test_cascode_core_ports_are_labelled_on_metal(tmp_path):
    labels = top_labels(drawn(CascodeCore(), tmp_path))
    assert set(labels) == set(CascodeCore.ports)
    assert labels == {
        "C": ("Metal1", True),
        "BCB": ("Metal1", True),
        "BCE": ("Metal1", True),
        "E": ("Metal2", True),
        "SUB": ("Metal1", True),
    }


def test_npn_array_ports_are_labelled_on_metal(tmp_path):
    labels = top_labels(drawn(NpnArray(nx=3, count=2), tmp_path))
    assert labels == {
        "C": ("Metal1", True),
        "B": ("Metal1", True),
        "E": ("Metal2", True),
        "SUB": ("Metal1", True),
    }


STRINGS = [name for name, record in RINGED.items() if isinstance(record, ResistorString)]
MIMS = [name for name, record in RINGED.items() if isinstance(record, MimArray)]


@pytest.mark.parametrize("name", STRINGS)
def test_resistor_string_ports_are_labelled_on_metal(name, tmp_path):
    labels = top_labels(drawn(RINGED[name], tmp_path))
    assert labels == {"PLUS": ("Metal1", True), "MINUS": ("Metal1", True), "SUB": ("Metal1", True)}


@pytest.mark.parametrize("name", MIMS)
def test_mim_array_ports_are_labelled_on_metal(name, tmp_path):
    labels = top_labels(drawn(RINGED[name], tmp_path))
    assert labels == {"PLUS": ("TopMetal1", True), "MINUS": ("Metal5", True), "SUB": ("Metal1", True)}


@pytest.mark.parametrize("name", MIMS)
def test_the_bottom_plate_port_lies_clear_of_the_top_plate(cells, name):
    layout, cell = cells[name]
    top = own(cell, layout, "TopMetal1")
    port = own(cell, layout, "Metal5.pin")
    assert port.count() == 1 and (port & top).is_empty()
    assert port.bbox().height() >= um(2.0)


@pytest.mark.parametrize("name", ["rppd_string", "rppd_string_mid", "rsil_string_max"])
def test_a_series_string_ends_where_its_count_says(cells, name):
    layout, cell = cells[name]
    labels = {s.text.string: s.text.trans.disp for s in cell.shapes(layer(layout, "Metal1.pin")).each() if s.is_text()}
    middle = outline(cell, layout).center().y
    assert labels["PLUS"].y < middle
    assert (labels["MINUS"].y > middle) == (RINGED[name].count % 2 == 1)


def test_cascode_core_schematic_nets():
    nets = {device.name: device.nets for device in CascodeCore(count=2).schematic()}
    assert nets["QCE1"] == nets["QCE2"] == {"C": "MID", "B": "BCE", "E": "E", "S": "SUB"}
    assert nets["QCB1"] == nets["QCB2"] == {"C": "C", "B": "BCB", "E": "MID", "S": "SUB"}


def fresh_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


@pytest.fixture(scope="module")
def cells():
    """Every cell of gamlay/cells.py, each drawn once into a layout of its own."""
    drawn = {}
    for name, record in CELLS.items():
        layout = fresh_layout()
        drawn[name] = (layout, record.draw(layout, name))
    return drawn


def own(cell, layout, name):
    return db.Region(cell.shapes(layer(layout, name)))


def test_guard_ring_has_contacts_on_every_side():
    layout = fresh_layout()
    cell = GuardRing(box=(0.0, 0.0, 6.0, 4.0), width=0.5).draw(layout, "ring")
    contacts = [s.box for s in cell.shapes(layer(layout, "Cont")).each()]
    assert any(c.top <= 0 for c in contacts)
    assert any(c.bottom >= 4000 for c in contacts)
    assert any(c.right <= 0 and 0 < c.bottom < 4000 for c in contacts)
    assert any(c.left >= 6000 and 0 < c.bottom < 4000 for c in contacts)
    inner = db.Box(0, 0, 6000, 4000)
    assert not any(inner.overlaps(c) for c in contacts)


@pytest.mark.parametrize("width, across", [(0.33, 1), (0.68, 1), (0.69, 2), (2.0, 5)])
def test_contact_rows_across_a_ring_side(width, across):
    layout = fresh_layout()
    cell = GuardRing(box=(0.0, 0.0, 20.0, 20.0), width=width).draw(layout, "ring")
    bottom = {s.box.bottom for s in cell.shapes(layer(layout, "Cont")).each() if s.box.top <= 0}
    assert len(bottom) == across


@pytest.mark.parametrize("name", RINGED)
def test_the_ring_is_one_net_under_the_sub_label(cells, name):
    # stands in for LVS where signoff has no device to compare (a ring alone)
    layout, cell = cells[name]
    activ = own(cell, layout, "Activ").merged()
    assert activ.count() == 1
    assert activ.bbox() == outline(cell, layout)
    metal = own(cell, layout, "Metal1").merged().interacting(activ)
    assert metal.count() == 1
    contacts = own(cell, layout, "Cont")
    assert not contacts.is_empty()
    assert (contacts - activ).is_empty() and (contacts - metal).is_empty()
    labels = [s.text for s in cell.shapes(layer(layout, "Metal1.pin")).each() if s.is_text() and s.text.string == "SUB"]
    assert len(labels) == 1
    assert metal.interacting(db.Region(db.Box(labels[0].trans.disp, labels[0].trans.disp).enlarged(1, 1))).count() == 1


@pytest.mark.parametrize("name", RINGED)
def test_ring_contacts_keep_half_the_array_space_from_the_outline(cells, name):
    layout, cell = cells[name]
    inside = outline(cell, layout).enlarged(-outer_margin(), -outer_margin())
    contacts = own(cell, layout, "Cont")
    assert (contacts - db.Region(inside)).is_empty()


@pytest.mark.parametrize("name", RINGED)
def test_the_outline_is_the_ring_and_the_implant_hangs_over_it(cells, name):
    layout, cell = cells[name]
    box = outline(cell, layout)
    implant = um(rule("pSD.c1"))
    assert cell.bbox() == box.enlarged(implant, implant)


def test_a_cell_without_outline_is_refused():
    layout = fresh_layout()
    with pytest.raises(ValueError, match="outline"):
        outline(layout.create_cell("bare"), layout)


@pytest.mark.parametrize("nx", range(1, 11))
def test_cascode_collector_bar_holds_vias(nx):
    layout = fresh_layout()
    cell = CascodeCore(nx=nx).draw(layout, "core")
    vias = own(cell, layout, "Via1")
    assert vias.count() >= 1
    assert not (vias & own(cell, layout, "Metal2")).is_empty()


def test_spread_fits_exactly_at_the_least_room():
    assert spread(0, 160, 160, 180) == [0]
    assert spread(0, 155, 160, 180) == []
    assert spread(0, 500, 160, 180) == [0, 340]


def test_spread_keeps_both_margins_when_the_slack_is_odd():
    starts = spread(0, 505, 160, 180)
    assert starts == [0, 340] or starts == [5, 345]
    assert starts[0] >= 0 and starts[-1] + 160 <= 505
    assert all(x % STEP == 0 for x in starts)


def test_cut_array_uses_each_margin():
    box = db.Box(0, 0, 1000, 500)
    cuts = cut_array(box, 160, 180, 200, (100, 70, 100, 70))
    assert cuts
    assert min(c.left for c in cuts) >= 100 and max(c.right for c in cuts) <= 900
    assert min(c.bottom for c in cuts) >= 70 and max(c.top for c in cuts) <= 430
    assert len({c.bottom for c in cuts}) == 1


def test_the_tile_holds_every_ordered_pair_both_ways():
    tile = CELLS[TILE]
    names = [name for name, _ in tile.cells]
    assert names == list(PRIMITIVES)
    pairs = [(direction, a, b) for direction, (a, _), (b, _) in tile.pairs()]
    assert len(pairs) == 2 * len(names) ** 2
    assert len(set(pairs)) == len(pairs)
    assert {direction for direction, _, _ in pairs} == {"right", "above"}


def test_the_tile_schematic_joins_only_the_substrate():
    devices = CELLS[TILE].schematic()
    assert len(devices) == 4 * len(PRIMITIVES) ** 2
    nets = [net for device in devices for port, net in device.nets.items() if port != "SUB"]
    assert len(nets) == len(set(nets))
    assert {device.nets["SUB"] for device in devices} == {"SUB"}


def test_the_rings_of_each_abutted_pair_merge(cells):
    layout, top = cells[TILE]
    activ = db.Region(top.begin_shapes_rec(layer(layout, "Activ"))).merged()
    metal = db.Region(top.begin_shapes_rec(layer(layout, "Metal1"))).merged()
    boxes = {}
    for instance in top.each_inst():
        box = outline(instance.cell, layout).transformed(instance.trans)
        boxes.setdefault(instance.cell.name, []).append(box)
    outlines = sorted(box for found in boxes.values() for box in found)
    assert len(outlines) == 2 * len(CELLS[TILE].pairs())
    for box in outlines:
        # the neighbour touching this outline shares its ring: one Activ and one Metal1 piece spans both
        touching = [other for other in outlines if other != box and other.touches(box)]
        assert len(touching) == 1
        corner = db.Region(db.Box(box.left, box.bottom, box.left + 10, box.bottom + 10))
        far = touching[0]
        other_corner = db.Region(db.Box(far.left, far.bottom, far.left + 10, far.bottom + 10))
        for region in (activ, metal):
            piece = region.interacting(corner)
            assert piece.count() == 1
            assert not (piece & other_corner).is_empty()


def test_a_tile_cell_without_a_substrate_port_is_refused():
    with pytest.raises(ValueError, match="SUB"):
        AbutmentTile((("odd", type("Odd", (), {"ports": ("A",)})()),))


def test_signoff_lists_exactly_the_cells():
    config = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    assert config["library"]["cells"] == list(CELLS)


def test_a_footprint_unlike_the_pcell_stops_the_drawing(tmp_path, monkeypatch):
    from dataclasses import replace

    from gamlay import npn
    from gamlay.kit import KitError

    monkeypatch.setitem(npn.VARIANTS, "npn13G2", replace(npn.VARIANTS["npn13G2"], width_per_emitter=1.80))
    with pytest.raises(KitError, match="outline"):
        drawn(NpnArray(nx=2), tmp_path)


def short_via_enclosures(layout, cell):
    """Via1 of the flattened cell that lack V1.c1 of Metal1 on both sides of either axis."""
    metal = db.Region(cell.begin_shapes_rec(layer(layout, "Metal1"))).merged()
    need = um(rule("V1.c1"))
    short = []
    for via in db.Region(cell.begin_shapes_rec(layer(layout, "Via1"))).each():
        box = via.bbox()
        across = db.Region(box.enlarged(need, 0)) - metal
        along = db.Region(box.enlarged(0, need)) - metal
        if not across.is_empty() and not along.is_empty():
            short.append(box)
    return short


@pytest.mark.parametrize("length", [1.35, 2.18, 3.0, 4.64])
def test_the_kit_pcell_lacks_the_via_endcap_at_some_lengths(length):
    from gamlay.kit import pcell_library

    layout = fresh_layout()
    pcell = layout.create_cell("npn13G2V", pcell_library().name(), {"Nx": 2, "le": f"{length:.3f}u"})
    assert short_via_enclosures(layout, pcell)


@pytest.mark.parametrize("length", [1.0, 1.35, 2.0, 2.18, 3.0, 4.64, 5.0])
def test_every_via_of_an_npn13g2v_array_keeps_its_endcap(length):
    layout = fresh_layout()
    cell = NpnArray(variant="npn13G2v", nx=2, emitter_length=length, count=2).draw(layout, "dut")
    assert short_via_enclosures(layout, cell) == []


@pytest.mark.parametrize("name", RINGED)
def test_every_via_of_every_cell_keeps_its_endcap(cells, name):
    layout, cell = cells[name]
    assert short_via_enclosures(layout, cell) == []
