"""The joint solve of the RF element values (architecture, section "Blocks"):
quadrant caps, inductors, switch widths and bank capacitors are found together
over all 64 states at 2.4 GHz on the nodal model, with every switch's own
admittance, the fine shifter as the quadrant selector's load, and the trim at
its typical code. Its targets are the budgets of the architecture, with
margin: steps 1.5 to 9.75 deg, return loss 14 dB, worst S21 -7.5 dB.

usage: python3 design/solve.py [start.json] > design/solved.json
The cells carry the rounded values, each with its reason.
"""
import json
import math
import sys

import numpy as np
from scipy.optimize import least_squares

from chain import figures, sweep
from rfnet import load_switch_y

# Values held fixed in the solve (chosen by hand; the trim's own sizing is
# in cells/ltrim.spice).
FIXED = dict(rret=1.5e3, rbias=20e3, cwire=20e-15, ct0=0.03e-12,
             ct=[0.132e-12, 0.264e-12, 0.528e-12], wt=[54.0, 108.0, 216.0])

# Free values, with their lower and upper bounds.
FREE = [("l1", 2.0e-9, 3.4e-9), ("l2", 2.0e-9, 3.4e-9), ("lf", 2.0e-9, 3.4e-9),
        ("cx", 0.6e-12, 2.0e-12), ("cy", 1.2e-12, 4.0e-12), ("cz", 0.6e-12, 2.0e-12),
        ("cw", 0.05e-12, 1.0e-12),
        ("cf0", 0.05e-12, 1.0e-12), ("cf1", 0.1e-12, 2.0e-12), ("cf2", 0.05e-12, 1.0e-12),
        ("w_sa", 30, 400), ("w_sb", 30, 400), ("w_sg", 30, 600), ("w_sxb", 30, 400),
        ("w_sxg", 30, 600), ("w_szg", 30, 600), ("w_syg", 30, 800), ("w_swg", 10, 600),
        ("cn0", 0.05e-12, 0.5e-12), ("cn1", 0.1e-12, 1.0e-12), ("cn2", 0.2e-12, 2.0e-12),
        ("cn3", 0.4e-12, 4.0e-12), ("kb", 0.05, 0.4)]

CPU = 0.245e-15   # off capacitance of a cross-biased switch per um (switch_y.sp, offv)


def unpack(x):
    d = dict(FIXED)
    v = {name: math.exp(xi) for (name, _, _), xi in zip(FREE, x)}
    d.update({k: v[k] for k in v if not k.startswith("cn") and k != "kb"})
    d["cn"] = [v[f"cn{i}"] for i in range(4)]
    d["wn"] = [v["kb"] * c / CPU for c in d["cn"]]
    return d


def residuals(x, ysw):
    f = figures(sweep(unpack(x), ysw))
    r = list(f["err"])
    r += list(5 * np.maximum(0, 1.5 - f["steps"]))
    r += list(5 * np.maximum(0, f["steps"] - 9.75))
    r += list(3 * np.maximum(0, 14.0 - f["rl"]))
    r += list(3 * np.maximum(0, -7.5 - f["s21"]))
    r += list(0.3 * (-f["s21"] - 5.0))
    return np.array(r)


def main():
    ysw = load_switch_y()
    start = json.load(open(sys.argv[1])) if len(sys.argv) > 1 else {}
    x0, lo, hi = [], [], []
    for name, a, b in FREE:
        x0.append(math.log(start.get(name, math.sqrt(a * b))))
        lo.append(math.log(a))
        hi.append(math.log(b))
    res = least_squares(residuals, x0, bounds=(lo, hi), args=(ysw,), max_nfev=400,
                        diff_step=1e-3)
    out = {name: math.exp(xi) for (name, _, _), xi in zip(FREE, res.x)}
    f = figures(sweep(unpack(res.x), ysw))
    print(json.dumps(out, indent=1))
    sys.stderr.write("step %.2f..%.2f rms %.2f rl %.1f s21 %.2f pp %.2f\n" % (
        f["step_min"], f["step_max"], f["rms"], f["rl_min"], f["s21_min"], f["s21_pp"]))


if __name__ == "__main__":
    main()
