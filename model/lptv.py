# LPTV model of the filter

"""Linear periodically time-varying model of the transmission-line N-path filter.

The filter is a linear network whose switches are conductances that follow the
measured gate waveforms. Over one period T = 1/fc the gates are cut into short
sub-steps, and in each sub-step every conductance is constant, so the network
is a linear time-invariant state space there:

    E dx/dt = -G_k x + b u(t)

with x the node voltages and the coil current, E the capacitances and the
coil's inductance, G_k the conductances of sub-step k and b the source's
50 ohm Norton injection. Nodes that hold no capacitance are eliminated in each
sub-step (Kron reduction), which leaves dx/dt = A_k x + B_k u. With A_k = V L V^-1
each sub-step of length h is solved in closed form:

    x(t_k + s) = exp(A_k s) x_k + integral of exp(A_k (s - r)) B_k u(t_k + r) dr

For an input u = exp(jwt) the periodic steady state obeys x(T) = exp(jwT) x(0),
which the one-period transition matrix Phi = prod exp(A_k h_k) turns into
(exp(jwT) I - Phi) x(0) = forcing. The output is a sum of all harmonics
w + n 2 pi fc, and S21 is twice the Fourier component of the output at w
itself over the EMF, as the benches measure it. Every other harmonic is the
folding that the time variation causes.

Noise uses the adjoint of the same system. For an impulse into the network at
time tau, p(tau) is the output's component at w, and p obeys
dp/dtau = p (jw - A) - c with p periodic. A white source of density S(tau)
injected through b then adds S(tau) |p(tau) b|^2 averaged over the period to
the output density at w. This sums the source's contributions from every
harmonic exactly, and a switch's noise 4kT g(t) follows its conductance.

Assumptions:
- The switch is its measured small-signal conductance against gate voltage,
  with source and drain at VB and zero drain-source voltage. Its charge
  injection and the gate's feedthrough add only clock harmonics and are left
  out.
- The bank's capacitance at node A is taken with one switch on and held
  constant through the period, and the bank's capacitance at each baseband
  node is placed beside the baseband capacitor.
- The wire and route resistance between a switch and its baseband capacitor
  is added to the switch in series, so the path is 1/(1/g + R).
- The precharge switches are off while running and are left out.
- Every resistor is thermal at the corner's temperature, and the source at
  290 K. The 50 ohm load is the LNA's input, and its noise is not counted.
- The coil is L in series with w_c L / Q at the centre fc, as its model.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np
import scipy.linalg

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
PORT_OHM = 50.0
LOAD_FARAD = 1e-12
CELSIUS = 273.15


# Exponential integrals

def _series(z, coefficients):
    total = np.zeros_like(z)
    for coefficient in reversed(coefficients):
        total = total * z + coefficient
    return total


def phi1(z):
    """(exp(z) - 1) / z, exact near zero."""
    z = np.asarray(z, dtype=complex)
    small = np.abs(z) < 1e-2
    safe = np.where(small, 1.0, z)
    direct = np.expm1(safe) / safe
    near = _series(z, [1, 1 / 2, 1 / 6, 1 / 24, 1 / 120, 1 / 720])
    return np.where(small, near, direct)


def phi2(z):
    """(exp(z) - 1 - z) / z^2, exact near zero."""
    z = np.asarray(z, dtype=complex)
    small = np.abs(z) < 1e-1
    safe = np.where(small, 1.0, z)
    direct = (np.expm1(safe) - safe) / safe ** 2
    near = _series(z, [1 / 2, 1 / 6, 1 / 24, 1 / 120, 1 / 720, 1 / 5040, 1 / 40320, 1 / 362880])
    return np.where(small, near, direct)


# Network

class Network:
    """Nodes, elements and noise sources of a switched linear network."""

    def __init__(self):
        self.nodes = []
        self.capacitors = []
        self.resistors = []
        self.inductors = []
        self.switches = []
        self.source = None
        self.output = None

    def node(self, name):
        if name == "0":
            return -1
        if name not in self.nodes:
            self.nodes.append(name)
        return self.nodes.index(name)

    def capacitor(self, a, b, farad):
        if farad < 0:
            raise ValueError(f"negative capacitance {farad:g} F between {a} and {b}")
        self.capacitors.append((self.node(a), self.node(b), farad))

    def resistor(self, name, a, b, ohm, kelvin):
        if ohm <= 0:
            raise ValueError(f"resistor {name} of {ohm:g} ohm")
        self.resistors.append((name, self.node(a), self.node(b), ohm, kelvin))

    def inductor(self, name, a, b, henry, ohm, kelvin):
        if henry <= 0 or ohm < 0:
            raise ValueError(f"coil {name} of {henry:g} H and {ohm:g} ohm")
        self.inductors.append((name, self.node(a), self.node(b), henry, ohm, kelvin))

    def switch(self, name, a, b, kelvin):
        self.switches.append((name, self.node(a), self.node(b), kelvin))
        return len(self.switches) - 1

    def drive(self, node, ohm, kelvin=REFERENCE_KELVIN):
        self.source = (self.node(node), ohm, kelvin)

    def probe(self, node):
        self.output = self.node(node)

    # Stamp the matrices
    def matrices(self):
        if self.source is None or self.output is None:
            raise ValueError("the network needs a source and an output")
        nodes = len(self.nodes)
        size = nodes + len(self.inductors)
        storage = np.zeros((size, size))
        fixed = np.zeros((size, size))

        def stamp(matrix, a, b, value):
            for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if i >= 0 and j >= 0:
                    matrix[i, j] += sign * value

        def injection(a, b):
            vector = np.zeros(size)
            if a >= 0:
                vector[a] += 1
            if b >= 0:
                vector[b] -= 1
            return vector

        for a, b, farad in self.capacitors:
            stamp(storage, a, b, farad)

        # thermal noise of every fixed resistor as a current source beside it
        names, vectors, densities = [], [], []
        for name, a, b, ohm, kelvin in self.resistors:
            stamp(fixed, a, b, 1 / ohm)
            names.append(name)
            vectors.append(injection(a, b))
            densities.append(4 * BOLTZMANN * kelvin / ohm)

        # coil current from a to b, its series resistance as a noise voltage
        for index, (name, a, b, henry, ohm, kelvin) in enumerate(self.inductors):
            row = nodes + index
            storage[row, row] = henry
            fixed[row, row] = ohm
            for node, sign in ((a, 1), (b, -1)):
                if node >= 0:
                    fixed[node, row] += sign
                    fixed[row, node] -= sign
            vector = np.zeros(size)
            vector[row] = 1
            names.append(name)
            vectors.append(vector)
            densities.append(4 * BOLTZMANN * kelvin * ohm)

        # source EMF behind its resistance, and its noise at 290 K
        node, ohm, kelvin = self.source
        stamp(fixed, node, -1, 1 / ohm)
        drive = np.zeros(size)
        drive[node] = 1 / ohm
        names.insert(0, "source")
        vectors.insert(0, drive)
        densities.insert(0, 4 * BOLTZMANN * kelvin * ohm)

        # switches: conductance per sub-step, noise 4kT g
        switching = [injection(a, b) for _, a, b, _ in self.switches]
        return storage, fixed, names, np.array(vectors).T, np.array(densities), switching


# Periodic steady state

@dataclass
class Segment:
    start: float
    length: float
    rates: np.ndarray
    vectors: np.ndarray
    inverse: np.ndarray
    transition: np.ndarray
    inputs: np.ndarray
    conductances: np.ndarray


class Periodic:
    """One period of a switched network: S21 and output noise at any frequency."""

    def __init__(self, network, lengths, conductances):
        lengths = np.asarray(lengths, dtype=float)
        conductances = np.asarray(conductances, dtype=float).reshape(len(lengths), len(network.switches))
        if np.any(lengths <= 0):
            raise ValueError("every sub-step must have a positive length")
        if np.any(conductances < 0):
            raise ValueError("a switch conductance is negative")
        self.period = float(lengths.sum())
        storage, fixed, names, noise, densities, switching = network.matrices()
        self.noise_names = names
        self.noise_densities = densities
        self.switch_names = [name for name, *_ in network.switches]
        self.switch_kelvin = np.array([kelvin for *_, kelvin in network.switches])
        size = len(storage)

        # split the variables that hold no capacitance or inductance
        empty = np.all(storage == 0, axis=0) & np.all(storage == 0, axis=1)
        dynamic = np.flatnonzero(~empty)
        algebraic = np.flatnonzero(empty)
        if network.output not in dynamic:
            raise ValueError("the output node holds no capacitance")
        self.dynamic = dynamic
        output = np.zeros(len(dynamic))
        output[list(dynamic).index(network.output)] = 1
        self.output = output
        storage_inverse = np.linalg.inv(storage[np.ix_(dynamic, dynamic)])
        columns = np.column_stack([noise] + switching)

        self.segments = []
        start = 0.0
        for length, values in zip(lengths, conductances):
            total = fixed.copy()
            for vector, value in zip(switching, values):
                total += value * np.outer(vector, vector)

            # eliminate the algebraic nodes
            dd = total[np.ix_(dynamic, dynamic)]
            inputs = columns[dynamic]
            if len(algebraic):
                da = total[np.ix_(dynamic, algebraic)]
                aa = total[np.ix_(algebraic, algebraic)]
                ad = total[np.ix_(algebraic, dynamic)]
                dd = dd - da @ np.linalg.solve(aa, ad)
                inputs = inputs - da @ np.linalg.solve(aa, columns[algebraic])
            rates_matrix = -storage_inverse @ dd
            inputs = storage_inverse @ inputs

            rates, vectors = np.linalg.eig(rates_matrix)
            inverse = np.linalg.inv(vectors)
            if np.linalg.cond(vectors) > 1e10:
                raise ValueError("a sub-step's state matrix is close to defective")
            if np.max(rates.real) > 1e-6 * np.max(np.abs(rates)):
                raise ValueError("a sub-step's state matrix is unstable")
            transition = ((vectors * np.exp(rates * length)) @ inverse).real
            self.segments.append(Segment(start, length, rates, vectors, inverse, transition, inputs, values))
            start += length

        # one-period transition and the tail products
        tails = [np.eye(len(dynamic))]
        for segment in reversed(self.segments[1:]):
            tails.append(tails[-1] @ segment.transition)
        self.tails = np.array(tails[::-1])
        self.monodromy = self.tails[0] @ self.segments[0].transition
        self._stack()

    def _stack(self):
        self.starts = np.array([segment.start for segment in self.segments])
        self.lengths = np.array([segment.length for segment in self.segments])
        self.rates = np.array([segment.rates for segment in self.segments])
        self.vectors = np.array([segment.vectors for segment in self.segments])
        self.inverses = np.array([segment.inverse for segment in self.segments])
        self.source_modal = np.einsum("kij,kj->ki", self.inverses, np.array([s.inputs[:, 0] for s in self.segments]))
        self.output_modal = np.einsum("i,kij->kj", self.output, self.vectors)

    def _steady(self, frequencies):
        omega = 2 * math.pi * frequencies
        size = len(self.dynamic)
        lengths = self.lengths[None, :, None]
        exponents = self.rates[None, :, :] - 1j * omega[:, None, None]
        first = lengths * phi1(exponents * lengths)
        second = lengths ** 2 * phi2(exponents * lengths)

        # forcing of each sub-step, from its start to its end
        ends = np.exp(1j * omega[:, None] * (self.starts + self.lengths)[None, :])
        forcing = ends[:, :, None] * np.einsum("kij,fkj->fki", self.vectors, first * self.source_modal[None])

        # periodic start state
        accumulated = np.einsum("kij,fkj->fi", self.tails, forcing)
        turn = np.exp(1j * omega * self.period)[:, None, None] * np.eye(size)[None]
        state = np.linalg.solve(turn - self.monodromy[None], accumulated[..., None])[..., 0]
        return omega, first, second, forcing, state

    def gain(self, frequencies):
        """S21: twice the output's component at each input frequency over the EMF."""
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        omega, first, second, forcing, state = self._steady(frequencies)

        # Fourier component of the output over the period
        total = np.einsum("kn,fkn->f", self.output_modal * self.source_modal, second)
        for index, segment in enumerate(self.segments):
            modal = state @ segment.inverse.T
            phase = np.exp(-1j * omega * segment.start)
            total += phase * np.sum(self.output_modal[index] * first[:, index] * modal, axis=1)
            state = state @ segment.transition.T + forcing[:, index]
        return 2 * total / self.period

    def settling(self, frequency, tolerance_db, limit=100000):
        """Time from a discharged start until the output's component at the frequency stays within the tolerance.

        The error is the free response from minus the periodic state, taken
        over each whole period as the benches take their window.
        """
        frequencies = np.array([float(frequency)])
        omega, first, _, _, state = self._steady(frequencies)
        steady = abs(self.gain(frequencies)[0]) / 2
        bound = (10 ** (tolerance_db / 20) - 1) * steady

        # one period's component of a free response, as a row acting on the start state
        row = np.zeros(len(self.dynamic), dtype=complex)
        carried = np.eye(len(self.dynamic))
        for index, segment in enumerate(self.segments):
            phase = np.exp(-1j * omega[0] * segment.start)
            row += phase * ((self.output_modal[index] * first[0, index]) @ segment.inverse) @ carried
            carried = segment.transition @ carried
        row /= self.period

        # Split the error into Floquet modes, so the sum of their magnitudes
        # bounds every later period, and step it until that bound holds.
        multipliers, modes = np.linalg.eig(self.monodromy)
        weights = np.abs((row @ modes) * np.linalg.solve(modes, -state[0]))
        magnitudes = np.abs(multipliers)
        if np.any(weights[magnitudes >= 1] > 0):
            raise ValueError(f"the response at {frequency:g} Hz has a mode that does not decay")
        error = -state[0]
        last_bad = -1
        for count in range(limit):
            if abs(row @ error) > bound:
                last_bad = count
            if np.sum(weights * magnitudes ** count) <= bound:
                break
            error = self.monodromy @ error
        else:
            raise ValueError(f"the response at {frequency:g} Hz does not settle within {limit} periods")
        return (last_bad + 1) * self.period

    def noise(self, frequency):
        """Output noise density at one frequency, in V^2/Hz, for each source over every harmonic."""
        omega = 2 * math.pi * frequency
        size = len(self.dynamic)
        count = len(self.segments)

        # adjoint offset in each sub-step: a = (jw - A^T)^-1 c
        offsets = []
        for segment in self.segments:
            modal = segment.vectors.T @ self.output / (1j * omega - segment.rates)
            offsets.append(segment.inverse.T @ modal)

        def backward(end):
            values = [None] * (count + 1)
            values[count] = end
            for index in range(count - 1, -1, -1):
                segment = self.segments[index]
                decay = np.exp(-1j * omega * segment.length) * segment.transition.T
                values[index] = offsets[index] + decay @ (values[index + 1] - offsets[index])
            return values

        # periodic adjoint, p(0) = p(T)
        image = backward(np.zeros(size, dtype=complex))[0]
        turn = np.exp(-1j * omega * self.period) * self.monodromy.T
        start = np.linalg.solve(np.eye(size) - turn, image)
        values = backward(start)

        # integrate |p b|^2 over each sub-step, in the sub-step's eigenbasis
        fixed_count = len(self.noise_names)
        totals = np.zeros(fixed_count + len(self.switch_names))
        for index, segment in enumerate(self.segments):
            columns = segment.inputs
            constant = offsets[index] @ columns
            weights = (segment.vectors.T @ (values[index + 1] - offsets[index]))[:, None] * (segment.inverse @ columns)
            length = segment.length
            linear = length * phi1((segment.rates - 1j * omega) * length)
            pair = segment.rates[:, None] + np.conj(segment.rates)[None, :]
            square = length * phi1(pair * length)
            integral = (length * np.abs(constant) ** 2
                        + 2 * np.real(np.conj(constant) * (linear @ weights))
                        + np.real(np.einsum("ij,il,jl->l", square, weights, np.conj(weights))))
            density = np.concatenate([
                self.noise_densities,
                4 * BOLTZMANN * self.switch_kelvin * segment.conductances])
            totals += density * integral
        totals /= self.period
        names = self.noise_names + self.switch_names
        return dict(zip(names, totals))


