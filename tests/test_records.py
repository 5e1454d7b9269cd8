import math

import pytest

from gamlay.cascode import CascodeCore
from gamlay.guard_ring import GuardRing
from gamlay.mim import MimArray
from gamlay.npn import NpnArray
from gamlay.resistor import ResistorString
from gamlay.record import RecordError


def refused(make, field):
    with pytest.raises(RecordError) as caught:
        make()
    assert caught.value.field == field
    assert field.split()[0] in str(caught.value)
    return caught.value


# guard ring

def test_guard_ring_defaults_are_accepted():
    GuardRing()


@pytest.mark.parametrize("kit", ["nokit", "", None])
def test_guard_ring_refuses_other_kits(kit):
    refused(lambda: GuardRing(kit=kit), "kit")


def test_guard_ring_refuses_ntap():
    refused(lambda: GuardRing(kind="ntap"), "kind")


@pytest.mark.parametrize("box", [(0, 0, 10), (0, 0, 10, 10, 1), "0 0 10 10", None])
def test_guard_ring_refuses_a_box_of_other_shape(box):
    refused(lambda: GuardRing(box=box), "box")


@pytest.mark.parametrize("value", [math.nan, math.inf, "1", True, 0.0025, 2000.005, -2000.005])
def test_guard_ring_refuses_bad_box_values(value):
    refused(lambda: GuardRing(box=(value, 0, 10, 10)), "box")


def test_guard_ring_box_side_limits():
    GuardRing(box=(0, 0, 1.0, 1.0))
    GuardRing(box=(-2000, -2000, -1400, -1400))
    GuardRing(box=(0, 0, 600, 600))
    refused(lambda: GuardRing(box=(0, 0, 0.995, 5)), "box width")
    refused(lambda: GuardRing(box=(0, 0, 5, 0.995)), "box height")
    refused(lambda: GuardRing(box=(5, 0, 0, 5)), "box width")
    error = refused(lambda: GuardRing(box=(0, 0, 600.005, 5)), "box width")
    assert "edge cell" in str(error)
    refused(lambda: GuardRing(box=(0, 0, 5, 600.005)), "box height")


def test_guard_ring_width_limits():
    GuardRing(width=0.33)
    GuardRing(width=2.0)
    narrow = refused(lambda: GuardRing(width=0.325), "width")
    assert "0.33 to 2.0 um" in str(narrow) and "Cnt.b1" in str(narrow)
    wide = refused(lambda: GuardRing(width=2.005), "width")
    assert "edge cell" in str(wide)
    refused(lambda: GuardRing(width=0.502), "width")


@pytest.mark.parametrize("width", [math.nan, "0.5", None, True])
def test_guard_ring_refuses_a_width_that_is_no_number(width):
    refused(lambda: GuardRing(width=width), "width")


@pytest.mark.parametrize("port", ["", "1SUB", "S UB", "sub!", 3])
def test_guard_ring_refuses_bad_port_names(port):
    refused(lambda: GuardRing(port=port), "port")


@pytest.mark.parametrize("record", [NpnArray, CascodeCore, ResistorString, MimArray], ids=lambda r: r.__name__)
def test_ring_width_limits_of_every_ringed_record(record):
    record(ring_width=0.33)
    record(ring_width=2.0)
    refused(lambda: record(ring_width=0.325), "ring_width")
    refused(lambda: record(ring_width=0.3), "ring_width")
    refused(lambda: record(ring_width=2.005), "ring_width")


# npn array

def test_npn_array_defaults_and_limits_are_accepted():
    NpnArray()
    NpnArray(nx=10)
    NpnArray(variant="npn13G2v", nx=8, emitter_length=5.0)
    NpnArray(variant="npn13G2v", emitter_length=1.0, count=16)
    assert NpnArray().emitter_length == 0.9
    assert NpnArray(variant="npn13G2v").emitter_length == 1.0


def test_npn_array_refuses_other_kits():
    refused(lambda: NpnArray(kit="nokit"), "kit")


@pytest.mark.parametrize("variant", ["npn13g2", "npn13G2l", "pnpMPA", ""])
def test_npn_array_refuses_unknown_variants(variant):
    refused(lambda: NpnArray(variant=variant), "variant")


@pytest.mark.parametrize("variant, nx", [("npn13G2", 0), ("npn13G2", 11), ("npn13G2v", 9), ("npn13G2", 2.0), ("npn13G2", True)])
def test_npn_array_emitter_count_limits(variant, nx):
    refused(lambda: NpnArray(variant=variant, nx=nx), "nx")


@pytest.mark.parametrize("length", [0.905, 0.895, 1.0, 0.07])
def test_npn13g2_refuses_any_other_emitter_length(length):
    error = refused(lambda: NpnArray(emitter_length=length), "emitter_length")
    assert "0.9 um" in str(error)


@pytest.mark.parametrize("length", [0.99, 5.01, 2.005, math.nan])
def test_npn13g2v_emitter_length_limits(length):
    refused(lambda: NpnArray(variant="npn13G2v", emitter_length=length), "emitter_length")


@pytest.mark.parametrize("count", [0, 17, 1.5])
def test_npn_array_count_limits(count):
    refused(lambda: NpnArray(count=count), "count")


