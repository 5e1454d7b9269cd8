import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest
import skrf

from gamlay.inductor.model import Lead, Model
from studies.lna import study
from studies.netlist import NetlistError, value_of, with_values

NETLIST = """* two blocks
.subckt top A B VSS
x1 A m VSS first
x2 m B VSS second
.ends
.subckt first A B VSS
XW1 A a1 VSS lead l=20e-6 w=6e-6
XL1 a1 a2 VSS inductor w=6e-6 s=2e-6 d=80e-6 nr_r=1
XW2 a2 B VSS lead l=20e-6 w=6e-6
XC1 B VSS cap_cmim w=10e-6 l=10e-6 m=1
.ends
.subckt second A B VSS
XL1 A B VSS inductor w=4e-6 s=2e-6 d=30e-6 nr_r=2
.ends
"""


def test_an_instance_is_found_within_its_block():
    assert value_of(NETLIST, "XL1", "d", block="first") == pytest.approx(80e-6)
    assert value_of(NETLIST, "XL1", "d", block="second") == pytest.approx(30e-6)
    edited = with_values(NETLIST, "XL1", block="second", d=40e-6)
    assert value_of(edited, "XL1", "d", block="first") == pytest.approx(80e-6)
    assert value_of(edited, "XL1", "d", block="second") == pytest.approx(40e-6)


def test_an_instance_in_two_blocks_is_refused_without_its_block():
    with pytest.raises(NetlistError, match="2 instances named XL1"):
        value_of(NETLIST, "XL1", "d")


def test_a_missing_key_or_block_is_refused():
    with pytest.raises(NetlistError, match="has no q="):
        with_values(NETLIST, "XL1", block="first", q=1)
    with pytest.raises(NetlistError, match="0 subcircuits named third"):
        value_of(NETLIST, "XL1", "d", block="third")
    with pytest.raises(NetlistError, match="no .ends"):
        value_of(NETLIST.replace(".ends\n.subckt second", ".subckt second", 1).rsplit(".ends", 1)[0], "XL1", "d",
                 block="second")


@pytest.mark.parametrize("factor", [1.108, 0.907])
def test_every_coil_and_lead_is_scaled_in_inductance(factor):
    scaled = study.scaled_inductances(NETLIST, factor)
    for block, turns, width, spacing in (("first", 1, 6, 2), ("second", 2, 4, 2)):
        before = value_of(NETLIST, "XL1", "d", block=block) * 1e6
        after = value_of(scaled, "XL1", "d", block=block) * 1e6
        ratio = Model(width, spacing, after, turns).inductance / Model(width, spacing, before, turns).inductance
        assert ratio == pytest.approx(factor, rel=1e-4)
    length = value_of(scaled, "XW1", "l", block="first") * 1e6
    assert Lead(length, 6).inductance / Lead(20, 6).inductance == pytest.approx(factor, rel=1e-4)
    assert value_of(scaled, "XC1", "w", block="first") == pytest.approx(10e-6)


FREQUENCIES = [57e9, 60e9, 66e9]


def network(gains):
    frequency = skrf.Frequency.from_f(numpy.array(FREQUENCIES[:len(gains)]), unit="hz")
    s = numpy.zeros((len(gains), 2, 2), dtype=complex)
    s[:, 1, 0] = numpy.sqrt(gains)
    s[:, 0, 1] = 1e-4
    return skrf.Network(frequency=frequency, s=s)


def stages(*gains):
    return [study.Stage("typical", None, network(g), []) for g in gains]


@pytest.mark.parametrize("first, second", [([1, 4, 2], [1, 2, 3]), ([1, 2, 3], [1, 4, 2])])
def test_each_stage_peak_is_its_own_greatest_in_both_orders(first, second):
    peaks = study.stage_peaks(stages(first, second, [1, 1, 1]), span=(57e9, 66e9))
    for (frequency, peak, _, _), gains in zip(peaks, (first, second)):
        assert frequency == pytest.approx(FREQUENCIES[gains.index(max(gains))])
        assert peak == pytest.approx(10 * numpy.log10(max(gains)), abs=1e-3)


