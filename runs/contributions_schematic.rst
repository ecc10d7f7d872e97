Mismatch contributions of the schematic cells
=============================================

Made by ``padra contributions --workers 5`` with 5 workers. Every group of fingers that share their four nets was run with its fingers at their nominal threshold plus and then minus their finger sigma from the kit's law, after one nominal run, each corner in one engine batch. A group's sensitivity S is the figure's change per volt of common shift, its contribution is S * sigma_finger / sqrt(fingers), and the linear sigma of a row is the root sum of squares. Each lobe of hold_snm and read_snm and each polarity of sa_resolution has its own linear form, and the row's mean and sigma are those of the lesser lobe or the slower polarity over 200000 normal draws (seed 10001), one draw a group serving both parts.

The rows read_snm_aged, bitline_swing, array_pattern are on benches that padra's engine does not run, so they are not estimated.

1. sram_cell
------------

Netlist sram_cell.spice holds 6 fingers in 6 groups, so each corner took 13 runs of the bitcell bench. They took 37 s of ngspice CPU over 8 corners (0.36 s a run, model loads and each worker's repeated first run included) and 10 s of wall time.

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

Netlist sense_amp.spice holds 58 fingers in 16 groups, so each corner took 33 runs of the sense bench. They took 582 s of ngspice CPU over 8 corners (2.20 s a run, model loads and each worker's repeated first run included) and 126 s of wall time.

The table below gives the linear estimate of every row at each of its corners, with the group of largest share.

=============  ===========  ===========  ============  =================  =========  ======  =============  ===================================
row            corner       linear mean  linear sigma  bound              limit      margin  status         largest share
=============  ===========  ===========  ============  =================  =========  ======  =============  ===================================
sa_offset      tt_1v80_27   -0.250       8.138         -24.663 to 24.163  -30 to 30  5.337   met            XNL1 +7 (45 %)
sa_offset      ss_1v62_125  -0.250       7.954         -24.112 to 23.612  -30 to 30  5.888   met            XNL1 +7 (44 %)
sa_offset      ff_1v98_m40  -0.250       7.665         -23.245 to 22.745  -30 to 30  6.755   met            XNL1 +7 (45 %)
sa_offset      sf_1v62_125  -0.250       7.721         -23.412 to 22.912  -30 to 30  6.588   met            XNL1 +7 (44 %)
sa_offset      sf_1v98_125  -0.250       7.469         -22.657 to 22.157  -30 to 30  7.343   met            XNL1 +7 (44 %)
sa_offset      sf_1v62_m40  0.250        9.099         -27.046 to 27.546  -30 to 30  2.454   met            XNL1 +7 (46 %)
sa_offset      fs_1v62_125  0.250        7.399         -21.948 to 22.448  -30 to 30  7.552   met            XNL1 +7 (42 %)
sa_offset      fs_1v62_m40  -0.250       10.305        -31.165 to 30.665  -30 to 30  -1.165  missed, worst  XNL1 +7 (47 %)
sa_resolution  ss_1v62_125  0.654        0.012         0.689              1          0.311   met, worst     resolution_blb_ns: XTAIL1 +1 (34 %)
=============  ===========  ===========  ============  =================  =========  ======  =============  ===================================

Row sa_offset at fs_1v62_m40: nominal -0.250, linear sigma 10.305.

=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
group      type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
XNL1 +7    nfet_01v8  g XB, d/s DL/XA, b VSS       8        9.13               +2.191      +7.071        47.1       0.05
XNR1 +7    nfet_01v8  g XA, d/s DR/XB, b VSS       8        9.13               -2.191      -7.071        47.1       -0.02
XINL1 +7   nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        4.53               +1.048      +1.679        2.7        0.05
XINR1 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        4.53               -1.048      -1.679        2.7        0.05
XPCL       pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              +0.01653    +0.25         0.1        1.00
XPCR       pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              -0.01653    -0.25         0.1        1.00
XPDL       pfet_01v8  g SAE, d/s DL/VDD, b VDD     1        15.12              +0.01653    +0.25         0.1        1.00
XPDR       pfet_01v8  g SAE, d/s DR/VDD, b VDD     1        15.12              -0.01653    -0.25         0.1        1.00
XON        nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              -0.02231    -0.25         0.1        1.00
XOP        pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              +0.01072    +0.25         0.1        1.00
XOBN       nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              +0.02231    +0.25         0.1        1.00
XOBP       pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -0.01072    -0.25         0.1        1.00
XTAIL1 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0.01225    +0.1768       0.0        1.00
XPL1 +6    pfet_01v8  g XB, d/s VDD/XA, b VDD      7        15.55              +0.01607    +0.09449      0.0        1.00
XPR1 +6    pfet_01v8  g XA, d/s VDD/XB, b VDD      7        15.55              -0.01607    -0.09449      0.0        1.00
XDUM1 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        4.53               +0          +0            0.0        -
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========

Row sa_resolution at ss_1v62_125, part resolution_bl_ns: nominal 0.647, linear sigma 0.014.

=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
group      type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
XTAIL1 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0.0005645  +0.008149     34.4       0.03
XOP        pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              -0.0003378  -0.00788      32.2       0.03
XNL1 +7    nfet_01v8  g XB, d/s DL/XA, b VSS       8        9.13               +0.001987   +0.006411     21.3       0.17
XNR1 +7    nfet_01v8  g XA, d/s DR/XB, b VSS       8        9.13               -0.001261   -0.00407      8.6        0.17
XINR1 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        4.53               -0.001204   -0.00193      1.9        0.05
XINL1 +7   nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        4.53               +0.0008583  +0.001376     1.0        0.06
XPR1 +6    pfet_01v8  g XA, d/s VDD/XB, b VDD      7        15.55              -0.0001599  -0.0009402    0.5        0.00
XPCR       pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              -2.34e-05   -0.0003538    0.1        0.01
XON        nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              -3.131e-05  -0.000351     0.1        0.01
XPL1 +6    pfet_01v8  g XB, d/s VDD/XA, b VDD      7        15.55              +3.688e-05  +0.0002168    0.0        0.13
XPCL       pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              +1.427e-05  +0.0002158    0.0        -0.00
XOBP       pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -2.954e-06  -6.893e-05    0.0        -0.04
XOBN       nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              +2.867e-06  +3.213e-05    0.0        0.02
XPDL       pfet_01v8  g SAE, d/s DL/VDD, b VDD     1        15.12              +2.103e-06  +3.18e-05     0.0        0.19
XPDR       pfet_01v8  g SAE, d/s DR/VDD, b VDD     1        15.12              -1.644e-06  -2.486e-05    0.0        0.03
XDUM1 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        4.53               -2.922e-07  -9.366e-07    0.0        0.00
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========

Row sa_resolution at ss_1v62_125, part resolution_blb_ns: nominal 0.647, linear sigma 0.014.

=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
group      type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
XTAIL1 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0.0005645  +0.008149     34.4       0.03
XOBP       pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -0.0003378  -0.00788      32.2       0.03
XNR1 +7    nfet_01v8  g XA, d/s DR/XB, b VSS       8        9.13               +0.001987   +0.006411     21.3       0.17
XNL1 +7    nfet_01v8  g XB, d/s DL/XA, b VSS       8        9.13               -0.001261   -0.00407      8.6        0.17
XINL1 +7   nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        4.53               -0.001204   -0.00193      1.9        0.05
XINR1 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        4.53               +0.0008583  +0.001376     1.0        0.06
XPL1 +6    pfet_01v8  g XB, d/s VDD/XA, b VDD      7        15.55              -0.0001599  -0.0009402    0.5        0.00
XPCL       pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              -2.34e-05   -0.0003538    0.1        0.01
XOBN       nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              -3.131e-05  -0.000351     0.1        0.01
XPR1 +6    pfet_01v8  g XA, d/s VDD/XB, b VDD      7        15.55              +3.688e-05  +0.0002168    0.0        0.13
XPCR       pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              +1.427e-05  +0.0002158    0.0        -0.00
XOP        pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              -2.954e-06  -6.893e-05    0.0        -0.04
XON        nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              +2.867e-06  +3.213e-05    0.0        0.02
XPDR       pfet_01v8  g SAE, d/s DR/VDD, b VDD     1        15.12              +2.104e-06  +3.181e-05    0.0        0.19
XPDL       pfet_01v8  g SAE, d/s DL/VDD, b VDD     1        15.12              -1.645e-06  -2.487e-05    0.0        0.03
XDUM1 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        4.53               -2.934e-07  -9.405e-07    0.0        0.01
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
