#!/usr/bin/env python3
"""MUDIF wake bench"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import smallsignal  # noqa: E402
import trimsearch  # noqa: E402

PHOTO_UA = 20
ENABLE_AT = 500e-9
STOP = 5e-6
SETTLE_TOLERANCE = 0.01
LEVEL_WINDOW = 100e-9
# fgrst's edge lasts about 1.5 ns, and clamp falls one 20 ns cycle after it
EDGE_GUARD = 2e-9
INJECTION_DELAY = 15e-9
EXCURSION_WINDOW = 200e-9
# int1's common mode and the V_DS margins are judged over this long after the clamps open
RELEASE_WINDOW = 500e-9
# the device record is resampled at this step
DEVICE_STEP = 5e-9
LEVELS = {"fgi1": "xdut.vfgi1", "fgi2": "xdut.vfgi2", "fgo": "xdut.vfgo", "fgmp": "xdut.vfgmp"}
CLASSES = ("input", "output", "cmff", "loop")


def gate_node(integrator, gate):
    return f"xdut.xfilter.{integrator}.xcore.{gate}"


def gates():
    """(class, node, level, pair) of every floating gate; the two gates of a pair share its name."""
    found = []
    for integrator in smallsignal.INTEGRATORS:
        level = "fgi1" if integrator == "xint1" else "fgi2"
        found += [("input", gate_node(integrator, "fgip"), level, integrator),
                  ("input", gate_node(integrator, "fgin"), level, integrator),
                  ("output", gate_node(integrator, "fgop"), "fgo", integrator),
                  ("output", gate_node(integrator, "fgon"), "fgo", integrator),
                  ("cmff", gate_node(integrator, "fgm"), "fgmp", None)]
    found += [("loop", "xdut.xcm.fgc", "fgmp", "xcm"), ("loop", "xdut.xcm.fgr", "fgmp", "xcm")]
    return found


def signals():
    names = ["v(enable)", "output", "cm1", "supply", "v(bias_en)", "v(xdut.fgrst)", "v(xdut.clamp)", "v(ready)",
             "v(xdut.vcm)"]
    names += [f"v({node})" for node in LEVELS.values()]
    names += [f"v({node})" for _, node, _, _ in gates()]
    return names


def copy_width():
    """The width of one CMFF copy as the schematic draws it; every copy has the same."""
    schematic = netlist.parse((smallsignal.ROOT / "ip" / f"{devices.CORE}.spice").read_text())
    widths = {netlist.width(schematic[devices.CORE].element(name)) for name in devices.members(schematic, "cmff_copies")}
    if len(widths) != 1:
        raise netlist.NetlistError(f"the CMFF copies of the schematic have {len(widths)} widths, not one")
    return widths.pop()


def device_quantities(cells, top):
    """The device quantities that the bench records, by key, the vectors that they need saved,
    and the finger groups that it adds.

    Keys are ("margin", integrator, device) for V_DS less V_dsat, and ("id", integrator,
    device) for the channel current of each finger of a CMFF copy and of int1's input pair and
    sources. groups maps (role, integrator, index) to the fingers and summed width of a group.
    """
    quantities, saves, groups = {}, [], {}
    for integrator in smallsignal.INTEGRATORS:
        path = f"xdut.xfilter.{integrator}.xcore"
        roles = ["cmff_copies"] + (["input_pair", "input_sources"] if integrator == "xint1" else [])
        for role in roles:
            for index, (fingers, width) in enumerate(devices.groups(cells, top, integrator, role)):
                groups[(role, integrator, index)] = (fingers, width)
                for finger in fingers:
                    quantities[("id", integrator, finger)] = f"@{devices.device(cells, path, finger)}[id]"
                    saves.append(quantities[("id", integrator, finger)])
        for name in devices.biased(cells, top, integrator):
            device = devices.device(cells, path, name)
            # An extracted device may have drain and source swapped, so its V_DS comes
            # negative: judge its size
            quantities[("margin", integrator, name)] = f"abs(@{device}[vds]) - @{device}[vdsat]"
            saves += [f"@{device}[vds]", f"@{device}[vdsat]"]
    return quantities, list(dict.fromkeys(saves)), groups


def group_currents(record, groups, role, unit_width=None):
    """The current of each group of one role, in A, as a record over time.

    With unit_width the fingers' summed current is scaled from the group's width to one
    device's, so that an extracted layout reads like its schematic.
    """
    found = {}
    for (group_role, integrator, index), (fingers, width) in groups.items():
        if group_role != role:
            continue
        if width <= 0:
            raise measure.MeasureError(f"{role} group {index} of {integrator} has no width")
        total = sum(np.abs(record[("id", integrator, finger)]) for finger in fingers)
        found[(integrator, index)] = total * (unit_width / width if unit_width else 1.0)
    if not found:
        raise measure.MeasureError(f"no {role} group in the record")
    return found


def device_figures(device_time, record, groups, unit_width, release):
    """Figures from the device record: copy floor, int1's pair and sources, V_DS margins."""
    found = {}
    copies = group_currents(record, groups, "cmff_copies", unit_width)
    found["least_copy_ua"] = measure.worst({key: float(value[-1]) for key, value in copies.items()}, "min") * 1e6

    # Compare int1's input pair awake at 20 uA with its clamped, dark state
    before = release - EDGE_GUARD
    pair = group_currents(record, groups, "input_pair")
    sources = group_currents(record, groups, "input_sources")
    dark = np.mean([measure.value_at(device_time, value, before) for value in pair.values()])
    awake = np.mean([float(value[-1]) for value in pair.values()])
    found["pair1_dark_ua"] = dark * 1e6
    found["pair1_ua"] = awake * 1e6
    found["pair1_ratio"] = awake / dark
    found["least_source_ua"] = measure.worst({key: float(value[-1]) for key, value in sources.items()}, "min") * 1e6
    found["least_source_release_ua"] = measure.worst(
        {key: float(measure.window(device_time, value, release, release + RELEASE_WINDOW).min())
         for key, value in sources.items()}, "min") * 1e6

    # Judge the V_DS margins settled and just after the release
    margins = {key[1:]: value for key, value in record.items() if key[0] == "margin"}
    if not margins:
        raise measure.MeasureError("no V_DS margin in the record")
    settled = {key: float(value[-1]) for key, value in margins.items()}
    released = {key: float(measure.window(device_time, value, release, release + RELEASE_WINDOW).min())
                for key, value in margins.items()}
    found["vds_margin_mv"] = measure.worst(settled, "min") * 1e3
    found["vds_margin_release_mv"] = measure.worst(released, "min") * 1e3
    return found, min(settled, key=settled.get), min(released, key=released.get)


