# =============================================================================
# pattern.py : write-and-read patterns and cycle timing of the array
# =============================================================================

from dataclasses import dataclass

# -----------------------------------------------------------------------------
# Array of the pattern bench
# -----------------------------------------------------------------------------

ROWS    = 16
COLUMNS = 2

# -----------------------------------------------------------------------------
# Cycle timing (s)
# -----------------------------------------------------------------------------
# Every cycle starts with its precharge phase (PRE_B low), then accesses one
# row. A write closes the data switches, raises the word line and opens the
# switches after it falls. A read raises the word line, fires SAE at the
# bench's t_wl_sae and lowers the word line as SAE rises; OUT and OUTB are
# sampled as SAE starts to fall. Edges are EDGE long, and every time below is
# the start of an edge, from the end of the cycle's precharge phase.
#
# A read's precharge phase is longer than a write's, because the sense
# amplifier needs SAE low for SENSE_RESET before it fires again: after a
# decision its low latch node takes 1.64 ns at ss, 1.62 V, 125 C to come back
# within 20 mV of vdd.

EDGE              = 20e-12
WRITE_PRECHARGE   = 1.0e-9
READ_PRECHARGE    = 4.0e-9
SENSE_RESET       = 4.0e-9
WRITE_SWITCH      = 50e-12
WRITE_WL          = 100e-12
WRITE_WIDTH       = 500e-12
WRITE_RELEASE     = WRITE_WL + WRITE_WIDTH + EDGE + 50e-12
WRITE_ACCESS      = WRITE_RELEASE + EDGE + 50e-12
READ_WL           = 50e-12
READ_SAE_FALL     = 1.6e-9
READ_ACCESS       = READ_SAE_FALL + EDGE + 60e-12


@dataclass(frozen=True)
class Operation:
    kind:  str      # "write" or "read"
    row:   int
    word:  tuple    # one bit per column; a read expects it
    start: float    # s, start of the precharge phase

    @property
    def precharge(self):
        return WRITE_PRECHARGE if self.kind == "write" else READ_PRECHARGE

    @property
    def access(self):
        """Start of the access phase, s."""
        return self.start + self.precharge

    @property
    def end(self):
        return self.access + (WRITE_ACCESS if self.kind == "write" else READ_ACCESS)


def checkerboard(rows, columns, inverse=False):
    """Words of a checkerboard: bit (r, c) is 1 where r + c is even, or odd for the inverse."""
    return [tuple(int((r + c) % 2 == (1 if inverse else 0)) for c in range(columns)) for r in range(rows)]

# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------
# A step is ("write", row, word) or ("read", row); a read expects the word
# last written to its row.

def checkerboard_steps(rows, columns):
    """Write a checkerboard into every row and read every row, then the same with its inverse."""
    steps = []
    for inverse in (False, True):
        words = checkerboard(rows, columns, inverse)
        steps += [("write", row, word) for row, word in enumerate(words)]
        steps += [("read", row) for row in range(rows)]
    return steps


def read_after_write_steps(rows, columns):
    """Reads one or two cycles after a write that follows a read.

    The first part writes the checkerboard into the first and last rows,
    reads both, writes the inverse into both and reads both. The second
    mixes single writes and reads on rows 0 to 2, with words alternating
    in their columns ("10" is 1 in column 0)."""
    if rows < 3:
        raise ValueError(f"{rows} rows; the reads after writes need 3 or more")
    words, inverse = checkerboard(rows, columns), checkerboard(rows, columns, inverse=True)
    one_zero, zero_one = words[0], inverse[0]
    last = rows - 1
    corners = [("write", 0, words[0]), ("write", last, words[last]), ("read", 0), ("read", last)]
    corners += [("write", 0, inverse[0]), ("write", last, inverse[last]), ("read", 0), ("read", last)]
    single = [("write", 0, one_zero), ("write", 1, zero_one), ("write", 2, one_zero), ("read", 2),
              ("write", 0, zero_one), ("write", 1, one_zero), ("read", 0),
              ("write", 0, one_zero), ("read", 0),
              ("write", 1, zero_one), ("read", 0),
              ("write", 1, one_zero), ("read", 1),
              ("write", 0, zero_one), ("write", 2, zero_one), ("read", 1),
              ("read", 0)]
    return corners + single


