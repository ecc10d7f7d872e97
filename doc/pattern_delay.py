# =============================================================================
# pattern_delay.py : pattern bench against the WL-to-SAE delay
# =============================================================================
# Run from the project root after `make all` and
# `signoff extract signoff/sram.toml sram_array sense_amp`:
#     .venv/bin/python3 doc/pattern_delay.py [--corner ss] [--jobs 4] DELAY_PS ...
#
# Runs the pattern bench on the extracted array and amplifiers with each
# delay in place of the one in xschem/sense_timing.sym, and prints the
# errors and, for every read, the swing at SAE's half swing on the line
# that the read should leave high (BL minus BLB for a 1, BLB minus BL for
# a 0). The first read of each half of the pattern follows sixteen writes,
# so its amplifier has sat unfired for about 30 ns.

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

BENCH   = ROOT / "build" / "benches" / "pattern.spice"
ARRAY   = ROOT / "build" / "extracted" / "sram_array.spice"
SENSE   = ROOT / "build" / "extracted" / "sense_amp.spice"
CORNERS = {"tt": (27, 1.80, "nom"), "ss": (125, 1.62, "high"), "ff": (-40, 1.98, "low")}


def deck(corner, delay):
    temp, vdd, passive = CORNERS[corner]
    bench = BENCH.read_text()
    if bench.count(".param t_wl_sae=") != 1:
        sys.exit(f"{BENCH}: one .param t_wl_sae line expected")
    bench = re.sub(r"^\.param t_wl_sae=\S+$", f".param t_wl_sae={delay}p", bench, flags=re.M)
    body = bench.split("\n", 1)[1]
    return (f"* pattern bench, {corner}, t_wl_sae {delay} ps\n"
            + kit.corner_header(corner, temp, vdd, passive, passive)
            + ARRAY.read_text() + SENSE.read_text() + body)


def swings(folder, delay):
    """Swing in mV of every read toward its expected value, columns side by side."""
    data = measure.read_columns(folder / "pattern.txt", 3 + 4 * pattern.COLUMNS)
    time = data[:, 0]
    found = []
    for operation in pattern.operations():
        if operation.kind != "read":
            continue
        moment = operation.access + pattern.READ_WL + delay * 1e-12 + pattern.EDGE / 2
        row = []
        for c, bit in enumerate(operation.word):
            bl = np.interp(moment, time, data[:, 3 + 2 * pattern.COLUMNS + 2 * c])
            blb = np.interp(moment, time, data[:, 4 + 2 * pattern.COLUMNS + 2 * c])
            row.append(1000 * ((bl - blb) if bit else (blb - bl)))
        found.append(row)
    return np.array(found)


def run(corner, delay, scratch):
    folder = scratch / f"{corner}_{delay}"
    folder.mkdir()
    (folder / "run.spice").write_text(deck(corner, delay))
    result = subprocess.run(["ngspice", "-b", "run.spice"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "pattern.txt").is_file():
        sys.exit(f"{folder}/run.spice: ngspice failed")
    figures = measure.pattern_bench(folder)
    return delay, figures, swings(folder, delay)


def main():
    parser = argparse.ArgumentParser(description="pattern bench against the WL-to-SAE delay")
    parser.add_argument("delays", type=int, nargs="+", help="WL-to-SAE delays in ps")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="ss")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    for path in (BENCH, ARRAY, SENSE):
        if not path.is_file():
            sys.exit(f"{path} missing: run make all and signoff extract signoff/sram.toml sram_array sense_amp")

    first = [0, pattern.ROWS]
    with tempfile.TemporaryDirectory() as name, ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda delay: run(arguments.corner, delay, Path(name)), arguments.delays))
    print(f"corner {arguments.corner}; swing in mV toward the expected value, columns 0 and 1")
    print("delay   errors  first read, first half  first read, second half  other reads, least")
    for delay, figures, found in results:
        rest = np.delete(found, first, axis=0)
        print(f"{delay:3d} ps  {figures['errors']:6d}  {found[0, 0]:6.1f} {found[0, 1]:6.1f}"
              f"           {found[pattern.ROWS, 0]:6.1f} {found[pattern.ROWS, 1]:6.1f}"
              f"            {rest.min():6.1f}")


if __name__ == "__main__":
    main()
