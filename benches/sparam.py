#!/usr/bin/env python3
"""sparam: trim search, then the 128 states of the RF path from 2.2 to 2.7 GHz; on the nominal draw,
the temperature table's code at 2.4 GHz and the channels' codes at their own frequencies."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import rfbench  # noqa: E402
import sparam_post  # noqa: E402
from dumshift import F0_HZ, N_STATES, MeasurementError, inuse, sppoint, trim  # noqa: E402
from dumshift.channel import CHANNEL_SEARCH_HZ, channel_code, saturate, temperature_offset  # noqa: E402
from dumshift.touchstone import read_states, state_path  # noqa: E402

SWEEP = "sp lin 11 2.2e9 2.7e9 0"
CHANNELS_HZ = (2421000000, 2442000000, 2462000000, 2483500000)
TABLE_NAMES = ("step_min_deg", "step_max_deg", "rms_err_deg", "step7_min_deg", "step7_max_deg", "rms7_err_deg",
               "rl_min_db", "s21_min_db", "s21_pp_db")


def measure(session, env, code):
    vddl = float(env["vddl"])
    for word in range(N_STATES):
        rfbench.set_state(session, word, code, vddl)
        # ngspice's sp makes no Rbase, which wrs2p needs
        session.run([SWEEP, "let Rbase = 50", f"wrs2p {state_path('.', word).name}", "destroy all"])


def draw_check(session, env, result):
    """Probe the frozen code again at the search conditions: the same draw gives the same steps."""
    rfbench.to_search_conditions(session)
    again = trim.boundary_steps(rfbench.s21_at_carrier(session, trim.PROBE_WORDS, result.code,
                                                       rfbench.SEARCH_VDDL))
    rfbench.to_corner(session, env)
    return float(np.max(np.abs(again - result.steps_deg)))


def boundary_drift(session, env, result):
    """Each boundary step at the corner less its value at the search conditions, code frozen."""
    here = trim.boundary_steps(rfbench.s21_at_carrier(session, trim.PROBE_WORDS, result.code,
                                                      float(env["vddl"])))
    return here - result.steps_deg


def hz(freq):
    return int(round(freq))


def channel_searches(session, env, result):
    """The codes at the other searched channels, same session and draw: {Hz: TrimCode}, comments."""
    searched, lines = {hz(F0_HZ): result}, []
    for freq in CHANNEL_SEARCH_HZ[1:]:
        found, seconds = rfbench.search(session, env, freq)
        searched[hz(freq)] = found
        lines += rfbench.search_comments(found, seconds, freq)
    return searched, lines


def per_code_probes(session, env, searched):
    """Each searched code's neighbour at its channel, search conditions:
    {Hz: (neighbour, its steps, where they came from, move per code)}.

    A neighbour the search probed already is taken from its probes (same draw,
    conditions and frequency).
    """
    out, to_probe = {}, {}
    for freq, found in searched.items():
        other = inuse.neighbour_code(found.code)
        probed = dict(found.probes)
        if other in probed:
            out[freq] = (other, probed[other], "the search's probe")
        else:
            to_probe[freq] = other
    if to_probe:
        rfbench.to_search_conditions(session)
        for freq, other in to_probe.items():
            steps = trim.boundary_steps(rfbench.s21_at_carrier(session, trim.PROBE_WORDS, other,
                                                               rfbench.SEARCH_VDDL, freq))
            out[freq] = (other, steps, "probed")
        rfbench.to_corner(session, env)
    return {freq: (other, steps, source,
                   inuse.move_per_code(searched[freq].code, searched[freq].steps_deg, other, steps))
            for freq, (other, steps, source) in sorted(out.items())}


def codes_in_use(searched, offset):
    """{Hz: (channel's code, with the table's offset)} at 2.4 GHz and at each channel."""
    codes = {freq: found.code for freq, found in searched.items()}
    frozen = {hz(F0_HZ): codes[hz(F0_HZ)], **{freq: channel_code(freq, codes) for freq in CHANNELS_HZ}}
    return {freq: (code, saturate(code, offset)) for freq, code in frozen.items()}


def measure_points(session, env, needs):
    """S of the 128 states at each (code, Hz) needed: one operating point a word and code,
    one sweep through every frequency that code serves."""
    by_code = {}
    for code, freq in needs:
        by_code.setdefault(code, set()).add(freq)
    s = {need: np.empty((N_STATES, 2, 2), dtype=complex) for need in needs}
    vddl = float(env["vddl"])
    for code, freqs in sorted(by_code.items()):
        plan = sppoint.sweep(freqs)
        for word in range(N_STATES):
            points = rfbench.s_at_points(session, word, code, vddl, plan)
            for freq in freqs:
                s[(code, freq)][word] = points[freq]
    return s, by_code


def table_and_channels(session, env, result):
    """The nominal draw's added work, in the session: searches, probes and the states' S."""
    times = {}
    start = time.monotonic()
    searched, comments = channel_searches(session, env, result)
    times["channel searches at 2.442 and 2.4835 GHz"] = time.monotonic() - start
    start = time.monotonic()
    probes = per_code_probes(session, env, searched)
    times["boundary steps' move per code"] = time.monotonic() - start
    offset = temperature_offset(env["temp"])
    codes = codes_in_use(searched, offset)
    needs = {(frozen, freq) for freq, (frozen, _) in codes.items() if freq != hz(F0_HZ)}
    needs |= {(table, freq) for freq, (frozen, table) in codes.items() if table != frozen}
    start = time.monotonic()
    s, by_code = measure_points(session, env, needs)
    times[f"128 states at {len(by_code)} codes, {len(needs)} (code, frequency) pairs"] = time.monotonic() - start
    return dict(searched=searched, comments=comments, probes=probes, offset=offset, codes=codes, s=s,
                times=times)


def added_figures(run_dir, env, result, moved, added):
    """The table's and the channels' figures from the added work: (comments, figures)."""
    comments, figures = list(added["comments"]), []
    offset, codes, s = added["offset"], added["codes"], added["s"]
    f0 = hz(F0_HZ)
    frozen, table = codes[f0]
    comments.append(f"# temperature table: offset {offset:+d} at {env['temp']} C; "
                    f"code {frozen} at 2.4 GHz is {table} with it")
    if table == frozen:
        comments.append("# table at 2.4 GHz: the locked measurement (same code)")
        carrier = read_states(run_dir, F0_HZ, N_STATES)
        drift = moved
    else:
        carrier = s[(table, f0)]
        drift = inuse.state_boundary_steps(carrier) - result.steps_deg
    values = dict(sparam_post.carrier_figures(carrier)[0])
    figures += [("table_offset", offset), ("table_trim_code", table)]
    figures += [(f"table_{name}", values[name]) for name in TABLE_NAMES]
    figures += [(f"table_drift_{lower}_{upper}_deg", value) for (lower, upper), value in zip(trim.PAIRS, drift)]

    for freq in CHANNELS_HZ:
        tag = f"ch{rfbench.channel_tag(freq)}"
        frozen, table = codes[freq]
        how = "searched" if freq in added["searched"] else "interpolated"
        comments.append(f"# channel {freq / 1e9:.4f} GHz: code {frozen} ({how}), {table} with the table"
                        + (" (the same states)" if table == frozen else ""))
        for prefix, code in ((tag, frozen), (f"{tag}_table", table)):
            fig = inuse.channel_figures(s[(code, freq)])
            figures += [(f"{prefix}_trim_code", code), (f"{prefix}_rms7_err_deg", fig.rms7_err_deg),
                        (f"{prefix}_step7_min_deg", fig.step7_min_deg),
                        (f"{prefix}_step7_max_deg", fig.step7_max_deg),
                        (f"{prefix}_rl_min_db", fig.rl_min_db), (f"{prefix}_s21_min_db", fig.s21_min_db)]

    moves = []
    for freq, (other, steps, source, move) in added["probes"].items():
        tag = rfbench.channel_tag(freq)
        code = added["searched"][freq].code
        comments.append(f"# move per code at {freq / 1e9:.4f} GHz: code {code} to {other} ({source}), "
                        "steps " + " ".join(f"{x:.3f}" for x in steps) + " deg")
        figures += [(f"per_code_{tag}_{lower}_{upper}_deg", value) for (lower, upper), value in zip(trim.PAIRS, move)]
        moves.append(move)
    figures.append(("per_code_max_deg", inuse.largest_move(moves)))

    bad = [name for name, value in figures if not np.isfinite(value)]
    if bad:
        raise MeasurementError(f"non-finite figures: {', '.join(bad)}")
    comments += [f"# time, {what}: {seconds:.1f} s" for what, seconds in added["times"].items()]
    comments.append(f"# time, added work in all: {sum(added['times'].values()):.1f} s")
    return comments, figures


def main():
    try:
        env = rfbench.environment()
        run_dir = Path(env["dir"])
        deck = rfbench.rf_deck(run_dir, env, "sparam: the dumshift RF path between 50 ohm ports")
        session = rfbench.Session(deck, run_dir, env["temp"])
        try:
            result, search_s = rfbench.search(session, env)
            start = time.monotonic()
            measure(session, env, result.code)
            measure_s = time.monotonic() - start
            moved = boundary_drift(session, env, result)
            redraw = draw_check(session, env, result)
            # the channels and the temperature table on the nominal draw alone
            added = table_and_channels(session, env, result) if not os.environ.get("SIGNOFF_SEED") else None
        finally:
            session.close()
        if added is not None:
            added_lines, added_values = added_figures(run_dir, env, result, moved, added)
    except (OSError, rfbench.BenchError, MeasurementError) as error:
        rfbench.fail("sparam", error)
    for line in rfbench.search_comments(result, search_s):
        print(line)
    print(f"# measurement at {env['temp']} C, {env['vdd']} V, {env['vddl']} V: {measure_s:.1f} s "
          f"(search {100 * search_s / measure_s:.0f}% of it)")
    print(f"# draw check: code {result.code} probed again at the search conditions, "
          f"largest step difference {redraw:.2e} deg")
    if redraw > 1e-6:
        rfbench.fail("sparam", f"the measurement saw another draw than the search ({redraw:.3g} deg)")
    print(f"trim_code = {result.code}")
    for (lower, upper), value in zip(trim.PAIRS, moved):
        print(f"drift_{lower}_{upper}_deg = {value:.6f}")
    sys.stdout.flush()
    sparam_post.main()
    if added is not None:
        for line in added_lines:
            print(line)
        for name, value in added_values:
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")


if __name__ == "__main__":
    main()
