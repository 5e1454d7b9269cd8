"""The partial-element solve of a drawn trace: its series impedance from DC to 200 GHz with the skin effect.

Each piece of the trace is cut along its length into sections, and each section's cross-section into
filaments whose size grows from the metal's surfaces towards its middle, so that the current can crowd
into a skin depth and towards a turn's inner edge. The filaments of a section are in parallel and the
sections in series. The partial inductance matrix of every filament pair and the filaments' resistances
give Z(f) through one symmetric eigendecomposition, which serves every frequency.
"""

import math
from dataclasses import dataclass

import numpy as np

from gamlay.inductor import partial
from gamlay.inductor.trace import Trace, TraceError

# the frequency taken as DC for the inductance, where the skin depth is far past every section's size
DC = 1e6


@dataclass(frozen=True)
class Mesh:
    """How a piece is cut: the surface cell, its growth towards the middle, the largest cell, the longest
    section (all in um), and how many equal parts each of those cells and sections is split into."""

    surface: float
    growth: float
    largest: float
    section: float
    split: int = 1

    def __post_init__(self):
        if not (self.surface > 0 and self.growth >= 1 and self.largest >= self.surface and self.section > 0):
            raise ValueError(f"a mesh needs positive cells that grow towards the middle, not {self}")
        if not isinstance(self.split, int) or isinstance(self.split, bool) or self.split < 1:
            raise ValueError(f"a mesh's split is a whole number from 1, not {self.split!r}")

    def refined(self):
        """Twice as many filaments across, through and along every piece."""
        return Mesh(self.surface, self.growth, self.largest, self.section, self.split * 2)


COARSE = Mesh(surface=0.4, growth=2.0, largest=2.0, section=40.0)
STANDARD = Mesh(surface=0.12, growth=2.0, largest=1.5, section=40.0)


def cells(size, mesh):
    """Edges of the cells across a size, graded from both faces towards the middle, as fractions of size."""
    half, widths, step = size / 2, [], mesh.surface
    while sum(widths) + step < half * (1 - 1e-9):
        widths.append(step)
        step = min(step * mesh.growth, mesh.largest)
    rest = half - sum(widths)
    if widths and rest < 0.5 * widths[-1]:
        widths[-1] += rest
    else:
        widths.append(rest)
    widths = widths + widths[::-1]
    widths = [width / mesh.split for width in widths for _ in range(mesh.split)]
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    return edges / edges[-1]


@dataclass
class Filaments:
    """Every filament of a trace: start point, unit axis and lateral unit vector as (N, 3) arrays in um,
    length, width and thickness (N,), resistance in ohm, and the section each one belongs to."""

    start: np.ndarray
    axis: np.ndarray
    across: np.ndarray
    length: np.ndarray
    width: np.ndarray
    thickness: np.ndarray
    resistance: np.ndarray
    section: np.ndarray

    def __len__(self):
        return len(self.length)


def filaments(trace, mesh):
    """The filaments of every section of every piece of trace."""
    if not isinstance(trace, Trace) or not trace.pieces:
        raise TraceError("the solve needs a trace with at least one piece")
    columns = {key: [] for key in ("start", "axis", "across", "length", "width", "thickness", "resistance", "section")}
    section = 0
    for found in trace.pieces:
        a0, a1 = (np.asarray(point, dtype=float) for point in found.side)
        b0, b1 = (np.asarray(point, dtype=float) for point in found.other)
        direction, opposite = a1 - a0, b1 - b0
        run = float(np.hypot(*direction))
        twist = direction[0] * opposite[1] - direction[1] * opposite[0]
        if run <= 0 or abs(twist) > 1e-6 * run * max(float(np.hypot(*opposite)), 1e-9):
            raise TraceError(f"the piece {found.side} {found.other} has no straight run with parallel sides")
        axis = direction / run
        normal = np.array([-axis[1], axis[0]])
        breadth = float(np.dot(b0 - a0, normal))
        if abs(breadth) <= 0:
            raise TraceError(f"the piece {found.side} {found.other} has no width")
        across = normal * math.copysign(1.0, breadth)
        breadth = abs(breadth)
        lateral = cells(breadth, mesh)
        vertical = cells(found.thickness, mesh)
        count = max(1, math.ceil(run / mesh.section - 1e-9)) * mesh.split
        for part in range(count):
            low, high = part / count, (part + 1) / count
            p0, p1 = a0 + (a1 - a0) * low, a0 + (a1 - a0) * high
            q0, q1 = b0 + (b1 - b0) * low, b0 + (b1 - b0) * high
            for left, right in zip(lateral[:-1], lateral[1:]):
                middle = (left + right) / 2
                start = p0 + (q0 - p0) * middle
                end = p1 + (q1 - p1) * middle
                length = float(np.hypot(*(end - start)))
                if length <= 0 or np.dot(end - start, axis) <= 0:
                    raise TraceError(f"a filament of the piece {found.side} {found.other} runs backwards")
                for bottom, top in zip(vertical[:-1], vertical[1:]):
                    z = found.bottom + found.thickness * (bottom + top) / 2
                    width, thickness = breadth * (right - left), found.thickness * (top - bottom)
                    columns["start"].append((start[0], start[1], z))
                    columns["axis"].append((axis[0], axis[1], 0.0))
                    columns["across"].append((across[0], across[1], 0.0))
                    columns["length"].append(length)
                    columns["width"].append(width)
                    columns["thickness"].append(thickness)
                    columns["resistance"].append(found.resistivity * length * 1e-6 / (width * thickness * 1e-12))
                    columns["section"].append(section)
            section += 1
    return Filaments(**{key: np.asarray(value, dtype=float if key != "section" else int) for key, value in columns.items()})


