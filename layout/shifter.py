"""The level shifter drawn from its schematic subcircuit (cells/lvlshift.spice).

NMOS row over a VSS rail, PMOS row under a VDD rail. Between the rows, one
Metal2 track a net; NMOS terminals reach it on Metal1, PMOS terminals on
Metal3, so that the two rows may overlap freely. A one-finger hv NMOS may
have its source on a track (the keepers' series pairs), and VDD has a track
of its own for the gates that it holds on. Every device is its
schematic's, in the schematic's order; a variant with wider output buffers
is drawn the same way, only longer. The input leaves at the top edge on
Metal3, the two outputs at the bottom edge on Metal3.
"""

import klayout.db as db

from kit import CELLS, layout, place, rect, shapes_of, stack, subcircuits, um

SHIFTERS = subcircuits(CELLS / "lvlshift.spice")
# The latch nodes apart: X beside INB and OUT, Y beside OUT and OUTB. Side by side
# (5 fF of track), X's fast fall kicked Y below VSS just as Y's pull-down let go;
# every neighbour now moves, while its node is held only weakly, towards that
# node's next level.
# KX and KY, the keepers' inner nodes, share one height: each reaches only
# across two neighbouring devices, KX's pair drawn before KY's. VDD, for the
# keepers' long devices' gates, rises to its rail past the last device.
TRACKS = ("IN", "INB", "X", "OUT", "Y", "OUTB", "KX", "KY", "VDD")
TRACK_Y = dict(zip(TRACKS, (5.8, 6.4, 7.0, 7.6, 8.2, 8.8, 9.4, 9.4, 10.0)))
NMOS_Y, PMOS_Y, PAD_Y, RAIL = 1.6, 11.8, 10.8, (14.6, 15.4)
RAILS = ("VSS", "VDD", "VDDL")
KIT_CELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
SHIFTER_PORTS = ["IN", "OUT", "OUTB", "VDD", "VDDL", "VSS"]


def shifter_devices(name):
    """kit cell, w, l, ng, source, gate, drain of each device of a level shifter subcircuit, in its order."""
    ports, devices = SHIFTERS[name]
    if ports != SHIFTER_PORTS:
        raise ValueError(f"{name}: ports {ports}, the drawn cell has {SHIFTER_PORTS}")
    table = []
    for device, (drain, gate, source, bulk), model, values in devices:
        kind = KIT_CELL[model]
        rail = {"nmos": "VSS", "nmosHV": "VSS", "pmos": "VDDL", "pmosHV": "VDD"}[kind]
        inner = kind == "nmosHV" and int(values.get("ng", 1)) == 1 and source in TRACKS and source not in RAILS
        if (source != rail and not inner) or bulk != rail or gate not in TRACKS or drain not in TRACKS \
                or drain in RAILS or values.get("m", 1) != 1:
            raise ValueError(f"{name}/{device}: the drawn cell puts bulk on {rail}, source on {rail} (or, for a "
                             f"one-finger hv NMOS, on a track), gate and drain on the tracks {TRACKS}, one "
                             f"device an instance")
        table.append((kind, um(values["w"]), um(values["l"]), int(values.get("ng", 1)), source, gate, drain))
    return table


def track(reach, name, x):
    reach.setdefault(name, []).append(x)


