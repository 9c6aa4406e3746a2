"""The quadrant and fine values solved again on the transistors' own S-parameters.

The RF path (extracted core, kit switches, level shifters, the estimated
layout loads, trim at its mid code) is simulated at tt in the eight states
that set the quadrant deltas and the fine span (words 0, 31, 32, 63, 64, 95,
96, 127); a Newton step on finite differences moves the quadrant values and
the fine inductors towards deltas of 90 deg, boundary steps of 2.8125 deg and
fine spans of 87.19 deg. The drawn core's own values are held.

usage: python3 design/onchip.py [--iterations N]   (after make layout and signoff extract)
"""

import argparse
import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

import rfbench  # noqa: E402

WORDS = (0, 31, 32, 63, 64, 95, 96, 127)
SPAN = 31 * 2.8125
MID_CODE = 32
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
HEADER = [f".lib {KIT}/cornerMOSlv.lib mos_tt", f".lib {KIT}/cornerMOShv.lib mos_tt",
          f".lib {KIT}/cornerRES.lib res_typ", f".lib {KIT}/cornerCAP.lib cap_typ",
          f".lib {KIT}/cornerHBT.lib hbt_typ", f".lib {KIT}/cornerDIO.lib dio_tt",
          ".option reltol=1e-4 method=gear", ".temp 27", ".param vdd=3.3", ".param vddl=1.2",
          f".include {ROOT}/cells/inductor.spice", f".include {ROOT}/cells/loads.spice"]

# cap_cmim: 1.5 fF/um^2 of plate, 40 aF/um of edge
CAREA, CEDGE = 1.5e-15, 40e-18


def side_um(c):
    return (math.sqrt(16 * CEDGE ** 2 + 4 * CAREA * c) - 4 * CEDGE) / (2 * CAREA)


def cap_of(side):
    return CAREA * side ** 2 + 4 * CEDGE * side


# quadrant values: instance, cell, kind
KNOBS = (("XCX", "quadsw", "cap"), ("XCY", "quadsw", "cap"), ("XCZ", "quadsw", "cap"),
         ("XCW", "quadsw", "cap"), ("XL1", "rfpath", "l"), ("XL2", "rfpath", "l"),
         ("XLF[12]", "rfpath", "l"))


def read_value(text, instance, kind):
    line = re.search(rf"^{instance} .*$", text, re.M).group(0)
    if kind == "cap":
        return cap_of(float(re.search(r"\bw=([\d.]+)u", line).group(1)))
    return float(re.search(r"\bl=([\d.]+)n", line).group(1)) * 1e-9


def write_value(text, instance, kind, value):
    def edit(match):
        line = match.group(0)
        if kind == "cap":
            side = f"{side_um(value):.2f}u"
            return re.sub(r"\bl=[\d.]+u", f"l={side}", re.sub(r"\bw=[\d.]+u", f"w={side}", line))
        return re.sub(r"\bl=[\d.]+n", f"l={value * 1e9:.3f}n", line)
    return re.sub(rf"^{instance} .*$", edit, text, flags=re.M)


def figures(phase):
    """Quadrant deltas at fine codes 0 and 31, the boundary steps and the fine spans, from unwrapped phases."""
    p = dict(zip(WORDS, phase))
    wrap = lambda x: (x + 180) % 360 - 180
    deltas = [wrap(p[32 * q + c] - p[c] - 90 * q) + 90 * q for q in (1, 2, 3) for c in (0, 31)]
    steps = [wrap(p[k + 1] - p[k]) for k in (31, 63, 95)]
    spans = [wrap(p[32 * q + 31] - p[32 * q] - SPAN) + SPAN for q in range(4)]
    return np.array(deltas), np.array(steps), np.array(spans)


def simulate(texts, work):
    for cell, text in texts.items():
        (work / f"{cell}.spice").write_text(text)
    cells = [work / "quadsw.spice", ROOT / "cells/ltrim.spice", ROOT / "cells/lvlshift.spice",
             work / "finecore.spice", work / "rfpath.spice"]
    deck = ["onchip: the RF path at tt, mid trim code"] + HEADER + [f".include {c}" for c in cells]
    deck += [f".include {rfbench.STDCELL}", f".include {ROOT}/benches/rfstates.spice", ".end"]
    path = work / "onchip.sp"
    path.write_text("\n".join(deck) + "\n")
    session = rfbench.Session(path, work)
    try:
        s21 = rfbench.s21_at_carrier(session, WORDS, MID_CODE, 1.2)
    finally:
        session.close()
    return np.degrees(np.angle([s21[w] for w in WORDS]))


def residual(deltas, steps, spans):
    return np.concatenate([deltas - np.repeat([90, 180, 270], 2), 2 * (steps - 2.8125), spans - SPAN])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--iterations", type=int, default=3)
    parser.add_argument("--write", action="store_true", help="write the solved values into the cells")
    args = parser.parse_args()
    texts = {cell: (ROOT / f"cells/{cell}.spice").read_text() for cell in ("quadsw", "rfpath")}
    texts["finecore"] = (ROOT / "build/merged/finecore.spice").read_text()
    x = np.array([read_value(texts[cell], inst, kind) for inst, cell, kind in KNOBS])
    work = Path(tempfile.mkdtemp(prefix="onchip"))

    def evaluate(values):
        edited = dict(texts)
        for (inst, cell, kind), value in zip(KNOBS, values):
            edited[cell] = write_value(edited[cell], inst, kind, value)
        deltas, steps, spans = figures(simulate(edited, work))
        return edited, deltas, steps, spans

    for iteration in range(args.iterations + 1):
        edited, deltas, steps, spans = evaluate(x)
        r = residual(deltas, steps, spans)
        print(f"iteration {iteration}: deltas " + " ".join(f"{d:.2f}" for d in deltas)
              + "; steps " + " ".join(f"{s:.2f}" for s in steps)
              + "; spans " + " ".join(f"{s:.2f}" for s in spans), flush=True)
        scale = {"cap": 1e12, "l": 1e9}
        print("  values " + " ".join(f"{inst}={v * scale[kind]:.4f}"
                                     for (inst, _, kind), v in zip(KNOBS, x)), flush=True)
        if iteration == args.iterations:
            break
        jac = np.zeros((len(r), len(x)))
        for k in range(len(x)):
            dx = x.copy()
            dx[k] *= 1.02
            _, dd, ds, dp = evaluate(dx)
            jac[:, k] = (residual(dd, ds, dp) - r) / (dx[k] - x[k])
        step = np.linalg.lstsq(jac, -r, rcond=None)[0]
        x = x + np.clip(step, -0.15 * x, 0.15 * x)
    shutil.rmtree(work, ignore_errors=True)
    if args.write:
        for cell in ("quadsw", "rfpath"):
            (ROOT / f"cells/{cell}.spice").write_text(edited[cell])


if __name__ == "__main__":
    main()
