# =============================================================================
# test_first_cut.py : padra size --first-cut on specifications it misses
# =============================================================================

import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from padra import devices, first_cut, kit, ratios, schematic, spec
from padra.proposal import read_proposal

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "first_cut"

HARD_OFFSET = CASES / "spec_hard_offset.toml"
HARD_READ   = CASES / "spec_hard_read.toml"
CELL_NAMES  = ["XPU1", "XPU2", "XPD1", "XPD2", "XPG1", "XPG2"]

OFFSET_MISS = re.compile(
    r"^padra: sa_offset not met: best ±([\d.]+) mV at mean ± 3 sigma, at (\S+) with "
    r"(\d+ input and \d+ latch fingers a side), stopped at the bound of 16 fingers of each group; "
    r"with the 1\.5 sigma guard band it misses the limit of ±15 mV by ([\d.]+) mV$", re.M)


def padra(*arguments, cwd=ROOT):
    """The padra command run as a user runs it, with its exit status and output."""
    return subprocess.run([sys.executable, "-m", "padra", *map(str, arguments)], cwd=cwd, capture_output=True,
                          text=True, timeout=900)

# -----------------------------------------------------------------------------
# Specifications
# -----------------------------------------------------------------------------

def test_case_specifications_are_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_first_cut_cases.py"), str(tmp_path)],
                   check=True)
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made == sorted(path.name for path in CASES.iterdir()) == ["spec_hard_offset.toml", "spec_hard_read.toml"]
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_case_specifications_differ_from_the_limits_only_where_named():
    limits = {row.name: row for row in spec.read_rows(ROOT / "signoff" / "sram.limits.toml")}
    for path, changed in ((HARD_OFFSET, {"sa_offset": (-15.0, 15.0)}), (HARD_READ, {"read_snm": (1000.0, None)})):
        assert [corner.name for corner in spec.read_corners(path)] == ["fs_1v62_m40"]
        rows = {row.name: row for row in spec.read_rows(path)}
        assert rows.keys() == limits.keys()
        for name, row in rows.items():
            assert row.corners == ("fs_1v62_m40",)
            expected = changed.get(name, (limits[name].minimum, limits[name].maximum))
            assert (row.minimum, row.maximum) == expected, name

# -----------------------------------------------------------------------------
# Offset out of reach
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hard_offset(tmp_path_factory):
    output = tmp_path_factory.mktemp("hard_offset") / "first_cut.toml"
    return padra("size", HARD_OFFSET, "--first-cut", "--output", output), output


def test_offset_miss_exits_non_zero_with_the_proposal_written(hard_offset):
    run, output = hard_offset
    assert run.returncode == 1, run.stderr
    assert output.is_file()
    assert f"padra: proposal written to {output} without sizes of sense_amp" in run.stderr
    assert "proposal written" not in run.stdout


def test_offset_miss_prints_the_best_figure_and_the_bound(hard_offset):
    run, output = hard_offset
    printed = OFFSET_MISS.findall(run.stderr)
    assert len(printed) == 1, run.stderr
    figure, corner, sizes, shortfall = printed[0]
    miss = read_proposal(output).misses[0]
    assert (float(figure), corner, sizes, float(shortfall)) == (miss.high, miss.corner, miss.sizes, miss.shortfall)

    # The 3 sigma bound is inside the limit, the guard band takes it past
    assert miss.high < 15.0 < miss.high + ratios.GUARD_SIGMAS * miss.sigma
    assert miss.high + ratios.GUARD_SIGMAS * miss.sigma - 15.0 == pytest.approx(miss.shortfall, abs=0.02)


def test_offset_miss_writes_the_bit_cell(hard_offset):
    run, output = hard_offset
    proposal = read_proposal(output)
    assert [(device.cell, device.name) for device in proposal.devices] == [("sram_cell", name)
                                                                           for name in CELL_NAMES]
    assert [row.name for row in proposal.rows] == ["hold_snm", "read_snm", "write_margin"]
    for device in proposal.devices:
        kit.check_size(device.kind, device.width, device.length)
        assert re.search(rf"^sram_cell +{device.name} +{device.width:.3f} / {device.length:.3f} um x 1$",
                         run.stdout, re.M)
    assert "sense_amp" not in run.stdout


def test_offset_miss_is_named_in_the_proposal(hard_offset):
    _, output = hard_offset
    text = output.read_text()
    assert text.count("[[miss]]") == 1
    assert re.search(r'^\[\[miss\]\]\ncell += "sense_amp"\nname += "sa_offset"\n', text, re.M)
    miss = read_proposal(output).misses[0]
    assert (miss.cell, miss.name, miss.minimum, miss.maximum) == ("sense_amp", "sa_offset", -15.0, 15.0)
    assert miss.bound == "16 fingers of each group"
    assert "clearing 15 mV at 3 sigma" in miss.equation


