# =============================================================================
# write_patches.py : writes the planted fault patches from the schematics
# =============================================================================
# Each patch shrinks devices relative to their drawn size, so a resized cell
# gets a patch that still applies. Run from anywhere:
#     python3 tests/faults/write_patches.py          writes every patch
#     python3 tests/faults/write_patches.py --check  exits 1 if any is stale

import difflib
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from padra import kit, schematic  # noqa: E402

FOLDER        = Path("tests") / "faults"
NARROWEST     = 0.42
INPUT_FACTOR  = 0.9


class PatchError(Exception):
    pass

# -----------------------------------------------------------------------------
# Shrinks
# -----------------------------------------------------------------------------

def on_grid(value):
    return round(round(value / kit.GRID) * kit.GRID, 6)


def shrunk(path, names, width_of):
    """The schematic text at path with each named device's W set to width_of(drawn W)."""
    text = schematic.read_source(ROOT / path)
    devices = schematic.cell_devices(text, ROOT / path)
    missing = [name for name in names if name not in devices]
    if missing:
        raise PatchError(f"{path}: no {', '.join(missing)}")
    edits = []
    for name in names:
        drawn = devices[name]
        width = width_of(drawn.width)
        if width < NARROWEST - 1e-9:
            raise PatchError(f"{name}: {drawn.width:g} um would shrink to {width:g} um, under the "
                             f"{NARROWEST} um narrowest width; no patch written")
        if width >= drawn.width:
            raise PatchError(f"{name}: {drawn.width:g} um does not shrink (to {width:g} um)")
        edits.append((*drawn.spans["width"], schematic.size_text(width)))
    for start, end, value in sorted(edits, reverse=True):
        text = text[:start] + value + text[end:]
    return text, devices


def diff(path, old, new):
    lines = difflib.unified_diff(old.splitlines(keepends=True), new.splitlines(keepends=True),
                                 f"a/{path.as_posix()}", f"b/{path.as_posix()}", n=3)
    return "".join(lines)


def heading(lines):
    # A figure and its unit stay on one line
    text = re.sub(r"(\d) (um|nm)\b", "\\1\0\\2", " ".join(lines))
    return textwrap.fill(text, 79).replace("\0", " ") + "\n\n"

# -----------------------------------------------------------------------------
# Patches
# -----------------------------------------------------------------------------

def pulldown_patch():
    path = schematic.CELL_SCHEMATIC
    old = schematic.read_source(ROOT / path)
    new, devices = shrunk(path, ["XPD1"], lambda width: NARROWEST)
    drawn = devices["XPD1"].width
    return heading([
        "Deliberate test bug, written by tests/faults/write_patches.py from the drawn",
        f"schematic: shrinks the pull-down XPD1 of the bit cell from {drawn:.2f} to {NARROWEST:.2f} um,",
        "the narrowest nfet_01v8 with a model, which weakens the read margin of the",
        "lobe that holds Q low. It is meant to fail spec:read_snm on this copy; with",
        "the sized cell's 0.175 um pass gates it does not, which signoff/pending lists.",
    ]) + diff(path, old, new)


def input_fingers(path, text):
    fingers = sorted((name for name in schematic.cell_devices(text, ROOT / path) if name.startswith("XINL")),
                     key=lambda name: int(name[4:]))
    if not fingers:
        raise PatchError(f"{path}: no XINL fingers")
    return fingers


def sense_input_patch():
    path = schematic.SENSE_SCHEMATIC
    old = schematic.read_source(ROOT / path)
    fingers = input_fingers(path, old)
    new, devices = shrunk(path, fingers, lambda width: on_grid(INPUT_FACTOR * width))
    drawn = devices[fingers[0]].width
    return heading([
        "Deliberate test bug, written by tests/faults/write_patches.py from the drawn",
        f"schematic: shrinks the {len(fingers)} fingers of the input device on BL ({fingers[0]} to",
        f"{fingers[-1]}) of the sense amplifier from {drawn:.3f} to {on_grid(INPUT_FACTOR * drawn):.3f} um,",
        f"{INPUT_FACTOR:g} of their drawn width on the 5 nm grid, which weakens that side of the",
        "input pair. It is meant to fail spec:sa_offset on this copy.",
    ]) + diff(path, old, new)


def sense_input_min_patch():
    path = schematic.SENSE_SCHEMATIC
    old = schematic.read_source(ROOT / path)
    fingers = input_fingers(path, old)
    new, devices = shrunk(path, fingers, lambda width: NARROWEST)
    drawn = devices[fingers[0]].width
    return heading([
        "Deliberate test bug, written by tests/faults/write_patches.py from the drawn",
        f"schematic: shrinks the {len(fingers)} fingers of the input device on BL ({fingers[0]} to",
        f"{fingers[-1]}) of the sense amplifier from {drawn:.3f} to {NARROWEST:.2f} um, the narrowest",
        "nfet_01v8 with a model, as the pull-down patch shrinks XPD1. It is meant",
        "to fail spec:sa_offset on this copy.",
    ]) + diff(path, old, new)


PATCHES = {"shrink_pulldown.patch": pulldown_patch, "shrink_sense_input.patch": sense_input_patch,
           "shrink_sense_input_min.patch": sense_input_min_patch}


def main(argv):
    check = argv == ["--check"]
    if argv and not check:
        print("usage: write_patches.py [--check]", file=sys.stderr)
        return 2
    stale = []
    for name, writer in PATCHES.items():
        try:
            text = writer()
        except (PatchError, schematic.ApplyError) as error:
            print(f"write_patches: {name}: {error}", file=sys.stderr)
            return 1
        target = ROOT / FOLDER / name
        if check:
            if not target.is_file() or target.read_text() != text:
                stale.append(name)
        else:
            target.write_text(text)
            print(f"write_patches: wrote {FOLDER / name}")
    if stale:
        print(f"write_patches: stale {', '.join(stale)}; run python3 tests/faults/write_patches.py",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
