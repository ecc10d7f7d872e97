# =============================================================================
# test_apply.py : proposal files and sizes applied to schematics
# =============================================================================

import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from padra.proposal import DeviceSize, Miss, Proposal, ProposalError, RowPrediction, read_proposal, write_proposal
from padra.schematic import ApplyError, apply, read_drawn

ROOT      = Path(__file__).resolve().parents[1]
PROPOSALS = ROOT / "tests" / "cases" / "proposals"


@pytest.fixture
def root(tmp_path):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    return tmp_path


def files(root):
    return {path.name: path.read_bytes() for path in sorted((root / "xschem").iterdir()) if path.is_file()}


def changed_lines(root, name):
    """(line number, old, new) of the lines of the copy that differ from the repository's."""
    old = (ROOT / "xschem" / name).read_text().splitlines()
    new = (root / "xschem" / name).read_text().splitlines()
    assert len(old) == len(new)
    return [(number, before, after) for number, (before, after) in enumerate(zip(old, new)) if before != after]


def instance_of(root, name, number):
    """Name of the instance whose attribute block holds line number of the copy."""
    lines = (root / "xschem" / name).read_text().splitlines()
    opening = next(line for line in reversed(lines[:number]) if line.startswith("C {"))
    return opening.split("{name=")[1]


def drawn(root, name):
    """Type, width, length and fingers drawn of the named device."""
    size = next(size for size in read_drawn(root) if size.name == name)
    return size.kind, size.width, size.length, size.fingers


def resized(root, **changes):
    """The drawn sizes with the named devices changed, as a proposal."""
    devices = [replace(size, **changes.get(size.name, {})) for size in read_drawn(root)]
    return Proposal("pytest", "test case", devices, [])

# -----------------------------------------------------------------------------
# Proposal files
# -----------------------------------------------------------------------------

def test_proposal_file_reads():
    proposal = read_proposal(PROPOSALS / "first_cut.toml")
    assert proposal.command == "padra size signoff/sram.limits.toml --first-cut"
    assert proposal.method == "first cut"
    assert proposal.devices[0] == DeviceSize("sram_cell", "XPD1", "nfet_01v8", 0.70, 0.15, 1,
                                             "cell ratio for read disturbance", "sf_1v62_125")
    assert [(device.name, device.fingers) for device in proposal.devices[3:]] == [("XINL", 8), ("XPCL", 1)]
    read_snm, offset = proposal.rows
    assert (read_snm.mean, read_snm.sigma, read_snm.predicted, read_snm.low) == (290.0, 22.0, 224.0, None)
    assert (offset.predicted, offset.low, offset.high) == (None, -19.1, 19.9)


def test_written_proposal_file_is_unchanged_by_a_round_trip(tmp_path):
    written = tmp_path / "first_cut.toml"
    write_proposal(read_proposal(PROPOSALS / "first_cut.toml"), written)
    assert written.read_bytes() == (PROPOSALS / "first_cut.toml").read_bytes()


def test_proposal_file_with_a_miss_reads():
    proposal = read_proposal(PROPOSALS / "first_cut_miss.toml")
    assert proposal.misses == [Miss(
        "sense_amp", "sa_offset", "sense.offset_mv", "mV", 0.0, 3.34, None, -10.02, 10.02, -15.0, 15.0, 0.03,
        "fs_1v62_m40", "8 input and 16 latch fingers a side", "16 fingers of each group",
        proposal.misses[0].equation)]
    assert {device.cell for device in proposal.devices} == {"sram_cell"}
    assert [row.name for row in proposal.rows] == ["hold_snm", "read_snm", "write_margin"]


def test_proposal_file_with_a_miss_is_unchanged_by_a_round_trip(tmp_path):
    written = tmp_path / "first_cut_miss.toml"
    write_proposal(read_proposal(PROPOSALS / "first_cut_miss.toml"), written)
    assert written.read_bytes() == (PROPOSALS / "first_cut_miss.toml").read_bytes()


