#!/usr/bin/env python3
"""Output phase error per word loaded through the register, common offset removed."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np  # noqa: E402

from dumshift import F0_HZ, LSB_DEG, N_STATES, MeasurementError  # noqa: E402
from dumshift import runfolder  # noqa: E402
from dumshift.phase import wrap_deg  # noqa: E402
from dumshift.tone import fundamental, read_wrdata  # noqa: E402

MIN_PERIODS = 10                    # whole periods a settled window must hold
MAX_STEP_PERIODS = 1.0 / 20.0       # largest transient step accepted, in periods (see dumshift.tone)


def fail(message):
    runfolder.fail("function_post", message)


def read_words(path):
    """[(index, word)] from function_words.txt."""
    words = []
    for number, line, fields in runfolder.read_list(path, 2):
        try:
            index, word = int(fields[0]), int(fields[1])
        except ValueError as error:
            raise MeasurementError(f"{path}, line {number}: {line!r}: {error}") from error
        if not (index >= 0 and 0 <= word < N_STATES):
            raise MeasurementError(f"{path}, line {number}: {line!r}: out of range")
        words.append((index, word))
    if len(words) < 2:
        raise MeasurementError(f"{path}: {len(words)} words; the common offset needs two or more")
    if len({index for index, _ in words}) != len(words):
        raise MeasurementError(f"{path}: an index is listed twice")
    return words


def circular_errors(raw_deg):
    """Errors with the common offset removed, wrapped around their circular mean.

    Returns (errors, offset): raw = offset + error (mod 360), errors of mean zero.
    """
    raw = np.asarray(raw_deg, dtype=float)
    centre = np.degrees(np.angle(np.sum(np.exp(1j * np.radians(raw)))))
    deviation = wrap_deg(raw - centre)
    offset = centre + np.mean(deviation)
    return wrap_deg(raw - offset), float(wrap_deg(offset))


def main():
    run_dir = runfolder.run_folder("function_post")
    rows = []
    try:
        for index, word in read_words(run_dir / "function_words.txt"):
            path = run_dir / f"function_k{index}.data"
            t, src, out = read_wrdata(path, ["time", "v(src)", "v(rfout)"])
            periods = int(np.floor((t[-1] - t[0]) * F0_HZ + 1e-6))
            if periods < MIN_PERIODS:
                raise MeasurementError(f"{path.name}: window of {periods} whole periods, {MIN_PERIODS} needed")
            tone_src = fundamental(t, src, F0_HZ, periods)
            tone_out = fundamental(t, out, F0_HZ, periods)
            step = max(tone_src.max_step, tone_out.max_step)
            if step * F0_HZ > MAX_STEP_PERIODS:
                raise MeasurementError(
                    f"{path.name}: largest time step {step * 1e12:.2f} ps is over "
                    f"1/{1 / MAX_STEP_PERIODS:.0f} period; cap the transient step (tmax) in the deck")
            if tone_src.amplitude <= 0 or tone_out.amplitude <= 0:
                raise MeasurementError(f"{path.name}: no 2.4 GHz tone at the source or the output")
            phase = float(wrap_deg(tone_out.phase_deg - tone_src.phase_deg))
            rows.append((index, word, phase, tone_out.amplitude / tone_src.amplitude, periods))
    except (OSError, MeasurementError) as error:
        fail(str(error))

    raw = [wrap_deg(phase - word * LSB_DEG) for _, word, phase, _, _ in rows]
    errors, offset = circular_errors(raw)
    worst = float(np.max(np.abs(errors)))
    if not np.isfinite(worst):
        fail("non-finite phase error")
    for (index, word, phase, ratio, periods), error in zip(rows, errors):
        print(f"# k{index} word {word:03d} phase_deg={phase:.4f} ideal_deg={wrap_deg(word * LSB_DEG):.4f} "
              f"err_deg={error:.4f} gain_db={20 * np.log10(ratio):.4f} periods={periods}")
    print(f"# offset_deg={offset:.4f}: common offset removed")
    print(f"phase_err_max_deg = {worst:.6f}")


if __name__ == "__main__":
    main()
