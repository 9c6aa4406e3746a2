"""The joint solve of the RF element values (architecture, section "Blocks"):
the quadrant caps, the inductors and the fine shifter's fixed caps are found
together over all 128 states at 2.4 GHz on the nodal model, with every
switch's own admittance, the fine shifter as the quadrant selector's load,
the selector's and the trim arrays' estimated layout loads, and the trim at
its design code TRIM_DESIGN, MIM 1.0, on the typical corner's switches. Its targets are
the budgets of the architecture, with margin: every step 1.81 to 3.81 deg
(each half step 2.81 +/- 1.0), return loss 14 dB, worst S21 -7.5 dB, S21
flatness 2.6 dB; the three quadrant boundary steps at 2.8125 deg, so that
the deltas' spread is nil and the trim's residual at the MIM corners is
spread evenly about the typical; and the worst S21 at fast_hot at -9.5 dB
at the model's code 59, which stands for the transistors' top code (design
review, findings 24 and 40).

The switch widths and the bank capacitors (bit n > 0 is 2^(n-1) units of
10.33 um, bit 0 one plate of 7.30 um) are held at the cells' values (the
core is drawn with them). Each ltrim
array's size follows its inductor (architecture, section "Trim"): size =
lsize / L across L1 and L2, so that w^2 L C_t, the relative change of L_eff,
is the same for both, and TRIM_RATIO times that across Lf1 and Lf2, which
gives the fine sections about 1.24 times the quadrant sections' relative
tuning on the same code. lsize is the least that takes the quadrant arrays'
top code to TRIM_TOP above the typical L_eff with the arrays at MIM 0.9, and
their bottom code to TRIM_BOTTOM below it at MIM 1.1: the range that the
channel trim and the temperature table need (design review, findings 37, 39
and 42).

usage: python3 design/solve.py [start.json] > design/solved.json
The cells carry the rounded values, each with its reason.
"""
import json
import math
import os
import sys

import numpy as np
from scipy.optimize import least_squares

from chain import BOUNDARY, TRIM_DESIGN, figures, leff, sweep
from rfnet import HERE, load_switch_y, rhigh_r

# reach of the quadrant arrays against L_eff at TRIM_DESIGN: enough below for
# the 2.4835 GHz channel at MIM 1.1, enough above for 2.400 GHz at MIM 0.9,
# each with the temperature table's largest offset and 2 codes to spare at the
# search conditions of every corner and crossing (design/trim_table.md)
TRIM_TOP = 0.18
TRIM_BOTTOM = -0.152
TRIM_RATIO = 1.20   # fine arrays' size x L over the quadrant arrays'

# fast_hot at the top code: MIM 0.9 (bcs), rhigh and rppd at bcs and 125 C (kit
# cards); the model's codes sit about four below the transistors' (the drawn
# core's wiring), so its code 59 stands for the transistors' 63
FAST_HOT = dict(table="ff", trim=59, mim=0.9, rhigh=0.596, rppd=0.918)
HOT_S21 = -9.5      # its worst S21 target, dB: the row's -10 and margin
HOT_WEIGHT = 30

# Values held fixed in the solve: the cells' own (rhigh by its drawn length).
FIXED = dict(
    rret=1.5e3, cwire=20e-15,
    rbias={x: rhigh_r(l * 1e-6)
           for x, l in (("X", 3.27), ("Y", 2.19), ("Z", 3.27), ("W", 6.66))},
    w_sa=75.0, w_sb=240.0, w_sg=170.0, w_sxb=190.0, w_sxg=320.0, w_szg=588.0, w_syg=736.0, w_swg=120.0,
    bank_unit=10.33e-6, bank_half=7.30e-6, bank_w0=20.0,
    wn=[20.0, 40.0],        # the banks' switch devices
    rbank=[rhigh_r(l * 1e-6) for l in (13.42, 13.42, 13.42, 7.33, 3.61)])

# Free values, with their lower and upper bounds.
FREE = [("l1", 1.8e-9, 4.2e-9), ("l2", 1.8e-9, 4.2e-9), ("lf", 1.5e-9, 4.2e-9),
        ("cx", 0.6e-12, 2.0e-12), ("cy", 1.0e-12, 4.0e-12), ("cz", 0.6e-12, 2.0e-12),
        ("cw", 0.02e-12, 1.0e-12),
        ("cf0", 0.01e-12, 1.0e-12), ("cf1", 0.1e-12, 2.0e-12), ("cf2", 0.05e-12, 1.0e-12)]


