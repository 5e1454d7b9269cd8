import math
from functools import cache

import klayout.db as db
import numpy as np
import pytest

from gamlay.build import write_gds
from gamlay.cells import CELLS
from gamlay.geometry import layer
from gamlay.inductor import fit, partial, solve, trace
from gamlay.readback import coil as readback
from gamlay.readback import ReadbackError

MU0 = 4e-7 * math.pi
# GMD of a square of side 1 from itself
SQUARE_GMD = 0.44705


def legendre(order, low, high):
    nodes, weights = np.polynomial.legendre.leggauss(order)
    return low + (nodes + 1) / 2 * (high - low), weights / 2 * (high - low)


def unit(vector):
    vector = np.asarray(vector, dtype=float)
    return vector / np.linalg.norm(vector)


# straight bar and round loop at DC

def test_bar_at_dc_keeps_to_rosa_and_grover():
    length, width, thickness = 50.0, 4.0, 3.0
    found = solve.solve(trace.bar(length, width))

    # 31.93 pH against 31.91 pH, and R to 4e-9
    grover = MU0 / (2 * math.pi) * length * 1e-6 * (
        math.log(2 * length / (width + thickness)) + 0.5 + 0.2235 * (width + thickness) / length)
    assert found.inductance(solve.DC) == pytest.approx(grover, rel=0.01)
    assert found.resistance(solve.DC) == pytest.approx(0.011 * thickness * length / (width * thickness), rel=1e-6)


def polygon_loop(radius, wire, sides=32):
    """A regular polygon of square wire, mitred, its centre line's corners on the circle of radius."""
    step = 2 * math.pi / sides

    def corners(offset):
        reach = radius + offset / math.cos(step / 2)
        return [(reach * math.cos(k * step), reach * math.sin(k * step)) for k in range(sides + 1)]

    inner, outer = corners(-wire / 2), corners(wire / 2)
    return trace.Trace(tuple(trace.Piece((inner[k], inner[k + 1]), (outer[k], outer[k + 1]), 0.0, wire, 1.7e-8)
                             for k in range(sides)))


def test_polygon_loop_at_dc_keeps_to_the_circle():
    radius, wire = 50.0, 0.5
    found = solve.solve(polygon_loop(radius, wire), solve.Mesh(wire, 1.0, wire, 1000.0))

    # the round wire of equal GMD, a e^(-1/4) = 0.44705 c
    equal = SQUARE_GMD * wire * math.exp(0.25)
    circle = MU0 * radius * 1e-6 * (math.log(8 * radius / equal) - 1.75)
    # 343.9 pH against 344.9 pH
    assert found.inductance(solve.DC) == pytest.approx(circle, rel=0.03)


# isolated bar at 200 GHz

SIDE, LENGTH, RESISTIVITY, HIGH = 3.0, 1000.0, 3.3e-8, 200e9


@cache
def isolated_bar():
    half = SIDE / 2
    piece = trace.Piece(((0.0, -half), (LENGTH, -half)), ((0.0, half), (LENGTH, half)), 0.0, SIDE, RESISTIVITY)
    return solve.solve(trace.Trace((piece,)), solve.Mesh(0.05, 1.5, 0.5, 2000.0))


def skin_resistance():
    """rho l / (perimeter x skin depth), with the corner-crowding factor of a square section."""
    depth = math.sqrt(RESISTIVITY / (math.pi * HIGH * MU0))
    return RESISTIVITY * LENGTH / (4 * SIDE * depth) * 1.26


def drop():
    found = isolated_bar()
    return found.inductance(solve.DC) - found.inductance(HIGH)


def side_pairs(side, order=64):
    """Mean of ln r between two sides of a square: the same side, adjacent sides and opposite sides."""
    u, weight = legendre(order, 0.0, 1.0)
    p, q = np.meshgrid(u, u, indexing="ij")
    weights = np.outer(weight, weight)

    # A side with itself is folded onto one triangle, and q = v^2 takes the log singularity off its edge.
    same = np.sum(weights * 4 * p * q * np.log(side * p * q * q))
    adjacent = np.sum(weights * np.log(side * np.hypot(p, q)))
    opposite = np.sum(weights * np.log(side * np.hypot(p - q, 1.0)))
    return same, adjacent, opposite


def perimeter_gmd(side):
    same, adjacent, opposite = side_pairs(side)
    return math.exp((4 * same + 8 * adjacent + 4 * opposite) / 16)


def test_isolated_bar_resistance_at_200_ghz():
    # 17.21 ohm against 16.95 ohm
    assert isolated_bar().resistance(HIGH) == pytest.approx(skin_resistance(), rel=0.10)