def test_a_tied_peak_takes_the_lowest_frequency():
    frequency, _, _, _ = study.stage_peaks(stages([2, 2, 1], [1, 1, 1], [1, 1, 1]), span=(57e9, 66e9))[0]
    assert frequency == pytest.approx(57e9)


LNA = """* three stages
.subckt lna RFIN RFOUT VDD VSS IREF1 IREF2 IREF3
xs1 RFIN n1 VDD VSS IREF1 stage1
.ends
.subckt stage1 RFIN RFOUT VDD VSS IREF
xcore c bcb bce e VSS stage1_core
XWe1 e e1 VSS lead l=20e-6 w=4e-6
XLe e1 e2 VSS inductor w=4e-6 s=2e-6 d=27.5e-6 nr_r=1
XWe2 e2 VSS VSS lead l=20e-6 w=4e-6
xbypass xb xbl VSS cmim_array
XWb xbl VSS VSS lead l=10e-6 w=10e-6
.ends
.subckt stage2 RFIN RFOUT VDD VSS IREF
xbypass xb xbl VSS cmim_array
XWb xbl VSS VSS lead l=10e-6 w=10e-6
.ends
.subckt stage3 RFIN RFOUT VDD VSS IREF
xbypass xb xbl VSS cmim_array
XWb xbl VSS VSS lead l=10e-6 w=10e-6
.ends
.subckt stage1_core C BCB BCE E SUB
XQCE1 MID BCE E SUB npn13G2 Nx=6
XQCB1 C BCB MID SUB npn13G2 Nx=6
.ends
.subckt stage3_core C BCB BCE E SUB
XQCE1 MID BCE E SUB npn13G2 Nx=6
XQCB1 C BCB MID SUB npn13G2 Nx=6
.ends
"""


def test_the_planted_cases_change_only_their_own_part():
    cases = dict(study.cases(LNA))
    shorted = cases["Le shorted"]
    assert "XLe" not in shorted and "Vshort e VSS 0" in shorted
    halved = cases["stage 1 emitters halved"]
    assert value_of(halved, "XQCE1", "Nx", block="stage1_core") == 3
    assert value_of(halved, "XQCB1", "Nx", block="stage1_core") == 3
    assert value_of(halved, "XQCE1", "Nx", block="stage3_core") == 6
    opened = cases["stage 2 CB bypass removed"]
    assert opened.count("xbypass") == 2
    with pytest.raises(NetlistError):
        value_of(opened, "XWb", "l", block="stage2")
    assert value_of(opened, "XWb", "l", block="stage3") == pytest.approx(10e-6)


@pytest.mark.parametrize("value, low, high, expected", [
    (18.0, 18.0, None, True), (17.99, 18.0, None, False), (-12.0, None, -12.0, True), (-11.99, None, -12.0, False),
])
def test_a_target_is_met_at_its_bound_and_missed_just_past_it(value, low, high, expected):
    assert study.meets(value, low, high) is expected


def test_the_mu_row_means_mu_above_1():
    assert study.row_passes(1.0001, 1, None, "mu_min")
    assert not study.row_passes(1.0, 1, None, "mu_min")
    assert study.row_passes(15.0, 15, None, "s21_60g")


# judging the binding rows

ROWS = ("s21_60g", "s21_flat", "nf_band", "s11_band", "mu_min")
STEP = 0.01

# a corner that meets every binding row and every target
PASSING = {"s21_60g_db": 18.5, "s21_droop_db": 1.5, "nf_max_db": 4.0, "s11_max_db": -14.0, "mu_min": (1.2, 60e9),
           "pdc_mw": 13.0}


def figures(**values):
    if "mu_min" in values:
        values["mu_min"] = (values["mu_min"], 120e9)
    return SimpleNamespace(**{**PASSING, **values})


def edges(row, low, high):
    """(just inside, just past) a row's limit, in its own direction."""
    if row == "mu_min":
        return low + STEP, low
    if low is not None:
        return low, low - STEP
    return high, high + STEP


