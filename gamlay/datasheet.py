"""The LNA's datasheet, printed from signoff's report of the last run, CACE's results and the specification.

The datasheet names a commit, so signoff's report must be of the work tree as it stands and CACE must have run
on that commit. Each row's worst figure is picked again from signoff's values.csv by its margin and held to the
figure in report.json, so that the two are known to come from one run.
"""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from gamlay import rf
from gamlay.noise import to_linear
from gamlay.post import noise as noise_post
from gamlay.record import is_number

GENERATOR = "make datasheet (python3 -m gamlay.datasheet)"
OUTPUT = Path("doc/datasheet")
SHEET = "lna.md"
BAND = (57e9, 66e9)
MERIT_CORNERS = ("typical", "slow_hot")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
COMMIT = re.compile(r"[0-9a-f]{40}")
STRETCH_NOTE = re.compile(r"stretch row ([\w.+-]+), (not measured|measured|met|missed)( on the schematic)?: (.*)", re.S)
STATISTIC_WHERE = re.compile(r"(.+), (\S+) of (\d+) samples")

# Table 2 of the 22 nm paper, high-gain mode
PAPER = {"gain_db": 20.2, "bandwidth_hz": 18.5e9, "nf_db": 3.3, "ip1db_dbm": -23.9, "pdc_mw": 8.1, "merit": 856.0}


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Inputs:
    report: Path = Path("build/signoff/rx60/report.json")
    values: Path = Path("build/signoff/rx60/spec/values.csv")
    results: Path = Path("build/cace/results.json")
    limits: Path = Path("signoff/rx60.limits.toml")


@dataclass(frozen=True)
class Row:
    name: str
    figure: str = ""
    min: float | None = None
    max: float | None = None
    unit: str = ""
    stretch: bool = False
    samples: int = 0
    statistic: str = "worst"
    about: str = ""
    cell: str = ""


@dataclass
class Line:
    row: Row
    state: str
    worst: float | None = None
    where: str = ""
    cace: tuple | None = None


@dataclass
class Merit:
    corner: str
    gain_db: tuple | None
    ip1db_dbm: tuple | None
    pdc_mw: tuple | None
    bandwidth: tuple
    nf_min: tuple
    value: float | None


@dataclass
class Sweep:
    network: object
    noise: list


@dataclass
class Sheet:
    commit: str
    inputs: Inputs
    corners: list
    lines: list
    open_rows: list
    signoff: dict
    cace: dict
    sweeps: dict
    merits: list


# reading files

