#!/usr/bin/env python3
"""Post script of the settle bench: settling after each strobe by node class, the line's lowest voltage,
idle current, decode check, and every hv device's largest VGS, VGD and VDS over the strobes."""

import re
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import rfbench  # noqa: E402
from dumshift import MeasurementError, runfolder  # noqa: E402
from dumshift import devices as hv  # noqa: E402
from dumshift.word import FINE_BITS, fine_b, quadrant_q  # noqa: E402

BAND_FRACTION = 0.02     # settling band: 2% (the architecture, section Budgets)
STEP_FRACTION = 0.5      # a node steps at a strobe when it moves by more than half of VDD (node_class)
GUARD_NS = 10.0          # a window ends this long before the next strobe (the next set-up is 5 ns)
IDLE_MIN_NS = 600.0      # idle stretch needed after the last strobe
IQ_NS = 200.0            # the idle current is averaged over the last 200 ns
MAX_STEP_NS = 0.5        # the deck's largest transient step; a coarser record is refused
WORST_LISTED = 5         # per-node worst settling times printed as comments

RESET_WORD, RESET_TRIM = 0, 32
WORD_BITS, TRIM_BITS = 7, 6
INSIDE = "xdut.xrf."
PORTS = {"RFIN": "rfin", "RFOUT": "rfout", "VSS": "0"}
BOUNDARIES = ((31, 32), (32, 31), (63, 64), (64, 63), (95, 96), (96, 95), (127, 0))
WORD_PORTS = [f"word{bit}" for bit in range(WORD_BITS - 1, -1, -1)]
TRIM_PORTS = [f"trim{bit}" for bit in range(TRIM_BITS - 1, -1, -1)]
DECK = "run.sp"          # the composed deck in the run folder: its hv devices are the ones judged

STEP, DISTURBED = "step", "disturbed"
BAND_TEXT = {STEP: "2% of the node's own step", DISTURBED: "2% of VDD"}
# groups of settled nodes, for the comment lines; the first pattern that matches names the group
GROUPS = (("line node", r"rfin|rfout|xdut\.xrf\.(m|f0|f1)"),
          ("selector inner node", r"xdut\.xrf\.[xyzw]"),
          ("selector gate", r"xdut\.xrf\.xq\.g\w+"),
          ("bank gate", r"xdut\.xrf\.xf\.xb[ab]_ng\d[ab]"),
          ("bank channel", r"xdut\.xrf\.xf\.xb[ab]_n\d[ab][ab]"),
          ("trim gate", r"xdut\.xrf\.xt\d\.g\d"),
          ("trim channel", r"xdut\.xrf\.xt\d\.n\d[ab]"))

# one node at one strobe: its class, band, settling time (s), level at the strobe and settled level
Judgement = namedtuple("Judgement", "cls band time before after")


class BenchError(Exception):
    pass


def fail(message):
    runfolder.fail("settle_post", message)


def settled_nodes():
    """Every switch gate and channel node, quadsw's inner nodes and the line nodes."""
    switches = rfbench.hv_switches(INSIDE, PORTS)
    nodes = {node for _, *triple in switches for node in triple if node != "0"}
    return sorted(nodes | set(rfbench.line_nodes(INSIDE, PORTS)))


def group(node):
    for name, pattern in GROUPS:
        if re.fullmatch(pattern, node):
            return name
    raise BenchError(f"settled node {node} is in no group")


def expected_outputs(word, trim):
    """{level shifter output node: 1 if it must sit at VDD} for a loaded word and trim."""
    q, b = quadrant_q(word), fine_b(word)
    out = {}
    for bit in range(5):
        out[f"xdut.xrf.g{bit}"] = (q >> bit) & 1
    for bit in range(FINE_BITS):
        out[f"xdut.xrf.xf.g{bit}"] = (b >> bit) & 1
        out[f"xdut.xrf.xf.gb{bit}"] = 1 - ((b >> bit) & 1)
    for bit in range(TRIM_BITS):
        out[f"xdut.xrf.tg{bit}"] = (trim >> bit) & 1
        out[f"xdut.xrf.tgb{bit}"] = 1 - ((trim >> bit) & 1)
    return out


