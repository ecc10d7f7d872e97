# =============================================================================
# pattern_delay.py : pattern bench against delay, corner and mismatch
# =============================================================================
# Run from the project root after `make all` and
# `signoff extract signoff/sram.toml sram_array sense_amp`:
#     .venv/bin/python3 doc/pattern_delay.py [--corner NAME] [--jobs 4]
#                                            [--samples N] DELAY_PS ...
#
# Runs the pattern bench on the extracted array and amplifiers with each
# delay in place of the one in xschem/sense_timing.sym, and prints the
# errors, every wrong bit, and the swing of each read at SAE's half swing
# on the line that the read should leave high (BL minus BLB for a 1, BLB
# minus BL for a 0). The first read of each half of the checkerboard pass
# follows sixteen writes, so its amplifier has sat unfired for about 30 ns.
# With --samples N each delay runs N times with the kit's mismatch models,
# with .option seed 10001 and up.

import argparse
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from padra import kit, measure, pattern  # noqa: E402

BENCH = ROOT / "build" / "benches" / "pattern.spice"
ARRAY = ROOT / "build" / "extracted" / "sram_array.spice"
SENSE = ROOT / "build" / "extracted" / "sense_amp.spice"
SEED  = 10001

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# Process, temperature, vdd and passive corner, as in signoff/sram.limits.toml
# and runs/crossings.toml

CORNERS = {
    "tt_1v80_27":  ("tt", 27,  1.80, "nom"),
    "ss_1v62_125": ("ss", 125, 1.62, "high"),
    "ff_1v98_m40": ("ff", -40, 1.98, "low"),
    "sf_1v62_125": ("sf", 125, 1.62, "nom"),
    "fs_1v62_125": ("fs", 125, 1.62, "nom"),
    "sf_1v62_m40": ("sf", -40, 1.62, "nom"),
    "fs_1v62_m40": ("fs", -40, 1.62, "nom"),
    "ss_1v62_m40": ("ss", -40, 1.62, "nom"),
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def deck(corner, delay, seed):
    process, temp, vdd, passive = CORNERS[corner]
    bench = BENCH.read_text()
    if bench.count(".param t_wl_sae=") != 1:
        sys.exit(f"{BENCH}: one .param t_wl_sae line expected")
    bench = re.sub(r"^\.param t_wl_sae=\S+$", f".param t_wl_sae={delay}p", bench, flags=re.M)
    body = bench.split("\n", 1)[1]
    header = kit.corner_header(process, temp, vdd, passive, passive, mismatch=seed is not None)
    if seed is not None:
        header += f".option seed={seed}\n"
    return (f"* pattern bench, {corner}, t_wl_sae {delay} ps, seed {seed}\n"
            + header + ARRAY.read_text() + SENSE.read_text() + body)


def reads(folder, delay):
    """Swing in mV of every read toward its expected value, and the words read, columns side by side."""
    data = measure.read_columns(folder / "pattern.txt", 3 + 4 * pattern.COLUMNS)
    time = data[:, 0]
    operations = [operation for operation in pattern.operations() if operation.kind == "read"]
    outputs = [(data[:, 3 + 2 * c], data[:, 4 + 2 * c]) for c in range(pattern.COLUMNS)]
    words = measure.pattern_reads(time, data[:, 1], outputs, data[:, -1], [o.word for o in operations])
    swings = []
    for operation in operations:
        moment = operation.access + pattern.READ_WL + delay * 1e-12 + pattern.EDGE / 2
        row = []
        for c, bit in enumerate(operation.word):
            bl = np.interp(moment, time, data[:, 3 + 2 * pattern.COLUMNS + 2 * c])
            blb = np.interp(moment, time, data[:, 4 + 2 * pattern.COLUMNS + 2 * c])
            row.append(1000 * ((bl - blb) if bit else (blb - bl)))
        swings.append(row)
    return np.array(swings), words


def run(corner, delay, seed, scratch):
    folder = scratch / f"{corner}_{delay}_{seed}"
    folder.mkdir()
    (folder / "run.spice").write_text(deck(corner, delay, seed))
    result = subprocess.run(["ngspice", "-b", "run.spice"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "pattern.txt").is_file():
        sys.exit(f"{folder}/run.spice: ngspice failed")
    figures = measure.pattern_bench(folder)
    swings, bits = reads(folder, delay)
    return delay, seed, figures, swings, bits


def least_swings(swings):
    """Least swing of the checkerboard pass's reads other than its two first reads, and of the reads after."""
    checkerboard = 2 * pattern.ROWS
    rest = np.delete(swings[:checkerboard], [0, pattern.ROWS], axis=0)
    return rest.min(), swings[checkerboard:].min()


def wrong_bits(bits):
    """(read, row, column, expected, read) of every bit read wrong."""
    operations = [operation for operation in pattern.operations() if operation.kind == "read"]
    return [(index, operation.row, c, expected, read[c])
            for index, (operation, read) in enumerate(zip(operations, bits))
            for c, expected in enumerate(operation.word) if read[c] != expected]

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="pattern bench against delay, corner and mismatch")
    parser.add_argument("delays", type=int, nargs="+", help="WL-to-SAE delays in ps")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="ss_1v62_125")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=0, help="runs with the kit's mismatch, 0 for none")
    arguments = parser.parse_args()
    for path in (BENCH, ARRAY, SENSE):
        if not path.is_file():
            sys.exit(f"{path} missing: run make all and signoff extract signoff/sram.toml sram_array sense_amp")

    seeds = [SEED + k for k in range(arguments.samples)] if arguments.samples > 0 else [None]
    jobs = [(delay, seed) for delay in arguments.delays for seed in seeds]
    with tempfile.TemporaryDirectory() as name, ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(arguments.corner, *job, Path(name)), jobs))

    print(f"corner {arguments.corner}; {len(results[0][4]) * pattern.COLUMNS} bits a run; "
          "swing in mV toward the expected value, columns 0 and 1")
    print("delay   seed   errors  first read, first half  first read, second half  other checkerboard  after writes")
    for delay, seed, figures, swings, bits in results:
        other, after = least_swings(swings)
        print(f"{delay:3d} ps  {seed or '-':>5}  {figures['errors']:6d}  {swings[0, 0]:6.1f} {swings[0, 1]:6.1f}"
              f"           {swings[pattern.ROWS, 0]:6.1f} {swings[pattern.ROWS, 1]:6.1f}"
              f"            {other:6.1f}              {after:6.1f}")
        for index, row, column, expected, read in wrong_bits(bits):
            print(f"        read {index} (row {row}), column {column}: expected {expected}, read {read}")
    total = sum(result[2]["errors"] for result in results)
    print(f"errors over {len(results)} runs: {total} of {len(results) * len(results[0][4]) * pattern.COLUMNS} bits")


if __name__ == "__main__":
    main()
