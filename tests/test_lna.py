import re
from functools import cache
from pathlib import Path

import pytest

from gamlay.kit import pdk_root
from gamlay.ngspice import corners, run
from studies.netlist import NetlistError, block_span, with_line

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "stages" / "lna.spice"
CASES = Path(__file__).resolve().parent / "cases"
DC = CASES / "lna_dc.spice"
COILS = ROOT / "models" / "inductor.lib"

STAGES = ("stage1", "stage2", "stage3")
# element letters that SPICE takes as an ideal device rather than a subcircuit call
BARE = set("RCLVIEGFHBK")
# reference current times the core's emitters over the reference device's one
DESIGN_CURRENTS = {"first": 0.5e-3 * 6, "second": 0.375e-3 * 4, "third": 0.40e-3 * 6}
CURRENT_TOLERANCE = 0.05
LEAD_LEAST = 10e-6


@pytest.fixture(scope="module")
def text():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run `make lna` first")
    return NETLIST.read_text()


def body(text, block):
    lines = text.splitlines()
    first, last = block_span(lines, block)
    return [line.split() for line in lines[first:last] if line.strip() and not line.startswith("*")]


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def defined_blocks(text):
    cards = [line.split() for line in text.splitlines()]
    return [words[1] for words in cards if words[:1] and words[0].lower() == ".subckt"]


@cache
def models():
    """Names of the kit's and the coil model's subcircuits, whose bare cards are their models."""
    libraries = [COILS, *sorted((pdk_root() / "libs.tech" / "ngspice" / "models").glob("*.lib"))]
    return {name.lower() for path in libraries for name in defined_blocks(path.read_text(errors="replace"))}


def ideal_cards(text):
    """(block, card) of every bare element card in the netlist's own subcircuits."""
    found = []
    block = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*+":
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            block = words[1]
        elif keyword == ".ends":
            block = None
        elif block and block.lower() not in models() and words[0][0].upper() in BARE:
            found.append((block, line.strip()))
    return found


def test_the_lna_has_its_ports_and_its_three_stages_in_a_row(text):
    assert re.search(r"^\.subckt lna RFIN RFOUT VDD VSS IREF1 IREF2 IREF3$", text, re.M)
    calls = body(text, "lna")
    assert [words[-1] for words in calls] == list(STAGES)
    assert [words[1:3] for words in calls] == [["RFIN", "n1"], ["n1", "n2"], ["n2", "RFOUT"]]


def test_no_block_holds_an_ideal_element(text):
    assert ideal_cards(text) == []


def test_a_bare_card_planted_in_any_block_is_reported(text):
    blocks = [block for block in defined_blocks(text) if block.lower() not in models()]
    assert {"lna", *STAGES, "stage1_core", "stage2_core", "stage3_core"} <= set(blocks)
    for block in blocks:
        assert ideal_cards(with_line(text, "R1 a b 50", block)) == [(block, "R1 a b 50")]


@pytest.mark.parametrize("case, expected", [
    ("lna_bare_resistor.spice", [("stage1_core", "R1 MID SUB 50")]),
    ("lna_bare_capacitor.spice", [("stage2_core", "Cpar C SUB 5f"), ("stage2_core", "Lpar E SUB 20p")]),
])
def test_a_planted_ideal_element_is_reported_and_the_coil_model_is_not(case, expected):
    assert ideal_cards((CASES / case).read_text()) == expected


def test_the_coil_model_and_the_kit_devices_are_left_to_their_models():
    assert {"inductor", "lead", "cap_cmim", "rppd", "npn13g2"} <= models()


@pytest.mark.parametrize("block", STAGES)
def test_every_coil_meets_a_lead_at_each_end(text, block):
    instances = body(text, block)
    leads = [words for words in instances if "lead" in words]
    for coil in [words for words in instances if "inductor" in words]:
        for end in coil[1:3]:
            touching = [lead for lead in leads if end in lead[1:3]]
            assert len(touching) == 1, f"{block} {coil[0]} end {end}"
            assert float(params(touching[0])["l"]) >= LEAD_LEAST


@pytest.mark.parametrize("block, emitters", [("stage1_core", "6"), ("stage2_core", "4"), ("stage3_core", "6")])
def test_each_core_is_its_chosen_size(text, block, emitters):
    assert [params(words)["Nx"] for words in body(text, block)] == [emitters, emitters]


def test_a_block_that_is_not_there_is_refused(text):
    with pytest.raises(NetlistError, match="0 subcircuits named stage4"):
        block_span(text.splitlines(), "stage4")


@pytest.mark.parametrize("corner", ["typical", "slow_hot", "fast_cold"])
def test_each_stage_current_is_within_5_percent_of_its_design_value(corner, tmp_path):
    vdd, temp = corners(ROOT / "signoff" / "rx60.limits.toml")[corner]
    deck = DC.read_text().replace("../../", f"{ROOT}/")
    output = run(deck, tmp_path, corner=corner, temp=temp, params={"vdd": vdd})
    for name, design in DESIGN_CURRENTS.items():
        values = re.findall(rf"^{name} = (\S+)$", output, re.M)
        assert len(values) == 1, name
        assert float(values[0]) == pytest.approx(design, rel=CURRENT_TOLERANCE), name
