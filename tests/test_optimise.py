# =============================================================================
# test_optimise.py : guard band, ranking and the loop on a toy cell
# =============================================================================

import math

import pytest

from padra import contributions as con
from padra import engine, optimise, spec
from padra.characterise import Summary

NETLIST = """* toy cell
.subckt sram_cell BL BLB WL VDD VSS
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.30 W=0.42 nf=1 m=1
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.30 W=0.42 nf=1 m=1
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.70 nf=1 m=1
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.70 nf=1 m=1
XPG1 BL WL Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XPG2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
"""

CORNERS   = (spec.Corner("tt_1v80_27", "tt", 1.8, 27), spec.Corner("ss_1v62_125", "ss", 1.62, 125))
MINIMUM   = spec.Row("read_snm", "bitcell", "read_snm_mv", 60.0, None, ("tt_1v80_27", "ss_1v62_125"), "3sigma")
MAXIMUM   = spec.Row("sa_resolution", "sense", "resolution_ns", None, 1.0, ("ss_1v62_125",), "3sigma")
BOTH      = spec.Row("sa_offset", "sense", "offset_mv", -30.0, 30.0, ("tt_1v80_27",), "3sigma")
VARIABLES = (optimise.Variable("pd_w", 0.42, 1.20, (("XPD1", "w"), ("XPD2", "w"))),
             optimise.Variable("pu_l", 0.15, 0.50, (("XPU1", "l"), ("XPU2", "l"))))

# -----------------------------------------------------------------------------
# Guard band
# -----------------------------------------------------------------------------

def summary(bound, sigma, side="low"):
    """A summary whose mean -/+ 3 sigma is bound."""
    mean = bound + 3 * sigma if side == "low" else bound - 3 * sigma
    return Summary(60, mean, sigma)


@pytest.mark.parametrize("offset, held", [(0.01, True), (-0.01, False)])
def test_minimum_row_just_inside_and_outside_the_band(offset, held):
    margin = optimise.guard_margin(MINIMUM, summary(60 + 1.5 * 20 + offset, 20))
    assert margin == pytest.approx(offset)
    trial = optimise.Trial(0, {}, {}, margins={"read_snm": margin})
    assert trial.feasible == held
    assert (max(optimise.constraint(trial).values()) <= 0) == held


@pytest.mark.parametrize("offset, held", [(0.001, True), (-0.001, False)])
def test_maximum_row_just_inside_and_outside_the_band(offset, held):
    margin = optimise.guard_margin(MAXIMUM, summary(1.0 - 1.5 * 0.02 - offset, 0.02, "high"))
    assert (margin >= 0) == held


@pytest.mark.parametrize("mean, margin", [(10.0, 30 - 10 - 12 - 6), (-10.0, 30 - 10 - 12 - 6), (0.0, 12.0)])
def test_two_sided_row_takes_the_nearer_limit(mean, margin):
    assert optimise.guard_margin(BOTH, Summary(60, mean, 4.0)) == pytest.approx(margin)


def test_tightest_row_is_the_least_margin_in_either_order():
    for margins in ({"a": 3.0, "b": -1.0}, {"b": -1.0, "a": 3.0}):
        trial = optimise.Trial(0, {}, {}, margins=margins)
        assert trial.tightest == ("b", -1.0) and not trial.feasible


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tightest_row_counts_its_margin_in_sigmas(order):
    # 0.5 ns over a sigma of 0.01 ns is 50 sigmas; 5 mV over 4 mV is 1.25
    items = [("sa_offset", 5.0, 4.0), ("sa_resolution", 0.5, 0.01)]
    chosen = [items[k] for k in order]
    trial = optimise.Trial(0, {}, {}, margins={name: margin for name, margin, _ in chosen},
                           sigmas={name: sigma for name, _, sigma in chosen})
    assert trial.tightest == ("sa_offset", 5.0)

# -----------------------------------------------------------------------------
# Ranking
# -----------------------------------------------------------------------------

def held(number, area, tie):
    return optimise.Trial(number, {}, {}, area=area, tie=tie, margins={"read_snm": 1.0})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smaller_area_wins_in_either_order(order):
    trials = [held(0, 5.0, 100.0), held(1, 4.9, 50.0)]
    assert optimise.best_trials([trials[k] for k in order])[0].number == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_equal_areas_take_the_larger_read_current(order):
    trials = [held(0, 5.0, 100.0), held(1, 5.0, 120.0)]
    assert optimise.best_trials([trials[k] for k in order])[0].number == 1