@pytest.mark.miss("the solve drops L by 42.1 pH against 50.0 pH, because a skin depth of 0.20 um (7% of "
                  "the side) leaves R/omega = 13.5 pH of internal inductance, and the surface current's GMD is "
                  "larger than the uniform section's")
def test_isolated_bar_loses_its_internal_inductance_at_200_ghz():
    assert drop() == pytest.approx(MU0 * LENGTH * 1e-6 / (8 * math.pi), rel=0.10)


@pytest.mark.miss("the hand value takes a uniform current round the perimeter (GMD 0.5820 c) and gives 39.3 pH "
                  "against the solve's 42.1 pH, but corner crowding (R x 1.28) moves the current into the "
                  "corners and raises its GMD to about 0.590 c")
def test_isolated_bar_drop_keeps_to_the_surface_current():
    perimeter = perimeter_gmd(SIDE)
    external = MU0 * LENGTH * 1e-6 / (2 * math.pi) * math.log(perimeter / (SQUARE_GMD * SIDE))
    assert drop() == pytest.approx(external - skin_resistance() / (2 * math.pi * HIGH), rel=0.05)


def test_perimeter_integral_holds_a_side_with_itself():
    # off by 8.7e-8
    assert side_pairs(SIDE)[0] == pytest.approx(math.log(SIDE) - 1.5, abs=2e-7)


# kernels

def brute_log_mean(dx, dy, a1, b1, a2, b2, order=40):
    """Gauss-Legendre over both areas, one order higher on the second so that no two nodes meet."""
    x1, u1 = legendre(order, -a1 / 2, a1 / 2)
    y1, v1 = legendre(order, -b1 / 2, b1 / 2)
    x2, u2 = legendre(order + 1, dx - a2 / 2, dx + a2 / 2)
    y2, v2 = legendre(order + 1, dy - b2 / 2, dy + b2 / 2)
    across = x1[:, None, None, None] - x2[None, None, :, None]
    up = y1[None, :, None, None] - y2[None, None, None, :]
    weights = u1[:, None, None, None] * v1[None, :, None, None] * u2[None, None, :, None] * v2[None, None, None, :]
    return np.sum(weights * 0.5 * np.log(across * across + up * up)) / (a1 * b1 * a2 * b2)


# The bound follows the brute integral's own error, which is largest where the areas overlap.
@pytest.mark.parametrize("pair, bound", [
    ((0.0, 0.0, 1.0, 1.0, 1.0, 1.0), 5e-4),   # a square with itself, off by 2.9e-4
    ((1.0, 1.0, 3.0, 0.5, 0.5, 3.0), 1e-5),   # crossed, 4e-6
    ((2.5, 0.0, 2.0, 3.0, 3.0, 3.0), 2e-6),   # touching, 8e-7
    ((3.0, 0.0, 2.0, 3.0, 2.0, 3.0), 1e-12),
    ((5.0, 2.0, 4.0, 3.0, 2.0, 1.0), 1e-12),
])
def test_log_mean_distance_keeps_to_the_brute_integral(pair, bound):
    assert float(partial.log_mean_distance(*pair)) == pytest.approx(brute_log_mean(*pair), abs=bound)


def test_square_gmd_from_itself():
    side = 3.0
    assert math.exp(float(partial.log_mean_distance(0.0, 0.0, side, side, side, side))) == pytest.approx(
        SQUARE_GMD * side, rel=1e-5)


def neumann(points_a, weights_a, axis_a, points_b, weights_b, axis_b):
    distance = np.linalg.norm(points_a[:, None, :] - points_b[None, :, :], axis=-1)
    return MU0 / (4 * math.pi) * 1e-6 * np.dot(axis_a, axis_b) * np.sum(np.outer(weights_a, weights_b) / distance)


def along(start, axis, length, order=100):
    u, weight = legendre(order, 0.0, length)
    return np.asarray(start, dtype=float) + u[:, None] * axis, weight


def test_skew_keeps_to_neumann_for_a_non_coplanar_pair():
    axis_a, axis_b = unit((1, 0, 0)), unit((1, 2, 0.5))
    start_a, start_b = np.array([0.0, 0.0, 0.0]), np.array([10.0, -5.0, 3.0])
    value = float(partial.skew(start_a, axis_a, 40.0, start_b, axis_b, 25.0))
    quadrature = neumann(*along(start_a, axis_a, 40.0), axis_a, *along(start_b, axis_b, 25.0), axis_b)
    # 3.4906 pH, to 1e-15
    assert value == pytest.approx(quadrature, rel=1e-12)


