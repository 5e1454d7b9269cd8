"""The analytic model of a coil of width w, spacing s, inner diameter d and nr_r turns, as the deck extracts it.

L is the modified Wheeler expression for an octagonal spiral. The series resistance is the sheet resistance
of the TopMetal2 track and the TopMetal1 underpasses, with the current crowded into one skin depth at the
underside (Yue and Wong), plus the TopVia2 arrays. The shunt capacitance is a line over the substrate at
the stack's height with Sakurai and Tamaru's fringe term, half at each end. Every quantity is one line of
FORMULAS, which Python evaluates here and `gamlay.inductor.library` writes into the SPICE subcircuit, so
the two can't drift apart. The skin effect is carried by a fixed ladder of resistors in parallel with
inductors, fitted once to the crowding curve, so every resistor is an ordinary one with its 4kTR noise.
The ladder's inductors add the conductor's own reactance, so the main inductor is Wheeler's L less the
ladder's inductance at 60 GHz, and the coil's inductance in the LNA's band is Wheeler's.
"""

import math
from dataclasses import dataclass
from functools import cache, cached_property

from gamlay.inductor.shape import Coil
from gamlay.inductor.stack import EPSILON0, stack
from gamlay.kit import rule
from gamlay.record import is_number

MU0 = 4e-7 * math.pi

# modified Wheeler coefficients for an octagon, and the current-sheet ones (Mohan et al., 1999)
WHEELER = (2.25, 3.55)
CURRENT_SHEET = (1.07, 2.29, 0.0, 0.19)

# the ladder's corners, as multiples of the frequency at which the skin depth equals the thickness
CORNERS = tuple(10 ** (exponent / 2) for exponent in range(-2, 8))
FIT_LOW, FIT_HIGH, FIT_POINTS = 0.3, 1000.0, 400
# where the coil's inductance is Wheeler's
REFERENCE = 60e9
METALS = (("top", "TopMetal2"), ("pass", "TopMetal1"))

# keeps every element of a one-turn coil's underpass ladder above zero
FLOOR = 1e-9

FORMULAS = (
    ("pitch", "w + s"),
    ("dout", "d + 2*nr_r*w + 2*(nr_r - 1)*s"),
    ("davg", "(d + dout)/2"),
    ("fill", "(dout - d)/(dout + d)"),
    ("lcoil", "{k1}*{mu0}*nr_r*nr_r*davg/(1 + {k2}*fill)"),
    ("track", "16*{tan}*(nr_r*(d + w)/2 + pitch*nr_r*(nr_r - 1)/2) - s + (nr_r - 1)*2*pitch*({root2} - 1)"),
    ("cuts", "max(1, floor((w - 2*{enclosure} + {space})/({size} + {space}) + 1e-6))"),
    ("pad", "cuts*{size} + (cuts - 1)*{space} + 2*{enclosure}"),
    ("under", "(nr_r - 1)*(2*pitch*({root2} - 0.5) + pad - pitch + {root2}*pitch) + {floor}"),
    ("rtop", "{sheet2}*(track - under)/w"),
    ("rpass", "{sheet1}*under/w"),
    ("rdc", "rtop + rpass + 2*(nr_r - 1)*{via}/(cuts*cuts)"),
    ("cshunt", "{epsilon}*track*(1.15*w/{height} + 2.80*pow({thickness}/{height}, 0.222))"),
)

# a straight TopMetal2 lead of length l and width w: Rosa's bar inductance, the strip's loss and shunt C
LEAD_FORMULAS = (
    ("lbar", "{mu0}/(2*{pi})*l*(ln(2*l/(w + {thickness})) + 0.5 + 0.2235*(w + {thickness})/l)"),
    ("rtop", "{sheet2}*l/w"),
    ("cshunt", "{epsilon}*l*(1.15*w/{height} + 2.80*pow({thickness}/{height}, 0.222))"),
)


@cache
def constants():
    """The numbers that the formulas take from the kit: stack, sheet resistances, via rules; SI units."""
    kit = stack()
    top2, top1 = kit.conductor("TopMetal2"), kit.conductor("TopMetal1")
    return {
        "k1": WHEELER[0], "k2": WHEELER[1], "mu0": MU0, "pi": math.pi, "tan": math.tan(math.pi / 8),
        "root2": math.sqrt(2.0),
        "size": rule("TV2.a") * 1e-6, "space": rule("TV2.b") * 1e-6,
        "enclosure": max(rule("TV2.c"), rule("TV2.d")) * 1e-6, "floor": FLOOR,
        "sheet2": top2.sheet, "sheet1": top1.sheet, "via": kit.via("TopVia2"),
        "epsilon": EPSILON0 * top2.permittivity, "height": top2.height * 1e-6, "thickness": top2.thickness * 1e-6,
    }


