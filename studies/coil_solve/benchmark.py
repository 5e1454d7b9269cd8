"""The coil solve benchmark: the solve's refinement check and its greatest coil, timed on one core.

ind_160ph is solved on the standard and on the refined mesh, and its L and R at 60 GHz must agree within
REFINEMENT. inductor_max is solved on the standard mesh. Every solve runs in a fresh process of its own, so
that its peak memory is not hidden by an earlier one. The report is written as Markdown, and the script
exits with 1 when a refinement bound is missed.

    OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1 python3 -m studies.coil_solve.benchmark BUILD REPORT
"""

import argparse
import math
import multiprocessing
import os
import platform
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from gamlay.build import write_gds
from gamlay.cells import CELLS
from gamlay.inductor import solve
from gamlay.readback.coil import traces

ROOT = Path(__file__).resolve().parents[2]

FREQUENCY = 60e9
THREADS = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")

# greatest relative change of L and of R at 60 GHz from the standard to the refined mesh
REFINEMENT = {"L": 0.01, "R": 0.03}


def measure(trace, mesh):
    """One solve in this process: filaments, L in pH and R in ohm at 60 GHz, seconds and peak MB."""
    began = time.perf_counter()
    solution = solve.solve(trace, mesh)
    seconds = time.perf_counter() - began
    impedance = solution.impedance(FREQUENCY)

    # ru_maxrss is in KiB on Linux
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    return {"filaments": solution.filaments, "l_ph": impedance.imag / (2 * math.pi * FREQUENCY) * 1e12,
            "r_ohm": impedance.real, "seconds": seconds, "peak_mb": peak}


def isolated(trace, mesh):
    """measure() in a freshly spawned process, which inherits os.environ and so the thread limits."""
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        return pool.submit(measure, trace, mesh).result()


def read_back(build, name):
    path = build / f"{name}.gds"
    write_gds(CELLS[name], name, path)
    found = traces(path, name)
    if len(found) != 1:
        raise SystemExit(f"{path} holds {len(found)} coils, not one")
    return found[0][1]


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "gamlay", "studies/coil_solve"], cwd=ROOT,
                           capture_output=True, text=True)
    return result.stdout.strip() + ("+" if dirty.stdout.strip() else "")


def processor():
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or platform.machine()


def mesh_text(mesh):
    return (f"surface {mesh.surface:g} um, growth {mesh.growth:g}, largest {mesh.largest:g} um, "
            f"section {mesh.section:g} um, split {mesh.split}")


def change(standard, refined, key):
    return (refined[key] - standard[key]) / standard[key]


def report(path, revision, cases, changes):
    standard, refined = solve.STANDARD, solve.STANDARD.refined()
    shown = path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path
    lines = [
        f"<!-- {shown}, written by `make bench-coils` (studies/coil_solve/benchmark.py) on commit {revision}; "
        f"do not edit -->",
        "# Coil solve benchmark",
        "",
        f"We ran gamlay's partial-element solve (`gamlay.inductor.solve`) on ind_160ph and inductor_max, each "
        f"drawn from `gamlay.cells`, written to GDS and read back with `readback.traces()`, on one core of "
        f"{processor()} ({', '.join(f'{name}=1' for name in THREADS)}) at commit {revision}. "
        f"The standard mesh is {mesh_text(standard)}, and the refined mesh (`Mesh.refined()`) is "
        f"{mesh_text(refined)}.",
        "",
        "Every solve ran in a fresh process of its own. The time is the wall time of `solve()` alone "
        "(filaments, partial inductance matrix and its eigendecomposition), and the peak memory is the "
        "process's maximum resident set, which includes the interpreter and numpy.",
        "",
        "| case | mesh | filaments | L at 60 GHz (pH) | R at 60 GHz (ohm) | time (s) | peak memory (MB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, mesh, figures in cases:
        lines.append(f"| {name} | {mesh} | {figures['filaments']} | {figures['l_ph']:.2f} | {figures['r_ohm']:.4f} "
                     f"| {figures['seconds']:.1f} | {figures['peak_mb']:.0f} |")
    lines += [
        "",
        "## Refinement",
        "",
        "The solve of ind_160ph on the refined mesh is compared with its solve on the standard mesh. The change "
        "is taken relative to the standard mesh.",
        "",
        "| quantity | change | bound | met |",
        "|---|---|---|---|",
    ]
    for quantity, value in changes.items():
        met = "yes" if abs(value) < REFINEMENT[quantity] else "no"
        lines.append(f"| {quantity} at 60 GHz | {value * 100:+.3f} % | under {REFINEMENT[quantity] * 100:g} % | {met} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m studies.coil_solve.benchmark")
    parser.add_argument("build", type=Path)
    parser.add_argument("report", type=Path)
    args = parser.parse_args(argv)

    # the figures are only comparable on one core
    unset = [name for name in THREADS if os.environ.get(name) != "1"]
    if unset:
        parser.error(f"{', '.join(unset)} must be 1 so that the solve runs on one core "
                     f"(run `make bench-coils`, which sets {', '.join(THREADS)})")

    args.build.mkdir(parents=True, exist_ok=True)
    revision = commit()
    small, large = read_back(args.build, "ind_160ph"), read_back(args.build, "inductor_max")

    # solves, smallest first
    cases = []
    for name, trace, label, mesh in (("ind_160ph", small, "standard", solve.STANDARD),
                                      ("ind_160ph", small, "refined", solve.STANDARD.refined()),
                                      ("inductor_max", large, "standard", solve.STANDARD)):
        figures = isolated(trace, mesh)
        cases.append((name, label, figures))
        print(f"{name} on the {label} mesh: {figures['filaments']} filaments, L {figures['l_ph']:.2f} pH, "
              f"R {figures['r_ohm']:.4f} ohm, {figures['seconds']:.1f} s, {figures['peak_mb']:.0f} MB", flush=True)

    # refinement check
    standard, refined = cases[0][2], cases[1][2]
    changes = {"L": change(standard, refined, "l_ph"), "R": change(standard, refined, "r_ohm")}
    report(args.report, revision, cases, changes)
    missed = [quantity for quantity, value in changes.items() if abs(value) >= REFINEMENT[quantity]]
    for quantity in missed:
        print(f"ind_160ph: {quantity} at 60 GHz moves by {changes[quantity] * 100:+.3f} % on the refined mesh, "
              f"past the bound of {REFINEMENT[quantity] * 100:g} %", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
