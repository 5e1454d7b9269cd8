import math
from pathlib import Path

import pytest

from gamlay import rf
from gamlay.ngspice import run

CASES = Path(__file__).resolve().parent / "cases"
BAND = [57e9, 60e9, 66e9]


def simulate(tmp_path, deck, temp, **params):
    folder = tmp_path / f"{deck}_{temp}"
    run((CASES / f"{deck}.spice").read_text(), folder, corner="slow_hot", temp=temp, params=params)
    return folder


# the matched 3.01 dB pad: F = 1 + (L - 1) T / 290 K with L = 2

@pytest.mark.parametrize("temp, expected", [(85, 3.49), (-40, 2.56), (27, 3.09)])
def test_pad_reads_its_noise_figure_at_290_k(tmp_path, temp, expected):
    folder = simulate(tmp_path, "pad_noise", temp)
    figures = rf.noise_figures((folder / "pad_noise.txt").read_text(), 50.0)
    assert len(figures) == 10
    for _, figure in figures:
        assert figure == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("temp, expected", [(85, 3.49), (-40, 2.56), (27, 3.09)])
def test_pad_sp_noise_figure_referred_to_290_k(tmp_path, temp, expected):
    folder = simulate(tmp_path, "pad_sp", temp)
    rows = rf.read_wrdata((folder / "pad_sp.txt").read_text(), 1, complex_values=True)
    for _, (figure,) in rows:
        assert figure.real == pytest.approx(3.0103, abs=0.001)
        assert rf.refer_sp_figure_db(figure.real, temp) == pytest.approx(expected, abs=0.05)


def test_pad_hand_value():
    for temp, expected in [(85, 3.493), (-40, 2.562), (27, 3.086)]:
        factor = 1 + (2 - 1) * (temp + 273.15) / 290
        assert 10 * math.log10(factor) == pytest.approx(expected, abs=0.001)
        assert rf.refer_sp_figure_db(10 * math.log10(2), temp) == pytest.approx(expected, abs=0.001)


# the second simulation: .sp noise against .noise on the cascode core

def cascode(tmp_path, temp, lin):
    """The .noise figures by frequency, with lin in series with the source, and the .sp noise rows."""
    noise = simulate(tmp_path, "cascode_noise", temp, lin=lin)
    sp = simulate(tmp_path, "cascode_sp", temp)
    by_noise = dict(rf.noise_figures((noise / "cascode_noise.txt").read_text(), 50.0))
    return by_noise, rf.read_wrdata((sp / "cascode_sp.txt").read_text(), 4, complex_values=True)


@pytest.mark.parametrize("temp", [85, 27])
def test_cascode_sp_and_noise_agree(tmp_path, temp):
    by_noise, rows = cascode(tmp_path, temp, 1e-18)
    for frequency in BAND:
        figure, _, _, _ = rf.at_frequency(rows, frequency)
        assert rf.refer_sp_figure_db(figure.real, temp) == pytest.approx(by_noise[frequency], abs=0.2)


def test_noise_parameters_give_the_noise_figure_of_a_tuned_source(tmp_path):
    """NFmin, Zopt and Rn of .sp noise, referred to 290 K, against .noise with 100 pH in series with the
    source, and against ngspice's own noise figure at 50 ohm."""
    temp = 85
    by_noise, rows = cascode(tmp_path, temp, 100e-12)
    for frequency in BAND:
        figure, nfmin, sopt, rn = rf.at_frequency(rows, frequency)
        fmin = rf.refer_sp_figure_db(nfmin.real, temp)
        zopt = rf.impedance(sopt)
        rn = rf.refer_sp_resistance(rn.real, temp)
        tuned = complex(50, 2 * math.pi * frequency * 100e-12)
        assert rf.source_noise_figure_db(tuned, fmin, zopt, rn) == pytest.approx(by_noise[frequency], abs=0.05)
        at_50 = rf.source_noise_figure_db(50, fmin, zopt, rn)
        assert at_50 == pytest.approx(rf.refer_sp_figure_db(figure.real, temp), abs=0.02)
        assert at_50 > rf.source_noise_figure_db(tuned, fmin, zopt, rn)


# limits and garbled input

def test_noise_figure_limits():
    source = 4 * rf.BOLTZMANN * 290 * 50
    assert rf.noise_figure_db(0.0, 50) == 0.0
    assert rf.noise_figure_db(math.sqrt(source), 50) == pytest.approx(10 * math.log10(2))
    for noise, ohm in [(-1e-12, 50), (1e-9, 0), (1e-9, -50), (float("nan"), 50), ("1n", 50), (1e-9, True)]:
        with pytest.raises(rf.RfError):
            rf.noise_figure_db(noise, ohm)


