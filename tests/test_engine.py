# =============================================================================
# test_engine.py : batch Monte Carlo engine and its deck
# =============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from padra import engine, kit, spec
from padra.engine import EngineError
from spice_run import require

ROOT    = Path(__file__).resolve().parents[1]
LIMITS  = ROOT / "signoff" / "sram.limits.toml"
BITCELL = ROOT / "build" / "benches" / "bitcell.spice"
CELL    = ROOT / "build" / "netlist" / "sram_cell.spice"

SCHEMATIC = """** sch_path: sram_cell.sch
.subckt sram_cell BL BLB WL VDD VSS
*.PININFO BL:B BLB:B WL:I VDD:B VSS:B
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.30 W=0.42 nf=1 m=1
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15
+ W=0.70 nf=1 m=1
.ends
"""

EXTRACTED = """* sram_cell, extracted by Magic
.subckt sram_cell BL BLB WL VDD VSS
X0 qb q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.10325 pd=1.025 as=0.098 ps=0.98 w=0.7 l=0.15
X3 qb q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.3
Cw0 BL BLB 6.365e-17
.ends sram_cell
"""


def tt_corner():
    return spec.read_corners(LIMITS)[0]

# -----------------------------------------------------------------------------
# Cell devices
# -----------------------------------------------------------------------------

def test_schematic_devices_with_continuation():
    devices = engine.cell_devices(SCHEMATIC, "sram_cell")
    assert devices == [engine.Device("xdut.xpu1", "pfet_01v8", 0.42, 0.30),
                       engine.Device("xdut.xpd1", "nfet_01v8", 0.70, 0.15)]
    assert devices[1].parameter == "@m.xdut.xpd1.msky130_fd_pr__nfet_01v8[delvto]"


def test_extracted_devices_skip_capacitors():
    devices = engine.cell_devices(EXTRACTED, "sram_cell")
    assert [(device.path, device.kind) for device in devices] == [("xdut.x0", "nfet_01v8"), ("xdut.x3", "pfet_01v8")]


