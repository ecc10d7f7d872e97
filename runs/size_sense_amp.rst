Sizing of sense_amp
===================

Made by ``padra size signoff/sram.limits.toml --cell sense_amp --workers 2 --samples 40 --trials 40 --startup 8``. The study ran 40 trials with Optuna's TPE sampler (seed 10001), the drawn amplifier as trial 0 and 7 scrambled Sobol points after it, widths and lengths on the 5 nm grid. Each trial was screened without mismatch at all 8 corners, then by its mismatch contributions (padra.contributions) at each row's screen corners. Only a trial that the contributions placed inside every band was measured with 40 samples of padra.engine at those corners, and then the Monte Carlo figures judged it. A row's guard margin is mean minus 3 sigma less its limit, less 1.5 sigma (for a maximum, the mirror). The area is the box of the GDS that the layout generator writes.

The screen corners of sa_resolution are the 2 corners of least nominal margin of each trial.

The schematic is drawn as two mirror images, so the contribution runs shift one side of each mirrored pair of groups and count the other side's runs as the same runs seen in the mirror (the offset changes sign and the two delay polarities swap).

The nominal sa_offset cannot rank the corners, so its screen corners are the 2 of least linear margin from contributions at all of its corners in trial 0: ss_1v62_125, fs_1v62_125. The table below gives that trial's linear figures.

===========  ===========  ============  =================  ======  =============
corner       linear mean  linear sigma  bound              margin  screen corner
===========  ===========  ============  =================  ======  =============
ss_1v62_125  0.250        4.968         -14.654 to 15.154  14.846  yes
fs_1v62_125  0.250        4.670         -13.759 to 14.259  15.741  yes
tt_1v80_27   0.250        4.537         -13.362 to 13.862  16.138
sf_1v62_125  0.250        4.479         -13.186 to 13.686  16.314
sf_1v62_m40  0.250        4.405         -12.966 to 13.466  16.534
sf_1v98_125  0.250        4.351         -12.803 to 13.303  16.697
fs_1v62_m40  0.250        4.236         -12.459 to 12.959  17.041
ff_1v98_m40  0.250        3.990         -11.719 to 12.219  17.781
===========  ===========  ============  =================  ======  =============


1. Trials
---------

The trials are listed below, sizes in um. The tightest row is the one of least guard margin in sigmas of its figure, and its margin is given in its unit and in those sigmas, from the method named in the judged column.

