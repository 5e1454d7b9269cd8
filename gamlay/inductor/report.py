"""Prints the figures of doc/inductors.md as Markdown tables: each signed-off coil cell's L by Wheeler, by the
partial-element solve and by the model, its loss, shunt network and self-resonance, how closely the model
follows the solve over frequency, the coupling of abutted coil cells, what a closed ring would cost, and
stage 1's coils with their leads. `python3 -m gamlay.inductor.report`
"""

import math
import subprocess
import sys
from pathlib import Path

from gamlay.cells import CELLS, EXTRACTED
from gamlay.inductor import fit, solve, trace
from gamlay.inductor.coil import KEEP_OUT, KEEP_OUT_MIN, guard_ring, keep_out
from gamlay.inductor.coupling import MESH, coupling
from gamlay.inductor.model import Lead, Model

BAND = 60e9
ROOT = Path(__file__).resolve().parents[2]
# stage 1's coils, whose geometry is in the solve table, and the length and width of each of their leads
# as xschem/stage1.sch draws them
STAGE = {"stage1_lin": ("Lin", (20.0, 4.0)), "stage1_le": ("Le", (20.0, 4.0)), "stage1_feed": ("feed", (20.0, 8.0))}


def solved():
    """The solve table's rows by geometry."""
    return {(row.w, row.s, row.d, row.turns): row for row in fit.table() if row.use != "lead"}


def row_of(table, coil):
    key = (coil.width, coil.spacing, coil.inner, coil.turns)
    if key not in table:
        raise fit.TableError(f"the solve table has no coil w={key[0]} s={key[1]} d={key[2]} turns={key[3]}")
    return table[key]


def cells(out):
    table = solved()
    print("| cell | w | s | d | turns | Wheeler (pH) | solve (pH) | model (pH) | model/solve | R solve (ohm) | "
          "R model (ohm) | Q | C oxide (fF) | C at 60 GHz (fF) | self-resonance (GHz) | keep-out (um) |", file=out)
    print("|" + "---|" * 16, file=out)
    for name in EXTRACTED:
        coil = CELLS[name].coil
        model, row = Model.of(coil), row_of(table, coil)
        inductance, resistance = row.at(BAND)
        print(f"| {name} | {coil.width:g} | {coil.spacing:g} | {coil.inner:.2f} | {coil.turns} | "
              f"{model.wheeler * 1e12:.1f} | {inductance * 1e12:.1f} | {model.inductance * 1e12:.1f} | "
              f"{model.inductance / inductance:.3f} | {resistance:.3f} | {model.resistance(BAND):.3f} | "
              f"{model.quality(BAND):.1f} | {model.oxide * 1e15:.2f} | {model.shunt(BAND) * 1e15:.2f} | "
              f"{model.self_resonance() / 1e9:.0f} | {keep_out(coil.outer):.2f} |", file=out)


def deviations(out):
    """The model's greatest deviation from the solve from 1 to 200 GHz, over every row of the table."""
    print("| rows | geometries | worst L | where | worst R | where |", file=out)
    print("|---|---|---|---|---|---|", file=out)
    for use in ("cell", "held", "fit", "stage", "kit", "lead"):
        rows = [row for row in fit.table() if row.use == use]
        worst_l, worst_r = (0.0, ""), (0.0, "")
        for row in rows:
            model = Lead(row.length, row.w) if use == "lead" else Model(row.w, row.s, row.d, row.turns)
            for frequency, inductance, resistance in zip(row.frequency[row.band], row.inductance[row.band],
                                                         row.resistance[row.band]):
                series = model.series(frequency)
                error_l = series.imag / (2 * math.pi * frequency) / inductance - 1
                error_r = series.real / resistance - 1
                where = f"{row.name} at {frequency / 1e9:g} GHz"
                worst_l = max(worst_l, (abs(error_l), f"{error_l * 100:+.2f} % | {where}"))
                worst_r = max(worst_r, (abs(error_r), f"{error_r * 100:+.2f} % | {where}"))
        print(f"| {use} | {len(rows)} | {worst_l[1]} | {worst_r[1]} |", file=out)


