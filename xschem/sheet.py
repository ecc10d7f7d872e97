# =============================================================================
# sheet.py : xschem schematic text shared by the generators
# =============================================================================

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

def size(value):
    """W or L in um: two decimals, or three when the 5 nm grid needs them."""
    return f"{value:.2f}" if abs(100 * value - round(100 * value)) < 1e-6 else f"{value:.3f}"

# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------
# Instances and net labels in the order they are added; labels are numbered
# l1, l2, ... as xschem names them.

class Sheet:
    def __init__(self, note, x, y):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{{note}}} {x} {y} 0 0 0.4 0.4 {{}}"]
        self.labels = 0

    def add(self, line):
        self.lines.append(line)

    def label(self, x, y, rotation, net):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rotation} 0 "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def fet(self, name, kind, x, y, width, length, drain, gate, source, body):
        """One finger of a kit fet ("n" or "p"), with a label on every terminal."""
        symbol = "nfet_01v8" if kind == "n" else "pfet_01v8"
        self.lines.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}\nW={size(width)}\n"
                          f"L={size(length)}\nnf=1\nmult=1\nmodel={symbol}\nspiceprefix=X\n}}")

        # The pfet symbol has its source at the top
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(x + 20, y - 30, 2, top)
        self.label(x - 20, y, 0, gate)
        self.label(x + 20, y + 30, 2, bottom)
        self.label(x + 20, y, 2, body)

    def source(self, name, net, value, x, y):
        """A voltage source from net to ground."""
        self.lines.append(f"C {{devices/vsource.sym}} {x} {y} 0 0 {{name={name} value={value} savecurrent=false}}")
        self.label(x, y - 30, 0, net)
        self.label(x, y + 30, 0, "0")

    def text(self):
        return "\n".join(self.lines) + "\n"
