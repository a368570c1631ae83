#!/usr/bin/env python3
"""MUDIF datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import mudif_model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]


def folder(run, bench, corner):
    path = run / "spec" / bench / corner
    if not path.is_dir():
        raise SystemExit(f"no run folder {path}: run make signoff first")
    return path


def response_plot(run, out):
    """The transistors' transimpedance at every corner, with the model's at tt."""
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        columns = measure.read_wrdata(folder(run, "model", corner) / "model_channel.txt", ["frequency", "transimpedance"])
        axis.semilogx(columns["frequency"], 20 * np.log10(np.abs(columns["transimpedance"]) / 1e3), label=corner)
    model = mudif_model.load_parameters(folder(run, "model", "tt") / "model_parameters.json")
    frequency = np.logspace(3, 8, 400)
    axis.semilogx(frequency, 20 * np.log10(np.abs(model.transimpedance(frequency)) / 1e3), "k--", label="model, tt")
    axis.set(xlabel="frequency (Hz)", ylabel="transimpedance (dB kOhm)", ylim=(-40, 25), xlim=(1e4, 1e8),
             title="Transimpedance at 10 uA, trimmed, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "mudif_response.png", dpi=100)


def wake_plot(run, out):
    columns = measure.read_wrdata(folder(run, "wake", "tt") / "wake.txt", ["time", "v(enable)", "output", "v(ready)"])
    time = columns["time"] * 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(time, columns["output"] * 1e3, label="outp - outn (mV)")
    axis.plot(time, columns["v(enable)"] * 100, label="enable (x100 mV/V)", alpha=0.7)
    axis.plot(time, columns["v(ready)"] * 100, label="ready (x100 mV/V)", alpha=0.7)
    axis.set(xlabel="time (us)", ylabel="mV", title="Wake with 20 uA at tt, sequencer co-simulated")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "mudif_wake.png", dpi=100)


def noise_plot(run, out):
    """The model's input noise at tt and each node's part, with the transistors' total."""
    model = mudif_model.load_parameters(folder(run, "model", "tt") / "model_parameters.json")
    frequency, density, power = model.input_noise()
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    spectra = measure.read_raw(str(folder(run, "noise", "tt") / "noise_0ua.raw"))
    axis.loglog(spectra["frequency"], np.abs(spectra["inoise_spectrum"]) * 1e12, "k", label="transistors, 0 uA")
    axis.loglog(frequency, density * 1e12, "k--", label="model, 10 uA")
    labels = {"1": "node 1 (int1, int2 pair B)", "2": "node 2", "3": "node 3", "out": "load and pair C"}
    for node, part in power.items():
        axis.loglog(frequency, np.sqrt(part) * 1e12, label=labels[node], alpha=0.8)
    axis.axvspan(1e4, 5e6, color="grey", alpha=0.08)
    axis.set(xlabel="frequency (Hz)", ylabel="input noise (pA/sqrt(Hz))", xlim=(1e3, 5.25e6),
             title="Input-referred noise at tt (estimate from .noise)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "mudif_noise.png", dpi=100)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the last sign-off run.")
    parser.add_argument("--run", default="build/signoff/mudif", help="the sign-off run folder")
    parser.add_argument("--out", default="doc", help="where the pictures go")
    options = parser.parse_args()
    run, out = ROOT / options.run, ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)
    for step in (response_plot, wake_plot, noise_plot):
        print(f"drawing {step.__name__}", file=sys.stderr, flush=True)
        step(run, out)


if __name__ == "__main__":
    main()
