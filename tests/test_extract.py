from pathlib import Path

import pytest

from gamlay.extract import ExtractionError, main, netlist, parse, schematic_ports
from gamlay.inductor.model import Model

CASE = Path(__file__).resolve().parent / "cases" / "deck_coils.cir"
PORTS = ["LA", "LB", "LA2", "GND", "SUB"]


def lines(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def test_the_decks_netlist_becomes_ours():
    text = netlist(CASE.read_text(), "coils", PORTS, "coils.gds")
    body = lines(text)
    assert body[0] == ".subckt coils LA LB LA2 GND SUB"
    assert body[1] == "XL1 LA LB SUB inductor w=6e-06 s=2e-06 d=4e-05 nr_r=1 shunt=0"
    assert body[2] == "XL2 LA2 GND SUB inductor w=2.5e-06 s=1.998e-06 d=2.9974e-05 nr_r=2 shunt=0"
    # the third coil's substrate is a net with no port, so it is named n1
    assert body[3] == "XL3 LB LA2 n1 inductor w=4e-06 s=2e-06 d=1.891e-05 nr_r=1 shunt=0"
    assert body[-1] == ".ends coils"


def test_each_coil_gets_its_shunt_network_at_each_end():
    text = netlist(CASE.read_text(), "coils", PORTS, "coils.gds")
    elements = [line.split() for line in lines(text) if line[0] in "CR"]
    coil = Model(6.0, 2.0, 40.0, 1)
    resistance, silicon = coil.substrate
    first = elements[:6]
    assert [element[:3] for element in first] == [
        ["Cox1a", "LA", "xl1a"], ["Rsub1a", "xl1a", "SUB"], ["Csi1a", "xl1a", "SUB"],
        ["Cox1b", "LB", "xl1b"], ["Rsub1b", "xl1b", "SUB"], ["Csi1b", "xl1b", "SUB"],
    ]
    for element, value in zip(first, [coil.oxide / 2, 2 * resistance, silicon / 2] * 2):
        assert float(element[3]) == pytest.approx(value, rel=1e-5)
    assert len(elements) == 18


def test_an_end_on_the_substrate_gets_no_network():
    text = "\n".join([".SUBCKT stub LB|SUB LA", "1$1 LA LB|SUB LB|SUB inductor w=6u s=2u d=55.81u nr_r=1", ".ENDS stub"])
    result = lines(netlist(text, "stub", ["LA", "SUB"], "stub.gds"))
    assert result[1] == "XL1 LA SUB SUB inductor w=6e-06 s=2e-06 d=5.581e-05 nr_r=1 shunt=0"
    assert [line.split()[1:3] for line in result if line[0] in "CR"] == [["LA", "xl1a"], ["xl1a", "SUB"], ["xl1a", "SUB"]]


@pytest.mark.parametrize("text, message", [
    (".SUBCKT dut LA LB SUB\n1$1 LA LB SUB npn13G2 Nx=8\n.ENDS dut\n", "inductors only"),
    (".SUBCKT dut LA LB SUB\n1$1 LA LB SUB inductor w=6q s=2u d=40u nr_r=1\n.ENDS dut\n", "does not read"),
    (".SUBCKT dut LA LB SUB\n1$1 LA LB SUB inductor w=6u d=40u nr_r=1\n.ENDS dut\n", "no s"),
    (".SUBCKT dut LA LB SUB\n1$1 LA LB SUB inductor w=6u s=2u d=40u nr_r=1.5\n.ENDS dut\n", "nr_r"),
    (".SUBCKT dut LA LB SUB\n1$1 LA SUB inductor w=6u s=2u d=40u nr_r=1\n.ENDS dut\n", "terminals"),
    (".SUBCKT dut LA|LB SUB\n1$1 LA|LB LA|LB SUB inductor w=6u s=2u d=40u nr_r=1\n.ENDS dut\n", "one net"),
    (".SUBCKT dut LA SUB\n1$1 LA \\$2 SUB inductor w=6u s=2u d=40u nr_r=1\n.ENDS dut\n", "no net for the ports LB"),
    (".SUBCKT other LA LB SUB\n.ENDS other\n", "not dut"),
    ("1$1 LA LB SUB inductor w=6u s=2u d=40u nr_r=1\n", "outside"),
    ("+ SUB\n", "continuation"),
    (".SUBCKT dut LA LB SUB\n1$1 LA LB SUB inductor w=6u s=2u d=40u nr_r=4\n.ENDS dut\n", "1 to 3 turns"),
    ("", "no .SUBCKT"),
], ids=["other-device", "garbled-value", "missing-parameter", "half-turn", "two-terminals", "shorted-ports",
        "missing-port", "other-cell", "outside", "continuation", "four-turns", "empty"])
def test_a_netlist_that_does_not_read_is_refused(text, message):
    with pytest.raises(ExtractionError, match=message):
        netlist(text, "dut", ["LA", "LB", "SUB"], "dut.gds")


def test_the_port_order_comes_from_the_schematic(tmp_path):
    path = tmp_path / "dut.spice"
    path.write_text("** sch_path: dut.sch\n.subckt dut LA LB SUB\nXL1 LA LB SUB inductor w=6e-6\n.ends\n")
    assert schematic_ports(path, "dut") == ["LA", "LB", "SUB"]
    with pytest.raises(ExtractionError, match="no .subckt other"):
        schematic_ports(path, "other")


def test_the_command_fails_on_a_missing_layout(tmp_path, capsys):
    schematic = tmp_path / "dut.spice"
    schematic.write_text(".subckt dut LA LB SUB\n.ends\n")
    assert main([str(tmp_path / "missing.gds"), "dut", str(schematic), str(tmp_path / "out.spice")]) == 1
    assert "extract:" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_parse_keeps_every_device():
    ports, devices = parse(CASE.read_text(), "coils")
    assert ports == ["SUB", "LA", "LB", "LB2|GND", "LA2"]
    assert [nets for nets, _, _ in devices] == [["LA", "LB", "SUB"], ["LA2", "LB2|GND", "SUB"], ["LB", "LA2", "\\$5"]]
