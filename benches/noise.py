#!/usr/bin/env python3
"""Noise bench: input-referred noise of the channel from .noise, dark and at full scale."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import smallsignal  # noqa: E402

BAND = (1e4, 5e6)

# ngspice stops a decade sweep short of its end, so run 5% past the band; the shares
# then cover up to 5.25 MHz
STOP = 1.05 * BAND[1]
PHOTO_UA = (0, 20)
CODE = 4
GROUPS = [
    (r"xdut\.xfilter\.xint3\.xcore\.xm(oc|cc|sc)", "pair_c"),
    (r"xdut\.xfilter\.xint1\.", "int1"),
    (r"xdut\.xfilter\.xint2\.", "int2"),
    (r"xdut\.xfilter\.xint3\.", "int3"),
    (r"xdut\.xload\.", "load"),
    (r"xdut\.xbias\.", "bias"),
    (r"xdut\.xdrv\.", "drivers"),
]
DEVICE = re.compile(r"(?m)^onoise_total(?:\.m\.(\S+?\.msky130_\w+)|_r\.(\S+?\.r(?:body|head)))\s*=\s*(\S+)\s*$")


def group_of(device):
    for pattern, label in GROUPS:
        if re.match(pattern, device):
            return label
    raise measure.MeasureError(f"noise source {device} belongs to no group")


def shares(log):
    """Each group's share of the output noise power over the band."""
    power = {}
    for mosfet, resistor, value in DEVICE.findall(log):
        device = mosfet or resistor
        power[group_of(device)] = power.get(group_of(device), 0.0) + float(value) ** 2
    total = sum(power.values())
    if not power or total <= 0:
        raise measure.MeasureError("the noise run listed no device contributions")
    return {label: value / total for label, value in power.items()}


def noise_at(photo_ua):
    name = f"noise_{photo_ua}ua"
    circuit = smallsignal.held_channel(name, photo_ua, CODE, ac="ac 1")
    data = f"{name}.txt"
    body = f"""{smallsignal.preamble()}
{circuit}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(outp,outn) ipd dec 40 {BAND[0]:g} {STOP:g} 1
setplot noise1
wrdata {data} inoise_spectrum
setplot noise2
print all
.endc"""
    log = smallsignal.run(name, body)
    columns = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], data), ["frequency", "inoise_spectrum"])
    rms = measure.rms_noise(columns["frequency"], columns["inoise_spectrum"], *BAND)
    print(f"{name}: {rms * 1e9:.2f} nA rms", file=sys.stderr)
    return rms, shares(log)


def main():
    results = {photo: noise_at(photo) for photo in PHOTO_UA}
    for photo, (rms, parts) in results.items():
        print(f"in_rms_{photo}ua_na = {rms * 1e9:.4f}")
        for label, share in sorted(parts.items()):
            print(f"share_{label}_{photo}ua = {share:.4f}")
    print(f"in_rms_na = {measure.worst([rms for rms, _ in results.values()], 'max') * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (smallsignal.RunError, measure.MeasureError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
