"""Flow bench report tests"""

import json
import os
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run as flow  # noqa: E402

# Written by drt::check_drc in OpenROAD 26Q2 on a routed mudif_seq with one register moved off its wires
DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:_01_
\tbbox = (34.8150, 20.0950) - (34.9350, 20.1450) on Layer li1
violation type: Short
\tsrcs: net:_01_ inst:ready$_DFF_PN0_
\tbbox = (34.6450, 20.1450) - (34.7650, 20.3150) on Layer li1
"""

# The end of flow/timing.tcl's log at the fast corner
TIMING_LOG = """\
            14.7571   slack (MET)


setup_slack_ns = 14.7571
hold_slack_ns = 0.1656
max_slew_violations = 0
max_capacitance_violations = 0
max_fanout_violations = 0
"""

# `make print-NAME` on the stock Makefile, one variable
VARIABLES_LOG = """\
RESULTS_DIR: /tmp/run/flow/results/sky130hd/mudif_seq/base
SLOW_LIB_FILES: /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib
"""


def corner(setup, hold, slew=0, capacitance=0, fanout=0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "max_slew_violations": slew,
            "max_capacitance_violations": capacitance, "max_fanout_violations": fanout}


CLEAN_LAYOUT = {"drc_markers": 0, "antenna_violations": 0}


# Figures printed by the Tcl scripts
def test_timing_log_gives_its_figures():
    figures = flow.parse_figures(TIMING_LOG, flow.TIMING_FIGURES, "timing_fast.log")
    assert figures == corner(14.7571, 0.1656)


def test_missing_figure_fails():
    text = TIMING_LOG.replace("hold_slack_ns = 0.1656\n", "")
    with pytest.raises(flow.FlowError, match="0 values printed for hold_slack_ns"):
        flow.parse_figures(text, flow.TIMING_FIGURES, "timing_fast.log")


def test_repeated_figure_fails():
    with pytest.raises(flow.FlowError, match="2 values printed for setup_slack_ns"):
        flow.parse_figures(TIMING_LOG + "setup_slack_ns = 3.0\n", flow.TIMING_FIGURES, "timing_fast.log")


@pytest.mark.parametrize("value", ["INF", "nan", "0.16ns", "-"])
def test_garbled_figure_fails(value):
    text = TIMING_LOG.replace("hold_slack_ns = 0.1656", f"hold_slack_ns = {value}")
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.parse_figures(text, flow.TIMING_FIGURES, "timing_fast.log")


# Router reports
def test_drc_report_counts_violations():
    assert flow.count_drc_report(DRC_REPORT, "final_drc.rpt") == 2


def test_empty_drc_report_is_clean():
    assert flow.count_drc_report("", "5_route_drc.rpt") == 0


def test_drc_report_without_bbox_fails():
    text = DRC_REPORT.replace("\tbbox = (34.8150, 20.0950) - (34.9350, 20.1450) on Layer li1\n", "")
    with pytest.raises(flow.FlowError, match="without a bbox"):
        flow.count_drc_report(text, "final_drc.rpt")


def test_drc_report_cut_short_fails():
    text = DRC_REPORT.rsplit("\tbbox", 1)[0]
    with pytest.raises(flow.FlowError, match="no bbox"):
        flow.count_drc_report(text, "final_drc.rpt")


def test_drc_report_with_unknown_line_fails():
    with pytest.raises(flow.FlowError, match="unexpected line"):
        flow.count_drc_report(DRC_REPORT + "Segmentation fault\n", "final_drc.rpt")


# Metrics and variables
def test_metric_is_read(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 2, flow.ROUTE_DRC_METRIC: 0}))
    assert flow.read_metric(path, flow.ROUTE_DRC_METRIC) == 0


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no such file"):
        flow.read_metric(tmp_path / "5_2_route.json", flow.ROUTE_DRC_METRIC)


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": ', '{"other": 0}',
                                  '{"detailedroute__route__drc_errors": "0"}', "[0]"])
def test_garbled_metrics_fail(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.read_metric(path, flow.ROUTE_DRC_METRIC)


def test_flow_variables_are_read():
    names = ("RESULTS_DIR", "SLOW_LIB_FILES")
    variables = flow.parse_flow_variables(VARIABLES_LOG, names)
    assert variables["RESULTS_DIR"] == "/tmp/run/flow/results/sky130hd/mudif_seq/base"
    assert variables["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_n40C_1v40.lib")


def test_missing_flow_variable_fails():
    with pytest.raises(flow.FlowError, match="FAST_LIB_FILES"):
        flow.parse_flow_variables(VARIABLES_LOG, ("RESULTS_DIR", "FAST_LIB_FILES"))


# Combined figures
def test_clean_run_sums_to_zero():
    figures = flow.summarise(0, CLEAN_LAYOUT, {"slow": corner(10.98, 0.91), "fast": corner(14.76, 0.17)})
    assert figures["violations"] == 0
    assert figures["worst_slack_ns"] == 0.17
    assert figures["setup_slack_slow_ns"] == 10.98


@pytest.mark.parametrize("slow, fast, worst", [
    (corner(-0.30, 0.91), corner(14.76, 0.17), -0.30),
    (corner(10.98, 0.91), corner(14.76, -0.02), -0.02),
    (corner(10.98, -0.40), corner(-0.10, 0.17), -0.40),
    (corner(10.98, 0.05), corner(0.02, 0.17), 0.02),
])
def test_worst_slack_over_checks_and_corners(slow, fast, worst):
    assert flow.summarise(0, CLEAN_LAYOUT, {"slow": slow, "fast": fast})["worst_slack_ns"] == worst
    assert flow.summarise(0, CLEAN_LAYOUT, {"fast": fast, "slow": slow})["worst_slack_ns"] == worst


@pytest.mark.parametrize("route, final", [(3, 1), (1, 3)])
def test_larger_drc_count_is_kept(route, final):
    layout = {"drc_markers": final, "antenna_violations": 2}
    figures = flow.summarise(route, layout, {"slow": corner(1.0, 1.0), "fast": corner(1.0, 1.0)})
    assert figures["drc_violations"] == 3
    assert figures["violations"] == 5


@pytest.mark.parametrize("slow_slew, fast_slew", [(4, 1), (1, 4)])
def test_larger_electrical_count_is_kept(slow_slew, fast_slew):
    corners = {"slow": corner(1.0, 1.0, slew=slow_slew, fanout=1), "fast": corner(1.0, 1.0, slew=fast_slew)}
    figures = flow.summarise(0, CLEAN_LAYOUT, corners)
    assert figures["max_slew_violations"] == 4
    assert figures["max_fanout_violations"] == 1
    assert figures["violations"] == 5


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.summarise(0, CLEAN_LAYOUT, {"slow": corner(1e30, 0.9), "fast": corner(14.0, 0.2)})


@pytest.mark.parametrize("value", [-1, 0.5])
def test_bad_count_fails(value):
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.summarise(0, {"drc_markers": value, "antenna_violations": 0},
                       {"slow": corner(1.0, 1.0), "fast": corner(1.0, 1.0)})


# Commands
def test_failed_command_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="exit 3"):
        flow.run("failing", ["sh", "-c", "echo broken; exit 3"], tmp_path, "fail.log", time.monotonic() + 60,
                 dict(os.environ))


def test_slow_command_is_stopped(tmp_path):
    started = time.monotonic()
    with pytest.raises(flow.FlowError, match="minute limit"):
        flow.run("sleeping", ["sleep", "30"], tmp_path, "sleep.log", started + 1, dict(os.environ))
    assert time.monotonic() - started < 10
