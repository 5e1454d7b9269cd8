"""RF figures of the benches: noise figures with the source at 290 K, two-port gain, stability and noise, and
the band figures of a sweep.

ngspice gives every resistor the circuit's temperature, the source's too, while a noise figure is defined
with the source at 290 K. A `.noise` bench therefore makes its source resistor noiseless, and
noise_figure_db adds the source's noise at 290 K to the input-referred noise that ngspice prints. The
noise figure, NFmin and Rn of `.sp` noise are ngspice's two-port noise referred to a source at the
circuit's temperature, so refer_sp_figure_db and refer_sp_resistance scale the excess noise by T/290 K.
Band figures are read from the Touchstone file that ngspice's wrs2p writes, and a band is judged only on a
sweep that holds a point at each of its edges.
"""

import io
import math
from pathlib import Path

import numpy
import skrf

from gamlay.noise import to_db, to_linear
from gamlay.record import is_number

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
ZERO_CELSIUS = 273.15
FREQUENCY_TOLERANCE = 1e-6
TOUCHSTONE_COLUMNS = 9


class RfError(ValueError):
    pass


def kelvin(temp_c):
    if not is_number(temp_c) or temp_c <= -ZERO_CELSIUS:
        raise RfError(f"temperature {temp_c!r} C is not above absolute zero")
    return temp_c + ZERO_CELSIUS


def positive(name, value):
    if not is_number(value) or value <= 0:
        raise RfError(f"{name} = {value!r} must be a positive finite number")
    return float(value)


def to_factor(decibels, name="noise figure"):
    if not is_number(decibels) or decibels < 0:
        raise RfError(f"{name} {decibels!r} dB is not a finite number of 0 dB or more")
    return to_linear(decibels)


# noise figures at 290 K

def noise_figure_db(input_noise, source_ohm):
    """Noise figure from the input-referred noise density (V/sqrt(Hz), at the source's EMF) of a bench
    whose source resistor is noiseless, with the source's own noise at 290 K."""
    if not is_number(input_noise) or input_noise < 0:
        raise RfError(f"input noise {input_noise!r} V/sqrt(Hz) is not a finite number of 0 or more")
    source = 4.0 * BOLTZMANN * REFERENCE_KELVIN * positive("source resistance", source_ohm)
    return to_db(1.0 + input_noise**2 / source)


def refer_sp_figure_db(figure_db, temp_c):
    """An `.sp` noise figure or NFmin of a circuit at temp_c, referred to a source at 290 K."""
    excess = to_factor(figure_db) - 1.0
    return to_db(1.0 + excess * kelvin(temp_c) / REFERENCE_KELVIN)


def refer_sp_resistance(rn_ohm, temp_c):
    """An `.sp` noise resistance Rn of a circuit at temp_c, as 4 k 290 K Rn."""
    if not is_number(rn_ohm) or rn_ohm < 0:
        raise RfError(f"noise resistance {rn_ohm!r} ohm is not a finite number of 0 or more")
    return rn_ohm * kelvin(temp_c) / REFERENCE_KELVIN


def source_noise_figure_db(source_z, fmin_db, zopt, rn_ohm):
    """Noise figure at the source impedance source_z from NFmin, Zopt and Rn, all at one reference."""
    if not source_z.real > 0:
        raise RfError(f"source impedance {source_z!r} has no positive real part")
    if zopt == 0:
        raise RfError("Zopt is 0")
    if not is_number(rn_ohm) or rn_ohm < 0:
        raise RfError(f"noise resistance {rn_ohm!r} ohm is not a finite number of 0 or more")
    conductance = rn_ohm / abs(zopt) ** 2
    return to_db(to_factor(fmin_db, "NFmin") + conductance / source_z.real * abs(source_z - zopt) ** 2)


# two-port figures from S-parameters

def impedance(reflection, z0=50.0):
    if reflection == 1:
        raise RfError("a reflection of 1 is an open circuit")
    return z0 * (1 + reflection) / (1 - reflection)


