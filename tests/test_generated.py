# =============================================================================
# test_generated.py : committed generated files match their generators
# =============================================================================

import filecmp
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("generator, kept", [
    (CASES / "make_cases.py",         CASES),
    (CASES / "make_sense_cases.py",   CASES / "sense"),
    (CASES / "make_pattern_cases.py", CASES / "pattern"),
], ids=["bit-cell cases", "sense cases", "pattern cases"])
def test_case_files_are_current(tmp_path, generator, kept):
    subprocess.run([sys.executable, str(generator), str(tmp_path)], check=True)
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made == sorted(path.name for path in kept.glob("*.txt"))
    _, differ, errors = filecmp.cmpfiles(tmp_path, kept, made, shallow=False)
    assert not differ and not errors


def test_sense_amp_schematic_is_current(tmp_path):
    written = tmp_path / "sense_amp.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "sense_amp_sch.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "xschem" / "sense_amp.sch").read_text()


def test_bitline_bench_schematic_is_current(tmp_path):
    written = tmp_path / "tb_bitline.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "tb_bitline_sch.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "xschem" / "tb_bitline.sch").read_text()


def test_array_schematics_are_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "sram_array_sch.py"), str(tmp_path)], check=True)
    names = ["sram_array.sch", "sram_array.sym", "sram_array_16x16.sch", "sram_array_16x16.sym"]
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(names)
    for name in names:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def test_pattern_bench_schematic_is_current(tmp_path):
    written = tmp_path / "tb_pattern.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "tb_pattern_sch.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "xschem" / "tb_pattern.sch").read_text()
