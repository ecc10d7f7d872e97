# =============================================================================
# optimise.py : Monte Carlo sizing loop over batch ngspice
# =============================================================================

import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from padra import characterise, engine, kit, measure
from padra import contributions as con
from padra.area import AreaError


class OptimiseError(Exception):
    pass


GUARD = 1.5

# -----------------------------------------------------------------------------
# Problem
# -----------------------------------------------------------------------------
# A variable sets the W, L or finger count of one or more devices or groups
# (a mirrored pair shares one). A problem is a cell, its bench, the rows that
# bench judges and the variables. The bit cell's targets are its devices; the
# sense amplifier's are its finger groups (grouped), each named by the prefix
# of its instances (XINL for XINL1 .. XINLn).

DIMENSIONS = ("w", "l", "fingers")


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    targets: tuple
    step: float = kit.GRID

    @property
    def whole(self):
        """A finger count: whole steps from a whole low."""
        return any(dimension == "fingers" for _, dimension in self.targets)

    def snapped(self, value):
        """value on the variable's steps from low, inside low..high."""
        value = min(max(value, self.low), self.high)
        value = self.low + round((value - self.low) / self.step) * self.step
        if value > self.high + 1e-9:
            value -= self.step
        return int(round(value)) if self.whole else round(value, 6)

    def checked(self, value):
        """value itself, or OptimiseError when it is past a bound or off the steps."""
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OptimiseError(f"variable {self.name}: {value!r} is not a number")
        if value < self.low - 1e-9 or value > self.high + 1e-9:
            raise OptimiseError(f"variable {self.name}: {value:g} is outside {self.low:g} to {self.high:g}")
        steps = (value - self.low) / self.step
        if abs(steps - round(steps)) > 1e-6:
            raise OptimiseError(f"variable {self.name}: {value:g} is off its steps of {self.step:g} "
                                f"from {self.low:g}")
        return int(round(value)) if self.whole else round(value, 6)


@dataclass(frozen=True)
class Problem:
    cell: str
    bench: object
    netlist: str
    variables: tuple
    rows: tuple
    corners: tuple
    tie: str          # figure of the typical corner that breaks an area tie; "-name" where smaller is better
    start: dict
    grouped: bool = False
    mirror: object = None
    ranked: tuple = ()
    imbalance: tuple = ()     # (group or device, volts) added to the threshold in nominal and contribution runs


@dataclass(frozen=True)
class Settings:
    trials: int = 24
    startup: int = 8
    samples: int = 60
    worst: int = 2
    seed: int = 10001
    workers: int = 2


@dataclass
class Trial:
    number: int
    values: dict
    sizes: dict
    area: float = math.inf
    tie: float = -math.inf
    nominal: dict = field(default_factory=dict)
    summaries: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    failed: str = ""
    cpu: float = 0.0
    linear: dict = field(default_factory=dict)
    screened: dict = field(default_factory=dict)
    judged: str = ""
    ranked: dict = field(default_factory=dict)
    linear_all: dict = field(default_factory=dict)
    runs: int = 0
    sigmas: dict = field(default_factory=dict)

    @property
    def feasible(self):
        return not self.failed and bool(self.margins) and min(self.margins.values()) >= 0

    @property
    def tightest(self):
        """(row, margin in the row's unit) of the least guard margin in sigmas of the row's figure.

        Rows of different units compare by margin over the sigma at the
        margin's corner; a row without a sigma counts its margin as it is."""
        if not self.margins:
            return None, -math.inf
        return min(self.margins.items(), key=lambda item: item[1] / self.sigmas.get(item[0], 1.0))

# -----------------------------------------------------------------------------
# Sizes and netlists
# -----------------------------------------------------------------------------
# Sizes of a plain problem are {device: (W, L)}; of a grouped problem
# {group: (W, L, fingers)}, every finger of a group drawn at one size.

DEVICE_LINE   = re.compile(r"^(X\S+)(\s.*)$", re.I)
INSTANCE_NAME = re.compile(r"^(X[A-Z]+?)(\d*)$", re.I)


def group_of(name):
    """(group, finger number or None) of an instance name such as XINL3 or XPCL."""
    match = INSTANCE_NAME.match(name)
    if not match:
        raise OptimiseError(f"{name}: not a group prefix with an optional finger number")
    return match.group(1).upper(), int(match.group(2)) if match.group(2) else None


def drawn_sizes(problem):
    """The netlist's sizes, as sizes_of gives them, and each target's device type."""
    devices = engine.cell_devices(problem.netlist, problem.cell)
    if not devices:
        raise OptimiseError(f"no devices in .subckt {problem.cell}")
    sizes, kinds = {}, {}
    for device in devices:
        name = device.path.split(".")[-1].upper()
        if not problem.grouped:
            sizes[name], kinds[name] = (device.width, device.length), device.kind
            continue
        group, _ = group_of(name)
        width, length, fingers = sizes.get(group, (device.width, device.length, 0))
        if (width, length) != (device.width, device.length) or kinds.get(group, device.kind) != device.kind:
            raise OptimiseError(f"{name} is {device.kind} {device.width}/{device.length}, unlike the rest of {group}")
        sizes[group], kinds[group] = (width, length, fingers + 1), device.kind
    return sizes, kinds


