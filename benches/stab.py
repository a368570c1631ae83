#!/usr/bin/env python3
"""MUDIF stability bench"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import smallsignal  # noqa: E402
import trimsearch  # noqa: E402

PHOTO_UA = 10
CM_PHOTO_UA = (0, 20)
CONDUCTANCE_HZ = 1e5
# nodes of each integrator, and the loops whose gain is measured
NODES = {"int1": ("inp", "inn"), "int2": ("p2", "n2"), "int3": ("p3", "n3")}
LOOPS = {"int1": ("b1p", "b1n"), "int3": ("b3p", "b3n")}
# drains whose return is cut at AC: every pair into int1, int2 and int3
BREAKS = {"b1": ("b1p", "b1n", "inp", "inn"), "b2": ("b2p", "b2n", "inp", "inn"),
          "a1": ("a1p", "a1n", "n2", "p2"), "a3": ("a3p", "a3n", "p2", "n2"),
          "b3": ("b3p", "b3n", "p3", "n3"), "a2": ("a2p", "a2n", "n3", "p3")}
# vcm buffer states: in reset with the clamps closed, taking 60 uA either way, and awake
VCM_LOAD_UA = 60
RESET_CONTROLS = {"bias_en_in": "{vdd}", "fg_rst_in": "{vdd}", "clamp_in": "{vdd}"}
GATES = ([f"xint{index}.xcore.{gate}" for index in (1, 2, 3) for gate in smallsignal.GATES]
         + [f"xcm.{gate}" for gate in smallsignal.LOOP_GATES])
LOOP_NODES = smallsignal.channel_loop_nodes(top="", filter_path="")
WIRES = """cwvbp vbp 0 50f
cwvbpi1 vbpi1 0 50f
cwvbpi2 vbpi2 0 100f
cwfgi1 vfgi1 0 50f
cwfgi2 vfgi2 0 50f
cwfgo vfgo 0 50f
cwfgmp vfgmp 0 50f
cwvcm vcm 0 100f
cwop outp 0 30f
cwon outn 0 30f"""


def vcm_break():
    """Cut the vcm buffer's sense input from vcm at AC and drive it through 1 F."""
    return "\n".join([f"lbreak_vcm vcm vcmsense {smallsignal.HOLDER_HENRY}",
                      "cinject_vcm vcmsense inject_vcm 1",
                      "vinject_vcm inject_vcm 0 dc 0 ac 0"])


def cm_break():
    """Cut int1's common-mode loop at vbpi at AC and drive int1's sources through 1 F.

    The loop's own output keeps the load of the two sources' gates through a pair of their
    twins, whose drains sit at the node level.
    """
    return "\n".join([f"lbreak_cm vbpi1x vbpi1 {smallsignal.HOLDER_HENRY}",
                      "cinject_cm vbpi1 inject_cm 1",
                      "vinject_cm inject_cm 0 dc 0 ac 1",
                      "xtwinp twind vbpi1x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58",
                      "xtwinn twind vbpi1x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58",
                      "vtwind twind 0 dc 0.6"])


def reset_controls():
    lines = []
    for port, level in RESET_CONTROLS.items():
        lines += [f"v{port} {port}_src 0 {level}", f"r{port} {port}_src {port} 1k"]
    return "\n".join(lines)


