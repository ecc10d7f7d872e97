======================================
sense_amp: sense amplifier datasheet
======================================

1. Design
=========

sense_amp is a latch-type voltage sense amplifier on the SKY130 1.8 V devices. The bit lines drive the gates of an nfet input pair, whose drains (DL, DR) are the sources of a cross-coupled inverter pair with latch nodes XA and XB. An nfet tail switch driven by SAE connects the input pair's common source (TAIL) to ground. While SAE is low, four pfets precharge XA, XB, DL and DR to VDD and both outputs are low, so every internal node starts each decision from VDD whatever the bit lines did since the last one. When SAE rises, the side whose bit line is higher discharges its latch node first and the latch regenerates. Two inverters buffer the latch nodes, so OUT goes high when BL is above BLB and OUTB when BLB is above BL. The cell holds its own substrate and n-well taps.

The ports are listed below.

======== ========= =================================================
port     direction function
======== ========= =================================================
BL, BLB  input     bit lines, near VDD while sensing
SAE      input     sense enable, active high
OUT      output    high when BL is above BLB, buffered from XA
OUTB     output    high when BLB is above BL, buffered from XB
VDD      supply    1.8 V rail, also the n-well tie
VSS      supply    ground, also the substrate tie
======== ========= =================================================

Every finger is an instance of its own in the schematic, so the schematic and the extracted netlist draw mismatch for the same devices. The device table is written once, in xschem/sense_amp_sch.py, which writes xschem/sense_amp.sch. The layout generator reads the sizes back from the netlisted schematic. Each row of the table below stands for the BL-side group and its mirror on the BLB side (XINR, XNR, XPR, XPCR, XPDR, XOBN, XOBP), except for the tail and the dummies. The input pair, the latch and the tail carry the sizes of the sizing loop's proposal, trial 26 of its study (proposals/sense_amp.toml, section 2.5), written into the schematic by `padra apply proposals/sense_amp.toml` and called the sized cell below. The precharge and output devices keep their hand-drawn sizes, which the loop does not vary.

=============== ========== ============================ ======= ======== ========
group           type       role                         fingers W (um)   L (um)
=============== ========== ============================ ======= ======== ========
XTAIL1-2        nfet_01v8  tail switch, gate SAE        2       1.00     0.15
XINL1-8         nfet_01v8  input, gate BL, drain DL     8       1.975    0.47
XDUM1-2         nfet_01v8  dummies at the input row     2       1.975    0.47
XNL1-8          nfet_01v8  latch nfet, drain XA         8       2.64     0.15
XPL1-7          pfet_01v8  latch pfet, drain XA         7       0.945    0.15
XPCL            pfet_01v8  precharge of XA, gate SAE    1       1.00     0.15
XPDL            pfet_01v8  precharge of DL, gate SAE    1       1.00     0.15
XON             nfet_01v8  output inverter, OUT         1       2.00     0.15
XOP             pfet_01v8  output inverter, OUT         1       0.42     0.15
=============== ========== ============================ ======= ======== ========

The output inverters are skewed towards their nfet, so that they switch at 0.68 V while the latch's metastable level is 0.82 V (ss, 1.62 V, 125 C). An output therefore rises only after its latch node has left the metastable level.

2. First cut and sizing
=======================

The sizes of the input pair, the latch and the tail were chosen by the sizing loop of section 2.5, which started from a hand-sized amplifier as its trial 0 (fingers 8 of 2.00/0.50 um at the input, 12 of 4.00/0.15 um in the latch nfets, 8 of 1.00/0.15 um in the latch pfets and 6 of 1.00/0.15 um in the tail, 259.7 um2). The loop ran on a cell without the precharge pfets of DL and DR (XPDL, XPDR), which it does not vary, so the figures of section 2.5 are those of that cell. The figures of sections 2.2 to 2.4 are those of the drawn cell, with XPDL and XPDR. The first-cut runs of the hand-sized amplifier are kept in the run record "First-cut runs of the hand-sized sense amplifier".

2.1 Mismatch law
----------------

The kit draws a threshold shift for every device instance, and after extraction for every finger. For nfet_01v8 the draw is sigma = A * G(w, l) / sqrt(w * l) with A = 3.356 mV um and the geometry factor G = (1 + 0.064 / l)(1 + 0.245 / w)(1 + 0.056 / (w l)), each term with the kit's small offsets, where w and l are the finger's size in um. For pfet_01v8 the draw is added after the geometry factor, so sigma = A / sqrt(w * l) with A = 5.856 mV um. Both laws are read from the kit's continuous model files by padra.kit. A narrow, short nfet finger pays twice, through its area and through G: a finger of 1.00/0.15 um has G = 2.36 and a sigma of 20.4 mV, while 4.00/0.15 um has G = 1.59 and 6.9 mV.

2.2 Offset budget
-----------------

The input-referred offset sigma is the root sum of squares of each device group's threshold spread times the group's referral factor k (the offset change per volt of threshold change), over both sides of the cell. The referral factors are taken from the sense bench itself, with every finger of one group shifted by 20 mV of delvto from its nominal value. The table below gives the budget of the sized cell's schematic, from `.venv/bin/python3 doc/sense_amp_first_cut.py`. The "pair" column is k * sigma * sqrt(2) for the two mirrored groups.

