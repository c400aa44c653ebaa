# Model bench: block results, figures and the agreement's window

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import wave  # noqa: E402
from model import agree, band_sweep, blocks, figures, lptv, offcentre  # noqa: E402
from model.blocks import BlockError  # noqa: E402

from test_lptv import lumped_parameters, shunt_bank  # noqa: E402


# top level and ngspice output

def test_spice_numbers():
    print("SPICE suffixes: 25.25n, 0.41p, 1meg, 50k")
    assert blocks.spice_number("25.25n") == pytest.approx(25.25e-9)
    assert blocks.spice_number("0.41p") == pytest.approx(0.41e-12)
    assert blocks.spice_number("1meg") == pytest.approx(1e6)
    assert blocks.spice_number("50k") == pytest.approx(50e3)
    with pytest.raises(BlockError):
        blocks.spice_number("{lcoil}")


def test_top_level_of_the_macro():
    print("the top level gives lcoil, cbb_units, every route resistor and wire load")
    params, resistors, capacitors = blocks.top_level()
    assert params["lcoil"] > 1e-9 and params["cbb_units"] >= 1
    for name in ("RA1", "RB1", "RGA", "RGB", "RA11", "RB14"):
        assert name in resistors
    assert capacitors["CWIN"] == pytest.approx(0.41e-12)
    deck = blocks.routes(resistors)
    assert "RRA1 route_ra1 0 sky130_fd_pr__res_generic_m5 w=20 l=100" in deck
    assert "IRA1 0 route_ra1 1m" in deck


def test_top_level_without_the_macro_fails(tmp_path):
    print("a top level without the macro's subcircuit is refused")
    path = tmp_path / "top.spice"
    path.write_text(".param lcoil=25n cbb_units=132\n.subckt other A B\nR1 A B 1\n.ends other\n")
    with pytest.raises(BlockError, match="meinpathfilter"):
        blocks.top_level(path)


def test_printed_values():
    print("name = value lines, complex values by their real part, other lines ignored")
    text = "ron1 = 4.57e+00\nc_a_off = 1.32e-12,0.0e+00\nNote: something = else\nfeed_ohm = 5.1e4\n"
    values = blocks.printed(text)
    assert values == {"ron1": 4.57, "c_a_off": 1.32e-12, "feed_ohm": 5.1e4}
    with pytest.raises(BlockError, match="printed no ron2"):
        blocks.need(values, "ron2", "deck")
    with pytest.raises(BlockError, match="not positive"):
        blocks.positive({"ron1": -1.0}, "ron1", "deck")


def test_table_refuses_garbled_input(tmp_path):
    print("a sweep table that is missing, garbled or short of a column is refused")
    path = tmp_path / "conductance.txt"
    with pytest.raises(BlockError, match="missing"):
        blocks.table(path, ["gate"])
    path.write_text(" v-sweep gate g1\n 0 0 1e-12\n 0.01 0.01 x\n")
    with pytest.raises(BlockError, match="not a number"):
        blocks.table(path, ["gate", "g1"])
    path.write_text(" v-sweep gate g1\n 0 0 1e-12\n 0.01 0.01 2e-12\n")
    assert blocks.table(path, ["gate", "g1"])["g1"][1] == 2e-12
    with pytest.raises(BlockError, match="no column g2"):
        blocks.table(path, ["gate", "g2"])


# gate records

def gate_record(path, clock, delays, vdd=1.8, overlap=-30e-12, edge=100e-12, stop=None):
    """Eight gates as trapezoids: phase k rises delays[k] after the k-th CLK4X edge and falls one period later."""
    quarter = 1 / clock
    stop = stop or 14 * quarter
    time = np.arange(0, stop, 2e-12)
    start = 2 * quarter
    phase = (time - start) % quarter
    rising = np.clip(phase / 50e-12, 0, 1)
    falling = np.clip(1 - (phase - quarter / 2) / 50e-12, 0, 1)
    columns = {"clk4x": vdd * np.where(phase < quarter / 2, rising, falling)}
    for index in range(8):
        phase = index % 4
        signal = np.zeros_like(time)
        for cycle in range(-1, 5):
            rise = start + (phase + 4 * cycle) * quarter + delays[phase]
            fall = rise + quarter + overlap
            up = np.clip((time - rise) / edge + 0.5, 0, 1)
            down = np.clip((time - fall) / edge + 0.5, 0, 1)
            signal += vdd * (up - down)
        columns[f"g{index + 1}"] = np.clip(signal, 0, vdd)
    wave.write(path, time, columns)