def sizes_of(problem, values):
    """The cell's sizes with the variables set to values; a value past a bound or off its steps is refused."""
    sizes, kinds = drawn_sizes(problem)
    for variable in problem.variables:
        if variable.name not in values:
            raise OptimiseError(f"variable {variable.name} has no value")
        value = variable.checked(values[variable.name])
        for target, dimension in variable.targets:
            if target not in sizes:
                raise OptimiseError(f"variable {variable.name}: no device {target} in {problem.cell}")
            if dimension not in DIMENSIONS or (dimension == "fingers" and not problem.grouped):
                raise OptimiseError(f"variable {variable.name}: {target} has no dimension {dimension}")
            size = list(sizes[target])
            size[DIMENSIONS.index(dimension)] = value
            sizes[target] = tuple(size)
    for target, size in sizes.items():
        try:
            kit.check_size(kinds[target], size[0], size[1])
        except kit.KitError as error:
            raise OptimiseError(f"{target}: {error}")
        if problem.grouped and size[2] < 1:
            raise OptimiseError(f"{target}: {size[2]} fingers")
    return sizes


def sized_netlist(text, sizes):
    """The netlist with each named device's W and L replaced."""
    found, lines = set(), []
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if match and match.group(1).upper() in sizes:
            width, length = sizes[match.group(1).upper()][:2]
            rest = re.sub(r"\bW=\S+", f"W={width:.3f}", match.group(2), flags=re.I)
            rest = re.sub(r"\bL=\S+", f"L={length:.3f}", rest, flags=re.I)
            found.add(match.group(1).upper())
            line = match.group(1) + rest
        lines.append(line)
    missing = sorted(set(sizes) - found)
    if missing:
        raise OptimiseError(f"devices {', '.join(missing)} not in the netlist")
    return "\n".join(lines) + "\n"


def grouped_netlist(text, cell, sizes):
    """The netlist with .subckt cell's groups drawn as sizes gives them.

    The first finger of a group is the pattern of every finger written, named
    by the group and its number; a group drawn without a number stays one device.
    """
    lines, inside, written = [], False, set()
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        first = words[0].upper() if words else ""
        if first == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
        elif first == ".ENDS":
            inside = False
        elif inside and DEVICE_LINE.match(line):
            group, number = group_of(words[0])
            if group not in sizes:
                raise OptimiseError(f"{words[0]}: group {group} has no size")
            if group in written:
                continue
            written.add(group)
            width, length, fingers = sizes[group]
            if number is None and fingers != 1:
                raise OptimiseError(f"{group} is drawn as one device, not {fingers} fingers")
            rest = DEVICE_LINE.match(line).group(2)
            rest = re.sub(r"\bW=\S+", f"W={width:.3f}", rest, flags=re.I)
            rest = re.sub(r"\bL=\S+", f"L={length:.3f}", rest, flags=re.I)
            names = [group] if number is None else [f"{group}{k}" for k in range(1, fingers + 1)]
            lines += [name + rest for name in names]
            continue
        lines.append(line)
    missing = sorted(set(sizes) - written)
    if missing:
        raise OptimiseError(f"groups {', '.join(missing)} not in .subckt {cell}")
    return "\n".join(lines) + "\n"


def netlist_of(problem, sizes):
    if problem.grouped:
        return grouped_netlist(problem.netlist, problem.cell, sizes)
    return sized_netlist(problem.netlist, sizes)

# -----------------------------------------------------------------------------
# Guard band
# -----------------------------------------------------------------------------

def tie_value(problem, figures):
    """The tie figure, larger better; a tie named with a leading minus is a figure where smaller is better."""
    name = problem.tie.removeprefix("-")
    value = float(figures[name])
    return -value if problem.tie.startswith("-") else value


def guard_margin(row, summary, guard=GUARD):
    """Least distance of mean -/+ 3 sigma past the row's limits, less guard sigma."""
    margins = []
    if row.minimum is not None:
        margins.append(summary.low - row.minimum - guard * summary.sigma)
    if row.maximum is not None:
        margins.append(row.maximum - summary.high - guard * summary.sigma)
    if not margins:
        raise OptimiseError(f"row {row.name} has no limit")
    return min(margins)


def constraint(trial):
    """Optuna's constraint values by row: each row's shortfall, at most 0 when the guard band holds."""
    if trial.failed or not trial.margins:
        return {"failed": math.inf}
    return {row: -margin for row, margin in sorted(trial.margins.items())}


