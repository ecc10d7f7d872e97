# =============================================================================
# schematic.py : writes proposed device sizes into the schematics
# =============================================================================

import ast
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from padra import kit
from padra.proposal import DeviceSize, ProposalError, check_proposal


class ApplyError(Exception):
    pass


CELL_SCHEMATIC  = Path("xschem") / "sram_cell.sch"
GENERATOR       = Path("xschem") / "sense_amp_sch.py"
SENSE_SCHEMATIC = Path("xschem") / "sense_amp.sch"
KINDS           = {"n": "nfet_01v8", "p": "pfet_01v8"}


@dataclass(frozen=True)
class Drawn:
    """A drawn device and where its sizes sit in the source file."""
    name: str
    kind: str
    width: float
    length: float
    fingers: int
    group: bool
    spans: dict


def size_text(value):
    """W or L in um: two decimals, or three when the 5 nm grid needs them."""
    return f"{value:.2f}" if abs(100 * value - round(100 * value)) < 1e-6 else f"{value:.3f}"


def read_source(path):
    if not path.is_file():
        raise ApplyError(f"{path}: missing")
    try:
        return path.read_bytes().decode()
    except UnicodeDecodeError as error:
        raise ApplyError(f"{path}: not UTF-8 ({error})")


def literal(text, path, what):
    try:
        return float(text)
    except ValueError:
        raise ApplyError(f"{path}: {what} {text!r} is not a number")

# -----------------------------------------------------------------------------
# Bit cell schematic
# -----------------------------------------------------------------------------
# Each fet is a C line whose attribute block holds one attribute a line. The
# spans are character offsets of the W and L values in the whole file.

INSTANCE  = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\}[^{\n]*\{([^}]*)\}", re.M)
ATTRIBUTE = re.compile(r"^(\w+)=([^\r\n]*)", re.M)


def cell_devices(text, path):
    """The fets of the bit cell schematic by netlist name."""
    devices = {}
    for match in INSTANCE.finditer(text):
        values, spans = {}, {}
        for attribute in ATTRIBUTE.finditer(match.group(2)):
            values[attribute.group(1)] = attribute.group(2)
            spans[attribute.group(1)] = (match.start(2) + attribute.start(2), match.start(2) + attribute.end(2))
        name = values.get("spiceprefix", "") + values.get("name", "")
        missing = [key for key in ("name", "W", "L", "model") if key not in values]
        if missing:
            raise ApplyError(f"{path}: instance {name or '?'} has no {', '.join(missing)}")
        if values["model"] != match.group(1):
            raise ApplyError(f"{path}: {name} is drawn as {match.group(1)} with model {values['model']}")
        if values.get("nf", "1") != "1" or values.get("mult", "1") != "1":
            raise ApplyError(f"{path}: {name} has nf={values.get('nf')} mult={values.get('mult')}; "
                             "a bit cell device is one finger")
        if name in devices:
            raise ApplyError(f"{path}: {name} drawn twice")
        devices[name] = Drawn(name, values["model"], literal(values["W"], path, f"{name} W"),
                              literal(values["L"], path, f"{name} L"), 1, False,
                              {"width": spans["W"], "length": spans["L"]})
    if not devices:
        raise ApplyError(f"{path}: no sky130 fets found")
    return devices


def edited_cell(text, devices, sizes):
    """text with the W and L values of sizes written in, the rest untouched."""
    edits = []
    for size in sizes:
        drawn = devices[size.name]
        for key in ("width", "length"):
            if getattr(size, key) != getattr(drawn, key):
                edits.append((*drawn.spans[key], size_text(getattr(size, key))))
    for start, end, value in sorted(edits, reverse=True):
        text = text[:start] + value + text[end:]
    return text

# -----------------------------------------------------------------------------
# Sense amplifier device table
# -----------------------------------------------------------------------------
# The DEVICES table of the generator holds group(prefix, count, kind, drain,
# gate, source, body, width, length) calls and a list of single device tuples
# (name, kind, drain, gate, source, body, width, length). Every instance gets
# spiceprefix=X, so a netlist name is X and the table's name. Spans here are
# (line, start, end) of a value, lines counted from 1 and offsets in bytes, as
# ast gives them.

GROUP_FIELDS  = {"name": 0, "fingers": 1, "kind": 2, "width": 7, "length": 8}
SINGLE_FIELDS = {"name": 0, "kind": 1, "width": 6, "length": 7}


