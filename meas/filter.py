# Filter loss, rejection and supply power

import math
import sys

import numpy as np

from meas import report, wave
from meas.wave import MeasError


def measure(time, columns, fc, offset, window, power):
    # check the tones and the window
    if fc <= 0:
        raise MeasError(f"--fc must be positive, not {fc:g}")
    if offset < 0 or offset >= fc:
        raise MeasError(f"--offset must lie in [0, fc), not {offset:g}")
    tones = [fc, fc - offset, fc + offset] if offset > 0 else [fc]
    for frequency in tones:
        if not wave.whole_periods(window, frequency):
            raise MeasError(f"window of {window:g} s is not a whole number of periods at {frequency:g} Hz")
    if window > (time[-1] - time[0]) * (1 + 1e-9):
        raise MeasError(f"window of {window:g} s is longer than the record ({time[-1] - time[0]:g} s)")
    edges = [max(time[-1] - window, time[0]), time[-1]]

    # take S21 at each tone
    gains = []
    for frequency in tones:
        source = abs(wave.tone(time, columns["vemf"], frequency, edges)[0])
        output = abs(wave.tone(time, columns["vout"], frequency, edges)[0])
        if source <= 1e-3 * np.max(np.abs(columns["vemf"])):
            raise MeasError(f"vemf carries no tone at {frequency:g} Hz in the window")
        if output == 0:
            raise MeasError(f"vout carries no tone at {frequency:g} Hz in the window")
        gains.append(20 * math.log10(2 * output / source))

    # derive the figures
    values = {"il_db": -gains[0]}
    if offset > 0:
        values["rej_lo_db"] = gains[0] - gains[1]
        values["rej_hi_db"] = gains[0] - gains[2]
    if power:
        points, vdd = wave.cut(time, columns["vdd"], *edges)
        _, idd = wave.cut(time, columns["idd"], *edges)
        values["power_mw"] = 1e3 * wave.mean_product(points, vdd, idd)
    return values


def main(argv=None):
    parser = report.Parser(prog="meas.filter")
    parser.add_argument("--fc", type=float, required=True)
    parser.add_argument("--offset", type=float, required=True)
    parser.add_argument("--window", type=float, required=True)
    parser.add_argument("--power", action="store_true")
    parser.add_argument("--file", default="filter.txt")
    options = parser.parse_args(argv)

    path = report.run_dir() / options.file
    report.progress(f"reading {options.file}")
    names = ["vemf", "vout"] + (["vdd", "idd"] if options.power else [])
    time, columns = wave.read(path, names)
    values = measure(time, columns, options.fc, options.offset, options.window, options.power)
    report.figures(values)


if __name__ == "__main__":
    sys.exit(report.run("meas.filter", main))
