"""quadsw drawn from the kit's PCells, with explicit wires.

The line runs west to east through the capacitors' bottom plates (Metal5):
A under CX at the west edge, M under CY in the middle, B under CZ and CW at
the east edge, with A and B on TopMetal2 pads at those edges and M on a
TopMetal2 stub to the north edge. SA and SG stand between CX and CY, SB
between CY and CZ, each a row of devices turned so that its bars lie on the
plates that it joins. The shunt switches lie in rows under the plates that
they ground, their node bars strapped up on TopMetal1; SXB sits over CZ, and
X reaches it on a TopMetal1 strip along the north edge. Each gate resistor
sits at the end of its switch's gate comb, each node return at the other
end of its switch; both drop on Metal3 to the bus along the south edge, the
gate resistors to their G lines, the node returns to the drives that
reverse-bias the off switches' junctions (X to G4, Y and W to H0, Z to H1).
G4..G0, H1, H0 and VSS leave at the south edge on Metal3.

Every size is read from the schematic (cells/quadsw.spice), the one source
of the sizes: devices, fingers and rows of each switch, the plates, and the
rhigh lengths. The floor plan checks the nets that it assumes and raises on
anything that it cannot hold.
"""

import sys
from dataclasses import dataclass

import klayout.db as db

from kit import (CELLS, LAYERS, label, layout, pcell, picture, place, rect, shapes_of, stack, subcircuits, text, um,
                 write)

PORTS = ["A", "M", "B", "X", "Y", "Z", "W", "G4", "G3", "G2", "G1", "G0", "H1", "H0", "VSS"]
LINE = ("A", "M", "B")
INNER = ("X", "Y", "Z", "W")
# the floor plan: each switch's drain and source, and the rows its devices take
PLAN = {"SA": ("A", "M", 1), "SB": ("M", "B", 1), "SG": ("M", "VSS", 1), "SXB": ("X", "B", 1),
        "SXG": ("X", "VSS", 2), "SYG": ("Y", "VSS", 4), "SZG": ("Z", "VSS", 3), "SWG": ("W", "VSS", 1)}
PLATES = {"X": "A", "Y": "M", "Z": "B", "W": "B"}     # top plate: bottom plate
RETURNS = {"X": "G4", "Y": "H0", "Z": "H1", "W": "H0"}  # inner node: the drive its return rhigh goes to

GDS = "build/layout/quadsw.gds"


@dataclass
class Switch:
    name: str           # SA for XMSA
    drain: str
    gate: str           # the gate net inside the block
    source: str
    devices: int        # m
    fingers: int        # ng of one device
    finger: float       # um
    l: float            # um
    port: str           # G port of its gate resistor
    gate_l: float       # gate rhigh length, um
    return_l: float     # its drain node's return rhigh length, um (0: none)
    return_port: str    # the drive at the return's far end ("": none)
    junctions: dict     # ad, as (um2) and pd, ps (um) of one device


