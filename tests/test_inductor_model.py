import math
import re
from pathlib import Path

import pytest

from gamlay.build import write_gds
from gamlay.cells import COILS
from gamlay.extract import netlist, run_deck
from gamlay.inductor import library, model
from gamlay.inductor.coil import Stub
from gamlay.inductor.model import MU0, Lead, Model, ModelError, current_sheet, wheeler
from gamlay.inductor.neumann import Segment, path_inductance
from gamlay.readback.coil import coils
from gamlay.inductor.stack import read_stack, stack
from gamlay.kit import KitError, pcell_library, pdk_root
from gamlay.ngspice import run

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
GEOMETRIES = [(4.0, 2.0, 18.91, 1), (6.0, 2.0, 67.08, 1), (2.5, 2.0, 29.97, 2), (3.0, 2.0, 60.0, 3)]


# inductance

def test_wheeler_by_hand():
    # d_avg 46 um and fill 12/92 for a 6 um wide turn inside 40 um
    assert wheeler(6.0, 2.0, 40.0, 1) == pytest.approx(2.25 * MU0 * 46e-6 / (1 + 3.55 * 12 / 92), rel=1e-12)
    assert Model(6.0, 2.0, 40.0, 1).wheeler * 1e12 == pytest.approx(88.90, abs=0.01)


def named_inductance(name):
    """The inductance in H that a coil cell's name gives, as in ind_160ph."""
    match = re.fullmatch(r"[a-z]+_(\d+)ph", name)
    if not match:
        raise ValueError(f"the cell name {name!r} gives no inductance")
    return float(match.group(1)) * 1e-12


@pytest.mark.parametrize("name", list(COILS))
def test_each_coil_cell_has_the_inductance_of_its_name(name):
    # the record's 0.01 um diameter step moves L by well under 0.1 pH, so 0.5% is the model's own rounding
    assert Model.of(COILS[name].coil).inductance == pytest.approx(named_inductance(name), rel=0.005)


@pytest.mark.parametrize("name, expected", [("ind_40ph", 40e-12), ("stub_130ph", 130e-12)])
def test_a_cell_name_gives_its_inductance(name, expected):
    assert named_inductance(name) == pytest.approx(expected)


@pytest.mark.parametrize("name", ["inductor_min", "ind_40nh", "ind_ph", ""])
def test_a_cell_name_without_an_inductance_is_refused(name):
    with pytest.raises(ValueError, match="gives no inductance"):
        named_inductance(name)


@pytest.mark.parametrize("geometry", GEOMETRIES, ids=lambda g: f"w{g[0]}-d{g[2]}-n{g[3]}")
def test_wheeler_agrees_with_the_current_sheet_expression(geometry):
    assert wheeler(*geometry) == pytest.approx(current_sheet(*geometry), rel=0.10)


def pcell_default(name):
    declaration = pcell_library().layout().pcell_declaration("inductor2")
    return next(parameter.default for parameter in declaration.get_parameters() if parameter.name == name)


@pytest.mark.miss("the kit PCell's 33.3 pH is a fixed default that includes its 30 um of feed lines, and the model "
                  "of the loop alone gives 20.7 pH at 60 GHz, 38 % lower")
def test_the_kit_pcell_default_against_its_own_estimate():
    width, spacing, diameter = (float(pcell_default(name).rstrip("u")) for name in ("w", "s", "d"))
    estimate = float(re.fullmatch(r"([\d.]+)pH", pcell_default("lEstim")).group(1)) * 1e-12
    assert (width, spacing, diameter, estimate) == (2.0, 2.1, 15.48, 33.303e-12)
    assert Model(width, spacing, diameter, 1).inductance == pytest.approx(estimate, rel=0.15)


def test_the_series_inductance_at_60_ghz_is_the_closed_form():
    coil = Model(6.0, 2.0, 67.08, 1)
    series = coil.series(60e9)
    assert series.imag / (2 * math.pi * 60e9) == pytest.approx(coil.inductance, rel=1e-9)


