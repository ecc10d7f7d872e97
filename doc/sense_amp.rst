======================================
sense_amp: sense amplifier datasheet
======================================

1. Design
=========

sense_amp is a latch-type voltage sense amplifier on the SKY130 1.8 V devices. The bit lines drive the gates of an nfet input pair, whose drains (DL, DR) are the sources of a cross-coupled inverter pair with latch nodes XA and XB. An nfet tail switch driven by SAE connects the input pair's common source (TAIL) to ground. While SAE is low, two pfets precharge XA and XB to VDD and both outputs are low. When SAE rises, the side whose bit line is higher discharges its latch node first and the latch regenerates. Two inverters buffer the latch nodes, so OUT goes high when BL is above BLB and OUTB when BLB is above BL. The cell holds its own substrate and n-well taps.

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

Every finger is an instance of its own in the schematic, so the schematic and the extracted netlist draw mismatch for the same devices. The device table is written once, in xschem/sense_amp_sch.py, which writes xschem/sense_amp.sch. The layout generator reads the sizes back from the netlisted schematic. Each row of the table below stands for the BL-side group and its mirror on the BLB side (XINR, XNR, XPR, XPCR, XOBN, XOBP), except for the tail and the dummies.

=============== ========== ============================ ======= ======== ========
group           type       role                         fingers W (um)   L (um)
=============== ========== ============================ ======= ======== ========
XTAIL1-6        nfet_01v8  tail switch, gate SAE        6       1.00     0.15
XINL1-8         nfet_01v8  input, gate BL, drain DL     8       2.00     0.50
XDUM1-2         nfet_01v8  dummies at the input row     2       2.00     0.50
XNL1-12         nfet_01v8  latch nfet, drain XA         12      4.00     0.15
XPL1-8          pfet_01v8  latch pfet, drain XA         8       1.00     0.15
XPCL            pfet_01v8  precharge of XA, gate SAE    1       1.00     0.15
XON             nfet_01v8  output inverter, OUT         1       2.00     0.15
XOP             pfet_01v8  output inverter, OUT         1       0.42     0.15
=============== ========== ============================ ======= ======== ========

The output inverters are skewed towards their nfet, so that they switch at 0.68 V while the latch's metastable level is 0.76 V (ss, 1.62 V, 125 C). An output therefore rises only after its latch node has left the metastable level.

2. First cut
============

2.1 Mismatch law
----------------

The kit draws a threshold shift for every device instance, and after extraction for every finger. For nfet_01v8 the draw is sigma = A * G(w, l) / sqrt(w * l) with A = 3.356 mV um and the geometry factor G = (1 + 0.064 / l)(1 + 0.245 / w)(1 + 0.056 / (w l)), each term with the kit's small offsets, where w and l are the finger's size in um. For pfet_01v8 the draw is added after the geometry factor, so sigma = A / sqrt(w * l) with A = 5.856 mV um. Both laws are read from the kit's continuous model files by padra.kit. A narrow, short nfet finger pays twice, through its area and through G: a finger of 1.00/0.15 um has G = 2.36 and a sigma of 20.4 mV, while 4.00/0.15 um has G = 1.59 and 6.9 mV.

2.2 Offset budget
-----------------

The input-referred offset is the sum of each device group's threshold spread, times the group's referral factor k (the offset change per volt of threshold change), over both sides of the cell. The referral factors were taken from the sense bench itself, with every finger of one group shifted by 20 mV of delvto from its nominal value. The table below gives the budget of the drawn sizes, from `.venv/bin/python3 doc/sense_amp_first_cut.py`. The "pair" column is k * sigma * sqrt(2) for the two mirrored groups.

