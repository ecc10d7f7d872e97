# =============================================================================
# test_engine_sense.py : known delvto imbalance through the engine
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from padra import engine, spec
from test_sense_second_methods import BENCH, CELL, IMBALANCE, delvto_lines, input_fingers, offset, require, run_bench

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "sram.limits.toml"

# The offset is read to 0.25 mV either side on both paths
PATH_SLACK = 0.0010
DELVTO_TOLERANCE = 0.10


def engine_offset(tmp_path, monkeypatch, shifted):
    """Offset in volts of one engine sample whose draws are IMBALANCE on the shifted fingers, else 0."""
    netlist = require(CELL).read_text()
    devices = engine.cell_devices(netlist, "sense_amp")
    fixed = np.array([IMBALANCE if device.path in shifted else 0.0 for device in devices])
    monkeypatch.setattr(engine, "draws", lambda sigmas, seed, corner, sample: fixed)

    corner = [corner for corner in spec.read_corners(LIMITS) if corner.name == "tt_1v80_27"]
    batch = engine.Batch(engine.read_bench(require(BENCH), "sense"), "sense_amp", netlist, corner, 1,
                         tmp_path / "run", workers=1, keep=True)
    engine.run_batch(batch)
    return offset(batch.jobs()[0].folder / engine.sample_folder(0))


@pytest.fixture(scope="module")
def changes(tmp_path_factory):
    monkeypatch = pytest.MonkeyPatch()
    try:
        fingers = input_fingers("BL")
        shifted = {f"xdut.{name.lower()}" for name in fingers}
        through_engine = (engine_offset(tmp_path_factory.mktemp("shifted"), monkeypatch, shifted)
                          - engine_offset(tmp_path_factory.mktemp("plain"), monkeypatch, set()))
    finally:
        monkeypatch.undo()
    through_deck = (offset(run_bench(tmp_path_factory.mktemp("deck_shifted"), "tt",
                                     control=delvto_lines(fingers, IMBALANCE)))
                    - offset(run_bench(tmp_path_factory.mktemp("deck_plain"), "tt")))
    print(f"\ndelvto {1000 * IMBALANCE:.0f} mV on the BL input: offset change {1000 * through_engine:+.2f} mV "
          f"through the engine, {1000 * through_deck:+.2f} mV through the bench deck")
    return through_engine, through_deck


def test_engine_alter_matches_the_bench_deck(changes):
    through_engine, through_deck = changes
    assert through_engine > 0
    assert through_engine == pytest.approx(through_deck, abs=PATH_SLACK)
    assert 0.5 < through_engine / IMBALANCE < 2.0


# With the hand-sized amplifier this was a listed miss (about 23 mV, 15 % over);
# the sized amplifier's input pair gives 21 mV through either path
def test_engine_imbalance_within_ten_percent(changes):
    assert changes[0] == pytest.approx(IMBALANCE, rel=DELVTO_TOLERANCE)
