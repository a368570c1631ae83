#!/usr/bin/env python3
"""MUDIF wake bench"""

import os
import sys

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
LEVELS = {"fgi": "xdut.vfgi", "fgo": "xdut.vfgo", "fgm": "xdut.vfgm"}
GATE_CLASSES = {"input": (["fgip", "fgin"], "fgi"), "output": (["fgop", "fgon"], "fgo"), "cmff": (["fgm"], "fgm")}


def gate_node(integrator, gate):
    return f"xdut.xfilter.{integrator}.xcore.{gate}"


def signals():
    names = ["v(enable)", "output", "v(xdut.fgrst)", "v(ready)", "v(xdut.vcm)"]
    names += [f"v({node})" for node in LEVELS.values()]
    names += [f"v({gate_node(integrator, gate)})" for integrator in smallsignal.INTEGRATORS for gate in smallsignal.GATES]
    return names


def copy_width():
    """The width of one CMFF copy as the schematic draws it; every copy has the same."""
    schematic = netlist.parse((smallsignal.ROOT / "ip" / f"{devices.CORE}.spice").read_text())
    widths = {netlist.width(schematic[devices.CORE].element(name)) for name in devices.members(schematic, "cmff_copies")}
    if len(widths) != 1:
        raise netlist.NetlistError(f"the CMFF copies of the schematic have {len(widths)} widths, not one")
    return widths.pop()


def final_names(cells, top):
    """The device quantities that the bench reads at the end of the run, by figure key, and the
    fingers and width of each copy group."""
    names, copies = {}, {}
    for integrator in smallsignal.INTEGRATORS:
        path = f"xdut.xfilter.{integrator}.xcore"
        for index, (fingers, width) in enumerate(devices.groups(cells, top, integrator, "cmff_copies")):
            copies[(integrator, index)] = ([f"@{devices.device(cells, path, name)}[id]" for name in fingers], width)
            for finger in fingers:
                names[("finger", integrator, finger)] = f"@{devices.device(cells, path, finger)}[id]"
        for name in devices.biased(cells, top, integrator):
            for quantity in ("vds", "vdsat"):
                names[(quantity, integrator, name)] = f"@{devices.device(cells, path, name)}[{quantity}]"
    return names, copies


def copy_currents(values, copies, unit_width):
    """The current of one copy in each group: the fingers' summed current scaled from the
    group's width to one copy's, so that an extracted layout reads like its schematic."""
    found = {}
    for (integrator, index), (fingers, width) in copies.items():
        if width <= 0:
            raise measure.MeasureError(f"copy group {index} of {integrator} has no width")
        found[("copy", integrator, index)] = sum(abs(values[finger]) for finger in fingers) * unit_width / width
    return found


def figures(columns, finals):
    """Every figure of the wake run, from its record and its end-of-run device values.

    finals maps ("copy", integrator, device) to a channel current in A, and ("vds" or "vdsat",
    integrator, device) to volts, both polarity-corrected as ngspice reports them.
    """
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
    before, after = fall - EDGE_GUARD, fall + INJECTION_DELAY
    for label, node in LEVELS.items():
        level = columns[f"v({node})"]
        at_fall = measure.value_at(time, level, before)
        found[f"{label}_fall"] = at_fall
        found[f"{label}_end"] = float(level[-1])
        found[f"level_error_{label}_mv"] = (at_fall - level[-1]) * 1e3
        found[f"level_motion_{label}_mv"] = measure.span(time, level, before - LEVEL_WINDOW, before) * 1e3
    for label, (gates, level_label) in GATE_CLASSES.items():
        errors, steps, pairs = [], [], []
        for integrator in smallsignal.INTEGRATORS:
            injected = []
            for gate in gates:
                volts = columns[f"v({gate_node(integrator, gate)})"]
                errors.append(abs(measure.value_at(time, volts, before) - found[f"{level_label}_fall"]))
                injected.append(measure.value_at(time, volts, after) - measure.value_at(time, volts, before))
            steps += [abs(step) for step in injected]
            if len(injected) == 2:
                pairs.append(abs(injected[0] - injected[1]))
        found[f"gate_error_{label}_mv"] = measure.worst(errors, "max") * 1e3
        found[f"injection_{label}_mv"] = measure.worst(steps, "max") * 1e3
        if pairs:
            found[f"injection_mismatch_{label}_mv"] = measure.worst(pairs, "max") * 1e3

    # Compare vcm before the fall with its final value
    vcm = columns["v(xdut.vcm)"]
    found["vcm_end"] = float(vcm[-1])
    found["vcm_error_mv"] = measure.deviation(time, vcm, fall - LEVEL_WINDOW, fall, vcm[-1]) * 1e3
    excursion = measure.window(time, vcm, fall - EXCURSION_WINDOW, fall)
    found["vcm_high"] = float(excursion.max())
    found["vcm_low"] = float(excursion.min())
    found["vcm_excursion_mv"] = measure.deviation(time, vcm, fall - EXCURSION_WINDOW, fall, vcm[-1]) * 1e3

    # Judge the CMFF copies and V_DS margins at the end
    copies = {key: abs(value) for key, value in finals.items() if key[0] == "copy"}
    found["least_copy_ua"] = measure.worst(copies, "min") * 1e6
    # An extracted device may have drain and source swapped, so its V_DS and current come
    # negative: judge their sizes
    margins = {key[1:]: abs(finals[key]) - finals[("vdsat",) + key[1:]] for key in finals if key[0] == "vds"}
    found["vds_margin_mv"] = measure.worst(margins, "min") * 1e3
    tightest = min(margins, key=margins.get)

    # Read the output level and ready
    found["output_end"] = float(output[-1])
    found["output_mv"] = float(output[-1]) * 1e3
    found["ready_rise"] = measure.crossing_time(time, columns["v(ready)"], 0.5 * columns["v(ready)"].max(), rising=True)
    found["ready_us"] = (found["ready_rise"] - start) * 1e6
    return found, tightest


def main():
    smallsignal.configure(sys.argv[1:], "Wake from sleep at the searched trim code, sequencer co-simulated.")
    code = trimsearch.search()
    cells = smallsignal.library()
    channel = smallsignal.sequenced_channel(code, smallsignal.photodiode(PHOTO_UA), ENABLE_AT)
    finals, copies = final_names(cells, netlist.top_level(channel))

    saves = " ".join(name for name in signals() if name != "output")
    prints = "\n".join(f"print {name}" for name in finals.values())
    body = f"""{smallsignal.preamble()}
{channel}
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) {saves}
tran 1n {STOP:g} 0 2n
let output = v(outp) - v(outn)
wrdata wake.txt {' '.join(signals())}
{prints}
.endc"""
    log = smallsignal.run("wake", body)
    values = smallsignal.printed(log, list(finals.values()), "wake")
    columns = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "wake.txt"), ["time"] + signals())
    readings = {key: values[name] for key, name in finals.items() if key[0] != "finger"}
    readings.update(copy_currents({name: values[name] for name in finals.values()}, copies, copy_width()))
    found, tightest = figures(columns, readings)
    print(f"wake: the tightest V_DS margin is {tightest[1]} in {tightest[0]}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (smallsignal.RunError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
