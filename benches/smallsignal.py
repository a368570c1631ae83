"""MUDIF channel runs"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import measure
import netlist

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["ip/mudif_int1.spice", "ip/mudif_int2.spice", "ip/mudif_int3.spice",
           "ip/mudif_filter.spice", "ip/mudif_top.spice"]
CHANNEL_CELLS = ["mudif_bias", "mudif_cmloop", "mudif_drv", "mudif_intcore", "mudif_load"]
GATES = ["fgip", "fgin", "fgop", "fgon", "fgm"]
# the sense and reference gates of int1's common-mode loop, and the output of its first
# stage: with both gates held, nothing else sets that node at DC, so it is held as well
LOOP_GATES = ["fgc", "fgr", "o1"]
INTEGRATORS = ["xint1", "xint2", "xint3"]
HOLDER_HENRY = "1e12"

# A held point is taken where the channel has stopped moving. The reset sequence runs in 1 ns
# steps to 3 us, where int1's loop and sense nodes may still move by tens of millivolts per
# microsecond (about 40 mV/us at the ff corners with 20 uA), so the awake channel runs on in
# 10 us runs from the last run's node voltages until every gate and loop node moves less than
# 0.1 mV/us over the last microsecond. The settles of a whole sign-off run end at 0.002 to
# 0.016 mV/us, and run on to 33 us the channel still moves by about 0.005 mV/us (ff_cold and
# ff_hot with 20 uA), a twentieth of the bound.
RESET_STOP, RESET_STEP = 3e-6, "1n"
MORE_STOP, MORE_STEP = 10e-6, "10n"
MORE_RUNS = 10
RATE_LENGTH = 1e-6
SETTLED_MV_US = 0.1

# Cells taken from ip/ as plain files, for a configuration that lists only some of them
_plain_cells = []


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Conditions:
    """Temperature and supply of a run; None keeps the corner's own."""
    temp: float = None
    vdd: float = None

    def lines(self):
        lines = []
        if self.temp is not None:
            lines.append(f".temp {self.temp:g}")
        if self.vdd is not None:
            lines.append(f".param vdd={self.vdd:g}")
        return "\n".join(lines)

    def describe(self):
        temp = "the corner's temperature" if self.temp is None else f"{self.temp:g} C"
        vdd = "the corner's supply" if self.vdd is None else f"{self.vdd:g} V"
        return f"{temp}, {vdd}"


CORNER = Conditions()


def configure(argv, description):
    """Read the options that every channel bench takes."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--plain", default="",
                        help="cells to include from ip/ as plain files, comma-separated")
    options = parser.parse_args(argv)
    use_plain_cells([cell for cell in options.plain.split(",") if cell])
    return options


def use_plain_cells(cells):
    unknown = [cell for cell in cells if cell not in CHANNEL_CELLS]
    if unknown:
        raise RunError(f"no channel cell {', '.join(unknown)} to include as a plain file")
    _plain_cells[:] = cells


def channel_gates(top="xdut"):
    """The hierarchical names of every floating gate in the channel."""
    cores = [f"{top}.xfilter.{integrator}.xcore.{gate}" for integrator in INTEGRATORS for gate in GATES]
    return cores + [f"{top}.xcm.{gate}" for gate in LOOP_GATES]


def environment():
    """The sign-off run's header, netlist and folder; a run outside signoff has none."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise RunError(f"{missing} is not set: run this bench through signoff") from None


def library_files():
    """The netlist and every file whose cells the decks include, in include order."""
    _, netlist_path, _ = environment()
    return [netlist_path] + [ROOT / "ip" / f"{cell}.spice" for cell in _plain_cells] + [ROOT / parent for parent in PARENTS]


def library():
    """Every subcircuit that the decks see, each defined exactly once."""
    parts = []
    for path in library_files():
        try:
            parts.append(netlist.parse(path.read_text()))
        except OSError as error:
            raise RunError(f"{path}: {error}") from None
        except netlist.NetlistError as error:
            raise RunError(f"{path.name}: {error}") from None
    try:
        cells = netlist.merge(*parts)
    except netlist.NetlistError as error:
        raise RunError(f"{error} (a cell in the netlist must not be given with --plain)") from None
    missing = [cell for cell in CHANNEL_CELLS if cell not in cells]
    if missing:
        raise RunError(f"no subcircuit {', '.join(missing)} in the netlist: list it in cell or give it with --plain")
    return cells


