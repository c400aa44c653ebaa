# Waveform tables and their arithmetic

import math
from pathlib import Path

import numpy as np


class MeasError(Exception):
    pass


def read(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path.name}: file is missing")

    # split into lines
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasError(f"{path.name}: file is not text")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasError(f"{path.name}: file is empty")

    # check the header
    number, header = lines[0]
    header = [name.lower() for name in header]
    if _is_number(header[0]):
        raise MeasError(f"{path.name}: no header line (line {number} holds numbers)")
    if header[0] != "time":
        raise MeasError(f"{path.name}: first column is '{header[0]}', not 'time'")
    for name in header:
        if _is_number(name):
            raise MeasError(f"{path.name}: header on line {number} holds a number ({name})")
        if header.count(name) > 1:
            raise MeasError(f"{path.name}: column '{name}' appears twice in the header")
    rows = lines[1:]

    # check the row shape
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasError(
                f"{path.name}: line {number} has {len(fields)} fields, the header has {len(header)}")
    if len(rows) < 2:
        raise MeasError(f"{path.name}: {len(rows)} data rows, at least 2 are needed")

    # convert to numbers
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not _is_number(field):
                    raise MeasError(f"{path.name}: line {number} has a field that is not a number ({field[:30]})")
        raise MeasError(f"{path.name}: a field is not a number")
    bad = np.flatnonzero(~np.isfinite(table).all(axis=1))
    if bad.size:
        raise MeasError(f"{path.name}: line {rows[bad[0]][0]} holds a value that is not finite")

    # check the time axis
    time = table[:, 0]
    step = np.flatnonzero(np.diff(time) <= 0)
    if step.size:
        raise MeasError(f"{path.name}: time does not increase at line {rows[step[0] + 1][0]}")

    # pick the columns
    columns = {}
    for name in names:
        key = name.lower()
        if key not in header[1:]:
            raise MeasError(f"{path.name}: no column '{name}' (columns: {' '.join(header)})")
        columns[name] = table[:, header.index(key)]
    return time, columns


def header(path):
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path.name}: file is missing")
    with open(path) as stream:
        for line in stream:
            if line.split():
                return [name.lower() for name in line.split()]
    raise MeasError(f"{path.name}: file is empty")


def write(path, time, columns):
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16s}" for name in ["time"] + names) + "\n")
        np.savetxt(stream, table, fmt="% .16e", delimiter=" ")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def cut(time, signal, start, stop):
    # Add the window ends as samples, so that sums over the cut are exact for the
    # piecewise-linear signal.
    inner = time[(time > start) & (time < stop)]
    points = np.concatenate([[start], inner, [stop]])
    return points, np.interp(points, time, signal)


def refine(time, first, second):
    # Add the points where two piecewise-linear signals cross, so that min and max
    # of the pair stay piecewise linear between samples.
    difference = first - second
    sign = np.sign(difference)
    index = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    if not index.size:
        return time, first, second
    fraction = difference[index] / (difference[index] - difference[index + 1])
    crossing = time[index] + fraction * (time[index + 1] - time[index])
    points = np.sort(np.concatenate([time, crossing]))
    return points, np.interp(points, time, first), np.interp(points, time, second)


def mean(time, signal):
    area = np.diff(time) * (signal[:-1] + signal[1:]) / 2
    return area.sum() / (time[-1] - time[0])


def mean_product(time, first, second):
    step = np.diff(time)
    a0, a1, b0, b1 = first[:-1], first[1:], second[:-1], second[1:]
    area = step * (2 * a0 * b0 + a0 * b1 + a1 * b0 + 2 * a1 * b1) / 6
    return area.sum() / (time[-1] - time[0])


def tone(time, signal, frequency, edges):
    """Complex amplitude at one frequency over each interval between edges.

    The signal is taken as linear between samples and integrated against
    exp(-j w t) in closed form, segment by segment, so uneven steps need no
    resampling. A whole number of periods in an interval makes the result exact
    for any sinusoid at the tone and free of DC and the other coherent tones.
    """
    edges = np.asarray(edges, dtype=float)
    inner = time[(time > edges[0]) & (time < edges[-1])]
    points = np.union1d(inner, edges)
    values = np.interp(points, time, signal)
    omega = 2 * math.pi * frequency
    phasor = np.exp(-1j * omega * points)

    # integrate the slope terms
    u = omega * np.diff(points)
    growth = -(u / 2) * np.sinc(u / (2 * math.pi)) ** 2 - 1j * np.sinc(u / math.pi)
    segment = np.diff(values) * phasor[:-1] * growth / omega
    running = np.concatenate([[0], np.cumsum(segment)])

    # add the end terms
    index = np.searchsorted(points, edges)
    first, last = index[:-1], index[1:]
    ends = (values[first] * phasor[first] - values[last] * phasor[last]) / (1j * omega)
    integral = ends + running[last] - running[first]
    return 2 * integral / np.diff(edges)


def whole_periods(duration, frequency, tolerance=1e-6):
    count = duration * frequency
    whole = round(count)
    return whole >= 1 and abs(count - whole) <= tolerance * count


def crossings(time, signal, level, rising):
    if rising:
        index = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    else:
        index = np.flatnonzero((signal[:-1] >= level) & (signal[1:] < level))
    x0, x1 = signal[index], signal[index + 1]
    return time[index] + (level - x0) / (x1 - x0) * (time[index + 1] - time[index])
