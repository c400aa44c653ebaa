#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multi-finger devices."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.IGNORECASE)
GEOMETRY = ("ad", "pd", "as", "ps", "w", "l")


class NetlistError(Exception):
    pass


def parameters(text, line):
    values = dict(re.findall(r"(\w+)=(\S+)", text))
    missing = [name for name in GEOMETRY if name not in values]
    if missing:
        raise NetlistError(f"a device lacks {', '.join(missing)}: {line}")
    extra = set(values) - set(GEOMETRY) - {"nf"}
    if extra:
        raise NetlistError(f"a device carries parameters that a merge would lose ({', '.join(sorted(extra))}): {line}")
    return {name: float(value) for name, value in values.items()}


def merge(lines):
    groups = OrderedDict()
    kept = []
    for line in lines:
        match = DEVICE.match(line.strip())
        if not match:
            if re.match(r"^\s*[xm]", line, re.IGNORECASE):
                raise NetlistError(f"a device line that this script cannot read: {line.strip()}")
            kept.append(line)
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest, line.strip())

        # Group devices that share gate, bulk, model, length and the pair of
        # channel nets, whichever way round the extractor wrote them.
        key = (model, values["l"], gate, bulk, frozenset((drain, source)))
        group = groups.setdefault(key, {"count": 0, "w": 0.0, "area": {}, "perimeter": {}, "order": {}})
        group["count"] += int(values.get("nf", 1))
        group["w"] += values["w"]
        for net, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
            group["area"][net] = group["area"].get(net, 0.0) + area
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + perimeter
        group["order"][drain] = group["order"].get(drain, 0) + 1
        if drain == source:
            raise NetlistError(f"a device with its drain on its source is not merged: {line.strip()}")

    # Write one device for each group, its drain on the net that most fingers call drain
    merged = []
    for index, ((model, length, gate, bulk, pair), group) in enumerate(groups.items()):
        drain = max(sorted(pair), key=lambda net: group["order"].get(net, 0))
        source = next(net for net in sorted(pair) if net != drain)
        merged.append(
            f"XM{index} {drain} {gate} {source} {bulk} {model} w={group['w']:.6g} l={length:.6g} nf={group['count']} "
            f"ad={group['area'][drain]:.6g} pd={group['perimeter'][drain]:.6g} "
            f"as={group['area'][source]:.6g} ps={group['perimeter'][source]:.6g}\n")
    return kept, merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    options = parser.parse_args(argv)

    try:
        lines = options.netlist.read_text().splitlines(keepends=True)
    except OSError as error:
        sys.exit(f"merge_fingers: {error}")
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers: {options.netlist} holds no subcircuit")
    try:
        kept, merged = merge(lines)
    except NetlistError as error:
        sys.exit(f"merge_fingers: {options.netlist}: {error}")

    # Place the merged devices where the subcircuit's first device stood
    out = []
    placed = False
    for line in kept:
        if line.lower().startswith(".subckt") and not placed:
            out.append(line)
            out.extend(merged)
            placed = True
            continue
        out.append(line)
    header = f"* Written by scripts/merge_fingers.py from {options.netlist}; parallel fingers merged\n"
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(header + "".join(out))
    count = sum(1 for line in lines if DEVICE.match(line.strip()))
    print(f"merge_fingers: {options.netlist.name}: {count} devices into {len(merged)}")


if __name__ == "__main__":
    main()
