# Switch-gate phases of the clock generator

import sys

import numpy as np

from meas import report, wave
from meas.wave import MeasError

GATES = ["g1", "g2", "g3", "g4", "g5", "g6", "g7", "g8"]
STEADY_PERIODS = 8
PAIRS = ["12", "23", "34", "41"]
DEFAULT_THRESHOLD = 0.75
LEVEL_TOLERANCE = 1e-3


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


def periods(time, bank, start, threshold, label, count=STEADY_PERIODS):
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
        if len(found) == count:
            return found[::-1]
    raise MeasError(f"{label}: {len(found)} whole periods after run rises, {count} are needed")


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


def bank_figures(time, bank, start, threshold, label, count):
    steady = periods(time, bank, start, threshold, label, count)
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


def level_from(path, column, name):
    # The deck writes the level as a constant column, so it travels with the waveforms.
    if column.max() - column.min() > LEVEL_TOLERANCE:
        raise MeasError(f"{path.name}: column '{name}' is not constant "
                        f"({column.min():.4f} to {column.max():.4f} V)")
    return float(column.mean())


def measure(path, threshold, column=None, count=STEADY_PERIODS):
    time, columns = wave.read(path, ["run"] + GATES + ([column] if column else []))
    if column:
        threshold = level_from(path, columns[column], column)

    # find where run rises
    run = columns["run"]
    middle = (run.min() + run.max()) / 2
    starts = wave.crossings(time, run, middle, rising=True)
    if run.max() - run.min() <= 0 or not starts.size:
        raise MeasError(f"{path.name}: run never rises")
    start = starts[0]

    # the threshold must lie inside the gate swing
    low = min(columns[name].min() for name in GATES)
    high = max(columns[name].max() for name in GATES)
    if not low < threshold < high:
        raise MeasError(f"{path.name}: threshold {threshold:.4f} V lies outside the gate swing "
                        f"({low:.4f} to {high:.4f} V)")

    # measure each bank
    phase = None
    widths, gaps, rise, fall = [], [], [], []
    for number, names in enumerate([GATES[:4], GATES[4:]], 1):
        bank = [columns[name] for name in names]
        found = first_phase(time, bank, start, threshold)
        phase = found if phase is None else farther(phase, found)
        label = f"{path.name} bank {number}"
        bank_widths, bank_gaps, bank_rise, bank_fall = bank_figures(time, bank, start, threshold, label, count)
        widths.append(bank_widths)
        gaps.append(bank_gaps)
        rise.append(bank_rise)
        fall.append(bank_fall)
    widths = np.concatenate(widths)
    gaps = np.concatenate(gaps)

    # reduce to figures in ps
    values = {"first_phase": phase}
    if column:
        values["threshold_v"] = threshold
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


def combine(files, names=None):
    values = {"first_phase": files[0]["first_phase"]}
    for each in files[1:]:
        values["first_phase"] = farther(values["first_phase"], each["first_phase"])

    # one run has one turn-on level
    if "threshold_v" in files[0]:
        levels = [each["threshold_v"] for each in files]
        if max(levels) - min(levels) > LEVEL_TOLERANCE:
            where = ", ".join(f"{name} {level:.4f} V" for name, level in zip(names or [], levels))
            raise MeasError(f"the files disagree on the threshold ({where or levels})")
        values["threshold_v"] = levels[0]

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
    parser.add_argument("--threshold", type=float)
    parser.add_argument("--threshold-column")
    parser.add_argument("--periods", type=int, default=STEADY_PERIODS)
    parser.add_argument("--files", default="clkgen_*.txt")
    options = parser.parse_args(argv)
    if options.threshold is not None and options.threshold_column:
        raise MeasError("give --threshold or --threshold-column, not both")
    if options.periods < 1:
        raise MeasError(f"--periods must be at least 1, not {options.periods}")
    threshold = DEFAULT_THRESHOLD if options.threshold is None else options.threshold

    paths = report.matching(options.files)
    report.progress("reading " + " ".join(path.name for path in paths))
    files = [measure(path, threshold, options.threshold_column, options.periods) for path in paths]
    report.figures(combine(files, [path.name for path in paths]))


if __name__ == "__main__":
    sys.exit(report.run("meas.clock", main))
