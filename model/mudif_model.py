"""MUDIF channel model"""

import json
import math
from dataclasses import dataclass, field

import numpy as np
from scipy import integrate, optimize

BOLTZMANN = 1.380649e-23
PHOTODIODE_F = 2e-12
HOLD_S = 100e-6
NOISE_BAND = (1e4, 5e6)
NODES = ("1", "2", "3", "out")

# Cutoff over the 0.5 dB ripple edge of the third-order Chebyshev
CHEBYSHEV_EDGE_RATIO = 1.16748

# The half circuit carries half the differential quantities: a photocurrent I into inp puts
# I/2 into node 1's half and takes the output as twice the half's voltage, so Z = X[out, 1].


class ModelError(ValueError):
    pass


@dataclass
class Port:
    """A port of an integrator and the channel node that it sits on; a crossed port has its
    p side on the node's n side."""
    name: str
    node: str
    crossed: bool = False

    @property
    def sign(self):
        return -1.0 if self.crossed else 1.0


@dataclass
class Integrator:
    """One integrator as a port admittance Y = G + sC per side, its first port its own node.

    The node column holds the node's own conductance and capacitance on the diagonal and each
    pair's g_me below it. A pair's diagonal is its drain conductance and capacitance, and the
    entries between pairs are their drains' coupling back onto the shared output gate. Each
    port also has the static current beyond its linear term against its own node's voltage
    (coefficients of v^2, v^3 and on, in A per V^n of differential voltage), its short-circuit
    noise density, and the integrator's floating gates (leakage, capacitance).
    """
    name: str
    ports: list
    conductance: list
    capacitance: list
    shapes: list = field(default_factory=list)
    noise: list = field(default_factory=list)
    gates: dict = field(default_factory=dict)

    @property
    def node(self):
        return self.ports[0].node

    @property
    def g_node(self):
        return self.conductance[0][0]

    @property
    def c_node(self):
        return self.capacitance[0][0]

    def g_me(self, port):
        return self.conductance[port][0]


@dataclass
class Load:
    g_load: float
    c_load: float
    noise: list = field(default_factory=list)


