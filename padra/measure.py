# =============================================================================
# measure.py : bench measurements read from ngspice data files
# =============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from padra import pattern


class MeasureError(Exception):
    pass


class NoValue(MeasureError):
    """The bench's data are whole, but the circuit gave no figure (a wrong or no decision)."""


class Figures(dict):
    """Figures of one run, with the reason for each figure that has no value in missing."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.missing = {}


# -----------------------------------------------------------------------------
# Data files
# -----------------------------------------------------------------------------

def read_columns(path, columns):
    """Read a wrdata file of (scale, value) pairs into an array of columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: data file missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line: {line.strip()!r}")
        if len(values) != 2 * columns:
            raise MeasureError(f"{path}:{number}: expected {2 * columns} numbers, found {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than 3 points")
    data = np.array(rows)
    return np.column_stack([data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)])


# -----------------------------------------------------------------------------
# Butterfly
# -----------------------------------------------------------------------------

def crossings(difference):
    """Indices i where the difference changes sign between i and i + 1, or is zero at i."""
    sign = np.sign(difference)
    found = []
    for i in range(len(sign) - 1):
        if sign[i] == 0:
            if not found or found[-1] != i:
                found.append(i)
        elif sign[i] * sign[i + 1] < 0:
            found.append(i)
    if sign[-1] == 0:
        found.append(len(sign) - 1)
    return found


def butterfly_snm(q_forced, qb_forced, points=4001):
    """Static noise margin of a butterfly, in volts.

    q_forced:  rows (Q, QB) with Q forced and QB the response.
    qb_forced: rows (QB, Q) with QB forced and Q the response.
    Returns (snm, lobe_q_low, lobe_q_high, crossing count).
    """
    q_forced = np.asarray(q_forced, dtype=float)
    qb_forced = np.asarray(qb_forced, dtype=float)
    for name, curve in (("Q-forced", q_forced), ("QB-forced", qb_forced)):
        if curve.ndim != 2 or curve.shape[1] != 2 or len(curve) < 3:
            raise MeasureError(f"{name} curve: expected rows of two values")
        if not np.all(np.isfinite(curve)):
            raise MeasureError(f"{name} curve: value not finite")

    # Rotate by 45 degrees: u runs along Q - QB, v along Q + QB
    xa, ya = q_forced[:, 0], q_forced[:, 1]
    yb, xb = qb_forced[:, 0], qb_forced[:, 1]
    ua, va = (xa - ya) / math.sqrt(2), (xa + ya) / math.sqrt(2)
    ub, vb = (xb - yb) / math.sqrt(2), (xb + yb) / math.sqrt(2)

    # Each curve must run one way along the diagonal in its own sweep order
    for name, u_curve in (("Q-forced", ua), ("QB-forced", ub)):
        step = np.diff(u_curve)
        if not (np.all(step > 0) or np.all(step < 0)):
            raise MeasureError(f"{name} curve folds back along the diagonal")
    order = np.argsort(ub)
    ub, vb = ub[order], vb[order]
    order = np.argsort(ua)
    ua, va = ua[order], va[order]

    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise MeasureError("butterfly curves do not overlap")
    u = np.linspace(low, high, points)
    difference = np.interp(u, ua, va) - np.interp(u, ub, vb)

    found = crossings(difference)
    if not found:
        raise MeasureError("butterfly curves do not cross")
    if len(found) == 1:
        return 0.0, 0.0, 0.0, 1
    if len(found) % 2 == 0:
        raise MeasureError(f"butterfly has an even number of crossings ({len(found)})")

    # Each lobe is the eye between an outer crossing and the next one
    first, second = found[0], found[1]
    last, before = found[-1], found[-2]
    lobe_q_low = np.max(np.abs(difference[first:second + 1])) / math.sqrt(2)
    lobe_q_high = np.max(np.abs(difference[before:last + 1])) / math.sqrt(2)
    return min(lobe_q_low, lobe_q_high), lobe_q_low, lobe_q_high, len(found)


