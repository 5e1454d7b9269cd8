"""Figures of each stage of a chain of two-ports in its place, from the S-parameters of each stage alone.

The source that a stage sees is the output reflection of the stages ahead of it, driven from the chain's
own source, and its load is the input reflection of the stages after it, ending in the chain's load. From
those come each stage's available and transducer gain in its place and its noise figure with the source
impedance it sees. The available gains are the weights of the Friis expression, so `budget` gives the
chain's noise figure through gamlay.noise with each stage's Gmax and its matching factor Ga / Gmax.
"""

import math
from dataclasses import dataclass

import numpy

from gamlay import rf
from gamlay.noise import cascade_nf_db, to_db


ROUNDING_DB = 1e-6


class ChainError(ValueError):
    pass


def two_port(matrix):
    """matrix as a 2 by 2 complex array, refused unless it is one with finite entries."""
    try:
        s = numpy.asarray(matrix, dtype=complex)
    except (TypeError, ValueError):
        raise ChainError(f"{matrix!r} is not a 2 by 2 S-matrix") from None
    if s.shape != (2, 2) or not numpy.all(numpy.isfinite(s)):
        raise ChainError(f"{matrix!r} is not a 2 by 2 S-matrix of finite numbers")
    return s


def passive_reflection(name, value):
    if not isinstance(value, (int, float, complex)) or not math.isfinite(abs(value)) or abs(value) >= 1:
        raise ChainError(f"{name} reflection {value!r} is not inside the unit circle")
    return complex(value)


# reflections and gains of one two-port

def output_reflection(s, source):
    s, source = two_port(s), passive_reflection("source", source)
    return s[1, 1] + s[0, 1] * s[1, 0] * source / (1 - s[0, 0] * source)


def input_reflection(s, load):
    s, load = two_port(s), passive_reflection("load", load)
    return s[0, 0] + s[0, 1] * s[1, 0] * load / (1 - s[1, 1] * load)


def available_gain(s, source):
    """Power available at the output over power available from a source of reflection source."""
    s = two_port(s)
    out = output_reflection(s, source)
    if abs(out) >= 1:
        raise ChainError(f"the output reflection {out!r} is not inside the unit circle, so no power is available")
    return abs(s[1, 0]) ** 2 * (1 - abs(source) ** 2) / (abs(1 - s[0, 0] * source) ** 2 * (1 - abs(out) ** 2))


def transducer_gain(s, source, load):
    s = two_port(s)
    into = input_reflection(s, load)
    source = passive_reflection("source", source)
    return (abs(s[1, 0]) ** 2 * (1 - abs(source) ** 2) * (1 - abs(load) ** 2)
            / (abs(1 - into * source) ** 2 * abs(1 - s[1, 1] * load) ** 2))


def cascade(first, second):
    """The S-matrix of first followed by second."""
    a, b = two_port(first), two_port(second)
    loop = 1 - a[1, 1] * b[0, 0]
    return numpy.array([
        [a[0, 0] + a[0, 1] * a[1, 0] * b[0, 0] / loop, a[0, 1] * b[0, 1] / loop],
        [a[1, 0] * b[1, 0] / loop, b[1, 1] + b[0, 1] * b[1, 0] * a[1, 1] / loop],
    ])


# each stage in its place

def in_place(stages, source=0.0, load=0.0):
    """(source reflection, load reflection) that each stage of stages sees, in order."""
    if not stages:
        raise ChainError("a chain needs at least one stage")
    stages = [two_port(s) for s in stages]
    sources, ahead = [], None
    for s in stages:
        sources.append(source if ahead is None else output_reflection(ahead, source))
        ahead = s if ahead is None else cascade(ahead, s)
    loads, behind = [], None
    for s in reversed(stages):
        loads.append(load if behind is None else input_reflection(behind, load))
        behind = s if behind is None else cascade(s, behind)
    return list(zip(sources, reversed(loads)))


@dataclass(frozen=True)
class Noise:
    """A two-port's noise parameters referred to a source at 290 K: NFmin in dB, Zopt in ohm, Rn in ohm."""

    nfmin_db: float
    zopt: complex
    rn_ohm: float


@dataclass(frozen=True)
class Place:
    source: complex
    load: complex
    nf_db: float
    available_db: float
    transducer_db: float
    gmax_db: float
    matching_db: float


def places(stages, noises, z0=50.0):
    """Each stage's figures in its place in a chain between two z0 ports, at one frequency."""
    if len(stages) != len(noises):
        raise ChainError(f"{len(stages)} stages but {len(noises)} sets of noise parameters")
    rows = []
    for s, noise, (source, load) in zip(stages, noises, in_place(stages)):
        s = two_port(s)
        available = to_db(available_gain(s, source))
        gmax, kind = rf.max_gain_db(s[0, 0], s[0, 1], s[1, 0], s[1, 1])
        if kind != "MAG":
            raise ChainError(f"a stage that is not unconditionally stable has no Gmax, only its MSG of {gmax:.2f} dB")
        # the available gain can pass Gmax only by rounding
        if available > gmax + ROUNDING_DB:
            raise ChainError(f"the available gain {available:.4f} dB is above Gmax {gmax:.4f} dB")
        nf = rf.source_noise_figure_db(rf.impedance(source, z0), noise.nfmin_db, noise.zopt, noise.rn_ohm)
        rows.append(Place(source, load, nf, available, to_db(transducer_gain(s, source, load)), gmax,
                          min(0.0, available - gmax)))
    return rows


def budget(rows):
    """The chain's noise figure in dB from each stage's place, by gamlay.noise."""
    return cascade_nf_db([row.nf_db for row in rows], [row.gmax_db for row in rows], [row.matching_db for row in rows])
