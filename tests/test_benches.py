"""Bench logic tests"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import cmrr  # noqa: E402
import cutoff  # noqa: E402
import devices  # noqa: E402
import func  # noqa: E402
import hold  # noqa: E402
import leakage  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import noise  # noqa: E402
import smallsignal  # noqa: E402
import trimsearch  # noqa: E402
import wake  # noqa: E402

KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def require_tools():
    # A missing simulator or kit fails these tests, never skips them
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert KIT_LIBRARY.is_file(), f"the sky130 kit library {KIT_LIBRARY} is missing"


needs_ngspice = pytest.mark.usefixtures("tools_present")
needs_kit = pytest.mark.usefixtures("tools_present")


@pytest.fixture
def tools_present():
    require_tools()


def channel_library():
    return netlist.merge(*(netlist.parse((ROOT / "ip" / f"{cell}.spice").read_text())
                           for cell in smallsignal.CHANNEL_CELLS),
                         *(netlist.parse((ROOT / parent).read_text()) for parent in smallsignal.PARENTS))


def run_case(name, folder):
    """Run a case deck with ngspice in folder and return its printed values."""
    text = (CASES / name).read_text().replace("PDK_LIBRARY", str(KIT_LIBRARY))
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
    return {key: float(value) for key, value in re.findall(r"(?m)^(\S+) = (\S+)$", done.stdout)}


def dc_sources(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(v\w+) \S+ 0 dc (\S+)", text)}


# Netlist reader

def test_resolve_follows_ports_to_the_top():
    cells = channel_library()
    top = netlist.top_level("xdut vdd 0 inp inn outp outn a b c t0 t1 t2 mudif_top")
    path = devices.core_path("xint2")
    assert netlist.resolve(cells, top, path, "ocp") == "0"
    assert netlist.resolve(cells, top, path, "vddc") == "0"
    assert netlist.resolve(cells, top, devices.core_path("xint3"), "vddc") == "vdd"
    assert netlist.resolve(cells, top, path, "inp") == "xdut.xfilter.p2"
    assert netlist.resolve(cells, top, path, "fgip") == "xdut.xfilter.xint2.xcore.fgip"


def test_parse_refuses_a_cell_twice_and_an_open_subckt():
    text = (ROOT / "ip" / "mudif_load.spice").read_text()
    with pytest.raises(netlist.NetlistError, match="twice"):
        netlist.merge(netlist.parse(text), netlist.parse(text))
    with pytest.raises(netlist.NetlistError, match="never closed"):
        netlist.parse(text.replace(".ends mudif_load", ""))


# Core devices

def test_every_core_device_has_one_role():
    devices.check_core(channel_library())


def test_a_core_device_without_a_role_fails():
    cells = channel_library()
    cells["mudif_intcore"].elements.append(netlist.Element("xmextra", ["a", "b", "c", "d"], "sky130_fd_pr__nfet_01v8"))
    with pytest.raises(netlist.NetlistError, match="xmextra"):
        devices.check_core(cells)


@pytest.mark.parametrize("nodes, model, expected", [
    ("vss fgop ocp vss", "sky130_fd_pr__nfet_01v8", "output_devices"),
    ("vs fgop vss vss", "sky130_fd_pr__nfet_01v8", "cmff_diodes_sense"),
    ("vdd fgm vs vdd", "sky130_fd_pr__pfet_01v8_lvt", "cmff_diodes_sense"),
    ("obn fgm vdd vdd", "sky130_fd_pr__pfet_01v8_lvt", "cmff_copies"),
    ("vddc fgm ocp vddc", "sky130_fd_pr__pfet_01v8_lvt", "cmff_copies"),
    ("vdd vbpi inn vdd", "sky130_fd_pr__pfet_01v8_lvt", "input_sources"),
    ("vfgo fgrstb fgop vfgo", "sky130_fd_pr__pfet_01v8_lvt", "switches"),
    ("vss vss vss vss", "sky130_fd_pr__nfet_01v8", "dummies"),
    ("vss fgin inn vss", "sky130_fd_pr__nfet_01v8", "input_pair"),
])
def test_roles_follow_the_wiring_of_an_extracted_core(nodes, model, expected):
    # an extracted core renames its devices and may swap drain and source
    assert devices.role(netlist.Element("x63", nodes.split(), model)) == expected


@pytest.mark.parametrize("nodes, model", [
    ("inp fgop vdd vdd", "sky130_fd_pr__pfet_01v8_lvt"),
    ("vs vbpi vdd vdd", "sky130_fd_pr__pfet_01v8_lvt"),
    ("obn fgm vss vss", "sky130_fd_pr__nfet_01v8"),
    ("oap vcm vss vss", "sky130_fd_pr__nfet_01v8"),
])
def test_a_device_wired_like_no_role_fails(nodes, model):
    with pytest.raises(netlist.NetlistError, match="fits no role"):
        devices.role(netlist.Element("x7", nodes.split(), model))


def test_pair_c_is_parked_in_int1_and_int2_only():
    cells = channel_library()
    top = netlist.top_level("xdut vdd 0 inp inn outp outn a b c t0 t1 t2 mudif_top")
    pair_c = {"xmoc1p", "xmoc1n", "xmoc2p", "xmoc2n", "xmcc1p", "xmcc1n", "xmcc2p", "xmcc2n"}
    every = {name for name, role in devices.core_roles(cells).items() if role not in ("switches", "dummies")}
    for integrator in ("xint1", "xint2"):
        assert set(devices.biased(cells, top, integrator)) == every - pair_c
    assert set(devices.biased(cells, top, "xint3")) == every


# Printed values

def test_printed_takes_each_value_once():
    log = "a = 1.5e-3\nv(x)[length(v(x))-1] = 0.61\n"
    assert smallsignal.printed(log, ["a", "v(x)[length(v(x))-1]"], "case") == {"a": 1.5e-3, "v(x)[length(v(x))-1]": 0.61}


@pytest.mark.parametrize("log, match", [("b = 1\n", "0 values"), ("a = 1\na = 2\n", "2 values"),
                                        ("a = x1\n", "not a number"), ("a = nan\n", "not finite")])
def test_printed_fails_on_a_missing_repeated_or_garbled_value(log, match):
    with pytest.raises(smallsignal.RunError, match=match):
        smallsignal.printed(log, ["a"], "case")


# Trim search

# A first guess of the step, and the real steps a factor of 1.5 below and above it
GUESS = 1.08
STEPS = [GUESS ** (1 / 1.5), GUESS, GUESS ** 1.5]
FIRSTS = [3.0e6, 3.6e6, 4.2149e6, 4.6e6, 4.93e6, 5.0e6, 5.1506e6, 5.9e6, 7.0e6, 9.0e6]


def counted(response):
    calls = []

    def cutoff(code):
        calls.append(code)
        return response(code)
    return cutoff, calls


def nearest(response):
    return min(trimsearch.CODES, key=lambda code: (trimsearch.offset(response(code)), code))


def geometric(first, step):
    return lambda code: first * step ** (code - trimsearch.FIRST_CODE)


def string_shaped(first, heads):
    # The cutoff follows 1/R of a trim string whose taps step 11.7% in squares, with fixed heads
    squares = [sum(1.117 ** -tap for tap in range(code, 8)) for code in range(8)]
    return lambda code: first * (squares[4] + heads) / (squares[code] + heads)


def curved(first, curvature):
    return lambda code: first * math.exp(0.076 * (code - 4) + curvature * (code - 4) ** 2)


def check_search(response, first_step=GUESS):
    cutoff, calls = counted(response)
    code, found = trimsearch.find_code(cutoff, first_step)
    assert len(calls) <= 3 and len(set(calls)) == len(calls), calls
    assert set(found) == set(calls)
    return code, calls


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("first", FIRSTS)
def test_search_on_geometric_steps_finds_the_nearest_code(first, step):
    response = geometric(first, step)
    assert check_search(response)[0] == nearest(response)


@pytest.mark.parametrize("first", FIRSTS)
@pytest.mark.parametrize("shape", [lambda first: string_shaped(first, 0.0), lambda first: string_shaped(first, 3.0),
                                   lambda first: curved(first, 0.008), lambda first: curved(first, -0.008)])
def test_search_on_uneven_steps_finds_the_nearest_code(shape, first):
    response = shape(first)
    assert check_search(response)[0] == nearest(response)


def test_search_cases_by_hand():
    # The schematic at tt: 6.29 MHz at code 4 and 8.5% a code give code 2 first, then code 1
    # (4.816 MHz, 3.7% low) beats code 2 (5.265 MHz, 5.2% high)
    simulated = {4: 6.2905e6, 3: 5.753e6, 2: 5.2647e6, 1: 4.8163e6}
    assert check_search(simulated.__getitem__, 1.0964) == (1, [4, 2, 1])
    # 4.93 MHz at code 4 is already nearest, and code 5 completes the bracket in two runs
    simulated = {4: 4.93e6, 5: 5.32e6}
    assert check_search(simulated.__getitem__) == (4, [4, 5])
    # a guess of 8% against a real 4% runs code 6 second, whose step puts the target past code 7
    simulated = {4: 4.2e6, 6: 4.5427e6, 7: 4.7244e6}
    assert check_search(simulated.__getitem__) == (7, [4, 6, 7])


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("first, end", [(2.5e6, 7), (3.5e6, 7), (7.5e6, 0), (12e6, 0)])
def test_search_stops_at_the_ends_of_the_range(first, end, step):
    assert check_search(geometric(first, step))[0] == end


@pytest.mark.parametrize("end", [0, 7])
def test_search_lands_on_an_end_code_at_the_target(end):
    response = lambda code: trimsearch.TARGET_HZ * GUESS ** (code - end)  # noqa: E731
    assert check_search(response)[0] == end


def test_search_takes_at_most_three_runs_over_every_cutoff():
    for first in np.geomspace(2.0e6, 12.0e6, 400):
        shapes = [geometric(first, step) for step in STEPS]
        shapes += [string_shaped(first, 3.0), curved(first, 0.008), curved(first, -0.008)]
        for response in shapes:
            check_search(response)


@pytest.mark.parametrize("response", [lambda code: 5.3e6, lambda code: 5.3e6 * 1.005 ** code,
                                      lambda code: 5.3e6 * 0.93 ** (code - 4)])
def test_search_fails_when_the_cutoff_does_not_rise_with_the_code(response):
    with pytest.raises(smallsignal.RunError, match="does not rise"):
        trimsearch.find_code(response, GUESS)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -4.0e6, 0.0, None, "5e6", True])
def test_search_fails_on_a_garbled_cutoff(bad):
    response = lambda code: 5.3e6 if code == trimsearch.FIRST_CODE else bad  # noqa: E731
    with pytest.raises(smallsignal.RunError, match="not a positive frequency"):
        trimsearch.find_code(response, GUESS)
    with pytest.raises(smallsignal.RunError, match="not a positive frequency"):
        trimsearch.find_code(lambda code: bad, GUESS)


def test_nearer_is_in_ratio_and_independent_of_order():
    # 5.1506 MHz is 3.0% above, 4.905 MHz 1.9% below
    assert trimsearch.nearer((4, 5.1506e6), (3, 4.905e6)) == 3
    assert trimsearch.nearer((3, 4.905e6), (4, 5.1506e6)) == 3
    # equal differences in Hz are not equal in ratio
    assert trimsearch.nearer((5, 5.5e6), (4, 4.5e6)) == 5
    assert trimsearch.nearer((4, 4.5e6), (5, 5.5e6)) == 5


def trim_string(lengths):
    lines = [".subckt mudif_bias vss"]
    node = "rs"
    for code in range(7, -1, -1):
        lines.append(f"xr{code} {node} t{code} vss sky130_fd_pr__res_high_po w=2 l={lengths[code]}")
        node = f"t{code}"
    lines.append("xother vtop vd1 vss sky130_fd_pr__res_high_po w=0.5 l=115")
    return netlist.parse("\n".join(lines + [".ends mudif_bias"]))


def test_string_step_counts_squares_from_rs_to_each_tap():
    # 20 squares at code 7 and a 10% step in squares a code
    lengths = {7: 40.0}
    for code in range(6, -1, -1):
        lengths[code] = 40.0 * (1.1 ** (7 - code) - 1.1 ** (6 - code))
    assert trimsearch.string_step(trim_string(lengths)) == pytest.approx(1.1, rel=1e-9)


def test_string_step_of_the_bias_lies_between_the_ends_of_a_useful_trim():
    assert 1.02 < trimsearch.string_step(channel_library()) < 1.2


def test_string_step_fails_without_a_whole_string():
    lengths = {code: 2.0 for code in range(8)}
    cells = trim_string(lengths)
    cells["mudif_bias"].elements = [element for element in cells["mudif_bias"].elements if element.name != "xr2"]
    with pytest.raises(smallsignal.RunError, match="no tap t2"):
        trimsearch.string_step(cells)
    with pytest.raises(smallsignal.RunError, match="no mudif_bias"):
        trimsearch.string_step({})


@pytest.mark.parametrize("cutoffs", [[4.4e6, 5.4e6], [5.4e6, 4.4e6]])
def test_cutoff_judges_the_corner_farthest_from_the_target_in_ratio(cutoffs):
    # 4.4 MHz is 12.8% below in ratio, 5.4 MHz 7.7% above
    assert cutoff.farthest(cutoffs) == 4.4e6


def unlink(path):
    path.unlink()


def drop_a_column(path):
    lines = path.read_text().splitlines()
    lines[150] = " ".join(lines[150].split()[:2])
    path.write_text("\n".join(lines) + "\n")


def put_nan(path):
    lines = path.read_text().splitlines()
    fields = lines[150].split()
    lines[150] = " ".join(fields[:1] + ["nan"] + fields[2:])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, match", [(unlink, "no such file"), (drop_a_column, "columns"),
                                           (put_nan, "not finite")])
def test_response_fails_on_a_missing_or_garbled_record(fake_signoff, monkeypatch, tmp_path, damage, match):
    fake = smallsignal.run

    def run(name, body):
        log = fake(name, body)
        if not name.endswith("_settle"):
            damage(tmp_path / f"{name}.txt")
        return log

    monkeypatch.setattr(smallsignal, "run", run)
    with pytest.raises(measure.MeasureError, match=match):
        trimsearch.response("corner_0ua", 0, 4)


def chebyshev_response(f3db):
    frequency = np.logspace(3, 8, 281)
    edge = f3db / measure.CHEBYSHEV_EDGE_RATIO
    x = frequency / edge
    gain = 1e4 / np.sqrt(1 + (10 ** 0.05 - 1) * (4 * x ** 3 - 3 * x) ** 2)
    return frequency, gain


def effective_conditions(body, header):
    """The last .temp and .param vdd that a deck sets, through its included header."""
    temp = vdd = None
    for line in body.splitlines():
        include = re.match(r'\.include "(.+)"', line)
        lines = Path(include[1]).read_text().splitlines() if include and include[1] == str(header) else [line]
        for text in lines:
            if text.startswith(".temp"):
                temp = float(text.split()[1])
            if text.startswith(".param vdd="):
                vdd = float(text.split("=")[1])
    return temp, vdd


def settle_run(folder, body, mv_us, moving=None):
    """Write what one run of a settle leaves: every watched node at 0.6 V, each (or the vector
    moving alone) rising at mv_us over its last microsecond, and its end state; return the
    printed gate values."""
    data, vectors = re.search(r"(?m)^wrdata (\S+) (.+)$", body).groups()
    end = re.search(r"(?m)^wrnodev (\S+)$", body)[1]
    stop = float(re.search(r"(?m)^tran \S+ (\S+)$", body)[1])
    times = [0.0, stop - 1e-6, stop]
    lines = [" time " + vectors]
    for t in times:
        rows = [0.6 - (mv_us * 1e-3 if t < stop and moving in (None, vector) else 0.0) for vector in vectors.split()]
        lines.append(f" {t:.9e}" + "".join(f" {v:.9e}" for v in rows))
    (folder / data).write_text("\n".join(lines) + "\n")
    (folder / end).write_text(f"* state of {end}\n.ic v(xdut.vbp) = 0.8\n")
    gates = re.findall(r"(?m)^print (v\(\S+\)\[length\(v\(\S+\)\)-1\])$", body)
    return "".join(f"{gate} = 0.6\n" for gate in gates)


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """A run folder at ss_cold with ngspice replaced by a channel whose cutoff steps 5% a code."""
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.temp -20\n.param vdd=1.425\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((ROOT / "ip" / f"{cell}.spice").read_text() for cell in smallsignal.CHANNEL_CELLS))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    smallsignal.use_plain_cells([])
    decks = {}

    def run(name, body):
        decks[name] = body
        if re.search(r"_settle(_more\d+)?$", name):
            return settle_run(tmp_path, body, 0.0)
        bits = [int(re.search(rf"(?m)^vtrim{bit} \S+ 0 (\S+)$", body)[1] != "0") for bit in range(3)]
        code = bits[0] + 2 * bits[1] + 4 * bits[2]
        frequency, gain = chebyshev_response(4.2149e6 * 1.05 ** (code - 4))
        data = re.search(r"wrdata (\S+) transimpedance", body)[1]
        lines = [" frequency transimpedance transimpedance"] + [f" {f:.9e} {g:.9e} 0" for f, g in zip(frequency, gain)]
        (tmp_path / data).write_text("\n".join(lines) + "\n")
        return ""

    monkeypatch.setattr(smallsignal, "run", run)
    return header, decks


def test_search_settles_and_runs_each_code_at_27_c_and_1v5(fake_signoff, capsys):
    header, decks = fake_signoff
    assert trimsearch.search() == 7
    assert "code = 7" in capsys.readouterr().out.splitlines()
    searched = [name for name in decks if name.startswith("search_code") and not name.endswith("_settle")]
    assert sorted(searched) == ["search_code4", "search_code6", "search_code7"]
    for name in searched:
        assert effective_conditions(decks[f"{name}_settle"], header) == (27.0, 1.5)
        assert effective_conditions(decks[name], header) == (27.0, 1.5)


def test_corner_runs_settle_and_analyse_at_the_corner(fake_signoff):
    header, decks = fake_signoff
    trimsearch.response("corner_0ua", 0, 7)
    assert effective_conditions(decks["corner_0ua_settle"], header) == (-20.0, 1.425)
    assert effective_conditions(decks["corner_0ua"], header) == (-20.0, 1.425)


def scheduled_settle(monkeypatch, folder, decks, schedule):
    """Replace ngspice by settle runs whose watched nodes move at the rates of schedule, in turn;
    each entry is a rate in mV/us, or (rate, the vector that moves alone)."""
    rates = iter(schedule)

    def run(name, body):
        decks[name] = body
        rate = next(rates)
        return settle_run(folder, body, *(rate if isinstance(rate, tuple) else (rate,)))

    monkeypatch.setattr(smallsignal, "run", run)


def test_a_settle_that_still_moves_runs_on_awake_from_its_last_state(fake_signoff, monkeypatch, tmp_path, capsys):
    _, decks = fake_signoff
    decks.clear()
    scheduled_settle(monkeypatch, tmp_path, decks, [40.0, 0.5, 0.05])
    values = smallsignal.settle_channel("case_settle", 20, 1)
    assert list(decks) == ["case_settle", "case_settle_more1", "case_settle_more2"]
    # the reset run takes the sequence; the runs after it, the awake channel from the last state
    assert "tran 1n 3e-06" in decks["case_settle"] and "pwl(" in decks["case_settle"]
    for run, before in (("case_settle_more1", "case_settle"), ("case_settle_more2", "case_settle_more1")):
        assert "tran 10n 1e-05" in decks[run] and "pwl(" not in decks[run]
        assert f'.include "{tmp_path / f"{before}_end.ic"}"' in decks[run]
    printed = dict(re.findall(r"(?m)^(\S+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["case_settle_us"]) == 23
    assert float(printed["case_settle_mv_us"]) == pytest.approx(0.05, rel=1e-3)
    # the held decks start from the last run's state
    assert "case_settle_more2_end.ic" in (tmp_path / "case_settle.ic").read_text()
    assert smallsignal.nodesets("case_settle") == ".nodeset v(xdut.vbp)=0.8"
    assert values == {gate: 0.6 for gate in smallsignal.channel_gates()}


def test_a_settle_judges_every_gate_and_loop_node_by_its_fastest(fake_signoff, monkeypatch, tmp_path, capsys):
    _, decks = fake_signoff
    decks.clear()
    # int1's sense node alone moves, falling, and then stops
    scheduled_settle(monkeypatch, tmp_path, decks, [(-0.5, "v(xdut.xfilter.xint1.xcore.vs)"), 0.0])
    smallsignal.settle_channel("case_settle", 20, 1)
    assert list(decks) == ["case_settle", "case_settle_more1"]
    watched = re.search(r"(?m)^save (.+)$", decks["case_settle"])[1].split()
    assert set(watched) == {f"v({node})" for node in smallsignal.channel_gates() + smallsignal.channel_loop_nodes()}
    assert "xdut.xfilter.xint1.xcore.vs moves -0.5000 mV/us" in capsys.readouterr().err


def test_a_settle_that_never_stops_fails_after_its_runs(fake_signoff, monkeypatch, tmp_path, capsys):
    _, decks = fake_signoff
    decks.clear()
    scheduled_settle(monkeypatch, tmp_path, decks, [0.2] * (smallsignal.MORE_RUNS + 1))
    with pytest.raises(smallsignal.RunError, match=r"has not settled: after 103 us .* \+0\.2000 mV/us"):
        smallsignal.settle_channel("case_settle", 20, 1)
    assert len(decks) == smallsignal.MORE_RUNS + 1
    assert "case_settle_mv_us = 0.2000" in capsys.readouterr().out


def test_a_settle_cut_at_the_reset_run_fails_while_the_nodes_move(fake_signoff, monkeypatch, tmp_path):
    _, decks = fake_signoff
    decks.clear()
    scheduled_settle(monkeypatch, tmp_path, decks, [0.12])
    with pytest.raises(smallsignal.RunError, match="after 3 us"):
        smallsignal.settle_channel("case_settle", 20, 1, more_runs=0)
    assert list(decks) == ["case_settle"]


@needs_ngspice
def test_the_reset_run_alone_leaves_the_channel_moving_at_ff_cold_with_20_ua():
    # The whole channel at ff_cold with 20 uA, settled as the held benches did before their
    # settle ran on: the reset run alone, to 3 us. The settle's bound must fail it.
    assert shutil.which("signoff"), "signoff is not on PATH"
    out = ROOT / "build" / "tests" / "settle_3us"
    done = subprocess.run(["signoff", "sim", "tests/cases/settle_3us.toml", "settle_3us", "--corner", "ff_cold",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=900)
    log = (out / "spec" / "settle_3us" / "ff_cold" / "command.log").read_text()
    assert done.returncode != 0, done.stdout[-2000:]
    assert re.search(r"(?m)^settle_3us failed: settle_3us has not settled: after 3 us ", log), log[-2000:]
    rates = re.findall(r"(?m)^settle_3us_mv_us = (\S+)$", log)
    assert len(rates) == 1 and float(rates[0]) > smallsignal.SETTLED_MV_US


def test_search_prints_each_run_and_its_code(fake_signoff, capsys):
    # 4.2149 MHz at code 4 and 5% a code, so 4.647 MHz at code 6 and 4.879 MHz at code 7
    trimsearch.search()
    printed = dict(re.findall(r"(?m)^(\S+) = (\S+)$", capsys.readouterr().out))
    settles = {f"search_code{code}_settle_{unit}" for code in (4, 6, 7) for unit in ("us", "mv_us")}
    assert set(printed) == {"search_code4_mhz", "search_code6_mhz", "search_code7_mhz", "code"} | settles
    assert float(printed["search_code4_mhz"]) == pytest.approx(4.2149, rel=2e-4)
    assert float(printed["search_code6_mhz"]) == pytest.approx(4.2149 * 1.05 ** 2, rel=2e-4)
    assert float(printed["search_code7_mhz"]) == pytest.approx(4.2149 * 1.05 ** 3, rel=2e-4)
    assert printed["code"] == "7"


def test_forced_code_skips_the_search(fake_signoff, capsys, monkeypatch):
    _, decks = fake_signoff
    monkeypatch.setenv("SIGNOFF_CODE", "0")
    assert trimsearch.search() == 0
    assert "code = 0" in capsys.readouterr().out.splitlines()
    assert not [name for name in decks if name.startswith("search_code")]


@pytest.mark.parametrize("text", ["8", "-1", "2.5", "seven"])
def test_forced_code_outside_the_range_fails(text, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(smallsignal.RunError):
        trimsearch.forced_code()


def test_plain_cells_must_not_repeat_the_netlist(fake_signoff):
    smallsignal.use_plain_cells(["mudif_bias"])
    try:
        with pytest.raises(smallsignal.RunError, match="twice"):
            smallsignal.library()
    finally:
        smallsignal.use_plain_cells([])


def test_a_cell_neither_listed_nor_plain_fails(fake_signoff, monkeypatch, tmp_path):
    core_only = tmp_path / "core.spice"
    core_only.write_text((ROOT / "ip" / "mudif_intcore.spice").read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(core_only))
    with pytest.raises(smallsignal.RunError, match="mudif_bias"):
        smallsignal.library()
    smallsignal.use_plain_cells(["mudif_bias", "mudif_cmloop", "mudif_drv", "mudif_load"])
    try:
        assert set(smallsignal.CHANNEL_CELLS) <= set(smallsignal.library())
    finally:
        smallsignal.use_plain_cells([])


# Switch currents and node capacitance

def check_currents(printed, kinds, modes):
    """Return, per device, the sensed drain current and ngspice's instance currents."""
    rows = []
    for index, (kind, mode) in enumerate(zip(kinds, modes), start=1):
        prefix = next(key[:-4] for key in printed if key.startswith("@") and key.endswith("[id]")
                      and re.match(rf"@(m{index}|m\.xsw{index}\.\w+)\[", key))
        currents = {quantity: np.array(printed[f"{prefix}[{quantity}]"]) for quantity in leakage.CURRENTS}
        rows.append((kind, mode, printed[f"i(vsense{index})"], currents))
    return rows


