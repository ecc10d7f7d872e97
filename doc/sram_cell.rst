======================================
sram_cell: 6T bit cell datasheet
======================================

1. Design
=========

sram_cell is a 6T latch of two cross-coupled inverters with two nfet access devices, on the SKY130 1.8 V devices. It holds its own n-well tap and substrate tap, so a lone cell passes DRC and LVS. Q and QB are labelled on metal in the top cell, because the benches force and probe them.

The ports are listed below.

======== ========= =================================================
port     direction function
======== ========= =================================================
BL, BLB  inout     bit lines
WL       input     word line
VDD      supply    1.8 V rail, also the n-well tie
VSS      supply    ground, also the substrate tie
======== ========= =================================================

The devices and their sizes are written once, in xschem/sram_cell.sch. The layout generator layout/sram_cell.tcl reads them from the netlisted schematic. The sizes below are those of the sizing loop (section 2.4), written into the schematic by `padra apply proposals/sram.toml`.

======== ========== =============== ======== ========
device   type       role            W (um)   L (um)
======== ========== =============== ======== ========
XPD1     nfet_01v8  pull-down, Q    0.63     0.15
XPD2     nfet_01v8  pull-down, QB   0.63     0.15
XPG1     nfet_01v8  pass gate, BL   0.425    0.175
XPG2     nfet_01v8  pass gate, BLB  0.425    0.175
XPU1     pfet_01v8  pull-up, Q      0.435    0.175
XPU2     pfet_01v8  pull-up, QB     0.435    0.175
======== ========== =============== ======== ========

2. First cut
============

The first cut uses square-law devices and the drain currents of single devices at tt, 1.8 V, 27 C with gate and drain at the rail, from one operating point with the kit's models (`ngspice -b doc/first_cut.spice`). The currents are 196.5 uA for an nfet of 0.42/0.15 um, 348.9 uA for 0.70/0.15 um and 39.6 uA for a pfet of 0.42/0.30 um. Threshold magnitudes of 0.5 V (nfet) and 0.7 V (pfet at L = 0.30 um) are assumed.

2.1 Read disturbance and cell ratio
-----------------------------------

During a read of Q low, the pass gate XPG1 (saturated, gate at vdd, source at Q) fights the pull-down XPD1 (linear). With the cell ratio r = (W/L of XPD1) / (W/L of XPG1) and a = vdd - Vtn, the disturbed level is

    V_read = a * (1 - sqrt(r / (1 + r)))

The trip point V_m of the inverter XPU2 and XPD2 follows from equal saturation currents, (V_m - Vtn) * sqrt(I_PD / I_PU) = vdd - V_m - abs(Vtp), with I_PD scaled from the 0.70 um current by width. The table below gives both levels for three pull-down widths.

================= ====== =========== ======== ==================
pull-down W (um)  r      V_read (V)  V_m (V)  V_m - V_read (V)
================= ====== =========== ======== ==================
0.42              1.00   0.38        0.69     0.31
0.64              1.52   0.29        0.66     0.37
0.70              1.67   0.27        0.65     0.38
================= ====== =========== ======== ==================

A Monte Carlo screen with the kit's mismatch sections put the pull-down between 0.55 and 0.64 um for the read SNM row, so the first cut was 0.64 um.

2.2 Write and pull-up ratio
---------------------------

A write of Q from high to low needs the pass gate to pull Q below V_m against the saturated pull-up XPU1. With BL at 0 the pull-up current of 39.6 uA settles Q where the linear pass gate carries the same current, at Q = 0.14 V, well below V_m. The pull-up ratio (W/L of XPU1) / (W/L of XPG1) is 0.5. The same balance with Q at V_m gives the write trip, BL = 0.43 V. This is a lower bound, because the short-channel pass gate keeps more current at low overdrive than the square law gives.

2.3 From the first cut to the first drawn sizes
-----------------------------------------------

