# =============================================================================
# test_array_layout.py : array layout generator on good and bad netlists
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from padra.area import gds_box

ROOT      = Path(__file__).resolve().parents[1]
LAYOUT    = ROOT / "layout"
NETLISTS  = ROOT / "build" / "netlist"
PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK       = os.environ.get("PDK", "sky130A")
RCFILE    = Path(PDK_ROOT) / PDK / "libs.tech" / "magic" / f"{PDK}.magicrc"


def netlist(name):
    path = NETLISTS / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} missing, run make netlists")
    return path.read_text()


def generate(folder, script, cell, text):
    """Run a layout generator in folder on a netlist text; (return code, log)."""
    (folder / f"{cell}.spice").write_text(text)
    environment = dict(os.environ, LAYOUT_CELL=cell, LAYOUT_NETLIST=f"{cell}.spice", LAYOUT_GDS=f"{cell}.gds")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), str(LAYOUT / script)],
                            cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def cell_folder(tmp_path_factory):
    """A folder holding the bit cell's .mag, as make layouts leaves it."""
    folder = tmp_path_factory.mktemp("array")
    code, log = generate(folder, "sram_cell.tcl", "sram_cell", netlist("sram_cell"))
    assert code == 0 and (folder / "sram_cell.mag").is_file(), log[-2000:]
    return folder


def device_line(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"{name} ")]
    assert len(found) == 1, f"{name} not found once"
    return found[0]


def resized(text, name, width):
    line = device_line(text, name)
    return text.replace(line, re.sub(r"\bW=\S+", f"W={width}", line))

# -----------------------------------------------------------------------------
# Drawn array
# -----------------------------------------------------------------------------

def test_trimmed_array_is_drawn(cell_folder):
    code, log = generate(cell_folder, "sram_array.tcl", "sram_array", netlist("sram_array"))
    assert code == 0, log[-2000:]
    width, height, _ = gds_box(cell_folder / "sram_array.gds")

    # Two columns of 2.52 um and sixteen rows of 2.435 um with their gaps,
    # the straps and the precharge row
    assert 2 * 2.52 < width < 2 * 2.52 + 2.5
    assert 16 * 2.435 < height < 16 * 2.435 + 8.0

# -----------------------------------------------------------------------------
# Refused netlists
# -----------------------------------------------------------------------------

def odd_rows(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("xr15c"))


def missing_bit(text):
    return text.replace(device_line(text, "xr3c1") + "\n", "")


def wrong_model(text):
    line = device_line(text, "XPEQ1")
    return text.replace(line, line.replace("pfet_01v8", "nfet_01v8"))


def every_equaliser_narrow(text):
    for c in range(2):
        text = resized(text, f"XPEQ{c}", "0.40")
    return text


@pytest.mark.parametrize("change, message", [
    (odd_rows,                                      "mirrored tiling needs even counts"),
    (missing_bit,                                   "do not fill 16 rows x 2 columns"),
    (lambda text: text.replace(device_line(text, "XPEQ1") + "\n", ""), "XPEQ1 not found"),
    (wrong_model,                                   "XPEQ1: model sky130_fd_pr__nfet_01v8"),
    (lambda text: resized(text, "XPBLB1", "1.00"),  "must have one size"),
    (every_equaliser_narrow,                        "under the 0.42 um finger width"),
    (lambda text: text.replace(".subckt sram_array ", ".subckt other_array "), "no .subckt sram_array"),
], ids=["odd rows", "missing bit", "missing equaliser", "nfet precharge", "unequal precharge",
        "narrow equaliser", "no subckt"])
def test_generator_refuses(cell_folder, change, message):
    text = netlist("sram_array")
    changed = change(text)
    assert changed != text
    code, log = generate(cell_folder, "sram_array.tcl", "sram_array", changed)
    assert code != 0
    assert message in log