def test_skew_keeps_to_neumann_for_a_45_degree_bend():
    axis_a, axis_b = unit((1, 0, 0)), unit((1, 1, 0))
    start_a, corner = np.array([-30.0, 0.0, 0.0]), np.array([0.0, 0.0, 0.0])
    value = float(partial.skew(start_a, axis_a, 30.0, corner, axis_b, 20.0))

    # Both lines are graded towards the corner as u^3, where 1/r is singular.
    u, weight = legendre(200, 0.0, 1.0)
    grade, slope = u**3, 3 * u * u * weight
    points_a, points_b = corner - 30.0 * grade[:, None] * axis_a, corner + 20.0 * grade[:, None] * axis_b
    # 2.5164 pH, to 1.3e-12
    assert value == pytest.approx(neumann(points_a, 30.0 * slope, axis_a, points_b, 20.0 * slope, axis_b), rel=1e-10)


@pytest.mark.parametrize("length, distance", [(100.0, 10.0), (20.0, 50.0), (300.0, 2.0)])
def test_parallel_keeps_to_grovers_equal_length_form(length, distance):
    ratio = length / distance
    grover = MU0 / (2 * math.pi) * 1e-6 * (length * math.log(ratio + math.sqrt(1 + ratio * ratio))
                                           - math.sqrt(length * length + distance * distance) + distance)
    assert partial.parallel(length, 0.0, length, distance) == pytest.approx(grover, rel=1e-12)


def test_sign_follows_the_current_and_order_does_not_matter():
    start_a, axis_a, length_a = np.array([0.0, 0.0, 11.0]), unit((1, 0, 0)), 40.0
    start_b, axis_b, length_b = np.array([5.0, 8.0, 14.0]), unit((1, 3, 0)), 15.0
    forward = float(partial.skew(start_a, axis_a, length_a, start_b, axis_b, length_b))
    reversed_b = float(partial.skew(start_a, axis_a, length_a, start_b + length_b * axis_b, -axis_b, length_b))
    swapped = float(partial.skew(start_b, axis_b, length_b, start_a, axis_a, length_a))
    assert forward > 0
    assert reversed_b == pytest.approx(-forward, rel=1e-12)
    assert swapped == pytest.approx(forward, rel=1e-12)

    # b starts 7 um along a and overhangs its end
    ahead = partial.parallel(40.0, 7.0, 50.0, 3.0)
    assert partial.parallel(50.0, -7.0, 40.0, 3.0) == pytest.approx(ahead, rel=1e-12)


# drawn coils read back as traces

def drawn(name, tmp_path):
    path = tmp_path / f"{name}.gds"
    write_gds(CELLS[name], name, path)
    return path


@pytest.mark.parametrize("name", ["inductor_min", "ind_250ph", "inductor_turns3_min", "stub_min"])
def test_trace_covers_the_drawn_coil(name, tmp_path):
    found = readback.traces(drawn(name, tmp_path))
    assert len(found) == 1
    coil, _ = found[0]
    record = CELLS[name].coil
    assert (coil.width, coil.spacing, coil.inner, coil.turns) == (record.width, record.spacing, record.inner,
                                                                  record.turns)


def garbled(name, tmp_path, change):
    """The drawn cell with its TopMetal2 changed by change(layout, shapes)."""
    layout = db.Layout()
    layout.read(str(drawn(name, tmp_path)))
    change(layout, layout.top_cells()[0].shapes(layer(layout, "TopMetal2")))
    path = tmp_path / f"{name}_garbled.gds"
    layout.write(str(path))
    return path


def leftmost(shapes):
    return min(shapes.each(), key=lambda shape: shape.bbox().left)


def band_removed(layout, shapes):
    shapes.erase(leftmost(shapes))


def band_moved(layout, shapes):
    leftmost(shapes).transform(db.Trans(20, 0))


def flat_narrowed(layout, shapes):
    """The top flat's inner edge moved out by 2% of the width, as the coil_width_narrowed fault draws it."""
    edge = round(CELLS["ind_40ph"].inner / 2 / layout.dbu)
    metal = db.Region(shapes) - db.Region(db.Box(-3000, edge, 3000, edge + 80))
    shapes.clear()
    shapes.insert(metal)


@pytest.mark.parametrize("name, change", [
    ("ind_250ph", band_removed),
    ("inductor_min", band_moved),   # by 0.02 um
    ("ind_40ph", flat_narrowed),
])
def test_garbled_coil_is_refused(name, change, tmp_path):
    with pytest.raises(trace.TraceError, match="differs from the trace"):
        readback.traces(garbled(name, tmp_path, change))


