"""Post script of the LNA's compression bench: the input 1 dB compression point at 60 GHz, with the gain,
supply current and greatest spur at every input level.

The deck drives RFIN from 50 ohm with v(env) sin(2 pi 60 GHz t), where v(env) steps up through the input
levels, holds each for whole nanoseconds and ramps between them in 0.1 ns. After `linearize` it writes
p1db.txt, wrdata of v(env), v(rfout) and i(vsupply) at 32 samples a period. Each plateau of v(env) is one
level, read in its last 1 ns window once the window before gives the same fundamental. A level that has not
settled is never read: the run fails if the compression point needs it, and a level past the point that has
not settled (the LNA's half-rate oscillation at fast_cold) is only counted.
"""

import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy

from gamlay import rf
from gamlay.post import report

RECORD = "p1db.txt"
COLUMNS = 6
FREQUENCY = 60e9
SAMPLES_PER_PERIOD = 32
WINDOW_PERIODS = 60
WINDOW_SAMPLES = SAMPLES_PER_PERIOD * WINDOW_PERIODS
STEP = 1.0 / (SAMPLES_PER_PERIOD * FREQUENCY)
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
COMPRESSION_DB = 1.0
SETTLED_DB = 0.05
PLATEAU_TOLERANCE = 1e-6
# wrdata prints nine significant digits, so a time near 100 ns is good to only 1e-15 s (0.2 % of a step)
GRID_TOLERANCE = 0.02


class P1dbError(ValueError):
    pass


class Record(NamedTuple):
    time: numpy.ndarray
    envelope: numpy.ndarray
    output: numpy.ndarray
    supply: numpy.ndarray


class Level(NamedTuple):
    input_dbm: float
    gain_db: float
    supply_ma: float
    line_dbc: float
    line_hz: float
    change_db: float
    place: str

    @property
    def settled(self):
        return abs(self.change_db) <= SETTLED_DB


# the record

def read_record(text):
    """The time, v(env), v(rfout) and i(vsupply) of wrdata's lines 't v(env) t v(rfout) t i(vsupply)'."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        content = line.strip()
        if not content:
            continue
        try:
            values = rf.finite_numbers(content, COLUMNS, f"{RECORD} line {number}")
        except rf.RfError as error:
            raise P1dbError(str(error)) from None
        if not values[0] == values[2] == values[4]:
            raise P1dbError(f"{RECORD} line {number}: the vectors are at different times: {content!r}")
        rows.append((values[0], values[1], values[3], values[5]))
    if not rows:
        raise P1dbError(f"{RECORD} holds no samples")
    record = Record(*numpy.array(rows).T)
    if abs(record.time[0]) > GRID_TOLERANCE * STEP:
        raise P1dbError(f"{RECORD} starts at {record.time[0]:.9e} s, and the sweep starts at 0")
    check_sampling(record.time)
    return record


def check_sampling(time):
    """Fails unless every sample lies on the uniform grid of STEP from the first one."""
    offsets = (time - time[0]) / STEP - numpy.arange(len(time))
    off_grid = numpy.flatnonzero(numpy.abs(offsets) > GRID_TOLERANCE)
    if len(off_grid):
        index = off_grid[0]
        raise P1dbError(f"{RECORD} is not sampled uniformly at {SAMPLES_PER_PERIOD} samples a period of "
                        f"{FREQUENCY / 1e9:g} GHz: sample {index + 1} at {time[index]:.9e} s lies "
                        f"{offsets[index]:+.3f} steps off the grid")


# levels and their windows

def plateaus(envelope, tolerance=PLATEAU_TOLERANCE):
    """(first, stop) sample ranges of the maximal runs of two samples or more in which the envelope is
    positive and stays within a relative tolerance of the run's first value."""
    values = numpy.asarray(envelope, dtype=float).tolist()
    runs = []
    first = 0
    for index in range(1, len(values) + 1):
        if index < len(values) and abs(values[index] - values[first]) <= tolerance * abs(values[first]):
            continue
        if index - first >= 2 and values[first] > 0:
            runs.append((first, index))
        first = index
    return runs


