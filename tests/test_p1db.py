import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from scipy import integrate, optimize

from gamlay.post import p1db

ROOT = Path(__file__).resolve().parent.parent
STEP = 1.0 / (32 * 60e9)
WINDOW = 1920
RAMP = 0.1e-9
OMEGA = 2 * math.pi * 60e9


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "gamlay.post.p1db"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(output):
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in output.splitlines())}


def amplitude(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


# records in wrdata's layout

def staircase(levels_dbm, holds_ns):
    """Time, v(env) and level of every sample of the deck's envelope, whose holds include their ramps and end
    on whole nanoseconds. A ramp belongs to the level it reaches."""
    corners, values, ends = [0.0], [0.0], []
    for dbm, hold in zip(levels_dbm, holds_ns):
        corners += [corners[-1] + RAMP, corners[-1] + hold * 1e-9]
        values += [amplitude(dbm)] * 2
        ends.append(corners[-1])
    time = numpy.arange(round(corners[-1] / STEP) + 1) * STEP
    level = numpy.minimum(numpy.searchsorted(ends, time - STEP / 2), len(ends) - 1)
    return time, numpy.interp(time, corners, values), level


def linear(gains_db, tones=(), phase=0.4):
    """An amplifier of a given power gain at each level, with tones of (GHz, dBc at each level) on its output."""
    gains = numpy.asarray(gains_db, dtype=float)

    def amplify(time, envelope, level):
        wave = numpy.sin(OMEGA * time + phase)
        for ghz, dbc in tones:
            ratios = 10 ** (numpy.broadcast_to(numpy.asarray(dbc, dtype=float), gains.shape) / 20)
            wave = wave + ratios[level] * numpy.sin(2 * math.pi * ghz * 1e9 * time)
        return 10 ** (gains[level] / 20) * envelope / 2 * wave

    return amplify


def limiter(gain, saturation):
    """vout = Vsat tanh(G vin / Vsat) of the port voltage vin, half the source's EMF."""
    def amplify(time, envelope, level):
        return saturation * numpy.tanh(gain * envelope / 2 * numpy.sin(OMEGA * time) / saturation)

    return amplify


def write(folder, levels_dbm, amplifier, holds_ns=None, supply_a=-0.012):
    holds_ns = holds_ns or [3] * len(levels_dbm)
    time, envelope, level = staircase(levels_dbm, holds_ns)
    current = supply_a + 0.003 * numpy.sin(2 * OMEGA * time)
    columns = numpy.column_stack([time, envelope, time, amplifier(time, envelope, level), time, current])
    path = folder / "p1db.txt"
    numpy.savetxt(path, columns, fmt="% .8e")
    return path


def figures(folder, levels_dbm, amplifier, holds_ns=None):
    write(folder, levels_dbm, amplifier, holds_ns)
    return p1db.figures(folder)


# the compression point

def tanh_compression_dbm(levels_dbm, gain, saturation):
    """The 1 dB point of the limiter against its gain at the lowest level, from the Fourier series of tanh."""
    def relative_gain(drive):
        first = 2 / math.pi * integrate.quad(lambda angle: math.tanh(drive * math.sin(angle)) * math.sin(angle),
                                             0, math.pi, epsabs=1e-13)[0]
        return 20 * math.log10(first / drive)

    def drive(dbm):
        return gain * amplitude(dbm) / 2 / saturation

    line = relative_gain(drive(levels_dbm[0])) - 1.0
    point = optimize.brentq(lambda dbm: relative_gain(drive(dbm)) - line, levels_dbm[0], levels_dbm[-1], xtol=1e-9)
    return point, relative_gain(drive(levels_dbm[0]))


def test_tanh_limiter_compresses_where_its_fourier_series_does(tmp_path):
    levels = [-40, -30, -24, -21, -20, -19, -18]
    write(tmp_path, levels, limiter(10.0, 0.5))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    expected, lowest = tanh_compression_dbm(levels, 10.0, 0.5)
    assert -19 < expected < -18
    assert values["ip1db_dbm"] == pytest.approx(expected, abs=0.2)
    assert values["gain_db"] == pytest.approx(20 + lowest, abs=1e-3)
    assert [values[f"pin{k}_dbm"] for k in range(1, 8)] == pytest.approx(levels, abs=1e-6)


def test_figures_are_printed_in_order(tmp_path):
    write(tmp_path, [-30, -20, -10], linear([20, 19.5, 18.5]))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    names = ("pin{}_dbm", "gain{}_db", "idd{}_ma", "line{}_dbc", "line{}_ghz")
    per_level = [name.format(k) for k in (1, 2, 3) for name in names]
    assert list(printed(result.stdout)) == ["ip1db_dbm", "gain_db", *per_level, "line_dbc", "line_ghz", "unsettled"]
    assert "ip1db_dbm = -15.0000\n" in result.stdout and "unsettled = 0\n" in result.stdout


def test_expansion_before_compression_is_measured_from_the_lowest_level(tmp_path):
    levels = [-30, -25, -20, -15, -10, -5, 0]
    result = figures(tmp_path, levels, linear([20, 20.3, 20.4, 19.6, 18.9, 19.2, 18.0]))
    assert result["gain_db"] == pytest.approx(20, abs=1e-6)
    assert result["ip1db_dbm"] == pytest.approx(-15 + 0.6 / 0.7 * 5, abs=1e-6)


@pytest.mark.parametrize("last_db, passes", [(19.01, False), (18.99, True)])
def test_compression_just_short_of_and_just_past_1_db(tmp_path, last_db, passes):
    write(tmp_path, [-30, -20, -10], linear([20, 19.5, last_db]))
    result = post(tmp_path)
    if passes:
        assert result.returncode == 0, result.stderr
        assert printed(result.stdout)["ip1db_dbm"] == pytest.approx(-20 + 0.5 / 0.51 * 10, abs=1e-4)
    else:
        assert result.returncode == 1 and result.stdout == ""
        assert "never compresses by 1 dB" in result.stderr and "0.990 dB at -10.00 dBm" in result.stderr


@pytest.mark.parametrize("gains, worst", [([20, 19.5, 19.7, 20.1], "0.500 dB at -20.00"),
                                          ([20, 19.7, 19.5, 20.1], "0.500 dB at -10.00")])
def test_greatest_compression_is_named_in_either_order(gains, worst):
    with pytest.raises(p1db.P1dbError, match=worst):
        p1db.compression_point([-30, -20, -10, 0], gains)


def test_crossing_does_not_depend_on_the_hold_times(tmp_path):
    levels = [-40, -30, -24, -21, -18]
    (tmp_path / "long").mkdir()
    (tmp_path / "short").mkdir()
    first = figures(tmp_path / "long", levels, limiter(10.0, 0.5), [4, 3, 4, 3, 4])
    second = figures(tmp_path / "short", levels, limiter(10.0, 0.5), [3, 4, 3, 4, 3])
    assert first["ip1db_dbm"] == pytest.approx(second["ip1db_dbm"], abs=1e-6)


@pytest.mark.parametrize("levels", [[-10, -20, -30], [-30, -20, -25, -15]])
def test_levels_that_do_not_rise_fail(tmp_path, levels):
    with pytest.raises(p1db.P1dbError, match="must rise strictly"):
        figures(tmp_path, levels, linear([20] * len(levels)))


def test_equal_levels_fail():
    with pytest.raises(p1db.P1dbError, match="must rise strictly"):
        p1db.compression_point([-30, -20, -20], [20, 19.5, 18])


def test_one_level_is_no_sweep(tmp_path):
    with pytest.raises(p1db.P1dbError, match="1 plateaus"):
        figures(tmp_path, [-30], linear([20]))


# settling

@pytest.mark.parametrize("change_db, passes", [(0.051, False), (0.049, True), (-0.051, False)])
def test_a_level_that_moves_in_its_last_window_fails(tmp_path, change_db, passes):
    steady = linear([20, 19.5])

    def drifting(time, envelope, level):
        late = time > time[-1] - 1e-9 + STEP / 2
        return steady(time, envelope, level) * numpy.where(late, 10 ** (change_db / 20), 1.0)

    write(tmp_path, [-30, -20], drifting)
    if passes:
        found = p1db.levels(p1db.read_record((tmp_path / "p1db.txt").read_text()))
        assert found[1].change_db == pytest.approx(change_db, abs=1e-4) and found[1].settled
    else:
        pattern = r"level 2 \(-20\.00 dBm.*not settled.*" + re.escape(f"{change_db:+.4f} dB")
        with pytest.raises(p1db.P1dbError, match=pattern):
            p1db.figures(tmp_path)


def drifting_from(level_number, change_db, gains_db):
    steady = linear(gains_db)

    def amplify(time, envelope, level):
        ends = numpy.flatnonzero(numpy.diff(level) != 0).tolist() + [len(time) - 1]
        late = numpy.zeros(len(time), dtype=bool)
        end = ends[level_number - 1]
        late[end - WINDOW + 1:end + 1] = True
        return steady(time, envelope, level) * numpy.where(late, 10 ** (change_db / 20), 1.0)

    return amplify


def test_a_level_past_the_compression_point_that_has_not_settled_is_only_counted(tmp_path):
    levels, gains = [-30, -20, -10, -5], [20, 19.5, 18.5, 17]
    (tmp_path / "drifting").mkdir()
    (tmp_path / "steady").mkdir()
    drifting = figures(tmp_path / "drifting", levels, drifting_from(4, 0.5, gains))
    steady = figures(tmp_path / "steady", levels[:3], linear(gains[:3]))
    assert drifting["unsettled"] == 1 and steady["unsettled"] == 0
    assert "pin4_dbm" not in drifting and drifting["ip1db_dbm"] == pytest.approx(steady["ip1db_dbm"])
    assert drifting["ip1db_dbm"] == pytest.approx(-15)


@pytest.mark.parametrize("level_number", [1, 2, 3])
def test_a_level_up_to_the_compression_point_that_has_not_settled_fails_the_run(tmp_path, level_number):
    write(tmp_path, [-30, -20, -10, -5], drifting_from(level_number, -0.06, [20, 19.5, 18.5, 17]))
    result = post(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert f"level {level_number} (" in result.stderr and "has not settled" in result.stderr


# the greatest line that is no harmonic, and the supply current

@pytest.mark.parametrize("low_dbc, high_dbc, ghz", [(-20, -30, 30), (-30, -20, 45)])
def test_greatest_line_in_a_window_in_either_order(tmp_path, low_dbc, high_dbc, ghz):
    tones = [(30, low_dbc), (45, high_dbc), (120, -6), (180, -8)]
    result = figures(tmp_path, [-30, -20], linear([20, 18], tones))
    assert result["line1_dbc"] == pytest.approx(-20, abs=1e-4) and result["line1_ghz"] == ghz
    assert result["line_dbc"] == pytest.approx(-20, abs=1e-4) and result["line_ghz"] == ghz


@pytest.mark.parametrize("thirty, forty_five, ghz", [([-25, -40], [-40, -15], 45), ([-15, -40], [-40, -25], 30)])
def test_greatest_line_over_the_levels_in_either_order(tmp_path, thirty, forty_five, ghz):
    result = figures(tmp_path, [-30, -20], linear([20, 18], [(30, thirty), (45, forty_five)]))
    assert result["line_dbc"] == pytest.approx(-15, abs=1e-4) and result["line_ghz"] == ghz


def test_supply_current_is_the_mean_drawn_from_vsupply(tmp_path):
    result = figures(tmp_path, [-30, -20], linear([20, 18]))
    assert result["idd1_ma"] == pytest.approx(12, abs=1e-6) and result["idd2_ma"] == pytest.approx(12, abs=1e-6)


# records that can't be read

def cut(path, keep):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(keep(lines)))


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), "p1db.txt cannot be read"),
    (lambda path: cut(path, lambda lines: lines[:-960]), "truncated"),
    (lambda path: cut(path, lambda lines: lines[:500] + [lines[500].replace("e-", "x-", 1)] + lines[501:]),
     "line 501: not numbers"),
    (lambda path: cut(path, lambda lines: lines[:500] + [lines[500].rsplit(None, 1)[0] + "\n"] + lines[501:]),
     "line 501: 5 columns"),
    (lambda path: cut(path, lambda lines: lines[:-1] + [lines[-1][:40]]), "columns, expected 6"),
    (lambda path: cut(path, lambda lines: lines[:3000] + lines[3001:]), "not sampled uniformly"),
    (lambda path: cut(path, lambda lines: []), "no samples"),
])
def test_unreadable_records_fail_with_only_the_error(tmp_path, spoil, message):
    write(tmp_path, [-30, -20, -10], linear([20, 19.5, 18.5]), [3, 3, 4])
    spoil(tmp_path / "p1db.txt")
    result = post(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert message in result.stderr and len(result.stderr.splitlines()) == 1


def test_a_plateau_shorter_than_two_windows_is_named(tmp_path):
    write(tmp_path, [-30, -20, -10], linear([20, 19.5, 18.5]), [3, 2, 3])
    result = post(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "level 2 (-20.00 dBm" in result.stderr and "shorter than the two windows" in result.stderr


def test_time_that_drifts_off_the_grid_fails():
    time = numpy.arange(4000) * STEP * 1.001
    with pytest.raises(p1db.P1dbError, match="not sampled uniformly"):
        p1db.check_sampling(time)
    p1db.check_sampling(numpy.arange(4000) * STEP + 1e-15)


# the limits of the pure parts

@pytest.mark.parametrize("first, stop, count, message", [
    (2, 2 * WINDOW + 1, 9000, "shorter than the two windows"),
    (0, 2 * WINDOW + 3, 9000, "not on a whole nanosecond"),
    (0, 3 * WINDOW - 1, 9000, "not on a whole nanosecond"),
    (0, 2 * WINDOW + 3, 2 * WINDOW + 3, "truncated"),
    (100, 100 + 3 * WINDOW - 2, 100 + 3 * WINDOW - 2, "truncated"),
])
def test_windows_just_past_their_limits_fail(first, stop, count, message):
    with pytest.raises(p1db.P1dbError, match=message):
        p1db.windows(first, stop, count, "level 1")


@pytest.mark.parametrize("length", [2 * WINDOW, 2 * WINDOW + 1, 3 * WINDOW - 1])
def test_windows_end_at_the_plateau(length):
    stop = 3 * WINDOW + 1
    previous, last = p1db.windows(stop - length, stop, stop, "level 1")
    assert (previous.start, previous.stop, last.start, last.stop) == (
        stop - 2 * WINDOW, stop - WINDOW, stop - WINDOW, stop)


@pytest.mark.parametrize("offset, passes", [(0.019, True), (0.021, False), (-0.021, False)])
def test_sampling_just_inside_and_past_its_tolerance(offset, passes):
    time = numpy.arange(100) * STEP
    time[60] += offset * STEP
    if passes:
        p1db.check_sampling(time)
    else:
        with pytest.raises(p1db.P1dbError, match="sample 61 .* off the grid"):
            p1db.check_sampling(time)


def test_plateaus_are_positive_runs_within_their_tolerance():
    envelope = [0.0, 0.0, 0.5, 1.0, 1.0 + 0.9e-6, 1.0, 1.5, 2.0, 2.0 + 2.2e-6, 2.0 + 2.2e-6, -1.0, -1.0, 3.0]
    assert p1db.plateaus(envelope) == [(3, 6), (8, 10)]


def test_powers_and_fundamental_by_hand():
    assert p1db.available_dbm(0.2) == pytest.approx(-10, abs=1e-9)
    assert p1db.output_dbm(0.1j) == pytest.approx(-10, abs=1e-9)
    time = 1e-9 + numpy.arange(WINDOW) * STEP
    wave = 0.3 * numpy.sin(OMEGA * time + 1.0) + 0.1 * numpy.sin(3 * OMEGA * time) + 0.05
    assert abs(p1db.fundamental(time, wave)) == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("tones, expected", [
    ([(30, -20.001), (45, -20)], (-20, 45e9)),
    ([(30, -20), (45, -20.001)], (-20, 30e9)),
    ([(45, -20), (959, -20 + 1e-3)], (-20 + 1e-3, 959e9)),
    ([(1, -40), (960, -10), (900, -5)], (-40, 1e9)),
])
def test_greatest_line_of_close_lines_in_either_order_up_to_nyquist(tones, expected):
    time = numpy.arange(WINDOW) * STEP
    wave = numpy.sin(OMEGA * time) + sum(10 ** (dbc / 20) * numpy.cos(2 * math.pi * ghz * 1e9 * time)
                                         for ghz, dbc in tones)
    dbc, frequency = p1db.greatest_line(wave)
    assert dbc == pytest.approx(expected[0], abs=1e-6) and frequency == expected[1]


@pytest.mark.parametrize("line", [" 1e-12 nan 1e-12 0.1 1e-12 -0.01", " 1e-12 0.01 2e-12 0.1 1e-12 -0.01"])
def test_a_line_with_nan_or_unequal_times_fails(line):
    with pytest.raises(p1db.P1dbError, match="line 1"):
        p1db.read_record(line + "\n")
