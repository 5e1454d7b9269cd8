from pathlib import Path

import klayout.db as db
import pytest

from gamlay import digest
from gamlay.cells import CELLS
from gamlay.geometry import layer
from gamlay.kit import DBU

REFERENCE = Path(__file__).resolve().parent / "cases" / "drawings.digest"


@pytest.fixture(scope="module")
def drawn():
    return digest.digests()


def test_the_reference_lists_exactly_the_cells():
    assert list(digest.read(REFERENCE.read_text())) == list(CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_each_cell_is_drawn_as_its_reference(drawn, name):
    # a difference here is a moved shape: if it was meant, run `make update-digests`
    assert drawn[name] == digest.read(REFERENCE.read_text())[name]


def test_a_shape_moved_by_one_grid_step_changes_the_digest():
    layout = db.Layout()
    layout.dbu = DBU
    cell = CELLS["npn_array"].draw(layout, "npn_array")
    before = digest.cell_digest(layout, cell)
    shape = next(iter(cell.shapes(layer(layout, "Cont")).each()))
    shape.transform(db.Trans(5, 0))
    after = digest.cell_digest(layout, cell)
    assert [key for key in before if before[key] != after[key]] == ["6/0"]


def test_a_moved_label_changes_the_digest():
    layout = db.Layout()
    layout.dbu = DBU
    cell = CELLS["npn_array"].draw(layout, "npn_array")
    before = digest.cell_digest(layout, cell)
    for shape in cell.shapes(layer(layout, "Metal1.text")).each():
        if shape.text.string == "C":
            shape.text = db.Text("C", db.Trans(shape.text.trans.disp + db.Vector(5, 0)))
    after = digest.cell_digest(layout, cell)
    assert [key for key in before if before[key] != after[key]] == ["8/25"]


@pytest.mark.parametrize(
    "text",
    ["", "npn_array 1/0 5 0 1.0 abc\n", digest.HEADER + "\nnpn_array 1/0 5 0 1.0\n", digest.HEADER + "\nnpn_array 10 5 0 1.0 abc\n"],
    ids=["empty", "no-header", "short-line", "no-layer"],
)
def test_a_garbled_reference_is_refused(text):
    with pytest.raises(ValueError):
        digest.read(text)


def test_the_written_reference_reads_back():
    sample = {"a": {"1/0": "1 0 2.0000 abc", "10/2": "2 1 3.0000 def"}, "b": {"8/0": "3 0 1.0000 123"}}
    assert digest.read(digest.write(sample)) == sample