@dataclass
class Channel:
    integrators: list
    load: Load
    photodiode_f: float = PHOTODIODE_F
    temperature_c: float = 27.0
    noise_hz: list = field(default_factory=list)

    # Linear equations

    def matrices(self):
        """G and C of (G + sC) v = b i on the half circuit, v = (v1, v2, v3, v_out).

        A port's current is drawn from its node, turned round where the port is crossed, so
        an uncrossed pair adds -g_me v to its destination and a crossed one +g_me v.
        """
        index = {node: k for k, node in enumerate(NODES)}
        conductance = np.zeros((4, 4))
        capacitance = np.zeros((4, 4))
        for integrator in self.integrators:
            for i, row in enumerate(integrator.ports):
                for j, column in enumerate(integrator.ports):
                    sign = row.sign * column.sign
                    conductance[index[row.node], index[column.node]] += sign * integrator.conductance[i][j]
                    capacitance[index[row.node], index[column.node]] += sign * integrator.capacitance[i][j]
        capacitance[index["1"], index["1"]] += self.photodiode_f
        conductance[index["out"], index["out"]] += self.load.g_load
        capacitance[index["out"], index["out"]] += self.load.c_load
        return conductance, capacitance

    def transfers(self, frequency):
        """X(f) = (G + j w C)^-1 at each frequency, shape (f, 4, 4)."""
        conductance, capacitance = self.matrices()
        omega = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        return np.linalg.inv(conductance[None] + omega[:, None, None] * capacitance[None])

    def transimpedance(self, frequency):
        """Differential output volts per ampere of photocurrent into inp."""
        return self.transfers(frequency)[:, 3, 0]

    def dc_transimpedance(self):
        return float(self.transimpedance([0.0])[0].real)

    def cutoff_hz(self, low=1e3, high=1e9):
        """The first frequency where |Z| falls 3 dB below its DC value."""
        target = abs(self.dc_transimpedance()) / math.sqrt(2.0)
        grid = np.logspace(math.log10(low), math.log10(high), 2000)
        excess = np.abs(self.transimpedance(grid)) - target
        below = np.flatnonzero(excess <= 0)
        if not below.size or below[0] == 0:
            raise ModelError("the model's gain never falls 3 dB inside 1 kHz to 1 GHz")
        k = below[0]
        return float(optimize.brentq(lambda f: abs(self.transimpedance([f])[0]) - target, grid[k - 1], grid[k]))

    def ripple_db(self, edge_hz):
        """Max minus min of |Z| in dB from DC to the ripple edge."""
        grid = np.concatenate(([0.0], np.linspace(edge_hz / 4000, edge_hz, 4000)))
        db = 20 * np.log10(np.abs(self.transimpedance(grid)))
        return float(db.max() - db.min())

    # Noise

    def input_noise(self):
        """Input-referred photocurrent noise density (A/sqrt(Hz)) and each node's share of its power.

        Every port's differential short-circuit noise current lands on its node and reaches the
        output through that node's transfer; ports are taken as uncorrelated.
        """
        frequency = np.asarray(self.noise_hz, dtype=float)
        if frequency.size < 2:
            raise ModelError("no noise frequencies")
        index = {node: k for k, node in enumerate(NODES)}
        transfers = self.transfers(frequency)
        signal = np.abs(transfers[:, 3, 0]) ** 2
        power = {node: np.zeros_like(frequency) for node in NODES}

        def add(node, density):
            density = np.asarray(density, dtype=float)
            if density.shape != frequency.shape:
                raise ModelError(f"a noise density at node {node} has {density.size} points, not {frequency.size}")
            power[node] += density ** 2 * np.abs(transfers[:, 3, index[node]]) ** 2 / signal

        for integrator in self.integrators:
            for port, density in zip(integrator.ports, integrator.noise):
                add(port.node, density)
        add("out", self.load.noise)
        total = sum(power.values())
        return frequency, np.sqrt(total), power

    def input_noise_rms(self, band=NOISE_BAND):
        """The rms of the input noise over the band, its power interpolated log-log."""
        frequency, density, _ = self.input_noise()
        if frequency[0] > band[0] or frequency[-1] < band[1]:
            raise ModelError(f"the noise frequencies do not cover {band[0]:g} to {band[1]:g} Hz")
        fine = np.logspace(math.log10(band[0]), math.log10(band[1]), 4000)
        power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(density ** 2)))
        return math.sqrt(integrate.trapezoid(power, fine))

    # Floating gates

    def droop_v(self, hold_s=HOLD_S):
        """Each gate's drift over the hold: its leakage over its capacitance."""
        droops = {}
        for integrator in self.integrators:
            for gate, (leakage, capacitance) in integrator.gates.items():
                droops[f"{integrator.name}_{gate}"] = leakage * hold_s / capacitance
        if not droops:
            raise ModelError("no floating gate in the model")
        return droops

    # Large signal

    def harmonics(self, amplitude_a, frequency_hz, periods=14, kept=8, samples=256, count=9):
        """Amplitudes of the differential output's harmonics 1 to count for a sine of
        differential photocurrent, with every port's static current beyond its linear term."""
        conductance, capacitance = self.matrices()
        try:
            inverse_c = np.linalg.inv(capacitance)
        except np.linalg.LinAlgError:
            raise ModelError("every node needs capacitance for the large-signal run") from None
        index = {node: k for k, node in enumerate(NODES)}
        omega = 2 * math.pi * frequency_hz
        terms = []
        for integrator in self.integrators:
            source = index[integrator.node]
            for port, shape in zip(integrator.ports, integrator.shapes):
                if shape:
                    terms.append((index[port.node], source, port.sign, shape))

        # A port draws f(v_d) beyond its linear term, f(2 v) / 2 on the half circuit
        def bend(shape, volts):
            return sum(coefficient * (2 * volts) ** (power + 2) for power, coefficient in enumerate(shape)) / 2

        def slope(t, v):
            current = -conductance @ v
            current[0] += amplitude_a / 2 * math.sin(omega * t)
            for node, source, sign, shape in terms:
                current[node] -= sign * bend(shape, v[source])
            return inverse_c @ current

        period = 1 / frequency_hz
        stop = periods * period
        times = stop - kept * period + np.arange(kept * samples) * period / samples
        solution = integrate.solve_ivp(slope, (0, stop), np.zeros(4), method="LSODA", t_eval=times,
                                       rtol=1e-9, atol=1e-12, max_step=period / 64)
        if not solution.success:
            raise ModelError(f"the large-signal run failed: {solution.message}")
        output = 2 * solution.y[3]
        spectrum = np.fft.rfft(output) / output.size * 2
        return np.abs(spectrum[kept * np.arange(1, count + 1)])

    def thd_db(self, amplitude_a, frequency_hz):
        amplitudes = self.harmonics(amplitude_a, frequency_hz)
        return float(20 * math.log10(math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]))


# Parameter files

def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{where} must be positive: {value!r}")
    return float(value)


def _numbers(values, where, length=None):
    if not isinstance(values, list):
        raise ModelError(f"{where} is not a list")
    numbers = [_number(value, f"{where}[{k}]") for k, value in enumerate(values)]
    if length is not None and len(numbers) != length:
        raise ModelError(f"{where} holds {len(numbers)} values, not {length}")
    return numbers


def _field(record, key, where):
    if not isinstance(record, dict) or key not in record:
        raise ModelError(f"{where} has no {key}")
    return record[key]


def _matrix(values, size, where):
    if not isinstance(values, list) or len(values) != size:
        raise ModelError(f"{where} is not a {size} by {size} matrix")
    return [_numbers(row, f"{where}[{k}]", size) for k, row in enumerate(values)]