# -----------------------------------------------------------------------------
# Write trip
# -----------------------------------------------------------------------------

def write_trip(time, bitline, node, supply):
    """Bit-line voltage at the first fall of the stored high node through supply / 2."""
    time = np.asarray(time, dtype=float)
    bitline = np.asarray(bitline, dtype=float)
    node = np.asarray(node, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if not (len(time) == len(bitline) == len(node) == len(supply)) or len(time) < 3:
        raise MeasureError("write trip: traces of unequal or short length")
    half = supply / 2
    if node[0] <= half[0]:
        raise MeasureError("write trip: the cell does not start with its node high")
    above = node > half
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise MeasureError("write trip: the node never falls through vdd/2")
    i = falls[0]
    fraction = (node[i] - half[i]) / (node[i] - node[i + 1] - half[i] + half[i + 1])
    return float(bitline[i] + fraction * (bitline[i + 1] - bitline[i]))


# -----------------------------------------------------------------------------
# Bit-cell bench
# -----------------------------------------------------------------------------

def ncurve(voltage, current):
    """SVNM (V), SINM (A), WTV (V) and WTI (A, a magnitude) of an N-curve.

    current is the current into Q while Q is swept up through V(Q). It must
    cross zero at the stable point A (rising), the metastable point B
    (falling) and the other stable point C (rising). A third stable state
    between them adds a falling and a rising crossing; as with the
    butterflies, each figure is then taken next to its own stable point,
    from A to the first crossing and from the last crossing but one to C.
    """
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    if len(voltage) != len(current) or len(voltage) < 3:
        raise MeasureError("N-curve: traces of unequal or short length")
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("N-curve: V(Q) does not rise")
    found = level_crossings(voltage, current, 0.0)
    directions = [rising for _, rising in found]
    if len(found) < 3 or len(found) % 2 == 0 or directions != [k % 2 == 0 for k in range(len(found))]:
        raise MeasureError(f"N-curve: {len(found)} zero crossings, an odd count of three or more "
                           "alternating from rising needed")
    a, b = found[0][0], found[1][0]
    last_b, c = found[-2][0], found[-1][0]
    first = (voltage >= a) & (voltage <= b)
    second = (voltage >= last_b) & (voltage <= c)
    if not first.any() or not second.any():
        raise MeasureError("N-curve: no point between its zero crossings")
    return b - a, float(current[first].max()), c - last_b, float(-current[second].min())


def bitcell(folder):
    """Figures of the bit-cell bench from the data files in folder.

    Each SNM comes with its two lobes: {mode}_snm_q_mv is the lobe of the
    state that holds Q high, {mode}_snm_qb_mv the lobe that holds QB high.
    """
    folder = Path(folder)
    figures = {}
    for mode in ("hold", "read"):
        q_forced = read_columns(folder / f"{mode}_q.txt", 1)
        qb_forced = read_columns(folder / f"{mode}_qb.txt", 1)
        snm, lobe_q_low, lobe_q_high, _ = butterfly_snm(q_forced, qb_forced)
        figures[f"{mode}_snm_mv"] = 1000 * snm
        figures[f"{mode}_snm_q_mv"] = 1000 * lobe_q_high
        figures[f"{mode}_snm_qb_mv"] = 1000 * lobe_q_low
    write = read_columns(folder / "write.txt", 3)
    figures["write_margin_mv"] = 1000 * write_trip(write[:, 0], write[:, 1], write[:, 2], write[:, 3])
    current = read_columns(folder / "read.txt", 1)
    figures["read_ua"] = 1e6 * read_current(current[:, 0], current[:, 1])
    curve = read_columns(folder / "ncurve.txt", 1)
    svnm, sinm, wtv, wti = ncurve(curve[:, 0], curve[:, 1])
    figures.update(svnm_mv=1000 * svnm, sinm_ua=1e6 * sinm, wtv_mv=1000 * wtv, wti_ua=1e6 * wti)
    return figures


# -----------------------------------------------------------------------------
# Read current
# -----------------------------------------------------------------------------
# The write transient holds WL and BLB at vdd for 10 ns before the BL ramp, so
# the QB-low side reads; its current is taken once settled.

READ_AT      = 9e-9
SETTLED_FROM = 8e-9
SETTLED      = 0.01


def read_current(time, current):
    """Read current in amperes at READ_AT, refused unless settled and positive."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if len(time) != len(current) or len(time) < 3 or time[-1] < READ_AT:
        raise MeasureError("read current: trace too short")
    value = float(np.interp(READ_AT, time, current))
    earlier = float(np.interp(SETTLED_FROM, time, current))
    if not value > 0:
        raise MeasureError(f"read current: {value:.4g} A is not positive")
    if abs(value - earlier) > SETTLED * value:
        raise MeasureError(f"read current: {earlier:.4g} A at 8 ns and {value:.4g} A at 9 ns, not settled")
    return value

# -----------------------------------------------------------------------------
# Sense amplifier offset
# -----------------------------------------------------------------------------

RESOLVED_FRACTION = 0.9
OFFSET_RESOLUTION = 0.0005


def read_offset_log(path):
    """Read the bisection log: a range line, then one line per step."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: offset log missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: offset log empty")
    header = lines[0]
    if len(header) != 7 or [header[0], header[3], header[5]] != ["range", "steps", "vdd"]:
        raise MeasureError(f"{path}:1: unparsed range line: {' '.join(header)!r}")
    try:
        low, high = float(header[1]), float(header[2])
        count = int(header[4])
        supply = float(header[6])
    except ValueError:
        raise MeasureError(f"{path}:1: unparsed range line: {' '.join(header)!r}")
    steps = []
    for number, words in enumerate(lines[1:], 2):
        try:
            if len(words) != 4:
                raise ValueError
            index = int(words[0])
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed step line: {' '.join(words)!r}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        if index != len(steps):
            raise MeasureError(f"{path}:{number}: step {index} out of order")
        steps.append(values)
    if len(steps) != count:
        raise MeasureError(f"{path}: {len(steps)} steps logged, {count} expected")
    return low, high, supply, steps


