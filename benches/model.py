#!/usr/bin/env python3
"""MUDIF model bench"""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import hold  # noqa: E402
import leakage  # noqa: E402
import measure  # noqa: E402
import mudif_model  # noqa: E402
import netlist  # noqa: E402
import smallsignal  # noqa: E402
import trimsearch  # noqa: E402

PHOTO_UA = 10
THD_PEAK_A = 10e-6
THD_HZ = 1e6
AC_SWEEP = "dec 20 10k 100meg"
NOISE_SWEEP = "dec 20 1k 5.25meg"

# Parameters are read where the response is flat: conductances at low frequency, capacitances
# from the slope of the susceptance up to the band edge
CONDUCTANCE_BAND = (1e5, 2e6)
CAPACITANCE_BAND = (1e5, 2e7)

# Quasi-static sweep of each node in transient, because a floating gate has no DC path
SWEEP_VOLTS = 0.3
SWEEP_START = 1e-6
SWEEP_LEG = 1e-6
SWEEP_GUARD = 50e-9
RESET_LEVEL_UNTIL = 480e-9
NODE_SETTLED_AT = 700e-9
SHAPE_ORDER = 5

INTEGRATORS = [("xint1", "mudif_int1"), ("xint2", "mudif_int2"), ("xint3", "mudif_int3")]
FILTER_PATH = [("xdut", "mudif_top"), ("xfilter", "mudif_filter")]
PAIRS = ("a", "b", "c")


class Port:
    """A held pair of nets: its source names, the flat channel nets it stands for, and its
    settled voltages."""

    def __init__(self, name, channel_nets, volts):
        self.name = name
        self.channel_nets = channel_nets
        self.volts = volts
        self.nets = (f"{name}p", f"{name}n")
        self.sources = (f"v{name}p", f"v{name}n")

    def currents(self):
        return [f"i({source})" for source in self.sources]


def settled_nets(name):
    """Every node voltage that a run wrote with wrnodev, by flat name."""
    path = Path(os.environ["SIGNOFF_DIR"]) / f"{name}.ic"
    try:
        text = path.read_text()
    except OSError as error:
        raise smallsignal.RunError(f"{path.name}: {error}") from None
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match[1]] = float(match[2])
    if not values:
        raise smallsignal.RunError(f"{path.name} holds no node voltage")
    return values


def voltage(values, net):
    if net == "0":
        return 0.0
    if net not in values:
        raise smallsignal.RunError(f"the settle run recorded no voltage for {net}")
    return values[net]


def channel_ports(cells, top, values):
    """Each integrator's node and pairs as held ports, with the destination of every pair
    found from the channel's wiring."""
    nodes = {}
    pairs = {}
    for instance, cell in INTEGRATORS:
        path = FILTER_PATH + [(instance, cell)]
        ports = cells[cell].ports
        flat = {port: netlist.resolve(cells, top, path, port) for port in ports}
        label = instance[-1]
        nodes[label] = Port(f"n{label}", (flat["p"], flat["n"]), (voltage(values, flat["p"]), voltage(values, flat["n"])))
        for pair in PAIRS:
            if f"{pair}p" in ports:
                nets = (flat[f"{pair}p"], flat[f"{pair}n"])
                pairs[(label, pair)] = Port(f"o{label}{pair}", nets, tuple(voltage(values, net) for net in nets))
    output = ("outp", "outn")
    load = Port("lo", output, tuple(voltage(values, net) for net in output))
    return nodes, pairs, load


def destination(pair, nodes, load):
    """(node label, crossed) of the node that a pair's drains land on."""
    for label, node in list(nodes.items()) + [("out", load)]:
        if pair.channel_nets == node.channel_nets:
            return label, False
        if pair.channel_nets == node.channel_nets[::-1]:
            return label, True
    raise smallsignal.RunError(f"the drains of {pair.name} on {pair.channel_nets} land on no node of the model")


