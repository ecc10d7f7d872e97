# =============================================================================
# detection_sweep.py : row figures of shrunk copies against width
# =============================================================================
# Run from anywhere, with signoff and the project's .venv on PATH:
#     python3 tests/faults/detection_sweep.py [--jobs N] [--work DIR]
# It writes runs/detection_sweep.rst. A study, not a gate.

import argparse
import csv
import io
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import write_patches  # noqa: E402
from write_patches import NARROWEST, ROOT, on_grid, schematic  # noqa: E402

SAMPLES = 20
REPORT  = ROOT / "runs" / "detection_sweep.rst"
IGNORED = shutil.ignore_patterns(".git", ".venv", "build", "spec", "__pycache__")

ROW_LINE = re.compile(r"^row (\w+), (met|missed): (-?\d+(?:\.\d+)?) (\w+) \(([^)]*)\) at (\w+), "
                      r"3sigma of (\d+) samples")


class SweepError(Exception):
    pass

# -----------------------------------------------------------------------------
# Sweeps
# -----------------------------------------------------------------------------
# Each sweep shrinks its devices to a fraction of the drawn width, the last
# step to the narrowest width with a model.

SWEEPS = [
    {"name":    "BL-side input fingers",
     "path":    schematic.SENSE_SCHEMATIC,
     "devices": lambda text: write_patches.input_fingers(schematic.SENSE_SCHEMATIC, text),
     "bench":   "sense",
     "row":     "sa_offset",
     "corners": ["sf_1v98_125", "sf_1v62_125"],
     "factors": [1.0, 0.9, 0.85, 0.8, 0.7, 0.55, 0.4, None]},
    {"name":    "pull-down XPD1",
     "path":    schematic.CELL_SCHEMATIC,
     "devices": lambda text: ["XPD1"],
     "bench":   "bitcell",
     "row":     "read_snm",
     "corners": ["sf_1v98_125", "sf_1v62_125"],
     "factors": [1.0, 0.94, 0.87, 0.81, 0.75, None]},
]


def width_of(factor):
    """Width rule of one step: the drawn width times factor, or the narrowest for None."""
    if factor is None:
        return lambda drawn: NARROWEST
    return lambda drawn: max(on_grid(factor * drawn), NARROWEST)

# -----------------------------------------------------------------------------
# Row figures
# -----------------------------------------------------------------------------

def row_figure(output, row):
    """(figure, unit, status, corner) of row from the text that signoff sim printed."""
    found = []
    for line in output.splitlines():
        match = ROW_LINE.match(line)
        if match and match.group(1) == row:
            found.append(match)
        elif line.startswith(f"row {row},"):
            raise SweepError(f"unparsed row line: {line!r}")
    if len(found) != 1:
        raise SweepError(f"{len(found)} lines for row {row}, one expected")
    match = found[0]
    if int(match.group(7)) != SAMPLES:
        raise SweepError(f"row {row}: {match.group(7)} samples, {SAMPLES} expected")
    return float(match.group(3)), match.group(4), match.group(2), match.group(6)

def corner_statistics(values, row, corner):
    """(mean, sigma) of row at corner from signoff's values.csv text, whose two lines give mean -+ 3 sigma."""
    bounds = []
    for record in csv.DictReader(io.StringIO(values)):
        if record.get("row") == row and (record.get("where") or "").startswith(f"{corner},"):
            try:
                bounds.append(float(record["value"]))
            except (TypeError, ValueError):
                raise SweepError(f"row {row} at {corner}: unparsed value {record.get('value')!r}")
    if len(bounds) != 2:
        raise SweepError(f"row {row} at {corner}: {len(bounds)} values, two expected")
    low, high = sorted(bounds)
    return (low + high) / 2, (high - low) / 6

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def copy_with_width(work, sweep, factor):
    """A copy of the project with the sweep's devices at one step's width."""
    folder = work / f"{sweep['bench']}_{'min' if factor is None else f'{factor:.2f}'}"
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT, folder, ignore=IGNORED, symlinks=True)
    (folder / ".venv").symlink_to(ROOT / ".venv")
    text = schematic.read_source(ROOT / sweep["path"])
    devices = sweep["devices"](text)
    drawn = schematic.cell_devices(text, ROOT / sweep["path"])[devices[0]].width
    if factor == 1.0:
        width = drawn
    else:
        new, _ = write_patches.shrunk(sweep["path"], devices, width_of(factor))
        (folder / sweep["path"]).write_text(new)
        width = width_of(factor)(drawn)
    return folder, drawn, width


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode not in (0, 1):
        raise SweepError(f"{' '.join(command)} in {folder} exited {done.returncode}: "
                         f"{done.stderr.strip()[-400:]}")
    return done


