# =============================================================================
# test_sense_measure.py : sense-bench offset and delay code on constructed data
# =============================================================================

import shutil
import tomllib
from pathlib import Path

import pytest

from padra import engine, measure
from padra.measure import MeasureError, NoValue

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).resolve().parent / "cases"
SENSE  = CASES / "sense"
LIMITS = ROOT / "signoff" / "sram.limits.toml"


def row(name):
    return next(entry for entry in tomllib.loads(LIMITS.read_text())["spec"] if entry["name"] == name)


def offset_mv(path):
    return 1000 * measure.bisect_offset(*measure.read_offset_log(path))


def delay_ns(name, expected):
    data = measure.read_columns(SENSE / f"{name}.txt", 4)
    return 1e9 * measure.resolution_time(data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4], expected)


def bench_folder(folder, offset="offset_plus_29_75", bl="delay_0_99_out", blb="delay_0_30_outb"):
    shutil.copy(SENSE / f"{offset}.txt", folder / "sense_offset.txt")
    shutil.copy(SENSE / f"{bl}.txt", folder / "sense_delay_bl.txt")
    shutil.copy(SENSE / f"{blb}.txt", folder / "sense_delay_blb.txt")
    return folder


def write_lines(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


# -----------------------------------------------------------------------------
# Offset bisection
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, expected, passes", [
    ("offset_plus_29_75",  29.75,  True),
    ("offset_plus_30_25",  30.25,  False),
    ("offset_minus_29_75", -29.75, True),
    ("offset_minus_30_25", -30.25, False),
], ids=["+29.75", "+30.25", "-29.75", "-30.25"])
def test_offset_beside_limit(case, expected, passes):
    limits = row("sa_offset")
    value = offset_mv(SENSE / f"{case}.txt")
    assert value == pytest.approx(expected, abs=1e-6)
    assert (limits["min"] <= value <= limits["max"]) == passes


def test_offset_sign_follows_boundary():
    assert offset_mv(SENSE / "offset_plus_29_75.txt") > 0
    assert offset_mv(SENSE / "offset_minus_29_75.txt") < 0


def test_offset_beyond_128_mv_is_measured():
    assert offset_mv(SENSE / "offset_plus_434_25.txt") == pytest.approx(434.25, abs=1e-6)


def test_offset_beyond_range_has_no_value():
    with pytest.raises(NoValue, match="outside the search range -1024 to 1024 mV"):
        offset_mv(SENSE / "offset_beyond.txt")


def test_offset_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_offset_log(tmp_path / "sense_offset.txt")


def garble(lines, index, text):
    return lines[:index] + [text] + lines[index + 1:]


LOG = (SENSE / "offset_plus_29_75.txt").read_text().splitlines()


@pytest.mark.parametrize("lines", [
    [],
    garble(LOG, 0, "range -1.024 1.024 steps 12"),
    garble(LOG, 0, "span -1.024 1.024 steps 12 vdd 1.8"),
    garble(LOG, 0, "range -1.024 1.024 steps twelve vdd 1.8"),
    garble(LOG, 3, "2 0.032 1.8"),
    garble(LOG, 3, "2 0.032 1.8 n/a"),
    garble(LOG, 3, "2 0.032 1.8 nan"),
    garble(LOG, 3, "3 0.032 1.8 1.2e-06"),
    LOG[:-1],
    LOG + ["12 0.02975 1.8 1.2e-06"],
], ids=["empty", "short range line", "wrong keyword", "count not a number", "three numbers",
        "word in step", "not finite", "index out of order", "step missing", "step extra"])
def test_offset_garbled_log_fails(tmp_path, lines):
    with pytest.raises(MeasureError):
        measure.read_offset_log(write_lines(tmp_path / "sense_offset.txt", lines))


def test_offset_wrong_midpoint_fails(tmp_path):
    lines = garble(LOG, 4, "3 0.020 1.2e-06 1.8")
    with pytest.raises(MeasureError, match="not the midpoint"):
        offset_mv(write_lines(tmp_path / "sense_offset.txt", lines))


def test_offset_unresolved_step_has_no_value(tmp_path):
    lines = garble(LOG, 5, " ".join(LOG[5].split()[:2] + ["0.9", "0.9"]))
    with pytest.raises(NoValue, match="not resolved"):
        offset_mv(write_lines(tmp_path / "sense_offset.txt", lines))


def test_offset_too_few_steps_fails(tmp_path):
    lines = ["range -1.024 1.024 steps 11 vdd 1.8"] + LOG[1:-1]
    with pytest.raises(MeasureError, match="wide"):
        offset_mv(write_lines(tmp_path / "sense_offset.txt", lines))

