"""Noise figure of a chain of amplifier stages with mismatched inputs, by the mismatch-weighted Friis expression.

This is equation (8) of "A 60 GHz Broadband LNA With Joined Variable Gain Control and Switching in 22 nm
FD-SOI" (Section II), which is its equation (5) for three stages. Each stage is given by its noise figure with
its own input matching, its maximum gain and the matching factor at its input. The excess noise factor of
stage k is divided by the maximum gains and input matching factors of the stages ahead of it, so a stage's
own input mismatch enters the total only through its noise figure and the weights of the stages after it.
"""

import argparse
import math
import re
import sys
import unicodedata
from dataclasses import dataclass
from pathlib import Path

from gamlay.record import is_number


class NoiseError(ValueError):
    pass


def to_linear(decibels):
    return 10.0 ** (decibels / 10.0)


def to_db(ratio):
    return 10.0 * math.log10(ratio)


def finite_list(name, values):
    if isinstance(values, (str, bytes)):
        raise NoiseError(f"{name} must be a list of numbers, not {values!r}")
    try:
        values = list(values)
    except TypeError:
        raise NoiseError(f"{name} must be a list of numbers, not {values!r}") from None
    if not values:
        raise NoiseError(f"{name} is empty: a chain needs at least one stage")
    for index, value in enumerate(values):
        if not is_number(value):
            raise NoiseError(f"{name}[{index}] = {value!r} is not a finite number")
    return [float(value) for value in values]


def chain(names, lists):
    """The lists as floats, refused unless every one is finite, non-empty and of the same length."""
    checked = [finite_list(name, values) for name, values in zip(names, lists)]
    lengths = {name: len(values) for name, values in zip(names, checked)}
    if len(set(lengths.values())) != 1:
        raise NoiseError("the lists differ in length: " + ", ".join(f"{n} has {c}" for n, c in lengths.items()))
    return checked


# the linear form

def cascade_noise_factor(noise_factors, gains_max, matching):
    """Noise factor of the chain from each stage's noise factor F, maximum gain and input matching factor."""
    factors, gains, matches = chain(("noise_factors", "gains_max", "matching"),
                                    (noise_factors, gains_max, matching))
    for index, (factor, gain, match) in enumerate(zip(factors, gains, matches)):
        if factor < 1.0:
            raise NoiseError(f"noise_factors[{index}] = {factor!r} is below 1")
        if gain <= 0.0:
            raise NoiseError(f"gains_max[{index}] = {gain!r} is not above 0")
        if not 0.0 < match <= 1.0:
            raise NoiseError(f"matching[{index}] = {match!r} is outside (0, 1]")

    total = factors[0]
    ahead = 1.0
    for index in range(1, len(factors)):
        ahead *= gains[index - 1] * matches[index - 1]
        total += (factors[index] - 1.0) / ahead
    return total


# the same in dB

def cascade_nf_db(nf_db, gmax_db, gr_db):
    """Noise figure of the chain in dB, from each stage's NF, Gmax and input matching factor in dB."""
    figures, gains, matches = chain(("nf_db", "gmax_db", "gr_db"), (nf_db, gmax_db, gr_db))
    for index, (figure, match) in enumerate(zip(figures, matches)):
        if figure < 0.0:
            raise NoiseError(f"nf_db[{index}] = {figure!r} dB is below 0 dB")
        if match > 0.0:
            raise NoiseError(f"gr_db[{index}] = {match!r} dB is above 0 dB: a matching factor is a loss")
    return to_db(cascade_noise_factor([to_linear(f) for f in figures], [to_linear(g) for g in gains],
                                      [to_linear(m) for m in matches]))


def further_loss(extra_db):
    extra = finite_list("extra_db", [extra_db])[0]
    if extra < 0.0:
        raise NoiseError(f"extra_db = {extra!r} dB is below 0 dB: only a further loss can be applied")
    return extra


def mismatched_nf_db(nf_db, extra_db):
    """A stage's NF after extra_db more mismatch at its input, its own output noise held as in equation (4).

    Equation (3) gives F - 1 = N_A / (G_in G_max N_i), so a further loss of extra_db in G_in raises F - 1 by
    that factor. The stage's noise parameters are not known here, so this holds N_A fixed and is the
    estimate that Section II of the 22 nm paper reasons with, not a noise-parameter result.
    """
    figure = finite_list("nf_db", [nf_db])[0]
    extra = further_loss(extra_db)
    if figure < 0.0:
        raise NoiseError(f"nf_db = {figure!r} dB is below 0 dB")
    return to_db(1.0 + (to_linear(figure) - 1.0) * to_linear(extra))


