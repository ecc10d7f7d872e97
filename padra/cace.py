# =============================================================================
# cace.py : CACE templates, corner files and bench results
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

import yaml

from padra import measure, spec


class CaceError(Exception):
    pass

# -----------------------------------------------------------------------------
# Bench columns
# -----------------------------------------------------------------------------
# CACE scales a limit by the parameter's unit (200 mV becomes 0.2), so every
# column of a result file is written in volts, amperes or seconds.

SCALE = {"mv": 1e-3, "ua": 1e-6, "ns": 1e-9}

COLUMNS = {
    "bitcell": ["hold_snm_mv", "read_snm_mv", "write_margin_mv", "svnm_mv", "sinm_ua", "wtv_mv", "wti_ua"],
    "sense":   ["offset_mv", "resolution_ns"],
}

BENCHES = {"bitcell": measure.bitcell, "sense": measure.sense}


def column_name(figure):
    """The column of a printed figure: its name without the unit."""
    stem, _, unit = figure.rpartition("_")
    if unit not in SCALE or not stem:
        raise CaceError(f"figure {figure}: no unit suffix of {', '.join(SCALE)}")
    return stem


def scale(figure):
    column_name(figure)
    return SCALE[figure.rpartition("_")[2]]


def to_si(figure, value):
    return value * scale(figure)


def from_si(figure, value):
    return value / scale(figure)


def write_result(bench, folder, output):
    """Measure a bench's data files in folder and write its columns to output."""
    if bench not in BENCHES:
        raise CaceError(f"unknown bench {bench}")
    figures = BENCHES[bench](folder)
    values = []
    for figure in COLUMNS[bench]:
        if figure not in figures or not math.isfinite(figures[figure]):
            reason = getattr(figures, "missing", {}).get(figure)
            raise CaceError(f"bench {bench}: figure {figure} missing" + (f" ({reason})" if reason else ""))
        values.append(f"{to_si(figure, figures[figure]):.9e}")
    Path(output).write_text(" ".join(values) + "\n")

# -----------------------------------------------------------------------------
# Template
# -----------------------------------------------------------------------------
# The template is the bench schematic with one more code block: the corner's
# model file, the seed, the cell's netlist and the measurement that writes the
# result file. ngspice runs the control blocks in the order of the netlist, so
# the measurement follows the bench's sweeps.

TEMPLATE_BLOCK = r""".include CACE\{root\}/build/cace/corners/CACE\{corner\}_mismatch_CACE\{mismatch\}.spice
.option seed=CACE[10000 + CACE\{iterations\}]
.include CACE\{DUT_path\}
.control
shell python3 -m padra.cace result {bench} CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"""


def template(source, target, bench):
    """Write the CACE template of a bench schematic."""
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise CaceError(f"{source}: bench schematic missing")
    if bench not in COLUMNS:
        raise CaceError(f"unknown bench {bench}")
    text = source.read_text()
    if "CACE" in text:
        raise CaceError(f"{source}: already holds CACE placeholders")
    if not re.search(r"^C \{devices/code_shown\.sym\}", text, re.M):
        raise CaceError(f"{source}: no code block")
    block = TEMPLATE_BLOCK.replace("{bench}", bench).replace('"', '\\"')
    element = ("C {devices/code_shown.sym} -600 -400 0 0 "
               f"{{name=cace_parameters only_toplevel=false value=\"{block}\"}}\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text.rstrip("\n") + "\n" + element)

# -----------------------------------------------------------------------------
# Corner files
# -----------------------------------------------------------------------------

def corner_files(datasheet, folder, library=None):
    """Write the model file of every corner of a datasheet, without and with mismatch."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corners = spec.read_cace(datasheet).corners
    written = []
    for corner in corners:
        for mismatch in (0, 1):
            path = folder / f"{corner.name}_mismatch_{mismatch}.spice"
            path.write_text(f"* {corner.name}, mismatch {'on' if mismatch else 'off'}\n"
                            + corner.header(bool(mismatch), library))
            written.append(path)
    return written

# -----------------------------------------------------------------------------
# Results of a CACE run
# -----------------------------------------------------------------------------

def latest_run(runs):
    """The newest RUN_* folder under runs."""
    runs = Path(runs)
    found = sorted(runs.glob("RUN_*")) if runs.is_dir() else []
    if not found:
        raise CaceError(f"{runs}: no CACE run")
    return found[-1]


def read_parameter(folder, bench):
    """{condition set: {figure: [values]}} of one parameter's simulations.

    A condition set is a tuple of (name, value) pairs without the iteration."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CaceError(f"{folder}: parameter folder missing")
    sets = {}
    found = sorted(folder.rglob("conditions.yaml"))
    if not found:
        raise CaceError(f"{folder}: no simulation")
    for conditions_path in found:
        try:
            conditions = yaml.safe_load(conditions_path.read_text())
        except yaml.YAMLError as error:
            raise CaceError(f"{conditions_path}: unreadable ({error})")
        if not isinstance(conditions, dict):
            raise CaceError(f"{conditions_path}: not a mapping")
        results = sorted(conditions_path.parent.glob("*.data"))
        if len(results) != 1:
            raise CaceError(f"{conditions_path.parent}: {len(results)} result files, 1 expected")
        words = results[0].read_text().split()
        if len(words) != len(COLUMNS[bench]):
            raise CaceError(f"{results[0]}: {len(words)} columns, {len(COLUMNS[bench])} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CaceError(f"{results[0]}: unparsed value")
        if not all(math.isfinite(value) for value in values):
            raise CaceError(f"{results[0]}: value not finite")
        key = tuple(sorted((name, str(value)) for name, value in conditions.items()
                           if name in ("corner", "mismatch")))
        figures = sets.setdefault(key, {figure: [] for figure in COLUMNS[bench]})
        for figure, value in zip(COLUMNS[bench], values):
            figures[figure].append(from_si(figure, value))
    return sets

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

USAGE = """usage: python3 -m padra.cace result BENCH OUTPUT
       python3 -m padra.cace template SCHEMATIC TARGET BENCH
       python3 -m padra.cace corners DATASHEET FOLDER"""


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 3 and argv[0] == "result":
            write_result(argv[1], os.getcwd(), argv[2])
        elif len(argv) == 4 and argv[0] == "template":
            template(argv[1], argv[2], argv[3])
        elif len(argv) == 3 and argv[0] == "corners":
            corner_files(argv[1], argv[2])
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (CaceError, measure.MeasureError, spec.SpecError) as error:
        print(f"padra.cace: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
