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


def test_quadratic_pair_gives_second_harmonic():
    """A square on the output pair alone: i = g v + a v^2 gives H2 / H1 = a V / (2 g)."""
    channel = ideal()
    channel.load.c_load = 0.5e-12
    g_me = channel.integrators[2].conductance[3][0]
    channel.integrators[2].shapes[3] = [0.5 * g_me]
    harmonics = channel.harmonics(10e-6, 1e3)
    swing = abs(2 * channel.transfers([1e3])[0, 2, 0] * 10e-6 / 2)
    assert harmonics[1] / harmonics[0] == pytest.approx(0.5 * swing / 2, rel=0.02)
    assert harmonics[2] / harmonics[0] < 1e-3


def with_tables(channel, common=(60e-6, 5e-6, 5e-6), hertz=None):
    """The channel with admittance tables: its own G + sC in the differential halves, and a
    common mode of the given conductance on each integrating node with its capacitance."""
    hertz = np.logspace(3, 8.5, 111) if hertz is None else hertz
    channel = copy.deepcopy(channel)
    omega = 2j * math.pi * hertz[:, None, None]
    for integrator, conductance in zip(channel.integrators, common):
        size = len(integrator.ports)
        table = np.zeros((hertz.size, 2 * size, 2 * size), dtype=complex)
        table[:, :size, :size] = np.array(integrator.conductance) + omega * np.array(integrator.capacitance)
        table[:, size, size] = conductance + omega[:, 0, 0] * integrator.capacitance[0][0]
        integrator.admittance = table
    load = channel.load.g_load + omega[:, 0, 0] * channel.load.c_load
    channel.load.admittance = np.zeros((hertz.size, 2, 2), dtype=complex)
    channel.load.admittance[:, 0, 0] = load
    channel.load.admittance[:, 1, 1] = load
    channel.admittance_hz = list(hertz)
    return channel


def test_tables_give_the_differential_model():
    channel = ideal()
    channel.load.c_load = 0.5e-12
    g_me = channel.integrators[2].conductance[3][0]
    channel.integrators[2].shapes[3] = [0.0, -0.02 * g_me]
    tabled = with_tables(channel)
    assert tabled.has_common_mode and not channel.has_common_mode
    assert tabled.thd_db(10e-6, 1e6) == pytest.approx(channel.thd_db(10e-6, 1e6), abs=0.05)
    assert tabled.thd_db(10e-6, 1e6, single_ended=True) == pytest.approx(channel.thd_db(10e-6, 1e6), abs=0.05)


def test_single_ended_common_mode_converts():
    """i_h = k v_h v_c on int1's pair A puts k V_h V_c / 2 at twice the tone into node 2, and
    only a single-ended input gives node 1 a common mode."""
    channel = with_tables(ideal())
    channel.load.c_load = 0.5e-12
    channel.load.admittance[:, 0, 0] += 2j * math.pi * np.array(channel.admittance_hz) * 0.5e-12
    channel.load.admittance[:, 1, 1] += 2j * math.pi * np.array(channel.admittance_hz) * 0.5e-12
    k = 5e-5
    channel.integrators[0].bends = [[], [mudif_model.Bend((1, 1, 0, 0), k, 0.0)], []]
    tone = 1e6
    assert channel.thd_db(10e-6, tone) < -150
    swings = channel.swings(10e-6, tone, single_ended=True)
    injected = k * swings["1_h"] * swings["1_c"] / 2
    system = channel.system_admittance(2 * tone)
    drive = np.zeros(8, dtype=complex)
    drive[1] = injected
    expected = abs(2 * np.linalg.solve(system, drive)[3])
    harmonics = channel.harmonics(10e-6, tone, single_ended=True)
    assert harmonics[1] == pytest.approx(expected, rel=0.02)
    assert harmonics[0] == pytest.approx(abs(channel.transimpedance([tone])[0]) * 10e-6, rel=5e-3)

    # a stiffer common mode at node 1 halves its swing and the second harmonic
    stiffer = with_tables(ideal(), common=(120e-6, 5e-6, 5e-6))
    stiffer.load = channel.load
    stiffer.integrators[0].bends = channel.integrators[0].bends
    ratio = stiffer.harmonics(10e-6, tone, single_ended=True)[1] / harmonics[1]
    assert 0.4 < ratio < 0.6


