# =============================================================================
# loading.py : the sense amplifier's capacitance on a bit line
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path


class LoadingError(Exception):
    pass


# BL is lowered by RAMP_V over RAMP_NS with SAE low, after SETTLE_NS at vdd,
# so the charge drawn divided by RAMP_V is the capacitance the read sees
RAMP_V    = 0.1
SETTLE_NS = 1.0
RAMP_NS   = 1.0
TIMEOUT   = 120

VALUE = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$")

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(netlist, cell, corner):
    """An ngspice deck that prints the charge drawn from BL while it is lowered by RAMP_V."""
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s+BL\s+BLB\s+SAE\s", netlist, re.M | re.I):
        raise LoadingError(f"no .subckt {cell} with ports BL BLB SAE first in the netlist")
    start, stop = SETTLE_NS, SETTLE_NS + RAMP_NS
    return "\n".join([f"* padra loading: {cell} on BL at {corner.name}",
                      corner.header().rstrip(),
                      netlist.rstrip(),
                      f"xdut bl blb sae out outb vdd vss {cell}",
                      "Vdd vdd 0 {vdd}",
                      "Vss vss 0 0",
                      "Vsae sae 0 0",
                      "Vblb blb 0 {vdd}",
                      f"Vbl bl 0 pwl(0 {{vdd}} {start}n {{vdd}} {stop}n {{vdd - {RAMP_V}}})",
                      "Cout out 0 5f",
                      "Coutb outb 0 5f",
                      ".control",
                      "set num_threads=1",
                      f"tran 1p {stop + 0.2}n",
                      f"meas tran charge integ i(vbl) from={start}n to={stop}n",
                      'echo "charge = $&charge" > loading.txt',
                      ".endc", ".end", ""])

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def read_loading(path):
    """{name: value} of loading.txt; both figures must be there and every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise LoadingError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = VALUE.match(line.strip())
        if not match:
            raise LoadingError(f"{path}: unparsed line {line!r}")
        found[match.group(1)] = float(match.group(2))
    if "charge" not in found:
        raise LoadingError(f"{path}: no charge")
    return found


def capacitance(found):
    """fF from the charge in C that the lowered BL gave up."""
    return abs(found["charge"]) / RAMP_V * 1e15


def input_capacitance(netlist, cell, corner, folder, ngspice="ngspice"):
    """The capacitance in fF that cell puts on BL with SAE low."""
    if shutil.which(ngspice) is None:
        raise LoadingError(f"{ngspice} is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "loading.spice").write_text(deck(netlist, cell, corner))
    try:
        run = subprocess.run([ngspice, "-b", "loading.spice"], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LoadingError(f"{folder / 'loading.spice'}: ngspice ran over {TIMEOUT} s")
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LoadingError(f"{folder / 'loading.spice'}: ngspice exit status {run.returncode}")
    return capacitance(read_loading(folder / "loading.txt"))