def mismatches(rows, relative=1e-7, floor=1e-22):
    bad = []
    for index, (kind, mode, sensed, currents) in enumerate(rows, start=1):
        predicted = float(leakage.drain_current(kind, np.array(mode), currents))
        if abs(predicted - sensed) > relative * abs(sensed) + floor:
            bad.append(index)
    return bad


def generic_rows(tmp_path):
    text = (CASES / "terminal_currents.sp").read_text()
    sources = dc_sources(text)
    models = dict(re.findall(r"(?m)^m(\d+) \S+ \S+ \S+ \S+ (\S+) ", text))
    kinds = [1 if models[str(index)].startswith("n") else -1 for index in range(1, len(models) + 1)]
    modes = [kind * (sources[f"vd{index}"] - sources[f"vs{index}"]) >= 0 for index, kind in enumerate(kinds, start=1)]
    return check_currents(run_case("terminal_currents.sp", tmp_path), kinds, modes)


@needs_ngspice
def test_drain_formula_matches_the_sensed_current_of_every_bsim4_case(tmp_path):
    assert mismatches(generic_rows(tmp_path)) == []


@needs_ngspice
def test_every_term_of_the_drain_formula_is_seen_by_some_case(tmp_path):
    rows = generic_rows(tmp_path)
    for quantity in leakage.CURRENTS:
        flipped = [(kind, mode, sensed, dict(currents, **{quantity: -currents[quantity]}))
                   for kind, mode, sensed, currents in rows]
        assert mismatches(flipped), f"no case sees the sign of [{quantity}]"
    swapped = [(kind, mode, sensed, dict(currents, igcd=currents["igcs"], igcs=currents["igcd"]))
               for kind, mode, sensed, currents in rows]
    assert mismatches(swapped)
    reversed_mode = [(kind, not mode, sensed, currents) for kind, mode, sensed, currents in rows]
    assert mismatches(reversed_mode)
    other_type = [(-kind, mode, sensed, currents) for kind, mode, sensed, currents in rows]
    assert mismatches(other_type)


