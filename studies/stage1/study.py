"""The stage-1 study: the input match, the output and the stabilising resistors of xschem/stage1.sch, then
the stage's figures at the three corners, its sensitivity to Le and Lin, and the case with half the core's
emitters.

Each step changes instance parameters of the netlisted stage and simulates bench.spice once for each
variant and corner, every run in a folder of its own with one thread. The choices are compared with the
values drawn in the schematic, and the figures of the report come from the schematic as drawn.

    python3 -m studies.stage1.study BUILD REPORT [--jobs N]
"""

import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from gamlay import ngspice, rf, sizing
from gamlay.inductor.coil import Inductor
from gamlay.inductor.model import Lead, Model
from gamlay.noise import cascade_nf_db
from studies import arguments
from studies.netlist import value_of, with_values
from studies.nfmin_sizing import study as nfmin
from studies.stage1 import summary

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).with_name("bench.spice")
STAGE = ROOT / "build" / "stages" / "stage1.spice"
MODELS = ROOT / "models" / "inductor.lib"
LIMITS = ROOT / "signoff" / "rx60.limits.toml"

CORNERS = ("typical", "slow_hot", "fast_cold")
DESIGN = "slow_hot"
CENTRE = "typical"
# the reference device is one emitter of the core's six, so the stage runs at six times the reference
MIRROR = 6
REFERENCE_CURRENT = 0.5e-3
DESIGN_CURRENT = MIRROR * REFERENCE_CURRENT

BAND = (57e9, 66e9)
POINTS = (57e9, 60e9, 66e9)
MATCH_FREQUENCY = 60e9
WIDE = (1e9, 200e9)
MATCH_OHM = 50.0

# targets at every corner, on the schematic
EXCESS_MAX_DB = 0.4
S11_MAX_DB = -12.0
MU_MIN = 1.1
CURRENT_TOLERANCE = 0.05
PEAK_MIN_DB = 10.0
EDGE_MIN_DB = 6.0

# the sweeps of each choice, in um; coils are drawn on 0.5 um steps of inner diameter
EMITTER_COILS = [16.5 + 1.0 * k for k in range(20)]
INPUT_COILS = [40.0 + 2.0 * k for k in range(31)]
FEED_COILS = [48.0 + 2.0 * k for k in range(27)]
OUTPUT_CAPS = [2.6 + 0.2 * k for k in range(11)]
DAMPING_WIDTHS = [2.5, 5.0, 10.0]
SHUNT_LENGTHS = [5.0, 10.0, 20.0, 40.0]
OUTPUT_LENGTHS = [1.0, 1.5, 2.0, 3.0]
STEP = 0.5
SENSITIVITY = (0.9, 1.1)

# stand-ins for stages 2 and 3 in the cascade budget, from the plan's noise paragraph
LATER_STAGES = ({"nf_db": 3.5, "gain_db": 6.0}, {"nf_db": 3.5, "gain_db": 6.0})


class StudyError(RuntimeError):
    pass


def corners():
    return ngspice.corners(LIMITS, CORNERS)


# the netlist and its variants

def stage_netlist():
    if not STAGE.is_file():
        raise StudyError(f"{STAGE} is missing; run `make stages`")
    return STAGE.read_text()


def with_emitters(netlist, nx):
    """netlist with both devices of the stage's core at nx emitters, the reference device unchanged."""
    text, count = re.subn(r"^(XQC[EB]1 .* npn13G2 Nx=)\d+$", lambda m: f"{m.group(1)}{nx}", netlist, flags=re.M)
    if count != 2:
        raise StudyError(f"found {count} devices of the core, not 2")
    return text


def um(value):
    return value * 1e-6


# inductances of a coil with its two leads

COILS = {"Le": ("XWe1", "XLe", "XWe2"), "Lin": ("XWin1", "XLin", "XWin2"), "Lc": ("XWc1", "XLc", "XWc2")}