def trim_lsize(ysw, l=3e-9):
    """The least size x L (H) whose top code reaches TRIM_TOP above the
    typical L_eff with the array at MIM 0.9 and whose bottom code reaches
    TRIM_BOTTOM below it at MIM 1.1, by bisection on each."""
    def reach_top(size):
        return leff(l, size / l, 63, ysw, 0.9) / leff(l, size / l, TRIM_DESIGN, ysw) - 1 >= TRIM_TOP

    def reach_bottom(size):
        return leff(l, size / l, 0, ysw, 1.1) / leff(l, size / l, TRIM_DESIGN, ysw) - 1 <= TRIM_BOTTOM

    sizes = []
    for enough in (reach_top, reach_bottom):
        lo, hi = 1e-9, 12e-9
        while hi - lo > 1e-12:
            mid = (lo + hi) / 2
            lo, hi = (lo, mid) if enough(mid) else (mid, hi)
        sizes.append(hi)
    return max(sizes)


def trim_sizes(d, lsize):
    """The four ltrim sizes, each in proportion to 1/L of its own inductor."""
    d["size_l1"] = lsize / d["l1"]
    d["size_l2"] = lsize / d["l2"]
    d["size_lf1"] = d["size_lf2"] = TRIM_RATIO * lsize / d["lf"]
    return d


def unpack(x, lsize):
    d = dict(FIXED)
    d.update({name: math.exp(xi) for (name, _, _), xi in zip(FREE, x)})
    return trim_sizes(d, lsize)


def fast_hot(d, yhot):
    """All-state figures at the top code at fast_hot."""
    fh = FAST_HOT
    return figures(sweep(dict(d, rret=d["rret"] * fh["rppd"]), yhot, trim=fh["trim"],
                         mim=fh["mim"], rhigh=fh["rhigh"]))


def residuals(x, ysw, yhot, lsize):
    d = unpack(x, lsize)
    f = figures(sweep(d, ysw))
    r = list(f["err"])
    r += list(10 * (f["steps"][list(BOUNDARY)] - 2.8125))
    r += list(5 * np.maximum(0, 1.81 - f["steps"]))
    r += list(5 * np.maximum(0, f["steps"] - 3.81))
    r += list(3 * np.maximum(0, 14.0 - f["rl"]))
    r += list(3 * np.maximum(0, -7.5 - f["s21"]))
    r += list(0.3 * (-f["s21"] - 5.0))
    r.append(5 * max(0.0, f["s21_pp"] - 2.6))
    r += list(HOT_WEIGHT * np.maximum(0, HOT_S21 - fast_hot(d, yhot)["s21"]))
    return np.array(r)


def solve(ysw, yhot, start, lsize):
    x0, lo, hi = [], [], []
    for name, a, b in FREE:
        v = min(max(start.get(name, math.sqrt(a * b)), a * 1.001), b / 1.001)
        x0.append(math.log(v))
        lo.append(math.log(a))
        hi.append(math.log(b))
    res = least_squares(residuals, x0, bounds=(lo, hi), args=(ysw, yhot, lsize),
                        max_nfev=400, diff_step=1e-3)
    return unpack(res.x, lsize)


def main():
    ysw = load_switch_y()
    yhot = load_switch_y(os.path.join(HERE, f"switch_y_{FAST_HOT['table']}.json"))
    lsize = trim_lsize(ysw)
    d = solve(ysw, yhot, json.load(open(sys.argv[1])) if len(sys.argv) > 1 else {}, lsize)
    out = {"_generated": "generated by design/solve.py (make design) on the typical "
                         f"corner's switch admittances, trim code {TRIM_DESIGN}, MIM 1.0, 128 states with "
                         "the estimated layout loads, with the fast_hot top code's loss as a "
                         "target; the cells carry these values rounded; do not edit"}
    out.update({name: d[name] for name, _, _ in FREE})
    out.update({k: d[k] for k in ("size_l1", "size_l2", "size_lf1", "size_lf2")})
    f = figures(sweep(d, ysw))
    print(json.dumps(out, indent=1))
    sys.stderr.write("size x L %.3f nH; step %.2f..%.2f rms %.2f (6-bit %.2f) rl %.1f s21 %.2f pp %.2f; "
                     "deltas %s; fast_hot top code s21 %.2f\n" % (
                         lsize * 1e9, f["step_min"], f["step_max"], f["rms"], f["rms6"], f["rl_min"],
                         f["s21_min"], f["s21_pp"], " ".join("%.2f" % v for v in f["deltas"]),
                         fast_hot(d, yhot)["s21_min"]))


if __name__ == "__main__":
    main()
