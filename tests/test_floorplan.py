from pathlib import Path

import pytest

from studies.lna.floorplan import (
    PACKING, FloorplanError, area_limit, floorplan, floorplan_of, markdown, pair_coupling, rows, worst_coupling,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
STAGE = ROOT / "build" / "stages" / "stage1.spice"

# w=4 s=2 d=27.5: a 35.5 um coil, 10.65 um keep-out on three sides, a 1 um pin stub and 1 um under it, 0.5 um ring
COIL = (57.8, 49.15)
LEAD = 20 * 4
# the cmim PCell's 27.2 um Metal5 plate, a 2 um port strip below, then 0.1 um gap, 0.5 um ring and 0.03 um pSD
CAP = (28.46, 30.46)
# the rppd PCell's 0.9 by 6.22 um outline, then 0.34 um gap, 0.5 um ring and 0.03 um pSD
RESISTOR = (2.64, 7.96)


def by_name(plan):
    return {row.name: row for row in rows(plan)}


def area(size):
    return size[0] * size[1]


def test_the_tiny_netlist_sums_as_by_hand():
    plan = floorplan_of(CASES / "floorplan_lna.spice")
    found = by_name(plan)

    coil = found["XL"].coil
    assert (coil.width, coil.height) == pytest.approx(COIL)
    assert coil.record.outer == 35.5
    assert found["leads"].area == pytest.approx(LEAD)
    assert found["caps"].area == pytest.approx(area(CAP))
    assert found["resistors"].area == pytest.approx(area(RESISTOR))
    assert (found["leads"].count, found["caps"].count, found["resistors"].count, found["devices"].count) == (1, 1, 1, 0)

    rest = LEAD + area(CAP) + area(RESISTOR)
    total = area(COIL) + rest
    assert found["coils"].area == pytest.approx(area(COIL))
    assert found["rest"].area == pytest.approx(rest)
    assert found["sum"].area == pytest.approx(total)
    assert found["core"].area == pytest.approx(total / PACKING)
    assert found["margin"].area == pytest.approx(area_limit() - total / PACKING)


def test_the_table_holds_every_row():
    plan = floorplan_of(CASES / "floorplan_lna.spice")
    text = markdown(plan)
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    assert len(lines) == 1 + len(rows(plan))
    assert "| XL | 4 | 2 | 27.5 | 1 | 35.5 | 57.8 x 49.15 | 1 | 2841 |" in text
    assert "fewer than two coils" in text


def test_a_stage_block_called_twice_counts_twice():
    plan = floorplan_of(CASES / "floorplan_twice.spice")
    found = by_name(plan)
    assert [coil.path for coil in plan.coils] == ["xfirst.XL", "xsecond.XL"]
    assert (found["leads"].count, found["leads"].area) == (2, pytest.approx(2 * LEAD))
    # the core is one gamlay cell a call, and its own HBTs are not counted again
    assert found["devices"].count == 2
    single = floorplan_of(CASES / "floorplan_twice.spice", top="stage")
    assert found["sum"].area == pytest.approx(2 * by_name(single)["sum"].area)


def test_two_copies_of_a_coil_are_paired_and_couple_under_2_percent():
    plan = floorplan_of(CASES / "floorplan_twice.spice")
    worst = worst_coupling(plan)
    record = plan.coils[0].record
    assert (worst.first, worst.second) == ("xfirst.XL", "xsecond.XL")
    assert worst.factor == max(pair_coupling(record, record, direction) for direction in ("right", "above"))
    assert 0 < worst.factor < 0.02


@pytest.mark.parametrize("case, message", [
    ("floorplan_unknown.spice", r"line 4 \(XM .*the model sg13_lv_nmos"),
    ("floorplan_no_width.spice", r"line 3 \(XC .*cap_cmim lacks w="),
    ("floorplan_garbled.spice", r"line 3 \(XW .*w=4e-6x is not a number"),
])
def test_a_netlist_that_does_not_read_fails_on_its_line(case, message):
    with pytest.raises(FloorplanError, match=message):
        floorplan_of(CASES / case)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FloorplanError, match="does not exist"):
        floorplan_of(tmp_path / "stage9.spice")


@pytest.mark.parametrize("scale, sign", [(1.001, -1), (0.999, 1)])
def test_the_margin_is_negative_only_over_the_limit(scale, sign):
    # one lead whose area, packed, is the limit scaled
    width = 100.0
    length = area_limit() * PACKING / width * scale
    text = f"* one lead\n.subckt lone A B VSS\nXW A B VSS lead l={length:.6f}u w={width:g}u\n.ends\n"
    margin = by_name(floorplan(text))["margin"].area
    assert margin * sign > 0
    assert abs(margin) == pytest.approx(area_limit() * 0.001, rel=1e-3)


def test_the_limit_comes_from_the_area_row(tmp_path):
    assert area_limit() > 0
    other = tmp_path / "other.limits.toml"
    other.write_text('[[spec]]\nname = "nf_band"\nmax = 6.5\nunit = "dB"\n')
    with pytest.raises(FloorplanError, match="0 rows named area"):
        area_limit(other)


def test_every_instance_of_stage1_is_sized():
    if not STAGE.is_file():
        pytest.fail(f"{STAGE} is missing: run `make stages` first")
    found = by_name(floorplan_of(STAGE, top="stage1"))
    assert [name for name in found if name.startswith("X")] == ["XLin", "XLe", "XLc"]
    # XQref and the stage1_core cell
    assert found["devices"].count == 2


@pytest.mark.parametrize("first, second", [(0.012, 0.015), (0.015, 0.012)])
def test_the_worst_coupling_is_the_greatest_in_both_orders(monkeypatch, first, second):
    plan = floorplan_of(CASES / "floorplan_twice.spice")
    values = {"right": first, "above": second}
    monkeypatch.setattr("studies.lna.floorplan.pair_coupling", lambda one, two, direction: values[direction])
    worst = worst_coupling(plan)
    assert worst.factor == max(first, second)
    assert worst.direction == ("right" if first > second else "above")