=========== ======= ========= ===== ======= ======= ===== ===== ========
group       fingers W/L (um)  G     finger  device  k, tt k, ss pair, ss
=========== ======= ========= ===== ======= ======= ===== ===== ========
input pair  8       2.00/0.50 1.285 4.31 mV 1.52 mV 1.150 1.125 2.43 mV
latch nfet  12      4.00/0.15 1.590 6.89 mV 1.99 mV 1.425 1.475 4.15 mV
latch pfet  8       1.00/0.15 1.000 15.1 mV 5.35 mV 0.100 0.225 1.70 mV
precharge   1       1.00/0.15 1.000 15.1 mV 15.1 mV 0.025 0.025 0.53 mV
output nfet 1       2.00/0.15 1.829 11.2 mV 11.2 mV 0.000 0.000 0.00 mV
output pfet 1       0.42/0.15 1.000 23.3 mV 23.3 mV 0.025 0.025 0.82 mV
=========== ======= ========= ===== ======= ======= ===== ===== ========

The predicted offset sigma is 4.9 mV at tt and 5.2 mV at ss. The offset is read to 0.5 mV, so a referral factor of 0.025 is the resolution of the step and may be zero. The 3-sigma limit of 30 mV leaves room for a sigma of 10 mV. The drawn sizes keep the prediction near half of that, because the row is judged on 20 samples, whose sigma estimate itself spreads by about 16 %.

The mismatch contributions of padra.contributions (doc/engine.rst, section 7) shift each group by its finger sigma instead of 20 mV, on the same bench. On the schematic (`padra contributions --workers 2`, runs/contributions_schematic.rst) they give the sensitivities in the table below beside the referral factors. Each pair of runs of the contributions method is read to one bisection step over twice the finger sigma, which is 0.058 for the input pair and 0.036 for the latch nfets.

=========== ===== ======= ============= ===== ======= =============
group       k, tt S, tt   difference    k, ss S, ss   difference
=========== ===== ======= ============= ===== ======= =============
input pair  1.150 1.102   -0.048        1.125 1.101   -0.024
latch nfet  1.425 1.343   -0.082        1.475 1.451   -0.024
=========== ===== ======= ============= ===== ======= =============

Three of the four differences lie within that step. The latch nfets' difference at tt, 0.082, is 2.3 of their steps. The referral factor came from a one-sided shift of 20 mV and the sensitivity from plus and minus 6.89 mV, so a curvature over the larger shift can part them, but its cause was not run down. Both methods agree far better than the factor of 2 that the comparison must catch. The linear offset sigma is 4.55 mV at tt and 5.00 mV at ss, against this budget's 4.9 and 5.2 mV and the 4.52 and 5.16 mV of 500 engine samples (runs/characterise_schematic.rst).

2.3 From the first cut to the drawn sizes
-----------------------------------------

The first sizes assumed that the input pair dominates the offset, as in a latch whose input pair works in saturation: four input fingers of 1.50/0.30 um a side (1.90 mV from the law), two latch nfet fingers of 1.00/0.15 um, one latch pfet of 1.00/0.15 um and two tail fingers of 1.00/0.15 um. That schematic was not kept. `signoff sim signoff/sram.toml sense --schematic --samples 20` on it gave an offset sigma of 27.3 mV at tt, which fails the row.

The referral factors explain the miss. With both bit lines near VDD the input devices have about 1.2 V of overdrive and work as switches in their linear region, while the latch nfets turn on near their threshold. A threshold shift of a latch nfet then moves the offset by 1.4 to 3 times its size, and at 1.00/0.15 um each latch finger has a sigma of 20.4 mV. Longer latch fingers raised k (2.95 at 2.00/0.50 um) faster than they lowered sigma, and a weaker tail lowered k to 1.4 but made the resolution time 1.5 ns at tt. The drawn cell therefore uses many wide, short latch fingers (twelve of 4.00/0.15 um a side), a tail of six 1.00/0.15 um fingers for speed, and eight input fingers of 2.00/0.50 um a side.

2.4 Regeneration time
---------------------

The resolution time at ss, 1.62 V, 125 C is estimated in three parts. The latch nodes first fall together from VDD to the metastable level V_m, at the mean discharge current of one side, t_fall = C_cm (VDD - V_m) / I. The input difference builds a latch difference dV_1 = g_d * dV_in * t_fall / C_d in that time, where g_d is the difference of the two sides' currents per volt of input. The latch then regenerates with tau = C_d / g, where g is the negative differential conductance of the latch nodes at V_m, until the losing node reaches the output inverter's threshold V_inv, a difference of 2 (V_m - V_inv). Last, the output pfet charges the output node to VDD / 2.

