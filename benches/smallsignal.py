"""Small-signal runs of the channel from a settled reset sequence.

ngspice cannot linearise around a transient state, and a floating gate has no DC path. So the
transient deck runs the reset sequence first, and the small-signal deck then holds every floating
gate at its settled value through a 1e12 H inductor from a DC source. ngspice stops with a time
step too small when such an inductor sits in a transient, so the two decks are separate runs.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["ip/mudif_int1.spice", "ip/mudif_int2.spice", "ip/mudif_int3.spice",
           "ip/mudif_filter.spice", "ip/mudif_top.spice"]
GATES = ["fgip", "fgin", "fgop", "fgon", "fgm"]
HOLDER_HENRY = "1e12"


class RunError(RuntimeError):
    pass


def channel_gates(top="xdut"):
    """The hierarchical names of every floating gate in the channel."""
    return [f"{top}.xfilter.xint{index}.xcore.{gate}" for index in (1, 2, 3) for gate in GATES]


def environment():
    """The sign-off run's header, netlist and folder; a run outside signoff has none."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise RunError(f"{missing} is not set: run this bench through signoff") from None


def preamble(overrides=""):
    header, netlist, _ = environment()
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / parent}"' for parent in PARENTS]
    if overrides:
        lines.append(overrides)
    return "\n".join(lines)


def run(name, body):
    """Write and run one deck in the run folder, and return its log text."""
    _, _, folder = environment()
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    print(f"running {deck.name}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|no such vector|failed!", line)]
    if done.returncode != 0 or bad:
        raise RunError(f"{deck.name} failed: {(bad or [f'exit {done.returncode}'])[0].strip()}")
    return log


def settle_gates(name, circuit, gates, stop="3u", step="1n"):
    """Run the reset sequence and return the settled voltage of each gate, by name.

    The run also leaves every node's settled voltage in NAME.ic, for nodesets().
    """
    prints = "\n".join(f"print v({gate})[length(v({gate}))-1]" for gate in gates)
    body = f"""{preamble()}
{circuit}
.control
set num_threads=1
set numdgt=10
tran {step} {stop}
wrnodev {name}.ic
{prints}
.endc"""
    log = run(name, body)
    found = {}
    for gate in gates:
        match = re.search(rf"(?m)^v\({re.escape(gate)}\)\[length\(v\({re.escape(gate)}\)\)-1\]\s*=\s*(\S+)", log)
        if not match:
            raise RunError(f"{name}: no settled value printed for {gate}")
        found[gate] = float(match[1])
    return found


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
        if match and match[1].rsplit(".", 1)[-1] not in GATES:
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


def held_channel(name, photo_ua, code, ac=""):
    """Settle the channel through its reset sequence, then return the awake deck with holders."""
    values = settle_gates(f"{name}_settle", channel(photo_ua, code, awake=False), channel_gates())
    return "\n".join([channel(photo_ua, code, awake=True, ac=ac), holders(values), nodesets(f"{name}_settle")])