def figures(columns):
    """Every figure of the wake run from its record of nodes, levels and gates."""
    time = columns["time"]
    output = columns["output"]
    found = {}

    # Time the settling from the enable edge
    enable = columns["v(enable)"]
    start = measure.crossing_time(time, enable, 0.5 * (enable.max() + enable.min()), rising=True)
    found["settle_us"] = measure.settling_time(time, output, start, SETTLE_TOLERANCE) * 1e6

    # Sample the gates and levels just before the fall of fgrst
    # The fgrst edge couples into every level through its switches, so the gates are judged
    # against their levels just before the edge, and the edge's own step on each gate is
    # printed as its injection, read once the edge is over and before clamp falls.
    fall = measure.falling_edge(time, columns["v(xdut.fgrst)"])
    found["fgrst_fall"] = fall

    # Average the supply current over the 16 reset cycles, from bias_en's rise to fgrst's fall,
    # while the clamps hold the nodes and the bias's boost branches run
    rise = measure.rising_edge(time, columns["v(bias_en)"])
    if not rise < fall:
        raise measure.MeasureError(f"bias_en rises at {rise:g} s, not before fgrst falls at {fall:g} s")
    found["bias_en_rise"] = rise
    found["reset_supply_ua"] = measure.integral(time, columns["supply"], rise, fall) / (fall - rise) * 1e6
    before, after = fall - EDGE_GUARD, fall + INJECTION_DELAY
    for label, node in LEVELS.items():
        level = columns[f"v({node})"]
        at_fall = measure.value_at(time, level, before)
        found[f"{label}_fall"] = at_fall
        found[f"{label}_end"] = float(level[-1])
        found[f"level_error_{label}_mv"] = (at_fall - level[-1]) * 1e3
        found[f"level_motion_{label}_mv"] = measure.span(time, level, before - LEVEL_WINDOW, before) * 1e3
    errors = {kind: [] for kind in CLASSES}
    steps = {kind: [] for kind in CLASSES}
    pairs = {}
    for kind, node, level, pair in gates():
        volts = columns[f"v({node})"]
        errors[kind].append(abs(measure.value_at(time, volts, before) - found[f"{level}_fall"]))
        step = measure.value_at(time, volts, after) - measure.value_at(time, volts, before)
        steps[kind].append(abs(step))
        if pair is not None:
            pairs.setdefault((kind, pair), []).append(step)
    for kind in CLASSES:
        found[f"gate_error_{kind}_mv"] = measure.worst(errors[kind], "max") * 1e3
        found[f"injection_{kind}_mv"] = measure.worst(steps[kind], "max") * 1e3
        within = [abs(first - second) for (pair_kind, _), (first, second) in pairs.items() if pair_kind == kind]
        if within:
            found[f"injection_mismatch_{kind}_mv"] = measure.worst(within, "max") * 1e3

    # Compare vcm before the fall with its final value
    vcm = columns["v(xdut.vcm)"]
    found["vcm_end"] = float(vcm[-1])
    found["vcm_error_mv"] = measure.deviation(time, vcm, fall - LEVEL_WINDOW, fall, vcm[-1]) * 1e3
    excursion = measure.window(time, vcm, fall - EXCURSION_WINDOW, fall)
    found["vcm_high"] = float(excursion.max())
    found["vcm_low"] = float(excursion.min())
    found["vcm_excursion_mv"] = measure.deviation(time, vcm, fall - EXCURSION_WINDOW, fall, vcm[-1]) * 1e3

    # Follow int1's common mode from its clamped value through the release
    release = measure.falling_edge(time, columns["v(xdut.clamp)"])
    found["clamp_fall"] = release
    common = columns["cm1"]
    reset = measure.value_at(time, common, release - EDGE_GUARD)
    found["cm1_reset"] = reset
    found["cm1_end"] = float(common[-1])
    found["cm1_error_mv"] = (common[-1] - reset) * 1e3
    found["cm1_peak_mv"] = measure.deviation(time, common, release, release + RELEASE_WINDOW, reset) * 1e3

    # Read the output level and ready
    found["output_end"] = float(output[-1])
    found["output_mv"] = float(output[-1]) * 1e3
    found["ready_rise"] = measure.crossing_time(time, columns["v(ready)"], 0.5 * columns["v(ready)"].max(), rising=True)
    found["ready_us"] = (found["ready_rise"] - start) * 1e6
    return found