def test_marker_without_metal_is_refused(tmp_path):
    with pytest.raises(ReadbackError, match="holds no TopMetal2"):
        readback.traces(garbled("inductor_min", tmp_path, band_removed))


def test_missing_or_foreign_file_is_refused(tmp_path):
    with pytest.raises(ReadbackError, match="does not exist"):
        readback.traces(tmp_path / "absent.gds")
    foreign = tmp_path / "notes.gds"
    foreign.write_text("not a layout\n")
    with pytest.raises(ReadbackError, match="not a readable layout"):
        readback.traces(foreign)


def test_solve_refuses_an_empty_trace():
    with pytest.raises(trace.TraceError):
        solve.solve(trace.Trace(()))


# coarse solve against the committed table

@pytest.mark.parametrize("name", ["ind_40ph", "ind_250ph"])
def test_coarse_solve_keeps_to_the_table(name, tmp_path):
    (coil, found), = readback.traces(drawn(name, tmp_path))
    row = next(solved for solved in fit.read_table() if solved.name == name)
    assert (row.w, row.s, row.d, row.turns) == (coil.width, coil.spacing, coil.inner, coil.turns)
    solution = solve.solve(found, solve.COARSE)

    # L within 0.63% of STANDARD from 1 to 200 GHz
    band = row.frequency >= 1e9
    assert solution.inductance(row.frequency[band]) == pytest.approx(row.inductance[band], rel=0.01)

    # R to 3% up to 50 GHz only, while the skin depth spans COARSE's 0.4 um surface cell (2.5% off, 24% at 200 GHz)
    resolved = band & (row.frequency <= 50e9)
    assert solution.resistance(row.frequency[resolved]) == pytest.approx(row.resistance[resolved], rel=0.03)


# mesh

@pytest.mark.parametrize("surface, growth, split, message", [
    (0.0, 2.0, 1, "positive cells"),
    (-0.1, 2.0, 1, "positive cells"),
    (0.4, 0.9, 1, "grow towards the middle"),
    (0.4, 2.0, 0, "whole number from 1"),
    (0.4, 2.0, 1.5, "whole number from 1"),
    (0.4, 2.0, -1, "whole number from 1"),
    (0.4, 2.0, True, "whole number from 1"),
])
def test_mesh_refuses_bad_cells(surface, growth, split, message):
    with pytest.raises(ValueError, match=message):
        solve.Mesh(surface, growth, 2.0, 40.0, split)


@pytest.mark.parametrize("size, mesh", [(3.0, solve.STANDARD), (12.0, solve.COARSE), (3.0, solve.COARSE.refined())])
def test_cells_are_graded_from_both_faces(size, mesh):
    edges = solve.cells(size, mesh)
    widths = np.diff(edges)
    assert edges[0] == 0.0 and edges[-1] == pytest.approx(1.0, abs=1e-12)
    assert edges + edges[::-1] == pytest.approx(np.ones(len(edges)), abs=1e-12)
    assert widths.min() > 0
    assert widths.min() == pytest.approx(widths[0]) and widths[-1] == pytest.approx(widths[0])
    assert widths[0] < widths[len(widths) // 2]


def test_a_refined_mesh_doubles_the_filaments_in_every_direction():
    bar = trace.bar(30.0, 6.0)
    coarse, fine = (solve.filaments(bar, mesh) for mesh in (solve.STANDARD, solve.STANDARD.refined()))
    assert (coarse.section.max() + 1, fine.section.max() + 1) == (1, 2)
    assert len(fine) == 8 * len(coarse)


@pytest.mark.parametrize("tilt", [2e-12, -2e-12])
def test_nearly_parallel_pieces_are_taken_as_parallel(tilt):
    # two 50 um bars 5 um apart whose angles differ by 4e-12 rad about a rounding step of 1e-9 rad, against
    # the same bars exactly parallel
    def bars(angle):
        pieces = []
        for offset, turn in ((0.0, angle), (5.0, -angle)):
            direction = np.array([math.cos(0.5000000005 + turn), math.sin(0.5000000005 + turn)])
            normal = np.array([-direction[1], direction[0]])
            start = normal * offset
            side = (tuple(start - normal), tuple(start - normal + 50 * direction))
            other = (tuple(start + normal), tuple(start + normal + 50 * direction))
            pieces.append(trace.piece("TopMetal2", side, other))
        return trace.Trace(tuple(pieces))

    tilted, straight = (solve.solve(bars(angle), solve.COARSE).inductance(solve.DC) for angle in (tilt, 0.0))
    assert math.isfinite(tilted)
    assert tilted == pytest.approx(straight, rel=1e-6)