@pytest.mark.parametrize("record", [
    COILS["stub_130ph"],
    pytest.param(Stub(length=202.83, width=6.0), marks=pytest.mark.miss(
        "the model follows the solve, 107.6 pH at DC for this stub (stub_130ph as it was drawn on the older coil "
        "model), and Neumann's sum over its read-back centre line with bar self terms of TopMetal2's 3 um gives "
        "114.2 pH, 6.1 % higher")),
], ids=["stub_130ph", "stub-202.83-um"])
def test_a_drawn_stub_at_dc_against_neumann(record, tmp_path):
    # like with like: the model's DC inductance, lmain and every ladder inductor, against the DC sum; the
    # stub_130ph cell of 246.12 um gives 140.6 pH against 147.4 pH, 4.9 % apart
    path = tmp_path / "stub.gds"
    write_gds(record, "stub", path)
    found = coils(path)[0]
    points = found.centre_line()
    thickness = stack().conductor("TopMetal2").thickness
    segments = [Segment(start, end, found.width, thickness) for start, end in zip(points, points[1:])]
    coil = Model.of(record.coil)
    direct = coil.values["lmain"] + sum(coil.values[inductor] for _, inductor in model.section_names("coil"))
    assert direct == pytest.approx(path_inductance(segments), rel=0.05)


@pytest.mark.parametrize("turns", [0, 4, 1.5, True])
def test_the_model_takes_one_to_three_turns(turns):
    with pytest.raises(ModelError, match="1 to 3 turns"):
        Model(6.0, 2.0, 40.0, turns)


# loss

def test_dc_resistance_by_hand():
    # each side of the 6 um turn inside 40 um is a trapezoid, so its log-mean length counts:
    # 16 tan(pi/8) w / ln(1 + 2w/d) = 151.56 um, less the 2 um gap, plus the two 1 um pin stubs
    coil = Model(6.0, 2.0, 40.0, 1)
    length = 16 * math.tan(math.pi / 8) * 6.0 / math.log(1 + 12.0 / 40.0)
    assert length == pytest.approx(151.56, abs=0.01)
    assert coil.values["track"] * 1e6 == pytest.approx(length, rel=1e-9)
    assert coil.resistance(0.0) == pytest.approx(0.011 * length / 6, rel=1e-6)


def test_a_two_turn_coil_adds_its_underpass_and_vias():
    coil = Model(3.0, 2.0, 60.0, 2)
    values = coil.values
    # one crossing: 2 arrays of 1 TopVia2 cut at 1.1 ohm
    assert values["rdc"] - values["rtop"] - values["rpass"] == pytest.approx(2.2, rel=1e-9)
    assert values["rpass"] == pytest.approx(0.018 * (values["under"]) / 3e-6, rel=1e-9)


def test_every_ladder_resistor_is_above_zero_where_its_features_are_zero():
    # a one-turn coil has no proximity, and the widest track no narrow share
    for geometry in ((2.0, 2.0, 10.49, 1), (12.0, 6.0, 200.0, 3), (12.0, 2.0, 38.77, 1)):
        values = Model(*geometry).values
        assert min(values[resistor] for resistor, _ in model.section_names("coil")) > 0


# shunt network

def magic_figures():
    """Magic's area and perimeter capacitance of TopMetal2 over the substrate, aF/um2 and aF/um."""
    text = (pdk_root() / "libs.tech/magic/ihp-sg13g2-extract.tech").read_text()
    area = float(re.search(r"defaultareacap\s+allm7\s+metal7\s+(\S+)", text).group(1))
    perimeter = float(re.search(r"defaultperimeter\s+allm7\s+metal7\s+(\S+)", text).group(1))
    return area, perimeter


@pytest.mark.parametrize("geometry", GEOMETRIES[:3], ids=lambda g: f"w{g[0]}-n{g[3]}")
def test_oxide_capacitance_against_magics_figures(geometry):
    area, perimeter = magic_figures()
    coil = Model(*geometry)
    length = coil.values["line"] * 1e6
    magic = (area * geometry[0] + 2 * perimeter) * length * 1e-18
    assert coil.oxide == pytest.approx(magic, rel=0.3)


@pytest.mark.parametrize("geometry", GEOMETRIES, ids=lambda g: f"w{g[0]}-d{g[2]}-n{g[3]}")
def test_the_silicon_is_a_dielectric_at_60_ghz(geometry):
    # above a few GHz the substrate's R is far above the reactance of its own C, so the network's C is the
    # oxide's and the silicon's in series; R shifts it by 1/(1 + (omega R C)^2) of the silicon's share, under 5 %
    coil = Model(*geometry)
    resistance, silicon = coil.substrate
    series = coil.oxide * silicon / (coil.oxide + silicon)
    assert 2 * math.pi * 60e9 * resistance * silicon > 4
    assert coil.shunt(60e9) == pytest.approx(series, rel=0.05)
    assert coil.shunt(60e9) < coil.oxide


