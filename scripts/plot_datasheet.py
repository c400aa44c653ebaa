#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import datasheet  # noqa: E402
from datasheet import DatasheetError, printed  # noqa: E402
from meas import wake as wake_meas, wave  # noqa: E402
from meas.wave import MeasError  # noqa: E402
from model import lptv, tuning  # noqa: E402

CENTRES = (100e6, 320e6)
TUNING_CORNERS = ("tt", "ff_hot", "ss_hot")
SPAN = 75e6
SIZE = (6, 2.8)
DPI = 90


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def model_bench(config):
    names = [name for name, bench in config["benches"].items() if "model.bench" in bench.get("command", "")]
    if len(names) != 1:
        raise DatasheetError(f"{len(names)} model benches in the configuration, 1 is needed")
    return names[0]


def parameters_path(spec, config, corner):
    path = spec / model_bench(config) / corner / "model_parameters.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; the model bench of the run did not keep its parameters")
    return path


def s21(spec, config, out, commit):
    benches = datasheet.filter_benches(config, CENTRES)
    worst = datasheet.least_rejection_corner(spec, config, CENTRES)
    shown = ["tt"] if worst == "tt" else ["tt", worst]
    figure, panels = plt.subplots(1, 2, figsize=SIZE)
    colours = {"tt": "tab:blue", worst: "tab:red"}

    for axes, fc in zip(panels, CENTRES):
        bench, offset = benches[fc]
        for corner in shown:
            # draw the model curve from the run's block parameters
            parameters = lptv.load_parameters(parameters_path(spec, config, corner))
            filter_model = lptv.model(parameters, fc)
            frequencies = np.linspace(fc - SPAN, fc + SPAN, 151)
            gains = 20 * np.log10(np.abs(filter_model.gain(frequencies)))
            axes.plot(frequencies / 1e6, gains, color=colours[corner], linewidth=1, label=f"model, {corner}")

            # mark the transistor points, each rejection taken from the centre gain
            figures = {}
            for name in ("il_db", "rej_lo_db", "rej_hi_db"):
                found = printed(spec, bench, corner, name)
                if len(found) != 1:
                    raise DatasheetError(f"{spec / bench / corner}: {len(found)} values of {name}, 1 is needed")
                figures[name] = found[0][1]
            centre = -figures["il_db"]
            points = [(fc - offset, centre - figures["rej_lo_db"]), (fc, centre), (fc + offset, centre - figures["rej_hi_db"])]
            axes.plot([p[0] / 1e6 for p in points], [p[1] for p in points], "o", color=colours[corner],
                      markersize=4, markerfacecolor="none", label=f"transistors, {corner}")
        print(f"plot_datasheet: S21 at {fc / 1e6:.0f} MHz from the model and {bench}", flush=True)
        axes.set_title(f"fc = {fc / 1e6:.0f} MHz", fontsize=8)
        axes.set_xlabel("Frequency (MHz)", fontsize=8)
        axes.set_ylim(-45, 0)
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
    panels[0].set_ylabel("S21 (dB)", fontsize=8)
    panels[1].legend(fontsize=6, loc="lower right")
    figure.suptitle(f"LPTV model (lines) and transistors (points), run of commit {commit}", fontsize=8)
    save(figure, out / "s21_centres.png")
    return worst


def tuning_plots(spec, config, out, commit, scratch):
    # Give model.tuning the run's parameters in the folder layout of its own runs,
    # so that --reuse loads them and no block simulation runs.
    for corner in TUNING_CORNERS:
        source = parameters_path(spec, config, corner).resolve()
        link = scratch / corner / "spec" / "model" / corner / "model_parameters.json"
        link.parent.mkdir(parents=True, exist_ok=True)
        link.unlink(missing_ok=True)
        link.symlink_to(source)

    tuning.main(["--out", str(scratch), "--plots", str(out), "--reuse", "--corners", ",".join(TUNING_CORNERS),
                 "--commit", commit])


