#!/usr/bin/env python3
"""MUDIF selectivity bench"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import smallsignal  # noqa: E402
import trimsearch  # noqa: E402

TONES = (1e6, 20e6)
WINDOW = (4e-6, 6e-6)
STOP = 6e-6
# a tone under this fraction of a record's largest value counts as missing
TONE_FLOOR = 1e-6

# 10 uA DC with two 2 uA tones, sensed by a 0 V source, and the matched dummy
SOURCES = """ipd 0 pdsense dc 10u sin(10u 2u 1meg 0 0 0)
itone 0 pdsense dc 0 sin(0 2u 20meg 0 0 0)
vpdsense pdsense inp 0
idarkp 0 inp dc 1n
cpd inp 0 2p
idarkn 0 inn dc 1n
cdummy inn 0 2p"""


def label(hertz):
    return f"{hertz / 1e6:g}mhz"


def figures(columns):
    """select_db and the gain at each tone, in dB, from the output and photocurrent records."""
    time = columns["time"]
    gains = []
    for index, frequency in enumerate(TONES):
        other = TONES[1 - index]
        output = measure.tone_amplitude(time, columns["output"], frequency, *WINDOW, other)
        source = measure.tone_amplitude(time, columns["photocurrent"], frequency, *WINDOW, other)
        for amplitude, record in ((output, "output"), (source, "photocurrent")):
            if amplitude <= TONE_FLOOR * abs(columns[record]).max():
                raise measure.MeasureError(f"no tone at {frequency:g} Hz in the {record} record")
        gains.append(output / source)
        print(f"func: tone at {frequency:g} Hz: output {output:.4g}, input {source:.4g}", file=sys.stderr)
    found = {"select_db": 20 * math.log10(gains[0] / gains[1])}
    for frequency, gain in zip(TONES, gains):
        found[f"gain_{label(frequency)}_db"] = 20 * math.log10(gain)
    return found


def main():
    smallsignal.configure(sys.argv[1:], "Selectivity at the searched trim code, sequencer co-simulated.")
    code = trimsearch.search()
    body = f"""{smallsignal.preamble()}
{smallsignal.sequenced_channel(code, SOURCES)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) i(vpdsense)
tran 0.5n {STOP:g} 0 1n
let output = v(outp) - v(outn)
let photocurrent = i(vpdsense)
wrdata func.txt output photocurrent
.endc"""
    smallsignal.run("func", body)
    columns = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "func.txt"), ["time", "output", "photocurrent"])
    for name, value in figures(columns).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (smallsignal.RunError, measure.MeasureError) as error:
        print(f"func bench failed: {error}", file=sys.stderr)
        sys.exit(1)
