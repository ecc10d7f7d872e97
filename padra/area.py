# =============================================================================
# area.py : cell area from the written GDS
# =============================================================================

import math
import os
import re
import struct
import subprocess
from pathlib import Path

from padra import kit


class AreaError(Exception):
    pass


ROOT     = Path(__file__).resolve().parents[1]
TIMEOUT  = 300
LOG_TAIL = 20

# Record types
HEADER   = 0x00
BGNLIB   = 0x01
LIBNAME  = 0x02
UNITS    = 0x03
ENDLIB   = 0x04
BGNSTR   = 0x05
STRNAME  = 0x06
ENDSTR   = 0x07
BOUNDARY = 0x08
PATH     = 0x09
SREF     = 0x0A
AREF     = 0x0B
TEXT     = 0x0C
LAYER    = 0x0D
DATATYPE = 0x0E
WIDTH    = 0x0F
XY       = 0x10
ENDEL    = 0x11
SNAME    = 0x12
COLROW   = 0x13
NODE     = 0x15
STRANS   = 0x1A
MAG      = 0x1B
ANGLE    = 0x1C
PATHTYPE = 0x21
BOX      = 0x2D
BGNEXTN  = 0x30
ENDEXTN  = 0x31

ELEMENTS = {BOUNDARY, PATH, SREF, AREF, TEXT, NODE, BOX}

# Data types and the record types that must carry them
NO_DATA    = 0
BITS       = 1
SHORT      = 2
LONG       = 3
SINGLE     = 4
REAL       = 5
ASCII      = 6
ITEM_SIZES = {NO_DATA: 0, BITS: 2, SHORT: 2, LONG: 4, SINGLE: 4, REAL: 8, ASCII: 1}
DATA_TYPES = {
    HEADER: SHORT, BGNLIB: SHORT, LIBNAME: ASCII, UNITS: REAL, ENDLIB: NO_DATA,
    BGNSTR: SHORT, STRNAME: ASCII, ENDSTR: NO_DATA, BOUNDARY: NO_DATA,
    PATH: NO_DATA, SREF: NO_DATA, AREF: NO_DATA, TEXT: NO_DATA, LAYER: SHORT,
    DATATYPE: SHORT, WIDTH: LONG, XY: LONG, ENDEL: NO_DATA, SNAME: ASCII,
    COLROW: SHORT, NODE: NO_DATA, STRANS: BITS, MAG: REAL, ANGLE: REAL,
    PATHTYPE: SHORT, BOX: NO_DATA, BGNEXTN: LONG, ENDEXTN: LONG,
}

# STRANS flags
REFLECTED          = 0x8000
ABSOLUTE_MAGNIFIED = 0x0004
ABSOLUTE_ANGLE     = 0x0002

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def gds_real(raw):
    """An 8-byte GDS real: sign, excess-64 exponent of 16, 56-bit fraction."""
    first = raw[0]
    fraction = int.from_bytes(raw[1:8], "big") / 2 ** 56
    value = fraction * 16.0 ** ((first & 0x7F) - 64)
    return -value if first & 0x80 else value


def decode(kind, data_type, payload, path, offset):
    where = f"{path}: record 0x{kind:02x} at byte {offset}"
    if data_type != DATA_TYPES.get(kind, data_type) or data_type not in ITEM_SIZES:
        raise AreaError(f"{where} has data type {data_type}")
    if data_type == ASCII:
        try:
            return payload.rstrip(b"\0").decode("ascii")
        except UnicodeDecodeError:
            raise AreaError(f"{where} is not ASCII")
    size = ITEM_SIZES[data_type]
    if (size == 0 and payload) or (size and len(payload) % size):
        raise AreaError(f"{where} has {len(payload)} data bytes")
    count = len(payload) // size if size else 0
    if data_type == BITS:
        return struct.unpack(f">{count}H", payload)
    if data_type == SHORT:
        return struct.unpack(f">{count}h", payload)
    if data_type == LONG:
        return struct.unpack(f">{count}i", payload)
    if data_type == REAL:
        return tuple(gds_real(payload[start:start + 8]) for start in range(0, len(payload), 8))
    return payload


