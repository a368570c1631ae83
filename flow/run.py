#!/usr/bin/env python3
"""MUDIF sequencer flow bench"""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "mudif_seq.sdc"
CORNERS = ("slow", "fast")
TIME_LIMIT_MINUTES = 25
UNCONSTRAINED_NS = 1e6

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FLOW_VARIABLE = re.compile(r"^([A-Z_]+): (.*)$")
ELECTRICAL = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", *ELECTRICAL)
LAYOUT_FIGURES = ("drc_markers", "antenna_violations")
FLOW_VARIABLES = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
ROUTE_DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(RuntimeError):
    """A flow run or report that cannot give its figures."""


def parse_figures(text, names, source):
    """Return the value printed as "name = number" for each of names, exactly once each."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise FlowError(f"{source}: {len(values)} values printed for {name}, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"{source}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"{source}: {name} = {values[0]} is not finite")
        figures[name] = value
    return figures


def count(value, name, source):
    """Check that a figure is a count."""
    if value < 0 or value != int(value):
        raise FlowError(f"{source}: {name} = {value} is not a count")
    return int(value)


def slack(value, name, source):
    """Check that a slack comes from a constrained path."""
    if abs(value) >= UNCONSTRAINED_NS:
        raise FlowError(f"{source}: {name} = {value} means no constrained path")
    return value


def parse_flow_variables(text, names):
    """Return the values that `make print-NAME` printed for each of names."""
    found = {}
    for line in text.splitlines():
        match = FLOW_VARIABLE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow gave no value for {', '.join(missing)}")
    return found


def count_drc_report(text, source):
    """Count the violations in a detailed router's DRC report."""
    violations = 0
    open_entry = False
    for number, line in enumerate(text.splitlines(), 1):
        entry = line.strip()
        if not entry:
            continue
        if entry.startswith("violation type:"):
            if open_entry:
                raise FlowError(f"{source}:{number}: violation without a bbox before it")
            violations += 1
            open_entry = True
        elif entry.startswith("srcs:") and open_entry:
            continue
        elif re.match(r"^bbox = \(.*\) - \(.*\) on Layer \S+$", entry) and open_entry:
            open_entry = False
        else:
            raise FlowError(f"{source}:{number}: unexpected line {entry!r}")
    if open_entry:
        raise FlowError(f"{source}: last violation has no bbox")
    return violations


def read_metric(path, key):
    """Return a number from a flow metrics JSON file."""
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FlowError(f"{path}: cannot be read ({error})") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: no number for {key}")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: cannot be read ({error})") from None


def summarise(route_drc, layout, corners):
    """Combine the layout and per-corner timing figures into the bench's figures."""
    figures = {}
    figures["route_drc_violations"] = count(route_drc, "route_drc_violations", "route")
    final_drc = count(layout["drc_markers"], "drc_markers", "layout")
    figures["drc_violations"] = max(figures["route_drc_violations"], final_drc)
    figures["antenna_violations"] = count(layout["antenna_violations"], "antenna_violations", "layout")

    # Take the larger count of the two corners, so a pin that fails at both counts once
    for name in ELECTRICAL:
        figures[name] = max(count(corners[corner][name], name, corner) for corner in corners)
    figures["violations"] = (figures["drc_violations"] + figures["antenna_violations"]
                             + sum(figures[name] for name in ELECTRICAL))

    for corner, timing in corners.items():
        figures[f"setup_slack_{corner}_ns"] = slack(timing["setup_slack_ns"], "setup_slack_ns", corner)
        figures[f"hold_slack_{corner}_ns"] = slack(timing["hold_slack_ns"], "hold_slack_ns", corner)
    figures["worst_slack_ns"] = min(figures[f"{check}_slack_{corner}_ns"]
                                    for check in ("setup", "hold") for corner in corners)
    return figures


def run(step, command, folder, log_name, deadline, env):
    """Run a command in its own process group, log its output and return it."""
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise FlowError(f"the {TIME_LIMIT_MINUTES} minute limit was reached before {log_name}")
    log_path = folder / log_name
    print(f"flow: {step} ({log_path})", file=sys.stderr, flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=remaining)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{log_name}: stopped at the {TIME_LIMIT_MINUTES} minute limit") from None
        except BaseException:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise
    text = read_text(log_path)
    if code != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{log_name}: exit {code}\n{tail}")
    return text


def stop(number, frame):
    raise FlowError(f"stopped by signal {number}")


def main():
    start = time.monotonic()

    # Stop the flow's own process group with this one, because it runs in a session of its own
    signal.signal(signal.SIGTERM, stop)
    deadline = start + TIME_LIMIT_MINUTES * 60

    # Check the tools and the run folder
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {flow_home}")
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set: run this bench through signoff or set it to a new folder")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc can hang with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home))
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_HOME={flow_home}"]

    # Run the flow
    run("running the stock flow", make, work, "flow.log", deadline, env)
    printed = run("reading the flow variables", [*make, *(f"print-{name}" for name in FLOW_VARIABLES)],
                  work, "variables.log", deadline, env)
    variables = parse_flow_variables(printed, FLOW_VARIABLES)
    results = Path(variables["RESULTS_DIR"])
    reports = Path(variables["REPORTS_DIR"])
    logs = Path(variables["LOG_DIR"])
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    # Read the router's own count
    route_report = reports / "5_route_drc.rpt"
    route_drc = count_drc_report(read_text(route_report), route_report)
    route_metric = read_metric(logs / "5_2_route.json", ROUTE_DRC_METRIC)
    if route_metric != route_drc:
        raise FlowError(f"{route_report} lists {route_drc} violations, the route metrics {route_metric}")

    # Check the final layout
    layout_env = dict(env, MUDIF_ODB=str(odb), MUDIF_DRC_REPORT=str(work / "final_drc.rpt"),
                      MUDIF_ANTENNA_REPORT=str(work / "final_antenna.rpt"))
    printed = run("checking DRC and antennas on the final layout",
                  ["openroad", "-exit", "-no_init", "-threads", "2", str(FLOW_DIR / "layout.tcl")],
                  work, "layout.log", deadline, layout_env)
    layout = parse_figures(printed, LAYOUT_FIGURES, "layout.log")
    final_drc = count_drc_report(read_text(work / "final_drc.rpt"), work / "final_drc.rpt")
    if final_drc != layout["drc_markers"]:
        raise FlowError(f"final_drc.rpt lists {final_drc} violations, the markers {layout['drc_markers']:g}")

    # Time each corner with only its own Liberty loaded
    corners = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1 or not Path(libraries[0]).is_file():
            raise FlowError(f"{corner.upper()}_LIB_FILES must name one Liberty file, not {libraries}")
        corner_env = dict(env, MUDIF_LIB=libraries[0], MUDIF_ODB=str(odb), MUDIF_SPEF=str(spef),
                          MUDIF_SDC=str(SDC))
        log_name = f"timing_{corner}.log"
        printed = run(f"timing the {corner} corner",
                      ["openroad", "-exit", "-no_init", "-threads", "2", str(FLOW_DIR / "timing.tcl")],
                      work, log_name, deadline, corner_env)
        corners[corner] = parse_figures(printed, TIMING_FIGURES, log_name)

    figures = summarise(route_drc, layout, corners)
    print(f"flow: done in {(time.monotonic() - start) / 60:.1f} minutes", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
