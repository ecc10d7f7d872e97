# =============================================================================
# spec.py : corners and rows of the specification
# =============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml

from padra import kit


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    def header(self, mismatch=False, library=None):
        return kit.corner_header(self.process, self.temp, self.vdd, self.res, self.cap, mismatch, library)

# -----------------------------------------------------------------------------
# Limits file
# -----------------------------------------------------------------------------

def read_toml(path, what="specification file"):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: {what} missing")
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: unreadable TOML: {error}")


def read_corners(path):
    """The [[corner]] entries of a limits file or the corners of a CACE datasheet, in their order."""
    if Path(path).suffix == ".yaml":
        return list(read_cace(path).corners)
    data = read_toml(path)
    if data.get("kit") != "sky130":
        raise SpecError(f"{path}: kit {data.get('kit')!r}, not sky130")
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path}: no [[corner]] entries")

    corners = []
    for number, entry in enumerate(entries, 1):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]),
                            float(entry["temp"]), str(entry.get("res", "nom")), str(entry.get("cap", "nom")))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"{path}: corner {number} unreadable ({error})")
        if corner.process not in kit.PROCESSES:
            raise SpecError(f"{path}: corner {corner.name}: unknown process {corner.process}")
        if corner.res not in kit.PASSIVES or corner.cap not in kit.PASSIVES:
            raise SpecError(f"{path}: corner {corner.name}: unknown res {corner.res} or cap {corner.cap}")
        if not (math.isfinite(corner.vdd) and corner.vdd > 0 and math.isfinite(corner.temp)):
            raise SpecError(f"{path}: corner {corner.name}: vdd {corner.vdd}, temp {corner.temp}")
        if corner.name in (known.name for known in corners):
            raise SpecError(f"{path}: corner {corner.name} given twice")
        corners.append(corner)
    return corners

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    corners: tuple
    statistic: str
    stretch: bool = False
    samples: int | None = None

    def margin(self, low, high):
        """Smallest distance of a figure's range low..high inside the limits; negative when missed."""
        margins = []
        if self.minimum is not None:
            margins.append(low - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - high)
        return min(margins)


def read_rows(path):
    """The simulated [[spec]] rows of a limits file; a row on a cell's area has no bench."""
    if Path(path).suffix == ".yaml":
        return list(read_cace(path).rows)
    data = read_toml(path)
    corners = [corner.name for corner in read_corners(path)]
    rows = []
    for number, entry in enumerate(data.get("spec", []), 1):
        try:
            name, figure = str(entry["name"]), str(entry["figure"])
            bench, _, value = figure.partition(".")
            minimum = float(entry["min"]) if "min" in entry else None
            maximum = float(entry["max"]) if "max" in entry else None
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"{path}: row {number} unreadable ({error})")
        if not value or (minimum is None and maximum is None):
            raise SpecError(f"{path}: row {name}: figure {figure!r} or its limits unreadable")
        if value.startswith("area_um2") or value in ("width_um", "height_um"):
            continue
        named = tuple(entry.get("corners", corners))
        unknown = [corner for corner in named if corner not in corners]
        if unknown:
            raise SpecError(f"{path}: row {name} names unknown corners {', '.join(unknown)}")
        samples = int(entry["samples"]) if "samples" in entry else None
        rows.append(Row(name, bench, value, minimum, maximum, named,
                        str(entry.get("statistic", "all")), bool(entry.get("stretch", False)), samples))
    if not rows:
        raise SpecError(f"{path}: no [[spec]] rows")
    return rows

# -----------------------------------------------------------------------------
# CACE datasheet
# -----------------------------------------------------------------------------
# Each parameter with a limit is a row. Its limit is on one result: a column
# of the bench (every sample must hold) or the column's NAME_3sigma result of
# the statistic script (mean minus and plus 3 sigma). The limit is in the
# parameter's unit, which names the figure's unit as the bench prints it.

@dataclass(frozen=True)
class Datasheet:
    name: str
    kit: str
    corners: tuple
    rows: tuple


def cace_mapping(path, where, value):
    if not isinstance(value, dict):
        raise SpecError(f"{path}: {where} is not a mapping")
    return value


