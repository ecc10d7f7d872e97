# =============================================================================
# test_cace_spec.py : CACE datasheets held equal to the limits file
# =============================================================================

from pathlib import Path

import pytest
import yaml

from padra import spec
from padra.spec import SpecError

ROOT       = Path(__file__).resolve().parents[1]
LIMITS     = ROOT / "signoff" / "sram.limits.toml"
DATASHEETS = [ROOT / "cace" / "sram_cell.yaml", ROOT / "cace" / "sense_amp.yaml"]


def edited(tmp_path, source, change):
    """A copy of a datasheet after change(data), in tmp_path."""
    data = yaml.safe_load(source.read_text())
    change(data)
    path = tmp_path / source.name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path

# -----------------------------------------------------------------------------
# The committed datasheets
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("datasheet", DATASHEETS, ids=lambda path: path.stem)
def test_datasheet_equals_limits(datasheet):
    sheet = spec.compare_cace(datasheet, LIMITS)
    assert [corner.name for corner in sheet.corners] == [corner.name for corner in spec.read_corners(LIMITS)]


def test_rows_as_read():
    rows = {row.name: row for row in spec.read_cace(DATASHEETS[0]).rows}
    assert sorted(rows) == ["hold_snm", "read_snm", "write_margin"]
    assert rows["hold_snm"].minimum == 200 and rows["hold_snm"].maximum is None
    assert rows["hold_snm"].figure == "hold_snm_mv" and rows["hold_snm"].bench == "bitcell"
    assert rows["hold_snm"].statistic == "3sigma" and rows["hold_snm"].samples == 20
    assert len(rows["read_snm"].corners) == 8 and len(rows["hold_snm"].corners) == 5

    offset, resolution = spec.read_cace(DATASHEETS[1]).rows
    assert (offset.minimum, offset.maximum, offset.figure) == (-30, 30, "offset_mv")
    assert (resolution.minimum, resolution.maximum, resolution.corners) == (None, 1.0, ("ss_1v62_125",))


def test_padra_reads_rows_from_either_file():
    assert spec.read_rows(DATASHEETS[0]) == [row for row in spec.read_rows(LIMITS) if row.bench == "bitcell"]
    assert spec.read_corners(DATASHEETS[1]) == spec.read_corners(LIMITS)

# -----------------------------------------------------------------------------
# Differences that must fail
# -----------------------------------------------------------------------------

def limit_up(data):
    data["parameters"]["hold_snm"]["spec"]["hold_snm_3sigma"]["minimum"]["value"] = 201


def limit_down(data):
    data["parameters"]["sa_offset"]["spec"]["offset_3sigma"]["maximum"]["value"] = 29


def corner_dropped_from_row(data):
    data["parameters"]["read_snm"]["conditions"]["corner"]["enumerate"].remove("fs_1v62_m40")


def corner_dropped(data):
    del data["corners"]["sf_1v98_125"]


def corner_moved(data):
    data["corners"]["ss_1v62_125"]["temp"] = 124


def passive_corner_changed(data):
    data["corners"]["ff_1v98_m40"]["res"] = "nom"


def samples_changed(data):
    data["parameters"]["write_margin"]["conditions"]["iterations"]["maximum"] = 19


def row_dropped(data):
    del data["parameters"]["write_margin"]


def unit_changed(data):
    data["parameters"]["read_snm"]["unit"] = "V"


def statistic_changed(data):
    settings = data["parameters"]["hold_snm"]["tool"]["ngspice"]
    data["parameters"]["hold_snm"]["spec"] = {"hold_snm": data["parameters"]["hold_snm"]["spec"]["hold_snm_3sigma"]}
    settings.pop("script")


@pytest.mark.parametrize("source, change, reason", [
    (DATASHEETS[0], limit_up, "minimum 201.0 against 200.0"),
    (DATASHEETS[1], limit_down, "maximum 29.0 against 30.0"),
    (DATASHEETS[0], corner_dropped_from_row, "row read_snm: corners"),
    (DATASHEETS[0], corner_moved, "temp 124.0 against 125.0"),
    (DATASHEETS[1], passive_corner_changed, "res .nom. against .low."),
    (DATASHEETS[0], samples_changed, "samples 19 against 20"),
    (DATASHEETS[0], row_dropped, "row write_margin missing"),
    (DATASHEETS[0], unit_changed, "figure .read_snm_v."),
    (DATASHEETS[0], statistic_changed, "statistic .all. against .3sigma."),
], ids=lambda item: getattr(item, "__name__", None))
def test_difference_fails(tmp_path, source, change, reason):
    with pytest.raises(SpecError, match=reason):
        spec.compare_cace(edited(tmp_path, source, change), LIMITS)


def test_corner_missing_fails(tmp_path):
    # The rows still name the dropped corner, so reading fails before comparing
    with pytest.raises(SpecError, match="unknown corners"):
        spec.compare_cace(edited(tmp_path, DATASHEETS[0], corner_dropped), LIMITS)


def test_corner_missing_from_every_row_fails(tmp_path):
    def dropped_everywhere(data):
        corner_dropped(data)
        for parameter in data["parameters"].values():
            listed = (parameter.get("conditions") or {}).get("corner", {}).get("enumerate", [])
            if "sf_1v98_125" in listed:
                listed.remove("sf_1v98_125")
    with pytest.raises(SpecError, match="corner sf_1v98_125 missing"):
        spec.compare_cace(edited(tmp_path, DATASHEETS[0], dropped_everywhere), LIMITS)


def test_kit_nokit_fails(tmp_path):
    def nokit(data):
        data["PDK"] = "nokit"
    with pytest.raises(SpecError, match="nokit"):
        spec.read_cace(edited(tmp_path, DATASHEETS[0], nokit))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="missing"):
        spec.read_cace(tmp_path / "none.yaml")


@pytest.mark.parametrize("text", [
    "name: sram_cell\nparameters: [unclosed\n",
    "just a line of text\n",
    "name: sram_cell\nPDK: sky130A\nparameters:\n  hold_snm: 5\n",
    "\x00\x01 binary",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.yaml"
    path.write_text(text)
    with pytest.raises(SpecError):
        spec.read_cace(path)


def test_limit_that_does_not_fail_is_refused(tmp_path):
    def informational(data):
        data["parameters"]["hold_snm"]["spec"]["hold_snm_3sigma"]["minimum"]["fail"] = False
    with pytest.raises(SpecError, match="does not fail"):
        spec.read_cace(edited(tmp_path, DATASHEETS[0], informational))
