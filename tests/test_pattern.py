# =============================================================================
# test_pattern.py : array pattern schedule and its measurement
# =============================================================================

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from padra import measure, pattern
from padra.measure import MeasureError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).resolve().parent / "cases" / "pattern"
VDD     = 1.8
DELAYED = re.compile(r"\{(\d+(?:\.\d+)?)p \+ t_wl_sae\}")

SEQUENCE = pattern.operations()
HALF     = pattern.ROWS * 2
READS    = pattern.expected_reads(SEQUENCE)
SHORT    = pattern.expected_reads(pattern.timed(pattern.checkerboard_steps(2, pattern.COLUMNS), pattern.COLUMNS))
MIXED    = SEQUENCE[2 * HALF:]


def bench_folder(folder, case):
    shutil.copy(CASES / f"{case}.txt", folder / "pattern.txt")
    return folder


def inverse(words):
    return [tuple(1 - bit for bit in word) for word in words]


def t_wl_sae():
    """The bench's WL-to-SAE delay in s, from its symbol."""
    text = (ROOT / "xschem" / "sense_timing.sym").read_text()
    return float(re.search(r"\.param t_wl_sae=(\d+(?:\.\d+)?)p", text).group(1)) * 1e-12


def pulses(points, high):
    """Times of the points where the level rises from "0" to high."""
    return [points[i][0] for i in range(1, len(points)) if points[i - 1][1] == "0" and points[i][1] == high]

# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------

def test_checkerboard_and_inverse_differ_in_every_bit():
    words = pattern.checkerboard(pattern.ROWS, pattern.COLUMNS)
    inverted = pattern.checkerboard(pattern.ROWS, pattern.COLUMNS, inverse=True)
    assert len(words) == len(inverted) == pattern.ROWS
    for word, other in zip(words, inverted):
        assert len(word) == pattern.COLUMNS
        assert all(a != b for a, b in zip(word, other))


def test_checkerboard_alternates_in_rows_and_columns():
    words = pattern.checkerboard(4, 3)
    assert words == [(1, 0, 1), (0, 1, 0), (1, 0, 1), (0, 1, 0)]


@pytest.mark.parametrize("half, inverted", [(0, False), (1, True)], ids=["checkerboard", "inverse"])
def test_operations_write_every_row_then_read_every_row(half, inverted):
    operations = SEQUENCE[half * HALF:(half + 1) * HALF]
    words = pattern.checkerboard(pattern.ROWS, pattern.COLUMNS, inverted)
    writes, reads = operations[:pattern.ROWS], operations[pattern.ROWS:]
    assert [(o.kind, o.row, o.word) for o in writes] == [("write", r, words[r]) for r in range(pattern.ROWS)]
    assert [(o.kind, o.row) for o in reads] == [("read", r) for r in range(pattern.ROWS)]


def test_every_read_expects_the_word_last_written_to_its_row():
    written = {}
    for operation in SEQUENCE:
        if operation.kind == "write":
            written[operation.row] = operation.word
        else:
            assert operation.word == written[operation.row]


def words(text):
    """Words as the array's documents write them, column 0 first: "10" is (1, 0)."""
    return tuple(int(bit) for bit in text)


def test_reads_after_writes_follow_the_checkerboard_pass():
    steps = [(o.kind, o.row) + ((o.word,) if o.kind == "write" else ()) for o in MIXED]
    corners = [("write", 0, words("10")), ("write", 15, words("01")), ("read", 0), ("read", 15),
               ("write", 0, words("01")), ("write", 15, words("10")), ("read", 0), ("read", 15)]
    single = []
    for step in "W0=10 W1=01 W2=10 R2 W0=01 W1=10 R0 W0=10 R0 W1=01 R0 W1=10 R1 W0=01 W2=01 R1 R0".split():
        single.append(("write", int(step[1]), words(step[3:])) if step[0] == "W" else ("read", int(step[1])))
    assert steps == corners + single
    assert [o.word for o in MIXED if o.kind == "read"] == [words(w) for w in
                                                          ("10", "01", "01", "10", "10", "01", "10", "10", "10",
                                                           "10", "01")]