# Filter parameters

@dataclass
class Edges:
    """Gate waveforms of one measured CLK4X frequency, as edges about their VDD/2 crossings."""
    clock: float
    rise_offsets: np.ndarray
    fall_offsets: np.ndarray
    rise_shapes: list
    fall_shapes: list

    def gate(self, index, time, period):
        quarter = period / 4
        rise_at = (index % 4) * quarter + self.rise_offsets[index]
        fall_at = (index % 4 + 1) * quarter + self.fall_offsets[index]
        rising = _wrap(time - rise_at, period)
        falling = _wrap(time - fall_at, period)
        rise_time, rise_value = self.rise_shapes[index]
        fall_time, fall_value = self.fall_shapes[index]
        return np.minimum(np.interp(rising, rise_time, rise_value), np.interp(falling, fall_time, fall_value))


def _wrap(time, period):
    return (time + period / 2) % period - period / 2


@dataclass
class Parameters:
    """Everything the model takes from the block simulations of one corner."""
    corner: str
    vdd: float
    celsius: float
    gate_volts: np.ndarray
    conductance: np.ndarray
    wire_drain: float
    wire_source: np.ndarray
    route_node: tuple
    route_baseband: tuple
    route_ground: tuple
    bank_node_farad: float
    bank_baseband_farad: np.ndarray
    cbb_farad: np.ndarray
    cbb_units: float
    dcblk_farad: float
    dcblk_units: float
    coil_henry: float
    coil_q: float
    wire_farad: dict
    feed_ohm: float
    bias_ohm: float
    tap_farad: float
    edges: list
    width: float = 1.0
    extra: dict = field(default_factory=dict)

    @property
    def kelvin(self):
        return self.celsius + CELSIUS

    def scaled(self, cbb_units=None, lcoil=None, dcblk_units=None, width=None):
        """The same corner with other passives or another switch width.

        A wider switch divides its conductance's inverse, its wires and its
        capacitances scale with it, and its drivers are taken to scale too, so
        the gate waveforms stay as measured.
        """
        changes = {}
        if cbb_units is not None:
            changes["cbb_farad"] = self.cbb_farad * cbb_units / self.cbb_units
            changes["cbb_units"] = cbb_units
        if lcoil is not None:
            changes["coil_henry"] = lcoil
        if dcblk_units is not None:
            changes["dcblk_farad"] = self.dcblk_farad * dcblk_units / self.dcblk_units
            changes["dcblk_units"] = dcblk_units
        if width is not None:
            ratio = width / self.width
            changes.update(
                width=width,
                conductance=self.conductance * ratio,
                wire_drain=self.wire_drain / ratio,
                wire_source=self.wire_source / ratio,
                bank_node_farad=self.bank_node_farad * ratio,
                bank_baseband_farad=self.bank_baseband_farad * ratio)
        return replace(self, **changes)

    def edges_at(self, fc):
        """Gate edges at a centre: the measured CLK4X frequency nearest 4 fc, offsets interpolated between."""
        clock = 4 * fc
        ordered = sorted(self.edges, key=lambda edges: edges.clock)
        nearest = min(ordered, key=lambda edges: abs(math.log(edges.clock / clock)))
        low, high = ordered[0], ordered[-1]
        if len(ordered) < 2 or clock <= low.clock or clock >= high.clock:
            return nearest
        share = (1 / clock - 1 / low.clock) / (1 / high.clock - 1 / low.clock)
        return replace(nearest,
                       rise_offsets=low.rise_offsets + share * (high.rise_offsets - low.rise_offsets),
                       fall_offsets=low.fall_offsets + share * (high.fall_offsets - low.fall_offsets))

    def switch_conductance(self, switch, volts):
        """Small-signal conductance of one switch, interpolated in log between measured gate voltages."""
        values = np.log(np.maximum(self.conductance[switch], 1e-15))
        return np.exp(np.interp(volts, self.gate_volts, values))


