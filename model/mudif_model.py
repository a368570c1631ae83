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

# A bend term's powers are taken over these four voltages of its port, each in half-circuit
# units: the own node's differential half (v_p - v_n) / 2 and common mode (v_p + v_n) / 2, and
# the same two of the port's own nets (its drains, or the node again for the node port)
BEND_VARIABLES = ("node_h", "node_c", "drain_h", "drain_c")

# Harmonic balance: samples a period, harmonics kept, and the fixed-point iteration's limits
BALANCE_SAMPLES = 256
BALANCE_HARMONICS = 15
BALANCE_TOLERANCE = 1e-10
BALANCE_ITERATIONS = 200

# Cutoff over the 0.5 dB ripple edge of the third-order Chebyshev
CHEBYSHEV_EDGE_RATIO = 1.16748

# The half circuit carries half the differential quantities: a photocurrent I into inp puts
# I/2 into node 1's half and takes the output as twice the half's voltage, so Z = X[out, 1].
# The common-mode half carries (v_p + v_n) / 2 and (i_p + i_n) / 2, so a photocurrent I into
# inp alone puts I/2 into both halves of node 1, and Z gains X[out, 1 common].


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
class Bend:
    """One term of a port's static current beyond its linear part: the product of the port's
    four voltages (BEND_VARIABLES) raised to powers, times a coefficient for the current's
    differential half (h) and one for its common mode (c), both drawn into the block."""
    powers: tuple
    h: float
    c: float = 0.0


@dataclass
class Integrator:
    """One integrator as a port admittance Y = G + sC per side, its first port its own node.

    The node column holds the node's own conductance and capacitance on the diagonal and each
    pair's g_me below it. A pair's diagonal is its drain conductance and capacitance, and the
    entries between pairs are their drains' coupling back onto the shared output gate. Each
    port also has the static current beyond its linear term against its own node's voltage
    (coefficients of v^2, v^3 and on, in A per V^n of differential voltage), its short-circuit
    noise density, and the integrator's floating gates (leakage, capacitance).

    Measured integrators also carry bends, each port's static terms in its own node's and its
    own nets' differential and common-mode voltages with the CMFF mirror held still, and
    admittance, the full port admittance at each of the channel's admittance frequencies with
    the ports' differential halves first and their common modes after, shape (f, 2 ports,
    2 ports). The mirror's part is sense, the static terms of the current that the sense copies
    draw from the CMFF sense node (in c, against the node's two voltages), and sense_transfer,
    the ports' currents (halves, then common modes) per ampere drawn from that node, shape
    (f, 2 ports). At DC the transfer cancels the output devices' own common-mode bends; at the
    harmonics it lets part of them through.
    """
    name: str
    ports: list
    conductance: list
    capacitance: list
    shapes: list = field(default_factory=list)
    noise: list = field(default_factory=list)
    gates: dict = field(default_factory=dict)
    bends: list = field(default_factory=list)
    admittance: object = None
    sense: list = field(default_factory=list)
    sense_transfer: object = None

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
    """The load's differential conductance and capacitance per side, its noise, and its
    admittance table in differential half and common mode, shape (f, 2, 2)."""
    g_load: float
    c_load: float
    noise: list = field(default_factory=list)
    admittance: object = None


