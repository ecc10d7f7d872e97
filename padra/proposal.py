# =============================================================================
# proposal.py : reads and writes proposal files of device sizes
# =============================================================================

import math
from dataclasses import dataclass, field
from pathlib import Path

from padra import kit, spec


class ProposalError(Exception):
    pass


@dataclass(frozen=True)
class DeviceSize:
    cell: str
    name: str
    kind: str
    width: float
    length: float
    fingers: int
    equation: str
    corner: str


@dataclass(frozen=True)
class RowPrediction:
    name: str
    figure: str
    unit: str
    mean: float
    sigma: float
    predicted: float | None
    corner: str
    equation: str
    low: float | None = None
    high: float | None = None


@dataclass(frozen=True)
class Miss:
    """A row that a cell's search could not meet, the figures of its closest sizes and the bound."""
    cell: str
    name: str
    figure: str
    unit: str
    mean: float
    sigma: float
    predicted: float | None
    low: float | None
    high: float | None
    minimum: float | None
    maximum: float | None
    shortfall: float
    corner: str
    sizes: str
    bound: str
    equation: str


@dataclass(frozen=True)
class Proposal:
    command: str
    method: str
    devices: list
    rows: list
    misses: list = field(default_factory=list)

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
# Shared by the reader and the writer, so a written file always reads back.
# A one-sided row has its bound in predicted; a two-sided row has low and
# high instead. A missed cell has no devices, so that applying the proposal
# leaves it as drawn.

TOP_KEYS      = {"proposal", "miss", "device", "row"}
PROPOSAL_KEYS = ("command", "method")
DEVICE_KEYS   = ("cell", "name", "type", "width", "length", "fingers", "equation", "corner")
ROW_KEYS      = ("name", "figure", "unit", "mean", "sigma", "predicted", "low", "high", "corner", "equation")
MISS_KEYS     = ("cell", "name", "figure", "unit", "mean", "sigma", "predicted", "low", "high", "min", "max",
                 "shortfall", "corner", "sizes", "bound", "equation")
OPTIONAL      = {"predicted", "low", "high", "min", "max"}


def as_text(value, key):
    if not isinstance(value, str):
        raise ValueError(f"{key} {value!r} is not a string")
    return value


