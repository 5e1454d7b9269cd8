"""DRC of coils and stubs whose sizes are odd numbers of 5 nm grid steps, by `signoff run --only drc`."""

import argparse
import json
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from gamlay.build import write_gds
from gamlay.inductor.coil import INNER_MAX, STUB_SPACING, Inductor, Stub, least_diameter
from gamlay.record import RecordError
from studies import run_name

ROOT = Path(__file__).resolve().parents[2]
NAME = "coil_grid"
COMMAND = "make study-coil-grid"

# coil sizes, every one an odd number of grid steps
WIDTHS = (2.005, 3.335, 7.775, 11.995)
SPACINGS = (2.005, 3.055, 4.855, 5.995)
TURNS = (1, 2, 3)
RING_WIDTHS = (0.335, 0.665, 1.155, 1.555, 1.995)

# inner diameters above the least that the record takes, held to INNER_MAX
ABOVE_LEAST = (0.0, 13.37, 97.13)

# stubs: width, length, ground return
STUBS = (
    (2.005, 80.03, "ring"),
    (3.335, 235.01, "pin"),
    (5.555, 390.01, "ring"),
    (7.775, 544.99, "pin"),
    (11.995, 699.99, "ring"),
)


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    kind: str
    width: float
    ring_width: float
    spacing: float = STUB_SPACING
    turns: int = 1
    inner: float = None
    length: float = None
    ground: str = None

    def record(self):
        """The gamlay record of this case; raises RecordError where gamlay refuses it."""
        if self.kind == "coil":
            return Inductor(width=self.width, spacing=self.spacing, turns=self.turns, inner=self.inner,
                            ring_width=self.ring_width)
        return Stub(length=self.length, width=self.width, ground=self.ground, ring_width=self.ring_width)


def tag(value):
    """A size in a cell name: 2.005 becomes 2p005."""
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def cases():
    """The 36 coils and five stubs, in a fixed order."""
    found = []

    # The spacing steps on with width, turns and diameter, so every width meets every spacing.
    for w_index, width in enumerate(WIDTHS):
        for t_index, turns in enumerate(TURNS):
            for d_index, above in enumerate(ABOVE_LEAST):
                spacing = SPACINGS[(w_index + t_index + d_index) % len(SPACINGS)]
                inner = min(round(least_diameter(width, spacing, turns) + above, 2), INNER_MAX)
                ring = RING_WIDTHS[len(found) % len(RING_WIDTHS)]
                name = f"coil_w{tag(width)}_s{tag(spacing)}_n{turns}_d{tag(inner)}_r{tag(ring)}"
                found.append(Case(name, "coil", width, ring, spacing=spacing, turns=turns, inner=inner))

    for index, (width, length, ground) in enumerate(STUBS):
        ring = RING_WIDTHS[index % len(RING_WIDTHS)]
        name = f"stub_w{tag(width)}_l{tag(length)}_{ground}_r{tag(ring)}"
        found.append(Case(name, "stub", width, ring, length=length, ground=ground))
    return found


def draw(selected, folder):
    """Each accepted case's GDS under folder: ({name: record}, {name: why it was refused})."""
    folder.mkdir(parents=True, exist_ok=True)
    drawn, refused = {}, {}
    for case in selected:
        try:
            record = case.record()
        except RecordError as error:
            refused[case.name] = str(error)
            continue
        write_gds(record, case.name, folder / f"{case.name}.gds")
        drawn[case.name] = record
    return drawn, refused


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def configuration(cells, gds):
    """A signoff configuration that holds cells for DRC alone, with paths from the project's root."""
    listed = ", ".join(f'"{cell}"' for cell in cells)
    return (
        f"# written by `{COMMAND}` (studies/coil_grid); judged with --only drc\n"
        'include = "signoff/prims.limits.toml"\n'
        f'name = "{NAME}"\n'
        "\n"
        "[library]\n"
        f"cells = [{listed}]\n"
        f'layout = "{shown(gds)}/{{cell}}.gds"\n'
    )


def run_drc(config, jobs):
    """signoff's DRC of config, from the project's root: the path of its report.json."""
    report = ROOT / "build" / "signoff" / NAME / "report.json"
    # signoff empties its folder only once it has read the configuration, so an old report is taken away first
    report.unlink(missing_ok=True)
    command = ["signoff", "run", shown(config), "--only", "drc", "-j", str(jobs)]
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT)
    except OSError as error:
        raise StudyError(f"signoff could not be started: {error}") from None
    # 1 is a run with failures, which the report gives item by item
    if result.returncode not in (0, 1):
        raise StudyError(f"signoff could not run the DRC (exit {result.returncode}); see its output above")
    return report


@dataclass(frozen=True)
class Verdict:
    verdict: str
    seconds: float
    failed: dict


