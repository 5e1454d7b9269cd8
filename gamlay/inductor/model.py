"""The model of a coil of width w, spacing s, inner diameter d and nr_r turns, as the deck extracts it.

L at 60 GHz and the skin-effect ladder are the closed forms that gamlay.inductor.fit took from the
partial-element solve, with their coefficients from models/coil_fit.toml. The DC resistance is the TopMetal2
and TopMetal1 track, each turn's mitred sides taken at their log-mean length, plus the TopVia2 arrays. At
each end the oxide capacitance of the track (a line over the substrate with Sakurai and Tamaru's fringe
term) sits in series with the substrate: its spreading resistance to the guard ring in parallel with the
silicon's own capacitance, whose product is eps_Si over the conductivity of the spreading path. Every quantity is one line of formulas(), which Python evaluates here and
gamlay.inductor.library writes into the SPICE subcircuit, so the two can't drift apart, and every resistor
is an ordinary one with its 4kTR noise.
"""

import math
import tomllib
from dataclasses import dataclass
from functools import cache, cached_property
from pathlib import Path

from gamlay.inductor import fit
from gamlay.inductor.coil import KEEP_OUT, KEEP_OUT_MIN
from gamlay.inductor.shape import PIN_DEPTH, Coil
from gamlay.inductor.stack import EPSILON0, stack
from gamlay.kit import rule
from gamlay.record import is_number

MU0 = 4e-7 * math.pi
COEFFICIENTS = Path(__file__).resolve().parents[2] / "models" / "coil_fit.toml"
REFERENCE = fit.REFERENCE

# modified Wheeler coefficients for an octagon, and the current-sheet ones (Mohan et al., 1999), kept as
# cross-checks of the fitted L
WHEELER = (2.25, 3.55)
CURRENT_SHEET = (1.07, 2.29, 0.0, 0.19)

# The kit gives no substrate resistivity. IHP's public EM stackup of SG13G2 has a 2 S/m substrate under a
# 3.75 um EPI layer of 5 S/m, both of silicon's permittivity. The spreading path's conductivity weighs the
# EPI by its share of a depth as deep as the coil's radius, where the spreading current runs.
SUBSTRATE_SIGMA = 2.0
EPI_SIGMA = 5.0
EPI_THICKNESS = 3.75e-6
SILICON_PERMITTIVITY = 11.9
# the guard ring's width that the spreading resistance assumes, the records' default
RING_WIDTH = 0.5e-6

# The ladder's sections with no share at any geometry are left out of the subcircuit. The others get this
# much more share, so that none is a zero resistor where its features are 0 (a one-turn coil's proximity).
EMPTY = 0.0
SHARE_FLOOR = 1e-6

