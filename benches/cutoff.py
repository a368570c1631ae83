#!/usr/bin/env python3
"""MUDIF cutoff bench"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import smallsignal  # noqa: E402
import trimsearch  # noqa: E402

JUDGED_UA = (0, 20)


def farthest(cutoffs):
    """The cutoff farthest from the target in ratio."""
    worst_offset = measure.worst([trimsearch.offset(f3db) for f3db in cutoffs], "max")
    return next(f3db for f3db in cutoffs if trimsearch.offset(f3db) == worst_offset)


def main():
    smallsignal.configure(sys.argv[1:], "Cutoff and ripple at the searched trim code.")
    code = trimsearch.search()

    # Judge the searched code at the corner
    results = [trimsearch.response(f"corner_{photo}ua", photo, code) for photo in JUDGED_UA]
    f3db = farthest([f3db for f3db, _ in results])
    for photo, (value, ripple) in zip(JUDGED_UA, results):
        print(f"f3db_{photo}ua_mhz = {value / 1e6:.4f}")
        print(f"ripple_{photo}ua_db = {ripple:.4f}")
    print(f"f3db_mhz = {f3db / 1e6:.4f}")
    print(f"ripple_db = {measure.worst([ripple for _, ripple in results], 'max'):.4f}")

    # Reuse the search's own run where the corner is the search's conditions
    here = (float(os.environ.get("SIGNOFF_TEMP", "nan")), float(os.environ.get("SIGNOFF_VDD", "nan")))
    same = here == (trimsearch.CONDITIONS.temp, trimsearch.CONDITIONS.vdd)
    if same and trimsearch.FIRST_CODE in trimsearch.SEARCHED:
        untrimmed = trimsearch.SEARCHED[trimsearch.FIRST_CODE]
    else:
        untrimmed, _ = trimsearch.response("untrimmed", trimsearch.SEARCH_UA, trimsearch.FIRST_CODE)
    print(f"untrimmed_mhz = {untrimmed / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (smallsignal.RunError, measure.MeasureError) as error:
        print(f"cutoff bench failed: {error}", file=sys.stderr)
        sys.exit(1)
