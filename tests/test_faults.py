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

def test_the_sense_patch_shrinks_every_bl_input_finger_and_nothing_else():
    text = (FAULTS / "shrink_sense_input.patch").read_text()
    removed = re.findall(r"^-W=(\S+)$", text, re.M)
    added = re.findall(r"^\+W=(\S+)$", text, re.M)
    names = re.findall(r"^ C \{sky130_fd_pr/nfet_01v8\.sym\} \S+ \S+ 0 0 \{name=(\S+)$", text, re.M)
    drawn = (ROOT / "xschem" / "sense_amp_sch.py").read_text()
    fingers = int(re.search(r'group\("INL",\s*(\d+),', drawn).group(1))
    assert names == [f"INL{k}" for k in range(1, fingers + 1)]
    assert len(removed) == len(added) == fingers
    for old, new in zip(removed, added):
        assert float(new) == pytest.approx(round(0.9 * float(old) / 0.005) * 0.005, abs=1e-9)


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
