#!/usr/bin/env python3
"""Phase and match figures at 2.4 GHz from the 128 Touchstone files of a sparam run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np  # noqa: E402

from dumshift import F0_HZ, LSB6_DEG, LSB_DEG, N_STATES, MeasurementError  # noqa: E402
from dumshift import runfolder  # noqa: E402
from dumshift.phase import fit_phase, match_figures, quadrant_deltas  # noqa: E402
from dumshift.touchstone import read_states  # noqa: E402

BOUNDARY_STEPS = (31, 63, 95)   # steps k -> k+1 where word[6:5] changes


def fail(message):
    runfolder.fail("sparam_post", message)


def carrier_figures(s):
    """The figures of the 128 states at 2.4 GHz from their S matrices: (figures, 7-bit fit, match)."""
    fit7 = fit_phase(s[:, 1, 0], LSB_DEG)
    fit6 = fit_phase(s[0::2, 1, 0], LSB6_DEG)
    deltas = quadrant_deltas(fit7.phase_deg)
    match = match_figures(s)
    figures = [
        ("step_min_deg", fit6.step_min_deg),
        ("step_max_deg", fit6.step_max_deg),
        ("rms_err_deg", fit6.rms_err_deg),
        ("step7_min_deg", fit7.step_min_deg),
        ("step7_max_deg", fit7.step_max_deg),
        ("rms7_err_deg", fit7.rms_err_deg),
        *((f"step_{k}_{k + 1}_deg", float(fit7.steps_deg[k])) for k in BOUNDARY_STEPS),
        *((f"delta_{q}_deg", float(delta)) for q, delta in enumerate(deltas, 1)),
        ("delta_spread_deg", float(np.ptp(deltas))),
        ("rl_min_db", match.rl_min_db),
        ("s21_min_db", match.s21_min_db),
        ("s21_pp_db", match.s21_pp_db),
    ]
    return figures, fit7, match


def main():
    run_dir = runfolder.run_folder("sparam_post")
    try:
        s = read_states(run_dir, F0_HZ, N_STATES)
        figures, fit7, match = carrier_figures(s)
    except (OSError, MeasurementError) as error:
        fail(str(error))

    bad = [name for name, value in figures if not np.isfinite(value)]
    if bad:
        fail(f"non-finite figures: {', '.join(bad)} (a port with S11 or S22 exactly 0, or S21 exactly 0)")

    for code in range(N_STATES):
        print(f"# state {code:03d} phase_deg={fit7.phase_deg[code]:.4f} s21_db={match.s21_db[code]:.4f} "
              f"rl_in_db={match.rl_in_db[code]:.4f} rl_out_db={match.rl_out_db[code]:.4f}")
    print(f"# offset_deg={fit7.offset_deg:.4f}: common offset removed from the 7-bit phase error")
    for name, value in figures:
        print(f"{name} = {value:.6f}")


if __name__ == "__main__":
    main()
