#!/usr/bin/env python3
"""Writes the logic drive of the settle, decode, function and switching benches from their strobe schedules."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "python"))

from dumshift.word import FINE_BITS, fine_b, quadrant_q  # noqa: E402
EDGE_NS = 0.2
HIGH = "{vddl}"

# settle: word and trim 5 ns ahead of each strobe, held to the next set-up
SETTLE_START_NS, SETTLE_PERIOD_NS, SETTLE_SETUP_NS = 700, 300, 5
SETTLE_WORDS = (31, 32, 31, 63, 64, 63, 95, 96, 95, 127, 0, 1)
SETTLE_TRIMS = (31, 32, 63, 0, 32, 32, 32, 32, 32, 32, 32, 32)
RESET_WORD, RESET_TRIM = 0, 32
WORD_BITS, TRIM_BITS = 7, 6

# decode: the settle sequence, strobes 50 ns apart once the supplies are up
DECODE_START_NS, DECODE_PERIOD_NS = 400, 50

# function: the word 2.0 ns ahead of each strobe and 2.0 ns after it,
# its complement from 10 ns ahead and again after the hold
FUNCTION_START_NS, FUNCTION_PERIOD_NS = 100, 270
FUNCTION_WORDS = (0, 43, 85, 127, 30)
FUNCTION_SETUP_NS, FUNCTION_HOLD_NS, FUNCTION_LEAD_NS = 2.0, 2.0, 10.0

# switching: the RF path alone, its decoded drive (the register's outputs) stepping
# at each strobe, 200 ns apart: the limit, the last two 10-period windows before the
# next strobe being the settled ones (a switching time past about 190 ns cannot pass)
# 127 -> 0 is the slowest of 63 -> 64, 64 -> 127 and 127 -> 0 at tt and slow_cold (design notes)
SWITCHING_WORDS = (127, 0)              # the state at the operating point, then the one strobe
SWITCHING_START_NS, SWITCHING_PERIOD_NS = 10, 200

STROBE_HIGH_NS = 10


def level(bit):
    return HIGH if bit else "0"


def pwl(name, node, start, changes):
    """A PWL source from its start level and (time in ns, level) changes, 0.2 ns edges."""
    lines = [f"{name} {node} 0 pwl(0 {start}"]
    now = start
    for time, value in changes:
        if value != now:
            lines.append(f"+ {time - EDGE_NS / 2:.1f}n {now} {time + EDGE_NS / 2:.1f}n {value}")
            now = value
    lines[-1] += ")"
    return lines


def settle(start=SETTLE_START_NS, period=SETTLE_PERIOD_NS, bench="settle"):
    strobes = [start + period * k for k in range(len(SETTLE_WORDS))]
    out = [f"* {bench} drive: complements into the kit inverters, written by benches/drive.py"]
    for bit in range(WORD_BITS - 1, -1, -1):
        changes = [(t - SETTLE_SETUP_NS, level(not (word >> bit) & 1)) for t, word in zip(strobes, SETTLE_WORDS)]
        out += pwl(f"VIw{bit}", f"iw{bit}", level(not (RESET_WORD >> bit) & 1), changes)
    for bit in range(TRIM_BITS - 1, -1, -1):
        changes = [(t - SETTLE_SETUP_NS, level(not (trim >> bit) & 1)) for t, trim in zip(strobes, SETTLE_TRIMS)]
        out += pwl(f"VIt{bit}", f"it{bit}", level(not (RESET_TRIM >> bit) & 1), changes)
    changes = []
    for t in strobes:
        changes += [(t, "0"), (t + STROBE_HIGH_NS, HIGH)]
    out += pwl("VIst", "ist", HIGH, changes)
    return out


def function():
    strobes = [FUNCTION_START_NS + FUNCTION_PERIOD_NS * k for k in range(len(FUNCTION_WORDS))]
    out = ["* function drive: word ports through 1 kohm, written by benches/drive.py"]
    for bit in range(WORD_BITS - 1, -1, -1):
        changes = []
        for t, word in zip(strobes, FUNCTION_WORDS):
            value = (word >> bit) & 1
            changes += [(t - FUNCTION_LEAD_NS, level(not value)), (t - FUNCTION_SETUP_NS, level(value)),
                        (t + FUNCTION_HOLD_NS, level(not value))]
        out += pwl(f"VDw{bit}", f"dw{bit}", level(not (FUNCTION_WORDS[0] >> bit) & 1), changes)
    return out


def switching_strobes():
    """The strobe instants (ns) of the switching bench, one a word after the first."""
    return [SWITCHING_START_NS + SWITCHING_PERIOD_NS * k for k in range(len(SWITCHING_WORDS) - 1)]


def switching():
    """The quadrant and bank drives (q4..q0, b4..b0) as complements into the kit inverters."""
    out = ["* switching drive: the decoded quadrant and bank levels, complements into the kit inverters,",
           "* written by benches/drive.py"]
    first, rest = SWITCHING_WORDS[0], SWITCHING_WORDS[1:]
    for name, width, decode in (("q", 5, quadrant_q), ("b", FINE_BITS, fine_b)):
        for bit in range(width - 1, -1, -1):
            changes = [(t, level(not (decode(word) >> bit) & 1)) for t, word in zip(switching_strobes(), rest)]
            out += pwl(f"VI{name}{bit}", f"i{name}{bit}", level(not (decode(first) >> bit) & 1), changes)
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=HERE)
    args = parser.parse_args()
    for name, lines in (("settle_drive.spice", settle()),
                        ("decode_drive.spice", settle(DECODE_START_NS, DECODE_PERIOD_NS, "decode")),
                        ("function_drive.spice", function()),
                        ("switching_drive.spice", switching())):
        (args.out / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
