# =============================================================================
# test_area.py : GDS bounding boxes and cell areas from Magic
# =============================================================================

import math
import os
import struct
import subprocess
from pathlib import Path

import pytest

from padra import engine
from padra.area import AreaError, cell_area, gds_box

ROOT      = Path(__file__).resolve().parents[1]
BUILT_GDS = ROOT / "build" / "gds" / "sram_cell.gds"
NETLIST   = ROOT / "build" / "netlist" / "sram_cell.spice"


def drawn_sizes():
    """{device: (W, L)} of the built schematic netlist."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} missing, run make netlists")
    return {device.path.split(".")[-1].upper(): (device.width, device.length)
            for device in engine.cell_devices(NETLIST.read_text(), "sram_cell")}

KLAYOUT_BOX = ("import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); "
               "box = layout.top_cell().dbbox(); print(box.width(), box.height())")

# -----------------------------------------------------------------------------
# A small GDSII writer, 1 nm database unit
# -----------------------------------------------------------------------------

def record(kind, data_type=0, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, data_type) + payload


def shorts(kind, *values):
    return record(kind, 2, struct.pack(f">{len(values)}h", *values))


def longs(kind, *values):
    return record(kind, 3, struct.pack(f">{len(values)}i", *values))


def text(kind, value):
    data = value.encode()
    return record(kind, 6, data + b"\0" * (len(data) % 2))


def real(value):
    if value == 0:
        return bytes(8)
    exponent, fraction = 64, abs(value)
    while fraction >= 1:
        fraction, exponent = fraction / 16, exponent + 1
    while fraction < 1 / 16:
        fraction, exponent = fraction * 16, exponent - 1
    sign = 0x80 if value < 0 else 0
    return bytes([sign | exponent]) + round(fraction * 2 ** 56).to_bytes(7, "big")


def reals(kind, *values):
    return record(kind, 5, b"".join(real(value) for value in values))


def library(*cells):
    dates = (2024, 1, 1, 0, 0, 0) * 2
    return (shorts(0x00, 600) + shorts(0x01, *dates) + text(0x02, "test")
            + reals(0x03, 0.001, 1e-9) + b"".join(cells) + record(0x04))


def cell(name, *elements):
    return shorts(0x05, *(2024, 1, 1, 0, 0, 0) * 2) + text(0x06, name) + b"".join(elements) + record(0x07)


def rectangle(left, bottom, right, top):
    corners = (left, bottom, right, bottom, right, top, left, top, left, bottom)
    return record(0x08) + shorts(0x0D, 1) + shorts(0x0E, 0) + longs(0x10, *corners) + record(0x11)


def path(points, width, pathtype=0):
    return (record(0x09) + shorts(0x0D, 2) + shorts(0x0E, 0) + shorts(0x21, pathtype)
            + longs(0x0F, width) + longs(0x10, *sum(points, ())) + record(0x11))


def label(value, x, y):
    return (record(0x0C) + shorts(0x0D, 3) + shorts(0x16, 0) + longs(0x10, x, y)
            + text(0x19, value) + record(0x11))


def transform(angle, reflected, magnification):
    flags = struct.pack(">H", 0x8000 if reflected else 0)
    return (record(0x1A, 1, flags) + reals(0x1B, magnification)
            + reals(0x1C, angle))


def reference(name, x, y, angle=0, reflected=False, magnification=1):
    return (record(0x0A) + text(0x12, name) + transform(angle, reflected, magnification)
            + longs(0x10, x, y) + record(0x11))


def array(name, x, y, columns, rows, column_pitch, row_pitch):
    corners = (x, y, x + columns * column_pitch, y, x, y + rows * row_pitch)
    return (record(0x0B) + text(0x12, name) + shorts(0x13, columns, rows)
            + longs(0x10, *corners) + record(0x11))


def written(tmp_path, data):
    target = tmp_path / "test.gds"
    target.write_bytes(data)
    return target


def assert_box(box, width, height):
    assert box == pytest.approx((width, height, width * height), abs=1e-9)

# -----------------------------------------------------------------------------
# Boxes of written files
# -----------------------------------------------------------------------------

def test_rectangle_without_its_label(tmp_path):
    data = library(cell("top", rectangle(-500, 200, 2500, 1200), label("far", 90000, 90000)))
    assert_box(gds_box(written(tmp_path, data)), 3.0, 1.0)


# Paths are 400 nm wide but the diagonal one 200 nm, whose mitred apex sits
# 0.1 * sqrt(2) um above its spine; type 2 reaches half the width past the ends.
@pytest.mark.parametrize("spine, wire_width, pathtype, width, height", [
    ([(-1000, 500), (6000, 500)], 400, 0, 7.0, 0.7),
    ([(-1000, 500), (6000, 500), (6000, -2000)], 400, 0, 7.2, 2.7),
    ([(-1000, 500), (6000, 500), (6000, -2000)], 400, 2, 7.4, 2.9),
    ([(0, 0), (1000, 1000), (2000, 0)], 200, 0, 2 + 0.1 * math.sqrt(2), 1 + 0.15 * math.sqrt(2)),
])
def test_rectangle_and_path(tmp_path, spine, wire_width, pathtype, width, height):
    data = library(cell("top", rectangle(0, 0, 1000, 600), path(spine, wire_width, pathtype)))
    assert_box(gds_box(written(tmp_path, data)), width, height)


def test_placed_cell(tmp_path):
    # leaf is 2000 x 500; each placement sets one edge of the box:
    # rotated 90 gives y 4000..6000, reflected y -3500..-3000,
    # magnified 2 x 12000..16000, reflected then rotated x -1000..-500
    top = cell("top",
               reference("leaf", 10000, 4000, angle=90),
               reference("leaf", 0, -3000, reflected=True),
               reference("leaf", 12000, -3000, magnification=2),
               reference("leaf", -1000, 0, angle=90, reflected=True))
    data = library(cell("leaf", rectangle(0, 0, 2000, 500)), top)
    assert_box(gds_box(written(tmp_path, data)), 17.0, 9.5)


def test_array_of_two_by_three(tmp_path):
    # Members at x 100 and 3100, y 200, 1200 and 2200
    top = cell("top", array("leaf", 100, 200, 2, 3, 3000, 1000))
    data = library(cell("leaf", rectangle(0, 0, 2000, 500)), top)
    assert_box(gds_box(written(tmp_path, data)), 5.0, 2.5)

# -----------------------------------------------------------------------------
# Files that give no box
# -----------------------------------------------------------------------------

GOOD = library(cell("top", rectangle(0, 0, 1000, 2000)))


@pytest.mark.parametrize("data, message", [
    (GOOD[:len(GOOD) // 2], "truncated"),
    (bytes(range(7, 107)), "truncated"),
    (b"\x00\x04\x09\x00" * 8, "not a GDSII stream"),
    (library(cell("one", rectangle(0, 0, 10, 10)), cell("two", rectangle(0, 0, 10, 10))), "2 top cells"),
    (library(cell("top", label("only", 0, 0))), "no geometry"),
    (library(), "no cells"),
])
def test_unreadable(tmp_path, data, message):
    with pytest.raises(AreaError, match=message):
        gds_box(written(tmp_path, data))


def test_missing_file(tmp_path):
    with pytest.raises(AreaError, match="cannot read"):
        gds_box(tmp_path / "none.gds")

# -----------------------------------------------------------------------------
# The built cell
# -----------------------------------------------------------------------------

def built_box():
    if not BUILT_GDS.is_file():
        pytest.fail(f"{BUILT_GDS} missing, run make layouts")
    return gds_box(BUILT_GDS)


def test_built_cell_against_klayout():
    width, height, area = built_box()
    assert area == pytest.approx(width * height)
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so KLayout cannot check the box")
    result = subprocess.run([python, "-c", KLAYOUT_BOX, str(BUILT_GDS)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    klayout_width, klayout_height = map(float, result.stdout.split())
    assert (width, height) == pytest.approx((klayout_width, klayout_height), abs=1e-9)


def test_cell_area_of_drawn_and_wider_pull_downs(tmp_path):
    sizes = drawn_sizes()
    drawn = cell_area("sram_cell", sizes, tmp_path / "drawn")
    assert drawn == pytest.approx(built_box(), abs=1e-9)
    wider = {name: (max(width, 0.90), length) if name.startswith("XPD") else (width, length)
             for name, (width, length) in sizes.items()}
    if wider == sizes:
        pytest.fail("the drawn pull-downs are 0.90 um or wider, so the case needs a wider size")
    wider = cell_area("sram_cell", wider, tmp_path / "wider")
    assert wider[2] > drawn[2] + 0.1


@pytest.mark.parametrize("sizes, message", [
    ({"XPG1": (0.40, 0.15)}, "below 0.42"),
    ({"XNONE": (0.42, 0.15)}, "XNONE not in"),
])
def test_cell_area_refuses(tmp_path, sizes, message):
    with pytest.raises(AreaError, match=message):
        cell_area("sram_cell", sizes, tmp_path)