def coil_model(netlist, instance, inner=None):
    width = value_of(netlist, instance, "w") * 1e6
    spacing = value_of(netlist, instance, "s") * 1e6
    turns = round(value_of(netlist, instance, "nr_r"))
    inner = value_of(netlist, instance, "d") * 1e6 if inner is None else inner
    return Model(width, spacing, inner, turns)


def lead_inductance(netlist, instance):
    return Lead(value_of(netlist, instance, "l") * 1e6, value_of(netlist, instance, "w") * 1e6).inductance


def path_inductance(netlist, name, inner=None):
    """The model's L of the coil at 60 GHz and Rosa's L of its two leads at DC, in H."""
    first, coil, last = COILS[name]
    leads = lead_inductance(netlist, first) + lead_inductance(netlist, last)
    return coil_model(netlist, coil, inner).inductance + leads


def scaled_inner(netlist, name, factor):
    """The coil's inner diameter in um that scales the inductance of coil and leads by factor."""
    return inner_for(netlist, name, factor * path_inductance(netlist, name), step=0.01)


def drawable(netlist, name, inner):
    """inner, if gamlay's Inductor record accepts it for that coil; else StudyError with the record's reason."""
    model = coil_model(netlist, COILS[name][1])
    try:
        Inductor(width=model.width, spacing=model.spacing, turns=model.turns, inner=round(inner, 2))
    except ValueError as error:
        raise StudyError(f"{name} with an inner diameter of {inner:.2f} um can't be drawn: {error}") from None
    return inner


# simulation

@dataclass
class Figures:
    corner: str
    collector: float
    emitter: float
    supply: float
    frequencies: list
    nf_db: list
    nfmin_db: list
    gamma_opt: list
    s11: list
    s21_db: dict
    s11_max: tuple
    nf_max: tuple
    excess_db: float
    peak: tuple
    mu_min: tuple
    k_min: tuple
    s22_max: tuple
    zin: complex


def run(job):
    """One ngspice run of bench.spice; returns the Figures of the variant at the corner."""
    folder, netlist, corner = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("*.txt")) + list(folder.glob("*.s2p")):
        stale.unlink()
    (folder / "stage.spice").write_text(netlist)
    (folder / "inductor.lib").write_text(MODELS.read_text())
    vdd, temp = corners()[corner]
    ngspice.run(BENCH.read_text(), folder, corner=corner, temp=temp, params={"vdd": vdd, "iref": REFERENCE_CURRENT})
    return read(folder, corner, temp)


def read(folder, corner, temp):
    bias = (folder / "bias.txt").read_text().split()
    if len(bias) != 3:
        raise StudyError(f"{folder}/bias.txt holds {bias!r}, not the collector, base and supply currents")
    collector, base, supply = (float(value) for value in bias)
    rows = rf.read_wrdata((folder / "band.txt").read_text(), 4, complex_values=True)
    band = rf.read_network(folder / "band.s2p")
    wide = rf.read_network(folder / "wide.s2p")

    frequencies = [frequency for frequency, _ in rows]
    nf = [rf.refer_sp_figure_db(rf.real_figure(f, values[:1]), temp) for f, values in rows]
    nfmin = [rf.refer_sp_figure_db(rf.real_figure(f, values[1:2]), temp) for f, values in rows]
    excess = max(a - b for a, b in zip(nf, nfmin))
    s11 = list(band.s[:, 0, 0])
    zin = rf.impedance(complex(s11[rf.sweep_index(band.f, MATCH_FREQUENCY)]))
    return Figures(
        corner=corner, collector=collector, emitter=collector + base, supply=supply, frequencies=frequencies, nf_db=nf, nfmin_db=nfmin,
        gamma_opt=[values[2] for _, values in rows], s11=s11,
        s21_db={f: rf.s21_db_at(band, f) for f in POINTS},
        s11_max=rf.greatest_s11_db(band, *BAND),
        nf_max=rf.greatest_nf_db([(f, [v[0]]) for f, v in rows], temp, *BAND),
        excess_db=excess, peak=rf.s21_peak(wide), mu_min=rf.least_mu(wide, *WIDE), k_min=rf.least_k(wide, *WIDE),
        s22_max=rf.greatest_s22_db(band, *BAND), zin=zin,
    )


