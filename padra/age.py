# =============================================================================
# age.py : read SNM against NBTI stress time
# =============================================================================
# padra age runs the aged read butterfly of padra.aged_read in padra.engine's
# samples, every stress time within one sample, so that each sample keeps its
# mismatch draw and ages its pull-ups along one path of traps (padra.aging).

import math
from dataclasses import dataclass
from pathlib import Path

from padra import aged_read, aging, engine, measure
from padra import contributions as con
from padra.characterise import CharacteriseError, rst_table, summarise


class AgeError(Exception):
    pass


# One point a decade from 1e2 to 1e8 s, and 600 s, the middle time of the
# reference study's Fig. 15
DEFAULT_TIMES = (1e2, 6e2, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8)

# Each applied delvto change read back against the one written, in volts
APPLIED_ABSOLUTE = 1e-6
APPLIED_RELATIVE = 1e-4

# The read SNM's two lobes, as the bit-cell bench measures them
LOBES = ("read_snm_q_mv", "read_snm_qb_mv")

# -----------------------------------------------------------------------------
# Stress times
# -----------------------------------------------------------------------------

def stress_times(values):
    """The stress times in s, ascending, each once, with 0 (the fresh cell) first."""
    times = set()
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AgeError(f"stress time {value!r} s is not a number")
        if value < 0:
            raise AgeError(f"stress time {value:g} s is negative")
        times.add(float(value))
    if not times - {0.0}:
        raise AgeError("no stress time above 0 s")
    return tuple(sorted(times | {0.0}))


def parse_times(text):
    """Stress times from a comma-separated list such as '1e2,1e3'."""
    values = []
    for word in text.split(","):
        try:
            values.append(float(word))
        except ValueError:
            raise AgeError(f"stress time {word.strip()!r} is not a number")
    return stress_times(values)


def shifts_at(model, time, seed, sample):
    """Threshold shift in V of each pull-up of one sample; none at time 0."""
    if time == 0:
        return {role: 0.0 for role in aged_read.PULL_UPS}
    return {role: aging.shift(model, time, seed, role, sample) for role in aged_read.PULL_UPS}


def point(index):
    """Prefix of the files and lines of the index-th stress time of a sample."""
    return f"t{index:02d}_"

# -----------------------------------------------------------------------------
# Sample deck and figures
# -----------------------------------------------------------------------------

def expected_changes(shifts):
    """{(case, role): delvto change} of one stress time."""
    return {(case, role): aging.pfet_delvto(shifts[role]) if role in aged else 0.0
            for case, aged in aged_read.CASES for role in aged_read.PULL_UPS}


def control_lines(bench, devices, model, times, seed, sample):
    """The three aging cases of every stress time, and the changes each should apply."""
    lines = []
    for index, time in enumerate(times):
        shifts = shifts_at(model, time, seed, sample)
        lines += aged_read.case_lines(bench, devices, shifts, point(index))
        lines += [f'echo "{point(index)}{case} {role} {change:.9e}" >> expected.txt'
                  for (case, role), change in expected_changes(shifts).items()]
    return lines


def check_changes(folder):
    """Every delvto change that the deck read back must be the one it was to apply."""
    try:
        applied = aged_read.read_changes(folder / "applied.txt")
        expected = aged_read.read_changes(folder / "expected.txt")
    except aged_read.AgedReadError as error:
        raise AgeError(str(error))
    if set(applied) != set(expected):
        raise AgeError(f"{folder}: changes applied for {sorted(set(applied) ^ set(expected))[:3]} "
                       "do not match those written")
    for key, value in expected.items():
        if abs(applied[key] - value) > APPLIED_ABSOLUTE + APPLIED_RELATIVE * abs(value):
            raise AgeError(f"{folder}: {' '.join(key)} applied {applied[key]:.6g} V, not {value:.6g} V")


def figure_name(index):
    return f"{point(index)}read_snm_mv"


