from pathlib import Path

import pytest

from gamlay.post import ft
from gamlay.ngspice import run

ROOT = Path(__file__).resolve().parent.parent
RISING_THEN_FALLING = "2e-3 0.002 1.0e11\n4e-3 0.004 1.8e11\n6e-3 0.006 1.5e11\n"
FALLING_THEN_RISING = "2e-3 0.002 1.8e11\n4e-3 0.004 1.0e11\n6e-3 0.006 1.5e11\n"


def test_peak_is_the_greatest_in_either_order():
    assert ft.peak(ft.read_points(RISING_THEN_FALLING)) == (4e-3, 0.004, 1.8e11)
    assert ft.peak(ft.read_points(FALLING_THEN_RISING)) == (2e-3, 0.002, 1.8e11)
    assert ft.peak(ft.read_points("1 1 1\n2 2 3\n3 3 2\n4 4 5\n")) == (4, 4, 5)


def test_a_tie_takes_the_first_point():
    assert ft.peak(ft.read_points("1 1 2e11\n2 2 2e11\n3 3 1e11\n")) == (1, 1, 2e11)


def test_comments_and_blank_lines_are_skipped():
    points = ft.read_points("* emitter current\n\n" + RISING_THEN_FALLING)
    assert len(points) == 3


@pytest.mark.parametrize(
    "text",
    [
        "",
        "* only a heading\n",
        "1 1 1e11\n2 2 2e11\n",
        RISING_THEN_FALLING + "8e-3 0.008\n",
        RISING_THEN_FALLING + "8e-3 0.008 1e11 1\n",
        RISING_THEN_FALLING + "8m 0.008 1e11\n",
        RISING_THEN_FALLING + "8e-3 0.008 nan\n",
        RISING_THEN_FALLING + "8e-3 0.008 -1e11\n",
        RISING_THEN_FALLING + "8e-3 0.008 0\n",
    ],
    ids=["empty", "heading", "two-points", "short-line", "long-line", "suffix", "nan", "negative", "zero"],
)
def test_garbled_or_missing_points_fail(text):
    with pytest.raises(ft.PointsError):
        ft.read_points(text)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / ft.POINTS).write_text(RISING_THEN_FALLING)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ft.main() == 0
    assert capsys.readouterr().out == "ft_peak_ghz = 180.00\nft_peak_ic_ma = 4.000\n"


def test_main_fails_without_points(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ft.main() == 1
    assert "missing" in capsys.readouterr().err
    (tmp_path / ft.POINTS).write_text("2e-3 0.002 1e11\n")
    assert ft.main() == 1
    assert capsys.readouterr().out == ""


def test_bench_agrees_with_s_parameters(tmp_path):
    """The bench's unity current-gain frequency at 10 mA against h21 converted from a .sp analysis.

    Run alone, the netlisted bench keeps xschem's copy of the schematic core, which is the core of the .sp case."""
    run((ROOT / "benches" / "ft.spice").read_text(), tmp_path / "ac", params={"vdd": 1.8})
    points = ft.read_points((tmp_path / "ac" / ft.POINTS).read_text())
    bench = {round(emitter, 6): frequency for emitter, _, frequency in points}[0.01]

    run((ROOT / "tests" / "cases" / "ft_sparam.spice").read_text(), tmp_path / "sp", params={"vdd": 1.8, "ibias": 10e-3})
    lines = (tmp_path / "sp" / "sp_h21.txt").read_text().splitlines()
    rows = [[float(v) for v in line.split()] for line in lines if line.strip()]
    crossings = [
        f0 + (h0 - 1) / (h0 - h1) * (f1 - f0)
        for (f0, h0), (f1, h1) in zip(rows, rows[1:])
        if h0 >= 1 > h1
    ]
    assert len(crossings) == 1
    assert bench == pytest.approx(crossings[0], rel=0.01)
    assert 1.5e11 < bench < 3.5e11
