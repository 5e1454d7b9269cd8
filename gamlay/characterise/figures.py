"""Writes one row's figure where CACE reads it, from inside a CACE run of a bench.

The appended code block of each CACE template calls `python3 -m gamlay.characterise.figures BENCH ROW DATA`
from ngspice's run folder once the bench's own analyses have run. We run the bench's post script there, as
signoff runs it, keep all that it printed in figures.txt, and write the row's figure to DATA in SI units,
because CACE scales the row's limit by its unit before it compares. A figure that the post script does not
print leaves no DATA file, so CACE reports the row as a failed run and never reads a stale value.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

from cace.common.spiceunits import spice_unit_convert

from gamlay.characterise import LIMITS, ROOT, CharacteriseError, spec_rows

PRINTED = "figures.txt"


def row_figure(name, limits=LIMITS):
    """(bench, figure, unit) of the row called name."""
    for row in spec_rows(limits):
        if row["name"] == name:
            bench, _, figure = row["figure"].partition(".")
            return bench, figure, row.get("unit", "")
    raise CharacteriseError(f"no row {name} with a bench figure in {limits}")


def si_scale(unit):
    """The factor that takes a value in unit to the SI unit that CACE compares in (1e-3 for mW, 1 for dB)."""
    return float(spice_unit_convert((unit, "1"))) if unit else 1.0


def printed_figures(text, place):
    """{name: value} of the 'name = value' lines that a post script prints; any other line fails."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        name, equals, value = line.partition("=")
        try:
            figure = float(value) if equals and name.strip() else math.nan
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            raise CharacteriseError(f"{place} line {number}: no 'name = number': {line.strip()!r}")
        values[name.strip()] = figure
    return values


def post(bench, folder):
    """Runs the bench's post script in folder and returns what it printed; a failed post script fails."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", f"gamlay.post.{bench}"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    (Path(folder) / PRINTED).write_text(result.stdout)
    if result.returncode != 0:
        raise CharacteriseError(f"the {bench} post script failed in {folder}: {result.stderr.strip()}")
    return result.stdout


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 3:
        print("usage: python3 -m gamlay.characterise.figures BENCH ROW DATA", file=sys.stderr)
        return 2
    bench, row, data = arguments
    folder = Path.cwd()
    try:
        owner, figure, unit = row_figure(row)
        if owner != bench:
            raise CharacteriseError(f"row {row} is a figure of the {owner} bench, not of {bench}")
        values = printed_figures(post(bench, folder), f"{folder / PRINTED}")
        if figure not in values:
            raise CharacteriseError(f"the {bench} bench printed no {figure} in {folder}")
    except (OSError, CharacteriseError) as error:
        print(f"gamlay.characterise.figures: {error}", file=sys.stderr)
        return 1
    (folder / data).write_text(f"{values[figure] * si_scale(unit):.10g}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