FORMULAS = (
    ("pitch", "w + s"),
    ("dout", "d + 2*nr_r*w + 2*(nr_r - 1)*s"),
    ("davg", "(d + dout)/2"),
    ("band", "nr_r*w + (nr_r - 1)*s"),
    ("second", "min(1, max(0, nr_r - 1))"),
    ("third", "min(1, max(0, nr_r - 2))"),

    # L at 60 GHz, a sum over the turns at radius r0, r1, r2
    ("r0", "d/2 + w/2 - {kappa}*w"),
    ("r1", "r0 + pitch"),
    ("r2", "r0 + 2*pitch"),
    ("own0", "r0*({a1}*ln(8*r0/(w + {thickness})) + {a2})"),
    ("own1", "r1*({a1}*ln(8*r1/(w + {thickness})) + {a2})"),
    ("own2", "r2*({a1}*ln(8*r2/(w + {thickness})) + {a2})"),
    ("m01", "2*sqrt(r0*r1)*({a1}*ln(8*sqrt(r0*r1)/pitch) + {a3})"),
    ("m12", "2*sqrt(r1*r2)*({a1}*ln(8*sqrt(r1*r2)/pitch) + {a3})"),
    ("m02", "2*sqrt(r0*r2)*({a1}*ln(8*sqrt(r0*r2)/(2*pitch)) + {a3})"),
    ("lcoil", "{mu0}*(own0 + second*(own1 + m01) + third*(own2 + m12 + m02) + {a4}*nr_r*w)"),

    # DC resistance
    ("e0", "16*{tan}*w/ln(1 + 2*w/d)"),
    ("e1", "16*{tan}*w/ln(1 + 2*w/(d + 2*pitch))"),
    ("e2", "16*{tan}*w/ln(1 + 2*w/(d + 4*pitch))"),
    ("track", "e0 + second*e1 + third*e2 - s + (nr_r - 1)*2*pitch*({root2} - 1) + 2*{pin}"),
    ("cuts", "max(1, floor((w - 2*{enclosure} + {space})/({size} + {space}) + 1e-6))"),
    ("pad", "cuts*{size} + (cuts - 1)*{space} + 2*{enclosure}"),
    ("under", "(nr_r - 1)*(2*pitch*({root2} - 0.5) + pad - pitch + {root2}*pitch)"),
    ("rtop", "{sheet2}*(track - under)/w"),
    ("rpass", "{sheet1}*under/w"),
    ("rmetal", "rtop + rpass"),
    ("rdc", "rmetal + 2*(nr_r - 1)*{via}/(cuts*cuts)"),

    # shunt: oxide in series with the substrate, at each end
    ("line", "16*{tan}*(nr_r*(d + w)/2 + pitch*nr_r*(nr_r - 1)/2) - s + (nr_r - 1)*2*pitch*({root2} - 1)"),
    ("cox", "{epsilon}*line*(1.15*w/{height} + 2.80*pow({thickness}/{height}, 0.222))"),
    ("radius", "davg*4*{tan}/{pi}"),
    ("spread", "min(band + 2*{height}, 2*radius)"),
    ("ring", "4*(dout/2 + max({keep_min}, {keep_share}*dout))/{pi}"),
    ("kprime", "(ring - radius)/(ring + radius)"),
    ("elliptic", "ln(4/kprime) + kprime*kprime/4*(ln(4/kprime) - 1)"),
    ("rgeometry", "(ln(32*radius/spread)/radius + ln(32*ring/{ring_width})/ring - 2*elliptic/(radius + ring))"
                  "/(2*{pi}*{pi})"),
    ("sigma", "{sigma} + ({sigma_epi} - {sigma})*min(1, {epi}/radius)"),
    ("rsub", "rgeometry/sigma"),
    ("csi", "{epsilon_si}/rgeometry"),

    # ladder features
    ("wide", "(w/(w + {thickness}) - {ratio_narrow})/({ratio_wide} - {ratio_narrow})"),
    ("narrow", "1 - wide"),
    ("curvature", "w/davg"),
    ("proximity", "(nr_r - 1)*w/pitch"),
    ("crowding", "proximity*w/pitch"),
)

# a straight TopMetal2 lead of length l and width w: Rosa's bar inductance at DC, the strip's loss and shunt C
LEAD_FORMULAS = (
    ("lbar", "{mu0}/(2*{pi})*l*(ln(2*l/(w + {thickness})) + 0.5 + 0.2235*(w + {thickness})/l)"),
    ("rmetal", "{sheet2}*l/w"),
    ("cshunt", "{epsilon}*l*(1.15*w/{height} + 2.80*pow({thickness}/{height}, 0.222))"),
    ("wide", "(w/(w + {thickness}) - {ratio_narrow})/({ratio_wide} - {ratio_narrow})"),
    ("narrow", "1 - wide"),
)


class ModelError(ValueError):
    pass


@cache
def coefficients(path=COEFFICIENTS):
    """The fitted coefficients of models/coil_fit.toml."""
    try:
        found = tomllib.loads(Path(path).read_text())
        inductance = found["inductance"]
        kappa, (a1, a2, a3, a4) = float(inductance["kappa"]), (float(v) for v in inductance["coefficients"])
        ladders = {}
        for kind in ("coil", "lead"):
            part = found[f"{kind}_ladder"]
            if tuple(part["features"]) != fit.FEATURES[kind]:
                raise ModelError(f"{path}: the {kind} ladder's features are {part['features']}")
            shares = [[float(value) for value in section] for section in part["shares"]]
            if len(shares) != len(fit.FIXED) + len(fit.SCALED) or any(len(s) != len(fit.FEATURES[kind]) for s in shares):
                raise ModelError(f"{path}: the {kind} ladder has the wrong number of sections or shares")
            if any(value < 0 or not math.isfinite(value) for section in shares for value in section):
                raise ModelError(f"{path}: the {kind} ladder has a share below 0")
            ladders[kind] = shares
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"the coil model's coefficients in {path} do not read: {error}") from None
    return {"kappa": kappa, "a1": a1, "a2": a2, "a3": a3, "a4": a4, "ladders": ladders}


