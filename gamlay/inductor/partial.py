"""Partial inductances of straight filaments of rectangular section, over many pairs at once.

Parallel filaments take Grover's closed form for two parallel lines at the geometric mean distance of
their two sections, which is exact between rectangles. Filaments at an angle take the closed form of
Neumann's integral for two straight lines in any position in space, and perpendicular ones have none.
Lengths are in um and inductances in H.
"""

import math

import numpy as np

MU0 = 4e-7 * math.pi
SCALE = MU0 / (4 * math.pi) * 1e-6

# Beyond this many times the larger section's size, the mean distance of two sections is their centres'
# distance to about 1e-3 in its log, and the exact sum of 16 terms starts to lose digits.
NEAR = 10.0

# |sin| of the angle below which two lines count as parallel, and |cos| below which as perpendicular
PARALLEL = 1e-9
PERPENDICULAR = 1e-12


def _log_term(x, y):
    """The fourth integral of ln r over x and y: its mixed fourth derivative is ln sqrt(x^2 + y^2)."""
    x, y = np.abs(x), np.abs(y)
    square = x * x + y * y
    logarithm = np.log(np.where(square > 0, square, 1.0))
    value = ((x * x * y * y / 4 - x**4 / 24 - y**4 / 24) * logarithm
             + x**3 * y / 3 * np.arctan2(y, x) + x * y**3 / 3 * np.arctan2(x, y) - 25 / 24 * x * x * y * y)
    return value / 2


def log_mean_distance(dx, dy, a1, b1, a2, b2):
    """ln of the geometric mean distance of two rectangles a x b whose centres differ by (dx, dy), in um.

    The mean of ln r over both areas is a sum of 16 values of the fourth integral at the differences of
    their edges.
    """
    arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (dx, dy, a1, b1, a2, b2)))
    dx, dy, a1, b1, a2, b2 = arrays
    xs = [((a1 + a2) / 2 - dx, 1.0), ((a2 - a1) / 2 - dx, -1.0), ((a1 - a2) / 2 - dx, -1.0), (-(a1 + a2) / 2 - dx, 1.0)]
    ys = [((b1 + b2) / 2 - dy, 1.0), ((b2 - b1) / 2 - dy, -1.0), ((b1 - b2) / 2 - dy, -1.0), (-(b1 + b2) / 2 - dy, 1.0)]
    total = np.zeros_like(dx)
    for x, sign_x in xs:
        for y, sign_y in ys:
            total += sign_x * sign_y * _log_term(x, y)
    return total / (a1 * b1 * a2 * b2)


def mean_distance(dx, dy, a1, b1, a2, b2):
    """The geometric mean distance, exact where the sections are near and their centres' distance beyond."""
    dx, dy, a1, b1, a2, b2 = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (dx, dy, a1, b1, a2, b2)))
    centres = np.hypot(dx, dy)
    size = np.maximum(np.maximum(a1, b1), np.maximum(a2, b2))
    near = centres < NEAR * size
    result = centres.copy()
    if near.any():
        result[near] = np.exp(log_mean_distance(dx[near], dy[near], a1[near], b1[near], a2[near], b2[near]))
    return result


def _line_term(u, d):
    return u * np.arcsinh(u / d) - np.sqrt(u * u + d * d)


def parallel(length_a, start_b, length_b, distance):
    """Mutual inductance of parallel filaments: a runs from 0 to length_a, b from start_b on, in one sense."""
    end_b = start_b + length_b
    total = (_line_term(end_b, distance) - _line_term(end_b - length_a, distance)
             - _line_term(start_b, distance) + _line_term(start_b - length_a, distance))
    return SCALE * total


def _log_sum(x, y_square, r):
    """ln(x + r) where r = sqrt(x^2 + y_square), without cancelling where x is near -r."""
    safe = np.where(y_square > 0, y_square, 1.0)
    negative = np.log(safe) - np.log(np.where(x < 0, r - x, 1.0))
    positive = np.log(np.where(x >= 0, x + r, 1.0))
    return np.where(x >= 0, positive, negative)


def _skew_term(s, t, cosine, sine, d):
    """The double integral of 1/r over two lines, as a function of each end's place along its line.

    s and t run along the two lines from the feet of their common perpendicular, of length d.
    """
    r = np.sqrt(np.maximum(s * s + t * t - 2 * s * t * cosine + d * d, 0.0))
    # where a factor is 0 its log may be infinite, and the product is taken as 0
    with np.errstate(divide="ignore", invalid="ignore"):
        first = np.where(s != 0, s * _log_sum(t - s * cosine, s * s * sine * sine + d * d, r), 0.0)
        second = np.where(t != 0, t * _log_sum(s - t * cosine, t * t * sine * sine + d * d, r), 0.0)
        angle = np.arctan((d * d * cosine + s * t * sine * sine) / (d * r * sine))
    third = np.where(d > 0, d / sine * angle, 0.0)
    return first + second - third


def skew(start_a, axis_a, length_a, start_b, axis_b, length_b):
    """Mutual inductance of filaments on two straight lines at an angle, start and axis as (..., 3) arrays."""
    cosine = np.sum(axis_a * axis_b, axis=-1)
    sine = np.sqrt(np.maximum(1.0 - cosine * cosine, 0.0))
    offset = start_a - start_b
    along_a = np.sum(axis_a * offset, axis=-1)
    along_b = np.sum(axis_b * offset, axis=-1)
    denominator = sine * sine
    foot_a = (cosine * along_b - along_a) / denominator
    foot_b = (along_b - cosine * along_a) / denominator
    gap = offset + axis_a * foot_a[..., None] - axis_b * foot_b[..., None]
    d = np.sqrt(np.sum(gap * gap, axis=-1))
    s1, s2 = -foot_a, length_a - foot_a
    t1, t2 = -foot_b, length_b - foot_b
    total = (_skew_term(s2, t2, cosine, sine, d) - _skew_term(s1, t2, cosine, sine, d)
             - _skew_term(s2, t1, cosine, sine, d) + _skew_term(s1, t1, cosine, sine, d))
    return SCALE * cosine * total
