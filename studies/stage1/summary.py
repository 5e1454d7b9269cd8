"""Tables and plots of the stage-1 study, into its report folder."""

from dataclasses import dataclass

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

from studies import run_name  # noqa: E402
from studies.nfmin_sizing.summary import table  # noqa: E402


@dataclass
class Study:
    match: list
    output: list
    resistors: list
    results: dict
    sensitivity: dict
    halved: dict
    ft: float
    le: float
    lin: float
    budget: list
    resistance: dict
    resistance_le: float
    resistance_lin: float
    choices: list
    targets: list
    design: str
    design_current: float
    points: tuple
    runs: int


def db(value, digits=2):
    return f"{value:.{digits}f}"


def ghz(frequency):
    return f"{frequency / 1e9:g}"


def footer(figure, run):
    figure.text(0.01, 0.01, f"made by make study-stage1 on commit {run}", fontsize=6, color="grey")


# tables

def choice_rows(study):
    return [(instance, key, f"{drawn * 1e6:g} um", f"{chosen * 1e6:g} um", "yes" if drawn == chosen else "no")
            for instance, key, drawn, chosen in study.choices]


def match_rows(study):
    return [(f"{emitter:g}", f"{le * 1e12:.1f}", f"{entry:.2f}", f"{lin * 1e12:.1f}", db(resistance, 1))
            for emitter, le, entry, lin, resistance in study.match]


def output_rows(study):
    best = sorted(study.output, key=lambda item: -item[2])[:8]
    return [(f"{d:g}", f"{w:g}", db(f.peak[1], 1), ghz(f.peak[0]), db(f.s21_db[66e9], 1), db(margin))
            for (d, w), f, margin in best]


def resistor_rows(study):
    rows = []
    for (damping, shunt, output), by_corner, lna_nf in study.resistors:
        least = min(by_corner.values(), key=lambda f: f.mu_min[0])
        design = by_corner[study.design]
        rows.append((f"{damping:g}", f"{shunt:g}", f"{output:g}", f"{least.mu_min[0]:.3f}", least.corner,
                     ghz(least.mu_min[1]), db(design.s21_db[60e9]), db(design.nf_max[0]), db(lna_nf)))
    return rows


def s11_db(figures, frequency):
    return 20 * np.log10(abs(figures.s11[figures.frequencies.index(frequency)]))


def corner_rows(results, study):
    rows = []
    points = study.points
    for corner, f in results.items():
        error = f.collector / study.design_current - 1
        rows.append((
            corner, " / ".join(db(f.nf_db[f.frequencies.index(p)]) for p in points),
            " / ".join(db(f.nfmin_db[f.frequencies.index(p)]) for p in points), db(f.excess_db),
            " / ".join(db(s11_db(f, p), 1) for p in points), f"{db(f.s11_max[0], 1)} at {ghz(f.s11_max[1])}",
            " / ".join(db(f.s21_db[p], 1) for p in points),
            f"{db(f.peak[1], 1)} at {ghz(f.peak[0])}", f"{f.k_min[0]:.2f}", f"{f.mu_min[0]:.3f} at {ghz(f.mu_min[1])}",
            f"{f.collector * 1e3:.3f} ({error * 100:+.1f}%)", f"{f.supply * 1e3:.2f}",
        ))
    return rows


def target_rows(study):
    return [(corner, name, value, "met" if met else "missed") for corner, name, value, met in study.targets]


def sensitivity_rows(study):
    rows = []
    for (name, factor), by_corner in study.sensitivity.items():
        for corner, f in by_corner.items():
            rows.append((name, f"{factor:g}", corner, db(f.nf_max[0]), db(f.excess_db), db(f.s11_max[0], 1),
                         db(f.s21_db[60e9], 1)))
    return rows


def halved_rows(study):
    rows = []
    for corner, f in study.halved.items():
        whole = study.results[corner]
        rows.append((corner, f"{db(f.nf_max[0])} ({db(whole.nf_max[0])})",
                     f"{db(f.s21_db[60e9], 1)} ({db(whole.s21_db[60e9], 1)})",
                     f"{db(f.s11_max[0], 1)} ({db(whole.s11_max[0], 1)})",
                     f"{f.mu_min[0]:.3f} ({whole.mu_min[0]:.3f})",
                     f"{db(f.peak[1], 1)} at {ghz(f.peak[0])} ({db(whole.peak[1], 1)} at {ghz(whole.peak[0])})",
                     f"{f.collector * 1e3:.3f} ({whole.collector * 1e3:.3f})"))
    return rows


def budget_rows(study):
    return [(ghz(frequency), db(nf), db(gain, 1), db(total)) for frequency, nf, gain, total in study.budget]


# plots

