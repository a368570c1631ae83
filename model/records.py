#!/usr/bin/env python3
"""MUDIF model records"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import mudif_model  # noqa: E402
import simruns  # noqa: E402

OUT = Path("build/records/model")
THD_OUT = Path("build/records/thd")
RECORD = ROOT / "doc" / "model_records.rst"
CODES = range(8)
AMPLITUDES_UA = (2, 5, 10, 15, 20)
FREQUENCIES_MHZ = (0.1, 0.3, 1.0, 2.0, 3.0, 4.0)
SPECTRUM_HZ = (1e4, 1e5, 1e6, 2e6, 5e6)
JOBS = 2
THD_CORNER = "tt"
CASES = (("differential", "differential"), ("single_ended", "single-ended, all into inp"))

TITLE = "Model records"
SECTIONS = ("Cutoff over the trim codes", "Distortion", "Noise spectrum", "Distortion against the transistors")
INTRO = f"""{TITLE}
{"=" * len(TITLE)}

The model is the three integrators and the load, each measured by the model bench of
``signoff/mudif.toml`` at the channel's operating point with 10 uA of photocurrent and joined
by the wiring of ``mudif_filter``. Each block is a table of its port admittance, in the
differential halves and common modes of its ports, so int1's common-mode loop and the
conversion of a node's common mode into a differential current at the unbalanced operating
point are part of the linear network. Each port's static current beyond its linear term is a
polynomial of order 4 in its node's and its drains' differential and common-mode voltages,
fitted to a sweep with the CMFF mirror held still. The sense copies' current passes through the
mirror's measured transfer, because the mirror cancels the output devices' even-order current
only at low frequency. The distortion comes from harmonic balance. int1's common-mode loop is
linear in the model.

Each section below says which ``make`` target made it and whether the integrator core was the
extracted layout or the schematic. The other blocks are always schematics. The file is written
by ``model/records.py``; do not edit it by hand.
"""


def sim(config, benches, corner, out, schematic):
    """Run benches through signoff sim and return its figures and failed runs."""
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--out", str(out), "-j", str(len(benches))]
    if schematic:
        command.append("--schematic")
    print(f"running {' '.join(benches)} at {corner}", file=sys.stderr, flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.txt").write_text(text)
    figures, _, failures = simruns.parse(text)
    if not figures and not failures:
        raise simruns.RunFailed(f"signoff sim printed nothing usable at {corner}: {text.strip().splitlines()[-1:]}")
    return figures, failures


def view(schematic):
    return "the schematic" if schematic else "the extracted layout"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def sections_of(text):
    """The sections of a record, by title, each with its body."""
    found = {}
    matches = list(re.finditer(r"(?m)^(?P<title>[^\n]+)\n(?P<rule>-+)\n", text))
    for k, match in enumerate(matches):
        if len(match["rule"]) != len(match["title"]):
            continue
        end = matches[k + 1].start() if k + 1 < len(matches) else len(text)
        found[match["title"]] = text[match.end():end].strip("\n")
    return found


def write_sections(bodies, path=RECORD):
    """Rewrite the given sections of the record and keep the others as they stand."""
    unknown = [title for title in bodies if title not in SECTIONS]
    if unknown:
        raise ValueError(f"no record section {', '.join(unknown)}")
    current = sections_of(path.read_text()) if path.is_file() else {}
    current.update(bodies)
    parts = [INTRO]
    for title in SECTIONS:
        if title in current:
            parts.append(f"{title}\n{'-' * len(title)}\n\n{current[title]}\n")
    path.write_text("\n".join(parts))


# Model over the codes

def run_code(code, schematic):
    """The model bench at tt with the code forced, or the reason it gave no figures."""
    corner = f"tt_code{code}"
    out = OUT / corner
    try:
        _, failures = sim(simruns.CONFIG, ["model"], corner, out, schematic)
    except simruns.RunFailed as error:
        return code, None, str(error)
    values = simruns.printed(out, "model", corner)
    if not values or "cutoff_err_pct" not in values:
        return code, None, "; ".join(body for _, body in failures) or "no figures"
    path = ROOT / out / "spec" / "model" / corner / "model_parameters.json"
    return code, (values, path), ""


def model_thd(model, amplitude_ua, frequency_mhz, single_ended):
    try:
        return f"{model.thd_db(amplitude_ua * 1e-6, frequency_mhz * 1e6, single_ended=single_ended):.1f}"
    except mudif_model.ModelError:
        return "failed"


def model_sections(schematic):
    # Run the model bench at every code
    with ThreadPoolExecutor(JOBS) as pool:
        results = sorted(pool.map(lambda code: run_code(code, schematic), CODES))
    rows = []
    typical = None
    for code, found, reason in results:
        if found is None:
            rows.append((code, "failed", "", "", "", reason[:60]))
            continue
        values, path = found
        rows.append((code, f"{values['channel_f3db_mhz']:.3f}", f"{values['f3db_mhz']:.3f}",
                     f"{values['cutoff_err_pct']:.2f}", f"{values['ripple_db']:.2f}", f"{values['thd_db']:.1f}"))
        if code == 4:
            typical = mudif_model.load_parameters(path)
    if typical is None:
        raise SystemExit("the model bench gave no parameters at code 4, so the sweeps cannot run")

    # Sweep the model's distortion
    print("sweeping distortion", file=sys.stderr, flush=True)
    distortion = {}
    for single_ended in (False, True):
        distortion[single_ended] = [[f"{amplitude}"] + [model_thd(typical, amplitude, frequency, single_ended)
                                                        for frequency in FREQUENCIES_MHZ]
                                    for amplitude in AMPLITUDES_UA]

    # Read the noise spectrum and each node's part
    frequency, density, power = typical.input_noise()
    spectrum = []
    for hertz in SPECTRUM_HZ:
        k = min(range(len(frequency)), key=lambda index: abs(math.log(frequency[index] / hertz)))
        total = density[k] ** 2
        spectrum.append([f"{frequency[k] / 1e3:.0f}", f"{density[k] * 1e12:.2f}"]
                        + [f"{power[node][k] / total * 100:.0f}" for node in mudif_model.NODES])

    columns = ["peak (uA)"] + [f"{frequency:g} MHz" for frequency in FREQUENCIES_MHZ]
    failed = any("failed" in row for rows_ in distortion.values() for row in rows_)
    return {
        "Cutoff over the trim codes": f"""These figures come from ``model/records.py``, which ``make model-records`` runs. It runs the
