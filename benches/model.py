#!/usr/bin/env python3
"""MUDIF model bench"""

import argparse
import copy
import itertools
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

# Static sweep of every port in transient, because a floating gate has no DC path. Each of a
# port's four voltages (mudif_model.BEND_VARIABLES) gets a tone at its own multiple of the
# base. No sum or difference of up to three of these multiples equals another, so every bend
# term of order 3 or less has tones of its own over one base period. The fourth-order terms
# share some, which the fit's condition check covers.
RESET_LEVEL_UNTIL = 480e-9
NODE_SETTLED_AT = 700e-9
SWEEP_START = 1.5e-6
SWEEP_LEAD = 1e-6
SWEEP_BASE_HZ = 30e3
SWEEP_MULTIPLES = (11, 27, 24, 28)
SWEEP_PEAK_V = (0.1, 0.08, 0.1, 0.08)
SWEEP_STEP = 5e-9
BEND_ORDER = 4
# a fit whose scaled basis is worse conditioned than this cannot separate its terms
BEND_CONDITION = 1e4

# int1's common-mode loop would rail against a held node, so the sweep cuts the loop's output
# from the input sources' gate and holds that gate at its operating point
LOOP_CELL = "mudif_cmloop"
LOOP_OUTPUT = "vbpi"

# The CMFF sense node of each core. The sweep holds it, which stills the mirror, so that the
# output devices' own bends and the sense copies' current are read apart; an AC run draws
# current from it to give the mirror's transfer to every port.
CORE = "mudif_intcore"
SENSE_NET = "vs"

# Transistor distortion: the tone starts once the channel is awake and is read over whole
# periods after the filter and the common-mode loop have settled
DISTORTION_TONE_AT = 1e-6
DISTORTION_WINDOW = (3e-6, 7e-6)
HARMONICS = 9

INTEGRATORS = [("xint1", "mudif_int1"), ("xint2", "mudif_int2"), ("xint3", "mudif_int3")]
TOP_PATH = [("xdut", "mudif_top")]
FILTER_PATH = TOP_PATH + [("xfilter", "mudif_filter")]
FILTER_CELL = "mudif_filter"
PAIRS = ("a", "b", "c")
SIDES = ("p", "n")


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

    @property
    def half(self):
        """The settled differential half and common mode."""
        return (self.volts[0] - self.volts[1]) / 2, (self.volts[0] + self.volts[1]) / 2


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


# Block deck