def read_schematic(path=CELLS / "quadsw.spice"):
    """The switches, the plates' sides and the rhigh width, checked against the floor plan."""
    ports, devices = subcircuits(path)["quadsw"]
    if ports != PORTS:
        raise ValueError(f"quadsw: ports {ports}, the layout draws {PORTS}")
    mos, resistors, plates = {}, [], {}
    for name, nets, model, values in devices:
        if model == "sg13_hv_nmos":
            mos[name.upper()[2:]] = (nets, values)
        elif model == "rhigh":
            resistors.append((name, nets, values))
        elif model == "cap_cmim":
            top, bottom = nets
            if PLATES.get(top) != bottom or um(values["w"]) != um(values["l"]):
                raise ValueError(f"{name}: the floor plan has square plates {PLATES}, top plate first")
            plates[top] = um(values["w"])
        else:
            raise ValueError(f"{name}: a {model} has no place in the floor plan")
    if sorted(mos) != sorted(PLAN) or sorted(plates) != sorted(PLATES):
        raise ValueError(f"quadsw: switches {sorted(mos)}, plates {sorted(plates)}")
    widths = {um(values["w"]) for _, _, values in resistors}
    if len(widths) != 1 or any(nets[2] != "VSS" for _, nets, _ in resistors):
        raise ValueError(f"quadsw: rhigh widths {widths}; every rhigh's body on VSS")
    returns = {}
    for name, nets, values in resistors:
        if nets[0] in INNER:
            if nets[0] in returns or nets[1] != RETURNS[nets[0]]:
                raise ValueError(f"{name}: node {nets[0]} returns to {nets[1]}; the floor plan has one "
                                 f"return to {RETURNS[nets[0]]}")
            returns[nets[0]] = (um(values["l"]), nets[1])
    switches = {}
    for key, ((drain, gate, source, bulk), values) in mos.items():
        ng, m = int(values["ng"]), int(values.get("m", 1))
        if (drain, source) != PLAN[key][:2] or bulk != "VSS" or m % PLAN[key][2]:
            raise ValueError(f"XM{key}: {drain}-{source} with {m} devices; the floor plan has "
                             f"{PLAN[key][0]}-{PLAN[key][1]} in {PLAN[key][2]} rows")
        finger = um(values["w"]) / ng
        if abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise ValueError(f"XM{key}: finger {finger} um is off the 10 nm grid")
        gates = [(nets[0], um(v["l"])) for _, nets, v in resistors if nets[1] == gate]
        if len(gates) != 1 or gates[0][0] not in PORTS[7:12]:
            raise ValueError(f"XM{key}: its gate {gate} needs one rhigh from a G port, found {gates}")
        return_l, return_port = returns.get(drain, (0.0, "")) if source == "VSS" else (0.0, "")
        if drain in INNER and source == "VSS" and not return_l:
            raise ValueError(f"XM{key}: node {drain} has no return rhigh")
        junctions = {k: values[k] * (1e12 if k.startswith("a") else 1e6) for k in ("ad", "as", "pd", "ps")}
        switches[key] = Switch(key, drain, gate, source, m, ng, finger, um(values["l"]), gates[0][0],
                               gates[0][1], return_l, return_port, junctions)
    if sorted(n for n in returns if n in INNER) != sorted(INNER):
        raise ValueError(f"quadsw: node returns on {sorted(returns)}")
    return switches, plates, widths.pop()


SWITCHES, PLATE_SIDE, R_W = read_schematic()

# ---- one row of a switch, drawn along x --------------------------------------
# Upwards: the devices' substrate ties, the lower bar (source: the even strips,
# the devices' end diffusions), the devices, the gate comb, the upper bar
# (drain). A bar on VSS stays on Metal1 with the ties; a bar on a line node
# rises to Metal5, one on a plate's node to TopMetal1.
DEVICE_GAP = 0.5        # active to active
TIE = (0.3, 0.8)        # ptap1 of each device
TIE_LINE = (0.35, 0.75)
LOW = (1.25, 2.95)      # lower bar
ACT = 3.45              # the devices' active area starts here
ROW_GAP = 0.1           # between the ties of two rows back to back
STACK_PITCH = 6.0


def metal(net):
    return "Metal1" if net == "VSS" else "Metal5" if net in LINE else "TopMetal1"


def row_heights(sw):
    top = ACT + sw.finger
    return {"top": top, "comb": (top + 0.25, top + 0.55), "gate": top + 0.4, "high": (top + 0.9, top + 2.6),
            "node": top + 1.75}


