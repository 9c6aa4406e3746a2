#!/usr/bin/env python3
"""Input-referred 1 dB compression point per word from the p1db records, each power from a settled record.

The run folder holds, per word, one record of the output from the operating
point (p1db_wWW.data: time and v(pout), the voltage across the 50 ohm load),
a staircase of ramped, held power levels; p1db_levels.txt lists every level:

    word  index  pin_dbm  hold_start_ns  end_ns

pin_dbm is the source's available power; the level holds it from
hold_start_ns to end_ns of the record. A level's output power is the
fundamental over the 10 periods that end at end_ns. Every level must be
settled: the fundamentals of its last two 10-period windows agree within
SETTLED_DB, both windows inside the hold, or the post fails and prints no
figure.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np  # noqa: E402

from dumshift import F0_HZ, N_STATES, Z0_OHM, MeasurementError  # noqa: E402
from dumshift import runfolder  # noqa: E402
from dumshift.compression import dbm_from_peak, input_p1db  # noqa: E402
from dumshift.tone import fundamental_until, read_wrdata  # noqa: E402

REQUIRED_WORDS = (30, 62, 94, 126)  # the four quadrant states with 6-bit fine code 15
PERIODS = 10                        # each window: 10 periods of the tone
SETTLED_DB = 0.05                   # the last two windows of a level agree within this (design review, finding 29)
MAX_STEP_PERIODS = 1.0 / 20.0       # largest transient step accepted, in periods (see dumshift.tone)
LEVELS = "p1db_levels.txt"
VECTORS = ["time", "v(pout)"]


def fail(message):
    runfolder.fail("p1db_post", message)


@dataclass
class Level:
    word: int
    index: int
    pin_dbm: float
    hold_start: float       # s
    end: float              # s


@dataclass
class Measured:
    level: Level
    pout_dbm: float         # the last window's fundamental into 50 ohm
    previous_dbm: float     # the window before it
    max_step: float         # largest time step in the two windows (s)

    @property
    def moved_db(self):
        return self.pout_dbm - self.previous_dbm

    @property
    def gain_db(self):
        return self.pout_dbm - self.level.pin_dbm


def read_levels(path):
    """[Level] from p1db_levels.txt, in the file's order."""
    levels, seen = [], set()
    for number, line, fields in runfolder.read_list(path, 5):
        try:
            level = Level(int(fields[0]), int(fields[1]), float(fields[2]),
                          float(fields[3]) * 1e-9, float(fields[4]) * 1e-9)
        except ValueError as error:
            raise MeasurementError(f"{path}, line {number}: {line!r}: {error}") from error
        if not (0 <= level.word < N_STATES and level.index >= 0 and np.isfinite(level.pin_dbm)
                and 0 <= level.hold_start < level.end):
            raise MeasurementError(f"{path}, line {number}: {line!r}: out of range")
        if (level.word, level.index) in seen:
            raise MeasurementError(f"{path}, line {number}: level {level.index} of word {level.word} is listed twice")
        seen.add((level.word, level.index))
        levels.append(level)
    return levels


def record_path(run_dir, word):
    """The record that holds a word's levels."""
    return Path(run_dir) / f"p1db_w{word:02d}.data"


def measure(t, v, level):
    """The level's last two 10-period windows (Measured). Raises MeasurementError if they do not
    both lie inside the level's hold."""
    period = 1.0 / F0_HZ
    if level.end - 2 * PERIODS * period < level.hold_start - 1e-6 * period:
        raise MeasurementError(
            f"word {level.word}, level {level.index} ({level.pin_dbm:.4f} dBm): held "
            f"{(level.end - level.hold_start) * F0_HZ:.2f} periods, under the two {PERIODS}-period windows")
    try:
        last = fundamental_until(t, v, F0_HZ, level.end, PERIODS)
        previous = fundamental_until(t, v, F0_HZ, level.end - PERIODS * period, PERIODS)
    except MeasurementError as error:
        raise MeasurementError(f"word {level.word}, level {level.index} ({level.pin_dbm:.4f} dBm): {error}") from error
    return Measured(level, float(dbm_from_peak(last.amplitude, Z0_OHM)),
                    float(dbm_from_peak(previous.amplitude, Z0_OHM)), max(last.max_step, previous.max_step))


def check(measured):
    """Raise MeasurementError unless the level is settled and finely stepped."""
    level = measured.level
    where = f"word {level.word}, level {level.index} ({level.pin_dbm:.4f} dBm)"
    if measured.max_step * F0_HZ > MAX_STEP_PERIODS:
        raise MeasurementError(
            f"{where}: largest time step {measured.max_step * 1e12:.2f} ps is over "
            f"1/{1 / MAX_STEP_PERIODS:.0f} period; cap the transient step (tmax) in the deck")
    if not abs(measured.moved_db) <= SETTLED_DB:
        raise MeasurementError(
            f"{where}: not settled: the last two {PERIODS}-period windows differ by {measured.moved_db:+.4f} dB "
            f"(at most {SETTLED_DB} dB), at {level.end * 1e9:.3f} ns")


def fit(measured):
    """The word's compression fit from its levels (compression.Compression)."""
    word = measured[0].level.word
    try:
        return input_p1db([m.level.pin_dbm for m in measured], [m.pout_dbm for m in measured])
    except MeasurementError as error:
        raise MeasurementError(f"word {word}: {error}") from error


def word_results(run_dir, levels, word):
    """(fit, [Measured]) of one word; every level checked."""
    ours = [level for level in levels if level.word == word]
    if not ours:
        raise MeasurementError(f"{LEVELS} lists no level of word {word}")
    t, v = read_wrdata(record_path(run_dir, word), VECTORS)
    measured = [measure(t, v, level) for level in ours]
    for m in measured:
        check(m)
    return fit(measured), measured


def main(required=REQUIRED_WORDS):
    run_dir = runfolder.run_folder("p1db_post")
    comments, results = [], {}
    try:
        levels = read_levels(run_dir / LEVELS)
        words = sorted({level.word for level in levels})
        missing = [word for word in required if word not in words]
        if missing:
            raise MeasurementError(f"{LEVELS} lists no level of words {missing}")
        for word in words:
            compression, measured = word_results(run_dir, levels, word)
            for m in measured:
                comments.append(
                    f"# w{word:02d} p{m.level.index:02d} pin_dbm={m.level.pin_dbm:.4f} "
                    f"pout_dbm={m.pout_dbm:.4f} gain_db={m.gain_db:.4f} "
                    f"compression_db={compression.gain_ss_db - m.gain_db:.4f} moved_db={m.moved_db:+.4f} "
                    f"held_ns={(m.level.end - m.level.hold_start) * 1e9:.3f} "
                    f"max_step_period={m.max_step * F0_HZ:.5f}")
            comments.append(f"# w{word:02d} gain_ss_db={compression.gain_ss_db:.4f} "
                            f"p1db_dbm={compression.p1db_in_dbm:.4f} between pin_dbm="
                            f"{compression.pin_dbm[compression.bracket[0]]:.4f} and "
                            f"{compression.pin_dbm[compression.bracket[1]]:.4f}")
            results[word] = compression.p1db_in_dbm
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
