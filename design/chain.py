"""The dumshift RF chain on the nodal model (design/rfnet.py): the quadrant
selector, the fine shifter and the four trim arrays, in every one of the 128
states, with each switch's own admittance, and the estimated loads that the
selector's and the trim arrays' layout adds (their extraction).

Node names follow the architecture (section "Block diagram"): A = RFIN, M,
B = F0, F1, F2 = RFOUT; X, Y, Z, W are the inner nodes of the shunt legs.
"""
import math

import numpy as np

from rfnet import F0, RHIGH_CEND, Net, cmim_side, rhigh_bias, rhigh_length, switch

W0 = 2 * math.pi * F0

# Decode of word[6:5] (architecture, "Quadrant selector states"):
# q = (byp1, byp2, lh, rh, rh2)
QUAD = {0: (1, 1, 0, 0, 0), 1: (0, 0, 1, 0, 0), 2: (0, 0, 0, 1, 1), 3: (0, 1, 0, 1, 0)}

# ltrim at size 1, as cells/ltrim.spice draws it: bit n is two cap_cmim
# plates of about 2^n * TRIM_CAP and a switch of 2^n * TRIM_WIDTH, built of
# two-finger devices of at most 50 um (switch_y.sp, trim_on and trim_offv);
# size scales both. Each rhigh holds its node's time constant (channel
# TRIM_TAU, gate TRIM_GATE_TAU) with its own end capacitance on the node. The
# gate rhigh's end loads the channel through the gate; with the junctions and
# the channel rhigh's end it is the channel node's shunt, which does not scale
# with the bit, and each plate is enlarged for it so that the on-state
# transfer stays binary.
TRIM_BITS = 6
TRIM_MID = 32
# the code the joint solve centres the typical corner at, 2.4 GHz, MIM 1.0.
# The drawn core's searches sit about four codes above this model's, so tt
# lands at 34, above the mid code: the band's top channel at MIM 1.1 wants
# more range below than 2.400 GHz at MIM 0.9 wants above.
TRIM_DESIGN = 30
STATES = 128
LSB = 2.8125

# estimated layout loads (design review, finding 31): the drawn core's
# drain-source strips and wiring per um of switch width, and cap_cmim's
# bottom plate (Metal5) to the substrate
STRIP_ACROSS = 0.063e-15   # F/um, drain to source
STRIP_GROUND = 0.047e-15   # F/um, to VSS, half on each side
PLATE_AREA = 7e-6          # F/m^2
PLATE_EDGE = 28e-12        # F/m
# the drawn trim arrays' extraction (signoff extract signoff/ltrim.toml): the
# kit PCell's drain-source strips across each switch, and each switch node's
# wiring to VSS (its plate's Metal5 run, the via landings, the rhigh's pad)
TRIM_STRIP = 0.053e-15     # F/um of switch width, drain to source
TRIM_WIRE = 1.5e-15        # F on each switch node, and
TRIM_WIRE_WIDTH = 0.04e-15 # F/um of switch width on each switch node
TRIM_CAP = 12e-15          # F
TRIM_WIDTH = 3.0           # um
TRIM_TAU = 10e-9           # channel node
TRIM_GATE_TAU = 4.5e-9     # gate node
TRIM_JUNCTION = 0.44e-15   # F/um on a channel node of an on switch (switch_y.sp, trim_on)
GATE_ON = 2.36e-15         # F/um, gate to channel, on
GATE_OFF = 0.89e-15        # F/um, off


def gate_share(cg, cr):
    """Shunt on each channel node from a floating gate of cg whose rhigh
    puts cr on it."""
    return cg * cr / (cg + cr) / 2


def trim_leg(size, k):
    """Plate side, switch width, channel rhigh and the gate's shunt on each
    channel node (on, off) of bit k of an ltrim of this size."""
    c = size * 2 ** k * TRIM_CAP
    width = size * 2 ** k * TRIM_WIDTH
    rg = rhigh_bias(GATE_ON * width, TRIM_GATE_TAU)
    crg = RHIGH_CEND * rhigh_length(rg)
    gate_on, gate_off = gate_share(GATE_ON * width, crg), gate_share(GATE_OFF * width, crg)
    cj = TRIM_JUNCTION * width
    r = rhigh_bias(c + cj + gate_on, TRIM_TAU)
    cr = RHIGH_CEND * rhigh_length(r)
    t = c * c / (2 * c + 2 * cj)                                # on-state transfer, binary
    plate = t + math.sqrt(t * t + 2 * t * (cj + gate_on + cr))  # the same with the ends
    return cmim_side(plate), width, r, gate_on, gate_off


def bottom_plate(side):
    """A square cap_cmim's bottom plate to the substrate."""
    return PLATE_AREA * side ** 2 + PLATE_EDGE * 4 * side


