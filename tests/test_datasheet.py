# =============================================================================
# test_datasheet.py : tests of the datasheet runs and documents
# =============================================================================

import shutil
from pathlib import Path

import pytest
import yaml

from padra import cace, datasheet, spec
from padra.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cace" / "sram_cell.yaml"

TYPICAL = "tt_1v80_27"
SLOW    = "ss_1v62_125"

# -----------------------------------------------------------------------------
# Placeholders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("10000 + 7", 10007), ("10000 + 15.0", 10015.0), ("2 * 3 - 1", 5)])
def test_arithmetic(text, value):
    assert datasheet.arithmetic(text) == value


@pytest.mark.parametrize("text", [
    "x", "10000 + iterations", "True + 1", "abs(-7)", "__import__('os')", "(7).real", "10000 / 7", "'7'",
    "10000 +", "", "1; 2", "lambda: 7"])
def test_arithmetic_refuses_anything_else(text):
    with pytest.raises(DatasheetError):
        datasheet.arithmetic(text)


def test_substitute_names_then_expressions():
    text = "CACE{filename}_CACE{N}.data seed=CACE[10000 + CACE{iterations}]"
    assert datasheet.substitute(text, {"filename": "tb_sense", "N": 2, "iterations": 7}) == \
        "tb_sense_2.data seed=10007"


def test_substitute_fills_the_template_block():
    # xschem drops the backslashes of the escaped braces when it netlists
    netlisted = cace.TEMPLATE_BLOCK.replace("{bench}", "bitcell").replace("\\{", "{").replace("\\}", "}")
    values = {"root": "/work", "corner": TYPICAL, "mismatch": 1, "iterations": 3, "DUT_path": "/work/cell.spice",
              "simpath": "/runs/run_3", "filename": "tb_bitcell", "N": 0}
    deck = datasheet.substitute(netlisted, values)
    assert deck.splitlines()[:3] == [f".include /work/build/cace/corners/{TYPICAL}_mismatch_1.spice",
                                     ".option seed=10003", ".include /work/cell.spice"]
    assert "result bitcell /runs/run_3/tb_bitcell_0.data" in deck


def test_substitute_refuses_an_unknown_name():
    with pytest.raises(DatasheetError):
        datasheet.substitute("CACE{corner} CACE{N}", {"N": 0})


@pytest.mark.parametrize("text", ["CACE\\{root\\}/x.spice", "CACE{}", "CACE(corner)"])
def test_substitute_refuses_a_placeholder_left(text):
    with pytest.raises(DatasheetError):
        datasheet.substitute(text, {"root": "/work", "corner": TYPICAL})


def test_substitute_keeps_every_digit():
    assert datasheet.substitute("seed=CACE[1000000 + 234567]", {}) == "seed=1234567"

# -----------------------------------------------------------------------------
# Agreement with the sign-off bench
# -----------------------------------------------------------------------------

LINE   = f"bitcell {TYPICAL}: hold_snm_mv=689.54, read_snm_mv=359.47, write_margin_mv=741.53"
OUTPUT = f"signoff sim: bitcell on the schematic\n{LINE}\nbitcell {SLOW}: hold_snm_mv=628.30\n"


def test_parse_signoff_line():
    assert datasheet.parse_signoff_line(OUTPUT, "bitcell", TYPICAL) == \
        {"hold_snm_mv": 689.54, "read_snm_mv": 359.47, "write_margin_mv": 741.53}


@pytest.mark.parametrize("text, bench, corner", [
    (OUTPUT, "bitcell", "ff_1v98_m40"), (OUTPUT, "sense", TYPICAL), (OUTPUT + LINE + "\n", "bitcell", TYPICAL)],
    ids=["other corner", "other bench", "twice"])
def test_parse_signoff_line_needs_one_line(text, bench, corner):
    with pytest.raises(DatasheetError):
        datasheet.parse_signoff_line(text, bench, corner)


@pytest.mark.parametrize("line", [
    LINE.replace("=359.47", "=abc"), LINE.replace("=359.47", " 359.47"), LINE + ",", LINE.replace(", ", "; ")])
def test_parse_signoff_line_refuses_a_garbled_item(line):
    with pytest.raises(DatasheetError):
        datasheet.parse_signoff_line(line, "bitcell", TYPICAL)