@cache
def constants():
    """The numbers that the formulas take from the kit, the stackup and the fit; SI units."""
    kit = stack()
    top2, top1 = kit.conductor("TopMetal2"), kit.conductor("TopMetal1")
    fitted = coefficients()
    thickness = top2.thickness * 1e-6
    return {
        "mu0": MU0, "pi": math.pi, "tan": math.tan(math.pi / 8), "root2": math.sqrt(2.0),
        "kappa": fitted["kappa"], "a1": fitted["a1"], "a2": fitted["a2"], "a3": fitted["a3"], "a4": fitted["a4"],
        "size": rule("TV2.a") * 1e-6, "space": rule("TV2.b") * 1e-6,
        "enclosure": max(rule("TV2.c"), rule("TV2.d")) * 1e-6, "pin": PIN_DEPTH * 1e-6,
        "sheet2": top2.sheet, "sheet1": top1.sheet, "via": kit.via("TopVia2"),
        "epsilon": EPSILON0 * top2.permittivity, "height": top2.height * 1e-6, "thickness": thickness,
        "keep_min": KEEP_OUT_MIN * 1e-6, "keep_share": KEEP_OUT, "ring_width": RING_WIDTH,
        "sigma": SUBSTRATE_SIGMA, "sigma_epi": EPI_SIGMA, "epi": EPI_THICKNESS,
        "epsilon_si": EPSILON0 * SILICON_PERMITTIVITY,
        "ratio_narrow": fit.NARROW / (fit.NARROW + top2.thickness), "ratio_wide": fit.WIDE / (fit.WIDE + top2.thickness),
    }


def section_names(kind):
    """(resistor, inductor) parameter names of each section of the ladder that has a share."""
    shares = coefficients()["ladders"][kind]
    return [(f"rs{k}", f"ls{k}") for k, section in enumerate(shares) if any(value > EMPTY for value in section)]


def with_ladder(own, kind, total, anchor):
    """own formulas, the ladder's sections, and lmain: total less the ladder's inductance at anchor Hz."""
    numbers = {key: repr(value) for key, value in constants().items()}
    lines = [(name, formula.format(**numbers)) for name, formula in own]
    shares = coefficients()["ladders"][kind]
    internal = []
    for k, section in enumerate(shares):
        if not any(value > EMPTY for value in section):
            continue
        share = " + ".join(f"{value!r}*{name}" for value, name in zip(section, fit.FEATURES[kind]) if value > EMPTY)
        if k < len(fit.FIXED):
            corner = repr(fit.FIXED[k])
        else:
            corner = f"{fit.SCALED[k - len(fit.FIXED)] * fit.WIDE * 1e-6!r}/w"
        lines.append((f"fs{k}", corner))
        lines.append((f"rs{k}", f"({SHARE_FLOOR!r} + {share})*rmetal"))
        lines.append((f"ls{k}", f"rs{k}/(2*{math.pi!r}*fs{k})"))
        internal.append(f"ls{k}" if anchor == 0 else f"ls{k}/(1 + pow({anchor!r}/fs{k}, 2))")
    lines.append(("lmain", f"{total} - (" + " + ".join(internal) + ")"))
    return tuple(lines)


@cache
def formulas():
    """FORMULAS and the coil ladder's sections, each as (name, expression) with every number written in."""
    return with_ladder(FORMULAS, "coil", "lcoil", REFERENCE)


@cache
def lead_formulas():
    """LEAD_FORMULAS and the lead ladder, its main inductor set so that the lead's L at DC is Rosa's."""
    return with_ladder(LEAD_FORMULAS, "lead", "lbar", 0)


@cache
def compiled(kind="coil"):
    lines = {"coil": formulas, "lead": lead_formulas}[kind]()
    return tuple((name, compile(formula, name, "eval")) for name, formula in lines)


FUNCTIONS = {"__builtins__": {}, "max": max, "min": min, "floor": math.floor, "pow": math.pow, "sqrt": math.sqrt,
             "ln": math.log}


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


