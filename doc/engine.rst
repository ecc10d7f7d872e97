======================================
padra.engine: batch Monte Carlo engine
======================================

1. Design
=========

padra.engine runs the project's own bench decks (build/benches/bitcell.spice and sense.spice, the decks that the sign-off runs) over many mismatch samples in one ngspice process per worker. Each worker loads the kit's models once for its corner and then runs its samples one after the other, so one model load serves all of them. The workers are separate ngspice processes with one thread each, and each has its own run folder under build/padra/.

A worker deck holds the corner's model lines, the cell's netlist (schematic or extracted), the bench's circuit lines and one control block. The control block first reads the nominal delvto of every device of the cell into the constant plot, before any analysis. For each sample it then alters every device's delvto to that nominal plus the sample's own draw, runs the bench's control lines in the sample's own folder, reads every delvto back into a file, and destroys its plots. The deck never resets, because a reset restores the parsed delvto and so wipes the draws. Each value is set from the stored nominal, never from the value read back, so draws never pile up from one sample to the next.

The model lines of a corner are the kit's own library section of its process (tt, ss, ff, sf or fs in libs.tech/combined/sky130.lib.spice), with the resistor and capacitor files of the corner's passive corner in place of the nominal ones, every include as an absolute path. The engine's sections have MC_MM_SWITCH=0, so the kit draws nothing itself. The simulator settings are those of the sign-off's runs (set ngbehavior=hsa, numdgt=10, ng_nomodcheck, norefvalue, num_threads=1), written to a .spiceinit in each run folder.

2. Mismatch law and draws
=========================

The kit's own law is used, read at run time by padra.kit from its continuous model files. For nfet_01v8 the kit multiplies the draw by its geometry factor G(w, l), so sigma = A G / sqrt(w l). For pfet_01v8 the draw is added after G, so sigma = A / sqrt(w l). A is 3.356 mV um for the nfet and 5.856 mV um for the pfet. Every instance draws on its own with its own width, so each finger of the sense amplifier, and each extracted device, has its own draw. An instance with nf or m other than 1 is refused, because it would take a single draw for several fingers.

The draws are made with numpy. The generator of a sample is seeded from the run's seed (10,001 unless given), the CRC-32 of the corner's name and the sample's index, so a sample's draws do not depend on how the samples are split among workers. Every loop runs over a fixed count of samples.

3. Checks of every run
======================

A worker fails with an error that names its deck and log in each case of the table below. Nothing is skipped and no sample is dropped.

================================================================== ===================================
condition                                                          found by
================================================================== ===================================
ngspice exits with a non-zero status                               exit status
a log line contains "error", "fatal" or "aborted"                  log scan after the run
a sample, its read-back file or the nominal file is missing        count of files and samples
an unparsed line in the progress, nominal or read-back file        strict parsing
a delvto read back differs from nominal plus draw                  read-back check after each sample
a measurement finds nothing (padra.measure raises)                 the bench's measurement
the first sample, run again after the others, gives other figures  repeat of one sample per worker
ngspice still runs after 300 s plus 300 s a sample                 guard against a hung process
================================================================== ===================================

The read-back check catches anything in a bench that restores parsed values, such as a reset. The repeat catches a bench that leaves a source or switch changed for the next sample. It found one in the bit-cell bench, whose write test left both forcing resistors open, so that every second sample measured a hold SNM of 0. The bench now sets both resistors at the start of its hold sweep.

4. padra characterise
=====================

`padra characterise` runs the bit-cell bench on sram_cell and the sense bench on sense_amp at every corner of the specification (signoff/sram.limits.toml), with 500 samples a corner unless told otherwise. It prints mean, sigma, mean minus 3 sigma and mean plus 3 sigma of every figure at every corner, judges each row of the specification at its worst corner (the rows of a CACE datasheet are those of its cell), and writes a report to runs/ that names its command. A progress display runs on the terminal. Its options are listed below.

