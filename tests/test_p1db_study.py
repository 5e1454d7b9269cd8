import io
import math

import numpy
import pytest

from gamlay.ngspice import SimulationError
from gamlay.post import p1db
from gamlay.post.p1db import Level, P1dbError
from studies.p1db import study

OMEGA = 2 * math.pi * 60e9
INPUTS = (-50.0, -42.0, -38.0, -36.0)

DECK = """\
Venv env 0 pwl(0 0 0.1n {a1} 3n {a1} 3.1n {a2} 6n {a2}
+ 6.1n {a3} 10n {a3})
.param pin1=-50 pin2=-40 pin3=-30
.control
tran 5.2083333333333e-13 10n 0 5.2083333333333e-13
.endc
"""


def level(input_dbm=-50.0, gain_db=30.0, change_db=0.0, line_dbc=-80.0, line_hz=12e9, supply_ma=20.0):
    return Level(input_dbm, gain_db, supply_ma, line_dbc, line_hz, change_db, f"level at {input_dbm} dBm")


def amplitude(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def wrdata(time, envelope, output, supply):
    buffer = io.StringIO()
    numpy.savetxt(buffer, numpy.column_stack([time, envelope, time, output, time, supply]), fmt="% .8e")
    return buffer.getvalue()


def held_text(input_dbm, gain_db, tone_dbc, end_ns=3):
    """wrdata's record of a held run of a linear amplifier with a tone at 30 GHz on its output."""
    time = numpy.arange(end_ns * p1db.WINDOW_SAMPLES + 1) * p1db.STEP
    envelope = numpy.interp(time, [0.0, 0.1e-9, end_ns * 1e-9], [0.0, amplitude(input_dbm), amplitude(input_dbm)])
    wave = numpy.sin(OMEGA * time + 0.4) + 10 ** (tone_dbc / 20) * numpy.sin(OMEGA / 2 * time)
    output = 10 ** (gain_db / 20) * envelope / 2 * wave
    supply = -0.012 + 0.003 * numpy.sin(2 * OMEGA * time)
    return wrdata(time, envelope, output, supply)


def held_record(input_dbm, gain_db, tone_dbc):
    return p1db.read_record(held_text(input_dbm, gain_db, tone_dbc))


# the decks

def test_the_levels_and_their_holds_come_from_the_deck():
    assert study.level_count(DECK) == 3
    assert study.holds_ns(DECK) == pytest.approx([3.0, 3.0, 4.0])


def test_a_held_deck_keeps_one_level_and_stops_at_36_ns():
    (old_source, new_source), (old_sweep, new_sweep) = study.held(DECK, 2)
    assert old_source.startswith("pwl(0 0 0.1n {a1}") and old_source.endswith("10n {a3})")
    assert new_source == "pwl(0 0 0.1n {a2} 36n {a2})"
    assert old_sweep == "tran 5.2083333333333e-13 10n 0 5.2083333333333e-13"
    assert new_sweep == "tran 5.2083333333333e-13 36n 0 5.2083333333333e-13"


def test_a_level_the_deck_lacks_is_refused():
    with pytest.raises(study.StudyError, match="no level a4"):
        study.held(DECK, 4)


def test_the_bench_deck_gives_eight_levels_each_with_its_held_deck():
    deck = study.DECK.read_text()
    count = study.level_count(deck)
    assert count == 8
    assert len(study.holds_ns(deck)) == count
    for number in range(1, count + 1):
        (old_source, new_source), _ = study.held(deck, number)
        assert old_source in deck and f"{{a{number}}}" in new_source


# a held run's figures

def test_a_held_level_gives_its_gain_line_and_supply():
    found = study.held_level(held_record(-38.0, 31.0, -30.0), "held")
    assert found.input_dbm == pytest.approx(-38.0, abs=1e-6)
    assert found.gain_db == pytest.approx(31.0, abs=1e-3)
    assert found.change_db == pytest.approx(0.0, abs=1e-4)
    assert found.line_dbc == pytest.approx(-30.0, abs=0.01)
    assert found.line_hz == pytest.approx(30e9)
    assert found.supply_ma == pytest.approx(12.0, abs=1e-6)


def test_the_half_rate_line_is_read_against_the_drive():
    assert study.half_rate_dbc(held_record(-38.0, 31.0, -30.0)) == [pytest.approx(-30.0, abs=0.01)]


@pytest.mark.parametrize("ghz, divided", [(30, True), (90, True), (150, True), (60, False), (120, False), (48, False),
                                          (91, False)])
def test_products_of_the_divided_drive_lie_at_odd_multiples_of_30_ghz(ghz, divided):
    assert study.odd_multiple(ghz * 1e9) == divided


def test_a_record_of_two_levels_is_no_held_run():
    record = held_record(-38.0, 31.0, -60.0)
    envelope = record.envelope.copy()
    envelope[len(envelope) // 2:] *= 1.5
    with pytest.raises(P1dbError, match="2 plateaus"):
        study.held_level(record._replace(envelope=envelope), "held")


# a run

def job(tmp_path, number=3):
    return study.Job("typical", number, tmp_path / f"level{number}", ())


def test_a_run_reads_the_record_that_ngspice_wrote(tmp_path, monkeypatch):
    def bench(name, folder, corner, replace):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / p1db.RECORD).write_text(held_text(-38.0, 31.0, -30.0))

    monkeypatch.setattr(study, "run_bench", bench)
    (found,), (half,) = study.run(job(tmp_path))
    assert found.gain_db == pytest.approx(31.0, abs=1e-3) and half == pytest.approx(-30.0, abs=0.01)


def test_a_run_that_ngspice_fails_fails_the_study(tmp_path, monkeypatch):
    def bench(name, folder, corner, replace):
        raise SimulationError(f"ngspice reported a timestep too small in {folder}")

    monkeypatch.setattr(study, "run_bench", bench)
    with pytest.raises(SimulationError, match="timestep too small"):
        study.run(job(tmp_path))


def test_a_record_left_from_an_earlier_run_is_never_read(tmp_path, monkeypatch):
    folder = job(tmp_path).folder
    folder.mkdir(parents=True)
    (folder / p1db.RECORD).write_text(held_text(-38.0, 31.0, -30.0))
    monkeypatch.setattr(study, "run_bench", lambda name, folder, corner, replace: None)
    with pytest.raises(study.StudyError, match="typical level 3 held in .*cannot be read"):
        study.run(job(tmp_path))


def test_a_truncated_record_names_its_run(tmp_path, monkeypatch):
    def bench(name, folder, corner, replace):
        folder.mkdir(parents=True, exist_ok=True)
        lines = held_text(-38.0, 31.0, -30.0).splitlines()
        (folder / p1db.RECORD).write_text("\n".join(lines[:-100]) + "\n")

    monkeypatch.setattr(study, "run_bench", bench)
    with pytest.raises(study.StudyError, match="typical level 3 held in .*truncated"):
        study.run(job(tmp_path))


# the rules that leave a held level out

@pytest.mark.parametrize("line_dbc, reasons", [(-40.0, []), (-39.99, ["line above -40 dBc"])])
def test_a_line_just_above_40_dbc_leaves_the_level_out(line_dbc, reasons):
    assert study.left_out(level(line_dbc=line_dbc)) == reasons


@pytest.mark.parametrize("change_db, reasons", [(0.05, []), (-0.05, []), (0.0501, ["unsettled"]),
                                                (-0.0501, ["unsettled"])])
def test_a_change_just_past_settled_db_leaves_the_level_out(change_db, reasons):
    assert study.left_out(level(change_db=change_db)) == reasons


def test_the_held_point_skips_the_levels_left_out():
    levels = [level(-50.0, 30.0), level(-42.0, 29.8), level(-38.0, 20.0, line_dbc=-39.99), level(-36.0, 28.8)]
    assert study.held_point(levels) == pytest.approx(-42.0 + 0.8 * 6.0)


def test_the_held_point_needs_its_lowest_level():
    levels = [level(-50.0, 30.0, change_db=0.06), level(-42.0, 29.0), level(-38.0, 28.0)]
    point, why = study.outcome(study.held_point, levels)
    assert point is None and "-50.00 dBm" in why and "unsettled" in why


def test_the_bench_point_follows_the_post_script():
    levels = [level(-50.0, 30.0), level(-42.0, 29.5, change_db=0.2), level(-38.0, 28.0)]
    point, why = study.outcome(study.bench_point, levels)
    assert point is None and "has not settled" in why
    levels[1] = level(-42.0, 28.5)
    levels[2] = level(-38.0, 28.0, change_db=0.2)
    assert study.outcome(study.bench_point, levels) == (pytest.approx(-42.0 - 0.5 / 1.5 * 8.0), None)


# the report

def corner(name, steps_db, held_db, halves=(-90.0,) * len(INPUTS), **last):
    """A Corner whose staircase and held runs differ in gain alone, but for figures of the last held level."""
    held = [level(dbm, gain) for dbm, gain in zip(INPUTS, held_db)]
    held[-1] = held[-1]._replace(**last)
    steps = [level(dbm, gain) for dbm, gain in zip(INPUTS, steps_db)]
    return study.Corner(name, steps, held, list(halves), list(halves))


def test_a_corner_pairs_each_step_with_its_held_run():
    steps = [level(dbm) for dbm in INPUTS]
    held_runs = [([level(dbm + 0.005)], [-90.0 - k]) for k, dbm in enumerate(INPUTS)]
    found = study.paired("typical", (steps, [-80.0] * len(INPUTS)), held_runs)
    assert found.held[1].input_dbm == pytest.approx(-41.995) and found.held_half == [-90.0, -91.0, -92.0, -93.0]
    held_runs[2] = ([level(-37.98)], [-90.0])
    with pytest.raises(study.StudyError, match="level 3 is -38.000 dBm in the staircase and -37.980 dBm held"):
        study.paired("typical", (steps, [-80.0] * len(INPUTS)), held_runs)


def test_each_row_gives_both_gains_their_difference_and_the_compression():
    lines = study.corner_table(corner("typical", (31.0, 30.9, 30.4, 30.1), (31.0, 30.8, 30.2, 29.9)))
    assert lines[0] == "## typical"
    assert len(lines) == 4 + len(INPUTS)
    assert lines[6] == ("| -38.00 | 30.400 | 30.200 | +0.200 | +0.0000 | +0.0000 | 0.800 | 20.000 | "
                        "-80.0 at 12 / -80.0 at 12 | -90.0 / -90.0 |  |")


def test_a_row_names_why_its_level_is_left_out():
    found = corner("fast_cold", (31.0, 30.9, 30.4, 30.1), (31.0, 30.8, 30.2, 29.9), change_db=0.3, line_dbc=-20.0,
                   line_hz=30e9)
    row = study.corner_table(found)[-1]
    assert row.endswith("| -80.0 at 12 / -20.0 at 30 | -90.0 / -90.0 | "
                        "unsettled at 36 ns, line above -40 dBc at 36 ns |")


def test_the_report_names_its_run_and_gives_both_points():
    found = [corner("typical", (31.0, 30.9, 30.4, 29.6), (31.0, 30.8, 30.0, 29.6)),
             corner("fast_cold", (31.0, 30.9, 30.4, 29.6), (31.0, 30.8, 30.0, 29.6), halves=(-90, -90, -50, -20),
                    line_dbc=-20.0, line_hz=90e9)]
    text = study.markdown(found, [3.0, 3.0, 4.0, 5.0], "abc1234 with uncommitted changes")
    lines = text.splitlines()
    assert lines[0].endswith("from make study-p1db on abc1234 with uncommitted changes")
    assert "| typical | -37.00 | -38.00 | +1.00 |" in lines
    assert "| fast_cold | -37.00 | -38.00 | +1.00 |" in lines
    assert "1.00 dB above the 36 ns point at typical and 1.00 dB above it at fast_cold" in text
    assert ("At fast_cold the line at 30 GHz, half the drive's frequency, lies above -40 dBc from -36.00 dBm in the "
            "36 ns runs and from -36.00 dBm in the staircase") in text
    assert "The greatest line of those 36 ns runs lies at 90 GHz" in text
    assert "At typical the line at 30 GHz" not in text


def test_the_report_says_where_the_settling_test_misses_the_bias():
    found = [corner("typical", (31.0, 30.9, 30.4, 29.6), (31.0, 30.8, 30.0, 29.6))]
    found[0].staircase[2] = found[0].staircase[2]._replace(change_db=-0.044)
    text = study.findings(found)
    assert "differs from the 36 ns gain by at most 0.40 dB (-38.00 dBm at typical)" in text
    assert "change by at most 0.044 dB over their last two windows, within the post script's 0.05 dB" in text
    assert "No run holds a line at 30 GHz above -40 dBc." in text


def test_a_point_that_cannot_be_read_is_given_with_its_reason():
    found = [corner("slow_hot", (31.0, 30.9, 30.8, 30.7), (31.0, 30.8, 30.6, 30.5))]
    lines = study.points_table(found)
    assert "| slow_hot | none | none | none |" in lines
    assert any(line.startswith("At slow_hot the post script reads no point: the gain never compresses")
               for line in lines)
    assert any(line.startswith("At slow_hot the 36 ns runs give no point:") for line in lines)