def test_referring_to_290_k_limits():
    assert rf.refer_sp_figure_db(3.0, 290 - rf.ZERO_CELSIUS) == pytest.approx(3.0)
    assert rf.refer_sp_figure_db(0.0, 85) == 0.0
    assert rf.refer_sp_figure_db(3.0, 85) > 3.0 > rf.refer_sp_figure_db(3.0, -40)
    assert rf.refer_sp_resistance(20.0, 85) == pytest.approx(20.0 * 358.15 / 290)
    for figure, temp in [(-0.001, 27), (3.0, -273.15), (3.0, -300), (float("inf"), 27), (None, 27)]:
        with pytest.raises(rf.RfError):
            rf.refer_sp_figure_db(figure, temp)
    with pytest.raises(rf.RfError):
        rf.refer_sp_resistance(-1.0, 27)


def test_source_noise_figure_limits():
    assert rf.source_noise_figure_db(complex(60, 20), 3.0, complex(60, 20), 30) == pytest.approx(3.0)
    for source in [complex(0, 10), complex(-5, 0)]:
        with pytest.raises(rf.RfError):
            rf.source_noise_figure_db(source, 3.0, complex(60, 20), 30)
    with pytest.raises(rf.RfError):
        rf.source_noise_figure_db(50, 3.0, 0, 30)
    with pytest.raises(rf.RfError):
        rf.source_noise_figure_db(50, 3.0, complex(60, 20), -1)


# two-port figures against hand-worked two-ports

PAD = (0, 2**-0.5, 2**-0.5, 0)


def test_matched_pad_by_hand():
    """K = (1 + 1/4) / (2 x 1/2) = 1.25, MAG = K - sqrt(K^2 - 1) = 0.5, and h21 = -R2 / (R2 + R3)."""
    assert rf.stability_k(*PAD) == pytest.approx(1.25)
    gain, kind = rf.max_gain_db(*PAD)
    assert (gain, kind) == (pytest.approx(10 * math.log10(0.5)), "MAG")
    assert rf.current_gain(*PAD) == pytest.approx(141.4213562 / 150, rel=1e-6)


def test_potentially_unstable_two_ports_give_msg():
    # K < 1: K = (1 - 0.25 - 0.25 + 0.0225) / 0.8
    assert rf.stability_k(0.5, 0.2, 2, 0.5) == pytest.approx(0.653125)
    assert rf.max_gain_db(0.5, 0.2, 2, 0.5) == (pytest.approx(10.0), "MSG")
    # K above 1 but |Delta| = 2.5 above 1
    assert rf.stability_k(0, 0.5, 5, 0) == pytest.approx(1.45)
    assert rf.max_gain_db(0, 0.5, 5, 0) == (pytest.approx(10.0), "MSG")
    with pytest.raises(rf.RfError):
        rf.stability_k(0, 0, 2, 0)


def test_impedance():
    assert rf.impedance(0) == 50
    assert rf.impedance(-1) == 0
    assert rf.impedance(1 / 3) == pytest.approx(100)
    with pytest.raises(rf.RfError):
        rf.impedance(1)


def test_unity_frequency_of_a_one_pole_gain():
    points = [(f, 100e9 / f) for f in (1e9, 10e9, 50e9, 150e9, 1e12)]
    assert rf.unity_frequency(points) == pytest.approx(100e9)
    # the first crossing, whichever way the gain goes after it
    assert rf.unity_frequency([(1e9, 2.0), (2e9, 0.5), (3e9, 2.0), (4e9, 0.5)]) < 2e9
    for bad in ([(1e9, 2.0), (2e9, 1.5)], [(2e9, 2.0), (1e9, 0.5)], [(1e9, 2.0), (2e9, -0.5)], []):
        with pytest.raises(rf.RfError):
            rf.unity_frequency(bad)


# reading wrdata

def test_read_wrdata_real_and_complex():
    assert rf.read_wrdata(" 5.7e10 1e-9\n 6.0e10 2e-9\n", 1) == [(57e9, [1e-9]), (60e9, [2e-9])]
    rows = rf.read_wrdata("6e10 1 2 6e10 3 -4\n", 2, complex_values=True)
    assert rows == [(60e9, [complex(1, 2), complex(3, -4)])]
    assert rf.at_frequency(rows, 60e9) == [complex(1, 2), complex(3, -4)]
    with pytest.raises(rf.RfError):
        rf.at_frequency(rows, 57e9)


@pytest.mark.parametrize(
    "text",
    ["", "\n\n", "6e10\n", "6e10 1 2\n", "6e10 one\n", "6e10 nan\n", "6e10 1\n6e10\n"],
    ids=["empty", "blank", "scale-only", "extra-column", "word", "nan", "short-second-line"],
)
def test_garbled_wrdata_fails(text):
    with pytest.raises(rf.RfError):
        rf.read_wrdata(text, 1)


def test_wrdata_on_different_scales_fails():
    with pytest.raises(rf.RfError):
        rf.read_wrdata("6e10 1 0 6.1e10 1 0\n", 2, complex_values=True)


def test_noise_figures_of_garbled_noise_output_fail():
    with pytest.raises(rf.RfError):
        rf.noise_figures("6e10 -1e-9\n", 50)
    with pytest.raises(rf.RfError):
        rf.noise_figures("", 50)
