"""Checks cells/ltrim.spice on the kit: its P-N transfer capacitance at
2.4 GHz per code against the nodal model's trim array (design/chain.py), and
the settling of its gate and channel nodes at slow_cold (mos_ss, -40 C, 3.0 V,
rhigh and MIM wcs: rhigh about 1.45x) after every bit turns on and off
together, from ideal complementary drives, P and N held by 50 ohm.

usage: python3 design/char_trim.py [size ...] > design/char_trim.md
"""
import math
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

from chain import TRIM_BITS, W0, trim_array
from rfnet import HERE, Net, load_switch_y

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
CELL = os.path.join(HERE, "..", "cells", "ltrim.spice")
CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63)
PORTS = " ".join([f"T{k}" for k in reversed(range(TRIM_BITS))] +
                 [f"TB{k}" for k in reversed(range(TRIM_BITS))])
EDGE_ON, EDGE_OFF, STOP = 10e-9, 310e-9, 610e-9


def ngspice(deck):
    with tempfile.TemporaryDirectory() as tmp:
        shutil.copy(f"{PDK}/libs.tech/ngspice/.spiceinit", tmp)
        open(os.path.join(tmp, "trim.sp"), "w").write(deck)
        env = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=tmp, env=env,
                             capture_output=True, text=True, check=True)
        data = {}
        for name in os.listdir(tmp):
            if name.endswith(".txt"):
                data[name] = np.loadtxt(os.path.join(tmp, name))
        return run.stdout, data


def drives(vdd, code=None):
    """Tn and TBn: a code held, or every bit stepped on then off."""
    lines = []
    for k in range(TRIM_BITS):
        if code is None:
            on = (f"pwl(0 0 {EDGE_ON} 0 {EDGE_ON + 1e-10} {vdd} {EDGE_OFF} {vdd} "
                  f"{EDGE_OFF + 1e-10} 0)")
            lines += [f"VT{k} T{k} 0 {on}",
                      f"VTB{k} TB{k} 0 pwl(0 {vdd} {EDGE_ON} {vdd} {EDGE_ON + 1e-10} 0 "
                      f"{EDGE_OFF} 0 {EDGE_OFF + 1e-10} {vdd})"]
        else:
            bit = (code >> k) & 1
            lines += [f"VT{k} T{k} 0 {vdd * bit}", f"VTB{k} TB{k} 0 {vdd * (1 - bit)}"]
    return lines


def transfer(size):
    """Cell and model P-N capacitance (fF) per code, typical corner."""
    ysw = load_switch_y()
    rows = []
    for code in CODES:
        deck = ["ltrim transfer",
                f".lib {PDK}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt",
                f".lib {PDK}/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
                f".lib {PDK}/libs.tech/ngspice/models/cornerRES.lib res_typ",
                f".include {os.path.abspath(CELL)}",
                "V1 P 0 dc 0 ac 1 portnum 1 z0 50", "V2 N 0 dc 0 ac 1 portnum 2 z0 50",
                *drives(3.3, code),
                f"X1 P N {PORTS} 0 ltrim size={size}",
                ".control", "set num_threads=1", "sp lin 1 2.4e9 2.4e9 0",
                "print imag(-y_1_2)", ".endc", ".end", ""]
        out, _ = ngspice("\n".join(deck))
        cell = float(next(l for l in out.splitlines() if l.startswith("imag")).split("=")[1]) / W0
        net = Net()
        trim_array(net, "P", "N", "T", size, code, ysw)
        Y = net.matrix()
        i, j = net.nodes["P"], net.nodes["N"]
        inner = [k for k in range(len(Y)) if k not in (i, j)]
        Yr = Y[np.ix_([i, j], [i, j])] - Y[np.ix_([i, j], inner)] @ np.linalg.solve(
            Y[np.ix_(inner, inner)], Y[np.ix_(inner, [i, j])])
        rows.append((code, cell, (-Yr[0, 1]).imag / W0))
    return rows


def settling(size, vdd=3.0):
    """Time from each edge to within 2% of VDD of the final value, per node."""
    nodes = [f"x1.g{k}" for k in range(TRIM_BITS)] + \
            [f"x1.n{k}{s}" for k in range(TRIM_BITS) for s in "ab"]
    deck = ["ltrim settling",
            f".lib {PDK}/libs.tech/ngspice/models/cornerMOShv.lib mos_ss",
            f".lib {PDK}/libs.tech/ngspice/models/cornerCAP.lib cap_wcs",
            f".lib {PDK}/libs.tech/ngspice/models/cornerRES.lib res_wcs",
            f".include {os.path.abspath(CELL)}", ".temp -40",
            "R1 P 0 50", "R2 N 0 50", *drives(vdd),
            f"X1 P N {PORTS} 0 ltrim size={size}",
            ".options method=gear reltol=1e-4",
            ".control", "set num_threads=1", "set wr_singlescale",
            f"tran 0.1n {STOP}",
            "wrdata nodes.txt " + " ".join(f"v({n})" for n in nodes),
            ".endc", ".end", ""]
    _, data = ngspice("\n".join(deck))
    d = data["nodes.txt"]
    t = d[:, 0]
    worst = {}
    for col, name in enumerate(nodes, start=1):
        v = d[:, col]
        for edge, end in ((EDGE_ON, EDGE_OFF), (EDGE_OFF, STOP)):
            window = (t > edge) & (t <= end)
            final = v[window][-1]
            outside = t[window][np.abs(v[window] - final) > 0.02 * vdd]
            settle = (outside[-1] - edge) if len(outside) else 0.0
            kind = "gate" if ".g" in name else "channel"
            if settle > worst.get(kind, (0, ""))[0]:
                worst[kind] = (settle, name, "on" if edge == EDGE_ON else "off")
    return worst


def main():
    sizes = [float(s) for s in sys.argv[1:]] or [1.0]
    print("<!-- generated by design/char_trim.py; do not edit -->")
    print()
    for size in sizes:
        print(f"size {size}")
        print()
        print("| code | cell, fF | model, fF | cell - model, fF |")
        print("|---|---|---|---|")
        for code, cell, model in transfer(size):
            print(f"| {code} | {cell * 1e15:.2f} | {model * 1e15:.2f} | "
                  f"{(cell - model) * 1e15:+.2f} |")
        print()
        for kind, (settle, node, edge) in sorted(settling(size).items()):
            print(f"slow_cold {kind}: worst {node} turning {edge}, {settle * 1e9:.1f} ns to 2%, "
                  f"{settle / math.log(50) * 1e9:.1f} ns as a time constant")
        print()


if __name__ == "__main__":
    main()