@pytest.mark.parametrize("ours, theirs", [(689.54 + 1.99, 689.54), (689.54, 689.54 + 1.99)])
def test_compare_nominal_within_tolerance(ours, theirs):
    compared = datasheet.compare_nominal({"read_snm_mv": ours, "wti_ua": 1.0}, {"read_snm_mv": theirs},
                                         ["read_snm_mv"])
    assert compared == [("read_snm_mv", ours, theirs, pytest.approx(ours - theirs))]


@pytest.mark.parametrize("ours, theirs", [(689.54 + 2.01, 689.54), (689.54, 689.54 + 2.01)])
def test_compare_nominal_beyond_tolerance(ours, theirs):
    with pytest.raises(DatasheetError):
        datasheet.compare_nominal({"read_snm_mv": ours}, {"read_snm_mv": theirs}, ["read_snm_mv"])


@pytest.mark.parametrize("ours, theirs", [({}, {"read_snm_mv": 359.47}), ({"read_snm_mv": 359.47}, {})])
def test_compare_nominal_needs_both_sides(ours, theirs):
    with pytest.raises(DatasheetError):
        datasheet.compare_nominal(ours, theirs, ["read_snm_mv"])

# -----------------------------------------------------------------------------
# Datasheet file
# -----------------------------------------------------------------------------

MONTE_CARLO = tuple(range(1, 21))
ALL_CORNERS = ("tt_1v80_27", "ss_1v62_125", "ff_1v98_m40", "sf_1v62_125", "sf_1v98_125", "sf_1v62_m40",
               "fs_1v62_125", "fs_1v62_m40")


def test_read_parameters_of_the_bit_cell():
    sheet, parameters = datasheet.read_parameters(CELL)
    assert sheet.name == "sram_cell"
    assert [parameter.name for parameter in parameters] == ["hold_snm", "read_snm", "write_margin",
                                                            "bitcell_nominal"]
    hold, read, write, nominal = parameters
    assert {parameter.bench for parameter in parameters} == {"bitcell"}
    assert hold.corners == ("ss_1v62_125", "sf_1v62_125", "sf_1v62_m40", "fs_1v62_125", "fs_1v62_m40")
    assert read.corners == write.corners == nominal.corners == ALL_CORNERS
    assert [(parameter.mismatch, parameter.iterations) for parameter in (hold, read, write)] == \
        [(1, MONTE_CARLO)] * 3
    assert (nominal.display, nominal.mismatch, nominal.iterations) == ("Bit cell, nominal", 0, (1,))


def test_read_parameters_of_the_sense_amplifier():
    _, parameters = datasheet.read_parameters(ROOT / "cace" / "sense_amp.yaml")
    by_name = {parameter.name: parameter for parameter in parameters}
    assert list(by_name) == ["sa_offset", "sa_resolution", "sense_nominal"]
    assert by_name["sa_resolution"] == datasheet.Parameter("sa_resolution", "Resolution time", "sense", (SLOW,),
                                                           1, MONTE_CARLO)
    assert by_name["sense_nominal"].iterations == (1,)


def cell_copy(folder, name=None, variables=None):
    data = yaml.safe_load(CELL.read_text())
    if name is not None:
        data["parameters"][name]["tool"]["ngspice"]["variables"] = variables
    path = folder / "sram_cell.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def test_read_parameters_of_a_copy(tmp_path):
    assert datasheet.read_parameters(cell_copy(tmp_path))[1] == datasheet.read_parameters(CELL)[1]


@pytest.mark.parametrize("name, variables", [
    ("read_snm", ["read_snm", "hold_snm", "write_margin", "svnm", "sinm", "wtv", "wti"]),
    ("bitcell_nominal", ["hold_snm", "read_snm", "write_margin", "svnm", "sinm", "wtv"]),
    ("bitcell_nominal", ["hold_snm", "read_snm", "write_margin", "svnm", "sinm", "wtv", "wti", "offset"])])
def test_read_parameters_refuses_other_variables(tmp_path, name, variables):
    with pytest.raises(DatasheetError):
        datasheet.read_parameters(cell_copy(tmp_path, name, variables))

# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

OFFSET  = datasheet.Parameter("sa_offset", "Input offset", "sense", (TYPICAL, SLOW), 1, (1, 2, 3))
NOMINAL = datasheet.Parameter("sense_nominal", "Sense amplifier, nominal", "sense", (TYPICAL, SLOW), 0, (1,))

