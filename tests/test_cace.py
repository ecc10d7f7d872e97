# =============================================================================
# test_cace.py : tests of the CACE templates and result files
# =============================================================================

import importlib.util
import math
from pathlib import Path

import pytest
import yaml

from padra import cace
from padra.cace import CaceError

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "cace"

# Figures of one bit-cell run in the printed units, all different
FIGURES = {"hold_snm_mv": 689.54, "read_snm_mv": 359.47, "write_margin_mv": 741.53, "svnm_mv": 687.35,
           "sinm_ua": 29.58, "wtv_mv": 1069.32, "wti_ua": 20.76}
SI = [cace.to_si(figure, FIGURES[figure]) for figure in cace.COLUMNS["bitcell"]]

# As CACE writes them: mismatch a string, a stepped iteration a float
CONDITIONS = {"corner": "tt_1v80_27", "mismatch": "1", "iterations": 3.0, "N": 0, "filename": "tb_bitcell"}


def simulation(folder, conditions=CONDITIONS, values=SI, name="tb_bitcell_0.data"):
    folder.mkdir(parents=True)
    (folder / "conditions.yaml").write_text(yaml.safe_dump(conditions))
    (folder / name).write_text(" ".join(f"{value:.9e}" for value in values) + "\n")
    return folder

# -----------------------------------------------------------------------------
# Columns and units
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("figure, column", [
    ("hold_snm_mv", "hold_snm"), ("sinm_ua", "sinm"), ("resolution_ns", "resolution")])
def test_column_name_drops_the_unit(figure, column):
    assert cace.column_name(figure) == column


@pytest.mark.parametrize("figure", ["hold_snm", "hold_snm_v", "hold_snm_MV", "mv", "_mv"])
def test_column_name_needs_a_unit_suffix(figure):
    with pytest.raises(CaceError):
        cace.column_name(figure)
    with pytest.raises(CaceError):
        cace.to_si(figure, 1.0)


@pytest.mark.parametrize("figure, value, si", [
    ("read_snm_mv", 359.47, 0.35947), ("sinm_ua", 29.58, 29.58e-6), ("resolution_ns", 0.42, 0.42e-9)])
def test_si_round_trip(figure, value, si):
    assert cace.to_si(figure, value) == pytest.approx(si)
    assert cace.from_si(figure, cace.to_si(figure, value)) == pytest.approx(value)

# -----------------------------------------------------------------------------
# Result file
# -----------------------------------------------------------------------------

def fake_bench(monkeypatch, figures):
    measured = []

    def measure(folder):
        measured.append(folder)
        return dict(figures)
    monkeypatch.setitem(cace.BENCHES, "bitcell", measure)
    return measured


def test_write_result_in_column_order(monkeypatch, tmp_path):
    measured = fake_bench(monkeypatch, FIGURES)
    cace.write_result("bitcell", tmp_path, tmp_path / "tb_bitcell_0.data")
    words = (tmp_path / "tb_bitcell_0.data").read_text().split()
    assert measured == [tmp_path]
    assert [float(word) for word in words] == pytest.approx(SI, rel=1e-9)


@pytest.mark.parametrize("figure, value", [
    ("sinm_ua", None), ("wti_ua", math.nan), ("read_snm_mv", math.inf)])
def test_write_result_refuses_a_missing_or_bad_figure(monkeypatch, tmp_path, figure, value):
    figures = {name: number for name, number in FIGURES.items() if name != figure}
    if value is not None:
        figures[figure] = value
    fake_bench(monkeypatch, figures)
    with pytest.raises(CaceError):
        cace.write_result("bitcell", tmp_path, tmp_path / "out.data")
    assert not (tmp_path / "out.data").exists()


def test_write_result_refuses_an_unknown_bench(tmp_path):
    with pytest.raises(CaceError):
        cace.write_result("array", tmp_path, tmp_path / "out.data")


def test_written_result_reads_back(monkeypatch, tmp_path):
    fake_bench(monkeypatch, FIGURES)
    folder = tmp_path / "read_snm" / "run_0" / "run_3"
    folder.mkdir(parents=True)
    (folder / "conditions.yaml").write_text(yaml.safe_dump(CONDITIONS))
    cace.write_result("bitcell", tmp_path, folder / "tb_bitcell_0.data")
    sets = cace.read_parameter(tmp_path / "read_snm", "bitcell")
    figures = sets[(("corner", "tt_1v80_27"), ("mismatch", "1"))]
    assert {figure: values[0] for figure, values in figures.items()} == pytest.approx(FIGURES)