def held_source(port, excited):
    """The two sources of a port: DC at the settled voltages, AC differential when excited."""
    magnitude = 0.5 if excited else 0
    return [f"{port.sources[0]} {port.nets[0]} 0 dc {port.volts[0]:.9g} ac {magnitude}",
            f"{port.sources[1]} {port.nets[1]} 0 dc {port.volts[1]:.9g} ac {magnitude} 180"]


def sense(port):
    """A CCVS whose output is the port's differential current i(n) - i(p), 1 V per A."""
    return f"h{port.name} s{port.name} 0 poly(2) {port.sources[0]} {port.sources[1]} 0 -1 1"


def top_capacitors(cells, renames):
    """The wire-load estimates of the channel's top level, on the block deck's nets."""
    lines = []
    for element in cells["mudif_top"].elements:
        if element.name.startswith("c"):
            nodes = [renames.get(node, node) for node in element.nodes]
            lines.append(f"{element.name} {nodes[0]} {nodes[1]} {element.value}")
    return lines


def next_stage(renames):
    lines = []
    for line in smallsignal.outputs().splitlines():
        name, first, second, value = line.split()
        lines.append(f"{name} {renames.get(first, first)} {renames.get(second, second)} {value}")
    return lines


def blocks(nodes, pairs, load, cells, code, awake):
    """The three integrators, the load, the bias and drivers, every port on held sources."""
    lines = [
        "vdd vdd 0 {vdd}",
        "xdrv vdd 0 bias_en_in fg_rst_in clamp_in trim0_in trim1_in trim2_in en enb fgrst fgrstb clamp clampb "
        "trim0 trim1 trim2 mudif_drv",
        "xbias vdd 0 en enb fgrst fgrstb clamp clampb trim0 trim1 trim2 vbp vfgi vfgo vfgm vcm vcm mudif_bias",
        smallsignal.controls(awake=awake),
        smallsignal.trims(code),
    ]
    for instance, cell in INTEGRATORS:
        label = instance[-1]
        nets = []
        for port in cells[cell].ports:
            if port in ("p", "n"):
                nets.append(nodes[label].nets[0 if port == "p" else 1])
            elif port[:-1] in PAIRS and port[-1] in "pn":
                nets.append(pairs[(label, port[:-1])].nets[0 if port[-1] == "p" else 1])
            elif port == "vss":
                nets.append("0")
            else:
                nets.append(port)
        lines.append(f"{instance} {' '.join(nets)} {cell}")
    renames = {"outp": load.nets[0], "outn": load.nets[1], "vss": "0"}
    lines.append(f"xload vdd 0 en enb {load.nets[0]} {load.nets[1]} vocm mudif_load")
    lines += top_capacitors(cells, renames) + next_stage(renames)
    return "\n".join(lines)


def block_nodesets(values, cells, gates):
    """Nodesets for the bias, drivers, load and cores at the channel's settled voltages."""
    inner = {element_net for element in cells["mudif_top"].elements for element_net in element.nodes}
    inner -= set(cells["mudif_top"].ports)
    lines = []
    for net, volts in values.items():
        if net.rsplit(".", 1)[-1] in gates:
            continue
        if net.startswith("xdut.xfilter.xint"):
            mapped = net[len("xdut.xfilter."):]
        elif net.startswith(("xdut.xbias.", "xdut.xdrv.", "xdut.xload.")):
            mapped = net[len("xdut."):]
        elif net.startswith("xdut.") and net[len("xdut."):] in inner:
            mapped = net[len("xdut."):]
        else:
            continue
        lines.append(f".nodeset v({mapped})={volts:.9g}")
    return "\n".join(lines)


def fit_admittance(frequency, admittance):
    """(G, C) of G + j w C, by least squares over the parameter bands."""
    low = (frequency >= CONDUCTANCE_BAND[0]) & (frequency <= CONDUCTANCE_BAND[1])
    wide = (frequency >= CAPACITANCE_BAND[0]) & (frequency <= CAPACITANCE_BAND[1])
    if low.sum() < 3 or wide.sum() < 3:
        raise measure.MeasureError("the AC sweep does not cover the parameter bands")
    omega = 2 * math.pi * frequency[wide]
    capacitance = float(np.sum(omega * admittance[wide].imag) / np.sum(omega ** 2))
    return float(np.mean(admittance[low].real)), capacitance