def test_awkward_values_read_back_exactly(tmp_path):
    proposal = Proposal('padra size "quoted" C:\\limits', "first cut\tfixed µm",
                        [DeviceSize("sram_cell", "XPD1", "nfet_01v8", 0.4225, 1 / 7, 3, "line\nbreak and \x7f", "")],
                        [RowPrediction("read_snm", "bitcell.read_snm_mv", "mV", 1 / 3, 0.0, -1e-7, "tt", "x"),
                         RowPrediction("sa_offset", "sense.offset_mv", "mV", 0.1, 2.5, None, "ss", "y", -7.4, 7.6)])
    write_proposal(proposal, tmp_path / "awkward.toml")
    assert read_proposal(tmp_path / "awkward.toml") == proposal


@pytest.mark.parametrize("name, message", [
    ("garbled.toml",          "unreadable TOML"),
    ("absent.toml",           "proposal file missing"),
    ("missing_key.toml",      "device 1 lacks width"),
    ("wrong_type.toml",       "fingers '1' is not a whole number"),
    ("duplicate_device.toml", "device XPD1 of sram_cell given twice"),
    ("unknown_type.toml",     "unknown type nfet_05v0"),
    ("miss_lacks_shortfall.toml", "miss 1 lacks shortfall"),
    ("miss_of_a_sized_cell.toml", "sram_cell has [[device]] entries and a [[miss]] of sa_offset"),
])
def test_bad_proposal_file_fails_naming_it(name, message):
    with pytest.raises(ProposalError) as error:
        read_proposal(PROPOSALS / name)
    assert str(error.value).startswith(f"{PROPOSALS / name}: ")
    assert message in str(error.value)


def test_writer_refuses_a_proposal_it_could_not_read_back(tmp_path):
    twice = read_proposal(PROPOSALS / "changed.toml").devices[:1] * 2
    with pytest.raises(ProposalError, match="given twice"):
        write_proposal(Proposal("pytest", "test case", twice, []), tmp_path / "twice.toml")
    assert not (tmp_path / "twice.toml").exists()


@pytest.mark.parametrize("changes, message", [
    ({"shortfall": 0.0},                           "shortfall 0.0 is not positive"),
    ({"shortfall": -0.01},                         "shortfall -0.01 is not positive"),
    ({"predicted": 10.02, "low": None, "high": None}, "a two-sided limit goes with low and high"),
    ({"maximum": None},                            "a two-sided limit goes with low and high"),
    ({"minimum": None, "maximum": None},           "gives no limit"),
    ({"minimum": 16.0},                            "min 16.0 above max 15.0"),
    ({"shortfall": float("nan")},                  "shortfall nan is not finite"),
], ids=["no shortfall", "negative shortfall", "predicted for two limits", "low and high for one limit",
        "no limit", "limits crossed", "shortfall not a number"])
def test_writer_refuses_a_miss_it_could_not_read_back(tmp_path, changes, message):
    proposal = read_proposal(PROPOSALS / "first_cut_miss.toml")
    missed = replace(proposal, misses=[replace(proposal.misses[0], **changes)])
    with pytest.raises(ProposalError, match="miss 1 unreadable") as error:
        write_proposal(missed, tmp_path / "miss.toml")
    assert message in str(error.value)
    assert not (tmp_path / "miss.toml").exists()


def test_miss_alone_is_a_proposal_and_none_at_all_is_not(tmp_path):
    proposal = read_proposal(PROPOSALS / "first_cut_miss.toml")
    write_proposal(replace(proposal, devices=[], rows=[]), tmp_path / "miss.toml")
    assert read_proposal(tmp_path / "miss.toml").misses == proposal.misses
    with pytest.raises(ProposalError, match="no \\[\\[device\\]\\] entries"):
        write_proposal(replace(proposal, devices=[], rows=[], misses=[]), tmp_path / "none.toml")


def test_row_needs_predicted_or_low_and_high(tmp_path):
    row = RowPrediction("sa_offset", "sense.offset_mv", "mV", 0.1, 2.5, None, "ss", "y", -7.4, None)
    device = read_proposal(PROPOSALS / "changed.toml").devices[0]
    with pytest.raises(ProposalError, match="row 1 unreadable"):
        write_proposal(Proposal("pytest", "test case", [device], [row]), tmp_path / "row.toml")

# -----------------------------------------------------------------------------
# Drawn sizes
# -----------------------------------------------------------------------------

