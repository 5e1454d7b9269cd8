"""Magnetic coupling between the coils of two cells placed outline to outline.

The mutual inductance is the partial-element sum between the filaments of the two coils' traces at DC,
with a few filaments across each piece, and the coupling factor divides it by the geometric mean of the two
coils' model inductances at 60 GHz, which are lower than at DC, so the factor errs high. The keep-out that
every inductor cell carries is judged by the coupling of two such cells abutted side by side and stacked,
as the abutment tile places them.
"""

import math

from gamlay.inductor import trace
from gamlay.inductor.coil import outline
from gamlay.inductor.model import Model
from gamlay.inductor.solve import Mesh, mutual as trace_mutual
from gamlay.kit import DBU

# two filaments across and two through every piece, which is plenty for coils a keep-out apart
MESH = Mesh(surface=100.0, growth=1.0, largest=100.0, section=1000.0)


def placement(first, second, direction):
    """Offset in um of second's coil centre from first's, with second's outline right of first's or above it.

    As in the abutment tile, cells side by side share their bottom edge and stacked cells their left edge.
    """
    one, two = outline(first.coil, first.ring_width), outline(second.coil, second.ring_width)
    if direction == "right":
        return ((one.right - two.left) * DBU, (one.bottom - two.bottom) * DBU)
    if direction == "above":
        return ((one.left - two.left) * DBU, (one.top - two.bottom) * DBU)
    raise ValueError(f"direction {direction!r}: allowed 'right' or 'above'")


def mutual(first, second, offset):
    """The mutual inductance in H of two coils (records with .coil), second's centre at offset from first's."""
    return trace_mutual(trace.coil(first.coil), trace.coil(second.coil).moved(*offset), MESH)


def coupling(first, second, direction):
    """|k| between the coils of two abutted cells."""
    offset = placement(first, second, direction)
    product = Model.of(first.coil).inductance * Model.of(second.coil).inductance
    return abs(mutual(first, second, offset)) / math.sqrt(product)


def area(coil):
    """The area enclosed by the coil's turns, summed over the turns, in um2: for the dipole approximation."""
    total = 0.0
    for turn in range(coil.turns):
        apothem = coil.apothem(turn) + coil.width / 2
        total += 8 * apothem**2 * math.tan(math.pi / 8)
    return total
