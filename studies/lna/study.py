"""The LNA study: the stagger-tuned LNA of xschem/lna.sch, each stage in its place, at the three corners."""

import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gamlay import chain, ngspice, rf
from gamlay.noise import cascade_nf_db
from gamlay.inductor.model import Lead, Model
from studies import arguments, run_name
from studies.lna import floorplan
from studies.netlist import value_of, with_line, with_values, without

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
LNA = ROOT / "build" / "stages" / "lna.spice"
MODELS = ROOT / "models" / "inductor.lib"
LIMITS = ROOT / "signoff" / "rx60.limits.toml"

CORNERS = ("typical", "slow_hot", "fast_cold")
DESIGN = "slow_hot"
STAGES = ("stage1", "stage2", "stage3")
# each stage's reference current, and the core's emitters over the reference device's one
REFERENCES = {"stage1": 0.5e-3, "stage2": 0.375e-3, "stage3": 0.40e-3}
MIRRORS = {"stage1": 6, "stage2": 4, "stage3": 6}

BAND = (57e9, 66e9)
POINTS = (57e9, 60e9, 66e9)
WIDE = (1e9, 200e9)
# every L scaled so that each peak moves by 5% down and up
SHIFTS = (1.108, 0.907)

# the design targets on the schematic, at slow_hot and at every corner
TARGETS = {
    "s21_60g_db": {"slow_hot": (18.0, None), "every": (15.0, None)},
    "s21_droop_db": {"slow_hot": (None, 2.0), "every": (None, 3.0)},
    "shifted_droop_db": {"slow_hot": (None, 3.0)},
    "nf_max_db": {"slow_hot": (None, 4.5), "every": (None, 6.5)},
    "s11_max_db": {"slow_hot": (None, -12.0), "every": (None, -10.0)},
    "mu_min": {"slow_hot": (1.1, None), "every": (1.0, None)},
    "pdc_mw": {"slow_hot": (None, 14.0)},
    "s21_60g_fast_db": {"fast_cold": (None, 25.0)},
}


class StudyError(RuntimeError):
    pass


# judging a figure

