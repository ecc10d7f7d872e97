# =============================================================================
# sense_amp_decision.py : operating points of the sense amplifier's devices
# =============================================================================
# Run from the project root after `make netlists benches`:
#     .venv/bin/python3 doc/sense_amp_decision.py

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from padra import engine, kit, measure  # noqa: E402

CELL    = ROOT / "build" / "netlist" / "sense_amp.spice"
BENCH   = ROOT / "build" / "benches" / "sense.spice"
CORNERS = (("tt", 27, 1.80), ("ss", 125, 1.62))
COMMON  = 0.025
INPUT   = 0.001
PARTED  = 0.010
NODES   = ("sae", "xdut.xa", "xdut.xb", "xdut.dl", "xdut.tail")
DEVICES = (("input", "xinl1", "nfet"), ("latch nfet", "xnl1", "nfet"),
           ("latch pfet", "xpl1", "pfet"), ("tail", "xtail1", "nfet"))
VALUES  = ("vgs", "vth", "vds", "vdsat", "id")

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def vectors():
    found = [f"v({node})" for node in NODES]
    for _, name, kind in DEVICES:
        found += [f"@m.xdut.{name}.msky130_fd_pr__{kind}_01v8[{value}]" for value in VALUES]
    return found


def deck(process, temp, vdd):
    """The sense bench's circuit with BL 1 mV above BLB about its common level."""
    bench = BENCH.read_text()
    if bench.count("**** begin user architecture code") != 1:
        sys.exit(f"{BENCH}: one block of user code expected")
    circuit = bench.split("\n", 1)[1].split("**** begin user architecture code")[0]
    level = vdd - COMMON
    listed = " ".join(vectors())
    return (f"* sense amplifier decision, {process}\n"
            + kit.corner_header(process, temp, vdd) + CELL.read_text() + circuit
            + f""".control
alter vbl  dc = {level + INPUT / 2}
alter vblb dc = {level - INPUT / 2}
save {listed}
tran 1p 4n
wrdata decision.txt {listed}
.endc
.end
""")

# -----------------------------------------------------------------------------
# Decision
# -----------------------------------------------------------------------------

def decision(process, temp, vdd, scratch):
    """Node voltages and device values when XA and XB first part by 10 mV."""
    folder = scratch / process
    folder.mkdir()
    (folder / "run.spice").write_text(deck(process, temp, vdd))
    (folder / ".spiceinit").write_text(engine.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.spice"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        sys.exit(f"{folder}/run.spice: ngspice failed")

    names = vectors()
    data = measure.read_columns(folder / "decision.txt", len(names))
    time, columns = data[:, 0], dict(zip(names, data[:, 1:].T))
    rising = [moment for moment, up in measure.level_crossings(time, columns["v(sae)"], vdd / 2) if up]
    if not rising:
        sys.exit(f"{process}: SAE never rises")
    parted = np.flatnonzero((time > rising[0])
                            & (np.abs(columns["v(xdut.xa)"] - columns["v(xdut.xb)"]) >= PARTED))
    if not len(parted):
        sys.exit(f"{process}: the latch nodes never part by {1000 * PARTED:.0f} mV")
    k = parted[0]
    return time[k] - rising[0], {name: column[k] for name, column in columns.items()}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def main():
    with tempfile.TemporaryDirectory() as scratch:
        found = [(process, vdd, *decision(process, temp, vdd, Path(scratch))) for process, temp, vdd in CORNERS]

    for process, vdd, moment, at in found:
        print(f"{process}, {vdd:.2f} V: XA and XB part by {1000 * PARTED:.0f} mV {1e12 * moment:.0f} ps after SAE, "
              f"XA {at['v(xdut.xa)']:.3f} V, XB {at['v(xdut.xb)']:.3f} V, DL {at['v(xdut.dl)']:.3f} V, "
              f"TAIL {at['v(xdut.tail)']:.3f} V")
        print(f"  {'device':11s} {'|vgs| V':>8s} {'|vth| V':>8s} {'overdrive':>9s} {'|vds| V':>8s} "
              f"{'vdsat V':>8s} {'region':>10s} {'id uA':>7s}")
        for label, name, kind in DEVICES:
            value = {key: abs(at[f"@m.xdut.{name}.msky130_fd_pr__{kind}_01v8[{key}]"]) for key in VALUES}
            region = "linear" if value["vds"] < value["vdsat"] else "saturation"
            print(f"  {label:11s} {value['vgs']:8.3f} {value['vth']:8.3f} {value['vgs'] - value['vth']:9.3f} "
                  f"{value['vds']:8.3f} {value['vdsat']:8.3f} {region:>10s} {1e6 * value['id']:7.2f}")


if __name__ == "__main__":
    main()
