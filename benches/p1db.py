#!/usr/bin/env python3
"""p1db: trim search, then a transient power sweep at the four quadrant states with 6-bit fine code 15."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import p1db_post  # noqa: E402
import rfbench  # noqa: E402
from dumshift import F0_HZ, MeasurementError  # noqa: E402
from dumshift.stress import largest_voltages  # noqa: E402
from dumshift.tone import read_wrdata  # noqa: E402

WORDS = (30, 62, 94, 126)       # 7-bit fine code 30, the 6-bit fine code 15
POWERS_DBM = (-10, 0, 8, 11, 14, 17, 20)
STRESS_DBM = 0                 # device voltages for the datasheet at this power
# 24 periods from the operating point, steps of at most 10 ps (1/42 period)
STOP_NS = 10
STEP_PS = 10

PORTS = {"RFIN": "rfin", "RFOUT": "rfout", "VSS": "0"}
INSIDE = "xdut."


def source_peak(pin_dbm):
    """Open-circuit peak of the 50 ohm port for an available power."""
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def spice_names(nodes, netlist):
    """{node: its name in the run}: the drawn core's extracted netlist is flat (xf.xba_n0aa),
    its schematic keeps the bank instances (xf.xba.n0aa)."""
    text = Path(netlist).read_text(errors="replace")
    hierarchical = re.search(r"^\s*\.subckt\s+finebank\s", text, re.IGNORECASE | re.MULTILINE) is not None
    return {n: re.sub(r"\.xf\.(xb[ab])_", r".xf.\1.", n) if hierarchical else n for n in nodes}


def sweep(session, env, code, run_dir, words=WORDS, stop_ns=STOP_NS):
    vddl = float(env["vddl"])
    switches = rfbench.hv_switches(INSIDE, PORTS)
    nodes = sorted({n for _, *triple in switches for n in triple if n != "0"}
                   | set(rfbench.line_nodes(INSIDE, PORTS)))
    names = spice_names(nodes, env["netlist"])
    session.run(["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                 "save v(rfout) " + " ".join(f"v({names[n]})" for n in nodes)])
    points, stress = ["# word index pin_dbm"], {}
    for word in words:
        rfbench.set_state(session, word, code, vddl)
        for index, pin in enumerate(POWERS_DBM):
            session.run([f"alter @vp1[sin] = [ 0 {source_peak(pin):.6g} {F0_HZ:.6g} ]", f"tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p",
                         f"wrdata p1db_w{word:02d}_p{index:02d}.data v(rfout)"])
            points.append(f"{word} {index:02d} {pin}")
            if pin == STRESS_DBM:
                name = f"stress_w{word:02d}.data"
                session.run([f"wrdata {name} " + " ".join(f"v({names[n]})" for n in nodes)])
                vectors = ["time"] + [f"v({names[n]})" for n in nodes]
                columns = dict(zip(["time"] + nodes, read_wrdata(run_dir / name, vectors)))
                columns["0"] = np.zeros_like(columns["time"])
                worst = largest_voltages(columns, switches)
                line_min = min(float(np.min(columns[n])) for n in rfbench.line_nodes(INSIDE, PORTS))
                stress[word] = (worst, line_min)
            session.run(["destroy all"])
        session.run([f"alter @vp1[sin] = [ 0 0 {F0_HZ:.6g} ]"])
    (run_dir / "p1db_points.txt").write_text("\n".join(points) + "\n")
    return stress


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop-ns", type=float, default=STOP_NS)
    parser.add_argument("--words", type=int, nargs="+", default=list(WORDS))
    args = parser.parse_args()
    try:
        env = rfbench.environment()
        run_dir = Path(env["dir"])
        deck = rfbench.rf_deck(run_dir, env, "p1db: the dumshift RF path from a 50 ohm source into 50 ohm")
        session = rfbench.Session(deck, run_dir)
        try:
            result, search_s = rfbench.search(session, env)
            stress = sweep(session, env, result.code, run_dir, args.words, args.stop_ns)
        finally:
            session.close()
    except (OSError, rfbench.BenchError, MeasurementError) as error:
        rfbench.fail("p1db", error)
    for line in rfbench.search_comments(result, search_s):
        print(line)
    for word, (worst, line_min) in stress.items():
        print(f"# w{word:02d} at {STRESS_DBM} dBm: vgd {worst['vgd'][0]:.3f} V ({worst['vgd'][1]}), "
              f"vgs {worst['vgs'][0]:.3f} V ({worst['vgs'][1]}), lowest line node {line_min:.3f} V")
    print(f"trim_code = {result.code}")
    print(f"vgd_max_v = {max(w['vgd'][0] for w, _ in stress.values()):.4f}")
    print(f"vgs_max_v = {max(w['vgs'][0] for w, _ in stress.values()):.4f}")
    print(f"line_min_v = {min(m for _, m in stress.values()):.4f}")
    sys.stdout.flush()
    p1db_post.main(required=tuple(args.words))


if __name__ == "__main__":
    main()
