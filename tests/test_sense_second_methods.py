# =============================================================================
# test_sense_second_methods.py : sense bench against imbalances and C/gm
# =============================================================================

import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from padra import measure
from spice_run import run_deck

ROOT     = Path(__file__).resolve().parents[1]
CELL     = ROOT / "build" / "netlist" / "sense_amp.spice"
BENCH    = ROOT / "build" / "benches" / "sense.spice"
MODELS   = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
            / "libs.tech" / "combined" / "sky130.lib.spice")
INSTANCE = "xdut bl blb sae out outb vdd vss sense_amp"
ANCHOR   = "set num_threads=1\n"
CORNERS  = {"tt": (1.80, 27), "ss": (1.62, 125)}

IMBALANCE  = 0.020
SHIFT_SLACK = 0.0006

# The offset is read to 0.25 mV either side, so a gate shift of 20 mV
# must reappear within 0.6 mV; a delvto imbalance within 10 %.
DELVTO_TOLERANCE = 0.10

# The hand estimate leaves out the SAE edge and the kickback of the latch
# nodes above vdd, so it reads short; 35 % still catches a factor of 2.
HAND_TOLERANCE = 0.35
TAU_TOLERANCE  = 0.25

LOAD = 5e-15
FREQUENCY = 2e8


def require(path):
    if not path.is_file():
        pytest.fail(f"{path} missing: run make netlists benches")
    return path


def header(title, corner, cell_text=None):
    vdd, temp = CORNERS[corner]
    cell = cell_text if cell_text is not None else require(CELL).read_text()
    return [f"* {title}, {corner} {vdd} V {temp} C",
            f".lib {require(MODELS)} {corner}",
            f".param vdd={vdd}",
            f".temp {temp}",
            cell]

# -----------------------------------------------------------------------------
# Cell netlist
# -----------------------------------------------------------------------------

def cell_devices(text):
    """Device lines of sense_amp as (name, [d, g, s, b], model, parameters)."""
    devices, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and words[1] == "sense_amp":
            inside = True
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            devices.append((words[0], words[1:5], words[5], " ".join(words[6:])))
    if not devices:
        pytest.fail(f"{CELL}: no sense_amp subckt with devices")
    return devices


def input_fingers(side):
    """Instance names of the fingers whose gate is BL (side "BL") or BLB."""
    names = [name for name, nodes, _, _ in cell_devices(require(CELL).read_text()) if nodes[1] == side]
    if len(names) < 1:
        pytest.fail(f"{CELL}: no device with gate {side}")
    return names


