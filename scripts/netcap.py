#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netcap.py  extracted wiring capacitance of chosen nets
# ------------------------------------------------------------------------------
"""Usage: netcap.py NETLIST ITEM [ITEM ...]

ITEM is a net, or two nets as SIGNAL:REPLICA. For a net it prints the sum of
every extracted capacitor with a terminal on it, in fF; for a pair it prints
both and their mismatch, the difference over the smaller of the two, in
percent. A net that no capacitor touches is an error, because Magic gives
every drawn net some capacitance.
"""

import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)(?:[fF])?$")


class NetcapError(Exception):
    """Raised when the netlist cannot be read or a net has no capacitance."""


def value_of(word):
    match = VALUE.fullmatch(word.lower())
    if not match:
        raise NetcapError(f"cannot read capacitance '{word}'")
    return float(match[1]) * SCALE[match[2]]


def capacitance(path):
    """Sum of capacitance per net in fF, from the netlist's C lines."""
    path = Path(path)
    if not path.is_file():
        raise NetcapError(f"{path}: no such file")
    totals = {}
    for raw in path.read_text().splitlines():
        words = raw.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise NetcapError(f"short capacitor line '{raw[:70]}'")
        farads = value_of(words[3])
        for net in {words[1], words[2]}:
            totals[net] = totals.get(net, 0.0) + farads * 1e15
    if not totals:
        raise NetcapError(f"{path}: no capacitor found")
    return totals


def mismatch_pct(first, second):
    return 100.0 * abs(first - second) / min(first, second)


def main(argv):
    if len(argv) < 2:
        print("error: usage: netcap.py NETLIST ITEM [ITEM ...]")
        return 1
    try:
        totals = capacitance(argv[0])
        for item in argv[1:]:
            nets = item.split(":")
            if len(nets) > 2 or not all(nets):
                raise NetcapError(f"cannot read item '{item}'")
            for net in nets:
                if net not in totals:
                    raise NetcapError(f"no capacitor touches net {net}")
            for net in nets:
                print(f"{net}_ff = {totals[net]:.2f}")
            if len(nets) == 2:
                print(f"{nets[0]}_{nets[1]}_mismatch_pct = {mismatch_pct(totals[nets[0]], totals[nets[1]]):.2f}")
    except NetcapError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
