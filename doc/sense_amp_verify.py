#!/usr/bin/env python3
# =============================================================================
# sense_amp_verify.py : the loop's 500-sample verification of the drawn amplifier
# =============================================================================
# Runs padra.engine on the drawn amplifier's schematic with the draws of the
# sizing loop's verification (run seed 10001 + 1), one corner at a time, and
# prints each row's mean, sigma, bound and guard margin at every corner,
# without stopping at a miss. Run from the project's root after `make all`:
#     .venv/bin/python3 doc/sense_amp_verify.py [WORKERS]

import sys
from pathlib import Path

from padra import characterise, optimise, sizing

SAMPLES, SEED = 500, 10002

root = Path(".").resolve()
workers = int(sys.argv[1]) if len(sys.argv) > 1 else 2
problem = sizing.sense_problem(root / "signoff" / "sram.limits.toml", root)
netlist = optimise.netlist_of(problem, optimise.sizes_of(problem, problem.start))
for corner in problem.corners:
    rows = [row for row in problem.rows if corner.name in row.corners]
    if not rows:
        continue
    figures, cpu = optimise.engine_run(problem, netlist, [corner], SAMPLES, SEED, workers,
                                       root / "build" / "verify_drawn" / corner.name)
    for row in rows:
        found = characterise.summarise([sample[row.figure] for sample in figures[corner.name]])
        print(f"{row.name} {corner.name} mean {found.mean:.3f} sigma {found.sigma:.3f} "
              f"bound {characterise.bound_text(row, found)} guard margin {optimise.guard_margin(row, found):.3f} "
              f"cpu {cpu:.0f}", flush=True)