def device(sw):
    """One device's PCell: its active's left edge and width, and its strips' and gates' x from that edge.
    The junctions it draws (even diffusions: source) must be the schematic's ad, as, pd and ps."""
    child = pcell("nmosHV", w=sw.finger * sw.fingers * 1e-6, l=sw.l * 1e-6, ng=sw.fingers)
    (active,) = shapes_of(child, "Activ")
    by_x = lambda box: box.left  # noqa: E731
    strips = [box.left - active.left for box in sorted(shapes_of(child, "Metal1"), key=by_x)]
    gates = [box.left - active.left for box in sorted(shapes_of(child, "GatPoly"), key=by_x) if box.top > active.top]
    if len(strips) != sw.fingers + 1 or len(gates) != sw.fingers or sw.fingers % 2:
        raise ValueError(f"XM{sw.name}: {len(strips)} strips and {len(gates)} gates drawn; even ng wanted")
    edges = [0.0] + [x for gate in gates for x in (gate, gate + sw.l)] + [active.width()]
    diffusions = [edges[k + 1] - edges[k] for k in range(0, len(edges), 2)]
    drawn = {}
    for area, perimeter, strips_of in (("as", "ps", diffusions[0::2]), ("ad", "pd", diffusions[1::2])):
        drawn[area] = sw.finger * sum(strips_of)
        drawn[perimeter] = sum(2 * (sw.finger + d) for d in strips_of)
    wrong = {k: round(v, 4) for k, v in drawn.items() if abs(v - sw.junctions[k]) > 0.01 * v}
    if wrong:
        raise ValueError(f"XM{sw.name}: the schematic's junctions differ from the drawn {wrong}")
    return active.left, active.width(), strips, gates


def bar_stacks(cell, net, x1, x2, y1, y2):
    """A bar's via stacks from Metal1 to its net's metal, one every STACK_PITCH, and that metal along it."""
    top = metal(net)
    if top == "Metal1":
        return
    count = max(2, round((x2 - x1 - 2.2) / STACK_PITCH) + 1)
    xs = [x1 + 1.1 + k * (x2 - x1 - 2.2) / (count - 1) for k in range(count)]
    centre = (y1 + y2) / 2
    for x in xs:
        if top == "TopMetal1":
            stack(cell, "Metal1", "TopMetal1", x - 1.0, y1, x + 1.0, y2,
                  vn_columns=4, vn_rows=2, vt1_columns=2, vt1_rows=1)
        else:
            stack(cell, "Metal1", "Metal5", x - 1.0, y1, x + 1.0, y2, vn_columns=4, vn_rows=2)
    reach, low, high = (1.05, centre - 0.82, centre + 0.82) if top == "TopMetal1" else (0.76, y1, y2)
    rect(cell, top, xs[0] - reach, low, xs[-1] + reach, high)


def row_cell(sw, count):
    """count devices of a switch in one row, as a cell; returns it and the row's length."""
    cell = layout.create_cell(f"quadsw_{sw.name.lower()}_row")
    left, width, strips, gates = device(sw)
    h = row_heights(sw)
    starts = [k * (width + DEVICE_GAP) for k in range(count)]
    end = starts[-1] + width
    for x0 in starts:
        place(cell, "nmosHV", x0 - left, ACT, w=sw.finger * sw.fingers * 1e-6, l=sw.l * 1e-6, ng=sw.fingers)
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                rect(cell, "Metal1", x0 + strip, LOW[1], x0 + strip + 0.16, ACT)
            else:
                rect(cell, "Metal1", x0 + strip, h["top"], x0 + strip + 0.16, h["high"][0])
        for gate in gates:
            rect(cell, "GatPoly", x0 + gate, h["top"] + 0.15, x0 + gate + sw.l, h["comb"][1])
        place(cell, "ptap1", x0 + 0.02, TIE[0], w=(width - 0.04) * 1e-6, l=(TIE[1] - TIE[0]) * 1e-6)
    rect(cell, "Metal1", -1.0, TIE_LINE[0], end, TIE_LINE[1])
    if sw.source == "VSS":
        rect(cell, "Metal1", 0.0, TIE_LINE[0], end, LOW[1])
    else:
        rect(cell, "Metal1", starts[0] + strips[0], LOW[0], end, LOW[1])
    rect(cell, "Metal1", starts[0] + strips[1], h["high"][0], end, h["high"][1])
    rect(cell, "GatPoly", gates[0], h["comb"][0], end + 0.65, h["comb"][1])
    rect(cell, "ThickGateOx", -0.27, LOW[1] - 0.02, end + 0.27, h["top"] + 0.85)
    stack(cell, "GatPoly", "Metal1", end + 0.5, h["gate"], end + 0.5, h["gate"], vn_columns=1, vn_rows=1)
    bar_stacks(cell, sw.source, 0.0, end, *LOW)
    bar_stacks(cell, sw.drain, 0.0, end, *h["high"])
    return cell, end


