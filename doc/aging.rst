=========================================
NBTI aging of the pull-ups
=========================================

1. Model
========

The pull-ups of the bit cell are pfets under negative gate bias whenever their side of the cell holds a 1, so negative bias temperature instability (NBTI) raises their threshold magnitude over the cell's life. A weaker pull-up lowers the read SNM of the state that it holds. Padra applies a stated model of this shift, held as data in padra/models/nbti_65nm_sram_study.toml and read by padra.aging. Another model file with other figures serves without a change of code (`--aging-model` of `padra characterise`, `--model` of `padra age` and of the aged read bench).

The model's figures come from the study "A 65 nm test structure for SRAM device variability and NBTI statistics", section 3, Table 1 and Fig. 14, and are listed below. The study stressed 65 nm low-power pfets with an 18 A plasma-nitrided oxide at 125 C and -2.4 V on the gate, and measured the shifts at 25 C after 500 s of recovery. On SKY130 these figures are a stated scenario, not a calibration of the kit.

======================== ==================== ===========================
figure                   value                source
======================== ==================== ===========================
reference stress time    10,000 s             Table 1
mean shift there         42.2 mV              Table 1
sigma of the shift there 21.2 mV (50.3 %)     Table 1
mean against time        t^0.26               Fig. 14 and section 3
sigma against time       t^0.13               Fig. 14 and section 3
======================== ==================== ===========================

Fig. 14 spans 1 s to 10,000 s of stress, so a later time extrapolates both power laws.

2. Generator
============

Each device's shift is drawn from a defect-centric distribution, a Poisson count of traps each with an exponentially distributed shift. With mean m and sigma s at stress time t, each trap shifts by eta = s^2 / (2 m) on average and the expected count is lambda = 2 m^2 / s^2, so the shift has mean m and sigma s at every time. For the study's model eta is 5.33 mV and lambda grows from 2.39 at 100 s to 7.92 at 10,000 s. The distribution is skewed towards large shifts and never negative, while the study also saw a few negative shifts, which it puts down to trapping and de-trapping. Each device and sample draws from its own numpy stream, seeded from the run's seed, a fixed stream number, the device's name and the sample, so the aging draw is independent of the mismatch draw and the aged spread is their convolution. A sky130 pfet takes a negative delvto for a larger threshold magnitude, so a shift is applied as delvto minus the shift.

The generator's tests, run by `.venv/bin/python3 -m pytest -s tests/test_aging.py` with 4000 samples, gave the figures below. Each tolerance is 3 standard errors.

=============================================  =============================  =================
check                                          figure                         tolerance
=============================================  =============================  =================
correlation with the engine's mismatch draw    -0.015, +0.034, 0.000, -0.017  0.047
sigma over mean at 10,000 s (stated 0.50)      0.496 and 0.501                3 x 0.0059
skewness at 10,000 s (expected 0.754)          0.738 and 0.735                3 x 0.048
mean exponent, study model (0.26)              0.2598 +- 0.0017               3 standard errors
sigma exponent, study model (0.13)             0.1313 +- 0.0022               3 standard errors
exponents of a second model file (0.20, 0.10)  0.2002 and 0.1017              3 standard errors
=============================================  =============================  =================

3. Aged read bench
==================

The aged_read bench is a command bench of the sign-off (python3 -m padra.aged_read). It reads the sign-off's netlist, where extraction renumbers the devices, and finds the two pull-ups by their nets: XPU1 has its gate on QB and a diffusion on Q, XPU2 the reverse. It draws both shifts at the model's reference time from SIGNOFF_SEED, and writes a deck on the sign-off's header and netlist with the bit-cell bench's read butterfly. Each pull-up's delvto is read back once, including the kit's own mismatch draw, and then set to that value minus the shift. The read SNM is measured with XPU1 aged alone, with XPU2 aged alone and with both aged, because a cell may hold one value for its whole life, and the lowest of the three is printed as read_snm_mv. The deck never resets, and the change of each delvto is read back and checked after each case.

A fixed shift of 42.2 mV on XPU1 through delvto gives the same read SNM as a 42.2 mV source in series with XPU1's gate, which lowers its gate drive by as much (tests/test_aged_read.py, tt, 1.8 V, 27 C, schematic cell). `.venv/bin/python3 -m pytest -s tests/test_aged_read.py` printed 359.47 mV fresh, 354.84 mV by delvto and 354.49 mV by the gate source, within the test's 3 mV.

