#!/usr/bin/env python3
"""MUDIF floating-gate hold bench"""

import os
import sys
from dataclasses import dataclass, field

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import leakage  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import smallsignal  # noqa: E402
import trimsearch  # noqa: E402

PHOTO_UA = 10
HOLD_START = 1.5e-6
HOLD = 100e-6
GMIN = 1e-12
CORE_PATH = [("xint", "mudif_int1"), ("xcore", "mudif_intcore")]
LOOP_PATH = [("xcm", "mudif_cmloop")]
LOOP_GATES = ["fgc", "fgr"]
# the kit's MIM subcircuit holds one capacitor element
MIM_ELEMENT = "c1"


@dataclass
class Gate:
    """What the netlist connects to one floating gate."""
    name: str
    node: str
    switches: list = field(default_factory=list)
    gated: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def circuit(code):
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "xdrv vdd 0 bias_en_in fg_rst_in clamp_in trim0_in trim1_in trim2_in en enb fgrst fgrstb clamp clampb "
        "trim0 trim1 trim2 mudif_drv",
        "xbias vdd 0 en enb fgrst fgrstb clamp clampb trim0 trim1 trim2 vbp vnd vbpi2 vfgi1 vfgi2 vfgo vfgmp vcm vcm "
        "mudif_bias",
        "xcm vdd 0 en enb fgrst fgrstb clamp vfgmp vnd p n vbpi1 mudif_cmloop",
        "* pairs A and B both end on the own node, so the integrator is lossy and holds a DC point",
        "xint vdd 0 p n p n p n vbpi1 vfgi1 vfgo vfgmp vcm fgrst fgrstb clamp clampb mudif_int1",
        f"ipd 0 p dc {PHOTO_UA}u",
        "cpd p 0 2p",
        "idarkn 0 n dc 1n",
        "cdummy n 0 2p",
        smallsignal.controls(awake=False),
        smallsignal.trims(code),
    ])


def gates(cells, top, path=CORE_PATH, names=smallsignal.GATES):
    """Find every element on each floating gate of the cell at the instance path."""
    core = cells[path[-1][1]]
    prefix = ".".join(instance for instance, _ in path)
    found = []
    for name in names:
        gate = Gate(name, f"{prefix}.{name}")
        for element in core.elements:
            on = [netlist.pieces(node, name) for node in element.nodes]
            if not any(on):
                continue
            where = f"{element.name} on {name}"
            inner = netlist.kit_device(element)
            if inner:
                device = f"m.{prefix}.{element.name}.{inner}"
                kind = leakage.polarity(element.model)
                if on[1]:
                    gate.gated.append(device)
                if on[3] or (on[0] and on[2]):
                    raise smallsignal.RunError(f"{where}: a switch must have the gate on its drain or its source alone")
                # An extracted switch may have the gate on its source
                if on[0]:
                    level = netlist.resolve(cells, top, path, element.nodes[2])
                    gate.switches.append((device, kind, level, "drain"))
                if on[2]:
                    level = netlist.resolve(cells, top, path, element.nodes[0])
                    gate.switches.append((device, kind, level, "source"))
            elif element.name.startswith("x") and element.model.startswith("sky130_fd_pr__cap_mim"):
                if not all(on):
                    gate.capacitors.append(f"c.{prefix}.{element.name}.{MIM_ELEMENT}")
            elif element.name.startswith("c"):
                if not all(on):
                    gate.capacitors.append(f"c.{prefix}.{element.name}")
            elif element.name.startswith("r") and all(on):
                continue
            else:
                raise smallsignal.RunError(f"{where}: the bench can neither count its current nor its capacitance")
        if not gate.switches:
            raise smallsignal.RunError(f"{name}: no reset switch on the gate")
        found.append(gate)
    return found


def current_name(device, quantity):
    return f"@{device}[{quantity}]"


