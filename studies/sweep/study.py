"""The sweep study: the sp and noise benches of sign-off in their CI form, against the LNA study's sweeps and
against sweeps ten times finer, at the three corners.

    python3 -m studies.sweep.study BUILD REPORT [--jobs N]
"""

import sys
from concurrent.futures import ProcessPoolExecutor

from gamlay import rf
from gamlay.post import noise, sp
from studies import arguments, run_name
from studies.bench import run_bench
from studies.lna import study as lna

CORNERS = ("typical", "slow_hot", "fast_cold")
SP_FINE = ("sp lin 200 1e9 200e9", "sp lin 1991 1e9 200e9")
NOISE_FINE = ("lin 10 57e9 66e9", "lin 91 57e9 66e9")
FIGURES = ("s21_60g_db", "s21_droop_db", "s11_max_db", "s22_max_db", "mu_min", "k_min", "nf_max_db")
POINTS = {"sp": 200, "sp_fine": 1991, "noise": 10, "noise_fine": 91}


def bench_figures(job):
    """The sp and noise figures of one corner, in the CI form or ten times finer."""
    folder, corner, fine = job
    sweep = run_bench("sp", folder / "sp", corner, [SP_FINE] if fine else [])
    band = run_bench("noise", folder / "noise", corner, [NOISE_FINE] if fine else [])
    figures = sp.figures(rf.read_network(sweep / "lna.s2p"))
    figures.update(noise.figures((band / "noise.txt").read_text()))
    return figures


def study_figures(job):
    """The same figures from the LNA study's own bench and sweeps."""
    folder, corner = job
    result = lna.run_chain((folder, lna.lna_netlist(), corner))
    return {
        "s21_60g_db": result.s21_60g_db, "s21_droop_db": result.s21_droop_db, "s11_max_db": result.s11_max_db,
        "s22_max_db": result.s22_max_db, "mu_min": result.mu_min[0], "k_min": result.k_min[0],
        "nf_max_db": result.nf_max_db,
    }


def markdown(rows, commit):
    lines = [
        f"# The sweeps of the sp and noise benches, from make study-sweep on {commit}",
        "",
        f"The CI form sweeps {POINTS['sp']} points from 1 to 200 GHz (sp) and {POINTS['noise']} points from 57 to "
        f"66 GHz (noise), and the finer form {POINTS['sp_fine']} and {POINTS['noise_fine']}. The LNA study's "
        "column comes from its own bench, `studies/lna/bench.spice` and `noise.spice`.",
        "",
        "| figure | corner | CI form | LNA study | ten times finer | CI less study | CI less finer |",
        "|---|---|---|---|---|---|---|",
    ]
    for figure, corner, ci, by_study, fine in rows:
        lines.append(f"| {figure} | {corner} | {ci:.4f} | {by_study:.4f} | {fine:.4f} | {ci - by_study:+.4f} | {ci - fine:+.4f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):

    build, report, jobs = arguments("python3 -m studies.sweep.study", argv)
    with ProcessPoolExecutor(jobs) as pool:
        ci = list(pool.map(bench_figures, [(build / f"ci_{corner}", corner, False) for corner in CORNERS]))
        fine = list(pool.map(bench_figures, [(build / f"fine_{corner}", corner, True) for corner in CORNERS]))
        by_study = list(pool.map(study_figures, [(build / f"study_{corner}", corner) for corner in CORNERS]))
    rows = [(figure, corner, ci[k][figure], by_study[k][figure], fine[k][figure])
            for figure in FIGURES for k, corner in enumerate(CORNERS)]
    (report / "sweep.md").write_text(markdown(rows, run_name()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
