# =============================================================================
# test_second_methods.py : bit-cell bench against Seevinck and DC write
# =============================================================================

import math
import os
from pathlib import Path

import numpy as np
import pytest

from padra import measure
from spice_run import run_deck

ROOT     = Path(__file__).resolve().parents[1]
CELL     = ROOT / "build" / "netlist" / "sram_cell.spice"
BENCH    = ROOT / "build" / "benches" / "bitcell.spice"
MODELS   = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
            / "libs.tech" / "ngspice" / "sky130.lib.spice")
INSTANCE = "xdut bl blb wl vdd vss sram_cell"

CORNER = "tt"
VDD    = 1.8
TEMP   = 27
MV     = 1e-3

NOISE_STEP  = 0.001
DC_STEP     = 0.001
SLOW_RAMP   = 2e-6
STATES      = ("high", "low")
WORD_LINE   = {"hold": 0.0, "read": VDD}

# Seevinck's figure is the last kept 1 mV step, so it sits up to 1 mV under
# the fold, and the bench samples its butterflies every 2 mV. A stray factor
# of sqrt(2) would be over 100 mV out.
SNM_TOLERANCE = 3 * MV

# The bench's 200 ns ramp falls 9 mV/ns and the flip lags the fold by about a
# nanosecond, so the ramp reads a few mV under the DC figure. The 2 us ramp
# must close most of that gap, which shows the lag is the ramp's.
RAMP_LAG_LIMIT = 10 * MV
SLOW_TOLERANCE = 3 * MV


def require(path):
    if not path.is_file():
        pytest.fail(f"{path} missing: run make netlists benches")
    return path


def header(title):
    return [f"* {title}, {CORNER} {VDD} V {TEMP} C",
            f".lib {require(MODELS)} {CORNER}",
            f".param vdd={VDD}",
            f".temp {TEMP}",
            f".include {require(CELL)}"]

# -----------------------------------------------------------------------------
# Cell netlist
# -----------------------------------------------------------------------------