def main():
    smallsignal.configure(sys.argv[1:], "Wake from sleep at the searched trim code, sequencer co-simulated.")
    code = trimsearch.search()
    cells = smallsignal.library()
    channel = smallsignal.sequenced_channel(code, smallsignal.photodiode(PHOTO_UA), ENABLE_AT)
    quantities, device_saves, groups = device_quantities(cells, netlist.top_level(channel))
    aliases = {key: f"d{index}" for index, key in enumerate(quantities)}

    saves = " ".join(name for name in signals() if name not in ("output", "cm1", "supply"))
    lets = "\n".join(f"let {aliases[key]} = {expression}" for key, expression in quantities.items())
    body = f"""{smallsignal.preamble()}
{channel}
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn) i(vdd) {saves} {' '.join(device_saves)}
tran {DEVICE_STEP:g} {STOP:g} 0 2n
let output = v(outp) - v(outn)
let cm1 = (v(inp) + v(inn)) / 2
let supply = -i(vdd)
wrdata wake.txt {' '.join(signals())}
{lets}
linearize {' '.join(aliases.values())}
wrdata wake_devices.txt {' '.join(aliases.values())}
.endc"""
    smallsignal.run("wake", body)
    folder = os.environ["SIGNOFF_DIR"]
    columns = measure.read_wrdata(os.path.join(folder, "wake.txt"), ["time"] + signals())
    device_columns = measure.read_wrdata(os.path.join(folder, "wake_devices.txt"), ["time"] + list(aliases.values()))
    record = {key: device_columns[alias] for key, alias in aliases.items()}
    found = figures(columns)
    more, settled, released = device_figures(device_columns["time"], record, groups, copy_width(), found["clamp_fall"])
    found.update(more)
    print(f"wake: the tightest V_DS margin is {settled[1]} in {settled[0]} settled, "
          f"{released[1]} in {released[0]} after the release", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (smallsignal.RunError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
