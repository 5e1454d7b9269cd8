"""`make cace`: CACE runs the LNA's testbenches over the specification's corners and mismatch samples.

We write the corner files and the templates into build/cace, run CACE 2.13 on cace/lna.yaml with one
ngspice thread a job, and read every run folder back: the figures that the bench's post script printed, with
the corner or sample of the run. A bench whose runs CACE did not complete is run again as its plain ngspice
deck of benches/ with the same corner files, and the output and results.json say so. results.json holds
every row's figures and the sweeps behind the datasheet's plots.
"""

import argparse
import json
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

import yaml

from gamlay.characterise import BENCHES, BUILD, LIMITS, MISMATCH, ROOT, CharacteriseError, spec_rows
from gamlay.characterise.figures import PRINTED, post, printed_figures
from gamlay.characterise.templates import MODELS, corners, write_corners, write_templates
from gamlay.kit import KIT, KitError, pdk_root
from gamlay.ngspice import SimulationError, run_deck

DATASHEET = ROOT / "cace" / "lna.yaml"
NETLIST = ROOT / "build" / "stages" / "lna.spice"
RESULTS = BUILD / "results.json"
SWEEPS = {"sp": ("s21_60g", "lna.s2p"), "noise": ("nf_band", "noise.txt")}
VERSION = "2.13.0"


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def environment():
    """The environment of CACE and of every ngspice run: one thread, the kit, and the symbols of the cells.

    xschem/ stays off the symbol path, because a testbench must find the copy of lna.sym that CACE makes a
    primitive in its run folder, not our own."""
    return dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT, PDK_ROOT=str(pdk_root().parent),
                XSCHEM_USER_LIBRARY_PATH=str(ROOT / "build" / "xschem"), PYTHONPATH=str(ROOT))


def prepare(python):
    """Empties build/cace and writes the corner files and templates that cace/lna.yaml names."""
    if BUILD.exists():
        shutil.rmtree(BUILD)
    write_corners(BUILD / "corners")
    write_templates(BUILD / "templates", BUILD / "corners", python)
    (BUILD / "netlist").mkdir(parents=True)


def run_cace(jobs):
    """Runs CACE on every parameter; returns its run folder and seconds. Its log is build/cace/cace.log."""
    command = [sys.executable, "-m", "cace", str(DATASHEET), "--jobs", str(jobs), "--source", "schematic",
               "--max-runs", "1", "--no-progress-bar", "--nofail", "--no-plot"]
    start = time.monotonic()
    with open(BUILD / "cace.log", "w") as log:
        subprocess.run(command, cwd=ROOT, env=environment(), stdout=log, stderr=subprocess.STDOUT)
    runs = sorted((BUILD / "runs").glob("RUN_*"))
    if not runs:
        raise CharacteriseError(f"CACE left no run folder in {BUILD / 'runs'}; see {BUILD / 'cace.log'}")
    return runs[-1], time.monotonic() - start


def circuit_lines(path):
    """The netlist's element and control lines, without comments, blank lines or xschem's own paths."""
    text = Path(path).read_text().replace("\n+", " ")
    return [" ".join(line.split()) for line in text.splitlines() if line.strip() and not line.startswith("*")]


def check_netlist():
    """Fails unless the DUT netlist that CACE wrote is the one that signoff judges."""
    written = BUILD / "netlist" / "schematic" / "lna.spice"
    if not written.is_file():
        raise CharacteriseError(f"CACE wrote no netlist of the LNA at {written}")
    if circuit_lines(written) != circuit_lines(NETLIST):
        raise CharacteriseError(f"{written} differs from {NETLIST}, the netlist that signoff judges")


def where(conditions):
    """The datasheet's name of a run's corner or mismatch sample."""
    corner = conditions.get("corner")
    if corner == MISMATCH:
        return f"typical sample {int(float(conditions['iterations']))}"
    return str(corner)


def run_folders(parameter):
    """Every run folder of a CACE parameter, collated ones included, each with its conditions."""
    found = []
    for conditions in sorted(parameter.glob("**/conditions.yaml")):
        found.append((conditions.parent, yaml.safe_load(conditions.read_text())))
    return found


def read_cace(run, rows):
    """{bench: {where: printed figures}} of the benches whose every run printed its figures, and
    {bench: reason} of those that CACE did not complete."""
    printed, failed = {}, {}
    for row in rows:
        bench = row["figure"].partition(".")[0]
        if bench in failed:
            continue
        parameter = run / "parameters" / row["name"]
        folders = run_folders(parameter)
        if not folders:
            failed[bench] = f"CACE left no run of row {row['name']} in {parameter}"
            continue
        for folder, conditions in folders:
            if not (folder / PRINTED).is_file() or not (folder / PRINTED).read_text().strip():
                failed[bench] = f"the run {folder.relative_to(BUILD)} of row {row['name']} printed no figures"
                break
            try:
                figures = printed_figures((folder / PRINTED).read_text(), str(folder / PRINTED))
            except CharacteriseError as error:
                failed[bench] = str(error)
                break
            printed.setdefault(bench, {}).setdefault(where(conditions), (folder, figures))
    return {bench: runs for bench, runs in printed.items() if bench not in failed}, failed