def cell_subckt(path):
    """Ports and device lines (name, [d, g, s, b], model, parameters) of sram_cell."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and words[1].lower() == "sram_cell":
            ports, inside = [word.lower() for word in words[2:]], True
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            devices.append((words[0], [word.lower() for word in words[1:5]], words[5], " ".join(words[6:])))
    if ports is None or not devices:
        pytest.fail(f"{path}: no sram_cell subckt with devices")
    return ports, devices


def noisy_cell(path):
    """sram_cell with each inverter's gates moved to a node of their own.

    The inverter driving Q takes its input on in_q, the one driving QB on in_qb.
    """
    ports, devices = cell_subckt(path)
    inputs = {"qb": "in_q", "q": "in_qb"}
    lines = [".subckt noisy_cell " + " ".join(ports + ["q", "qb", "in_q", "in_qb"])]
    for name, (drain, gate, source, body), model, parameters in devices:
        lines.append(" ".join([name, drain, inputs.get(gate, gate), source, body, model, parameters]))
    lines.append(".ends")

    for gate, output in (("qb", "q"), ("q", "qb")):
        driving = [name for name, nodes, _, _ in devices if nodes[1] == gate and output in (nodes[0], nodes[2])]
        if len(driving) != 2:
            pytest.fail(f"{path}: expected two devices with gate {gate} driving {output}, found {driving}")
    return ports, lines

# -----------------------------------------------------------------------------
# Bench run
# -----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def bench(tmp_path_factory):
    """The bit-cell bench as sign-off runs it, and its measured figures."""
    deck = require(BENCH).read_text()
    if INSTANCE not in deck.lower():
        pytest.fail(f"{BENCH}: no instance line '{INSTANCE}'")
    folder = tmp_path_factory.mktemp("bench")
    run_deck("\n".join(header("bit-cell bench") + [deck]), folder)
    return measure.bitcell(folder)

# -----------------------------------------------------------------------------
# Second-method run
# -----------------------------------------------------------------------------
# One ngspice start holds four Seevinck copies of the cell (hold and read, each
# stored state), a copy for the DC write sweep and one for a slow write ramp.
# Each Seevinck copy has its own noise source and its own sweep, because a
# flip in one copy makes ngspice restart the operating point of the whole
# circuit, which throws the other copies out of their states.

def second_method_deck():
    ports, subckt = noisy_cell(CELL)
    if ports != ["bl", "blb", "wl", "vdd", "vss"]:
        pytest.fail(f"{CELL}: sram_cell ports {ports}, expected bl blb wl vdd vss")
    lines = header("second methods") + [""] + subckt + ["", f"Vdd vdd 0 {VDD}"]
    nodesets, control = [], ["set num_threads=1"]

    for mode, word_line in WORD_LINE.items():
        lines.append(f"Vword_{mode} word_{mode} 0 {word_line}")
        for state in STATES:
            copy = f"{mode}_{state}"
            high, low = (f"{copy}_q", f"{copy}_qb") if state == "high" else (f"{copy}_qb", f"{copy}_q")

            # Noise raises the input of the inverter driving the high node
            sense = 1 if state == "high" else -1
            lines += [f"Vnoise_{copy} noise_{copy} 0 0",
                      f"X{copy} vdd vdd word_{mode} vdd 0 {copy}_q {copy}_qb {copy}_in_q {copy}_in_qb noisy_cell",
                      f"E{copy}_q {copy}_in_q {copy}_qb noise_{copy} 0 {sense}",
                      f"E{copy}_qb {copy}_in_qb {copy}_q noise_{copy} 0 {-sense}"]
            nodesets += [f"v({high})={VDD}", f"v({low})=0"]
            control += [f"dc vnoise_{copy} 0 {VDD / 2} {NOISE_STEP}",
                        f"wrdata seevinck_{copy}.txt v({copy}_q) v({copy}_qb)"]

    ramp_end = 100e-9 + SLOW_RAMP
    lines += [f"Vbitline_dc bitline_dc 0 {VDD}",
              "Xwrite bitline_dc vdd vdd vdd 0 sram_cell",
              f"Vbitline_slow bitline_slow 0 pwl(0 {VDD} 100n {VDD} {ramp_end:.4g} 0)",
              "Xslow bitline_slow vdd vdd vdd 0 sram_cell",
              ".nodeset " + " ".join(nodesets + [f"v(xwrite.q)={VDD}", "v(xwrite.qb)=0"]),
              f".ic v(xslow.q)={VDD} v(xslow.qb)=0"]
    control += [f"dc vbitline_dc {VDD} 0 {-DC_STEP}",
                "wrdata write_dc.txt v(xwrite.q)",
                f"tran 1n {ramp_end + 100e-9:.4g}",
                "wrdata write_slow.txt v(bitline_slow) v(xslow.q) v(vdd)"]

    return "\n".join(lines + ["", ".control"] + control + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def second_methods(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second_methods")
    run_deck(second_method_deck(), folder)
    return folder


def seevinck_margin(path, state):
    """Largest noise step after which the stored state is still held, in volts."""
    noise, q, qb = measure.read_columns(path, 2).T
    sense = 1 if state == "high" else -1

    # A middle state or a flip both leave |Q - QB| under vdd/4
    kept = sense * (q - qb) > VDD / 4
    if not kept[0]:
        pytest.fail(f"{path}: cell not in its stored state at zero noise")
    if kept.all():
        pytest.fail(f"{path}: state held over the whole sweep to {noise[-1]:.3f} V")
    return float(noise[np.argmin(kept) - 1])


def dc_write_trip(path):
    """BL at which Q first falls through vdd/2 in the DC sweep, in volts."""
    bitline, q = measure.read_columns(path, 1).T
    if q[0] <= VDD / 2:
        pytest.fail(f"{path}: cell does not start with Q high")
    below = np.nonzero(q < VDD / 2)[0]
    if len(below) == 0:
        pytest.fail(f"{path}: Q never falls through vdd/2")
    i = below[0]
    return float(bitline[i - 1] + (VDD / 2 - q[i - 1]) * (bitline[i] - bitline[i - 1]) / (q[i] - q[i - 1]))

# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def test_bench_figures(bench):
    print("\nbench " + ", ".join(f"{name} = {value:.1f}" for name, value in bench.items()))
    margins = {"hold_snm_mv", "read_snm_mv", "write_margin_mv"}
    lobes = {f"{mode}_snm_{side}_mv" for mode in ("hold", "read") for side in ("q", "qb")}
    assert bench.keys() == margins | lobes | {"read_ua", "svnm_mv", "sinm_ua", "wtv_mv", "wti_ua"}
    for name in margins:
        assert math.isfinite(bench[name]) and 0 < bench[name] < 1000 * VDD / 2, f"{name} = {bench[name]}"
    # The N-curve's voltages together span A to C, inside the sweep
    assert 0 < bench["svnm_mv"] + bench["wtv_mv"] < 1000 * VDD
    assert bench["sinm_ua"] > 0 and bench["wti_ua"] > 0


def test_bench_deck_has_no_cell():
    subckts = [line for line in require(BENCH).read_text().splitlines() if line.lower().startswith(".subckt")]
    assert subckts == []

# -----------------------------------------------------------------------------
# Static noise margin
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("mode", list(WORD_LINE))
def test_snm_seevinck(bench, second_methods, mode):
    margins = {state: seevinck_margin(second_methods / f"seevinck_{mode}_{state}.txt", state) for state in STATES}
    seevinck = min(margins.values())
    butterfly = bench[f"{mode}_snm_mv"] * MV
    report = (f"{mode} SNM: butterfly {butterfly / MV:.1f} mV, Seevinck {seevinck / MV:.1f} mV "
              f"(Q high {margins['high'] / MV:.0f}, Q low {margins['low'] / MV:.0f})")
    print("\n" + report)
    assert abs(seevinck - butterfly) <= SNM_TOLERANCE, report

# -----------------------------------------------------------------------------
# Write margin
# -----------------------------------------------------------------------------

def test_write_margin_dc(bench, second_methods):
    dc = dc_write_trip(second_methods / "write_dc.txt")
    time, bitline, q, supply = measure.read_columns(second_methods / "write_slow.txt", 3).T
    slow = measure.write_trip(time, bitline, q, supply)
    ramp = bench["write_margin_mv"] * MV
    report = (f"write margin: DC sweep {dc / MV:.1f} mV, bench 200 ns ramp {ramp / MV:.1f} mV, "
              f"{SLOW_RAMP * 1e6:.0f} us ramp {slow / MV:.1f} mV")
    print("\n" + report)
    assert -DC_STEP <= dc - ramp <= RAMP_LAG_LIMIT, report
    assert abs(dc - slow) <= SLOW_TOLERANCE, report
    assert abs(dc - slow) < abs(dc - ramp), report


def test_write_margin_sense(bench, second_methods):
    dc = dc_write_trip(second_methods / "write_dc.txt")
    ramp = bench["write_margin_mv"] * MV
    for name, value in (("DC sweep", dc), ("bench ramp", ramp)):
        assert 0.1 < value < VDD / 2, f"{name} write margin {value / MV:.1f} mV outside 100 mV to vdd/2"
