#!/usr/bin/env python3
"""Kit-cell SPICE netlist from a Yosys JSON netlist."""

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

SUPPLY_NETS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANT_NETS = {"1": "VDD", "0": "VSS"}
CELL_PREFIX = "sky130_fd_sc_hd__"
TRANSISTOR = re.compile(r"sky130_fd_pr__\w*[np]fet_\w+")


class NetlistError(Exception):
    pass


def read_kit(path):
    """Return {cell: (pins, transistor count)} from the kit's SPICE file."""
    cells = {}
    current = None
    lines = Path(path).read_text().splitlines()

    # Join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            current = words[1]
            cells[current] = [words[2:], 0]
        elif keyword == ".ends":
            current = None
        elif current and words[0][0] in "XxMm" and TRANSISTOR.search(line):
            cells[current][1] += 1

    if not cells:
        raise NetlistError(f"{path}: no subcircuits found")
    return {name: (pins, count) for name, (pins, count) in cells.items()}


def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return re.sub(r"_+", "_", name).strip("_") or "n"


def net_names(module, ports):
    """Name every bit: ports first, then public wires, then the rest."""
    names = {}
    for port in ports:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {port} is {len(bits)} bits wide, expected 1")
        names[bits[0]] = port

    public = sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0))
    for name, net in public:
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            suffix = f"_{index}" if len(bits) > 1 else ""
            names[bit] = spice_name(name) + suffix

    taken = Counter(names.values())
    duplicates = [name for name, count in taken.items() if count > 1]
    if duplicates:
        raise NetlistError(f"net names collide after renaming: {', '.join(duplicates)}")
    return names


def net_of(bits, names, cell, pin):
    if len(bits) != 1:
        raise NetlistError(f"{cell}.{pin} is {len(bits)} bits wide, expected 1")
    bit = bits[0]
    if isinstance(bit, str):
        if bit not in CONSTANT_NETS:
            raise NetlistError(f"{cell}.{pin} is tied to '{bit}'")
        return CONSTANT_NETS[bit]
    if bit not in names:
        raise NetlistError(f"{cell}.{pin} is on an unnamed net {bit}")
    return names[bit]


def convert(design, kit, top, command):
    if top not in design.get("modules", {}):
        raise NetlistError(f"module {top} not in the JSON netlist")
    module = design["modules"][top]

    ports = list(module["ports"])
    clash = set(ports) & set(SUPPLY_NETS.values())
    if clash:
        raise NetlistError(f"port names clash with supplies: {', '.join(sorted(clash))}")
    names = net_names(module, ports)

    instances = []
    used = Counter()
    transistors = 0
    seen = set()
    for cell_name, cell in sorted(module["cells"].items(), key=lambda item: natural_key(item[0])):
        kind = cell["type"]
        if not kind.startswith(CELL_PREFIX) or kind not in kit:
            raise NetlistError(f"cell {cell_name} is {kind}, not a kit cell")
        pins, count = kit[kind]

        connections = dict(cell["connections"])
        nodes = []
        for pin in pins:
            if pin in SUPPLY_NETS:
                if pin in connections:
                    raise NetlistError(f"{cell_name} connects supply pin {pin} itself")
                nodes.append(SUPPLY_NETS[pin])
            elif pin in connections:
                nodes.append(net_of(connections.pop(pin), names, cell_name, pin))
            else:
                raise NetlistError(f"{cell_name} ({kind}) leaves pin {pin} open")
        if connections:
            raise NetlistError(f"{cell_name} ({kind}) has pins the kit lacks: "
                               f"{', '.join(sorted(connections))}")

        instance = "X" + spice_name(cell_name)
        if instance in seen:
            raise NetlistError(f"instance names collide after renaming: {instance}")
        seen.add(instance)
        instances.append(f"{instance} {' '.join(nodes)} {kind}")
        used[kind] += 1
        transistors += count

    if not instances:
        raise NetlistError(f"module {top} has no cells")

    header = [
        f"* {top}: sky130_fd_sc_hd cells",
        "* Generated file, do not edit. Written by:",
        f"*   {command}",
        f"* {sum(used.values())} cells, {transistors} transistors",
    ]
    for kind, count in sorted(used.items()):
        header.append(f"*   {count:3d} {kind}")
    header.append("* Constant inputs are tied to VDD or VSS directly.")

    body = [f".subckt {top} {' '.join(ports)} VDD VSS", *instances, f".ends {top}"]
    return "\n".join(header + [""] + body) + "\n", used, transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("kit", help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("output", help="SPICE netlist to write")
    parser.add_argument("--top", default="seq")
    parser.add_argument("--command", help="command recorded in the header")
    args = parser.parse_args(argv)

    command = args.command or "python3 " + " ".join(sys.argv)
    try:
        design = json.loads(Path(args.json).read_text())
        kit = read_kit(args.kit)
        text, used, transistors = convert(design, kit, args.top, command)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    print(f"netlist_spice: {args.output}: {sum(used.values())} cells, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
