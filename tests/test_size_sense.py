# =============================================================================
# test_size_sense.py : the sense amplifier as a sizing problem and the screen
# =============================================================================

import math
import re
import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from padra import area, engine, kit, loading, measure, optimise, sizing, spec
from padra import contributions as con
from padra.measure import MeasureError
from spice_run import require

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sram.limits.toml"
LAWS   = {kind: kit.mismatch_law(kind) for kind in kit.DEVICES}

# A small amplifier with every group of the drawn one
AMPLIFIER = """* small sense amplifier
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
XTAIL1 TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.00 nf=1 m=1
XTAIL2 TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.00 nf=1 m=1
XINL1 DL BL TAIL VSS sky130_fd_pr__nfet_01v8 L=0.50 W=2.00 nf=1 m=1
XINL2 DL BL TAIL VSS sky130_fd_pr__nfet_01v8 L=0.50 W=2.00 nf=1 m=1
XINR1 DR BLB TAIL VSS sky130_fd_pr__nfet_01v8 L=0.50 W=2.00 nf=1 m=1
XINR2 DR BLB TAIL VSS sky130_fd_pr__nfet_01v8 L=0.50 W=2.00 nf=1 m=1
XDUM1 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 L=0.50 W=2.00 nf=1 m=1
XDUM2 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 L=0.50 W=2.00 nf=1 m=1
XNL1 XA XB DL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.00 nf=1 m=1
XNR1 XB XA DR VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.00 nf=1 m=1
XPL1 XA XB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 m=1
XPR1 XB XA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 m=1
XPCL XA SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 m=1
XPCR XB SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 m=1
XON OUT XA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.00 nf=1 m=1
XOP OUT XA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XOBN OUTB XB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.00 nf=1 m=1
XOBP OUTB XB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
"""

CORNERS = (spec.Corner("tt_1v80_27", "tt", 1.8, 27), spec.Corner("ss_1v62_125", "ss", 1.62, 125),
           spec.Corner("sf_1v98_125", "sf", 1.98, 125))
OFFSET  = spec.Row("sa_offset", "sense", "offset_mv", -30.0, 30.0, tuple(corner.name for corner in CORNERS), "3sigma")
DELAY   = spec.Row("sa_resolution", "sense", "resolution_ns", None, 1.0, ("ss_1v62_125",), "3sigma")

START = {"in_n": 2, "in_w": 2.0, "in_l": 0.5, "nl_n": 1, "nl_w": 4.0, "pl_n": 1, "pl_w": 1.0, "tail_n": 2}


def problem(**changes):
    found = optimise.Problem("sense_amp", None, AMPLIFIER, sizing.SENSE_VARIABLES, (OFFSET, DELAY), CORNERS,
                             "-resolution_ns", dict(START), grouped=True, mirror=sizing.SENSE_MIRROR,
                             ranked=("sa_offset",))
    return found if not changes else optimise.Problem(**{**found.__dict__, **changes})

# -----------------------------------------------------------------------------
# Variables and sizes
# -----------------------------------------------------------------------------

def test_drawn_groups_and_their_sizes():
    sizes, kinds = optimise.drawn_sizes(problem())
    assert sizes["XINL"] == (2.0, 0.5, 2) and sizes["XTAIL"] == (1.0, 0.15, 2) and sizes["XPCL"] == (1.0, 0.15, 1)
    assert kinds["XPL"] == "pfet_01v8" and len(sizes) == 14


def test_the_drawn_amplifier_is_the_start_of_its_problem():
    built = require(ROOT / "build" / "netlist" / "sense_amp.spice")
    found = sizing.sense_problem(LIMITS, ROOT)
    assert found.netlist == built.read_text()
    assert found.start == {"in_n": 8, "in_w": 1.975, "in_l": 0.47, "nl_n": 8, "nl_w": 2.64, "pl_n": 7,
                           "pl_w": 0.945, "tail_n": 2}
    assert [row.name for row in found.rows] == ["sa_offset", "sa_resolution"]


@pytest.mark.parametrize("variable", sizing.SENSE_VARIABLES, ids=lambda variable: variable.name)
def test_each_variable_just_past_its_bounds_is_refused(variable):
    values = dict(START)
    values[variable.name] = variable.low
    optimise.sizes_of(problem(), values)
    values[variable.name] = variable.high
    optimise.sizes_of(problem(), values)
    for value in (variable.low - variable.step, variable.high + variable.step):
        values[variable.name] = value
        with pytest.raises(optimise.OptimiseError, match="outside"):
            optimise.sizes_of(problem(), values)


def test_an_odd_input_count_is_refused():
    with pytest.raises(optimise.OptimiseError, match="off its steps"):
        optimise.sizes_of(problem(), {**START, "in_n": 5})