def trim_array(net, p, n, tag, size, code, ysw, loads=True):
    """ltrim: per bit a cap_cmim - switch - cap_cmim stack from p to n,
    bottom plates on p and n, cross-biased; the channel rhigh returns to the
    complement drive, an RF ground."""
    if loads:
        net.cap(p, "gnd", TRIM_LINE)
        net.cap(n, "gnd", TRIM_LINE)
    for k in range(TRIM_BITS):
        on = (code >> k) & 1
        side, width, rch, gate_on, gate_off = trim_leg(size, k)
        a, b = f"{tag}t{k}a", f"{tag}t{k}b"
        net.mim_side(a, p, side)
        net.mim_side(b, n, side)
        if loads:
            net.cap(p, "gnd", bottom_plate(side))
            net.cap(n, "gnd", bottom_plate(side))
            net.cap(a, b, TRIM_STRIP * width)
            net.cap(a, "gnd", TRIM_WIRE + TRIM_WIRE_WIDTH * width)
            net.cap(b, "gnd", TRIM_WIRE + TRIM_WIRE_WIDTH * width)
        switch(net, a, b, width, "trim_on" if on else "trim_offv", ysw)
        net.rhigh(a, "gnd", rch)
        net.rhigh(b, "gnd", rch)
        net.cap(a, "gnd", gate_on if on else gate_off)
        net.cap(b, "gnd", gate_on if on else gate_off)


def bank_tap(net, tap, tag, d, bits, ysw):
    """One tap of a finebank: per bit, cap_cmim Cn, switch, cap_cmim Cn to VSS.
    Bit 0 is one plate of side bank_sides[0] and one switch of bank_w0 um;
    bit n > 0 is 2^(n-1) unit plates and 2^(n-1) switch devices of 40 um."""
    for k in range(5):
        on = (bits >> k) & 1
        a, b = f"{tag}b{k}a", f"{tag}b{k}b"
        side, count = (d["bank_half"], 1) if k == 0 else (d["bank_unit"], 2 ** (k - 1))
        net.mim_side(tap, a, side, count)
        net.mim_side(b, "gnd", side, count)
        if k == 0:
            switch(net, a, b, d["bank_w0"], "on" if on else "offv", ysw)
        else:
            for _ in range(count):
                switch(net, a, b, 40.0, "on" if on else "offv", ysw)
        net.rhigh(a, "gnd", d["rbank"][k])
        net.rhigh(b, "gnd", d["rbank"][k])


# the drawn selector's extraction beyond the strip and plate estimates above
# (signoff extract signoff/quadsw.toml quadsw, against them): each line and
# inner node's wiring to VSS, and the pads and rails over the plates of their
# own capacitor, in parallel with it
SELECTOR_WIRING = {("A", "gnd"): 3.3e-15, ("M", "gnd"): 9.6e-15, ("F0", "gnd"): 14.7e-15,
                   ("X", "gnd"): 11.6e-15, ("Z", "gnd"): 1.9e-15, ("W", "gnd"): 3.5e-15,
                   ("A", "X"): 6.7e-15, ("M", "Y"): 5.9e-15, ("F0", "Z"): 8.3e-15, ("F0", "W"): 0.8e-15,
                   ("M", "X"): 1.8e-15}
# each trim array's line strap, via landings and plate runs on each of its
# two line nodes, beyond its plates (signoff extract signoff/ltrim.toml)
TRIM_LINE = 18e-15


# the selector's switches are drawn as devices of 40 to 50 um, each with its
# own substrate tie, so each switch is its width's share of 40 um devices
# (the kit's substrate network sits behind each device's junctions)
SELECTOR_DEVICE = 40.0


def selector_switch(net, a, b, width, state, ysw):
    """A selector switch as width / 40 um devices of the characterised 40 um device."""
    switch(net, a, b, SELECTOR_DEVICE, state, ysw, width / SELECTOR_DEVICE)


def selector_loads(net, d):
    """The selector's drain-source strips, wiring and bottom plates."""
    for a, b, width in (("A", "M", d["w_sa"]), ("M", "F0", d["w_sb"]), ("M", "gnd", d["w_sg"]),
                        ("X", "F0", d["w_sxb"]), ("X", "gnd", d["w_sxg"]), ("Z", "gnd", d["w_szg"]),
                        ("Y", "gnd", d["w_syg"]), ("W", "gnd", d["w_swg"])):
        net.cap(a, b, STRIP_ACROSS * width)
        net.cap(a, "gnd", STRIP_GROUND * width / 2)
        net.cap(b, "gnd", STRIP_GROUND * width / 2)
    for line, c in (("A", "cx"), ("M", "cy"), ("F0", "cz"), ("F0", "cw")):
        net.cap(line, "gnd", bottom_plate(cmim_side(d[c])))
    for (a, b), c in SELECTOR_WIRING.items():
        net.cap(a, b, c)