def stability_k(s11, s12, s21, s22):
    """Rollett's K."""
    if s12 * s21 == 0:
        raise RfError("S12 S21 is 0, so K is unbounded")
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def max_gain_db(s11, s12, s21, s22):
    """The maximum available gain where K is above 1 and |Delta| below 1, else the maximum stable gain.

    Returns the gain in dB and "MAG" or "MSG".
    """
    k = stability_k(s11, s12, s21, s22)
    stable_gain = abs(s21) / abs(s12)
    delta = s11 * s22 - s12 * s21
    if k > 1 and abs(delta) < 1:
        return to_db(stable_gain * (k - math.sqrt(k * k - 1))), "MAG"
    return to_db(stable_gain), "MSG"


def current_gain(s11, s12, s21, s22):
    """|h21|, the short-circuit current gain, which is the same for any real reference impedance."""
    return abs(-2 * s21 / ((1 - s11) * (1 + s22) + s12 * s21))


def unity_frequency(points):
    """The frequency where a gain falling with frequency first passes through 1, from (frequency, gain)
    pairs in rising frequency, interpolated on log scales."""
    points = [(positive("frequency", f), positive("gain", g)) for f, g in points]
    for (f1, g1), (f2, g2) in zip(points, points[1:]):
        if f2 <= f1:
            raise RfError(f"frequencies do not rise: {f1} then {f2}")
        if g1 >= 1.0 > g2:
            fraction = math.log(g1) / (math.log(g1) - math.log(g2))
            return math.exp(math.log(f1) + fraction * (math.log(f2) - math.log(f1)))
    raise RfError("the gain does not fall through 1 in the sweep")


# ngspice output