# -----------------------------------------------------------------------------
# Delay
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, expected, passes", [
    ("delay_0_99_out", 0.99, True),
    ("delay_1_01_out", 1.01, False),
], ids=["0.99 ns", "1.01 ns"])
def test_delay_beside_limit(case, expected, passes):
    value = delay_ns(case, "out")
    assert value == pytest.approx(expected, abs=1e-3)
    assert (value <= row("sa_resolution")["max"]) == passes


def test_delay_on_outb():
    assert delay_ns("delay_0_30_outb", "outb") == pytest.approx(0.30, abs=1e-3)


def test_delay_takes_last_crossing_of_either_output():
    assert delay_ns("delay_glitch_out", "out") == pytest.approx(0.50, abs=1e-3)


@pytest.mark.parametrize("case, expected", [
    ("delay_reversed_out", "out"),
    ("delay_0_30_outb",    "out"),
    ("delay_0_99_out",     "outb"),
], ids=["reversed input", "outb resolves, out expected", "out resolves, outb expected"])
def test_delay_wrong_decision_has_no_value(case, expected):
    with pytest.raises(NoValue, match="not high"):
        delay_ns(case, expected)


def test_delay_without_enable_fails():
    with pytest.raises(MeasureError, match="SAE"):
        delay_ns("delay_no_enable", "out")


def test_delay_output_before_enable_fails():
    with pytest.raises(MeasureError, match="after SAE"):
        delay_ns("delay_early_out", "out")


def test_delay_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_columns(tmp_path / "sense_delay_bl.txt", 4)


def test_delay_garbled_file_fails(tmp_path):
    lines = (SENSE / "delay_0_99_out.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    with pytest.raises(MeasureError, match="unparsed"):
        measure.read_columns(write_lines(tmp_path / "sense_delay_bl.txt", lines), 4)

# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("bl, blb, expected", [
    ("delay_0_99_out",   "delay_0_30_outb", 0.99),
    ("delay_0_20_out",   "delay_0_60_outb", 0.60),
    ("delay_glitch_out", "delay_0_30_outb", 0.50),
], ids=["bl slower", "blb slower", "bl slower by its glitch"])
def test_sense_takes_slower_polarity(tmp_path, bl, blb, expected):
    figures = measure.sense(bench_folder(tmp_path, bl=bl, blb=blb))
    assert figures["resolution_ns"] == pytest.approx(expected, abs=1e-3)


def test_sense_wrong_decision_keeps_offset_and_drops_resolution(tmp_path):
    figures = measure.sense(bench_folder(tmp_path, offset="offset_plus_434_25", bl="delay_reversed_out"))
    assert figures == {"offset_mv": pytest.approx(434.25), "resolution_blb_ns": pytest.approx(0.30, abs=1e-3)}
    assert set(figures.missing) == {"resolution_bl_ns", "resolution_ns"}


def test_sense_offset_beyond_range_keeps_resolution(tmp_path):
    figures = measure.sense(bench_folder(tmp_path, offset="offset_beyond"))
    assert "offset_mv" not in figures
    assert figures["resolution_ns"] == pytest.approx(0.99, abs=1e-3)
    assert "outside the search range" in figures.missing["offset_mv"]


def test_engine_sample_without_a_figure_fails(tmp_path):
    figures = measure.sense(bench_folder(tmp_path, bl="delay_reversed_out"))
    with pytest.raises(NoValue, match="no resolution_bl_ns"):
        engine.whole_figures(figures)
    assert engine.whole_figures(measure.sense(bench_folder(tmp_path))) == measure.sense(tmp_path)


def test_main_prints_rows_and_both_polarities(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["sense"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict((line.split()[0], float(line.split()[2])) for line in lines)
    assert len(lines) == 4
    assert figures == {"offset_mv": pytest.approx(29.75), "resolution_ns": pytest.approx(0.99, abs=1e-3),
                       "resolution_bl_ns": pytest.approx(0.99, abs=1e-3),
                       "resolution_blb_ns": pytest.approx(0.30, abs=1e-3)}


def test_main_wrong_decision_prints_offset_and_no_resolution(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path, offset="offset_plus_434_25", bl="delay_reversed_out")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["sense"]) == 0
    output = capsys.readouterr()
    names = [line.split()[0] for line in output.out.splitlines()]
    assert names == ["offset_mv", "resolution_blb_ns"]
    assert "offset_mv = 434.250" in output.out
    assert "no resolution_ns" in output.err


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_main_missing_or_garbled_log_fails(tmp_path, monkeypatch, capsys, damage):
    bench_folder(tmp_path)
    log = tmp_path / "sense_offset.txt"
    if damage == "missing":
        log.unlink()
    else:
        write_lines(log, garble(LOG, 3, "2 0.032 1.8"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["sense"]) != 0
    assert capsys.readouterr().out == ""


def test_main_missing_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert measure.main(["sense"]) != 0
    assert capsys.readouterr().out == ""
