#!/usr/bin/env python3
"""function: trim search on the RF path, then the whole circuit with the code loaded through the trim port."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import function_post  # noqa: E402
import rfbench  # noqa: E402

DECK = Path(__file__).resolve().parent / "function.sp"


def main():
    result, log = rfbench.searched_batch("function", DECK)
    for line in log.splitlines():
        if line.startswith("# k"):
            print(line)
    print(f"trim_code = {result.code}")
    sys.stdout.flush()
    function_post.main()


if __name__ == "__main__":
    main()
