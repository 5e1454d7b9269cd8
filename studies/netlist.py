"""Reading and setting instance parameters in an xschem netlist, by instance name within one subcircuit."""

import re


class NetlistError(ValueError):
    pass


def block_span(lines, block):
    """(first, last) line indices of the body of .subckt block, or of the whole netlist for None."""
    if block is None:
        return 0, len(lines)
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", block]]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} subcircuits named {block} in the netlist")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].split()[:1] == [".ends"]:
            return starts[0] + 1, end
    raise NetlistError(f"the subcircuit {block} has no .ends")


def instance_line(netlist, instance, block=None):
    """The netlist's lines and the index of the one line of instance, within block if given."""
    lines = netlist.splitlines()
    first, last = block_span(lines, block)
    hits = [i for i in range(first, last) if lines[i].split()[:1] == [instance]]
    if len(hits) != 1:
        where = f" of {block}" if block else ""
        raise NetlistError(f"{len(hits)} instances named {instance} in the netlist{where}")
    return lines, hits[0]


def value_of(netlist, instance, key, block=None):
    lines, index = instance_line(netlist, instance, block)
    match = re.search(rf"\s{key}=(\S+)", lines[index])
    if not match:
        raise NetlistError(f"{instance} has no {key}=")
    return float(match.group(1))


def with_values(netlist, instance, block=None, **values):
    """netlist with key=value set on the instance's line; each key must be there already."""
    lines, index = instance_line(netlist, instance, block)
    line = lines[index]
    for key, value in values.items():
        pattern = re.compile(rf"(\s{key}=)\S+")
        if not pattern.search(line):
            raise NetlistError(f"{instance} has no {key}=")
        line = pattern.sub(lambda match: f"{match.group(1)}{value:.6g}", line, count=1)
    lines[index] = line
    return "\n".join(lines) + "\n"


def without(netlist, instances, block=None):
    """netlist with the lines of instances taken out."""
    for instance in instances:
        lines, index = instance_line(netlist, instance, block)
        del lines[index]
        netlist = "\n".join(lines) + "\n"
    return netlist


def with_line(netlist, line, block):
    """netlist with line added at the end of the body of block."""
    lines = netlist.splitlines()
    _, last = block_span(lines, block)
    lines.insert(last, line)
    return "\n".join(lines) + "\n"
