import math

import klayout.db as db
import pytest

from gamlay.build import write_gds
from gamlay.cells import CELLS, COILS, EXTRACTED
from gamlay.extract import netlist, run_deck
from gamlay.geometry import layer
from gamlay.guard_ring import GuardRing
from gamlay.inductor import coupling as couplings
from gamlay.inductor.coil import Inductor, Stub, inductor_symbol
from gamlay.readback.coil import coils
from gamlay.inductor.shape import Coil, least_inner
from gamlay.readback import ReadbackError
from gamlay.record import RecordError

COIL_CELLS = {name: CELLS[name] for name in EXTRACTED}


def drawn(record, tmp_path, name="dut"):
    path = tmp_path / f"{name}.gds"
    write_gds(record, name, path)
    return path


def refused(make, field):
    with pytest.raises(RecordError) as caught:
        make()
    assert caught.value.field == field
    return caught.value


# records

def test_an_inductor_needs_exactly_one_diameter():
    refused(lambda: Inductor(), "inner")
    refused(lambda: Inductor(inner=40.0, outer=52.0), "inner")
    assert Inductor(outer=52.0).inner == 40.0
    assert Inductor(inner=40.0).outer == 52.0


@pytest.mark.parametrize("field, good, bad", [
    ("width", 2.0, 1.995), ("width", 12.0, 12.005), ("spacing", 2.0, 1.995), ("spacing", 6.0, 6.005),
    ("ring_width", 0.33, 0.325), ("ring_width", 2.0, 2.005),
])
def test_inductor_limits(field, good, bad):
    Inductor(inner=150.0, **{field: good})
    refused(lambda: Inductor(inner=150.0, **{field: bad}), field)


@pytest.mark.parametrize("turns", [0, 4, True, 2.0])
def test_inductor_turns_limits(turns):
    refused(lambda: Inductor(inner=150.0, turns=turns), "turns")


@pytest.mark.parametrize("turns, width, spacing", [(1, 2.0, 2.0), (2, 2.0, 2.0), (3, 12.0, 6.0), (2, 6.0, 2.0)])
def test_the_least_inner_diameter_is_accepted_and_a_step_less_refused(turns, width, spacing):
    least = math.ceil(least_inner(width, spacing, turns) / 0.01 - 1e-9) * 0.01
    Inductor(width=width, spacing=spacing, turns=turns, inner=round(least, 2))
    error = refused(lambda: Inductor(width=width, spacing=spacing, turns=turns, inner=round(least - 0.01, 2)), "inner")
    assert "room" in str(error)


def test_inductor_diameter_limits():
    Inductor(inner=200.0)
    refused(lambda: Inductor(inner=200.01), "inner")
    refused(lambda: Inductor(inner=40.005), "inner")
    refused(lambda: Inductor(outer=212.01), "outer")
    refused(lambda: Inductor(outer=math.nan), "outer")


def test_stub_limits():
    Stub(length=39.39, width=2.0)
    refused(lambda: Stub(length=39.38, width=2.0), "length")
    Stub(length=700.0)
    refused(lambda: Stub(length=700.01), "length")
    refused(lambda: Stub(width=1.995), "width")
    refused(lambda: Stub(width=12.005), "width")
    refused(lambda: Stub(ground="supply"), "ground")


@pytest.mark.parametrize("make", [lambda: Inductor(inner=40.0, kit="nokit"), lambda: Stub(kit="nokit")])
def test_records_refuse_other_kits(make):
    refused(make, "kit")


def test_a_stub_comes_nearest_its_length():
    stub = Stub(length=202.83)
    drawn_length = stub.length_of(stub.inner)
    assert abs(drawn_length - stub.length) <= 16 * math.tan(math.pi / 8) * 0.005 + 1e-9


# drawing and read-back

@pytest.mark.parametrize("name", EXTRACTED)
def test_every_coil_reads_back_as_its_record(name, tmp_path):
    record = COIL_CELLS[name]
    found = coils(drawn(record, tmp_path))
    assert len(found) == 1
    coil = record.coil
    assert (found[0].width, found[0].spacing, found[0].inner, found[0].turns) == pytest.approx(
        (coil.width, coil.spacing, coil.inner, coil.turns), abs=0.002)


