"""Bench measurement tests."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

BOLTZMANN = 1.380649e-23

# Each file in tests/cases is what its deck below wrote when run as `ngspice -b DECK` with
# ngspice 45 in that folder. test_case_matches_its_deck runs every deck again.
CASE_DECKS = {
    "settle_rc.txt": """\
rc step behind an enable edge
ven en 0 pwl(0 0 200n 0 201n 1.5)
r1 en out 10k
c1 out 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 3u
wrdata settle_rc.txt v(en) v(out)
.endc
.end
""",
    "tones_rc.txt": """\
two tones through an rc lowpass
v1 in mid dc 0.5 sin(0.5 0.1 1meg)
v2 mid 0 dc 0 sin(0 0.05 10meg)
r1 in out 1k
c1 out 0 80p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 2u 0.98u 2n
wrdata tones_rc.txt v(in) v(out)
.endc
.end
""",
    "chebyshev_ladder.txt": """\
third-order 0.5 dB chebyshev ladder
vin in 0 dc 0 ac 2
rs in n1 1k
c1 n1 0 59.32p
l2 n1 out 40.756u
c3 out 0 59.32p
rl out 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1k 100meg
wrdata chebyshev_ladder.txt v(out)
.endc
.end
""",
    "noise_resistor.txt": """\
noise of a resistor at a current input
i1 0 out dc 0 ac 1
r1 out 0 10k
c1 out 0 10p
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) i1 dec 20 1k 100meg
setplot noise1
wrdata noise_resistor.txt inoise_spectrum onoise_spectrum
.endc
.end
""",
    "loop_gains.txt": """\