def static_shape(time, volts, current, start, leg):
    """Coefficients 2 to SHAPE_ORDER of a static current against the swept voltage.

    The sweep rises for one leg, falls for two and rises for one, so every voltage is passed
    once each way at the same rate; the mean of the two passes drops the capacitive current.
    Samples just after each turn are left out, because the capacitive current takes a few
    nanoseconds to turn round with the slope.
    """
    guard = SWEEP_GUARD
    rising = (((time >= start + guard) & (time <= start + leg))
              | ((time >= start + 3 * leg + guard) & (time <= start + 4 * leg)))
    falling = (time >= start + leg + guard) & (time <= start + 3 * leg)
    grid = np.linspace(-0.9 * SWEEP_VOLTS, 0.9 * SWEEP_VOLTS, 121)
    passes = []
    for chosen in (rising, falling):
        order = np.argsort(volts[chosen])
        if np.ptp(volts[chosen]) < 1.8 * SWEEP_VOLTS:
            raise measure.MeasureError(f"the sweep reached only {np.ptp(volts[chosen]):.3f} V")
        passes.append(np.interp(grid, volts[chosen][order], current[chosen][order]))
    static = 0.5 * (passes[0] + passes[1])
    static -= np.interp(0.0, grid, static)
    powers = np.vstack([grid ** power for power in range(1, SHAPE_ORDER + 1)]).T
    coefficients, *_ = np.linalg.lstsq(powers, static, rcond=None)
    return coefficients


def leak(gate, printed):
    """Current into one floating gate at the operating point, and its capacitance."""
    gate_volts = printed[f"v({gate.node})"]
    into = 0.0
    total = 0.0
    for device, kind, level, terminal in gate.switches:
        level_volts = printed[f"v({level})"]
        if terminal == "drain":
            mode = leakage.forward(kind, gate_volts, level_volts)
            quantities = {quantity: printed[f"@{device}[{quantity}]"] for quantity in leakage.CURRENTS}
            into -= float(leakage.drain_current(kind, mode, quantities))
            total += leakage.drain_capacitance(bool(mode), {part: printed[f"@{device}[{part}]"]
                                                           for part in leakage.DRAIN_CAPACITANCES})
        else:
            mode = leakage.forward(kind, level_volts, gate_volts)
            quantities = {quantity: printed[f"@{device}[{quantity}]"] for quantity in leakage.SOURCE_CURRENTS}
            into -= float(leakage.source_current(kind, mode, quantities))
            total += leakage.source_capacitance(bool(mode), {part: printed[f"@{device}[{part}]"]
                                                            for part in leakage.SOURCE_CAPACITANCES})
    total += sum(printed[f"@{capacitor}[capacitance]"] for capacitor in gate.capacitors)
    total += sum(leakage.gate_capacitance({part: printed[f"@{device}[{part}]"] for part in leakage.GATE_CAPACITANCES})
                 for device in gate.gated)
    if total <= 0:
        raise measure.MeasureError(f"{gate.node}: total capacitance {total:g} F is not positive")
    return into, total


def gate_prints(held):
    names = []
    for gate in held:
        names.append(f"v({gate.node})")
        for device, _, level, terminal in gate.switches:
            names.append(f"v({level})")
            quantities = leakage.CURRENTS if terminal == "drain" else leakage.SOURCE_CURRENTS
            parts = leakage.DRAIN_CAPACITANCES if terminal == "drain" else leakage.SOURCE_CAPACITANCES
            names += [f"@{device}[{name}]" for name in quantities + parts]
        names += [f"@{capacitor}[capacitance]" for capacitor in gate.capacitors]
        names += [f"@{device}[{part}]" for device in gate.gated for part in leakage.GATE_CAPACITANCES]
    return list(dict.fromkeys(names))


