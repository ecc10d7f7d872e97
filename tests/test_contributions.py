# =============================================================================
# test_contributions.py : mismatch contributions and the linear sigma
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from padra import characterise as chz
from padra import contributions as con
from padra import cli, engine, kit, measure, spec
from padra.contributions import ContributionError
from padra.engine import EngineError
from spice_run import require

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sram.limits.toml"
LAWS   = {kind: kit.mismatch_law(kind) for kind in kit.DEVICES}

# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------

FINGERED = """* fingered pair with swapped drain and source
.subckt pair INP INN OUT VDD VSS
XA1 d INP tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.00 nf=1 m=1
XA2 tail INP d VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.00 nf=1 m=1
XB1 e INN tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.00 nf=1 m=1
XL1 d e VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
"""


def test_fingers_sharing_four_nets_are_one_group():
    devices = engine.cell_devices(FINGERED, "pair")
    groups = con.find_groups(devices, LAWS)
    assert [(group.names, group.fingers) for group in groups] == [(("xa1", "xa2"), 2), (("xb1",), 1), (("xl1",), 1)]
    assert groups[0].label == "XA1 +1" and groups[1].label == "XB1"
    assert groups[0].finger_sigma == pytest.approx(LAWS["nfet_01v8"].sigma(1.0, 0.15))
    assert groups[2].finger_sigma == pytest.approx(LAWS["pfet_01v8"].sigma(0.42, 0.15))


def test_group_of_unequal_fingers_fails():
    text = FINGERED.replace("XA2 tail INP d VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.00",
                            "XA2 tail INP d VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.90")
    with pytest.raises(ContributionError, match="unequal size"):
        con.find_groups(engine.cell_devices(text, "pair"), LAWS)


def test_device_without_nets_fails():
    with pytest.raises(ContributionError, match="nets unknown"):
        con.find_groups([engine.Device("xdut.x1", "nfet_01v8", 0.42, 0.15)], LAWS)


def test_runs_shift_one_group_each_way():
    devices = engine.cell_devices(FINGERED, "pair")
    groups = con.find_groups(devices, LAWS)
    shifts = con.run_shifts(groups, len(devices))
    assert con.run_count(groups) == 7
    assert np.array_equal(shifts(0), np.zeros(4))
    sigma = groups[0].finger_sigma
    assert np.allclose(shifts(1), [sigma, sigma, 0, 0]) and np.allclose(shifts(2), [-sigma, -sigma, 0, 0])
    assert np.allclose(shifts(6), [0, 0, 0, -groups[2].finger_sigma])

# -----------------------------------------------------------------------------
# Linear forms
# -----------------------------------------------------------------------------

def group(name, fingers=1, sigma=0.01):
    return con.Group("nfet_01v8", "g", (name, "vss"), "vss", tuple(range(fingers)), (name,) * fingers,
                     1.0, 0.15, sigma)


def runs(nominal, changes, figure="f_mv"):
    """Figures by run for groups whose plus and minus runs change the figure by the given pairs."""
    found = [{figure: nominal}]
    for plus, minus in changes:
        found += [{figure: nominal + plus}, {figure: nominal + minus}]
    return found


def test_term_sensitivity_contribution_and_curvature():
    term = con.Term(group("a", fingers=4, sigma=0.01), 100.0, 104.0, 97.0)
    assert term.sensitivity == pytest.approx(7.0 / 0.02)
    assert term.contribution == pytest.approx(350.0 * 0.01 / 2)
    assert term.curvature == pytest.approx(1.0 / 7.0)
    assert con.Term(group("b"), 100.0, 100.5, 100.3).curvature == pytest.approx(4.0)
    assert con.Term(group("c"), 100.0, 100.0, 100.0).curvature is None


@pytest.mark.parametrize("changes, order", [(((3.0, -3.0), (1.0, -1.0)), ["a", "b"]),
                                             (((1.0, -1.0), (3.0, -3.0)), ["b", "a"])],
                         ids=["larger first", "larger second"])
def test_shares_sorted_largest_first(changes, order):
    groups = [group("a"), group("b")]
    form = con.linear_form(groups, runs(50.0, changes), "f_mv")
    shares = form.shares()
    assert [term.group.names[0] for term, _ in shares] == order
    assert [share for _, share in shares] == pytest.approx([0.9, 0.1])
    assert form.sigma == pytest.approx(math.sqrt(10.0))


def test_equal_shares_keep_group_order():
    form = con.linear_form([group("a"), group("b")], runs(50.0, ((2.0, -2.0), (-2.0, 2.0))), "f_mv")
    assert [term.group.names[0] for term, _ in form.shares()] == ["a", "b"]


