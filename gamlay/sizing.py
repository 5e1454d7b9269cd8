"""Figures of the NFmin sizing study and the choice of stage sizes from them.

A run of the study's bench leaves bias.txt, one line for each bias point (index, forced emitter current,
collector current, degeneration inductance), and for each point band_N.txt (noise parameters and
S-parameters from 57 to 66 GHz in 1 GHz steps) and h21_N.txt (the current gain from 1 GHz to 1 THz).
read_run turns them into Points whose noise figures are referred to a source at 290 K. The choice takes
the least and greatest points by a figure, and breaks a tie by the least current, then the fewest emitters.
"""

import math
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from gamlay import rf
from gamlay.record import is_number

EMITTER_AREA = 0.07 * 0.9
BAND = tuple(frequency * 1e9 for frequency in range(57, 67))
SOURCE_OHM = 50.0
MATCH_FREQUENCY = 60e9
WINDOW_DB = 0.1
# the low end of the bare core's maximum stable gain at 60 GHz and slow_hot that the plan's gain budget
# leans on (24 to 26 dB, 13 to 18 dB per stage once loaded to be stable)
GAIN_FLOOR_DB = 24.0
# forced currents are read back from ngspice's echo with six digits
CURRENT_TOLERANCE = 1e-4
# columns of band_N.txt, each complex
BAND_VECTORS = ("NF", "NFmin", "SOpt", "Rn", "S_1_1", "S_1_2", "S_2_1", "S_2_2")


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Figures:
    nf50_db: float
    nfmin_db: float
    zopt: complex
    rn: float
    zin: complex
    k: float
    gain_db: float
    gain_kind: str


@dataclass(frozen=True)
class Point:
    view: str
    corner: str
    nx: int
    emitter_current: float
    collector_current: float
    degeneration: float
    ft: float
    figures: dict

    @property
    def density(self):
        """Collector current density in mA/um2."""
        return self.collector_current * 1e3 / (self.nx * EMITTER_AREA)

    def at(self, frequency):
        for scale, figures in self.figures.items():
            if abs(scale - frequency) <= 1e-6 * frequency:
                return figures
        raise SizingError(f"no figures at {frequency / 1e9:g} GHz")


# reading a run