def line_angles(found):
    """Each filament's line direction in radians, taken modulo 180 degrees."""
    angle = np.mod(np.arctan2(found.axis[:, 1], found.axis[:, 0]), math.pi)
    angle[angle > math.pi - partial.PARALLEL] = 0.0
    return angle


def groups(angles):
    """Filaments grouped by line direction, directions closer than partial.PARALLEL taken as one."""
    order = np.argsort(angles, kind="stable")
    found, start = [], 0
    for position in range(1, len(order) + 1):
        if position == len(order) or angles[order[position]] - angles[order[position - 1]] > partial.PARALLEL:
            found.append((float(angles[order[start]]), order[start:position]))
            start = position
    return found


def cross_inductance(first, second, rows=512, symmetric=False):
    """The partial inductance between every filament of first and every filament of second, (N1, N2) in H.

    With symmetric, second is first, and each pair of direction groups is computed once and mirrored.
    """
    matrix = np.zeros((len(first), len(second)))
    ours, theirs = groups(line_angles(first)), groups(line_angles(second))
    for g, (angle, mine) in enumerate(ours):
        for h, (other, yours) in enumerate(theirs):
            if symmetric and h < g:
                continue
            sine = abs(math.sin(angle - other))
            if abs(math.cos(angle - other)) < partial.PERPENDICULAR:
                continue
            for low in range(0, len(mine), rows):
                block = mine[low:low + rows]
                values = pair_block(first, block, second, yours, parallel=sine < partial.PARALLEL)
                matrix[np.ix_(block, yours)] = values
                if symmetric:
                    matrix[np.ix_(yours, block)] = values.T
    return matrix


def inductance_matrix(found):
    """The partial inductance of every pair of filaments, in H, as a symmetric (N, N) array."""
    return cross_inductance(found, found, symmetric=True)


def pair_block(first, block, second, others, parallel):
    """The partial inductances between first's filaments block and second's filaments others."""
    start_a, axis_a, length_a = first.start[block][:, None], first.axis[block][:, None], first.length[block][:, None]
    start_b, axis_b, length_b = second.start[others][None], second.axis[others][None], second.length[others][None]
    if not parallel:
        return partial.skew(start_a, axis_a, length_a, start_b, axis_b, length_b)

    # b turned to a's sense, then placed along a's axis and in a's cross-section
    sense = np.sign(np.sum(axis_a * axis_b, axis=-1))
    offset = start_b - start_a
    along = np.sum(offset * axis_a, axis=-1)
    begin = np.where(sense > 0, along, along - length_b)
    lateral = np.sum(offset * first.across[block][:, None], axis=-1)
    vertical = offset[..., 2]
    distance = partial.mean_distance(lateral, vertical, first.width[block][:, None], first.thickness[block][:, None],
                                     second.width[others][None], second.thickness[others][None])
    return sense * partial.parallel(length_a, begin, length_b, distance)


@dataclass
class Solution:
    """The solved trace: its modes, from which Z(f) follows at any frequency."""

    coupling: np.ndarray  # (sections, modes)
    rates: np.ndarray  # each mode's L/R in s
    lumped: float
    filaments: int
    least_rate: float

    def impedance(self, frequency):
        """The series impedance in ohm at each frequency in Hz."""
        frequencies = np.atleast_1d(np.asarray(frequency, dtype=float))
        result = []
        for value in frequencies:
            gains = 1.0 / (1.0 + 2j * math.pi * value * self.rates)
            admittance = (self.coupling * gains) @ self.coupling.T
            result.append(np.sum(np.linalg.solve(admittance, np.ones(len(admittance)))) + self.lumped)
        result = np.array(result)
        return result if np.ndim(frequency) else result[0]

    def inductance(self, frequency):
        return self.impedance(frequency).imag / (2 * math.pi * np.asarray(frequency, dtype=float))

    def resistance(self, frequency):
        return self.impedance(frequency).real


def solve(trace, mesh=STANDARD):
    """The trace's Solution on mesh."""
    found = filaments(trace, mesh)
    matrix = inductance_matrix(found)
    scale = 1.0 / np.sqrt(found.resistance)
    rates, modes = np.linalg.eigh(matrix * scale[:, None] * scale[None, :])
    if rates[0] <= 0:
        raise TraceError(f"the partial inductance matrix is not positive definite (least L/R {rates[0]:.3g} s)")
    weighted = modes * scale[:, None]
    sections = found.section.max() + 1
    coupling = np.zeros((sections, len(found)))
    np.add.at(coupling, found.section, weighted)
    return Solution(coupling, rates, trace.resistance, len(found), float(rates[0]))


def mutual(first, second, mesh):
    """The mutual inductance in H of two traces at DC, each section's current spread as its conductance."""
    one, two = filaments(first, mesh), filaments(second, mesh)
    shares = []
    for found in (one, two):
        conductance = 1.0 / found.resistance
        total = np.zeros(found.section.max() + 1)
        np.add.at(total, found.section, conductance)
        shares.append(conductance / total[found.section])
    return float(shares[0] @ cross_inductance(one, two) @ shares[1])
