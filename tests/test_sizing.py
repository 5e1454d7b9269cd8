import dataclasses
import math
import shutil
from pathlib import Path

import pytest

from gamlay import sizing
from gamlay.ngspice import run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "studies" / "nfmin_sizing" / "bench.spice"
CORE = """.subckt cascode_core C BCB BCE E SUB
XQCE1 MID BCE E SUB npn13G2 Nx=8
XQCB1 C BCB MID SUB npn13G2 Nx=8
.ends
"""


def figures(nfmin=3.0, zopt=complex(50, 40), rn=30.0, zin=complex(50, -40), gain=24.0):
    return sizing.Figures(nf50_db=nfmin + 0.5, nfmin_db=nfmin, zopt=zopt, rn=rn, zin=zin, k=0.5,
                          gain_db=gain, gain_kind="MSG")


def point(nx=8, current=3e-3, view="extracted", corner="slow_hot", **values):
    band = {frequency: figures(**values) for frequency in sizing.BAND}
    return sizing.Point(view, corner, nx, current, current * 0.99, 50e-12, 150e9, band)


def nfmin(p):
    return p.at(60e9).nfmin_db


def gain(p):
    return p.at(66e9).gain_db


# least and greatest

def test_least_and_greatest_in_either_order():
    low, high = point(nx=6, nfmin=3.1, gain=22), point(nx=8, nfmin=3.3, gain=25)
    for points in ([low, high], [high, low]):
        assert sizing.least(points, nfmin) is low
        assert sizing.greatest(points, gain) is high


def test_a_tie_takes_the_least_current_then_the_fewest_emitters():
    small, large = point(nx=6), point(nx=8)
    cheap = point(nx=10, current=2e-3)
    for points in ([small, large], [large, small]):
        assert sizing.least(points, nfmin) is small
        assert sizing.greatest(points, gain) is small
    for points in ([small, large, cheap], [cheap, large, small]):
        assert sizing.least(points, nfmin) is cheap
        assert sizing.greatest(points, gain) is cheap


def test_no_point_or_a_garbled_figure_fails():
    for pick in (sizing.least, sizing.greatest):
        with pytest.raises(sizing.SizingError):
            pick([], nfmin)
        with pytest.raises(sizing.SizingError):
            pick([point(), point(nfmin=float("nan"))], nfmin)
        with pytest.raises(sizing.SizingError):
            pick([point()], lambda p: None)


# the stage-1 rule

def matched(nx, current, nfmin, gain=25.0):
    """A point whose source, tuned by Lin at 60 GHz, sits on Zopt there."""
    return point(nx=nx, current=current, nfmin=nfmin, gain=gain)


def test_matched_noise_figure_is_nfmin_where_the_tuned_source_is_zopt():
    p = matched(8, 3e-3, 3.2)
    assert sizing.input_inductance(p) == pytest.approx(40 / (2 * math.pi * 60e9))
    assert sizing.matched_nf_db(p, 60e9) == pytest.approx(3.2)
    assert sizing.matched_nf_db(p, 66e9) > sizing.matched_nf_db(p, 57e9) > 3.2
    assert sizing.band_nf_db(p) == sizing.matched_nf_db(p, 66e9)


def test_band_noise_figure_is_the_greatest_in_either_order():
    rising = point()
    falling = dataclasses.replace(rising, figures={
        frequency: figures(nfmin=3.0 + (66e9 - frequency) / 1e9) for frequency in sizing.BAND})
    assert sizing.band_nf_db(falling) == sizing.matched_nf_db(falling, 57e9)
    assert sizing.band_nf_db(falling) > sizing.matched_nf_db(falling, 66e9)
    assert sizing.band_nf_db(rising) == sizing.matched_nf_db(rising, 66e9)
    assert sizing.band_nf_db(rising) > sizing.matched_nf_db(rising, 57e9)


def test_an_inductive_input_has_no_series_inductor():
    for zin in (complex(50, 0), complex(50, 5)):
        with pytest.raises(sizing.SizingError):
            sizing.input_inductance(point(zin=zin))