def excitations(nodes, pairs, load):
    """The AC runs: every node at once, then each pair name in every integrator at once, the
    load with the first. The blocks share nothing that a differential signal moves, so one run
    serves each integrator."""
    runs = [("node", list(nodes.values()))]
    for name in PAIRS:
        excited = [port for (_, pair), port in pairs.items() if pair == name]
        if name == PAIRS[0]:
            excited.append(load)
        runs.append((name, excited))
    return runs


def small_signal_run(nodes, pairs, load, cells, code, values, gates_by_integrator):
    """Operating point, two AC runs and a noise run at every port of the held blocks."""
    ports = list(nodes.values()) + list(pairs.values()) + [load]
    circuit = blocks(nodes, pairs, load, cells, code, awake=True)
    sources = []
    for port in ports:
        sources += held_source(port, excited=port in nodes.values())
    gate_values = {}
    for instance, _ in INTEGRATORS:
        for gate in smallsignal.GATES:
            channel_gate = f"xdut.xfilter.{instance}.xcore.{gate}"
            gate_values[f"{instance}.xcore.{gate}"] = voltage(values, channel_gate)
    prints = [name for held in gates_by_integrator.values() for name in gate_prints(held)]
    prints = list(dict.fromkeys(prints))
    currents = [current for port in ports for current in port.currents()]
    runs = []
    for run, excited in excitations(nodes, pairs, load):
        lines = [f"alter {source} acmag={0.5 if port in excited else 0}" for port in ports for source in port.sources]
        runs += lines + [f"ac {AC_SWEEP}", f"wrdata model_ac_{run}.txt {' '.join(currents)}"]
    noise = []
    for port in ports:
        noise += [f"noise v(s{port.name}) {port.sources[0]} {NOISE_SWEEP}", "setplot previous",
                  f"wrdata model_noise_{port.name}.txt onoise_spectrum"]
    body = f"""{smallsignal.preamble()}
* gmin is ngspice's default of 1 pS, stated; it sits inside each junction's current
.option gmin=1e-12
* KLU gives wrong .noise results, so keep the sparse solver
.options sparse
{circuit}
{chr(10).join(sources)}
{chr(10).join(sense(port) for port in ports)}
{smallsignal.holders(gate_values)}
{block_nodesets(values, cells, smallsignal.GATES)}
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
op
{chr(10).join(f"print {name}" for name in prints)}
{chr(10).join(runs)}
{chr(10).join(noise)}
.endc"""
    log = smallsignal.run("model_blocks", body)
    return smallsignal.printed(log, prints, "model_blocks"), currents


def large_signal_run(nodes, pairs, cells, code, values):
    """The blocks woken through their reset with every node at the clamp level, then each node
    swept differentially about its settled voltage while the drains stay held."""
    vcm = voltage(values, "xdut.vcm")
    start, leg = SWEEP_START, SWEEP_LEG
    half = SWEEP_VOLTS / 2
    sources = []
    for port in nodes.values():
        for side, sign in ((0, 1), (1, -1)):
            settled = port.volts[side]
            points = [(0, vcm), (RESET_LEVEL_UNTIL, vcm), (NODE_SETTLED_AT, settled), (start, settled),
                      (start + leg, settled + sign * half), (start + 3 * leg, settled - sign * half),
                      (start + 4 * leg, settled)]
            pwl = " ".join(f"{time:.6g} {level:.9g}" for time, level in points)
            sources.append(f"{port.sources[side]} {port.nets[side]} 0 pwl({pwl})")
    for port in pairs.values():
        sources += held_source(port, excited=False)
    load = Port("lo", ("outp", "outn"), (voltage(values, "outp"), voltage(values, "outn")))
    sources += held_source(load, excited=False)
    circuit = blocks(nodes, pairs, load, cells, code, awake=False)
    saved = [f"v({net})" for port in nodes.values() for net in port.nets]
    saved += [current for port in list(nodes.values()) + list(pairs.values()) for current in port.currents()]
    stop = start + 4 * leg
    body = f"""{smallsignal.preamble()}
{circuit}
{chr(10).join(sources)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(saved)}
tran 2n {stop:g} 0 5n
wrdata model_sweep.txt {' '.join(saved)}
.endc"""
    smallsignal.run("model_sweep", body)
    columns = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "model_sweep.txt"), ["time"] + saved)
    shapes = {}
    for label, port in nodes.items():
        swept = columns[f"v({port.nets[0]})"] - columns[f"v({port.nets[1]})"] - (port.volts[0] - port.volts[1])
        shapes[label] = static_shape(columns["time"], swept,
                                     columns[f"i({port.sources[1]})"] - columns[f"i({port.sources[0]})"], start, leg)
        for (owner, pair), held in pairs.items():
            if owner == label:
                shapes[(label, pair)] = static_shape(columns["time"], swept,
                                                     columns[f"i({held.sources[1]})"] - columns[f"i({held.sources[0]})"],
                                                     start, leg)
    return shapes