# the selector's gates and inner nodes by the level shifter output (quadrant bit of q) that drives them
SELECTOR_BITS = {"xq.ga": 4, "xq.gb": 3, "xq.gg": 2, "xq.gxb": 2, "xq.gxg": 1, "xq.gzg": 1, "xq.gyg": 0,
                 "xq.gwg": 0, "x": 4, "z": 1, "y": 0, "w": 0}


def expected_steps(old, new):
    """The settled nodes that the decode moves between two loaded (word, trim) states: the class rule's
    cross-check. X returns to G4, Z to H1 and Y and W to H0, so they move with q4, q1 and q0."""
    q = quadrant_q(old[0]) ^ quadrant_q(new[0])
    b = fine_b(old[0]) ^ fine_b(new[0])
    trim = old[1] ^ new[1]
    out = {INSIDE + node for node, bit in SELECTOR_BITS.items() if (q >> bit) & 1}
    for bit in range(FINE_BITS):
        if (b >> bit) & 1:
            for bank in ("xba", "xbb"):
                for tap in "ab":
                    out |= {f"{INSIDE}xf.{bank}_ng{bit}{tap}", f"{INSIDE}xf.{bank}_n{bit}{tap}a",
                            f"{INSIDE}xf.{bank}_n{bit}{tap}b"}
    for bit in range(TRIM_BITS):
        if (trim >> bit) & 1:
            for array in range(1, 5):
                out |= {f"{INSIDE}xt{array}.g{bit}", f"{INSIDE}xt{array}.n{bit}a", f"{INSIDE}xt{array}.n{bit}b"}
    return out


def normal(name):
    """A vector's name as the post uses it. The drawn core's schematic keeps its bank and level shifter
    instances (xf.xba.n0aa, xf.xls4.x), its extraction is flat (xf.xba_n0aa, xf.xls4_x): the
    schematic's names are read as the flat core's."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        name = name[2:-1] + "#branch"
    return re.sub(r"\.xf\.(xb[ab]|xls\d)\.", r".xf.\1_", name)


def read_data(path):
    """{vector name: array} from a wrdata file; a repeated name (the scale) keeps its first column."""
    if not path.is_file():
        raise BenchError(f"waveform file missing: {path}")
    with path.open(errors="replace") as handle:
        header = handle.readline().split()
        if not header or normal(header[0]) != "time":
            raise BenchError(f"{path}: no header line starting with time (set wr_singlescale, wr_vecnames)")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: unreadable number ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise BenchError(f"{path}: {data.shape[1]} columns for {len(header)} names, or fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite values")
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(normal(name), data[:, index])
    t = columns["time"]
    if np.any(np.diff(t) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return columns


def need(columns, name):
    if name not in columns:
        raise BenchError(f"vector {name} missing from settle.data (save it in the deck)")
    return columns[name]


def rising_crossings(t, v, level):
    """Interpolated instants where v rises through level (level may be an array)."""
    above = v > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    d0 = (v - level)[index]
    d1 = (v - level)[index + 1]
    return t[index] + (t[index + 1] - t[index]) * (-d0) / (d1 - d0)


def settle_time(t, v, start, end, band):
    """Time from start after which v stays within band of v(end), over [start, end]."""
    final = float(np.interp(end, t, v))
    inside = (t > start) & (t < end)
    tw = np.concatenate(([start], t[inside], [end]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [final]))
    out = np.abs(vw - final) > band
    if not out.any():
        return 0.0
    last = int(np.flatnonzero(out)[-1])
    # back into the band between samples last and last + 1 (linear between them)
    d0 = abs(vw[last] - final) - band
    d1 = abs(vw[last + 1] - final) - band
    cross = tw[last] + (tw[last + 1] - tw[last]) * d0 / (d0 - d1) if d0 != d1 else tw[last + 1]
    return float(cross - start)


def node_class(before, after, vdd):
    """The class of a node at one strobe, from its level at the strobe and its settled level.

    The rule: a node steps when its settled level differs from its level at the strobe by more than
    half of VDD; every other node is only disturbed. The switch gates whose bit changes, the bank and
    trim channel nodes whose switch turns on or off, and the selector's inner nodes X, Y, Z, W whose
    return (G4, H0, H1) changes level all move between 0 V and VDD; the line nodes, X, Y, Z, W whose
    level stays, the trim channels on a word strobe and the gates and channels whose switch does not
    change come back to where they were.
    """
    return STEP if abs(after - before) > STEP_FRACTION * vdd else DISTURBED


def band_of(cls, before, after, vdd):
    """A stepping node is judged within 2% of its own step, a disturbed node within 2% of VDD."""
    return BAND_FRACTION * (abs(after - before) if cls == STEP else vdd)


def judge(t, v, start, end, vdd):
    """One node after one strobe: its class, band and settling time, by its level at start and at end."""
    before, after = float(np.interp(start, t, v)), float(np.interp(end, t, v))
    cls = node_class(before, after, vdd)
    band = band_of(cls, before, after, vdd)
    return Judgement(cls, band, settle_time(t, v, start, end, band), before, after)


def judge_strobes(columns, nodes, edges, ends):
    """[{node: Judgement}], one per strobe window [edge, end], VDD taken at the window's end."""
    t = columns["time"]
    out = []
    for start, end in zip(edges, ends):
        vdd = float(np.interp(end, t, columns["vdd"]))
        out.append({node: judge(t, columns[node], start, end, vdd) for node in nodes})
    return out


