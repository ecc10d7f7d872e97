# =============================================================================
# node_capacitance.py : wiring capacitance of nodes in an extracted netlist
# =============================================================================
# Run from the project root after `signoff extract signoff/sram.toml sense_amp`:
#     python3 doc/node_capacitance.py build/extracted/sense_amp.spice xa xb dl dr
#
# Adds up, for each node named, the capacitors between it and every other net
# in the netlist, and prints the sums in aF: to VDD, to VSS, to every other
# net, and in all. Net names are compared without regard to case.

import re
import sys
from collections import defaultdict
from pathlib import Path

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


def capacitances(path):
    """(node, other) -> F, both ways, for every capacitor of the netlist."""
    table = defaultdict(float)
    found = 0
    for line in Path(path).read_text().splitlines():
        if not line[:1].upper() == "C":
            continue
        match = CAPACITOR.match(line)
        if not match:
            sys.exit(f"{path}: unparsed capacitor line: {line}")
        first, second, value = match.group(1).lower(), match.group(2).lower(), float(match.group(3))
        table[first, second] += value
        table[second, first] += value
        found += 1
    if not found:
        sys.exit(f"{path}: no capacitor")
    return table


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: node_capacitance.py NETLIST NODE ...")
    table = capacitances(argv[0])
    print("node   to VDD (aF)  to VSS (aF)  to others (aF)  total (aF)")
    for node in (name.lower() for name in argv[1:]):
        parts = {other: value for (name, other), value in table.items() if name == node}
        if not parts:
            sys.exit(f"{argv[0]}: no capacitor on {node}")
        vdd, vss = parts.get("vdd", 0.0), parts.get("vss", 0.0)
        total = sum(parts.values())
        print(f"{node:5s}  {vdd * 1e18:11.1f}  {vss * 1e18:11.1f}  {(total - vdd - vss) * 1e18:14.1f}  "
              f"{total * 1e18:10.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
