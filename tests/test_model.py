"""Channel model tests"""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
import mudif_model  # noqa: E402

EDGE = 5.0e6 / mudif_model.CHEBYSHEV_EDGE_RATIO


def ideal():
    return mudif_model.ideal()


def scaled(channel, integrator, scale, matrix="capacitance"):
    """A copy of the channel with one integrator's node capacitance or g_me column scaled."""
    changed = copy.deepcopy(channel)
    target = changed.integrators[integrator]
    if matrix == "capacitance":
        target.capacitance[0][0] *= scale
    else:
        for row in target.conductance[1:]:
            row[0] *= scale
    return changed


# Prototype

def test_prototype_gives_cutoff_and_ripple():
    channel = ideal()
    assert channel.cutoff_hz() == pytest.approx(5.0e6, rel=2e-3)
    assert channel.ripple_db(EDGE) == pytest.approx(0.5, abs=0.01)


def test_prototype_transimpedance_is_load():
    assert ideal().dc_transimpedance() == pytest.approx(10e3, rel=1e-6)


def test_prototype_scales_with_g_me():
    assert mudif_model.ideal(g_me=94e-6).cutoff_hz() == pytest.approx(5.0e6, rel=2e-3)
    doubled = scaled(ideal(), 0, 2.0, "conductance")
    doubled = scaled(doubled, 1, 2.0, "conductance")
    doubled = scaled(doubled, 2, 2.0, "conductance")
    assert doubled.cutoff_hz() == pytest.approx(10.0e6, rel=5e-3)


@pytest.mark.parametrize("integrator", [0, 1, 2])
def test_doubled_capacitance_is_caught(integrator):
    moved = scaled(ideal(), integrator, 2.0).cutoff_hz() / 5.0e6 - 1
    assert abs(moved) > 0.05


@pytest.mark.parametrize("integrator", [0, 1, 2])
def test_halved_g_me_is_caught(integrator):
    moved = scaled(ideal(), integrator, 0.5, "conductance").cutoff_hz() / 5.0e6 - 1
    assert abs(moved) > 0.05


def test_crossing_sets_sign():
    channel = ideal()
    for port in channel.integrators[2].ports:
        if port.name == "c":
            port.crossed = False
    assert channel.dc_transimpedance() == pytest.approx(-10e3, rel=1e-6)


def test_loss_lowers_gain():
    lossy = copy.deepcopy(ideal())
    lossy.integrators[1].conductance[0][0] = 2e-6
    assert 0 < lossy.dc_transimpedance() < 10e3


# Noise

def test_white_node_noise_refers_to_input():
    channel = ideal()
    channel.noise_hz = [1e3, 1e4, 1e5, 1e6, 5e6, 1e7]
    for integrator in channel.integrators:
        integrator.noise = [[0.0] * 6 for _ in integrator.ports]
    channel.load.noise = [0.0] * 6
    channel.integrators[0].noise[0] = [1e-12] * 6
    # Noise on the photodiode's own node refers to the input one to one
    assert channel.input_noise_rms() == pytest.approx(1e-12 * math.sqrt(5e6 - 1e4), rel=1e-3)


def test_noise_outside_band_fails():
    channel = ideal()
    channel.noise_hz = [1e5, 1e6]
    for integrator in channel.integrators:
        integrator.noise = [[0.0, 0.0] for _ in integrator.ports]
    with pytest.raises(mudif_model.ModelError):
        channel.input_noise_rms()


# Droop

def test_droop_is_leakage_over_capacitance():
    channel = ideal()
    channel.integrators[0].gates = {"fgip": (1e-12, 1e-12), "fgm": (-4e-12, 4e-12)}
    channel.integrators[1].gates = {"fgop": (2e-12, 1e-12)}
    droops = channel.droop_v()
    assert droops["int1_fgip"] == pytest.approx(0.1e-3)
    assert droops["int1_fgm"] == pytest.approx(-0.1e-3)
    assert max(abs(value) for value in droops.values()) == pytest.approx(0.2e-3)


# Nonlinearity

def test_linear_channel_has_no_distortion():
    channel = ideal()
    channel.load.c_load = 0.5e-12
    assert channel.thd_db(10e-6, 1e6) < -150