def level_shifter(name, cell_name=None):
    """One level shifter subcircuit drawn as cell_name (default: its own name); returns the cell, the x of
    its two output exits and its width."""
    cell = layout.create_cell(cell_name or name)
    reach = {}
    x = {"n": 1.2, "p": 1.2}
    hv_n, hv_p = [], []
    p_left = None
    for kind, w, l, ng, source, gate, drain in shifter_devices(name):
        row = "p" if kind.startswith("p") else "n"
        if kind == "pmosHV" and not hv_p:
            x["p"] += 2.6                      # apart from the VDDL well
        y0 = PMOS_Y if row == "p" else NMOS_Y
        child = place(cell, kind, x[row], y0, w=w * 1e-6, l=l * 1e-6, ng=ng)
        active = max(shapes_of(child, "Activ"), key=lambda box: box.area()).moved(db.DVector(x[row], y0))
        right = active.right
        strips = sorted((box.moved(db.DVector(x[row], y0)) for box in shapes_of(child, "Metal1")),
                        key=lambda box: box.left)
        polys = [box.moved(db.DVector(x[row], y0)) for box in shapes_of(child, "GatPoly")]
        # gate comb on the track side, its contact past the last finger
        comb = (active.top + 0.25, active.top + 0.55) if row == "n" else (active.bottom - 0.55, active.bottom - 0.25)
        for poly in polys:
            rect(cell, "GatPoly", poly.left, min(poly.top, comb[0]) if row == "n" else comb[0],
                 poly.right, comb[1] if row == "n" else max(poly.bottom, comb[1]))
        rect(cell, "GatPoly", polys[0].left, comb[0], right + 0.65, comb[1])
        gx, gy = right + 0.5, (comb[0] + comb[1]) / 2
        stack(cell, "GatPoly", "Metal1", gx, gy, gx, gy, vn_columns=1, vn_rows=1)
        for index, strip in enumerate(strips):
            sx = strip.center().x
            if index % 2 == 0 and source not in RAILS:     # a series device's source, to its track
                terminal(cell, row, sx, active, source, reach)
            elif index % 2 == 0:    # source to its rail
                if row == "n":
                    rect(cell, "Metal1", strip.left, 0.4, strip.right, active.bottom + 0.1)
                else:
                    rect(cell, "Metal1", strip.left, active.top - 0.1, strip.right, RAIL[0] + 0.4)
            else:
                terminal(cell, row, sx, active, drain, reach)
        terminal(cell, row, gx, None, gate, reach, gy)
        if kind.endswith("HV"):
            (hv_p if row == "p" else hv_n).append(active)
        x[row] = right + 1.25
    width = max(x["n"] + 1.7, x["p"] + 1.6)     # the exits clear of the last PMOS's gate contact
    # thick oxide over each hv row, wells, rails and ties
    left, right_n = hv_n[0].left, hv_n[-1].right
    rect(cell, "ThickGateOx", left - 0.6, NMOS_Y - 0.6, right_n + 1.0, NMOS_Y + 4.0)
    p_left = hv_p[0].left
    rect(cell, "NWell", p_left - 0.9, PMOS_Y - 0.9, width - 0.2, RAIL[1] + 0.9)
    rect(cell, "ThickGateOx", p_left - 0.9, PMOS_Y - 0.9, width - 0.2, RAIL[1] + 0.9)
    lv_p = 1.2
    rect(cell, "NWell", lv_p - 0.5, PMOS_Y - 0.5, p_left - 2.6, RAIL[1] + 0.5)
    place(cell, "ptap1", 0.3, 0.15, w=(width - 0.6) * 1e-6, l=0.5e-6)
    rect(cell, "Metal1", 0, 0, width, 0.8)
    place(cell, "ntap1", lv_p - 0.2, RAIL[0] - 0.1, w=(p_left - 2.6 - 0.4 - lv_p + 0.2 - 0.2) * 1e-6, l=1e-6)
    rect(cell, "Metal1", lv_p - 0.2, RAIL[0], p_left - 3.3, RAIL[1])
    place(cell, "ntap1", p_left - 0.2, RAIL[0] - 0.1, w=(width - 1.2 - p_left) * 1e-6, l=1e-6)
    rect(cell, "Metal1", p_left - 0.4, RAIL[0], width - 0.8, RAIL[1])
    for vx in (p_left + 1.0, (p_left + width) / 2, width - 2.0):
        stack(cell, "Metal1", "Metal4", vx - 0.8, RAIL[0], vx + 0.8, RAIL[1], vn_columns=3, vn_rows=1)
    vx = (lv_p + p_left - 3.3) / 2
    stack(cell, "Metal1", "Metal2", vx - 0.4, RAIL[0], vx + 0.4, RAIL[1], vn_columns=2, vn_rows=1)
    rect(cell, "Metal2", vx - 0.3, RAIL[0] + 0.2, vx + 0.3, RAIL[1] + 1.8)
    # the tracks, the input from the top edge, the outputs to the bottom edge
    track(reach, "IN", 0.4)
    exits = {"OUT": width - 1.6, "OUTB": width - 1.0}
    for net, ex in exits.items():
        track(reach, net, ex)
    if "VDD" in reach:      # the VDD track up to its rail on Metal3, past the OUTB exit's track
        vx = width - 1.0
        track(reach, "VDD", vx)
        rect(cell, "Metal3", vx - 0.1, TRACK_Y["VDD"] - 0.15, vx + 0.1, RAIL[1] - 0.1)
        stack(cell, "Metal2", "Metal3", vx, TRACK_Y["VDD"], vx, TRACK_Y["VDD"], vn_columns=1, vn_rows=1)
        stack(cell, "Metal1", "Metal3", vx, sum(RAIL) / 2, vx, sum(RAIL) / 2, vn_columns=1, vn_rows=1)
        rect(cell, "Metal2", vx - 0.13, RAIL[0] + 0.1, vx + 0.13, RAIL[1] - 0.1)      # Metal2 least area
    for net, xs in reach.items():
        ty = TRACK_Y[net]
        rect(cell, "Metal2", min(xs) - 0.15, ty - 0.13, max(xs) + 0.15, ty + 0.13)
    rect(cell, "Metal3", 0.3, TRACK_Y["IN"] - 0.15, 0.5, RAIL[1] + 3.0)
    stack(cell, "Metal2", "Metal3", 0.4, TRACK_Y["IN"], 0.4, TRACK_Y["IN"], vn_columns=1, vn_rows=1)
    for net, ex in exits.items():
        rect(cell, "Metal3", ex - 0.1, -1.0, ex + 0.1, TRACK_Y[net] + 0.15)
        stack(cell, "Metal2", "Metal3", ex, TRACK_Y[net], ex, TRACK_Y[net], vn_columns=1, vn_rows=1)
    return cell, exits, width


def terminal(cell, row, tx, active, name, reach, gy=None):
    """A drain strip or a gate contact of one row, taken to the track of its net."""
    ty = TRACK_Y[name]
    track(reach, name, tx)
    if row == "n":
        start = gy if gy is not None else active.top - 0.1
        rect(cell, "Metal1", tx - 0.13, start, tx + 0.13, ty + 0.15)
        stack(cell, "Metal1", "Metal2", tx, ty, tx, ty, vn_columns=1, vn_rows=1)
    else:
        start = gy if gy is not None else PAD_Y
        if gy is None:
            rect(cell, "Metal1", tx - 0.08, PAD_Y, tx + 0.08, active.bottom + 0.1)
        stack(cell, "Metal1", "Metal3", tx, start, tx, start, vn_columns=1, vn_rows=1)
        rect(cell, "Metal1", tx - 0.13, start - 0.2, tx + 0.13, start + 0.2)     # least areas
        rect(cell, "Metal2", tx - 0.13, start - 0.3, tx + 0.13, start + 0.3)
        rect(cell, "Metal3", tx - 0.1, ty - 0.1, tx + 0.1, start + 0.1)
        stack(cell, "Metal2", "Metal3", tx, ty, tx, ty, vn_columns=1, vn_rows=1)