def measure_points(count):
    """The engine's measure of a sample: the lowest read SNM of the three cases at each stress time."""
    def figures(folder):
        try:
            check_changes(folder)
            return {figure_name(index): aged_read.lowest_snm(folder, point(index))[0] for index in range(count)}
        except AgeError as error:
            raise measure.MeasureError(str(error))
    return figures

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    time: float
    samples: int
    mean: float
    sigma: float
    change_sigma: float = 0.0

    @property
    def low(self):
        return self.mean - 3 * self.sigma


def run(bench, cell, netlist, corners, model, times, samples, folder, seed, workers, progress=None):
    """{corner: [Point by time]}, and the engine's result, of the read SNM at each stress time."""
    times = stress_times(times)
    devices = aged_read.pull_ups(netlist, cell)

    def control(sample):
        return control_lines(bench, devices, model, times, seed, sample)

    batch = engine.Batch(bench, cell, netlist, corners, samples, Path(folder), seed=seed, workers=workers,
                         sample_control=control, measure=measure_points(len(times)))
    result = engine.run_batch(batch, progress)
    points = {}
    for corner in corners:
        found = result.figures[corner.name]
        points[corner.name] = []
        fresh = [figures[figure_name(0)] for figures in found]
        for index, time in enumerate(times):
            values = [figures[figure_name(index)] for figures in found]
            try:
                summary = summarise(values)
                change = summarise([value - start for value, start in zip(values, fresh)])
            except CharacteriseError as error:
                raise AgeError(f"corner {corner.name}, {time:g} s: {error}")
            points[corner.name].append(Point(time, summary.samples, summary.mean, summary.sigma, change.sigma))
    return points, result

# -----------------------------------------------------------------------------
# Ratios
# -----------------------------------------------------------------------------

def ratios(points):
    """Aged over fresh mean minus 3 sigma at each stress time, the fresh point first."""
    if not points or points[0].time != 0:
        raise AgeError("no fresh point (stress time 0) to divide by")
    fresh = points[0].low
    if not fresh > 0:
        raise AgeError(f"fresh mean minus 3 sigma is {fresh:.3f} mV, so the aged-to-fresh ratio has no meaning")
    return [found.low / fresh for found in points]


def worst_ratio(by_corner):
    """(corner, ratio) of the least ratio among {corner: ratio}; the first such corner on a tie."""
    if not by_corner:
        raise AgeError("no corner to pick a worst ratio from")
    for corner, value in by_corner.items():
        if not isinstance(value, float) or not math.isfinite(value):
            raise AgeError(f"corner {corner}: ratio {value!r} is not a number")
    return min(by_corner.items(), key=lambda pair: pair[1])

# -----------------------------------------------------------------------------
# Second method: sigma from the pull-ups' sensitivities
# -----------------------------------------------------------------------------

def linear_sigma(fresh_sigma, sensitivities, shift_sigma):
    """sqrt(fresh^2 + sum of (S shift_sigma)^2): the aged sigma if the shifts add independent terms."""
    if not fresh_sigma >= 0 or not shift_sigma >= 0:
        raise AgeError(f"sigmas {fresh_sigma!r} and {shift_sigma!r} must be at least 0")
    if not sensitivities:
        raise AgeError("no pull-up sensitivity")
    return math.sqrt(fresh_sigma ** 2 + sum((value * shift_sigma) ** 2 for value in sensitivities))


def pull_up_sensitivities(groups, devices, pull_ups, figures):
    """{lobe: {role: S in mV per V of delvto}} of each pull-up from contribution runs, and the lesser lobe.

    A delvto change of -shift ages a pull-up, so S squared serves as it is.
    """
    paths = [device.path for device in devices]
    group_of = {}
    for role, path in pull_ups.items():
        if path not in paths:
            raise AgeError(f"pull-up {role} ({path}) is not a device of the cell")
        index = paths.index(path)
        found = [group for group in groups if index in group.members]
        if len(found) != 1 or found[0].fingers != 1:
            raise AgeError(f"pull-up {role} ({path}) is not a group of its own")
        group_of[role] = found[0]
    sensitivities = {}
    forms = {lobe: con.linear_form(groups, figures, lobe) for lobe in LOBES}
    for lobe, form in forms.items():
        terms = {term.group: term for term in form.terms}
        sensitivities[lobe] = {role: terms[group].sensitivity for role, group in group_of.items()}
    lesser = min(LOBES, key=lambda lobe: forms[lobe].nominal)
    return sensitivities, lesser