def worst_of(judged, cls=None, groups=None):
    """(time, strobe index from 1, node) of the slowest node over the strobes, of one class and groups
    if given; (0.0, 0, '') when none is judged there."""
    best = (0.0, 0, "")
    for k, strobe in enumerate(judged, 1):
        for node, j in strobe.items():
            if (cls is None or j.cls == cls) and (groups is None or group(node) in groups) and j.time > best[0]:
                best = (j.time, k, node)
    return best


def extremes(t, columns, nodes, edges, stop):
    """The nodes' lowest and highest voltages from the first strobe to stop, the window of strobe k
    running to the next strobe: {'min': (V, k from 1, node, time after strobe k), 'max': ...}."""
    if len(edges) == 0:
        raise BenchError("no strobe to take the line's extremes over")
    bounds = list(edges[1:]) + [stop]
    low, high = (np.inf, 0, "", 0.0), (-np.inf, 0, "", 0.0)
    for k, (start, end) in enumerate(zip(edges, bounds), 1):
        inside = (t >= start) & (t < end) if k < len(edges) else (t >= start) & (t <= end)
        if not inside.any():
            raise BenchError(f"no sample after strobe k{k}")
        tw = t[inside]
        for node in nodes:
            v = columns[node][inside]
            i, j = int(np.argmin(v)), int(np.argmax(v))
            if v[i] < low[0]:
                low = (float(v[i]), k, node, float(tw[i] - start))
            if v[j] > high[0]:
                high = (float(v[j]), k, node, float(tw[j] - start))
    return {"min": low, "max": high}


def strobe_at(edges, when):
    """The strobe whose window holds an instant: 0 before the first strobe (the reset state)."""
    return int(np.searchsorted(edges, when, side="right"))


def bits_at(columns, names, when, threshold):
    value = 0
    for name in names:
        value = (value << 1) | int(np.interp(when, columns["time"], columns[name]) > threshold)
    return value


def check_coverage(states):
    """The sequence (reset state first) must move every control both ways, and word[0] alone once."""
    missing = []
    pairs = list(zip(states[:-1], states[1:]))
    words = [(a[0], b[0]) for a, b in pairs]
    for boundary in BOUNDARIES:
        if boundary not in words:
            missing.append(f"word {boundary[0]} -> {boundary[1]}")
    if not any(a[0] ^ b[0] == 1 and a[1] == b[1] for a, b in pairs):
        missing.append("word[0] alone")
    for label, width, get in (("q", 5, lambda s: quadrant_q(s[0])),
                              ("b", FINE_BITS, lambda s: fine_b(s[0])),
                              ("t", TRIM_BITS, lambda s: s[1])):
        for bit in range(width):
            moves = {((get(a) >> bit) & 1, (get(b) >> bit) & 1) for a, b in pairs}
            for way in ((0, 1), (1, 0)):
                if way not in moves:
                    missing.append(f"{label}{bit} {way[0]} -> {way[1]}")
    if missing:
        raise BenchError("the strobe sequence does not move every control both ways: " + ", ".join(missing))