def meets(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def row_passes(value, low, high, row):
    # the specification's mu row means mu above 1, not equal to it
    if row == "mu_min":
        return value > low
    return meets(value, low, high)


def figure_of(figures, name):
    """The figure that a target or a row names, from a corner's Figures."""
    values = {
        "s21_60g_db": figures.s21_60g_db, "s21_60g_fast_db": figures.s21_60g_db,
        "s21_droop_db": figures.s21_droop_db, "nf_max_db": figures.nf_max_db, "s11_max_db": figures.s11_max_db,
        "mu_min": figures.mu_min[0], "pdc_mw": figures.pdc_mw,
    }
    return values[name]


def judged_targets(results, shifted):
    """(figure, corner, value, low, high, met) of every target, the peaks moved by 5% as their own figures."""
    rows = []
    for name, limits in TARGETS.items():
        for where, (low, high) in limits.items():
            for corner in (CORNERS if where == "every" else (where,)):
                if name == "shifted_droop_db":
                    for factor, figures in shifted.items():
                        value = figures.s21_droop_db
                        rows.append((f"{name}, L x {factor:g}", corner, value, low, high, meets(value, low, high)))
                    continue
                value = figure_of(results[corner], name)
                rows.append((name, corner, value, low, high, meets(value, low, high)))
    return rows


def failed_rows(figures, rows):
    """The binding rows, of (row, figure, min, max), that a corner's Figures fail."""
    return [row for row, name, low, high in rows if not row_passes(figure_of(figures, name), low, high, row)]


def corners():
    return ngspice.corners(LIMITS, CORNERS)


def binding_rows():
    """(row, figure, min, max) of each binding row of the LNA that a bench of this study prints."""
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    names = {"s21_60g": "s21_60g_db", "s21_flat": "s21_droop_db", "nf_band": "nf_max_db",
             "s11_band": "s11_max_db", "mu_min": "mu_min"}
    rows = []
    for spec in specs:
        if spec["name"] in names:
            rows.append((spec["name"], names[spec["name"]], spec.get("min"), spec.get("max")))
    if sorted(row for row, _, _, _ in rows) != sorted(names):
        raise StudyError(f"{LIMITS} must hold each of the rows {', '.join(names)} once")
    return rows


def lna_netlist():
    if not LNA.is_file():
        raise StudyError(f"{LNA} is missing; run `make lna`")
    return LNA.read_text()


# simulation

@dataclass
class Figures:
    corner: str
    currents: tuple
    supply: float
    pdc_mw: float
    band: object
    wide: object
    nf: list
    nfmin: list
    s21_db: dict
    s21_60g_db: float
    s21_droop_db: float
    s11_max_db: float
    s22_max_db: float
    nf_max_db: float
    peak: tuple
    mu_min: tuple
    k_min: tuple


@dataclass
class Stage:
    corner: str
    band: object
    wide: object
    noise: list


def prepare(folder, netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("*.txt")) + list(folder.glob("*.s2p")):
        stale.unlink()
    (folder / "lna.spice").write_text(netlist)
    (folder / "inductor.lib").write_text(MODELS.read_text())
    return folder


def references(currents=None):
    currents = {**REFERENCES, **(currents or {})}
    return {f"iref{k + 1}": currents[name] for k, name in enumerate(STAGES)}


def run_chain(job):
    """The LNA's bench and noise bench in one folder; returns its Figures.

    job is (folder, netlist, corner) or (folder, netlist, corner, {stage: reference current}) for currents
    other than the design's."""
    folder, netlist, corner, *currents = job
    folder = prepare(folder, netlist)
    vdd, temp = corners()[corner]
    params = {"vdd": vdd, **references(*currents)}
    ngspice.run((HERE / "bench.spice").read_text(), folder, corner=corner, temp=temp, params=params)
    ngspice.run((HERE / "noise.spice").read_text(), prepare(folder / "noise", netlist), corner=corner, temp=temp,
                params=params)
    return read_chain(folder, corner, vdd, temp)


def read_chain(folder, corner, vdd, temp):
    bias = (folder / "bias.txt").read_text().split()
    if len(bias) != 4:
        raise StudyError(f"{folder}/bias.txt holds {bias!r}, not three collector currents and the supply's")
    *currents, supply = rf.finite_numbers(" ".join(bias), 4, f"{folder}/bias.txt")
    rows = rf.read_wrdata((folder / "band.txt").read_text(), 4, complex_values=True)
    band = rf.read_network(folder / "band.s2p")
    wide = rf.read_network(folder / "wide.s2p")
    nf = rf.noise_figures((folder / "noise" / "noise.txt").read_text(), 50.0)
    nfmin = [(f, rf.refer_sp_figure_db(rf.real_figure(f, values[1:2]), temp)) for f, values in rows]
    return Figures(
        corner=corner, currents=tuple(currents), supply=supply, pdc_mw=supply * vdd * 1e3, band=band, wide=wide,
        nf=nf, nfmin=nfmin, s21_db={f: rf.s21_db_at(band, f) for f in POINTS}, s21_60g_db=rf.s21_db_at(band, 60e9),
        s21_droop_db=rf.s21_droop_db(wide, *BAND), s11_max_db=rf.greatest_s11_db(band, *BAND)[0],
        s22_max_db=rf.greatest_s22_db(band, *BAND)[0], nf_max_db=rf.greatest_noise_db(nf, *BAND)[0],
        peak=rf.s21_peak(wide), mu_min=rf.least_mu(wide, *WIDE), k_min=rf.least_k(wide, *WIDE),
    )


def run_stage(job):
    """One stage of the LNA alone; returns its Stage."""
    folder, netlist, corner, name = job
    folder = prepare(folder, netlist)
    vdd, temp = corners()[corner]
    deck = (HERE / "stage.spice").read_text().replace("STAGE", name)
    ngspice.run(deck, folder, corner=corner, temp=temp, params={"vdd": vdd, "iref": REFERENCES[name]})
    rows = rf.read_wrdata((folder / "band.txt").read_text(), 4, complex_values=True)
    noise = []
    for f, values in rows:
        nfmin = rf.refer_sp_figure_db(rf.real_figure(f, values[1:2]), temp)
        rn = rf.refer_sp_resistance(rf.real_figure(f, values[3:4]), temp)
        noise.append((f, chain.Noise(nfmin, rf.impedance(complex(values[2])), rn)))
    return Stage(corner, rf.read_network(folder / "band.s2p"), rf.read_network(folder / "wide.s2p"), noise)


class Runner:
    def __init__(self, build, jobs):
        self.build, self.jobs, self.count = build, jobs, 0

    def folder(self):
        self.count += 1
        return self.build / "runs" / f"run{self.count}"

    def chains(self, variants):
        """Figures of each (netlist, corner) or (netlist, corner, currents), in order."""
        jobs = [(self.folder(), *variant) for variant in variants]
        with ProcessPoolExecutor(self.jobs) as pool:
            return list(pool.map(run_chain, jobs))

    def corners(self, netlist, names=CORNERS):
        return dict(zip(names, self.chains([(netlist, corner) for corner in names])))

    def stages(self, netlist, names=CORNERS):
        """{corner: [Stage of each stage]}."""
        jobs = [(self.folder(), netlist, corner, stage) for corner in names for stage in STAGES]
        with ProcessPoolExecutor(self.jobs) as pool:
            results = list(pool.map(run_stage, jobs))
        return {corner: results[k * len(STAGES):(k + 1) * len(STAGES)] for k, corner in enumerate(names)}


# each stage in its place

def places_at(stages, frequency, with_noise=True):
    """gamlay.chain's places of the three stages at frequency, from the band or the wide sweep."""
    if with_noise:
        index = rf.sweep_index([f for f, _ in stages[0].noise], frequency)
        matrices = [stage.band.s[rf.sweep_index(stage.band.f, frequency)] for stage in stages]
        return chain.places(matrices, [stage.noise[index][1] for stage in stages])
    matrices = [stage.wide.s[rf.sweep_index(stage.wide.f, frequency)] for stage in stages]
    places = chain.in_place(matrices)
    return [chain.to_db(chain.transducer_gain(s, source, load)) for s, (source, load) in zip(matrices, places)]


def stage_peaks(stages, span=WIDE):
    """Each stage's transducer gain in its place over the wide sweep, (peak frequency, peak dB, gains at POINTS), and
    the least mu of the stage alone from 1 to 200 GHz, as (mu, frequency)."""
    frequencies = list(stages[0].wide.f)
    gains = [places_at(stages, f, with_noise=False) for f in frequencies]
    rows = []
    for k in range(len(STAGES)):
        column = [row[k] for row in gains]
        peak = max(range(len(column)), key=lambda i: (column[i], -i))
        alone = rf.least_mu(stages[k].wide, *span)
        rows.append((frequencies[peak], column[peak], {f: column[rf.sweep_index(frequencies, f)] for f in POINTS}, alone))
    return rows


def budget(stages):
    """(frequency, [Place of each stage], LNA NF by the cascade budget) at POINTS."""
    rows = []
    for frequency in POINTS:
        places = places_at(stages, frequency)
        rows.append((frequency, places, chain.budget(places)))
    return rows


def noise_floor(stages):
    """(frequency, dB) at POINTS of the least LNA NF that stage 1 as drawn allows: its own NF in place, and
    stage 2 at its NFmin behind stage 1's Gmax, the most that any load can take from stage 1."""
    rows = []
    for frequency in POINTS:
        first, _, _ = places_at(stages, frequency)
        index = rf.sweep_index([f for f, _ in stages[1].noise], frequency)
        second = stages[1].noise[index][1].nfmin_db
        rows.append((frequency, cascade_nf_db([first.nf_db, second], [first.gmax_db, 0.0], [0.0, 0.0])))
    return rows


# the peaks moved: every coil and lead scaled in L

def solve_length(function, target, low, high):
    for _ in range(80):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def scaled_inductances(netlist, factor):
    """netlist with every coil's inner diameter and every lead's length set for factor times its L."""
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 5 or not words[0].upper().startswith("X"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if words[4] == "inductor":
            w, s, d = (float(params[k]) * 1e6 for k in ("w", "s", "d"))
            turns = round(float(params["nr_r"]))
            target = factor * Model(w, s, d, turns).inductance
            inner = solve_length(lambda x: Model(w, s, x, turns).inductance, target, 1.0, 1000.0)
            lines[index] = line.replace(f"d={params['d']}", f"d={inner:.6g}e-6")
        elif words[4] == "lead":
            length, width = float(params["l"]) * 1e6, float(params["w"]) * 1e6
            target = factor * Lead(length, width).inductance
            new = solve_length(lambda x: Lead(x, width).inductance, target, 0.1, 1000.0)
            lines[index] = line.replace(f"l={params['l']}", f"l={new:.6g}e-6")
    return "\n".join(lines) + "\n"


# the planted cases

def degeneration_shorted(netlist):
    netlist = without(netlist, ["XWe1", "XLe", "XWe2"], block="stage1")
    return with_line(netlist, "Vshort e VSS 0", block="stage1")


def emitters_halved(netlist):
    for device in ("XQCE1", "XQCB1"):
        emitters = int(value_of(netlist, device, "Nx", block="stage1_core"))
        netlist = with_values(netlist, device, block="stage1_core", Nx=emitters // 2)
    return netlist


def bypass_open(netlist, stage):
    return without(netlist, ["xbypass", "XWb"], block=stage)


# variants of the design at slow_hot

def one_small_bypass(netlist):
    """Each stage's RF bypass of the rail as one 25 um cmim instead of four of 30 um."""
    for stage in STAGES:
        netlist = with_values(netlist, "XCrf1", block=stage, w=25e-6, l=25e-6)
        netlist = without(netlist, ["XCrf2", "XCrf3", "XCrf4"], block=stage)
    return netlist


def unloaded(netlist):
    """Stage 1 with no shunt resistor across its feed and no resistor at its output."""
    return without(netlist, ["XRp", "XRout", "XCl"], block="stage1")


STAGE1_MORE = {"stage1": 4e-3 / MIRRORS["stage1"]}


def attempts(netlist):
    """(name, netlist, currents) of the variants that the NF target was tried with."""
    return [
        ("as drawn", netlist, None),
        ("stage 1 output unloaded", unloaded(netlist), None),
        ("stage 1 at 4 mA", netlist, STAGE1_MORE),
        ("stage 1 at 4 mA and unloaded", unloaded(netlist), STAGE1_MORE),
    ]


def cases(netlist):
    rows = [("Le shorted", degeneration_shorted(netlist)), ("stage 1 emitters halved", emitters_halved(netlist))]
    rows += [(f"stage {k + 1} CB bypass removed", bypass_open(netlist, name)) for k, name in enumerate(STAGES)]
    return rows


def main(argv=None):
    # the plotting packages are installed for the studies only, so the unit tests of this module go without them
    from studies.lna import summary

    build, report, jobs = arguments("python3 -m studies.lna.study", argv)
    runner = Runner(build, jobs)
    drawn = lna_netlist()

    results = runner.corners(drawn)
    stages = runner.stages(drawn)
    peaks = {corner: stage_peaks(stages[corner]) for corner in CORNERS}
    budgets = {corner: budget(stages[corner]) for corner in ("typical", DESIGN)}
    shifted = {factor: runner.corners(scaled_inductances(drawn, factor), (DESIGN,))[DESIGN] for factor in SHIFTS}
    planted = {name: runner.corners(netlist) for name, netlist in cases(drawn)}
    floor = noise_floor(stages[DESIGN])
    tried = attempts(drawn)
    tried = dict(zip([name for name, _, _ in tried],
                     runner.chains([(netlist, DESIGN, currents) if currents else (netlist, DESIGN) for _, netlist, currents in tried])))
    small = one_small_bypass(drawn)
    rail = (runner.corners(small, (DESIGN,))[DESIGN], budget(runner.stages(small, (DESIGN,))[DESIGN]))
    plan = floorplan.floorplan_of(LNA, top="lna")
    area = floorplan.markdown(plan, floorplan.worst_coupling(plan))

    summary.write(report, summary.Study(
        results=results, peaks=peaks, budgets=budgets, shifted=shifted, planted=planted, area=area, floor=floor,
        attempts=tried, rail=rail, targets=judged_targets(results, shifted),
        failed={case: {corner: failed_rows(f, binding_rows()) for corner, f in runs.items()} for case, runs in planted.items()},
        stages=STAGES, mirrors=MIRRORS, references=REFERENCES,
        points=POINTS, runs=runner.count, commit=run_name(),
    ))
    return 0


if __name__ == "__main__":
    sys.exit(main())
