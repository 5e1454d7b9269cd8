"""Our own extracted netlist of a cell that holds coils, which Magic can't extract (doc/inductors.md)."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from gamlay.inductor.model import Model, ModelError
from gamlay.kit import KitError, parse_number, pdk_root

DECK = "libs.tech/klayout/tech/lvs/sg13g2.lvs"


class ExtractionError(RuntimeError):
    pass


def run_deck(gds, cell, folder):
    """The deck's netlist of cell, extracted flat with every labelled net a pin."""
    folder = Path(folder)
    netlist = folder / f"{cell}.cir"
    values = {
        "input": Path(gds).resolve(), "topcell": cell, "target_netlist": netlist.resolve(),
        "report": (folder / f"{cell}.lvsdb").resolve(), "log": (folder / "deck.log").resolve(), "run_mode": "flat",
        "thr": 1, "net_only": "true", "no_simplify": "true", "top_lvl_pins": "true",
    }
    command = ["klayout", "-b", "-r", str(pdk_root() / DECK)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "deck.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "LVS Total Run time" not in result.stdout or not netlist.is_file():
        raise ExtractionError(f"the kit's LVS deck stopped on {gds}; see {folder / 'deck.out'}")
    return netlist.read_text()


def cards(text):
    """The deck's netlist as whole lines, continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+"):
            if not joined:
                raise ExtractionError("the deck's netlist starts with a continuation")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def value(text):
    try:
        return parse_number(text)
    except KitError:
        raise ExtractionError(f"the deck wrote the value {text!r}, which does not read") from None


def parse(text, cell):
    """(ports, devices) of the deck's .SUBCKT cell; each device is (nets, model, {parameter: text})."""
    lines = cards(text)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if words[1] != cell:
                raise ExtractionError(f"the deck's netlist holds the cell {words[1]}, not {cell}")
            ports, inside = words[2:], True
        elif head == ".ENDS":
            inside = False
        elif inside:
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise ExtractionError(f"the deck's device line {line!r} does not read")
            devices.append((plain[:-1], plain[-1], parameters))
        else:
            raise ExtractionError(f"the deck's netlist has {line!r} outside its .SUBCKT")
    if ports is None:
        raise ExtractionError(f"the deck's netlist has no .SUBCKT {cell}")
    return ports, devices


def schematic_ports(path, cell):
    """The port order of the schematic's .subckt cell."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ExtractionError(f"{path} has no .subckt {cell}")
    return match.group(1).split()


def net_names(nets, ports):
    """Our name of each of the deck's nets: a port's name where the net carries one, else n1, n2 and on."""
    names, count = {}, 0
    for net in nets:
        if net in names:
            continue
        labels = [label for label in net.split("|") if label in ports]
        if len(labels) > 1:
            raise ExtractionError(f"the ports {' and '.join(labels)} are one net in the layout")
        if labels:
            names[net] = labels[0]
        else:
            count += 1
            names[net] = f"n{count}"
    return names


def netlist(deck_text, cell, ports, source):
    """Our extracted netlist of cell from the deck's."""
    drawn_ports, devices = parse(deck_text, cell)
    every = [net for nets, _, _ in devices for net in nets] + drawn_ports
    names = net_names(every, ports)
    missing = [port for port in ports if port not in names.values()]
    if missing:
        raise ExtractionError(f"the layout of {cell} has no net for the ports {' '.join(missing)}")

    lines = [f"* {cell}, extracted by gamlay from {source}: the kit's LVS deck's devices, each coil's shunt "
             f"network at each end", f".subckt {cell} {' '.join(ports)}"]
    network = []
    for index, (nets, model, parameters) in enumerate(devices, 1):
        if model != "inductor":
            raise ExtractionError(f"{cell} holds a {model}, and this extraction takes inductors only")
        if len(nets) != 3:
            raise ExtractionError(f"the inductor {index} of {cell} has {len(nets)} terminals, not 3")
        try:
            w, s, d, turns = (value(parameters[key]) for key in ("w", "s", "d", "nr_r"))
        except KeyError as error:
            raise ExtractionError(f"the inductor {index} of {cell} has no {error.args[0]}") from None
        if turns != round(turns) or min(w, s, d, turns) <= 0:
            raise ExtractionError(f"the inductor {index} of {cell} has w={w} s={s} d={d} nr_r={turns}")
        first, second, substrate = (names[net] for net in nets)
        lines.append(f"XL{index} {first} {second} {substrate} inductor w={w:.6g} s={s:.6g} d={d:.6g} "
                     f"nr_r={round(turns)} shunt=0")
        try:
            coil = Model(w * 1e6, s * 1e6, d * 1e6, round(turns))
        except ModelError as error:
            raise ExtractionError(f"the inductor {index} of {cell}: {error}") from None
        resistance, silicon = coil.substrate
        for end, side in ((first, "a"), (second, "b")):
            if end == substrate:
                continue
            node = f"xl{index}{side}"
            network += [f"Cox{index}{side} {end} {node} {coil.oxide / 2:.6g}",
                        f"Rsub{index}{side} {node} {substrate} {2 * resistance:.6g}",
                        f"Csi{index}{side} {node} {substrate} {silicon / 2:.6g}"]
    lines += network + [f".ends {cell}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gamlay.extract")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("schematic", type=Path, help="the cell's schematic netlist, for its port order")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        ports = schematic_ports(args.schematic, args.cell)
        with tempfile.TemporaryDirectory(prefix="gamlay-extract-") as folder:
            text = run_deck(args.gds, args.cell, folder)
        result = netlist(text, args.cell, ports, args.gds)
    except (ExtractionError, KitError, OSError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
