#!/usr/bin/env python3
# Sequencer logic bench

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches/seq"
RTL = ROOT / "rtl/seq.sv"
SYNTH = ROOT / "rtl/synth.tcl"
TOOLS = ("yosys", "iverilog", "vvp")
RESET_SEEDS = (20261, 7, 40961)

# Hang guard for each tool run; every run is bounded by counts well inside it
TIMEOUT_S = 600

BENCH_RESULT = re.compile(r"^seq_tb: (\d+) scenarios, (\d+) cycles, (\d+) checks, (\d+) failures$", re.M)
RESET_RESULT = re.compile(r"^seq_reset: seed (-?\d+), (\d+) samples, (\d+) unknowns$", re.M)


class BenchError(Exception):
    pass


def progress(message):
    print(f"seq: {message}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def kit_models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]


def work_folder(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        raise BenchError("no folder: set SIGNOFF_DIR or give one on the command line")
    path = Path(folder).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def find_tools():
    paths = {name: shutil.which(name) for name in TOOLS}
    missing = [name for name, path in paths.items() if not path]
    if missing:
        raise BenchError(f"not found on PATH: {', '.join(missing)}")
    return paths


def sources():
    files = {
        "bench": BENCH / "seq_tb.sv",
        "model": BENCH / "seq_model.sv",
        "reset": BENCH / "seq_reset.sv",
        "rtl": RTL,
        "synthesis script": SYNTH,
    }
    for index, model in enumerate(kit_models()):
        files[f"kit model {index + 1}"] = model
    missing = [f"{name} ({path})" for name, path in files.items() if not path.is_file()]
    if missing:
        raise BenchError(f"missing: {', '.join(missing)}")
    return files


def run(command, log, **options):
    """Run a tool, keep its output in log and return it."""
    words = [str(word) for word in command]
    try:
        result = subprocess.run(words, capture_output=True, text=True, timeout=TIMEOUT_S, **options)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(words[0]).name} ran past {TIMEOUT_S} s (log {log})") from None
    output = result.stdout + result.stderr
    log.write_text(" ".join(words) + "\n" + output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"{Path(words[0]).name} exited with {result.returncode} (log {log}):\n{tail}")
    return output


def parse_bench(text):
    """Scenarios, cycles, checks and failures from the testbench's result line."""
    found = BENCH_RESULT.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one seq_tb result line, found {len(found)}")
    scenarios, cycles, checks, failures = map(int, found[0])
    if scenarios == 0 or cycles == 0 or checks == 0:
        raise BenchError(f"the testbench ran nothing: {scenarios} scenarios, {cycles} cycles, {checks} checks")
    if failures > checks:
        raise BenchError(f"more failures ({failures}) than checks ({checks})")
    return {"scenarios": scenarios, "cycles": cycles, "checks": checks, "failures": failures}


def parse_reset(text):
    """Samples and unknown outputs from the reset test's result line."""
    found = RESET_RESULT.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one seq_reset result line, found {len(found)}")
    seed, samples, unknowns = map(int, found[0])
    if samples == 0:
        raise BenchError("the reset test took no samples")
    return {"seed": seed, "samples": samples, "unknowns": unknowns}


def synthesise(tools, folder):
    stem = folder / "seq_synth"
    netlist = stem.with_suffix(".v")
    netlist.unlink(missing_ok=True)

    # Keep TMPDIR short, because abc hangs with a long one
    environment = dict(os.environ, TMPDIR="/tmp")
    run([tools["yosys"], "-q", "-l", folder / "seq_synth.log", "-p", f"tcl rtl/synth.tcl {stem}"],
        folder / "seq_synth.run.log", cwd=ROOT, env=environment)
    if not netlist.is_file():
        raise BenchError(f"synthesis wrote no {netlist}")
    return netlist


def compile_top(tools, folder, top, design, files, label):
    image = folder / f"{top}_{label}.vvp"
    image.unlink(missing_ok=True)
    run([tools["iverilog"], "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", image,
         *files, design, *kit_models()], folder / f"{top}_{label}.compile.log")
    return image


def simulate(tools, folder, image, log_name, *arguments):
    return run([tools["vvp"], "-n", image, *arguments], folder / log_name)


def echo(text, prefix):
    for line in text.splitlines():
        if line.startswith(prefix) and "$finish" not in line:
            print(f"  {line}", flush=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = work_folder(argv)
        tools = find_tools()
        files = sources()
        progress(f"working in {folder}")

        start = cpu_seconds()
        progress("synthesising rtl/seq.sv with rtl/synth.tcl")
        designs = {"rtl": files["rtl"], "netlist": synthesise(tools, folder)}
        progress(f"synthesis took {cpu_seconds() - start:.1f} s of CPU")

        failures = 0
        unknowns = 0
        for label, design in designs.items():
            start = cpu_seconds()
            progress(f"testbench on the {label}")
            image = compile_top(tools, folder, "seq_tb", design, [files["bench"], files["model"]], label)
            output = simulate(tools, folder, image, f"seq_tb_{label}.log")
            echo(output, "seq_tb:")
            result = parse_bench(output)
            failures += result["failures"]
            progress(f"{label}: {result['failures']} of {result['checks']} checks failed, "
                     f"{result['cycles']} CLK40 cycles, {cpu_seconds() - start:.1f} s of CPU")

            start = cpu_seconds()
            progress(f"reset test on the {label}")
            image = compile_top(tools, folder, "seq_reset", design, [files["reset"]], label)
            for seed in RESET_SEEDS:
                output = simulate(tools, folder, image, f"seq_reset_{label}_{seed}.log", f"+seed={seed}")
                echo(output, "seq_reset:")
                result = parse_reset(output)
                if result["seed"] != seed:
                    raise BenchError(f"the reset test ran seed {result['seed']}, not {seed}")
                unknowns += result["unknowns"]
            progress(f"{label}: reset test took {cpu_seconds() - start:.1f} s of CPU")
    except BenchError as error:
        print(f"seq: error: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