def cace_corners(path, data):
    entries = cace_mapping(path, "corners", data.get("corners"))
    if not entries:
        raise SpecError(f"{path}: no corners")
    corners = []
    for name, entry in entries.items():
        entry = cace_mapping(path, f"corner {name}", entry)
        try:
            corner = Corner(str(name), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                            str(entry.get("res", "nom")), str(entry.get("cap", "nom")))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"{path}: corner {name} unreadable ({error})")
        if corner.process not in kit.PROCESSES:
            raise SpecError(f"{path}: corner {name}: unknown process {corner.process}")
        if corner.res not in kit.PASSIVES or corner.cap not in kit.PASSIVES:
            raise SpecError(f"{path}: corner {name}: unknown res {corner.res} or cap {corner.cap}")
        if not (math.isfinite(corner.vdd) and corner.vdd > 0 and math.isfinite(corner.temp)):
            raise SpecError(f"{path}: corner {name}: vdd {corner.vdd}, temp {corner.temp}")
        corners.append(corner)
    return tuple(corners)


def cace_samples(path, name, conditions):
    """The sample count of a parameter that collates its iterations."""
    entry = cace_mapping(path, f"parameter {name}: condition iterations", conditions.get("iterations"))
    try:
        first, last = int(entry["minimum"]), int(entry["maximum"])
        step = int(entry.get("stepsize", 1))
    except (KeyError, TypeError, ValueError) as error:
        raise SpecError(f"{path}: parameter {name}: iterations unreadable ({error})")
    if entry.get("step") != "linear" or step != 1 or last < first:
        raise SpecError(f"{path}: parameter {name}: iterations must count up by 1")
    return last - first + 1


def cace_row(path, name, parameter, corner_names, default_corner):
    limits = cace_mapping(path, f"parameter {name}: spec", parameter["spec"])
    if len(limits) != 1:
        raise SpecError(f"{path}: parameter {name}: {len(limits)} results limited, 1 expected")
    result, limit = next(iter(limits.items()))
    limit = cace_mapping(path, f"parameter {name}: spec of {result}", limit)

    bounds = {}
    for sense in ("minimum", "maximum"):
        if sense not in limit:
            continue
        entry = cace_mapping(path, f"parameter {name}: {sense}", limit[sense])
        if entry.get("fail", True) is not True:
            raise SpecError(f"{path}: parameter {name}: a {sense} limit that does not fail")
        try:
            bounds[sense] = float(entry["value"])
        except (KeyError, TypeError, ValueError):
            raise SpecError(f"{path}: parameter {name}: {sense} value unreadable")
        if not math.isfinite(bounds[sense]):
            raise SpecError(f"{path}: parameter {name}: {sense} value not finite")
    if not bounds:
        raise SpecError(f"{path}: parameter {name}: no minimum or maximum")

    tool = cace_mapping(path, f"parameter {name}: tool", parameter.get("tool"))
    settings = cace_mapping(path, f"parameter {name}: tool ngspice", tool.get("ngspice"))
    template = str(settings.get("template", ""))
    if not (template.startswith("tb_") and template.endswith(".sch")):
        raise SpecError(f"{path}: parameter {name}: template {template!r} is not a tb_*.sch bench")
    bench = template[3:-4]
    columns = settings.get("variables") or []
    conditions = parameter.get("conditions") or {}
    conditions = cace_mapping(path, f"parameter {name}: conditions", conditions)

    if result in columns:
        statistic, column = "all", result
    elif result.endswith("_3sigma") and result in (settings.get("script_variables") or []):
        if settings.get("script") != "statistic.py" or settings.get("collate") != "iterations":
            raise SpecError(f"{path}: parameter {name}: {result} needs statistic.py over collated iterations")
        statistic, column = "3sigma", result[:-len("_3sigma")]
        if column not in columns:
            raise SpecError(f"{path}: parameter {name}: {column} is not a bench column")
    else:
        raise SpecError(f"{path}: parameter {name}: result {result} is neither a column nor a 3-sigma result")
    samples = cace_samples(path, name, conditions) if settings.get("collate") == "iterations" else None

    unit = parameter.get("unit")
    if not isinstance(unit, str) or not unit:
        raise SpecError(f"{path}: parameter {name}: no unit")

    corner = conditions.get("corner", {})
    corner = cace_mapping(path, f"parameter {name}: condition corner", corner)
    named = corner["enumerate"] if "enumerate" in corner else [corner.get("typical", default_corner)]
    if not isinstance(named, list) or not named:
        raise SpecError(f"{path}: parameter {name}: corners unreadable")
    named = tuple(str(item) for item in named)
    unknown = [item for item in named if item not in corner_names]
    if unknown:
        raise SpecError(f"{path}: parameter {name} names unknown corners {', '.join(unknown)}")
    if len(set(named)) != len(named):
        raise SpecError(f"{path}: parameter {name} names a corner twice")

    return Row(name, bench, f"{column}_{unit.lower()}", bounds.get("minimum"), bounds.get("maximum"),
               named, statistic, False, samples)