def channel_from(record):
    """A Channel from a parameter record, refusing anything missing or malformed."""
    noise_hz = _numbers(_field(record, "noise_hz", "parameters"), "noise_hz")
    points = len(noise_hz)
    integrators = []
    for k, item in enumerate(_field(record, "integrators", "parameters")):
        where = f"integrators[{k}]"
        ports = []
        for j, port in enumerate(_field(item, "ports", where)):
            at = f"{where}.ports[{j}]"
            node = _field(port, "node", at)
            if node not in NODES:
                raise ModelError(f"{at}: node {node!r} is no node of the model")
            crossed = _field(port, "crossed", at)
            if not isinstance(crossed, bool):
                raise ModelError(f"{at}: crossed is not true or false")
            ports.append(Port(str(_field(port, "name", at)), node, crossed))
        if not ports or ports[0].node not in NODES[:3] or ports[0].crossed:
            raise ModelError(f"{where}: the first port must be the integrator's own node, uncrossed")
        size = len(ports)
        capacitance = _matrix(_field(item, "capacitance", where), size, f"{where}.capacitance")
        if capacitance[0][0] <= 0:
            raise ModelError(f"{where}: the node capacitance must be positive")
        shapes = _field(item, "shapes", where)
        noise = _field(item, "noise", where)
        if not isinstance(shapes, list) or len(shapes) != size or not isinstance(noise, list) or len(noise) != size:
            raise ModelError(f"{where}: shapes and noise need one entry a port")
        gates = {}
        for gate, values in _field(item, "gates", where).items():
            leakage, gate_capacitance = _numbers(values, f"{where}.gates.{gate}", 2)
            gates[gate] = (leakage, _number(gate_capacitance, f"{where}.gates.{gate} capacitance", True))
        integrators.append(Integrator(
            str(_field(item, "name", where)), ports,
            _matrix(_field(item, "conductance", where), size, f"{where}.conductance"), capacitance,
            [_numbers(shape, f"{where}.shapes[{j}]") for j, shape in enumerate(shapes)],
            [_numbers(density, f"{where}.noise[{j}]", points) for j, density in enumerate(noise)],
            gates))
    if sorted(integrator.node for integrator in integrators) != list(NODES[:3]):
        raise ModelError("the parameters must give exactly one integrator on each of nodes 1, 2 and 3")
    load = _field(record, "load", "parameters")
    return Channel(integrators,
                   Load(_number(_field(load, "g_load", "load"), "load.g_load", True),
                        _number(_field(load, "c_load", "load"), "load.c_load"),
                        _numbers(_field(load, "noise", "load"), "load.noise", points)),
                   _number(record.get("photodiode_f", PHOTODIODE_F), "photodiode_f", True),
                   _number(_field(record, "temperature_c", "parameters"), "temperature_c"),
                   noise_hz)


def load_parameters(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not a parameter file: {error}") from None
    return channel_from(record)


def record_of(channel):
    """The parameter record of a Channel, for json.dump."""
    return {
        "temperature_c": channel.temperature_c,
        "photodiode_f": channel.photodiode_f,
        "noise_hz": list(channel.noise_hz),
        "integrators": [{
            "name": integrator.name,
            "ports": [{"name": port.name, "node": port.node, "crossed": port.crossed} for port in integrator.ports],
            "conductance": [list(row) for row in integrator.conductance],
            "capacitance": [list(row) for row in integrator.capacitance],
            "shapes": [list(shape) for shape in integrator.shapes],
            "noise": [list(density) for density in integrator.noise],
            "gates": {gate: list(values) for gate, values in integrator.gates.items()},
        } for integrator in channel.integrators],
        "load": {"g_load": channel.load.g_load, "c_load": channel.load.c_load, "noise": list(channel.load.noise)},
    }


def ideal(g_me=47e-6, cutoff_hz=5.0e6, load_ohm=10e3, prototype=(1.5963, 1.0967, 1.5963)):
    """The leapfrog of the 0.5 dB Chebyshev prototype with lossless integrators of one g_me.

    The prototype's elements set each integrator's time constant at the ripple edge,
    tau = g / (2 pi f_p), and the photodiode's capacitance is part of node 1's.
    """
    edge = cutoff_hz / CHEBYSHEV_EDGE_RATIO
    capacitances = [g_me * element / (2 * math.pi * edge) for element in prototype]
    capacitances[0] -= PHOTODIODE_F
    wiring = [
        ("int1", "1", [("a", "2", True), ("b", "1", False)]),
        ("int2", "2", [("a", "3", True), ("b", "1", False)]),
        ("int3", "3", [("a", "2", False), ("b", "3", False), ("c", "out", True)]),
    ]
    integrators = []
    for (name, node, pairs), capacitance in zip(wiring, capacitances):
        ports = [Port("node", node)] + [Port(pair, destination, crossed) for pair, destination, crossed in pairs]
        size = len(ports)
        conductance = np.zeros((size, size))
        capacitance_matrix = np.zeros((size, size))
        capacitance_matrix[0][0] = capacitance
        for j, (pair, _, _) in enumerate(pairs, 1):
            conductance[j][0] = 2 * g_me if pair == "c" else g_me
        integrators.append(Integrator(name, ports, conductance.tolist(), capacitance_matrix.tolist(),
                                      [[] for _ in ports], [[0.0, 0.0] for _ in ports]))
    return Channel(integrators, Load(1 / load_ohm, 0.0, [0.0, 0.0]), noise_hz=[1e3, 1e8])
