# =============================================================================
# test_measure.py : bit-cell measurement code on constructed data
# =============================================================================

import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cases.make_cases import falling, ramp
from padra import measure
from padra.measure import MeasureError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).resolve().parent / "cases"
LIMITS = ROOT / "signoff" / "sram.limits.toml"
VDD    = 1.8
MV     = 1e-3


def butterfly(name):
    q_forced = measure.read_columns(CASES / f"{name}_q.txt", 1)
    qb_forced = measure.read_columns(CASES / f"{name}_qb.txt", 1)
    return measure.butterfly_snm(q_forced, qb_forced)


def bench_folder(folder, hold="three_crossing", read="three_crossing", write="write_201"):
    """Lay out case files under the bench's file names."""
    for mode, name in (("hold", hold), ("read", read)):
        shutil.copy(CASES / f"{name}_q.txt", folder / f"{mode}_q.txt")
        shutil.copy(CASES / f"{name}_qb.txt", folder / f"{mode}_qb.txt")
    shutil.copy(CASES / f"{write}.txt", folder / "write.txt")
    shutil.copy(CASES / "ncurve_known.txt", folder / "ncurve.txt")
    shutil.copy(CASES / "read_current.txt", folder / "read.txt")
    return folder


def write_lines(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


# -----------------------------------------------------------------------------
# Butterfly geometry
# -----------------------------------------------------------------------------

def test_one_crossing_is_zero():
    assert butterfly("one_crossing") == (0.0, 0.0, 0.0, 1)


def test_three_crossing_hand_computed():
    # Clipped inverters of gain k about vdd/2: the largest square runs from the
    # knee of one curve to the knee of the other, side (vdd/2)(1 - 1/k).
    # At k = 4 that is 675 mV; a stray sqrt(2) reads 477 or 955 mV.
    snm, low, high, count = butterfly("three_crossing")
    assert count == 3
    expected = VDD / 2 * (1 - 1 / 4.0)
    assert snm == pytest.approx(expected, abs=1 * MV)
    assert low == pytest.approx(expected, abs=1 * MV)
    assert high == pytest.approx(expected, abs=1 * MV)


def test_five_crossing_takes_outer_eyes():
    # Stepped inverters with a middle level at vdd/2 give a third stable state
    # at (0.9, 0.9). Outer eyes 870 mV (Q low) and 850 mV (Q high); the inner
    # eyes beside the middle state are only 30 and 50 mV.
    snm, low, high, count = butterfly("five_crossing")
    assert count == 5
    assert low == pytest.approx(0.870, abs=1 * MV)
    assert high == pytest.approx(0.850, abs=1 * MV)
    assert snm == pytest.approx(0.850, abs=1 * MV)


@pytest.mark.parametrize("name, expected_low, expected_high", [
    ("q_low_smaller",  0.500, 0.900),
    ("q_high_smaller", 0.900, 0.500),
])
def test_unequal_lobes(name, expected_low, expected_high):
    snm, low, high, count = butterfly(name)
    assert count == 3
    assert low == pytest.approx(expected_low, abs=1 * MV)
    assert high == pytest.approx(expected_high, abs=1 * MV)
    assert snm == pytest.approx(0.500, abs=1 * MV)


@pytest.mark.parametrize("name, q_lobe, qb_lobe", [("q_low_smaller", 900.0, 500.0), ("q_high_smaller", 500.0, 900.0)])
def test_bench_names_each_lobe_by_its_stored_state(tmp_path, name, q_lobe, qb_lobe):
    figures = measure.bitcell(bench_folder(tmp_path, read=name))
    assert figures["read_snm_q_mv"] == pytest.approx(q_lobe, abs=1.0)
    assert figures["read_snm_qb_mv"] == pytest.approx(qb_lobe, abs=1.0)
    assert figures["read_snm_mv"] == pytest.approx(500.0, abs=1.0)

# -----------------------------------------------------------------------------
# Specification limits through the bench figures
# -----------------------------------------------------------------------------

def limit(row):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(entry["min"] for entry in rows if entry["name"] == row)


@pytest.mark.parametrize("row, figure, case, passes", [
    ("hold_snm",     "hold_snm_mv",     {"hold": "snm_201"},    True),
    ("hold_snm",     "hold_snm_mv",     {"hold": "snm_199"},    False),
    ("read_snm",     "read_snm_mv",     {"read": "snm_61"},     True),
    ("read_snm",     "read_snm_mv",     {"read": "snm_59"},     False),
    ("write_margin", "write_margin_mv", {"write": "write_201"}, True),
    ("write_margin", "write_margin_mv", {"write": "write_199"}, False),
], ids=["hold 201", "hold 199", "read 61", "read 59", "write 201", "write 199"])
def test_figure_beside_limit(tmp_path, row, figure, case, passes):
    value = measure.bitcell(bench_folder(tmp_path, **case))[figure]
    minimum = limit(row)
    assert abs(value - minimum) < 1.5, f"case no longer beside the {row} limit of {minimum} mV"
    assert (value >= minimum) == passes, f"{figure} = {value:.3f} mV against {minimum} mV"

# -----------------------------------------------------------------------------
# Write trip
# -----------------------------------------------------------------------------

def test_write_trip_on_ramp():
    time, bitline = ramp()
    trip = measure.write_trip(time, bitline, falling(bitline, 0.250), np.full_like(time, VDD))
    assert trip == pytest.approx(0.250, abs=1e-6)


def test_write_trip_takes_first_fall():
    # Node falls at BL = 0.5 V, recovers at 0.4 V and falls again at 0.3 V
    time, bitline = ramp()
    recovery = np.clip(VDD / 2 - 100.0 * (bitline - 0.400), 0.0, VDD)
    node = np.minimum(np.maximum(falling(bitline, 0.500), recovery), falling(bitline, 0.300))
    trip = measure.write_trip(time, bitline, node, np.full_like(time, VDD))
    assert trip == pytest.approx(0.500, abs=1e-6)


def test_write_trip_rising_node_fails():
    time, bitline = ramp()
    node = VDD - falling(bitline, 0.250)
    with pytest.raises(MeasureError, match="start with its node high"):
        measure.write_trip(time, bitline, node, np.full_like(time, VDD))


def test_write_trip_without_fall_fails():
    time, bitline = ramp()
    with pytest.raises(MeasureError):
        measure.write_trip(time, bitline, np.full_like(time, VDD), np.full_like(time, VDD))

# -----------------------------------------------------------------------------
# Data files
# -----------------------------------------------------------------------------

GOOD = ["0.0 1.8", "0.1 1.7", "0.2 1.6", "0.3 1.5"]


def test_read_columns_pairs(tmp_path):
    path = write_lines(tmp_path / "data.txt", ["0.0 1.0 0.0 2.0", "", "0.1 1.1 0.1 2.1", "0.2 1.2 0.2 2.2"])
    assert measure.read_columns(path, 2).tolist() == [[0.0, 1.0, 2.0], [0.1, 1.1, 2.1], [0.2, 1.2, 2.2]]


@pytest.mark.parametrize("lines, columns", [
    (GOOD[:2] + ["0.2 1.6e"] + GOOD[3:],     1),
    (GOOD[:2] + ["0.2 abc"] + GOOD[3:],      1),
    (GOOD,                                   2),
    (GOOD[:2] + ["0.2 1.6 0.2"] + GOOD[3:],  1),
    (GOOD[:2] + ["0.2 nan"] + GOOD[3:],      1),
    (GOOD[:2] + ["0.2 inf"] + GOOD[3:],      1),
    (GOOD[:2],                               1),
    ([],                                     1),
], ids=["garbled number", "garbled word", "wrong column count", "odd column count",
        "nan", "inf", "too few points", "empty"])
def test_read_columns_rejects(tmp_path, lines, columns):
    path = write_lines(tmp_path / "data.txt", lines)
    with pytest.raises(MeasureError):
        measure.read_columns(path, columns)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "absent.txt", 1)