def channel(code, awake, broken, reset=False, photo_ua=PHOTO_UA, common=False):
    """The channel of mudif_top, wired here so that the returns and the loops can be cut."""
    def drain(name, side, node):
        return f"{name}{side}" if broken else node

    b1p, b1n = drain("b1", "p", "inp"), drain("b1", "n", "inn")
    b2p, b2n = drain("b2", "p", "inp"), drain("b2", "n", "inn")
    a1p, a1n = drain("a1", "p", "n2"), drain("a1", "n", "p2")
    a3p, a3n = drain("a3", "p", "p2"), drain("a3", "n", "n2")
    b3p, b3n = drain("b3", "p", "p3"), drain("b3", "n", "n3")
    a2p, a2n = drain("a2", "p", "n3"), drain("a2", "n", "p3")
    levels = "vfgo vfgmp vcm fgrst fgrstb clamp clampb"
    lines = [
        "vdd vdd 0 {vdd}",
        "xdrv vdd 0 bias_en_in fg_rst_in clamp_in trim0_in trim1_in trim2_in en enb fgrst fgrstb clamp clampb trim0 trim1 trim2 mudif_drv",
        f"xbias vdd 0 en enb fgrst fgrstb clamp clampb trim0 trim1 trim2 vbp vnd vbpi2 vfgi1 vfgi2 vfgo vfgmp vcm "
        f"{'vcmsense' if broken else 'vcm'} mudif_bias",
        f"xcm vdd 0 en enb fgrst fgrstb clamp vfgmp vnd inp inn {'vbpi1x' if common else 'vbpi1'} mudif_cmloop",
        f"xint1 vdd 0 inp inn {a1p} {a1n} {b1p} {b1n} vbpi1 vfgi1 {levels} mudif_int1",
        f"xint2 vdd 0 p2 n2 {a2p} {a2n} {b2p} {b2n} vbpi2 vfgi2 {levels} mudif_int2",
        f"xint3 vdd 0 p3 n3 {a3p} {a3n} {b3p} {b3n} outn outp vbpi2 vfgi2 {levels} mudif_int3",
        "xload vdd 0 en enb outp outn vocm mudif_load",
        WIRES,
        smallsignal.photodiode(photo_ua), smallsignal.outputs(),
        reset_controls() if reset else smallsignal.controls(awake), smallsignal.trims(code),
    ]
    if broken:
        lines.append(vcm_break())
    if common:
        lines.append(cm_break())
    if broken and not reset:
        for name, (pside, nside, pnode, nnode) in BREAKS.items():
            for drain_node, node in ((pside, pnode), (nside, nnode)):
                lines += [f"lbreak_{drain_node} {drain_node} {node} {smallsignal.HOLDER_HENRY}",
                          f"cbreak_{drain_node} {drain_node} return_{drain_node} 1",
                          f"vreturn_{drain_node} return_{drain_node} 0 0"]
        for integrator, (pnode, nnode) in NODES.items():
            lines += [f"itest_{integrator}p 0 {pnode} dc 0 ac 0", f"itest_{integrator}n 0 {nnode} dc 0 ac 0 180"]
    return "\n".join(lines)


def common_mode_margin(code, photo_ua):
    """Phase margin of int1's common-mode loop, cut at vbpi, with the photocurrent at photo_ua."""
    name = f"stab_cm_{photo_ua}ua"
    values = smallsignal.settle_gates(f"{name}_settle", channel(code, False, False, photo_ua=photo_ua),
                                      channel(code, True, False, photo_ua=photo_ua), GATES, LOOP_NODES)
    body = f"""{smallsignal.preamble()}
{channel(code, True, False, photo_ua=photo_ua, common=True)}
{smallsignal.holders(values)}
{smallsignal.nodesets(f"{name}_settle")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 1k 1g
let loop_cm = -v(vbpi1x) / v(vbpi1)
wrdata {name}.txt loop_cm
.endc"""
    smallsignal.run(name, body)
    columns = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.txt"), ["frequency", "loop_cm"])
    return measure.phase_margin(columns["frequency"], columns["loop_cm"])