=========== ======= ========== ===== ======= ======= ====== ===== ========
group       fingers W/L (um)   G     finger  device  k, tt  k, ss pair, ss
=========== ======= ========== ===== ======= ======= ====== ===== ========
input pair  8       1.975/0.47 1.302 4.53 mV 1.60 mV 1.075  1.050 2.38 mV
latch nfet  8       2.64/0.15  1.711 9.13 mV 3.23 mV 1.850  1.725 7.87 mV
latch pfet  7       0.945/0.15 1.000 15.6 mV 5.88 mV 0.050  0.125 1.04 mV
XA, XB pre. 1       1.00/0.15  1.000 15.1 mV 15.1 mV 0.025  0.025 0.53 mV
DL, DR pre. 1       1.00/0.15  1.000 15.1 mV 15.1 mV 0.025  0.025 0.53 mV
output nfet 1       2.00/0.15  1.829 11.2 mV 11.2 mV 0.000  0.000 0.00 mV
output pfet 1       0.42/0.15  1.000 23.3 mV 23.3 mV 0.025  0.025 0.82 mV
=========== ======= ========== ===== ======= ======= ====== ===== ========

The script runs ngspice with the engine's settings (padra.engine's .spiceinit). The predicted offset sigma is 8.87 mV at tt and 8.36 mV at ss. At ss the latch nfets hold 89 % of the predicted variance and the input pair 8 %. The offset is read to 0.5 mV, so a referral factor of 0.025 is the resolution of the step and may be zero. At zero mean the 3-sigma limit of 30 mV leaves room for a sigma of 10 mV, and the 1.5 sigma guard band of the sizing loop (section 2.5) for 6.67 mV. The drawn cell's schematic lies outside that band, while the extracted cell that the sign-off judges spreads about a third less (section 5.2).

The mismatch contributions of padra.contributions ("padra.engine: batch Monte Carlo engine", section 7) shift each group by plus and minus its finger sigma instead of 20 mV, on the same bench. Their report on the schematic, "Mismatch contributions of the schematic cells" (`padra contributions --workers 5`), gives a linear offset sigma of 8.14 mV at tt and 7.95 mV at ss, against this budget's 8.87 and 8.36 mV, 9 and 5 % lower. Both methods agree far better than the factor of 2 that the comparison must catch. The report's group table is that of its worst corner, fs, 1.62 V, -40 C, where the latch nfets' sensitivity is 2.191 and the input pair's 1.048, and the latch nfets hold 94 % of the variance. There the schematic's linear bound is -31.17 to 30.67 mV, past the 30 mV row. The sign-off judges the extracted cell, whose offset sigma is about a third lower (section 5.2) and whose bound at that corner is 17.00 mV (section 5.1).

2.3 Operating points at the decision
------------------------------------

The table below gives the operating point of one finger of each BL-side group of the sized cell's schematic at the decision, taken as the moment when XA and XB first part by 10 mV after SAE rises. The sense bench is run without mismatch, with BL 1 mV above BLB about the offset search's common level of VDD minus 25 mV, and the figures come from `.venv/bin/python3 doc/sense_amp_decision.py`. The latch pfet's voltages are given as magnitudes. The overdrive is vgs minus vth, and a device is linear where vds is below vdsat.

=========== ====== ========= ======== ======== ========== ===============
group       corner overdrive vds      vdsat    region     current, finger
=========== ====== ========= ======== ======== ========== ===============
input pair  tt     0.891 V   0.022 V  0.523 V  linear     18.9 uA
input pair  ss     0.797 V   0.024 V  0.556 V  linear     11.1 uA
latch nfet  tt     -0.030 V  0.731 V  0.060 V  saturation 10.1 uA
latch nfet  ss     -0.022 V  0.688 V  0.076 V  saturation 6.9 uA
latch pfet  tt     0.202 V   0.843 V  0.212 V  saturation 6.6 uA
latch pfet  ss     0.210 V   0.720 V  0.236 V  saturation 5.5 uA
tail        tt     1.012 V   0.167 V  0.359 V  linear     210 uA
tail        ss     0.887 V   0.167 V  0.430 V  linear     115 uA
=========== ====== ========= ======== ======== ========== ===============

The latch nodes part 274 ps after SAE at tt, at 0.96 V, and 451 ps after SAE at ss, at 0.90 V. The input devices then carry 0.80 to 0.89 V of overdrive with 22 to 24 mV across them, so they work as switches in their linear region, in series with the sources of the latch nfets. The latch nfets sit 22 to 30 mV below their threshold, in saturation, and the latch pfets conduct. The input pair refers a threshold shift to the input at about its own size (1.075 at tt and 1.050 at ss, section 2.2), and the latch nfets at 1.7 to 1.9 times theirs (1.850 and 1.725). DL and DR start each decision from VDD, so a latch nfet's threshold sets the moment at which it starts to conduct as DL or DR falls. A likely cause of the latch nfets' larger factor, not tested here, is that a latch nfet whose DL or DR floats while SAE is low settles that node about its own threshold below its drain and so cancels part of its own shift, which a node held at VDD does not. The eight latch nfet fingers of 2.64/0.15 um spread by 3.23 mV a device and the eight input fingers of 1.975/0.47 um by 1.60 mV, so the latch nfets set most of the offset. The latch pfets refer with 0.05 to 0.125, and the precharge and output devices add less than 1 mV each. The tail is common to both sides, and its sensitivity is zero in the contributions report. Its two fingers work in their linear region and carry the discharge current of section 2.4.

2.4 Regeneration time
---------------------

The resolution time at ss, 1.62 V, 125 C is estimated in three parts. The latch nodes first fall together from VDD to the metastable level V_m, at the mean discharge current of one side, t_fall = C_cm (VDD - V_m) / I. The input difference builds a latch difference dV_1 = g_d * dV_in * t_fall / C_d in that time, where g_d is the difference of the two sides' currents per volt of input. The latch then regenerates with tau = C_d / g, where g is the negative differential conductance of the latch nodes at V_m, until the losing node reaches the output inverter's threshold V_inv, a difference of 2 (V_m - V_inv). Last, the output pfet charges the output node to VDD / 2.

The table below gives the pieces of the sized cell, each from an operating point, a DC sweep of both latch nodes held on one source, or a small-signal admittance of the latch nodes at 200 MHz, in tests/test_sense_second_methods.py (`.venv/bin/python3 -m pytest -s tests/test_sense_second_methods.py`).

