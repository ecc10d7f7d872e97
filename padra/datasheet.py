# =============================================================================
# datasheet.py : CACE runs and the cells' datasheets
# =============================================================================

import argparse
import ast
import operator
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import yaml

from padra import cace, characterise, spec


class DatasheetError(Exception):
    pass


CONFIG    = "signoff/sram.toml"
LIMITS    = "signoff/sram.limits.toml"
TYPICAL   = "tt_1v80_27"
UNITS     = {"mv": "mV", "ua": "uA", "ns": "ns"}
TOLERANCE = 2.0
SOURCES   = {"schematic": "schematic", "pex": "extracted layout"}
TIMEOUT   = 1800


def environment():
    """The environment of CACE and ngspice: the templates call this interpreter's python3."""
    folder = str(Path(sys.executable).parent)
    return {**os.environ, "PATH": folder + os.pathsep + os.environ.get("PATH", "")}

# -----------------------------------------------------------------------------
# Datasheet file
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameter:
    name: str
    display: str
    bench: str
    corners: tuple
    mismatch: int
    iterations: tuple


def read_parameters(path):
    """Every ngspice parameter of a CACE datasheet, with its conditions expanded."""
    sheet = spec.read_cace(path)
    data = yaml.safe_load(Path(path).read_text())
    defaults = data.get("default_conditions") or {}
    parameters = []
    for name, entry in data["parameters"].items():
        settings = (entry.get("tool") or {}).get("ngspice")
        if not isinstance(settings, dict):
            raise DatasheetError(f"{path}: parameter {name} has no ngspice tool")
        conditions = {**defaults, **(entry.get("conditions") or {})}
        for key in ("corner", "mismatch", "iterations"):
            if not isinstance(conditions.get(key) or {}, dict):
                raise DatasheetError(f"{path}: parameter {name}: condition {key} is not a mapping")
        corner = conditions.get("corner") or {}
        corners = tuple(corner["enumerate"]) if "enumerate" in corner else (corner.get("typical"),)
        unknown = [item for item in corners if item not in {known.name for known in sheet.corners}]
        if unknown:
            raise DatasheetError(f"{path}: parameter {name} names unknown corners {unknown}")
        try:
            mismatch = int((conditions.get("mismatch") or {}).get("typical", 0))
            if settings.get("collate") == "iterations":
                first = int(conditions["iterations"]["minimum"])
                iterations = tuple(range(first, first + spec.cace_samples(path, name, conditions)))
            else:
                iterations = (int((conditions.get("iterations") or {}).get("typical", 1)),)
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: parameter {name}: mismatch or iterations unreadable ({error})")
        if mismatch not in (0, 1):
            raise DatasheetError(f"{path}: parameter {name}: mismatch {mismatch}, 0 or 1 expected")
        template = str(settings.get("template", ""))
        if not (template.startswith("tb_") and template.endswith(".sch")):
            raise DatasheetError(f"{path}: parameter {name}: template {template!r}")
        bench = template[3:-4]
        if bench not in cace.COLUMNS:
            raise DatasheetError(f"{path}: parameter {name}: unknown bench {bench}")
        if list(settings.get("variables") or []) != [cace.column_name(f) for f in cace.COLUMNS[bench]]:
            raise DatasheetError(f"{path}: parameter {name}: variables differ from the {bench} result columns")
        parameters.append(Parameter(str(name), str(entry.get("display", name)), bench, corners, mismatch,
                                    iterations))
    for row in sheet.rows:
        if row.statistic != "3sigma" or row.figure.rpartition("_")[2] not in UNITS:
            raise DatasheetError(f"{path}: row {row.name}: the datasheet judges 3 sigma rows in "
                                 f"{', '.join(UNITS.values())} only")
        if row.name not in {parameter.name for parameter in parameters}:
            raise DatasheetError(f"{path}: row {row.name} has no parameter")
    return sheet, parameters

# -----------------------------------------------------------------------------
# Inputs of a run
# -----------------------------------------------------------------------------

