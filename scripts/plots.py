#!/usr/bin/env python3
"""The datasheet's plots from the spec folder of a sign-off run of signoff/dumshift.toml."""

import argparse
import io
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

import p1db_post  # noqa: E402
import rfbench  # noqa: E402
import settle_post  # noqa: E402
from dumshift import F0_HZ, LSB_DEG, N_STATES, Z0_OHM, MeasurementError  # noqa: E402
from dumshift.phase import fit_phase, match_figures  # noqa: E402
from dumshift.touchstone import read_states  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot", "skew_cold")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red", "skew_cold": "tab:purple"}
WORD_COLOURS = {30: "tab:blue", 62: "tab:orange", 94: "tab:green", 126: "tab:red"}
SIZE_IN, DPI = (8.0, 5.0), 100          # 800 x 500 px
MAX_BYTES = 100_000
RL_ROW_DB = 9.0
# a recomputed figure must equal the one the bench printed, to its printed digits
TOLERANCE = {"rms7_err_deg": 2e-6, "p1db_min_dbm": 2e-6, "settle_max_ns": 2e-3}


class PlotError(Exception):
    pass


# RUN FOLDER

def corner_folders(spec, bench):
    """[(corner, folder)] of the bench's nominal corners in the run, in the lock's order."""
    found = [(corner, spec / bench / corner) for corner in CORNERS if (spec / bench / corner).is_dir()]
    if not found:
        raise PlotError(f"{spec / bench}: no corner folder ({', '.join(CORNERS)})")
    return found


def core_view(folder):
    """'extracted core' or 'schematic core', from the cells the run simulated."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: missing, the core's view is unknown")
    text = path.read_text(errors="replace")
    if re.search(r"^\* finecore, extracted\b", text, re.M):
        return "extracted core"
    if re.search(r"^\.subckt finecore\b", text, re.M | re.I):
        return "schematic core"
    raise PlotError(f"{path}: no finecore subcircuit")


def printed(path, name):
    """The figure `name = value` that a bench printed in its log."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(errors="replace"), re.M)
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} lines '{name} = ...', one expected")
    try:
        return float(values[0])
    except ValueError as error:
        raise PlotError(f"{path}: {name} = {values[0]!r} is not a number") from error


def agree(name, ours, theirs, where):
    if not abs(ours - theirs) <= TOLERANCE[name] * max(1.0, abs(theirs)):
        raise PlotError(f"{where}: {name} recomputed as {ours:.6f}, the bench printed {theirs:.6f}")


def views_label(views):
    return views.pop() if len(views) == 1 else "mixed core views: " + ", ".join(sorted(views))


def save(fig, path):
    """The figure as a PNG of an adaptive 256-colour palette, about a third of the full-colour size."""
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path} ({size // 1000} kB)")


# SPARAM

def sparam_runs(spec):
    runs = []
    for corner, folder in corner_folders(spec, "sparam"):
        s = read_states(folder, F0_HZ, N_STATES)
        fit = fit_phase(s[:, 1, 0])
        agree("rms7_err_deg", fit.rms_err_deg, printed(folder / "command.log", "rms7_err_deg"), folder)
        trim = int(printed(folder / "command.log", "trim_code"))
        runs.append((corner, trim, fit, match_figures(s), core_view(folder)))
    return runs


def plot_phase(runs, out):
    codes = np.arange(N_STATES)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True, height_ratios=(3, 2),
                                      layout="constrained")
    top.plot(codes, LSB_DEG * codes, color="0.6", lw=3, label="ideal, 2.8125 deg a word")
    for corner, trim, fit, _, _ in runs:
        top.plot(codes, fit.phase_deg - fit.offset_deg, ".-", ms=3, lw=0.8, color=COLOURS[corner],
                 label=f"{corner}, trim {trim}")
        bottom.plot(codes, fit.error_deg, ".-", ms=3, lw=0.8, color=COLOURS[corner],
                    label=f"{corner}: RMS {fit.rms_err_deg:.2f} deg\nsteps {fit.step_min_deg:.2f} "
                          f"to {fit.step_max_deg:.2f}")
    top.set_ylabel("phase, offset removed (deg)")
    top.set_yticks(np.arange(0, 361, 90))
    bottom.axhline(0, color="0.5", lw=0.6)
    bottom.set_ylabel("phase error (deg)")
    bottom.set_xlabel("word")
    bottom.set_xticks(np.arange(0, N_STATES + 1, 16))
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    fig.suptitle(f"Phase of S21 per word at 2.4 GHz: sparam bench, {views_label({r[4] for r in runs})}, "
                 "trim code from the bench's search", fontsize=9)
    save(fig, out)


def plot_match(runs, out):
    codes = np.arange(N_STATES)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True, layout="constrained")
    for corner, trim, _, match, _ in runs:
        top.plot(codes, match.s21_db, ".-", ms=3, lw=0.8, color=COLOURS[corner],
                 label=f"{corner}, trim {trim}\nworst {match.s21_min_db:.2f}, "
                       f"p-p {match.s21_pp_db:.2f}")
        bottom.plot(codes, np.minimum(match.rl_in_db, match.rl_out_db), ".-", ms=3, lw=0.8,
                    color=COLOURS[corner], label=f"{corner}: least {match.rl_min_db:.2f}")
    bottom.axhline(RL_ROW_DB, color="red", lw=0.8, ls="--", label="9 dB row")
    top.set_ylabel("S21 (dB)")
    bottom.set_ylabel("return loss, worse port (dB)")
    bottom.set_xlabel("word")
    bottom.set_xticks(np.arange(0, N_STATES + 1, 16))
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    fig.suptitle(f"S21 and return loss per word at 2.4 GHz, {Z0_OHM:.0f} ohm ports: sparam bench, "
                 f"{views_label({r[4] for r in runs})}", fontsize=9)
    save(fig, out)


