import dataclasses
import math
import os
import subprocess
import sys
import tomllib
from functools import cache
from pathlib import Path

import numpy as np
import pytest

from gamlay.cells import CELLS
from gamlay.inductor import fit, model
from gamlay.inductor.coil import Inductor, Stub

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "models" / "coil_fit.toml"

# the twelve geometries the fit must not see: w, s, d (um), turns
HELD = (
    (2.5, 2.0, 45.0, 1), (4.0, 2.0, 100.0, 1), (6.0, 3.0, 25.0, 1), (7.0, 2.0, 160.0, 1),
    (10.0, 2.0, 55.0, 1), (3.0, 2.0, 40.0, 2), (5.0, 2.5, 90.0, 2), (6.0, 4.0, 120.0, 2),
    (9.0, 3.0, 110.0, 2), (2.0, 3.0, 80.0, 3), (4.0, 2.0, 70.0, 3), (11.0, 5.0, 190.0, 3),
)

# model against the solve
L_BOUND = 0.03
R_BOUND = 0.10

# A fit re-run on another machine may differ in its last digits, and nnls may leave 1e-17 where we
# committed 0.0, so numbers are compared relatively with a small absolute floor.
REFIT_BOUND = 1e-6
REFIT_FLOOR = 1e-12


# helpers

def worst(found, expected):
    """The largest |found/expected - 1| over a sweep, and its index."""
    errors = np.abs(np.asarray(found, dtype=float) / np.asarray(expected, dtype=float) - 1)
    index = int(np.argmax(errors))
    return float(errors[index]), index


def numbers(value, place=""):
    """Every leaf of a parsed toml, keyed by its place."""
    if isinstance(value, dict):
        return {inner: leaf for key in value for inner, leaf in numbers(value[key], f"{place}.{key}").items()}
    if isinstance(value, list):
        return {inner: leaf for index, item in enumerate(value)
                for inner, leaf in numbers(item, f"{place}[{index}]").items()}
    return {place: value}


def differing(found, committed):
    """The places where two parsed coefficient files disagree."""
    found, committed = numbers(found), numbers(committed)
    if found.keys() != committed.keys():
        return sorted(found.keys() ^ committed.keys())
    return [place for place, value in committed.items()
            if not (found[place] == value if isinstance(value, str)
                    else math.isclose(found[place], value, rel_tol=REFIT_BOUND, abs_tol=REFIT_FLOOR))]


def solved(name):
    rows = [row for row in fit.table() if row.name == name]
    assert len(rows) == 1, f"the table has {len(rows)} rows named {name}"
    return rows[0]


def names(*uses):
    return [row.name for row in fit.table() if row.use in uses]


def geometry(row):
    return (row.w, row.s, row.d, row.turns)


def coefficients_of(rows):
    return {"inductance": fit.fit_inductance(rows), "coil": fit.fit_ladder("coil", rows),
            "lead": fit.fit_ladder("lead", rows)}


@cache
def baseline():
    return coefficients_of(fit.table())


def check_sweep(row, series):
    frequency = row.frequency[row.band]
    assert frequency[0] == pytest.approx(fit.LOW) and frequency[-1] == pytest.approx(fit.HIGH)
    impedance = np.array([series(value) for value in frequency])
    inductance = impedance.imag / (2 * math.pi * frequency)

    error, index = worst(impedance.real, row.resistance[row.band])
    assert error <= R_BOUND, f"{row.name}: R is off by {error:.2%} at {frequency[index] / 1e9:g} GHz"
    error, index = worst(inductance, row.inductance[row.band])
    assert error <= L_BOUND, f"{row.name}: L is off by {error:.2%} at {frequency[index] / 1e9:g} GHz"


# the helpers themselves

def test_worst_is_found_in_either_order():
    assert worst([1.0, 1.05], [1.0, 1.0]) == (pytest.approx(0.05), 1)
    assert worst([1.05, 1.0], [1.0, 1.0]) == (pytest.approx(0.05), 0)
    assert worst([0.92, 1.05], [1.0, 1.0]) == (pytest.approx(0.08), 0)
    assert worst([1.05, 0.92], [1.0, 1.0]) == (pytest.approx(0.08), 1)
    assert worst([2.0, 3.0], [2.0, 2.0]) == (pytest.approx(0.5), 1)


