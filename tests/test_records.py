import math

import pytest

from gamlay.cascode import CascodeCore
from gamlay.guard_ring import GuardRing
from gamlay.npn import NpnArray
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


def test_npn_array_ring_width_limits():
    NpnArray(ring_width=0.33)
    NpnArray(ring_width=2.0)
    refused(lambda: NpnArray(ring_width=0.325), "ring_width")
    refused(lambda: NpnArray(ring_width=0.3), "ring_width")
    refused(lambda: NpnArray(ring_width=2.005), "ring_width")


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


def test_cascode_core_ring_width_limits():
    CascodeCore(ring_width=0.33)
    CascodeCore(ring_width=2.0)
    refused(lambda: CascodeCore(ring_width=0.325), "ring_width")
    refused(lambda: CascodeCore(ring_width=2.005), "ring_width")