def as_number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{key} {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{key} {value!r} is not finite")
    return float(value)


def as_whole(value, key):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{key} {value!r} is not a whole number")
    return value


def check_device(device):
    for key in ("cell", "name", "equation", "corner"):
        as_text(getattr(device, key), key)
    if as_text(device.kind, "type") not in kit.DEVICES:
        raise ValueError(f"unknown type {device.kind}")
    for key, value in (("width", device.width), ("length", device.length)):
        if as_number(value, key) <= 0:
            raise ValueError(f"{key} {value} um is not positive")
    if as_whole(device.fingers, "fingers") < 1:
        raise ValueError(f"fingers {device.fingers} below 1")


def check_row(row):
    for key in ("name", "figure", "unit", "corner", "equation"):
        as_text(getattr(row, key), key)
    for key in ("mean", "sigma"):
        as_number(getattr(row, key), key)
    if row.sigma < 0:
        raise ValueError(f"sigma {row.sigma} is negative")
    bounds = [key for key in ("predicted", "low", "high") if getattr(row, key) is not None]
    if bounds not in (["predicted"], ["low", "high"]):
        raise ValueError(f"gives {', '.join(bounds) or 'no bound'}; a row gives predicted, or low and high")
    for key in bounds:
        as_number(getattr(row, key), key)
    if row.low is not None and row.low > row.high:
        raise ValueError(f"low {row.low} above high {row.high}")


def check_miss(miss):
    check_row(miss)
    for key in ("cell", "sizes", "bound"):
        as_text(getattr(miss, key), key)
    limits = [key for key, value in (("min", miss.minimum), ("max", miss.maximum)) if value is not None]
    if not limits:
        raise ValueError("gives no limit; a miss gives min, max or both")
    for key, value in (("min", miss.minimum), ("max", miss.maximum)):
        if value is not None:
            as_number(value, key)
    if (len(limits) == 2) != (miss.predicted is None):
        raise ValueError("a two-sided limit goes with low and high, a one-sided one with predicted")
    if len(limits) == 2 and miss.minimum > miss.maximum:
        raise ValueError(f"min {miss.minimum} above max {miss.maximum}")
    if as_number(miss.shortfall, "shortfall") <= 0:
        raise ValueError(f"shortfall {miss.shortfall} is not positive, so the row was met")


def check_proposal(proposal, path):
    """Raise ProposalError, naming path, unless proposal can be written and read back."""
    try:
        as_text(proposal.command, "command")
        as_text(proposal.method, "method")
    except ValueError as error:
        raise ProposalError(f"{path}: [proposal] unreadable ({error})")
    if not proposal.devices and not proposal.misses:
        raise ProposalError(f"{path}: no [[device]] entries")
    for kind, entries, check_entry, key, words in (
            ("miss", proposal.misses, check_miss, lambda entry: (entry.name, entry.cell), "of"),
            ("device", proposal.devices, check_device, lambda entry: (entry.name, entry.cell), "of"),
            ("row", proposal.rows, check_row, lambda entry: (entry.name, entry.corner), "at")):
        seen = set()
        for number, entry in enumerate(entries, 1):
            try:
                check_entry(entry)
            except (ValueError, AttributeError) as error:
                raise ProposalError(f"{path}: {kind} {number} unreadable ({error})")
            name, place = key(entry)
            if (name, place) in seen:
                raise ProposalError(f"{path}: {kind} {name} {words} {place} given twice")
            seen.add((name, place))

    # a missed cell proposes no device
    sized = {device.cell for device in proposal.devices}
    for miss in proposal.misses:
        if miss.cell in sized:
            raise ProposalError(f"{path}: {miss.cell} has [[device]] entries and a [[miss]] of {miss.name}")

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def entries(data, key, path):
    found = data.get(key, [])
    if not isinstance(found, list) or not all(isinstance(entry, dict) for entry in found):
        raise ProposalError(f"{path}: {key} is not an array of [[{key}]] tables")
    return found


def fields(entry, keys, what, path):
    """The values of entry in the order of keys; a missing optional key gives None."""
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise ProposalError(f"{path}: {what} has unknown keys {', '.join(unknown)}")
    missing = [key for key in keys if key not in entry and key not in OPTIONAL]
    if missing:
        raise ProposalError(f"{path}: {what} lacks {', '.join(missing)}")
    return [entry.get(key) for key in keys]


def widened(value):
    """TOML reads 1 as a whole number; a size or figure is a float."""
    return float(value) if isinstance(value, int) and not isinstance(value, bool) else value


def read_proposal(path):
    """The proposal of a proposal file, checked as write_proposal checks it."""
    path = Path(path)
    try:
        data = spec.read_toml(path, "proposal file")
    except spec.SpecError as error:
        raise ProposalError(str(error))
    except (OSError, UnicodeDecodeError) as error:
        raise ProposalError(f"{path}: unreadable proposal file ({error})")
    unknown = sorted(set(data) - TOP_KEYS)
    if unknown:
        raise ProposalError(f"{path}: unknown keys {', '.join(unknown)}")
    header = data.get("proposal")
    if not isinstance(header, dict):
        raise ProposalError(f"{path}: no [proposal] table")
    command, method = fields(header, PROPOSAL_KEYS, "[proposal]", path)

    misses = []
    for number, entry in enumerate(entries(data, "miss", path), 1):
        values = fields(entry, MISS_KEYS, f"miss {number}", path)
        cell, name, figure, unit = values[:4]
        mean, sigma, predicted, low, high, minimum, maximum, shortfall = map(widened, values[4:12])
        corner, sizes, bound, equation = values[12:]
        misses.append(Miss(cell, name, figure, unit, mean, sigma, predicted, low, high, minimum, maximum,
                           shortfall, corner, sizes, bound, equation))

    devices = []
    for number, entry in enumerate(entries(data, "device", path), 1):
        cell, name, kind, width, length, fingers, equation, corner = fields(
            entry, DEVICE_KEYS, f"device {number}", path)
        devices.append(DeviceSize(cell, name, kind, widened(width), widened(length), fingers, equation, corner))

    rows = []
    for number, entry in enumerate(entries(data, "row", path), 1):
        name, figure, unit, mean, sigma, predicted, low, high, corner, equation = fields(
            entry, ROW_KEYS, f"row {number}", path)
        mean, sigma, predicted, low, high = map(widened, (mean, sigma, predicted, low, high))
        rows.append(RowPrediction(name, figure, unit, mean, sigma, predicted, corner, equation, low, high))

    proposal = Proposal(command, method, devices, rows, misses)
    check_proposal(proposal, path)
    return proposal

# -----------------------------------------------------------------------------
# Writing
# -----------------------------------------------------------------------------
# Numbers are written with fixed decimals when that reads back exactly, else
# with Python's shortest exact form.

RULE = "# " + "=" * 77


def quoted(value):
    escaped = value.replace("\\", "\\\\").replace('"', '\\"')
    return '"' + "".join(f"\\u{ord(c):04x}" if ord(c) < 0x20 or ord(c) == 0x7f else c for c in escaped) + '"'


def decimal(value, places):
    fixed = f"{value:.{places}f}"
    return fixed if float(fixed) == value else repr(value)


def table(title, pairs):
    """Lines of one TOML table, its values aligned and notes set after them."""
    width = max(len(key) for key, _, _ in pairs)
    lines = [title]
    for key, value, note in pairs:
        line = f"{key:<{width}} = {value}"
        lines.append(f"{line:<{width + 18}} # {note}" if note else line)
    return lines


def write_proposal(proposal, path):
    """Write proposal to path as TOML that read_proposal gives back unchanged."""
    path = Path(path)
    check_proposal(proposal, path)
    lines = [RULE, f"# {path.name} : proposed device sizes and predicted rows", RULE, ""]
    lines += table("[proposal]", [("command", quoted(proposal.command), None),
                                  ("method", quoted(proposal.method), None)])
    for miss in proposal.misses:
        places = 3 if miss.unit == "ns" else 2
        if miss.predicted is not None:
            bounds = [("predicted", decimal(miss.predicted, places), None)]
        else:
            bounds = [("low", decimal(miss.low, places), None), ("high", decimal(miss.high, places), None)]
        limits = [(key, decimal(value, 1), "limit of the row")
                  for key, value in (("min", miss.minimum), ("max", miss.maximum)) if value is not None]
        lines += [""] + table("[[miss]]", [
            ("cell",      quoted(miss.cell),                 None),
            ("name",      quoted(miss.name),                 None),
            ("figure",    quoted(miss.figure),               None),
            ("unit",      quoted(miss.unit),                 None),
            ("mean",      decimal(miss.mean, places),        None),
            ("sigma",     decimal(miss.sigma, places),       None),
            *bounds,
            *limits,
            ("shortfall", decimal(miss.shortfall, places),   "past the limit with the guard band"),
            ("corner",    quoted(miss.corner),               None),
            ("sizes",     quoted(miss.sizes),                None),
            ("bound",     quoted(miss.bound),                None),
            ("equation",  quoted(miss.equation),             None)])
    for device in proposal.devices:
        lines += [""] + table("[[device]]", [
            ("cell",     quoted(device.cell),             None),
            ("name",     quoted(device.name),             None),
            ("type",     quoted(device.kind),             None),
            ("width",    decimal(device.width, 3),        "um, of one finger"),
            ("length",   decimal(device.length, 3),       "um"),
            ("fingers",  str(device.fingers),             None),
            ("equation", quoted(device.equation),         None),
            ("corner",   quoted(device.corner),           None)])
    for row in proposal.rows:
        if row.predicted is not None:
            bounds = [("predicted", decimal(row.predicted, 1), None)]
        else:
            bounds = [("low", decimal(row.low, 1), None), ("high", decimal(row.high, 1), None)]
        lines += [""] + table("[[row]]", [
            ("name",     quoted(row.name),                None),
            ("figure",   quoted(row.figure),              None),
            ("unit",     quoted(row.unit),                None),
            ("mean",     decimal(row.mean, 1),            None),
            ("sigma",    decimal(row.sigma, 1),           None),
            *bounds,
            ("corner",   quoted(row.corner),              None),
            ("equation", quoted(row.equation),            None)])
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
