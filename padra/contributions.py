# =============================================================================
# contributions.py : row spread from per-device threshold sensitivities
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np

from padra import engine, kit
from padra.characterise import Bounds, bound_text, limit_text, rst_table


class ContributionError(Exception):
    pass


# Figures that are the lesser (SNM lobes) or greater (delays of the two
# polarities) of two parts, each part with its own linear form
PARTS = {"hold_snm_mv":   (min, ("hold_snm_q_mv", "hold_snm_qb_mv")),
         "read_snm_mv":   (min, ("read_snm_q_mv", "read_snm_qb_mv")),
         "resolution_ns": (max, ("resolution_bl_ns", "resolution_blb_ns"))}

# Normal draws of a two-part estimate
PART_DRAWS = 200000
PART_SEED  = 10001

# -----------------------------------------------------------------------------
# Device groups
# -----------------------------------------------------------------------------
# A group is every finger that shares its four nets, with drain and source in
# either order, so that the schematic and the extracted netlist give the same
# groups whatever their instance names.

@dataclass(frozen=True)
class Group:
    kind: str
    gate: str
    channel: tuple
    bulk: str
    members: tuple
    names: tuple
    width: float
    length: float
    finger_sigma: float

    @property
    def fingers(self):
        return len(self.members)

    @property
    def label(self):
        first = self.names[0].upper()
        return first if self.fingers == 1 else f"{first} +{self.fingers - 1}"

    @property
    def nets(self):
        return f"g {self.gate.upper()}, d/s {'/'.join(net.upper() for net in self.channel)}, b {self.bulk.upper()}"


def find_groups(devices, laws=None):
    """Groups of devices (engine.Device with nets), in the order of their first finger."""
    laws = laws or {kind: kit.mismatch_law(kind) for kind in {device.kind for device in devices}}
    found = {}
    for index, device in enumerate(devices):
        if len(device.nets) != 4:
            raise ContributionError(f"{device.path}: nets unknown, four needed")
        drain, gate, source, bulk = device.nets
        key = (device.kind, gate, tuple(sorted((drain, source))), bulk)
        found.setdefault(key, []).append(index)

    groups = []
    for (kind, gate, channel, bulk), members in found.items():
        sizes = {(devices[index].width, devices[index].length) for index in members}
        if len(sizes) != 1:
            raise ContributionError(f"group of {devices[members[0]].path}: fingers of unequal size "
                                    f"{sorted(sizes)} share gate {gate} and channel {'/'.join(channel)}")
        width, length = sizes.pop()
        names = tuple(devices[index].path.rpartition(".")[2] for index in members)
        groups.append(Group(kind, gate, channel, bulk, tuple(members), names, width, length,
                            laws[kind].sigma(width, length)))
    return groups


