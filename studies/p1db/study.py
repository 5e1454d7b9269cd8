"""The compression bench's staircase against the same deck with the drive held at one level for 36 ns, at the
three corners.

    python3 -m studies.p1db.study BUILD REPORT [--jobs N]

The bias nodes of the LNA move with the drive, so a level that the staircase holds for a few nanoseconds can be
read before its gain has settled. We run the deck again for every level with v(env) held from 0.1 ns to 36 ns,
read each run in its last 1 ns window, and set the compression curve and its 1 dB point of these runs beside the
bench's own.
"""

import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path
from typing import NamedTuple

import numpy

from gamlay.ngspice import SimulationError
from gamlay.post import p1db
from gamlay.post.p1db import P1dbError
from studies import arguments, run_name
from studies.bench import BENCHES, BenchError, run_bench

DECK = BENCHES / "p1db.spice"
CORNERS = ("typical", "slow_hot", "fast_cold")
HOLD_NS = 36
RISE_NS = 0.1
LINE_DBC = -40.0
HALF_RATE_HZ = p1db.FREQUENCY / 2
INPUT_TOLERANCE_DB = 0.01


class StudyError(RuntimeError):
    pass


# the decks

def level_count(deck):
    numbers = sorted(int(number) for number in re.findall(r"\bpin(\d+)=", deck))
    if not numbers or numbers != list(range(1, len(numbers) + 1)):
        raise StudyError(f"{DECK.name} names the input levels {numbers}, not pin1 to pinN")
    return len(numbers)


def source(deck):
    sources = re.findall(r"pwl\([^)]*\)", deck)
    if len(sources) != 1:
        raise StudyError(f"{DECK.name} holds {len(sources)} pwl sources, expected 1")
    return sources[0]


def holds_ns(deck):
    """How long the staircase holds each level, ramp included, from the times of its pwl."""
    corners = re.findall(r"([0-9.]+)n\s+\{a(\d+)\}", source(deck))
    ends = {}
    for value, number in corners:
        ends[int(number)] = max(ends.get(int(number), 0.0), float(value))
    starts = [0.0] + [ends[number] for number in sorted(ends)][:-1]
    return [ends[number] - start for number, start in zip(sorted(ends), starts)]


def held(deck, number):
    """The (old, new) replacements of the deck that hold v(env) at one level from 0.1 ns to the run's end."""
    pwl = source(deck)
    if f"{{a{number}}}" not in pwl:
        raise StudyError(f"the pwl of {DECK.name} has no level a{number}")
    sweeps = re.findall(r"(?m)^tran\s.*$", deck)
    if len(sweeps) != 1:
        raise StudyError(f"{DECK.name} holds {len(sweeps)} tran lines, expected 1")
    fields = sweeps[0].split()
    if len(fields) < 3:
        raise StudyError(f"{DECK.name}: the tran line {sweeps[0]!r} has no stop time")
    fields[2] = f"{HOLD_NS}n"
    amplitude = f"{{a{number}}}"
    return ((pwl, f"pwl(0 0 {RISE_NS:g}n {amplitude} {HOLD_NS}n {amplitude})"), (sweeps[0], " ".join(fields)))


# reading a run

def held_level(record, place):
    """The Level of a record whose v(env) holds one level, read in its last window as the post script reads
    each level of the staircase."""
    found = p1db.plateaus(record.envelope)
    if len(found) != 1:
        raise P1dbError(f"{place}: v(env) holds {len(found)} plateaus, and a held run holds 1")
    first, stop = found[0]
    input_dbm = p1db.available_dbm(float(record.envelope[first:stop].mean()))
    previous, last = p1db.windows(first, stop, len(record.time), place)
    before = p1db.output_dbm(p1db.fundamental(record.time[previous], record.output[previous]))
    after = p1db.output_dbm(p1db.fundamental(record.time[last], record.output[last]))
    line_dbc, line_hz = p1db.greatest_line(record.output[last])
    supply_ma = -float(record.supply[last].mean()) * 1e3
    return p1db.Level(input_dbm, after - input_dbm, supply_ma, line_dbc, line_hz, after - before, place)