======================= =======================================================================
option                  effect
======================= =======================================================================
DATASHEET               the limits file or a CACE datasheet in cace/ (default signoff/sram.limits.toml)
--samples N             samples at each corner (default 500)
--extracted             runs `signoff extract` and uses the extracted netlists
--cells ...             sram_cell, sense_amp or both (default both)
--corners a,b           a subset of the corners
--workers N             ngspice processes at once (default one less than the cores, at most 8)
--seed N                run seed (default 10001)
--config FILE           sign-off configuration that names the bench decks (default signoff/sram.toml)
--signoff-values CSV... values.csv files of `signoff sim`, set beside Padra's figures
--report FILE           report path (default runs/characterise_schematic.rst or _extracted.rst)
======================= =======================================================================

A row with the statistic "3sigma" is judged on mean minus 3 sigma against its minimum and mean plus 3 sigma against its maximum. The worst corner is the one with the least margin over the row's own corners. When sign-off figures are given, each is compared with Padra's estimate of the same bound. The spread of a mean minus 3 sigma estimate from n samples is sigma sqrt(1 / n + 9 / (2 (n - 1))), which is 0.536 sigma for the sign-off's 20 samples, and the two estimates agree when they differ by at most 3 combined spreads.

5. Verification
===============

The engine is tested against the kit's own Monte Carlo and against the sign-off. The tests and runs are listed below, with the figures that they gave.

============================ ==============================================================================
test or run                  what it compares, and its figures
============================ ==============================================================================
tests/test_engine_law.py     sigma of delvto read back from one kit Monte Carlo run of 800 instances a group
                             (tt, seed 10,001) against the law, within 10 %. Measured over law: nfet
                             0.42/0.15 um 1.036, nfet 5/1 um 1.034, pfet 0.42/0.15 um 0.939, pfet 5/1 um 1.018.
tests/test_engine_kit.py     hold SNM, read SNM and write margin of the schematic bit cell at tt, 160 engine
                             samples against 80 processes of the kit's tt_mm section (seeds 10,001 to 10,080).
                             Means within 4 standard errors, sigmas within the band of a 0.1 % false alarm.
tests/test_engine.py         draws read back after the whole bench equal nominal plus draw. A reset planted
                             in the deck, a bench that leaves state and an ngspice error each fail the run.
                             A sample folder that ngspice cannot enter fails the run, and no sample writes
                             outside its worker's folder. A worker folder whose path holds a double quote,
                             which would end ngspice's cd argument early, is refused before ngspice runs.
tests/test_engine_sense.py   20 mV of delvto on the BL input fingers moves the offset by +21.50 mV through
                             the engine and through the bench deck, on the drawn amplifier.
runs/characterise_extracted  the engine's 500-sample figures of the extracted cells beside the sign-off's
                             20-sample figures at every corner.
============================ ==============================================================================

In one run of `.venv/bin/python3 -m pytest -s tests/test_engine_kit.py` on the sized cell (doc/sram_cell.rst, section 2.4) the engine gave means of 697.67, 359.16 and 658.12 mV with sigmas of 15.16, 20.87 and 42.60 mV for hold SNM, read SNM and write margin, and the kit gave 695.42, 358.63 and 650.33 mV with 17.30, 18.97 and 37.77 mV. The largest difference of means was 1.4 standard errors (write margin). With the first drawn sizes the same test had given a largest difference of 1.4 standard errors, also of the write margin.

On the drawn sense amplifier the delvto test of tests/test_engine_sense.py gives +21.50 mV for 20 mV on the BL input fingers through the engine and through the bench deck, within its 10 % tolerance (`.venv/bin/python3 -m pytest -s tests/test_engine_sense.py`). On the hand-sized cell both paths gave 13 to 15 % over the tolerance, and the test was a listed miss (xfail) until the sized cell replaced it. A delvto step is not a gate-referred shift in the kit's model (datasheet of sense_amp, section 5.4).

6. Cost
=======

runs/engine_benchmark.rst, made by `.venv/bin/python3 doc/engine_benchmark.py`, sets the engine's CPU per sample beside one ngspice process per sample with the kit's own mismatch. The target of 50 times less CPU per sample was not met. For the bit cell a kit process took 11.8 times the engine's CPU per sample through the kit's .lib section and 1.5 times with the section's files included one by one, as the sign-off does. For the sense amplifier the ratios were 2.1 and 1.0. The engine saves only the model load, which costs 0.18 s with included files and 3.6 s through the .lib section, against a bench run of 0.34 s for the bit cell and 2.8 s for the sense amplifier. A ratio of 50 would need a model load 49 times the bench run. The engine's worth here lies in its own draws per finger, its seeds and its checks, more than in its speed.