def read_text(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: the {what} cannot be read: {error}") from None


def read_json(path, what):
    try:
        return json.loads(read_text(path, what))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: the {what} is not JSON: {error}") from None


def member(table, key, kind, place):
    if not isinstance(table, dict) or key not in table:
        raise DatasheetError(f"{place} has no {key}")
    value = table[key]
    if kind is float:
        if not is_number(value):
            raise DatasheetError(f"{place}: {key} = {value!r} is not a finite number")
    elif kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise DatasheetError(f"{place}: {key} = {value!r} is not a whole number")
    elif not isinstance(value, kind):
        raise DatasheetError(f"{place}: {key} is a {type(value).__name__}, not a {kind.__name__}")
    return value


# the specification

def read_limits(path):
    """The [[spec]] rows and the corner names of a limits file, each in the file's order."""
    try:
        table = tomllib.loads(read_text(path, "limits file"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML: {error}") from None
    corners = [corner.get("name") for corner in table.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise DatasheetError(f"{path}: no [[corner]] with a name")
    entries = table.get("spec", [])
    if not entries:
        raise DatasheetError(f"{path}: no [[spec]] row")

    rows = []
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name or name in [row.name for row in rows]:
            raise DatasheetError(f"{path}: a [[spec]] row needs a name of its own, not {name!r}")
        for bound in ("min", "max"):
            if bound in entry and not is_number(entry[bound]):
                raise DatasheetError(f"{path}: row {name}: {bound} = {entry[bound]!r} is not a number")
        rows.append(Row(name=name, figure=entry.get("figure", ""), min=entry.get("min"), max=entry.get("max"),
                        unit=entry.get("unit", ""), stretch=entry.get("stretch", False),
                        samples=entry.get("samples", 0), statistic=entry.get("statistic", "worst"),
                        about=entry.get("about", ""), cell=entry.get("cell", "")))
    return rows, corners


def number_text(value):
    return f"{value:.6g}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    bounds = (("least", row.min), ("most", row.max))
    parts = [f"at {word} {bound:g}{unit}" for word, bound in bounds if bound is not None]
    return " and ".join(parts) or "none"


def margin(row, value):
    """How far value lies inside the row's limits, in the row's unit and positive inside, or None without limits."""
    distances = []
    if row.min is not None:
        distances.append(value - row.min)
    if row.max is not None:
        distances.append(row.max - value)
    return min(distances) if distances else None


def worst(row, values):
    """The (value, where) of least margin among (value, where) pairs. A tie takes the first, as signoff does."""
    if not values:
        raise DatasheetError(f"row {row.name}: no values to pick the worst of")

    def distance(pair):
        inside = margin(row, pair[0])
        return 0.0 if inside is None else inside

    return min(values, key=distance)


def where_text(row, where):
    """Where a worst figure lies, as a corner, a sample, or a statistic over a corner's samples."""
    if row.statistic == "worst":
        return where
    match = STATISTIC_WHERE.fullmatch(where)
    if not match or match.group(2) != row.statistic or int(match.group(3)) != row.samples:
        raise DatasheetError(f"row {row.name}: {where!r} is not the {row.statistic} of {row.samples} samples "
                             "at a corner")
    return f"{row.statistic} of {row.samples} samples at {match.group(1)}"


# signoff's report and values

def read_report(path):
    """The spec check's items and notes, the figures and the inputs of signoff's report.json."""
    report = read_json(path, "signoff report")
    place = str(path)
    checks = member(report, "checks", dict, place)
    spec = member(checks, "spec", dict, f"{place}: checks")
    items = member(spec, "items", list, f"{place}: checks.spec")
    notes = member(spec, "notes", list, f"{place}: checks.spec")
    figures = member(report, "figures", dict, place)
    inputs = member(report, "inputs", dict, place)

    for index, item in enumerate(items):
        where = f"{place}: checks.spec.items[{index}]"
        member(item, "name", str, where)
        if member(item, "status", str, where) not in ("pass", "fail", "error"):
            raise DatasheetError(f"{where}: status {item['status']!r} is not pass, fail or error")
        member(item, "text", str, where)
        if "pending" in item:
            member(item, "pending", str, where)
    if not all(isinstance(note, str) for note in notes):
        raise DatasheetError(f"{place}: checks.spec.notes holds a note that is not text")
    for name in figures:
        member(figures, name, float, f"{place}: figures")
    if not inputs:
        raise DatasheetError(f"{place}: no inputs, so the report cannot be tied to a work tree")
    for name in inputs:
        if not isinstance(inputs[name], str) or not re.fullmatch(r"[0-9a-f]{64}", inputs[name]):
            raise DatasheetError(f"{place}: inputs: {inputs[name]!r} of {name} is not a sha256")
    return {"version": report.get("version", ""), "verdict": report.get("verdict", ""), "items": items,
            "notes": notes, "figures": figures, "inputs": inputs}


def check_inputs(inputs, root):
    """Every file that signoff read must have the same sha256 in the work tree now."""
    for name, digest in inputs.items():
        path = Path(root) / name
        try:
            found = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError:
            raise DatasheetError(f"signoff's report is not of this tree: its input {name} is missing") from None
        if found != digest:
            raise DatasheetError(f"signoff's report is not of this tree: {name} has changed since signoff ran")


def read_values(path, rows):
    """{row name: [(value, where)]} from signoff's values.csv, in the file's order."""
    text = read_text(path, "values file")
    known = {row.name: row for row in rows}
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        name, where, value, unit, _ = fields
        if name not in known:
            raise DatasheetError(f"{path} line {number}: {name!r} is no row of the specification")
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: the value {value!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: the value {fields[2]!r} is not finite")
        if unit != known[name].unit:
            raise DatasheetError(f"{path} line {number}: unit {unit!r}, and row {name} is in {known[name].unit!r}")
        if not where:
            raise DatasheetError(f"{path} line {number}: the value of {name} has no corner")
        values.setdefault(name, []).append((value, where))
    return values


def figure_of(report, row):
    names = [f"spec.{row.name}", f"spec.{row.name}.schematic"]
    found = [report["figures"][name] for name in names if name in report["figures"]]
    if len(found) > 1:
        raise DatasheetError(f"signoff's report gives row {row.name} two figures, on the layout and on the schematic")
    return found[0] if found else None


def stretch_notes(report, rows):
    """{row name: (state, on_schematic, text)} from the report's notes on stretch rows."""
    known = {row.name for row in rows}
    found = {}
    for note in report["notes"]:
        if not note.startswith("stretch row "):
            continue
        match = STRETCH_NOTE.fullmatch(note)
        if not match:
            raise DatasheetError(f"signoff's report: a stretch note that does not read: {note!r}")
        name, state, schematic, text = match.groups()
        if name not in known:
            raise DatasheetError(f"signoff's report notes a stretch row {name} that the specification lacks")
        if name in found:
            raise DatasheetError(f"signoff's report notes stretch row {name} twice")
        found[name] = (state, bool(schematic), text)
    return found


def binding_state(row, items, measured):
    """(state, open reason or None) of a binding row from its item and, while there is no layout, ROW/schematic."""
    item = items[row.name]
    schematic = items.get(f"{row.name}/schematic")
    if item["status"] == "pass":
        if not measured:
            raise DatasheetError(f"signoff passes row {row.name}, and values.csv holds no value of it")
        return "met", None
    reason = item.get("pending", item["text"])
    if schematic is None:
        return ("missed", reason) if measured else (f"not measured: {item['text']}", reason)
    if schematic["status"] == "pass":
        if not measured:
            raise DatasheetError(f"signoff passes row {row.name} on the schematic, and values.csv holds no value of it")
        return "met on the schematic, open", reason
    if measured:
        return "missed on the schematic", reason
    return f"not measured: {schematic['text']}", schematic.get("pending", reason)


def stretch_state(row, note, measured):
    state, schematic, text = note
    if (state != "not measured") != measured:
        said = "as measured" if measured else "as not measured"
        raise DatasheetError(f"signoff's note on stretch row {row.name} says {state}, and values.csv lists it {said}")
    if state == "not measured":
        return f"not measured: {text}"
    return state + " on the schematic" * schematic


def spec_lines(rows, report, values, cace_rows):
    """A Line for every row, and (row, reason) for every binding row that signoff holds open."""
    items = {item["name"]: item for item in report["items"]}
    notes = stretch_notes(report, rows)
    known = {row.name for row in rows}
    for name in report["figures"]:
        if name.startswith("spec.") and name.removeprefix("spec.").removesuffix(".schematic") not in known:
            raise DatasheetError(f"signoff's report has a figure {name} of no row in the specification")

    lines, open_rows = [], []
    for row in rows:
        measured = row.name in values
        figure = figure_of(report, row)
        if row.stretch and row.name in items or not row.stretch and row.name in notes:
            kind = "stretch" if row.stretch else "binding"
            raise DatasheetError(f"row {row.name} is a {kind} row, and signoff's report judges it as the other kind")
        if row.stretch and row.name in notes:
            state = stretch_state(row, notes[row.name], measured)
        elif not row.stretch and row.name in items:
            state, reason = binding_state(row, items, measured)
            if reason is not None:
                open_rows.append((row, reason))
        else:
            raise DatasheetError(f"signoff's report holds neither an item nor a note of row {row.name}")

        line = Line(row, state, cace=cace_worst(row, cace_rows))
        if measured:
            if figure is None:
                raise DatasheetError(f"row {row.name} is measured in values.csv, and signoff's report gives it "
                                     "no figure")
            line.worst, where = worst(row, values[row.name])
            if number_text(line.worst) != number_text(figure):
                raise DatasheetError(f"row {row.name}: values.csv gives the worst as {number_text(line.worst)} at "
                                     f"{where}, and signoff's report as {number_text(figure)}")
            line.where = where_text(row, where)
        elif figure is not None:
            raise DatasheetError(f"signoff's report gives row {row.name} a figure, and values.csv holds no value of it")
        lines.append(line)
    return lines, open_rows


# CACE's results

def read_results(path, commit, rows, corners):
    """CACE's results.json, held to the commit that the datasheet names and to the specification's rows."""
    results = read_json(path, "CACE results file")
    place = str(path)
    ran = member(results, "commit", str, place)
    if not COMMIT.fullmatch(ran):
        raise DatasheetError(f"{place}: commit {ran!r} is not 40 hex digits")
    if ran != commit:
        raise DatasheetError(f"{place}: CACE ran on commit {ran}, and the datasheet is of {commit}")
    if member(results, "clean", bool, place) is not True:
        raise DatasheetError(f"{place}: CACE ran on a work tree with uncommitted changes")
    run = {"cace": member(results, "cace", str, place), "jobs": member(results, "jobs", int, place),
           "seconds": member(results, "seconds", float, place)}

    benches = member(results, "benches", dict, place)
    if not benches:
        raise DatasheetError(f"{place}: no benches")
    run["benches"] = {}
    for name in benches:
        by = member(benches[name], "by", str, f"{place}: benches.{name}")
        if by not in ("cace", "ngspice"):
            raise DatasheetError(f"{place}: benches.{name} ran by {by!r}, not cace or ngspice")
        reason = benches[name].get("reason", "")
        if by == "ngspice" and (not isinstance(reason, str) or not reason.strip()):
            raise DatasheetError(f"{place}: benches.{name} fell back to ngspice and gives no reason")
        run["benches"][name] = (by, reason)

    known = {row.name for row in rows}
    measured = member(results, "rows", dict, place)
    run["rows"] = {}
    for name, figures in measured.items():
        if name not in known:
            raise DatasheetError(f"{place}: rows.{name} is no row of the specification")
        if not isinstance(figures, dict) or not figures:
            raise DatasheetError(f"{place}: rows.{name} gives no figure at any corner")
        for where in figures:
            member(figures, where, float, f"{place}: rows.{name}")
        run["rows"][name] = [(value, where) for where, value in figures.items()]

    sweeps = member(results, "sweeps", dict, place)
    run["sweeps"] = {}
    for corner in corners:
        files = member(sweeps, corner, dict, f"{place}: sweeps")
        run["sweeps"][corner] = {bench: member(files, bench, str, f"{place}: sweeps.{corner}")
                                 for bench in ("sp", "noise")}
    return run


def cace_worst(row, cace_rows):
    if row.name not in cace_rows:
        return None
    return worst(row, cace_rows[row.name])


# sweeps and the figure of merit

def read_sweeps(root, files):
    """A Sweep for each corner: the sp bench's two-port and the noise bench's (frequency, NF) rows."""
    sweeps = {}
    for corner, paths in files.items():
        try:
            network = rf.read_network(Path(root) / paths["sp"])
            noise = rf.noise_figures(read_text(Path(root) / paths["noise"], "noise sweep"), noise_post.SOURCE_OHM)
        except rf.RfError as error:
            raise DatasheetError(f"the sweep of CACE at {corner}: {error}") from None
        sweeps[corner] = Sweep(network, noise)
    return sweeps


def three_db_band(frequencies, gains_db):
    """The edges (low, high) of the contiguous span around the peak gain where the gain stays within 3 dB of it.

    Each edge is interpolated linearly in dB between the last point inside and the first point outside. A tie
    for the peak takes the lowest frequency. A gain that does not fall 3 dB below its peak on either side
    within the sweep has no such band.
    """
    frequencies = numpy.asarray(frequencies, dtype=float)
    gains = numpy.asarray(gains_db, dtype=float)
    if len(frequencies) != len(gains) or len(gains) < 3:
        raise DatasheetError("a bandwidth needs three points or more, each with a gain")
    if not numpy.all(numpy.isfinite(gains)):
        raise DatasheetError("a gain of the sweep is not a finite number of dB")
    rf.rising(list(frequencies), "sweep")
    peak = int(numpy.argmax(gains))
    floor = gains[peak] - 3.0

    def edge(step, side):
        index = peak
        while 0 <= index + step < len(gains) and gains[index + step] >= floor:
            index += step
        outside = index + step
        if not 0 <= outside < len(gains):
            raise DatasheetError(f"S21 does not fall 3 dB below its peak of {gains[peak]:.4g} dB at "
                                 f"{frequencies[peak] / 1e9:g} GHz on its {side} side within the sweep")
        fraction = (gains[index] - floor) / (gains[index] - gains[outside])
        return float(frequencies[index] + fraction * (frequencies[outside] - frequencies[index]))

    return edge(-1, "low"), edge(1, "high")


def least_noise_figure(figures, low=BAND[0], high=BAND[1]):
    """The least noise figure from low to high inclusive, as (dB, frequency). A tie takes the lowest frequency."""
    frequencies = [frequency for frequency, _ in figures]
    try:
        span = rf.band_span(frequencies, low, high)
        return rf.extreme([figure for _, figure in figures[span]], frequencies[span], greatest=False)
    except rf.RfError as error:
        raise DatasheetError(f"the noise sweep: {error}") from None


def figure_of_merit(gain_db, ip1db_dbm, bandwidth_hz, nf_db, pdc_mw):
    """Equation (9) of the 22 nm paper, G (iP1dB / mW) (BW / MHz) / ((F - 1) (PDC / mW)), G and F linear."""
    for name, value in (("gain", gain_db), ("iP1dB", ip1db_dbm), ("bandwidth", bandwidth_hz), ("NF", nf_db),
                        ("PDC", pdc_mw)):
        if not is_number(value):
            raise DatasheetError(f"the figure of merit needs a finite {name}, not {value!r}")
    if nf_db <= 0:
        raise DatasheetError(f"the figure of merit needs an NF above 0 dB, not {nf_db!r}")
    if bandwidth_hz <= 0 or pdc_mw <= 0:
        raise DatasheetError("the figure of merit needs a positive bandwidth and DC power")
    return to_linear(gain_db) * to_linear(ip1db_dbm) * (bandwidth_hz / 1e6) / ((to_linear(nf_db) - 1.0) * pdc_mw)


def corner_figure(name, corner, values, cace_rows):
    """(value, source) of a row at one corner, from signoff's values or else CACE's, or None if neither has it."""
    for source, found in (("signoff", values.get(name, [])), ("CACE", cace_rows.get(name, []))):
        at_corner = [value for value, where in found if where == corner]
        if len(at_corner) > 1:
            raise DatasheetError(f"{source} gives row {name} {len(at_corner)} values at {corner}")
        if at_corner:
            return at_corner[0], source
    return None


def merit_at(corner, sweep, values, cace_rows):
    _, _, s21, _ = rf.scattering(sweep.network)
    bandwidth = three_db_band(sweep.network.f, rf.magnitude_db(s21))
    nf_min = least_noise_figure(sweep.noise)
    gain, ip1db, pdc = (corner_figure(name, corner, values, cace_rows) for name in ("s21_60g", "ip1db", "pdc"))
    value = None
    if gain and ip1db and pdc:
        value = figure_of_merit(gain[0], ip1db[0], bandwidth[1] - bandwidth[0], nf_min[0], pdc[0])
    return Merit(corner, gain, ip1db, pdc, bandwidth, nf_min, value)


# the whole sheet

def collect(root, commit, inputs=Inputs()):
    """Everything the datasheet prints, read from the inputs under root and checked against each other."""
    root = Path(root)
    if not isinstance(commit, str) or not COMMIT.fullmatch(commit):
        raise DatasheetError(f"the commit {commit!r} is not 40 hex digits")
    rows, corners = read_limits(root / inputs.limits)
    report = read_report(root / inputs.report)
    check_inputs(report["inputs"], root)
    values = read_values(root / inputs.values, rows)
    cace = read_results(root / inputs.results, commit, rows, corners)
    lines, open_rows = spec_lines(rows, report, values, cace["rows"])
    for corner in MERIT_CORNERS:
        if corner not in corners:
            raise DatasheetError(f"the specification has no corner {corner} for the figure of merit")
    sweeps = read_sweeps(root, cace["sweeps"])
    merits = [merit_at(corner, sweeps[corner], values, cace["rows"]) for corner in MERIT_CORNERS]
    return Sheet(commit, inputs, corners, lines, open_rows, report, cace, sweeps, merits)


def cell(text):
    return str(text).replace("|", r"\|").replace("\n", " ")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def with_unit(value, unit):
    return f"{number_text(value)} {unit}".strip()


def spec_row(line):
    row = line.row
    if line.worst is None:
        worst_cells = ["", "", ""]
    else:
        distance = margin(row, line.worst)
        shown = "no limit" if distance is None else f"{distance:+.6g} {row.unit}".strip()
        worst_cells = [with_unit(line.worst, row.unit), line.where, shown]
    cace_cells = ["not measured", ""] if line.cace is None else [with_unit(line.cace[0], row.unit), line.cace[1]]
    kind = "stretch" if row.stretch else "binding"
    return [f"`{row.name}`", kind, limit_text(row), *worst_cells, line.state, *cace_cells]


def sourced(figure, digits=".2f"):
    if figure is None:
        return "not measured"
    value, source = figure
    return f"{value:{digits}}" + (" (CACE)" if source == "CACE" else "")


def merit_rows(merits):
    return [
        ["gain, S21 at 60 GHz (dB)", *(sourced(m.gain_db) for m in merits), f"{PAPER['gain_db']:g}"],
        ["BW, -3 dB (GHz)", *(f"{(m.bandwidth[1] - m.bandwidth[0]) / 1e9:.2f}" for m in merits),
         f"{PAPER['bandwidth_hz'] / 1e9:g}"],
        ["-3 dB band (GHz)", *(f"{m.bandwidth[0] / 1e9:.2f} to {m.bandwidth[1] / 1e9:.2f}" for m in merits), ""],
        ["NF, least from 57 to 66 GHz (dB)", *(f"{m.nf_min[0]:.2f} at {m.nf_min[1] / 1e9:g} GHz" for m in merits),
         f"{PAPER['nf_db']:g}"],
        ["iP1dB (dBm)", *(sourced(m.ip1db_dbm) for m in merits), f"{PAPER['ip1db_dbm']:g}"],
        ["PDC (mW)", *(sourced(m.pdc_mw) for m in merits), f"{PAPER['pdc_mw']:g}"],
        ["FoM", *("not computed" if m.value is None else f"{m.value:.0f}" for m in merits), f"{PAPER['merit']:g}"],
    ]


def markdown(sheet, plots):
    """The datasheet's text. plots holds (title, file name) of each plot beside it."""
    inputs = sheet.inputs
    short = sheet.commit[:7]
    first = (f"<!-- Written by {GENERATOR} from {inputs.report}, {inputs.values}, {inputs.results} and "
             f"{inputs.limits} on commit {short}. Do not edit: run make datasheet again. -->")
    parts = [
        first,
        "# 60 GHz LNA datasheet",
        f"The 57-66 GHz three-stage cascode LNA on SG13G2, from the sign-off run on commit {short} and CACE's run "
        f"on the same commit, over the corners {listed(sheet.corners)} and the mismatch samples that the "
        f"specification asks for. Signoff's verdict on this run is {sheet.signoff['verdict']}.",
        "## Specification",
        "The rows are listed in the order of the limits file. The worst figure is the one nearest to its "
        "limit over every corner and sample, and the margin is positive inside the limit, in the row's own unit. "
        "A binding row is met once signoff passes it on the extracted LNA. While the LNA has no layout, a row met "
        "on the schematic stays open. Stretch rows are measured and printed but gate nothing. The last two "
        "columns give CACE's worst figure of the same row where CACE measured it.",
        table(["row", "kind", "limit", "worst", "where", "margin", "signoff", "CACE worst", "CACE where"],
              [spec_row(line) for line in sheet.lines]),
    ]
    if sheet.open_rows:
        parts += ["### Open rows",
                  "These binding rows do not pass in signoff yet, for the reason that signoff reports.",
                  table(["row", "why it is open"], [[f"`{row.name}`", reason] for row, reason in sheet.open_rows])]

    parts += ["## Sweeps",
              "S11, S21 and S22 come from CACE's sp sweep from 1 to 200 GHz, with the 57-66 GHz band shaded, and "
              "the noise figure from its noise sweep with the 50 ohm source referred to 290 K."]
    parts += [f"![{title}]({name})" for title, name in plots]

    corners = [merit.corner for merit in sheet.merits]
    parts += [
        "## Figure of merit",
        "We compare the LNA with the high-gain mode of \"A 60 GHz Broadband LNA With Joined Variable Gain Control "
        "and Switching in 22 nm FD-SOI\" (Section IV, Table 2) by its equation (9):",
        "    FoM = G (iP1dB / mW) (BW / MHz) / ((F - 1) (PDC / mW))",
        "G and F are the power gain and the noise factor in linear terms. G is S21 at 60 GHz and F is taken from "
        "the least noise figure from 57 to 66 GHz, as the paper gives NFmin. BW is the span around the peak of "
        "S21 where S21 stays within 3 dB of the peak. Gain, iP1dB and PDC are signoff's figures at the corner. "
        "Where signoff did not measure a row, CACE's figure is taken and marked (CACE). iP1dB is read by the "
        "compression bench on a staircase of input levels, and a level held alone for 36 ns compresses further, "
        "so iP1dB and the figure of merit read high; `doc/benches/p1db.md` compares the two at each corner.",
        table(["", *corners, "22 nm paper, high gain"], merit_rows(sheet.merits)),
    ]

    cace = sheet.cace
    parts += [
        "## The run",
        table(["", ""], [
            ["commit", sheet.commit],
            ["signoff", f"version {sheet.signoff['version']}, verdict {sheet.signoff['verdict']}"],
            ["CACE", f"version {cace['cace']}, {cace['jobs']} jobs, {cace['seconds']:.0f} s"],
        ]),
        "Each bench ran in CACE where it could, and fell back to plain ngspice where CACE failed on it.",
        table(["bench", "run by", "reason"],
              [[f"`{name}`", by, reason] for name, (by, reason) in cace["benches"].items()]),
        "## Rows",
        table(["row", "measures", "figure", "cell"],
              [[f"`{line.row.name}`", line.row.about, f"`{line.row.figure}`" if line.row.figure else "",
                line.row.cell] for line in sheet.lines]),
    ]
    return "\n\n".join(parts) + "\n"


# plots

def plot(sheet, folder):
    """The four plots of the sheet into folder, as [(title, file name)]."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def finish(figure, axes, name, title, ylabel):
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(ylabel)
        axes.set_title(title, fontsize=9)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
        figure.text(0.01, 0.01, f"made by make datasheet on commit {sheet.commit[:7]}", fontsize=6, color="grey")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        figure.savefig(Path(folder) / name, dpi=90, metadata={"Software": GENERATOR})
        plt.close(figure)

    colours = {corner: f"C{index}" for index, corner in enumerate(sheet.corners)}
    made = []
    for name, (row, column) in (("s11", (0, 0)), ("s21", (1, 0)), ("s22", (1, 1))):
        label = name.upper()
        title = f"LNA {label}, 1 to 200 GHz"
        figure, axes = plt.subplots(figsize=(5.6, 3.4))
        axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="grey", alpha=0.15, label="57-66 GHz")
        for corner, sweep in sheet.sweeps.items():
            network = sweep.network
            axes.plot(network.f / 1e9, rf.magnitude_db(network.s[:, row, column]), color=colours[corner], label=corner)
        finish(figure, axes, f"{name}.png", title, f"{label} (dB)")
        made.append((title, f"{name}.png"))

    title = "LNA noise figure, 57 to 66 GHz"
    figure, axes = plt.subplots(figsize=(5.6, 3.4))
    for corner, sweep in sheet.sweeps.items():
        axes.plot([f / 1e9 for f, _ in sweep.noise], [nf for _, nf in sweep.noise], "o-", ms=3,
                  color=colours[corner], label=corner)
    finish(figure, axes, "nf.png", title, "NF (dB), source at 290 K")
    made.append((title, "nf.png"))
    return made


def write(root, commit, folder=OUTPUT, inputs=Inputs()):
    """Writes the datasheet and its plots into folder (under root, unless absolute) and returns the sheet's path."""
    sheet = collect(root, commit, inputs)
    folder = Path(root) / folder
    folder.mkdir(parents=True, exist_ok=True)
    text = markdown(sheet, plot(sheet, folder))
    path = folder / SHEET
    path.write_text(text)
    return path


# the work tree

def git(root, *arguments):
    try:
        result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"git cannot run: {error}") from None
    if result.returncode:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def tree_commit(root, folder=OUTPUT):
    """HEAD of the work tree at root, which must have no uncommitted change to a tracked file outside folder.

    The datasheet's folder is left out, so that a datasheet written before can be written again.
    """
    changed = git(root, "status", "--porcelain", "--untracked-files=no", "--", ".", f":(exclude){folder}")
    if changed.strip():
        files = ", ".join(line[3:] for line in changed.splitlines())
        raise DatasheetError(f"the work tree has uncommitted changes, and the datasheet names a commit: {files}")
    return git(root, "rev-parse", "HEAD").strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gamlay.datasheet", description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--out", default=str(OUTPUT), help="folder of the datasheet, under the root")
    arguments = parser.parse_args(argv)
    try:
        commit = tree_commit(arguments.root, arguments.out)
        path = write(arguments.root, commit, Path(arguments.out))
    except DatasheetError as error:
        print(f"gamlay.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
