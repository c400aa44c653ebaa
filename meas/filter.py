# Filter loss, rejection and supply power

import argparse
import math
import sys

import numpy as np

from meas import report, wave
from meas.wave import MeasError


def spacing_label(spacing):
    # name a spacing in MHz, with p for the decimal point
    text = f"{spacing / 1e6:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def crossing(points, drop):
    # first offset, walking out from fc, where the gain falls drop dB below fc
    inner_offset, inner_gain = 0.0, 0.0
    for spacing, gain in points:
        if gain <= -drop:
            return inner_offset + (spacing - inner_offset) * (-drop - inner_gain) / (gain - inner_gain)
        inner_offset, inner_gain = spacing, gain
    return None


def width(offsets, lower, upper, drop=3.0):
    """Width between the drop-dB points below and above fc, in Hz.

    Gains are relative to fc, in dB, and are interpolated linearly in dB
    between the tones on each side.
    """
    order = sorted(range(len(offsets)), key=lambda index: offsets[index])
    spacings = [offsets[index] for index in order]
    below = crossing(zip(spacings, [lower[index] for index in order]), drop)
    above = crossing(zip(spacings, [upper[index] for index in order]), drop)
    if below is None or above is None:
        side = "below" if below is None else "above"
        raise MeasError(f"the gain never falls {drop:g} dB {side} fc within the offsets")
    return below + above


def measure(time, columns, fc, offset, window, power, offsets=(), band=False):
    # check the tones and the window
    if fc <= 0:
        raise MeasError(f"--fc must be positive, not {fc:g}")
    if offset < 0 or offset >= fc:
        raise MeasError(f"--offset must lie in [0, fc), not {offset:g}")
    for spacing in offsets:
        if not math.isfinite(spacing) or spacing <= 0 or spacing >= fc:
            raise MeasError(f"--offsets must lie in (0, fc), not {spacing:g}")
        if abs(spacing / 1e3 - round(spacing / 1e3)) > 1e-6 * spacing / 1e3:
            raise MeasError(f"--offsets must be whole kHz, not {spacing:g}")
    labels = [spacing_label(spacing) for spacing in offsets]
    if len(set(labels)) != len(labels):
        raise MeasError("--offsets names a spacing twice")
    tones = [fc, fc - offset, fc + offset] if offset > 0 else [fc]
    for spacing in offsets:
        tones += [fc - spacing, fc + spacing]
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
    first = 3 if offset > 0 else 1
    for index, label in enumerate(labels):
        values[f"rel_lo{label}_db"] = gains[first + 2 * index] - gains[0]
        values[f"rel_hi{label}_db"] = gains[first + 2 * index + 1] - gains[0]
    if band:
        if not offsets:
            raise MeasError("--width needs --offsets")
        lower = [values[f"rel_lo{label}_db"] for label in labels]
        upper = [values[f"rel_hi{label}_db"] for label in labels]
        values["bw3_mhz"] = width(offsets, lower, upper) / 1e6
    if power:
        points, vdd = wave.cut(time, columns["vdd"], *edges)
        _, idd = wave.cut(time, columns["idd"], *edges)
        values["power_mw"] = 1e3 * wave.mean_product(points, vdd, idd)
    return values


def spacings(text):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}")


def main(argv=None):
    parser = report.Parser(prog="meas.filter")
    parser.add_argument("--fc", type=float, required=True)
    parser.add_argument("--offset", type=float, required=True)
    parser.add_argument("--window", type=float, required=True)
    parser.add_argument("--offsets", type=spacings, default=[])
    parser.add_argument("--power", action="store_true")
    parser.add_argument("--width", action="store_true", help="3 dB width from the offsets, relative to the gain at fc")
    parser.add_argument("--file", default="filter.txt")
    options = parser.parse_args(argv)

    path = report.run_dir() / options.file
    report.progress(f"reading {options.file}")
    names = ["vemf", "vout"] + (["vdd", "idd"] if options.power else [])
    time, columns = wave.read(path, names)
    values = measure(time, columns, options.fc, options.offset, options.window, options.power, options.offsets,
                     options.width)
    report.figures(values)


if __name__ == "__main__":
    sys.exit(report.run("meas.filter", main))
