# =============================================================================
# cli.py : the padra command
# =============================================================================

import argparse
import math
import os
import shlex
import sys
from dataclasses import replace
from pathlib import Path

from padra import age as ages
from padra import characterise as chz
from padra import aged_read, aging, devices, engine, first_cut, kit, loading, measure, optimise, ratios, schematic, sizing, spec
from padra import contributions as con
from padra.proposal import ProposalError, read_proposal, write_proposal

BENCH_CELLS = ("sram_cell", "sense_amp")

# -----------------------------------------------------------------------------
# padra characterise
# -----------------------------------------------------------------------------

def selected_corners(arguments):
    corners = spec.read_corners(arguments.datasheet)
    if arguments.corners:
        named = arguments.corners.split(",")
        unknown = [name for name in named if name not in {corner.name for corner in corners}]
        if unknown:
            raise chz.CharacteriseError(f"unknown corners {', '.join(unknown)}")
        corners = [corner for corner in corners if corner.name in named]
    return corners


def characterise(arguments, command):
    root = Path.cwd()
    corners = selected_corners(arguments)
    rows = spec.read_rows(arguments.datasheet)
    view = "extracted" if arguments.extracted else "schematic"
    signoff_values = {}
    for path in arguments.signoff_values:
        signoff_values.update(chz.read_signoff_values(path))

    title = f"Characterisation of the {view} cells"
    report = [title, "=" * len(title), "",
              f"Made by ``{command}``, with {arguments.samples} samples at each corner, "
              f"run seed {arguments.seed} and {arguments.workers} workers. "
              "Mismatch is drawn by padra.engine from the kit's law, each device on its own.", ""]
    for section, target in enumerate(chz.targets(arguments.config, arguments.cells, arguments.extracted, root), 1):
        bench = engine.read_bench(target.deck, target.bench)
        netlist = target.netlist.read_text()
        folder = root / "build" / "padra" / "characterise" / view / target.cell
        batch = engine.Batch(bench, target.cell, netlist, corners, arguments.samples, folder,
                             seed=arguments.seed, workers=arguments.workers)
        summaries, result = run_summarised(batch, f"padra: {target.cell} ({view})")
        table = chz.corner_table(target, corners, summaries, result.cpu)
        judged = judge_rows(rows, target.bench, summaries, signoff_values, arguments.samples)
        cpu = sum(result.cpu.values())
        text = [f"{section}. {target.cell}", "-" * (len(target.cell) + 3), "",
                f"The figures of every corner are given in the table below. Its ngspice processes took {cpu:.0f} s "
                f"of CPU ({1000 * cpu / (arguments.samples * len(corners)):.0f} ms a sample, model loads included) "
                f"and {result.wall:.0f} s of wall time.", "", *table, *judged]
        if target.cell == "sram_cell":
            text += aged_section(arguments, bench, netlist, corners, rows, summaries, folder.with_name("sram_cell_aged"))
        print("\n".join(text))
        report += text

    return write_report(report, arguments.report or f"runs/characterise_{view}.rst")


