"""Post script of the ft bench: the greatest unity current-gain frequency over the collector-current sweep.

The deck writes one line per bias point to ft_points.txt in the run folder: the forced emitter current,
the collector current (both in A) and the frequency (Hz) where the short-circuit current gain falls
through 1. Any line that does not read as three positive numbers stops the figure.
"""

import math
import os
import sys
from pathlib import Path

POINTS = "ft_points.txt"
MIN_POINTS = 3


class PointsError(ValueError):
    pass


def read_points(text):
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise PointsError(f"line {number}: {len(fields)} fields, expected 3: {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PointsError(f"line {number}: not numbers: {line!r}") from None
        if not all(math.isfinite(v) and v > 0 for v in values):
            raise PointsError(f"line {number}: every value must be positive and finite: {line!r}")
        points.append(tuple(values))
    if len(points) < MIN_POINTS:
        raise PointsError(f"{len(points)} bias points, at least {MIN_POINTS} are needed")
    return points


def peak(points):
    """The point of greatest unity current-gain frequency; of equal ones, the first."""
    best = points[0]
    for point in points[1:]:
        if point[2] > best[2]:
            best = point
    return best


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / POINTS
    if not path.is_file():
        print(f"ft: {path} is missing", file=sys.stderr)
        return 1
    try:
        _, collector, frequency = peak(read_points(path.read_text()))
    except PointsError as error:
        print(f"ft: {path}: {error}", file=sys.stderr)
        return 1
    print(f"ft_peak_ghz = {frequency / 1e9:.2f}")
    print(f"ft_peak_ic_ma = {collector * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