# ---- a switch: its rows, gate resistor, node return and VSS ---------------------
def rhigh_along(cell, x, y, length):
    """rhigh with its body from x to x + length along x, centred on y; returns its terminals' x."""
    place(cell, "rhigh", x, y + R_W / 2, db.DTrans.R270, l=length * 1e-6, w=R_W * 1e-6, b=0)
    return x - 0.28, x + length + 0.28


def rhigh_up(cell, x, y, length):
    """rhigh with its body from y to y + length along y, its left edge at x; returns its terminals' y."""
    place(cell, "rhigh", x, y, w=R_W * 1e-6, l=length * 1e-6, b=0)
    return y - 0.28, y + length + 0.28


def pad(cell, layer, x, y, half=0.2):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def via(cell, bottom, top, x, y):
    """One via stack with least-area pads on the layers between."""
    stack(cell, bottom, top, x, y, x, y, vn_columns=1, vn_rows=1)
    layers = ["Metal1", "Metal2", "Metal3", "Metal4"]
    for layer in layers[layers.index(bottom) + 1:layers.index(top) + 1] if bottom in layers else []:
        pad(cell, layer, x, y)


@dataclass
class Block:
    cell: object
    sw: Switch
    end: float          # the row's length
    rows: list          # (offset, sign): a row's y in the block is offset + sign * y
    exit: tuple         # the G port's end of the gate resistor, on Metal3
    ret: tuple          # the drive's end of the node return, on Metal3 (None: no return)
    vss: tuple          # a point on the block's VSS on Metal2
    nodes: list         # the drain bars' centres (y)
    box: db.DBox        # everything drawn