=========================== ============= =========================================
piece                       value         source
=========================== ============= =========================================
V_m                         0.822 V       zero of the latch-node current
V_inv                       0.682 V       OUTB at VDD / 2 in the same sweep
C_d (differential)          56.7 fF       admittance of XA with XB driven opposite
g (differential)            -1.089 mS     same admittance, real part
tau = C_d / g               52.1 ps
C_cm (common mode)          53.6 fF       admittance of XA with XB driven alike
I (mean, VDD to V_m)        163 uA        DC sweep
g_d                         0.223 mS      DC sweep with a 1 mV input split
output node                 5.9 fF        admittance of OUT, with the 5 fF load
output pull-up current      41.8 uA       operating point, OUT at VDD / 2
=========================== ============= =========================================

With a 50 mV input the estimate is 0.466 ns, against the 1 ns of the resolution row. The hand-sized cell gave 0.366 ns from the same pieces (C_d 110 fF, g -1.62 mS, C_cm 61.8 fF, I 380 uA): the sized cell's latch is smaller and its tail weaker, so its latch nodes fall more slowly and regenerate about as fast. Trial 34 of the loop, drawn before the proposal, gave 0.396 ns (C_d 44.8 fF, g -0.941 mS, C_cm 38.0 fF, I 156 uA); the sized cell's wider input pair and latch nfets add 15.5 fF to the common-mode capacitance at about the same discharge current, which slows the common-mode fall.

2.5 Sizing loop
---------------

The amplifier is the second problem of padra.optimise (`padra size signoff/sram.limits.toml --cell sense_amp`, padra.sizing). Its variables are the input pair's finger count (2 to 8, even, as the layout generator requires), W (0.42 to 2.00 um) and L (0.15 to 0.50 um), with the tail's dummies at the input pair's W and L; the latch nfets' finger count (1 to 12) and W (0.42 to 4.00 um); the latch pfets' finger count (1 to 8) and W (0.42 to 1.00 um); and the tail's finger count (1 to 6). Mirrored groups share a variable. Its rows are sa_offset at all eight corners and sa_resolution at ss, 1.62 V, 125 C, each with the 1.5 sigma guard band, and the objective is the box of the GDS that layout/sense_amp.tcl writes for the trial. A trial is screened without mismatch at every corner, then by its mismatch contributions at two screen corners, with one side of each mirrored pair run and its variance counted twice (doc/engine.rst, section 8.3). The screen corners of sa_offset are the two of largest mean plus 3 linear sigma in trial 0, the hand-sized cell, which ran its contributions at all eight corners: ss, 1.62 V, 125 C and fs, 1.62 V, 125 C. Only a trial that the contributions place inside every band is measured with padra.engine at those corners. The loop then takes its candidates by area, checks each with `signoff sim signoff/sram.toml sense --corner CORNER --samples 20` on the extracted cell of a copy with the trial applied, and verifies the first that passes with 500 engine samples at all eight corners on the schematic.

`padra size signoff/sram.limits.toml --cell sense_amp --workers 2 --samples 40 --trials 40 --startup 8` was run pinned to two cores, from the hand-sized cell as trial 0, in a checkout of commit 6bd5044. It wrote runs/size_sense_amp.rst, with the trials, the screen's verdicts, the refused candidates with their reasons and the verification of the proposal, and proposals/sense_amp.toml. The loop took 13696 s, 3 h 48 min, of wall time on 2 workers and 25031 s of ngspice CPU.

