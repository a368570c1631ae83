#!/usr/bin/env python3
# Crossing runs

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import simruns  # noqa: E402

OUTPUT = simruns.ROOT / "doc" / "crossings.rst"

# (corner, what it stands for)
CROSSINGS = [
    ("ff_hot_lowvdd", "ff, 85 C, 1.425 V, passives low"),
    ("ss_cold_passives_low", "ss, -20 C, 1.425 V, passives low"),
    ("ff_hot_passives_high", "ff, 85 C, 1.575 V, passives high"),
    ("sf", "sf, 27 C, 1.5 V"),
    ("fs", "fs, 27 C, 1.5 V"),
    ("tt_code0", "tt, 27 C, 1.5 V, code 0 forced, 20 uA"),
    ("tt_code7", "tt, 27 C, 1.5 V, code 7 forced, 20 uA"),
]

# shortest bench of each block: bias, drivers and sequencer, core, filter, load
BENCHES = ["startup", "wake", "hold", "cutoff", "stab", "supply"]

# figures worth a column besides the rows
SHOWN = {
    "wake": ["code", "settle_us", "gate_error_input_mv", "gate_error_output_mv", "gate_error_cmff_mv",
             "level_error_fgmp_mv", "vcm_error_mv", "least_copy_ua", "least_source_ua", "cm1_error_mv",
             "cm1_peak_mv", "vds_margin_mv", "vds_margin_release_mv", "output_mv"],
    "cutoff": ["code", "f3db_mhz", "ripple_db", "untrimmed_mhz"],
    "stab": ["code", "pm_deg", "vcm_load_step_mv", "gnet_int1_us", "gnet_int2_us", "gnet_int3_us"],
    "hold": ["code", "droop_mv", "node_drift_mv"],
    "startup": ["t_ns"],
    "supply": ["idd_ua", "ipd_ua"],
}


def out_folder(corner):
    return f"build/crossings/{corner}"


def run_crossing(crossing):
    corner, _ = crossing
    return crossing, simruns.sim(BENCHES, corner, out_folder(corner), jobs=3)


def reread(crossing):
    """The figures and rows of an earlier run of this crossing, from its folder."""
    corner, _ = crossing
    text = (simruns.ROOT / out_folder(corner) / "sim.txt").read_text()
    return crossing, simruns.parse(text)


def main():
    # Reuse the runs already in build/crossings when asked, to rewrite the record alone
    step = reread if "--reuse" in sys.argv[1:] else run_crossing
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(step, CROSSINGS))

    lines = [
        "..",
        "   Made by tools/crossings/run.py (make crossings); do not edit by hand.",
        "",
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench was run once at each crossing below with",
        f"``signoff sim tools/corners.toml {' '.join(BENCHES)} --corner NAME``, on the netlists that",
        "signoff/mudif.toml lists (the extracted core, the other blocks as schematics). The verdicts are signoff's own lines against the specification's",
        "limits, misses included. A row that the locked corners hold at tt alone reports a miss at a",
        "crossing that is not a failure of the design (supply_current, function_typical). The supply",
        "bench runs at code 4 whatever the corner, and at the forced codes the cutoff row is not",
        "expected to hold.",
        "",
    ]
    for (corner, meaning), (figures, rows, failures) in results:
        lines += [meaning, "-" * len(meaning), "", f"Corner ``{corner}``.", ""]
        for bench in BENCHES:
            found = simruns.printed(out_folder(corner), bench, corner)
            if not found:
                lines.append(f"- {bench}: no figures (the run failed; its log is under {out_folder(corner)})")
                continue
            shown = ", ".join(f"{key} {found[key]:.4g}" for key in SHOWN[bench] if key in found)
            lines.append(f"- {bench}: {shown}")
        lines += ["", "Rows:", ""]
        lines += [f"- {row}: {verdict}, {detail}" for row, verdict, detail in rows]
        lines.append("")
    OUTPUT.write_text("\n".join(lines))
    print(f"wrote {OUTPUT.relative_to(simruns.ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
