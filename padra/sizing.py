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
from dataclasses import dataclass
from pathlib import Path

from padra import characterise, engine, first_cut, optimise, spec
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
# Verification
# -----------------------------------------------------------------------------

def verify(problem, trial, samples, workers, folder, seed):
    """{row: {corner: Summary}} over every corner each row names, and CPU seconds."""
    netlist = optimise.sized_netlist(problem.netlist, trial.sizes)
    corners = [corner for corner in problem.corners if any(corner.name in row.corners for row in problem.rows)]
    figures, cpu = optimise.engine_run(problem, netlist, corners, samples, seed, workers, folder)
    summaries = {row.name: {corner: characterise.summarise([sample[row.figure] for sample in figures[corner]])
                            for corner in row.corners} for row in problem.rows}
    return summaries, cpu


def verified_margins(problem, summaries):
    return {row.name: min(optimise.guard_margin(row, summary) for summary in summaries[row.name].values())
            for row in problem.rows}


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


def signoff_check(root, proposal, rows, folder, samples=20):
    """{row: {corner: bound}} of signoff sim on the extracted cell with the proposal applied to a copy."""
    from padra import schematic
    copy = project_copy(root, folder)
    schematic.apply(proposal, copy)
    environment = {**os.environ, "PATH": str(Path(sys.executable).parent) + os.pathsep + os.environ.get("PATH", "")}
    built = subprocess.run(["make", "netlists", "layouts", "benches"], cwd=copy, env=environment,
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise optimise.OptimiseError(f"make in {copy} failed:\n{(built.stdout + built.stderr)[-2000:]}")
    bounds = {row.name: {} for row in rows}
    for corner in sorted({corner for row in rows for corner in row.corners}):
        command = ["signoff", "sim", CONFIG, rows[0].bench, "--corner", corner, "--samples", str(samples)]
        result = subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True)
        if result.returncode != 0:
            raise optimise.OptimiseError(f"{' '.join(command)}: exit status {result.returncode}\n"
                                         f"{(result.stdout + result.stderr)[-2000:]}")
        found = characterise.read_signoff_values(copy / "build" / "signoff" / f"sram.sim.{rows[0].bench}"
                                                 / "spec" / "values.csv")
        for row in rows:
            if corner in row.corners:
                if (row.name, corner) not in found:
                    raise optimise.OptimiseError(f"signoff sim gave no {row.name} at {corner}")
                bounds[row.name][corner] = [value for value, _ in found[(row.name, corner)]]
    return bounds


def signoff_met(rows, bounds):
    met = True
    for row in rows:
        for values in bounds[row.name].values():
            for value in values:
                if (row.minimum is not None and value < row.minimum) or (row.maximum is not None and value > row.maximum):
                    met = False
    return met

# -----------------------------------------------------------------------------
# Proposal and report
# -----------------------------------------------------------------------------

def proposal_of(problem, trial, summaries, command):
    kinds = {device.path.split(".")[-1].upper(): device.kind
             for device in engine.cell_devices(problem.netlist, problem.cell)}
    devices = [DeviceSize(problem.cell, name, kinds[name], width, length, 1,
                          f"sizing loop, trial {trial.number} of the study", problem.corners[0].name)
               for name, (width, length) in sorted(trial.sizes.items())]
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