@needs_ngspice
def test_source_formula_matches_the_sensed_current_of_every_bsim4_case(tmp_path):
    # an extracted switch can have its floating gate on its source
    text = (CASES / "terminal_currents.sp").read_text()
    sources = dc_sources(text)
    models = dict(re.findall(r"(?m)^m(\d+) \S+ \S+ \S+ \S+ (\S+) ", text))
    printed = run_case("terminal_currents.sp", tmp_path)
    bad, flipped = [], {quantity: [] for quantity in leakage.SOURCE_CURRENTS}
    for index in range(1, len(models) + 1):
        kind = 1 if models[str(index)].startswith("n") else -1
        mode = np.array(kind * (sources[f"vd{index}"] - sources[f"vs{index}"]) >= 0)
        currents = {quantity: np.array(printed[f"@m{index}[{quantity}]"]) for quantity in leakage.SOURCE_CURRENTS}
        sensed = printed[f"i(vssense{index})"]

        def off(found):
            return abs(float(found) - sensed) > 1e-7 * abs(sensed) + 1e-22

        if off(leakage.source_current(kind, mode, currents)):
            bad.append(index)
        for quantity in leakage.SOURCE_CURRENTS:
            if off(leakage.source_current(kind, mode, dict(currents, **{quantity: -currents[quantity]}))):
                flipped[quantity].append(index)
    assert bad == []
    assert all(flipped.values()), f"no case sees the sign of {[q for q, cases in flipped.items() if not cases]}"