def prepare(paths, root):
    """Templates, corner files and staged extracted netlists of the datasheets."""
    for path in paths:
        sheet, parameters = read_parameters(path)
        for bench in sorted({parameter.bench for parameter in parameters}):
            cace.template(root / "xschem" / f"tb_{bench}.sch", root / "build/cace/templates" / f"tb_{bench}.sch",
                          bench)
        cace.corner_files(path, root / "build/cace/corners")

        # CACE extracts a layout itself unless both of its layout netlists are
        # newer than the GDS; extraction is the sign-off's, so its netlist is
        # staged under both names.
        extracted = root / "build/extracted" / f"{sheet.name}.spice"
        layout = root / "build/gds" / f"{sheet.name}.gds"
        if not extracted.is_file() or not layout.is_file():
            raise DatasheetError(f"{extracted} or {layout} missing; run make datasheet")
        if extracted.stat().st_mtime < layout.stat().st_mtime:
            raise DatasheetError(f"{extracted} is older than {layout}; run signoff extract again")
        for kind in ("pex", "layout"):
            target = root / "build/cace/netlist" / kind / f"{sheet.name}.spice"
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(extracted, target)

# -----------------------------------------------------------------------------
# CACE
# -----------------------------------------------------------------------------

def run_path(root, name, source):
    return root / "build/cace/runs" / name / source


def run_cace(path, source, root, jobs, log):
    """Run CACE on one datasheet; the newest run folder, or None when CACE failed."""
    program = shutil.which("cace")
    if program is None:
        return None, "CACE is not installed"
    folder = run_path(root, spec.read_cace(path).name, source)

    # CACE exits 0 without a run folder when it cannot load a datasheet, so
    # an earlier run must not be left to stand for this one.
    if folder.exists():
        shutil.rmtree(folder)
    command = [program, str(path), "-s", source, "-j", str(jobs), "--max-runs", "1",
               "--run-path", str(folder), "--no-progress-bar", "--no-plot"]
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=root, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT, env=environment())
        except subprocess.TimeoutExpired:
            return None, f"CACE still running after {TIMEOUT} s"
    try:
        run = cace.latest_run(folder)
        _, parameters = read_parameters(path)
        for parameter in parameters:
            cace.read_parameter(run / "parameters" / parameter.name, parameter.bench)
    except (cace.CaceError, DatasheetError) as error:
        return None, f"CACE exit status {result.returncode}, {error}"
    return run, None

# -----------------------------------------------------------------------------
# Plain ngspice
# -----------------------------------------------------------------------------
# The same templates, netlisted once with their placeholders, then filled in
# for each simulation as CACE fills them in.

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul}


def arithmetic(text):
    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        raise DatasheetError(f"expression {text!r} is not plain arithmetic")
    try:
        return evaluate(ast.parse(text, mode="eval"))
    except SyntaxError:
        raise DatasheetError(f"expression {text!r} unparsed")


def substitute(text, values):
    """Fill in CACE{name} and then CACE[expression] placeholders."""
    def name(match):
        if match.group(1) not in values:
            raise DatasheetError(f"placeholder CACE{{{match.group(1)}}} has no value")
        return str(values[match.group(1)])
    text = re.sub(r"CACE\{([^}]+)\}", name, text)
    text = re.sub(r"CACE\[([^\]]+)\]", lambda match: str(arithmetic(match.group(1))), text)
    if "CACE" in text:
        raise DatasheetError("a CACE placeholder is left unfilled")
    return text


