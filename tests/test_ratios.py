# =============================================================================
# test_ratios.py : first-cut equations against hand calculations
# =============================================================================

import math

import numpy as np
import pytest

from padra import kit, ratios, spec
from padra.characterise import Summary
from padra.ratios import CellSizes, RatioError, SenseSizes, Size

VDD = 1.8

# -----------------------------------------------------------------------------
# Square-law device
# -----------------------------------------------------------------------------
# Long-channel devices, I = k W/L (2 vov vds - vds^2) below saturation and
# k W/L vov^2 above, with every figure known in closed form.

class SquareLaw:
    def __init__(self, factor, threshold):
        self.factor, self.threshold = factor, threshold

    def vt(self, length):
        return self.threshold

    def current(self, width, length, vgs, vds, dvt=0.0):
        vov = np.maximum(np.asarray(vgs, dtype=float) - self.threshold - dvt, 0.0)
        vds = np.asarray(vds, dtype=float)
        linear = 2 * vov * vds - vds ** 2
        return self.factor * width / length * np.where(vds < vov, linear, vov ** 2)


NFET = SquareLaw(100e-6, 0.5)
PFET = SquareLaw(25e-6, 0.5)
MODELS = {"nfet_01v8": NFET, "pfet_01v8": PFET}
CELL = CellSizes(Size(0.60, 0.15), Size(0.42, 0.15), Size(0.42, 0.15))

# -----------------------------------------------------------------------------
# Bit cell
# -----------------------------------------------------------------------------

def test_hold_trip_point_against_hand():
    # Both devices saturated at the trip: kn (V - Vt)^2 = kp (vdd - V - Vt)^2
    ratio = math.sqrt((25e-6 * 0.42 / 0.15) / (100e-6 * 0.60 / 0.15))
    hand = (0.5 + ratio * (VDD - 0.5)) / (1 + ratio)
    trip = ratios.trip_point(MODELS, CELL, VDD, 2, {})
    assert trip == pytest.approx(hand, abs=1e-3)


def test_read_disturbance_against_hand():
    # Pass gate saturated from vdd, pull-down linear: kg (vdd - V - Vt)^2 = kd (2 (vdd - Vt) V - V^2)
    kg, kd = 100e-6 * 0.42 / 0.15, 100e-6 * 0.60 / 0.15
    a, b, c = kg + kd, -2 * kg * (VDD - 0.5) - 2 * kd * (VDD - 0.5), kg * (VDD - 0.5) ** 2
    hand = (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)
    low, _ = ratios.read_disturbance(MODELS, CELL, VDD)
    assert low == pytest.approx(hand, abs=1e-3)


def test_write_trip_against_hand():
    cell = CellSizes(Size(0.60, 0.15), Size(0.42, 0.15), Size(0.42, 0.30))
    trip = ratios.trip_point(MODELS, cell, VDD, 2, {})
    node = max(VDD / 2, trip)
    # Pull-up and pass gate both linear: with u = node - BL and c = vdd - Vt - node,
    # kg (u^2 + 2 c u) equals the pull-up's current
    pull = 25e-6 * 0.42 / 0.30 * (2 * (VDD - 0.5) * (VDD - node) - (VDD - node) ** 2)
    c = VDD - 0.5 - node
    hand = node - (-c + math.sqrt(c * c + pull / (100e-6 * 0.42 / 0.15)))
    assert ratios.write_trip(MODELS, cell, VDD, {}) == pytest.approx(hand, abs=1e-3)


def test_read_snm_below_hold_snm_and_mirror_lobes():
    hold = ratios.lobes(MODELS, CELL, VDD, False, {})
    read = ratios.lobes(MODELS, CELL, VDD, True, {})
    assert hold[0] == pytest.approx(hold[1], abs=2e-3)
    assert read[0] == pytest.approx(read[1], abs=2e-3)
    assert 0 < read[0] < hold[0]
    # A stronger pull-down raises the read SNM
    wider = CellSizes(Size(0.90, 0.15), CELL.pass_gate, CELL.pull_up)
    assert ratios.lobes(MODELS, wider, VDD, True, {})[0] > read[0]