7. padra contributions
======================

7.1 Method
----------

padra.contributions estimates the spread of each row from the sensitivities of its figure to each device's threshold, in the manner of a DC match analysis, with the engine's own decks. A group is every finger of the cell that shares the same four nets, with drain and source in either order. Groups are found from the nets of the netlist, so the schematic and the extracted cell give the same groups whatever their instance names. The fingers of a group must be of one size, and each finger's sigma comes from the kit's law for its own W and L.

For each corner one engine batch runs the bench once at nominal and twice for each group, with every finger of the group at its nominal delvto plus and then minus its finger sigma and every other device at its nominal. The runs go through the worker deck of section 1, so they alter from the stored nominal, never reset, and read every delvto back. The group's sensitivity S is (F+ - F-) / (2 sigma_finger), the figure's change per volt of threshold shift common to its fingers. Parallel fingers share S equally and draw independently, so the group contributes S sigma_finger / sqrt(fingers), and the linear sigma of a figure is the root sum of squares of the contributions. The linear mean is the nominal figure. Each group also reports its curvature, (F+ + F- - 2 F0) / abs(F+ - F-), which is near 0 for a linear group and near 1 where both shifts move the figure the same way.

A figure that is the lesser or greater of two parts is not smooth where the parts are equal. The bit-cell bench prints both lobes of each SNM (hold_snm_q_mv and hold_snm_qb_mv, read_snm_q_mv and read_snm_qb_mv), and the sense bench both polarities of the delay (resolution_bl_ns and resolution_blb_ns). Each part gets its own linear form, and the row's mean and sigma come from 200,000 numpy draws (seed 10,001) of the lesser lobe or the slower polarity, one normal draw a group serving both parts.

The offset is read by a bisection with a 0.5 mV step. A group whose two runs land in the same or in neighbouring steps therefore shows a sensitivity of 0 or a contribution of 0.25 mV with a curvature of 1.00, which may be the step alone. In the schematic amplifier at ss, 1.62 V, 125 C six such groups add 0.38 mV2 to a variance of 25.0 mV2.

7.2 Command
-----------

`padra contributions` prints, for every row of the cells' benches at each of its corners, every group with its fingers, finger sigma, S (per mV of threshold), contribution, share of the variance and curvature, sorted by share, and the linear mean minus (or plus) 3 sigma beside the specification's limit. The rows of benches that the engine does not run (bitline_swing, read_snm_aged, array_pattern) are named as not estimated. Its report keeps the summary of every row and corner and the group tables at each row's worst corner. The options are those of `padra characterise` (section 4) except --samples, --signoff-values and the aging options, together with those below.

======================= =======================================================================
option                  effect
======================= =======================================================================
--monte-carlo N         N engine samples at each row's worst corner, beside the linear sigma (default none)
--seed N                run seed of those samples (default 10001)
--report FILE           report path (default runs/contributions.rst with --extracted, else runs/contributions_schematic.rst)
======================= =======================================================================

7.3 Results
-----------

`padra contributions --extracted --monte-carlo 500 --workers 5` (runs/contributions.rst) set the linear sigma of each row at its worst corner beside 500 engine samples of the same extracted netlist and corner, with the ngspice CPU of both methods from the same run. The table below gives them, for the sized bit cell and the drawn sense amplifier. The Monte Carlo samples use the run seed of runs/characterise_extracted.rst, so they repeat its figures. The run shared the machine with other runs, so its CPU figures are larger than on an idle machine.

============== ============= ============ ============= ========== ============ =============
row            worst corner  linear sigma Monte Carlo   difference linear CPU   Monte Carlo
                                          sigma                                 CPU
