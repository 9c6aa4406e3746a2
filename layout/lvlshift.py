"""The level shifters outside the drawn core, each a block of its own.

lvlshift, lvlshift_x2 and lvlshift_x4 (cells/lvlshift.spice), drawn by the
same level_shifter as finecore's copies, each as a top cell of its own name
in build/layout/NAME.gds. A standalone block adds only its pins, where the
drawing already brings each net to an edge: IN at the top edge on Metal3,
OUT and OUTB at the bottom edge on Metal3, the VDD rail on Metal4 (one strip
over the drawing's via stacks, which finecore joins with its own rail),
VDDL on its Metal2 riser over the rails, VSS on the Metal1 rail at the
bottom. lvlshift_x8 is finecore's alone and is drawn there.

    python3 layout/lvlshift.py [--png doc/lvlshift_layout.png]
"""

import os
import sys

import klayout.db as db

from kit import label, layout, picture, shapes_of, write
from shifter import RAIL, TRACK_Y, level_shifter

VARIANTS = ("lvlshift", "lvlshift_x2", "lvlshift_x4")
EDGE = -1.0             # the outputs' Metal3 ends at the bottom edge
PIN = 0.6               # pin length along an exit
VSS_RAIL = 0.8          # the drawing's Metal1 rail along the bottom edge
SHEET_GAP = 4.0         # between the blocks in the documents' picture


def one(boxes, layer, name, test):
    """The one merged shape of a layer of the drawing that test picks; raises on none or several."""
    found = [box for box in boxes if test(box)]
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} {layer} shapes where the drawing brings it to its edge")
    return found[0]


def block(name, folder="build/layout"):
    """One level shifter as a standalone block, the shared drawing with its pins labelled in the top cell,
    written to folder/NAME.gds; returns the cell and the file."""
    cell, exits, width = level_shifter(name)
    metal3 = shapes_of(cell, "Metal3")
    metal2 = shapes_of(cell, "Metal2")
    metal4 = shapes_of(cell, "Metal4")
    box = cell.dbbox()
    # IN: the Metal3 riser that reaches the top edge
    riser = one(metal3, "Metal3", "IN", lambda b: abs(b.top - box.top) < 1e-3)
    label(cell, "Metal3", "IN", riser.left, riser.top - PIN, riser.right, riser.top)
    # OUT, OUTB: the Metal3 drops at the exits, down to the bottom edge
    for net, ex in exits.items():
        drop = one(metal3, "Metal3", net, lambda b: abs(b.bottom - EDGE) < 1e-3 and b.left < ex < b.right)
        if abs(drop.top - TRACK_Y[net] - 0.15) > 1e-3:
            raise ValueError(f"{name}: the {net} exit at {ex:.2f} um reaches {drop.top:.2f} um, not its track")
        label(cell, "Metal3", net, drop.left, EDGE, drop.right, EDGE + PIN)
    # VDD: the via stacks' Metal4 over the rail, joined by one Metal4 strip
    stacks = [b for b in metal4 if b.bottom >= RAIL[0] - 0.5 and b.top <= RAIL[1] + 0.5]
    if len(stacks) != len(metal4) or len(stacks) < 2:
        raise ValueError(f"{name}: Metal4 {metal4}, the drawing puts it only on the VDD rail's stacks")
    label(cell, "Metal4", "VDD", min(b.left for b in stacks), RAIL[0], max(b.right for b in stacks), RAIL[1])
    # VDDL: the Metal2 riser over the rails
    riser = one(metal2, "Metal2", "VDDL", lambda b: b.top > RAIL[1] + 1.0)
    label(cell, "Metal2", "VDDL", riser.left, riser.top - 0.5, riser.right, riser.top)
    # VSS: the Metal1 rail along the bottom, the whole width
    one(shapes_of(cell, "Metal1"), "Metal1", "VSS",
        lambda b: max(abs(b.left), abs(b.bottom), abs(b.right - width)) < 1e-3)
    label(cell, "Metal1", "VSS", 0, 0, width, VSS_RAIL)
    path = os.path.join(folder, f"{name}.gds")
    write(cell, path)
    box = cell.dbbox()
    print(f"{name}: {box.width():.2f} um x {box.height():.2f} um, {box.area():.1f} um2")
    return cell, path


def sheet(cells, folder):
    """The three blocks one over the other, for the documents' picture only (no block of the design)."""
    top = layout.create_cell("lvlshift_variants")
    y = 0.0
    for cell in reversed(cells):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, y))))
        y += cell.dbbox().height() + SHEET_GAP
    path = os.path.join(folder, "lvlshift_variants.gds")
    write(top, path)
    return path


def main():
    cells = [block(name)[0] for name in VARIANTS]
    if "--png" in sys.argv:
        picture(sheet(cells, "build/layout"), sys.argv[sys.argv.index("--png") + 1], 600, 720)


if __name__ == "__main__":
    main()
