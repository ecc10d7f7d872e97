Mismatch contributions of the extracted cells
=============================================

Made by ``padra contributions --extracted --monte-carlo 500 --workers 5`` with 5 workers. Every group of fingers that share their four nets was run with its fingers at their nominal threshold plus and then minus their finger sigma from the kit's law, after one nominal run, each corner in one engine batch. A group's sensitivity S is the figure's change per volt of common shift, its contribution is S * sigma_finger / sqrt(fingers), and the linear sigma of a row is the root sum of squares. Each lobe of hold_snm and read_snm and each polarity of sa_resolution has its own linear form, and the row's mean and sigma are those of the lesser lobe or the slower polarity over 200000 normal draws (seed 10001), one draw a group serving both parts.

The rows read_snm_aged, bitline_swing, array_pattern are on benches that padra's engine does not run, so they are not estimated.

1. sram_cell
------------

Netlist sram_cell.spice holds 6 fingers in 6 groups, so each corner took 13 runs of the bitcell bench. They took 46 s of ngspice CPU over 8 corners (0.45 s a run, model loads and each worker's repeated first run included) and 12 s of wall time.

The table below gives the linear estimate of every row at each of its corners, with the group of largest share.

============  ===========  ===========  ============  =======  =====  =======  ==========  =========================
row           corner       linear mean  linear sigma  bound    limit  margin   status      largest share
============  ===========  ===========  ============  =======  =====  =======  ==========  =========================
hold_snm      ss_1v62_125  637.552      13.709        596.425  200    396.425  met         hold_snm_qb_mv: X1 (88 %)
hold_snm      sf_1v62_125  576.951      16.783        526.603  200    326.603  met         hold_snm_qb_mv: X1 (95 %)
hold_snm      sf_1v62_m40  563.319      16.837        512.809  200    312.809  met, worst  hold_snm_qb_mv: X1 (84 %)
hold_snm      fs_1v62_125  625.763      11.085        592.508  200    392.508  met         hold_snm_q_mv: X3 (61 %)
hold_snm      fs_1v62_m40  705.557      10.285        674.701  200    474.701  met         hold_snm_qb_mv: X1 (60 %)
read_snm      tt_1v80_27   359.450      19.981        299.508  60     239.508  met         read_snm_qb_mv: X1 (40 %)
read_snm      ss_1v62_125  359.140      19.526        300.561  60     240.561  met         read_snm_qb_mv: X5 (37 %)
read_snm      ff_1v98_m40  359.301      20.065        299.108  60     239.108  met         read_snm_qb_mv: X1 (46 %)
read_snm      sf_1v62_125  260.452      19.638        201.538  60     141.538  met, worst  read_snm_q_mv: X3 (46 %)
read_snm      sf_1v98_125  278.198      20.805        215.784  60     155.784  met         read_snm_q_mv: X3 (52 %)
read_snm      sf_1v62_m40  282.716      17.735        229.512  60     169.512  met         read_snm_q_mv: X2 (37 %)
read_snm      fs_1v62_125  375.517      20.021        315.454  60     255.454  met         read_snm_q_mv: X2 (39 %)
read_snm      fs_1v62_m40  395.724      20.053        335.566  60     275.566  met         read_snm_q_mv: X2 (41 %)
write_margin  tt_1v80_27   654.382      42.644        526.450  200    326.450  met         X5 (89 %)
write_margin  ss_1v62_125  457.097      42.077        330.867  200    130.867  met         X5 (87 %)
write_margin  ff_1v98_m40  830.651      42.675        702.626  200    502.626  met         X5 (90 %)
write_margin  sf_1v62_125  663.253      41.512        538.716  200    338.716  met         X5 (88 %)
write_margin  sf_1v98_125  858.399      42.778        730.066  200    530.066  met         X5 (82 %)
write_margin  sf_1v62_m40  696.971      40.594        575.191  200    375.191  met         X5 (93 %)
write_margin  fs_1v62_125  406.695      43.666        275.696  200    75.696   met, worst  X5 (87 %)
write_margin  fs_1v62_m40  442.425      41.541        317.801  200    117.801  met         X5 (91 %)
============  ===========  ===========  ============  =======  =====  =======  ==========  =========================

Row hold_snm at sf_1v62_m40, part hold_snm_q_mv: nominal 575.440, linear sigma 20.747.

=====  =========  =======================  =======  =================  ==========  ============  =========  =========
group  type       nets                     fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=====  =========  =======================  =======  =================  ==========  ============  =========  =========
X3     nfet_01v8  g QB, d/s Q/VSS, b VSS   1        33.37              +0.5714     +19.07        84.5       -0.00
X0     pfet_01v8  g QB, d/s Q/VDD, b VDD   1        21.22              +0.3838     +8.146        15.4       -0.00
X1     nfet_01v8  g Q, d/s QB/VSS, b VSS   1        33.37              -0.01621    -0.541        0.1        -0.03
X4     pfet_01v8  g Q, d/s QB/VDD, b VDD   1        21.22              -0.02022    -0.4291       0.0        -0.01
X2     nfet_01v8  g WL, d/s BLB/QB, b VSS  1        45.12              +2.965e-10  +1.338e-08    0.0        -0.72
X5     nfet_01v8  g WL, d/s BL/Q, b VSS    1        45.12              +0          +0            0.0        -
=====  =========  =======================  =======  =================  ==========  ============  =========  =========

Row hold_snm at sf_1v62_m40, part hold_snm_qb_mv: nominal 575.440, linear sigma 20.747.

=====  =========  =======================  =======  =================  ==========  ============  =========  =========
group  type       nets                     fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=====  =========  =======================  =======  =================  ==========  ============  =========  =========
X1     nfet_01v8  g Q, d/s QB/VSS, b VSS   1        33.37              +0.5714     +19.07        84.5       -0.00
X4     pfet_01v8  g Q, d/s QB/VDD, b VDD   1        21.22              +0.3838     +8.146        15.4       -0.00
X3     nfet_01v8  g QB, d/s Q/VSS, b VSS   1        33.37              -0.01621    -0.541        0.1        -0.03
X0     pfet_01v8  g QB, d/s Q/VDD, b VDD   1        21.22              -0.02022    -0.4291       0.0        -0.01
X5     nfet_01v8  g WL, d/s BL/Q, b VSS    1        45.12              +2.955e-10  +1.333e-08    0.0        -0.72
X2     nfet_01v8  g WL, d/s BLB/QB, b VSS  1        45.12              +0          +0            0.0        -
=====  =========  =======================  =======  =================  ==========  ============  =========  =========

Row read_snm at sf_1v62_125, part read_snm_q_mv: nominal 280.179, linear sigma 27.853.

=====  =========  =======================  =======  =================  ==========  ============  =========  =========
group  type       nets                     fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=====  =========  =======================  =======  =================  ==========  ============  =========  =========
X3     nfet_01v8  g QB, d/s Q/VSS, b VSS   1        33.37              +0.5646     +18.84        45.8       -0.01
X2     nfet_01v8  g WL, d/s BLB/QB, b VSS  1        45.12              +0.3664     +16.53        35.2       -0.00
X1     nfet_01v8  g Q, d/s QB/VSS, b VSS   1        33.37              -0.3552     -11.86        18.1       -0.03
X0     pfet_01v8  g QB, d/s Q/VDD, b VDD   1        21.22              +0.1228     +2.606        0.9        -0.02
X4     pfet_01v8  g Q, d/s QB/VDD, b VDD   1        21.22              -0.0006787  -0.0144       0.0        -0.11
X5     nfet_01v8  g WL, d/s BL/Q, b VSS    1        45.12              +5.051e-06  +0.0002279    0.0        3.38
=====  =========  =======================  =======  =================  ==========  ============  =========  =========

Row read_snm at sf_1v62_125, part read_snm_qb_mv: nominal 280.179, linear sigma 27.853.

=====  =========  =======================  =======  =================  ==========  ============  =========  =========
group  type       nets                     fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=====  =========  =======================  =======  =================  ==========  ============  =========  =========
X1     nfet_01v8  g Q, d/s QB/VSS, b VSS   1        33.37              +0.5646     +18.84        45.8       -0.01
X5     nfet_01v8  g WL, d/s BL/Q, b VSS    1        45.12              +0.3664     +16.53        35.2       -0.00
X3     nfet_01v8  g QB, d/s Q/VSS, b VSS   1        33.37              -0.3552     -11.86        18.1       -0.03
X4     pfet_01v8  g Q, d/s QB/VDD, b VDD   1        21.22              +0.1228     +2.606        0.9        -0.02
X0     pfet_01v8  g QB, d/s Q/VDD, b VDD   1        21.22              -0.0006787  -0.0144       0.0        -0.11
X2     nfet_01v8  g WL, d/s BLB/QB, b VSS  1        45.12              +5.051e-06  +0.0002279    0.0        3.38
=====  =========  =======================  =======  =================  ==========  ============  =========  =========

Row write_margin at fs_1v62_125: nominal 406.695, linear sigma 43.666.

=====  =========  =======================  =======  =================  ==========  ============  =========  =========
group  type       nets                     fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=====  =========  =======================  =======  =================  ==========  ============  =========  =========
X5     nfet_01v8  g WL, d/s BL/Q, b VSS    1        45.12              -0.901      -40.65        86.7       -0.00
X2     nfet_01v8  g WL, d/s BLB/QB, b VSS  1        45.12              -0.2477     -11.18        6.6        0.00
X1     nfet_01v8  g Q, d/s QB/VSS, b VSS   1        33.37              +0.3062     +10.22        5.5        0.00
X0     pfet_01v8  g QB, d/s Q/VDD, b VDD   1        21.22              -0.2331     -4.947        1.3        0.01
X4     pfet_01v8  g Q, d/s QB/VDD, b VDD   1        21.22              +0.01906    +0.4044       0.0        -0.21
X3     nfet_01v8  g QB, d/s Q/VSS, b VSS   1        33.37              -0.001388   -0.04633      0.0        0.24
=====  =========  =======================  =======  =================  ==========  ============  =========  =========

The table below sets the linear sigma of each row at its worst corner beside the sigma of 500 samples of padra.engine (seed 10001) on the same netlist and corner. The linear CPU is that of the corner's contribution runs, which serve every row of the bench at once. The two agree when the sigmas differ by at most 10 %.

============  ===========  ============  =================  ==============  =====  ============  =================  ==============  ===================
row           corner       linear sigma  Monte Carlo sigma  difference (%)  agree  linear bound  Monte Carlo bound  linear CPU (s)  Monte Carlo CPU (s)
============  ===========  ============  =================  ==============  =====  ============  =================  ==============  ===================
hold_snm      sf_1v62_m40  16.837        16.671             +1.0            yes    512.809       512.901            6               164
read_snm      sf_1v62_125  19.638        19.053             +3.1            yes    201.538       201.457            5               161
write_margin  fs_1v62_125  43.666        43.205             +1.1            yes    275.696       276.427            5               135
============  ===========  ============  =================  ==============  =====  ============  =================  ==============  ===================

2. sense_amp
------------

Netlist sense_amp.spice holds 70 fingers in 14 groups, so each corner took 29 runs of the sense bench. They took 528 s of ngspice CPU over 8 corners (2.28 s a run, model loads and each worker's repeated first run included) and 112 s of wall time.

The table below gives the linear estimate of every row at each of its corners, with the group of largest share.

=============  ===========  ===========  ============  =================  =========  ======  ==========  =============================
row            corner       linear mean  linear sigma  bound              limit      margin  status      largest share
=============  ===========  ===========  ============  =================  =========  ======  ==========  =============================
sa_offset      tt_1v80_27   -0.250       3.830         -11.739 to 11.239  -30 to 30  18.261  met         X8 +11 (28 %)
sa_offset      ss_1v62_125  -0.250       3.753         -11.510 to 11.010  -30 to 30  18.490  met         X13 +11 (31 %)
sa_offset      ff_1v98_m40  -0.250       3.509         -10.777 to 10.277  -30 to 30  19.223  met         X0 +7 (25 %)
sa_offset      sf_1v62_125  -0.250       3.850         -11.800 to 11.300  -30 to 30  18.200  met         X8 +11 (30 %)
sa_offset      sf_1v98_125  -0.250       3.926         -12.029 to 11.529  -30 to 30  17.971  met, worst  X8 +11 (26 %)
sa_offset      sf_1v62_m40  -0.250       3.686         -11.309 to 10.809  -30 to 30  18.691  met         X13 +11 (32 %)
sa_offset      fs_1v62_125  -0.250       3.735         -11.454 to 10.954  -30 to 30  18.546  met         X8 +11 (25 %)
sa_offset      fs_1v62_m40  -0.250       3.443         -10.579 to 10.079  -30 to 30  19.421  met         X8 +11 (30 %)
sa_resolution  ss_1v62_125  0.630        0.009         0.658              1          0.342   met, worst  resolution_blb_ns: X68 (76 %)
=============  ===========  ===========  ============  =================  =========  ======  ==========  =============================

Row sa_offset at sf_1v98_125: nominal -0.250, linear sigma 3.926.

=======  =========  ===========================  =======  =================  ==========  ============  =========  =========
group    type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=======  =========  ===========================  =======  =================  ==========  ============  =========  =========
X8 +11   nfet_01v8  g XA, d/s DR/XB, b VSS       12       6.89               -1.016      -2.021        26.5       0.00
X13 +11  nfet_01v8  g XB, d/s DL/XA, b VSS       12       6.89               +1.016      +2.021        26.5       0.00
X0 +7    nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        4.31               +1.159      +1.768        20.3       0.00
X5 +7    nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        4.31               -1.159      -1.768        20.3       0.00
X4 +7    pfet_01v8  g XA, d/s VDD/XB, b VDD      8        15.12              -0.1323     -0.7071       3.2        -0.00
X11 +7   pfet_01v8  g XB, d/s VDD/XA, b VDD      8        15.12              +0.1323     +0.7071       3.2        -0.00
X1 +5    nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   6        20.41              +0          +0            0.0        -
X3       nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              +0          +0            0.0        -
X6       pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              +0          +0            0.0        -
X16      pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              +0          +0            0.0        -
X18 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        4.31               +0          +0            0.0        -
X40      nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              +0          +0            0.0        -
X64      pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              +0          +0            0.0        -
X68      pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              +0          +0            0.0        -
=======  =========  ===========================  =======  =================  ==========  ============  =========  =========

Row sa_resolution at ss_1v62_125, part resolution_bl_ns: nominal 0.623, linear sigma 0.012.

=======  =========  ===========================  =======  =================  ==========  ============  =========  =========
group    type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=======  =========  ===========================  =======  =================  ==========  ============  =========  =========
X16      pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              -0.0004335  -0.01011      76.1       0.03
X13 +11  nfet_01v8  g XB, d/s DL/XA, b VSS       12       6.89               +0.001572   +0.003126     7.3        0.09
X1 +5    nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   6        20.41              +0.0003258  +0.002715     5.5        0.03
X5 +7    nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        4.31               -0.001447   -0.002206     3.6        0.05
X0 +7    nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        4.31               +0.001423   +0.00217      3.5        0.06
X8 +11   nfet_01v8  g XA, d/s DR/XB, b VSS       12       6.89               -0.00106    -0.002108     3.3        0.08
X4 +7    pfet_01v8  g XA, d/s VDD/XB, b VDD      8        15.12              -0.000145   -0.000775     0.4        0.01
X11 +7   pfet_01v8  g XB, d/s VDD/XA, b VDD      8        15.12              +8.357e-05  +0.0004467    0.1        0.06
X40      nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              -3.1e-05    -0.0003475    0.1        0.04
X64      pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              -9.078e-06  -0.0001373    0.0        0.00
X6       pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              +6.945e-06  +0.000105     0.0        -0.00
X68      pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -1.502e-06  -3.504e-05    0.0        -0.04
X3       nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              +1.634e-06  +1.832e-05    0.0        0.02
X18 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        4.31               -2.259e-07  -6.888e-07    0.0        0.00
=======  =========  ===========================  =======  =================  ==========  ============  =========  =========

Row sa_resolution at ss_1v62_125, part resolution_blb_ns: nominal 0.623, linear sigma 0.012.

=======  =========  ===========================  =======  =================  ==========  ============  =========  =========
group    type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=======  =========  ===========================  =======  =================  ==========  ============  =========  =========
X68      pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -0.0004337  -0.01012      75.8       0.03
X8 +11   nfet_01v8  g XA, d/s DR/XB, b VSS       12       6.89               +0.001587   +0.003157     7.4        0.09
X1 +5    nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   6        20.41              +0.000326   +0.002717     5.5        0.03
X0 +7    nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        4.31               -0.001461   -0.002228     3.7        0.06
X5 +7    nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        4.31               +0.001437   +0.002191     3.6        0.06
X13 +11  nfet_01v8  g XB, d/s DL/XA, b VSS       12       6.89               -0.001073   -0.002134     3.4        0.08
X11 +7   pfet_01v8  g XB, d/s VDD/XA, b VDD      8        15.12              -0.0001465  -0.000783     0.5        0.01
X4 +7    pfet_01v8  g XA, d/s VDD/XB, b VDD      8        15.12              +8.471e-05  +0.0004528    0.2        0.06
X3       nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              -3.125e-05  -0.0003503    0.1        0.04
X6       pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              -8.972e-06  -0.0001357    0.0        0.03
X64      pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              +6.898e-06  +0.0001043    0.0        -0.02
X16      pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              -1.519e-06  -3.544e-05    0.0        -0.04
X40      nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              +1.654e-06  +1.853e-05    0.0        0.02
X18 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        4.31               -2.32e-07   -7.075e-07    0.0        0.01
=======  =========  ===========================  =======  =================  ==========  ============  =========  =========

The table below sets the linear sigma of each row at its worst corner beside the sigma of 500 samples of padra.engine (seed 10001) on the same netlist and corner. The linear CPU is that of the corner's contribution runs, which serve every row of the bench at once. The two agree when the sigmas differ by at most 10 %.

=============  ===========  ============  =================  ==============  =====  =================  =================  ==============  ===================
row            corner       linear sigma  Monte Carlo sigma  difference (%)  agree  linear bound       Monte Carlo bound  linear CPU (s)  Monte Carlo CPU (s)
=============  ===========  ============  =================  ==============  =====  =================  =================  ==============  ===================
sa_offset      sf_1v98_125  3.926         4.019              -2.3            yes    -12.029 to 11.529  -12.313 to 11.801  62              929
sa_resolution  ss_1v62_125  0.009         0.010              -4.7            yes    0.658              0.660              63              936
=============  ===========  ============  =================  ==============  =====  =================  =================  ==============  ===================