def ranking(trial):
    """Sort key of feasible trials: least area, then the larger tie figure."""
    return (round(trial.area, 6), -trial.tie, trial.number)


def best_trials(trials):
    """Feasible trials, best first."""
    return sorted((trial for trial in trials if trial.feasible), key=ranking)

# -----------------------------------------------------------------------------
# One trial
# -----------------------------------------------------------------------------
# A trial is screened without mismatch at every corner, then by its mismatch
# contributions at each row's screen corners. Monte Carlo runs only when the
# contributions place every row inside its band, and then decides the trial.
# A row's screen corners are the worst corners of its nominal figure, or, for
# a row of problem.ranked (whose nominal figure cannot rank corners), the
# corners of least linear margin found once over all its corners.

ZERO_LAWS = {kind: kit.Law(kind, 0.0) for kind in kit.DEVICES}


def imbalance_shifts(problem, netlist):
    """Threshold shift of every device of the netlist from the problem's imbalance, or None without one."""
    if not problem.imbalance:
        return None
    devices = engine.cell_devices(netlist, problem.cell)
    shifts = np.zeros(len(devices))
    for target, volts in problem.imbalance:
        chosen = [index for index, device in enumerate(devices)
                  if (group_of(device.path.split(".")[-1])[0] if problem.grouped
                      else device.path.split(".")[-1].upper()) == target]
        if not chosen:
            raise OptimiseError(f"imbalance: no {target} in {problem.cell}")
        shifts[chosen] += volts
    return shifts


def engine_run(problem, netlist, corners, samples, seed, workers, folder, laws=None):
    """{corner: [figures of each sample]} and CPU seconds from padra.engine.

    A run without mismatch (laws given) carries the problem's imbalance."""
    base = imbalance_shifts(problem, netlist) if laws is not None else None
    batch = engine.Batch(problem.bench, problem.cell, netlist, list(corners), samples, Path(folder),
                         seed=seed, workers=workers, laws=laws,
                         shifts=None if base is None else (lambda sample: base))
    result = engine.run_batch(batch)
    return result.figures, sum(result.cpu.values())


def linear_run(problem, netlist, corners, workers, folder):
    """{corner: {row: linear Estimate}} from padra.contributions, CPU seconds and bench runs."""
    groups, figures, cpu, _ = con.run(problem.bench, problem.cell, netlist, list(corners), Path(folder), workers,
                                      mirror=problem.mirror, base=imbalance_shifts(problem, netlist))
    estimates = {corner.name: {row.name: con.estimate(groups, figures[corner.name], row.figure)
                               for row in problem.rows if corner.name in row.corners} for corner in corners}
    return estimates, sum(cpu.values()), con.runs_a_corner(groups, problem.mirror) * len(corners)


def ranked_corners(row, estimates):
    """Corners of estimates ({corner: Bounds}) by least margin of mean -/+ 3 sigma, ties in their given order."""
    if not estimates:
        raise OptimiseError(f"row {row.name}: no estimates to rank")
    names = list(estimates)
    return sorted(names, key=lambda corner: (row.margin(estimates[corner].low, estimates[corner].high),
                                             names.index(corner)))


def nominal_corners(row, nominal, count):
    """The count corners of least nominal margin of a row, ties in the row's order."""
    return sorted(row.corners, key=lambda corner: row.margin(nominal[corner][row.figure],
                                                             nominal[corner][row.figure]))[:count]


def binding_sigmas(rows, found):
    """{row: sigma} at each row's corner of least guard margin, from {row: {corner: estimate}}."""
    sigmas = {}
    for row in rows:
        corner = min(found[row.name], key=lambda name: guard_margin(row, found[row.name][name]))
        sigmas[row.name] = found[row.name][corner].sigma
    return sigmas