class Blocks:
    """The channel cut into its blocks: every element of mudif_top but the filter, and the
    filter's integrators, each integrating node and pair on held nets of its own.

    The nets come from the channel's netlist, so the blocks follow its wiring and ports.
    """

    def __init__(self, cells, channel_top, nodes, pairs, load):
        self.cells = cells
        self.top = channel_top
        self.nodes = nodes
        self.pairs = pairs
        self.load = load
        # the blocks outside the filter see node 1 and the output on the held nodes' nets
        self.renames = {}
        for port in list(nodes.values()) + [load]:
            for channel_net, net in zip(port.channel_nets, port.nets):
                self.renames[channel_net] = net

    def net(self, flat):
        """The block deck's name of a flat channel net."""
        if flat in self.renames:
            return self.renames[flat]
        if flat.startswith("xdut.xfilter."):
            raise smallsignal.RunError(f"{flat} lies inside the filter on no held port")
        if flat.startswith("xdut."):
            return flat[len("xdut."):]
        return flat

    def name(self, flat):
        """The block deck's name of a flat channel node or device, or None where the blocks
        hold no such thing."""
        if flat.startswith("xdut.xfilter."):
            inner = flat[len("xdut.xfilter."):]
            return inner if inner.split(".", 1)[0] in dict(INTEGRATORS) and "." in inner else None
        if not flat.startswith("xdut."):
            return None
        inner = flat[len("xdut."):]
        head = inner.split(".", 1)[0]
        if "." in inner:
            return inner if head in self.outer_elements() else None
        return inner if inner in self.inner_nets() else None

    def outer_elements(self):
        return [element.name for element in self.cells["mudif_top"].elements if element.model != FILTER_CELL]

    def inner_nets(self):
        top = self.cells["mudif_top"]
        nets = {node for element in top.elements if element.model != FILTER_CELL for node in element.nodes}
        return nets - set(top.ports)

    def loop(self):
        """The common-mode loop's element in mudif_top, and the block net of its output."""
        found = [element for element in self.cells["mudif_top"].elements if element.model == LOOP_CELL]
        if len(found) != 1:
            raise smallsignal.RunError(f"mudif_top holds {len(found)} instances of {LOOP_CELL}, not one")
        element = found[0]
        ports = self.cells[LOOP_CELL].ports
        if LOOP_OUTPUT not in ports:
            raise smallsignal.RunError(f"{LOOP_CELL} has no port {LOOP_OUTPUT}")
        flat = netlist.resolve(self.cells, self.top, TOP_PATH, element.nodes[ports.index(LOOP_OUTPUT)])
        return element, flat

    def lines(self, code, awake, open_loop=False):
        """The deck's circuit. With open_loop, the loop's output drives a net of its own and the
        sources' gate is left for the caller to hold."""
        loop, loop_flat = self.loop()
        lines = ["vdd vdd 0 {vdd}", smallsignal.controls(awake=awake), smallsignal.trims(code)]
        for element in self.cells["mudif_top"].elements:
            if element.model == FILTER_CELL:
                continue
            nets = [self.net(netlist.resolve(self.cells, self.top, TOP_PATH, node)) for node in element.nodes]
            if open_loop and element is loop:
                output = self.cells[LOOP_CELL].ports.index(LOOP_OUTPUT)
                nets[output] = f"{nets[output]}_open"
            if element.name.startswith("x"):
                params = " ".join(f"{key}={value}" for key, value in element.params.items())
                lines.append(f"{element.name} {' '.join(nets)} {element.model} {params}".rstrip())
            elif element.name[0] in "crl":
                lines.append(f"{element.name} {nets[0]} {nets[1]} {element.value}")
            else:
                raise smallsignal.RunError(f"mudif_top's {element.name} is no instance, capacitor, resistor or inductor")
        for instance, cell in INTEGRATORS:
            label = instance[-1]
            nets = []
            for port in self.cells[cell].ports:
                if port in SIDES:
                    nets.append(self.nodes[label].nets[SIDES.index(port)])
                elif port[:-1] in PAIRS and port[-1] in SIDES:
                    nets.append(self.pairs[(label, port[:-1])].nets[SIDES.index(port[-1])])
                else:
                    nets.append(self.net(netlist.resolve(self.cells, self.top, FILTER_PATH + [(instance, cell)], port)))
            lines.append(f"{instance} {' '.join(nets)} {cell}")
        for line in smallsignal.outputs().splitlines():
            name, first, second, value = line.split()
            lines.append(f"{name} {self.renames.get(first, first)} {self.renames.get(second, second)} {value}")
        return "\n".join(lines)

    def nodesets(self, values, skipped):
        """Nodesets at the channel's settled voltages for every node that the blocks hold."""
        lines = []
        for flat, volts in values.items():
            if flat.rsplit(".", 1)[-1] in skipped:
                continue
            name = self.name(flat)
            if name is not None:
                lines.append(f".nodeset v({name})={volts:.9g}")
        return "\n".join(lines)

    def holders(self, values):
        """Holders of every floating gate of the blocks, and of the loop's first stage."""
        held = {}
        for flat in smallsignal.channel_gates():
            name = self.name(flat)
            if name is None:
                raise smallsignal.RunError(f"the blocks hold no {flat}")
            held[name] = voltage(values, flat)
        return smallsignal.holders(held)


def sense_nodes(cells):
    """The block deck's sense node of each integrator, by label."""
    if not any(netlist.pieces(node, SENSE_NET) for element in cells[CORE].elements for node in element.nodes):
        raise smallsignal.RunError(f"{CORE} has no net {SENSE_NET}, the CMFF sense node")
    return {instance[-1]: f"{instance}.xcore.{SENSE_NET}" for instance, _ in INTEGRATORS}


def held_source(port):
    """The two sources of a port at the settled voltages; the AC runs set their magnitudes."""
    return [f"{port.sources[0]} {port.nets[0]} 0 dc {port.volts[0]:.9g} ac 0",
            f"{port.sources[1]} {port.nets[1]} 0 dc {port.volts[1]:.9g} ac 0"]


