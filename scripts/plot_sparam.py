#!/usr/bin/env python3
"""Phase error, S21 and return loss per code at 2.4 GHz from a sparam run folder."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from dumshift import F0_HZ, N_STATES  # noqa: E402
from dumshift.phase import fit_phase, match_figures  # noqa: E402
from dumshift.touchstone import read_states  # noqa: E402


def main():
    run_dir, out, caption = sys.argv[1], sys.argv[2], sys.argv[3]
    s = read_states(run_dir, F0_HZ, N_STATES)
    fit = fit_phase(s[:, 1, 0])
    match = match_figures(s)
    codes = range(N_STATES)
    fig, axes = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
    axes[0].bar(codes, fit.error_deg, color="tab:blue")
    axes[0].set_ylabel("phase error (deg)")
    axes[0].set_title(f"RMS {fit.rms_err_deg:.2f} deg, steps {fit.step_min_deg:.2f} to "
                      f"{fit.step_max_deg:.2f} deg", fontsize=9)
    axes[1].plot(codes, match.s21_db, "o-", ms=3)
    axes[1].set_ylabel("S21 (dB)")
    axes[2].plot(codes, match.rl_in_db, "o-", ms=3, label="input")
    axes[2].plot(codes, match.rl_out_db, "s-", ms=3, label="output")
    axes[2].axhline(9, color="red", lw=0.8, ls="--", label="9 dB row")
    axes[2].set_ylabel("return loss (dB)")
    axes[2].set_xlabel("code (word)")
    axes[2].legend(fontsize=8)
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.suptitle(caption, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