def with_extra_mismatch(nf_db, gmax_db, gr_db, stage, extra_db, stage_nf_held=False):
    """Noise figure of the chain in dB once stage (0 for the first) has extra_db more input mismatch.

    The stage's own NF rises by mismatched_nf_db unless stage_nf_held, and its matching factor falls by
    extra_db in the weights of the stages after it.
    """
    figures, gains, matches = chain(("nf_db", "gmax_db", "gr_db"), (nf_db, gmax_db, gr_db))
    if isinstance(stage, bool) or not isinstance(stage, int) or not 0 <= stage < len(figures):
        raise NoiseError(f"stage = {stage!r} is not a stage index from 0 to {len(figures) - 1}")
    extra = further_loss(extra_db)
    if not stage_nf_held:
        figures[stage] = mismatched_nf_db(figures[stage], extra)
    matches[stage] -= extra
    return cascade_nf_db(figures, gains, matches)


# per-stage tables laid out as Table 1 of the 22 nm paper

@dataclass(frozen=True)
class StageTable:
    nf_db: tuple
    gmax_db: tuple
    gr_db: tuple
    output_gr_db: float
    calculated_db: float | None
    simulated_db: float | None


COLUMNS = [
    (re.compile(r"G_\{R_(\d+)\}\(dB\)"), "gr"),
    (re.compile(r"G_\{max_(\d+)\}\(dB\)"), "gmax"),
    (re.compile(r"NF(\S+)\(dB\)"), "nf"),
    (re.compile(r"Cal\.NF_\{tot\}\(dB\)"), "calculated"),
    (re.compile(r"Sim\.NF_\{tot\}\(dB\)"), "simulated"),
]


def subscript_number(text):
    """'1', '₁' or '_{1}' as 1."""
    text = text.strip("_{}")
    if not text:
        raise ValueError("no digits")
    return int("".join(str(unicodedata.digit(character)) for character in text))


def column(name, line_number):
    """A header cell as (kind, stage), stage None for the totals; an empty cell as None."""
    squeezed = "".join(name.split())
    if not squeezed:
        return None
    for pattern, kind in COLUMNS:
        match = pattern.fullmatch(squeezed)
        if not match:
            continue
        if kind in ("calculated", "simulated"):
            return kind, None
        try:
            return kind, subscript_number(match.group(1))
        except ValueError:
            break
    raise NoiseError(f"line {line_number}: unknown column {name!r}")


def read_stage_table(text):
    """Per-frequency chains from a table of Stage blocks and a totals block, keyed by frequency in GHz.

    Stage k's block holds its Gmax, its NF and the matching factor at its output, which is G_R of stage
    k + 1, and the first block also holds G_R of stage 1. A totals block of calculated or simulated chain
    NF closes the table, so that a table cut short does not read as a shorter chain. Every block must give
    the same frequencies, every named cell must hold a number, and a line that reads as none of these
    stops the table.
    """
    values = {}
    stages = 0
    header = None
    block = None
    totals_columns = None
    for line_number, line in enumerate(text.splitlines(), 1):
        cells = [cell.strip() for cell in line.split("\t")]
        first = cells[0]
        if not any(cells) or (first.startswith("TABLE") and len(cells) == 1):
            continue

        stage = re.fullmatch(r"Stage\s*(\d+)", first)
        if stage:
            if any(cells[1:]) or int(stage.group(1)) != stages + 1:
                raise NoiseError(f"line {line_number}: expected a bare Stage{stages + 1} heading: {line!r}")
            stages += 1
            block = stages
            header = None
            continue

        if first.startswith("Freq."):
            if "".join(first.split()) != "Freq.(GHz)":
                raise NoiseError(f"line {line_number}: the frequency column must be in GHz: {first!r}")
            header = [column(name, line_number) for name in cells[1:]]
            named = [cell for cell in header if cell]
            if not named:
                raise NoiseError(f"line {line_number}: a header with no columns")
            totals = [cell for cell in named if cell[1] is None]
            if totals and len(totals) != len(named):
                raise NoiseError(f"line {line_number}: stage and total columns in one header")
            if totals:
                if totals_columns is not None:
                    raise NoiseError(f"line {line_number}: a second totals block")
                block = "totals"
                totals_columns = totals
            elif block is None or block == "totals":
                raise NoiseError(f"line {line_number}: stage columns outside a Stage block")
            else:
                for kind, index in named:
                    allowed = {"gmax": {block}, "nf": {block}, "gr": {block, block + 1}}[kind]
                    if index not in allowed:
                        raise NoiseError(f"line {line_number}: column {kind} {index} in the block of stage {block}")
            continue

        if header is None:
            raise NoiseError(f"line {line_number}: a row before any header: {line!r}")
        try:
            frequency = float(first)
        except ValueError:
            raise NoiseError(f"line {line_number}: not a frequency: {first!r}") from None
        if not math.isfinite(frequency) or frequency <= 0.0:
            raise NoiseError(f"line {line_number}: not a positive frequency: {first!r}")
        if len(cells) - 1 > len(header) and any(cells[len(header) + 1:]):
            raise NoiseError(f"line {line_number}: more cells than the header names: {line!r}")
        row = values.setdefault(frequency, {})
        for key, cell in zip(header, cells[1:] + [""] * len(header)):
            if key is None:
                if cell:
                    raise NoiseError(f"line {line_number}: a value under no column: {cell!r}")
                continue
            try:
                number = float(cell)
            except ValueError:
                raise NoiseError(f"line {line_number}: {key[0]} is not a number: {cell!r}") from None
            if not math.isfinite(number):
                raise NoiseError(f"line {line_number}: {key[0]} is not finite: {cell!r}")
            if key in row:
                raise NoiseError(f"line {line_number}: {key[0]} at {frequency:g} GHz is given twice")
            row[key] = number

    if stages == 0:
        raise NoiseError("the table has no Stage block")
    if not values:
        raise NoiseError("the table has no rows")
    if totals_columns is None:
        raise NoiseError("the table has no totals block, so it may be cut short")
    tables = {}
    for frequency, row in sorted(values.items()):
        wanted = [("nf", k) for k in range(1, stages + 1)] + [("gmax", k) for k in range(1, stages + 1)]
        wanted += [("gr", k) for k in range(1, stages + 2)]
        wanted += totals_columns
        missing = [kind if index is None else f"{kind} {index}" for kind, index in wanted if (kind, index) not in row]
        if missing:
            raise NoiseError(f"{frequency:g} GHz lacks " + ", ".join(missing))
        tables[frequency] = StageTable(
            nf_db=tuple(row["nf", k] for k in range(1, stages + 1)),
            gmax_db=tuple(row["gmax", k] for k in range(1, stages + 1)),
            gr_db=tuple(row["gr", k] for k in range(1, stages + 1)),
            output_gr_db=row["gr", stages + 1],
            calculated_db=row.get(("calculated", None)),
            simulated_db=row.get(("simulated", None)),
        )
    return tables