def sense(port):
    """A CCVS whose output is the port's differential current i(n) - i(p), 1 V per A."""
    return f"h{port.name} s{port.name} 0 poly(2) {port.sources[0]} {port.sources[1]} 0 -1 1"


# Admittance

def fit_admittance(frequency, admittance):
    """(G, C) of G + j w C, by least squares over the parameter bands."""
    low = (frequency >= CONDUCTANCE_BAND[0]) & (frequency <= CONDUCTANCE_BAND[1])
    wide = (frequency >= CAPACITANCE_BAND[0]) & (frequency <= CAPACITANCE_BAND[1])
    if low.sum() < 3 or wide.sum() < 3:
        raise measure.MeasureError("the AC sweep does not cover the parameter bands")
    omega = 2 * math.pi * frequency[wide]
    capacitance = float(np.sum(omega * admittance[wide].imag) / np.sum(omega ** 2))
    return float(np.mean(admittance[low].real)), capacitance


def halves(admittance):
    """A port admittance on nets (p, n of each port in turn) in differential halves and common
    modes: the halves of every port first, then the common modes.

    With v_p = v_c + v_h, v_n = v_c - v_h and i_h = (i_p - i_n) / 2, i_c = (i_p + i_n) / 2,
    a matched pair of sides gives Y_h = Y_pp - Y_pn and Y_c = Y_pp + Y_pn.
    """
    admittance = np.asarray(admittance)
    size = admittance.shape[-1]
    if size % 2 or admittance.shape[-2] != size:
        raise measure.MeasureError(f"a port admittance on {size} nets is not one of pairs")
    ports = size // 2
    to_currents = np.zeros((size, size))
    to_volts = np.zeros((size, size))
    for k in range(ports):
        to_currents[k, 2 * k], to_currents[k, 2 * k + 1] = 0.5, -0.5
        to_currents[ports + k, 2 * k], to_currents[ports + k, 2 * k + 1] = 0.5, 0.5
        to_volts[2 * k, k], to_volts[2 * k + 1, k] = 1.0, -1.0
        to_volts[2 * k, ports + k], to_volts[2 * k + 1, ports + k] = 1.0, 1.0
    return to_currents @ admittance @ to_volts


def excitations(nodes, pairs, load):
    """The AC runs: each side of every node at once, then each side of each pair name in every
    integrator at once, the load with the first. The blocks share nothing that these signals
    move, so one run serves each integrator."""
    runs = []
    for side in range(2):
        runs.append((f"node_{SIDES[side]}", side, list(nodes.values())))
    for name in PAIRS:
        excited = [port for (_, pair), port in pairs.items() if pair == name]
        if name == PAIRS[0]:
            excited.append(load)
        for side in range(2):
            runs.append((f"{name}_{SIDES[side]}", side, excited))
    return runs


def drawn(columns, port, side):
    """The current that the block draws from one side of a held port."""
    return -columns[f"i({port.sources[side]})"]


def port_admittance(runs, ports):
    """The admittance on the nets of the ports (a list of (run name, port)), shape (f, 2P, 2P)."""
    frequency = None
    size = 2 * len(ports)
    table = None
    for j, (run, _) in enumerate(ports):
        for side in range(2):
            columns = runs[f"{run}_{SIDES[side]}"]
            if table is None:
                frequency = columns["frequency"]
                table = np.zeros((frequency.size, size, size), dtype=complex)
            for i, (_, port) in enumerate(ports):
                for row in range(2):
                    table[:, 2 * i + row, 2 * j + side] = drawn(columns, port, row)
    return frequency, table


# Floating gates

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


# Block runs

