import math
from pathlib import Path

import pytest

from gamlay import noise
from gamlay.noise import NoiseError, cascade_nf_db, cascade_noise_factor, mismatched_nf_db, with_extra_mismatch

TABLE_1 = Path(__file__).resolve().parent / "fixtures" / "broadband_lna_table1.txt"


def table_1_text():
    return TABLE_1.read_text(encoding="utf-8")


def replaced(old, new):
    text = table_1_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


# Table 1 of the 22 nm paper

def test_table_1_totals_from_the_stage_values():
    tables = noise.read_stage_table(table_1_text())

    assert sorted(tables) == [52.0, 65.0]
    for frequency, table in tables.items():
        assert len(table.nf_db) == 3
        total = cascade_nf_db(table.nf_db, table.gmax_db, table.gr_db)
        assert table.calculated_db is not None and table.simulated_db is not None
        assert abs(total - table.calculated_db) <= 0.005, frequency
        assert abs(total - table.simulated_db) <= 0.005, frequency


def test_table_1_columns_land_on_their_stages():
    tables = noise.read_stage_table(table_1_text())
    raw = table_1_text()

    # each stage value of the table is read into exactly one place
    for table in tables.values():
        read = list(table.nf_db) + list(table.gmax_db) + list(table.gr_db) + [table.output_gr_db]
        assert len(read) == 10
        for value in read:
            assert f"{value:.2f}" in raw

    # the stage-2 mismatch of the upper edge sits at stage 2's input, not at stage 1's
    upper = tables[65.0]
    assert min(upper.gr_db) == upper.gr_db[1]


def test_table_1_misses_when_stages_are_weighted_by_their_output_match():
    for table in noise.read_stage_table(table_1_text()).values():
        shifted = list(table.gr_db[1:]) + [table.output_gr_db]
        assert cascade_nf_db(table.nf_db, table.gmax_db, shifted) - table.calculated_db > 1.0


def test_cli_prints_the_reproduction(capsys):
    assert noise.main([str(TABLE_1), "--extra", "0", "1"]) == 0
    printed = capsys.readouterr().out
    assert "| 65 | 1 |" in printed


@pytest.mark.parametrize("arguments", [["missing.txt"], [str(TABLE_1), "--stage", "4"], [str(TABLE_1), "--stage", "0"]])
def test_cli_refuses(arguments, capsys):
    assert noise.main(arguments) == 1
    assert "gamlay.noise:" in capsys.readouterr().err


# hand-worked chains

def test_two_stage_friis_by_hand():
    # F1 = 10^0.2 = 1.5849, F2 = 10^0.6 = 3.9811, G1 = 10
    # F = 1.5849 + 2.9811 / 10 = 1.8830, which is 2.7485 dB
    assert cascade_nf_db([2.0, 6.0], [10.0, 20.0], [0.0, 0.0]) == pytest.approx(2.7485, abs=1e-3)


def test_three_stage_mismatch_by_hand():
    # F = 2 + (3 - 1) / (10 * 0.5) + (5 - 1) / (10 * 0.5 * 4 * 0.25) = 2 + 0.4 + 0.8
    assert cascade_noise_factor([2, 3, 5], [10, 4, 2], [0.5, 0.25, 1.0]) == pytest.approx(3.2, rel=1e-12)

    in_db = [noise.to_db(value) for value in (2, 3, 5)], [noise.to_db(value) for value in (10, 4, 2)]
    matching = [noise.to_db(value) for value in (0.5, 0.25, 1.0)]
    assert cascade_nf_db(*in_db, matching) == pytest.approx(noise.to_db(3.2), abs=1e-9)


def test_one_stage_is_its_own_figure():
    assert cascade_nf_db([3.3], [12.0], [-2.0]) == pytest.approx(3.3, abs=1e-12)


def test_last_matching_factor_enters_only_through_its_stage():
    assert cascade_nf_db([3, 5, 8], [12, 10, 6], [-1, -2, 0]) == cascade_nf_db([3, 5, 8], [12, 10, 6], [-1, -2, -9])


@pytest.mark.parametrize("ahead", [0, 1])
def test_more_mismatch_ahead_raises_the_total(ahead):
    matched = [0.0, 0.0, 0.0]
    worse = list(matched)
    worse[ahead] = -3.0
    figures, gains = [3.0, 5.0, 8.0], [12.0, 10.0, 6.0]
    assert cascade_nf_db(figures, gains, worse) > cascade_nf_db(figures, gains, matched)


