# Filter model bench

import argparse
import resource
import sys
import time

from meas.wave import MeasError
from model import blocks, figures, lptv
from model.blocks import BlockError, progress

CENTRES = (100e6, 320e6)
SETTLE_DB = 0.05


def evaluate(parameters, centres=CENTRES, noise=True):
    """Every model figure at both centres."""
    values = {}
    for fc in centres:
        label = f"{fc / 1e6:.0f}"
        progress(f"model: {label} MHz centre")
        filter_model = lptv.model(parameters, fc)
        centre = figures.centre(filter_model, fc)
        band = figures.band(filter_model, fc)
        if band["bounded"]:
            progress(f"model: the 3 dB edges at {label} MHz lie beyond 0.45 fc, so bw{label}_mhz is a lower bound")
        values[f"bw{label}_mhz"] = band["bw_mhz"]
        values[f"peak{label}_offset_mhz"] = band["peak_offset_mhz"]
        values[f"il{label}_db"] = centre["il_db"]
        values[f"rej{label}_lo_db"] = centre["rej_lo_db"]
        values[f"rej{label}_hi_db"] = centre["rej_hi_db"]
        values[f"settle{label}_ns"] = filter_model.settling(fc, SETTLE_DB) * 1e9
        if noise and fc == 320e6:
            progress("model: noise at the 320 MHz centre, folded from every harmonic")
            nf, shares = figures.noise_figure(filter_model, fc)
            values["nf320_db"] = nf
            for name, share in shares.items():
                values[f"noise_{name}_pct"] = 100 * share
    return values


def block_figures(parameters):
    extra = parameters.extra
    return {
        "ron_ohm": max(extra["ron_ohm"]),
        "bank_node_pf": parameters.bank_node_farad * 1e12,
        "bank_baseband_pf": float(parameters.bank_baseband_farad.mean()) * 1e12,
        "cbb_pf": float(parameters.cbb_farad.mean()) * 1e12,
        "dcblk_pf": parameters.dcblk_farad * 1e12,
        "coil_nh": parameters.coil_henry * 1e9,
        "coil_q": parameters.coil_q,
        "feed_kohm": parameters.feed_ohm / 1e3,
        "bias_noise_ratio": extra["bias_noise_ratio"],
        "tran_points": sum(extra["costs"].values()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.bench")
    parser.add_argument("--parameters", default="model_parameters.json",
                        help="file in SIGNOFF_DIR that keeps this corner's parameters for the sweeps")
    options = parser.parse_args(argv)

    start = time.process_time()
    parameters = blocks.measure()
    folder = blocks.environment()["SIGNOFF_DIR"]
    lptv.save_parameters(parameters, f"{folder}/{options.parameters}")
    values = block_figures(parameters)
    values.update(evaluate(parameters))
    progress(f"model: {time.process_time() - start:.1f} s of CPU in Python and {simulator_seconds():.1f} s in ngspice, "
             f"{values['tran_points']} transient points in the block runs")
    report(values)


def simulator_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(values):
    for name, value in values.items():
        if not figures.math.isfinite(value):
            raise figures.FigureError(f"{name} is not finite ({value})")
    for name, value in values.items():
        print(f"{name} = {value:.7g}", flush=True)


def run(program, function, argv=None):
    try:
        function(argv)
    except (BlockError, MeasError, figures.FigureError, ValueError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run("model.bench", main))
