#!/usr/bin/env python3
"""temptable: the trim code searched at nominal supplies from -40 to 125 C at the three searched channels."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import rfbench  # noqa: E402
from dumshift import MeasurementError, trim  # noqa: E402
from dumshift.channel import CHANNEL_SEARCH_HZ, REFERENCE_C  # noqa: E402
from dumshift.inuse import offsets_against  # noqa: E402

TEMPS_C = (-40, -25, -10, 0, 10, 27, 45, 70, 85, 100, 110, 125)


def temp_tag(temp_c):
    return f"m{-temp_c}" if temp_c < 0 else f"{temp_c}"


def main():
    if os.environ.get("SIGNOFF_SEED"):
        rfbench.fail("temptable", "the table is characterised on the nominal draw; run it with --samples 0")
    if REFERENCE_C not in TEMPS_C:
        rfbench.fail("temptable", f"the reference {REFERENCE_C} C is not among the temperatures")
    found = {}
    try:
        env = rfbench.environment()
        run_dir = Path(env["dir"])
        deck = rfbench.rf_deck(run_dir, env, "temptable: the dumshift RF path between 50 ohm ports")
        session = rfbench.Session(deck, run_dir, env["temp"])
        try:
            start = time.monotonic()
            # one session: one draw at every temperature
            for temp in TEMPS_C:
                rfbench.to_conditions(session, rfbench.SEARCH_VDD, rfbench.SEARCH_VDDL, temp)
                for freq in CHANNEL_SEARCH_HZ:
                    found[(temp, freq)] = trim.search(lambda code, freq=freq: rfbench.s21_at_carrier(
                        session, trim.PROBE_WORDS, code, rfbench.SEARCH_VDDL, freq))
            seconds = time.monotonic() - start
        finally:
            session.close()
        offsets = {freq: offsets_against({temp: found[(temp, freq)].code for temp in TEMPS_C}, REFERENCE_C)
                   for freq in CHANNEL_SEARCH_HZ}
    except (OSError, rfbench.BenchError, MeasurementError) as error:
        rfbench.fail("temptable", error)

    print(f"# trim code searched at {rfbench.SEARCH_VDD} V, {rfbench.SEARCH_VDDL} V, {env['corner']}, "
          f"nominal draw: {len(found)} searches, {seconds:.1f} s")
    print("# temp C  GHz     code  offset  boundary steps (deg)    worst (deg)")
    for temp in TEMPS_C:
        for freq in CHANNEL_SEARCH_HZ:
            result = found[(temp, freq)]
            print(f"# {temp:6d}  {freq / 1e9:.4f}  {result.code:4d}  {offsets[freq][temp]:+6d}  "
                  + " ".join(f"{step:6.3f}" for step in result.steps_deg) + f"    {result.worst_deg:.3f}")
    for temp in TEMPS_C:
        for freq in CHANNEL_SEARCH_HZ:
            result, tag = found[(temp, freq)], f"{temp_tag(temp)}_{rfbench.channel_tag(freq)}"
            print(f"code_{tag} = {result.code}")
            print(f"offset_{tag} = {offsets[freq][temp]}")
            for (lower, upper), step in zip(trim.PAIRS, result.steps_deg):
                print(f"step_{tag}_{lower}_{upper}_deg = {step:.6f}")
            print(f"worst_{tag}_deg = {result.worst_deg:.6f}")


if __name__ == "__main__":
    main()