def small_signal_run(blocks, code, values, gates_by_integrator):
    """Operating point, the AC runs and a noise run at every port of the held blocks."""
    nodes, pairs, load = blocks.nodes, blocks.pairs, blocks.load
    ports = list(nodes.values()) + list(pairs.values()) + [load]
    sources = []
    for port in ports:
        sources += held_source(port)
    prints = [name for held in gates_by_integrator.values() for name in gate_prints(held)]
    prints = list(dict.fromkeys(prints))
    currents = [current for port in ports for current in port.currents()]
    runs = []
    for run, side, excited in excitations(nodes, pairs, load):
        lines = [f"alter {port.sources[k]} acmag={1 if port in excited and k == side else 0}"
                 for port in ports for k in range(2)]
        runs += lines + [f"ac {AC_SWEEP}", f"wrdata model_ac_{run}.txt {' '.join(currents)}"]
    runs += [f"alter {source} acmag=0" for port in ports for source in port.sources]
    senses = sense_nodes(blocks.cells)
    runs += [f"alter isense{label} acmag=1" for label in senses]
    runs += [f"ac {AC_SWEEP}", f"wrdata model_ac_sense.txt {' '.join(currents)}"]
    runs += [f"alter isense{label} acmag=0" for label in senses]
    noise = []
    for port in ports:
        noise += [f"noise v(s{port.name}) {port.sources[0]} {NOISE_SWEEP}", "setplot previous",
                  f"wrdata model_noise_{port.name}.txt onoise_spectrum"]
    body = f"""{smallsignal.preamble()}
* gmin is ngspice's default of 1 pS, stated; it sits inside each junction's current
.option gmin=1e-12
* KLU gives wrong .noise results, so keep the sparse solver
.options sparse
{blocks.lines(code, awake=True)}
{chr(10).join(sources)}
{chr(10).join(sense(port) for port in ports)}
{chr(10).join(f"isense{label} {net} 0 dc 0 ac 0" for label, net in senses.items())}
{blocks.holders(values)}
{blocks.nodesets(values, smallsignal.GATES + smallsignal.LOOP_GATES)}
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
    printed = smallsignal.printed(log, prints, "model_blocks")
    folder = os.environ["SIGNOFF_DIR"]
    names = [run for run, _, _ in excitations(nodes, pairs, load)] + ["sense"]
    results = {run: measure.read_wrdata(os.path.join(folder, f"model_ac_{run}.txt"), ["frequency"] + currents)
               for run in names}
    return printed, results


def tone_hz():
    return [multiple * SWEEP_BASE_HZ for multiple in SWEEP_MULTIPLES]


def swept_source(port, volts, tones, peaks, reset_to=None):
    """The lines of one port's two sides: the settled voltage (from reset_to until the nodes
    are released, where given) plus a differential-half tone and a common-mode tone."""
    lines = []
    for side, sign in ((0, 1), (1, -1)):
        source, net = port.sources[side], port.nets[side]
        if reset_to is None:
            base = f"dc {volts[side]:.9g}"
        else:
            points = [(0, reset_to), (RESET_LEVEL_UNTIL, reset_to), (NODE_SETTLED_AT, volts[side])]
            base = "pwl(" + " ".join(f"{time:.6g} {level:.9g}" for time, level in points) + ")"
        lines += [f"{source} {net} {net}_h {base}",
                  f"{source}_h {net}_h {net}_c sin(0 {sign * peaks[0]:.6g} {tones[0]:.9g} {SWEEP_START:.6g})",
                  f"{source}_c {net}_c 0 sin(0 {peaks[1]:.6g} {tones[1]:.9g} {SWEEP_START:.6g})"]
    return lines


def sweep_window():
    start = SWEEP_START + SWEEP_LEAD
    return start, start + 1 / SWEEP_BASE_HZ


def large_signal_run(blocks, code, values):
    """The blocks woken through their reset with every node and sense node at the clamp level,
    then every node and drain swept about its settled voltage by its tones, with each sense
    node held at its own.

    Every pair of an integrator takes the same drain tones: a drain moves the other pairs only
    through the shared output gate's coupling, which is linear and in the admittance.
    """
    vcm = voltage(values, "xdut.vcm")
    tones = tone_hz()
    _, loop_flat = blocks.loop()
    sources = [f"vloop_hold {blocks.net(loop_flat)} 0 dc {voltage(values, loop_flat):.9g}"]
    for label, net in sense_nodes(blocks.cells).items():
        settled = voltage(values, f"xdut.xfilter.{net}")
        points = [(0, vcm), (RESET_LEVEL_UNTIL, vcm), (NODE_SETTLED_AT, settled)]
        sources.append(f"vsense{label} {net} 0 pwl(" + " ".join(f"{time:.6g} {level:.9g}" for time, level in points) + ")")
    for port in blocks.nodes.values():
        sources += swept_source(port, port.volts, tones[:2], SWEEP_PEAK_V[:2], reset_to=vcm)
    for port in blocks.pairs.values():
        sources += swept_source(port, port.volts, tones[2:], SWEEP_PEAK_V[2:])
    sources += held_source(blocks.load)
    swept = list(blocks.nodes.values()) + list(blocks.pairs.values())
    saved = [f"v({net})" for port in swept for net in port.nets]
    saved += [current for port in swept for current in port.currents()]
    saved += [f"i(vsense{label})" for label in sense_nodes(blocks.cells)]
    _, stop = sweep_window()
    stop += 10 * SWEEP_STEP
    body = f"""{smallsignal.preamble()}
{blocks.lines(code, awake=False, open_loop=True)}
{chr(10).join(sources)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(saved)}
tran {SWEEP_STEP:g} {stop:g} 0 {SWEEP_STEP:g}
wrdata model_sweep.txt {' '.join(saved)}
.endc"""
    smallsignal.run("model_sweep", body)
    return measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "model_sweep.txt"), ["time"] + saved)


def bend_powers(count, order=BEND_ORDER):
    """The powers of every monomial of order 2 to order in count variables."""
    found = []
    for total in range(2, order + 1):
        for combination in itertools.combinations_with_replacement(range(count), total):
            found.append(tuple(combination.count(k) for k in range(count)))
    return found


def fit_bends(time, volts, currents, start, stop, step=SWEEP_STEP):
    """Fit static currents against swept voltages over [start, stop].

    volts holds the first of mudif_model.BEND_VARIABLES as deviations from the operating
    point (the node port takes its node's two alone), and currents the differential half and
    common mode that the port draws. Each current is fitted with a constant, every voltage and
    its slope (for the capacitive current), and every monomial of order 2 to BEND_ORDER.
    Returns the bend terms, the linear coefficients of each current (h, c) against the
    voltages, and the rms residual.
    """
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"the sweep record {time[0]:g} to {time[-1]:g} s does not hold {start:g} to {stop:g} s")
    if not 1 <= len(volts) <= len(mudif_model.BEND_VARIABLES):
        raise measure.MeasureError(f"{len(volts)} swept voltages for a port, not 1 to {len(mudif_model.BEND_VARIABLES)}")
    count = int(round((stop - start) / step))
    grid = start + (stop - start) * np.arange(count) / count
    swept = np.array([np.interp(grid, time, values) for values in volts])
    slopes = np.gradient(swept, grid, axis=1)
    powers = bend_powers(len(volts))
    columns = [np.ones(count)] + list(swept) + list(slopes)
    for power in powers:
        columns.append(np.prod([values ** exponent for values, exponent in zip(swept, power)], axis=0))
    basis = np.column_stack(columns)
    scale = np.sqrt(np.mean(basis ** 2, axis=0))
    if np.any(scale == 0):
        raise measure.MeasureError("a swept voltage never moved")
    singular = np.linalg.svd(basis / scale, compute_uv=False)
    if singular[-1] <= 0 or singular[0] / singular[-1] > BEND_CONDITION:
        raise measure.MeasureError(f"the sweep cannot separate the bend terms (condition {singular[0] / max(singular[-1], 1e-300):.3g})")
    targets = np.column_stack([np.interp(grid, time, current) for current in currents])
    solution, *_ = np.linalg.lstsq(basis / scale, targets, rcond=None)
    solution /= scale[:, None]
    residual = float(np.sqrt(np.mean((basis @ solution - targets) ** 2)))
    first = 1 + 2 * len(volts)
    padding = (0,) * (len(mudif_model.BEND_VARIABLES) - len(volts))
    terms = [mudif_model.Bend(power + padding, float(solution[first + k, 0]), float(solution[first + k, 1]))
             for k, power in enumerate(powers)]
    return terms, solution[1:1 + len(volts)].T, residual


def port_sweep(columns, port):
    """A held port's differential half and common mode, and the two currents drawn there."""
    volts_p, volts_n = columns[f"v({port.nets[0]})"], columns[f"v({port.nets[1]})"]
    half, common = port.half
    drawn_p, drawn_n = drawn(columns, port, 0), drawn(columns, port, 1)
    return ((volts_p - volts_n) / 2 - half, (volts_p + volts_n) / 2 - common,
            (drawn_p - drawn_n) / 2, (drawn_p + drawn_n) / 2)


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


# Transistor distortion

def harmonic_amplitudes(time, values, frequency, start, stop, count=HARMONICS):
    """Amplitudes of harmonics 1 to count of a periodic record over [start, stop].

    The record is resampled on a uniform grid and fitted by least squares with a constant and
    a sine and a cosine at every harmonic. The window must lie inside the record and hold a
    whole number of periods, to within 1% of a period.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or time.size < 2:
        raise measure.MeasureError("harmonics: time and values must be 1-D and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) < 0):
        raise measure.MeasureError("harmonics: the record is not finite or runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"harmonics: window {start:g} to {stop:g} s is not inside the record")
    periods = frequency * (stop - start)
    if round(periods) < 1 or abs(periods - round(periods)) > 0.01:
        raise measure.MeasureError(f"harmonics: the window holds {periods:.4g} periods, not a whole number")
    samples = max(64 * count * int(round(periods)), 2 * np.count_nonzero((time >= start) & (time <= stop)))
    grid = start + (stop - start) * np.arange(samples) / samples
    record = np.interp(grid, time, values)
    basis = [np.ones(samples)]
    for harmonic in range(1, count + 1):
        phase = 2 * math.pi * harmonic * frequency * grid
        basis += [np.sin(phase), np.cos(phase)]
    solution = np.linalg.lstsq(np.column_stack(basis), record, rcond=None)[0]
    return np.hypot(solution[1::2], solution[2::2])


def thd_of(amplitudes):
    """THD in dB of harmonic amplitudes, the fundamental first."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 2 or amplitudes[0] <= 0:
        raise measure.MeasureError("THD needs a fundamental and at least one harmonic")
    return float(20 * math.log10(math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]))