@pytest.mark.parametrize("value", [float("nan"), "4", None])
def test_a_garbled_value_is_refused(value):
    with pytest.raises(optimise.OptimiseError, match="not a number"):
        optimise.sizes_of(problem(), {**START, "in_w": value})


def test_mirrored_groups_share_their_variable():
    sizes = optimise.sizes_of(problem(), {**START, "in_n": 6, "in_w": 1.5, "nl_n": 3, "pl_w": 0.5})
    assert sizes["XINL"] == sizes["XINR"] == (1.5, 0.5, 6)
    assert sizes["XDUM"] == (1.5, 0.5, 2)
    assert sizes["XNL"] == sizes["XNR"] == (4.0, 0.15, 3)
    assert sizes["XPL"] == sizes["XPR"] == (0.5, 0.15, 1)


def test_grouped_netlist_writes_one_instance_a_finger():
    sizes = optimise.sizes_of(problem(), {**START, "in_n": 4, "in_w": 0.6, "nl_n": 3, "tail_n": 1})
    text = optimise.grouped_netlist(AMPLIFIER, "sense_amp", sizes)
    devices = engine.cell_devices(text, "sense_amp")
    names = [device.path.split(".")[-1] for device in devices]
    assert names.count("xinl4") == 1 and "xinl5" not in names and "xtail2" not in names
    assert [name for name in names if name.startswith("xnl")] == ["xnl1", "xnl2", "xnl3"]
    assert {(device.width, device.length) for device in devices if device.path.endswith(("xinr1", "xdum2"))} == {
        (0.6, 0.5)}
    assert "XINR3 DR BLB TAIL VSS sky130_fd_pr__nfet_01v8 L=0.500 W=0.600 nf=1 m=1" in text


def test_a_single_device_cannot_take_fingers():
    sizes, _ = optimise.drawn_sizes(problem())
    sizes["XPCL"] = (1.0, 0.15, 2)
    with pytest.raises(optimise.OptimiseError, match="one device"):
        optimise.grouped_netlist(AMPLIFIER, "sense_amp", sizes)


def test_a_group_of_unequal_fingers_is_refused():
    text = AMPLIFIER.replace("XINL2 DL BL TAIL VSS sky130_fd_pr__nfet_01v8 L=0.50 W=2.00",
                             "XINL2 DL BL TAIL VSS sky130_fd_pr__nfet_01v8 L=0.50 W=1.00")
    with pytest.raises(optimise.OptimiseError, match="unlike the rest of XINL"):
        optimise.drawn_sizes(problem(netlist=text))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smaller_delay_breaks_an_area_tie(order):
    figures = [{"resolution_ns": 0.30}, {"resolution_ns": 0.31}]
    trials = [optimise.Trial(k, {}, {}, area=100.0, tie=optimise.tie_value(problem(), figures[k]),
                             margins={"sa_offset": 1.0}) for k in (0, 1)]
    assert optimise.best_trials([trials[k] for k in order])[0].number == 0

