Sizing of sram_cell
===================

Made by ``padra size signoff/sram.limits.toml --workers 2``. The study ran 24 trials with Optuna's TPE sampler (seed 10001), the first cut as trial 0 and 7 scrambled Sobol points after it, all on the 5 nm grid. Each trial was screened without mismatch at all 8 corners and measured with 60 samples of padra.engine at the 2 corners of least nominal margin of each row. A row's guard margin is mean minus 3 sigma less its limit, less 1.5 sigma (for a maximum, the mirror). The area is the box of the GDS that the layout generator writes.

1. Trials
---------

The trials are listed below, sizes in um, the read current at the typical corner without mismatch. The tightest row is the one of least guard margin, in its unit.

=====  =====  =====  =====  =====  =====  ========  =======  ============  ======  ======
trial  pd_w   pg_w   pg_l   pu_w   pu_l   area um2  read uA  tightest row  margin  status
=====  =====  =====  =====  =====  =====  ========  =======  ============  ======  ======
0      0.635  0.420  0.150  0.420  0.270  6.2669    130.3    read_snm      23.4    held
1      1.195  0.540  0.150  0.525  0.220  7.5163    192.0    write_margin  111.8   held
2      0.800  0.760  0.260  0.480  0.350  7.7553    175.0    read_snm      111.4   held
3      0.525  0.505  0.195  0.575  0.490  8.0579    125.5    read_snm      -30.9   missed
4      0.920  0.630  0.295  0.435  0.275  6.8904    157.4    read_snm      190.9   held
5      0.850  0.450  0.235  0.455  0.300  6.7703    136.5    read_snm      175.4   held
6      0.460  0.660  0.175  0.585  0.430  8.2203    137.3    none          none    failed
7      0.670  0.605  0.280  0.490  0.375  7.4893    140.0    read_snm      101.8   held
8      1.050  0.460  0.255  0.515  0.205  7.1796    142.1    write_margin  108.1   held
9      0.485  0.595  0.175  0.485  0.200  6.6906    135.5    read_snm      -81.5   missed
10     0.650  0.730  0.190  0.450  0.335  7.5074    173.1    read_snm      -19.8   missed
11     0.825  0.550  0.180  0.435  0.155  6.4512    169.4    read_snm      136.2   held
12     0.630  0.425  0.175  0.435  0.175  6.1362    121.3    write_margin  24.3    held
13     0.650  0.460  0.180  0.475  0.165  6.3252    129.5    write_margin  50.8    held
14     0.495  0.430  0.190  0.420  0.265  6.2686    109.2    read_snm      -1.1    missed
15     0.520  0.515  0.150  0.430  0.200  6.3504    133.4    read_snm      -70.8   missed
16     0.690  0.440  0.180  0.420  0.250  6.2458    127.6    read_snm      113.6   held
17     0.790  0.560  0.205  0.470  0.210  6.5776    163.3    read_snm      130.1   held
18     0.885  0.430  0.175  0.425  0.160  6.4386    137.5    write_margin  -14.0   missed
19     0.630  0.470  0.220  0.465  0.185  6.3252    128.2    read_snm      112.6   held
20     0.675  0.470  0.155  0.420  0.180  6.2118    142.8    read_snm      63.3    held
21     0.665  0.510  0.155  0.420  0.165  6.3126    149.7    read_snm      48.5    held
22     0.650  0.465  0.175  0.440  0.240  6.3364    132.4    read_snm      75.5    held
23     0.430  0.420  0.160  0.450  0.185  6.1614    106.8    read_snm      -80.7   missed
=====  =====  =====  =====  =====  =====  ========  =======  ============  ======  ======


The failed trials, whose simulation or layout did not finish, are scored as failures:

- trial 6: EngineError: /work/main/build/padra/size/trial_006/mismatch/sf_1v98_125/samples_00000/engine.spice: sample 5: N-curve: 1 zero crossings, an odd count of three or more alternating from rising needed (log /work/main/build/padra/size/trial_006/mismatch/sf_1v98_125/samples_00000/ngspice.log)

.. image:: size_trials.png

2. Verified proposal
--------------------

Trial 12 is proposed (XPD1 0.630/0.150, XPD2 0.630/0.150, XPG1 0.425/0.175, XPG2 0.425/0.175, XPU1 0.435/0.175, XPU2 0.435/0.175 um, area 6.1362 um2). padra.engine ran 500 samples at every corner of each row, and ``signoff sim signoff/sram.toml bitcell --corner CORNER --samples 20`` ran on the extracted cell of a copy of the project with the proposal applied. The table gives both; the guard band holds where the margin is at least 0.

============  ===========  ======  =====  ==============  ============  ==========
row           corner       mean    sigma  mean - 3 sigma  guard margin  signoff 20
============  ===========  ======  =====  ==============  ============  ==========
hold_snm      ss_1v62_125  636.57  12.74  598.33          379.21        592.56
hold_snm      sf_1v62_125  577.20  16.28  528.37          303.95        518.44
hold_snm      sf_1v62_m40  564.16  16.64  514.24          289.28        504.72
hold_snm      fs_1v62_125  625.56  10.60  593.78          377.88        598.65
hold_snm      fs_1v62_m40  703.17  10.39  672.00          456.42        675.52
read_snm      tt_1v80_27   357.35  19.97  297.43          207.47        300.28
read_snm      ss_1v62_125  359.97  18.25  305.23          217.86        301.55
read_snm      ff_1v98_m40  359.04  19.90  299.35          209.50        299.91
read_snm      sf_1v62_125  259.95  19.89  200.28          110.45        200.89
read_snm      sf_1v98_125  277.07  22.41  209.84          116.22        215.90
read_snm      sf_1v62_m40  282.01  17.86  228.45          141.66        228.43
read_snm      fs_1v62_125  374.70  19.58  315.97          226.60        317.13
read_snm      fs_1v62_m40  394.88  20.53  333.31          242.52        338.68
write_margin  tt_1v80_27   658.59  41.63  533.70          271.26        499.24
write_margin  ss_1v62_125  457.37  41.23  333.68          71.83         303.80
write_margin  ff_1v98_m40  832.75  42.51  705.23          441.47        675.62
write_margin  sf_1v62_125  665.56  41.64  540.63          278.17        512.17
write_margin  sf_1v98_125  861.84  42.87  733.23          468.92        703.32
write_margin  sf_1v62_m40  700.21  38.72  584.06          325.98        549.90
write_margin  fs_1v62_125  408.38  45.38  272.24          4.16          247.96
write_margin  fs_1v62_m40  443.38  41.65  318.43          55.95         291.47
============  ===========  ======  =====  ==============  ============  ==========


The read SNM with the pull-ups aged by nbti_65nm_sram_study.toml at its reference stress time, the lowest of XPU1, XPU2 and both aged, over 200 samples, is reported, not held (a stretch row).

=============  ===========  ======  =====  ==============  ============
row            corner       mean    sigma  mean - 3 sigma  guard margin
=============  ===========  ======  =====  ==============  ============
read_snm_aged  tt_1v80_27   354.96  19.61  296.14          206.73
read_snm_aged  sf_1v62_125  253.27  21.21  189.63          97.82
read_snm_aged  sf_1v98_125  273.97  21.35  209.92          117.90
=============  ===========  ======  =====  ==============  ============


3. Cost
-------

The study and its verification ran 11272 bench samples in ngspice, took 4161 s of ngspice CPU and 2703 s of wall time with 2 workers, layout generation and the sign-off runs of the verification included in the wall time only.
