# =============================================================================
# test_characterise.py : statistics, worst corners and the padra command
# =============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from padra import characterise as chz
from padra import cli, kit, spec
from padra.characterise import CharacteriseError
from padra.spec import SpecError

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sram.limits.toml"

LOWER = spec.Row("read_snm", "bitcell", "read_snm_mv", 60.0, None, ("a", "b"), "3sigma")
UPPER = spec.Row("sa_resolution", "sense", "resolution_ns", None, 1.0, ("a", "b"), "3sigma")
BOTH  = spec.Row("sa_offset", "sense", "offset_mv", -30.0, 30.0, ("a", "b"), "3sigma")

# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

def test_summary_of_known_values():
    summary = chz.summarise([1.0, 2.0, 3.0, 4.0])
    assert (summary.samples, summary.mean) == (4, 2.5)
    assert summary.sigma == pytest.approx(math.sqrt(5 / 3))
    assert summary.low == pytest.approx(2.5 - 3 * math.sqrt(5 / 3))
    assert summary.high == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [1.0, float("inf")]])
def test_summary_refuses_too_few_or_bad_values(values):
    with pytest.raises(CharacteriseError):
        chz.summarise(values)


def test_spread_of_a_20_sample_estimate():
    assert chz.estimate_spread(20) == pytest.approx(0.536, abs=0.001)
    values = np.random.default_rng(10001).standard_normal((20000, 20))
    estimates = values.mean(axis=1) - 3 * values.std(axis=1, ddof=1)
    assert estimates.std() == pytest.approx(chz.estimate_spread(20), rel=0.05)

# -----------------------------------------------------------------------------
# Worst corner
# -----------------------------------------------------------------------------

def summaries(a, b):
    return {"a": chz.Summary(500, *a), "b": chz.Summary(500, *b)}


@pytest.mark.parametrize("row, a, b, corner, margin", [
    (LOWER, (100.0, 10.0), (90.0, 10.0), "b", 0.0),
    (LOWER, (90.0, 10.0), (100.0, 10.0), "a", 0.0),
    (LOWER, (100.0, 14.0), (100.0, 13.0), "a", -2.0),
    (LOWER, (100.0, 13.0), (100.0, 14.0), "b", -2.0),
    (UPPER, (0.6, 0.05), (0.7, 0.05), "b", 0.15),
    (UPPER, (0.7, 0.05), (0.6, 0.05), "a", 0.15),
    (BOTH, (-2.0, 5.0), (1.0, 5.0), "a", 13.0),
    (BOTH, (1.0, 5.0), (-2.0, 5.0), "b", 13.0),
    (BOTH, (3.0, 5.0), (-2.0, 5.0), "a", 12.0),
    (BOTH, (-2.0, 5.0), (3.0, 5.0), "b", 12.0),
])
def test_worst_corner_in_both_orders(row, a, b, corner, margin):
    found, least = chz.worst_corner(row, summaries(a, b))
    assert found == corner
    assert least == pytest.approx(margin)


def test_row_just_past_its_limit_is_missed():
    corner, margin = chz.worst_corner(LOWER, summaries((90.0, 10.0), (89.999, 10.0)))
    assert (corner, margin < 0) == ("b", True)
    corner, margin = chz.worst_corner(UPPER, summaries((0.85, 0.05), (0.85001, 0.05)))
    assert (corner, margin < 0) == ("b", True)


def test_worst_corner_needs_a_characterised_corner():
    with pytest.raises(CharacteriseError, match="none of its corners"):
        chz.worst_corner(LOWER, {"c": chz.Summary(500, 1.0, 1.0)})
    with pytest.raises(CharacteriseError, match="statistic"):
        chz.worst_corner(spec.Row("x", "bitcell", "f", 1.0, None, ("a",), "all"),
                         {"a": chz.Summary(500, 1.0, 1.0)})

# -----------------------------------------------------------------------------
# Sign-off figures
# -----------------------------------------------------------------------------

VALUES = """row,where,value,unit,netlist
sa_offset,"tt_1v80_27, 3sigma of 20 samples",-12.47,mV,layout
sa_offset,"tt_1v80_27, 3sigma of 20 samples",11.82,mV,layout
read_snm,"sf_1v62_125, 3sigma of 20 samples",148.7,mV,layout
"""


