# =============================================================================
# engine.py : batch Monte Carlo by delvto, one ngspice per worker
# =============================================================================

import math
import os
import re
import shutil
import subprocess
import threading
import time
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from padra import kit, measure


class EngineError(Exception):
    pass


BENCH_MEASURES = {"bitcell": measure.bitcell, "sense": measure.sense}
DUT = "xdut"

# An alter that read back other than the written value to this tolerance
# means the draw did not reach the device.
READBACK_ABSOLUTE = 2e-6
READBACK_RELATIVE = 1e-4

# The first sample of every worker is run again at its end; a bench that
# leaves a source or switch changed for the next sample gives other figures.
REPEAT_ABSOLUTE = 1e-3
REPEAT_RELATIVE = 1e-3

# Guard against a hung ngspice, not a limit of the run
TIMEOUT_BASE       = 300
TIMEOUT_PER_SAMPLE = 300

POLL = 0.5

# Samples of one worker deck at most, so that the last decks to start end
# about together; each deck costs one model load and one repeat
CHUNK = 100

# The simulator settings of the sign-off's runs, so that both read decks alike
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# -----------------------------------------------------------------------------
# Cell devices
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    path: str
    kind: str
    width: float
    length: float
    nets: tuple = field(default=(), compare=False)

    @property
    def parameter(self):
        return f"@m.{self.path}.msky130_fd_pr__{self.kind}[delvto]"


def joined_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(u?)", text.lower())
    if match is None:
        raise ValueError(text)
    return float(match.group(1))


def cell_devices(text, cell, source="netlist"):
    """The 1.8 V fets of subckt cell, one Device per instance (every finger its own)."""
    devices, inside, found = [], False, False
    for line in joined_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            continue
        if key == ".ends":
            inside = False
            continue
        if not inside or not key.startswith("x"):
            continue

        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = nodes[-1] if nodes else ""
        kind = model[len("sky130_fd_pr__"):] if model.startswith("sky130_fd_pr__") else None
        if kind not in kit.DEVICES or len(nodes) != 5:
            raise EngineError(f"{source}: {cell}: instance {words[0]} of {model!r} is not a 1.8 V fet")
        try:
            width, length = number(parameters["w"]), number(parameters["l"])
            fingers = int(number(parameters.get("nf", "1")))
            multiplier = number(parameters.get("m", parameters.get("mult", "1")))
        except (KeyError, ValueError):
            raise EngineError(f"{source}: {cell}: instance {words[0]}: unparsed w, l, nf or m in {line!r}")
        if fingers != 1 or multiplier != 1:
            raise EngineError(f"{source}: {cell}: instance {words[0]} has nf={fingers} m={multiplier:g}; "
                              "each finger must be an instance of its own to take its own draw")
        nets = tuple(node.lower() for node in nodes[:4])
        devices.append(Device(f"{DUT}.{words[0].lower()}", kind, width, length, nets))
    if not found:
        raise EngineError(f"{source}: no subckt {cell}")
    if not devices:
        raise EngineError(f"{source}: subckt {cell} has no 1.8 V fets")
    return devices

# -----------------------------------------------------------------------------
# Bench deck
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    name: str
    source: str
    circuit: tuple
    control: tuple


def read_bench(path, name=None):
    """Split a bench deck into its circuit lines and its control lines."""
    path = Path(path)
    name = name or path.stem
    if name not in BENCH_MEASURES:
        raise EngineError(f"{path}: no measurement for bench {name}")
    if not path.is_file():
        raise EngineError(f"{path}: bench deck missing")
    lines = path.read_text().splitlines()[1:]

    circuit, control, block = [], [], None
    for line in lines:
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".control":
            if block is not None or control:
                raise EngineError(f"{path}: more than one .control block")
            block = control
            continue
        if word == ".endc":
            if block is None:
                raise EngineError(f"{path}: .endc without .control")
            block = None
            continue
        if block is not None:
            if word in ("quit", "exit", "reset", "source", "run"):
                raise EngineError(f"{path}: control line {line.strip()!r} would end or void the sample loop")
            if not line.strip().startswith("set num_threads"):
                control.append(line)
            continue
        if word in (".lib", ".include", ".inc", ".end"):
            if word != ".end":
                raise EngineError(f"{path}: bench includes its own models or cells: {line.strip()!r}")
            continue
        circuit.append(line)
    if block is not None:
        raise EngineError(f"{path}: .control block without .endc")
    if not any(line.strip() for line in control):
        raise EngineError(f"{path}: no .control block")
    return Bench(name, str(path), tuple(circuit), tuple(control))

