# =============================================================================
# precharge_first_cut.py : precharge pfet width of the array's columns
# =============================================================================
# Run from the project root after `make all` and
# `signoff extract signoff/sram.toml sram_array sense_amp`:
#     .venv/bin/python3 doc/precharge_first_cut.py [--bench FOLDER]
#
# A write leaves one bit line at 0 V. Its precharge pfet, gate at 0 V and
# source at vdd, must bring it back to within RESTORED of vdd in the
# precharge phase, at ss, 1.62 V, 125 C. With C the column's capacitance and
# i(V) the pfet's current per um of width at line voltage V, the phase lasts
# t = C / W * integral of dV / i(V) from 0 to vdd - RESTORED, so
# W = C * integral / t. The equaliser is not counted.
#
# --bench names the folder of a pattern bench run at the same corner
# (`signoff sim signoff/sram.toml pattern --corner ss_1v62_125` leaves it
# under build/signoff/sram.sim.pattern/spec/pattern/ss_1v62_125). Its restore
# times after each write are printed beside the first cut's, for the drawn
# precharge pfet alone and with the equaliser counted as a second one.

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from padra import kit, measure, pattern  # noqa: E402

sys.path.insert(0, str(ROOT / "xschem"))
import sram_array_sch  # noqa: E402

ARRAY     = ROOT / "build" / "extracted" / "sram_array.spice"
SENSE     = ROOT / "build" / "extracted" / "sense_amp.spice"
CORNER    = ("ss", 125, 1.62)
RESTORED  = 0.010
DRAWN     = 0.150
DRAIN     = 20e-6

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def run(name, body, folder):
    process, temp, vdd = CORNER
    deck = f"* {name}\n" + kit.corner_header(process, temp, vdd, "high", "high") + body
    (folder / f"{name}.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        sys.exit(f"{folder}/{name}.spice: ngspice failed\n{log[-2000:]}")
    return log


def current_per_um(folder):
    """(V, i) of a 1 um pfet at the drawn length, drain swept from 0 to vdd."""
    body = f"""XP line gate vdd vdd sky130_fd_pr__pfet_01v8 W=1 L={DRAWN} nf=1
Vdd vdd 0 {{vdd}}
Vgate gate 0 0
Vline line 0 0
.control
set num_threads=1
dc Vline 0 {CORNER[2]} 0.005
wrdata pfet.txt i(Vline)
.endc
.end
"""
    run("pfet", body, folder)
    data = measure.read_columns(folder / "pfet.txt", 1)
    return data[:, 0], data[:, 1]


def column_capacitance(folder):
    """Mean capacitance of BL0 over its fall from vdd - 0.1 V to 0.1 V, in F.

    The extracted array and one extracted sense amplifier per column, word
    lines, PRE_B high and SAE low; BLB0 is held at vdd and BL0 is drawn down
    by a constant current after a precharge.
    """
    for path in (ARRAY, SENSE):
        if not path.is_file():
            sys.exit(f"{path} missing: run signoff extract signoff/sram.toml sram_array sense_amp")
    rows, columns = pattern.ROWS, pattern.COLUMNS
    words = " ".join(["0"] * rows)
    lines = " ".join(f"bl{c} blb{c}" for c in range(columns))
    amplifiers = "\n".join(f"xsa{c} bl{c} blb{c} 0 out{c} outb{c} vdd 0 sense_amp" for c in range(columns))
    body = f"""{ARRAY.read_text()}
{SENSE.read_text()}
xarr {words} {lines} pre_b vdd 0 sram_array
{amplifiers}
Vdd vdd 0 {{vdd}}
Vpre pre_b 0 pwl(0 0 1n 0 1.02n {{vdd}})
Vhold blb0 0 {{vdd}}
Idrain bl0 0 pwl(0 0 1.1n 0 1.12n {DRAIN})
.control
set num_threads=1
tran 5p 12n
meas tran upper when v(bl0)={CORNER[2] - 0.1} fall=1
meas tran lower when v(bl0)=0.1 fall=1
print upper lower
.endc
.end
"""
    log = run("column", body, folder)
    values = {}
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0] in ("upper", "lower"):
            values[words[0]] = float(words[1])
    if set(values) != {"upper", "lower"}:
        sys.exit(f"{folder}/column.spice: BL0 did not fall through both levels")
    return DRAIN * (values["lower"] - values["upper"]) / (CORNER[2] - 0.2)


def restore_times(folder, vdd):
    """Time from the start of each precharge phase that follows a write to
    the moment both lines of every column are back within RESTORED of vdd, s."""
    columns = pattern.COLUMNS
    data = measure.read_columns(Path(folder) / "pattern.txt", 3 + 4 * columns)
    time = data[:, 0]
    lines = data[:, 3 + 2 * columns:3 + 4 * columns]
    sequence = pattern.operations()
    found = []
    for previous, operation in zip(sequence, sequence[1:]):
        if previous.kind != "write":
            continue
        inside = (time >= operation.start) & (time <= operation.access)
        low = lines[inside].min(axis=1)
        below = np.nonzero(low < vdd - RESTORED)[0]
        if len(below) == 0 or below[-1] + 1 >= len(low):
            sys.exit(f"{folder}: the bit lines are not restored in the phase from {operation.start:.3e} s")
        found.append(time[inside][below[-1] + 1] - operation.start)
    return found


def main():
    parser = argparse.ArgumentParser(description="precharge pfet width of the array's columns")
    parser.add_argument("--bench", type=Path, help="folder of a pattern bench run at ss, 1.62 V, 125 C")
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        voltage, current = current_per_um(folder)
        capacitance = column_capacitance(folder)

    vdd = CORNER[2]
    inside = voltage <= vdd - RESTORED
    integral = np.trapezoid(1 / current[inside], voltage[inside])
    width = capacitance * integral / pattern.WRITE_PRECHARGE
    print(f"corner                     {CORNER[0]}, {vdd} V, {CORNER[1]} C")
    print(f"column capacitance         {capacitance * 1e15:.2f} fF")
    print(f"pfet current at 0 V        {current[0] * 1e6:.1f} uA/um  (L = {DRAWN} um)")
    print(f"integral of dV / i         {integral * 1e-3:.3f} V/mA um")
    print(f"write precharge phase      {pattern.WRITE_PRECHARGE * 1e9:.2f} ns")
    print(f"restored to                vdd - {RESTORED * 1e3:.0f} mV")
    print(f"least precharge width      {width:.3f} um")
    print(f"drawn precharge width      {sram_array_sch.PRECHARGE_W:.3f} um")
    print(f"drawn equaliser width      {sram_array_sch.EQUALISE_W:.3f} um")
    if arguments.bench is None:
        return

    alone = capacitance * integral / sram_array_sch.PRECHARGE_W
    both = capacitance * integral / (sram_array_sch.PRECHARGE_W + sram_array_sch.EQUALISE_W)
    times = restore_times(arguments.bench, vdd)
    print(f"restore, first cut         {alone * 1e9:.3f} ns precharge pfet alone, {both * 1e9:.3f} ns with the equaliser")
    print(f"restore, pattern bench     {min(times) * 1e9:.3f} to {max(times) * 1e9:.3f} ns over {len(times)} phases")


if __name__ == "__main__":
    main()
