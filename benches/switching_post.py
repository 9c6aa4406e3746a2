#!/usr/bin/env python3
"""RF switching time after each strobe of the switching bench, and the line's extremes with the tone held."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import drive  # noqa: E402
from dumshift import F0_HZ, MeasurementError, runfolder  # noqa: E402
from dumshift import switching as sw  # noqa: E402
from dumshift.tone import read_wrdata  # noqa: E402
from dumshift.word import FINE_BITS, fine_b, quadrant_q  # noqa: E402

LINE = ["rfin", "xdut.m", "xdut.f0", "xdut.f1", "rfout"]
INPUTS = [f"q{bit}" for bit in range(4, -1, -1)] + [f"b{bit}" for bit in range(FINE_BITS - 1, -1, -1)]
GUARD_NS = 1.0                      # a strobe's span ends this long before the next strobe's edge
CHECK_NS = 5.0                      # the inputs are read this long before and after each strobe
MAX_STEP_PERIODS = 1.0 / 20.0       # largest transient step accepted, in periods (see dumshift.tone)


def fail(message):
    runfolder.fail("switching_post", message)


def levels(columns, when):
    """The shifter inputs' logic levels at an instant, as the decode's (q, b)."""
    t = columns["time"]
    half = float(np.interp(when, t, columns["vddl"])) / 2
    bits = [int(np.interp(when, t, columns[name]) > half) for name in INPUTS]
    q = int("".join(map(str, bits[:5])), 2)
    b = int("".join(map(str, bits[5:])), 2)
    return q, b


def main():
    run_dir = runfolder.run_folder("switching_post")
    comments, times = [], []
    try:
        names = ["time", "src", "pout"] + LINE + INPUTS + ["vddl"]
        columns = dict(zip(names, read_wrdata(run_dir / "switching.data", [f"v({n})" if n != "time" else n
                                                                         for n in names])))
        t = columns["time"]
        step = float(np.max(np.diff(t)))
        if step * F0_HZ > MAX_STEP_PERIODS * 1.001:
            raise MeasurementError(f"largest time step {step * 1e12:.2f} ps is over 1/{1 / MAX_STEP_PERIODS:.0f} "
                                   f"period; cap the transient step (tmax) in the deck")
        strobes = [s * 1e-9 for s in drive.switching_strobes()]
        ends = strobes[1:] + [strobes[-1] + drive.SWITCHING_PERIOD_NS * 1e-9]
        if t[-1] < ends[-1] - 1e-12:
            raise MeasurementError(f"the record ends at {t[-1] * 1e9:.1f} ns, before {ends[-1] * 1e9:.1f} ns")
        words = drive.SWITCHING_WORDS
        line = np.min([columns[n] for n in LINE], axis=0), np.max([columns[n] for n in LINE], axis=0)
        for k, (start, end) in enumerate(zip(strobes, ends), start=1):
            before, after = words[k - 1], words[k]
            for when, word in ((start - CHECK_NS * 1e-9, before), (start + CHECK_NS * 1e-9, after)):
                if levels(columns, when) != (quadrant_q(word), fine_b(word)):
                    raise MeasurementError(f"strobe k{k}: the drive at {when * 1e9:.1f} ns is not word {word}'s "
                                           f"decode (benches/switching_drive.spice against benches/drive.py)")
            stop = end - GUARD_NS * 1e-9 if k < len(strobes) else min(end, float(t[-1]))
            period_ends, gains = sw.envelope(t, columns["src"], columns["pout"], start, stop, F0_HZ)
            result = sw.switching_time(period_ends, gains)
            inside = (t >= start) & (t <= stop)
            low = int(np.argmin(np.where(inside, line[0], np.inf)))
            high = int(np.argmax(np.where(inside, line[1], -np.inf)))
            times.append(result.time_s)
            comments.append(
                f"# k{k} strobe {start * 1e9:.0f} ns word {before:03d} -> {after:03d}: "
                f"switching_ns={result.time_s * 1e9:.1f} settled gain {result.gain_db:.3f} dB phase "
                f"{result.phase_deg:.2f} deg (last windows within {result.settled_deg:.4f} deg, "
                f"{result.settled_db:.4f} dB); excursion up to {result.worst_deg:.1f} deg, {result.worst_db:.2f} dB; "
                f"line {line[0][low]:.3f} V at {(t[low] - start) * 1e9:.1f} ns to {line[1][high]:.3f} V "
                f"at {(t[high] - start) * 1e9:.1f} ns")
        comments.append(f"# tone at the source's -10 dBm, output at the 50 ohm load; band {sw.PHASE_TOL_DEG} deg, "
                        f"{sw.AMP_TOL_DB} dB; largest step {step * 1e12:.2f} ps")
    except (OSError, MeasurementError) as error:
        fail(str(error))
    worst = max(times)
    if not np.isfinite(worst):
        fail("non-finite switching time")
    for line_text in comments:
        print(line_text)
    for k, value in enumerate(times, start=1):
        print(f"switch_k{k}_ns = {value * 1e9:.3f}")
    print(f"switch_max_ns = {worst * 1e9:.3f}")


if __name__ == "__main__":
    main()