def test_differing_holds_to_its_bound():
    inside, outside = 1 + 0.9 * REFIT_BOUND, 1 + 1.1 * REFIT_BOUND
    for found, committed in ((inside, 1.0), (1.0, inside)):
        assert differing({"a": [found]}, {"a": [committed]}) == []
    for found, committed in ((outside, 1.0), (1.0, outside)):
        assert differing({"a": [found]}, {"a": [committed]}) == [".a[0]"]

    assert differing({"a": [0.0]}, {"a": [0.5 * REFIT_FLOOR]}) == []
    assert differing({"a": [0.0]}, {"a": [2 * REFIT_FLOOR]}) == [".a[0]"]
    assert differing({"a": ["wide"]}, {"a": ["narrow"]}) == [".a[0]"]
    assert differing({"a": [1.0]}, {"a": [1.0, 2.0]}) == [".a[1]"]


# committed coefficients

def test_committed_coefficients_are_the_fit_of_the_committed_table():
    committed = COMMITTED.read_text()
    refit = fit.text(fit.read_table(), "models/coil_solve.csv")

    assert differing(tomllib.loads(refit), tomllib.loads(committed)) == []
    title = committed.splitlines()[0]
    assert "written by" in title and "python3 -m gamlay.inductor.fit" in title
    assert title == refit.splitlines()[0]


# held-out geometries

def test_held_rows_are_the_twelve_geometries():
    rows = fit.table()
    held = [geometry(row) for row in rows if row.use == "held"]
    assert sorted(held) == sorted(HELD)
    assert not {geometry(row) for row in rows if row.use != "held"} & set(HELD)


def test_fit_does_not_use_the_held_rows():
    rows = fit.table()
    kept = [row for row in rows if row.use != "held"]
    scaled = [dataclasses.replace(row, inductance=row.inductance * 1.1) if row.use == "held" else row
              for row in rows]
    assert len(kept) == len(rows) - len(HELD)
    assert coefficients_of(kept) == baseline()
    assert coefficients_of(scaled) == baseline()

    # the same change at one fit row must move them
    index = next(index for index, row in enumerate(rows) if row.use == "fit")
    moved = list(rows)
    moved[index] = dataclasses.replace(rows[index], inductance=rows[index].inductance * 1.1)
    changed = coefficients_of(moved)
    assert changed["inductance"] != baseline()["inductance"]
    assert changed["coil"] != baseline()["coil"]


def test_cell_rows_are_the_signed_off_coils():
    coils = {(record.coil.width, record.coil.spacing, record.coil.inner, record.coil.turns)
             for record in CELLS.values() if isinstance(record, (Inductor, Stub))}
    assert {geometry(row) for row in fit.table() if row.use == "cell"} == coils


# L at 60 GHz

# The worst row is inductor_min at -1.809% (stub_min has the same coil and shares its row), with
# inductor_turns3_min at -1.809%. At the least inner diameters we also measure kit_default at -0.31% and
# inductor_turns2_min at +1.57%.
@pytest.mark.parametrize("name", names("cell", "held", "kit"))
def test_inductance_at_60_ghz(name):
    row = solved(name)
    found = model.Model(row.w, row.s, row.d, row.turns).inductance
    error, _ = worst([found], [row.at(fit.REFERENCE)[0]])
    assert error <= L_BOUND, f"{name}: L at 60 GHz is off by {error:.2%}"


# R and L over the band

@pytest.mark.parametrize("name", names("cell", "held", "stage", "kit"))
def test_coil_series_over_the_band(name):
    row = solved(name)
    check_sweep(row, model.Model(row.w, row.s, row.d, row.turns).series)


@pytest.mark.parametrize("name", names("lead"))
def test_lead_series_over_the_band(name):
    row = solved(name)
    check_sweep(row, model.Lead(row.length, row.w).series)


def test_lead_of_50_um_by_6_um_at_60_ghz():
    row = solved("lead_l50_w6")
    assert (row.length, row.w) == (50.0, 6.0)
    inductance, resistance = row.at(60e9)
    impedance = model.Lead(50.0, 6.0).series(60e9)

    assert worst([impedance.imag / (2 * math.pi * 60e9)], [inductance])[0] <= L_BOUND
    assert worst([impedance.real], [resistance])[0] <= R_BOUND


# garbled tables