def wake(spec, config, out, commit):
    benches = [name for name, bench in config["benches"].items() if "meas.wake" in bench.get("post", "")]
    if len(benches) != 1:
        raise DatasheetError(f"{len(benches)} wake benches in the configuration, 1 is needed")
    bench = benches[0]
    words = config["benches"][bench]["post"].split()
    fc = float(words[words.index("--fc") + 1])
    enable = float(words[words.index("--t-enable") + 1])
    found = printed(spec, bench, "tt", "wake_us")
    if len(found) != 1:
        raise DatasheetError(f"{spec / bench / 'tt'}: {len(found)} values of wake_us, 1 is needed")
    wake_time = found[0][1] * 1e-6

    # take the envelope over whole periods after EN, as the bench does
    path = spec / bench / "tt" / "wake.txt"
    names = ["vout"] + (["ready"] if "ready" in wave.header(path) else [])
    time, columns = wave.read(path, names)
    period = 1 / fc
    count = math.floor((time[-1] - enable) / period + 1e-9)
    edges = enable + period * np.arange(count + 1)
    envelope = np.abs(wave.tone(time, columns["vout"], fc, edges))
    final = envelope[-wake_meas.SETTLED_PERIODS:].mean()
    band = 10 ** (wake_meas.BAND_DB / 20)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.step(edges * 1e9, np.append(envelope, envelope[-1]) * 1e3, where="post",
              linewidth=1, label="RF_OUT envelope")
    axes.axhspan(final / band * 1e3, final * band * 1e3, color="tab:green", alpha=0.2, label="1 dB band")
    axes.axvline(enable * 1e9, color="k", linewidth=0.8, linestyle="--", label="EN rises")
    axes.axvline((enable + wake_time) * 1e9, color="tab:red", linewidth=0.8,
                 label=f"wake, {wake_time * 1e6:.2f} µs after EN")
    axes.set_xlim(0, time[-1] * 1e9)
    axes.set_xlabel("Time (ns)", fontsize=8)
    axes.set_ylabel("Amplitude at fc (mV)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)
    handles, labels = axes.get_legend_handles_labels()

    # add READY on its own axis when the bench records it
    if "ready" in columns:
        other = axes.twinx()
        other.plot(time * 1e9, columns["ready"], color="tab:purple", linewidth=0.8, label="READY")
        other.set_ylabel("READY (V)", fontsize=8)
        other.tick_params(labelsize=7)
        more = other.get_legend_handles_labels()
        handles, labels = handles + more[0], labels + more[1]
    axes.legend(handles, labels, fontsize=6, loc="lower right")
    axes.set_title(f"Wake-up at {fc / 1e6:.0f} MHz, tt, run of commit {commit}", fontsize=8)
    print(f"plot_datasheet: wake envelope over {count} periods{', with READY' if 'ready' in columns else ''}",
          flush=True)
    save(figure, out / "wake_envelope.png")


def gates(folder, out, commit):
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
    axes.set_title(f"Switch gates of bank A, CLK4X at 1.28 GHz, tt, run of commit {commit}", fontsize=9, pad=26)
    axes.legend(fontsize=7, ncol=4, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    save(figure, out / "switch_gates.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run and the model.")
    parser.add_argument("signoff_out", type=Path, help="folder of the sign-off run (build/signoff/meinpathfilter)")
    parser.add_argument("--run", required=True, help="the command and commit of that run, in words")
    parser.add_argument("--config", default="signoff/meinpathfilter.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    parser.add_argument("--scratch", type=Path, default=ROOT / "build/datasheet/model")
    options = parser.parse_args()
    if not (options.signoff_out / "spec").is_dir():
        raise DatasheetError(f"{options.signoff_out} holds no sign-off run")
    commit = datasheet.commit_of(options.run)
    config = datasheet.load_config(options.config)
    spec = options.signoff_out / "spec"
    options.out.mkdir(parents=True, exist_ok=True)

    # draw each plot
    s21(spec, config, options.out, commit)
    tuning_plots(spec, config, options.out, commit, options.scratch)
    wake(spec, config, options.out, commit)
    gates(spec / "clkgen" / "tt", options.out, commit)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, MeasError, OSError, ValueError) as error:
        sys.exit(f"plot_datasheet: {error}")
