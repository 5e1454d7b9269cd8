"""The primitive cells that `make prims` builds and signoff/prims.toml signs off."""

from gamlay.cascode import CascodeCore
from gamlay.npn import NpnArray

PRIMITIVES = {
    "npn_array": NpnArray(variant="npn13G2", nx=8, count=2),
    "npn_array_v": NpnArray(variant="npn13G2v", nx=2, emitter_length=2.0, count=2),
    "cascode_core": CascodeCore(nx=8),
}