def test_mixed_reads_come_soon_after_a_write_that_follows_a_read():
    # A read whose amplifier fired in the cycle before a write, and a read
    # one or two cycles after that write
    found = 0
    for index in range(2, len(SEQUENCE)):
        if SEQUENCE[index].kind != "read":
            continue
        for back in (1, 2):
            write, before = SEQUENCE[index - back], SEQUENCE[index - back - 1]
            if write.kind == "write" and before.kind == "read":
                found += 1
                break
    assert found >= 4


def test_expected_reads_follow_the_reads():
    assert len(READS) == 2 * pattern.ROWS + sum(o.kind == "read" for o in MIXED) == 43
    assert READS == [o.word for o in SEQUENCE if o.kind == "read"]


@pytest.mark.parametrize("steps, message", [
    ([("write", 0, (1, 0)), ("read", 1)],       "read of row 1, which no step has written"),
    ([("write", 0, (1, 0, 1))],                 "no word of 2 bits"),
    ([("write", 0, (1, 2))],                    "no word of 2 bits"),
    ([("erase", 0)],                            "neither write nor read"),
], ids=["unwritten row", "long word", "bit of 2", "unknown kind"])
def test_bad_steps_fail(steps, message):
    with pytest.raises(ValueError, match=message):
        pattern.timed(steps, 2)


def test_reads_after_writes_need_three_rows():
    with pytest.raises(ValueError, match="2 rows"):
        pattern.read_after_write_steps(2, 2)
    assert len(pattern.read_after_write_steps(3, 2)) == 25


def test_times_increase():
    assert SEQUENCE[0].start == 0.0
    for operation in SEQUENCE:
        assert operation.start < operation.access < operation.end
    for previous, operation in zip(SEQUENCE, SEQUENCE[1:]):
        assert operation.start == previous.end


def test_sense_reset_is_long_enough():
    assert pattern.sense_reset(SEQUENCE) >= pattern.SENSE_RESET


def read_at(start):
    return pattern.Operation("read", 0, (1, 0), start)


@pytest.mark.parametrize("starts, expected", [
    ((0.0, 10e-9, 22e-9), pattern.READ_PRECHARGE + pattern.READ_WL),
    ((10e-9, 22e-9, 28e-9), 6e-9 - pattern.READ_SAE_FALL - pattern.EDGE + pattern.READ_WL),
], ids=["shortest first", "shortest last"])
def test_sense_reset_takes_shortest(starts, expected):
    sequence = [read_at(starts[0]), pattern.Operation("write", 1, (0, 1), starts[0] + 7e-9)]
    sequence += [read_at(start) for start in starts[1:]]
    assert pattern.sense_reset(sequence) == pytest.approx(expected, abs=1e-15)


def test_stop_time_is_last_end():
    assert pattern.stop_time(SEQUENCE) == SEQUENCE[-1].end

# -----------------------------------------------------------------------------
# Source waveforms
# -----------------------------------------------------------------------------

WAVEFORMS = {
    "precharge":    pattern.precharge(SEQUENCE),
    "sense_enable": pattern.sense_enable(SEQUENCE),
    **{f"word_line_{r}": pattern.word_line(SEQUENCE, r) for r in range(pattern.ROWS)},
    **{f"write_switch_{line}{c}": pattern.write_switch(SEQUENCE, c, line)
       for c in range(pattern.COLUMNS) for line in ("bl", "blb")},
}


@pytest.mark.parametrize("name", WAVEFORMS)
def test_waveform_times_are_ordered(name):
    points = WAVEFORMS[name]
    numbers = [time for time, _ in points if isinstance(time, float)]
    assert numbers[0] == 0.0
    assert all(b >= a for a, b in zip(numbers, numbers[1:]))
    for time, level in points:
        assert level in ("vdd", "0", "1")
        if not isinstance(time, float):
            assert DELAYED.fullmatch(time), time


@pytest.mark.parametrize("name", WAVEFORMS)
def test_rendered_waveform_is_ordered_at_bench_delay(name):
    words = re.findall(r"\{[^}]*\}|\S+", pattern.pwl(WAVEFORMS[name])[4:-1])
    times = []
    for word in words[::2]:
        delayed = DELAYED.fullmatch(word)
        times.append(float(delayed.group(1)) * 1e-12 + t_wl_sae() if delayed else float(word[:-1]) * 1e-12)
    assert len(times) == len(WAVEFORMS[name])
    assert all(b >= a for a, b in zip(times, times[1:]))
    assert set(words[1::2]) <= {"{vdd}", "0", "1"}