def test_drawn_sizes():
    cells = {size.name: size.cell for size in read_drawn(ROOT)}
    assert [name for name, cell in cells.items() if cell == "sram_cell"] == [
        "XPU1", "XPU2", "XPD1", "XPD2", "XPG1", "XPG2"]
    assert len(cells) == 6 + 16
    assert drawn(ROOT, "XPU1") == ("pfet_01v8", 0.435, 0.175, 1)
    assert drawn(ROOT, "XPD1") == ("nfet_01v8", 0.63, 0.15, 1)
    assert drawn(ROOT, "XINL") == ("nfet_01v8", 1.975, 0.47, 8)
    assert drawn(ROOT, "XOBP") == ("pfet_01v8", 0.42, 0.15, 1)


def test_apply_leaves_no_bytecode_beside_the_schematics(root, monkeypatch):
    monkeypatch.delenv("PYTHONDONTWRITEBYTECODE", raising=False)
    write_proposal(Proposal("pytest", "drawn", read_drawn(root), []), root / "drawn.toml")
    apply(read_proposal(root / "drawn.toml"), root)
    assert not (root / "xschem" / "__pycache__").exists()


def test_drawn_sizes_round_trip_byte_for_byte(root):
    before = files(root)
    write_proposal(Proposal("pytest", "drawn", read_drawn(root), []), root / "drawn.toml")
    assert apply(read_proposal(root / "drawn.toml"), root) == []
    assert files(root) == before == files(ROOT)

# -----------------------------------------------------------------------------
# Applied sizes
# -----------------------------------------------------------------------------

def test_changed_sizes_are_written_and_read_back(root):
    written = apply(read_proposal(PROPOSALS / "changed.toml"), root)
    assert sorted(path.name for path in written) == ["sense_amp.sch", "sense_amp_sch.py", "sram_cell.sch"]

    changed = changed_lines(root, "sram_cell.sch")
    assert [(before, after) for _, before, after in changed] == [("W=0.63", "W=0.64")]
    assert instance_of(root, "sram_cell.sch", changed[0][0]) == "PD1"
    assert [(before.strip(), after.strip()) for _, before, after in changed_lines(root, "sense_amp_sch.py")] == [
        ('+ group("INL",  8,  "n", "DL",   "BL",  "TAIL", "VSS", 1.975, 0.47)',
         '+ group("INL",  6,  "n", "DL",   "BL",  "TAIL", "VSS", 2.50,  0.50)'),
        ('+ group("INR",  8,  "n", "DR",   "BLB", "TAIL", "VSS", 1.975, 0.47)',
         '+ group("INR",  6,  "n", "DR",   "BLB", "TAIL", "VSS", 2.50,  0.50)')]

    assert drawn(root, "XPD1") == ("nfet_01v8", 0.64, 0.15, 1)
    assert drawn(root, "XINL") == ("nfet_01v8", 2.50, 0.50, 6)
    assert drawn(root, "XINR") == ("nfet_01v8", 2.50, 0.50, 6)
    assert drawn(root, "XNL") == ("nfet_01v8", 2.64, 0.15, 8)


def test_sense_schematic_is_the_generators(root):
    apply(read_proposal(PROPOSALS / "changed.toml"), root)
    regenerated = root / "regenerated.sch"
    subprocess.run([sys.executable, str(root / "xschem" / "sense_amp_sch.py"), str(regenerated)], check=True)
    schematic = (root / "xschem" / "sense_amp.sch").read_text()
    assert schematic == regenerated.read_text()
    assert "{name=INL6\nW=2.50\nL=0.50\n" in schematic
    assert "{name=INL7\n" not in schematic


def test_longer_values_keep_the_table_columns_and_apply_back(root):
    original = files(root)
    apply(resized(root, XINL={"fingers": 12, "width": 2.5}, XINR={"fingers": 12, "width": 2.5},
                  XOP={"width": 0.425}, XOBP={"width": 0.425}, XPD1={"width": 0.425}), root)
    table = [after.strip() for _, _, after in changed_lines(root, "sense_amp_sch.py")]
    assert table == ['+ group("INL",  12, "n", "DL",   "BL",  "TAIL", "VSS", 2.50,  0.47)',
                     '+ group("INR",  12, "n", "DR",   "BLB", "TAIL", "VSS", 2.50,  0.47)',
                     '("OP",  "p", "OUT",  "XA",  "VDD", "VDD", 0.425, 0.15),',
                     '("OBP", "p", "OUTB", "XB",  "VDD", "VDD", 0.425, 0.15)])']
    assert "{name=OP\nW=0.425\nL=0.15\n" in (root / "xschem" / "sense_amp.sch").read_text()
    assert [after for _, _, after in changed_lines(root, "sram_cell.sch")] == ["W=0.425"]

    write_proposal(Proposal("pytest", "drawn", read_drawn(ROOT), []), root / "drawn.toml")
    apply(read_proposal(root / "drawn.toml"), root)
    assert files(root) == original


