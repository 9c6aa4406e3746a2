#!/usr/bin/env python3
"""Extracted wiring capacitance of every switch node of finecore, by what lies across it.

A switch node is a drain or source of a bank switch, on a cap_cmim top plate.
"""

import re
import sys
from collections import defaultdict

GROUND = {"VSS", "VDD", "VDDL"}
UNIT_SIDE = 10e-6       # a unit plate's side is more than this, the least bit's less
LINES = {"F0", "F1", "F2"}
# quarters of the drawn core, for nets that the extraction names by place
QUARTER = {(-1, 1): "F0, bank A", (1, 1): "F2, bank B", (-1, -1): "F1, bank B", (1, -1): "F1, bank A"}


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read(path):
    caps, plates, switches, gates = defaultdict(dict), defaultdict(list), defaultdict(set), defaultdict(set)
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Cc" and len(words) >= 4:
            a, b, farads = words[1], words[2], value(words[3])
            caps[a][b] = caps[a].get(b, 0.0) + farads
            caps[b][a] = caps[b].get(a, 0.0) + farads
        elif "cap_cmim" in words:
            side = next(value(word[2:]) for word in words if word.startswith("w="))
            plates[words[1]].append((words[2], side))
        elif "sg13_hv_nmos" in words and words[4] == "VSS":
            switches[words[1]].add(words[3])
            switches[words[3]].add(words[1])
            gates[words[1]].add(words[2])
            gates[words[3]].add(words[2])
    return caps, plates, switches, gates


def leg_name(node, plates, switches):
    """The line node of a switch node's leg and, where the extraction names the net, its bank."""
    bottom = {net for net, _ in plates[node]}
    line = (bottom & LINES) or {net for other in switches[node] for net, _ in plates[other]} & LINES
    match = re.match(r"xb([ab])_n\d[ab]", node) or next(
        (re.match(r"xb([ab])_n\d[ab]", other) for other in switches[node] if other.startswith("xb")), None)
    if match:
        return f"{min(line)}, bank {match.group(1).upper()}"
    place = re.match(r"net_(n?[\d_]+?)_(n?\d+_\d+)$", node)
    if place:
        x, y = (float(part.replace("n", "-").replace("_", ".", 1)) for part in place.groups())
        return QUARTER[(1 if x > 0 else -1, 1 if y > 0 else -1)]
    return min(line)


def bit_of(node, plates):
    """The bit of a switch node: from its name where the extraction keeps the schematic's, else from its
    plates: 2^(bit - 1) units of the largest side, or one smaller plate for bit 0."""
    match = re.match(r"xb[ab]_n(\d)[ab][ab]$", node)
    if match:
        return int(match.group(1))
    sides = [side for _, side in plates[node]]
    if max(sides) < UNIT_SIDE:
        return 0
    return len(sides).bit_length()


def main(path="build/extracted/finecore.spice"):
    caps, plates, switches, gates = read(path)
    nodes = [node for node in switches if plates.get(node) and node not in GROUND | LINES]
    if not nodes:
        sys.exit(f"switch_nodes: no switch node in {path}")
    rows = []
    for node in nodes:
        units = len(plates[node])
        bit = bit_of(node, plates)
        side = "ground" if "VSS" in {net for net, _ in plates[node]} else "tap"
        to = caps[node]
        line = sum(farads for net, farads in to.items() if net in LINES)
        ground = sum(farads for net, farads in to.items() if net in GROUND or re.fullmatch(r"gb?\d", net))
        across = sum(farads for net, farads in to.items() if net in switches[node])
        gate = sum(farads for net, farads in to.items() if net in gates[node])
        rest = sum(to.values()) - line - ground - across - gate
        rows.append((-bit, leg_name(node, plates, switches), side, node, units, line, ground, across, gate, rest))
    print(f"{'bit':>3} {'leg':<12} {'side':<6} {'units':>5} {'to line':>8} {'to ground':>9} "
          f"{'across':>7} {'gate':>6} {'other':>6} {'total':>6}  (fF; net)")
    for minus_bit, leg, side, node, units, *farads in sorted(rows):
        print(f"{-minus_bit:>3} {leg:<12} {side:<6} {units:>5} "
              + " ".join(f"{value * 1e15:{width}.2f}" for value, width in zip(farads + [sum(farads)], (8, 9, 7, 6, 6, 6)))
              + f"  {node}")


if __name__ == "__main__":
    main(*sys.argv[1:])
