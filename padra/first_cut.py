# =============================================================================
# first_cut.py : proposal of device sizes from the ratio equations
# =============================================================================

import math
from pathlib import Path

from padra import devices, kit, ratios, schematic, spec
from padra.characterise import Summary, worst_corner
from padra.proposal import DeviceSize, Miss, Proposal, RowPrediction

# -----------------------------------------------------------------------------
# Equations named in the proposal
# -----------------------------------------------------------------------------
# {limit} takes the row's own limit, in mV

READ_EQUATION = ("cell ratio: least pull-down width whose read SNM (Seevinck's inscribed square on the analytic "
                 "butterfly, sigma from the kit's law) clears {limit} mV at mean - 3 sigma by 1.5 sigma")
WRITE_EQUATION = ("pull-up ratio: shortest pull-up whose write trip (bit line that pulls Q to vdd/2 or to QB's "
                  "trip point against the pull-up) clears {limit} mV at mean - 3 sigma by 1.5 sigma")
PASS_EQUATION  = "least legal size, the pull-down and pull-up ratios are set against it"
HOLD_EQUATION  = "Seevinck's inscribed square on the analytic hold butterfly"
OFFSET_EQUATION = ("Pelgrom's law with the kit's law per finger, latch nfets referred to the input through the "
                   "stack of input and latch nfets, clearing {limit} mV at 3 sigma by 1.5 sigma")
RESOLUTION_EQUATION = "common-mode fall to the metastable level, then C/gm regeneration of 50 mV"
KEPT_EQUATION  = "drawn size kept, no equation sets it"

SENSE_GROUPS       = {"XINL": "input", "XINR": "input", "XNL": "latch", "XNR": "latch"}
DRAWN_SENSE_GROUPS = {"input": "XINL", "latch": "XNL", "pfet": "XPL", "output_nfet": "XON", "output_pfet": "XOP"}
NEEDED_ROWS        = ("hold_snm", "read_snm", "write_margin", "sa_offset", "sa_resolution")

# -----------------------------------------------------------------------------
# Rows and misses
# -----------------------------------------------------------------------------

def unit_of(row):
    return "ns" if row.figure.endswith("_ns") else "mV"


def equation_of(template, row):
    """The equation with the row's limit, one figure for a symmetric two-sided row."""
    if row.minimum is None or row.maximum is None:
        limit = f"{row.minimum if row.maximum is None else row.maximum:g}"
    elif row.minimum == -row.maximum:
        limit = f"{row.maximum:g}"
    else:
        limit = f"{row.minimum:g} to {row.maximum:g}"
    return template.format(limit=limit)


def row_prediction(row, summaries, equation, digits=1):
    corner, _ = worst_corner(row, summaries)
    summary = summaries[corner]
    low, high = round(summary.low, digits), round(summary.high, digits)
    one_sided = row.minimum is None or row.maximum is None
    predicted = (low if row.maximum is None else high) if one_sided else None
    return RowPrediction(row.name, f"{row.bench}.{row.figure}", unit_of(row),
                         round(summary.mean, digits), round(summary.sigma, digits), predicted, corner, equation,
                         None if one_sided else low, None if one_sided else high)


def missed(cell, miss, equation):
    """The Miss of a cell from the search's RowMiss, rounded as the file writes it."""
    row, summary = miss.row, miss.summary
    unit = unit_of(row)
    digits = 3 if unit == "ns" else 2
    one_sided = row.minimum is None or row.maximum is None
    rounded = lambda value: float(round(value, digits))
    predicted = rounded(summary.low if row.maximum is None else summary.high) if one_sided else None
    low, high = (None, None) if one_sided else (rounded(summary.low), rounded(summary.high))

    # Rounded up, so that a shortfall of a few microvolts is not written as none
    shortfall = math.ceil(miss.shortfall * 10 ** digits) / 10 ** digits
    return Miss(cell, row.name, f"{row.bench}.{row.figure}", unit, rounded(summary.mean), rounded(summary.sigma),
                predicted, low, high, row.minimum, row.maximum, shortfall, miss.corner, miss.sizes, miss.bound,
                equation)


def limit_text(miss):
    if miss.minimum is None:
        return f"at most {miss.maximum:g} {miss.unit}"
    if miss.maximum is None:
        return f"at least {miss.minimum:g} {miss.unit}"
    if miss.minimum == -miss.maximum:
        return f"±{miss.maximum:g} {miss.unit}"
    return f"{miss.minimum:g} to {miss.maximum:g} {miss.unit}"


def miss_text(miss):
    """One line on a miss: the best figure, where and with which sizes, the bound and the limit."""
    if miss.predicted is not None:
        statistic = "mean - 3 sigma" if miss.maximum is None else "mean + 3 sigma"
        reached = f"{miss.predicted:g}"
    else:
        statistic = "mean ± 3 sigma"
        reached = f"±{miss.high:g}" if miss.low == -miss.high else f"{miss.low:g} to {miss.high:g}"
    return (f"{miss.name} not met: best {reached} {miss.unit} at {statistic}, at {miss.corner} with {miss.sizes}, "
            f"stopped at the bound of {miss.bound}; with the {ratios.GUARD_SIGMAS:g} sigma guard band it misses "
            f"the limit of {limit_text(miss)} by {miss.shortfall:g} {miss.unit}")