def test_single_ended_needs_common_mode():
    channel = ideal()
    channel.load.c_load = 0.5e-12
    with pytest.raises(mudif_model.ModelError):
        channel.thd_db(10e-6, 1e6, single_ended=True)


def test_harmonics_above_the_tables_fail():
    channel = with_tables(ideal(), hertz=np.logspace(3, 7, 41))
    with pytest.raises(mudif_model.ModelError):
        channel.thd_db(10e-6, 2e6)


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


def test_parameter_file_keeps_tables_and_bends(tmp_path):
    channel = with_tables(ideal())
    channel.load.c_load = 0.5e-12
    channel.integrators[0].bends = [[mudif_model.Bend((2, 0, 0, 0), 1e-6, -2e-6)], [], []]
    again = mudif_model.load_parameters(write(tmp_path, mudif_model.record_of(channel)))
    assert again.has_common_mode
    assert again.integrators[0].bends[0][0] == mudif_model.Bend((2, 0, 0, 0), 1e-6, -2e-6)
    assert np.allclose(again.system_admittance(1.3e6), channel.system_admittance(1.3e6))


@pytest.mark.parametrize("damage", [
    lambda record: record["integrators"][0].pop("admittance"),
    lambda record: record["integrators"][0]["admittance"]["real"].pop(),
    lambda record: record["integrators"][1]["admittance"]["imag"][3].pop(),
    lambda record: record["load"]["admittance"]["real"][0][0].__setitem__(0, "low"),
    lambda record: record["admittance_hz"].reverse(),
    lambda record: record["integrators"][0]["bends"][0].append({"powers": [1, 0, 0, 0], "h": 1e-6, "c": 0.0}),
    lambda record: record["integrators"][0]["bends"][0].append({"powers": [2, 0, 0], "h": 1e-6, "c": 0.0}),
    lambda record: record["integrators"][0]["bends"][0].append({"powers": [2, 0, 0, 0], "h": None, "c": 0.0}),
    lambda record: record["integrators"][0]["bends"].pop(),
])
def test_damaged_tables_fail(tmp_path, damage):
    record = mudif_model.record_of(with_tables(ideal()))
    damage(record)
    with pytest.raises(mudif_model.ModelError):
        mudif_model.load_parameters(write(tmp_path, record))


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


def sweep(currents, capacitance=1e-12, window=None):
    """The bench's tones on the four swept voltages, with the currents of a known port and a
    capacitive current on the node's differential half."""
    start, stop = window or model_bench.sweep_window()
    time = np.arange(0, stop + 50e-9, model_bench.SWEEP_STEP)
    volts = [np.where(time >= model_bench.SWEEP_START,
                      peak * np.sin(2 * math.pi * hertz * (time - model_bench.SWEEP_START)), 0.0)
             for hertz, peak in zip(model_bench.tone_hz(), model_bench.SWEEP_PEAK_V)]
    current_h, current_c = currents(volts)
    current_h = current_h + capacitance * np.gradient(volts[0], time)
    return time, volts, (current_h, current_c)


def fitted(terms):
    return {term.powers: (term.h, term.c) for term in terms}


def test_bend_fit_recovers_terms():
    def port(v):
        node_h, node_c, drain_h, drain_c = v
        current_h = 50e-6 * node_h + 2e-6 * drain_h + 3e-6 * node_h ** 2 - 20e-6 * node_h * node_c - 30e-6 * node_h ** 3
        current_c = 70e-6 * node_c + 8e-6 * node_h * drain_h
        return current_h, current_c

    time, volts, currents = sweep(port)
    start, stop = model_bench.sweep_window()
    terms, linear, _ = model_bench.fit_bends(time, volts, currents, start, stop)
    found = fitted(terms)
    assert found[(2, 0, 0, 0)][0] == pytest.approx(3e-6, rel=1e-2)
    assert found[(1, 1, 0, 0)][0] == pytest.approx(-20e-6, rel=1e-2)
    assert found[(3, 0, 0, 0)][0] == pytest.approx(-30e-6, rel=1e-2)
    assert found[(1, 0, 1, 0)][1] == pytest.approx(8e-6, rel=1e-2)
    assert abs(found[(1, 0, 1, 0)][0]) < 1e-8
    assert linear[0][0] == pytest.approx(50e-6, rel=1e-3)
    assert linear[0][2] == pytest.approx(2e-6, rel=1e-2)
    assert linear[1][1] == pytest.approx(70e-6, rel=1e-3)


