# =============================================================================
# sizing.py : padra size, from first cut to verified proposal
# =============================================================================

import csv
import math
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from padra import characterise, engine, first_cut, optimise, spec
from padra import contributions as con
from padra.proposal import DeviceSize, Proposal, RowPrediction

CONFIG = "signoff/sram.toml"

# -----------------------------------------------------------------------------
# The bit cell as a problem
# -----------------------------------------------------------------------------
# Search ranges in um. The pull-down and pass gate stay in one diffusion
# strip in the generator, so their widths range independently; the pull-up
# is held near minimum width, as a wide pull-up only costs write margin.

BITCELL_VARIABLES = (
    optimise.Variable("pd_w", 0.420, 1.200, (("XPD1", "w"), ("XPD2", "w"))),
    optimise.Variable("pg_w", 0.420, 0.800, (("XPG1", "w"), ("XPG2", "w"))),
    optimise.Variable("pg_l", 0.150, 0.300, (("XPG1", "l"), ("XPG2", "l"))),
    optimise.Variable("pu_w", 0.420, 0.600, (("XPU1", "w"), ("XPU2", "w"))),
    optimise.Variable("pu_l", 0.150, 0.500, (("XPU1", "l"), ("XPU2", "l"))),
)


def bitcell_problem(datasheet, root, start):
    """The bit cell's variables, rows and corners; start holds the first cut's sizes by device."""
    rows = tuple(row for row in spec.read_rows(datasheet) if row.bench == "bitcell" and not row.stretch)
    if not rows:
        raise optimise.OptimiseError(f"{datasheet}: no bit-cell rows")
    netlist = root / "build" / "netlist" / "sram_cell.spice"
    deck = root / "build" / "benches" / "bitcell.spice"
    for path in (netlist, deck):
        if not path.is_file():
            raise optimise.OptimiseError(f"{path} missing: run make netlists benches")
    values = {}
    for variable in BITCELL_VARIABLES:
        device, dimension = variable.targets[0]
        if device not in start:
            raise optimise.OptimiseError(f"first cut has no size for {device}")
        values[variable.name] = start[device][0 if dimension == "w" else 1]
    return optimise.Problem("sram_cell", engine.read_bench(deck, "bitcell"), netlist.read_text(),
                            BITCELL_VARIABLES, rows, tuple(spec.read_corners(datasheet)), "read_ua", values)

# -----------------------------------------------------------------------------
# The sense amplifier as a problem
# -----------------------------------------------------------------------------
# Targets are the finger groups of the drawn amplifier. Each BL-side group
# and its BLB-side mirror share a variable, the dummies follow the input
# fingers' size, and the input count per side stays even for the layout's
# two common-centroid rows. The latch and tail keep L = 0.15 um; the
# precharge and output devices keep their drawn sizes. The drawn amplifier
# is the top of every range, so the study starts there.

SENSE_VARIABLES = (
    optimise.Variable("in_n",   2,     8,     (("XINL", "fingers"), ("XINR", "fingers")), step=2),
    optimise.Variable("in_w",   0.420, 2.000, (("XINL", "w"), ("XINR", "w"), ("XDUM", "w"))),
    optimise.Variable("in_l",   0.150, 0.500, (("XINL", "l"), ("XINR", "l"), ("XDUM", "l"))),
    optimise.Variable("nl_n",   1,     12,    (("XNL", "fingers"), ("XNR", "fingers")), step=1),
    optimise.Variable("nl_w",   0.420, 4.000, (("XNL", "w"), ("XNR", "w"))),
    optimise.Variable("pl_n",   1,     8,     (("XPL", "fingers"), ("XPR", "fingers")), step=1),
    optimise.Variable("pl_w",   0.420, 1.000, (("XPL", "w"), ("XPR", "w"))),
    optimise.Variable("tail_n", 1,     6,     (("XTAIL", "fingers"),), step=1),
)

# The schematic is exactly symmetric, and the offset search's first step puts
# no input on it, so without mismatch a small amplifier can sit on its
# metastable point past the end of the step. Nominal and contribution runs
# therefore raise the BL-side input threshold by 0.1 mV, under a fifth of
# the search's 0.5 mV step.
SENSE_IMBALANCE = (("XINL", 1e-4),)