@needs_kit
def test_drain_formula_matches_the_kit_switches_either_side_of_their_level(tmp_path):
    text = (CASES / "switch_leakage.sp").read_text()
    sources = dc_sources(text)
    count = len(re.findall(r"(?m)^xsw\d+ ", text))
    kinds = [1 if "nfet" in re.search(rf"(?m)^xsw{index} .*(sky130\S+)", text)[1] else -1 for index in range(1, count + 1)]
    modes = [kind * (sources[f"vfg{index}"] - sources[f"vlevel{index}"]) >= 0 for index, kind in enumerate(kinds, start=1)]
    rows = check_currents(run_case("switch_leakage.sp", tmp_path), kinds, modes)
    # the operating point leaves about 1e-18 A between the sensed and the summed currents
    assert mismatches(rows, relative=1e-6, floor=2e-18) == []
    # the gate is on both sides of its level, so both modes are tried
    assert {mode for _, mode, _, _ in rows} == {True, False}


@needs_kit
def test_node_capacitance_matches_the_ac_admittance(tmp_path):
    printed = run_case("node_capacitance.sp", tmp_path)
    text = (CASES / "node_capacitance.sp").read_text()
    sources = dc_sources(text)
    for index, model in ((1, "nfet"), (2, "nfet"), (3, "pfet"), (4, "pfet")):
        kind = 1 if model == "nfet" else -1
        mode = kind * (sources[f"vfg{index}"] - sources[f"vlevel{index}"]) >= 0
        parts = {part: printed[f"@m.xsw{index}.msky130_fd_pr__{model}_01v8_lvt[{part}]"] for part in leakage.DRAIN_CAPACITANCES}
        assert leakage.drain_capacitance(mode, parts) == pytest.approx(printed[f"node{index}"], rel=1e-4)
    parts = {part: printed[f"@m.xgate5.msky130_fd_pr__nfet_01v8[{part}]"] for part in leakage.GATE_CAPACITANCES}
    assert leakage.gate_capacitance(parts) == pytest.approx(printed["node5"], rel=1e-3)