def records(data, path):
    """(record type, value) of each record, up to and with ENDLIB."""
    offset = 0
    while True:
        if offset + 4 > len(data):
            raise AreaError(f"{path}: truncated at byte {offset}, before ENDLIB")
        length, kind, data_type = struct.unpack_from(">HBB", data, offset)
        if length < 4 or length % 2:
            raise AreaError(f"{path}: record at byte {offset} has length {length}")
        if offset + length > len(data):
            raise AreaError(f"{path}: truncated in the record at byte {offset}")
        yield kind, decode(kind, data_type, data[offset + 4:offset + length], path, offset)
        if kind == ENDLIB:
            return
        offset += length


def read_library(path):
    """The file's um per database unit and its cells, each a list of elements.

    An element is a dict of its records by type, with its own type under
    "element".
    """
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise AreaError(f"{path}: cannot read ({error.strerror})")
    stream = records(data, path)
    if next(stream)[0] != HEADER:
        raise AreaError(f"{path}: not a GDSII stream (no HEADER)")
    unit    = None
    cells   = {}
    cell    = None
    element = None
    for kind, value in stream:
        if element is not None:
            if kind in ELEMENTS or kind in (BGNSTR, ENDSTR, ENDLIB):
                raise AreaError(f"{path}: element without ENDEL")
            if kind == ENDEL:
                cell.append(element)
                element = None
            else:
                element[kind] = value
        elif kind == UNITS:
            if len(value) != 2 or value[1] <= 0:
                raise AreaError(f"{path}: UNITS must hold two reals")
            unit = value[1] * 1e6
        elif kind == BGNSTR:
            if cell is not None:
                raise AreaError(f"{path}: BGNSTR inside a structure")
            cell = []
        elif kind == STRNAME:
            if cell is None or value in cells:
                raise AreaError(f"{path}: STRNAME {value} outside a structure or twice")
            cells[value] = cell
        elif kind == ENDSTR:
            cell = None
        elif kind in ELEMENTS:
            if cell is None:
                raise AreaError(f"{path}: element outside a structure")
            element = {"element": kind}
        elif kind == ENDLIB and cell is not None:
            raise AreaError(f"{path}: ENDLIB inside a structure")
    if unit is None:
        raise AreaError(f"{path}: no UNITS")
    return unit, cells

# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------
# Each cell is reduced to the convex hull of its geometry, which keeps the
# bounding box exact under any rotation of the instances that place it.

def convex_hull(points):
    points = sorted(set(points))
    if len(points) < 3:
        return points

    def half(sequence):
        chain = []
        for point in sequence:
            while len(chain) >= 2 and cross(chain[-2], chain[-1], point) <= 0:
                chain.pop()
            chain.append(point)
        return chain[:-1]

    return half(points) + half(reversed(points))


def cross(origin, first, second):
    return ((first[0] - origin[0]) * (second[1] - origin[1])
            - (first[1] - origin[1]) * (second[0] - origin[0]))


def pairs(element, path):
    values = element.get(XY)
    if not values or len(values) % 2:
        raise AreaError(f"{path}: element without a valid XY")
    return [(float(values[index]), float(values[index + 1])) for index in range(0, len(values), 2)]


def path_outline(spine, width, pathtype, begin, end):
    """Points whose hull is the outline of a path.

    Joins are mitred up to a right angle; sharper turns are cut square half
    the width past the vertex. Round ends count as sixteen-sided polygons.
    """
    points = [spine[0]]
    for point in spine[1:]:
        if point != points[-1]:
            points.append(point)
    if len(points) < 2:
        return points
    half = width / 2
    extensions = {0: (0, 0), 1: (0, 0), 2: (half, half), 4: (begin, end)}
    start_extension, end_extension = extensions[pathtype]
    directions = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        length = math.hypot(x1 - x0, y1 - y0)
        directions.append(((x1 - x0) / length, (y1 - y0) / length))
    outline = []
    last = len(directions) - 1
    for index, (dx, dy) in enumerate(directions):
        ends = ((points[index], -start_extension if index == 0 else 0),
                (points[index + 1], end_extension if index == last else 0))
        for (x, y), extension in ends:
            for side in (-half, half):
                outline.append((x + dx * extension - dy * side, y + dy * extension + dx * side))
    for index in range(1, len(points) - 1):
        (ax, ay), (bx, by) = directions[index - 1], directions[index]
        x, y = points[index]
        turn = ax * bx + ay * by
        if turn >= 0:
            mx, my = (-ay - by) / (1 + turn), (ax + bx) / (1 + turn)
            outline += [(x + mx * half, y + my * half), (x - mx * half, y - my * half)]
        else:
            for (dx, dy), step in (((ax, ay), half), ((bx, by), -half)):
                for side in (-half, half):
                    outline.append((x + dx * step - dy * side, y + dy * step + dx * side))
    if pathtype == 1:
        for x, y in (points[0], points[-1]):
            outline += [(x + half * math.cos(step * math.pi / 8), y + half * math.sin(step * math.pi / 8))
                        for step in range(16)]
    return outline


