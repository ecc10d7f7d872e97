# =============================================================================
# ratios.py : closed-form first cut of the bit cell and sense amplifier
# =============================================================================

import math
from dataclasses import dataclass, replace

import numpy as np

from padra import kit, measure
from padra.characterise import Summary, worst_corner


class RatioError(Exception):
    pass


class RowMiss(RatioError):
    """A row that a search cannot meet within its bound, with the figures of the closest sizes."""

    def __init__(self, row, summaries, sizes, bound):
        margin, self.corner = guarded_margin(row, summaries)
        self.row, self.summary, self.sizes, self.bound = row, summaries[self.corner], sizes, bound
        self.shortfall = -margin
        super().__init__(f"{row.name} not met with {sizes}, stopped at the bound of {bound}")


# Proposals clear each binding row by this many sigmas of the figure
GUARD_SIGMAS = 1.5

# Threshold step of the numeric sensitivities, in volts
SENSITIVITY_STEP = 0.005

# Points of an analytic transfer curve, swept past both rails as the bench
# does, so that a stable point on a flat end of a curve is still a crossing
CURVE_POINTS = 191
SWEEP_BEYOND = 0.05
TRIP_POINTS  = 1801

# Steps of a bisection, enough for microvolts over a few volts
BISECTION_STEPS = 40

# Rounds of the read and write searches, which pull against each other
SIZING_ROUNDS = 4

# Widths and lengths tried by the searches, in um
WIDEST  = 2.00
LONGEST = 1.00

# -----------------------------------------------------------------------------
# Device sizes
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Size:
    width: float
    length: float


@dataclass(frozen=True)
class CellSizes:
    pull_down: Size
    pass_gate: Size
    pull_up: Size

    def legal(self):
        for kind, size in (("nfet_01v8", self.pull_down), ("nfet_01v8", self.pass_gate),
                           ("pfet_01v8", self.pull_up)):
            kit.check_size(kind, size.width, size.length)
        return self


CELL_DEVICES = (("XPU1", "pfet_01v8", "pull_up"), ("XPU2", "pfet_01v8", "pull_up"),
                ("XPD1", "nfet_01v8", "pull_down"), ("XPD2", "nfet_01v8", "pull_down"),
                ("XPG1", "nfet_01v8", "pass_gate"), ("XPG2", "nfet_01v8", "pass_gate"))


def grid_steps(start, stop):
    """Sizes on the kit's grid from start to stop, in um."""
    count = int(round((stop - start) / kit.GRID))
    return [round(start + k * kit.GRID, 3) for k in range(count + 1)]

# -----------------------------------------------------------------------------
# Analytic bit cell
# -----------------------------------------------------------------------------
# Each device's threshold shift is a key of shifts (XPU1 ... XPG2), in volts,
# with a positive value for a larger threshold magnitude.

def bisect(function, low, high):
    """Root of an increasing function between low and high, element by element, or the nearer end."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float) + np.zeros_like(low)
    low = low + np.zeros_like(high)
    below, above = function(low) >= 0, function(high) <= 0
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        rising = function(middle) > 0
        high = np.where(rising, middle, high)
        low = np.where(rising, low, middle)
    root = (low + high) / 2
    return np.where(below, low, np.where(above, high, root)) if root.ndim else float(
        low if below else high if above else root)


def inverter_output(models, sizes, vdd, vin, side, read, shifts):
    """Output of the inverter of one side (1 drives Q, 2 drives QB) for inputs vin."""
    n, p = models["nfet_01v8"], models["pfet_01v8"]
    pd, pg, pu = sizes.pull_down, sizes.pass_gate, sizes.pull_up
    index = str(side)
    vin = np.asarray(vin, dtype=float)

    def balance(vout):
        sink = n.current(pd.width, pd.length, vin, vout, shifts.get("XPD" + index, 0.0))
        source = p.current(pu.width, pu.length, vdd - vin, vdd - vout, shifts.get("XPU" + index, 0.0))
        if read:
            source = source + n.current(pg.width, pg.length, vdd - vout, vdd - vout, shifts.get("XPG" + index, 0.0))
        return sink - source

    return bisect(balance, np.zeros_like(vin), np.full_like(vin, vdd))


def butterfly(models, sizes, vdd, read, shifts):
    """Both transfer curves as the bench writes them: (forced Q, QB) and (forced QB, Q)."""
    sweep = np.linspace(-SWEEP_BEYOND, vdd + SWEEP_BEYOND, CURVE_POINTS)
    q_forced = np.column_stack([sweep, inverter_output(models, sizes, vdd, sweep, 2, read, shifts)])
    qb_forced = np.column_stack([sweep, inverter_output(models, sizes, vdd, sweep, 1, read, shifts)])
    return q_forced, qb_forced


def lobes(models, sizes, vdd, read, shifts):
    """SNM of the eye next to each stored state, by Seevinck's inscribed square."""
    _, low, high, _ = measure.butterfly_snm(*butterfly(models, sizes, vdd, read, shifts))
    return low, high


