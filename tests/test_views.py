import re

import pytest

from gamlay import xschem
from gamlay.cascode import CascodeCore
from gamlay.npn import NpnArray

LABEL = re.compile(r"^C \{devices/lab_pin.sym\} (\S+) (\S+) 0 0 \{name=\w+ lab=(\w+)\}$", re.M)
PORT = re.compile(r"^C \{devices/iopin.sym\} \S+ \S+ 0 0 \{name=\w+ lab=(\w+)\}$", re.M)
SYMBOL_PIN = re.compile(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+) dir=inout\}$", re.M)


def test_symbol_pins_follow_the_ports_in_order():
    assert SYMBOL_PIN.findall(xschem.symbol("cascode_core", CascodeCore.ports)) == list(CascodeCore.ports)


def test_schematic_labels_sit_on_the_kit_symbol_pins():
    text = xschem.schematic(CascodeCore.ports, CascodeCore().schematic())
    assert PORT.findall(text) == list(CascodeCore.ports)
    labels = {(float(x), float(y)): net for x, y, net in LABEL.findall(text)}
    pins = xschem.kit_symbol_pins("sg13g2_pr/npn13G2.sym")
    assert pins == {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)}
    assert {labels[(x, y)] for x, y in (pins["C"], pins["B"], pins["E"], pins["S"])} == {"MID", "BCE", "E", "SUB"}
    assert labels[(200 + 20, -30)] == "C"
    assert labels[(200 + 20, 30)] == "MID"


def test_npn13g2v_schematic_carries_its_emitter_length():
    devices = NpnArray(variant="npn13G2v", nx=2, emitter_length=2.5, count=3).schematic()
    assert [d.name for d in devices] == ["Q1", "Q2", "Q3"]
    assert {d.params["El"] for d in devices} == {"2.5"}
    assert {d.params["model"] for d in devices} == {"npn13G2v"}


def test_a_kit_symbol_without_pins_is_refused(tmp_path, monkeypatch):
    (tmp_path / "libs.tech" / "xschem").mkdir(parents=True)
    (tmp_path / "libs.tech" / "xschem" / "empty.sym").write_text("v {}\nK {}\n")
    monkeypatch.setattr(xschem, "pdk_root", lambda: tmp_path)
    with pytest.raises(ValueError, match="no pins"):
        xschem.kit_symbol_pins("empty.sym")


def test_own_symbol_pins_sit_where_the_symbol_draws_them():
    ports = ("C", "B", "E", "SUB")
    drawn = {name: (float(x1) + 2.5, float(y1) + 2.5) for x1, y1, name in re.findall(
        r"^B 5 (\S+) (\S+) \S+ \S+ \{name=(\w+) dir=inout\}$", xschem.symbol("cell", ports), re.M)}
    assert drawn == {port: (float(x), float(y)) for port, (x, y) in xschem.own_symbol_pins(ports).items()}


def test_a_schematic_of_own_symbols_labels_their_pins():
    device = xschem.Device("x1a", "npn_array.sym", {}, {"C": "n1", "B": "n2", "E": "n3", "SUB": "SUB"},
                           ports=("C", "B", "E", "SUB"))
    text = xschem.schematic(("SUB",), [device])
    assert "C {npn_array.sym} 0 0 0 0 {name=x1a}" in text
    labels = {(float(x), float(y)): net for x, y, net in LABEL.findall(text)}
    assert labels == {(-60.0, -30.0): "n1", (-60.0, -10.0): "n2", (-60.0, 10.0): "n3", (-60.0, 30.0): "SUB"}
