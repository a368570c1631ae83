#!/usr/bin/env python3
"""MUDIF sequencer bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/mudif_seq.sv", "tb/mudif_seq_model.sv", "tb/mudif_seq_tb.sv"]
CASES = ("reset", "clean_wake", "short_glitch", "clock_glitch", "enable_drop",
         "drop_in_reset", "trim_awake", "reset_mid_run", "random")
COMPILED = "mudif_seq_tb.vvp"
LOG = "seq.log"

# The testbench stops itself on a cycle count; this only catches a hung simulator
HUNG_AFTER_S = 600

CASE_LINE = re.compile(r"case (\w+) failures = (\d+) checks = (\d+)")
TOTAL_LINE = re.compile(r"failures = (\d+)")


class BenchError(RuntimeError):
    pass


def parse(text):
    """Failures of every case and the total, from the testbench's summary."""
    cases = {}
    total = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("watchdog"):
            raise BenchError(f"the simulation did not finish: {line}")

        if line.startswith("case"):
            match = CASE_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"line {number} is garbled: {line!r}")
            name, failures, checks = match[1], int(match[2]), int(match[3])
            if name not in CASES:
                raise BenchError(f"line {number} names an unknown case {name}")
            if name in cases:
                raise BenchError(f"line {number} gives case {name} a second time")
            if total is not None:
                raise BenchError(f"line {number} gives case {name} after the total")
            if checks == 0:
                raise BenchError(f"case {name} checked nothing")
            cases[name] = failures

        elif line.startswith("failures"):
            match = TOTAL_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"line {number} is garbled: {line!r}")
            if total is not None:
                raise BenchError(f"line {number} gives the total a second time")
            total = int(match[1])

    # Require every case and a total that adds up
    missing = [name for name in CASES if name not in cases]
    if missing:
        raise BenchError(f"no summary for case {', '.join(missing)}")
    if total is None:
        raise BenchError("no total: the simulation did not finish")
    if total != sum(cases.values()):
        raise BenchError(f"the total {total} differs from the sum of the cases, {sum(cases.values())}")
    return cases, total


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set: run this bench through signoff or set it to a run folder")
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"the run folder {folder} does not exist")
    return folder


def simulate(folder):
    """Compile the testbench and the RTL into folder, run it there and return its output."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    sources = [ROOT / source for source in SOURCES]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    # Compile
    print(f"compiling {', '.join(SOURCES)}", file=sys.stderr)
    done = subprocess.run([iverilog, "-g2012", "-o", COMPILED, *map(str, sources)],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()[-2000:]}")

    # Simulate
    print(f"running {COMPILED} in {folder}", file=sys.stderr)
    try:
        done = subprocess.run([vvp, "-n", COMPILED], cwd=folder, capture_output=True, text=True,
                              timeout=HUNG_AFTER_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp did not finish in {HUNG_AFTER_S} s") from None
    (folder / LOG).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}: {(done.stderr or done.stdout).strip()[-2000:]}")
    return done.stdout


def main():
    folder = run_folder()
    cases, total = parse(simulate(folder))
    print(f"failures = {total}")
    for name in CASES:
        print(f"{name}_failures = {cases[name]}")
    if total:
        print(f"{total} failures, see {folder / LOG}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
