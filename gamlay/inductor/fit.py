"""The coil model's closed forms, fitted to the partial-element solve's table in models/coil_solve.csv.

A coil's L at 60 GHz is a sum over its turns: each turn's own term a1 ln(8 r / (w + t)) + a2 times its radius
r, taken kappa w inside the track's middle where the current crowds, each pair's mutual term
a1 ln(8 sqrt(r r') / gap) + a3 times sqrt(r r'), and a4 n w. kappa is found by a search and the rest by least
squares on the relative error over the signed-off cells and the fit grid. The skin effect is a ladder of
sections at fixed corners and at corners that fall as 1/w, each a share of the metal's DC resistance that
is a sum of non-negative features of the geometry with non-negative coefficients. `python3 -m
gamlay.inductor.fit OUT` writes the coefficients that gamlay.inductor.model takes.
"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar, nnls

from gamlay.inductor.shape import cuts_across
from gamlay.inductor.stack import stack

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "models" / "coil_solve.csv"
COLUMNS = ("name", "use", "w", "s", "d", "turns", "length", "filaments", "frequency_ghz", "l_ph", "r_ohm")
USES = ("cell", "fit", "held", "stage", "kit", "lead")
MU0 = 4e-7 * math.pi

# the frequency at which the closed form for L holds, the band that the ladders follow, the highest
# frequency that a sweep's first point may have to count as DC, and how near a frequency must be to match
REFERENCE = 60e9
LOW, HIGH = 1e9, 200e9
DC = 1e7
SAME = 1e-9
# fixed corners, and corners at the widest track that fall as 1/w, in Hz
FIXED = tuple(10 ** (9 + k / 2) for k in range(-1, 7))
SCALED = tuple(10 ** (9 + k / 2) for k in range(-2, 6))
NARROW, WIDE = 2.0, 12.0
# an L error counts this many times an R error in the ladder fit, as the model holds L to 3% and R to 10%
L_WEIGHT = 3.0
FEATURES = {"coil": ("narrow", "wide", "curvature", "proximity", "crowding"), "lead": ("narrow", "wide")}
# the range that the crowding shift kappa is searched over, as a share of w
KAPPA = (0.0, 0.5)


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Solved:
    """One geometry of the table: its use, w, s, d (um) and turns, or a lead's length, and its sweep."""

    name: str
    use: str
    w: float
    s: float
    d: float
    turns: int
    length: float
    frequency: np.ndarray
    inductance: np.ndarray
    resistance: np.ndarray

    def at(self, frequency):
        """(L in H, R in ohm) at a frequency of the table."""
        index = np.flatnonzero(np.isclose(self.frequency, frequency, rtol=SAME, atol=0.0))
        if len(index) != 1:
            raise TableError(f"the table has no {frequency / 1e9:g} GHz for {self.name}")
        return self.inductance[index[0]], self.resistance[index[0]]

    @property
    def dc(self):
        """The DC resistance: the table's lowest frequency, far below the skin effect."""
        return self.resistance[0]

    @property
    def vias(self):
        """The resistance of the TopVia2 arrays at the crossings."""
        if self.use == "lead":
            return 0.0
        return 2 * (self.turns - 1) * stack().via("TopVia2") / cuts_across(self.w) ** 2

    @property
    def band(self):
        return (self.frequency >= LOW * (1 - 1e-9)) & (self.frequency <= HIGH * (1 + 1e-9))


def number(text, what, line):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"line {line} of the coil table: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"line {line} of the coil table: {what} is {text}")
    return value