============== ============= ============ ============= ========== ============ =============
hold_snm       sf_1v62_m40   16.84 mV     16.67 mV      +1.0 %     5 s          158 s
read_snm       sf_1v62_125   19.64 mV     19.05 mV      +3.1 %     5 s          158 s
write_margin   fs_1v62_125   43.67 mV     43.21 mV      +1.1 %     5 s          140 s
sa_offset      fs_1v62_m40   6.580 mV     6.946 mV      -5.3 %     78 s         1013 s
sa_resolution  ss_1v62_125   0.015 ns     0.015 ns      -2.2 %     66 s         1063 s
============== ============= ============ ============= ========== ============ =============

Every row lies within 10 % of its Monte Carlo sigma. For every row the linear method found the same worst corner as runs/characterise_extracted.rst. For sa_offset the next corner is sf, 1.62 V, -40 C, with a linear margin of 10.62 mV against 10.01 mV at fs, 1.62 V, -40 C, and 10.15 against 8.66 mV over the 500 samples.

On the schematic cells (`padra contributions --workers 5`, runs/contributions_schematic.rst) the bit cell's linear sigmas lie within 7 % of the 500-sample sigmas of runs/characterise_schematic.rst at the same corners: 16.85 against 17.15 mV (hold SNM, sf, 1.62 V, -40 C), 19.70 against 21.05 mV (read SNM, sf, 1.62 V, 125 C) and 43.71 against 45.26 mV (write margin, fs, 1.62 V, 125 C). runs/characterise_schematic.rst holds the amplifier without its DL and DR precharge pfets, so the drawn amplifier's schematic offset is compared with the 300 samples of the kit's own draws in the sense amplifier's datasheet, section 5.2: 7.95 mV linear against 7.88 mV at ss, 1.62 V, 125 C.

The linear CPU of a row is that of its corner's contribution runs, which serve every row of the bench at once. A corner costs 13 runs of the bit-cell bench and 33 of the sense bench, against hundreds of samples.

The write margin is set by the pass gate on the BL side, which holds 82 to 93 % of its variance at every corner. The read SNM is shared by the pull-down and the pass gate of the low node and the pull-down of the high node. The drawn amplifier's offset is set by the latch nfets and the input pair, which together hold over 99 % of its variance at fs, 1.62 V, -40 C (latch nfets 87 %, input pair 13 % after extraction; 94 % and 5 % on the schematic). The latch nfets' sensitivity is lower in the extracted cell (1.342 against 2.191 on the schematic at that corner), which is why the extracted offset spreads less. The amplifier's resolution time spreads mostly through the tail and the output pfet of the slower side, which hold 41 % each of its variance at ss, 1.62 V, 125 C after extraction.

7.4 Tests
---------

tests/test_contributions.py checks the method in the cases below.

===================================================== ========================================================
case                                                  expected
===================================================== ========================================================
a deck whose figure is a written sum of delvto        S of 2000, -500 and 600 mV/V recovered within 1 %
two pfet fingers of 1.00 um against one of 2.00 um    equal contributions within 3 %, the pair's being S sigma / sqrt(2)
the same cell under 400 engine samples                each figure's linear sigma within 10 % of the sampled one
groups by nets, with drain and source swapped         one group of two fingers; unequal fingers refused
two groups of unequal share, in both orders           sorted by share, shares 0.9 and 0.1
lesser of two lobes                                   mean and sigma of direct numpy draws per finger and of Clark's formula
slower of two delays, in both orders                  the slower polarity's mean and sigma
a row just inside and just past each limit            met and missed
the worst of two corners, in both orders              the corner of least margin
a missing run, a figure missing from one run          refused
a reset planted in the deck                           the read-back check fails the run
a garbled figure file, an ngspice error in the log    the run fails
the command on one corner with 3 Monte Carlo samples  a report with every row's groups and the comparison
--monte-carlo 1 or below 0, no worker                 refused
===================================================== ========================================================

8. The screen of the sizing loop
================================

8.1 Method
----------

padra.optimise screens every trial of `padra size` in three steps. The bench first runs once at each of the eight corners without mismatch. The trial's mismatch contributions (section 7) then run at each row's screen corners, and the row's linear mean and sigma give its guard margin there. Only a trial that the contributions place inside every band is measured with Monte Carlo at the same corners, and then the Monte Carlo margins judge it. A trial outside a band keeps its linear margins, which Optuna's constraint sees as it sees Monte Carlo margins. The report of the study names, for each trial, the method that judged it.

