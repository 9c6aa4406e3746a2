#!/usr/bin/env python3
"""Phase and match figures at 2.4 GHz from the 64 Touchstone files of a sparam run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np  # noqa: E402

from dumshift import F0_HZ, N_STATES, MeasurementError  # noqa: E402
from dumshift import runfolder  # noqa: E402
from dumshift.phase import fit_phase, match_figures  # noqa: E402
from dumshift.touchstone import read_states  # noqa: E402

BOUNDARY_STEPS = (15, 31, 47)   # steps k -> k+1 where word[5:4] changes


def fail(message):
    runfolder.fail("sparam_post", message)


def main():
    run_dir = runfolder.run_folder("sparam_post")
    try:
        s = read_states(run_dir, F0_HZ, N_STATES)
        fit = fit_phase(s[:, 1, 0])
        match = match_figures(s)
    except (OSError, MeasurementError) as error:
        fail(str(error))

    figures = [
        ("step_min_deg", fit.step_min_deg),
        ("step_max_deg", fit.step_max_deg),
        *((f"step_{k}_{k + 1}_deg", float(fit.steps_deg[k])) for k in BOUNDARY_STEPS),
        ("rms_err_deg", fit.rms_err_deg),
        ("rl_min_db", match.rl_min_db),
        ("s21_min_db", match.s21_min_db),
        ("s21_pp_db", match.s21_pp_db),
    ]
    bad = [name for name, value in figures if not np.isfinite(value)]
    if bad:
        fail(f"non-finite figures: {', '.join(bad)} (a port with S11 or S22 exactly 0, or S21 exactly 0)")

    for code in range(N_STATES):
        print(f"# state {code:02d} phase_deg={fit.phase_deg[code]:.4f} s21_db={match.s21_db[code]:.4f} "
              f"rl_in_db={match.rl_in_db[code]:.4f} rl_out_db={match.rl_out_db[code]:.4f}")
    print(f"# offset_deg={fit.offset_deg:.4f}: common offset removed from the phase error")
    for name, value in figures:
        print(f"{name} = {value:.6f}")


if __name__ == "__main__":
    main()