def write_trip(models, sizes, vdd, shifts):
    """Bit-line voltage at which the stored high node Q falls to vdd/2 or to QB's trip point."""
    n, p = models["nfet_01v8"], models["pfet_01v8"]
    pg, pu = sizes.pass_gate, sizes.pull_up
    node = max(vdd / 2, trip_point(models, sizes, vdd, 2, shifts))

    # Q held at node by the pull-up against the pass gate to the bit line
    def balance(bitline):
        pull = p.current(pu.width, pu.length, vdd, vdd - node, shifts.get("XPU1", 0.0))
        drain = n.current(pg.width, pg.length, vdd - bitline, node - bitline, shifts.get("XPG1", 0.0))
        return pull - drain

    return bisect(balance, 0.0, node)


def read_disturbance(models, sizes, vdd):
    """Voltage of the low node during a read and the trip point of the other inverter."""
    return float(inverter_output(models, sizes, vdd, vdd, 1, True, {})), trip_point(models, sizes, vdd, 2, {})


def trip_point(models, sizes, vdd, side, shifts):
    """Input at which the hold transfer curve of one side crosses vdd/2."""
    sweep = np.linspace(0.0, vdd, TRIP_POINTS)
    output = inverter_output(models, sizes, vdd, sweep, side, False, shifts)
    return float(np.interp(-vdd / 2, -output, sweep))

# -----------------------------------------------------------------------------
# Figures with mismatch
# -----------------------------------------------------------------------------

def device_sigmas(sizes, laws):
    return {name: laws[kind].sigma(getattr(sizes, role).width, getattr(sizes, role).length)
            for name, kind, role in CELL_DEVICES}


def with_mismatch(figure, sigmas):
    """Nominal figure and its sigma from each device's threshold sensitivity and sigma."""
    nominal = figure({})
    variance = 0.0
    for name, sigma in sigmas.items():
        up, down = figure({name: SENSITIVITY_STEP}), figure({name: -SENSITIVITY_STEP})
        variance += ((up - down) / (2 * SENSITIVITY_STEP) * sigma) ** 2
    return Summary(0, nominal, math.sqrt(variance))


CELL_FIGURES = ("hold_snm_mv", "read_snm_mv", "write_margin_mv")


def bitcell_figures(models, sizes, vdd, laws, names=CELL_FIGURES):
    """Predicted figures of names (hold SNM, read SNM, write margin) in mV, each with its sigma."""
    sigmas = device_sigmas(sizes, laws)
    figures = {}
    for name, read in (("hold_snm_mv", False), ("read_snm_mv", True)):
        # The two eyes are mirror images, so the eye of the Q-low state stands for both
        if name in names:
            figures[name] = with_mismatch(lambda shifts: 1000 * lobes(models, sizes, vdd, read, shifts)[0],
                                          sigmas)
    if "write_margin_mv" in names:
        figures["write_margin_mv"] = with_mismatch(lambda shifts: 1000 * write_trip(models, sizes, vdd, shifts),
                                                   sigmas)
    return figures

