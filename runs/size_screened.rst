Sizing of sram_cell
===================

Made by ``padra size signoff/sram.limits.toml --workers 2 --output build/padra/sram_screened.toml --report runs/size_screened.rst``. The study ran 24 trials with Optuna's TPE sampler (seed 10001), the first cut as trial 0 and 7 scrambled Sobol points after it, widths and lengths on the 5 nm grid. Each trial was screened without mismatch at all 8 corners, then by its mismatch contributions (padra.contributions) at each row's screen corners. Only a trial that the contributions placed inside every band was measured with 60 samples of padra.engine at those corners, and then the Monte Carlo figures judged it. A row's guard margin is mean minus 3 sigma less its limit, less 1.5 sigma (for a maximum, the mirror). The area is the box of the GDS that the layout generator writes.

The screen corners of hold_snm, read_snm, write_margin are the 2 corners of least nominal margin of each trial.

1. Trials
---------

The trials are listed below, sizes in um. The tightest row is the one of least guard margin, in its unit, from the method named in the judged column.

=====  =====  =====  =====  =====  =====  ========  ============  ============  =======  =============  ======
trial  pd_w   pg_w   pg_l   pu_w   pu_l   area um2  read uA (tt)  tightest row  margin   judged by      status
=====  =====  =====  =====  =====  =====  ========  ============  ============  =======  =============  ======
0      0.635  0.420  0.150  0.420  0.270  6.2669    130           read_snm      23.38    Monte Carlo    held
1      1.195  0.540  0.150  0.525  0.220  7.5163    192           write_margin  111.82   Monte Carlo    held
2      0.800  0.760  0.260  0.480  0.350  7.7553    175           read_snm      111.40   Monte Carlo    held
3      0.525  0.505  0.195  0.575  0.490  8.0579    125           read_snm      -9.12    contributions  missed
4      0.920  0.630  0.295  0.435  0.275  6.8904    157           read_snm      190.90   Monte Carlo    held
5      0.850  0.450  0.235  0.455  0.300  6.7703    136           read_snm      175.44   Monte Carlo    held
6      0.460  0.660  0.175  0.585  0.430  8.2203    137           read_snm      -129.97  contributions  missed
7      0.670  0.605  0.280  0.490  0.375  7.4893    140           read_snm      101.76   Monte Carlo    held
8      0.460  0.430  0.240  0.460  0.245  6.3104    105           read_snm      8.48     Monte Carlo    held
9      0.650  0.730  0.190  0.450  0.335  7.5074    173           read_snm      -3.78    contributions  missed
10     1.165  0.465  0.155  0.465  0.365  8.0069    167           write_margin  105.22   Monte Carlo    held
11     0.630  0.425  0.200  0.435  0.180  6.1362    120           write_margin  73.93    Monte Carlo    held
12     0.670  0.430  0.215  0.420  0.165  6.1110    124           write_margin  83.11    Monte Carlo    held
13     0.790  0.480  0.220  0.430  0.180  6.2622    142           write_margin  149.19   Monte Carlo    held
14     0.635  0.445  0.175  0.460  0.165  6.2496    126           write_margin  33.79    Monte Carlo    held
15     0.675  0.600  0.175  0.435  0.160  6.5772    164           read_snm      49.46    Monte Carlo    held
16     0.790  0.560  0.225  0.470  0.215  6.5907    158           read_snm      142.20   Monte Carlo    held
17     0.710  0.445  0.195  0.420  0.310  6.5270    130           read_snm      116.46   Monte Carlo    held
18     0.650  0.435  0.235  0.470  0.200  6.2868    122           read_snm      133.37   Monte Carlo    held
19     0.465  0.480  0.205  0.450  0.175  6.3126    115           read_snm      -12.01   Monte Carlo    missed
20     0.465  0.445  0.265  0.425  0.180  6.2714    104           read_snm      59.82    Monte Carlo    held
21     0.695  0.440  0.175  0.480  0.150  6.2874    130           write_margin  -28.20   contributions  missed
22     0.655  0.510  0.210  0.435  0.260  6.4890    140           read_snm      78.79    Monte Carlo    held
23     0.590  0.440  0.175  0.430  0.210  6.1736    121           read_snm      57.03    Monte Carlo    held
=====  =====  =====  =====  =====  =====  ========  ============  ============  =======  =============  ======