- The study of 40 trials took 4673 s, 78 minutes, against the goal of 60 minutes on 2 workers, so the goal is missed; the rest of the wall time went to the sign-off checks of nine candidates and two 500-sample verifications of about an hour each. A trial that the contributions judged took 47 to 85 s, and one measured with Monte Carlo 127 to 219 s; trial 0 took 411 s, with its contributions at all eight corners.
- The contributions judged 22 trials and placed each outside a band; Monte Carlo judged 18, and placed 17 of them inside every band.
- By area, trials 38, 36 and 35 (152.4 to 153.6 um2) and 33 and 32 (157.6 and 158.7 um2) were refused by signoff sim on their extracted cells: four held no guard band for sa_resolution at ss, 1.62 V, 125 C (1.007 to 1.121 ns as mean plus 3 sigma), and trial 35 none for sa_offset there. The schematic screen does not see the extracted cell's slower resolution: for trial 34 it is 0.551 ns over 500 schematic samples (mean plus 3 sigma) against 0.708 ns in the sign-off. Trial 34 (159.0 um2, input pair 8 x 1.535/0.42 um, latch nfets 5 x 3.18/0.15 um, latch pfets 6 x 0.935/0.15 um, tail 2 x 1.00/0.15 um) passed it. Its sizes were drawn from an earlier run of the same command that was cut off before its verification ended, and the amplifier held them until the proposal below was applied. Both runs gave the same trials in the same order (seeded sampler, deterministic trials).
- The 500-sample verification of trial 34 refused it. Its 40-sample screen had placed sa_offset 3.13 mV inside the band at the screen corners, while over 500 samples at ss, 1.62 V, 125 C the offset was -0.08 mV mean and 6.73 mV sigma, -20.26 to 20.10 mV, 0.35 mV inside the band. This was read from a second run of the same draws (seed 10002, the loop's verification seed), corner by corner on four cores (`.venv/bin/python3 doc/sense_amp_verify.py 4`). Only that corner missed: the other seven held the band by 0.74 mV (tt, 1.8 V, 27 C) to 6.17 mV (fs, 1.62 V, -40 C), and sa_resolution held it by 0.434 ns.
- The loop then refused trial 9 (sa_offset) and trial 30 (sa_resolution) by signoff sim, and verified trial 26 (181.44 um2: input pair 8 x 1.975/0.47 um, latch nfets 8 x 2.64/0.15 um, latch pfets 7 x 0.945/0.15 um, tail 2 x 1.00/0.15 um), which held every band over 500 samples, by 3.54 mV at least (tt, 1.8 V, 27 C), and sa_resolution by 0.326 ns. Its sign-off figures on the extracted cell, without XPDL and XPDR, were -12.87 to 10.82 mV (sf, 1.62 V, 125 C) and 0.82 ns. The loop proposed it.
- The screen's worst corner of sa_offset for trial 26 was ss, 1.62 V, 125 C and the 500-sample worst sf, 1.62 V, 125 C, whose guard margins differ by 0.48 mV; for sa_resolution both were ss, 1.62 V, 125 C.

The report's bit-line table, from `signoff sim signoff/sram.toml bitline --corner ss_1v62_125 --samples 20` on extracted copies with the WL-to-SAE delay then at 40 ps (section 6 gives the present 60 ps) and padra.loading on the schematic, sets the proposal beside the amplifier drawn when the loop ran, the hand-sized one:

============ ============ ============== ============== ================
amplifier    input C (fF) swing mean, mV mean - 3 sigma high-line low
============ ============ ============== ============== ================
hand-sized   16.11        54.14          38.58 mV       955.7 mV
trial 26     14.89        55.72          39.90 mV       1029.7 mV
============ ============ ============== ============== ================

The high-line low is the least over 20 samples of the lowest that BLB falls to within the bench's 0.3 ns after SAE; with the proposal the high line falls 74 mV less; the cause was not run down. With trial 34 drawn, the same bench gave 1076.2 mV at least and a swing of 46.2 mV mean minus 3 sigma (section 6).

The proposal was first applied to a scratch copy of commit f82fe0e, where `signoff run signoff/sram.toml -j 6` gave SIGNOFF OPEN with the same open items as trial 34 in 4 min 17 s on six cores. It was then applied to the project (`padra apply proposals/sense_amp.toml`, `make all`, `.venv/bin/python3 tests/faults/write_patches.py`), and the sized cell of this datasheet is trial 26. Its sign-off figures are those of section 5.1.

The screen's Monte Carlo margin is read from 40 samples, whose mean plus 3 sigma spreads by about 0.37 sigma, 2.5 mV for this cell, so a margin of 3 mV does not hold a trial inside the band over 500 samples. The 1.5 sigma band is sized for the 20-sample spread of the sign-off's own estimate and is not a guard against the screen's. A verification of all eight corners took about an hour on 2 workers, so each refused candidate cost about as much as 30 trials of the study (117 s a trial on average). The loop's verification now runs the screen corners first and each corner as a batch of its own, and stops at the first corner that misses a band (tests/test_size_sense.py); the engine fixes each draw by seed, corner and sample, so the figures do not change. The run above used the earlier verification, which ran all eight corners before deciding.

By the offset budget of section 2.2, run on the cells without XPDL and XPDR, trial 34 predicted 6.81 mV at ss against 6.29 mV for trial 26, with five latch nfet fingers of 3.18/0.15 um (3.59 mV a device) and input fingers of 1.535/0.42 um (2.07 mV).

3. Layout
=========

layout/sense_amp.tcl draws the cell in Magic from the sizes in build/netlist/sense_amp.spice and writes build/gds/sense_amp.gds. Every finger is a gate of its own, so the extracted netlist holds the same 58 devices as the schematic. The cell is a mirror image about its vertical centre line: every shape of a BL-side net lies on the mirror image of its BLB-side partner (BL and BLB, DL and DR, XA and XB, OUT and OUTB), and TAIL, SAE, VDD and VSS are symmetric in themselves. From bottom to top it holds the rows below.

============== ==============================================================
row            contents
============== ==============================================================
VSS rail       met1 over the bottom side of the p+ guard ring
tail           XTAIL fingers, SAE gates joined below the row, SAE up on met2 at the centre line
input, lower   dummy, XINL units on the left half, XINR units on the right half, dummy
input, upper   XINR units on the left half, XINL units on the right half
latch n row    output nfets outside, latch nfets inside, XA on the left and XB on the right
wells          top side of the p+ ring, the n-well and an n+ ring around the p row
latch p row    DL and DR precharge pfets by the centre line, then the XA and XB precharge pfets, each pair sharing a VDD region and one SAE gate bar, latch and output pfets outside them
VDD rail       met1 over the top side of the n+ ring
============== ==============================================================

The input pair is a cross-coupled common centroid over two rows of two-finger units (S g D g S, with TAIL as the source), so both devices' centroids lie on the centre line midway between the rows, and the mirror maps XINL onto XINR. The dummies have their gates on VSS and their diffusions on TAIL, and LVS drops them as shorted devices. BL and BLB, DL and DR, and XA and XB each cross the centre line once. At each crossing both nets use jumpers of the same length and layers with two vias each, one track apart in height. This crossing is the only departure from the mirror. On the extracted cell it leaves the two latch nodes' summed capacitances to the supplies within 2 aF of each other (3.359 fF on XA, 3.361 fF on XB), while their parts differ by about 0.1 fF: XA has 1.953 fF to VDD and 1.406 fF to VSS, XB 2.049 and 1.312 fF. DL and DR carry 7.045 and 7.085 fF of wiring capacitance in all, 0.6 % apart. These are the sums of the capacitors between each node and every other net in the netlist that `signoff extract signoff/sram.toml sense_amp` writes, which the sign-off simulates, from `python3 doc/node_capacitance.py build/extracted/sense_amp.spice xa xb dl dr`.

The ports are labelled in the top cell as listed below, and TAIL, DL, DR, XA and XB are labelled as well. The positions are those of the sized cell, from `$PYTHON_EXE doc/port_labels.py build/gds/sense_amp.gds`; the generator places them from the sizes, so they move with every resized cell.

======== ======== ==========================
port     layer    label position (um)
======== ======== ==========================
BL       met1     -5.485, 2.330
BLB      met1     5.485, 2.330
SAE      met2     0.000, -2.515
OUT      met2     -4.680, 13.980
OUTB     met2     4.680, 13.980
VDD      met1     0.000, 13.825
VSS      met1     0.000, -2.415
======== ======== ==========================

The generator reads each group's finger count and size from the netlist. It stops with an error, and writes no GDS, on a missing netlist or group, a size it cannot read, a size off the 5 nm grid or under 0.42 um wide, unequal sizes within a group, unequal finger counts between the two sides, or any Magic DRC error. The two input devices may differ in width, as under the planted fault, and their shared diffusion then steps clear of the narrower gates. The kit's SRAM macro library holds a cell of the same name, so the generator empties Magic's search path before it creates the cell, and the cell is always drawn afresh.

Without mismatch the extracted cell's offset is -0.25 mV at seven corners and +0.25 mV at fs, 1.62 V, -40 C, against +0.25 or -0.25 mV on the schematic, within the 0.5 mV step of the offset search (`signoff sim signoff/sram.toml sense --samples 0`, with and without `--schematic`). A layout whose mirror maps the input pair onto itself rather than onto the other device wires BL and BLB, and DL and DR, differently; a first layout with the input pair in one row (A B B A A B B A) gave -8.25 mV with "c" parasitics and -36.75 mV with "rc" at tt, which is why the pair stands in two rows.

3.1 Parasitics in the sign-off
------------------------------

The sign-off extracts sense_amp with "c" parasitics, set by the variable sense_parasitics in signoff/sram.toml. With "rc" the extracted cell has about 2,100 resistors and one run of the sense bench takes about four times as long (33 s against 7.6 s on one core), so the 320 runs of the bench and of its planted fault would not fit the CI job's limit of 60 minutes on two cores. The "rc" figures are run outside CI with `signoff sim signoff/sram.toml sense --samples 20 -D sense_parasitics=rc` and recorded in runs/sense_amp_rc.rst. With "rc" both rows are met, sa_offset with -15.08 to 18.53 mV at fs, 1.62 V, -40 C and sa_resolution with 0.965 ns, so the resolution row keeps only 35 ps of room on that netlist against 113 ps with "c".

4. Bench
========

The sense bench (xschem/tb_sense.sch, netlisted to build/benches/sense.spice) instantiates the cell with 5 fF on each output. SAE rises at 2 ns with 20 ps edges and stays high to the end of each 6 ns transient. The post script `python3 -m padra.measure sense` reads the bench's files and prints offset_mv and resolution_ns.

The offset is found by bisection on the differential input BL minus BLB about a common level of VDD minus 25 mV. The search spans -1024 to +1024 mV in 12 steps, so it ends on an interval of 0.5 mV, whose midpoint is printed. The range holds the largest planted offset with room to spare. With every BL-side input finger at 0.42 um (tests/faults/shrink_sense_input_min.patch) the offset's mean plus 3 sigma reaches 554.68 mV at sf, 1.98 V, 125 C in the sign-off's faults section (section 5.1). Each step sets both bit-line sources by `alter` and runs a transient, and the decision is OUT against OUTB at the end. In the steps at plus and minus 512 mV one input stands up to 231 mV above VDD, which only the gates of the input pair see. The deck never resets, because a reset would restore the parsed values and so drop any threshold shift set by `alter`. The deck writes each step's input and both outputs to sense_offset.txt, and the post script replays the search from that log.

The resolution time is measured twice, with BL at VDD and BLB 50 mV below, and with the inputs exchanged. It runs from SAE at VDD / 2 to the last VDD / 2 crossing of either output. The output that the input should raise must end above 90 % of VDD and the other below 10 %, and must cross VDD / 2 after SAE. The larger of the two times is printed as resolution_ns, and each time is printed beside it as resolution_bl_ns (BL above BLB) and resolution_blb_ns.

The post script tells a circuit that gives no figure from data that cannot be read. The table below lists the cases.

=============================================== ============================================= =========
case                                            printed                                       exit code
=============================================== ============================================= =========
a step whose outputs have not both resolved     no offset_mv, the delay figures               0
(one above 90 % and the other below 10 % of
VDD), or a boundary at either end of the range
a delay run that decides against its 50 mV      offset_mv, no resolution_ns and no time for   0
input, or whose output never crosses VDD / 2    that polarity
after SAE
a missing or empty file, an unparsed line, a    nothing                                       1
step whose input is not the midpoint of the
interval before it, an interval wider than
0.5 mV, or traces without an SAE edge
=============================================== ============================================= =========

A figure left out is named with its reason on the script's standard error, and its row fails in the sign-off for want of a value, so a planted fault that upsets the amplifier this far is caught and not lost to a crashed run. padra.engine takes the same cases as a failed sample, because its statistics need every figure of every sample.

5. Results
==========

5.1 Sign-off
------------

The table below gives the binding rows of the drawn cell after extraction with "c" parasitics, from `signoff run signoff/sram.toml -j 4`. The offset row holds mean plus and minus 3 sigma over 20 fixed-seed mismatch samples at each of the eight corners, and the resolution row mean plus 3 sigma at ss, 1.62 V, 125 C.

============== =============== =================== ================== ======
row            limit           figure              worst corner       status
============== =============== =================== ================== ======
sa_offset      -30 to 30 mV    -14.40 to 17.00 mV  fs, 1.62 V, -40 C  met
sa_resolution  1 ns            0.887 ns            ss, 1.62 V, 125 C  met
============== =============== =================== ================== ======

The worst corner of the offset is that of its upper bound, 17.00 mV at fs, 1.62 V, -40 C, which is also the corner of the widest lower bound (-14.40 mV). The offset's mean and sigma at each corner follow, from the same run's values.csv (`signoff sim signoff/sram.toml sense -j 4` runs the same bench with the same samples).

=================== ========= =========
corner              mean (mV) sigma (mV)
=================== ========= =========
tt, 1.80 V, 27 C    0.98      4.84
ss, 1.62 V, 125 C   1.03      5.00
ff, 1.98 V, -40 C   1.00      4.60
sf, 1.62 V, 125 C   1.00      5.01
sf, 1.98 V, 125 C   0.95      4.98
sf, 1.62 V, -40 C   1.18      5.07
fs, 1.62 V, 125 C   1.00      4.90
fs, 1.62 V, -40 C   1.30      5.23
=================== ========= =========

Over the 20 samples the resolution time's mean is 0.843 ns and its sigma 0.015 ns, so the row holds 0.113 ns of room. Without mismatch it is 0.837 ns at ss, 1.62 V, 125 C, 62 ps more than the cell without XPDL and XPDR gave (`signoff sim signoff/sram.toml sense --corner ss_1v62_125 --samples 0` on both), because DL and DR start each decision from VDD and carry about 1.2 fF more wiring.

Two planted faults narrow the eight fingers of XINL, and the faults section of the same run simulates sa_offset alone on each. The fault shrink_sense_input (1.975 to 1.780 um, 0.9 of the drawn width) is caught with 31.95 mV at sf, 1.98 V, 125 C, 1.95 mV outside the row, because the precharge of DL and DR raised both the offset that the narrower fingers give and its spread (section 5.6). The fault shrink_sense_input_min (every finger at 0.42 um) takes the offset to 554.68 mV at the same corner and is caught. Section 5.6 gives the width at which the row starts to catch the fault. The layout measures 11.090 x 16.615 um, 184.26 um2 (figure sense_amp.area_um2). No row of the specification limits it.

5.2 Schematic and extracted offset
----------------------------------

Each finger is an instance of its own in the schematic as well as in the extracted netlist, so both draw mismatch for the same 58 devices. The table below compares the offset at ss, 1.62 V, 125 C over 300 fixed-seed samples of the kit's own draws, from `signoff sim signoff/sram.toml sense --samples 300 --corner ss_1v62_125 -j 5`, with and without `--schematic`.

============================ ========= ========== ================
netlist                      mean (mV) sigma (mV) mean +- 3 sigma
============================ ========= ========== ================
schematic                    0.34      7.88       -23.29 to 23.97
extracted, "c" parasitics    0.50      5.39       -15.68 to 16.68
============================ ========= ========== ================

The extracted cell's sigma is 32 % lower, more than five times the standard error of the difference of two 300-sample estimates (6 %). The schematic gives its devices no source and drain areas, while the extracted fingers carry their junction areas and the wiring capacitance. That these slow the latch nodes' common-mode fall and so give the input pair longer to act is a likely cause, which was not tested. The sign-off judges the extracted cell, and the schematic view overstates its offset. Extraction with "rc" parasitics (runs/sense_amp_rc.rst) raises the offset sigma by a further 0.17 to 0.53 mV and the resolution time by 0.078 ns.

5.3 Characterisation with the engine
------------------------------------

With 500 samples at each corner on the extracted cell (`padra characterise --extracted --workers 5 --signoff-values FILE`, with FILE the values.csv of the sign-off run of section 5.1, runs/characterise_extracted.rst), the offset's mean minus and plus 3 sigma is -21.34 to 20.34 mV at its worst corner, fs, 1.62 V, -40 C, which is the sign-off's worst corner too, and the resolution's mean plus 3 sigma is 0.891 ns at ss, 1.62 V, 125 C. The engine's offset sigma is 5.29 to 6.95 mV over the eight corners, 12 to 33 % above the sign-off's 4.60 to 5.23 mV, and its mean offset is -0.63 to 0.39 mV against the sign-off's 0.95 to 1.30 mV. The sign-off draws the same 20 samples at every corner, so its means and sigmas move together. Every sign-off bound lies within 1.83 spreads of the engine's (the report's own test of agreement), each on the narrow side, so the sign-off's 20 samples read this cell's offset narrow at every corner. On the engine's figures the row keeps 8.66 mV of room.