# Filter network

BANKS = ("A", "B")


def filter_network(parameters, fc):
    """The macro between its 50 ohm ports, both banks' switches left to the schedule."""
    kelvin = parameters.kelvin
    network = Network()
    network.drive("IN", PORT_OHM)
    network.probe("OUT")

    # ports, DC blocks and wire loads
    network.capacitor("IN", "0", parameters.wire_farad["in"])
    network.capacitor("IN", "A", parameters.dcblk_farad)
    network.capacitor("B", "OUT", parameters.dcblk_farad)
    network.capacitor("OUT", "0", parameters.wire_farad["out"] + LOAD_FARAD)
    network.resistor("load", "OUT", "0", PORT_OHM, 0.0)

    # coil with Q at the centre
    omega = 2 * math.pi * fc
    network.inductor("coil", "A", "B", parameters.coil_henry, omega * parameters.coil_henry / parameters.coil_q, kelvin)

    # bias feeds and the tap
    network.resistor("feed A", "A", "VB", parameters.feed_ohm, kelvin)
    network.resistor("feed B", "B", "VB", parameters.feed_ohm, kelvin)
    network.resistor("divider", "VB", "0", parameters.bias_ohm, kelvin)
    network.capacitor("VB", "0", parameters.tap_farad)

    # each bank: node route, drain strap, four switch paths, capacitors, ground return
    for bank in BANKS:
        node, drain, ground = bank, "D" + bank, "G" + bank
        network.capacitor(node, "0", parameters.wire_farad[bank.lower()])
        network.resistor(f"route {bank}", node, drain, parameters.route_node[BANKS.index(bank)] + parameters.wire_drain, kelvin)
        network.capacitor(drain, "0", parameters.bank_node_farad)
        for path in range(4):
            baseband = f"C{bank}{path + 1}"
            network.switch(f"switch {bank}{path + 1}", drain, baseband, kelvin)
            network.capacitor(baseband, ground, parameters.cbb_farad[path])
            network.capacitor(baseband, "0", parameters.bank_baseband_farad[path])
        network.resistor(f"ground {bank}", ground, "0", parameters.route_ground[BANKS.index(bank)], kelvin)
    return network


