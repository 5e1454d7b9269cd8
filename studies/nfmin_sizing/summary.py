"""Tables and plots of the NFmin sizing study, written to its report folder."""

import dataclasses
import math
import statistics

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gamlay import sizing  # noqa: E402
from studies import run_name  # noqa: E402

PLOTTED = (2, 4, 6, 8, 10)
STYLE = {"slow_hot": "-", "typical": "--", "fast_cold": ":"}
CORNERS = tuple(STYLE)
GAIN_STAGES = {"stage 2": 1.5e-3, "stage 3": 3e-3}


def select(points, view="extracted", corner="slow_hot", nx=None):
    return [p for p in points
            if p.view == view and p.corner == corner and (nx is None or p.nx == nx)]


def same_bias(points, point, view, corner):
    return sizing.same_bias(points, dataclasses.replace(point, view=view, corner=corner))


# plots

def footer(figure, run):
    figure.text(0.01, 0.01, f"made by make study-nfmin on commit {run}", fontsize=6, color="grey")


def density_plot(path, bare, run):
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.3))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for nx, colour in zip(PLOTTED, colours):
        for corner, style in STYLE.items():
            points = sorted(select(bare, corner=corner, nx=nx), key=lambda p: p.density)
            density = [p.density for p in points]
            label = f"Nx={nx}" if corner == "slow_hot" else None
            axes[0].plot(density, [p.at(60e9).nfmin_db for p in points], style, color=colour, label=label)
            axes[1].plot(density, [p.at(60e9).zopt.real for p in points], style, color=colour)
            axes[2].plot(density, [p.at(66e9).gain_db for p in points], style, color=colour)
    titles = ("NFmin at 60 GHz (dB)", "Re(Zopt) at 60 GHz (ohm)", "maximum gain at 66 GHz (dB)")
    for axis, title in zip(axes, titles):
        axis.set_xscale("log")
        axis.set_xlabel("collector current density (mA/um2)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylim(0.8, 6)
    axes[1].axhline(50, color="grey", linewidth=0.8)
    axes[1].set_ylim(0, 250)
    axes[0].legend(fontsize=7)
    figure.suptitle("bare extracted cascode core, slow_hot solid, typical dashed, fast_cold dotted", fontsize=9)
    footer(figure, run)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def match_plot(path, degenerated, chosen, run):
    figure, axis = plt.subplots(figsize=(5.5, 3.5))
    for nx in range(3, 11):
        points = sorted(select(degenerated, nx=nx), key=lambda p: p.emitter_current)
        axis.plot([p.collector_current * 1e3 for p in points], [sizing.band_nf_db(p) for p in points],
                  "-o", markersize=2.5, label=f"Nx={nx}")
    axis.plot([chosen.collector_current * 1e3], [sizing.band_nf_db(chosen)], "k*", markersize=10)
    axis.set_xlabel("stage current (mA)")
    axis.set_ylabel("greatest NF, 57 to 66 GHz (dB)")
    axis.set_title("matched stage 1, extracted, slow_hot (Le, Lin lossless)", fontsize=9)
    axis.set_ylim(3.5, 4.6)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    footer(figure, run)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


# tables

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def stage1_rows(degenerated, chosen):
    rows = []
    for view in ("extracted", "schematic"):
        for corner in CORNERS:
            p = same_bias(degenerated, chosen, view, corner)
            rows.append([view, corner, f"{p.collector_current * 1e3:.2f}", f"{p.degeneration * 1e12:.1f}",
                         f"{sizing.input_inductance(p) * 1e12:.1f}",
                         *(f"{sizing.matched_nf_db(p, f):.2f}" for f in (57e9, 60e9, 66e9)),
                         *(f"{p.at(f).nfmin_db:.2f}" for f in (57e9, 60e9, 66e9)),
                         f"{p.at(60e9).zopt.real:.1f}{p.at(60e9).zopt.imag:+.1f}j",
                         f"{p.at(60e9).zin.real:.1f}{p.at(60e9).zin.imag:+.1f}j",
                         f"{p.at(66e9).gain_db:.1f} {p.at(66e9).gain_kind}"])
    return rows


def bare_rows(bare, chosen):
    rows = []
    for view in ("extracted", "schematic"):
        for corner in CORNERS:
            p = same_bias(bare, chosen, view, corner)
            for frequency in (57e9, 60e9, 66e9):
                f = p.at(frequency)
                rows.append([view, corner, f"{frequency / 1e9:g}", f"{f.nfmin_db:.2f}", f"{f.nf50_db:.2f}",
                             f"{f.zopt.real:.1f}{f.zopt.imag:+.1f}j", f"{f.rn:.1f}", f"{f.k:.2f}",
                             f"{f.gain_db:.1f} {f.gain_kind}", f"{p.ft / 1e9:.0f}"])
    return rows


def size_rows(degenerated):
    rows = []
    for nx, points in sizing.by_emitters(select(degenerated)).items():
        best = sizing.least(points, sizing.band_nf_db)
        low = sizing.frugal(points, sizing.band_nf_db)
        rows.append([nx, f"{sizing.band_nf_db(best):.2f}", f"{best.collector_current * 1e3:.2f}",
                     f"{sizing.band_nf_db(low):.2f}", f"{low.collector_current * 1e3:.2f}",
                     f"{low.degeneration * 1e12:.0f}", f"{sizing.input_inductance(low) * 1e12:.0f}",
                     f"{low.at(60e9).zopt.real:.1f}"])
    return rows


def gain_rows(bare, current):
    rows = []
    for p in sorted((p for p in select(bare) if math.isclose(p.emitter_current, current, rel_tol=sizing.CURRENT_TOLERANCE)),
                    key=lambda p: p.nx):
        f = p.at(66e9)
        typical = same_bias(bare, p, "extracted", "typical")
        cold = same_bias(bare, p, "extracted", "fast_cold")
        rows.append([p.nx, f"{p.density:.1f}", f"{f.gain_db:.1f} {f.gain_kind}",
                     f"{typical.at(66e9).gain_db:.1f}", f"{cold.at(66e9).gain_db:.1f}",
                     f"{p.ft / 1e9:.0f}", f"{typical.ft / 1e9:.0f}", f"{cold.ft / 1e9:.0f}",
                     f"{f.nfmin_db:.2f}", f"{p.at(60e9).zin.real:.0f}{p.at(60e9).zin.imag:+.0f}j"])
    return rows


def extreme_rows(bare):
    rows = []
    for view in ("extracted", "schematic"):
        for corner in CORNERS:
            points = select(bare, view, corner)
            best = sizing.least(points, lambda p: p.at(60e9).nfmin_db)
            limit = best.at(60e9).nfmin_db + sizing.WINDOW_DB
            window = [p.density for p in points if p.at(60e9).nfmin_db <= limit]
            fastest = sizing.greatest(points, lambda p: p.ft)
            rows.append([view, corner, f"{best.at(60e9).nfmin_db:.2f}", best.nx, f"{best.density:.1f}",
                         f"{min(window):.1f} to {max(window):.1f}", f"{fastest.ft / 1e9:.0f}", fastest.nx,
                         f"{fastest.density:.1f}"])
    return rows


def zopt_rows(bare, degenerated, current=3e-3):
    rows = []
    for nx in sorted({p.nx for p in bare}):
        cells = [nx]
        for points, view in ((bare, "schematic"), (bare, "extracted"), (degenerated, "schematic"),
                             (degenerated, "extracted")):
            p = [q for q in select(points, view, "slow_hot", nx)
                 if math.isclose(q.emitter_current, current, rel_tol=sizing.CURRENT_TOLERANCE)][0]
            cells.append(f"{p.at(60e9).zopt.real:.1f}")
        rows.append(cells)
    return rows


def matrix_rows(points, figure):
    rows = []
    for nx, group in sizing.by_emitters(points).items():
        rows.append([nx] + [figure(p) for p in sorted(group, key=lambda p: p.emitter_current)])
    return rows


def write(report, bare, degenerated, ratios):
    run = run_name()
    chosen = sizing.noise_stage(select(degenerated), select(bare))
    gain = {stage: sizing.gain_stage(select(bare), current) for stage, current in GAIN_STAGES.items()}

    density_plot(report / "density.png", bare, run)
    match_plot(report / "match.png", degenerated, chosen, run)

    sections = [
        "# NFmin sizing study: tables",
        f"Generated by `make study-nfmin` (studies/nfmin_sizing) on commit {run}. Do not edit: run the study again.",
        "Noise figures are referred to a source at 290 K. The maximum gain is MAG where K > 1, else MSG.",
        "## Choice",
        table(["stage", "Nx", "current (mA)", "rule"], [
            ["1", chosen.nx, f"{chosen.collector_current * 1e3:.2f}",
             f"least current with the band NF matched at 60 GHz within {sizing.WINDOW_DB} dB of the least, "
             f"bare core's maximum gain at 60 GHz at least {sizing.GAIN_FLOOR_DB:g} dB"],
            *[[stage[-1], p.nx, f"{p.collector_current * 1e3:.2f}", "greatest maximum gain at 66 GHz"]
              for stage, p in gain.items()],
        ]),
        "## Bare core: least NFmin at 60 GHz and peak fT",
        f"The window is the density range of the points within {sizing.WINDOW_DB} dB of the least NFmin.",
        table(["view", "corner", "least NFmin (dB)", "Nx", "at (mA/um2)", "window (mA/um2)", "peak fT (GHz)",
               "Nx", "at (mA/um2)"], extreme_rows(bare)),
        "## Re(Zopt) at 60 GHz, 3 mA forced, slow_hot",
        "Degenerated means with the Le that sets Re(Zin) to 50 ohm at 60 GHz.",
        table(["Nx", "bare schematic", "bare extracted", "degenerated schematic", "degenerated extracted"],
              zopt_rows(bare, degenerated)),
        "## Stage 1 matched: band NF against stage current, extracted, slow_hot",
        "The greatest NF from 57 to 66 GHz, in dB, with Le and a lossless Lin that match the input at 60 GHz.",
        table(["Nx"] + [f"{c * 1e3:g} mA" for c in sorted({p.emitter_current for p in select(degenerated)})],
              matrix_rows(select(degenerated), lambda p: f"{sizing.band_nf_db(p):.2f}")),
        "## Bare core: fT at the stage currents, extracted, slow_hot",
        "fT in GHz.",
        table(["Nx"] + [f"{c * 1e3:g} mA" for c in sorted({p.emitter_current for p in select(degenerated)})],
              matrix_rows([same_bias(bare, p, "extracted", "slow_hot") for p in select(degenerated)],
                          lambda p: f"{p.ft / 1e9:.0f}")),
        "## Stage 1 matched: each emitter count, extracted, slow_hot",
        "Le sets Re(Zin) to 50 ohm at 60 GHz and a lossless Lin tunes out Im(Zin) there. "
        "The band NF is the greatest from 57 to 66 GHz. "
        f"Over all {len(ratios)} degenerated points, Le is {statistics.median(ratios):.2f} times the hand value "
        f"50 ohm / omega_T at the median (from {min(ratios):.2f} to {max(ratios):.2f}).",
        table(["Nx", "least band NF (dB)", "at (mA)", f"band NF within {sizing.WINDOW_DB} dB (dB)",
               "at (mA)", "Le (pH)", "Lin (pH)", "Re(Zopt) 60 GHz"], size_rows(degenerated)),
        f"## Stage 1 matched at Nx={chosen.nx} and {chosen.emitter_current * 1e3:g} mA forced",
        table(["view", "corner", "Ic (mA)", "Le (pH)", "Lin (pH)", "NF 57", "NF 60", "NF 66",
               "NFmin 57", "NFmin 60", "NFmin 66", "Zopt 60 GHz", "Zin 60 GHz", "gain 66 GHz (dB)"],
              stage1_rows(degenerated, chosen)),
        f"## Bare core at Nx={chosen.nx} and {chosen.emitter_current * 1e3:g} mA forced",
        table(["view", "corner", "GHz", "NFmin (dB)", "NF 50 ohm (dB)", "Zopt (ohm)", "Rn (ohm)", "K",
               "gain (dB)", "fT (GHz)"], bare_rows(bare, chosen)),
    ]
    for stage, current in GAIN_STAGES.items():
        sections += [
            f"## {stage.capitalize()}: bare core at {current * 1e3:g} mA forced, extracted",
            table(["Nx", "density (mA/um2)", "gain 66 GHz slow_hot (dB)", "typical (dB)", "fast_cold (dB)",
                   "fT slow_hot (GHz)", "typical (GHz)", "fast_cold (GHz)", "NFmin 66 GHz slow_hot (dB)",
                   "Zin 60 GHz slow_hot"],
                  gain_rows(bare, current)),
        ]
    (report / "tables.md").write_text("\n\n".join(sections) + "\n")
    print(f"stage 1: Nx={chosen.nx} at {chosen.collector_current * 1e3:.2f} mA, "
          f"band NF {sizing.band_nf_db(chosen):.2f} dB at slow_hot")
    for stage, p in gain.items():
        print(f"{stage}: Nx={p.nx} at {p.collector_current * 1e3:.2f} mA, "
              f"gain {p.at(66e9).gain_db:.1f} dB at 66 GHz and slow_hot")
