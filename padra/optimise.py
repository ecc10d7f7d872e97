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
from padra.area import AreaError


class OptimiseError(Exception):
    pass


GUARD = 1.5

# -----------------------------------------------------------------------------
# Problem
# -----------------------------------------------------------------------------
# A variable sets the W or L of one or more devices (a mirrored pair shares
# one). A problem is a cell, its bench, the rows that bench judges and the
# variables; the amplifier's devices and rows plug in the same way.

@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    targets: tuple

    def snapped(self, value):
        """value on the kit's grid, inside low..high."""
        value = min(max(value, self.low), self.high)
        return round(round(value / kit.GRID) * kit.GRID, 6)


@dataclass(frozen=True)
class Problem:
    cell: str
    bench: object
    netlist: str
    variables: tuple
    rows: tuple
    corners: tuple
    tie: str
    start: dict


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

    @property
    def feasible(self):
        return not self.failed and bool(self.margins) and min(self.margins.values()) >= 0

    @property
    def tightest(self):
        """(row, margin in the row's unit) of the least guard margin."""
        if not self.margins:
            return None, -math.inf
        return min(self.margins.items(), key=lambda item: item[1])

# -----------------------------------------------------------------------------
# Sizes and netlists
# -----------------------------------------------------------------------------

DEVICE_LINE = re.compile(r"^(X\S+)(\s.*)$", re.I)


def sizes_of(problem, values):
    """{device: (W, L)} of the cell with the variables set to values."""
    sizes = {device.path.split(".")[-1].upper(): (device.width, device.length)
             for device in engine.cell_devices(problem.netlist, problem.cell)}
    for variable in problem.variables:
        if variable.name not in values:
            raise OptimiseError(f"variable {variable.name} has no value")
        value = variable.snapped(values[variable.name])
        for device, dimension in variable.targets:
            if device not in sizes:
                raise OptimiseError(f"variable {variable.name}: no device {device} in {problem.cell}")
            width, length = sizes[device]
            sizes[device] = (value, length) if dimension == "w" else (width, value)
    for device, (width, length) in sizes.items():
        kind = next(item.kind for item in engine.cell_devices(problem.netlist, problem.cell)
                    if item.path.split(".")[-1].upper() == device)
        try:
            kit.check_size(kind, width, length)
        except kit.KitError as error:
            raise OptimiseError(str(error))
    return sizes


def sized_netlist(text, sizes):
    """The netlist with each named device's W and L replaced."""
    found, lines = set(), []
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if match and match.group(1).upper() in sizes:
            width, length = sizes[match.group(1).upper()]
            rest = re.sub(r"\bW=\S+", f"W={width:.3f}", match.group(2), flags=re.I)
            rest = re.sub(r"\bL=\S+", f"L={length:.3f}", rest, flags=re.I)
            found.add(match.group(1).upper())
            line = match.group(1) + rest
        lines.append(line)
    missing = sorted(set(sizes) - found)
    if missing:
        raise OptimiseError(f"devices {', '.join(missing)} not in the netlist")
    return "\n".join(lines) + "\n"

# -----------------------------------------------------------------------------
# Guard band
# -----------------------------------------------------------------------------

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

ZERO_LAWS = {kind: kit.Law(kind, 0.0) for kind in kit.DEVICES}


def engine_run(problem, netlist, corners, samples, seed, workers, folder, laws=None):
    """{corner: [figures of each sample]} and CPU seconds from padra.engine."""
    batch = engine.Batch(problem.bench, problem.cell, netlist, list(corners), samples, Path(folder),
                         seed=seed, workers=workers, laws=laws)
    result = engine.run_batch(batch)
    return result.figures, sum(result.cpu.values())


def evaluate(problem, number, values, settings, folder, area, run=engine_run):
    """A trial: area, nominal screen at every corner, Monte Carlo at each row's worst corners."""
    trial = Trial(number, dict(values), {})
    try:
        trial.sizes = sizes_of(problem, values)
        netlist = sized_netlist(problem.netlist, trial.sizes)
        trial.area = area(problem.cell, trial.sizes, Path(folder) / "area")

        nominal, cpu = run(problem, netlist, problem.corners, 1, settings.seed, settings.workers,
                           Path(folder) / "nominal", ZERO_LAWS)
        trial.cpu += cpu
        trial.nominal = {corner: figures[0] for corner, figures in nominal.items()}
        typical = problem.corners[0].name
        trial.tie = float(trial.nominal[typical][problem.tie])

        worst = {}
        for row in problem.rows:
            ordered = sorted(row.corners, key=lambda corner: row.margin(trial.nominal[corner][row.figure],
                                                                        trial.nominal[corner][row.figure]))
            worst[row.name] = ordered[:settings.worst]
        needed = sorted({corner for names in worst.values() for corner in names})
        chosen = [corner for corner in problem.corners if corner.name in needed]
        sampled, cpu = run(problem, netlist, chosen, settings.samples, settings.seed, settings.workers,
                           Path(folder) / "mismatch")
        trial.cpu += cpu

        for row in problem.rows:
            trial.summaries[row.name] = {corner: characterise.summarise([figures[row.figure]
                                                                         for figures in sampled[corner]])
                                         for corner in worst[row.name]}
            trial.margins[row.name] = min(guard_margin(row, summary)
                                          for summary in trial.summaries[row.name].values())
    except (OptimiseError, AreaError, engine.EngineError, measure.MeasureError,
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


def optimise(problem, settings, folder, area, run=engine_run, progress=None):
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

    def objective(optuna_trial):
        values = {variable.name: optuna_trial.suggest_float(variable.name, variable.low, variable.high,
                                                            step=kit.GRID)
                  for variable in problem.variables}
        started = time.monotonic()
        trial = evaluate(problem, optuna_trial.number, values, settings,
                         Path(folder) / f"trial_{optuna_trial.number:03d}", area, run)
        trials.append(trial)
        for key, value in constraint(trial).items():
            optuna_trial.set_constraint(key, value)
        if progress is not None:
            progress(trial, time.monotonic() - started)
        return math.nan if trial.failed else trial.area

    study.optimize(objective, n_trials=settings.trials, catch=())
    return trials