def tone_sources(single_ended, peak_a=THD_PEAK_A, hertz=THD_HZ):
    """The photodiode at its operating point with a tone of peak_a differential: all of it into
    inp, or half into inp and half out of inn."""
    start = f"{DISTORTION_TONE_AT:g}"
    if single_ended:
        tones = [f"ipd 0 inp dc {PHOTO_UA}u sin({PHOTO_UA}u {peak_a:g} {hertz:g} {start})"]
    else:
        tones = [f"ipd 0 inp dc {PHOTO_UA}u sin({PHOTO_UA}u {peak_a / 2:g} {hertz:g} {start})",
                 f"itone 0 inn dc 0 sin(0 {-peak_a / 2:g} {hertz:g} {start})"]
    return "\n".join(tones + ["idarkp 0 inp dc 1n", "cpd inp 0 2p", "idarkn 0 inn dc 1n", "cdummy inn 0 2p"])


def transistor_distortion(code, single_ended):
    """Harmonic amplitudes of the whole channel's differential output, woken through its reset."""
    name = f"distortion_{'single' if single_ended else 'differential'}"
    circuit = "\n".join([
        "vdd vdd 0 {vdd}",
        "xdut vdd 0 inp inn outp outn bias_en_in fg_rst_in clamp_in trim0_in trim1_in trim2_in mudif_top",
        tone_sources(single_ended), smallsignal.outputs(), smallsignal.controls(awake=False), smallsignal.trims(code),
    ])
    body = f"""{smallsignal.preamble()}
{circuit}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 1n {DISTORTION_WINDOW[1]:g} 0 2n
let output = v(outp) - v(outn)
wrdata {name}.txt output
.endc"""
    smallsignal.run(name, body)
    columns = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.txt"), ["time", "output"])
    return harmonic_amplitudes(columns["time"], columns["output"], THD_HZ, *DISTORTION_WINDOW)