def read_table(path=TABLE):
    """Every geometry of the table, in its order; a missing, short or garbled table is refused."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"the coil table {path} can't be read: {error}") from None
    if not lines or not lines[0].startswith("# ") or "written by" not in lines[0]:
        raise TableError(f"{path} does not begin with the line that says what wrote it")
    body = [(index + 1, line) for index, line in enumerate(lines) if not line.startswith("#")]
    rows = list(csv.reader(line for _, line in body))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise TableError(f"{path} has the columns {rows[0] if rows else 'none'}, not {', '.join(COLUMNS)}")

    sweeps = {}
    for (line, _), row in zip(body[1:], rows[1:]):
        if len(row) != len(COLUMNS):
            raise TableError(f"line {line} of {path} has {len(row)} fields, not {len(COLUMNS)}")
        fields = dict(zip(COLUMNS, row))
        if fields["use"] not in USES:
            raise TableError(f"line {line} of {path}: the use {fields['use']!r} is none of {', '.join(USES)}")
        lead = fields["use"] == "lead"
        key = (fields["name"], fields["use"], number(fields["w"], "w", line),
               0.0 if lead else number(fields["s"], "s", line), 0.0 if lead else number(fields["d"], "d", line),
               0 if lead else int(number(fields["turns"], "turns", line)),
               number(fields["length"], "length", line) if lead else 0.0)
        point = (number(fields["frequency_ghz"], "frequency", line) * 1e9, number(fields["l_ph"], "L", line) * 1e-12,
                 number(fields["r_ohm"], "R", line))
        sweeps.setdefault(key, []).append(point)

    found = []
    for key, points in sweeps.items():
        frequency, inductance, resistance = (np.array(column) for column in zip(*points))
        if np.any(np.diff(frequency) <= 0):
            raise TableError(f"the sweep of {key[0]} in {path} does not rise in frequency")
        if frequency[0] > DC or frequency[-1] < HIGH or not np.any(np.isclose(frequency, REFERENCE, rtol=SAME, atol=0.0)):
            raise TableError(f"the sweep of {key[0]} in {path} does not cover DC to 200 GHz with 60 GHz")
        if np.any(inductance <= 0) or np.any(resistance <= 0):
            raise TableError(f"the sweep of {key[0]} in {path} has an L or R that is not positive")
        found.append(Solved(*key, frequency, inductance, resistance))
    if not found:
        raise TableError(f"{path} holds no geometry")
    return found


@cache
def table():
    return read_table()


def thickness():
    return stack().conductor("TopMetal2").thickness


def fitted(rows):
    """The coil rows that the closed forms are fitted to: the signed-off cells and the fit grid."""
    return [row for row in rows if row.use in ("cell", "fit")]


# inductance at 60 GHz

def inductance_terms(w, s, d, turns, kappa):
    """The closed form's four terms for a coil in um, in H: L at 60 GHz is their dot product with (a1..a4)."""
    pitch = w + s
    radii = [d / 2 + w / 2 + turn * pitch - kappa * w for turn in range(turns)]
    logarithm, own, mutual = 0.0, 0.0, 0.0
    for first, radius in enumerate(radii):
        logarithm += radius * math.log(8 * radius / (w + thickness()))
        own += radius
        for second in range(first + 1, turns):
            mean = math.sqrt(radius * radii[second])
            logarithm += 2 * mean * math.log(8 * mean / ((second - first) * pitch))
            mutual += 2 * mean
    return MU0 * 1e-6 * np.array([logarithm, own, mutual, turns * w])


def solve_inductance(rows, kappa):
    """(a1..a4) for a kappa, and the sum of squared relative errors."""
    matrix = np.array([inductance_terms(row.w, row.s, row.d, row.turns, kappa) / row.at(REFERENCE)[0] for row in rows])
    coefficients, *_ = np.linalg.lstsq(matrix, np.ones(len(rows)), rcond=None)
    residual = matrix @ coefficients - 1
    return coefficients, float(residual @ residual)


def fit_inductance(rows):
    """{'kappa': ..., 'coefficients': [a1..a4]} for the coil rows."""
    rows = fitted(rows)
    if not rows:
        raise TableError("the coil table has no cell or fit rows to fit L to")
    found = minimize_scalar(lambda kappa: solve_inductance(rows, kappa)[1], bounds=KAPPA, method="bounded",
                            options={"xatol": 1e-6})
    kappa = round(float(found.x), 6)
    coefficients, _ = solve_inductance(rows, kappa)
    return {"kappa": kappa, "coefficients": [float(value) for value in coefficients]}