def test_failed_and_missed_trials_are_never_best():
    failed = optimise.Trial(0, {}, {}, area=1.0, tie=500.0, margins={"read_snm": 50.0}, failed="EngineError: x")
    missed = optimise.Trial(1, {}, {}, area=2.0, tie=500.0, margins={"read_snm": -0.1})
    assert optimise.best_trials([failed, missed, held(2, 9.0, 1.0)])[0].number == 2
    assert optimise.constraint(failed) == {"failed": math.inf}
    assert optimise.best_trials([failed, missed]) == []

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

def problem():
    return optimise.Problem("sram_cell", None, NETLIST, VARIABLES, (MINIMUM,), CORNERS, "read_ua",
                            {"pd_w": 0.70, "pu_l": 0.30})


def test_sizes_follow_the_variables_on_the_grid():
    pd_w = VARIABLES[0].snapped(0.6333)
    sizes = optimise.sizes_of(problem(), {"pd_w": pd_w, "pu_l": VARIABLES[1].snapped(9.0)})
    assert pd_w == 0.635
    assert sizes["XPD1"] == sizes["XPD2"] == (0.635, 0.15)
    assert sizes["XPU1"] == (0.42, 0.50) and sizes["XPG1"] == (0.42, 0.15)
    text = optimise.sized_netlist(NETLIST, sizes)
    assert "XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.150 W=0.635" in text
    assert [device.width for device in engine.cell_devices(text, "sram_cell")] == [0.42, 0.42, 0.635, 0.635,
                                                                                   0.42, 0.42]


def test_sizes_need_every_variable_and_device():
    with pytest.raises(optimise.OptimiseError):
        optimise.sizes_of(problem(), {"pd_w": 0.7})
    with pytest.raises(optimise.OptimiseError):
        optimise.sized_netlist(NETLIST, {"XNONE": (0.42, 0.15)})

# -----------------------------------------------------------------------------
# The loop on a toy objective
# -----------------------------------------------------------------------------
# The toy read SNM rises with the pull-down width and the toy read current
# with it too; the area is the gate area. The least pull-down that holds the
# band is near 0.80 um.

def toy_run(problem, netlist, corners, samples, seed, workers, folder, laws=None):
    width = engine.cell_devices(netlist, "sram_cell")[2].width
    snm = 400 * (width - 0.42) - 40
    figures = {corner.name: [{"read_snm_mv": snm + (k % 5 - 2) * (0 if laws else 4.0), "read_ua": 200 * width}
                             for k in range(samples)] for corner in corners}
    return figures, 0.5


def toy_linear(problem, netlist, corners, workers, folder):
    """The toy's nominal read SNM with a fixed linear sigma of 6 mV."""
    figures, _ = toy_run(problem, netlist, corners, 1, 0, workers, folder, laws=optimise.ZERO_LAWS)
    estimates = {corner.name: {row.name: con.Estimate(figures[corner.name][0][row.figure], 6.0, ())
                               for row in problem.rows} for corner in corners}
    return estimates, 0.1, 3 * len(corners)


def toy_area(cell, sizes, folder):
    return sum(width * length for width, length in sizes.values())


def failing_run(*arguments, **keywords):
    raise engine.EngineError("simulation failed")


def test_loop_is_repeatable_with_a_fixed_seed(tmp_path):
    settings = optimise.Settings(trials=8, startup=4, samples=10, worst=1, seed=10001, workers=1)
    first = optimise.optimise(problem(), settings, tmp_path / "a", toy_area, toy_run, linear=toy_linear)
    second = optimise.optimise(problem(), settings, tmp_path / "b", toy_area, toy_run, linear=toy_linear)
    assert [trial.values for trial in first] == [trial.values for trial in second]
    assert len(first) == 8 and first[0].values == {"pd_w": 0.70, "pu_l": 0.30}
    assert optimise.best_trials(first)[0].values == optimise.best_trials(second)[0].values
    assert optimise.best_trials(first)[0].sizes["XPD1"][0] >= 0.79


def test_failed_simulation_is_a_failed_trial(tmp_path):
    settings = optimise.Settings(trials=2, startup=2, samples=4, worst=1, seed=10001, workers=1)
    trials = optimise.optimise(problem(), settings, tmp_path, toy_area, failing_run, linear=toy_linear)
    assert [trial.failed for trial in trials] == ["EngineError: simulation failed"] * 2
    assert optimise.best_trials(trials) == []