@dataclass
class Channel:
    integrators: list
    load: Load
    photodiode_f: float = PHOTODIODE_F
    temperature_c: float = 27.0
    noise_hz: list = field(default_factory=list)
    admittance_hz: list = field(default_factory=list)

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
        """X(f), the inverse of the node admittance at each frequency (system_admittances),
        shape (f, 4, 4), or (f, 8, 8) with the common modes."""
        return np.linalg.inv(self.system_admittances(frequency))

    def transimpedance(self, frequency):
        """Differential output volts per ampere of photocurrent into inp, which puts half of
        it into node 1's differential half and, where modelled, half into its common mode."""
        transfers = self.transfers(frequency)
        if transfers.shape[-1] > len(NODES):
            return transfers[:, 3, 0] + transfers[:, 3, len(NODES)]
        return transfers[:, 3, 0]

    def dc_transimpedance(self):
        return float(self.transimpedance([0.0])[0].real)

    def cutoff_hz(self, low=1e3, high=1e9):
        """The first frequency where |Z| falls 3 dB below its DC value."""
        target = abs(self.dc_transimpedance()) / math.sqrt(2.0)
        if self.has_common_mode:
            high = min(high, self.admittance_hz[-1])
        grid = np.logspace(math.log10(low), math.log10(high), 2000)
        excess = np.abs(self.transimpedance(grid)) - target
        below = np.flatnonzero(excess <= 0)
        if not below.size or below[0] == 0:
            raise ModelError(f"the model's gain never falls 3 dB inside {low:g} to {high:g} Hz")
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
        signal = np.abs(self.transimpedance(frequency)) ** 2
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

    @property
    def has_common_mode(self):
        """True when every block carries its admittance table, so the common mode is modelled."""
        return bool(self.admittance_hz) and self.load.admittance is not None and all(
            integrator.admittance is not None for integrator in self.integrators)

    def system_admittance(self, frequency):
        return self.system_admittances([frequency])[0]

    def system_admittances(self, frequencies):
        """The node admittance at each frequency, shape (f, 4, 4) of the differential halves of
        nodes 1, 2, 3 and out, or (f, 8, 8) with their common modes after them where every
        block has its tables.

        A crossed port turns its differential half round but not its common mode. Below the
        lowest table frequency the conductance is held and the susceptance scaled with frequency.
        """
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        omega = 2j * math.pi * frequencies[:, None, None]
        if not self.has_common_mode:
            conductance, capacitance = self.matrices()
            return conductance[None] + omega * capacitance[None]
        size = len(NODES)
        index = {node: k for k, node in enumerate(NODES)}
        system = np.zeros((frequencies.size, 2 * size, 2 * size), dtype=complex)
        for integrator in self.integrators:
            table = _tables_at(self.admittance_hz, integrator.admittance, frequencies, integrator.name)
            count = len(integrator.ports)
            rows = [index[port.node] for port in integrator.ports] + [size + index[port.node] for port in integrator.ports]
            signs = [port.sign for port in integrator.ports] + [1.0] * count
            for i in range(2 * count):
                for j in range(2 * count):
                    system[:, rows[i], rows[j]] += signs[i] * signs[j] * table[:, i, j]
        load = _tables_at(self.admittance_hz, self.load.admittance, frequencies, "load")
        out = (index["out"], size + index["out"])
        for i in range(2):
            for j in range(2):
                system[:, out[i], out[j]] += load[:, i, j]
        for row in (index["1"], size + index["1"]):
            system[:, row, row] += omega[:, 0, 0] * self.photodiode_f
        return system

    def _bend_currents(self, volts):
        """The static currents beyond the linear terms, drawn from each node, for node voltages
        volts of shape (variables, samples): differential halves, then common modes if modelled."""
        size = len(NODES)
        index = {node: k for k, node in enumerate(NODES)}
        common = volts.shape[0] == 2 * size
        zero = np.zeros(volts.shape[1])
        current = np.zeros_like(volts)
        for integrator in self.integrators:
            own = index[integrator.node]
            node_h = volts[own]
            node_c = volts[size + own] if common else zero
            for k, port in enumerate(integrator.ports):
                where = index[port.node]
                if k < len(integrator.shapes) and integrator.shapes[k]:
                    # A port draws f(v_d) beyond its linear term, f(2 v) / 2 on the half circuit
                    bend = sum(coefficient * (2 * node_h) ** (power + 2)
                               for power, coefficient in enumerate(integrator.shapes[k])) / 2
                    current[where] += port.sign * bend
                if k >= len(integrator.bends) or not integrator.bends[k]:
                    continue
                values = (node_h, node_c, port.sign * volts[where], volts[size + where] if common else zero)
                for term in integrator.bends[k]:
                    product = np.ones_like(node_h)
                    for value, power in zip(values, term.powers):
                        if power:
                            product = product * value ** power
                    current[where] += port.sign * term.h * product
                    if common:
                        current[size + where] += term.c * product
        return current

    def balance(self, amplitude_a, frequency_hz, count=9, single_ended=False):
        """Phasors of every node voltage at harmonics 0 to count for a sine of photocurrent
        about the operating point, with every port's static current beyond its linear term,
        shape (variables, count + 1): differential halves, then common modes if modelled.

        The input is amplitude_a peak of differential current, split between inp and inn in
        antiphase, or all of it into inp where single_ended is set, which adds half of it to
        node 1's common mode. The periodic solution comes from harmonic balance: the linear
        network at each harmonic, the bends in time, iterated to a fixed point.
        """
        if single_ended and not self.has_common_mode:
            raise ModelError("the model has no common mode, so it cannot take a single-ended input")
        kept = BALANCE_HARMONICS
        if self.has_common_mode:
            kept = min(kept, int(self.admittance_hz[-1] / frequency_hz))
        else:
            # The harmonics above the kept ones are dropped, which holds only where every node
            # has capacitance to filter them
            try:
                np.linalg.inv(self.matrices()[1])
            except np.linalg.LinAlgError:
                raise ModelError("every node needs capacitance for the large-signal run") from None
        if kept < count:
            raise ModelError(f"the admittance tables end below harmonic {count} of {frequency_hz:g} Hz")
        samples = BALANCE_SAMPLES
        impedances = [np.linalg.inv(self.system_admittance(k * frequency_hz)) for k in range(kept + 1)]
        size = impedances[0].shape[0]
        phase = 2 * math.pi * np.arange(samples) / samples
        drive = np.zeros((size, samples))
        drive[0] = amplitude_a / 2 * np.sin(phase)
        if single_ended:
            drive[len(NODES)] = amplitude_a / 2 * np.sin(phase)
        drive_spectrum = np.fft.rfft(drive, axis=1)

        def solve(bend_spectrum):
            spectrum = np.zeros((size, samples // 2 + 1), dtype=complex)
            for k in range(kept + 1):
                spectrum[:, k] = impedances[k] @ (drive_spectrum[:, k] - bend_spectrum[:, k])
            return spectrum

        transfers = self._sense_transfers([k * frequency_hz for k in range(kept + 1)])

        def bent(volts):
            currents = np.fft.rfft(self._bend_currents(volts), axis=1)
            for sense, transfer in transfers:
                currents[:, :kept + 1] += transfer * np.fft.rfft(sense(volts))[:kept + 1]
            return currents

        spectrum = solve(np.zeros_like(drive_spectrum))
        for _ in range(BALANCE_ITERATIONS):
            volts = np.fft.irfft(spectrum, n=samples, axis=1)
            updated = solve(bent(volts))
            if not np.all(np.isfinite(updated)):
                raise ModelError("the harmonic balance diverged")
            change = np.max(np.abs(updated - spectrum))
            spectrum = updated
            if change <= BALANCE_TOLERANCE * np.max(np.abs(spectrum)):
                break
        else:
            raise ModelError(f"the harmonic balance did not converge in {BALANCE_ITERATIONS} iterations")
        scale = np.full(samples // 2 + 1, 2 / samples)
        scale[0] = 1 / samples
        return spectrum[:, :count + 1] * scale[:count + 1]

    def _sense_transfers(self, frequencies):
        """For each integrator with a sense term: a function of the node voltages that gives its
        sense current in time, and the node currents per ampere of it at each frequency, shape
        (variables, frequencies)."""
        if not self.has_common_mode:
            return []
        size = len(NODES)
        index = {node: k for k, node in enumerate(NODES)}
        found = []
        for integrator in self.integrators:
            if not integrator.sense:
                continue
            count = len(integrator.ports)
            table = np.array([_table_at(self.admittance_hz, integrator.sense_transfer, frequency, integrator.name)
                              for frequency in frequencies])
            transfer = np.zeros((2 * size, len(frequencies)), dtype=complex)
            for k, port in enumerate(integrator.ports):
                transfer[index[port.node]] += port.sign * table[:, k]
                transfer[size + index[port.node]] += table[:, count + k]
            own = index[integrator.node]

            def sense(volts, terms=integrator.sense, own=own):
                total = np.zeros(volts.shape[1])
                for term in terms:
                    total = total + term.c * volts[own] ** term.powers[0] * volts[size + own] ** term.powers[1]
                return total

            found.append((sense, transfer))
        return found

    def harmonics(self, amplitude_a, frequency_hz, count=9, single_ended=False):
        """Amplitudes of the differential output's harmonics 1 to count (see balance)."""
        phasors = self.balance(amplitude_a, frequency_hz, count, single_ended)
        return np.abs(2 * phasors[NODES.index("out"), 1:])

    def swings(self, amplitude_a, frequency_hz, single_ended=False):
        """The peak of each node's differential half and common mode for a linear run of the
        harmonics input, by name (node_h, node_c)."""
        system = self.system_admittance(frequency_hz)
        drive = np.zeros(system.shape[0], dtype=complex)
        drive[0] = amplitude_a / 2
        if single_ended:
            drive[len(NODES)] = amplitude_a / 2
        volts = np.abs(np.linalg.solve(system, drive))
        found = {f"{node}_h": float(volts[k]) for k, node in enumerate(NODES)}
        if volts.size > len(NODES):
            found.update({f"{node}_c": float(volts[len(NODES) + k]) for k, node in enumerate(NODES)})
        return found

    def thd_db(self, amplitude_a, frequency_hz, single_ended=False):
        amplitudes = self.harmonics(amplitude_a, frequency_hz, single_ended=single_ended)
        return float(20 * math.log10(math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]))


def _tables_at(frequencies, table, wanted, where):
    """A block's table at each wanted frequency, interpolated on log frequency."""
    hertz = np.asarray(frequencies, dtype=float)
    wanted = np.atleast_1d(np.asarray(wanted, dtype=float))
    if np.any(wanted > hertz[-1] * (1 + 1e-9)):
        raise ModelError(f"{where}: {wanted.max():g} Hz lies above the admittance table, which ends at {hertz[-1]:g} Hz")
    table = np.asarray(table)
    shape = (-1,) + (1,) * (table.ndim - 1)
    low = wanted <= hertz[0]
    position = np.log(np.maximum(wanted, hertz[0]))
    upper = np.clip(np.searchsorted(hertz, np.maximum(wanted, hertz[0])), 1, hertz.size - 1)
    fraction = (position - np.log(hertz[upper - 1])) / (np.log(hertz[upper]) - np.log(hertz[upper - 1]))
    found = table[upper - 1] + fraction.reshape(shape) * (table[upper] - table[upper - 1])
    below = table[0].real + 1j * table[0].imag * (wanted / hertz[0]).reshape(shape)
    return np.where(low.reshape(shape), below, found)


def _table_at(frequencies, table, frequency, where):
    return _tables_at(frequencies, table, [frequency], where)[0]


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


def _bends(values, where):
    """The bend terms of one port."""
    if not isinstance(values, list):
        raise ModelError(f"{where} is not a list")
    terms = []
    for k, term in enumerate(values):
        at = f"{where}[{k}]"
        powers = _field(term, "powers", at)
        if (not isinstance(powers, list) or len(powers) != len(BEND_VARIABLES)
                or any(isinstance(power, bool) or not isinstance(power, int) or power < 0 for power in powers)):
            raise ModelError(f"{at}: powers must be {len(BEND_VARIABLES)} whole numbers, not {powers!r}")
        if sum(powers) < 2:
            raise ModelError(f"{at}: a bend is of order 2 or more, the linear terms are the admittance's")
        terms.append(Bend(tuple(powers), _number(_field(term, "h", at), f"{at}.h"), _number(_field(term, "c", at), f"{at}.c")))
    return terms


def _table(values, frequencies, size, where, vector=False):
    """A complex table of shape (frequencies, size, size), or (frequencies, size) for a vector,
    from its real and imaginary parts."""
    parts = []
    for part in ("real", "imag"):
        rows = _field(values, part, where)
        if not isinstance(rows, list) or len(rows) != frequencies:
            raise ModelError(f"{where}.{part} does not hold one entry for each of the {frequencies} frequencies")
        if vector:
            parts.append([_numbers(row, f"{where}.{part}[{k}]", size) for k, row in enumerate(rows)])
        else:
            parts.append([_matrix(matrix, size, f"{where}.{part}[{k}]") for k, matrix in enumerate(rows)])
    return np.array(parts[0]) + 1j * np.array(parts[1])


def _table_record(table):
    return {"real": np.real(table).tolist(), "imag": np.imag(table).tolist()}


def channel_from(record):
    """A Channel from a parameter record, refusing anything missing or malformed."""
    noise_hz = _numbers(_field(record, "noise_hz", "parameters"), "noise_hz")
    points = len(noise_hz)
    admittance_hz = _numbers(record.get("admittance_hz", []), "admittance_hz")
    if admittance_hz and (admittance_hz[0] <= 0 or any(b <= a for a, b in zip(admittance_hz, admittance_hz[1:]))):
        raise ModelError("admittance_hz must be positive and rising")
    tables = len(admittance_hz)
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
        bends = item.get("bends", [[] for _ in ports])
        if not isinstance(bends, list) or len(bends) != size:
            raise ModelError(f"{where}: bends need one entry a port")
        admittance = _table(_field(item, "admittance", where), tables, 2 * size, f"{where}.admittance") if tables else None
        sense = _bends(item.get("sense", []), f"{where}.sense")
        if any(term.powers[2] or term.powers[3] for term in sense):
            raise ModelError(f"{where}.sense: the sense current follows the node's two voltages alone")
        sense_transfer = None
        if sense:
            if not tables:
                raise ModelError(f"{where}: a sense term needs the admittance tables")
            sense_transfer = _table(_field(item, "sense_transfer", where), tables, 2 * size, f"{where}.sense_transfer",
                                    vector=True)
        integrators.append(Integrator(
            str(_field(item, "name", where)), ports,
            _matrix(_field(item, "conductance", where), size, f"{where}.conductance"), capacitance,
            [_numbers(shape, f"{where}.shapes[{j}]") for j, shape in enumerate(shapes)],
            [_numbers(density, f"{where}.noise[{j}]", points) for j, density in enumerate(noise)],
            gates, [_bends(terms, f"{where}.bends[{j}]") for j, terms in enumerate(bends)], admittance,
            sense, sense_transfer))
    if sorted(integrator.node for integrator in integrators) != list(NODES[:3]):
        raise ModelError("the parameters must give exactly one integrator on each of nodes 1, 2 and 3")
    load = _field(record, "load", "parameters")
    load_table = _table(_field(load, "admittance", "load"), tables, 2, "load.admittance") if tables else None
    return Channel(integrators,
                   Load(_number(_field(load, "g_load", "load"), "load.g_load", True),
                        _number(_field(load, "c_load", "load"), "load.c_load"),
                        _numbers(_field(load, "noise", "load"), "load.noise", points), load_table),
                   _number(record.get("photodiode_f", PHOTODIODE_F), "photodiode_f", True),
                   _number(_field(record, "temperature_c", "parameters"), "temperature_c"),
                   noise_hz, admittance_hz)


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
    integrators = []
    for integrator in channel.integrators:
        item = {
            "name": integrator.name,
            "ports": [{"name": port.name, "node": port.node, "crossed": port.crossed} for port in integrator.ports],
            "conductance": [list(row) for row in integrator.conductance],
            "capacitance": [list(row) for row in integrator.capacitance],
            "shapes": [list(shape) for shape in integrator.shapes],
            "noise": [list(density) for density in integrator.noise],
            "gates": {gate: list(values) for gate, values in integrator.gates.items()},
            "bends": [[{"powers": list(term.powers), "h": term.h, "c": term.c} for term in terms]
                      for terms in (integrator.bends or [[] for _ in integrator.ports])],
        }
        if integrator.admittance is not None:
            item["admittance"] = _table_record(integrator.admittance)
        if integrator.sense:
            item["sense"] = [{"powers": list(term.powers), "h": term.h, "c": term.c} for term in integrator.sense]
            item["sense_transfer"] = _table_record(integrator.sense_transfer)
        integrators.append(item)
    load = {"g_load": channel.load.g_load, "c_load": channel.load.c_load, "noise": list(channel.load.noise)}
    if channel.load.admittance is not None:
        load["admittance"] = _table_record(channel.load.admittance)
    return {
        "temperature_c": channel.temperature_c,
        "photodiode_f": channel.photodiode_f,
        "noise_hz": list(channel.noise_hz),
        "admittance_hz": list(channel.admittance_hz),
        "integrators": integrators,
        "load": load,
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
