#!/usr/bin/env python3
# =============================================================================
# sense_amp_halves.py : linear sigma of sa_offset from mirrored halves
# =============================================================================
# Runs padra.optimise.linear_run, the loop's contributions screen, on the drawn
# amplifier at the eight corners and prints the linear mean and sigma of
# sa_offset at each, with the ngspice CPU and the number of bench runs. The
# loop runs one side of each mirrored pair of groups and counts its variance
# twice (doc/engine.rst, section 8.3). Run from the project's root after
# `make all`:  .venv/bin/python3 doc/sense_amp_halves.py

from pathlib import Path

from padra import optimise, sizing

root = Path(".").resolve()
problem = sizing.sense_problem(root / "signoff" / "sram.limits.toml", root)
netlist = optimise.netlist_of(problem, optimise.sizes_of(problem, problem.start))
estimates, cpu, runs = optimise.linear_run(problem, netlist, problem.corners, 2, root / "build" / "halves")
for corner, found in estimates.items():
    print(corner, f"{found['sa_offset'].mean:.3f}", f"{found['sa_offset'].sigma:.3f}", flush=True)
print("cpu", round(cpu), "runs", runs)