@pytest.mark.parametrize("record", [
    Inductor(width=6.0, spacing=2.0, inner=40.0),
    Inductor(width=3.0, spacing=2.5, turns=2, inner=60.0),
    Inductor(width=4.0, spacing=3.0, turns=3, inner=70.0),
    Stub(length=250.0, width=5.0),
], ids=["one-turn", "two-turn", "three-turn", "stub"])
def test_the_kit_deck_extracts_what_we_read_back(record, tmp_path):
    path = drawn(record, tmp_path)
    ours = coils(path)[0]
    text = run_deck(path, "dut", tmp_path)
    extracted = netlist(text, "dut", list(record.ports), path)
    line = next(line for line in extracted.splitlines() if line.startswith("XL1"))
    values = dict(word.split("=") for word in line.split() if "=" in word)
    assert float(values["w"]) * 1e6 == pytest.approx(ours.width, abs=1e-3)
    assert float(values["s"]) * 1e6 == pytest.approx(ours.spacing, abs=1e-3)
    assert float(values["d"]) * 1e6 == pytest.approx(ours.inner, abs=1e-3)
    assert int(values["nr_r"]) == ours.turns == record.coil.turns


def test_a_stub_with_the_ring_return_has_lb_on_sub(tmp_path):
    path = drawn(Stub(length=250.0), tmp_path)
    extracted = netlist(run_deck(path, "dut", tmp_path), "dut", ["LA", "SUB"], path)
    assert "XL1 LA SUB SUB inductor" in extracted
    assert "C2" not in extracted


@pytest.mark.parametrize("turns", [1, 2, 3])
def test_a_coil_has_one_topmetal2_piece_for_each_turn(turns):
    coil = Coil(3.0, 2.0, 60.0, turns)
    assert coil.shapes["TopMetal2"].count() == turns
    assert coil.shapes["TopMetal1"].count() == turns - 1
    assert (coil.shapes["TopMetal2"] + coil.shapes["TopMetal1"]).merged().count() == 1


@pytest.mark.parametrize("turns", [1, 2, 3])
def test_the_centre_line_runs_from_la_to_lb_through_every_turn(turns):
    coil = Coil(3.0, 2.0, 60.0, turns)
    points = coil.centre_line()
    length = sum(math.dist(a, b) for a, b in zip(points, points[1:]))
    # each turn's octagon, less the end gap, with each crossing's diagonals in place of the flats
    pitch, tan = coil.pitch, math.tan(math.pi / 8)
    expected = 16 * tan * (turns * (coil.inner + coil.width) / 2 + pitch * turns * (turns - 1) / 2) - coil.spacing
    expected += (turns - 1) * 2 * pitch * (math.sqrt(2) - 1)
    assert length == pytest.approx(expected, rel=1e-9)
    assert points[0] == (-1.0, -(coil.apothem(turns - 1) + 1.5)) and points[-1][0] == 1.0


@pytest.mark.parametrize("side", [-1, 1], ids=["narrow-left", "narrow-right"])
def test_the_read_back_width_is_the_least(side, tmp_path):
    record = Inductor(width=6.0, spacing=2.0, inner=60.0)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = record.draw(layout, "dut")
    # a 1 um notch in the outer edge of one side leaves 5 um there
    apothem = round((record.inner / 2) * 1000)
    inner, outer = sorted((side * (apothem + 5000), side * (apothem + 6000)))
    notch = db.Box(inner, -2000, outer, 2000)
    shapes = cell.shapes(layer(layout, "TopMetal2"))
    region = db.Region(shapes) - db.Region(notch)
    shapes.clear()
    shapes.insert(region)
    path = tmp_path / "dut.gds"
    layout.write(str(path))
    assert coils(path)[0].width == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("side", [-1, 1], ids=["close-left", "close-right"])
def test_the_read_back_spacing_is_the_least(side, tmp_path):
    record = Inductor(width=3.0, spacing=3.0, turns=2, inner=60.0)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = record.draw(layout, "dut")
    # a 1 um bump on the inner turn's outer edge, on one side, leaves 2 um to the outer turn there
    edge = round((record.inner / 2 + record.width) * 1000)
    left, right = sorted((side * edge, side * (edge + 1000)))
    cell.shapes(layer(layout, "TopMetal2")).insert(db.Box(left, -2000, right, 2000))
    path = tmp_path / "dut.gds"
    layout.write(str(path))
    assert coils(path)[0].spacing == pytest.approx(2.0, abs=1e-3)


def test_a_trace_that_turns_back_more_than_twice_has_no_centre_line():
    from gamlay.readback.coil import midline
    with pytest.raises(ReadbackError, match="4 ends"):
        midline(db.Polygon(db.Box(0, 0, 10000, 2000)))