def differential(columns, port):
    return columns[f"i({port.sources[1]})"] - columns[f"i({port.sources[0]})"]


def noise_density(port):
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"model_noise_{port.name}.txt")
    columns = measure.read_wrdata(path, ["frequency", "onoise_spectrum"])
    return columns["frequency"], columns["onoise_spectrum"]


def channel_response(settle_name, values, code):
    """The transistors' transimpedance at the corner, held where the settle run left it."""
    circuit = smallsignal.settled_channel(settle_name, values, PHOTO_UA, code, ac="ac 1")
    body = f"""{smallsignal.preamble()}
{circuit}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrnodev model_channel_op.ic
ac dec 40 1k 100meg
let transimpedance = v(outp) - v(outn)
wrdata model_channel.txt transimpedance
.endc"""
    smallsignal.run("model_channel", body)
    columns = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "model_channel.txt"),
                                  ["frequency", "transimpedance"])
    return columns["frequency"], columns["transimpedance"]


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise smallsignal.RunError("SIGNOFF_TEMP is not set: run this bench through signoff")
    return float(text)


def main():
    smallsignal.configure(sys.argv[1:], "The channel's model from block simulations, against the transistors.")
    code = trimsearch.search()
    cells = smallsignal.library()

    # Settle the channel and measure its transimpedance
    settle_name = "model_settle"
    gate_values = smallsignal.settle_gates(settle_name, smallsignal.channel(PHOTO_UA, code, awake=False),
                                           smallsignal.channel_gates())
    frequency, transimpedance = channel_response(settle_name, gate_values, code)
    channel_f3db = measure.cutoff_3db(frequency, transimpedance)
    channel_ripple = measure.passband_ripple_db(frequency, transimpedance, channel_f3db / measure.CHEBYSHEV_EDGE_RATIO)
    print(f"channel: {channel_f3db / 1e6:.3f} MHz, ripple {channel_ripple:.3f} dB", file=sys.stderr, flush=True)

    # Hold each block at the channel's operating point, which sits a few millivolts from where
    # the settle run ended
    values = settled_nets("model_channel_op")
    values.update(gate_values)
    channel_text = smallsignal.channel(PHOTO_UA, code, awake=True)
    nodes, pairs, load = channel_ports(cells, netlist.top_level(channel_text), values)
    block_text = blocks(nodes, pairs, load, cells, code, awake=True)
    block_top = netlist.top_level(block_text)
    held_gates = {instance: hold.gates(cells, block_top, [(instance, cell), ("xcore", "mudif_intcore")])
                  for instance, cell in INTEGRATORS}

    # Run the blocks
    printed, _ = small_signal_run(nodes, pairs, load, cells, code, values, held_gates)
    folder = os.environ["SIGNOFF_DIR"]
    all_ports = list(nodes.values()) + list(pairs.values()) + [load]
    currents = [current for port in all_ports for current in port.currents()]
    runs = {run: measure.read_wrdata(os.path.join(folder, f"model_ac_{run}.txt"), ["frequency"] + currents)
            for run, _ in excitations(nodes, pairs, load)}
    shapes = large_signal_run(nodes, pairs, cells, code, values)

    # Fit each integrator's port admittance
    ac_hz = runs["node"]["frequency"]
    noise_hz = None
    integrators = []
    for instance, _ in INTEGRATORS:
        label = instance[-1]
        held = [("node", nodes[label])] + [(name, port) for (owner, name), port in pairs.items() if owner == label]
        ports = [mudif_model.Port("node", label)]
        for name, port in held[1:]:
            where, crossed = destination(port, nodes, load)
            ports.append(mudif_model.Port(name, where, crossed))
        size = len(held)
        conductance = [[0.0] * size for _ in range(size)]
        capacitance = [[0.0] * size for _ in range(size)]
        for j, (run, _) in enumerate(held):
            for i, (_, port) in enumerate(held):
                conductance[i][j], capacitance[i][j] = fit_admittance(ac_hz, differential(runs[run], port))
        port_shapes = []
        noise = []
        for i, (name, port) in enumerate(held):
            coefficients = shapes[label if name == "node" else (label, name)]
            # The sweep gives a curve's bend, the AC run its slope
            scale = conductance[i][0] / coefficients[0] if name != "node" else 1.0
            if name != "node" and coefficients[0] <= 0:
                raise measure.MeasureError(f"{port.name}: the swept slope {coefficients[0]:g} S is not positive")
            port_shapes.append([float(value) * scale for value in coefficients[1:]])
            noise_hz, density = noise_density(port)
            noise.append(list(density))
        gates = {gate.name: leak(gate, printed) for gate in held_gates[instance]}
        integrators.append(mudif_model.Integrator(instance[1:], ports, conductance, capacitance, port_shapes,
                                                  noise, gates))
    g_load, c_load = fit_admittance(ac_hz, differential(runs[PAIRS[0]], load))
    _, load_noise = noise_density(load)
    channel = mudif_model.Channel(integrators, mudif_model.Load(g_load, c_load, list(load_noise)),
                                  temperature_c=corner_temperature(), noise_hz=list(noise_hz))
    record = mudif_model.record_of(channel)
    record["code"] = code
    record["photo_ua"] = PHOTO_UA
    path = os.path.join(folder, "model_parameters.json")
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)

    # Read the model back from its file, as the records do
    model = mudif_model.load_parameters(path)
    f3db = model.cutoff_hz()
    ripple = model.ripple_db(f3db / mudif_model.CHEBYSHEV_EDGE_RATIO)
    for integrator in model.integrators:
        print(f"g_node_{integrator.name}_us = {integrator.g_node * 1e6:.4f}")
        print(f"c_node_{integrator.name}_pf = {integrator.c_node * 1e12:.4f}")
        for j, port in enumerate(integrator.ports[1:], 1):
            print(f"g_me_{integrator.name}_{port.name}_us = {integrator.g_me(j) * 1e6:.4f}")
            print(f"g_out_{integrator.name}_{port.name}_us = {integrator.conductance[j][j] * 1e6:.4f}")
            print(f"c_out_{integrator.name}_{port.name}_ff = {integrator.capacitance[j][j] * 1e15:.3f}")
    print(f"g_load_us = {model.load.g_load * 1e6:.4f}")
    print(f"c_load_ff = {model.load.c_load * 1e15:.3f}")
    print(f"channel_f3db_mhz = {channel_f3db / 1e6:.4f}")
    print(f"channel_ripple_db = {channel_ripple:.4f}")
    print(f"channel_dc_kohm = {abs(transimpedance[0]) / 1e3:.4f}")
    print(f"f3db_mhz = {f3db / 1e6:.4f}")
    print(f"ripple_db = {ripple:.4f}")
    print(f"dc_kohm = {model.dc_transimpedance() / 1e3:.4f}")
    print(f"cutoff_err_pct = {abs(f3db / channel_f3db - 1) * 100:.4f}")
    print(f"in_rms_na = {model.input_noise_rms() * 1e9:.4f}")
    print(f"droop_mv = {max(abs(value) for value in model.droop_v().values()) * 1e3:.6f}")
    print(f"thd_db = {model.thd_db(THD_PEAK_A, THD_HZ):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (smallsignal.RunError, measure.MeasureError, mudif_model.ModelError, netlist.NetlistError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
