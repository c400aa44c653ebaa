# Filter loss, rejection and power figures

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import filter as meas_filter  # noqa: E402
from meas import report, wave  # noqa: E402

FC = 100e6
OFFSET = 50e6
WINDOW = 200e-9
STOP = 260e-9


def uneven(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * (0.3 + 1.4 * rng.random(int(2 * stop / step)))
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def run_module(folder, *args, env=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **(env or {}))
    if env == {}:
        environment.pop("SIGNOFF_DIR")
    return subprocess.run([sys.executable, "-m", "meas.filter", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def measure(monkeypatch, capsys, folder, *args):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    earlier = capsys.readouterr().out
    status = report.run("meas.filter", meas_filter.main, list(args))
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


def write_filter(folder, gains, power=False, name="filter.txt", stop=STOP):
    # Tones at fc and fc -/+ offset, with an early transient that the window must leave out.
    time = uneven(stop, 10e-12)
    early = 1 + 2 * np.exp(-time / 4e-9)
    tones = [(FC, 0.4), (FC - OFFSET, 1.1), (FC + OFFSET, 2.3)]
    vemf = 0.02 + sum(0.1 * np.sin(2 * math.pi * f * time + phase) for f, phase in tones)
    vout = 0.3 + early * sum(0.05 * gain * np.sin(2 * math.pi * f * time + phase - 0.5)
                             for (f, phase), gain in zip(tones, gains))
    columns = {"vemf": vemf, "vout": vout}
    if power:
        columns["vdd"] = 1.8 + 0.01 * np.sin(2 * math.pi * FC * time)
        columns["idd"] = early * (2e-3 + 1e-3 * np.sin(2 * math.pi * FC * time))
    wave.write(folder / name, time, columns)


# figures

@pytest.mark.parametrize("low, high", [(0.05, 0.1), (0.1, 0.05)])
def test_loss_and_rejection(tmp_path, monkeypatch, capsys, low, high):
    print(f"three tones, S21 0.7 at fc, {low} below and {high} above")
    write_filter(tmp_path, [0.7, low, high])
    values = measure(monkeypatch, capsys, tmp_path, "--fc", "100e6", "--offset", "50e6", "--window", "200e-9")
    assert sorted(values) == ["il_db", "rej_hi_db", "rej_lo_db"]
    assert 10 ** (-values["il_db"] / 20) == pytest.approx(0.7, rel=1e-4)
    assert 10 ** (values["rej_lo_db"] / 20) == pytest.approx(0.7 / low, rel=1e-4)
    assert 10 ** (values["rej_hi_db"] / 20) == pytest.approx(0.7 / high, rel=1e-4)


def test_power(tmp_path, monkeypatch, capsys):
    print("supply power over the window")
    write_filter(tmp_path, [0.7, 0.05, 0.1], power=True)
    values = measure(monkeypatch, capsys, tmp_path,
                     "--fc", "100e6", "--offset", "50e6", "--window", "200e-9", "--power")
    assert values["power_mw"] == pytest.approx(1.8 * 2 + 0.5 * 0.01 * 1, rel=1e-4)
    assert 10 ** (-values["il_db"] / 20) == pytest.approx(0.7, rel=1e-4)


def test_centre_tone_alone(tmp_path, monkeypatch, capsys):
    print("centre tone alone, other file name")
    write_filter(tmp_path, [1.2, 0.05, 0.1], name="f434.txt")
    values = measure(monkeypatch, capsys, tmp_path,
                     "--fc", "100e6", "--offset", "0", "--window", "100e-9", "--file", "f434.txt")
    assert list(values) == ["il_db"]
    assert values["il_db"] == pytest.approx(-20 * math.log10(1.2), abs=1e-3)


# refusals

def check_refusal(result, message):
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert " = " not in result.stdout


ARGS = ["--fc", "100e6", "--offset", "50e6", "--window", "200e-9"]


def test_refuses_missing_file(tmp_path):
    print("refusing a missing file")
    check_refusal(run_module(tmp_path, *ARGS), "filter.txt: file is missing")


def test_refuses_garbled_line(tmp_path):
    print("refusing a garbled line")
    write_filter(tmp_path, [0.7, 0.05, 0.1])
    path = tmp_path / "filter.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:30] + "x" + lines[500][31:]
    path.write_text("\n".join(lines) + "\n")
    check_refusal(run_module(tmp_path, *ARGS), "line 501 has a field that is not a number")


def test_refuses_missing_column(tmp_path):
    print("refusing a table without vout")
    time = uneven(STOP, 1e-10)
    wave.write(tmp_path / "filter.txt", time, {"vemf": np.sin(time), "v(vout)": np.sin(time)})
    check_refusal(run_module(tmp_path, *ARGS), "no column 'vout'")


def test_refuses_missing_supply_column(tmp_path):
    print("refusing --power without idd")
    write_filter(tmp_path, [0.7, 0.05, 0.1])
    check_refusal(run_module(tmp_path, *ARGS, "--power"), "no column 'vdd'")


def test_refuses_short_record(tmp_path):
    print("refusing a record shorter than the window")
    write_filter(tmp_path, [0.7, 0.05, 0.1], stop=150e-9)
    check_refusal(run_module(tmp_path, *ARGS), "longer than the record")


def test_refuses_single_row(tmp_path):
    print("refusing a single row")
    (tmp_path / "filter.txt").write_text(" time vemf vout\n 0 0 0\n")
    check_refusal(run_module(tmp_path, *ARGS), "at least 2 are needed")


def test_refuses_incoherent_window(tmp_path):
    print("refusing a window that is not whole periods")
    write_filter(tmp_path, [0.7, 0.05, 0.1])
    args = ["--fc", "100e6", "--offset", "50e6", "--window", "190e-9"]
    check_refusal(run_module(tmp_path, *args), "not a whole number of periods at 5e+07 Hz")


def test_refuses_missing_tone(tmp_path):
    print("refusing a source without the offset tones")
    time = uneven(STOP, 1e-10)
    wave.write(tmp_path / "filter.txt", time, {"vemf": np.sin(2 * math.pi * FC * time),
                                               "vout": np.sin(2 * math.pi * FC * time)})
    check_refusal(run_module(tmp_path, *ARGS), "vemf carries no tone at 5e+07 Hz")


def test_refuses_without_run_dir(tmp_path):
    print("refusing without SIGNOFF_DIR")
    check_refusal(run_module(tmp_path, *ARGS, env={}), "SIGNOFF_DIR is not set")
    check_refusal(run_module(tmp_path, "--fc", "100e6"), "required")


# off-centre points

def write_tones(folder, tones, stop=STOP):
    # tones: (frequency, gain, phase); an early transient that the window must leave out
    time = uneven(stop, 10e-12)
    early = 1 + 2 * np.exp(-time / 4e-9)
    vemf = 0.02 + sum(0.1 * np.sin(2 * math.pi * f * time + phase) for f, _, phase in tones)
    vout = 0.3 + early * sum(0.05 * gain * np.sin(2 * math.pi * f * time + phase - 0.5) for f, gain, phase in tones)
    wave.write(folder / "filter.txt", time, {"vemf": vemf, "vout": vout})


def five_tones(gains):
    spacings = [0, -4e6, 4e6, -8e6, 8e6]
    return [(FC + spacing, gain, 0.7 * index) for index, (spacing, gain) in enumerate(zip(spacings, gains))]


@pytest.mark.parametrize("lower, upper", [(0.35, 0.5), (0.5, 0.35)])
def test_offsets(tmp_path, monkeypatch, capsys, lower, upper):
    print(f"five tones, S21 0.7 at fc, {lower} at -4 MHz and {upper} at +4 MHz")
    write_tones(tmp_path, five_tones([0.7, lower, upper, 0.2, 0.1]), stop=300e-9)
    values = measure(monkeypatch, capsys, tmp_path,
                     "--fc", "100e6", "--offset", "0", "--offsets", "4e6,8e6", "--window", "250e-9")
    assert list(values) == ["il_db", "rel_lo4_db", "rel_hi4_db", "rel_lo8_db", "rel_hi8_db"]
    assert 10 ** (-values["il_db"] / 20) == pytest.approx(0.7, rel=1e-4)
    assert 10 ** (values["rel_lo4_db"] / 20) == pytest.approx(lower / 0.7, rel=1e-4)
    assert 10 ** (values["rel_hi4_db"] / 20) == pytest.approx(upper / 0.7, rel=1e-4)
    assert 10 ** (values["rel_lo8_db"] / 20) == pytest.approx(0.2 / 0.7, rel=1e-4)
    assert 10 ** (values["rel_hi8_db"] / 20) == pytest.approx(0.1 / 0.7, rel=1e-4)


def test_offsets_beside_rejection(tmp_path, monkeypatch, capsys):
    print("rejection tones and a 2.5 MHz pair together")
    tones = [(FC, 0.7, 0), (FC - OFFSET, 0.05, 1), (FC + OFFSET, 0.1, 2), (FC - 2.5e6, 0.6, 3), (FC + 2.5e6, 0.3, 4)]
    write_tones(tmp_path, tones, stop=450e-9)
    values = measure(monkeypatch, capsys, tmp_path,
                     "--fc", "100e6", "--offset", "50e6", "--offsets", "2.5e6", "--window", "400e-9")
    assert list(values) == ["il_db", "rej_lo_db", "rej_hi_db", "rel_lo2p5_db", "rel_hi2p5_db"]
    assert 10 ** (values["rej_lo_db"] / 20) == pytest.approx(0.7 / 0.05, rel=1e-4)
    assert 10 ** (values["rej_hi_db"] / 20) == pytest.approx(0.7 / 0.1, rel=1e-4)
    assert 10 ** (values["rel_lo2p5_db"] / 20) == pytest.approx(0.6 / 0.7, rel=1e-4)
    assert 10 ** (values["rel_hi2p5_db"] / 20) == pytest.approx(0.3 / 0.7, rel=1e-4)


FIVE = ["--fc", "100e6", "--offset", "0", "--window", "250e-9"]


@pytest.mark.parametrize("offsets, message", [
    ("4e6,x", "not a list of numbers"),
    ("4e6,,8e6", "not a list of numbers"),
    ("nan", "--offsets must lie in (0, fc)"),
    ("100e6", "--offsets must lie in (0, fc)"),
    ("4e6,4e6", "names a spacing twice"),
    ("4.0005e6", "must be whole kHz"),
    ("3e6", "not a whole number of periods at 9.7e+07 Hz"),
])
def test_refuses_bad_offsets(tmp_path, offsets, message):
    print(f"refusing --offsets {offsets}")
    write_tones(tmp_path, five_tones([0.7, 0.35, 0.5, 0.2, 0.1]), stop=300e-9)
    check_refusal(run_module(tmp_path, *FIVE, "--offsets", offsets), message)


def test_refuses_missing_offset_tone(tmp_path):
    print("refusing a source without the +8 MHz tone")
    write_tones(tmp_path, five_tones([0.7, 0.35, 0.5, 0.2, 0.1])[:4], stop=300e-9)
    check_refusal(run_module(tmp_path, *FIVE, "--offsets", "4e6,8e6"), "vemf carries no tone at 1.08e+08 Hz")


def seven_tones(gains):
    spacings = [0, -2e6, 2e6, -4e6, 4e6, -6e6, 6e6]
    return [(FC + spacing, gain, 0.7 * index) for index, (spacing, gain) in enumerate(zip(spacings, gains))]


@pytest.mark.parametrize("skew", [1, -1])
def test_width(tmp_path, monkeypatch, capsys, skew):
    print(f"seven tones, the band {'above' if skew > 0 else 'below'} fc wider")
    # relative gains in dB at 2, 4 and 6 MHz: the wide side crosses -3 dB at 5 MHz, the narrow one at 3 MHz
    wide = [-1.0, -2.0, -4.0]
    narrow = [-2.0, -4.0, -9.0]
    lower, upper = (narrow, wide) if skew > 0 else (wide, narrow)
    gains = [0.7]
    for below, above in zip(lower, upper):
        gains += [0.7 * 10 ** (below / 20), 0.7 * 10 ** (above / 20)]
    write_tones(tmp_path, seven_tones(gains), stop=550e-9)
    values = measure(monkeypatch, capsys, tmp_path, "--fc", "100e6", "--offset", "0",
                     "--offsets", "2e6,4e6,6e6", "--window", "500e-9", "--width")
    assert values["bw3_mhz"] == pytest.approx(8.0, rel=1e-3)


def test_width_within_first_tone():
    print("a crossing inside the first offset is interpolated from fc itself")
    assert meas_filter.width([2e6], [-6.0], [-3.0]) == pytest.approx(3e6)


def test_width_not_reached(tmp_path, monkeypatch, capsys):
    print("a band wider than the offsets fails")
    gains = [0.7] + [0.7 * 10 ** (-1.0 / 20)] * 6
    write_tones(tmp_path, seven_tones(gains), stop=550e-9)
    done = run_module(tmp_path, "--fc", "100e6", "--offset", "0", "--offsets", "2e6,4e6,6e6",
                      "--window", "500e-9", "--width")
    assert done.returncode != 0
    assert "never falls 3 dB" in done.stderr + done.stdout