def plain_run(bench, name, header, seed, folder):
    """Runs the plain deck of benches/ at one corner file and seed, then its post script; returns
    (folder, printed figures).

    The deck's own default supply is set to the corner's, as signoff sets it, since a later .param wins.
    """
    title, _, body = (ROOT / "benches" / f"{bench}.spice").read_text().partition("\n")
    supply = re.search(r"(?m)^\.param vdd=(\S+)", header).group(1)
    body, count = re.subn(r"(?m)^(\.param vdd=)\S+", rf"\g<1>{supply}", body)
    if count != 1:
        raise CharacteriseError(f"benches/{bench}.spice: {count} default supplies, expected 1")
    try:
        run_deck(f"{title}\n{header}.option seed={seed}\n.include {MODELS}\n{body}", folder)
    except SimulationError as error:
        raise CharacteriseError(f"{bench} at {name}: {error}") from None
    return folder, printed_figures(post(bench, folder), str(folder / PRINTED))


def fall_back(bench, rows):
    """The bench's printed figures at every corner, and at every mismatch sample that its rows need, from
    its plain deck."""
    headers = {path.stem: path.read_text() for path in (BUILD / "corners").glob("*.spice")}
    runs = {}
    for name in corners():
        runs[name] = plain_run(bench, name, headers[name], 1, BUILD / "plain" / bench / name)
    samples = max((row.get("samples", 0) for row in rows if row["figure"].startswith(f"{bench}.")), default=0)
    for sample in range(1, samples + 1):
        folder = BUILD / "plain" / bench / f"sample_{sample}"
        runs[f"typical sample {sample}"] = plain_run(bench, MISMATCH, headers[MISMATCH], sample, folder)
    return runs


def row_values(row, runs):
    """{where: figure} of a row in its own unit; a statistic row gives its one statistic."""
    figure = row["figure"].partition(".")[2]
    if "samples" in row:
        chosen = {key: value for key, value in runs.items() if key.startswith("typical sample ")}
        if len(chosen) != row["samples"]:
            raise CharacteriseError(f"row {row['name']} needs {row['samples']} samples, the runs hold {len(chosen)}")
    else:
        chosen = {key: value for key, value in runs.items() if not key.startswith("typical sample ")}
    values = {key: figures[figure] for key, (_, figures) in chosen.items() if figure in figures}
    if not values:
        return {}
    if len(values) != len(chosen):
        missing = sorted(set(chosen) - set(values))
        raise CharacteriseError(f"row {row['name']}: {figure} was printed in some runs but not at {', '.join(missing)}")
    if row.get("statistic") == "sigma/mean":
        currents = list(values.values())
        return {f"sigma/mean of {len(currents)} samples at typical": statistics.stdev(currents) / statistics.mean(currents)}
    if row.get("statistic"):
        raise CharacteriseError(f"row {row['name']}: no reading for the statistic {row['statistic']!r}")
    return values


def copy_sweeps(benches):
    """build/cace/sweeps/CORNER/ with the sp bench's Touchstone file and the noise bench's record."""
    sweeps = {}
    for bench, (_, file) in SWEEPS.items():
        for name in corners():
            folder, _ = benches[bench][name]
            target = BUILD / "sweeps" / name / file
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(folder / file, target)
            sweeps.setdefault(name, {})[bench] = str(target.relative_to(ROOT))
    return sweeps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args(argv)
    try:
        commit, clean = git("rev-parse", "HEAD"), not git("status", "--porcelain", "--untracked-files=no")
        rows = spec_rows(LIMITS)
        prepare(sys.executable)

        run, seconds = run_cace(arguments.jobs)
        check_netlist()
        benches, failed = read_cace(run, rows)
        by = {bench: {"by": "cace"} for bench in BENCHES if bench in benches}
        for bench, reason in failed.items():
            print(f"make cace: CACE did not complete the {bench} bench ({reason}); running its plain ngspice deck")
            benches[bench] = fall_back(bench, rows)
            by[bench] = {"by": "ngspice", "reason": reason}

        results = {
            "commit": commit, "clean": clean, "cace": VERSION, "jobs": arguments.jobs,
            "seconds": round(seconds, 1),
            "benches": by,
            "rows": {row["name"]: row_values(row, benches[row["figure"].partition(".")[0]]) for row in rows},
            "sweeps": copy_sweeps(benches),
        }
        results["rows"] = {name: values for name, values in results["rows"].items() if values}
    except (OSError, subprocess.CalledProcessError, yaml.YAMLError, KitError, CharacteriseError) as error:
        print(f"make cace: {error}", file=sys.stderr)
        return 1

    RESULTS.write_text(json.dumps(results, indent=1) + "\n")
    for bench, entry in by.items():
        print(f"make cace: {bench} run by {'CACE' if entry['by'] == 'cace' else 'plain ngspice'}")
    print(f"make cace: CACE took {seconds:.0f} s with {arguments.jobs} jobs; {RESULTS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
