# =============================================================================
# sense_amp_first_cut.py : offset budget of the sense amplifier
# =============================================================================
# Run from the project root after `make netlists benches`:
#     .venv/bin/python3 doc/sense_amp_first_cut.py

import math
import os
import re
import subprocess
import sys
import tempfile
from collections import OrderedDict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from padra import engine, kit, measure

CELL    = ROOT / "build" / "netlist" / "sense_amp.spice"
BENCH   = ROOT / "build" / "benches" / "sense.spice"
MODELS  = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
           / "libs.tech" / "combined" / "sky130.lib.spice")
CORNERS = {"tt": (1.80, 27), "ss": (1.62, 125)}
STEP    = 0.020
ANCHOR  = "set num_threads=1\n"

# Groups on the BL side; each has its mirror on the BLB side
GROUPS = OrderedDict([("INL", "input pair"), ("NL", "latch nfet"), ("PL", "latch pfet"),
                      ("PCL", "precharge XA"), ("PDL", "precharge DL"), ("ON", "output nfet"),
                      ("OP", "output pfet")])

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def fingers():
    """Instance name, model and W, L in um of every sense_amp finger."""
    found = []
    for line in CELL.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            size = dict(word.split("=") for word in words[6:] if "=" in word)
            found.append((words[0], words[5].split("__")[1], float(size["W"]), float(size["L"])))
    if not found:
        sys.exit(f"{CELL}: no devices")
    return found


def group_members(prefix, devices):
    members = [device for device in devices if re.fullmatch(rf"X{prefix}\d*", device[0])]
    if not members:
        sys.exit(f"{CELL}: no device of group {prefix}")
    return members

# -----------------------------------------------------------------------------
# Referral of each group's threshold to the input
# -----------------------------------------------------------------------------

def offset_with(corner, members, folder):
    vdd, temp = CORNERS[corner]
    control = ""
    for name, model, _, _ in members:
        device = f"@m.xdut.{name.lower()}.msky130_fd_pr__{model}[delvto]"
        control += f"let shifted = {device} + {STEP}\nalter {device} = $&shifted\n"
    body = BENCH.read_text().split("\n", 1)[1].replace(ANCHOR, ANCHOR + control, 1)
    deck = "\n".join([f"* sense referral, {corner}", f".lib {MODELS} {corner}", f".param vdd={vdd}",
                      f".temp {temp}", CELL.read_text(), body])
    folder.mkdir(parents=True)
    (folder / "deck.spice").write_text(deck)
    (folder / ".spiceinit").write_text(engine.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        sys.exit(f"{folder}/deck.spice: ngspice failed")
    return measure.bisect_offset(*measure.read_offset_log(folder / "sense_offset.txt"))


def referrals(corner, devices, scratch):
    jobs = [("none", [])] + [(prefix, group_members(prefix, devices)) for prefix in GROUPS]
    with ThreadPoolExecutor(4) as pool:
        offsets = dict(zip([prefix for prefix, _ in jobs],
                           pool.map(lambda job: offset_with(corner, job[1], scratch / corner / job[0]), jobs)))
    return {prefix: (offsets[prefix] - offsets["none"]) / STEP for prefix in GROUPS}

# -----------------------------------------------------------------------------
# Budget
# -----------------------------------------------------------------------------

def main():
    devices = fingers()
    laws = {device: kit.mismatch_law(device) for device in kit.DEVICES}
    with tempfile.TemporaryDirectory() as scratch:
        found = {corner: referrals(corner, devices, Path(scratch)) for corner in CORNERS}

    print(f"{'group':12s} {'fingers':>7s} {'W um':>6s} {'L um':>6s} {'G':>6s} {'finger mV':>9s} "
          f"{'device mV':>9s}" + "".join(f" {'k ' + c:>7s} {'pair mV ' + c:>11s}" for c in CORNERS))
    totals = {corner: 0.0 for corner in CORNERS}
    for prefix, role in GROUPS.items():
        members = group_members(prefix, devices)
        _, model, width, length = members[0]
        law = laws[model]
        finger = law.sigma(width, length)
        device = law.sigma(width, length, fingers=len(members))
        row = f"{role:12s} {len(members):7d} {width:6.2f} {length:6.2f} {law.geometry(width, length):6.3f} " \
              f"{1000 * finger:9.2f} {1000 * device:9.2f}"
        for corner in CORNERS:
            pair = abs(found[corner][prefix]) * device * math.sqrt(2)
            totals[corner] += pair ** 2
            row += f" {found[corner][prefix]:7.3f} {1000 * pair:11.2f}"
        print(row)
    print("predicted offset sigma: " + ", ".join(f"{corner} {1000 * math.sqrt(total):.2f} mV"
                                                 for corner, total in totals.items()))


if __name__ == "__main__":
    main()