The table below gives the pieces, each from an operating point, a DC sweep of both latch nodes held on one source, or a small-signal admittance of the latch nodes at 200 MHz, in tests/test_sense_second_methods.py (`.venv/bin/python3 -m pytest -s tests/test_sense_second_methods.py`).

=========================== ============= =========================================
piece                       value         source
=========================== ============= =========================================
V_m                         0.763 V       zero of the latch-node current
V_inv                       0.682 V       OUTB at VDD / 2 in the same sweep
C_d (differential)          110 fF        admittance of XA with XB driven opposite
g (differential)            -1.62 mS      same admittance, real part
tau = C_d / g               67.8 ps
C_cm (common mode)          61.8 fF       admittance of XA with XB driven alike
I (mean, VDD to V_m)        380 uA        DC sweep
g_d                         0.497 mS      DC sweep with a 1 mV input split
output node                 5.9 fF        admittance of OUT, with the 5 fF load
output pull-up current      41.8 uA       operating point, OUT at VDD / 2
=========================== ============= =========================================

With a 50 mV input the estimate is 0.366 ns, against the 1 ns of the resolution row.

3. Layout
=========

layout/sense_amp.tcl draws the cell in Magic from the sizes in build/netlist/sense_amp.spice and writes build/gds/sense_amp.gds. Every finger is a gate of its own, so the extracted netlist holds the same 70 devices as the schematic. The cell is a mirror image about its vertical centre line: every shape of a BL-side net lies on the mirror image of its BLB-side partner (BL and BLB, DL and DR, XA and XB, OUT and OUTB), and TAIL, SAE, VDD and VSS are symmetric in themselves. From bottom to top it holds the rows below.

============== ==============================================================
row            contents
============== ==============================================================
VSS rail       met1 over the bottom side of the p+ guard ring
tail           XTAIL fingers, SAE gates joined below the row, SAE up on met2 at the centre line
input, lower   dummy, XINL units on the left half, XINR units on the right half, dummy
input, upper   XINR units on the left half, XINL units on the right half
latch n row    output nfets outside, latch nfets inside, XA on the left and XB on the right
wells          top side of the p+ ring, the n-well and an n+ ring around the p row
latch p row    precharge pfets sharing the middle VDD region, latch and output pfets outside them
VDD rail       met1 over the top side of the n+ ring
============== ==============================================================

The input pair is a cross-coupled common centroid over two rows of two-finger units (S g D g S, with TAIL as the source), so both devices' centroids lie on the centre line midway between the rows, and the mirror maps XINL onto XINR. The dummies have their gates on VSS and their diffusions on TAIL, and LVS drops them as shorted devices. BL and BLB, DL and DR, and XA and XB each cross the centre line once. At each crossing both nets use jumpers of the same length and layers with two vias each, one track apart in height. This crossing is the only departure from the mirror, and it leaves the two latch nodes' capacitances to the supplies within 15 aF of each other.

The ports are labelled in the top cell as listed below, and TAIL, DL, DR, XA and XB are labelled as well.

======== ======== ==========================
port     layer    label position (um)
======== ======== ==========================
BL       met1     -7.120, 2.355
BLB      met1     7.120, 2.355
SAE      met2     0.000, -2.575
OUT      met2     -5.940, 15.390
OUTB     met2     5.940, 15.390
VDD      met1     0.000, 15.235
VSS      met1     0.000, -2.475
======== ======== ==========================

The generator reads each group's finger count and size from the netlist. It stops with an error, and writes no GDS, on a missing netlist or group, a size it cannot read, a size off the 5 nm grid or under 0.42 um wide, unequal sizes within a group, unequal finger counts between the two sides, or any Magic DRC error. The two input devices may differ in width, as under the planted fault, and their shared diffusion then steps clear of the narrower gates. The kit's SRAM macro library holds a cell of the same name, so the generator empties Magic's search path before it creates the cell, and the cell is always drawn afresh.

