"""finecore drawn from the kit's PCells, with explicit wires.

Four quarters, one a tap, mirrored about the core's centre, each holding one
leg of every bit: the cross-quad of the architecture, section Drawn blocks.
Every size is read from the schematic (cells/finebank.spice, finecore.spice,
lvlshift.spice), so that the schematic stays the one source of the sizes:
plate sides, switch devices and rhigh lengths of each bit, the fixed line
caps, and each level shifter's subcircuit with all its devices.
"""

import itertools
import re
import sys

import klayout.db as db  # noqa: E402

from kit import CELLS, label, layout, pcell, picture, place, rect, shapes_of, stack, subcircuits, text, um, write
from shifter import RAIL, level_shifter


def bank_bits(devices):
    """Each bit's sizes, from leg A, checked against leg B."""
    named = {name.upper(): (nets, model, values) for name, nets, model, values in devices}
    bits = {}
    for bit in sorted({int(m.group(1)) for m in map(re.compile(r"XM(\d)A$").match, named) if m}):
        legs = []
        for leg in "AB":
            tap = [named[n][2] for n in named if re.fullmatch(rf"XC{bit}{leg}1[A-Z]", n)]
            ground = [named[n][2] for n in named if re.fullmatch(rf"XC{bit}{leg}2[A-Z]", n)]
            sides = {(um(v["w"]), um(v["l"])) for v in tap + ground}
            if len(sides) != 1 or len(tap) != len(ground) or len(set(next(iter(sides)))) != 1:
                raise ValueError(f"bit {bit} leg {leg}: plates {sides}, {len(tap)} and {len(ground)}")
            switch = named[f"XM{bit}{leg}"][2]
            gate = named[f"XRG{bit}{leg}"][2]
            bias = {um(named[f"XR{side}{bit}{leg}"][2]["l"]) for side in "AB"}
            widths = {um(named[f"XR{name}{bit}{leg}"][2]["w"]) for name in "GAB"}
            if len(bias) != 1 or len(widths) != 1:
                raise ValueError(f"bit {bit} leg {leg}: bias rhigh {bias}, widths {widths}")
            ng = int(switch["ng"])
            legs.append({"units": len(tap), "side": next(iter(sides))[0], "devices": int(switch.get("m", 1)),
                         "fingers": ng, "finger": um(switch["w"]) / ng, "l": um(switch["l"]),
                         "gate_l": um(gate["l"]), "bias_l": bias.pop(), "r_w": widths.pop()})
        if legs[0] != legs[1]:
            raise ValueError(f"bit {bit}: legs A and B differ: {legs}")
        bits[bit] = legs[0]
    return bits


BANK = subcircuits(CELLS / "finebank.spice")["finebank"][1]
CORE = subcircuits(CELLS / "finecore.spice")["finecore"][1]
BITS = bank_bits(BANK)
FIXED = {}              # line caps, square side
CORE_SHIFTER = {}       # bit: subcircuit of its level shifter
for _name, _nets, _model, _values in CORE:
    if _model == "cap_cmim":
        if um(_values["w"]) != um(_values["l"]) or _nets[1] != "VSS":
            raise ValueError(f"{_name}: a fixed line cap is square, bottom plate on VSS")
        FIXED[_nets[0]] = um(_values["w"])
    elif _model.startswith("lvlshift"):
        CORE_SHIFTER[int(re.fullmatch(r"b(\d)", _nets[0]).group(1))] = _model

