# =============================================================================
# sram_array_sch.py : writes the array schematics and their symbols
# =============================================================================

import sys
from pathlib import Path

from sheet import Sheet

# -----------------------------------------------------------------------------
# Arrays and precharge sizes
# -----------------------------------------------------------------------------
# Sizes in um, from the precharge first cut (doc/sram_array.rst, section 3).

ARRAYS = {"sram_array": (16, 2), "sram_array_16x16": (16, 16)}

PRECHARGE_W = 1.20
EQUALISE_W  = 0.60
PRECHARGE_L = 0.15


def pins(rows, columns):
    """(net, direction) of every port, in the order of the symbol and the subckt."""
    ports = [(f"WL{r}", "in") for r in range(rows)]
    for c in range(columns):
        ports += [(f"BL{c}", "inout"), (f"BLB{c}", "inout")]
    return ports + [("PRE_B", "in"), ("VDD", "inout"), ("VSS", "inout")]

# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------
# One sram_cell instance per bit, xr<row>c<column>, and per column the
# precharge pfets XPBL<c> and XPBLB<c> and the equaliser XPEQ<c>.

def schematic(name, rows, columns):
    sheet = Sheet(f"Written by sram_array_sch.py, {rows} rows x {columns} columns", -400, -600)

    # Bit cells
    for r in range(rows):
        for c in range(columns):
            x, y = 300 * c, 300 * r
            sheet.add(f"C {{sram_cell.sym}} {x} {y} 0 0 {{name=xr{r}c{c}}}")
            sheet.label(x - 80, y - 40, 0, f"BL{c}")
            sheet.label(x + 80, y - 40, 2, f"BLB{c}")
            sheet.label(x - 80, y, 0, f"WL{r}")
            sheet.label(x, y - 80, 0, "VDD")
            sheet.label(x, y + 80, 0, "VSS")

    # Precharge and equaliser of each column
    for c in range(columns):
        for k, (device, drain, source, width) in enumerate(((f"PBL{c}", f"BL{c}", "VDD", PRECHARGE_W),
                                                            (f"PBLB{c}", f"BLB{c}", "VDD", PRECHARGE_W),
                                                            (f"PEQ{c}", f"BL{c}", f"BLB{c}", EQUALISE_W))):
            sheet.fet(device, "p", 300 * c, -300 - 200 * k, width, PRECHARGE_L, drain, "PRE_B", source, "VDD")

    # Ports
    for k, (net, direction) in enumerate(pins(rows, columns)):
        kind = {"in": "ipin", "inout": "iopin"}[direction]
        y = -1200 + 20 * k
        sheet.add(f"C {{devices/{kind}.sym}} -600 {y} 0 0 {{name=p{k + 1} lab={net}}}")
        sheet.label(-600, y, 2, net)
    return sheet.text()

# -----------------------------------------------------------------------------
# Symbol
# -----------------------------------------------------------------------------
# Word lines and PRE_B on the left, bit lines on the right, supplies on top
# and bottom. The pattern bench places its labels from pin_positions().

def pin_positions(rows, columns):
    """(x, y) of every pin of the symbol, by net."""
    ports = pins(rows, columns)
    left = [net for net, direction in ports if direction == "in"]
    right = [net for net, _ in ports if net.startswith("BL")]
    top = -10 * (max(len(left), len(right)) + 1)
    positions = {net: (-100, top + 20 * (k + 1)) for k, net in enumerate(left)}
    positions.update({net: (100, top + 20 * (k + 1)) for k, net in enumerate(right)})
    positions["VDD"] = (0, top - 20)
    positions["VSS"] = (0, -top + 20)
    return positions


def symbol(name, rows, columns):
    ports = pins(rows, columns)
    positions = pin_positions(rows, columns)
    top = positions["VDD"][1] + 20
    bottom = -top
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             f"K {{type=primitive\nformat=\"@name @pinlist {name}\"\ntemplate=\"name=x1\"\n}}",
             "V {}", "S {}", "E {}",
             f"L 4 -80 {top} 80 {top} {{}}", f"L 4 80 {top} 80 {bottom} {{}}",
             f"L 4 80 {bottom} -80 {bottom} {{}}", f"L 4 -80 {bottom} -80 {top} {{}}"]

    # Boxes follow in port order, which sets the pin order of the netlist
    texts = []
    for net, direction in ports:
        x, y = positions[net]
        if x < 0:
            lines.append(f"L 4 -100 {y} -80 {y} {{}}")
            texts.append(f"T {{{net}}} -75 {y - 7} 0 0 0.2 0.2 {{}}")
        elif x > 0:
            lines.append(f"L 4 80 {y} 100 {y} {{}}")
            texts.append(f"T {{{net}}} 75 {y - 7} 0 1 0.2 0.2 {{}}")
        elif net == "VDD":
            lines.append(f"L 4 0 {y} 0 {top} {{}}")
            texts.append(f"T {{{net}}} 5 {top + 3} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"L 4 0 {bottom} 0 {y} {{}}")
            texts.append(f"T {{{net}}} 5 {bottom - 20} 0 0 0.2 0.2 {{}}")
    for net, direction in ports:
        x, y = positions[net]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
    lines += texts
    lines += [f"T {{@symname}} 0 {bottom - 40} 0 0 0.2 0.2 {{hcenter=true}}",
              f"T {{@name}} 0 {top + 20} 0 0 0.2 0.2 {{hcenter=true}}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for name, (rows, columns) in ARRAYS.items():
        (folder / f"{name}.sch").write_text(schematic(name, rows, columns))
        (folder / f"{name}.sym").write_text(symbol(name, rows, columns))