def reset_and_strobes(columns, vddl):
    """The release of rst_n (once) and every strobe's rising edge after it."""
    t = columns["time"]
    resets = rising_crossings(t, columns["rst_n"], vddl / 2)
    if resets.size != 1:
        raise BenchError(f"rst_n rises {resets.size} times; once expected")
    t_reset = float(resets[0])
    edges = rising_crossings(t, columns["strobe"], vddl / 2)
    return t_reset, edges[edges > t_reset]


def loaded_states(columns, vddl, edges):
    """(word, trim) after reset, then one per strobe read at its edge; the sequence must move every control."""
    t = columns["time"]
    states = [(RESET_WORD, RESET_TRIM)]
    for edge in edges:
        threshold = float(np.interp(edge, t, vddl)) / 2
        states.append((bits_at(columns, WORD_PORTS, edge, threshold),
                       bits_at(columns, TRIM_PORTS, edge, threshold)))
    check_coverage(states)
    return states


def wrong_outputs(columns, vdd, when, word, trim):
    """Level shifter outputs on the wrong side of VDD/2 at an instant, for a loaded state."""
    t = columns["time"]
    half = float(np.interp(when, t, vdd)) / 2
    return [node for node, level in expected_outputs(word, trim).items()
            if (float(np.interp(when, t, columns[node])) > half) != bool(level)]


def deck_devices(deck):
    """Every hv device of the composed deck, its terminals named as the post names the saved vectors."""
    return [(path, model, *(normal(node) for node in terminals), block)
            for path, model, *terminals, block in hv.hv_devices(deck)]


def in_window(columns, mask):
    return {name: wave[mask] for name, wave in columns.items() if name != "time"}


def device_peaks(columns, devices, mask):
    """{device: {'vgs', 'vgd', 'vds'}} over the samples in mask, source and drain by the bias at each
    sample (dumshift.devices.oriented); a terminal missing from the record fails."""
    return hv.largest_oriented(in_window(columns, mask), devices)


def peak_time(columns, device, key, mask):
    """The instant of a device's largest |key| over the samples in mask."""
    wave = np.broadcast_to(hv.oriented(in_window(columns, mask), device)[key], (int(mask.sum()),))
    return float(columns["time"][mask][int(np.argmax(wave))])


def plural(kind):
    return kind + ("es" if kind.endswith(("ch", "sh", "s", "x")) else "s")


def transition(states, k):
    (w0, t0), (w1, t1) = states[k - 1], states[k]
    return f"word {w0} -> {w1}, trim {t0} -> {t1}"


def class_comments(judged, states):
    """Comment lines: the slowest node of each class and of each group in it, the rule and its
    cross-check against the decode, and the slowest nodes."""
    comments = []
    for cls in (STEP, DISTURBED):
        count = sum(1 for strobe in judged for j in strobe.values() if j.cls == cls)
        time, k, node = worst_of(judged, cls)
        head = f"# class {cls} (band {BAND_TEXT[cls]}): {count} node-strobes"
        if count:
            comments.append(f"{head}, worst settle_ns={time * 1e9:.1f} ({node}) at strobe k{k} "
                            f"({transition(states, k)})")
        else:
            comments.append(head)
        for name, _ in GROUPS:
            n_group = sum(1 for strobe in judged for node, j in strobe.items()
                          if j.cls == cls and group(node) == name)
            if n_group:
                time, k, node = worst_of(judged, cls, (name,))
                head = f"#   {cls}, {name}s: {n_group} node-strobes, "
                comments.append(head + (f"worst settle_ns={time * 1e9:.1f} ({node}) at strobe k{k}" if node
                                        else "each within its band from the strobe on"))
    comments.append(f"# class rule: a node steps at a strobe when its settled level differs from its level "
                    f"at the strobe by more than {STEP_FRACTION:g} x VDD")
    disagree = []
    for k, strobe in enumerate(judged, 1):
        moved = expected_steps(states[k - 1], states[k])
        disagree += [f"k{k} {node}" for node in sorted(strobe) if (strobe[node].cls == STEP) != (node in moved)]
    total = sum(len(strobe) for strobe in judged)
    comments.append(f"# class rule against the decode: {len(disagree)} of {total} node-strobes disagree"
                    + (": " + ", ".join(disagree) if disagree else ""))
    per_node = {}
    for k, strobe in enumerate(judged, 1):
        for node, j in strobe.items():
            if j.time > per_node.get(node, (-1.0,))[0]:
                per_node[node] = (j.time, k, j.cls, j.band)
    for node, (time, k, cls, band) in sorted(per_node.items(), key=lambda item: -item[1][0])[:WORST_LISTED]:
        comments.append(f"# worst node {node}: settle_ns={time * 1e9:.1f} at strobe k{k} "
                        f"({cls}, band {band * 1e3:.1f} mV)")
    return comments


