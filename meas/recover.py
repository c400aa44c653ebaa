# Divider recovery after wrong ring states and CLK4X pauses

import sys

import numpy as np

from meas import report, wave
from meas.wave import MeasError

BANKS = [["g1", "g2", "g3", "g4"], ["g5", "g6", "g7", "g8"]]
GATE_LEVEL = 0.75
STEADY_PULSES = 8
CONSTANT_TOLERANCE = 1e-9


def constant(path, columns, name):
    column = columns[name]
    if column.max() - column.min() > CONSTANT_TOLERANCE * abs(column).max():
        raise MeasError(f"{path.name}: column '{name}' is not constant")
    return float(column[0])


def pulses(time, signal, level):
    rises = wave.crossings(time, signal, level, rising=True)
    falls = wave.crossings(time, signal, level, rising=False)
    if signal[0] >= level:
        rises = np.concatenate([[time[0]], rises])
    found = []
    for rise in rises:
        later = falls[falls > rise]
        found.append((rise, later[0] if later.size else None))
    return found


def in_order(events, index, period, end):
    # A pulse belongs to the steady sequence when it lasts about one period and
    # follows the previous phase by about one period.
    rise, fall, phase = events[index]
    width = (end if fall is None else fall) - rise
    if width > 1.5 * period or (fall is not None and width < 0.5 * period):
        return False
    if index == 0:
        return True
    last_rise, _, last_phase = events[index - 1]
    return phase == last_phase % 4 + 1 and 0.5 * period <= rise - last_rise <= 1.5 * period


def most_high(events, start, end):
    # Count the gates above the level at once inside the window.
    changes = []
    for rise, fall, _ in events:
        fall = end if fall is None else fall
        if fall > start and rise < end:
            changes += [(max(rise, start), 1), (min(fall, end), -1)]
    changes.sort(key=lambda change: (change[0], change[1]))
    count = most = 0
    for _, step in changes:
        count += step
        most = max(most, count)
    return most


def bank_recovery(time, gates, level, period, restart, label):
    events = sorted((rise, fall, phase + 1)
                    for phase, gate in enumerate(gates)
                    for rise, fall in pulses(time, gate, level))
    end = time[-1]
    record = (end - restart) / period

    # find the steady sequence that lasts to the end of the record
    bad = [index for index in range(len(events)) if not in_order(events, index, period, end)]
    first = bad[-1] + 1 if bad else 0
    steady = events[first:]
    if len(steady) < STEADY_PULSES or steady[-1][0] < end - 1.5 * period:
        report.progress(f"{label}: no steady phase sequence within {record:.1f} periods of the restart")
        return record, most_high(events, end - STEADY_PULSES * period, end)

    periods = max(steady[0][0] - restart, 0.0) / period
    high = most_high(events, steady[0][0], end)
    report.progress(f"{label}: steady {periods:.2f} periods after the restart, {high} phase(s) high at once")
    return periods, high


def farther_from_one(first, second):
    return max(first, second, key=lambda count: (abs(count - 1), count))


def case_recovery(path, columns, time):
    period = constant(path, columns, "period")
    restart = constant(path, columns, "restart_at")
    if not time[0] < restart < time[-1]:
        raise MeasError(f"{path.name}: the restart at {restart:g} s lies outside the record")
    half = columns["vdd"].mean() / 2
    periods, high = 0.0, 1
    for level in (GATE_LEVEL, half):
        for number, names in enumerate(BANKS, 1):
            gates = [columns[name] for name in names]
            label = f"{path.name} bank {number} at {level:.3f} V"
            found, count = bank_recovery(time, gates, level, period, restart, label)
            periods = max(periods, found)
            high = farther_from_one(high, count)
    return periods, high


