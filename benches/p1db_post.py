#!/usr/bin/env python3
"""Input-referred 1 dB compression point per word from the p1db sweep."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np  # noqa: E402

from dumshift import F0_HZ, N_STATES, Z0_OHM, MeasurementError  # noqa: E402
from dumshift import runfolder  # noqa: E402
from dumshift.compression import dbm_from_peak, input_p1db  # noqa: E402
from dumshift.tone import fundamental, read_wrdata  # noqa: E402

REQUIRED_WORDS = (30, 62, 94, 126)  # the four quadrant states with 6-bit fine code 15
PERIODS = 10                        # fundamental over the last 10 periods of each point
MAX_STEP_PERIODS = 1.0 / 20.0       # largest transient step accepted, in periods (see dumshift.tone)


def fail(message):
    runfolder.fail("p1db_post", message)


def read_points(path):
    """[(word, index, index text, pin_dbm)] from p1db_points.txt."""
    points = []
    for number, line, fields in runfolder.read_list(path, 3):
        try:
            word, index, pin = int(fields[0]), int(fields[1]), float(fields[2])
        except ValueError as error:
            raise MeasurementError(f"{path}, line {number}: {line!r}: {error}") from error
        if not (0 <= word < N_STATES and index >= 0 and np.isfinite(pin)):
            raise MeasurementError(f"{path}, line {number}: {line!r}: out of range")
        points.append((word, index, fields[1], pin))
    return points


def data_path(run_dir, word, index, index_text):
    """p1db_wWW_pKK.data, two digits each; the index as written in the list is accepted too."""
    names = dict.fromkeys([f"p1db_w{word:02d}_p{index:02d}.data", f"p1db_w{word:02d}_p{index_text}.data"])
    found = [run_dir / name for name in names if (run_dir / name).is_file()]
    if not found:
        raise FileNotFoundError(f"waveform file missing: {run_dir / next(iter(names))}")
    return found[0]


def main(required=REQUIRED_WORDS):
    run_dir = runfolder.run_folder("p1db_post")
    comments, results = [], {}
    try:
        points = read_points(run_dir / "p1db_points.txt")
        seen = set()
        for word, index, _, _ in points:
            if (word, index) in seen:
                raise MeasurementError(f"point {index} of word {word} is listed twice")
            seen.add((word, index))
        missing = [word for word in required if word not in {point[0] for point in points}]
        if missing:
            raise MeasurementError(f"p1db_points.txt lists no point of words {missing}")
        for word in sorted({point[0] for point in points}):
            sweep = [point for point in points if point[0] == word]
            pin, pout = [], []
            for _, index, index_text, pin_dbm in sweep:
                path = data_path(run_dir, word, index, index_text)
                t, v = read_wrdata(path, ["time", "v(rfout)"])
                tone = fundamental(t, v, F0_HZ, PERIODS)
                if tone.max_step * F0_HZ > MAX_STEP_PERIODS:
                    raise MeasurementError(
                        f"{path.name}: largest time step {tone.max_step * 1e12:.2f} ps is over "
                        f"1/{1 / MAX_STEP_PERIODS:.0f} period; cap the transient step (tmax) in the deck")
                pin.append(pin_dbm)
                pout.append(float(dbm_from_peak(tone.amplitude, Z0_OHM)))
                comments.append(f"# w{word:02d} p{index:02d} pin_dbm={pin_dbm:.4f} pout_dbm={pout[-1]:.4f} "
                                f"gain_db={pout[-1] - pin_dbm:.4f} max_step_period={tone.max_step * F0_HZ:.5f}")
            try:
                fit = input_p1db(pin, pout)
            except MeasurementError as error:
                raise MeasurementError(f"word {word}: {error}") from error
            comments.append(f"# w{word:02d} gain_ss_db={fit.gain_ss_db:.4f} p1db_dbm={fit.p1db_in_dbm:.4f} "
                            f"between pin_dbm={fit.pin_dbm[fit.bracket[0]]:.4f} and {fit.pin_dbm[fit.bracket[1]]:.4f}")
            results[word] = fit.p1db_in_dbm
    except (OSError, MeasurementError) as error:
        fail(str(error))

    figures = [(f"p1db_w{word:02d}_dbm", value) for word, value in sorted(results.items())]
    figures.append(("p1db_min_dbm", min(results.values())))
    if not all(np.isfinite(value) for _, value in figures):
        fail("non-finite figure")
    for line in comments:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.6f}")


if __name__ == "__main__":
    main()