def read_bias(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise SizingError(f"bias.txt line {number}: {len(fields)} fields, expected 4: {line.strip()!r}")
        try:
            index, current, collector, inductance = (float(field) for field in fields)
        except ValueError:
            raise SizingError(f"bias.txt line {number}: not numbers: {line.strip()!r}") from None
        if index != len(rows):
            raise SizingError(f"bias.txt line {number}: point {index:g}, expected {len(rows)}")
        if not all(is_number(v) and v > 0 for v in (current, collector, inductance)):
            raise SizingError(f"bias.txt line {number}: every value must be positive: {line.strip()!r}")
        rows.append((current, collector, inductance))
    if not rows:
        raise SizingError("bias.txt has no bias point")
    return rows


def band_figures(text, temp_c):
    rows = rf.read_wrdata(text, len(BAND_VECTORS), complex_values=True)
    figures = {}
    for frequency in BAND:
        nf, nfmin, sopt, rn, s11, s12, s21, s22 = rf.at_frequency(rows, frequency)
        gain_db, gain_kind = rf.max_gain_db(s11, s12, s21, s22)
        figures[frequency] = Figures(
            nf50_db=rf.refer_sp_figure_db(nf.real, temp_c),
            nfmin_db=rf.refer_sp_figure_db(nfmin.real, temp_c),
            zopt=rf.impedance(sopt, SOURCE_OHM),
            rn=rf.refer_sp_resistance(rn.real, temp_c),
            zin=rf.impedance(s11, SOURCE_OHM),
            k=rf.stability_k(s11, s12, s21, s22),
            gain_db=gain_db,
            gain_kind=gain_kind,
        )
    return figures


def read_run(folder, nx, temp_c, view, corner):
    """The Points of one run in folder, of a core of nx emitters simulated at temp_c."""
    folder = Path(folder)
    points = []
    for index, (current, collector, inductance) in enumerate(read_bias(read_file(folder / "bias.txt"))):
        try:
            figures = band_figures(read_file(folder / f"band_{index}.txt"), temp_c)
            h21 = rf.read_wrdata(read_file(folder / f"h21_{index}.txt"), 1)
            ft = rf.unity_frequency((frequency, values[0]) for frequency, values in h21)
        except rf.RfError as error:
            raise SizingError(f"{folder}, point {index}: {error}") from None
        points.append(Point(view, corner, nx, current, collector, inductance, ft, figures))
    return points


def read_file(path):
    if not path.is_file():
        raise SizingError(f"{path} is missing")
    return path.read_text()


# the choice

def checked_key(key):
    def value(point):
        figure = key(point)
        if not is_number(figure):
            raise SizingError(f"a figure of {point.view} {point.corner} Nx={point.nx} is {figure!r}")
        return figure
    return value


def least(points, key):
    """The point of least key(point); of equal ones, the one of least current, then of fewest emitters."""
    points = list(points)
    if not points:
        raise SizingError("no point to choose from")
    value = checked_key(key)
    return min(points, key=lambda p: (value(p), p.collector_current, p.nx))


def greatest(points, key):
    """The point of greatest key(point); of equal ones, the one of least current, then of fewest emitters."""
    points = list(points)
    if not points:
        raise SizingError("no point to choose from")
    value = checked_key(key)
    return min(points, key=lambda p: (-value(p), p.collector_current, p.nx))


def by_emitters(points):
    groups = defaultdict(list)
    for point in points:
        groups[point.nx].append(point)
    return dict(sorted(groups.items()))


def input_inductance(point, match=MATCH_FREQUENCY):
    """The series inductor that tunes out Im(Zin) at match."""
    reactance = -point.at(match).zin.imag
    if reactance <= 0:
        raise SizingError(f"Nx={point.nx}: Im(Zin) is {-reactance:.1f} ohm at {match / 1e9:g} GHz, "
                          "which no series inductor tunes out")
    return reactance / (2 * math.pi * match)


def matched_nf_db(point, frequency, match=MATCH_FREQUENCY):
    """The noise figure at frequency with the 50 ohm source behind the lossless series inductor that
    tunes out Im(Zin) at match."""
    figures = point.at(frequency)
    source = complex(SOURCE_OHM, 2 * math.pi * frequency * input_inductance(point, match))
    return rf.source_noise_figure_db(source, figures.nfmin_db, figures.zopt, figures.rn)


def band_nf_db(point, match=MATCH_FREQUENCY):
    """The greatest matched noise figure from 57 to 66 GHz."""
    return max(matched_nf_db(point, frequency, match) for frequency in BAND)


def frugal(points, key, window=WINDOW_DB):
    """The point of least current whose key is within window of the least key over points; of points at
    that current, the one of least key."""
    value = checked_key(key)
    best = value(least(points, key))
    within = [p for p in points if value(p) <= best + window]
    current = min(p.emitter_current for p in within)
    return least([p for p in within if p.emitter_current == current], key)


def same_bias(points, point):
    """The point of points with the view, corner, emitter count and forced current of point."""
    for p in points:
        if (p.view, p.corner, p.nx) == (point.view, point.corner, point.nx) and \
                math.isclose(p.emitter_current, point.emitter_current, rel_tol=CURRENT_TOLERANCE):
            return p
    raise SizingError(f"no {point.view} {point.corner} point of Nx={point.nx} at "
                      f"{point.emitter_current * 1e3:g} mA")


def noise_stage(degenerated, bare, window=WINDOW_DB, floor=GAIN_FLOOR_DB, frequency=60e9):
    """Stage 1 from cores whose emitter inductor sets Re(Zin) to 50 ohm: among the points whose bare core
    has a maximum gain of at least floor at frequency, the least current whose band noise figure,
    matched at 60 GHz, is within window of their least."""
    eligible = [p for p in degenerated if same_bias(bare, p).at(frequency).gain_db >= floor]
    if not eligible:
        raise SizingError(f"no bare core reaches {floor} dB of gain at {frequency / 1e9:g} GHz")
    return frugal(eligible, band_nf_db, window)


def gain_stage(points, current, frequency=66e9):
    """The emitter count of greatest maximum gain at frequency, among points forced to current."""
    at_current = [p for p in points if math.isclose(p.emitter_current, current, rel_tol=CURRENT_TOLERANCE)]
    if not at_current:
        raise SizingError(f"no point at {current * 1e3:g} mA")
    return greatest(at_current, lambda p: p.at(frequency).gain_db)
