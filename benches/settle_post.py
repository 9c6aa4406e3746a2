#!/usr/bin/env python3
"""Post script of the settle bench: settling after each strobe, idle current, decode check, device voltages."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import rfbench  # noqa: E402
from dumshift import MeasurementError, runfolder  # noqa: E402
from dumshift.stress import largest_voltages  # noqa: E402
from dumshift.word import FINE_BITS, fine_b, quadrant_q  # noqa: E402

BAND_FRACTION = 0.02     # settling band: 2% of VDD (the architecture, section Budgets)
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


class BenchError(Exception):
    pass


def fail(message):
    runfolder.fail("settle_post", message)


def settled_nodes():
    """Every switch gate and channel node, quadsw's inner nodes and the line nodes."""
    switches = rfbench.hv_switches(INSIDE, PORTS)
    nodes = {node for _, *triple in switches for node in triple if node != "0"}
    return sorted(nodes | set(rfbench.line_nodes(INSIDE, PORTS)))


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


def normal(name):
    """A vector's name as the post uses it; the fine banks' schematic nodes (xf.xba.n0aa) as the flat core's."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        name = name[2:-1] + "#branch"
    return re.sub(r"\.xf\.(xb[ab])\.", r".xf.\1_", name)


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
        starts = np.concatenate(([t_reset], edges))
        ends = np.concatenate((edges - GUARD_NS * 1e-9, [t_stop]))

        comments, decode_errors = [], 0
        worst_per_node = {node: (0.0, 0) for node in nodes}
        settle_max = 0.0
        for k, (start, end, (word, trim)) in enumerate(zip(starts, ends, states)):
            vdd_end = float(np.interp(end, t, vdd))
            errors = wrong_outputs(columns, vdd, end, word, trim)
            decode_errors += len(errors)
            line = (f"# k{k} {'reset' if k == 0 else 'strobe'} {start * 1e9:.1f} ns word {word:03d} "
                    f"trim {trim} q={quadrant_q(word):05b} b={fine_b(word):05b} t={trim:06b} "
                    f"decode_errors={len(errors)}")
            if errors:
                line += " wrong: " + " ".join(errors)
            if k > 0:
                band = BAND_FRACTION * vdd_end
                times = {node: settle_time(t, columns[node], start, end, band) for node in nodes}
                node = max(times, key=times.get)
                line += f" settle_ns={times[node] * 1e9:.1f} ({node})"
                for name, value in times.items():
                    if value > worst_per_node[name][0]:
                        worst_per_node[name] = (value, k)
                settle_max = max(settle_max, times[node])
            comments.append(line)
        for node, (value, k) in sorted(worst_per_node.items(), key=lambda item: -item[1][0])[:WORST_LISTED]:
            comments.append(f"# worst node {node}: settle_ns={value * 1e9:.1f} at strobe k{k}")

        columns["0"] = np.zeros_like(t)
        switches = rfbench.hv_switches(INSIDE, PORTS)
        for _, *triple in switches:
            for name in triple:
                need(columns, name)
        stress = largest_voltages(columns, switches)
        comments.append(f"# largest device voltages over the record: vgd {stress['vgd'][0]:.3f} V "
                        f"({stress['vgd'][1]}), vgs {stress['vgs'][0]:.3f} V ({stress['vgs'][1]})")

        window = t >= t_stop - IQ_NS * 1e-9
        current = np.abs(idd[window]) + np.abs(iddl[window])
        iq = float(np.trapezoid(current, t[window]) / (t[window][-1] - t[window][0]))
        iq_vdd = float(np.trapezoid(np.abs(idd[window]), t[window]) / (t[window][-1] - t[window][0]))
        comments.append(f"# idle current over the last {IQ_NS:.0f} ns: VDD {iq_vdd * 1e6:.5f} uA, "
                        f"VDDL {(iq - iq_vdd) * 1e6:.5f} uA")
        comments.append(f"# largest time step {step_ns:.3f} ns; {edges.size} strobes; "
                        f"band {BAND_FRACTION * 100:.0f}% of VDD")
    except (OSError, BenchError, KeyError, MeasurementError) as error:
        fail(str(error))

    figures = [("settle_max_ns", settle_max * 1e9), ("iq_ua", iq * 1e6), ("decode_errors", decode_errors),
               ("vgd_max_v", stress["vgd"][0]), ("vgs_max_v", stress["vgs"][0])]
    if not all(np.isfinite(value) for _, value in figures):
        fail("non-finite figure")
    for line in comments:
        print(line)
    print(f"settle_max_ns = {settle_max * 1e9:.3f}")
    print(f"iq_ua = {iq * 1e6:.6f}")
    print(f"decode_errors = {decode_errors:d}")
    print(f"vgd_max_v = {stress['vgd'][0]:.4f}")
    print(f"vgs_max_v = {stress['vgs'][0]:.4f}")


if __name__ == "__main__":
    main()