def test_apply_writes_the_bit_cell_and_keeps_the_amplifier(hard_offset, tmp_path):
    _, output = hard_offset
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    run = padra("apply", output, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert "padra: wrote " in run.stdout and "sram_cell.sch" in run.stdout
    assert ("padra: sense_amp not applied, it keeps its drawn sizes because the proposal misses sa_offset"
            in run.stdout)
    for name in ("sense_amp.sch", "sense_amp_sch.py"):
        assert (tmp_path / "xschem" / name).read_bytes() == (ROOT / "xschem" / name).read_bytes()


def test_offset_limit_just_inside_the_best_figure_is_met(hard_offset):
    _, output = hard_offset
    miss = read_proposal(output).misses[0]

    # The written shortfall is rounded up, so this limit clears the guarded figure by under 0.01 mV
    limit = 15.0 + miss.shortfall + 0.005
    corners = spec.read_corners(HARD_OFFSET)
    rows = [replace(row, minimum=-limit, maximum=limit) if row.name == "sa_offset" else row
            for row in spec.read_rows(HARD_OFFSET)]
    models = {corner.name: devices.device_models(corner, ROOT / "build" / "padra" / "devices")
              for corner in corners}
    laws = {kind: kit.mismatch_law(kind) for kind in kit.DEVICES}
    sizes = ratios.first_cut_sense(rows, corners, models, laws, drawn=first_cut.drawn_sense(schematic.read_drawn(ROOT)))
    assert f"{sizes.input_fingers} input and {sizes.latch_fingers} latch fingers a side" == miss.sizes

# -----------------------------------------------------------------------------
# Read SNM out of reach
# -----------------------------------------------------------------------------

def test_read_miss_writes_the_sense_amplifier(tmp_path):
    output = tmp_path / "first_cut.toml"
    run = padra("size", HARD_READ, "--first-cut", "--output", output)
    assert run.returncode == 1, run.stderr
    assert re.search(r"^padra: read_snm not met: best [\d.]+ mV at mean - 3 sigma, at fs_1v62_m40 with "
                     r"pull-downs 2\.000/0\.150 um, pass gates 0\.420/0\.150 um, pull-ups 0\.420/0\.150 um, "
                     r"stopped at the bound of 2\.00 um of pull-down width; with the 1\.5 sigma guard band it "
                     r"misses the limit of at least 1000 mV by [\d.]+ mV$", run.stderr, re.M), run.stderr
    proposal = read_proposal(output)
    assert [(miss.cell, miss.name) for miss in proposal.misses] == [("sram_cell", "read_snm")]
    assert {device.cell for device in proposal.devices} == {"sense_amp"}
    assert [row.name for row in proposal.rows] == ["sa_offset", "sa_resolution"]


def test_sizing_loop_refuses_a_bit_cell_the_first_cut_misses(tmp_path):
    run = padra("size", HARD_READ, "--output", tmp_path / "sram.toml", "--report", tmp_path / "size.rst")
    assert run.returncode == 1
    assert "padra: no first cut of the bit cell to start from: read_snm not met: best" in run.stderr
    assert list(tmp_path.iterdir()) == []

# -----------------------------------------------------------------------------
# Bad specifications
# -----------------------------------------------------------------------------

def without_resolution(folder):
    text = HARD_OFFSET.read_text()
    cut = re.sub(r'\[\[spec\]\]\nname      = "sa_resolution"\n(?:[^\n]+\n)+', "", text)
    assert cut != text
    (folder / "no_resolution.toml").write_text(cut)
    return "no_resolution.toml"


@pytest.mark.parametrize("name, message", [
    ("none.toml",    "specification file missing"),
    ("garbled.toml", "unreadable TOML"),
    (None,           "no sa_resolution row in the specification"),
], ids=["missing", "garbled", "row missing"])
def test_bad_specification_fails_and_writes_nothing(tmp_path, name, message):
    (tmp_path / "garbled.toml").write_text("[[corner\n")
    name = name or without_resolution(tmp_path)
    output = tmp_path / "first_cut.toml"
    run = padra("size", tmp_path / name, "--first-cut", "--output", output)
    assert run.returncode == 1
    assert message in run.stderr
    assert not output.exists()

# -----------------------------------------------------------------------------
# Drawn finger sizes
# -----------------------------------------------------------------------------

def test_sense_search_uses_the_drawn_finger_sizes():
    drawn = schematic.read_drawn(ROOT)
    sizes = first_cut.drawn_sense(drawn)
    by_name = {size.name: size for size in drawn if size.cell == "sense_amp"}
    assert (sizes.input.width, sizes.input.length) == (by_name["XINL"].width, by_name["XINL"].length)
    assert (sizes.latch.width, sizes.latch.length) == (by_name["XNL"].width, by_name["XNL"].length)
    assert sizes.pfet_fingers == by_name["XPL"].fingers
    assert sizes.input != ratios.SenseSizes(2, 1, 8).input


def test_sense_search_refuses_a_drawn_amplifier_without_its_latch():
    drawn = [size for size in schematic.read_drawn(ROOT) if size.name != "XNL"]
    with pytest.raises(ratios.RatioError, match="no XNL"):
        first_cut.drawn_sense(drawn)