def test_frugal_takes_the_least_current_within_the_window():
    best = matched(8, 5e-3, 3.00)
    inside = matched(6, 3e-3, 3.09)
    outside = matched(6, 2.5e-3, 3.11)
    rival = matched(7, 3e-3, 3.05)
    for points in ([best, inside, outside, rival], [rival, outside, inside, best]):
        assert sizing.frugal(points, nfmin) is rival
    assert sizing.frugal([best, inside, outside], nfmin) is inside


def test_noise_stage_keeps_to_the_gain_floor():
    low_gain = matched(6, 2.5e-3, 3.05)
    enough = matched(6, 3e-3, 3.06)
    degenerated = [low_gain, enough]
    bare = [dataclasses.replace(low_gain, figures={f: figures(gain=23.99) for f in sizing.BAND}),
            dataclasses.replace(enough, figures={f: figures(gain=24.0) for f in sizing.BAND})]
    assert sizing.noise_stage(degenerated, bare) is enough
    assert sizing.noise_stage(degenerated, bare, floor=23.9) is low_gain
    with pytest.raises(sizing.SizingError):
        sizing.noise_stage(degenerated, bare, floor=24.01)
    with pytest.raises(sizing.SizingError):
        sizing.noise_stage(degenerated, bare[:1])


def test_gain_stage_takes_the_greatest_gain_at_its_current():
    small, large = point(nx=2, current=1.5e-3, gain=25), point(nx=4, current=1.5e-3, gain=23)
    other = point(nx=6, current=3e-3, gain=30)
    for points in ([small, large, other], [other, large, small]):
        assert sizing.gain_stage(points, 1.5e-3) is small
    with pytest.raises(sizing.SizingError):
        sizing.gain_stage([small, large], 2e-3)


# reading a run of the study's bench

@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    (folder / "core.spice").write_text(CORE)
    (folder / "points.spice").write_text(
        ".control\ncompose currents values 2e-3 4e-3\ncompose inductances values 1e-18 60e-12\n.endc\n")
    run(BENCH.read_text(), folder, corner="slow_hot", temp=85, params={"vdd": 1.71})
    return folder


def test_a_bench_run_reads_back(bench_run):
    bare, degenerated = sizing.read_run(bench_run, 8, 85, "schematic", "slow_hot")
    assert bare.emitter_current == pytest.approx(2e-3)
    assert bare.collector_current == pytest.approx(2e-3, rel=0.01)
    assert degenerated.degeneration == pytest.approx(60e-12)
    assert bare.density == pytest.approx(bare.collector_current * 1e3 / (8 * 0.063))
    assert 50e9 < bare.ft < 300e9
    at_60 = bare.at(60e9)
    assert 2.5 < at_60.nfmin_db < at_60.nf50_db < 6
    assert at_60.zopt.real > 0 and at_60.rn > 0
    # the emitter inductor raises Re(Zin) toward omega_T Le
    assert degenerated.at(60e9).zin.real > bare.at(60e9).zin.real + 20


def garble(source, target, name, text):
    shutil.copytree(source, target)
    path = target / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text(path.read_text()))
    return target


GARBLED = {
    "no-bias": ("bias.txt", None),
    "no-band": ("band_1.txt", None),
    "no-h21": ("h21_0.txt", None),
    "empty-bias": ("bias.txt", lambda text: ""),
    "short-bias-line": ("bias.txt", lambda text: text.replace(" 1E-18", "")),
    "bias-out-of-order": ("bias.txt", lambda text: "\n".join(reversed(text.splitlines()))),
    "word-in-band": ("band_0.txt", lambda text: text.replace("e+10", "GHz", 1)),
    "band-without-66-ghz": ("band_0.txt", lambda text: "\n".join(text.splitlines()[:-1])),
    "empty-h21": ("h21_1.txt", lambda text: ""),
    "h21-never-below-1": ("h21_0.txt", lambda text: "\n".join(text.splitlines()[:5])),
}


@pytest.mark.parametrize("case", GARBLED)
def test_a_garbled_or_missing_run_fails(bench_run, tmp_path, case):
    name, text = GARBLED[case]
    folder = garble(bench_run, tmp_path / case, name, text)
    with pytest.raises(sizing.SizingError):
        sizing.read_run(folder, 8, 85, "schematic", "slow_hot")