# Hold

def test_hold_finds_every_element_on_each_gate():
    cells = channel_library()
    top = netlist.top_level(hold.circuit(4))
    found = {gate.name: gate for gate in hold.gates(cells, top) + hold.gates(cells, top, hold.LOOP_PATH, hold.LOOP_GATES)}
    core = cells["mudif_intcore"]
    units = {gate: sum(1 for element in core.elements if element.model.startswith("sky130_fd_pr__cap_mim")
                       and gate in element.nodes) for gate in ("fgip", "fgop", "fgm")}
    # every unit on the gate, and the devices that it drives: an input device, five output-side
    # devices, and two diodes and eight copies
    assert (len(found["fgip"].capacitors), len(found["fgip"].gated)) == (units["fgip"], 1)
    assert (len(found["fgop"].capacitors), len(found["fgop"].gated)) == (units["fgop"], 5)
    assert (len(found["fgm"].capacitors), len(found["fgm"].gated)) == (units["fgm"], 10)
    assert units["fgip"] > 80 and units["fgop"] > 20 and units["fgm"] > 20
    assert sorted((kind, level, terminal) for _, kind, level, terminal in found["fgip"].switches) == [
        (-1, "vfgi1", "drain"), (1, "vfgi1", "drain")]
    assert sorted(level for _, _, level, _ in found["fgm"].switches) == ["vfgmp", "vfgmp"]
    assert (len(found["fgc"].capacitors), len(found["fgc"].gated)) == (16, 1)
    assert sorted(level for _, _, level, _ in found["fgr"].switches) == ["vfgmp", "vfgmp"]


def test_hold_takes_a_switch_with_the_gate_on_its_source():
    # an extracted layout may swap a switch's drain and source
    cells = channel_library()
    core = cells["mudif_intcore"]
    core.elements = [element for element in core.elements if element.name != "xrip"]
    core.elements.append(netlist.Element("x63", ["vfgi", "fgrst", "fgip", "vss"], "sky130_fd_pr__nfet_01v8_lvt"))
    found = {gate.name: gate for gate in hold.gates(cells, netlist.top_level(hold.circuit(4)))}
    assert sorted((kind, level, terminal) for _, kind, level, terminal in found["fgip"].switches) == [
        (-1, "vfgi1", "drain"), (1, "vfgi1", "source")]
    assert "c.xint.xcore.xcoip1.c1" in found["fgip"].capacitors


@pytest.mark.parametrize("line, match", [
    ("rleak fgip vss 1g", "neither count"),
    ("xrbad fgip fgrst fgip vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15", "drain or its source alone"),
    ("xrbad vfgi fgrst vss fgip sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15", "drain or its source alone"),
])
def test_hold_refuses_an_element_it_cannot_count(line, match):
    cells = channel_library()
    cells["mudif_intcore"].elements.append(netlist.parse(f".subckt t a\n{line}\n.ends\n")["t"].elements[0])
    with pytest.raises(smallsignal.RunError, match=match):
        hold.gates(cells, netlist.top_level(hold.circuit(4)))


