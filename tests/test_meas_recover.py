# Divider recovery figures

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import recover, report, wave  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 781.25 * PS
VDD = 1.8
RAMP = 100 * PS
GAP = 30 * PS
START = 2 * NS
DELAY = 0.3
STEADY = [{1}, {2}, {3}, {4}] * 4

# crossing of a rising ramp at 0.75 V and at VDD/2, in periods
AT_GATE_LEVEL = RAMP * 0.75 / VDD / PERIOD
AT_HALF = 0.5 * RAMP / PERIOD


def slots(before, pause, after):
    """Slot windows (start, end, phases high).

    Slot k of the `before` slots carries phase k % 4 + 1 from START. Its last
    phase is held through the pause and until the first slot after the
    restart, which comes DELAY periods after the restart edge.
    """
    restart = START + before * PERIOD + pause
    windows = [(START + k * PERIOD, START + (k + 1) * PERIOD, {k % 4 + 1}) for k in range(before)]
    first = restart + DELAY * PERIOD
    windows[-1] = (windows[-1][0], first, windows[-1][2])
    windows += [(first + k * PERIOD, first + (k + 1) * PERIOD, phases) for k, phases in enumerate(after)]
    return windows, restart


def gate(windows, phase, late):
    # Merge the slots in which the phase is high into pulses with linear ramps.
    points = [(0.0, 0.0)]
    inside = None
    for index, (start, end, phases) in enumerate(windows):
        if phase in phases and inside is None:
            inside = start
        following = windows[index + 1][2] if index + 1 < len(windows) else set()
        if inside is not None and phase not in following:
            down = end - GAP + late.get(index, 0.0)
            points += [(inside, 0.0), (inside + RAMP, VDD), (down, VDD), (down + RAMP, 0.0)]
            inside = None
    return np.array(points)


def write_case(path, after, before=12, pause=5 * NS, running=None, late=None, bank2=None):
    """Write one recovery table.

    after lists the phases high in each period after the restart, bank2 the
    same for bank 2 when it differs. late maps a slot index to extra width.
    running lists (time, level) points, by default a rise at 5 ns.
    """
    windows, restart = slots(before, pause, after)
    second, _ = slots(before, pause, bank2 if bank2 is not None else after)
    stop = restart - pause - 0.5 * PERIOD
    end = restart + (DELAY + len(after) + 0.2) * PERIOD
    running = running or [(0.0, 0.0), (5 * NS, 0.0), (5 * NS + RAMP, VDD)]

    shapes = {}
    for number, bank in enumerate(recover.BANKS):
        for phase, name in enumerate(bank, 1):
            shapes[name] = gate(windows if number == 0 else second, phase, late or {})
    shapes["running"] = np.array(running)
    time = np.union1d(np.arange(0, end, 20 * PS), np.concatenate([shape[:, 0] for shape in shapes.values()]))
    time = np.append(time[time < end], end)

    columns = {"vdd": np.full_like(time, VDD)}
    for name, shape in shapes.items():
        columns[name] = np.interp(time, shape[:, 0], shape[:, 1])
    columns["ph1"] = columns["g1"]
    columns["ph3"] = columns["g3"]
    columns["period"] = np.full_like(time, PERIOD)
    columns["restart_at"] = np.full_like(time, restart)
    columns["stop_at"] = np.full_like(time, stop)
    wave.write(path, time, columns)
    return restart, stop


def write_slow(path, running=None):
    running = np.array(running or [(0.0, 0.0), (20 * NS, 0.0), (20 * NS + RAMP, VDD)])
    time = np.union1d(np.arange(0, 80 * NS, 0.1 * NS), running[:, 0])
    columns = {"vdd": np.full_like(time, VDD), "running": np.interp(time, running[:, 0], running[:, 1])}
    wave.write(path, time, columns)