def available_dbm(amplitude):
    """The available power of a source of peak open-circuit amplitude (V) and SOURCE_OHM, in dBm."""
    if not amplitude > 0:
        raise P1dbError(f"an input amplitude of {amplitude!r} V has no power")
    return 10.0 * math.log10(amplitude**2 / (8.0 * SOURCE_OHM) / 1e-3)


def check_rising(inputs_dbm):
    for number, (lower, upper) in enumerate(zip(inputs_dbm, inputs_dbm[1:]), 1):
        if not upper > lower:
            raise P1dbError(f"the input levels must rise strictly, and level {number + 1} at {upper:.2f} dBm "
                            f"follows level {number} at {lower:.2f} dBm")


def windows(first, stop, count, place):
    """The window before the last one and the last one of a plateau, as slices of the record.

    The deck holds each level up to a whole nanosecond of its record, which starts at 0, so the last window
    ends at the plateau's last sample, on that nanosecond within a sample. A plateau that the record's end
    cuts off elsewhere is a truncated record.
    """
    end = stop - 1
    whole = abs(end - round(end / WINDOW_SAMPLES) * WINDOW_SAMPLES) <= 1
    if stop == count and not whole:
        raise P1dbError(f"{RECORD} is truncated: it ends {end * STEP * 1e9:.3f} ns into the sweep, inside "
                        f"{place}, and not on a whole nanosecond")
    if stop - first < 2 * WINDOW_SAMPLES:
        raise P1dbError(f"{place} holds {stop - first} samples, shorter than the two windows of {WINDOW_SAMPLES} "
                        f"samples ({WINDOW_PERIODS} periods) that a level is read in")
    if not whole:
        raise P1dbError(f"{place} ends at {end * STEP * 1e9:.3f} ns, not on a whole nanosecond")
    return slice(stop - 2 * WINDOW_SAMPLES, stop - WINDOW_SAMPLES), slice(stop - WINDOW_SAMPLES, stop)


# figures of a window

def fundamental(time, values):
    """The complex amplitude of FREQUENCY in a window of whole periods, (2/N) sum(v exp(-j 2 pi f t))."""
    values = numpy.asarray(values, dtype=float)
    if not len(values):
        raise P1dbError("an empty window has no fundamental")
    phases = numpy.exp(-2j * math.pi * FREQUENCY * numpy.asarray(time, dtype=float))
    return complex(2.0 / len(values) * numpy.sum(values * phases))


def output_dbm(amplitude):
    """The power of a peak amplitude (V, complex or real) into LOAD_OHM, in dBm."""
    if abs(amplitude) == 0:
        raise P1dbError(f"v(rfout) has no component at {FREQUENCY / 1e9:g} GHz")
    return 10.0 * math.log10(abs(amplitude) ** 2 / (2.0 * LOAD_OHM) / 1e-3)


def unsettled(level):
    return P1dbError(f"{level.place} has not settled: its fundamental changes by {level.change_db:+.4f} dB "
                     f"between its last two windows, more than {SETTLED_DB} dB")


def greatest_line(values):
    """(dBc, Hz) of the greatest spectral line of one window that is no harmonic of the drive.

    The window's DFT has a line at every multiple of FREQUENCY / WINDOW_PERIODS up to the Nyquist frequency.
    DC and every multiple of FREQUENCY are left out, and of equal lines the lowest in frequency is taken.
    """
    if len(values) != WINDOW_SAMPLES:
        raise P1dbError(f"a window of {len(values)} samples, expected {WINDOW_SAMPLES}")
    spectrum = numpy.abs(numpy.fft.rfft(numpy.asarray(values, dtype=float)))
    carrier = spectrum[WINDOW_PERIODS]
    if carrier == 0:
        raise P1dbError(f"v(rfout) has no component at {FREQUENCY / 1e9:g} GHz")
    harmonic = numpy.arange(len(spectrum)) % WINDOW_PERIODS == 0
    index = int(numpy.argmax(numpy.where(harmonic, -1.0, spectrum)))
    if spectrum[index] == 0:
        raise P1dbError("v(rfout) holds no line besides the harmonics of the drive")
    return 20.0 * math.log10(spectrum[index] / carrier), index * FREQUENCY / WINDOW_PERIODS