# -----------------------------------------------------------------------------
# Bit-cell first cut
# -----------------------------------------------------------------------------

def row_summaries(rows, predictions):
    """{row: {corner: Summary}} of the predicted figures of each row."""
    found = {}
    for row in rows:
        found[row.name] = {corner: Summary(0, figures[row.figure].mean, figures[row.figure].sigma)
                           for corner, figures in predictions.items() if row.figure in figures}
    return found


def guarded_margin(row, summaries):
    """Margin of the row at its worst corner less the guard band, and that corner."""
    corner, margin = worst_corner(row, summaries)
    return margin - GUARD_SIGMAS * summaries[corner].sigma, corner


def least_passing(values, build, passes, missed):
    """The candidate built from the least of the sorted values that passes, by bisection.

    The figure grows with the value, so the passing values form one upper run.
    When even the last candidate fails, the error that missed makes of it is raised.
    """
    last = build(values[-1])
    if not passes(last):
        raise missed(last)
    low, high = -1, len(values) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if passes(build(values[middle])):
            high = middle
        else:
            low = middle
    return build(values[high])


def predict_cell(models_by_corner, corners, sizes, laws, names=CELL_FIGURES):
    return {corner.name: bitcell_figures(models_by_corner[corner.name], sizes, corner.vdd, laws, names)
            for corner in corners}


def cell_text(sizes):
    return ", ".join(f"{label} {size.width:.3f}/{size.length:.3f} um" for label, size in (
        ("pull-downs", sizes.pull_down), ("pass gates", sizes.pass_gate), ("pull-ups", sizes.pull_up)))


def first_cut_cell(rows, corners, models_by_corner, laws, start=None):
    """Smallest pull-down width for read SNM and shortest pull-up for write margin.

    Pass gates and pull-ups start at the least legal width. The pull-down is
    widened for the read row and the pull-up lengthened for the write row,
    in turn, because a longer pull-up lowers the read SNM a little.
    """
    minimum = Size(kit.MIN_WIDTH, kit.MIN_LENGTH)
    sizes = start or CellSizes(minimum, minimum, minimum)
    by_name = {row.name: row for row in rows}
    for needed in ("read_snm", "write_margin", "hold_snm"):
        if needed not in by_name:
            raise RatioError(f"no {needed} row in the specification")
    read, write = by_name["read_snm"], by_name["write_margin"]
    used = [corner for corner in corners if corner.name in set(read.corners) | set(write.corners)]
    found = {}

    # each row's own figure, once for each candidate
    def summaries(row, candidate):
        if (row.name, candidate) not in found:
            predictions = predict_cell(models_by_corner, [c for c in used if c.name in row.corners], candidate,
                                       laws, (row.figure,))
            found[row.name, candidate] = row_summaries([row], predictions)[row.name]
        return found[row.name, candidate]

    def passes(row):
        return lambda candidate: guarded_margin(row, summaries(row, candidate))[0] >= 0

    def missed(row, bound):
        return lambda candidate: RowMiss(row, summaries(row, candidate), cell_text(candidate), bound)

    for _ in range(SIZING_ROUNDS):
        before = sizes
        sizes = least_passing(grid_steps(sizes.pull_down.width, WIDEST),
                              lambda width: replace(sizes, pull_down=Size(width, sizes.pull_down.length)),
                              passes(read), missed(read, f"{WIDEST:.2f} um of pull-down width"))
        sizes = least_passing(grid_steps(sizes.pull_up.length, LONGEST),
                              lambda length: replace(sizes, pull_up=Size(sizes.pull_up.width, length)),
                              passes(write), missed(write, f"{LONGEST:.2f} um of pull-up length"))
        if sizes == before:
            return sizes.legal()
    raise RatioError(f"read and write searches still moving after {SIZING_ROUNDS} rounds")

