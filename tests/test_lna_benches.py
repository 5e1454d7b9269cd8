"""Second calculations of the figures that the post scripts of the LNA's sign-off benches print.

Each bench deck of benches/ is run at typical with ngspice as signoff runs it, and its post script's figures are
held to the same quantity reached another way: S21 and S11 from ngspice's own vectors, the noise figure of
`.noise` against ngspice's `.sp` noise figure, and VCE from the devices' own junction voltages.
"""

import math
import re
from pathlib import Path

import pytest

from gamlay import rf
from gamlay.ngspice import corners
from gamlay.post import dc, noise, p1db, sp
from studies.bench import BENCHES, LIMITS, BenchError, run_bench
from studies.lna import study

ROOT = Path(__file__).resolve().parent.parent
CORNER = "typical"
BAND = [57e9 + k * 1e9 for k in range(10)]


def bench(name, folder, replace=()):
    return run_bench(name, folder, CORNER, replace)


def vectors(text):
    """{frequency: [complex values]} of wrdata of complex vectors, read without gamlay.rf."""
    rows = {}
    for line in text.splitlines():
        numbers = [float(word) for word in line.split()]
        rows[numbers[0]] = [complex(numbers[k + 1], numbers[k + 2]) for k in range(0, len(numbers), 3)]
    return rows


def test_bench_references_are_the_designs():
    for name in ("sp", "noise", "dc", "p1db"):
        line = re.search(r"^\.param vdd=\S+ (.*)$", (BENCHES / f"{name}.spice").read_text(), re.M).group(1)
        given = {key: float(value) for key, value in (word.split("=") for word in line.split())}
        assert {key: given[key] for key in study.references()} == study.references(), name


def test_sp_figures_against_ngspice_vectors(tmp_path):
    folder = bench("sp", tmp_path, [("wrs2p lna.s2p", "wrs2p lna.s2p\nwrdata vectors.txt S_1_1 S_2_1")])
    figures = sp.figures(rf.read_network(folder / "lna.s2p"))
    rows = vectors((folder / "vectors.txt").read_text())
    assert len(rows) == 200

    by_hand = 20 * math.log10(abs(rows[60e9][1]))
    assert figures["s21_60g_db"] == pytest.approx(by_hand, abs=0.005)
    worst = max(BAND, key=lambda f: abs(rows[f][0]))
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(abs(rows[worst][0])), abs=0.005)
    assert figures["s11_max_db"] == pytest.approx(rf.greatest_s11_db(rf.read_network(folder / "lna.s2p"), 57e9, 66e9)[0])


def test_noise_bench_against_sp_noise_figure_at_27_c(tmp_path):
    temp = corners(LIMITS)[CORNER][1]
    assert temp == 27
    folder = bench("noise", tmp_path / "noise")
    by_noise = dict(rf.noise_figures((folder / "noise.txt").read_text(), noise.SOURCE_OHM))
    printed = noise.figures((folder / "noise.txt").read_text())

    sweep = ("sp lin 200 1e9 200e9\nlet Rbase = 50\nwrs2p lna.s2p", "sp lin 10 57e9 66e9 1\nlet Rbase = 50\nwrdata nf.txt NF")
    other = bench("sp", tmp_path / "sp", [sweep])
    rows = rf.read_wrdata((other / "nf.txt").read_text(), 1, complex_values=True)
    by_sp = {f: rf.refer_sp_figure_db(rf.real_figure(f, values), temp) for f, values in rows}

    for frequency in (57e9, 60e9, 66e9):
        assert by_noise[frequency] == pytest.approx(by_sp[frequency], abs=0.2), frequency
    greatest, at = rf.greatest_nf_db(rows, temp, 57e9, 66e9)
    assert printed["nf_max_ghz"] * 1e9 == pytest.approx(at)
    assert printed["nf_max_db"] == pytest.approx(greatest, abs=0.2)


def junctions(text):
    """{device: (vbe, vbc)} from ngspice's `show q : vbe vbc`, whose devices stand in columns of blocks."""
    found, names = {}, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            names = words[1:]
        elif words[:1] in (["vbe"], ["vbc"]):
            for name, value in zip(names, words[1:]):
                found.setdefault(name, {})[words[0]] = float(value)
    return {name: (values["vbe"], values["vbc"]) for name, values in found.items()}


