Mismatch contributions of the extracted cells
=============================================

Made by ``padra contributions --extracted --monte-carlo 500 --workers 5`` with 5 workers. Every group of fingers that share their four nets was run with its fingers at their nominal threshold plus and then minus their finger sigma from the kit's law, after one nominal run, each corner in one engine batch. A group's sensitivity S is the figure's change per volt of common shift, its contribution is S * sigma_finger / sqrt(fingers), and the linear sigma of a row is the root sum of squares. Each lobe of hold_snm and read_snm and each polarity of sa_resolution has its own linear form, and the row's mean and sigma are those of the lesser lobe or the slower polarity over 200000 normal draws (seed 10001), one draw a group serving both parts.

The rows read_snm_aged, bitline_swing, array_pattern are on benches that padra's engine does not run, so they are not estimated.

1. sram_cell
------------

Netlist sram_cell.spice holds 6 fingers in 6 groups, so each corner took 13 runs of the bitcell bench. They took 44 s of ngspice CPU over 8 corners (0.42 s a run, model loads and each worker's repeated first run included) and 11 s of wall time.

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
hold_snm      sf_1v62_m40  16.837        16.671             +1.0            yes    512.809       512.901            5               158
read_snm      sf_1v62_125  19.638        19.053             +3.1            yes    201.538       201.457            5               158
write_margin  fs_1v62_125  43.666        43.205             +1.1            yes    275.696       276.427            5               140
============  ===========  ============  =================  ==============  =====  ============  =================  ==============  ===================

2. sense_amp
------------

Netlist sense_amp.spice holds 58 fingers in 16 groups, so each corner took 33 runs of the sense bench. They took 575 s of ngspice CPU over 8 corners (2.18 s a run, model loads and each worker's repeated first run included) and 127 s of wall time.

The table below gives the linear estimate of every row at each of its corners, with the group of largest share.

=============  ===========  ===========  ============  =================  =========  ======  ==========  ================================
row            corner       linear mean  linear sigma  bound              limit      margin  status      largest share
=============  ===========  ===========  ============  =================  =========  ======  ==========  ================================
sa_offset      tt_1v80_27   -0.250       5.775         -17.574 to 17.074  -30 to 30  12.426  met         X25 +7 (41 %)
sa_offset      ss_1v62_125  -0.250       5.809         -17.676 to 17.176  -30 to 30  12.324  met         X25 +7 (41 %)
sa_offset      ff_1v98_m40  -0.250       5.492         -16.727 to 16.227  -30 to 30  13.273  met         X25 +7 (41 %)
sa_offset      sf_1v62_125  -0.250       5.849         -17.798 to 17.298  -30 to 30  12.202  met         X29 +7 (42 %)
sa_offset      sf_1v98_125  -0.250       5.798         -17.643 to 17.143  -30 to 30  12.357  met         X25 +7 (41 %)
sa_offset      sf_1v62_m40  -0.250       6.378         -19.383 to 18.883  -30 to 30  10.617  met         X25 +7 (42 %)
sa_offset      fs_1v62_125  -0.250       5.427         -16.531 to 16.031  -30 to 30  13.469  met         X25 +7 (38 %)
sa_offset      fs_1v62_m40  0.250        6.580         -19.491 to 19.991  -30 to 30  10.009  met, worst  X25 +7 (43 %)
sa_resolution  ss_1v62_125  0.846        0.015         0.889              1          0.111   met, worst  resolution_blb_ns: X24 +1 (41 %)
=============  ===========  ===========  ============  =================  =========  ======  ==========  ================================

Row sa_offset at fs_1v62_m40: nominal 0.250, linear sigma 6.580.

======  =========  ===========================  =======  =================  ==========  ============  =========  =========
group   type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
======  =========  ===========================  =======  =================  ==========  ============  =========  =========
X25 +7  nfet_01v8  g XA, d/s DR/XB, b VSS       8        9.13               -1.342      -4.331        43.3       -0.06
X29 +7  nfet_01v8  g XB, d/s DL/XA, b VSS       8        9.13               +1.342      +4.331        43.3       0.02
X2 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        4.53               -1.048      -1.679        6.5        -0.05
X15 +7  nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        4.53               +1.048      +1.679        6.5        -0.05
X4      pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              +0.01653    +0.25         0.1        -1.00
X40     pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              -0.01653    -0.25         0.1        -1.00
X0 +6   pfet_01v8  g XB, d/s VDD/XA, b VDD      7        15.55              +0.01607    +0.09449      0.0        -1.00
X1 +6   pfet_01v8  g XA, d/s VDD/XB, b VDD      7        15.55              -0.01607    -0.09449      0.0        -1.00
X12     pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              +0          +0            0.0        -
X14     pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              +0          +0            0.0        -
X21 +1  nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        4.53               +0          +0            0.0        -
X24 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0          +0            0.0        -
X31     pfet_01v8  g SAE, d/s DR/VDD, b VDD     1        15.12              +0          +0            0.0        -
X34     nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              +0          +0            0.0        -
X35     nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              +0          +0            0.0        -
X38     pfet_01v8  g SAE, d/s DL/VDD, b VDD     1        15.12              +0          +0            0.0        -
======  =========  ===========================  =======  =================  ==========  ============  =========  =========

Row sa_resolution at ss_1v62_125, part resolution_bl_ns: nominal 0.837, linear sigma 0.017.

======  =========  ===========================  =======  =================  ==========  ============  =========  =========
group   type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
======  =========  ===========================  =======  =================  ==========  ============  =========  =========
X24 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0.0007451  +0.01076      41.4       0.03
X12     pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              -0.0004558  -0.01063      40.5       0.03
X29 +7  nfet_01v8  g XB, d/s DL/XA, b VSS       8        9.13               +0.001758   +0.005674     11.5       0.13
X25 +7  nfet_01v8  g XA, d/s DR/XB, b VSS       8        9.13               -0.0009813  -0.003167     3.6        0.13
X2 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        4.53               -0.001387   -0.002223     1.8        0.05
X15 +7  nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        4.53               +0.001035   +0.001659     1.0        0.07
X1 +6   pfet_01v8  g XA, d/s VDD/XB, b VDD      7        15.55              -0.000125   -0.0007348    0.2        -0.00
X35     nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              -2.793e-05  -0.000313     0.0        0.02
X40     pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              -1.446e-05  -0.0002186    0.0        0.00
X4      pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              +8.173e-06  +0.0001236    0.0        -0.00
X0 +6   pfet_01v8  g XB, d/s VDD/XA, b VDD      7        15.55              +1.809e-05  +0.0001063    0.0        0.16
X38     pfet_01v8  g SAE, d/s DL/VDD, b VDD     1        15.12              +2.926e-06  +4.425e-05    0.0        -0.00
X14     pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -1.544e-06  -3.603e-05    0.0        -0.05
X31     pfet_01v8  g SAE, d/s DR/VDD, b VDD     1        15.12              -1.538e-06  -2.326e-05    0.0        0.01
X34     nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              +1.545e-06  +1.732e-05    0.0        0.02
X21 +1  nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        4.53               -2.554e-07  -8.187e-07    0.0        0.01
======  =========  ===========================  =======  =================  ==========  ============  =========  =========

Row sa_resolution at ss_1v62_125, part resolution_blb_ns: nominal 0.837, linear sigma 0.017.

======  =========  ===========================  =======  =================  ==========  ============  =========  =========
group   type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
======  =========  ===========================  =======  =================  ==========  ============  =========  =========
X24 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0.0007442  +0.01074      41.3       0.03
X14     pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -0.0004558  -0.01063      40.5       0.03
X25 +7  nfet_01v8  g XA, d/s DR/XB, b VSS       8        9.13               +0.00176    +0.005678     11.5       0.13
X29 +7  nfet_01v8  g XB, d/s DL/XA, b VSS       8        9.13               -0.0009842  -0.003176     3.6        0.13
X15 +7  nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        4.53               -0.001388   -0.002225     1.8        0.05
X2 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        4.53               +0.001037   +0.001662     1.0        0.07
X0 +6   pfet_01v8  g XB, d/s VDD/XA, b VDD      7        15.55              -0.000125   -0.0007351    0.2        -0.00
X34     nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              -2.793e-05  -0.0003131    0.0        0.02
X4      pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              -1.458e-05  -0.0002205    0.0        -0.00
X40     pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              +8.198e-06  +0.0001239    0.0        -0.00
X1 +6   pfet_01v8  g XA, d/s VDD/XB, b VDD      7        15.55              +1.809e-05  +0.0001064    0.0        0.16
X31     pfet_01v8  g SAE, d/s DR/VDD, b VDD     1        15.12              +2.812e-06  +4.252e-05    0.0        -0.04
X12     pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              -1.545e-06  -3.605e-05    0.0        -0.05
X38     pfet_01v8  g SAE, d/s DL/VDD, b VDD     1        15.12              -1.658e-06  -2.507e-05    0.0        -0.06
X35     nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              +1.546e-06  +1.733e-05    0.0        0.02
X21 +1  nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        4.53               -2.555e-07  -8.189e-07    0.0        0.01
======  =========  ===========================  =======  =================  ==========  ============  =========  =========

The table below sets the linear sigma of each row at its worst corner beside the sigma of 500 samples of padra.engine (seed 10001) on the same netlist and corner. The linear CPU is that of the corner's contribution runs, which serve every row of the bench at once. The two agree when the sigmas differ by at most 10 %.

=============  ===========  ============  =================  ==============  =====  =================  =================  ==============  ===================
row            corner       linear sigma  Monte Carlo sigma  difference (%)  agree  linear bound       Monte Carlo bound  linear CPU (s)  Monte Carlo CPU (s)
=============  ===========  ============  =================  ==============  =====  =================  =================  ==============  ===================
sa_offset      fs_1v62_m40  6.580         6.946              -5.3            yes    -19.491 to 19.991  -21.337 to 20.339  78              1013
sa_resolution  ss_1v62_125  0.015         0.015              -2.2            yes    0.889              0.891              66              1063
=============  ===========  ============  =================  ==============  =====  =================  =================  ==============  ===================