def test_mismatch_sigma_of_a_linear_figure():
    prediction = ratios.with_mismatch(lambda shifts: 2.0 * shifts.get("a", 0.0) - 3.0 * shifts.get("b", 0.0) + 1.0,
                                      {"a": 0.01, "b": 0.02})
    assert prediction.mean == pytest.approx(1.0)
    assert prediction.sigma == pytest.approx(math.hypot(0.02, 0.06))
    assert prediction.low == pytest.approx(1.0 - 3 * prediction.sigma)

# -----------------------------------------------------------------------------
# Sense amplifier
# -----------------------------------------------------------------------------

SENSE = SenseSizes(8, 12, 8)


def test_input_stack_against_hand():
    level = VDD - 0.5
    drain = ratios.input_operating_point(MODELS, SENSE, VDD, level)
    vov = VDD - ratios.COMMON_MODE - 0.5
    # Triode input fingers: g_m = 2 k W/L vds, g_ds = 2 k W/L (vov - vds); saturated latch: 2 k W/L (vgs - Vt)
    transconductance, conductance, latch = ratios.input_stack(MODELS, SENSE, VDD, level)
    scale = 8 * 100e-6 * 2.00 / 0.50
    assert transconductance == pytest.approx(2 * scale * drain, rel=1e-3)
    assert conductance == pytest.approx(2 * scale * (vov - drain), rel=1e-3)
    assert latch == pytest.approx(2 * 12 * 100e-6 * 4.00 / 0.15 * (level - drain - 0.5), rel=1e-3)
    # Both currents agree at the drain found
    assert scale * (2 * vov * drain - drain ** 2) == pytest.approx(12 * 100e-6 * 4.00 / 0.15 * (level - drain - 0.5) ** 2,
                                                                  rel=1e-6)


def test_latch_referral_sums_the_stack_over_the_fall():
    through_input = through_latch = 0.0
    for level in np.linspace(VDD - 0.5, VDD, ratios.REFERRAL_POINTS):
        gm, gds, latch = ratios.input_stack(MODELS, SENSE, VDD, level)
        through_input += gm * latch / (gds + latch)
        through_latch += gds * latch / (gds + latch)
    assert ratios.latch_referral(MODELS, SENSE, VDD) == pytest.approx(through_latch / through_input, rel=1e-9)


def test_offset_by_pelgrom_against_hand():
    laws = {kind: kit.mismatch_law(kind) for kind in kit.DEVICES}
    referral = ratios.latch_referral(MODELS, SENSE, VDD)
    inputs = laws["nfet_01v8"].sigma(2.00, 0.50) / math.sqrt(8)
    latch = laws["nfet_01v8"].sigma(4.00, 0.15) / math.sqrt(12)
    hand = 1000 * math.sqrt(2) * math.hypot(inputs, referral * latch)
    assert ratios.sense_offset(MODELS, SENSE, VDD, laws).sigma == pytest.approx(hand, rel=1e-9)


def test_more_fingers_less_offset_and_resolution_positive():
    laws = {kind: kit.mismatch_law(kind) for kind in kit.DEVICES}
    oxide = {kind: kit.gate_capacitance(kind) for kind in kit.DEVICES}
    fewer = ratios.sense_offset(MODELS, SenseSizes(4, 6, 8), VDD, laws).sigma
    assert ratios.sense_offset(MODELS, SENSE, VDD, laws).sigma < fewer
    time, tau = ratios.sense_resolution(MODELS, SENSE, VDD, oxide)
    assert 0 < tau * 1e9 < time

# -----------------------------------------------------------------------------
# Worst corners and searches
# -----------------------------------------------------------------------------

ROW = spec.Row("read_snm", "bitcell", "read_snm_mv", 60.0, None, ("a", "b"), "3sigma")


@pytest.mark.parametrize("a, b, corner, margin", [
    ((200.0, 20.0), (190.0, 20.0), "b", 190.0 - 60.0 - 60.0 - 30.0),
    ((190.0, 20.0), (200.0, 20.0), "a", 190.0 - 60.0 - 60.0 - 30.0),
    ((200.0, 30.0), (200.0, 29.0), "a", 200.0 - 90.0 - 60.0 - 45.0),
    ((200.0, 29.0), (200.0, 30.0), "b", 200.0 - 90.0 - 60.0 - 45.0),
])
def test_guarded_margin_picks_worst_corner_in_both_orders(a, b, corner, margin):
    found, found_corner = ratios.guarded_margin(ROW, {"a": Summary(0, *a), "b": Summary(0, *b)})
    assert (found_corner, found) == (corner, pytest.approx(margin))