On the cell without XPDL and XPDR, two 500-sample runs of the schematic differed by up to 12 % in offset sigma: `padra characterise --workers 4` (runs/characterise_schematic.rst) gave 5.220 mV at tt, 1.8 V, 27 C and 5.099 mV at sf, 1.62 V, -40 C, and the verification of `padra size signoff/sram.limits.toml --cell sense_amp` (runs/size_sense_amp.rst) 5.835 and 4.614 mV. They differ only in their seed. padra.engine fixes each draw by the run's seed, the corner's name and the sample's index, and the command draws with seed 10001 while the loop's verification draws with 10002, so that it does not reuse the samples of the loop's own 40-sample screens, which draw with 10001. The netlist, its 56 fingers with one draw each, the bench, the corners and the mismatch law are the same in both. The engine run again at tt, 1.8 V, 27 C through the characterisation's code on that schematic gave exactly 5.220 mV with seed 10001 and exactly 5.835 mV with seed 10002, and its first 20 samples with seed 10002 through the verification's code were the same offsets. The sigma of a 500-sample estimate spreads by 3.2 %, so two runs differ by 4.5 % at one standard deviation. Over the eight corners the ratio of the two runs has no mean shift (+1.5 % with a standard error of 1.6 %), four corners up and four down, and the largest, 2.5 standard deviations at tt, is reached by the largest of eight corners about one time in ten. The spread over the corners is wider than chance usually gives (chi-square 21.1 on 8 degrees of freedom). The linear offset of the contributions at ss, 1.62 V, 125 C (runs/contributions_schematic.rst), applied to the same draws without the simulator, gives the same ratio at every corner (correlation 0.99), so the spread belongs to the two draw sets and not to the bench or the netlist. No deck was changed. A difference in offset sigma between corners of less than about 10 % is not resolved by one 500-sample run.