def hold_record(gate_volts, terminal="drain"):
    time = np.linspace(0.0, hold.HOLD_START + hold.HOLD, 20301)
    during = time >= hold.HOLD_START
    columns = {"time": time, "v(p)": 0.7 + 1e-4 * time / time[-1], "v(vfgi)": np.full(time.size, 0.62),
               "v(vfgo)": np.full(time.size, 0.86)}
    values = {}
    held = []
    # nfet: channel 2 pA, junction -1 pA; pfet: channel 3 pA, junction 0.5 pA; a large reset current before
    for gate, level, volts in (("fgip", "vfgi", gate_volts[0]), ("fgop", "vfgo", gate_volts[1])):
        node = f"xint.xcore.{gate}"
        columns[f"v({node})"] = np.full(time.size, volts)
        switches = [(f"m.{gate}n.msky130_fd_pr__nfet_01v8_lvt", 1, level, terminal),
                    (f"m.{gate}p.msky130_fd_pr__pfet_01v8_lvt", -1, level, "drain")]
        for (device, kind, _, side), channel_current, junction in zip(switches, (2e-12, 3e-12), (-1e-12, 0.5e-12)):
            for quantity in leakage.CURRENTS + leakage.SOURCE_CURRENTS:
                columns[f"@{device}[{quantity}]"] = np.zeros(time.size)
            # the gate's side runs the device in the other mode, where [id] keeps its sign
            columns[f"@{device}[id]"] = np.where(during, channel_current, 1e-9)
            columns[f"@{device}[ibd]" if side == "drain" else f"@{device}[ibs]"] = np.full(time.size, junction)
            values.update({f"@{device}[cdd]": 1e-18, f"@{device}[css]": 3e-18, f"@{device}[cgdo]": 2e-16,
                           f"@{device}[capbd]": 4e-16, f"@{device}[cgso]": 2e-16, f"@{device}[capbs]": 4e-16})
        gated = f"m.{gate}g.msky130_fd_pr__nfet_01v8"
        values.update({f"@{gated}[cgg]": 80e-15, f"@{gated}[cgso]": 5e-15, f"@{gated}[cgdo]": 5e-15, f"@{gated}[cgbo]": 0.0})
        capacitor = f"c.xint.xcore.{gate}unit.c1"
        values[f"@{capacitor}[capacitance]"] = 400e-15
        held.append(hold.Gate(gate, node, switches, [gated], [capacitor]))
    return held, columns, values


def test_hold_counts_switch_charge_with_its_signs():
    # fgip 10 mV below its level: the nfet runs in reverse and the pfet forward, and both channels
    # fill the gate; fgop 10 mV above its level: both channels drain it
    held, columns, values = hold_record((0.61, 0.87))
    found = hold.figures(held, columns, values)
    # fgip: nfet 2 - 1 pA, pfet 3 - 0.5 pA into the gate; fgop: -(2 + 1) and -(3 + 0.5) pA
    assert found["charge_fgip_fc"] == pytest.approx(3.5e-12 * hold.HOLD * 1e15, rel=1e-9)
    assert found["charge_fgop_fc"] == pytest.approx(-6.5e-12 * hold.HOLD * 1e15, rel=1e-9)
    capacitance_fgip = 400e-15 + 90e-15 + (3e-18 + 6e-16) + (1e-18 + 6e-16)
    capacitance_fgop = 400e-15 + 90e-15 + (1e-18 + 6e-16) + (3e-18 + 6e-16)
    assert found["c_fgip_ff"] == pytest.approx(capacitance_fgip * 1e15, rel=1e-12)
    assert found["c_fgop_ff"] == pytest.approx(capacitance_fgop * 1e15, rel=1e-12)
    assert found["droop_fgip_mv"] == pytest.approx(3.5e-16 / capacitance_fgip * 1e3, rel=1e-9)
    assert found["droop_mv"] == pytest.approx(6.5e-16 / capacitance_fgop * 1e3, rel=1e-9)
    assert found["node_drift_mv"] == pytest.approx(1e-4 * hold.HOLD / (hold.HOLD_START + hold.HOLD) * 1e3, rel=1e-6)


def test_hold_charge_is_the_same_with_the_switch_turned_round():
    drain_side = hold.figures(*hold_record((0.61, 0.87)))
    source_side = hold.figures(*hold_record((0.61, 0.87), terminal="source"))
    for gate in ("fgip", "fgop"):
        assert source_side[f"charge_{gate}_fc"] == pytest.approx(drain_side[f"charge_{gate}_fc"], rel=1e-9)


def test_hold_worst_droop_does_not_depend_on_the_gate_order():
    held, columns, values = hold_record((0.61, 0.87))
    forward = hold.figures(held, columns, values)["droop_mv"]
    backward = hold.figures(held[::-1], columns, values)["droop_mv"]
    assert forward == backward


def test_hold_fails_without_a_capacitance():
    held, columns, values = hold_record((0.61, 0.87))
    del values[f"@{held[1].capacitors[0]}[capacitance]"]
    with pytest.raises(KeyError):
        hold.figures(held, columns, values)


# Wake

def wake_record(input_offsets=(1e-3, -3e-3, 2e-3)):
    time = np.linspace(0.0, 5e-6, 50001)
    fall = 0.9e-6
    release = 0.92e-6
    after = time > fall + 20e-9
    enable = np.where(time < 0.5e-6, 0.0, 1.5)
    # fgrst and clamp rise at 0.3 us, so a bench that took a rising edge would be caught
    fgrst = np.where((time > 0.3e-6) & (time <= fall), 1.5, 0.0)
    clamp = np.where((time > 0.3e-6) & (time <= release), 1.5, 0.0)
    vfgi1 = 0.880 + 1e-3 * np.clip((time - 0.8e-6) / 0.1e-6, 0, 1) - 4e-3 * (time > 2e-6)
    vfgi2 = np.full(time.size, 0.770)
    vfgo = 0.890 + 5e-3 * np.clip((time - 0.7e-6) / 0.1e-6, 0, 1)
    vfgmp = np.full(time.size, 0.49)
    vcm = 0.60 + 12e-3 * ((time > 0.85e-6) & (time < 0.86e-6)) + 30e-3 * ((time > 0.65e-6) & (time < 0.75e-6))
    output = np.where(time < 0.5e-6, 0.0, 0.2 * (1 - np.exp(-np.clip(time - 0.5e-6, 0, None) / 100e-9)))
    # int1's common mode rises by 40 mV 100 ns after the release and settles 1.5 mV above its reset value
    common = 0.6 + 40e-3 * np.exp(-((time - release - 100e-9) / 30e-9) ** 2) + 1.5e-3 * (time > release + 300e-9)
    # bias_en rises at 0.58 us; the channel draws 900 uA until fgrst falls, then 300 uA, with a
    # 5 mA spike before bias_en that the reset figure must leave out
    bias_en = np.where(time > 0.58e-6, 1.5, 0.0)
    supply = np.where(time > 0.58e-6, np.where(time > fall, 300e-6, 900e-6), 0.0)
    supply = supply + 5e-3 * ((time > 0.4e-6) & (time < 0.45e-6))
    columns = {"time": time, "v(enable)": enable, "output": output, "cm1": common, "supply": supply,
               "v(bias_en)": bias_en, "v(xdut.fgrst)": fgrst,
               "v(xdut.clamp)": clamp, "v(ready)": np.where(time > 0.92e-6, 1.5, 0.0), "v(xdut.vcm)": vcm,
               "v(xdut.vfgi1)": vfgi1, "v(xdut.vfgi2)": vfgi2, "v(xdut.vfgo)": vfgo, "v(xdut.vfgmp)": vfgmp}
    # the edge injects 2 mV into int2's fgip and 1.5 mV into its fgin
    edge = (time > fall + 5e-9) & ~after
    for integrator, offset in zip(smallsignal.INTEGRATORS, input_offsets):
        node = f"xdut.xfilter.{integrator}.xcore"
        level = vfgi1 if integrator == "xint1" else vfgi2
        injected = (2e-3, 1.5e-3) if integrator == "xint2" else (0.0, 0.0)
        # every gate jumps by 10 mV just after the fall, so a late sample would be caught
        columns[f"v({node}.fgip)"] = level + offset + 10e-3 * after + injected[0] * edge
        columns[f"v({node}.fgin)"] = level + 10e-3 * after + injected[1] * edge
        columns[f"v({node}.fgop)"] = vfgo + (5e-3 if integrator == "xint2" else 0.0) + 10e-3 * after
        columns[f"v({node}.fgon)"] = vfgo + 10e-3 * after
        columns[f"v({node}.fgm)"] = vfgmp + (-0.7e-3 if integrator == "xint3" else 0.0) + 10e-3 * after
    # the loop's gates sit 0.4 mV apart on vfgmp, and the edge steps them by 1 and 1.25 mV
    columns["v(xdut.xcm.fgc)"] = vfgmp + 0.4e-3 + 1e-3 * (time > fall + 5e-9)
    columns["v(xdut.xcm.fgr)"] = vfgmp + 1.25e-3 * (time > fall + 5e-9)
    return columns