def test_the_substrate_by_hand():
    # ind_160ph: the track's centre on a circle of equal perimeter, radius 38.54 um, spread over its 6 um and
    # twice the 11.23 um oxide, the ring 23.72 um out on a circle of equal perimeter, 80.55 um, and the EPI's
    # 3.75 um of 5 S/m weighed over a depth of one radius on the 2 S/m substrate
    from scipy.special import ellipk
    coil = Model(6.0, 2.0, 67.08, 1)
    radius = (67.08 + 6.0) / 2 * 8 * math.tan(math.pi / 8) / math.pi * 1e-6
    spread = (6.0 + 2 * 11.23) * 1e-6
    ring = 4 * (79.08 / 2 + 0.3 * 79.08) / math.pi * 1e-6
    k = 2 * math.sqrt(radius * ring) / (radius + ring)
    geometry = (math.log(32 * radius / spread) / radius + math.log(32 * ring / 0.5e-6) / ring
                - 2 * ellipk(k * k) / (radius + ring)) / (2 * math.pi**2)
    sigma = 2.0 + 3.0 * 3.75e-6 / radius
    assert (radius * 1e6, ring * 1e6, sigma) == pytest.approx((38.54, 80.55, 2.292), abs=0.01)
    resistance, silicon = coil.substrate
    assert resistance == pytest.approx(geometry / sigma, rel=0.01)
    assert silicon == pytest.approx(11.9 * 8.8541878128e-12 / geometry, rel=0.01)
    assert resistance * silicon == pytest.approx(11.9 * 8.8541878128e-12 / sigma, rel=1e-9)


def test_the_stack_height_of_topmetal2_by_hand():
    # the dielectrics from the field oxide up to TopMetal2's own: 0.4 + 0.04 + 0.64 + 0.92 + 3 x 1.03 + 1.34 + 4.8
    conductor = stack().conductor("TopMetal2")
    assert conductor.height == pytest.approx(11.23, abs=1e-9)
    assert conductor.permittivity == pytest.approx(4.1, abs=0.01)
    assert (conductor.thickness, conductor.sheet) == (3.0, 0.011)


@pytest.mark.parametrize("text, message", [
    ("DIELECTRIC ox {THICKNESS=1.0 ER=4.1}\nCONDUCTOR M {THICKNESS=0.5 RPSQ=0.1}\n", "no diffusion"),
    ("CONDUCTOR M {THICKNESS=0.5}\n", "no RPSQ"),
    ("CONDUCTOR M {THICKNESS=x RPSQ=0.1}\n", "not a number"),
    ("CONDUCTOR M THICKNESS=0.5\n", "does not read"),
    ("", "no conductor"),
], ids=["no-diffusion", "no-sheet", "garbled-number", "garbled-line", "empty"])
def test_a_garbled_stack_file_is_refused(text, message):
    with pytest.raises(KitError, match=message):
        read_stack(text)


def test_a_stack_file_reads():
    found = read_stack("DIELECTRIC top {THICKNESS=2 ER=4}\nCONDUCTOR M {THICKNESS=0.5 RPSQ=0.1}\n"
                       "DIELECTRIC low {THICKNESS=1 ER=2}\nCONDUCTOR A {THICKNESS=0.4 RPSQ=1 LAYER_TYPE=DIFFUSION}\n"
                       "VIA V {FROM=A TO=M RPV=3}\n")
    assert found.conductor("M").height == 1.0 and found.conductor("M").permittivity == 2.0
    assert found.via("V") == 3.0
    with pytest.raises(KitError, match="no via"):
        found.via("W")


# the SPICE model

def test_the_committed_model_is_the_generated_one():
    # models/inductor.lib is written by `make update-models`; a difference is a model change not yet copied
    assert (ROOT / "models" / "inductor.lib").read_text() == library.text()
    assert library.text().splitlines()[0].startswith("* models/inductor.lib, written by")


def impedance_deck(body, instance, frequencies):
    lines = [f"* impedance of {instance.split()[-1]}", f".include {ROOT / 'models' / 'inductor.lib'}", body, instance,
             "Itest 0 la dc 0 ac 1", ".control"]
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"let zr{index} = real(v(la))", f"let zi{index} = imag(v(la))",
                  f"print zr{index}", f"print zi{index}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def printed(output, name):
    values = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


