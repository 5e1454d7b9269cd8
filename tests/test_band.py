import math
import pickle
from pathlib import Path
from typing import Callable, NamedTuple

import pytest
import skrf

from gamlay import rf
from gamlay.ngspice import run

CASES = Path(__file__).resolve().parent / "cases"
LOW, HIGH = 57e9, 66e9
BELOW, ABOVE = round(LOW * (1 - 1e-5)), round(HIGH * (1 + 1e-5))
SWEEP = [BELOW, LOW, 60e9, HIGH, ABOVE]
TEMP = 27

# every point of a hand-written sweep, unless a case sets a parameter of its own
AMPLIFIER = {"s11": 0.06 + 0.08j, "s21": 2.4 + 3.2j, "s12": 0.01j, "s22": 0.08 - 0.06j, "nf": 4.0, "noise": 4.0}


def db(value):
    return 20 * math.log10(abs(value))


def mu_by_hand(point):
    s11, s12, s21, s22 = (complex(point[name]) for name in ("s11", "s12", "s21", "s22"))
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


def nf_by_hand(point):
    excess = 10 ** (point["nf"] / 10) - 1
    return 10 * math.log10(1 + excess * (TEMP + 273.15) / 290)


def write_touchstone(path, rows):
    """A two-port file of (frequency, S11, S21, S12, S22) rows, in ngspice's RI format."""
    lines = ["# Hz S RI R 50"]
    for frequency, *parameters in rows:
        pairs = [f"{complex(value).real:.9e} {complex(value).imag:.9e}" for value in parameters]
        lines.append(" ".join([f"{frequency:.9e}"] + pairs))
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(tmp_path, parameter, values, frequencies=SWEEP):
    """The amplifier over frequencies, with parameter set to values[frequency] where given.

    Returns the network read back from a Touchstone file, for "nf" the rows read back from wrdata text, and for
    "noise" the (frequency, dB) rows of a `.noise` bench.
    """
    points = [dict(AMPLIFIER, **({parameter: values[f]} if f in values else {})) for f in frequencies]
    if parameter == "noise":
        return [(f, point["noise"]) for f, point in zip(frequencies, points)]
    if parameter == "nf":
        text = "".join(f"{f:.9e} {point['nf']:.9e} 0.0\n" for f, point in zip(frequencies, points))
        return rf.read_wrdata(text, 1, complex_values=True)
    rows = [(f, point["s11"], point["s21"], point["s12"], point["s22"]) for f, point in zip(frequencies, points)]
    return rf.read_network(write_touchstone(tmp_path / "sweep.s2p", rows))


class Figure(NamedTuple):
    function: Callable
    parameter: str
    worst: float
    second: float
    by_hand: Callable


# each band figure, the parameter that makes it worse, a worst and a second-worst value, and the figure by hand
FIGURES = {
    "S11": Figure(rf.greatest_s11_db, "s11", 0.5, 0.3, lambda point: db(point["s11"])),
    "S22": Figure(rf.greatest_s22_db, "s22", 0.5, 0.3, lambda point: db(point["s22"])),
    "S21": Figure(rf.least_s21_db, "s21", 2.0, 3.0, lambda point: db(point["s21"])),
    "K": Figure(
        rf.least_k, "s12", 0.1, 0.05, lambda point: rf.stability_k(point["s11"], point["s12"], point["s21"], point["s22"])
    ),
    "mu": Figure(rf.least_mu, "s12", 0.1, 0.05, mu_by_hand),
    "NF": Figure(lambda rows, low, high: rf.greatest_nf_db(rows, TEMP, low, high), "nf", 6.0, 5.0, nf_by_hand),
    "NF of .noise": Figure(rf.greatest_noise_db, "noise", 6.0, 5.0, lambda point: point["noise"]),
}


def by_hand(figure, value):
    return pytest.approx(figure.by_hand(dict(AMPLIFIER, **{figure.parameter: value})), rel=1e-6)


# worst, least and greatest over a band

@pytest.mark.parametrize("worst_at, second_at", [(LOW, HIGH), (HIGH, LOW)], ids=["worst-low", "worst-high"])
@pytest.mark.parametrize("name", FIGURES)
def test_worst_is_found_at_either_band_edge(tmp_path, name, worst_at, second_at):
    figure = FIGURES[name]
    network = sweep(tmp_path, figure.parameter, {worst_at: figure.worst, second_at: figure.second})
    assert figure.function(network, LOW, HIGH) == (by_hand(figure, figure.worst), worst_at)