def rotation(angle):
    """Cosine and sine of an angle in degrees, exact at right angles."""
    quarter = {0: (1.0, 0.0), 90: (0.0, 1.0), 180: (-1.0, 0.0), 270: (0.0, -1.0)}
    if angle % 90 == 0:
        return quarter[int(angle % 360)]
    radians = math.radians(angle)
    return math.cos(radians), math.sin(radians)


def placement(element, path):
    """A function mapping child points into the parent, without translation."""
    flags = element.get(STRANS, (0,))[0]
    if flags & (ABSOLUTE_MAGNIFIED | ABSOLUTE_ANGLE):
        raise AreaError(f"{path}: absolute magnification or angle of {element[SNAME]} is not read")
    magnification = element.get(MAG, (1.0,))[0]
    cosine, sine = rotation(element.get(ANGLE, (0.0,))[0])
    mirror = -1.0 if flags & REFLECTED else 1.0

    def place(point, offset):
        x, y = point[0] * magnification, point[1] * magnification * mirror
        return (offset[0] + x * cosine - y * sine, offset[1] + x * sine + y * cosine)

    return place


def instance_offsets(element, path):
    """Origins of an SREF, or of the four corner members of an AREF."""
    origins = pairs(element, path)
    if element["element"] == SREF:
        return origins[:1]
    if len(origins) != 3 or len(element.get(COLROW, ())) != 2 or min(element[COLROW]) < 1:
        raise AreaError(f"{path}: AREF of {element[SNAME]} needs COLROW and three XY points")
    columns, rows = element[COLROW]
    (x, y), (column_x, column_y), (row_x, row_y) = origins
    column = ((column_x - x) / columns, (column_y - y) / columns)
    row    = ((row_x - x) / rows, (row_y - y) / rows)
    return [(x + column[0] * across + row[0] * down, y + column[1] * across + row[1] * down)
            for across in {0, columns - 1} for down in {0, rows - 1}]


def cell_hull(name, cells, hulls, open_cells, path):
    if name in hulls:
        return hulls[name]
    if name not in cells:
        raise AreaError(f"{path}: cell {name} is referenced but not defined")
    if name in open_cells:
        raise AreaError(f"{path}: cell {name} contains itself")
    open_cells.add(name)
    points = []
    for element in cells[name]:
        kind = element["element"]
        if kind in (BOUNDARY, BOX):
            points += pairs(element, path)
        elif kind == PATH:
            width = element.get(WIDTH, (0,))[0]
            pathtype = element.get(PATHTYPE, (0,))[0]
            if width < 0 or pathtype not in (0, 1, 2, 4):
                raise AreaError(f"{path}: path of absolute width or of type {pathtype} is not read")
            points += path_outline(pairs(element, path), width, pathtype,
                                   element.get(BGNEXTN, (0,))[0], element.get(ENDEXTN, (0,))[0])
        elif kind in (SREF, AREF):
            if SNAME not in element:
                raise AreaError(f"{path}: reference without SNAME in {name}")
            child = cell_hull(element[SNAME], cells, hulls, open_cells, path)
            place = placement(element, path)
            points += [place(point, offset)
                       for offset in instance_offsets(element, path) for point in child]
    open_cells.discard(name)
    hulls[name] = convex_hull(points)
    return hulls[name]


