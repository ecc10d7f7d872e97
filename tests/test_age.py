# =============================================================================
# test_age.py : padra age, the read SNM against NBTI stress time
# =============================================================================

import itertools
import math
from pathlib import Path

import numpy as np
import pytest

from padra import age, aged_read, aging, cli, engine, spec
from padra import contributions as con
from padra.age import AgeError
from spice_run import require

ROOT   = Path(__file__).resolve().parents[1]
BENCH  = ROOT / "build" / "benches" / "bitcell.spice"
CELL   = ROOT / "build" / "netlist" / "sram_cell.spice"
LIMITS = ROOT / "signoff" / "sram.limits.toml"
SEED   = 10001

# -----------------------------------------------------------------------------
# Stress times
# -----------------------------------------------------------------------------

def test_times_out_of_order_are_sorted_with_fresh_first():
    assert age.stress_times([1e4, 1e2, 1e3, 1e2]) == (0.0, 1e2, 1e3, 1e4)
    assert age.parse_times("1e8,600,0,1e2") == (0.0, 1e2, 600.0, 1e8)


@pytest.mark.parametrize("values, message", [
    ([1e2, -1.0], "negative"),
    ([-1e-9], "negative"),
    ([float("nan")], "not a number"),
    ([float("inf")], "not a number"),
    (["1e2"], "not a number"),
    ([True], "not a number"),
    ([0.0], "no stress time above 0"),
    ([], "no stress time above 0"),
])
def test_bad_times_fail(values, message):
    with pytest.raises(AgeError, match=message):
        age.stress_times(values)


def test_garbled_time_list_fails():
    with pytest.raises(AgeError, match="'1e'"):
        age.parse_times("1e2,1e,1e4")


def test_zero_time_ages_nothing_and_later_times_do():
    model = aging.read_model()
    assert age.shifts_at(model, 0, SEED, 3) == {"XPU1": 0.0, "XPU2": 0.0}
    assert set(age.expected_changes(age.shifts_at(model, 0, SEED, 3)).values()) == {0.0}
    aged = age.shifts_at(model, 1e4, SEED, 3)
    assert all(value > 0 for value in aged.values())
    assert aged == {role: aging.shift(model, 1e4, SEED, role, 3) for role in aged_read.PULL_UPS}

# -----------------------------------------------------------------------------
# Ratios and the worst corner
# -----------------------------------------------------------------------------

def points(*lows):
    """Points with sigma 0, so that each mean is its mean minus 3 sigma, the first at time 0."""
    return [age.Point(float(index and 10 ** (index + 1)), 20, low, 0.0) for index, low in enumerate(lows)]


def test_ratio_is_aged_over_fresh_low():
    found = [age.Point(0.0, 20, 200.0, 10.0), age.Point(1e4, 20, 190.0, 11.0)]
    assert age.ratios(found) == pytest.approx([1.0, 157.0 / 170.0])


@pytest.mark.parametrize("found, message", [
    (points(0.0, -5.0), "no meaning"),
    (points(-10.0, -20.0), "no meaning"),
    ([age.Point(1e2, 20, 200.0, 1.0)], "no fresh point"),
    ([], "no fresh point"),
])
def test_ratio_without_a_positive_fresh_figure_fails(found, message):
    with pytest.raises(AgeError, match=message):
        age.ratios(found)


@pytest.mark.parametrize("order", list(itertools.permutations(["tt_1v80_27", "sf_1v62_125", "sf_1v98_125"])))
def test_worst_ratio_in_every_order(order):
    values = {"tt_1v80_27": 0.97, "sf_1v62_125": 0.91, "sf_1v98_125": 0.93}
    assert age.worst_ratio({name: values[name] for name in order}) == ("sf_1v62_125", 0.91)


@pytest.mark.parametrize("by_corner, message", [({}, "no corner"), ({"tt": float("nan")}, "not a number"),
                                                 ({"tt": None}, "not a number")])
def test_worst_ratio_of_nothing_fails(by_corner, message):
    with pytest.raises(AgeError, match=message):
        age.worst_ratio(by_corner)


def test_worst_table_names_the_least_ratio_at_each_time():
    found = {"a": points(200.0, 190.0, 150.0), "b": points(100.0, 90.0, 80.0)}
    # At the first aged time b falls by 10 %, a by 5 %; at the second a by 25 %, b by 20 %
    rows = [line.split() for line in age.worst_table(["a", "b"], found) if line[:1].isdigit()]
    assert [row[:3] for row in rows] == [["1e2", "b", "0.9000"], ["1e3", "a", "0.7500"]]
    rows = [line.split() for line in age.worst_table(["b", "a"], found) if line[:1].isdigit()]
    assert [row[:3] for row in rows] == [["1e2", "b", "0.9000"], ["1e3", "a", "0.7500"]]