TITLE = "# tests/coil_table.csv, written by tests/test_fit.py; do not edit"
HEADER = ",".join(fit.COLUMNS)
FREQUENCIES_GHZ = ("0.001", "1", "3", "10", "30", "60", "100", "200")


def sweep(name, use, shape, frequencies=FREQUENCIES_GHZ):
    return [f"{name},{use},{shape},500,{frequency},100.0,1.5" for frequency in frequencies]


def small_table():
    return [TITLE, "# one coil and one lead", HEADER, *sweep("w4_s2_d30_n1", "fit", "4.0,2.0,30.0,1,"),
            *sweep("lead_l50_w6", "lead", "6.0,,,,50.0")]


def edited(line, column, value):
    fields = line.split(",")
    fields[fit.COLUMNS.index(column)] = value
    return ",".join(fields)


def with_line(index, change):
    def edit(lines):
        lines[index] = change(lines[index])
        return lines
    return edit


def with_frequencies(*frequencies):
    def edit(lines):
        return lines[:3] + sweep("w4_s2_d30_n1", "fit", "4.0,2.0,30.0,1,", frequencies)
    return edit


FIRST = 3
GARBLED = {
    "untitled": (lambda lines: lines[1:], "does not begin with the line that says what wrote it"),
    "title without writer": (with_line(0, lambda line: "# models/coil_solve.csv"), "says what wrote it"),
    "empty": (lambda lines: [], "says what wrote it"),
    "swapped columns": (with_line(2, lambda line: line.replace("l_ph,r_ohm", "r_ohm,l_ph")), "has the columns"),
    "no header": (lambda lines: lines[:2], "has the columns none"),
    "short row": (with_line(FIRST, lambda line: line.rsplit(",", 1)[0]), "line 4 of .* has 10 fields, not 11"),
    "long row": (with_line(FIRST, lambda line: line + ",0"), "has 12 fields, not 11"),
    "unknown use": (with_line(FIRST, lambda line: edited(line, "use", "spare")), "the use 'spare' is none of"),
    "word for w": (with_line(FIRST, lambda line: edited(line, "w", "4.0x")), "w '4.0x' is not a number"),
    "empty turns": (with_line(FIRST, lambda line: edited(line, "turns", "")), "turns '' is not a number"),
    "nan L": (with_line(FIRST, lambda line: edited(line, "l_ph", "nan")), "line 4 .* L is nan"),
    "infinite R": (with_line(FIRST, lambda line: edited(line, "r_ohm", "inf")), "R is inf"),
    "falling": (with_frequencies("0.001", "3", "1", "10", "30", "60", "100", "200"), "does not rise in frequency"),
    "repeated": (with_frequencies("0.001", "1", "3", "3", "30", "60", "100", "200"), "does not rise in frequency"),
    "starts above 1 GHz": (with_frequencies("1.001", "3", "10", "30", "60", "100", "200"), "does not cover DC"),
    "ends below 200 GHz": (with_frequencies("0.001", "1", "3", "10", "30", "60", "100", "199.99"),
                           "does not cover DC to 200 GHz"),
    "no 60 GHz": (with_frequencies("0.001", "1", "3", "10", "30", "60.001", "100", "200"), "with 60 GHz"),
    "zero L": (with_line(FIRST + 2, lambda line: edited(line, "l_ph", "0")), "L or R that is not positive"),
    "negative L": (with_line(FIRST, lambda line: edited(line, "l_ph", "-100.0")), "L or R that is not positive"),
    "zero R": (with_line(FIRST + 7, lambda line: edited(line, "r_ohm", "0.0")), "L or R that is not positive"),
    "header only": (lambda lines: lines[:3], "holds no geometry"),
}


def write_table(directory, lines):
    path = directory / "coil_table.csv"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def refusal(path):
    """read_table's message for a table it refuses, or an empty string."""
    try:
        fit.read_table(path)
    except fit.TableError as error:
        return str(error)
    return ""