def test_readback_refuses_a_marker_without_metal(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("dut")
    cell.shapes(layer(layout, "IND")).insert(db.Box(0, 0, 10000, 10000))
    cell.shapes(layer(layout, "TEXT")).insert(db.Text("inductor2", db.Trans(db.Point(5000, 5000))))
    path = tmp_path / "dut.gds"
    layout.write(str(path))
    with pytest.raises(ReadbackError, match="no TopMetal2"):
        coils(path)


def test_readback_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(ReadbackError, match="not a readable layout"):
        coils(path)


def test_a_multi_turn_coil_has_no_one_centre_line(tmp_path):
    found = coils(drawn(Inductor(width=3.0, spacing=2.0, turns=2, inner=60.0), tmp_path))[0]
    with pytest.raises(ReadbackError, match="one-turn"):
        found.centre_line()


@pytest.mark.parametrize("record", [COILS["stub_130ph"], Inductor(width=2.005, spacing=2.005, inner=30.01)],
                         ids=["stub_130ph", "odd-spacing"])
def test_the_read_back_centre_line_is_the_drawn_one(record, tmp_path):
    found = coils(drawn(record, tmp_path))[0].centre_line()
    expected = record.coil.centre_line()
    # the read-back line runs the other way round, and its corners sit on the grid
    assert len(found) == len(expected)
    for point, other in zip(found, reversed(expected)):
        assert math.dist(point, other) < 0.006
    # its ends are the end gap's edges as drawn
    assert [*found[-1], *found[0]] == pytest.approx([*expected[0], *expected[-1]], abs=1e-9)


# the cell around the coil

def ring_region(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return layout, top, db.Region(top.begin_shapes_rec(layer(layout, "Metal1"))).merged()


def test_the_ring_is_no_closed_loop(tmp_path):
    _, _, metal = ring_region(drawn(COILS["ind_160ph"], tmp_path))
    assert all(polygon.holes() == 0 for polygon in metal.each())
    closed = GuardRing(box=(0.0, 0.0, 20.0, 20.0))
    assert closed.cut.is_empty()
    assert GuardRing(box=(0.0, 0.0, 20.0, 20.0), opening=2.0).cut.bbox().width() == 2000


def test_a_closed_ring_is_a_loop(tmp_path):
    path = drawn(GuardRing(box=(0.0, 0.0, 20.0, 20.0)), tmp_path)
    _, _, metal = ring_region(path)
    assert [polygon.holes() for polygon in metal.each()] == [1]


@pytest.mark.parametrize("opening", [1.99, 18.36, 2.005, math.inf])
def test_the_ring_opening_limits(opening):
    # the widest opening leaves each corner a ring width and a contact's room: 20 - 2 (0.5 + 0.33) um
    GuardRing(box=(0.0, 0.0, 20.0, 20.0), opening=2.0)
    GuardRing(box=(0.0, 0.0, 20.0, 20.0), opening=18.34)
    with pytest.raises(RecordError):
        GuardRing(box=(0.0, 0.0, 20.0, 20.0), opening=opening)


@pytest.mark.parametrize("name", ["ind_250ph", "stub_130ph", "stub_pin"])
def test_coil_ports_are_labelled_on_their_metals(name, tmp_path):
    layout, top, _ = ring_region(drawn(CELLS[name], tmp_path))
    labels = {}
    for metal in ("Metal1", "TopMetal2"):
        shapes = db.Region(top.begin_shapes_rec(layer(layout, metal)))
        for text in db.Texts(top.begin_shapes_rec(layer(layout, metal + ".pin"))).each():
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            labels[text.string] = (metal, not (shapes & spot).is_empty())
    expected = {"SUB": ("Metal1", True), "LA": ("TopMetal2", True)}
    if "LB" in CELLS[name].ports:
        expected["LB"] = ("TopMetal2", True)
    assert labels == expected


def test_the_deck_pins_touch_the_marker_edge(tmp_path):
    layout, top, _ = ring_region(drawn(COILS["ind_40ph"], tmp_path))
    marker = db.Region(top.begin_shapes_rec(layer(layout, "IND")))
    pins = db.Region(top.begin_shapes_rec(layer(layout, "IND.pin")))
    assert pins.count() == 2
    assert pins.interacting(marker.edges()).count() == 2


def test_the_inductor_symbol_writes_no_multiplier():
    text = inductor_symbol()
    assert "m=" not in text.replace("nr_r=", "").replace("model=", "")
    assert 'format="@spiceprefix@name @pinlist @model w=@w s=@s d=@d nr_r=@nr_r"' in text


# keep-out

def test_abutted_coil_cells_couple_by_under_two_percent():
    worst = max(
        (couplings.coupling(first, second, direction), names, direction)
        for names, (first, second) in (((a, b), (COIL_CELLS[a], COIL_CELLS[b])) for a in COIL_CELLS for b in COIL_CELLS)
        for direction in ("right", "above")
    )
    assert worst[0] < 0.02, worst


def test_placement_puts_the_second_outline_against_the_first():
    first, second = COILS["ind_40ph"], COILS["ind_160ph"]
    from gamlay.inductor.coil import outline
    one, two = outline(first.coil, first.ring_width), outline(second.coil, second.ring_width)
    dx, dy = couplings.placement(first, second, "right")
    assert dx == pytest.approx((one.right - two.left) / 1000)
    assert dy == pytest.approx((one.bottom - two.bottom) / 1000)
    dx, dy = couplings.placement(first, second, "above")
    assert (dx, dy) == pytest.approx(((one.left - two.left) / 1000, (one.top - two.bottom) / 1000))
    with pytest.raises(ValueError, match="direction"):
        couplings.placement(first, second, "below")


@pytest.mark.parametrize("near, far", [(150.0, 400.0), (400.0, 150.0)])
def test_coupling_falls_with_distance(near, far):
    record = COILS["ind_160ph"]
    first, second = (abs(couplings.mutual(record, record, (distance, 0.0))) for distance in (near, far))
    assert (first > second) == (near < far)


def test_distant_coils_couple_as_dipoles():
    from gamlay.inductor.neumann import dipole_mutual
    record = COILS["ind_250ph"]
    distance = 10 * record.coil.outer
    mutual = couplings.mutual(record, record, (distance, 0.0))
    area = couplings.area(record.coil)
    assert mutual < 0
    assert -mutual == pytest.approx(dipole_mutual(area, area, distance), rel=0.05)


def test_every_coil_cell_is_signed_off_on_our_own_extraction():
    import tomllib
    from pathlib import Path
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "prims.toml").read_text())
    given = {cell["name"]: cell["extracted"] for cell in config["cell"]}
    assert given == {name: f"build/extracted/{name}.spice" for name in EXTRACTED}
    assert config["spice"]["include"] == ["models/inductor.lib"]