def print_distortion(label, amplitudes):
    print(f"thd_{label}_db = {thd_of(amplitudes):.3f}")
    for harmonic in (2, 3):
        print(f"h{harmonic}_{label}_dbc = {20 * math.log10(amplitudes[harmonic - 1] / amplitudes[0]):.3f}")
    print(f"fundamental_{label}_mv = {amplitudes[0] * 1e3:.4f}")


def distortion_main():
    code = trimsearch.search()
    for label, single_ended in (("differential", False), ("single_ended", True)):
        print_distortion(label, transistor_distortion(code, single_ended))


# Model

def integrator_model(instance, nodes, pairs, load, runs, columns, printed_gates, held_gates):
    """One integrator's model from its AC, noise and sweep records."""
    label = instance[-1]
    held = [("node", nodes[label])] + [(name, port) for (owner, name), port in pairs.items() if owner == label]
    ports = [mudif_model.Port("node", label)]
    for name, port in held[1:]:
        where, crossed = destination(port, nodes, load)
        ports.append(mudif_model.Port(name, where, crossed))
    frequency, table = port_admittance(runs, held)
    table = halves(table)
    size = len(held)
    conductance = [[0.0] * size for _ in range(size)]
    capacitance = [[0.0] * size for _ in range(size)]
    for i in range(size):
        for j in range(size):
            conductance[i][j], capacitance[i][j] = fit_admittance(frequency, table[:, i, j])

    # Fit each port's bends against its node and its own nets
    start, stop = sweep_window()
    node_h, node_c, _, _ = port_sweep(columns, held[0][1])
    bends = []
    noise = []
    report = {}
    for k, (name, port) in enumerate(held):
        drain_h, drain_c, current_h, current_c = port_sweep(columns, port)
        swept = (node_h, node_c) if name == "node" else (node_h, node_c, drain_h, drain_c)
        terms, linear, residual = fit_bends(columns["time"], swept, (current_h, current_c), start, stop)
        bends.append(terms)
        report[f"bend_residual_{instance[1:]}_{name}_na"] = residual * 1e9
        if name != "node":
            # the sweep's own slope against the AC run's g_me, a check that the sweep sat at
            # the blocks' operating point
            report[f"sweep_g_me_{instance[1:]}_{name}_err_pct"] = (linear[0][0] / conductance[k][0] - 1) * 100
        noise.append(list(noise_density(port)[1]))

    # Fit the sense copies' current and read the mirror's transfer to every port
    drawn_sense = -columns[f"i(vsense{label})"]
    sense_terms, _, residual = fit_bends(columns["time"], (node_h, node_c), (0 * drawn_sense, drawn_sense), start, stop)
    report[f"bend_residual_{instance[1:]}_sense_na"] = residual * 1e9
    injected = runs["sense"]
    sense_transfer = np.zeros((frequency.size, 2 * size), dtype=complex)
    for k, (_, port) in enumerate(held):
        drawn_p, drawn_n = drawn(injected, port, 0), drawn(injected, port, 1)
        sense_transfer[:, k] = (drawn_p - drawn_n) / 2
        sense_transfer[:, size + k] = (drawn_p + drawn_n) / 2
    gates = {gate.name: leak(gate, printed_gates) for gate in held_gates[instance]}
    integrator = mudif_model.Integrator(instance[1:], ports, conductance, capacitance, [[] for _ in ports], noise,
                                        gates, bends, table, sense_terms, sense_transfer)
    return integrator, frequency, report