def read_report(path, cells):
    """The verdict, DRC time and failing rules of each cell in signoff's report.json; refuses anything unjudged."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"signoff wrote no report: {path} is missing")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        drc = report["checks"]["drc"]
        status, seconds, items = drc["status"], drc["seconds"], drc["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path} can't be read as signoff's report: {error!r}") from None
    if not isinstance(verdict, str) or not isinstance(items, list) or not isinstance(seconds, (int, float)):
        raise StudyError(f"{path} can't be read as signoff's report: a verdict, items or time of the wrong type")
    if status not in ("pass", "fail"):
        raise StudyError(f"the DRC of {path} ended {status!r}, neither passed nor failed")

    passed, failed = set(), {}
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise StudyError(f"{path} holds an item that is not signoff's: {item!r}")
        name, state = item["name"], item.get("status")
        cell, _, rule = name.partition("/")
        if state not in ("pass", "fail"):
            raise StudyError(f"the DRC item {name} is {state!r}, neither passed nor failed: {item.get('text', '')}")
        if cell not in cells:
            raise StudyError(f"the DRC item {name} names no cell of this study")
        if state == "pass":
            passed.add(cell)
        else:
            failed.setdefault(cell, []).append(rule or "(no rule named)")

    unjudged = [cell for cell in cells if cell not in passed and cell not in failed]
    if unjudged:
        raise StudyError(f"the DRC judged no item of {len(unjudged)} cells: {', '.join(unjudged[:5])}")
    if (status == "fail") != bool(failed):
        raise StudyError(f"the DRC of {path} ended {status!r}, which its items contradict")
    return Verdict(verdict, float(seconds), failed)


def number(value):
    return f"{value:g}"


def row(case, record, refused, verdict):
    if case.kind == "coil":
        spacing, size, inner = number(case.spacing), f"{case.turns} turns" if case.turns > 1 else "1 turn", case.inner
    else:
        spacing, size = number(STUB_SPACING), f"{number(case.length)} um, {case.ground} return"
        inner = record.inner if record is not None else None
    if case.name in refused:
        result = f"refused: {refused[case.name]}"
    elif case.name in verdict.failed:
        result = "failed: " + ", ".join(sorted(set(verdict.failed[case.name])))
    else:
        result = "passed"
    diameter = f"{inner:.2f}" if inner is not None else "-"
    return (f"| {case.name} | {case.kind} | {number(case.width)} | {spacing} | {size} | {diameter} | "
            f"{number(case.ring_width)} | {result} |")


def markdown(selected, drawn, refused, verdict, wall, commit):
    coils = sum(case.kind == "coil" for case in selected)
    widths = [stub[0] for stub in STUBS]
    lengths = [stub[1] for stub in STUBS]
    failed = len(verdict.failed)
    passed = len(drawn) - failed
    were = "was" if len(refused) == 1 else "were"
    lines = [
        "# Coils and stubs of odd grid steps",
        "",
        f"Written by `{COMMAND}` (studies/coil_grid) on commit {commit}. Do not edit: run the study again.",
        "",
        f"The study draws {coils} coils and {len(selected) - coils} stubs whose widths, spacings and ring widths "
        "are odd numbers of 5 nm grid steps, each into its own GDS by `gamlay.build.write_gds`, and judges them "
        "with `signoff run --only drc` on the kit's KLayout deck. The coils take every w of "
        f"{', '.join(map(number, WIDTHS))} um and s of {', '.join(map(number, SPACINGS))} um, one to three "
        f"turns, each at its least inner diameter, {number(ABOVE_LEAST[1])} um above it and "
        f"{number(ABOVE_LEAST[2])} um above it, held to {number(INNER_MAX)} um. The spacing moves on by one "
        "value with each w, turn count and diameter, so every w meets every s. The stubs are "
        f"{number(min(widths))} to {number(max(widths))} um wide and {number(min(lengths))} to "
        f"{number(max(lengths))} um long, with both ground returns (ring and pin), and their end gap is the "
        f"fixed {number(STUB_SPACING)} um. Inner diameters and stub lengths lie on the records' 0.01 um steps, "
        "so they are even numbers of grid steps. LVS and pex are left to the edge cells of "
        "`signoff/prims.toml`.",
        "",
        "| cell | kind | w (um) | s (um) | turns or length | d (um) | ring (um) | DRC |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += [row(case, drawn.get(case.name), refused, verdict) for case in selected]
    lines += [
        "",
        f"signoff's verdict was SIGNOFF {verdict.verdict} with drc alone run: {passed} of {len(selected)} "
        f"records passed, {failed} failed and {len(refused)} {were} refused. The DRC took "
        f"{verdict.seconds:.0f} s, and the whole study {wall:.0f} s.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m studies.coil_grid.study")
    parser.add_argument("build", type=Path)
    parser.add_argument("report", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    build, report = args.build.resolve(), args.report.resolve()
    began = time.monotonic()

    selected = cases()
    drawn, refused = draw(selected, build / "gds")
    for name, why in refused.items():
        print(f"refused {name}: {why}", flush=True)
    if not drawn:
        raise StudyError("gamlay refused every record, so there is nothing to judge")
    config = build / f"{NAME}.toml"
    config.write_text(configuration(list(drawn), build / "gds"))

    verdict = read_report(run_drc(config, args.jobs), list(drawn))
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(markdown(selected, drawn, refused, verdict, time.monotonic() - began, run_name()))
    print(f"{shown(report)}: {len(drawn) - len(verdict.failed)} of {len(selected)} passed, "
          f"{len(verdict.failed)} failed, {len(refused)} refused")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        sys.exit(f"study-coil-grid: {error}")