@pytest.mark.parametrize("text, message", [
    (SCHEMATIC.replace("nf=1 m=1\n.ends", "nf=2 m=1\n.ends"), "instance of its own"),
    (SCHEMATIC.replace("W=0.42 nf=1 m=1", "W=0.42 nf=1 m=2"), "instance of its own"),
    (SCHEMATIC.replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_g5v0d10v5"), "not a 1.8 V fet"),
    (SCHEMATIC.replace("W=0.42", "W=0.4x2"), "unparsed"),
    (SCHEMATIC.replace("L=0.30 ", ""), "unparsed"),
    (SCHEMATIC.replace(".subckt sram_cell", ".subckt other_cell"), "no subckt"),
    (".subckt sram_cell A B\nC1 A B 1f\n.ends\n", "no 1.8 V fets"),
])
def test_bad_cell_fails(text, message):
    with pytest.raises(EngineError, match=message):
        engine.cell_devices(text, "sram_cell")

# -----------------------------------------------------------------------------
# Bench deck
# -----------------------------------------------------------------------------

def bench_file(tmp_path, text):
    path = tmp_path / "bitcell.spice"
    path.write_text(text)
    return path


def test_bench_split():
    bench = engine.read_bench(require(BITCELL))
    assert bench.name == "bitcell"
    assert any(line.startswith("xdut ") for line in bench.circuit)
    assert any(line.startswith("dc vq") for line in bench.control)
    assert not any("num_threads" in line for line in bench.control)


@pytest.mark.parametrize("text, message", [
    ("* t\nV1 a 0 1\n.control\nop\nquit\n.endc\n.end\n", "end or void"),
    ("* t\n.include models.spice\nV1 a 0 1\n.control\nop\n.endc\n.end\n", "its own models"),
    ("* t\nV1 a 0 1\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n", "more than one"),
    ("* t\nV1 a 0 1\n.control\nop\n.end\n", "without .endc"),
])
def test_bad_bench_fails(tmp_path, text, message):
    with pytest.raises(EngineError, match=message):
        engine.read_bench(bench_file(tmp_path, text))


def test_missing_bench_and_unknown_measure(tmp_path):
    with pytest.raises(EngineError, match="missing"):
        engine.read_bench(tmp_path / "bitcell.spice")
    with pytest.raises(EngineError, match="no measurement"):
        engine.read_bench(require(BITCELL), "nokit")

# -----------------------------------------------------------------------------
# Draws
# -----------------------------------------------------------------------------

def test_draws_fixed_by_seed_corner_and_sample():
    sigmas = np.array([0.05, 0.02])
    first = engine.draws(sigmas, 10001, "tt_1v80_27", 7)
    assert np.array_equal(first, engine.draws(sigmas, 10001, "tt_1v80_27", 7))
    for other in (engine.draws(sigmas, 10002, "tt_1v80_27", 7), engine.draws(sigmas, 10001, "ss_1v62_125", 7),
                  engine.draws(sigmas, 10001, "tt_1v80_27", 8)):
        assert not np.allclose(first, other)


def test_draws_follow_each_device_sigma():
    sigmas = np.array([0.055, 0.023])
    values = np.array([engine.draws(sigmas, 10001, "tt_1v80_27", sample) for sample in range(4000)])
    assert values.std(axis=0, ddof=1) == pytest.approx(sigmas, rel=0.05)
    assert abs(np.corrcoef(values.T)[0, 1]) < 3 / np.sqrt(4000)
    lag = np.corrcoef(values[:-1, 0], values[1:, 0])[0, 1]
    assert abs(lag) < 3 / np.sqrt(4000)


def test_sigma_per_finger_width():
    laws = {kind: kit.mismatch_law(kind) for kind in kit.DEVICES}
    devices = [engine.Device("xdut.x1", "nfet_01v8", 0.5, 0.15), engine.Device("xdut.x2", "nfet_01v8", 2.0, 0.15)]
    narrow, wide = engine.sigmas(devices, laws)
    assert narrow == pytest.approx(laws["nfet_01v8"].sigma(0.5, 0.15))
    assert narrow > 2 * wide

# -----------------------------------------------------------------------------
# Worker deck
# -----------------------------------------------------------------------------

def small_job(tmp_path, samples=range(3, 5)):
    bench = engine.read_bench(require(BITCELL))
    devices = engine.cell_devices(SCHEMATIC, "sram_cell")
    return engine.Job(bench, "sram_cell", SCHEMATIC, devices, tt_corner(), samples, tmp_path, 10001)


def test_deck_sets_nominal_plus_draw_and_never_resets(tmp_path):
    job = small_job(tmp_path)
    deck = engine.worker_deck(job, "* header\n")
    lines = deck.splitlines()
    assert not any(line.strip().split()[:1] == ["reset"] for line in lines if line.strip())
    assert lines.index("let nominal_0 = @m.xdut.xpu1.msky130_fd_pr__pfet_01v8[delvto]") < \
        min(number for number, line in enumerate(lines) if line.startswith("alter @m."))

    sigmas = engine.sigmas(job.devices)
    alters = [line for line in lines if line.startswith("alter @m.")]
    assert len(alters) == 3 * len(job.devices)
    for line, draw in zip(alters, engine.draws(sigmas, 10001, "tt_1v80_27", 3)):
        left, right = line.split(" = ")
        name, plus, value = right.split()
        assert (name, plus) == (f"nominal_{alters.index(line)}", "+")
        assert float(value) == pytest.approx(draw, rel=1e-8)
    assert lines.count('echo "repeat 3" >> progress.txt') == 1

# -----------------------------------------------------------------------------
# Worker results
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("0 -0.1\n1 -0.1\n", None),
    ("0 -0.1\n", "1 values for 2 devices"),
    ("0 -0.1\n1 abc\n", "unparsed"),
    ("0 -0.1\n0 -0.1\n", "bad entry"),
    ("0 -0.1\n2 -0.1\n", "bad entry"),
    ("0 -0.1\n1 nan\n", "bad entry"),
])
def test_read_values(tmp_path, text, message):
    job = small_job(tmp_path)
    path = tmp_path / "nominal.txt"
    path.write_text(text)
    if message is None:
        assert list(engine.read_values(path, 2, job)) == [-0.1, -0.1]
    else:
        with pytest.raises(EngineError, match=message):
            engine.read_values(path, 2, job)


def test_missing_values_and_garbled_progress(tmp_path):
    job = small_job(tmp_path)
    with pytest.raises(EngineError, match="missing"):
        engine.read_values(tmp_path / "nominal.txt", 2, job)
    (tmp_path / "progress.txt").write_text("done 3\nfinished 4\n")
    with pytest.raises(EngineError, match="unparsed"):
        engine.finished_samples(job)


