"""RF figures of the benches: noise figures with the source at 290 K, and two-port gain, stability and noise.

ngspice gives every resistor the circuit's temperature, the source's too, while a noise figure is defined
with the source at 290 K. A `.noise` bench therefore makes its source resistor noiseless, and
noise_figure_db adds the source's noise at 290 K to the input-referred noise that ngspice prints. The
noise figure, NFmin and Rn of `.sp` noise are ngspice's two-port noise referred to a source at the
circuit's temperature, so refer_sp_figure_db and refer_sp_resistance scale the excess noise by T/290 K.
"""

import math

from gamlay.noise import to_db, to_linear
from gamlay.record import is_number

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
ZERO_CELSIUS = 273.15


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
        fields = line.split()
        if len(fields) != vectors * width:
            raise RfError(f"line {number}: {len(fields)} columns, expected {vectors * width}: {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RfError(f"line {number}: not numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RfError(f"line {number}: a value is not finite: {line.strip()!r}")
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


def at_frequency(rows, frequency, tolerance=1e-6):
    """The values of the row at frequency, within a relative tolerance."""
    for scale, values in rows:
        if abs(scale - frequency) <= tolerance * frequency:
            return values
    raise RfError(f"no row at {frequency:g} Hz")