def test_small_table_reads(tmp_path):
    coil, lead = fit.read_table(write_table(tmp_path, small_table()))
    assert (coil.use, geometry(coil), coil.length) == ("fit", (4.0, 2.0, 30.0, 1), 0.0)
    assert (lead.use, lead.w, lead.length) == ("lead", 6.0, 50.0)
    assert coil.at(60e9) == (pytest.approx(100e-12), pytest.approx(1.5))
    assert coil.frequency[0] == pytest.approx(1e6) and len(coil.frequency) == len(FREQUENCIES_GHZ)


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_is_refused(tmp_path, case):
    edit, expected = GARBLED[case]
    path = write_table(tmp_path, edit(small_table()))
    with pytest.raises(fit.TableError, match=expected):
        fit.read_table(path)

    out = tmp_path / "coil_fit.toml"
    assert fit.main([str(out), "--table", str(path)]) == 1
    assert not out.exists()


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(fit.TableError, match="can't be read"):
        fit.read_table(tmp_path / "absent.csv")


def test_fit_command_refuses_a_garbled_table(tmp_path):
    path = write_table(tmp_path, GARBLED["unknown use"][0](small_table()))
    out = tmp_path / "coil_fit.toml"
    done = subprocess.run([sys.executable, "-m", "gamlay.inductor.fit", str(out), "--table", str(path)],
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})

    assert done.returncode == 1
    assert done.stderr.startswith("fit: ") and "the use 'spare'" in done.stderr
    assert not out.exists()


def test_sweep_from_1_ghz_is_refused(tmp_path):
    path = write_table(tmp_path, with_frequencies(*FREQUENCIES_GHZ[1:])(small_table()))
    assert "does not cover DC" in refusal(path)


def test_near_60_ghz_is_refused(tmp_path):
    near = with_frequencies("0.001", "1", "3", "10", "30", "60.0005", "100", "200")
    path = write_table(tmp_path, near(small_table()))
    assert "with 60 GHz" in refusal(path)


# garbled coefficients

def write_coefficients(path, found):
    lines = []
    for section, table in found.items():
        lines += [f"[{section}]", *(f"{key} = {value!r}" for key, value in table.items()), ""]
    path.write_text("\n".join(lines))
    return path


def committed():
    return tomllib.loads(COMMITTED.read_text())


def without(section):
    found = committed()
    del found[section]
    return found


def with_share(value):
    found = committed()
    found["coil_ladder"]["shares"][4][0] = value
    return found


def with_sections(count):
    found = committed()
    shares = found["lead_ladder"]["shares"]
    found["lead_ladder"]["shares"] = (shares * 2)[:count]
    return found


def with_short_section():
    found = committed()
    found["coil_ladder"]["shares"][3].pop()
    return found


def with_features(features):
    found = committed()
    found["coil_ladder"]["features"] = features
    return found


def with_terms(count):
    found = committed()
    found["inductance"]["coefficients"] = (found["inductance"]["coefficients"] * 2)[:count]
    return found


SECTIONS = len(fit.FIXED) + len(fit.SCALED)
BAD_COEFFICIENTS = {
    "no inductance": (without("inductance"), "do not read"),
    "no coil ladder": (without("coil_ladder"), "do not read"),
    "no lead ladder": (without("lead_ladder"), "do not read"),
    "negative share": (with_share(-1e-12), "share below 0"),
    "nan share": (with_share(math.nan), "share below 0"),
    "a section short": (with_sections(SECTIONS - 1), "wrong number of sections"),
    "a section over": (with_sections(SECTIONS + 1), "wrong number of sections"),
    "a share short": (with_short_section(), "wrong number of sections or shares"),
    "features reordered": (with_features(list(reversed(fit.FEATURES["coil"]))), "features are"),
    "three terms": (with_terms(3), "do not read"),
    "five terms": (with_terms(5), "do not read"),
}


def test_coefficients_read_back(tmp_path):
    found = model.coefficients.__wrapped__(write_coefficients(tmp_path / "coil_fit.toml", committed()))
    assert found == model.coefficients()
    zero = model.coefficients.__wrapped__(write_coefficients(tmp_path / "zero.toml", with_share(0.0)))
    assert zero["ladders"]["coil"][4][0] == 0.0


@pytest.mark.parametrize("case", BAD_COEFFICIENTS)
def test_bad_coefficients_are_refused(tmp_path, case):
    found, expected = BAD_COEFFICIENTS[case]
    with pytest.raises(model.ModelError, match=expected):
        model.coefficients.__wrapped__(write_coefficients(tmp_path / "coil_fit.toml", found))


def test_unreadable_coefficients_are_refused(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[inductance]\nkappa = \n")
    for path in (garbled, tmp_path / "absent.toml"):
        with pytest.raises(model.ModelError, match="do not read"):
            model.coefficients.__wrapped__(path)
