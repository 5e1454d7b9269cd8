"""The primitive cells that `make prims` builds and signoff/prims.toml signs off.

PRIMITIVES are the cells of ordinary use, and the abutment tile holds every ordered pair of them. COILS are
the inductors and stubs of ordinary use, which the tile does not hold yet, each named by its series
inductance at 60 GHz in the coil model. STAGES are the cells that the LNA's stage schematics place, at the
sizes that the sizing study chose. EDGES draws each record's fields at their least and greatest values
and at values between, so that sign-off judges the whole range that a record accepts. `python3 -m
gamlay.cells` prints every name for the Makefile, and with --extracted the cells whose extracted netlist
is gamlay's own.
"""

import argparse
import sys

from gamlay.abutment import AbutmentTile
from gamlay.cascode import CascodeCore
from gamlay.guard_ring import GuardRing
from gamlay.inductor.coil import Inductor, Stub
from gamlay.mim import MimArray
from gamlay.npn import NpnArray
from gamlay.resistor import ResistorString

PRIMITIVES = {
    "npn_array": NpnArray(variant="npn13G2", nx=8, count=2),
    "npn_array_v": NpnArray(variant="npn13G2v", nx=2, emitter_length=2.0, count=2),
    "cascode_core": CascodeCore(nx=8),
    "guard_ring": GuardRing(),
    "rppd_string": ResistorString(kind="rppd", width=0.5, length=5.0, count=4, dummies=True),
    "rsil_string": ResistorString(kind="rsil", width=2.0, length=4.0, count=2, connection="parallel"),
    "cmim_array": MimArray(width=10.0, length=10.0, rows=2, columns=2),
}

COILS = {
    "ind_40ph": Inductor(width=4.0, spacing=2.0, inner=26.91),
    "ind_160ph": Inductor(width=6.0, spacing=2.0, inner=80.77),
    "ind_250ph": Inductor(width=2.5, spacing=2.0, turns=2, inner=37.89),
    "stub_130ph": Stub(length=246.12, width=6.0),
}

EDGES = {
    "npn_array_min": NpnArray(nx=1, count=1, ring_width=0.33),
    "npn_array_max": NpnArray(nx=10, count=16, pitch=30.0, ring_width=2.0),
    "npn_array_mid": NpnArray(nx=5, count=4, pitch=15.0, ring_width=1.0),
    "npn_array_ring_max": NpnArray(nx=5, ring_width=2.0),
    "npn_array_v_min": NpnArray(variant="npn13G2v", nx=1, emitter_length=1.0, ring_width=0.33),
    "npn_array_v_mid": NpnArray(variant="npn13G2v", nx=4, emitter_length=3.0, count=4, pitch=15.0, ring_width=1.0),
    "npn_array_v_max": NpnArray(variant="npn13G2v", nx=8, emitter_length=5.0, count=16, pitch=30.0, ring_width=2.0),
    "cascode_core_min": CascodeCore(nx=1, count=1, ring_width=0.33),
    "cascode_core_mid": CascodeCore(nx=4, count=4, ring_width=1.0),
    "cascode_core_max": CascodeCore(nx=10, count=16, ring_width=2.0),
    "guard_ring_min": GuardRing(box=(0.0, 0.0, 1.0, 1.0), width=0.33),
    "guard_ring_max": GuardRing(box=(0.0, 0.0, 600.0, 600.0), width=2.0),
    "guard_ring_opening_max": GuardRing(box=(0.0, 0.0, 20.0, 20.0), width=0.5, opening=18.34),
    "rppd_string_min": ResistorString(kind="rppd", width=0.5, length=0.5, ring_width=0.33),
    "rppd_string_mid": ResistorString(kind="rppd", width=2.0, length=12.0, count=5, dummies=True, ring_width=1.0),
    "rppd_string_max": ResistorString(
        kind="rppd", width=10.0, length=50.0, count=16, connection="parallel", dummies=True, ring_width=2.0,
    ),
    "rsil_string_min": ResistorString(kind="rsil", width=0.5, length=0.5, connection="parallel", ring_width=0.33),
    "rsil_string_mid": ResistorString(
        kind="rsil", width=3.0, length=8.0, count=6, connection="parallel", dummies=True, ring_width=1.0,
    ),
    "rsil_string_max": ResistorString(kind="rsil", width=10.0, length=50.0, count=16, dummies=True, ring_width=2.0),
    "cmim_array_min": MimArray(width=1.14, length=1.145, ring_width=0.33),
    "cmim_array_mid": MimArray(width=5.0, length=12.0, rows=3, columns=5, ring_width=1.0),
    "cmim_array_max": MimArray(width=30.0, length=30.0, rows=8, columns=8, ring_width=2.0),
    "inductor_min": Inductor(width=2.0, spacing=2.0, inner=10.49, ring_width=0.33),
    "inductor_mid": Inductor(width=5.0, spacing=3.0, turns=2, outer=80.0, ring_width=1.0),
    "inductor_max": Inductor(width=12.0, spacing=6.0, turns=3, inner=200.0, ring_width=2.0),
    "inductor_turns2_min": Inductor(width=2.0, spacing=2.0, turns=2, inner=26.88),
    "inductor_turns3_min": Inductor(width=12.0, spacing=6.0, turns=3, inner=136.0),
    # sizes of an odd number of grid steps, whose end gap can't be split evenly about the axis
    "inductor_turns2_odd": Inductor(width=9.88, spacing=3.055, turns=2, inner=191.42, ring_width=0.35),
    "inductor_turns3_odd": Inductor(width=2.82, spacing=4.855, turns=3, inner=196.57, ring_width=1.53),
    "stub_min": Stub(length=39.39, width=2.0, ring_width=0.33),
    "stub_max": Stub(length=700.0, width=12.0, ring_width=2.0),
    "stub_pin": Stub(length=300.0, width=6.0, ground="pin", ring_width=1.0),
}

STAGES = {
    "stage1_core": CascodeCore(nx=6),
    "stage2_core": CascodeCore(nx=4),
    "stage3_core": CascodeCore(nx=6),
}

TILE = "prims_abut"

CELLS = {**PRIMITIVES, **COILS, **STAGES, **EDGES, TILE: AbutmentTile(tuple(PRIMITIVES.items()))}

# Magic can't extract an inductor, so these cells' extracted netlists are gamlay's own
EXTRACTED = [name for name, record in CELLS.items() if isinstance(record, (Inductor, Stub))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gamlay.cells")
    parser.add_argument("--extracted", action="store_true", help="only the cells with gamlay's own extraction")
    args = parser.parse_args(argv)
    print(" ".join(EXTRACTED if args.extracted else CELLS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