Before the sizing loop existed, the first cut (pull-down 0.64/0.15 um, pull-up and pass gate 0.42/0.15 um) missed the write margin row in `signoff sim signoff/sram.toml bitcell --schematic --samples 20`: 194 mV at fs, 1.62 V, 125 C against at least 200 mV, with a sigma of 60 to 65 mV. The pull-ups were lengthened to 0.30 um, which raised the write margin to 312 mV and lowered the read SNM to 120 mV, because a weaker pull-up lowers the trip point of the inverter. A pull-down of 0.70 um brought the read SNM back to 145 mV. Both rows then clear their limits by more than 1.5 sigma of the figure (read SNM sigma about 30 mV, write margin sigma about 60 mV).

2.4 Sizing loop
---------------

`padra size signoff/sram.limits.toml --workers 2` (runs/size.rst) started from the ratio first cut and ran 24 trials: the first cut, 7 scrambled Sobol points and 16 trials of Optuna's TPE sampler, over the widths of all three device pairs and the lengths of the pass gates and pull-ups. Each trial was screened without mismatch at the eight corners and then measured with 60 samples of padra.engine at each row's two corners of least nominal margin, and each row had to clear its limit by 1.5 sigma beyond mean minus 3 sigma. The smallest cell that did so was trial 12, 2.52 x 2.435 um (6.1362 um2 against 6.4118 um2 for the first drawn sizes). It held the band again over 500 samples at every corner of each row, and `signoff sim signoff/sram.toml bitcell --corner CORNER --samples 20` met every row on its extracted cell before it was proposed.

The longer pass gate (0.175 um) lets the pull-down shrink to 0.63 um while read SNM keeps 200.3 mV at sf, 1.62 V, 125 C (500 samples). The write margin binds, 272.2 mV at fs, 1.62 V, 125 C, 4.2 mV beyond the 1.5 sigma band. The read current at tt, 1.8 V, 27 C is 121 uA against 136 uA for the first drawn sizes, but the sigma of the bit-line swing fell further (6.5 against 10.9 mV at ss with a 50 ps delay), so the WL-to-SAE delay came out shorter than before (doc/sense_amp.rst, section 6). The study took 45 minutes of wall time on 2 cores, over its 30 minute goal, of which the 500-sample verification, the aged read and the sign-off runs took about 11.

The loop now screens each trial by its mismatch contributions before any Monte Carlo (doc/engine.rst, section 7). A trial is measured with its 60 samples only when the linear estimates place every row inside its band at the row's screen corners, and a trial outside is judged by the linear estimates alone. The same study was run again with the screen and the same seed, `padra size signoff/sram.limits.toml --workers 2 --output build/padra/sram_screened.toml --report runs/size_screened.rst` on commit c60f9af, pinned to 2 cores (`taskset -c 2,3`) while other runs shared the machine. It took 2213 s of wall time against 2703 s, and the study without its verification took 1520 s against about 2040 s. Four trials were judged by the contributions and never sampled. Among them is trial 6, whose 60-sample run had failed before on a butterfly with one crossing, and whose linear read SNM now lies 130 mV outside its band. The first eight trials are the same points as before, but the screen's margins of the rejected trials differ from the Monte Carlo margins, so TPE went another way from trial 8. The screened study proposes its own trial 12 (pull-down 0.670/0.150 um, pass gate 0.430/0.215 um, pull-up 0.420/0.165 um, 6.1110 um2 against 6.1362 um2), which held the band over 500 samples and met every row in `signoff sim` on its extracted cell. The drawn cell keeps the sizes of proposals/sram.toml, and runs/size_screened.rst records the screened study.

3. Layout
=========

layout/sram_cell.tcl draws the cell in Magic from the sizes in build/netlist/sram_cell.spice and writes build/gds/sram_cell.gds. The n row runs BL, XPG1, Q, XPD1, VSS, XPD2, QB, XPG2, BLB with vertical gates. The p row above it runs Q, XPU1, VDD, XPU2, QB inside the n-well, and each pull-up gate continues the pull-down gate below it. Two li1 straps in the gap between the rows make the cross-coupling. The access gates are contacted below the n row and joined by the word line.

