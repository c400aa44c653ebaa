# LPTV model against closed forms

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lptv  # noqa: E402

SINC2 = (math.sin(math.pi / 4) / (math.pi / 4)) ** 2
KT0 = lptv.BOLTZMANN * lptv.REFERENCE_KELVIN


def source_node(farad):
    """A 50 ohm source into node X, probed there, with farad to ground."""
    network = lptv.Network()
    network.drive("X", 50)
    network.probe("X")
    network.capacitor("X", "0", farad)
    return network


def shunt_bank(ohm, farad, fc, duty=None, output_farad=1e-15):
    """A 50 ohm source into one node with a four-path switched-capacitor bank, output at that node."""
    network = source_node(output_farad)
    for path in range(4):
        network.switch(f"switch {path}", "X", f"C{path}", lptv.REFERENCE_KELVIN)
        network.capacitor(f"C{path}", "0", farad)
    period = 1 / fc
    if duty is None:
        lengths = [period / 4] * 4
        conductances = np.eye(4) / ohm + 1e-12
    else:
        # each path on for duty of its quarter, all off in the rest
        lengths = [period / 4 * duty, period / 4 * (1 - duty)] * 4
        conductances = np.zeros((8, 4)) + 1e-12
        for path in range(4):
            conductances[2 * path, path] = 1 / ohm
    return lptv.Periodic(network, lengths, conductances)


# switched networks that are time-invariant

def test_path_always_on_is_the_rc_network():
    print("one path always on, 5 ohm into 100 pF, 1 pF at the node")
    network = source_node(1e-12)
    network.switch("switch", "X", "C", 300.0)
    network.capacitor("C", "0", 100e-12)
    periodic = lptv.Periodic(network, [1e-9, 2e-9, 0.5e-9], [[0.2], [0.2], [0.2]])
    frequencies = np.array([10e6, 100e6, 333e6])
    omega = 2 * math.pi * frequencies
    admittance = 1j * omega * 1e-12 + 1 / (5 + 1 / (1j * omega * 100e-12))
    expected = 2 * (1 / 50) / (1 / 50 + admittance)
    assert np.allclose(periodic.gain(frequencies), expected, rtol=1e-9, atol=0)


def test_path_always_on_noise_is_nyquist():
    print("one path always on at 290 K: output noise equals 4kT Re(Z) at the node")
    network = source_node(1e-12)
    network.switch("switch", "X", "C", lptv.REFERENCE_KELVIN)
    network.capacitor("C", "0", 100e-12)
    periodic = lptv.Periodic(network, [1e-9, 2e-9], [[0.2], [0.2]])
    frequency = 60e6
    omega = 2 * math.pi * frequency
    impedance = 1 / (1 / 50 + 1j * omega * 1e-12 + 1 / (5 + 1 / (1j * omega * 100e-12)))
    densities = periodic.noise(frequency)
    assert sum(densities.values()) == pytest.approx(4 * KT0 * impedance.real, rel=1e-9)
    assert densities["source"] == pytest.approx(4 * KT0 * 50 * abs(periodic.gain([frequency])[0] / 2) ** 2, rel=1e-9)


def test_node_without_capacitance_is_eliminated():
    print("a resistive midpoint with no capacitance: the reduced network equals its AC solution")
    network = source_node(2e-12)
    network.resistor("upper", "X", "M", 20, 300.0)
    network.resistor("lower", "M", "0", 80, 300.0)
    network.switch("switch", "M", "C", 300.0)
    network.capacitor("C", "0", 30e-12)
    periodic = lptv.Periodic(network, [1e-9, 1e-9], [[0.1], [0.1]])
    frequencies = np.array([30e6, 300e6])
    expected = [static_gain(network, [0.1], frequency) for frequency in frequencies]
    assert np.allclose(periodic.gain(frequencies), expected, rtol=1e-9, atol=0)


def test_series_resistor_noise_factor():
    print("series 30 ohm between 50 ohm ports, load noiseless: F = 1 + 30/50")
    network = lptv.Network()
    network.drive("IN", 50)
    network.probe("OUT")
    network.capacitor("IN", "0", 1e-15)
    network.capacitor("OUT", "0", 1e-15)
    network.resistor("series", "IN", "OUT", 30, lptv.REFERENCE_KELVIN)
    network.resistor("load", "OUT", "0", 50, 0.0)
    network.switch("unused", "OUT", "0", lptv.REFERENCE_KELVIN)
    periodic = lptv.Periodic(network, [1e-9], [[0.0]])
    densities = periodic.noise(1e6)
    factor = sum(densities.values()) / densities["source"]
    assert factor == pytest.approx(1.6, rel=1e-6)
    assert abs(periodic.gain([1e6])[0]) == pytest.approx(2 * 50 / 130, rel=1e-6)


def test_one_path_full_duty_is_the_static_filter():
    print("N = 1 at 100 % duty: the filter network against its own AC solution")
    parameters = lumped_parameters()
    network = lptv.filter_network(parameters, 200e6)
    lengths = [1e-9, 1e-9, 3e-9]
    on = np.full(len(network.switches), 1e-12)
    on[[0, 4]] = 0.25
    periodic = lptv.Periodic(network, lengths, [on] * 3)
    frequencies = np.array([150e6, 200e6, 260e6])
    expected = [static_gain(network, on, frequency) for frequency in frequencies]
    assert np.allclose(periodic.gain(frequencies), expected, rtol=1e-8, atol=0)


# four-path bank with ideal switches