def test_a_missed_cell_keeps_its_drawn_sizes(root):
    proposal = read_proposal(PROPOSALS / "first_cut_miss.toml")
    written = apply(proposal, root)
    assert [path.name for path in written] == ["sram_cell.sch"]
    assert [drawn(root, device.name) for device in proposal.devices] == [
        (device.kind, device.width, device.length, 1) for device in proposal.devices]
    for name in ("sense_amp.sch", "sense_amp_sch.py"):
        assert (root / "xschem" / name).read_bytes() == (ROOT / "xschem" / name).read_bytes()


@pytest.mark.parametrize("name, device, line", [
    ("width_0420.toml",  "PD1", "W=0.42"),
    ("length_0150.toml", "PU1", "L=0.15"),
], ids=["width at the rule", "length at the rule"])
def test_size_at_the_device_rule_is_accepted(root, name, device, line):
    apply(read_proposal(PROPOSALS / name), root)
    changed = changed_lines(root, "sram_cell.sch")
    assert [after for _, _, after in changed] == [line]
    assert instance_of(root, "sram_cell.sch", changed[0][0]) == device

# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("nokit_cell.toml",     "nokit XPD1: unknown cell nokit"),
    ("unknown_device.toml", "sram_cell XPD3: no device XPD3 in"),
    ("width_0415.toml",     "sram_cell XPD1: nfet_01v8: width 0.415 um below 0.42 um"),
    ("width_04225.toml",    "sram_cell XPD1: nfet_01v8: width 0.4225 um off the 5 nm grid"),
    ("length_0145.toml",    "sram_cell XPU1: pfet_01v8: length 0.145 um below 0.15 um"),
    ("cell_fingers.toml",   "sram_cell XPD1: 2 fingers; sram_cell.sch draws one"),
    ("single_fingers.toml", "sense_amp XPCL: 2 fingers; sense_amp_sch.py draws one"),
    ("type_differs.toml",   "sram_cell XPD1: type pfet_01v8, but sram_cell.sch draws nfet_01v8"),
    ("mixed.toml",          "sense_amp XINL: nfet_01v8: width 0.415 um below 0.42 um"),
])
def test_refused_proposal_writes_nothing(root, name, message):
    before = files(root)
    with pytest.raises(ApplyError) as error:
        apply(read_proposal(PROPOSALS / name), root)
    assert message in str(error.value)
    assert files(root) == before


def test_every_fault_is_reported(root):
    proposal = resized(root, XPD1={"width": 0.415}, XINR={"length": 0.145}, XPCR={"fingers": 3})
    with pytest.raises(ApplyError) as error:
        apply(proposal, root)
    assert [line.split(":")[0].strip() for line in str(error.value).splitlines()[1:]] == [
        "sram_cell XPD1", "sense_amp XINR", "sense_amp XPCR"]


def test_unreadable_proposal_object_is_refused(root):
    proposal = resized(root, XPD1={"fingers": 0})
    with pytest.raises(ApplyError, match="fingers 0 below 1"):
        apply(proposal, root)


@pytest.mark.parametrize("changes, message", [
    ({"XINL": {"fingers": 6}}, "sense_amp XINL and XINR"),
    ({"XNR": {"width": 3.0}}, "sense_amp XNL and XNR"),
    ({"XINL": {"fingers": 7}, "XINR": {"fingers": 7}}, "even count"),
], ids=["one input side", "one latch side", "odd input count"])
def test_layout_rules_of_the_sense_amplifier(root, changes, message):
    before = files(root)
    with pytest.raises(ApplyError, match=message):
        apply(resized(root, **changes), root)
    assert files(root) == before
