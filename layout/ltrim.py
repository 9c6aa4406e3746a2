"""The trim arrays drawn from the kit's PCells, with explicit wires: one cell for
every subcircuit of cells/ltrim_sized.spice (ltrim_l1, ltrim_l2, ltrim_lf),
each to build/layout/CELL.gds.

Every size is read from the sized schematic, the one source of the sizes.
Each bit is one stack drawn by the same routine (Stack): its switch as a row
of two-finger nmosHV devices, each its own PCell with its own ptap1 tie
under it, and a small tie west of the row's north end where the fingers are
wide; its two plates mirror images about the switch (plate A under it: top
plate on N<k>A, bottom plate on the line P; plate B over it: N<k>B and N);
its gate and channel rhigh beside it, west of the row. All switches share
one axis, so the smaller bits' stacks leave room above and below. Each
plate's Metal5 runs outwards to a via stack under the line strap of its
side, TopMetal2 along the south edge for P and along the north edge for N,
where the inductor's ends land; the straps are the pins.

An rhigh is drawn as straight segments in series (b = 0), joined head to
head on Metal1, where it is longer than the room beside its switch; LVS adds
up their lengths. A bit's rhigh stand either between its plates, in the
channel beside its switch, or, where that is narrower, west of its plates and
as tall as the array. The bits stand side by side, bit 5 at the west edge and
bit 0 at the east. T5..T0, TB5..TB0 and VSS arrive at the west edge on Metal2
lines along the switches' axis; a bit's lines end at its rhigh, so the bundle
narrows eastwards and crosses every switch over its channel, between the bars.

usage: python3 layout/ltrim.py [--png doc/ltrim_layout.png]
"""

import math
import re
import sys

import klayout.db as db

from kit import CELLS, grid, label, layout, pcell, picture, place, rect, shapes_of, stack, subcircuits, text, um, write

SIZED = CELLS / "ltrim_sized.spice"
PORTS = ["P", "N"] + [f"T{k}" for k in range(5, -1, -1)] + [f"TB{k}" for k in range(5, -1, -1)] + ["VSS"]

ZONE = 2.95             # active edge to the plate's MIM edge, both sides of a switch
DEVICE_GAP = 0.5        # active to active between the devices of one switch
COLUMN = 1.35           # rhigh pitch
HEAD = 0.28             # rhigh body end to its head's centre
LINE = 0.6              # Metal2 control lines' pitch
STRAP = 5.0             # line straps' width (TopMetal2)
EXTENSION = 2.0         # widest Metal5 from a plate out to its strap
EDGE = 1.0              # strap to the rhigh heads
CLEAR = 0.6             # least distance between a Metal1 line's axis and a head it passes
MIN_SEGMENT = 3.0       # shortest rhigh segment drawn
BAR_VIAS = dict(vn_columns=4, vn_rows=2, vt1_columns=2, vt1_rows=1)     # a bar up to TopMetal1