def device_comments(columns, devices, t_reset, edges, states):
    """(worst over the devices, comment lines): every device's largest VGS, VGD and VDS from the
    reset's release on, the largest of each kind with the strobe that makes it, and those of the
    supplies' ramp."""
    t = columns["time"]
    comments = []
    by_path = {device[0]: device for device in devices}
    operating = t >= t_reset
    voltages = device_peaks(columns, devices, operating)
    stress = hv.worst(voltages)

    def where(path, key):
        when = peak_time(columns, by_path[path], key, operating)
        k = strobe_at(edges, when)
        return when, k, when - (edges[k - 1] if k else t_reset)

    comments.append(f"# hv devices of {DECK}: {len(devices)} ({len(hv.distinct(devices))} distinct), from "
                    f"the reset's release at {t_reset * 1e9:.1f} ns to the end of the record; source and "
                    f"drain by the bias at each sample (the lower diffusion of an NMOS, the higher of a PMOS)")
    for key in ("vgs", "vgd", "vds"):
        value, path = stress[key]
        when, k, after = where(path, key)
        at = f"strobe k{k} ({transition(states, k)})" if k else "the reset state"
        comments.append(f"# largest {key} {value:.3f} V ({path}, {hv.kind(by_path[path])}) at "
                        f"{when * 1e9:.1f} ns, {after * 1e9:.1f} ns into {at}")
    kinds = hv.kind_figures(voltages, devices)
    for kind, (count, worst) in hv.kind_worst(voltages, devices).items():
        parts = []
        for key in ("vgs", "vgd", "vds"):
            value, path = worst[key]
            _, k, after = where(path, key)
            parts.append(f"{key} {value:.3f} V ({path}, k{k} +{after * 1e9:.1f} ns)")
        comments.append(f"# hv {plural(kind)} ({count}): " + ", ".join(parts))
    comments.extend(hv.device_lines(voltages, devices, "hv"))
    ramp = hv.worst(device_peaks(columns, devices, ~operating))
    comments.append("# during the supplies' ramp, before the reset's release: "
                    + ", ".join(f"{key} {ramp[key][0]:.3f} V ({ramp[key][1]})" for key in ("vgs", "vgd", "vds")))
    return stress, kinds, comments