# the sweep

def compression_point(inputs_dbm, gains_db, compression_db=COMPRESSION_DB):
    """The input power where the gain first falls compression_db below the gain at the lowest level.

    It is interpolated linearly in dB between the last level above that line and the first one at or below
    it, so a gain that expands before it compresses is measured against the lowest level all the same.
    """
    if len(inputs_dbm) != len(gains_db) or len(inputs_dbm) < 2:
        raise P1dbError(f"{len(inputs_dbm)} input levels and {len(gains_db)} gains, and a sweep needs 2 "
                        f"levels or more with a gain each")
    check_rising(inputs_dbm)
    line = gains_db[0] - compression_db
    for index in range(1, len(gains_db)):
        if gains_db[index] <= line:
            lower_dbm, lower_db = inputs_dbm[index - 1], gains_db[index - 1]
            upper_dbm, upper_db = inputs_dbm[index], gains_db[index]
            return lower_dbm + (line - lower_db) / (upper_db - lower_db) * (upper_dbm - lower_dbm)

    compressions = [gains_db[0] - gain for gain in gains_db]
    worst = max(range(len(compressions)), key=compressions.__getitem__)
    raise P1dbError(f"the gain never compresses by {compression_db:g} dB: greatest compression "
                    f"{compressions[worst]:.3f} dB at {inputs_dbm[worst]:.2f} dBm")


def levels(record):
    """The input power, gain, supply current, greatest spur and settling of every plateau, in rising power."""
    found = plateaus(record.envelope)
    if len(found) < 2:
        raise P1dbError(f"v(env) holds {len(found)} plateaus, and a sweep needs 2 levels or more")
    inputs = [available_dbm(float(record.envelope[first:stop].mean())) for first, stop in found]
    check_rising(inputs)

    result = []
    for number, ((first, stop), input_dbm) in enumerate(zip(found, inputs), 1):
        place = f"level {number} ({input_dbm:.2f} dBm from {record.time[first] * 1e9:.3f} ns)"
        previous, last = windows(first, stop, len(record.time), place)
        before = fundamental(record.time[previous], record.output[previous])
        after = fundamental(record.time[last], record.output[last])
        line_dbc, line_hz = greatest_line(record.output[last])
        supply_ma = -float(record.supply[last].mean()) * 1e3
        result.append(Level(input_dbm, output_dbm(after) - input_dbm, supply_ma, line_dbc, line_hz,
                            output_dbm(after) - output_dbm(before), place))
    return result


def read_levels(found, compression_db=COMPRESSION_DB):
    """The levels that are read, up to the compression point and past it, and the count of those past it
    that have not settled.

    Every level up to the first one at or below the line must have settled, because the point is read from
    them; an earlier one that has not fails the run.
    """
    read, skipped, crossed = [], 0, False
    for level in found:
        if not level.settled:
            if not crossed:
                raise unsettled(level)
            skipped += 1
            continue
        read.append(level)
        crossed = crossed or level.gain_db <= read[0].gain_db - compression_db
    return read, skipped


def figures(folder):
    found, skipped = read_levels(levels(read_record(read(Path(folder) / RECORD))))
    gains = [level.gain_db for level in found]
    result = {
        "ip1db_dbm": compression_point([level.input_dbm for level in found], gains),
        "gain_db": gains[0],
    }
    for number, level in enumerate(found, 1):
        result[f"pin{number}_dbm"] = level.input_dbm
        result[f"gain{number}_db"] = level.gain_db
        result[f"idd{number}_ma"] = level.supply_ma
        result[f"line{number}_dbc"] = level.line_dbc
        result[f"line{number}_ghz"] = level.line_hz / 1e9
    worst = max(found, key=lambda level: level.line_dbc)
    result["line_dbc"] = worst.line_dbc
    result["line_ghz"] = worst.line_hz / 1e9
    result = {name: float(value) for name, value in result.items()}
    result["unsettled"] = skipped
    return result


def read(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise P1dbError(f"{path} cannot be read: {error}") from None


def main():
    return report("p1db", figures, (P1dbError,))


if __name__ == "__main__":
    sys.exit(main())