def fall_then_rise(clear_at, rise_at):
    return [(0.0, 0.0), (5 * NS, 0.0), (5 * NS + RAMP, VDD), (clear_at, VDD), (clear_at + RAMP, 0.0),
            (rise_at, 0.0), (rise_at + RAMP, VDD)]


def write_run(folder, start=None, stop=None):
    """Write a whole run folder that recovers, with one pause that clears."""
    write_case(folder / "recover_start_0.txt", start or [set(), {2, 3}, {4}] + STEADY)
    before, pause = 11, 40 * NS
    restart = START + before * PERIOD + pause
    clear_at = restart - pause + 20 * NS
    write_case(folder / "recover_stop_0.txt", stop or [set(), {1}, {2}, {3}, {4}] + STEADY, before=before,
               pause=pause, running=fall_then_rise(clear_at, restart + 6 * PERIOD))
    write_slow(folder / "recover_slow.txt")
    return restart, clear_at


def run_module(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "meas.recover", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def measure(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    earlier = capsys.readouterr().out
    status = report.run("meas.recover", recover.main, [])
    captured = capsys.readouterr()
    print(earlier + captured.out, end="")
    assert status == 0, captured.err
    values = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, number = line.split(" = ")
            values[name] = float(number)
    assert sorted(values) == sorted([
        "start_recover_periods", "start_phases_high_max", "stop_recover_periods", "stop_phases_high_max",
        "running_cleared", "running_restored", "clear_ns", "timeout_ns", "running_held_400"])
    return values


def check_refusal(result, text):
    print(result.stderr.strip())
    assert result.returncode != 0
    assert result.stdout.strip() == "" or "=" not in result.stdout.splitlines()[-1]
    assert text in result.stderr


# figures

def test_known_run(tmp_path, monkeypatch, capsys):
    print("two phases at once after the restart, then steady; running clears 20 ns into the pause")
    restart, clear_at = write_run(tmp_path)
    values = measure(monkeypatch, capsys, tmp_path)

    # Phase 4 after the double phase is the first steady pulse. In the stop
    # case phase 1 follows the held phase 3, so phase 2 is the first.
    assert values["start_recover_periods"] == pytest.approx(DELAY + 2 + AT_HALF, abs=1e-3)
    assert values["stop_recover_periods"] == pytest.approx(DELAY + 2 + AT_HALF, abs=1e-3)
    assert values["start_phases_high_max"] == 1
    assert values["stop_phases_high_max"] == 1
    assert values["running_cleared"] == 1
    assert values["running_restored"] == 1
    assert values["running_held_400"] == 1

    # Phase 3 is held, so phase 1 is the watched phase that times out.
    stop = restart - 40 * NS - 0.5 * PERIOD
    fall = clear_at + RAMP / 2
    phase1_fall = START + 9 * PERIOD - GAP + RAMP / 2
    assert values["clear_ns"] == pytest.approx((fall - stop) / NS, abs=1e-4)
    assert values["timeout_ns"] == pytest.approx((fall - phase1_fall) / NS, abs=1e-4)


@pytest.mark.parametrize("before, oldest", [(10, 7), (12, 9)])
def test_timeout_from_older_phase(tmp_path, monkeypatch, capsys, before, oldest):
    print(f"phase {(before - 1) % 4 + 1} held, the older watched fall ends slot {oldest - 1}")
    write_run(tmp_path)
    pause = 40 * NS
    restart = START + before * PERIOD + pause
    clear_at = restart - pause + 20 * NS
    write_case(tmp_path / "recover_stop_0.txt", [set()] + STEADY * 2, before=before, pause=pause,
               running=fall_then_rise(clear_at, restart + 6 * PERIOD))
    values = measure(monkeypatch, capsys, tmp_path)
    older = START + oldest * PERIOD - GAP + RAMP / 2
    assert values["timeout_ns"] == pytest.approx((clear_at + RAMP / 2 - older) / NS, abs=1e-4)


@pytest.mark.parametrize("order", [("recover_start_0.txt", "recover_start_1.txt"),
                                   ("recover_start_1.txt", "recover_start_0.txt")])
def test_worst_start(tmp_path, monkeypatch, capsys, order):
    print(f"bank 2 of {order[0]} settles two periods later than everything in {order[1]}")
    write_run(tmp_path)
    late = [set(), {2, 3}, set(), {4}] + STEADY
    write_case(tmp_path / order[0], [set(), {2, 3}, {4}] + STEADY + [{1}], bank2=late)
    write_case(tmp_path / order[1], [set(), {1}, {2}, {3}, {4}] + STEADY)
    values = measure(monkeypatch, capsys, tmp_path)
    assert values["start_recover_periods"] == pytest.approx(DELAY + 4 + AT_HALF, abs=1e-3)


def test_overlap_at_gate_level(tmp_path, monkeypatch, capsys):
    print("every steady pulse 20 ps too wide: two phases at once at 0.75 V, not at VDD/2")
    write_run(tmp_path)
    after = [set(), {1}, {2}, {3}, {4}] + STEADY
    late = {index: 20 * PS for index in range(12, 12 + len(after))}
    write_case(tmp_path / "recover_start_0.txt", after, late=late)
    values = measure(monkeypatch, capsys, tmp_path)
    assert values["start_phases_high_max"] == 2
    assert values["start_recover_periods"] == pytest.approx(DELAY + 2 + AT_HALF, abs=1e-3)


def test_no_recovery(tmp_path, monkeypatch, capsys):
    print("all four phases together in every other period")
    after = [{1, 2, 3, 4}, set()] * 10
    write_run(tmp_path, start=after)
    values = measure(monkeypatch, capsys, tmp_path)
    assert values["start_recover_periods"] == pytest.approx(DELAY + len(after) + 0.2, abs=1e-3)
    assert values["start_phases_high_max"] == 4


def test_no_phase_after_restart(tmp_path, monkeypatch, capsys):
    print("no phase at all after the restart")
    write_run(tmp_path, stop=[set()] * 20)
    values = measure(monkeypatch, capsys, tmp_path)
    assert values["stop_phases_high_max"] == 0
    assert values["stop_recover_periods"] == pytest.approx(DELAY + 20.2, abs=1e-3)


def test_running_stays_high(tmp_path, monkeypatch, capsys):
    print("running stays high through the pause")
    write_run(tmp_path)
    before, pause = 11, 40 * NS
    write_case(tmp_path / "recover_stop_1.txt", [set(), {1}, {2}, {3}, {4}] + STEADY, before=before,
               pause=pause)
    values = measure(monkeypatch, capsys, tmp_path)
    assert values["running_cleared"] == 0
    assert values["running_restored"] == 0
    assert values["clear_ns"] == pytest.approx((pause + 0.5 * PERIOD) / NS, abs=1e-4)


def test_running_rises_too_early(tmp_path, monkeypatch, capsys):
    print("running rises while all four phases are high after the restart")
    write_run(tmp_path)
    before, pause = 11, 40 * NS
    restart = START + before * PERIOD + pause
    write_case(tmp_path / "recover_stop_1.txt", [{1, 2, 3, 4}, set(), {1}, {2}, {3}, {4}] + STEADY,
               before=before, pause=pause, running=fall_then_rise(restart - 20 * NS, restart + 0.6 * PERIOD))
    values = measure(monkeypatch, capsys, tmp_path)
    assert values["running_cleared"] == 1
    assert values["running_restored"] == 0


def test_running_dips_at_400(tmp_path, monkeypatch, capsys):
    print("running falls once at 400 MHz")
    write_run(tmp_path)
    write_slow(tmp_path / "recover_slow.txt", fall_then_rise(40 * NS, 45 * NS))
    values = measure(monkeypatch, capsys, tmp_path)
    assert values["running_held_400"] == 0


@pytest.mark.parametrize("pair, worse", [((0, 2), 2), ((2, 0), 2), ((1, 0), 0), ((0, 1), 0), ((3, 1), 3)])
def test_farther_from_one(pair, worse):
    print(f"{pair} ranks {worse} worse")
    assert recover.farther_from_one(*pair) == worse


# refusals

def test_refuses_no_stop_files(tmp_path):
    print("refusing a folder without pauses")
    write_run(tmp_path)
    (tmp_path / "recover_stop_0.txt").unlink()
    check_refusal(run_module(tmp_path), "no file matches recover_stop_*.txt")


def test_refuses_no_slow_file(tmp_path):
    print("refusing a folder without the 400 MHz case")
    write_run(tmp_path)
    (tmp_path / "recover_slow.txt").unlink()
    check_refusal(run_module(tmp_path), "no file matches recover_slow.txt")


def test_refuses_garbled_line(tmp_path):
    print("refusing a garbled line")
    write_run(tmp_path)
    path = tmp_path / "recover_stop_0.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "g", 1)
    path.write_text("\n".join(lines) + "\n")
    check_refusal(run_module(tmp_path), "recover_stop_0.txt: line 51 has a field that is not a number")


def test_refuses_missing_column(tmp_path):
    print("refusing a table without running")
    write_run(tmp_path)
    time, columns = wave.read(tmp_path / "recover_start_0.txt", ["vdd", "g1"])
    wave.write(tmp_path / "recover_start_0.txt", time, columns)
    check_refusal(run_module(tmp_path), "no column 'running'")


def test_refuses_varying_period(tmp_path):
    print("refusing a period column that is not constant")
    write_run(tmp_path)
    path = tmp_path / "recover_start_0.txt"
    names = wave.header(path)[1:]
    time, columns = wave.read(path, names)
    columns["period"] = columns["period"] * (1 + 0.1 * time / time[-1])
    wave.write(path, time, columns)
    check_refusal(run_module(tmp_path), "column 'period' is not constant")


def test_refuses_restart_outside(tmp_path):
    print("refusing a restart after the end of the record")
    write_run(tmp_path)
    path = tmp_path / "recover_start_0.txt"
    names = wave.header(path)[1:]
    time, columns = wave.read(path, names)
    columns["restart_at"] = np.full_like(time, 2 * time[-1])
    wave.write(path, time, columns)
    check_refusal(run_module(tmp_path), "lies outside the record")


def test_refuses_running_low_at_stop(tmp_path):
    print("refusing a pause that starts with running low")
    write_run(tmp_path)
    write_case(tmp_path / "recover_stop_0.txt", [set(), {1}, {2}, {3}, {4}] + STEADY, before=11,
               pause=40 * NS, running=[(0.0, 0.0), (1.0, 0.0)])
    check_refusal(run_module(tmp_path), "running is low when CLK4X stops")


# parts

@pytest.mark.parametrize("part, present, absent", [
    ("starts", ["start_recover_periods", "running_held_400"], ["stop_recover_periods", "running_cleared"]),
    ("pauses", ["stop_recover_periods", "running_cleared", "timeout_ns"], ["start_recover_periods", "running_held_400"]),
])
def test_part(tmp_path, part, present, absent):
    print(f"reading the {part} alone, from a folder that holds only them")
    write_run(tmp_path)
    unused = ["recover_stop_0.txt"] if part == "starts" else ["recover_start_0.txt", "recover_slow.txt"]
    for name in unused:
        (tmp_path / name).unlink()
    result = run_module(tmp_path, "--part", part)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    assert all(name in names for name in present)
    assert not any(name in names for name in absent)


def test_part_refuses_missing_files(tmp_path):
    print("refusing the pauses part from a folder without pauses")
    write_run(tmp_path)
    (tmp_path / "recover_stop_0.txt").unlink()
    check_refusal(run_module(tmp_path, "--part", "pauses"), "no file matches recover_stop_*.txt")