# -----------------------------------------------------------------------------
# Second method
# -----------------------------------------------------------------------------

def test_linear_sigma_by_hand():
    # 3 mV fresh; S of 0.1 and 0.2 mV per mV on a 10 mV shift sigma add 1 and 2 mV
    assert age.linear_sigma(3.0, [100.0, -200.0], 0.010) == pytest.approx(math.sqrt(9 + 1 + 4))
    assert age.linear_sigma(0.0, [100.0], 0.010) == pytest.approx(1.0)


@pytest.mark.parametrize("fresh, values, shift, message", [
    (-1.0, [1.0], 0.01, "at least 0"), (1.0, [1.0], -0.01, "at least 0"),
    (float("nan"), [1.0], 0.01, "at least 0"), (1.0, [], 0.01, "no pull-up"),
])
def test_linear_sigma_of_bad_input_fails(fresh, values, shift, message):
    with pytest.raises(AgeError, match=message):
        age.linear_sigma(fresh, values, shift)


def test_second_method_by_hand():
    model = aging.read_model()
    # 42.2 mV mean and 21.2 mV sigma of shift at 10,000 s; S in mV per V of delvto
    found = age.second_method({"read_snm_q_mv": {"XPU1": 100.0, "XPU2": -1.0}}, "read_snm_q_mv", 3.0, model, 1e4)
    # A pull-up whose stronger drive (positive delvto) raises the SNM loses SNM as it ages
    assert found.mean_change == pytest.approx(-99.0 * 0.0422)
    assert found.aging_part == pytest.approx(math.hypot(100 * 0.0212, 0.0212))
    assert found.sigma == pytest.approx(math.hypot(3.0, found.aging_part))


def test_second_method_without_both_pull_ups_fails():
    with pytest.raises(AgeError, match="not of"):
        age.second_method({"read_snm_q_mv": {"XPU1": 100.0}}, "read_snm_q_mv", 3.0, aging.read_model(), 1e4)


NETLIST = """* sram_cell
.subckt sram_cell BL BLB WL VDD VSS
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XPG1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.175
XPG2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.175
.ends sram_cell
"""


def sensitivity_runs(groups, slopes, nominals):
    """Runs of run_shifts order whose lobes move by slopes[lobe][group label] per volt."""
    runs = [dict(nominals)]
    for group in groups:
        for sign in (1.0, -1.0):
            runs.append({lobe: nominals[lobe] + sign * group.finger_sigma * slopes[lobe].get(group.label, 0.0)
                         for lobe in age.LOBES})
    return runs


@pytest.mark.parametrize("nominals, lesser", [
    ({"read_snm_q_mv": 200.0, "read_snm_qb_mv": 210.0}, "read_snm_q_mv"),
    ({"read_snm_q_mv": 210.0, "read_snm_qb_mv": 200.0}, "read_snm_qb_mv"),
])
def test_pull_up_sensitivities_from_contribution_runs(nominals, lesser):
    devices = engine.cell_devices(NETLIST, "sram_cell")
    groups = con.find_groups(devices)
    slopes = {"read_snm_q_mv": {"XPU1": 120.0, "XPU2": -1.0, "XPD1": 500.0},
              "read_snm_qb_mv": {"XPU1": -2.0, "XPU2": 110.0, "XPD2": 480.0}}
    found, picked = age.pull_up_sensitivities(groups, devices, aged_read.pull_ups(NETLIST),
                                              sensitivity_runs(groups, slopes, nominals))
    assert picked == lesser
    for lobe in age.LOBES:
        for role in aged_read.PULL_UPS:
            assert found[lobe][role] == pytest.approx(slopes[lobe][role])


def test_pull_up_shared_with_a_second_finger_fails():
    netlist = NETLIST.replace("XPG1", "XPU3 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3\nXPG1")
    devices = engine.cell_devices(netlist, "sram_cell")
    groups = con.find_groups(devices)
    pull_ups = {"XPU1": "xdut.xpu1", "XPU2": "xdut.xpu2"}
    runs = sensitivity_runs(groups, {lobe: {} for lobe in age.LOBES}, {lobe: 200.0 for lobe in age.LOBES})
    with pytest.raises(AgeError, match="not a group of its own"):
        age.pull_up_sensitivities(groups, devices, pull_ups, runs)

