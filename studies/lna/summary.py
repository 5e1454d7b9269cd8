"""Tables and plots of the LNA study, into its report folder."""

from dataclasses import dataclass

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from gamlay import rf  # noqa: E402
from studies.nfmin_sizing.summary import table  # noqa: E402

COLOURS = {"typical": "C0", "slow_hot": "C1", "fast_cold": "C2"}


@dataclass
class Study:
    results: dict
    peaks: dict
    budgets: dict
    shifted: dict
    planted: dict
    area: str
    floor: list
    attempts: dict
    rail: tuple
    targets: list
    failed: dict
    stages: tuple
    mirrors: dict
    references: dict
    points: tuple
    runs: int
    commit: str


def db(value, digits=2):
    return f"{value:.{digits}f}"


def ghz(frequency):
    return f"{frequency / 1e9:g}"


def at_points(values, points):
    return " / ".join(db(values[f]) for f in points)


def nf_at(figures, frequency):
    return rf.at_frequency([(f, [v]) for f, v in figures.nf], frequency)[0]


def bound(low, high):
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


# tables

def corner_rows(study):
    rows = []
    for corner, f in study.results.items():
        nf = {p: nf_at(f, p) for p in study.points}
        rows.append((
            corner, at_points(f.s21_db, study.points), f"{db(f.peak[1])} at {ghz(f.peak[0])}", db(f.s21_droop_db),
            at_points(nf, study.points), db(f.nf_max_db), db(f.s11_max_db), db(f.s22_max_db),
            f"{db(f.mu_min[0], 3)} at {ghz(f.mu_min[1])}", f"{db(f.k_min[0], 2)} at {ghz(f.k_min[1])}",
            " / ".join(f"{current * 1e3:.3f}" for current in f.currents), f"{f.supply * 1e3:.3f}", db(f.pdc_mw),
        ))
    return rows


def target_rows(study):
    return [(name, corner, db(value, 3 if name == "mu_min" else 2), bound(low, high), "met" if met else "missed")
            for name, corner, value, low, high, met in study.targets]


def peak_rows(study):
    rows = []
    for corner, stages in study.peaks.items():
        for name, (frequency, peak, gains, alone) in zip(study.stages, stages):
            rows.append((corner, name, ghz(frequency), db(peak), at_points(gains, study.points),
                         f"{db(alone[0], 3)} at {ghz(alone[1])}"))
    return rows


def budget_rows(study):
    rows = []
    for corner, entries in study.budgets.items():
        chain_nf = study.results[corner]
        for frequency, places, total in entries:
            whole = nf_at(chain_nf, frequency)
            cells = [corner, ghz(frequency)]
            for place in places:
                cells.append(f"{db(place.nf_db)} / {db(place.available_db)} / {db(place.gmax_db)} / {db(place.matching_db)}")
            cells += [db(total), db(whole), db(total - whole)]
            rows.append(tuple(cells))
    return rows


def attempt_rows(study):
    rows = []
    for name, f in study.attempts.items():
        nf = {p: nf_at(f, p) for p in study.points}
        rows.append((name, at_points(nf, study.points), db(f.nf_max_db), db(f.s21_60g_db), db(f.s11_max_db),
                     db(f.mu_min[0], 3), db(f.pdc_mw)))
    return rows


def rail_rows(study):
    figures, entries = study.rail
    return [(ghz(frequency), db(total), db(nf_at(figures, frequency)), db(total - nf_at(figures, frequency)),
             db(figures.s21_db[frequency]), db(study.results["slow_hot"].s21_db[frequency]))
            for frequency, _, total in entries]


def shifted_rows(study):
    rows = []
    for factor, f in study.shifted.items():
        rows.append((f"{factor:g}", db(f.s21_60g_db), f"{db(f.peak[1])} at {ghz(f.peak[0])}", db(f.s21_droop_db),
                     db(f.nf_max_db), db(f.s11_max_db), db(f.mu_min[0], 3)))
    return rows


def planted_rows(study):
    rows = []
    for case, results in study.planted.items():
        for corner, f in results.items():
            failing = study.failed[case][corner]
            rows.append((case, corner, db(f.s21_60g_db), db(f.s21_droop_db), db(f.nf_max_db), db(f.s11_max_db),
                         db(f.mu_min[0], 3), " / ".join(f"{c * 1e3:.2f}" for c in f.currents),
                         ", ".join(failing) if failing else "none"))
    return rows


# plots

def footer(figure, run):
    figure.text(0.01, 0.01, f"made by make study-lna on commit {run}", fontsize=6, color="grey")