A first layout placed the input pair in one row in the order A B B A A B B A. That order is a common centroid, but the cell's mirror maps it onto itself rather than onto the other device, so BL and BLB, and DL and DR, were wired differently. With no mismatch it had an offset of -8.25 mV after extraction with "c" parasitics and -36.75 mV with "rc" (tt, 1.8 V, 27 C), against -0.25 mV on the schematic. Shorting each net's extracted resistors in turn located the offset in the BL and BLB gate wiring, the XA and XB wiring and TAIL. The two-row layout gives -0.25 mV with "c" and +0.25 mV with "rc" at tt and at ss, 1.62 V, 125 C, which is within the 0.5 mV step of the offset search.

3.1 Parasitics in the sign-off
------------------------------

The sign-off extracts sense_amp with "c" parasitics, set by the variable sense_parasitics in signoff/sram.toml. With "rc" the extracted cell has about 2,100 resistors and one run of the sense bench takes about four times as long (33 s against 7.6 s on one core), so the 320 runs of the bench and of its planted fault would not fit the CI job's limit of 60 minutes on two cores. The "rc" figures are run outside CI with `signoff sim signoff/sram.toml sense --samples 20 -D sense_parasitics=rc` and recorded in runs/sense_amp_rc.rst.

4. Bench
========

The sense bench (xschem/tb_sense.sch, netlisted to build/benches/sense.spice) instantiates the cell with 5 fF on each output. SAE rises at 2 ns with 20 ps edges and stays high to the end of each 6 ns transient. The post script `python3 -m padra.measure sense` reads the bench's files and prints offset_mv and resolution_ns.

The offset is found by bisection on the differential input BL minus BLB about a common level of VDD minus 25 mV. The search spans -128 to +128 mV in 9 steps, so it ends on an interval of 0.5 mV, whose midpoint is printed. Each step sets both bit-line sources by `alter` and runs a transient, and the decision is OUT against OUTB at the end. The deck never resets, because a reset would restore the parsed values and so drop any threshold shift set by `alter`. The deck writes each step's input and both outputs to sense_offset.txt, and the post script replays the search from that log. It fails on a step whose input is not the midpoint of the interval before it, on a step whose outputs have not both resolved (one above 90 % and the other below 10 % of VDD), on an interval wider than 0.5 mV, and on a boundary at either end of the range.

The resolution time is measured twice, with BL at VDD and BLB 50 mV below, and with the inputs exchanged. It runs from SAE at VDD / 2 to the last VDD / 2 crossing of either output. The output that the input should raise must end above 90 % of VDD and the other below 10 %, and must cross VDD / 2 after SAE, or the post script fails and the run prints no figure. The larger of the two times is printed as resolution_ns, and each time is printed beside it as resolution_bl_ns (BL above BLB) and resolution_blb_ns.

5. Results
==========

5.1 Sign-off
------------

The table below gives the binding rows after extraction with "c" parasitics, from `signoff run signoff/sram.toml`. The offset row holds mean plus and minus 3 sigma over 20 fixed-seed mismatch samples at each of the eight corners, and the resolution row mean plus 3 sigma at ss, 1.62 V, 125 C.

============== =============== =================== ================== ======
row            limit           figure              worst corner       status
============== =============== =================== ================== ======
sa_offset      -30 to 30 mV    -13.03 to 10.68 mV  sf, 1.98 V, 125 C  met
sa_resolution  1 ns            0.665 ns            ss, 1.62 V, 125 C  met
============== =============== =================== ================== ======

The offset's mean and sigma at each corner follow, from the same run.

=================== ========= =========
corner              mean (mV) sigma (mV)
=================== ========= =========
tt, 1.80 V, 27 C    -1.00     3.67
ss, 1.62 V, 125 C   -1.18     3.80
ff, 1.98 V, -40 C   -0.87     3.44
sf, 1.62 V, 125 C   -1.23     3.90
sf, 1.98 V, 125 C   -1.18     3.95
sf, 1.62 V, -40 C   -0.80     3.62
fs, 1.62 V, 125 C   -1.18     3.70
fs, 1.62 V, -40 C   -0.75     3.40
=================== ========= =========