# -----------------------------------------------------------------------------
# Draws
# -----------------------------------------------------------------------------

def corner_key(name):
    return zlib.crc32(name.encode())


def sigmas(devices, laws=None):
    laws = laws or {kind: kit.mismatch_law(kind) for kind in {device.kind for device in devices}}
    return np.array([laws[device.kind].sigma(device.width, device.length) for device in devices])


def draws(device_sigmas, seed, corner, sample):
    """Threshold draws in volts of one sample, fixed by seed, corner name and index."""
    generator = np.random.default_rng(np.random.SeedSequence([seed, corner_key(corner), sample]))
    return generator.standard_normal(len(device_sigmas)) * device_sigmas


def sample_shifts(job, device_sigmas, sample):
    """Threshold shifts in volts of one sample: the job's own when it sets them, else its draws."""
    if job.shifts is None:
        return draws(device_sigmas, job.seed, job.corner.name, sample)
    shifts = np.asarray(job.shifts(sample), dtype=float)
    if shifts.shape != (len(job.devices),) or not np.all(np.isfinite(shifts)):
        raise EngineError(f"{job.deck}: sample {sample}: {shifts.size} shifts for {len(job.devices)} devices")
    return shifts

# -----------------------------------------------------------------------------
# Worker deck
# -----------------------------------------------------------------------------
# Each device's nominal delvto is read once into the constant plot, before
# any analysis; every sample then alters it to that nominal plus its draw.
# The deck never resets, because a reset restores the parsed delvto.

@dataclass
class Job:
    bench: Bench
    cell: str
    netlist: str
    devices: list
    corner: object
    samples: range
    folder: Path
    seed: int
    laws: dict = None
    done: int = 0
    sample_control: object = None
    measure: object = None
    shifts: object = None

    @property
    def deck(self):
        return self.folder / "engine.spice"

    @property
    def log(self):
        return self.folder / "ngspice.log"


def sample_folder(sample):
    return f"sample_{sample:05d}"


def repeat_folder(sample):
    return f"repeat_{sample:05d}"


