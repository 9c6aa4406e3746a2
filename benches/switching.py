#!/usr/bin/env python3
"""switching: trim search on the RF path, then a tone held through the strobes (benches/switching.sp)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import rfbench  # noqa: E402
import switching_post  # noqa: E402
from dumshift import MeasurementError  # noqa: E402

DECK = Path(__file__).resolve().parent / "switching.sp"


def main():
    try:
        env = rfbench.environment()
        run_dir = Path(env["dir"])
        probe_deck = rfbench.rf_deck(run_dir, env, "switching: trim search on the dumshift RF path")
        session = rfbench.Session(probe_deck, run_dir, env["temp"])
        try:
            result, search_s = rfbench.search(session, env)
        finally:
            session.close()
        deck = rfbench.compose(DECK, run_dir, env, params={"code": result.code})
        rfbench.batch(deck, run_dir)
    except (OSError, rfbench.BenchError, MeasurementError) as error:
        rfbench.fail("switching", error)
    for line in rfbench.search_comments(result, search_s):
        print(line)
    print(f"trim_code = {result.code}")
    sys.stdout.flush()
    switching_post.main()


if __name__ == "__main__":
    main()