def test_sense_enable_fires_once_per_read():
    points = pattern.sense_enable(SEQUENCE)
    rises = pulses(points, "vdd")
    reads = [o for o in SEQUENCE if o.kind == "read"]
    assert len(rises) == len(reads)
    for rise, operation in zip(rises, reads):
        assert float(DELAYED.fullmatch(rise).group(1)) * 1e-12 == pytest.approx(
            operation.access + pattern.READ_WL + pattern.EDGE, abs=0.5e-12)


@pytest.mark.parametrize("row", range(pattern.ROWS))
def test_word_line_pulses_only_in_its_row(row):
    rises = pulses(pattern.word_line(SEQUENCE, row), "vdd")
    own = [o for o in SEQUENCE if o.row == row]
    assert len(rises) == len(own) >= 4
    for rise, operation in zip(rises, own):
        assert operation.access < rise < operation.end


@pytest.mark.parametrize("column", range(pattern.COLUMNS))
@pytest.mark.parametrize("line, bit", [("bl", 0), ("blb", 1)])
def test_write_switch_pulls_line_of_written_bit(column, line, bit):
    closed = pulses(pattern.write_switch(SEQUENCE, column, line), "1")
    writes = [o for o in SEQUENCE if o.kind == "write" and o.word[column] == bit]
    assert len(writes) > pattern.ROWS
    assert closed == pytest.approx([o.access + pattern.WRITE_SWITCH + pattern.EDGE for o in writes], abs=1e-15)


def test_write_switches_never_close_in_reads():
    for c in range(pattern.COLUMNS):
        for line in ("bl", "blb"):
            for time in pulses(pattern.write_switch(SEQUENCE, c, line), "1"):
                operation = next(o for o in SEQUENCE if o.start <= time < o.end)
                assert operation.kind == "write"

# -----------------------------------------------------------------------------
# Read decision
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("out, outb, expected", [
    (0.9 * VDD + 0.001, 0.0,               1),
    (0.9 * VDD - 0.001, 0.0,               None),
    (VDD,               0.1 * VDD - 0.001, 1),
    (VDD,               0.1 * VDD + 0.001, None),
    (0.0,               0.9 * VDD + 0.001, 0),
    (0.0,               0.9 * VDD - 0.001, None),
    (0.1 * VDD - 0.001, VDD,               0),
    (0.1 * VDD + 0.001, VDD,               None),
    (VDD,               VDD,               None),
    (0.0,               0.0,               None),
], ids=["out above 90", "out below 90", "outb below 10", "outb above 10", "outb above 90", "outb below 90",
        "out below 10", "out above 10", "both high", "both low"])
def test_read_bit_beside_limits(out, outb, expected):
    assert measure.read_bit(out, outb, VDD) == expected

# -----------------------------------------------------------------------------
# Error count
# -----------------------------------------------------------------------------

def test_all_bits_right(tmp_path):
    figures = measure.pattern_bench(bench_folder(tmp_path, "right"))
    assert figures["errors"] == 0
    assert figures["reads"] == len(READS) * pattern.COLUMNS == 86


@pytest.mark.parametrize("case", ["wrong_first", "wrong_last"], ids=["first row", "last row"])
def test_one_wrong_bit_counts_one(tmp_path, case):
    assert measure.pattern_bench(bench_folder(tmp_path, case))["errors"] == 1


@pytest.mark.parametrize("case, words", [("right", READS), ("short_right", SHORT)], ids=["full", "short"])
def test_inverse_expectation_counts_every_bit(tmp_path, case, words):
    figures = measure.pattern_bench(bench_folder(tmp_path, case), inverse(words))
    assert figures["errors"] == figures["reads"] == len(words) * pattern.COLUMNS