5.4 Second methods
------------------

Each comparison below is run by tests/test_sense_second_methods.py (`make test`) on the schematic of the sized cell with the kit's continuous models, the ones the sign-off uses, without mismatch. The figures come from `.venv/bin/python3 -m pytest -s tests/test_sense_second_methods.py`.

================================== ====================== ================ ===========
comparison                         bench                  second method    tolerance
================================== ====================== ================ ===========
BL input gates 20 mV low, tt       +20.00 mV              +20 mV           0.6 mV
BLB input gates 20 mV low, tt      -20.00 mV              -20 mV           0.6 mV
delvto +20 mV on XINL1-8, tt       +21.50 mV              +20 mV           10 %
delvto +20 mV on XINR1-8, tt       -21.00 mV              -20 mV           10 %
resolution, 50 mV, ss              0.646 ns               0.466 ns (hand)  35 %
regeneration slope, ss             55.1 ps                52.1 ps (C/g)    25 %
================================== ====================== ================ ===========

A gate shift is made by a source in series with the gates of one input device in a copy of the cell, and it reappears within the 0.5 mV resolution of the search.

The delvto imbalance meets its 10 % tolerance, at 7.5 and 5 % over. The kit's model turns a threshold shift into a larger current change than the same gate shift. A single input finger of the hand-sized cell at 1.775 V of gate voltage gives 1.28 to 1.82 times the current change for delvto as for the gate, depending on its drain voltage (`ngspice -b doc/sense_amp_delvto.spice`), because its mobility falls with the vertical field, which the model takes from the gate overdrive plus twice the threshold. On the hand-sized cell, whose tail had six fingers against two, the imbalance gave +23.00 and -22.50 mV, 13 to 15 % over.

