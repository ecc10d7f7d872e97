# Padra

Padra (Parametric Aging-Derated Read Analysis) sizes 6T SRAM bit cells and the latch-type sense amplifier beside them on the SKY130 1.8 V devices (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8), over 1.62 to 1.98 V and -40 to 125 C, with Monte Carlo mismatch and a pull-up NBTI term. Every proposal is proved on a drawn cell that passes DRC, LVS and the specification after extraction.

This release holds the bit cell `sram_cell` and the sense amplifier `sense_amp` (their schematics, Magic layout generators, benches and measurement code) and the tool's Monte Carlo engine with the commands `padra characterise`, `padra contributions`, `padra age`, `padra size --first-cut` and `padra apply`. It also holds the stated NBTI model of the pull-ups with its generator and the aged read bench of the stretch row read_snm_aged (doc/aging.rst), the bit-line bench of the stretch row bitline_swing with the one WL-to-SAE delay (xschem/sense_timing.sym), the crossing study (runs/crossings.rst), and the CACE datasheets of both cells (cace/) with the datasheets that `make datasheet` writes from them (doc/datasheet_sram_cell.md, doc/datasheet_sense_amp.md). It sizes the bit cell with its sizing loop (runs/size.rst). It sizes the sense amplifier with the same loop, and the drawn amplifier holds the loop's proposal (runs/size_sense_amp.rst, proposals/sense_amp.toml, doc/sense_amp.rst, section 2.5). It also holds the 16 x 2 array `sram_array` and the full 16 x 16 array `sram_array_16x16`, tiled from the drawn bit cell with a precharge row (doc/sram_array.rst), and the pattern bench of the row array_pattern, which writes and reads a checkerboard and its inverse on the extracted 16 x 2 array with one sense amplifier per column, and then reads that follow writes.

## 1. Required tools

The following must be on PATH. Every one of them is installed on the project's build machine.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, benches over corners and mismatch, planted faults) |
| xschem | netlists of the cells and bench decks |
| Magic | the layout generators |
| ngspice 45 | the benches and the tests |
| Netgen, KLayout | called by `signoff` |
| python3 (3.11 or later), make, patch | the tool, the build and the planted faults |
| CACE 2.13.0 (PyPI `cace`) | the datasheets; `make datasheet` installs it into .venv and runs plain ngspice when it is missing or fails |

The SKY130 kit must be installed as $PDK_ROOT/sky130A (default /opt/pdk).