def skin_frequency(metal):
    """The frequency in Hz at which the skin depth of metal equals its thickness."""
    conductor = stack().conductor(metal)
    resistivity = conductor.sheet * conductor.thickness * 1e-6
    return resistivity / (math.pi * MU0 * (conductor.thickness * 1e-6) ** 2)


def crowding(frequency, metal):
    """R(f)/R(0) of a strip whose current flows in one skin depth at its underside (Yue and Wong)."""
    ratio = math.sqrt(frequency / skin_frequency(metal))
    return 1.0 if ratio == 0 else ratio / -math.expm1(-ratio)


@cache
def ladder():
    """R of each section as a share of the DC resistance, at the corners CORNERS, by least squares.

    Each section is a resistor in parallel with an inductor whose reactance equals it at the corner, and
    the fit is weighted so that the error is relative.
    """
    rows, values = [], []
    for i in range(FIT_POINTS):
        u = FIT_LOW * (FIT_HIGH / FIT_LOW) ** (i / (FIT_POINTS - 1))
        target = math.sqrt(u) / -math.expm1(-math.sqrt(u))
        rows.append([(u / corner) ** 2 / (1 + (u / corner) ** 2) / target for corner in CORNERS])
        values.append((target - 1) / target)
    shares = least_squares(rows, values)
    if min(shares) < 0:
        raise ValueError(f"the skin-effect ladder fit has a negative section: {shares}")
    return tuple(shares)


def least_squares(rows, values):
    """x minimising |A x - b| by Householder reflections, for a tall matrix of full column rank."""
    matrix = [list(row) + [value] for row, value in zip(rows, values)]
    size, columns = len(matrix), len(rows[0])
    for column in range(columns):
        norm = math.sqrt(sum(matrix[row][column] ** 2 for row in range(column, size)))
        if norm == 0:
            raise ValueError("least squares on a matrix without full column rank")
        alpha = -norm if matrix[column][column] > 0 else norm
        vector = [0.0] * size
        vector[column] = matrix[column][column] - alpha
        for row in range(column + 1, size):
            vector[row] = matrix[row][column]
        length = sum(v * v for v in vector)
        for k in range(column, columns + 1):
            dot = sum(vector[row] * matrix[row][k] for row in range(column, size))
            for row in range(column, size):
                matrix[row][k] -= 2 * dot / length * vector[row]
    solution = [0.0] * columns
    for row in reversed(range(columns)):
        known = sum(matrix[row][k] * solution[k] for k in range(row + 1, columns))
        solution[row] = (matrix[row][columns] - known) / matrix[row][row]
    return solution


def section_names(metals=METALS):
    """(resistor, inductor) parameter names of each ladder section, TopMetal2's first."""
    return [(f"r{short}{k}", f"l{short}{k}") for short, _ in metals for k in range(len(CORNERS))]


def with_ladder(own, metals, total):
    """own formulas, the ladder's sections of each metal, and lmain: total less the ladder's own inductance."""
    numbers = {key: repr(value) for key, value in constants().items()}
    lines = [(name, formula.format(**numbers)) for name, formula in own]
    internal = []
    names = iter(section_names(metals))
    for short, metal in metals:
        for share, multiple in zip(ladder(), CORNERS):
            corner = multiple * skin_frequency(metal)
            resistor, inductor = next(names)
            lines.append((resistor, f"{share!r}*r{short}"))
            lines.append((inductor, f"{resistor}/{2 * math.pi * corner!r}"))
            internal.append(f"{inductor}/{1 + (REFERENCE / corner) ** 2!r}")
    lines.append(("lmain", f"{total} - (" + " + ".join(internal) + ")"))
    return tuple(lines)


@cache
def formulas():
    """FORMULAS and the ladder's sections, each as (name, expression) with the kit's numbers written in."""
    return with_ladder(FORMULAS, METALS, "lcoil")


@cache
def lead_formulas():
    """LEAD_FORMULAS and the TopMetal2 ladder, as formulas() gives them for a coil."""
    return with_ladder(LEAD_FORMULAS, METALS[:1], "lbar")