# Offsets in mV: mean 2, sigma 1 and mean 4, sigma 4
OFFSETS = {TYPICAL: [1.0, 2.0, 3.0], SLOW: [0.0, 4.0, 8.0]}


def fake_run(run, parameter, offsets, conditions=None):
    """A CACE run folder of a sense parameter, resolution 0.4 ns throughout."""
    for index, (corner, values) in enumerate(offsets.items()):
        for iteration, offset in enumerate(values, 1):
            folder = run / "parameters" / parameter.name / f"run_{index}" / f"run_{iteration}"
            folder.mkdir(parents=True)
            written = {"corner": corner, "mismatch": str(parameter.mismatch), "iterations": float(iteration)}
            (folder / "conditions.yaml").write_text(yaml.safe_dump({**written, **(conditions or {})}))
            (folder / f"tb_sense_{index}.data").write_text(f"{offset * 1e-3:.9e} {0.4e-9:.9e}\n")
    return run


def test_collect_by_corner(tmp_path):
    fake_run(tmp_path, OFFSET, OFFSETS)
    fake_run(tmp_path, NOMINAL, {TYPICAL: [1.5], SLOW: [2.5]})
    results = datasheet.collect(tmp_path, [OFFSET, NOMINAL])
    assert sorted(results["sa_offset"][SLOW]["offset_mv"]) == pytest.approx([0.0, 4.0, 8.0])
    assert results["sa_offset"][TYPICAL]["resolution_ns"] == pytest.approx([0.4] * 3)
    assert list(results["sense_nominal"][TYPICAL]) == ["offset_mv", "resolution_ns"]
    assert results["sense_nominal"][TYPICAL]["offset_mv"] == pytest.approx([1.5])


def test_collect_refuses_a_missing_corner(tmp_path):
    fake_run(tmp_path, OFFSET, {TYPICAL: OFFSETS[TYPICAL]})
    with pytest.raises(DatasheetError):
        datasheet.collect(tmp_path, [OFFSET])


def test_collect_refuses_a_wrong_sample_count(tmp_path):
    fake_run(tmp_path, OFFSET, {TYPICAL: OFFSETS[TYPICAL], SLOW: [0.0, 4.0]})
    with pytest.raises(DatasheetError):
        datasheet.collect(tmp_path, [OFFSET])


@pytest.mark.parametrize("mismatch", ["0", "2"])
def test_collect_refuses_a_wrong_mismatch(tmp_path, mismatch):
    fake_run(tmp_path, OFFSET, OFFSETS, {"mismatch": mismatch})
    with pytest.raises(DatasheetError):
        datasheet.collect(tmp_path, [OFFSET])


def test_collect_refuses_a_simulation_without_corner(tmp_path):
    fake_run(tmp_path, OFFSET, OFFSETS)
    conditions = tmp_path / "parameters" / "sa_offset" / "run_0" / "run_1" / "conditions.yaml"
    conditions.write_text(yaml.safe_dump({"mismatch": "1", "iterations": 1.0}))
    with pytest.raises((DatasheetError, cace.CaceError)):
        datasheet.collect(tmp_path, [OFFSET])


def test_collect_refuses_a_repeated_sample(tmp_path):
    fake_run(tmp_path, OFFSET, OFFSETS)
    conditions = tmp_path / "parameters" / "sa_offset" / "run_1" / "run_3" / "conditions.yaml"
    conditions.write_text(yaml.safe_dump({"corner": SLOW, "mismatch": "1", "iterations": 2.0}))
    with pytest.raises(DatasheetError, match="samples"):
        datasheet.collect(tmp_path, [OFFSET])


def test_collect_refuses_a_corner_not_named(tmp_path):
    fake_run(tmp_path, OFFSET, {**OFFSETS, "ff_1v98_m40": [1.0, 2.0, 3.0]})
    with pytest.raises(DatasheetError, match="does not name"):
        datasheet.collect(tmp_path, [OFFSET])