A row's screen corners are the two corners of least nominal margin, except for sa_offset. The offset's nominal value lies inside the 0.5 mV bisection step of zero at every corner, so it cannot rank them. Its screen corners are the two of largest absolute mean plus 3 linear sigma, from contributions at all eight corners of the first trial that runs them (trial 0, the drawn amplifier), and every later trial is screened there. The corners of equal margin keep the order of the specification.

The amplifier's schematic is two mirror images, so one side of each mirrored pair of groups is run (XINL, XNL, XPL, XPCL, XPDL, XON, XOP, and the tail and the dummies, which are their own mirrors). The other side's runs are the same runs seen in the mirror. The offset changes sign, resolution_bl_ns and resolution_blb_ns swap, and a figure without a mirror entry is left out, so estimating it fails. A corner then takes 19 bench runs instead of 33. The groups must be each other's mirror image by their nets and equal in size and finger count, or the runs fail. An extracted netlist is not exactly symmetric and is always run whole.

The bench's offset search starts with no input at all. Without mismatch a symmetric amplifier then sits on its metastable point, and a small one had not resolved at the end of the 6 ns step (2 of the first 9 trials of a first study). The runs without mismatch, nominal and contribution runs, therefore raise the threshold of the BL-side input fingers by 0.1 mV, a fifth of the search's step. The Monte Carlo runs and the verification carry no such shift.

8.2 Tests
---------

tests/test_size_sense.py checks the screen in the cases below, with a toy linear method and Monte Carlo where a simulation is not the point.

=========================================================== ================================================
case                                                        expected
=========================================================== ================================================
each variable at its bounds and one step past each          accepted, refused
an odd input finger count, a garbled value                  refused
a trial whose linear margin is 0.01 inside the band         Monte Carlo at its screen corners, judged by it
a trial whose linear margin is 0.01 outside the band        judged by the contributions, no Monte Carlo run
a later trial                                               screened at the first trial's corners
two corners, mean and sigma 0.1, 4.3 mV and 0.4, 3.6 mV     the first picked, given in both orders
a layout generator that writes no GDS                       a failed trial, never best
mirrored runs                                               offset sign flipped, polarities swapped
a cell without its mirror image, or of unequal mirror       refused
sign-off bounds just inside and just past the guard band    accepted, refused
=========================================================== ================================================


8.3 Mirrored halves against whole runs
--------------------------------------

Counting the run side's variance twice is compared once with the whole runs of every group. The linear sigma of sa_offset of the hand-sized amplifier, the loop's trial 0, is set below beside the whole runs of `padra contributions --workers 2` on the same schematic. The halves come from `.venv/bin/python3 doc/sense_amp_halves.py`, which runs the loop's own screen (padra.optimise.linear_run) at all eight corners, on a checkout of commit 44d2f15, whose amplifier is the hand-sized one (395 s of ngspice CPU, 136 bench runs). The whole runs are those of runs/contributions_schematic.rst in the same commit; that file now holds the sized amplifier. The loop's runs carry the 0.1 mV shift of section 8.1 and the whole runs do not, which moves the linear mean from -0.250 to 0.250 mV at most corners.

=========== ============= ============ ==========
corner      halves (mV)   whole (mV)   difference
=========== ============= ============ ==========
tt_1v80_27  4.537         4.551        -0.3 %
ss_1v62_125 4.968         4.997        -0.6 %
ff_1v98_m40 3.990         4.021        -0.8 %
sf_1v62_125 4.479         4.546        -1.5 %
sf_1v98_125 4.351         4.461        -2.5 %
sf_1v62_m40 4.405         4.349        +1.3 %
fs_1v62_125 4.670         4.774        -2.2 %
fs_1v62_m40 4.236         4.353        -2.7 %
=========== ============= ============ ==========

The two agree within 2.7 % at every corner. A variance counted once instead of twice would read 29 % low, and a whole side counted twice 41 % high, so either slip would show. The remaining difference is of the size of the 0.5 mV step to which each pair of runs is read (section 7). Both rank ss_1v62_125 and fs_1v62_125 as the two widest corners, the screen corners of the loop.