# ---- floor plan ----------------------------------------------------------
# Units of one capacitor of a leg, as the quarter places them: bit 4 in two
# rows of four, bit 3 in one row, bits 2, 1, 0 sharing one row.
PLAN = {4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
if {bit: b["units"] for bit, b in BITS.items()} != PLAN:
    raise ValueError(f"the floor plan holds {PLAN} units a capacitor, the schematic has "
                     f"{ {bit: b['units'] for bit, b in BITS.items()} }")
if sorted(CORE_SHIFTER) != sorted(BITS) or sorted(FIXED) != ["F0", "F1", "F2"]:
    raise ValueError(f"finecore: shifters {CORE_SHIFTER}, fixed caps {FIXED}")
UNIT = BITS[1]["side"]  # unit cap_cmim side
HALF = BITS[0]["side"]  # the least bit's plate side
FINGER = BITS[1]["finger"]
L_HV = BITS[1]["l"]
R_W = BITS[1]["r_w"]
for _bit, _b in BITS.items():
    if (_b["finger"], _b["l"], _b["r_w"]) != (FINGER, L_HV, R_W) or _b["side"] > UNIT or \
            (_bit > 0 and _b["side"] != UNIT):
        raise ValueError(f"bit {_bit}: {_b} does not fit the floor plan's unit slots and channels")

GAP = 2.0               # between unit plates: Metal5 0.8, TopMetal1 1.8 apart
DEVICE_GAP = 0.5        # active to active between the devices of one switch
INNER = 26.0            # core axis to the inner unit column
ACTIVE = 3.45           # lower plates' MIM edge to the switch's active area
CHANNEL = ACTIVE + FINGER + 3.85    # unit plate to unit plate across a switch
TIE = 0.55              # height of the substrate ties and their ground line, under the lower bar
STRAP = 3.0             # tap strap width (Metal5)
TIER = 1.35             # rhigh pitch across a channel
# Gate and bias lines (Metal3), axis outwards, with a VSS shield (Metal3)
# between each two. At 0.6 um and no shield, each line had 85 to 107 fF to
# each neighbour over the core's height: a rising line kicked the neighbour
# that its level shifter still held high 0.34 to 0.48 V over VDD (settle,
# fast_hot; the shifter's falling output follows its rising one by the latch
# node's rise, about 3 ns).
BUS_PITCH = 1.1         # a line, 0.25 um, the shield's via landing (0.29 um), 0.25 um, the next line
SHIELD_W = 0.2          # Metal3 least width
REACH = -0.4            # the rhigh ends' Metal1 pads stay inside this x, clear of the innermost line
BUS = [f"{gate}{bit}" for bit in sorted(BITS, reverse=True) for gate in ("G", "GB")]
# Metal5 over the bus, axis to its edge: the outermost line, 0.35 um, the
# 2 um via stacks to the substrate ties' ground line. It ends at 13.5 um, short
# of bit 4's bar stacks (Metal5, from 14.14 um): with 1.05 um where 0.35 um
# stands, it met them and put the bank's nodes on VSS (LVS).
VSS_STRAP = 1.0 + BUS_PITCH * (len(BUS) - 1) + 0.15 + 0.35 + 2.1

P = UNIT + GAP
QUARTERS = [  # turn, bank, leg: bank A west, bank B east, both on F1 to the south
    (db.DTrans.R0, "xba", "a"), (db.DTrans.M90, "xbb", "b"),
    (db.DTrans.M0, "xba", "b"), (db.DTrans.R180, "xbb", "a"),
]



def switch_device(bit):
    """The PCell of one device of a bit's switch, its active length and its strips' and gates' x."""
    b = BITS[bit]
    child = pcell("nmosHV", w=b["finger"] * b["fingers"] * 1e-6, l=b["l"] * 1e-6, ng=b["fingers"])
    active = max(shapes_of(child, "Activ"), key=lambda box: box.area())
    strips = sorted(box.left - active.left for box in shapes_of(child, "Metal1"))
    gates = sorted(box.left - active.left for box in shapes_of(child, "GatPoly") if box.height() > b["finger"])
    if len(strips) != b["fingers"] + 1 or len(gates) != b["fingers"]:
        raise ValueError(f"bit {bit}: the PCell drew {len(strips)} strips and {len(gates)} gates")
    return child, active.width(), strips, gates


def switch_length(bit):
    return BITS[bit]["devices"] * (switch_device(bit)[1] + DEVICE_GAP) - DEVICE_GAP


# ---- one quarter: one leg of every bit on one tap, drawn as the NW quarter ----
# Rows outwards from the centre: band 2/1/0 (ground caps, switches, tap caps),
# band 3 (tap caps, switch, ground caps), band 4 (ground caps, switch, tap caps):
# tap plates meet tap plates, ground plates ground plates, and Metal5 of one
# net is one piece per row.
def column_x(col):
    """Left MIM edge of unit column col (0 innermost)."""
    return -INNER - UNIT - col * P


X_OUT = column_x(3)
TAP_STRAP = (X_OUT - 1.25 - STRAP, X_OUT - 1.25)


def unit(cell, x, y, side=UNIT):
    place(cell, "cmim", x, y, w=side * 1e-6, l=side * 1e-6)


def plates(cell, cols, y0, rows, side=UNIT):
    """The units of one capacitor in one block under one TopMetal1 plate; returns its box.
    A plate smaller than the unit sits in the middle of its column."""
    inset = (UNIT - side) / 2
    for col in cols:
        for row in range(rows):
            unit(cell, column_x(col) + inset, y0 + inset + row * P, side)
    box = (column_x(max(cols)) + inset, y0 + inset, column_x(min(cols)) + UNIT - inset, y0 + rows * P - GAP - inset)
    rect(cell, "TopMetal1", box[0] - 0.1, box[1] - 0.1, box[2] + 0.1, box[3] + 0.1)
    rect(cell, "Metal5", box[0] - 0.6, box[1] - 0.6, box[2] + 0.6, box[3] + 0.6)
    return box


def tie(cell, x, y, dx, dy):
    """A dummy unit: both plates on its Metal5's net, through a TopMetal1 tab off the MIM."""
    unit(cell, x, y)
    rect(cell, "TopMetal1", x - 0.1, y - 0.1, x + UNIT + 0.1, y + UNIT + 0.1)
    rect(cell, "Metal5", x - 0.6, y - 0.6, x + UNIT + 0.6, y + UNIT + 0.6)
    cx, cy = x + UNIT / 2 + dx * (UNIT / 2 + 2.4), y + UNIT / 2 + dy * (UNIT / 2 + 2.4)
    ox, oy = x + UNIT / 2 + dx * UNIT / 2, y + UNIT / 2 + dy * UNIT / 2
    for layer in ("TopMetal1", "Metal5"):
        rect(cell, layer, min(ox, cx - 0.85) if dx else cx - 0.85, min(oy, cy - 0.85) if dy else cy - 0.85,
             max(ox, cx + 0.85) if dx else cx + 0.85, max(oy, cy + 0.85) if dy else cy + 0.85)
    rect(cell, "TopVia1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)


def bus_x(name):
    return -1.0 - BUS_PITCH * BUS.index(name)


def rhigh(cell, x, y, length):
    """rhigh along x, body from x to x + length, centred on y; returns its right terminal's x."""
    place(cell, "rhigh", x, y + R_W / 2, db.DTrans.R270, w=R_W * 1e-6, l=length * 1e-6, b=0)
    return x + length + 0.28


def to_bus(cell, x, y, name):
    """Metal2 from a terminal at (x, y) to its bus line, Via2 down onto it."""
    bx = bus_x(name)
    rect(cell, "Metal2", min(x, bx) - 0.15, y - 0.15, max(x, bx) + 0.15, y + 0.15)     # either side of its line
    stack(cell, "Metal2", "Metal3", bx, y, bx, y, vn_columns=1, vn_rows=1)


OVER_BUS_Y = []         # heights of the Metal4 runs over the bus, kept clear by the shields' vias


def over_bus(cell, x, y, name):
    """Metal4 from a terminal at (x, y) to its bus line, over Metal2 that another terminal takes on the same height."""
    bx = bus_x(name)
    if x > bus_x(BUS[-1]) - BUS_PITCH / 2:
        raise ValueError(f"{name}: a Metal4 run from {x:.2f} um would put its Metal3 pad on the bus or a shield")
    OVER_BUS_Y.append(y)
    stack(cell, "Metal1", "Metal4", x, y, x, y, vn_columns=1, vn_rows=1)
    for layer in ("Metal2", "Metal3"):
        rect(cell, layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)          # least areas
    rect(cell, "Metal4", min(x, bx) - 0.15, y - 0.15, max(x, bx) + 0.15, y + 0.15)
    stack(cell, "Metal3", "Metal4", bx, y, bx, y, vn_columns=1, vn_rows=1)


def switch(cell, bit, x0, yb, lower, upper, ends_up, low, bar_end):
    """Switch of one leg in the channel above yb (the lower plates' MIM edge): a row of devices, each with its
    substrate tie under it. Even strips go down to the lower bar, odd ones up, or the other way with ends_up:
    the even strips hold each device's end diffusions, whose junctions belong on the ground side.
    lower, upper: the plates' boxes; low: the height of the lane of resistors under the lower bar;
    bar_end: how far right the bars reach (None: to the end of the switch).
    Returns the switch's right end, the gate contact's height and the two bars' heights."""
    child, device, strips, gates = switch_device(bit)
    b = BITS[bit]
    active = yb + ACTIVE + low
    top = active + b["finger"]
    lows, highs = (yb + 1.25 + low, active - 0.5), (top + 0.9, top + 2.6)       # bars
    comb = (top + 0.25, top + 0.55)
    starts = [x0 + k * (device + DEVICE_GAP) for k in range(b["devices"])]
    end = starts[-1] + device
    bar_end = end if bar_end is None else bar_end
    ty = yb + TIE
    for sx0 in starts:
        place(cell, "nmosHV", sx0, active, w=b["fingers"] * b["finger"] * 1e-6, l=b["l"] * 1e-6, ng=b["fingers"])
        for index, strip in enumerate(strips):
            sx = sx0 + strip
            if (index % 2 == 0) != ends_up:
                rect(cell, "Metal1", sx, lows[1], sx + 0.16, active)
            else:
                rect(cell, "Metal1", sx, top, sx + 0.16, highs[0])
        for gate in gates:
            rect(cell, "GatPoly", sx0 + gate, top + 0.15, sx0 + gate + b["l"], comb[1])
        place(cell, "ptap1", sx0 + 0.02, ty - 0.25, w=(device - 0.04) * 1e-6, l=0.5e-6)     # its substrate tie
    # the ties' ground line on Metal1, far below the bars' TopMetal1
    rect(cell, "Metal1", x0, ty - 0.2, -VSS_STRAP + 1.5, ty + 0.2)
    rect(cell, "Metal1", x0 + (0.9 if ends_up else 0.07), lows[0], bar_end, lows[1])
    rect(cell, "Metal1", x0 + (0.07 if ends_up else 0.9), highs[0], bar_end, highs[1])
    rect(cell, "GatPoly", x0 + gates[0], comb[0], end + 0.65, comb[1])
    rect(cell, "ThickGateOx", x0 - 0.27, lows[1] - 0.02, end + 0.27, top + 0.85)
    gate_y = (comb[0] + comb[1]) / 2
    stack(cell, "GatPoly", "Metal1", end + 0.5, gate_y, end + 0.5, gate_y, vn_columns=1, vn_rows=1)
    # the bars up to TopMetal1, a via stack every 6 um, under plates reaching down or up
    count = max(1, round((end - x0 - 2.0) / 6.0) + 1)
    xs = [x0 + 1.1 + k * (end - x0 - 2.2) / (count - 1) for k in range(count)] if count > 1 else [(x0 + end) / 2]
    for bar, box in ((lows, lower), (highs, upper)):
        centre = (bar[0] + bar[1]) / 2
        for cx in xs:
            stack(cell, "Metal1", "TopMetal1", cx - 1.0, bar[0], cx + 1.0, bar[1],
                  vn_columns=4, vn_rows=2, vt1_columns=2, vt1_rows=1)
        rect(cell, "TopMetal1", xs[0] - 1.05, centre - 0.82, xs[-1] + 1.05, centre + 0.82)
        near = box[1] if bar is highs else box[3]
        rect(cell, "TopMetal1", max(box[0] - 0.1, xs[0] - 1.05), near, min(box[2] + 0.1, xs[-1] + 1.05), centre)
    return end, gate_y, lows, highs


def leg(cell, bit, x0, yb, lower, upper, ends_up=False, detour=False):
    """A switch with its three rhigh beside it in the channel (upper bias, gate, lower bias), on to the bus.
    detour: the leg's stubs pass another leg, at heights clear of that leg's bars.
    Returns points on the Metal1 of the gate, the lower bar and the upper bar."""
    b = BITS[bit]
    rx = x0 + switch_length(bit) + 1.5
    end, gate_y, low, high = switch(cell, bit, x0, yb, lower, upper, ends_up, 0.0, rx - 0.2)
    rect(cell, "Metal1", end + 0.37, gate_y - 0.08, rx - 0.2, gate_y + 0.08)
    heights = (sum(high) / 2, gate_y, sum(low) / 2)
    ends = [rhigh(cell, rx, y, length) for y, length in zip(heights, (b["bias_l"], b["gate_l"], b["bias_l"]))]
    if max(ends) + 0.3 > REACH:
        raise ValueError(f"bit {bit}: its rhigh reach {max(ends):.2f} um, past the bus")
    active = yb + ACTIVE
    ways = (active + 3.05, active + 2.05, active + 1.05)
    for tx, ty, name, way in zip(ends, heights, (f"GB{bit}", f"G{bit}", f"GB{bit}"), ways):
        stack(cell, "Metal1", "Metal2", tx, ty, tx, ty, vn_columns=1, vn_rows=1)
        if detour:
            rect(cell, "Metal2", tx - 0.15, min(ty, way) - 0.15, tx + 0.15, max(ty, way) + 0.15)
            ty = way
        to_bus(cell, tx, ty, name)
    mid = (x0 + 0.9 + rx - 0.2) / 2
    return {"gate": (end + 0.9, gate_y), "lower": (mid, sum(low) / 2), "upper": (mid, sum(high) / 2)}


# ---- lanes: a channel too short for its legs' rhigh holds them in tiers ------
# above the upper bar (upper bias, gate) and under the lower bar (lower bias).
# Each rhigh starts at a riser from its bar or gate contact and runs right; a
# tier holds at most two, the left one taken to its bus line on Metal4 over
# the right one's Metal2.
def lane_plan(legs):
    """legs: (bit, x0) in the channel. Returns each lane's tiers, nearest the bars first: lists of
    (riser x, length, bus net, bit, name), and the leg's risers for the collision check."""
    wanted = {"upper": [], "lower": []}
    for bit, x0 in legs:
        end = x0 + switch_length(bit)
        b = BITS[bit]
        wanted["upper"].append((end - 0.2, b["bias_l"], f"GB{bit}", bit, "upper"))
        wanted["upper"].append((end + 0.5, b["gate_l"], f"G{bit}", bit, "gate"))
        wanted["lower"].append((end - 0.2, b["bias_l"], f"GB{bit}", bit, "lower"))
    plan = {}
    for lane, items in wanted.items():
        tiers = []
        for item in sorted(items, key=lambda item: -item[1]):
            span = (item[0] - 0.7, item[0] + item[1] + 0.56 + 0.7)
            for tier in tiers:
                if len(tier) < 2 and all(span[1] < other[0] - 0.7 or span[0] > other[0] + other[1] + 1.26
                                         for other in tier):
                    tier.append(item)
                    break
            else:
                tiers.append([item])
        for tier in tiers:
            tier.sort()
        plan[lane] = best_order(tiers)
    return plan


def pads(tier):
    """The Metal1 pads of a tier's rhigh (near and far terminals), as x."""
    return [x for riser, length, *_ in tier for x in (riser, riser + length + 0.56)]


def best_order(tiers):
    """An order of the tiers in which no riser crosses a pad of a tier that it passes."""
    for order in itertools.permutations(tiers):
        if all(abs(riser - pad) > 0.65 for k, tier in enumerate(order) for riser, *_ in tier
               for nearer in order[:k] for pad in pads(nearer)):
            return list(order)
    raise ValueError(f"no order of the tiers {tiers} keeps the risers off the pads")


def lane_legs(cell, legs, yb, boxes, plan):
    """The switches of one channel with their rhigh in lanes; returns the legs' probe points."""
    low = TIER * len(plan["lower"])
    points = {}
    for bit, x0 in legs:
        lower, upper = boxes[bit]
        end, gate_y, lows, highs = switch(cell, bit, x0, yb, lower, upper, False, low, None)
        points[bit] = {"gate": (end + 0.5, gate_y + 0.5), "lower": ((x0 + end) / 2, sum(lows) / 2),
                       "upper": ((x0 + end) / 2, sum(highs) / 2), "from": {"upper": highs[1], "gate": gate_y,
                                                                           "lower": lows[0]}}
    top = yb + ACTIVE + low + FINGER
    for lane, tiers in plan.items():
        for k, tier in enumerate(tiers):
            y = top + 3.1 + TIER * k if lane == "upper" else yb + 0.75 + low - TIER * k
            for index, (riser, length, net, bit, name) in enumerate(tier):
                start = points[bit]["from"][name]
                rect(cell, "Metal1", riser - 0.13, min(start, y), riser + 0.13, max(start, y))
                far = rhigh(cell, riser + 0.28, y, length)
                if far + 0.3 > REACH:
                    raise ValueError(f"bit {bit}: its {name} rhigh reaches {far:.2f} um, past the bus")
                if index == 0 and len(tier) == 2:
                    over_bus(cell, far, y, net)
                else:
                    stack(cell, "Metal1", "Metal2", far, y, far, y, vn_columns=1, vn_rows=1)
                    to_bus(cell, far, y, net)
    return points


def probes(bit, points, tap_below):
    """Net name patterns of one leg's probe points; {L} is the leg's tap, a or b."""
    tap, ground = f"n{bit}{{L}}a", f"n{bit}{{L}}b"
    return [(f"ng{bit}{{L}}", points["gate"]),
            (tap if tap_below else ground, points["lower"]),
            (ground if tap_below else tap, points["upper"])]


def quarter():
    cell = layout.create_cell("finecore_quarter")
    # band 2/1/0: bit 2 outer (columns 3, 2), bit 0 (half plate) in column 1, bit 1 innermost
    half_x = column_x(1) + UNIT / 2 - switch_length(0) / 2
    small = [(2, X_OUT + 0.5), (0, half_x), (1, column_x(0) + 0.33)]
    for (bit, x0), (_, x1) in zip(small, small[1:]):
        if x0 + switch_length(bit) + 1.2 > x1:
            raise ValueError(f"bit {bit}'s switch runs into the next one")
    plan = lane_plan(small)
    small_channel = CHANNEL + TIER * (len(plan["lower"]) + len(plan["upper"]))
    rows = [GAP / 2]
    for step in (small_channel, GAP, CHANNEL, GAP, GAP, CHANNEL, GAP):
        rows.append(rows[-1] + UNIT + step)
    a, b, c, d, e, f, g, h = rows
    all_cols = (0, 1, 2, 3)
    boxes = {2: (plates(cell, (2, 3), a, 1), plates(cell, (2, 3), b, 1)),
             0: (plates(cell, (1,), a, 1, HALF), plates(cell, (1,), b, 1, HALF)),
             1: (plates(cell, (0,), a, 1), plates(cell, (0,), b, 1))}
    points = lane_legs(cell, small, a + UNIT, boxes, plan)
    nets = [net for bit, _ in small for net in probes(bit, points[bit], False)]
    # band 3
    b3_low, b3_up = plates(cell, all_cols, c, 1), plates(cell, all_cols, d, 1)
    nets += probes(3, leg(cell, 3, X_OUT + 0.5, c + UNIT, b3_low, b3_up, True), True)
    # band 4
    b4_low, b4_up = plates(cell, all_cols, e, 2), plates(cell, all_cols, g, 2)
    nets += probes(4, leg(cell, 4, X_OUT + 0.5, f + UNIT, b4_low, b4_up), False)
    # Metal5: tap rows to the tap strap, ground rows to the ground strap
    top = h + UNIT + 0.6
    for y, net in ((a, "vss"), (b, "tap"), (c, "tap"), (d, "vss"), (e, "vss"), (f, "vss"), (g, "tap"), (h, "tap")):
        if net == "tap":
            rect(cell, "Metal5", TAP_STRAP[0], y - 0.6, column_x(0) + UNIT + 0.6, y + UNIT + 0.6)
        else:
            rect(cell, "Metal5", X_OUT - 0.6, y - 0.6, -VSS_STRAP, y + UNIT + 0.6)
    rect(cell, "Metal5", TAP_STRAP[0], b - 0.6, TAP_STRAP[1], top)
    rect(cell, "Metal5", -VSS_STRAP, 0, 0, top)
    for name in BUS:
        rect(cell, "Metal3", bus_x(name) - 0.15, 0, bus_x(name) + 0.15, top)
    shields(cell, top)
    for y in (a + UNIT + TIE, c + UNIT + TIE, f + UNIT + TIE):
        stack(cell, "Metal1", "Metal5", -VSS_STRAP + 0.1, y - 0.4, -VSS_STRAP + 2.1, y + 0.4, vn_columns=4, vn_rows=2)
    return cell, h + UNIT, nets


def shields(cell, top):
    """A VSS line between each two bus lines, up to the VSS strap (Metal5) every 10 um or so, at heights
    clear of the Metal4 runs over the bus."""
    for left, right in zip(BUS[1:], BUS):
        sx = (bus_x(left) + bus_x(right)) / 2
        rect(cell, "Metal3", sx - SHIELD_W / 2, 0, sx + SHIELD_W / 2, top)
        y = 1.0
        while y < top - 1.0:
            if all(abs(y - other) > 1.2 for other in OVER_BUS_Y):
                stack(cell, "Metal3", "Metal5", sx, y, sx, y, vn_columns=1, vn_rows=1)
                rect(cell, "Metal4", sx - 0.145, y - 0.3, sx + 0.145, y + 0.3)      # Metal4 least area
                y += 10.0
            else:
                y += 0.5


def ring(cell, mim_top):
    """Dummy units around the array, both plates on VSS, one Metal5 band; returns the band's outer edges."""
    row_y = mim_top + GAP
    col_x = TAP_STRAP[0] - 1.25 - UNIT
    reach = UNIT / 2 + 2.4 + 0.85
    count = int((2 * -col_x + GAP) / P)
    for k in range(count):
        x = col_x + k * (2 * -col_x - UNIT) / (count - 1)
        tie(cell, x, row_y, 0, 1)
        tie(cell, x, -row_y - UNIT, 0, -1)
    count = int((2 * mim_top + GAP) / P)
    for k in range(count):
        y = -mim_top + k * (2 * mim_top - UNIT) / (count - 1)
        tie(cell, col_x, y, -1, 0)
        tie(cell, -col_x - UNIT, y, 1, 0)
    outer_x, outer_y = col_x - reach + UNIT / 2, row_y + UNIT / 2 + reach
    for side in (1, -1):
        rect(cell, "Metal5", -outer_x, side * (row_y - 0.6), outer_x, side * outer_y)
        rect(cell, "Metal5", side * outer_x, -outer_y, side * (col_x + UNIT + 0.6), outer_y)
    return -outer_x, outer_y


def exit_line(cell, side, y1, y2, edge):
    """A tap strap down to Metal4, under the ring, up to TopMetal2 past its edge; returns the stack's x."""
    strap = -side * TAP_STRAP[0], -side * TAP_STRAP[1]
    stack(cell, "Metal4", "Metal5", strap[0], y1, strap[1], y2,
          vn_columns=int((STRAP - 0.3) / 0.48), vn_rows=int((y2 - y1 - 0.3) / 0.48))
    sx = side * (edge + 1.64 + 2.2)
    rect(cell, "Metal4", strap[1], y1, sx + side * 2.0, y1 + 6.0)
    stack(cell, "Metal4", "TopMetal2", sx - 1.9, y1, sx + 1.9, y1 + 6.0,
          vn_columns=7, vn_rows=7, vt1_columns=4, vt1_rows=4, vt2_columns=2, vt2_rows=2)
    return sx


def line_cap(cell, name, x, y):
    """Fixed line cap: top plate on the line (TopVia2 up to the port), bottom plate on VSS."""
    side = FIXED[name]
    place(cell, "cmim", x, y, w=side * 1e-6, l=side * 1e-6)
    count = max(1, int((side - 1.0) / 1.96))
    stack(cell, "TopMetal1", "TopMetal2", x, y, x + side, y + side, vt2_columns=count, vt2_rows=count)
    return x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6

def main():
    top = layout.create_cell("finecore")
    part, mim_top, nets = quarter()
    for turn, bank, tap in QUARTERS:
        top.insert(db.DCellInstArray(part.cell_index(), db.DTrans(turn)))
        for pattern, (x, y) in nets:
            point = db.DTrans(turn) * db.DPoint(x, y)
            text(top, "Metal1", f"{bank}/{pattern.format(L=tap)}", point.x, point.y)
    edge_x, edge_y = ring(top, mim_top)
    q_top = mim_top + 0.6
    rect(top, "Metal5", -VSS_STRAP, q_top, VSS_STRAP, mim_top + GAP)
    # line nodes: F0 (NW) left, F2 (NE) right, F1 (SW and SE) round the bottom
    y1 = mim_top - 2 * P + 2.0
    ports = {}
    for name, side, sign in (("F0", -1, 1), ("F2", 1, 1), ("F1", -1, -1), ("F1", 1, -1)):
        low = y1 if sign > 0 else -y1 - 6.0
        sx = exit_line(top, side, low, low + 6.0, edge_x)
        ports.setdefault(name, []).append((sx, low))
    for name, side in (("F0", -1), ("F2", 1)):
        sx, low = ports[name][0]
        cap = FIXED[name]
        cx = side * (edge_x + 1.64 + 0.125) + (0 if side > 0 else -cap)
        box = line_cap(top, name, cx, low + 8.0)
        rect(top, "Metal5", min(box[0], side * edge_x), box[1], max(box[2], side * edge_x), box[3])
        x1, x2 = sorted((sx - side * 2.5, cx + (cap + 1.0 if side > 0 else -1.0)))
        label(top, "TopMetal2", name, x1, low - 0.5, x2, low + 8.0 + cap + 1.0)
    cap = FIXED["F1"]
    bar = (-edge_y - 12.0, -edge_y - 2.0)
    box = line_cap(top, "F1", -cap / 2, bar[0] - cap + 8.0)
    rect(top, "Metal5", -10.0, box[3] - 0.1, 10.0, -edge_y)
    for sx, low in ports["F1"]:
        rect(top, "TopMetal2", sx - 2.5, bar[0], sx + 2.5, low + 6.5)
    rect(top, "TopMetal2", ports["F1"][0][0] - 2.5, bar[0], ports["F1"][1][0] + 2.5, bar[1])
    label(top, "TopMetal2", "F1", -cap / 2 - 0.5, box[1] + 0.6 - 0.5, cap / 2 + 0.5, bar[1])
    # level shifters in one row over the ring, their outputs down to the bus lines
    # on Metal2, clear of the bus's risers at the axis
    drawn = {}
    for bit in sorted(CORE_SHIFTER, reverse=True):
        name = CORE_SHIFTER[bit]
        if name not in drawn:
            drawn[name] = level_shifter(name, f"finecore_{name}")
    order = sorted(CORE_SHIFTER, reverse=True)
    widths = [drawn[CORE_SHIFTER[bit]][2] for bit in order]
    row = sum(widths) + 2.0 * (len(order) - 1)
    outputs = [[sum(widths[:k]) + 2.0 * k + ex for ex in drawn[CORE_SHIFTER[bit]][1].values()]
               for k, bit in enumerate(order)]
    shift = next(s for s in (0.5 * k for k in range(80))
                 if all(abs(ex - row / 2 + s) > VSS_STRAP for exits in outputs for ex in exits))
    xs = [sum(widths[:k]) + 2.0 * k - row / 2 + shift for k in range(len(order))]
    base = edge_y + 1.4 + len(BUS) * BUS_PITCH + 1.5
    lines = {name: edge_y + 1.4 + BUS_PITCH * k for k, name in enumerate(BUS)}
    reach = {name: [bus_x(name), -bus_x(name)] for name in BUS}
    for bit, x0 in zip(order, xs):
        shifter, exits, width = drawn[CORE_SHIFTER[bit]]
        top.insert(db.DCellInstArray(shifter.cell_index(), db.DTrans(db.DVector(x0, base))))
        for net, name in (("OUT", f"G{bit}"), ("OUTB", f"GB{bit}")):
            ex = x0 + exits[net]
            if abs(ex) < VSS_STRAP:
                raise ValueError(f"the exit of {name} at {ex:.2f} um meets the bus's risers")
            rect(top, "Metal3", ex - 0.1, lines[name] - 0.1, ex + 0.1, base)
            reach[name].append(ex)
        label(top, "Metal3", f"b{bit}", x0 + 0.3, base + RAIL[1] + 2.4, x0 + 0.5, base + RAIL[1] + 3.0)
    for name in BUS:
        y = lines[name]
        rect(top, "Metal2", min(reach[name]) - 0.15, y - 0.13, max(reach[name]) + 0.15, y + 0.13)
        text(top, "Metal2", name, 0, y)
        for x in reach[name]:
            stack(top, "Metal2", "Metal3", x, y, x, y, vn_columns=1, vn_rows=1)
        for x in (bus_x(name), -bus_x(name)):
            rect(top, "Metal3", x - 0.15, q_top - 0.1, x + 0.15, y + 0.1)
    # rails: VSS down to the ring, VDD on Metal4, VDDL on Metal2
    left, right = xs[0], xs[-1] + widths[-1]
    drop = min(edge_x, right + 2.0) - 2.0
    rect(top, "Metal1", min(left, -drop - 2.0), base, max(right, drop + 2.0), base + 0.8)
    for side in (1, -1):
        rect(top, "Metal1", side * drop, edge_y - 1.8, side * (drop + 2.0), base + 0.8)
        stack(top, "Metal1", "Metal5", side * drop, edge_y - 1.8, side * (drop + 2.0), edge_y - 0.3,
              vn_columns=4, vn_rows=3)
    label(top, "Metal4", "VDD", left + 2.0, base + RAIL[0], right - 2.0, base + RAIL[1])
    label(top, "Metal2", "VDDL", left + 2.0, base + RAIL[1] + 1.3, right - 2.0, base + RAIL[1] + 1.8)
    label(top, "Metal5", "VSS", -VSS_STRAP, edge_y - 1.5, VSS_STRAP, edge_y - 0.3)
    write(top, "build/layout/finecore.gds")
    box = top.dbbox()
    print(f"finecore: {box.width():.1f} um x {box.height():.1f} um, {box.area():.0f} um2; "
          f"shifters {', '.join(f'b{bit} {CORE_SHIFTER[bit]}' for bit in order)}")
    if "--png" in sys.argv:
        picture("build/layout/finecore.gds", sys.argv[sys.argv.index("--png") + 1])



main()
