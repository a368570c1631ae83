#!/usr/bin/env python3
"""MUDIF common-mode rejection bench"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import smallsignal  # noqa: E402

CODE = 4
FREQUENCY = "10k"
# The holders pin the gates at DC, so the DC transimpedance is taken at 1 kHz, the sweep's
# start, where the passband is flat and the holders are open.
LOW_FREQUENCY = "1k"

# The photodiode source carries half of the differential current, and these two feed inn
INN_SOURCES = "idiff 0 inn dc 0 ac 0.5 180\nicommon 0 inn dc 0 ac 0"


def figures(values):
    """CMRR, transimpedances and the input-referred dark offset from the printed values."""
    if values["common"] <= 0:
        raise measure.MeasureError("the common-mode transimpedance is zero, so the run is not this circuit's")
    if values["low_real"] <= 0:
        raise measure.MeasureError(f"the differential transimpedance at {LOW_FREQUENCY}Hz is not positive")
    return {
        "adiff_kohm": values["differential"] / 1e3,
        "acm_ohm": values["common"],
        "cmrr_db": 20 * math.log10(values["differential"] / values["common"]),
        "adc_kohm": values["low_real"] / 1e3,
        "offset_mv": values["offset_volts"] * 1e3,
        "offset_na": values["offset_volts"] / values["low_real"] * 1e9,
    }


def main():
    smallsignal.configure(sys.argv[1:], "Untrimmed CMRR and dark offset of one mismatch sample.")
    log = smallsignal.held_run("cmrr", 0, CODE, f"""let offset_volts = v(outp) - v(outn)
print offset_volts
ac lin 1 {LOW_FREQUENCY} {LOW_FREQUENCY}
let low_real = real(v(outp) - v(outn))
print low_real
ac lin 1 {FREQUENCY} {FREQUENCY}
let differential = mag(v(outp) - v(outn))
print differential
alter @idiff[acmag] = 0
alter @icommon[acmag] = 0.5
ac lin 1 {FREQUENCY} {FREQUENCY}
let common = mag(v(outp) - v(outn)) / 0.5
print common""", ac="ac 0.5", extra=INN_SOURCES)
    values = smallsignal.printed(log, ["offset_volts", "low_real", "differential", "common"], "cmrr")
    for name, value in figures(values).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (smallsignal.RunError, measure.MeasureError) as error:
        print(f"cmrr bench failed: {error}", file=sys.stderr)
        sys.exit(1)