def main():
    run_dir = runfolder.run_folder("settle_post")
    try:
        columns = read_data(run_dir / "settle.data")
        t = columns["time"]
        vdd, vddl = need(columns, "vdd"), need(columns, "vddl")
        idd, iddl = need(columns, "vdd#branch"), need(columns, "vddl#branch")
        for name in ["strobe", "rst_n"] + WORD_PORTS + TRIM_PORTS:
            need(columns, name)
        nodes = settled_nodes()
        for name in nodes + list(expected_outputs(0, 0)):
            need(columns, name)
        line = rfbench.line_nodes(INSIDE, PORTS)
        step_ns = float(np.max(np.diff(t))) * 1e9
        if step_ns > MAX_STEP_NS * 1.01:
            raise BenchError(f"largest time step {step_ns:.3f} ns is over {MAX_STEP_NS} ns; cap it in the deck")

        t_reset, edges = reset_and_strobes(columns, vddl)
        if edges.size < 2:
            raise BenchError(f"{edges.size} strobes after reset; two or more expected")
        t_stop = float(t[-1])
        if t_stop - edges[-1] < IDLE_MIN_NS * 1e-9:
            raise BenchError(f"idle stretch of {(t_stop - edges[-1]) * 1e9:.1f} ns after the last strobe, "
                             f"{IDLE_MIN_NS:.0f} ns needed")

        states = loaded_states(columns, vddl, edges)
        ends = np.concatenate((edges[1:] - GUARD_NS * 1e-9, [t_stop]))
        judged = judge_strobes(columns, nodes, edges, ends)
        low_high = extremes(t, columns, line, edges, t_stop)

        # per strobe: the decode, the slowest node of each class, the line's extremes
        comments, decode_errors = [], 0
        errors = wrong_outputs(columns, vdd, edges[0] - GUARD_NS * 1e-9, *states[0])
        decode_errors += len(errors)
        comments.append(f"# k0 reset {t_reset * 1e9:.1f} ns word {RESET_WORD:03d} trim {RESET_TRIM} "
                        f"q={quadrant_q(RESET_WORD):05b} b={fine_b(RESET_WORD):05b} t={RESET_TRIM:06b} "
                        f"decode_errors={len(errors)}" + (" wrong: " + " ".join(errors) if errors else ""))
        for k, (start, end, strobe) in enumerate(zip(edges, ends, judged), 1):
            word, trim = states[k]
            errors = wrong_outputs(columns, vdd, end, word, trim)
            decode_errors += len(errors)
            line_text = (f"# k{k} strobe {start * 1e9:.1f} ns word {word:03d} trim {trim} q={quadrant_q(word):05b} "
                         f"b={fine_b(word):05b} t={trim:06b} decode_errors={len(errors)}")
            if errors:
                line_text += " wrong: " + " ".join(errors)
            node = max(strobe, key=lambda n: strobe[n].time)
            line_text += f" settle_ns={strobe[node].time * 1e9:.1f} ({node})"
            for cls in (STEP, DISTURBED):
                members = [n for n in strobe if strobe[n].cls == cls]
                if members:
                    slow = max(members, key=lambda n: strobe[n].time)
                    line_text += f" {cls} {len(members)}: {strobe[slow].time * 1e9:.1f} ns ({slow})"
                else:
                    line_text += f" {cls} 0"
            inside = (t >= start) & (t <= end)
            lows = {n: float(np.min(columns[n][inside])) for n in line}
            lowest = min(lows, key=lows.get)
            line_text += f" line_low={lows[lowest]:.3f} V ({lowest})"
            comments.append(line_text)

        settle_max = worst_of(judged)[0]
        comments += class_comments(judged, states)

        # the line's extremes over the strobes (finding 43)
        for key, word in (("min", "lowest"), ("max", "highest")):
            value, k, node, after = low_high[key]
            comments.append(f"# line {word} {value:.3f} V at strobe k{k} ({transition(states, k)}), "
                            f"node {node}, {after * 1e9:.1f} ns after the strobe")

        # every hv device of the composed deck, the level shifters' included (finding 26)
        columns["0"] = np.zeros_like(t)
        stress, kinds, lines = device_comments(columns, deck_devices(run_dir / DECK), t_reset, edges, states)
        comments += lines

        window = t >= t_stop - IQ_NS * 1e-9
        current = np.abs(idd[window]) + np.abs(iddl[window])
        iq = float(np.trapezoid(current, t[window]) / (t[window][-1] - t[window][0]))
        iq_vdd = float(np.trapezoid(np.abs(idd[window]), t[window]) / (t[window][-1] - t[window][0]))
        comments.append(f"# idle current over the last {IQ_NS:.0f} ns: VDD {iq_vdd * 1e6:.5f} uA, "
                        f"VDDL {(iq - iq_vdd) * 1e6:.5f} uA")
        comments.append(f"# largest time step {step_ns:.3f} ns; {edges.size} strobes")
    except (OSError, BenchError, KeyError, MeasurementError) as error:
        fail(str(error))

    figures = [("settle_max_ns", settle_max * 1e9, 3), ("iq_ua", iq * 1e6, 6), ("decode_errors", decode_errors, 0),
               ("line_min_v", low_high["min"][0], 4), ("vgs_max_v", stress["vgs"][0], 4),
               ("vgd_max_v", stress["vgd"][0], 4), ("vds_max_v", stress["vds"][0], 4)]
    figures += [(name, value, 4) for name, value in kinds]
    if not all(np.isfinite(value) for _, value, _ in figures):
        fail("non-finite figure")
    for line_text in comments:
        print(line_text)
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}" if digits else f"{name} = {value:d}")


if __name__ == "__main__":
    main()