.. image:: size_screened_trials.png

2. Verified proposal
--------------------

Trial 12 is proposed (XPD1 0.670/0.150, XPD2 0.670/0.150, XPG1 0.430/0.215, XPG2 0.430/0.215, XPU1 0.420/0.165, XPU2 0.420/0.165 um, area 6.1110 um2). padra.engine ran 500 samples on the schematic at every corner of each row, and ``signoff sim signoff/sram.toml bitcell --corner CORNER --samples 20`` ran on the extracted cell of a copy of the project with the proposal applied. The table gives both; the guard band holds where the margin is at least 0.

============  ===========  =======  ======  ================  ============  ==========
row           corner       mean     sigma   mean -/+ 3 sigma  guard margin  signoff 20
============  ===========  =======  ======  ================  ============  ==========
hold_snm      ss_1v62_125  635.740  12.087  599.479           381.349       582.02
hold_snm      sf_1v62_125  577.982  15.255  532.218           309.336       518.84
hold_snm      sf_1v62_m40  566.300  15.796  518.912           295.217       509.64
hold_snm      fs_1v62_125  623.032  10.022  592.968           377.935       569.57
hold_snm      fs_1v62_m40  700.329  9.848   670.787           456.015       652.46
read_snm      tt_1v80_27   373.715  16.914  322.972           237.601       307.84
read_snm      ss_1v62_125  352.121  15.565  305.426           222.079       284.33
read_snm      ff_1v98_m40  390.634  16.573  340.916           256.057       322.69
read_snm      sf_1v62_125  279.102  16.617  229.252           144.327       213.21
read_snm      sf_1v98_125  303.866  19.178  246.332           157.565       234.27
read_snm      sf_1v62_m40  299.721  15.230  254.032           171.187       239.47
read_snm      fs_1v62_125  377.716  16.268  328.914           244.513       311.28
read_snm      fs_1v62_m40  397.822  17.512  345.287           259.020       331.98
write_margin  tt_1v80_27   660.101  32.806  561.682           312.472       526.93
write_margin  ss_1v62_125  515.107  33.167  415.606           165.855       385.28
write_margin  ff_1v98_m40  804.390  32.965  705.495           456.048       673.08
write_margin  sf_1v62_125  659.381  32.530  561.791           312.996       532.46
write_margin  sf_1v98_125  832.444  33.284  732.591           482.664       704.14
write_margin  sf_1v62_m40  702.761  30.605  610.947           365.040       576.84
write_margin  fs_1v62_125  427.489  35.877  319.858           66.043        294.54
write_margin  fs_1v62_m40  465.811  33.044  366.680           117.115       338.49
============  ===========  =======  ======  ================  ============  ==========


The table below sets the worst of each row's screen corners, by the linear margin of the proposed trial, beside the worst corner of the 500-sample verification.

============  ========================  ===================  ====================  ====
row           screen corners            worst screen corner  worst of 500 samples  same
============  ========================  ===================  ====================  ====
hold_snm      sf_1v62_m40, sf_1v62_125  sf_1v62_m40          sf_1v62_m40           yes
read_snm      sf_1v62_125, sf_1v62_m40  sf_1v62_125          sf_1v62_125           yes
write_margin  fs_1v62_125, fs_1v62_m40  fs_1v62_125          fs_1v62_125           yes
============  ========================  ===================  ====================  ====


The read SNM with the pull-ups aged by nbti_65nm_sram_study.toml at its reference stress time, the lowest of XPU1, XPU2 and both aged, over 200 samples, is reported, not held (a stretch row).

=============  ===========  ======  =====  ==============  ============
row            corner       mean    sigma  mean - 3 sigma  guard margin
=============  ===========  ======  =====  ==============  ============
read_snm_aged  tt_1v80_27   371.24  16.41  322.01          237.40
read_snm_aged  sf_1v62_125  272.58  18.02  218.51          131.48
read_snm_aged  sf_1v98_125  300.52  18.14  246.09          158.88
=============  ===========  ======  =====  ==============  ============


3. Cost
-------

The study and its verification ran 11682 bench runs in ngspice, took 3353 s of ngspice CPU and 2213 s of wall time with 2 workers, layout generation and the sign-off runs of the verification included in the wall time only. The study alone, without the verification, took 1520 s of wall time.
