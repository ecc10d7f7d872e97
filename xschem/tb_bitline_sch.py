# =============================================================================
# tb_bitline_sch.py : writes tb_bitline.sch, the 16-cell column bench
# =============================================================================

import sys
from pathlib import Path

from sheet import Sheet

ROWS = 16

# -----------------------------------------------------------------------------
# Bench code
# -----------------------------------------------------------------------------
# Cell 0 holds Q low and reads onto BL. The other cells hold the opposite
# value, so that their pass-gate leakage pulls BLB down against the read.
# Precharge ends at 1 ns, WL0 rises through 50 % at 1.11 ns and SAE at
# 1.11 ns plus t_wl_sae; the swing is taken from the data at SAE's 50 %.

CONTROL = """.csparam vdd_cs=\\{vdd\\}
.csparam t_stop=\\{1.11n + t_wl_sae + 0.3n\\}
.ic v(bl)=\\{vdd\\} v(blb)=\\{vdd\\}
.ic v(xc0.q)=0 v(xc0.qb)=\\{vdd\\}
{holds}
.control
set num_threads=1
tran 1p $&t_stop
wrdata bitline.txt v(bl) v(blb) v(sae) v(vdd)
.endc
"""


def control():
    holds = "\n".join(f".ic v(xc{k}.q)=\\{{vdd\\}} v(xc{k}.qb)=0" for k in range(1, ROWS))
    return CONTROL.replace("{holds}", holds)

# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------

def schematic():
    sheet = Sheet("Written by tb_bitline_sch.py", -600, -400)

    # Column of cells
    for k in range(ROWS):
        x, y = 300 * (k % 8), 300 * (k // 8)
        sheet.add(f"C {{sram_cell.sym}} {x} {y} 0 0 {{name=xc{k}}}")
        sheet.label(x - 80, y - 40, 0, "bl")
        sheet.label(x + 80, y - 40, 2, "blb")
        sheet.label(x - 80, y, 0, "wl0" if k == 0 else "wloff")
        sheet.label(x, y - 80, 0, "vdd")
        sheet.label(x, y + 80, 0, "vss")

    # Sense amplifier as the column's input load
    x, y = 2700, 0
    sheet.add(f"C {{sense_amp.sym}} {x} {y} 0 0 {{name=xsa}}")
    for dx, dy, rotation, net in ((-80, -40, 0, "bl"), (-80, 0, 0, "blb"), (-80, 40, 0, "sae"),
                                  (80, -40, 2, "out"), (80, 0, 2, "outb"), (0, -80, 0, "vdd"),
                                  (0, 80, 0, "vss")):
        sheet.label(x + dx, y + dy, rotation, net)

    # Precharge and equaliser
    for k, (name, drain, source) in enumerate((("MPBL", "bl", "vdd"), ("MPBLB", "blb", "vdd"),
                                               ("MPEQ", "bl", "blb"))):
        sheet.fet(name, "p", 300 * k, 900, 1.00, 0.15, drain, "pchb", source, "vdd")

    # Sources
    sources = (("Vdd", "vdd", "\\{vdd\\}"), ("Vss", "vss", "0"), ("Vwloff", "wloff", "0"),
               ("Vwl0", "wl0", "\"pwl(0 0 1.1n 0 1.12n \\{vdd\\})\""),
               ("Vpchb", "pchb", "\"pwl(0 0 1n 0 1.02n \\{vdd\\})\""),
               ("Vsae", "sae", "\"pwl(0 0 \\{1.1n + t_wl_sae\\} 0 \\{1.12n + t_wl_sae\\} \\{vdd\\})\""))
    for k, (name, net, value) in enumerate(sources):
        sheet.source(name, net, value, 1200 + 120 * k, 900)

    sheet.add("C {sense_timing.sym} -600 1200 0 0 {name=timing}")
    sheet.add(f"C {{devices/code_shown.sym}} -600 1300 0 0 {{name=control only_toplevel=false "
              f"value=\"{control()}\"}}")
    return sheet.text()


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("tb_bitline.sch")
    target.write_text(schematic())
