import io
from pathlib import Path

import klayout.db as db
import pytest

from gamlay import values
from gamlay.build import write_gds
from gamlay.cells import CELLS
from gamlay.geometry import layer, um
from gamlay.kit import DBU, KitError, parse_number
from gamlay.mim import MimArray
from gamlay.ngspice import SimulationError, run
from gamlay.readback import ReadbackError, load
from gamlay.readback.mim import DrawnUnit, mim_array
from gamlay.readback.resistor import DrawnSegment, resistance_between, resistor_string
from gamlay.record import RecordError
from gamlay.resistor import ResistorString
from gamlay.simulated import impedance, printed, rfcmim, simulated_capacitance, simulated_resistance, subcircuit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RESISTORS = [
    "rppd_string", "rsil_string", "rppd_string_min", "rppd_string_mid", "rppd_string_max",
    "rsil_string_min", "rsil_string_mid", "rsil_string_max",
]
MIMS = ["cmim_array", "cmim_array_min", "cmim_array_mid", "cmim_array_max"]


def built(name):
    return load(BUILD / "gds" / f"{name}.gds")


def drawn(record, name="dut"):
    layout = db.Layout()
    layout.dbu = DBU
    cell = record.draw(layout, name)
    return layout, cell


def erase(cell, layout, name, box):
    """Removes the cell's own shapes on layer name that overlap box, not just their bounding boxes."""
    shapes = cell.shapes(layer(layout, name))
    for shape in list(shapes.each_overlapping(box)):
        if not (db.Region(shape.polygon) & db.Region(box)).is_empty():
            shapes.erase(shape)


def pin_box(cell, layout, metal, port):
    texts = [shape.text for shape in cell.shapes(layer(layout, metal + ".text")).each() if shape.text_string == port]
    point = db.Point(texts[0].x, texts[0].y)
    boxes = [shape.box for shape in cell.shapes(layer(layout, metal + ".pin")).each() if shape.is_box()]
    return next(box for box in boxes if box.contains(point))


# read-back of the built cells

@pytest.mark.parametrize("name", RESISTORS)
def test_segments_read_back_as_the_record_draws_them(name):
    record = CELLS[name]
    string = resistor_string(built(name))
    assert len(string.active) == record.count
    assert len(string.dummies) == (2 if record.dummies else 0)
    assert {segment.kind for segment in string.segments} == {record.kind}
    assert {segment.width for segment in string.segments} == {record.width}
    assert {segment.length for segment in string.segments} == {record.length}
    assert [set(segment.nets) for segment in string.active] == [set(nets) for nets in record.nets()]


@pytest.mark.parametrize("name", MIMS)
def test_units_read_back_as_the_record_draws_them(name):
    record = CELLS[name]
    array = mim_array(built(name))
    assert len(array.units) == record.rows * record.columns
    assert {(unit.width, unit.length) for unit in array.units} == {(record.width, record.length)}


# values against ngspice

@pytest.mark.parametrize("name", ["rppd_string", "rsil_string"])
def test_resistance_agrees_with_the_netlist(name, tmp_path):
    netlist = subcircuit(BUILD / "netlist" / f"{name}.spice", name)
    simulated = simulated_resistance(netlist, name, tmp_path, "typical")
    assert resistor_string(built(name)).resistance == pytest.approx(simulated, rel=0.05)


def test_capacitance_agrees_with_the_netlist(tmp_path):
    netlist = subcircuit(BUILD / "netlist" / "cmim_array.spice", "cmim_array")
    simulated = simulated_capacitance(netlist, "cmim_array", tmp_path, "typical")
    assert mim_array(built("cmim_array")).capacitance == pytest.approx(simulated, rel=0.05)


def test_rppd_temperature_follows_the_model(tmp_path):
    netlist = subcircuit(BUILD / "netlist" / "rppd_string.spice", "rppd_string")
    for temp in (85, -40):
        deck = (f"* rppd_string at {temp} C\n{netlist}\nXdut plus 0 0 rppd_string\nItest 0 plus dc 1e-6\n"
                ".control\nop\nlet resistance = v(plus) / 1e-6\nprint resistance\n.endc\n.end\n")
        simulated = printed(run(deck, tmp_path / str(temp), "typical", temp), "resistance")
        assert resistor_string(built("rppd_string"), temp=temp).resistance == pytest.approx(simulated, rel=0.05)


# hand-worked values

def test_one_rppd_segment_by_hand():
    layout, _ = drawn(ResistorString(kind="rppd", width=0.5, length=5.0))
    string = resistor_string(layout)
    assert string.resistance == pytest.approx(260 * 5 / 0.506 + 2 * 35 / 0.5, rel=1e-9)