# -----------------------------------------------------------------------------
# Corner selection
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_corner_of_largest_mean_plus_3_sigma_is_first_in_either_order(order):
    found = [("ss_1v62_125", con.Estimate(0.1, 4.3, ())), ("sf_1v98_125", con.Estimate(0.4, 3.6, ()))]
    estimates = dict(found[k] for k in order)
    assert optimise.ranked_corners(OFFSET, estimates) == ["ss_1v62_125", "sf_1v98_125"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_negative_mean_counts_by_its_size(order):
    found = [("tt_1v80_27", con.Estimate(-2.0, 4.0, ())), ("ss_1v62_125", con.Estimate(1.0, 4.0, ()))]
    assert optimise.ranked_corners(OFFSET, dict(found[k] for k in order))[0] == "tt_1v80_27"


def test_ranking_nothing_fails():
    with pytest.raises(optimise.OptimiseError, match="no estimates"):
        optimise.ranked_corners(OFFSET, {})

# -----------------------------------------------------------------------------
# The screen
# -----------------------------------------------------------------------------
# The fake linear method gives every corner an offset of mean 0 and the
# sigma that puts its guard margin at the given value; ss_1v62_125 is made
# the worst offset corner. Monte Carlo returns the same sigma.

def fakes(margin):
    sigma = (30.0 - margin) / 4.5
    calls = {"linear": [], "monte_carlo": []}

    def figures(corner, k=0):
        spread = sigma if corner == "ss_1v62_125" else sigma / 2
        return {"offset_mv": spread * (k % 5 - 2) / math.sqrt(2.5), "resolution_ns": 0.5}

    def run(problem, netlist, corners, samples, seed, workers, folder, laws=None):
        if laws is None:
            calls["monte_carlo"].append([corner.name for corner in corners])
        return {corner.name: [figures(corner.name, k) for k in range(samples)] for corner in corners}, 1.0

    def linear(problem, netlist, corners, workers, folder):
        calls["linear"].append([corner.name for corner in corners])
        estimates = {corner.name: {"sa_offset": con.Estimate(0.0, sigma if corner.name == "ss_1v62_125"
                                                              else sigma / 2, ()),
                                   "sa_resolution": con.Estimate(0.5, 0.01, ())}
                     for corner in corners}
        return {name: {row: found for row, found in by_row.items()
                       if name in {"sa_offset": OFFSET, "sa_resolution": DELAY}[row].corners}
                for name, by_row in estimates.items()}, 1.0, 17 * len(corners)

    return run, linear, calls


def evaluate(tmp_path, margin, screen=None):
    run, linear, calls = fakes(margin)
    settings = optimise.Settings(trials=1, startup=1, samples=10, worst=2, seed=10001, workers=1)
    trial = optimise.evaluate(problem(), 0, START, settings, tmp_path, lambda *arguments: 50.0, run, linear, screen)
    return trial, calls


def test_a_trial_just_inside_the_band_goes_to_monte_carlo(tmp_path):
    trial, calls = evaluate(tmp_path, 0.01)
    assert not trial.failed and trial.judged == "Monte Carlo"
    assert trial.screened["sa_offset"] == pytest.approx(0.01)
    assert calls["linear"] == [["tt_1v80_27", "ss_1v62_125", "sf_1v98_125"]]
    assert trial.ranked["sa_offset"] == ["ss_1v62_125", "tt_1v80_27"]
    assert calls["monte_carlo"] == [["tt_1v80_27", "ss_1v62_125"]]
    assert set(trial.summaries["sa_offset"]) == set(trial.ranked["sa_offset"])


def test_a_trial_just_outside_the_band_is_judged_by_the_contributions(tmp_path):
    trial, calls = evaluate(tmp_path, -0.01)
    assert trial.judged == "contributions" and calls["monte_carlo"] == []
    assert trial.margins["sa_offset"] == pytest.approx(-0.01) and not trial.feasible
    assert trial.summaries == {}


def test_a_later_trial_is_screened_at_the_first_trials_corners(tmp_path):
    trial, calls = evaluate(tmp_path, 5.0, screen={"sa_offset": ("sf_1v98_125", "tt_1v80_27")})
    assert calls["linear"] == [["tt_1v80_27", "ss_1v62_125", "sf_1v98_125"]]
    assert list(trial.linear["sa_offset"]) == ["sf_1v98_125", "tt_1v80_27"] and trial.ranked == {}


def test_a_trial_whose_generator_writes_no_gds_is_failed(tmp_path, monkeypatch):
    monkeypatch.setenv("MAGIC", "true")
    run, linear, calls = fakes(5.0)
    settings = optimise.Settings(trials=1, startup=1, samples=10, worst=2, seed=10001, workers=1)

    def drawn(cell, sizes, folder):
        return area.netlist_area(cell, optimise.grouped_netlist(AMPLIFIER, cell, sizes), folder)[2]

    trial = optimise.evaluate(problem(), 0, START, settings, tmp_path, drawn, run, linear)
    assert trial.failed.startswith("AreaError") and "not written" in trial.failed
    assert not trial.feasible and optimise.constraint(trial) == {"failed": math.inf}
    assert calls["linear"] == [] and optimise.best_trials([trial]) == []

# -----------------------------------------------------------------------------
# Mirrored halves
# -----------------------------------------------------------------------------

def halves():
    groups = con.find_groups(engine.cell_devices(AMPLIFIER, "sense_amp"), LAWS)
    return groups, *con.halves(groups, sizing.SENSE_MIRROR)


def test_one_side_of_each_mirrored_pair_is_run():
    groups, ran, sources = halves()
    assert [group.label for group in ran] == ["XTAIL1 +1", "XINL1 +1", "XDUM1 +1", "XNL1", "XPL1", "XPCL", "XON",
                                              "XOP"]
    assert len(sources) == len(groups) == 14
    assert con.runs_a_corner(groups, sizing.SENSE_MIRROR) == 17 and con.runs_a_corner(groups) == 29


def test_mirrored_runs_flip_the_offset_and_swap_the_polarities():
    groups, ran, sources = halves()
    figures = [{"offset_mv": 0.0, "resolution_ns": 0.5, "resolution_bl_ns": 0.5, "resolution_blb_ns": 0.5}]
    for k, group in enumerate(ran):
        for sign in (1, -1):
            figures.append({"offset_mv": sign * (k + 1), "resolution_ns": 0.5 + sign * 0.01 * (k + 1),
                            "resolution_bl_ns": 0.5 + sign * 0.01 * (k + 1), "resolution_blb_ns": 0.5})
    full = con.expand(sources, figures, sizing.SENSE_MIRROR)
    form = con.linear_form(groups, full, "offset_mv")
    by_label = {term.group.label: term.sensitivity for term in form.terms}
    assert by_label["XINR1 +1"] == pytest.approx(-by_label["XINL1 +1"]) != 0
    assert by_label["XTAIL1 +1"] == pytest.approx(by_label["XTAIL1 +1"])
    bl = {term.group.label: term.sensitivity for term in con.linear_form(groups, full, "resolution_bl_ns").terms}
    blb = {term.group.label: term.sensitivity for term in con.linear_form(groups, full, "resolution_blb_ns").terms}
    assert blb["XNR1"] == pytest.approx(bl["XNL1"]) != 0 and bl["XNR1"] == 0


def test_a_figure_without_a_mirror_is_left_out():
    groups, ran, sources = halves()
    figures = [{"offset_mv": 0.0, "swing_mv": 1.0}] * con.run_count(ran)
    full = con.expand(sources, figures, sizing.SENSE_MIRROR)
    with pytest.raises(con.ContributionError, match="swing_mv missing"):
        con.linear_form(groups, full, "swing_mv")


def test_a_cell_without_its_mirror_image_fails():
    text = AMPLIFIER.replace("XPR1 XB XA VDD VDD", "XPR1 XB XB VDD VDD")
    groups = con.find_groups(engine.cell_devices(text, "sense_amp"), LAWS)
    with pytest.raises(con.ContributionError, match="no mirror image"):
        con.halves(groups, sizing.SENSE_MIRROR)


def test_mirror_images_of_unequal_size_fail():
    text = AMPLIFIER.replace("XPR1 XB XA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.00",
                             "XPR1 XB XA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.90")
    groups = con.find_groups(engine.cell_devices(text, "sense_amp"), LAWS)
    with pytest.raises(con.ContributionError, match="its mirror"):
        con.halves(groups, sizing.SENSE_MIRROR)


def test_a_short_run_list_fails():
    groups, ran, sources = halves()
    with pytest.raises(con.ContributionError, match="runs for the halves"):
        con.expand(sources, [{"offset_mv": 0.0}] * (con.run_count(ran) - 1), sizing.SENSE_MIRROR)

# -----------------------------------------------------------------------------
# Bit-line low
# -----------------------------------------------------------------------------

def kicked(dip_before, dip_after):
    """BLB at 1.8 V with a dip before SAE rises at 1 ns and another after it."""
    time = np.linspace(0, 2e-9, 2001)
    line = (1.8 - dip_before * np.exp(-((time - 0.5e-9) / 0.05e-9) ** 2)
            - dip_after * np.exp(-((time - 1.2e-9) / 0.05e-9) ** 2))
    enable = np.clip((time - 0.99e-9) / 0.02e-9, 0, 1) * 1.8
    return time, line, enable, np.full_like(time, 1.8)


@pytest.mark.parametrize("before, after, low", [(0.3, 0.1, 1.7), (0.1, 0.3, 1.5)])
def test_the_low_is_taken_after_sae_whichever_dip_is_deeper(before, after, low):
    assert measure.bitline_low(*kicked(before, after)) == pytest.approx(low, abs=1e-4)


def test_the_low_needs_sae():
    time, line, enable, supply = kicked(0.1, 0.1)
    with pytest.raises(MeasureError, match="SAE never rises"):
        measure.bitline_low(time, line, np.zeros_like(enable), supply)


def test_the_low_needs_traces_of_one_length():
    time, line, enable, supply = kicked(0.1, 0.1)
    with pytest.raises(MeasureError, match="unequal"):
        measure.bitline_low(time, line[:-1], enable, supply)


# -----------------------------------------------------------------------------
# Input capacitance
# -----------------------------------------------------------------------------
# A 10 fF capacitor on BL checks the charge method's scale and sense; a
# 2/0.5 um nfet held in saturation against 2/3 Cox W L plus its two overlap
# edges is the hand estimate.

TT = spec.Corner("tt_1v80_27", "tt", 1.8, 27)


def test_a_10_ff_capacitor_reads_10_ff(tmp_path):
    netlist = ".subckt sense_amp BL BLB SAE OUT OUTB VDD VSS\nC1 BL VSS 10f\n.ends\n"
    assert loading.input_capacitance(netlist, "sense_amp", TT, tmp_path) == pytest.approx(10.0, rel=0.005)


def test_a_saturated_nfet_against_its_hand_estimate(tmp_path):
    netlist = (".subckt sense_amp BL BLB SAE OUT OUTB VDD VSS\n"
               "XINL1 VDD BL VSS VSS sky130_fd_pr__nfet_01v8 L=0.50 W=2.00 nf=1 m=1\n.ends\n")
    oxide   = 3.9 * 8.854e-12 / 4.148e-9 * 1e3        # fF per um2, from the kit's toxe of 4.148 nm
    overlap = 2.449068e-10 * 1e-6 * 1e15              # fF per um of gate edge, the kit's cgso and cgdo
    hand = 2 / 3 * oxide * 2.0 * 0.5 + 2 * overlap * 2.0
    assert loading.input_capacitance(netlist, "sense_amp", TT, tmp_path) == pytest.approx(hand, rel=0.25)


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(loading.LoadingError, match="no .subckt"):
        loading.deck(".subckt other BL BLB SAE OUT OUTB VDD VSS\n.ends\n", "sense_amp", TT)


@pytest.mark.parametrize("text", ["", "charge = x\n", "charge = 1e-15\nnoise\n", "cgg = 1e-15\n"])
def test_a_garbled_or_missing_charge_fails(tmp_path, text):
    (tmp_path / "loading.txt").write_text(text)
    with pytest.raises(loading.LoadingError):
        loading.read_loading(tmp_path / "loading.txt")


def test_a_missing_charge_file_fails(tmp_path):
    with pytest.raises(loading.LoadingError, match="missing"):
        loading.read_loading(tmp_path / "loading.txt")

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def test_the_report_names_the_judging_method_and_both_worst_corners(tmp_path):
    from padra.characterise import Summary
    settings = optimise.Settings(trials=3, startup=2, samples=10, worst=2, seed=10001, workers=1)
    found = problem()
    linear = {"sa_offset": {"ss_1v62_125": con.Estimate(0.0, 5.0, ()), "tt_1v80_27": con.Estimate(0.0, 4.0, ())},
              "sa_resolution": {"ss_1v62_125": con.Estimate(0.5, 0.01, ())}}
    everywhere = {"sa_offset": {**linear["sa_offset"], "sf_1v98_125": con.Estimate(0.0, 3.0, ())}}
    sizes, _ = optimise.drawn_sizes(found)
    chosen = optimise.Trial(0, dict(START), sizes, area=100.0, tie=-0.3, margins={"sa_offset": 7.0,
                            "sa_resolution": 0.4}, sigmas={"sa_offset": 5.0, "sa_resolution": 0.01},
                            linear=linear, judged="Monte Carlo", ranked={"sa_offset": ["ss_1v62_125", "tt_1v80_27"]},
                            linear_all=everywhere)
    missed = optimise.Trial(1, {**START, "in_n": 4}, sizes, area=50.0, tie=-0.3, margins={"sa_offset": -2.0,
                            "sa_resolution": 0.4}, linear=linear, judged="contributions")
    failed = optimise.Trial(2, {**START, "in_n": 6}, {}, failed="AreaError: Magic failed\nlog line")
    summaries = {"sa_offset": {corner.name: Summary(500, 0.0, 4.9 if corner.name == "tt_1v80_27" else 4.0)
                               for corner in CORNERS},
                 "sa_resolution": {"ss_1v62_125": Summary(500, 0.5, 0.01)}}
    bounds = {"sa_offset": {corner.name: [-14.0, 14.0] for corner in CORNERS},
              "sa_resolution": {"ss_1v62_125": [0.45, 0.55]}}
    record = {name: (16.0, Summary(20, 50.0, 5.0), [900.0, 910.0]) for name in ("drawn", "proposed")}
    path = tmp_path / "size_sense_amp.rst"
    sizing.plot_trials([chosen, missed, failed], tmp_path / "plot.png", "sense_amp")
    assert (tmp_path / "plot.png").stat().st_size > 0
    sizing.report(path, "padra size", found, settings, [chosen, missed, failed], chosen, summaries, 500, bounds,
                  10.0, 20.0, 100, tmp_path / "plot.png", [], None, 15.0, record)
    text = path.read_text()
    assert "Sizing of sense_amp" in text and "XINL 2.000/0.500 x 2" in text
    assert "| contributions" in text.replace("  ", " ") or " contributions " in text
    assert "trial 2: AreaError: Magic failed" in text and "log line" not in text
    assert "ss_1v62_125, tt_1v80_27" in text
    # the screen's worst corner is ss, the 500-sample worst is tt
    assert re.search(r"sa_offset\s+ss_1v62_125, tt_1v80_27\s+ss_1v62_125\s+tt_1v80_27\s+no", text)
    assert "input capacitance" in text and "study alone" in text
    assert re.search(r"The table below gives the amplifier's load on the bit lines.*\n\n=+ ", text)

# -----------------------------------------------------------------------------
# Imbalance of runs without mismatch
# -----------------------------------------------------------------------------

def test_the_imbalance_raises_the_bl_input_fingers_only():
    found = problem(imbalance=sizing.SENSE_IMBALANCE)
    shifts = optimise.imbalance_shifts(found, AMPLIFIER)
    names = [device.path.split(".")[-1] for device in engine.cell_devices(AMPLIFIER, "sense_amp")]
    assert {name: shift for name, shift in zip(names, shifts) if shift} == {"xinl1": 1e-4, "xinl2": 1e-4}
    assert optimise.imbalance_shifts(problem(), AMPLIFIER) is None


def test_an_imbalance_on_a_missing_group_fails():
    with pytest.raises(optimise.OptimiseError, match="no XNONE"):
        optimise.imbalance_shifts(problem(imbalance=(("XNONE", 1e-4),)), AMPLIFIER)


def test_contribution_runs_carry_the_imbalance_in_every_run():
    groups, ran, _ = halves()
    base = np.zeros(18)
    base[2] = 1e-4
    shifts = con.run_shifts(ran, 18, base)
    assert shifts(0)[2] == 1e-4 and np.count_nonzero(shifts(0)) == 1
    up = shifts(1)
    assert up[2] == 1e-4 and up[0] == pytest.approx(ran[0].finger_sigma)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_binding_sigma_is_that_of_the_least_margin_in_either_order(order):
    found = [("ss_1v62_125", con.Estimate(0.0, 5.0, ())), ("tt_1v80_27", con.Estimate(8.0, 3.0, ()))]
    sigmas = optimise.binding_sigmas((OFFSET,), {"sa_offset": dict(found[k] for k in order)})
    # margins 30 - 22.5 = 7.5 and 30 - 8 - 13.5 = 8.5
    assert sigmas == {"sa_offset": 5.0}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_nominal_corners_are_those_of_least_nominal_margin_in_either_order(order):
    row = spec.Row("read_snm", "bitcell", "read_snm_mv", 60.0, None,
                   tuple(CORNERS[k].name for k in order), "3sigma")
    nominal = {"tt_1v80_27": {"read_snm_mv": 300.0}, "ss_1v62_125": {"read_snm_mv": 200.0},
               "sf_1v98_125": {"read_snm_mv": 250.0}}
    assert optimise.nominal_corners(row, nominal, 2) == ["ss_1v62_125", "sf_1v98_125"]


# Sign-off bounds of mean -/+ 3 sigma; the band needs 1.5 sigma more
@pytest.mark.parametrize("offset, resolution, missed", [
    ((-19.99, 19.99), (0.9, 0.979), ""),
    ((-20.01, 19.99), (0.9, 0.979), "sa_offset at tt"),
    ((-19.99, 20.01), (0.9, 0.979), "sa_offset at tt"),
    ((-19.99, 19.99), (0.9, 0.9801), "sa_resolution"),
    ((-19.99, 19.99), (0.979, 0.9), ""),
])
def test_a_sign_off_bound_just_inside_the_band_refuses_the_trial(offset, resolution, missed):
    # at the band the offset is 0 +- 20 mV (30 mV is 4.5 sigma) and the
    # resolution's upper bound plus 1.5 sigma is 1 ns
    bounds = {"sa_offset": {"tt_1v80_27": list(offset)}, "sa_resolution": {"ss_1v62_125": list(resolution)}}
    found = sizing.signoff_missed((OFFSET, DELAY), bounds)
    assert (found == "") == (missed == "") and found.startswith(missed)


@pytest.mark.parametrize("values", [[0.9], [0.9, 0.95, 0.98]])
def test_sign_off_figures_other_than_two_bounds_fail(values):
    with pytest.raises(optimise.OptimiseError, match="2 expected"):
        sizing.signoff_missed((DELAY,), {"sa_resolution": {"ss_1v62_125": values}})


def test_a_trial_without_summaries_proposes_its_devices_only():
    sizes, _ = optimise.drawn_sizes(problem())
    trial = optimise.Trial(3, dict(START), sizes)
    proposal = sizing.proposal_of(problem(), trial, None, "padra size")
    assert proposal.rows == [] and {device.name for device in proposal.devices} == set(sizes)
    assert next(device for device in proposal.devices if device.name == "XINL").fingers == 2


def test_the_first_cut_sizes_the_bit_cell_only(capsys):
    from padra import cli
    assert cli.main(["size", str(LIMITS), "--cell", "sense_amp", "--first-cut"]) == 2
    assert "bit cell only" in capsys.readouterr().err


def test_an_unknown_cell_is_refused_by_the_command():
    from padra import cli
    with pytest.raises(SystemExit):
        cli.main(["size", str(LIMITS), "--cell", "nokit_cell"])

# -----------------------------------------------------------------------------
# Sign-off check of a candidate
# -----------------------------------------------------------------------------
# A stand-in signoff on PATH writes values.csv for the corner it is given,
# from a table of bounds, and exits as told.

FAKE_SIGNOFF = """#!/usr/bin/env python3
import json, sys
from dataclasses import replace
from pathlib import Path
table = json.loads(Path("table.json").read_text())
corner = sys.argv[sys.argv.index("--corner") + 1]
Path("calls.txt").open("a").write(corner + "\\n")
entry = table[corner]
if entry["values"]:
    folder = Path("build/signoff/sram.sim.sense/spec")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    for row, values in entry["values"].items():
        lines += [f'{row},"{corner}, 3sigma of 20 samples",{value},x,layout' for value in values]
    (folder / "values.csv").write_text("\\n".join(lines) + "\\n")
sys.exit(entry["status"])
"""


def fake_check(tmp_path, monkeypatch, table):
    import json
    copy = tmp_path / "copy"
    copy.mkdir()
    (copy / "table.json").write_text(json.dumps(table))
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "signoff").write_text(FAKE_SIGNOFF)
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(sizing, "built_copy", lambda root, folder, proposal: copy)
    monkeypatch.setattr(sizing, "tool_environment", lambda: dict(os.environ))
    rows = (replace(OFFSET, corners=("tt_1v80_27", "ss_1v62_125")), DELAY)
    return rows, copy