def main():
    smallsignal.configure(sys.argv[1:], "Floating-gate droop of one integrator at the searched trim code.")
    code = trimsearch.search()
    bench = circuit(code)
    cells = smallsignal.library()
    held = gates(cells, netlist.top_level(bench)) + gates(cells, netlist.top_level(bench), LOOP_PATH, LOOP_GATES)

    # Record the gates, the levels and every switch current
    levels = sorted({level for gate in held for _, _, level, _ in gate.switches})
    voltages = ["v(p)"] + [f"v({gate.node})" for gate in held] + [f"v({level})" for level in levels]
    currents = list(dict.fromkeys(current_name(device, quantity) for gate in held for device, _, _, _ in gate.switches
                                  for quantity in leakage.CURRENTS + leakage.SOURCE_CURRENTS))
    capacitances = []
    for gate in held:
        capacitances += [f"@{capacitor}[capacitance]" for capacitor in gate.capacitors]
        capacitances += [f"@{device}[{part}]" for device in gate.gated for part in leakage.GATE_CAPACITANCES]
        capacitances += [f"@{device}[{part}]" for device, _, _, _ in gate.switches
                         for part in leakage.DRAIN_CAPACITANCES + leakage.SOURCE_CAPACITANCES]
    capacitances = list(dict.fromkeys(capacitances))
    prints = "\n".join(f"print {name}" for name in capacitances)
    body = f"""{smallsignal.preamble()}
* gmin is set to ngspice's default of 1 pS so that the deck states it. It sits across every
* junction inside [ibd], and the counted charge includes it.
.option gmin={GMIN:g}
{bench}
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
save {' '.join(voltages + currents)}
tran 5n {HOLD_START + HOLD:g} 0 20n
wrdata hold.txt {' '.join(voltages + currents)}
{prints}
.endc"""
    # Run the hold and count each gate's charge
    log = smallsignal.run("hold", body)
    values = smallsignal.printed(log, capacitances, "hold")
    columns = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "hold.txt"), ["time"] + voltages + currents)
    found = figures(held, columns, values)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def figures(held, columns, values):
    """Charge, capacitance, droop and drift of every gate over the hold."""
    time = columns["time"]
    start, stop = HOLD_START, HOLD_START + HOLD
    found = {}
    droops = {}
    for gate in held:
        gate_volts = columns[f"v({gate.node})"]
        into = np.zeros_like(time)
        total = 0.0
        for device, kind, level, terminal in gate.switches:
            level_volts = columns[f"v({level})"]
            if terminal == "drain":
                mode = leakage.forward(kind, gate_volts, level_volts)
                into -= leakage.drain_current(kind, mode, {quantity: columns[current_name(device, quantity)]
                                                           for quantity in leakage.CURRENTS})
                parts = {part: values[f"@{device}[{part}]"] for part in leakage.DRAIN_CAPACITANCES}
                total += leakage.drain_capacitance(bool(mode[-1]), parts)
            else:
                mode = leakage.forward(kind, level_volts, gate_volts)
                into -= leakage.source_current(kind, mode, {quantity: columns[current_name(device, quantity)]
                                                            for quantity in leakage.SOURCE_CURRENTS})
                parts = {part: values[f"@{device}[{part}]"] for part in leakage.SOURCE_CAPACITANCES}
                total += leakage.source_capacitance(bool(mode[-1]), parts)
        total += sum(values[f"@{capacitor}[capacitance]"] for capacitor in gate.capacitors)
        total += sum(leakage.gate_capacitance({part: values[f"@{device}[{part}]"] for part in leakage.GATE_CAPACITANCES})
                     for device in gate.gated)
        if total <= 0:
            raise measure.MeasureError(f"{gate.name}: total capacitance {total:g} F is not positive")
        charge = measure.integral(time, into, start, stop)
        droops[gate.name] = charge / total
        drift = measure.value_at(time, gate_volts, stop) - measure.value_at(time, gate_volts, start)
        found[f"charge_{gate.name}_fc"] = charge * 1e15
        found[f"c_{gate.name}_ff"] = total * 1e15
        found[f"droop_{gate.name}_mv"] = droops[gate.name] * 1e3
        found[f"drift_{gate.name}_mv"] = drift * 1e3
    found["droop_mv"] = measure.worst([abs(droop) for droop in droops.values()], "max") * 1e3
    node = columns["v(p)"]
    found["node_drift_mv"] = (measure.value_at(time, node, stop) - measure.value_at(time, node, start)) * 1e3
    found["gate_drift_mv"] = found[f"drift_{held[0].name}_mv"]
    return found


if __name__ == "__main__":
    try:
        main()
    except (smallsignal.RunError, measure.MeasureError, netlist.NetlistError, ValueError) as error:
        print(f"hold bench failed: {error}", file=sys.stderr)
        sys.exit(1)
