# =============================================================================
# make_sense_cases.py : generates the sense-bench case files
# =============================================================================

import sys
from pathlib import Path

import numpy as np

VDD    = 1.8
LOW    = -1.024
HIGH   = 1.024
STEPS  = 12
ENABLE = 2e-9
EDGE   = 20e-12

# -----------------------------------------------------------------------------
# Offset logs
# -----------------------------------------------------------------------------
# A comparator whose decision boundary sits at a known input, searched as the
# bench searches it. Final midpoints are odd multiples of 0.25 mV.

def offset_log(boundary, resolved=(VDD, 1.2e-6)):
    lines = [f"range {LOW:g} {HIGH:g} steps {STEPS} vdd {VDD:g}"]
    lower, upper = LOW, HIGH
    for k in range(STEPS):
        middle = (lower + upper) / 2
        out, outb = resolved if middle > boundary else resolved[::-1]
        lines.append(f"{k} {middle:g} {out:g} {outb:g}")
        if middle > boundary:
            upper = middle
        else:
            lower = middle
    return lines


OFFSETS = {
    "offset_plus_29_75":  0.0299,
    "offset_plus_30_25":  0.0301,
    "offset_minus_29_75": -0.0299,
    "offset_minus_30_25": -0.0301,
    "offset_plus_434_25": 0.4341,
    "offset_beyond":      1.200,
}

# -----------------------------------------------------------------------------
# Delay traces
# -----------------------------------------------------------------------------

TIME = np.linspace(0.0, 6e-9, 1201)


def edge(start, rise, low=0.0, high=VDD):
    """Linear edge from low to high starting at start over rise."""
    return low + (high - low) * np.clip((TIME - start) / rise, 0.0, 1.0)


def enable():
    return edge(ENABLE - EDGE / 2, EDGE)


def resolving(delay):
    """Output crossing vdd/2 at ENABLE + delay, 40 ps edge."""
    return edge(ENABLE + delay - 20e-12, 40e-12)


def glitch(start, stop):
    """Output rising through vdd/2 at start and falling back through it at stop."""
    return np.clip(edge(start - 20e-12, 40e-12) - edge(stop - 20e-12, 40e-12, 0.0, VDD), 0.0, VDD)


DELAYS = {
    "delay_0_99_out":     (enable(), resolving(0.99e-9), np.zeros_like(TIME)),
    "delay_1_01_out":     (enable(), resolving(1.01e-9), np.zeros_like(TIME)),
    "delay_0_20_out":     (enable(), resolving(0.20e-9), np.zeros_like(TIME)),
    "delay_0_30_outb":    (enable(), np.zeros_like(TIME), resolving(0.30e-9)),
    "delay_0_60_outb":    (enable(), np.zeros_like(TIME), resolving(0.60e-9)),
    "delay_glitch_out":   (enable(), resolving(0.30e-9), glitch(ENABLE + 0.20e-9, ENABLE + 0.50e-9)),
    "delay_reversed_out": (enable(), np.zeros_like(TIME), resolving(0.30e-9)),
    "delay_no_enable":    (np.zeros_like(TIME), resolving(0.30e-9), np.zeros_like(TIME)),
    "delay_early_out":    (enable(), edge(0.5e-9, 40e-12), np.zeros_like(TIME)),
}

# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def wrdata(path, scale, *vectors):
    """Write vectors against one scale as ngspice's wrdata does."""
    with open(path, "w") as out:
        for i, x in enumerate(scale):
            out.write("".join(f"{x: .8e} {vector[i]: .8e} " for vector in vectors) + "\n")


def write_cases(folder):
    folder = Path(folder)
    for name, boundary in OFFSETS.items():
        (folder / f"{name}.txt").write_text("\n".join(offset_log(boundary)) + "\n")
    for name, (sae, out, outb) in DELAYS.items():
        wrdata(folder / f"{name}.txt", TIME, sae, out, outb, np.full_like(TIME, VDD))


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent / "sense")