@pytest.mark.parametrize("outside, edge", [(BELOW, LOW), (ABOVE, HIGH)], ids=["below", "above"])
@pytest.mark.parametrize("name", FIGURES)
def test_worst_just_outside_the_band_does_not_count_but_at_its_edge_does(tmp_path, name, outside, edge):
    figure = FIGURES[name]
    ordinary = by_hand(figure, AMPLIFIER[figure.parameter])
    assert figure.function(sweep(tmp_path, figure.parameter, {outside: figure.worst}), LOW, HIGH) == (ordinary, LOW)
    assert figure.function(sweep(tmp_path, figure.parameter, {edge: figure.worst}), LOW, HIGH) == (
        by_hand(figure, figure.worst),
        edge,
    )


@pytest.mark.parametrize("name", FIGURES)
def test_tie_takes_the_lowest_frequency(tmp_path, name):
    figure = FIGURES[name]
    network = sweep(tmp_path, figure.parameter, {60e9: figure.worst, HIGH: figure.worst})
    assert figure.function(network, LOW, HIGH) == (by_hand(figure, figure.worst), 60e9)


@pytest.mark.parametrize(
    "frequencies",
    [[round(LOW * (1 + 1e-5)), 60e9, HIGH], [LOW, 60e9, round(HIGH * (1 - 1e-5))]],
    ids=["starts-late", "stops-early"],
)
@pytest.mark.parametrize("name", FIGURES)
def test_sweep_short_of_a_band_edge_fails(tmp_path, name, frequencies):
    figure = FIGURES[name]
    with pytest.raises(rf.RfError, match="no swept point"):
        figure.function(sweep(tmp_path, figure.parameter, {}, frequencies), LOW, HIGH)


@pytest.mark.parametrize("name", FIGURES)
def test_band_edge_within_a_millionth_counts(tmp_path, name):
    figure = FIGURES[name]
    frequencies = [round(LOW * (1 + 5e-7)), 60e9, round(HIGH * (1 - 5e-7))]
    network = sweep(tmp_path, figure.parameter, {frequencies[-1]: figure.worst}, frequencies)
    assert figure.function(network, LOW, HIGH) == (by_hand(figure, figure.worst), frequencies[-1])


def test_band_edges_must_be_positive_and_in_order(tmp_path):
    network = sweep(tmp_path, "s11", {})
    for low, high in [(HIGH, LOW), (0, HIGH), (-LOW, HIGH), (LOW, math.inf), (LOW, None)]:
        with pytest.raises(rf.RfError):
            rf.greatest_s11_db(network, low, high)
    assert rf.greatest_s11_db(network, 60e9, 60e9) == (pytest.approx(-20.0), 60e9)


# S21 at a point, its peak and its droop

def test_s21_at_a_swept_point_only(tmp_path):
    network = sweep(tmp_path, "s21", {60e9: 5.0})
    assert rf.s21_db_at(network, 60e9) == pytest.approx(db(5.0))
    assert rf.s21_db_at(network, 60e9 * (1 + 5e-7)) == pytest.approx(db(5.0))
    for frequency in [58e9, 60e9 * (1 + 5e-6)]:
        with pytest.raises(rf.RfError, match="no swept point"):
            rf.s21_db_at(network, frequency)


@pytest.mark.parametrize("peak_at", [BELOW, ABOVE], ids=["peak-below", "peak-above"])
def test_droop_is_taken_from_a_peak_outside_the_band(tmp_path, peak_at):
    network = sweep(tmp_path, "s21", {peak_at: 8.0, LOW: 5.0, HIGH: 3.0})
    assert rf.s21_peak(network) == (peak_at, pytest.approx(db(8.0)))
    assert rf.s21_droop_db(network, LOW, HIGH) == pytest.approx(db(8.0) - db(3.0))


def test_flat_gain_has_no_droop(tmp_path):
    network = sweep(tmp_path, "s21", {})
    assert rf.s21_peak(network) == (BELOW, pytest.approx(db(4.0)))
    assert rf.s21_droop_db(network, LOW, HIGH) == 0.0


# K and mu against two-ports worked by hand