def finite_numbers(content, count, place):
    """The count finite numbers of one line of data; place names the line in the error."""
    fields = content.split()
    if len(fields) != count:
        raise RfError(f"{place}: {len(fields)} columns, expected {count}: {content!r}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise RfError(f"{place}: not numbers: {content!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise RfError(f"{place}: a value is not finite: {content!r}")
    return values


def read_wrdata(text, vectors, complex_values=False):
    """Rows of ngspice's wrdata of `vectors` vectors: (frequency, [values]).

    wrdata repeats the scale before each vector's one (real) or two (complex) columns. Every line must
    have exactly that many finite numbers and one frequency throughout.
    """
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        values = finite_numbers(line.strip(), vectors * width, f"line {number}")
        scales = values[::width]
        if any(scale != scales[0] for scale in scales):
            raise RfError(f"line {number}: the vectors are on different frequencies: {line.strip()!r}")
        if complex_values:
            row = [complex(values[i + 1], values[i + 2]) for i in range(0, len(values), width)]
        else:
            row = [values[i + 1] for i in range(0, len(values), width)]
        rows.append((scales[0], row))
    if not rows:
        raise RfError("no rows")
    return rows


def noise_figures(text, source_ohm):
    """(frequency, noise figure in dB) from wrdata of inoise_spectrum of a `.noise` bench with a
    noiseless source resistor."""
    return [(frequency, noise_figure_db(values[0], source_ohm)) for frequency, values in read_wrdata(text, 1)]


def at_frequency(rows, frequency, tolerance=FREQUENCY_TOLERANCE):
    """The values of the row at frequency, within a relative tolerance."""
    for scale, values in rows:
        if abs(scale - frequency) <= tolerance * frequency:
            return values
    raise RfError(f"no row at {frequency:g} Hz")


# Touchstone two-ports from ngspice's wrs2p

def rising(frequencies, name):
    for previous, following in zip(frequencies, frequencies[1:]):
        if not following > previous:
            raise RfError(f"{name}: frequencies do not rise: {previous:g} then {following:g}")


def touchstone_frequencies(text, name):
    """The frequencies of a two-port Touchstone 1 text, in the file's unit.

    The option line is required, because without it Touchstone's default unit is GHz and a file that lost
    its first lines would read 1e9 times too high. Every data line must hold exactly the nine finite numbers
    of one frequency. Noise data is not read.
    """
    if not text.strip():
        raise RfError(f"{name}: empty")
    options = 0
    frequencies = []
    for number, line in enumerate(text.splitlines(), 1):
        content = line.partition("!")[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            options += 1
            if options > 1 or frequencies:
                raise RfError(f"{name} line {number}: a second option line: {content!r}")
            continue
        if not options:
            raise RfError(f"{name} line {number}: data before the option line: {content!r}")
        frequencies.append(finite_numbers(content, TOUCHSTONE_COLUMNS, f"{name} line {number}")[0])

    if len(frequencies) < 2:
        raise RfError(f"{name}: a sweep needs 2 points or more, and the file holds {len(frequencies)}")
    if frequencies[0] < 0:
        raise RfError(f"{name}: a negative frequency {frequencies[0]:g}")
    rising(frequencies, name)
    return frequencies


def read_network(path):
    """The skrf two-port of a Touchstone 1 file (.s2p), such as ngspice's wrs2p writes.

    The text is checked line by line before skrf reads it, because skrf accepts a file without data points,
    NaN and infinite values, and takes a falling frequency for the start of noise data. skrf is given the
    text rather than the path, because with a path it first tries to unpickle the file.
    """
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise RfError(f"{path}: a two-port Touchstone file must be named .s2p")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RfError(f"{path}: cannot be read: {error}") from None
    frequencies = touchstone_frequencies(text, path)

    stream = io.StringIO(text)
    stream.name = path.name
    try:
        network = skrf.Network(stream)
    except Exception as error:
        raise RfError(f"{path}: skrf cannot read it: {error}") from error
    if network.nports != 2 or network.s.shape != (len(frequencies), 2, 2):
        raise RfError(f"{path}: skrf read parameters of shape {network.s.shape} from {len(frequencies)} two-port lines")
    scattering(network)
    rising(network.f, path)
    return network


# band figures of a two-port

def scattering(network):
    """S11, S12, S21 and S22 of a two-port, each over the sweep."""
    if network.nports != 2:
        raise RfError(f"{network.name}: {network.nports} ports, not a two-port")
    if not len(network.f):
        raise RfError(f"{network.name}: no swept points")
    s = network.s
    if not numpy.all(numpy.isfinite(s)):
        raise RfError(f"{network.name}: an S-parameter is not finite")
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def magnitude_db(values):
    with numpy.errstate(divide="ignore"):
        return 20.0 * numpy.log10(numpy.abs(values))


def sweep_index(frequencies, frequency):
    """The index of the swept point at frequency, within FREQUENCY_TOLERANCE. There is no interpolation."""
    frequency = positive("frequency", frequency)
    offsets = numpy.abs(numpy.asarray(frequencies, dtype=float) - frequency)
    matches = numpy.flatnonzero(offsets <= FREQUENCY_TOLERANCE * frequency)
    if not len(matches):
        raise RfError(f"no swept point at {frequency:g} Hz")
    return int(matches[0])


def band_span(frequencies, low, high):
    """The slice of a rising sweep from low to high inclusive.

    The sweep must hold a point at each edge, so that a band is never judged on fewer points than it claims.
    """
    low = positive("the band's low edge", low)
    high = positive("the band's high edge", high)
    if high < low:
        raise RfError(f"the band runs backwards, from {low:g} to {high:g} Hz")
    rising(frequencies, "sweep")
    return slice(sweep_index(frequencies, low), sweep_index(frequencies, high) + 1)


def band(network, low, high):
    return network[band_span(network.f, low, high)]


def extreme(values, frequencies, greatest):
    """The greatest or least value and its frequency, as (value, frequency).

    numpy's argmax and argmin take the first of equal values, so a tie takes the lowest frequency.
    """
    values = numpy.asarray(values, dtype=float)
    if numpy.isnan(values).any():
        raise RfError("a figure is not a number")
    index = int(numpy.argmax(values) if greatest else numpy.argmin(values))
    return float(values[index]), float(frequencies[index])


def s21_db_at(network, frequency):
    """|S21| in dB at the swept point at frequency."""
    _, _, s21, _ = scattering(network)
    return float(magnitude_db(s21)[sweep_index(network.f, frequency)])


def greatest_s11_db(network, low, high):
    """The greatest |S11| in dB from low to high inclusive, as (dB, frequency). A tie takes the lowest frequency."""
    part = band(network, low, high)
    s11, _, _, _ = scattering(part)
    return extreme(magnitude_db(s11), part.f, greatest=True)


def greatest_s22_db(network, low, high):
    """The greatest |S22| in dB from low to high inclusive, as (dB, frequency). A tie takes the lowest frequency."""
    part = band(network, low, high)
    _, _, _, s22 = scattering(part)
    return extreme(magnitude_db(s22), part.f, greatest=True)


def least_s21_db(network, low, high):
    """The least |S21| in dB from low to high inclusive, as (dB, frequency). A tie takes the lowest frequency."""
    part = band(network, low, high)
    _, _, s21, _ = scattering(part)
    return extreme(magnitude_db(s21), part.f, greatest=False)


def s21_peak(network):
    """The peak of |S21| over the whole sweep, as (frequency, dB). A tie takes the lowest frequency."""
    _, _, s21, _ = scattering(network)
    gain, frequency = extreme(magnitude_db(s21), network.f, greatest=True)
    return frequency, gain


def s21_droop_db(network, low, high):
    """The peak |S21| of the whole sweep less the least |S21| from low to high, in dB.

    The peak may lie outside the band, so a gain that peaks off band and droops into it is not flat.
    """
    _, peak = s21_peak(network)
    least, _ = least_s21_db(network, low, high)
    return peak - least


# stability over a sweep

def rollett_k(network):
    """Rollett's K at every swept point."""
    _, s12, s21, _ = scattering(network)
    unbounded = numpy.flatnonzero(s12 * s21 == 0)
    if len(unbounded):
        raise RfError(f"S12 S21 is 0 at {network.f[unbounded[0]]:g} Hz, so K is unbounded")
    return numpy.array(network.stability, dtype=float)


def edwards_sinsky_mu(network):
    """Edwards and Sinsky's mu at every swept point, (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)."""
    s11, s12, s21, s22 = scattering(network)
    delta = s11 * s22 - s12 * s21
    denominator = numpy.abs(s22 - delta * numpy.conj(s11)) + numpy.abs(s12 * s21)
    unbounded = numpy.flatnonzero(denominator == 0)
    if len(unbounded):
        raise RfError(f"S22 and S12 S21 are 0 at {network.f[unbounded[0]]:g} Hz, so mu is unbounded")
    return (1 - numpy.abs(s11) ** 2) / denominator


def least_k(network, low, high):
    """The least K from low to high inclusive, as (K, frequency). A tie takes the lowest frequency."""
    part = band(network, low, high)
    return extreme(rollett_k(part), part.f, greatest=False)


def least_mu(network, low, high):
    """The least mu from low to high inclusive, as (mu, frequency). A tie takes the lowest frequency."""
    part = band(network, low, high)
    return extreme(edwards_sinsky_mu(part), part.f, greatest=False)


# band noise figure of .sp noise

def real_figure(frequency, values):
    """The one value of a row of the NF vector. wrdata writes NF as complex, with no imaginary part."""
    if len(values) != 1:
        raise RfError(f"{frequency:g} Hz: {len(values)} values, expected the one of NF")
    figure = values[0]
    if isinstance(figure, complex):
        if figure.imag != 0:
            raise RfError(f"{frequency:g} Hz: the noise figure {figure!r} has an imaginary part")
        figure = figure.real
    return figure


def greatest_nf_db(rows, temp_c, low, high):
    """The greatest `.sp` noise figure from low to high inclusive, referred to 290 K, as (dB, frequency).

    rows are read_wrdata's rows of the NF vector of a circuit at temp_c. A tie takes the lowest frequency.
    """
    frequencies = [frequency for frequency, _ in rows]
    span = band_span(frequencies, low, high)
    figures = [refer_sp_figure_db(real_figure(frequency, values), temp_c) for frequency, values in rows[span]]
    return extreme(figures, frequencies[span], greatest=True)


def greatest_noise_db(figures, low, high):
    """The greatest of (frequency, noise figure in dB) rows from low to high inclusive, as (dB, frequency).

    The rows are noise_figures' of a `.noise` bench, already referred to 290 K. A tie takes the lowest frequency.
    """
    frequencies = [frequency for frequency, _ in figures]
    span = band_span(frequencies, low, high)
    return extreme([figure for _, figure in figures[span]], frequencies[span], greatest=True)