def test_bend_fit_drops_capacitive_current():
    time, volts, currents = sweep(lambda v: (1e-6 * v[0], 0 * v[0]), capacitance=3e-12)
    terms, linear, residual = model_bench.fit_bends(time, volts, currents, *model_bench.sweep_window())
    assert linear[0][0] == pytest.approx(1e-6, rel=1e-2)
    # each bend stays under 1 nA at the sweep's peaks, against 0.6 uA of capacitive current
    peaks = model_bench.SWEEP_PEAK_V
    assert max(abs(term.h) * math.prod(peak ** power for peak, power in zip(peaks, term.powers)) for term in terms) < 1e-9
    assert residual < 1e-10


def test_node_bends_take_the_node_alone():
    time, volts, currents = sweep(lambda v: (4e-6 * v[0] ** 2 + 1e-6 * v[2] ** 2, 0 * v[0]))
    terms, _, _ = model_bench.fit_bends(time, volts[:2], currents, *model_bench.sweep_window())
    assert all(term.powers[2] == 0 and term.powers[3] == 0 for term in terms)
    assert fitted(terms)[(2, 0, 0, 0)][0] == pytest.approx(4e-6, rel=1e-2)


def test_short_sweep_fails():
    start, stop = model_bench.sweep_window()
    time, volts, currents = sweep(lambda v: (1e-6 * v[0], 0 * v[0]), window=(start, (start + stop) / 2))
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.fit_bends(time, volts, currents, start, stop)


def test_still_voltage_fails():
    time, volts, currents = sweep(lambda v: (1e-6 * v[0], 0 * v[0]))
    volts[1] = np.zeros_like(volts[1])
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.fit_bends(time, volts, currents, *model_bench.sweep_window())


# Port halves

def test_halves_of_a_matched_pair():
    own, other = 3e-6 + 1e-6j, -1e-6
    table = np.array([[own, other], [other, own]])
    found = model_bench.halves(table)
    assert found[0, 0] == pytest.approx(own - other)
    assert found[1, 1] == pytest.approx(own + other)
    assert abs(found[0, 1]) < 1e-18 and abs(found[1, 0]) < 1e-18


def test_halves_of_an_unmatched_pair():
    """Only the p side conducts: a differential half of v gives i_p = g v, so i_h = g v / 2 and
    i_c = g v / 2, and either order of sides turns the cross terms' sign."""
    for table, sign in ((np.array([[4e-6, 0], [0, 0]]), 1), (np.array([[0, 0], [0, 4e-6]]), -1)):
        found = model_bench.halves(table)
        assert found[0, 0] == pytest.approx(2e-6)
        assert found[1, 1] == pytest.approx(2e-6)
        assert found[1, 0] == pytest.approx(sign * 2e-6)
        assert found[0, 1] == pytest.approx(sign * 2e-6)


def test_halves_need_pairs_of_nets():
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.halves(np.eye(3))


# Transistor distortion

def tone_record(second=1e-3, third=5e-4, periods=4, hertz=1e6):
    time = np.sort(np.concatenate([np.linspace(0, (periods + 1) / hertz, 3001),
                                   np.random.default_rng(3).uniform(0, (periods + 1) / hertz, 500)]))
    phase = 2 * math.pi * hertz * time
    values = 0.02 + 0.1 * np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.cos(3 * phase)
    return time, values


def test_harmonics_known_answer():
    time, values = tone_record()
    amplitudes = model_bench.harmonic_amplitudes(time, values, 1e6, 0.5e-6, 4.5e-6)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-4)
    assert amplitudes[1] == pytest.approx(1e-3, rel=1e-3)
    assert amplitudes[2] == pytest.approx(5e-4, rel=1e-3)
    assert amplitudes[3] < 1e-6
    assert model_bench.thd_of(amplitudes) == pytest.approx(20 * math.log10(math.hypot(1e-3, 5e-4) / 0.1), abs=0.01)


def test_thd_takes_every_harmonic_in_either_order():
    assert model_bench.thd_of([0.1, 1e-3, 5e-4]) == pytest.approx(model_bench.thd_of([0.1, 5e-4, 1e-3]))
    assert model_bench.thd_of([0.1, 2e-3]) == pytest.approx(model_bench.thd_of([0.1, 1e-3]) + 6.02, abs=0.01)


