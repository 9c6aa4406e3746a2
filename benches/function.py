#!/usr/bin/env python3
"""function: trim search on the RF path, then the whole circuit with the code loaded through the trim port."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import function_post  # noqa: E402
import rfbench  # noqa: E402
from dumshift import MeasurementError  # noqa: E402

DECK = Path(__file__).resolve().parent / "function.sp"


def main():
    try:
        env = rfbench.environment()
        run_dir = Path(env["dir"])
        probe_deck = rfbench.rf_deck(run_dir, env, "function: trim search on the dumshift RF path")
        session = rfbench.Session(probe_deck, run_dir, env["temp"])
        try:
            result, search_s = rfbench.search(session, env)
        finally:
            session.close()
        deck = rfbench.compose(DECK, run_dir, env, params={"code": result.code})
        log = rfbench.batch(deck, run_dir)
    except (OSError, rfbench.BenchError, MeasurementError) as error:
        rfbench.fail("function", error)
    for line in rfbench.search_comments(result, search_s):
        print(line)
    for line in log.splitlines():
        if line.startswith("# k"):
            print(line)
    print(f"trim_code = {result.code}")
    sys.stdout.flush()
    function_post.main()


if __name__ == "__main__":
    main()