def test_edges_give_offsets_about_the_clock(tmp_path):
    print("gates 0, 3, 1 and 2 ps after their clock edges, each 30 ps short of its quarter")
    path = tmp_path / "gates.txt"
    gate_record(path, 1.28e9, [0, 3e-12, 1e-12, 2e-12])
    edges = blocks.edges(path, 1.8)
    assert edges.clock == pytest.approx(1.28e9, rel=1e-4)
    assert edges.rise_offsets[:4] * 1e12 == pytest.approx([0, 3, 1, 2], abs=0.1)
    assert edges.fall_offsets[:4] * 1e12 == pytest.approx([-30, -27, -29, -28], abs=0.1)
    period = 4 / edges.clock
    assert edges.gate(1, np.array([period / 4 + 3e-12]), period)[0] == pytest.approx(0.9, abs=0.01)
    assert edges.gate(1, np.array([period * 3 / 8]), period)[0] == pytest.approx(1.8, abs=0.01)
    assert edges.gate(1, np.array([0.0]), period)[0] == pytest.approx(0.0, abs=0.01)


def test_edges_refuse_a_short_record(tmp_path):
    print("a gate record shorter than a whole period after the start is refused")
    path = tmp_path / "gates.txt"
    gate_record(path, 1.28e9, [0, 0, 0, 0], stop=4 / 1.28e9)
    with pytest.raises(BlockError):
        blocks.edges(path, 1.8)


# figures

def test_band_of_an_ideal_bank():
    print("ideal four-path bank of 1 nF: 3 dB width 2/(2 pi N Rs C) = 1.59 MHz, peak at fc")
    periodic = shunt_bank(1e-3, 1e-9, 100e6)
    band = figures.band(periodic, 100e6, step=0.1e6, reach=3e6)
    assert band["bw_mhz"] == pytest.approx(2 / (2 * math.pi * 4 * 50 * 1e-9) / 1e6, rel=0.03)
    assert abs(band["peak_offset_mhz"]) < 0.02
    assert not band["bounded"]


class Resonance:
    """A single-pole band-pass response with a known centre and 3 dB width."""

    def __init__(self, centre, width):
        self.centre, self.width = centre, width

    def gain(self, frequencies):
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        return 0.7 / (1 + 2j * (frequencies - self.centre) / self.width)


@pytest.mark.parametrize("offset", [20e6, -20e6])
def test_band_finds_a_peak_far_from_fc(offset):
    print(f"a band 60 MHz wide at half power (59.86 MHz at 3 dB) whose peak lies {offset / 1e6:+.0f} MHz from fc: width and offset found")
    band = figures.band(Resonance(320e6 + offset, 60e6), 320e6)
    assert band["bw_mhz"] == pytest.approx(60 * math.sqrt(10 ** 0.3 - 1), rel=1e-4)
    assert band["peak_offset_mhz"] == pytest.approx(offset / 1e6, abs=0.01)
    assert not band["bounded"]


def test_band_beyond_the_search_is_a_lower_bound():
    print("a band wider than 0.9 fc is given as the search span and marked bounded")
    band = figures.band(Resonance(100e6, 200e6), 100e6)
    assert band["bounded"]
    assert band["bw_mhz"] == pytest.approx(90, abs=0.5)


def test_centre_figures_of_an_ideal_bank():
    print("ideal four-path bank: loss 20 log(1/(2 sinc^2)) at fc, and positive rejection on both sides")
    periodic = shunt_bank(1e-3, 1e-9, 100e6)
    values = figures.centre(periodic, 100e6)
    sinc2 = (math.sin(math.pi / 4) / (math.pi / 4)) ** 2
    assert values["il_db"] == pytest.approx(-20 * math.log10(2 * sinc2), abs=0.02)
    assert values["rej_lo_db"] > 20 and values["rej_hi_db"] > 20


def test_noise_figure_of_an_ideal_bank():
    print("ideal four-path bank: NF 0.91 dB, the folded source noise its only added share")
    periodic = shunt_bank(1e-3, 1e-9, 100e6)
    nf, shares = figures.noise_figure(periodic, 100e6)
    assert nf == pytest.approx(0.912, abs=0.01)
    assert shares["source_folded"] == pytest.approx(1 - 10 ** (-0.0912), abs=0.005)


def linear_edges():
    """Eight gates at 1.28 GHz with 200 ps linear edges to 1.8 V, each falling 20 ps early."""
    ramp = np.linspace(-100e-12, 100e-12, 201)
    rise = (ramp, np.clip((ramp + 100e-12) / 200e-12 * 1.8, 0, 1.8))
    fall = (ramp, np.clip((100e-12 - ramp) / 200e-12 * 1.8, 0, 1.8))
    return [lptv.Edges(1.28e9, np.zeros(8), np.full(8, -20e-12), [rise] * 8, [fall] * 8)]


