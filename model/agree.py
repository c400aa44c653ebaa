# Model against the transistors

import argparse
import sys
import time

from meas import filter as meas_filter
from meas import wave
from model import bench, blocks, figures, lptv
from model.blocks import BlockError, progress

DECKS = {100e6: blocks.ROOT / "benches" / "agree100.sp", 320e6: blocks.ROOT / "benches" / "agree320.sp"}
WINDOW_PERIODS = 1

# The sequencer raises run on the test rig's third CLK40 edge, at 53 ns, and
# the first switch gate rises by 61.8 ns at 400 MHz CLK4X and by 57.2 ns at
# 1.28 GHz at every corner.
FIRST_GATE = {100e6: 62e-9, 320e6: 58e-9}


def transistor_loss(path, fc, settling, periods=WINDOW_PERIODS):
    """Centre loss over the last whole periods of a record, once the model says the start has settled."""
    time_axis, columns = wave.read(path, ["vemf", "vout", "gate"])
    window = periods / fc
    started = wave.crossings(time_axis, columns["gate"], columns["gate"].max() / 2, True)
    if not len(started):
        raise BlockError(f"{path.name}: the first switch gate never rises")
    margin = time_axis[-1] - window - (started[0] + settling)
    if margin < 0:
        raise BlockError(f"{path.name}: the window starts {-margin * 1e9:.1f} ns before the model's "
                         f"{bench.SETTLE_DB} dB settling time after the first gate ({settling * 1e9:.1f} ns)")
    values = meas_filter.measure(time_axis, columns, fc, 0, window, False)
    return values["il_db"], margin


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.agree")
    parser.parse_args(argv)
    start = time.process_time()
    parameters = blocks.measure()
    settings = blocks.environment()
    folder = blocks.Path(settings["SIGNOFF_DIR"])

    values, points = {}, 0
    for fc, deck in DECKS.items():
        label = f"{fc / 1e6:.0f}"
        filter_model = lptv.model(parameters, fc)
        model_loss = figures.centre(filter_model, fc)["il_db"]
        settling = filter_model.settling(fc, bench.SETTLE_DB)

        # Run the whole macro at this centre
        progress(f"agree: whole macro at the {label} MHz centre")
        stop = FIRST_GATE[fc] + settling + WINDOW_PERIODS / fc + 0.5e-9
        progress(f"agree: the model settles within {bench.SETTLE_DB} dB {settling * 1e9:.0f} ns after the first gate, "
                 f"so the run stops at {stop * 1e9:.0f} ns")
        log = blocks.run_deck(folder, f"agree{label}", deck, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"],
                              top=False, params={"agree_stop": stop})
        printed = blocks.printed(log)
        points += int(blocks.need(printed, "tran_points", deck.name))
        loss, margin = transistor_loss(folder / f"agree{label}.txt", fc, settling)
        values[f"il{label}_db"] = loss
        values[f"model_il{label}_db"] = model_loss
        values[f"err{label}_db"] = model_loss - loss
        values[f"settle{label}_margin_ns"] = margin * 1e9

    values["il_err_db"] = max(abs(values["err100_db"]), abs(values["err320_db"]))
    values["tran_points"] = points
    progress(f"agree: {time.process_time() - start:.1f} s of CPU in Python and {bench.simulator_seconds():.1f} s in "
             f"ngspice, {points} whole-macro points")
    bench.report(values)


if __name__ == "__main__":
    sys.exit(bench.run("model.agree", main))