# -----------------------------------------------------------------------------
# Butterflies that cannot be measured
# -----------------------------------------------------------------------------

SWEEP = np.linspace(-0.05, VDD + 0.05, 951)


def test_even_crossing_count_fails():
    # Q + QB is 1.8 V on one curve and 1.75 V plus a parabola on the other,
    # so they meet at QB = 0.4 V and 1.4 V only
    q_forced = np.column_stack([SWEEP, VDD - SWEEP])
    qb_forced = np.column_stack([SWEEP, 1.75 - SWEEP + 0.2 * (SWEEP - 0.9) ** 2])
    with pytest.raises(MeasureError, match="even"):
        measure.butterfly_snm(q_forced, qb_forced)


def test_no_crossing_fails():
    q_forced = np.column_stack([SWEEP, VDD + 0.3 - SWEEP])
    qb_forced = np.column_stack([SWEEP, VDD - 0.3 - SWEEP])
    with pytest.raises(MeasureError, match="do not cross"):
        measure.butterfly_snm(q_forced, qb_forced)


def test_non_overlapping_curves_fail():
    short = np.linspace(0.0, 0.3, 31)
    q_forced = np.column_stack([short, np.full_like(short, VDD)])
    qb_forced = np.column_stack([short, np.full_like(short, VDD)])
    with pytest.raises(MeasureError, match="overlap"):
        measure.butterfly_snm(q_forced, qb_forced)