def switch_block(sw, vss_end="left"):
    """The switch's rows, mirrored in pairs about their shared drain bar, with the gate resistor at the combs'
    end and, on a plate's node, the node return at the other end. vss_end: where a single row's VSS leaves,
    "left" or "right" (past its comb's contact, clear of the gate resistor's line)."""
    rows_n = PLAN[sw.name][2]
    if rows_n > 1 and vss_end != "left":
        raise ValueError(f"XM{sw.name}: the riser holds the right end of a block of rows")
    row, end = row_cell(sw, sw.devices // rows_n)
    h = row_heights(sw)
    cell = layout.create_cell(f"quadsw_{sw.name.lower()}")
    rows, base = [], 0.0
    for index in range(rows_n):
        if index % 2 == 0:
            rows.append((base, 1))
            trans = db.DTrans(db.DVector(0, base))
        else:
            offset = rows[-1][0] + 2 * h["node"]      # the pair's drain bar is shared
            rows.append((offset, -1))
            trans = db.DTrans(db.DTrans.M0, db.DVector(0, offset))
            base = offset + ROW_GAP
        cell.insert(db.DCellInstArray(row.cell_index(), trans))

    def y_of(index, y):
        offset, sign = rows[index]
        return offset + sign * y

    # gate: one row's contact straight along its gate line to the resistor; several rows' contacts to a
    # Metal2 riser, the resistor upright beside it
    gate_ys = [y_of(k, h["gate"]) for k in range(rows_n)]
    if rows_n == 1:
        near, far = rhigh_along(cell, end + 1.9, gate_ys[0], sw.gate_l)
        rect(cell, "Metal1", end + 0.37, gate_ys[0] - 0.08, near, gate_ys[0] + 0.08)
        exit_ = (far, gate_ys[0])
    else:
        riser = end + 1.0
        for y in gate_ys:
            rect(cell, "Metal1", end + 0.37, y - 0.08, riser + 0.2, y + 0.08)
            via(cell, "Metal1", "Metal2", riser, y)
        rect(cell, "Metal2", riser - 0.15, min(gate_ys), riser + 0.15, max(gate_ys))
        x = end + 1.6
        near, far = rhigh_up(cell, x, gate_ys[0] + 0.28, sw.gate_l)
        rect(cell, "Metal1", end + 0.37, gate_ys[0] - 0.08, x + R_W - 0.02, gate_ys[0] + 0.08)
        exit_ = (x + R_W / 2, far)
    via(cell, "Metal1", "Metal3", *exit_)
    strap = (-1.0, -0.5) if vss_end == "left" else (end + 0.5, end + 1.0)
    ret = None
    reach = (-1.2, 0.0) if vss_end == "left" else (end, end + 1.2)
    if sw.source == "VSS":
        # VSS bars to a Metal2 strap, the node return at the left end
        for k in range(rows_n):
            low, high = sorted((y_of(k, TIE_LINE[0]), y_of(k, LOW[1])))
            rect(cell, "Metal1", reach[0], low, reach[1], high)
            stack(cell, "Metal1", "Metal2", strap[0], y_of(k, LOW[0]), strap[1], y_of(k, LOW[1]),
                  vn_columns=1, vn_rows=3)
        ys = [y_of(k, y) for k in range(rows_n) for y in LOW]
        rect(cell, "Metal2", strap[0], min(ys), strap[1], max(ys))
        vss = ((strap[0] + strap[1]) / 2, min(ys))
        if sw.return_l:
            # upright beside the first row's end, from its drive's via (Metal3) up to the drain bar
            x = -2.6
            bottom, top = rhigh_up(cell, x, (LOW[0] + LOW[1]) / 2 + 0.28, sw.return_l)
            ret = (x + R_W / 2, bottom)
            via(cell, "Metal1", "Metal3", *ret)
            node = h["high"]
            rect(cell, "Metal1", x - 0.02, node[0], 0.9, node[1])
            rect(cell, "Metal1", x + 0.02, min(top - 0.13, node[0]), x + R_W - 0.02, max(top + 0.13, node[1]))
    else:
        # the ties' line, on to a via at one end
        rect(cell, "Metal1", reach[0], TIE_LINE[0], reach[1], TIE_LINE[1])
        vss = ((strap[0] + strap[1]) / 2, (TIE_LINE[0] + TIE_LINE[1]) / 2)
        via(cell, "Metal1", "Metal2", *vss)
    nodes = sorted({round(y_of(k, h["node"]), 4) for k in range(rows_n)})
    return Block(cell, sw, end, rows, exit_, ret, vss, nodes, cell.dbbox())


# ---- the floor plan --------------------------------------------------------
# North edge at y = 0, west edge at x = 0.
SPINE = (8.0, 16.0)     # A and B on TopMetal2 at the west and east edges, beside their plates' middles
X_STRIP = (-3.5, -0.5)  # X on TopMetal1 along the north edge
TM1_SPACE = 1.64
STACK_TM = 1.93         # half the TopMetal1 and TopMetal2 pads of a Metal5 to TopMetal2 stack
M5_EDGE = 0.6           # a cmim's Metal5 outside its MIM
OVERLAP = 0.9           # Metal5 of a bar over the plate's Metal5 that it meets
ROW_SPACE = 1.5         # a block to the plate over it
STRAP = 3.0             # TopMetal1 straps from node bars to their plate
GAP = 1.0               # between the blocks of a column and the gaps' rows
BUS = ["G4", "G3", "G2", "G1", "G0", "H1", "H0"]
DROP = 0.15             # half a Metal3 drop
M3_SPACE = 0.21


@dataclass
class Placed:
    block: Block
    trans: db.DTrans

    def at(self, x, y):
        return self.trans * db.DPoint(x, y)

    def box(self):
        return self.trans * self.block.box


def put(top, block, trans):
    top.insert(db.DCellInstArray(block.cell.cell_index(), trans))
    return Placed(block, trans)


@dataclass
class Plate:
    mim: db.DBox
    tm1: db.DBox        # its TopMetal1, which the PCell draws to cover its vias


def plate(top, net, x, y):
    """A cmim with its MIM's lower left corner at (x, y)."""
    side = PLATE_SIDE[net]
    child = place(top, "cmim", x, y, w=side * 1e-6, l=side * 1e-6)
    tm1 = max(shapes_of(child, "TopMetal1"), key=lambda box: box.area()).moved(db.DVector(x, y))
    return Plate(db.DBox(x, y, x + side, y + side), tm1)


def node_straps(top, placed, target):
    """TopMetal1 straps from a shunt block's drain bars (upright) up to its plate."""
    block = placed.block
    low = placed.at(0, min(block.nodes)).y - 0.82
    for share in (0.2, 0.8):
        x = placed.at(block.end * share, 0).x
        rect(top, "TopMetal1", x - STRAP / 2, low, x + STRAP / 2, target.tm1.bottom + 1.0)


def spine_stacks(top, x, y1, y2):
    """Metal5 to TopMetal2 stacks in a column between y1 and y2."""
    count = max(1, int((y2 - y1 - 2 * STACK_TM) / 6.0) + 1)
    for k in range(count):
        y = y1 + STACK_TM + k * (y2 - y1 - 2 * STACK_TM) / max(1, count - 1)
        stack(top, "Metal5", "TopMetal2", x - STACK_TM, y - STACK_TM, x + STACK_TM, y + STACK_TM,
              vt1_columns=3, vt1_rows=3, vt2_columns=2, vt2_rows=2)


def drop(top, others, start, line):
    """A Metal3 drop from start (an x, y on Metal3) straight down to a bus line, with its via; raises where it
    would meet other Metal3 (others: a region of it) on its way."""
    path = db.DBox(start.x - DROP, line + 0.5, start.x + DROP, start.y - 0.5)
    near = others & db.Region(path.enlarged(M3_SPACE, 0).to_itype(layout.dbu))
    if not near.is_empty():
        raise ValueError(f"a Metal3 drop at x {start.x:.2f} meets Metal3 at {near.bbox().to_dtype(layout.dbu)}")
    rect(top, "Metal3", start.x - DROP, line, start.x + DROP, start.y)
    via(top, "Metal2", "Metal3", start.x, line)


def main():
    top = layout.create_cell("quadsw")
    ends = {"SG": "right", "SB": "right"}
    blocks = {name: switch_block(sw, ends.get(name, "left")) for name, sw in SWITCHES.items()}
    heights = {name: row_heights(sw) for name, sw in SWITCHES.items()}
    placed = {}

    # west: A along the edge under CX's west margin; SXG under CX, its gate end to the west
    a_stack = 2.5
    cx = plate(top, "X", a_stack + STACK_TM + TM1_SPACE + 0.1, X_STRIP[0] - 1.0 - PLATE_SIDE["X"])
    cx.tm1 = cx.tm1 + db.DBox(cx.tm1.left, cx.tm1.top, cx.tm1.right, X_STRIP[0])
    rect(top, "TopMetal1", cx.tm1.left, cx.mim.top - 1.0, cx.tm1.right, X_STRIP[0])
    band = (cx.mim.center().y - SPINE[1] / 2, cx.mim.center().y + SPINE[1] / 2)
    rect(top, "Metal5", a_stack - 1.3, band[0], cx.mim.left, band[1])
    spine_stacks(top, a_stack, *band)
    label(top, "TopMetal2", "A", 0.0, band[0], SPINE[0], band[1])

    # SA (A-M) and SG (M-VSS) between CX and CY, turned so that their M bars line up
    b, h = blocks["SA"], heights["SA"]
    px = cx.mim.right + M5_EDGE - OVERLAP + h["high"][1]
    placed["SA"] = put(top, b, db.DTrans(db.DTrans.R90, db.DVector(px, -1.0 - b.box.right)))
    sa = placed["SA"].box()
    rect(top, "Metal5", cx.mim.right, placed["SA"].at(1.0, 0).y, px - h["high"][0],
         placed["SA"].at(b.end - 1.0, 0).y)
    b, h = blocks["SG"], heights["SG"]
    qx = px - LOW[0] - h["high"][1]
    placed["SG"] = put(top, b, db.DTrans(db.DTrans.R270, db.DVector(qx, sa.bottom - GAP + b.box.left)))
    sg = placed["SG"].box()
    b = blocks["SXG"]
    ox = sg.left - GAP + b.box.left
    placed["SXG"] = put(top, b, db.DTrans(db.DTrans.M90, db.DVector(ox, cx.mim.bottom - M5_EDGE - ROW_SPACE
                                                                     - b.box.top)))
    if placed["SXG"].box().left < 0.0:
        raise ValueError(f"SXG reaches {placed['SXG'].box().left:.2f} um past the west edge")
    node_straps(top, placed["SXG"], cx)

    # middle: CY over SYG, M up to the north edge
    b = blocks["SYG"]
    x0 = px - TIE_LINE[0] + GAP - b.box.left
    side = PLATE_SIDE["Y"]
    my = X_STRIP[0] - TM1_SPACE - STACK_TM
    cy = plate(top, "Y", x0 + b.end / 2 - side / 2, my - STACK_TM - TM1_SPACE - 0.1 - side)
    if cy.tm1.top > my - STACK_TM - TM1_SPACE:
        raise ValueError("CY's TopMetal1 meets M's stack")
    placed["SYG"] = put(top, b, db.DTrans(db.DVector(x0, cy.mim.bottom - M5_EDGE - ROW_SPACE - b.box.top)))
    node_straps(top, placed["SYG"], cy)
    mx = cy.mim.center().x
    rect(top, "Metal5", mx - 2.0, cy.mim.top, mx + 2.0, my + 1.5)
    spine_stacks(top, mx, my - STACK_TM, my + STACK_TM)
    label(top, "TopMetal2", "M", mx - 3.0, my - STACK_TM, mx + 3.0, 0.0)
    # the M rail: SA's and SG's M bars, and CY's plate
    rail = (px - LOW[1], px - LOW[0])
    rect(top, "Metal5", rail[0], sg.bottom + 1.0, rail[1], sa.top - 1.0)
    rect(top, "Metal5", rail[0], max(sa.bottom + 1.0, cy.mim.bottom - M5_EDGE), cy.mim.left - 0.1,
         min(sa.top - 1.0, cy.mim.top + M5_EDGE))

    # SB (M-B) east of CY, its B bar on CZ
    b, h = blocks["SB"], heights["SB"]
    sx = placed["SYG"].box().right + GAP + b.box.top
    placed["SB"] = put(top, b, db.DTrans(db.DTrans.M135, db.DVector(sx, -1.0 + b.box.left)))
    sb = placed["SB"].box()
    rect(top, "Metal5", cy.mim.right + 0.1, max(sb.bottom + 1.0, cy.mim.bottom - M5_EDGE), sx - h["high"][0],
         min(sb.top - 1.0, cy.mim.top + M5_EDGE))

    # east: SXB over CZ over SZG, SWG with CW at the bottom, B along the edge
    b = blocks["SZG"]
    x0 = sx - TIE_LINE[0] + GAP - b.box.left
    bx, hx = blocks["SXB"], heights["SXB"]
    base = (X_STRIP[0] + X_STRIP[1]) / 2 - hx["node"]
    placed["SXB"] = put(top, bx, db.DTrans(db.DVector(x0, base)))
    side = PLATE_SIDE["Z"]
    cz = plate(top, "Z", x0 + b.end / 2 - side / 2, base - 0.5 - side)
    rect(top, "Metal5", x0 + 0.3, cz.mim.top, min(x0 + bx.end, cz.mim.right + M5_EDGE) - 0.3, base + LOW[1])
    rect(top, "Metal5", sx - LOW[1], max(sb.bottom + 1.0, cz.mim.bottom - M5_EDGE), cz.mim.left - 0.1,
         min(sb.top - 1.0, cz.mim.top + M5_EDGE))
    placed["SZG"] = put(top, b, db.DTrans(db.DVector(x0, cz.mim.bottom - M5_EDGE - ROW_SPACE - b.box.top)))
    node_straps(top, placed["SZG"], cz)
    east = max(placed["SXB"].box().right, placed["SZG"].box().right,
               cz.tm1.right + TM1_SPACE + 2 * STACK_TM + 1.0) + 0.5
    rail_b = (east - 4.5, east - 1.5)
    band = (cz.mim.center().y - SPINE[1] / 2, cz.mim.center().y + SPINE[1] / 2)
    spine_stacks(top, east - 3.0, *band)
    rect(top, "Metal5", cz.mim.right, band[0], rail_b[1], band[1])
    b, h = blocks["SWG"], heights["SWG"]
    side = PLATE_SIDE["W"]
    cw_x = rail_b[1] - side
    ox = cw_x - M5_EDGE - GAP + b.box.left
    oy = placed["SZG"].box().bottom - GAP - b.box.top
    placed["SWG"] = put(top, b, db.DTrans(db.DTrans.M90, db.DVector(ox, oy)))
    w_y = oy + h["node"]
    cw = plate(top, "W", cw_x, w_y - side / 2)
    rect(top, "Metal5", rail_b[0], cw.mim.bottom, rail_b[1], band[0] + 1.0)
    rect(top, "TopMetal1", placed["SWG"].at(0.5, 0).x, w_y - 1.5, cw.tm1.left + 1.0, w_y + 1.5)
    label(top, "TopMetal2", "B", east - SPINE[0], band[0], east, band[1])

    # X along the north edge, from CX's plate to SXB's X bar; the other plates' nodes named
    label(top, "TopMetal1", "X", cx.tm1.left, X_STRIP[0], placed["SXB"].at(bx.end, 0).x, X_STRIP[1])
    for net, box in (("Y", cy), ("Z", cz), ("W", cw)):
        label(top, "TopMetal1", net, box.tm1.center().x - 1.0, box.tm1.center().y - 1.0,
              box.tm1.center().x + 1.0, box.tm1.center().y + 1.0)

    # the bus along the south edge: VSS, then G4..G0 on Metal2, each block's gate and VSS down to it
    south = min(p.box().bottom for p in placed.values()) - GAP
    lines = {"VSS": south - 1.0}
    for k, net in enumerate(BUS):
        lines[net] = south - 2.6 - 0.8 * k
    edge = lines[BUS[-1]] - 1.0
    rect(top, "Metal2", 0.5, south - 2.0, east - 0.5, south)
    for net in BUS:
        rect(top, "Metal2", 0.5, lines[net] - 0.15, east - 0.5, lines[net] + 0.15)
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Metal3"])))
    drops = []
    for name, p in placed.items():
        ends = [(p.at(*p.block.exit), p.block.sw.port)]
        if p.block.ret:
            ends.append((p.at(*p.block.ret), p.block.sw.return_port))
        for start, net in ends:
            if any(abs(start.x - x) < 2 * DROP + M3_SPACE for x in drops):
                raise ValueError(f"XM{name}: its drop to {net} at x {start.x:.2f} meets another drop")
            mine = metal3 & db.Region(db.DBox(start, start).enlarged(0.5, 0.5).to_itype(layout.dbu))
            drop(top, metal3 - mine, start, lines[net])
            drops.append(start.x)
        vss = p.at(*p.block.vss)
        rect(top, "Metal2", vss.x - 0.25, south - 1.0, vss.x + 0.25, vss.y)
        inner = p.at(p.block.end + 0.5, heights[name]["gate"])
        text(top, "Metal1", p.block.sw.gate, inner.x, inner.y)
    x = 0.5
    for net in ["VSS"] + BUS:
        x += 1.0
        while any(abs(x - drop) < 1.0 for drop in drops):
            x += 1.0
        via(top, "Metal2", "Metal3", x, lines[net])
        label(top, "Metal3", net, x - 0.2, edge, x + 0.2, lines[net] + 0.2)
    write(top, GDS)
    box = top.dbbox()
    print(f"quadsw: {box.width():.1f} um x {box.height():.1f} um, {box.area():.0f} um2")
    if "--png" in sys.argv:
        picture(GDS, sys.argv[sys.argv.index("--png") + 1], 1200, 800)


if __name__ == "__main__":
    main()