# -----------------------------------------------------------------------------
# Sense amplifier
# -----------------------------------------------------------------------------
# Finger sizes stay as drawn; the first cut sets the finger counts of the
# input pair and the latch nfets. The bit lines sit near vdd, so the input
# fingers work as switches in series with the latch nfets' sources. A latch
# nfet's threshold step then refers to the input through the input device's
# output conductance over its transconductance, g_ds / g_m, which exceeds 1
# in deep triode. The latch pfets, precharge and tail are left out of the
# offset, and the latch node's junctions out of its capacitance.

@dataclass(frozen=True)
class SenseSizes:
    input_fingers: int
    latch_fingers: int
    pfet_fingers: int
    input: Size = Size(2.00, 0.50)
    latch: Size = Size(4.00, 0.15)
    pfet: Size = Size(1.00, 0.15)
    output_nfet: Size = Size(2.00, 0.15)
    output_pfet: Size = Size(0.42, 0.15)


MOST_FINGERS    = 16
REFERRAL_POINTS = 9
COMMON_MODE  = 0.025
SENSE_INPUT  = 0.050


def derivative(function, value, step=1e-3):
    return (function(value + step) - function(value - step)) / (2 * step)


def latch_level(models, sizes, vdd):
    """Latch nodes' level as regeneration starts, one pfet threshold below vdd."""
    return vdd - models["pfet_01v8"].vt(sizes.pfet.length)


def input_operating_point(models, sizes, vdd, level):
    """Drain voltage of the input fingers with both latch nodes at level."""
    n = models["nfet_01v8"]
    gate = vdd - COMMON_MODE

    def balance(drain):
        through_input = sizes.input_fingers * n.current(sizes.input.width, sizes.input.length, gate, drain)
        through_latch = sizes.latch_fingers * n.current(sizes.latch.width, sizes.latch.length,
                                                        level - drain, level - drain)
        return through_input - through_latch

    return bisect(balance, 0.0, level)


def input_stack(models, sizes, vdd, level):
    """Transconductance and output conductance of all input fingers, and transconductance of all
    latch nfets, with the latch nodes at level, in S."""
    n = models["nfet_01v8"]
    gate, drain = vdd - COMMON_MODE, input_operating_point(models, sizes, vdd, level)
    inputs = lambda vgs, vds: sizes.input_fingers * n.current(sizes.input.width, sizes.input.length, vgs, vds)
    latches = lambda vgs: sizes.latch_fingers * n.current(sizes.latch.width, sizes.latch.length, vgs, level - drain)
    transconductance = derivative(lambda v: inputs(v, drain), gate)
    if transconductance <= 0:
        raise RatioError(f"input fingers carry no current at {drain:.3f} V on their drains")
    return transconductance, derivative(lambda v: inputs(gate, v), drain), derivative(latches, level - drain)


def latch_referral(models, sizes, vdd):
    """Input-referred offset per volt of latch nfet threshold.

    The stack of input and latch nfet passes a gate step of the input with
    g_m g_L / (g_ds + g_L) and a threshold step of the latch with
    g_ds g_L / (g_ds + g_L). Both are summed over the latch nodes' fall from
    vdd to the level where regeneration starts, as the current difference
    is integrated over that fall.
    """
    through_input = through_latch = 0.0
    for level in np.linspace(latch_level(models, sizes, vdd), vdd, REFERRAL_POINTS):
        transconductance, conductance, latch = input_stack(models, sizes, vdd, level)
        through_input += transconductance * latch / (conductance + latch)
        through_latch += conductance * latch / (conductance + latch)
    return through_latch / through_input


def sense_offset(models, sizes, vdd, laws):
    """Offset prediction in mV: mean 0, sigma by Pelgrom's law over both sides."""
    nfet = laws["nfet_01v8"]
    inputs = nfet.sigma(sizes.input.width, sizes.input.length, sizes.input_fingers)
    latch = latch_referral(models, sizes, vdd) * nfet.sigma(sizes.latch.width, sizes.latch.length,
                                                            sizes.latch_fingers)
    return Summary(0, 0.0, 1000 * math.sqrt(2 * (inputs ** 2 + latch ** 2)))


