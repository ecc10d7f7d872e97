# =============================================================================
# make_pattern_cases.py : generates the array pattern-bench case files
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from make_sense_cases import wrdata  # noqa: E402
from padra import pattern  # noqa: E402

VDD      = 1.8
T_WL_SAE = 80e-12
SWING    = 0.15
EDGE     = pattern.EDGE

# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------
# Each trace is a list of (time, level) knots, evaluated on the union of the
# knots of all traces. Bit lines are flat across each rise of PRE_B, where the
# precharge levels are taken, and outputs are flat across each fall of SAE,
# where they are sampled.

def bench(sequence, outputs=None, precharged=None, skipped=(), extra=False):
    """Traces of the pattern bench running sequence, all bits read right.

    outputs maps (read, column) to the (OUT, OUTB) levels at the sample,
    precharged maps (operation, column) to the (BL, BLB) levels as its
    precharge phase ends, skipped names reads whose SAE never fires, and
    extra adds an SAE pulse in the first write.
    """
    outputs, precharged = outputs or {}, precharged or {}
    columns = pattern.COLUMNS
    sae, pre_b = [(0.0, 0.0)], [(0.0, 0.0)]
    out = {(c, net): [(0.0, 0.0)] for c in range(columns) for net in ("out", "outb")}
    line = {(c, net): [(0.0, VDD)] for c in range(columns) for net in ("bl", "blb")}
    reads = 0
    for index, operation in enumerate(sequence):
        if operation.start > 0:
            pre_b += [(operation.start, VDD), (operation.start + EDGE, 0.0)]
        pre_b += [(operation.access - EDGE, 0.0), (operation.access, VDD)]
        for c in range(columns):
            levels = precharged.get((index, c), (VDD, VDD))
            for k, net in enumerate(("bl", "blb")):
                line[c, net] += [(operation.access - EDGE, levels[k]), (operation.access, levels[k])]

        # Write pulls one line down
        if operation.kind == "write":
            close = operation.access + pattern.WRITE_SWITCH + EDGE
            release = operation.access + pattern.WRITE_RELEASE + EDGE
            for c in range(columns):
                pulled = "bl" if operation.word[c] == 0 else "blb"
                line[c, pulled] += [(close, 0.0), (release, 0.0)]
            if extra and index == 0:
                sae += [(close, 0.0), (close + EDGE, VDD), (release, VDD), (release + EDGE, 0.0)]
            continue

        # Read under SAE
        rise = operation.access + pattern.READ_WL + T_WL_SAE
        fall = operation.access + pattern.READ_SAE_FALL
        for c in range(columns):
            falling = "bl" if operation.word[c] == 0 else "blb"
            line[c, falling] += [(rise + EDGE, VDD - SWING), (fall + 2 * EDGE, VDD - SWING)]
        if reads not in skipped:
            sae += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
            for c in range(columns):
                bit = operation.word[c]
                levels = outputs.get((reads, c), (VDD * bit, VDD * (1 - bit)))
                for k, net in enumerate(("out", "outb")):
                    out[c, net] += [(rise, 0.0), (rise + EDGE, levels[k]), (fall + EDGE, levels[k]),
                                    (fall + 2 * EDGE, 0.0)]
        reads += 1

    traces = [sae, pre_b]
    traces += [out[c, net] for c in range(columns) for net in ("out", "outb")]
    traces += [line[c, net] for c in range(columns) for net in ("bl", "blb")]
    stop = pattern.stop_time(sequence)
    traces = [trace + [(stop, trace[-1][1])] for trace in traces]

    # Knot times are rounded to 1 fs, so that float noise leaves no two times that print alike.
    time = np.unique(np.round([t for trace in traces for t, _ in trace], 15))
    vectors = [np.interp(time, *zip(*trace)) for trace in traces]
    return time, vectors + [np.full_like(time, VDD)]


def wrong(sequence, read, column):
    """(OUT, OUTB) levels of the bit that the read does not expect."""
    bit = pattern.expected_reads(sequence)[read][column]
    return (VDD * (1 - bit), VDD * bit)

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
# Full cases run padra.pattern.operations(), where operation 5 is a write
# and operation 20 a read; short ones run the checkerboard pass on two rows,
# with 4 reads and 8 precharge phases, and are measured against its reads.
# Read 0 expects 1 in column 0 in both.

FULL  = pattern.operations()
SHORT = pattern.timed(pattern.checkerboard_steps(2, pattern.COLUMNS), pattern.COLUMNS)
LAST  = len(pattern.expected_reads(FULL)) - 1
HIGH  = 0.9 * VDD
LOW   = 0.1 * VDD
LARGE = (VDD - 0.012, VDD - 0.007)
SMALL = (VDD - 0.006, VDD - 0.008)

CASES = {
    "right":              (FULL,  {}),
    "wrong_first":        (FULL,  {"outputs": {(0, 0): wrong(FULL, 0, 0)}}),
    "wrong_last":         (FULL,  {"outputs": {(LAST, 1): wrong(FULL, LAST, 1)}}),
    "swapped_sae":        (FULL,  {"skipped": (5,), "extra": True}),
    "worst_before_write": (FULL,  {"precharged": {(5, 1): LARGE, (20, 0): SMALL}}),
    "worst_before_read":  (FULL,  {"precharged": {(5, 1): SMALL, (20, 0): LARGE}}),
    "short_right":        (SHORT, {}),
    "both_high":          (SHORT, {"outputs": {(1, 1): (VDD, VDD)}}),
    "both_low":           (SHORT, {"outputs": {(1, 1): (0.0, 0.0)}}),
    "unresolved":         (SHORT, {"outputs": {(0, 0): (0.6 * VDD, 0.0)}}),
    "out_above_90":       (SHORT, {"outputs": {(0, 0): (HIGH + 0.001, 0.0)}}),
    "out_below_90":       (SHORT, {"outputs": {(0, 0): (HIGH - 0.001, 0.0)}}),
    "outb_below_10":      (SHORT, {"outputs": {(0, 0): (VDD, LOW - 0.001)}}),
    "outb_above_10":      (SHORT, {"outputs": {(0, 0): (VDD, LOW + 0.001)}}),
    "missing_sae":        (SHORT, {"skipped": (2,)}),
    "extra_sae":          (SHORT, {"extra": True}),
    "precharge_first":    (SHORT, {"precharged": {(0, 0): LARGE, (7, 0): SMALL}}),
    "precharge_last":     (SHORT, {"precharged": {(0, 0): SMALL, (7, 0): LARGE}}),
    "precharge_column_0": (SHORT, {"precharged": {(3, 0): LARGE, (3, 1): SMALL}}),
    "precharge_column_1": (SHORT, {"precharged": {(3, 0): SMALL, (3, 1): LARGE}}),
}

# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def write_cases(folder):
    folder = Path(folder)
    for name, (sequence, options) in CASES.items():
        time, vectors = bench(sequence, **options)
        wrdata(folder / f"{name}.txt", time, *vectors)

    # Garbled line, missing VDD
    time, vectors = bench(SHORT)
    wrdata(folder / "garbled.txt", time, *vectors)
    lines = (folder / "garbled.txt").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (folder / "garbled.txt").write_text("\n".join(lines) + "\n")
    wrdata(folder / "columns.txt", time, *vectors[:-1])

if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent / "pattern")
