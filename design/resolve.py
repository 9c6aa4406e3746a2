"""The quadrant values solved again on the extracted selector (design review,
finding 31): one Newton step on the transistors' own boundary steps, with the
nodal model's sensitivities.

The joint solve (design/solve.py) sets the values on the nodal model with
estimated layout loads. Once the selector and the trim arrays are drawn, the
extraction's wiring moves the three quadrant boundary steps differentially,
which no trim code takes out. The sparam bench on the all-extracted path
gives the found code and the boundary steps 31/32, 63/64 and 95/96 there;
this script asks for the change of CX, CY, CZ and CW (in log, the least in
the sense of least squares) that brings all three to 2.8125 deg at that code,
so that the search finds the same code with the deltas levelled. The
sensitivities are the nodal model's at its design code, the step's size is
the transistors' error: the model need not match the transistors, only move
as they do.

usage: python3 design/resolve.py COMMAND_LOG
  COMMAND_LOG: the sparam bench's log at tt, nominal draw
  (signoff sim signoff/dumshift.toml sparam --corner tt --samples 0)
It prints the new values and the cap_cmim sides; the cells take them by hand,
each with its reason.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

from chain import BOUNDARY, LSB, TRIM_DESIGN, boundary_steps
from rfnet import cmim_c, cmim_side, load_switch_y
from solve import FIXED, trim_lsize, trim_sizes

ROOT = Path(__file__).resolve().parent.parent
FREE = ("cx", "cy", "cz", "cw")
STEP = 0.01     # relative change for the sensitivities


def cell_sides(path, names):
    """Square cap_cmim sides (m) of the named instances of a cell."""
    sides = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in names and "cap_cmim" in fields:
            w = re.search(r"\bw=([\d.]+)u", line).group(1)
            l = re.search(r"\bl=([\d.]+)u", line).group(1)
            if w != l:
                raise ValueError(f"{fields[0]}: not square")
            sides[names[fields[0]]] = float(w) * 1e-6
    if len(sides) != len(names):
        raise ValueError(f"{path}: found {sorted(sides)} of {sorted(names.values())}")
    return sides


def inductors(path):
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"(XL1|XL2|XLF1)\s.*\binductor l=([\d.]+)n", line)
        if match:
            found[{"XL1": "l1", "XL2": "l2", "XLF1": "lf"}[match.group(1)]] = float(match.group(2)) * 1e-9
    if len(found) != 3:
        raise ValueError(f"{path}: inductors {found}")
    return found


def values():
    """The values as the cells hold them now."""
    d = dict(FIXED)
    d.update(inductors(ROOT / "cells/rfpath.spice"))
    for name, side in cell_sides(ROOT / "cells/quadsw.spice",
                                 {"XCX": "cx", "XCY": "cy", "XCZ": "cz", "XCW": "cw"}).items():
        d[name] = cmim_c(side)
    for name, side in cell_sides(ROOT / "cells/finecore.spice",
                                 {"XCF0": "cf0", "XCF1": "cf1", "XCF2": "cf2"}).items():
        d[name] = cmim_c(side)
    return d


def measured(path):
    """The found code and the three boundary steps of the sparam bench's log."""
    text = Path(path).read_text()
    figure = {}
    for name in ["trim_code"] + [f"step_{w}_{w + 1}_deg" for w in BOUNDARY]:
        match = re.search(rf"^{name} = ([-\d.e+]+)$", text, re.M)
        if not match:
            raise ValueError(f"{path}: no {name}")
        figure[name] = float(match.group(1))
    return int(figure["trim_code"]), np.array([figure[f"step_{w}_{w + 1}_deg"] for w in BOUNDARY])


def main():
    code, steps = measured(sys.argv[1])
    ysw = load_switch_y()
    d = trim_sizes(values(), trim_lsize(ysw))
    base = boundary_steps(d, ysw, TRIM_DESIGN)
    jac = np.zeros((3, len(FREE)))
    for k, name in enumerate(FREE):
        moved = dict(d, **{name: d[name] * (1 + STEP)})
        jac[:, k] = (boundary_steps(moved, ysw, TRIM_DESIGN) - base) / math.log(1 + STEP)
    error = steps - LSB
    change = np.linalg.lstsq(jac, -error, rcond=None)[0]
    print(f"transistors at code {code}: boundary steps {' '.join('%.3f' % s for s in steps)} deg")
    print(f"nodal model at code {TRIM_DESIGN}: {' '.join('%.3f' % s for s in base)} deg")
    print("sensitivity, deg per unit log change:")
    for k, name in enumerate(FREE):
        print(f"  {name}: {' '.join('%+.2f' % v for v in jac[:, k])}")
    print("new values:")
    for k, name in enumerate(FREE):
        new = d[name] * math.exp(change[k])
        print(f"  {name}: {d[name] * 1e12:.4f} pF -> {new * 1e12:.4f} pF ({100 * (math.exp(change[k]) - 1):+.2f}%), "
              f"side {cmim_side(d[name]) * 1e6:.2f} -> {round(cmim_side(new) * 1e8) / 100:.2f} um")
    print(f"predicted steps: {' '.join('%.3f' % s for s in steps + jac @ change)} deg")


if __name__ == "__main__":
    main()