def test_least_passing_value():
    values = ratios.grid_steps(0.42, 0.80)
    missed = lambda w: RatioError(f"none up to {w}")
    assert values[0] == 0.42 and values[-1] == 0.8 and len(values) == 77
    assert ratios.least_passing(values, lambda w: w, lambda w: w >= 0.6125, missed) == 0.615
    assert ratios.least_passing(values, lambda w: w, lambda w: w >= 0.0, missed) == 0.42
    assert ratios.least_passing(values, lambda w: w, lambda w: w >= 0.80, missed) == 0.8
    with pytest.raises(RatioError, match="none up to 0.8"):
        ratios.least_passing(values, lambda w: w, lambda w: w > 0.80, missed)

# -----------------------------------------------------------------------------
# Searches that reach their bound
# -----------------------------------------------------------------------------
# A miss carries the worst corner's figures at the sizes of greatest margin
# and its shortfall, the guarded margin's distance past the limit.

LAWS    = {kind: kit.mismatch_law(kind) for kind in kit.DEVICES}
CORNERS = [spec.Corner("a", "tt", 1.8, 27), spec.Corner("b", "tt", 1.6, 27)]
BY_NAME = {"a": MODELS, "b": MODELS}


def cell_rows(read, write):
    return [spec.Row("hold_snm", "bitcell", "hold_snm_mv", 0.0, None, ("a", "b"), "3sigma"),
            spec.Row("read_snm", "bitcell", "read_snm_mv", read, None, ("a", "b"), "3sigma"),
            spec.Row("write_margin", "bitcell", "write_margin_mv", write, None, ("a", "b"), "3sigma")]


def offset_rows(limit):
    return [spec.Row("sa_offset", "sense", "offset_mv", -limit, limit, ("a", "b"), "3sigma")]


def guarded(miss):
    """The guarded figure of a miss: mean minus or plus 4.5 sigma at its corner."""
    row, summary = miss.row, miss.summary
    sign = -1 if row.maximum is None else 1
    return summary.mean + sign * (3 + ratios.GUARD_SIGMAS) * summary.sigma


def test_read_miss_at_the_width_bound():
    with pytest.raises(ratios.RowMiss) as found:
        ratios.first_cut_cell(cell_rows(1000.0, 0.0), CORNERS, BY_NAME, LAWS)
    miss = found.value
    widest = CellSizes(Size(ratios.WIDEST, 0.15), Size(0.42, 0.15), Size(0.42, 0.15))
    figures = {corner.name: ratios.bitcell_figures(MODELS, widest, corner.vdd, LAWS)["read_snm_mv"]
               for corner in CORNERS}
    # The lower supply's eye is the smaller
    assert miss.corner == "b" and figures["b"].low < figures["a"].low
    assert (miss.summary.mean, miss.summary.sigma) == (pytest.approx(figures["b"].mean),
                                                       pytest.approx(figures["b"].sigma))
    assert miss.shortfall == pytest.approx(1000.0 - guarded(miss))
    assert miss.sizes == "pull-downs 2.000/0.150 um, pass gates 0.420/0.150 um, pull-ups 0.420/0.150 um"
    assert miss.bound == "2.00 um of pull-down width"
    assert str(miss).startswith("read_snm not met with pull-downs 2.000/0.150 um")


def test_write_miss_at_the_length_bound():
    with pytest.raises(ratios.RowMiss) as found:
        ratios.first_cut_cell(cell_rows(60.0, 2000.0), CORNERS, BY_NAME, LAWS)
    assert found.value.row.name == "write_margin"
    assert found.value.bound == "1.00 um of pull-up length"
    assert found.value.sizes.endswith("pull-ups 0.420/1.000 um")


@pytest.mark.parametrize("past, met", [(-0.01, True), (0.01, False)], ids=["just inside", "just past"])
def test_read_row_just_either_side_of_the_best_figure(past, met):
    with pytest.raises(ratios.RowMiss) as found:
        ratios.first_cut_cell(cell_rows(1000.0, 0.0), CORNERS, BY_NAME, LAWS)
    best = guarded(found.value)
    if met:
        sizes = ratios.first_cut_cell(cell_rows(best + past, 0.0), CORNERS, BY_NAME, LAWS)
        assert sizes.pull_down.width <= ratios.WIDEST
    else:
        with pytest.raises(ratios.RowMiss) as again:
            ratios.first_cut_cell(cell_rows(best + past, 0.0), CORNERS, BY_NAME, LAWS)
        assert again.value.shortfall == pytest.approx(past, abs=1e-6)


