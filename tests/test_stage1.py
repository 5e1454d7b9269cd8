import re
from pathlib import Path

import pytest

from gamlay.ngspice import corners, run

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "stages" / "stage1.spice"
DC = Path(__file__).resolve().parent / "cases" / "stage1_dc.spice"

DESIGN_CURRENT = 3.0e-3
CURRENT_TOLERANCE = 0.05
LEAD_LEAST = 20e-6


@pytest.fixture(scope="module")
def stage():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run `make stages` first")
    text = NETLIST.read_text()
    body = text[text.index(".subckt stage1 "):]
    return body[:body.index(".ends")].splitlines()[1:]


def instances(stage):
    return [line.split() for line in stage if line.strip() and not line.startswith("*")]


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_the_stage_holds_no_ideal_element(stage):
    # every element is a subcircuit call of the kit or of gamlay; a bare R, C, L or source would be ideal
    assert [words[0] for words in instances(stage) if not words[0].upper().startswith("X")] == []


def test_every_coil_meets_a_lead_of_at_least_20_um_at_each_end(stage):
    leads = [words for words in instances(stage) if "lead" in words]
    coils = [words for words in instances(stage) if "inductor" in words]
    assert len(coils) == 3
    for coil in coils:
        for end in coil[1:3]:
            touching = [lead for lead in leads if end in lead[1:3]]
            assert len(touching) == 1, f"{coil[0]} end {end}"
            assert float(params(touching[0])["l"]) >= LEAD_LEAST


def test_the_core_is_the_chosen_size(stage):
    text = NETLIST.read_text()
    core = text[text.index(".subckt stage1_core "):]
    core = core[:core.index(".ends")]
    assert re.findall(r"npn13G2 Nx=(\d+)", core) == ["6", "6"]


@pytest.mark.parametrize("corner", ["typical", "slow_hot", "fast_cold"])
def test_the_collector_current_is_within_5_percent_of_its_design_value(corner, tmp_path):
    vdd, temp = corners(ROOT / "signoff" / "rx60.limits.toml")[corner]
    deck = DC.read_text().replace("../../", f"{ROOT}/")
    output = run(deck, tmp_path, corner=corner, temp=temp, params={"vdd": vdd})
    values = re.findall(r"^collector = (\S+)$", output, re.M)
    assert len(values) == 1
    assert float(values[0]) == pytest.approx(DESIGN_CURRENT, rel=CURRENT_TOLERANCE)


def test_the_corners_come_from_the_specification_and_a_missing_one_fails(tmp_path):
    found = corners(ROOT / "signoff" / "rx60.limits.toml")
    assert found == {"typical": (1.8, 27), "slow_hot": (1.71, 85), "fast_cold": (1.89, -40)}
    partial = tmp_path / "partial.toml"
    partial.write_text('[[corner]]\nname = "typical"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(ValueError, match="no corner slow_hot, fast_cold"):
        corners(partial)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = typical\n")
    with pytest.raises(ValueError):
        corners(garbled)
