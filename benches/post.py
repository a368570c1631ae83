"""MUDIF bench post-processing."""

import argparse
import math
import os
import re
import sys

import measure

NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def progress(message):
    print(f"post: {message}", file=sys.stderr, flush=True)


def figure_name(text):
    if not NAME_PATTERN.fullmatch(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a figure name")
    return text


def number_list(count):
    def parse(text):
        try:
            values = [float(field) for field in text.split(",")]
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from None
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise argparse.ArgumentTypeError(f"{text!r} must hold {count} finite numbers")
        return values
    return parse


def name_list(text):
    names = [field for field in text.split(",") if field]
    if not names:
        raise argparse.ArgumentTypeError("no vector names")
    return names


def frequency_label(hertz):
    """Return a short label for a frequency, such as 1mhz, 20mhz or 1p5khz."""
    for unit, scale in (("ghz", 1e9), ("mhz", 1e6), ("khz", 1e3), ("hz", 1.0)):
        if hertz >= scale:
            break
    return f"{hertz / scale:.6g}".replace(".", "p").replace("+", "") + unit


def vector_label(name):
    """Return a vector name reduced to lower-case letters, digits and underscores."""
    label = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
    if not label:
        raise measure.MeasureError(f"vector {name!r} gives no usable figure name")
    return label


def resolve(path):
    """Return path, taken in $SIGNOFF_DIR when it is relative and that variable is set."""
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not os.path.isabs(path):
        return os.path.join(run_folder, path)
    return path


def load(path, names):
    columns = measure.read_wrdata(resolve(path), names)
    progress(f"read {len(columns[names[0]])} points of {', '.join(names)} from {path}")
    return columns


def run_settle(options):
    columns = load(options.file, ["time", options.start, options.signal])
    time = columns["time"]
    start = columns[options.start]
    if start.max() - start.min() <= 0:
        raise measure.MeasureError(f"start vector {options.start} never moves")
    level = 0.5 * (start.max() + start.min())
    t_start = measure.crossing_time(time, start, level, rising=True)
    progress(f"{options.start} crosses {level:.4g} rising at {t_start * 1e9:.4g} ns")
    settle = measure.settling_time(time, columns[options.signal], t_start, options.tolerance)
    return [(options.name, settle * 1e6)]


def run_tones(options):
    columns = load(options.file, ["time", options.signal, options.input])
    time = columns["time"]
    t_from, t_to = options.window
    gains = []
    for index, frequency in enumerate(options.freqs):
        other = options.freqs[1 - index]
        output = measure.tone_amplitude(time, columns[options.signal], frequency, t_from, t_to, other)
        source = measure.tone_amplitude(time, columns[options.input], frequency, t_from, t_to, other)
        if source == 0:
            raise measure.MeasureError(f"input {options.input} holds no tone at {frequency:g} Hz")
        gains.append(output / source)
        progress(f"tone at {frequency:g} Hz: output {output:.4g}, input {source:.4g}")
    if gains[1] == 0:
        raise measure.MeasureError(f"output {options.signal} holds no tone at {options.freqs[1]:g} Hz")
    figures = [(options.name, 20.0 * math.log10(gains[0] / gains[1]))]
    for frequency, gain in zip(options.freqs, gains):
        figures.append((f"gain_{frequency_label(frequency)}_db", 20.0 * math.log10(gain)))
    return figures


def run_ac(options):
    columns = load(options.file, ["frequency", options.signal])
    frequency = columns["frequency"]
    response = columns[options.signal]
    f3db = measure.cutoff_3db(frequency, response)
    edge = f3db / measure.CHEBYSHEV_EDGE_RATIO
    progress(f"-3 dB at {f3db / 1e6:.4g} MHz, ripple edge at {edge / 1e6:.4g} MHz")
    ripple = measure.passband_ripple_db(frequency, response, edge)
    return [("f3db_mhz", f3db / 1e6), ("ripple_db", ripple)]


def run_noise(options):
    columns = load(options.file, ["frequency", options.density])
    f_low, f_high = options.band
    rms = measure.rms_noise(columns["frequency"], columns[options.density], f_low, f_high)
    return [(options.name, rms * options.scale)]


def run_pm(options):
    columns = load(options.file, ["frequency"] + options.loops)
    figures = []
    margins = []
    for loop in options.loops:
        if columns[loop].dtype.kind != "c":
            raise measure.MeasureError(f"loop gain {loop} is real, so it has no phase")
        margin = measure.phase_margin(columns["frequency"], columns[loop])
        figures.append((f"pm_{vector_label(loop)}_deg", margin))
        margins.append(margin)
    if len({name for name, _ in figures}) != len(figures):
        raise measure.MeasureError("two loops give the same figure name")
    figures.append(("pm_deg", measure.worst(margins, "min")))
    return figures


def parser():
    top = argparse.ArgumentParser(
        prog="post.py",
        description="Print bench figures as 'name = number' lines from an ngspice wrdata file.")
    kinds = top.add_subparsers(dest="kind", required=True)

    settle = kinds.add_parser("settle", help="settling time in us after a rising start edge")
    settle.add_argument("file")
    settle.add_argument("--start", required=True, help="vector whose 50%% rising crossing starts the clock")
    settle.add_argument("--signal", required=True)
    settle.add_argument("--name", type=figure_name, default="settle_us")
    settle.add_argument("--tolerance", type=float, default=0.01)
    settle.set_defaults(run=run_settle)

    tones = kinds.add_parser("tones", help="gain at two tones and their ratio in dB")
    tones.add_argument("file")
    tones.add_argument("--signal", required=True)
    tones.add_argument("--input", required=True)
    tones.add_argument("--freqs", type=number_list(2), required=True, help="F1,F2 in Hz")
    tones.add_argument("--window", type=number_list(2), required=True, help="T0,T1 in s")
    tones.add_argument("--name", type=figure_name, default="select_db")
    tones.set_defaults(run=run_tones)

    ac = kinds.add_parser("ac", help="f3db_mhz and ripple_db of a lowpass response")
    ac.add_argument("file")
    ac.add_argument("--signal", required=True)
    ac.set_defaults(run=run_ac)

    noise = kinds.add_parser("noise", help="rms of a noise density over a band")
    noise.add_argument("file")
    noise.add_argument("--density", required=True)
    noise.add_argument("--band", type=number_list(2), required=True, help="F_LOW,F_HIGH in Hz")
    noise.add_argument("--name", type=figure_name, default="in_rms_na")
    noise.add_argument("--scale", type=float, default=1e9)
    noise.set_defaults(run=run_noise)

    pm = kinds.add_parser("pm", help="phase margin of each loop and the least of them")
    pm.add_argument("file")
    pm.add_argument("--loops", type=name_list, required=True, help="VEC1,VEC2,...")
    pm.set_defaults(run=run_pm)
    return top


def main(argv=None):
    options = parser().parse_args(argv)

    # Measure every figure before printing any, so a failure prints none
    try:
        figures = options.run(options)
        for name, value in figures:
            if not math.isfinite(value):
                raise measure.MeasureError(f"{name} is not finite")
    except measure.MeasureError as error:
        progress(f"{options.kind} gave no figures: {error}")
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
