"""The NFmin sizing study: noise, gain and fT of the cascode core over emitter count and current.

Cores of 2 to 10 emitters are drawn with gamlay's CascodeCore, netlisted by xschem and extracted by
`signoff extract`. Each is simulated with bench.spice at the three corners, first bare over a current
sweep, then with an emitter inductor that sets Re(Zin) to 50 ohm at 60 GHz, found by three runs from the
hand value 50 ohm / omega_T. The tables and plots go to the report folder, and the choice of stage sizes
is printed with them.

    python3 -m studies.nfmin_sizing.study BUILD REPORT [--jobs N]
"""

import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from gamlay import ngspice, sizing
from gamlay.build import write_views
from gamlay.cascode import CascodeCore
from gamlay.kit import KIT, pdk_root
from studies import arguments
from studies.nfmin_sizing import summary

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).with_name("bench.spice")
LIMITS = ROOT / "signoff" / "prims.limits.toml"

EMITTERS = range(2, 11)
CORNERS = ("typical", "slow_hot", "fast_cold")
VIEWS = ("schematic", "extracted")
# bare sweep: currents per emitter for the density curves, and the stage currents of the degenerated runs
PER_EMITTER = [0.1e-3 * 1.25**k for k in range(16)]
STAGE_CURRENTS = [round(1.5e-3 + 0.5e-3 * k, 6) for k in range(14)]
NO_INDUCTOR = 1e-18
MATCH_OHM = 50.0
MATCH_TOLERANCE = 0.5
ATTEMPTS = 3


def core_name(nx):
    return f"cascode_nx{nx}"


def corners():
    return ngspice.corners(LIMITS, CORNERS)


# views of the cores

def draw(build):
    (build / "netlist").mkdir(parents=True, exist_ok=True)
    for nx in EMITTERS:
        write_views(CascodeCore(nx=nx), core_name(nx), build)
    cells = ", ".join(f'"{core_name(nx)}"' for nx in EMITTERS)
    (build / "cores.toml").write_text(
        f'kind = "analog"\nkit = "{KIT}"\n\n[library]\ncells = [{cells}]\n'
        f'layout = "{build.relative_to(ROOT)}/gds/{{cell}}.gds"\n'
        f'schematic = "{build.relative_to(ROOT)}/netlist/{{cell}}.spice"\n'
    )


def netlist(build):
    """The simulation form of each core, netlisted as the Makefile netlists the primitives."""
    home = Path(os.environ.get("HOME", "/tmp"))
    (home / ".xschem").mkdir(exist_ok=True)
    environment = dict(os.environ, XSCHEM_USER_LIBRARY_PATH=str(build / "xschem"))
    rcfile = pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    for nx in EMITTERS:
        name = core_name(nx)
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                   "--tcl", "set undo_type memory; set top_is_subckt 1",
                   "-o", str(build / "netlist"), "-N", f"{name}.spice", str(build / "xschem" / f"{name}.sch")]
        subprocess.run(command, env=environment, check=True, capture_output=True)
        if not (build / "netlist" / f"{name}.spice").is_file():
            raise SystemExit(f"xschem wrote no netlist of {name}")


def extract(build):
    command = ["signoff", "extract", str((build / "cores.toml").relative_to(ROOT)),
               *[core_name(nx) for nx in EMITTERS],
               "--out", str(build / "extract"), "--to", str(build / "extracted"), "-j", "1"]
    subprocess.run(command, cwd=ROOT, check=True)


def core_netlist(build, view, nx):
    path = build / ("netlist" if view == "schematic" else "extracted") / f"{core_name(nx)}.spice"
    text = path.read_text()
    if f".subckt {core_name(nx)} " not in text.lower():
        raise SystemExit(f"{path} holds no subcircuit {core_name(nx)}")
    # the bench instantiates cascode_core
    return text.replace(core_name(nx), "cascode_core")


# simulation

def spice_list(numbers):
    return " ".join(f"{n:.6e}" for n in numbers)


def simulate(job):
    """One ngspice run of bench.spice in its own folder; returns the folder."""
    folder, core, corner, vdd, temp, currents, inductances = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / "core.spice").write_text(core)
    (folder / "points.spice").write_text(
        f".control\ncompose currents values {spice_list(currents)}\n"
        f"compose inductances values {spice_list(inductances)}\n.endc\n"
    )
    ngspice.run(BENCH.read_text(), folder, corner=corner, temp=temp, params={"vdd": vdd})
    return folder


def run_all(jobs, workers):
    with ProcessPoolExecutor(workers) as pool:
        return list(pool.map(simulate, jobs))


def bare_runs(build, workers):
    jobs, keys = [], []
    for view in VIEWS:
        for corner, (vdd, temp) in corners().items():
            for nx in EMITTERS:
                currents = sorted(set([round(nx * c, 9) for c in PER_EMITTER] + STAGE_CURRENTS))
                folder = build / "runs" / f"bare_{view}_{corner}_nx{nx}"
                jobs.append((folder, core_netlist(build, view, nx), corner, vdd, temp, currents,
                             [NO_INDUCTOR] * len(currents)))
                keys.append((view, corner, nx, temp))
    points = []
    for (view, corner, nx, temp), folder in zip(keys, run_all(jobs, workers)):
        points += sizing.read_run(folder, nx, temp, view, corner)
    return points