def test_missing_group_run_fails():
    groups = [group("a"), group("b")]
    with pytest.raises(ContributionError, match="5 needed"):
        con.linear_form(groups, runs(50.0, ((1.0, -1.0),)), "f_mv")


@pytest.mark.parametrize("broken", [{}, {"f_mv": math.nan}, {"other_mv": 1.0}, None],
                         ids=["empty", "not finite", "other figure", "no run"])
def test_missing_figure_in_a_run_fails(broken):
    figures = runs(50.0, ((1.0, -1.0), (2.0, -2.0)))
    figures[3] = broken
    with pytest.raises(ContributionError, match="run 3"):
        con.linear_form([group("a"), group("b")], figures, "f_mv")

# -----------------------------------------------------------------------------
# Two-part figures
# -----------------------------------------------------------------------------

def two_lobes():
    """Two lobes over three groups of 1, 2 and 4 fingers, with per-finger sensitivities."""
    groups = [group("a", 1, 0.030), group("b", 2, 0.020), group("c", 4, 0.010)]
    # Figure change per volt of one finger's own shift
    per_finger = {"q": np.array([400.0, -150.0, 600.0]), "qb": np.array([-350.0, 300.0, 250.0])}
    nominal = {"q": 100.0, "qb": 104.0}
    figures = [{f"read_snm_{side}_mv": nominal[side] for side in per_finger}]
    for k, found in enumerate(groups):
        for sign in (1, -1):
            figures.append({f"read_snm_{side}_mv": nominal[side] + sign * found.fingers * per_finger[side][k]
                            * found.finger_sigma for side in per_finger})
    return groups, figures, per_finger, nominal


def test_lesser_lobe_against_direct_numpy_draws():
    groups, figures, per_finger, nominal = two_lobes()
    found = con.estimate(groups, figures, "read_snm_mv")

    # Every finger drawn on its own, each lobe moved by its per-finger sensitivity
    generator = np.random.default_rng(20001)
    lobes = {side: np.full(400000, nominal[side]) for side in per_finger}
    for k, each in enumerate(groups):
        draws = generator.standard_normal((400000, each.fingers)) * each.finger_sigma
        for side in per_finger:
            lobes[side] = lobes[side] + per_finger[side][k] * draws.sum(axis=1)
    lesser = np.minimum(lobes["q"], lobes["qb"])
    assert found.mean == pytest.approx(lesser.mean(), rel=0.003)
    assert found.sigma == pytest.approx(lesser.std(ddof=1), rel=0.01)

    # Clark's moments of the least of two correlated normals
    a, b = found.forms
    ca = np.array([term.contribution for term in a.terms])
    cb = np.array([term.contribution for term in b.terms])
    theta = math.sqrt(ca @ ca + cb @ cb - 2 * ca @ cb)
    alpha = (a.nominal - b.nominal) / theta
    phi = math.exp(-alpha ** 2 / 2) / math.sqrt(2 * math.pi)
    big_phi = 0.5 * (1 + math.erf(alpha / math.sqrt(2)))
    mean = a.nominal * (1 - big_phi) + b.nominal * big_phi - theta * phi
    second = ((a.nominal ** 2 + ca @ ca) * (1 - big_phi) + (b.nominal ** 2 + cb @ cb) * big_phi
              - (a.nominal + b.nominal) * theta * phi)
    assert found.mean == pytest.approx(mean, rel=0.002)
    assert found.sigma == pytest.approx(math.sqrt(second - mean ** 2), rel=0.01)


@pytest.mark.parametrize("first, second", [(100.0, 140.0), (140.0, 100.0)], ids=["q lower", "qb lower"])
def test_far_apart_lobes_give_the_lower_one(first, second):
    groups = [group("a"), group("b")]
    figures = [{"hold_snm_q_mv": first, "hold_snm_qb_mv": second}]
    for plus, minus in ((2.0, -2.0), (1.0, -1.0)):
        figures += [{"hold_snm_q_mv": first + plus, "hold_snm_qb_mv": second - plus},
                    {"hold_snm_q_mv": first + minus, "hold_snm_qb_mv": second - minus}]
    found = con.estimate(groups, figures, "hold_snm_mv")
    assert found.mean == pytest.approx(100.0, abs=0.01)
    assert found.sigma == pytest.approx(math.sqrt(5.0), rel=0.01)


@pytest.mark.parametrize("first, second", [(0.50, 0.62), (0.62, 0.50)], ids=["blb slower", "bl slower"])
def test_resolution_takes_the_slower_polarity(first, second):
    groups = [group("a")]
    figures = [{"resolution_bl_ns": first, "resolution_blb_ns": second},
               {"resolution_bl_ns": first + 0.01, "resolution_blb_ns": second + 0.02},
               {"resolution_bl_ns": first - 0.01, "resolution_blb_ns": second - 0.02}]
    found = con.estimate(groups, figures, "resolution_ns")
    assert found.mean == pytest.approx(0.62, abs=1e-3)
    assert found.sigma == pytest.approx(0.02 if second > first else 0.01, rel=0.01)


