# =============================================================================
# characterise.py : corner and Monte Carlo figures of the built cells
# =============================================================================

import csv
import math
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from padra import engine, spec


class CharacteriseError(Exception):
    pass


# Spread of a mean minus 3 sigma estimate from n samples, in sigmas
def estimate_spread(samples):
    return math.sqrt(1 / samples + 9 / (2 * (samples - 1)))


# Two estimates agree when they differ by less than this many of their
# combined spreads
AGREEMENT = 3.0

# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

class Bounds:
    """Mean minus and plus 3 sigma of a figure with a mean and a sigma."""

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


@dataclass(frozen=True)
class Summary(Bounds):
    samples: int
    mean: float
    sigma: float


def summarise(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise CharacteriseError(f"{values.size} samples, at least 2 needed for a sigma")
    if not np.all(np.isfinite(values)):
        raise CharacteriseError("a figure is not finite")
    return Summary(int(values.size), float(values.mean()), float(values.std(ddof=1)))


def row_range(row, summary):
    """The figure's range that the row judges: mean minus and plus 3 sigma, or every sample."""
    if row.statistic != "3sigma":
        raise CharacteriseError(f"row {row.name}: statistic {row.statistic} is not mean and 3 sigma")
    return summary.low, summary.high


def bound_text(row, summary):
    """The bound that a row judges: mean minus 3 sigma, plus 3 sigma, or both."""
    if row.maximum is None:
        return f"{summary.low:.3f}"
    if row.minimum is None:
        return f"{summary.high:.3f}"
    return f"{summary.low:.3f} to {summary.high:.3f}"


def limit_text(row):
    return " to ".join(f"{value:g}" for value in (row.minimum, row.maximum) if value is not None)


def worst_corner(row, summaries):
    """(corner, margin) of the row's corner with the least margin to its limits."""
    judged = [(row.margin(*row_range(row, summaries[corner])), corner)
              for corner in row.corners if corner in summaries]
    if not judged:
        raise CharacteriseError(f"row {row.name}: none of its corners was characterised")
    margin, corner = min(judged, key=lambda pair: pair[0])
    return corner, margin

# -----------------------------------------------------------------------------
# Sign-off figures
# -----------------------------------------------------------------------------

def read_signoff_values(path):
    """{(row, corner): (lower, upper)} from a sign-off values.csv of 3 sigma rows."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: sign-off values missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CharacteriseError(f"{path}: no row, where and value columns")
        for number, entry in enumerate(reader, 2):
            where = entry["where"].split(",")
            if len(where) != 2 or "3sigma of" not in where[1]:
                continue
            try:
                value = float(entry["value"])
                samples = int(where[1].split()[-2])
            except (ValueError, IndexError):
                raise CharacteriseError(f"{path}:{number}: unparsed line {entry}")
            found.setdefault((entry["row"], where[0].strip()), []).append((value, samples))
    if not found:
        raise CharacteriseError(f"{path}: no 3 sigma figures")
    return found


def compare(summary, signoff_values):
    """(difference, combined spread) of each sign-off bound against ours, lower bound first."""
    compared = []
    for value, samples in sorted(signoff_values):
        ours = summary.low if value < summary.mean else summary.high
        spread = summary.sigma * math.hypot(estimate_spread(samples), estimate_spread(summary.samples))
        compared.append((value, ours, spread))
    return compared

# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Target:
    cell: str
    bench: str
    deck: Path
    netlist: Path


def targets(config_path, cells, extracted, root):
    """Bench deck and netlist of each cell, from the sign-off configuration."""
    config = spec.read_toml(config_path, "sign-off configuration")
    benches = {entry.get("cell"): entry for entry in config.get("bench", [])
               if "deck" in entry and entry.get("name") in engine.BENCH_MEASURES}
    schematic = config.get("library", {}).get("schematic")
    name = config.get("name", Path(config_path).stem)
    if schematic is None:
        raise CharacteriseError(f"{config_path}: no [library] schematic path")

    found = []
    for cell in cells:
        entry = benches.get(cell)
        if entry is None:
            raise CharacteriseError(f"{config_path}: no bench deck that padra measures for cell {cell}")
        if extracted:
            netlist = extract(config_path, name, cell, root)
        else:
            netlist = root / schematic.replace("{cell}", cell)
        if not netlist.is_file():
            raise CharacteriseError(f"{netlist}: netlist of {cell} missing (run make all)")
        found.append(Target(cell, entry["name"], root / entry["deck"], netlist))
    return found


def extract(config_path, name, cell, root):
    """The extracted netlist of cell, made now by signoff extract."""
    command = ["signoff", "extract", str(config_path), cell]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise CharacteriseError("signoff is not on PATH")
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{' '.join(command)}: still running after 600 s")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise CharacteriseError(f"{' '.join(command)}: exit status {result.returncode}\n{tail}")
    return root / "build" / "signoff" / f"{name}.extract.{cell}" / "netlists" / f"{cell}.spice"

# -----------------------------------------------------------------------------
# Progress display
# -----------------------------------------------------------------------------

class Progress:
    def __init__(self, label, stream=sys.stderr):
        self.label, self.stream = label, stream
        self.started = time.monotonic()
        self.shown = -1
        self.terminal = stream.isatty()

    def __call__(self, done, total):
        step = max(1, total // 20)
        if done == self.shown or (not self.terminal and done != total and done // step == self.shown // step):
            return
        self.shown = done
        text = f"{self.label}: {done}/{total} samples, {time.monotonic() - self.started:.0f} s"
        if self.terminal:
            self.stream.write("\r" + text + ("\n" if done == total else ""))
        else:
            self.stream.write(text + "\n")
        self.stream.flush()

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def corner_table(target, corners, summaries, cpu):
    figures = sorted({figure for found in summaries.values() for figure in found})
    lines = [f"Cell {target.cell}, bench {target.bench}, netlist {target.netlist.name}.", ""]
    header = ["corner", "samples", "figure", "mean", "sigma", "mean - 3 sigma", "mean + 3 sigma", "CPU s"]
    rows = []
    for corner in corners:
        for figure in figures:
            summary = summaries[corner.name][figure]
            rows.append([corner.name, str(summary.samples), figure, f"{summary.mean:.3f}",
                         f"{summary.sigma:.3f}", f"{summary.low:.3f}", f"{summary.high:.3f}",
                         f"{cpu[corner.name]:.0f}" if figure == figures[0] else ""])
    return lines + rst_table(header, rows)


def rst_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(cells) for cells in rows] + [rule, ""]