def test_matched_pi_pad_through_ngspice(tmp_path):
    """S11 = S22 = 0 and S21 = S12 = a, so K = (1 + a^4) / (2 a^2) and mu = 1 / a^2."""
    a = 10 ** (-6 / 20)
    rshunt = 50 * (1 + a) / (1 - a)
    rseries = 50 * (1 - a * a) / (2 * a)
    folder = tmp_path / "pi_pad"
    run((CASES / "band_pi_pad.spice").read_text(), folder, params={"rshunt": rshunt, "rseries": rseries})
    network = rf.read_network(folder / "band_pi_pad.s2p")

    assert len(network.f) == 200
    assert rf.s21_db_at(network, 60e9) == pytest.approx(-6.0, abs=1e-4)
    assert rf.greatest_s11_db(network, 1e9, 200e9)[0] < -80
    assert rf.greatest_s22_db(network, 1e9, 200e9)[0] < -80
    assert rf.least_k(network, 1e9, 200e9)[0] == pytest.approx((1 + a**4) / (2 * a**2), rel=1e-5)
    assert rf.least_mu(network, 1e9, 200e9)[0] == pytest.approx(1 / a**2, rel=1e-5)
    assert rf.edwards_sinsky_mu(network) == pytest.approx([1 / a**2] * 200, rel=1e-5)


def test_unstable_two_port_with_k_above_1_shows_mu_below_1():
    """S11 = S22 = 0, S21 = 10 and S12 = 0.2, so Delta = -2, K = (1 + 4) / 4 = 1.25 and mu = 1 / 2."""
    network = rf.read_network(CASES / "band_unstable.s2p")
    assert list(network.f) == [LOW, HIGH]
    assert rf.rollett_k(network) == pytest.approx([1.25, 1.25])
    assert rf.edwards_sinsky_mu(network) == pytest.approx([0.5, 0.5])
    assert rf.least_k(network, LOW, HIGH) == (pytest.approx(1.25), LOW)
    assert rf.least_mu(network, LOW, HIGH) == (pytest.approx(0.5), LOW)


def test_k_of_a_unilateral_two_port_fails_and_mu_does_not(tmp_path):
    """With S12 = 0, mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1 / |S22|."""
    network = sweep(tmp_path, "s12", {60e9: 0.0})
    with pytest.raises(rf.RfError, match="S12 S21 is 0"):
        rf.rollett_k(network)
    with pytest.raises(rf.RfError, match="S12 S21 is 0"):
        rf.least_k(network, LOW, HIGH)
    by_hand = rf.stability_k(*(AMPLIFIER[name] for name in ("s11", "s12", "s21", "s22")))
    assert rf.least_k(network, HIGH, ABOVE)[0] == pytest.approx(by_hand)
    assert rf.edwards_sinsky_mu(network)[2] == pytest.approx(10.0)

    rows = [(LOW, 0.1, 4, 0, 0), (HIGH, 0.1, 4, 0, 0)]
    network = rf.read_network(write_touchstone(tmp_path / "unilateral.s2p", rows))
    with pytest.raises(rf.RfError, match="mu is unbounded"):
        rf.edwards_sinsky_mu(network)


# the .sp noise figure against .noise

def test_sp_noise_figure_against_noise_at_one_point(tmp_path):
    temp = 85
    sp = tmp_path / "sp"
    noise = tmp_path / "noise"
    run((CASES / "band_cascode_sp.spice").read_text(), sp, corner="slow_hot", temp=temp)
    run((CASES / "cascode_noise.spice").read_text(), noise, corner="slow_hot", temp=temp, params={"lin": 1e-18})
    rows = rf.read_wrdata((sp / "band_cascode_nf.txt").read_text(), 1, complex_values=True)
    by_noise = dict(rf.noise_figures((noise / "cascode_noise.txt").read_text(), 50.0))

    figure, frequency = rf.greatest_nf_db(rows, temp, 60e9, 60e9)
    assert frequency == 60e9
    assert figure == pytest.approx(by_noise[60e9], abs=0.2)
    assert list(rf.read_network(sp / "band_cascode.s2p").f) == [frequency for frequency, _ in rows]


@pytest.mark.parametrize(
    "text",
    ["5.7e10 4.0 0.0\n5.8e10 four 0.0\n", "5.7e10 4.0 0.0\n5.8e10 4.0\n", "5.7e10 4.0 0.0\n5.8e10 nan 0.0\n"],
    ids=["word", "short-line", "nan"],
)
def test_garbled_nf_rows_fail(text):
    with pytest.raises(rf.RfError):
        rf.greatest_nf_db(rf.read_wrdata(text, 1, complex_values=True), TEMP, 57e9, 57e9)


