# Stock OpenROAD flow bench

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGES = Path("sky130hd/seq/base")
DELAY_CELL = "sky130_fd_sc_hd__clkdlybuf4s50_1"
BUFFER = re.compile(r"sky130_fd_sc_hd__(buf|bufbuf|clkbuf|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\ds)_\d+$")
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}
DERATES = [r"set_timing_derate -early 0\.95(00)?\s*$", r"set_timing_derate -late 1\.05(00)?\s*$"]
CORNERS = ["slow", "fast"]

# OpenSTA gives about 1e30 as the worst slack when no path is constrained.
NO_PATH = 1e29


class FlowError(Exception):
    pass


def log(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def slack(work, kind):
    key = f"finish__timing__{kind}__ws"
    value = read_metric(work / "logs" / STAGES / "6_report.json", key)
    if abs(value) >= NO_PATH:
        raise FlowError(f"{key} is {value}: no constrained path")
    return value


def route_violations(work):
    count = read_metric(work / "logs" / STAGES / "5_2_route.json", "detailedroute__route__drc_errors")
    if count != int(count) or count < 0:
        raise FlowError(f"detailed route gave {count} violations, not a count")

    # Hold the metric to the violations listed in the router's own report
    report = read_text(work / "reports" / STAGES / "5_route_drc.rpt")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != count:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the metrics {int(count)}")
    return int(count)


def check_derate_and_corners(work):
    """Fail unless the final timing ran with the derate and both corners."""
    sdc = read_text(work / "results" / STAGES / "6_final.sdc")
    for pattern in DERATES:
        if not re.search(pattern, sdc, re.M):
            raise FlowError(f"6_final.sdc has no line matching '{pattern}'")
    report_log = read_text(work / "logs" / STAGES / "6_report.log")
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib\s*$", report_log, re.M):
            raise FlowError(f"6_report.log read no Liberty for the {corner} corner")


# Structural Verilog

TOKEN = re.compile(r"""
    \s+ | //[^\n]* | /\*.*?\*/
    | (?P<escaped>\\\S+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)
    | (?P<symbol>[()\[\],;.=:{}])
    """, re.S | re.X)


def tokens(text):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FlowError(f"netlist: cannot read {text[position:position + 30]!r}")
        position = match.end()
        if match.lastgroup == "escaped":
            found.append(("name", match.group()[1:]))
        elif match.lastgroup:
            found.append((match.lastgroup, match.group()))
    return found


class Netlist:
    """One flat module: ports, aliases and cell instances."""

    def __init__(self, text, top):
        self.items = tokens(text)
        self.position = 0
        self.ports = []
        self.aliases = {}
        self.instances = []
        while self.position < len(self.items):
            if self.take("name") != "module":
                raise FlowError("netlist: expected 'module'")
            name = self.take("name")
            if name == top:
                self.read_module()
                return
            while self.take("name", any_kind=True) != "endmodule":
                pass
        raise FlowError(f"netlist: no module {top}")

    def take(self, kind, value=None, any_kind=False):
        if self.position >= len(self.items):
            raise FlowError("netlist: ends early")
        item_kind, item = self.items[self.position]
        self.position += 1
        if not any_kind and (item_kind != kind or (value is not None and item != value)):
            raise FlowError(f"netlist: expected {value or kind}, found {item!r}")
        return item

    def peek(self):
        return self.items[self.position][1] if self.position < len(self.items) else None

    def net(self):
        if self.peek() == "{":
            raise FlowError("netlist: concatenations are not read")
        kind, item = self.items[self.position] if self.position < len(self.items) else (None, None)
        if kind == "number":
            self.position += 1
            return item
        name = self.take("name")
        if self.peek() == "[":
            self.take("symbol", "[")
            index = self.take("number")
            self.take("symbol", "]")
            name = f"{name}[{index}]"
        return name

    def read_module(self):
        self.take("symbol", "(")
        while self.peek() != ")":
            self.ports.append(self.take("name"))
            if self.peek() == ",":
                self.take("symbol", ",")
        self.take("symbol", ")")
        self.take("symbol", ";")

        while True:
            word = self.take("name")
            if word == "endmodule":
                return
            if word in ("input", "output", "inout", "wire"):
                self.skip_statement()
            elif word == "assign":
                left = self.net()
                self.take("symbol", "=")
                right = self.net()
                self.take("symbol", ";")
                self.aliases[left] = right
            else:
                self.read_instance(word)

    def skip_statement(self):
        while self.take("symbol", any_kind=True) != ";":
            pass

    def read_instance(self, cell):
        name = self.take("name")
        pins = {}
        self.take("symbol", "(")
        while self.peek() != ")":
            self.take("symbol", ".")
            pin = self.take("name")
            self.take("symbol", "(")
            if self.peek() != ")":
                pins[pin] = self.net()
            self.take("symbol", ")")
            if self.peek() == ",":
                self.take("symbol", ",")
        self.take("symbol", ")")
        self.take("symbol", ";")
        self.instances.append((cell, name, pins))


class Groups:
    """Union of names, for aliases and for nets joined by buffers."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def chained_delay_cells(text, top="seq", cell=DELAY_CELL, start="run", end="pch"):
    """Count the delay cells in the longest chain from start to the gate behind end.

    Both ports are traced back through buffers to the cell that drives them.
    The chain begins at a delay cell whose input is the start signal, possibly
    behind buffers of other kinds, each cell's output drives the next one's
    input, and the last one drives an input of the gate behind end.
    """
    netlist = Netlist(text, top)
    for port in (start, end):
        if port not in netlist.ports:
            raise FlowError(f"netlist: no port {port}")

    # Resolve assigns
    nets = Groups()
    for left, right in netlist.aliases.items():
        nets.join(left, right)

    # Map each net to its driver
    drivers = {}
    for cell_name, name, pins in netlist.instances:
        if BUFFER.match(cell_name) and ("A" not in pins or "X" not in pins):
            raise FlowError(f"netlist: buffer {name} is not connected")
        for pin, net in pins.items():
            if pin in OUTPUT_PINS:
                drivers[nets.find(net)] = (cell_name, pins)

    def source(port):
        net = nets.find(port)
        seen = set()
        while net in drivers and BUFFER.match(drivers[net][0]) and net not in seen:
            seen.add(net)
            net = nets.find(drivers[net][1]["A"])
        return net

    # Find the gate inputs behind the end port
    gate_inputs = set()
    gate = drivers.get(source(end))
    if gate:
        gate_inputs = {nets.find(net) for pin, net in gate[1].items() if pin not in OUTPUT_PINS}

    # Spread the start signal through buffers of other kinds
    start_nets = {source(start)}
    spreading = True
    while spreading:
        spreading = False
        for cell_name, name, pins in netlist.instances:
            if (BUFFER.match(cell_name) and cell_name != cell and nets.find(pins["A"]) in start_nets
                    and nets.find(pins["X"]) not in start_nets):
                start_nets.add(nets.find(pins["X"]))
                spreading = True

    # Walk each chain from the start signal
    delays = []
    for cell_name, name, pins in netlist.instances:
        if cell_name == cell:
            if "A" not in pins or "X" not in pins:
                raise FlowError(f"netlist: delay cell {name} is not connected")
            delays.append((nets.find(pins["A"]), nets.find(pins["X"])))

    def longest(index, seen):
        output = delays[index][1]
        best = 1 if output in gate_inputs else 0
        for following, (delay_input, _) in enumerate(delays):
            if delay_input == output and following not in seen:
                rest = longest(following, seen | {following})
                if rest:
                    best = max(best, rest + 1)
        return best

    return max([longest(index, {index}) for index, (delay_input, _) in enumerate(delays)
                if delay_input in start_nets], default=0)


def figures(work):
    """Read every figure of a finished run, or raise FlowError."""
    check_derate_and_corners(work)
    netlist = read_text(work / "results" / STAGES / "6_final.v")
    return {
        "setup_slack_ns": slack(work, "setup"),
        "hold_slack_ns": slack(work, "hold"),
        "route_violations": route_violations(work),
        "delay_cells": chained_delay_cells(netlist),
    }


def main():
    parser = argparse.ArgumentParser(description="Run the sequencer through the stock OpenROAD flow and print its figures.")
    parser.add_argument("work", nargs="?", help="work folder, when SIGNOFF_DIR is unset")
    parser.add_argument("--reuse", action="store_true", help="read the figures of a finished run without running the flow")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR") or args.work
    if not folder:
        parser.error("give a work folder or set SIGNOFF_DIR")
    work = Path(folder).resolve()

    # Run the flow
    if not args.reuse:
        log(f"running into {work}")
        result = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT)
        if result.returncode != 0:
            log(f"the flow failed with exit status {result.returncode}")
            return 1

    # Read the figures
    log("reading the final reports")
    try:
        values = figures(work)
    except FlowError as error:
        log(str(error))
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
