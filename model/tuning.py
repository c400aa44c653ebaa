# Tuning range of the model

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import bench, corners, figures, lptv  # noqa: E402

CURVE_CENTRES = (100e6, 150e6, 200e6, 250e6, 320e6, 434e6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.tuning")
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--corners", default="tt,ff_hot,ss_hot",
                        help="the first is drawn in the S21 plot; ff_hot has the most loss and ss_hot the narrowest band")
    parser.add_argument("--step", type=float, default=10e6)
    parser.add_argument("--reuse", action="store_true", help="take each corner's parameters from its last run in OUT")
    parser.add_argument("--commit", help="commit named in the titles, the tree's own by default")
    options = parser.parse_args(argv)
    plots = Path(options.plots)
    plots.mkdir(parents=True, exist_ok=True)
    names = options.corners.split(",")
    commit = options.commit or corners.head_commit()

    # Sweep the centre at each corner
    centres = np.arange(100e6, 434e6 + 1, options.step)
    centres = np.union1d(centres, [320e6, 434e6])
    sweeps, curves = {}, {}
    for corner in names:
        parameters = corners.parameters(corner, options.out, options.reuse)
        rows = []
        for fc in centres:
            filter_model = lptv.model(parameters, fc)
            loss = figures.centre(filter_model, fc)["il_db"]
            band = figures.band(filter_model, fc)
            rows.append((fc, loss, band["bw_mhz"]))
            if corner in names[:2] and np.any(np.isclose(fc, CURVE_CENTRES)):
                offsets = np.linspace(-150e6, 150e6, 301)
                frequencies = fc + offsets[fc + offsets > 20e6]
                curves[(corner, fc)] = (frequencies, 20 * np.log10(np.abs(filter_model.gain(frequencies))))
        bench.progress(f"tuning: {corner} swept over {len(centres)} centres")
        sweeps[corner] = np.array(rows)

    # S21 at several centres
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    colours = dict(zip(CURVE_CENTRES, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    for (corner, fc), (frequencies, gains) in curves.items():
        style = "-" if corner == names[0] else "--"
        label = f"{fc / 1e6:.0f} MHz" if corner == names[0] else None
        axes.plot(frequencies / 1e6, gains, style, color=colours[min(colours, key=lambda c: abs(c - fc))],
                  linewidth=1, label=label)
    axes.plot([], [], "k-", linewidth=1, label=names[0])
    axes.plot([], [], "k--", linewidth=1, label=names[1])
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_ylim(-40, 0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    axes.set_title(f"LPTV model, block parameters of each corner, commit {commit}", fontsize=8)
    figure.tight_layout()
    figure.savefig(plots / "tuning_s21.png")
    plt.close(figure)

    # Loss and band against the centre
    figure, (loss_axes, band_axes) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=80, sharex=True)
    for corner, rows in sweeps.items():
        loss_axes.plot(rows[:, 0] / 1e6, rows[:, 1], linewidth=1, label=corner)
        band_axes.plot(rows[:, 0] / 1e6, rows[:, 2], linewidth=1, label=corner)
    loss_axes.axhline(4.0, color="k", linewidth=0.6, linestyle=":")
    band_axes.axhline(5.0, color="k", linewidth=0.6, linestyle=":")
    band_axes.axhline(20.0, color="k", linewidth=0.6, linestyle=":")
    loss_axes.set_ylabel("Insertion loss (dB)")
    band_axes.set_ylabel("3 dB width (MHz)")
    band_axes.set_xlabel("Centre fc (MHz)")
    band_axes.set_ylim(0, 22)
    for axes in (loss_axes, band_axes):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    loss_axes.set_title(f"LPTV model, block parameters of each corner, commit {commit}", fontsize=8)
    figure.tight_layout()
    figure.savefig(plots / "tuning_loss.png")
    plt.close(figure)
    for name in ("tuning_s21.png", "tuning_loss.png"):
        bench.progress(f"tuning: wrote {plots / name} ({(plots / name).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    sys.exit(bench.run("model.tuning", main))
