#!/usr/bin/env python3
"""Shortest bench of each block at the crossings of the specification's ranges."""

import argparse
import os
import sys
import textwrap
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sweep import CONFIG, CROSSINGS, ROOT, changed_cells, head_commit, netlist_words, pinned_config, simulate

BENCHES = ["clkgen", "f100", "f320", "wake", "pd", "leak"]
LIMITS = "signoff/meinpathfilter.limits.toml"


def spec_rows():
    # every bounded row, by its figure
    rows = {}
    for path in (LIMITS, CONFIG):
        with open(ROOT / path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if "min" in row or "max" in row:
                    rows.setdefault(row["figure"], []).append(row)
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"= {row['min']:g}{unit}" if row["min"] == row["max"] else f"{row['min']:g} to {row['max']:g}{unit}"
    return f"≥ {row['min']:g}{unit}" if "min" in row else f"≤ {row['max']:g}{unit}"


def judge(row, value, unit):
    low, high = row.get("min", -float("inf")), row.get("max", float("inf"))
    if low <= value <= high:
        return "met"
    short = low - value if value < low else value - high
    return f"missed by {short:.3g} {unit}".rstrip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.md")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--pin", default="", help="cells taken from HEAD instead of the work tree, with commas")
    parser.add_argument("--note", action="append", default=[], help="BENCH=TEXT, written beside that bench's rows")
    parser.add_argument("--reuse", action="store_true", help="take finished runs from OUT instead of running them again")
    parser.add_argument("-j", dest="cores", type=int, default=3)
    args = parser.parse_args()
    os.chdir(ROOT)
    out = Path(args.out)
    notes = dict(note.split("=", 1) for note in args.note)

    # Choose the configuration and the crossings
    with open(ROOT / CROSSINGS, "rb") as handle:
        crossings = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    pins = [cell for cell in args.pin.split(",") if cell]
    config = pinned_config(out / "pinned", CROSSINGS, pins) if pins else Path(CROSSINGS)

    def describe(commits):
        text = f"commit {' and '.join(commits)}"
        if pins:
            text += f", with {' and '.join(pins)} taken from that commit"
        elif changed_cells():
            text += f" with uncommitted {', '.join(changed_cells())}"
        return text

    source = describe([head_commit()])
    print(f"crossing runs on {source}: {', '.join(crossings)}", flush=True)

    # Run every bench at every crossing
    runs = [(bench, crossing) for bench in args.benches.split(",") for crossing in crossings]
    lock = threading.Lock()

    def start(run):
        bench, crossing = run
        folder = out / f"{bench}_{crossing}"
        command = ["signoff", "sim", str(config), bench, "--corner", crossing, "--out", str(folder), "-j", "1"]
        return simulate(f"{bench} {crossing}", command, folder, bench, args.reuse, lock)

    with ThreadPoolExecutor(max_workers=args.cores) as pool:
        results = list(pool.map(start, runs))
    source = describe(sorted({result.get("commit", head_commit()) for result in results}))

    # Judge each figure against its row
    rows = spec_rows()
    lines, commands = [], []
    misses = 0
    for (bench, crossing), result in zip(runs, results):
        note = notes.get(bench, "")
        points = (result["figures"] or {}).get("tran_points")
        commands.append(f"| {bench} | {crossing} | `{result['command']}` | "
                        f"{'' if points is None else f'{points:.0f}'} | {result['cpu_s']:.0f} |")
        if not result["figures"]:
            lines.append(f"| {bench} | {crossing} | | | | failed: {result['reason']} | {note} |")
            misses += 1
            continue
        for figure, value in result["figures"].items():
            for row in rows.get(f"{bench}.{figure}", []):
                unit = row.get("unit", "")
                status = judge(row, value, unit)
                misses += status != "met"
                scope = f"row judged at {', '.join(row['corners'])} only" if "corners" in row else ""
                text = "; ".join(item for item in (scope, note) if item)
                lines.append(f"| {bench} | {crossing} | {row['name']} | {f'{value:.4g} {unit}'.strip()} | "
                             f"{limit_text(row)} | {status} | {text} |")

    # Write the tables
    crossing_text = []
    with open(ROOT / CROSSINGS, "rb") as handle:
        for corner in tomllib.load(handle).get("corner", []):
            crossing_text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | "
                                 f"{corner['temp']} °C | {corner.get('res', '')} |")
    text = [
        "<!-- Generated by make crossings (scripts/crossings.py); do not edit. -->",
        "",
        "# Crossings",
        "",
        *textwrap.wrap(
            "Each block's shortest bench is run once at the crossings of the specification's ranges, "
            f"which sign-off does not run. Every figure is from {netlist_words(CROSSINGS)} of {source}, and is judged "
            "against the limit of its row in the specification. A row that the specification sets at one "
            "corner is still shown against its limit, and is marked as such.", 90),
        "",
        "| Crossing | Process | VDD | Temperature | Passives |",
        "|---|---|---|---|---|",
        *crossing_text,
        "",
        "## Figures",
        "",
        "| Bench | Crossing | Row | Figure | Limit | Status | Note |",
        "|---|---|---|---|---|---|---|",
        *lines,
        "",
        "## Runs",
        "",
        "Each figure above comes from the run of its bench at its crossing. Time points are summed over",
        "every transient of a bench (nine for clkgen, two for pd).",
        "",
        "| Bench | Crossing | Command | Time points | CPU seconds |",
        "|---|---|---|---|---|",
        *commands,
        "",
    ]
    table = Path(args.table)
    table.write_text("\n".join(text))
    print(f"wrote {table}: {misses} figures missed or failed", flush=True)
    if any(not result["figures"] for result in results):
        sys.exit("crossings: a run failed")


if __name__ == "__main__":
    main()