def test_the_binding_rows_are_read_from_the_limits_file():
    assert [row for row, _, _, _ in study.binding_rows()] == list(ROWS)


@pytest.mark.parametrize("edit", [
    ('name = "nf_band"\n', 'name = "nf_band_old"\n'),
    ('name = "mu_min"\n', 'name = "s21_60g"\n'),
], ids=["nf_band missing", "mu_min replaced by a second s21_60g"])
def test_a_limits_file_without_a_binding_row_is_refused(edit, tmp_path, monkeypatch):
    text = study.LIMITS.read_text()
    assert text.count(edit[0]) == 1
    limits = tmp_path / "rx60.limits.toml"
    limits.write_text(text.replace(*edit))
    monkeypatch.setattr(study, "LIMITS", limits)
    with pytest.raises(study.StudyError, match="each of the rows"):
        study.binding_rows()


@pytest.mark.parametrize("row", ROWS)
def test_a_row_fails_just_past_its_limit_and_passes_just_inside(row):
    rows = study.binding_rows()
    _, name, low, high = next(entry for entry in rows if entry[0] == row)
    inside, past = edges(row, low, high)
    assert study.failed_rows(figures(**{name: inside}), rows) == []
    assert study.failed_rows(figures(**{name: past}), rows) == [row]


PLANTED = {
    "stage 1 emitters halved": (figures(s21_60g_db=14.0), ["s21_60g"]),
    "stage 2 CB bypass removed": (figures(s21_droop_db=4.0, mu_min=0.9), ["s21_flat", "mu_min"]),
}


@pytest.mark.parametrize("order", [list(PLANTED), list(PLANTED)[::-1]])
def test_each_planted_case_fails_its_own_rows_in_both_orders(order):
    rows = study.binding_rows()
    failed = {case: study.failed_rows(PLANTED[case][0], rows) for case in order}
    assert failed == {case: expected for case, (_, expected) in PLANTED.items()}


@pytest.mark.parametrize("met, missed", [("typical", "fast_cold"), ("fast_cold", "typical")])
def test_each_corner_is_judged_on_its_own_figure_in_both_orders(met, missed):
    results = {met: figures(nf_max_db=6.0), missed: figures(nf_max_db=7.0), "slow_hot": figures()}
    shifted = {factor: figures() for factor in study.SHIFTS}
    judged = {corner: (value, passed) for name, corner, value, _, _, passed in study.judged_targets(results, shifted)
              if name == "nf_max_db" and corner != "slow_hot"}
    assert judged == {met: (6.0, True), missed: (7.0, False)}


# reading a run's folder

RUN = Path(__file__).resolve().parent / "cases" / "lna_run"


@pytest.fixture
def run_folder(tmp_path):
    return shutil.copytree(RUN, tmp_path / "run")


def test_a_well_formed_run_folder_is_read(run_folder):
    result = study.read_chain(run_folder, "slow_hot", 1.71, 85)
    assert result.currents == (3.012e-3, 1.497e-3, 2.405e-3)
    assert result.supply == 8.118e-3
    assert result.pdc_mw == pytest.approx(8.118e-3 * 1.71 * 1e3)
    assert result.s21_60g_db == pytest.approx(20.0)
    assert result.peak == (60e9, pytest.approx(20.0))


@pytest.mark.parametrize("bias", [
    "3.012e-03 first 2.405e-03 8.118e-03\n", "3.012e-03 nan 2.405e-03 8.118e-03\n", "3.012e-03 1.497e-03 2.405e-03\n",
    None,
], ids=["word", "nan", "three values", "missing"])
def test_a_garbled_short_or_missing_bias_file_is_refused(run_folder, bias):
    if bias is None:
        (run_folder / "bias.txt").unlink()
    else:
        (run_folder / "bias.txt").write_text(bias)
    with pytest.raises((study.StudyError, ValueError, OSError), match="bias.txt"):
        study.read_chain(run_folder, "slow_hot", 1.71, 85)