# The schematic's mirror: nets swapped between the halves, and each figure's
# mirror figure with its sign
SENSE_MIRROR = con.Mirror({"BL": "BLB", "BLB": "BL", "DL": "DR", "DR": "DL", "XA": "XB", "XB": "XA",
                           "OUT": "OUTB", "OUTB": "OUT"},
                          {"offset_mv": ("offset_mv", -1.0), "resolution_ns": ("resolution_ns", 1.0),
                           "resolution_bl_ns": ("resolution_blb_ns", 1.0),
                           "resolution_blb_ns": ("resolution_bl_ns", 1.0)})


def sense_problem(datasheet, root):
    """The amplifier's variables, rows and corners, starting from the drawn sizes."""
    rows = tuple(row for row in spec.read_rows(datasheet) if row.bench == "sense" and not row.stretch)
    if not rows:
        raise optimise.OptimiseError(f"{datasheet}: no sense amplifier rows")
    netlist = root / "build" / "netlist" / "sense_amp.spice"
    deck = root / "build" / "benches" / "sense.spice"
    for path in (netlist, deck):
        if not path.is_file():
            raise optimise.OptimiseError(f"{path} missing: run make netlists benches")
    problem = optimise.Problem("sense_amp", engine.read_bench(deck, "sense"), netlist.read_text(), SENSE_VARIABLES,
                               rows, tuple(spec.read_corners(datasheet)), "-resolution_ns", {}, grouped=True,
                               mirror=SENSE_MIRROR, ranked=("sa_offset",), imbalance=SENSE_IMBALANCE)
    drawn, _ = optimise.drawn_sizes(problem)
    start = {}
    for variable in SENSE_VARIABLES:
        target, dimension = variable.targets[0]
        if target not in drawn:
            raise optimise.OptimiseError(f"the drawn amplifier has no group {target}")
        start[variable.name] = drawn[target][optimise.DIMENSIONS.index(dimension)]
    return replace(problem, start=start)

# -----------------------------------------------------------------------------
# Verification
# -----------------------------------------------------------------------------

def verify(problem, trial, samples, workers, folder, seed, first=(), run=None):
    """{row: {corner: Summary}}, CPU seconds and the first miss of the guard band as text ('' for none).

    Each corner that a row names runs as a batch of its own, the corners in
    first before the others, and the verification stops at the first corner
    where a row misses its guard band, so a refused trial costs one or a few
    corners instead of all of them. The engine fixes each draw by seed,
    corner and sample, so the order does not change a figure.
    """
    run = run or optimise.engine_run
    netlist = optimise.netlist_of(problem, trial.sizes)
    corners = [corner for corner in problem.corners if any(corner.name in row.corners for row in problem.rows)]
    first = list(dict.fromkeys(first))
    ordered = ([corner for name in first for corner in corners if corner.name == name]
               + [corner for corner in corners if corner.name not in first])
    summaries = {row.name: {} for row in problem.rows}
    cpu = 0.0
    for corner in ordered:
        figures, seconds = run(problem, netlist, [corner], samples, seed, workers, Path(folder) / corner.name)
        cpu += seconds
        if corner.name not in figures:
            raise optimise.OptimiseError(f"verification of trial {trial.number}: no figures at {corner.name}")
        for row in problem.rows:
            if corner.name in row.corners:
                found = characterise.summarise([sample[row.figure] for sample in figures[corner.name]])
                summaries[row.name][corner.name] = found
                margin = optimise.guard_margin(row, found)
                if margin < 0:
                    return summaries, cpu, (f"{row.name} at {corner.name} ({characterise.bound_text(row, found)} "
                                            f"against {characterise.limit_text(row)}) missed the guard band by "
                                            f"{-margin:.2f}")
    return summaries, cpu, ""


def project_copy(root, folder):
    """A copy of the project's tracked files, without build outputs."""
    listed = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True, check=True)
    if folder.exists():
        shutil.rmtree(folder)
    for name in listed.stdout.splitlines():
        source, target = root / name, folder / name
        if source.is_file():
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return folder


