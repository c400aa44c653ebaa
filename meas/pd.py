# Power-down current and node levels

import sys

import numpy as np

from meas import report, wave
from meas.wave import MeasError


def measure(path, last):
    nodes = [name for name in wave.header(path)[1:] if name.startswith("n_")]
    if not nodes:
        raise MeasError(f"{path.name}: no node columns (names starting with n_)")
    time, columns = wave.read(path, ["vdd", "idd"] + nodes)
    if last > (time[-1] - time[0]) * (1 + 1e-9):
        raise MeasError(f"{path.name}: record of {time[-1] - time[0]:g} s is shorter than --last {last:g} s")
    start = max(time[-1] - last, time[0])

    # average the current
    points, idd = wave.cut(time, columns["idd"], start, time[-1])
    current = wave.mean(points, idd)

    # average each node's distance from the nearer rail
    window, vdd = wave.cut(time, columns["vdd"], start, time[-1])
    distances = {}
    for node in nodes:
        _, level = wave.cut(time, columns[node], start, time[-1])
        points, low, high = wave.refine(window, level, vdd - level)
        distances[node] = wave.mean(points, np.minimum(low, high))
    return current, distances


def main(argv=None):
    parser = report.Parser(prog="meas.pd")
    parser.add_argument("--files", default="pd_*.txt")
    parser.add_argument("--last", type=float, default=10e-6)
    options = parser.parse_args(argv)
    if options.last <= 0:
        raise MeasError(f"--last must be positive, not {options.last:g}")

    paths = report.matching(options.files)
    report.progress("reading " + " ".join(path.name for path in paths))
    currents = []
    worst = None
    for path in paths:
        current, distances = measure(path, options.last)
        currents.append(current)
        for node, distance in distances.items():
            if worst is None or distance > worst[0]:
                worst = (distance, node, path.name)

    report.progress(f"# worst node {worst[1]} in {worst[2]}")
    report.figures({"idd_ua": 1e6 * max(currents), "node_rail_mv": 1e3 * worst[0]})


if __name__ == "__main__":
    sys.exit(report.run("meas.pd", main))