def metastable_level(models, sizes, vdd):
    n, p = models["nfet_01v8"], models["pfet_01v8"]
    return bisect(lambda v: sizes.latch_fingers * n.current(sizes.latch.width, sizes.latch.length, v, v)
                  - sizes.pfet_fingers * p.current(sizes.pfet.width, sizes.pfet.length, vdd - v, vdd - v),
                  0.0, vdd)


def sense_resolution(models, sizes, vdd, oxide):
    """Resolution time in ns: common-mode fall to the metastable level, then regeneration by C/gm."""
    n, p = models["nfet_01v8"], models["pfet_01v8"]
    level = metastable_level(models, sizes, vdd)
    gates = (sizes.latch_fingers * sizes.latch.width * sizes.latch.length * oxide["nfet_01v8"]
             + sizes.pfet_fingers * sizes.pfet.width * sizes.pfet.length * oxide["pfet_01v8"]
             + sizes.output_nfet.width * sizes.output_nfet.length * oxide["nfet_01v8"]
             + sizes.output_pfet.width * sizes.output_pfet.length * oxide["pfet_01v8"])
    # The latch nfets' sources sit on the input fingers, which degenerate them
    start_level = latch_level(models, sizes, vdd)
    transconductance, conductance, latch = input_stack(models, sizes, vdd, start_level)
    nfets = sizes.latch_fingers * derivative(lambda v: n.current(sizes.latch.width, sizes.latch.length, v, level),
                                             level)
    pfets = sizes.pfet_fingers * derivative(lambda v: p.current(sizes.pfet.width, sizes.pfet.length, v,
                                                                vdd - level), vdd - level)
    gain = nfets * conductance / (nfets + conductance) + pfets
    tau = gates / gain
    discharge = sizes.input_fingers * n.current(sizes.input.width, sizes.input.length, vdd - COMMON_MODE,
                                                input_operating_point(models, sizes, vdd, start_level))
    fall = gates * (vdd - level) / discharge

    # The input step reaches the latch node through the stack of input and latch nfet
    through_stack = transconductance * latch / (conductance + latch)
    start = SENSE_INPUT * through_stack * fall / gates
    return 1e9 * (fall + tau * math.log(level / start)), tau


def first_cut_sense(rows, corners, models_by_corner, laws, most_fingers=MOST_FINGERS, drawn=SenseSizes(2, 1, 8)):
    """Fewest input and latch fingers whose offset clears its row with the guard band.

    Finger sizes and the latch pfets' count are those of drawn. When no counts
    up to most_fingers pass, RowMiss names the counts of greatest margin.
    """
    by_name = {row.name: row for row in rows}
    if "sa_offset" not in by_name:
        raise RatioError("no sa_offset row in the specification")
    if most_fingers < 2:
        raise RatioError(f"finger bound {most_fingers} below the input pair's 2")
    row = by_name["sa_offset"]
    used = [corner for corner in corners if corner.name in row.corners]
    best = closest = None
    # The layout's common-centroid input pair wants an even count a side
    for inputs in range(2, most_fingers + 1, 2):
        for latches in range(1, most_fingers + 1):
            sizes = replace(drawn, input_fingers=inputs, latch_fingers=latches)
            area = inputs * sizes.input.width * sizes.input.length + latches * sizes.latch.width * sizes.latch.length
            if best is not None and area >= best[0]:
                continue
            predictions = {corner.name: Summary(0, 0.0, sense_offset(models_by_corner[corner.name], sizes,
                                                                        corner.vdd, laws).sigma)
                           for corner in used}
            margin = guarded_margin(row, predictions)[0]
            if margin >= 0:
                best = (area, sizes)
            if closest is None or margin > closest[0]:
                closest = (margin, sizes, predictions)
    if best is None:
        _, sizes, predictions = closest
        raise RowMiss(row, predictions, f"{sizes.input_fingers} input and {sizes.latch_fingers} latch fingers a side",
                      f"{most_fingers} fingers of each group")
    return best[1]