def test_filter_model_lands_in_its_band():
    print("lumped filter with a 240 pF bank and linear gates: a band of a few MHz near fc")
    parameters = lumped_parameters()
    parameters.edges = linear_edges()
    filter_model = lptv.model(parameters, 320e6)
    band = figures.band(filter_model, 320e6)
    assert 2 < band["bw_mhz"] < 15
    assert abs(band["peak_offset_mhz"]) < 3
    assert 1 < figures.centre(filter_model, 320e6)["il_db"] < 6


def test_parameters_survive_a_save(tmp_path):
    print("parameters saved as JSON load back to the same S21")
    parameters = lumped_parameters()
    parameters.edges = linear_edges()
    path = tmp_path / "parameters.json"
    lptv.save_parameters(parameters, path)
    loaded = lptv.load_parameters(path)
    first = lptv.model(parameters, 320e6).gain([318e6, 320e6])
    second = lptv.model(loaded, 320e6).gain([318e6, 320e6])
    assert np.allclose(first, second, rtol=1e-12)
    path.write_text("{}")
    with pytest.raises(ValueError, match="no "):
        lptv.load_parameters(path)


def test_scaled_width_divides_resistance_and_multiplies_capacitance():
    print("a switch 1.2 times as wide: conductance and capacitance times 1.2, wires over 1.2")
    parameters = lumped_parameters()
    wider = parameters.scaled(width=1.2)
    assert np.allclose(wider.conductance, parameters.conductance * 1.2)
    assert wider.wire_drain == pytest.approx(parameters.wire_drain / 1.2)
    assert wider.bank_node_farad == pytest.approx(parameters.bank_node_farad * 1.2)
    smaller = parameters.scaled(cbb_units=66, dcblk_units=66)
    assert np.allclose(smaller.cbb_farad, parameters.cbb_farad / 2)
    assert smaller.dcblk_farad == pytest.approx(parameters.dcblk_farad * 2)


# sweeps

def test_interpolated_width():
    print("seven review points of 320 MHz at tt give about 6.26 MHz, as the design review reads them")
    assert offcentre.interpolated_width([-11.1, -7.2, -2.9, -0.2, -2.6, -6.4]) == pytest.approx(6.256, abs=0.01)
    assert math.isnan(offcentre.interpolated_width([-1, -1, -1, -1, -1, -1]))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_corners(order):
    print("the worst of two corners is the lower band and rejection and the higher loss, in either order")
    low = dict.fromkeys(band_sweep.FIGURES, 5.0)
    high = dict.fromkeys(band_sweep.FIGURES, 20.0)
    combined = band_sweep.worst([low, high][::order])
    assert combined["bw100_mhz"] == 5.0 and combined["rej_320_hi_db"] == 5.0
    assert combined["il_100_db"] == 20.0
    assert not band_sweep.meets(combined)


# agreement window

def agreement_record(path, loss_db, start=60e-9, stop=420e-9, fc=100e6):
    time = np.arange(0, stop, 50e-12)
    time = np.append(time[time < stop], stop)
    gain = 10 ** (-loss_db / 20) / 2
    columns = {
        "vemf": 0.06 * np.sin(2 * math.pi * fc * time + 0.3),
        "vout": 0.3 + 0.06 * gain * np.sin(2 * math.pi * fc * time - 0.4),
        "gate": 1.8 * ((time > start) & ((time - start) % (1 / fc) < 0.25 / fc)),
    }
    wave.write(path, time, columns)


def test_transistor_loss_over_a_settled_window(tmp_path):
    print("a record with 2.7 dB of loss, switches from 60 ns: 2.7 dB read, margin as set")
    path = tmp_path / "agree100.txt"
    agreement_record(path, 2.7)
    loss, margin = agree.transistor_loss(path, 100e6, 300e-9)
    assert loss == pytest.approx(2.7, abs=1e-3)
    assert margin == pytest.approx(420e-9 - agree.WINDOW_PERIODS * 10e-9 - 60e-9 - 300e-9, abs=0.1e-9)


def test_transistor_loss_refuses_an_unsettled_window(tmp_path):
    print("a window that starts before the model's settling time is refused")
    path = tmp_path / "agree100.txt"
    agreement_record(path, 2.7)
    with pytest.raises(BlockError, match="settling"):
        agree.transistor_loss(path, 100e6, 400e-9)


def test_transistor_loss_refuses_a_missing_record(tmp_path):
    print("a missing record is refused")
    with pytest.raises(Exception, match="missing"):
        agree.transistor_loss(tmp_path / "agree100.txt", 100e6, 300e-9)