4. Aged against fresh read SNM
==============================

`PATH=$PWD/.venv/bin:$PATH signoff sim signoff/sram.toml aged_read` ran the bench on the extracted cell with 20 samples at the three corners of the stretch row read_snm_aged. For the sized cell (doc/sram_cell.rst, section 2.4) `signoff run signoff/sram.toml` gives 194.5 mV (mean minus 3 sigma, at sf, 1.62 V, 125 C) against the 60 mV of the row, where its fresh read SNM is 200.9 mV. The first drawn sizes gave 146.3 against 148.7 mV.

`padra characterise --extracted --cells sram_cell --workers 6 --report runs/characterise_aged.rst` ran 500 samples on the extracted sized cell at each of the eight corners, fresh and aged, and its table is given below. `padra size` reports the aged figure of its proposal over 200 samples on the schematic cell (runs/size.rst).

===========  =====================  ====================  ==============
corner       fresh, mean - 3 sigma  aged, mean - 3 sigma  change of mean
===========  =====================  ====================  ==============
tt_1v80_27   301.707                297.808               -3.866
ss_1v62_125  296.601                292.842               -4.223
ff_1v98_m40  299.649                296.568               -2.896
sf_1v62_125  201.457                195.083               -5.413
sf_1v98_125  215.729                210.995               -4.599
sf_1v62_m40  226.628                216.199               -9.835
fs_1v62_125  319.233                316.824               -2.413
fs_1v62_m40  331.733                326.421               -4.727
===========  =====================  ====================  ==============

At the three corners of read_snm_aged the aged figure is lowest at sf, 1.62 V, 125 C, with 195.1 mV against the fresh 201.5 mV. The largest change of the mean, 9.8 mV, is at sf, 1.62 V, -40 C. The first drawn sizes gave 153.5 against 159.4 mV at sf, 1.62 V, 125 C and a largest change of 10.3 mV, in the run of the same command before the sizing loop.

The study's shift moves the read SNM by a few mV only. The read SNM of this cell is set by the pull-down against the pass gate, and the aged pull-up weakens the high node's hold, which matters less. `padra size` reports the aged read SNM of its proposal, and with `--aged` it refuses a proposal whose aged figure misses the 1.5 sigma band; the proposal in proposals/sram.toml was made without `--aged`. `padra characterise --aged` holds it as a row of its report.

5. Read SNM against stress time
===============================

`padra age` (padra.age) runs the aged read butterfly in padra.engine's samples for a list of stress times, 100 s to 1e8 s by default with one point a decade and 600 s, the middle time of the reference study's Fig. 15. Stress time 0, the fresh cell, is always run, and the ratio of each time's mean minus 3 sigma to the fresh one is the aged-to-fresh ratio. Each sample takes one mismatch draw of the engine and one path of traps for each pull-up, on the aging stream of section 2, and every stress time runs in the same ngspice sample: a sample keeps its mismatch at every time, its shifts only grow with time, and at each time it takes the lowest read SNM of XPU1 aged alone, XPU2 aged alone and both aged, as the aged read bench of section 3 does. At stress time 0 the deck alters each delvto by zero, and tests/test_age.py checks that the figures of 3 samples then equal, bit for bit, those of the bit-cell bench on the same draws.

`padra age --workers 6` ran 500 samples on the extracted cell (netlist from `signoff extract`) at the three corners of read_snm_aged, which are the read row's two worst corners (sf at 125 C, 1.62 and 1.98 V) and tt, and wrote runs/age.rst and the plot runs/age.png. It took 7317 s of ngspice CPU and 1310 s of wall time on six cores while the CI job ran on two others. The ratio at the worst corner, sf, 1.62 V, 125 C at every time, is given below.

=================  ================  ==================  ====================
stress time (s)    mean shift (mV)   aged / fresh        mean - 3 sigma (mV)
=================  ================  ==================  ====================
0 (fresh)          0                 1                   201.457
100                12.74             0.9911              199.673
600                20.31             0.9856              198.565
1,000              23.19             0.9825              197.935
10,000             42.20             0.9684              195.083
100,000            76.79             0.9395              189.259
1e6                139.74            0.8846              178.209
1e7                254.28            0.7484              150.766
1e8                462.71            0.4152              83.637
=================  ================  ==================  ====================