The hand estimate of the resolution time reads 28 % short. It leaves out the SAE edge, the kickback of the latch nodes above VDD when SAE rises, the fall of DL and DR from VDD before the latch nfets conduct, and the time that the common mode spends near V_m. The slope of the resolution time against the logarithm of the input (50 and 5 mV) gives the regeneration time constant of the transient, 55.1 ps, against 52.1 ps from C_d / g at V_m.

5.5 CACE datasheet
------------------

The rows of the sense amplifier are also written as a CACE datasheet, cace/sense_amp.yaml, which tests/test_cace_spec.py holds equal to signoff/sram.limits.toml. `make datasheet` runs it with CACE 2.13.0 on the schematic and on the extracted cell, from a template that padra.datasheet derives from xschem/tb_sense.sch, and writes doc/datasheet_sense_amp.md with the outputs' transient for a 50 mV input. Its 20 samples draw the kit's mismatch models with `.option seed` 10001 to 10020. The table below gives its figures, from `make datasheet JOBS=5`, beside the sign-off's of section 5.1.

============= ============ ================== ================= ================== =================
row           limit        datasheet          worst corner      sign-off           worst corner
============= ============ ================== ================= ================== =================
sa_offset     -30 to 30 mV -20.41 to 12.36 mV fs, 1.62 V, -40 C -14.40 to 17.00 mV fs, 1.62 V, -40 C
sa_resolution 1 ns         0.87 ns            ss, 1.62 V, 125 C 0.887 ns           ss, 1.62 V, 125 C
============= ============ ================== ================= ================== =================

Both name the same worst corners, and the datasheet's extracted offset sigma, 4.57 to 5.46 mV over the eight corners, lies within 0.3 mV of the sign-off's 4.60 to 5.23 mV at every corner. The two sets of 20 draws part in their means: the datasheet's lies at -3.25 to -4.03 mV and the sign-off's at 0.95 to 1.30 mV, while the engine's 500 samples give -0.63 to 0.39 mV (section 5.3). Each set draws the same devices at every corner, so its mean moves with the set; the gap of about 4.7 mV is about three standard errors of the difference of two 20-sample means, and its cause was not run down. The datasheet's status column reads missed for sa_offset, because it judges the schematic too, where the offset spreads by 8.05 to 10.76 mV and reaches -31.37 to 33.17 mV at fs, 1.62 V, -40 C. The sign-off judges the extracted cell (section 5.2). At tt, 1.8 V, 27 C without mismatch the offset equals that of `signoff sim signoff/sram.toml sense --corner tt_1v80_27 --samples 0` on both netlists (-0.25 mV), inside the 2 mV that make datasheet requires.

5.6 Detection of input-width faults
-----------------------------------

A planted fault narrows the eight input fingers on BL (XINL1 to XINL8) and must fail sa_offset. The table below gives the row's worst figure against their width, from the drawn 1.975 um to 0.42 um, the narrowest nfet_01v8 with a model. Each line is a copy of the project with every XINL finger at that width, built by `make all` and run by `signoff sim signoff/sram.toml sense --corner sf_1v98_125,sf_1v62_125 --samples 20` on the extracted cell, with the sign-off's own seeds, from `python3 tests/faults/detection_sweep.py --jobs 5` (runs/detection_sweep.rst). The two corners are the row's worst for every narrowed copy (sf, 1.98 V, 125 C) and one of the drawn cell's widest (sf, 1.62 V, 125 C); the drawn cell's worst corner, fs, 1.62 V, -40 C (17.00 mV, section 5.1), is not run by the sweep. The figure is mean minus or plus 3 sigma, whichever lies further from zero, and the mean and sigma are those of its corner.