def build(d, word, ysw, f=F0, trim=TRIM_DESIGN, mim=1.0, rhigh=1.0, loads=True):
    """One state. mim scales every cap_cmim's plate, rhigh every rhigh."""
    net = Net(f, mim, rhigh)
    byp1, byp2, lh, rh, rh2 = QUAD[word >> 5]
    bits = (~word) & 0x1F         # b = ~word[4:0]: fine code 31 is the least capacitance
    st = lambda g: "on" if g else "offz"
    # line returns: rppd to VSS at both ports
    net.res("A", "gnd", d["rret"])
    net.res("F2", "gnd", d["rret"])
    # quadrant selector
    net.ind("A", "M", d["l1"])
    net.ind("M", "F0", d["l2"])
    trim_array(net, "A", "M", "T1", d["size_l1"], trim, ysw, loads)
    trim_array(net, "M", "F0", "T2", d["size_l2"], trim, ysw, loads)
    selector_switch(net, "A", "M", d["w_sa"], st(byp1), ysw)
    selector_switch(net, "M", "F0", d["w_sb"], st(byp2), ysw)
    selector_switch(net, "M", "gnd", d["w_sg"], st(lh), ysw)
    # the inner nodes return to the drives (X to G4, Z to H1, Y and W to H0):
    # at VDD, so the off shunt switches cross-biased, while no switch on them is on
    xb = lambda g, high: "on" if g else ("offv" if high else "offz")
    selector_switch(net, "X", "F0", d["w_sxb"], xb(lh, byp1), ysw)
    selector_switch(net, "X", "gnd", d["w_sxg"], xb(rh, byp1), ysw)
    selector_switch(net, "Z", "gnd", d["w_szg"], xb(rh, not rh), ysw)
    selector_switch(net, "Y", "gnd", d["w_syg"], xb(rh2, not rh2), ysw)
    selector_switch(net, "W", "gnd", d["w_swg"], xb(rh2, not rh2), ysw)
    net.mim_cap("A", "X", d["cx"])
    net.mim_cap("M", "Y", d["cy"])
    net.mim_cap("F0", "Z", d["cz"])
    net.mim_cap("F0", "W", d["cw"])
    for x in "XYZW":
        net.rhigh(x, "gnd", d["rbias"][x])
    if loads:
        selector_loads(net, d)
    # estimated wire and plate loads on the fine shifter's line nodes (the
    # selector's are in its extraction above)
    for x in ("F0", "F1", "F2"):
        net.cap(x, "gnd", d["cwire"])
    # fine shifter
    net.ind("F0", "F1", d["lf"])
    net.ind("F1", "F2", d["lf"])
    trim_array(net, "F0", "F1", "T3", d["size_lf1"], trim, ysw, loads)
    trim_array(net, "F1", "F2", "T4", d["size_lf2"], trim, ysw, loads)
    net.mim_cap("F0", "gnd", d["cf0"])
    net.mim_cap("F1", "gnd", d["cf1"])
    net.mim_cap("F2", "gnd", d["cf2"])
    bank_tap(net, "F0", "BAa", d, bits, ysw)
    bank_tap(net, "F1", "BAb", d, bits, ysw)
    bank_tap(net, "F1", "BBa", d, bits, ysw)
    bank_tap(net, "F2", "BBb", d, bits, ysw)
    return net


def sweep(d, ysw, f=F0, trim=TRIM_DESIGN, mim=1.0, rhigh=1.0, words=range(STATES), loads=True):
    """S-parameters of the given states (all 128 by default), shape (n, 2, 2)."""
    return np.array([build(d, w, ysw, f, trim, mim, rhigh, loads).sparams("A", "F2") for w in words])


def figures(S):
    ph = np.unwrap(np.angle(S[:, 1, 0]))
    ph = np.degrees(ph)
    steps = np.diff(ph)
    steps = (steps + 180) % 360 - 180
    rel = np.concatenate([[0], np.cumsum(steps)])
    err = rel - LSB * np.arange(rel.size)
    err -= err.mean()
    even = rel[0::2] - 2 * LSB * np.arange(rel[0::2].size)
    even -= even.mean()
    s21 = 20 * np.log10(np.abs(S[:, 1, 0]))
    rl = -20 * np.log10(np.maximum(np.abs(S[:, 0, 0]), np.abs(S[:, 1, 1])))
    starts = rel[::32]
    return dict(step_min=steps.min(), step_max=steps.max(), rms=math.sqrt((err ** 2).mean()),
                rms6=math.sqrt((even ** 2).mean()), deltas=np.diff(starts),
                rl_min=rl.min(), s21_min=s21.min(), s21_pp=s21.max() - s21.min(),
                steps=steps, err=err, s21=s21, rl=rl)


BOUNDARY = (31, 63, 95)   # steps 31/32, 63/64, 95/96


def boundary_steps(d, ysw, trim, mim=1.0, f=F0):
    """The three quadrant boundary steps, deg, from the six boundary states."""
    S = sweep(d, ysw, f=f, trim=trim, mim=mim, words=[w + i for w in BOUNDARY for i in (0, 1)])
    ph = np.degrees(np.angle(S[:, 1, 0]))
    steps = ph[1::2] - ph[0::2]
    return (steps + 180) % 360 - 180


def leff(l, size, code, ysw, mim=1.0):
    """Effective inductance of L (Q = 12) with its ltrim across it, from the
    P-N transfer admittance: L_eff = L / (1 - w^2 L C_t) with the switches' own
    admittance in C_t."""
    net = Net(F0, mim)
    net.ind("P", "N", l)
    trim_array(net, "P", "N", "T", size, code, ysw)
    return -1.0 / (W0 * (-net.reduced("P", "N")[0, 1]).imag)