# P1DB

def p1db_runs(spec):
    """[(corner, trim code, {word: compression fit}, core view)], each fit from the run's settled records."""
    runs = []
    for corner, folder in corner_folders(spec, "p1db"):
        levels = p1db_post.read_levels(folder / p1db_post.LEVELS)
        words = sorted({level.word for level in levels})
        missing = sorted(set(p1db_post.REQUIRED_WORDS) - set(words))
        if missing:
            raise PlotError(f"{folder}: no sweep of words {missing}")
        fits = {word: p1db_post.word_results(folder, levels, word)[0] for word in words}
        least = min(fit.p1db_in_dbm for fit in fits.values())
        agree("p1db_min_dbm", least, printed(folder / "command.log", "p1db_min_dbm"), folder)
        trim = int(printed(folder / "command.log", "trim_code"))
        runs.append((corner, trim, fits, core_view(folder)))
    return runs


def plot_p1db(runs, out):
    columns = 1 if len(runs) == 1 else 2
    rows = (len(runs) + columns - 1) // columns
    fig, axes = plt.subplots(rows, columns, figsize=SIZE_IN, sharex=True, sharey=True, squeeze=False)
    for ax, (corner, trim, fits, _) in zip(axes.flat, runs):
        for word, fit in fits.items():
            ax.plot(fit.pin_dbm, fit.gain_db - fit.gain_ss_db, "o-", ms=3, lw=0.9,
                    color=WORD_COLOURS.get(word), label=f"word {word}: {fit.p1db_in_dbm:.1f} dBm")
            ax.plot([fit.p1db_in_dbm], [-1.0], "x", ms=7, color=WORD_COLOURS.get(word))
        ax.axhline(-1.0, color="0.4", lw=0.7, ls="--")
        ax.axvline(0.0, color="red", lw=0.7, ls=":")
        ax.set_title(f"{corner}, trim {trim}", fontsize=8)
        ax.legend(fontsize=6.5, loc="lower left")
        ax.grid(alpha=0.3)
    for ax in axes.flat[len(runs):]:
        ax.set_visible(False)
    for ax in axes[-1]:
        ax.set_xlabel("available input power (dBm)")
    for ax in axes[:, 0]:
        ax.set_ylabel("gain change (dB)")
    fig.suptitle(f"Compression at 2.4 GHz, 10 pF into 50 ohm at each port, settled levels (row: 0 dBm at least)\n"
                 f"x: input 1 dB point; p1db bench, "
                 f"{views_label({r[3] for r in runs})}", fontsize=9)
    fig.tight_layout(rect=(0, 0, 1, 0.95))
    save(fig, out)


# SETTLE

def settle_run(spec, corner=None):
    """The record of the worst corner (or the one asked for): its slowest strobe and node, judged by the
    bench's own node classes and bands, and the slowest line node of that strobe."""
    folders = dict(corner_folders(spec, "settle"))
    if corner is None:
        corner = max(folders, key=lambda name: printed(folders[name] / "post.log", "settle_max_ns"))
    elif corner not in folders:
        raise PlotError(f"{spec / 'settle'}: no folder of corner {corner}")
    folder = folders[corner]
    try:
        columns = settle_post.read_data(folder / "settle.data")
        for name in ["vdd", "vddl", "strobe", "rst_n"] + settle_post.WORD_PORTS + settle_post.TRIM_PORTS:
            settle_post.need(columns, name)
        t = columns["time"]
        _, edges = settle_post.reset_and_strobes(columns, columns["vddl"])
        if edges.size < 1:
            raise PlotError(f"{folder / 'settle.data'}: no strobe after reset")
        states = settle_post.loaded_states(columns, columns["vddl"], edges)
        nodes = settle_post.settled_nodes()
        for name in nodes:
            settle_post.need(columns, name)
        ends = np.concatenate((edges[1:] - settle_post.GUARD_NS * 1e-9, [t[-1]]))
        judged = settle_post.judge_strobes(columns, nodes, edges, ends)
    except settle_post.BenchError as error:
        raise PlotError(f"{folder}: {error}") from error
    time, k, node = settle_post.worst_of(judged)
    agree("settle_max_ns", time * 1e9, printed(folder / "post.log", "settle_max_ns"), folder)
    strobe = judged[k - 1]
    # the slowest node of each class at that strobe, the slowest of all first
    shown = [node]
    for cls in (settle_post.STEP, settle_post.DISTURBED):
        members = [name for name in strobe if strobe[name].cls == cls and name != node]
        if members and strobe[node].cls != cls:
            shown.append(max(members, key=lambda name: strobe[name].time))
    return dict(corner=corner, view=core_view(folder), columns=columns, start=edges[k - 1], end=ends[k - 1],
                k=k, settle=time, shown=[(name, strobe[name]) for name in shown],
                words=(states[k - 1][0], states[k][0]))