def path_series(parameters, bank, path):
    """Resistance in series with a switch: its source wires and the route to its capacitor."""
    return parameters.wire_source[path] + parameters.route_baseband[BANKS.index(bank)][path]


def schedule(parameters, fc, step=4e-12, points=4, tolerance=2e-3):
    """Sub-steps of one period and the path conductance of each switch in each.

    The gates are sampled at `points` instants inside each sub-step of length
    `step`, and each path takes the mean conductance there. Neighbouring
    sub-steps whose paths all agree within `tolerance` are merged.
    """
    period = 1 / fc
    count = max(int(math.ceil(period / step)), 16)
    edges = parameters.edges_at(fc)
    boundaries = np.linspace(0, period, count + 1)
    inside = (np.arange(points) + 0.5) / points
    times = boundaries[:-1, None] + np.diff(boundaries)[:, None] * inside[None, :]
    columns = []
    for bank_index, bank in enumerate(BANKS):
        for path in range(4):
            volts = edges.gate(4 * bank_index + path, times, period) if len(edges.rise_shapes) == 8 \
                else edges.gate(path, times, period)
            switch = parameters.switch_conductance(path, volts).mean(axis=1)
            series = path_series(parameters, bank, path)
            columns.append(switch / (1 + switch * series))
    conductances = np.column_stack(columns)

    # merge sub-steps whose conductances agree
    lengths, values = [], []
    floor = 1e-6
    for length, row in zip(np.diff(boundaries), conductances):
        if values:
            last = values[-1]
            if np.all(np.abs(row - last) <= tolerance * np.maximum(row, last) + floor):
                merged = lengths[-1] + length
                values[-1] = (last * lengths[-1] + row * length) / merged
                lengths[-1] = merged
                continue
        lengths.append(length)
        values.append(row.copy())
    return np.array(lengths), np.array(values)