The conductors are placed as follows.

========== ======== =================================================
net        layer    placement
========== ======== =================================================
BL, BLB    met2     vertical, full cell height, over the end contacts
WL         met1     horizontal, full cell width, at the bottom edge
VDD        met1     horizontal rail over the p row
VSS        met1     horizontal rail between the two rows
Q, QB      li1      cross-coupling straps, labelled
========== ======== =================================================

The substrate tap sits left of the p row outside the n-well, and the n-well tap right of it inside the well. The generator stops with an error on a size that it cannot read, that is off the 5 nm grid, or that is narrower than 0.42 um, and it writes no GDS while Magic's full DRC reports an error.

The written GDS measures 2.52 x 2.435 um, 6.1362 um2, over every layer with the implants (figure sram_cell.area_um2 of `signoff run signoff/sram.toml --only drc,lvs,pex`). padra.area, which the sizing loop uses, reads the same box from the GDS: 6.1362 um2 for this cell and 6.411825 um2 for the first drawn sizes, both equal to the sign-off's figure. Rails and bit lines end on the cell edges, so mirrored neighbours join up. A neighbour placed unmirrored would bring its n-well 5 nm closer to the substrate tap than the rules allow, so the array must mirror its columns.

4. Bench
========

The bitcell bench (xschem/tb_bitcell.sch, netlisted to build/benches/bitcell.spice) runs four DC sweeps and one transient in one ngspice run. Q and then QB is forced through a resistor that `alter` switches between 1 mOhm and 1 TOhm while the other node responds, once with WL low (hold) and once with WL, BL and BLB at vdd (read). For the write trip the cell holds Q high with WL and BLB at vdd while BL ramps from vdd to 0 over 200 ns. The read sweep that forces Q also records the current that the source drives into Q, which is the cell's N-curve. The post script `python3 -m padra.measure bitcell` reads the data files and prints hold_snm_mv, read_snm_mv and write_margin_mv for the rows, each lobe of both SNMs (hold_snm_q_mv and read_snm_q_mv for the lobe of the state that holds Q high, hold_snm_qb_mv and read_snm_qb_mv for QB high), and the four N-curve figures, which no row limits: svnm_mv and wtv_mv, the voltages from the stable point A to the metastable point B and from B to the other stable point C, and sinm_ua and wti_ua, the peak current between A and B and the peak magnitude between B and C. It also prints read_ua, the current that BLB's source drives into the cell at 9 ns of the write transient, before the BL ramp starts, while WL and BLB are at vdd and QB is low. This is the read current that the sizing loop prefers among cells of equal area.

Each lobe of a butterfly is the eye next to its stored state, from the outermost crossing of the two curves to the next one. Its SNM is the largest separation of the curves along the diagonal in that eye, divided by sqrt(2), and the cell's SNM is the lesser lobe. A butterfly with one crossing has an SNM of 0, and one that cannot be read (no crossing, an even count, a curve that folds back) is an error. The write margin is the BL voltage where Q first falls through vdd/2. An N-curve crosses zero three times, rising at A, falling at B and rising at C. A third stable state between them adds two crossings, and then, as with the butterflies, SVNM and SINM are taken from A to the next crossing and WTV and WTI from the last crossing but one to C. In the CI run of `signoff run signoff/sram.toml` on commit 82fdfd3, samples 2, 8 and 9 at sf, 1.62 V, -40 C had such a state, and the three-crossing rule then voided their rows. One crossing, an even count or crossings out of that order are an error.

5. Results
==========

5.1 Sign-off
------------

The table below gives the binding rows after extraction with "c" parasitics, from `signoff run signoff/sram.toml`. Each figure is mean minus 3 sigma over 20 fixed-seed mismatch samples at the worst of the row's corners.