@pytest.mark.parametrize("case, errors", [
    ("short_right",   0),
    ("both_high",     1),
    ("both_low",      1),
    ("unresolved",    1),
    ("out_above_90",  0),
    ("out_below_90",  1),
    ("outb_below_10", 0),
    ("outb_above_10", 1),
], ids=["right", "both high", "both low", "0.6 vdd", "out 90 % + 1 mV", "out 90 % - 1 mV",
        "outb 10 % - 1 mV", "outb 10 % + 1 mV"])
def test_undecided_or_unresolved_counts_wrong(tmp_path, case, errors):
    assert measure.pattern_bench(bench_folder(tmp_path, case), SHORT)["errors"] == errors


@pytest.mark.parametrize("case, message", [
    ("missing_sae", "3 SAE samples for 4 reads"),
    ("extra_sae",   "5 SAE samples for 4 reads"),
    ("garbled",     "unparsed"),
    ("columns",     "expected 22 numbers, found 20"),
], ids=["missing sample", "extra sample", "garbled", "wrong column count"])
def test_bad_file_fails(tmp_path, case, message):
    with pytest.raises(MeasureError, match=message):
        measure.pattern_bench(bench_folder(tmp_path, case), SHORT)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.pattern_bench(tmp_path)


def test_missing_and_extra_sample_fail_together(tmp_path):
    # One SAE pulse missing and one added in a write keep the count right
    with pytest.raises(MeasureError, match="sample 0 at .* lies outside its read"):
        measure.pattern_bench(bench_folder(tmp_path, "swapped_sae"))


def test_fewer_reads_expected_than_sampled_fails(tmp_path):
    with pytest.raises(MeasureError, match="43 SAE samples for 42 reads"):
        measure.pattern_bench(bench_folder(tmp_path, "right"), READS[:-1])

# -----------------------------------------------------------------------------
# Precharge levels
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, distance, difference", [
    ("short_right",        0.0,  0.0),
    ("precharge_first",    12.0, 5.0),
    ("precharge_last",     12.0, 5.0),
    ("precharge_column_0", 12.0, 5.0),
    ("precharge_column_1", 12.0, 5.0),
], ids=["flat", "worst in first phase", "worst in last phase", "worst in column 0", "worst in column 1"])
def test_precharge_takes_worst(tmp_path, case, distance, difference):
    figures = measure.pattern_bench(bench_folder(tmp_path, case), SHORT)
    assert figures["precharge_mv"] == pytest.approx(distance, abs=1e-6)
    assert figures["equalise_mv"] == pytest.approx(difference, abs=1e-6)

@pytest.mark.parametrize("case, overall, before_reads", [
    ("worst_before_write", (12.0, 5.0), (8.0, 2.0)),
    ("worst_before_read",  (12.0, 5.0), (12.0, 5.0)),
], ids=["worst before a write", "worst before a read"])
def test_read_precharge_counts_phases_before_reads(tmp_path, case, overall, before_reads):
    assert pattern.operations()[5].kind == "write" and pattern.operations()[20].kind == "read"
    figures = measure.pattern_bench(bench_folder(tmp_path, case))
    assert (figures["precharge_mv"], figures["equalise_mv"]) == pytest.approx(overall, abs=1e-6)
    assert (figures["read_precharge_mv"], figures["read_equalise_mv"]) == pytest.approx(before_reads, abs=1e-6)


def test_precharge_windows_without_a_phase_fail():
    time = np.linspace(0, 4e-9, 401)
    rising = np.where(time < 2e-9, 0.0, VDD)
    flat = np.full_like(time, VDD)
    with pytest.raises(MeasureError, match="no precharge phase ends inside"):
        measure.precharge_levels(time, rising, [(flat, flat)], flat, windows=[(3e-9, 4e-9)])

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, errors", [("right", 0), ("wrong_last", 1)], ids=["right", "one wrong"])
def test_main_prints_integer_errors(tmp_path, monkeypatch, capsys, case, errors):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder(tmp_path, case)))
    assert measure.main(["pattern"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"errors = {errors}"
    assert "reads = 86" in lines
    assert {line.split()[0] for line in lines} == {"errors", "reads", "precharge_mv", "equalise_mv",
                                                   "read_precharge_mv", "read_equalise_mv"}


def test_main_fails_on_garbled_file(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "garbled.txt", tmp_path / "pattern.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pattern"]) == 1
    assert "unparsed" in capsys.readouterr().err
