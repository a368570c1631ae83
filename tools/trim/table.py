#!/usr/bin/env python3
# Trim table

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import simruns  # noqa: E402

OUTPUT = simruns.ROOT / "doc" / "trim_table.rst"
CORNERS = [f"{process}_{passives}" for process in ("ss", "tt", "ff") for passives in ("high", "low")]
TEMPERATURES = ("-20", "27", "85")
SUPPLIES = ("1.425", "1.575")
TARGET_MHZ = 5.0


def figures_at(found, corner, at):
    for (bench, where), values in found.items():
        if bench == "cutoff" and where == f"{corner} {at}":
            return values
    return None


def run_corner(corner):
    found, failed = {}, []
    for at in (f"temp={','.join(TEMPERATURES)}", f"vdd={','.join(SUPPLIES)}"):
        figures, _, failures = simruns.sim(["cutoff"], corner, f"build/trim/{corner}_{at.split('=')[0]}", at=at, jobs=3)
        found.update(figures)
        failed += failures
    return corner, found, failed


def percent(value, reference):
    return f"{100 * (value / reference - 1):+.1f}"


def main():
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(run_corner, CORNERS))

    # Collect the table
    rows, misses = [], []
    for corner, found, failed in results:
        for (bench, where), body in failed:
            misses.append(f"{where}: {body}")
        nominal = figures_at(found, corner, "temp=27.0")
        if nominal is None:
            rows.append([corner.replace("_", ", "), "failed"] + [""] * 7)
            continue
        cells = [corner.replace("_", ", "), f"{nominal['untrimmed_mhz']:.2f}", f"{nominal['code']:.0f}",
                 f"{nominal['f3db_0ua_mhz']:.2f}"]
        for at in ("temp=-20.0", "temp=85.0", "vdd=1.425", "vdd=1.575"):
            drifted = figures_at(found, corner, at)
            if drifted is None or drifted["code"] != nominal["code"]:
                cells.append("failed" if drifted is None else "code moved")
            else:
                cells.append(percent(drifted["f3db_0ua_mhz"], nominal["f3db_0ua_mhz"]))
        cells.append(f"{100 * abs(math.log(nominal['f3db_0ua_mhz'] / TARGET_MHZ)):.1f}")
        rows.append(cells)

    # Write the document
    header = ["Process, passives", "Untrimmed (MHz)", "Code", "Trimmed (MHz)", "-20 C (%)", "85 C (%)",
              "1.425 V (%)", "1.575 V (%)", "Trim error (%)"]
    lines = [
        "..",
        "   Made by tools/trim/table.py (make trim-table); do not edit by hand.",
        "",
        "Trim table",
        "==========",
        "",
        "Each row is one cutoff bench run (signoff sim tools/corners.toml cutoff) at 27 C and 1.5 V and",
        "at the temperatures and supplies of its columns, dark, on the netlists that signoff/mudif.toml",
        "lists (the extracted core, the other blocks as schematics). The untrimmed cutoff is code 4 at 10 uA. The code is the one that the bench's trim search",
        "chooses at 27 C and 1.5 V, and each drift column is the cutoff at that same code against its value",
        "at 27 C and 1.5 V. The trim error is the trimmed cutoff's distance from 5.0 MHz.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    if misses:
        lines += ["", "Runs that gave no figures:", ""] + [f"- {miss}" for miss in misses]
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT.relative_to(simruns.ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