def table_nodes(source, path):
    """The group calls and single device tuples of the DEVICES table, in order."""
    try:
        tree = ast.parse(source, str(path))
    except SyntaxError as error:
        raise ApplyError(f"{path}: unreadable Python ({error})")
    tables = [node.value for node in tree.body if isinstance(node, ast.Assign)
              and [getattr(target, "id", None) for target in node.targets] == ["DEVICES"]]
    if len(tables) != 1:
        raise ApplyError(f"{path}: {len(tables)} assignments to DEVICES, not one")

    terms, nodes = [tables[0]], []
    while terms:
        term = terms.pop()
        if isinstance(term, ast.BinOp) and isinstance(term.op, ast.Add):
            terms += [term.right, term.left]
        elif isinstance(term, ast.List):
            nodes += term.elts
        else:
            nodes.append(term)
    for node in nodes:
        group = (isinstance(node, ast.Call) and getattr(node.func, "id", None) == "group"
                 and len(node.args) == 9 and not node.keywords)
        single = isinstance(node, ast.Tuple) and len(node.elts) == 8
        if not (group or single) or node.lineno != node.end_lineno:
            raise ApplyError(f"{path}: line {node.lineno}: DEVICES entry is not a one-line group call or tuple")
    return nodes


def arguments(node):
    return node.args if isinstance(node, ast.Call) else node.elts


def table_devices(source, path):
    """The groups and single devices of the generator's table by netlist name."""
    devices = {}
    for node in table_nodes(source, path):
        group = isinstance(node, ast.Call)
        fields = GROUP_FIELDS if group else SINGLE_FIELDS
        values, spans = {}, {}
        for key, index in fields.items():
            value = arguments(node)[index]
            if not isinstance(value, ast.Constant):
                raise ApplyError(f"{path}: line {node.lineno}: {key} is not a literal")
            values[key] = value.value
            spans[key] = (value.lineno, value.col_offset, value.end_col_offset)
        name = f"X{values['name']}"
        if values["kind"] not in KINDS:
            raise ApplyError(f"{path}: line {node.lineno}: kind {values['kind']!r} is neither n nor p")
        if name in devices:
            raise ApplyError(f"{path}: {name} in the table twice")
        devices[name] = Drawn(name, KINDS[values["kind"]], float(values["width"]), float(values["length"]),
                              values.get("fingers", 1), group, spans)
    return devices


def columns(source, path):
    """Most common starting column of each argument, for group calls and tuples apart."""
    found = {True: {}, False: {}}
    for node in table_nodes(source, path):
        for index, argument in enumerate(arguments(node)):
            found[isinstance(node, ast.Call)].setdefault(index, Counter())[argument.col_offset] += 1
    return {form: {index: count.most_common(1)[0][0] for index, count in by_index.items()}
            for form, by_index in found.items()}


def edited_table(source, path, devices, sizes):
    """source with the fingers, W and L of sizes written into the table.

    Where a new value is longer or shorter than the old, the arguments after it
    keep the column of the table when there is room."""
    edits = {}
    for size in sizes:
        drawn = devices[size.name]
        for key, value, text in (("fingers", size.fingers, str(size.fingers)),
                                 ("width", size.width, size_text(size.width)),
                                 ("length", size.length, size_text(size.length))):
            if key in drawn.spans and value != getattr(drawn, key):
                line, start, end = drawn.spans[key]
                edits.setdefault(line, {})[start] = text.encode()
    if not edits:
        return source

    # edited lines rebuilt argument by argument
    aligned = columns(source, path)
    lines = source.encode().splitlines(keepends=True)
    for node in table_nodes(source, path):
        if node.lineno not in edits:
            continue
        old, changes = lines[node.lineno - 1], edits[node.lineno]
        spans = [(argument.col_offset, argument.end_col_offset) for argument in arguments(node)]
        target = aligned[isinstance(node, ast.Call)]
        new = old[:spans[0][0]]
        for index, (start, end) in enumerate(spans):
            if index:
                gap = old[spans[index - 1][1]:start]
                if len(new) != spans[index - 1][1] and gap.rstrip(b" ") == b",":
                    gap = b"," + b" " * max(1, target[index] - len(new) - 1)
                new += gap
            new += changes.get(start, old[start:end])
        lines[node.lineno - 1] = new + old[spans[-1][1]:]
    return b"".join(lines).decode()


def generated(source, path):
    """The sense amplifier schematic that the generator source writes.

    The generator runs from a scratch folder, with its own folder on the
    module path for the modules that it imports there. It runs with -B, so
    that it leaves no __pycache__ beside the schematics.
    """
    with tempfile.TemporaryDirectory(prefix="padra-apply-") as folder:
        script, written = Path(folder) / GENERATOR.name, Path(folder) / SENSE_SCHEMATIC.name
        script.write_bytes(source.encode())
        search = os.pathsep.join(filter(None, [str(Path(path).resolve().parent), os.environ.get("PYTHONPATH")]))
        try:
            run = subprocess.run([sys.executable, "-B", str(script), str(written)], capture_output=True, text=True,
                                 timeout=120, env=dict(os.environ, PYTHONPATH=search))
        except subprocess.TimeoutExpired:
            raise ApplyError(f"{path}: generator ran over 120 s")
        if run.returncode != 0 or not written.is_file():
            raise ApplyError(f"{path}: generator failed with the new sizes\n{run.stderr.strip()}")
        return written.read_bytes().decode()

