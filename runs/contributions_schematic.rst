Mismatch contributions of the schematic cells
=============================================

Made by ``padra contributions --workers 2`` with 2 workers. Every group of fingers that share their four nets was run with its fingers at their nominal threshold plus and then minus their finger sigma from the kit's law, after one nominal run, each corner in one engine batch. A group's sensitivity S is the figure's change per volt of common shift, its contribution is S * sigma_finger / sqrt(fingers), and the linear sigma of a row is the root sum of squares. Each lobe of hold_snm and read_snm and each polarity of sa_resolution has its own linear form, and the row's mean and sigma are those of the lesser lobe or the slower polarity over 200000 normal draws (seed 10001), one draw a group serving both parts.

The rows read_snm_aged, bitline_swing, array_pattern are on benches that padra's engine does not run, so they are not estimated.

1. sram_cell
------------

Netlist sram_cell.spice holds 6 fingers in 6 groups, so each corner took 13 runs of the bitcell bench. They took 56 s of ngspice CPU over 8 corners (0.54 s a run, model loads and each worker's repeated first run included) and 32 s of wall time.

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

Netlist sense_amp.spice holds 56 fingers in 14 groups, so each corner took 29 runs of the sense bench. They took 664 s of ngspice CPU over 8 corners (2.86 s a run, model loads and each worker's repeated first run included) and 350 s of wall time.

The table below gives the linear estimate of every row at each of its corners, with the group of largest share.

=============  ===========  ===========  ============  =================  =========  ======  ==========  ============================
row            corner       linear mean  linear sigma  bound              limit      margin  status      largest share
=============  ===========  ===========  ============  =================  =========  ======  ==========  ============================
sa_offset      tt_1v80_27   0.250        5.353         -15.810 to 16.310  -30 to 30  13.690  met         XNL1 +7 (39 %)
sa_offset      ss_1v62_125  -0.250       5.836         -17.757 to 17.257  -30 to 30  12.243  met, worst  XNL1 +7 (40 %)
sa_offset      ff_1v98_m40  -0.250       4.912         -14.986 to 14.486  -30 to 30  15.014  met         XNL1 +7 (37 %)
sa_offset      sf_1v62_125  -0.250       5.501         -16.752 to 16.252  -30 to 30  13.248  met         XNL1 +7 (39 %)
sa_offset      sf_1v98_125  -0.250       5.361         -16.333 to 15.833  -30 to 30  13.667  met         XNL1 +7 (39 %)
sa_offset      sf_1v62_m40  -0.250       5.130         -15.639 to 15.139  -30 to 30  14.361  met         XNL1 +7 (38 %)
sa_offset      fs_1v62_125  0.250        5.479         -16.188 to 16.688  -30 to 30  13.312  met         XNL1 +7 (38 %)
sa_offset      fs_1v62_m40  -0.250       5.133         -15.649 to 15.149  -30 to 30  14.351  met         XNL1 +7 (38 %)
sa_resolution  ss_1v62_125  0.622        0.011         0.655              1          0.345   met, worst  resolution_bl_ns: XOP (40 %)
=============  ===========  ===========  ============  =================  =========  ======  ==========  ============================

Row sa_offset at ss_1v62_125: nominal -0.250, linear sigma 5.836.

=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
group      type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
XNL1 +7    nfet_01v8  g XB, d/s DL/XA, b VSS       8        9.13               +1.15       +3.712        40.5       0.05
XNR1 +7    nfet_01v8  g XA, d/s DR/XB, b VSS       8        9.13               -1.15       -3.712        40.5       -0.00
XINL1 +7   nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        4.53               +1.048      +1.679        8.3        0.05
XINR1 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        4.53               -1.048      -1.679        8.3        0.05
XPL1 +6    pfet_01v8  g XB, d/s VDD/XA, b VDD      7        15.55              +0.08037    +0.4725       0.7        0.20
XPR1 +6    pfet_01v8  g XA, d/s VDD/XB, b VDD      7        15.55              -0.08037    -0.4725       0.7        0.20
XPCL       pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              +0.01653    +0.25         0.2        1.00
XPCR       pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              -0.01653    -0.25         0.2        1.00
XON        nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              -0.02231    -0.25         0.2        1.00
XOP        pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              +0.01072    +0.25         0.2        1.00
XOBN       nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              +0.02231    +0.25         0.2        1.00
XOBP       pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -0.01072    -0.25         0.2        1.00
XDUM1 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        4.53               -0.05514    -0.1768       0.1        1.00
XTAIL1 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0          +0            0.0        -
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========

Row sa_resolution at ss_1v62_125, part resolution_bl_ns: nominal 0.616, linear sigma 0.013.

=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
group      type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
XOP        pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              -0.0003409  -0.007953     39.7       0.03
XTAIL1 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0.0005489  +0.007922     39.4       0.02
XNL1 +7    nfet_01v8  g XB, d/s DL/XA, b VSS       8        9.13               +0.001373   +0.00443      12.3       0.13
XNR1 +7    nfet_01v8  g XA, d/s DR/XB, b VSS       8        9.13               -0.000854   -0.002756     4.8        0.12
XINR1 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        4.53               -0.001147   -0.001839     2.1        0.05
XINL1 +7   nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        4.53               +0.0008481  +0.001359     1.2        0.07
XPR1 +6    pfet_01v8  g XA, d/s VDD/XB, b VDD      7        15.55              -0.000115   -0.0006759    0.3        -0.00
XON        nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              -2.779e-05  -0.0003114    0.1        0.02
XPCR       pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              -1.935e-05  -0.0002926    0.1        0.01
XPCL       pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              +1.169e-05  +0.0001768    0.0        0.01
XPL1 +6    pfet_01v8  g XB, d/s VDD/XA, b VDD      7        15.55              +1.541e-05  +9.061e-05    0.0        0.18
XOBP       pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -1.962e-06  -4.577e-05    0.0        -0.02
XOBN       nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              +1.986e-06  +2.226e-05    0.0        0.02
XDUM1 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        4.53               -2.528e-07  -8.105e-07    0.0        0.06
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========

Row sa_resolution at ss_1v62_125, part resolution_blb_ns: nominal 0.616, linear sigma 0.013.

=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
group      type       nets                         fingers  finger sigma (mV)  S (per mV)  contribution  share (%)  curvature
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
XOBP       pfet_01v8  g XB, d/s OUTB/VDD, b VDD    1        23.33              -0.0003409  -0.007953     39.7       0.03
XTAIL1 +1  nfet_01v8  g SAE, d/s TAIL/VSS, b VSS   2        20.41              +0.0005489  +0.007922     39.4       0.02
XNR1 +7    nfet_01v8  g XA, d/s DR/XB, b VSS       8        9.13               +0.001373   +0.00443      12.3       0.13
XNL1 +7    nfet_01v8  g XB, d/s DL/XA, b VSS       8        9.13               -0.000854   -0.002756     4.8        0.12
XINL1 +7   nfet_01v8  g BL, d/s DL/TAIL, b VSS     8        4.53               -0.001147   -0.001839     2.1        0.05
XINR1 +7   nfet_01v8  g BLB, d/s DR/TAIL, b VSS    8        4.53               +0.0008481  +0.001359     1.2        0.07
XPL1 +6    pfet_01v8  g XB, d/s VDD/XA, b VDD      7        15.55              -0.000115   -0.0006758    0.3        -0.00
XOBN       nfet_01v8  g XB, d/s OUTB/VSS, b VSS    1        11.21              -2.779e-05  -0.0003114    0.1        0.02
XPCL       pfet_01v8  g SAE, d/s VDD/XA, b VDD     1        15.12              -1.935e-05  -0.0002926    0.1        0.01
XPCR       pfet_01v8  g SAE, d/s VDD/XB, b VDD     1        15.12              +1.169e-05  +0.0001768    0.0        0.01
XPR1 +6    pfet_01v8  g XA, d/s VDD/XB, b VDD      7        15.55              +1.541e-05  +9.062e-05    0.0        0.19
XOP        pfet_01v8  g XA, d/s OUT/VDD, b VDD     1        23.33              -1.962e-06  -4.577e-05    0.0        -0.02
XON        nfet_01v8  g XA, d/s OUT/VSS, b VSS     1        11.21              +1.986e-06  +2.226e-05    0.0        0.02
XDUM1 +1   nfet_01v8  g VSS, d/s TAIL/TAIL, b VSS  2        4.53               -2.567e-07  -8.23e-07     0.0        0.06
=========  =========  ===========================  =======  =================  ==========  ============  =========  =========
