# Wake-up time figures

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import report, wake, wave  # noqa: E402

FC = 100e6
PERIOD = 1 / FC
ENABLE = 50.37e-9


def uneven(stop, step, seed=2):
    rng = np.random.default_rng(seed)
    steps = step * (0.3 + 1.4 * rng.random(int(2 * stop / step)))
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def write_wake(folder, envelope, name="wake.txt", ready=()):
    # Step the envelope at zero crossings of the tone, one value for each period after enable.
    edges = ENABLE + PERIOD * np.arange(len(envelope) + 1)
    time = np.union1d(uneven(edges[-1], 25e-12), edges)
    index = np.floor((time - ENABLE) / PERIOD + 1e-9).astype(int)
    amplitude = np.where(time < ENABLE, 0.0, np.asarray(envelope)[np.clip(index, 0, len(envelope) - 1)])
    vout = 0.01 + amplitude * np.sin(2 * math.pi * FC * (time - ENABLE))

    # Toggle READY with 100 ps ramps at the given times after enable
    level = np.zeros_like(time)
    for count, toggle in enumerate(ready):
        ramp = np.clip((time - ENABLE - toggle) / 100e-12 + 0.5, 0, 1)
        level = ramp if count % 2 == 0 else level * (1 - ramp)
    columns = {"vout": vout, "vdd": np.full_like(time, 1.8)}
    if ready:
        columns["ready"] = 1.8 * level
    wave.write(folder / name, time, columns)