def test_a_quieter_later_stage_lowers_the_total_in_both_orders():
    gains, matching = [10.0, 10.0], [0.0, 0.0]
    assert cascade_nf_db([3.0, 4.0], gains, matching) < cascade_nf_db([3.0, 9.0], gains, matching)
    assert cascade_nf_db([4.0, 3.0], gains, matching) > cascade_nf_db([3.0, 4.0], gains, matching)


# extra mismatch at one stage's input

def test_mismatched_stage_by_hand():
    # F = 10^0.3 = 1.99526, F - 1 doubles under 3.0103 dB, so F' = 1 + 2 * 0.99526 = 2.99053, which is 4.7575 dB
    assert mismatched_nf_db(3.0, 10 * math.log10(2)) == pytest.approx(4.7575, abs=1e-3)
    assert mismatched_nf_db(3.0, 0.0) == pytest.approx(3.0, abs=1e-12)


def test_extra_mismatch_matches_the_chain_written_out():
    figures, gains, matching = [3.0, 5.0, 8.0], [12.0, 10.0, 6.0], [-0.5, -1.0, -0.2]
    raised = [3.0, mismatched_nf_db(5.0, 2.0), 8.0]
    lowered = [-0.5, -3.0, -0.2]
    assert with_extra_mismatch(figures, gains, matching, 1, 2.0) == pytest.approx(
        cascade_nf_db(raised, gains, lowered), abs=1e-12)
    assert with_extra_mismatch(figures, gains, matching, 1, 2.0, stage_nf_held=True) == pytest.approx(
        cascade_nf_db(figures, gains, lowered), abs=1e-12)
    assert with_extra_mismatch(figures, gains, matching, 1, 0.0) == pytest.approx(
        cascade_nf_db(figures, gains, matching), abs=1e-12)


@pytest.mark.parametrize("stage", [-1, 3, 1.0, True])
def test_extra_mismatch_refuses_a_stage_outside_the_chain(stage):
    with pytest.raises(NoiseError, match="stage"):
        with_extra_mismatch([3.0, 5.0, 8.0], [12.0, 10.0, 6.0], [0.0, 0.0, 0.0], stage, 1.0)


@pytest.mark.parametrize("held", [False, True])
def test_extra_mismatch_refuses_a_gain(held):
    with pytest.raises(NoiseError, match="extra_db"):
        with_extra_mismatch([3.0, 5.0], [12.0, 10.0], [0.0, 0.0], 1, -0.01, stage_nf_held=held)


@pytest.mark.parametrize("figure, extra", [(-0.01, 1.0), (3.0, -0.01), (math.nan, 1.0), (3.0, math.inf), ("3", 1.0)])
def test_mismatched_stage_refuses(figure, extra):
    with pytest.raises(NoiseError):
        mismatched_nf_db(figure, extra)


# refusals of the chain

GOOD = {"nf_db": [3.0, 5.0], "gmax_db": [12.0, 10.0], "gr_db": [-1.0, 0.0]}


def chain_with(name, values):
    arguments = dict(GOOD)
    arguments[name] = values
    return arguments