@pytest.mark.parametrize("first, again, fails", [
    ({"read_snm_mv": 150.0}, {"read_snm_mv": 150.0001}, False),
    ({"read_snm_mv": 150.0}, {"read_snm_mv": 150.2}, True),
    ({"read_snm_mv": 150.2}, {"read_snm_mv": 150.0}, True),
    ({"read_snm_mv": 150.0}, {}, True),
])
def test_repeat_check(tmp_path, first, again, fails):
    job = small_job(tmp_path)
    if fails:
        with pytest.raises(EngineError, match="leaves state behind"):
            engine.check_repeat(job, first, again)
    else:
        engine.check_repeat(job, first, again)

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def bitcell_batch(tmp_path, bench_path=BITCELL, samples=3):
    bench = engine.read_bench(require(bench_path), "bitcell")
    return engine.Batch(bench, "sram_cell", require(CELL).read_text(), [tt_corner()], samples,
                        tmp_path / "run", workers=1, chunk=samples, keep=True)


def test_draws_survive_the_whole_bench(tmp_path):
    batch = bitcell_batch(tmp_path)
    result = engine.run_batch(batch)
    job = batch.jobs()[0]
    nominal = engine.read_values(job.folder / "nominal.txt", len(job.devices), job)
    sigmas = engine.sigmas(job.devices)
    for sample in range(3):
        applied = engine.read_values(job.folder / engine.sample_folder(sample) / "delvto.txt", len(job.devices), job)
        assert applied == pytest.approx(nominal + engine.draws(sigmas, 10001, "tt_1v80_27", sample), abs=1e-5)
    figures = [found["read_snm_mv"] for found in result.figures["tt_1v80_27"]]
    assert len(set(figures)) == 3


def test_reset_in_the_deck_is_caught(tmp_path, monkeypatch):
    """A reset after the alters restores the parsed delvto; the read-back must catch it."""
    plain = engine.worker_deck

    def with_reset(job, header):
        return plain(job, header).replace("\n* hold butterfly", "\nreset\n* hold butterfly")

    monkeypatch.setattr(engine, "worker_deck", with_reset)
    with pytest.raises(EngineError, match="not nominal plus draw"):
        engine.run_batch(bitcell_batch(tmp_path, samples=1))


def test_bench_that_leaves_state_is_caught(tmp_path):
    text = require(BITCELL).read_text()
    # The hold sweep's own settings come first; the read section sets its own
    restore = "alter rq  = 1e-3\nalter rqb = 1e12\ndc vq"
    assert text.index(restore) < text.index("* read butterfly")
    path = tmp_path / "bitcell.spice"
    path.write_text(text.replace(restore, "dc vq", 1))
    with pytest.raises(EngineError, match="leaves state behind"):
        engine.run_batch(bitcell_batch(tmp_path, path, samples=2))


def test_missing_sample_folder_stays_inside_the_worker(tmp_path, monkeypatch):
    """ngspice goes on after a failed cd; no later sample may write outside the worker's folder."""
    plain = engine.worker_deck
    monkeypatch.setattr(engine, "worker_deck", lambda job, header: re.sub(
        r"^(cd [^\n]*)sample_00000", r"\1sample_missing", plain(job, header), count=1, flags=re.M))
    batch = bitcell_batch(tmp_path, samples=3)
    with pytest.raises(EngineError, match=r"sample_00000/delvto\.txt: missing"):
        engine.run_batch(batch)
    home = batch.jobs()[0].folder
    outside = [path for path in tmp_path.rglob("*") if path.is_file() and home not in path.parents]
    assert outside == []


def test_worker_folder_with_a_double_quote_fails(tmp_path):
    """A quote would end ngspice's cd argument early and could send the samples elsewhere."""
    batch = bitcell_batch(tmp_path / 'quote"d', samples=1)
    with pytest.raises(EngineError, match="double quote"):
        engine.run_batch(batch)
    assert not (batch.jobs()[0].folder / "ngspice.log").exists()


def test_ngspice_error_names_deck_and_log(tmp_path, monkeypatch):
    plain = engine.worker_deck
    monkeypatch.setattr(engine, "worker_deck",
                        lambda job, header: plain(job, header).replace("dc vq ", "dc vnokit ", 1))
    with pytest.raises(EngineError, match=r"engine\.spice.*ngspice\.log|ngspice\.log.*engine\.spice"):
        engine.run_batch(bitcell_batch(tmp_path, samples=1))