def test_signoff_values_and_comparison(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    found = chz.read_signoff_values(path)
    assert found[("read_snm", "sf_1v62_125")] == [(148.7, 20)]
    summary = chz.Summary(500, -0.5, 4.0)
    (lower, ours_low, spread), (upper, ours_high, _) = chz.compare(summary, found[("sa_offset", "tt_1v80_27")])
    assert (lower, ours_low, upper, ours_high) == (-12.47, summary.low, 11.82, summary.high)
    assert spread == pytest.approx(4.0 * math.hypot(chz.estimate_spread(20), chz.estimate_spread(500)))
    reversed_found = chz.compare(summary, list(reversed(found[("sa_offset", "tt_1v80_27")])))
    assert [entry[0] for entry in reversed_found] == [-12.47, 11.82]


@pytest.mark.parametrize("text, message", [
    ("row,where\nx,y\n", "no row, where and value"),
    ('row,where,value\nread_snm,"tt, 3sigma of 20 samples",abc\n', "unparsed"),
    ('row,where,value\nread_snm,"tt, all of 20 samples",1.0\n', "no 3 sigma"),
    ("", "no row, where and value"),
])
def test_bad_signoff_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        chz.read_signoff_values(path)
    with pytest.raises(CharacteriseError, match="missing"):
        chz.read_signoff_values(tmp_path / "none.csv")

# -----------------------------------------------------------------------------
# Specification
# -----------------------------------------------------------------------------

def test_locked_corners_and_rows():
    corners = spec.read_corners(LIMITS)
    assert len(corners) == 8
    assert corners[1] == spec.Corner("ss_1v62_125", "ss", 1.62, 125.0, "high", "high")
    rows = {row.name: row for row in spec.read_rows(LIMITS)}
    assert rows["read_snm"].minimum == 60 and len(rows["read_snm"].corners) == 8
    assert (rows["sa_offset"].minimum, rows["sa_offset"].maximum) == (-30, 30)
    assert "bitcell_area" not in rows


CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'


@pytest.mark.parametrize("text, message", [
    ('kit = "nokit"\n' + CORNER, "not sky130"),
    ('kit = "sky130"\n', "no \\[\\[corner\\]\\]"),
    ('kit = "sky130"\n' + CORNER.replace('"tt"\nvdd', '"nokit"\nvdd'), "unknown process"),
    ('kit = "sky130"\n' + CORNER.replace("vdd = 1.8\n", ""), "unreadable"),
    ('kit = "sky130"\n' + CORNER + CORNER, "twice"),
    ('kit = "sky130"\n[[corner\n', "unreadable TOML"),
    ('kit = "sky130"\n' + CORNER + '[[spec]]\nname = "r"\nfigure = "b.f"\nmin = 1\ncorners = ["ss"]\n', "unknown corners"),
    ('kit = "sky130"\n' + CORNER + '[[spec]]\nname = "r"\nfigure = "b.f"\n', "limits unreadable"),
])
def test_bad_specification_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SpecError, match=message):
        spec.read_rows(path)
    with pytest.raises(SpecError, match="missing"):
        spec.read_corners(tmp_path / "none.toml")

# -----------------------------------------------------------------------------
# Device rules
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("width, length, message", [
    (0.42, 0.15, None),
    (0.415, 0.15, "below 0.42"),
    (0.42, 0.145, "below 0.15"),
    (0.4225, 0.15, "off the 5 nm grid"),
    (0.42, 0.1525, "off the 5 nm grid"),
])
def test_device_rules(width, length, message):
    if message is None:
        kit.check_size("nfet_01v8", width, length)
    else:
        with pytest.raises(kit.KitError, match=message):
            kit.check_size("nfet_01v8", width, length)

# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_command_fails_on_missing_inputs(tmp_path, capsys):
    assert cli.main(["characterise", str(tmp_path / "none.toml"), "--samples", "4"]) == 1
    assert "specification file missing" in capsys.readouterr().err
    assert cli.main(["characterise", str(LIMITS), "--samples", "4", "--corners", "nokit"]) == 1
    assert "unknown corners nokit" in capsys.readouterr().err
    assert cli.main(["characterise", str(LIMITS), "--samples", "4", "--config", str(tmp_path / "none.toml")]) == 1
    assert "configuration missing" in capsys.readouterr().err
    assert cli.main(["characterise", str(LIMITS), "--samples", "1"]) == 2