def signoff_check(root, proposal, rows, folder, samples=20, first=()):
    """{row: {corner: bounds}} of signoff sim on the extracted cell with the proposal applied to a copy.

    The corners in first run first, and the check stops at the first corner
    whose figures miss the guard band, so a refused trial costs few runs.
    """
    copy = built_copy(root, folder, proposal)
    environment = tool_environment()
    values = copy / "build" / "signoff" / f"sram.sim.{rows[0].bench}" / "spec" / "values.csv"
    bounds = {row.name: {} for row in rows}
    corners = sorted({corner for row in rows for corner in row.corners})
    first = [name for name in dict.fromkeys(first) if name in corners]
    for corner in first + [name for name in corners if name not in first]:
        command = ["signoff", "sim", CONFIG, rows[0].bench, "--corner", corner, "--samples", str(samples)]
        values.unlink(missing_ok=True)
        result = subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True)
        # exit status 1 is a missed row, whose figures are still written
        if result.returncode not in (0, 1) or not values.is_file():
            raise optimise.OptimiseError(f"{' '.join(command)}: exit status {result.returncode}\n"
                                         f"{(result.stdout + result.stderr)[-2000:]}")
        found = characterise.read_signoff_values(values)
        for row in rows:
            if corner in row.corners:
                if (row.name, corner) not in found:
                    raise optimise.OptimiseError(f"signoff sim gave no {row.name} at {corner}")
                bounds[row.name][corner] = [value for value, _ in found[(row.name, corner)]]
        if signoff_missed(rows, bounds):
            break
    return bounds


def signoff_missed(rows, bounds):
    """The first row and corner whose sign-off figures miss the guard band, as text, or an empty string.

    The sign-off gives mean minus and plus 3 sigma of its samples, so its
    mean and sigma follow from the two, and the guard band of the loop is
    held on them as on the engine's figures.
    """
    for row in rows:
        for corner, values in bounds[row.name].items():
            if len(values) != 2:
                raise optimise.OptimiseError(f"signoff sim gave {len(values)} bounds of {row.name} at {corner}, "
                                             "2 expected")
            low, high = sorted(values)
            found = characterise.Summary(0, (low + high) / 2, (high - low) / 6)
            margin = optimise.guard_margin(row, found)
            if margin < 0:
                return (f"{row.name} at {corner} ({characterise.bound_text(row, found)} against "
                        f"{characterise.limit_text(row)}, {-margin:.3f} inside the {optimise.GUARD} sigma band)")
    return ""

# -----------------------------------------------------------------------------
# Bit-line figures of the amplifier
# -----------------------------------------------------------------------------
# The stretch bench of a 16-cell column at ss, 1.62 V, 125 C on the extracted
# cells, for the drawn amplifier and the proposal, and the amplifier's input
# capacitance on the schematic at the same corner.

BITLINE_CORNER = "ss_1v62_125"


