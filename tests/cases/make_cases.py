# =============================================================================
# make_cases.py : generates the butterfly and write-ramp case files
# =============================================================================

import sys
from pathlib import Path

import numpy as np

VDD   = 1.8
SWEEP = np.arange(-0.05, VDD + 0.05 + 1e-9, 0.002)
EDGE  = 1e-5

# -----------------------------------------------------------------------------
# Transfer curves
# -----------------------------------------------------------------------------

def transfer(knots):
    """Rows (input, output) of a piecewise-linear curve over the bench's sweep."""
    inputs = np.union1d(SWEEP, [x for x, _ in knots])
    return np.column_stack([inputs, np.interp(inputs, *zip(*knots))])


def staircase(levels, thresholds):
    """Inverter stepping from level to level, each step 2 * EDGE wide."""
    knots = [(SWEEP[0], levels[0])]
    for i, threshold in enumerate(thresholds):
        knots += [(threshold - EDGE, levels[i]), (threshold + EDGE, levels[i + 1])]
    knots.append((SWEEP[-1], levels[-1]))
    return transfer(knots)


def linear(gain):
    """Inverter of constant gain through (vdd/2, vdd/2)."""
    middle = VDD / 2
    return transfer([(x, middle - gain * (x - middle)) for x in (SWEEP[0], SWEEP[-1])])


def clipped(gain):
    """Inverter of gain k between flat rails, centred on vdd/2."""
    middle = VDD / 2
    return transfer([(SWEEP[0], VDD), (middle - middle / gain, VDD),
                     (middle + middle / gain, 0.0), (SWEEP[-1], 0.0)])


def simple(threshold):
    return staircase([VDD, 0.0], [threshold])

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
# Each butterfly is (Q-forced inverter, QB-forced inverter). The stepped
# butterflies have rectangular eyes, so each lobe is the eye's shorter side.

BUTTERFLIES = {
    "one_crossing":   (linear(0.5),  linear(0.5)),
    "three_crossing": (clipped(4.0), clipped(4.0)),
    "five_crossing":  (staircase([VDD, VDD / 2, 0.0], [0.87, 0.95]),
                       staircase([VDD, VDD / 2, 0.0], [0.85, 0.93])),
    "q_low_smaller":  (simple(0.9), simple(1.3)),
    "q_high_smaller": (simple(0.9), simple(0.5)),
    "snm_201":        (simple(0.9), simple(VDD - 0.201)),
    "snm_199":        (simple(0.9), simple(VDD - 0.199)),
    "snm_61":         (simple(0.9), simple(VDD - 0.061)),
    "snm_59":         (simple(0.9), simple(VDD - 0.059)),
}

WRITE_TRIPS = {
    "write_201": 0.201,
    "write_199": 0.199,
}

# Read current of the bench's QB-low side, in A
READ_CURRENT = 1.234e-4

# N-curves as (V(Q), current into Q) knots: stable point A, metastable
# point B and stable point C where the current crosses zero
NCURVES = {
    "ncurve_known":       [(-0.05, -100e-6), (0.2, 0.0), (0.6, 200e-6), (0.8, 0.0), (1.3, -20e-6), (1.8, 0.0),
                           (1.85, 10e-6)],
    "ncurve_wti_larger":  [(-0.05, -100e-6), (0.2, 0.0), (0.6, 30e-6), (0.8, 0.0), (1.3, -80e-6), (1.8, 0.0),
                           (1.85, 10e-6)],
    "ncurve_one":         [(-0.05, -100e-6), (0.2, 0.0), (1.85, 300e-6)],
    "ncurve_five":        [(-0.05, -100e-6), (0.2, 0.0), (0.4, 50e-6), (0.5, 0.0), (0.6, -10e-6), (0.7, 0.0),
                           (0.75, 20e-6), (0.8, 0.0), (1.3, -20e-6), (1.8, 0.0), (1.85, 10e-6)],
}

# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def wrdata(path, scale, *vectors):
    """Write vectors against one scale as ngspice's wrdata does."""
    with open(path, "w") as out:
        for i, x in enumerate(scale):
            out.write("".join(f"{x: .8e} {vector[i]: .8e} " for vector in vectors) + "\n")


def ramp():
    """The bench's BL ramp, 0.1 ns steps."""
    time = np.linspace(0.0, 220e-9, 2201)
    bitline = np.interp(time, [0.0, 10e-9, 210e-9], [VDD, VDD, 0.0])
    return time, bitline


def falling(bitline, trip):
    """Node falling steeply through vdd/2 at BL = trip."""
    return np.clip(VDD / 2 + 100.0 * (bitline - trip), 0.0, VDD)


def write_ramp(path, trip):
    time, bitline = ramp()
    wrdata(path, time, bitline, falling(bitline, trip), np.full_like(time, VDD))


def write_cases(folder):
    folder = Path(folder)
    for name, (q_forced, qb_forced) in BUTTERFLIES.items():
        wrdata(folder / f"{name}_q.txt", q_forced[:, 0], q_forced[:, 1])
        wrdata(folder / f"{name}_qb.txt", qb_forced[:, 0], qb_forced[:, 1])
    for name, trip in WRITE_TRIPS.items():
        write_ramp(folder / f"{name}.txt", trip)
    for name, knots in NCURVES.items():
        voltage, current = zip(*knots)
        wrdata(folder / f"{name}.txt", SWEEP, np.interp(SWEEP, voltage, current))
    time, _ = ramp()
    wrdata(folder / "read_current.txt", time, np.full_like(time, READ_CURRENT))


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