def test_a_missed_row_stops_the_check_at_its_corner(tmp_path, monkeypatch):
    rows, copy = fake_check(tmp_path, monkeypatch, {
        "ss_1v62_125": {"status": 1, "values": {"sa_offset": [-10, 10], "sa_resolution": [0.9, 1.05]}},
        "tt_1v80_27": {"status": 0, "values": {"sa_offset": [-10, 10]}}})
    bounds = sizing.signoff_check(tmp_path, None, rows, tmp_path / "unused", first=["ss_1v62_125"])
    assert (copy / "calls.txt").read_text().split() == ["ss_1v62_125"]
    assert bounds["sa_resolution"] == {"ss_1v62_125": [0.9, 1.05]}
    assert sizing.signoff_missed(rows, bounds).startswith("sa_resolution at ss_1v62_125")


def test_a_met_candidate_runs_every_corner(tmp_path, monkeypatch):
    rows, copy = fake_check(tmp_path, monkeypatch, {
        "ss_1v62_125": {"status": 0, "values": {"sa_offset": [-10, 10], "sa_resolution": [0.6, 0.7]}},
        "tt_1v80_27": {"status": 0, "values": {"sa_offset": [-10, 10]}}})
    bounds = sizing.signoff_check(tmp_path, None, rows, tmp_path / "unused")
    assert sorted((copy / "calls.txt").read_text().split()) == ["ss_1v62_125", "tt_1v80_27"]
    assert sizing.signoff_missed(rows, bounds) == ""


