#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wells.py  every well of an extracted netlist reaches a port
# ------------------------------------------------------------------------------
"""Usage: wells.py NETLIST

Reads a flat netlist extracted by Magic and fails unless every node is either
a port or joined to a device terminal. A well that no label reaches keeps a
name of its own (w_... or well_..._dw), and a deep n-well whose ring is left
unwired comes out as such a node, tied to the rest only through its junction
capacitors and a large resistor to ground.
"""

import re
import sys
from pathlib import Path


class NetlistError(Exception):
    """Raised when the netlist cannot be read or a well floats."""


# node counts of the kit devices, terminals before the model name
DEVICES = {
    "sky130_fd_pr__nfet_01v8": 4,
    "sky130_fd_pr__pfet_01v8": 4,
    "sky130_fd_pr__cap_mim_m3_1": 2,
}
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po(_\d+p\d+)?$")


def lines_of(text):
    """Logical lines, with '+' continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line comes first")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read(path):
    """(ports, {node: set of element kinds}) of the one subcircuit in path."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    ports, nodes, inside = None, {}, False
    for line in lines_of(path.read_text(errors="replace")):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise NetlistError(f"{path}: more than one subcircuit")
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif head == ".end":
            break
        elif not inside:
            raise NetlistError(f"{path}: '{line[:60]}' stands outside the subcircuit")
        elif head.startswith("x"):
            model = next((word for word in words[1:] if word in DEVICES or RESISTOR.match(word)), None)
            if model is None:
                raise NetlistError(f"{path}: no kit device in '{line[:60]}'")
            count = DEVICES.get(model, 3)
            terminals = words[1:words.index(model)]
            if len(terminals) != count:
                raise NetlistError(f"{path}: {model} with {len(terminals)} terminals in '{line[:60]}'")
            for node in terminals:
                nodes.setdefault(node, set()).add("device")
        elif head.startswith("c") and len(words) == 4:
            for node in words[1:3]:
                nodes.setdefault(node, set()).add("capacitor")
        elif head.startswith("r") and len(words) == 4:
            for node in words[1:3]:
                nodes.setdefault(node, set()).add("resistor")
        else:
            raise NetlistError(f"{path}: cannot read '{line[:60]}'")
    if not ports:
        raise NetlistError(f"{path}: no subcircuit with ports")
    if not any("device" in kinds for kinds in nodes.values()):
        raise NetlistError(f"{path}: no device")
    return ports, nodes


def floating(ports, nodes):
    """Nodes that are wells no label reaches, or that touch no device."""
    found = []
    for node, kinds in sorted(nodes.items()):
        if node in ports or node == "0":
            continue
        if re.match(r"w(ell)?_", node) or "device" not in kinds:
            found.append(node)
    return found


def main(argv):
    if len(argv) != 1:
        print("error: usage: wells.py NETLIST")
        return 1
    try:
        ports, nodes = read(argv[0])
        wells = floating(ports, nodes)
    except NetlistError as error:
        print(f"error: {error}")
        return 1
    if wells:
        print(f"error: {len(wells)} node(s) reach no port through a device: {' '.join(wells)}")
        return 1
    print(f"wells: every node of {len(nodes)} reaches a device or a port")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