def evaluate(problem, number, values, settings, folder, area, run=engine_run, linear=linear_run, screen=None):
    """A trial: area, nominal at every corner, contributions at the screen corners, Monte Carlo if they pass.

    screen holds the screen corners of ranked rows found by an earlier trial."""
    trial = Trial(number, dict(values), {})
    screen = screen or {}
    try:
        trial.sizes = sizes_of(problem, values)
        netlist = netlist_of(problem, trial.sizes)
        trial.area = area(problem.cell, trial.sizes, Path(folder) / "area")

        nominal, cpu = run(problem, netlist, problem.corners, 1, settings.seed, settings.workers,
                           Path(folder) / "nominal", ZERO_LAWS)
        trial.cpu += cpu
        trial.runs += len(problem.corners)
        trial.nominal = {corner: figures[0] for corner, figures in nominal.items()}
        typical = problem.corners[0].name
        trial.tie = tie_value(problem, trial.nominal[typical])

        chosen, ranking = {}, []
        for row in problem.rows:
            if row.name in screen:
                chosen[row.name] = list(screen[row.name])
            elif row.name in problem.ranked:
                ranking.append(row)
            else:
                chosen[row.name] = nominal_corners(row, trial.nominal, settings.worst)
        needed = {corner for names in chosen.values() for corner in names}
        needed |= {corner for row in ranking for corner in row.corners}
        estimates, cpu, runs = linear(problem, netlist, [corner for corner in problem.corners if corner.name in needed],
                                      settings.workers, Path(folder) / "linear")
        trial.cpu += cpu
        trial.runs += runs
        for row in ranking:
            trial.linear_all[row.name] = {corner: estimates[corner][row.name] for corner in row.corners}
            ordered = ranked_corners(row, trial.linear_all[row.name])
            chosen[row.name] = trial.ranked[row.name] = ordered[:settings.worst]

        trial.linear = {row.name: {corner: estimates[corner][row.name] for corner in chosen[row.name]}
                        for row in problem.rows}
        trial.screened = {row.name: min(guard_margin(row, found) for found in trial.linear[row.name].values())
                          for row in problem.rows}
        if min(trial.screened.values()) < 0:
            trial.judged = "contributions"
            trial.margins = dict(trial.screened)
            trial.sigmas = binding_sigmas(problem.rows, trial.linear)
            return trial

        trial.judged = "Monte Carlo"
        sampled_corners = [corner for corner in problem.corners
                           if any(corner.name in names for names in chosen.values())]
        sampled, cpu = run(problem, netlist, sampled_corners, settings.samples, settings.seed, settings.workers,
                           Path(folder) / "mismatch")
        trial.cpu += cpu
        trial.runs += settings.samples * len(sampled_corners)
        for row in problem.rows:
            trial.summaries[row.name] = {corner: characterise.summarise([figures[row.figure]
                                                                         for figures in sampled[corner]])
                                         for corner in chosen[row.name]}
            trial.margins[row.name] = min(guard_margin(row, summary)
                                          for summary in trial.summaries[row.name].values())
        trial.sigmas = binding_sigmas(problem.rows, trial.summaries)
    except (OptimiseError, AreaError, engine.EngineError, measure.MeasureError, con.ContributionError,
            characterise.CharacteriseError, kit.KitError, KeyError) as error:
        trial.failed = f"{type(error).__name__}: {error}"
    return trial

# -----------------------------------------------------------------------------
# The loop
# -----------------------------------------------------------------------------

def sobol_points(problem, count, seed):
    """count quasi-random points over the variables' ranges, snapped to the grid."""
    from scipy.stats import qmc
    if count <= 0:
        return []
    # Sobol points keep their balance in powers of 2, so the first count of one are taken
    unit = qmc.Sobol(len(problem.variables), scramble=True, seed=seed).random_base2(math.ceil(math.log2(count)))
    unit = unit[:count]
    return [{variable.name: variable.snapped(variable.low + point[k] * (variable.high - variable.low))
             for k, variable in enumerate(problem.variables)} for point in unit]


def optimise(problem, settings, folder, area, run=engine_run, progress=None, linear=linear_run):
    """Every trial of a fixed-count study, in order: the first cut, Sobol points, then TPE."""
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if settings.trials < 1 or not 1 <= settings.startup <= settings.trials:
        raise OptimiseError(f"{settings.trials} trials with {settings.startup} start-up trials")

    trials = []
    sampler = optuna.samplers.TPESampler(seed=settings.seed, n_startup_trials=settings.startup)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    start = {variable.name: variable.snapped(problem.start[variable.name]) for variable in problem.variables}
    for values in [start] + sobol_points(problem, settings.startup - 1, settings.seed):
        study.enqueue_trial(values)

    screen = {}

    def suggest(optuna_trial, variable):
        if variable.whole:
            return optuna_trial.suggest_int(variable.name, int(variable.low), int(variable.high),
                                            step=int(variable.step))
        return optuna_trial.suggest_float(variable.name, variable.low, variable.high, step=variable.step)

    def objective(optuna_trial):
        values = {variable.name: suggest(optuna_trial, variable) for variable in problem.variables}
        started = time.monotonic()
        trial = evaluate(problem, optuna_trial.number, values, settings,
                         Path(folder) / f"trial_{optuna_trial.number:03d}", area, run, linear, screen)
        # the first trial that ranks a row's corners fixes them for the rest of the study
        for name, corners in trial.ranked.items():
            screen.setdefault(name, tuple(corners))
        trials.append(trial)
        for key, value in constraint(trial).items():
            optuna_trial.set_constraint(key, value)
        if progress is not None:
            progress(trial, time.monotonic() - started)
        return math.nan if trial.failed else trial.area

    study.optimize(objective, n_trials=settings.trials, catch=())
    return trials
