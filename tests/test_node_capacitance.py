# =============================================================================
# test_node_capacitance.py : node capacitance sums of an extracted netlist
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "node_capacitance.py"
CASE   = Path(__file__).resolve().parent / "cases" / "capacitance" / "two_nodes.spice"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_sums_by_supply_and_other_nets():
    result = run(CASE, "xa", "xb")
    assert result.returncode == 0
    rows = {line.split()[0]: [float(word) for word in line.split()[1:]] for line in result.stdout.splitlines()[1:]}
    assert rows["xa"] == pytest.approx([1500.0, 500.0, 250.0, 2250.0])
    assert rows["xb"] == pytest.approx([1000.0, 2000.0, 250.0, 3250.0])


@pytest.mark.parametrize("text, message", [
    ("Cw0 xa VDD\n",              "unparsed capacitor line"),
    ("Cw0 xa VDD 1e-15 extra\n",  "unparsed capacitor line"),
    ("R0 xa VDD 10\n",            "no capacitor"),
], ids=["no value", "extra word", "no capacitor"])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    result = run(path, "xa")
    assert result.returncode != 0 and message in result.stderr


def test_missing_node_fails():
    result = run(CASE, "dl")
    assert result.returncode != 0 and "no capacitor on dl" in result.stderr


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.spice", "xa").returncode != 0