def test_four_path_centre_gain_is_sinc_squared():
    print("ideal four-path bank at fc: S21/2 = sinc^2(pi/4) = 0.8106, no phase")
    periodic = shunt_bank(1e-3, 1e-9, 100e6)
    half = periodic.gain([100e6])[0] / 2
    assert abs(half) == pytest.approx(SINC2, rel=2e-3)
    assert abs(np.angle(half)) < 0.01


@pytest.mark.parametrize("side", [-1, 1])
def test_four_path_band_edge(side):
    print(f"ideal four-path bank at fc {'+' if side > 0 else '-'} 1/(2 pi N Rs C): 3 dB down, phase {-45 * side} degrees")
    capacitor = 1e-9
    offset = 1 / (2 * math.pi * 4 * 50 * capacitor)
    periodic = shunt_bank(1e-3, capacitor, 100e6)
    half = periodic.gain([100e6 + side * offset])[0] / 2
    assert abs(half) == pytest.approx(SINC2 / math.sqrt(2), rel=0.02)
    assert math.degrees(np.angle(half)) == pytest.approx(-45 * side, abs=1.0)


def test_four_path_noise_figure():
    print("ideal four-path bank at fc: F = 1 / sinc^2(pi/4), 0.912 dB, from the folded source noise")
    periodic = shunt_bank(1e-3, 1e-9, 100e6)
    densities = periodic.noise(100e6)
    principal = 4 * KT0 * 50 * abs(periodic.gain([100e6])[0] / 2) ** 2
    factor = sum(densities.values()) / principal
    assert 10 * math.log10(factor) == pytest.approx(10 * math.log10(1 / SINC2), abs=0.01)


@pytest.mark.parametrize("duty", [0.8, 0.6])
def test_gaps_pass_the_source_far_from_fc(duty):
    print(f"paths on for {duty:.0%} of their quarter: at 1.5 fc the node follows the source in the gaps, "
          f"so S21/2 is {1 - duty:.1f}")
    gapped = abs(shunt_bank(1e-3, 1e-9, 100e6, duty=duty).gain([150e6])[0]) / 2
    full = abs(shunt_bank(1e-3, 1e-9, 100e6).gain([150e6])[0]) / 2
    assert gapped == pytest.approx(1 - duty, rel=0.02)
    assert full < 0.03


def test_settling_follows_the_baseband_pole():
    print("ideal four-path bank from a discharged start: within 0.05 dB after about 5.2 N Rs C")
    capacitor = 200e-12
    periodic = shunt_bank(1e-3, capacitor, 100e6)
    settling = periodic.settling(100e6, 0.05)
    expected = 4 * 50 * capacitor * math.log(1 / (10 ** (0.05 / 20) - 1))
    assert settling == pytest.approx(expected, rel=0.1)


# refusals

def test_negative_length_is_refused():
    network = source_node(1e-12)
    network.switch("switch", "X", "0", 300.0)
    with pytest.raises(ValueError, match="positive"):
        lptv.Periodic(network, [1e-9, -1e-9], [[1.0], [1.0]])


def test_output_without_capacitance_is_refused():
    network = lptv.Network()
    network.drive("X", 50)
    network.probe("Y")
    network.capacitor("X", "0", 1e-12)
    network.resistor("r", "X", "Y", 10, 300.0)
    network.resistor("s", "Y", "0", 10, 300.0)
    network.switch("switch", "X", "0", 300.0)
    with pytest.raises(ValueError, match="output"):
        lptv.Periodic(network, [1e-9], [[0.1]])


# helpers

def lumped_parameters():
    volts = np.linspace(0, 2, 21)
    return lptv.Parameters(
        corner="test", vdd=1.8, celsius=27.0, gate_volts=volts,
        conductance=np.tile(np.clip(volts - 0.9, 1e-9, None) * 0.28, (4, 1)),
        wire_drain=0.3, wire_source=np.full(4, 0.25), route_node=(0.14, 0.14),
        route_baseband=(np.full(4, 0.28), np.full(4, 0.28)), route_ground=(0.19, 0.19),
        bank_node_farad=1.4e-12, bank_baseband_farad=np.full(4, 0.6e-12), cbb_farad=np.full(4, 240e-12),
        cbb_units=132, dcblk_farad=60e-12, dcblk_units=33, coil_henry=25e-9, coil_q=8.0,
        wire_farad={"in": 0.41e-12, "out": 0.41e-12, "a": 0.2e-12, "b": 0.2e-12},
        feed_ohm=50e3, bias_ohm=222e3, tap_farad=9.9e-12, edges=[])


def static_gain(network, conductances, frequency):
    # nodal admittance of the same network at one frequency, coil as an impedance branch
    omega = 2 * math.pi * frequency
    size = len(network.nodes)
    matrix = np.zeros((size, size), dtype=complex)

    def stamp(a, b, value):
        for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i >= 0 and j >= 0:
                matrix[i, j] += sign * value

    for a, b, farad in network.capacitors:
        stamp(a, b, 1j * omega * farad)
    for _, a, b, ohm, _ in network.resistors:
        stamp(a, b, 1 / ohm)
    for _, a, b, henry, ohm, _ in network.inductors:
        stamp(a, b, 1 / (ohm + 1j * omega * henry))
    for (_, a, b, _), value in zip(network.switches, conductances):
        stamp(a, b, value)
    node, ohm, _ = network.source
    stamp(node, -1, 1 / ohm)
    current = np.zeros(size, dtype=complex)
    current[node] = 1 / ohm
    return 2 * np.linalg.solve(matrix, current)[network.output]
