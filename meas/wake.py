# Wake-up time from the output envelope

import math
import sys

import numpy as np

from meas import report, wave
from meas.wave import MeasError

SETTLED_PERIODS = 20
LEAST_PERIODS = 40
SETTLED_SPREAD_DB = 0.2
BAND_DB = 1.0


def measure(time, vout, fc, enable):
    if fc <= 0:
        raise MeasError(f"--fc must be positive, not {fc:g}")
    if enable < time[0]:
        raise MeasError(f"--t-enable {enable:g} s lies before the record starts ({time[0]:g} s)")

    # take the envelope over whole periods
    period = 1 / fc
    count = math.floor((time[-1] - enable) / period + 1e-9)
    if count < LEAST_PERIODS:
        raise MeasError(f"record holds {max(count, 0)} periods of fc after --t-enable, {LEAST_PERIODS} are needed")
    edges = enable + period * np.arange(count + 1)
    edges[-1] = min(edges[-1], time[-1])
    envelope = np.abs(wave.tone(time, vout, fc, edges))

    # find the final amplitude
    settled = envelope[-SETTLED_PERIODS:]
    if settled.min() <= 0:
        raise MeasError("output has not settled (no tone at fc in the last periods)")
    spread = 20 * math.log10(settled.max() / settled.min())
    if spread > SETTLED_SPREAD_DB:
        raise MeasError(f"output has not settled (last {SETTLED_PERIODS} periods spread over {spread:.3f} dB)")
    final = settled.mean()

    # find the last period outside the band
    band = 10 ** (BAND_DB / 20)
    outside = np.flatnonzero((envelope > final * band) | (envelope < final / band))
    last = outside[-1] if outside.size else 0
    return {"wake_us": 1e6 * (edges[last + 1] - enable)}


def ready_rise(time, ready, supply, enable):
    """First rise of READY through half the supply after enable, in seconds from enable.

    READY must stay high from that rise to the end of the record, so a pulse or a
    second rise is refused rather than read.
    """
    level = supply / 2
    if (ready[time < enable] >= level).any():
        raise MeasError("READY is high before --t-enable")
    after = time >= enable
    rises = wave.crossings(time[after], ready[after], level, rising=True)
    falls = wave.crossings(time[after], ready[after], level, rising=False)
    if not rises.size:
        raise MeasError("READY does not rise in the record")
    if falls.size or rises.size > 1:
        raise MeasError(f"READY rises {rises.size} and falls {falls.size} times after --t-enable, once and never")
    return rises[0] - enable


def ready_figures(time, ready, supply, enable, wake_us):
    rise_us = 1e6 * ready_rise(time, ready, supply, enable)
    return {"ready_us": rise_us, "ready_after_wake_us": rise_us - wake_us}


def main(argv=None):
    parser = report.Parser(prog="meas.wake")
    parser.add_argument("--fc", type=float, required=True)
    parser.add_argument("--t-enable", type=float, required=True)
    parser.add_argument("--file", default="wake.txt")
    parser.add_argument("--ready", action="store_true",
                        help="also time READY from the ready and vdd columns")
    options = parser.parse_args(argv)

    path = report.run_dir() / options.file
    report.progress(f"reading {options.file}")
    names = ["vout", "ready", "vdd"] if options.ready else ["vout"]
    time, columns = wave.read(path, names)
    values = measure(time, columns["vout"], options.fc, options.t_enable)

    # time READY against the settled output
    if options.ready:
        supply = float(np.median(columns["vdd"]))
        if supply <= 0:
            raise MeasError(f"vdd column holds {supply:g} V")
        values.update(ready_figures(time, columns["ready"], supply, options.t_enable, values["wake_us"]))
    report.figures(values)


if __name__ == "__main__":
    sys.exit(report.run("meas.wake", main))
