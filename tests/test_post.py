import os
import subprocess
import sys
from pathlib import Path

import pytest

from gamlay import rf
from gamlay.post import dc, noise, sp

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN_290 = 4 * 1.380649e-23 * 290.0 * 50.0


def post(module, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", f"gamlay.post.{module}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(output):
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in output.splitlines())}


# the sp bench: a two-port with one bad point in the band and one out of it

def two_port(path, overrides):
    """A Touchstone file from 1 to 200 GHz in 1 GHz steps of a flat 20 dB amplifier, with (S11, S21, S12, S22) of
    some points given in overrides by GHz."""
    lines = ["# Hz S RI R 50"]
    for ghz in range(1, 201):
        s11, s21, s12, s22 = overrides.get(ghz, (0.1, 10.0, 0.001, 0.1))
        pairs = " ".join(f"{complex(value).real:.9e} {complex(value).imag:.9e}" for value in (s11, s21, s12, s22))
        lines.append(f"{ghz * 1e9:.9e} {pairs}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sp_figures_by_hand(tmp_path):
    path = two_port(tmp_path / "lna.s2p", {
        30: (0.1, 20.0, 0.001, 0.1),
        57: (0.3, 10.0, 0.001, 0.1),
        60: (0.1, 9.0, 0.001, 0.1),
        66: (0.1, 10.0, 0.001, 0.4),
        56: (0.9, 10.0, 0.001, 0.9),
        67: (0.9, 10.0, 0.001, 0.9),
        150: (0.1, 10.0, 0.2, 0.1),
    })
    figures = sp.figures(rf.read_network(path))
    # mu and K by hand at 150 GHz and at the mismatched points 56 and 67 GHz
    assert figures["mu_min"] == pytest.approx(0.99 / 2.299, rel=1e-6)
    assert figures["k_min"] == pytest.approx(1.0, rel=1e-6)
    assert figures["s21_60g_db"] == pytest.approx(20 * 0.9542425094, abs=1e-6)
    assert figures["s21_droop_db"] == pytest.approx(20 * 0.3467874862, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * -0.5228787453, abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(20 * -0.3979400087, abs=1e-6)


def test_sp_post_prints_every_figure(tmp_path):
    two_port(tmp_path / "lna.s2p", {})
    result = post("sp", tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(printed(result.stdout)) == {"s21_60g_db", "s21_droop_db", "s11_max_db", "s22_max_db", "k_min", "mu_min"}
    assert printed(result.stdout)["s21_60g_db"] == pytest.approx(20.0, abs=1e-3)


def test_sp_post_fails_without_its_file(tmp_path):
    result = post("sp", tmp_path)
    assert result.returncode == 1
    assert "lna.s2p" in result.stderr and result.stdout == ""


def test_sp_post_fails_on_a_garbled_file(tmp_path):
    path = two_port(tmp_path / "lna.s2p", {})
    path.write_text(path.read_text().replace("6.000000000e+10", "6.0e+1O"))
    result = post("sp", tmp_path)
    assert result.returncode == 1 and result.stdout == ""


def test_sp_post_fails_on_a_sweep_short_of_200_ghz(tmp_path):
    path = two_port(tmp_path / "lna.s2p", {})
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    result = post("sp", tmp_path)
    assert result.returncode == 1 and "no swept point" in result.stderr


# the noise bench: input-referred noise that gives a chosen noise figure

def noise_text(figures):
    lines = []
    for ghz, figure in figures:
        density = ((10 ** (figure / 10) - 1) * BOLTZMANN_290) ** 0.5
        lines.append(f"{ghz * 1e9:.9e} {density:.9e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("worst_at", [57, 66])
def test_noise_figure_greatest_in_band_at_either_edge(worst_at):
    figures = {ghz: 3.0 for ghz in range(57, 67)}
    figures[worst_at] = 4.5
    figures[123 - worst_at] = 4.0
    result = noise.figures(noise_text(sorted(figures.items())))
    assert result["nf_max_db"] == pytest.approx(4.5, abs=1e-6)
    assert result["nf_max_ghz"] == pytest.approx(worst_at)


def test_noise_post_fails_without_its_file(tmp_path):
    result = post("noise", tmp_path)
    assert result.returncode == 1 and "noise.txt" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("text", ["", "5.7e10 nan\n", "5.7e10\n", noise_text([(58, 3.0), (66, 3.0)])])
def test_noise_post_fails_on_garbled_or_short_output(tmp_path, text):
    (tmp_path / "noise.txt").write_text(text)
    result = post("noise", tmp_path)
    assert result.returncode == 1 and result.stdout == ""


# the dc bench: a listing of three devices and their nodes at each code

LISTING = """	* dc bench
  12 : q.x1.xq1.qnpn13g2 x1.c1 x1.b1 x1.e1 x1.xq1.s1 x1.xq1.t x1.xq1:npn13g2_nx_vbic dtemp=    0.0     m=1
  13 : .model x1.xq1:npn13g2_nx_vbic npn level=9 vbe_max=1.6 vce_max=1.6
  12 : q.x1.xq2.qnpn13g2 x1.c2 x1.b2 0 x1.xq2.s1 x1.xq2.t x1.xq2:npn13g2_nx_vbic dtemp=    0.0     m=1
  12 : q.x1.xq3.qnpn13g2v x1.c3 x1.b3 0 x1.xq3.s1 x1.xq3.t x1.xq3:npn13g2v_nx_vbic dtemp=    0.0     m=1
  20 : r.x1.r1 x1.c1 x1.c2 r=   1.0e+03
"""


def nodes(c1, e1, c2, c3=1.9, supply=1.8, current=-8e-3):
    values = {"x1.c1": c1, "x1.e1": e1, "x1.c2": c2, "x1.c3": c3, "x1.b1": 0.9, "x1.b2": 0.8, "x1.b3": 0.8,
              "supply": supply, "vsupply#branch": current}
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items())


def dc_folder(folder, codes=None, collectors="a = 3e-3\nb = 1.5e-3\nc = 2.4e-3\n"):
    codes = codes or {0: nodes(1.5, 0.0, 0.2), 1: nodes(1.0, 0.01, 1.1), 15: nodes(0.9, 0.02, 0.8)}
    (folder / "listing.txt").write_text(LISTING)
    for code, text in codes.items():
        (folder / f"nodes{code}.txt").write_text(text)
    (folder / "collectors.txt").write_text(collectors)
    return folder


def test_dc_walks_only_the_npn13g2_devices():
    assert dc.npn_devices(LISTING) == [("q.x1.xq1.qnpn13g2", "x1.c1", "x1.e1"), ("q.x1.xq2.qnpn13g2", "x1.c2", "0")]


def test_dc_figures_by_hand(tmp_path):
    figures = dc.figures(dc_folder(tmp_path))
    assert figures["npn_vce_code0_v"] == pytest.approx(1.5)
    assert figures["npn_vce_code1_v"] == pytest.approx(1.1)
    assert figures["npn_vce_code15_v"] == pytest.approx(0.88)
    assert figures["npn_vce_max_v"] == pytest.approx(1.5)
    assert figures["pdc_mw"] == pytest.approx(14.4)
    assert [figures[f"ic{k}_ma"] for k in (1, 2, 3)] == pytest.approx([3.0, 1.5, 2.4])
    assert figures["npn_count"] == 2


@pytest.mark.parametrize("first, second", [(1.5, 1.2), (1.2, 1.5)])
def test_dc_greatest_vce_in_both_orders(tmp_path, first, second):
    codes = {0: nodes(first, 0.0, second), 1: nodes(0.5, 0.0, 0.5), 15: nodes(0.5, 0.0, 0.5)}
    assert dc.figures(dc_folder(tmp_path, codes))["npn_vce_max_v"] == pytest.approx(1.5)


@pytest.mark.parametrize("worst", [0, 1, 15])
def test_dc_greatest_vce_over_the_codes_at_any_code(tmp_path, worst):
    codes = {code: nodes(1.61 if code == worst else 1.59, 0.0, 0.5) for code in dc.CODES}
    figures = dc.figures(dc_folder(tmp_path, codes))
    assert figures["npn_vce_max_v"] == pytest.approx(1.61)
    assert figures[f"npn_vce_code{worst}_v"] == pytest.approx(1.61)


def test_dc_takes_the_emitter_voltage_off(tmp_path):
    codes = {code: nodes(1.7, 0.2, 0.5) for code in dc.CODES}
    assert dc.figures(dc_folder(tmp_path, codes))["npn_vce_max_v"] == pytest.approx(1.5)


@pytest.mark.parametrize("listing", ["", LISTING.replace("npn13g2_nx_vbic", "npn13g2l_nx_vbic"),
                                     "  12 : q.x1.xq1.qnpn13g2 x1.c1 x1.xq1:npn13g2_nx_vbic\n"])
def test_dc_listing_without_a_readable_npn13g2_fails(listing):
    with pytest.raises(dc.DcError):
        dc.npn_devices(listing)


@pytest.mark.parametrize("text", [
    nodes(1.5, 0.0, 0.2).replace("x1.c2 =", "x1.c9 ="),
    nodes(1.5, 0.0, 0.2).replace("supply = ", "supply ~ "),
    nodes(1.5, 0.0, 0.2).replace("x1.e1 = 0.000000e+00", "x1.e1 = nan"),
    nodes(1.5, 0.0, 0.2).replace("x1.e1 = 0.000000e+00", "x1.e1 = 0.0V"),
    "",
])
def test_dc_garbled_or_missing_nodes_fail(tmp_path, text):
    codes = {0: nodes(1.5, 0.0, 0.2), 1: nodes(1.0, 0.0, 0.2), 15: text}
    with pytest.raises(dc.DcError):
        dc.figures(dc_folder(tmp_path, codes))


def test_dc_fails_without_a_code(tmp_path):
    folder = dc_folder(tmp_path)
    (folder / "nodes1.txt").unlink()
    with pytest.raises(dc.DcError, match="nodes1.txt"):
        dc.figures(folder)


@pytest.mark.parametrize("collectors", ["a = 3e-3\nb = 1.5e-3\n", "a = 3e-3\nb = 1.5e-3\nc = 2.4e-3\nd = 1e-3\n", "a = x\n"])
def test_dc_fails_without_three_stage_currents(tmp_path, collectors):
    with pytest.raises(dc.DcError):
        dc.figures(dc_folder(tmp_path, collectors=collectors))


def test_dc_post_prints_its_figures_and_fails_on_an_empty_folder(tmp_path):
    (tmp_path / "good").mkdir()
    result = post("dc", dc_folder(tmp_path / "good"))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["npn_vce_max_v"] == pytest.approx(1.5)
    (tmp_path / "empty").mkdir()
    result = post("dc", tmp_path / "empty")
    assert result.returncode == 1 and result.stdout == ""