def test_parts_over_different_groups_fail():
    first = con.Linear("a_mv", 1.0, (con.Term(group("a"), 1.0, 1.1, 0.9),))
    second = con.Linear("b_mv", 1.0, (con.Term(group("b"), 1.0, 1.1, 0.9),))
    with pytest.raises(ContributionError, match="different groups"):
        con.extreme_of(min, first, second)

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def rows_by_name():
    return {row.name: row for row in spec.read_rows(LIMITS)}


def single(mean, sigma):
    return con.Estimate(mean, sigma, (con.Linear("f_mv", mean, (con.Term(group("a"), mean, mean + sigma,
                                                                         mean - sigma),)),))


@pytest.mark.parametrize("row_name, mean, status", [
    ("write_margin", 200.03 + 3 * 10.0, "met"), ("write_margin", 199.97 + 3 * 10.0, "missed"),
    ("sa_offset", 29.97 - 3 * 5.0, "met"), ("sa_offset", 30.03 - 3 * 5.0, "missed"),
    ("sa_offset", -29.97 + 3 * 5.0, "met"), ("sa_offset", -30.03 + 3 * 5.0, "missed"),
])
def test_row_just_inside_and_past_its_limit(row_name, mean, status):
    row = rows_by_name()[row_name]
    corner = spec.read_corners(LIMITS)[0]
    sigma = 10.0 if row_name == "write_margin" else 5.0
    lines = con.row_lines([row], [corner], {(row.name, corner.name): single(mean, sigma)}, {})
    assert lines[0][7] == status


@pytest.mark.parametrize("first, second, worst", [(300.0, 280.0, "ss_1v62_125"), (280.0, 300.0, "tt_1v80_27")],
                         ids=["second worse", "first worse"])
def test_worst_corner_of_linear_estimates(first, second, worst):
    row = rows_by_name()["write_margin"]
    found = {"tt_1v80_27": single(first, 20.0), "ss_1v62_125": single(second, 20.0)}
    assert chz.worst_corner(row, found)[0] == worst

# -----------------------------------------------------------------------------
# Runs through the engine
# -----------------------------------------------------------------------------
# A cell of two fingered pfet diodes and one single pfet diode of twice the
# finger width, each fed a fixed current, and two lone devices. The figure
# linear_mv is a written sum of delvto, so its sensitivities are known.

CELL = """* contributions test cell
.subckt lin PA PB VDD VSS
XN1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XP2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN3A VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.00 nf=1 m=1
XN3B VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.00 nf=1 m=1
XPA1 PA PA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 m=1
XPA2 PA PA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 m=1
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.00 nf=1 m=1
.ends
"""

COEFFICIENTS = {"xn1": ("nfet_01v8", 2.0), "xp2": ("pfet_01v8", -0.5), "xn3a": ("nfet_01v8", 0.3),
                "xn3b": ("nfet_01v8", 0.3)}

CIRCUIT = ["xdut pa pb vdd 0 lin", "Vdd vdd 0 {vdd}", "Ia pa 0 20u", "Ib pb 0 20u"]


def control(extra=()):
    total = " + ".join(f"{weight} * @m.xdut.{name}.msky130_fd_pr__{kind}[delvto]"
                       for name, (kind, weight) in COEFFICIENTS.items())
    return ("op", f"let linear = 1000 * ({total})", "let pair = 1000 * (v(vdd) - v(pa))",
            "let single = 1000 * (v(vdd) - v(pb))", *extra,
            'echo "linear_mv $&linear" >> figures.txt', 'echo "pair_mv $&pair" >> figures.txt',
            'echo "single_mv $&single" >> figures.txt')


def read_figures(folder):
    path = Path(folder) / "figures.txt"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            figures[words[0]] = float(words[1])
        except (IndexError, ValueError):
            raise measure.MeasureError(f"{path}: unparsed line {line!r}")
    return figures


def run_cell(tmp_path, extra=()):
    bench = engine.Bench("bitcell", "test bench", tuple(CIRCUIT), control(extra))
    corner = spec.read_corners(LIMITS)[0]
    return con.run(bench, "lin", CELL, [corner], tmp_path / "run", workers=1, laws=LAWS, measure=read_figures)


@pytest.fixture(scope="module")
def cell_runs(tmp_path_factory):
    groups, figures, cpu, _ = run_cell(tmp_path_factory.mktemp("contributions"))
    return groups, figures["tt_1v80_27"]


