"""Post scripts of the sign-off benches: each reads what its deck wrote in the run folder and prints figures."""

import os
import sys
from pathlib import Path


def report(bench, figures, errors):
    """Prints figures(folder) of the run folder that signoff names, a 'name = value' line each, and returns 0.

    On one of errors, or a file that can't be read, it prints the error alone and returns 1, so that signoff
    reads no figure of the run.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder)
    except (OSError, *errors) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0
