Detection sweep of the planted width faults
===========================================

Written by `python3 tests/faults/detection_sweep.py`. Each line is one copy of the project
with the named devices set to the width given, built by `make all` and run by `signoff sim
signoff/sram.toml BENCH --corner C1,C2 --samples 20` on the extracted cells, with the
sign-off's own seeds. The figure is the row's worst mean plus or minus 3 sigma over the
corners named, and the mean and sigma are those of its corner.

The BL-side input fingers against row sa_offset, at sf_1v98_125 and sf_1v62_125:

=========== ========= ============ ========== =========== ====== ============
width (um)  of drawn  figure (mV)  mean       sigma       row    corner
=========== ========= ============ ========== =========== ====== ============
1.975       1.000     -12.87       -1.03      3.95        met    sf_1v62_125
1.780       0.901     27.85        15.20      4.22        met    sf_1v98_125
1.680       0.851     36.75        25.00      3.92        missed sf_1v98_125
1.580       0.800     47.65        34.42      4.41        missed sf_1v98_125
1.380       0.699     73.13        60.95      4.06        missed sf_1v98_125
1.085       0.549     140.36       116.78     7.86        missed sf_1v98_125
0.790       0.400     225.77       206.00     6.59        missed sf_1v98_125
0.420       0.213     524.89       490.98     11.31       missed sf_1v98_125
=========== ========= ============ ========== =========== ====== ============

The pull-down XPD1 against row read_snm, at sf_1v98_125 and sf_1v62_125:

=========== ========= ============ ========== =========== ====== ============
width (um)  of drawn  figure (mV)  mean       sigma       row    corner
=========== ========= ============ ========== =========== ====== ============
0.630       1.000     200.89       264.91     21.34       met    sf_1v62_125
0.590       0.937     216.11       262.33     15.41       met    sf_1v62_125
0.550       0.873     201.19       263.87     20.89       met    sf_1v98_125
0.510       0.810     120.19       224.31     34.71       met    sf_1v98_125
0.470       0.746     103.36       229.64     42.09       met    sf_1v98_125
0.420       0.667     144.11       222.36     26.08       met    sf_1v98_125
=========== ========= ============ ========== =========== ====== ============

