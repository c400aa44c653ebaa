#!/usr/bin/env python3
"""DC block, coil and switch-width sweep on transistors."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/meinpathfilter.toml"
OFFCENTRE = "signoff/sweep/offcentre.toml"
CROSSINGS = "signoff/crossings/crossings.toml"
UNIT_PF = 1.818
FINGER_UM = 7.5
JUNCTION_UM = 0.29

REJECTION_MIN = 19.5
LOSS_MAX = 3.5
POWER_MAX = 5.4
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ss_hot_low_rc"]
OTHER_CROSSINGS = ["ff_low_hot", "ff_hot_high_rc"]

# rows of the limits file that the sweep judges, with the margins above
ROWS = {
    ("f100", "il_db"): "il_100",
    ("f100", "rej_lo_db"): "rej_100_lo",
    ("f100", "rej_hi_db"): "rej_100_hi",
    ("f320", "il_db"): "il_320",
    ("f320", "rej_lo_db"): "rej_320_lo",
    ("f320", "rej_hi_db"): "rej_320_hi",
    ("f320", "power_mw"): "power_320",
}

# files besides the variant cells and the deck that a run reads
INPUTS = ["ip/bias.spice", "ip/pchg.spice", "ip/coil.spice", "ip/bbcap.spice", "ip/meinpathfilter.spice",
          "build/seq.spice", "benches/macro_rig.inc", "meas/filter.py", "meas/wave.py"]

# time points of one run, for the cost estimate before each stage
POINTS = {"f100": 11000, "f320": 17700, "offcentre100": 18900, "offcentre320": 32400}
SECONDS_PER_POINT = 0.006


@dataclass(frozen=True)
class Point:
    dcblk_units: int
    lcoil: str
    width_um: int
    cbb_units: int = 138

    @property
    def dcblk_pf(self):
        return self.dcblk_units * UNIT_PF

    @property
    def name(self):
        return f"d{self.dcblk_units}_l{self.lcoil}_w{self.width_um}_c{self.cbb_units}"

    def describe(self):
        return (f"{self.dcblk_pf:.0f} pF blocks, {self.lcoil}H, {self.width_um} um switches, "
                f"{self.cbb_units * UNIT_PF:.0f} pF baseband")


FIRST_CUT = Point(110, "25n", 200, 138)


# Variants of the committed cells

def committed(cell):
    done = subprocess.run(["git", "-C", str(ROOT), "show", f"HEAD:ip/{cell}.spice"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"sweep: git show HEAD:ip/{cell}.spice failed: {done.stderr.strip()}")
    return done.stdout


def resize(line, width, fingers):
    # Put the finger width on the 5 nm grid and give the junctions of nf fingers,
    # the source taking the odd diffusion, as the committed cells do.
    finger = round(width / fingers / 0.005) * 0.005
    width = finger * fingers
    drains = (fingers + 1) // 2 if fingers % 2 else fingers // 2
    sources = fingers + 1 - drains
    sizes = {
        "w": width, "nf": fingers,
        "ad": drains * finger * JUNCTION_UM, "as": sources * finger * JUNCTION_UM,
        "pd": drains * 2 * (finger + JUNCTION_UM), "ps": sources * 2 * (finger + JUNCTION_UM),
    }
    for key, value in sizes.items():
        text = f"{value:.6g}" if key != "nf" else str(value)
        line, count = re.subn(rf"\b{key}=[^\s]+", f"{key}={text}", line)
        if count != 1:
            sys.exit(f"sweep: no single {key}= on line: {line}")
    return line


def device(line):
    match = re.match(r"^X\S+ .* w=(\S+) .*nf=(\d+)", line)
    return (float(match.group(1)), int(match.group(2))) if match else None


def switch_bank(width_um):
    fingers = round(width_um / FINGER_UM)
    if abs(fingers * FINGER_UM - width_um) > 1e-9:
        sys.exit(f"sweep: {width_um} um is not a whole number of {FINGER_UM:g} um fingers")
    lines = []
    for line in committed("swbank").splitlines():
        if device(line):
            line = resize(line, width_um, fingers)
        elif re.match(r"^\* \d+ um in \d+ fingers", line):
            line = f"* {width_um} um in {fingers} fingers of {FINGER_UM:g} um, swept"
        lines.append(line)
    return "\n".join(lines) + "\n"


def committed_width():
    widths = {device(line)[0] for line in committed("swbank").splitlines() if device(line)}
    if len(widths) != 1:
        sys.exit("sweep: the committed swbank has switches of different widths")
    return widths.pop()


def driver(width_um):
    # The committed driver is sized for the committed switch.
    scale = width_um / committed_width()
    lines = []
    for line in committed("drv").splitlines():
        sizes = device(line)
        if sizes:
            line = resize(line, sizes[0] * scale, sizes[1])
        lines.append(line)
    lines.insert(1, f"\n* every width scaled by {scale:g} with the {width_um} um switch")
    return "\n".join(lines) + "\n"


def dc_block(units):
    text = committed("dcblk")
    text, count = re.subn(r"\bm=\d+", f"m={units}", text)
    if count != 1:
        sys.exit("sweep: the committed dcblk has no single m=")
    text = re.sub(r"^\* \d+ MIM units give \d+ pF, \d+ ohm at 100 MHz\. ",
                  f"* {units} MIM units, {units * UNIT_PF:.0f} pF, swept. ", text, flags=re.M)
    return text


def crossing_corners(names):
    with open(ROOT / CROSSINGS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    missing = [name for name in names if name not in corners]
    if missing:
        sys.exit(f"sweep: {CROSSINGS} has no corner {', '.join(missing)}")
    return [corners[name] for name in names]


def write_config(folder, cells, crossings=("ss_hot_low_rc", "ff_low_hot", "ff_hot_high_rc")):
    # Take the offcentre benches and the limits through one include, and copy
    # the crossings, because crossings.toml includes the same limits again.
    folder.mkdir(parents=True, exist_ok=True)
    text = f'include = "{OFFCENTRE}"\n'
    for corner in crossing_corners(crossings):
        text += "\n[[corner]]\n"
        for key, value in corner.items():
            text += f"{key} = {json.dumps(value)}\n"
    for cell, body in cells.items():
        path = folder / f"{cell}.spice"
        path.write_text(body)
        text += f'\n[[cell]]\nname = "{cell}"\nschematic = "{path.resolve()}"\n'
    config = folder / "variant.toml"
    config.write_text(text)
    return config


def variant(out, dcblk_units, width_um):
    folder = out / "variants" / f"d{dcblk_units}_w{width_um}"
    cells = {"dcblk": dc_block(dcblk_units), "clkgen": committed("clkgen"), "drv": driver(width_um)}
    cells["swbank"] = switch_bank(width_um)
    return write_config(folder, cells)


# Simulation runs

@dataclass
class Run:
    stage: str
    point: Point
    bench: str
    corner: str
    config: Path = None
    folder: Path = None
    inputs: str = None

    def command(self):
        return ["signoff", "sim", str(self.config), self.bench, "--corner", self.corner,
                "--at", f"lcoil={self.point.lcoil}", "--at", f"cbb_units={self.point.cbb_units}",
                "--schematic", "--out", str(self.folder), "-j", "1"]


def read_figures(folder, bench):
    # Take the figures that the deck echoes and then those of its post script.
    # Time points are summed over every transient of the bench.
    logs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        return None, f"{len(logs)} run logs in {folder}"
    figures = {}
    for path in (logs[0], logs[0].parent / "post.log"):
        if path.exists():
            for line in path.read_text().splitlines():
                match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
                if match:
                    figures[match.group(1)] = float(match.group(2))
    points = [figures.pop(name) for name in list(figures) if name.startswith("tran_points")]
    if points:
        figures["tran_points"] = sum(points)
    return figures, None


def fingerprint(paths):
    digest = hashlib.sha1()
    for path in paths:
        digest.update(str(path).encode())
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


def finished(folder, inputs):
    # a finished result, if its inputs are unchanged
    record = folder / "result.json"
    if not record.exists():
        return None
    result = json.loads(record.read_text())
    return result if inputs is None or result.get("inputs") == inputs else None


def write_runs(table, header, fields, rows, label):
    # a CSV of one row per run under its comment line; a run that failed carries a note
    table = Path(table)
    with open(table, "w", newline="") as handle:
        handle.write(f"# {header} Do not edit.\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {table}", flush=True)
    failed = [row for row in rows if "note" in row]
    if failed:
        sys.exit(f"{label}: {len(failed)} of {len(rows)} runs failed")


def simulate(label, command, folder, bench, reuse, lock, inputs=None):
    # run one bench at one corner, or take its finished result
    record = folder / "result.json"
    if reuse and finished(folder, inputs):
        return finished(folder, inputs)
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder.parent / f"{folder.name}.log"
    with lock:
        print(f"{label}: running", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    figures, reason = read_figures(folder, bench)
    if not figures or len([name for name in figures if name != "tran_points"]) == 0:
        tail = log_path.read_text().strip().splitlines()[-1:]
        reason = reason or f"no figures (exit {process.returncode}): {' '.join(tail)}"
        figures = None
    result = {"command": " ".join(command), "figures": figures, "reason": reason,
              "cpu_s": usage.ru_utime + usage.ru_stime, "inputs": inputs, "commit": head_commit()}
    record.write_text(json.dumps(result, indent=1))
    with lock:
        state = "done" if figures else f"failed, {reason}"
        print(f"{label}: {state}, {result['cpu_s']:.0f} CPU-s", flush=True)
    return result


def drawn_cells(config):
    # cells that a configuration or its includes run from a layout
    data = tomllib.loads((ROOT / config).read_text())
    drawn = drawn_cells(data["include"]) if "include" in data else []
    for cell in data.get("cell", []):
        if cell.get("layout") or cell.get("extracted"):
            drawn.append(cell["name"])
    return drawn


def netlist_words(config):
    drawn = drawn_cells(config)
    if not drawn:
        return "the schematic"
    return f"the extracted {' and '.join(drawn)} with every other block on its schematic"


def pinned_config(folder, base, cells):
    # A configuration on the committed copies of some cells, for runs while
    # the work tree holds an unfinished block.
    drawn = [cell for cell in cells if cell in drawn_cells(base)]
    if drawn:
        sys.exit(f"sweep: {', '.join(drawn)} runs from its layout and cannot be pinned to a schematic")
    folder.mkdir(parents=True, exist_ok=True)
    text = f'include = "{base}"\n'
    for cell in cells:
        path = folder / f"{cell}.spice"
        path.write_text(committed(cell))
        text += f'\n[[cell]]\nname = "{cell}"\nschematic = "{path.resolve()}"\n'
    config = folder / "pinned.toml"
    config.write_text(text)
    return config


def head_commit():
    done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def changed_cells():
    command = ["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no", "--", "ip"]
    done = subprocess.run(command, capture_output=True, text=True)
    return sorted(Path(line[3:]).stem for line in done.stdout.splitlines())


def source_words(commits, pins=()):
    # the commits that made a table's runs, with the cells pinned or left uncommitted
    text = f"commit {' and '.join(commits)}"
    if pins:
        text += f", with {' and '.join(pins)} taken from that commit"
    elif changed_cells():
        text += f" with uncommitted {', '.join(changed_cells())}"
    return text


def run_parser(description, out, table):
    # the options of a script that runs benches into OUT and writes one table
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=out)
    parser.add_argument("--table", default=table)
    parser.add_argument("--reuse", action="store_true", help="take finished runs from OUT instead of running them again")
    parser.add_argument("-j", dest="cores", type=int, default=3)
    return parser

class Sweep:
    def __init__(self, args):
        self.out = Path(args.out).resolve()
        self.cores = args.cores
        self.reuse = args.reuse
        self.budget_s = args.budget_hours * 3600
        self.planned_s = 0.0
        self.results = {}
        self.order = []
        self.variants = {}
        self.lock = threading.Lock()

    def config(self, point):
        key = (point.dcblk_units, point.width_um)
        if key not in self.variants:
            self.variants[key] = variant(self.out, *key)
        return self.variants[key]

    def stage(self, name, wanted):
        # Estimate the stage before running it, and stop past the budget.
        runs = []
        for point, bench, corner in wanted:
            if (point, bench, corner) in self.results:
                continue
            folder = self.out / "runs" / name / f"{point.name}_{bench}_{corner}"
            runs.append(Run(name, point, bench, corner, self.config(point), folder))
        for run in runs:
            cells = sorted(run.config.parent.glob("*.spice"))
            run.inputs = fingerprint(INPUTS + [f"benches/{run.bench}.sp"] + cells)
        fresh = [run for run in runs if not (self.reuse and finished(run.folder, run.inputs))]
        for run in runs:
            if run not in fresh:
                self.planned_s += finished(run.folder, run.inputs)["cpu_s"]
        estimate = sum(POINTS[run.bench] for run in fresh) * SECONDS_PER_POINT
        print(f"stage {name}: {len(runs)} runs, {len(fresh)} to simulate, "
              f"about {estimate / 60:.0f} CPU-minutes", flush=True)
        if self.planned_s + estimate > self.budget_s:
            sys.exit(f"sweep: stage {name} would take the plan to {(self.planned_s + estimate) / 3600:.1f} "
                     f"CPU-hours, over the {self.budget_s / 3600:.1f} allowed")
        self.planned_s += estimate

        def start(run):
            label = f"[{run.stage}] {run.point.name} {run.bench} {run.corner}"
            return simulate(label, run.command(), run.folder, run.bench, self.reuse, self.lock, run.inputs)

        with ThreadPoolExecutor(max_workers=self.cores) as pool:
            done = list(pool.map(start, runs))
        for run, result in zip(runs, done):
            key = (run.point, run.bench, run.corner)
            self.results[key] = dict(result, stage=name)
            self.order.append(key)

    def earlier(self):
        # Add the finished runs that this pass did not ask for, such as those
        # of an earlier choice, so that the table holds every run.
        pattern = re.compile(r"d(\d+)_l([\d.]+n)_w(\d+)_c(\d+)_(f100|f320|offcentre100|offcentre320)_(\w+)$")
        for record in sorted((self.out / "runs").glob("*/*/result.json")):
            match = pattern.match(record.parent.name)
            if not match:
                continue
            point = Point(int(match[1]), match[2], int(match[3]), int(match[4]))
            key = (point, match[5], match[6])
            if key not in self.results:
                self.results[key] = dict(json.loads(record.read_text()), stage=record.parent.parent.name,
                                         earlier=True)
                self.order.append(key)

    def figure(self, point, bench, corner, name):
        result = self.results.get((point, bench, corner))
        if not result or not result["figures"]:
            return None
        return result["figures"].get(name)

    def limits(self, point, benches_corners):
        # margin of every row that these runs cover, None if a run failed
        found = []
        for bench, corner in benches_corners:
            result = self.results.get((point, bench, corner))
            if not result or not result["figures"]:
                return None
            for (row_bench, name), row in ROWS.items():
                value = result["figures"].get(name)
                if row_bench != bench or value is None:
                    continue
                if name.startswith("rej"):
                    found.append((value - REJECTION_MIN, row, corner))
                elif name == "il_db":
                    found.append((LOSS_MAX - value, row, corner))
                elif corner == "tt":
                    found.append((POWER_MAX - value, row, corner))
        return found

    def margins(self, point, benches_corners):
        found = self.limits(point, benches_corners)
        return None if found is None else min(found)[0]

    def bandwidth(self, point, corner, bench="offcentre100"):
        lower = self.figure(point, bench, corner, "rel_lo4_db")
        upper = self.figure(point, bench, corner, "rel_hi4_db")
        return None if lower is None or upper is None else (lower + upper) / 2


def grid_values(text, kind=str):
    return [kind(value) for value in text.split(",") if value]


def run_stages(sweep, args):
    widths = grid_values(args.width, int)
    blocks = grid_values(args.dcblk_units, int)
    coils = grid_values(args.lcoil)
    keep = args.keep

    # Measure the supply power of each switch width
    powered = [Point(FIRST_CUT.dcblk_units, FIRST_CUT.lcoil, width) for width in widths]
    sweep.stage("power", [(point, "f320", "tt") for point in powered])
    power = {point.width_um: sweep.figure(point, "f320", "tt", "power_mw") for point in powered}
    widths = [width for width, value in power.items() if value is not None and value <= POWER_MAX]
    print(f"widths within {POWER_MAX} mW at tt: {widths}", flush=True)

    # Screen the grid at the slow hot corner
    grid = [Point(units, coil, width) for units in blocks for coil in coils for width in widths]
    sweep.stage("screen", [(point, "f100", "ss_hot") for point in grid])

    def margin(point, runs=(("f100", "ss_hot"), ("f320", "ff_hot"))):
        value = sweep.margins(point, runs)
        return -math.inf if value is None else value

    screened = sorted(grid, key=lambda point: margin(point, [("f100", "ss_hot")]), reverse=True)
    passing = [point for point in screened if margin(point, [("f100", "ss_hot")]) >= 0]
    lossy = passing if len(passing) >= keep else screened[:keep]

    # Take the loss at 320 MHz where the 100 MHz rows hold
    sweep.stage("loss", [(point, "f320", "ff_hot") for point in lossy])
    screen_runs = [("f100", "ss_hot"), ("f320", "ff_hot")]
    ranked = sorted(lossy, key=margin, reverse=True)

    # Halve the coil step where no grid point holds both rows
    if ranked and margin(ranked[0]) < 0:
        refined = []
        steps = sorted(float(coil.rstrip("n")) for coil in coils)
        for point in ranked[:args.refine]:
            row = min(sweep.limits(point, screen_runs))[1]
            coil = float(point.lcoil.rstrip("n"))
            side = [step for step in steps if (step < coil if row == "il_320" else step > coil)]
            if side:
                neighbour = max(side) if row == "il_320" else min(side)
                refined.append(Point(point.dcblk_units, f"{(coil + neighbour) / 2:g}n", point.width_um))
        refined = list(dict.fromkeys(refined))
        sweep.stage("refine", [(point, bench, corner) for point in refined for bench, corner in screen_runs])
        ranked = sorted(lossy + refined, key=margin, reverse=True)

    # Carry the best points to every corner
    finalists = [point for point in ranked if margin(point) >= margin(ranked[0]) - args.spread][:args.finalists]
    corners(sweep, finalists, "corners", reference=True)

    # Widen the band with the smaller baseband capacitor
    reference = sweep.bandwidth(FIRST_CUT, "ss_hot")
    best = choose(sweep, finalists)
    if best and reference is not None and args.cbb_lever:
        narrow = [point for point in finalists[:args.levered]
                  if sweep.bandwidth(point, "ss_hot") is not None and sweep.bandwidth(point, "ss_hot") < reference]
        levered = [Point(point.dcblk_units, point.lcoil, point.width_um, args.cbb_lever) for point in narrow]
        if levered:
            corners(sweep, levered, "cbb")
            finalists += levered

    # Trim the coil and the capacitor where the best point misses
    best = choose(sweep, finalists)
    if best and not best[2]:
        pairs = list(dict.fromkeys((point.dcblk_units, point.lcoil, point.width_um) for point in finalists))
        trimmed = [trim(sweep, Point(*pair), args.trim_step, args.cbb_lever) for pair in pairs[:args.levered]]
        trimmed = [point for point in dict.fromkeys(trimmed) if point and point not in finalists]
        if trimmed:
            corners(sweep, trimmed, "trim")
            finalists += trimmed

    # Take the band at 320 MHz for the chosen point
    best = choose(sweep, finalists)
    if best:
        wanted = [(point, "offcentre320", corner) for point in (best[0], FIRST_CUT) for corner in ("ss_hot", "ss_cold")]
        sweep.stage("band320", wanted)

    # Run the chosen point at the other crossings too
    best = choose(sweep, finalists)
    if best:
        sweep.stage("crossings", [(best[0], bench, corner) for bench in ("f100", "f320") for corner in OTHER_CROSSINGS])
    return finalists, best


def corners(sweep, points, name, reference=False):
    wanted = [(FIRST_CUT, "offcentre100", corner) for corner in ("ss_hot", "ss_cold")] if reference else []
    for point in points:
        for corner in CORNERS:
            wanted += [(point, "f100", corner), (point, "f320", corner)]
        wanted += [(point, "offcentre100", "ss_hot"), (point, "offcentre100", "ss_cold")]
    sweep.stage(name, wanted)


def trim(sweep, point, step, lever):
    # Move the coil and the baseband capacitor to where the worst row is best,
    # on a linear model about the point at 138 units. The coil slopes come
    # from the screen runs of two coils at the same block and width, the
    # capacitor slopes from the same point at both capacitors, and the band
    # is a row whose margin is its distance from the first cut's.
    screen_runs = [("f100", "ss_hot"), ("f320", "ff_hot")]
    every = [(bench, corner) for bench in ("f100", "f320") for corner in CORNERS]
    base = Point(point.dcblk_units, point.lcoil, point.width_um, 138)
    levered = Point(point.dcblk_units, point.lcoil, point.width_um, lever)
    reference = sweep.bandwidth(FIRST_CUT, "ss_hot")

    def rows(candidate, runs):
        found = sweep.limits(candidate, runs)
        band = sweep.bandwidth(candidate, "ss_hot") if runs is every else None
        if found is None or (runs is every and (band is None or reference is None)):
            return None
        margins = {(row, corner): margin for margin, row, corner in found}
        if runs is every:
            margins[("band", "ss_hot")] = band - reference
        return margins

    # find the slopes
    coil = float(point.lcoil.rstrip("n"))
    near = {}
    for other, bench, corner in sorted(sweep.results, key=lambda key: abs(float(key[0].lcoil.rstrip("n")) - coil)):
        if (other.dcblk_units, other.width_um, other.cbb_units) == (point.dcblk_units, point.width_um, 138) \
                and rows(other, screen_runs):
            near.setdefault(float(other.lcoil.rstrip("n")), other)
    margins, capacitor = rows(base, every), rows(levered, every)
    if len(near) < 2 or not margins or not capacitor or lever == 138:
        return None
    (first, low), (second, high) = sorted(list(near.items())[:2])
    coil_slope = {row: (rows(high, screen_runs)[(row, corner)] - rows(low, screen_runs)[(row, corner)]) / (second - first)
                  for row, corner in rows(low, screen_runs)}
    cap_slope = {key: (capacitor[key] - margins[key]) / (lever - 138) for key in margins}

    # search the grid of coils and units
    def worst(moved, units):
        return min(margin + coil_slope.get(key[0], 0) * (moved - coil) + cap_slope[key] * (units - 138)
                   for key, margin in margins.items())

    coils = [coil + step * index for index in range(-10, 11)]
    units = range(min(lever, 138), max(lever, 138) + 1)
    moved, chosen = max(((moved, count) for moved in coils for count in units), key=lambda pair: worst(*pair))
    print(f"trim: {point.describe()} to {moved:g} nH and {chosen} units, predicted worst margin "
          f"{worst(moved, chosen):.2f} dB", flush=True)
    trimmed = Point(point.dcblk_units, f"{moved:g}n", point.width_um, chosen)
    return None if trimmed in (base, levered) else trimmed


def full_margin(sweep, point):
    return sweep.margins(point, [(bench, corner) for bench in ("f100", "f320") for corner in CORNERS])


def choose(sweep, finalists):
    # Every margin and a band no narrower than the first cut's at ss_hot; else the least shortfall.
    reference = sweep.bandwidth(FIRST_CUT, "ss_hot")
    scored = []
    for point in finalists:
        margin = full_margin(sweep, point)
        band = sweep.bandwidth(point, "ss_hot")
        if margin is None or band is None or reference is None:
            continue
        wide = band >= reference
        scored.append((wide and margin >= 0, min(margin, band - reference), point))
    if not scored:
        return None
    met, score, point = max(scored, key=lambda item: (item[0], item[1]))
    return point, score, met


# Table

def write_table(sweep, path, command):
    fields = ["stage", "dcblk_pf", "lcoil_nh", "width_um", "cbb_pf", "bench", "corner",
              "row", "figure", "value", "unit", "margin", "note"]
    rows = []
    for key in sweep.order:
        point, bench, corner = key
        result = sweep.results[key]
        base = {"stage": result["stage"], "dcblk_pf": f"{point.dcblk_pf:.1f}", "lcoil_nh": point.lcoil.rstrip("n"),
                "width_um": point.width_um, "cbb_pf": f"{point.cbb_units * UNIT_PF:.0f}",
                "bench": bench, "corner": corner}
        if not result["figures"]:
            rows.append(dict(base, row="", figure="", value="failed", unit="", note=result["reason"]))
            continue
        figures = dict(result["figures"])
        if "rel_lo4_db" in figures and "rel_hi4_db" in figures:
            figures["band4_db"] = (figures["rel_lo4_db"] + figures["rel_hi4_db"]) / 2
        for name, value in figures.items():
            suffix = name.rsplit("_", 1)[-1]
            unit = {"db": "dB", "mw": "mW"}.get(suffix, suffix)
            row = ROWS.get((bench, name), "")
            margin = ""
            if row.startswith("rej"):
                margin = f"{value - REJECTION_MIN:.2f}"
            elif row.startswith("il"):
                margin = f"{LOSS_MAX - value:.2f}"
            elif row and corner == "tt":
                margin = f"{POWER_MAX - value:.2f}"
            note = "mean of the -4 and +4 MHz gains" if name == "band4_db" else ""
            if result.get("earlier"):
                note = "; ".join(item for item in (note, "not asked for by the last pass") if item)
            rows.append(dict(base, row=row, figure=name, margin=margin, note=note, unit=unit,
                             value=f"{value:.4f}" if name != "tran_points" else f"{value:.0f}"))
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {command} (scripts/sweep.py) from signoff sim runs on the schematic. "
                     f"Margins are taken from {REJECTION_MIN} dB of rejection and {LOSS_MAX} dB of loss "
                     f"and from {POWER_MAX} mW at tt. Do not edit.\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {len(rows)} rows to {path}", flush=True)


def summary(sweep, finalists, best):
    reference = {corner: sweep.bandwidth(FIRST_CUT, corner) for corner in ("ss_hot", "ss_cold")}
    print("finalists (worst margin over every corner, band figure at ss_hot and ss_cold):")
    for point in finalists:
        margin = full_margin(sweep, point)
        bands = [sweep.bandwidth(point, corner) for corner in ("ss_hot", "ss_cold")]
        text = ", ".join("n/a" if value is None else f"{value:.2f} dB" for value in bands)
        print(f"  {point.describe()}: margin {'n/a' if margin is None else f'{margin:.2f} dB'}, band {text}")
    text = ", ".join("n/a" if value is None else f"{value:.2f} dB" for value in reference.values())
    print(f"  first cut band: {text}")
    if best:
        state = "meets every margin" if best[2] else f"misses, least shortfall {best[1]:.2f} dB"
        print(f"chosen: {best[0].describe()} ({state})")
    cpu = sum(result["cpu_s"] for result in sweep.results.values())
    points = sum((result["figures"] or {}).get("tran_points", 0) for result in sweep.results.values())
    print(f"{len(sweep.results)} runs, {points:.0f} time points, {cpu / 3600:.2f} CPU-hours")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--table", default="doc/sweep.csv")
    parser.add_argument("--dcblk-units", default="33,44,55,77,110", help="MIM units of 1.818 pF per DC block")
    parser.add_argument("--lcoil", default="20n,25n,30n,35n")
    parser.add_argument("--width", default="200,220,240,260", help="switch widths in um, 5 um fingers")
    parser.add_argument("--cbb-lever", type=int, default=121, help="baseband units tried when the band narrows, 0 for none")
    parser.add_argument("--keep", type=int, default=6, help="points carried to f320 when fewer pass the screen")
    parser.add_argument("--refine", type=int, default=2, help="best points whose coil step is halved when none holds")
    parser.add_argument("--finalists", type=int, default=3)
    parser.add_argument("--trim-step", type=float, default=0.25, help="coil step in nH of the final trim")
    parser.add_argument("--spread", type=float, default=0.5, help="dB below the best screen margin that a finalist may lie")
    parser.add_argument("--levered", type=int, default=2, help="finalists tried with the smaller baseband capacitor")
    parser.add_argument("--budget-hours", type=float, default=6.0)
    parser.add_argument("--command", default="make sweep", help="the command named in the table's header")
    parser.add_argument("-j", dest="cores", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="take finished runs from OUT instead of running them again")
    args = parser.parse_args()

    os.chdir(ROOT)
    sweep = Sweep(args)
    started = time.time()
    try:
        finalists, best = run_stages(sweep, args)
    finally:
        sweep.earlier()
        write_table(sweep, Path(args.table), args.command)
    summary(sweep, finalists, best)
    print(f"sweep took {(time.time() - started) / 60:.0f} minutes of wall time")


if __name__ == "__main__":
    main()