=====  ====  =====  =====  ====  =====  ====  =====  ======  ========  =============  =============  =======  ======  =============  ======
trial  in_n  in_w   in_l   nl_n  nl_w   pl_n  pl_w   tail_n  area um2  delay ns (tt)  tightest row   margin   sigmas  judged by      status
=====  ====  =====  =====  ====  =====  ====  =====  ======  ========  =============  =============  =======  ======  =============  ======
0      8     2.000  0.500  12    4.000  8     1.000  6       259.7006  0.312          sa_offset      8.89     1.95    Monte Carlo    held
1      8     0.925  0.155  7     1.130  6     0.800  3       136.3633  0.198          sa_offset      -51      -2.84   contributions  missed
2      4     1.960  0.430  3     2.955  2     0.695  5       111.8780  0.205          sa_offset      -10.9    -1.21   contributions  missed
3      2     0.550  0.320  11    3.725  3     0.980  4       200.4750  0.626          sa_resolution  -0.349   -5.80   contributions  missed
4      6     1.590  0.390  5     1.925  5     0.515  1       126.1842  0.373          sa_offset      -4.95    -0.64   contributions  missed
5      6     0.720  0.485  5     1.580  7     0.870  4       127.8322  0.246          sa_offset      -25.9    -2.09   contributions  missed
6      4     1.360  0.235  10    3.400  2     0.465  2       204.5784  0.358          sa_offset      -13.4    -1.40   contributions  missed
7      4     1.140  0.345  2     2.385  4     0.760  3       118.2545  0.204          sa_offset      -30      -2.26   contributions  missed
8      4     1.895  0.205  9     3.555  5     0.735  6       204.6186  0.244          sa_offset      -11.3    -1.24   contributions  missed
9      8     1.295  0.490  3     3.785  7     0.950  1       159.2440  0.44           sa_offset      2.64     0.47    Monte Carlo    held
10     8     1.625  0.165  1     3.100  6     0.735  1       159.9837  0.286          sa_offset      -20.1    -1.81   contributions  missed
11     8     1.395  0.425  2     3.930  7     0.890  1       162.8367  0.401          sa_offset      -1.85    -0.26   Monte Carlo    missed
12     8     1.845  0.495  10    3.535  8     1.000  5       218.0400  0.3            sa_offset      6.11     1.16    Monte Carlo    held
13     8     1.780  0.465  10    3.100  8     0.810  5       210.8984  0.283          sa_offset      4.42     0.78    Monte Carlo    held
14     8     1.345  0.470  9     3.940  8     0.810  1       196.7849  0.591          sa_resolution  -0.0807  -3.60   contributions  missed
15     8     1.575  0.495  1     3.025  7     0.960  2       157.3020  0.297          sa_offset      -19.5    -1.78   contributions  missed
16     6     1.100  0.500  4     3.805  8     0.900  5       184.1847  0.252          sa_offset      -2.36    -0.33   contributions  missed
17     8     1.965  0.470  10    2.435  8     0.875  4       207.1696  0.293          sa_offset      1.76     0.29    Monte Carlo    held
18     6     1.900  0.480  11    1.905  8     0.925  5       212.3550  0.261          sa_offset      -1.95    -0.28   contributions  missed
19     8     1.395  0.490  12    2.020  7     0.830  3       213.3896  0.318          sa_offset      -0.396   -0.06   contributions  missed
20     8     1.210  0.430  1     2.410  6     0.870  2       145.1334  0.259          sa_offset      -33      -2.36   contributions  missed
21     8     1.905  0.440  10    2.075  7     0.825  3       201.1024  0.31           sa_offset      -1.45    -0.21   contributions  missed
22     8     1.780  0.410  9     2.510  6     0.910  5       189.5991  0.253          sa_offset      -0.0531  -0.01   contributions  missed
23     8     1.765  0.390  9     2.140  8     0.820  5       185.0049  0.243          sa_offset      -3.75    -0.50   contributions  missed
24     6     1.820  0.440  11    3.025  7     0.845  5       225.3150  0.286          sa_offset      2.51     0.41    Monte Carlo    held
25     8     1.790  0.475  12    2.935  7     0.685  5       237.5144  0.297          sa_offset      1.9      0.31    Monte Carlo    held
26     8     1.975  0.470  8     2.640  7     0.945  2       181.4358  0.388          sa_offset      5        1.00    Monte Carlo    held
27     8     2.000  0.480  7     2.240  8     0.870  1       187.5743  0.548          sa_offset      5.45     1.02    Monte Carlo    held
28     8     1.895  0.440  5     2.285  7     0.970  2       156.3310  0.334          sa_offset      -1.77    -0.25   contributions  missed
29     8     1.890  0.500  4     1.975  8     0.880  2       181.3122  0.335          sa_offset      -5.37    -0.69   contributions  missed
30     8     1.640  0.490  5     3.355  7     0.975  1       161.7686  0.517          sa_offset      5.99     1.15    Monte Carlo    held
31     8     1.745  0.500  6     3.765  7     0.980  1       167.9830  0.571          sa_resolution  -0.0238  -1.10   contributions  missed
32     8     1.800  0.455  6     2.720  7     0.855  1       158.7099  0.516          sa_offset      4.81     0.90    Monte Carlo    held
33     8     1.345  0.445  5     3.470  7     0.945  1       157.6419  0.471          sa_offset      4.1      0.73    Monte Carlo    held
34     8     1.535  0.420  5     3.180  6     0.935  2       159.0067  0.326          sa_offset      3.13     0.55    Monte Carlo    held
35     8     1.180  0.485  3     3.435  7     0.905  1       153.6122  0.418          sa_offset      0.754    0.13    Monte Carlo    held
36     8     1.335  0.495  4     2.965  7     0.835  1       152.5927  0.448          sa_offset      2.54     0.45    Monte Carlo    held
37     8     1.130  0.470  3     2.620  8     0.975  1       171.2585  0.398          sa_offset      -1.76    -0.25   contributions  missed
38     8     1.670  0.445  6     2.275  7     0.920  1       152.3985  0.481          sa_offset      2.71     0.47    Monte Carlo    held
39     8     1.515  0.465  6     3.095  8     0.900  1       185.5635  0.507          sa_offset      6.3      1.25    Monte Carlo    held
=====  ====  =====  =====  ====  =====  ====  =====  ======  ========  =============  =============  =======  ======  =============  ======


.. image:: size_sense_amp_trials.png

2. Verified proposal
--------------------

These trials were verified first and refused:

