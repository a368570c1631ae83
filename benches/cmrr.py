#!/usr/bin/env python3
"""CMRR bench: differential over common-to-differential transimpedance at 10 kHz, untrimmed."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import smallsignal  # noqa: E402

CODE = 4
FREQUENCY = "10k"


def main():
    circuit = smallsignal.held_channel("cmrr", 0, CODE, ac="ac 0.5")
    body = f"""{smallsignal.preamble()}
{circuit}
idiff 0 inn dc 0 ac 0.5 180
icommon 0 inn dc 0 ac 0
.control
set num_threads=1
op
ac lin 1 {FREQUENCY} {FREQUENCY}
let differential = mag(v(outp) - v(outn))
print differential
alter @idiff[acmag] = 0
alter @icommon[acmag] = 0.5
ac lin 1 {FREQUENCY} {FREQUENCY}
let common = mag(v(outp) - v(outn)) / 0.5
print common
.endc"""
    log = smallsignal.run("cmrr", body)
    values = {}
    for name in ("differential", "common"):
        found = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith(f"{name} =")]
        if len(found) != 1:
            raise measure.MeasureError(f"the cmrr run printed {len(found)} values of {name}")
        values[name] = float(found[0])
    if values["common"] <= 0:
        raise measure.MeasureError("the common-mode transimpedance is zero, so the run is not this circuit's")
    print(f"adiff_kohm = {values['differential'] / 1e3:.4f}")
    print(f"acm_ohm = {values['common']:.4f}")
    print(f"cmrr_db = {20 * math.log10(values['differential'] / values['common']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (smallsignal.RunError, measure.MeasureError) as error:
        print(f"cmrr bench failed: {error}", file=sys.stderr)
        sys.exit(1)