Only a `signoff run signoff/sram.toml` whose last line reads `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which the run prints.

## 2. Set-up and use

Two commands do all set-up on a fresh machine. Each makes the Python environment in .venv when it is missing.

| command | does |
|---|---|
| `make signoff` | builds every netlist, layout and bench deck from source and runs `signoff run signoff/sram.toml` |
| `make test` | builds the netlists and bench decks and runs the pytest suite |

`bash .ci/run` is the CI job. It does both from a clean build, prints signoff/pending and fails when the sign-off fails.

Other targets are `make netlists`, `make layouts`, `make benches`, `make datasheet` and `make clean`.

`make datasheet` (after either set-up command) extracts both cells with `signoff extract`, runs CACE on cace/sram_cell.yaml and cace/sense_amp.yaml on the schematic and on the extracted layout, and writes doc/datasheet_sram_cell.md and doc/datasheet_sense_amp.md with their plots. It runs its simulations 2 at a time (`make datasheet JOBS=N` for more) and takes about 35 CPU minutes. When CACE is missing or fails, it says so in one line and runs the same bench templates through plain ngspice, and the datasheet names the engine that made it. Each datasheet also holds the nominal figures at tt, 1.8 V, 27 C against the sign-off's own run of the bench, which must agree within 2 mV.

`.venv/bin/padra characterise` runs the bit-cell and sense benches at the eight corners of the specification with 500 mismatch samples each (`--samples N`), on the schematic netlists or, with `--extracted`, on the netlists that `signoff extract` makes from the built layouts. It prints mean, sigma and mean minus and plus 3 sigma per corner, judges each row at its worst corner, and writes a report to runs/. For the bit cell it also measures the read SNM with the pull-ups aged by the NBTI model, beside the fresh one, and `--aged` holds it as a row. doc/engine.rst describes the engine and the command.

`.venv/bin/padra contributions` estimates the sigma of every row of both cells from per-device sensitivities. It runs each group of fingers that share their four nets once with its threshold raised and once lowered by its finger sigma, and adds the contributions as a root sum of squares. It prints every group's sensitivity, contribution and share of the variance for each row at each of its corners, takes `--extracted` as `padra characterise` does, and with `--monte-carlo N` sets the engine's N-sample sigma beside the linear one at each row's worst corner. It writes runs/contributions.rst (extracted) or runs/contributions_schematic.rst, and doc/engine.rst, section 7, describes it.

`.venv/bin/padra age` runs the aged read bench on the extracted bit cell at the corners of the row read_snm_aged for stress times from 100 s to 1e8 s (`--times`), 500 samples each, with the stated NBTI model (`--model` swaps it). It writes the mean, sigma and mean minus 3 sigma of the read SNM against time, and their aged-to-fresh ratio, to runs/age.rst with the plot runs/age.png, and sets the aged sigma from the pull-ups' sensitivities beside the sampled one. doc/aging.rst, section 5, compares the ratio with the reference study.

`.venv/bin/padra size signoff/sram.limits.toml --first-cut` proposes device sizes of both cells from the ratio equations (doc/ratios.rst) and writes proposals/first_cut.toml (doc/proposal.rst). A row that the equations cannot meet within their bounds is printed with the best figure reached and the bound that stopped it, the proposal names the miss and still holds the other cell's sizes, and the command exits with status 1 (Proposal file of padra, section 3). Without `--first-cut`, `padra size signoff/sram.limits.toml` runs the sizing loop of the bit cell (padra.optimise: Optuna's TPE sampler over batch ngspice, area from the GDS that the layout generator writes, a 1.5 sigma guard band). Each trial is screened without mismatch at every corner and then by its mismatch contributions, and only a trial that the contributions place inside every band is measured with Monte Carlo. The loop verifies the best trial with 500 samples and with `signoff sim` on its extracted layout, and writes proposals/sram.toml and runs/size.rst. It reports the aged read SNM of the proposal, and `--aged` refuses a proposal that misses its band. `--cell sense_amp` sizes the sense amplifier instead (finger counts and sizes of its input pair, latch and tail) and writes proposals/sense_amp.toml and runs/size_sense_amp.rst, with the bit-line swing, the high bit line's low after SAE and the input capacitance of the drawn and the proposed amplifier. The drawn bit cell holds the sizes of proposals/sram.toml and the drawn amplifier those of proposals/sense_amp.toml. `.venv/bin/padra apply PROPOSAL` writes a proposal's sizes into the schematics, after which `make all` rebuilds the netlists and layouts and `.venv/bin/python3 tests/faults/write_patches.py` writes the planted fault patches for the new schematics (the test suite fails on a stale patch). A proposal reaches the drawn cells only when it is applied and committed. While designing, `signoff sim signoff/sram.toml bitcell --schematic` (or `sense`) runs one bench alone, and `signoff extract signoff/sram.toml sram_cell` (or `sense_amp`) extracts one layout in seconds.

## 3. Repository

| path | holds |
|---|---|
| padra/ | the Python package: padra.measure (bench measurements), padra.kit (the kit's corners, device rules and mismatch law), padra.spec (corners and rows of the specification, from the limits file or a CACE datasheet), padra.cace and padra.datasheet (CACE templates, corner files, results and `make datasheet`), padra.area, padra.optimise and padra.sizing (GDS area, the sizing loop and `padra size`), padra.engine (batch Monte Carlo), padra.devices (device figures per corner), padra.ratios and padra.first_cut (the first-cut equations), padra.proposal and padra.schematic (proposal files and `padra apply`), padra.aging, padra.aged_read and padra.age (the NBTI model, its generator, the aged read bench and `padra age`), padra/models (stated model files), padra.contributions (the mismatch contributions and linear sigma of each row), padra.pattern (the array's write-and-read pattern and cycle timing), padra.loading (the sense amplifier's capacitance on a bit line), padra.characterise and padra.cli (the `padra` command) |
| cace/ | the CACE datasheets of both cells (sram_cell.yaml, sense_amp.yaml) and scripts/statistic.py, which gives CACE mean minus and plus 3 sigma |
| xschem/ | cell schematics and symbols, bench schematics, xschemrc, sense_timing.sym (the WL-to-SAE delay), and the generators sense_amp_sch.py, sram_array_sch.py (both arrays and their symbols), tb_bitline_sch.py and tb_pattern_sch.py, which write the schematics named after them |
| layout/ | Magic Tcl generators, one per cell and sram_array.tcl for both arrays, and common.tcl, the helpers they share |
| signoff/ | sram.toml, the locked limits files (sram.limits.toml, and sram_3v3.limits.toml and sram_models.limits.toml of the 3.3 V variant and the macro, not built yet), pending |
| tests/ | the pytest suite, its own cases (tests/cases), and the planted faults (tests/faults) with write_patches.py, which writes them from the schematics |
| doc/ | the generated datasheets (datasheet_sram_cell.md, datasheet_sense_amp.md, with their plots), the cell descriptions (sram_cell.rst, sense_amp.rst, sram_array.rst), their first-cut decks and scripts (precharge_first_cut.py for the array's precharge row, pattern_delay.py and sense_reset.py for the sense-enable timing and the pattern runs outside CI, node_capacitance.py for the wiring capacitance of the amplifier's nodes), the engine description (engine.rst) with its benchmark script, the first-cut equations (ratios.rst) with their check script, the proposal format (proposal.rst), the aging model (aging.rst), and the design review table (design_review.rst) |
| proposals/ | proposals of device sizes written by `padra size` (first_cut.toml, and sram.toml and sense_amp.toml from the sizing loop) |
| runs/ | short committed reports of runs, each naming its command (ci_2core.rst, the CI run on 2 cores; characterise_*.rst, the characterisation runs; engine_benchmark.rst, the engine's CPU cost; contributions.rst and contributions_schematic.rst, the mismatch contributions of the extracted and the schematic cells; first_cut.rst, the first cut against Monte Carlo; crossings.rst with crossings.toml, the crossing study outside CI; size.rst with size_trials.png, the sizing of the bit cell; size_screened.rst, the bit cell's loop run again with the contributions screen; size_sense_amp.rst with size_sense_amp_trials.png, the sizing of the sense amplifier; age.rst with age.png, the read SNM against NBTI stress time; pattern_after_writes.rst, the array's pattern outside CI at the cold corners and with the kit's mismatch) |

Generated files go to build/ and are never committed.