def preamble(conditions=CORNER):
    header, _, _ = environment()
    library()
    lines = [f'.include "{header}"'] + [f'.include "{path}"' for path in library_files()]
    if conditions.lines():
        lines.append(conditions.lines())
    return "\n".join(lines)


def run(name, body):
    """Write and run one deck in the run folder, and return its log text."""
    _, _, folder = environment()
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    print(f"running {deck.name}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|no such vector|failed!"
                        r"|no such device", line)]
    if done.returncode != 0 or bad:
        raise RunError(f"{deck.name} failed: {(bad or [f'exit {done.returncode}'])[0].strip()}")
    return log


def printed(log, names, source):
    """Each value that a deck printed as NAME = VALUE, exactly once for every name."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise RunError(f"{source}: {len(found)} values printed for {name}, not one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise RunError(f"{source}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise RunError(f"{source}: {name} = {found[0]} is not finite")
    return values


def channel_loop_nodes(top="xdut", filter_path="xdut.xfilter"):
    """The nodes of the channel's loops, beside its held gates, whose settling a held point needs:
    int1's nodes and its common-mode loop, the other integrators' nodes, each core's CMFF sense
    node, the vcm buffer's output and the channel's outputs. top and filter_path are the paths
    of mudif_top's and mudif_filter's nets ("" for nets at the top level)."""
    def path(*parts):
        return ".".join(part for part in parts if part)

    nodes = ["inp", "inn", "outp", "outn"]
    nodes += [path(top, net) for net in ("vbpi1", "vcm")]
    nodes += [path(top, "xcm", net) for net in ("d2", "tail")]
    nodes += [path(filter_path, net) for net in ("p2", "n2", "p3", "n3")]
    nodes += [path(filter_path, integrator, "xcore", "vs") for integrator in INTEGRATORS]
    return nodes


def _settle_deck(conditions, circuit, state, vectors, gates, analysis, run_name):
    prints = "\n".join(f"print v({gate})[length(v({gate}))-1]" for gate in gates)
    return f"""{preamble(conditions)}
{circuit}
{f'.include "{state}"' if state else ''}
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
save {' '.join(vectors)}
{analysis}
wrnodev {run_name}_end.ic
wrdata {run_name}.txt {' '.join(vectors)}
{prints}
.endc"""


def settle_gates(name, circuit, awake, gates, loop_nodes, conditions=CORNER, more_runs=MORE_RUNS):
    """Settle the channel through its reset sequence until it has stopped moving, and return the
    settled voltage of each gate, by name.

    circuit runs the reset sequence and awake is the same circuit with the controls at their
    awake levels. The first run takes the reset sequence to RESET_STOP; while some gate or loop
    node still moves faster than SETTLED_MV_US over the last RATE_LENGTH of a run, the awake
    circuit runs on for MORE_STOP from the last run's node voltages, at most more_runs times.
    Prints NAME_us, the settle's length, and NAME_mv_us, the fastest rate at its end, as
    figures, and each node's rate on stderr. A settle that has not stopped raises RunError. The
    settled node voltages are left in NAME.ic, for nodesets().
    """
    _, _, folder = environment()
    watched = list(dict.fromkeys(list(gates) + list(loop_nodes)))
    vectors = [f"v({node})" for node in watched]
    run_name, state, length = name, None, 0.0
    for more in range(more_runs + 1):
        if more == 0:
            body = _settle_deck(conditions, circuit, None, vectors, gates, f"tran {RESET_STEP} {RESET_STOP:g}", name)
            length = RESET_STOP
        else:
            run_name = f"{name}_more{more}"
            body = _settle_deck(conditions, awake, state, vectors, gates, f"tran {MORE_STEP} {MORE_STOP:g}", run_name)
            length += MORE_STOP
        log = run(run_name, body)
        state = folder / f"{run_name}_end.ic"
        try:
            columns = measure.read_wrdata(folder / f"{run_name}.txt", ["time"] + vectors)
            # V/s to mV/us
            rates = {node: 1e-3 * measure.end_rate(columns["time"], columns[f"v({node})"], RATE_LENGTH)
                     for node in watched}
        except measure.MeasureError as error:
            raise RunError(f"{run_name}: {error}") from None
        fastest = max(rates, key=lambda node: abs(rates[node]))
        print(f"{run_name}: after {length * 1e6:g} us, {fastest} moves {rates[fastest]:+.4f} mV/us",
              file=sys.stderr, flush=True)
        if abs(rates[fastest]) < SETTLED_MV_US:
            break

    # Report the end of the settle, and keep its state for the held decks
    for node in watched:
        print(f"{name}: {node} moves {rates[node]:+.4f} mV/us", file=sys.stderr)
    print(f"{name}_us = {length * 1e6:g}")
    print(f"{name}_mv_us = {abs(rates[fastest]):.4f}", flush=True)
    if abs(rates[fastest]) >= SETTLED_MV_US:
        raise RunError(f"{name} has not settled: after {length * 1e6:g} us {fastest} still moves "
                       f"{rates[fastest]:+.4f} mV/us, against less than {SETTLED_MV_US:g}")
    try:
        text = state.read_text()
    except OSError as error:
        raise RunError(f"{state.name}: {error}") from None
    (folder / f"{name}.ic").write_text(f"* the settled state of {name}, from {state.name}\n{text}")
    values = printed(log, [f"v({gate})[length(v({gate}))-1]" for gate in gates], run_name)
    return {gate: values[f"v({gate})[length(v({gate}))-1]"] for gate in gates}


def nodesets(name):
    """Nodesets at the settled voltages of a settle_gates run, so that the held deck's operating
    point starts where the transient ended; a lossless integrator has no other DC anchor."""
    _, _, folder = environment()
    path = folder / f"{name}.ic"
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path.name}: {error}") from None
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.ic\s+v\(([^)#]+)\)\s*=\s*(\S+)\s*$", line)
        # the holders alone set the floating gates
        if match and match[1].rsplit(".", 1)[-1] not in GATES + LOOP_GATES:
            lines.append(f".nodeset v({match[1]})={match[2]}")
    if not lines:
        raise RunError(f"{path.name} holds no node voltage")
    return "\n".join(lines)


def holders(values):
    """The holder of each floating gate: a DC source behind 1e12 H."""
    lines = []
    for index, (gate, volts) in enumerate(values.items()):
        lines.append(f"lhold{index} {gate} hold{index} {HOLDER_HENRY}")
        lines.append(f"vhold{index} hold{index} 0 dc {volts:.10g}")
    return "\n".join(lines)


def code_bits(code):
    if not 0 <= code <= 7:
        raise RunError(f"trim code {code} is outside 0 to 7")
    return [(code >> bit) & 1 for bit in range(3)]


def controls(awake):
    """Sequencer levels through 1 kOhm: the reset sequence in a transient, or the awake state."""
    if awake:
        levels = {"bias_en_in": "{vdd}", "fg_rst_in": "0", "clamp_in": "0"}
    else:
        # the sequencer's timing: enable at 100 ns, fg_rst falls 18 cycles later, clamp one after
        levels = {"bias_en_in": "pwl(0 0 100n 0 101n {vdd})",
                  "fg_rst_in": "pwl(0 {vdd} 460n {vdd} 461n 0)",
                  "clamp_in": "pwl(0 {vdd} 480n {vdd} 481n 0)"}
    lines = []
    for port, level in levels.items():
        lines.append(f"v{port} {port}_src 0 {level}")
        lines.append(f"r{port} {port}_src {port} 1k")
    return "\n".join(lines)


def trims(code):
    lines = []
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"vtrim{bit} trim{bit}_src 0 {'{vdd}' if level else '0'}")
        lines.append(f"rtrim{bit} trim{bit}_src trim{bit}_in 1k")
    return "\n".join(lines)


def photodiode(photo_ua, ac=""):
    """The photodiode into inp with 2 pF, and the matched dummy with dark current on inn."""
    return "\n".join([
        f"ipd 0 inp dc {photo_ua}u {ac}",
        "idarkp 0 inp dc 1n",
        "cpd inp 0 2p",
        "idarkn 0 inn dc 1n",
        "cdummy inn 0 2p",
    ])


def outputs():
    return "cnextp outp 0 0.5p\ncnextn outn 0 0.5p"


def channel(photo_ua, code, awake, ac=""):
    """The whole channel with its testbench parts."""
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "xdut vdd 0 inp inn outp outn bias_en_in fg_rst_in clamp_in trim0_in trim1_in trim2_in mudif_top",
        photodiode(photo_ua, ac), outputs(), controls(awake), trims(code),
    ])


def settle_channel(name, photo_ua, code, conditions=CORNER, more_runs=MORE_RUNS):
    """Settle the whole channel through its reset sequence; returns the gate values."""
    return settle_gates(name, channel(photo_ua, code, awake=False), channel(photo_ua, code, awake=True),
                        channel_gates(), channel_loop_nodes(), conditions, more_runs)


def held_channel(name, photo_ua, code, conditions=CORNER, ac=""):
    """Settle the channel through its reset sequence, then return the awake circuit with holders."""
    values = settle_channel(f"{name}_settle", photo_ua, code, conditions)
    return settled_channel(f"{name}_settle", values, photo_ua, code, ac)


def settled_channel(settle_name, values, photo_ua, code, ac=""):
    """The awake channel held at the gate values of a settle_gates run."""
    return "\n".join([channel(photo_ua, code, awake=True, ac=ac), holders(values), nodesets(settle_name)])


def held_run(name, photo_ua, code, analysis, conditions=CORNER, ac="ac 1", extra=""):
    """Settle the channel and run the analysis on the held circuit, both at one set of conditions.

    analysis is the control block's body after the operating point; the log is returned.
    """
    circuit = held_channel(name, photo_ua, code, conditions, ac)
    body = f"""{preamble(conditions)}
{circuit}
{extra}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{analysis}
.endc"""
    return run(name, body)


def cosim_include():
    """The sequencer's co-simulation subcircuit, with the project's root filled in."""
    _, _, folder = environment()
    compiled = ROOT / "build" / "rtl" / "mudif_seq.vvp"
    if not compiled.is_file():
        raise RunError(f"{compiled} is missing: run make rtl first")
    text = (ROOT / "benches" / "seq_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "seq_cosim.spice").write_text(text)
    return f'.include "{folder / "seq_cosim.spice"}"'


def sequenced_channel(code, sources, enable_at=500e-9):
    """The whole channel woken by its co-simulated sequencer, with the trim pins at code.

    sources holds the photodiode and dummy lines, whose inp and inn the channel takes.
    """
    bits = code_bits(code)
    lines = [
        cosim_include(),
        "vdd vdd 0 {vdd}",
        "xdut vdd 0 inp inn outp outn bias_en fg_rst clamp trim0 trim1 trim2 mudif_top",
        "xseq vdd 0 clk rst_n enable trim_in2 trim_in1 trim_in0 bias_en fg_rst clamp ready trim2 trim1 trim0 seq_cosim",
        sources,
        outputs(),
        "vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)",
        "rclk clk_src clk 100",
        "vrst rst_n_src 0 pwl(0 0 60n 0 60.2n {vdd})",
        "rrst rst_n_src rst_n 100",
        f"venable enable_src 0 pwl(0 0 {enable_at:g} 0 {enable_at + 1e-9:g} {{vdd}})",
        "renable enable_src enable 100",
    ]
    for bit in (2, 1, 0):
        lines.append(f"vtrim{bit} trim_in{bit}_src 0 {'{vdd}' if bits[bit] else '0'}")
        lines.append(f"rtrim{bit} trim_in{bit}_src trim_in{bit} 100")
    return "\n".join(lines)