@pytest.mark.parametrize("past, met", [(-0.01, True), (0.01, False)], ids=["just inside", "just past"])
def test_offset_row_just_either_side_of_the_best_figure(past, met):
    with pytest.raises(ratios.RowMiss) as found:
        ratios.first_cut_sense(offset_rows(1.0), CORNERS, BY_NAME, LAWS, most_fingers=4)
    closest, best = found.value, guarded(found.value)
    assert closest.bound == "4 fingers of each group"
    limit = best - past
    if met:
        sizes = ratios.first_cut_sense(offset_rows(limit), CORNERS, BY_NAME, LAWS, most_fingers=4)
        assert f"{sizes.input_fingers} input and {sizes.latch_fingers} latch fingers a side" == closest.sizes
    else:
        with pytest.raises(ratios.RowMiss) as again:
            ratios.first_cut_sense(offset_rows(limit), CORNERS, BY_NAME, LAWS, most_fingers=4)
        assert again.value.sizes == closest.sizes
        assert again.value.shortfall == pytest.approx(past, abs=1e-6)


# Offset sigmas by (input, latch) fingers and corner; the greatest margin is
# at the counts whose worse corner is the smaller
SIGMAS = {(2, 1): {"a": 5.0, "b": 6.0}, (2, 2): {"a": 7.0, "b": 4.0}}


def corner_of(vdd):
    return next(corner.name for corner in CORNERS if corner.vdd == vdd)


@pytest.mark.parametrize("sigmas, counts, corner", [
    (SIGMAS, "2 input and 1 latch fingers", "b"),
    ({(2, 1): SIGMAS[(2, 2)], (2, 2): SIGMAS[(2, 1)]}, "2 input and 2 latch fingers", "b"),
    ({(2, 1): {"a": 6.0, "b": 5.0}, (2, 2): {"a": 4.0, "b": 7.0}}, "2 input and 1 latch fingers", "a"),
    ({(2, 1): {"a": 4.0, "b": 7.0}, (2, 2): {"a": 6.0, "b": 5.0}}, "2 input and 2 latch fingers", "a"),
], ids=["first counts", "second counts", "first counts, other corner", "second counts, other corner"])
def test_offset_miss_names_the_counts_of_greatest_margin(monkeypatch, sigmas, counts, corner):
    monkeypatch.setattr(ratios, "sense_offset", lambda models, sizes, vdd, laws: Summary(
        0, 0.0, sigmas[sizes.input_fingers, sizes.latch_fingers][corner_of(vdd)]))
    with pytest.raises(ratios.RowMiss) as found:
        ratios.first_cut_sense(offset_rows(1.0), CORNERS, BY_NAME, LAWS, most_fingers=2)
    assert found.value.sizes == counts + " a side"
    assert found.value.corner == corner
    assert found.value.summary.sigma == 6.0
    assert found.value.shortfall == pytest.approx(4.5 * 6.0 - 1.0)


def test_finger_bound_below_the_input_pair_fails():
    with pytest.raises(RatioError, match="finger bound 1 below"):
        ratios.first_cut_sense(offset_rows(30.0), CORNERS, BY_NAME, LAWS, most_fingers=1)


@pytest.mark.parametrize("sizes, message", [
    (CellSizes(Size(0.415, 0.15), Size(0.42, 0.15), Size(0.42, 0.15)), "below 0.42"),
    (CellSizes(Size(0.42, 0.15), Size(0.42, 0.145), Size(0.42, 0.15)), "below 0.15"),
    (CellSizes(Size(0.42, 0.15), Size(0.42, 0.15), Size(0.4225, 0.15)), "off the 5 nm grid"),
])
def test_cell_sizes_past_device_rules_fail(sizes, message):
    with pytest.raises(kit.KitError, match=message):
        sizes.legal()
    CellSizes(Size(0.42, 0.15), Size(0.42, 0.15), Size(0.42, 0.15)).legal()