# -----------------------------------------------------------------------------
# Proposal
# -----------------------------------------------------------------------------

def drawn_sense(drawn):
    """The drawn amplifier's finger sizes and counts as ratios.SenseSizes."""
    groups = {size.name: size for size in drawn if size.cell == "sense_amp"}
    missing = [name for name in DRAWN_SENSE_GROUPS.values() if name not in groups]
    if missing:
        raise ratios.RatioError(f"the drawn sense amplifier has no {', '.join(missing)}")
    sizes = {role: ratios.Size(groups[name].width, groups[name].length) for role, name in DRAWN_SENSE_GROUPS.items()}
    return ratios.SenseSizes(groups["XINL"].fingers, groups["XNL"].fingers, groups["XPL"].fingers, **sizes)


def propose(datasheet, command, root, cache=Path("build/padra/devices")):
    """The first-cut proposal for the corners and rows of datasheet, beside the drawn sizes under root.

    A cell whose search misses a row proposes no sizes and is named in the proposal's misses.
    """
    corners = spec.read_corners(datasheet)
    rows = [row for row in spec.read_rows(datasheet) if not row.stretch]
    by_name = {row.name: row for row in rows}
    for needed in NEEDED_ROWS:
        if needed not in by_name:
            raise ratios.RatioError(f"no {needed} row in the specification")
    drawn = schematic.read_drawn(root)
    laws = {kind: kit.mismatch_law(kind) for kind in kit.DEVICES}
    oxide = {kind: kit.gate_capacitance(kind) for kind in kit.DEVICES}
    models = {corner.name: devices.device_models(corner, cache) for corner in corners}
    read_equation = equation_of(READ_EQUATION, by_name["read_snm"])
    write_equation = equation_of(WRITE_EQUATION, by_name["write_margin"])
    offset_equation = equation_of(OFFSET_EQUATION, by_name["sa_offset"])
    proposed, predicted, misses = [], [], []

    # bit cell
    try:
        cell = ratios.first_cut_cell(rows, corners, models, laws)
    except ratios.RowMiss as miss:
        misses.append(missed("sram_cell", miss, read_equation if miss.row.name == "read_snm" else write_equation))
    else:
        cell_predictions = ratios.predict_cell(models, corners, cell, laws)
        cell_summaries = ratios.row_summaries([by_name[name] for name in ("hold_snm", "read_snm", "write_margin")],
                                              cell_predictions)
        cell_rows = [row_prediction(by_name[name], cell_summaries[name], equation)
                     for name, equation in (("hold_snm", HOLD_EQUATION), ("read_snm", read_equation),
                                            ("write_margin", write_equation))]
        read_corner, write_corner = cell_rows[1].corner, cell_rows[2].corner
        roles = {"pull_down": (read_equation, read_corner), "pull_up": (write_equation, write_corner),
                 "pass_gate": (PASS_EQUATION, read_corner)}
        for name, kind, role in ratios.CELL_DEVICES:
            size = getattr(cell, role)
            proposed.append(DeviceSize("sram_cell", name, kind, size.width, size.length, 1, *roles[role]))
        predicted += cell_rows

    # sense amplifier
    try:
        sense = ratios.first_cut_sense(rows, corners, models, laws, drawn=drawn_sense(drawn))
    except ratios.RowMiss as miss:
        misses.append(missed("sense_amp", miss, offset_equation))
    else:
        offset_row, resolution_row = by_name["sa_offset"], by_name["sa_resolution"]
        offsets = {corner.name: Summary(0, 0.0, ratios.sense_offset(models[corner.name], sense, corner.vdd,
                                                                    laws).sigma)
                   for corner in corners if corner.name in offset_row.corners}
        resolutions = {corner.name: Summary(0, ratios.sense_resolution(models[corner.name], sense, corner.vdd,
                                                                       oxide)[0], 0.0)
                       for corner in corners if corner.name in resolution_row.corners}
        offset = row_prediction(offset_row, offsets, offset_equation)
        predicted += [offset, row_prediction(resolution_row, resolutions, RESOLUTION_EQUATION, digits=3)]
        counts = {"input": sense.input_fingers, "latch": sense.latch_fingers}
        for size in drawn:
            if size.cell != "sense_amp":
                continue
            group = SENSE_GROUPS.get(size.name)
            if group is None:
                proposed.append(DeviceSize("sense_amp", size.name, size.kind, size.width, size.length, size.fingers,
                                           KEPT_EQUATION, ""))
            else:
                proposed.append(DeviceSize("sense_amp", size.name, size.kind, size.width, size.length,
                                           counts[group], offset_equation, offset.corner))
    return Proposal(command, "first cut", proposed, predicted, misses)
