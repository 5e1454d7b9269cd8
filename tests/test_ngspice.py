import re
from pathlib import Path

import pytest

from gamlay.ngspice import HARMLESS, TEMPERATURES, SimulationError, fault, run
from gamlay.simulated import printed

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"ngspice_{name}.spice").read_text()


# decks that must fail

@pytest.mark.parametrize("name, kind, line", [
    ("zero_ohm", "a value that ngspice changed", "Value of resistor r1 is too small, set to 1.000000e-12"),
    ("unknown_parameter", "a model parameter that ngspice ignored", "unrecognized parameter (nosuch) - ignored"),
    ("missing_model", "a missing model", "could not find a valid modelname"),
    ("floating_node", "a singular matrix", "singular matrix:  check node c"),
    ("timestep", "a timestep too small", "Timestep too small"),
])
def test_a_deck_that_ngspice_changes_or_cannot_solve_fails(tmp_path, name, kind, line):
    with pytest.raises(SimulationError, match=re.escape(kind)) as raised:
        run(case(name), tmp_path)
    assert line in str(raised.value)


@pytest.mark.parametrize(
    "control",
    ["op\nprint v(nothing)", "op\nmeas op nothing find v(a)", "ac lin 2 1e9 2e9\nmeas ac nothing when v(a)=5"],
    ids=["missing-vector", "bad-measure", "measure-out-of-range"],
)
def test_a_broken_control_script_fails(tmp_path, control):
    with pytest.raises(SimulationError):
        run(f"* broken\nV1 a 0 dc 1 ac 1\nR1 a 0 1k\n.control\n{control}\n.endc\n.end\n", tmp_path)


@pytest.mark.parametrize("deck", ["", "* garbled\nV1 a 0 dc\n.end\n", "* garbled\nthis is no card\n.control\nop\n.endc\n.end\n"],
                         ids=["empty", "short-card", "no-card"])
def test_a_missing_or_garbled_deck_fails(tmp_path, deck):
    with pytest.raises(SimulationError):
        run(deck, tmp_path)


def test_an_unknown_corner_is_refused(tmp_path):
    with pytest.raises(ValueError, match="corner"):
        run("* title\n.end\n", tmp_path, corner="nokit")


def test_a_sound_deck_passes(tmp_path):
    output = run("* sound\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nop\nprint i(v1)\n.endc\n.end\n", tmp_path)
    assert "i(v1) = -1.00000e-03" in output


# reading the messages

@pytest.mark.parametrize("line", [
    "The temperature limiting function received NaN.",
    "WARNING: V(i1,c) voltage is greater than specified by vmax",
    "OSDI(debug) n.xdut.xrb.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax",
    "OSDI(debug) n.xdut.xrn1.nr1: OSDI(debug) n.xdut.xs1.xrd4.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax",
])
def test_a_harmless_message_passes(line):
    assert fault(f"Note: Starting dynamic gmin stepping\n{line}\nv(b) = 8.08e-01\n") is None


@pytest.mark.parametrize("line", [
    "OSDI(debug) n.xdut.xrb.nr1: WARNING: Irb current density is greater than specified by jmax",
    "OSDI(debug) n.xdut.xrb.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax at 2 V",
    "The temperature limiting function received NaN. Again",
    "Warning: Dynamic gmin stepping failed",
    "v(b) = nan",
])
def test_a_message_just_past_a_harmless_one_fails(line):
    assert fault(f"{line}\n") is not None


@pytest.mark.parametrize("first, second", [
    ("v(c) = -nan", 'doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-24'),
    ('doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-24', "v(c) = -nan"),
], ids=["nan-first", "timestep-first"])
def test_a_fault_is_named_by_its_cause_in_either_order(first, second):
    assert fault(f"{first}\n{second}\n")[0] == "a timestep too small"


def test_every_harmless_pattern_has_a_reason_and_names_no_instance():
    for pattern, reason in HARMLESS:
        assert reason.strip()
        assert "xdut" not in pattern.pattern and not re.search(r"\bx\w+\.", pattern.pattern)


# the harmless messages by a second simulation

def test_the_hot_npn_reaches_the_same_point_without_the_nan(tmp_path):
    deck = case("hot_npn")
    corner = "slow_hot"
    free = run(deck, tmp_path / "free", corner, TEMPERATURES[corner])
    held = run(deck.replace("X1 b b 0 0", ".nodeset v(x1.t)=0\nX1 b b 0 0"), tmp_path / "held", corner,
               TEMPERATURES[corner])
    assert "received NaN" in (tmp_path / "free" / "deck.log").read_text()
    assert "received NaN" not in (tmp_path / "held" / "deck.log").read_text()
    # ngspice's own convergence test allows 1e-3 of the voltage
    assert printed(free, "v(b)") == pytest.approx(printed(held, "v(b)"), rel=1e-5)
    assert printed(free, "v(x1.t)") == pytest.approx(printed(held, "v(x1.t)"), rel=1e-3)


def test_the_rppd_vmax_warning_starts_at_its_default_of_9_9_gv(tmp_path):
    run(case("rppd_vmax"), tmp_path / "below", params={"vbody": "9.8e9"})
    run(case("rppd_vmax"), tmp_path / "above", params={"vbody": "1e10"})
    assert "vmax" not in (tmp_path / "below" / "deck.log").read_text()
    assert "vmax" in (tmp_path / "above" / "deck.log").read_text()