def model(parameters, fc, **options):
    """The filter at one centre fc, ready for S21 and noise at any frequency."""
    lengths, conductances = schedule(parameters, fc, **options)
    return Periodic(filter_network(parameters, fc), lengths, conductances)


# Saved parameters

def save_parameters(parameters, path):
    """Write a corner's parameters as JSON, so sweeps can run the model without the block decks."""
    import json

    def plain(value):
        if isinstance(value, np.ndarray):
            return value.tolist()
        if isinstance(value, (tuple, list)):
            return [plain(item) for item in value]
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, Edges):
            return {"clock": value.clock, "rise_offsets": plain(value.rise_offsets),
                    "fall_offsets": plain(value.fall_offsets),
                    "rise_shapes": plain(value.rise_shapes), "fall_shapes": plain(value.fall_shapes)}
        if isinstance(value, (np.floating, np.integer)):
            return value.item()
        return value

    fields = {name: plain(getattr(parameters, name)) for name in parameters.__dataclass_fields__}
    with open(path, "w") as stream:
        json.dump(fields, stream)


def load_parameters(path):
    import json

    with open(path) as stream:
        fields = json.load(stream)
    missing = [name for name in Parameters.__dataclass_fields__ if name not in fields and name not in ("width", "extra")]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    arrays = ("gate_volts", "conductance", "wire_source", "bank_baseband_farad", "cbb_farad")
    for name in arrays:
        fields[name] = np.array(fields[name], dtype=float)
    fields["route_node"] = tuple(fields["route_node"])
    fields["route_ground"] = tuple(fields["route_ground"])
    fields["route_baseband"] = tuple(np.array(item, dtype=float) for item in fields["route_baseband"])
    fields["edges"] = [Edges(item["clock"], np.array(item["rise_offsets"]), np.array(item["fall_offsets"]),
                             [tuple(np.array(part) for part in shape) for shape in item["rise_shapes"]],
                             [tuple(np.array(part) for part in shape) for shape in item["fall_shapes"]])
                       for item in fields["edges"]]
    return Parameters(**fields)
