"""The coil solve study: L(f) and R(f) of every check geometry by gamlay's partial-element solve.

Each coil is drawn as a cell, read back out of its GDS and solved on the standard mesh. The geometries
are the signed-off coil and stub cells, a grid that the closed forms are fitted to, twelve that the fit
does not use, the coils of stage 1, the kit PCell's default and straight leads. The table is written to
models/coil_solve.csv, from which gamlay.inductor.fit takes the model's closed forms.

    python3 -m studies.coil_solve.study BUILD TABLE [--jobs N]
"""

import argparse
import csv
import math
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from gamlay.build import write_gds
from gamlay.cells import CELLS
from gamlay.inductor import solve, trace
from gamlay.inductor.coil import Inductor, Stub, least_diameter
from gamlay.readback.coil import traces

ROOT = Path(__file__).resolve().parents[2]

FREQUENCIES_GHZ = (0.001, 1, 2, 3, 5, 7, 10, 15, 20, 30, 40, 50, 57, 60, 66, 80, 100, 130, 160, 200)
COLUMNS = ("name", "use", "w", "s", "d", "turns", "length", "filaments", "frequency_ghz", "l_ph", "r_ohm")

# twelve geometries that the fit does not use: w, s, d, turns
HELD_OUT = (
    (2.5, 2.0, 45.0, 1), (4.0, 2.0, 100.0, 1), (6.0, 3.0, 25.0, 1), (7.0, 2.0, 160.0, 1),
    (10.0, 2.0, 55.0, 1), (3.0, 2.0, 40.0, 2), (5.0, 2.5, 90.0, 2), (6.0, 4.0, 120.0, 2),
    (9.0, 3.0, 110.0, 2), (2.0, 3.0, 80.0, 3), (4.0, 2.0, 70.0, 3), (11.0, 5.0, 190.0, 3),
)

# the grid of the fit, each inner diameter at least the least that the record takes
FIT_ONE = [(w, 2.0, d, 1) for w in (2.0, 3.0, 5.0, 8.0, 12.0) for d in (0.0, 30.0, 70.0, 130.0, 200.0)]
FIT_TWO = [(w, s, d, 2) for w in (2.0, 4.0, 8.0, 12.0) for s in (2.0, 5.0) for d in (0.0, 80.0, 170.0)]
FIT_THREE = [(w, s, d, 3) for w in (3.0, 8.0) for s in (2.0, 6.0) for d in (0.0, 180.0)]

STAGE = {"stage1_lin": (4.0, 2.0, 73.0, 1), "stage1_le": (4.0, 2.0, 27.5, 1), "stage1_feed": (8.0, 2.0, 90.0, 1)}
KIT_DEFAULT = (2.0, 2.1, 15.48, 1)
LEADS = [(50.0, w) for w in (2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 12.0)] + [(20.0, 4.0), (20.0, 8.0), (100.0, 6.0)]


def geometry_name(w, s, d, turns):
    return f"w{w:g}_s{s:g}_d{d:g}_n{turns}"


def legal(w, s, d, turns):
    """The geometry with its inner diameter raised to the least that the record takes."""
    return (w, s, max(d, least_diameter(w, s, turns)), turns)


def geometries():
    """(name, use, w, s, d, turns) of every coil to solve."""
    found = {}
    for name, record in CELLS.items():
        if isinstance(record, (Inductor, Stub)):
            coil = record.coil
            key = (coil.width, coil.spacing, coil.inner, coil.turns)
            found.setdefault(key, (name, "cell"))
    for key in HELD_OUT:
        found.setdefault(key, (geometry_name(*key), "held"))
    for key in map(lambda g: legal(*g), FIT_ONE + FIT_TWO + FIT_THREE):
        found.setdefault(key, (geometry_name(*key), "fit"))
    for name, key in STAGE.items():
        found.setdefault(key, (name, "stage"))
    found.setdefault(KIT_DEFAULT, ("kit_default", "kit"))
    return [(name, use, *key) for key, (name, use) in found.items()]


def solve_coil(job):
    """Rows of one coil: drawn, read back and solved."""
    build, name, use, w, s, d, turns = job
    began = time.time()
    record = Inductor(width=w, spacing=s, turns=turns, inner=d)
    path = Path(build) / f"{name}.gds"
    write_gds(record, name, path)
    (drawn, found), = traces(path, name)
    solution = solve.solve(found, solve.STANDARD)
    rows = rows_of(solution, name, use, drawn.width, drawn.spacing, drawn.inner, drawn.turns, "")
    return rows, f"{name}: {solution.filaments} filaments, {time.time() - began:.1f} s"


def solve_lead(job):
    length, width = job
    began = time.time()
    solution = solve.solve(trace.bar(length, width), solve.STANDARD)
    name = f"lead_l{length:g}_w{width:g}"
    return rows_of(solution, name, "lead", width, "", "", "", length), f"{name}: {time.time() - began:.1f} s"


def rows_of(solution, name, use, w, s, d, turns, length):
    rows = []
    for frequency in FREQUENCIES_GHZ:
        impedance = solution.impedance(frequency * 1e9)
        inductance = impedance.imag / (2 * math.pi * frequency * 1e9)
        rows.append((name, use, w, s, d, turns, length, solution.filaments, frequency,
                     f"{inductance * 1e12:.4f}", f"{impedance.real:.5f}"))
    return rows


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "gamlay"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() + ("+" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m studies.coil_solve.study")
    parser.add_argument("build", type=Path)
    parser.add_argument("table", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    args.build.mkdir(parents=True, exist_ok=True)

    coils = sorted(geometries(), key=lambda g: -(g[3] + g[4]) * g[5] ** 2 * (g[2] + 2))
    jobs = [(str(args.build), *coil) for coil in coils]
    rows = []
    with ProcessPoolExecutor(args.jobs) as pool:
        for found, line in list(pool.map(solve_coil, jobs)) + list(pool.map(solve_lead, LEADS)):
            rows += found
            print(line, flush=True)

    mesh = solve.STANDARD
    with args.table.open("w", newline="") as handle:
        handle.write(f"# {args.table.relative_to(ROOT) if args.table.is_absolute() else args.table}, written by "
                     f"`make study-coils` (studies/coil_solve) on commit {commit()}; do not edit\n")
        handle.write(f"# partial-element solve on the mesh surface={mesh.surface} um, growth={mesh.growth}, "
                     f"largest={mesh.largest} um, section={mesh.section} um; uses: cell, fit, held, stage, kit, lead\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
