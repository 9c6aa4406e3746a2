#!/usr/bin/env python3
"""switching: trim search on the RF path, then a tone held through the strobes (benches/switching.sp)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import rfbench  # noqa: E402
import switching_post  # noqa: E402

DECK = Path(__file__).resolve().parent / "switching.sp"


def main():
    result, _ = rfbench.searched_batch("switching", DECK)
    print(f"trim_code = {result.code}")
    sys.stdout.flush()
    switching_post.main()


if __name__ == "__main__":
    main()