def main():
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--distortion", action="store_true",
                        help="run the whole channel's transistor distortion at the searched code instead")
    options, rest = parser.parse_known_args(sys.argv[1:])
    smallsignal.configure(rest, "The channel's model from block simulations, against the transistors.")
    if options.distortion:
        distortion_main()
        return
    code = trimsearch.search()
    cells = smallsignal.library()

    # Settle the channel and measure its transimpedance
    settle_name = "model_settle"
    gate_values = smallsignal.settle_channel(settle_name, PHOTO_UA, code)
    frequency, transimpedance = channel_response(settle_name, gate_values, code)
    channel_f3db = measure.cutoff_3db(frequency, transimpedance)
    channel_ripple = measure.passband_ripple_db(frequency, transimpedance, channel_f3db / measure.CHEBYSHEV_EDGE_RATIO)
    print(f"channel: {channel_f3db / 1e6:.3f} MHz, ripple {channel_ripple:.3f} dB", file=sys.stderr, flush=True)

    # Hold each block at the channel's operating point, which sits a few millivolts from where
    # the settle run ended
    values = settled_nets("model_channel_op")
    values.update(gate_values)
    channel_top = netlist.top_level(smallsignal.channel(PHOTO_UA, code, awake=True))
    nodes, pairs, load = channel_ports(cells, channel_top, values)
    blocks = Blocks(cells, channel_top, nodes, pairs, load)
    block_top = netlist.top_level(blocks.lines(code, awake=True))
    held_gates = {instance: hold.gates(cells, block_top, [(instance, cell), ("xcore", "mudif_intcore")])
                  for instance, cell in INTEGRATORS}

    # Run the blocks
    printed, runs = small_signal_run(blocks, code, values, held_gates)
    columns = large_signal_run(blocks, code, values)

    # Build each integrator and the load
    integrators = []
    report = {}
    for instance, _ in INTEGRATORS:
        integrator, table_hz, found = integrator_model(instance, nodes, pairs, load, runs, columns, printed, held_gates)
        integrators.append(integrator)
        report.update(found)
    _, load_table = port_admittance(runs, [(PAIRS[0], load)])
    load_table = halves(load_table)
    g_load, c_load = fit_admittance(table_hz, load_table[:, 0, 0])
    noise_hz, load_noise = noise_density(load)
    channel = mudif_model.Channel(integrators, mudif_model.Load(g_load, c_load, list(load_noise), load_table),
                                  temperature_c=corner_temperature(), noise_hz=list(noise_hz),
                                  admittance_hz=list(table_hz))
    record = mudif_model.record_of(channel)
    record["code"] = code
    record["photo_ua"] = PHOTO_UA
    path = os.path.join(os.environ["SIGNOFF_DIR"], "model_parameters.json")
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)

    # Read the model back from its file, as the records do
    model = mudif_model.load_parameters(path)
    f3db = model.cutoff_hz()
    ripple = model.ripple_db(f3db / mudif_model.CHEBYSHEV_EDGE_RATIO)
    for integrator in model.integrators:
        print(f"g_node_{integrator.name}_us = {integrator.g_node * 1e6:.4f}")
        print(f"c_node_{integrator.name}_pf = {integrator.c_node * 1e12:.4f}")
        common = integrator.admittance[:, len(integrator.ports), len(integrator.ports)]
        print(f"g_common_{integrator.name}_us = {np.interp(THD_HZ, table_hz, common.real) * 1e6:.4f}")
        print(f"b_common_{integrator.name}_us = {np.interp(THD_HZ, table_hz, common.imag) * 1e6:.4f}")
        for j, port in enumerate(integrator.ports[1:], 1):
            print(f"g_me_{integrator.name}_{port.name}_us = {integrator.g_me(j) * 1e6:.4f}")
            print(f"g_out_{integrator.name}_{port.name}_us = {integrator.conductance[j][j] * 1e6:.4f}")
            print(f"c_out_{integrator.name}_{port.name}_ff = {integrator.capacitance[j][j] * 1e15:.3f}")
    for name, value in report.items():
        print(f"{name} = {value:.4f}")
    print(f"g_load_us = {model.load.g_load * 1e6:.4f}")
    print(f"c_load_ff = {model.load.c_load * 1e15:.3f}")
    print(f"channel_f3db_mhz = {channel_f3db / 1e6:.4f}")
    print(f"channel_ripple_db = {channel_ripple:.4f}")
    print(f"channel_dc_kohm = {abs(transimpedance[0]) / 1e3:.4f}")
    print(f"f3db_mhz = {f3db / 1e6:.4f}")
    print(f"ripple_db = {ripple:.4f}")
    print(f"dc_kohm = {model.dc_transimpedance() / 1e3:.4f}")
    print(f"cutoff_err_pct = {abs(f3db / channel_f3db - 1) * 100:.4f}")
    fitted = copy.copy(model)
    fitted.admittance_hz = []
    print(f"f3db_fit_mhz = {fitted.cutoff_hz() / 1e6:.4f}")
    print(f"in_rms_na = {model.input_noise_rms() * 1e9:.4f}")
    print(f"droop_mv = {max(abs(value) for value in model.droop_v().values()) * 1e3:.6f}")

    # Distortion, and each node's swing against the sweep's reach
    for label, single_ended in (("differential", False), ("single_ended", True)):
        amplitudes = model.harmonics(THD_PEAK_A, THD_HZ, single_ended=single_ended)
        print_distortion(label, amplitudes)
        swings = model.swings(THD_PEAK_A, THD_HZ, single_ended=single_ended)
        reach = max(max(swings[f"{node}_h"] / SWEEP_PEAK_V[0], swings[f"{node}_c"] / SWEEP_PEAK_V[1])
                    for node in mudif_model.NODES[:3])
        print(f"sweep_reach_{label} = {reach:.4f}")
    print(f"thd_db = {model.thd_db(THD_PEAK_A, THD_HZ):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (smallsignal.RunError, measure.MeasureError, mudif_model.ModelError, netlist.NetlistError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