def test_dc_vce_against_the_junction_voltages_at_code_0(tmp_path):
    # with no reference current the devices carry almost none, so the drops in their series resistances vanish
    first = "op\nprint all > nodes0.txt\n"
    folder = bench("dc", tmp_path, [(first, first + "show q : vbe vbc > junctions0.txt\n")])
    figures = dc.figures(folder)
    devices = junctions((folder / "junctions0.txt").read_text())
    assert figures["npn_count"] == len(devices) == 9
    greatest = max(vbe - vbc for vbe, vbc in devices.values())
    assert figures["npn_vce_code0_v"] == pytest.approx(greatest, abs=0.005)


def test_dc_power_against_the_sum_of_the_stage_and_reference_currents(tmp_path):
    folder = bench("dc", tmp_path)
    figures = dc.figures(folder)
    vdd = corners(LIMITS)[CORNER][0]
    currents = sum(figures[f"ic{k}_ma"] for k in (1, 2, 3)) + sum(study.references().values()) * 1e3
    assert figures["pdc_mw"] == pytest.approx(vdd * currents, rel=0.01)


def test_a_replacement_that_is_not_in_the_deck_is_refused(tmp_path):
    with pytest.raises(BenchError, match="not in the deck"):
        bench("sp", tmp_path, [("sp lin 400", "sp lin 10")])


# the compression bench, cut after its second level at 6 ns

TRAN = "tran 5.2083333333333e-13 30n 0 5.2083333333333e-13"


def fourier_magnitude(output, vector):
    """Magnitude of harmonic 1 in ngspice's `fourier` table of vector."""
    table = output.split(f"Fourier analysis for {vector}:", 1)[1]
    for line in table.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "1":
            return float(words[2])
    raise AssertionError(f"no harmonic 1 for {vector}")


def test_p1db_fundamental_against_ngspice_fourier_and_its_gain_against_s21(tmp_path):
    folder = bench("p1db", tmp_path / "p1db", [(TRAN, TRAN.replace(" 30n ", " 6n ") + "\nfourier 60e9 v(rfout)")])
    found = p1db.levels(p1db.read_record((folder / p1db.RECORD).read_text()))
    assert [round(level.input_dbm, 6) for level in found] == [-50, -42]
    assert all(level.settled for level in found)

    # ngspice's fourier takes the last period of the run, the post script the last 60
    by_ngspice = fourier_magnitude((folder / "deck.log").read_text(), "v(rfout)")
    by_post = p1db.output_dbm(by_ngspice) - found[1].input_dbm
    assert found[1].gain_db == pytest.approx(by_post, abs=0.1)

    other = bench("sp", tmp_path / "sp")
    s21 = sp.figures(rf.read_network(other / "lna.s2p"))["s21_60g_db"]
    assert found[0].gain_db == pytest.approx(s21, abs=0.3)


# the drive divided at fast_cold, a case of its own

@pytest.mark.miss("at fast_cold the LNA divides a drive of -31 dBm: a line at 30 GHz, half the drive's frequency, "
                  "within 2 dB of the fundamental 2 to 3 ns after the drive starts")
def test_no_line_at_half_the_drive_at_fast_cold(tmp_path):
    staircase = re.search(r"(?m)^Venv env 0 pwl\([^)]*\)", (BENCHES / "p1db.spice").read_text()).group(0)
    folder = run_bench("p1db", tmp_path, "fast_cold", [
        (staircase, "Venv env 0 pwl(0 0 0.1n {a8} 3n {a8})"),
        (TRAN, TRAN.replace(" 30n ", " 3n ")),
    ])
    record = p1db.read_record((folder / p1db.RECORD).read_text())
    (first, stop), = p1db.plateaus(record.envelope)
    _, last = p1db.windows(first, stop, len(record.time), "the held level")
    line_dbc, line_hz = p1db.greatest_line(record.output[last])
    assert p1db.available_dbm(float(record.envelope[first])) == pytest.approx(-31)
    assert line_dbc < -40, f"{line_dbc:.1f} dBc at {line_hz / 1e9:g} GHz"
