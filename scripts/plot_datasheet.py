#!/usr/bin/env python3
"""Datasheet plots from signoff run folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import wave  # noqa: E402


def gates(folder, out, label):
    time, columns = wave.read(folder / "clkgen_0.txt", ["g1", "g2", "g3", "g4"])

    # show the last switching period and a half
    period = 4 / 1.28e9
    keep = time > time[-1] - 1.5 * period
    figure, axes = plt.subplots(figsize=(6, 2.6))
    for index in range(4):
        name = f"g{index + 1}"
        axes.plot(1e9 * (time[keep] - time[keep][0]), columns[name][keep], label=name)
    axes.axhline(0.75, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("switch gate (V)")
    axes.set_title(f"Switch gates of bank A, CLK4X at 1.28 GHz, {label}", fontsize=9, pad=26)
    axes.legend(fontsize=7, ncol=4, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def spectrum(folder, out, window, fc, label):
    time, columns = wave.read(folder / "filter.txt", ["vemf", "vout"])

    # resample the last window evenly and take both spectra
    points = 4096
    even = np.linspace(time[-1] - window, time[-1], points, endpoint=False)
    figure, axes = plt.subplots(figsize=(6, 2.6))
    for name, scale, text in (("vemf", 0.5, "available at the input"), ("vout", 1.0, "output into 50 ohm")):
        signal = np.interp(even, time, columns[name]) * scale
        amplitude = 2 * np.abs(np.fft.rfft(signal)) / points
        frequency = np.fft.rfftfreq(points, window / points)
        power = 10 * np.log10(np.maximum(amplitude, 1e-9) ** 2 / 2 / 50 / 1e-3)
        axes.plot(1e-6 * frequency, power, label=text, linewidth=0.9)
    axes.set_xlim(0, 2 * fc * 1e-6)
    axes.set_ylim(-80, 0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBm)")
    axes.set_title(f"Tones at fc and fc ± 50 MHz, fc = {fc * 1e-6:.0f} MHz, {label}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clkgen", type=Path, required=True, help="run folder of the clkgen bench")
    parser.add_argument("--filter", type=Path, required=True, help="run folder of the f320 bench")
    parser.add_argument("--label", default="schematic, tt")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    options = parser.parse_args()

    options.out.mkdir(parents=True, exist_ok=True)
    gates(options.clkgen, options.out / "switch_gates.png", options.label)
    spectrum(options.filter, options.out / "f320_spectrum.png", 100e-9, 320e6, options.label)


if __name__ == "__main__":
    main()