def sweep_point(work, sweep, factor, jobs):
    folder, drawn, width = copy_with_width(work, sweep, factor)
    built = subprocess.run(["make", "all"], cwd=folder, capture_output=True, text=True)
    if built.returncode != 0:
        raise SweepError(f"make all in {folder} failed: {built.stderr.strip()[-400:]}")
    done = run(["signoff", "sim", "signoff/sram.toml", sweep["bench"], "--corner", ",".join(sweep["corners"]),
                "--samples", str(SAMPLES), "-j", str(jobs), "--out", str(folder / "sim")],
               folder)
    figure, unit, status, corner = row_figure(done.stdout, sweep["row"])
    values = folder / "sim" / "spec" / "values.csv"
    if not values.is_file():
        raise SweepError(f"{values} missing")
    mean, sigma = corner_statistics(values.read_text(), sweep["row"], corner)
    return {"width": width, "factor": width / drawn, "figure": figure, "unit": unit, "status": status,
            "corner": corner, "mean": mean, "sigma": sigma}

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def table(points):
    units = {point["unit"] for point in points}
    if len(units) != 1:
        raise SweepError(f"figures in {', '.join(sorted(units))}, one unit expected")
    unit = units.pop()
    rule = "=========== ========= ============ ========== =========== ====== ============"
    lines = [rule, f"{'width (um)':<11} {'of drawn':<9} {'figure (' + unit + ')':<12} {'mean':<10} "
                   f"{'sigma':<11} {'row':<6} corner", rule]
    for point in points:
        lines.append(f"{point['width']:<11.3f} {point['factor']:<9.3f} {point['figure']:<12.2f} "
                     f"{point['mean']:<10.2f} {point['sigma']:<11.2f} {point['status']:<6} {point['corner']}")
    lines.append(rule)
    return lines


def report(results):
    lines = ["Detection sweep of the planted width faults", "=" * 43, "",
             "Written by `python3 tests/faults/detection_sweep.py`. Each line is one copy of the project",
             "with the named devices set to the width given, built by `make all` and run by `signoff sim",
             f"signoff/sram.toml BENCH --corner C1,C2 --samples {SAMPLES}` on the extracted cells, with the",
             "sign-off's own seeds. The figure is the row's worst mean plus or minus 3 sigma over the",
             "corners named, and the mean and sigma are those of its corner.", ""]
    for sweep, points in results:
        lines += [f"The {sweep['name']} against row {sweep['row']}, at {' and '.join(sweep['corners'])}:", "",
                  *table(points), ""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="row figures of shrunk copies against width")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default=str(ROOT / "build" / "detection"))
    parser.add_argument("--only", choices=[sweep["bench"] for sweep in SWEEPS])
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    results = []
    try:
        for sweep in SWEEPS:
            if arguments.only and sweep["bench"] != arguments.only:
                continue
            points = []
            for factor in sweep["factors"]:
                points.append(sweep_point(work, sweep, factor, arguments.jobs))
                print(f"detection_sweep: {sweep['name']} {points[-1]}", flush=True)
            results.append((sweep, points))
        text = report(results)
    except (SweepError, write_patches.PatchError) as error:
        print(f"detection_sweep: {error}", file=sys.stderr)
        return 1
    REPORT.write_text(text + "\n")
    print(f"detection_sweep: wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
