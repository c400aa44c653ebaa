# Switch-gate phases of the clock generator

import sys

import numpy as np

from meas import report, wave
from meas.wave import MeasError

GATES = ["g1", "g2", "g3", "g4", "g5", "g6", "g7", "g8"]
STEADY_PERIODS = 8
PAIRS = ["12", "23", "34", "41"]


def first_phase(time, bank, start, threshold):
    firsts = []
    for gate in bank:
        rises = wave.crossings(time, gate, threshold, rising=True)
        rises = rises[rises > start]
        firsts.append(rises[0] if rises.size else np.inf)
    if not np.isfinite(min(firsts)):
        return 0
    return int(np.argmin(firsts)) + 1


def farther(first, second):
    # Rank a phase by its distance from phase 1, and take the larger on a tie.
    return max(first, second, key=lambda phase: (abs(phase - 1), phase))


def pulses_in(rises, falls, begin, end, label):
    pulses = []
    for phase in range(4):
        inside = rises[phase][(rises[phase] >= begin) & (rises[phase] < end)]
        if inside.size != 1:
            raise MeasError(
                f"{label}: phase {phase + 1} rises {inside.size} times in the period from {begin * 1e9:.4f} ns")
        later = falls[phase][falls[phase] > inside[0]]
        if not later.size:
            return None
        pulses.append((inside[0], later[0]))
    return pulses


def periods(time, bank, start, threshold, label):
    rises = [wave.crossings(time, gate, threshold, rising=True) for gate in bank]
    falls = [wave.crossings(time, gate, threshold, rising=False) for gate in bank]
    anchors = rises[0][rises[0] > start]

    # Collect whole periods from the end. Only the last period can lack a fall,
    # when the record stops while a gate is high.
    found = []
    for index in range(len(anchors) - 2, -1, -1):
        pulses = pulses_in(rises, falls, anchors[index], anchors[index + 1], label)
        if pulses is None:
            if found:
                raise MeasError(f"{label}: a gate stops switching before the end of the record")
            continue
        found.append((pulses, anchors[index + 1]))
        if len(found) == STEADY_PERIODS:
            return found[::-1]
    raise MeasError(f"{label}: {len(found)} whole periods after run rises, {STEADY_PERIODS} are needed")


def weighted_median(values, weights):
    order = np.argsort(values)
    cumulative = np.cumsum(weights[order])
    return values[order][np.searchsorted(cumulative, cumulative[-1] / 2)]


def levels(time, gate, start, stop, threshold):
    points, values = wave.cut(time, gate, start, stop)
    weights = np.zeros_like(points)
    step = np.diff(points)
    weights[:-1] += step / 2
    weights[1:] += step / 2
    low = values < threshold
    return weighted_median(values[low], weights[low]), weighted_median(values[~low], weights[~low])


def edge(time, gate, low, high, near, rising, label):
    # Locate the edge by its own 50 % crossing, then widen to 10 % and 90 %.
    swing = high - low
    middle = wave.crossings(time, gate, low + 0.5 * swing, rising)
    bottom = wave.crossings(time, gate, low + 0.1 * swing, rising)
    top = wave.crossings(time, gate, low + 0.9 * swing, rising)
    if not middle.size:
        raise MeasError(f"{label}: an edge never reaches 50 % of its swing")
    center = middle[np.argmin(np.abs(middle - near))]
    before, after = (bottom, top) if rising else (top, bottom)
    before = before[before <= center]
    after = after[after >= center]
    if not before.size or not after.size:
        raise MeasError(f"{label}: an edge near {near * 1e9:.4f} ns does not span 10 to 90 % of its swing")
    return after[0] - before[-1]


def bank_figures(time, bank, start, threshold, label):
    steady = periods(time, bank, start, threshold, label)
    widths = np.array([[fall - rise for rise, fall in pulses] for pulses, _ in steady])
    gaps = np.array([
        [pulses[phase + 1][0] - pulses[phase][1] for phase in range(3)] + [end - pulses[3][1]]
        for pulses, end in steady])

    # time the edges against each gate's own levels
    begin = steady[0][0][0][0]
    stop = max(fall for pulses, _ in steady for _, fall in pulses)
    rises, falls = [], []
    for phase, gate in enumerate(bank):
        low, high = levels(time, gate, begin, stop, threshold)
        name = f"{label} phase {phase + 1}"
        for pulses, _ in steady:
            rise, fall = pulses[phase]
            rises.append(edge(time, gate, low, high, rise, True, name))
            falls.append(edge(time, gate, low, high, fall, False, name))
    return widths, gaps, max(rises), max(falls)


def measure(path, threshold):
    time, columns = wave.read(path, ["run"] + GATES)

    # find where run rises
    run = columns["run"]
    middle = (run.min() + run.max()) / 2
    starts = wave.crossings(time, run, middle, rising=True)
    if run.max() - run.min() <= 0 or not starts.size:
        raise MeasError(f"{path.name}: run never rises")
    start = starts[0]

    # measure each bank
    phase = None
    widths, gaps, rise, fall = [], [], [], []
    for number, names in enumerate([GATES[:4], GATES[4:]], 1):
        bank = [columns[name] for name in names]
        found = first_phase(time, bank, start, threshold)
        phase = found if phase is None else farther(phase, found)
        label = f"{path.name} bank {number}"
        bank_widths, bank_gaps, bank_rise, bank_fall = bank_figures(time, bank, start, threshold, label)
        widths.append(bank_widths)
        gaps.append(bank_gaps)
        rise.append(bank_rise)
        fall.append(bank_fall)
    widths = np.concatenate(widths)
    gaps = np.concatenate(gaps)

    # reduce to figures in ps
    values = {"first_phase": phase}
    for index in range(4):
        values[f"width{index + 1}_ps"] = 1e12 * widths[:, index].mean()
    values["width_spread_ps"] = 1e12 * (widths.max() - widths.min())
    for index, pair in enumerate(PAIRS):
        values[f"gap{pair}_ps"] = 1e12 * gaps[:, index].min()
    values["gap_min_ps"] = 1e12 * gaps.min()
    values["gap_max_ps"] = 1e12 * gaps.max()
    values["rise_ps"] = 1e12 * max(rise)
    values["fall_ps"] = 1e12 * max(fall)
    return values


def combine(files):
    values = {"first_phase": files[0]["first_phase"]}
    for each in files[1:]:
        values["first_phase"] = farther(values["first_phase"], each["first_phase"])
    for name in files[0]:
        column = [each[name] for each in files]
        if name.startswith("width") and name != "width_spread_ps":
            values[name] = float(np.mean(column))
        elif name in ("width_spread_ps", "gap_max_ps", "rise_ps", "fall_ps"):
            values[name] = max(column)
        elif name.startswith("gap"):
            values[name] = min(column)
    return values


def main(argv=None):
    parser = report.Parser(prog="meas.clock")
    parser.add_argument("--threshold", type=float, default=0.75)
    parser.add_argument("--files", default="clkgen_*.txt")
    options = parser.parse_args(argv)

    paths = report.matching(options.files)
    report.progress("reading " + " ".join(path.name for path in paths))
    report.figures(combine([measure(path, options.threshold) for path in paths]))


if __name__ == "__main__":
    sys.exit(report.run("meas.clock", main))