def test_npn_array_pitch_limits():
    width = NpnArray(nx=8).footprint[0]
    assert NpnArray(nx=8).pitch == width
    NpnArray(nx=8, pitch=width)
    NpnArray(nx=8, count=16, pitch=30.0)
    refused(lambda: NpnArray(nx=8, pitch=width - 0.005), "pitch")
    error = refused(lambda: NpnArray(nx=8, pitch=30.005), "pitch")
    assert "edge cell" in str(error)
    refused(lambda: NpnArray(nx=8, pitch=width + 0.002), "pitch")


def test_the_widest_device_fits_the_widest_pitch():
    NpnArray(nx=10, pitch=30.0)
    NpnArray(variant="npn13G2v", nx=8, emitter_length=5.0, pitch=30.0)


# cascode core

def test_cascode_core_defaults_are_accepted():
    assert CascodeCore().nx == 8


def test_cascode_core_refuses_other_kits():
    refused(lambda: CascodeCore(kit="nokit"), "kit")


@pytest.mark.parametrize("nx", [0, 11, "8"])
def test_cascode_core_emitter_count_limits(nx):
    refused(lambda: CascodeCore(nx=nx), "nx")


@pytest.mark.parametrize("count", [0, 17])
def test_cascode_core_count_limits(count):
    refused(lambda: CascodeCore(count=count), "count")


# resistor string

def test_resistor_string_defaults_are_accepted():
    assert ResistorString().kind == "rppd"


def test_resistor_string_refuses_other_kits():
    refused(lambda: ResistorString(kit="nokit"), "kit")


@pytest.mark.parametrize("kind", ["rhigh", "RPPD", "", None])
def test_resistor_string_kind(kind):
    refused(lambda: ResistorString(kind=kind), "kind")


@pytest.mark.parametrize("field, least, greatest", [("width", 0.5, 10.0), ("length", 0.5, 50.0)])
@pytest.mark.parametrize("kind", ["rppd", "rsil"])
def test_resistor_string_segment_size_limits(kind, field, least, greatest):
    ResistorString(kind=kind, **{field: least})
    ResistorString(kind=kind, **{field: greatest})
    refused(lambda: ResistorString(kind=kind, **{field: least - 0.005}), field)
    error = refused(lambda: ResistorString(kind=kind, **{field: greatest + 0.005}), field)
    assert "edge cell" in str(error)
    refused(lambda: ResistorString(kind=kind, **{field: 2.002}), field)


@pytest.mark.parametrize("value", [math.nan, math.inf, "1", True, None])
def test_resistor_string_refuses_a_size_that_is_no_number(value):
    refused(lambda: ResistorString(width=value), "width")
    refused(lambda: ResistorString(length=value), "length")


def test_resistor_string_count_limits():
    ResistorString(count=1)
    ResistorString(count=16)
    for count in (0, 17, 2.0, True):
        refused(lambda: ResistorString(count=count), "count")


@pytest.mark.parametrize("connection", ["Serial", "chain", "", None])
def test_resistor_string_connection(connection):
    refused(lambda: ResistorString(connection=connection), "connection")


@pytest.mark.parametrize("dummies", [1, 0, "yes", None])
def test_resistor_string_dummies_is_a_flag(dummies):
    refused(lambda: ResistorString(dummies=dummies), "dummies")


def test_series_string_nets_run_from_plus_to_minus():
    assert ResistorString(count=1).nets() == [("PLUS", "MINUS")]
    assert ResistorString(count=3).nets() == [("PLUS", "N1"), ("N1", "N2"), ("N2", "MINUS")]
    assert ResistorString(count=3, connection="parallel").nets() == [("PLUS", "MINUS")] * 3


def test_dummies_sit_at_both_ends_and_tie_to_the_substrate():
    string = ResistorString(count=2, dummies=True)
    assert string.segments == [True, False, False, True]
    dummies = [device for device in string.schematic() if device.name.startswith("RD")]
    assert [device.nets for device in dummies] == [{"P": "SUB", "M": "SUB"}] * 2


# MIM array

def test_mim_array_defaults_are_accepted():
    assert MimArray().units == 1


def test_mim_array_refuses_other_kits():
    refused(lambda: MimArray(kit="nokit"), "kit")


@pytest.mark.parametrize("field", ["width", "length"])
def test_mim_array_unit_side_limits(field):
    MimArray(**{field: 30.0})
    MimArray(**{field: 1.14})
    refused(lambda: MimArray(**{field: 1.135}), field)
    error = refused(lambda: MimArray(**{field: 30.005}), field)
    assert "edge cell" in str(error)
    refused(lambda: MimArray(**{field: 10.002}), field)
    refused(lambda: MimArray(**{field: math.nan}), field)


def test_mim_array_refuses_a_unit_under_the_least_area():
    MimArray(width=1.14, length=1.145)
    MimArray(width=1.145, length=1.14)
    error = refused(lambda: MimArray(width=1.14, length=1.14), "width * length")
    assert "Mim.f" in str(error)


@pytest.mark.parametrize("field", ["rows", "columns"])
def test_mim_array_unit_count_limits(field):
    MimArray(**{field: 1})
    MimArray(**{field: 8})
    for count in (0, 9, 2.0):
        refused(lambda: MimArray(**{field: count}), field)


def test_mim_array_schematic_puts_the_top_plate_first():
    devices = MimArray(rows=2, columns=3).schematic()
    assert len(devices) == 6
    assert {tuple(device.nets.items()) for device in devices} == {(("c0", "PLUS"), ("c1", "MINUS"))}