@dataclass(frozen=True)
class SecondMethod:
    lobe: str
    sensitivities: dict
    mean_change: float
    sigma: float
    aging_part: float


def second_method(sensitivities, lobe, fresh_sigma, model, time):
    """The aged mean change and sigma at time from the pull-ups' sensitivities S of one lobe, in mV.

    Aging moves each pull-up's delvto by minus its shift, so the mean moves
    by -(sum of S) times the mean shift.
    """
    values = dict(sensitivities[lobe])
    if set(values) != set(aged_read.PULL_UPS):
        raise AgeError(f"lobe {lobe}: sensitivities of {sorted(values)}, not of {sorted(aged_read.PULL_UPS)}")
    shift_sigma = model.sigma(time)
    return SecondMethod(lobe, values, -sum(values.values()) * model.mean(time),
                        linear_sigma(fresh_sigma, list(values.values()), shift_sigma),
                        linear_sigma(0.0, list(values.values()), shift_sigma))

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def time_text(time):
    return "0 (fresh)" if time == 0 else f"{time:.0e}".replace("e+0", "e").replace("e+", "e")


def point_table(corners, points):
    """Mean, sigma, mean minus 3 sigma and ratio of each corner and stress time, times ascending."""
    lines = []
    for corner in corners:
        found = points[corner]
        for item, ratio in zip(found, ratios(found)):
            lines.append([corner, time_text(item.time), f"{item.mean:.3f}", f"{item.sigma:.3f}",
                          f"{item.low:.3f}", f"{ratio:.4f}"])
    return rst_table(["corner", "stress time (s)", "mean (mV)", "sigma (mV)", "mean - 3 sigma (mV)",
                      "aged / fresh"], lines)


def worst_table(corners, points):
    """The corner of least ratio at each stress time after the fresh one."""
    lines = []
    times = [item.time for item in points[corners[0]]]
    by_corner = {corner: ratios(points[corner]) for corner in corners}
    for index, time in enumerate(times):
        if time == 0:
            continue
        corner, value = worst_ratio({name: by_corner[name][index] for name in corners})
        lines.append([time_text(time), corner, f"{value:.4f}", f"{points[corner][index].low:.3f}"])
    return rst_table(["stress time (s)", "worst corner", "aged / fresh", "mean - 3 sigma there (mV)"], lines)


def plot(path, corners, points, model_name):
    """Mean minus 3 sigma and the aged-to-fresh ratio against stress time, one line a corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in corners:
        found = [item for item in points[corner] if item.time > 0]
        times = [item.time for item in found]
        upper.plot(times, [item.low for item in found], marker="o", label=f"{corner}, mean - 3 sigma")
        upper.plot(times, [item.mean for item in found], linestyle=":", color=upper.lines[-1].get_color(),
                   label=f"{corner}, mean")
        lower.plot(times, ratios(points[corner])[1:], marker="o", label=corner)
    upper.set_xscale("log")
    upper.set_ylabel("read SNM (mV)")
    upper.set_title(f"Read SNM against NBTI stress time ({model_name}, a scenario on SKY130)", fontsize=9)
    upper.legend(fontsize=7)
    upper.grid(True, alpha=0.3)
    lower.set_xlabel("stress time (s)")
    lower.set_ylabel("aged / fresh, mean - 3 sigma")
    lower.legend(fontsize=7)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80, metadata={"Software": None})
    plt.close(figure)