def degenerated_runs(build, bare, workers):
    """Three runs of each core at the stage currents: the hand value of Le, a proportional step, a secant.

    Returns the points of the last run and, for each, its Le over the hand value.
    """
    cases = []
    for view in VIEWS:
        for corner, (vdd, temp) in corners().items():
            for nx in EMITTERS:
                own = [p for p in bare if (p.view, p.corner, p.nx) == (view, corner, nx)]
                hand = [MATCH_OHM / (2 * math.pi * bare_point(own, c).ft) for c in STAGE_CURRENTS]
                cases.append((view, corner, vdd, temp, nx, hand))

    history = {index: [] for index in range(len(cases))}
    inductances = {index: case[5] for index, case in enumerate(cases)}
    for attempt in range(ATTEMPTS):
        jobs = []
        for index, (view, corner, vdd, temp, nx, _) in enumerate(cases):
            folder = build / "runs" / f"le{attempt}_{view}_{corner}_nx{nx}"
            jobs.append((folder, core_netlist(build, view, nx), corner, vdd, temp, STAGE_CURRENTS, inductances[index]))
        folders = run_all(jobs, workers)
        for index, ((view, corner, vdd, temp, nx, _), folder) in enumerate(zip(cases, folders)):
            points = sizing.read_run(folder, nx, temp, view, corner)
            history[index].append(points)
            inductances[index] = [next_inductance(history[index], k) for k in range(len(STAGE_CURRENTS))]
    points = [point for runs in history.values() for point in runs[-1]]
    ratios = [last.degeneration / first.degeneration
              for runs in history.values() for first, last in zip(runs[0], runs[-1])]
    for p in points:
        resistance = p.at(sizing.MATCH_FREQUENCY).zin.real
        if abs(resistance - MATCH_OHM) > MATCH_TOLERANCE:
            raise SystemExit(f"{p.view} {p.corner} Nx={p.nx} at {p.emitter_current * 1e3:g} mA: Re(Zin) is "
                             f"{resistance:.2f} ohm after {ATTEMPTS} runs, not within {MATCH_TOLERANCE} of {MATCH_OHM}")
    return points, ratios


def bare_point(points, current):
    for p in points:
        if math.isclose(p.emitter_current, current, rel_tol=sizing.CURRENT_TOLERANCE):
            return p
    raise SystemExit(f"no bare point at {current * 1e3:g} mA")


def next_inductance(runs, k):
    resistance = [run[k].at(sizing.MATCH_FREQUENCY).zin.real for run in runs]
    inductance = [run[k].degeneration for run in runs]
    if len(runs) == 1 or resistance[-1] == resistance[-2]:
        return inductance[-1] * MATCH_OHM / resistance[-1]
    slope = (resistance[-1] - resistance[-2]) / (inductance[-1] - inductance[-2])
    return inductance[-1] + (MATCH_OHM - resistance[-1]) / slope


# report

FIELDS = ("view", "corner", "nx", "ic_ma", "density_ma_um2", "le_ph", "ft_ghz", "frequency_ghz", "nfmin_db",
          "nf50_db", "re_zopt", "im_zopt", "rn_ohm", "re_zin", "im_zin", "k", "gain_db", "gain_kind")


def rows(points, frequencies=(57e9, 60e9, 66e9)):
    for p in points:
        for frequency in frequencies:
            f = p.at(frequency)
            yield dict(view=p.view, corner=p.corner, nx=p.nx, ic_ma=f"{p.collector_current * 1e3:.3f}",
                       density_ma_um2=f"{p.density:.2f}", le_ph=f"{p.degeneration * 1e12:.1f}",
                       ft_ghz=f"{p.ft / 1e9:.1f}", frequency_ghz=f"{frequency / 1e9:g}",
                       nfmin_db=f"{f.nfmin_db:.3f}", nf50_db=f"{f.nf50_db:.3f}",
                       re_zopt=f"{f.zopt.real:.1f}", im_zopt=f"{f.zopt.imag:.1f}", rn_ohm=f"{f.rn:.1f}",
                       re_zin=f"{f.zin.real:.1f}", im_zin=f"{f.zin.imag:.1f}", k=f"{f.k:.3f}",
                       gain_db=f"{f.gain_db:.2f}", gain_kind=f.gain_kind)


def write_csv(path, points):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows(points))


def main(argv=None):
    build, report, jobs = arguments("python3 -m studies.nfmin_sizing.study", argv)

    draw(build)
    netlist(build)
    extract(build)
    bare = bare_runs(build, jobs)
    degenerated, ratios = degenerated_runs(build, bare, jobs)
    write_csv(build / "bare.csv", bare)
    write_csv(build / "degenerated.csv", degenerated)
    summary.write(report, bare, degenerated, ratios)
    return 0


if __name__ == "__main__":
    sys.exit(main())