def couplings(out):
    worst = {}
    for first in EXTRACTED:
        for second in EXTRACTED:
            for direction in ("right", "above"):
                k = coupling(CELLS[first], CELLS[second], direction)
                worst[first] = max(worst.get(first, (0.0, "", "")), (k, second, direction))
    print(f"Keep-out {KEEP_OUT:g} of the outer diameter, at least {KEEP_OUT_MIN:g} um.", file=out)
    print("", file=out)
    print("| cell | greatest coupling | with | placed |", file=out)
    print("|---|---|---|---|", file=out)
    for name, (k, other, direction) in worst.items():
        print(f"| {name} | {k * 100:.2f} % | {other} | {direction} |", file=out)


def closed_rings(out):
    """What the ring would cost at 60 GHz if it were closed, as a Metal1 loop on its centre line."""
    omega = 2 * math.pi * BAND
    print("| cell | L if the ring were closed | R if the ring were closed |", file=out)
    print("|---|---|---|", file=out)
    for name in EXTRACTED:
        record = CELLS[name]
        box, half = guard_ring(record.coil, record.ring_width).inner, record.ring_width / 2
        x0, y0 = box.left / 1000 - half, box.bottom / 1000 - half
        x1, y1 = box.right / 1000 + half, box.top / 1000 + half
        loop = ring_trace(x0, y0, x1, y1, record.ring_width)
        mutual = solve.mutual(trace.coil(record.coil), loop, MESH)
        ring = solve.solve(loop, MESH)
        reflected = (omega * mutual) ** 2 / ring.impedance(BAND)
        model = Model.of(record.coil)
        print(f"| {name} | {reflected.imag / omega / model.inductance * 100:+.1f} % | "
              f"{reflected.real / model.resistance(BAND) * 100:+.1f} % |", file=out)


def ring_trace(x0, y0, x1, y1, width):
    """A closed Metal1 loop of width whose centre line is the box, mitred at its corners, clockwise."""
    half = width / 2
    inner = [(x0 + half, y0 + half), (x0 + half, y1 - half), (x1 - half, y1 - half), (x1 - half, y0 + half)]
    outer = [(x0 - half, y0 - half), (x0 - half, y1 + half), (x1 + half, y1 + half), (x1 + half, y0 - half)]
    pieces = [trace.piece("Metal1", (inner[k], inner[(k + 1) % 4]), (outer[k], outer[(k + 1) % 4])) for k in range(4)]
    return trace.Trace(tuple(pieces))


def stage(out):
    """Stage 1's coils with their two leads: L, R and Q at 60 GHz by Wheeler, the solve and the model."""
    rows = {row.name: row for row in fit.table() if row.use == "stage"}
    if set(rows) != set(STAGE):
        raise fit.TableError(f"the solve table's stage rows are {sorted(rows)}, not {sorted(STAGE)}")
    print("| coil | w, s, d (um) | Wheeler (pH) | solve (pH) | model (pH) | R solve (ohm) | R model (ohm) | "
          "leads | L with leads (pH) | R with leads (ohm) | Q with leads |", file=out)
    print("|" + "---|" * 11, file=out)
    for key, (name, (length, width)) in STAGE.items():
        row = rows[key]
        w, s, d = row.w, row.s, row.d
        model = Model(w, s, d, row.turns)
        inductance, resistance = row.at(BAND)
        whole = model.series(BAND) + 2 * Lead(length, width).series(BAND)
        print(f"| {name} | {w:g}, {s:g}, {d:g} | {model.wheeler * 1e12:.1f} | {inductance * 1e12:.1f} | "
              f"{model.inductance * 1e12:.1f} | {resistance:.3f} | {model.resistance(BAND):.3f} | "
              f"2 x {length:g} by {width:g} um | {whole.imag / (2 * math.pi * BAND) * 1e12:.1f} | {whole.real:.3f} | "
              f"{whole.imag / whole.real:.1f} |", file=out)


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    print(f"Printed by `python3 -m gamlay.inductor.report` on {commit.stdout.strip()}.\n")
    for part in (cells, deviations, couplings, closed_rings, stage):
        part(sys.stdout)
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