============== ======== =========== ================== ======
row            limit    figure      worst corner       status
============== ======== =========== ================== ======
hold_snm       200 mV   504.7 mV    sf, 1.62 V, -40 C  met
read_snm       60 mV    200.9 mV    sf, 1.62 V, 125 C  met
write_margin   200 mV   248.0 mV    fs, 1.62 V, 125 C  met
bitcell_area   8 um2    6.14 um2    none               met
============== ======== =========== ================== ======

The figures are those of the sized cell. The planted fault that shrinks XPD1 from 0.63 to 0.42 um is not caught by the sized cell, and three attempts show it out of reach. The fault stays in signoff/sram.toml, the row sram:faults:shrink_pulldown in signoff/pending names the attempts, and the cell is not resized for the fault. With the first drawn sizes (pass gates 0.42/0.15 um) it was caught, with 11.5 mV at sf, 1.98 V, 125 C.

1. With XPD1 at 0.42 um the read SNM stays at 144.1 mV at sf, 1.98 V, 125 C (`signoff sim signoff/sram.toml bitcell --corner sf_1v98_125 --samples 20` on a patched copy), above the 60 mV row. The sized cell's 0.175 um pass gates keep the cell ratio high enough.
2. A narrower pull-down has no model. A one-device deck with an nfet_01v8 of 0.36/0.15 um, loading the section tt or sf of libs.tech/combined/sky130.lib.spice and run with `ngspice -b`, stops at both with "could not find a valid modelname", and a run that crashes catches nothing.
3. The bit-line bench with the patched extracted cell, at ss, 1.62 V, 125 C, beside the unpatched one, is given in the table below, with the sized sense amplifier as the column's load and the WL-to-SAE delay of 60 ps ("sense_amp: sense amplifier datasheet", section 6). Each column comes from a copy of the project, patched with `patch -p1 < tests/faults/shrink_pulldown.patch` or not, built with `make all` and run with `signoff sim signoff/sram.toml bitline --corner ss_1v62_125 --samples 20` and, for the swing without mismatch, `--samples 0`, each with its own --out folder. The bench ends 0.3 ns after SAE, before the amplifier resolves at this corner, so the read's outcome and Q are taken from copies of each run's deck with the stop time 2.3 ns after SAE and OUT, OUTB, Q and QB of cell 0 written out, by `.venv/bin/python3 doc/bitline_outcome.py OUT_SAMPLES OUT_NOMINAL` on the two --out folders. The script stops unless each copy gives the sign-off's swing back to 0.001 mV and the 20 swings give the sign-off's mean minus 3 sigma.

==================================== ================ ================
figure                               unpatched        patched
==================================== ================ ================
swing at SAE, mean                   88.2 mV          75.7 mV
swing at SAE, sigma                  7.99 mV          6.02 mV
swing at SAE, mean - 3 sigma         64.2 mV          57.6 mV
swing at SAE, least sample           71.4 mV          65.8 mV
swing at SAE, no mismatch            88.6 mV          76.7 mV
reads right (OUTB high, OUT low)     20 of 20         20 of 20
highest V(Q) of cell 0               195.1 mV         275.9 mV
V(Q) of cell 0, 2.3 ns after SAE     2.1 mV at most   7.7 mV at most
==================================== ================ ================

The weaker pull-down lets Q rise further while the word line is high and costs 12.6 mV of the mean swing, but every read comes out right, the stretch row bitline_swing (30 mV) is still met, and Q stays far below vdd/2. The best figure of the three attempts is therefore the read SNM of 144.1 mV against the 60 mV row.

5.2 Characterisation with the engine
------------------------------------

`padra characterise --extracted --workers 4 --signoff-values build/signoff/sram.sim.bitcell/spec/values.csv build/signoff/sram.sim.sense/spec/values.csv` ran the bit-cell bench on the extracted sized cell with 500 samples at each of the eight corners, with mismatch drawn by padra.engine from the kit's law (runs/characterise_extracted.rst). The table below gives each row at its worst corner beside the sign-off's 20-sample figure from `signoff sim signoff/sram.toml bitcell`, which was run just before it. `padra characterise --workers 4` gives the same on the schematic cell (runs/characterise_schematic.rst).