def terms_by_name(groups, figures, figure):
    return {term.group.names[0]: term for term in con.linear_form(groups, figures, figure).terms}


def test_known_sensitivities_recovered(cell_runs):
    groups, figures = cell_runs
    terms = terms_by_name(groups, figures, "linear_mv")
    # Figure in mV, sensitivity per volt of the group's common shift
    assert terms["xn1"].sensitivity == pytest.approx(2000.0, rel=0.01)
    assert terms["xp2"].sensitivity == pytest.approx(-500.0, rel=0.01)
    assert terms["xn3a"].sensitivity == pytest.approx(600.0, rel=0.01)
    for name in ("xpa1", "xpb"):
        assert abs(terms[name].sensitivity) < 1e-6
    sigma = LAWS["nfet_01v8"].sigma(1.0, 0.15)
    assert terms["xn3a"].contribution == pytest.approx(0.3 * math.sqrt(2) * 1000 * sigma, rel=0.01)
    assert terms["xn3a"].curvature == pytest.approx(0.0, abs=1e-3)


def test_two_fingers_against_one_device_of_twice_the_width(cell_runs):
    groups, figures = cell_runs
    pair = terms_by_name(groups, figures, "pair_mv")["xpa1"]
    single = terms_by_name(groups, figures, "single_mv")["xpb"]
    assert pair.group.fingers == 2 and single.group.fingers == 1
    # A pfet's sigma has no geometry factor, so two fingers of W match one of
    # 2 W; the narrow fingers' own threshold leaves their S 2 % apart
    assert pair.contribution == pytest.approx(single.contribution, rel=0.03)
    assert pair.contribution == pytest.approx(pair.sensitivity * LAWS["pfet_01v8"].sigma(1.0, 0.15, fingers=2))
    assert pair.sensitivity == pytest.approx(single.sensitivity, rel=0.03)
    # A positive pfet delvto lowers the threshold magnitude, and so the diode's Vsg
    assert pair.sensitivity < 0


def test_linear_sigma_against_monte_carlo(cell_runs, tmp_path):
    """400 engine samples, every finger drawn on its own, against the linear sigma of each figure."""
    groups, figures = cell_runs
    bench = engine.Bench("bitcell", "test bench", tuple(CIRCUIT), control())
    corner = spec.read_corners(LIMITS)[0]
    batch = engine.Batch(bench, "lin", CELL, [corner], 400, tmp_path / "run", seed=10001, laws=LAWS,
                         chunk=400, measure=read_figures)
    samples = engine.run_batch(batch).figures[corner.name]
    for figure in ("linear_mv", "pair_mv", "single_mv"):
        sampled = np.std([found[figure] for found in samples], ddof=1)
        assert con.linear_form(groups, figures, figure).sigma == pytest.approx(sampled, rel=0.10), figure


def test_lost_delvto_fails(tmp_path, monkeypatch):
    """A reset after the alters restores the parsed delvto, which the read-back must catch."""
    plain = engine.worker_deck
    monkeypatch.setattr(engine, "worker_deck", lambda job, header: plain(job, header).replace("\nop\n", "\nreset\nop\n"))
    with pytest.raises(EngineError, match="not nominal plus draw"):
        run_cell(tmp_path)


def test_garbled_figure_file_fails(tmp_path):
    with pytest.raises(EngineError, match="unparsed line"):
        run_cell(tmp_path, ['echo "linear_mv twelve" >> figures.txt'])


def test_error_in_the_ngspice_log_fails(tmp_path):
    with pytest.raises(EngineError, match="ngspice.log"):
        run_cell(tmp_path, ["let broken = v(nokit)"])

# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_command_reports_rows_groups_and_monte_carlo(tmp_path, monkeypatch, capsys):
    require(ROOT / "build" / "benches" / "bitcell.spice")
    require(ROOT / "build" / "netlist" / "sram_cell.spice")
    monkeypatch.chdir(ROOT)
    report = tmp_path / "contributions.rst"
    assert cli.main(["contributions", "--cells", "sram_cell", "--corners", "fs_1v62_125", "--workers", "1",
                     "--monte-carlo", "3", "--report", str(report)]) == 0
    text = report.read_text()
    assert "Made by ``padra contributions --cells sram_cell" in text
    for row in ("hold_snm", "read_snm", "write_margin"):
        assert f"Row {row} at fs_1v62_125" in text
    assert "Monte Carlo sigma" in text and "XPG1" in text
    assert "array_pattern" in text and "not estimated" in text


@pytest.mark.parametrize("arguments", [["--monte-carlo", "1"], ["--monte-carlo", "-2"], ["--workers", "0"]])
def test_command_refuses_bad_counts(arguments, capsys):
    assert cli.main(["contributions", *arguments]) == 2
