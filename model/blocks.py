# Block simulations for the filter model

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from meas import wave
from model.lptv import BOLTZMANN, CELSIUS, Edges, Parameters

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "ip" / "meinpathfilter.spice"
DECKS = {name: ROOT / "benches" / f"model_{name}.sp" for name in ("blocks", "clock", "noise")}
GATES = 8
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(Exception):
    pass


def progress(text):
    print(text.replace("=", ":"), flush=True)


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        value = os.environ.get(name)
        if not value:
            raise BlockError(f"{name} is not set")
        values[name] = value
    for name in ("SIGNOFF_DIR",):
        if not Path(values[name]).is_dir():
            raise BlockError(f"{name} {values[name]} is not a folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BlockError(f"{name} {values[name]} is not a file")
    return values


# Top level

def top_level(path=TOP):
    """Parameters, resistors and capacitors of the macro's top level."""
    text = Path(path).read_text()
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[name.lower()] = spice_number(value)
    body = re.search(r"^\.subckt\s+meinpathfilter\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BlockError(f"{Path(path).name} holds no meinpathfilter subcircuit")
    resistors, capacitors = {}, {}
    for line in body.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].upper()
        if name.startswith("R"):
            resistors[name] = line.strip()
        elif name.startswith("C"):
            capacitors[name] = spice_number(fields[3])
    for name in ("lcoil", "cbb_units"):
        if name not in params:
            raise BlockError(f"{Path(path).name} sets no .param {name}")
    return params, resistors, capacitors


def spice_number(text):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BlockError(f"not a number: {text}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def routes(resistors):
    # Copy each route resistor between its own node and ground, fed 1 mA.
    lines = ["* Route resistors of the top level, each fed 1 mA"]
    for name, line in sorted(resistors.items()):
        fields = line.split()
        node = f"route_{name.lower()}"
        lines.append(" ".join([f"R{name}", node, "0"] + fields[3:]))
        lines.append(f"I{name} 0 {node} 1m")
    return "\n".join(lines) + "\n"


# Simulation

def run_deck(folder, name, body, header, netlist, top=True, params=None):
    """Write a deck from a block body with the corner's header and cells ahead, and run it.

    Each of `params` is set again just ahead of the control block, where it
    overrides the body's own value.
    """
    body = Path(body)
    lines = []
    for line in body.read_text().splitlines():
        # Take a relative include from the body's folder when it is there, since
        # the deck runs elsewhere. Others, such as routes.inc, are the run's own.
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and (body.parent / fields[1]).is_file():
            line = f".include {(body.parent / fields[1]).resolve()}"
        lines.append(line)
    includes = [f".include {header}", f".include {netlist}"]
    if top:
        includes.append(f".include {TOP}")
    overrides = [f".param {key}={value:.6g}" for key, value in (params or {}).items()]
    control = next((index for index, line in enumerate(lines) if line.strip().lower() == ".control"), len(lines))
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines[:1] + includes + lines[1:control] + overrides + lines[control:]) + "\n")
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BlockError(f"ngspice failed on {deck.name} (status {result.returncode}), see {log}")
    for bad in ("Error", "error:", "singular matrix", "Timestep too small", "simulation(s) aborted"):
        if bad in text:
            line = next(line for line in text.splitlines() if bad in line)
            raise BlockError(f"{deck.name}: {line.strip()}")
    return text


