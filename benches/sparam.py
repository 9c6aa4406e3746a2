#!/usr/bin/env python3
"""sparam: trim search, then the 128 states of the RF path from 2.2 to 2.7 GHz."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import rfbench  # noqa: E402
import sparam_post  # noqa: E402
from dumshift import N_STATES, MeasurementError, trim  # noqa: E402
from dumshift.touchstone import state_path  # noqa: E402

SWEEP = "sp lin 11 2.2e9 2.7e9 0"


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


def main():
    try:
        env = rfbench.environment()
        run_dir = Path(env["dir"])
        deck = rfbench.rf_deck(run_dir, env, "sparam: the dumshift RF path between 50 ohm ports")
        session = rfbench.Session(deck, run_dir)
        try:
            result, search_s = rfbench.search(session, env)
            start = time.monotonic()
            measure(session, env, result.code)
            measure_s = time.monotonic() - start
            moved = boundary_drift(session, env, result)
            redraw = draw_check(session, env, result)
        finally:
            session.close()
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


if __name__ == "__main__":
    main()