============== ======== ============= ============= ================== ======
row            limit    500 samples   20 samples    worst corner       status
============== ======== ============= ============= ================== ======
hold_snm       200 mV   512.9 mV      504.7 mV      sf, 1.62 V, -40 C  met
read_snm       60 mV    201.5 mV      200.9 mV      sf, 1.62 V, 125 C  met
write_margin   200 mV   276.4 mV      248.0 mV      fs, 1.62 V, 125 C  met
============== ======== ============= ============= ================== ======

Both runs find the same worst corner for every row. At every corner each sign-off figure lies within 1.34 spreads of the engine's estimate of the same bound, where the spread is the standard deviation of the difference of the two estimates (0.54 sigma for 20 samples). For the write margin the sign-off's bounds lie further out than the engine's at every corner, on both sides. Its 20 samples use the same seeds at every corner, so these differences are not independent from corner to corner.

The sizing loop's guard band holds on the extracted cell over these 500 samples. At fs, 1.62 V, 125 C the write margin has a mean of 406.0 mV and a sigma of 43.2 mV, and its mean minus 3 sigma (276.4 mV) lies 11.6 mV beyond the limit plus 1.5 sigma (264.8 mV). The read SNM at sf, 1.62 V, 125 C (sigma 19.1 mV) lies 112.9 mV beyond its band.

`padra contributions --extracted --monte-carlo 500 --workers 5` (runs/contributions.rst, doc/engine.rst, section 7) names the devices that set each spread on the extracted cell. The write margin's variance comes from the BL pass gate XPG1 by 82 to 93 % at every corner, with the BLB pass gate, the QB pull-down and the Q pull-up sharing the rest. Each read SNM lobe is set by the pull-down of its high node, the pass gate of its low node and the pull-down of its low node (46, 35 and 18 % of the variance at sf, 1.62 V, 125 C), and the pull-ups take under 1 %. The linear sigmas agree with these 500 samples within 3.1 % at each row's worst corner.

The N-curve figures are printed beside the rows, and no row limits them. At sf, 1.62 V, -40 C, SVNM and WTV have sigmas of 182 and 172 mV on the extracted cell, against 23 to 96 mV at the other corners, so their mean minus 3 sigma there means little. The distribution has two groups. `signoff sim signoff/sram.toml bitcell --corner sf_1v62_m40 --samples 20 --schematic` was run, and each sample was read with padra.measure. SVNM was 348 to 440 mV in 12 samples and 705 to 872 mV in the other 8, and SVNM plus WTV lay between 1.42 and 1.47 V in 17 of the 20. The current into Q between A and C therefore runs close to zero over a wide span of V(Q), and mismatch decides where it crosses at B. WTI spreads with it (6.1 to 24.7 uA over those samples).

5.3 Second methods
------------------

Each figure was compared once at tt, 1.8 V, 27 C on the schematic cell by tests/test_second_methods.py (`make test`). The SNM by Seevinck's series noise-source method is the largest DC source, in 1 mV steps, in series with both inverter inputs after which Q minus QB keeps its sign by more than vdd/4. The write margin by DC sweep is the BL voltage where Q crosses vdd/2 with BL swept down from vdd.

============== ================= ================= ===========
figure         bench             second method     tolerance
============== ================= ================= ===========
hold SNM       713.3 mV          713.0 mV          3 mV
read SNM       390.6 mV          390.0 mV          3 mV
write margin   642.3 mV (ramp)   647.6 mV (DC)     10 mV
============== ================= ================= ===========

SINM was compared once by tests/test_ncurve.py (`.venv/bin/python3 -m pytest -s tests/test_ncurve.py`) with the least DC current forced into Q that flips the cell from its Q-low state, stepped by 0.1 uA in a deck of its own, at tt, 1.8 V, 27 C on the schematic cell. The N-curve gave 200.29 uA and the current source 200.30 uA, within the test's 5 % (217.68 and 217.70 uA for the first drawn sizes).

