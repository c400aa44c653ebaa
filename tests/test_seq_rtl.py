"""Sequencer testbench in Icarus, on the RTL and on the synthesised cells."""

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
KIT_VERILOG = [KIT / "verilog/primitives.v", KIT / "verilog/sky130_fd_sc_hd.v"]
KIT_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
BENCH = ROOT / "tests/cases/seq/seq_tb.sv"
RTL = ROOT / "rtl/seq.sv"
CONVERTER = ROOT / "scripts/netlist_spice.py"
PORTS = ["clk40", "en", "rst_n", "running", "run", "pch", "ready", "VDD", "VSS"]
RESULT = re.compile(r"^seq_tb: (\d+) checks, (\d+) failures$", re.M)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found on PATH"
    return path


def run(command, **kwargs):
    print("running:", " ".join(str(part) for part in command), flush=True)
    return subprocess.run(command, capture_output=True, text=True, **kwargs)


def simulate(design, work):
    """Compile the bench around a design and return the simulator's output."""
    for path in [BENCH, design, *KIT_VERILOG]:
        assert path.is_file(), f"missing {path}"

    # Compile with the kit's functional models
    image = work / "seq_tb.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=",
                    "-s", "seq_tb", "-o", image, BENCH, design, *KIT_VERILOG])
    assert compiled.returncode == 0, compiled.stderr

    # Run to the bench's own finish
    result = run([tool("vvp"), "-n", image])
    output = result.stdout + result.stderr
    print(output[-3000:], flush=True)
    assert result.returncode == 0, output
    return output


def check_bench(output):
    found = RESULT.findall(output)
    assert len(found) == 1, "bench did not report its result"
    checks, failures = map(int, found[0])
    assert checks > 100000, f"only {checks} checks ran"
    assert failures == 0, f"{failures} failed checks"
    assert "FAIL" not in output
    assert "VVP ERROR" not in output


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


def test_rtl_bench(tmp_path):
    print("seq: testbench on the RTL", flush=True)
    check_bench(simulate(RTL, tmp_path))


def test_gate_bench(synthesis, tmp_path):
    print("seq: testbench on the synthesised kit cells", flush=True)
    netlist = synthesis.with_suffix(".v")
    assert "sky130_fd_sc_hd__dfrtp_1" in netlist.read_text()
    check_bench(simulate(netlist, tmp_path))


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
