"""Studies run outside CI, each with its bench and the code that writes its report."""

import argparse
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# every file that a study reads or builds its netlists from
INPUTS = ("gamlay", "studies", "xschem", "models", "signoff", "benches", "Makefile")


def arguments(prog, argv):
    """The build and report folders, made and resolved, and the number of workers, of a study's command line."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("build", type=Path)
    parser.add_argument("report", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    build, report = args.build.resolve(), args.report.resolve()
    build.mkdir(parents=True, exist_ok=True)
    report.mkdir(parents=True, exist_ok=True)
    return build, report, args.jobs


def run_name(root=ROOT):
    """The commit that the study ran on, marked when a study's input differed from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=root, capture_output=True, text=True)
    if commit.returncode != 0 or status.returncode != 0:
        raise SystemExit("git can't name the commit that the study runs on")
    return commit.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")