=========== ========= ============ ========= ========== ====== =================
width (um)  of drawn  figure (mV)  mean (mV) sigma (mV) row    worst corner
=========== ========= ============ ========= ========== ====== =================
1.975       1.000     16.04        1.00      5.01       met    sf, 1.62 V, 125 C
1.780       0.901     31.95        18.52     4.48       missed sf, 1.98 V, 125 C
1.680       0.851     43.13        29.25     4.63       missed sf, 1.98 V, 125 C
1.580       0.800     55.28        41.48     4.60       missed sf, 1.98 V, 125 C
1.380       0.699     85.13        71.17     4.65       missed sf, 1.98 V, 125 C
1.085       0.549     155.11       136.80    6.10       missed sf, 1.98 V, 125 C
0.790       0.400     252.61       234.65    5.99       missed sf, 1.98 V, 125 C
0.420       0.213     554.68       526.73    9.32       missed sf, 1.98 V, 125 C
=========== ========= ============ ========= ========== ====== =================

The row catches a width error of the BL-side input fingers of about 9 % or more. Narrowing the fingers moves the mean by about 18 mV for each tenth of their width near the drawn size, while the sigma stays near 5 mV, so the figure crosses 30 mV near 1.80 um, 0.91 of the drawn width, interpolated between the drawn width and 1.78 um. The planted 0.9 patch (1.780 um) lies just past that point and is caught, by 1.95 mV, which is less than one spread of a 20-sample bound (about 0.54 sigma, 2.4 mV), so its catch rests on the sign-off's fixed seeds. The narrowest-width fault shrink_sense_input_min (0.42 um) takes the offset to 554.68 mV and is caught. Every width in the table stays inside the bench's search range of plus and minus 1024 mV (section 4). With the fingers at 0.42 um the delay run with BL above BLB decides wrongly and prints no time for that polarity, so sa_resolution also fails for want of a value in a full run of the row.

6. Sense-enable timing
======================

The array fires SAE a fixed time after its word line. The WL-to-SAE delay is 60 ps, from WL at half swing to SAE at half swing. It is written once, in xschem/sense_timing.sym, which the bit-line bench and the array's pattern bench place, and tests/test_bitline.py holds this section to it. The WL and SAE edges of both benches are 20 ps, so a slower word line in a macro would need a longer delay.

The delay is the shortest multiple of 10 ps that meets two rules at ss, 1.62 V, 125 C.

1. Swing. The swing of a 16-cell column at SAE clears the 30 mV row of bitline_swing by two spreads of its own 20-sample estimate (0.54 sigma each). The swing is that of the bit-line bench, a loose column of sixteen cells precharged by three bench pfets with the word line left high after SAE. Reads on the extracted array see less swing at the same delay (rule 2).
2. Read after idle. In the pattern bench on the extracted array ("sram_array: bit-cell array datasheet") the word line falls as SAE rises, so both bit lines float while the amplifier decides, and its input pair kicks them down by several hundred mV. Any difference between the two lines' capacitance, on the column or on the amplifier's inputs, turns part of that common kick into a differential one. The kick is largest when the amplifier has sat unfired long enough for its tail node to settle, as before the first read that follows the sixteen writes of each half of the checkerboard pass. Each of those two reads must see a swing that exceeds its swing at the shortest delay at which every read comes out right by the root sum of squares of the sign-off's 3 sigma offset bound (17.00 mV, section 5.1) and three sigmas of the swing at the delay under test.

The swing rule used `signoff sim signoff/sram.toml bitline --corner ss_1v62_125 --samples 20 --at t_wl_sae=50p,60p,70p -j 5` on the extracted cells. The needed figure is 30 mV plus 1.08 sigma.

========= ============== ========= =========== ======
delay     mean - 3 sigma sigma     needed      status
========= ============== ========= =========== ======
50 ps     52.1 mV        6.68 mV   37.2 mV     met
60 ps     64.2 mV        8.04 mV   38.7 mV     met
70 ps     76.2 mV        9.39 mV   40.1 mV     met
========= ============== ========= =========== ======

The read-after-idle rule used `.venv/bin/python3 doc/pattern_delay.py --jobs 3 30 35 50 60` on the extracted array and amplifiers, which prints the errors, every bit read wrong and the swing of every read toward its expected value at SAE's half swing. Columns 0 and 1 of each first read are given, then the least swing of the other 30 reads of the checkerboard pass, which follow a read 4.1 ns earlier, and the least of the 11 reads that follow writes (section 5 of the array's datasheet).

========= ====== =========================== =========================== =========== ============
delay     errors first read after the writes first read after the inverse other reads after writes
========= ====== =========================== =========================== =========== ============
30 ps     3      25.9, 33.9 mV               29.8, 23.0 mV               20.7 mV     20.7 mV
35 ps     0      33.8, 41.0 mV               35.9, 29.8 mV               26.8 mV     26.8 mV
50 ps     0      57.0, 61.9 mV               54.9, 50.5 mV               45.3 mV     45.4 mV
60 ps     0      72.3, 76.0 mV               67.5, 64.3 mV               57.7 mV     57.7 mV
========= ====== =========================== =========================== =========== ============

Every read comes out right from 35 ps. At 50 ps the least gain over the 35 ps swings is 19.0 mV against a needed 26.3 mV (sigma 6.68 mV), and at 60 ps it is 31.6 mV against 29.5 mV (sigma 8.04 mV), so the delay is 60 ps. At 30 ps the two first reads fail, and so does one read of row 2 that follows three writes, which leaves its outputs unresolved. The least swing of the array's reads at 60 ps, 57.7 mV, lies well under the bit-line bench's mean of 88.3 mV at the same delay in the swing rule's run, so an offset budget for the array starts from the pattern bench's swings, not the bit-line bench's. With the kit's mismatch models, 8 samples each at tt, 1.8 V, 27 C and at ss, 1.62 V, 125 C read every one of 1376 bits right, and the least swing of a read was 46.3 mV at ss (runs/pattern_after_writes.rst). The rule holds the systematic kick only, and the threshold moves with the layout: supply straps that load one bit line more than the other move it up (the array's datasheet, section 3).
