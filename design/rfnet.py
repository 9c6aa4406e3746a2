"""Small-signal nodal model of the dumshift RF path at one frequency.

The joint solve of the architecture (section "Blocks": CX, CY, CZ, CW, the
inductors and the trim solved over the four quadrant states with the fine
shifter as the load) runs on this model. Each sg13_hv switch is the kit
transistor's own two-port admittance at 2.4 GHz, simulated at the width and
finger count the cells draw (design/switch_y.sp): the kit's substrate network
puts one resistance of 0.002 ng/W behind all the junctions of a device, so a
switch of many fingers does not scale from a small one. ltrim's switches are
built of two-finger devices, which do scale, from one 50 um unit. Inductors are L with the series
R that gives Q = 12 at 2.4 GHz; cap_cmim is an ideal capacitor of the kit's
value, 1.5 fF/um^2 of plate and 40 aF/um of edge, of which the cap corners
move the plate part alone (wcs 1.1, bcs 0.9; the kit's model cards); rhigh
is its resistance with its capacitance to the substrate at the node end. The
element values it finds are then checked on the transistors by the sparam
bench.
"""
import json
import math
import os

import numpy as np

F0 = 2.4e9
Z0 = 50.0
HERE = os.path.dirname(os.path.abspath(__file__))
CAREA = 1.5e-3          # F/m^2, cap_cmim plate
CEDGE = 40e-12          # F/m, cap_cmim edge
RHIGH_SQ = 3238e6       # ohm/m, rhigh at w = 0.5 um: 1360 ohm/sq over 0.42 um
RHIGH_HEADS = 318.0     # ohm, both heads
RHIGH_CEND = 47.5e-12   # F/m to the substrate at each end


def cmim_side(c):
    """Side of the square cap_cmim that gives c at the typical corner."""
    return (-4 * CEDGE + math.sqrt(16 * CEDGE ** 2 + 4 * CAREA * c)) / (2 * CAREA)


def rhigh_length(r):
    """Length of a 0.5 um wide rhigh of r, m."""
    return (r - RHIGH_HEADS) / RHIGH_SQ


def rhigh_bias(c, tau):
    """The rhigh that gives a node of capacitance c, with the rhigh's own end
    capacitance on it, the time constant tau: R (c + k R) = tau."""
    k = RHIGH_CEND / RHIGH_SQ
    return (math.sqrt(c * c + 4 * k * tau) - c) / (2 * k)


def rhigh_r(length):
    """Resistance of a 0.5 um wide rhigh of the given length."""
    return RHIGH_SQ * length + RHIGH_HEADS


def cmim_c(side, mim=1.0):
    """Capacitance of a square cap_cmim, its plate part scaled by the MIM corner."""
    return mim * CAREA * side ** 2 + CEDGE * 4 * side


def load_switch_y(path=os.path.join(HERE, "switch_y_tt.json")):
    """Two-port Y of each characterised switch, {state: {width_um: Y}}."""
    with open(path) as fh:
        raw = json.load(fh)
    return {st: {float(w): np.array([[complex(*v[0][0]), complex(*v[0][1])],
                                     [complex(*v[1][0]), complex(*v[1][1])]])
                 for w, v in widths.items()}
            for st, widths in raw.items() if not st.startswith("_")}


class Net:
    """Nodal admittance matrix; node 'gnd' is the reference."""

    def __init__(self, f=F0, mim=1.0, rhigh_corner=1.0):
        self.w = 2 * math.pi * f
        self.mim = mim          # cap_cmim plate, against typical
        self.rhigh_corner = rhigh_corner    # rhigh sheet, against typical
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

    def mim_cap(self, a, b, c):
        """A square cap_cmim of c at the typical corner."""
        self.cap(a, b, cmim_c(cmim_side(c), self.mim))

    def mim_side(self, a, b, side, count=1):
        """count square cap_cmim of the given side in parallel."""
        self.cap(a, b, count * cmim_c(side, self.mim))

    def res(self, a, b, r):
        self.y(a, b, 1.0 / r)

    def rhigh(self, a, b, r):
        """A kit rhigh of r at the typical corner, w = 0.5 um, with its
        capacitance to the substrate at end a; end b is driven, an RF ground."""
        self.res(a, b, r * self.rhigh_corner)
        self.cap(a, "gnd", RHIGH_CEND * rhigh_length(r))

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

    def reduced(self, p1, p2):
        """2x2 admittance between p1 and p2 with every inner node reduced."""
        Y = self.matrix()
        i, j = self.nodes[p1], self.nodes[p2]
        inner = [k for k in range(len(Y)) if k not in (i, j)]
        return Y[np.ix_([i, j], [i, j])] - Y[np.ix_([i, j], inner)] @ np.linalg.solve(
            Y[np.ix_(inner, inner)], Y[np.ix_(inner, [i, j])])

    def sparams(self, p1, p2):
        """S of the two-port between p1 and p2 (50 ohm), inner nodes reduced."""
        Y = self.matrix()
        i1, i2 = self.nodes[p1], self.nodes[p2]
        Z = np.linalg.inv(Y)
        Zp = Z[np.ix_([i1, i2], [i1, i2])]
        I = np.eye(2)
        return (Zp - Z0 * I) @ np.linalg.inv(Zp + Z0 * I)


def switch(net, d, s, width_um, state, ysw, devices=1.0):
    """An sg13_hv switch of the given width: state 'on', 'offz' (gate and
    channel at 0 V) or 'offv' (cross-biased: gate 0 V, channel at VDD) of the
    cells' switches, each as characterised; 'trim_on' or 'trim_offv' of
    ltrim's, its unit scaled. devices: that many such devices in parallel,
    each with its own substrate network."""
    table = ysw[state]
    if width_um in table:
        y = table[width_um] * devices
    else:
        (unit, y), = table.items()
        y = y * (width_um / unit) * devices
    # characterised at 2.4 GHz: the susceptance scales with frequency, the conductance is held
    net.two_port(d, s, y.real + 1j * y.imag * net.w / (2 * math.pi * F0))