The planted fault that shrinks the eight fingers of XINL from 2.00 to 1.80 um is caught by sa_offset in the same run, with mean plus 3 sigma at 47.1 mV at sf, 1.98 V, 125 C. The layout measures 14.36 x 18.085 um, 259.7 um2 (figure sense_amp.area_um2). No row of the specification limits it.

5.2 Schematic and extracted offset
----------------------------------

Each finger is an instance of its own in the schematic as well as in the extracted netlist, so both draw mismatch for the same 70 devices. The table below compares the offset at ss, 1.62 V, 125 C over 300 fixed-seed samples, from `signoff sim signoff/sram.toml sense --samples 300 --corner ss_1v62_125`, with and without `--schematic`.

============================ ========= ========== ================
netlist                      mean (mV) sigma (mV) mean +- 3 sigma
============================ ========= ========== ================
schematic                    -0.14     4.93       -14.92 to 14.63
extracted, "c" parasitics    -0.40     4.06       -12.58 to 11.79
============================ ========= ========== ================

padra.engine drew the same devices from the kit's law, each finger on its own, with 500 samples at each corner (`padra characterise --workers 6` for the schematic, runs/characterise_schematic.rst, and `padra characterise --extracted` as in runs/characterise_extracted.rst). Its figures at the same corner are listed below. They agree with the kit's own draws within 5 % in sigma on both netlists, which is within the standard error of a 300-sample sigma (4 %) and a 500-sample one (3 %) combined.

============================ ========= ========== ================
netlist, engine              mean (mV) sigma (mV) mean +- 3 sigma
============================ ========= ========== ================
schematic                    -0.08     5.16       -15.57 to 15.41
extracted, "c" parasitics    -0.23     3.95       -12.07 to 11.61
============================ ========= ========== ================

The engine gives the extracted cell a lower sigma than the schematic at every one of the eight corners, by 3 to 24 %. At ss, 1.62 V, 125 C the kit's draws give 18 % lower and the engine's 24 % lower, about three times the standard error of the difference of two 300-sample estimates (6 %). The schematic gives its devices no source and drain areas, while the extracted fingers carry their junction areas and the wiring capacitance. That these slow the latch nodes' common-mode fall and so give the input pair longer to act is a likely cause, which was not tested here. The first-cut budget (5.2 mV at ss) lies above both. Extraction with "rc" parasitics is reported in runs/sense_amp_rc.rst.

5.3 Characterisation with the engine
------------------------------------

With 500 samples at each corner on the extracted cell (runs/characterise_extracted.rst), the offset's mean minus and plus 3 sigma is -12.31 to 11.80 mV at its worst corner (sf, 1.98 V, 125 C), and the resolution's mean plus 3 sigma is 0.660 ns at ss, 1.62 V, 125 C. The sign-off's 20-sample figures lie within 0.91 spreads of the engine's at every corner, and both name the same worst corners.

5.4 Second methods
------------------

Each comparison below is run by tests/test_sense_second_methods.py (`make test`) on the schematic cell with the kit's continuous models, the ones the sign-off uses, without mismatch. The figures come from `.venv/bin/python3 -m pytest -s tests/test_sense_second_methods.py`.

================================== ====================== ================ ===========
comparison                         bench                  second method    tolerance
================================== ====================== ================ ===========
BL input gates 20 mV low, tt       +20.50 mV              +20 mV           0.6 mV
BLB input gates 20 mV low, tt      -19.50 mV              -20 mV           0.6 mV
delvto +20 mV on XINL1-8, tt       +23.00 mV              +20 mV           10 %
delvto +20 mV on XINR1-8, tt       -22.50 mV              -20 mV           10 %
resolution, 50 mV, ss              0.501 ns               0.366 ns (hand)  35 %
regeneration slope, ss             62.8 ps                67.8 ps (C/g)    25 %
================================== ====================== ================ ===========

A gate shift is made by a source in series with the gates of one input device in a copy of the cell, and it reappears within the 0.5 mV resolution of the search.