def test_command_writes_report(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    report = tmp_path / "characterise.rst"
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\nread_snm,"tt_1v80_27, 3sigma of 20 samples",270.0,mV,layout\n')
    arguments = ["characterise", "--samples", "3", "--cells", "sram_cell", "--corners", "tt_1v80_27",
                 "--workers", "1", "--signoff-values", str(values), "--report", str(report)]
    assert cli.main(arguments) == 0
    text = report.read_text()
    assert "padra " + " ".join(arguments) in text
    assert re.search(r"tt_1v80_27 +3 +read_snm_mv", text)
    assert re.search(r"read_snm +read_snm_mv +60 +tt_1v80_27 .* met", text)
    assert re.search(r"hold_snm +hold_snm_mv +not judged", text)
    assert "270.000" in text
    assert "hold_snm" in capsys.readouterr().out


@pytest.mark.parametrize("arguments, message", [
    (["size", "none.toml", "--first-cut"], "specification file missing"),
    (["size", "garbled.toml", "--first-cut"], "unreadable TOML"),
    (["size", "limits", "--first-cut"], "corner 1 unreadable"),
    (["size", "limits"], "corner 1 unreadable"),
    (["apply", "none.toml"], "proposal file missing"),
    (["apply", "garbled.toml"], "unreadable TOML"),
])
def test_size_and_apply_fail_on_bad_inputs(tmp_path, monkeypatch, capsys, arguments, message):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "garbled.toml").write_text("[[corner\n")
    (tmp_path / "limits").write_text('kit = "sky130"\n[[corner]]\nname = "tt"\n')
    assert cli.main(arguments) == 1
    assert message in capsys.readouterr().err


def test_aged_read_snm_held_as_a_row(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    report = tmp_path / "aged.rst"
    arguments = ["characterise", "--samples", "3", "--cells", "sram_cell", "--corners", "tt_1v80_27",
                 "--workers", "1", "--aged", "--report", str(report)]
    assert cli.main(arguments) == 0
    text = report.read_text()
    assert "read_snm_aged is held as a binding row" in text
    assert re.search(r"read_snm_aged +read_snm_mv +60 +tt_1v80_27 .* met", text)
    fresh, aged = re.search(r"tt_1v80_27 +([\d.]+) +([\d.]+) +([-+][\d.]+)", text).groups()[:2]
    assert float(aged) < float(fresh)

# -----------------------------------------------------------------------------
# Bench of each cell
# -----------------------------------------------------------------------------

BENCH_ENTRIES = {
    "bitcell": '[[bench]]\nname = "bitcell"\ndeck = "bitcell.spice"\ncell = "sram_cell"\n',
    "bitline": '[[bench]]\nname = "bitline"\ndeck = "bitline.spice"\ncell = "sram_cell"\n',
    "aged":    '[[bench]]\nname = "aged_read"\ncommand = "python3 -m padra.aged_read"\ncell = "sram_cell"\n',
}


@pytest.mark.parametrize("order", [("bitcell", "bitline", "aged"), ("aged", "bitline", "bitcell")])
def test_targets_take_the_bench_that_padra_measures(tmp_path, order):
    config = tmp_path / "sram.toml"
    config.write_text('name = "sram"\n[library]\nschematic = "{cell}.spice"\n'
                      + "".join(BENCH_ENTRIES[name] for name in order))
    (tmp_path / "sram_cell.spice").write_text("* netlist\n")
    found = chz.targets(config, ["sram_cell"], False, tmp_path)
    assert [(target.cell, target.bench) for target in found] == [("sram_cell", "bitcell")]


def test_targets_refuse_a_cell_without_a_measured_bench(tmp_path):
    config = tmp_path / "sram.toml"
    config.write_text('name = "sram"\n[library]\nschematic = "{cell}.spice"\n' + BENCH_ENTRIES["bitline"])
    with pytest.raises(CharacteriseError, match="no bench deck"):
        chz.targets(config, ["sram_cell"], False, tmp_path)
