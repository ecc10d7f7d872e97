Mismatch contributions of the extracted cells
=============================================

Made by ``padra contributions --extracted --monte-carlo 500 --workers 2`` with 2 workers. Every group of fingers that share their four nets was run with its fingers at their nominal threshold plus and then minus their finger sigma from the kit's law, after one nominal run, each corner in one engine batch. A group's sensitivity S is the figure's change per volt of common shift, its contribution is S * sigma_finger / sqrt(fingers), and the linear sigma of a row is the root sum of squares. Each lobe of hold_snm and read_snm and each polarity of sa_resolution has its own linear form, and the row's mean and sigma are those of the lesser lobe or the slower polarity over 200000 normal draws (seed 10001), one draw a group serving both parts.

The rows read_snm_aged, bitline_swing, array_pattern are on benches that padra's engine does not run, so they are not estimated.

1. sram_cell
------------

Netlist sram_cell.spice holds 6 fingers in 6 groups, so each corner took 13 runs of the bitcell bench. They took 45 s of ngspice CPU over 8 corners (0.43 s a run, model loads and each worker's repeated first run included) and 25 s of wall time.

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
hold_snm      sf_1v62_m40  16.837        16.671             +1.0            yes    512.809       512.901            5               199
read_snm      sf_1v62_125  19.638        19.053             +3.1            yes    201.538       201.457            5               187
write_margin  fs_1v62_125  43.666        43.205             +1.1            yes    275.696       276.427            5               204
============  ===========  ============  =================  ==============  =====  ============  =================  ==============  ===================

2. sense_amp
------------

Netlist sense_amp.spice holds 48 fingers in 14 groups, so each corner took 29 runs of the sense bench. They took 541 s of ngspice CPU over 8 corners (2.33 s a run, model loads and each worker's repeated first run included) and 282 s of wall time.

The table below gives the linear estimate of every row at each of its corners, with the group of largest share.

=============  ===========  ===========  ============  =================  =========  ======  ==========  =============================
row            corner       linear mean  linear sigma  bound              limit      margin  status      largest share
=============  ===========  ===========  ============  =================  =========  ======  ==========  =============================
sa_offset      tt_1v80_27   -0.250       4.839         -14.768 to 14.268  -30 to 30  15.232  met         X10 +4 (28 %)
sa_offset      ss_1v62_125  -0.250       4.918         -15.005 to 14.505  -30 to 30  14.995  met         X10 +4 (32 %)
sa_offset      ff_1v98_m40  -0.750       4.576         -14.477 to 12.977  -30 to 30  15.523  met         X10 +4 (26 %)
sa_offset      sf_1v62_125  -0.250       5.094         -15.533 to 15.033  -30 to 30  14.467  met         X10 +4 (30 %)
sa_offset      sf_1v98_125  -0.750       4.999         -15.746 to 14.246  -30 to 30  14.254  met, worst  X18 +4 (31 %)
sa_offset      sf_1v62_m40  -0.250       4.652         -14.205 to 13.705  -30 to 30  15.795  met         X10 +4 (31 %)
sa_offset      fs_1v62_125  -0.250       4.562         -13.936 to 13.436  -30 to 30  16.064  met         X18 +4 (29 %)
sa_offset      fs_1v62_m40  -0.250       4.359         -13.327 to 12.827  -30 to 30  16.673  met         X10 +4 (26 %)
sa_resolution  ss_1v62_125  0.672        0.011         0.706              1          0.294   met, worst  resolution_blb_ns: X37 (54 %)
=============  ===========  ===========  ============  =================  =========  ======  ==========  =============================

Row sa_offset at sf_1v98_125: nominal -0.750, linear sigma 4.999.

======  =========  ===========================  =======  =================  ==========  ============  =========  =========
group   type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
======  =========  ===========================  =======  =================  ==========  ============  =========  =========
X18 +4  nfet_01v8  g XB, d/s DL/XA, b VSS       5        8.02               +0.7793     +2.795        31.3       0.04
X10 +4  nfet_01v8  g XA, d/s DR/XB, b VSS       5        8.02               -0.7482     -2.683        28.8       -0.00
X2 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        5.84               -1.07       -2.21         19.5       0.04
X14 +7  nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        5.84               +1.07       +2.21         19.5       0.04
X17     pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              -0.01653    -0.25         0.3        1.00
X33     pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              +0.01653    +0.25         0.3        1.00
X1 +5   pfet_01v8  g XA, d/s VDD/XB, b VDD      6        15.64              -0.03198    -0.2041       0.2        0.00
X4 +5   pfet_01v8  g XB, d/s VDD/XA, b VDD      6        15.64              +0.03198    +0.2041       0.2        0.00
X0      pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              +0          +0            0.0        -
X3 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        5.84               +0          +0            0.0        -
X6      nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              +0          +0            0.0        -
X22     nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              +0          +0            0.0        -
X28 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0          +0            0.0        -
X37     pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              +0          +0            0.0        -
======  =========  ===========================  =======  =================  ==========  ============  =========  =========

Row sa_resolution at ss_1v62_125, part resolution_bl_ns: nominal 0.665, linear sigma 0.013.

======  =========  ===========================  =======  =================  ==========  ============  =========  =========
group   type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
======  =========  ===========================  =======  =================  ==========  ============  =========  =========
X0      pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              -0.00042    -0.009799     54.8       0.03
X28 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0.0005207  +0.007516     32.2       0.03
X18 +4  nfet_01v8  g XB, d/s DL/XA, b VSS       5        8.02               +0.0008977  +0.00322      5.9        0.08
X2 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        5.84               -0.001088   -0.002246     2.9        0.07
X10 +4  nfet_01v8  g XA, d/s DR/XB, b VSS       5        8.02               -0.0005364  -0.001924     2.1        0.07
X14 +7  nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        5.84               +0.0009139  +0.001887     2.0        0.08
X1 +5   pfet_01v8  g XA, d/s VDD/XB, b VDD      6        15.64              -4.706e-05  -0.0003004    0.1        -0.01
X22     nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              -1.523e-05  -0.0001707    0.0        0.04
X17     pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              -1.082e-05  -0.0001636    0.0        0.02
X33     pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              +7.001e-06  +0.0001059    0.0        0.05
X37     pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -7.757e-07  -1.81e-05     0.0        -0.06
X6      nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              +8.614e-07  +9.655e-06    0.0        0.02
X4 +5   pfet_01v8  g XB, d/s VDD/XA, b VDD      6        15.64              +1.063e-06  +6.784e-06    0.0        1.13
X3 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        5.84               -1.915e-07  -7.91e-07     0.0        0.02
======  =========  ===========================  =======  =================  ==========  ============  =========  =========

Row sa_resolution at ss_1v62_125, part resolution_blb_ns: nominal 0.666, linear sigma 0.013.

======  =========  ===========================  =======  =================  ==========  ============  =========  =========
group   type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
======  =========  ===========================  =======  =================  ==========  ============  =========  =========
X37     pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -0.0004199  -0.009796     54.5       0.03
X28 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0.0005205  +0.007513     32.0       0.03
X10 +4  nfet_01v8  g XA, d/s DR/XB, b VSS       5        8.02               +0.0009147  +0.003281     6.1        0.09
X14 +7  nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        5.84               -0.00111    -0.002292     3.0        0.08
X18 +4  nfet_01v8  g XB, d/s DL/XA, b VSS       5        8.02               -0.0005502  -0.001973     2.2        0.07
X2 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        5.84               +0.0009353  +0.001932     2.1        0.09
X4 +5   pfet_01v8  g XB, d/s VDD/XA, b VDD      6        15.64              -4.779e-05  -0.0003051    0.1        -0.01
X6      nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              -1.538e-05  -0.0001724    0.0        0.04
X33     pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              -1.066e-05  -0.0001611    0.0        0.02
X17     pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              +7.334e-06  +0.0001109    0.0        0.02
X0      pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              -7.924e-07  -1.849e-05    0.0        -0.06
X22     nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              +8.798e-07  +9.861e-06    0.0        0.02
X1 +5   pfet_01v8  g XA, d/s VDD/XB, b VDD      6        15.64              +1.273e-06  +8.127e-06    0.0        0.61
X3 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        5.84               -1.913e-07  -7.9e-07      0.0        0.02
======  =========  ===========================  =======  =================  ==========  ============  =========  =========

The table below sets the linear sigma of each row at its worst corner beside the sigma of 500 samples of padra.engine (seed 10001) on the same netlist and corner. The linear CPU is that of the corner's contribution runs, which serve every row of the bench at once. The two agree when the sigmas differ by at most 10 %.

=============  ===========  ============  =================  ==============  =====  =================  =================  ==============  ===================
row            corner       linear sigma  Monte Carlo sigma  difference (%)  agree  linear bound       Monte Carlo bound  linear CPU (s)  Monte Carlo CPU (s)
=============  ===========  ============  =================  ==============  =====  =================  =================  ==============  ===================
sa_offset      sf_1v98_125  4.999         4.980              +0.4            yes    -15.746 to 14.246  -15.309 to 14.573  68              1039
sa_resolution  ss_1v62_125  0.011         0.011              +1.0            yes    0.706              0.706              58              1027
=============  ===========  ============  =================  ==============  =====  =================  =================  ==============  ===================
