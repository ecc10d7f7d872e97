# =============================================================================
# aged_read.py : read SNM with the pull-ups aged by NBTI
# =============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from padra import aging, engine, measure

# Each case ages the named pull-ups; the cell may sit in one state for the
# whole stress, so one aged side alone can be worse than both.
CASES = (("xpu1", ("XPU1",)), ("xpu2", ("XPU2",)), ("both", ("XPU1", "XPU2")))

# Gate and drain nets of each pull-up
PULL_UPS = {"XPU1": ("qb", "q"), "XPU2": ("q", "qb")}

BENCH = Path("build") / "benches" / "bitcell.spice"


class AgedReadError(Exception):
    pass

# -----------------------------------------------------------------------------
# Pull-ups of the netlist
# -----------------------------------------------------------------------------

def pull_ups(text, cell="sram_cell", source="netlist"):
    """{XPU1: instance path, XPU2: instance path}, found by gate and drain nets."""
    found, pfets = {}, 0
    inside = False
    for line in engine.joined_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if key == ".ends" or not inside or not key.startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5 or nodes[4] != "sky130_fd_pr__pfet_01v8":
            continue
        pfets += 1
        drain, gate, source_net = (node.lower() for node in nodes[:3])
        for role, (want_gate, want_drain) in PULL_UPS.items():
            if gate == want_gate and want_drain in (drain, source_net):
                if role in found:
                    raise AgedReadError(f"{source}: two pfets with gate {gate.upper()} on {want_drain.upper()}")
                found[role] = f"{engine.DUT}.{words[0].lower()}"
    if pfets != 2 or set(found) != set(PULL_UPS):
        raise AgedReadError(f"{source}: {pfets} pfets in {cell}, pull-ups found {sorted(found)}; "
                            "two are needed, with gates on QB and Q")
    return found

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def read_lines(bench):
    """The bit-cell bench's read butterfly lines, from its comment to the write test."""
    control = list(bench.control)
    starts = [i for i, line in enumerate(control) if line.strip().startswith("* read butterfly")]
    ends = [i for i, line in enumerate(control) if line.strip().startswith("* write trip")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise AgedReadError(f"{bench.source}: no single '* read butterfly' section before '* write trip'")
    lines = control[starts[0]:ends[0]]
    if sum(line.strip().startswith("wrdata read_") for line in lines) != 2:
        raise AgedReadError(f"{bench.source}: the read butterfly does not write read_q and read_qb")
    return [line for line in lines if line.strip()]


def case_lines(bench, devices, shifts, prefix=""):
    """Control lines that measure the read butterfly once for each aging case.

    Each pull-up's delvto is read back once, every case alters it to that
    value plus the case's change, and the last line restores it; nothing
    resets. prefix starts the name of every file the cases write and every
    line of applied.txt, so that one deck can hold the cases of several
    stress times.
    """
    parameter = {role: f"@m.{path}.msky130_fd_pr__pfet_01v8[delvto]" for role, path in devices.items()}
    lines = ["let vmax  = vdd_cs + 0.05", "let vstep = 0.002"]
    for role in PULL_UPS:
        lines.append(f"let fresh_{role.lower()} = {parameter[role]}")
    for case, aged in CASES:
        lines.append(f"* case {case}")
        for role in PULL_UPS:
            change = aging.pfet_delvto(shifts[role]) if role in aged else 0.0
            lines.append(f"alter {parameter[role]} = fresh_{role.lower()} + {change:.9e}")
        lines += [line.replace("wrdata read_", f"wrdata {prefix}{case}_read_") for line in read_lines(bench)]
        for role in PULL_UPS:
            lines += [f"let applied = {parameter[role]} - fresh_{role.lower()}",
                      f'echo "{prefix}{case} {role} $&applied" >> applied.txt']
    return lines + [f"alter {parameter[role]} = fresh_{role.lower()}" for role in PULL_UPS]


def deck(header, netlist, bench, devices, shifts):
    """Deck of the aging cases on the sign-off's header and netlist."""
    return "\n".join(["* aged read bench", f".include {header}", f".include {netlist}", *bench.circuit,
                      ".control", "set num_threads=1", *case_lines(bench, devices, shifts), ".endc", ".end", ""])


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def read_changes(path):
    """{(case, role): delvto change} of the lines 'case role value' of an applied.txt."""
    if not path.is_file():
        raise AgedReadError(f"{path}: missing")
    seen = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            case, role, value = words[0], words[1], float(words[2])
            if len(words) != 3 or role not in PULL_UPS:
                raise ValueError
        except (ValueError, IndexError):
            raise AgedReadError(f"{path}:{number}: unparsed line {line!r}")
        if not math.isfinite(value) or (case, role) in seen:
            raise AgedReadError(f"{path}:{number}: bad entry {line!r}")
        seen[(case, role)] = value
    return seen


def check_applied(folder, shifts):
    """Each case's delvto change read back from the deck must be the one written."""
    path = folder / "applied.txt"
    seen = read_changes(path)
    for case, aged in CASES:
        for role in PULL_UPS:
            expected = aging.pfet_delvto(shifts[role]) if role in aged else 0.0
            found = seen.get((case, role))
            if found is None or abs(found - expected) > 1e-6 + 1e-4 * abs(expected):
                raise AgedReadError(f"{path}: case {case} {role} applied {found}, not {expected:.6g}")


def figures(folder):
    """The bench's figure, as the engine measures a sample."""
    return {"read_snm_mv": lowest_snm(folder)[0]}


def lowest_snm(folder, prefix=""):
    """Lowest read SNM in mV over the three cases, and each case's."""
    figures = {}
    for case, _ in CASES:
        q_forced = measure.read_columns(folder / f"{prefix}{case}_read_q.txt", 1)
        qb_forced = measure.read_columns(folder / f"{prefix}{case}_read_qb.txt", 1)
        figures[case] = 1000 * measure.butterfly_snm(q_forced, qb_forced)[0]
    return min(figures.values()), figures


def run(folder, header, netlist, bench_path, model, time, seed):
    folder = Path(folder)
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise AgedReadError(f"{netlist}: netlist missing")
    devices = pull_ups(text, source=str(netlist))
    shifts = {role: aging.shift(model, time, seed, role, 0) for role in PULL_UPS}
    bench = engine.read_bench(bench_path, "bitcell")
    job = engine.Job(bench, "sram_cell", text, [], None, range(1), folder, seed)
    folder.mkdir(parents=True, exist_ok=True)
    job.deck.write_text(deck(header, netlist, bench, devices, shifts))
    engine.run_ngspice(job, engine.TIMEOUT_BASE, 0.05, "ngspice")
    check_applied(folder, shifts)
    return lowest_snm(folder) + (shifts,)

# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padra.aged_read",
                                     description="read SNM of the sign-off's cell with aged pull-ups")
    parser.add_argument("--model", default=str(aging.DEFAULT_MODEL))
    parser.add_argument("--time", type=float, help="stress time in s (default the model's reference time)")
    parser.add_argument("--bench", default=str(BENCH))
    arguments = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise AgedReadError(f"{', '.join(missing)} not set; signoff runs this bench")
        model = aging.read_model(arguments.model)
        time = arguments.time if arguments.time is not None else model.reference_time_s
        lowest, cases, shifts = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                    os.environ["SIGNOFF_NETLIST"], arguments.bench, model, time,
                                    int(os.environ["SIGNOFF_SEED"]))
    except (AgedReadError, aging.AgingError, engine.EngineError, measure.MeasureError, ValueError) as error:
        print(f"padra.aged_read: {error}", file=sys.stderr)
        return 1
    for role, value in shifts.items():
        print(f"* {role} shift {1000 * value:.2f} mV")
    for case, value in cases.items():
        print(f"* case {case}: read SNM {value:.3f} mV")
    print(f"read_snm_mv = {lowest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