def gate_shifted_cell(side, shift):
    """sense_amp with the gates on side fed through a source of shift volts below it."""
    lines = []
    for line in require(CELL).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 5 and words[2] == side:
            words[2] = "SHIFTED"
            line = " ".join(words)
        elif words and words[0].lower() == ".ends":
            lines.append(f"Vshift {side} SHIFTED {shift}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def delvto_lines(names, delta):
    """Control lines that add delta to each named nfet's delvto, from its own value."""
    lines = []
    for name in names:
        device = f"@m.xdut.{name.lower()}.msky130_fd_pr__nfet_01v8[delvto]"
        lines += [f"let shifted = {device} + {delta}", f"alter {device} = $&shifted"]
    return "".join(line + "\n" for line in lines)

# -----------------------------------------------------------------------------
# Bench runs
# -----------------------------------------------------------------------------

def run_bench(folder, corner, control="", cell_text=None):
    """The sense bench as sign-off runs it, with control lines put before its analyses."""
    deck = require(BENCH).read_text()
    if INSTANCE not in deck.lower() or ANCHOR not in deck:
        pytest.fail(f"{BENCH}: no instance line '{INSTANCE}' or no '{ANCHOR.strip()}'")
    body = deck.split("\n", 1)[1].replace(ANCHOR, ANCHOR + control, 1)
    run_deck("\n".join(header("sense bench", corner, cell_text) + [body]), folder)
    return folder


def offset(folder):
    return measure.bisect_offset(*measure.read_offset_log(folder / "sense_offset.txt"))


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return {corner: run_bench(tmp_path_factory.mktemp(f"nominal_{corner}"), corner) for corner in CORNERS}

# -----------------------------------------------------------------------------
# Known input imbalance
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("side, sense", [("BL", 1), ("BLB", -1)], ids=["BL gates low", "BLB gates low"])
def test_gate_shift_reappears_as_offset(tmp_path, nominal, side, sense):
    cell = gate_shifted_cell(side, IMBALANCE)
    shifted = offset(run_bench(tmp_path, "tt", cell_text=cell))
    change = shifted - offset(nominal["tt"])
    print(f"\ngate shift {side} {1000 * IMBALANCE:.1f} mV: offset change {1000 * change:+.2f} mV")
    assert change == pytest.approx(sense * IMBALANCE, abs=SHIFT_SLACK)


# With the hand-sized amplifier this was a listed miss (22.5 to 23.0 mV, 13 to
# 15 % over); the sized amplifier gives 20.5 to 21.0 mV (sense_amp datasheet, section 5.4)
@pytest.mark.parametrize("side, sense", [("BL", 1), ("BLB", -1)], ids=["BL device", "BLB device"])
def test_delvto_imbalance_reappears_as_offset(tmp_path, nominal, side, sense):
    shifted = offset(run_bench(tmp_path, "tt", control=delvto_lines(input_fingers(side), IMBALANCE)))
    change = shifted - offset(nominal["tt"])
    assert change * sense > 0
    assert change == pytest.approx(sense * IMBALANCE, rel=DELVTO_TOLERANCE)


@pytest.mark.parametrize("side, sense", [("BL", 1), ("BLB", -1)], ids=["BL device", "BLB device"])
def test_delvto_imbalance_sign_and_factor(tmp_path, nominal, side, sense):
    shifted = offset(run_bench(tmp_path, "tt", control=delvto_lines(input_fingers(side), IMBALANCE)))
    change = shifted - offset(nominal["tt"])
    print(f"\ndelvto {side} device {1000 * IMBALANCE:.1f} mV: offset change {1000 * change:+.2f} mV")
    assert change * sense > 0
    assert 0.5 < abs(change) / IMBALANCE < 2.0

# -----------------------------------------------------------------------------
# Resolution against C/gm
# -----------------------------------------------------------------------------
# One run at ss holds the latch nodes XA and XB on one source and sweeps it,
# with even inputs and with a 1 mV split, then measures the differential and
# common-mode admittance of the latch nodes at the metastable level, and the
# output node's capacitance and pull-up current with the latch nodes low.

def hand_deck(vdd):
    common = vdd - 0.025
    return "\n".join(header("resolution hand estimate", "ss") + [
        INSTANCE,
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vbl bl 0 {common}",
        f"Vblb blb 0 {common}",
        f"Vsae sae 0 {vdd}",
        f"Vout out 0 dc {vdd / 2} ac 0",
        "Vx x 0 0",
        "Vxa x xdut.xa dc 0 ac 0",
        "Vxb x xdut.xb dc 0 ac 0",
        ".control",
        "set num_threads=1",
        f"dc vx {vdd} 0 -0.005",
        "wrdata even.txt i(vxa) v(outb)",
        f"alter vbl dc = {common + 0.0005}",
        f"alter vblb dc = {common - 0.0005}",
        f"dc vx {vdd} 0 -0.005",
        "wrdata split.txt i(vxa) i(vxb)",
        f"alter vbl dc = {common}",
        f"alter vblb dc = {common}",
        ".endc", ".end", ""])


def admittance_lines(level, vdd, xa, xb, out, name):
    return [f"alter vx dc = {level}", f"alter vxa ac = {xa}", f"alter vxb ac = {xb}", f"alter vout ac = {out}",
            f"ac lin 3 {FREQUENCY:g} {3 * FREQUENCY:g}",
            f"let y = i({'vout' if out else 'vxa'})",
            f"wrdata {name}.txt real(y) imag(y)"]


def first_crossing(x, y, level):
    above = y > level
    i = np.nonzero(above[:-1] != above[1:])[0]
    if len(i) == 0:
        pytest.fail("hand estimate: no crossing found")
    i = i[0]
    return x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """Pieces of the hand estimate at ss, 1.62 V, 125 C."""
    vdd = CORNERS["ss"][0]
    folder = tmp_path_factory.mktemp("hand")
    deck = hand_deck(vdd)
    run_deck(deck, folder)
    level, current, outb = measure.read_columns(folder / "even.txt", 2).T
    _, split_a, split_b = measure.read_columns(folder / "split.txt", 2).T
    metastable = first_crossing(level, current, 0.0)
    threshold = first_crossing(level, outb, vdd / 2)

    control = (admittance_lines(metastable, vdd, -0.5, 0.5, 0, "differential")
               + admittance_lines(metastable, vdd, -0.5, -0.5, 0, "common")
               + admittance_lines(0.0, vdd, 0, 0, 1, "output")
               + ["op", "print i(vout)"])
    deck = deck.replace(".endc", "\n".join(control) + "\n.endc")
    log = run_deck(deck, folder)

    def node(name, into_cell, volts):
        _, real, imag = measure.read_columns(folder / f"{name}.txt", 2)[0]
        sign = 1 if into_cell else -1
        return sign * real / volts, sign * imag / volts / (2 * math.pi * FREQUENCY)

    # Vxa runs from x into the latch node, so an ac of -0.5 on it lifts XA by 0.5;
    # Vout runs from OUT to ground and lifts OUT by its own ac
    conductance, capacitance = node("differential", True, 0.5)
    _, common = node("common", True, 0.5)
    _, output = node("output", False, 1.0)
    pull_up = re.search(r"i\(vout\) = (\S+)", log)
    if pull_up is None:
        pytest.fail(f"{folder}: output current not printed")

    upper = level >= metastable
    return {"vdd": vdd, "metastable": metastable, "threshold": threshold,
            "differential_c": capacitance, "differential_g": conductance, "common_c": common,
            "discharge": float(np.mean(current[upper])),
            "transconductance": float(np.mean((split_a - split_b)[upper])) / 0.001,
            "output_c": output + LOAD, "pull_up": abs(float(pull_up.group(1)))}


def hand_estimate(pieces, swing):
    """Resolution time: common-mode fall, regeneration and output edge, in seconds."""
    vdd = pieces["vdd"]
    tau = pieces["differential_c"] / -pieces["differential_g"]
    fall = pieces["common_c"] * (vdd - pieces["metastable"]) / pieces["discharge"]
    start = swing * pieces["transconductance"] * fall / pieces["differential_c"]
    needed = 2 * (pieces["metastable"] - pieces["threshold"])
    edge = pieces["output_c"] * (vdd / 2) / pieces["pull_up"]
    return fall + tau * math.log(needed / start) + edge, tau


def delay(folder, side="bl", expected="out"):
    data = measure.read_columns(folder / f"sense_delay_{side}.txt", 4)
    return measure.resolution_time(data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4], expected)