def top_cell(cells, path):
    referenced = {element[SNAME] for cell in cells.values() for element in cell if SNAME in element}
    tops = sorted(set(cells) - referenced)
    if len(tops) != 1:
        raise AreaError(f"{path}: {len(tops)} top cells ({', '.join(tops) or 'none'}), one expected")
    return tops[0]


def gds_box(path):
    """(width um, height um, area um2) of the bounding box of the top cell.

    Every layer and every cell below the top counts; text does not.
    """
    unit, cells = read_library(path)
    if not cells:
        raise AreaError(f"{path}: no cells")
    top = top_cell(cells, path)
    hull = cell_hull(top, cells, {}, set(), path)
    if not hull:
        raise AreaError(f"{path}: cell {top} has no geometry")
    xs = [x for x, _ in hull]
    ys = [y for _, y in hull]
    width  = (max(xs) - min(xs)) * unit
    height = (max(ys) - min(ys)) * unit
    return width, height, width * height

# -----------------------------------------------------------------------------
# Cell area for given sizes
# -----------------------------------------------------------------------------

def sized_netlist(text, cell, sizes):
    """The netlist text with W and L of the named devices of .subckt cell replaced."""
    text = text.replace("\n+", " ")
    lines  = text.split("\n")
    inside = False
    found  = set()
    for index, line in enumerate(lines):
        words = line.split()
        first = words[0].upper() if words else ""
        if first == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
        elif first == ".ENDS":
            inside = False
        elif inside and first in sizes:
            model = words[5] if len(words) > 5 else ""
            width, length = sizes[first]
            try:
                kit.check_size(model.removeprefix("sky130_fd_pr__"), width, length)
            except kit.KitError as error:
                raise AreaError(f"{first}: {error}")
            line = re.sub(r"(?i)(?<=\sW=)\S+", f"{width:.3f}", line)
            line = re.sub(r"(?i)(?<=\sL=)\S+", f"{length:.3f}", line)
            lines[index] = line
            found.add(first)
    missing = sorted(set(sizes) - found)
    if missing:
        raise AreaError(f"{', '.join(missing)} not in .subckt {cell}")
    return "\n".join(lines)


def log_tail(log):
    lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
    return "\n".join(lines[-LOG_TAIL:])


def cell_area(cell, sizes, folder):
    """gds_box of the layout Magic draws for cell with the devices resized.

    sizes maps device names to (W, L) in um; the netlist, GDS and Magic log
    are written to folder.
    """
    sizes = {name.upper(): size for name, size in sizes.items()}
    source = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not source.is_file():
        raise AreaError(f"{source}: missing, run make netlists")
    return netlist_area(cell, sized_netlist(source.read_text(), cell, sizes), folder)


def netlist_area(cell, text, folder):
    """gds_box of the layout Magic draws for cell from the netlist text.

    The netlist, GDS and Magic log are written to folder.
    """
    generator = ROOT / "layout" / f"{cell}.tcl"
    if not generator.is_file():
        raise AreaError(f"{generator}: no layout generator for {cell}")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk      = os.environ.get("PDK", "sky130A")
    rcfile   = Path(pdk_root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not rcfile.is_file():
        raise AreaError(f"{rcfile}: Magic start-up file missing")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    gds     = folder / f"{cell}.gds"
    log     = folder / f"{cell}.magic.log"
    netlist.write_text(text)
    gds.unlink(missing_ok=True)

    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK=pdk,
                       LAYOUT_NETLIST=str(netlist), LAYOUT_GDS=str(gds))
    command = [os.environ.get("MAGIC", "magic"), "-dnull", "-noconsole", "-rcfile", str(rcfile),
               str(generator)]
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except FileNotFoundError:
        raise AreaError(f"{command[0]}: Magic not found")
    except subprocess.TimeoutExpired:
        raise AreaError(f"Magic ran over {TIMEOUT} s on {cell}:\n{log_tail(log)}")
    if result.returncode != 0:
        raise AreaError(f"Magic failed on {cell} (exit {result.returncode}):\n{log_tail(log)}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise AreaError(f"{gds} not written:\n{log_tail(log)}")
    return gds_box(gds)