def test_wake_figures_of_a_known_record():
    found = wake.figures(wake_record())
    assert found["fgrst_fall"] == pytest.approx(0.9e-6, abs=0.2e-9)
    assert found["clamp_fall"] == pytest.approx(0.92e-6, abs=0.2e-9)
    assert found["settle_us"] == pytest.approx(0.1 * math.log(100), rel=2e-3)
    assert found["gate_error_input_mv"] == pytest.approx(3.0, abs=0.02)
    assert found["gate_error_output_mv"] == pytest.approx(5.0, abs=0.02)
    assert found["gate_error_cmff_mv"] == pytest.approx(0.7, abs=0.02)
    assert found["gate_error_loop_mv"] == pytest.approx(0.4, abs=0.01)
    # the level ramps by 1 mV over the 100 ns that end at the fall, read 2 ns early
    assert found["level_motion_fgi1_mv"] == pytest.approx(0.98, abs=0.01)
    assert found["injection_input_mv"] == pytest.approx(2.0, abs=0.03)
    assert found["injection_mismatch_input_mv"] == pytest.approx(0.5, abs=0.01)
    assert found["injection_mismatch_loop_mv"] == pytest.approx(0.25, abs=0.01)
    assert found["injection_output_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["level_motion_fgo_mv"] == pytest.approx(0.1, abs=0.01)
    assert found["level_error_fgi1_mv"] == pytest.approx(3.98, abs=0.01)
    assert found["level_error_fgo_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["vcm_error_mv"] == pytest.approx(12.0, abs=1e-6)
    assert found["vcm_excursion_mv"] == pytest.approx(30.0, abs=1e-6)
    assert found["cm1_reset"] == pytest.approx(0.6, abs=1e-6)
    assert found["cm1_error_mv"] == pytest.approx(1.5, abs=1e-3)
    assert found["cm1_peak_mv"] == pytest.approx(40.0, abs=0.05)
    assert found["ready_us"] == pytest.approx(0.42, abs=1e-3)
    assert found["bias_en_rise"] == pytest.approx(0.58e-6, abs=0.2e-9)
    assert found["reset_supply_ua"] == pytest.approx(900.0, rel=2e-3)


def test_wake_worst_gate_error_does_not_depend_on_the_integrator():
    first = wake.figures(wake_record((1e-3, -3e-3, 2e-3)))
    second = wake.figures(wake_record((-3e-3, 2e-3, 1e-3)))
    assert first["gate_error_input_mv"] == pytest.approx(second["gate_error_input_mv"], abs=1e-9)
    assert first["gate_error_input_mv"] == pytest.approx(3.0, abs=0.02)


def test_wake_fails_on_a_record_that_ends_before_the_window():
    columns = wake_record()
    cut = columns["time"] < 0.88e-6
    with pytest.raises(measure.MeasureError):
        wake.figures({name: values[cut] for name, values in columns.items()})


def device_record():
    """A device record of int1: two copies, the pair, two sources, and two V_DS margins."""
    time = np.linspace(0.0, 5e-6, 1001)
    release = 0.92e-6
    awake = time > release
    groups = {("cmff_copies", "xint1", 0): (["a1", "a2"], 12.0), ("cmff_copies", "xint1", 1): (["c1"], 6.0),
              ("input_pair", "xint1", 0): (["p1"], 5.0), ("input_pair", "xint1", 1): (["n1"], 5.0),
              ("input_sources", "xint1", 0): (["sp"], 9.0), ("input_sources", "xint1", 1): (["sn"], 9.0)}
    dip = np.exp(-((time - release - 100e-9) / 20e-9) ** 2)
    record = {("id", "xint1", "a1"): np.full(time.size, 6e-6), ("id", "xint1", "a2"): np.full(time.size, -6e-6),
              ("id", "xint1", "c1"): np.full(time.size, 11e-6),
              # an extracted finger with drain and source swapped reports a negative current
              ("id", "xint1", "p1"): np.where(awake, 18.5e-6, 18e-6), ("id", "xint1", "n1"): np.full(time.size, -18e-6),
              ("id", "xint1", "sp"): np.where(awake, 8e-6, 18e-6) - 5e-6 * dip, ("id", "xint1", "sn"): np.where(awake, 9e-6, 18e-6),
              ("margin", "xint1", "xmip"): 0.2 - 0.15 * dip, ("margin", "xint2", "xmcap"): np.full(time.size, 0.1)}
    return time, record, groups, release


def test_wake_device_figures_of_a_known_record():
    time, record, groups, release = device_record()
    found, settled, released = wake.device_figures(time, record, groups, 6.0, release)
    # 12 uA in two fingers of twice the width reads 6 uA a copy
    assert found["least_copy_ua"] == pytest.approx(6.0)
    assert found["pair1_dark_ua"] == pytest.approx(18.0)
    assert found["pair1_ua"] == pytest.approx(18.25)
    assert found["pair1_ratio"] == pytest.approx(18.25 / 18.0)
    assert found["least_source_ua"] == pytest.approx(8.0)
    assert found["least_source_release_ua"] == pytest.approx(3.0, abs=0.01)
    assert found["vds_margin_mv"] == pytest.approx(100.0)
    assert found["vds_margin_release_mv"] == pytest.approx(50.0, abs=0.5)
    assert settled == ("xint2", "xmcap") and released == ("xint1", "xmip")


def test_wake_device_figures_fail_without_a_group_or_width():
    time, record, groups, release = device_record()
    without = {key: value for key, value in groups.items() if key[0] != "input_sources"}
    with pytest.raises(measure.MeasureError):
        wake.device_figures(time, record, without, 6.0, release)
    groups[("cmff_copies", "xint1", 1)] = (["c1"], 0.0)
    with pytest.raises(measure.MeasureError):
        wake.device_figures(time, record, groups, 6.0, release)


def test_copy_groups_follow_the_nets_of_an_extracted_core():
    cells = channel_library()
    core = cells["mudif_intcore"]
    core.elements = [element for element in core.elements
                     if not netlist.kit_device(element) or devices.role(element) != "cmff_copies"]
    # xmcap in two fingers, drain and source swapped in one; pair C's copies on ocp in three
    for name, nodes, width in (("x1", "oap fgm vdd vdd", 3.0), ("x2", "vdd fgm oap vdd", 3.0),
                               ("x3", "ocp fgm vddc vddc", 6.0), ("x4", "vddc fgm ocp vddc", 3.0),
                               ("x5", "ocp fgm vddc vddc", 3.0)):
        core.elements.append(netlist.Element(name, nodes.split(), "sky130_fd_pr__pfet_01v8_lvt", params={"w": str(width)}))
    top = netlist.top_level("xdut vdd 0 inp inn outp outn a b c t0 t1 t2 mudif_top")
    found = {tuple(sorted(names)): width for names, width in devices.groups(cells, top, "xint3", "cmff_copies")}
    assert found[("x1", "x2")] == pytest.approx(6.0)
    assert found[("x3", "x4", "x5")] == pytest.approx(12.0)
    # int1 parks pair C on a grounded rail, so its copies form no group
    parked = {tuple(sorted(names)) for names, _ in devices.groups(cells, top, "xint1", "cmff_copies")}
    assert ("x3", "x4", "x5") not in parked


# Selectivity and offset

def test_func_selectivity_of_known_tones():
    time = np.linspace(0.0, 6e-6, 24001)
    first, second = (2e-6 * np.sin(2 * np.pi * frequency * time) for frequency in func.TONES)
    columns = {"time": time, "photocurrent": 10e-6 + first + second, "output": 0.1 + 1e4 * first + 1e2 * second}
    found = func.figures(columns)
    assert found["select_db"] == pytest.approx(40.0, abs=0.01)
    assert found["gain_1mhz_db"] == pytest.approx(80.0, abs=0.01)
    assert found["gain_20mhz_db"] == pytest.approx(40.0, abs=0.01)


def test_func_fails_without_its_tones():
    time = np.linspace(0.0, 6e-6, 24001)
    columns = {"time": time, "photocurrent": np.full(time.size, 10e-6), "output": np.full(time.size, 0.1)}
    with pytest.raises(measure.MeasureError, match="no tone"):
        func.figures(columns)


def test_cmrr_offset_is_referred_to_the_input_with_its_sign():
    found = cmrr.figures({"offset_volts": -5e-3, "low_real": 9.5e3, "differential": 9.5e3, "common": 100.0})
    assert found["offset_na"] == pytest.approx(-5e-3 / 9.5e3 * 1e9)
    assert found["cmrr_db"] == pytest.approx(20 * math.log10(95.0))
    with pytest.raises(measure.MeasureError):
        cmrr.figures({"offset_volts": 1e-3, "low_real": -9.5e3, "differential": 9.5e3, "common": 100.0})


# Noise roles

@pytest.fixture(scope="module")
def noise_raw(tmp_path_factory):
    # Run the case deck here, because a simulator's raw output is never committed
    folder = tmp_path_factory.mktemp("noise_roles")
    shutil.copy(CASES / "noise_roles.sp", folder)
    subprocess.run(["ngspice", "-b", "noise_roles.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder / "noise_roles.raw"


@pytest.fixture
def noise_spectra(noise_raw, monkeypatch):
    # The roles come from the channel's own core, as in a sign-off run
    monkeypatch.setattr(noise, "CORE_ROLES", devices.core_roles(channel_library()))
    return measure.read_raw(noise_raw)


def test_noise_shares_of_three_parallel_resistors(noise_spectra):
    # 10, 20 and 40 kOhm in parallel share the noise power as 4 : 2 : 1
    found = noise.shares(noise_spectra)
    assert found[("bias", "thermal")] == pytest.approx(4 / 7, abs=1e-4)
    assert found[("load", "thermal")] == pytest.approx(2 / 7, abs=1e-4)
    assert found[("drivers", "thermal")] == pytest.approx(1 / 7, abs=1e-4)
    assert found[("input_pair", "thermal")] + found[("input_pair", "flicker")] < 1e-3
    assert sum(found.values()) == pytest.approx(1.0, abs=1e-6)


def test_noise_source_outside_every_role_fails(noise_spectra):
    spectra = noise_spectra
    spectra["onoise_r.xdut.xspare.r1_thermal"] = spectra.pop("onoise_r.xdut.xload.r1_thermal")
    with pytest.raises(measure.MeasureError, match="no role"):
        noise.shares(spectra)


def test_noise_source_of_unknown_kind_fails(noise_spectra):
    spectra = noise_spectra
    spectra["onoise.m.xdut.xfilter.xint1.xcore.xmip.msky130_fd_pr__nfet_01v8.xyz"] = spectra["onoise_spectrum"]
    with pytest.raises(measure.MeasureError, match="unknown source"):
        noise.shares(spectra)


def test_noise_sources_that_miss_part_of_the_output_fail(noise_spectra):
    spectra = noise_spectra
    del spectra["onoise_rtrim0_thermal"]
    with pytest.raises(measure.MeasureError, match="add up"):
        noise.shares(spectra)


def test_raw_reader_refuses_a_cut_file(tmp_path, noise_raw):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(noise_raw.read_bytes()[:-8])
    with pytest.raises(measure.MeasureError, match="bytes of data"):
        measure.read_raw(cut)
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_raw(tmp_path / "absent.raw")



def test_offset_contributors_of_known_devices():
    coefficients = {"nfet_01v8": 2e-3, "pfet_01v8_lvt": 6e-3}
    weights = {"inp": 1.0, "p3": 2.0, "xdut.xfilter.xint1.xcore.vs": 0.0}
    # 2 mV um over 2 um2 is 1.414 mV, so 10 uS gives 14.1 nA, weighted twice at p3
    parts = [("output_devices", "nfet_01v8", 1.0, 2.0, 10e-6, "p3"),
             ("cmff_copies", "pfet_01v8_lvt", 4.0, 1.0, 5e-6, "inp"),
             ("cmff_copies", "pfet_01v8_lvt", 4.0, 1.0, 5e-6, "inp"),
             ("cmff_diodes_sense", "pfet_01v8_lvt", 4.0, 1.0, 5e-6, "xdut.xfilter.xint1.xcore.vs")]
    found = cmrr.contributors(parts, weights, coefficients)
    assert found["output_devices"] == pytest.approx(2 * 10e-6 * 2e-3 / math.sqrt(2))
    assert found["cmff_copies"] == pytest.approx(math.sqrt(2) * 5e-6 * 3e-3)
    assert "cmff_diodes_sense" not in found
    assert found["total"] == pytest.approx(math.hypot(found["output_devices"], found["cmff_copies"]))


def test_offset_contributors_fail_without_a_weight_or_coefficient():
    part = ("output_devices", "nfet_01v8", 1.0, 2.0, 10e-6, "p3")
    with pytest.raises(measure.MeasureError):
        cmrr.contributors([part], {"inp": 1.0}, {"nfet_01v8": 2e-3})
    with pytest.raises(measure.MeasureError):
        cmrr.contributors([part], {"p3": 1.0}, {"pfet_01v8": 2e-3})


def test_pelgrom_reads_the_kits_coefficients_and_factor(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
                      "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT\n")
    header = f".param mismatch_factor=2\n.include {models}\n"
    found = cmrr.pelgrom(header, str(tmp_path))
    assert found == {"nfet_01v8": pytest.approx(6.712e-3), "pfet_01v8_lvt": pytest.approx(2.178e-2)}
    with pytest.raises(measure.MeasureError):
        cmrr.pelgrom(".param mismatch_factor=1\n", str(tmp_path))
    models.write_text("* nothing\n")
    with pytest.raises(measure.MeasureError):
        cmrr.pelgrom(header, str(tmp_path))
