"""Studies run outside CI, each with its bench and the code that writes its report."""

import argparse
from pathlib import Path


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