def test_row_summaries(tmp_path):
    results = datasheet.collect(fake_run(tmp_path, OFFSET, OFFSETS), [OFFSET])
    row = spec.Row("sa_offset", "sense", "offset_mv", -30.0, 30.0, (TYPICAL, SLOW), "3sigma", False, 3)
    summaries = datasheet.row_summaries(row, results)
    assert [summaries[corner].mean for corner in (TYPICAL, SLOW)] == pytest.approx([2.0, 4.0])
    assert [summaries[corner].sigma for corner in (TYPICAL, SLOW)] == pytest.approx([1.0, 4.0])
    with pytest.raises(DatasheetError):
        datasheet.row_summaries(spec.Row("sa_resolution", "sense", "resolution_ns", None, 1.0, (SLOW,), "3sigma"),
                                results)

# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("maximum, status", [(30.0, "met"), (10.0, "missed")])
def test_write_markdown(tmp_path, maximum, status):
    fake_run(tmp_path / "run", OFFSET, OFFSETS)
    fake_run(tmp_path / "run", NOMINAL, {TYPICAL: [1.5], SLOW: [2.5]})
    results = datasheet.collect(tmp_path / "run", [OFFSET, NOMINAL])
    row = spec.Row("sa_offset", "sense", "offset_mv", -30.0, maximum, (TYPICAL, SLOW), "3sigma", False, 3)
    sheet = datasheet.Sheet(Path("cace/sense_amp.yaml"), "sense_amp", "latch-type sense amplifier", (row,),
                            [OFFSET, NOMINAL], {"schematic": "CACE 2.13.0", "pex": "CACE 2.13.0"},
                            {"runs": ["cace cace/sense_amp.yaml"], "signoff": ["signoff sim"]},
                            {"schematic": results, "pex": results},
                            [("schematic", [("offset_mv", 1.5, 1.25, 0.25)])], [], [])
    verdicts = datasheet.write_markdown(sheet, tmp_path / "datasheet_sense_amp.md")
    text = (tmp_path / "datasheet_sense_amp.md").read_text()
    assert verdicts == [("sa_offset", status == "met")]
    assert f"| sa_offset | min -30, max {maximum:g} mV | 3 | -8.00 / 16.00 | {SLOW} | -8.00 / 16.00 | {SLOW} " \
           f"| {status} |" in text
    assert f"| {TYPICAL} | 2.00 | 1.00 | -1.00 / 5.00 | 2.00 | 1.00 | -1.00 / 5.00 |" in text
    assert f"| {SLOW} | 2.50 | 0.40 |" in text
    assert "| offset_mv | schematic | 1.50 | 1.25 | +0.25 |" in text

# -----------------------------------------------------------------------------
# CACE
# -----------------------------------------------------------------------------

def test_run_cace_refuses_an_earlier_run(tmp_path, monkeypatch):
    earlier = datasheet.run_path(tmp_path, "sram_cell", "schematic") / "RUN_2026-12-24_07-04-46"
    for name in ("hold_snm", "read_snm", "write_margin", "bitcell_nominal"):
        folder = earlier / "parameters" / name / "run_0" / "run_1"
        folder.mkdir(parents=True)
        (folder / "conditions.yaml").write_text(yaml.safe_dump({"corner": TYPICAL, "mismatch": "1"}))
        (folder / "tb_bitcell_0.data").write_text(" ".join(["3.6e-01"] * 7) + "\n")
    # CACE exits with status 0 when it cannot load a datasheet
    monkeypatch.setattr(shutil, "which", lambda name: "/usr/bin/true")
    run, failure = datasheet.run_cace(CELL, "schematic", tmp_path, 1, tmp_path / "cace.log")
    assert run is None and failure


def test_read_parameters_refuses_a_corner_given_as_text(tmp_path):
    data = yaml.safe_load((ROOT / "cace" / "sram_cell.yaml").read_text())
    data["parameters"]["bitcell_nominal"]["conditions"]["corner"] = TYPICAL
    path = tmp_path / "sram_cell.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(DatasheetError, match="not a mapping"):
        datasheet.read_parameters(path)


def test_read_parameters_refuses_a_row_on_every_sample(tmp_path):
    data = yaml.safe_load((ROOT / "cace" / "sram_cell.yaml").read_text())
    parameter = data["parameters"]["hold_snm"]
    parameter["spec"] = {"hold_snm": parameter["spec"]["hold_snm_3sigma"]}
    path = tmp_path / "sram_cell.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(DatasheetError, match="3 sigma rows"):
        datasheet.read_parameters(path)