def test_a_corner_that_screens_two_rows_is_checked_once(tmp_path, monkeypatch):
    rows, copy = fake_check(tmp_path, monkeypatch, {
        "ss_1v62_125": {"status": 0, "values": {"sa_offset": [-10, 10], "sa_resolution": [0.6, 0.7]}},
        "tt_1v80_27": {"status": 0, "values": {"sa_offset": [-10, 10]}}})
    sizing.signoff_check(tmp_path, None, rows, tmp_path / "unused", first=["ss_1v62_125", "ss_1v62_125"])
    assert (copy / "calls.txt").read_text().split() == ["ss_1v62_125", "tt_1v80_27"]


@pytest.mark.parametrize("status, values", [(1, {}), (2, {"sa_offset": [-10, 10], "sa_resolution": [0.6, 0.7]})])
def test_a_sign_off_that_ends_without_figures_or_in_error_fails(tmp_path, monkeypatch, status, values):
    rows, _ = fake_check(tmp_path, monkeypatch, {"ss_1v62_125": {"status": status, "values": values},
                                                 "tt_1v80_27": {"status": 0, "values": {"sa_offset": [-1, 1]}}})
    with pytest.raises(optimise.OptimiseError, match="exit status"):
        sizing.signoff_check(tmp_path, None, rows, tmp_path / "unused", first=["ss_1v62_125"])

