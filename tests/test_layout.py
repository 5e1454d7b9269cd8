import klayout.db as db
import pytest

from gamlay.build import write_gds
from gamlay.cascode import CascodeCore
from gamlay.cells import PRIMITIVES
from gamlay.geometry import layer
from gamlay.guard_ring import GuardRing
from gamlay.kit import DBU
from gamlay.npn import NpnArray
from gamlay.readback import npn_devices

ARRAYS = [
    NpnArray(nx=1),
    NpnArray(nx=10, count=3),
    NpnArray(nx=4, count=2, pitch=20.0),
    NpnArray(variant="npn13G2v", nx=1, emitter_length=1.0),
    NpnArray(variant="npn13G2v", nx=8, emitter_length=5.0, count=2),
] + [record for record in PRIMITIVES.values() if isinstance(record, NpnArray)]


def drawn(record, tmp_path, name="dut"):
    path = tmp_path / f"{name}.gds"
    write_gds(record, name, path)
    return path


def top_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    labels = {}
    for metal in ("Metal1", "Metal2"):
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
    with pytest.raises(RuntimeError):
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


def test_cascode_core_schematic_nets():
    nets = {device.name: device.nets for device in CascodeCore(count=2).schematic()}
    assert nets["QCE1"] == nets["QCE2"] == {"C": "MID", "B": "BCE", "E": "E", "S": "SUB"}
    assert nets["QCB1"] == nets["QCB2"] == {"C": "C", "B": "BCB", "E": "MID", "S": "SUB"}


def test_guard_ring_has_contacts_on_every_side(tmp_path):
    ring = GuardRing(box=(0.0, 0.0, 6.0, 4.0), width=0.5)
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("ring")
    ring.draw(layout, cell)
    contacts = [s.box for s in cell.shapes(layer(layout, "Cont")).each()]
    assert any(c.top <= 0 for c in contacts)
    assert any(c.bottom >= 4000 for c in contacts)
    assert any(c.right <= 0 and 0 < c.bottom < 4000 for c in contacts)
    assert any(c.left >= 6000 and 0 < c.bottom < 4000 for c in contacts)
    inner = db.Box(0, 0, 6000, 4000)
    assert not any(inner.overlaps(c) for c in contacts)


def test_a_footprint_unlike_the_pcell_stops_the_drawing(tmp_path, monkeypatch):
    from dataclasses import replace

    from gamlay import npn
    from gamlay.kit import KitError

    monkeypatch.setitem(npn.VARIANTS, "npn13G2", replace(npn.VARIANTS["npn13G2"], width_per_emitter=1.80))
    with pytest.raises(KitError, match="outline"):
        drawn(NpnArray(nx=2), tmp_path)