# skin-effect ladders

def features(kind, w, s=0.0, d=0.0, turns=1):
    """The non-negative features that a section's share is a sum of."""
    ratio = w / (w + thickness())
    low, high = NARROW / (NARROW + thickness()), WIDE / (WIDE + thickness())
    wide = (ratio - low) / (high - low)
    values = {"narrow": 1 - wide, "wide": wide}
    if kind == "coil":
        average = d + turns * w + (turns - 1) * s
        values["curvature"] = w / average
        values["proximity"] = (turns - 1) * w / (w + s)
        values["crowding"] = values["proximity"] * w / (w + s)
    return np.array([values[name] for name in FEATURES[kind]])


def corners(w):
    """Every section's corner in Hz for a track of width w um: the fixed ones, then those that follow 1/w."""
    return list(FIXED) + [corner * WIDE / w for corner in SCALED]


def ladder_terms(frequency, corner):
    """A section's R rise per ohm of share, and its L per ohm of share, at frequency."""
    ratio = (frequency / corner) ** 2
    return ratio / (1 + ratio), 1 / (2 * math.pi * corner) / (1 + ratio)


def ladder_columns(kind, row, frequency):
    """The rise of R and the change of L from 60 GHz of every section and feature, per unit coefficient."""
    metal = row.dc - row.vias
    values = features(kind, row.w, row.s, row.d, row.turns)
    rise, change = [], []
    for corner in corners(row.w):
        r_term, l_term = ladder_terms(frequency, corner)
        reference = ladder_terms(REFERENCE, corner)[1]
        rise.append(metal * r_term * values)
        change.append(metal * (l_term - reference) * values)
    return np.concatenate(rise), np.concatenate(change)


def fit_ladder(kind, rows):
    """The coefficient of each feature in each section's share, as a (sections, features) list."""
    rows = fitted(rows) if kind == "coil" else [row for row in rows if row.use == "lead"]
    if not rows:
        raise TableError(f"the coil table has no rows to fit the {kind} ladder to")
    matrix, target = [], []
    for row in rows:
        inductance_60, _ = row.at(REFERENCE)
        for frequency, inductance, resistance in zip(row.frequency[row.band], row.inductance[row.band],
                                                     row.resistance[row.band]):
            rise, change = ladder_columns(kind, row, frequency)
            matrix.append(rise / resistance)
            target.append((resistance - row.dc) / resistance)
            matrix.append(L_WEIGHT * change / inductance)
            target.append(L_WEIGHT * (inductance - inductance_60) / inductance)
    shares, _ = nnls(np.array(matrix), np.array(target), maxiter=100000)
    count = len(FEATURES[kind])
    return [[float(value) for value in shares[k * count:(k + 1) * count]] for k in range(len(FIXED) + len(SCALED))]


# the committed coefficients

def text(rows, source):
    """models/coil_fit.toml, from the table's rows."""
    found = fit_inductance(rows)
    lines = [
        f"# models/coil_fit.toml, written by `make update-fit` (python3 -m gamlay.inductor.fit) from {source}; do not edit",
        "",
        "[inductance]",
        f"kappa = {found['kappa']!r}",
        f"coefficients = [{', '.join(repr(value) for value in found['coefficients'])}]",
    ]
    for kind in ("coil", "lead"):
        shares = fit_ladder(kind, rows)
        lines += ["", f"[{kind}_ladder]", f"features = [{', '.join(repr(name) for name in FEATURES[kind])}]",
                  "shares = ["]
        lines += [f"    [{', '.join(repr(value) for value in section)}]," for section in shares]
        lines.append("]")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gamlay.inductor.fit")
    parser.add_argument("out", type=Path)
    parser.add_argument("--table", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    try:
        rows = read_table(args.table)
    except TableError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    source = args.table.resolve().relative_to(ROOT) if args.table.resolve().is_relative_to(ROOT) else args.table
    args.out.write_text(text(rows, source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