def bisect_offset(low, high, supply, steps, resolution=OFFSET_RESOLUTION):
    """Decision boundary of BL minus BLB, in volts, replayed from the logged steps.

    Each step is (input, OUT, OUTB) at the end of its transient. OUT high means
    that the input lay above the boundary.
    """
    if not high > low:
        raise MeasureError(f"offset search range {low} to {high} is empty")
    if not supply > 0:
        raise MeasureError(f"offset search supply {supply} is not positive")
    lower, upper = low, high
    tolerance = 1e-6 + 1e-5 * (high - low)
    for index, (value, out, outb) in enumerate(steps):
        middle = (lower + upper) / 2
        if abs(value - middle) > tolerance:
            raise MeasureError(f"offset step {index}: input {value} is not the midpoint {middle}")
        if max(out, outb) < RESOLVED_FRACTION * supply or min(out, outb) > (1 - RESOLVED_FRACTION) * supply:
            raise NoValue(f"offset step {index}: outputs {out} and {outb} are not resolved")
        if out > outb:
            upper = middle
        else:
            lower = middle
    if upper - lower > resolution * (1 + 1e-9):
        raise MeasureError(f"offset search ends {1000 * (upper - lower):.3f} mV wide, "
                           f"more than {1000 * resolution:.3f} mV")
    if lower == low or upper == high:
        raise NoValue(f"offset lies outside the search range {1000 * low:g} to {1000 * high:g} mV")
    return (lower + upper) / 2


# -----------------------------------------------------------------------------
# Sense amplifier delay
# -----------------------------------------------------------------------------

def level_crossings(time, trace, level):
    """(time, rising) of each pass of trace through level, time interpolated."""
    above = trace > level
    found = []
    for i in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = (level - trace[i]) / (trace[i + 1] - trace[i])
        found.append((time[i] + fraction * (time[i + 1] - time[i]), bool(above[i + 1])))
    return found