def smith_plot(path, study, run):
    results = study.results
    figure, axes = plt.subplots(figsize=(5.2, 5.2))
    skrf.plotting.smith(ax=axes, draw_labels=True)
    for (corner, f), colour in zip(results.items(), ("C0", "C1", "C2")):
        s11 = np.array(f.s11)
        axes.plot(s11.real, s11.imag, color=colour, label=f"S11, {corner}")
        for frequency, marker in zip(study.points, ("o", "s", "^")):
            gamma = f.gamma_opt[f.frequencies.index(frequency)]
            axes.plot(gamma.real, gamma.imag, marker, color=colour, fillstyle="none",
                      label=f"Gamma_opt at {ghz(frequency)} GHz" if corner == study.design else None)
    axes.legend(fontsize=6, loc="lower left")
    axes.set_title("S11 from 57 to 66 GHz, and Gamma_opt", fontsize=9)
    footer(figure, run)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def noise_plot(path, results, run):
    figure, axes = plt.subplots(figsize=(5.6, 3.6))
    for (corner, f), colour in zip(results.items(), ("C0", "C1", "C2")):
        frequencies = np.array(f.frequencies) / 1e9
        axes.plot(frequencies, f.nf_db, color=colour, label=f"NF, {corner}")
        axes.plot(frequencies, f.nfmin_db, "--", color=colour, label=f"NFmin, {corner}")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB, source at 290 K")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, run)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def write(report, study):
    run = run_name()
    smith_plot(report / "smith.png", study, run)
    noise_plot(report / "noise.png", study.results, run)
    hand = 2 * np.pi * study.ft * study.le
    design = study.results[study.design]
    parts = [
        "# Stage-1 study: tables",
        f"Generated by `make study-stage1` (studies/stage1) on commit {run}, from {study.runs} ngspice runs. "
        "Do not edit: run the study again.",
        "Noise figures are referred to a source at 290 K. S21 is the transducer gain between 50 ohm ports. "
        "mu and K are the least from 1 to 200 GHz.",
        "## The schematic against the study's choice",
        table(("instance", "value", "drawn", "chosen", "same"), choice_rows(study)),
        "## Results of the schematic as drawn",
        table(("corner", "NF at 57 / 60 / 66 GHz (dB)", "NFmin (dB)", "NF - NFmin, greatest (dB)",
               "S11 at 57 / 60 / 66 GHz (dB)", "S11, greatest (dB at GHz)", "S21 at 57 / 60 / 66 GHz (dB)",
               "S21 peak (dB at GHz)", "K",
               "mu (at GHz)", "collector current (mA)", "supply current (mA)"), corner_rows(study.results, study)),
        "## Targets",
        table(("corner", "figure", "value", "target"), target_rows(study)),
        "## The input match at slow_hot",
        f"Le of coil and leads {study.le * 1e12:.1f} pH and Lin {study.lin * 1e12:.1f} pH as drawn. "
        f"fT of the core at {design.collector * 1e3:.3f} mA is {study.ft / 1e9:.1f} GHz, so omega_T Le is "
        f"{hand:.1f} ohm against Re(Zin) of {design.zin.real:.1f} ohm at 60 GHz.",
        "For each emitter coil, the input coil that tunes out Im(Zin) at 60 GHz, and Re(Zin) there.",
        table(("Le inner diameter (um)", "Le with leads (pH)", "Lin inner diameter (um)", "Lin with leads (pH)",
               "Re(Zin) (ohm)"), match_rows(study)),
        f"The match by Re(Zin) alone takes Le of {study.resistance_le * 1e12:.1f} pH and "
        f"Lin of {study.resistance_lin * 1e12:.1f} pH, with the rest as drawn:",
        table(("corner", "NF at 57 / 60 / 66 GHz (dB)", "NFmin (dB)", "NF - NFmin, greatest (dB)",
               "S11 at 57 / 60 / 66 GHz (dB)", "S11, greatest (dB at GHz)", "S21 at 57 / 60 / 66 GHz (dB)",
               "S21 peak (dB at GHz)", "K",
               "mu (at GHz)", "collector current (mA)", "supply current (mA)"), corner_rows(study.resistance, study)),
        "## The output at slow_hot, best eight",
        table(("feed coil inner diameter (um)", "cmim side (um)", "S21 peak (dB)", "at (GHz)", "S21 at 66 GHz (dB)",
               "margin (dB)"), output_rows(study)),
        "## The stabilising resistors",
        table(("damping rppd width (um)", "shunt rppd length (um)", "output rppd length (um)", "least mu", "corner",
               "at (GHz)", "S21 at 60 GHz, slow_hot (dB)", "NF greatest, slow_hot (dB)",
               "LNA NF of the budget, greatest, slow_hot (dB)"), resistor_rows(study)),
        "## Le and Lin moved by 10%",
        table(("coil", "factor", "corner", "NF greatest (dB)", "NF - NFmin (dB)", "S11 greatest (dB)",
               "S21 at 60 GHz (dB)"), sensitivity_rows(study)),
        "## Half the core's emitters, the reference device unchanged (the whole stage in brackets)",
        table(("corner", "NF greatest (dB)", "S21 at 60 GHz (dB)", "S11 greatest (dB)", "mu", "S21 peak (dB at GHz)",
               "collector current (mA)"), halved_rows(study)),
        "## Cascade budget at slow_hot",
        "Stages 2 and 3 are taken as NF 3.5 dB and 6 dB of gain each, and every stage as matched.",
        table(("frequency (GHz)", "stage-1 NF (dB)", "stage-1 S21 (dB)", "LNA NF (dB)"), budget_rows(study)),
    ]
    (report / "tables.md").write_text("\n\n".join(parts) + "\n")
