# =============================================================================
# tb_bitline_sch.py : writes tb_bitline.sch, the 16-cell column bench
# =============================================================================

import sys
from pathlib import Path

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
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Written by tb_bitline_sch.py} -600 -400 0 0 0.4 0.4 {}"]
    labels = 0

    def label(x, y, rotation, net):
        nonlocal labels
        labels += 1
        lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rotation} 0 "
                     f"{{name=l{labels} sig_type=std_logic lab={net}}}")

    # Column of cells
    for k in range(ROWS):
        x, y = 300 * (k % 8), 300 * (k // 8)
        lines.append(f"C {{sram_cell.sym}} {x} {y} 0 0 {{name=xc{k}}}")
        label(x - 80, y - 40, 0, "bl")
        label(x + 80, y - 40, 2, "blb")
        label(x - 80, y, 0, "wl0" if k == 0 else "wloff")
        label(x, y - 80, 0, "vdd")
        label(x, y + 80, 0, "vss")

    # Sense amplifier as the column's input load
    x, y = 2700, 0
    lines.append(f"C {{sense_amp.sym}} {x} {y} 0 0 {{name=xsa}}")
    for dx, dy, rotation, net in ((-80, -40, 0, "bl"), (-80, 0, 0, "blb"), (-80, 40, 0, "sae"),
                                  (80, -40, 2, "out"), (80, 0, 2, "outb"), (0, -80, 0, "vdd"),
                                  (0, 80, 0, "vss")):
        label(x + dx, y + dy, rotation, net)

    # Precharge and equaliser
    for k, (name, drain, source) in enumerate((("MPBL", "bl", "vdd"), ("MPBLB", "blb", "vdd"),
                                               ("MPEQ", "bl", "blb"))):
        x, y = 300 * k, 900
        lines.append(f"C {{sky130_fd_pr/pfet_01v8.sym}} {x} {y} 0 0 {{name={name}\nW=1.00\nL=0.15\n"
                     f"nf=1\nmult=1\nmodel=pfet_01v8\nspiceprefix=X\n}}")
        label(x + 20, y - 30, 2, source)
        label(x - 20, y, 0, "pchb")
        label(x + 20, y + 30, 2, drain)
        label(x + 20, y, 2, "vdd")

    # Sources
    sources = (("Vdd", "vdd", "\\{vdd\\}"), ("Vss", "vss", "0"), ("Vwloff", "wloff", "0"),
               ("Vwl0", "wl0", "\"pwl(0 0 1.1n 0 1.12n \\{vdd\\})\""),
               ("Vpchb", "pchb", "\"pwl(0 0 1n 0 1.02n \\{vdd\\})\""),
               ("Vsae", "sae", "\"pwl(0 0 \\{1.1n + t_wl_sae\\} 0 \\{1.12n + t_wl_sae\\} \\{vdd\\})\""))
    for k, (name, net, value) in enumerate(sources):
        x, y = 1200 + 120 * k, 900
        lines.append(f"C {{devices/vsource.sym}} {x} {y} 0 0 {{name={name} value={value} savecurrent=false}}")
        label(x, y - 30, 0, net)
        label(x, y + 30, 0, "0")

    lines.append("C {sense_timing.sym} -600 1200 0 0 {name=timing}")
    lines.append(f"C {{devices/code_shown.sym}} -600 1300 0 0 {{name=control only_toplevel=false "
                 f"value=\"{control()}\"}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("tb_bitline.sch")
    target.write_text(schematic())