# ---- the schematic -----------------------------------------------------------
def bits_of(name, ports, devices):
    """Each bit's drawn sizes from one sized subcircuit, its nets checked against the drawing."""
    if ports != PORTS:
        raise ValueError(f"{name}: ports {ports}, the drawing has {PORTS}")
    named = {device.upper(): (nets, model, values) for device, nets, model, values in devices}
    bits = {}
    for k in sorted(int(m.group(1)) for m in map(re.compile(r"XM(\d)$").match, named) if m):
        want = {f"XC{k}A": ([f"N{k}A", "P"], "cap_cmim"), f"XC{k}B": ([f"N{k}B", "N"], "cap_cmim"),
                f"XM{k}": ([f"N{k}A", f"G{k}", f"N{k}B", "VSS"], "sg13_hv_nmos"),
                f"XRG{k}": ([f"T{k}", f"G{k}", "VSS"], "rhigh"), f"XRA{k}": ([f"TB{k}", f"N{k}A", "VSS"], "rhigh"),
                f"XRB{k}": ([f"TB{k}", f"N{k}B", "VSS"], "rhigh")}
        for device, (nets, model) in want.items():
            if device not in named or named[device][0] != nets or named[device][1] != model:
                raise ValueError(f"{name}/{device}: the drawing has {nets} {model}, the schematic "
                                 f"{named.get(device, ('none', ''))[:2]}")
        plates = {(um(named[f"XC{k}{s}"][2]["w"]), um(named[f"XC{k}{s}"][2]["l"])) for s in "AB"}
        switch = named[f"XM{k}"][2]
        widths = {um(named[f"XR{r}{k}"][2]["w"]) for r in "GAB"}
        if len(plates) != 1 or len(set(next(iter(plates)))) != 1 or len(widths) != 1:
            raise ValueError(f"{name} bit {k}: plates {plates} are not one square, rhigh widths {widths}")
        ng = int(switch["ng"])
        bits[k] = {"side": next(iter(plates))[0], "devices": int(switch.get("m", 1)), "fingers": ng,
                   "finger": round(um(switch["w"]) / ng, 3), "l": um(switch["l"]), "r_w": widths.pop(),
                   "gate": um(named[f"XRG{k}"][2]["l"]), "a": um(named[f"XRA{k}"][2]["l"]),
                   "b": um(named[f"XRB{k}"][2]["l"])}
    if sorted(bits) != list(range(6)) or len(named) != 6 * len(bits):
        raise ValueError(f"{name}: bits {sorted(bits)} and {len(named)} devices; the drawing has six bits of six devices")
    return bits


def device_shape(b):
    """One switch device's active width and the x of its Metal1 strips and of its gates, from its active's
    west edge, as the kit's PCell draws them."""
    child = pcell("nmosHV", w=b["finger"] * b["fingers"] * 1e-6, l=b["l"] * 1e-6, ng=b["fingers"])
    drawn = {layer: shapes_of(child, layer) for layer in ("Activ", "Metal1", "GatPoly")}
    west = min(box.left for box in drawn["Activ"])
    width = max(box.right for box in drawn["Activ"]) - west
    found = [sorted(box.left - west for box in drawn[layer] if box.height() >= b["finger"])
             for layer in ("Metal1", "GatPoly")]
    if [len(xs) for xs in found] != [b["fingers"] + 1, b["fingers"]] or len(drawn["Activ"]) != 1:
        raise ValueError(f"the PCell drew {[len(xs) for xs in found]} strips and gates for {b['fingers']} fingers")
    return (width, *found)


# ---- rhigh chains ------------------------------------------------------------
def chain(total, start, low, high, avoid, away):
    """The fewer segments of the two ways from start (on a tie, the way away: +1 up, -1 down)."""
    found = []
    for direction in (away, -away):
        try:
            found.append(segments(total, start, direction, low, high, avoid))
        except ValueError as error:
            last = error
    if not found:
        raise last
    return min(found, key=lambda pieces: len(pieces[0]))