def resolution_time(time, enable, out, outb, supply, expected):
    """Time from SAE at 50 % to the last vdd/2 crossing of either output, in seconds.

    expected names the output that the input should raise ("out" or "outb").
    A decision that ends otherwise, or an output that never crosses after SAE,
    leaves no time and raises NoValue; traces that cannot be read raise
    MeasureError.
    """
    time, enable, out, outb, supply = (np.asarray(trace, dtype=float)
                                       for trace in (time, enable, out, outb, supply))
    if not (len(time) == len(enable) == len(out) == len(outb) == len(supply)) or len(time) < 3:
        raise MeasureError("delay: traces of unequal or short length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("delay: time runs backwards")
    if expected not in ("out", "outb"):
        raise MeasureError(f"delay: unknown expected output {expected!r}")
    vdd = float(supply[-1])
    half = vdd / 2
    rising = [moment for moment, up in level_crossings(time, enable, half) if up]
    if not rising:
        raise MeasureError("delay: SAE never rises through vdd/2")
    start = rising[0]
    high, low = (out, outb) if expected == "out" else (outb, out)
    if high[-1] < RESOLVED_FRACTION * vdd or low[-1] > (1 - RESOLVED_FRACTION) * vdd:
        raise NoValue(f"delay: {expected} is not high with the other output low at the end")
    if not any(moment > start for moment, _ in level_crossings(time, high, half)):
        raise NoValue(f"delay: {expected} does not cross vdd/2 after SAE")
    last = max(moment for trace in (out, outb) for moment, _ in level_crossings(time, trace, half))
    return last - start


# -----------------------------------------------------------------------------
# Sense bench
# -----------------------------------------------------------------------------

def sense(folder):
    """Figures of the sense bench from the files in folder.

    resolution_ns is the slower of the two polarities, resolution_bl_ns
    (BL above BLB) and resolution_blb_ns, which are printed beside it. A
    figure that the amplifier gives no value for (NoValue) is left out and
    its reason kept in the result's missing; a missing or garbled file raises.
    """
    folder = Path(folder)
    figures = Figures()
    low, high, supply, steps = read_offset_log(folder / "sense_offset.txt")
    try:
        figures["offset_mv"] = 1000 * bisect_offset(low, high, supply, steps)
    except NoValue as error:
        figures.missing["offset_mv"] = str(error)
    delays = {}
    for name, expected in (("bl", "out"), ("blb", "outb")):
        data = read_columns(folder / f"sense_delay_{name}.txt", 4)
        try:
            delays[f"resolution_{name}_ns"] = 1e9 * resolution_time(data[:, 0], data[:, 1], data[:, 2], data[:, 3],
                                                                    data[:, 4], expected)
        except NoValue as error:
            figures.missing[f"resolution_{name}_ns"] = str(error)
    if len(delays) == 2:
        figures["resolution_ns"] = max(delays.values())
    else:
        figures.missing["resolution_ns"] = "a polarity has no resolution time"
    figures.update(delays)
    return figures


# -----------------------------------------------------------------------------
# Bit-line swing
# -----------------------------------------------------------------------------

PRECHARGED_FRACTION = 0.95


def bitline_swing(time, bl, blb, enable, supply, reads):
    """Bit-line swing in volts at SAE's first rise through vdd/2.

    reads names the line that the read pulls down ("bl" or "blb"); the swing is
    the other line minus it, so a read that goes the wrong way is negative.
    """
    time, bl, blb, enable, supply = (np.asarray(trace, dtype=float) for trace in (time, bl, blb, enable, supply))
    if not (len(time) == len(bl) == len(blb) == len(enable) == len(supply)) or len(time) < 3:
        raise MeasureError("swing: traces of unequal or short length")
    if reads not in ("bl", "blb"):
        raise MeasureError(f"swing: reading line {reads!r} is neither bl nor blb")
    vdd = supply[-1]
    if min(bl[0], blb[0]) < PRECHARGED_FRACTION * vdd:
        raise MeasureError(f"swing: bit lines start at {bl[0]:.3f} and {blb[0]:.3f} V, not precharged to {vdd:.3f} V")
    rising = [moment for moment, up in level_crossings(time, enable, vdd / 2) if up]
    if not rising:
        raise MeasureError("swing: SAE never rises through vdd/2")
    moment = rising[0]
    at_bl, at_blb = np.interp(moment, time, bl), np.interp(moment, time, blb)
    return at_blb - at_bl if reads == "bl" else at_bl - at_blb


def bitline_low(time, line, enable, supply):
    """Lowest voltage of line from SAE's first rise through vdd/2 to the end of the run."""
    time, line, enable, supply = (np.asarray(trace, dtype=float) for trace in (time, line, enable, supply))
    if not (len(time) == len(line) == len(enable) == len(supply)) or len(time) < 3:
        raise MeasureError("bit-line low: traces of unequal or short length")
    rising = [moment for moment, up in level_crossings(time, enable, supply[-1] / 2) if up]
    if not rising:
        raise MeasureError("bit-line low: SAE never rises through vdd/2")
    # a detected rise always has a sample after it
    after = time > rising[0]
    return float(min(np.interp(rising[0], time, line), line[after].min()))


def bitline(folder):
    """Figures of the bit-line bench from the files in folder; cell 0 reads onto BL.

    high_low_mv is the lowest that BLB, the line the read leaves high, falls to
    after SAE rises, where the input pair's kick shows.
    """
    data = read_columns(Path(folder) / "bitline.txt", 4)
    return {"swing_mv": 1000 * bitline_swing(data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4], "bl"),
            "high_low_mv": 1000 * bitline_low(data[:, 0], data[:, 2], data[:, 3], data[:, 4])}


