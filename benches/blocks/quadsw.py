#!/usr/bin/env python3
"""quadsw: the quadrant selector alone, every state's S21 at 2.4 GHz.

The selector (the netlist that signoff gives: the extracted layout, or the
schematic with --schematic) with the inductor models L1 across A-M and L2
across M-B, 50 ohm ends at A and B, each gate driven to 0 or VDD by the
state's q = {G4, G3, G2, G1, G0} (the architecture, section Quadrant selector
states), and the inner nodes' returns H1 and H0 to the complements of G1 and
G0, as the level shifters' other outputs drive them. L1 and L2 are read from
the RF path (cells/rfpath.spice, its XL1 and XL2 lines, the selector's line
ports A, M, B being the first three of XQ), so that the block's row follows
the chain's inductors. Prints each state's S21 in dB and its phase, and the
least S21 as quadsw.s21_min_db.
"""

import cmath
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import rfbench  # noqa: E402
from dumshift import F0_HZ, MeasurementError  # noqa: E402
from dumshift.blocks import read_subcircuit  # noqa: E402
from dumshift.word import QUADRANT_Q  # noqa: E402

SELECTOR_PORTS = ("A", "M", "B", "X", "Y", "Z", "W", "G4", "G3", "G2", "G1", "G0", "H1", "H0", "VSS")
LINE_PORTS = ("A", "M", "B")    # the first three in every port order the selector has had
COMPLEMENTS = {"H1": 1, "H0": 0}    # a return drive and the bit of q whose complement it is
STATES = {0: "bypass", 1: "lh", 2: "rh2", 3: "rh1"}   # word[6:5]: +0, +90, +180, +270 deg
PRINTED = re.compile(r"^\s*s_2_1\s*=\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*$")


def inductors(path=ROOT / "cells/rfpath.spice"):
    """L1 and L2 of the RF path in henry, checked to sit across the selector's A-M and M-B."""
    circuit = read_subcircuit(path, "rfpath")
    named = {element.name.upper(): element for element in circuit.elements}
    selector = named.get("XQ")
    if selector is None or not re.search(r"\squadsw(\s|$)", selector.text):
        raise MeasurementError(f"{path}: no quadsw instance XQ")
    if SELECTOR_PORTS[:len(LINE_PORTS)] != LINE_PORTS or len(selector.nodes) <= len(LINE_PORTS):
        raise MeasurementError(f"{path}: XQ has {len(selector.nodes)} nodes; the bench reads its line "
                               f"ports {' '.join(LINE_PORTS)} as the first")
    port = dict(zip(LINE_PORTS, selector.nodes))
    values = {}
    for name, ends in (("XL1", ("A", "M")), ("XL2", ("M", "B"))):
        element = named.get(name)
        if element is None:
            raise MeasurementError(f"{path}: no {name}")
        if set(element.nodes) != {port[end] for end in ends}:
            raise MeasurementError(f"{path}: {name} joins {' '.join(element.nodes)}, "
                                   f"not the selector's {ends[0]}-{ends[1]} ({port[ends[0]]} {port[ends[1]]})")
        match = re.search(r"\sinductor\s+l\s*=\s*([0-9.]+(?:e[-+]?\d+)?)(n|p|u)?\b", element.text, re.IGNORECASE)
        if not match:
            raise MeasurementError(f"{path}: {name} is not an inductor with its l")
        values[name] = float(match.group(1)) * {"n": 1e-9, "p": 1e-12, "u": 1e-6, None: 1.0}[match.group(2)]
    return values["XL1"], values["XL2"]


def deck(vdd, l1, l2, freq_hz=F0_HZ):
    """The bench deck's body: title, circuit, and a control section that prints S21 of each state."""
    lines = ["quadsw: the selector alone between 50 ohm ends with L1 and L2, every state at 2.4 GHz",
             ".option num_threads=1",
             f"XDUT {' '.join(SELECTOR_PORTS[:-1])} 0 quadsw",
             f"XL1 A M inductor l={l1:.6g}",
             f"XL2 M B inductor l={l2:.6g}",
             "VP1 A 0 dc 0 ac 1 portnum 1 z0 50",
             "VP2 B 0 dc 0 ac 1 portnum 2 z0 50"]
    lines += [f"VG{bit} G{bit} 0 dc 0" for bit in range(4, -1, -1)]
    lines += [f"V{net} {net} 0 dc 0" for net in COMPLEMENTS]
    lines += [".control", "set num_threads=1"]
    for word, name in STATES.items():
        q = QUADRANT_Q[word]
        lines += [f"alter VG{bit} dc = {vdd * ((q >> bit) & 1):.6g}" for bit in range(4, -1, -1)]
        lines += [f"alter V{net} dc = {vdd * (1 - ((q >> bit) & 1)):.6g}" for net, bit in COMPLEMENTS.items()]
        lines += [f"echo @@state {name}", f"sp lin 1 {freq_hz:.9g} {freq_hz:.9g} 0", "print s_2_1", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_s21(log):
    """{state: complex S21} from the run's log; every state must print exactly one S21."""
    out, state = {}, None
    for line in log.splitlines():
        if line.startswith("@@state "):
            state = line.split()[1]
            if state in out:
                raise MeasurementError(f"state {state} twice in the log")
            continue
        match = PRINTED.match(line)
        if match:
            if state is None or state in out:
                raise MeasurementError(f"an S21 printed outside a state: {line.strip()}")
            out[state] = complex(float(match.group(1)), float(match.group(2)))
    missing = [name for name in STATES.values() if name not in out]
    if missing:
        raise MeasurementError(f"no S21 for {', '.join(missing)}")
    return out


def figures(s21):
    """The printed lines: each state's S21 in dB and phase in deg, then the least S21."""
    lines, worst = [], None
    for name in STATES.values():
        db = 20 * math.log10(abs(s21[name]))
        lines.append(f"s21_{name}_db = {db:.4f}")
        lines.append(f"phase_{name}_deg = {math.degrees(cmath.phase(s21[name])):.3f}")
        worst = db if worst is None else min(worst, db)
    lines.append(f"s21_min_db = {worst:.4f}")
    return lines


def main():
    try:
        env = rfbench.environment()
        l1, l2 = inductors()
        run_dir = Path(env["dir"])
        path = rfbench.compose("quadsw.sp", run_dir, env, body=deck(float(env["vdd"]), l1, l2))
        log = rfbench.batch(path, run_dir)
        lines = figures(read_s21(log))
    except (rfbench.BenchError, MeasurementError, OSError) as error:
        rfbench.fail("quadsw", error)
    print(f"# L1 {l1 * 1e9:.4g} nH, L2 {l2 * 1e9:.4g} nH (cells/rfpath.spice), corner {env['corner']}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
