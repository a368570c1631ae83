#!/usr/bin/env python3
"""Cutoff bench: trim search at 27 C and 1.5 V, then the cutoff and ripple at the corner."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import smallsignal  # noqa: E402

TARGET_HZ = 5.0e6
RIPPLE_EDGE = 1.16748
SEARCH_UA = 10
JUDGED_UA = (0, 20)
UNTRIMMED_CODE = 4
SEARCH = ".temp 27\n.param vdd=1.5"


def response(name, photo_ua, code, overrides=""):
    """Return (f3db, ripple) of the transimpedance, from a held operating point."""
    circuit = smallsignal.held_channel(name, photo_ua, code, ac="ac 1")
    data = f"{name}.txt"
    body = f"""{smallsignal.preamble(overrides)}
{circuit}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 1k 100meg
let transimpedance = v(outp) - v(outn)
wrdata {data} transimpedance
.endc"""
    smallsignal.run(name, body)
    columns = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], data), ["frequency", "transimpedance"])
    frequency, gain = columns["frequency"], np.abs(columns["transimpedance"])
    f3db = measure.cutoff_3db(frequency, gain)
    ripple = measure.passband_ripple_db(frequency, gain, f3db / RIPPLE_EDGE)
    print(f"{name}: code {code}, {photo_ua} uA: {f3db / 1e6:.3f} MHz, ripple {ripple:.3f} dB", file=sys.stderr)
    return f3db, ripple


def nearer(low, high):
    """The code of the two bracketing results whose cutoff lies nearer the target, in ratio."""
    (code_low, f_low), (code_high, f_high) = low, high
    return code_low if abs(math.log(f_low / TARGET_HZ)) <= abs(math.log(f_high / TARGET_HZ)) else code_high


def search():
    """Choose the code at 27 C and 1.5 V with the mid-range photocurrent."""
    found = {}

    def cutoff(code):
        if code not in found:
            found[code] = response(f"search_code{code}", SEARCH_UA, code, SEARCH)[0]
        return found[code]

    code = UNTRIMMED_CODE
    step = 1 if cutoff(code) < TARGET_HZ else -1
    while 0 <= code + step <= 7:
        after = code + step
        if (cutoff(after) - TARGET_HZ) * (cutoff(code) - TARGET_HZ) <= 0:
            return nearer(*sorted([(code, cutoff(code)), (after, cutoff(after))]))
        code = after
    return code


def main():
    code = search()
    print(f"code = {code}")

    results = [response(f"corner_{photo}ua", photo, code) for photo in JUDGED_UA]
    cutoffs = [f3db for f3db, _ in results]
    worst_offset = measure.worst([abs(math.log(f3db / TARGET_HZ)) for f3db in cutoffs], "max")
    f3db = next(value for value in cutoffs if abs(math.log(value / TARGET_HZ)) == worst_offset)
    for photo, (value, ripple) in zip(JUDGED_UA, results):
        print(f"f3db_{photo}ua_mhz = {value / 1e6:.4f}")
        print(f"ripple_{photo}ua_db = {ripple:.4f}")
    print(f"f3db_mhz = {f3db / 1e6:.4f}")
    print(f"ripple_db = {measure.worst([ripple for _, ripple in results], 'max'):.4f}")

    untrimmed, _ = response("untrimmed", SEARCH_UA, UNTRIMMED_CODE)
    print(f"untrimmed_mhz = {untrimmed / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (smallsignal.RunError, measure.MeasureError) as error:
        print(f"cutoff bench failed: {error}", file=sys.stderr)
        sys.exit(1)