# -----------------------------------------------------------------------------
# 500-sample verification, corner by corner
# -----------------------------------------------------------------------------

def fake_engine(offsets, delay=0.5, sigma=1.0):
    """An engine_run stand-in: offsets {corner: mean}, two samples a corner at mean -/+ sigma."""
    calls = []

    def run(problem_, netlist, corners, samples, seed, workers, folder):
        calls.append([corner.name for corner in corners])
        figures = {corner.name: [{"offset_mv": offsets[corner.name] + step, "resolution_ns": delay}
                                 for step in (-sigma, sigma)] for corner in corners}
        return figures, 1.0
    return run, calls


def test_verification_runs_the_screen_corners_first_and_stops_at_a_miss(tmp_path):
    # sigma of two samples at -/+ 1 is 1.414 mV; 30 mV less 4.5 sigma leaves a mean of 23.6 mV
    run, calls = fake_engine({"tt_1v80_27": 0.0, "ss_1v62_125": 0.0, "sf_1v98_125": 25.0})
    trial = optimise.Trial(5, dict(START), optimise.drawn_sizes(problem())[0])
    summaries, cpu, missed = sizing.verify(problem(), trial, 2, 1, tmp_path, 10002, first=["sf_1v98_125"], run=run)
    assert calls == [["sf_1v98_125"]] and cpu == 1.0
    assert missed.startswith("sa_offset at sf_1v98_125")
    assert summaries["sa_offset"].keys() == {"sf_1v98_125"}


