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
1.975       1.000     16.04        1.00       5.01        met    sf_1v62_125
1.780       0.901     31.95        18.52      4.48        missed sf_1v98_125
1.680       0.851     43.13        29.25      4.63        missed sf_1v98_125
1.580       0.800     55.28        41.48      4.60        missed sf_1v98_125
1.380       0.699     85.13        71.17      4.65        missed sf_1v98_125
1.085       0.549     155.11       136.80     6.10        missed sf_1v98_125
0.790       0.400     252.61       234.65     5.99        missed sf_1v98_125
0.420       0.213     554.68       526.73     9.32        missed sf_1v98_125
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