def resonance(impedance, low=1e9, high=1e13):
    """The first frequency in Hz at which the reactance of impedance(f) falls through zero, or high."""
    if impedance(low).imag <= 0:
        return low
    if impedance(high).imag > 0:
        return high
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if impedance(middle).imag > 0 else (low, middle)
    return low


@dataclass(frozen=True)
class Model:
    """The model of one coil; lengths in um as the records give them."""

    width: float
    spacing: float
    inner: float
    turns: int

    def __post_init__(self):
        for field in ("width", "spacing", "inner"):
            value = getattr(self, field)
            if not is_number(value) or not value > 0:
                raise ModelError(f"a coil's {field} must be a positive number of um, not {value!r}")
        if not isinstance(self.turns, int) or isinstance(self.turns, bool) or not 1 <= self.turns <= 3:
            raise ModelError(f"the coil model takes 1 to 3 turns, not {self.turns!r}")

    @classmethod
    def of(cls, coil: Coil):
        return cls(coil.width, coil.spacing, coil.inner, coil.turns)

    @cached_property
    def values(self):
        return evaluate(self.width * 1e-6, self.spacing * 1e-6, self.inner * 1e-6, self.turns)

    @property
    def inductance(self):
        """The fitted series inductance at 60 GHz in H."""
        return self.values["lcoil"]

    @property
    def wheeler(self):
        """The modified Wheeler inductance in H, a cross-check."""
        return wheeler(self.width, self.spacing, self.inner, self.turns)

    def series(self, frequency):
        """The series impedance from LA to LB in ohm, without the shunt network."""
        return ladder_impedance(self.values, "rdc", section_names("coil"), frequency)

    def resistance(self, frequency):
        return self.series(frequency).real

    def quality(self, frequency):
        series = self.series(frequency)
        return series.imag / series.real

    @property
    def oxide(self):
        """The oxide capacitance of the whole track in F, half of it at each end."""
        return self.values["cox"]

    @property
    def substrate(self):
        """(spreading resistance in ohm, silicon capacitance in F) of the whole coil, half at each end."""
        return self.values["rsub"], self.values["csi"]

    def end(self, frequency):
        """The shunt admittance at one end: half the oxide C in series with twice R and half C of the substrate."""
        omega = 2 * math.pi * frequency
        resistance, capacitance = self.substrate
        silicon = 1 / (1 / (2 * resistance) + 1j * omega * capacitance / 2)
        return 1 / (1 / (1j * omega * self.oxide / 2) + silicon)

    def shunt(self, frequency):
        """The capacitance in F that the shunt network of both ends together shows at frequency."""
        return 2 * self.end(frequency).imag / (2 * math.pi * frequency)

    def port(self, frequency, shunt=True):
        """The impedance at LA with LB and SUB grounded, the shunt network at LA included."""
        series = self.series(frequency)
        if not shunt:
            return series
        return 1 / (1 / series + self.end(frequency))

    def self_resonance(self):
        """Where the reactance at LA, with LB grounded, first falls through zero, in Hz."""
        return resonance(self.port)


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
        """Rosa's inductance of the bar at DC in H."""
        return self.values["lbar"]

    @property
    def shunt(self):
        return self.values["cshunt"]

    def series(self, frequency):
        """The series impedance from A to B in ohm, without the shunt capacitance."""
        return ladder_impedance(self.values, "rmetal", section_names("lead"), frequency)


def wheeler(width, spacing, inner, turns):
    """The modified Wheeler inductance of an octagon in H (Mohan et al., 1999), lengths in um."""
    k1, k2 = WHEELER
    outer = inner + 2 * turns * width + 2 * (turns - 1) * spacing
    fill = (outer - inner) / (outer + inner)
    return k1 * MU0 * turns**2 * (inner + outer) / 2 * 1e-6 / (1 + k2 * fill)


def current_sheet(width, spacing, inner, turns):
    """L in H by the current-sheet expression for an octagon (Mohan et al., 1999), lengths in um."""
    c1, c2, c3, c4 = CURRENT_SHEET
    outer = inner + 2 * turns * width + 2 * (turns - 1) * spacing
    average = (inner + outer) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns**2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill**2)