At 10,000 s the figures repeat those of `padra characterise --extracted` in section 4 (195.083 mV at sf, 1.62 V, 125 C and 297.808 mV at tt), because both draw the same mismatch and the same traps from seed 10001; the sign-off's own 20-sample figure at that time is 194.5 mV (`signoff run signoff/sram.toml`, section 4). Above 10,000 s the shifts extrapolate the power laws of the source beyond its Fig. 14, to a mean of 463 mV at 1e8 s, so those points say what the scenario implies, not what SKY130 pfets do.

Comparison with the reference study. Fig. 15 of "A 65 nm test structure for SRAM device variability and NBTI statistics" (section 4) gives the SNM of its 65 nm 6T cell at the 3 sigma point as a fraction of the unstressed one after 100 s, 600 s and 10,000 s of stress, once with the mean shift of the pull-ups alone and once with the shift's spread added. The text of the paper held here keeps the figure's axis labels, 0.80 to 0.90, but not the heights of its bars, so the study's ratios can be read only as lying in that span: a loss of 10 to 20 % of the 3 sigma SNM within 10,000 s. Under the same stated shifts the drawn SKY130 cell loses 0.9 % at 100 s, 1.4 % at 600 s and 3.2 % at 10,000 s at its worst corner, a third of the study's least loss or less, and it reaches a ratio near 0.88 only at 1e6 s, on a shift extrapolated to 140 mV. Two causes stand out in runs/age.rst. The read SNM of this cell is set by the pull-down against the pass gate, and the aged pull-up's sensitivity is small: S = +0.123 mV per mV of delvto at sf, 1.62 V, 125 C (section 3 of the report), so the 42.2 mV mean shift moves the mean by 5.4 mV out of a fresh mean minus 3 sigma of 201.5 mV. And the shift's spread adds little to the cell's own: sigma grows from 19.05 to 19.37 mV at 10,000 s, so of the 6.4 mV that mean minus 3 sigma loses, 5.4 mV is the mean and about 1.0 mV the added spread, where the study's figure shows the spread as a visible second step. The study's devices, supply and threshold are not SKY130's, and the shifts it measured were accelerated at -2.4 V and 125 C; the comparison is of a scenario, not a prediction for this kit.

Second method. At 10,000 s, runs/age.rst, section 3, sets the aged sigma from the fresh sigma and the pull-ups' sensitivities, sqrt(sigma_fresh^2 + sum of S^2 sigma_shift^2) with sigma_shift = 21.2 mV, beside the Monte Carlo figure, and the mean's change, -(sum of S) times the 42.2 mV mean shift, beside the sampled one. The sensitivities come from padra.contributions' runs on the same netlist and corner (one finger sigma up and down, the lobe of lesser nominal read SNM). The figures, all in mV, are given below.

===========  =====================  ======================  ==================  ===================  ===========================  ==========================
corner       mean change, linear    mean change, sampled    aged sigma, linear  aged sigma, sampled  aging part of sigma, linear  sigma of the change, sampled
===========  =====================  ======================  ==================  ===================  ===========================  ==========================
tt_1v80_27   -3.673                 -3.866                  19.418              19.341               1.851                        2.089
sf_1v62_125  -5.153                 -5.413                  19.230              19.373               2.603                        2.998
sf_1v98_125  -4.278                 -4.599                  20.747              20.675               2.199                        2.354
===========  =====================  ======================  ==================  ===================  ===========================  ==========================

The linear mean change is within 8 % of the sampled one at each corner, with the same sign. The aging part of sigma, set beside the sigma of each sample's change from its own fresh figure, is within 16 % (the change is skewed, as the shift is, and the lowest of three cases is not linear). The aged sigmas agree within 1 %, but only because the aging part adds in quadrature to a fresh sigma seven to ten times larger; the difference sqrt(sigma_aged^2 - sigma_fresh^2) of two sampled sigmas (0.66 to 3.51 mV in the report) is too noisy at 500 samples to judge the aging part by.