def plot_trials(trials, path):
    """Area against the tightest guard margin of every trial that ran."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    ran = [trial for trial in trials if not trial.failed]
    figure, axis = pyplot.subplots(figsize=(4.8, 3.2))
    for feasible, marker, label in ((True, "o", "guard band held"), (False, "x", "guard band missed")):
        chosen = [trial for trial in ran if trial.feasible == feasible]
        axis.plot([trial.tightest[1] for trial in chosen], [trial.area for trial in chosen], marker,
                  linestyle="none", markersize=4, label=label)
    axis.axvline(0, color="black", linewidth=0.5)
    axis.set_xlabel("tightest guard margin / mV", fontsize=8)
    axis.set_ylabel("cell area / um2", fontsize=8)
    axis.set_title("Sizing trials of sram_cell", fontsize=9)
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


def report(path, command, problem, settings, trials, chosen, summaries, verify_samples, bounds, cpu, wall,
           simulations, plot, refused, aged):
    names = [variable.name for variable in problem.variables]
    lines = ["Sizing of sram_cell", "===================", "",
             f"Made by ``{command}``. The study ran {settings.trials} trials with Optuna's TPE sampler "
             f"(seed {settings.seed}), the first cut as trial 0 and {settings.startup - 1} scrambled Sobol points "
             "after it, all on the 5 nm grid. "
             f"Each trial was screened without mismatch at all {len(problem.corners)} corners and measured with "
             f"{settings.samples} samples of padra.engine at the {settings.worst} corners of least nominal margin of "
             f"each row. A row's guard margin is mean minus 3 sigma less its limit, less {optimise.GUARD} sigma "
             "(for a maximum, the mirror). The area is the box of the GDS that the layout generator writes.", "",
             "1. Trials", "---------", "",
             "The trials are listed below, sizes in um, the read current at the typical corner without mismatch. "
             "The tightest row is the one of least guard margin, in its unit.", ""]
    header = ["trial"] + names + ["area um2", "read uA", "tightest row", "margin", "status"]
    table = []
    for trial in trials:
        row, margin = trial.tightest
        status = "failed" if trial.failed else ("held" if trial.feasible else "missed")
        table.append([str(trial.number)] + [f"{trial.values[name]:.3f}" for name in names]
                     + [f"{trial.area:.4f}" if math.isfinite(trial.area) else "none",
                        f"{trial.tie:.1f}" if math.isfinite(trial.tie) else "none",
                        row or "none", f"{margin:.1f}" if math.isfinite(margin) else "none", status])
    lines += characterise.rst_table(header, table)
    failed = [trial for trial in trials if trial.failed]
    if failed:
        lines += ["", "The failed trials, whose simulation or layout did not finish, are scored as failures:", ""]
        lines += [f"- trial {trial.number}: {trial.failed}" for trial in failed]
    lines += ["", f".. image:: {plot.name}", ""]

    lines += ["2. Verified proposal", "--------------------", ""]
    if refused:
        lines += ["These trials were verified first and refused:", ""]
        lines += [f"- trial {number}: {reason}" for number, reason in refused]
        lines.append("")
    if chosen is None:
        lines += ["No trial passed verification, so nothing is proposed.", ""]
    else:
        sizes = ", ".join(f"{name} {width:.3f}/{length:.3f}" for name, (width, length) in sorted(chosen.sizes.items()))
        lines += [f"Trial {chosen.number} is proposed ({sizes} um, area {chosen.area:.4f} um2). "
                  f"padra.engine ran {verify_samples} samples at every corner of each row, and "
                  f"``signoff sim {CONFIG} bitcell --corner CORNER --samples 20`` ran on the extracted cell of a "
                  "copy of the project with the proposal applied. The table gives both; the guard band holds "
                  "where the margin is at least 0.", ""]
        header = ["row", "corner", "mean", "sigma", "mean - 3 sigma", "guard margin", "signoff 20"]
        table = []
        for row in problem.rows:
            for corner in row.corners:
                summary = summaries[row.name][corner]
                bound = summary.low if row.minimum is not None else summary.high
                table.append([row.name, corner, f"{summary.mean:.2f}", f"{summary.sigma:.2f}", f"{bound:.2f}",
                              f"{optimise.guard_margin(row, summary):.2f}",
                              judged_text(row, bounds[row.name][corner])])
        lines += characterise.rst_table(header, table)
        lines.append("")
        row, found, samples, held, model = aged
        state = "held as a row of the proposal (--aged)" if held else "reported, not held (a stretch row)"
        lines += [f"The read SNM with the pull-ups aged by {model} at its reference stress time, the lowest of "
                  f"XPU1, XPU2 and both aged, over {samples} samples, is {state}.", ""]
        table = [[row.name, corner, f"{summary.mean:.2f}", f"{summary.sigma:.2f}", f"{summary.low:.2f}",
                  f"{optimise.guard_margin(row, summary):.2f}"] for corner, summary in found.items()]
        lines += characterise.rst_table(["row", "corner", "mean", "sigma", "mean - 3 sigma", "guard margin"], table)
        lines.append("")
    lines += ["3. Cost", "-------", "",
              f"The study and its verification ran {simulations} bench samples in ngspice, took {cpu:.0f} s of "
              f"ngspice CPU and {wall:.0f} s of wall time with {settings.workers} workers, "
              "layout generation and the sign-off runs of the verification included in the wall time only.", ""]
    Path(path).write_text("\n".join(lines))


def size(datasheet, command, root, output, report_path, settings, verify_samples, aged=False, aged_samples=200,
         aging_model=None, progress=sys.stderr):
    """The whole sizing of the bit cell; the proposal written, or None."""
    from padra.area import cell_area
    started = time.monotonic()
    cut = first_cut.propose(datasheet, command, root, root / "build" / "padra" / "devices")
    start = {device.name: (device.width, device.length) for device in cut.devices if device.cell == "sram_cell"}
    problem = bitcell_problem(datasheet, root, start)
    folder = root / "build" / "padra" / "size"
    from padra import aging
    aging_model = aging_model or aging.DEFAULT_MODEL
    aged_limits = aged_row(datasheet)

    def shown(trial, seconds):
        row, margin = trial.tightest
        state = "failed" if trial.failed else f"{row} {margin:+.1f}"
        print(f"padra size: trial {trial.number + 1}/{settings.trials}, area {trial.area:.4f} um2, {state}, "
              f"{seconds:.0f} s", file=progress, flush=True)

    trials = optimise.optimise(problem, settings, folder,
                               lambda cell, sizes, place: cell_area(cell, sizes, place)[2], progress=shown)
    cpu = sum(trial.cpu for trial in trials)
    simulations = sum(len(problem.corners) + settings.samples * len(
        {corner for summaries in trial.summaries.values() for corner in summaries}) for trial in trials)

    chosen, summaries, bounds, refused, aged_found = None, {}, {}, [], {}
    for candidate in optimise.best_trials(trials):
        print(f"padra size: verifying trial {candidate.number}", file=progress, flush=True)
        summaries, seconds = verify(problem, candidate, verify_samples, settings.workers,
                                    folder / f"verify_{candidate.number:03d}", settings.seed + 1)
        cpu += seconds
        simulations += verify_samples * len({corner for row in problem.rows for corner in row.corners})
        margins = verified_margins(problem, summaries)
        if min(margins.values()) < 0:
            row = min(margins, key=margins.get)
            refused.append((candidate.number, f"{row} missed the guard band by {-margins[row]:.1f} over "
                                              f"{verify_samples} samples"))
            continue
        print(f"padra size: ageing trial {candidate.number}", file=progress, flush=True)
        aged_found, seconds = aged_summaries(problem, candidate.sizes, aged_limits, aged_samples, settings.seed + 2,
                                             settings.workers, folder / f"aged_{candidate.number:03d}", aging_model)
        cpu += seconds
        simulations += aged_samples * len(aged_found)
        aged_margin = min(optimise.guard_margin(aged_limits, summary) for summary in aged_found.values())
        if aged and aged_margin < 0:
            refused.append((candidate.number, f"{aged_limits.name} missed the guard band by {-aged_margin:.1f} over "
                                              f"{aged_samples} samples (--aged)"))
            continue
        proposal = proposal_of(problem, candidate, summaries, command)
        print(f"padra size: signoff sim of trial {candidate.number}", file=progress, flush=True)
        bounds = signoff_check(root, proposal, problem.rows, folder / "copy")
        if not signoff_met(problem.rows, bounds):
            refused.append((candidate.number, "signoff sim on the extracted cell missed a row"))
            continue
        chosen = candidate
        break

    plot = Path(report_path).with_name(Path(report_path).stem + "_trials.png")
    plot_trials(trials, plot)
    report(report_path, command, problem, settings, trials, chosen, summaries, verify_samples, bounds, cpu,
           time.monotonic() - started, simulations, plot, refused,
           (aged_limits, aged_found, aged_samples, aged, Path(aging_model).name))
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