def test_a_miss_at_the_last_corner_is_found_after_all_the_others(tmp_path):
    run, calls = fake_engine({"tt_1v80_27": 0.0, "ss_1v62_125": 0.0, "sf_1v98_125": 25.0})
    trial = optimise.Trial(5, dict(START), optimise.drawn_sizes(problem())[0])
    _, _, missed = sizing.verify(problem(), trial, 2, 1, tmp_path, 10002, first=["ss_1v62_125"], run=run)
    assert calls == [["ss_1v62_125"], ["tt_1v80_27"], ["sf_1v98_125"]]
    assert missed.startswith("sa_offset at sf_1v98_125")


@pytest.mark.parametrize("mean, held", [(23.5, True), (23.7, False)])
def test_a_verified_trial_just_inside_or_outside_its_band(tmp_path, mean, held):
    # band edge: |mean| + 4.5 * 1.414 = 30 at a mean of 23.636 mV
    run, calls = fake_engine({"tt_1v80_27": -mean, "ss_1v62_125": 0.0, "sf_1v98_125": 0.0})
    trial = optimise.Trial(5, dict(START), optimise.drawn_sizes(problem())[0])
    summaries, _, missed = sizing.verify(problem(), trial, 2, 1, tmp_path, 10002, run=run)
    assert (missed == "") == held
    if held:
        assert len(calls) == 3 and summaries["sa_resolution"].keys() == {"ss_1v62_125"}


