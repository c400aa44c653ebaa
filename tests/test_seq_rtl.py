"""Sequencer command bench and netlist converter."""

import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
SCRIPT = ROOT / "benches/seq/run.py"
CONVERTER = ROOT / "scripts/netlist_spice.py"
PORTS = ["clk40", "en", "rst_n", "running", "run", "pch", "ready", "VDD", "VSS"]
FIGURE = re.compile(r"^(failures|reset_unknowns) = (\S+)$", re.M)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found on PATH"
    return path


def run(command, **kwargs):
    print("running:", " ".join(str(part) for part in command), flush=True)
    return subprocess.run(command, capture_output=True, text=True, **kwargs)


def load_bench():
    spec = importlib.util.spec_from_file_location("seq_run", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench(script, folder, environment=None, cwd=ROOT):
    environment = dict(os.environ if environment is None else environment)
    environment.pop("SIGNOFF_DIR", None)
    result = run([sys.executable, script, folder], cwd=cwd, env=environment)
    print(result.stdout[-3000:], result.stderr[-2000:], sep="\n", flush=True)
    return result


@pytest.fixture(scope="module")
def synthesis(tmp_path_factory):
    """Synthesise rtl/seq.sv with the project's script into a scratch folder."""
    work = tmp_path_factory.mktemp("seq_synth")
    stem = work / "seq_synth"
    environment = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=str(PDK_ROOT))
    result = run([tool("yosys"), "-q", "-l", work / "yosys.log", "-p",
                  f"tcl rtl/synth.tcl {stem}"], cwd=ROOT, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    return stem


def test_command_bench(tmp_path):
    print("seq: command bench on the clean tree", flush=True)
    result = run_bench(SCRIPT, tmp_path / "bench")
    assert result.returncode == 0, result.stderr
    figures = FIGURE.findall(result.stdout)
    assert [name for name, _ in figures] == ["failures", "reset_unknowns"]
    for name, value in figures:
        assert value.isdigit(), f"{name} = {value}"


def check_refused(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert not FIGURE.search(result.stdout)


def scratch_tree(root):
    """Copy what the command bench reads into a scratch project root."""
    for folder in ["rtl", "benches/seq"]:
        shutil.copytree(ROOT / folder, root / folder)
    return root / "benches/seq/run.py"


def test_command_bench_missing_file(tmp_path):
    print("seq: command bench without its reference model", flush=True)
    script = scratch_tree(tmp_path / "root")
    (tmp_path / "root/benches/seq/seq_model.sv").unlink()
    check_refused(run_bench(script, tmp_path / "bench", cwd=tmp_path / "root"), "seq_model.sv")


def test_command_bench_missing_result(tmp_path):
    print("seq: command bench whose testbench prints no result line", flush=True)
    script = scratch_tree(tmp_path / "root")
    bench = tmp_path / "root/benches/seq/seq_tb.sv"
    text = bench.read_text()
    line = '$display("seq_tb: %0d scenarios, %0d cycles, %0d checks, %0d failures",'
    assert text.count(line) == 1
    bench.write_text(text.replace(line, '$display("seq_tb: %0d scenarios, %0d cycles, %0d checks, %0d failed",'))
    check_refused(run_bench(script, tmp_path / "bench", cwd=tmp_path / "root"),
                  "expected one seq_tb result line, found 0")


def test_command_bench_missing_tool(tmp_path):
    print("seq: command bench with iverilog off the PATH", flush=True)
    tools = tmp_path / "tools"
    tools.mkdir()
    for name in ["yosys", "vvp"]:
        (tools / name).symlink_to(tool(name))
    check_refused(run_bench(SCRIPT, tmp_path / "bench", dict(os.environ, PATH=str(tools))),
                  "not found on PATH: iverilog")


BENCH_LINE = "seq_tb: 8 scenarios, 3545 cycles, 267735 checks, 17 failures"


@pytest.mark.parametrize("text, expected", [
    (f"seq_tb: FAIL x\n{BENCH_LINE}\n", {"scenarios": 8, "cycles": 3545, "checks": 267735, "failures": 17}),
    ("seq_tb: 1 scenarios, 2 cycles, 40 checks, 0 failures\n", {"scenarios": 1, "cycles": 2, "checks": 40, "failures": 0}),
], ids=["failed", "clean"])
def test_parse_bench(text, expected):
    print(f"seq: result line read as {expected}", flush=True)
    assert load_bench().parse_bench(text) == expected


REJECTED = [
    ("missing", "seq_tb: power-on reset: 579 checks, 0 failures, 12 cycles\n", "found 0"),
    ("twice", f"{BENCH_LINE}\n{BENCH_LINE}\n", "found 2"),
    ("garbled", "seq_tb: 8 scenarios, 3545 cycles, x checks, 0 failures\n", "found 0"),
    ("cut", BENCH_LINE[:-3], "found 0"),
    ("empty run", "seq_tb: 0 scenarios, 0 cycles, 0 checks, 0 failures\n", "ran nothing"),
    ("more failures than checks", "seq_tb: 1 scenarios, 5 cycles, 3 checks, 4 failures\n", "more failures"),
]


@pytest.mark.parametrize("case, text, message", REJECTED, ids=[case for case, _, _ in REJECTED])
def test_parse_bench_rejects(case, text, message):
    print(f"seq: result line rejected when {case}", flush=True)
    bench = load_bench()
    with pytest.raises(bench.BenchError, match=message):
        bench.parse_bench(text)


def test_parse_reset():
    print("seq: reset result lines", flush=True)
    bench = load_bench()
    assert bench.parse_reset("seq_reset: run is x at 1.0 ns\nseq_reset: seed 7, 391 samples, 3 unknowns\n") == \
        {"seed": 7, "samples": 391, "unknowns": 3}
    for text, message in [("", "found 0"),
                          ("seq_reset: seed 7, 0 samples, 0 unknowns\n", "no samples"),
                          ("seq_reset: seed 7, 391 samples, -1 unknowns\n", "found 0")]:
        with pytest.raises(bench.BenchError, match=message):
            bench.parse_reset(text)


def convert(json_path, output):
    return run([sys.executable, CONVERTER, json_path, KIT_SPICE, output])


def test_netlist_ports(synthesis, tmp_path):
    print("seq: SPICE netlist against the kit's port order", flush=True)
    output = tmp_path / "seq.spice"
    result = convert(synthesis.with_suffix(".json"), output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.startswith("* seq:")
    assert "Generated file" in text.splitlines()[1]

    # Read the kit's pin counts
    kit_pins = {}
    for line in KIT_SPICE.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            kit_pins[words[1]] = words[2:]

    subckts = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert subckts == [[".subckt", "seq", *PORTS]]

    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert 10 <= len(instances) <= 30
    for words in instances:
        kind = words[-1]
        pins = kit_pins[kind]
        nodes = dict(zip(pins, words[1:-1]))
        assert len(words) - 2 == len(pins), words
        assert nodes["VPWR"] == nodes["VPB"] == "VDD", words
        assert nodes["VGND"] == nodes["VNB"] == "VSS", words

    # Keep the precharge delay chain through synthesis
    kinds = [words[-1] for words in instances]
    assert kinds.count("sky130_fd_sc_hd__clkdlybuf4s50_1") == 5


def test_netlist_pin_order(tmp_path):
    print("seq: converter follows the kit's pin order", flush=True)
    design = {"modules": {"seq": {
        "ports": {"a": {"direction": "input", "bits": [2]},
                  "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4]}},
        "cells": {"g": {"type": "sky130_fd_sc_hd__nand2_1",
                        "connections": {"Y": [4], "B": [3], "A": [2]}}},
        "netnames": {}}}}
    source = tmp_path / "seq.json"
    source.write_text(json.dumps(design))
    output = tmp_path / "seq.spice"
    result = convert(source, output)
    assert result.returncode == 0, result.stderr
    assert "Xg a b VSS VSS VDD VDD y sky130_fd_sc_hd__nand2_1" in output.read_text()


@pytest.mark.parametrize("case, message", [
    ("garbled", "Expecting"),
    ("foreign cell", "not a kit cell"),
    ("open pin", "leaves pin A open"),
    ("missing", "No such file"),
])
def test_netlist_rejects(case, message, tmp_path):
    print(f"seq: converter rejects a {case} input", flush=True)
    assert KIT_SPICE.is_file(), f"missing {KIT_SPICE}"
    design = {"modules": {"seq": {
        "ports": {"a": {"direction": "input", "bits": [2]},
                  "y": {"direction": "output", "bits": [3]}},
        "cells": {"g": {"type": "sky130_fd_sc_hd__inv_1",
                        "connections": {"A": [2], "Y": [3]}}},
        "netnames": {}}}}
    cell = design["modules"]["seq"]["cells"]["g"]
    source = tmp_path / "seq.json"
    if case == "garbled":
        source.write_text(json.dumps(design)[:-7])
    else:
        if case == "foreign cell":
            cell["type"] = "$_NOT_"
        elif case == "open pin":
            del cell["connections"]["A"]
        source.write_text(json.dumps(design))
    if case == "missing":
        source.unlink()

    output = tmp_path / "seq.spice"
    result = convert(source, output)
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert not output.exists()