model bench at tt (1.5 V, 27 C) with each trim code forced through the corners of
``tools/corners.toml``, with {view(schematic)} of the integrator core. The transistors'
cutoff is the channel's AC run, and the model's comes from the block simulations at the same
code.

{table(("code", "transistors (MHz)", "model (MHz)", "error (%)", "model ripple (dB)", "model THD (dB)"), rows)}""",
        "Distortion": f"""THD of the model at code 4 in dB (``model/records.py``), for an input of the given peak of
differential current (rows, uA) and frequency (columns, MHz) about the 10 uA operating point.
The differential input puts half of the peak into ``inp`` and takes half out of ``inn``. The
single-ended input puts all of it into ``inp``, so its common mode is half the peak. The sweep
that the bends are fitted to reaches about 18 uA of differential peak, and the model
extrapolates beyond it.{" A cell that reads failed did not converge." if failed else ""}

Differential:

{table(columns, distortion[False])}

Single-ended:

{table(columns, distortion[True])}""",
        "Noise spectrum": f"""The model's input-referred noise density at code 4 (``model/records.py``), and each node's
share of its power in percent. Node 1 holds int1 and int2's pair B, and the output node holds
the load and int3's pair C.

{table(("kHz", "pA/sqrt(Hz)", "node 1", "node 2", "node 3", "output"), spectrum)}""",
    }


# Transistors against the model

def thd_section(schematic):
    """Run the transistor distortion and the model bench at tt, and compare them."""
    try:
        _, failures = sim(simruns.CONFIG, ["model", "distortion"], THD_CORNER, THD_OUT, schematic)
    except simruns.RunFailed as error:
        raise SystemExit(str(error)) from None
    found = {bench: simruns.printed(THD_OUT, bench, THD_CORNER) for bench in ("model", "distortion")}
    wanted = [f"{figure}_{case}_{unit}" for case, _ in CASES for figure, unit in (("thd", "db"), ("h2", "dbc"), ("h3", "dbc"))]
    for bench, values in found.items():
        missing = [name for name in ["code"] + wanted if not values or name not in values]
        if missing:
            reasons = "; ".join(body for _, body in failures)
            raise SystemExit(f"the {bench} bench printed no {', '.join(missing)}: {reasons or 'see ' + str(THD_OUT)}")
    transistors, model = found["distortion"], found["model"]
    if transistors["code"] != model["code"]:
        raise SystemExit(f"the benches chose codes {transistors['code']:g} and {model['code']:g}, so they cannot be compared")
    totals = []
    harmonics = []
    for case, label in CASES:
        totals.append((label, f"{transistors[f'thd_{case}_db']:.1f}", f"{model[f'thd_{case}_db']:.1f}",
                       f"{model[f'thd_{case}_db'] - transistors[f'thd_{case}_db']:+.1f}"))
        harmonics.append((label, f"{transistors[f'h2_{case}_dbc']:.1f}", f"{model[f'h2_{case}_dbc']:.1f}",
                          f"{transistors[f'h3_{case}_dbc']:.1f}", f"{model[f'h3_{case}_dbc']:.1f}"))
    single = transistors["thd_single_ended_db"]
    return {"Distortion against the transistors": f"""These figures come from ``model/records.py --thd``, which ``make thd`` runs. It runs the
``distortion`` bench (a transient of the whole channel on transistors, woken through its reset)
and the model bench of ``tools/corners.toml`` at tt (1.5 V, 27 C), each at the code that its own
trim search chooses (code {model['code']:g}), with {view(schematic)} of the integrator core. The
input is 10 uA peak of differential current at 1 MHz about 10 uA, read over four whole periods
once the channel has settled. The aim is agreement within 2 dB. The model takes int1's
common-mode loop as linear, so it leaves out the loop's own distortion of node 1's common mode,
which only the single-ended input moves.

The single-ended transistor figure, for the datasheet, is {single:.1f} dB of THD.

THD in dB:

{table(("input", "transistors", "model", "model - transistors"), totals)}

Second and third harmonics in dBc:

{table(("input", "H2 transistors", "H2 model", "H3 transistors", "H3 model"), harmonics)}"""}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the model's records into doc/model_records.rst.")
    parser.add_argument("--thd", action="store_true",
                        help="record the transistors' distortion at tt beside the model's, and nothing else")
    parser.add_argument("--schematic", action="store_true", help="simulate the integrator core from its schematic")
    options = parser.parse_args(argv)
    bodies = thd_section(options.schematic) if options.thd else model_sections(options.schematic)
    write_sections(bodies)
    print(f"wrote {', '.join(bodies)} in {RECORD.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
