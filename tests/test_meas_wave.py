# Waveform reader and tone arithmetic

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import wave  # noqa: E402
from meas.wave import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "meas"


def uneven(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * (0.3 + 1.4 * rng.random(int(2 * stop / step)))
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def write_text(folder, text):
    path = folder / "table.txt"
    path.write_text(text)
    return path


# reader on a real ngspice table

def test_reads_ngspice_wrdata():
    print("reading the ngspice wrdata sample")
    time, columns = wave.read(CASES / "rc_wrdata.txt", ["vemf", "vout"])
    assert time.size == 108
    assert time[0] == 0 and time[-1] == pytest.approx(20e-9)
    assert np.all(np.diff(time) > 0)
    assert columns["vemf"][1] == pytest.approx(1.25663673e-03)
    assert columns["vout"][-1] == pytest.approx(-4.50697219e-01)


def test_round_trip(tmp_path):
    print("writing and reading a table")
    time = uneven(1e-6, 1e-8)
    path = tmp_path / "out.txt"
    wave.write(path, time, {"vout": np.sin(time * 1e7), "idd": -time})
    read_time, columns = wave.read(path, ["idd", "vout"])
    assert np.array_equal(read_time, time)
    assert np.array_equal(columns["idd"], -time)


# reader refusals

GOOD = " time vout\n 0 1\n 1e-9 2\n 2e-9 3\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" 0 1\n 1e-9 2\n 2e-9 3\n", "no header"),
    (" t vout\n 0 1\n 1e-9 2\n", "not 'time'"),
    (" time vout vout\n 0 1 1\n 1e-9 2 2\n", "twice"),
    (" time vout\n 0 1\n 1e-9 2 5\n 2e-9 3\n", "line 3 has 3 fields"),
    (" time vout\n 0 1\n 1e-9\n 2e-9 3\n", "line 3 has 1 fields"),
    (" time vout\n 0 1\n 1e-9 abc\n 2e-9 3\n", "line 3 has a field that is not a number"),
    (" time vout\n 0 1\n 1e-9 nan\n 2e-9 3\n", "line 3 holds a value that is not finite"),
    (" time vout\n 0 1\n 2e-9 2\n 1e-9 3\n", "time does not increase at line 4"),
    (" time vout\n 0 1\n 0 2\n", "time does not increase at line 3"),
    (" time vout\n 0 1\n", "1 data rows, at least 2"),
    (" time vout\n", "0 data rows"),
    (" time vemf\n 0 1\n 1e-9 2\n", "no column 'vout'"),
])
def test_refuses(tmp_path, text, message):
    print(f"refusing a table: {message}")
    with pytest.raises(MeasError, match=message):
        wave.read(write_text(tmp_path, text), ["vout"])


def test_refuses_missing_file(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        wave.read(tmp_path / "none.txt", ["vout"])


def test_accepts_good_table(tmp_path):
    time, columns = wave.read(write_text(tmp_path, GOOD), ["VOUT"])
    assert list(columns["VOUT"]) == [1, 2, 3]


# tone on uneven steps

def test_tone_amplitude_and_phase():
    print("tone of a known sine on uneven steps")
    fc = 100e6
    time = uneven(200e-9, 10e-12)
    signal = 0.3 + 0.25 * np.cos(2 * math.pi * fc * time + 0.7) + 0.4 * np.sin(2 * math.pi * 2.5 * fc * time)
    value = wave.tone(time, signal, fc, [time[-1] - 100e-9, time[-1]])[0]
    assert abs(value) == pytest.approx(0.25, rel=1e-4)
    assert np.angle(value * np.exp(-0.7j)) == pytest.approx(0, abs=1e-4)


def test_tone_per_period():
    print("tone over each period of a stepped envelope")
    fc = 100e6
    period = 1 / fc
    edges = 3.3e-9 + period * np.arange(11)
    time = np.union1d(uneven(115e-9, 20e-12, seed=3), edges)
    index = np.clip(np.floor((time - edges[0]) / period), 0, 9)
    signal = (1 + index) * np.sin(2 * math.pi * fc * (time - edges[0]))
    envelope = np.abs(wave.tone(time, signal, fc, edges))
    assert envelope == pytest.approx(np.arange(1, 11), rel=1e-4)


def test_whole_periods():
    assert wave.whole_periods(200e-9, 50e6)
    assert wave.whole_periods(200e-9 * (1 + 5e-7), 150e6)
    assert not wave.whole_periods(199e-9, 150e6)
    assert not wave.whole_periods(1e-9, 100e6)


# exact sums over a window

def test_mean_product_and_refine():
    time = np.array([0, 1, 3, 4.0])
    first = np.array([0, 2, 2, 0.0])
    assert wave.mean_product(time, first, first) == pytest.approx((2 * 4 / 3 + 8) / 4)
    points, low, high = wave.refine(np.array([0, 1.0]), np.array([0, 1.0]), np.array([1, 0.0]))
    assert wave.mean(points, np.minimum(low, high)) == pytest.approx(0.25)
    points, values = wave.cut(time, first, 0.5, 3.5)
    assert list(points) == [0.5, 1, 3, 3.5]
    assert list(values) == [1, 2, 2, 1]


def test_crossings():
    time = np.array([0, 1, 2, 3, 4.0])
    signal = np.array([0, 2, 2, 0, 2.0])
    assert list(wave.crossings(time, signal, 1, rising=True)) == [0.5, 3.5]
    assert list(wave.crossings(time, signal, 1, rising=False)) == [2.5]
