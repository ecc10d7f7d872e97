# =============================================================================
# test_faults.py : the planted fault patches and their generator
# =============================================================================

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
FAULTS    = ROOT / "tests" / "faults"
GENERATOR = FAULTS / "write_patches.py"


def generator():
    spec = importlib.util.spec_from_file_location("write_patches", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def dry_run(patch, folder):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    return subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=folder, capture_output=True,
                          text=True, timeout=60)


def schematic_copy(folder):
    shutil.copytree(ROOT / "xschem", folder / "xschem")
    return folder

# -----------------------------------------------------------------------------
# Committed patches
# -----------------------------------------------------------------------------

def test_committed_patches_are_what_the_generator_writes():
    run = subprocess.run([sys.executable, str(GENERATOR), "--check"], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr


@pytest.mark.parametrize("name", sorted(generator().PATCHES))
def test_each_patch_applies_to_a_copy(tmp_path, name):
    run = dry_run(FAULTS / name, schematic_copy(tmp_path))
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAILED" not in run.stdout and "fuzz" not in run.stdout


@pytest.mark.parametrize("name", sorted(generator().PATCHES))
def test_each_patch_says_it_is_a_deliberate_test_bug(name):
    first = (FAULTS / name).read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug, written by tests/faults/write_patches.py")


def test_a_stale_patch_fails_its_dry_run(tmp_path):
    folder = schematic_copy(tmp_path)
    cell = folder / "xschem" / "sram_cell.sch"
    text, count = re.subn(r"(\{name=PD1\nW=)[0-9.]+", r"\g<1>0.70", cell.read_text())
    assert count == 1
    cell.write_text(text)
    assert dry_run(FAULTS / "shrink_pulldown.patch", folder).returncode != 0

# -----------------------------------------------------------------------------
# Shrinks
# -----------------------------------------------------------------------------

def shrunk_fingers(name):
    text = (FAULTS / name).read_text()
    removed = re.findall(r"^-W=(\S+)$", text, re.M)
    added = re.findall(r"^\+W=(\S+)$", text, re.M)
    names = re.findall(r"^ C \{sky130_fd_pr/nfet_01v8\.sym\} \S+ \S+ 0 0 \{name=(\S+)$", text, re.M)
    drawn = (ROOT / "xschem" / "sense_amp_sch.py").read_text()
    fingers = int(re.search(r'group\("INL",\s*(\d+),', drawn).group(1))
    assert names == [f"INL{k}" for k in range(1, fingers + 1)]
    assert len(removed) == len(added) == fingers
    return [(float(old), float(new)) for old, new in zip(removed, added)]


def test_the_sense_patch_shrinks_every_bl_input_finger_and_nothing_else():
    for old, new in shrunk_fingers("shrink_sense_input.patch"):
        assert new == pytest.approx(round(0.9 * old / 0.005) * 0.005, abs=1e-9)


def test_the_narrowest_sense_patch_sets_every_bl_input_finger_to_0_42():
    for old, new in shrunk_fingers("shrink_sense_input_min.patch"):
        assert old > 0.42
        assert new == 0.42


@pytest.mark.parametrize("width, refused", [(0.415, True), (0.420, False)])
def test_a_shrink_below_the_narrowest_width_is_refused(width, refused):
    module = generator()
    path = module.schematic.CELL_SCHEMATIC
    if refused:
        with pytest.raises(module.PatchError, match="narrowest"):
            module.shrunk(path, ["XPD1"], lambda drawn: width)
    else:
        text, _ = module.shrunk(path, ["XPD1"], lambda drawn: width)
        assert "{name=PD1\nW=0.42\n" in text


def test_a_device_that_is_not_drawn_is_refused():
    module = generator()
    with pytest.raises(module.PatchError, match="no XPD9"):
        module.shrunk(module.schematic.CELL_SCHEMATIC, ["XPD9"], lambda drawn: 0.5)


def test_a_width_that_does_not_shrink_is_refused():
    module = generator()
    with pytest.raises(module.PatchError, match="does not shrink"):
        module.shrunk(module.schematic.CELL_SCHEMATIC, ["XPD1"], lambda drawn: drawn)

# -----------------------------------------------------------------------------
# Detection sweep
# -----------------------------------------------------------------------------

def sweep_module():
    sys.path.insert(0, str(FAULTS))
    spec = importlib.util.spec_from_file_location("detection_sweep", FAULTS / "detection_sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MET    = ("row read_snm, met: 144.1 mV (at least 60) at sf_1v98_125, 3sigma of 20 samples; "
          "2 values from 144.10 to 201.00")
MISSED = ("row sa_offset, missed: -30.5 mV (at least -30, at most 30) at sf_1v62_125, 3sigma of 20 samples; "
          "2 values from -30.50 to 29.00, 1 outside")


@pytest.mark.parametrize("output, row, expected", [
    (MET,                           "read_snm",  (144.1, "mV", "met", "sf_1v98_125")),
    (MISSED,                        "sa_offset", (-30.5, "mV", "missed", "sf_1v62_125")),
    (MET + "\n" + MISSED,           "sa_offset", (-30.5, "mV", "missed", "sf_1v62_125")),
    (MISSED + "\n" + MET,           "read_snm",  (144.1, "mV", "met", "sf_1v98_125")),
], ids=["met", "missed", "second of two", "first of two"])
def test_sweep_reads_the_row_figure(output, row, expected):
    assert sweep_module().row_figure(output, row) == expected


@pytest.mark.parametrize("output, message", [
    ("",                                                     "0 lines"),
    ("row sa_offset, not measured: 20 of 20 runs gave no value", "unparsed"),
    (MISSED.replace("-30.5", "n/a"),                         "unparsed"),
    (MISSED.replace("of 20 samples", "of 19 samples"),       "19 samples"),
    (MISSED + "\n" + MISSED,                                 "2 lines"),
], ids=["missing", "not measured", "garbled figure", "wrong sample count", "twice"])
def test_sweep_fails_without_one_whole_row_line(output, message):
    module = sweep_module()
    with pytest.raises(module.SweepError, match=message):
        module.row_figure(output, "sa_offset")


@pytest.mark.parametrize("factor, drawn, width", [(0.9, 1.975, 1.78), (0.2, 1.975, 0.42), (None, 0.63, 0.42)],
                         ids=["0.9", "floored", "narrowest"])
def test_sweep_width_rule(factor, drawn, width):
    assert sweep_module().width_of(factor)(drawn) == pytest.approx(width)


def test_sweep_table_refuses_mixed_units():
    module = sweep_module()
    point = {"width": 0.42, "factor": 0.667, "figure": 144.1, "unit": "mV", "status": "met", "corner": "sf_1v98_125",
             "mean": 222.4, "sigma": 26.1}
    assert "144.10" in "\n".join(module.table([point]))
    with pytest.raises(module.SweepError, match="one unit"):
        module.table([point, dict(point, unit="V")])


VALUES = """row,where,value,unit,netlist
sa_offset,"sf_1v98_125, 3sigma of 20 samples",2.5,mV,layout
sa_offset,"sf_1v98_125, 3sigma of 20 samples",27.5,mV,layout
sa_offset,"sf_1v62_125, 3sigma of 20 samples",-0.5,mV,layout
sa_offset,"sf_1v62_125, 3sigma of 20 samples",23.5,mV,layout
sa_resolution,"sf_1v98_125, 3sigma of 20 samples",0.45,ns,layout
"""


@pytest.mark.parametrize("values", [VALUES, VALUES.replace("2.5,mV", "@@").replace("27.5,mV", "2.5,mV")
                                    .replace("@@", "27.5,mV")], ids=["low first", "high first"])
def test_sweep_reads_mean_and_sigma_of_the_corner(values):
    assert sweep_module().corner_statistics(values, "sa_offset", "sf_1v98_125") == pytest.approx((15.0, 25.0 / 6))
    assert sweep_module().corner_statistics(values, "sa_offset", "sf_1v62_125") == pytest.approx((11.5, 4.0))


@pytest.mark.parametrize("values, message", [
    (VALUES.replace("27.5,mV", "n/a,mV"),                    "unparsed"),
    ("\n".join(VALUES.splitlines()[:2]),                     "1 values"),
    ("",                                                     "0 values"),
], ids=["garbled", "one bound", "empty"])
def test_sweep_statistics_fail_on_a_bad_values_file(values, message):
    module = sweep_module()
    with pytest.raises(module.SweepError, match=message):
        module.corner_statistics(values, "sa_offset", "sf_1v98_125")