# every drawn vertex on the kit's grid

def off_grid(path):
    """{layer name: count} of shapes in the flattened cell with a vertex off the kit's 5 nm grid."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    step = round(0.005 / layout.dbu)
    found = {}
    for index in layout.layer_indexes():
        count = 0
        for shape in top.begin_shapes_rec(index).each():
            polygon = shape.shape().polygon
            if polygon is None:
                continue
            polygon = polygon.transformed(shape.trans())
            if any(point.x % step or point.y % step for point in polygon.each_point_hull()):
                count += 1
        if count:
            found[layout.get_info(index).to_s()] = count
    return found


ODD_SIZES = {
    "survivor-2-turn": Inductor(width=9.88, spacing=3.055, turns=2, inner=191.42, ring_width=0.35),
    "survivor-3-turn": Inductor(width=2.82, spacing=4.855, turns=3, inner=196.57, ring_width=1.53),
    "odd-width-and-spacing": Inductor(width=2.005, spacing=2.005, inner=30.01, ring_width=0.335),
    "odd-width-3-turn": Inductor(width=5.005, spacing=2.015, turns=3, inner=120.03),
    "odd-stub": Stub(length=250.03, width=3.005, ring_width=0.335),
}


@pytest.mark.parametrize("name", list(ODD_SIZES))
def test_sizes_of_an_odd_number_of_grid_steps_draw_on_the_grid(name, tmp_path):
    assert off_grid(drawn(ODD_SIZES[name], tmp_path)) == {}


@pytest.mark.parametrize("name", list(ODD_SIZES))
def test_sizes_of_an_odd_number_of_grid_steps_read_back_as_drawn(name, tmp_path):
    record = ODD_SIZES[name]
    found = coils(drawn(record, tmp_path))
    coil = record.coil
    assert (found[0].width, found[0].spacing, found[0].inner, found[0].turns) == pytest.approx(
        (coil.width, coil.spacing, coil.inner, coil.turns), abs=1e-4)


def test_the_end_gap_is_spacing_wide_on_the_grid():
    from gamlay.inductor.shape import gap_edges
    for spacing, edges in ((2.0, (-1000, 1000)), (3.055, (-1525, 1530)), (4.855, (-2425, 2430))):
        assert gap_edges(spacing) == edges


def test_a_vertex_half_a_step_off_the_grid_is_found(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dut")
    top.shapes(layout.layer(126, 0)).insert(db.Box(0, 0, 2000, 2000))
    top.shapes(layout.layer(126, 0)).insert(db.Box(0, 3000, 1528, 4000))
    top.shapes(layout.layer(125, 0)).insert(db.Box(0, 0, 1000, 1005))
    path = tmp_path / "dut.gds"
    layout.write(str(path))
    assert off_grid(path) == {"126/0": 1}