The delvto imbalance misses its 10 % tolerance, and is listed as a miss (an expected failure in the test). Its sign is right, and it holds within a factor of 2, which the test gates. The kit's model turns a threshold shift into a larger current change than the same gate shift. A single input finger at 1.775 V of gate voltage gives 1.28 to 1.82 times the current change for delvto as for the gate, depending on its drain voltage (`ngspice -b doc/sense_amp_delvto.spice`), because its mobility falls with the vertical field, which the model takes from the gate overdrive plus twice the threshold. The offset figure of the bench is input-referred, so a threshold draw of the sign-off reads about 13 % larger as offset than its own size.

The hand estimate of the resolution time reads 27 % short. It leaves out the SAE edge, the kickback of the latch nodes above VDD when SAE rises, and the time that the common mode spends near V_m. The slope of the resolution time against the logarithm of the input (50 and 5 mV) gives the regeneration time constant of the transient, 62.8 ps, against 67.8 ps from C_d / g at V_m.

5.5 CACE datasheet
------------------

The rows of the sense amplifier are also written as a CACE datasheet, cace/sense_amp.yaml, which tests/test_cace_spec.py holds equal to signoff/sram.limits.toml. `make datasheet` runs it with CACE 2.13.0 on the schematic and on the extracted cell, from a template that padra.datasheet derives from xschem/tb_sense.sch, and writes doc/datasheet_sense_amp.md with the outputs' transient for a 50 mV input. Its 20 samples draw the kit's mismatch models with `.option seed` 10001 to 10020. The table below gives its extracted figures beside the sign-off's.

============== =============== =================== =================== ==================
row            limit           datasheet           sign-off            worst corner
============== =============== =================== =================== ==================
sa_offset      -30 to 30 mV    -8.72 to 7.17 mV    -13.03 to 10.68 mV  sf, 1.98 V, 125 C
sa_resolution  1 ns            0.66 ns             0.665 ns            ss, 1.62 V, 125 C
============== =============== =================== =================== ==================

The datasheet's extracted offset sigma is 2.4 to 2.7 mV at the eight corners, against 3.4 to 4.0 mV in the sign-off and 3.9 mV at tt over the engine's 500 samples, and its schematic sigma is 3.4 to 4.3 mV. A probe (not committed) ran the same templates through plain ngspice at tt with 80 samples (seeds 10001 to 10080) and gave 3.27 mV extracted and 4.42 mV on the schematic, against the engine's 3.91 and 4.52 mV. Both methods give the extracted cell the lower sigma, by 26 % with the kit's draws and by 13 % with the engine's; the cause was not tested. At tt, 1.8 V, 27 C without mismatch, the offset equals that of `signoff sim signoff/sram.toml sense --corner tt_1v80_27 --samples 0` on both netlists, inside the 2 mV that make datasheet requires.

6. Sense-enable timing
======================

The array fires SAE a fixed time after its word line. The WL-to-SAE delay is 40 ps, from WL at half swing to SAE at half swing. It is written once, in xschem/sense_timing.sym, which the bit-line bench places and the array's pattern bench will place, and tests/test_bitline.py holds this section to it.

The delay is the shortest multiple of 10 ps at which the swing of a 16-cell column at ss, 1.62 V, 125 C clears the 30 mV row of bitline_swing by two spreads of its own 20-sample estimate (0.54 sigma each), which is the guard. The runs below used `signoff sim signoff/sram.toml bitline --corner ss_1v62_125 --samples 20` on the extracted cells of the sized bit cell (runs/size.rst), with the delay in the symbol set for each run.

========= ============== ========= =========== ======
delay     mean - 3 sigma sigma     needed      status
========= ============== ========= =========== ======
30 ps     26.7 mV        3.9 mV    34.2 mV     short
40 ps     38.6 mV        5.2 mV    35.6 mV     met
50 ps     50.4 mV        6.5 mV    37.0 mV     met
========= ============== ========= =========== ======

The bit cell drawn before the sizing loop (pass gates 0.42/0.15 um) needed 50 ps by the same rule (40 ps gave 38.6 mV against 39.5 mV needed). The WL and SAE edges of the bench are 20 ps. A slower word line in the array would need a longer delay.
