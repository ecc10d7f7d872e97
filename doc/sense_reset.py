# =============================================================================
# sense_reset.py : latch reset time of the sense amplifier
# =============================================================================
# Run from the project root after `signoff extract signoff/sram.toml sense_amp`:
#     .venv/bin/python3 doc/sense_reset.py
#
# The extracted amplifier decides a 50 mV input (BL above BLB) under SAE
# from 1.0 to 2.5 ns, with the sense bench's 5 fF loads. The time from SAE's
# fall to the low latch node XA back at 90 % of vdd and within 20 mV of vdd
# is how long SAE must stay low before the amplifier fires again.

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from padra import kit  # noqa: E402

SENSE   = ROOT / "build" / "extracted" / "sense_amp.spice"
CORNERS = (("tt", 27, 1.80), ("ss", 125, 1.62), ("ff", -40, 1.98))
FALL    = 2.5e-9


def reset_times(process, temp, vdd, folder):
    deck = f"""* sense amplifier reset, {process}
{kit.corner_header(process, temp, vdd)}{SENSE.read_text()}
xsa bl blb sae out outb vdd 0 sense_amp
Cout out 0 5f
Coutb outb 0 5f
Vdd vdd 0 {{vdd}}
Vbl bl 0 {{vdd}}
Vblb blb 0 {{vdd - 0.05}}
Vsae sae 0 pwl(0 0 1n 0 1.02n {{vdd}} {FALL * 1e9:g}n {{vdd}} {FALL * 1e9 + 0.02:g}n 0)
.control
set num_threads=1
tran 5p 8n
meas tran decided find v(xsa.xa) at={FALL * 1e9:g}n
meas tran ninety when v(xsa.xa)={0.9 * vdd} rise=1 from={FALL * 1e9:g}n
meas tran settled when v(xsa.xa)={vdd - 0.02} rise=1 from={FALL * 1e9:g}n
.endc
.end
"""
    path = folder / f"reset_{process}.spice"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    values = dict(re.findall(r"^(decided|ninety|settled)\s*=\s*(\S+)", result.stdout, re.M))
    if result.returncode != 0 or len(values) != 3:
        sys.exit(f"{path}: ngspice failed or a measure is missing")
    if float(values["decided"]) > 0.1 * vdd:
        sys.exit(f"{path}: XA is at {float(values['decided']):.3f} V as SAE falls, not decided low")
    return float(values["ninety"]) - FALL, float(values["settled"]) - FALL


def main():
    if not SENSE.is_file():
        sys.exit(f"{SENSE} missing: run signoff extract signoff/sram.toml sense_amp")
    print("corner  to 90 % of vdd  to vdd - 20 mV")
    with tempfile.TemporaryDirectory() as name:
        for process, temp, vdd in CORNERS:
            ninety, settled = reset_times(process, temp, vdd, Path(name))
            print(f"{process:6s}  {ninety * 1e9:8.2f} ns     {settled * 1e9:8.2f} ns")


if __name__ == "__main__":
    main()