# -----------------------------------------------------------------------------
# Template
# -----------------------------------------------------------------------------

PLACEHOLDERS = ["CACE\\{root\\}", "CACE\\{corner\\}", "CACE\\{mismatch\\}", "CACE[10000 + CACE\\{iterations\\}]",
                "CACE\\{DUT_path\\}", "CACE\\{simpath\\}", "CACE\\{filename\\}", "CACE\\{N\\}"]


def test_template_appends_one_code_block(tmp_path):
    source = (CASES / "tb_small.sch").read_text()
    target = tmp_path / "templates" / "tb_bitcell.sch"
    cace.template(CASES / "tb_small.sch", target, "bitcell")
    text = target.read_text()
    assert text.startswith(source)
    added = text[len(source):]
    assert added.startswith("C {devices/code_shown.sym}")
    assert added.count("C {") == 1
    assert "name=cace_parameters" in added
    assert all(placeholder in added for placeholder in PLACEHOLDERS)
    assert "python3 -m padra.cace result bitcell " in added


@pytest.mark.parametrize("bench", ["bitcell", "sense"])
def test_template_of_the_project_benches(tmp_path, bench):
    cace.template(ROOT / "xschem" / f"tb_{bench}.sch", tmp_path / f"tb_{bench}.sch", bench)
    assert f"padra.cace result {bench} " in (tmp_path / f"tb_{bench}.sch").read_text()


def test_template_refuses_a_missing_schematic(tmp_path):
    with pytest.raises(CaceError):
        cace.template(tmp_path / "tb_bitcell.sch", tmp_path / "out.sch", "bitcell")


def test_template_refuses_a_template(tmp_path):
    cace.template(CASES / "tb_small.sch", tmp_path / "once.sch", "bitcell")
    with pytest.raises(CaceError):
        cace.template(tmp_path / "once.sch", tmp_path / "twice.sch", "bitcell")
    assert not (tmp_path / "twice.sch").exists()


def test_template_refuses_a_schematic_without_code_block(tmp_path):
    with pytest.raises(CaceError):
        cace.template(CASES / "tb_no_code.sch", tmp_path / "out.sch", "bitcell")
    assert not (tmp_path / "out.sch").exists()


def test_template_refuses_an_unknown_bench(tmp_path):
    with pytest.raises(CaceError):
        cace.template(CASES / "tb_small.sch", tmp_path / "out.sch", "array")
    assert not (tmp_path / "out.sch").exists()

# -----------------------------------------------------------------------------
# Corner files
# -----------------------------------------------------------------------------

def test_corner_files_without_and_with_mismatch(tmp_path):
    written = cace.corner_files(ROOT / "cace" / "sram_cell.yaml", tmp_path)
    assert len(written) == 16
    assert tmp_path / "tt_1v80_27_mismatch_0.spice" in written
    assert tmp_path / "fs_1v62_m40_mismatch_1.spice" in written
    assert all(path.read_text().startswith("* ") for path in written)

# -----------------------------------------------------------------------------
# Results of a run
# -----------------------------------------------------------------------------

def test_read_parameter_groups_by_corner_and_mismatch(tmp_path):
    parameter = tmp_path / "read_snm"
    scaled = [2 * value for value in SI]
    simulation(parameter / "run_0" / "run_1")
    simulation(parameter / "run_0" / "run_2", values=scaled)
    simulation(parameter / "run_1" / "run_1", {**CONDITIONS, "corner": "ss_1v62_125"})
    simulation(parameter / "run_2" / "run_1", {**CONDITIONS, "mismatch": 0})
    sets = cace.read_parameter(parameter, "bitcell")
    assert set(sets) == {(("corner", "tt_1v80_27"), ("mismatch", "1")),
                         (("corner", "ss_1v62_125"), ("mismatch", "1")),
                         (("corner", "tt_1v80_27"), ("mismatch", "0"))}
    typical = sets[(("corner", "tt_1v80_27"), ("mismatch", "1"))]
    assert list(typical) == cace.COLUMNS["bitcell"]
    assert sorted(typical["read_snm_mv"]) == pytest.approx([359.47, 718.94])
    assert sorted(typical["sinm_ua"]) == pytest.approx([29.58, 59.16])
    assert sets[(("corner", "ss_1v62_125"), ("mismatch", "1"))]["wti_ua"] == pytest.approx([20.76])


