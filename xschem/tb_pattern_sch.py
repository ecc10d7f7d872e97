# =============================================================================
# tb_pattern_sch.py : writes tb_pattern.sch, the array's pattern bench
# =============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from padra import pattern  # noqa: E402

import sram_array_sch  # noqa: E402
from sheet import Sheet  # noqa: E402

# -----------------------------------------------------------------------------
# Bench code
# -----------------------------------------------------------------------------
# The word lines, PRE_B, SAE and the write switches follow padra.pattern. A
# write switch is an ideal switch from a bit line to ground, open during
# reads. The data file holds SAE and PRE_B, OUT and OUTB of every column, the
# bit lines and VDD, for padra.measure.

SWITCH_MODEL = ".model write_switch sw vt=0.5 vh=0.1 ron=50 roff=1e12"

CONTROL = """.control
set num_threads=1
tran 10p {stop}
wrdata pattern.txt {vectors}
.endc
"""


def escaped(value):
    """A value with braces escaped as xschem writes them in attributes."""
    return value.replace("{", "\\{").replace("}", "\\}")


def control(columns, stop):
    vectors = ["v(sae)", "v(pre_b)"]
    vectors += [f"v({net}{c})" for c in range(columns) for net in ("out", "outb")]
    vectors += [f"v({net}{c})" for c in range(columns) for net in ("bl", "blb")]
    vectors.append("v(vdd)")
    return CONTROL.replace("{stop}", pattern.seconds(stop)).replace("{vectors}", " ".join(vectors))

# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------

def schematic(rows=pattern.ROWS, columns=pattern.COLUMNS):
    sequence = pattern.operations(rows, columns)
    sheet = Sheet("Written by tb_pattern_sch.py from padra.pattern", -600, -800)

    # Array, a label on every pin
    sheet.add("C {sram_array.sym} 0 0 0 0 {name=xarr}")
    for net, (x, y) in sram_array_sch.pin_positions(rows, columns).items():
        sheet.label(x, y, 0 if x <= 0 else 2, net.lower())

    # One sense amplifier per column, with the sense bench's 5 fF loads
    for c in range(columns):
        x, y = 600, 300 * c
        sheet.add(f"C {{sense_amp.sym}} {x} {y} 0 0 {{name=xsa{c}}}")
        for dx, dy, rotation, net in ((-80, -40, 0, f"bl{c}"), (-80, 0, 0, f"blb{c}"), (-80, 40, 0, "sae"),
                                      (80, -40, 2, f"out{c}"), (80, 0, 2, f"outb{c}"), (0, -80, 0, "vdd"),
                                      (0, 80, 0, "vss")):
            sheet.label(x + dx, y + dy, rotation, net)
        for k, net in enumerate((f"out{c}", f"outb{c}")):
            cx = 900 + 120 * k
            sheet.add(f"C {{devices/capa.sym}} {cx} {y} 0 0 {{name=C{net} value=5f footprint=1206 "
                      f"device=\"ceramic capacitor\" m=1}}")
            sheet.label(cx, y - 30, 0, net)
            sheet.label(cx, y + 30, 0, "0")

    # Write switches, one from each bit line to ground
    for c in range(columns):
        for k, line in enumerate(("bl", "blb")):
            x, y = 1200 + 150 * (2 * c + k), 0
            sheet.add(f"C {{devices/switch_ngspice.sym}} {x} {y} 0 0 {{name=Sw{line}{c} model=write_switch "
                      f"device_model=\"\"}}")
            sheet.label(x, y - 30, 0, f"{line}{c}")
            sheet.label(x, y + 30, 0, "0")
            sheet.label(x - 40, y, 0, f"w{line}{c}")
            sheet.label(x - 40, y + 20, 0, "0")

    # Sources
    sources = [("Vdd", "vdd", "\\{vdd\\}"), ("Vss", "vss", "0"),
               ("Vpre", "pre_b", pattern.pwl(pattern.precharge(sequence))),
               ("Vsae", "sae", pattern.pwl(pattern.sense_enable(sequence)))]
    sources += [(f"Vwl{r}", f"wl{r}", pattern.pwl(pattern.word_line(sequence, r))) for r in range(rows)]
    sources += [(f"Vw{line}{c}", f"w{line}{c}", pattern.pwl(pattern.write_switch(sequence, c, line)))
                for c in range(columns) for line in ("bl", "blb")]
    for k, (name, net, value) in enumerate(sources):
        if value.startswith("pwl"):
            value = f"\"{escaped(value)}\""
        sheet.source(name, net, value, 120 * (k % 12), 900 + 200 * (k // 12))

    sheet.add("C {sense_timing.sym} -600 1600 0 0 {name=timing}")
    sheet.add(f"C {{devices/code_shown.sym}} -600 1700 0 0 {{name=models only_toplevel=false "
              f"value=\"{SWITCH_MODEL}\"}}")
    sheet.add(f"C {{devices/code_shown.sym}} -600 1800 0 0 {{name=control only_toplevel=false "
              f"value=\"{control(columns, pattern.stop_time(sequence))}\"}}")
    return sheet.text()


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("tb_pattern.sch")
    target.write_text(schematic())