def run_module(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "meas.wake", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def measure_all(monkeypatch, capsys, folder, *args):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    earlier = capsys.readouterr().out
    status = report.run("meas.wake", wake.main, list(args))
    captured = capsys.readouterr()
    print(earlier + captured.out, end="")
    assert status == 0, captured.err
    lines = captured.out.splitlines()
    assert lines[0].startswith("reading") and "=" not in lines[0]
    values = {}
    for line in lines[1:]:
        name, number = line.split(" = ")
        values[name] = float(number)
    return values


def measure(monkeypatch, capsys, folder, *args):
    values = measure_all(monkeypatch, capsys, folder, *args)
    assert list(values) == ["wake_us"]
    return values["wake_us"]


ARGS = ["--fc", "100e6", "--t-enable", str(ENABLE)]


# figures

def test_rise_from_below(tmp_path, monkeypatch, capsys):
    print("envelope rising through -1 dB after 15 periods")
    write_wake(tmp_path, [0] * 5 + [0.5] * 5 + [0.85] * 5 + [1.0] * 45)
    assert measure(monkeypatch, capsys, tmp_path, *ARGS) == pytest.approx(15 * PERIOD * 1e6, abs=1e-6)


def test_overshoot(tmp_path, monkeypatch, capsys):
    print("envelope inside the band, then above +1 dB until period 23")
    write_wake(tmp_path, [0] * 5 + [0.95] * 7 + [1.15] * 11 + [1.0] * 37)
    assert measure(monkeypatch, capsys, tmp_path, *ARGS) == pytest.approx(23 * PERIOD * 1e6, abs=1e-6)


def test_settled_from_enable(tmp_path, monkeypatch, capsys):
    print("envelope inside the band from the first period")
    write_wake(tmp_path, [0.97] * 3 + [1.0] * 40, name="other.txt")
    assert measure(monkeypatch, capsys, tmp_path, *ARGS, "--file", "other.txt") == pytest.approx(
        PERIOD * 1e6, abs=1e-6)


def test_final_is_mean_of_last_periods(tmp_path, monkeypatch, capsys):
    print("final amplitude from the mean of the last 20 periods")
    settled = [1.02, 1.0] * 10
    envelope = [0.5] * 10 + [1.14] * 5 + [1.01] * 5 + [0.895] * 5 + [1.01] * 15 + settled
    write_wake(tmp_path, envelope)
    assert measure(monkeypatch, capsys, tmp_path, *ARGS) == pytest.approx(25 * PERIOD * 1e6, abs=1e-6)


def test_ready_after_wake(tmp_path, monkeypatch, capsys):
    print("READY rising 8 periods after the output settles at period 15")
    write_wake(tmp_path, [0] * 5 + [0.5] * 5 + [0.85] * 5 + [1.0] * 45, ready=[23 * PERIOD])
    values = measure_all(monkeypatch, capsys, tmp_path, *ARGS, "--ready")
    assert list(values) == ["wake_us", "ready_us", "ready_after_wake_us"]
    assert values["wake_us"] == pytest.approx(0.15, abs=1e-6)
    assert values["ready_us"] == pytest.approx(0.23, abs=1e-5)
    assert values["ready_after_wake_us"] == pytest.approx(0.08, abs=1e-5)


def test_ready_before_wake(tmp_path, monkeypatch, capsys):
    print("READY rising 5 periods before the output settles at period 23")
    write_wake(tmp_path, [0] * 5 + [0.95] * 7 + [1.15] * 11 + [1.0] * 37, ready=[18 * PERIOD])
    values = measure_all(monkeypatch, capsys, tmp_path, *ARGS, "--ready")
    assert values["ready_us"] == pytest.approx(0.18, abs=1e-5)
    assert values["ready_after_wake_us"] == pytest.approx(-0.05, abs=1e-5)


# refusals

def test_refuses_ready_pulse(tmp_path):
    print("refusing READY that falls again")
    write_wake(tmp_path, [1.0] * 45, ready=[10 * PERIOD, 20 * PERIOD])
    check_refusal(run_module(tmp_path, *ARGS, "--ready"), "READY rises 1 and falls 1 times")


def test_refuses_ready_never(tmp_path):
    print("refusing READY that never rises")
    write_wake(tmp_path, [1.0] * 45, ready=[60 * PERIOD])
    check_refusal(run_module(tmp_path, *ARGS, "--ready"), "READY does not rise in the record")


def test_refuses_ready_early(tmp_path):
    print("refusing READY already high before enable")
    write_wake(tmp_path, [1.0] * 45, ready=[-20e-9])
    check_refusal(run_module(tmp_path, *ARGS, "--ready"), "READY is high before --t-enable")


def test_refuses_ready_missing(tmp_path):
    print("refusing a table without the ready column")
    write_wake(tmp_path, [1.0] * 45)
    check_refusal(run_module(tmp_path, *ARGS, "--ready"), "no column 'ready'")


def check_refusal(result, message):
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert " = " not in result.stdout


def test_refuses_unsettled(tmp_path):
    print("refusing an output still moving in the last 20 periods")
    write_wake(tmp_path, [0.5] * 20 + list(np.linspace(0.98, 1.02, 30)))
    check_refusal(run_module(tmp_path, *ARGS), "output has not settled")


def test_refuses_short_record(tmp_path):
    print("refusing 35 periods after enable")
    write_wake(tmp_path, [1.0] * 35)
    check_refusal(run_module(tmp_path, *ARGS), "35 periods of fc after --t-enable, 40 are needed")


def test_refuses_enable_before_record(tmp_path):
    write_wake(tmp_path, [1.0] * 45)
    check_refusal(run_module(tmp_path, "--fc", "100e6", "--t-enable=-1e-9"), "before the record starts")


def test_refuses_missing_file(tmp_path):
    print("refusing a missing file")
    check_refusal(run_module(tmp_path, *ARGS), "wake.txt: file is missing")


def test_refuses_garbled_line(tmp_path):
    print("refusing a garbled line")
    write_wake(tmp_path, [1.0] * 45)
    path = tmp_path / "wake.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40] + " 7"
    path.write_text("\n".join(lines) + "\n")
    check_refusal(run_module(tmp_path, *ARGS), "line 41 has 4 fields, the header has 3")


def test_refuses_missing_column(tmp_path):
    print("refusing a table without vout")
    time = uneven(1e-6, 1e-9)
    wave.write(tmp_path / "wake.txt", time, {"v(out)": np.sin(time)})
    check_refusal(run_module(tmp_path, *ARGS), "no column 'vout'")