def built_copy(root, folder, proposal=None):
    """A copy of the project with the proposal applied and its netlists, layouts and benches built."""
    from padra import schematic
    copy = project_copy(root, folder)
    if proposal is not None:
        schematic.apply(proposal, copy)
    built = subprocess.run(["make", "netlists", "layouts", "benches"], cwd=copy, env=tool_environment(),
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise optimise.OptimiseError(f"make in {copy} failed:\n{(built.stdout + built.stderr)[-2000:]}")
    return copy


def tool_environment():
    return {**os.environ, "PATH": str(Path(sys.executable).parent) + os.pathsep + os.environ.get("PATH", "")}


def bitline_figures(copy, samples):
    """Swing summary and the lowest high-line voltage of each sample, in mV, from signoff sim in copy."""
    from padra import measure
    command = ["signoff", "sim", CONFIG, "bitline", "--corner", BITLINE_CORNER, "--samples", str(samples)]
    result = subprocess.run(command, cwd=copy, env=tool_environment(), capture_output=True, text=True)
    found = copy / "build" / "signoff" / "sram.sim.bitline" / "spec"
    values = characterise.read_signoff_values(found / "values.csv") if (found / "values.csv").is_file() else {}
    if ("bitline_swing", BITLINE_CORNER) not in values:
        raise optimise.OptimiseError(f"{' '.join(command)}: exit status {result.returncode}, no swing\n"
                                     f"{(result.stdout + result.stderr)[-2000:]}")
    low, high = sorted(value for value, _ in values[("bitline_swing", BITLINE_CORNER)])
    lows = []
    for sample in range(1, samples + 1):
        data = measure.read_columns(found / "bitline" / f"{BITLINE_CORNER}_sample_{sample}" / "bitline.txt", 4)
        lows.append(1000 * measure.bitline_low(data[:, 0], data[:, 2], data[:, 3], data[:, 4]))
    return characterise.Summary(samples, (low + high) / 2, (high - low) / 6), lows


def bitline_record(root, problem, proposal, folder, samples=20):
    """{"drawn" | "proposed": (input capacitance fF, swing Summary, high-line lows mV)}."""
    from padra import loading
    corner = next(corner for corner in problem.corners if corner.name == BITLINE_CORNER)
    record = {}
    for name, applied in (("drawn", None), ("proposed", proposal)):
        copy = built_copy(root, folder / f"bitline_{name}", applied)
        netlist = (copy / "build" / "netlist" / f"{problem.cell}.spice").read_text()
        capacitance = loading.input_capacitance(netlist, problem.cell, corner, folder / f"loading_{name}")
        record[name] = (capacitance, *bitline_figures(copy, samples))
    return record


def bitline_text(record):
    lines = [f"The table below gives the amplifier's load on the bit lines at {BITLINE_CORNER}, drawn and "
             "proposed. The input capacitance is the charge drawn from BL while it is lowered by 0.1 V with SAE "
             "low, on the schematic (padra.loading). The swing is the bit-line bench's figure at SAE on the "
             f"extracted cells, from ``signoff sim {CONFIG} bitline --corner {BITLINE_CORNER} --samples 20`` in a "
             "copy of the project, and the high-line low is the lowest that BLB, the line the read leaves high, "
             "falls to after SAE rises in those runs, which stop 0.3 ns after SAE.", ""]
    table = []
    for name in ("drawn", "proposed"):
        capacitance, swing, lows = record[name]
        table.append([name, f"{capacitance:.2f}", f"{swing.mean:.2f}", f"{swing.sigma:.2f}", f"{swing.low:.2f}",
                      f"{min(lows):.1f}", f"{sum(lows) / len(lows):.1f}"])
    return lines + characterise.rst_table(["amplifier", "input capacitance fF", "swing mean mV", "swing sigma mV",
                                           "swing mean - 3 sigma mV", "high-line low, least mV",
                                           "high-line low, mean mV"], table) + [""]

# -----------------------------------------------------------------------------
# Proposal and report
# -----------------------------------------------------------------------------

def proposal_of(problem, trial, summaries, command):
    """The proposal of a trial; without summaries it holds the devices only."""
    _, kinds = optimise.drawn_sizes(problem)
    devices = [DeviceSize(problem.cell, name, kinds[name], size[0], size[1], size[2] if len(size) > 2 else 1,
                          f"sizing loop, trial {trial.number} of the study", problem.corners[0].name)
               for name, size in sorted(trial.sizes.items())]
    if summaries is None:
        return Proposal(command, "sizing loop", devices, [])
    rows = []
    for row in problem.rows:
        corner, _ = characterise.worst_corner(row, summaries[row.name])
        summary = summaries[row.name][corner]
        unit = row.figure.rpartition("_")[2].replace("mv", "mV").replace("ua", "uA")
        two_sided = row.minimum is not None and row.maximum is not None
        rows.append(RowPrediction(row.name, row.figure, unit, round(summary.mean, 3), round(summary.sigma, 3),
                                  None if two_sided else round(summary.low if row.minimum is not None
                                                               else summary.high, 3),
                                  corner, f"engine, {summary.samples} samples, worst corner",
                                  round(summary.low, 3) if two_sided else None,
                                  round(summary.high, 3) if two_sided else None))
    return Proposal(command, "sizing loop", devices, rows)


def plot_trials(trials, path, cell):
    """Area against the tightest guard margin of every trial that ran."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    ran = [trial for trial in trials if not trial.failed]
    figure, axis = pyplot.subplots(figsize=(4.8, 3.2))
    for feasible, marker, label in ((True, "o", "guard band held"), (False, "x", "guard band missed")):
        chosen = [trial for trial in ran if trial.feasible == feasible]
        axis.plot([trial.tightest[1] / trial.sigmas.get(trial.tightest[0], 1.0) for trial in chosen],
                  [trial.area for trial in chosen], marker, linestyle="none", markersize=4, label=label)
    axis.axvline(0, color="black", linewidth=0.5)
    axis.set_xlabel("tightest guard margin / sigma of the figure", fontsize=8)
    axis.set_ylabel("cell area / um2", fontsize=8)
    axis.set_title(f"Sizing trials of {cell}", fontsize=9)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def judged_text(row, values):
    """The sign-off bounds that the row's limits judge."""
    shown = []
    if row.minimum is not None:
        shown.append(f"{min(values):.2f}")
    if row.maximum is not None:
        shown.append(f"{max(values):.2f}")
    return " / ".join(shown)


def value_text(value):
    return f"{value:.3f}" if isinstance(value, float) else str(value)


def size_text(size):
    width, length = size[:2]
    return f"{width:.3f}/{length:.3f}" + (f" x {size[2]}" if len(size) > 2 else "")


def worst_screen_corner(row, trial):
    """The corner of least linear margin among a trial's screen corners of a row."""
    found = trial.linear[row.name]
    return optimise.ranked_corners(row, found)[0]


TIE_LABELS = {"read_ua": "read uA (tt)", "-resolution_ns": "delay ns (tt)"}

START_TEXT = {"sram_cell": "the first cut", "sense_amp": "the drawn amplifier"}


def report(path, command, problem, settings, trials, chosen, summaries, verify_samples, bounds, cpu, wall,
           simulations, plot, refused, aged=None, study_wall=None, bitlines=None):
    names = [variable.name for variable in problem.variables]
    ranked = [row for row in problem.rows if row.name in problem.ranked]
    title = f"Sizing of {problem.cell}"
    lines = [title, "=" * len(title), "",
             f"Made by ``{command}``. The study ran {settings.trials} trials with Optuna's TPE sampler "
             f"(seed {settings.seed}), {START_TEXT.get(problem.cell, 'the start point')} as trial 0 and "
             f"{settings.startup - 1} scrambled Sobol points after it, widths and lengths on the 5 nm grid. "
             f"Each trial was screened without mismatch at all {len(problem.corners)} corners, then by its "
             "mismatch contributions (padra.contributions) at each row's screen corners. "
             f"Only a trial that the contributions placed inside every band was measured with {settings.samples} "
             "samples of padra.engine at those corners, and then the Monte Carlo figures judged it. "
             f"A row's guard margin is mean minus 3 sigma less its limit, less {optimise.GUARD} sigma "
             "(for a maximum, the mirror). The area is the box of the GDS that the layout generator writes.", ""]
    plain = [row.name for row in problem.rows if row.name not in problem.ranked]
    if plain:
        lines += [f"The screen corners of {', '.join(plain)} are the {settings.worst} corners of least nominal "
                  "margin of each trial.", ""]
    if problem.mirror is not None:
        lines += ["The schematic is drawn as two mirror images, so the contribution runs shift one side of each "
                  "mirrored pair of groups and count the other side's runs as the same runs seen in the mirror "
                  "(the offset changes sign and the two delay polarities swap).", ""]
    first = next((trial for trial in trials if trial.ranked), None)
    for row in ranked:
        if first is None:
            lines += [f"No trial ranked the corners of {row.name}, so no trial was screened on it.", ""]
            continue
        estimates = {corner: found for corner, found in first.linear_all[row.name].items()}
        order = optimise.ranked_corners(row, estimates)
        lines += [f"The nominal {row.name} cannot rank the corners, so its screen corners are the "
                  f"{settings.worst} of least linear margin from contributions at all of its corners in trial "
                  f"{first.number}: {', '.join(first.ranked[row.name])}. The table below gives that trial's "
                  "linear figures.", ""]
        table = [[corner, f"{estimates[corner].mean:.3f}", f"{estimates[corner].sigma:.3f}",
                  characterise.bound_text(row, estimates[corner]),
                  f"{row.margin(estimates[corner].low, estimates[corner].high):.3f}",
                  "yes" if corner in first.ranked[row.name] else ""] for corner in order]
        lines += characterise.rst_table(["corner", "linear mean", "linear sigma", "bound", "margin", "screen corner"],
                                        table)
        lines.append("")

    lines += ["1. Trials", "---------", "",
              "The trials are listed below, sizes in um. The tightest row is the one of least guard margin in "
              "sigmas of its figure, and its margin is given in its unit and in those sigmas, from the method "
              "named in the judged column.", ""]
    tie = TIE_LABELS.get(problem.tie, problem.tie)
    sign = -1 if problem.tie.startswith("-") else 1
    header = ["trial"] + names + ["area um2", tie, "tightest row", "margin", "sigmas", "judged by", "status"]
    table = []
    for trial in trials:
        row, margin = trial.tightest
        status = "failed" if trial.failed else ("held" if trial.feasible else "missed")
        table.append([str(trial.number)] + [value_text(trial.values[name]) for name in names]
                     + [f"{trial.area:.4f}" if math.isfinite(trial.area) else "none",
                        f"{sign * trial.tie:.3g}" if math.isfinite(trial.tie) else "none",
                        row or "none", f"{margin:.3g}" if math.isfinite(margin) else "none",
                        f"{margin / trial.sigmas[row]:.2f}" if row in trial.sigmas else "none",
                        trial.judged or "none", status])
    lines += characterise.rst_table(header, table)
    failed = [trial for trial in trials if trial.failed]
    if failed:
        lines += ["", "The failed trials, whose simulation or layout did not finish, are scored as failures:", ""]
        lines += [f"- trial {trial.number}: {trial.failed.splitlines()[0]}" for trial in failed]
    lines += ["", f".. image:: {plot.name}", ""]

    lines += ["2. Verified proposal", "--------------------", ""]
    if refused:
        lines += ["These trials were verified first and refused:", ""]
        lines += [f"- trial {number}: {reason}" for number, reason in refused]
        lines.append("")
    if chosen is None:
        lines += ["No trial passed verification, so nothing is proposed.", ""]
    else:
        sizes = ", ".join(f"{name} {size_text(size)}" for name, size in sorted(chosen.sizes.items()))
        lines += [f"Trial {chosen.number} is proposed ({sizes} um, area {chosen.area:.4f} um2). "
                  f"``signoff sim {CONFIG} {problem.rows[0].bench} --corner CORNER --samples 20`` ran first on the "
                  "extracted cell of a copy of the project with the proposal applied, and then padra.engine ran "
                  f"{verify_samples} samples on the schematic at every corner of each row, with seed "
                  f"{settings.seed + 1}, one above the study's, so that it reuses none of the study's samples. "
                  "The table gives both; "
                  "the guard band holds where the margin is at least 0.", ""]
        header = ["row", "corner", "mean", "sigma", "mean -/+ 3 sigma", "guard margin", "signoff 20"]
        table = []
        for row in problem.rows:
            for corner in row.corners:
                summary = summaries[row.name][corner]
                table.append([row.name, corner, f"{summary.mean:.3f}", f"{summary.sigma:.3f}",
                              characterise.bound_text(row, summary),
                              f"{optimise.guard_margin(row, summary):.3f}",
                              judged_text(row, bounds[row.name][corner])])
        lines += characterise.rst_table(header, table)
        lines.append("")
        lines += ["The table below sets the worst of each row's screen corners, by the linear margin of the "
                  f"proposed trial, beside the worst corner of the {verify_samples}-sample verification.", ""]
        table = []
        for row in problem.rows:
            screen = worst_screen_corner(row, chosen) if chosen.linear else "none"
            verified, _ = characterise.worst_corner(row, summaries[row.name])
            table.append([row.name, ", ".join(chosen.linear.get(row.name, {})) or "none", screen, verified,
                          "yes" if screen == verified else "no"])
        lines += characterise.rst_table(["row", "screen corners", "worst screen corner",
                                         f"worst of {verify_samples} samples", "same"], table)
        lines.append("")
        if aged is not None:
            row, found, samples, held, model = aged
            state = "held as a row of the proposal (--aged)" if held else "reported, not held (a stretch row)"
            lines += [f"The read SNM with the pull-ups aged by {model} at its reference stress time, the lowest of "
                      f"XPU1, XPU2 and both aged, over {samples} samples, is {state}.", ""]
            table = [[row.name, corner, f"{summary.mean:.2f}", f"{summary.sigma:.2f}", f"{summary.low:.2f}",
                      f"{optimise.guard_margin(row, summary):.2f}"] for corner, summary in found.items()]
            lines += characterise.rst_table(["row", "corner", "mean", "sigma", "mean - 3 sigma", "guard margin"],
                                            table)
            lines.append("")
        if bitlines is not None:
            lines += bitline_text(bitlines)

    lines += ["3. Cost", "-------", "",
              f"The study and its verification ran {simulations} bench runs in ngspice, took {cpu:.0f} s of "
              f"ngspice CPU and {wall:.0f} s of wall time with {settings.workers} workers, "
              "layout generation and the sign-off runs of the verification included in the wall time only."
              + (f" The study alone, without the verification, took {study_wall:.0f} s of wall time."
                 if study_wall is not None else ""), ""]
    Path(path).write_text("\n".join(lines))


def size(datasheet, command, root, output, report_path, settings, verify_samples, aged=False, aged_samples=200,
         aging_model=None, progress=sys.stderr, cell="sram_cell"):
    """The whole sizing of the bit cell or the sense amplifier; the chosen trial, or None."""
    from padra.area import cell_area, netlist_area
    started = time.monotonic()
    folder = root / "build" / "padra" / ("size" if cell == "sram_cell" else f"size_{cell}")
    if cell == "sram_cell":
        cut = first_cut.propose(datasheet, command, root, root / "build" / "padra" / "devices")
        for miss in cut.misses:
            if miss.cell == "sram_cell":
                raise optimise.OptimiseError(f"no first cut of the bit cell to start from: "
                                             f"{first_cut.miss_text(miss)}")
        start = {device.name: (device.width, device.length) for device in cut.devices if device.cell == "sram_cell"}
        problem = bitcell_problem(datasheet, root, start)

        def area(name, sizes, place):
            return cell_area(name, sizes, place)[2]
    elif cell == "sense_amp":
        problem = sense_problem(datasheet, root)

        def area(name, sizes, place):
            return netlist_area(name, optimise.grouped_netlist(problem.netlist, name, sizes), place)[2]
    else:
        raise optimise.OptimiseError(f"no sizing problem for cell {cell}")
    from padra import aging
    aging_model = aging_model or aging.DEFAULT_MODEL
    aged_limits = aged_row(datasheet) if cell == "sram_cell" else None

    def shown(trial, seconds):
        row, margin = trial.tightest
        state = "failed" if trial.failed else f"{row} {margin:+.2f} ({trial.judged})"
        print(f"padra size: trial {trial.number + 1}/{settings.trials}, area {trial.area:.4f} um2, {state}, "
              f"{seconds:.0f} s", file=progress, flush=True)

    trials = optimise.optimise(problem, settings, folder, area, progress=shown)
    study_wall = time.monotonic() - started
    cpu = sum(trial.cpu for trial in trials)
    simulations = sum(trial.runs for trial in trials)

    chosen, summaries, bounds, refused, aged_found, bitlines = None, {}, {}, [], {}, None
    # signoff sim first: 20 extracted samples a corner cost minutes, the 500-sample verification most of an hour
    for candidate in optimise.best_trials(trials):
        print(f"padra size: signoff sim of trial {candidate.number}", file=progress, flush=True)
        sized = proposal_of(problem, candidate, None, command)
        screened = [corner for found in candidate.summaries.values() for corner in found]
        bounds = signoff_check(root, sized, problem.rows, folder / "copy", first=screened)
        missed = signoff_missed(problem.rows, bounds)
        if missed:
            refused.append((candidate.number, f"signoff sim on the extracted cell held no guard band for {missed}"))
            continue
        print(f"padra size: verifying trial {candidate.number}", file=progress, flush=True)
        summaries, seconds, missed = verify(problem, candidate, verify_samples, settings.workers,
                                            folder / f"verify_{candidate.number:03d}", settings.seed + 1,
                                            first=screened)
        cpu += seconds
        done = {corner for found in summaries.values() for corner in found}
        simulations += verify_samples * len(done)
        if missed:
            total = len({corner for row in problem.rows for corner in row.corners})
            refused.append((candidate.number, f"{missed} over {verify_samples} samples, after {len(done)} of "
                                              f"{total} corners"))
            continue
        if aged_limits is not None:
            print(f"padra size: ageing trial {candidate.number}", file=progress, flush=True)
            aged_found, seconds = aged_summaries(problem, candidate.sizes, aged_limits, aged_samples,
                                                 settings.seed + 2, settings.workers,
                                                 folder / f"aged_{candidate.number:03d}", aging_model)
            cpu += seconds
            simulations += aged_samples * len(aged_found)
            aged_margin = min(optimise.guard_margin(aged_limits, summary) for summary in aged_found.values())
            if aged and aged_margin < 0:
                refused.append((candidate.number, f"{aged_limits.name} missed the guard band by "
                                                  f"{-aged_margin:.1f} over {aged_samples} samples (--aged)"))
                continue
        chosen = candidate
        if cell == "sense_amp":
            print("padra size: bit-line figures of the drawn and the proposed amplifier", file=progress, flush=True)
            bitlines = bitline_record(root, problem, sized, folder)
        break

    plot = Path(report_path).with_name(Path(report_path).stem + "_trials.png")
    plot_trials(trials, plot, problem.cell)
    aged_text = None
    if aged_limits is not None:
        aged_text = (aged_limits, aged_found, aged_samples, aged, Path(aging_model).name)
    report(report_path, command, problem, settings, trials, chosen, summaries, verify_samples, bounds, cpu,
           time.monotonic() - started, simulations, plot, refused, aged_text, study_wall, bitlines)
    if chosen is None:
        return None
    from padra.proposal import write_proposal
    write_proposal(proposal_of(problem, chosen, summaries, command), Path(output))
    return chosen

# -----------------------------------------------------------------------------
# Aged read SNM
# -----------------------------------------------------------------------------

def aged_row(datasheet):
    found = [row for row in spec.read_rows(datasheet) if row.bench == "aged_read"]
    if len(found) != 1:
        raise optimise.OptimiseError(f"{datasheet}: {len(found)} aged read rows, 1 expected")
    return found[0]


def aged_summaries(problem, sizes, row, samples, seed, workers, folder, model_path, stress_time=None):
    """{corner: Summary} of the read SNM with the pull-ups aged, the lowest of the three aged cases."""
    from padra import aged_read, aging
    model = aging.read_model(model_path)
    stress = stress_time if stress_time is not None else model.reference_time_s
    netlist = optimise.sized_netlist(problem.netlist, sizes)
    pull_ups = aged_read.pull_ups(netlist)

    def control(sample):
        shifts = {role: aging.shift(model, stress, seed, role, sample) for role in aged_read.PULL_UPS}
        return aged_read.case_lines(problem.bench, pull_ups, shifts)

    corners = [corner for corner in problem.corners if corner.name in row.corners]
    batch = engine.Batch(problem.bench, problem.cell, netlist, corners, samples, Path(folder), seed=seed,
                         workers=workers, sample_control=control, measure=aged_read.figures)
    result = engine.run_batch(batch)
    summaries = {name: characterise.summarise([sample["read_snm_mv"] for sample in figures])
                 for name, figures in result.figures.items()}
    return summaries, sum(result.cpu.values())