def timed(steps, columns):
    """Operations of the steps, back to back from 0 s; a read of a row never written is an error."""
    sequence, stored, start = [], {}, 0.0
    for step in steps:
        kind, row = step[0], step[1]
        if kind == "write":
            word = tuple(step[2])
            if len(word) != columns or set(word) - {0, 1}:
                raise ValueError(f"write of row {row}: {word} is no word of {columns} bits")
            stored[row] = word
        elif kind == "read":
            if row not in stored:
                raise ValueError(f"read of row {row}, which no step has written")
            word = stored[row]
        else:
            raise ValueError(f"step {step}: kind is neither write nor read")
        sequence.append(Operation(kind, row, word, start))
        start = sequence[-1].end
    return sequence


def operations(rows=ROWS, columns=COLUMNS):
    """The bench's sequence: the checkerboard and its inverse, then the reads after writes."""
    return timed(checkerboard_steps(rows, columns) + read_after_write_steps(rows, columns), columns)


def stop_time(sequence):
    return sequence[-1].end


def sense_reset(sequence):
    """Shortest time with SAE low before a read fires it, s."""
    shortest, fall = float("inf"), 0.0
    for operation in sequence:
        if operation.kind == "read":
            shortest = min(shortest, operation.access + READ_WL - fall)
            fall = operation.access + READ_SAE_FALL + EDGE
    return shortest


def expected_reads(sequence):
    """The word each read should return, in the order of the reads."""
    return [operation.word for operation in sequence if operation.kind == "read"]


def read_windows(sequence):
    """(start, end) in s of the access phase of each read, in the order of the reads."""
    return [(operation.access, operation.end) for operation in sequence if operation.kind == "read"]

# -----------------------------------------------------------------------------
# Source waveforms
# -----------------------------------------------------------------------------
# Each waveform is a list of (time, level) points. A time is a number in s or
# a string, an expression that adds the bench parameter t_wl_sae; a level is
# "vdd", "0" or "1" (a switch control, in volts).

def seconds(value):
    """A time in ps as ngspice reads it, to 1 fs."""
    return f"{value * 1e12:.3f}".rstrip("0").rstrip(".") + "p"


def delayed(value):
    return f"{{{seconds(value)} + t_wl_sae}}"


def word_line(sequence, row):
    points = [(0.0, "0")]
    for operation in sequence:
        if operation.row != row:
            continue
        if operation.kind == "write":
            rise = operation.access + WRITE_WL
            fall = rise + EDGE + WRITE_WIDTH
            points += [(rise, "0"), (rise + EDGE, "vdd"), (fall, "vdd"), (fall + EDGE, "0")]
        else:
            rise = operation.access + READ_WL
            points += [(rise, "0"), (rise + EDGE, "vdd"), (delayed(rise), "vdd"), (delayed(rise + EDGE), "0")]
    return points


def sense_enable(sequence):
    points = [(0.0, "0")]
    for operation in sequence:
        if operation.kind != "read":
            continue
        rise = operation.access + READ_WL
        fall = operation.access + READ_SAE_FALL
        points += [(delayed(rise), "0"), (delayed(rise + EDGE), "vdd"), (fall, "vdd"), (fall + EDGE, "0")]
    return points


def precharge(sequence):
    """PRE_B, low from the start of each cycle to the end of its precharge phase."""
    points = [(0.0, "0")]
    for operation in sequence:
        if operation.start > 0:
            points += [(operation.start, "vdd"), (operation.start + EDGE, "0")]
        rise = operation.access - EDGE
        points += [(rise, "0"), (rise + EDGE, "vdd")]
    return points


def write_switch(sequence, column, line):
    """Control of the switch that pulls line ("bl" or "blb") of a column low: BL for a 0, BLB for a 1."""
    pulled = 0 if line == "bl" else 1
    points = [(0.0, "0")]
    for operation in sequence:
        if operation.kind != "write" or operation.word[column] != pulled:
            continue
        close = operation.access + WRITE_SWITCH
        release = operation.access + WRITE_RELEASE
        points += [(close, "0"), (close + EDGE, "1"), (release, "1"), (release + EDGE, "0")]
    return points


def pwl(points):
    """An ngspice pwl() source value; vdd is the bench parameter."""
    words = []
    for time, level in points:
        words.append(seconds(time) if isinstance(time, float) else time)
        words.append({"vdd": "{vdd}", "0": "0", "1": "1"}[level])
    return f"pwl({' '.join(words)})"
