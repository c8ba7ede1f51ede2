#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fingers.py  extracted fingers joined into multi-finger devices
# ------------------------------------------------------------------------------
"""Usage: fingers.py EXTRACTED MERGED

Magic writes every finger of a drawn transistor as a device of its own, which
makes the channel's transients several times slower. Fingers that share
model, finger width, length and all four nets are written back as one device
with nf fingers, the summed width and the summed junction areas and
perimeters, as in the schematic. A transistor whose four terminals sit on one
net (a shorted dummy) carries no current and is left out. Every other line,
the extracted capacitors among them, is copied unchanged.
"""

import re
import sys
from pathlib import Path

MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
# Magic writes large junction perimeters with a scale letter (ps=2.85266k)
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FingerError(Exception):
    """Raised when the extracted netlist cannot be read."""


# scale suffixes that Magic writes on large values (ps=1.0798k)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parameters(words, line):
    found = {}
    for word in words:
        match = re.fullmatch(r"(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg]?)", word, re.IGNORECASE)
        if not match:
            raise FingerError(f"cannot read '{word}' in '{line[:70]}'")
        found[match[1].lower()] = float(match[2]) * SCALE[match[3].lower()]
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in found:
            raise FingerError(f"no {name} in '{line[:70]}'")
    return found


def merge(text):
    """(merged netlist text, fingers read, devices written, dummies left out)."""
    lines, groups, order = [], {}, []
    fingers = dummies = 0
    for raw in text.splitlines():
        if raw.startswith("+"):
            raise FingerError("continuation lines are not expected in Magic's netlist")
        words = raw.split()
        if not words or not words[0].lower().startswith("x") or not MOS & set(words):
            lines.append(raw)
            continue
        model = next(word for word in words if word in MOS)
        at = words.index(model)
        if at != 5:
            raise FingerError(f"expected four nets before {model} in '{raw[:70]}'")
        drain, gate, source, body = words[1:5]
        values = parameters(words[at + 1:], raw)
        fingers += 1
        if drain == gate == source == body:
            dummies += 1
            continue
        key = (model, values["w"], values["l"], frozenset((drain, source)), gate, body)
        if key not in groups:
            groups[key] = {"nets": (drain, gate, source, body), "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            lines.append(key)
        group = groups[key]
        flipped = drain != group["nets"][0]
        group["nf"] += 1
        group["ad"] += values["as" if flipped else "ad"]
        group["as"] += values["ad" if flipped else "as"]
        group["pd"] += values["ps" if flipped else "pd"]
        group["ps"] += values["pd" if flipped else "ps"]
    if fingers == 0:
        raise FingerError("no transistor in the netlist")
    if not any(isinstance(line, str) and line.lower().startswith(".subckt") for line in lines):
        raise FingerError("no .subckt line")

    out = []
    for line in lines:
        if isinstance(line, str):
            out.append(line)
            continue
        model, width, length = line[0], line[1], line[2]
        group = groups[line]
        name = f"XF{order.index(line)}"
        out.append(f"{name} {' '.join(group['nets'])} {model} ad={group['ad']:.6g} as={group['as']:.6g} "
                   f"pd={group['pd']:.6g} ps={group['ps']:.6g} w={width * group['nf']:.6g} l={length:.6g} nf={group['nf']}")
    return "\n".join(out) + "\n", fingers, len(order), dummies


def main(argv):
    if len(argv) != 2:
        print("error: usage: fingers.py EXTRACTED MERGED")
        return 1
    source, target = Path(argv[0]), Path(argv[1])
    if not source.is_file():
        print(f"error: {source}: no such file")
        return 1
    try:
        text, fingers, devices, dummies = merge(source.read_text(errors="replace"))
    except FingerError as error:
        print(f"error: {source}: {error}")
        return 1
    target.write_text(f"* {target.name}: written by scripts/fingers.py from {source.name}\n" + text)
    print(f"fingers: {fingers} fingers into {devices} devices, {dummies} shorted dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