def test_one_rsil_segment_by_hand_at_85_c():
    segment = DrawnSegment("rsil", 2.0, 4.0, ("PLUS", "MINUS"), (0, 0, 2, 4))
    body, heads = 7 * 4 / 2.01, 2 * 4.5 / 2
    rise = 85 - 27
    expected = body * (1 + 3100e-6 * rise + 0.3e-6 * rise**2) + heads * (1 + 1300e-6 * rise)
    assert segment.resistance(85) == pytest.approx(expected, rel=1e-9)


def test_one_mim_unit_by_hand():
    unit = DrawnUnit(10.0, 10.0, 100.0, 40.0, (0, 0, 10, 10))
    assert unit.capacitance() == pytest.approx(1.5e-3 * 100e-12 + 40e-12 * 40e-6, rel=1e-9)


def test_cap_cmim_at_60_ghz_is_its_series_resistance_and_plates(tmp_path):
    netlist = subcircuit(BUILD / "netlist" / "cmim_array.spice", "cmim_array")
    real, imaginary = impedance(netlist, "cmim_array", tmp_path, 60e9)
    assert real == pytest.approx(0.055 / 4, rel=0.01)
    assert imaginary == pytest.approx(-1 / (2 * 3.141592653589793 * 60e9 * 606.4e-15), rel=0.01)


def test_cap_rfcmim_resonates_above_60_ghz(tmp_path):
    resonance, real, imaginary = rfcmim(CELLS["cmim_array"], tmp_path, 60e9)
    assert 60e9 < resonance < 1e12
    assert real > 0 and imaginary < 0


# nodal analysis

def test_series_and_parallel():
    assert resistance_between([("P", "A", 100.0), ("A", "M", 200.0)], "P", "M") == pytest.approx(300)
    assert resistance_between([("P", "M", 100.0), ("P", "M", 300.0)], "P", "M") == pytest.approx(75)
    assert resistance_between([("P", "M", 300.0), ("P", "M", 100.0)], "P", "M") == pytest.approx(75)


def test_unbalanced_bridge():
    branches = [("P", "A", 1.0), ("P", "B", 2.0), ("A", "M", 2.0), ("B", "M", 1.0), ("A", "B", 1.0)]
    assert resistance_between(branches, "P", "M") == pytest.approx(1.4)
    assert resistance_between(list(reversed(branches)), "M", "P") == pytest.approx(1.4)


def test_branches_away_from_the_path_do_not_count():
    branches = [("P", "M", 100.0), ("M", "X", 5.0), ("Y", "Z", 1.0), ("P", "P", 1.0)]
    assert resistance_between(branches, "P", "M") == pytest.approx(100)


@pytest.mark.parametrize(
    "branches",
    [[], [("P", "A", 1.0), ("B", "M", 1.0)], [("P", "M", 0.0)], [("P", "M", -1.0)], [("P", "M", float("nan"))]],
    ids=["empty", "open", "zero", "negative", "nan"],
)
def test_open_or_bad_networks_fail(branches):
    with pytest.raises(ReadbackError):
        resistance_between(branches, "P", "M")


# drawings with faults

def test_a_removed_strap_is_an_open():
    layout, cell = drawn(ResistorString(kind="rppd", width=0.5, length=5.0, count=2))
    body = db.Region(cell.begin_shapes_rec(layer(layout, "PolyRes"))).bbox()
    erase(cell, layout, "Metal1", db.Box(body.left, body.top, body.right, body.top + um(0.5)))
    with pytest.raises(ReadbackError, match="no resistor path"):
        resistor_string(layout)


def test_plus_shorted_to_minus_fails():
    layout, cell = drawn(ResistorString(kind="rppd", width=0.5, length=5.0, count=2))
    joined = pin_box(cell, layout, "Metal1", "PLUS") + pin_box(cell, layout, "Metal1", "MINUS")
    cell.shapes(layer(layout, "Metal1")).insert(joined)
    with pytest.raises(ReadbackError, match="PLUS and MINUS are shorted"):
        resistor_string(layout)


def test_a_gds_without_the_plus_label_fails(tmp_path):
    layout, cell = drawn(ResistorString(kind="rsil", width=2.0, length=4.0, count=2, connection="parallel"))
    for name in ("Metal1.pin", "Metal1.text"):
        shapes = cell.shapes(layer(layout, name))
        for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text_string == "PLUS"]:
            shapes.erase(shape)
    layout.write(str(tmp_path / "dut.gds"))
    with pytest.raises(ReadbackError, match="no label PLUS"):
        resistor_string(load(tmp_path / "dut.gds"))


def test_a_label_off_its_metal_fails():
    layout, cell = drawn(ResistorString(kind="rppd", width=0.5, length=5.0, count=2))
    shapes = cell.shapes(layer(layout, "Metal1.text"))
    plus = next(shape for shape in shapes.each() if shape.text_string == "PLUS")
    shapes.erase(plus)
    shapes.insert(db.Text("PLUS", db.Trans(db.Point(-um(5.0), -um(5.0)))))
    with pytest.raises(ReadbackError, match="label PLUS at -5,-5 is not on Metal1"):
        resistor_string(layout)