- trial 38: signoff sim on the extracted cell held no guard band for sa_resolution at ss_1v62_125 (1.058 against 1, 0.091 inside the 1.5 sigma band)
- trial 36: signoff sim on the extracted cell held no guard band for sa_resolution at ss_1v62_125 (1.007 against 1, 0.040 inside the 1.5 sigma band)
- trial 35: signoff sim on the extracted cell held no guard band for sa_offset at ss_1v62_125 (-23.582 to 20.632 against -30 to 30, 4.635 inside the 1.5 sigma band)
- trial 33: signoff sim on the extracted cell held no guard band for sa_resolution at ss_1v62_125 (1.050 against 1, 0.078 inside the 1.5 sigma band)
- trial 32: signoff sim on the extracted cell held no guard band for sa_resolution at ss_1v62_125 (1.121 against 1, 0.157 inside the 1.5 sigma band)
- trial 34: sa_offset missed the guard band by 0.35 over 500 samples
- trial 9: signoff sim on the extracted cell held no guard band for sa_offset at ss_1v62_125 (-20.470 to 18.320 against -30 to 30, 0.168 inside the 1.5 sigma band)
- trial 30: signoff sim on the extracted cell held no guard band for sa_resolution at ss_1v62_125 (1.162 against 1, 0.205 inside the 1.5 sigma band)

Trial 26 is proposed (XDUM 1.975/0.470 x 2, XINL 1.975/0.470 x 8, XINR 1.975/0.470 x 8, XNL 2.640/0.150 x 8, XNR 2.640/0.150 x 8, XOBN 2.000/0.150 x 1, XOBP 0.420/0.150 x 1, XON 2.000/0.150 x 1, XOP 0.420/0.150 x 1, XPCL 1.000/0.150 x 1, XPCR 1.000/0.150 x 1, XPL 0.945/0.150 x 7, XPR 0.945/0.150 x 7, XTAIL 1.000/0.150 x 2 um, area 181.4358 um2). ``signoff sim signoff/sram.toml sense --corner CORNER --samples 20`` ran first on the extracted cell of a copy of the project with the proposal applied, and then padra.engine ran 500 samples on the schematic at every corner of each row. The table gives both; the guard band holds where the margin is at least 0.

=============  ===========  ======  =====  =================  ============  ==============
row            corner       mean    sigma  mean -/+ 3 sigma   guard margin  signoff 20
=============  ===========  ======  =====  =================  ============  ==============
sa_offset      tt_1v80_27   -0.206  5.835  -17.710 to 17.298  3.538         -12.71 / 10.76
sa_offset      ss_1v62_125  -0.189  5.711  -17.322 to 16.944  4.112         -12.58 / 10.58
sa_offset      ff_1v98_m40  -0.104  4.871  -14.716 to 14.508  7.978         -11.91 / 10.11
sa_offset      sf_1v62_125  -0.471  5.755  -17.737 to 16.795  3.630         -12.87 / 10.82
sa_offset      sf_1v98_125  -0.279  5.580  -17.019 to 16.461  4.610         -12.82 / 10.62
sa_offset      sf_1v62_m40  0.188   4.614  -13.655 to 14.031  9.047         -11.95 / 10.20
sa_offset      fs_1v62_125  -0.016  5.238  -15.729 to 15.697  6.415         -12.17 / 10.27
sa_offset      fs_1v62_m40  0.196   4.953  -14.664 to 15.056  7.513         -11.73 / 10.08
sa_resolution  ss_1v62_125  0.623   0.011  0.657              0.326         0.82
=============  ===========  ======  =====  =================  ============  ==============


The table below sets the worst of each row's screen corners, by the linear margin of the proposed trial, beside the worst corner of the 500-sample verification.

=============  ========================  ===================  ====================  ====
row            screen corners            worst screen corner  worst of 500 samples  same
=============  ========================  ===================  ====================  ====
sa_offset      ss_1v62_125, fs_1v62_125  ss_1v62_125          sf_1v62_125           no
sa_resolution  ss_1v62_125               ss_1v62_125          ss_1v62_125           yes
=============  ========================  ===================  ====================  ====


The table below gives the amplifier's load on the bit lines at ss_1v62_125, drawn and proposed. The input capacitance is the charge drawn from BL while it is lowered by 0.1 V with SAE low, on the schematic (padra.loading). The swing is the bit-line bench's figure at SAE on the extracted cells, from ``signoff sim signoff/sram.toml bitline --corner ss_1v62_125 --samples 20`` in a copy of the project, and the high-line low is the lowest that BLB, the line the read leaves high, falls to after SAE rises in those runs, which stop 0.3 ns after SAE.

=========  ====================  =============  ==============  =======================  =======================  ======================
amplifier  input capacitance fF  swing mean mV  swing sigma mV  swing mean - 3 sigma mV  high-line low, least mV  high-line low, mean mV
=========  ====================  =============  ==============  =======================  =======================  ======================
drawn      16.11                 54.14          5.19            38.58                    955.7                    959.0
proposed   14.89                 55.72          5.27            39.90                    1029.7                   1034.2
=========  ====================  =============  ==============  =======================  =======================  ======================


3. Cost
-------

The study and its verification ran 11222 bench runs in ngspice, took 25031 s of ngspice CPU and 13696 s of wall time with 2 workers, layout generation and the sign-off runs of the verification included in the wall time only. The study alone, without the verification, took 4673 s of wall time.
