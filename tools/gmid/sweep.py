#!/usr/bin/env python3
"""gm/ID tables for SKY130"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TABLES = os.path.join(HERE, "tables")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")

# (device, polarity, lengths in um)
DEVICES = [
    ("nfet_01v8", "n", [0.5, 1, 2, 4]),
    ("nfet_01v8_lvt", "n", [0.5, 1, 2]),
    ("pfet_01v8", "p", [1, 2]),
    ("pfet_01v8_lvt", "p", [2, 4]),
]

# (name, kit section, temperature in C)
CORNERS = [("tt", "tt", 27), ("ss", "ss", -20), ("ff", "ff", 85)]

WIDTH = 1.0
VDS = {"n": 0.6, "p": 0.9}
VGS_STOP = 1.5
VGS_STEP = 0.01
COLUMNS = ["l_um", "vgs_v", "id_w_ua_um", "gm_id_1_v", "gm_gds", "ft_mhz"]


def instance(device, index):
    return "x%d" % index


def device_line(device, polarity, length, index, drain, gate, source):
    ad = 0.29 * WIDTH
    pd = 2 * (WIDTH + 0.29)
    return ("%s %s %s %s %s sky130_fd_pr__%s w=%g l=%g ad=%g as=%g pd=%g ps=%g"
            % (instance(device, index), drain, gate, source, source, device,
               WIDTH, length, ad, ad, pd, pd))


def internal(device, index, parameter):
    return "@m.%s.msky130_fd_pr__%s[%s]" % (instance(device, index), device, parameter)


def points():
    for device, polarity, lengths in DEVICES:
        for length in lengths:
            yield device, polarity, length


def write_sweep_deck(path, section, temp):
    """One deck a corner: every device and length on one swept gate source."""
    lines = ["* gm/ID sweep, %s, %g C" % (section, temp),
             ".lib %s %s" % (LIBRARY, section),
             ".temp %g" % temp,
             ".option savecurrents=0",
             "vgs gn 0 0",
             "egp gp 0 gn 0 -1",
             "vdn dn 0 %g" % VDS["n"],
             "vdp dp 0 %g" % -VDS["p"]]
    saves = []
    for index, (device, polarity, length) in enumerate(points()):
        gate, drain = ("gn", "dn") if polarity == "n" else ("gp", "dp")
        lines.append(device_line(device, polarity, length, index, drain, gate, "0"))
        for parameter in ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo"):
            saves.append(internal(device, index, parameter))
    lines += [".control",
              "set num_threads=1",
              "save " + " ".join(saves),
              "dc vgs 0 %g %g" % (VGS_STOP, VGS_STEP),
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              "wrdata sweep.txt " + " ".join(saves),
              ".endc",
              ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_ngspice(folder, deck):
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0 or "rror" in text:
        sys.exit("ngspice failed in %s, see %s" % (folder, log))
    return text


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: data[:, column] for column, name in enumerate(names)}


def figures(vectors, device, index):
    """Per-micron current, gm/ID, intrinsic gain and fT from the saved vectors."""
    value = lambda parameter: vectors[internal(device, index, parameter)]
    current = np.abs(value("id"))
    gm = np.abs(value("gm"))
    gds = np.abs(value("gds"))
    cgg = np.abs(value("cgg")) + np.abs(value("cgso")) + np.abs(value("cgdo")) + np.abs(value("cgbo"))
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = gm / current
        gm_gds = gm / gds
        ft = gm / (2 * math.pi * cgg)
    return current / WIDTH, gm_id, gm_gds, ft


def table_path(device, corner):
    return os.path.join(TABLES, "%s_%s.csv" % (device, corner))


def write_tables(vectors, corner, temp):
    vgs = vectors["v-sweep"]
    rows = {}
    for index, (device, polarity, length) in enumerate(points()):
        id_w, gm_id, gm_gds, ft = figures(vectors, device, index)
        keep = id_w > 1e-15
        block = np.column_stack([np.full(keep.sum(), length), vgs[keep], id_w[keep] * 1e6,
                                 gm_id[keep], gm_gds[keep], ft[keep] / 1e6])
        rows.setdefault(device, []).append(block)
    for device, polarity, lengths in DEVICES:
        bias = ("V_DS = %g V" % VDS["n"]) if polarity == "n" else ("V_SD = %g V" % VDS["p"])
        path = table_path(device, corner)
        with open(path, "w") as handle:
            handle.write("# made by tools/gmid/sweep.py: sky130_fd_pr__%s, %s, %g C, %s, "
                         "W = %g um, body at the source\n" % (device, corner, temp, bias, WIDTH))
            handle.write(",".join(COLUMNS) + "\n")
            for block in rows[device]:
                for row in block:
                    handle.write("%g,%.3f,%.5g,%.5g,%.5g,%.5g\n" % tuple(row))
        print("  wrote %s" % os.path.relpath(path))


def sweep(workdir):
    os.makedirs(TABLES, exist_ok=True)
    for corner, section, temp in CORNERS:
        folder = os.path.join(workdir, corner)
        os.makedirs(folder, exist_ok=True)
        print("sweeping %s at %g C" % (corner, temp), flush=True)
        write_sweep_deck(os.path.join(folder, "sweep.sp"), section, temp)
        run_ngspice(folder, "sweep.sp")
        vectors = read_wrdata(os.path.join(folder, "sweep.txt"))
        write_tables(vectors, corner, temp)


def read_table(device, corner, length):
    data = np.genfromtxt(table_path(device, corner), delimiter=",", skip_header=1, names=True)
    return data[np.isclose(data["l_um"], length)]


def write_check_deck(path, device, polarity, length, section, temp, vgs):
    """The same bias from an operating point and two small-signal runs."""
    sign = 1 if polarity == "n" else -1
    lines = ["* gm/ID check, %s l=%g, %s, %g C" % (device, length, section, temp),
             ".lib %s %s" % (LIBRARY, section),
             ".temp %g" % temp,
             "vg g 0 dc %g ac 1" % (sign * vgs),
             "vgq gq 0 dc %g" % (sign * vgs),
             "vd d 0 dc %g" % (sign * VDS[polarity]),
             "vdq dq 0 dc %g ac 1" % (sign * VDS[polarity]),
             "vig g gi 0",
             "vid d di 0",
             "viq dq dqi 0",
             device_line(device, polarity, length, 0, "di", "gi", "0"),
             device_line(device, polarity, length, 1, "dqi", "gq", "0"),
             ".control",
             "set num_threads=1",
             "op",
             "let current = abs(i(vid))",
             "echo check_current $&current",
             "ac lin 1 100k 100k",
             "let gm = abs(real(vid#branch))",
             "let gds = abs(real(viq#branch))",
             "let cgg = abs(imag(vig#branch)) / (2 * pi * 100k)",
             "echo check_values $&gm $&gds $&cgg",
             ".endc",
             ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def check(workdir, device, corner, length, vgs, tolerance):
    polarity = {name: kind for name, kind, _ in DEVICES}[device]
    section, temp = {name: (section, temp) for name, section, temp in CORNERS}[corner]
    folder = os.path.join(workdir, "check")
    os.makedirs(folder, exist_ok=True)
    print("checking %s l=%g at %s, V_GS = %g V" % (device, length, corner, vgs), flush=True)
    write_check_deck(os.path.join(folder, "check.sp"), device, polarity, length, section, temp, vgs)
    text = run_ngspice(folder, "check.sp")
    found = {}
    for entry in text.splitlines():
        if entry.startswith("check_"):
            found[entry.split()[0]] = [float(value) for value in entry.split()[1:]]
    current = found["check_current"][0]
    gm, gds, cgg = found["check_values"]
    measured = {"id_w_ua_um": current / WIDTH * 1e6, "gm_id_1_v": gm / current,
                "gm_gds": gm / gds, "ft_mhz": gm / (2 * math.pi * cgg) / 1e6}

    table = read_table(device, corner, length)
    row = table[np.argmin(np.abs(table["vgs_v"] - vgs))]
    if abs(row["vgs_v"] - vgs) > 1e-6:
        sys.exit("V_GS = %g V is not on the table's grid" % vgs)
    worst = 0.0
    for column, value in measured.items():
        error = (row[column] - value) / value
        worst = max(worst, abs(error))
        print("  %-11s table %-10.5g rerun %-10.5g error %+.2f%%" % (column, row[column], value, 100 * error))
    print("%s: worst error %.2f%% (limit %.1f%%)" % ("PASS" if worst <= tolerance else "FAIL",
                                                    100 * worst, 100 * tolerance))
    return worst <= tolerance


def main():
    parser = argparse.ArgumentParser(description="Build the gm/ID tables in tools/gmid/tables.")
    parser.add_argument("--check", action="store_true",
                        help="rerun one point with .op and .ac and compare it with its table")
    parser.add_argument("--device", default="nfet_01v8")
    parser.add_argument("--corner", default="tt", choices=[name for name, _, _ in CORNERS])
    parser.add_argument("--length", type=float, default=2.0)
    parser.add_argument("--vgs", type=float, default=0.7)
    parser.add_argument("--tolerance", type=float, default=0.02)
    parser.add_argument("--workdir", help="folder for the ngspice runs (default: a new temporary folder)")
    arguments = parser.parse_args()

    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on the PATH")
    workdir = arguments.workdir or tempfile.mkdtemp(prefix="gmid_")
    if arguments.check:
        passed = check(workdir, arguments.device, arguments.corner, arguments.length,
                       arguments.vgs, arguments.tolerance)
        sys.exit(0 if passed else 1)
    sweep(workdir)


if __name__ == "__main__":
    main()