class Runner:
    def __init__(self, build, jobs):
        self.build, self.jobs, self.count = build, jobs, 0

    def many(self, variants):
        """Figures of each (netlist, corner), in order."""
        jobs = []
        for netlist, corner in variants:
            jobs.append((self.build / "runs" / f"run{self.count}", netlist, corner))
            self.count += 1
        with ProcessPoolExecutor(self.jobs) as pool:
            return list(pool.map(run, jobs))

    def corners(self, netlist):
        return dict(zip(CORNERS, self.many([(netlist, corner) for corner in CORNERS])))


# the choices

def on_steps(value):
    return round(round(value / STEP) * STEP, 2)


def crossing(points, value, target):
    """The first x where value(item) passes through target, by linear interpolation over (x, item) points."""
    for (x1, item1), (x2, item2) in zip(points, points[1:]):
        a, b = value(item1) - target, value(item2) - target
        if a == 0:
            return x1
        if a * b < 0:
            return x1 + (x2 - x1) * a / (a - b)
    raise StudyError("the sweep does not pass through the target")


def tuned_entries(runner, netlist):
    """For each emitter coil of the sweep, the input coil that tunes out Im(Zin) at 60 GHz and Re(Zin) there.

    Returns (emitter inner, input inner, Re(Zin)) rows, each by linear interpolation over the input sweep.
    """
    grid = [(e, d) for e in EMITTER_COILS for d in INPUT_COILS]
    variants = [with_values(with_values(netlist, "XLe", d=um(e)), "XLin", d=um(d)) for e, d in grid]
    figures = runner.many([(v, DESIGN) for v in variants])
    rows = []
    for k, emitter in enumerate(EMITTER_COILS):
        sweep = figures[k * len(INPUT_COILS):(k + 1) * len(INPUT_COILS)]
        entry = crossing(list(zip(INPUT_COILS, sweep)), lambda f: f.zin.imag, 0.0)
        rows.append((emitter, entry, float(numpy.interp(entry, INPUT_COILS, [f.zin.real for f in sweep]))))
    return rows


def match_by_resistance(runner, netlist):
    """Le for Re(Zin) of 50 ohm at 60 GHz with Lin tuning out Im(Zin) there, both on the drawing steps.

    Where Re(Zin) never reaches 50 ohm over the sweep, the emitter coil that comes nearest is taken.
    """
    rows = tuned_entries(runner, netlist)
    emitters = [row[0] for row in rows]
    try:
        emitter = crossing([(row[0], row) for row in rows], lambda row: row[2], MATCH_OHM)
    except StudyError:
        emitter = min(rows, key=lambda row: abs(row[2] - MATCH_OHM))[0]
    entry = float(numpy.interp(emitter, emitters, [row[1] for row in rows]))
    netlist = with_values(netlist, "XLe", d=um(drawable(netlist, "Le", on_steps(emitter))))
    netlist = with_values(netlist, "XLin", d=um(drawable(netlist, "Lin", on_steps(entry))))
    return netlist, rows


def inner_for(netlist, name, inductance, step=STEP):
    """The coil's inner diameter in um, on steps of step, whose coil and leads have inductance."""
    low, high = 1.0, 400.0
    for _ in range(60):
        middle = (low + high) / 2
        if path_inductance(netlist, name, middle) < inductance:
            low = middle
        else:
            high = middle
    return drawable(netlist, name, round(round((low + high) / 2 / step) * step, 2))


def match_input(runner, netlist, ft):
    """Le of coil and leads at the hand value 50 ohm / omega_T, then the Lin that tunes out Im(Zin) best
    over the corners: the least of the greatest S11 over the band at the three corners, on 2 um steps and
    then on the drawing steps around the best."""
    emitter = inner_for(netlist, "Le", MATCH_OHM / (2 * math.pi * ft))
    netlist = with_values(netlist, "XLe", d=um(emitter))
    inner = worst_s11_least(runner, netlist, INPUT_COILS)
    inner = worst_s11_least(runner, netlist, [inner + STEP * k for k in range(-4, 5)])
    return with_values(netlist, "XLin", d=um(drawable(netlist, "Lin", inner)))


