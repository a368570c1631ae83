#!/usr/bin/env python3
"""MUDIF common-mode rejection bench"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import smallsignal  # noqa: E402

CODE = 4
FREQUENCY = "10k"
# The holders pin the gates at DC, so the DC transimpedance is taken at 1 kHz, the sweep's
# start, where the passband is flat and the holders are open.
LOW_FREQUENCY = "1k"

# The photodiode source carries half of the differential current, and these two feed inn
INN_SOURCES = "idiff 0 inn dc 0 ac 0.5 180\nicommon 0 inn dc 0 ac 0"

# Nodes where a device's offset current can land, by their flat name in the bench, with a test
# source each; the output's test current returns the load's own
NODES = {"inp": "inp", "inn": "inn", "p2": "xdut.xfilter.p2", "n2": "xdut.xfilter.n2",
         "p3": "xdut.xfilter.p3", "n3": "xdut.xfilter.n3", "outp": "outp", "outn": "outn"}
RAILS = {"vdd", "vss", "vddc", "0"}
# The sense copies and diodes only move the CMFF gate, which every copy shares, so they add no
# differential offset
COMMON_ROLES = {"cmff_diodes_sense"}
PELGROM = re.compile(r"^\+?\s*sw_mm_vth0_sky130_fd_pr__(?P<model>\w+?)\s*=\s*(?P<value>\S+)", re.M)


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


def pelgrom(header_text, folder):
    """The kit's threshold mismatch coefficient of each device model in V um, from the global
    model file that the corner's header includes, times the header's mismatch factor."""
    includes = re.findall(r'(?m)^\.include\s+"?([^"\s]*models_global\.spice)"?', header_text)
    if len(includes) != 1:
        raise measure.MeasureError(f"the header includes {len(includes)} global model files, not one")
    factor = re.findall(r"(?m)^\.param\s+mismatch_factor\s*=\s*(\S+)", header_text)
    if len(factor) != 1:
        raise measure.MeasureError("the header sets no single mismatch_factor")
    path = includes[0] if os.path.isabs(includes[0]) else os.path.join(folder, includes[0])
    with open(path) as handle:
        found = {match["model"]: float(match["value"]) * float(factor[0]) for match in PELGROM.finditer(handle.read())}
    if not found:
        raise measure.MeasureError(f"{path} gives no threshold mismatch coefficient")
    return found


def contributors(parts, weights, coefficients):
    """Input-referred offset sigma in A of each role, and of all together.

    parts holds (role, model, w, l, gm, node) of every biased device, weights the transfer of
    a current at each node relative to the photocurrent's. A device's offset current is gm
    times the kit's sigma of V_T, A / sqrt(W L), and the devices are independent.
    """
    power = {}
    for role, model, width, length, gm, node in parts:
        if role in COMMON_ROLES:
            continue
        if node not in weights:
            raise measure.MeasureError(f"a {role} device lands on {node}, which has no weight")
        if model not in coefficients:
            raise measure.MeasureError(f"no mismatch coefficient for {model}")
        sigma = coefficients[model] / math.sqrt(width * length)
        power[role] = power.get(role, 0.0) + (weights[node] * gm * sigma) ** 2
    if not power:
        raise measure.MeasureError("no device adds to the offset")
    found = {role: math.sqrt(value) for role, value in power.items()}
    found["total"] = math.sqrt(sum(power.values()))
    return found


def device_parts(cells, top):
    """(role, model, w, l, gm name, node) of every biased core device of the channel."""
    parts = []
    for integrator in smallsignal.INTEGRATORS:
        path = devices.core_path(integrator)
        core = cells[devices.CORE]
        for name in devices.biased(cells, top, integrator):
            element = core.element(name)
            role = devices.role(element)
            drain, source = (netlist.resolve(cells, top, path, element.nodes[index]) for index in (0, 2))
            node = next((net for net in (drain, source) if net not in RAILS), None)
            model = element.model.replace("sky130_fd_pr__", "")
            try:
                width, length = float(element.params["w"]), float(element.params["l"])
            except (KeyError, ValueError):
                raise netlist.NetlistError(f"{name} gives no width or length") from None
            gm = f"@{devices.device(cells, f'xdut.xfilter.{integrator}.xcore', name)}[gm]"
            parts.append((role, model, width, length, gm, node))
    return parts


def main():
    smallsignal.configure(sys.argv[1:], "Untrimmed CMRR and dark offset of one mismatch sample.")
    cells = smallsignal.library()
    top = netlist.top_level(smallsignal.channel(0, CODE, awake=True))
    parts = device_parts(cells, top)
    gm_prints = "\n".join(f"print {gm}" for gm in dict.fromkeys(part[4] for part in parts))
    weight_runs = "\n".join(f"""alter @iweight_{label}[acmag] = 1
ac lin 1 {LOW_FREQUENCY} {LOW_FREQUENCY}
let weight_{label} = real(v(outp) - v(outn))
print weight_{label}
alter @iweight_{label}[acmag] = 0""" for label in NODES)
    test_sources = "\n".join(f"iweight_{label} 0 {net} dc 0 ac 0" for label, net in NODES.items())
    log = smallsignal.held_run("cmrr", 0, CODE, f"""let offset_volts = v(outp) - v(outn)
print offset_volts
{gm_prints}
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
print common
alter @icommon[acmag] = 0
{weight_runs}""", ac="ac 0.5", extra=INN_SOURCES + "\n" + test_sources)
    names = ["offset_volts", "low_real", "differential", "common"] + [f"weight_{label}" for label in NODES]
    values = smallsignal.printed(log, names + list(dict.fromkeys(part[4] for part in parts)), "cmrr")
    for name, value in figures(values).items():
        print(f"{name} = {value:.6g}")

    # Estimate the offset's spread from each role's devices
    header, _, folder = smallsignal.environment()
    coefficients = pelgrom(header.read_text(), str(folder))
    photo = values["weight_inp"]
    weights = {NODES[label]: values[f"weight_{label}"] / photo for label in NODES}
    sigmas = contributors([(role, model, width, length, abs(values[gm]), node)
                           for role, model, width, length, gm, node in parts], weights, coefficients)
    for role, sigma in sigmas.items():
        print(f"offset_sigma_{role}_na = {sigma * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (smallsignal.RunError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"cmrr bench failed: {error}", file=sys.stderr)
        sys.exit(1)