# -----------------------------------------------------------------------------
# Drawn sizes and apply
# -----------------------------------------------------------------------------

def drawn_devices(root):
    cell_path, generator_path = root / CELL_SCHEMATIC, root / GENERATOR
    cell_text, generator_source = read_source(cell_path), read_source(generator_path)
    return {"sram_cell": (cell_path, cell_text, cell_devices(cell_text, cell_path)),
            "sense_amp": (generator_path, generator_source, table_devices(generator_source, generator_path))}


def read_drawn(root):
    """The drawn sizes of the bit cell and the sense amplifier groups, in file order."""
    sizes = []
    for cell, (path, _, devices) in drawn_devices(Path(root)).items():
        sizes += [DeviceSize(cell, drawn.name, drawn.kind, drawn.width, drawn.length, drawn.fingers,
                             f"drawn in {path.name}", "") for drawn in devices.values()]
    return sizes


def problems_of(size, cells):
    if size.cell not in cells:
        return [f"unknown cell {size.cell}; the cells are {' and '.join(cells)}"]
    path, _, devices = cells[size.cell]
    drawn = devices.get(size.name)
    if drawn is None:
        return [f"no device {size.name} in {path}"]
    problems = []
    if size.kind != drawn.kind:
        problems.append(f"type {size.kind}, but {path.name} draws {drawn.kind}")
    if size.fingers != 1 and not drawn.group:
        problems.append(f"{size.fingers} fingers; {path.name} draws one")
    try:
        kit.check_size(size.kind, size.width, size.length)
    except kit.KitError as error:
        problems.append(str(error))
    return problems


# The sense amplifier's layout generator draws each BL-side group mirrored
# on the BLB side, and the input pair in two common-centroid rows.
MIRRORED   = (("XINL", "XINR"), ("XNL", "XNR"), ("XPL", "XPR"), ("XPCL", "XPCR"), ("XPDL", "XPDR"),
              ("XON", "XOBN"), ("XOP", "XOBP"))
EVEN_GROUP = "XINL"


def layout_problems(proposal, cells):
    """Mirrored groups of the sense amplifier that would differ, and an odd input count."""
    _, _, drawn = cells["sense_amp"]
    sizes = {name: (size.width, size.length, size.fingers) for name, size in drawn.items()}
    sizes.update({size.name: (size.width, size.length, size.fingers)
                  for size in proposal.devices if size.cell == "sense_amp"})
    problems = [f"sense_amp {left} and {right}: {sizes[left]} against {sizes[right]}; the layout mirrors them"
                for left, right in MIRRORED if left in sizes and right in sizes and sizes[left] != sizes[right]]
    if EVEN_GROUP in sizes and sizes[EVEN_GROUP][2] % 2:
        problems.append(f"sense_amp {EVEN_GROUP}: {sizes[EVEN_GROUP][2]} fingers; the layout's "
                        "common-centroid rows want an even count")
    return problems


def apply(proposal, root):
    """Write the proposed sizes into the schematics under root; the files changed.

    Nothing is written unless every device of the proposal can be applied."""
    root = Path(root)
    try:
        check_proposal(proposal, "proposal")
    except ProposalError as error:
        raise ApplyError(str(error))
    cells = drawn_devices(root)

    # every device before any file
    problems = [f"{size.cell} {size.name}: {problem}" for size in proposal.devices
                for problem in problems_of(size, cells)]
    problems = problems or layout_problems(proposal, cells)
    if problems:
        raise ApplyError("proposal refused, nothing written:\n  " + "\n  ".join(problems))

    # new contents, written where they differ
    cell_path, cell_text, cell_drawn = cells["sram_cell"]
    generator_path, generator_source, table_drawn = cells["sense_amp"]
    by_cell = {cell: [size for size in proposal.devices if size.cell == cell] for cell in cells}
    contents = {cell_path: edited_cell(cell_text, cell_drawn, by_cell["sram_cell"])}
    if by_cell["sense_amp"]:
        source = edited_table(generator_source, generator_path, table_drawn, by_cell["sense_amp"])
        contents[generator_path] = source
        contents[root / SENSE_SCHEMATIC] = generated(source, generator_path)

    changed = [path for path, text in contents.items()
               if not path.is_file() or path.read_bytes() != text.encode()]
    for path in changed:
        path.write_bytes(contents[path].encode())
    return changed