def worst_s11_least(runner, netlist, inners):
    variants = [(with_values(netlist, "XLin", d=um(d)), corner) for d in inners for corner in CORNERS]
    figures = runner.many(variants)
    worst = [max(f.s11_max[0] for f in figures[3 * k:3 * k + 3]) for k in range(len(inners))]
    return inners[worst.index(min(worst))]


def edge_margin(figures):
    """The lesser margin of the peak over 10 dB and of S21 at 66 GHz over 6 dB."""
    return min(figures.peak[1] - PEAK_MIN_DB, figures.s21_db[66e9] - EDGE_MIN_DB)


def choose_output(runner, netlist):
    """The feed coil and series cmim with the greatest margin on the gain targets at slow_hot."""
    grid = [(d, w) for d in FEED_COILS for w in OUTPUT_CAPS]
    variants = [with_values(with_values(netlist, "XLc", d=um(d)), "XCout", w=um(w), l=um(w)) for d, w in grid]
    results = list(zip(grid, runner.many([(v, DESIGN) for v in variants])))
    (inner, width), _ = max(results, key=lambda item: edge_margin(item[1]))
    netlist = with_values(with_values(netlist, "XLc", d=um(drawable(netlist, "Lc", inner))),
                          "XCout", w=um(width), l=um(width))
    return netlist, results


def with_resistors(netlist, damping, shunt, output):
    for k in range(1, 5):
        netlist = with_values(netlist, f"XRd{k}", w=um(damping))
    return with_values(with_values(netlist, "XRp", l=um(shunt)), "XRout", l=um(output))


def choose_resistors(runner, netlist):
    """The resistors that keep mu at 1.1 or more from 1 to 200 GHz at every corner, with the least LNA NF
    of the cascade budget at slow_hot at the band's worst point, which weighs stage 1's gain against its
    NF."""
    grid = [(d, s, o) for d in DAMPING_WIDTHS for s in SHUNT_LENGTHS for o in OUTPUT_LENGTHS]
    variants = [(with_resistors(netlist, *values), corner) for values in grid for corner in CORNERS]
    figures = runner.many(variants)
    results = []
    for index, values in enumerate(grid):
        by_corner = dict(zip(CORNERS, figures[3 * index:3 * index + 3]))
        results.append((values, by_corner))
    stable = [(values, by_corner) for values, by_corner in results
              if all(f.mu_min[0] >= MU_MIN for f in by_corner.values())]
    if not stable:
        raise StudyError(f"no resistor set keeps mu at {MU_MIN} or more at every corner")
    values, _ = min(stable, key=lambda item: cascade_worst(item[1][DESIGN]))
    return with_resistors(netlist, *values), results


CHOSEN = (("XLe", "d"), ("XLin", "d"), ("XLc", "d"), ("XCout", "w"), ("XRd1", "w"), ("XRp", "l"), ("XRout", "l"))


def judged_targets(results):
    """(corner, figure, value, met) of each stage target at each corner, the gain targets at DESIGN only."""
    rows = []
    for corner, f in results.items():
        error = f.collector / DESIGN_CURRENT - 1
        checks = [
            ("NF - NFmin", f"{f.excess_db:.2f} dB", f.excess_db <= EXCESS_MAX_DB),
            ("S11", f"{f.s11_max[0]:.1f} dB", f.s11_max[0] <= S11_MAX_DB),
            ("mu", f"{f.mu_min[0]:.3f}", f.mu_min[0] >= MU_MIN),
            ("collector current", f"{error * 100:+.1f}%", abs(error) <= CURRENT_TOLERANCE),
        ]
        if corner == DESIGN:
            checks += [("S21 peak", f"{f.peak[1]:.1f} dB", f.peak[1] >= PEAK_MIN_DB),
                       ("S21 at 66 GHz", f"{f.s21_db[66e9]:.1f} dB", f.s21_db[66e9] >= EDGE_MIN_DB)]
        rows += [(corner, name, value, met) for name, value, met in checks]
    return rows