def segments(total, start, direction, low, high, avoid):
    """An rhigh of length total as straight segments in series, in 5 nm steps, from a head at y = start
    going direction (+1 up, -1 down), head centres within low..high. The first segment runs from start
    towards the limit; the others turn back and forth between its far head and a turning height.
    avoid: y intervals where no head may be but the first one.
    Returns [(lower head y, upper head y)] of each segment, first first, and the heads' y in order."""
    step, least = 0.005, round(MIN_SEGMENT / 0.005)
    units = round(total / step)
    reach = round((abs((high if direction > 0 else low) - start) - 2 * HEAD) / step)
    if reach < min(units, least):
        raise ValueError(f"an rhigh of {total} um has {reach * step:.2f} um beside its switch")
    for first in range(min(units, reach), 0, -round(0.5 / step)):
        rest = units - first
        if 0 < rest < least:
            continue
        turn = start + direction * (first * step + 2 * HEAD)
        span = round(((turn - low) if direction > 0 else (high - turn)) / step) - round(2 * HEAD / step)
        fewest = 0 if rest == 0 else math.ceil(rest / span)
        for count in range(fewest, fewest + 4 if rest else 1):
            lengths = [rest // count + (1 if n < rest % count else 0) for n in range(count)]
            if lengths and min(lengths) < least:
                break
            pieces = [(start, turn) if direction > 0 else (turn, start)]
            heads, y = [turn], turn
            for n, length in enumerate(lengths):
                other = y - direction * (-1) ** n * (length * step + 2 * HEAD)
                pieces.append((min(y, other), max(y, other)))
                heads.append(other)
                y = other
            if all(not (a <= h <= b) for h in heads for a, b in avoid):
                return pieces, [start] + heads
    raise ValueError(f"no segments keep the heads of an rhigh of {total} um off {avoid}")


def draw_chain(cell, x_first, step, pieces, heads, width):
    """The segments from x_first, each next one step further; segment n runs between heads n and n + 1,
    and each head between two segments is joined on Metal1. Returns the x of each segment's body centre."""
    xs = []
    for n, (y_low, y_high) in enumerate(pieces):
        if {y_low, y_high} != {heads[n], heads[n + 1]}:
            raise ValueError(f"segment {n} runs {y_low}..{y_high}, not between heads {heads[n]} and {heads[n + 1]}")
        x = x_first + n * step
        place(cell, "rhigh", x, y_low + HEAD, w=width * 1e-6, l=round(y_high - y_low - 2 * HEAD, 3) * 1e-6, b=0)
        xs.append(x + width / 2)
    for n in range(1, len(pieces)):
        rect(cell, "Metal1", min(xs[n - 1], xs[n]) - 0.23, heads[n] - 0.13, max(xs[n - 1], xs[n]) + 0.23,
             heads[n] + 0.13)
    return xs


def via(cell, x, y):
    """Metal1 up to Metal3, with its Metal2 at the least area."""
    stack(cell, "Metal1", "Metal3", x, y, x, y, vn_columns=1, vn_rows=1)
    rect(cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ---- one bit -----------------------------------------------------------------
class Stack:
    """One bit: plate A, the switch, plate B about the common axis y = 0, its rhigh to the west."""

    def __init__(self, k, b, lines_passing):
        self.k, self.b = k, b
        self.device, self.strips, self.gates = device_shape(b)
        self.row = b["devices"] * (self.device + DEVICE_GAP) - DEVICE_GAP
        half = b["finger"] / 2
        self.top, self.bottom = half, -half
        self.gate_y = self.top + 0.4                 # the gate comb
        self.upper = (self.top + 0.9, self.top + 1.7)           # bars, as tall as their via stacks need
        self.lower = (self.bottom - 1.3, self.bottom - 0.5)
        self.tie_y = self.bottom - 2.05
        # north tie where the far end is beyond 18 um (LU.b's 20 um, less margin)
        far = self.top - (self.tie_y + 0.25)
        self.north_tie = self.top - 1.5 if far > 18.0 else None     # under the gate comb's stubs
        self.reach = half + ZONE + b["side"] + 0.6   # axis to the plates' outer Metal5 edge
        # the rhigh, nearest the switch first: its length's key, its stub's height, net, control line and
        # the way away from the axis; the switch nodes' stubs shortest, the gate's longest
        self.order = (("a", sum(self.lower) / 2, f"N{k}A", f"TB{k}", -1),
                      ("b", sum(self.upper) / 2, f"N{k}B", f"TB{k}", +1),
                      ("gate", self.gate_y, f"G{k}", f"T{k}", +1))
        # the Metal2 lines that cross this switch must stay over its channel
        if lines_passing and max(abs(y) for y in lines_passing) + 0.13 > half - 0.3:
            raise ValueError(f"bit {k}: lines at {max(abs(y) for y in lines_passing):.2f} um from the axis "
                             f"pass a channel of {b['finger']} um")

    def chains(self, low, high, avoid_far):
        """The three rhigh of the stack and its width. Two ways, the narrower
        drawn: between the plates, in the channel the switch leaves beside it under the plates; or west of
        the plates, as tall as the array (head heights low..high)."""
        b = self.b
        plate_m5 = b["side"] + 1.2
        # heads kept 1.15 um inside the plates' MIM edges, their implants clear of the plates' Metal5
        band = self.top + ZONE - 1.15
        ways = []
        for between, (lo, hi) in ((True, (-band, band)), (False, (low, high))):
            try:
                # a chain's heads stay off the stubs that cross it to the chains farther out
                pieces = tuple(chain(b[key], y, lo, hi, [(other - CLEAR, other + CLEAR)
                                                         for _, other, *_ in self.order[n + 1:]] + avoid_far, away)
                               for n, (key, y, _, _, away) in enumerate(self.order))
            except ValueError:
                continue
            columns = sum(len(p[0]) for p in pieces)
            chain_width = (columns - 1) * COLUMN + 0.9
            # west to east: rhigh columns, 2.2 um to the row, the row, 0.9 um of its thick oxide's margin
            content = chain_width + 2.2 + self.row + 0.9
            if between:
                width = max(plate_m5, content)
                offset = (width - content) / 2
                row_x = offset + chain_width + 2.2
                plate_x = min(max(width / 2 - b["side"] / 2, row_x + self.row + 0.1 - b["side"]), row_x - 0.1)
            else:
                offset = 0.0
                row_x = chain_width + 2.2 + max(0.0, (plate_m5 - self.row) / 2 - 1.6)
                width = max(row_x + self.row + 0.9, row_x + self.row / 2 + plate_m5 / 2)
                plate_x = row_x + self.row / 2 - b["side"] / 2
            ways.append((width, between, pieces, columns, chain_width, offset, row_x, plate_x))
        if not ways:
            raise ValueError(f"bit {self.k}: its rhigh fit neither between nor beside its plates")
        (self.width, self.between, self.pieces, self.columns, self.chain_width,
         self.offset, self.row_x, self.plate_x) = min(ways, key=lambda way: way[0])

    def draw(self, cell, x0, lines, strap_y):
        """The stack with its west edge at x0. lines: y of the Metal2 control lines by name.
        Returns the x where its own lines end, by name, and the probe points of its nets."""
        b, k = self.b, self.k
        xr = grid(x0 + self.row_x)              # the row's west active edge, on the grid as the PCells are
        xe = xr + self.row
        xc = (xr + xe) / 2
        starts = [grid(xr + n * (self.device + DEVICE_GAP)) for n in range(b["devices"])]
        # devices, each with its tie
        for sx in starts:
            place(cell, "nmosHV", sx, self.bottom, w=b["fingers"] * b["finger"] * 1e-6, l=b["l"] * 1e-6,
                  ng=b["fingers"])
            for index, strip in enumerate(self.strips):
                if index % 2:   # drain strips (N<k>A) down to the lower bar
                    rect(cell, "Metal1", sx + strip, self.lower[1], sx + strip + 0.16, self.bottom)
                else:           # source strips (N<k>B) up to the upper bar
                    rect(cell, "Metal1", sx + strip, self.top, sx + strip + 0.16, self.upper[0])
            for gate in self.gates:
                rect(cell, "GatPoly", sx + gate, self.top + 0.15, sx + gate + b["l"], self.gate_y + 0.15)
            place(cell, "ptap1", sx + 0.02, self.tie_y - 0.25, w=(self.device - 0.04) * 1e-6, l=0.5e-6)
        rect(cell, "Metal1", xr - 1.3, self.tie_y - 0.2, xe, self.tie_y + 0.2)
        rect(cell, "ThickGateOx", xr - 0.27, self.bottom - 0.52, xe + 0.27, self.top + 0.85)
        rect(cell, "GatPoly", xr - 0.65, self.gate_y - 0.15, starts[-1] + self.gates[-1] + b["l"], self.gate_y + 0.15)
        stack(cell, "GatPoly", "Metal1", xr - 0.5, self.gate_y, xr - 0.5, self.gate_y, vn_columns=1, vn_rows=1)
        # bars on Metal1, up to TopMetal1 every 6 um, and on to the plates
        rect(cell, "Metal1", xr, self.lower[0], xe, self.lower[1])
        rect(cell, "Metal1", xr + 0.07, self.upper[0], xe, self.upper[1])
        # a via stack every 6 um or so along each bar, the first and last 1 um in from the row's ends
        pitch = (self.row - 2.0) / max(1, round((self.row - 2.0) / 6.0))
        centres = [xr + 1.0 + pitch * n for n in range(round((self.row - 2.0) / pitch) + 1)] if self.row > 2.0 \
            else [xc]
        reach_x = (centres[0] - 1.05, centres[-1] + 1.05)      # their TopMetal1
        side = b["side"]
        plate_a = (grid(x0 + self.plate_x), self.bottom - ZONE - side)
        plate_b = (grid(x0 + self.plate_x), self.top + ZONE)
        for bar, (px, py) in ((self.lower, plate_a), (self.upper, plate_b)):
            middle = (bar[0] + bar[1]) / 2
            for cx in centres:
                stack(cell, "Metal1", "TopMetal1", cx - 1.0, bar[0], cx + 1.0, bar[1], **BAR_VIAS)
            rect(cell, "TopMetal1", reach_x[0], middle - 0.82, reach_x[1], middle + 0.82)
            edge = py + side if bar is self.lower else py
            rect(cell, "TopMetal1", max(px - 0.1, reach_x[0]), edge, min(px + side + 0.1, reach_x[1]), middle)
            place(cell, "cmim", px, py, w=side * 1e-6, l=side * 1e-6)
            rect(cell, "TopMetal1", px - 0.1, py - 0.1, px + side + 0.1, py + side + 0.1)
            # the bottom plate out to its line strap, up to it through a via stack under the strap's middle
            sign = -1 if bar is self.lower else 1
            landing = sign * (strap_y + STRAP / 2 + 0.5)
            mx = px + side / 2
            reach = min(side + 1.2, EXTENSION) / 2
            rect(cell, "Metal5", mx - reach, landing + sign * 0.8, mx + reach, py + (side / 2) * (1 + sign))
            stack(cell, "Metal5", "TopMetal2", mx - 1.9, landing - 1.0, mx + 1.9, landing + 1.0,
                  vt1_columns=4, vt1_rows=2, vt2_columns=2, vt2_rows=1)
        # the rhigh, each starting at its stub
        x_near = x0 + self.offset + self.chain_width - 0.7     # body x of the column next to the row
        ends = {}
        column = 0
        for (pieces, heads), (_, start_y, net, line, _) in zip(self.pieces, self.order):
            far = heads[-1]
            xs_chain = draw_chain(cell, x_near - column * COLUMN, -COLUMN, pieces, heads, b["r_w"])
            column += len(pieces)
            # its stub from the switch on Metal1
            west = xs_chain[0] - 0.23
            east = xr - 0.5 if net.startswith("G") else xr + 0.5
            rect(cell, "Metal1", west, start_y - 0.15, east, start_y + 0.15)
            # its far head up or down to its control line on Metal3
            fx, ly = xs_chain[-1], lines[line]
            via(cell, fx, far)
            rect(cell, "Metal3", fx - 0.15, min(far, ly) - 0.1, fx + 0.15, max(far, ly) + 0.1)
            stack(cell, "Metal2", "Metal3", fx, ly, fx, ly, vn_columns=1, vn_rows=1)
            ends[line] = max(ends.get(line, fx), fx)
        # VSS drop: south ties, line, north tie
        vx = xr - 1.0
        via(cell, vx, self.tie_y)
        drop_top = lines["VSS"]
        if self.north_tie is not None:
            # one contact: off the switch nodes (a full-width strap added 0.8 fF to N<k>B)
            place(cell, "ptap1", vx - 0.3, self.north_tie - 0.25, w=0.6e-6, l=0.5e-6)
            rect(cell, "Metal1", vx - 0.3, self.north_tie - 0.2, vx + 0.3, self.north_tie + 0.2)  # M1.d area
            via(cell, vx, self.north_tie)
            drop_top = self.north_tie
        rect(cell, "Metal3", vx - 0.15, self.tie_y - 0.1, vx + 0.15, drop_top + 0.1)
        stack(cell, "Metal2", "Metal3", vx, lines["VSS"], vx, lines["VSS"], vn_columns=1, vn_rows=1)
        ends["VSS"] = vx
        probes = [(f"G{k}", xr - 0.5, self.gate_y), (f"N{k}A", xc, sum(self.lower) / 2),
                  (f"N{k}B", xc, sum(self.upper) / 2)]
        return ends, probes


# ---- one array ---------------------------------------------------------------
def control_lines():
    """y of each Metal2 control line: VSS on the axis, bit k's T above and TB below, farther out for higher bits."""
    lines = {"VSS": 0.0}
    for k in range(6):
        lines[f"T{k}"] = LINE * (k + 1)
        lines[f"TB{k}"] = -LINE * (k + 1)
    return lines


def array(name, bits):
    cell = layout.create_cell(name)
    lines = control_lines()
    order = sorted(bits, reverse=True)          # west to east
    stacks = {}
    for k in order:
        passing = [y for line, y in lines.items() if line == "VSS" or (line[-1].isdigit() and int(line[-1]) < k)]
        stacks[k] = Stack(k, bits[k], passing if k > 0 else [])
    height = max(s.reach for s in stacks.values())      # axis to the straps' inner edges
    low, high = -height + EDGE, height - EDGE
    for k in order:
        # a far head carries a via to Metal3: off every Metal2 line that crosses the rhigh
        crossing = [y for line, y in lines.items() if line == "VSS" or int(line[-1]) <= k]
        stacks[k].chains(low, high, [(y - 0.6, y + 0.6) for y in crossing])
    x, ends, probes = 1.5, {}, []
    for k in order:
        reached, points = stacks[k].draw(cell, x, lines, height)
        ends.update(reached)
        probes += points
        x += stacks[k].width + 1.0
    east = x + 0.5
    # control lines and their pins at the west edge
    for line, y in lines.items():
        rect(cell, "Metal2", 0, y - 0.13, ends[line] + 0.145, y + 0.13)
        label(cell, "Metal2", line, 0, y - 0.13, 0.6, y + 0.13)
    # line straps on TopMetal2, the pins
    for net, y0 in (("P", -height - STRAP), ("N", height)):
        label(cell, "TopMetal2", net, 0, y0, east, y0 + STRAP)
    for net, px, py in probes:
        text(cell, "Metal1", net, px, py)
    write(cell, f"build/layout/{name}.gds")
    box = cell.dbbox()
    print(f"{name}: {box.width():.1f} um x {box.height():.1f} um, {box.area():.0f} um2; "
          f"rhigh segments {sum(s.columns for s in stacks.values())}")
    return cell


def main():
    cells = subcircuits(SIZED)
    drawn = [array(name, bits_of(name, ports, devices)) for name, (ports, devices) in cells.items()]
    if "--png" in sys.argv:
        top = layout.create_cell("ltrim_arrays")
        x = 0.0
        for cell in drawn:
            box = cell.dbbox()
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
            x += box.width() + 10.0
        write(top, "build/layout/ltrim_arrays.gds")
        picture("build/layout/ltrim_arrays.gds", sys.argv[sys.argv.index("--png") + 1], 1200, 450)


if __name__ == "__main__":
    main()