def half_rate_dbc(record):
    """The line at half the drive's frequency in the last window of every plateau, against the drive's own."""
    result = []
    for number, (first, stop) in enumerate(p1db.plateaus(record.envelope), 1):
        _, last = p1db.windows(first, stop, len(record.time), f"level {number}")
        spectrum = numpy.abs(numpy.fft.rfft(record.output[last]))
        half, carrier = spectrum[p1db.WINDOW_PERIODS // 2], spectrum[p1db.WINDOW_PERIODS]
        result.append(20.0 * math.log10(half / carrier) if half > 0 else -math.inf)
    return result


class Job(NamedTuple):
    corner: str
    number: int
    folder: Path
    replace: tuple

    @property
    def name(self):
        return f"{self.corner} level {self.number} held" if self.number else f"{self.corner} staircase"


def run(job):
    """The Levels of the staircase or of a held run, and the line at half the drive's frequency of each."""
    began = time.monotonic()
    (job.folder / p1db.RECORD).unlink(missing_ok=True)
    run_bench("p1db", job.folder, job.corner, job.replace)
    try:
        record = p1db.read_record(p1db.read(job.folder / p1db.RECORD))
        if job.number:
            found = [held_level(record, f"{job.name} to {HOLD_NS} ns")]
        else:
            found = p1db.levels(record)
        halves = half_rate_dbc(record)
    except P1dbError as error:
        raise StudyError(f"{job.name} in {job.folder}: {error}") from None
    print(f"{job.name}: {time.monotonic() - began:.0f} s", flush=True)
    return found, halves


def run_all(plan, jobs):
    """What run gives for every run of plan, by (corner, number); the first run that fails stops the study."""
    results = {}
    with ProcessPoolExecutor(jobs) as pool:
        futures = {pool.submit(run, job): job for job in plan}
        try:
            for future in as_completed(futures):
                job = futures[future]
                results[job.corner, job.number] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return results


# judging the levels

class Corner(NamedTuple):
    name: str
    staircase: list
    held: list
    staircase_half: list
    held_half: list


def paired(name, staircase, held_runs):
    """The Corner of a staircase run and of the (Levels, half-rate lines) of each held run."""
    (steps, steps_half), held_levels = staircase, [run[0][0] for run in held_runs]
    if len(steps) != len(held_levels):
        raise StudyError(f"{name}: the staircase reads {len(steps)} levels and {len(held_levels)} were held")
    for number, (step, level) in enumerate(zip(steps, held_levels), 1):
        if abs(step.input_dbm - level.input_dbm) > INPUT_TOLERANCE_DB:
            raise StudyError(f"{name}: level {number} is {step.input_dbm:.3f} dBm in the staircase and "
                             f"{level.input_dbm:.3f} dBm held")
    return Corner(name, steps, held_levels, steps_half, [run[1][0] for run in held_runs])


def odd_multiple(frequency):
    """Whether a line lies at an odd multiple of half the drive's frequency, a product of the divided drive."""
    ratio = frequency / HALF_RATE_HZ
    return math.isclose(ratio, round(ratio)) and round(ratio) % 2 == 1


def left_out(level):
    """Why a held level is left out of the 36 ns point; empty where it is kept."""
    reasons = []
    if not level.settled:
        reasons.append("unsettled")
    if level.line_dbc > LINE_DBC:
        reasons.append(f"line above {LINE_DBC:g} dBc")
    return reasons


def held_point(levels):
    """The 1 dB point of the held levels that are kept, against the held run at the lowest level."""
    if left_out(levels[0]):
        raise P1dbError(f"the run at {levels[0].input_dbm:.2f} dBm, which the curve is measured against, is "
                        f"left out ({', '.join(left_out(levels[0]))})")
    kept = [level for level in levels if not left_out(level)]
    return p1db.compression_point([level.input_dbm for level in kept], [level.gain_db for level in kept])


def bench_point(levels):
    """The bench's 1 dB point, as its post script reads it."""
    read, _ = p1db.read_levels(levels)
    return p1db.compression_point([level.input_dbm for level in read], [level.gain_db for level in read])


def outcome(point, levels):
    """(dBm, None) of a point that can be read, (None, why) of one that can't."""
    try:
        return point(levels), None
    except P1dbError as error:
        return None, str(error)


# the report

def line(level):
    return f"{level.line_dbc:.1f} at {level.line_hz / 1e9:g}"


def level_row(step, level, halves, reference_db):
    notes = ["unsettled in the staircase"] if not step.settled else []
    notes += [f"{reason} at {HOLD_NS} ns" for reason in left_out(level)]
    cells = (
        f"{level.input_dbm:.2f}", f"{step.gain_db:.3f}", f"{level.gain_db:.3f}", f"{step.gain_db - level.gain_db:+.3f}",
        f"{step.change_db:+.4f}", f"{level.change_db:+.4f}", f"{reference_db - level.gain_db:.3f}",
        f"{level.supply_ma:.3f}", f"{line(step)} / {line(level)}", " / ".join(f"{half:.1f}" for half in halves),
        ", ".join(notes),
    )
    return "| " + " | ".join(cells) + " |"


def corner_table(corner):
    lines = [
        f"## {corner.name}",
        "",
        f"| input (dBm) | gain, staircase (dB) | gain, {HOLD_NS} ns (dB) | staircase less {HOLD_NS} ns (dB) | "
        f"change, staircase (dB) | change, {HOLD_NS} ns (dB) | compression, {HOLD_NS} ns (dB) | "
        f"supply, {HOLD_NS} ns (mA) | greatest line, staircase / {HOLD_NS} ns (dBc at GHz) | "
        f"{HALF_RATE_HZ / 1e9:g} GHz line, staircase / {HOLD_NS} ns (dBc) | note |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    reference_db = corner.held[0].gain_db
    rows = zip(corner.staircase, corner.held, zip(corner.staircase_half, corner.held_half))
    lines += [level_row(step, level, halves, reference_db) for step, level, halves in rows]
    return lines


def dbm(value):
    return "none" if value is None else f"{value:.2f}"


def points_table(corners):
    lines = [
        "## 1 dB points",
        "",
        f"| corner | staircase (dBm) | {HOLD_NS} ns (dBm) | staircase less {HOLD_NS} ns (dB) |",
        "|---|---|---|---|",
    ]
    missing = []
    for corner in corners:
        bench, bench_why = outcome(bench_point, corner.staircase)
        steady, steady_why = outcome(held_point, corner.held)
        difference = "none" if bench is None or steady is None else f"{bench - steady:+.2f}"
        lines.append(f"| {corner.name} | {dbm(bench)} | {dbm(steady)} | {difference} |")
        if bench_why:
            missing.append(f"At {corner.name} the post script reads no point: {bench_why}.")
        if steady_why:
            missing.append(f"At {corner.name} the {HOLD_NS} ns runs give no point: {steady_why}.")
    return lines + ([""] + missing if missing else [])


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def findings(corners):
    """The paragraph of what the comparison shows, from the figures."""
    sentences = []

    # the points
    placed, widest = [], None
    for corner in corners:
        bench, _ = outcome(bench_point, corner.staircase)
        steady, _ = outcome(held_point, corner.held)
        if bench is None or steady is None:
            continue
        side = "above" if bench > steady else "below"
        whose = "it" if placed else f"the {HOLD_NS} ns point"
        placed.append(f"{abs(bench - steady):.2f} dB {side} {whose} at {corner.name}")
        if widest is None or abs(bench - steady) > widest[0]:
            widest = (abs(bench - steady), corner, steady)
    if placed:
        sentences.append(f"The staircase's 1 dB point lies {listed(placed)}.")

    # the gains
    pairs = [(corner.name, step, level) for corner in corners for step, level in zip(corner.staircase, corner.held)
             if step.settled and not left_out(level)]
    if pairs:
        name, step, level = max(pairs, key=lambda pair: abs(pair[1].gain_db - pair[2].gain_db))
        lowest = max(abs(corner.staircase[0].gain_db - corner.held[0].gain_db) for corner in corners)
        sentences.append(
            f"Where both have settled, the staircase's gain differs from the {HOLD_NS} ns gain by at most "
            f"{abs(step.gain_db - level.gain_db):.2f} dB ({level.input_dbm:.2f} dBm at {name}), and by "
            f"{lowest:.3f} dB or less at the lowest level.")
        apart = [abs(step.change_db) for _, step, level in pairs if abs(step.gain_db - level.gain_db) > p1db.SETTLED_DB]
        if apart:
            sentences.append(
                f"The staircase's levels that lie more than {p1db.SETTLED_DB:g} dB from the {HOLD_NS} ns gain change "
                f"by at most {max(apart):.3f} dB over their last two windows, within the post script's "
                f"{p1db.SETTLED_DB:g} dB, so its settling test does not see the bias still moving.")

    # a flat curve where the points lie furthest apart
    if widest is not None and widest[0] > p1db.COMPRESSION_DB:
        _, corner, steady = widest
        past = [level for level in corner.held if not left_out(level) and level.input_dbm > steady]
        if len(past) >= 2:
            sentences.append(
                f"At {corner.name} the {HOLD_NS} ns compression grows by only {past[0].gain_db - past[-1].gain_db:.2f} "
                f"dB from {past[0].input_dbm:.2f} to {past[-1].input_dbm:.2f} dBm, so a small error of gain there "
                "moves the point far.")

    # the divided drive
    for corner in corners:
        held_from = next((level.input_dbm for level, half in zip(corner.held, corner.held_half) if half > LINE_DBC),
                         None)
        step_from = next((step.input_dbm for step, half in zip(corner.staircase, corner.staircase_half)
                          if half > LINE_DBC), None)
        if held_from is None and step_from is None:
            continue
        where = []
        if held_from is not None:
            where.append(f"from {held_from:.2f} dBm in the {HOLD_NS} ns runs")
        if step_from is not None:
            where.append(f"from {step_from:.2f} dBm in the staircase")
        sentences.append(f"At {corner.name} the line at {HALF_RATE_HZ / 1e9:g} GHz, half the drive's frequency, "
                         f"lies above {LINE_DBC:g} dBc {' and '.join(where)}, so the LNA divides the drive there.")
        products = sorted({level.line_hz for level, half in zip(corner.held, corner.held_half)
                           if half > LINE_DBC and odd_multiple(level.line_hz)
                           and not math.isclose(level.line_hz, HALF_RATE_HZ)})
        if products:
            sentences.append(f"The greatest line of those {HOLD_NS} ns runs lies at "
                             f"{listed([f'{frequency / 1e9:g}' for frequency in products])} GHz, an odd multiple of "
                             f"{HALF_RATE_HZ / 1e9:g} GHz.")
    if not any(half > LINE_DBC for corner in corners for half in corner.staircase_half + corner.held_half):
        sentences.append(f"No run holds a line at {HALF_RATE_HZ / 1e9:g} GHz above {LINE_DBC:g} dBc.")
    return " ".join(sentences)


def markdown(corners, holds, commit):
    lowest = corners[0].held[0].input_dbm
    spans = f"{min(holds):g} to {max(holds):g} ns" if min(holds) != max(holds) else f"{holds[0]:g} ns"
    lines = [
        f"# The compression bench against levels held for {HOLD_NS} ns, from make study-p1db on {commit}",
        "",
        f"The compression bench (`benches/p1db.spice`) drives the LNA at {p1db.FREQUENCY / 1e9:g} GHz from "
        f"{p1db.SOURCE_OHM:g} ohm through a staircase of {len(holds)} input levels, each held for {spans} and read "
        "in its last 1 ns window by `gamlay/post/p1db.py`. The study runs the same deck once more for each level "
        f"with v(env) held at that level from {RISE_NS:g} ns to {HOLD_NS} ns, and reads the run in its last 1 ns "
        "window in the same way. The change of a level is that of its fundamental output over its last two windows.",
        "",
        f"The {HOLD_NS} ns compression is measured against the {HOLD_NS} ns gain at {lowest:.2f} dBm. A held "
        f"level is left out of the {HOLD_NS} ns point when its change exceeds {p1db.SETTLED_DB:g} dB or its "
        f"greatest line that is no harmonic of the drive lies above {LINE_DBC:g} dBc. The staircase's point is "
        "read as the post script reads it, which fails where a level up to the point has not settled and skips an "
        "unsettled level past it. The supply current and the lines are taken in the last window.",
        "",
    ]
    for corner in corners:
        lines += corner_table(corner) + [""]
    lines += points_table(corners)
    lines += ["", "## What the comparison shows", "", findings(corners)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    build, report, jobs = arguments("python3 -m studies.p1db.study", argv)
    commit = run_name()
    deck = DECK.read_text()
    count = level_count(deck)

    # fast_cold takes the longest, so its runs are started first
    plan = []
    for corner in reversed(CORNERS):
        plan += [Job(corner, number, build / corner / f"level{number}", held(deck, number))
                 for number in range(1, count + 1)]
        plan.append(Job(corner, 0, build / corner / "staircase", ()))

    began = time.monotonic()
    results = run_all(plan, jobs)
    print(f"{len(plan)} runs in {time.monotonic() - began:.0f} s", flush=True)

    corners = [paired(corner, results[corner, 0], [results[corner, number] for number in range(1, count + 1)])
               for corner in CORNERS]
    (report / "p1db.md").write_text(markdown(corners, holds_ns(deck), commit))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, SimulationError, BenchError) as error:
        sys.exit(f"study-p1db: {error}")