def main():
    smallsignal.configure(sys.argv[1:], "Loop gains of the integrators and the vcm buffer at the searched trim code.")
    code = trimsearch.search()
    values = smallsignal.settle_gates("stab_settle", channel(code, False, False), channel(code, True, False),
                                      GATES, LOOP_NODES)
    runs = []
    for integrator, (pnode, nnode) in NODES.items():
        pside, nside = LOOPS.get(integrator, ("b1p", "b1n"))
        runs.append(f"""alter @itest_{integrator}p[acmag] = 0.5
alter @itest_{integrator}n[acmag] = 0.5
ac dec 40 1k 1g
let loop_{integrator} = i(vreturn_{pside}) - i(vreturn_{nside})
let node_{integrator} = v({pnode}) - v({nnode})
wrdata stab_{integrator}.txt loop_{integrator} node_{integrator}
alter @itest_{integrator}p[acmag] = 0
alter @itest_{integrator}n[acmag] = 0""")
    body = f"""{smallsignal.preamble()}
{channel(code, True, True)}
{smallsignal.holders(values)}
{smallsignal.nodesets("stab_settle")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{chr(10).join(runs)}
alter @vinject_vcm[acmag] = 1
ac dec 40 1k 1g
let loop_vcm = -v(vcm) / v(vcmsense)
wrdata stab_vcm_awake.txt loop_vcm
.endc"""
    smallsignal.run("stab", body)

    # the vcm buffer in reset: every reset switch is closed, so no gate needs a holder
    vcm_volts = {}
    for name, load_ua in (("source", -VCM_LOAD_UA), ("sink", VCM_LOAD_UA)):
        body = f"""{smallsignal.preamble()}
{channel(code, False, True, reset=True)}
iload_vcm 0 vcm dc {load_ua}u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(vcm)
alter @vinject_vcm[acmag] = 1
ac dec 40 1k 1g
let loop_vcm = -v(vcm) / v(vcmsense)
wrdata stab_vcm_{name}.txt loop_vcm
.endc"""
        log = smallsignal.run(f"stab_vcm_{name}", body)
        match = re.search(r"(?m)^v\(vcm\)\s*=\s*(\S+)", log)
        if not match:
            raise smallsignal.RunError(f"stab_vcm_{name}: no operating point of vcm printed")
        vcm_volts[name] = float(match[1])
    # vcm moves by this much between sourcing and sinking the full load
    print(f"vcm_source_v = {vcm_volts['source']:.5f}")
    print(f"vcm_sink_v = {vcm_volts['sink']:.5f}")
    print(f"vcm_load_step_mv = {abs(vcm_volts['source'] - vcm_volts['sink']) * 1e3:.3f}")
    margins = {}
    for integrator in NODES:
        columns = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], f"stab_{integrator}.txt"),
                                      ["frequency", f"loop_{integrator}", f"node_{integrator}"])
        frequency = columns["frequency"]
        # the drain sinks g v, so the returned current is the negative of the loop transmission
        if integrator in LOOPS:
            margins[integrator] = measure.phase_margin(frequency, -columns[f"loop_{integrator}"])
            print(f"pm_{integrator}_deg = {margins[integrator]:.3f}")
        # half the differential admittance is each side's net conductance
        admittance = 1 / columns[f"node_{integrator}"]
        conductance = np.interp(np.log10(CONDUCTANCE_HZ), np.log10(frequency), admittance.real)
        print(f"gnet_{integrator}_us = {conductance * 1e6:.4f}")
    for photo_ua in CM_PHOTO_UA:
        margins[f"cm_{photo_ua}ua"] = common_mode_margin(code, photo_ua)
        print(f"pm_cm_{photo_ua}ua_deg = {margins[f'cm_{photo_ua}ua']:.3f}")
    for state in ("awake", "source", "sink"):
        columns = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], f"stab_vcm_{state}.txt"),
                                      ["frequency", "loop_vcm"])
        margins[f"vcm_{state}"] = measure.phase_margin(columns["frequency"], columns["loop_vcm"])
        print(f"pm_vcm_{state}_deg = {margins[f'vcm_{state}']:.3f}")
    print(f"pm_deg = {measure.worst(margins, 'min'):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (smallsignal.RunError, measure.MeasureError) as error:
        print(f"stab bench failed: {error}", file=sys.stderr)
        sys.exit(1)