# the hand value and the budget

def unity_frequency(runner, netlist, figures):
    """fT of the stage's core at its own collector current at slow_hot, from the sizing study's bench."""
    core = netlist[netlist.index(".subckt stage1_core"):]
    core = core[:core.index(".ends") + len(".ends")].replace("stage1_core", "cascode_core") + "\n"
    vdd, temp = corners()[DESIGN]
    folder = runner.build / "runs" / "ft"
    nx = int(re.search(r"XQCE1 .* npn13G2 Nx=(\d+)", core).group(1))
    # ngspice can't index a list of one, so the bench gets the current twice
    nfmin.simulate((folder, core, DESIGN, vdd, temp, [figures.emitter] * 2, [nfmin.NO_INDUCTOR] * 2))
    return sizing.read_run(folder, nx, temp, "schematic", DESIGN)[0].ft


def cascade_worst(figures):
    """The greatest LNA NF of the cascade budget at 57, 60 and 66 GHz, in dB."""
    return max(total for _, _, _, total in budget(figures))


def budget(figures):
    rows = []
    for frequency in POINTS:
        index = rf.sweep_index(figures.frequencies, frequency)
        stages = [{"nf_db": figures.nf_db[index], "gain_db": figures.s21_db[frequency]}, *LATER_STAGES]
        total = cascade_nf_db([s["nf_db"] for s in stages], [s["gain_db"] for s in stages], [0.0] * len(stages))
        rows.append((frequency, figures.nf_db[index], figures.s21_db[frequency], total))
    return rows


def main(argv=None):
    build, report, jobs = arguments("python3 -m studies.stage1.study", argv)
    runner = Runner(build, jobs)

    drawn = stage_netlist()
    first = runner.corners(drawn)
    ft = unity_frequency(runner, drawn, first[DESIGN])
    chosen = match_input(runner, drawn, ft)
    chosen, _ = choose_output(runner, chosen)
    chosen, resistors = choose_resistors(runner, chosen)
    chosen = match_input(runner, chosen, ft)
    chosen, output = choose_output(runner, chosen)

    # the match by Re(Zin) alone, for comparison
    by_resistance, match = match_by_resistance(runner, drawn)
    resistance = runner.corners(by_resistance)

    results = runner.corners(drawn)
    sensitivity = {}
    for name in ("Le", "Lin"):
        for factor in SENSITIVITY:
            variant = with_values(drawn, COILS[name][1], d=um(scaled_inner(drawn, name, factor)))
            sensitivity[(name, factor)] = runner.corners(variant)
    halved = runner.corners(with_emitters(drawn, 3))

    match = [(emitter, path_inductance(drawn, "Le", emitter), entry, path_inductance(drawn, "Lin", entry), ohms)
             for emitter, entry, ohms in match]
    output = [(values, figures, edge_margin(figures)) for values, figures in output]
    resistors = [(values, by_corner, cascade_worst(by_corner[DESIGN])) for values, by_corner in resistors]
    choices = [(instance, key, value_of(drawn, instance, key), value_of(chosen, instance, key))
               for instance, key in CHOSEN]
    summary.write(report, summary.Study(
        match=match, output=output, resistors=resistors, results=results, sensitivity=sensitivity, halved=halved, ft=ft,
        le=path_inductance(drawn, "Le"), lin=path_inductance(drawn, "Lin"), budget=budget(results[DESIGN]),
        resistance=resistance, resistance_le=path_inductance(by_resistance, "Le"),
        resistance_lin=path_inductance(by_resistance, "Lin"), choices=choices, targets=judged_targets(results),
        design=DESIGN, design_current=DESIGN_CURRENT, points=POINTS, runs=runner.count,
    ))
    return 0


if __name__ == "__main__":
    sys.exit(main())
