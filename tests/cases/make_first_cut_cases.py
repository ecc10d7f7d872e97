# =============================================================================
# make_first_cut_cases.py : generates the first cut's specification cases
# =============================================================================

import re
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "sram.limits.toml"

# The first cut's worst offset corner, named by every row but sa_resolution
CORNER = "fs_1v62_m40"

# Cases: title, explanation, and the new limits of each changed row
CASES = {
    "spec_hard_offset": (
        "limits with sa_offset at ±15 mV, one corner",
        ["sa_offset is tightened from ±30 to ±15 mV, which the first cut's",
         "sense-amplifier search cannot meet within its finger bound."],
        {"sa_offset": {"min": "-15", "max": "15"}}),
    "spec_hard_read": (
        "limits with read_snm at 1000 mV, one corner",
        ["read_snm is raised from 60 to 1000 mV, more than half the supply,",
         "which no pull-down width can meet."],
        {"read_snm": {"min": "1000"}}),
}

# -----------------------------------------------------------------------------
# Blocks of the limits file
# -----------------------------------------------------------------------------
# The file is cut before each [[corner]] or [[spec]] line; each block runs
# to the next, comments included.

def blocks(text):
    return re.split(r"(?m)^(?=\[\[(?:corner|spec)\]\])", text)


def value(block, key):
    found = re.search(rf'(?m)^{key}\s*=\s*"?([^"\n]*?)"?\s*$', block)
    return found.group(1) if found else None


def changed(block, limits):
    for key, number in limits.items():
        block, count = re.subn(rf"(?m)^({key}\s*=\s*)\S+$", rf"\g<1>{number}", block)
        if count != 1:
            sys.exit(f"{LIMITS}: row {value(block, 'name')} has {count} {key} lines")
    return block


def case(name, title, lines, rows):
    """The limits reduced to CORNER, with the rows of rows given new limits."""
    head, *rest = blocks(LIMITS.read_text())
    kept, seen = [], set()
    for block in rest:
        row = value(block, "name")
        if block.startswith("[[corner]]"):
            if row == CORNER:
                kept.append(block)
            continue
        if "corners" in block:
            block = re.sub(r"(?m)^corners(\s*)=.*$", rf'corners\g<1>= ["{CORNER}"]', block)
        if row in rows:
            block = changed(block, rows[row])
            seen.add(row)
        kept.append(block)
    if seen != set(rows):
        sys.exit(f"{LIMITS}: no rows {', '.join(sorted(set(rows) - seen))}")

    # the limits file's own banner gives way to the case's
    body = head.split("\n", 3)[3]
    rule = "# " + "=" * 77
    header = [rule, f"# {name}.toml : {title}", rule,
              "# Written by tests/cases/make_first_cut_cases.py from signoff/sram.limits.toml.",
              f"# Every row is held at {CORNER} alone, so that the first cut runs in",
              "# seconds. sa_resolution, specified at ss_1v62_125, moves there too.",
              *(f"# {line}" for line in lines)]
    return "\n".join(header) + "\n" + body + "".join(kept)


def write_cases(folder):
    folder = Path(folder)
    for name, (title, lines, rows) in CASES.items():
        (folder / f"{name}.toml").write_text(case(name, title, lines, rows))


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent / "first_cut")