def test_folded_curve_fails():
    # A bump on the clipped inverter makes QB rise faster than Q near 1.35 V
    clipped = np.interp(SWEEP, [-0.05, 0.675, 1.125, VDD + 0.05], [VDD, VDD, 0.0, 0.0])
    folded = clipped + 0.3 * np.exp(-((SWEEP - 1.35) / 0.03) ** 2)
    with pytest.raises(MeasureError, match="folds back"):
        measure.butterfly_snm(np.column_stack([SWEEP, folded]), np.column_stack([SWEEP, clipped]))


def test_non_finite_curve_fails():
    q_forced = np.column_stack([SWEEP, VDD - SWEEP])
    q_forced[100, 1] = math.nan
    with pytest.raises(MeasureError):
        measure.butterfly_snm(q_forced, q_forced.copy())

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_main_missing_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert measure.main(["bitcell"]) != 0
    assert capsys.readouterr().out == ""


def test_main_prints_rows_and_ncurve_figures(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path, hold="three_crossing", read="five_crossing", write="write_201")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["bitcell"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 12
    figures = {}
    for line in lines:
        name, equals, value = line.split()
        assert equals == "=" and name not in figures
        figures[name] = float(value)
    assert figures.keys() == {"hold_snm_mv", "read_snm_mv", "write_margin_mv", "read_ua",
                              "svnm_mv", "sinm_ua", "wtv_mv", "wti_ua", "hold_snm_q_mv", "hold_snm_qb_mv",
                              "read_snm_q_mv", "read_snm_qb_mv"}
    for mode in ("hold", "read"):
        lobes = (figures[f"{mode}_snm_q_mv"], figures[f"{mode}_snm_qb_mv"])
        assert figures[f"{mode}_snm_mv"] == min(lobes)
    assert (figures["svnm_mv"], figures["sinm_ua"], figures["wtv_mv"], figures["wti_ua"]) == (
        600.0, 200.0, 1000.0, 20.0)
    assert figures["hold_snm_mv"] == pytest.approx(675.0, abs=1.0)
    assert figures["read_snm_mv"] == pytest.approx(850.0, abs=1.0)
    assert figures["write_margin_mv"] == pytest.approx(201.0, abs=0.01)


# -----------------------------------------------------------------------------
# Read current
# -----------------------------------------------------------------------------

def test_read_current_from_the_bench_files(tmp_path):
    assert measure.bitcell(bench_folder(tmp_path))["read_ua"] == pytest.approx(123.4, abs=1e-3)


@pytest.mark.parametrize("late, passes", [(0.0099, True), (-0.0099, True), (0.0102, False), (-0.0102, False)])
def test_read_current_must_settle(late, passes):
    time = np.linspace(0, 10e-9, 101)
    current = np.interp(time, [0, 8e-9, 9e-9, 10e-9], [100e-6, 100e-6, 100e-6 * (1 + late), 100e-6 * (1 + late)])
    if passes:
        assert measure.read_current(time, current) == pytest.approx(100e-6 * (1 + late))
    else:
        with pytest.raises(measure.MeasureError, match="settled"):
            measure.read_current(time, current)


@pytest.mark.parametrize("value", [0.0, -1e-4])
def test_read_current_must_be_positive(value):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.read_current(time, np.full_like(time, value))


def test_read_current_file_missing(tmp_path):
    bench_folder(tmp_path).joinpath("read.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bitcell(tmp_path)