# -----------------------------------------------------------------------------
# Changes read back by the deck
# -----------------------------------------------------------------------------

EXPECTED = "t01_xpu1 XPU1 -4.0e-02\nt01_xpu1 XPU2 0.0\n"


@pytest.mark.parametrize("applied, expected, message", [
    (None, EXPECTED, "applied.txt: missing"),
    (EXPECTED, None, "expected.txt: missing"),
    ("t01_xpu1 XPU1 -4.0e-02\nt01_xpu1 XPU9 0.0\n", EXPECTED, "unparsed"),
    ("t01_xpu1 XPU1 abc\nt01_xpu1 XPU2 0.0\n", EXPECTED, "unparsed"),
    ("t01_xpu1 XPU1 -4.0e-02\n", EXPECTED, "do not match"),
    ("t01_xpu1 XPU1 -4.0e-02\nt01_xpu1 XPU1 -4.0e-02\n", EXPECTED, "bad entry"),
    ("t01_xpu1 XPU1 -3.9e-02\nt01_xpu1 XPU2 0.0\n", EXPECTED, "not -0.04"),
])
def test_changes_checked(tmp_path, applied, expected, message):
    for name, text in (("applied.txt", applied), ("expected.txt", expected)):
        if text is not None:
            (tmp_path / name).write_text(text)
    with pytest.raises(AgeError, match=message):
        age.check_changes(tmp_path)


def test_changes_that_match_pass(tmp_path):
    (tmp_path / "applied.txt").write_text("t01_xpu1 XPU1 -4.00000001e-02\nt01_xpu1 XPU2 0.0\n")
    (tmp_path / "expected.txt").write_text(EXPECTED)
    age.check_changes(tmp_path)

# -----------------------------------------------------------------------------
# The command's inputs
# -----------------------------------------------------------------------------

def run_command(capsys, *words):
    status = cli.main(["age", str(LIMITS), *words])
    return status, capsys.readouterr().err


def test_missing_model_file_fails(tmp_path, capsys):
    status, error = run_command(capsys, "--model", str(tmp_path / "nokit.toml"))
    assert status == 1 and "aging model file missing" in error


def test_model_without_an_exponent_fails(tmp_path, capsys):
    text = aging.DEFAULT_MODEL.read_text()
    path = tmp_path / "model.toml"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("sigma_exponent")))
    status, error = run_command(capsys, "--model", str(path))
    assert status == 1 and "no sigma_exponent" in error


def test_negative_time_fails_on_the_command_line(capsys):
    status, error = run_command(capsys, "--times", "1e2,-1e3")
    assert status == 1 and "stress time -1000 s is negative" in error


def test_second_method_time_outside_the_times_fails(capsys):
    status, error = run_command(capsys, "--times", "1e2,1e3")
    assert status == 1 and "second method's stress time 10000 s" in error


def test_unknown_corner_fails(capsys):
    status, error = run_command(capsys, "--corners", "tt_1v80_27,nokit_corner")
    assert status == 1 and "unknown corners nokit_corner" in error

# -----------------------------------------------------------------------------
# A run on the schematic cell
# -----------------------------------------------------------------------------

SAMPLES = 3


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    """padra age's run with times out of order, and the plain bit-cell bench, on the same draws."""
    folder = tmp_path_factory.mktemp("age")
    tt = spec.read_corners(LIMITS)[0]
    bench = engine.read_bench(require(BENCH), "bitcell")
    netlist = require(CELL).read_text()
    found, result = age.run(bench, "sram_cell", netlist, [tt], aging.read_model(), [1e6, 0, 1e2], SAMPLES,
                            folder / "aged", SEED, workers=2)
    fresh = engine.run_batch(engine.Batch(bench, "sram_cell", netlist, [tt], SAMPLES, folder / "fresh",
                                          seed=SEED, workers=2))
    return (found[tt.name], [figures[age.figure_name(0)] for figures in result.figures[tt.name]],
            [figures["read_snm_mv"] for figures in fresh.figures[tt.name]])


def test_zero_stress_time_gives_the_fresh_figures_exactly(short_run):
    found, at_zero, fresh = short_run
    assert found[0].time == 0
    assert at_zero == fresh
    values = np.array(fresh)
    assert found[0].mean == values.mean()
    assert found[0].sigma == values.std(ddof=1)
    assert found[0].change_sigma == 0.0


def test_run_sorts_its_times_and_ages_the_read_snm(short_run):
    found, _, _ = short_run
    assert [item.time for item in found] == [0.0, 1e2, 1e6]
    assert found[0].mean > found[1].mean > found[2].mean
