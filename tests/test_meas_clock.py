# Switch-gate phase figures

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import clock, report, wave  # noqa: E402

PS = 1e-12
PERIOD = 3125 * PS
START = 3e-9
THRESHOLD = 0.75
WIDTHS = [770, 760, 780, 765]
GAPS = [10, -5, 20, 25]
RISES = np.cumsum([0] + [w + g for w, g in zip(WIDTHS, GAPS)][:3])
LEVELS = {1: (0.0, 1.8), 2: (0.05, 1.7)}


def uneven(stop, step, seed=4):
    rng = np.random.default_rng(seed)
    steps = step * (0.3 + 1.4 * rng.random(int(2 * stop / step)))
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def trapezoids(pulses, low, high):
    # Place each ramp so that it crosses the threshold at the given time, with its 10-90 % time.
    share = (THRESHOLD - low) / (high - low)
    points = [(-1.0, low)]
    for up, down, rise, fall in pulses:
        ramp_up, ramp_down = rise / 0.8, fall / 0.8
        points += [(up - share * ramp_up, low), (up + (1 - share) * ramp_up, high),
                   (down - (1 - share) * ramp_down, high), (down + share * ramp_down, low)]
    return np.array(points)


def write_clock(path, skip=None, changes=(), edges=None, periods=12, tail=1000, constants=None):
    """Write a two-bank clkgen table.

    skip maps a bank to the number of its phases left out of the first period.
    changes holds (bank, period, phase, extra width in ps), and a pulse left
    with no width is dropped. edges maps
    (bank, phase) to its (rise, fall) in ps, 120 and 60 ps elsewhere.
    Periods 0 to 3 carry a long phase 1 that the steady window must leave out.
    The record stops tail ps after the last rise of phase 1. constants maps
    a column name to the value that it holds at every row.
    """
    skip, edges = skip or {}, edges or {}
    stop = START + periods * PERIOD + tail * PS
    shapes, breaks = {}, []
    for bank in (1, 2):
        for phase in range(4):
            rise, fall = edges.get((bank, phase + 1), (120, 60))
            pulses = [(1e-9, 1.2e-9, rise * PS, fall * PS)] if phase == 3 else []
            for period in range(periods + 1):
                if period == 0 and phase < skip.get(bank, 0):
                    continue
                width = WIDTHS[phase] + (230 if period < 4 and phase == 0 else 0)
                width += sum(extra for b, p, k, extra in changes if (b, p, k) == (bank, period, phase + 1))
                if width <= 0:
                    continue
                up = START + period * PERIOD + RISES[phase] * PS
                pulses.append((up, up + width * PS, rise * PS, fall * PS))
            shapes[f"g{4 * (bank - 1) + phase + 1}"] = (trapezoids(pulses, *LEVELS[bank]), LEVELS[bank][0])
            breaks.append(shapes[f"g{4 * (bank - 1) + phase + 1}"][0][:, 0])
    run_points = np.array([(-1.0, 0), (1.95e-9, 0), (2.05e-9, 1.8)])

    time = np.union1d(uneven(stop, 10 * PS), np.concatenate(breaks + [run_points[:, 0]]))
    time = time[(time >= 0) & (time <= stop)]
    columns = {"run": np.interp(time, run_points[:, 0], run_points[:, 1])}
    for name in clock.GATES:
        points, low = shapes[name]
        columns[name] = np.interp(time, points[:, 0], points[:, 1], right=low)
    for name, value in (constants or {}).items():
        columns[name] = np.full_like(time, value)
    wave.write(path, time, columns)


