"""The primitive cells that `make prims` builds and signoff/prims.toml signs off.

PRIMITIVES are the cells of ordinary use, and the abutment tile holds every ordered pair of them. EDGES
draws each record's fields at their least and greatest values and at values between, so that sign-off
judges the whole range that a record accepts. `python3 -m gamlay.cells` prints every name, for the Makefile.
"""

import sys

from gamlay.abutment import AbutmentTile
from gamlay.cascode import CascodeCore
from gamlay.guard_ring import GuardRing
from gamlay.npn import NpnArray

PRIMITIVES = {
    "npn_array": NpnArray(variant="npn13G2", nx=8, count=2),
    "npn_array_v": NpnArray(variant="npn13G2v", nx=2, emitter_length=2.0, count=2),
    "cascode_core": CascodeCore(nx=8),
    "guard_ring": GuardRing(),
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
}

TILE = "prims_abut"

CELLS = {**PRIMITIVES, **EDGES, TILE: AbutmentTile(tuple(PRIMITIVES.items()))}


def main():
    print(" ".join(CELLS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