The bench's 200 ns ramp reads the write margin about 5 mV low, the safe direction, because the flip lags the DC loss point by about half a nanosecond. A 2 us ramp in the same test gives 647.2 mV, which shows that the gap comes from the ramp rate.

5.4 CACE datasheet
------------------

The rows of the bit cell are also written as a CACE datasheet, cace/sram_cell.yaml, in the CACE 2.13 format. padra.spec reads it as it reads the limits file, and tests/test_cace_spec.py holds its limits and corners equal to signoff/sram.limits.toml. `make datasheet` runs it with CACE 2.13.0 on the schematic and on the extracted cell and writes doc/datasheet_sram_cell.md, with the figures at every corner, the butterflies and the N-curve. The bench is a template that padra.datasheet derives from xschem/tb_bitcell.sch by adding one code block (the corner's model file, the seed, the cell's netlist and the measurement), so the bench circuit is written once. Its 20 samples draw the kit's mismatch models with `.option seed` 10001 to 10020, where the sign-off uses 1 to 20. The table below gives its extracted figures beside the sign-off's.

============== ======== ============ ============ ==================
row            limit    datasheet    sign-off     worst corner
============== ======== ============ ============ ==================
hold_snm       200 mV   526.3 mV     504.7 mV     sf, 1.62 V, -40 C
read_snm       60 mV    194.8 mV     200.9 mV     sf, 1.62 V, 125 C
write_margin   200 mV   263.5 mV     248.0 mV     fs, 1.62 V, 125 C
============== ======== ============ ============ ==================

Against the 500-sample figure of the sizing loop's verification on the schematic, 272.2 mV (runs/size.rst), the two 20-sample write margins lie 0.4 and 1.0 spreads below. With the first drawn sizes the datasheet gave 481.1, 159.3 and 370.1 mV against the sign-off's 483.7, 148.7 and 295.5 mV. At tt, 1.8 V, 27 C without mismatch, the datasheet's hold, read and write figures equal those of `signoff sim signoff/sram.toml bitcell --corner tt_1v80_27 --samples 0` to 0.01 mV on both netlists, inside the 2 mV that make datasheet requires. That agreement needs the cell netlisted as LVS sees it, which xschem/xschemrc sets for CACE too: with the symbols' estimated junction and contact parasitics, a first CACE run read 355.6 mV of read SNM against the sign-off's 359.5 mV. The same templates run through plain ngspice, the fallback of make datasheet (`.venv/bin/python3 -m padra.datasheet --plain --jobs 6 --output DIR cace/sram_cell.yaml cace/sense_amp.yaml`), gave every figure of both datasheets unchanged.

5.5 Bit-line swing
------------------

The bit-line bench (xschem/tb_bitline.sch, written by xschem/tb_bitline_sch.py) holds a column of 16 bit cells on BL and BLB with the sense amplifier as their input load, precharged to vdd by three bench pfets of 1.00/0.15 um. Cell 0 holds Q low and reads onto BL. The other 15 hold the opposite value, so their pass-gate leakage pulls BLB down against the read. The word line rises at 1.1 ns with a 20 ps edge, and SAE follows after the WL-to-SAE delay of doc/sense_amp.rst, section 6 (60 ps). padra.measure prints swing_mv, BLB minus BL at SAE's 50 % point, for the stretch row bitline_swing. With the extracted cells, the column's load is the cells' extracted wiring, their junctions and the sense amplifier's inputs.

The table below gives the row with the drawn sense amplifier as the column's load, from `signoff sim signoff/sram.toml bitline --samples 20 -j 6`.

=============== ======== =============== =========== ======
corner          limit    mean - 3 sigma  sigma       status
=============== ======== =============== =========== ======
tt_1v80_27      30 mV    145.6 mV        13.4 mV     met
ss_1v62_125     30 mV    64.2 mV         8.04 mV     met
=============== ======== =============== =========== ======