def running_clear(path, columns, time):
    # Time the fall of running during the pause from the last CLK4X edge, and
    # from the last fall of the watched phase (1 or 3) that was refreshed least
    # recently.
    stop = constant(path, columns, "stop_at")
    restart = constant(path, columns, "restart_at")
    half = columns["vdd"].mean() / 2
    running = columns["running"]
    if np.interp(stop, time, running) < half:
        raise MeasError(f"{path.name}: running is low when CLK4X stops")
    falls = wave.crossings(time, running, half, rising=False)
    falls = falls[(falls > stop) & (falls < restart)]
    cleared = falls.size > 0
    fall = falls[0] if cleared else restart
    if not cleared:
        report.progress(f"{path.name}: running stays high through the pause")

    ages = []
    for name in ("ph1", "ph3"):
        phase = columns[name]
        if np.interp((stop + restart) / 2, time, phase) < half:
            last = wave.crossings(time, phase, half, rising=False)
            last = last[last < stop + (restart - stop) / 2]
            if last.size:
                ages.append(last[-1])
    if not ages:
        raise MeasError(f"{path.name}: neither phase 1 nor phase 3 falls before the pause and stays low")

    # Running must rise again, and only while the phases come one at a time.
    rises = wave.crossings(time, running, half, rising=True)
    rises = rises[rises > restart]
    restored = bool(rises.size) and running[-1] > half
    if restored:
        period = constant(path, columns, "period")
        for names in BANKS:
            events = [(rise, fall, phase + 1) for phase, name in enumerate(names)
                      for rise, fall in pulses(time, columns[name], GATE_LEVEL)]
            high = most_high(events, rises[0] - period / 2, rises[0] + period / 2)
            if high != 1:
                report.progress(f"{path.name}: running rises while {high} phases are high")
                restored = False
    return cleared, restored, fall - stop, fall - min(ages)


def held(path, columns, time):
    half = columns["vdd"].mean() / 2
    running = columns["running"]
    rises = wave.crossings(time, running, half, rising=True)
    if not rises.size:
        report.progress(f"{path.name}: running never rises")
        return False
    falls = wave.crossings(time, running, half, rising=False)
    if falls[falls > rises[0]].size:
        report.progress(f"{path.name}: running falls at {falls[falls > rises[0]][0] * 1e9:.2f} ns")
        return False
    return True


def main(argv=None):
    parser = report.Parser(prog="meas.recover")
    parser.add_argument("--part", choices=["all", "starts", "pauses"], default="all",
                        help="the forced starts with the 400 MHz run, the CLK4X pauses, or both")
    options = parser.parse_args(argv)
    names = ["vdd", "running", "ph1", "ph3"] + BANKS[0] + BANKS[1] + ["period", "restart_at", "stop_at"]

    # read the forced starts, the pauses and the lowest clock
    values = {}
    if options.part != "pauses":
        values.update(starts(names))
    if options.part != "starts":
        values.update(pauses(names))
    if options.part != "pauses":
        values.update(slow_clock())
    report.figures(values)


def starts(names):
    # the wrong ring patterns
    values = {}
    starts = report.matching("recover_start_*.txt")
    report.progress("reading " + " ".join(path.name for path in starts))
    periods, high = [], 1
    for path in starts:
        time, columns = wave.read(path, names)
        found, count = case_recovery(path, columns, time)
        periods.append(found)
        high = farther_from_one(high, count)
    values["start_recover_periods"] = max(periods)
    values["start_phases_high_max"] = high
    return values


def pauses(names):
    # the CLK4X stops with run high
    values = {}
    stops = report.matching("recover_stop_*.txt")
    report.progress("reading " + " ".join(path.name for path in stops))
    periods, high = [], 1
    cleared, restored, clear, timeout = True, True, [], []
    for path in stops:
        time, columns = wave.read(path, names)
        found, count = case_recovery(path, columns, time)
        periods.append(found)
        high = farther_from_one(high, count)
        fell, rose, after_stop, after_refresh = running_clear(path, columns, time)
        cleared = cleared and fell
        restored = restored and rose
        clear.append(after_stop)
        timeout.append(after_refresh)
    values["stop_recover_periods"] = max(periods)
    values["stop_phases_high_max"] = high
    values["running_cleared"] = int(cleared)
    values["running_restored"] = int(restored)
    values["clear_ns"] = 1e9 * max(clear)
    values["timeout_ns"] = 1e9 * min(timeout)
    return values


def slow_clock():
    # the lowest clock
    values = {}
    slow = report.matching("recover_slow.txt")[0]
    report.progress(f"reading {slow.name}")
    time, columns = wave.read(slow, ["vdd", "running"])
    values["running_held_400"] = int(held(slow, columns, time))
    return values


if __name__ == "__main__":
    sys.exit(report.run("meas.recover", main))
