# =============================================================================
# test_schematics.py : written schematics match their generators
# =============================================================================

import subprocess
import sys
from pathlib import Path

XSCHEM = Path(__file__).resolve().parents[1] / "xschem"


def test_sense_amp_schematic_is_current(tmp_path):
    written = tmp_path / "sense_amp.sch"
    subprocess.run([sys.executable, str(XSCHEM / "sense_amp_sch.py"), str(written)], check=True)
    assert written.read_text() == (XSCHEM / "sense_amp.sch").read_text()