def test_a_third_head_on_a_body_fails():
    layout, cell = drawn(ResistorString(kind="rppd", width=0.5, length=5.0))
    body = db.Region(cell.begin_shapes_rec(layer(layout, "PolyRes"))).bbox()
    middle = body.center().y
    cell.shapes(layer(layout, "GatPoly")).insert(db.Box(body.right, middle, body.right + um(0.5), middle + um(0.5)))
    with pytest.raises(ReadbackError, match="touches 3 GatPoly heads"):
        resistor_string(layout)


def test_a_body_of_unknown_kind_fails():
    layout, _ = drawn(ResistorString(kind="rsil", width=2.0, length=4.0))
    for cell in layout.each_cell():
        cell.shapes(layer(layout, "RES")).clear()
    with pytest.raises(ReadbackError, match="neither under RES"):
        resistor_string(layout)


def test_a_mim_unit_without_its_vias_fails():
    layout, cell = drawn(MimArray(width=10.0, length=10.0, rows=1, columns=2))
    cell.flatten(True)
    unit = sorted(db.Region(cell.shapes(layer(layout, "MIM"))).merged().each(), key=lambda p: p.bbox().left)[0]
    erase(cell, layout, "Vmim", unit.bbox())
    with pytest.raises(ReadbackError, match="top on another net"):
        mim_array(layout)


def test_a_top_via_from_plate_to_plate_is_a_short():
    layout, cell = drawn(MimArray(width=10.0, length=10.0, rows=2, columns=2))
    middle = db.Region(cell.begin_shapes_rec(layer(layout, "TopMetal1"))).bbox().center()
    via = db.Box(middle.x - um(0.21), middle.y - um(0.21), middle.x + um(0.21), middle.y + um(0.21))
    cell.shapes(layer(layout, "TopVia1")).insert(via)
    with pytest.raises(ReadbackError, match="PLUS and MINUS are shorted"):
        mim_array(layout)


def test_a_mim_array_without_the_minus_label_fails(tmp_path):
    path = tmp_path / "dut.gds"
    write_gds(MimArray(), "dut", path)
    layout = load(path)
    cell = layout.top_cells()[0]
    cell.shapes(layer(layout, "Metal5.text")).clear()
    with pytest.raises(ReadbackError, match="no label MINUS"):
        mim_array(layout)


@pytest.mark.parametrize(
    "content", [None, b"", b"not a layout\n" * 20, "truncated"], ids=["missing", "empty", "garbled", "truncated"]
)
def test_unreadable_files_fail(tmp_path, content):
    path = tmp_path / "dut.gds"
    if content == "truncated":
        whole = (BUILD / "gds" / "rppd_string.gds").read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    elif content is not None:
        path.write_bytes(content)
    with pytest.raises(ReadbackError):
        resistor_string(load(path))


def test_the_made_up_kit_is_refused():
    with pytest.raises(RecordError, match="kit"):
        ResistorString(kit="nokit")
    with pytest.raises(RecordError, match="kit"):
        MimArray(kit="nokit")


# parsing

def test_kit_figures_with_suffixes():
    assert parse_number("1.5m") == pytest.approx(1.5e-3)
    assert parse_number("40p") == pytest.approx(40e-12)
    assert parse_number("0.006u") == pytest.approx(6e-9)
    assert parse_number("260.0") == 260.0
    assert parse_number(0.5) == 0.5


@pytest.mark.parametrize("text", ["", "u", "1.5q", "1.5 m", "one", "nan", True], ids=str)
def test_garbled_kit_figures_fail(text):
    with pytest.raises(KitError):
        parse_number(text)


def test_printed_values():
    assert printed("\nresistance = 1.071893e+04\n", "resistance") == pytest.approx(10718.93)
    assert printed("resonance           =  1.119e+11\n", "resonance") == pytest.approx(1.119e11)


@pytest.mark.parametrize(
    "output",
    ["", "resistances = 1e4\n", "resistance = 1e4\nresistance = 1e4\n", "resistance = 1e4,0\n", "resistance = nan\n"],
    ids=["missing", "other-name", "twice", "complex", "nan"],
)
def test_missing_or_garbled_printed_values_fail(output):
    with pytest.raises(SimulationError):
        printed(output, "resistance")


def test_a_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(SimulationError):
        subcircuit(tmp_path / "none.spice", "rppd_string")
    (tmp_path / "other.spice").write_text(".subckt other PLUS MINUS SUB\n.ends\n")
    with pytest.raises(SimulationError, match="no .subckt rppd_string"):
        subcircuit(tmp_path / "other.spice", "rppd_string")


def test_the_report_covers_every_resistor_and_mim_cell(tmp_path):
    out = io.StringIO()
    values.report(BUILD, tmp_path, out)
    text = out.getvalue()
    for name in RESISTORS + MIMS:
        assert f"\n{name} " in text
    assert "no self-resonance" in text and "self-resonance" in text.split("cap_rfcmim:")[1]