two-pole loop gains from buffered rc sections
vac in 0 dc 0 ac 1
r1 in a1 1k
c1 a1 0 15.9155n
e1 b1 0 a1 0 100
r2 b1 ta 1k
c2 ta 0 15.9155p
e2 b2 0 a1 0 100
r3 b2 tb 1k
c3 tb 0 159.155p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
let loop_a = v(ta)
let loop_b = v(tb)
wrdata loop_gains.txt loop_a loop_b
.endc
.end
""",
}


def pole(resistance, capacitance):
    return 1.0 / (2.0 * math.pi * resistance * capacitance)


def two_pole_margin(gain, first, second):
    """Return the exact phase margin of gain / ((1 + s/first)(1 + s/second))."""
    a = 1.0 / (first * second) ** 2
    b = 1.0 / first ** 2 + 1.0 / second ** 2
    c = 1.0 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a))
    return 180.0 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def chebyshev_magnitude(f, ripple_edge):
    epsilon_squared = 10.0 ** 0.05 - 1.0
    x = f / ripple_edge
    return 1.0 / np.sqrt(1.0 + epsilon_squared * (4.0 * x ** 3 - 3.0 * x) ** 2)


def ladder_response(f):
    """Return v(out) of the Chebyshev ladder deck, solved by hand."""
    s = 2j * np.pi * f
    source, load, capacitance, inductance = 1e3, 1e3, 59.32e-12, 40.756e-6
    tail = 1.0 / (s * capacitance + 1.0 / load)
    branch = s * inductance + tail
    head = 1.0 / (s * capacitance + 1.0 / branch)
    return 2.0 * head / (source + head) * tail / branch


def garble(tmp_path, case, row, replace):
    lines = (CASES / case).read_text().splitlines()
    lines[row] = replace(lines[row])
    target = tmp_path / case
    target.write_text("\n".join(lines) + "\n")
    return target


# Reader

def test_reader_takes_scale_and_real_vectors():
    columns = measure.read_wrdata(CASES / "settle_rc.txt", ["time", "v(en)", "v(out)"])
    assert columns["time"][0] == 0.0
    assert columns["time"][-1] == pytest.approx(3e-6)
    assert columns["v(en)"][-1] == pytest.approx(1.5)
    assert columns["v(out)"].dtype == float
    assert len(columns["time"]) == len(columns["v(out)"]) > 100


def test_reader_pairs_complex_columns():
    columns = measure.read_wrdata(CASES / "loop_gains.txt", ["frequency", "loop_a", "loop_b"])
    assert columns["loop_a"].dtype == complex
    assert columns["loop_a"][0].real == pytest.approx(99.0, rel=1e-2)
    assert columns["loop_a"][0].imag < 0


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", ["time"])


def test_reader_rejects_missing_name():
    with pytest.raises(measure.MeasureError, match="no vector v\\(outp\\)"):
        measure.read_wrdata(CASES / "settle_rc.txt", ["time", "v(outp)"])


def test_reader_rejects_short_row(tmp_path):
    path = garble(tmp_path, "settle_rc.txt", 40, lambda line: line.rsplit(None, 1)[0])
    with pytest.raises(measure.MeasureError, match=":41: 2 columns"):
        measure.read_wrdata(path, ["time", "v(out)"])


def test_reader_rejects_non_number(tmp_path):
    path = garble(tmp_path, "settle_rc.txt", 12, lambda line: line.replace("e-0", "x-0", 1))
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(path, ["time", "v(out)"])


def test_reader_rejects_nan(tmp_path):
    path = garble(tmp_path, "settle_rc.txt", 12, lambda line: line.rsplit(None, 1)[0] + "  nan")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.read_wrdata(path, ["time", "v(out)"])


def test_reader_rejects_missing_header(tmp_path):
    lines = (CASES / "settle_rc.txt").read_text().splitlines()[1:]
    path = tmp_path / "bare.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="no header"):
        measure.read_wrdata(path, ["time"])


def test_reader_rejects_appended_block(tmp_path):
    text = (CASES / "settle_rc.txt").read_text()
    path = tmp_path / "twice.txt"
    path.write_text(text + text)
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(path, ["time", "v(out)"])


def test_reader_rejects_repeated_scale(tmp_path):
    path = tmp_path / "unshared.txt"
    path.write_text(" time v(in) time v(out)\n 0 0 0 0\n 1e-9 1 1e-9 0.5\n")
    with pytest.raises(measure.MeasureError, match="wr_singlescale"):
        measure.read_wrdata(path, ["time", "v(out)"])


def test_reader_rejects_name_with_spaces(tmp_path):
    path = tmp_path / "spaces.txt"
    path.write_text(" time v(a) - v(b)\n 0 0\n 1e-9 1\n")
    with pytest.raises(measure.MeasureError, match="name it with let"):
        measure.read_wrdata(path, ["time", "v(a)"])


def test_reader_rejects_backward_scale(tmp_path):
    path = tmp_path / "backward.txt"
    path.write_text(" time v(a)\n 0 0\n 2e-9 1\n 1e-9 1\n")
    with pytest.raises(measure.MeasureError, match="runs backwards"):
        measure.read_wrdata(path, ["time", "v(a)"])


@pytest.mark.parametrize("case", sorted(CASE_DECKS))
def test_case_matches_its_deck(case, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / (Path(case).stem + ".sp")
    deck.write_text(CASE_DECKS[case])
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)
    names = (CASES / case).read_text().split("\n", 1)[0].split()
    stored = measure.read_wrdata(CASES / case, dict.fromkeys(names))
    fresh = measure.read_wrdata(tmp_path / case, dict.fromkeys(names))
    for name in stored:
        np.testing.assert_allclose(fresh[name], stored[name], rtol=1e-6, atol=1e-15)


# Worst of several

@pytest.mark.parametrize("values", [[61.0, 74.5, 58.2], [58.2, 74.5, 61.0]])
def test_worst_margin_is_least_in_any_order(values):
    assert measure.worst(values, "min") == 58.2


@pytest.mark.parametrize("values", [{"fg1": 1.2, "fg2": 4.7}, {"fg2": 4.7, "fg1": 1.2}])
def test_worst_droop_is_largest_in_any_order(values):
    assert measure.worst(values, "max") == 4.7


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("nan"), 1.0]])
def test_worst_rejects_empty_and_nan(values):
    with pytest.raises(measure.MeasureError):
        measure.worst(values, "min")


def test_worst_rejects_unknown_pick():
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, 2.0], "mean")


# Crossing

def test_crossing_interpolates_enable_edge():
    t = np.array([0.0, 200e-9, 201e-9, 500e-9])
    y = np.array([0.0, 0.0, 1.5, 1.5])
    assert measure.crossing_time(t, y, 0.75) == pytest.approx(200.5e-9, rel=1e-9)


def test_crossing_picks_direction():
    t = np.arange(7.0)
    y = np.array([0.0, 0.0, 2.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossing_time(t, y, 0.5, rising=True) == pytest.approx(1.25)
    assert measure.crossing_time(t, y, 0.5, rising=False) == pytest.approx(4.75)


def test_crossing_rejects_level_never_reached():
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.crossing_time([0.0, 1.0, 2.0], [0.0, 1.0, 1.2], 1.5)


# Settling

@pytest.mark.parametrize("tolerance", [0.01, 0.001])
@pytest.mark.parametrize("final", [1.0, -2.0])
def test_settling_of_first_order_step(tolerance, final):
    tau = 200e-9
    t = np.linspace(0.0, 12e-6, 24001)
    y = np.where(t < 1e-6, 0.0, final * (1.0 - np.exp(-(t - 1e-6) / tau)))
    settle = measure.settling_time(t, y, 1e-6, tolerance)
    assert settle == pytest.approx(tau * math.log(1.0 / tolerance), rel=2e-3)


def test_settling_after_overshoot():
    t = [0.0, 1.0, 2.0, 3.0, 20.0]
    y = [0.0, 0.9, 1.04, 1.0, 1.0]
    assert measure.settling_time(t, y, 0.5) == pytest.approx(2.75 - 0.5)


def test_settling_after_undershoot():
    t = [0.0, 1.0, 2.0, 3.0, 20.0]
    y = [0.0, 1.1, 0.95, 1.0, 1.0]
    assert measure.settling_time(t, y, 0.5) == pytest.approx(2.8 - 0.5)


def test_settling_inside_band_from_start_is_zero():
    t = [0.0, 1.0, 2.0, 3.0, 10.0]
    y = [0.0, 0.995, 1.004, 1.0, 1.0]
    assert measure.settling_time(t, y, 1.0) == 0.0


def test_settling_rejects_unsettled_record():
    t = np.linspace(0.0, 2e-6, 2001)
    y = 1.0 - np.exp(-t / 1e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settling_time(t, y, 0.0)


def test_settling_rejects_zero_final_and_outside_start():
    t = [0.0, 1.0, 2.0, 10.0]
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.settling_time(t, [0.0, 1.0, 0.0, 0.0], 0.5)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.settling_time(t, [0.0, 1.0, 1.0, 1.0], 11.0)


# Cutoff and ripple

SWEEP = np.logspace(3, 9, 301)

# The sweep of the cutoff bench, ac dec 40 1k 100meg
BENCH_SWEEP = np.logspace(3, 8, 201)


def chebyshev_cutoff_ratio():
    """The exact -3 dB frequency of the 0.5 dB third-order Chebyshev over its ripple edge."""
    return math.cosh(math.acosh(1.0 / math.sqrt(10.0 ** 0.05 - 1.0)) / 3.0)


def test_cutoff_of_first_order_lowpass():
    gain = 1.0 / np.abs(1.0 + 1j * SWEEP / 1e6)
    assert measure.cutoff_3db(SWEEP, gain) == pytest.approx(1e6, rel=2e-4)


def test_cutoff_of_second_order_butterworth_is_relative_to_lowest_point():
    gain = 0.5 / np.sqrt(1.0 + (SWEEP / 5e6) ** 4)
    assert measure.cutoff_3db(SWEEP, gain) == pytest.approx(5e6, rel=2e-4)


def test_cutoff_takes_complex_response_by_magnitude():
    response = 1.0 / (1.0 + 1j * SWEEP / 2e6)
    assert measure.cutoff_3db(SWEEP, response) == pytest.approx(2e6, rel=2e-4)


def test_cutoff_of_chebyshev():
    gain = chebyshev_magnitude(SWEEP, 5e6 / measure.CHEBYSHEV_EDGE_RATIO)
    assert measure.cutoff_3db(SWEEP, gain) == pytest.approx(5e6, rel=2e-4)


# 5.0119 MHz lies on a point of the bench sweep, 4.8697 MHz midway between two
@pytest.mark.parametrize("f3db", [4.4e6, 4.8697e6, 5.0e6, 5.0119e6, 5.6e6])
def test_cutoff_of_exact_chebyshev_on_the_bench_sweep_is_within_0p02_percent(f3db):
    # A chord between the points reads 0.14% low here
    edge = f3db / chebyshev_cutoff_ratio()
    gain = 2e4 * chebyshev_magnitude(BENCH_SWEEP, edge)
    assert measure.cutoff_3db(BENCH_SWEEP, gain) == pytest.approx(f3db, rel=2e-4)


def test_cutoff_of_a_sweep_too_short_for_a_cubic():
    # Three points an octave apart take a parabola, two a chord
    frequency = np.array([1e6, 2e6, 4e6])
    gain = 1.0 / np.sqrt(1.0 + (frequency / 1.5e6) ** 2)
    exact = 1.5e6 * math.sqrt(2.0 * (1.0 + (1.0 / 1.5) ** 2) - 1.0)
    assert measure.cutoff_3db(frequency, gain) == pytest.approx(exact, rel=0.002)
    assert measure.cutoff_3db(frequency[:2], [1.0, 0.5]) == pytest.approx(math.sqrt(2.0) * 1e6, rel=1e-9)


def test_cutoff_rejects_flat_response():
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.cutoff_3db(SWEEP, np.full(SWEEP.size, 0.9))


@pytest.mark.parametrize("garbling, match", [
    (lambda f, g: (f, np.where(np.arange(f.size) == 120, np.nan, g)), "not finite"),
    (lambda f, g: (f[::-1], g), "increasing"),
    (lambda f, g: (f, g[:-1]), "one length"),
    (lambda f, g: (f[:1], g[:1]), "fewer than two"),
    (lambda f, g: (f - 1e3, g), "positive"),
    (lambda f, g: (f, g * (np.arange(f.size) > 0)), "zero gain"),
])
def test_cutoff_rejects_a_garbled_record(garbling, match):
    gain = chebyshev_magnitude(BENCH_SWEEP, 5e6 / measure.CHEBYSHEV_EDGE_RATIO)
    with pytest.raises(measure.MeasureError, match=match):
        measure.cutoff_3db(*garbling(BENCH_SWEEP, gain))


def test_ripple_of_chebyshev():
    edge = 5e6 / measure.CHEBYSHEV_EDGE_RATIO
    gain = chebyshev_magnitude(SWEEP, edge)
    assert measure.passband_ripple_db(SWEEP, gain, edge) == pytest.approx(0.5, abs=0.01)


def test_ripple_of_butterworth_counts_gain_at_edge():
    gain = 1.0 / np.sqrt(1.0 + (SWEEP / 5e6) ** 4)
    assert measure.passband_ripple_db(SWEEP, gain, 5e6) == pytest.approx(3.0103, abs=0.005)
    assert measure.passband_ripple_db(SWEEP, gain, 2.5e6) == pytest.approx(0.2633, abs=0.005)


def test_ripple_rejects_edge_outside_sweep():
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.passband_ripple_db(SWEEP, np.ones(SWEEP.size), 2e9)


# Noise

NOISE_SWEEP = np.logspace(3, 8, 51)


def test_rms_of_white_density():
    density = np.full(NOISE_SWEEP.size, 2e-12)
    rms = measure.rms_noise(NOISE_SWEEP, density, 1e4, 5e6)
    assert rms == pytest.approx(2e-12 * math.sqrt(5e6 - 1e4), rel=1e-9)


def test_rms_of_flicker_density_with_ends_between_points():
    corner = 1e-20
    density = np.sqrt(corner / NOISE_SWEEP)
    rms = measure.rms_noise(NOISE_SWEEP, density, 1.5e4, 3.3e6)
    assert rms == pytest.approx(math.sqrt(corner * math.log(3.3e6 / 1.5e4)), rel=1e-9)


def test_rms_of_white_plus_flicker_density():
    white, corner = 1e-24, 1e-19
    density = np.sqrt(white + corner / NOISE_SWEEP)
    expected = math.sqrt(white * (5e6 - 1e4) + corner * math.log(5e6 / 1e4))
    assert measure.rms_noise(NOISE_SWEEP, density, 1e4, 5e6) == pytest.approx(expected, rel=5e-3)


def test_rms_rejects_band_outside_data():
    density = np.full(NOISE_SWEEP.size, 1e-12)
    with pytest.raises(measure.MeasureError, match="not inside"):
        measure.rms_noise(NOISE_SWEEP, density, 500.0, 5e6)
    with pytest.raises(measure.MeasureError, match="not inside"):
        measure.rms_noise(NOISE_SWEEP, density, 1e4, 2e8)


def test_rms_rejects_negative_density():
    density = np.full(NOISE_SWEEP.size, 1e-12)
    density[7] = -1e-12
    with pytest.raises(measure.MeasureError, match="negative"):
        measure.rms_noise(NOISE_SWEEP, density, 1e4, 5e6)


# Tones

def uneven_two_tones():
    generator = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 5e-6], generator.uniform(0.0, 5e-6, 20000))))
    y = (0.3 + 1.0 * np.sin(2 * np.pi * 1e6 * t + 0.4)
         + 0.02 * np.sin(2 * np.pi * 20e6 * t + 1.1))
    return t, y


def test_tone_amplitudes_on_uneven_steps():
    t, y = uneven_two_tones()
    assert measure.tone_amplitude(t, y, 1e6, 1e-6, 4e-6) == pytest.approx(1.0, rel=1e-3)
    assert measure.tone_amplitude(t, y, 1e6, 1e-6, 4e-6, 20e6) == pytest.approx(1.0, rel=1e-3)
    assert measure.tone_amplitude(t, y, 20e6, 1e-6, 4e-6, 1e6) == pytest.approx(0.02, rel=1e-2)


def test_tone_rejects_partial_periods():
    t, y = uneven_two_tones()
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.tone_amplitude(t, y, 1e6, 1e-6, 3.5e-6)


def test_tone_rejects_window_outside_record():
    t, y = uneven_two_tones()
    with pytest.raises(measure.MeasureError, match="not inside"):
        measure.tone_amplitude(t, y, 1e6, 3e-6, 6e-6)


# Phase margin

def test_phase_margin_of_two_pole_loop():
    s = 1j * SWEEP
    loop = 1000.0 / ((1.0 + s / 1e4) * (1.0 + s / 5e6))
    expected = two_pole_margin(1000.0, 1e4, 5e6)
    assert measure.phase_margin(SWEEP, loop) == pytest.approx(expected, abs=0.2)
    assert measure.phase_margin(SWEEP, -loop) == pytest.approx(expected - 180.0, abs=0.2)


@pytest.mark.parametrize("slope, expected", [(-20.0, 82.0), (20.0, 180.0 - 123.0 - 1.0 / 3.0)])
def test_phase_margin_is_worst_of_several_crossings(slope, expected):
    # |T| crosses 1 at log f = 4.333, 5.5 and 6.4, and the phase is linear in log f
    log_f = np.linspace(3.0, 9.0, 601)
    log_magnitude = np.interp(log_f, [3.0, 5.0, 6.0, 8.0, 9.0], [1.0, -0.5, 0.5, -2.0, -3.0])
    start = -30.0 if slope < 0 else -150.0
    phase = np.radians(start + slope * (log_f - 3.0))
    loop = 10.0 ** log_magnitude * np.exp(1j * phase)
    assert measure.phase_margin(10.0 ** log_f, loop) == pytest.approx(expected, abs=1e-6)


def test_phase_margin_rejects_loop_without_crossing():
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.phase_margin(SWEEP, 0.5 / (1.0 + 1j * SWEEP / 1e6))


# Measurements of ngspice records

def test_settling_of_the_recorded_rc_step():
    columns = measure.read_wrdata(CASES / "settle_rc.txt", ["time", "v(en)", "v(out)"])
    enable = columns["v(en)"]
    start = measure.crossing_time(columns["time"], enable, 0.5 * (enable.max() + enable.min()), rising=True)
    settle = measure.settling_time(columns["time"], columns["v(out)"], start, 0.01)
    assert settle == pytest.approx(100e-9 * math.log(100.0), rel=2e-3)


def test_tones_of_the_recorded_rc_lowpass():
    fc = pole(1e3, 80e-12)
    columns = measure.read_wrdata(CASES / "tones_rc.txt", ["time", "v(in)", "v(out)"])
    gains = {}
    for frequency, other in ((1e6, 10e6), (10e6, 1e6)):
        out = measure.tone_amplitude(columns["time"], columns["v(out)"], frequency, 1e-6, 2e-6, other)
        source = measure.tone_amplitude(columns["time"], columns["v(in)"], frequency, 1e-6, 2e-6, other)
        gains[frequency] = 20.0 * math.log10(out / source)
    for frequency, tolerance in ((1e6, 0.01), (10e6, 0.03)):
        assert gains[frequency] == pytest.approx(-10.0 * math.log10(1.0 + (frequency / fc) ** 2), abs=tolerance)


def test_cutoff_and_ripple_of_the_recorded_ladder():
    # Find the ladder's exact figures by bisection and a dense sweep
    low, high = 1e6, 1e7
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(ladder_response(middle)) > math.sqrt(0.5):
            low = middle
        else:
            high = middle
    edge = low / measure.CHEBYSHEV_EDGE_RATIO
    passband = 20.0 * np.log10(np.abs(ladder_response(np.logspace(0.0, math.log10(edge), 20001))))

    columns = measure.read_wrdata(CASES / "chebyshev_ladder.txt", ["frequency", "v(out)"])
    f3db = measure.cutoff_3db(columns["frequency"], columns["v(out)"])
    ripple = measure.passband_ripple_db(columns["frequency"], columns["v(out)"], f3db / measure.CHEBYSHEV_EDGE_RATIO)
    assert f3db == pytest.approx(low, rel=2e-4)
    assert ripple == pytest.approx(np.ptp(passband), abs=0.005)


@pytest.mark.parametrize("row, replace, match", [
    (187, lambda line: line.replace("e", "x", 1), "not a number"),
    (187, lambda line: " ".join(line.split()[:2]), "columns"),
    (187, lambda line: line.replace("-6.13209493e-01", "nan"), "not finite"),
])
def test_cutoff_of_a_garbled_ladder_record_fails(tmp_path, row, replace, match):
    path = garble(tmp_path, "chebyshev_ladder.txt", row, replace)
    with pytest.raises(measure.MeasureError, match=match):
        columns = measure.read_wrdata(path, ["frequency", "v(out)"])
        measure.cutoff_3db(columns["frequency"], columns["v(out)"])


def test_cutoff_of_a_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "chebyshev_ladder.txt", ["frequency", "v(out)"])


def test_noise_of_the_recorded_resistor():
    density = math.sqrt(4.0 * BOLTZMANN * 300.15 / 10e3)
    columns = measure.read_wrdata(CASES / "noise_resistor.txt", ["frequency", "inoise_spectrum"])
    rms = measure.rms_noise(columns["frequency"], columns["inoise_spectrum"], 1e4, 5e6)
    assert rms == pytest.approx(density * math.sqrt(5e6 - 1e4), rel=1e-3)


@pytest.mark.parametrize("order", [("loop_a", "loop_b"), ("loop_b", "loop_a")])
def test_phase_margins_of_the_recorded_loops(order):
    first = pole(1e3, 15.9155e-9)
    expected = {"loop_a": two_pole_margin(100.0, first, pole(1e3, 15.9155e-12)),
                "loop_b": two_pole_margin(100.0, first, pole(1e3, 159.155e-12))}
    columns = measure.read_wrdata(CASES / "loop_gains.txt", ["frequency", *order])
    margins = {loop: measure.phase_margin(columns["frequency"], columns[loop]) for loop in order}
    for loop in order:
        assert margins[loop] == pytest.approx(expected[loop], abs=0.2)
    assert measure.worst(margins, "min") == margins["loop_b"]


def test_garbled_record_fails_at_its_line(tmp_path):
    path = garble(tmp_path, "chebyshev_ladder.txt", 100, lambda line: line[:30])
    with pytest.raises(measure.MeasureError, match=":101:"):
        measure.read_wrdata(path, ["frequency", "v(out)"])


# Values and windows

RAMP_T = np.linspace(0.0, 1e-6, 1001)
RAMP = 2.0 * RAMP_T / 1e-6


def test_value_at_interpolates_between_samples():
    assert measure.value_at(RAMP_T, RAMP, 0.25e-6 + 0.5e-9) == pytest.approx(0.501, rel=1e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.value_at(RAMP_T, RAMP, 1.1e-6)


def test_span_and_deviation_cover_the_window_only():
    # a 3 mV step at 600 ns lies inside 500 to 700 ns and outside 700 to 900 ns
    y = 0.62 + 3e-3 * (RAMP_T > 0.6e-6)
    assert measure.span(RAMP_T, y, 0.5e-6, 0.7e-6) == pytest.approx(3e-3)
    assert measure.span(RAMP_T, y, 0.7e-6, 0.9e-6) == 0.0
    assert measure.deviation(RAMP_T, y, 0.5e-6, 0.7e-6, 0.619) == pytest.approx(4e-3)
    assert measure.span(RAMP_T, RAMP, 0.1e-6, 0.3e-6) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(measure.MeasureError, match="not inside"):
        measure.span(RAMP_T, y, 0.9e-6, 1.2e-6)


def test_falling_edge_skips_an_earlier_rising_edge():
    y = 1.5 * ((RAMP_T > 0.2005e-6) & (RAMP_T < 0.7005e-6))
    assert measure.falling_edge(RAMP_T, y) == pytest.approx(0.7005e-6, abs=1e-12)
    with pytest.raises(measure.MeasureError, match="never moves"):
        measure.falling_edge(RAMP_T, np.ones(RAMP_T.size))


def test_rising_edge_skips_an_earlier_falling_edge():
    y = 1.5 * ((RAMP_T < 0.2005e-6) | (RAMP_T > 0.7005e-6))
    assert measure.rising_edge(RAMP_T, y) == pytest.approx(0.7005e-6, abs=1e-12)
    with pytest.raises(measure.MeasureError, match="never moves"):
        measure.rising_edge(RAMP_T, np.ones(RAMP_T.size))


def test_integral_of_a_constant_and_a_ramp():
    assert measure.integral(RAMP_T, np.full(RAMP_T.size, 2e-12), 0.1e-6, 0.6e-6) == pytest.approx(1e-18, rel=1e-9)
    # the ramp 2 t / 1 us from 0.25 to 0.75 us, ends between samples
    expected = (0.75e-6 ** 2 - 0.2505e-6 ** 2) / 1e-6
    assert measure.integral(RAMP_T, RAMP, 0.2505e-6, 0.75e-6) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.integral(RAMP_T, RAMP, 0.5e-6, 0.4e-6)


# Rate at the end of a record

def test_end_rate_of_a_ramp_and_of_an_exponential():
    t = np.linspace(0, 10e-6, 1001)
    assert measure.end_rate(t, 2 + 3e3 * t, 1e-6) == pytest.approx(3e3)
    tau = 4e-6
    # change over the last microsecond of exp(-t / tau), divided by it
    expected = (math.exp(-10 / 4) - math.exp(-9 / 4)) / 1e-6
    assert measure.end_rate(t, np.exp(-t / tau), 1e-6) == pytest.approx(expected, rel=1e-4)


def test_end_rate_fails_on_a_record_shorter_than_its_length():
    t = np.linspace(0, 0.5e-6, 11)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.end_rate(t, t, 1e-6)
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.end_rate(t, t, 0)