def test_read_parameter_refuses_a_missing_folder(tmp_path):
    with pytest.raises(CaceError):
        cace.read_parameter(tmp_path / "read_snm", "bitcell")


def test_read_parameter_refuses_a_folder_without_simulation(tmp_path):
    (tmp_path / "read_snm" / "run_0").mkdir(parents=True)
    with pytest.raises(CaceError):
        cace.read_parameter(tmp_path / "read_snm", "bitcell")


def garble(folder):
    (folder / "conditions.yaml").write_text("corner: [tt_1v80_27\n")


def list_conditions(folder):
    (folder / "conditions.yaml").write_text("- tt_1v80_27\n- 1\n")


def drop_result(folder):
    (folder / "tb_bitcell_0.data").unlink()


def add_result(folder):
    (folder / "tb_bitcell_1.data").write_text((folder / "tb_bitcell_0.data").read_text())


def short_result(folder):
    (folder / "tb_bitcell_0.data").write_text(" ".join(f"{value:.9e}" for value in SI[:-1]) + "\n")


def unparsed_result(folder):
    (folder / "tb_bitcell_0.data").write_text(" ".join(["3.59e-01"] * 6 + ["abc"]) + "\n")


def infinite_result(folder):
    (folder / "tb_bitcell_0.data").write_text(" ".join(["3.59e-01"] * 6 + ["nan"]) + "\n")


@pytest.mark.parametrize("spoil", [garble, list_conditions, drop_result, add_result, short_result,
                                   unparsed_result, infinite_result])
def test_read_parameter_refuses_a_bad_simulation(tmp_path, spoil):
    simulation(tmp_path / "read_snm" / "run_0" / "run_1")
    spoil(simulation(tmp_path / "read_snm" / "run_0" / "run_2"))
    with pytest.raises(CaceError):
        cace.read_parameter(tmp_path / "read_snm", "bitcell")


def test_latest_run_by_name(tmp_path):
    for name in ("RUN_2026-12-24_07-04-46", "RUN_2026-12-24_07-02-12", "RUN_2025-01-01_00-00-00"):
        (tmp_path / name).mkdir()
    (tmp_path / "other").mkdir()
    assert cace.latest_run(tmp_path) == tmp_path / "RUN_2026-12-24_07-04-46"


@pytest.mark.parametrize("make", [lambda folder: None, lambda folder: (folder / "other").mkdir(parents=True)],
                         ids=["no folder", "no run"])
def test_latest_run_refuses_no_run(tmp_path, make):
    make(tmp_path / "runs")
    with pytest.raises(CaceError):
        cace.latest_run(tmp_path / "runs")

# -----------------------------------------------------------------------------
# Statistic script
# -----------------------------------------------------------------------------

def statistic():
    location = importlib.util.spec_from_file_location("statistic", ROOT / "cace" / "scripts" / "statistic.py")
    module = importlib.util.module_from_spec(location)
    location.loader.exec_module(module)
    return module


def test_statistic_gives_mean_and_3_sample_sigma():
    # mean 2.5, sample sigma sqrt(5/3) = 1.2909944
    bounds = statistic().postprocess({"read_snm": [1.0, 2.0, 3.0, 4.0]}, {})
    assert list(bounds) == ["read_snm_3sigma"]
    assert bounds["read_snm_3sigma"] == pytest.approx([2.5 - 3 * 1.2909944487, 2.5 + 3 * 1.2909944487])
    assert bounds["read_snm_3sigma"] == pytest.approx([-1.3729833462, 6.3729833462])


def test_statistic_skips_its_own_results():
    results = {"offset": [1.0, 3.0], "offset_3sigma": [0.0, 4.0]}
    assert list(statistic().postprocess(results, {})) == ["offset_3sigma"]
    assert statistic().postprocess(results, {})["offset_3sigma"][0] == pytest.approx(2 - 3 * math.sqrt(2))