def test_harmonics_need_whole_periods():
    time, values = tone_record()
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.harmonic_amplitudes(time, values, 1e6, 0.5e-6, 4.2e-6)


def test_harmonics_window_inside_record():
    time, values = tone_record()
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.harmonic_amplitudes(time, values, 1e6, 2e-6, 6e-6)


def test_garbled_tone_record_fails():
    time, values = tone_record()
    values[100] = float("nan")
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.harmonic_amplitudes(time, values, 1e6, 0.5e-6, 4.5e-6)
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.thd_of([0.0, 1e-3])


def test_tone_sources_split_the_differential_peak():
    single = model_bench.tone_sources(True, 10e-6)
    assert "sin(10u 1e-05 1e+06" in single and "itone" not in single
    differential = model_bench.tone_sources(False, 10e-6)
    assert "sin(10u 5e-06 1e+06" in differential
    assert "itone 0 inn dc 0 sin(0 -5e-06 1e+06" in differential


# Records

def test_record_keeps_other_sections(tmp_path):
    import records
    path = tmp_path / "records.rst"
    records.write_sections({"Noise spectrum": "old noise", "Distortion against the transistors": "old thd"}, path)
    records.write_sections({"Distortion against the transistors": "new thd"}, path)
    found = records.sections_of(path.read_text())
    assert found["Noise spectrum"] == "old noise"
    assert found["Distortion against the transistors"] == "new thd"
    assert path.read_text().startswith(records.INTRO)
    assert list(found) == ["Noise spectrum", "Distortion against the transistors"]


def test_record_refuses_an_unknown_section(tmp_path):
    import records
    with pytest.raises(ValueError):
        records.write_sections({"Distortion against the model": "x"}, tmp_path / "records.rst")


# Block deck

class EveryNet(dict):
    """Settled voltages for a deck that was never run: every net at 0.6 V."""

    def __contains__(self, net):
        return True

    def __missing__(self, net):
        return 0.6


def channel_blocks():
    text = "".join((ROOT / "ip" / f"{cell}.spice").read_text() for cell in
                   ("mudif_bias", "mudif_cmloop", "mudif_intcore", "mudif_drv", "mudif_load",
                    "mudif_int1", "mudif_int2", "mudif_int3", "mudif_filter", "mudif_top"))
    cells = model_bench.netlist.parse(text)
    top = model_bench.netlist.top_level(model_bench.smallsignal.channel(10, 4, awake=True))
    nodes, pairs, load = model_bench.channel_ports(cells, top, EveryNet())
    return model_bench.Blocks(cells, top, nodes, pairs, load)


def instance_line(lines, name):
    return next(line.split() for line in lines.splitlines() if line.split()[0] == name)


def test_loop_senses_int1_and_drives_its_sources():
    blocks = channel_blocks()
    lines = blocks.lines(4, awake=True)
    loop = instance_line(lines, "xcm")
    assert "n1p" in loop and "n1n" in loop and "vbpi1" in loop
    assert "vbpi1" in instance_line(lines, "xint1")
    assert "vbpi2" in instance_line(lines, "xint2") and "vbpi1" not in instance_line(lines, "xint2")


def test_open_loop_cuts_only_the_loop_output():
    lines = channel_blocks().lines(4, awake=False, open_loop=True)
    assert "vbpi1_open" in instance_line(lines, "xcm") and "vbpi1" not in instance_line(lines, "xcm")
    assert "vbpi1" in instance_line(lines, "xint1")


def test_block_names_of_channel_nets():
    blocks = channel_blocks()
    assert blocks.name("xdut.xfilter.xint1.xcore.vs") == "xint1.xcore.vs"
    assert blocks.name("xdut.xcm.o1") == "xcm.o1"
    assert blocks.name("xdut.vbp") == "vbp"
    assert blocks.name("xdut.xfilter.p2") is None
    assert blocks.name("outp") is None


def test_pairs_land_on_their_nodes():
    blocks = channel_blocks()
    assert model_bench.destination(blocks.pairs[("1", "a")], blocks.nodes, blocks.load) == ("2", True)
    assert model_bench.destination(blocks.pairs[("2", "b")], blocks.nodes, blocks.load) == ("1", False)
    assert model_bench.destination(blocks.pairs[("3", "c")], blocks.nodes, blocks.load) == ("out", True)