These swings are those of the bench's loose column, with its three bench pfets and the word line left high after SAE. Reads on the extracted array part the bit lines less at the same delay, so an offset budget for the array takes its swing from the read-after-idle table of the sense amplifier's datasheet ("sense_amp: sense amplifier datasheet", section 6), whose least swing at ss, 1.62 V, 125 C is 57.7 mV without mismatch.

tests/test_bitline.py compares the bench's swing once at tt, 1.8 V, 27 C on the schematic cells with two estimates (`.venv/bin/python3 -m pytest -s tests/test_bitline.py`). The first is I t / C, from the read current of one cell with both bit lines held at vdd (121.3 uA) and the column's capacitance, measured by drawing a constant 100 uA from BL over the same fall (17.71 fF). It gives 410.8 mV against the bench's 338.0 mV, 22 % high. The gap comes from the two edges: the pass gate is still turning on during the WL edge, and the SAE edge kicks both bit lines before the sample. The second estimate takes the charge that one cell draws from its held bit lines, BL less BLB, under the bench's own word line and up to SAE at half swing (6.709 fC), over the same capacitance, which leaves out only the SAE kick and the fall of the bit line. It gives 378.8 mV, 12 % high. The test holds both estimates to 25 %, which catches a factor of 2, and I t / C also to 15 %, which it misses; that case stays in the test as a listed miss (expected failure). The same test holds the bench's read current (read_ua, 121.27 uA) to the operating point's (121.25 uA) within 2 %.

5.6 Detection of pull-down width faults
---------------------------------------

The planted fault shrink_pulldown narrows the pull-down XPD1 and should fail read_snm. The table below gives the row's worst figure against XPD1's width, from the drawn 0.63 um to 0.42 um, the narrowest nfet_01v8 with a model. Each line is a copy of the project with XPD1 at that width, built by `make all` and run by `signoff sim signoff/sram.toml bitcell --corner sf_1v98_125,sf_1v62_125 --samples 20` on the extracted cell, with the sign-off's own seeds, from `python3 tests/faults/detection_sweep.py --jobs 2` (runs/detection_sweep.rst). The two corners are the row's worst for the drawn cell (sf, 1.62 V, 125 C) and for the patched one (sf, 1.98 V, 125 C). The figure is mean minus 3 sigma, and the mean and sigma are those of its corner.

=========== ========= ============ ========= ========== ====== =================
width (um)  of drawn  figure (mV)  mean (mV) sigma (mV) row    worst corner
=========== ========= ============ ========= ========== ====== =================
0.630       1.000     200.89       264.91    21.34      met    sf, 1.62 V, 125 C
0.590       0.937     216.11       262.33    15.41      met    sf, 1.62 V, 125 C
0.550       0.873     201.19       263.87    20.89      met    sf, 1.98 V, 125 C
0.510       0.810     120.19       224.31    34.71      met    sf, 1.98 V, 125 C
0.470       0.746     103.36       229.64    42.09      met    sf, 1.98 V, 125 C
0.420       0.667     144.11       222.36    26.08      met    sf, 1.98 V, 125 C
=========== ========= ============ ========= ========== ====== =================

No legal width of XPD1 brings read_snm near its 60 mV row, so the row catches no width error of the pull-down alone. The lowest figure is 103.36 mV at 0.47 um. The mean falls by about 40 mV from 0.55 to 0.51 um and then stays near 225 mV down to 0.42 um, while the 20-sample sigma moves between 26 and 42 mV, so the figure is not monotonic in the width. The three narrowest widths share one bin of the kit's nfet_01v8 model (0.42 to 0.52 um at L = 0.15 um), and the cause of the sigma's spread within it was not run down. The read disturbance that section 2.1 describes is set by the cell ratio, and the sized cell's 0.175 um pass gates hold that ratio above 1 even at 0.42 um.