def table(path, names):
    """Columns of a wrdata table by name, whatever its sweep column is called."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BlockError(f"{path.name} holds {len(lines)} lines")
    header = [name.lower() for name in lines[0]]
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise BlockError(f"{path.name} holds a field that is not a number")
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BlockError(f"{path.name} is ragged or holds a value that is not finite")
    columns = {}
    for name in names:
        if name not in header:
            raise BlockError(f"{path.name} has no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


def printed(text):
    values = {}
    for name, value in re.findall(rf"^(\S+)\s*=\s*({NUMBER})(?:,{NUMBER})?\s*$", text, re.M):
        values[name.lower()] = float(value)
    return values


def need(values, name, deck):
    if name not in values:
        raise BlockError(f"{deck} printed no {name}")
    value = values[name]
    if not math.isfinite(value):
        raise BlockError(f"{deck} printed {name} = {value}")
    return value


def positive(values, name, deck):
    value = need(values, name, deck)
    if value <= 0:
        raise BlockError(f"{deck} printed {name} = {value:g}, not positive")
    return value


# Gate waveforms

def edges(path, vdd):
    """Rise and fall offsets and edge shapes of one whole output period of a gate record."""
    time, columns = wave.read(path, ["clk4x"] + [f"g{index}" for index in range(1, GATES + 1)])
    level = vdd / 2
    ticks = wave.crossings(time, columns["clk4x"], level, True)
    if len(ticks) < 6:
        raise BlockError(f"{Path(path).name}: CLK4X has {len(ticks)} rising edges")
    quarter = float(np.median(np.diff(ticks)))
    period = 4 * quarter
    window = 0.45 * quarter

    # take the last phase 1 whose whole period, and its last edge's shape, lie in the record
    rises = wave.crossings(time, columns["g1"], level, True)
    usable = rises[rises + period + window <= time[-1]]
    usable = usable[usable - window >= time[0]]
    if not len(usable):
        raise BlockError(f"{Path(path).name}: no whole period of the gates")
    start = usable[-1]

    offsets_rise, offsets_fall, shapes_rise, shapes_fall = [], [], [], []
    steps = np.linspace(-window, window, 2 * int(window / 1e-12) + 1)
    for index in range(GATES):
        signal = columns[f"g{index + 1}"]
        phase = index % 4
        expected_rise = start + phase * quarter
        rise = _nearest(wave.crossings(time, signal, level, True), expected_rise, quarter, path, index, "rise")
        fall = _nearest(wave.crossings(time, signal, level, False), expected_rise + quarter, quarter, path, index, "fall")
        offsets_rise.append(rise - expected_rise)
        offsets_fall.append(fall - expected_rise - quarter)
        shapes_rise.append((steps, np.interp(rise + steps, time, signal)))
        shapes_fall.append((steps, np.interp(fall + steps, time, signal)))
    return Edges(1 / quarter, np.array(offsets_rise), np.array(offsets_fall), shapes_rise, shapes_fall)


def _nearest(crossings, expected, quarter, path, index, edge):
    if not len(crossings):
        raise BlockError(f"{Path(path).name}: gate {index + 1} has no {edge}")
    found = crossings[np.argmin(np.abs(crossings - expected))]
    if abs(found - expected) > quarter / 2:
        raise BlockError(f"{Path(path).name}: gate {index + 1} has no {edge} within a quarter period "
                         f"of {expected * 1e9:.3f} ns")
    return found


# Parameters of one corner

def measure(folder=None):
    """Run the block decks at the signoff corner and return the model's parameters."""
    settings = environment()
    folder = Path(folder or settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    vdd = float(settings["SIGNOFF_VDD"])
    celsius = float(settings["SIGNOFF_TEMP"])
    params, resistors, capacitors = top_level()
    costs = {}

    # Run the bank, the passives and the routes
    progress("model: bank, passives and routes (op, dc, ac)")
    (folder / "routes.inc").write_text(routes(resistors))
    values = printed(run_deck(folder, "blocks", DECKS["blocks"], header, netlist))
    deck = "model_blocks"

    curve = table(folder / "conductance.txt", ["gate", "g1", "g2", "g3", "g4"])
    gate = curve["gate"]
    conductance = np.array([curve[f"g{index}"] for index in range(1, 5)])
    if np.any(np.diff(gate) <= 0) or gate[0] > 0 or gate[-1] < vdd:
        raise BlockError("conductance.txt does not sweep the gate from 0 V to VDD")
    top = np.interp(vdd, gate, conductance[0])
    if not 0.02 < top < 20:
        raise BlockError(f"switch 1 conducts {top:g} S at VDD")

    ron = [positive(values, f"ron{index}", deck) for index in range(1, 5)]
    wire_drain = positive(values, "wire_drain", deck)
    wire_source = np.array([positive(values, f"wire_source{index}", deck) for index in range(1, 5)])
    route = {name: positive(values, f"route_{name.lower()}", deck) / 1e-3 for name in resistors}
    for name in ("RA1", "RB1", "RGA", "RGB") + tuple(f"R{bank}1{path}" for bank in "AB" for path in range(1, 5)):
        if name not in route:
            raise BlockError(f"the top level has no route resistor {name}")
    for name in ("CWIN", "CWOUT", "CWA", "CWB"):
        if name not in capacitors:
            raise BlockError(f"the top level has no wire load {name}")

    cbb = np.array([positive(values, f"cbb{index}", deck) for index in range(1, 5)])
    node_on = np.mean([positive(values, f"c_a_on{index}", deck) for index in range(1, 5)])
    baseband = np.array([positive(values, f"c_bb{index}", deck) for index in range(1, 5)])
    coil = {centre: (positive(values, f"coil{centre}_l", deck), positive(values, f"coil{centre}_r", deck))
            for centre in (100, 320)}
    coil_q = [2 * math.pi * centre * 1e6 * henry / ohm for centre, (henry, ohm) in coil.items()]
    parameters = dict(
        ron_ohm=ron, c_a_off=positive(values, "c_a_off", deck),
        dc_port=need(values, "dc_port", deck), dc_node=need(values, "dc_node", deck),
        bias_level=need(values, "bias_level", deck))

    # Check that the kit's res_high_po makes thermal noise
    progress("model: bias cell noise (ac, noise)")
    noise = printed(run_deck(folder, "noise", DECKS["noise"], header, netlist, top=False))
    feed_real = positive(noise, "feed_ohm", "model_noise")
    spectrum = positive(noise, "onoise_spectrum", "model_noise")
    parameters["bias_noise_ratio"] = spectrum ** 2 / (4 * BOLTZMANN * (celsius + CELSIUS) * feed_real)

    # Run the clock generator and drivers on both banks
    progress("model: clock generator, drivers and banks (two short transients)")
    clock = run_deck(folder, "clock", DECKS["clock"], header, netlist, top=False)
    for name, value in printed(clock).items():
        if name.startswith("tran_points"):
            costs[name] = int(value)
    records = [edges(folder / "gates_1280.txt", vdd), edges(folder / "gates_400.txt", vdd)]

    result = Parameters(
        corner=settings["SIGNOFF_CORNER"], vdd=vdd, celsius=celsius,
        gate_volts=gate, conductance=conductance,
        wire_drain=wire_drain, wire_source=wire_source,
        route_node=(route["RA1"], route["RB1"]),
        route_baseband=tuple(np.array([route[f"R{bank}1{path}"] for path in range(1, 5)]) for bank in "AB"),
        route_ground=(route["RGA"], route["RGB"]),
        bank_node_farad=node_on, bank_baseband_farad=baseband,
        cbb_farad=cbb, cbb_units=params["cbb_units"],
        dcblk_farad=positive(values, "dc_series", deck), dcblk_units=dcblk_units(),
        coil_henry=coil[320][0], coil_q=float(np.mean(coil_q)),
        wire_farad={"in": capacitors["CWIN"], "out": capacitors["CWOUT"], "a": capacitors["CWA"], "b": capacitors["CWB"]},
        feed_ohm=positive(values, "feed", deck), bias_ohm=positive(values, "bias_thevenin", deck),
        tap_farad=positive(values, "tap_c", deck),
        edges=records, extra=dict(parameters, costs=costs))
    return result


def dcblk_units(path=ROOT / "ip" / "dcblk.spice"):
    match = re.search(r"\bm\s*=\s*(\d+)", Path(path).read_text())
    if not match:
        raise BlockError("ip/dcblk.spice gives no unit count")
    return float(match.group(1))