@pytest.mark.parametrize("name", ["ind_40ph", "ind_250ph", "stub_130ph"])
def test_ngspice_on_the_decks_netlist_agrees_with_the_python_model(name, tmp_path):
    record = COILS[name]
    gds = tmp_path / f"{name}.gds"
    write_gds(record, name, gds)
    extracted = netlist(run_deck(gds, name, tmp_path), name, list(record.ports), gds)
    ground = " ".join("0" for _ in record.ports[1:])
    frequencies = (1e9, 60e9, 200e9)
    output = run(impedance_deck(extracted, f"Xdut la {ground} {name}", frequencies), tmp_path / "ngspice")

    values = dict(word.split("=") for word in extracted.split("inductor", 1)[1].split() if "=" in word)
    coil = Model(*(float(values[key]) * 1e6 for key in ("w", "s", "d")), int(values["nr_r"]))
    for index, frequency in enumerate(frequencies):
        simulated = complex(printed(output, f"zr{index}"), printed(output, f"zi{index}"))
        assert simulated == pytest.approx(coil.port(frequency), rel=1e-3)


@pytest.mark.parametrize("temperature", [27, 85])
def test_the_coils_noise_is_4ktr_of_its_resistance(temperature, tmp_path):
    deck = "\n".join([
        "* noise of a coil", f".include {ROOT / 'models' / 'inductor.lib'}",
        "Xl la 0 0 inductor w=6e-6 s=2e-6 d=40e-6 nr_r=1", "Iin 0 la dc 0 ac 1", ".control",
        "noise v(la) Iin lin 1 60e9 60e9", "setplot noise1", "let density = onoise_spectrum", "print density",
        ".endc", ".end",
    ]) + "\n"
    output = run(deck, tmp_path, "typical", temperature)
    density = printed(output, "density")
    resistance = Model(6.0, 2.0, 40.0, 1).port(60e9).real
    assert density**2 == pytest.approx(4 * BOLTZMANN * (temperature + 273.15) * resistance, rel=0.01)


# the lead

def test_a_leads_inductance_is_the_strip_formula_worked_by_hand():
    # Grover's bar of 50 by 6 by 3 um in cm and uH: 0.002 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l)
    length, across = 50e-4, (6 + 3) * 1e-4
    hand = 0.002 * length * (math.log(2 * length / across) + 0.5 + 0.2235 * across / length) * 1e-6
    assert hand == pytest.approx(29.48e-12, abs=0.01e-12)
    assert Lead(50.0, 6.0).inductance == pytest.approx(hand, rel=1e-6)


def test_a_longer_or_narrower_lead_has_more_inductance_and_loss():
    base = Lead(20.0, 6.0)
    for other in (Lead(30.0, 6.0), Lead(20.0, 4.0)):
        assert other.inductance > base.inductance
        assert other.series(60e9).real > base.series(60e9).real


@pytest.mark.parametrize("length, width", [(0.0, 6.0), (20.0, -1.0), (20.0, "6"), (True, 6.0), (float("nan"), 6.0)])
def test_a_lead_refuses_a_length_or_width_that_is_not_a_positive_number(length, width):
    with pytest.raises(ValueError, match="positive number"):
        Lead(length, width)


def test_the_leads_subcircuit_agrees_with_the_python_model(tmp_path):
    frequencies = (1e9, 60e9, 200e9)
    deck = impedance_deck("", "Xdut la 0 0 lead l=30e-6 w=6e-6", frequencies)
    output = run(deck, tmp_path)
    lead = Lead(30.0, 6.0)
    for index, frequency in enumerate(frequencies):
        simulated = complex(printed(output, f"zr{index}"), printed(output, f"zi{index}"))
        series = lead.series(frequency)
        expected = 1 / (1 / series + complex(0, 2 * math.pi * frequency * lead.shunt / 2))
        assert simulated == pytest.approx(expected, rel=1e-3)
    # at 60 GHz a 30 um lead of 6 um has lost part of its internal inductance mu0 l / (8 pi), 1.5 pH, from
    # Rosa's 14.78 pH at DC
    internal = MU0 * 30e-6 / (8 * math.pi)
    assert lead.inductance * 1e12 == pytest.approx(14.78, abs=0.01)
    assert lead.inductance - internal < lead.series(60e9).imag / (2 * math.pi * 60e9) < lead.inductance
