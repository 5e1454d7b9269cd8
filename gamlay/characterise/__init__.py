"""The LNA's characterisation by CACE: the benches' figures, their corners and the run behind `make cace`."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "rx60.limits.toml"
BUILD = ROOT / "build" / "cace"
BENCHES = ("sp", "noise", "dc", "p1db")

# the corner that a mismatch row runs at, with the kit's mismatch libraries
MISMATCH = "typical_mismatch"


class CharacteriseError(ValueError):
    pass


def spec_rows(limits=LIMITS):
    """The [[spec]] rows of the limits file whose figure one of BENCHES prints, in the file's order."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{limits}: {error}") from None
    rows = []
    for row in table.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench in BENCHES:
            if not figure:
                raise CharacteriseError(f"{limits}: row {row.get('name')} has no figure after {bench}.")
            rows.append(row)
    return rows


def bench_figures(bench, limits=LIMITS):
    """(figure, unit) of every figure of bench that a row reads, in row order, each once.

    A figure takes the unit of the first row that gives one, and no unit where no row does (the stage-1
    current of a spread row)."""
    found = {}
    for row in spec_rows(limits):
        name, _, figure = row["figure"].partition(".")
        if name == bench and (figure not in found or not found[figure]):
            found[figure] = row.get("unit", "")
    return list(found.items())
