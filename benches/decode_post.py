#!/usr/bin/env python3
"""Post script of the decode bench: every level shifter output against the decode table after each strobe."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import drive  # noqa: E402
import settle_post  # noqa: E402
from settle_post import BenchError, expected_outputs, read_data  # noqa: E402
from dumshift import MeasurementError, runfolder  # noqa: E402

GUARD_NS = 10.0      # an output is read this long before the next strobe
LAST_NS = 40.0       # the last state needs this long after its strobe
STROBES = len(drive.SETTLE_WORDS)


def fail(message):
    runfolder.fail("decode_post", message)


def need(columns, name):
    if name not in columns:
        raise BenchError(f"vector {name} missing from decode.data (save it in the deck)")
    return columns[name]


def main():
    run_dir = runfolder.run_folder("decode_post")
    try:
        columns = read_data(run_dir / "decode.data")
        t = columns["time"]
        vdd, vddl = need(columns, "vdd"), need(columns, "vddl")
        ports = ["strobe", "rst_n"] + settle_post.WORD_PORTS + settle_post.TRIM_PORTS
        for name in ports + list(expected_outputs(0, 0)):
            need(columns, name)

        t_reset, edges = settle_post.reset_and_strobes(columns, vddl)
        if edges.size != STROBES:
            raise BenchError(f"{edges.size} strobes after reset; {STROBES} expected")
        t_stop = float(t[-1])
        if t_stop - edges[-1] < LAST_NS * 1e-9:
            raise BenchError(f"the record ends {(t_stop - edges[-1]) * 1e9:.1f} ns after the last strobe, "
                             f"{LAST_NS:.0f} ns needed")
        states = settle_post.loaded_states(columns, vddl, edges)
        starts = np.concatenate(([t_reset], edges))
        reads = np.concatenate((edges - GUARD_NS * 1e-9, [t_stop]))

        comments, decode_errors = [], 0
        for k, (start, read, (word, trim)) in enumerate(zip(starts, reads, states)):
            wrong = settle_post.wrong_outputs(columns, vdd, read, word, trim)
            decode_errors += len(wrong)
            line = (f"# k{k} {'reset' if k == 0 else 'strobe'} {start * 1e9:.1f} ns word {word:03d} trim {trim} "
                    f"read at {read * 1e9:.1f} ns decode_errors={len(wrong)}")
            comments.append(line + (" wrong: " + " ".join(wrong) if wrong else ""))
    except (OSError, BenchError, KeyError, MeasurementError) as error:
        fail(str(error))

    for line in comments:
        print(line)
    print(f"decode_errors = {decode_errors}")


if __name__ == "__main__":
    main()
