"""The quadrant and fine values solved again on the extracted path (design
review, finding 31): one Newton step on the transistors' own boundary steps
and quadrant deltas, with the nodal model's sensitivities.

The joint solve (design/solve.py) sets the values on the nodal model with
estimated layout loads. Once the selector and the trim arrays are drawn, the
extraction's wiring moves the three quadrant boundary steps differentially,
which no trim code takes out. The sparam bench on the all-extracted path
gives the found code, the boundary steps 31/32, 63/64 and 95/96 and the
three quadrant deltas there; this script asks for the change of CX, CY, CZ,
CW, the fine shifter's CF1 and CF2 and its inductors (in log, damped least
squares) that brings the three steps to their aims (AIM, about 2.8125 deg)
and the three deltas to the fine span plus the step at that code, so that
the search finds the same code with the fine span at its 87.19 deg. The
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

from chain import BOUNDARY, LSB, TRIM_DESIGN, sweep
from rfnet import cmim_c, cmim_side, load_switch_y
from solve import FIXED, trim_lsize, trim_sizes

ROOT = Path(__file__).resolve().parent.parent
FREE = ("cx", "cy", "cz", "cw", "cf1", "cf2", "lf", "lq")
# the transistors' code at tt that the trim range is centred on (design/chain.py, TRIM_DESIGN)
TARGET_CODE = 34
WORDS = (0, 31, 32, 63, 64, 95, 96)   # the quadrant starts and the boundary states
SPAN = 31 * LSB     # each quadrant's fine span, codes 0 to 31
# The boundary steps' aims at 27 C: steps 31/32 and 63/64 drift with
# temperature (the bypass switch's Ron), by about +2.3 and +1.7 deg at
# fast_hot and -2.2 and -2.0 deg at skew_cold with the code frozen, 95/96
# hardly; aimed 0.6 deg above the mean and 95/96 below it, they sit in the
# middle of the 0 to 5.625 deg window at both corners, and the search's
# balance of the signed errors still finds the same code.
AIM = np.array([3.4, 3.4, 2.2])
STEP = 0.01     # relative change for the sensitivities
# damping, deg per unit log change: the steps and deltas lie close to a
# five-dimensional set, so an undamped step moves the weak values without end
DAMPING = 8.0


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
    """The found code, the three boundary steps and the three deltas of the sparam bench's log."""
    text = Path(path).read_text()
    names = ["trim_code"] + [f"step_{w}_{w + 1}_deg" for w in BOUNDARY] + [f"delta_{k}_deg" for k in (1, 2, 3)]
    figure = {}
    for name in names:
        match = re.search(rf"^{name} = ([-\d.e+]+)$", text, re.M)
        if not match:
            raise ValueError(f"{path}: no {name}")
        figure[name] = float(match.group(1))
    return int(figure["trim_code"]), np.array([figure[name] for name in names[1:]])


def wrap(angle):
    return (angle + 180) % 360 - 180


def scaled(d, name, factor):
    """The values with one of them (lq: L1 and L2 together) scaled."""
    names = ("l1", "l2") if name == "lq" else (name,)
    return dict(d, **{n: d[n] * factor for n in names})


def targets(d, ysw, code=TRIM_DESIGN):
    """The nodal model's three boundary steps and three quadrant deltas, deg, at a code."""
    ph = np.degrees(np.angle(sweep(d, ysw, trim=code, words=WORDS)[:, 1, 0]))
    p = dict(zip(WORDS, ph))
    steps = [wrap(p[w + 1] - p[w]) for w in BOUNDARY]
    deltas = [wrap(p[32 * k] - p[32 * (k - 1)] - 90.0) + 90.0 for k in (1, 2, 3)]
    return np.array(steps + deltas)


def main():
    code, figures = measured(sys.argv[1])
    ysw = load_switch_y()
    d = trim_sizes(values(), trim_lsize(ysw))
    base = targets(d, ysw)
    jac = np.zeros((6, len(FREE)))
    for k, name in enumerate(FREE):
        jac[:, k] = (targets(scaled(d, name, 1 + STEP), ysw) - base) / math.log(1 + STEP)
    # the boundary steps' move per code, to ask for them at TARGET_CODE
    per_code = (targets(d, ysw, TRIM_DESIGN + 1) - targets(d, ysw, TRIM_DESIGN - 1)) / 2
    # the transistors' figures moved from their found code to TARGET_CODE
    figures = figures + (TARGET_CODE - code) * per_code
    error = figures - np.concatenate([AIM, SPAN + AIM])
    a = np.vstack([jac, DAMPING * np.eye(len(FREE))])
    change = np.linalg.lstsq(a, np.concatenate([-error, np.zeros(len(FREE))]), rcond=None)[0]
    show = lambda v: " ".join("%.3f" % x for x in v)
    print(f"transistors at code {code}, moved to code {TARGET_CODE} by the model's "
          f"{show(per_code)} deg a code: boundary steps {show(figures[:3])}, deltas {show(figures[3:])} deg")
    print(f"nodal model at code {TRIM_DESIGN}: {show(base[:3])}, {show(base[3:])} deg")
    print("sensitivity, deg per unit log change (steps 31/32, 63/64, 95/96, deltas 1, 2, 3):")
    for k, name in enumerate(FREE):
        print(f"  {name}: {' '.join('%+.2f' % v for v in jac[:, k])}")
    print("new values:")
    for k, name in enumerate(FREE):
        name = {"lq": "l1"}.get(name, name)
        new = d[name] * math.exp(change[k])
        if name.startswith("l"):
            print(f"  {name}: {d[name] * 1e9:.4f} nH -> {new * 1e9:.4f} nH ({100 * (math.exp(change[k]) - 1):+.2f}%)")
        else:
            print(f"  {name}: {d[name] * 1e12:.4f} pF -> {new * 1e12:.4f} pF ({100 * (math.exp(change[k]) - 1):+.2f}%), "
                  f"side {cmim_side(d[name]) * 1e6:.2f} -> {round(cmim_side(new) * 1e8) / 100:.2f} um")
    print(f"predicted: {show((figures + jac @ change)[:3])}, {show((figures + jac @ change)[3:])} deg")


if __name__ == "__main__":
    main()