def test_hand_pieces_are_physical(hand):
    assert hand["differential_g"] < 0, "the latch must regenerate at its metastable level"
    assert 0 < hand["threshold"] < hand["metastable"] < hand["vdd"]
    for key in ("differential_c", "common_c", "discharge", "transconductance", "output_c", "pull_up"):
        assert hand[key] > 0, key


def test_ss_resolution_against_hand_estimate(nominal, hand):
    simulated = delay(nominal["ss"])
    estimate, _ = hand_estimate(hand, 0.050)
    print("\nhand pieces: " + ", ".join(f"{key} {value:.4g}" for key, value in hand.items()))
    print(f"ss resolution: simulated {1e9 * simulated:.3f} ns, hand estimate {1e9 * estimate:.3f} ns")
    assert estimate == pytest.approx(simulated, rel=HAND_TOLERANCE), (
        f"simulated {1e9 * simulated:.3f} ns, hand estimate {1e9 * estimate:.3f} ns")


def test_regeneration_slope_against_c_over_gm(tmp_path, nominal, hand):
    # Ten times less input costs one ln(10) of regeneration
    vdd = CORNERS["ss"][0]
    small = run_bench(tmp_path, "ss", control=f"let vlow = {vdd - 0.005}\n")
    deck = (tmp_path / "deck.spice").read_text()
    if "let vlow = vdd_cs - 0.05" not in deck:
        pytest.fail(f"{BENCH}: no 'let vlow = vdd_cs - 0.05' line to change")
    run_deck(deck.replace("let vlow = vdd_cs - 0.05", "let vlow = vdd_cs - 0.005"), tmp_path)
    slope = (delay(small) - delay(nominal["ss"])) / math.log(10)
    _, tau = hand_estimate(hand, 0.050)
    print(f"\nregeneration: slope {1e12 * slope:.1f} ps, C/gm {1e12 * tau:.1f} ps")
    assert tau == pytest.approx(slope, rel=TAU_TOLERANCE), (
        f"slope {1e12 * slope:.1f} ps against C/gm {1e12 * tau:.1f} ps")