def read_stage_table_file(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such table")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise NoiseError(f"{path}: not UTF-8 text ({error.reason})") from None
    return read_stage_table(text)


# report

def shown(value):
    return "" if value is None else f"{value:.2f}"


def tenths_per_db(value, base, extra):
    return "" if extra == 0 else f"{10 * (value - base) / extra:.2f}"


def report(tables, stage, extras):
    """Markdown tables: the chain's NF against the table's own totals, then against extra mismatch at stage."""
    lines = ["| frequency (GHz) | calculated here (dB) | table, calculated (dB) | table, simulated (dB) |",
             "|---|---|---|---|"]
    for frequency, table in tables.items():
        total = cascade_nf_db(table.nf_db, table.gmax_db, table.gr_db)
        lines.append(f"| {frequency:g} | {total:.3f} | {shown(table.calculated_db)} | {shown(table.simulated_db)} |")

    lines += ["", f"| frequency (GHz) | extra mismatch at stage {stage + 1} (dB) | stage NF (dB) | total NF (dB) "
              "| per dB (tenths) | total, stage NF held (dB) | per dB, stage NF held (tenths) |",
              "|---|---|---|---|---|---|---|"]
    for frequency, table in tables.items():
        base = cascade_nf_db(table.nf_db, table.gmax_db, table.gr_db)
        for extra in extras:
            total = with_extra_mismatch(table.nf_db, table.gmax_db, table.gr_db, stage, extra)
            stage_nf = mismatched_nf_db(table.nf_db[stage], extra)
            held = with_extra_mismatch(table.nf_db, table.gmax_db, table.gr_db, stage, extra, stage_nf_held=True)
            lines.append(f"| {frequency:g} | {extra:g} | {stage_nf:.2f} | {total:.3f} | {tenths_per_db(total, base, extra)} "
                         f"| {held:.3f} | {tenths_per_db(held, base, extra)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gamlay.noise", description=__doc__.splitlines()[0])
    parser.add_argument("table", help="per-stage table, tab separated, laid out as Table 1 of the 22 nm paper")
    parser.add_argument("--stage", type=int, default=2, help="stage whose input gets the extra mismatch, from 1")
    parser.add_argument("--extra", type=float, nargs="+", default=[0.0, 1.0, 2.0, 3.0, 6.0],
                        help="extra mismatch in dB")
    arguments = parser.parse_args(argv)
    try:
        tables = read_stage_table_file(arguments.table)
        stages = len(next(iter(tables.values())).nf_db)
        if not 1 <= arguments.stage <= stages:
            raise NoiseError(f"--stage {arguments.stage}: the table has stages 1 to {stages}")
        print(report(tables, arguments.stage - 1, arguments.extra))
    except NoiseError as error:
        print(f"gamlay.noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