@cache
def compiled(kind="coil"):
    lines = {"coil": formulas, "lead": lead_formulas}[kind]()
    return tuple((name, compile(formula, name, "eval")) for name, formula in lines)


FUNCTIONS = {"__builtins__": {}, "max": max, "floor": math.floor, "pow": math.pow, "sqrt": math.sqrt, "ln": math.log}


def evaluate(w, s, d, nr_r):
    """Every quantity of formulas() for a coil, with w, s and d in metres."""
    scope = {"w": w, "s": s, "d": d, "nr_r": nr_r}
    for name, code in compiled():
        scope[name] = eval(code, FUNCTIONS, scope)
    return scope


def evaluate_lead(length, width):
    """Every quantity of lead_formulas() for a lead of length and width in metres."""
    scope = {"l": length, "w": width}
    for name, code in compiled("lead"):
        scope[name] = eval(code, FUNCTIONS, scope)
    return scope


def ladder_impedance(values, resistance, sections, frequency):
    """The DC resistance values[resistance] and lmain in series with each ladder section's R and L in parallel."""
    omega = 2 * math.pi * frequency
    impedance = complex(values[resistance], omega * values["lmain"])
    for resistor, inductor in sections:
        branch = complex(0, omega * values[inductor])
        impedance += values[resistor] * branch / (values[resistor] + branch)
    return impedance


@dataclass(frozen=True)
class Model:
    """The model of one coil; lengths in um as the records give them."""

    width: float
    spacing: float
    inner: float
    turns: int

    @classmethod
    def of(cls, coil: Coil):
        return cls(coil.width, coil.spacing, coil.inner, coil.turns)

    @cached_property
    def values(self):
        return evaluate(self.width * 1e-6, self.spacing * 1e-6, self.inner * 1e-6, self.turns)

    @property
    def inductance(self):
        """The modified Wheeler inductance in H."""
        return self.values["lcoil"]

    @property
    def shunt(self):
        """The whole shunt capacitance in F, half of it at each end."""
        return self.values["cshunt"]

    def sections(self):
        """(R, L) of each ladder section, the TopMetal2 ones and then the TopMetal1 ones."""
        values = self.values
        return [(values[resistor], values[inductor]) for resistor, inductor in section_names()]

    def series(self, frequency):
        """The series impedance from LA to LB in ohm, without the shunt capacitance."""
        return ladder_impedance(self.values, "rdc", section_names(), frequency)

    def resistance(self, frequency):
        return self.series(frequency).real

    def quality(self, frequency):
        series = self.series(frequency)
        return series.imag / series.real

    def port(self, frequency, shunt=True):
        """The impedance at LA with LB and SUB grounded, the shunt capacitance at LA included."""
        series = self.series(frequency)
        if not shunt:
            return series
        admittance = complex(0, 2 * math.pi * frequency * self.shunt / 2)
        return 1 / (1 / series + admittance)


@dataclass(frozen=True)
class Lead:
    """A straight TopMetal2 lead from a coil to the circuit; lengths in um."""

    length: float
    width: float

    def __post_init__(self):
        for field in ("length", "width"):
            value = getattr(self, field)
            if not is_number(value) or not value > 0:
                raise ValueError(f"a lead's {field} must be a positive number of um, not {value!r}")

    @cached_property
    def values(self):
        return evaluate_lead(self.length * 1e-6, self.width * 1e-6)

    @property
    def inductance(self):
        """Rosa's inductance of the bar in H."""
        return self.values["lbar"]

    @property
    def shunt(self):
        return self.values["cshunt"]

    def series(self, frequency):
        """The series impedance from A to B in ohm, without the shunt capacitance."""
        return ladder_impedance(self.values, "rtop", section_names(METALS[:1]), frequency)


def current_sheet(width, spacing, inner, turns):
    """L in H by the current-sheet expression for an octagon (Mohan et al., 1999), lengths in um."""
    c1, c2, c3, c4 = CURRENT_SHEET
    outer = inner + 2 * turns * width + 2 * (turns - 1) * spacing
    average = (inner + outer) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns**2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill**2)


def skin_resistance(metal, length, width, frequency):
    """The Yue and Wong resistance of a strip of metal, length and width in um, in ohm."""
    conductor = stack().conductor(metal)
    return conductor.sheet * length / width * crowding(frequency, metal)