def test_limits_themselves_are_accepted():
    assert cascade_nf_db([0.0, 0.0], [12.0, -3.0], [0.0, 0.0]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("name, values, message", [
    ("gr_db", [-1.0, 0.01], r"gr_db\[1\] = 0.01 dB is above 0 dB"),
    ("gr_db", [0.01, 0.0], r"gr_db\[0\]"),
    ("nf_db", [3.0, -0.01], r"nf_db\[1\] = -0.01 dB is below 0 dB"),
    ("nf_db", [-0.01, 3.0], r"nf_db\[0\]"),
])
def test_just_past_each_limit(name, values, message):
    with pytest.raises(NoiseError, match=message):
        cascade_nf_db(**chain_with(name, values))


@pytest.mark.parametrize("name", ["nf_db", "gmax_db", "gr_db"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "1.0", None, True])
def test_non_finite_or_non_numbers(name, bad):
    with pytest.raises(NoiseError, match="not a finite number"):
        cascade_nf_db(**chain_with(name, [0.0, bad]))


@pytest.mark.parametrize("name", ["nf_db", "gmax_db", "gr_db"])
def test_an_empty_list(name):
    with pytest.raises(NoiseError, match="empty"):
        cascade_nf_db(**chain_with(name, []))


@pytest.mark.parametrize("name", ["nf_db", "gmax_db", "gr_db"])
@pytest.mark.parametrize("values", [[0.0], [0.0, 0.0, 0.0]])
def test_unequal_lengths(name, values):
    with pytest.raises(NoiseError, match="differ in length"):
        cascade_nf_db(**chain_with(name, values))


@pytest.mark.parametrize("values", ["3.0", 3.0, None])
def test_not_a_list(values):
    with pytest.raises(NoiseError, match="list of numbers"):
        cascade_nf_db(**chain_with("nf_db", values))


@pytest.mark.parametrize("factors, gains, matching, message", [
    ([0.999, 2.0], [10.0, 10.0], [1.0, 1.0], r"noise_factors\[0\]"),
    ([2.0, 2.0], [10.0, 0.0], [1.0, 1.0], r"gains_max\[1\]"),
    ([2.0, 2.0], [10.0, 10.0], [1.001, 1.0], r"matching\[0\]"),
    ([2.0, 2.0], [10.0, 10.0], [1.0, 0.0], r"matching\[1\]"),
])
def test_linear_limits(factors, gains, matching, message):
    with pytest.raises(NoiseError, match=message):
        cascade_noise_factor(factors, gains, matching)


# tables that must not read

@pytest.mark.parametrize("old, new, message", [
    ("13.28", "13.2x", "not a number"),
    ("\t-18.16\t", "\t\t", "not a number"),
    ("G_{R_2} (dB)", "", "under no column"),
    ("G_{max_2} (dB)", "G_{max_3} (dB)", "block of stage 2"),
    ("G_{max_3} (dB)", "G_{min_3} (dB)", "unknown column"),
    ("Freq. (GHz)\t\tG_{max_2}", "Freq. (MHz)\t\tG_{max_2}", "in GHz"),
    ("Stage3", "Stage4", "bare Stage3"),
    ("65\t\t4.91\t-0.12\t6.27\n", "", "65 GHz lacks nf 3, gmax 3, gr 4"),
    ("52\t\t17.29\t-14.94\t4.17\n", "52\t\t17.29\t-14.94\t4.17\n52\t\t17.29\t-14.94\t4.17\n", "given twice"),
    ("52\t\t6.80\t-0.49\t14.73", "52\t\t6.80\t-0.49\t14.73\t1.0", "more cells"),
    ("65\t3.64\t\t3.64\t", "70\t3.64\t\t3.64\t", "65 GHz lacks calculated, simulated"),
    ("52\t-0.57", "fifty-two\t-0.57", "not a frequency"),
    ("52\t3.12\t\t3.12\t\n", "", "52 GHz lacks calculated, simulated"),
    ("65\t3.64\t\t3.64\t\n", "65\t3.64\t\t\t\n", "not a number"),
    ("Stage1\t\t\t\t\n", "Stage1\t\t\t\t\n52\t1\t2\t3\t4\n", "before any header"),
    ("52\t-0.57", "nan\t-0.57", "not a positive frequency"),
    ("65\t-0.06", "-65\t-0.06", "not a positive frequency"),
    ("\t13.28\t", "\tinf\t", "not finite"),
    ("Freq. (GHz)\t\tG_{max_3}", "Freq. (GHz)\t\t\t\t\nFreq. (GHz)\t\tG_{max_3}", "header with no columns"),
    ("Sim. NF _{tot} (dB)", "NF ₃ (dB)", "stage and total columns"),
    ("65\t3.64\t\t3.64\t\n", "65\t3.64\t\t3.64\t\nFreq. (GHz)\tCal. NF _{tot} (dB)\n", "second totals block"),
    ("Stage1\t\t\t\t\n", "", "outside a Stage block"),
])
def test_garbled_table_1(old, new, message):
    with pytest.raises(NoiseError, match=message):
        noise.read_stage_table(replaced(old, new))


@pytest.mark.parametrize("text, message", [("", "no Stage block"), ("Stage1\n", "no rows"),
                                           ("TABLE 1. nothing\n\n", "no Stage block")])
def test_empty_tables(text, message):
    with pytest.raises(NoiseError, match=message):
        noise.read_stage_table(text)


def test_a_missing_table_file(tmp_path):
    with pytest.raises(NoiseError, match="no such table"):
        noise.read_stage_table_file(tmp_path / "absent.txt")


def test_a_table_file_that_is_not_text(tmp_path):
    path = tmp_path / "table.txt"
    path.write_bytes(b"Stage1\t\xff\xfe\n")
    with pytest.raises(NoiseError, match="not UTF-8"):
        noise.read_stage_table_file(path)


def test_a_truncated_table_1():
    text = table_1_text()
    cut = text[: text.index("Stage3")]
    with pytest.raises(NoiseError, match="no totals block"):
        noise.read_stage_table(cut)