def read_cace(path):
    """Corners and rows of a CACE datasheet."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: CACE datasheet missing")
    try:
        data = yaml.safe_load(path.read_text(encoding="utf-8"))
    except (yaml.YAMLError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: unreadable YAML: {error}")
    data = cace_mapping(path, "the datasheet", data)
    for key in ("name", "PDK", "parameters"):
        if key not in data:
            raise SpecError(f"{path}: no {key}")

    pdk = str(data["PDK"])
    try:
        kit.models_folder(pdk=pdk)
    except kit.KitError as error:
        raise SpecError(f"{path}: kit {pdk}: {error}")
    if not pdk.startswith("sky130"):
        raise SpecError(f"{path}: kit {pdk} is not a sky130 kit")

    corners = cace_corners(path, data)
    names = [corner.name for corner in corners]
    defaults = cace_mapping(path, "default_conditions", data.get("default_conditions") or {})
    default_corner = cace_mapping(path, "default condition corner", defaults.get("corner") or {}).get("typical")

    rows = []
    for name, parameter in cace_mapping(path, "parameters", data["parameters"]).items():
        parameter = cace_mapping(path, f"parameter {name}", parameter)
        if parameter.get("spec"):
            rows.append(cace_row(path, str(name), parameter, names, default_corner))
    if not rows:
        raise SpecError(f"{path}: no parameter with a limit")
    return Datasheet(str(data["name"]), pdk, corners, tuple(rows))


def fields_apart(ours, theirs):
    return ", ".join(f"{field} {getattr(ours, field)!r} against {getattr(theirs, field)!r}"
                     for field in ours.__dataclass_fields__ if getattr(ours, field) != getattr(theirs, field))


def compare_cace(datasheet, limits):
    """Raise SpecError unless a CACE datasheet's corners and rows equal the limits file's."""
    sheet = read_cace(datasheet)
    corners = {corner.name: corner for corner in read_corners(limits)}
    rows = {row.name: row for row in read_rows(limits)}
    cells = {str(entry.get("name")): entry.get("cell") for entry in read_toml(limits).get("spec", [])}

    differences = []
    named = {corner.name: corner for corner in sheet.corners}
    for name in sorted(set(corners) - set(named)):
        differences.append(f"corner {name} missing")
    for name, corner in named.items():
        if name not in corners:
            differences.append(f"corner {name} is not in the limits file")
        elif corner != corners[name]:
            differences.append(f"corner {name}: {fields_apart(corner, corners[name])}")

    benches = {row.bench for row in sheet.rows}
    for row in sheet.rows:
        if row.name not in rows:
            differences.append(f"row {row.name} is not in the limits file")
        elif cells.get(row.name) != sheet.name:
            differences.append(f"row {row.name} belongs to cell {cells.get(row.name)}, not {sheet.name}")
        elif row != rows[row.name]:
            differences.append(f"row {row.name}: {fields_apart(row, rows[row.name])}")
    carried = {row.name for row in sheet.rows}
    for row in rows.values():
        if cells.get(row.name) == sheet.name and row.bench in benches and row.name not in carried:
            differences.append(f"row {row.name} missing")
    if differences:
        raise SpecError(f"{datasheet} differs from {limits}:\n  " + "\n  ".join(differences))
    return sheet
