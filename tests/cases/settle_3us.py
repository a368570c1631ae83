#!/usr/bin/env python3
"""The held benches' settle of the whole channel with 20 uA at code 1, cut at the end of the
reset run (3 us): the channel's settle with no run to continue it. Code 1 is the code that the
trim search finds at the ff corners. Exits non-zero when the settle fails its bound."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import smallsignal  # noqa: E402

PHOTO_UA = 20
CODE = 1

if __name__ == "__main__":
    try:
        smallsignal.configure(sys.argv[1:], "The channel's settle cut at the end of the reset run.")
        smallsignal.settle_channel("settle_3us", PHOTO_UA, CODE, more_runs=0)
    except smallsignal.RunError as error:
        print(f"settle_3us failed: {error}", file=sys.stderr)
        sys.exit(1)
