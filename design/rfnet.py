"""Small-signal nodal model of the dumshift RF path at one frequency.

The joint solve of the architecture (section "Blocks": CX, CY, CZ, CW, the
inductors and the trim solved over the four quadrant states with the fine
shifter as the load) runs on this model. Each sg13_hv switch is the kit
transistor's own two-port admittance at 2.4 GHz, simulated once per 100 um
(design/switch_y.sp) and scaled with width; inductors are L with the series
R that gives Q = 12 at 2.4 GHz; cap_cmim is an ideal capacitor. The element
values it finds are then checked on the transistors by the sparam bench.
"""
import json
import math
import os

import numpy as np

F0 = 2.4e9
Z0 = 50.0
HERE = os.path.dirname(os.path.abspath(__file__))


def load_switch_y(path=os.path.join(HERE, "switch_y_tt.json")):
    """Two-port Y of a 100 um switch in each bias state, from switch_y.sp."""
    with open(path) as fh:
        raw = json.load(fh)
    return {k: np.array([[complex(*v[0][0]), complex(*v[0][1])],
                         [complex(*v[1][0]), complex(*v[1][1])]])
            for k, v in raw.items() if not k.startswith("_")}


class Net:
    """Nodal admittance matrix; node 'gnd' is the reference."""

    def __init__(self, f=F0):
        self.w = 2 * math.pi * f
        self.nodes = {}
        self.stamps = []

    def _n(self, name):
        if name == "gnd":
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def y(self, a, b, y):
        self.stamps.append((self._n(a), self._n(b), y))

    def cap(self, a, b, c):
        self.y(a, b, 1j * self.w * c)

    def res(self, a, b, r):
        self.y(a, b, 1.0 / r)

    def ind(self, a, b, l, q=12.0):
        r = 2 * math.pi * F0 * l / q      # Q = 12 at 2.4 GHz, as the lumped model
        self.y(a, b, 1.0 / (r + 1j * self.w * l))

    def two_port(self, a, b, ymat):
        ia, ib = self._n(a), self._n(b)
        self.stamps.append(("2p", ia, ib, ymat))

    def matrix(self):
        n = len(self.nodes)
        Y = np.zeros((n, n), dtype=complex)
        for s in self.stamps:
            if s[0] == "2p":
                _, ia, ib, m = s
                for (i, r) in ((ia, 0), (ib, 1)):
                    for (j, c) in ((ia, 0), (ib, 1)):
                        if i is not None and j is not None:
                            Y[i, j] += m[r, c]
                continue
            ia, ib, y = s
            if ia is not None:
                Y[ia, ia] += y
            if ib is not None:
                Y[ib, ib] += y
            if ia is not None and ib is not None:
                Y[ia, ib] -= y
                Y[ib, ia] -= y
        return Y

    def sparams(self, p1, p2):
        """S of the two-port between p1 and p2 (50 ohm), inner nodes reduced."""
        Y = self.matrix()
        i1, i2 = self.nodes[p1], self.nodes[p2]
        Z = np.linalg.inv(Y)
        Zp = Z[np.ix_([i1, i2], [i1, i2])]
        I = np.eye(2)
        return (Zp - Z0 * I) @ np.linalg.inv(Zp + Z0 * I)


def switch(net, d, s, width_um, state, ysw):
    """An sg13_hv switch of the given width: state 'on', 'offz' (gate and
    channel at 0 V) or 'offv' (cross-biased: gate 0 V, channel at VDD)."""
    net.two_port(d, s, ysw[state] * (width_um / 100.0))
