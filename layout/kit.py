"""The kit's PCells and the drawing primitives that every layout script of
dumshift shares: the schematic reader (one source of the sizes), the layers,
the PCell cache, boxes, via stacks, pins, labels, the GDS writer and the
documents' picture.
"""

import os
import re
import sys
from pathlib import Path

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

CELLS = Path(__file__).resolve().parent.parent / "cells"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ---- the schematic ---------------------------------------------------------
def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuits(path):
    """The subcircuits of a SPICE file: name -> (ports, devices); a device is (name, nets, model, values)."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, devices = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            devices = []
            cells[words[1]] = (words[2:], devices)
        elif words[0].lower() == ".ends":
            devices = None
        elif devices is not None and words[0][0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word]
            values = {k.lower(): number(v) for k, v in (word.split("=", 1) for word in words[1:] if "=" in word)}
            devices.append((words[0], nets[:-1], nets[-1], values))
        elif devices is not None:
            raise ValueError(f"{path}: line not read: {line}")
    return cells


def um(value):
    return round(value * 1e6, 4)


LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2), "TopMetal1": (126, 2),
       "TopMetal2": (134, 2)}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
         "TopMetal1": (126, 25), "TopMetal2": (134, 25)}

layout = db.Layout()
layout.dbu = 0.001
pcells = {}


def grid(value):
    return round(value / 0.005) * 0.005


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, name, x, y, turn=db.DTrans.R0, **params):
    child = pcell(name, **params)
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(turn, db.DVector(grid(x), grid(y)))))
    return child


def rect(cell, layer, x1, y1, x2, y2):
    x1, x2, y1, y2 = sorted((x1, x2)) + sorted((y1, y2))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(grid(x1), grid(y1), grid(x2), grid(y2)))


def stack(cell, bottom, top, x1, y1, x2, y2, **counts):
    """A kit via_stack centred in a box, its arrays as many as fit."""
    params = {"b_layer": bottom, "t_layer": top}
    params.update({key: max(1, value) for key, value in counts.items()})
    place(cell, "via_stack", (x1 + x2) / 2, (y1 + y2) / 2, **params)


def shapes_of(child, layer):
    """The merged shapes of one layer of a kit cell, as boxes in um."""
    region = db.Region(child.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]



def text(cell, layer, name, x, y):
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.DText(name, db.DTrans(db.DVector(grid(x), grid(y)))))


def label(cell, layer, name, x1, y1, x2, y2):
    rect(cell, layer, x1, y1, x2, y2)
    cell.shapes(layout.layer(*PIN[layer])).insert(db.DBox(grid(x1), grid(y1), grid(x2), grid(y2)))
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.DText(name, db.DTrans(db.DVector(grid((x1 + x2) / 2), grid((y1 + y2) / 2)))))



def write(cell, path):
    """One top cell and its hierarchy into a GDS file of its own."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


def picture(gds, path, width=900, height=1200):
    """A small view of a layout for the documents: plates, metals and devices, no labels."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "..", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)