@pytest.mark.parametrize(
    "rows",
    [
        [(57e9, [4.0]), (66e9, [4.0]), (60e9, [4.0])],
        [(57e9, [4.0]), (57e9, [4.0]), (66e9, [4.0])],
        [(57e9, [4.0]), (66e9, [complex(4.0, 0.1)])],
        [(57e9, [4.0]), (66e9, [4.0, 1.0])],
        [(57e9, [4.0]), (66e9, [-0.1])],
        [],
    ],
    ids=["falling", "repeated", "imaginary-part", "two-values", "negative", "no-rows"],
)
def test_nf_rows_that_are_no_rising_sweep_of_one_figure_fail(rows):
    with pytest.raises(rf.RfError):
        rf.greatest_nf_db(rows, TEMP, LOW, HIGH)


# reading Touchstone files

GOOD = "# Hz S RI R 50\n5.7e10 0.1 0 4 0 0.01 0 0.1 0\n6.6e10 0.1 0 4 0 0.01 0 0.1 0\n"


def test_reads_comments_and_other_formats(tmp_path):
    path = tmp_path / "commented.s2p"
    path.write_text("! ngspice\n# GHz S MA R 50\n57 0.1 0 4 90 0.01 0 0.1 0 ! first\n\n66 0.1 0 4 90 0.01 0 0.1 0\n")
    network = rf.read_network(path)
    assert list(network.f) == [LOW, HIGH]
    assert network.s[0, 1, 0] == pytest.approx(4j)
    assert network.s[0, 0, 1] == pytest.approx(0.01)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        "# Hz S RI R 50\n",
        "# Hz S RI R 50\n5.7e10 0.1 0 4 0 0.01 0 0.1 0\n",
        GOOD.replace("4 0 0.01", "four 0 0.01", 1),
        GOOD + "the sweep ended\n",
        GOOD.replace(" 0.1 0\n", "\n", 1),
        GOOD.replace(" 0.1 0\n", " 0.1 0 0\n", 1),
        GOOD.replace("4 0 0.01", "nan 0 0.01", 1),
        GOOD.replace("4 0 0.01", "inf 0 0.01", 1),
        GOOD + "6.0e10 0.1 0 4 0 0.01 0 0.1 0\n",
        GOOD + "6.6e10 0.1 0 4 0 0.01 0 0.1 0\n",
        GOOD.replace("5.7e10", "-5.7e10"),
        GOOD.replace("# Hz S RI R 50\n", ""),
        GOOD.replace("# Hz S RI R 50", "# Hz Q RI R 50"),
        GOOD.replace("# Hz S RI R 50\n", "# Hz S RI R 50\n# GHz S MA R 50\n"),
        "# Hz S RI R 50\n5.7e10 0.1 0\n6.6e10 0.1 0\n",
        "# Hz S RI R 50\n5.7e10 0.1 0 4 0\n 0.01 0 0.1 0\n6.6e10 0.1 0 4 0 0.01 0 0.1 0\n",
        "[Version] 2.0\n# Hz S RI R 50\n[Number of Ports] 2\n5.7e10 0.1 0 4 0 0.01 0 0.1 0\n",
    ],
    ids=[
        "empty",
        "blank",
        "option-line-only",
        "one-point",
        "word",
        "text-line",
        "short-line",
        "long-line",
        "nan",
        "inf",
        "falling",
        "repeated",
        "negative-frequency",
        "no-option-line",
        "garbled-option-line",
        "second-option-line",
        "one-port-data",
        "split-line",
        "touchstone-2",
    ],
)
def test_garbled_touchstone_fails(tmp_path, text):
    path = tmp_path / "garbled.s2p"
    path.write_text(text)
    with pytest.raises(rf.RfError):
        rf.read_network(path)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(rf.RfError, match="cannot be read"):
        rf.read_network(tmp_path / "missing.s2p")
    (tmp_path / "folder.s2p").mkdir()
    with pytest.raises(rf.RfError, match="cannot be read"):
        rf.read_network(tmp_path / "folder.s2p")


def test_touchstone_that_is_no_two_port_file_fails(tmp_path):
    for name in ["sweep.s1p", "sweep.s3p", "sweep.txt"]:
        (tmp_path / name).write_text(GOOD)
        with pytest.raises(rf.RfError, match="named .s2p"):
            rf.read_network(tmp_path / name)


def test_pickled_network_named_s2p_is_not_unpickled(tmp_path):
    good = tmp_path / "good.s2p"
    good.write_text(GOOD)
    pickled = tmp_path / "pickled.s2p"
    pickled.write_bytes(pickle.dumps(skrf.Network(str(good))))
    assert len(skrf.Network(str(pickled)).f) == 2
    with pytest.raises(rf.RfError):
        rf.read_network(pickled)