def run_module(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "meas.clock", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def measure(monkeypatch, capsys, folder, *args):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    earlier = capsys.readouterr().out
    status = report.run("meas.clock", clock.main, list(args))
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


def check(values, expected):
    assert sorted(values) == sorted(expected)
    for name, number in expected.items():
        assert values[name] == pytest.approx(number, abs=1e-3), name


# figures

@pytest.mark.parametrize("bank, other", [(1, 2), (2, 1)])
def test_one_file(tmp_path, monkeypatch, capsys, bank, other):
    print(f"bank {bank} starts at phase 3 and has a wide phase 1, bank {other} a slow rise")
    write_clock(tmp_path / "clkgen_tt.txt", skip={bank: 2}, changes=[(bank, 7, 1, 30)],
                edges={(other, 3): (150, 60), (bank, 2): (120, 75)})
    values = measure(monkeypatch, capsys, tmp_path)
    check(values, {
        "first_phase": 3,
        "width1_ps": (15 * 770 + 800) / 16, "width2_ps": 760, "width3_ps": 780, "width4_ps": 765,
        "width_spread_ps": 40,
        "gap12_ps": -20, "gap23_ps": -5, "gap34_ps": 20, "gap41_ps": 25,
        "gap_min_ps": -20, "gap_max_ps": 25,
        "rise_ps": 150, "fall_ps": 75})


@pytest.mark.parametrize("names", [("clkgen_1.txt", "clkgen_2.txt"), ("clkgen_2.txt", "clkgen_1.txt")])
def test_worst_of_files(tmp_path, monkeypatch, capsys, names):
    print(f"worse rise and gap_min in {names[0]}, worse fall and gap_max in {names[1]}")
    write_clock(tmp_path / names[0], skip={2: 1}, changes=[(1, 9, 1, 30)], edges={(2, 4): (150, 60)})
    write_clock(tmp_path / names[1], changes=[(2, 5, 4, -15)], edges={(1, 1): (130, 75)})
    (tmp_path / "other_1.txt").write_text("not read\n")
    values = measure(monkeypatch, capsys, tmp_path, "--threshold", "0.75", "--files", "clkgen_*.txt")
    check(values, {
        "first_phase": 2,
        "width1_ps": (770 + (15 * 770 + 800) / 16) / 2, "width2_ps": 760, "width3_ps": 780,
        "width4_ps": (765 + (15 * 765 + 750) / 16) / 2,
        "width_spread_ps": 40,
        "gap12_ps": -20, "gap23_ps": -5, "gap34_ps": 20, "gap41_ps": 25,
        "gap_min_ps": -20, "gap_max_ps": 40,
        "rise_ps": 150, "fall_ps": 75})


def test_record_ends_while_gate_high(tmp_path, monkeypatch, capsys):
    print("bank 1 phase 4 still high when the record stops")
    write_clock(tmp_path / "clkgen_1.txt", periods=13, changes=[(1, 12, 4, 40)], tail=10)
    values = measure(monkeypatch, capsys, tmp_path)
    check(values, {
        "first_phase": 1,
        "width1_ps": 770, "width2_ps": 760, "width3_ps": 780, "width4_ps": 765,
        "width_spread_ps": 20,
        "gap12_ps": 10, "gap23_ps": -5, "gap34_ps": 20, "gap41_ps": 25,
        "gap_min_ps": -5, "gap_max_ps": 25,
        "rise_ps": 120, "fall_ps": 60})


def shifted_gap(bank, level, rise=120, fall=60):
    # A gap judged above 0.75 V grows by the later rise crossing and the earlier fall crossing.
    low, high = LEVELS[bank]
    return (level - THRESHOLD) / (high - low) * (rise + fall) / 0.8


@pytest.mark.parametrize("level", [0.9, 0.6])
def test_threshold_column(tmp_path, monkeypatch, capsys, level):
    print(f"gaps judged at a turn-on level of {level} V read from the table")
    write_clock(tmp_path / "clkgen_mc.txt", constants={"turn_on": level})
    values = measure(monkeypatch, capsys, tmp_path, "--files", "clkgen_mc.txt", "--threshold-column", "turn_on")
    extra = [shifted_gap(bank, level) for bank in (1, 2)]
    assert values["threshold_v"] == pytest.approx(level, abs=1e-9)
    for pair, gap in zip(clock.PAIRS, GAPS):
        assert values[f"gap{pair}_ps"] == pytest.approx(gap + min(extra), abs=1e-3), pair
    assert values["gap_min_ps"] == pytest.approx(min(GAPS) + min(extra), abs=1e-3)
    assert values["gap_max_ps"] == pytest.approx(max(GAPS) + max(extra), abs=1e-3)


def test_threshold_option(tmp_path, monkeypatch, capsys):
    print("the same gaps at a threshold given on the command line")
    write_clock(tmp_path / "clkgen_1.txt")
    values = measure(monkeypatch, capsys, tmp_path, "--threshold", "0.9")
    extra = [shifted_gap(bank, 0.9) for bank in (1, 2)]
    assert "threshold_v" not in values
    assert values["gap_max_ps"] == pytest.approx(max(GAPS) + max(extra), abs=1e-3)
    assert values["gap_min_ps"] == pytest.approx(min(GAPS) + min(extra), abs=1e-3)


@pytest.mark.parametrize("count, width1", [(4, 770), (8, (7 * 770 + 830) / 8)])
def test_period_count(tmp_path, monkeypatch, capsys, count, width1):
    print(f"the last {count} periods, a wide phase 1 sits in period 5 of 12")
    write_clock(tmp_path / "clkgen_1.txt", changes=[(1, 5, 1, 60), (2, 5, 1, 60)])
    values = measure(monkeypatch, capsys, tmp_path, "--periods", str(count))
    assert values["width1_ps"] == pytest.approx(width1, abs=1e-3)
    assert values["width_spread_ps"] == pytest.approx(20 if count == 4 else 70, abs=1e-3)


def test_first_phase_ranking():
    assert clock.farther(1, 2) == 2
    assert clock.farther(4, 3) == 4
    assert clock.farther(3, 4) == 4
    assert clock.farther(0, 2) == 2
    assert clock.farther(2, 0) == 2
    assert clock.farther(1, 0) == 0


# refusals

def check_refusal(result, message):
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert " = " not in result.stdout


def test_refuses_no_files(tmp_path):
    print("refusing an empty run folder")
    check_refusal(run_module(tmp_path), "no file matches clkgen_*.txt")


def test_refuses_garbled_line(tmp_path):
    print("refusing a garbled line in the second file")
    write_clock(tmp_path / "clkgen_1.txt")
    write_clock(tmp_path / "clkgen_2.txt")
    path = tmp_path / "clkgen_2.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "g", 1)
    path.write_text("\n".join(lines) + "\n")
    check_refusal(run_module(tmp_path), "clkgen_2.txt: line 101 has a field that is not a number")


def test_refuses_missing_column(tmp_path):
    print("refusing a table without g5")
    time = uneven(10e-9, 10 * PS)
    wave.write(tmp_path / "clkgen_1.txt", time, {name: np.sin(time) for name in ["run"] + clock.GATES
                                                 if name != "g5"})
    check_refusal(run_module(tmp_path), "no column 'g5'")


def test_refuses_short_record(tmp_path):
    print("refusing six periods")
    write_clock(tmp_path / "clkgen_1.txt", periods=6)
    check_refusal(run_module(tmp_path), "bank 1: 6 whole periods after run rises, 8 are needed")


def test_refuses_broken_phase(tmp_path):
    print("refusing a phase that skips a period")
    write_clock(tmp_path / "clkgen_1.txt", changes=[(2, 9, 3, -1000)])
    check_refusal(run_module(tmp_path), "bank 2: phase 3 rises 0 times")


def test_refuses_idle_run(tmp_path):
    print("refusing a record in which run never rises")
    time = uneven(10e-9, 10 * PS)
    wave.write(tmp_path / "clkgen_1.txt", time, {name: np.zeros_like(time) for name in ["run"] + clock.GATES})
    check_refusal(run_module(tmp_path), "run never rises")


def test_refuses_missing_level_column(tmp_path):
    print("refusing a table without the level column")
    write_clock(tmp_path / "clkgen_mc.txt")
    check_refusal(run_module(tmp_path, "--files", "clkgen_mc.txt", "--threshold-column", "turn_on"),
                  "no column 'turn_on'")


def test_refuses_varying_level(tmp_path):
    print("refusing a level column that is not constant")
    write_clock(tmp_path / "clkgen_mc.txt", constants={"turn_on": 0.9})
    time, columns = wave.read(tmp_path / "clkgen_mc.txt", ["run"] + clock.GATES + ["turn_on"])
    columns["turn_on"] = 0.9 + 0.1 * time / time[-1]
    wave.write(tmp_path / "clkgen_mc.txt", time, columns)
    check_refusal(run_module(tmp_path, "--files", "clkgen_mc.txt", "--threshold-column", "turn_on"),
                  "column 'turn_on' is not constant")


def test_refuses_level_outside_swing(tmp_path):
    print("refusing a level above every gate")
    write_clock(tmp_path / "clkgen_mc.txt", constants={"turn_on": 2.5})
    check_refusal(run_module(tmp_path, "--files", "clkgen_mc.txt", "--threshold-column", "turn_on"),
                  "threshold 2.5000 V lies outside the gate swing")


@pytest.mark.parametrize("levels", [(0.9, 1.0), (1.0, 0.9)])
def test_refuses_disagreeing_levels(tmp_path, levels):
    print(f"refusing two files whose levels are {levels[0]} and {levels[1]} V")
    for index, level in enumerate(levels, 1):
        write_clock(tmp_path / f"clkgen_{index}.txt", constants={"turn_on": level})
    check_refusal(run_module(tmp_path, "--threshold-column", "turn_on"), "the files disagree on the threshold")


def test_refuses_both_thresholds(tmp_path):
    print("refusing a fixed threshold together with a level column")
    write_clock(tmp_path / "clkgen_1.txt", constants={"turn_on": 0.9})
    check_refusal(run_module(tmp_path, "--threshold", "0.75", "--threshold-column", "turn_on"),
                  "give --threshold or --threshold-column, not both")


def test_refuses_zero_periods(tmp_path):
    print("refusing a period count of 0")
    write_clock(tmp_path / "clkgen_1.txt")
    check_refusal(run_module(tmp_path, "--periods", "0"), "--periods must be at least 1, not 0")
