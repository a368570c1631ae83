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
CONDUCTANCE_HZ = 1e5
LOOPS = {"int1": ("inp", "inn"), "int3": ("p3", "n3")}
# drains whose return is cut at AC: int1 B and int2 B into int1, int3 B and int2 A into int3
BREAKS = {"b1": ("b1p", "b1n", "inp", "inn"), "b2": ("b2p", "b2n", "inp", "inn"),
          "b3": ("b3p", "b3n", "p3", "n3"), "a2": ("a2p", "a2n", "n3", "p3")}
# vcm buffer states: in reset with the clamps closed, taking 60 uA either way, and awake
VCM_LOAD_UA = 60
RESET_CONTROLS = {"bias_en_in": "{vdd}", "fg_rst_in": "{vdd}", "clamp_in": "{vdd}"}


def vcm_break():
    """Cut the vcm buffer's sense input from vcm at AC and drive it through 1 F."""
    return "\n".join([f"lbreak_vcm vcm vcmsense {smallsignal.HOLDER_HENRY}",
                      "cinject_vcm vcmsense inject_vcm 1",
                      "vinject_vcm inject_vcm 0 dc 0 ac 0"])


def reset_controls():
    lines = []
    for port, level in RESET_CONTROLS.items():
        lines += [f"v{port} {port}_src 0 {level}", f"r{port} {port}_src {port} 1k"]
    return "\n".join(lines)


def channel(code, awake, broken, reset=False):
    """The channel of mudif_top, wired here so that the returns can be cut."""
    def drain(name, side, node):
        return f"{name}{side}" if broken else node

    b1p, b1n = drain("b1", "p", "inp"), drain("b1", "n", "inn")
    b2p, b2n = drain("b2", "p", "inp"), drain("b2", "n", "inn")
    b3p, b3n = drain("b3", "p", "p3"), drain("b3", "n", "n3")
    a2p, a2n = drain("a2", "p", "n3"), drain("a2", "n", "p3")
    levels = "vbp vfgi vfgo vfgm vcm fgrst fgrstb clamp clampb"
    lines = [
        "vdd vdd 0 {vdd}",
        "xdrv vdd 0 bias_en_in fg_rst_in clamp_in trim0_in trim1_in trim2_in en enb fgrst fgrstb clamp clampb trim0 trim1 trim2 mudif_drv",
        f"xbias vdd 0 en enb fgrst fgrstb clamp clampb trim0 trim1 trim2 vbp vfgi vfgo vfgm vcm {'vcmsense' if broken else 'vcm'} mudif_bias",
        f"xint1 vdd 0 inp inn n2 p2 {b1p} {b1n} {levels} mudif_int1",
        f"xint2 vdd 0 p2 n2 {a2p} {a2n} {b2p} {b2n} {levels} mudif_int2",
        f"xint3 vdd 0 p3 n3 p2 n2 {b3p} {b3n} outn outp {levels} mudif_int3",
        "xload vdd 0 en enb outp outn vocm mudif_load",
        smallsignal.photodiode(PHOTO_UA), smallsignal.outputs(),
        reset_controls() if reset else smallsignal.controls(awake), smallsignal.trims(code),
    ]
    if broken:
        lines.append(vcm_break())
    if broken and not reset:
        for name, (pside, nside, pnode, nnode) in BREAKS.items():
            for drain_node, node in ((pside, pnode), (nside, nnode)):
                lines += [f"lbreak_{drain_node} {drain_node} {node} {smallsignal.HOLDER_HENRY}",
                          f"cbreak_{drain_node} {drain_node} return_{drain_node} 1",
                          f"vreturn_{drain_node} return_{drain_node} 0 0"]
        for loop, (pnode, nnode) in LOOPS.items():
            lines += [f"itest_{loop}p 0 {pnode} dc 0 ac 0", f"itest_{loop}n 0 {nnode} dc 0 ac 0 180"]
    return "\n".join(lines)


def main():
    smallsignal.configure(sys.argv[1:], "Loop gains of the integrators and the vcm buffer at the searched trim code.")
    code = trimsearch.search()
    gates = [f"xint{index}.xcore.{gate}" for index in (1, 2, 3) for gate in smallsignal.GATES]
    values = smallsignal.settle_gates("stab_settle", channel(code, False, False), gates)
    runs = []
    for loop in LOOPS:
        pside, nside = {"int1": ("b1p", "b1n"), "int3": ("b3p", "b3n")}[loop]
        pnode, nnode = LOOPS[loop]
        runs.append(f"""alter @itest_{loop}p[acmag] = 0.5
alter @itest_{loop}n[acmag] = 0.5
ac dec 40 1k 1g
let loop_{loop} = i(vreturn_{pside}) - i(vreturn_{nside})
let node_{loop} = v({pnode}) - v({nnode})
wrdata stab_{loop}.txt loop_{loop} node_{loop}
alter @itest_{loop}p[acmag] = 0
alter @itest_{loop}n[acmag] = 0""")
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
    for loop in LOOPS:
        columns = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], f"stab_{loop}.txt"),
                                      ["frequency", f"loop_{loop}", f"node_{loop}"])
        frequency = columns["frequency"]
        # the drain sinks g v, so the returned current is the negative of the loop transmission
        margins[loop] = measure.phase_margin(frequency, -columns[f"loop_{loop}"])
        admittance = 1 / columns[f"node_{loop}"]
        conductance = np.interp(np.log10(CONDUCTANCE_HZ), np.log10(frequency), admittance.real)
        print(f"pm_{loop}_deg = {margins[loop]:.3f}")
        print(f"gnet_{loop}_us = {conductance * 1e6:.4f}")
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