def netlist_template(root, cell, bench, folder):
    """The template of a bench netlisted with its placeholders, the cell as a primitive."""
    folder.mkdir(parents=True, exist_ok=True)
    symbol = (root / "xschem" / f"{cell}.sym").read_text()
    (folder / f"{cell}.sym").write_text(symbol.replace("type=subcircuit", "type=primitive"))
    shutil.copyfile(root / "build/cace/templates" / f"tb_{bench}.sch", folder / f"tb_{bench}.sch")
    rcfile = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech/xschem/xschemrc"
    command = ["xschem", "-n", "-s", "-r", "-x", "-q", "--tcl", f"append XSCHEM_LIBRARY_PATH :{folder}",
               "--rcfile", str(rcfile), "-o", str(folder), "-N", f"tb_{bench}.spice", f"tb_{bench}.sch"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    deck = folder / f"tb_{bench}.spice"
    if result.returncode != 0 or not deck.is_file() or "IS MISSING" in deck.read_text():
        raise DatasheetError(f"xschem could not netlist tb_{bench}.sch:\n{result.stdout[-2000:]}")
    return deck.read_text()


def run_plain(path, source, root, jobs):
    """Run every parameter of a datasheet through ngspice; the run folder."""
    sheet, parameters = read_parameters(path)
    folder = run_path(root, sheet.name, source)
    if folder.exists():
        shutil.rmtree(folder)
    run = folder / "RUN_plain"
    pdk = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A")
    init = pdk / "libs.tech/ngspice/spinit"
    if source == "schematic":
        dut = root / "build/netlist" / f"{sheet.name}.spice"
    else:
        dut = root / "build/cace/netlist" / source / f"{sheet.name}.spice"
    if not dut.is_file():
        raise DatasheetError(f"{dut}: netlist of {sheet.name} missing")

    decks = {}
    jobs_list = []
    for parameter in parameters:
        if parameter.bench not in decks:
            decks[parameter.bench] = netlist_template(root, sheet.name, parameter.bench, run / "templates")
        for index, corner in enumerate(parameter.corners):
            for iteration in parameter.iterations:
                simulation = run / "parameters" / parameter.name / f"run_{index}" / f"run_{iteration}"
                simulation.mkdir(parents=True, exist_ok=True)
                conditions = {"corner": corner, "mismatch": parameter.mismatch, "iterations": iteration}
                (simulation / "conditions.yaml").write_text(yaml.safe_dump(conditions))
                values = {**conditions, "root": root, "DUT_path": dut, "simpath": simulation,
                          "filename": f"tb_{parameter.bench}", "N": index}
                (simulation / f"tb_{parameter.bench}.spice").write_text(
                    substitute(decks[parameter.bench], values))
                shutil.copyfile(init, simulation / ".spiceinit")
                jobs_list.append((simulation, f"tb_{parameter.bench}.spice"))

    def simulate(job):
        simulation, deck = job
        with open(simulation / "ngspice.log", "w") as handle:
            try:
                subprocess.run(["ngspice", "--batch", deck], cwd=simulation, stdout=handle,
                               stderr=subprocess.STDOUT, timeout=TIMEOUT, env=environment())
            except subprocess.TimeoutExpired:
                pass

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(simulate, jobs_list))
    for parameter in parameters:
        try:
            cace.read_parameter(run / "parameters" / parameter.name, parameter.bench)
        except cace.CaceError as error:
            raise DatasheetError(f"plain ngspice run of {parameter.name}: {error}")
    return run

# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

def collect(run, parameters):
    """{parameter: {corner: {figure: [values]}}} of one run folder."""
    results = {}
    for parameter in parameters:
        folder = run / "parameters" / parameter.name
        sets = cace.read_parameter(folder, parameter.bench)
        by_corner = {}
        for key, figures in sets.items():
            conditions = dict(key)
            if "corner" not in conditions:
                raise DatasheetError(f"{parameter.name}: a simulation names no corner")
            if conditions.get("mismatch") not in (str(parameter.mismatch),):
                raise DatasheetError(f"{parameter.name}: a run with mismatch {conditions.get('mismatch')}")
            if conditions["corner"] not in parameter.corners:
                raise DatasheetError(f"{parameter.name}: a run at {conditions['corner']}, which it does not name")
            by_corner[conditions["corner"]] = figures
        missing = [corner for corner in parameter.corners if corner not in by_corner]
        if missing:
            raise DatasheetError(f"{parameter.name}: no result at {', '.join(missing)}")
        samples = sample_numbers(folder)
        for corner in parameter.corners:
            if samples.get(corner) != sorted(parameter.iterations):
                raise DatasheetError(f"{parameter.name} at {corner}: samples {samples.get(corner)}, "
                                     f"{list(parameter.iterations)} expected")
        results[parameter.name] = by_corner
    return results