@pytest.mark.parametrize("delay, held", [(0.99, True), (1.01, False)])
def test_the_resolution_at_its_only_corner_just_inside_or_outside_its_band(tmp_path, delay, held):
    # every sample at the same delay has sigma 0, so the band is the 1 ns limit itself
    run, _ = fake_engine({"tt_1v80_27": 0.0, "ss_1v62_125": 0.0, "sf_1v98_125": 0.0}, delay=delay)
    trial = optimise.Trial(5, dict(START), optimise.drawn_sizes(problem())[0])
    _, _, missed = sizing.verify(problem(), trial, 2, 1, tmp_path, 10002, run=run)
    assert (missed == "") == held and (held or missed.startswith("sa_resolution at ss_1v62_125"))


def test_a_verification_without_figures_at_a_corner_fails(tmp_path):
    def run(problem_, netlist, corners, samples, seed, workers, folder):
        return {}, 1.0
    trial = optimise.Trial(5, dict(START), optimise.drawn_sizes(problem())[0])
    with pytest.raises(optimise.OptimiseError, match="no figures"):
        sizing.verify(problem(), trial, 2, 1, tmp_path, 10002, run=run)


def test_a_corner_that_screens_two_rows_is_verified_once(tmp_path):
    # ss_1v62_125 is a screen corner of sa_offset and of sa_resolution alike
    run, calls = fake_engine({"tt_1v80_27": 0.0, "ss_1v62_125": 0.0, "sf_1v98_125": 0.0})
    trial = optimise.Trial(5, dict(START), optimise.drawn_sizes(problem())[0])
    _, _, missed = sizing.verify(problem(), trial, 2, 1, tmp_path, 10002,
                                 first=["ss_1v62_125", "sf_1v98_125", "ss_1v62_125"], run=run)
    assert missed == "" and calls == [["ss_1v62_125"], ["sf_1v98_125"], ["tt_1v80_27"]]
