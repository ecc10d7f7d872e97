# =============================================================================
# bitline_outcome.py : read outcome of the bit-line bench's runs
# =============================================================================
# Run from the project root on the --out folders of two runs of
# `signoff sim signoff/sram.toml bitline --corner ss_1v62_125`, one with
# --samples 20 and one with --samples 0:
#     .venv/bin/python3 doc/bitline_outcome.py [--jobs 2] OUT_SAMPLES OUT_NOMINAL

import argparse
import csv
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from padra import measure  # noqa: E402

STOP      = ".csparam t_stop={1.11n + t_wl_sae + 0.3n}"
LONGER    = ".csparam t_stop={1.11n + t_wl_sae + 2.3n}"
AFTER_SAE = 2.3e-9
WRDATA    = "wrdata bitline.txt v(bl) v(blb) v(sae) v(vdd)"
OUTCOME   = "wrdata outcome.txt v(out) v(outb) v(xc0.q) v(xc0.qb) v(sae) v(vdd)"
TOLERANCE = 0.001

# -----------------------------------------------------------------------------
# Runs of the sign-off
# -----------------------------------------------------------------------------

def run_folders(out):
    bench = Path(out) / "spec" / "bitline"
    folders = sorted(path for path in bench.glob("*") if path.is_dir())
    if not folders:
        sys.exit(f"{bench}: no run folders")
    return folders


def signoff_swing(folder):
    found = re.search(r"^swing_mv = (\S+)$", (folder / "post.log").read_text(), re.M)
    if not found:
        sys.exit(f"{folder}/post.log: no swing_mv")
    return float(found.group(1))


def signoff_lower_bound(out):
    """Mean minus 3 sigma of bitline_swing as the sign-off wrote it to values.csv."""
    with open(Path(out) / "spec" / "values.csv", newline="") as handle:
        values = [float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "bitline_swing"]
    if len(values) != 2:
        sys.exit(f"{out}/spec/values.csv: two bitline_swing values expected, found {len(values)}")
    return min(values)

# -----------------------------------------------------------------------------
# Longer copy of one run
# -----------------------------------------------------------------------------

def longer_run(folder, scratch, init):
    deck = (folder / "run.sp").read_text()
    lines = deck.splitlines()
    if lines.count(STOP) != 1 or lines.count(WRDATA) != 1:
        sys.exit(f"{folder}/run.sp: one t_stop line and one wrdata line of the bit-line bench expected")
    lines[lines.index(STOP)] = LONGER
    lines.insert(lines.index(WRDATA) + 1, OUTCOME)

    copy = scratch / folder.name
    copy.mkdir()
    (copy / "run.sp").write_text("\n".join(lines) + "\n")
    shutil.copyfile(folder / "cells.spice", copy / "cells.spice")
    shutil.copyfile(init, copy / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=copy, capture_output=True, text=True)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        sys.exit(f"{copy}/run.sp: ngspice failed")

    swing = measure.bitline(copy)["swing_mv"]
    expected = signoff_swing(folder)
    if abs(round(swing, 3) - expected) > TOLERANCE:
        sys.exit(f"{folder.name}: the longer copy gives a swing of {swing:.3f} mV, the sign-off {expected:.3f} mV")

    data = measure.read_columns(copy / "outcome.txt", 6)
    time, out, outb, q, sae, supply = (data[:, k] for k in (0, 1, 2, 3, 5, 6))
    rising = [moment for moment, up in measure.level_crossings(time, sae, supply[-1] / 2) if up]
    if not rising or abs(time[-1] - rising[0] - AFTER_SAE) > 1e-12:
        sys.exit(f"{folder.name}: the longer copy does not end {1e9 * AFTER_SAE:.1f} ns after SAE")
    return {"name": folder.name, "swing": swing, "bit": measure.read_bit(out[-1], outb[-1], supply[-1]),
            "q_high": 1000 * q.max(), "q_end": 1000 * q[-1]}


def longer_runs(out, jobs):
    init = Path(out) / "spice" / ".spiceinit"
    if not init.is_file():
        sys.exit(f"{init}: missing, so the sign-off's ngspice settings cannot be repeated")
    folders = run_folders(out)
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda folder: longer_run(folder, Path(scratch), init), folders))

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="read outcome of the bit-line bench's runs")
    parser.add_argument("samples", help="--out folder of the run with mismatch samples")
    parser.add_argument("nominal", help="--out folder of the run without mismatch")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()

    samples = longer_runs(arguments.samples, arguments.jobs)
    if any("_sample_" not in run["name"] for run in samples):
        sys.exit(f"{arguments.samples}: a run without mismatch among the samples")
    nominal = longer_runs(arguments.nominal, arguments.jobs)
    if len(nominal) != 1 or "_sample_" in nominal[0]["name"]:
        sys.exit(f"{arguments.nominal}: one run without mismatch expected")

    swings = [run["swing"] for run in samples]
    mean, sigma = statistics.mean(swings), statistics.stdev(swings)
    if abs((mean - 3 * sigma) - signoff_lower_bound(arguments.samples)) > TOLERANCE:
        sys.exit(f"{arguments.samples}: mean - 3 sigma differs from the sign-off's bitline_swing")

    # Cell 0 holds Q low and reads onto BL, so a right read leaves OUTB high
    right = sum(run["bit"] == 0 for run in samples)
    rows = [("runs with mismatch", f"{len(samples)}"),
            ("swing at SAE, mean", f"{mean:.1f} mV"),
            ("swing at SAE, sigma", f"{sigma:.2f} mV"),
            ("swing at SAE, mean - 3 sigma", f"{mean - 3 * sigma:.1f} mV"),
            ("swing at SAE, least sample", f"{min(swings):.1f} mV"),
            ("swing at SAE, no mismatch", f"{nominal[0]['swing']:.1f} mV"),
            ("reads right (OUTB high, OUT low)", f"{right} of {len(samples)}"),
            ("read right without mismatch", "yes" if nominal[0]["bit"] == 0 else "no"),
            ("highest V(Q) of cell 0", f"{max(run['q_high'] for run in samples):.1f} mV"),
            ("V(Q) of cell 0, 2.3 ns after SAE", f"{max(run['q_end'] for run in samples):.1f} mV at most")]
    for label, value in rows:
        print(f"{label:36s} {value}")


if __name__ == "__main__":
    main()