def sample_numbers(folder):
    """{corner: sorted sample numbers} of a parameter's simulations."""
    numbers = {}
    for path in sorted(folder.rglob("conditions.yaml")):
        conditions = yaml.safe_load(path.read_text())
        try:
            numbers.setdefault(conditions["corner"], []).append(int(conditions.get("iterations", 1)))
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: corner or sample number unreadable")
    return {corner: sorted(found) for corner, found in numbers.items()}


def simulation_folder(run, parameter, corner):
    """The folder of a parameter's first simulation at corner."""
    for conditions in sorted((run / "parameters" / parameter).rglob("conditions.yaml")):
        if yaml.safe_load(conditions.read_text()).get("corner") == corner:
            return conditions.parent
    raise DatasheetError(f"{run}: no simulation of {parameter} at {corner}")


def row_summaries(row, results):
    """{corner: Summary} of a row from its parameter's results."""
    if row.name not in results:
        raise DatasheetError(f"row {row.name}: no parameter of that name ran")
    return {corner: characterise.summarise(results[row.name][corner][row.figure]) for corner in row.corners}

# -----------------------------------------------------------------------------
# Agreement with the sign-off bench
# -----------------------------------------------------------------------------

def parse_signoff_line(text, bench, corner):
    """{figure: value} from the line that signoff sim prints for one run."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise DatasheetError(f"signoff sim printed {len(lines)} lines for {bench} at {corner}, 1 expected")
    figures = {}
    for item in lines[0][len(prefix):].split(","):
        name, equals, value = item.strip().partition("=")
        try:
            if not equals:
                raise ValueError
            figures[name] = float(value)
        except ValueError:
            raise DatasheetError(f"signoff sim: unparsed figure {item.strip()!r}")
    return figures


def signoff_nominal(root, bench, source):
    command = ["signoff", "sim", CONFIG, bench, "--corner", TYPICAL, "--samples", "0"]
    if source == "schematic":
        command.append("--schematic")
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise DatasheetError("signoff is not on PATH")
    if result.returncode != 0:
        raise DatasheetError(f"{' '.join(command)}: exit status {result.returncode}\n{result.stderr[-2000:]}")
    return " ".join(command), parse_signoff_line(result.stdout, bench, TYPICAL)


def compare_nominal(ours, theirs, figures, tolerance=TOLERANCE):
    """[(figure, ours, theirs, difference)]; a figure missing on either side or apart by more than tolerance fails."""
    compared = []
    for figure in figures:
        if figure not in ours or figure not in theirs:
            raise DatasheetError(f"figure {figure} missing from {'the datasheet' if figure not in ours else 'signoff'}")
        difference = ours[figure] - theirs[figure]
        if not abs(difference) <= tolerance:
            raise DatasheetError(f"{figure}: datasheet {ours[figure]:.3f} and signoff {theirs[figure]:.3f} "
                                 f"differ by {difference:+.3f}, more than {tolerance}")
        compared.append((figure, ours[figure], theirs[figure], difference))
    return compared

# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def plot_bitcell(folders, target):
    """Butterflies and N-curves at the typical corner, one line per netlist."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from padra.measure import read_columns

    written = []
    styles = {"schematic": "-", "pex": "--"}
    figure, axes = pyplot.subplots(1, 2, figsize=(6.4, 3.2))
    for axis, mode in zip(axes, ("hold", "read")):
        for source, folder in folders.items():
            q_forced = read_columns(folder / f"{mode}_q.txt", 1)
            qb_forced = read_columns(folder / f"{mode}_qb.txt", 1)
            axis.plot(q_forced[:, 0], q_forced[:, 1], "C0" + styles[source], linewidth=1,
                      label=f"Q forced, {SOURCES[source]}")
            axis.plot(qb_forced[:, 1], qb_forced[:, 0], "C1" + styles[source], linewidth=1,
                      label=f"QB forced, {SOURCES[source]}")
        axis.set_title(f"{mode} butterfly, {TYPICAL}", fontsize=9)
        axis.set_xlabel("V(Q) / V", fontsize=8)
        axis.set_ylabel("V(QB) / V", fontsize=8)
        axis.set_aspect("equal")
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    written.append(target / "butterfly.png")
    figure.savefig(written[-1], dpi=100, metadata={"Software": None})
    pyplot.close(figure)

    figure, axis = pyplot.subplots(figsize=(4.8, 3.2))
    for source, folder in folders.items():
        curve = read_columns(folder / "ncurve.txt", 1)
        axis.plot(curve[:, 0], 1e6 * curve[:, 1], "C0" + styles[source], linewidth=1, label=SOURCES[source])
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_title(f"N-curve under read bias, {TYPICAL}", fontsize=9)
    axis.set_xlabel("V(Q) / V", fontsize=8)
    axis.set_ylabel("current into Q / uA", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    written.append(target / "ncurve.png")
    figure.savefig(written[-1], dpi=100, metadata={"Software": None})
    pyplot.close(figure)
    return written


def plot_sense(folders, target):
    """Sense enable and outputs for a 50 mV input at the typical corner."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from padra.measure import read_columns

    styles = {"schematic": "-", "pex": "--"}
    figure, axis = pyplot.subplots(figsize=(4.8, 3.2))
    for source, folder in folders.items():
        data = read_columns(folder / "sense_delay_bl.txt", 4)
        for column, label, colour in ((1, "SAE", "C2"), (2, "OUT", "C0"), (3, "OUTB", "C1")):
            axis.plot(1e9 * data[:, 0], data[:, column], colour + styles[source], linewidth=1,
                      label=f"{label}, {SOURCES[source]}")
    edge = 1e9 * data[:, 0][data[:, 1] > data[:, 4] / 2][0]
    axis.set_xlim(edge - 0.5, edge + 1.5)
    axis.set_title(f"BL 50 mV above BLB, {TYPICAL}", fontsize=9)
    axis.set_xlabel("time / ns", fontsize=8)
    axis.set_ylabel("V", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    written = [target / "resolution.png"]
    figure.savefig(written[-1], dpi=100, metadata={"Software": None})
    pyplot.close(figure)
    return written


PLOTS = {"bitcell": plot_bitcell, "sense": plot_sense}

# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def limit_text(row, unit):
    parts = []
    if row.minimum is not None:
        parts.append(f"min {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"max {row.maximum:g}")
    return ", ".join(parts) + f" {unit}"


def judged(row, summary):
    """The bound of a summary that the row's limits judge, as text."""
    values = []
    if row.minimum is not None:
        values.append(f"{summary.low:.2f}")
    if row.maximum is not None:
        values.append(f"{summary.high:.2f}")
    return " / ".join(values)


@dataclass
class Sheet:
    path: Path
    name: str
    description: str
    rows: tuple
    parameters: list
    engines: dict
    commands: dict
    results: dict
    comparisons: list
    plots: list
    left_out: list


def unit_of(figure):
    return UNITS[figure.rpartition("_")[2]]


def write_markdown(sheet, target):
    out = [f"# {sheet.name}: {sheet.description}", ""]
    out.append(f"This datasheet is written by `make datasheet` (padra/datasheet.py) from {sheet.path} and the "
               "runs named in section 6; regenerate it rather than edit it.")
    out.append("")

    # Rows
    out += ["## 1. Specification rows", ""]
    out.append("Each row is judged at every corner it names, as mean minus 3 sigma against a minimum and mean "
               "plus 3 sigma against a maximum, over the Monte Carlo samples of section 6. The table gives the "
               "worst corner on each netlist.")
    out.append("")
    lines, verdicts = [], []
    for row in sheet.rows:
        unit = unit_of(row.figure)
        cells = [row.name, limit_text(row, unit), row.samples]
        met = True
        for source in SOURCES:
            summaries = row_summaries(row, sheet.results[source])
            corner, margin = characterise.worst_corner(row, summaries)
            cells += [judged(row, summaries[corner]), corner]
            met = met and margin >= 0
        cells.append("met" if met else "missed")
        verdicts.append((row.name, met))
        lines.append(cells)
    out.append(table(["Row", "Limit", "Samples", "Schematic", "Corner", "Extracted", "Corner", "Status"], lines))
    out.append("")

    # Per corner
    out += ["## 2. Monte Carlo figures per corner", ""]
    out.append("The tables give the mean, the sample sigma and the judged bound at each corner of a row, "
               "schematic first and extracted layout second.")
    for number, row in enumerate(sheet.rows, 1):
        unit = unit_of(row.figure)
        out += ["", f"### 2.{number} {row.name} ({unit})", ""]
        schematic = row_summaries(row, sheet.results["schematic"])
        extracted = row_summaries(row, sheet.results["pex"])
        lines = []
        for corner in row.corners:
            lines.append([corner]
                         + [f"{schematic[corner].mean:.2f}", f"{schematic[corner].sigma:.2f}",
                            judged(row, schematic[corner])]
                         + [f"{extracted[corner].mean:.2f}", f"{extracted[corner].sigma:.2f}",
                            judged(row, extracted[corner])])
        out.append(table(["Corner", "Schematic mean", "Sigma", "Bound", "Extracted mean", "Sigma", "Bound"], lines))
    out.append("")

    # Nominal
    nominal = [parameter for parameter in sheet.parameters if parameter.mismatch == 0]
    out += ["## 3. Nominal figures", ""]
    out.append("Without mismatch, the bench prints these figures at each corner.")
    for parameter in nominal:
        figures = cace.COLUMNS[parameter.bench]
        for source in SOURCES:
            out += ["", f"{parameter.display}, {SOURCES[source]}:", ""]
            lines = [[corner] + [f"{sheet.results[source][parameter.name][corner][figure][0]:.2f}"
                                 for figure in figures] for corner in parameter.corners]
            out.append(table(["Corner"] + [f"{figure.rpartition('_')[0]} ({unit_of(figure)})" for figure in figures],
                             lines))
    out.append("")

    # Plots
    out += ["## 4. Curves", ""]
    out.append(f"The curves come from the nominal run at {TYPICAL}, solid for the schematic and dashed for the "
               "extracted layout.")
    out.append("")
    for plot in sheet.plots:
        out.append(f"![{plot.stem}]({plot.parent.name}/{plot.name})")
        out.append("")

    # Agreement
    out += ["## 5. Agreement with the sign-off bench", ""]
    out.append(f"At {TYPICAL} without mismatch, the figures of the rows in mV must agree with those that "
               f"the sign-off's own run of the bench prints within {TOLERANCE:g} mV, or make datasheet fails.")
    out.append("")
    lines = [[figure, SOURCES[source], f"{ours:.2f}", f"{theirs:.2f}", f"{difference:+.2f}"]
             for source, compared in sheet.comparisons for figure, ours, theirs, difference in compared]
    out.append(table(["Figure", "Netlist", "Datasheet", "signoff sim", "Difference"], lines))
    out.append("")
    out.append("The sign-off figures come from these commands:")
    out.append("")
    out += [f"- `{command}`" for command in sheet.commands["signoff"]]
    out.append("")

    # Runs
    out += ["## 6. Runs", ""]
    out.append("Each row's parameter runs its samples with the kit's mismatch models and `.option seed` of "
               "10000 plus the sample number; the nominal parameters run with the mismatch models off. The "
               "corner files hold the kit's corner section with its resistor and capacitor corner, as the "
               "sign-off writes them. The extracted netlist is the one that `signoff extract` writes with the "
               "cell's parasitics of signoff/sram.toml.")
    out.append("")
    out.append("The simulations were run by:")
    out.append("")
    out += [f"- {SOURCES[source]}: {sheet.engines[source]}" for source in SOURCES]
    out.append("")
    out.append("with these commands, from the project's root:")
    out.append("")
    out += [f"- `{command}`" for command in sheet.commands["runs"]]
    out.append("")
    if sheet.left_out:
        out.append(f"The rows of {sheet.name} in {LIMITS} that this datasheet does not carry are judged by "
                   f"the sign-off alone: {', '.join(sheet.left_out)}.")
        out.append("")
    target.write_text("\n".join(out))
    return verdicts

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def cace_version():
    from importlib import metadata
    try:
        return metadata.version("cace")
    except metadata.PackageNotFoundError:
        return None


def left_out_rows(name, rows):
    data = spec.read_toml(LIMITS)
    carried = {row.name for row in rows}
    return [entry["name"] for entry in data.get("spec", [])
            if entry.get("cell") == name and entry["name"] not in carried]


def make_sheet(path, root, jobs, plain, output):
    sheet_spec, parameters = read_parameters(path)
    name = sheet_spec.name
    logs = root / "build/cace/logs"
    logs.mkdir(parents=True, exist_ok=True)
    runs, engines, commands = {}, {}, {"runs": [], "signoff": []}
    for source in SOURCES:
        run, failure = (None, "--plain was given") if plain else \
            run_cace(path, source, root, jobs, logs / f"{name}_{source}.log")
        folder = run_path(root, name, source).relative_to(root)
        if run is not None:
            engines[source] = f"CACE {cace_version()}"
            commands["runs"].append(f"cace {path} -s {source} -j {jobs} --max-runs 1 --run-path {folder} "
                                    "--no-progress-bar --no-plot")
        else:
            print(f"make datasheet: {failure}; {name} ({SOURCES[source]}) runs through plain ngspice")
            run = run_plain(path, source, root, jobs)
            engines[source] = f"plain ngspice through padra.datasheet, because {failure}"
            commands["runs"].append(f".venv/bin/python3 -m padra.datasheet --plain {path}")
        runs[source] = run
    results = {source: collect(run, parameters) for source, run in runs.items()}

    nominal = [parameter for parameter in parameters if parameter.mismatch == 0 and TYPICAL in parameter.corners]
    if not nominal:
        raise DatasheetError(f"{path}: no nominal parameter at {TYPICAL}")
    comparisons = []
    for source in SOURCES:
        for parameter in nominal:
            command, theirs = signoff_nominal(root, parameter.bench, source)
            commands["signoff"].append(command)
            ours = {figure: values[0] for figure, values in results[source][parameter.name][TYPICAL].items()}
            figures = [row.figure for row in sheet_spec.rows if row.bench == parameter.bench and row.figure.endswith("_mv")]
            comparisons.append((source, compare_nominal(ours, theirs, figures)))

    target = output / f"datasheet_{name}"
    target.mkdir(parents=True, exist_ok=True)
    plots = []
    for parameter in nominal:
        folders = {source: simulation_folder(runs[source], parameter.name, TYPICAL) for source in SOURCES}
        plots += PLOTS[parameter.bench](folders, target)

    sheet = Sheet(Path(path), name, sheet_spec_description(path), sheet_spec.rows, parameters, engines,
                  commands, results, comparisons, plots, left_out_rows(name, sheet_spec.rows))
    document = output / f"datasheet_{name}.md"
    verdicts = write_markdown(sheet, document)
    for row, met in verdicts:
        print(f"{name}: {row} {'met' if met else 'missed'}")
    print(f"wrote {document}")


def sheet_spec_description(path):
    return str(yaml.safe_load(Path(path).read_text()).get("description", ""))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padra.datasheet",
                                     description="Run the CACE datasheets and write doc/datasheet_*.md")
    parser.add_argument("datasheets", nargs="+", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--plain", action="store_true", help="run the benches through ngspice without CACE")
    parser.add_argument("--output", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        prepare(arguments.datasheets, root)
        for path in arguments.datasheets:
            make_sheet(path, root, arguments.jobs, arguments.plain, arguments.output)
    except (DatasheetError, cace.CaceError, spec.SpecError, characterise.CharacteriseError) as error:
        print(f"padra.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
