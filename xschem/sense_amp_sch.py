# =============================================================================
# sense_amp_sch.py : writes sense_amp.sch from its device table
# =============================================================================

import sys
from pathlib import Path

from sheet import Sheet

# -----------------------------------------------------------------------------
# Device table
# -----------------------------------------------------------------------------
# One instance per drawn finger. Columns: name, type, drain, gate, source,
# body, W and L in um.

def group(prefix, count, kind, drain, gate, source, body, width, length):
    return [(f"{prefix}{k}", kind, drain, gate, source, body, width, length) for k in range(1, count + 1)]


DEVICES = (group("TAIL", 2,  "n", "TAIL", "SAE", "VSS",  "VSS", 1.00, 0.15)
         + group("INL",  8,  "n", "DL",   "BL",  "TAIL", "VSS", 1.975, 0.47)
         + group("INR",  8,  "n", "DR",   "BLB", "TAIL", "VSS", 1.975, 0.47)
         + group("DUM",  2,  "n", "TAIL", "VSS", "TAIL", "VSS", 1.975, 0.47)
         + group("NL",   8,  "n", "XA",   "XB",  "DL",   "VSS", 2.64, 0.15)
         + group("NR",   8,  "n", "XB",   "XA",  "DR",   "VSS", 2.64, 0.15)
         + group("PL",   7,  "p", "XA",   "XB",  "VDD",  "VDD", 0.945, 0.15)
         + group("PR",   7,  "p", "XB",   "XA",  "VDD",  "VDD", 0.945, 0.15)
         + [("PCL", "p", "XA",   "SAE", "VDD", "VDD", 1.00, 0.15),
            ("PCR", "p", "XB",   "SAE", "VDD", "VDD", 1.00, 0.15),
            ("PDL", "p", "DL",   "SAE", "VDD", "VDD", 1.00, 0.15),
            ("PDR", "p", "DR",   "SAE", "VDD", "VDD", 1.00, 0.15),
            ("ON",  "n", "OUT",  "XA",  "VSS", "VSS", 2.00, 0.15),
            ("OP",  "p", "OUT",  "XA",  "VDD", "VDD", 0.42, 0.15),
            ("OBN", "n", "OUTB", "XB",  "VSS", "VSS", 2.00, 0.15),
            ("OBP", "p", "OUTB", "XB",  "VDD", "VDD", 0.42, 0.15)])

PINS = [("BL", "ipin"), ("BLB", "ipin"), ("SAE", "ipin"), ("OUT", "opin"), ("OUTB", "opin"),
        ("VDD", "iopin"), ("VSS", "iopin")]

# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------
# Devices sit on a grid with a net label on every terminal, eight to a row.

def schematic():
    sheet = Sheet("Written by sense_amp_sch.py from its device table", -200, -2500)
    for i, (name, kind, drain, gate, source, body, width, length) in enumerate(DEVICES):
        sheet.fet(name, kind, 200 + 300 * (i % 8), -200 - 200 * (i // 8), width, length, drain, gate, source, body)

    for k, (net, kind) in enumerate(PINS):
        y = -2400 + 20 * k
        sheet.add(f"C {{devices/{kind}.sym}} -200 {y} 0 0 {{name=p{k + 1} lab={net}}}")
        sheet.label(-200, y, 0 if kind == "opin" else 2, net)
    return sheet.text()


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("sense_amp.sch")
    target.write_text(schematic())
