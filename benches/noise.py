#!/usr/bin/env python3
"""MUDIF noise bench"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import smallsignal  # noqa: E402
import trimsearch  # noqa: E402

BAND = (1e4, 5e6)
START = 1e3

# ngspice stops a decade sweep short of its end, so run 5% past the band
STOP = 1.05 * BAND[1]
PHOTO_UA = (0, 20)
ROLES = devices.ROLES + ["load", "bias", "cmloop", "drivers"]
KINDS = ("thermal", "flicker")

# The bench's 1 kOhm control and trim lines stand for the sequencer's drive, so they count
# with the drivers
CONTROL_LINES = ["rbias_en_in", "rfg_rst_in", "rclamp_in", "rtrim0", "rtrim1", "rtrim2"]

# Gate shot noise is white, so it counts with the thermal part
MOSFET_SOURCES = {"1overf": "flicker", "id": "thermal", "rd": "thermal", "rs": "thermal", "rg": "thermal",
                  "rbps": "thermal", "rbpd": "thermal", "rbpb": "thermal", "rbsb": "thermal", "rbdb": "thermal",
                  "igs": "thermal", "igd": "thermal", "igb": "thermal"}
RESISTOR_SOURCES = {"thermal": "thermal", "1overf": "flicker"}
MOSFET = re.compile(r"onoise\.m\.(?P<path>.+?)\.msky130_fd_pr__\w+?(?:\.(?P<source>\w+))?")
RESISTOR = re.compile(r"onoise_r\.(?P<path>.+?)(?:_(?P<source>thermal|1overf))?")
TOP_RESISTOR = re.compile(r"onoise_(?P<path>r\w+?)(?:_(?P<source>thermal|1overf))?")
OTHER = {"frequency", "inoise_spectrum", "onoise_spectrum"}


CORE_ROLES = {}


def role_of(path):
    """The role of the device at an instance path; a path that fits no role raises."""
    core = re.fullmatch(r"xdut\.xfilter\.xint[123]\.xcore\.(\w+)", path)
    if core:
        if not CORE_ROLES:
            CORE_ROLES.update(devices.core_roles(smallsignal.library()))
        if core[1] not in CORE_ROLES:
            raise measure.MeasureError(f"noise source at {path} is no kit device of the core")
        return CORE_ROLES[core[1]]
    for prefix, role in (("xdut.xload.", "load"), ("xdut.xbias.", "bias"), ("xdut.xcm.", "cmloop"), ("xdut.xdrv.", "drivers")):
        if path.startswith(prefix):
            return role
    if path in CONTROL_LINES:
        return "drivers"
    raise measure.MeasureError(f"noise source at {path} belongs to no role")


def classify(name):
    """(role, kind) of one noise vector; None for a device total or a spectrum, which the
    shares do not add."""
    if name in OTHER:
        return None
    for pattern, sources in ((MOSFET, MOSFET_SOURCES), (RESISTOR, RESISTOR_SOURCES), (TOP_RESISTOR, RESISTOR_SOURCES)):
        match = pattern.fullmatch(name)
        if not match:
            continue
        if match["source"] is None:
            role_of(match["path"])
            return None
        if match["source"] not in sources:
            raise measure.MeasureError(f"noise vector {name}: unknown source {match['source']}")
        return role_of(match["path"]), sources[match["source"]]
    raise measure.MeasureError(f"noise vector {name} is neither a MOSFET's nor a resistor's")


def shares(spectra):
    """Each role's share of the output noise power over the band, thermal and flicker apart."""
    frequency = spectra["frequency"]
    power = {(role, kind): 0.0 for role in ROLES for kind in KINDS}
    for name, density in spectra.items():
        key = classify(name)
        if key is not None:
            power[key] += measure.rms_noise(frequency, density, *BAND) ** 2
    total = measure.rms_noise(frequency, spectra["onoise_spectrum"], *BAND) ** 2
    listed = sum(power.values())
    if total <= 0 or abs(listed - total) > 1e-3 * total:
        raise measure.MeasureError(f"the noise sources add up to {listed:.4g} V^2, not the output's {total:.4g} V^2")
    return {key: value / total for key, value in power.items()}


def noise_at(photo_ua, code):
    name = f"noise_{photo_ua}ua"
    smallsignal.held_run(name, photo_ua, code, f"""noise v(outp,outn) ipd dec 40 {START:g} {STOP:g} 1
setplot noise1
write {name}.raw""", extra="* KLU gives wrong .noise results, so keep the sparse solver\n.options sparse")
    spectra = measure.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.raw"))
    for needed in OTHER:
        if needed not in spectra:
            raise measure.MeasureError(f"{name}.raw holds no {needed}")
    rms = measure.rms_noise(spectra["frequency"], spectra["inoise_spectrum"], *BAND)
    print(f"{name}: {rms * 1e9:.2f} nA rms", file=sys.stderr, flush=True)
    return rms, shares(spectra)


def main():
    smallsignal.configure(sys.argv[1:], "Input-referred noise at the searched trim code.")
    CORE_ROLES.update(devices.check_core(smallsignal.library()))
    code = trimsearch.search()
    results = {photo: noise_at(photo, code) for photo in PHOTO_UA}
    for photo, (rms, parts) in results.items():
        print(f"in_rms_{photo}ua_na = {rms * 1e9:.4f}")
        for (role, kind), share in parts.items():
            print(f"share_{role}_{kind}_{photo}ua = {share:.4f}")
    print(f"in_rms_na = {measure.worst([rms for rms, _ in results.values()], 'max') * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (smallsignal.RunError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
