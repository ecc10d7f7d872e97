Mismatch contributions of the schematic cells
=============================================

Made by ``padra contributions --workers 4`` with 4 workers. Every group of fingers that share their four nets was run with its fingers at their nominal threshold plus and then minus their finger sigma from the kit's law, after one nominal run, each corner in one engine batch. A group's sensitivity S is the figure's change per volt of common shift, its contribution is S * sigma_finger / sqrt(fingers), and the linear sigma of a row is the root sum of squares. Each lobe of hold_snm and read_snm and each polarity of sa_resolution has its own linear form, and the row's mean and sigma are those of the lesser lobe or the slower polarity over 200000 normal draws (seed 10001), one draw a group serving both parts.

The rows read_snm_aged, bitline_swing, array_pattern are on benches that padra's engine does not run, so they are not estimated.

1. sram_cell
------------

Netlist sram_cell.spice holds 6 fingers in 6 groups, so each corner took 13 runs of the bitcell bench. They took 44 s of ngspice CPU over 8 corners (0.42 s a run, model loads and each worker's repeated first run included) and 14 s of wall time.

The table below gives the linear estimate of every row at each of its corners, with the group of largest share.

============  ===========  ===========  ============  =======  =====  =======  ==========  ==========================
row           corner       linear mean  linear sigma  bound    limit  margin   status      largest share
============  ===========  ===========  ============  =======  =====  =======  ==========  ==========================
hold_snm      ss_1v62_125  637.597      13.688        596.535  200    396.535  met         hold_snm_q_mv: XPD1 (88 %)
hold_snm      sf_1v62_125  577.009      16.763        526.721  200    326.721  met         hold_snm_q_mv: XPD1 (95 %)
hold_snm      sf_1v62_m40  563.373      16.848        512.830  200    312.830  met, worst  hold_snm_q_mv: XPD1 (84 %)
hold_snm      fs_1v62_125  625.787      11.068        592.583  200    392.583  met         hold_snm_q_mv: XPD1 (61 %)
hold_snm      fs_1v62_m40  705.584      10.268        674.781  200    474.781  met         hold_snm_q_mv: XPD1 (60 %)
read_snm      tt_1v80_27   359.447      20.035        299.344  60     239.344  met         read_snm_q_mv: XPD1 (40 %)
read_snm      ss_1v62_125  359.133      19.578        300.399  60     240.399  met         read_snm_q_mv: XPG2 (37 %)
read_snm      ff_1v98_m40  359.306      20.119        298.950  60     238.950  met         read_snm_q_mv: XPD1 (46 %)
read_snm      sf_1v62_125  260.455      19.695        201.370  60     141.370  met, worst  read_snm_q_mv: XPD1 (46 %)
read_snm      sf_1v98_125  278.209      20.863        215.620  60     155.620  met         read_snm_q_mv: XPD1 (52 %)
read_snm      sf_1v62_m40  282.708      17.795        229.324  60     169.324  met         read_snm_q_mv: XPG2 (37 %)
read_snm      fs_1v62_125  375.504      20.064        315.313  60     255.313  met         read_snm_q_mv: XPG2 (39 %)
read_snm      fs_1v62_m40  395.699      20.093        335.420  60     275.420  met         read_snm_q_mv: XPG2 (41 %)
write_margin  tt_1v80_27   656.770      42.672        528.753  200    328.753  met         XPG1 (89 %)
write_margin  ss_1v62_125  459.797      42.101        333.495  200    133.495  met         XPG1 (87 %)
write_margin  ff_1v98_m40  832.885      42.801        704.481  200    504.481  met         XPG1 (90 %)
write_margin  sf_1v62_125  665.799      41.562        541.113  200    341.113  met         XPG1 (88 %)
write_margin  sf_1v98_125  861.344      42.705        733.230  200    533.230  met         XPG1 (82 %)
write_margin  sf_1v62_m40  699.652      40.630        577.763  200    377.763  met         XPG1 (93 %)
write_margin  fs_1v62_125  409.242      43.705        278.127  200    78.127   met, worst  XPG1 (86 %)
write_margin  fs_1v62_m40  444.670      41.541        320.046  200    120.046  met         XPG1 (91 %)
============  ===========  ===========  ============  =======  =====  =======  ==========  ==========================

Row hold_snm at sf_1v62_m40, part hold_snm_q_mv: nominal 575.440, linear sigma 20.747.

=====  =========  =======================  =======  =================  ==========  ============  =========  =========
group  type       nets                     fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=====  =========  =======================  =======  =================  ==========  ============  =========  =========
XPD1   nfet_01v8  g QB, d/s Q/VSS, b VSS   1        33.37              +0.5714     +19.07        84.5       -0.00
XPU1   pfet_01v8  g QB, d/s Q/VDD, b VDD   1        21.22              +0.3838     +8.146        15.4       -0.00
XPD2   nfet_01v8  g Q, d/s QB/VSS, b VSS   1        33.37              -0.01621    -0.541        0.1        -0.03
XPU2   pfet_01v8  g Q, d/s QB/VDD, b VDD   1        21.22              -0.02022    -0.4291       0.0        -0.01
XPG2   nfet_01v8  g WL, d/s BLB/QB, b VSS  1        45.12              +2.965e-10  +1.338e-08    0.0        -0.72
XPG1   nfet_01v8  g WL, d/s BL/Q, b VSS    1        45.12              +0          +0            0.0        -
=====  =========  =======================  =======  =================  ==========  ============  =========  =========

Row hold_snm at sf_1v62_m40, part hold_snm_qb_mv: nominal 575.440, linear sigma 20.747.

=====  =========  =======================  =======  =================  ==========  ============  =========  =========
group  type       nets                     fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=====  =========  =======================  =======  =================  ==========  ============  =========  =========
XPD2   nfet_01v8  g Q, d/s QB/VSS, b VSS   1        33.37              +0.5714     +19.07        84.5       -0.00
XPU2   pfet_01v8  g Q, d/s QB/VDD, b VDD   1        21.22              +0.3838     +8.146        15.4       -0.00
XPD1   nfet_01v8  g QB, d/s Q/VSS, b VSS   1        33.37              -0.01621    -0.541        0.1        -0.03
XPU1   pfet_01v8  g QB, d/s Q/VDD, b VDD   1        21.22              -0.02022    -0.4291       0.0        -0.01
XPG1   nfet_01v8  g WL, d/s BL/Q, b VSS    1        45.12              +2.965e-10  +1.338e-08    0.0        -0.72
XPG2   nfet_01v8  g WL, d/s BLB/QB, b VSS  1        45.12              +0          +0            0.0        -
=====  =========  =======================  =======  =================  ==========  ============  =========  =========

Row read_snm at sf_1v62_125, part read_snm_q_mv: nominal 280.179, linear sigma 27.853.

=====  =========  =======================  =======  =================  ==========  ============  =========  =========
group  type       nets                     fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=====  =========  =======================  =======  =================  ==========  ============  =========  =========
XPD1   nfet_01v8  g QB, d/s Q/VSS, b VSS   1        33.37              +0.5646     +18.84        45.8       -0.01
XPG2   nfet_01v8  g WL, d/s BLB/QB, b VSS  1        45.12              +0.3664     +16.53        35.2       -0.00
XPD2   nfet_01v8  g Q, d/s QB/VSS, b VSS   1        33.37              -0.3552     -11.86        18.1       -0.03
XPU1   pfet_01v8  g QB, d/s Q/VDD, b VDD   1        21.22              +0.1228     +2.606        0.9        -0.02
XPU2   pfet_01v8  g Q, d/s QB/VDD, b VDD   1        21.22              -0.0006787  -0.0144       0.0        -0.11
XPG1   nfet_01v8  g WL, d/s BL/Q, b VSS    1        45.12              +5.051e-06  +0.0002279    0.0        3.38
=====  =========  =======================  =======  =================  ==========  ============  =========  =========

Row read_snm at sf_1v62_125, part read_snm_qb_mv: nominal 280.179, linear sigma 27.853.

=====  =========  =======================  =======  =================  ==========  ============  =========  =========
group  type       nets                     fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=====  =========  =======================  =======  =================  ==========  ============  =========  =========
XPD2   nfet_01v8  g Q, d/s QB/VSS, b VSS   1        33.37              +0.5646     +18.84        45.8       -0.01
XPG1   nfet_01v8  g WL, d/s BL/Q, b VSS    1        45.12              +0.3664     +16.53        35.2       -0.00
XPD1   nfet_01v8  g QB, d/s Q/VSS, b VSS   1        33.37              -0.3552     -11.86        18.1       -0.03
XPU2   pfet_01v8  g Q, d/s QB/VDD, b VDD   1        21.22              +0.1228     +2.606        0.9        -0.02
XPU1   pfet_01v8  g QB, d/s Q/VDD, b VDD   1        21.22              -0.0006787  -0.0144       0.0        -0.11
XPG2   nfet_01v8  g WL, d/s BLB/QB, b VSS  1        45.12              +5.051e-06  +0.0002279    0.0        3.38
=====  =========  =======================  =======  =================  ==========  ============  =========  =========

Row write_margin at fs_1v62_125: nominal 409.242, linear sigma 43.705.

=====  =========  =======================  =======  =================  ==========  ============  =========  =========
group  type       nets                     fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=====  =========  =======================  =======  =================  ==========  ============  =========  =========
XPG1   nfet_01v8  g WL, d/s BL/Q, b VSS    1        45.12              -0.9005     -40.63        86.4       -0.00
XPG2   nfet_01v8  g WL, d/s BLB/QB, b VSS  1        45.12              -0.25       -11.28        6.7        0.00
XPD2   nfet_01v8  g Q, d/s QB/VSS, b VSS   1        33.37              +0.3112     +10.39        5.6        0.01
XPU1   pfet_01v8  g QB, d/s Q/VDD, b VDD   1        21.22              -0.2309     -4.9          1.3        0.01
XPU2   pfet_01v8  g Q, d/s QB/VDD, b VDD   1        21.22              +0.01935    +0.4107       0.0        -0.38
XPD1   nfet_01v8  g QB, d/s Q/VSS, b VSS   1        33.37              -0.0006134  -0.02047      0.0        -0.06
=====  =========  =======================  =======  =================  ==========  ============  =========  =========

2. sense_amp
------------

Netlist sense_amp.spice holds 48 fingers in 14 groups, so each corner took 29 runs of the sense bench. They took 477 s of ngspice CPU over 8 corners (2.06 s a run, model loads and each worker's repeated first run included) and 125 s of wall time.

The table below gives the linear estimate of every row at each of its corners, with the group of largest share.

=============  ===========  ===========  ============  =================  =========  ======  ==========  ==============================
row            corner       linear mean  linear sigma  bound              limit      margin  status      largest share
=============  ===========  ===========  ============  =================  =========  ======  ==========  ==============================
sa_offset      tt_1v80_27   -0.250       6.117         -18.601 to 18.101  -30 to 30  11.399  met         XNL1 +4 (36 %)
sa_offset      ss_1v62_125  -0.250       6.541         -19.874 to 19.374  -30 to 30  10.126  met, worst  XNL1 +4 (38 %)
sa_offset      ff_1v98_m40  0.250        5.590         -16.520 to 17.020  -30 to 30  12.980  met         XNL1 +4 (34 %)
sa_offset      sf_1v62_125  0.250        6.131         -18.142 to 18.642  -30 to 30  11.358  met         XNL1 +4 (36 %)
sa_offset      sf_1v98_125  -0.250       5.997         -18.240 to 17.740  -30 to 30  11.760  met         XNL1 +4 (36 %)
sa_offset      sf_1v62_m40  -0.250       5.853         -17.810 to 17.310  -30 to 30  12.190  met         XNL1 +4 (37 %)
sa_offset      fs_1v62_125  0.250        6.068         -17.955 to 18.455  -30 to 30  11.545  met         XNL1 +4 (35 %)
sa_offset      fs_1v62_m40  -0.250       5.458         -16.625 to 16.125  -30 to 30  13.375  met         XNL1 +4 (33 %)
sa_resolution  ss_1v62_125  0.522        0.009         0.549              1          0.451   met, worst  resolution_blb_ns: XOBP (44 %)
=============  ===========  ===========  ============  =================  =========  ======  ==========  ==============================

Row sa_offset at ss_1v62_125: nominal -0.250, linear sigma 6.541.

=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
group      type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
XNL1 +4    nfet_01v8  g XB, d/s DL/XA, b VSS       5        8.02               +1.122      +4.025        37.9       0.06
XNR1 +4    nfet_01v8  g XA, d/s DR/XB, b VSS       5        8.02               -1.122      -4.025        37.9       -0.00
XINL1 +7   nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        5.84               +1.07       +2.21         11.4       0.04
XINR1 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        5.84               -1.07       -2.21         11.4       0.04
XPL1 +5    pfet_01v8  g XB, d/s VDD/XA, b VDD      6        15.64              +0.04796    +0.3062       0.2        0.33
XPR1 +5    pfet_01v8  g XA, d/s VDD/XB, b VDD      6        15.64              -0.04796    -0.3062       0.2        0.33
XPCL       pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              +0.01653    +0.25         0.1        1.00
XPCR       pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              -0.01653    -0.25         0.1        1.00
XON        nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              -0.02231    -0.25         0.1        1.00
XOP        pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              +0.01072    +0.25         0.1        1.00
XOBN       nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              +0.02231    +0.25         0.1        1.00
XOBP       pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -0.01072    -0.25         0.1        1.00
XTAIL1 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0.01225    +0.1768       0.1        1.00
XDUM1 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        5.84               -0.0428     -0.1768       0.1        1.00
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========

Row sa_resolution at ss_1v62_125, part resolution_bl_ns: nominal 0.516, linear sigma 0.011.

=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
group      type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
XOP        pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              -0.0003082  -0.00719      44.2       0.03
XTAIL1 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0.0004167  +0.006014     30.9       0.01
XNL1 +4    nfet_01v8  g XB, d/s DL/XA, b VSS       5        8.02               +0.001108   +0.003974     13.5       0.11
XNR1 +4    nfet_01v8  g XA, d/s DR/XB, b VSS       5        8.02               -0.0007023  -0.002519     5.4        0.10
XINR1 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        5.84               -0.0009648  -0.001992     3.4        0.07
XINL1 +7   nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        5.84               +0.0007641  +0.001578     2.1        0.08
XPR1 +5    pfet_01v8  g XA, d/s VDD/XB, b VDD      6        15.64              -7.465e-05  -0.0004765    0.2        -0.00
XPCR       pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              -1.919e-05  -0.0002902    0.1        -0.00
XON        nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              -2.124e-05  -0.0002381    0.0        0.02
XPCL       pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              +1.234e-05  +0.0001866    0.0        -0.01
XOBP       pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -1.997e-06  -4.658e-05    0.0        -0.05
XPL1 +5    pfet_01v8  g XB, d/s VDD/XA, b VDD      6        15.64              +6.809e-06  +4.346e-05    0.0        0.29
XOBN       nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              +2.034e-06  +2.28e-05     0.0        0.02
XDUM1 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        5.84               -2.25e-07   -9.291e-07    0.0        0.13
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========

Row sa_resolution at ss_1v62_125, part resolution_blb_ns: nominal 0.516, linear sigma 0.011.

=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
group      type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
XOBP       pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -0.0003082  -0.00719      44.2       0.03
XTAIL1 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0.0004167  +0.006014     30.9       0.01
XNR1 +4    nfet_01v8  g XA, d/s DR/XB, b VSS       5        8.02               +0.001108   +0.003974     13.5       0.11
XNL1 +4    nfet_01v8  g XB, d/s DL/XA, b VSS       5        8.02               -0.0007023  -0.002519     5.4        0.10
XINL1 +7   nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        5.84               -0.0009648  -0.001992     3.4        0.07
XINR1 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        5.84               +0.0007641  +0.001578     2.1        0.08
XPL1 +5    pfet_01v8  g XB, d/s VDD/XA, b VDD      6        15.64              -7.465e-05  -0.0004765    0.2        -0.00
XPCL       pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              -1.919e-05  -0.0002902    0.1        -0.00
XOBN       nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              -2.124e-05  -0.0002381    0.0        0.02
XPCR       pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              +1.234e-05  +0.0001867    0.0        -0.01
XOP        pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              -1.997e-06  -4.658e-05    0.0        -0.05
XPR1 +5    pfet_01v8  g XA, d/s VDD/XB, b VDD      6        15.64              +6.812e-06  +4.348e-05    0.0        0.29
XON        nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              +2.034e-06  +2.28e-05     0.0        0.02
XDUM1 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        5.84               -2.227e-07  -9.2e-07      0.0        -0.01
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