# -----------------------------------------------------------------------------
# Array pattern
# -----------------------------------------------------------------------------

def falling_crossings(time, trace, level):
    return [moment for moment, up in level_crossings(time, trace, level) if not up]


def read_bit(out, outb, supply):
    """1 or 0 for a resolved pair of outputs, None for an undecided or unresolved one."""
    high, low = RESOLVED_FRACTION * supply, (1 - RESOLVED_FRACTION) * supply
    if out >= high and outb <= low:
        return 1
    if outb >= high and out <= low:
        return 0
    return None


def pattern_reads(time, enable, outputs, supply, expected, windows=None):
    """The word read by each read, with OUT and OUTB of every column sampled as SAE falls.

    outputs is a list of (OUT, OUTB) traces, one pair per column; expected
    is the word of each read in order. A sample is taken where SAE falls
    through 90 % of vdd, and a bit whose output pair is not resolved there
    is None. A count of samples other than the count of reads is an error,
    and so is a sample outside its read's (start, end) in windows, if given.
    """
    time, enable, supply = (np.asarray(trace, dtype=float) for trace in (time, enable, supply))
    outputs = [tuple(np.asarray(trace, dtype=float) for trace in pair) for pair in outputs]
    traces = [enable, supply] + [trace for pair in outputs for trace in pair]
    if len(time) < 3 or any(len(trace) != len(time) for trace in traces):
        raise MeasureError("pattern: traces of unequal or short length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("pattern: time does not rise")
    if not expected:
        raise MeasureError("pattern: no read expected")
    if any(len(word) != len(outputs) for word in expected):
        raise MeasureError(f"pattern: expected words do not have {len(outputs)} bits")
    vdd = float(supply[-1])
    samples = falling_crossings(time, enable, RESOLVED_FRACTION * vdd)
    if len(samples) != len(expected):
        raise MeasureError(f"pattern: {len(samples)} SAE samples for {len(expected)} reads")
    if windows is not None:
        if len(windows) != len(expected):
            raise MeasureError(f"pattern: {len(windows)} read windows for {len(expected)} reads")
        for index, (moment, (start, end)) in enumerate(zip(samples, windows)):
            if not start <= moment <= end:
                raise MeasureError(f"pattern: sample {index} at {moment:.4e} s lies outside its read, "
                                   f"{start:.4e} to {end:.4e} s")
    words = []
    for moment in samples:
        level = float(np.interp(moment, time, supply))
        words.append(tuple(read_bit(float(np.interp(moment, time, out)), float(np.interp(moment, time, outb)),
                                    level) for out, outb in outputs))
    return words


def pattern_errors(time, enable, outputs, supply, expected, windows=None):
    """Bits read wrong, an undecided or unresolved output pair counting as wrong (pattern_reads)."""
    words = pattern_reads(time, enable, outputs, supply, expected, windows)
    return sum(int(read != bit) for word, wanted in zip(words, expected) for read, bit in zip(word, wanted))


def precharge_levels(time, precharge_bar, lines, supply, windows=None):
    """Largest distance of a bit line from vdd, and largest BL-BLB difference, in volts.

    Both are taken as each precharge phase ends, where PRE_B starts to rise
    through 10 % of vdd. lines is a list of (BL, BLB) traces, one pair per
    column. With windows, a list of (start, end), only the phases that end
    inside one of them count.
    """
    time, precharge_bar, supply = (np.asarray(trace, dtype=float) for trace in (time, precharge_bar, supply))
    vdd = float(supply[-1])
    ends = [moment for moment, up in level_crossings(time, precharge_bar, (1 - RESOLVED_FRACTION) * vdd) if up]
    if windows is not None:
        ends = [moment for moment in ends if any(start <= moment <= end for start, end in windows)]
    if not ends:
        raise MeasureError("pattern: PRE_B never rises" if windows is None
                           else "pattern: no precharge phase ends inside the given windows")
    distance, difference = 0.0, 0.0
    for moment in ends:
        level = float(np.interp(moment, time, supply))
        for bl, blb in lines:
            at_bl, at_blb = float(np.interp(moment, time, bl)), float(np.interp(moment, time, blb))
            distance = max(distance, abs(at_bl - level), abs(at_blb - level))
            difference = max(difference, abs(at_bl - at_blb))
    return distance, difference


def pattern_bench(folder, expected=None):
    """Figures of the pattern bench from pattern.txt in folder.

    expected defaults to the reads of padra.pattern.operations(), and then
    read_precharge_mv and read_equalise_mv repeat the precharge figures over
    the phases that precede a read. The file holds SAE, PRE_B, OUT and OUTB
    of each column, BL and BLB of each column, and VDD.
    """
    columns = pattern.COLUMNS
    windows = sequence = None
    if expected is None:
        sequence = pattern.operations()
        expected, windows = pattern.expected_reads(sequence), pattern.read_windows(sequence)
    data = read_columns(Path(folder) / "pattern.txt", 3 + 4 * columns)
    time, enable, precharge_bar, supply = data[:, 0], data[:, 1], data[:, 2], data[:, -1]
    outputs = [(data[:, 3 + 2 * c], data[:, 4 + 2 * c]) for c in range(columns)]
    lines = [(data[:, 3 + 2 * columns + 2 * c], data[:, 4 + 2 * columns + 2 * c]) for c in range(columns)]
    distance, difference = precharge_levels(time, precharge_bar, lines, supply)
    figures = {"errors": pattern_errors(time, enable, outputs, supply, expected, windows),
               "reads": len(expected) * columns,
               "precharge_mv": 1000 * distance,
               "equalise_mv": 1000 * difference}
    if sequence is not None:
        phases = [(operation.start, operation.access) for operation in sequence if operation.kind == "read"]
        distance, difference = precharge_levels(time, precharge_bar, lines, supply, phases)
        figures.update(read_precharge_mv=1000 * distance, read_equalise_mv=1000 * difference)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"bitcell": bitcell, "sense": sense, "bitline": bitline, "pattern": pattern_bench}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m padra.measure bitcell|sense|bitline|pattern", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = benches[argv[0]](folder)
    except MeasureError as error:
        print(f"padra.measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    for name, reason in getattr(figures, "missing", {}).items():
        print(f"padra.measure: no {name}: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
