"""The dumshift RF chain on the nodal model (design/rfnet.py): the quadrant
selector, the fine shifter and the four trim arrays, in every one of the 64
states, with each switch's own admittance.

Node names follow the architecture (section "Block diagram"): A = RFIN, M,
B = F0, F1, F2 = RFOUT; X, Y, Z, W are the inner nodes of the shunt legs.
"""
import math

import numpy as np

from rfnet import F0, Net, switch

W0 = 2 * math.pi * F0

# Decode of word[5:4] (architecture, "Quadrant selector states"):
# q = (byp1, byp2, lh, rh, rh2)
QUAD = {0: (1, 1, 0, 0, 0), 1: (0, 0, 1, 0, 0), 2: (0, 0, 0, 1, 1), 3: (0, 1, 0, 1, 0)}


def trim_array(net, p, n, tag, d, code, ysw):
    """ltrim: a fixed cap_cmim and three cap-switch-cap stacks from p to n."""
    net.cap(p, n, d["ct0"])
    for k in range(3):
        on = (code >> k) & 1
        a, b = f"{tag}t{k}a", f"{tag}t{k}b"
        net.cap(p, a, d["ct"][k])
        net.cap(b, n, d["ct"][k])
        switch(net, a, b, d["wt"][k], "on" if on else "offv", ysw)
        net.res(a, "gnd", d["rbias"])
        net.res(b, "gnd", d["rbias"])


def bank_tap(net, tap, tag, d, bits, ysw):
    """One tap of a finebank: per bit, cap_cmim Cn, switch, cap_cmim Cn to VSS."""
    for k in range(4):
        on = (bits >> k) & 1
        a, b = f"{tag}b{k}a", f"{tag}b{k}b"
        net.cap(tap, a, d["cn"][k])
        net.cap(b, "gnd", d["cn"][k])
        switch(net, a, b, d["wn"][k], "on" if on else "offv", ysw)
        net.res(a, "gnd", d["rbias"])
        net.res(b, "gnd", d["rbias"])


def build(d, word, ysw, f=F0, trim=4):
    net = Net(f)
    byp1, byp2, lh, rh, rh2 = QUAD[word >> 4]
    bits = (~word) & 0xF          # b = ~word[3:0]: fine code 15 is the least capacitance
    st = lambda g: "on" if g else "offz"
    # line returns: rppd to VSS at both ports
    net.res("A", "gnd", d["rret"])
    net.res("F2", "gnd", d["rret"])
    # quadrant selector
    net.ind("A", "M", d["l1"])
    net.ind("M", "F0", d["l2"])
    trim_array(net, "A", "M", "T1", d, trim, ysw)
    trim_array(net, "M", "F0", "T2", d, trim, ysw)
    switch(net, "A", "M", d["w_sa"], st(byp1), ysw)
    switch(net, "M", "F0", d["w_sb"], st(byp2), ysw)
    switch(net, "M", "gnd", d["w_sg"], st(lh), ysw)
    switch(net, "X", "F0", d["w_sxb"], st(lh), ysw)
    switch(net, "X", "gnd", d["w_sxg"], st(rh), ysw)
    switch(net, "Z", "gnd", d["w_szg"], st(rh), ysw)
    switch(net, "Y", "gnd", d["w_syg"], st(rh2), ysw)
    switch(net, "W", "gnd", d["w_swg"], st(rh2), ysw)
    net.cap("A", "X", d["cx"])
    net.cap("M", "Y", d["cy"])
    net.cap("F0", "Z", d["cz"])
    net.cap("F0", "W", d["cw"])
    for x in "XYZW":
        net.res(x, "gnd", d["rbias"])
    # estimated wire and plate loads on the line nodes
    for x in ("A", "M", "F0", "F1", "F2"):
        net.cap(x, "gnd", d["cwire"])
    # fine shifter
    net.ind("F0", "F1", d["lf"])
    net.ind("F1", "F2", d["lf"])
    trim_array(net, "F0", "F1", "T3", d, trim, ysw)
    trim_array(net, "F1", "F2", "T4", d, trim, ysw)
    net.cap("F0", "gnd", d["cf0"])
    net.cap("F1", "gnd", d["cf1"])
    net.cap("F2", "gnd", d["cf2"])
    bank_tap(net, "F0", "BAa", d, bits, ysw)
    bank_tap(net, "F1", "BAb", d, bits, ysw)
    bank_tap(net, "F1", "BBa", d, bits, ysw)
    bank_tap(net, "F2", "BBb", d, bits, ysw)
    return net


def sweep(d, ysw, f=F0, trim=4):
    """S-parameters of the 64 states, shape (64, 2, 2)."""
    return np.array([build(d, w, ysw, f, trim).sparams("A", "F2") for w in range(64)])


def figures(S):
    ph = np.unwrap(np.angle(S[:, 1, 0]))
    ph = np.degrees(ph)
    steps = np.diff(ph)
    steps = (steps + 180) % 360 - 180
    rel = np.concatenate([[0], np.cumsum(steps)])
    err = rel - 5.625 * np.arange(64)
    err -= err.mean()
    s21 = 20 * np.log10(np.abs(S[:, 1, 0]))
    rl = -20 * np.log10(np.maximum(np.abs(S[:, 0, 0]), np.abs(S[:, 1, 1])))
    return dict(step_min=steps.min(), step_max=steps.max(), rms=math.sqrt((err ** 2).mean()),
                rl_min=rl.min(), s21_min=s21.min(), s21_pp=s21.max() - s21.min(),
                steps=steps, err=err, s21=s21, rl=rl)