def node_label(node):
    """A settled node by its block and bit, with its netlist name."""
    short = node.removeprefix(settle_post.INSIDE)
    rules = ((r"xf\.xb([ab])_ng(\d)[ab]", "bank {0} bit {1} gate"),
             (r"xf\.xb([ab])_n(\d)[ab][ab]", "bank {0} bit {1} switch node"),
             (r"xt(\d)\.g(\d)", "trim array {0} bit {1} gate"),
             (r"xt(\d)\.n(\d)[ab]", "trim array {0} bit {1} switch node"),
             (r"xq\.g(\w+)", "quadrant switch S{0} gate"),
             (r"xq\.(\w)", "quadsw node {0}"),
             (r"(m|f0|f1|rfin|rfout)", "line node {0}"))
    for pattern, text in rules:
        match = re.fullmatch(pattern, short)
        if match:
            return text.format(*(group.upper() for group in match.groups())) + f" ({short})"
    return short


def plot_settle(run, out):
    c, start, end = run["columns"], run["start"], run["end"]
    t = c["time"]
    window = (t >= start - 20e-9) & (t <= end)
    x = (t[window] - start) * 1e9
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True)
    top.plot(x, c["strobe"][window], color="0.5", lw=0.9, label="strobe")
    widest = 0.0
    for (name, judged), colour in zip(run["shown"], ("tab:blue", "tab:orange")):
        top.plot(x, c[name][window], color=colour, lw=0.9, label=node_label(name))
        bottom.plot(x, (c[name][window] - judged.after) * 1e3, color=colour, lw=0.9,
                    label=f"{node_label(name)}, {judged.cls}")
        band_text = f"{settle_post.BAND_TEXT[judged.cls]}: {judged.band * 1e3:.0f} mV"
        for sign in (1, -1):
            bottom.axhline(sign * judged.band * 1e3, color=colour, lw=0.7, ls="--",
                           label=band_text if sign > 0 else None)
        widest = max(widest, judged.band)
    line = rfbench.line_nodes(settle_post.INSIDE, settle_post.PORTS)
    lowest = min(line, key=lambda name: float(np.min(c[name][window])))
    wave = c[lowest][window]
    low = int(np.argmin(wave))
    top.plot([x[low]], [wave[low]], "v", color="tab:red", ms=5)
    top.annotate(f"line's lowest {wave[low]:.2f} V ({lowest.removeprefix(settle_post.INSIDE)})",
                 (x[low], wave[low]), xytext=(8, -4), textcoords="offset points", fontsize=8)
    settle_ns = run["settle"] * 1e9
    for ax in (top, bottom):
        ax.axvline(settle_ns, color="0.3", lw=0.7, ls=":")
        ax.grid(alpha=0.3)
    bottom.annotate(f"settled {settle_ns:.1f} ns", (settle_ns, 0), xytext=(6, 12), textcoords="offset points",
                    fontsize=8)
    bottom.set_ylim(-6 * widest * 1e3, 6 * widest * 1e3)
    top.set_ylabel("voltage (V)")
    top.legend(fontsize=7, loc="center right")
    bottom.set_ylabel("from final value (mV)")
    bottom.set_xlabel("time after the strobe (ns)")
    bottom.legend(fontsize=7, loc="upper right")
    fig.suptitle(f"Settling after the slowest strobe, k{run['k']} (word {run['words'][0]} to "
                 f"{run['words'][1]}): settle bench, {run['corner']}, whole circuit, {run['view']}", fontsize=9)
    fig.tight_layout()
    save(fig, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default=str(ROOT / "build/signoff/dumshift/spec"),
                        help="the spec folder of a sign-off run")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG files")
    parser.add_argument("--settle-corner", choices=CORNERS, help="default: the slowest corner of the run")
    args = parser.parse_args()
    spec, out = Path(args.spec), Path(args.out)
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec}: no such run folder")
        out.mkdir(parents=True, exist_ok=True)
        runs = sparam_runs(spec)
        plot_phase(runs, out / "sparam_phase.png")
        plot_match(runs, out / "sparam_match.png")
        plot_p1db(p1db_runs(spec), out / "p1db.png")
        plot_settle(settle_run(spec, args.settle_corner), out / "settle.png")
    except (OSError, PlotError, MeasurementError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