def sweep_plot(path, study, values, ylabel, title, low=None, high=None):
    figure, axes = plt.subplots(figsize=(5.6, 3.4))
    for corner, f in study.results.items():
        frequencies, data = values(f)
        axes.plot(np.array(frequencies) / 1e9, data, color=COLOURS[corner], label=corner)
    for edge in (57, 66):
        axes.axvline(edge, color="grey", lw=0.6, ls=":")
    if low is not None or high is not None:
        axes.set_xlim(low, high)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, study.commit)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def noise_plot(path, study):
    figure, axes = plt.subplots(figsize=(5.6, 3.4))
    for corner, f in study.results.items():
        colour = COLOURS[corner]
        axes.plot([x / 1e9 for x, _ in f.nf], [v for _, v in f.nf], color=colour, label=f"NF, {corner}")
        axes.plot([x / 1e9 for x, _ in f.nfmin], [v for _, v in f.nfmin], "--", color=colour, label=f"NFmin, {corner}")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB, source at 290 K")
    axes.set_title("LNA noise figure (.noise) and NFmin (.sp noise)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, study.commit)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def write(report, study):
    sweep_plot(report / "s21.png", study, lambda f: (f.wide.f, rf.magnitude_db(f.wide.s[:, 1, 0])), "S21 (dB)",
               "LNA S21, 1 to 200 GHz")
    sweep_plot(report / "s11.png", study, lambda f: (f.wide.f, rf.magnitude_db(f.wide.s[:, 0, 0])), "S11 (dB)",
               "LNA S11, 30 to 100 GHz", 30, 100)
    sweep_plot(report / "mu.png", study, lambda f: (f.wide.f, rf.edwards_sinsky_mu(f.wide)), "mu",
               "Edwards-Sinsky mu, 1 to 200 GHz")
    noise_plot(report / "noise.png", study)

    parts = [
        "# LNA study: tables",
        f"Generated by `make study-lna` (studies/lna) on commit {study.commit}, from {study.runs} ngspice run folders. "
        "Do not edit: run the study again.",
        "Noise figures are referred to a source at 290 K. S21 is the transducer gain between 50 ohm ports. mu and K "
        "are the least from 1 to 200 GHz, and the droop is S21's peak over 1 to 200 GHz less its least from 57 to "
        "66 GHz. The LNA's NF is from `.noise` with a noiseless source and load, its NFmin from `.sp` noise.",
        "## The LNA at the three corners",
        table(("corner", "S21 at 57 / 60 / 66 GHz (dB)", "S21 peak (dB at GHz)", "droop (dB)",
               "NF at 57 / 60 / 66 GHz (dB)", "NF, greatest (dB)", "S11, greatest (dB)", "S22, greatest (dB)",
               "mu (at GHz)", "K (at GHz)", "stage currents (mA)", "supply current (mA)", "DC power (mW)"),
              corner_rows(study)),
        "## Targets",
        table(("figure", "corner", "value", "target", ""), target_rows(study)),
        "## Each stage in its place",
        "The transducer gain of each stage between the source that the stages ahead present and the load that "
        "the stages after present, from each stage's S-parameters alone; its peak over 1 to 200 GHz. The last column "
        "is the least mu from 1 to 200 GHz of the stage alone between 50 ohm ports.",
        table(("corner", "stage", "peak at (GHz)", "peak (dB)", "at 57 / 60 / 66 GHz (dB)", "mu of the stage alone"),
              peak_rows(study)),
        "## Cascade budget against the whole chain",
        "Each stage: NF with the source it sees / available gain there / Gmax / matching factor Ga over Gmax, in dB. "
        "The budget is gamlay.noise's cascade of those; the chain's NF is the whole LNA's `.noise`.",
        table(("corner", "GHz", "stage 1", "stage 2", "stage 3", "budget (dB)", "chain (dB)", "budget - chain (dB)"),
              budget_rows(study)),
        "## The NF target at slow_hot",
        "The least LNA NF that stage 1 as drawn allows: stage 1's own NF in its place, then stage 2 at its NFmin "
        "behind stage 1's Gmax. "
        + ", ".join(f"{db(value)} dB at {ghz(frequency)} GHz" for frequency, value in study.floor) + ".",
        "The variants that the target was tried with, at slow_hot:",
        table(("variant", "NF at 57 / 60 / 66 GHz (dB)", "NF, greatest (dB)", "S21 at 60 GHz (dB)", "S11, greatest (dB)",
               "mu", "DC power (mW)"), attempt_rows(study)),
        "## The rail",
        "Each stage's RF bypass of the rail as one 25 um cmim (0.94 pF) instead of four of 30 um, at slow_hot: the "
        "cascade budget of the stages alone against the whole chain, and S21 against the design's.",
        table(("GHz", "budget (dB)", "chain (dB)", "budget - chain (dB)", "S21 (dB)", "S21 as drawn (dB)"),
              rail_rows(study)),
        "## Every peak moved by 5% at slow_hot",
        "Every coil and lead is resized so that its L is scaled by the factor, which moves each peak by its square root.",
        table(("L factor", "S21 at 60 GHz (dB)", "S21 peak (dB at GHz)", "droop (dB)", "NF, greatest (dB)",
               "S11, greatest (dB)", "mu"), shifted_rows(study)),
        "## Planted cases",
        "Each case against the binding rows of the specification (S21 at 60 GHz at least 15 dB, droop at most 3 dB, "
        "NF at most 6.5 dB, S11 at most -10 dB, mu above 1).",
        table(("case", "corner", "S21 at 60 GHz (dB)", "droop (dB)", "NF (dB)", "S11 (dB)", "mu", "stage currents (mA)",
               "rows failed"), planted_rows(study)),
        "## Floorplan sum",
        study.area.strip(),
    ]
    (report / "tables.md").write_text("\n\n".join(parts) + "\n")