def write_report(lines, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")
    print(f"padra: report written to {path}")
    return 0


def run_summarised(batch, label):
    result = engine.run_batch(batch, chz.Progress(label))
    summaries = {}
    for corner in batch.corners:
        samples = result.figures[corner.name]
        summaries[corner.name] = {figure: chz.summarise([found[figure] for found in samples]) for figure in samples[0]}
    return summaries, result


def aged_section(arguments, bench, netlist, corners, rows, fresh, folder):
    """The read SNM with the pull-ups aged by the NBTI model, beside the fresh one."""
    model = aging.read_model(arguments.aging_model)
    time = arguments.stress_time if arguments.stress_time is not None else model.reference_time_s
    devices = aged_read.pull_ups(netlist)

    def control(sample):
        shifts = {role: aging.shift(model, time, arguments.seed, role, sample) for role in aged_read.PULL_UPS}
        return aged_read.case_lines(bench, devices, shifts)

    batch = engine.Batch(bench, "sram_cell", netlist, corners, arguments.samples, folder, seed=arguments.seed,
                         workers=arguments.workers, sample_control=control, measure=aged_read.figures)
    aged, _ = run_summarised(batch, "padra: sram_cell aged")
    lines = [[corner.name, f"{fresh[corner.name]['read_snm_mv'].low:.3f}", f"{aged[corner.name]['read_snm_mv'].low:.3f}",
              f"{aged[corner.name]['read_snm_mv'].mean - fresh[corner.name]['read_snm_mv'].mean:+.3f}"]
             for corner in corners]
    rows = [row if not (arguments.aged and row.bench == "aged_read") else replace(row, stretch=False) for row in rows]
    held = "is held as a binding row (--aged)" if arguments.aged else "is a stretch row, printed and not held"
    return ([f"The pull-ups were aged by the model of {Path(arguments.aging_model).name} at {time:g} s of stress, "
             "drawn for each device and sample apart from the mismatch. On SKY130 the model is a stated scenario, "
             "not a calibration of the kit. Each sample took the lowest read SNM of XPU1 aged alone, XPU2 aged "
             f"alone and both aged, and the table below sets it beside the fresh read SNM. read_snm_aged {held}.", "",
             *chz.rst_table(["corner", "fresh, mean - 3 sigma", "aged, mean - 3 sigma", "change of mean"], lines)]
            + judge_rows(rows, "aged_read", {name: {"read_snm_mv": figures["read_snm_mv"]}
                                             for name, figures in aged.items()}, {}, arguments.samples))


def judge_rows(rows, bench, summaries, signoff_values, samples):
    """Worst corner of each row against its limits, and the sign-off's figures beside ours."""
    found = [row for row in rows if row.bench == bench and not row.stretch]
    if not found:
        return []
    header = ["row", "figure", "limit", "worst corner", "figure there", "margin", "status"]
    lines, compared = [], []
    for row in found:
        figure_summaries = {corner: by_figure[row.figure] for corner, by_figure in summaries.items()
                            if row.figure in by_figure}
        if not any(corner in figure_summaries for corner in row.corners):
            lines.append([row.name, row.figure, "", "", "", "", "not judged, none of its corners was run"])
            continue
        corner, margin = chz.worst_corner(row, figure_summaries)
        summary = figure_summaries[corner]
        lines.append([row.name, row.figure, chz.limit_text(row), corner, chz.bound_text(row, summary),
                      f"{margin:.3f}", "met" if margin >= 0 else "missed"])
        for corner_name, figure_summary in figure_summaries.items():
            values = signoff_values.get((row.name, corner_name))
            if values:
                for theirs, ours, spread in chz.compare(figure_summary, values):
                    compared.append([row.name, corner_name, f"{theirs:.3f}", f"{ours:.3f}", f"{spread:.3f}",
                                     f"{(ours - theirs) / spread:+.2f}",
                                     "yes" if abs(ours - theirs) <= chz.AGREEMENT * spread else "no"])
    text = ["Each row of the specification is judged at its worst corner in the table below, "
            "on mean minus (or plus) 3 sigma.", "", *chz.rst_table(header, lines)]
    if compared:
        counts = sorted({count for values in signoff_values.values() for _, count in values})
        text += [f"The sign-off's {' or '.join(map(str, counts))}-sample figures are set beside Padra's "
                 f"{samples}-sample figures in the "
                 "table below. The spread is the standard deviation of the difference of the two estimates "
                 f"of mean minus (or plus) 3 sigma, and they agree when they differ by at most "
                 f"{chz.AGREEMENT:g} spreads.", "",
                 *chz.rst_table(["row", "corner", "sign-off", "padra", "spread", "difference / spread", "agree"],
                                compared)]
    return text

# -----------------------------------------------------------------------------
# padra contributions
# -----------------------------------------------------------------------------

# The linear sigma and the Monte Carlo sigma agree when they differ by this fraction at most
MONTE_CARLO_AGREEMENT = 0.10


def contributions(arguments, command):
    root = Path.cwd()
    corners = selected_corners(arguments)
    rows = spec.read_rows(arguments.datasheet)
    view = "extracted" if arguments.extracted else "schematic"
    left_out = [row.name for row in rows if row.bench not in engine.BENCH_MEASURES]

    title = f"Mismatch contributions of the {view} cells"
    report = [title, "=" * len(title), "",
              f"Made by ``{command}`` with {arguments.workers} workers. Every group of fingers that share their "
              "four nets was run with its fingers at their nominal threshold plus and then minus their finger "
              "sigma from the kit's law, after one nominal run, each corner in one engine batch. A group's "
              "sensitivity S is the figure's change per volt of common shift, its contribution is "
              "S * sigma_finger / sqrt(fingers), and the linear sigma of a row is the root sum of squares. "
              "Each lobe of hold_snm and read_snm and each polarity of sa_resolution has its own linear form, "
              "and the row's mean and sigma are those of the lesser lobe or the slower polarity over "
              f"{con.PART_DRAWS} normal draws (seed {con.PART_SEED}), one draw a group serving both parts.", ""]
    if left_out:
        report += [f"The rows {', '.join(left_out)} are on benches that padra's engine does not run, "
                   "so they are not estimated.", ""]

    for section, target in enumerate(chz.targets(arguments.config, arguments.cells, arguments.extracted, root), 1):
        bench = engine.read_bench(target.deck, target.bench)
        netlist = target.netlist.read_text()
        cell_rows = [row for row in rows if row.bench == target.bench]
        cell_corners = [corner for corner in corners if any(corner.name in row.corners for row in cell_rows)]
        if not cell_corners:
            raise chz.CharacteriseError(f"no row of the {target.bench} bench names any of the chosen corners")
        folder = root / "build" / "padra" / "contributions" / view / target.cell
        groups, figures, cpu, wall = con.run(bench, target.cell, netlist, cell_corners, folder, arguments.workers,
                                             progress=chz.Progress(f"padra: {target.cell} contributions"))
        estimates = {(row.name, corner.name): con.estimate(groups, figures[corner.name], row.figure)
                     for row in cell_rows for corner in cell_corners if corner.name in row.corners}
        worst = {row.name: chz.worst_corner(row, {corner: found for (name, corner), found in estimates.items()
                                                   if name == row.name})[0]
                 for row in cell_rows if any(name == row.name for name, _ in estimates)}

        runs = con.run_count(groups)
        heading = f"{section}. {target.cell}"
        text = [heading, "-" * len(heading), "",
                f"Netlist {target.netlist.name} holds {sum(group.fingers for group in groups)} fingers in "
                f"{len(groups)} groups, so each corner took {runs} runs of the {target.bench} bench. They took "
                f"{sum(cpu.values()):.0f} s of ngspice CPU over {len(cell_corners)} corners "
                f"({sum(cpu.values()) / (runs * len(cell_corners)):.2f} s a run, model loads and each worker's "
                f"repeated first run included) and {wall:.0f} s of wall time.", "",
                "The table below gives the linear estimate of every row at each of its corners, with the group "
                "of largest share.", "",
                *chz.rst_table(con.ROW_HEADER, con.row_lines(cell_rows, cell_corners, estimates, worst))]
        # Every corner's group tables are printed; the report keeps each row's worst corner
        printed = list(text)
        for row in cell_rows:
            for corner in cell_corners:
                if (row.name, corner.name) not in estimates:
                    continue
                tables = con.group_tables(row, corner.name, estimates[(row.name, corner.name)])
                printed += tables
                if worst.get(row.name) == corner.name:
                    text += tables
        if arguments.monte_carlo:
            compared = monte_carlo_section(arguments, bench, target, netlist, cell_rows, corners, worst,
                                           estimates, cpu, folder.with_name(target.cell + "_monte_carlo"))
            printed += compared
            text += compared
        print("\n".join(printed))
        report += text

    return write_report(report, arguments.report or
                        f"runs/contributions{'' if arguments.extracted else '_schematic'}.rst")


def monte_carlo_section(arguments, bench, target, netlist, rows, corners, worst, estimates, cpu, folder):
    """The engine's Monte Carlo at each row's worst corner, beside the linear sigma."""
    chosen = [corner for corner in corners if corner.name in worst.values()]
    batch = engine.Batch(bench, target.cell, netlist, chosen, arguments.monte_carlo, folder,
                         seed=arguments.seed, workers=arguments.workers)
    summaries, result = run_summarised(batch, f"padra: {target.cell} Monte Carlo")
    lines = []
    for row in rows:
        corner = worst.get(row.name)
        if corner is None:
            continue
        linear, sampled = estimates[(row.name, corner)], summaries[corner][row.figure]
        difference = linear.sigma / sampled.sigma - 1
        lines.append([row.name, corner, f"{linear.sigma:.3f}", f"{sampled.sigma:.3f}", f"{100 * difference:+.1f}",
                      "yes" if abs(difference) <= MONTE_CARLO_AGREEMENT else "no",
                      chz.bound_text(row, linear), chz.bound_text(row, sampled),
                      f"{cpu[corner]:.0f}", f"{result.cpu[corner]:.0f}"])
    return [f"The table below sets the linear sigma of each row at its worst corner beside the sigma of "
            f"{arguments.monte_carlo} samples of padra.engine (seed {arguments.seed}) on the same netlist and "
            "corner. The linear CPU is that of the corner's contribution runs, which serve every row of the "
            "bench at once. The two agree when the sigmas differ by at most "
            f"{100 * MONTE_CARLO_AGREEMENT:.0f} %.", "",
            *chz.rst_table(["row", "corner", "linear sigma", "Monte Carlo sigma", "difference (%)", "agree",
                            "linear bound", "Monte Carlo bound", "linear CPU (s)", "Monte Carlo CPU (s)"], lines)]

# -----------------------------------------------------------------------------
# padra age
# -----------------------------------------------------------------------------

def age(arguments, command):
    root = Path.cwd()
    model = aging.read_model(arguments.model)
    times = ages.parse_times(arguments.times)
    linear_time = arguments.linear_time if arguments.linear_time is not None else model.reference_time_s
    if linear_time not in times or linear_time == 0:
        raise ages.AgeError(f"the second method's stress time {linear_time:g} s is not one of the stress times")
    aged_rows = [row for row in spec.read_rows(arguments.datasheet) if row.bench == "aged_read"]
    if len(aged_rows) != 1:
        raise ages.AgeError(f"{arguments.datasheet}: {len(aged_rows)} rows on the aged_read bench, one needed")
    corners = selected_corners(argparse.Namespace(**{**vars(arguments),
                                                     "corners": arguments.corners or ",".join(aged_rows[0].corners)}))
    names = [corner.name for corner in corners]
    view = "schematic" if arguments.schematic else "extracted"
    target = chz.targets(arguments.config, ["sram_cell"], not arguments.schematic, root)[0]
    bench = engine.read_bench(target.deck, target.bench)
    netlist = target.netlist.read_text()
    folder = root / "build" / "padra" / "age" / view

    points, result = ages.run(bench, target.cell, netlist, corners, model, times, arguments.samples,
                              folder / "samples", arguments.seed, arguments.workers,
                              chz.Progress("padra: sram_cell aged over stress time"))
    groups, figures, linear_cpu, linear_wall = con.run(
        bench, target.cell, netlist, corners, folder / "contributions", arguments.workers,
        progress=chz.Progress("padra: sram_cell contributions"))

    model_name = Path(arguments.model).name
    shift_lines = [[ages.time_text(time), f"{1000 * model.mean(time):.2f}", f"{1000 * model.sigma(time):.2f}",
                    f"{model.trap_count(time):.2f}", "extrapolated" if time > model.reference_time_s else "within"]
                   for time in times if time > 0]
    title = f"Read SNM against NBTI stress time, {view} bit cell"
    report = [title, "=" * len(title), "",
              f"Made by ``{command}``, with {arguments.samples} samples at each corner and stress time, run seed "
              f"{arguments.seed} and {arguments.workers} workers, on {target.netlist.name} "
              f"({'from signoff extract' if view == 'extracted' else 'the schematic netlist'}). "
              "Each sample takes one mismatch draw of padra.engine, and each pull-up one path of traps drawn "
              "by padra.aging on a stream of its own, so a sample keeps its draws at every stress time and "
              "its shifts only grow with time. At each time the sample's read SNM is the lowest of XPU1 aged "
              "alone, XPU2 aged alone and both aged; stress time 0 is the fresh cell.", "",
              f"The pull-ups were aged by the model of {model_name}: {model.scenario}. The table below gives "
              f"its shift at each stress time. Its source measured up to {model.reference_time_s:g} s "
              f"({model.source.title}, Fig. {model.source.figure}), so later times extrapolate both power laws.",
              "", *chz.rst_table(["stress time (s)", "mean shift (mV)", "sigma of shift (mV)", "expected traps",
                                  "against the source's times"], shift_lines),
              "1. Read SNM at each stress time", "--------------------------------", "",
              "The table below gives the read SNM of each corner at each stress time, and the aged-to-fresh "
              "ratio of its mean minus 3 sigma.", "",
              *ages.point_table(names, points),
              "2. Worst corner of the ratio", "----------------------------", "",
              "The table below names the corner of least aged-to-fresh ratio at each stress time after 0.", "",
              *ages.worst_table(names, points)]

    lines = []
    devices, pull_ups = engine.cell_devices(netlist, target.cell), aged_read.pull_ups(netlist, target.cell)
    for corner in corners:
        sensitivities, lesser = ages.pull_up_sensitivities(groups, devices, pull_ups, figures[corner.name])
        found = {item.time: item for item in points[corner.name]}
        fresh, aged = found[0.0], found[linear_time]
        linear = ages.second_method(sensitivities, lesser, fresh.sigma, model, linear_time)
        excess_sampled = math.sqrt(max(aged.sigma ** 2 - fresh.sigma ** 2, 0.0))
        lines.append([corner.name, lesser,
                      *(f"{linear.sensitivities[role] / 1000:+.4f}" for role in aged_read.PULL_UPS),
                      f"{linear.mean_change:+.3f}", f"{aged.mean - fresh.mean:+.3f}",
                      f"{fresh.sigma:.3f}", f"{linear.sigma:.3f}", f"{aged.sigma:.3f}",
                      f"{linear.aging_part:.3f}", f"{excess_sampled:.3f}", f"{aged.change_sigma:.3f}"])
    report += ["3. Second method: the aged sigma from the pull-ups' sensitivities",
               "------------------------------------------------------------------", "",
               f"At {linear_time:g} s the shift's sigma is {1000 * model.sigma(linear_time):.2f} mV. The "
               "sensitivity S of each pull-up comes from the contribution runs of padra.contributions on the "
               "same netlist and corner (the figure's change per volt of delvto, one sigma of the kit's law up "
               "and down), taken on the lobe of lesser nominal read SNM. The linear aged sigma is "
               "sqrt(sigma_fresh^2 + sum of S^2 sigma_shift^2) with the fresh sigma of the samples above; the "
               "aging's own part, sqrt(sum of S^2 sigma_shift^2), is set beside two sampled figures: "
               "sqrt(sigma_aged^2 - sigma_fresh^2), and the sigma of each sample's change from its fresh "
               "read SNM. The mean's change is set beside -(sum of S) times the mean shift, "
               f"{1000 * model.mean(linear_time):.2f} mV; every figure is in mV.", "",
               *chz.rst_table(["corner", "lobe", "S of XPU1 (per mV)", "S of XPU2 (per mV)", "mean change, linear",
                               "mean change, sampled", "fresh sigma",
                               "linear aged sigma", "sampled aged sigma", "aging part, linear",
                               "aging part, sampled", "sigma of the change, sampled"], lines),
               "4. Cost", "-------", "",
               f"The aged samples took {sum(result.cpu.values()):.0f} s of ngspice CPU and {result.wall:.0f} s of "
               f"wall time; the contribution runs {sum(linear_cpu.values()):.0f} s of CPU and {linear_wall:.0f} s "
               "of wall time."]
    if arguments.plot:
        ages.plot(arguments.plot, names, points, model_name)
        report += ["", f"The plot {Path(arguments.plot).name} shows the mean and mean minus 3 sigma and the ratio "
                       "against stress time, from the same run."]
    print("\n".join(report))
    return write_report(report, arguments.report)

# -----------------------------------------------------------------------------
# padra size and padra apply
# -----------------------------------------------------------------------------

# Proposal and report of each cell that padra size sizes
SIZE_DEFAULTS = {"sram_cell": ("proposals/sram.toml", "runs/size.rst"),
                 "sense_amp": ("proposals/sense_amp.toml", "runs/size_sense_amp.rst")}


def size(arguments, command):
    root = Path.cwd()
    if arguments.first_cut and arguments.cell != "sram_cell":
        print("padra: --first-cut sizes the bit cell only", file=sys.stderr)
        return 2
    if not arguments.first_cut:
        settings = optimise.Settings(arguments.trials, arguments.startup, arguments.samples, arguments.worst,
                                     arguments.seed, arguments.workers)
        default = SIZE_DEFAULTS[arguments.cell]
        output = Path(arguments.output or default[0])
        report = Path(arguments.report or default[1])
        output.parent.mkdir(parents=True, exist_ok=True)
        chosen = sizing.size(arguments.datasheet, command, root, output, report, settings,
                             arguments.verify_samples, arguments.aged, arguments.aged_samples, arguments.aging_model,
                             cell=arguments.cell)
        if chosen is None:
            print(f"padra: no trial passed verification; see {report}", file=sys.stderr)
            return 1
        print(f"padra: trial {chosen.number} proposed in {output}, report {report}")
        return 0
    proposal = first_cut.propose(arguments.datasheet, command, root, root / "build" / "padra" / "devices")
    path = Path(arguments.output or "proposals/first_cut.toml")
    path.parent.mkdir(parents=True, exist_ok=True)
    write_proposal(proposal, path)
    if proposal.rows:
        header = ["row", "worst corner", "mean", "sigma", "predicted bound"]
        lines = [[row.name, row.corner, f"{row.mean:g}", f"{row.sigma:g}",
                  f"{row.predicted:g}" if row.predicted is not None else f"{row.low:g} to {row.high:g}"]
                 for row in proposal.rows]
        print("\n".join(chz.rst_table(header, lines)))
    for device in proposal.devices:
        print(f"{device.cell:10} {device.name:6} {device.width:6.3f} / {device.length:5.3f} um x {device.fingers}")

    # A miss still writes the other cell's sizes, but is no full success
    for miss in proposal.misses:
        print(f"padra: {first_cut.miss_text(miss)}", file=sys.stderr)
    if proposal.misses:
        missed = " and ".join(miss.cell for miss in proposal.misses)
        print(f"padra: proposal written to {path} without sizes of {missed}", file=sys.stderr)
        return 1
    print(f"padra: proposal written to {path}")
    return 0


def apply(arguments, command):
    proposal = read_proposal(arguments.proposal)
    changed = schematic.apply(proposal, Path.cwd())
    for path in changed:
        print(f"padra: wrote {path}")
    if not changed:
        print("padra: the schematics already hold these sizes, no file changed")
    for miss in proposal.misses:
        print(f"padra: {miss.cell} not applied, it keeps its drawn sizes because the proposal misses {miss.name}")
    return 0

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="padra", description="SKY130 6T SRAM cell sizing and characterisation")
    commands = top.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="corners and Monte Carlo of the built cells")
    run.add_argument("datasheet", nargs="?", default="signoff/sram.limits.toml",
                     help="specification with the corners and rows (default signoff/sram.limits.toml)")
    run.add_argument("--samples", type=int, default=500)
    run.add_argument("--extracted", action="store_true", help="use the extracted netlists, not the schematic")
    run.add_argument("--cells", nargs="+", default=list(BENCH_CELLS), choices=BENCH_CELLS)
    run.add_argument("--corners", help="comma-separated corner names (default every corner)")
    run.add_argument("--workers", type=int, default=max(1, min(8, (os.cpu_count() or 2) - 1)))
    run.add_argument("--seed", type=int, default=10001)
    run.add_argument("--config", default="signoff/sram.toml", help="sign-off configuration naming the benches")
    run.add_argument("--signoff-values", nargs="+", default=[], metavar="CSV",
                     help="sign-off values.csv files to set beside the figures")
    run.add_argument("--report", help="report path (default runs/characterise_VIEW.rst)")
    run.add_argument("--aged", action="store_true", help="hold the aged read SNM as a binding row")
    run.add_argument("--aging-model", default=str(aging.DEFAULT_MODEL))
    run.add_argument("--stress-time", type=float, help="stress time in s (default the model's reference time)")

    sizing = commands.add_parser("size", help="propose device sizes for the specification")
    sizing.add_argument("datasheet", help="specification with the corners and rows, such as signoff/sram.limits.toml")
    sizing.add_argument("--first-cut", action="store_true", help="the ratio equations alone")
    sizing.add_argument("--cell", default="sram_cell", choices=BENCH_CELLS, help="cell to size (default sram_cell)")
    sizing.add_argument("--output", help="proposal (default proposals/sram.toml or proposals/sense_amp.toml, "
                                         "or first_cut.toml)")
    sizing.add_argument("--report", help="report (default runs/size.rst or runs/size_sense_amp.rst)")
    sizing.add_argument("--trials", type=int, default=optimise.Settings.trials)
    sizing.add_argument("--startup", type=int, default=optimise.Settings.startup,
                        help="trials before TPE: the first cut and Sobol points")
    sizing.add_argument("--samples", type=int, default=optimise.Settings.samples,
                        help="Monte Carlo samples of a trial at each of its worst corners")
    sizing.add_argument("--worst", type=int, default=optimise.Settings.worst,
                        help="corners of least nominal margin measured for each row")
    sizing.add_argument("--verify-samples", type=int, default=500)
    sizing.add_argument("--workers", type=int, default=optimise.Settings.workers)
    sizing.add_argument("--seed", type=int, default=optimise.Settings.seed)
    sizing.add_argument("--aged", action="store_true", help="refuse a proposal whose aged read SNM misses its band")
    sizing.add_argument("--aged-samples", type=int, default=200)
    sizing.add_argument("--aging-model", default=str(aging.DEFAULT_MODEL))

    linear = commands.add_parser("contributions", help="per-device mismatch contributions and linear sigma")
    linear.add_argument("datasheet", nargs="?", default="signoff/sram.limits.toml",
                        help="specification with the corners and rows (default signoff/sram.limits.toml)")
    linear.add_argument("--extracted", action="store_true", help="use the extracted netlists, not the schematic")
    linear.add_argument("--cells", nargs="+", default=list(BENCH_CELLS), choices=BENCH_CELLS)
    linear.add_argument("--corners", help="comma-separated corner names (default every corner of each row)")
    linear.add_argument("--workers", type=int, default=max(1, min(8, (os.cpu_count() or 2) - 1)))
    linear.add_argument("--monte-carlo", type=int, default=0, metavar="SAMPLES",
                        help="engine samples at each row's worst corner, beside the linear sigma")
    linear.add_argument("--seed", type=int, default=10001, help="run seed of the Monte Carlo samples")
    linear.add_argument("--config", default="signoff/sram.toml", help="sign-off configuration naming the benches")
    linear.add_argument("--report", help="report path (default runs/contributions.rst, "
                                         "or runs/contributions_schematic.rst)")

    aged = commands.add_parser("age", help="read SNM against NBTI stress time")
    aged.add_argument("datasheet", nargs="?", default="signoff/sram.limits.toml",
                      help="specification whose aged_read row names the corners (default signoff/sram.limits.toml)")
    aged.add_argument("--model", default=str(aging.DEFAULT_MODEL), help="NBTI model file")
    aged.add_argument("--times", default=",".join(f"{time:g}" for time in ages.DEFAULT_TIMES),
                      help="comma-separated stress times in s; 0, the fresh cell, is always run")
    aged.add_argument("--samples", type=int, default=500)
    aged.add_argument("--corners", help="comma-separated corner names (default the aged_read row's)")
    aged.add_argument("--schematic", action="store_true", help="the schematic cell, not the extracted drawn cell")
    aged.add_argument("--linear-time", type=float,
                      help="stress time of the second method (default the model's reference time)")
    aged.add_argument("--workers", type=int, default=max(1, min(8, (os.cpu_count() or 2) - 1)))
    aged.add_argument("--seed", type=int, default=10001)
    aged.add_argument("--config", default="signoff/sram.toml", help="sign-off configuration naming the benches")
    aged.add_argument("--report", default="runs/age.rst")
    aged.add_argument("--plot", default="runs/age.png", help="plot path, or '' for none")

    applying = commands.add_parser("apply", help="write a proposal's sizes into the schematics")
    applying.add_argument("proposal")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments = parser().parse_args(argv)
    command = "padra " + " ".join(shlex.quote(word) for word in argv)
    if arguments.command == "characterise" and (arguments.samples < 2 or arguments.workers < 1):
        print("padra: at least 2 samples and 1 worker", file=sys.stderr)
        return 2
    if arguments.command == "contributions" and (arguments.monte_carlo in (1,) or arguments.monte_carlo < 0
                                                 or arguments.workers < 1):
        print("padra: --monte-carlo takes 0 or at least 2 samples, and at least 1 worker is needed", file=sys.stderr)
        return 2
    if arguments.command == "age" and (arguments.samples < 2 or arguments.workers < 1):
        print("padra: at least 2 samples and 1 worker", file=sys.stderr)
        return 2
    run = {"characterise": characterise, "size": size, "apply": apply, "contributions": contributions,
           "age": age}[arguments.command]
    try:
        return run(arguments, command)
    except (chz.CharacteriseError, engine.EngineError, spec.SpecError, kit.KitError, measure.MeasureError,
            devices.DeviceError, ratios.RatioError, ProposalError, schematic.ApplyError, aging.AgingError,
            aged_read.AgedReadError, optimise.OptimiseError, con.ContributionError, loading.LoadingError,
            ages.AgeError) as error:
        print(f"padra: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