def run_shifts(groups, count, base=None):
    """Threshold shifts of each run: 0 nominal, 2k + 1 group k up, 2k + 2 group k down, all on top of base."""
    def shifts(sample):
        values = np.zeros(count) if base is None else np.array(base, dtype=float)
        if sample == 0:
            return values
        group = groups[(sample - 1) // 2]
        sign = 1.0 if sample % 2 == 1 else -1.0
        values[list(group.members)] = sign * group.finger_sigma
        return values
    return shifts


def run_count(groups):
    return 1 + 2 * len(groups)

# -----------------------------------------------------------------------------
# Linear forms
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Term:
    group: Group
    nominal: float
    plus: float
    minus: float

    @property
    def sensitivity(self):
        """Figure per volt of threshold shift common to the group's fingers."""
        return (self.plus - self.minus) / (2 * self.group.finger_sigma)

    @property
    def contribution(self):
        return self.sensitivity * self.group.finger_sigma / math.sqrt(self.group.fingers)

    @property
    def curvature(self):
        """(F+ + F- - 2 F0) / |F+ - F-|, or None where the group moves the figure not at all."""
        spread = abs(self.plus - self.minus)
        if spread == 0:
            return None
        return (self.plus + self.minus - 2 * self.nominal) / spread


@dataclass(frozen=True)
class Linear:
    figure: str
    nominal: float
    terms: tuple

    @property
    def sigma(self):
        return math.sqrt(sum(term.contribution ** 2 for term in self.terms))

    def shares(self):
        """(term, share of the variance), largest share first, ties in group order."""
        total = sum(term.contribution ** 2 for term in self.terms)
        shares = [(term, term.contribution ** 2 / total if total > 0 else 0.0) for term in self.terms]
        order = sorted(range(len(shares)), key=lambda index: (-shares[index][1], index))
        return [shares[index] for index in order]


def figure_of(figures, sample, figure):
    if sample >= len(figures) or figures[sample] is None:
        raise ContributionError(f"run {sample} missing: {len(figures)} runs for {figure}")
    value = figures[sample].get(figure)
    if value is None or not math.isfinite(value):
        raise ContributionError(f"run {sample}: figure {figure} missing or not finite")
    return float(value)


def linear_form(groups, figures, figure):
    """The linear form of figure from the runs of run_shifts, figures listed by run."""
    if len(figures) != run_count(groups):
        raise ContributionError(f"{len(figures)} runs for {len(groups)} groups, {run_count(groups)} needed")
    nominal = figure_of(figures, 0, figure)
    terms = tuple(Term(group, nominal, figure_of(figures, 2 * k + 1, figure), figure_of(figures, 2 * k + 2, figure))
                  for k, group in enumerate(groups))
    return Linear(figure, nominal, terms)

# -----------------------------------------------------------------------------
# Row estimates
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Estimate(Bounds):
    mean: float
    sigma: float
    forms: tuple


def extreme_of(pick, first, second, draws=PART_DRAWS, seed=PART_SEED):
    """Mean and sigma of the lesser (pick min) or greater (max) of two linear forms, from numpy draws.

    One normal draw for each group serves both forms, because both parts
    move with the same fingers.
    """
    if pick not in (min, max):
        raise ContributionError(f"two parts are taken by min or max, not {pick}")
    if [term.group for term in first.terms] != [term.group for term in second.terms]:
        raise ContributionError(f"{first.figure} and {second.figure} have different groups")
    generator = np.random.default_rng(seed)
    normal = generator.standard_normal((draws, len(first.terms)))
    parts = [form.nominal + normal @ np.array([term.contribution for term in form.terms])
             for form in (first, second)]
    values = np.minimum(*parts) if pick is min else np.maximum(*parts)
    return float(values.mean()), float(values.std(ddof=1))


def estimate(groups, figures, figure):
    """Linear mean and sigma of a row's figure; a two-part figure by the lesser or greater part."""
    if figure in PARTS:
        pick, names = PARTS[figure]
        forms = tuple(linear_form(groups, figures, name) for name in names)
        mean, sigma = extreme_of(pick, *forms)
        return Estimate(mean, sigma, forms)
    form = linear_form(groups, figures, figure)
    return Estimate(form.nominal, form.sigma, (form,))

# -----------------------------------------------------------------------------
# Mirrored halves
# -----------------------------------------------------------------------------
# A cell drawn as two mirror images (the sense amplifier's schematic) needs
# one side of each mirrored pair run: the other side's runs are the same
# runs seen in the mirror, each figure taken from its mirror figure with its
# sign (the offset changes sign, the two delay polarities swap). Only the
# schematic is exactly symmetric, so an extracted netlist is run whole.

@dataclass(frozen=True)
class Mirror:
    nets: dict
    figures: dict

    def net(self, name):
        return self.nets.get(name.upper(), name.upper())


def group_key(group):
    return (group.kind, group.gate.upper(), tuple(sorted(net.upper() for net in group.channel)), group.bulk.upper())


def mirrored_key(group, mirror):
    return (group.kind, mirror.net(group.gate), tuple(sorted(mirror.net(net) for net in group.channel)),
            mirror.net(group.bulk))


def halves(groups, mirror):
    """The groups to run and, for each group, (its position among them, taken from the mirror)."""
    keys = {group_key(group): index for index, group in enumerate(groups)}
    ran, sources, placed = [], [], {}
    for index, group in enumerate(groups):
        twin = keys.get(mirrored_key(group, mirror))
        if twin is None:
            raise ContributionError(f"group {group.label} ({group.nets}) has no mirror image")
        other = groups[twin]
        if (other.width, other.length, other.fingers) != (group.width, group.length, group.fingers):
            raise ContributionError(f"group {group.label} is {group.fingers} x {group.width}/{group.length} and "
                                    f"its mirror {other.label} {other.fingers} x {other.width}/{other.length}")
        if twin in placed:
            sources.append((placed[twin], True))
        else:
            placed[index] = len(ran)
            ran.append(group)
            sources.append((placed[index], False))
    return ran, sources


def mirrored_figures(figures, mirror):
    """The figures of a run seen in the mirror; a figure with no mirror entry is left out."""
    return {name: sign * figures[twin] for name, (twin, sign) in mirror.figures.items() if twin in figures}


def expand(sources, figures, mirror):
    """Figures by run for every group, from the runs of the groups run."""
    if len(figures) != 1 + 2 * (max(index for index, _ in sources) + 1):
        raise ContributionError(f"{len(figures)} runs for the halves of {len(sources)} groups")
    full = [figures[0]]
    for index, flipped in sources:
        for run in (2 * index + 1, 2 * index + 2):
            full.append(mirrored_figures(figures[run], mirror) if flipped else figures[run])
    return full

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def batch(bench, cell, netlist, corners, folder, workers=1, laws=None, measure=None, mirror=None, base=None):
    """The engine batch of a cell's contribution runs, its groups and each group's source run."""
    laws = laws or {kind: kit.mismatch_law(kind) for kind in kit.DEVICES}
    devices = engine.cell_devices(netlist, cell)
    groups = find_groups(devices, laws)
    ran, sources = halves(groups, mirror) if mirror else (groups, None)
    runs = engine.Batch(bench, cell, netlist, corners, run_count(ran), folder, workers=workers, laws=laws,
                        measure=measure, shifts=run_shifts(ran, len(devices), base))
    return runs, groups, sources


def run(bench, cell, netlist, corners, folder, workers=1, laws=None, measure=None, progress=None, mirror=None,
        base=None):
    """Groups, {corner: figures by run of every group}, CPU seconds by corner and wall seconds."""
    runs, groups, sources = batch(bench, cell, netlist, corners, folder, workers, laws, measure, mirror, base)
    result = engine.run_batch(runs, progress)
    figures = result.figures
    if sources is not None:
        figures = {corner: expand(sources, found, mirror) for corner, found in figures.items()}
    return groups, figures, result.cpu, result.wall


def runs_a_corner(groups, mirror=None):
    """Bench runs a corner takes: the halves only, with a mirror."""
    return run_count(halves(groups, mirror)[0] if mirror else groups)

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def number(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def group_rows(form):
    """Rows of a form's group table, by share; S is given per mV of threshold shift."""
    rows = []
    for term, share in form.shares():
        group = term.group
        rows.append([group.label, group.kind, group.nets, str(group.fingers), f"{1000 * group.finger_sigma:.2f}",
                     f"{term.sensitivity / 1000:+.4g}", f"{term.contribution:+.4g}",
                     f"{100 * share:.1f}", number(term.curvature, 2)])
    return rows


GROUP_HEADER = ["group", "type", "nets", "fingers", "finger sigma (mV)", "S (per mV)", "contribution",
                "share (%)", "curvature"]

ROW_HEADER = ["row", "corner", "linear mean", "linear sigma", "bound", "limit", "margin", "status", "largest share"]


def row_lines(rows, corners, estimates, worst):
    """One line for each row and corner; the worst corner of a row is marked."""
    lines = []
    for row in rows:
        for corner in corners:
            found = estimates.get((row.name, corner.name))
            if found is None:
                continue
            margin = row.margin(found.low, found.high)
            binding = found.forms[0]
            if row.figure in PARTS:
                binding = PARTS[row.figure][0](found.forms, key=lambda form: form.nominal)
            term, share = binding.shares()[0]
            where = f"{term.group.label} ({100 * share:.0f} %)"
            if len(found.forms) > 1:
                where = f"{binding.figure}: {where}"
            status = ("met" if margin >= 0 else "missed") + (", worst" if worst.get(row.name) == corner.name else "")
            lines.append([row.name, corner.name, f"{found.mean:.3f}", f"{found.sigma:.3f}", bound_text(row, found),
                          limit_text(row), f"{margin:.3f}", status, where])
    return lines


def group_tables(row, corner, found):
    """Each linear form of a row's estimate at a corner as a group table, largest share first."""
    text = []
    for form in found.forms:
        part = f", part {form.figure}" if len(found.forms) > 1 else ""
        text += [f"Row {row.name} at {corner}{part}: nominal {form.nominal:.3f}, linear sigma {form.sigma:.3f}.", "",
                 *rst_table(GROUP_HEADER, group_rows(form))]
    return text