def worker_deck(job, header):
    device_sigmas = sigmas(job.devices, job.laws)
    lines = [f"* padra engine: bench {job.bench.name}, cell {job.cell}, corner {job.corner.name}, "
             f"samples {job.samples.start} to {job.samples.stop - 1}",
             header.rstrip(),
             job.netlist.rstrip(),
             *job.bench.circuit,
             ".control",
             "set num_threads=1"]

    lines.append("* nominal delvto of every device")
    for index, device in enumerate(job.devices):
        lines += [f"let nominal_{index} = {device.parameter}",
                  f'echo "{index} $&nominal_{index}" >> nominal.txt']

    for sample in job.samples:
        lines += sample_lines(job, sample, sample_folder(sample), device_sigmas, f"done {sample}")
    first = job.samples.start
    lines += sample_lines(job, first, repeat_folder(first), device_sigmas, f"repeat {first}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sample_lines(job, sample, folder, device_sigmas, mark):
    # Both cd commands name absolute paths. ngspice goes on after a cd that
    # fails, so a relative "cd .." after a missing sample folder would climb
    # out of the worker's folder and write every later sample further up.
    home = job.folder.resolve()
    if '"' in str(home):
        raise EngineError(f"{home}: a worker folder whose path holds a double quote cannot be named to ngspice")
    lines = ["", f"* sample {sample}", f'cd "{home / folder}"']
    for index, (device, draw) in enumerate(zip(job.devices, sample_shifts(job, device_sigmas, sample))):
        lines.append(f"alter {device.parameter} = nominal_{index} + {draw:.9e}")
    lines += job.sample_control(sample) if job.sample_control else job.bench.control
    for index, device in enumerate(job.devices):
        lines += [f"let readback = {device.parameter}",
                  f'echo "{index} $&readback" >> delvto.txt']
    lines += [f'cd "{home}"', "destroy all", f'echo "{mark}" >> progress.txt']
    return lines

# -----------------------------------------------------------------------------
# Results of a worker
# -----------------------------------------------------------------------------

def read_values(path, count, job):
    """Lines 'index value' of a nominal or read-back file, as an array."""
    if not path.is_file():
        raise EngineError(f"{path}: missing (deck {job.deck}, log {job.log})")
    values = {}
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            index, value = int(words[0]), float(words[1])
        except ValueError:
            raise EngineError(f"{path}:{number_}: unparsed line {line!r} (deck {job.deck}, log {job.log})")
        if not math.isfinite(value) or index in values or not 0 <= index < count:
            raise EngineError(f"{path}:{number_}: bad entry {line!r} (deck {job.deck}, log {job.log})")
        values[index] = value
    if len(values) != count:
        raise EngineError(f"{path}: {len(values)} values for {count} devices (deck {job.deck}, log {job.log})")
    return np.array([values[index] for index in range(count)])


def check_log(job):
    if not job.log.is_file():
        raise EngineError(f"{job.log}: ngspice log missing (deck {job.deck})")
    for number_, line in enumerate(job.log.read_text(errors="replace").splitlines(), 1):
        lowered = line.lower()
        if "error" in lowered or "fatal" in lowered or "aborted" in lowered:
            raise EngineError(f"{job.log}:{number_}: {line.strip()} (deck {job.deck})")


def finished_samples(job):
    """Samples marked done in the worker's progress file, and whether the repeat is done."""
    path = job.folder / "progress.txt"
    if not path.is_file():
        return [], False
    finished, repeated = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[0] not in ("done", "repeat") or not words[1].isdigit():
            raise EngineError(f"{path}: unparsed line {line!r} (deck {job.deck}, log {job.log})")
        if words[0] == "repeat":
            repeated = True
        else:
            finished.append(int(words[1]))
    return finished, repeated


def check_repeat(job, first, again):
    for name, value in first.items():
        other = again.get(name)
        if other is None or abs(other - value) > REPEAT_ABSOLUTE + REPEAT_RELATIVE * abs(value):
            raise EngineError(f"{job.deck}: sample {job.samples.start} gave {name} {value:.6g}, and {other} "
                              f"when run again after the others, so the bench leaves state behind (log {job.log})")


def whole_figures(figures):
    """figures, or NoValue for the first figure that the run gave no value for.

    The sign-off's post script leaves such a figure out and its row fails; the
    engine's statistics need every figure of every sample, so the sample fails.
    """
    for name, reason in getattr(figures, "missing", {}).items():
        raise measure.NoValue(f"no {name}: {reason}")
    return figures


def sample_figures(job, sample, nominal, device_sigmas, keep, folder_name=None):
    """Figures of one finished sample, after its draws are read back from the devices."""
    folder = job.folder / (folder_name or sample_folder(sample))
    expected = nominal + sample_shifts(job, device_sigmas, sample)
    applied = read_values(folder / "delvto.txt", len(job.devices), job)
    wrong = np.abs(applied - expected) > READBACK_ABSOLUTE + READBACK_RELATIVE * np.abs(expected)
    if wrong.any():
        index = int(np.argmax(wrong))
        raise EngineError(f"{job.deck}: sample {sample}: {job.devices[index].path} read back delvto "
                          f"{applied[index]:.6g} V, not nominal plus draw {expected[index]:.6g} V (log {job.log})")
    try:
        figures = whole_figures((job.measure or BENCH_MEASURES[job.bench.name])(folder))
    except measure.MeasureError as error:
        raise EngineError(f"{job.deck}: sample {sample}: {error} (log {job.log})")
    if not keep:
        shutil.rmtree(folder)
    return figures

# -----------------------------------------------------------------------------
# One worker
# -----------------------------------------------------------------------------

def run_job(job, keep=False, on_progress=None, ngspice="ngspice"):
    """Run one worker's samples; return {sample: figures} and its CPU seconds."""
    if shutil.which(ngspice) is None:
        raise EngineError(f"{ngspice} is not on PATH")
    if job.folder.exists():
        shutil.rmtree(job.folder)
    job.folder.mkdir(parents=True)
    for sample in job.samples:
        (job.folder / sample_folder(sample)).mkdir()
    (job.folder / repeat_folder(job.samples.start)).mkdir()
    (job.folder / ".spiceinit").write_text(SPICEINIT)
    job.deck.write_text(worker_deck(job, job.corner.header()))
    device_sigmas = sigmas(job.devices, job.laws)

    figures, state = {}, {"nominal": None, "repeated": False}

    def collect():
        finished, state["repeated"] = finished_samples(job)
        for sample in finished:
            if sample in figures:
                continue
            if sample not in job.samples:
                raise EngineError(f"{job.deck}: progress names sample {sample}, not in this worker")
            if state["nominal"] is None:
                state["nominal"] = read_values(job.folder / "nominal.txt", len(job.devices), job)
            figures[sample] = sample_figures(job, sample, state["nominal"], device_sigmas, keep)
            job.done = len(figures)
            if on_progress is not None:
                on_progress()

    cpu = run_ngspice(job, TIMEOUT_BASE + TIMEOUT_PER_SAMPLE * len(job.samples), POLL, ngspice, collect)
    missing = [sample for sample in job.samples if sample not in figures]
    if missing:
        raise EngineError(f"{job.deck}: {len(missing)} samples never finished, first {missing[0]} (log {job.log})")
    repeated, nominal = state["repeated"], state["nominal"]
    if not repeated:
        raise EngineError(f"{job.deck}: the repeat of sample {job.samples.start} never finished (log {job.log})")
    first = job.samples.start
    again = sample_figures(job, first, nominal, device_sigmas, keep, repeat_folder(first))
    check_repeat(job, figures[first], again)
    return figures, cpu


def run_ngspice(job, limit, interval, ngspice, on_tick=None):
    """Run the job's deck, calling on_tick while it runs and once at its end; return its CPU seconds."""
    with open(job.log, "w") as log:
        process = subprocess.Popen([ngspice, "-b", job.deck.name], cwd=job.folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        started, cpu = time.monotonic(), None
        try:
            while cpu is None:
                cpu = reap(process)
                if on_tick is not None:
                    on_tick()
                if cpu is None:
                    if time.monotonic() - started > limit:
                        raise EngineError(f"{job.deck}: ngspice still running after {limit} s (log {job.log})")
                    time.sleep(interval)
        finally:
            if cpu is None:
                process.kill()
                reap(process, wait=True)
    if process.returncode != 0:
        raise EngineError(f"{job.deck}: ngspice exit status {process.returncode} (log {job.log})")
    check_log(job)
    return cpu


def reap(process, wait=False):
    """CPU seconds of an ended child, reaped here so that its own usage is known; None while it runs."""
    pid, status, usage = os.wait4(process.pid, 0 if wait else os.WNOHANG)
    if pid == 0:
        return None
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime

# -----------------------------------------------------------------------------
# A batch over corners
# -----------------------------------------------------------------------------

@dataclass
class Batch:
    bench: Bench
    cell: str
    netlist: str
    corners: list
    samples: int
    folder: Path
    seed: int = 10001
    workers: int = 1
    chunk: int = 0
    keep: bool = False
    laws: dict = None
    sample_control: object = None
    measure: object = None
    shifts: object = None

    def jobs(self):
        devices = cell_devices(self.netlist, self.cell)
        for device in devices:
            kit.check_size(device.kind, device.width, device.length)
        laws = self.laws or {kind: kit.mismatch_law(kind) for kind in kit.DEVICES}
        chunk = self.chunk or max(1, min(CHUNK, math.ceil(self.samples * len(self.corners) / (4 * self.workers))))
        jobs = []
        for corner in self.corners:
            for start in range(0, self.samples, chunk):
                samples = range(start, min(start + chunk, self.samples))
                folder = self.folder / corner.name / f"samples_{start:05d}"
                jobs.append(Job(self.bench, self.cell, self.netlist, devices, corner, samples,
                                folder, self.seed, laws, sample_control=self.sample_control,
                                measure=self.measure, shifts=self.shifts))
        return jobs


@dataclass
class Result:
    figures: dict
    cpu: dict
    wall: float


def run_batch(batch, progress=None):
    """Figures of every sample at every corner, {corner: [figures by sample]}, and CPU seconds."""
    if batch.samples < 1 or batch.workers < 1:
        raise EngineError(f"{batch.samples} samples on {batch.workers} workers")
    jobs = batch.jobs()
    lock = threading.Lock()
    started = time.monotonic()

    def report():
        if progress is not None:
            with lock:
                progress(sum(job.done for job in jobs), batch.samples * len(batch.corners))

    with ThreadPoolExecutor(max_workers=batch.workers) as pool:
        results = list(pool.map(lambda job: run_job(job, batch.keep, report), jobs))

    collected = {corner.name: {} for corner in batch.corners}
    cpu = {corner.name: 0.0 for corner in batch.corners}
    for job, (figures, seconds) in zip(jobs, results):
        collected[job.corner.name].update(figures)
        cpu[job.corner.name] += seconds
    figures = {name: [found[sample] for sample in range(batch.samples)] for name, found in collected.items()}
    return Result(figures, cpu, time.monotonic() - started)

# -----------------------------------------------------------------------------
# Reference: one ngspice process per sample with the kit's own mismatch
# -----------------------------------------------------------------------------

def kit_sample_deck(bench, netlist, corner, seed, library_section=False):
    """A one-sample deck whose mismatch the kit's *_mm section draws from .option seed.

    library_section writes the section as a .lib line, as a designer would;
    otherwise its files are included one by one, as the sign-off does.
    """
    if library_section:
        models = f".lib {kit.library_path()} {corner.process}_mm\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}"
        if corner.res != "nom" or corner.cap != "nom":
            raise EngineError(f"corner {corner.name}: the kit's .lib section has nominal passives only")
    else:
        models = corner.header(mismatch=True).rstrip()
    return "\n".join([f"* kit mismatch sample: bench {bench.name}, corner {corner.name}, seed {seed}",
                      models, f".option seed={seed}", netlist.rstrip(), *bench.circuit,
                      ".control", "set num_threads=1", *bench.control, ".endc", ".end", ""])


def run_kit_sample(bench, netlist, corner, seed, folder, library_section=False, ngspice="ngspice"):
    """Figures and ngspice CPU seconds of one kit Monte Carlo sample run in folder."""
    folder = Path(folder)
    if shutil.which(ngspice) is None:
        raise EngineError(f"{ngspice} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    job = Job(bench, "", netlist, [], corner, range(1), folder, seed)
    job.deck.write_text(kit_sample_deck(bench, netlist, corner, seed, library_section))
    cpu = run_ngspice(job, TIMEOUT_BASE + TIMEOUT_PER_SAMPLE, 0.05, ngspice)
    try:
        return whole_figures(BENCH_MEASURES[bench.name](folder)), cpu
    except measure.MeasureError as error:
        raise EngineError(f"{job.deck}: {error} (log {job.log})")
