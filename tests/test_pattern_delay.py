# =============================================================================
# test_pattern_delay.py : reads of the pattern runs outside CI
# =============================================================================

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from padra import pattern
from padra.measure import MeasureError

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "pattern"

# The case files fire SAE 80 ps after the word line starts to rise, and the
# falling line reaches vdd - 150 mV 20 ps later, on a ramp from the end of
# the precharge phase; the swing is read 10 ps into the SAE edge.
CASE_DELAY = 80
CASE_SWING = 150.0 * 140 / 150


def script():
    spec = importlib.util.spec_from_file_location("pattern_delay", ROOT / "doc" / "pattern_delay.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def folder_of(tmp_path, case):
    shutil.copy(CASES / f"{case}.txt", tmp_path / "pattern.txt")
    return tmp_path


@pytest.mark.parametrize("case, wrong", [
    ("right",       []),
    ("wrong_first", [(0, 0, 0, 1, 0)]),
    ("wrong_last",  [(42, 0, 1, 1, 0)]),
], ids=["right", "first read", "last read"])
def test_wrong_bits_name_read_row_and_column(tmp_path, case, wrong):
    module = script()
    swings, bits = module.reads(folder_of(tmp_path, case), CASE_DELAY)
    assert swings.shape == (len(pattern.expected_reads(pattern.operations())), pattern.COLUMNS)
    assert swings.min() == pytest.approx(CASE_SWING, abs=0.01)
    assert swings.max() == pytest.approx(CASE_SWING, abs=0.01)
    assert module.wrong_bits(bits) == wrong


@pytest.mark.parametrize("low_read, low_column", [(1, 0), (30, 1), (33, 0), (42, 1)],
                         ids=["second read", "last of the pass", "first after writes", "last after writes"])
def test_least_swings_take_the_lowest_of_each_part(low_read, low_column):
    swings = np.full((43, 2), 80.0)
    swings[0, 0] = swings[pattern.ROWS, 1] = 10.0
    swings[low_read, low_column] = 40.0
    other, after = script().least_swings(swings)
    in_pass = low_read < 2 * pattern.ROWS
    assert (other, after) == ((40.0, 80.0) if in_pass else (80.0, 40.0))


def test_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="unparsed"):
        script().reads(folder_of(tmp_path, "garbled"), CASE_DELAY)


def test_sample_count_other_than_the_reads_fails(tmp_path):
    # A two-row case: 3 SAE samples against the bench's 43 reads
    with pytest.raises(MeasureError, match="3 SAE samples for 43 reads"):
        script().reads(folder_of(tmp_path, "missing_sae"), CASE_DELAY)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        script().reads(tmp_path, CASE_DELAY)