def test_cubic_pair_gives_third_harmonic():
    """A cubic on the output pair alone: i = g v + a v^3 gives H3 / H1 = a V^2 / (4 g)."""
    channel = ideal()
    channel.load.c_load = 0.5e-12
    g_me = channel.integrators[2].conductance[3][0]
    channel.integrators[2].shapes[3] = [0.0, -0.02 * g_me]
    harmonics = channel.harmonics(10e-6, 1e3)
    swing = abs(2 * channel.transfers([1e3])[0, 2, 0] * 10e-6 / 2)
    assert harmonics[2] / harmonics[0] == pytest.approx(0.02 * swing ** 2 / 4, rel=0.05)
    assert harmonics[1] / harmonics[0] < 1e-6


def test_thd_needs_capacitance_on_every_node():
    with pytest.raises(mudif_model.ModelError):
        ideal().thd_db(10e-6, 1e6)


# Parameter files

def write(tmp_path, record):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(record))
    return path


def test_parameter_file_round_trip(tmp_path):
    channel = ideal()
    again = mudif_model.load_parameters(write(tmp_path, mudif_model.record_of(channel)))
    assert again.cutoff_hz() == pytest.approx(channel.cutoff_hz(), rel=1e-9)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(mudif_model.ModelError):
        mudif_model.load_parameters(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"noise_hz": [1e3, ')
    with pytest.raises(mudif_model.ModelError):
        mudif_model.load_parameters(path)


@pytest.mark.parametrize("damage", [
    lambda record: record.pop("load"),
    lambda record: record["integrators"].pop(1),
    lambda record: record["integrators"][0]["conductance"][1].pop(),
    lambda record: record["integrators"][0]["capacitance"][0].__setitem__(0, -1e-12),
    lambda record: record["integrators"][1]["ports"][1].__setitem__("node", "4"),
    lambda record: record["integrators"][2]["ports"][3].__setitem__("crossed", "yes"),
    lambda record: record["integrators"][0]["noise"][0].append(0.0),
    lambda record: record["integrators"][0]["conductance"][1].__setitem__(0, "fast"),
    lambda record: record["integrators"][0]["conductance"][1].__setitem__(0, float("nan")),
])
def test_damaged_parameters_fail(tmp_path, damage):
    record = mudif_model.record_of(ideal())
    damage(record)
    with pytest.raises(mudif_model.ModelError):
        mudif_model.load_parameters(write(tmp_path, record))


# Bench measurements

def test_admittance_fit_known_answer():
    frequency = np.logspace(4, 8, 81)
    admittance = 1.5e-6 + 2j * math.pi * frequency * 2.2e-12
    conductance, capacitance = model_bench.fit_admittance(frequency, admittance)
    assert conductance == pytest.approx(1.5e-6, rel=1e-9)
    assert capacitance == pytest.approx(2.2e-12, rel=1e-9)


def test_admittance_fit_needs_the_bands():
    frequency = np.logspace(4, 5, 11)
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.fit_admittance(frequency, np.ones_like(frequency))


def sweep(curve, capacitance=1e-12):
    """The bench's triangular sweep of one node, with a capacitive current on top."""
    start, leg, half = model_bench.SWEEP_START, model_bench.SWEEP_LEG, model_bench.SWEEP_VOLTS
    time = np.linspace(start - 0.1e-6, start + 4 * leg, 20001)
    volts = np.interp(time, [0, start, start + leg, start + 3 * leg, start + 4 * leg], [0, 0, half, -half, 0])
    rate = np.gradient(volts, time)
    return time, volts, curve(volts) + capacitance * rate


def test_static_shape_recovers_bend():
    time, volts, current = sweep(lambda v: 50e-6 * v + 3e-6 * v ** 2 - 20e-6 * v ** 3)
    coefficients = model_bench.static_shape(time, volts, current, model_bench.SWEEP_START, model_bench.SWEEP_LEG)
    assert coefficients[0] == pytest.approx(50e-6, rel=1e-3)
    assert coefficients[1] == pytest.approx(3e-6, rel=2e-2)
    assert coefficients[2] == pytest.approx(-20e-6, rel=2e-2)


def test_static_shape_drops_capacitive_current():
    time, volts, current = sweep(lambda v: 1e-6 * v, capacitance=3e-12)
    coefficients = model_bench.static_shape(time, volts, current, model_bench.SWEEP_START, model_bench.SWEEP_LEG)
    assert coefficients[0] == pytest.approx(1e-6, rel=1e-2)
    assert abs(coefficients[1]) < 1e-8


def test_short_sweep_fails():
    time, volts, current = sweep(lambda v: v * 1e-6)
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.static_shape(time, volts * 0.5, current, model_bench.SWEEP_START, model_bench.SWEEP_LEG)
